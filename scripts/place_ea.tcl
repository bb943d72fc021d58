# ldo_ea placer

# Magic's interpreter lacks the clock ensemble, so the timer calls its command directly
set start [::tcl::clock::milliseconds]
set root [pwd]

# Leaf cell grid, channel tracks and well spacing in um
set pitch 0.46
set line_width 0.28
set via_size 0.28
# Run metal2 0.19 um past a track centre, because via2 needs 0.085 um of metal2 beyond its cut along the line
set line_overhang 0.19
set track_width 0.34
set track_pitch 0.64
set track_margin 0.30
# Keep a one-pin track above the metal3 minimum area
set track_min_length 1.0
set nwell_space 1.27
set ground VSS

# Row order of the device groups, with each pair in braces interleaved ABBA
set row_order {
    n {mb mc mt {m1 m2} ms}
    p {md {m5 m6} {m7 m8} mu}
}

proc step {text} {
    puts "place_ea: $text"
    flush stdout
}

proc um {value} {
    return [format %.3fum $value]
}

proc draw {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# Read a leaf cell's outline and pin pads from its .mag file
proc read_leaf {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp -line {^magscale 1 2$} $text]} {
        error "$path: expected magscale 1 2"
    }
    set unit 0.005
    if {![regexp -line {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $text -> x0 y0 x1 y1]} {
        error "$path: no FIXED_BBOX"
    }
    if {$x0 != 0 || $y0 != 0} {
        error "$path: outline does not start at the origin"
    }
    set leaf [dict create width [expr {$x1 * $unit}] height [expr {$y1 * $unit}] pins {}]
    foreach line [split $text \n] {
        if {[regexp {^[rf]label metal2 (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (?:.* )?(\S+)$} $line \
                -> px0 py0 px1 py1 name]} {
            dict set leaf pins $name [list [expr {$px0 * $unit}] [expr {$py0 * $unit}] \
                [expr {$px1 * $unit}] [expr {$py1 * $unit}]]
        }
    }
    foreach pin $ea::pins {
        if {![dict exists $leaf pins $pin]} {
            error "$path: no metal2 pin $pin"
        }
    }
    return $leaf
}

# Order one row's instances, interleaving pairs as ABBA
proc order_row {entries by_name counts} {
    set result {}
    foreach entry $entries {
        set lists {}
        foreach group $entry {
            if {![dict exists $ea::groups $group]} {
                error "row order names the unknown group $group"
            }
            set names {}
            set count [dict get $counts [dict get $ea::groups $group count]]
            for {set index 1} {$index <= $count} {incr index} {
                lappend names [dict get $by_name x$group$index]
            }
            lappend lists $names
        }
        if {[llength $lists] == 2 && [llength [lindex $lists 0]] == [llength [lindex $lists 1]]} {
            lassign $lists first second
            set total [expr {2 * [llength $first]}]
            for {set position 0} {$position < $total} {incr position} {
                if {$position % 4 == 0 || $position % 4 == 3} {
                    set first [lassign $first instance]
                } else {
                    set second [lassign $second instance]
                }
                lappend result $instance
            }
        } else {
            foreach names $lists {
                lappend result {*}$names
            }
        }
    }
    return $result
}

# Space needed before an instance that follows another in a row
proc row_gap {leaves previous instance} {
    global pitch nwell_space
    if {$previous eq {}} {
        return 0.0
    }
    set type0 [dict get $leaves [lindex $previous 1] type]
    set type1 [dict get $leaves [lindex $instance 1] type]
    if {$type0 ne $type1} {
        return $pitch
    }
    if {$type1 eq "p" && [dict get [lindex $previous 2] B] ne [dict get [lindex $instance 2] B]} {
        return [expr {$pitch * ceil($nwell_space / $pitch)}]
    }
    return 0.0
}

proc row_width {leaves row} {
    set width 0.0
    set previous {}
    foreach instance $row {
        set width [expr {$width + [row_gap $leaves $previous $instance] + [dict get $leaves [lindex $instance 1] width]}]
        set previous $instance
    }
    return $width
}

# Place one row from x = 0, upside down for the upper row so that its taps face away from the channel
proc place_row {leaves row base flipped} {
    global pins
    set x 0.0
    set height 0.0
    set previous {}
    foreach instance $row {
        lassign $instance name cell nets
        set leaf [dict get $leaves $cell]
        set x [expr {$x + [row_gap $leaves $previous $instance]}]
        set previous $instance
        box values [um $x] [um $base] [um $x] [um $base]
        getcell $cell
        identify $name
        set cell_height [dict get $leaf height]
        if {$flipped} {
            # Magic flips about the drawn extent, not the outline, so shift the cell back onto its outline
            lassign [box values] -> drawn0 -> drawn1
            set shift [expr {$cell_height - ($drawn0 + $drawn1) * 0.005 + 2.0 * $base}]
            upsidedown
            if {abs($shift) > 1e-6} {
                move [expr {$shift > 0 ? "up" : "down"}] [um [expr {abs($shift)}]]
            }
        }
        foreach pin $ea::pins {
            lassign [dict get $leaf pins $pin] px0 py0 px1 py1
            set center [expr {$x + ($px0 + $px1) / 2.0}]
            if {$flipped} {
                lappend pins [list [dict get $nets $pin] upper $center \
                    [expr {$base + $cell_height - $py1}] [expr {$base + $cell_height - $py0}]]
            } else {
                lappend pins [list [dict get $nets $pin] lower $center [expr {$base + $py0}] [expr {$base + $py1}]]
            }
        }
        set x [expr {$x + [dict get $leaf width]}]
        set height [expr {max($height, $cell_height)}]
    }
    return [list $x $height]
}

proc place {} {
    global root pitch line_width via_size line_overhang track_width track_pitch
    global track_margin track_min_length ground row_order pins

    # Load the topology and the counts
    source [file join $root lib ea.tcl]
    source [file join $root design ldo sizes.tcl]
    set counts [dict get $sizes ea]
    set instances [ea::instances $counts]
    step "[llength $instances] instances from [llength [dict keys $ea::groups]] groups"

    # Read the leaf cells
    set leaves {}
    foreach cell [dict keys $ea::units] {
        set path [file join $root cells $cell.mag]
        if {![file exists $path]} {
            error "missing leaf cell $path"
        }
        set leaf [read_leaf $path]
        set device [dict get $ea::units $cell device]
        dict set leaf type [expr {[string match *__nfet* $device] ? "n" : "p"}]
        dict set leaves $cell $leaf
    }
    step "read [dict size $leaves] leaf cells"

    # Order the instances of each type
    set by_name {}
    foreach instance $instances {
        dict set by_name [lindex $instance 0] $instance
    }
    set rows {n {} p {}}
    set listed {}
    foreach type {n p} {
        set ordered [order_row [dict get $row_order $type] $by_name $counts]
        foreach instance $ordered {
            set cell [lindex $instance 1]
            if {[dict get $leaves $cell type] ne $type} {
                error "group of [lindex $instance 0] is in the wrong row"
            }
            lappend listed [lindex $instance 0]
        }
        dict set rows $type $ordered
    }
    foreach instance $instances {
        if {[lindex $instance 0] ni $listed} {
            dict lappend rows [dict get $leaves [lindex $instance 1] type] $instance
        }
    }
    foreach instance [dict get $rows n] {
        set body [dict get [lindex $instance 2] B]
        if {$body ne $ground} {
            error "[lindex $instance 0] taps the substrate with $body instead of $ground"
        }
    }

    # Balance the rows by moving the tail of the longer row to the end of the other
    set lower_row [dict get $rows n]
    set upper_row [dict get $rows p]
    set moved 0
    while {1} {
        set lower_width [row_width $leaves $lower_row]
        set upper_width [row_width $leaves $upper_row]
        if {$lower_width >= $upper_width} {
            set next_lower [lrange $lower_row 0 end-1]
            set next_upper [concat $upper_row [lrange $lower_row end end]]
        } else {
            set next_lower [concat $lower_row [lrange $upper_row end end]]
            set next_upper [lrange $upper_row 0 end-1]
        }
        set next_width [expr {max([row_width $leaves $next_lower], [row_width $leaves $next_upper])}]
        if {$next_width >= max($lower_width, $upper_width)} {
            break
        }
        set lower_row $next_lower
        set upper_row $next_upper
        incr moved
    }
    step "rows: [llength $lower_row] instances below, [llength $upper_row] above, $moved moved to balance"

    # Start the top cell
    addpath [file join $root cells]
    load ldo_ea -silent
    select top cell
    erase *
    units internal

    # Place the lower row, taps down
    set pins {}
    lassign [place_row $leaves $lower_row 0.0 0] lower_end lower_height
    step [format "lower row: %.2f um wide, %.2f um high" $lower_end $lower_height]

    # Give each net of a row its own metal3 track
    set nets {lower {} upper {}}
    foreach instance $lower_row {
        foreach pin $ea::pins {
            set net [dict get [lindex $instance 2] $pin]
            if {$net ni [dict get $nets lower]} {
                dict lappend nets lower $net
            }
        }
    }
    foreach instance $upper_row {
        foreach pin $ea::pins {
            set net [dict get [lindex $instance 2] $pin]
            if {$net ni [dict get $nets upper]} {
                dict lappend nets upper $net
            }
        }
    }
    set lower [dict get $nets lower]
    set upper [dict get $nets upper]
    set track_y {}
    set y [expr {$lower_height + $track_margin}]
    foreach half {lower upper} {
        foreach net [dict get $nets $half] {
            dict set track_y $half $net $y
            set y [expr {$y + $track_pitch}]
        }
    }
    set upper_base [expr {$y - $track_pitch + $track_margin}]
    step "channel: [llength $lower] lower and [llength $upper] upper tracks"

    # Place the upper row, flipped
    lassign [place_row $leaves $upper_row $upper_base 1] upper_end upper_height
    step [format "upper row: %.2f um wide, %.2f um high" $upper_end $upper_height]

    # Bring every pin on metal2 to its track
    set half_line [expr {$line_width / 2.0}]
    set half_via [expr {$via_size / 2.0}]
    set spans {}
    foreach pin $pins {
        lassign $pin net half center pad0 pad1
        if {$half eq "lower"} {
            set y [dict get $track_y lower $net]
            draw metal2 [expr {$center - $half_line}] $pad0 [expr {$center + $half_line}] [expr {$y + $line_overhang}]
            dict lappend spans lower,$net $center
        } else {
            set y [dict get $track_y upper $net]
            draw metal2 [expr {$center - $half_line}] [expr {$y - $line_overhang}] [expr {$center + $half_line}] $pad1
            dict lappend spans upper,$net $center
        }
        draw via2 [expr {$center - $half_via}] [expr {$y - $half_via}] [expr {$center + $half_via}] [expr {$y + $half_via}]
    }
    step "routed [llength $pins] pins"

    # Join the two tracks of a net used by both rows, beyond the ends of the rows
    set column [expr {max($lower_end, $upper_end) + $pitch / 2.0}]
    set joined 0
    foreach net $lower {
        if {$net ni $upper} {
            continue
        }
        set y0 [dict get $track_y lower $net]
        set y1 [dict get $track_y upper $net]
        draw metal2 [expr {$column - $half_line}] [expr {$y0 - $line_overhang}] [expr {$column + $half_line}] [expr {$y1 + $line_overhang}]
        foreach y [list $y0 $y1] {
            draw via2 [expr {$column - $half_via}] [expr {$y - $half_via}] [expr {$column + $half_via}] [expr {$y + $half_via}]
        }
        dict lappend spans lower,$net $column
        dict lappend spans upper,$net $column
        set column [expr {$column + $pitch}]
        incr joined
    }
    step "joined $joined nets shared by both rows"

    # Draw the metal3 tracks
    set half_track [expr {$track_width / 2.0}]
    set track_x {}
    dict for {key centers} $spans {
        lassign [split $key ,] half net
        set y [dict get $track_y $half $net]
        set x0 [expr {[tcl::mathfunc::min {*}$centers] - $half_track}]
        set x1 [expr {[tcl::mathfunc::max {*}$centers] + $half_track}]
        set x1 [expr {max($x1, $x0 + $track_min_length)}]
        draw metal3 $x0 [expr {$y - $half_track}] $x1 [expr {$y + $half_track}]
        if {![dict exists $track_x $net]} {
            dict set track_x $net [list $x0 $y]
        }
    }
    step "drew [dict size $spans] metal3 tracks"

    # Label the ports on their tracks
    set index 0
    foreach port $ea::ports {
        incr index
        if {![dict exists $track_x $port]} {
            error "port $port has no track"
        }
        lassign [dict get $track_x $port] x0 y
        box values [um $x0] [um [expr {$y - $half_track}]] [um [expr {$x0 + $track_width}]] [um [expr {$y + $half_track}]]
        label $port c metal3
        port make $index
    }
    step "labelled [llength $ea::ports] ports"

    # Write the layout
    select top cell
    set bbox [box values]
    set width [expr {([lindex $bbox 2] - [lindex $bbox 0]) * 0.005}]
    set height [expr {([lindex $bbox 3] - [lindex $bbox 1]) * 0.005}]
    step [format "ldo_ea: %.2f x %.2f um, %.0f um2" $width $height [expr {$width * $height}]]
    file mkdir [file join $root build mag] [file join $root build gds]
    set gds [file join $root build gds ldo_ea.gds]
    file delete -force $gds
    gds write $gds
    if {![file exists $gds] || [file size $gds] == 0} {
        error "GDS not written: $gds"
    }
    step "wrote $gds"
    save [file join $root build mag ldo_ea.mag]
    step "saved build/mag/ldo_ea.mag"
}

if {[catch place message]} {
    puts stderr "place_ea: error: $message"
    exit 1
}
step [format "done in %.1f s" [expr {([::tcl::clock::milliseconds] - $start) / 1000.0}]]
exit 0
