# LDO sizing step

set root [file normalize [file join [file dirname [info script]] ..]]
foreach library {targets gmid spice ea eabench netlist pick loop opcheck ldomeasure ldo ldobench ldosize} {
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
        pending    signoff/pending
        iterations 4
        samples    20
        seed       20261224
        ldo_report design/ldo/ldo_report.txt
        rounds     3
        ldo_samples 20
    }
    variable boltzmann 8.617333e-5

    # Fewest pull-up units, set by the LDO's pull-up rule
    variable pullup_floor 1

    # Pending key, label and unit of each kind of miss
    variable kinds {
        gain           {key ldo:spec:ea_gain label gain unit ""}
        full_load_gain {key ldo:spec:psr_dc label "full-load gain" unit ""}
        headroom       {key ldo:spec:ea_gain label headroom unit mV}
        current        {key ldo:spec:iq label "current ratio" unit ""}
        pm             {key ldo:spec:pm label "pm" unit deg}
        low_pm         {key ldo:spec:pm label "low-output pm" unit deg}
        gain_margin    {key ldo:spec:gain_margin label "gain margin" unit dB}
        vout           {key ldo:spec:vout label "vout" unit V}
        undershoot     {key ldo:spec:undershoot label "undershoot" unit mV}
        startup        {key ldo:spec:startup label "start-up" unit us}
        iq_ff          {key ldo:spec:iq_ff label "ff quiescent current" unit uA}
        mm_vout        {key ldo:spec:vout_mismatch label "mismatch vout" unit V}
        mm_iq          {key ldo:spec:iq_ff label "mismatch quiescent current" unit uA}
        mm_pm          {key ldo:spec:pm label "mismatch pm" unit deg}
        mm_undershoot  {key ldo:spec:undershoot label "mismatch undershoot" unit mV}
        mm_sink        {key ldo:spec:undershoot label "mismatch standing sink" unit uA}
    }

    # Pass-gate level at the 1 mA load, where the gain limit applies as well
    variable full_load_gate 0.3
}

# Return the tt-process corner, which the first counts and the mismatch run use
proc size::typical {corners} {
    foreach corner $corners {
        if {[dict exists $corner process] && [dict get $corner process] eq "tt"} {
            return $corner
        }
    }
    error "corners [join [lmap corner $corners {dict get $corner name}] {, }] hold no tt-process corner"
}

# Return kT/q at a corner
proc size::thermal {corner} {
    variable boltzmann
    return [expr {$boltzmann * ([dict get $corner temp] + 273.15)}]
}

