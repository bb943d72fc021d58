# LDO first sizes from the targets and the gm/ID tables

source [file join [file dirname [info script]] ldo.tcl]

namespace eval ldosize {
    # Fixed parts of the bias tree: IBIAS-side units, the pfet diode and its
    # output, the local bias diode, the cascode-gate branch and the sink drive
    variable fixed {n_nref 8 n_pbd 4 n_nbd 4 n_pbc 4 n_ncd 1 n_sdd 4 n_sdm 2 n_skd 1 n_skx 6}

    # The sink drive's offset stays at this share of its mirrored branch or less
    variable offset_share 0.6

    # gm/ID in 1/V at tt: the G2 pair and the cascode near weak inversion, and
    # the G-stage loads in moderate inversion, so that their mirrors match
    variable pair_gm_id 22
    variable cascode_gm_id 20
    variable load_gm_id 18

    # Pass-device drain-source voltage at full load, in V
    variable pass_vds 0.1

    # G1 input bias resistance, in ohm
    variable g1_bias_resistance 100e3

    # The pull-up keeps this share of its highest gm/ID at 0.1 V across it
    variable pullup_share 0.5
}

# Return the resistance of one res_xhigh_po unit at nominal sheet resistance
proc ldosize::unit_resistance {} {
    set spec [dict get $ldo::units ldo_res]
    set w [dict get $spec w]
    set l [dict get $spec l]

    # body at 2 kohm per square, and two heads, as the kit model gives them
    set body [expr {2000.0 * ($l - 0.0592) / ($w - 0.056)}]
    set head [expr {188.2 / ($w - 0.056 + 1.41)}]
    return [expr {$body + 2 * $head}]
}

# Return the capacitance of one MIM unit at nominal, in F
proc ldosize::unit_capacitance {{cell ldo_mim}} {
    set spec [dict get $ldo::units $cell]
    if {[dict exists $spec cap_w]} {
        set w [dict get $spec cap_w]
        set l [dict get $spec cap_l]
    } else {
        set w [dict get $spec w]
        set l [dict get $spec l]
    }
    return [expr {2e-15 * ($w + 0.15) * ($l + 0.15)}]
}

# Return the units of one cell that carry a current at a given gm/ID, from the table
proc ldosize::units_at {cell corner current gm_id {drain 0.3}} {
    set spec [dict get $ldo::units $cell]
    set device [string map {sky130_fd_pr__ {}} [dict get $spec device]]
    set width [dict get $spec w]
    set point [gmid::lookup $device $corner $width [dict get $spec l] $drain gm_id $gm_id]
    set total [expr {$current / [dict get $point id_w]}]
    return [expr {max(1, int(ceil($total / $width - 1e-9)))}]
}

# Return the pass fingers that carry the full load with the gate at the
# target's level at the slow corner
proc ldosize::pass_fingers {targets corner} {
    variable pass_vds
    set spec [dict get $ldo::units ldo_pass]
    set vsg [expr {[dict get $targets vin] - [dict get $targets pg_min]}]
    set point [gmid::lookup pfet_01v8_lvt $corner [dict get $spec w] [dict get $spec l] $pass_vds vgs $vsg]
    set width [expr {[dict get $targets iload_max] / [dict get $point id_w]}]
    return [expr {int(ceil($width / [dict get $spec w] - 1e-9))}]
}

