# Loop-gain crossing tests

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib loop.tcl]
source [file join $root lib spice.tcl]
set cases [file join $root tests cases loop]
set tclsh [info nameofexecutable]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] loop-test-[pid]]
file delete -force $work
file mkdir $work

# Return the crossings of a case file
proc case {name} {
    return [loop::crossings [loop::read [file join $::cases $name]]]
}

# Return "name ok" when a figure lies within a tolerance of its hand value,
# or else the figure beside the hand value
proc near {name value hand tolerance} {
    if {abs($value - $hand) <= $tolerance} {
        return "$name ok"
    }
    return "$name [format %.6g $value], hand $hand +- $tolerance"
}

# Return one key of every crossing of a kind, rounded
proc each {result kind key {format %.4g}} {
    lmap crossing [dict get $result $kind] {format $format [dict get $crossing $key]}
}

# Return a point {freq re im} from gain in dB and phase in degrees
proc polar {freq gain phase} {
    set magnitude [expr {10 ** ($gain / 20.0)}]
    set angle [expr {$phase * acos(-1) / 180.0}]
    return [list $freq [expr {$magnitude * cos($angle)}] [expr {$magnitude * sin($angle)}]]
}

# Run the post step and return its exit status, stdout and stderr
proc post {args} {
    global tclsh root
    set status [catch {exec $tclsh [file join $root scripts loop_post.tcl] {*}$args 2>$::work/post.err} output options]
    if {$status != 0} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -code error "post step did not run: $output"
        }
        set status [lindex $code 2]
        set output [regsub {\n?child process exited abnormally$} $output ""]
    }
    set channel [open $::work/post.err]
    set errors [string trim [read $channel]]
    close $channel
    return [list $status $output $errors]
}

# reading the bench output

test loop-1.1 {a generated file reads as 401 points from 1 Hz to 10 GHz} -body {
    set points [loop::read [file join $cases pm_45_5.txt]]
    list [llength $points] [lindex $points 0 0] [format %.6g [lindex $points 0 1]] [format %.6g [lindex $points end 0]]
} -result {401 1.0 1403.65 1e+10}

test loop-1.2 {a missing file fails} -body {
    loop::read [file join $cases nothing.txt]
} -returnCodes error -match glob -result "*nothing.txt: loop file is missing or unreadable"

test loop-1.3 {an empty file fails} -body {
    loop::read [file join $cases empty.txt]
} -returnCodes error -match glob -result "*empty.txt: loop file is empty"

test loop-1.4 {text in a number column fails with its line} -body {
    loop::read [file join $cases text_column.txt]
} -returnCodes error -match glob -result "*text_column.txt:3: 'abc' is not a finite number"

test loop-1.5 {a line of three columns fails with its line} -body {
    loop::read [file join $cases three_columns.txt]
} -returnCodes error -match glob -result "*three_columns.txt:2: expected 4 numbers (freq re freq im), got 3:*"

test loop-1.6 {a falling frequency fails with its line} -body {
    loop::read [file join $cases falling_freq.txt]
} -returnCodes error -match glob -result "*falling_freq.txt:3: frequency 1.05925373e+00 does not rise above 1.12201845e+00"

test loop-1.7 {a repeated frequency fails with its line} -body {
    loop::read [file join $cases repeated_freq.txt]
} -returnCodes error -match glob -result "*repeated_freq.txt:2: frequency 1.00000000e+00 does not rise above*"

test loop-1.8 {two frequency columns that differ fail with the line} -body {
    loop::read [file join $cases scale_differs.txt]
} -returnCodes error -match glob -result "*scale_differs.txt:2: the two frequency columns differ*"

test loop-1.9 {a nan fails with its line} -body {
    loop::read [file join $cases not_finite.txt]
} -returnCodes error -match glob -result "*not_finite.txt:2: 'nan' is not a finite number"

# margins just past the limits
#
# pm_45_5.txt and pm_44_5.txt: T = A0/((1+s/p1)(1+s/p2)) with unity gain at
# fu = 1.3 MHz, f1 = fu/1000 = 1.3 kHz and f2 = fu/r
#   A0 = sqrt(1 + 1000^2) * sqrt(1 + r^2), so |T(fu)| = 1
#   PM = 180 - atan(1000) - atan(r) = 90.0573 - atan(r)
#   r = 0.985: atan(0.985) = 44.5670, PM = 45.490 deg
#   r = 1.02:  atan(1.02) = 45.5673, PM = 44.490 deg
# gm_10_3.txt and gm_9_7.txt: T = A0/((1+s/p1)(1+s/p2)^2) with the -180 deg
# crossing at f180 = 7 MHz, f1 = f180/1000 = 7 kHz
#   2*atan(f180/f2) = 180 - atan(1000) = 90.0573, f180/f2 = tan(45.0286) = 1.0010
#   f2 = 7 MHz/1.0010 = 6.993 MHz
#   |T(f180)| = A0 / (sqrt(1 + 1000^2) * (1 + 1.0010^2)) = A0 / (1000.0 * 2.0020) = A0/2002.0
#   A0 = 611.6: GM = 20*log10(2002.0/611.6) = 20*log10(3.2734) = 10.300 dB
#   A0 = 655.3: GM = 20*log10(2002.0/655.3) = 20*log10(3.0551) = 9.700 dB

