# LDO sizing step

set root [file normalize [file join [file dirname [info script]] ..]]
foreach library {targets gmid spice ea eabench netlist pick} {
    source [file join $root lib $library.tcl]
}

namespace eval size {
    variable options {
        targets    targets/ldo.tcl
        limits     signoff/ldo.limits.toml
        tables     build/tables
        work       build/size
        sizes      design/ldo/sizes.tcl
        report     design/ldo/ea_report.txt
        iterations 4
        samples    20
        seed       20261224
    }
    variable boltzmann 8.617333e-5
}

# Return kT/q at a corner
proc size::thermal {corner} {
    variable boltzmann
    return [expr {$boltzmann * ([dict get $corner temp] + 273.15)}]
}

# Return the VGS of a device at one current density, or "" off the table
proc size::vgs {device corner length current width} {
    set density [expr {$current / $width}]
    if {[catch {gmid::lookup $device [dict get $corner process] $length 0.3 id_w $density} point]} {
        return ""
    }
    return [dict get $point vgs]
}

# Choose the first counts from the gm/ID tables
proc size::first_counts {targets corners} {
    set units $ea::units
    set unit_current [expr {[dict get $targets ibias] / 2.0}]
    set counts [dict create n_bias 2 n_vcp 1]
    dict set counts n_tail [expr {max(1, round([dict get $targets ea_i1] / $unit_current))}]
    dict set counts n_sink [expr {max(1, round([dict get $targets ea_i2] / $unit_current))}]

    # input pair deep in weak inversion, and large enough for offset
    set typical [lindex $corners 0]
    set pair [dict get $units ea_nin]
    set length [dict get $pair l]
    lassign [gmid::range nfet_01v8_lvt [dict get $typical process] $length 0.3 gm_id] low high
    set point [gmid::lookup nfet_01v8_lvt [dict get $typical process] $length 0.3 gm_id [expr {0.85 * $high}]]
    set width [expr {[dict get $targets ea_i1] / 2.0 / [dict get $point id_w]}]
    set by_gm [expr {int(ceil($width / [dict get $pair w]))}]
    set by_area [expr {int(ceil(double([dict get $targets ea_pair_wl]) / ([dict get $pair w] * $length) - 1e-9))}]
    dict set counts n_in [expr {max($by_gm, $by_area)}]
    puts [format "size: input pair gm/ID %.1f /V needs %.2f um, offset area needs %d units" \
        [expr {0.85 * $high}] $width $by_area]

    set mirror [dict get $units ea_pmir]
    dict set counts n_mir [expr {int(ceil(double([dict get $targets ea_mirror_wl]) / ([dict get $mirror w] * [dict get $mirror l]) - 1e-9))}]
    dict set counts n_cas [dict get $counts n_mir]

    # cascode gate: the diode stack must sit 4 kT/q above the cascode's VSG
    set vcp_current [expr {[dict get $counts n_vcp] * $unit_current}]
    set cascode [dict get $units ea_pcas]
    set long [dict get $units ea_plong]
    set chosen ""
    for {set stack 1} {$stack <= 8 && $chosen eq ""} {incr stack} {
        set fits 1
        foreach corner $corners {
            set diode [size::vgs pfet_01v8_lvt $corner [dict get $long l] \
                [expr {$vcp_current * $stack}] [dict get $long w]]
            set device [size::vgs pfet_01v8_lvt $corner [dict get $cascode l] \
                [expr {[dict get $targets ea_i1] / 2.0}] \
                [expr {[dict get $cascode w] * [dict get $counts n_cas]}]]
            if {$diode eq "" || $device eq "" || $diode - $device < 4 * [size::thermal $corner]} {
                set fits 0
            }
        }
        if {$fits} {
            set chosen $stack
        }
    }
    if {$chosen eq ""} {
        puts "size: miss: no cascode-bias stack of 1 to 8 units leaves 4 kT/q at every corner; 8 taken"
        set chosen 8
    }
    dict set counts n_vcpd $chosen

    # pull-up: its VSG must leave room for the mirror and cascode
    set pullup [dict get $units ea_pup]
    set chosen ""
    for {set count 4} {$count >= 1 && $chosen eq ""} {incr count -1} {
        set fits 1
        foreach corner $corners {
            set value [size::vgs pfet_01v8_lvt $corner [dict get $pullup l] \
                [dict get $targets ea_i2] [expr {[dict get $pullup w] * $count}]]
            if {$value eq "" || $value < 10 * [size::thermal $corner]} {
                set fits 0
            }
        }
        if {$fits} {
            set chosen $count
        }
    }
    if {$chosen eq ""} {
        puts "size: miss: even one pull-up unit leaves less than 10 kT/q for the first stage; 1 taken"
        set chosen 1
    }
    dict set counts n_up $chosen
    return $counts
}

