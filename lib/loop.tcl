# Loop-gain crossings

namespace eval loop {}

# Read the wrdata output of the loop bench (freq tre freq tim) into {freq re im} points.
# A line that begins with # is skipped, so that a generated case can say so.
proc loop::read {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$path: loop file is missing or unreadable"
    }
    if {[catch {open $path r} channel]} {
        error "$path: $channel"
    }
    set text [::read $channel]
    close $channel

    set points {}
    set number 0
    set previous ""
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || [string index [lindex $fields 0] 0] eq "#"} {
            continue
        }

        # Check the columns
        if {[llength $fields] != 4} {
            error "$path:$number: expected 4 numbers (freq re freq im), got [llength $fields]: '[string trim $line]'"
        }
        foreach field $fields {
            if {![loop::is_number $field]} {
                error "$path:$number: '$field' is not a finite number"
            }
        }
        lassign $fields freq re scale im
        if {$scale != $freq} {
            error "$path:$number: the two frequency columns differ ($freq and $scale)"
        }
        if {$freq <= 0} {
            error "$path:$number: frequency $freq is not positive"
        }
        if {$previous ne "" && $freq <= $previous} {
            error "$path:$number: frequency $freq does not rise above $previous"
        }
        set previous $freq
        lappend points [list [expr {double($freq)}] [expr {double($re)}] [expr {double($im)}]]
    }
    if {[llength $points] == 0} {
        error "$path: loop file is empty"
    }
    return $points
}

proc loop::is_number {text} {
    return [expr {[regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
        && [string is double -strict $text] && abs($text) <= 1.7976931348623157e308}]
}

# Phase in degrees, in (-180, 180], so that a point on the negative real axis reads +180
proc loop::phase {re im} {
    if {$im == 0 && $re < 0} {
        return 180.0
    }
    return [expr {atan2($im, $re) * 180.0 / acos(-1)}]
}

# Fold an angle into (-180, 180]
proc loop::fold {angle} {
    set angle [expr {fmod($angle, 360.0)}]
    if {$angle > 180.0} {
        set angle [expr {$angle - 360.0}]
    } elseif {$angle <= -180.0} {
        set angle [expr {$angle + 360.0}]
    }
    return $angle
}

# Find the unity-gain and -180 degree crossings of T and the margins they give
proc loop::crossings {points} {
    # Convert the points to log frequency, gain in dB and phase
    set samples {}
    foreach point $points {
        if {[llength $point] != 3} {
            error "loop point '$point' is not {freq re im}"
        }
        lassign $point freq re im
        set magnitude [expr {hypot($re, $im)}]
        if {$magnitude == 0} {
            error "loop gain is zero at $freq Hz, so its phase is undefined"
        }
        lappend samples [list [expr {log10($freq)}] [expr {20.0 * log10($magnitude)}] \
            [loop::phase $re $im] $re $im]
    }

    set unity {}
    set inversion {}
    set last_unity -1
    for {set i 1} {$i < [llength $samples]} {incr i} {
        lassign [lindex $samples $i-1] log_a gain_a phase_a re_a im_a
        lassign [lindex $samples $i] log_b gain_b phase_b re_b im_b

        # Take |T| through 1, interpolating dB and phase in log frequency.
        # A point at exactly 0 dB counts as above, so that it is taken once.
        if {($gain_a >= 0) != ($gain_b >= 0)} {
            set share [expr {$gain_a / ($gain_a - $gain_b)}]
            set step [loop::fold [expr {$phase_b - $phase_a}]]
            set phase [loop::fold [expr {$phase_a + $share * $step}]]
            set margin [expr {abs([loop::fold [expr {$phase + 180.0}]])}]
            lappend unity [dict create \
                freq [expr {10 ** ($log_a + $share * ($log_b - $log_a))}] \
                phase_deg $phase margin_deg $margin \
                direction [expr {$gain_a >= 0 ? "down" : "up"}]]
            set last_unity $i
        }

        # Take T across the negative real axis. The chord between the points
        # decides the side, which also catches the atan2 wrap from +180 to -180.
        # A point with im exactly 0 counts as above, so that it is taken once.
        if {($im_a >= 0) == ($im_b >= 0)} {
            continue
        }
        set along [expr {$im_a / ($im_a - $im_b)}]
        if {$re_a + $along * ($re_b - $re_a) >= 0} {
            continue
        }
        if {$im_a >= 0} {
            set share [expr {(180.0 - $phase_a) / ($phase_b - $phase_a + 360.0)}]
        } else {
            set share [expr {(-180.0 - $phase_a) / ($phase_b - $phase_a - 360.0)}]
        }
        set share [expr {min(1.0, max(0.0, $share))}]
        set gain [expr {$gain_a + $share * ($gain_b - $gain_a)}]
        lappend inversion [dict create \
            freq [expr {10 ** ($log_a + $share * ($log_b - $log_a))}] \
            gain_db $gain margin_db [expr {-$gain}]]
    }

    # Refuse a sweep without a unity crossing, which gives no phase margin
    if {[llength $unity] == 0} {
        set low [lindex $points 0 0]
        set high [lindex $points end 0]
        error "loop gain never crosses 1 between $low and $high Hz, so there is no phase margin"
    }
    set pm [tcl::mathfunc::min {*}[lmap crossing $unity {dict get $crossing margin_deg}]]
    set ugf [dict get [lindex $unity end] freq]

    # Take the gain margin over every -180 degree crossing. Without one, -|T| at
    # the top of the sweep bounds it from below, because the phase can reach
    # -180 degrees only above the sweep, where the gain has fallen further.
    if {[llength $inversion] > 0} {
        set gm [tcl::mathfunc::min {*}[lmap crossing $inversion {dict get $crossing margin_db}]]
        set bound 0
    } else {
        set gm [expr {-[lindex $samples end 1]}]
        set bound 1
    }

    return [dict create unity $unity inversion $inversion pm_deg $pm gm_db $gm gm_bound $bound ugf_hz $ugf]
}
