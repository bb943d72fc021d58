# LDO loop study

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts netlist.tcl]
foreach library {spice loop opcheck ldomeasure ldosize} {
    source [file join $root lib $library.tcl]
}

namespace eval study {
    variable options {
        targets targets/ldo.tcl
        limits  signoff/ldo.limits.toml
        sizes   design/ldo/sizes.tcl
        corner  tt
        vin     1.3
        work    build/loop_study
        terms   doc/loop_study_terms.txt
        plot    doc/loop_study.svg
        points  100
    }

    # Counts of the present design, taken when the sizes file holds no ldo counts
    variable present {
        ea {n_bias 2 n_vcp 1 n_tail 5 n_sink 15 n_in 3 n_mir 2 n_cas 2 n_vcpd 1 n_up 2}
        ldo {n_nref 8 n_pbd 4 n_nbd 4 n_pbc 4 n_ncd 1 n_sdd 4 n_sdm 2 n_skd 1 n_skx 6 n_pass 18
            n_r2 38 n_r1 38 n_cr1 8 n_cp1 5 n_cp2 24 n_cg2a 3 n_chf 5 n_co1 1 n_cl 49 n_cnc 0
            n_pbo 16 n_g2t 15 n_g1i 10 n_skf 2 n_g2in 2 n_g2d 5 n_g2o 63 n_g1d 7 n_g1o 7 n_g2c 30
            n_rg2b 2 n_rg1b 9 n_rg1i 4 n_sdo 2}
    }

    # Nodes written in the voltage-injection run, and their spice names
    variable nodes {
        o1 xdut.o1 sm xdut.sm nb xdut.nb g2o xdut.g2o g1o xdut.g1o pg xdut.pg
        vin vin vout vout vpass vpass
    }

    # Units whose small-signal figures the terms need
    variable devices {
        pullup   {path xdut.xea.xmu1.xm1 model sky130_fd_pr__pfet_01v8_lvt figures {gm gds}}
        extra    {path xdut.xskx1.xm1    model sky130_fd_pr__nfet_01v8_lvt figures {gm gds}}
        class_ab {path xdut.xea.xms1.xm1 model sky130_fd_pr__nfet_01v8_lvt figures {gm gds}}
        floor    {path xdut.xskf1.xm1    model sky130_fd_pr__nfet_01v8_lvt figures {gm gds}}
        pass     {path xdut.xpass1.xm1   model sky130_fd_pr__pfet_01v8_lvt figures {cgg cgd}}
    }

    variable paths {amplifier sink g2}
    variable labels {amplifier "amplifier" sink "sink transconductance" g2 "G2 through Cpass2" loop "|T|"}
    variable colours {amplifier #1f77b4 sink #d62728 g2 #2ca02c loop #000000}

    # The amplifier and sink terms lie on one another at low frequency, so the
    # amplifier's line is drawn wider
    variable widths {amplifier 4 sink 1.5 g2 1.5 loop 1.5}

    # Table frequencies, 1-2-5 a decade, and the span of the take-overs and the plot
    variable low 10.0
    variable high 1e9
    variable check_frequency 1e4
}

# Complex arithmetic on {re im} pairs

proc study::add {args} {
    set re 0.0
    set im 0.0
    foreach value $args {
        set re [expr {$re + [lindex $value 0]}]
        set im [expr {$im + [lindex $value 1]}]
    }
    return [list $re $im]
}

proc study::sub {a b} {
    return [list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]]
}

proc study::scale {factor value} {
    return [list [expr {$factor * [lindex $value 0]}] [expr {$factor * [lindex $value 1]}]]
}

proc study::times_j {factor value} {
    return [list [expr {-$factor * [lindex $value 1]}] [expr {$factor * [lindex $value 0]}]]
}

proc study::divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0} {
        error "division by a zero complex value"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
}

proc study::magnitude {value} {
    return [expr {hypot([lindex $value 0], [lindex $value 1])}]
}

proc study::db {value} {
    set magnitude [study::magnitude $value]
    if {$magnitude == 0} {
        error "a zero value has no level in dB"
    }
    return [expr {20.0 * log10($magnitude)}]
}

proc study::degrees {value} {
    return [loop::phase [lindex $value 0] [lindex $value 1]]
}

