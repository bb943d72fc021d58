# Error amplifier bench tests

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {targets spice eabench netlist} {
    source [file join $root lib $library.tcl]
}
set cases [file join $root tests cases swing]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] eabench-test-[pid]]
file mkdir $work

# ramp.txt has slopes of 50, 1351, 999, 999.9 and 100 V/V. The 1000 limit sits
# just above the third and fourth steps, so only the second one counts.
test eabench-1.1 {swing keeps only steps at or above the limit} -body {
    lassign [eabench::swing [file join $cases ramp.txt] 1000 -0.5e-3] low high peak slope
    list [format %.4f $low] [format %.4f $high] [format %.0f $peak] [format %.0f $slope]
} -result {0.8255 0.8255 1351 1351}

test eabench-1.2 {a limit just under a step's slope takes that step into the span} -body {
    set under [eabench::swing [file join $cases ramp.txt] 998.9 0.5e-3]
    set over [eabench::swing [file join $cases ramp.txt] 999.1 0.5e-3]
    list [format %.4f [lindex $under 0]] [format %.4f [lindex $under 1]] [lrange $over 0 1]
} -result {0.8255 3.0000 {{} {}}}

test eabench-1.3 {a falling output still gives low below high} -body {
    lassign [eabench::swing [file join $cases falling.txt] 900 -1.5e-3] low high peak slope
    list [format %.2f $low] [format %.2f $high] [format %.0f $slope]
} -result {1.50 2.50 -1000}

test eabench-1.4 {no step at the limit gives an empty swing} -body {
    lassign [eabench::swing [file join $cases ramp.txt] 5000 0] low high
    list $low $high
} -result {{} {}}

# dip.txt has slopes of 50, 1200, 500, 1200, 1200 and 50 V/V. The 500 V/V step
# splits the span, so each side of the dip gives its own swing.
test eabench-1.13 {a dip in the gain ends the span, on either side of the operating point} -body {
    lassign [eabench::swing [file join $cases dip.txt] 1000 -1.5e-3] low_left high_left
    lassign [eabench::swing [file join $cases dip.txt] 1000 1.5e-3] low_right high_right
    lmap value [list $low_left $high_left $low_right $high_right] {format %.3f $value}
} -result {0.750 0.750 2.450 3.650}

test eabench-1.14 {a gain that holds to the end of the sweep leaves that edge undecided} -body {
    eabench::swing [file join $cases to_end.txt] 1000 0.5e-3
} -returnCodes error -result "[file join $cases to_end.txt]: the gain stays at 1000 or more up to the end of the sweep, so the swing's edge there is undecided"

test eabench-1.15 {a gain that holds to the start of the sweep leaves that edge undecided} -body {
    eabench::swing [file join $cases to_start.txt] 1000 -1.5e-3
} -returnCodes error -result "[file join $cases to_start.txt]: the gain stays at 1000 or more down to the start of the sweep, so the swing's edge there is undecided"

test eabench-1.16 {an operating point below the limit gives no swing even where the gain is higher elsewhere} -body {
    lrange [eabench::swing [file join $cases dip.txt] 1000 -0.5e-3] 0 1
} -result {{} {}}

test eabench-1.5 {a missing sweep fails} -body {
    eabench::swing [file join $cases nothing.txt] 1000 0
} -returnCodes error -match glob -result "*nothing.txt: swing sweep is missing"

test eabench-1.6 {a garbled sweep line fails naming its line} -body {
    eabench::swing [file join $cases garbled.txt] 1000 0
} -returnCodes error -match glob -result "*garbled.txt:2: cannot read sweep line*"

test eabench-1.7 {a sweep that does not rise fails} -body {
    eabench::swing [file join $cases backwards.txt] 1000 0
} -returnCodes error -match glob -result "*backwards.txt:2: the sweep does not rise"

test eabench-1.8 {an input outside the sweep fails} -body {
    eabench::swing [file join $cases ramp.txt] 1000 0.01
} -returnCodes error -match glob -result "*does not reach the input 0.01"

test eabench-1.9 {the gain where the output passes a level} -body {
    list [format %.0f [eabench::gain_at_output [file join $cases ramp.txt] 0.8]] \
        [format %.0f [eabench::gain_at_output [file join $cases falling.txt] 2.5]]
} -result {1351 -1000}

