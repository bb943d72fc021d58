# LDO topology and netlist tests

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib ldo.tcl]

# Counts of the LDO as first sized around the amplifier
set counts {n_nref 8 n_pbd 4 n_nbd 4 n_pbc 4 n_ncd 1 n_sdd 4 n_sdm 2 n_skd 1 n_skx 6 n_pass 18
    n_r2 38 n_r1 38 n_cr1 8 n_cp1 5 n_cp2 25 n_cg2a 3 n_chf 5 n_co1 1 n_cl 49 n_cnc 0 n_pbo 16 n_g2t 15
    n_g1i 10 n_skf 2 n_g2in 2 n_g2d 5 n_g2o 63 n_g1d 7 n_g1o 7 n_g2c 30 n_rg2b 2 n_rg1b 9 n_rg1i 4 n_sdo 2}

# Return the instances of one group, each as {name pin net ...}
proc group_instances {sizes group} {
    set result {}
    foreach instance [ldo::instances $sizes] {
        lassign $instance name cell map
        if {[regexp "^x$group\[0-9\]+\$" $name]} {
            lappend result [list $name {*}$map]
        }
    }
    return $result
}

# Return the lines of the ldo subcircuit body
proc ldo_body {text} {
    set lines [split $text \n]
    set start [lsearch -exact $lines ".subckt ldo [join $ldo::ports]"]
    set end [lsearch -exact $lines ".ends ldo"]
    if {$start < 0 || $end < $start} {
        error "no ldo subcircuit in the netlist"
    }
    return [lrange $lines $start+1 $end-1]
}

# Return the pins of every subcircuit, the amplifier's cells from ea.tcl
proc subckt_pins {text} {
    set pins [dict create ldo_ea $ea::ports]
    foreach cell [dict keys $ea::units] {
        dict set pins $cell $ea::pins
    }
    foreach {-> name rest} [regexp -all -line -inline {^\.subckt (\S+) (.*)$} $text] {
        dict set pins $name $rest
    }
    return $pins
}

set netlist [ldo::netlist $counts]

# instances

test ldo-1.1 {every group has its count of instances, numbered from 1} -body {
    set wrong {}
    foreach {group spec} $ldo::groups {
        set names [lmap instance [group_instances $counts $group] {lindex $instance 0}]
        set count [dict get $counts [dict get $spec count]]
        set expected {}
        for {set index 1} {$index <= $count} {incr index} {
            lappend expected x$group$index
        }
        if {$names ne $expected} {
            lappend wrong $group
        }
    }
    list $wrong [llength [ldo::instances $counts]]
} -result {{} 400}

test ldo-1.2 {a string of three resistors runs from its bottom net to its top through GROUP_k nodes} -body {
    group_instances [dict replace $counts n_r1 3] r1
} -result {{xr11 A R1_1 B VFB SUB VSS} {xr12 A R1_2 B R1_1 SUB VSS} {xr13 A VOUT B R1_2 SUB VSS}}

test ldo-1.3 {a string of one resistor joins its two nets, and one of none is left out} -body {
    list [group_instances [dict replace $counts n_rg2b 1] rg2b] [group_instances [dict replace $counts n_rg2b 0] rg2b]
} -result {{{xrg2b1 A G2O B VSS SUB VSS}} {}}

test ldo-1.4 {the divider strings meet at VFB and end at VOUT and VSS} -body {
    set r1 [group_instances $counts r1]
    set r2 [group_instances $counts r2]
    list [dict get [lrange [lindex $r1 0] 1 end] B] [dict get [lrange [lindex $r1 end] 1 end] A] \
        [dict get [lrange [lindex $r2 0] 1 end] B] [dict get [lrange [lindex $r2 end] 1 end] A] \
        [dict get [lrange [lindex $r2 1] 1 end] B] [dict get [lrange [lindex $r2 0] 1 end] A]
} -result {VFB VOUT VSS VFB R2_1 R2_1}

