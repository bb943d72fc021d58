# Sizing step tests

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts size.tcl]
set cases [file join $root tests cases size]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] size-test-[pid]]
file mkdir $work

set targets [targets::read [file join $root targets ldo.tcl]]
set limits [file join $root signoff ldo.limits.toml]
set corners [spice::corners $limits]

# Figures of one corner from the committed report, with gain and full-load gain given
proc corner_figures {gain gain_low args} {
    set figures [dict create gain $gain hand_gain $gain gain10 $gain ea_ugf_hz 1.5e6 \
        swing_low 0.09 swing_high 1.10 gain_low $gain_low gain_high 170 \
        ea_i1_a 48e-9 ea_i2_a 160e-9 ea_ivin_a 220e-9 ea_offset_v 0.7e-3 ea_pg_v 0.65 \
        ea_v_x1 1.166 ea_v_x2 1.164 ea_v_d1 0.866 ea_v_o1 0.787 ea_v_tail 0.20]
    return [dict merge $figures $args]
}

# Results of the committed sizes: DC gains 3274, 3159, 2826 and full-load gains 3169, 3070, 2710
set committed [dict create \
    tt [corner_figures 3274 3169] ss [corner_figures 3159 3070] ff [corner_figures 2826 2710] \
    mismatch {offsets {} sigma 1.93e-3 corner tt}]

# Stand-in LDO figures in the shapes that lib/ldosize.tcl returns
set ldo_op {vout_v_1 1.2010 vout_v_2 1.1985 supply_ua_1 12.5 node_pg_2 0.45}
set ldo_currents {nbd 0.32 g1i 0.80 g1o 0.80 g2t 1.20 g2o 7.50}
set ldo_table {}
foreach {corner vin} {tt 1.3 ss 1.3 ff 1.5} {
    lappend ldo_table [dict create corner $corner vin $vin worst_pm 58.0 worst_load 1e-3 least_gm 14.0 \
        vout0 1.2010 vout1 1.1985 iq 12.5 load_reg 2.5 undershoot 62.0 overshoot 40.0 sink_ua 1.05 \
        pg_full 0.45 currents $ldo_currents]
}
set ldo_extra {
    {kind low corner tt level 0.9 load 0 pm 62.0 gm 15.0}
    {kind startup corner tt load none settle_us 18.0 bias_end 0.55}
}
set ldo_samples {{tt 1.3 1 {vout 1.2005 iq 12.4 sink 1.02 undershoot 61.0 pm_2 57.5 pm_3 55.0} {}}}
set ldo_spread {
    {tt 1.30} {vout {1.1950 3 1.2050 11} iq {11.8 5 13.1 2} sink {0.85 9 1.20 4}
        pm_2 {55.0 7 60.0 1} pm_3 {52.0 7 58.0 1} undershoot {58.0 1 66.0 7}}
}

# Replace the LDO benches and their judges with the stand-in figures. Each
# stub logs its call, so that a test can tell how far the LDO stage went.
proc stub_ldo {} {
    proc ldosize::simulate {folder sizes targets corners} {
        lappend ::ldo_calls simulate
        set ::ldo_simulated $sizes
        set results [dict create]
        foreach corner $corners {
            foreach vin $ldosize::supplies {
                dict set results [ldosize::run_name op $corner $vin] $::ldo_op
            }
        }
        return $results
    }
    proc ldosize::judge {folder results sizes targets corners limits} {
        lappend ::ldo_calls judge
        return [list $::ldo_table $::ldo_extra $::ldo_misses]
    }
    proc ldosize::mismatch {folder sizes targets cases samples seed} {
        lappend ::ldo_calls mismatch
        return $::ldo_samples
    }
    proc ldosize::judge_mismatch {samples targets limits} {
        lappend ::ldo_calls judge_mismatch
        return [list $::ldo_spread $::mismatch_misses]
    }
}

