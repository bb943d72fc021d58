# Targets and netlist_step tests

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib targets.tcl]
set cases [file join $root tests cases targets]
set tclsh [info nameofexecutable]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] targets-test-[pid]]
file mkdir $work

# Run the netlist step on a targets and a sizes file, and return its code and output
proc netlist_step {targets sizes} {
    global tclsh root work
    set code [catch {exec $tclsh [file join $root scripts netlist.tcl] \
        -targets $targets -sizes $sizes -out $work 2>@1} output]
    return [list $code $output]
}

test targets-1.1 {the default targets are read} -body {
    dict get [targets::read [file join $root targets ldo.tcl]] vout
} -result 1.2

test targets-1.2 {a missing targets file fails naming it} -body {
    targets::read [file join $cases nothing.tcl]
} -returnCodes error -match glob -result "*nothing.tcl: targets file is missing*"

test targets-1.3 {a line without its unit fails naming file and line} -body {
    targets::read [file join $cases garbled.tcl]
} -returnCodes error -match glob -result "*garbled.tcl:11: expected 'target NAME VALUE UNIT'*"

test targets-1.4 {a value just past its limit fails} -body {
    targets::read [file join $cases past_limit.tcl]
} -returnCodes error -match glob -result "*past_limit.tcl:*: target ea_i2 = 1e-5 lies outside*"

test targets-1.5 {a value just inside its limit is read} -body {
    dict get [targets::read [file join $cases inside_limit.tcl]] ea_i2
} -result 9.99e-6

test targets-1.6 {a missing target fails naming it} -body {
    targets::read [file join $cases lacking.tcl]
} -returnCodes error -match glob -result "*lacking.tcl: target iq_max is missing"

test targets-1.7 {a value that is no number fails at its line} -body {
    targets::read [file join $cases not_number.tcl]
} -returnCodes error -match glob -result "*not_number.tcl:7: target ibias has no number*"

test targets-2.1 {moved names a changed target, in either order} -body {
    list [targets::moved {vout 1.2 cl 1e-11} {vout 1.0 cl 1e-11}] \
        [targets::moved {vout 1.0 cl 1e-11} {vout 1.2 cl 1e-11}]
} -result {vout vout}

test targets-2.2 {moved names a target that only one side has} -body {
    targets::moved {vout 1.2} {vout 1.2 cl 1e-11}
} -result cl

test targets-2.3 {moved ignores the spelling of an equal number} -body {
    targets::moved {cl 10e-12 ibias 2e-8} {cl 1e-11 ibias 20e-9}
} -result {}

test targets-3.1 {the netlist step writes the netlist for current sizes} -body {
    lassign [netlist_step [file join $cases good.tcl] [file join $cases sizes_good.tcl]] code output
    list $code [file exists [file join $work ldo_ea.spice]]
} -result {0 1}

test targets-3.2 {the netlist step fails after a target moved} -body {
    netlist_step [file join $cases moved.tcl] [file join $cases sizes_good.tcl]
} -match glob -result "1 *sized for other targets (vout moved in*moved.tcl); run make size*"

test targets-3.3 {the netlist step fails on a missing targets file} -body {
    netlist_step [file join $cases nothing.tcl] [file join $cases sizes_good.tcl]
} -match glob -result "1 *nothing.tcl: targets file is missing*"

test targets-3.4 {the netlist step fails on a garbled targets file} -body {
    netlist_step [file join $cases garbled.tcl] [file join $cases sizes_good.tcl]
} -match glob -result "1 *garbled.tcl:11:*"

test targets-3.5 {the netlist step fails on a garbled sizes file naming its line} -body {
    netlist_step [file join $cases good.tcl] [file join $cases sizes_garbled.tcl]
} -match glob -result "1 *sizes_garbled.tcl:*"

test targets-3.6 {the netlist step fails on a missing sizes file} -body {
    netlist_step [file join $cases good.tcl] [file join $cases nothing_sizes.tcl]
} -match glob -result "1 *nothing_sizes.tcl: sizes file is missing*"

file delete -force $work
cleanupTests
