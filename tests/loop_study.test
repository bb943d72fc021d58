# LDO loop study tests

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts loop_study.tcl]
set tclsh [info nameofexecutable]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] loop-study-test-[pid]]
file delete -force $work
file mkdir $work
set targets [targets::read [file join $root targets ldo.tcl]]

# Write text into the work folder and return the path
proc write_work {name text} {
    set path [file join $::work $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Return "name ok" when a figure lies within a tolerance of its hand value,
# or else the figure beside the hand value
proc near {name value hand tolerance} {
    if {abs($value - $hand) <= $tolerance} {
        return "$name ok"
    }
    return "$name [format %.6g $value], hand $hand +- $tolerance"
}

# Return each term's level and phase checked against hand values {dB deg}
proc check_terms {terms hands} {
    set result {}
    dict for {name hand} $hands {
        lassign $hand level phase
        set value [dict get $terms $name]
        lappend result [near "$name dB" [study::db $value] $level 0.1] \
            [near "$name deg" [study::degrees $value] $phase 0.1]
    }
    return $result
}

# Multiply every node voltage by a complex factor
proc rotate {nodes factor} {
    lassign $factor fr fi
    dict map {name value} $nodes {
        lassign $value re im
        list [expr {$re * $fr - $im * $fi}] [expr {$re * $fi + $im * $fr}]
    }
}

# A made-up operating point at w = 1e6 rad/s
set frequency [expr {1e6 / (2 * acos(-1))}]
set counts {n_up 2 n_skx 6 n_sink 15 n_skf 2}
set units {
    pullup   {gm 10e-6 gds 1e-6}
    extra    {gm 4e-6  gds 0.05e-6}
    class_ab {gm 2e-6  gds 0.01e-6}
    floor    {gm 2e-6  gds 0.02e-6}
}
set capacitors {cpass1 1e-12 cpass2 5e-12}
set nodes {vout {1 0} vin {0 0} o1 {-0.5 0} pg {10 0} sm {-0.1 0} nb {0.01 0} g2o {0.5 0} g1o {0 0.5}}

# Hand values of the made-up point, per volt at VOUT
#   amplifier: 2*(10u*(0 + 0.5) + 1u*(0 - 10)) = 2*(5u - 10u) = -10 uA/V
#              20*log10(1e-5) = -100.000 dB, 180 deg
#   sink:      -(6*4u + 15*2u)*(-0.1) - (6*0.05u + 15*0.01u)*10 - 2*(2u*0.01 + 0.02u*10)
#              = 5.4u - 4.5u - 0.44u = 0.46 uA/V
#              20*log10(4.6e-7) = -126.745 dB, 0 deg
#   G2:        j*1e6*5p*(0.5 - 10) = -j 47.5 uA/V
#              20*log10(4.75e-5) = -86.466 dB, -90 deg
#   G1:        j*1e6*1p*(j0.5 - 10) = -0.5u - j10u
#              20*log10(1e-6*sqrt(100.25)) = -99.989 dB, -180 + atan(10/0.5) = -92.862 deg
set hands {amplifier {-100.000 180.0} sink {-126.745 0.0} g2 {-86.466 -90.0} g1 {-99.989 -92.862}}

test loop_study-1.1 {the terms of a made-up point are the hand values within 0.1 dB} -body {
    check_terms [study::terms $frequency $nodes $units $counts $capacitors] $hands
} -result {{amplifier dB ok} {amplifier deg ok} {sink dB ok} {sink deg ok} {g2 dB ok} {g2 deg ok} {g1 dB ok} {g1 deg ok}}

test loop_study-1.2 {every node and VOUT turned by 2j give the same terms per volt at VOUT} -body {
    check_terms [study::terms $frequency [rotate $nodes {0 2}] $units $counts $capacitors] $hands
} -result {{amplifier dB ok} {amplifier deg ok} {sink dB ok} {sink deg ok} {g2 dB ok} {g2 deg ok} {g1 dB ok} {g1 deg ok}}

# Doubling the frequency doubles both capacitor terms: +6.021 dB
test loop_study-1.3 {twice the frequency raises G2 and G1 by 6.02 dB and leaves the amplifier} -body {
    set terms [study::terms [expr {2 * $frequency}] $nodes $units $counts $capacitors]
    list [near g2 [study::db [dict get $terms g2]] -80.445 0.1] [near g1 [study::db [dict get $terms g1]] -93.968 0.1] \
        [near amplifier [study::db [dict get $terms amplifier]] -100.000 0.1]
} -result {{g2 ok} {g1 ok} {amplifier ok}}

test loop_study-1.4 {a VOUT of zero fails} -body {
    study::terms $frequency [dict replace $nodes vout {0 0}] $units $counts $capacitors
} -returnCodes error -result {division by a zero complex value}

test loop_study-1.5 {a zero term has no level} -body {
    study::db {0 0}
} -returnCodes error -result {a zero value has no level in dB}

# unit figures of the operating point

test loop_study-2.1 {a unit figure the run did not print fails naming it} -body {
    study::units {gm_pullup_1 1e-5} 1
} -returnCodes error -result {the run printed no gds of the pullup unit at load 1}

test loop_study-2.2 {a nan unit figure fails} -body {
    set figures {}
    foreach name {pullup extra class_ab floor} {
        dict set figures gm_${name}_2 1e-6
        dict set figures gds_${name}_2 1e-8
    }
    dict set figures cgg_pass_2 nan
    dict set figures cgd_pass_2 -1e-16
    study::units $figures 2
} -returnCodes error -result {the cgg of the pass unit at load 2 reads 'nan'}

# node files

# Return the text of a node file: one line a frequency, each of the nine
# nodes as re and im, every vector after its own frequency column
proc node_file {rows} {
    set text ""
    foreach row $rows {
        set frequency [lindex $row 0]
        set line {}
        foreach value [lrange $row 1 end] {
            lappend line $frequency $value
        }
        append text " [join $line { }]\n"
    }
    return $text
}

# o1 sm nb g2o g1o pg vin vout vpass, each re then im
set good [node_file {
    {10 -0.5 0 -0.1 0 0.01 0 0.5 0 0 0.5 10 0 0 0 1 0 -100 0}
    {20 -0.5 0 -0.1 0 0.01 0 0.5 0 0 0.5 10 0 0 0 1 0 -100 0}
}]

test loop_study-3.1 {a node file reads as points with each node's complex value} -body {
    set points [study::read_nodes [write_work good.txt $good]]
    list [llength $points] [lindex $points 1 0] [dict get [lindex $points 0 1] g1o] [dict get [lindex $points 0 1] vpass]
} -result {2 20 {0 0.5} {-100 0}}

test loop_study-3.2 {a missing node file fails} -body {
    study::read_nodes [file join $work nothing.txt]
} -returnCodes error -match glob -result "*nothing.txt: waveform file is missing or unreadable"

test loop_study-3.3 {text in a node column fails with its line} -body {
    study::read_nodes [write_work text.txt [string map {" -0.1 " " abc "} $good]]
} -returnCodes error -match glob -result "*text.txt:1: 'abc' is not a finite number"

test loop_study-3.4 {a node line cut short fails with its line} -body {
    set lines [split [string trim $good \n] \n]
    study::read_nodes [write_work short.txt "[lindex $lines 0]\n[lrange [lindex $lines 1] 0 end-2]\n"]
} -returnCodes error -match glob -result "*short.txt:2: expected 36 columns, found 34"

test loop_study-3.5 {a VOUT of zero in a node file fails} -body {
    study::read_nodes [write_work zero.txt [node_file {{10 -0.5 0 -0.1 0 0.01 0 0.5 0 0 0.5 10 0 0 0 0 0 -100 0}
        {20 -0.5 0 -0.1 0 0.01 0 0.5 0 0 0.5 10 0 0 0 1 0 -100 0}}]]
} -returnCodes error -match glob -result "*zero.txt: VOUT is zero at 10 Hz, so no term per volt at VOUT exists"

test loop_study-3.6 {a repeated frequency in a node file fails} -body {
    study::read_nodes [write_work repeated.txt [node_file {{10 -0.5 0 -0.1 0 0.01 0 0.5 0 0 0.5 10 0 0 0 1 0 -100 0}
        {10 -0.5 0 -0.1 0 0.01 0 0.5 0 0 0.5 10 0 0 0 1 0 -100 0}}]]
} -returnCodes error -match glob -result "*repeated.txt: frequency 10 does not rise above 10"

# interpolation, table points and take-overs

# 0 dB at 10 Hz and -20 dB at 100 Hz: -10 dB at 31.62 Hz
test loop_study-4.1 {a level between two points is interpolated in log frequency} -body {
    lassign [study::at {{10 {1 0}} {100 {0.1 0}}} [expr {sqrt(1000)}]] level phase
    list [near level $level -10.0 0.01] [near phase $phase 0.0 0.01]
} -result {{level ok} {phase ok}}

# +170 and -170 deg either side of the negative real axis: 180 deg between them
test loop_study-4.2 {a phase across the 180 deg wrap is interpolated the short way} -body {
    set angle [expr {170 * acos(-1) / 180}]
    lassign [study::at [list [list 10 [list [expr {cos($angle)}] [expr {sin($angle)}]]] \
        [list 1000 [list [expr {cos($angle)}] [expr {-sin($angle)}]]]] 100] level phase
    list [near level $level 0.0 0.01] [near phase [expr {abs($phase)}] 180.0 0.01]
} -result {{level ok} {phase ok}}

test loop_study-4.3 {a frequency just past the top of the sweep fails} -body {
    study::at {{10 {1 0}} {100 {0.1 0}}} 100.01
} -returnCodes error -result {100.01 Hz lies outside the sweep, 10 to 100 Hz}

test loop_study-4.4 {the table takes 1-2-5 points from 10 Hz to 1 GHz} -body {
    set points [study::table_frequencies 10 1e9]
    list [llength $points] [lindex $points 0] [lrange $points end-2 end]
} -result {25 10.0 {200000000.0 500000000.0 1000000000.0}}

# flat is 1 uA/V; rising is 0.01 uA/V per Hz, so the two meet at 100 Hz, the
# log midpoint of the samples at 50 Hz (-6.02 dB) and 200 Hz (+6.02 dB)
set grid {10 20 50 200 500 1000}
set flat [lmap frequency $grid {list $frequency {1e-6 0}}]
set rising [lmap frequency $grid {list $frequency [list [expr {1e-8 * $frequency}] 0]}]

test loop_study-4.5 {the rising curve overtakes the flat one at 100 Hz, given in either order} -body {
    list [lmap item [study::takeovers flat $flat rising $rising 10 1000] {format "%.4g %s %s" {*}$item}] \
        [lmap item [study::takeovers rising $rising flat $flat 10 1000] {format "%.4g %s %s" {*}$item}]
} -result {{{100 rising flat}} {{100 rising flat}}}

test loop_study-4.6 {a take-over whose upper sample lies just past the span is not reported} -body {
    list [llength [study::takeovers flat $flat rising $rising 10 200]] \
        [llength [study::takeovers flat $flat rising $rising 10 199]]
} -result {1 0}

test loop_study-4.7 {the largest path hands over at 100 Hz, given in either order} -body {
    set result {}
    foreach curves [list [dict create flat $flat rising $rising] [dict create rising $rising flat $flat]] {
        lappend result [lmap item [study::leaders $curves 10 1000] {format "%.4g %s %s" {*}$item}]
    }
    set result
} -result {{{10  flat} {100 flat rising}} {{10  flat} {100 flat rising}}}

test loop_study-4.8 {curves on two grids fail} -body {
    study::takeovers flat $flat rising [lrange $rising 1 end] 10 1000
} -returnCodes error -result {the curves of flat and rising are not on one frequency grid (10 and 20 Hz)}

# deck and inputs

test loop_study-5.1 {the deck prints the unit figures and writes the nodes of each load} -body {
    set text [study::deck $targets "* models\n" 1.3 {0 1e-3} 100]
    list [regexp -all {wrdata nodes_\d\.txt} $text] [regexp -all {let tv = } $text] \
        [string match "*let gm_pullup_2 = @m.xdut.xea.xmu1.xm1.msky130_fd_pr__pfet_01v8_lvt\\\[gm\\\]*" $text] \
        [string match "*let re_o1 = real(v(xdut.o1))*" $text] \
        [expr {[string first "wrdata nodes_1.txt" $text] < [string first "alterparam probe_v=0" $text]}]
} -result {2 2 1 1 1}

test loop_study-5.2 {a sizes file without ldo counts gives the present design's counts} -body {
    set path [write_work ea_only.tcl "set sized_for {}\nset sizes {ea {n_up 1}}\n"]
    lassign [study::sizes $path $targets] sizes source
    list [dict get $sizes ea n_up] [dict get $sizes ldo n_cp2] [string match "*holds no ldo counts" $source]
} -result {2 24 1}

test loop_study-5.3 {a missing sizes file fails} -body {
    study::sizes [file join $work none.tcl] $targets
} -returnCodes error -match glob -result "*none.tcl: sizes file is missing; run make size"

test loop_study-5.4 {a garbled sizes file fails with its line} -body {
    study::sizes [write_work garbled.tcl "set sized_for {}\nset sizes \{ea\n"] $targets
} -returnCodes error -match glob -result "*garbled.tcl:*missing close-brace*"

test loop_study-5.5 {ldo counts sized for other targets fail} -body {
    set sized_for [dict replace $targets vout 1.1]
    study::sizes [write_work moved.tcl "set sized_for [list $sized_for]\nset sizes {ea {n_up 2} ldo {n_pass 18}}\n"] $targets
} -returnCodes error -match glob -result "*moved.tcl was sized for other targets (vout moved); run make size"

test loop_study-5.6 {a corner the limits file lacks fails} -body {
    study::corner [file join $root signoff ldo.limits.toml] nokit
} -returnCodes error -match glob -result "*has no corner named nokit"

test loop_study-5.7 {the script fails before any run on a missing sizes file} -body {
    set status [catch {exec $tclsh [file join $root scripts loop_study.tcl] -sizes [file join $work none.tcl] \
        -work [file join $work run] -terms [file join $work terms.txt] -plot [file join $work plot.svg]} output]
    list $status [string match "*sizes file is missing*" $output] [file exists [file join $work terms.txt]]
} -result {1 1 0}

file delete -force $work
cleanupTests
