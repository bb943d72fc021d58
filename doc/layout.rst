Error amplifier layout
======================

The error amplifier ``ldo_ea`` is laid out from six leaf cells drawn in Magic, one for each entry of ``ea::units`` in ``lib/ea.tcl``. The placer ``scripts/place_ea.tcl`` arrays them by the counts in ``design/ldo/sizes.tcl``, routes every pin in a channel between two rows of cells, and writes ``build/gds/ldo_ea.gds``. It also saves ``build/mag/ldo_ea.mag``, which you can open in Magic with ``cells/`` on the search path. When the sizes change, you run the placer again and the layout follows.

Building the layout
-------------------

Run ``make layout`` from the repository root. The rule runs Magic in batch mode::

    magic -dnull -noconsole -rcfile /opt/pdk/sky130A/libs.tech/magic/sky130A.magicrc scripts/place_ea.tcl

The rcfile is the kit's magicrc, shown here with the default ``PDK_ROOT`` and ``PDK``. The placer prints one line for each step and finishes in well under a second. It exits with status 1 and an error line when a count is missing or is not a positive integer, a leaf cell or one of its pins is missing, or an nMOS device has its body on a net other than VSS. Magic exits with status 0 when it cannot parse its script, so the make rule removes the old GDS before the run and fails when no new one is written.

The leaf cells are drawn by ``scripts/draw_ea_cells.tcl``, a Magic script of paint commands, and the committed ``cells/ea_*.mag`` files are its output. Each carries a ``generator`` property that names the script, so you edit the script and run it again rather than the cell. Run it from the repository root::

    magic -dnull -noconsole -rcfile /opt/pdk/sky130A/libs.tech/magic/sky130A.magicrc scripts/draw_ea_cells.tcl

The script stops when Magic's full DRC finds an error in a cell.

You check the result with the sign-off command::

    signoff extract signoff/ldo.toml ldo_ea
    signoff run signoff/ldo.toml --only drc,lvs,pex

The first command runs the LVS match alone, takes seconds, and writes the extracted netlist to ``build/extracted/ldo_ea.spice``. The second runs the KLayout and Magic DRC decks, LVS and extraction.

Leaf cells
----------

The table gives the outlines of the committed cells, which ``scripts/draw_ea_cells.tcl`` drew. Each leaf cell contains one transistor with its gate running across the cell, so that the channel length is vertical. The source is at the bottom of the device, the drain at the top and the gate contact at the right. The body tap runs along the bottom edge of the cell. In an nMOS cell it is a ptap into the substrate, and in a pMOS cell it is an ntap in the cell's own nwell, which fills the outline.

.. list-table::
   :header-rows: 1

   * - Cell
     - Device
     - W (um)
     - L (um)
     - Outline (um)
     - Area (um2)
   * - ea_nbias
     - sky130_fd_pr__nfet_01v8_lvt
     - 1
     - 4
     - 1.84 x 5.54
     - 10.19
   * - ea_nin
     - sky130_fd_pr__nfet_01v8_lvt
     - 2
     - 4
     - 2.76 x 5.54
     - 15.29
   * - ea_pmir
     - sky130_fd_pr__pfet_01v8_lvt
     - 1.75
     - 8
     - 2.76 x 9.62
     - 26.55
   * - ea_pcas
     - sky130_fd_pr__pfet_01v8_lvt
     - 2
     - 1
     - 3.22 x 2.62
     - 8.44
   * - ea_plong
     - sky130_fd_pr__pfet_01v8_lvt
     - 0.42
     - 4
     - 1.84 x 5.62
     - 10.34
   * - ea_pup
     - sky130_fd_pr__pfet_01v8_lvt
     - 2
     - 1
     - 3.22 x 2.62
     - 8.44

The outline of a cell is its ``FIXED_BBOX`` property, with the origin at the lower left. Its width is a whole number of pin columns, which lie on a 0.46 um pitch with the first centre 0.23 um from the left edge. The other layers are kept far enough inside the outline that cells of the same type abut in any order within a row, and a pMOS cell's nwell fills its outline so that neighbouring wells on the same net merge.

Each pin is a metal2 pad 0.28 um wide on its own column, with a via1 to the metal1 below, and is labelled as a port.

.. list-table::
   :header-rows: 1

   * - Pin
     - Column
     - Metal1 below the pad
   * - S
     - 0
     - source strip
   * - D
     - 1
     - drain strip
   * - B
     - 2, or 3 in ea_plong
     - body tap rail
   * - G
     - last column, or 2 in ea_plong
     - gate contact strip

