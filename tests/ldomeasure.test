# LDO waveform measurement tests

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib ldomeasure.tcl]
set cases [file join $root tests cases ldomeasure]

# Return the rows of a case file
proc case {name vectors} {
    return [ldomeasure::read [file join $::cases $name] $vectors]
}

# Format each value of a list
proc rounded {values {format %.4f}} {
    lmap value $values {format $format $value}
}

# reading wrdata files

test ldomeasure-1.1 {each row holds the time once and every vector's value} -body {
    case three_vectors.txt 3
} -result {{0.00000000e+00 1.20000000e+00 1.00000000e-07 1.00000000e+00} {1.00000000e-06 1.19000000e+00 2.00000000e-07 9.90000000e-01} {1.00000000e-06 1.18000000e+00 3.00000000e-07 9.80000000e-01} {2.00000000e-06 1.21000000e+00 4.00000000e-07 9.70000000e-01}}

test ldomeasure-1.2 {a file read with the wrong vector count fails at its first line} -body {
    case three_vectors.txt 2
} -returnCodes error -match glob -result "*three_vectors.txt:1: expected 4 columns, found 6"

test ldomeasure-1.3 {a short row fails with its line} -body {
    case short_row.txt 2
} -returnCodes error -match glob -result "*short_row.txt:2: expected 4 columns, found 3"

test ldomeasure-1.4 {a value that is no number fails with its line} -body {
    case text_value.txt 1
} -returnCodes error -match glob -result "*text_value.txt:2: '1.19e+00v' is not a finite number"

test ldomeasure-1.5 {a nan fails with its line} -body {
    case nan_value.txt 1
} -returnCodes error -match glob -result "*nan_value.txt:2: 'nan' is not a finite number"

test ldomeasure-1.6 {an inf fails with its line} -body {
    case inf_value.txt 1
} -returnCodes error -match glob -result "*inf_value.txt:2: 'inf' is not a*number"

test ldomeasure-1.7 {a falling time fails with its line} -body {
    case falling_time.txt 1
} -returnCodes error -match glob -result "*falling_time.txt:3: time falls from 2.00000000e-06 to 1.00000000e-06"

test ldomeasure-1.8 {a file of one point, an empty file and a missing file fail} -body {
    list [catch {case one_point.txt 1} one] $one [catch {case empty.txt 1} empty] $empty \
        [catch {case nothing.txt 1} missing] $missing
} -match glob -result {1 {*one_point.txt: waveform file holds fewer than two points} 1 {*empty.txt: waveform file holds fewer than two points} 1 {*nothing.txt: waveform file is missing or unreadable}}

test ldomeasure-1.9 {two time columns that differ fail with the line} -body {
    case scale_differs.txt 2
} -returnCodes error -match glob -result "*scale_differs.txt:2: *"

# undershoot and overshoot, step at 2 us and release at 10 us
#
# VOUT sits at 1.200 V before the step. The deepest point under load is
# 1.130 V and the highest after the release 1.260 V, so the undershoot is
# 70 mV and the overshoot 60 mV whichever comes first.

test ldomeasure-2.1 {the deepest dip and the highest peak come first} -body {
    rounded [ldomeasure::step {{0 1.200} {1e-6 1.200} {2e-6 1.200} {3e-6 1.130} {5e-6 1.150} {8e-6 1.180}
        {10e-6 1.190} {11e-6 1.260} {12e-6 1.230} {16e-6 1.200}} 2e-6 10e-6]
} -result {0.0700 0.0600}

test ldomeasure-2.2 {the deepest dip and the highest peak come last} -body {
    rounded [ldomeasure::step {{0 1.200} {2e-6 1.200} {3e-6 1.150} {5e-6 1.170} {9e-6 1.130} {10e-6 1.140}
        {11e-6 1.220} {14e-6 1.260} {16e-6 1.200}} 2e-6 10e-6]
} -result {0.0700 0.0600}

# 1.19 V at 2 us is the value before the step, and 1.10 V at 10 us lies under
# load: undershoot 1.19 - 1.10 = 90 mV, overshoot 1.25 - 1.19 = 60 mV
test ldomeasure-2.3 {a point at the step counts before it, a point at the release counts under load} -body {
    rounded [ldomeasure::step {{0 1.200} {2e-6 1.190} {10e-6 1.100} {12e-6 1.250}} 2e-6 10e-6]
} -result {0.0900 0.0600}

test ldomeasure-2.4 {a waveform that ends before the release fails} -body {
    ldomeasure::step {{0 1.2} {2e-6 1.2} {5e-6 1.1} {10e-6 1.15}} 2e-6 10e-6
} -returnCodes error -result "the waveform does not cover the step at 2e-6 s and the release at 10e-6 s"

test ldomeasure-2.5 {a waveform that starts after the step, or has no point under load, fails} -body {
    list [catch {ldomeasure::step {{3e-6 1.1} {11e-6 1.25}} 2e-6 10e-6}] \
        [catch {ldomeasure::step {{0 1.2} {2e-6 1.2} {11e-6 1.25}} 2e-6 10e-6}]
} -result {1 1}

# sink current 50 ns after VOUT first falls 50 mV below its value before the step
#
# Before the step VOUT is 1.200 V, so the droop is reached at or below 1.150 V:
# first at 3.00 us (1.149 V), and the first point 50 ns on is at 3.06 us.