# Return the VGS of count leaf cells in parallel carrying a current, or ""
# off the table. The lookup uses the table at the cell's own width. Any
# other lookup error, such as a missing or damaged table, is raised.
proc size::vgs {cell corner current count} {
    set unit [dict get $ea::units $cell]
    set device [string map {sky130_fd_pr__ {}} [dict get $unit device]]
    set width [dict get $unit w]
    set density [expr {$current / ($width * $count)}]
    try {
        set point [gmid::lookup $device [dict get $corner process] $width [dict get $unit l] 0.3 id_w $density]
    } trap {GMID RANGE} {} {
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
    set typical [size::typical $corners]
    set pair [dict get $units ea_nin]
    set length [dict get $pair l]
    lassign [gmid::range nfet_01v8_lvt [dict get $typical process] [dict get $pair w] $length 0.3 gm_id] low high
    set point [gmid::lookup nfet_01v8_lvt [dict get $typical process] [dict get $pair w] $length 0.3 gm_id [expr {0.85 * $high}]]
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
    set chosen ""
    for {set stack 1} {$stack <= 8 && $chosen eq ""} {incr stack} {
        set fits 1
        foreach corner $corners {
            set diode [size::vgs ea_plong $corner [expr {$vcp_current * $stack}] 1]
            set device [size::vgs ea_pcas $corner [expr {[dict get $targets ea_i1] / 2.0}] \
                [dict get $counts n_cas]]
            if {$diode eq "" || $device eq "" || $diode - $device < 4 * [size::thermal $corner]} {
                set fits 0
            }
        }
        if {$fits} {
            set chosen $stack
        }
    }
    if {$chosen eq ""} {
        puts "size: first counts: no cascode-bias stack of 1 to 8 units leaves 4 kT/q at every corner; 8 taken"
        set chosen 8
    }
    dict set counts n_vcpd $chosen

    # pull-up: its VSG must leave room for the mirror and cascode
    set chosen ""
    for {set count 4} {$count >= 1 && $chosen eq ""} {incr count -1} {
        set fits 1
        set shortest ""
        foreach corner $corners {
            set value [size::vgs ea_pup $corner [dict get $targets ea_i2] $count]
            set needed [expr {10 * [size::thermal $corner]}]
            if {$value eq "" || $value < $needed} {
                set fits 0
            }
            if {$value ne "" && ($shortest eq "" || $value - $needed < [lindex $shortest 1] - [lindex $shortest 2])} {
                set shortest [list [dict get $corner name] $value $needed]
            }
        }
        if {$fits} {
            set chosen $count
        }
    }

    # Keep one unit when even one leaves too little, and let the simulated headroom judge it
    if {$chosen eq ""} {
        if {$shortest eq ""} {
            puts "size: first counts: one pull-up unit is off the table at some corner; 1 taken"
        } else {
            lassign $shortest name value needed
            puts [format "size: first counts: one pull-up unit leaves a VSG of %.0f mV at %s, under 10 kT/q (%.0f mV); 1 taken" \
                [expr {1000 * $value}] $name [expr {1000 * $needed}]]
        }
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
    set typical [size::typical $corners]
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
            dict set results mismatch [dict create offsets $offsets sigma [pick::sigma $offsets] \
                corner [dict get $typical name]]
            continue
        }
        foreach key {ea_gain10_db ea_ugf_hz ea_offset_v ea_pg_v ea_i1_a ea_i2_a ea_ibias_a ea_ivin_a
                ea_v_x1 ea_v_x2 ea_v_d1 ea_v_o1 ea_v_tail} {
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

        # gain near the no-load pass gate and at the 1 mA gate
        set sweep [file join $run swing.txt]
        dict set figures gain_high [eabench::gain_at_output $sweep [expr {[dict get $targets vin] - 0.1}]]
        dict set figures gain_low [eabench::gain_at_output $sweep $size::full_load_gate]
        dict set figures hand_gain [eabench::hand_gain $figures]
        dict set results $name $figures
    }
    return $results
}

# Return the drain-source voltages of the mirror, its cascodes, the tail and the sink
proc size::headroom {figures vin} {
    foreach key {ea_v_x1 ea_v_x2 ea_v_d1 ea_v_o1 ea_v_tail ea_pg_v} {
        if {![dict exists $figures $key]} {
            error "figure $key is missing"
        }
    }
    return [dict create \
        m7 [expr {$vin - [dict get $figures ea_v_x1]}] \
        m8 [expr {$vin - [dict get $figures ea_v_x2]}] \
        m5 [expr {[dict get $figures ea_v_x1] - [dict get $figures ea_v_d1]}] \
        m6 [expr {[dict get $figures ea_v_x2] - [dict get $figures ea_v_o1]}] \
        mt [dict get $figures ea_v_tail] \
        ms [dict get $figures ea_pg_v]]
}

# Return {corner gain} of the least figure, the DC gain unless named
proc size::least_gain {results corners {key gain}} {
    set gains [dict create]
    foreach corner $corners {
        set name [dict get $corner name]
        if {![dict exists $results $name $key]} {
            error "corner $name has no $key figure"
        }
        dict set gains $name [dict get $results $name $key]
    }
    return [pick::least $gains]
}

# Print one iteration's table and return the list of misses
proc size::judge {results targets corners} {
    set misses {}
    set limit [dict get $targets ea_gain]
    puts [format "  %-6s %8s %8s %8s %8s %8s %9s %17s %8s %8s %8s %8s" corner gain hand "1 mA" "no load" \
        "10 Hz" "UGF MHz" "swing V" "I1 nA" "I2 nA" "Ivin nA" "offs mV"]
    foreach corner $corners {
        set name [dict get $corner name]
        set figures [dict get $results $name]
        set swing [expr {[dict get $figures swing_low] eq "" ? "none" :
            [format "%.2f to %.2f" [dict get $figures swing_low] [dict get $figures swing_high]]}]
        puts [format "  %-6s %8.0f %8.0f %8.0f %8.0f %8.0f %9.3f %17s %8.1f %8.1f %8.1f %8.2f" $name \
            [dict get $figures gain] [dict get $figures hand_gain] [dict get $figures gain_low] \
            [dict get $figures gain_high] [dict get $figures gain10] \
            [expr {[dict get $figures ea_ugf_hz] / 1e6}] $swing \
            [expr {[dict get $figures ea_i1_a] * 1e9}] [expr {[dict get $figures ea_i2_a] * 1e9}] \
            [expr {[dict get $figures ea_ivin_a] * 1e9}] [expr {[dict get $figures ea_offset_v] * 1e3}]]
        if {[dict get $figures gain] < $limit} {
            lappend misses [list gain $name]
        }

        # the pass gate sits low at the full load, and the gain limit holds there too
        if {[dict get $figures gain_low] < $limit} {
            lappend misses [list full_load_gain $name]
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
    puts [format "  offset sigma at %s under mismatch: %.2f mV" [dict get $results mismatch corner] [expr {$sigma * 1e3}]]
    return $misses
}

# Return the figure of one miss in the unit that its kind is judged in
proc size::miss_figure {miss results targets} {
    lassign $miss kind name item
    set figures [dict get $results $name]
    switch -- $kind {
        gain {
            return [dict get $figures gain]
        }
        full_load_gain {
            return [dict get $figures gain_low]
        }
        headroom {
            return [expr {1e3 * [dict get [size::headroom $figures [dict get $targets vin]] $item]}]
        }
        current {
            set target [dict get $targets [string range $item 0 end-2]]
            return [expr {[dict get $figures $item] / $target}]
        }
    }
    error "unknown kind of miss: $kind"
}

# Return a line that says what one miss is
proc size::miss_text {miss results targets corners} {
    lassign $miss kind name item
    set figure [size::miss_figure $miss $results $targets]
    set limit [dict get $targets ea_gain]
    foreach corner $corners {
        if {[dict get $corner name] eq $name} {
            set room [expr {3e3 * [size::thermal $corner]}]
        }
    }
    switch -- $kind {
        gain {
            return [format "gain %.0f at %s, below the ea_gain target of %g" $figure $name $limit]
        }
        full_load_gain {
            return [format "full-load gain %.0f at %s with PG at %g V, below the ea_gain target of %g" \
                $figure $name $size::full_load_gate $limit]
        }
        headroom {
            return [format "headroom of %s %.0f mV at %s, below 3 kT/q of %.0f mV" $item $figure $name $room]
        }
        current {
            return [format "%s at %s is %.2f times its target, outside 0.5 to 2" $item $name $figure]
        }
    }
}

# Return the worst figure of each kind of miss, as a dict of kind to figure
proc size::worst_misses {misses results targets} {
    set worst [dict create]
    foreach miss $misses {
        set kind [lindex $miss 0]
        set figure [size::miss_figure $miss $results $targets]

        # a current ratio is worst farthest from 1, every other figure is worst at its least
        if {$kind eq "current"} {
            set badness [expr {max($figure, 1.0 / $figure)}]
        } else {
            set badness [expr {-$figure}]
        }
        if {![dict exists $worst $kind] || $badness > [lindex [dict get $worst $kind] 1]} {
            dict set worst $kind [list $figure $badness]
        }
    }
    return [dict map {kind pair} $worst {lindex $pair 0}]
}

# Read signoff/pending into a list of {key reason line}
proc size::read_pending {path} {
    if {![file readable $path]} {
        error "$path: pending list is missing or unreadable"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set rows {}
    set number 0
    foreach line $lines {
        incr number
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        if {![regexp {^([A-Za-z0-9_.*-]+(?::[A-Za-z0-9_.*/-]+){0,2})\s+(\S.*)$} $line -> key reason]} {
            error "$path:$number: cannot read pending row '$line' (expected a key such as ldo:spec:ea_gain and its reason)"
        }
        lappend rows [list $key [string trim $reason] $number]
    }
    return $rows
}

# Return {row problem}: the pending row that holds a kind's best figure, or why none does
proc size::pending_row {kind figure rows} {
    variable kinds
    set key [dict get $kinds $kind key]
    set label [dict get $kinds $kind label]
    set unit [dict get $kinds $kind unit]
    set expected [format "best %s %s%s" $label [size::figure_text $kind $figure] \
        [expr {$unit eq "" ? "" : " $unit"}]]
    set problem "no pending row $key gives '$expected'"
    foreach row $rows {
        lassign $row pattern reason
        if {![string match $pattern $key]} {
            continue
        }
        set phrase "best [string map {" " "\\s+"} $label]\\s+(\\S+)"
        if {![regexp -nocase "\\m$phrase" $reason -> written]} {
            set problem "pending row $pattern does not give its best figure as '$expected'"
            continue
        }
        set written [string trimright $written ",;."]
        if {![string is double -strict $written] || $written != $written
                || abs($written - $figure) > 0.01 * abs($figure)} {
            set problem "pending row $pattern gives 'best $label $written', this run's is '$expected'"
            continue
        }
        return [list $row ""]
    }
    return [list "" $problem]
}

# Format a figure as the pending list gives it
proc size::figure_text {kind figure} {
    switch -- $kind {
        current - mm_sink {set pattern %.2f}
        vout - mm_vout {set pattern %.4f}
        pm - low_pm - gain_margin - mm_pm - undershoot - mm_undershoot - startup - iq_ff - mm_iq {set pattern %.1f}
        default {set pattern %.0f}
    }
    return [format $pattern $figure]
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
            # the pull-up keeps the width that the LDO's no-load point at ff needs
            if {$device eq "m6" && [dict get $counts n_up] > $size::pullup_floor} {
                dict incr counts n_up -1
                puts "size: $text; pull-up cut to [dict get $counts n_up] units"
                return $counts
            }
        }
    }
    return ""
}

# Write sizes.tcl and the report to the given paths
proc size::write {sizes_path report_path counts targets results corners iteration notes {ldo_counts ""}} {
    variable options
    set text "# LDO sizes, generated by scripts/size.tcl from [dict get $options targets]; do not edit\n"
    append text "set sized_for {$targets}\n"
    if {$ldo_counts eq ""} {
        append text "set sizes {ea {$counts}}\n"
    } else {
        append text "set sizes {ea {$counts} ldo {$ldo_counts}}\n"
    }
    netlist::write $sizes_path $text

    set limit [dict get $targets ea_gain]
    set report "ldo_ea open-loop figures, generated by scripts/size.tcl (make size), iteration $iteration\n"
    append report "Schematic, kit models, pass gate held at VIN/2 with [dict get $targets ea_cgate] F on it.\n"
    append report "Gain is the DC slope at the servo point, hand is gm/gds of both stages from the same\noperating point, and gain_10Hz is the .ac figure. SINKG is tied to IBIAS, a source draws\nthe rest of the LDO's standing sink ([dict get $targets sink_standing] A in all) from PG, and co1 sits from O1 to VIN.\nSwing is the pass-gate range around the servo point over which the incremental gain\nstays at $limit or more.\n\n"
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
    append report "\nGain along the pass-gate range. The 1 mA point is held to $limit as well, and the\nno-load point is printed only, because its rows come with the LDO.\n"
    append report [format "%-6s %20s %22s\n" corner "PG = $size::full_load_gate V (1 mA)" "PG = VIN-0.1 V (no load)"]
    foreach corner $corners {
        set figures [dict get $results [dict get $corner name]]
        append report [format "%-6s %20.0f %22.0f\n" [dict get $corner name] \
            [dict get $figures gain_low] [dict get $figures gain_high]]
    }
    append report "\nVoltage across the mirror (m7, m8), its cascodes (m5, m6), the tail (mt)\nand the sink (ms), mV\n"
    append report [format "%-6s %7s %7s %7s %7s %7s %7s %9s\n" corner m7 m8 m5 m6 mt ms "3 kT/q"]
    foreach corner $corners {
        set name [dict get $corner name]
        set headroom [size::headroom [dict get $results $name] [dict get $targets vin]]
        append report [format "%-6s %7.0f %7.0f %7.0f %7.0f %7.0f %7.0f %9.0f\n" $name \
            {*}[lmap device {m7 m8 m5 m6 mt ms} {expr {[dict get $headroom $device] * 1e3}}] \
            [expr {3e3 * [size::thermal $corner]}]]
    }
    lassign [size::least_gain $results $corners] worst least
    append report [format "\nLeast DC gain: %.0f at %s\n" $least $worst]
    lassign [size::least_gain $results $corners gain_low] worst least
    append report [format "Least full-load gain: %.0f at %s\n" $least $worst]
    append report [format "Input-referred offset sigma, %d samples at %s (seed %s): %.2f mV\n" \
        [dict get $options samples] [dict get [size::typical $corners] name] [dict get $options seed] \
        [expr {[dict get $results mismatch sigma] * 1e3}]]
    append report "Counts: $counts\n"
    if {[llength $notes] == 0} {
        append report "Misses: none\n"
    } else {
        append report [join $notes \n]\n
    }
    netlist::write $report_path $report
}

proc size::volts {value} {
    return [expr {$value eq "" ? "none" : [format %.3f $value]}]
}

# Sort the misses into pending ones and open ones; return {notes open}
proc size::classify {misses results targets corners rows pending_path} {
    variable kinds
    set worst [size::worst_misses $misses $results $targets]
    set notes {}
    set open 0
    foreach kind [dict keys $kinds] {
        if {![dict exists $worst $kind]} {
            continue
        }
        set figure [dict get $worst $kind]
        lassign [size::pending_row $kind $figure $rows] row problem
        foreach miss $misses {
            if {[lindex $miss 0] ne $kind} {
                continue
            }
            set text [size::miss_text $miss $results $targets $corners]
            if {$row eq ""} {
                lappend notes "Miss: $text"
                incr open
            } else {
                lappend notes "Pending: $text ([lindex $row 0] at $pending_path:[lindex $row 2])"
            }
        }
        if {$row eq ""} {
            lappend notes "  $problem in $pending_path"
        }
    }
    return [list $notes $open]
}

# Return the worst figure of each kind of LDO miss: the least margin or sink,
# the greatest undershoot, time or current, and the output or current ratio
# farthest from its aim
proc size::worst_ldo_misses {misses targets} {
    set worst [dict create]
    foreach miss $misses {
        lassign $miss kind figure
        switch -- $kind {
            pm - low_pm - gain_margin - mm_pm - mm_sink {set badness [expr {-$figure}]}
            vout - mm_vout {set badness [expr {abs($figure - [dict get $targets vout])}]}
            current {set badness [expr {max($figure, 1.0 / $figure)}]}
            default {set badness $figure}
        }
        if {![dict exists $worst $kind] || $badness > [lindex [dict get $worst $kind] 1]} {
            dict set worst $kind [list $figure $badness]
        }
    }
    return [dict map {kind pair} $worst {lindex $pair 0}]
}

# Sort the LDO misses into pending ones and open ones; return {notes open}
proc size::classify_ldo {misses targets rows pending_path} {
    variable kinds
    set worst [size::worst_ldo_misses $misses $targets]
    set notes {}
    set open 0
    dict for {kind figure} $worst {
        lassign [size::pending_row $kind $figure $rows] row problem
        foreach miss $misses {
            if {[lindex $miss 0] ne $kind} {
                continue
            }
            if {$row eq ""} {
                lappend notes "Miss: [lindex $miss 2]"
                incr open
            } else {
                lappend notes "Pending: [lindex $miss 2] ([lindex $row 0] at $pending_path:[lindex $row 2])"
            }
        }
        if {$row eq ""} {
            lappend notes "  $problem in $pending_path"
        }
    }
    return [list $notes $open]
}

# Move Cpass2 by one step against the worst margin miss; return the new counts or ""
proc size::adjust_ldo {counts misses} {
    set heavy 0
    set light 0
    foreach miss $misses {
        lassign $miss kind figure text
        if {$kind ne "pm"} {
            continue
        }
        if {[regexp {, (\S+) A$} $text -> load] && $load >= 3e-4} {
            incr heavy
        } else {
            incr light
        }
    }
    if {$heavy > 0 && $light == 0} {
        dict incr counts n_cp2 5
        puts "size: ldo: margin short at heavy load; Cpass2 raised to [dict get $counts n_cp2] units"
        return $counts
    }
    if {$light > 0 && $heavy == 0 && [dict get $counts n_cp2] > 5} {
        dict incr counts n_cp2 -3
        puts "size: ldo: margin short at light load; Cpass2 cut to [dict get $counts n_cp2] units"
        return $counts
    }
    return ""
}

proc size::main {arguments} {
    variable options
    if {[llength $arguments] % 2} {
        error "usage: size.tcl ?-targets FILE? ?-limits FILE? ?-tables DIR? ?-work DIR? ?-sizes FILE? ?-report FILE? ?-pending FILE? ?-iterations N?"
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
    set rows [size::read_pending [dict get $options pending]]
    gmid::configure -dir [dict get $options tables]
    puts "size: targets from [dict get $options targets], corners [join [lmap corner $corners {dict get $corner name}] {, }]"

    set counts [size::first_counts $targets $corners]
    dict set counts n_up [ldosize::pullup $targets $corners]
    set size::pullup_floor [dict get $counts n_up]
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

    lassign [size::classify $misses $results $targets $corners $rows [dict get $options pending]] notes open
    foreach note $notes {
        puts "size: [string trimleft $note]"
    }

    # keep the given sizes and report as they are when an amplifier miss is not pending
    if {$open > 0} {
        set folder [file join [dict get $options work] missed]
        set sizes_path [file join $folder sizes.tcl]
        set report_path [file join $folder ea_report.txt]
        size::write $sizes_path $report_path $counts $targets $results $corners $iteration $notes
        puts "size: $open misses after $iteration iterations are not in [dict get $options pending], so [dict get $options sizes] and [dict get $options report] are left as they were"
        puts "size: this run's sizes and report are in $sizes_path and $report_path"
        return 1
    }

    # Size the LDO around the amplifier, in rounds bounded by a count
    set limits [ldosize::limits [dict get $options limits]]
    set ldo_counts [ldosize::first $targets $counts $corners]
    set rounds [dict get $options rounds]
    for {set round 1} {$round <= $rounds} {incr round} {
        puts "size: ldo round $round, simulating [llength $corners] corners at VIN [join $ldosize::supplies {, }] V"
        set sizes [dict create ea $counts ldo $ldo_counts]
        set folder [file join [dict get $options work] ldo$round]
        set ldo_results [ldosize::simulate $folder $sizes $targets $corners]
        lassign [ldosize::judge $folder $ldo_results $sizes $targets $corners $limits] table extra ldo_misses
        ldosize::print $table $extra
        set next [size::adjust_ldo $ldo_counts $ldo_misses]
        if {$next eq "" || $round == $rounds} {
            break
        }
        set ldo_counts $next
    }

    # Mismatch at the final sizes
    set cases {}
    foreach corner $corners {
        set name [dict get $corner process]
        if {$name in {ss ff}} {
            lappend cases [list $corner [dict get $targets vin_max]]
        } elseif {$name eq "tt"} {
            lappend cases [list $corner [dict get $targets vin]]
        }
    }
    puts "size: ldo mismatch, [dict get $options ldo_samples] samples in each of [llength $cases] cases"
    set samples [ldosize::mismatch [file join [dict get $options work] mismatch] $sizes $targets $cases \
        [dict get $options ldo_samples] [dict get $options seed]]
    lassign [ldosize::judge_mismatch $samples $targets $limits] spread mm_misses
    ldosize::print_mismatch $spread
    lassign [size::classify_ldo [concat $ldo_misses $mm_misses] $targets $rows [dict get $options pending]] ldo_notes ldo_open
    foreach note $ldo_notes {
        puts "size: [string trimleft $note]"
    }
    set notes [concat $notes $ldo_notes]
    incr open $ldo_open

    # keep the given sizes and reports as they are when a miss is not pending
    set ldo_report [ldosize::report $table $extra $spread $sizes $targets $round [dict get $options seed] $ldo_notes]
    if {$open > 0} {
        set folder [file join [dict get $options work] missed]
        set sizes_path [file join $folder sizes.tcl]
        set report_path [file join $folder ea_report.txt]
        size::write $sizes_path $report_path $counts $targets $results $corners $iteration $notes $ldo_counts
        netlist::write [file join $folder ldo_report.txt] $ldo_report
        puts "size: $open misses are not in [dict get $options pending], so [dict get $options sizes] and the reports are left as they were"
        puts "size: this run's sizes and reports are in $folder"
        return 1
    }
    file delete -force [file join [dict get $options work] missed]
    size::write [dict get $options sizes] [dict get $options report] $counts $targets $results $corners $iteration $notes $ldo_counts
    netlist::write [dict get $options ldo_report] $ldo_report
    puts "size: wrote [dict get $options sizes], [dict get $options report] and [dict get $options ldo_report]"
    return 0
}

if {[info exists argv0] && [file tail $argv0] eq "size.tcl"} {
    if {[catch {size::main $argv} status]} {
        puts stderr "size: $status"
        exit 1
    }
    exit $status
}
