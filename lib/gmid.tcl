# gm/ID table lookup

namespace eval gmid {
    variable dir build/tables
    variable cache {}
    variable devices {nfet_01v8_lvt pfet_01v8_lvt}
    variable corners {tt ss ff}
    variable lengths {0.35 0.5 1 2 4}
    variable drains {0.1 0.3 0.6}
    variable columns {vgs id_w gm_id gm_gds ft cgg_w}
    variable keys {vgs id_w gm_id}
    variable scale log
}

proc gmid::configure {args} {
    variable dir
    variable cache
    variable scale
    if {[llength $args] == 0} {
        return [list -dir $dir -scale $scale]
    }
    if {[llength $args] % 2} {
        error "gmid: option [lindex $args end] has no value"
    }
    foreach {option value} $args {
        switch -- $option {
            -dir {
                set dir $value
                set cache {}
            }
            -scale {
                if {$value ni {log linear}} {
                    error "gmid: -scale must be log or linear, not $value"
                }
                set scale $value
            }
            default {
                error "gmid: unknown option $option (expected -dir or -scale)"
            }
        }
    }
    return
}

# Accept decimal numbers only, so that nan, inf and hex are refused
proc gmid::number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

proc gmid::grid {} {
    variable lengths
    variable drains
    return [list l $lengths vds $drains]
}

proc gmid::path {device corner length drain} {
    variable dir
    return [file join $dir $device ${corner}_L${length}_vds$drain.tbl]
}

# Read one table into {rows lines header} and cache it by path
proc gmid::load {device corner length drain} {
    variable cache
    variable columns
    set path [path $device $corner $length $drain]
    if {[dict exists $cache $path]} {
        return [dict get $cache $path]
    }
    if {![file exists $path]} {
        error "$path: table is missing (build it with make tables)"
    }
    if {[catch {open $path} handle]} {
        error "$path: cannot read table: $handle"
    }
    set text [read $handle]
    close $handle

    set expected [list device sky130_fd_pr__$device corner $corner \
        l $length vds $drain columns $columns]
    set header {}
    set headerLines {}
    set rows {}
    set lines {}
    set lineNumber 0
    foreach line [split [string trimright $text \n] \n] {
        incr lineNumber
        if {$lineNumber == 1} {
            if {![string match "# gm/ID table*" $line]} {
                error "$path:1: header missing (expected \"# gm/ID table\")"
            }
            continue
        }
        if {[string match #* $line]} {
            if {[llength $rows]} {
                error "$path:$lineNumber: header line after the data rows"
            }
            set fields [string trim [string range $line 1 end]]
            set key [lindex [split $fields] 0]
            dict set header $key [string trim [string range $fields [string length $key] end]]
            dict set headerLines $key $lineNumber
            continue
        }
        if {[string trim $line] eq ""} {
            error "$path:$lineNumber: blank line in table"
        }

        # Check the header once the first row is reached
        if {![llength $rows]} {
            check-header $path $header $headerLines $expected $lineNumber
        }

        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $columns]} {
            error "$path:$lineNumber: expected [llength $columns] columns, found [llength $fields]"
        }
        foreach field $fields column $columns {
            if {![number $field]} {
                error "$path:$lineNumber: $column is not a number: $field"
            }
        }
        lassign $fields vgs id_w
        if {$id_w <= 0} {
            error "$path:$lineNumber: id_w is not positive: $id_w"
        }
        if {[llength $rows] && $vgs <= [lindex $rows end 0]} {
            error "$path:$lineNumber: vgs $vgs does not rise above the row before"
        }
        lappend rows $fields
        lappend lines $lineNumber
    }
    if {[llength $rows] < 2} {
        if {![llength $rows]} {
            check-header $path $header $headerLines $expected [expr {$lineNumber + 1}]
        }
        error "$path:$lineNumber: table has fewer than 2 rows"
    }

    set table [dict create path $path rows $rows lines $lines \
        header $header headerLines $headerLines]
    dict set table spans [spans $table]
    dict set cache $path $table
    return $table
}

