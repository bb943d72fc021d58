# Operating-point check tests

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib opcheck.tcl]
set cases [file join $root tests cases opcheck]
set tclsh [info nameofexecutable]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] opcheck-test-[pid]]
file delete -force $work
file mkdir $work

# Return the text of a case file
proc case_text {name} {
    set channel [open [file join $::cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# Write text into the work folder and return the path
proc write_work {name text} {
    set path [file join $::work $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Run the post step and return its exit status, stdout and stderr
proc post {args} {
    global tclsh root work
    set status [catch {exec $tclsh [file join $root scripts op_post.tcl] {*}$args 2>$work/post.err} output options]
    if {$status != 0} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -code error "post step did not run: $output"
        }
        set status [lindex $code 2]
        set output [regsub {\n?child process exited abnormally$} $output ""]
    }
    set channel [open $work/post.err]
    set errors [string trim [read $channel]]
    close $channel
    return [list $status $output $errors]
}

# captured points

test opcheck-1.1 {the tt point of the sign-off loop deck has no problem} -body {
    set figures [opcheck::read [file join $cases good_op.txt]]
    list [dict size $figures] [opcheck::problems $figures [dict get $figures vin_v] [dict get $figures nominal_ua]]
} -result {23 {}}

test opcheck-1.2 {the false point fails, naming g1o} -body {
    set figures [opcheck::read [file join $cases false_op.txt]]
    opcheck::problems $figures [dict get $figures vin_v] [dict get $figures nominal_ua]
} -match glob -result {*g1o at *, outside -0.1 to 1.40 V*}

test opcheck-1.3 {the false point captured from a make size mismatch sample fails on its nodes and its supply current} -body {
    set figures [opcheck::read [file join $cases captured_false_point.txt]]
    set problems [opcheck::problems $figures [dict get $figures vin_v] [dict get $figures nominal_ua]]
    list [llength [lsearch -all -glob $problems {g2o at *}]] [llength [lsearch -all -glob $problems {supply current *}]]
} -result {1 1}

test opcheck-1.4 {op_post.tcl exits 1 on the captured false point} -body {
    post [file join $cases captured_false_point.txt]
} -match glob -result {1 {} {op_post: *captured_false_point.txt: false operating point: *}}

# limits of the check, with VIN at 1.3 V and 25 uA nominal

test opcheck-2.1 {a node just past either rail is a problem} -body {
    opcheck::problems {node_low -0.1001 node_high 1.4001 supply_ua 10} 1.3 25
} -match glob -result {{low at -0.1001 V, outside -0.1 to 1.40 V} {high at 1.4* V, outside -0.1 to 1.40 V}}

test opcheck-2.2 {a node just inside either rail is no problem} -body {
    opcheck::problems {node_low -0.0999 node_high 1.3999 supply_ua 10} 1.3 25
} -result {}

test opcheck-2.3 {a supply current just past twice its nominal is a problem, in either sign} -body {
    list [opcheck::problems {node_pg 1.0 supply_ua 50.01} 1.3 25] \
        [opcheck::problems {node_pg 1.0 supply_ua -50.01} 1.3 25]
} -result {{{supply current 50.01 uA, above 2 times its nominal 25 uA}} {{supply current -50.01 uA, above 2 times its nominal 25 uA}}}

test opcheck-2.4 {a supply current just inside twice its nominal is no problem, in either sign} -body {
    list [opcheck::problems {node_pg 1.0 supply_ua 49.99} 1.3 25] \
        [opcheck::problems {node_pg 1.0 supply_ua -49.99} 1.3 25]
} -result {{} {}}

test opcheck-2.5 {a point without a node or without a supply current fails} -body {
    list [opcheck::problems {supply_ua 10} 1.3 25] [opcheck::problems {node_pg 1.0} 1.3 25]
} -result {{{no node voltage was printed}} {{no supply current was printed}}}

test opcheck-2.6 {a node or supply current that is no number fails} -body {
    list [opcheck::problems {node_pg 1.0v supply_ua 10} 1.3 25] [opcheck::problems {node_pg 1.0 supply_ua ten} 1.3 25]
} -result {{{pg reads '1.0v'}} {{supply current reads 'ten'}}}

test opcheck-2.7 {a node that reads nan fails} -body {
    lindex [opcheck::problems {node_pg 1.0 node_g1o nan supply_ua 10} 1.3 25] 0
} -match glob -result {g1o *}

test opcheck-2.8 {a supply current that reads nan fails} -body {
    lindex [opcheck::problems {node_pg 1.0 supply_ua nan} 1.3 25] 0
} -match glob -result {supply current *}

test opcheck-2.9 {a node that reads inf or -inf fails} -body {
    llength [opcheck::problems {node_pg inf node_g1o -inf supply_ua 10} 1.3 25]
} -result 2

# points of a multi-point deck

test opcheck-3.1 {a suffix checks its own point's nodes and supply current alone} -body {
    set figures {node_pg_1 1.0 supply_ua_1 10 node_pg_2 -5 supply_ua_2 60 node_pg_11 -5 supply_ua_11 60}
    list [opcheck::problems $figures 1.3 25 _1] [opcheck::problems $figures 1.3 25 _2]
} -result {{} {{pg at -5 V, outside -0.1 to 1.40 V} {supply current 60 uA, above 2 times its nominal 25 uA}}}

test opcheck-3.2 {without a suffix the numbered points are left out} -body {
    list [opcheck::problems {node_pg 1.0 node_pg_2 -5 supply_ua 10} 1.3 25] \
        [opcheck::problems {node_pg_1 1.0 supply_ua 10} 1.3 25]
} -result {{} {{no node voltage was printed}}}

# reading the file

test opcheck-4.1 {names are read in lower case with their values as written} -body {
    set path [write_work upper.txt "NODE_PG = 1.000657e+00\n\n  supply_ua=1.6e+01  \n"]
    opcheck::read $path
} -result {node_pg 1.000657e+00 supply_ua 1.6e+01}

test opcheck-4.2 {a missing file fails} -body {
    opcheck::read [file join $cases nothing.txt]
} -returnCodes error -match glob -result "*nothing.txt: operating-point file is missing or unreadable"

test opcheck-4.3 {an empty file fails} -body {
    opcheck::read [write_work empty.txt "\n\n"]
} -returnCodes error -match glob -result "*empty.txt: operating-point file is empty"

test opcheck-4.4 {a line of another form fails with its line} -body {
    opcheck::read [write_work garbled.txt "node_pg = 1.0\nnode_g1o = 0.28 V\n"]
} -returnCodes error -match glob -result "*garbled.txt:2: cannot read 'node_g1o = 0.28 V'"

test opcheck-4.5 {a comment line fails, so the captures carry no comment} -body {
    opcheck::read [write_work comment.txt "# made by hand\nnode_pg = 1.0\n"]
} -returnCodes error -match glob -result "*comment.txt:1: cannot read '# made by hand'"

# post step

test opcheck-5.1 {the post step passes the good point} -body {
    post [file join $cases good_op.txt]
} -result {0 {op_points = 1} {}}

test opcheck-5.2 {the post step fails the false point, naming g1o} -body {
    post [file join $cases false_op.txt]
} -match glob -result {1 {} {op_post: *false_op.txt: false operating point: *g1o at *}}

test opcheck-5.3 {the post step checks every op*.txt of SIGNOFF_DIR} -setup {
    file delete -force $work/signoff
    file mkdir $work/signoff
    file copy [file join $cases good_op.txt] $work/signoff/op_1.txt
    file copy [file join $cases good_op.txt] $work/signoff/op_2.txt
    set env(SIGNOFF_DIR) $work/signoff
} -body {
    post
} -cleanup {
    unset env(SIGNOFF_DIR)
} -result {0 {op_points = 2} {}}

test opcheck-5.4 {one false point in SIGNOFF_DIR fails the run} -setup {
    file delete -force $work/signoff
    file mkdir $work/signoff
    file copy [file join $cases good_op.txt] $work/signoff/op_1.txt
    file copy [file join $cases false_op.txt] $work/signoff/op_2.txt
    set env(SIGNOFF_DIR) $work/signoff
} -body {
    post
} -cleanup {
    unset env(SIGNOFF_DIR)
} -match glob -result {1 {} {op_post: *op_2.txt: false operating point: *g1o at *}}

test opcheck-5.5 {a SIGNOFF_DIR without an operating-point file fails} -setup {
    file delete -force $work/signoff
    file mkdir $work/signoff
    set env(SIGNOFF_DIR) $work/signoff
} -body {
    post
} -cleanup {
    unset env(SIGNOFF_DIR)
} -result [list 1 {} "op_post: no operating-point file in $work/signoff"]

test opcheck-5.6 {the post step fails without SIGNOFF_DIR or a file} -setup {
    set saved [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : ""}]
    unset -nocomplain env(SIGNOFF_DIR)
} -body {
    post
} -cleanup {
    if {$saved ne ""} {
        set env(SIGNOFF_DIR) $saved
    }
} -result {1 {} {op_post: SIGNOFF_DIR is not set and no operating-point file is given}}

test opcheck-5.7 {a point without vin_v or nominal_ua fails} -body {
    set text [case_text good_op.txt]
    list [post [write_work no_vin.txt [regsub -line {^vin_v = .*\n} $text ""]]] \
        [post [write_work no_nominal.txt [regsub -line {^nominal_ua = .*\n} $text ""]]]
} -match glob -result {{1 {} {op_post: *no_vin.txt: no vin_v}} {1 {} {op_post: *no_nominal.txt: no nominal_ua}}}

test opcheck-5.8 {a garbled or missing file fails the post step} -body {
    list [post [write_work garbled.txt "node_pg = 1.0\nnode_g1o 0.28\n"]] [post [file join $cases nothing.txt]]
} -match glob -result {{1 {} {op_post: *garbled.txt:2: cannot read 'node_g1o 0.28'}} {1 {} {op_post: *nothing.txt: operating-point file is missing or unreadable}}}

test opcheck-5.9 {a nominal current that is no number fails the post step} -body {
    lindex [post [write_work bad_nominal.txt [string map {"nominal_ua = 2.500000e+01" "nominal_ua = abc"} \
        [case_text good_op.txt]]]] 0
} -result 1

file delete -force $work
cleanupTests