test loop-2.1 {a two-pole loop at 45.49 deg reads within 0.3 deg} -body {
    set result [case pm_45_5.txt]
    list [near pm [dict get $result pm_deg] 45.490 0.3] [near ugf [dict get $result ugf_hz] 1.3e6 6.5e3] \
        [llength [dict get $result unity]] [each $result unity direction %s]
} -result {{pm ok} {ugf ok} 1 down}

test loop-2.2 {a two-pole loop at 44.49 deg reads within 0.3 deg} -body {
    set result [case pm_44_5.txt]
    list [near pm [dict get $result pm_deg] 44.490 0.3] [near ugf [dict get $result ugf_hz] 1.3e6 6.5e3]
} -result {{pm ok} {ugf ok}}

test loop-2.3 {a three-pole loop at 10.30 dB reads within 0.2 dB at 7 MHz} -body {
    set result [case gm_10_3.txt]
    list [near gm [dict get $result gm_db] 10.300 0.2] [dict get $result gm_bound] \
        [llength [dict get $result inversion]] [each $result inversion freq %.3g]
} -result {{gm ok} 0 1 7e+06}

test loop-2.4 {a three-pole loop at 9.70 dB reads within 0.2 dB at 7 MHz} -body {
    set result [case gm_9_7.txt]
    list [near gm [dict get $result gm_db] 9.700 0.2] [dict get $result gm_bound] \
        [llength [dict get $result inversion]] [each $result inversion freq %.3g]
} -result {{gm ok} 0 1 7e+06}

# Without a -180 deg crossing the bound is -|T| at the top of the sweep,
# 10 GHz in pm_45_5.txt, with f1 = 1.3 kHz and f2 = 1.3 MHz/0.985 = 1.31980 MHz
#   |T| = 1403.65 / sqrt((1 + (1e10/1300)^2) * (1 + (1e10/1.3198e6)^2))
#       = 1403.65 / (7.69231e6 * 7576.91) = 2.40829e-8
#   gm_db = -20*log10(2.40829e-8) = 152.366 dB
test loop-2.5 {a loop without a -180 deg crossing gives a bound from the top of the sweep} -body {
    set result [case pm_45_5.txt]
    list [llength [dict get $result inversion]] [dict get $result gm_bound] \
        [near gm [dict get $result gm_db] 152.366 0.01]
} -result {0 1 {gm ok}}

# worst of several crossings
#
# The unity cases take gain knots (grid index k, dB) 0 31, 120 -10, 160 -10,
# 201 10, 241 10, 400 -70 at f = 10^(k/40) Hz, with the phase held flat
# around each crossing
#   k = 120*31/41 = 90.732, f = 10^2.26829 = 185.48 Hz, down
#   k = 160 + 41*10/20 = 180.5, f = 10^4.5125 = 32546 Hz, up
#   k = 241 + 159*10/80 = 260.875, f = 10^6.52188 = 3.3256 MHz, down

test loop-3.1 {three unity crossings with the worst first give its margin} -body {
    set result [case unity_worst_first.txt]
    list [format %.4g [dict get $result pm_deg]] [each $result unity margin_deg] \
        [each $result unity direction %s] [each $result unity freq %.5g] [format %.5g [dict get $result ugf_hz]]
} -result {30 {30 50 70} {down up down} {185.48 32546 3.3256e+06} 3.3256e+06}

test loop-3.2 {three unity crossings with the worst in the middle give its margin} -body {
    set result [case unity_worst_middle.txt]
    list [format %.4g [dict get $result pm_deg]] [each $result unity margin_deg]
} -result {30 {50 30 70}}

test loop-3.3 {three unity crossings with the worst last give its margin} -body {
    set result [case unity_worst_last.txt]
    list [format %.4g [dict get $result pm_deg]] [each $result unity margin_deg]
} -result {30 {50 70 30}}

# The inversion cases take phase knots 0 -90, 100 -120, 150 -120, 200 -200,
# 250 -200, 290 -155, with the gain held flat around each crossing
#   k = 150 + 50*60/80 = 187.5, f = 10^4.6875 = 48697 Hz
#   k = 250 + 40*20/45 = 267.78, f = 10^6.69444 = 4.9482 MHz

