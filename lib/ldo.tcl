# LDO topology

source [file join [file dirname [info script]] ea.tcl]

namespace eval ldo {
    # Leaf cells: kind, kit device and its size in um. A pass finger carries
    # its share of the Miller capacitor from PG to the drain.
    variable units {
        ldo_pass   {kind pass device sky130_fd_pr__pfet_01v8_lvt w 7.5 l 0.35 cap_w 4 cap_l 4}
        ldo_nbias  {kind mos device sky130_fd_pr__nfet_01v8_lvt w 2 l 4}
        ldo_nin    {kind mos device sky130_fd_pr__nfet_01v8_lvt w 2 l 1}
        ldo_nsink  {kind mos device sky130_fd_pr__nfet_01v8_lvt w 1 l 1}
        ldo_pload  {kind mos device sky130_fd_pr__pfet_01v8_lvt w 4 l 1}
        ldo_pcas   {kind mos device sky130_fd_pr__pfet_01v8_lvt w 8 l 0.35}
        ldo_pdrive {kind mos device sky130_fd_pr__pfet_01v8_lvt w 2 l 2}
        ldo_pbias  {kind mos device sky130_fd_pr__pfet_01v8_lvt w 2 l 4}
        ldo_res    {kind res device sky130_fd_pr__res_xhigh_po w 1.41 l 18}
        ldo_mim    {kind mim device sky130_fd_pr__cap_mim_m3_1 w 10 l 10}
    }

    # Pins of each kind of leaf cell; a MIM's top plate comes first
    variable pins {
        pass {D G S B}
        mos  {D G S B}
        res  {A B SUB}
        mim  {TOP BOTTOM}
    }

    variable ports {VIN VOUT VPASS VREF IBIAS VSS}

    # Device groups: count key, leaf cell, and the nets of its pins. A group
    # with "series" strings its units from the last named pin to the first.
    variable groups {
        pass   {count n_pass   cell ldo_pass   nets {VPASS PG VIN VIN}}
        r1     {count n_r1     cell ldo_res    nets {VOUT VFB VSS} series 1}
        r2     {count n_r2     cell ldo_res    nets {VFB VSS VSS} series 1}
        cr1    {count n_cr1    cell ldo_mim    nets {VFB VOUT}}
        nref   {count n_nref   cell ea_nbias   nets {BP IBIAS VSS VSS}}
        pbd    {count n_pbd    cell ldo_pbias  nets {BP BP VIN VIN}}
        pbo    {count n_pbo    cell ldo_pbias  nets {NB BP VIN VIN}}
        nbd    {count n_nbd    cell ldo_nbias  nets {NB NB VSS VSS}}
        pbc    {count n_pbc    cell ldo_pbias  nets {NC BP VIN VIN}}
        ncd    {count n_ncd    cell ldo_nbias  nets {NC NC VSS VSS}}
        cnc    {count n_cnc    cell ldo_mim    nets {NC VSS}}
        g1i    {count n_g1i    cell ldo_nbias  nets {G1A G1I VSS VSS}}
        rg1i   {count n_rg1i   cell ldo_res    nets {NB G1I VSS} series 1}
        chf    {count n_chf    cell ldo_mim    nets {G1I VIN}}
        g1d    {count n_g1d    cell ldo_pload  nets {G1A G1A VOUT VOUT}}
        g1o    {count n_g1o    cell ldo_pload  nets {G1O G1A VOUT VOUT}}
        rg1b   {count n_rg1b   cell ldo_res    nets {G1O VSS VSS} series 1}
        cp1    {count n_cp1    cell ldo_mim    nets {PG G1O}}
        g2t    {count n_g2t    cell ldo_nbias  nets {T2 NB VSS VSS}}
        g2p    {count n_g2in   cell ldo_nin    nets {G2A VFB T2 VSS}}
        g2m    {count n_g2in   cell ldo_nin    nets {SD VREF T2 VSS}}
        g2d    {count n_g2d    cell ldo_pload  nets {G2A G2A VOUT VOUT}}
        cg2a   {count n_cg2a   cell ldo_mim    nets {G2A VSS}}
        g2o    {count n_g2o    cell ldo_pload  nets {G2C G2A VOUT VOUT}}
        g2c    {count n_g2c    cell ldo_pcas   nets {G2O NC G2C VOUT}}
        rg2b   {count n_rg2b   cell ldo_res    nets {G2O VSS VSS} series 1}
        cp2    {count n_cp2    cell ldo_mim    nets {PG G2O}}
        sdd    {count n_sdd    cell ldo_pdrive nets {SD SD VOUT VOUT}}
        sdm    {count n_sdm    cell ldo_pdrive nets {SM SD VOUT VOUT}}
        sdo    {count n_sdo    cell ldo_nbias  nets {SM NB VSS VSS}}
        skd    {count n_skd    cell ldo_nsink  nets {SM SM VSS VSS}}
        skx    {count n_skx    cell ldo_nsink  nets {PG SM VSS VSS}}
        skf    {count n_skf    cell ldo_nbias  nets {PG NB VSS VSS}}
        co1    {count n_co1    cell ldo_mim    nets {O1 VIN}}
        cl     {count n_cl     cell ldo_mim    nets {VOUT VSS}}
    }
}

