# Operating-point check

namespace eval opcheck {
    # Margin outside the rails, in V, and the supply current's limit as a multiple of its nominal
    variable margin 0.1
    variable supply_factor 2.0
}

# Return the problems of one operating point: every node_* figure with the
# suffix must lie within VSS - margin and VIN + margin, and the supply current
# within supply_factor times its nominal. A point with no node figure fails.
proc opcheck::problems {figures vin nominal_ua {suffix ""}} {
    variable margin
    variable supply_factor
    set problems {}
    set nodes 0
    dict for {name value} $figures {
        if {![regexp "^node_(.+)$suffix\$" $name -> node]} {
            continue
        }
        if {$suffix eq "" && [regexp {_[0-9]+$} $node]} {
            continue
        }
        incr nodes
        if {![opcheck::finite $value]} {
            lappend problems "$node reads '$value'"
        } elseif {$value < -$margin || $value > $vin + $margin} {
            lappend problems [format "%s at %.4g V, outside %.1f to %.2f V" $node $value -$margin [expr {$vin + $margin}]]
        }
    }
    if {$nodes == 0} {
        lappend problems "no node voltage was printed"
    }
    set key supply_ua$suffix
    if {![dict exists $figures $key]} {
        lappend problems "no supply current was printed"
    } elseif {![opcheck::finite [dict get $figures $key]]} {
        lappend problems "supply current reads '[dict get $figures $key]'"
    } elseif {abs([dict get $figures $key]) > $supply_factor * $nominal_ua} {
        lappend problems [format "supply current %.4g uA, above %.3g times its nominal %.4g uA" \
            [dict get $figures $key] $supply_factor $nominal_ua]
    }
    return $problems
}

# Read "name = value" lines from a file into a dict; a line of another form fails
proc opcheck::read {path} {
    if {![file readable $path]} {
        error "$path: operating-point file is missing or unreadable"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    set figures [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            error "$path:$number: cannot read '$line'"
        }
        dict set figures [string tolower $name] $value
    }
    if {[dict size $figures] == 0} {
        error "$path: operating-point file is empty"
    }
    return $figures
}

# Return 1 for a finite number, 0 for text, nan or inf
proc opcheck::finite {value} {
    return [expr {[string is double -strict $value] && $value == $value
        && abs($value) <= 1.7976931348623157e308}]
}
