# Error amplifier leaf cells
source [file join [pwd] lib ea.tcl]

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}
proc r {v} { return [format %.3f $v] }

proc pin {name index x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c metal2
    port make $index
}

proc draw {cell} {
    set spec [dict get $ea::units $cell]
    set device [dict get $spec device]
    set w [dict get $spec w]
    set l [dict get $spec l]
    set pitch 0.46
    if {[string match *nfet* $device]} {
        set type n; set gofs 0.19; set tap0 0.14; set fet nfetlvt; set diff ndiff; set diffc ndiffc
        set tapd psubdiff; set tapc psubdiffcont
    } else {
        set type p; set gofs 0.235; set tap0 0.18; set fet pfetlvt; set diff pdiff; set diffc pdiffc
        set tapd nsubdiff; set tapc nsubdiffcont
    }
    set k [expr {max(2, int(ceil(($w + 0.1 + $gofs) / $pitch - 1e-9)))}]
    set xd [r [expr {$pitch * $k + 0.145 - $gofs - $w}]]
    if {$k >= 3} { set colb 2; set ncols [expr {$k + 1}] } else { set colb 3; set ncols 4 }
    set width [r [expr {$pitch * $ncols}]]
    set ds0 [r [expr {$tap0 + 0.68}]]
    set yg0 [r [expr {$ds0 + 0.29}]]
    set yg1 [r [expr {$yg0 + $l}]]
    set dd1 [r [expr {$yg1 + 0.29}]]
    set height [r [expr {$dd1 + ($type eq "n" ? 0.14 : 0.18)}]]
    set xr [r [expr {$xd + $w}]]
    proc col {i} { return [r [expr {0.23 + 0.46 * $i}]] }

    load $cell -silent
    select top cell
    erase *

    # well
    if {$type eq "p"} { rect nwell 0 0 $width $height }

    # body tap rail
    set tt [r [expr {$tap0 + 0.41}]]
    rect $tapd [expr {$type eq "n" ? 0.135 : 0.18}] $tap0 [r [expr {$width - ($type eq "n" ? 0.135 : 0.18)}]] $tt
    rect $tapc 0.3 [r [expr {$tap0 + 0.12}]] [r [expr {$width - 0.3}]] [r [expr {$tap0 + 0.29}]]
    rect locali 0.085 [r [expr {$tap0 + 0.12}]] [r [expr {$width - 0.085}]] [r [expr {$tap0 + 0.29}]]
    rect mcon 0.3 [r [expr {$tap0 + 0.12}]] [r [expr {$width - 0.3}]] [r [expr {$tap0 + 0.29}]]
    rect metal1 0.07 [r [expr {$tap0 + 0.06}]] [r [expr {$width - 0.07}]] [r [expr {$tap0 + 0.35}]]

    # device
    rect $diff $xd $ds0 $xr $yg0
    rect $diff $xd $yg1 $xr $dd1
    rect $fet $xd $yg0 $xr $yg1
    rect poly [r [expr {$xd - 0.13}]] $yg0 $xd $yg1
    rect poly $xr $yg0 [r [expr {$xr + $gofs + 0.22}]] $yg1

    # source and drain contacts
    foreach {y0 y1} [list [r [expr {$ds0 + 0.06}]] [r [expr {$ds0 + 0.23}]] [r [expr {$yg1 + 0.06}]] [r [expr {$yg1 + 0.23}]]] {
        rect $diffc [r [expr {$xd + 0.06}]] $y0 [r [expr {$xr - 0.06}]] $y1
        rect locali [r [expr {$xd - 0.02}]] $y0 [r [expr {$xr + 0.02}]] $y1
        rect mcon [r [expr {$xd + 0.06}]] $y0 [r [expr {$xr - 0.07}]] $y1
    }
    rect metal1 0.07 [r [expr {$ds0 - 0.06}]] [r [expr {$xr - 0.01}]] [r [expr {$ds0 + 0.26}]]
    rect metal1 0.07 [r [expr {$dd1 - 0.26}]] [r [expr {$xr - 0.01}]] [r [expr {$dd1 + 0.06}]]

    # gate contact
    set gx0 [r [expr {$xr + $gofs}]]
    set gx1 [r [expr {$gx0 + 0.17}]]
    rect polycont $gx0 [r [expr {$yg0 + 0.235}]] $gx1 [r [expr {$yg1 - 0.235}]]
    rect locali $gx0 $yg0 $gx1 $yg1
    rect mcon $gx0 [r [expr {$yg0 + 0.235}]] $gx1 [r [expr {$yg1 - 0.235}]]
    rect metal1 [r [expr {[col $k] - 0.145}]] [r [expr {$yg0 + 0.05}]] [r [expr {[col $k] + 0.145}]] [r [expr {$yg1 - 0.05}]]

    # pins on metal2
    set cs [col 0]; set cd [col 1]; set cg [col $k]; set cb [col $colb]
    set ym [r [expr {($yg0 + $yg1) / 2.0}]]
    foreach {name index cx vy0 vy1 py0 py1} [list \
        D 1 $cd [r [expr {$dd1 - 0.23}]] [r [expr {$dd1 + 0.03}]] [r [expr {$dd1 - 0.26}]] [r [expr {$dd1 + 0.06}]] \
        G 2 $cg [r [expr {$ym - 0.13}]] [r [expr {$ym + 0.13}]] [r [expr {$ym - 0.16}]] [r [expr {$ym + 0.16}]] \
        S 3 $cs [r [expr {$ds0 - 0.03}]] [r [expr {$ds0 + 0.23}]] [r [expr {$ds0 - 0.06}]] [r [expr {$ds0 + 0.26}]] \
        B 4 $cb [r [expr {$tap0 + 0.075}]] [r [expr {$tap0 + 0.335}]] [r [expr {$tap0 + 0.04}]] [r [expr {$tap0 + 0.37}]]] {
        rect via1 [r [expr {$cx - 0.13}]] $vy0 [r [expr {$cx + 0.13}]] $vy1
        rect metal2 [r [expr {$cx - 0.14}]] $py0 [r [expr {$cx + 0.14}]] $py1
        pin $name $index [r [expr {$cx - 0.14}]] $py0 [r [expr {$cx + 0.14}]] $py1
    }

    # outline and origin
    property generator "scripts/draw_ea_cells.tcl, generated; edit the script, not the cell"
    property FIXED_BBOX "0 0 [expr {round($width * 100)}] [expr {round($height * 100)}]"
    select top cell
    drc check
    drc catchup
    set count [drc list count total]
    puts "$cell: ${width} x ${height} um, DRC $count"
    if {$count > 0} {
        error "$cell has $count DRC errors: [drc listall why]"
    }
    save cells/$cell
}

drc style drc(full)
if {[catch {
    foreach cell [dict keys $ea::units] { draw $cell }
} message]} {
    puts "error: $message"
    exit 1
}
quit -noprompt