# Return the first counts of the LDO around the amplifier, and print how they came
proc ldosize::first {targets ea_counts corners} {
    variable fixed
    variable offset_share
    variable pair_gm_id
    variable cascode_gm_id
    variable load_gm_id
    variable g1_bias_resistance
    set counts $fixed
    set typical [dict get [size::typical $corners] process]
    set slow ""
    foreach corner $corners {
        if {[dict get $corner process] eq "ss"} {
            set slow ss
        }
    }
    if {$slow eq ""} {
        error "corners hold no ss-process corner for the pass-device rule"
    }
    set resistance [ldosize::unit_resistance]
    set capacitance [ldosize::unit_capacitance]

    # pass device
    dict set counts n_pass [ldosize::pass_fingers $targets $slow]

    # divider and its lead
    set current [dict get $targets divider_i]
    dict set counts n_r2 [expr {int(round([dict get $targets vref] / $current / $resistance))}]
    dict set counts n_r1 [expr {int(round(([dict get $targets vout] - [dict get $targets vref]) / $current / $resistance))}]

    # capacitors
    foreach {key target} {n_cr1 cbypass n_cp1 cpass1 n_cp2 cpass2 n_cg2a cg2a n_chf chf n_co1 co1 n_cl cl} {
        dict set counts $key [expr {max(1, int(round([dict get $targets $target] / $capacitance)))}]
    }
    dict set counts n_cnc 0

    # local bias node from IBIAS: units of the amplifier's bias diode, 1:4 to the node
    set ibias_unit [expr {[dict get $targets ibias] / [dict get $ea_counts n_bias]}]
    set first [expr {[dict get $counts n_nref] * $ibias_unit}]
    dict set counts n_pbo [expr {int(round([dict get $targets bias_local] / $first * [dict get $counts n_pbd]))}]
    set local [expr {$first * [dict get $counts n_pbo] / [dict get $counts n_pbd]}]
    set unit [expr {$local / [dict get $counts n_nbd]}]

    # G-stage currents from the local bias node
    dict set counts n_g2t [expr {max(1, int(round([dict get $targets g2_tail] / $unit)))}]
    dict set counts n_g1i [expr {max(1, int(round([dict get $targets g1_i] / $unit)))}]
    dict set counts n_skf [expr {max(1, int(round([dict get $targets sink_floor] / $unit)))}]
    set tail [expr {[dict get $counts n_g2t] * $unit}]

    # G2 pair near weak inversion
    dict set counts n_g2in [ldosize::units_at ldo_nin $typical [expr {$tail / 2}] $pair_gm_id]

    # G-stage loads and their mirrors
    dict set counts n_g2d [ldosize::units_at ldo_pload $typical [expr {$tail / 2}] $load_gm_id]
    dict set counts n_g2o [expr {int(round([dict get $counts n_g2d] * [dict get $targets g2_out] / ($tail / 2)))}]
    set g1 [expr {[dict get $counts n_g1i] * $unit}]
    dict set counts n_g1d [ldosize::units_at ldo_pload $typical $g1 $load_gm_id]
    dict set counts n_g1o [dict get $counts n_g1d]

    # G2 output cascode near weak inversion
    set out [expr {$tail / 2 * [dict get $counts n_g2o] / [dict get $counts n_g2d]}]
    dict set counts n_g2c [ldosize::units_at ldo_pcas $typical $out $cascode_gm_id]

    # output loads at their levels, and G1's input bias
    dict set counts n_rg2b [expr {max(1, int(round([dict get $targets g2_level] / $out / $resistance)))}]
    dict set counts n_rg1b [expr {max(1, int(round([dict get $targets g1_level] / $g1 / $resistance)))}]
    dict set counts n_rg1i [expr {max(1, int(round($g1_bias_resistance / $resistance)))}]

    # sink drive: the offset takes at most its share of the mirrored branch
    set branch [expr {$tail / 2 * [dict get $counts n_sdm] / [dict get $counts n_sdd]}]
    dict set counts n_sdo [expr {max(1, int(floor($offset_share * $branch / $unit)))}]

    puts [format "size: ldo: %d pass fingers, local bias %.0f nA, G2 tail %.2f uA, G2 output %.2f uA, G1 %.2f uA" \
        [dict get $counts n_pass] [expr {$local * 1e9}] [expr {$tail * 1e6}] [expr {$out * 1e6}] [expr {$g1 * 1e6}]]
    puts [format "size: ldo: resistor unit %.1f kohm, MIM unit %.0f fF, sink offset %.0f %% of its branch" \
        [expr {$resistance / 1e3}] [expr {$capacitance * 1e15}] \
        [expr {100.0 * [dict get $counts n_sdo] * $unit / $branch}]]
    return $counts
}

namespace eval ldosize {
    # Loads of the pm row, in A, and the supplies that the loop is sized over
    variable loads {0 1e-6 1e-5 1e-4 3e-4 1e-3}
    variable supplies {1.3 1.4 1.5}

    # Output levels of the start-up region, by VREF scaled from the target
    variable low_outputs {0.9 1.05}

    # Step timing in s: the load rises at start and falls at release
    variable step_start 2e-6
    variable step_release 10e-6

