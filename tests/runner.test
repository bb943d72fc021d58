# Unit test runner tests

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases runner]
set tclsh [info nameofexecutable]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] runner-test-[pid]]
file mkdir [file join $work empty]

# Return the runner's exit status and its own report lines
proc runner {args} {
    global tclsh root
    if {[catch {exec $tclsh [file join $root tests all.tcl] {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -code error "runner did not run: $output"
        }
        set status [lindex $code 2]
    } else {
        set status 0
    }

    # Keep the report and drop the echoed tcltest output, so that a failure here
    # never prints a line the outer runner would read as a failed case.
    set report [list $status]
    foreach line [split $output \n] {
        if {[regexp {^(all\.tcl|unlisted failure|listed failure|listed miss passed|listed miss not run|skipped|broken test file): |^\d+ passed, \d+ failed$} $line]} {
            lappend report $line
        }
    }
    return [join $report \n]
}

# Run the runner on a case folder and a misses file of this suite
proc run_case {folder misses} {
    global cases
    runner -dir [file join $cases $folder] -misses [file join $cases misses $misses]
}

test runner-1.1 {listed failure first, unlisted second: the second is named} -body {
    run_case two_failures first
} -result "1
listed failure: two-1.1 (a wrong result kept in as a listed miss)
unlisted failure: two-1.3
1 passed, 2 failed"

test runner-1.2 {unlisted failure first, listed second: the first is named} -body {
    run_case two_failures second
} -result "1
unlisted failure: two-1.1
listed failure: two-1.3 (an error kept in as a listed miss)
1 passed, 2 failed"

test runner-1.3 {both failures listed: exit 0 and both counted} -body {
    run_case two_failures both
} -result "0
listed failure: two-1.1 (a wrong result kept in as a listed miss)
listed failure: two-1.3 (an error kept in as a listed miss)
1 passed, 2 failed"

test runner-1.4 {two unlisted failures in one file: both named} -body {
    run_case two_failures none
} -result "1
unlisted failure: two-1.1
unlisted failure: two-1.3
1 passed, 2 failed"

test runner-1.5 {a failure whose title spans two lines is named} -body {
    run_case long_title none
} -result "1
unlisted failure: title-1.1
1 passed, 1 failed"

test runner-1.6 {a folder whose cases all pass exits 0} -body {
    run_case passing none
} -result "0
2 passed, 0 failed"

test runner-2.1 {an error at top level is a broken file, and the sound file still counts} -body {
    run_case crash_error none
} -result "1
broken test file: crash.test: exit status 1 before its tcltest summary
1 passed, 0 failed"

test runner-2.2 {an exit before the summary is a broken file} -body {
    run_case crash_exit none
} -result "1
broken test file: exit.test: exit status 1 before its tcltest summary
0 passed, 0 failed"

test runner-2.3 {a non-zero exit after the summary is a broken file} -body {
    run_case exit_after none
} -result "1
broken test file: after.test: exit status 3 after its tcltest summary
0 passed, 0 failed"

test runner-2.4 {a failure line that the summary does not count is a broken file} -body {
    run_case forged_failure none
} -result "1
broken test file: forged.test: read 1 passed and 1 failed cases, the summary counts 1 passed and 0 failed
0 passed, 0 failed"

test runner-2.5 {a second summary line is a broken file} -body {
    run_case forged_summary none
} -result "1
broken test file: forged.test: found 2 tcltest summary lines, expected 1
0 passed, 0 failed"

test runner-3.1 {a missing misses file fails naming it} -body {
    run_case passing nothing
} -match glob -result "2
all.tcl: */misses/nothing: misses file is missing or unreadable"

test runner-3.2 {a folder given as the misses file fails} -body {
    runner -dir [file join $cases passing] -misses [file join $cases misses]
} -match glob -result "2
all.tcl: */runner/misses: misses file is missing or unreadable"

test runner-3.3 {a listed name without its reason fails at its line} -body {
    run_case two_failures no_reason
} -match glob -result "2
all.tcl: */misses/no_reason:2: expected 'NAME REASON', got 'two-1.1'"

test runner-3.4 {a line that starts with no test name fails at its line} -body {
    run_case two_failures bad_name
} -match glob -result "2
all.tcl: */misses/bad_name:2: expected 'NAME REASON', got '{two-1.1 *'"

test runner-3.5 {a name listed twice fails at its second line} -body {
    run_case two_failures twice
} -match glob -result "2
all.tcl: */misses/twice:3: two-1.1 is listed twice"

test runner-3.6 {an empty test folder fails} -body {
    runner -dir [file join $work empty] -misses [file join $cases misses none]
} -match glob -result "2
all.tcl: */empty: no *.test file in the test folder"

test runner-3.7 {a missing test folder fails} -body {
    runner -dir [file join $work nothing] -misses [file join $cases misses none]
} -match glob -result "2
all.tcl: */nothing: test folder is missing"

test runner-3.8 {an unknown option fails naming it} -body {
    runner -dir [file join $cases passing] -verbose start
} -result "2
all.tcl: unknown option '-verbose' (expected -dir DIR or -misses FILE)"

test runner-3.9 {an option without its value fails} -body {
    runner -dir
} -result "2
all.tcl: usage: tclsh tests/all.tcl ?-dir DIR? ?-misses FILE?"

test runner-4.1 {a listed miss that passes or did not run is printed without failing} -body {
    run_case passing stale
} -result "0
listed miss passed: pass-1.2 (it can be dropped from stale)
listed miss not run: gone-1.1
2 passed, 0 failed"

test runner-4.2 {a skipped case is printed without failing} -body {
    run_case skipping none
} -result "0
skipped: 1 in skip.test
1 passed, 0 failed"

file delete -force $work
cleanupTests