# Return the small-signal currents into PG, per volt at VOUT, of the three
# paths and of G1. Nodes hold the complex node voltages of one frequency,
# units the gm and gds of one unit of each device, counts the ldo and ea
# counts merged, and capacitors cpass1 and cpass2 in F.
proc study::terms {frequency nodes units counts capacitors} {
    set vout [dict get $nodes vout]
    set per [dict create]
    foreach node {o1 sm nb g2o g1o pg vin} {
        dict set per $node [study::divide [dict get $nodes $node] $vout]
    }
    set omega [expr {2.0 * acos(-1) * $frequency}]

    # Take the pull-up, a pfet with its source on VIN
    set n_up [dict get $counts n_up]
    set gm [dict get $units pullup gm]
    set gds [dict get $units pullup gds]
    set amplifier [study::scale $n_up [study::add \
        [study::scale $gm [study::sub [dict get $per vin] [dict get $per o1]]] \
        [study::scale $gds [study::sub [dict get $per vin] [dict get $per pg]]]]]

    # Add the sinks on SM and the floor on NB
    set drive [expr {[dict get $counts n_skx] * [dict get $units extra gm] + [dict get $counts n_sink] * [dict get $units class_ab gm]}]
    set output [expr {[dict get $counts n_skx] * [dict get $units extra gds] + [dict get $counts n_sink] * [dict get $units class_ab gds]}]
    set n_skf [dict get $counts n_skf]
    set sink [study::scale -1.0 [study::add \
        [study::scale $drive [dict get $per sm]] \
        [study::scale $output [dict get $per pg]] \
        [study::scale [expr {$n_skf * [dict get $units floor gm]}] [dict get $per nb]] \
        [study::scale [expr {$n_skf * [dict get $units floor gds]}] [dict get $per pg]]]]

    # Couple G2 and G1 through their pass capacitors
    set g2 [study::times_j [expr {$omega * [dict get $capacitors cpass2]}] [study::sub [dict get $per g2o] [dict get $per pg]]]
    set g1 [study::times_j [expr {$omega * [dict get $capacitors cpass1]}] [study::sub [dict get $per g1o] [dict get $per pg]]]

    # Keep the gate-driven parts apart as well
    set amplifier_drive [study::scale [expr {$n_up * $gm}] [study::sub [dict get $per vin] [dict get $per o1]]]
    set sink_drive [study::scale -1.0 [study::add [study::scale $drive [dict get $per sm]] \
        [study::scale [expr {$n_skf * [dict get $units floor gm]}] [dict get $per nb]]]]
    return [dict create amplifier $amplifier sink $sink g2 $g2 g1 $g1 \
        amplifier_drive $amplifier_drive sink_drive $sink_drive]
}

# Return the unit figures of load k from the printed op figures
proc study::units {figures index} {
    variable devices
    set result [dict create]
    foreach {name spec} $devices {
        foreach figure [dict get $spec figures] {
            set key ${figure}_${name}_$index
            if {![dict exists $figures $key]} {
                error "the run printed no $figure of the $name unit at load $index"
            }
            set value [dict get $figures $key]
            if {![opcheck::finite $value]} {
                error "the $figure of the $name unit at load $index reads '$value'"
            }
            dict set result $name $figure $value
        }
    }
    return $result
}

# Read the node file of one load into {freq nodes} points, each nodes a dict of {re im}
proc study::read_nodes {path} {
    variable nodes
    set names [dict keys $nodes]
    set rows [ldomeasure::read $path [expr {2 * [llength $names]}]]
    set points {}
    set previous ""
    foreach row $rows {
        set frequency [lindex $row 0]
        if {$frequency <= 0} {
            error "$path: frequency $frequency is not positive"
        }
        if {$previous ne "" && $frequency <= $previous} {
            error "$path: frequency $frequency does not rise above $previous"
        }
        set previous $frequency
        set values [dict create]
        set column 1
        foreach name $names {
            dict set values $name [list [lindex $row $column] [lindex $row [expr {$column + 1}]]]
            incr column 2
        }
        if {[study::magnitude [dict get $values vout]] == 0} {
            error "$path: VOUT is zero at $frequency Hz, so no term per volt at VOUT exists"
        }
        lappend points [list $frequency $values]
    }
    return $points
}