test eabench-1.10 {a level that the output never passes fails} -body {
    eabench::gain_at_output [file join $cases ramp.txt] 3.7
} -returnCodes error -match glob -result "*never passes 3.7 V"

test eabench-1.11 {a garbled sweep fails the level lookup too} -body {
    eabench::gain_at_output [file join $cases garbled.txt] 0.5
} -returnCodes error -match glob -result "*garbled.txt:2:*"

test eabench-1.12 {a sweep of two points is too short} -body {
    eabench::read_sweep [file join $cases short.txt]
} -returnCodes error -match glob -result "*short.txt: the sweep has 2 points, too few"

# Stage one: 1e-6 / (2e-8 + 3e-8 * 5e-8 / 4e-6) = 49.08, stage two: 7e-6 / (6e-8 + 1e-7) = 43.75
test eabench-2.1 {the hand gain multiplies both stages, each term in its place} -body {
    format %.2f [eabench::hand_gain {ea_gm_in 1e-6 ea_gds_in 2e-8 ea_gm_cas 4e-6 ea_gds_cas 5e-8
        ea_gds_mir 3e-8 ea_gm_up 7e-6 ea_gds_up 6e-8 ea_gds_sink 1e-7}]
} -result 2147.24

test eabench-2.2 {the hand gain fails on a missing figure} -body {
    eabench::hand_gain {ea_gm_in 1e-6}
} -returnCodes error -match glob -result "figure * is missing"

# Simulate the tt bench once for the checks below
source [file join $root design ldo sizes.tcl]
set counts [dict get $sizes ea]
set targets [targets::read [file join $root targets ldo.tcl]]
set corner ""
foreach candidate [spice::corners [file join $root signoff ldo.limits.toml]] {
    if {[dict get $candidate process] eq "tt"} {
        set corner $candidate
        break
    }
}
if {$corner eq ""} {
    error "signoff/ldo.limits.toml holds no tt-process corner"
}
set run [file join $work tt]
netlist::write [file join $run ldo_ea.spice] [netlist::ea $counts]
set deck [netlist::write [file join $run bench.sp] \
    [eabench::open_loop $counts $targets $corner [spice::models $corner]]]
puts "eabench.test: simulating the open-loop bench at tt"
lassign [spice::run [list $deck]] folder output
set figures [spice::figures $folder $output]
lassign [eabench::swing [file join $run swing.txt] [dict get $targets ea_gain] [dict get $figures ea_offset_v]] swing_low swing_high - gain

# Return the input of a sweep where its output passes a level
proc input_at {path level} {
    set points [eabench::read_sweep $path]
    for {set index 1} {$index < [llength $points]} {incr index} {
        lassign [lindex $points [expr {$index - 1}]] x0 y0
        lassign [lindex $points $index] x1 y1
        if {($y0 - $level) * ($y1 - $level) <= 0 && $y1 != $y0} {
            return [expr {$x0 + ($level - $y0) * ($x1 - $x0) / ($y1 - $y0)}]
        }
    }
    error "$path: the output never passes $level"
}

test eabench-3.1 {the DC gain at tt agrees with the hand calculation within 30 %} -body {
    set hand [eabench::hand_gain $figures]
    puts [format "eabench.test: simulated %.0f, hand %.0f" $gain $hand]
    expr {$gain > [dict get $targets ea_gain] && $gain / $hand > 0.77 && $gain / $hand < 1.3}
} -result 1

test eabench-3.2 {the stage currents and the standing-sink source add up to the VIN current within 3 %} -body {
    set sum [expr {[dict get $figures ea_i1_a] + [dict get $figures ea_ivcp_a] + [dict get $figures ea_i2_a]
        + [eabench::standing $targets]}]
    puts [format "eabench.test: stages %.1f nA, VIN %.1f nA" [expr {$sum * 1e9}] [expr {[dict get $figures ea_ivin_a] * 1e9}]]
    expr {abs($sum / [dict get $figures ea_ivin_a] - 1) < 0.03}
} -result 1

