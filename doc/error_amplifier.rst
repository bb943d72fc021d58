Error amplifier
===============

``ldo_ea`` is the two-stage nanoamp error amplifier of the LDO. It runs from VIN, compares the divider tap (VFB) with VREF and drives the pass gate (PG). Its first-stage output (O1) is a port as well, so that the LDO can load it with a capacitor. Its sizes come from ``make size`` and its layout from ``make layout``, so both follow ``targets/ldo.tcl``.

Circuit
-------

All devices are low-Vt kit devices (nfet_01v8_lvt and pfet_01v8_lvt). Every device is built from repeated leaf cells. The counts below come from ``make size`` at the tt, ss and ff corners of ``signoff/ldo.limits.toml``, which writes them to ``design/ldo/sizes.tcl``. The currents in the Role column are the design values that follow from the targets file, and the simulated currents are in the Figures section.

.. list-table::
   :header-rows: 1

   * - Group
     - Role
     - Leaf cell (W/L in um)
     - Count
     - Nets (D G S)
   * - mb
     - bias diode, takes IBIAS (ibias, 20 nA)
     - ea_nbias (1/4)
     - 2
     - IBIAS IBIAS VSS
   * - mt
     - first-stage tail (ea_i1, 50 nA)
     - ea_nbias
     - 5
     - TAIL IBIAS VSS
   * - mc
     - cascode-bias branch (one unit, 10 nA)
     - ea_nbias
     - 1
     - VCP IBIAS VSS
   * - ms
     - second-stage sink (ea_i2, 150 nA)
     - ea_nbias
     - 15
     - PG SINKG VSS
   * - m1, m2
     - input pair (VREF on the diode side, VFB on the output side)
     - ea_nin (2/4)
     - 3 each
     - D1/O1, VREF/VFB, TAIL
   * - m7, m8
     - mirror load to VIN
     - ea_pmir (1.75/8)
     - 2 each
     - X1/X2, D1, VIN
   * - m5, m6
     - mirror cascodes
     - ea_pcas (2/1)
     - 2 each
     - D1/O1, VCP, X1/X2
   * - md
     - cascode-bias diode, units in series
     - ea_plong (0.42/4)
     - 1
     - VCP VCP VIN
   * - mu
     - second-stage pull-up, no cascode
     - ea_pup (2/1)
     - 2
     - PG O1 VIN

The mirror uses the low-voltage cascode form. The mirror gates are tied to D1, the drain of the diode-side cascode, and the cascode gates sit at VCP. VCP is set by the long pMOS diode md, which carries the current of mc. ``make size`` chooses the number of md units in series from the gm/ID tables, so that the diode's VSG lies 4 kT/q or more above the cascode's at every corner and the mirror devices keep that much across them. It counts less than 3 kT/q across the mirror, a cascode, the tail or the sink as a miss. The mirror unit is long and narrow (W = 1.75 um, L = 8 um), so that its VSG at ff leaves room for both the mirror and the cascode. The amplifier as first built had a mirror unit of W = 3.5 um and L = 4 um. A schematic simulation of that amplifier alone at ff gave a mirror VSG of only 0.16 V, and its diode-side cascode sat in triode with 26 mV across it (Design review, section "Second design review of the error amplifier", F5). The bench of that simulation is not in the repository.

``make size`` looks up each leaf cell in the gm/ID tables of its own finger width (W = 2 um for the pair), because the kit's narrow-width effect moves ID/W with the width. At tt, VGS = 0.45 V, L = 1 um and VDS = 0.3 V, the W = 0.42 um pfet table gives 21 % more ID/W than the W = 2 um one, and the W = 1 um nfet table 17 % less than the W = 2 um one (tables of ``make tables``). At 0.85 times the peak gm/ID of the W = 2 um table at tt, each side of the pair needs 4.76 um, which is three units. The tables were first swept at W = 5 um only, and the pair then took four units. With three units the gate area per side is 24 um2, twice ea_pair_wl, and the offset sigma of one draw of 20 samples rose from 1.93 to 2.28 mV (``make size`` with seed 20261224, run before and after the tables moved to the drawn widths). With istand in the benches, the same draw gives 2.11 mV (see Figures).

The extra gain that the DC PSR needs comes from this cascoded load together with the L = 4 um pair. The pair is not cascoded, because its own gm/gds at L = 4 um (about 120 at tt in the operating point of ``make size``) already sets the first stage's gain once the load is cascoded.

