# Error amplifier leaf cells

source [file join [pwd] lib ea.tcl]

# Paint one rectangle, corners in um
proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# Round a coordinate to 1 nm
proc round_um {value} {
    return [format %.3f $value]
}

# Return the centre of a pin column
proc column_x {index} {
    return [round_um [expr {0.23 + 0.46 * $index}]]
}

# Label a metal2 pad as a port
proc pin {name index x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c metal2
    port make $index
}

# Draw one leaf cell and save it in cells/
proc draw {cell} {
    # Read the device size
    set spec [dict get $ea::units $cell]
    set device [dict get $spec device]
    set gate_width [dict get $spec w]
    set gate_length [dict get $spec l]
    set pitch 0.46

    # Pick the layers and clearances of the device type
    if {[string match *nfet* $device]} {
        set type n
        set gate_offset 0.19
        set tap_bottom 0.14
        set tap_inset 0.135
        set top_margin 0.14
        set transistor nfetlvt
        set diffusion ndiff
        set diffusion_contact ndiffc
        set tap_diffusion psubdiff
        set tap_contact psubdiffcont
    } else {
        set type p
        set gate_offset 0.235
        set tap_bottom 0.18
        set tap_inset 0.18
        set top_margin 0.18
        set transistor pfetlvt
        set diffusion pdiff
        set diffusion_contact pdiffc
        set tap_diffusion nsubdiff
        set tap_contact nsubdiffcont
    }

    # Put the gate contact on the first column that leaves room for the diffusion
    set gate_column [expr {max(2, int(ceil(($gate_width + 0.1 + $gate_offset) / $pitch - 1e-9)))}]
    set diffusion_left [round_um [expr {$pitch * $gate_column + 0.145 - $gate_offset - $gate_width}]]
    set diffusion_right [round_um [expr {$diffusion_left + $gate_width}]]

    # Give the body pin a column of its own
    if {$gate_column >= 3} {
        set body_column 2
        set column_count [expr {$gate_column + 1}]
    } else {
        set body_column 3
        set column_count 4
    }

    # Stack the tap, source, gate and drain from the bottom edge
    set cell_width [round_um [expr {$pitch * $column_count}]]
    set source_bottom [round_um [expr {$tap_bottom + 0.68}]]
    set gate_bottom [round_um [expr {$source_bottom + 0.29}]]
    set gate_top [round_um [expr {$gate_bottom + $gate_length}]]
    set drain_top [round_um [expr {$gate_top + 0.29}]]
    set cell_height [round_um [expr {$drain_top + $top_margin}]]

    # Clear the cell
    load $cell -silent
    select top cell
    erase *

    # Paint the well
    if {$type eq "p"} {
        rect nwell 0 0 $cell_width $cell_height
    }

    # Draw the body tap rail
    set tap_top [round_um [expr {$tap_bottom + 0.41}]]
    set rail_bottom [round_um [expr {$tap_bottom + 0.12}]]
    set rail_top [round_um [expr {$tap_bottom + 0.29}]]
    rect $tap_diffusion $tap_inset $tap_bottom [round_um [expr {$cell_width - $tap_inset}]] $tap_top
    rect $tap_contact 0.3 $rail_bottom [round_um [expr {$cell_width - 0.3}]] $rail_top
    rect locali 0.085 $rail_bottom [round_um [expr {$cell_width - 0.085}]] $rail_top
    rect mcon 0.3 $rail_bottom [round_um [expr {$cell_width - 0.3}]] $rail_top
    rect metal1 0.07 [round_um [expr {$tap_bottom + 0.06}]] [round_um [expr {$cell_width - 0.07}]] \
        [round_um [expr {$tap_bottom + 0.35}]]

    # Draw the transistor
    rect $diffusion $diffusion_left $source_bottom $diffusion_right $gate_bottom
    rect $diffusion $diffusion_left $gate_top $diffusion_right $drain_top
    rect $transistor $diffusion_left $gate_bottom $diffusion_right $gate_top
    rect poly [round_um [expr {$diffusion_left - 0.13}]] $gate_bottom $diffusion_left $gate_top
    rect poly $diffusion_right $gate_bottom [round_um [expr {$diffusion_right + $gate_offset + 0.22}]] $gate_top

    # Contact the source and the drain
    set contact_rows [list \
        [round_um [expr {$source_bottom + 0.06}]] [round_um [expr {$source_bottom + 0.23}]] \
        [round_um [expr {$gate_top + 0.06}]] [round_um [expr {$gate_top + 0.23}]]]
    foreach {bottom top} $contact_rows {
        rect $diffusion_contact [round_um [expr {$diffusion_left + 0.06}]] $bottom \
            [round_um [expr {$diffusion_right - 0.06}]] $top
        rect locali [round_um [expr {$diffusion_left - 0.02}]] $bottom \
            [round_um [expr {$diffusion_right + 0.02}]] $top
        rect mcon [round_um [expr {$diffusion_left + 0.06}]] $bottom \
            [round_um [expr {$diffusion_right - 0.07}]] $top
    }

    # Run metal1 over the source and the drain contacts
    rect metal1 0.07 [round_um [expr {$source_bottom - 0.06}]] [round_um [expr {$diffusion_right - 0.01}]] \
        [round_um [expr {$source_bottom + 0.26}]]
    rect metal1 0.07 [round_um [expr {$drain_top - 0.26}]] [round_um [expr {$diffusion_right - 0.01}]] \
        [round_um [expr {$drain_top + 0.06}]]

    # Contact the gate on the right of the diffusion
    set gate_contact_left [round_um [expr {$diffusion_right + $gate_offset}]]
    set gate_contact_right [round_um [expr {$gate_contact_left + 0.17}]]
    set gate_contact_bottom [round_um [expr {$gate_bottom + 0.235}]]
    set gate_contact_top [round_um [expr {$gate_top - 0.235}]]
    rect polycont $gate_contact_left $gate_contact_bottom $gate_contact_right $gate_contact_top
    rect locali $gate_contact_left $gate_bottom $gate_contact_right $gate_top
    rect mcon $gate_contact_left $gate_contact_bottom $gate_contact_right $gate_contact_top

    # Cover the gate contact with metal1
    set gate_x [column_x $gate_column]
    rect metal1 [round_um [expr {$gate_x - 0.145}]] [round_um [expr {$gate_bottom + 0.05}]] \
        [round_um [expr {$gate_x + 0.145}]] [round_um [expr {$gate_top - 0.05}]]

    # Place the pins on metal2
    set source_x [column_x 0]
    set drain_x [column_x 1]
    set body_x [column_x $body_column]
    set gate_middle [round_um [expr {($gate_bottom + $gate_top) / 2.0}]]
    set pin_rows [list \
        D 1 $drain_x \
            [round_um [expr {$drain_top - 0.23}]] [round_um [expr {$drain_top + 0.03}]] \
            [round_um [expr {$drain_top - 0.26}]] [round_um [expr {$drain_top + 0.06}]] \
        G 2 $gate_x \
            [round_um [expr {$gate_middle - 0.13}]] [round_um [expr {$gate_middle + 0.13}]] \
            [round_um [expr {$gate_middle - 0.16}]] [round_um [expr {$gate_middle + 0.16}]] \
        S 3 $source_x \
            [round_um [expr {$source_bottom - 0.03}]] [round_um [expr {$source_bottom + 0.23}]] \
            [round_um [expr {$source_bottom - 0.06}]] [round_um [expr {$source_bottom + 0.26}]] \
        B 4 $body_x \
            [round_um [expr {$tap_bottom + 0.075}]] [round_um [expr {$tap_bottom + 0.335}]] \
            [round_um [expr {$tap_bottom + 0.04}]] [round_um [expr {$tap_bottom + 0.37}]]]
    foreach {name index center via_bottom via_top pad_bottom pad_top} $pin_rows {
        rect via1 [round_um [expr {$center - 0.13}]] $via_bottom [round_um [expr {$center + 0.13}]] $via_top
        rect metal2 [round_um [expr {$center - 0.14}]] $pad_bottom [round_um [expr {$center + 0.14}]] $pad_top
        pin $name $index [round_um [expr {$center - 0.14}]] $pad_bottom [round_um [expr {$center + 0.14}]] $pad_top
    }

    # Name the script in the cell
    property generator "scripts/draw_ea_cells.tcl, generated; edit the script, not the cell"

    # Fix the outline with its origin at the lower left
    property FIXED_BBOX "0 0 [expr {round($cell_width * 100)}] [expr {round($cell_height * 100)}]"

    # Check the cell with the full DRC deck
    select top cell
    drc check
    drc catchup
    set count [drc list count total]
    puts "$cell: ${cell_width} x ${cell_height} um, DRC $count"
    if {$count > 0} {
        error "$cell has $count DRC errors: [drc listall why]"
    }

    # Write the cell
    save cells/$cell
}

# Draw every leaf cell of ea::units
drc style drc(full)
if {[catch {
    foreach cell [dict keys $ea::units] {
        draw $cell
    }
} message]} {
    puts "error: $message"
    exit 1
}
quit -noprompt