# Return the value of a curve {{freq {re im}} ...} at a frequency, with dB
# and phase interpolated in log frequency between the points around it
proc study::at {curve frequency} {
    set first [lindex $curve 0 0]
    set last [lindex $curve end 0]
    if {$frequency < $first * (1 - 1e-9) || $frequency > $last * (1 + 1e-9)} {
        error "$frequency Hz lies outside the sweep, $first to $last Hz"
    }
    for {set index 1} {$index < [llength $curve]} {incr index} {
        if {[lindex $curve $index 0] >= $frequency * (1 - 1e-9) || $index == [llength $curve] - 1} {
            break
        }
    }
    lassign [lindex $curve $index-1] frequency_a value_a
    lassign [lindex $curve $index] frequency_b value_b
    set share [expr {(log10($frequency) - log10($frequency_a)) / (log10($frequency_b) - log10($frequency_a))}]
    set share [expr {min(1.0, max(0.0, $share))}]
    set level [expr {[study::db $value_a] + $share * ([study::db $value_b] - [study::db $value_a])}]
    set phase_a [study::degrees $value_a]
    set phase [loop::fold [expr {$phase_a + $share * [loop::fold [expr {[study::degrees $value_b] - $phase_a}]]}]]
    return [list $level $phase]
}

# Return the 1-2-5 frequencies from low to high
proc study::table_frequencies {low high} {
    set result {}
    for {set decade [expr {int(floor(log10($low) + 1e-9))}]} {$decade <= int(ceil(log10($high) - 1e-9))} {incr decade} {
        foreach step {1 2 5} {
            set frequency [expr {$step * 10.0 ** $decade}]
            if {$frequency >= $low * (1 - 1e-9) && $frequency <= $high * (1 + 1e-9)} {
                lappend result $frequency
            }
        }
    }
    return $result
}

# Return the take-overs between two curves within low and high: a list of
# {freq rising falling}, where the rising curve's magnitude passes the other's
proc study::takeovers {name_a curve_a name_b curve_b low high} {
    set result {}
    set previous ""
    foreach point_a $curve_a point_b $curve_b {
        lassign $point_a frequency value_a
        lassign $point_b frequency_b value_b
        if {$frequency != $frequency_b} {
            error "the curves of $name_a and $name_b are not on one frequency grid ($frequency and $frequency_b Hz)"
        }
        if {$frequency < $low * (1 - 1e-9) || $frequency > $high * (1 + 1e-9)} {
            continue
        }
        set difference [expr {[study::db $value_a] - [study::db $value_b]}]
        if {$previous ne ""} {
            lassign $previous frequency_p difference_p
            if {($difference_p >= 0) != ($difference >= 0)} {
                set share [expr {$difference_p / ($difference_p - $difference)}]
                set at [expr {10 ** (log10($frequency_p) + $share * (log10($frequency) - log10($frequency_p)))}]
                if {$difference >= 0} {
                    lappend result [list $at $name_a $name_b]
                } else {
                    lappend result [list $at $name_b $name_a]
                }
            }
        }
        set previous [list $frequency $difference]
    }
    return $result
}

# Return the hand-overs of the largest term within low and high: a list of
# {freq from to}, with the largest term at low first as {low "" name}. The
# hand-over frequency is interpolated between the two samples around it.
proc study::leaders {curves low high} {
    set names [dict keys $curves]
    set count [llength [dict get $curves [lindex $names 0]]]
    set result {}
    set leader ""
    set previous ""
    for {set index 0} {$index < $count} {incr index} {
        set frequency [lindex [dict get $curves [lindex $names 0]] $index 0]
        if {$frequency < $low * (1 - 1e-9) || $frequency > $high * (1 + 1e-9)} {
            continue
        }
        set levels [dict create]
        set best ""
        foreach name $names {
            dict set levels $name [study::db [lindex [dict get $curves $name] $index 1]]
            if {$best eq "" || [dict get $levels $name] > [dict get $levels $best]} {
                set best $name
            }
        }
        if {$leader eq ""} {
            lappend result [list $frequency "" $best]
        } elseif {$best ne $leader} {
            lassign $previous frequency_p levels_p
            set before [expr {[dict get $levels_p $leader] - [dict get $levels_p $best]}]
            set after [expr {[dict get $levels $leader] - [dict get $levels $best]}]
            set share [expr {$before / ($before - $after)}]
            set at [expr {10 ** (log10($frequency_p) + $share * (log10($frequency) - log10($frequency_p)))}]
            lappend result [list $at $leader $best]
        }
        set leader $best
        set previous [list $frequency $levels]
    }
    return $result
}

