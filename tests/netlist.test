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
proc group-count {text group} {
    return [llength [regexp -all -inline -line "^x${group}\[0-9\]+ " $text]]
}

test netlist-1.1 {the tables that sizing reads are built} -body {
    file exists [file join $tables nfet_01v8_lvt tt_L4_vds0.3.tbl]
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
    list $folders [group-count $text ms]
} -cleanup {
    rename spice::run {}
    rename spice::run_saved spice::run
} -result {{tt ss ff mismatch} 30}

test netlist-1.4 {the committed netlist holds the committed counts} -body {
    source [file join $root design ldo sizes.tcl]
    set channel [open [file join $root design ldo ldo_ea.spice]]
    set text [read $channel]
    close $channel
    expr {[group-count $text ms] == [dict get $sizes ea n_sink]
        && [group-count $text m2] == [dict get $sizes ea n_in]}
} -result 1

test netlist-2.1 {a group count of zero is refused} -body {
    ea::instances {n_bias 0}
} -returnCodes error -match glob -result "*count n_bias of group mb is not a positive integer*"

test netlist-2.2 {a missing group count is refused} -body {
    ea::instances {n_bias 2}
} -returnCodes error -match glob -result "sizes lack the count n_tail of group mt"

test netlist-2.3 {a series group stacks its units from source to drain} -body {
    set counts {n_bias 1 n_tail 1 n_vcp 1 n_sink 1 n_in 1 n_mir 1 n_cas 1 n_vcpd 2 n_up 1 n_res 1}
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
} -returnCodes error -match glob -result "*ss*"

file delete -force $work
cleanupTests
