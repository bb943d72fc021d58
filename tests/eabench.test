# Error amplifier bench tests

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {targets spice eabench netlist} {
    source [file join $root lib $library.tcl]
}
set cases [file join $root tests cases swing]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] eabench-test-[pid]]
file mkdir $work

# ramp.txt has slopes 50, 1351, 999, 999.9 and 100 V/V; the 1000 limit sits
# just above the third and fourth steps, so only the second one counts
test eabench-1.1 {swing keeps only steps at or above the limit} -body {
    lassign [eabench::swing [file join $cases ramp.txt] 1000 -0.5e-3] low high peak slope
    list [format %.4f $low] [format %.4f $high] [format %.0f $peak] [format %.0f $slope]
} -result {0.8255 0.8255 1351 1351}

test eabench-1.2 {a limit just under a step's slope takes that step in} -body {
    lassign [eabench::swing [file join $cases ramp.txt] 999.85 0.5e-3] low high peak slope
    list [format %.4f $low] [format %.4f $high] [format %.0f $slope]
} -result {0.8255 3.0000 999}

test eabench-1.3 {a falling output still gives low below high} -body {
    lassign [eabench::swing [file join $cases falling.txt] 900 -1.5e-3] low high peak slope
    list [format %.2f $low] [format %.2f $high] [format %.0f $slope]
} -result {1.50 2.50 -1000}

test eabench-1.4 {no step at the limit gives an empty swing} -body {
    lassign [eabench::swing [file join $cases ramp.txt] 5000 0] low high
    list $low $high
} -result {{} {}}

test eabench-1.5 {a missing sweep fails} -body {
    eabench::swing [file join $cases nothing.txt] 1000 0
} -returnCodes error -match glob -result "*nothing.txt: swing sweep is missing"

test eabench-1.6 {a garbled sweep line fails naming its line} -body {
    eabench::swing [file join $cases garbled.txt] 1000 0
} -returnCodes error -match glob -result "*garbled.txt:2: cannot read sweep line*"

test eabench-1.7 {a sweep that does not rise fails} -body {
    eabench::swing [file join $cases backwards.txt] 1000 0
} -returnCodes error -match glob -result "*backwards.txt:2: the sweep does not rise"

test eabench-1.8 {an input outside the sweep fails} -body {
    eabench::swing [file join $cases ramp.txt] 1000 0.01
} -returnCodes error -match glob -result "*does not reach the input 0.01"

test eabench-1.9 {the gain where the output passes a level} -body {
    list [format %.0f [eabench::gain_at_output [file join $cases ramp.txt] 0.8]] \
        [format %.0f [eabench::gain_at_output [file join $cases falling.txt] 2.5]]
} -result {1351 -1000}

test eabench-1.10 {a level that the output never passes fails} -body {
    eabench::gain_at_output [file join $cases ramp.txt] 3.7
} -returnCodes error -match glob -result "*never passes 3.7 V"

test eabench-1.11 {a garbled sweep fails the level lookup too} -body {
    eabench::gain_at_output [file join $cases garbled.txt] 0.5
} -returnCodes error -match glob -result "*garbled.txt:2:*"

test eabench-2.1 {the hand gain multiplies both stages} -body {
    format %.1f [eabench::hand_gain {ea_gm_in 1e-6 ea_gds_in 1e-8 ea_gm_cas 1e-6 ea_gds_cas 1e-8
        ea_gds_mir 1e-8 ea_gm_up 2e-6 ea_gds_up 5e-8 ea_gds_sink 5e-8}]
} -result 1980.2

test eabench-2.2 {the hand gain fails on a missing figure} -body {
    eabench::hand_gain {ea_gm_in 1e-6}
} -returnCodes error -match glob -result "figure * is missing"

# Simulate the tt bench once and compare the printed DC gain with gm/gds
test eabench-3.1 {the DC gain at tt agrees with the hand calculation within 30 %} -body {
    source [file join $root design ldo sizes.tcl]
    set counts [dict get $sizes ea]
    set targets [targets::read [file join $root targets ldo.tcl]]
    set corner [lindex [spice::corners [file join $root signoff ldo.limits.toml]] 0]
    set run [file join $work tt]
    netlist::write [file join $run ldo_ea.spice] [netlist::ea $counts]
    set deck [netlist::write [file join $run bench.sp] \
        [eabench::open_loop $counts $targets $corner [spice::models $corner]]]
    puts "eabench.test: simulating the open-loop bench at tt"
    lassign [spice::run [list $deck]] folder output
    set figures [spice::figures $folder $output]
    lassign [eabench::swing [file join $run swing.txt] 1000 [dict get $figures ea_offset_v]] - - - gain
    set hand [eabench::hand_gain $figures]
    puts [format "eabench.test: simulated %.0f, hand %.0f" $gain $hand]
    expr {$gain > 1000 && $gain / $hand > 0.77 && $gain / $hand < 1.3}
} -result 1

file delete -force $work
cleanupTests