# Return the deck text: the loop deck with the unit figures printed after each
# operating point and the node voltages written in each voltage-injection run
proc study::deck {targets header vin loads points} {
    variable nodes
    variable devices
    set text [ldobench::loop $targets $header $vin $loads "" 0 $points]
    set marker "ac dec $points 1 10g\nlet tv = -v(vpass)/v(vout)\n"
    set result ""
    set index 0
    while {[set at [string first $marker $text]] >= 0} {
        incr index
        set before ""
        foreach {name spec} $devices {
            foreach figure [dict get $spec figures] {
                append before "let ${figure}_${name}_$index = @m.[dict get $spec path].m[dict get $spec model]\[$figure\]\n"
                append before "print ${figure}_${name}_$index\n"
            }
        }
        set after ""
        set vectors {}
        foreach {name node} $nodes {
            append after "let re_$name = real(v($node))\nlet im_$name = imag(v($node))\n"
            lappend vectors re_$name im_$name
        }
        append after "wrdata nodes_$index.txt [join $vectors]\n"
        append result [string range $text 0 [expr {$at - 1}]] $before $marker $after
        set text [string range $text [expr {$at + [string length $marker]}] end]
    }
    if {$index != [llength $loads]} {
        error "the loop deck holds $index voltage-injection runs for [llength $loads] loads"
    }
    return $result$text
}

# Return {sizes source}: the counts of the sizes file, or the present design's
# when the file holds no ldo counts
proc study::sizes {path targets} {
    variable present
    lassign [netlist_step::sizes $path] sized_for sizes
    if {![dict exists $sizes ldo]} {
        return [list $present "the present design's counts in scripts/loop_study.tcl, because $path holds no ldo counts"]
    }
    set moved [targets::moved $sized_for $targets]
    if {[llength $moved] > 0} {
        error "$path was sized for other targets ([join $moved {, }] moved); run make size"
    }
    return [list $sizes $path]
}