test ldo-1.5 {a missing count fails naming it and its group} -body {
    ldo::instances [dict remove $counts n_g2c]
} -returnCodes error -result {sizes lack the count n_g2c of group g2c}

test ldo-1.6 {a negative or fractional count fails} -body {
    list [catch {ldo::instances [dict replace $counts n_cl -1]} negative] $negative \
        [catch {ldo::instances [dict replace $counts n_pass 1.5]} fraction] $fraction
} -result {1 {count n_cl of group cl is not a whole number: -1} 1 {count n_pass of group pass is not a whole number: 1.5}}

# netlist

test ldo-2.1 {instance lines give their nets in the pin order of their cells} -body {
    lmap name {xpass1 xr11 xr138 xcl1 xg2c1 xnref1 xea} {
        lsearch -inline -regexp [ldo_body $netlist] "^$name "
    }
} -result {{xpass1 VPASS PG VIN VIN ldo_pass} {xr11 R1_1 VFB VSS ldo_res} {xr138 VOUT R1_37 VSS ldo_res} {xcl1 VOUT VSS ldo_mim} {xg2c1 G2O NC G2C VOUT ldo_pcas} {xnref1 BP IBIAS VSS VSS ea_nbias} {xea VIN VSS IBIAS VREF VFB PG SM O1 ldo_ea}}

test ldo-2.2 {every instance line names as many nets as its subcircuit has pins} -body {
    set pins [subckt_pins $netlist]
    set wrong {}
    set lines 0
    foreach line [ldo_body $netlist] {
        if {[string trim $line] eq ""} {
            continue
        }
        incr lines
        set words [regexp -all -inline {\S+} $line]
        set cell [lindex $words end]
        if {![dict exists $pins $cell] || [llength $words] - 2 != [llength [dict get $pins $cell]]} {
            lappend wrong [lindex $words 0]
        }
    }
    list $lines $wrong
} -result {401 {}}

test ldo-2.3 {the amplifier instance carries every port of ldo_ea, O1 last} -body {
    set line [lsearch -inline -regexp [ldo_body $netlist] {^xea }]
    list [llength $ea::ports] [lindex $ea::ports end] [expr {[llength $line] - 2}] [lindex $line end-1]
} -result {8 O1 8 O1}

test ldo-2.4 {a MIM unit puts its top plate first, and a pass finger its gate on the top plate} -body {
    list [ldo::unit_subckt ldo_mim] [lsearch -inline -regexp [split [ldo::unit_subckt ldo_pass] \n] {^XC1 }]
} -result [list ".subckt ldo_mim TOP BOTTOM\nXC1 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=10 l=10\n.ends ldo_mim\n" \
    "XC1 G D sky130_fd_pr__cap_mim_m3_1 w=4 l=4"]

test ldo-2.5 {PG is the top plate of every cp1 and cp2 unit} -body {
    set plates {}
    foreach line [ldo_body $netlist] {
        if {[regexp {^(xcp[12])[0-9]+ (\S+) (\S+) ldo_mim$} $line -> group top bottom]} {
            dict lappend plates $group $top/$bottom
        }
    }
    dict map {group pairs} $plates {
        list [llength $pairs] [lsort -unique $pairs]
    }
} -result {xcp1 {5 PG/G1O} xcp2 {25 PG/G2O}}

test ldo-2.6 {no line of the netlist gives a multiplier} -body {
    regexp -all -line -inline {^.*\mm\s*=.*$} $netlist
} -result {}

test ldo-2.7 {the ldo subcircuit gives its ports in order and holds each leaf cell once} -body {
    list [lsearch -inline -regexp [split $netlist \n] {^\.subckt ldo }] \
        [regexp -all -line {^\.subckt ldo_(pass|nbias|nin|nsink|pload|pcas|pdrive|pbias|res|mim) } $netlist]
} -result {{.subckt ldo VIN VOUT VPASS VREF IBIAS VSS} 10}

cleanupTests