# Simulate one iteration in its own folder and return its figures by corner
proc size::simulate {folder counts targets corners} {
    variable options
    file delete -force $folder
    set decks {}
    foreach corner $corners {
        set run [file join $folder [dict get $corner name]]
        netlist::write [file join $run ldo_ea.spice] [netlist::ea $counts]
        lappend decks [netlist::write [file join $run bench.sp] \
            [eabench::open_loop $counts $targets $corner [spice::models $corner]]]
    }
    set typical [lindex $corners 0]
    set run [file join $folder mismatch]
    netlist::write [file join $run ldo_ea.spice] [netlist::ea $counts]
    lappend decks [netlist::write [file join $run bench.sp] \
        [eabench::mismatch $counts $targets $typical [spice::models $typical 1] \
            [dict get $options samples] [dict get $options seed]]]

    set results [dict create]
    foreach {run output} [spice::run $decks] {
        set figures [spice::figures $run $output]
        set name [file tail $run]
        if {$name eq "mismatch"} {
            set offsets {}
            for {set index 1} {$index <= [dict get $options samples]} {incr index} {
                if {![dict exists $figures ea_offset_$index]} {
                    error "$run: sample $index printed no offset"
                }
                lappend offsets [dict get $figures ea_offset_$index]
            }
            dict set results mismatch [dict create offsets $offsets sigma [pick::sigma $offsets]]
            continue
        }
        foreach key {ea_gain10_db ea_ugf_hz ea_offset_v ea_i1_a ea_i2_a ea_ibias_a ea_ivin_a ea_v_x1 ea_v_x2 ea_v_d1 ea_v_o1} {
            if {![dict exists $figures $key]} {
                error "$run: the bench printed no $key"
            }
        }
        lassign [eabench::swing [file join $run swing.txt] [dict get $targets ea_gain] \
            [dict get $figures ea_offset_v]] low high peak slope
        dict set figures swing_low $low
        dict set figures swing_high $high
        dict set figures gain $slope
        dict set figures gain10 [expr {10 ** ([dict get $figures ea_gain10_db] / 20.0)}]

        # gain near the no-load pass gate and at the 1 mA gate of the plan
        set sweep [file join $run swing.txt]
        dict set figures gain_high [eabench::gain_at_output $sweep [expr {[dict get $targets vin] - 0.1}]]
        dict set figures gain_low [eabench::gain_at_output $sweep 0.3]
        dict set figures hand_gain [eabench::hand_gain $figures]
        dict set results $name $figures
    }
    return $results
}

# Return the source-drain voltages of the mirror and its cascodes
proc size::headroom {figures vin} {
    foreach key {ea_v_x1 ea_v_x2 ea_v_d1 ea_v_o1} {
        if {![dict exists $figures $key]} {
            error "figure $key is missing"
        }
    }
    return [dict create \
        m7 [expr {$vin - [dict get $figures ea_v_x1]}] \
        m8 [expr {$vin - [dict get $figures ea_v_x2]}] \
        m5 [expr {[dict get $figures ea_v_x1] - [dict get $figures ea_v_d1]}] \
        m6 [expr {[dict get $figures ea_v_x2] - [dict get $figures ea_v_o1]}]]
}

# Return {corner gain} of the least DC gain
proc size::least_gain {results corners} {
    set gains [dict create]
    foreach corner $corners {
        set name [dict get $corner name]
        dict set gains $name [dict get $results $name gain]
    }
    return [pick::least $gains]
}