# Return the corner of a limits file by name
proc study::corner {path name} {
    foreach corner [spice::corners $path] {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "$path has no corner named $name"
}

# Return {curves units} of one load: every term, T and the node voltages
# that the PG balance needs, each as {{freq {re im}} ...}, and the unit figures
proc study::curves {folder index figures counts capacitors} {
    set units [study::units $figures $index]
    set points [study::read_nodes [file join $folder nodes_$index.txt]]
    set loop_points [loop::read [file join $folder loop_$index.txt]]
    if {[llength $loop_points] != [llength $points]} {
        error "$folder: loop_$index.txt holds [llength $loop_points] points and nodes_$index.txt [llength $points]"
    }
    set curves [dict create amplifier {} sink {} g2 {} g1 {} amplifier_drive {} sink_drive {} loop {} pg {} vpass {} vin {}]
    foreach point $points loop_point $loop_points {
        lassign $point frequency values
        lassign $loop_point frequency_t re im
        if {abs($frequency - $frequency_t) > 1e-9 * $frequency} {
            error "$folder: the loop and node files of load $index differ in frequency ($frequency_t and $frequency Hz)"
        }
        set terms [study::terms $frequency $values $units $counts $capacitors]
        dict for {name value} $terms {
            dict lappend curves $name [list $frequency $value]
        }
        dict lappend curves loop [list $frequency [list $re $im]]
        foreach node {pg vpass vin} {
            dict lappend curves $node [list $frequency [study::divide [dict get $values $node] [dict get $values vout]]]
        }
    }
    return [list $curves $units]
}

# Return the PG balance at a frequency: the sum of the four terms against the
# current into PG's remaining capacitance, first all of it taken to VSS and
# then each part to its own far node
proc study::balance {curves units counts capacitors frequency} {
    set index ""
    set distance ""
    set grid [dict get $curves amplifier]
    for {set at 0} {$at < [llength $grid]} {incr at} {
        set gap [expr {abs(log10([lindex $grid $at 0]) - log10($frequency))}]
        if {$index eq "" || $gap < $distance} {
            set index $at
            set distance $gap
        }
    }
    set sampled [lindex $grid $index 0]
    set omega [expr {2.0 * acos(-1) * $sampled}]
    set sum [study::add {*}[lmap name {amplifier sink g2 g1} {lindex [dict get $curves $name] $index 1}]]
    set pg [lindex [dict get $curves pg] $index 1]
    set vpass [lindex [dict get $curves vpass] $index 1]
    set vin [lindex [dict get $curves vin] $index 1]

    # Split the rest of PG: the allowance to VSS, the Miller MIM and the pass
    # device's gate-drain part to VPASS, and its other gate part to VIN
    set n_pass [dict get $counts n_pass]
    set allowance [dict get $ldobench::allowance PG]
    set miller [expr {$n_pass * [dict get $capacitors miller]}]
    set gate [expr {$n_pass * [dict get $units pass cgg]}]
    set gate_drain [expr {-$n_pass * [dict get $units pass cgd]}]
    set total [expr {$allowance + $miller + $gate}]
    set lumped [study::times_j [expr {$omega * $total}] $pg]
    set split [study::add \
        [study::times_j [expr {$omega * $allowance}] $pg] \
        [study::times_j [expr {$omega * ($miller + $gate_drain)}] [study::sub $pg $vpass]] \
        [study::times_j [expr {$omega * ($gate - $gate_drain)}] [study::sub $pg $vin]]]
    return [dict create frequency $sampled sum $sum lumped $lumped split $split total $total \
        allowance $allowance miller $miller gate $gate gate_drain $gate_drain]
}

# Format a frequency with an engineering prefix
proc study::hertz {frequency} {
    foreach {scale prefix} {1e9 G 1e6 M 1e3 k 1 ""} {
        if {$frequency >= $scale * 0.9995} {
            return [format "%.3g %sHz" [expr {$frequency / $scale}] $prefix]
        }
    }
    return [format "%.3g Hz" $frequency]
}

# Return one line a hand-over of the largest path
proc study::leader_lines {items} {
    variable labels
    set lines {}
    foreach item $items {
        lassign $item frequency from to
        if {$from eq ""} {
            lappend lines [format "  %-10s %s" [study::hertz $frequency] [dict get $labels $to]]
        } else {
            lappend lines [format "  %-10s %s takes over from %s" [study::hertz $frequency] [dict get $labels $to] [dict get $labels $from]]
        }
    }
    return $lines
}

# Return the lines of one load's section of the terms file
proc study::load_lines {title curves crossings} {
    variable paths
    variable labels
    variable low
    variable high
    set lines [list $title ""]

    lappend lines [format "%10s  %-15s %-15s %-15s %-15s" "" "amplifier" "sink" "G2" "loop gain T"]
    lappend lines [format "%10s  %-15s %-15s %-15s %-15s" "freq Hz" "dB A/V    deg" "dB A/V    deg" "dB A/V    deg" "dB        deg"]
    foreach frequency [study::table_frequencies $low $high] {
        set cells {}
        foreach name [concat $paths loop] {
            lassign [study::at [dict get $curves $name] $frequency] level phase
            lappend cells [format "%7.1f %7.1f" $level $phase]
        }
        lappend lines [format "%10.4g  %-15s %-15s %-15s %-15s" $frequency {*}$cells]
    }

    lappend lines "" "Take-overs between two paths, [study::hertz $low] to [study::hertz $high]:"
    set found {}
    foreach {a b} {amplifier sink amplifier g2 sink g2} {
        lappend found {*}[study::takeovers $a [dict get $curves $a] $b [dict get $curves $b] $low $high]
    }
    if {[llength $found] == 0} {
        lappend lines "  none"
    }
    foreach item [lsort -real -index 0 $found] {
        lassign $item frequency rising falling
        lappend lines [format "  %-10s %s overtakes %s" [study::hertz $frequency] [dict get $labels $rising] [dict get $labels $falling]]
    }

    lappend lines "" "Largest path:"
    set curve_set [dict create]
    foreach name $paths {
        dict set curve_set $name [dict get $curves $name]
    }
    lappend lines {*}[study::leader_lines [study::leaders $curve_set $low $high]]

    lappend lines "" "Gate-driven parts alone (gm times the gate voltage), dB A/V:"
    lappend lines [format "%10s  %-15s %-15s" "freq Hz" "amplifier" "sink"]
    foreach frequency [study::table_frequencies $low $high] {
        if {abs(log10($frequency) - round(log10($frequency))) > 1e-9} {
            continue
        }
        set cells {}
        foreach name {amplifier_drive sink_drive} {
            lassign [study::at [dict get $curves $name] $frequency] level phase
            lappend cells [format "%7.1f %7.1f" $level $phase]
        }
        lappend lines [format "%10.4g  %-15s %-15s" $frequency {*}$cells]
    }
    set drives [dict create amplifier [dict get $curves amplifier_drive] sink [dict get $curves sink_drive] g2 [dict get $curves g2]]
    lappend lines "" "Largest path, with the gate-driven parts in place of the amplifier and sink terms:"
    lappend lines {*}[study::leader_lines [study::leaders $drives $low $high]]

    lappend lines "" "Loop gain crossings over the whole sweep (lib/loop.tcl):"
    foreach crossing [dict get $crossings unity] {
        lappend lines [format "  unity gain, going %s, at %s: phase %.1f deg, margin %.1f deg" \
            [dict get $crossing direction] [study::hertz [dict get $crossing freq]] \
            [dict get $crossing phase_deg] [dict get $crossing margin_deg]]
    }
    if {[llength [dict get $crossings inversion]] == 0} {
        lappend lines [format "  no -180 deg crossing; |T| at the top of the sweep bounds the gain margin at %.1f dB" [dict get $crossings gm_db]]
    }
    foreach crossing [dict get $crossings inversion] {
        lappend lines [format "  -180 deg at %s: |T| %.1f dB, gain margin %.1f dB" \
            [study::hertz [dict get $crossing freq]] [dict get $crossing gain_db] [dict get $crossing margin_db]]
    }
    lappend lines [format "  phase margin %.1f deg, unity-gain frequency %s, gain margin %.1f dB" \
        [dict get $crossings pm_deg] [study::hertz [dict get $crossings ugf_hz]] [dict get $crossings gm_db]]
    return $lines
}

# Return the lines of the balance check
proc study::balance_lines {balance} {
    set lines {}
    set sum [study::magnitude [dict get $balance sum]]
    set lumped [study::magnitude [dict get $balance lumped]]
    set split [study::magnitude [dict get $balance split]]
    lappend lines [format "PG balance at %s, no load, per volt at VOUT:" [study::hertz [dict get $balance frequency]]]
    lappend lines [format "  |amplifier + sink + G2 + G1|            %.4g A/V (%.1f dB)" $sum [expr {20 * log10($sum)}]]
    lappend lines [format "  |j w C_PG v(pg)|, C_PG %.0f fF to VSS     %.4g A/V (%.1f dB), ratio %.3g" \
        [expr {1e15 * [dict get $balance total]}] $lumped [expr {20 * log10($lumped)}] [expr {$sum / $lumped}]]
    lappend lines [format "  the same C_PG, each part to its far node %.4g A/V (%.1f dB), ratio %.3g" \
        $split [expr {20 * log10($split)}] [expr {$sum / $split}]]
    lappend lines [format "  C_PG is the %.0f fF allowance, the pass device's Miller MIM (%.0f fF) and its gate capacitance cgg\
        (%.0f fF, of which %.1f fF to the drain). The far nodes are VSS for the allowance, VPASS for the MIM and\
        the gate-drain part, and VIN for the rest of the gate. The terms leave out the capacitances of the pull-up,\
        the sinks and the floor at PG, so the figures differ by those." \
        [expr {1e15 * [dict get $balance allowance]}] [expr {1e15 * [dict get $balance miller]}] \
        [expr {1e15 * [dict get $balance gate]}] [expr {1e15 * [dict get $balance gate_drain]}]]
    return $lines
}

# Return the SVG text of the two panels
proc study::svg {panels command} {
    variable paths
    variable labels
    variable colours
    variable widths
    variable low
    variable high

    # Find one level range for both panels, in 20 dB steps
    set levels {}
    foreach {title curves} $panels {
        foreach name [concat $paths loop] {
            foreach point [dict get $curves $name] {
                lassign $point frequency value
                if {$frequency >= $low * (1 - 1e-9) && $frequency <= $high * (1 + 1e-9)} {
                    lappend levels [study::db $value]
                }
            }
        }
    }
    set top [expr {20.0 * ceil([tcl::mathfunc::max {*}$levels] / 20.0)}]
    set bottom [expr {20.0 * floor([tcl::mathfunc::min {*}$levels] / 20.0)}]

    set width 800
    set left 70
    set right 200
    set panel_height 300
    set gap 70
    set header 40
    set plot_width [expr {$width - $left - $right}]
    set height [expr {$header + 2 * $panel_height + $gap + 50}]
    set decades [expr {log10($high) - log10($low)}]

    set text "<!-- Generated by $command; do not edit -->\n"
    append text "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"$width\" height=\"$height\" viewBox=\"0 0 $width $height\" font-family=\"sans-serif\" font-size=\"12\">\n"
    append text "<rect x=\"0\" y=\"0\" width=\"$width\" height=\"$height\" fill=\"white\"/>\n"
    set number 0
    foreach {title curves} $panels {
        set y0 [expr {$header + $number * ($panel_height + $gap)}]
        incr number
        set y1 [expr {$y0 + $panel_height}]
        append text [format "<text x=\"%d\" y=\"%d\" font-size=\"14\">%s</text>\n" $left [expr {$y0 - 10}] $title]

        # Draw the grid at decades and every 20 dB
        for {set decade [expr {int(log10($low))}]} {$decade <= int(log10($high))} {incr decade} {
            set x [expr {$left + $plot_width * ($decade - log10($low)) / $decades}]
            append text [format "<line x1=\"%.1f\" y1=\"%d\" x2=\"%.1f\" y2=\"%d\" stroke=\"#cccccc\"/>\n" $x $y0 $x $y1]
            append text [format "<text x=\"%.1f\" y=\"%d\" text-anchor=\"middle\">%s</text>\n" $x [expr {$y1 + 16}] \
                [string map {" Hz" ""} [study::hertz [expr {10.0 ** $decade}]]]]
        }
        for {set level $bottom} {$level <= $top + 1e-9} {set level [expr {$level + 20}]} {
            set y [expr {$y1 - $panel_height * ($level - $bottom) / ($top - $bottom)}]
            set stroke [expr {$level == 0 ? "#888888" : "#cccccc"}]
            append text [format "<line x1=\"%d\" y1=\"%.1f\" x2=\"%d\" y2=\"%.1f\" stroke=\"%s\"/>\n" $left $y [expr {$left + $plot_width}] $y $stroke]
            append text [format "<text x=\"%d\" y=\"%.1f\" text-anchor=\"end\">%.0f</text>\n" [expr {$left - 6}] [expr {$y + 4}] $level]
        }
        append text [format "<rect x=\"%d\" y=\"%d\" width=\"%d\" height=\"%d\" fill=\"none\" stroke=\"black\"/>\n" $left $y0 $plot_width $panel_height]
        append text [format "<text x=\"%d\" y=\"%d\" text-anchor=\"middle\">frequency (Hz)</text>\n" [expr {$left + $plot_width / 2}] [expr {$y1 + 34}]]
        append text [format "<text x=\"%d\" y=\"%d\" text-anchor=\"middle\" transform=\"rotate(-90 %d %d)\">dB (terms: A/V)</text>\n" \
            22 [expr {($y0 + $y1) / 2}] 22 [expr {($y0 + $y1) / 2}]]

        # Draw the curves
        foreach name [concat $paths loop] {
            set coordinates {}
            foreach point [dict get $curves $name] {
                lassign $point frequency value
                if {$frequency < $low * (1 - 1e-9) || $frequency > $high * (1 + 1e-9)} {
                    continue
                }
                set x [expr {$left + $plot_width * (log10($frequency) - log10($low)) / $decades}]
                set y [expr {$y1 - $panel_height * ([study::db $value] - $bottom) / ($top - $bottom)}]
                lappend coordinates [format "%.1f,%.1f" $x $y]
            }
            set dash [expr {$name eq "loop" ? " stroke-dasharray=\"6 3\"" : ""}]
            append text "<polyline fill=\"none\" stroke=\"[dict get $colours $name]\" stroke-width=\"[dict get $widths $name]\"$dash points=\"[join $coordinates]\"/>\n"
        }

        # Draw the legend
        set y [expr {$y0 + 10}]
        foreach name [concat $paths loop] {
            set x [expr {$left + $plot_width + 12}]
            set dash [expr {$name eq "loop" ? " stroke-dasharray=\"6 3\"" : ""}]
            append text [format "<line x1=\"%d\" y1=\"%d\" x2=\"%d\" y2=\"%d\" stroke=\"%s\" stroke-width=\"%s\"%s/>\n" \
                $x $y [expr {$x + 24}] $y [dict get $colours $name] [dict get $widths $name] $dash]
            append text [format "<text x=\"%d\" y=\"%d\">%s</text>\n" [expr {$x + 30}] [expr {$y + 4}] [dict get $labels $name]]
            incr y 18
        }
    }
    append text "</svg>\n"
    return $text
}

proc study::write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc study::main {arguments} {
    variable options
    if {[llength $arguments] % 2 != 0} {
        error "usage: tclsh scripts/loop_study.tcl ?-option value ...?"
    }
    foreach {option value} $arguments {
        set key [string trimleft $option -]
        if {![dict exists $options $key]} {
            error "unknown option $option"
        }
        dict set options $key $value
    }
    set command "tclsh scripts/loop_study.tcl"
    if {[llength $arguments] > 0} {
        append command " [join $arguments]"
    }

    # Read the targets, the corner and the sizes
    set targets [targets::read [dict get $options targets]]
    set corner [study::corner [dict get $options limits] [dict get $options corner]]
    set vin [dict get $options vin]
    lassign [study::sizes [dict get $options sizes] $targets] sizes source
    puts "loop_study: sizes from $source"
    set counts [dict merge [dict get $sizes ldo] [dict get $sizes ea]]
    set unit [ldosize::unit_capacitance]
    set capacitors [dict create cpass1 [expr {[dict get $counts n_cp1] * $unit}] \
        cpass2 [expr {[dict get $counts n_cp2] * $unit}] miller [ldosize::unit_capacitance ldo_pass]]
    set loads [list 0 [dict get $targets iload_max]]

    # Run the loop deck, one ngspice with one thread
    set folder [file join [dict get $options work] run]
    file delete -force $folder
    set deck [ldosize::deck $folder loop.sp $sizes \
        [study::deck $targets [ldosize::header $corner] $vin $loads [dict get $options points]]]
    puts "loop_study: running $deck at [dict get $corner name], VIN $vin V, loads [join $loads { and }] A"
    set spice::jobs 1
    lassign [spice::run [list $deck]] path output
    set figures [spice::figures $path $output]

    # Check each operating point before taking a figure from it
    set nominal [expr {1e6 * [dict get $targets iq_max]}]
    set index 0
    foreach load $loads {
        incr index
        set problems [opcheck::problems $figures $vin [expr {$nominal + 1e6 * $load}] _$index]
        if {[llength $problems] > 0} {
            error "$path: false operating point at [format %g $load] A: [join $problems {; }]"
        }
        puts [format "loop_study: load %g A: VOUT %.4f V, VIN current %.2f uA" $load \
            [dict get $figures vout_v_$index] [dict get $figures supply_ua_$index]]
    }

    # Work out the terms and crossings of each load
    set sections {}
    set panels {}
    set balance ""
    set index 0
    foreach load $loads title {"No load" "Full load"} {
        incr index
        lassign [study::curves $path $index $figures $counts $capacitors] curves units
        set crossings [loop::crossings [loop::read [file join $path loop_$index.txt]]]
        set heading [format "%s (%g A): VOUT %.4f V, PG %.4f V, SM %.4f V" $title $load \
            [dict get $figures vout_v_$index] [dict get $figures node_pg_$index] [dict get $figures node_sm_$index]]
        set unit_line "  units: "
        foreach {name label} {pullup pull-up extra "extra sink" class_ab "class-AB sink" floor floor} {
            append unit_line [format "%s gm %.4g uS gds %.4g uS, " $label \
                [expr {1e6 * [dict get $units $name gm]}] [expr {1e6 * [dict get $units $name gds]}]]
        }
        set lines [study::load_lines $heading $curves $crossings]
        set lines [linsert $lines 1 [string trimright $unit_line ", "]]
        lappend sections $lines
        lappend panels [format "%s (%s), %s, VIN %s V" $title [expr {$load == 0 ? "0 A" : "[format %g [expr {$load * 1e3}]] mA"}] \
            [dict get $corner name] $vin] $curves
        if {$load == 0} {
            set balance [study::balance $curves $units $counts $capacitors $study::check_frequency]
        }
        puts [format "loop_study: load %g A: pm %.1f deg at %s, %d -180 deg crossings" $load \
            [dict get $crossings pm_deg] [study::hertz [dict get $crossings ugf_hz]] [llength [dict get $crossings inversion]]]
    }
    if {$balance eq ""} {
        error "no no-load run, so the PG balance was not checked"
    }

    # Write the terms file and the plot
    set lines {}
    lappend lines "# Generated by $command; do not edit. Corner [dict get $corner name] of [dict get $options limits],\
        VIN $vin V, sizes from $source."
    lappend lines "# Counts: [list {*}[dict get $sizes ldo]]"
    lappend lines "# Amplifier counts: [list {*}[dict get $sizes ea]]"
    lappend lines "# Terms are small-signal currents into PG per volt at VOUT, from the voltage-injection run of\
        the probe between VPASS and VOUT and the operating point's gm and gds. T is the loop gain of both injections.\
        Table rows are interpolated in log frequency from a sweep of [dict get $options points] points a decade.\
        Kit devices at the corner's res and cap, with the sizing step's layout allowance."
    lappend lines [format "# Cpass1 %.3f pF, Cpass2 %.3f pF (nominal MIM units)" \
        [expr {1e12 * [dict get $capacitors cpass1]}] [expr {1e12 * [dict get $capacitors cpass2]}]]
    lappend lines ""
    foreach section $sections {
        lappend lines {*}$section ""
    }
    lappend lines {*}[study::balance_lines $balance]
    study::write [dict get $options terms] [join $lines \n]\n
    puts "loop_study: wrote [dict get $options terms]"

    study::write [dict get $options plot] [study::svg $panels "$command at [dict get $corner name], VIN $vin V"]
    puts "loop_study: wrote [dict get $options plot]"
}

if {[info exists argv0] && [file tail $argv0] eq "loop_study.tcl"} {
    cd $root
    if {[catch {study::main $argv} message]} {
        puts stderr "loop_study: $message"
        exit 1
    }
}
