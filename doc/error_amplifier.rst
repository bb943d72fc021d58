Error amplifier
===============

``ldo_ea`` is the two-stage nanoamp error amplifier of the LDO. It runs from VIN, compares the divider tap (VFB) with VREF and drives the pass gate (PG). Its sizes come from ``make size`` and its layout from ``make layout``, so both follow ``targets/ldo.tcl``.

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
     - ea_pup (0.42/1)
     - 1
     - PG O1 VIN

The mirror uses the low-voltage cascode form. The mirror gates are tied to D1, the drain of the diode-side cascode, and the cascode gates sit at VCP. VCP is set by the long pMOS diode md, which carries the current of mc. ``make size`` chooses the number of md units in series from the gm/ID tables, so that the diode's VSG lies 4 kT/q or more above the cascode's at every corner and the mirror devices keep that much across them. It counts less than 3 kT/q across the mirror, a cascode, the tail or the sink as a miss. The mirror unit is long and narrow (W = 1.75 um, L = 8 um), so that its VSG at ff leaves room for both the mirror and the cascode. The amplifier as first built had a mirror unit of W = 3.5 um and L = 4 um. A schematic simulation of that amplifier alone at ff gave a mirror VSG of only 0.16 V, and its diode-side cascode sat in triode with 26 mV across it (Design review, section "Second design review of the error amplifier", F5). The bench of that simulation is not in the repository.

``make size`` looks up each leaf cell in the gm/ID tables of its own finger width (W = 2 um for the pair), because the kit's narrow-width effect moves ID/W with the width. At tt, VGS = 0.45 V, L = 1 um and VDS = 0.3 V, the W = 0.42 um pfet table gives 21 % more ID/W than the W = 2 um one, and the W = 1 um nfet table 17 % less than the W = 2 um one (tables of ``make tables``). At 0.85 times the peak gm/ID of the W = 2 um table at tt, each side of the pair needs 4.76 um, which is three units. The tables were first swept at W = 5 um only, and the pair then took four units. With three units the gate area per side is 24 um2, twice ea_pair_wl, and the offset sigma of one draw of 20 samples rose from 1.93 to 2.28 mV (``make size`` with seed 20261224, run before and after the tables moved to the drawn widths).

The extra gain that the DC PSR needs comes from this cascoded load together with the L = 4 um pair. The pair is not cascoded, because its own gm/gds at L = 4 um (about 120 at tt in the operating point of ``make size``) already sets the first stage's gain once the load is cascoded.

The pull-up is built from W = 0.42 um, L = 1 um units. ``make size`` takes the most units (up to four) that keep the pull-up's VSG at 10 kT/q or more at every corner. In the W = 0.42 um tables, one unit at 150 nA gives a VSG of 302 mV at ff, 7 mV under 10 kT/q (309 mV), so ``make size`` prints that rule as missed and takes one unit. The rule is only a first estimate, and the simulated headroom of the mirror and the cascodes, which ``make size`` judges, holds at every corner (see Figures). The high current density of the single unit keeps O1 low enough for the mirror and the cascode to stay saturated at ff and 85 C. During the first sizing, a schematic simulation at ff with a 10.5 um pull-up put O1 within 0.1 V of VIN, and the gain fell to about 340. The bench of that simulation is not in the repository.

The sink gate is the port SINKG. It carries about 0.24 pF of gate capacitance, which is the Cgg/W of the tt gm/ID table at L = 4 um times the sink's gate width. When SINKG sits at the IBIAS node, the sink mirrors the bias diode in the ratio of their counts, which gives the 150 nA of ea_i2 by design. G2 will couple its class-AB drive onto SINKG through a MIM capacitor, and G2 brings the element that holds SINKG at the bias in DC. The benches tie SINKG to IBIAS until then.

A pfet pseudo-resistor inside ldo_ea was tried first and removed. Its conductance spread over seven decades across the corners, it left the sink off for 0.3 ms to 1 s after IBIAS ramped up with VIN, and it pumped the sink gate low under repeated drives at ff (Design review, section "Second design review of the error amplifier", F1 to F3). These results come from schematic simulations of the amplifier as first built, whose benches are not in the repository. The element that G2 brings must conduct alike in both directions, set SINKG within microseconds at power-up, and keep the coupling corner below 2 kHz at every corner.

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
     - sink gate (about 0.24 pF), biased and driven by G2

Figures
-------

Schematic
~~~~~~~~~

