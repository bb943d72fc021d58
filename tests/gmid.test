# gm/ID table tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {start pass error}
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib gmid.tcl]
set cases [file join $root tests cases gmid]
set tclsh [info nameofexecutable]

set tmpRoot [expr {[info exists env(TMPDIR)] && $env(TMPDIR) ne "" ? $env(TMPDIR) : "/tmp"}]
set work [file join $tmpRoot gmid-test-[pid]]
file delete -force $work
file mkdir $work
set tables [file join $work tables]

# Build the tt tables of both devices, two sweeps at a time
proc build-tables {} {
    global tclsh root tables
    set pipes {}
    foreach device {nfet_01v8_lvt pfet_01v8_lvt} {
        puts "gmid.test: sweeping $device tt into $tables"
        lappend pipes $device [open |[list $tclsh [file join $root scripts tables.tcl] \
            $device tt $tables 2>@1]]
    }
    set failures {}
    foreach {device pipe} $pipes {
        set output [read $pipe]
        puts -nonewline $output
        if {[catch {close $pipe} message]} {
            lappend failures "$device: [string trim $output] $message"
        }
    }
    return [join $failures \n]
}
set buildError [build-tables]
gmid::configure -dir $tables

# Simulate single devices in a run folder of their own. At VGS 0.6 V,
# VDS 0.3 V and L 1 um: W 10 um in two fingers (the table's finger width) and
# W 3 um. At VGS 0.65 V, VDS 0.45 V and L 0.75 um, off the grid: W 5 um.
proc simulate-point {device} {
    global work
    set sign [expr {[string match pfet* $device] ? -1 : 1}]
    set model sky130_fd_pr__$device
    set runDir [file join $work run point_$device]
    file mkdir $runDir
    set pdkRoot [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set pdk [expr {[info exists ::env(PDK)] && $::env(PDK) ne "" ? $::env(PDK) : "sky130A"}]
    set deck [list "* $model operating point check" \
        ".lib [file join $pdkRoot $pdk libs.tech combined sky130.lib.spice] tt" \
        ".option seed=1" ".temp 27" \
        "vg g 0 [expr {$sign * 0.6}]" "vd d 0 [expr {$sign * 0.3}]" \
        "xfingers d g 0 0 $model w=10 l=1 nf=2" \
        "xnarrow d g 0 0 $model w=3 l=1 nf=1" \
        "vgmid gmid 0 [expr {$sign * 0.65}]" "vdmid dmid 0 [expr {$sign * 0.45}]" \
        "xmiddle dmid gmid 0 0 $model w=5 l=0.75 nf=1" \
        ".control" "set num_threads=1" "op"]
    foreach name {xfingers xnarrow xmiddle} {
        foreach quantity {id gm cgg} {
            lappend deck "echo point $name $quantity \$&@m.$name.m$model\[$quantity\]"
        }
    }
    lappend deck "quit" ".endc" ".end"
    set handle [open [file join $runDir point.spice] w]
    puts $handle [join $deck \n]
    close $handle
    set handle [open [file join $runDir .spiceinit] w]
    puts $handle "set ngbehavior=hsa\nset ng_nomodcheck"
    close $handle
    return [open |[list sh -c {cd "$1" && exec ngspice -b point.spice} sh $runDir 2>@1]]
}

proc collect-point {pipe} {
    set output [read $pipe]
    if {[catch {close $pipe} message]} {
        return -code error "ngspice failed: $message\n$output"
    }
    set result {}
    foreach line [split $output \n] {
        if {[regexp {^point (\S+) (\S+) (\S+)$} [string trim $line] -> name quantity value]} {
            dict set result $name $quantity [expr {abs($value)}]
        }
    }
    foreach name {xfingers xnarrow xmiddle} {
        foreach quantity {id gm cgg} {
            if {![dict exists $result $name $quantity]} {
                return -code error "ngspice printed no $name $quantity\n$output"
            }
        }
    }
    return $result
}

puts "gmid.test: simulating single devices at one bias"
set pointPipes {}
foreach device {nfet_01v8_lvt pfet_01v8_lvt} {
    dict set pointPipes $device [simulate-point $device]
}
set points {}
foreach device {nfet_01v8_lvt pfet_01v8_lvt} {
    if {[catch {collect-point [dict get $pointPipes $device]} result]} {
        dict set points $device error $result
    } else {
        dict set points $device $result
    }
}

# Compare a table point with one simulated instance, within 2 %
proc check-point {device name width} {
    global points
    set point [dict get $points $device]
    if {[dict exists $point error]} {
        return [dict get $point error]
    }
    set table [gmid::lookup $device tt 1 0.3 vgs 0.6]
    set id [dict get $point $name id]
    set simulated [dict create id_w [expr {$id / $width}] \
        gm_id [expr {[dict get $point $name gm] / $id}]]
    set report {}
    foreach column {id_w gm_id} {
        set expected [dict get $simulated $column]
        set error [expr {abs([dict get $table $column] / $expected - 1)}]
        if {$error > 0.02} {
            lappend report [format "%s table %.4g simulated %.4g (%.1f %%)" \
                $column [dict get $table $column] $expected [expr {100 * $error}]]
        }
    }
    return [join $report \n]
}

proc table-path {device corner length drain} {
    global tables
    return [file join $tables $device ${corner}_L${length}_vds$drain.tbl]
}

# Return the line number of the first row whose column matches a value
proc row-line {path column value} {
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set index [lsearch {vgs id_w gm_id gm_gds ft cgg_w} $column]
    set number 0
    foreach line $lines {
        incr number
        if {![string match #* $line] && [lindex $line $index] == $value} {
            return $number
        }
    }
    return 0
}

proc within {value a b} {
    set low [expr {min($a, $b)}]
    set high [expr {max($a, $b)}]
    return [expr {$value > $low && $value < $high}]
}

proc close-to {a b tolerance} {
    return [expr {abs($a - $b) <= $tolerance * max(abs($a), abs($b))}]
}

proc lookup-error {args} {
    catch {gmid::lookup {*}$args} message
    return $message
}

set nfetL1 [table-path nfet_01v8_lvt tt 1 0.3]

# Table build

test gmid-1.1 {sweeps of both devices at tt succeed} -body {
    set buildError
} -result {}

test gmid-1.2 {every device has 15 tt tables} -body {
    list [llength [glob -nocomplain -directory [file join $tables nfet_01v8_lvt] tt_*.tbl]] \
        [llength [glob -nocomplain -directory [file join $tables pfet_01v8_lvt] tt_*.tbl]]
} -result {15 15}

test gmid-1.3 {a table has its header and 131 rows from 0 to 1.3 V} -body {
    set handle [open $nfetL1]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    list [lrange $lines 2 8] [llength $lines] [lindex $lines 9 0] [lindex $lines end 0]
} -result {{{# device sky130_fd_pr__nfet_01v8_lvt} {# corner tt} {# temp 27} {# l 1} {# vds 0.3} {# w 5} {# columns vgs id_w gm_id gm_gds ft cgg_w}} 140 0.000 1.300}

# Table against single-device simulation

test gmid-2.1 {nfet table matches a two-finger W 10 device} -body {
    check-point nfet_01v8_lvt xfingers 10
} -result {}

test gmid-2.2 {pfet table matches a two-finger W 10 device} -body {
    check-point pfet_01v8_lvt xfingers 10
} -result {}

test gmid-2.3 {nfet table matches a single-finger W 3 device} -body {
    check-point nfet_01v8_lvt xnarrow 3
} -result {}

test gmid-2.4 {pfet table matches a single-finger W 3 device} -body {
    check-point pfet_01v8_lvt xnarrow 3
} -result {}

# Range edges

test gmid-3.1 {gm_id just above the peak fails at the peak row} -body {
    lassign [gmid::range nfet_01v8_lvt tt 1 0.3 gm_id] low high
    set line [row-line $nfetL1 gm_id $high]
    string match "$nfetL1:$line: gm_id * is outside * to *" \
        [lookup-error nfet_01v8_lvt tt 1 0.3 gm_id [expr {$high * 1.001}]]
} -result 1

test gmid-3.2 {gm_id just below the last row fails at the last row} -body {
    lassign [gmid::range nfet_01v8_lvt tt 1 0.3 gm_id] low high
    lookup-error nfet_01v8_lvt tt 1 0.3 gm_id [expr {$low * 0.999}]
} -match glob -result "$nfetL1:140: gm_id * is outside * to *"

test gmid-3.3 {gm_id at both ends of its range succeeds} -body {
    lassign [gmid::range nfet_01v8_lvt tt 1 0.3 gm_id] low high
    list [dict get [gmid::lookup nfet_01v8_lvt tt 1 0.3 gm_id $high] gm_id] \
        [dict get [gmid::lookup nfet_01v8_lvt tt 1 0.3 gm_id $low] vgs]
} -match glob -result {* 1.3}

test gmid-3.4 {vgs just above 1.3 V fails at the last row} -body {
    lookup-error nfet_01v8_lvt tt 1 0.3 vgs 1.301
} -result "$nfetL1:140: vgs 1.301 is outside 0 to 1.3"

test gmid-3.5 {vgs just below 0 V fails at the first row} -body {
    lookup-error nfet_01v8_lvt tt 1 0.3 vgs -0.001
} -result "$nfetL1:10: vgs -0.001 is outside 0 to 1.3"

test gmid-3.6 {id_w just past each end fails at that end} -body {
    lassign [gmid::range pfet_01v8_lvt tt 2 0.6 id_w] low high
    set path [table-path pfet_01v8_lvt tt 2 0.6]
    list [string match "$path:10: id_w *" [lookup-error pfet_01v8_lvt tt 2 0.6 id_w [expr {$low * 0.99}]]] \
        [string match "$path:140: id_w *" [lookup-error pfet_01v8_lvt tt 2 0.6 id_w [expr {$high * 1.01}]]]
} -result {1 1}

test gmid-3.7 {L just above 4 um fails at the L 4 table} -body {
    lookup-error nfet_01v8_lvt tt 4.01 0.3 vgs 0.6
} -result "[table-path nfet_01v8_lvt tt 4 0.3]:6: l 4.01 is outside 0.35 to 4"

test gmid-3.8 {L just below 0.35 um fails at the L 0.35 table} -body {
    lookup-error nfet_01v8_lvt tt 0.34 0.3 vgs 0.6
} -result "[table-path nfet_01v8_lvt tt 0.35 0.3]:6: l 0.34 is outside 0.35 to 4"

test gmid-3.9 {VDS just past each end fails at the edge table} -body {
    list [lookup-error pfet_01v8_lvt tt 1 0.61 vgs 0.6] \
        [lookup-error pfet_01v8_lvt tt 1 0.09 vgs 0.6]
} -result [list "[table-path pfet_01v8_lvt tt 1 0.6]:7: vds 0.61 is outside 0.1 to 0.6" \
    "[table-path pfet_01v8_lvt tt 1 0.1]:7: vds 0.09 is outside 0.1 to 0.6"]

test gmid-3.10 {a gm_id above the peak of one blended table fails at that table} -body {
    lassign [gmid::range nfet_01v8_lvt tt 0.5 0.3 gm_id] low high
    lassign [gmid::range nfet_01v8_lvt tt 1 0.3 gm_id] lowLong highLong
    lookup-error nfet_01v8_lvt tt 0.75 0.3 gm_id [expr {($high + $highLong) / 2}]
} -match glob -result "[table-path nfet_01v8_lvt tt 0.5 0.3]:10: gm_id * is outside * to 28.46"

# Missing and garbled tables

test gmid-4.1 {a table directory without tables fails naming the file} -setup {
    file mkdir [file join $work empty]
    gmid::configure -dir [file join $work empty]
} -body {
    lookup-error nfet_01v8_lvt tt 1 0.3 vgs 0.6
} -cleanup {
    gmid::configure -dir $tables
} -result "[file join $work empty nfet_01v8_lvt tt_L1_vds0.3.tbl]: table is missing (build it with make tables)"

test gmid-4.2 {a corner that was not built fails naming the file} -body {
    lookup-error nfet_01v8_lvt ss 1 0.3 vgs 0.6
} -result "[table-path nfet_01v8_lvt ss 1 0.3]: table is missing (build it with make tables)"

proc case-error {name args} {
    global cases tables
    gmid::configure -dir [file join $cases $name]
    set message [lookup-error nfet_01v8_lvt tt 1 0.3 {*}$args]
    gmid::configure -dir $tables
    return $message
}

proc case-path {name} {
    global cases
    return [file join $cases $name nfet_01v8_lvt tt_L1_vds0.3.tbl]
}

test gmid-5.1 {the intact case table is read} -body {
    case-error good vgs 0.52
} -result {vgs 0.52 id_w 6.339578e-7 gm_id 19.01453 gm_gds 66.2808 ft 402704000.0 cgg_w 4.764091e-15}

test gmid-5.2 {a row that does not parse fails at its line} -body {
    case-error bad_row vgs 0.52
} -result "[case-path bad_row]:12: id_w is not a number: 2.4e-07x"

test gmid-5.3 {a row with five columns fails at its line} -body {
    case-error short_row vgs 0.52
} -result "[case-path short_row]:13: expected 6 columns, found 5"

test gmid-5.4 {a table without header fails at line 1} -body {
    case-error no_header vgs 0.52
} -result "[case-path no_header]:1: header missing (expected \"# gm/ID table\")"

test gmid-5.5 {a header naming another device fails at its line} -body {
    case-error wrong_device vgs 0.52
} -result "[case-path wrong_device]:3: header names device sky130_fd_pr__pfet_01v8_lvt, expected sky130_fd_pr__nfet_01v8_lvt"

test gmid-5.6 {a header naming another corner fails at its line} -body {
    case-error wrong_corner vgs 0.52
} -result "[case-path wrong_corner]:4: header names corner ss, expected tt"

# Interpolation

test gmid-6.1 {L between two grid values lies between their results} -body {
    set short [gmid::lookup nfet_01v8_lvt tt 0.5 0.3 vgs 0.6]
    set long [gmid::lookup nfet_01v8_lvt tt 1 0.3 vgs 0.6]
    set middle [gmid::lookup nfet_01v8_lvt tt 0.75 0.3 vgs 0.6]
    set outside {}
    foreach column {id_w gm_id gm_gds ft cgg_w} {
        if {![within [dict get $middle $column] [dict get $short $column] [dict get $long $column]]} {
            lappend outside $column
        }
    }
    set outside
} -result {}

test gmid-6.2 {L between two grid values by gm_id gives vgs between theirs} -body {
    set short [gmid::lookup pfet_01v8_lvt tt 2 0.6 gm_id 12]
    set long [gmid::lookup pfet_01v8_lvt tt 4 0.6 gm_id 12]
    set middle [gmid::lookup pfet_01v8_lvt tt 3 0.6 gm_id 12]
    list [within [dict get $middle vgs] [dict get $short vgs] [dict get $long vgs]] \
        [within [dict get $middle id_w] [dict get $short id_w] [dict get $long id_w]] \
        [dict get $middle gm_id]
} -result {1 1 12.0}

test gmid-6.3 {VDS between two grid values lies between their results} -body {
    set low [gmid::lookup pfet_01v8_lvt tt 1 0.3 vgs 0.7]
    set high [gmid::lookup pfet_01v8_lvt tt 1 0.6 vgs 0.7]
    set middle [gmid::lookup pfet_01v8_lvt tt 1 0.45 vgs 0.7]
    list [within [dict get $middle id_w] [dict get $low id_w] [dict get $high id_w]] \
        [within [dict get $middle gm_gds] [dict get $low gm_gds] [dict get $high gm_gds]]
} -result {1 1}

test gmid-6.4 {L and VDS on the grid use that table alone} -body {
    expr {[gmid::lookup nfet_01v8_lvt tt 1.0 0.30 vgs 0.6] eq [gmid::lookup nfet_01v8_lvt tt 1 0.3 vgs 0.6]}
} -result 1

test gmid-6.5 {a table row is returned exactly} -body {
    gmid::lookup nfet_01v8_lvt tt 1 0.3 vgs 0.5
} -match glob -result {vgs 0.5 id_w * gm_id *}

# Compare a lookup by simulated gm_id at L 0.75 um, VDS 0.45 V with the
# simulated W 5 um device, within 5 %
proc check-middle {device} {
    global points
    set point [dict get $points $device]
    if {[dict exists $point error]} {
        return [dict get $point error]
    }
    set id [dict get $point xmiddle id]
    set gm [dict get $point xmiddle gm]
    set simulated [dict create vgs 0.65 id_w [expr {$id / 5.0}] \
        ft [expr {$gm / (2 * acos(-1) * [dict get $point xmiddle cgg])}]]
    set table [gmid::lookup $device tt 0.75 0.45 gm_id [expr {$gm / $id}]]
    set report {}
    foreach column {vgs id_w ft} {
        set expected [dict get $simulated $column]
        set error [expr {abs([dict get $table $column] / $expected - 1)}]
        if {$error > 0.05} {
            lappend report [format "%s table %.4g simulated %.4g (%.1f %%)" \
                $column [dict get $table $column] $expected [expr {100 * $error}]]
        }
    }
    return [join $report \n]
}

test gmid-6.6 {nfet lookup between grid L and VDS matches a simulated device} -body {
    check-middle nfet_01v8_lvt
} -result {}

test gmid-6.7 {pfet lookup between grid L and VDS matches a simulated device} -body {
    check-middle pfet_01v8_lvt
} -result {}

test gmid-6.8 {the linear scale blends L 0.75 um as the mean of L 0.5 and 1 um} -setup {
    gmid::configure -scale linear
} -body {
    set short [gmid::lookup nfet_01v8_lvt tt 0.5 0.3 vgs 0.6]
    set long [gmid::lookup nfet_01v8_lvt tt 1 0.3 vgs 0.6]
    set middle [gmid::lookup nfet_01v8_lvt tt 0.75 0.3 vgs 0.6]
    set differ {}
    foreach column {vgs id_w gm_id gm_gds ft cgg_w} {
        set mean [expr {([dict get $short $column] + [dict get $long $column]) / 2}]
        if {![close-to [dict get $middle $column] $mean 1e-9]} {
            lappend differ $column
        }
    }
    set differ
} -cleanup {
    gmid::configure -scale log
} -result {}

test gmid-6.9 {an unknown scale is refused} -body {
    catch {gmid::configure -scale cubic} message
    set message
} -result {gmid: -scale must be log or linear, not cubic}

# Lookups by gm_id, id_w and vgs agree

test gmid-7.1 {lookups agree at a point between rows on the grid} -body {
    set byVgs [gmid::lookup nfet_01v8_lvt tt 1 0.3 vgs 0.555]
    set byGm [gmid::lookup nfet_01v8_lvt tt 1 0.3 gm_id [dict get $byVgs gm_id]]
    set byCurrent [gmid::lookup nfet_01v8_lvt tt 1 0.3 id_w [dict get $byVgs id_w]]
    set differ {}
    foreach column {vgs id_w gm_id gm_gds ft cgg_w} {
        foreach other [list $byGm $byCurrent] {
            if {![close-to [dict get $byVgs $column] [dict get $other $column] 1e-9]} {
                lappend differ $column
            }
        }
    }
    set differ
} -result {}

proc agreement {device length drain vgs} {
    set byVgs [gmid::lookup $device tt $length $drain vgs $vgs]
    set byGm [gmid::lookup $device tt $length $drain gm_id [dict get $byVgs gm_id]]
    set byCurrent [gmid::lookup $device tt $length $drain id_w [dict get $byVgs id_w]]
    set differ {}
    foreach column {vgs id_w gm_id gm_gds ft cgg_w} {
        foreach other [list $byGm $byCurrent] by {gm_id id_w} {
            set value [dict get $other $column]
            set reference [dict get $byVgs $column]
            if {![close-to $reference $value 0.02]} {
                lappend differ [format "%s by %s %.4g, by vgs %.4g" $column $by $value $reference]
            }
        }
    }
    return [join $differ \n]
}

test gmid-7.2 {nfet lookups agree within 2 % between grid L and VDS} -body {
    agreement nfet_01v8_lvt 0.75 0.45 0.65
} -result {}

test gmid-7.3 {pfet lookups agree within 2 % between grid L and VDS} -body {
    agreement pfet_01v8_lvt 0.75 0.45 0.65
} -result {}

# Arguments

test gmid-8.1 {an unknown device fails} -body {
    lookup-error nokit tt 1 0.3 vgs 0.6
} -result {gmid: unknown device nokit (expected one of: nfet_01v8_lvt pfet_01v8_lvt)}

test gmid-8.2 {an unknown corner fails} -body {
    lookup-error nfet_01v8_lvt sf 1 0.3 vgs 0.6
} -result {gmid: unknown corner sf (expected one of: tt ss ff)}

test gmid-8.3 {an unknown lookup column fails} -body {
    lookup-error nfet_01v8_lvt tt 1 0.3 ft 1e9
} -result {gmid: cannot look up by ft (expected one of: vgs id_w gm_id)}

test gmid-8.4 {a value that is not a number fails} -body {
    list [lookup-error nfet_01v8_lvt tt 1 0.3 vgs nan] [lookup-error nfet_01v8_lvt tt one 0.3 vgs 0.6]
} -result {{gmid: vgs is not a number: nan} {gmid: l is not a number: one}}

# Sweep script failures

proc run-sweep {environment args} {
    global tclsh root
    set saved {}
    foreach {name value} $environment {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
        set ::env($name) $value
    }
    set status [catch {
        exec $tclsh [file join $root scripts tables.tcl] {*}$args 2>@1
    } output]
    foreach {name value} $environment {
        if {[dict exists $saved $name]} {
            set ::env($name) [dict get $saved $name]
        } else {
            unset ::env($name)
        }
    }
    return [list $status [lindex [split $output \n] 0]]
}

# Write a stand-in ngspice that runs the given shell lines
proc fake-ngspice {name body} {
    global work
    set bin [file join $work fake $name]
    file mkdir $bin
    set handle [open [file join $bin ngspice] w]
    puts $handle "#!/bin/sh\n$body"
    close $handle
    file attributes [file join $bin ngspice] -permissions 0755
    return $bin
}

test gmid-9.1 {the sweep refuses an unknown device} -body {
    run-sweep {} nokit tt [file join $work refused]
} -result {1 {tables: unknown device nokit (expected one of: nfet_01v8_lvt pfet_01v8_lvt)}}

test gmid-9.2 {the sweep refuses an unknown corner} -body {
    run-sweep {} nfet_01v8_lvt sf [file join $work refused]
} -result {1 {tables: unknown corner sf (expected one of: tt ss ff)}}

test gmid-9.3 {the sweep fails when the kit is missing} -body {
    run-sweep {PDK nokit} nfet_01v8_lvt tt [file join $work refused]
} -match glob -result {1 {tables: kit library */nokit/libs.tech/combined/sky130.lib.spice is missing}}

test gmid-9.4 {the sweep fails when ngspice exits with an error} -body {
    set bin [fake-ngspice crash "echo crash; exit 3"]
    run-sweep [list PATH $bin:$env(PATH)] nfet_01v8_lvt tt [file join $work crash]
} -match glob -result {1 {tables: ngspice failed for nfet_01v8_lvt tt (see *)*}}

test gmid-9.5 {the sweep fails when ngspice writes no output} -body {
    set bin [fake-ngspice silent "exit 0"]
    run-sweep [list PATH $bin:$env(PATH)] nfet_01v8_lvt tt [file join $work silent]
} -match glob -result {1 {tables: ngspice wrote no */x1_1.dat (see *)}}

test gmid-9.6 {the sweep fails when ngspice writes too few rows} -body {
    set bin [fake-ngspice short {for name in x1_1 x1_2 x1_3; do printf '0 1e-9 1e-8 1e-10 1e-15\n0.01 2e-9 2e-8 2e-10 1e-15\n' > $name.dat; done}]
    run-sweep [list PATH $bin:$env(PATH)] nfet_01v8_lvt tt [file join $work short]
} -match glob -result {1 {tables: */x1_1.dat has 2 rows, expected 131}}

test gmid-9.7 {the sweep fails when ngspice reports an error} -body {
    set bin [fake-ngspice error "echo 'Error: unknown subckt'; exit 0"]
    run-sweep [list PATH $bin:$env(PATH)] nfet_01v8_lvt tt [file join $work error]
} -match glob -result {1 {tables: ngspice reported an error for nfet_01v8_lvt tt in *: Error: unknown subckt}}

file delete -force $work
cleanupTests
