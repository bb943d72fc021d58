# Corner and ngspice-run tests

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib spice.tcl]
set cases [file join $root tests cases limits]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] spice-test-[pid]]
file mkdir $work

test spice-1.1 {corners are read in order with their values} -body {
    lmap corner [spice::corners [file join $cases good.toml]] {
        list [dict get $corner name] [dict get $corner temp]
    }
} -result {{tt 27} {ss -40}}

test spice-1.2 {the locked LDO limits give tt, ss and ff} -body {
    lmap corner [spice::corners [file join $root signoff ldo.limits.toml]] {dict get $corner name}
} -result {tt ss ff}

test spice-1.3 {a missing limits file fails} -body {
    spice::corners [file join $cases nothing.toml]
} -returnCodes error -match glob -result "*nothing.toml: limits file is missing*"

test spice-1.4 {a garbled corner line fails naming file and line} -body {
    spice::corners [file join $cases garbled.toml]
} -returnCodes error -match glob -result "*garbled.toml:5: cannot read corner line 'vdd 1.3'"

test spice-1.5 {a corner without its temperature fails} -body {
    spice::corners [file join $cases no_temp.toml]
} -returnCodes error -match glob -result "*no_temp.toml:*: corner lacks 'temp'"

test spice-1.6 {an unknown process fails} -body {
    spice::corners [file join $cases bad_process.toml]
} -returnCodes error -match glob -result "*bad_process.toml:*: unknown process 'xx'"

test spice-1.7 {a file without corners fails} -body {
    spice::corners [file join $cases none.toml]
} -returnCodes error -match glob -result "*none.toml: no \\\[\\\[corner\\\]\\\] table"

test spice-2.1 {the mismatch models take the _mm section} -body {
    set corner [lindex [spice::corners [file join $cases good.toml]] 0]
    regexp {sky130.lib.spice tt_mm\n\.temp 27\n} [spice::models $corner 1]
} -result 1

test spice-2.2 {a block with passives refuses a corner with res and cap} -body {
    set corner [lindex [spice::corners [file join $cases good.toml]] 1]
    spice::models $corner 0 1
} -returnCodes error -match glob -result "corner ss: res and cap corners are not set up*"

test spice-2.3 {a kit that is not there fails} -setup {
    set saved [expr {[info exists env(PDK)] ? $env(PDK) : ""}]
    set env(PDK) nokit
} -body {
    spice::models {name tt process tt temp 27}
} -returnCodes error -match glob -result "*nokit*is missing" -cleanup {
    if {$saved eq ""} { unset env(PDK) } else { set env(PDK) $saved }
}

test spice-3.1 {an error line in the output fails the figures} -body {
    spice::figures run "gain = 3\nError: unknown subckt: ldo_ea\n"
} -returnCodes error -match glob -result "run: ngspice: Error: unknown subckt*"

test spice-3.2 {name = number lines become figures} -body {
    spice::figures run "ea_gain10_db          =  6.48e+01\nNo. of Data Rows : 201\nugf_hz = 1.9e6\n"
} -result {ea_gain10_db 6.48e+01 ugf_hz 1.9e6}

test spice-3.3 {a deck that ngspice cannot run fails the run} -setup {
    file mkdir [file join $work broken]
    set channel [open [file join $work broken bench.sp] w]
    puts $channel "* broken deck\nx1 a b nothing_here\n.control\nop\n.endc\n.end"
    close $channel
} -body {
    set output [lindex [spice::run [list [file join $work broken bench.sp]]] 1]
    spice::figures broken $output
} -returnCodes error -match glob -result "*ngspice*"

file delete -force $work
cleanupTests