    # Start-up: ramp and run length in s, and the settling band
    variable ramp 10e-6
    variable startup_stop 100e-6
    variable band 0.02

    # Mismatch loads, in A
    variable mismatch_loads {0 1e-5 1e-4}
}

# Return the model and cell lines of a deck
proc ldosize::header {corner {mismatch 0} {seed ""}} {
    set text [spice::models $corner $mismatch 1]
    if {$seed ne ""} {
        append text ".option seed=$seed\n"
    }
    append text ".include cells.spice\n"
    return $text
}

# Write the cells and one deck into a run folder, and return the deck's path
proc ldosize::deck {folder name sizes text} {
    file mkdir $folder
    netlist::write [file join $folder cells.spice] \
        "[netlist::ea [dict get $sizes ea]][ldo::netlist [dict get $sizes ldo]]"
    return [netlist::write [file join $folder $name] [ldobench::with_counts $text $sizes]]
}

# Return the loop margins of load k in a run folder
proc ldosize::margins {folder index} {
    set result [loop::crossings [loop::read [file join $folder loop_$index.txt]]]
    return [dict create pm [dict get $result pm_deg] gm [dict get $result gm_db] \
        ugf [dict get $result ugf_hz] crossings [llength [dict get $result inversion]]]
}

# Return the name of a run folder
proc ldosize::run_name {kind corner vin {extra ""}} {
    return [string trimright "${kind}_[dict get $corner name]_[format %.2f $vin]_$extra" _]
}

# Simulate the nominal corners and return the figures by run
proc ldosize::simulate {folder sizes targets corners} {
    variable loads
    variable supplies
    variable low_outputs
    variable step_start
    variable step_release
    variable ramp
    variable startup_stop
    file delete -force $folder

    # op and loop over the corners and supplies, the step at each supply
    set decks {}
    set full [dict get $targets iload_max]
    foreach corner $corners {
        foreach vin $supplies {
            set header [ldosize::header $corner]
            lappend decks [ldosize::deck [file join $folder [ldosize::run_name op $corner $vin]] op.sp $sizes \
                [ldobench::op $targets $header $vin [list 0 $full]]]
            lappend decks [ldosize::deck [file join $folder [ldosize::run_name loop $corner $vin]] loop.sp $sizes \
                [ldobench::loop $targets $header $vin $loads]]
            lappend decks [ldosize::deck [file join $folder [ldosize::run_name step $corner $vin]] step.sp $sizes \
                [ldobench::step $targets $header $vin $step_start [expr {$step_release - $step_start}]]]
        }

        # loop with VOUT held low, as start-up passes through
        set vin [dict get $targets vin]
        foreach level $low_outputs {
            set vref [format %.4g [expr {[dict get $targets vref] * $level / [dict get $targets vout]}]]
            lappend decks [ldosize::deck [file join $folder [ldosize::run_name low $corner $vin $level]] loop.sp $sizes \
                [ldobench::loop $targets [ldosize::header $corner] $vin [list 0 $full] $vref]]
        }

        # start-up at no load and into a resistor that draws the full load
        foreach {name resistance} [list none "" full [format %.4g [expr {[dict get $targets vout] / $full}]]] {
            lappend decks [ldosize::deck [file join $folder [ldosize::run_name startup $corner $vin $name]] startup.sp $sizes \
                [ldobench::startup $targets [ldosize::header $corner] $vin $resistance $ramp $startup_stop]]
        }
    }

    set results [dict create]
    foreach {run output} [spice::run $decks] {
        dict set results [file tail $run] [spice::figures $run $output]
    }
    return $results
}

