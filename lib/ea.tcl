# Error amplifier topology

namespace eval ea {
    # Leaf cells: kit device, W and L in um, and the cell's pin order
    variable units {
        ea_nbias {device sky130_fd_pr__nfet_01v8_lvt w 1    l 4}
        ea_nin   {device sky130_fd_pr__nfet_01v8_lvt w 2    l 4}
        ea_pmir  {device sky130_fd_pr__pfet_01v8_lvt w 1.75 l 8}
        ea_pcas  {device sky130_fd_pr__pfet_01v8_lvt w 2    l 1}
        ea_plong {device sky130_fd_pr__pfet_01v8_lvt w 0.42 l 4}
        ea_pup   {device sky130_fd_pr__pfet_01v8_lvt w 2    l 1}
    }
    variable pins {D G S B}

    # Ports of ldo_ea, in the schematic's order
    variable ports {VIN VSS IBIAS VREF VFB PG SINKG O1}

    # Device groups: count key in sizes, leaf cell, and the nets of D G S B.
    # A group with "series" stacks its units drain to source from S to D.
    variable groups {
        mb    {count n_bias  cell ea_nbias nets {IBIAS IBIAS VSS VSS}}
        mt    {count n_tail  cell ea_nbias nets {TAIL IBIAS VSS VSS}}
        mc    {count n_vcp   cell ea_nbias nets {VCP IBIAS VSS VSS}}
        ms    {count n_sink  cell ea_nbias nets {PG SINKG VSS VSS}}
        m1    {count n_in    cell ea_nin   nets {D1 VREF TAIL VSS}}
        m2    {count n_in    cell ea_nin   nets {O1 VFB TAIL VSS}}
        m7    {count n_mir   cell ea_pmir  nets {X1 D1 VIN VIN}}
        m8    {count n_mir   cell ea_pmir  nets {X2 D1 VIN VIN}}
        m5    {count n_cas   cell ea_pcas  nets {D1 VCP X1 VIN}}
        m6    {count n_cas   cell ea_pcas  nets {O1 VCP X2 VIN}}
        md    {count n_vcpd  cell ea_plong nets {VCP VCP VIN VIN} series 1}
        mu    {count n_up    cell ea_pup   nets {PG O1 VIN VIN}}
    }
}

# Expand the groups into leaf instances: {name cell {D net G net S net B net}}
proc ea::instances {sizes} {
    variable groups
    set result {}
    foreach {group spec} $groups {
        set key [dict get $spec count]
        if {![dict exists $sizes $key]} {
            error "sizes lack the count $key of group $group"
        }
        set count [dict get $sizes $key]
        if {![string is integer -strict $count] || $count < 1} {
            error "count $key of group $group is not a positive integer: $count"
        }
        lassign [dict get $spec nets] drain gate source bulk
        set series [expr {[dict exists $spec series] && [dict get $spec series]}]
        for {set index 1} {$index <= $count} {incr index} {
            if {$series} {
                # inner nodes of a stack are named after the group
                set lower [expr {$index == 1 ? $source : "[string toupper $group]_S[expr {$index - 1}]"}]
                set upper [expr {$index == $count ? $drain : "[string toupper $group]_S$index"}]
                lappend result [list x$group$index [dict get $spec cell] \
                    [list D $upper G $gate S $lower B $bulk]]
            } else {
                lappend result [list x$group$index [dict get $spec cell] \
                    [list D $drain G $gate S $source B $bulk]]
            }
        }
    }
    return $result
}

# Subcircuit text of one leaf cell
proc ea::unit_subckt {cell} {
    variable units
    set spec [dict get $units $cell]
    return [format ".subckt %s D G S B\nXM1 D G S B %s w=%s l=%s\n.ends %s\n" \
        $cell [dict get $spec device] [dict get $spec w] [dict get $spec l] $cell]
}
