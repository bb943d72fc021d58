# Unit test runner

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# Read the listed misses: test name, then the reason
set misses [dict create]
set channel [open [file join $root tests misses] r]
foreach line [split [read $channel] \n] {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} {
        continue
    }
    dict set misses [lindex $line 0] [lrange $line 1 end]
}
close $channel

set passed 0
set failed 0
set unlisted {}
set broken {}
foreach file [lsort [glob -directory [file join $root tests] *.test]] {
    puts "== [file tail $file]"
    set pipe [open |[list [info nameofexecutable] $file -verbose {start pass error} 2>@1] r]
    set output ""
    while {[gets $pipe line] >= 0} {
        puts $line
        append output $line\n
    }
    if {[catch {close $pipe} message]} {
        if {![regexp {Total} $output]} {
            lappend broken "[file tail $file]: $message"
        }
    }
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        lappend broken "[file tail $file]: no tcltest summary"
        continue
    }
    incr passed $pass
    incr failed $fail
    foreach {-> name} [regexp -all -inline {==== (\S+) .*? FAILED} $output] {
        if {![dict exists $misses $name]} {
            lappend unlisted $name
        }
    }
}

# Report the listed misses, then the counts
if {[dict size $misses] > 0} {
    puts "listed misses (failing cases kept in, see tests/misses):"
    dict for {name reason} $misses {
        puts "  $name: $reason"
    }
}
foreach item $broken {
    puts "broken test file: $item"
}
foreach name $unlisted {
    puts "unlisted failure: $name"
}
puts "$passed passed, $failed failed"
exit [expr {[llength $broken] + [llength $unlisted] > 0}]