These figures come from ``make size`` at the tt, ss and ff corners of ``signoff/ldo.limits.toml`` (VIN = 1.3 V at 27, -40 and 85 C), with the mismatch samples drawn from seed 20261224. ``make size`` writes them to ``design/ldo/ea_report.txt``. The bench runs on the schematic with the kit models. It holds PG at VIN/2 through a servo far below 1 Hz, loads it with 1.5 pF (ea_cgate), and ties SINKG to IBIAS. The DC gain is the slope of the DC transfer at the servo point, taken from an open-loop sweep of VFB over 20 mV either side in 10 uV steps, and the gain at 10 Hz is read from .ac. The swing is the range of PG around the servo point over which the gain of that sweep stays at ea_gain (1,000) or more.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - DC gain
     - 3254
     - 3130
     - 2814
   * - Hand estimate from gm and gds
     - 3217
     - 3110
     - 2626
   * - Gain at 10 Hz
     - 3258
     - 3127
     - 2813
   * - Gain with PG at 0.3 V (1 mA load)
     - 3204
     - 3044
     - 2687
   * - Gain with PG at VIN - 0.1 V (no load)
     - 168
     - 223
     - 122
   * - Unity-gain frequency (MHz)
     - 1.658
     - 1.956
     - 1.425
   * - Swing, lowest PG (V)
     - 0.082
     - 0.075
     - 0.100
   * - Swing, highest PG (V)
     - 1.097
     - 1.118
     - 1.076
   * - First-stage current (nA)
     - 48.1
     - 45.4
     - 49.8
   * - Second-stage current (nA)
     - 160.0
     - 158.6
     - 161.1
   * - VIN current, IBIAS apart (nA)
     - 219.3
     - 214.4
     - 222.5
   * - Systematic input offset (mV)
     - 0.68
     - 0.87
     - 0.65
   * - VSD of the mirror, m7 / m8 (mV)
     - 134 / 136
     - 134 / 135
     - 126 / 130
   * - VSD of the cascodes, m5 / m6 (mV)
     - 300 / 376
     - 519 / 611
     - 115 / 171
   * - VDS of the tail, mt (mV)
     - 223
     - 154
     - 284
   * - VDS of the sink, ms (mV)
     - 649
     - 649
     - 649
   * - 3 kT/q (mV)
     - 78
     - 60
     - 93
   * - Input-referred offset sigma, 20 tt_mm samples (mV)
     - 2.28
     - not run
     - not run

The swing covers the 1 mA pass gate (PG at 0.3 V) at every corner, and the DC PSR row is taken there. ``make size`` holds the gain with PG at 0.3 V to ea_gain at every corner, as well as 3 kT/q across the mirror, the cascodes, the tail and the sink. Near the no-load pass gate (PG at VIN - 0.1 V) the pull-up leaves saturation and the gain falls far below ea_gain. The rows that are taken at no load (vout, pm, gain_margin and startup) must be met with that gain.

The offset sigma doubles at VOUT through the divider ratio of 2. It comes from one draw of 20 samples. The mismatch bench of the amplifier as first built was also run with five other seeds during the second design review and gave 1.82 to 2.62 mV. Those runs are not in the repository, so treat the figure as one draw.

With IBIAS, the amplifier draws 239 nA at tt in the ``make size`` run, which is the VIN current of the schematic table and the 20 nA of IBIAS. The targets ibias, ea_i1 and ea_i2 add up to 220 nA. The difference is the cascode-bias branch (mc) and a second stage that runs above its 150 nA target. The quiescent row of 25 uA is far from either.

Extracted layout
~~~~~~~~~~~~~~~~

These figures come from ``signoff run signoff/ldo.toml``, which ``make signoff`` and ``make test`` run, at the tt, ss and ff corners of ``signoff/ldo.limits.toml``. The sign-off simulates the bench ``design/ldo/bench_ea.sp``, which ``make netlist`` writes, on the netlist extracted from the layout. It has the same servo, load and SINKG tie as the bench of ``make size``, and takes the DC gain as the slope of the DC transfer over 0.1 mV around the servo point.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
   * - ea_gain (DC gain)
     - 1,000 or more
     - 3239
     - 3091
     - 2843
   * - ea_gain_10hz (gain at 10 Hz, stretch row)
     - 60 dB or more
     - 70.26 dB
     - 69.84 dB
     - 69.10 dB

Limits of this release
----------------------

These cases were simulated on the schematic outside ``make size``. Their benches are not in the repository, and they do not run in CI.

* At VIN = 1.5 V, the top of the port's range, which the locked corners do not cover, the DC gain was 3587 (tt), 3489 (ss) and 3122 (ff) with PG held at 0.75 V. This bench ran on the amplifier as first built (mirror unit W = 3.5 um, L = 4 um) and was not repeated on the present one.
* With VIN and VREF ramping from 0 over 10 us at tt and ss, PG stayed near 0 V until VIN passed about 0.9 V. The amplifier alone therefore does not rest the pass gate high, and the start-up hold that the LDO needs comes with the LDO top cell (``ldo:spec:startup``).
