# Unit test runner

set root [file dirname [file dirname [file normalize [info script]]]]

proc quit {message} {
    puts stderr "all.tcl: $message"
    exit 2
}

# Read the options
set dir [file join $root tests]
set misses_file [file join $root tests misses]
if {[llength $argv] % 2 != 0} {
    quit "usage: tclsh tests/all.tcl ?-dir DIR? ?-misses FILE?"
}
foreach {option value} $argv {
    switch -- $option {
        -dir {set dir [file normalize $value]}
        -misses {set misses_file [file normalize $value]}
        default {quit "unknown option '$option' (expected -dir DIR or -misses FILE)"}
    }
}
cd $root

# Read the listed misses: test name, then the reason
if {![file isfile $misses_file] || ![file readable $misses_file]} {
    quit "$misses_file: misses file is missing or unreadable"
}
if {[catch {open $misses_file r} channel]} {
    quit "$misses_file: $channel"
}
set misses [dict create]
set number 0
foreach line [split [read $channel] \n] {
    incr number
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} {
        continue
    }
    if {![regexp {^([[:alnum:]_.:-]+)\s+(\S.*)$} $line -> name reason]} {
        close $channel
        quit "$misses_file:$number: expected 'NAME REASON', got '$line'"
    }
    if {[dict exists $misses $name]} {
        close $channel
        quit "$misses_file:$number: $name is listed twice"
    }
    dict set misses $name $reason
}
close $channel

# Find the test files
if {![file isdirectory $dir]} {
    quit "$dir: test folder is missing"
}
set files [lsort [glob -nocomplain -types f -directory $dir *.test]]
if {[llength $files] == 0} {
    quit "$dir: no *.test file in the test folder"
}

set passed 0
set failed 0
set passed_names [dict create]
set failed_names [dict create]
set skips {}
set broken {}
foreach file $files {
    set tail [file tail $file]
    puts "== $tail"

    # Run the file and echo its output
    set pipe [open |[list [info nameofexecutable] $file -verbose {start pass error} 2>@1] r]
    set output ""
    while {[gets $pipe line] >= 0} {
        puts $line
        append output $line\n
    }
    if {[catch {close $pipe} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set message "exit status [lindex $code 2]"
        }
        if {[regexp -line {^\S+:\s+Total\s} $output]} {
            lappend broken "$tail: [string trim $message] after its tcltest summary"
        } else {
            lappend broken "$tail: [string trim $message] before its tcltest summary"
        }
        continue
    }

    # Take the summary, which must appear exactly once
    set summaries [regexp -all -line -inline \
        {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)$} $output]
    if {[llength $summaries] != 5} {
        lappend broken "$tail: found [expr {[llength $summaries] / 5}] tcltest summary lines, expected 1"
        continue
    }
    lassign $summaries -> total pass skip fail
    if {$total != $pass + $skip + $fail} {
        lappend broken "$tail: summary total $total is not passed + skipped + failed"
        continue
    }

    # Collect each case name once, because tcltest names a failed case on two lines
    set failures {}
    foreach {-> name} [regexp -all -line -inline {^==== (\S+) (?:.* )?FAILED$} $output] {
        if {$name ni $failures} {
            lappend failures $name
        }
    }
    set passes {}
    foreach {-> name} [regexp -all -line -inline {^\+\+\+\+ (\S+) PASSED$} $output] {
        if {$name ni $passes} {
            lappend passes $name
        }
    }

    # Refuse a file whose names disagree with its summary
    if {[llength $failures] != $fail || [llength $passes] != $pass} {
        lappend broken "$tail: read [llength $passes] passed and [llength $failures] failed\
            cases, the summary counts $pass passed and $fail failed"
        continue
    }

    incr passed $pass
    incr failed $fail
    foreach name $passes {
        dict set passed_names $name $tail
    }
    foreach name $failures {
        dict set failed_names $name $tail
    }
    if {$skip > 0} {
        lappend skips "$skip in $tail"
    }
}

# Report the failures, the stale misses, then the counts
set unlisted 0
dict for {name tail} $failed_names {
    if {[dict exists $misses $name]} {
        puts "listed failure: $name ([dict get $misses $name])"
    } else {
        puts "unlisted failure: $name"
        incr unlisted
    }
}
dict for {name reason} $misses {
    if {[dict exists $passed_names $name]} {
        puts "listed miss passed: $name (it can be dropped from [file tail $misses_file])"
    } elseif {![dict exists $failed_names $name]} {
        puts "listed miss not run: $name"
    }
}
foreach item $skips {
    puts "skipped: $item"
}
foreach item $broken {
    puts "broken test file: $item"
}
puts "$passed passed, $failed failed"
exit [expr {[llength $broken] + $unlisted > 0}]