# Print one iteration's table and return the list of misses
proc size::judge {results targets corners} {
    set misses {}
    puts [format "  %-6s %8s %8s %8s %9s %17s %8s %8s %8s %8s" corner gain hand "10 Hz" "UGF MHz" "swing V" \
        "I1 nA" "I2 nA" "Ivin nA" "offs mV"]
    foreach corner $corners {
        set name [dict get $corner name]
        set figures [dict get $results $name]
        set swing [expr {[dict get $figures swing_low] eq "" ? "none" :
            [format "%.2f to %.2f" [dict get $figures swing_low] [dict get $figures swing_high]]}]
        puts [format "  %-6s %8.0f %8.0f %8.0f %9.3f %17s %8.1f %8.1f %8.1f %8.2f" $name \
            [dict get $figures gain] [dict get $figures hand_gain] [dict get $figures gain10] \
            [expr {[dict get $figures ea_ugf_hz] / 1e6}] $swing \
            [expr {[dict get $figures ea_i1_a] * 1e9}] [expr {[dict get $figures ea_i2_a] * 1e9}] \
            [expr {[dict get $figures ea_ivin_a] * 1e9}] [expr {[dict get $figures ea_offset_v] * 1e3}]]
        if {[dict get $figures gain] < [dict get $targets ea_gain]} {
            lappend misses [list gain $name]
        }
        # subthreshold saturation needs about 3 kT/q across the device
        set room [expr {3 * [size::thermal $corner]}]
        dict for {device value} [size::headroom $figures [dict get $targets vin]] {
            if {$value < $room} {
                lappend misses [list headroom $name $device]
            }
        }
        foreach {key target} {ea_i1_a ea_i1 ea_i2_a ea_i2} {
            set ratio [expr {[dict get $figures $key] / [dict get $targets $target]}]
            if {$ratio < 0.5 || $ratio > 2.0} {
                lappend misses [list current $name $key]
            }
        }
    }
    lassign [size::least_gain $results $corners] worst least
    puts [format "  least DC gain %.0f at %s" $least $worst]
    set sigma [dict get $results mismatch sigma]
    puts [format "  offset sigma at %s under mismatch: %.2f mV" [dict get [lindex $corners 0] name] [expr {$sigma * 1e3}]]
    return $misses
}

# Move one count to mend the first headroom short at a corner that missed
proc size::adjust {counts results misses targets corners} {
    foreach miss $misses {
        lassign $miss kind name
        if {$kind ni {gain headroom}} {
            continue
        }
        foreach corner $corners {
            if {[dict get $corner name] eq $name} {
                break
            }
        }
        set room [expr {3 * [size::thermal $corner]}]
        set headroom [size::headroom [dict get $results $name] [dict get $targets vin]]
        foreach device {m7 m8 m5 m6} {
            set value [dict get $headroom $device]
            if {$value >= $room} {
                continue
            }
            set text [format "%s has %.0f mV at %s" $device [expr {$value * 1e3}] $name]
            if {$device in {m7 m8} && [dict get $counts n_vcpd] < 8} {
                dict incr counts n_vcpd
                puts "size: $text; cascode-bias stack raised to [dict get $counts n_vcpd]"
                return $counts
            }
            if {$device eq "m5" && [dict get $counts n_vcpd] > 1} {
                dict incr counts n_vcpd -1
                puts "size: $text; cascode-bias stack cut to [dict get $counts n_vcpd]"
                return $counts
            }
            if {$device eq "m6" && [dict get $counts n_up] > 1} {
                dict incr counts n_up -1
                puts "size: $text; pull-up cut to [dict get $counts n_up] units"
                return $counts
            }
        }
    }
    return ""
}