# Check the operating points of a loop run, solve a failed one again with every
# source ramped up from zero, and return the run's figures or fail
proc ldosize::checked {folder run figures sizes targets corner vin loads} {
    set nominal [expr {1e6 * [dict get $targets iq_max]}]
    set failed {}
    set index 0
    foreach load $loads {
        incr index
        set problems [opcheck::problems $figures $vin [expr {$nominal + 1e6 * $load}] _$index]
        if {[llength $problems] > 0} {
            lappend failed $index $load $problems
        }
    }
    if {[llength $failed] == 0} {
        return $figures
    }

    # solve again with every source ramped up from zero, one run per failed load
    puts "size: $run: false operating point ([lindex $failed 2 0]); solving again from a slow ramp"
    foreach {index load problems} $failed {
        set again [file join $folder ${run}_again$index]
        set text [ldobench::loop $targets [ldosize::header $corner] $vin [list $load] "" 1]
        set deck [ldosize::deck $again loop.sp $sizes $text]
        lassign [spice::run [list $deck]] path output
        set redone [spice::figures $path $output]
        set problems [opcheck::problems $redone $vin [expr {$nominal + 1e6 * $load}] _1]
        if {[llength $problems] > 0} {
            error "$path: the operating point at [format %g $load] A is still false after a slow ramp ([join $problems {; }]), so the run is void"
        }
        file copy -force [file join $path loop_1.txt] [file join $folder $run loop_$index.txt]
        dict for {name value} $redone {
            if {[regsub {_1$} $name _$index name]} {
                dict set figures $name $value
            }
        }
    }
    return $figures
}

