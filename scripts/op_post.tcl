# Operating-point check of a sign-off run

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib opcheck.tcl]

proc quit {message} {
    puts stderr "op_post: $message"
    exit 1
}

# Take the files from the command line, or else every op*.txt of the sign-off run folder
if {[llength $argv] > 0} {
    set paths $argv
} elseif {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set paths [lsort [glob -nocomplain -directory $env(SIGNOFF_DIR) op*.txt]]
    if {[llength $paths] == 0} {
        quit "no operating-point file in $env(SIGNOFF_DIR)"
    }
} else {
    quit "SIGNOFF_DIR is not set and no operating-point file is given"
}

# Check each point; a false one voids the run
foreach path $paths {
    if {[catch {opcheck::read $path} figures]} {
        quit $figures
    }
    foreach key {vin_v nominal_ua} {
        if {![dict exists $figures $key]} {
            quit "$path: no $key"
        }
    }
    set problems [opcheck::problems $figures [dict get $figures vin_v] [dict get $figures nominal_ua]]
    if {[llength $problems] > 0} {
        quit "$path: false operating point: [join $problems {; }]"
    }
}
puts "op_points = [llength $paths]"