test eabench-3.3 {the servo's offset equals the open-loop sweep's within 20 uV} -body {
    set level [expr {[dict get $targets vin] / 2.0}]
    set swept [input_at [file join $run swing.txt] $level]
    puts [format "eabench.test: servo %.4f mV, sweep %.4f mV" [expr {[dict get $figures ea_offset_v] * 1e3}] [expr {$swept * 1e3}]]
    expr {abs($swept - [dict get $figures ea_offset_v]) < 2e-5}
} -result 1

test eabench-3.4 {the .ac gain at 10 Hz lies within 10 % of the DC slope} -body {
    set ac [expr {10 ** ([dict get $figures ea_gain10_db] / 20.0)}]
    expr {abs($ac / $gain - 1) < 0.1}
} -result 1

# Solve a small linear system by Gaussian elimination
proc solve {matrix vector} {
    set size [llength $vector]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        set swap [lindex $matrix $column]
        lset matrix $column [lindex $matrix $pivot]
        lset matrix $pivot $swap
        set swap [lindex $vector $column]
        lset vector $column [lindex $vector $pivot]
        lset vector $pivot $swap
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set index $column} {$index < $size} {incr index} {
                lset matrix $row $index [expr {[lindex $matrix $row $index] - $factor * [lindex $matrix $column $index]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $column]}]
        }
    }
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set index [expr {$row + 1}]} {$index < $size} {incr index} {
            set sum [expr {$sum - [lindex $matrix $row $index] * [lindex $result $index]}]
        }
        lset result $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $result
}

# Return the amplitude of a sine of one frequency, with a quadratic drift fitted out
proc sine_amplitude {path frequency} {
    set matrix [lrepeat 5 [lrepeat 5 0.0]]
    set vector [lrepeat 5 0.0]
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set start [lindex [regexp -all -inline {\S+} [lindex $lines 0]] 0]
    foreach line $lines {
        lassign [regexp -all -inline {\S+} $line] time value
        set t [expr {$time - $start}]
        set phase [expr {2 * acos(-1) * $frequency * $time}]
        set basis [list 1.0 [expr {$t * $frequency}] [expr {($t * $frequency) ** 2}] [expr {sin($phase)}] [expr {cos($phase)}]]
        for {set row 0} {$row < 5} {incr row} {
            for {set column 0} {$column < 5} {incr column} {
                lset matrix $row $column [expr {[lindex $matrix $row $column] + [lindex $basis $row] * [lindex $basis $column]}]
            }
            lset vector $row [expr {[lindex $vector $row] + [lindex $basis $row] * $value}]
        }
    }
    lassign [solve $matrix $vector] - - - sine cosine
    return [expr {hypot($sine, $cosine)}]
}

# Drive the closed servo with a sine at the unity-gain frequency in a transient run.
# The two low poles turn the sine's start into a slow drift, so the drift is fitted out.
test eabench-3.5 {a transient sine at the unity-gain frequency comes out at unit amplitude} -body {
    set frequency [dict get $figures ea_ugf_hz]
    set period [expr {1.0 / $frequency}]
    set text [eabench::open_loop $counts $targets $corner [spice::models $corner]]
    set text [string range $text 0 [string first ".control" $text]-1]
    set text [string map [list "vac vfb vfbdc dc 0 ac 1" "vac vfb vfbdc dc 0 sin(0 1m $frequency)"] $text]
    append text ".control\nset num_threads=1\n"
    append text "tran [expr {$period / 100}] [expr {30 * $period}] [expr {20 * $period}] [expr {$period / 100}]\n"
    append text "linearize v(pg)\nwrdata sine.txt v(pg)\n.endc\n.end\n"
    set sine [file join $work sine]
    netlist::write [file join $sine ldo_ea.spice] [netlist::ea $counts]
    set deck [netlist::write [file join $sine bench.sp] $text]
    puts [format "eabench.test: sine at %.3f MHz" [expr {$frequency / 1e6}]]
    spice::run [list $deck]
    set ratio [expr {[sine_amplitude [file join $sine sine.txt] $frequency] / 1e-3}]
    puts [format "eabench.test: output over input %.3f" $ratio]
    expr {$ratio > 0.7 && $ratio < 1.4}
} -result 1