The subcircuit of each cell is in a file of the same name in ``cells/`` (for example ``cells/ea_nbias.spice``), and its text is exactly what ``ea::unit_subckt`` returns, so the layout and the schematic netlist use the same pin order (D G S B).

Placement
---------

The placer expands the device groups with ``ea::instances`` and orders them in two lists, one for each device type:

.. list-table::
   :header-rows: 1

   * - Row
     - Order
   * - nMOS
     - mb, mc, mt, m1 and m2 interleaved, ms
   * - pMOS
     - md, m5 and m6 interleaved, m7 and m8 interleaved, mu

The input pair m1 and m2, the cascodes m5 and m6, and the mirror m7 and m8 are interleaved in an ABBA pattern (ABBAAB for the three units of each side of the present pair), so that a gradient along the row shifts both halves of a pair nearly alike. A group that is not named in the order is placed at the end of its row.

The nMOS list starts in the lower row and the pMOS list in the upper row. While this makes the layout narrower, the last instance of the longer row is moved to the end of the other row, so that the rows fold around the end of the channel. The placer prints how many instances moved, and the Figures section gives the count for the present sizes. The upper row is placed upside down, so that its taps face away from the channel.

A gap is left between neighbours in a row in two cases:

- 0.46 um between an nMOS and a pMOS cell,
- 1.38 um between pMOS cells whose wells are on different nets, which keeps such wells 1.27 um or more apart.

Every pMOS body of the present amplifier is on VIN, so the second gap is not used now.

Only VSS may tap the substrate, because two grounds that both tap it are shorted in extraction. The placer therefore refuses an nMOS device whose body is on another net.

Routing
-------

The channel holds one metal3 track for each net of the lower row and, above them, one for each net of the upper row. Every pin is carried on a metal2 line along its own column to its net's track and joined with a via2. Lines from the lower row stay below the upper tracks and lines from the upper row stay above the lower tracks, so a column can carry one line from each row without a short. A net with pins in both rows has two tracks, which are joined by a metal2 line in a column beyond the end of the rows.

.. list-table::
   :header-rows: 1

   * - Item
     - Value (um)
   * - Metal2 line and pad width
     - 0.28
   * - Column pitch
     - 0.46
   * - Metal3 track width
     - 0.34
   * - Track pitch
     - 0.64
   * - Shortest track
     - 1.0

Each port (VIN, VSS, IBIAS, VREF, VFB, PG, SINKG, O1) is labelled on metal3 at the left end of its track, on the lower track when the net has two. Internal nets such as TAIL, D1, X1, X2 and VCP are not labelled.

The channel grows by 0.64 um for each net that a row adds.

Figures
-------

These figures come from ``make layout`` with the counts of ``design/ldo/sizes.tcl``, which ``make size`` wrote at the tt, ss and ff corners of ``signoff/ldo.limits.toml``, except the last three, which come from sign-off runs. Layout and extraction take no corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - Leaf instances
     - 40, from 12 groups
     - ``make layout``
   * - Instances in the lower and upper row
     - 22 and 18
     - ``make layout``
   * - Units of ms moved to the upper row
     - 7
     - ``make layout``
   * - Metal3 tracks of the lower and upper row
     - 10 and 9
     - ``make layout``
   * - Nets joined beyond the ends of the rows
     - 6
     - ``make layout``
   * - Ports labelled
     - 8
     - ``make layout``
   * - Size (um)
     - 48.70 x 27.14
     - ``make layout``
   * - Area (um2)
     - 1,322
     - ``make layout``
   * - Channel height (um)
     - 11.98 (27.14 less the rows of 5.54 and 9.62)
     - ``make layout``
   * - Area (um2)
     - 1,328.5
     - ``signoff run signoff/ldo.toml --only drc,lvs`` (LVS)
   * - DRC and LVS
     - clean (no violation, 40 devices and 8 ports match)
     - ``signoff run signoff/ldo.toml --only drc,lvs``
   * - Wiring capacitance (fF)
     - 212.2
     - ``signoff run signoff/ldo.toml`` (extraction), in the clean-clone CI run of commit 8057a46


Limitations
-----------

The interleaving is along one row only. With an odd count on each side, as the three units of the present pair, the ABBA pattern cannot put both sides on one centroid (ABBAAB leaves them a third of a cell pitch apart), so a gradient along the row adds to the offset. There are no dummy devices at the row ends, so the outer units of a pair see a different neighbourhood from the inner ones. The drain lines of the two halves of a pair run to different tracks, so their wiring capacitance differs. The well of every pMOS cell is tied only by its own tap, and the substrate is tied only by the taps of the nMOS cells.
