# Planted faults of the LDO on the schematic

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts size.tcl]
source [file join $root scripts netlist.tcl]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] faults-test-[pid]]
file mkdir $work

set targets [targets::read [file join $root targets ldo.tcl]]
set corners [spice::corners [file join $root signoff ldo.limits.toml]]
set limits [ldosize::limits [file join $root signoff ldo.limits.toml]]

# Copy the schematic views, apply a fault's patch to the copy, and return the copy's root
proc patched {name} {
    global root work
    set copy [file join $work $name]
    file delete -force $copy
    file mkdir [file join $copy design]
    file copy [file join $root design ldo] [file join $copy design ldo]
    set patch [file join $root tests faults $name.patch]
    if {[catch {exec patch -s -p1 -d $copy -i $patch} message]} {
        error "patch $patch does not apply: $message"
    }
    return $copy
}

# Return the worst phase margin over the loads of the pm row at each corner, on
# the schematic of a copy
proc worst_margins {copy vin} {
    global targets corners work
    set decks {}
    foreach corner $corners {
        set folder [file join $copy run [dict get $corner name]]
        file mkdir $folder
        set cells [open [file join $folder cells.spice] w]
        foreach view {ldo_ea ldo} {
            set channel [open [file join $copy design ldo $view.spice]]
            puts $cells [read $channel]
            close $channel
        }
        close $cells
        set deck [netlist::write [file join $folder loop.sp] \
            [ldobench::loop $targets [ldosize::header $corner] $vin $ldosize::loads]]
        lappend decks $deck
    }
    set result {}
    foreach {folder output} [spice::run $decks] {
        spice::figures $folder $output
        set worst ""
        for {set index 1} {$index <= [llength $ldosize::loads]} {incr index} {
            set pm [dict get [ldosize::margins $folder $index] pm]
            if {$worst eq "" || $pm < $worst} {
                set worst $pm
            }
        }
        lappend result [file tail $folder] [format %.1f $worst]
    }
    puts "faults: worst phase margins at VIN $vin V: $result"
    return $result
}

# g2_missized: RG2b at one tenth must break the pm row at some corner
test faults-1.1 {the g2_missized patch says it is a deliberate test bug} -body {
    set channel [open [file join $root tests faults g2_missized.patch]]
    set head [read $channel 200]
    close $channel
    string match "*deliberate test bug*" $head
} -result 1

test faults-1.2 {g2_missized leaves one tenth of RG2b on the copy} -body {
    set copy [patched g2_missized]
    set channel [open [file join $copy design ldo ldo.spice]]
    set text [read $channel]
    close $channel
    set sized [dict get [lindex [netlist_step::sizes [file join $root design ldo sizes.tcl]] 1] ldo n_rg2b]
    list [llength [regexp -all -inline -line {^xrg2b\d+ G2O VSS VSS ldo_res$} $text]] [expr {5 * $sized / 2}]
} -result {5 5}

test faults-1.3 {g2_missized fails pm at some corner on the schematic, VIN 1.3 V} -body {
    set copy [patched g2_missized]
    set least [tcl::mathfunc::min {*}[dict values [worst_margins $copy 1.3]]]
    expr {$least < [dict get $limits pm min]}
} -result 1

test faults-1.4 {g2_missized fails pm at some corner on the schematic, VIN 1.5 V} -body {
    set copy [patched g2_missized]
    set least [tcl::mathfunc::min {*}[dict values [worst_margins $copy 1.5]]]
    expr {$least < [dict get $limits pm min]}
} -result 1

file delete -force $work
cleanupTests
