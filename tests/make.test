# make rule tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {start pass error}
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set tmp_root [expr {[info exists env(TMPDIR)] && $env(TMPDIR) ne "" ? $env(TMPDIR) : "/tmp"}]
set work [file join $tmp_root make-test-[pid]]
file delete -force $work
file mkdir $work
set pdk_root [expr {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne "" ? $env(PDK_ROOT) : "/opt/pdk"}]

# Keep the settings of a calling make out of the runs below
foreach name {MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES TABLES_DIR PDK MAGIC} {
    unset -nocomplain env($name)
}

# Copy the project as a fresh clone would hold it, without build/
proc clone {name} {
    global root work
    set dir [file join $work clones $name]
    puts "make.test: copying the project into $dir"
    file mkdir $dir
    foreach item {Makefile mk scripts lib cells design targets signoff} {
        file copy [file join $root $item] $dir
    }
    return $dir
}

# Run make in a folder and return {status output}
proc run_make {dir args} {
    set status [catch {exec make -C $dir PDK_ROOT=$::pdk_root {*}$args 2>@1} output]
    return [list $status $output]
}

# Write a stand_in program from shell lines
proc stand_in {name program body} {
    global work
    set bin [file join $work bin $name]
    file mkdir $bin
    set path [file join $bin $program]
    set handle [open $path w]
    puts $handle "#!/bin/sh\n$body"
    close $handle
    file attributes $path -permissions 0755
    return $path
}

# Stand-in ngspice: 131 rows of a plain exponential device for every wrdata line
set ngspice [stand_in sweep ngspice {for name in $(awk '/^wrdata/ { print $2 }' sweep.spice); do
    awk 'BEGIN { for (i = 0; i <= 130; i++) printf "%g %g %g %g %g\n", i * 0.01, 1e-9 * exp(i / 10), 1e-8 * exp(i / 20), 1e-10, 1e-15 }' > "$name"
done}]
set crash [stand_in crash ngspice {echo crash; exit 3}]

proc with_ngspice {program script} {
    set saved $::env(PATH)
    set ::env(PATH) [file dirname $program]:$saved
    set status [catch {uplevel 1 $script} result options]
    set ::env(PATH) $saved
    return -options $options $result
}

# Stand-in Magic: log its call, then write a GDS of the given byte count
proc magic_stand_in {name bytes} {
    return [stand_in $name magic [format {echo "$@" >> magic.calls
mkdir -p build/gds
head -c %d /dev/zero > build/gds/ldo_ea.gds} $bytes]]
}

proc magic_calls {dir} {
    set path [file join $dir magic.calls]
    if {![file exists $path]} {
        return 0
    }
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    return [llength $lines]
}

# Take the closing line of each sweep: 30 nfet tables or 90 pfet tables
proc sweep_lines {output} {
    return [regexp -all -inline -line {^tables: (?:nfet_01v8_lvt \S+: 30|pfet_01v8_lvt \S+: 90) tables in .*$} $output]
}

