# Worst-case picks

namespace eval pick {}

# Return {key value} of the least value in a dict of numbers
proc pick::least {values} {
    return [pick::extreme $values <]
}

# Return {key value} of the greatest value in a dict of numbers
proc pick::greatest {values} {
    return [pick::extreme $values >]
}

proc pick::extreme {values sense} {
    if {[dict size $values] == 0} {
        error "no values to pick from"
    }
    set best ""
    set best_value ""
    dict for {key value} $values {
        pick::check "value of $key" $value
        if {$best eq "" || [expr "\$value $sense \$best_value"]} {
            set best $key
            set best_value $value
        }
    }
    return [list $best $best_value]
}

# Refuse a value that is no finite number. Tcl reads nan, inf and an
# overflowing 1e400 as doubles, and a NaN compares false both ways.
proc pick::check {label value} {
    if {![string is double -strict $value]} {
        error "$label is not a number: '$value'"
    }
    if {!($value == $value && abs($value) <= 1.7976931348623157e308)} {
        error "$label is not finite: '$value'"
    }

    # Refuse hexadecimal, binary and leading-zero integers, because Tcl 8.6
    # reads 010 as octal 8
    if {![regexp {^\s*[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?\s*$} $value]
            || [regexp {^\s*[-+]?0[0-9]+\s*$} $value]} {
        error "$label is not a decimal number: '$value'"
    }
}

# Return the sample standard deviation of a list of numbers
proc pick::sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        error "a deviation needs two values or more, got $count"
    }
    set sum 0.0
    set index 0
    foreach value $values {
        pick::check "value at index $index" $value
        set sum [expr {$sum + $value}]
        incr index
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set deviation [expr {sqrt($squares / ($count - 1))}]
    pick::check "deviation of $count values" $deviation
    return $deviation
}
