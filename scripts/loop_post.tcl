# Loop bench figures

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib loop.tcl]

proc quit {message} {
    puts stderr "loop_post: $message"
    exit 1
}

# Take the file from the command line, or else from the sign-off run folder
if {[llength $argv] > 1} {
    quit "usage: tclsh scripts/loop_post.tcl ?FILE?"
}
if {[llength $argv] == 1} {
    set path [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set path [file join $env(SIGNOFF_DIR) loop.txt]
} else {
    quit "SIGNOFF_DIR is not set and no loop file is given"
}

# Check the operating point of a sign-off run before taking a figure from it
set op [file join [file dirname $path] op.txt]
if {[llength $argv] == 0} {
    if {[catch {exec [info nameofexecutable] [file join $root scripts op_post.tcl] $op} message]} {
        quit $message
    }
}

if {[catch {loop::crossings [loop::read $path]} result]} {
    quit $result
}

# Print the margins, then every crossing from the lowest frequency
set lines {}
lappend lines "pm_deg = [format %g [dict get $result pm_deg]]"
lappend lines "gm_db = [format %g [dict get $result gm_db]]"
lappend lines "gm_bound = [dict get $result gm_bound]"
lappend lines "ugf_mhz = [format %g [expr {[dict get $result ugf_hz] / 1e6}]]"
set index 0
foreach crossing [dict get $result unity] {
    incr index
    lappend lines "crossing_unity_${index}_mhz = [format %g [expr {[dict get $crossing freq] / 1e6}]]"
    lappend lines "crossing_unity_${index}_deg = [format %g [dict get $crossing margin_deg]]"
}
set index 0
foreach crossing [dict get $result inversion] {
    incr index
    lappend lines "crossing_180_${index}_mhz = [format %g [expr {[dict get $crossing freq] / 1e6}]]"
    lappend lines "crossing_180_${index}_db = [format %g [dict get $crossing margin_db]]"
}
puts [join $lines \n]
