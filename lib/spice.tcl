# ngspice runs

namespace eval spice {
    variable jobs 2
    if {[info exists ::env(LAHAR_JOBS)] && [string is integer -strict $::env(LAHAR_JOBS)]} {
        set jobs $::env(LAHAR_JOBS)
    }
}

# Read the [[corner]] tables of a limits file into a list of dicts
proc spice::corners {path} {
    if {![file readable $path]} {
        error "$path: limits file is missing or unreadable"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set corners {}
    set current {}
    set inside 0
    set number 0
    foreach line $lines {
        incr number
        set text [string trim [regsub {#.*$} $line ""]]
        if {$text eq ""} {
            continue
        }
        if {[string match {\[*} $text]} {
            if {$inside} {
                lappend corners [spice::check_corner $path $number $current]
            }
            set inside [expr {$text eq {[[corner]]}}]
            set current {}
            continue
        }
        if {!$inside} {
            continue
        }
        if {![regexp {^([a-z_]+)\s*=\s*(.+)$} $text -> key value]} {
            error "$path:$number: cannot read corner line '$text'"
        }
        set value [string trim $value]
        if {[regexp {^"(.*)"$} $value -> inner]} {
            set value $inner
        } elseif {![string is double -strict $value]} {
            error "$path:$number: corner value of $key is neither a number nor a string: '$value'"
        }
        dict set current $key $value
    }
    if {$inside} {
        lappend corners [spice::check_corner $path $number $current]
    }
    if {[llength $corners] == 0} {
        error "$path: no \[\[corner\]\] table"
    }
    return $corners
}

proc spice::check_corner {path number corner} {
    foreach key {name process vdd temp} {
        if {![dict exists $corner $key]} {
            error "$path:$number: corner lacks '$key'"
        }
    }
    if {[dict get $corner process] ni {tt ss ff sf fs}} {
        error "$path:$number: unknown process '[dict get $corner process]'"
    }
    return $corner
}

# Return the model lines of a corner, from its _mm section for mismatch. A
# block with passives gets the corner's res and cap models, written out as the
# kit's own sections are, because the kit has no section for ss with res high.
proc spice::models {corner {mismatch 0} {passives 0}} {
    set root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set pdk [expr {[info exists ::env(PDK)] ? $::env(PDK) : "sky130A"}]
    set combined [file join $root $pdk libs.tech combined]
    set library [file join $combined sky130.lib.spice]
    if {![file readable $library]} {
        error "kit model library $library is missing"
    }
    set process [dict get $corner process]
    if {!$passives} {
        set section $process
        if {$mismatch} {
            append section _mm
        }
        return ".lib $library $section\n.temp [dict get $corner temp]\n"
    }

    # res and cap corners: high, low or typical
    set levels {}
    foreach kind {res cap} {
        set level [expr {[dict exists $corner $kind] ? [dict get $corner $kind] : "typical"}]
        if {$level ni {high low typical}} {
            error "corner [dict get $corner name]: $kind '$level' is none of high, low and typical"
        }
        lappend levels $level
    }
    lassign $levels res cap
    set text ".param MC_MM_SWITCH=[expr {$mismatch ? 1 : 0}]\n.param MC_PR_SWITCH=0\n"
    append text ".param corner_factor=1\n.param process_mc_factor=1\n.param mismatch_factor=1\n"
    set files [list continuous/parameters_fet_$process.spice \
        continuous/parameters_res_[string map {typical nom} $res].spice \
        continuous/parameters_cap_[string map {typical nom} $cap].spice]
    foreach part {global fet bjt diodes resistors capacitors} {
        lappend files continuous/models_$part.spice
    }
    lappend files corners/$process.spice corners/$process/specialized_cells.spice \
        rescap/res_${res}__cap_$cap.spice rescap/res_${res}__cap_${cap}__lin.spice
    foreach file $files {
        set path [file join $combined $file]
        if {![file readable $path]} {
            error "kit model file $path is missing"
        }
        append text ".include $path\n"
    }
    append text ".temp [dict get $corner temp]\n"
    return $text
}

# Run decks in parallel, each in its own folder, and return each folder with its output
proc spice::run {decks} {
    variable jobs
    variable pending
    variable active 0
    variable outputs
    variable failures {}
    array unset outputs

    set pending $decks
    set order {}
    foreach deck $decks {
        lappend order [file dirname $deck]
    }
    while {[llength $pending] > 0 || $active > 0} {
        while {$active < $jobs && [llength $pending] > 0} {
            set deck [lindex $pending 0]
            set pending [lrange $pending 1 end]
            spice::start $deck
        }
        vwait spice::active
    }
    if {[llength $failures] > 0} {
        error "ngspice failed: [join $failures {; }]"
    }
    set result {}
    foreach folder $order {
        lappend result $folder $outputs($folder)
    }
    return $result
}

proc spice::start {deck} {
    variable active
    variable outputs
    set folder [file dirname $deck]
    set outputs($folder) ""
    set channel [open "|[list sh -c "cd [list $folder] && exec ngspice -b [file tail $deck] 2>&1"]" r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list spice::collect $channel $folder]
    incr active
}

proc spice::collect {channel folder} {
    variable active
    variable outputs
    variable failures
    append outputs($folder) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        lappend failures "$folder: [lindex [split $message \n] end]"
    }
    set log [open [file join $folder ngspice.log] w]
    puts -nonewline $log $outputs($folder)
    close $log
    incr active -1
}

# Pick "name = number" lines out of an output, and fail with the folder and the
# line on a failure message or on a figure that is no finite number
proc spice::figures {folder output} {
    # Match inside words too, because ngspice can write a message to stderr
    # right behind a partial line of buffered stdout
    set alarms {
        {^\s*error\M}
        {error:}
        {fatal}
        {failed}
        {aborted}
        {no such vector}
        {is not available or has zero length}
        {timestep too small}
        {simulation interrupted}
        {doanalyses:}
        {no such command}
        {no such file or directory}
        {singular matrix}
    }

    # Cut the stepping warnings of an operating point that falls back to gmin or
    # source stepping, because ngspice prints them before it converges. The
    # first Newton step from zero can be singular as well, and ngspice then
    # starts gmin stepping. A failed fallback still ends in an error or an
    # aborted simulation.
    set fallback {(dynamic |true |spice3 |last )?gmin step(ping)? failed|source stepping failed|^warning: singular matrix:\s+check nodes? \S+( and \S+)?\s*$}

    # A Newton step can also throw a res_xhigh_po body out of the range of its
    # voltage coefficient; ngspice rejects the step and goes on. The LDO benches
    # check every node of the operating point that they take a figure from.
    append fallback {|^error: \S+, 2 out of range for \^\s*$}

    set figures [dict create]
    foreach line [split $output \n] {
        set rest [regsub -all -nocase $fallback $line ""]
        foreach alarm $alarms {
            if {[regexp -nocase $alarm $rest]} {
                error "$folder: ngspice: [string trim $line]"
            }
        }

        # Take the whole rest of a figure line as its value, so that a value cut
        # short by a message on stderr fails instead of being dropped
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(.*?)\s*$} $line -> name value]} {
            continue
        }
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
                || [regexp {^[-+]?0[0-9]+$} $value] || ![string is double -strict $value]
                || abs($value) > 1.7976931348623157e308} {
            error "$folder: ngspice: figure $name is not a number: [string trim $line]"
        }
        dict set figures [string tolower $name] $value
    }

    # A singular first step passes only when gmin or source stepping then completes
    if {[regexp -nocase -line {^warning: singular matrix:.*$} $output line]
            && ![regexp -nocase {(gmin|source) stepping completed} $output]} {
        error "$folder: ngspice: [string trim $line]"
    }
    return $figures
}