# Run size::main with the simulation replaced by the given results, and the
# LDO stage by the stand-in figures with the given misses, each {kind figure text}
proc run_main {results targets_file pending_file {ldo_misses {}} {mismatch_misses {}}} {
    global work limits root
    file delete -force $work/run
    file mkdir $work/run
    foreach name {sizes.tcl ea_report.txt ldo_report.txt} {
        set channel [open $work/run/$name w]
        puts $channel "committed $name"
        close $channel
    }
    set ::stubbed $results
    set ::ldo_misses $ldo_misses
    set ::mismatch_misses $mismatch_misses
    set ::ldo_calls {}
    set ::ldo_simulated {}
    set stubbed {size::first_counts size::simulate ldosize::simulate ldosize::judge ldosize::mismatch ldosize::judge_mismatch}
    foreach name $stubbed {
        rename $name ${name}_saved
    }
    proc size::first_counts {targets corners} {
        return {n_bias 2 n_vcp 1 n_tail 5 n_sink 15 n_in 4 n_mir 2 n_cas 2 n_vcpd 1 n_up 1}
    }
    proc size::simulate {folder counts targets corners} {
        return $::stubbed
    }
    stub_ldo
    try {
        set status [size::main [list -targets $targets_file -limits $limits -pending $pending_file \
            -tables [file join $root build tables] -work $work/run/build -sizes $work/run/sizes.tcl \
            -report $work/run/ea_report.txt -ldo_report $work/run/ldo_report.txt -iterations 1]]
    } finally {
        foreach name $stubbed {
            rename $name {}
            rename ${name}_saved $name
        }
    }
    return $status
}

# Return the sizes dict that a sizes.tcl file sets
proc read_sizes {path} {
    set interpreter [interp create -safe]
    try {
        set channel [open $path]
        $interpreter eval [read $channel]
        close $channel
        return [$interpreter eval {set sizes}]
    } finally {
        interp delete $interpreter
    }
}

proc first_line {path} {
    set channel [open $path]
    set line [gets $channel]
    close $channel
    return $line
}

proc grep_file {path pattern} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return [regexp -all -inline -line $pattern $text]
}

# make size with a target past reach

test size-1.1 {a target that is not met stops the run before the LDO stage and leaves the given sizes and reports} -match glob -body {
    set status [run_main $committed [file join $cases gain5000.tcl] [file join $cases pending_none.txt]]
    list $status [first_line $work/run/sizes.tcl] [first_line $work/run/ea_report.txt] \
        [first_line $work/run/ldo_report.txt] $::ldo_calls \
        [file exists $work/run/build/missed/sizes.tcl] \
        [llength [grep_file $work/run/build/missed/ea_report.txt {^Miss: }]]
} -result {1 {committed sizes.tcl} {committed ea_report.txt} {committed ldo_report.txt} {} 1 6} -output {*size: Miss: gain 2826 at ff, below the ea_gain target of 5000*}

test size-1.2 {misses whose rows give the best figures are pending and the sizes are written} -match glob -body {
    set status [run_main $committed [file join $cases gain5000.tcl] [file join $cases pending_best.txt]]
    list $status [string match "# LDO sizes*" [first_line $work/run/sizes.tcl]] \
        [llength [grep_file $work/run/ea_report.txt {^Pending: }]] \
        [llength [grep_file $work/run/ea_report.txt {^Miss: }]]
} -result {0 1 6 0} -output {*size: Pending: full-load gain 2710 at ff with PG at 0.3 V*}

test size-1.3 {a pending row for the DC gain alone leaves the full-load gain open} -match glob -body {
    set status [run_main $committed [file join $cases gain5000.tcl] [file join $cases pending_gain_only.txt]]
    list $status [first_line $work/run/sizes.tcl]
} -result {1 {committed sizes.tcl}} -output {*no pending row ldo:spec:psr_dc*}

test size-1.4 {a pending row without its best figure does not cover the miss} -match glob -body {
    run_main $committed [file join $cases gain5000.tcl] [file join $cases pending_no_best.txt]
} -result 1 -output {*pending row ldo:spec:ea_gain does not give its best figure as 'best gain 2826'*}