test eabench-3.6 {the sine fit finds a known amplitude under a drift} -setup {
    set path [file join $work fit.txt]
    set channel [open $path w]
    for {set index 0} {$index < 1000} {incr index} {
        set time [expr {1e-6 + $index * 1e-8}]
        puts $channel "$time [expr {0.5 + 3e3 * $time + 2e-3 * sin(2 * acos(-1) * 1e6 * $time + 0.3)}]"
    }
    close $channel
} -body {
    format %.5f [sine_amplitude $path 1e6]
} -result 0.00200

# Read the VT mismatch constant of one kit device, in V um
proc kit_avt {path device} {
    if {![file readable $path]} {
        error "$path: kit parameter file is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp -line "^\\+?\[ \t\]*sw_mm_vth0_sky130_fd_pr__${device}\[ \t\]*=\[ \t\]*(\\S+)" $text -> value]} {
        error "$path: no VT mismatch constant for $device"
    }
    if {![string is double -strict $value]} {
        error "$path: VT mismatch constant of $device is not a number: '$value'"
    }
    return $value
}

# Return the Pelgrom estimate of the input offset sigma from the VT mismatch of
# the pair, the mirror and the pull-up. The areas are per side, in um2.
proc pelgrom_sigma {figures} {
    foreach name {avt_n avt_p area_pair area_mirror area_pullup gm_pair gm_mirror first_gain} {
        if {![dict exists $figures $name]} {
            error "figure $name is missing"
        }
        set $name [dict get $figures $name]
    }
    set pair [expr {2 * $avt_n ** 2 / $area_pair}]
    set mirror [expr {2 * ($gm_mirror / $gm_pair) ** 2 * $avt_p ** 2 / $area_mirror}]
    set pullup [expr {($avt_p / $first_gain) ** 2 / $area_pullup}]
    return [expr {sqrt($pair + $mirror + $pullup)}]
}

# Return the input at which each sample of a wrdata sweep passes a level.
# The columns come in pairs of input and output, one pair per sample.
proc sweep_crossings {path level} {
    if {![file readable $path]} {
        error "$path: mismatch sweep is missing"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set rows {}
    set number 0
    foreach line $lines {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        set width [llength $fields]
        if {$width < 2 || $width % 2 || ([llength $rows] > 0 && $width != [llength [lindex $rows 0]])} {
            error "$path:$number: cannot read sweep line '$line'"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "$path:$number: cannot read sweep line '$line'"
            }
        }
        set input [lindex $fields 0]
        foreach {column -} $fields {
            if {$column != $input} {
                error "$path:$number: the samples do not share one input"
            }
        }
        if {[llength $rows] > 0 && $input <= [lindex $rows end 0]} {
            error "$path:$number: the sweep does not rise"
        }
        lappend rows $fields
    }
    if {[llength $rows] < 2} {
        error "$path: the sweep has [llength $rows] points, too few"
    }

    # interpolate each sample's output linearly across the level
    set crossings {}
    for {set column 1} {$column < [llength [lindex $rows 0]]} {incr column 2} {
        set found ""
        for {set index 1} {$index < [llength $rows] && $found eq ""} {incr index} {
            set x0 [lindex $rows $index-1 0]
            set y0 [lindex $rows $index-1 $column]
            set x1 [lindex $rows $index 0]
            set y1 [lindex $rows $index $column]
            if {($y0 - $level) * ($y1 - $level) <= 0 && $y1 != $y0} {
                set found [expr {$x0 + ($level - $y0) * ($x1 - $x0) / ($y1 - $y0)}]
            }
        }
        if {$found eq ""} {
            error "$path: sample [expr {($column + 1) / 2}] never passes $level V"
        }
        lappend crossings $found
    }
    return $crossings
}

