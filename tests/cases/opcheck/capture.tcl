# Operating-point captures of the sign-off loop deck

set root [file normalize [file join [file dirname [info script]] .. .. ..]]
foreach library {targets spice netlist ldo ldobench opcheck} {
    source [file join $root lib $library.tcl]
}
set here [file join $root tests cases opcheck]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] opcheck-capture-[pid]]

# Counts of the LDO as first sized around the amplifier
set ea_counts {n_bias 2 n_vcp 1 n_tail 5 n_sink 15 n_in 3 n_mir 2 n_cas 2 n_vcpd 1 n_up 2}
set ldo_counts {n_nref 8 n_pbd 4 n_nbd 4 n_pbc 4 n_ncd 1 n_sdd 4 n_sdm 2 n_skd 1 n_skx 6 n_pass 18
    n_r2 38 n_r1 38 n_cr1 8 n_cp1 5 n_cp2 25 n_cg2a 3 n_chf 5 n_co1 1 n_cl 49 n_cnc 0 n_pbo 16 n_g2t 15
    n_g1i 10 n_skf 2 n_g2in 2 n_g2d 5 n_g2o 63 n_g1d 7 n_g1o 7 n_g2c 30 n_rg2b 2 n_rg1b 9 n_rg1i 4 n_sdo 2}

set targets [targets::read [file join $root targets ldo.tcl]]
set corners [dict create]
foreach corner [spice::corners [file join $root signoff ldo.limits.toml]] {
    dict set corners [dict get $corner name] $corner
}

# Return the sign-off loop deck with the kit models, vdd and iload that sign-off
# would supply, placed below its title line
proc loop_deck {corner mismatch seed} {
    global targets
    set deck [ldobench::signoff_loop $targets]
    set title [string range $deck 0 [string first \n $deck]]
    set body [string range $deck [string length $title] end]
    set head [spice::models $corner $mismatch 1]
    append head ".param vdd=[dict get $corner vdd] iload=0\n"
    if {$seed ne ""} {
        # solve from zero by plain op, without the nodeset
        append head ".option seed=$seed\n"
        regsub -line {^\.nodeset .*\n} $body "" body
    }
    append head ".include cells.spice\n"
    return $title$head$body
}

# Run one deck in a fresh folder and return the folder
proc run_deck {name text} {
    global ea_counts ldo_counts scratch
    set folder [file join $scratch $name]
    file delete -force $folder
    netlist::write [file join $folder cells.spice] "[netlist::ea $ea_counts][ldo::netlist $ldo_counts]"
    set deck [netlist::write [file join $folder bench_loop.sp] $text]
    puts "capture: running ngspice -b on $deck"
    lassign [spice::run [list $deck]] folder output
    if {[catch {spice::figures $folder $output} message]} {
        puts "capture: $name: $message"
    }
    return $folder
}

# Return the problems that opcheck finds in a captured op.txt
proc check {path} {
    set figures [opcheck::read $path]
    return [opcheck::problems $figures [dict get $figures vin_v] [dict get $figures nominal_ua]]
}

switch -- [lindex $argv 0] {
    good {
        # run tt without mismatch, with the deck's own nodeset
        set folder [run_deck good [loop_deck [dict get $corners tt] 0 ""]]
        set problems [check [file join $folder op.txt]]
        puts "capture: tt point: [expr {[llength $problems] ? [join $problems {; }] : {no problem}}]"
        file copy -force [file join $folder op.txt] [file join $here good_op.txt]
        puts "capture: wrote [file join $here good_op.txt]"
    }
    false {
        # try ss with mismatch, seed by seed, until a point fails the check
        lassign [lrange $argv 1 2] first last
        set found ""
        for {set seed $first} {$seed <= $last} {incr seed} {
            set folder [run_deck seed$seed [loop_deck [dict get $corners ss] 1 $seed]]
            set path [file join $folder op.txt]
            if {![file exists $path]} {
                puts "capture: seed $seed wrote no op.txt"
                continue
            }
            set problems [check $path]
            puts "capture: seed $seed: [expr {[llength $problems] ? [join $problems {; }] : {no problem}}]"
            if {[llength $problems] > 0} {
                file copy -force $path [file join $here false_op.txt]
                puts "capture: wrote [file join $here false_op.txt] from seed $seed"
                set found $seed
                break
            }
            file delete -force $folder
        }
        if {$found eq ""} {
            puts "capture: no false point at ss in seeds $first to $last"
        }
    }
    model {
        # copy the good point with G1's output at R36's -1213 V and the supply current at 4600 uA
        set channel [open [file join $here good_op.txt]]
        set text [read $channel]
        close $channel
        set count 0
        incr count [regsub -line {^node_g1o = .*$} $text "node_g1o = -1.213000e+03" text]
        incr count [regsub -line {^supply_ua = .*$} $text "supply_ua = 4.600000e+03" text]
        if {$count != 2} {
            puts stderr "capture: good_op.txt lacks node_g1o or supply_ua"
            exit 1
        }
        netlist::write [file join $here false_op.txt] $text
        puts "capture: wrote [file join $here false_op.txt] from good_op.txt"
    }
    default {
        puts stderr "usage: tclsh tests/cases/opcheck/capture.tcl good | false FIRST LAST | model"
        exit 2
    }
}
file delete -force $scratch
