# Waveform measurements of the LDO benches

namespace eval ldomeasure {}

# Read a wrdata file into a list of rows {time value value ...}. Every row
# holds the time once and each vector's value, and time must rise.
proc ldomeasure::read {path vectors} {
    if {![file readable $path]} {
        error "$path: waveform file is missing or unreadable"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    set rows {}
    set number 0
    set previous ""
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2 * $vectors} {
            error "$path:$number: expected [expr {2 * $vectors}] columns, found [llength $words]"
        }
        foreach word $words {
            if {![string is double -strict $word] || $word != $word || abs($word) > 1.7976931348623157e308} {
                error "$path:$number: '$word' is not a finite number"
            }
        }
        set time [lindex $words 0]
        for {set index 1} {$index < $vectors} {incr index} {
            if {[lindex $words [expr {2 * $index}]] != $time} {
                error "$path:$number: the time columns differ ($time and [lindex $words [expr {2 * $index}]])"
            }
        }
        if {$previous ne "" && $time < $previous} {
            error "$path:$number: time falls from $previous to $time"
        }
        set previous $time
        set row [list $time]
        for {set index 0} {$index < $vectors} {incr index} {
            lappend row [lindex $words [expr {2 * $index + 1}]]
        }
        lappend rows $row
    }
    if {[llength $rows] < 2} {
        error "$path: waveform file holds fewer than two points"
    }
    return $rows
}

# Return {undershoot overshoot} in V of column 1: the fall below its value
# before the step during the load, and the rise above it after the release
proc ldomeasure::step {rows start release} {
    set before ""
    set low ""
    set high ""
    foreach row $rows {
        lassign $row time value
        if {$time <= $start} {
            set before $value
        } elseif {$time <= $release} {
            if {$low eq "" || $value < $low} {
                set low $value
            }
        } elseif {$high eq "" || $value > $high} {
            set high $value
        }
    }
    if {$before eq "" || $low eq "" || $high eq ""} {
        error "the waveform does not cover the step at $start s and the release at $release s"
    }
    return [list [expr {$before - $low}] [expr {$high - $before}]]
}

# Return column 2 at a delay after column 1 first falls a drop below its value
# before the step, or fail when it never falls that far
proc ldomeasure::after_droop {rows start drop delay} {
    set before ""
    set crossed ""
    foreach row $rows {
        lassign $row time value
        if {$time <= $start} {
            set before $value
            continue
        }
        if {$before eq ""} {
            error "the waveform starts after the step at $start s"
        }
        if {$crossed eq "" && $value <= $before - $drop} {
            set crossed $time
        }
        if {$crossed ne "" && $time >= $crossed + $delay} {
            if {[llength $row] < 3} {
                error "the waveform holds no second column"
            }
            return [lindex $row 2]
        }
    }
    error [format "VOUT never fell %.0f mV below its value before the step, or the run ends within %g s of it" \
        [expr {$drop * 1e3}] $delay]
}

# Return the time after a start at which column 1 last leaves a band of a
# relative width around a final value, 0 when it never leaves it after the
# start; fail when the last point lies outside the band
proc ldomeasure::settle {rows final share start} {
    set band [expr {abs($final) * $share}]

    # take the first point back inside the band after the last one outside
    set last ""
    set outside 0
    foreach row $rows {
        lassign $row time value
        if {abs($value - $final) > $band} {
            set outside 1
        } elseif {$outside} {
            set last $time
            set outside 0
        }
    }
    lassign [lindex $rows end] end value
    if {abs($value - $final) > $band} {
        error [format "the run ends at %.4g V, outside the band of %.4g V around %.4g V" $value $band $final]
    }
    if {$last eq "" || $last <= $start} {
        return 0.0
    }
    return [expr {$last - $start}]
}
