# Sizing and netlist tests

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts size.tcl]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] netlist-test-[pid]]
file mkdir $work

set tables [file join $root build tables]
gmid::configure -dir $tables
set targets [targets::read [file join $root targets ldo.tcl]]
set corners [spice::corners [file join $root signoff ldo.limits.toml]]

# Count the leaf instances of one group in a netlist
proc group_count {text group} {
    return [llength [regexp -all -inline -line "^x${group}\[0-9\]+ " $text]]
}

test netlist-1.1 {the tables that sizing reads are built} -body {
    file exists [file join $tables nfet_01v8_lvt tt_W1_L4_vds0.3.tbl]
} -result 1

test netlist-1.2 {a moved stage current changes the first counts} -body {
    set before [size::first_counts $targets $corners]
    set after [size::first_counts [dict replace $targets ea_i2 300e-9] $corners]
    list [dict get $before n_sink] [dict get $after n_sink]
} -result {15 30}

# Stop the run after the decks are written, so no simulation is needed
test netlist-1.3 {each iteration simulates the netlist of the counts it was given} -setup {
    rename spice::run spice::run_saved
    proc spice::run {decks} {
        set ::written $decks
        error "stopped after writing"
    }
} -body {
    set counts [size::first_counts [dict replace $targets ea_i2 300e-9] $corners]
    catch {size::simulate [file join $work iteration1] $counts $targets $corners}
    set folders [lmap deck $::written {file tail [file dirname $deck]}]
    set channel [open [file join $work iteration1 tt ldo_ea.spice]]
    set text [read $channel]
    close $channel
    list $folders [group_count $text ms]
} -cleanup {
    rename spice::run {}
    rename spice::run_saved spice::run
} -result {{tt ss ff mismatch} 30}

test netlist-1.4 {the committed netlist holds the committed counts} -body {
    source [file join $root design ldo sizes.tcl]
    set channel [open [file join $root design ldo ldo_ea.spice]]
    set text [read $channel]
    close $channel
    expr {[group_count $text ms] == [dict get $sizes ea n_sink]
        && [group_count $text m2] == [dict get $sizes ea n_in]}
} -result 1

test netlist-2.1 {a group count of zero is refused} -body {
    ea::instances {n_bias 0}
} -returnCodes error -match glob -result "*count n_bias of group mb is not a positive integer*"

test netlist-2.2 {a missing group count is refused} -body {
    ea::instances {n_bias 2}
} -returnCodes error -match glob -result "sizes lack the count n_tail of group mt"

test netlist-2.3 {a series group stacks its units from source to drain} -body {
    set counts {n_bias 1 n_tail 1 n_vcp 1 n_sink 1 n_in 1 n_mir 1 n_cas 1 n_vcpd 2 n_up 1}
    lmap instance [ea::instances $counts] {
        lassign $instance name cell nets
        if {![string match xmd* $name]} continue
        list $name [dict get $nets S] [dict get $nets D]
    }
} -result {{xmd1 VIN MD_S1} {xmd2 MD_S1 VCP}}

test netlist-2.4 {every leaf cell file matches the subcircuit that the writer uses} -body {
    set differ {}
    foreach cell [dict keys $ea::units] {
        set path [file join $root cells $cell.spice]
        if {![file readable $path]} {
            lappend differ "$cell missing"
            continue
        }
        set channel [open $path]
        set text [read $channel]
        close $channel
        set lines [lsearch -all -inline -not -regexp [split [string trim $text] \n] {^\*|^$}]
        if {[join $lines \n] ne [string trim [ea::unit_subckt $cell]]} {
            lappend differ $cell
        }
    }
    set differ
} -result {}

test netlist-3.1 {the least DC gain is found in either corner order} -body {
    set results {tt {gain 3323} ss {gain 3165} ff {gain 2933}}
    list [size::least_gain $results {{name tt} {name ss} {name ff}}] \
        [size::least_gain $results {{name ff} {name ss} {name tt}}] \
        [size::least_gain {tt {gain 10} ss {gain 9.9}} {{name tt} {name ss}}]
} -result {{ff 2933} {ff 2933} {ss 9.9}}