The pull-up is built from W = 2 um, L = 1 um units, the same device as the cascode unit. In the LDO it carries the standing sink at PG (sink_standing, 1 uA), and at ff and no load PG rests closest to VIN, where a pull-up that is too narrow falls into deep triode (Design review, R32). Its count therefore comes from the LDO's pull-up rule (``ldosize::pullup`` in ``lib/ldosize.tcl``). The rule takes the fewest units, up to eight, that keep at least half of the highest gm/ID of the ff table while the pull-up carries the standing sink with 0.1 V across it. In the W = 2 um pfet table at ff and L = 1 um, the highest gm/ID at that VDS is 18.4 /V, one unit gives 6.7 /V and two units give 9.4 /V (tables of ``make tables``). ``make size`` therefore takes two units (4 um).

``make size`` still runs the amplifier's first-count rule, which takes the most units (up to four) that keep the pull-up's VSG at 10 kT/q or more at every corner with ea_i2. It prints that one 2 um unit leaves a VSG of 222 mV at ff, under 10 kT/q (309 mV), and the count of the LDO rule then replaces its result. When the simulated headroom of the cascode m6 is short, ``make size`` cuts the pull-up by one unit, but never below the count of the LDO rule.

Every amplifier bench draws the rest of the standing sink from PG with a DC current source (istand), so that the pull-up runs at its LDO current. istand is sink_standing less ea_i2, which is 850 nA. With the 150 nA of ms alone, a 4 um pull-up sits at so low a VSG that O1 rises toward VIN, and in a ``make size`` run made before istand was added, the cascode m6 kept only 60 mV at ff against 3 kT/q (93 mV). During the first sizing, a schematic simulation at ff with a 10.5 um pull-up and 150 nA put O1 within 0.1 V of VIN, and the gain fell to about 340. The bench of that simulation is not in the repository.

In the LDO, one MIM unit (about 206 fF, target co1) is placed from O1 to VIN. It sets a pole at O1, so that the amplifier's double integrator falls away above about 0.2 MHz and the sink path holds PG in the middle band (LDO loop study, section Where each path takes over). Every amplifier bench places the co1 capacitance (0.2 pF) from O1 to VIN as well.

The sink gate is the port SINKG. It carries about 0.24 pF of gate capacitance, which is the Cgg/W of the tt gm/ID table at L = 4 um times the sink's gate width. In the LDO, SINKG is driven by the sink drive on the node SM, which also drives the extra sink at PG (LDO loop study, section Paths at the pass gate). The amplifier benches tie SINKG to IBIAS instead. There the sink mirrors the bias diode in the ratio of their counts, which gives the 150 nA of ea_i2 by design.

