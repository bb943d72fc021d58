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
    set bestValue ""
    dict for {key value} $values {
        if {![string is double -strict $value]} {
            error "value of $key is not a number: '$value'"
        }
        if {$best eq "" || [expr "\$value $sense \$bestValue"]} {
            set best $key
            set bestValue $value
        }
    }
    return [list $best $bestValue]
}

# Return the sample standard deviation of a list of numbers
proc pick::sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        error "a deviation needs two values or more, got $count"
    }
    set sum 0.0
    foreach value $values {
        if {![string is double -strict $value]} {
            error "not a number: '$value'"
        }
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($squares / ($count - 1))}]
}
