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

# Return the kit files that a model text includes, relative to the combined folder
proc included {text} {
    lmap {-> path} [regexp -all -line -inline {^\.include \S+/libs\.tech/combined/(\S+)$} $text] {set path}
}

test spice-2.2 {ss with res and cap high takes the kit's high res and cap files, and mismatch sets its switch} -body {
    set corner [lindex [spice::corners [file join $root signoff ldo.limits.toml]] 1]
    set text [spice::models $corner 1 1]
    set files [included $text]
    list [dict get $corner name] [dict get $corner res] [dict get $corner cap] \
        [lmap file {continuous/parameters_fet_ss.spice continuous/parameters_res_high.spice
            continuous/parameters_cap_high.spice corners/ss.spice rescap/res_high__cap_high.spice
            rescap/res_high__cap_high__lin.spice} {expr {$file in $files}}] \
        [regexp -all -line {^\.param MC_MM_SWITCH=1$} $text] [regexp -all -line {^\.param MC_MM_SWITCH=0$} [spice::models $corner 0 1]] \
        [regexp -line {^\.temp -40$} $text] [regexp {nom|typical} $text]
} -result {ss high high {1 1 1 1 1 1} 1 1 1 0}

test spice-2.3 {a kit that is not there fails} -setup {
    set saved [expr {[info exists env(PDK)] ? $env(PDK) : ""}]
    set env(PDK) nokit
} -body {
    spice::models {name tt process tt temp 27}
} -returnCodes error -match glob -result "*nokit*is missing" -cleanup {
    if {$saved eq ""} {
        unset env(PDK)
    } else {
        set env(PDK) $saved
    }
}

test spice-2.4 {a res corner that is none of high, low and typical fails} -body {
    spice::models {name ss process ss temp -40 res nokit cap high} 0 1
} -returnCodes error -result "corner ss: res 'nokit' is none of high, low and typical"

# The kit's own tt section lists the files that a block with passives must take at tt
test spice-2.5 {tt with passives includes the files of the kit's tt section, in its order} -body {
    set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    set pdk [expr {[info exists env(PDK)] ? $env(PDK) : "sky130A"}]
    set channel [open [file join $pdk_root $pdk libs.tech combined sky130.lib.spice]]
    set library [read $channel]
    close $channel
    regexp {\n\.lib tt\n(.*?)\n\.endl tt} $library -> section
    set kit [lmap {-> path} [regexp -all -line -inline {^\.include (\S+)$} $section] {set path}]
    set text [spice::models {name tt process tt temp 27} 0 1]
    set params [regexp -all -line -inline {^\.param \S+$} $section]
    list [llength $kit] [expr {[included $text] eq $kit}] \
        [llength $params] [expr {[regexp -all -line -inline {^\.param \S+$} $text] eq $params}]
} -result {13 1 5 1}

test spice-2.6 {res high with a typical cap fails, because the kit has no file for it} -body {
    set corner [lindex [spice::corners [file join $cases good.toml]] 1]
    spice::models $corner 0 1
} -returnCodes error -match glob -result "kit model file */rescap/res_high__cap_typical.spice is missing"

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

# Read an ngspice capture, from the first line that holds a given text
set captures [file join $root tests cases spice]
proc capture {name {from ""}} {
    set channel [open [file join $::captures $name.out] r]
    set text [read $channel]
    close $channel
    if {$from ne ""} {
        set start [string first $from $text]
        if {$start < 0} {
            error "$name.out holds no '$from'"
        }
        set text [string range $text [string last \n $text $start]+1 end]
    }
    return $text
}

test spice-4.1 {a model check that ngspice calls fatal fails at its first line} -body {
    spice::figures fatal_error [capture fatal_error]
} -returnCodes error -result "fatal_error: ngspice: Fatal: Tox = -1e-09 is not positive."

test spice-4.2 {the Fatal error line fails on its own} -body {
    spice::figures fatal_error [capture fatal_error "Fatal error:"]
} -returnCodes error -result "fatal_error: ngspice: Fatal error: Fatal error(s) detected during BSIM3V3.3 parameter checking for badox in model m1"

test spice-4.3 {a doAnalyses message fails} -body {
    spice::figures fatal_error [capture fatal_error "doAnalyses:"]
} -returnCodes error -result "fatal_error: ngspice: doAnalyses: no such parameter on this device or parameter is missing"

test spice-4.4 {an operating point without a solution fails after its stepping warnings} -body {
    spice::figures op_aborted [capture op_aborted]
} -returnCodes error -result "op_aborted: ngspice: Error: Transient op failed, timestep too small"

test spice-4.5 {a timestep that is too small fails} -body {
    spice::figures op_aborted [capture op_aborted "doAnalyses: OP"]
} -returnCodes error -result {op_aborted: ngspice: doAnalyses: OP:  Timestep too small; trouble with node "b"}

test spice-4.6 {an aborted simulation fails} -body {
    spice::figures op_aborted [capture op_aborted "op simulation(s) aborted"]
} -returnCodes error -result "op_aborted: ngspice: op simulation(s) aborted"