# Open every servo of the mismatch bench behind a switch and sweep a common input
proc mismatch_sweep {text samples span step} {
    set count [regsub -all {(eservo\d+ vfb\d+ 0 vol=')([^ ]+) \+ (\(\([^)]*\) - v\(pg\d+\)\))'} $text \
        {\1\2 + v(loop)*\3 + v(sweep)'} text]
    if {$count != $samples || [string first ".control\n" $text] < 0 || [string first ".endc\n" $text] < 0} {
        error "the mismatch bench has $count servos where $samples were expected, or no control block"
    }
    set outputs {}
    for {set index 1} {$index <= $samples} {incr index} {
        lappend outputs v(pg$index)
    }
    set text [string map [list ".control\n" "vloop loop 0 1\nvsweep sweep 0 0\n.control\n"] $text]
    set sweep "alter vloop dc=0\ndc vsweep [expr {-$span}] $span $step\nwrdata sweep.txt [join $outputs]\n"
    return [string map [list ".endc\n" "$sweep.endc\n"] $text]
}

# Return the level at which the gain passes the limit between a held level inside
# the swing and one outside it, interpolating the log of the gain
proc edge_level {inside outside limit} {
    lassign $inside inside_level inside_gain
    lassign $outside outside_level outside_gain
    if {!($inside_gain >= $limit && $outside_gain < $limit)} {
        error [format "gain %.1f inside at %.3f V and %.1f outside at %.3f V do not straddle %s" \
            $inside_gain $inside_level $outside_gain $outside_level $limit]
    }
    set fraction [expr {log(double($inside_gain) / $limit) / log(double($inside_gain) / $outside_gain)}]
    return [expr {$inside_level + $fraction * ($outside_level - $inside_level)}]
}

# Write a bench of identical ldo_ea copies, each with its pass gate held at one level
proc level_bench {counts targets corner levels} {
    set vin [dict get $targets vin]
    set vref [dict get $targets vref]
    set text "* ldo_ea with PG held at [llength $levels] levels at [dict get $corner name], generated by tests/eabench.test\n"
    append text [spice::models $corner]
    append text ".include ldo_ea.spice\n"
    append text "vin vin 0 $vin\nvbias vbias 0 $vin\nvref vref 0 $vref\n"
    set index 0
    foreach level $levels {
        incr index
        append text "ibias$index vbias ibias$index [dict get $targets ibias]\n"
        append text "x$index vin 0 ibias$index vref vfb$index pg$index ibias$index o1_$index ldo_ea\n"
        append text "co1_$index o1_$index vin [dict get $targets co1]\n"
        append text "cgate$index pg$index 0 [dict get $targets ea_cgate]\n"
        append text "istand$index pg$index 0 dc [eabench::standing $targets]\n"
        # a servo gain of 100 holds PG within about 10 uV of its level in spite of the offset
        append text "eservo$index target$index 0 vol='$vref + 100*($level - v(pg$index))'\n"
        append text "rservo$index target$index vfbdc$index 1g\ncservo$index vfbdc$index 0 1\n"
        append text "vac$index vfb$index vfbdc$index dc 0 ac 1\n"
    }
    append text ".control\nset num_threads=1\nop\n"
    for {set index 1} {$index <= [llength $levels]} {incr index} {
        append text "let ea_pg_$index = v(pg$index)\nprint ea_pg_$index\n"
    }
    append text "ac lin 1 10 10\n"
    for {set index 1} {$index <= [llength $levels]} {incr index} {
        append text "let ea_gain_$index = mag(v(pg$index))\n"
        append text "let ea_phase_$index = 180/pi*ph(v(pg$index))\nprint ea_gain_$index ea_phase_$index\n"
    }
    append text ".endc\n.end\n"
    return $text
}

# Return the figures of one held level: {level gain phase}
proc held_level {figures index} {
    foreach name {pg gain phase} {
        if {![dict exists $figures ea_${name}_$index]} {
            error "the level bench printed no ea_${name}_$index"
        }
    }
    return [list [dict get $figures ea_pg_$index] [dict get $figures ea_gain_$index] [dict get $figures ea_phase_$index]]
}

source [file join $root scripts size.tcl]
set mismatch_cases [file join $root tests cases mismatch]
set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set kit [file join $pdk_root [expr {[info exists env(PDK)] ? $env(PDK) : "sky130A"}] \
    libs.tech combined continuous models_global.spice]

test eabench-4.1 {the kit's VT mismatch constants are read for both devices} -body {
    list [kit_avt $kit nfet_01v8_lvt] [kit_avt $kit pfet_01v8_lvt]
} -result {5.456e-03 1.089e-02}

test eabench-4.2 {a kit that is not on the machine fails} -body {
    kit_avt [file join $pdk_root nokit libs.tech combined continuous models_global.spice] nfet_01v8_lvt
} -returnCodes error -match glob -result "*nokit*: kit parameter file is missing"

test eabench-4.3 {a device without a constant fails, and so does a garbled constant} -body {
    set path [file join $mismatch_cases models_global.spice]
    list [catch {kit_avt $path nfet_01v8} missing] $missing [catch {kit_avt $path pfet_01v8_lvt} garbled] $garbled
} -result [list 1 "[file join $mismatch_cases models_global.spice]: no VT mismatch constant for nfet_01v8" \
    1 "[file join $mismatch_cases models_global.spice]: VT mismatch constant of pfet_01v8_lvt is not a number: '{1.089e-02*sw_mm_scale}'"]

# pair 2 * 0.004^2 / 16 = 2e-6, mirror 2 * 0.5^2 * 0.009^2 / 36 = 1.125e-6,
# pull-up (0.009 / 50)^2 / 0.5 = 6.48e-8, so the root of the sum is 1.7860e-3
test eabench-4.4 {the Pelgrom estimate adds pair, mirror and pull-up, each term in its place} -body {
    format %.4e [pelgrom_sigma {avt_n 0.004 avt_p 0.009 area_pair 16 area_mirror 36 area_pullup 0.5
        gm_pair 2e-7 gm_mirror 1e-7 first_gain 50}]
} -result 1.7860e-03

test eabench-4.5 {the Pelgrom estimate fails on a missing figure} -body {
    pelgrom_sigma {avt_n 0.004 avt_p 0.009}
} -returnCodes error -result "figure area_pair is missing"

# columns.txt holds a rising and a falling sample, which pass 0.5 on either side of zero
test eabench-4.6 {each sample of a sweep gives its own crossing} -body {
    sweep_crossings [file join $mismatch_cases columns.txt] 0.5
} -result {-0.5 0.5}

test eabench-4.7 {a short row fails naming its line} -body {
    sweep_crossings [file join $mismatch_cases garbled.txt] 0.5
} -returnCodes error -match glob -result "*garbled.txt:2: cannot read sweep line*"

test eabench-4.8 {samples whose inputs disagree fail} -body {
    sweep_crossings [file join $mismatch_cases misaligned.txt] 0.5
} -returnCodes error -match glob -result "*misaligned.txt:2: the samples do not share one input"

test eabench-4.9 {a sample that never passes the level fails, and so does a missing sweep} -body {
    list [catch {sweep_crossings [file join $mismatch_cases columns.txt] 2.5} message] $message \
        [catch {sweep_crossings [file join $mismatch_cases nothing.txt] 0.5}]
} -result [list 1 "[file join $mismatch_cases columns.txt]: sample 1 never passes 2.5 V" 1]

test eabench-4.10 {a bench without its servos cannot be opened} -body {
    mismatch_sweep "* deck\n.control\nop\n.endc\n.end\n" 2 0.01 1e-5
} -returnCodes error -result "the mismatch bench has 0 servos where 2 were expected, or no control block"

# ln(1.5) / ln(1500 / 700) = 0.5320 of 30 mV below 0.10 V, and ln(1.2) / ln(1.5) = 0.4497 of 30 mV above 1.09 V
test eabench-4.11 {the edge lies between the held levels, below or above the inside one} -body {
    list [format %.5f [edge_level {0.10 1500} {0.07 700} 1000]] [format %.5f [edge_level {1.09 1200} {1.12 800} 1000]]
} -result {0.08404 1.10349}

test eabench-4.12 {an inside gain just under the limit, or an outside gain at it, fails} -body {
    list [format %.3f [edge_level {0.10 1000} {0.07 700} 1000]] [format %.3f [edge_level {0.10 1500} {0.07 999.9} 1000]] \
        [catch {edge_level {0.10 999.9} {0.07 700} 1000}] [catch {edge_level {0.10 1500} {0.07 1000} 1000}]
} -result {0.100 0.070 1 1}

# Read the open-loop bench's operating point again, this time from the devices
set text [eabench::open_loop $counts $targets $corner [spice::models $corner]]
set text [string range $text 0 [string first "ac dec" $text]-1]
foreach group {m7 m8 m5 m6 mt ms} {
    set cell [dict get $ea::groups $group cell]
    foreach quantity {vds vdsat} {
        append text "let ea_${quantity}_$group = [eabench::vector x1 x${group}1 $cell $quantity]\n"
        append text "print ea_${quantity}_$group\n"
    }
}
append text "let ea_gm_mirror = [eabench::group_sum $counts x1 m8 gm]\nprint ea_gm_mirror\n"
append text ".endc\n.end\n"
set device_run [file join $work devices]
netlist::write [file join $device_run ldo_ea.spice] [netlist::ea $counts]
set deck [netlist::write [file join $device_run bench.sp] $text]
puts "eabench.test: reading the tt operating point from the devices"
set devices [spice::figures {*}[spice::run [list $deck]]]

# The pfet figures come out source to drain, so every vds here is positive in saturation
test eabench-5.1 {the mirror and cascode VSD match the devices' own vds within 0.1 mV} -body {
    set headroom [size::headroom $figures [dict get $targets vin]]
    set result {}
    foreach group {m7 m8 m5 m6} {
        set value [dict get $headroom $group]
        set device [dict get $devices ea_vds_$group]
        puts [format "eabench.test: %s nodes %.2f mV, device %.2f mV, vdsat %.2f mV" $group \
            [expr {$value * 1e3}] [expr {$device * 1e3}] [expr {[dict get $devices ea_vdsat_$group] * 1e3}]]
        lappend result $group [expr {abs($value - $device) < 1e-4}]
    }
    set result
} -result {m7 1 m8 1 m5 1 m6 1}

test eabench-5.2 {the tail and sink voltages of size::headroom match the devices' own vds within 0.1 mV} -body {
    set room [expr {3 * 8.617333e-5 * ([dict get $corner temp] + 273.15)}]
    set headroom [size::headroom $figures [dict get $targets vin]]
    set result {}
    foreach group {mt ms} {
        set value [dict get $headroom $group]
        set device [dict get $devices ea_vds_$group]
        set saturation [dict get $devices ea_vdsat_$group]
        puts [format "eabench.test: %s node %.2f mV, device %.2f mV, above vdsat %.1f mV, above 3 kT/q %.1f mV" \
            $group [expr {$value * 1e3}] [expr {$device * 1e3}] [expr {($device - $saturation) * 1e3}] \
            [expr {($device - $room) * 1e3}]]
        lappend result $group [expr {abs($value - $device) < 1e-4}]
    }
    set result
} -result {mt 1 ms 1}

# Hold PG 15 mV inside and outside each swing edge, at 0.3 V and at VIN - 0.1 V.
# One 10 uV step of the swing sweep moves PG by about 10 mV at a gain of 1000,
# so the sweep's edges are known to about that, and the margin lies just past it.
set margin 0.015
set levels [list [expr {$swing_low - $margin}] [expr {$swing_low + $margin}] \
    [expr {$swing_high - $margin}] [expr {$swing_high + $margin}] 0.3 [expr {[dict get $targets vin] - 0.1}]]
set level_run [file join $work levels]
netlist::write [file join $level_run ldo_ea.spice] [netlist::ea $counts]
set deck [netlist::write [file join $level_run bench.sp] [level_bench $counts $targets $corner $levels]]
puts "eabench.test: holding PG at [join [lmap level $levels {format %.3f $level}] {, }] V"
set held [spice::figures {*}[spice::run [list $deck]]]

test eabench-5.3 {.ac gains inside and outside each swing edge place it within 10 mV of the sweep's} -body {
    set limit [dict get $targets ea_gain]
    set low [edge_level [held_level $held 2] [held_level $held 1] $limit]
    set high [edge_level [held_level $held 3] [held_level $held 4] $limit]
    puts [format "eabench.test: swing from the sweep %.3f to %.3f V, from .ac %.3f to %.3f V" $swing_low $swing_high $low $high]
    list [expr {abs($low - $swing_low) < 0.01}] [expr {abs($high - $swing_high) < 0.01}]
} -result {1 1}

test eabench-5.4 {the gain at PG = 0.3 V and VIN - 0.1 V agrees with .ac within 5 %, with the same sense} -body {
    set sweep [file join $run swing.txt]
    set result {}
    foreach index {5 6} {
        lassign [held_level $held $index] level magnitude phase
        set ac [expr {cos($phase * acos(-1) / 180) > 0 ? $magnitude : -$magnitude}]
        set slope [eabench::gain_at_output $sweep [lindex $levels $index-1]]
        puts [format "eabench.test: PG %.4f V, sweep %.0f, .ac %.0f at %.1f degrees" $level $slope $ac $phase]
        lappend result [expr {$ac > 0 && abs($slope / $ac - 1) < 0.05}]
    }
    set result
} -result {1 1}

# Run the size step's mismatch bench, then the same draws with the servos opened
set samples [dict get $size::options samples]
set seed [dict get $size::options seed]
set mismatch_text [eabench::mismatch $counts $targets $corner [spice::models $corner 1] $samples $seed]
set mismatch_run [file join $work mismatch]
netlist::write [file join $mismatch_run ldo_ea.spice] [netlist::ea $counts]
set deck [netlist::write [file join $mismatch_run bench.sp] $mismatch_text]
puts "eabench.test: simulating $samples tt_mm samples with servos (seed $seed)"
set servo_figures [spice::figures {*}[spice::run [list $deck]]]
set servo_offsets {}
for {set index 1} {$index <= $samples} {incr index} {
    lappend servo_offsets [dict get $servo_figures ea_offset_$index]
}
set sweep_run [file join $work mismatch_sweep]
netlist::write [file join $sweep_run ldo_ea.spice] [netlist::ea $counts]
set deck [netlist::write [file join $sweep_run bench.sp] [mismatch_sweep $mismatch_text $samples 0.01 2e-5]]
puts "eabench.test: sweeping the same samples open-loop"
spice::run [list $deck]

test eabench-5.5 {every sample's servo offset equals its open-loop sweep's within 20 uV} -body {
    set swept [sweep_crossings [file join $sweep_run sweep.txt] [expr {[dict get $targets vin] / 2.0}]]
    set worst 0.0
    foreach servo $servo_offsets sweep $swept {
        set worst [expr {max($worst, abs($servo - $sweep))}]
    }
    puts [format "eabench.test: sigma from servos %.3f mV, from sweeps %.3f mV, largest difference %.2f uV" \
        [expr {[pick::sigma $servo_offsets] * 1e3}] [expr {[pick::sigma $swept] * 1e3}] [expr {$worst * 1e6}]]
    expr {[llength $swept] == $samples && $worst < 2e-5}
} -result 1

# Only VT carries mismatch in the kit, as its constant over the root of W L per instance
test eabench-5.6 {the offset sigma lies within a factor of 1.5 of the Pelgrom estimate} -body {
    set area [lmap cell {ea_nin ea_pmir ea_pup} {expr {[dict get $ea::units $cell w] * [dict get $ea::units $cell l]}}]
    set first [expr {[dict get $figures ea_gm_in] / ([dict get $figures ea_gds_in]
        + [dict get $figures ea_gds_mir] * [dict get $figures ea_gds_cas] / [dict get $figures ea_gm_cas])}]
    set hand [pelgrom_sigma [dict create avt_n [kit_avt $kit nfet_01v8_lvt] avt_p [kit_avt $kit pfet_01v8_lvt] \
        area_pair [expr {[lindex $area 0] * [dict get $counts n_in]}] \
        area_mirror [expr {[lindex $area 1] * [dict get $counts n_mir]}] \
        area_pullup [expr {[lindex $area 2] * [dict get $counts n_up]}] \
        gm_pair [dict get $figures ea_gm_in] gm_mirror [dict get $devices ea_gm_mirror] first_gain $first]]
    set sigma [pick::sigma $servo_offsets]
    puts [format "eabench.test: offset sigma %.3f mV, Pelgrom %.3f mV, ratio %.3f" \
        [expr {$sigma * 1e3}] [expr {$hand * 1e3}] [expr {$sigma / $hand}]]
    expr {$sigma / $hand > 0.67 && $sigma / $hand < 1.5}
} -result 1

file delete -force $work
cleanupTests
