# gm/ID table lookup

namespace eval gmid {
    variable dir build/tables
    variable cache {}
    variable devices {nfet_01v8_lvt pfet_01v8_lvt}
    variable corners {tt ss ff}

    # Finger widths of the drawn devices in um. The kit's narrow-width effect
    # moves ID/W by 10 % or more below 3 um, so each width has tables of its
    # own. Add the width of a new leaf cell here and run make tables.
    variable widths {
        nfet_01v8_lvt {1 2}
        pfet_01v8_lvt {0.42 1.75 2 4 7.5 8}
    }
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
        throw {GMID ARGUMENT} "gmid: option [lindex $args end] has no value"
    }
    foreach {option value} $args {
        switch -- $option {
            -dir {
                set dir $value
                set cache {}
            }
            -scale {
                if {$value ni {log linear}} {
                    throw {GMID ARGUMENT} "gmid: -scale must be log or linear, not $value"
                }
                set scale $value
            }
            default {
                throw {GMID ARGUMENT} "gmid: unknown option $option (expected -dir or -scale)"
            }
        }
    }
    return
}

# Accept finite decimal numbers only, so that nan, inf, hex and 1e400 are refused
proc gmid::number {text} {
    return [expr {[regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
        && abs(double($text)) <= 1.7976931348623157e308}]
}

proc gmid::grid {} {
    variable lengths
    variable drains
    return [list l $lengths vds $drains]
}

# Return the table widths of a device
proc gmid::widths {device} {
    variable widths
    if {![dict exists $widths $device]} {
        throw {GMID ARGUMENT} "gmid: unknown device $device (expected one of: [dict keys $widths])"
    }
    return [dict get $widths $device]
}

proc gmid::name {device corner width length drain} {
    return $device/${corner}_W${width}_L${length}_vds$drain.tbl
}

proc gmid::path {device corner width length drain} {
    variable dir
    return [file join $dir [name $device $corner $width $length $drain]]
}

# Return the table width that a drawn width matches. A width between table
# widths is refused rather than blended, because ID/W does not follow W
# smoothly enough near the narrow-width edge.
proc gmid::table_width {device width} {
    foreach point [widths $device] {
        if {$width == $point} {
            return $point
        }
    }
    throw {GMID GRID} "gmid: w $width of $device has no tables (table widths [widths $device]; add it to gmid::widths in lib/gmid.tcl and run make tables)"
}

# Name the make command that rebuilds the tables in the current folder
proc gmid::remedy {} {
    variable dir
    if {$dir eq "build/tables"} {
        return "make tables"
    }
    return "make tables TABLES_DIR=$dir"
}

# Raise a table fault that rebuilding the table mends
proc gmid::damaged {where text} {
    throw {GMID TABLE} "$where: $text (remove the file and run [remedy])"
}

# Read one table into {rows lines header} and cache it by path
proc gmid::load {device corner width length drain} {
    variable cache
    variable columns
    set path [path $device $corner $width $length $drain]
    if {[dict exists $cache $path]} {
        return [dict get $cache $path]
    }
    if {![file exists $path]} {
        throw {GMID TABLE} "$path: table is missing (build it with [remedy])"
    }
    if {[catch {open $path} handle]} {
        throw {GMID TABLE} "$path: cannot read table: $handle"
    }
    set text [read $handle]
    close $handle
    if {$text eq ""} {
        damaged $path "table is empty"
    }

    # Every line the sweep script writes ends in a newline, so a last line
    # without one was cut off while the file was written or copied
    set all_lines [split [string trimright $text \n] \n]
    if {[string index $text end] ne "\n"} {
        set where [expr {[string match #* [lindex $all_lines end]] ? "header line" : "row"}]
        damaged $path:[llength $all_lines] "table ends in the middle of a $where"
    }

    set expected [list device sky130_fd_pr__$device corner $corner \
        w $width l $length vds $drain columns $columns]
    set header {}
    set header_lines {}
    set rows {}
    set lines {}
    set line_number 0
    foreach line $all_lines {
        incr line_number
        if {$line_number == 1} {
            if {![string match "# gm/ID table*" $line]} {
                throw {GMID TABLE} "$path:1: header missing (expected \"# gm/ID table\")"
            }
            continue
        }
        if {[string match #* $line]} {
            if {[llength $rows]} {
                throw {GMID TABLE} "$path:$line_number: header line after the data rows"
            }
            set fields [string trim [string range $line 1 end]]
            set key [lindex [split $fields] 0]
            dict set header $key [string trim [string range $fields [string length $key] end]]
            dict set header_lines $key $line_number
            continue
        }
        if {[string trim $line] eq ""} {
            throw {GMID TABLE} "$path:$line_number: blank line in table"
        }

        # Check the header once the first row is reached
        if {![llength $rows]} {
            check_header $path $header $header_lines $expected $line_number
            lassign [sweep $path $header $header_lines $line_number] start stop step count
            set tolerance [expr {$step / 100.0}]
        }

        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $columns]} {
            throw {GMID TABLE} "$path:$line_number: expected [llength $columns] columns, found [llength $fields]"
        }
        foreach field $fields column $columns {
            if {![number $field]} {
                throw {GMID TABLE} "$path:$line_number: $column is not a number: $field"
            }
        }

        # Every column but vgs must be positive, because the blend over L takes its logarithm
        foreach field [lrange $fields 1 end] column [lrange $columns 1 end] {
            if {$field <= 0} {
                throw {GMID TABLE} "$path:$line_number: $column is not positive: $field"
            }
        }
        set vgs [lindex $fields 0]
        if {[llength $rows] && $vgs <= [lindex $rows end 0]} {
            throw {GMID TABLE} "$path:$line_number: vgs $vgs does not rise above the row before"
        }

        # Hold the rows to the declared sweep
        if {[llength $rows] == $count} {
            throw {GMID TABLE} "$path:$line_number: row beyond the $count rows that the sweep line declares"
        }
        if {![llength $rows]} {
            if {abs($vgs - $start) > $tolerance} {
                damaged $path:$line_number [format "first vgs %g differs from the sweep start %g" $vgs $start]
            }
        } else {
            set previous [lindex $rows end 0]
            if {abs($vgs - $previous - $step) > $tolerance} {
                damaged $path:$line_number [format "vgs steps from %g to %g, the sweep line declares a step of %g" \
                    $previous $vgs $step]
            }
        }
        lappend rows $fields
        lappend lines $line_number
    }
    if {![llength $rows]} {
        check_header $path $header $header_lines $expected [expr {$line_number + 1}]
        lassign [sweep $path $header $header_lines [expr {$line_number + 1}]] start stop step count
        damaged $path:$line_number "table has no rows, the sweep line declares $count"
    }
    set last [lindex $rows end 0]
    if {[llength $rows] < $count} {
        damaged $path:$line_number [format "table stops at vgs %g after %d rows, the sweep line declares %d rows up to %g" \
            $last [llength $rows] $count $stop]
    }
    if {abs($last - $stop) > $tolerance} {
        damaged $path:$line_number [format "last vgs %g differs from the sweep stop %g" $last $stop]
    }

    set table [dict create path $path rows $rows lines $lines \
        header $header header_lines $header_lines]
    dict set table spans [spans $table]
    dict set cache $path $table
    return $table
}

proc gmid::check_header {path header header_lines expected line_number} {
    foreach {key value} $expected {
        if {![dict exists $header $key]} {
            throw {GMID TABLE} "$path:$line_number: header lacks \"# $key\""
        }
        set found [dict get $header $key]
        set match [expr {$key in {w l vds}
            ? [number $found] && $found == $value
            : $found eq $value}]
        if {!$match} {
            throw {GMID TABLE} "$path:[dict get $header_lines $key]: header names $key $found, expected $value"
        }
    }
}

# Return the declared sweep {start stop step rows} of a table header
proc gmid::sweep {path header header_lines line_number} {
    if {![dict exists $header sweep]} {
        damaged $path:$line_number "header lacks \"# sweep\""
    }
    set text [dict get $header sweep]
    set where $path:[dict get $header_lines sweep]
    set fields [regexp -all -inline {\S+} $text]
    if {[llength $fields] != 4 || ![number [lindex $fields 0]] || ![number [lindex $fields 1]]
            || ![number [lindex $fields 2]] || ![string is digit -strict [lindex $fields 3]]} {
        throw {GMID TABLE} "$where: sweep line must read \"# sweep START STOP STEP ROWS\", found \"# sweep $text\""
    }
    lassign $fields start stop step count
    set count [scan $count %d]
    if {$step <= 0 || $stop <= $start || $count < 2} {
        throw {GMID TABLE} "$where: sweep $text must rise from START to STOP in a positive STEP over 2 rows or more"
    }
    set end [expr {$start + ($count - 1) * $step}]
    if {abs($end - $stop) > $step / 100.0} {
        throw {GMID TABLE} [format "%s: sweep %s does not add up, %d rows of %g from %g end at %g" \
            $where $text $count $step $start $end]
    }
    return [list [expr {double($start)}] [expr {double($stop)}] [expr {double($step)}] $count]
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
            throw {GMID TABLE} "$path:$line: id_w does not rise with vgs"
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
        throw {GMID TABLE} "$path:$line: gm_id does not fall after its peak"
    }
    return [list vgs [list 0 $last] id_w [list 0 $last] gm_id [list $peak $end]]
}

# Return {low high low_line high_line} of a lookup column over its span
proc gmid::extent {table by} {
    lassign [dict get $table spans $by] first last
    set column [lsearch [list vgs id_w gm_id] $by]
    set rows [dict get $table rows]
    set lines [dict get $table lines]
    set start_value [lindex $rows $first $column]
    set end_value [lindex $rows $last $column]
    if {$start_value <= $end_value} {
        return [list $start_value $end_value [lindex $lines $first] [lindex $lines $last]]
    }
    return [list $end_value $start_value [lindex $lines $last] [lindex $lines $first]]
}

# Interpolate every column of one table at a value of the lookup column.
# id_w is interpolated on a log scale, the other columns linearly, all at
# the same fraction, so that lookups by vgs, id_w and gm_id agree.
proc gmid::interpolate {table by value} {
    variable columns
    lassign [extent $table $by] low high low_line high_line
    if {$value < $low || $value > $high} {
        set line [expr {$value < $low ? $low_line : $high_line}]
        throw {GMID RANGE} [format "%s:%d: %s %s is outside %.4g to %.4g" \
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
    set lower_value [lindex $rows $lower $column]
    set upper_value [lindex $rows $upper $column]
    if {$log} {
        set fraction [expr {log($value / $lower_value) / log($upper_value / $lower_value)}]
    } else {
        set fraction [expr {($value - $lower_value) / double($upper_value - $lower_value)}]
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

# Check the arguments of a lookup, or of a range when value is left out
proc gmid::check_arguments {device corner width length drain by args} {
    variable devices
    variable corners
    variable keys
    if {$device ni $devices} {
        throw {GMID ARGUMENT} "gmid: unknown device $device (expected one of: $devices)"
    }
    if {$corner ni $corners} {
        throw {GMID ARGUMENT} "gmid: unknown corner $corner (expected one of: $corners)"
    }
    if {$by ni $keys} {
        throw {GMID ARGUMENT} "gmid: cannot look up by $by (expected one of: $keys)"
    }
    set numbers [list w $width l $length vds $drain]
    if {[llength $args]} {
        lappend numbers $by [lindex $args 0]
    }
    foreach {name number} $numbers {
        if {![number $number]} {
            throw {GMID ARGUMENT} "gmid: $name is not a number: $number"
        }
    }
}

proc gmid::lookup {device corner width length drain by value} {
    variable lengths
    variable drains
    variable columns
    variable scale

    check_arguments $device $corner $width $length $drain $by $value
    set width [table_width $device $width]

    # Reject L and VDS beyond the grid at the nearest edge table
    set length_points [neighbours $lengths $length [expr {$scale eq "log"}]]
    set drain_points [neighbours $drains $drain]
    foreach {name number grid points} [list l $length $lengths $length_points \
            vds $drain $drains $drain_points] {
        if {[llength $points]} {
            continue
        }
        set edge_length [nearest $lengths $length]
        set edge_drain [nearest $drains $drain]
        set table [load $device $corner $width $edge_length $edge_drain]
        throw {GMID GRID} [format "%s:%d: %s %s is outside %s to %s" [dict get $table path] \
            [dict get $table header_lines $name] $name $number \
            [lindex $grid 0] [lindex $grid end]]
    }

    # Read every table of the blend before any interpolation, so that a
    # value off one table is never reported while another table is damaged
    set blend_tables {}
    foreach {grid_drain drain_weight} $drain_points {
        foreach {grid_length length_weight} $length_points {
            dict set blend_tables $grid_length $grid_drain [load $device $corner $width $grid_length $grid_drain]
        }
    }

    # Blend over L at each VDS, then over VDS.
    # With the log scale, L weights are taken on log L and every column but
    # vgs is blended as a logarithm, because ID/W, fT and Cgg/W follow powers
    # of L far better than straight lines between grid lengths.
    set result {}
    foreach name $columns {
        dict set result $name 0.0
    }
    set log [expr {$scale eq "log" && [llength $length_points] > 2}]
    foreach {grid_drain drain_weight} $drain_points {
        set blend {}
        foreach name $columns {
            dict set blend $name 0.0
        }
        foreach {grid_length length_weight} $length_points {
            set table [dict get $blend_tables $grid_length $grid_drain]
            set point [interpolate $table $by $value]
            foreach name $columns {
                set number [dict get $point $name]
                if {$log && $name ne "vgs"} {
                    set number [expr {log($number)}]
                }
                dict set blend $name [expr {[dict get $blend $name] + $length_weight * $number}]
            }
        }
        foreach name $columns {
            set number [dict get $blend $name]
            if {$log && $name ne "vgs"} {
                set number [expr {exp($number)}]
            }
            dict set result $name [expr {[dict get $result $name] + $drain_weight * $number}]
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
proc gmid::range {device corner width length drain by} {
    variable lengths
    variable drains
    check_arguments $device $corner $width $length $drain $by
    set width [table_width $device $width]
    set length_points [neighbours $lengths $length]
    set drain_points [neighbours $drains $drain]
    if {[llength $length_points] != 2 || [llength $drain_points] != 2} {
        throw {GMID ARGUMENT} "gmid: range needs l and vds on the grid ($lengths, $drains)"
    }
    set table [load $device $corner $width [lindex $length_points 0] [lindex $drain_points 0]]
    return [lrange [extent $table $by] 0 1]
}
