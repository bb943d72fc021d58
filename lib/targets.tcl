# Targets reader

namespace eval targets {
    # Name, unit and the open range a value must lie in
    variable known {
        vin          {V    0.5    5}
        vout         {V    0.3    5}
        vref         {V    0.1    2}
        ibias        {A    1e-10  1e-5}
        iload_max    {A    1e-6   0.1}
        cl           {F    1e-13  1e-9}
        iq_max       {A    1e-7   1e-3}
        ea_i1        {A    1e-9   1e-5}
        ea_i2        {A    1e-9   1e-5}
        ea_cgate     {F    1e-14  1e-10}
        ea_gain      {V/V  10     1e6}
        ea_pair_wl   {um2  0.1    1000}
        ea_mirror_wl {um2  0.1    1000}
        vin_max      {V    0.5    5}
        iq_ff_max    {A    1e-7   1e-3}
        divider_i    {A    1e-8   1e-4}
        bias_local   {A    1e-9   1e-5}
        g1_i         {A    1e-9   1e-4}
        g2_tail      {A    1e-9   1e-4}
        g2_out       {A    1e-9   1e-3}
        sink_floor   {A    1e-9   1e-5}
        sink_standing {A   1e-9   1e-4}
        g1_level     {V    0.05   1}
        g2_level     {V    0.05   1}
        pg_min       {V    0.05   1}
        cpass1       {F    1e-14  1e-10}
        cpass2       {F    1e-14  1e-10}
        cg2a         {F    1e-14  1e-10}
        chf          {F    1e-14  1e-10}
        cbypass      {F    1e-14  1e-10}
        co1          {F    1e-14  1e-10}
    }
}

# Read a targets file into a dict
proc targets::read {path} {
    variable known
    if {![file readable $path]} {
        error "$path: targets file is missing or unreadable"
    }
    set channel [open $path r]
    set lines [split [::read $channel] \n]
    close $channel

    set result [dict create]
    set number 0
    foreach line $lines {
        incr number
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "#"} {
            continue
        }
        if {[catch {llength $text} words] || $words != 4 || [lindex $text 0] ne "target"} {
            error "$path:$number: expected 'target NAME VALUE UNIT', got '$text'"
        }
        lassign $text - name value unit
        if {![dict exists $known $name]} {
            error "$path:$number: unknown target '$name'"
        }
        lassign [dict get $known $name] expected low high
        if {$unit ne $expected} {
            error "$path:$number: target $name is in $expected, not '$unit'"
        }
        if {![string is double -strict $value]} {
            error "$path:$number: target $name has no number: '$value'"
        }
        if {$value <= $low || $value >= $high} {
            error "$path:$number: target $name = $value lies outside $low to $high $unit"
        }
        if {[dict exists $result $name]} {
            error "$path:$number: target $name is given twice"
        }
        dict set result $name $value
    }

    foreach name [dict keys $known] {
        if {![dict exists $result $name]} {
            error "$path: target $name is missing"
        }
    }
    if {[dict get $result vref] >= [dict get $result vout]} {
        error "$path: vref must lie below vout"
    }
    if {[dict get $result vout] >= [dict get $result vin]} {
        error "$path: vout must lie below vin"
    }
    return $result
}

# List the targets whose values differ between two dicts
proc targets::moved {sized current} {
    set moved {}
    foreach name [lsort -unique [concat [dict keys $sized] [dict keys $current]]] {
        if {![dict exists $sized $name] || ![dict exists $current $name]} {
            lappend moved $name
            continue
        }
        set old [dict get $sized $name]
        set new [dict get $current $name]
        if {abs($old - $new) > 1e-9 * max(abs($old), abs($new))} {
            lappend moved $name
        }
    }
    return $moved
}