# Read the min and max of each [[spec]] row of a limits file
proc ldosize::limits {path} {
    if {![file readable $path]} {
        error "$path: limits file is missing or unreadable"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set rows [dict create]
    set inside 0
    set name ""
    set number 0
    foreach line $lines {
        incr number
        set text [string trim [regsub {#.*$} $line ""]]
        if {[string match {\[*} $text]} {
            set inside [expr {$text eq {[[spec]]}}]
            set name ""
            continue
        }
        if {!$inside || $text eq ""} {
            continue
        }
        if {[regexp {^name\s*=\s*"([^"]+)"$} $text -> name]} {
            dict set rows $name {}
        } elseif {[regexp {^(min|max)\s*=\s*(\S+)$} $text -> bound value]} {
            if {$name eq "" || ![string is double -strict $value]} {
                error "$path:$number: cannot read '$text'"
            }
            dict set rows $name $bound $value
        }
    }
    foreach {row bound} {vout min vout max iq max pm min gain_margin min undershoot max startup max} {
        if {![dict exists $rows $row $bound]} {
            error "$path: the $row row has no $bound"
        }
    }
    return $rows
}

# Judge the nominal runs: return {table misses} where each miss is {kind figure text}
proc ldosize::judge {folder results sizes targets corners limits} {
    variable loads
    variable supplies
    variable low_outputs
    variable step_start
    variable step_release
    variable ramp
    variable band
    set misses {}
    set table {}
    set pm_min [dict get $limits pm min]
    set gm_min [dict get $limits gain_margin min]
    set full [dict get $targets iload_max]

    # G-stage currents at tt, for the 0.5 to 2 check
    set groups {g1i g1o g2t g2o nbd}
    set typical [dict get [size::typical $corners] name]
    set vin [dict get $targets vin]

    foreach corner $corners {
        set name [dict get $corner name]
        foreach vin $supplies {
            set op [dict get $results [ldosize::run_name op $corner $vin]]
            set run [ldosize::run_name loop $corner $vin]
            set figures [ldosize::checked $folder $run [dict get $results $run] $sizes $targets $corner $vin $loads]
            foreach {suffix load} [list _1 0 _2 $full] {
                foreach problem [opcheck::problems $op $vin [expr {1e6 * ([dict get $targets iq_max] + $load)}] $suffix] {
                    error "$folder/[ldosize::run_name op $corner $vin]: false operating point at [format %g $load] A: $problem"
                }
            }

            # margins at every load
            set worst ""
            set index 0
            foreach load $loads {
                incr index
                set margins [ldosize::margins [file join $folder $run] $index]
                if {$worst eq "" || [dict get $margins pm] < [dict get $worst pm]} {
                    set worst [dict merge $margins [dict create load $load]]
                }
                if {[dict get $margins pm] < $pm_min} {
                    lappend misses [list pm [dict get $margins pm] [format "pm %.1f deg at %s, %.1f V, %g A" \
                        [dict get $margins pm] $name $vin $load]]
                }
                if {[dict get $margins gm] < $gm_min} {
                    lappend misses [list gain_margin [dict get $margins gm] [format "gain margin %.1f dB at %s, %.1f V, %g A" \
                        [dict get $margins gm] $name $vin $load]]
                }
                dict set worst least_gm [expr {[dict exists $worst least_gm] ? min([dict get $worst least_gm], [dict get $margins gm]) : [dict get $margins gm]}]
            }

            # output at no load and full load, quiescent current, load regulation
            set vout0 [dict get $op vout_v_1]
            set vout1 [dict get $op vout_v_2]
            set iq [dict get $op supply_ua_1]
            foreach value [list $vout0 $vout1] {
                if {$value < [dict get $limits vout min] || $value > [dict get $limits vout max]} {
                    lappend misses [list vout $value [format "VOUT %.4f V at %s, %.1f V" $value $name $vin]]
                }
            }

            # step
            set rows [ldomeasure::read [file join $folder [ldosize::run_name step $corner $vin] step.txt] 3]
            lassign [ldomeasure::step $rows $step_start $step_release] under over
            set sink [ldomeasure::after_droop $rows $step_start 0.05 50e-9]
            if {1e3 * $under > [dict get $limits undershoot max]} {
                lappend misses [list undershoot [expr {1e3 * $under}] [format "undershoot %.1f mV at %s, %.1f V" \
                    [expr {1e3 * $under}] $name $vin]]
            }

            # gate-node budget and pass-gate headroom at full load
            set pg [dict get $op node_pg_2]
            lappend table [dict create corner $name vin $vin worst_pm [dict get $worst pm] worst_load [dict get $worst load] \
                least_gm [dict get $worst least_gm] vout0 $vout0 vout1 $vout1 iq $iq \
                load_reg [expr {1e3 * ($vout0 - $vout1) / ($full * 1e3)}] \
                undershoot [expr {1e3 * $under}] overshoot [expr {1e3 * $over}] sink_ua [expr {1e6 * $sink}] pg_full $pg \
                currents [ldosize::stage_currents $figures $sizes]]
        }
    }

    # G-stage currents against tt at the target VIN
    set vin [dict get $targets vin]
    set base ""
    foreach row $table {
        if {[dict get $row corner] eq $typical && [dict get $row vin] == $vin} {
            set base [dict get $row currents]
        }
    }
    foreach row $table {
        if {[dict get $row vin] != $vin} {
            continue
        }
        dict for {group value} [dict get $row currents] {
            set ratio [expr {$value / [dict get $base $group]}]
            if {$ratio < 0.5 || $ratio > 2.0} {
                lappend misses [list current $ratio [format "%s current %.3g uA at %s is %.2f times tt" \
                    $group $value [dict get $row corner] $ratio]]
            }
        }
    }

    # quiescent current at ff
    foreach row $table {
        if {[dict get $row corner] eq "ff" && [dict get $row vin] == $vin
                && [dict get $row iq] > 1e6 * [dict get $targets iq_ff_max]} {
            lappend misses [list iq_ff [dict get $row iq] [format "quiescent current %.2f uA at ff, above %.0f uA" \
                [dict get $row iq] [expr {1e6 * [dict get $targets iq_ff_max]}]]]
        }
    }

    # loop with VOUT held low, and start-up
    set extra {}
    foreach corner $corners {
        set name [dict get $corner name]
        foreach level $low_outputs {
            set run [ldosize::run_name low $corner $vin $level]
            set index 0
            foreach load [list 0 $full] {
                incr index
                set margins [ldosize::margins [file join $folder $run] $index]
                lappend extra [dict create kind low corner $name level $level load $load \
                    pm [dict get $margins pm] gm [dict get $margins gm]]
                if {[dict get $margins pm] < $pm_min} {
                    lappend misses [list low_pm [dict get $margins pm] [format "pm %.1f deg at %s with VOUT held at %.2f V, %g A" \
                        [dict get $margins pm] $name $level $load]]
                }
            }
        }
        set op [dict get $results [ldosize::run_name op $corner $vin]]
        foreach {case suffix} {none _1 full _2} {
            set rows [ldomeasure::read [file join $folder [ldosize::run_name startup $corner $vin $case] startup.txt] 2]
            set settle [ldomeasure::settle $rows [dict get $op vout_v$suffix] $band $ramp]
            set label [expr {$case eq "none" ? "no load" : "full load"}]
            lappend extra [dict create kind startup corner $name load $label settle_us [expr {1e6 * $settle}] \
                bias_end [ldosize::value_at $rows $ramp 3]]
            if {1e6 * $settle > [dict get $limits startup max]} {
                lappend misses [list startup [expr {1e6 * $settle}] [format "start-up %.1f us at %s, %s" \
                    [expr {1e6 * $settle}] $name $label]]
            }
        }
    }
    return [list $table $extra $misses]
}

# Return column k of the row nearest a time
proc ldosize::value_at {rows time column} {
    set best ""
    foreach row $rows {
        if {$best eq "" || abs([lindex $row 0] - $time) < abs([lindex $best 0] - $time)} {
            set best $row
        }
    }
    return [lindex $best [expr {$column - 1}]]
}

# Return each G-stage current of the no-load point, in uA
proc ldosize::stage_currents {figures sizes} {
    set counts [dict get $sizes ldo]
    set result [dict create]
    foreach group {nbd g1i g1o g2t g2o} {
        set key [dict get $ldo::groups $group count]
        dict set result $group [expr {1e6 * abs([dict get $figures unit_${group}_1]) * [dict get $counts $key]}]
    }
    return $result
}

# Run the mismatch samples: loop and op at the mismatch loads, then the step,
# in one deck a sample. Cases are {corner vin}. Return a list of
# {corner vin sample figures loads-solved-again}.
proc ldosize::mismatch {folder sizes targets cases samples seed} {
    variable mismatch_loads
    variable step_start
    variable step_release
    set decks {}
    set headers [dict create]
    foreach item $cases {
        lassign $item corner vin
        for {set sample 1} {$sample <= $samples} {incr sample} {
            set header [ldosize::header $corner 1 [expr {$seed + $sample}]]
            set run [file join $folder [ldosize::run_name mm $corner $vin $sample]]
            dict set headers $run $header
            set text [ldobench::loop $targets $header $vin $mismatch_loads "" 0 20 {1}]
            set text [ldobench::before_first_ac $text [ldobench::sink_sum $sizes _1]]
            set text [ldobench::add_step $text $targets $step_start [expr {$step_release - $step_start}]]
            lappend decks [ldosize::deck $run loop.sp $sizes $text]
        }
    }
    set outputs [dict create]
    foreach {run output} [spice::run $decks] {
        dict set outputs $run [spice::figures $run $output]
    }

    set result {}
    set nominal [expr {1e6 * [dict get $targets iq_max]}]
    foreach item $cases {
        lassign $item corner vin
        set name [dict get $corner name]
        for {set sample 1} {$sample <= $samples} {incr sample} {
            set run [file join $folder [ldosize::run_name mm $corner $vin $sample]]
            set figures [dict get $outputs $run]
            set index 0
            set redone {}
            foreach load $mismatch_loads {
                incr index
                set problems [opcheck::problems $figures $vin [expr {$nominal + 1e6 * $load}] _$index]
                if {[llength $problems] == 0} {
                    continue
                }

                # solve again with every source ramped up from zero, with the same sample
                puts "size: [file tail $run]: false operating point at [format %g $load] A ([lindex $problems 0]); solving again from a slow ramp"
                set again [file join $folder [file tail $run]_again$index]
                set text [ldobench::loop $targets [dict get $headers $run] $vin [list $load] "" 1 20 \
                    [expr {$index == 1 ? {1} : {}}]]
                set text [ldobench::before_first_ac $text [ldobench::sink_sum $sizes _1]]
                lassign [spice::run [list [ldosize::deck $again loop.sp $sizes $text]]] path output
                set fresh [spice::figures $path $output]
                set problems [opcheck::problems $fresh $vin [expr {$nominal + 1e6 * $load}] _1]
                if {[llength $problems] > 0} {
                    error "$path: the operating point at [format %g $load] A is still false after a slow ramp ([join $problems {; }]), so the run is void"
                }
                file copy -force [file join $path loop_1.txt] [file join $run loop_$index.txt]
                dict for {key value} $fresh {
                    if {[regsub {_1$} $key _$index key]} {
                        dict set figures $key $value
                    }
                }
                lappend redone $load
            }
            set rows [ldomeasure::read [file join $run step.txt] 3]
            lassign [ldomeasure::step $rows $step_start $step_release] under over
            set entry [dict create vout [dict get $figures vout_v_1] iq [dict get $figures supply_ua_1] \
                sink [dict get $figures sink_ua_1] undershoot [expr {1e3 * $under}]]
            foreach index {2 3} {
                dict set entry pm_$index [dict get [ldosize::margins $run $index] pm]
            }
            lappend result [list $name $vin $sample $entry $redone]
        }
    }
    return $result
}

# Return the pull-up units that keep the amplifier's pull-up near weak
# inversion while it carries the standing sink at the fast corner, where its
# gate sits closest to VIN at no load
proc ldosize::pullup {targets corners} {
    set spec [dict get $ea::units ea_pup]
    set device [string map {sky130_fd_pr__ {}} [dict get $spec device]]
    set width [dict get $spec w]
    set length [dict get $spec l]
    set fast ""
    foreach corner $corners {
        if {[dict get $corner process] eq "ff"} {
            set fast ff
        }
    }
    if {$fast eq ""} {
        error "corners hold no ff-process corner for the pull-up rule"
    }
    lassign [gmid::range $device $fast $width $length 0.1 gm_id] low high
    set current [dict get $targets sink_standing]
    for {set count 1} {$count <= 8} {incr count} {
        set point [gmid::lookup $device $fast $width $length 0.1 id_w [expr {$current / ($width * $count)}]]
        if {[dict get $point gm_id] >= $ldosize::pullup_share * $high} {
            puts [format "size: ldo: pull-up %d units (%.1f um) at gm/ID %.1f /V with %.2f uA at ff" \
                $count [expr {$count * $width}] [dict get $point gm_id] [expr {$current * 1e6}]]
            return $count
        }
    }
    puts "size: ldo: no pull-up of 1 to 8 units reaches $ldosize::pullup_share of its highest gm/ID at ff; 8 taken"
    return 8
}

# Return the lines of the nominal table
proc ldosize::table_lines {table extra} {
    set lines {}
    lappend lines [format "%-6s %5s %8s %9s %7s %8s %8s %8s %8s %8s %7s %7s %7s" corner VIN "pm deg" "at A" \
        "gm dB" "VOUT 0" "VOUT 1mA" "Iq uA" "reg mV/mA" "under mV" "over mV" "sink uA" "PG 1mA"]
    foreach row $table {
        lappend lines [format "%-6s %5.2f %8.1f %9.3g %7.1f %8.4f %8.4f %8.2f %8.2f %8.1f %7.1f %7.2f %7.3f" \
            [dict get $row corner] [dict get $row vin] [dict get $row worst_pm] [dict get $row worst_load] \
            [dict get $row least_gm] [dict get $row vout0] [dict get $row vout1] [dict get $row iq] \
            [dict get $row load_reg] [dict get $row undershoot] [dict get $row overshoot] \
            [dict get $row sink_ua] [dict get $row pg_full]]
    }
    lappend lines "" "G-stage currents at no load, uA"
    lappend lines [format "%-6s %5s %8s %8s %8s %8s %8s" corner VIN "local" "G1 in" "G1 out" "G2 tail" "G2 out"]
    foreach row $table {
        set currents [dict get $row currents]
        lappend lines [format "%-6s %5.2f %8.3f %8.3f %8.3f %8.3f %8.3f" [dict get $row corner] [dict get $row vin] \
            [dict get $currents nbd] [dict get $currents g1i] [dict get $currents g1o] \
            [dict get $currents g2t] [dict get $currents g2o]]
    }
    lappend lines "" "Loop with VOUT held low by VREF, and start-up from a 10 us ramp"
    foreach row $extra {
        if {[dict get $row kind] eq "low"} {
            lappend lines [format "%-6s VOUT %.2f V, %g A: pm %.1f deg, gain margin %.1f dB" [dict get $row corner] \
                [dict get $row level] [dict get $row load] [dict get $row pm] [dict get $row gm]]
        } else {
            lappend lines [format "%-6s start-up at %s: %.1f us after the ramp, local bias node %.3f V at its end" \
                [dict get $row corner] [dict get $row load] [dict get $row settle_us] [dict get $row bias_end]]
        }
    }
    return $lines
}

# Print the nominal table
proc ldosize::print {table extra} {
    foreach line [ldosize::table_lines $table $extra] {
        puts "  $line"
    }
}

# Judge the mismatch samples: return {spread misses}. The spread holds, for each
# case, the range of every figure and the sample that set each worst value.
proc ldosize::judge_mismatch {samples targets limits} {
    set spread [dict create]
    set misses {}
    foreach item $samples {
        lassign $item corner vin sample entry redone
        set case "$corner [format %.2f $vin]"
        dict for {key value} $entry {
            if {![dict exists $spread $case $key]} {
                dict set spread $case $key [list $value $sample $value $sample]
                continue
            }
            lassign [dict get $spread $case $key] low low_sample high high_sample
            if {$value < $low} {
                set low $value
                set low_sample $sample
            }
            if {$value > $high} {
                set high $value
                set high_sample $sample
            }
            dict set spread $case $key [list $low $low_sample $high $high_sample]
        }
        set where "$case V, sample $sample"
        if {[dict get $entry vout] < [dict get $limits vout min] || [dict get $entry vout] > [dict get $limits vout max]} {
            lappend misses [list mm_vout [dict get $entry vout] [format "VOUT %.4f V under mismatch at %s" [dict get $entry vout] $where]]
        }
        if {$corner eq "ff" && [dict get $entry iq] > 1e6 * [dict get $targets iq_ff_max]} {
            lappend misses [list mm_iq [dict get $entry iq] [format "quiescent current %.2f uA under mismatch at %s" [dict get $entry iq] $where]]
        }
        foreach key {pm_2 pm_3} {
            if {[dict get $entry $key] < [dict get $limits pm min]} {
                lappend misses [list mm_pm [dict get $entry $key] [format "pm %.1f deg under mismatch at %s" [dict get $entry $key] $where]]
            }
        }
        if {[dict get $entry undershoot] > [dict get $limits undershoot max]} {
            lappend misses [list mm_undershoot [dict get $entry undershoot] [format "undershoot %.1f mV under mismatch at %s" [dict get $entry undershoot] $where]]
        }
        if {[dict get $entry sink] <= 0} {
            lappend misses [list mm_sink [dict get $entry sink] [format "no standing sink under mismatch at %s" $where]]
        }
    }
    return [list $spread $misses]
}

# Return the lines of the mismatch spread
proc ldosize::mismatch_lines {spread} {
    set lines {}
    lappend lines [format "%-9s %-22s %-22s %-22s %-22s %-22s %-22s" case "VOUT V" "Iq uA" "standing sink uA" \
        "pm 10 uA deg" "pm 100 uA deg" "undershoot mV"]
    dict for {case figures} $spread {
        set cells {}
        foreach {key pattern} {vout %.4f iq %.2f sink %.2f pm_2 %.1f pm_3 %.1f undershoot %.1f} {
            lassign [dict get $figures $key] low low_sample high high_sample
            lappend cells [format "$pattern to $pattern (%d, %d)" $low $high $low_sample $high_sample]
        }
        lappend lines [format "%-9s %-22s %-22s %-22s %-22s %-22s %-22s" $case {*}$cells]
    }
    return $lines
}

proc ldosize::print_mismatch {spread} {
    foreach line [ldosize::mismatch_lines $spread] {
        puts "  $line"
    }
}

# Return the text of the LDO report
proc ldosize::report {table extra spread sizes targets round seed notes} {
    set text "LDO schematic figures, generated by scripts/size.tcl (make size), round $round\n"
    append text "Kit devices at each corner's res and cap, with 150 fF at PG, 50 fF at G2A and G2O and\n"
    append text "5 ohm in the pass path. pm and gm are the worst over the loads 0 to 1 mA; under, over and\n"
    append text "sink come from a 0 to 1 mA step with 1 us edges, the sink 50 ns after a 50 mV droop.\n\n"
    append text [join [ldosize::table_lines $table $extra] \n]\n
    append text "\nMismatch, 20 samples a case (seed $seed plus the sample number); each range names the\n"
    append text "samples of its least and greatest value. Iq, VOUT and the sink are at no load.\n"
    append text [join [ldosize::mismatch_lines $spread] \n]\n
    append text "\nCounts: [dict get $sizes ldo]\n"
    append text "Amplifier counts: [dict get $sizes ea]\n"
    if {[llength $notes] == 0} {
        append text "Misses: none\n"
    } else {
        append text [join $notes \n]\n
    }
    return $text
}