proc gmid::check-header {path header headerLines expected lineNumber} {
    foreach {key value} $expected {
        if {![dict exists $header $key]} {
            error "$path:$lineNumber: header lacks \"# $key\""
        }
        set found [dict get $header $key]
        set match [expr {$key in {l vds}
            ? [number $found] && $found == $value
            : $found eq $value}]
        if {!$match} {
            error "$path:[dict get $headerLines $key]: header names $key $found, expected $value"
        }
    }
}

# Find the usable row span of each lookup column.
# vgs and id_w rise over the whole sweep. gm_id is used only from its peak
# (weak inversion) towards strong inversion, where it falls as vgs rises,
# and the span ends at the first row where it stops falling.
proc gmid::spans {table} {
    set rows [dict get $table rows]
    set path [dict get $table path]
    set last [expr {[llength $rows] - 1}]

    for {set index 1} {$index <= $last} {incr index} {
        if {[lindex $rows $index 1] <= [lindex $rows $index-1 1]} {
            set line [lindex [dict get $table lines] $index]
            error "$path:$line: id_w does not rise with vgs"
        }
    }

    set peak 0
    for {set index 1} {$index <= $last} {incr index} {
        if {[lindex $rows $index 2] > [lindex $rows $peak 2]} {
            set peak $index
        }
    }
    set end $peak
    while {$end < $last && [lindex $rows $end+1 2] < [lindex $rows $end 2]} {
        incr end
    }
    if {$end == $peak} {
        set line [lindex [dict get $table lines] $peak]
        error "$path:$line: gm_id does not fall after its peak"
    }
    return [list vgs [list 0 $last] id_w [list 0 $last] gm_id [list $peak $end]]
}

# Return {low high lowLine highLine} of a lookup column over its span
proc gmid::extent {table by} {
    lassign [dict get $table spans $by] first last
    set column [lsearch [list vgs id_w gm_id] $by]
    set rows [dict get $table rows]
    set lines [dict get $table lines]
    set a [lindex $rows $first $column]
    set b [lindex $rows $last $column]
    if {$a <= $b} {
        return [list $a $b [lindex $lines $first] [lindex $lines $last]]
    }
    return [list $b $a [lindex $lines $last] [lindex $lines $first]]
}

# Interpolate every column of one table at a value of the lookup column.
# id_w is interpolated on a log scale, the other columns linearly, all at
# the same fraction, so that lookups by vgs, id_w and gm_id agree.
proc gmid::interpolate {table by value} {
    variable columns
    lassign [extent $table $by] low high lowLine highLine
    if {$value < $low || $value > $high} {
        set line [expr {$value < $low ? $lowLine : $highLine}]
        error [format "%s:%d: %s %s is outside %.4g to %.4g" \
            [dict get $table path] $line $by $value $low $high]
    }

    lassign [dict get $table spans $by] first last
    set column [lsearch $columns $by]
    set rows [dict get $table rows]
    set falling [expr {[lindex $rows $last $column] < [lindex $rows $first $column]}]
    set log [expr {$by eq "id_w"}]

    # Bisect for the bracketing rows
    set lower $first
    set upper $last
    while {$upper - $lower > 1} {
        set middle [expr {($lower + $upper) / 2}]
        set probe [lindex $rows $middle $column]
        if {($probe <= $value) != $falling} {
            set lower $middle
        } else {
            set upper $middle
        }
    }
    set a [lindex $rows $lower $column]
    set b [lindex $rows $upper $column]
    if {$log} {
        set fraction [expr {log($value / $a) / log($b / $a)}]
    } else {
        set fraction [expr {($value - $a) / double($b - $a)}]
    }

    set result {}
    foreach name $columns first [lindex $rows $lower] second [lindex $rows $upper] {
        if {$name eq "id_w"} {
            dict set result $name [expr {$first * pow($second / $first, $fraction)}]
        } else {
            dict set result $name [expr {$first + ($second - $first) * $fraction}]
        }
    }
    dict set result $by [expr {double($value)}]
    return $result
}

