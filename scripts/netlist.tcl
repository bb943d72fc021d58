# LDO netlist step

set root [file normalize [file join [file dirname [info script]] ..]]
foreach library {targets netlist eabench ldo ldobench} {
    source [file join $root lib $library.tcl]
}

namespace eval netlist_step {
    variable options {
        targets targets/ldo.tcl
        sizes   design/ldo/sizes.tcl
        out     design/ldo
    }
}

# Read sizes.tcl in a child interpreter, so that it sets nothing here
proc netlist_step::sizes {path} {
    if {![file readable $path]} {
        error "$path: sizes file is missing; run make size"
    }
    set child [interp create -safe]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[catch {$child eval $text} message options]} {
        interp delete $child
        error "$path:[dict get $options -errorline]: $message"
    }
    foreach name {sized_for sizes} {
        if {![$child eval [list info exists $name]]} {
            interp delete $child
            error "$path: sizes file does not set $name"
        }
    }
    set result [list [$child eval set sized_for] [$child eval set sizes]]
    interp delete $child
    return $result
}

proc netlist_step::main {arguments} {
    variable options
    foreach {option value} $arguments {
        set key [string trimleft $option -]
        if {![dict exists $options $key]} {
            error "netlist.tcl: unknown option $option"
        }
        dict set options $key $value
    }
    set targets [targets::read [dict get $options targets]]
    lassign [netlist_step::sizes [dict get $options sizes]] sized_for sizes

    # refuse sizes that were made for other targets
    set moved [targets::moved $sized_for $targets]
    if {[llength $moved] > 0} {
        error "[dict get $options sizes] was sized for other targets ([join $moved {, }] moved in [dict get $options targets]); run make size"
    }

    set path [netlist::write [file join [dict get $options out] ldo_ea.spice] \
        [netlist::ea [dict get $sizes ea]]]
    puts "netlist: wrote $path"
    set path [netlist::write [file join [dict get $options out] bench_ea.sp] \
        [eabench::signoff_deck $targets]]
    puts "netlist: wrote $path"

    # the LDO around the amplifier and its sign-off decks
    if {![dict exists $sizes ldo]} {
        error "[dict get $options sizes] holds no ldo counts; run make size"
    }
    foreach {name text} [list ldo.spice [ldo::netlist [dict get $sizes ldo]] \
            bench_op.sp [ldobench::signoff_op $targets] bench_loop.sp [ldobench::signoff_loop $targets]] {
        set path [netlist::write [file join [dict get $options out] $name] $text]
        puts "netlist: wrote $path"
    }
}

if {[info exists argv0] && [file tail $argv0] eq "netlist.tcl"} {
    if {[catch {netlist_step::main $argv} message]} {
        puts stderr "netlist: $message"
        exit 1
    }
}