proc table_count {dir} {
    return [llength [glob -nocomplain -directory $dir */*.tbl]]
}

# Tables

set tables_clone [clone tables]
set tables_dir [file join $work tables]

test make-1.1 {a first make tables runs every sweep and names the count} -body {
    lassign [with_ngspice $ngspice {run_make $tables_clone tables TABLES_DIR=$tables_dir}] status output
    list $status [llength [sweep_lines $output]] [table_count $tables_dir] \
        [regexp -line {^tables: ran 6 of 6 sweeps in [0-9.]+ s$} $output]
} -result {0 6 360 1}

test make-1.2 {a second make tables runs no sweep and says the tables are up to date} -body {
    lassign [with_ngspice $ngspice {run_make $tables_clone tables TABLES_DIR=$tables_dir}] status output
    list $status [llength [sweep_lines $output]] [lindex [split $output \n] end]
} -result [list 0 0 "tables: all 360 tables in $tables_dir are up to date"]

test make-1.3 {a deleted table is rebuilt by its own sweep alone} -body {
    set table [file join $tables_dir pfet_01v8_lvt ss_W0.42_L2_vds0.6.tbl]
    file delete $table
    lassign [with_ngspice $ngspice {run_make $tables_clone tables TABLES_DIR=$tables_dir}] status output
    list $status [file exists $table] [sweep_lines $output] \
        [regexp -line {^tables: ran 1 of 6 sweeps in [0-9.]+ s$} $output]
} -match glob -result {0 1 {{tables: pfet_01v8_lvt ss: 90 tables in * s}} 1}

test make-1.4 {a table 1 s older than the sweep script is rebuilt, one as new is kept} -body {
    set script [file join $tables_clone scripts tables.tcl]
    set now [clock seconds]
    file mtime $script $now
    foreach table [glob -directory $tables_dir */*.tbl] {
        file mtime $table $now
    }
    file mtime [file join $tables_dir nfet_01v8_lvt ff_W2_L0.35_vds0.1.tbl] [expr {$now - 1}]
    lassign [with_ngspice $ngspice {run_make $tables_clone tables TABLES_DIR=$tables_dir}] status output
    list $status [sweep_lines $output]
} -match glob -result {0 {{tables: nfet_01v8_lvt ff: 30 tables in * s}}}

test make-1.5 {a failed sweep fails make tables and keeps its other tables, a rerun mends it} -body {
    set table [file join $tables_dir nfet_01v8_lvt tt_W1_L1_vds0.3.tbl]
    file delete $table
    lassign [with_ngspice $crash {run_make $tables_clone tables TABLES_DIR=$tables_dir}] status output
    set failed [list $status [regexp {tables: ngspice failed for nfet_01v8_lvt tt} $output] [table_count $tables_dir]]
    lassign [with_ngspice $ngspice {run_make $tables_clone tables TABLES_DIR=$tables_dir}] status output
    list $failed $status [file exists $table] [llength [sweep_lines $output]]
} -result {{1 1 359} 0 1 1}

test make-1.6 {make tables with the kit nokit fails naming the kit and its model library, and runs no sweep} -body {
    set dir [file join $work nokit-tables]
    lassign [with_ngspice $ngspice {run_make $tables_clone tables TABLES_DIR=$dir PDK=nokit}] status output
    list $status [llength [sweep_lines $output]] [file exists [file join $dir nfet_01v8_lvt]] \
        [string match "*tables: kit nokit has no model library [file join $pdk_root nokit libs.tech combined sky130.lib.spice] (check PDK_ROOT and PDK)*" $output]
} -result {1 0 0 1}

test make-1.7 {make in a fresh clone with the kit nokit stops at the tables naming the kit} -body {
    set dir [clone nokit-all]
    lassign [with_ngspice $ngspice {run_make $dir PDK=nokit}] status output
    list $status [file exists [file join $dir build]] \
        [regexp {tables: kit nokit has no model library \S+/nokit/libs.tech/combined/sky130.lib.spice} $output]
} -result {1 0 1}

# Layout

test make-2.1 {make layout with the kit nokit fails naming its magicrc, and never starts Magic} -body {
    set dir [clone nokit-layout]
    set magic [magic_stand_in nokit 100]
    lassign [run_make $dir layout PDK=nokit MAGIC=$magic] status output
    list $status [magic_calls $dir] [file exists [file join $dir build gds ldo_ea.gds]] \
        [string match "*layout: kit nokit has no magicrc [file join $pdk_root nokit libs.tech magic nokit.magicrc] (check PDK_ROOT and PDK)*" $output]
} -result {1 0 0 1}

set layout_clone [clone layout]
set gds [file join $layout_clone build gds ldo_ea.gds]

test make-2.2 {an empty GDS fails make layout and is deleted, so the layout stays out of date} -body {
    set magic [magic_stand_in empty 0]
    lassign [run_make $layout_clone layout MAGIC=$magic] status output
    set question [lindex [run_make $layout_clone -q layout MAGIC=$magic] 0]
    list $status [file exists $gds] $question \
        [regexp "layout: Magic left no GDS, or an empty one, at build/gds/ldo_ea.gds" $output]
} -result {1 0 1 1}

test make-2.3 {a GDS of one byte passes and is then up to date} -body {
    set magic [magic_stand_in byte 1]
    lassign [run_make $layout_clone layout MAGIC=$magic] status output
    list $status [file size $gds] [lindex [run_make $layout_clone -q layout MAGIC=$magic] 0]
} -result {0 1 0}

test make-2.4 {a leaf cell 1 s newer than the GDS puts the layout out of date} -body {
    set cell [file join $layout_clone cells ea_nin.mag]
    set now [clock seconds]
    file mtime $gds $now
    file mtime $cell [expr {$now + 1}]
    lindex [run_make $layout_clone -q layout MAGIC=[magic_stand_in byte 1]] 0
} -cleanup {
    file mtime $cell [expr {$now - 1}]
} -result 1

test make-2.5 {a removed leaf cell fails make layout naming the cell, without Magic} -body {
    set magic [magic_stand_in removed 1]
    lassign [run_make $layout_clone layout MAGIC=$magic] status output
    set before [list $status [lindex [run_make $layout_clone -q layout MAGIC=$magic] 0]]
    set calls [magic_calls $layout_clone]
    file delete [file join $layout_clone cells ea_pup.mag]
    set question [lindex [run_make $layout_clone -q layout MAGIC=$magic] 0]
    lassign [run_make $layout_clone layout MAGIC=$magic] status output
    list $before $question $status [expr {[magic_calls $layout_clone] - $calls}] \
        [regexp {layout: leaf cell cells/ea_pup.mag is missing} $output]
} -result {{0 0} 1 1 0 1}

test make-2.6 {a cell list that cannot be read fails make layout} -body {
    set dir [clone garbled-units]
    set magic [magic_stand_in garbled 1]
    set handle [open [file join $dir lib ea.tcl] a]
    puts $handle "proc broken \{"
    close $handle
    lassign [run_make $dir layout MAGIC=$magic] status output
    list $status [magic_calls $dir] \
        [regexp {layout: could not list the leaf cells of ea::units in lib/ea.tcl} $output]
} -result {1 0 1}

file delete -force $work
cleanupTests