test spice-4.7 {a warning of no such vector fails} -body {
    spice::figures no_vector [capture no_vector]
} -returnCodes error -result "no_vector: ngspice: Warning: no such vector ea_missing."

test spice-4.8 {a print of a vector that is not there fails} -body {
    spice::figures no_vector [capture no_vector "Warning from checkvalid"]
} -returnCodes error -result "no_vector: ngspice: Warning from checkvalid: vector ea_missing is not available or has zero length."

test spice-4.9 {a display of a vector that is not there fails} -body {
    spice::figures no_vector [capture no_vector "Error: no such vector"]
} -returnCodes error -result "no_vector: ngspice: Error: no such vector as ea_missing."

test spice-4.10 {an Error: behind a partial line of stdout fails} -body {
    spice::figures error_midline [capture error_midline]
} -returnCodes error -result "error_midline: ngspice: eaError: measure limited to tran, dc, sp, or ac analysis"

test spice-4.11 {a failed meas fails} -body {
    spice::figures bad_meas [capture bad_meas]
} -returnCodes error -result "bad_meas: ngspice: Error: measure  ea_ugf_hz  when(WHEN) : out of interval"

test spice-4.12 {the failed line of a meas fails on its own} -body {
    spice::figures bad_meas [capture bad_meas " meas ac ea_ugf_hz"]
} -returnCodes error -result "bad_meas: ngspice: meas ac ea_ugf_hz when vdb(out)=0 fall=1 failed!"

test spice-4.13 {a failure that names source is no stepping warning} -body {
    spice::figures source_missing [capture source_missing]
} -returnCodes error -result "source_missing: ngspice: Command 'source' failed:"

test spice-4.14 {an interrupted simulation fails} -body {
    spice::figures source_missing [capture source_missing "    Simulation interrupted"]
} -returnCodes error -result "source_missing: ngspice: Simulation interrupted due to error!"

test spice-4.15 {gmin and source stepping warnings before convergence pass} -body {
    spice::figures gmin_stepping [capture gmin_stepping]
} -result {ea_v_b 9.150606e-01 ea_i_b 1.908494e+01}

test spice-4.16 {a stepping line with an error on it fails} -body {
    spice::figures run "Error: source stepping failed\n"
} -returnCodes error -result "run: ngspice: Error: source stepping failed"

test spice-4.17 {a misspelled control command fails} -body {
    spice::figures unknown_command [capture unknown_command]
} -returnCodes error -result "unknown_command: ngspice: prnt: no such command available in ngspice"

test spice-4.18 {a write into a folder that is not there fails} -body {
    spice::figures unknown_command [capture unknown_command "missing_folder/"]
} -returnCodes error -result "unknown_command: ngspice: missing_folder/swing.txt: No such file or directory"

test spice-4.19 {a singular matrix fails although the operating point converges after it} -body {
    spice::figures floating_node [capture floating_node]
} -returnCodes error -result "floating_node: ngspice: Warning: singular matrix:  check node c"

test spice-4.20 {a doAnalyses message behind a partial line fails} -body {
    spice::figures run "ea_gain1doAnalyses: no such parameter on this device or parameter is missing\n0_db = 6.48e+01\n"
} -returnCodes error -result "run: ngspice: ea_gain1doAnalyses: no such parameter on this device or parameter is missing"

# Warnings that the LDO benches pass: a singular first Newton step and a
# res_xhigh_po step out of its voltage-coefficient range
test spice-4.21 {a singular matrix warning on one node or two passes} -body {
    spice::figures run "Warning: singular matrix:  check node xdut.g1o\n\nNote: Starting dynamic gmin stepping\nWarning: singular matrix:  check nodes xdut.r1_3 and xdut.vfb\nNote: Dynamic gmin stepping completed\nnode_pg = 1.0e+00\n"
} -result {node_pg 1.0e+00}

test spice-4.25 {a singular matrix warning with no completed stepping after it fails} -body {
    spice::figures run "Warning: singular matrix:  check node xdut.g1o\n\nNote: Starting dynamic gmin stepping\nnode_pg = 1.0e+00\n"
} -returnCodes error -result "run: ngspice: Warning: singular matrix:  check node xdut.g1o"

test spice-4.22 {a square out of range in a resistor's voltage coefficient passes} -body {
    spice::figures run "Error: -3.41e+02, 2 out of range for ^\nError: 1e+300, 2 out of range for ^\nnode_pg = 1.0e+00\n"
} -result {node_pg 1.0e+00}

test spice-4.23 {other range errors still fail} -body {
    lmap line {"Error: -3.41e+02, 3 out of range for ^" "Error: -3.41e+02, 2 out of range for /"
            "Error: -3.41e+02 out of range for log" "Error: argument out of range for math function"
            "Error: -3.41e+02, 2 out of range for ^ in xdut"} {
        catch {spice::figures run "$line\nnode_pg = 1.0e+00\n"} message
        set message
    }
} -result {{run: ngspice: Error: -3.41e+02, 3 out of range for ^} {run: ngspice: Error: -3.41e+02, 2 out of range for /} {run: ngspice: Error: -3.41e+02 out of range for log} {run: ngspice: Error: argument out of range for math function} {run: ngspice: Error: -3.41e+02, 2 out of range for ^ in xdut}}