test loop-3.4 {two -180 deg crossings with the worse first give its margin} -body {
    set result [case inversion_worst_first.txt]
    list [format %.4g [dict get $result gm_db]] [dict get $result gm_bound] \
        [each $result inversion margin_db] [each $result inversion freq %.5g]
} -result {8 0 {8 15} {48697 4.9482e+06}}

test loop-3.5 {two -180 deg crossings with the worse last give its margin} -body {
    set result [case inversion_worst_last.txt]
    list [format %.4g [dict get $result gm_db]] [each $result inversion margin_db]
} -result {8 {15 8}}

# inversion_below_unity.txt dips below -180 deg at high gain
#   phase -150 to -210 over k 120 to 161: k = 140.5, f = 3254.6 Hz
#   gain there 25 - 10*40.5/100 = 20.95 dB, margin -20.95 dB
#   phase -210 to -140 over k 180 to 220: k = 197.143, f = 84834 Hz
#   gain there 25 - 10*97.143/100 = 15.286 dB, margin -15.29 dB
#   unity at k = 200 + 60*15/35 = 225.71 with the phase at -140, margin 40 deg
test loop-3.6 {a -180 deg crossing below the unity gain gives a negative margin} -body {
    set result [case inversion_below_unity.txt]
    list [format %.4g [dict get $result gm_db]] [each $result inversion margin_db] \
        [each $result inversion freq %.5g] [format %.4g [dict get $result pm_deg]]
} -result {-20.95 {-20.95 -15.29} {3254.6 84834} 40}

# phase wraps and the real axis
#
# wrap.txt: phase -178 deg at k = 199 and -186 deg at k = 200, which atan2
# gives as -178 and +174
#   k = 199 + 2/8 = 199.25, f = 10^4.98125 = 95775 Hz
#   gain -20 - 60*(199.25 - 161)/239 = -29.603 dB, margin 29.60 dB
test loop-4.1 {a phase wrap between two samples is one -180 deg crossing} -body {
    set points [loop::read [file join $cases wrap.txt]]
    set raw [lmap k {199 200} {
        lassign [lindex $points $k] freq re im
        format %.0f [loop::phase $re $im]
    }]
    set result [loop::crossings $points]
    list $raw [llength [dict get $result inversion]] [each $result inversion freq %.5g] \
        [each $result inversion margin_db] [dict get $result gm_bound]
} -result {{-178 174} 1 95775 29.6 0}

test loop-4.2 {a point on the negative real axis, passed from above, is one crossing} -body {
    set result [loop::crossings [list [polar 1e3 20 90] [polar 1e4 -5 150] [polar 1e5 -10 170] \
        {1e6 -0.1 0.0} [polar 1e7 -30 -170]]]
    list [each $result inversion freq %.4g] [each $result inversion margin_db]
} -result {1e+06 20}

test loop-4.3 {a point on the negative real axis, passed from below, is one crossing} -body {
    set result [loop::crossings [list [polar 1e3 20 -90] [polar 1e4 -5 -150] [polar 1e5 -10 -170] \
        {1e6 -0.1 0.0} [polar 1e7 -30 -190]]]
    list [each $result inversion freq %.4g] [each $result inversion margin_db]
} -result {1e+06 20}

test loop-4.4 {a pass across the positive real axis is no -180 deg crossing} -body {
    set result [loop::crossings [list [polar 1e3 20 -10] [polar 1e4 10 10] [polar 1e5 -10 -10] \
        [polar 1e6 -20 10]]]
    list [llength [dict get $result inversion]] [dict get $result gm_bound]
} -result {0 1}

test loop-4.5 {the margin is the phase distance from -180 deg} -body {
    lmap phase {-120 170 -190 0} {
        set result [loop::crossings [list [polar 1e3 1 $phase] [polar 1e4 -1 $phase]]]
        format %.4g [dict get $result pm_deg]
    }
} -result {60 10 10 180}

test loop-4.6 {unity crossings interpolate in log frequency, also across the atan2 wrap} -body {
    set result [loop::crossings [list [polar 1e3 2 170] [polar 1e4 -6 -170]]]
    lassign [dict get $result unity] crossing
    list [format %.5g [dict get $crossing freq]] [format %.4g [dict get $crossing phase_deg]] \
        [format %.4g [dict get $crossing margin_deg]]
} -result {1778.3 175 5}

test loop-4.7 {a sweep without a unity crossing fails} -body {
    loop::crossings [list [polar 1 60 -90] [polar 10 50 -120] [polar 100 40 -200]]
} -returnCodes error -result "loop gain never crosses 1 between 1 and 100 Hz, so there is no phase margin"

test loop-4.8 {a point of zero gain fails} -body {
    loop::crossings [list [polar 1 20 -90] {10 0.0 0.0} [polar 100 -20 -120]]
} -returnCodes error -result "loop gain is zero at 10 Hz, so its phase is undefined"

