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

proc gmid::name {device corner length drain} {
    return $device/${corner}_L${length}_vds$drain.tbl
}

proc gmid::path {device corner length drain} {
    variable dir
    return [file join $dir [name $device $corner $length $drain]]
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
proc gmid::load {device corner length drain} {
    variable cache
    variable columns
    set path [path $device $corner $length $drain]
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
    set allLines [split [string trimright $text \n] \n]
    if {[string index $text end] ne "\n"} {
        set where [expr {[string match #* [lindex $allLines end]] ? "header line" : "row"}]
        damaged $path:[llength $allLines] "table ends in the middle of a $where"
    }

    set expected [list device sky130_fd_pr__$device corner $corner \
        l $length vds $drain columns $columns]
    set header {}
    set headerLines {}
    set rows {}
    set lines {}
    set lineNumber 0
    foreach line $allLines {
        incr lineNumber
        if {$lineNumber == 1} {
            if {![string match "# gm/ID table*" $line]} {
                throw {GMID TABLE} "$path:1: header missing (expected \"# gm/ID table\")"
            }
            continue
        }
        if {[string match #* $line]} {
            if {[llength $rows]} {
                throw {GMID TABLE} "$path:$lineNumber: header line after the data rows"
            }
            set fields [string trim [string range $line 1 end]]
            set key [lindex [split $fields] 0]
            dict set header $key [string trim [string range $fields [string length $key] end]]
            dict set headerLines $key $lineNumber
            continue
        }
        if {[string trim $line] eq ""} {
            throw {GMID TABLE} "$path:$lineNumber: blank line in table"
        }

        # Check the header once the first row is reached
        if {![llength $rows]} {
            check-header $path $header $headerLines $expected $lineNumber
            lassign [sweep $path $header $headerLines $lineNumber] start stop step count
            set tolerance [expr {$step / 100.0}]
        }

        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $columns]} {
            throw {GMID TABLE} "$path:$lineNumber: expected [llength $columns] columns, found [llength $fields]"
        }
        foreach field $fields column $columns {
            if {![number $field]} {
                throw {GMID TABLE} "$path:$lineNumber: $column is not a number: $field"
            }
        }

        # Every column but vgs must be positive, because the blend over L takes its logarithm
        foreach field [lrange $fields 1 end] column [lrange $columns 1 end] {
            if {$field <= 0} {
                throw {GMID TABLE} "$path:$lineNumber: $column is not positive: $field"
            }
        }
        set vgs [lindex $fields 0]
        if {[llength $rows] && $vgs <= [lindex $rows end 0]} {
            throw {GMID TABLE} "$path:$lineNumber: vgs $vgs does not rise above the row before"
        }

        # Hold the rows to the declared sweep
        if {[llength $rows] == $count} {
            throw {GMID TABLE} "$path:$lineNumber: row beyond the $count rows that the sweep line declares"
        }
        if {![llength $rows]} {
            if {abs($vgs - $start) > $tolerance} {
                damaged $path:$lineNumber [format "first vgs %g differs from the sweep start %g" $vgs $start]
            }
        } else {
            set previous [lindex $rows end 0]
            if {abs($vgs - $previous - $step) > $tolerance} {
                damaged $path:$lineNumber [format "vgs steps from %g to %g, the sweep line declares a step of %g" \
                    $previous $vgs $step]
            }
        }
        lappend rows $fields
        lappend lines $lineNumber
    }
    if {![llength $rows]} {
        check-header $path $header $headerLines $expected [expr {$lineNumber + 1}]
        lassign [sweep $path $header $headerLines [expr {$lineNumber + 1}]] start stop step count
        damaged $path:$lineNumber "table has no rows, the sweep line declares $count"
    }
    set last [lindex $rows end 0]
    if {[llength $rows] < $count} {
        damaged $path:$lineNumber [format "table stops at vgs %g after %d rows, the sweep line declares %d rows up to %g" \
            $last [llength $rows] $count $stop]
    }
    if {abs($last - $stop) > $tolerance} {
        damaged $path:$lineNumber [format "last vgs %g differs from the sweep stop %g" $last $stop]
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
            throw {GMID TABLE} "$path:$lineNumber: header lacks \"# $key\""
        }
        set found [dict get $header $key]
        set match [expr {$key in {l vds}
            ? [number $found] && $found == $value
            : $found eq $value}]
        if {!$match} {
            throw {GMID TABLE} "$path:[dict get $headerLines $key]: header names $key $found, expected $value"
        }
    }
}

# Return the declared sweep {start stop step rows} of a table header
proc gmid::sweep {path header headerLines lineNumber} {
    if {![dict exists $header sweep]} {
        damaged $path:$lineNumber "header lacks \"# sweep\""
    }
    set text [dict get $header sweep]
    set where $path:[dict get $headerLines sweep]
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

# Check the arguments of a lookup, or of a range when value is left out
proc gmid::check-arguments {device corner length drain by args} {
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
    set numbers [list l $length vds $drain]
    if {[llength $args]} {
        lappend numbers $by [lindex $args 0]
    }
    foreach {name number} $numbers {
        if {![number $number]} {
            throw {GMID ARGUMENT} "gmid: $name is not a number: $number"
        }
    }
}

proc gmid::lookup {device corner length drain by value} {
    variable lengths
    variable drains
    variable columns
    variable scale

    check-arguments $device $corner $length $drain $by $value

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
        throw {GMID GRID} [format "%s:%d: %s %s is outside %s to %s" [dict get $table path] \
            [dict get $table headerLines $name] $name $number \
            [lindex $grid 0] [lindex $grid end]]
    }

    # Read every table of the blend before any interpolation, so that a
    # value off one table is never reported while another table is damaged
    set blendTables {}
    foreach {gridDrain drainWeight} $drainPoints {
        foreach {gridLength lengthWeight} $lengthPoints {
            dict set blendTables $gridLength $gridDrain [load $device $corner $gridLength $gridDrain]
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
    set log [expr {$scale eq "log" && [llength $lengthPoints] > 2}]
    foreach {gridDrain drainWeight} $drainPoints {
        set blend {}
        foreach name $columns {
            dict set blend $name 0.0
        }
        foreach {gridLength lengthWeight} $lengthPoints {
            set table [dict get $blendTables $gridLength $gridDrain]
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
    check-arguments $device $corner $length $drain $by
    set lengthPoints [neighbours $lengths $length]
    set drainPoints [neighbours $drains $drain]
    if {[llength $lengthPoints] != 2 || [llength $drainPoints] != 2} {
        throw {GMID ARGUMENT} "gmid: range needs l and vds on the grid ($lengths, $drains)"
    }
    set table [load $device $corner [lindex $lengthPoints 0] [lindex $drainPoints 0]]
    return [lrange [extent $table $by] 0 1]
}