test size-1.5 {a best figure 0.99 % off the run's is taken, 1.03 % off is stale} -match glob -body {
    list [run_main $committed [file join $cases gain5000.tcl] [file join $cases pending_inside.txt]] \
        [run_main $committed [file join $cases gain5000.tcl] [file join $cases pending_stale.txt]]
} -result {0 1} -output {*gives 'best gain 2855', this run's is 'best gain 2826'*}

test size-1.6 {a row with a wildcard key covers the misses when it gives both best figures} -match glob -body {
    run_main $committed [file join $cases gain5000.tcl] [file join $cases pending_glob.txt]
} -result 0 -output {*Pending: gain 2826 at ff*ldo:\**}

test size-1.7 {a met target writes the sizes and clears an earlier run's missed folder} -match glob -body {
    run_main $committed [file join $cases gain5000.tcl] [file join $cases pending_none.txt]
    set status [run_main $committed [file join $root targets ldo.tcl] [file join $cases pending_none.txt]]
    list $status [file exists $work/run/build/missed] \
        [grep_file $work/run/ea_report.txt {^Misses: none$}]
} -result {0 0 {{Misses: none}}} -output *

test size-1.8 {a missing pending list fails} -body {
    run_main $committed [file join $root targets ldo.tcl] [file join $cases nothing.txt]
} -returnCodes error -match glob -result "*nothing.txt: pending list is missing or unreadable"

test size-1.9 {a pending row without a reason fails with its line} -body {
    run_main $committed [file join $root targets ldo.tcl] [file join $cases pending_garbled.txt]
} -returnCodes error -match glob -result "*pending_garbled.txt:3: cannot read pending row 'ldo:spec:psr_dc'*"

test size-1.10 {the committed pending list reads} -body {
    llength [size::read_pending [file join $root signoff pending]]
} -match regexp -result {^[1-9][0-9]*$}

# LDO stage after the amplifier

test size-1.11 {an LDO stage without a miss writes the ea and ldo counts it simulated and the LDO report} -match glob -body {
    set status [run_main $committed [file join $root targets ldo.tcl] [file join $cases pending_none.txt]]
    set sizes [read_sizes $work/run/sizes.tcl]
    list $status $::ldo_calls [dict keys $sizes] [expr {$sizes eq $::ldo_simulated}] \
        [dict exists $sizes ldo n_pass] [first_line $work/run/ldo_report.txt] \
        [grep_file $work/run/ldo_report.txt {^Misses: none$}]
} -result {0 {simulate judge mismatch judge_mismatch} {ea ldo} 1 1 {LDO schematic figures, generated by scripts/size.tcl (make size), round 1} {{Misses: none}}} -output {*size: wrote *sizes.tcl, *ea_report.txt and *ldo_report.txt*}

test size-1.12 {an LDO miss that no pending row covers leaves the given sizes and reports} -match glob -body {
    set status [run_main $committed [file join $root targets ldo.tcl] [file join $cases pending_none.txt] \
        {{undershoot 131.5 {undershoot 131.5 mV at ff, 1.5 V}}}]
    list $status [first_line $work/run/sizes.tcl] [first_line $work/run/ea_report.txt] \
        [first_line $work/run/ldo_report.txt] [dict keys [read_sizes $work/run/build/missed/sizes.tcl]] \
        [grep_file $work/run/build/missed/ldo_report.txt {^Miss: .*$}]
} -result {1 {committed sizes.tcl} {committed ea_report.txt} {committed ldo_report.txt} {ea ldo} {{Miss: undershoot 131.5 mV at ff, 1.5 V}}} -output {*no pending row ldo:spec:undershoot gives 'best undershoot 131.5 mV'*}

test size-1.13 {a mismatch miss that no pending row covers leaves the given sizes} -match glob -body {
    set status [run_main $committed [file join $root targets ldo.tcl] [file join $cases pending_none.txt] \
        {} {{mm_sink -0.05 {no standing sink under mismatch at tt 1.30 V, sample 4}}}]
    list $status [first_line $work/run/sizes.tcl] [first_line $work/run/ldo_report.txt] $::ldo_calls
} -result {1 {committed sizes.tcl} {committed ldo_report.txt} {simulate judge mismatch judge_mismatch}} -output {*size: Miss: no standing sink under mismatch at tt 1.30 V, sample 4*}

test size-1.14 {an LDO miss whose row gives its best figure is pending and the sizes are written} -match glob -body {
    set status [run_main $committed [file join $root targets ldo.tcl] [file join $cases pending_ldo.txt] \
        {{undershoot 131.5 {undershoot 131.5 mV at ff, 1.5 V}}}]
    list $status [dict keys [read_sizes $work/run/sizes.tcl]] \
        [llength [grep_file $work/run/ldo_report.txt {^Pending: undershoot 131.5 mV at ff, 1.5 V }]]
} -result {0 {ea ldo} 1} -output {*size: Pending: undershoot 131.5 mV at ff, 1.5 V*}

# worst of each kind of miss

test size-2.1 {the worst gain miss is the least, in either order} -body {
    set results [dict create tt [corner_figures 2900 3000] ss [corner_figures 2800 3000]]
    list [size::worst_misses {{gain tt} {gain ss}} $results $targets] \
        [size::worst_misses {{gain ss} {gain tt}} $results $targets]
} -result {{gain 2800} {gain 2800}}

test size-2.2 {the worst current miss is the ratio farthest from 1, in either order} -body {
    set results [dict create tt [corner_figures 3000 3000 ea_i1_a 105e-9] ss [corner_figures 3000 3000 ea_i2_a 60e-9]]
    set misses {{current tt ea_i1_a} {current ss ea_i2_a}}
    lmap pair [list [size::worst_misses $misses $results $targets] \
        [size::worst_misses [lreverse $misses] $results $targets]] {format "%s %.2f" {*}$pair}
} -result {{current 0.40} {current 0.40}}

test size-2.3 {the worst headroom miss is the least, in either order} -body {
    set results [dict create ff [corner_figures 3000 3000 ea_v_tail 0.080 ea_pg_v 0.070]]
    set misses {{headroom ff mt} {headroom ff ms}}
    lmap pair [list [size::worst_misses $misses $results $targets] \
        [size::worst_misses [lreverse $misses] $results $targets]] {format "%s %.1f" {*}$pair}
} -result {{headroom 70.0} {headroom 70.0}}

# judgement just past each limit

# 3 kT/q is 92.6 mV at 85 C and 77.6 mV at 27 C
test size-3.1 {a first-stage current just over 2 times is a miss, just under is not} -match glob -body {
    set results [dict create tt [corner_figures 3000 3000 ea_i1_a 100.1e-9] \
        ss [corner_figures 3000 3000 ea_i1_a 99.9e-9] mismatch {sigma 2e-3 corner tt}]
    size::judge $results $targets {{name tt temp 27} {name ss temp -40}}
} -result {{current tt ea_i1_a}} -output {*least DC gain 3000*}

test size-3.2 {a second-stage current just under 0.5 times is a miss, just over is not} -match glob -body {
    set results [dict create tt [corner_figures 3000 3000 ea_i2_a 75.1e-9] \
        ss [corner_figures 3000 3000 ea_i2_a 74.9e-9] mismatch {sigma 2e-3 corner tt}]
    size::judge $results $targets {{name tt temp 27} {name ss temp -40}}
} -result {{current ss ea_i2_a}} -output *

test size-3.3 {a tail just under 3 kT/q is a miss, just over it is not} -match glob -body {
    set results [dict create ff [corner_figures 3000 3000 ea_v_tail 0.0925] \
        tt [corner_figures 3000 3000 ea_v_tail 0.0777] mismatch {sigma 2e-3 corner tt}]
    size::judge $results $targets {{name ff temp 85} {name tt temp 27}}
} -result {{headroom ff mt}} -output *

test size-3.4 {a sink just under 3 kT/q is a miss, just over it is not} -match glob -body {
    set results [dict create ff [corner_figures 3000 3000 ea_pg_v 0.0927] \
        tt [corner_figures 3000 3000 ea_pg_v 0.0769] mismatch {sigma 2e-3 corner tt}]
    size::judge $results $targets {{name ff temp 85} {name tt temp 27}}
} -result {{headroom tt ms}} -output *

test size-3.5 {the full-load gain is judged against ea_gain, the no-load gain is not} -match glob -body {
    set results [dict create tt [corner_figures 3000 999.9 gain_high 100] \
        ss [corner_figures 3000 1000.1 gain_high 100] mismatch {sigma 2e-3 corner tt}]
    size::judge $results $targets {{name tt temp 27} {name ss temp -40}}
} -result {{full_load_gain tt}} -output *

test size-3.6 {a full-load gain of the wrong sign is a miss} -match glob -body {
    set results [dict create tt [corner_figures 3000 -3000] mismatch {sigma 2e-3 corner tt}]
    size::judge $results $targets {{name tt temp 27}}
} -result {{full_load_gain tt}} -output *

test size-3.7 {the miss text gives the figure, the corner and the limit} -body {
    set results [dict create ff [corner_figures 3000 3000 ea_v_tail 0.0801]]
    size::miss_text {headroom ff mt} $results $targets {{name ff temp 85}}
} -result {headroom of mt 80 mV at ff, below 3 kT/q of 93 mV}

# typical corner

test size-4.1 {the typical corner is the tt-process one in any order} -body {
    list [dict get [size::typical $corners] name] [dict get [size::typical [lreverse $corners]] name]
} -result {tt tt}

test size-4.2 {corners without a tt process fail} -body {
    size::typical {{name ss process ss} {name ff process ff}}
} -returnCodes error -result "corners ss, ff hold no tt-process corner"

# first counts from stubbed tables

# The stub gives each corner its own VGS. The cascode-bias diode gains 10 mV per
# stacked unit. At ss five units give 80 mV, just under 4 kT/q (80.4 mV at -40 C), so
# six are needed. The pull-up
# loses 20 mV per unit at ff, and only one unit keeps 10 kT/q (309 mV at 85 C).
proc stub_vgs {cell corner current count} {
    set name [dict get $corner name]
    switch -- $cell {
        ea_plong {
            return [expr {[dict get {tt 0.50 ss 0.40 ff 0.50} $name] + $current / 1e-6}]
        }
        ea_pcas {
            return [dict get {tt 0.38 ss 0.37 ff 0.38} $name]
        }
        ea_pup {
            if {[info exists ::pullup_vgs]} {
                return [dict get $::pullup_vgs $name]
            }
            return [expr {[dict get {tt 0.30 ss 0.30 ff 0.34} $name] - 0.02 * $count}]
        }
    }
    error "stub_vgs: no VGS for cell $cell"
}

# Drain current density of the input pair at 0.85 times the peak gm/ID, by process
proc stub_lookup {device corner width length drain by value} {
    return [dict create vgs 0.3 id_w [dict get $::densities $corner]]
}

proc with_stubs {script} {
    rename size::vgs size::vgs_saved
    rename gmid::range gmid::range_saved
    rename gmid::lookup gmid::lookup_saved
    proc size::vgs {args} {
        stub_vgs {*}$args
    }
    proc gmid::range {args} {
        return {1 25}
    }
    proc gmid::lookup {args} {
        stub_lookup {*}$args
    }
    try {
        return [uplevel 1 $script]
    } finally {
        rename size::vgs {}
        rename gmid::range {}
        rename gmid::lookup {}
        rename size::vgs_saved size::vgs
        rename gmid::range_saved gmid::range
        rename gmid::lookup_saved gmid::lookup
    }
}

test size-5.1 {the stack and pull-up are set by their worst corner, in either order} -match glob -body {
    set ::densities {tt 1e-8 ss 1e-8 ff 1e-8}
    with_stubs {
        set forward [size::first_counts $targets $corners]
        set backward [size::first_counts $targets [lreverse $corners]]
    }
    list [dict get $forward n_vcpd] [dict get $forward n_up] [dict get $backward n_vcpd] [dict get $backward n_up]
} -result {6 1 6 1} -output *

# At tt 25 nA / 1e-9 A/um needs 25 um, 13 units of 2 um; the ss density would give 3
test size-5.2 {the input pair is sized by gm at the tt corner whatever the order} -match glob -body {
    set ::densities {tt 1e-9 ss 5e-9 ff 5e-9}
    with_stubs {
        set forward [size::first_counts $targets $corners]
        set shuffled [size::first_counts $targets [list [lindex $corners 1] [lindex $corners 0] [lindex $corners 2]]]
    }
    list [dict get $forward n_in] [dict get $shuffled n_in]
} -result {13 13} -output *

# Units of 2 x 4 um: 16.0 um2 takes exactly 2, 16.1 um2 needs 3
test size-5.3 {the pair is sized by area when that needs more units, just past a whole unit} -match glob -body {
    set ::densities {tt 1e-8 ss 1e-8 ff 1e-8}
    with_stubs {
        set exact [size::first_counts [dict replace $targets ea_pair_wl 16.0] $corners]
        set over [size::first_counts [dict replace $targets ea_pair_wl 16.1] $corners]
    }
    list [dict get $exact n_in] [dict get $over n_in]
} -result {2 3} -output *

# Run a script and return what the size procs printed, one line each.
# A proc size::puts shadows the global puts inside the size namespace.
proc capture_size_output {script} {
    set ::captured {}
    proc ::size::puts {args} {
        lappend ::captured [lindex $args end]
    }
    try {
        uplevel 1 $script
    } finally {
        rename ::size::puts {}
    }
    return [join $::captured \n]
}

# 10 kT/q is 258.6 mV at tt and 308.6 mV at ff
test size-5.4 {one pull-up unit short of 10 kT/q names the corner of the largest shortfall, in either order} -body {
    set report {}
    foreach vgs {{tt 0.255 ss 0.3 ff 0.29} {tt 0.24 ss 0.3 ff 0.305}} {
        set ::pullup_vgs $vgs
        foreach order [list $corners [lreverse $corners]] {
            with_stubs {
                set ::densities {tt 1e-8 ss 1e-8 ff 1e-8}
                set output [capture_size_output {size::first_counts $targets $order}]
            }
            regexp -line {^size: first counts: one pull-up.*$} $output line
            lappend report $line
        }
    }
    unset ::pullup_vgs
    join $report \n
} -result [join {
    {size: first counts: one pull-up unit leaves a VSG of 290 mV at ff, under 10 kT/q (309 mV); 1 taken}
    {size: first counts: one pull-up unit leaves a VSG of 290 mV at ff, under 10 kT/q (309 mV); 1 taken}
    {size: first counts: one pull-up unit leaves a VSG of 240 mV at tt, under 10 kT/q (259 mV); 1 taken}
    {size: first counts: one pull-up unit leaves a VSG of 240 mV at tt, under 10 kT/q (259 mV); 1 taken}} \n]

# lookup errors

proc with_lookup {code message script} {
    rename gmid::lookup gmid::lookup_saved
    proc gmid::lookup {args} [list throw $code $message]
    try {
        return [uplevel 1 $script]
    } finally {
        rename gmid::lookup {}
        rename gmid::lookup_saved gmid::lookup
    }
}

test size-6.1 {a point off the table gives no VGS} -body {
    with_lookup {GMID RANGE} "t.tbl:3: id_w 1e-3 is outside 1e-12 to 1e-6" {
        size::vgs ea_plong {name tt process tt} 1e-3 1
    }
} -result {}

test size-6.2 {a damaged table fails with its file and line} -body {
    with_lookup {GMID TABLE} "t.tbl:12: expected 7 columns, found 3" {
        size::vgs ea_plong {name tt process tt} 1e-8 1
    }
} -returnCodes error -result "t.tbl:12: expected 7 columns, found 3"

test size-6.3 {a missing table folder fails with the table's path} -setup {
    gmid::configure -dir [file join $work no-tables]
} -body {
    size::vgs ea_plong {name tt process tt} 1e-8 1
} -cleanup {
    gmid::configure -dir [file join $root build tables]
} -returnCodes error -match glob -result "*no-tables/pfet_01v8_lvt/tt_W0.42_L4_vds0.3.tbl: table is missing*"

test size-6.4 {a real point far off the table gives no VGS} -setup {
    gmid::configure -dir [file join $root build tables]
} -body {
    size::vgs ea_plong {name tt process tt} 1e-3 1
} -result {}

# 150 nA through two pull-up units of 2 um is 37.5 nA/um
test size-6.5 {a leaf cell is looked up at its own width, L and process, at its density} -body {
    rename gmid::lookup gmid::lookup_saved
    proc gmid::lookup {args} {
        set ::looked_up $args
        return {vgs 0.42}
    }
    try {
        set vgs [size::vgs ea_pup {name slow process ss} 150e-9 2]
    } finally {
        rename gmid::lookup {}
        rename gmid::lookup_saved gmid::lookup
    }
    lassign $::looked_up device corner width length drain by density
    list $vgs $device $corner $width $length $drain $by [format %.4g $density]
} -result {0.42 pfet_01v8_lvt ss 2 1 0.3 id_w 3.75e-08}

test size-6.6 {a leaf cell whose width has no tables fails with GMID GRID} -setup {
    set saved $ea::units
    dict set ea::units ea_pup w 0.5
} -body {
    size::vgs ea_pup {name tt process tt} 150e-9 1
} -cleanup {
    set ea::units $saved
} -returnCodes error -result {gmid: w 0.5 of pfet_01v8_lvt has no tables (table widths 0.42 1.75 2 4 7.5 8; add it to gmid::widths in lib/gmid.tcl and run make tables)}

if {![info exists ::keep]} {test size-9.1 {a pending row may name a schematic item of a row} -body {
    set path [file join $work pending_item.txt]
    set channel [open $path w]
    puts $channel "ldo:spec:vout/schematic  the op bench at ss gives no value"
    close $channel
    lindex [size::read_pending $path] 0 0
} -result {ldo:spec:vout/schematic}

file delete -force $work}
cleanupTests
