# gm/ID table tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {start pass error}
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib gmid.tcl]
set cases [file join $root tests cases gmid]
set tclsh [info nameofexecutable]

set tmp_root [expr {[info exists env(TMPDIR)] && $env(TMPDIR) ne "" ? $env(TMPDIR) : "/tmp"}]
set work [file join $tmp_root gmid-test-[pid]]
file delete -force $work
file mkdir $work
set tables [file join $work tables]

# Build the tt tables of both devices, two sweeps at a time
proc build_tables {} {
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
set build_error [build_tables]
gmid::configure -dir $tables

# Widths of the simulated devices in um. At VGS 0.6 V, VDS 0.3 V and L 1 um:
# two fingers of a table width, and one finger of the narrowest drawn width.
# At VGS 0.65 V, VDS 0.45 V and L 0.75 um, off the L and VDS grid: one finger.
set point_widths {
    nfet_01v8_lvt {xfingers {2 1} xnarrow {1 1} xmiddle {2 2}}
    pfet_01v8_lvt {xfingers {3.5 1.75} xnarrow {0.42 0.42} xmiddle {2 2}}
}

# Return the total width or the table width of a simulated instance
proc point_width {device name {which total}} {
    lassign [dict get $::point_widths $device $name] total finger
    return [expr {$which eq "total" ? $total : $finger}]
}

# Simulate single devices in a run folder of their own
proc simulate_point {device} {
    global work
    set sign [expr {[string match pfet* $device] ? -1 : 1}]
    set model sky130_fd_pr__$device
    set run_dir [file join $work run point_$device]
    file mkdir $run_dir
    set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set pdk [expr {[info exists ::env(PDK)] && $::env(PDK) ne "" ? $::env(PDK) : "sky130A"}]
    set deck [list "* $model operating point check" \
        ".lib [file join $pdk_root $pdk libs.tech combined sky130.lib.spice] tt" \
        ".option seed=1" ".temp 27" \
        "vg g 0 [expr {$sign * 0.6}]" "vd d 0 [expr {$sign * 0.3}]" \
        "xfingers d g 0 0 $model w=[point_width $device xfingers] l=1 nf=2" \
        "xnarrow d g 0 0 $model w=[point_width $device xnarrow] l=1 nf=1" \
        "vgmid gmid 0 [expr {$sign * 0.65}]" "vdmid dmid 0 [expr {$sign * 0.45}]" \
        "xmiddle dmid gmid 0 0 $model w=[point_width $device xmiddle] l=0.75 nf=1" \
        ".control" "set num_threads=1" "op"]
    foreach name {xfingers xnarrow xmiddle} {
        foreach quantity {id gm cgg} {
            lappend deck "echo point $name $quantity \$&@m.$name.m$model\[$quantity\]"
        }
    }
    lappend deck "quit" ".endc" ".end"
    set handle [open [file join $run_dir point.spice] w]
    puts $handle [join $deck \n]
    close $handle
    set handle [open [file join $run_dir .spiceinit] w]
    puts $handle "set ngbehavior=hsa\nset ng_nomodcheck"
    close $handle
    return [open |[list sh -c {cd "$1" && exec ngspice -b point.spice} sh $run_dir 2>@1]]
}

proc collect_point {pipe} {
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
set point_pipes {}
foreach device {nfet_01v8_lvt pfet_01v8_lvt} {
    dict set point_pipes $device [simulate_point $device]
}
set points {}
foreach device {nfet_01v8_lvt pfet_01v8_lvt} {
    if {[catch {collect_point [dict get $point_pipes $device]} result]} {
        dict set points $device error $result
    } else {
        dict set points $device $result
    }
}

# Compare the table at an instance's finger width with that instance, within 2 %
proc check_point {device name} {
    global points
    set point [dict get $points $device]
    if {[dict exists $point error]} {
        return [dict get $point error]
    }
    set width [point_width $device $name]
    set table [gmid::lookup $device tt [point_width $device $name finger] 1 0.3 vgs 0.6]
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

proc table_path {device corner width length drain} {
    global tables
    return [file join $tables $device ${corner}_W${width}_L${length}_vds$drain.tbl]
}

# Return the line number of the first row whose column matches a value
proc row_line {path column value} {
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

# Return the fields of the first row whose column matches a value
proc table_row {path column value} {
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set index [lsearch {vgs id_w gm_id gm_gds ft cgg_w} $column]
    foreach line $lines {
        if {![string match #* $line] && [lindex $line $index] == $value} {
            return $line
        }
    }
    error "$path has no row with $column $value"
}

# Return the columns where a lookup differs from a row of a table file by
# more than a relative tolerance
proc row_differences {point row {tolerance 0}} {
    set differ {}
    foreach column {vgs id_w gm_id gm_gds ft cgg_w} value $row {
        if {![dict exists $point $column] || ![close_to [dict get $point $column] $value $tolerance]} {
            lappend differ "$column lookup [expr {[dict exists $point $column] ? [dict get $point $column] : {none}}] row $value"
        }
    }
    return $differ
}

proc within {value a b} {
    set low [expr {min($a, $b)}]
    set high [expr {max($a, $b)}]
    return [expr {$value > $low && $value < $high}]
}

proc close_to {a b tolerance} {
    return [expr {abs($a - $b) <= $tolerance * max(abs($a), abs($b))}]
}

proc lookup_error {args} {
    catch {gmid::lookup {*}$args} message
    return $message
}

# Return the error code and message of a failing call
proc fault {args} {
    if {![catch {uplevel 1 $args} message options]} {
        return [list none $message]
    }
    return [list [dict get $options -errorcode] $message]
}

set nfet_l1 [table_path nfet_01v8_lvt tt 1 1 0.3]

# Table build

test gmid-1.1 {sweeps of both devices at tt succeed} -body {
    set build_error
} -result {}

test gmid-1.2 {each device has 15 tt tables at each of its widths} -body {
    list [llength [glob -nocomplain -directory [file join $tables nfet_01v8_lvt] tt_*.tbl]] \
        [llength [glob -nocomplain -directory [file join $tables pfet_01v8_lvt] tt_*.tbl]]
} -result {30 90}

test gmid-1.3 {a table has its header and 131 rows from 0 to 1.3 V} -body {
    set handle [open $nfet_l1]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    list [lrange $lines 2 9] [llength $lines] [lindex $lines 10 0] [lindex $lines end 0]
} -result {{{# device sky130_fd_pr__nfet_01v8_lvt} {# corner tt} {# temp 27} {# l 1} {# vds 0.3} {# w 1} {# columns vgs id_w gm_id gm_gds ft cgg_w} {# sweep 0 1.3 0.01 131}} 141 0.000 1.300}

test gmid-1.4 {the sweep script lists the 360 tables that make builds} -body {
    set names [exec $tclsh [file join $root scripts tables.tcl] -list]
    list [llength $names] [lindex $names 0] [lindex $names end]
} -result {360 nfet_01v8_lvt/tt_W1_L0.35_vds0.1.tbl pfet_01v8_lvt/ff_W8_L4_vds0.6.tbl}

# Table against single-device simulation

test gmid-2.1 {nfet W 1 table matches a two-finger W 2 device} -body {
    check_point nfet_01v8_lvt xfingers
} -result {}

test gmid-2.2 {pfet W 1.75 table matches a two-finger W 3.5 device} -body {
    check_point pfet_01v8_lvt xfingers
} -result {}

test gmid-2.3 {nfet table matches a single-finger device of the narrowest drawn width, W 1} -body {
    check_point nfet_01v8_lvt xnarrow
} -result {}

test gmid-2.4 {pfet table matches a single-finger device of the narrowest drawn width, W 0.42} -body {
    check_point pfet_01v8_lvt xnarrow
} -result {}

test gmid-2.5 {a W 3 device, which has no table, is refused rather than read from another width} -body {
    list [fault gmid::lookup nfet_01v8_lvt tt 3 1 0.3 vgs 0.6] [fault gmid::lookup pfet_01v8_lvt tt 3 1 0.3 vgs 0.6]
} -result {{{GMID GRID} {gmid: w 3 of nfet_01v8_lvt has no tables (table widths 1 2; add it to gmid::widths in lib/gmid.tcl and run make tables)}} {{GMID GRID} {gmid: w 3 of pfet_01v8_lvt has no tables (table widths 0.42 1.75 2 4 7.5 8; add it to gmid::widths in lib/gmid.tcl and run make tables)}}}

# Range edges

test gmid-3.1 {gm_id just above the peak fails at the peak row} -body {
    lassign [gmid::range nfet_01v8_lvt tt 1 1 0.3 gm_id] low high
    set line [row_line $nfet_l1 gm_id $high]
    string match "$nfet_l1:$line: gm_id * is outside * to *" \
        [lookup_error nfet_01v8_lvt tt 1 1 0.3 gm_id [expr {$high * 1.001}]]
} -result 1

test gmid-3.2 {gm_id just below the last row fails at the last row} -body {
    lassign [gmid::range nfet_01v8_lvt tt 1 1 0.3 gm_id] low high
    lookup_error nfet_01v8_lvt tt 1 1 0.3 gm_id [expr {$low * 0.999}]
} -match glob -result "$nfet_l1:141: gm_id * is outside * to *"

# The bottom end is reached at an interpolation fraction of 1, which may
# differ from the row in the last bit, so it is held to 1e-12
test gmid-3.3 {gm_id at the top of its range returns the peak row, at the bottom the vgs 1.3 row} -body {
    lassign [gmid::range nfet_01v8_lvt tt 1 1 0.3 gm_id] low high
    set top [gmid::lookup nfet_01v8_lvt tt 1 1 0.3 gm_id $high]
    set bottom [gmid::lookup nfet_01v8_lvt tt 1 1 0.3 gm_id $low]
    list [row_differences $top [table_row $nfet_l1 gm_id $high]] \
        [row_differences $bottom [table_row $nfet_l1 vgs 1.3] 1e-12] [format %.12g [dict get $bottom vgs]]
} -result {{} {} 1.3}

test gmid-3.4 {vgs just above 1.3 V fails at the last row} -body {
    lookup_error nfet_01v8_lvt tt 1 1 0.3 vgs 1.301
} -result "$nfet_l1:141: vgs 1.301 is outside 0 to 1.3"

test gmid-3.5 {vgs just below 0 V fails at the first row} -body {
    lookup_error nfet_01v8_lvt tt 1 1 0.3 vgs -0.001
} -result "$nfet_l1:11: vgs -0.001 is outside 0 to 1.3"

test gmid-3.6 {id_w just past each end fails at that end} -body {
    lassign [gmid::range pfet_01v8_lvt tt 2 2 0.6 id_w] low high
    set path [table_path pfet_01v8_lvt tt 2 2 0.6]
    list [string match "$path:11: id_w *" [lookup_error pfet_01v8_lvt tt 2 2 0.6 id_w [expr {$low * 0.99}]]] \
        [string match "$path:141: id_w *" [lookup_error pfet_01v8_lvt tt 2 2 0.6 id_w [expr {$high * 1.01}]]]
} -result {1 1}

test gmid-3.7 {L just above 4 um fails at the L 4 table} -body {
    lookup_error nfet_01v8_lvt tt 1 4.01 0.3 vgs 0.6
} -result "[table_path nfet_01v8_lvt tt 1 4 0.3]:6: l 4.01 is outside 0.35 to 4"

test gmid-3.8 {L just below 0.35 um fails at the L 0.35 table} -body {
    lookup_error nfet_01v8_lvt tt 1 0.34 0.3 vgs 0.6
} -result "[table_path nfet_01v8_lvt tt 1 0.35 0.3]:6: l 0.34 is outside 0.35 to 4"

test gmid-3.9 {VDS just past each end fails at the edge table} -body {
    list [lookup_error pfet_01v8_lvt tt 2 1 0.61 vgs 0.6] \
        [lookup_error pfet_01v8_lvt tt 2 1 0.09 vgs 0.6]
} -result [list "[table_path pfet_01v8_lvt tt 2 1 0.6]:7: vds 0.61 is outside 0.1 to 0.6" \
    "[table_path pfet_01v8_lvt tt 2 1 0.1]:7: vds 0.09 is outside 0.1 to 0.6"]

test gmid-3.10 {a gm_id above the peak of one blended table fails at that table} -body {
    lassign [gmid::range nfet_01v8_lvt tt 1 0.5 0.3 gm_id] low high
    lassign [gmid::range nfet_01v8_lvt tt 1 1 0.3 gm_id] low_long high_long
    lookup_error nfet_01v8_lvt tt 1 0.75 0.3 gm_id [expr {($high + $high_long) / 2}]
} -match glob -result "[table_path nfet_01v8_lvt tt 1 0.5 0.3]:11: gm_id * is outside * to 28.27"

# Missing and garbled tables

test gmid-4.1 {a table directory without tables fails naming the file} -setup {
    file mkdir [file join $work empty]
    gmid::configure -dir [file join $work empty]
} -body {
    lookup_error nfet_01v8_lvt tt 1 1 0.3 vgs 0.6
} -cleanup {
    gmid::configure -dir $tables
} -result "[file join $work empty nfet_01v8_lvt tt_W1_L1_vds0.3.tbl]: table is missing (build it with make tables TABLES_DIR=[file join $work empty])"

test gmid-4.2 {a corner that was not built fails naming the file} -body {
    lookup_error nfet_01v8_lvt ss 1 1 0.3 vgs 0.6
} -result "[table_path nfet_01v8_lvt ss 1 1 0.3]: table is missing (build it with make tables TABLES_DIR=$tables)"

test gmid-4.3 {a missing table in the default folder names plain make tables} -setup {
    set here [pwd]
    file mkdir [file join $work fresh]
    cd [file join $work fresh]
    gmid::configure -dir build/tables
} -body {
    fault gmid::lookup nfet_01v8_lvt tt 1 1 0.3 vgs 0.6
} -cleanup {
    cd $here
    gmid::configure -dir $tables
} -result {{GMID TABLE} {build/tables/nfet_01v8_lvt/tt_W1_L1_vds0.3.tbl: table is missing (build it with make tables)}}

proc case_error {name args} {
    global cases tables
    gmid::configure -dir [file join $cases $name]
    set message [lookup_error nfet_01v8_lvt tt 1 1 0.3 {*}$args]
    gmid::configure -dir $tables
    return $message
}

proc case_path {name} {
    global cases
    return [file join $cases $name nfet_01v8_lvt tt_W1_L1_vds0.3.tbl]
}

test gmid-5.1 {the intact case table is read} -body {
    case_error good vgs 0.52
} -result {vgs 0.52 id_w 6.339578e-7 gm_id 19.01453 gm_gds 66.2808 ft 402704000.0 cgg_w 4.764091e-15}

test gmid-5.2 {a row that does not parse fails at its line} -body {
    case_error bad_row vgs 0.52
} -result "[case_path bad_row]:13: id_w is not a number: 2.4e-07x"

test gmid-5.3 {a row with five columns fails at its line} -body {
    case_error short_row vgs 0.52
} -result "[case_path short_row]:14: expected 6 columns, found 5"

test gmid-5.4 {a table without header fails at line 1} -body {
    case_error no_header vgs 0.52
} -result "[case_path no_header]:1: header missing (expected \"# gm/ID table\")"

test gmid-5.5 {a header naming another device fails at its line} -body {
    case_error wrong_device vgs 0.52
} -result "[case_path wrong_device]:3: header names device sky130_fd_pr__pfet_01v8_lvt, expected sky130_fd_pr__nfet_01v8_lvt"

test gmid-5.6 {a header naming another corner fails at its line} -body {
    case_error wrong_corner vgs 0.52
} -result "[case_path wrong_corner]:4: header names corner ss, expected tt"

proc case_fault {name args} {
    global cases tables
    gmid::configure -dir [file join $cases $name]
    set result [fault gmid::lookup nfet_01v8_lvt tt 1 1 0.3 {*}$args]
    gmid::configure -dir $tables
    return $result
}

proc remedy {name} {
    global cases
    return "(remove the file and run make tables TABLES_DIR=[file join $cases $name])"
}

test gmid-5.7 {a sweep that stops at 0.38 V under a header of 1.3 V fails at its last row} -body {
    case_fault short_sweep vgs 0.2
} -result [list {GMID TABLE} "[case_path short_sweep]:49: table stops at vgs 0.38 after 39 rows, the sweep line declares 131 rows up to 1.3 [remedy short_sweep]"]

test gmid-5.8 {a row missing in the middle fails at the row after the gap} -body {
    case_fault missing_row vgs 0.52
} -result [list {GMID TABLE} "[case_path missing_row]:13: vgs steps from 0.51 to 0.53, the sweep line declares a step of 0.01 [remedy missing_row]"]

test gmid-5.9 {a header without the sweep line fails at the first row} -body {
    case_fault no_sweep vgs 0.52
} -result [list {GMID TABLE} "[case_path no_sweep]:10: header lacks \"# sweep\" [remedy no_sweep]"]

test gmid-5.10 {a file cut in the middle of a row fails at that row} -body {
    case_fault cut_row vgs 0.51
} -result [list {GMID TABLE} "[case_path cut_row]:14: table ends in the middle of a row [remedy cut_row]"]

# Write a variant of the intact case table into the work folder, with its
# text mapped and then cut before the first occurrence of a string
proc write_variant {name map {cut ""}} {
    global cases work
    set handle [open [file join $cases good nfet_01v8_lvt tt_W1_L1_vds0.3.tbl]]
    set text [string map $map [read $handle]]
    close $handle
    if {$cut ne ""} {
        set text [string range $text 0 [string first $cut $text]-1]
    }
    set dir [file join $work variants $name]
    file mkdir [file join $dir nfet_01v8_lvt]
    set handle [open [file join $dir nfet_01v8_lvt tt_W1_L1_vds0.3.tbl] w]
    puts -nonewline $handle $text
    close $handle
    return $dir
}

proc variant_fault {name map {cut ""}} {
    global tables
    set dir [write_variant $name $map $cut]
    gmid::configure -dir $dir
    set result [fault gmid::lookup nfet_01v8_lvt tt 1 1 0.3 vgs 0.52]
    gmid::configure -dir $tables
    set path [file join $dir nfet_01v8_lvt tt_W1_L1_vds0.3.tbl]
    return [string map [list $path PATH "TABLES_DIR=$dir" TABLES_DIR=DIR] $result]
}

set remedy "(remove the file and run make tables TABLES_DIR=DIR)"

test gmid-5.11 {a step 0.9 % of a step off the declared one is read} -body {
    variant_fault step_inside {"0.510 " "0.51009 "}
} -match glob -result {none {vgs 0.52 id_w *}}

test gmid-5.12 {a step 1.1 % of a step off the declared one fails at its row} -body {
    variant_fault step_past {"0.510 " "0.51011 "}
} -result [list {GMID TABLE} "PATH:12: vgs steps from 0.5 to 0.51011, the sweep line declares a step of 0.01 $remedy"]

test gmid-5.13 {a first vgs just inside and just past the sweep start} -body {
    list [lindex [variant_fault start_inside {"0.500 " "0.50009 "}] 0] \
        [variant_fault start_past {"0.500 " "0.50011 "}]
} -result [list none [list {GMID TABLE} "PATH:11: first vgs 0.50011 differs from the sweep start 0.5 $remedy"]]

test gmid-5.14 {steps that each pass but drift past the sweep stop fail at the last row} -body {
    variant_fault drift {"0.510 " "0.51009 " "0.520 " "0.52018 " "0.530 " "0.53027 "
        "0.540 " "0.54036 " "0.550 " "0.55045 "}
} -result [list {GMID TABLE} "PATH:16: last vgs 0.55045 differs from the sweep stop 0.55 $remedy"]

test gmid-5.15 {a row beyond the declared count fails at that row} -body {
    variant_fault extra_row {"4.926033e-15\n" "4.926033e-15\n0.560 1.2e-06 1.6e+01 6.4e+01 6.5e+08 4.9e-15\n"}
} -result [list {GMID TABLE} "PATH:17: row beyond the 6 rows that the sweep line declares"]

test gmid-5.16 {a sweep line with three fields fails at its line} -body {
    variant_fault sweep_garbled {"# sweep 0.5 0.55 0.01 6" "# sweep 0.5 0.55 0.01"}
} -result {{GMID TABLE} {PATH:10: sweep line must read "# sweep START STOP STEP ROWS", found "# sweep 0.5 0.55 0.01"}}

test gmid-5.17 {a sweep line whose rows do not reach its stop fails at its line} -body {
    variant_fault sweep_sum {"# sweep 0.5 0.55 0.01 6" "# sweep 0.5 0.56 0.01 6"}
} -result {{GMID TABLE} {PATH:10: sweep 0.5 0.56 0.01 6 does not add up, 6 rows of 0.01 from 0.5 end at 0.55}}

test gmid-5.18 {a sweep line that falls fails at its line} -body {
    variant_fault sweep_falls {"# sweep 0.5 0.55 0.01 6" "# sweep 0.55 0.5 -0.01 6"}
} -result {{GMID TABLE} {PATH:10: sweep 0.55 0.5 -0.01 6 must rise from START to STOP in a positive STEP over 2 rows or more}}

test gmid-5.19 {an empty table file fails} -setup {
    set dir [file join $work variants empty]
    file mkdir [file join $dir nfet_01v8_lvt]
    close [open [file join $dir nfet_01v8_lvt tt_W1_L1_vds0.3.tbl] w]
    gmid::configure -dir $dir
} -body {
    fault gmid::lookup nfet_01v8_lvt tt 1 1 0.3 vgs 0.52
} -cleanup {
    gmid::configure -dir $tables
} -result [list {GMID TABLE} "[file join $work variants empty nfet_01v8_lvt tt_W1_L1_vds0.3.tbl]: table is empty (remove the file and run make tables TABLES_DIR=[file join $work variants empty])"]

test gmid-5.20 {a file cut in its header fails at the cut line} -body {
    variant_fault cut_header {} " ft cgg_w"
} -result [list {GMID TABLE} "PATH:9: table ends in the middle of a header line $remedy"]

test gmid-5.21 {a file cut after its header fails at the last header line} -body {
    variant_fault no_rows {} "0.500 "
} -result [list {GMID TABLE} "PATH:10: table has no rows, the sweep line declares 6 $remedy"]

# Interpolation

test gmid-6.1 {L between two grid values lies between their results} -body {
    set short [gmid::lookup nfet_01v8_lvt tt 1 0.5 0.3 vgs 0.6]
    set long [gmid::lookup nfet_01v8_lvt tt 1 1 0.3 vgs 0.6]
    set middle [gmid::lookup nfet_01v8_lvt tt 1 0.75 0.3 vgs 0.6]
    set outside {}
    foreach column {id_w gm_id gm_gds ft cgg_w} {
        if {![within [dict get $middle $column] [dict get $short $column] [dict get $long $column]]} {
            lappend outside $column
        }
    }
    set outside
} -result {}

test gmid-6.2 {L between two grid values by gm_id gives vgs between theirs} -body {
    set short [gmid::lookup pfet_01v8_lvt tt 2 2 0.6 gm_id 12]
    set long [gmid::lookup pfet_01v8_lvt tt 2 4 0.6 gm_id 12]
    set middle [gmid::lookup pfet_01v8_lvt tt 2 3 0.6 gm_id 12]
    list [within [dict get $middle vgs] [dict get $short vgs] [dict get $long vgs]] \
        [within [dict get $middle id_w] [dict get $short id_w] [dict get $long id_w]] \
        [dict get $middle gm_id]
} -result {1 1 12.0}

test gmid-6.3 {VDS between two grid values lies between their results} -body {
    set low [gmid::lookup pfet_01v8_lvt tt 2 1 0.3 vgs 0.7]
    set high [gmid::lookup pfet_01v8_lvt tt 2 1 0.6 vgs 0.7]
    set middle [gmid::lookup pfet_01v8_lvt tt 2 1 0.45 vgs 0.7]
    list [within [dict get $middle id_w] [dict get $low id_w] [dict get $high id_w]] \
        [within [dict get $middle gm_gds] [dict get $low gm_gds] [dict get $high gm_gds]]
} -result {1 1}

test gmid-6.4 {L and VDS on the grid use that table alone} -body {
    expr {[gmid::lookup nfet_01v8_lvt tt 1 1.0 0.30 vgs 0.6] eq [gmid::lookup nfet_01v8_lvt tt 1 1 0.3 vgs 0.6]}
} -result 1

test gmid-6.5 {a lookup at the vgs of a row returns every column of that row exactly} -body {
    set point [gmid::lookup nfet_01v8_lvt tt 1 1 0.3 vgs 0.5]
    list [dict keys $point] [row_differences $point [table_row $nfet_l1 vgs 0.5]]
} -result {{vgs id_w gm_id gm_gds ft cgg_w} {}}

# Compare a lookup by simulated gm_id at L 0.75 um, VDS 0.45 V with the
# simulated W 2 um device, within 5 %
proc check_middle {device} {
    global points
    set point [dict get $points $device]
    if {[dict exists $point error]} {
        return [dict get $point error]
    }
    set id [dict get $point xmiddle id]
    set gm [dict get $point xmiddle gm]
    set simulated [dict create vgs 0.65 id_w [expr {$id / double([point_width $device xmiddle])}] \
        ft [expr {$gm / (2 * acos(-1) * [dict get $point xmiddle cgg])}]]
    set table [gmid::lookup $device tt [point_width $device xmiddle finger] 0.75 0.45 gm_id [expr {$gm / $id}]]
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
    check_middle nfet_01v8_lvt
} -result {}

test gmid-6.7 {pfet lookup between grid L and VDS matches a simulated device} -body {
    check_middle pfet_01v8_lvt
} -result {}

test gmid-6.8 {the linear scale blends L 0.75 um as the mean of L 0.5 and 1 um} -setup {
    gmid::configure -scale linear
} -body {
    set short [gmid::lookup nfet_01v8_lvt tt 1 0.5 0.3 vgs 0.6]
    set long [gmid::lookup nfet_01v8_lvt tt 1 1 0.3 vgs 0.6]
    set middle [gmid::lookup nfet_01v8_lvt tt 1 0.75 0.3 vgs 0.6]
    set differ {}
    foreach column {vgs id_w gm_id gm_gds ft cgg_w} {
        set mean [expr {([dict get $short $column] + [dict get $long $column]) / 2}]
        if {![close_to [dict get $middle $column] $mean 1e-9]} {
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
    set by_vgs [gmid::lookup nfet_01v8_lvt tt 1 1 0.3 vgs 0.555]
    set by_gm [gmid::lookup nfet_01v8_lvt tt 1 1 0.3 gm_id [dict get $by_vgs gm_id]]
    set by_current [gmid::lookup nfet_01v8_lvt tt 1 1 0.3 id_w [dict get $by_vgs id_w]]
    set differ {}
    foreach column {vgs id_w gm_id gm_gds ft cgg_w} {
        foreach other [list $by_gm $by_current] {
            if {![close_to [dict get $by_vgs $column] [dict get $other $column] 1e-9]} {
                lappend differ $column
            }
        }
    }
    set differ
} -result {}

proc agreement {device width length drain vgs} {
    set by_vgs [gmid::lookup $device tt $width $length $drain vgs $vgs]
    set by_gm [gmid::lookup $device tt $width $length $drain gm_id [dict get $by_vgs gm_id]]
    set by_current [gmid::lookup $device tt $width $length $drain id_w [dict get $by_vgs id_w]]
    set differ {}
    foreach column {vgs id_w gm_id gm_gds ft cgg_w} {
        foreach other [list $by_gm $by_current] by {gm_id id_w} {
            set value [dict get $other $column]
            set reference [dict get $by_vgs $column]
            if {![close_to $reference $value 0.02]} {
                lappend differ [format "%s by %s %.4g, by vgs %.4g" $column $by $value $reference]
            }
        }
    }
    return [join $differ \n]
}

test gmid-7.2 {nfet lookups agree within 2 % between grid L and VDS} -body {
    agreement nfet_01v8_lvt 2 0.75 0.45 0.65
} -result {}

test gmid-7.3 {pfet lookups agree within 2 % between grid L and VDS} -body {
    agreement pfet_01v8_lvt 2 0.75 0.45 0.65
} -result {}

# Arguments

test gmid-8.1 {an unknown device fails} -body {
    lookup_error nokit tt 1 1 0.3 vgs 0.6
} -result {gmid: unknown device nokit (expected one of: nfet_01v8_lvt pfet_01v8_lvt)}

test gmid-8.2 {an unknown corner fails} -body {
    lookup_error nfet_01v8_lvt sf 1 1 0.3 vgs 0.6
} -result {gmid: unknown corner sf (expected one of: tt ss ff)}

test gmid-8.3 {an unknown lookup column fails} -body {
    lookup_error nfet_01v8_lvt tt 1 1 0.3 ft 1e9
} -result {gmid: cannot look up by ft (expected one of: vgs id_w gm_id)}

test gmid-8.4 {a value that is not a number fails} -body {
    list [lookup_error nfet_01v8_lvt tt 1 1 0.3 vgs nan] [lookup_error nfet_01v8_lvt tt 1 one 0.3 vgs 0.6]
} -result {{gmid: vgs is not a number: nan} {gmid: l is not a number: one}}

# Error codes

test gmid-10.1 {a vgs off the table raises GMID RANGE} -body {
    fault gmid::lookup nfet_01v8_lvt tt 1 1 0.3 vgs 1.301
} -result [list {GMID RANGE} "$nfet_l1:141: vgs 1.301 is outside 0 to 1.3"]

test gmid-10.2 {an id_w and a gm_id off the table raise GMID RANGE} -body {
    lassign [gmid::range nfet_01v8_lvt tt 1 1 0.3 id_w] low high
    set below [expr {$low * 0.99}]
    lassign [gmid::range nfet_01v8_lvt tt 1 1 0.3 gm_id] gm_low gm_high
    set above [expr {$gm_high * 1.001}]
    set peak_line [row_line $nfet_l1 gm_id $gm_high]
    list [expr {[fault gmid::lookup nfet_01v8_lvt tt 1 1 0.3 id_w $below] eq [list {GMID RANGE} \
            [format "%s:11: id_w %s is outside %.4g to %.4g" $nfet_l1 $below $low $high]]}] \
        [expr {[fault gmid::lookup nfet_01v8_lvt tt 1 1 0.3 gm_id $above] eq [list {GMID RANGE} \
            [format "%s:%d: gm_id %s is outside %.4g to %.4g" $nfet_l1 $peak_line $above $gm_low $gm_high]]}]
} -result {1 1}

test gmid-10.3 {an L or VDS beyond the grid raises GMID GRID} -body {
    list [fault gmid::lookup nfet_01v8_lvt tt 1 4.01 0.3 vgs 0.6] \
        [fault gmid::lookup pfet_01v8_lvt tt 2 1 0.09 vgs 0.6]
} -result [list [list {GMID GRID} "[table_path nfet_01v8_lvt tt 1 4 0.3]:6: l 4.01 is outside 0.35 to 4"] \
    [list {GMID GRID} "[table_path pfet_01v8_lvt tt 2 1 0.1]:7: vds 0.09 is outside 0.1 to 0.6"]]

test gmid-10.4 {a missing table raises GMID TABLE} -body {
    fault gmid::lookup nfet_01v8_lvt ss 1 1 0.3 vgs 0.6
} -result [list {GMID TABLE} "[table_path nfet_01v8_lvt ss 1 1 0.3]: table is missing (build it with make tables TABLES_DIR=$tables)"]

test gmid-10.5 {a garbled row and a bad header raise GMID TABLE} -body {
    list [case_fault bad_row vgs 0.52] [case_fault wrong_corner vgs 0.52]
} -result [list [list {GMID TABLE} "[case_path bad_row]:13: id_w is not a number: 2.4e-07x"] \
    [list {GMID TABLE} "[case_path wrong_corner]:4: header names corner ss, expected tt"]]

test gmid-10.6 {an id_w that does not rise raises GMID TABLE at its row} -body {
    variant_fault falling_current {"0.520 6.339578e-07" "0.520 5.0e-07"}
} -result {{GMID TABLE} {PATH:13: id_w does not rise with vgs}}

test gmid-10.7 {a point off a case table raises GMID RANGE, not GMID TABLE} -body {
    case_fault good vgs 0.56
} -result [list {GMID RANGE} "[case_path good]:16: vgs 0.56 is outside 0.5 to 0.55"]

test gmid-10.8 {bad arguments raise GMID ARGUMENT} -body {
    list [fault gmid::lookup nokit tt 1 1 0.3 vgs 0.6] \
        [fault gmid::lookup nfet_01v8_lvt sf 1 1 0.3 vgs 0.6] \
        [fault gmid::lookup nfet_01v8_lvt tt 1 1 0.3 ft 1e9] \
        [fault gmid::lookup nfet_01v8_lvt tt 1 1 0.3 vgs nan] \
        [fault gmid::range nfet_01v8_lvt tt 1 0.75 0.3 vgs] \
        [fault gmid::configure -depth 2]
} -result {{{GMID ARGUMENT} {gmid: unknown device nokit (expected one of: nfet_01v8_lvt pfet_01v8_lvt)}} {{GMID ARGUMENT} {gmid: unknown corner sf (expected one of: tt ss ff)}} {{GMID ARGUMENT} {gmid: cannot look up by ft (expected one of: vgs id_w gm_id)}} {{GMID ARGUMENT} {gmid: vgs is not a number: nan}} {{GMID ARGUMENT} {gmid: range needs l and vds on the grid (0.35 0.5 1 2 4, 0.1 0.3 0.6)}} {{GMID ARGUMENT} {gmid: unknown option -depth (expected -dir or -scale)}}}

test gmid-10.9 {a column other than vgs at 0 fails at its row, a tiny positive one is read} -body {
    list [variant_fault ft_zero {"4.027040e+08" "0.0"}] \
        [lindex [variant_fault ft_tiny {"4.027040e+08" "1e-300"}] 0]
} -result [list [list {GMID TABLE} "PATH:13: ft is not positive: 0.0"] none]

test gmid-10.10 {a field beyond the double range fails at its row, 1e300 is read} -body {
    list [variant_fault cgg_huge {"4.764091e-15" "1e309"}] \
        [lindex [variant_fault cgg_large {"4.764091e-15" "1e300"}] 0]
} -result [list [list {GMID TABLE} "PATH:13: cgg_w is not a number: 1e309"] none]

# Write the intact case table under another L, so that L 0.75 um blends two tables
proc write_length {name length} {
    global cases work
    set handle [open [file join $cases good nfet_01v8_lvt tt_W1_L1_vds0.3.tbl]]
    set text [string map [list "# l 1\n" "# l $length\n"] [read $handle]]
    close $handle
    set dir [file join $work blends $name]
    file mkdir [file join $dir nfet_01v8_lvt]
    set handle [open [file join $dir nfet_01v8_lvt tt_W1_L${length}_vds0.3.tbl] w]
    puts -nonewline $handle $text
    close $handle
    return $dir
}

proc blend_fault {name lengths value} {
    global tables
    foreach length $lengths {
        set dir [write_length $name $length]
    }
    gmid::configure -dir $dir
    set result [fault gmid::lookup nfet_01v8_lvt tt 1 0.75 0.3 vgs $value]
    gmid::configure -dir $tables
    return [string map [list $dir DIR] $result]
}

test gmid-10.11 {a value off one table of a blend raises GMID TABLE while the other table is missing} -body {
    list [blend_fault only_short 0.5 0.56] [blend_fault only_long 1 0.56]
} -result [list \
    [list {GMID TABLE} "DIR/nfet_01v8_lvt/tt_W1_L1_vds0.3.tbl: table is missing (build it with make tables TABLES_DIR=DIR)"] \
    [list {GMID TABLE} "DIR/nfet_01v8_lvt/tt_W1_L0.5_vds0.3.tbl: table is missing (build it with make tables TABLES_DIR=DIR)"]]

test gmid-10.12 {a value just off both tables of a blend raises GMID RANGE, just inside is read} -body {
    list [blend_fault both {0.5 1} 0.5501] [lindex [blend_fault both {0.5 1} 0.5499] 0]
} -result [list [list {GMID RANGE} "DIR/nfet_01v8_lvt/tt_W1_L0.5_vds0.3.tbl:16: vgs 0.5501 is outside 0.5 to 0.55"] none]

# Table widths

test gmid-11.1 {a header naming another width fails at its line} -body {
    variant_fault other_width {"# w 1\n" "# w 2\n"}
} -result {{GMID TABLE} {PATH:8: header names w 2, expected 1}}

test gmid-11.2 {a width equal to a table width is read, one just past it is refused} -body {
    list [expr {[gmid::lookup nfet_01v8_lvt tt 1.0 1 0.3 vgs 0.6] eq [gmid::lookup nfet_01v8_lvt tt 1 1 0.3 vgs 0.6]}] \
        [lindex [fault gmid::lookup nfet_01v8_lvt tt 1.001 1 0.3 vgs 0.6] 0] \
        [lindex [fault gmid::range pfet_01v8_lvt tt 0.43 1 0.3 vgs] 0]
} -result {1 {GMID GRID} {GMID GRID}}

# At the same VGS the W 0.42 um pfet carries about 20 % more current per um
# than the W 2 um one, so a sweep that ignored the width would fail here
test gmid-11.3 {the narrow and the wide pfet tables differ by the narrow-width effect} -body {
    set narrow [gmid::lookup pfet_01v8_lvt tt 0.42 1 0.3 vgs 0.45]
    set wide [gmid::lookup pfet_01v8_lvt tt 2 1 0.3 vgs 0.45]
    set ratio [expr {[dict get $narrow id_w] / [dict get $wide id_w]}]
    list [expr {$ratio > 1.1 && $ratio < 1.4}] [lindex [split [file tail [table_path pfet_01v8_lvt tt 0.42 1 0.3]] _] 1]
} -result {1 W0.42}

test gmid-11.4 {every leaf cell of the amplifier has tables at its width} -body {
    namespace eval ::ea {}
    source [file join $root lib ea.tcl]
    set lacking {}
    dict for {cell unit} $ea::units {
        set device [string map {sky130_fd_pr__ {}} [dict get $unit device]]
        if {[dict get $unit w] ni [gmid::widths $device]} {
            lappend lacking "$cell [dict get $unit w]"
        }
    }
    set lacking
} -result {}

test gmid-11.5 {a width that is not a number and an unknown device's widths raise GMID ARGUMENT} -body {
    list [fault gmid::lookup nfet_01v8_lvt tt wide 1 0.3 vgs 0.6] [fault gmid::widths nokit]
} -result {{{GMID ARGUMENT} {gmid: w is not a number: wide}} {{GMID ARGUMENT} {gmid: unknown device nokit (expected one of: nfet_01v8_lvt pfet_01v8_lvt)}}}

# Sweep script failures

proc run_sweep {environment args} {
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
proc fake_ngspice {name body} {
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
    run_sweep {} nokit tt [file join $work refused]
} -result {1 {tables: unknown device nokit (expected one of: nfet_01v8_lvt pfet_01v8_lvt)}}

test gmid-9.2 {the sweep refuses an unknown corner} -body {
    run_sweep {} nfet_01v8_lvt sf [file join $work refused]
} -result {1 {tables: unknown corner sf (expected one of: tt ss ff)}}

test gmid-9.3 {the sweep fails when the kit is missing} -body {
    run_sweep {PDK nokit} nfet_01v8_lvt tt [file join $work refused]
} -match glob -result {1 {tables: kit library */nokit/libs.tech/combined/sky130.lib.spice is missing}}

test gmid-9.4 {the sweep fails when ngspice exits with an error} -body {
    set bin [fake_ngspice crash "echo crash; exit 3"]
    run_sweep [list PATH $bin:$env(PATH)] nfet_01v8_lvt tt [file join $work crash]
} -match glob -result {1 {tables: ngspice failed for nfet_01v8_lvt tt (see *)*}}

test gmid-9.5 {the sweep fails when ngspice writes no output} -body {
    set bin [fake_ngspice silent "exit 0"]
    run_sweep [list PATH $bin:$env(PATH)] nfet_01v8_lvt tt [file join $work silent]
} -match glob -result {1 {tables: ngspice wrote no */x1_1_1.dat (see *)}}

test gmid-9.6 {the sweep fails when ngspice writes too few rows} -body {
    set bin [fake_ngspice short {for name in x1_1_1 x1_1_2 x1_1_3; do printf '0 1e-9 1e-8 1e-10 1e-15\n0.01 2e-9 2e-8 2e-10 1e-15\n' > $name.dat; done}]
    run_sweep [list PATH $bin:$env(PATH)] nfet_01v8_lvt tt [file join $work short]
} -match glob -result {1 {tables: */x1_1_1.dat has 2 rows, expected 131}}

test gmid-9.7 {the sweep fails when ngspice reports an error} -body {
    set bin [fake_ngspice error "echo 'Error: unknown subckt'; exit 0"]
    run_sweep [list PATH $bin:$env(PATH)] nfet_01v8_lvt tt [file join $work error]
} -match glob -result {1 {tables: ngspice reported an error for nfet_01v8_lvt tt in *: Error: unknown subckt}}

# Stand-in ngspice output: 131 rows of a plain exponential device per
# instance, leaving out the instances named in $skip
proc fake_sweep_body {skip {vgs_step 0.01}} {
    return [format {for name in $(awk '/^wrdata/ { print $2 }' sweep.spice); do
    case " %s " in *" $name "*) continue ;; esac
    awk 'BEGIN { for (i = 0; i <= 130; i++) printf "%%g %%g %%g %%g %%g\n", i * %s, 1e-9 * exp(i / 10), 1e-8 * exp(i / 20), 1e-10, 1e-15 }' > "$name"
done} $skip $vgs_step]
}

test gmid-9.8 {the sweep fails when ngspice steps vgs off the sweep} -body {
    set bin [fake_ngspice wide [fake_sweep_body {} 0.02]]
    run_sweep [list PATH $bin:$env(PATH)] nfet_01v8_lvt tt [file join $work wide]
} -match glob -result {1 {tables: */x1_1_1.dat:2: vgs 0.02, expected 0.01}}

test gmid-9.9 {a sweep that fails on its last instance writes no table} -body {
    set bin [fake_ngspice partial [fake_sweep_body x2_5_3.dat]]
    set result [run_sweep [list PATH $bin:$env(PATH)] nfet_01v8_lvt tt [file join $work partial]]
    list {*}$result [llength [glob -nocomplain -directory [file join $work partial nfet_01v8_lvt] *.tbl]]
} -match glob -result {1 {tables: ngspice wrote no */x2_5_3.dat (see *)} 0}

test gmid-9.10 {tables from a whole stand-in sweep are read back} -body {
    set bin [fake_ngspice whole [fake_sweep_body {}]]
    set result [run_sweep [list PATH $bin:$env(PATH)] nfet_01v8_lvt tt [file join $work whole]]
    gmid::configure -dir [file join $work whole]
    set point [gmid::lookup nfet_01v8_lvt tt 1 1 0.3 vgs 1.3]
    gmid::configure -dir $tables
    list [lindex $result 0] [llength [glob -directory [file join $work whole nfet_01v8_lvt] *.tbl]] \
        [format %.4g [dict get $point id_w]]
} -result {0 30 0.0004424}

file delete -force $work
cleanupTests