test netlist-3.2 {a corner without a gain fails} -body {
    size::least_gain {tt {gain 3323}} {{name tt} {name ss}}
} -returnCodes error -result "corner ss has no gain figure"

# Figures of one corner that pass every judgement
proc corner_figures {args} {
    set figures {gain 3000 hand_gain 3000 gain10 2000 ea_ugf_hz 1.5e6 swing_low 0.1 swing_high 1.1
        ea_i1_a 50e-9 ea_i2_a 150e-9 ea_ivin_a 230e-9 ea_offset_v 1e-3
        ea_v_x1 1.10 ea_v_x2 1.10 ea_v_d1 0.85 ea_v_o1 0.80 ea_v_tail 0.20 ea_pg_v 0.65
        gain_low 3000 gain_high 200}
    return [dict merge $figures $args]
}

test netlist-4.1 {a gain just under the target is a miss, just over it is not} -body {
    set results [dict create tt [corner_figures gain 999.9] ss [corner_figures gain 1000.1] \
        mismatch {sigma 2e-3 corner tt}]
    size::judge $results $targets {{name tt temp 27} {name ss temp -40}}
} -result {{gain tt}}

test netlist-4.2 {a stage current just outside 0.5 to 2 times its target is a miss} -body {
    set results [dict create tt [corner_figures ea_i1_a 24.9e-9] ss [corner_figures ea_i1_a 25.1e-9] \
        ff [corner_figures ea_i2_a 300.1e-9] mismatch {sigma 2e-3 corner tt}]
    size::judge $results $targets {{name tt temp 27} {name ss temp -40} {name ff temp 85}}
} -result {{current tt ea_i1_a} {current ff ea_i2_a}}

# 3 kT/q at 85 C is 92.6 mV
test netlist-4.6 {a mirror just under 3 kT/q is a miss, just over it is not} -body {
    set results [dict create ff [corner_figures ea_v_x1 1.2075 ea_v_x2 1.2073] mismatch {sigma 2e-3 corner tt}]
    size::judge $results $targets {{name ff temp 85}}
} -result {{headroom ff m7}}

test netlist-4.7 {a diode-side cascode just under 3 kT/q is a miss, the output one just over it is not} -body {
    set results [dict create ff [corner_figures ea_v_d1 1.0075 ea_v_o1 1.0073] mismatch {sigma 2e-3 corner tt}]
    size::judge $results $targets {{name ff temp 85}}
} -result {{headroom ff m5}}

test netlist-4.8 {headroom fails on a missing node voltage} -body {
    size::headroom {ea_v_x1 1.1 ea_v_x2 1.1 ea_v_d1 0.9} 1.3
} -returnCodes error -result "figure ea_v_o1 is missing"

test netlist-4.3 {a short mirror raises the cascode-bias stack} -body {
    set results [dict create ff [corner_figures gain 900 ea_v_x2 1.22]]
    set counts [size::adjust {n_vcpd 1 n_up 2} $results {{gain ff}} $targets {{name ff temp 85}}]
    dict get $counts n_vcpd
} -result 2

test netlist-4.4 {a short output cascode cuts the pull-up} -body {
    set results [dict create ff [corner_figures gain 900 ea_v_x2 1.10 ea_v_o1 1.05]]
    set counts [size::adjust {n_vcpd 1 n_up 2} $results {{gain ff}} $targets {{name ff temp 85}}]
    dict get $counts n_up
} -result 1

test netlist-4.9 {a short diode-side cascode cuts the cascode-bias stack} -body {
    set results [dict create ff [corner_figures ea_v_x1 1.10 ea_v_d1 1.05]]
    set counts [size::adjust {n_vcpd 2 n_up 1} $results {{headroom ff m5}} $targets {{name ff temp 85}}]
    dict get $counts n_vcpd
} -result 1

test netlist-4.5 {with no knob left the adjustment gives up} -body {
    set results [dict create ff [corner_figures gain 900 ea_v_x2 1.10 ea_v_o1 1.05]]
    size::adjust {n_vcpd 8 n_up 1} $results {{gain ff}} $targets {{name ff temp 85}}
} -result {}

file delete -force $work
cleanupTests