# Expand the groups into leaf instances: {name cell {pin net ...}}
proc ldo::instances {sizes} {
    variable groups
    variable units
    variable pins
    set result {}
    foreach {group spec} $groups {
        set key [dict get $spec count]
        if {![dict exists $sizes $key]} {
            error "sizes lack the count $key of group $group"
        }
        set count [dict get $sizes $key]
        if {![string is integer -strict $count] || $count < 0} {
            error "count $key of group $group is not a whole number: $count"
        }
        set cell [dict get $spec cell]
        if {[dict exists $units $cell]} {
            set cell_pins [dict get $pins [dict get $units $cell kind]]
        } else {
            set cell_pins $ea::pins
        }
        set nets [dict get $spec nets]
        if {[llength $nets] != [llength $cell_pins]} {
            error "group $group names [llength $nets] nets for the [llength $cell_pins] pins of $cell"
        }
        set series [expr {[dict exists $spec series] && [dict get $spec series]}]
        for {set index 1} {$index <= $count} {incr index} {
            set map {}
            foreach pin $cell_pins net $nets {
                lappend map $pin $net
            }
            if {$series} {
                # inner nodes of a string are named after the group
                set first [lindex $cell_pins 0]
                set second [lindex $cell_pins 1]
                set top [lindex $nets 0]
                set bottom [lindex $nets 1]
                dict set map $first [expr {$index == $count ? $top : "[string toupper $group]_$index"}]
                dict set map $second [expr {$index == 1 ? $bottom : "[string toupper $group]_[expr {$index - 1}]"}]
            }
            lappend result [list x$group$index $cell $map]
        }
    }
    return $result
}

# Subcircuit text of one leaf cell
proc ldo::unit_subckt {cell} {
    variable units
    variable pins
    set spec [dict get $units $cell]
    set kind [dict get $spec kind]
    set device [dict get $spec device]
    set w [dict get $spec w]
    set l [dict get $spec l]
    set text ".subckt $cell [join [dict get $pins $kind]]\n"
    switch -- $kind {
        pass {
            append text "XM1 D G S B $device w=$w l=$l\n"
            append text "XC1 G D sky130_fd_pr__cap_mim_m3_1 w=[dict get $spec cap_w] l=[dict get $spec cap_l]\n"
        }
        mos {
            append text "XM1 D G S B $device w=$w l=$l\n"
        }
        res {
            append text "XR1 A B SUB $device w=$w l=$l\n"
        }
        mim {
            append text "XC1 TOP BOTTOM $device w=$w l=$l\n"
        }
    }
    append text ".ends $cell\n"
    return $text
}

# Return the ldo subcircuit with its leaf cells; the error amplifier comes from ldo_ea.spice
proc ldo::netlist {sizes} {
    variable units
    variable ports
    variable pins
    set text "* ldo: output-capacitorless LDO, generated by lahar-sizer from sizes.tcl\n"
    foreach cell [dict keys $units] {
        append text [ldo::unit_subckt $cell]
    }
    append text "\n.subckt ldo [join $ports]\n"
    append text "xea VIN VSS IBIAS VREF VFB PG SM O1 ldo_ea\n"
    foreach instance [ldo::instances $sizes] {
        lassign $instance name cell map
        if {[dict exists $units $cell]} {
            set order [dict get $pins [dict get $units $cell kind]]
        } else {
            set order $ea::pins
        }
        append text "$name [join [lmap pin $order {dict get $map $pin}]] $cell\n"
    }
    append text ".ends ldo\n"
    return $text
}