# Find the grid neighbours of a value as {value weight ...}, with the
# weights taken on a log scale when asked
proc gmid::neighbours {grid value {log 0}} {
    if {$value < [lindex $grid 0] || $value > [lindex $grid end]} {
        return {}
    }
    set index 0
    foreach point $grid {
        if {$value == $point} {
            return [list $point 1.0]
        }
        if {$index > 0 && $value < $point} {
            set previous [lindex $grid $index-1]
            if {$log} {
                set weight [expr {log(double($value) / $previous) / log(double($point) / $previous)}]
            } else {
                set weight [expr {($value - $previous) / double($point - $previous)}]
            }
            return [list $previous [expr {1.0 - $weight}] $point $weight]
        }
        incr index
    }
    return {}
}

proc gmid::lookup {device corner length drain by value} {
    variable devices
    variable corners
    variable lengths
    variable drains
    variable keys
    variable columns
    variable scale

    # Check the arguments
    if {$device ni $devices} {
        error "gmid: unknown device $device (expected one of: $devices)"
    }
    if {$corner ni $corners} {
        error "gmid: unknown corner $corner (expected one of: $corners)"
    }
    if {$by ni $keys} {
        error "gmid: cannot look up by $by (expected one of: $keys)"
    }
    foreach {name number} [list l $length vds $drain $by $value] {
        if {![number $number]} {
            error "gmid: $name is not a number: $number"
        }
    }

    # Reject L and VDS beyond the grid at the nearest edge table
    set lengthPoints [neighbours $lengths $length [expr {$scale eq "log"}]]
    set drainPoints [neighbours $drains $drain]
    foreach {name number grid points} [list l $length $lengths $lengthPoints \
            vds $drain $drains $drainPoints] {
        if {[llength $points]} {
            continue
        }
        set edgeLength [nearest $lengths $length]
        set edgeDrain [nearest $drains $drain]
        set table [load $device $corner $edgeLength $edgeDrain]
        error [format "%s:%d: %s %s is outside %s to %s" [dict get $table path] \
            [dict get $table headerLines $name] $name $number \
            [lindex $grid 0] [lindex $grid end]]
    }

    # Blend over L at each VDS, then over VDS.
    # With the log scale, L weights are taken on log L and every column but
    # vgs is blended as a logarithm, because ID/W, fT and Cgg/W follow powers
    # of L far better than straight lines between grid lengths.
    set result {}
    foreach name $columns {
        dict set result $name 0.0
    }
    set log [expr {$scale eq "log" && [llength $lengthPoints] > 2}]
    foreach {gridDrain drainWeight} $drainPoints {
        set blend {}
        foreach name $columns {
            dict set blend $name 0.0
        }
        foreach {gridLength lengthWeight} $lengthPoints {
            set table [load $device $corner $gridLength $gridDrain]
            set point [interpolate $table $by $value]
            foreach name $columns {
                set number [dict get $point $name]
                if {$log && $name ne "vgs"} {
                    set number [expr {log($number)}]
                }
                dict set blend $name [expr {[dict get $blend $name] + $lengthWeight * $number}]
            }
        }
        foreach name $columns {
            set number [dict get $blend $name]
            if {$log && $name ne "vgs"} {
                set number [expr {exp($number)}]
            }
            dict set result $name [expr {[dict get $result $name] + $drainWeight * $number}]
        }
    }
    dict set result $by [expr {double($value)}]
    return $result
}

proc gmid::nearest {grid value} {
    if {$value < [lindex $grid 0]} {
        return [lindex $grid 0]
    }
    if {$value > [lindex $grid end]} {
        return [lindex $grid end]
    }
    set best [lindex $grid 0]
    foreach point $grid {
        if {abs($point - $value) < abs($best - $value)} {
            set best $point
        }
    }
    return $best
}

# Return {low high} of a lookup column in one grid table
proc gmid::range {device corner length drain by} {
    variable lengths
    variable drains
    variable keys
    if {$by ni $keys} {
        error "gmid: cannot look up by $by (expected one of: $keys)"
    }
    set lengthPoints [neighbours $lengths $length]
    set drainPoints [neighbours $drains $drain]
    if {[llength $lengthPoints] != 2 || [llength $drainPoints] != 2} {
        error "gmid: range needs l and vds on the grid ($lengths, $drains)"
    }
    set table [load $device $corner [lindex $lengthPoints 0] [lindex $drainPoints 0]]
    return [lrange [extent $table $by] 0 1]
}