# post step

test loop-5.1 {the post step prints the margins and every crossing} -body {
    post [file join $cases inversion_worst_first.txt]
} -result [list 0 "pm_deg = 60
gm_db = 8
gm_bound = 0
ugf_mhz = 0.00215443
crossing_unity_1_mhz = 0.00215443
crossing_unity_1_deg = 60
crossing_180_1_mhz = 0.0486968
crossing_180_1_db = 8
crossing_180_2_mhz = 4.94817
crossing_180_2_db = 15" ""]

test loop-5.2 {the post step reads loop.txt in SIGNOFF_DIR} -setup {
    file mkdir $work/signoff
    file copy -force [file join $cases pm_45_5.txt] $work/signoff/loop.txt
    file copy -force [file join $root tests cases opcheck good_op.txt] $work/signoff/op.txt
    set env(SIGNOFF_DIR) $work/signoff
} -body {
    lassign [post] status output errors
    list $status [lrange [split $output \n] 0 1] $errors
} -cleanup {
    unset env(SIGNOFF_DIR)
} -result {0 {{pm_deg = 45.494} {gm_db = 152.366}} {}}

test loop-5.3 {the post step fails on a missing file} -body {
    post [file join $cases nothing.txt]
} -match glob -result {1 {} {loop_post: *nothing.txt: loop file is missing or unreadable}}

test loop-5.4 {the post step fails on a garbled file} -body {
    post [file join $cases three_columns.txt]
} -match glob -result {1 {} {loop_post: *three_columns.txt:2: expected 4 numbers*}}

test loop-5.5 {the post step fails without SIGNOFF_DIR or a file} -setup {
    set saved [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : ""}]
    unset -nocomplain env(SIGNOFF_DIR)
} -body {
    post
} -cleanup {
    if {$saved ne ""} {
        set env(SIGNOFF_DIR) $saved
    }
} -result {1 {} {loop_post: SIGNOFF_DIR is not set and no loop file is given}}

test loop-5.6 {the post step fails on a sweep without a unity crossing} -setup {
    set channel [open $work/flat.txt w]
    puts $channel " 1.0 0.5 1.0 -0.1\n 10.0 0.4 10.0 -0.2"
    close $channel
} -body {
    post $work/flat.txt
} -result {1 {} {loop_post: loop gain never crosses 1 between 1.0 and 10.0 Hz, so there is no phase margin}}

test loop-5.7 {the post step fails on a false operating point beside loop.txt} -setup {
    file delete -force $work/false
    file mkdir $work/false
    file copy [file join $cases pm_45_5.txt] $work/false/loop.txt
    file copy [file join $root tests cases opcheck false_op.txt] $work/false/op.txt
    set env(SIGNOFF_DIR) $work/false
} -body {
    post
} -cleanup {
    unset env(SIGNOFF_DIR)
} -match glob -result {1 {} {loop_post: op_post: */false/op.txt: false operating point: *g1o at *}}

test loop-5.8 {the post step fails when no op.txt lies beside loop.txt} -setup {
    file delete -force $work/alone
    file mkdir $work/alone
    file copy [file join $cases pm_45_5.txt] $work/alone/loop.txt
    set env(SIGNOFF_DIR) $work/alone
} -body {
    post
} -cleanup {
    unset env(SIGNOFF_DIR)
} -match glob -result {1 {} {loop_post: op_post: */alone/op.txt: operating-point file is missing or unreadable}}

# ngspice probe of a two-pole circuit
#
# tests/cases/loop/twopole.sp works its margin by hand: T = 1e5/(1 + b*s + a*s^2)
# with unity gain at 12.506 MHz and a phase margin of 51.87 deg. A swapped sign
# reads 128.13 deg and a frequency off by 2 misses the 2 % band.
test loop-6.1 {the probe of a two-pole circuit gives the hand margin within 1 deg} -setup {
    file mkdir $work/twopole
    file copy -force [file join $cases twopole.sp] $work/twopole/twopole.sp
} -body {
    puts "loop.test: running ngspice -b twopole.sp in $work/twopole"
    set output [exec sh -c {cd "$1" && exec ngspice -b twopole.sp 2>&1} sh $work/twopole]
    spice::figures twopole $output
    set points [loop::read $work/twopole/loop.txt]
    set result [loop::crossings $points]
    list [near pm [dict get $result pm_deg] 51.87 1.0] [near ugf [dict get $result ugf_hz] 12.506e6 0.25e6] \
        [near dc [lindex $points 0 1] 1e5 100] [llength [dict get $result unity]] [dict get $result gm_bound]
} -result {{pm ok} {ugf ok} {dc ok} 1 1}

file delete -force $work
cleanupTests