# Write sizes.tcl and the report
proc size::write {counts targets results corners iteration misses} {
    variable options
    set text "# LDO sizes, generated by scripts/size.tcl from [dict get $options targets]; do not edit\n"
    append text "set sized_for {$targets}\n"
    append text "set sizes {ea {$counts}}\n"
    netlist::write [dict get $options sizes] $text

    set report "ldo_ea open-loop figures, generated by scripts/size.tcl (make size), iteration $iteration\n"
    append report "Schematic, kit models, pass gate held at VIN/2 with [dict get $targets ea_cgate] F on it.\n"
    append report "Gain is the DC slope at the servo point, hand is gm/gds of both stages from the same\noperating point, and gain_10Hz is the .ac figure. SINKG is tied to IBIAS, because the\nsink-gate bias element comes with G2.\nSwing is the pass-gate range where the incremental gain is [dict get $targets ea_gain] or more.\n\n"
    append report [format "%-6s %9s %9s %9s %9s %9s %9s %8s %8s %8s %9s\n" corner gain hand gain_10Hz \
        UGF_MHz swing_lo swing_hi I1_nA I2_nA Ivin_nA offset_mV]
    foreach corner $corners {
        set name [dict get $corner name]
        set figures [dict get $results $name]
        append report [format "%-6s %9.0f %9.0f %9.0f %9.3f %9s %9s %8.1f %8.1f %8.1f %9.2f\n" $name \
            [dict get $figures gain] [dict get $figures hand_gain] [dict get $figures gain10] \
            [expr {[dict get $figures ea_ugf_hz] / 1e6}] \
            [size::volts [dict get $figures swing_low]] [size::volts [dict get $figures swing_high]] \
            [expr {[dict get $figures ea_i1_a] * 1e9}] [expr {[dict get $figures ea_i2_a] * 1e9}] \
            [expr {[dict get $figures ea_ivin_a] * 1e9}] [expr {[dict get $figures ea_offset_v] * 1e3}]]
    }
    append report "\nGain along the pass-gate range\n"
    append report [format "%-6s %14s %14s\n" corner "PG = 0.3 V" "PG = VIN-0.1 V"]
    foreach corner $corners {
        set figures [dict get $results [dict get $corner name]]
        append report [format "%-6s %14.0f %14.0f\n" [dict get $corner name] \
            [dict get $figures gain_low] [dict get $figures gain_high]]
    }
    append report "\nSource-drain voltage of the mirror (m7, m8) and its cascodes (m5, m6), mV\n"
    append report [format "%-6s %7s %7s %7s %7s %9s\n" corner m7 m8 m5 m6 "3 kT/q"]
    foreach corner $corners {
        set name [dict get $corner name]
        set headroom [size::headroom [dict get $results $name] [dict get $targets vin]]
        append report [format "%-6s %7.0f %7.0f %7.0f %7.0f %9.0f\n" $name \
            {*}[lmap device {m7 m8 m5 m6} {expr {[dict get $headroom $device] * 1e3}}] \
            [expr {3e3 * [size::thermal $corner]}]]
    }
    lassign [size::least_gain $results $corners] worst least
    append report [format "\nLeast DC gain: %.0f at %s\n" $least $worst]
    append report [format "Input-referred offset sigma, %d samples at %s (seed %s): %.2f mV\n" \
        [dict get $options samples] [dict get [lindex $corners 0] name] [dict get $options seed] \
        [expr {[dict get $results mismatch sigma] * 1e3}]]
    append report "Counts: $counts\n"
    if {[llength $misses] == 0} {
        append report "Misses: none\n"
    } else {
        append report "Misses: [join $misses {; }]\n"
    }
    netlist::write [dict get $options report] $report
}

proc size::volts {value} {
    return [expr {$value eq "" ? "none" : [format %.3f $value]}]
}

proc size::main {arguments} {
    variable options
    if {[llength $arguments] % 2} {
        error "usage: size.tcl ?-targets FILE? ?-limits FILE? ?-tables DIR? ?-work DIR? ?-sizes FILE? ?-report FILE? ?-iterations N?"
    }
    foreach {option value} $arguments {
        set key [string trimleft $option -]
        if {![dict exists $options $key]} {
            error "size.tcl: unknown option $option"
        }
        dict set options $key $value
    }
    set targets [targets::read [dict get $options targets]]
    set corners [spice::corners [dict get $options limits]]
    gmid::configure -dir [dict get $options tables]
    puts "size: targets from [dict get $options targets], corners [join [lmap corner $corners {dict get $corner name}] {, }]"

    set counts [size::first_counts $targets $corners]
    puts "size: first counts $counts"

    set limit [dict get $options iterations]
    for {set iteration 1} {$iteration <= $limit} {incr iteration} {
        puts "size: iteration $iteration, simulating [llength $corners] corners and the mismatch run"
        set folder [file join [dict get $options work] iteration$iteration]
        set results [size::simulate $folder $counts $targets $corners]
        set misses [size::judge $results $targets $corners]
        if {[llength $misses] == 0} {
            break
        }
        set next [size::adjust $counts $results $misses $targets $corners]
        if {$next eq "" || $iteration == $limit} {
            break
        }
        set counts $next
    }
    size::write $counts $targets $results $corners $iteration $misses
    if {[llength $misses] > 0} {
        puts "size: misses after $iteration iterations: [join $misses {; }]"
    }
    puts "size: wrote [dict get $options sizes] and [dict get $options report]"
}

if {[info exists argv0] && [file tail $argv0] eq "size.tcl"} {
    if {[catch {size::main $argv} message]} {
        puts stderr "size: $message"
        exit 1
    }
}