A pfet pseudo-resistor inside ldo_ea was tried first and removed. Its conductance spread over seven decades across the corners, it left the sink off for 0.3 ms to 1 s after IBIAS ramped up with VIN, and it pumped the sink gate low under repeated drives at ff (Design review, section "Second design review of the error amplifier", F1 to F3). These results come from schematic simulations of the amplifier as first built, whose benches are not in the repository. In the LDO, the nfet diode of the sink drive sets the DC level of SM, so no such element is used.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Notes
   * - VIN
     - supply
     - 1.3 V (the port's range is 1.3 to 1.5 V)
   * - VSS
     - ground
     -
   * - IBIAS
     - input
     - 20 nA into the pin, diode-connected
   * - VREF
     - input
     - 0.6 V
   * - VFB
     - input
     - divider tap (V+)
   * - PG
     - output
     - pass gate
   * - SINKG
     - input
     - sink gate (about 0.24 pF), on the sink drive (SM) in the LDO
   * - O1
     - output
     - first-stage output and pull-up gate, with one MIM unit (co1) to VIN in the LDO

Figures
-------

Schematic
~~~~~~~~~

These figures come from ``make size`` at the tt, ss and ff corners of ``signoff/ldo.limits.toml`` (VIN = 1.3 V at 27, -40 and 85 C), with the mismatch samples drawn from seed 20261224. ``make size`` writes them to ``design/ldo/ea_report.txt``. The bench runs on the schematic with the kit models. It holds PG at VIN/2 through a servo far below 1 Hz, loads it with 1.5 pF (ea_cgate), draws 850 nA from it with istand, places 0.2 pF (co1) from O1 to VIN, and ties SINKG to IBIAS. The mismatch bench carries the same istand and co1. The DC gain is the slope of the DC transfer at the servo point, taken from an open-loop sweep of VFB over 20 mV either side in 10 uV steps, and the gain at 10 Hz is read from .ac. The swing is the range of PG around the servo point over which the gain of that sweep stays at ea_gain (1,000) or more.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - DC gain
     - 6473
     - 6103
     - 5836
   * - Hand estimate from gm and gds
     - 6425
     - 6063
     - 5430
   * - Gain at 10 Hz
     - 6518
     - 6104
     - 5804
   * - Gain with PG at 0.3 V (1 mA load)
     - 7191
     - 6656
     - 6449
   * - Gain with PG at VIN - 0.1 V (no load)
     - 222
     - 313
     - 165
   * - Unity-gain frequency (MHz)
     - 0.695
     - 0.813
     - 0.616
   * - Swing, lowest PG (V)
     - 0.044
     - 0.040
     - 0.048
   * - Swing, highest PG (V)
     - 1.112
     - 1.131
     - 1.086
   * - First-stage current (nA)
     - 48.1
     - 45.4
     - 49.8
   * - Second-stage current (nA)
     - 160.0
     - 158.6
     - 161.1
   * - VIN current, IBIAS apart, istand included (nA)
     - 1069.3
     - 1064.5
     - 1072.5
   * - Systematic input offset (mV)
     - 0.52
     - 0.50
     - 0.70
   * - VSD of the mirror, m7 / m8 (mV)
     - 134 / 136
     - 134 / 135
     - 126 / 130
   * - VSD of the cascodes, m5 / m6 (mV)
     - 300 / 359
     - 519 / 572
     - 115 / 175
   * - VDS of the tail, mt (mV)
     - 223
     - 154
     - 284
   * - VDS of the sink, ms (mV)
     - 649
     - 650
     - 649
   * - 3 kT/q (mV)
     - 78
     - 60
     - 93
   * - Input-referred offset sigma, 20 tt_mm samples (mV)
     - 2.11
     - not run
     - not run

The swing covers the 1 mA pass gate (PG at 0.3 V) at every corner, and the DC PSR row is taken there. ``make size`` holds the gain with PG at 0.3 V to ea_gain at every corner, as well as 3 kT/q across the mirror, the cascodes, the tail and the sink. Near the no-load pass gate (PG at VIN - 0.1 V) the pull-up leaves saturation and the gain falls far below ea_gain. The rows that are taken at no load (vout, pm, gain_margin and startup) must be met with that gain.

The offset sigma doubles at VOUT through the divider ratio of 2. It comes from one draw of 20 samples. The mismatch bench of the amplifier as first built was also run with five other seeds during the second design review and gave 1.82 to 2.62 mV. Those runs are not in the repository, so treat the figure as one draw.

The VIN current of the schematic table includes the 850 nA of istand, which flows through the pull-up. Without it and with IBIAS, the amplifier draws 239 nA at tt in the ``make size`` run (219.3 nA and the 20 nA of IBIAS). The targets ibias, ea_i1 and ea_i2 add up to 220 nA. The difference is the cascode-bias branch (mc) and a second stage that runs above its 150 nA target. In the LDO, the whole standing sink of 1 uA flows from VIN through the pull-up and counts toward the quiescent row of 25 uA.

Extracted layout
~~~~~~~~~~~~~~~~

These figures come from ``signoff run signoff/ldo.toml``, which ``make signoff`` and ``make test`` run, at the tt, ss and ff corners of ``signoff/ldo.limits.toml``. The sign-off simulates the bench ``design/ldo/bench_ea.sp``, which ``make netlist`` writes, on the netlist extracted from the layout. It has the same servo, load, istand, co1 and SINKG tie as the bench of ``make size``, and takes the DC gain as the slope of the DC transfer over 0.1 mV around the servo point.

The figures below come from ``signoff sim signoff/ldo.toml ea``, which runs the same bench on the same extracted netlist at the same corners.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
   * - ea_gain (DC gain)
     - 1,000 or more
     - 6244
     - 5854
     - 5632
   * - ea_gain_10hz (gain at 10 Hz, stretch row)
     - 60 dB or more
     - 76.3 dB
     - 75.6 dB
     - 75.4 dB

Limits of this release
----------------------

These cases were simulated on the schematic outside ``make size``. Their benches are not in the repository, and they do not run in CI.

* At VIN = 1.5 V, the top of the port's range, which the locked corners do not cover, the DC gain was 3587 (tt), 3489 (ss) and 3122 (ff) with PG held at 0.75 V. This bench ran on the amplifier as first built (mirror unit W = 3.5 um, L = 4 um) and was not repeated on the present one.
* With VIN and VREF ramping from 0 over 10 us at tt and ss, PG stayed near 0 V until VIN passed about 0.9 V. The amplifier alone therefore does not rest the pass gate high, and the start-up hold that the LDO needs comes with the LDO top cell (``ldo:spec:startup``).