test spice-4.24 {other singular matrix lines, and errors after a passed warning, still fail} -body {
    lmap text {"Warning: singular matrix:  check node c d\n" "singular matrix detected at row 3 and column 3.\n"
            "Error: singular matrix\n" "Warning: singular matrix:  check node c\nError: Transient op failed, timestep too small\n"
            "Warning: singular matrix:  check node c\nop simulation(s) aborted\n"} {
        catch {spice::figures run $text} message
        set message
    }
} -result {{run: ngspice: Warning: singular matrix:  check node c d} {run: ngspice: singular matrix detected at row 3 and column 3.} {run: ngspice: Error: singular matrix} {run: ngspice: Error: Transient op failed, timestep too small} {run: ngspice: op simulation(s) aborted}}

test spice-5.1 {a figure of inf fails with its name and line} -body {
    spice::figures not_number [capture not_number]
} -returnCodes error -result "not_number: ngspice: figure ea_big is not a number: ea_big = inf"

test spice-5.2 {a figure of -inf fails} -body {
    spice::figures not_number [capture not_number "ea_small ="]
} -returnCodes error -result "not_number: ngspice: figure ea_small is not a number: ea_small = -inf"

test spice-5.3 {a figure of nan fails} -body {
    spice::figures not_number [capture not_number "ea_nan ="]
} -returnCodes error -result "not_number: ngspice: figure ea_nan is not a number: ea_nan = nan"

test spice-5.4 {a figure of -nan fails} -body {
    spice::figures not_number [capture not_number "ea_minus_nan ="]
} -returnCodes error -result "not_number: ngspice: figure ea_minus_nan is not a number: ea_minus_nan = -nan"

test spice-5.5 {other spellings of nan and inf that Tcl reads as numbers fail} -body {
    lmap value {NaN Inf +Infinity -INF} {
        catch {spice::figures run "ea_gain10_db = $value\n"} message
        set message
    }
} -result {{run: ngspice: figure ea_gain10_db is not a number: ea_gain10_db = NaN} {run: ngspice: figure ea_gain10_db is not a number: ea_gain10_db = Inf} {run: ngspice: figure ea_gain10_db is not a number: ea_gain10_db = +Infinity} {run: ngspice: figure ea_gain10_db is not a number: ea_gain10_db = -INF}}

test spice-5.6 {a garbled figure value fails} -body {
    spice::figures run "ea_ugf_hz = 1.59e+06\nea_gain10_db = 7.0.2e+01\n"
} -returnCodes error -result "run: ngspice: figure ea_gain10_db is not a number: ea_gain10_db = 7.0.2e+01"

test spice-5.7 {a figure cut short by a note on stderr fails} -body {
    spice::figures note_in_figure [capture note_in_figure]
} -returnCodes error -result "note_in_figure: ngspice: figure ea_gain10_db is not a number: ea_gain10_db = 6.48Note: Starting dynamic gmin stepping"

test spice-5.8 {a figure that overflows or reads as octal fails} -body {
    lmap value {1e400 -1.7976931348623159e308 010} {
        catch {spice::figures run "ea_i1_a = $value\n"} message
        set message
    }
} -result {{run: ngspice: figure ea_i1_a is not a number: ea_i1_a = 1e400} {run: ngspice: figure ea_i1_a is not a number: ea_i1_a = -1.7976931348623159e308} {run: ngspice: figure ea_i1_a is not a number: ea_i1_a = 010}}

test spice-5.9 {a meas line with more than one value fails} -body {
    spice::figures run "mx                  =  9.958335e-01 at=  1.700000e-08\n"
} -returnCodes error -result "run: ngspice: figure mx is not a number: mx                  =  9.958335e-01 at=  1.700000e-08"

test spice-6.1 {the gmin deck passes through a live run} -setup {
    file mkdir [file join $work gmin]
    file copy [file join $captures gmin_stepping.sp] [file join $work gmin]
} -body {
    set output [lindex [spice::run [list [file join $work gmin gmin_stepping.sp]]] 1]
    spice::figures gmin $output
} -result {ea_v_b 9.150606e-01 ea_i_b 1.908494e+01}

test spice-6.2 {a live run gives the Error: behind a partial line of stdout} -setup {
    file mkdir [file join $work midline]
    file copy [file join $captures error_midline.sp] [file join $work midline]
} -body {
    set output [lindex [spice::run [list [file join $work midline error_midline.sp]]] 1]
    spice::figures midline $output
} -returnCodes error -result "midline: ngspice: eaError: measure limited to tran, dc, sp, or ac analysis"

file delete -force $work
cleanupTests