test ldomeasure-3.1 {the sink column is read at the first point 50 ns after the droop} -body {
    ldomeasure::after_droop {{0 1.200 1e-7} {2e-6 1.200 1e-7} {2.5e-6 1.170 2e-7} {3e-6 1.149 3e-7}
        {3.04e-6 1.140 4e-7} {3.06e-6 1.130 5e-6} {3.5e-6 1.120 6e-6}} 2e-6 0.05 50e-9
} -result 5e-6

test ldomeasure-3.2 {the first droop counts, not a later one} -body {
    ldomeasure::after_droop {{0 1.200 1e-7} {2e-6 1.200 1e-7} {3e-6 1.140 2e-7} {3.1e-6 1.190 3e-7}
        {4e-6 1.120 4e-7} {4.1e-6 1.110 5e-7}} 2e-6 0.05 50e-9
} -result 3e-7

test ldomeasure-3.3 {a dip just short of 50 mV fails, just past it counts} -body {
    set short {{0 1.200 1e-7} {2e-6 1.200 1e-7} {3e-6 1.1501 2e-7} {4e-6 1.1501 3e-7}}
    set past {{0 1.200 1e-7} {2e-6 1.200 1e-7} {3e-6 1.1499 2e-7} {4e-6 1.1499 3e-7}}
    list [catch {ldomeasure::after_droop $short 2e-6 0.05 50e-9} message] $message \
        [ldomeasure::after_droop $past 2e-6 0.05 50e-9]
} -result {1 {VOUT never fell 50 mV below its value before the step, or the run ends within 5e-08 s of it} 3e-7}

test ldomeasure-3.4 {a run that ends within the delay after the droop fails} -body {
    ldomeasure::after_droop {{0 1.200 1e-7} {2e-6 1.200 1e-7} {3e-6 1.100 2e-7} {3.02e-6 1.090 3e-7}} 2e-6 0.05 50e-9
} -returnCodes error -result {VOUT never fell 50 mV below its value before the step, or the run ends within 5e-08 s of it}

test ldomeasure-3.5 {a waveform that starts after the step fails} -body {
    ldomeasure::after_droop {{3e-6 1.100 2e-7} {4e-6 1.090 3e-7}} 2e-6 0.05 50e-9
} -returnCodes error -result {the waveform starts after the step at 2e-6 s}

test ldomeasure-3.6 {rows without a sink column fail} -body {
    ldomeasure::after_droop {{0 1.200} {2e-6 1.200} {3e-6 1.100} {3.1e-6 1.090}} 2e-6 0.05 50e-9
} -returnCodes error -match glob -result *

# settling into 2 % of 1.2 V, a band of 24 mV, from the end of a 10 us ramp
#
# settle.1: outside until 10 us and back at 12 us, out again at 20 us (1.230 V)
# and back at 25 us (1.210 V), so the last return is 25 - 10 = 15 us.

test ldomeasure-4.1 {the time is the first point back inside after the last point outside} -body {
    format %.4g [ldomeasure::settle {{0 0} {5e-6 0.6} {10e-6 1.1} {12e-6 1.19} {20e-6 1.23} {25e-6 1.21}
        {100e-6 1.2}} 1.2 0.02 10e-6]
} -result 1.5e-05

# A large excursion at 20 us and a small one at 40 us (back at 45 us), in
# both orders: the last one sets 45 - 10 = 35 us
test ldomeasure-4.2 {the last excursion counts whether it is the larger or the smaller} -body {
    list [format %.4g [ldomeasure::settle {{0 0} {10e-6 1.1} {15e-6 1.2} {20e-6 1.4} {30e-6 1.2} {40e-6 1.225}
        {45e-6 1.2} {100e-6 1.2}} 1.2 0.02 10e-6]] \
        [format %.4g [ldomeasure::settle {{0 0} {10e-6 1.1} {15e-6 1.2} {20e-6 1.225} {30e-6 1.2} {40e-6 1.4}
        {45e-6 1.2} {100e-6 1.2}} 1.2 0.02 10e-6]]
} -result {3.5e-05 3.5e-05}

test ldomeasure-4.3 {a point just outside the band counts as leaving it, on either side} -body {
    list [format %.4g [ldomeasure::settle {{0 1.2} {20e-6 1.2241} {30e-6 1.2} {50e-6 1.2}} 1.2 0.02 10e-6]] \
        [format %.4g [ldomeasure::settle {{0 1.2} {20e-6 1.1759} {30e-6 1.2} {50e-6 1.2}} 1.2 0.02 10e-6]] \
        [format %.4g [ldomeasure::settle {{0 1.2} {20e-6 1.2239} {30e-6 1.1761} {50e-6 1.2}} 1.2 0.02 10e-6]]
} -result {2e-05 2e-05 0}

test ldomeasure-4.4 {an output that is back inside by the start gives 0} -body {
    ldomeasure::settle {{0 0} {8e-6 1.19} {10e-6 1.2} {50e-6 1.2}} 1.2 0.02 10e-6
} -result 0.0

test ldomeasure-4.5 {a run whose last point lies outside the band fails} -body {
    ldomeasure::settle {{0 0} {10e-6 1.1} {20e-6 1.2} {100e-6 1.225}} 1.2 0.02 10e-6
} -returnCodes error -result {the run ends at 1.225 V, outside the band of 0.024 V around 1.2 V}

test ldomeasure-4.6 {a run that never comes into the band fails} -body {
    ldomeasure::settle {{0 0} {50e-6 0.6} {100e-6 0.9}} 1.2 0.02 10e-6
} -returnCodes error -result {the run ends at 0.9 V, outside the band of 0.024 V around 1.2 V}

cleanupTests
