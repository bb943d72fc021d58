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

# ramp.txt has slopes 50, 1351, 999, 999.9 and 100 V/V; the 1000 limit sits
# just above the third and fourth steps, so only the second one counts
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

# dip.txt has slopes 50, 1200, 500, 1200, 1200 and 50 V/V; the 500 V/V step
# splits the span, so each side of the dip gives its own swing
test eabench-1.13 {a dip in the gain ends the span, on either side of the operating point} -body {
    lassign [eabench::swing [file join $cases dip.txt] 1000 -1.5e-3] lowLeft highLeft
    lassign [eabench::swing [file join $cases dip.txt] 1000 1.5e-3] lowRight highRight
    lmap value [list $lowLeft $highLeft $lowRight $highRight] {format %.3f $value}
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

# Simulate the tt bench once; the tests below check its figures by other means
source [file join $root design ldo sizes.tcl]
set counts [dict get $sizes ea]
set targets [targets::read [file join $root targets ldo.tcl]]
set corner [lindex [spice::corners [file join $root signoff ldo.limits.toml]] 0]
set run [file join $work tt]
netlist::write [file join $run ldo_ea.spice] [netlist::ea $counts]
set deck [netlist::write [file join $run bench.sp] \
    [eabench::open_loop $counts $targets $corner [spice::models $corner]]]
puts "eabench.test: simulating the open-loop bench at tt"
lassign [spice::run [list $deck]] folder output
set figures [spice::figures $folder $output]
lassign [eabench::swing [file join $run swing.txt] 1000 [dict get $figures ea_offset_v]] - - - gain

# Return the input of a sweep where its output passes a level
proc input-at {path level} {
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
    expr {$gain > 1000 && $gain / $hand > 0.77 && $gain / $hand < 1.3}
} -result 1

test eabench-3.2 {the stage currents add up to the VIN current within 3 %} -body {
    set sum [expr {[dict get $figures ea_i1_a] + [dict get $figures ea_ivcp_a] + [dict get $figures ea_i2_a]}]
    puts [format "eabench.test: stages %.1f nA, VIN %.1f nA" [expr {$sum * 1e9}] [expr {[dict get $figures ea_ivin_a] * 1e9}]]
    expr {abs($sum / [dict get $figures ea_ivin_a] - 1) < 0.03}
} -result 1

test eabench-3.3 {the servo's offset equals the open-loop sweep's within 20 uV} -body {
    set level [expr {[dict get $targets vin] / 2.0}]
    set swept [input-at [file join $run swing.txt] $level]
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

# Fit a quadratic drift plus a sine and cosine of one frequency; return the amplitude
proc sine-amplitude {path frequency} {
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
    set ratio [expr {[sine-amplitude [file join $sine sine.txt] $frequency] / 1e-3}]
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
    format %.5f [sine-amplitude $path 1e6]
} -result 0.00200

file delete -force $work
cleanupTests
