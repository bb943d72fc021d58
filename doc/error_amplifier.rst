Error amplifier
===============

``ldo_ea`` is the two-stage nanoamp error amplifier of the LDO. It runs from VIN, compares the divider tap (VFB) with VREF and drives the pass gate (PG). Its sizes come from ``make size`` and its layout from ``make layout``, so both follow ``targets/ldo.tcl``.

Circuit
-------

All devices are low-Vt kit devices (nfet_01v8_lvt and pfet_01v8_lvt). Every device is built from repeated leaf cells, whose counts ``make size`` writes to ``design/ldo/sizes.tcl``.

.. list-table::
   :header-rows: 1

   * - Group
     - Role
     - Leaf cell (W/L in um)
     - Count
     - Nets (D G S)
   * - mb
     - bias diode, takes IBIAS
     - ea_nbias (1/4)
     - 2
     - IBIAS IBIAS VSS
   * - mt
     - first-stage tail, 50 nA
     - ea_nbias
     - 5
     - TAIL IBIAS VSS
   * - mc
     - cascode-bias branch, 10 nA
     - ea_nbias
     - 1
     - VCP IBIAS VSS
   * - ms
     - second-stage sink, 150 nA
     - ea_nbias
     - 15
     - PG SINKG VSS
   * - m1, m2
     - input pair (VREF on the diode side, VFB on the output side)
     - ea_nin (2/4)
     - 4 each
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

The mirror uses the low-voltage cascode form: the mirror gates are tied to D1, above the cascode, and the cascode gates sit at VCP. VCP is a long pMOS diode carrying 10 nA, which places it far enough below VIN that the mirror devices keep about 4 kT/q across them at every corner. The mirror devices are long and narrow (W = 1.75 um, L = 8 um, 28 um2 per side) so that their VSG, about 0.24 V at ff, has room for both the mirror and the cascode. With the first mirror unit (W = 3.5 um, L = 4 um) the VSG at ff was only 0.16 V, and the diode-side cascode sat in triode with 26 mV across it (second design review, F5). The extra gain that the DC PSR needs comes from this cascoded load together with the L = 4 um pair. The pair is not cascoded, because its own gm/gds at L = 4 um (about 120) already sets the first stage's gain once the load is cascoded.

The pull-up is a single W = 0.42 um, L = 1 um device. Its high current density raises its VSG to about 0.3 V at ff, which keeps O1 low enough for the mirror and the cascode to stay saturated at ff and 85 C. In a schematic probe with a 10.5 um pull-up, O1 sat within 0.1 V of VIN at ff and the gain fell to about 340.

The sink gate is the port SINKG. It carries about 0.24 pF of gate capacitance (15 units). When SINKG sits at the IBIAS node, the sink mirrors 150 nA. G2 will couple its class-AB drive onto SINKG through a MIM capacitor, and G2 brings the element that holds SINKG at the bias in DC. The benches tie SINKG to IBIAS until then. A pfet pseudo-resistor inside ldo_ea was tried first and removed, because its conductance spread over seven decades across the corners, it left the sink off for 0.3 ms to 1 s after IBIAS ramped up with VIN, and it pumped the sink gate low under repeated drives at ff (second design review, F1 to F3). The element that G2 brings must conduct alike in both directions, set SINKG within microseconds at power-up, and keep the coupling corner below 2 kHz at every corner.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Notes
   * - VIN
     - supply
     - 1.3 V (1.3 to 1.5 V)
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

The schematic figures below come from ``make size`` (``design/ldo/ea_report.txt``). The bench holds PG at VIN/2 through a servo far below 1 Hz, loads it with 1.5 pF, and ties SINKG to IBIAS. The DC gain is the slope of the DC transfer at the servo point, and the gain at 10 Hz is read from .ac.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - DC gain
     - 3274
     - 3159
     - 2826
   * - Hand estimate from gm and gds
     - 3231
     - 3140
     - 2637
   * - Gain at 10 Hz
     - 3271
     - 3156
     - 2823
   * - Gain with PG at 0.3 V
     - 3169
     - 3070
     - 2710
   * - Gain with PG at VIN - 0.1 V
     - 172
     - 235
     - 124
   * - Unity-gain frequency (MHz)
     - 1.59
     - 1.88
     - 1.37
   * - PG range with gain of 1,000 or more (V)
     - 0.09 to 1.10
     - 0.07 to 1.12
     - 0.11 to 1.07
   * - First-stage current (nA)
     - 48.2
     - 45.5
     - 49.9
   * - Second-stage current (nA)
     - 160.0
     - 158.6
     - 161.1
   * - VIN current, IBIAS apart (nA)
     - 219
     - 215
     - 223
   * - Systematic input offset (mV)
     - 0.68
     - 0.86
     - 0.65
   * - Mirror / diode-side cascode VSD (mV)
     - 134 / 300
     - 134 / 519
     - 125 / 115
   * - Tail / sink VDS (mV)
     - 231 / 649
     - 161 / 649
     - 294 / 649

The input-referred offset sigma is 1.93 mV over 20 tt_mm samples (seed 20261224), which is about 3.9 mV at VOUT through the divider ratio of 2. Other seeds gave 1.82 to 2.62 mV in the second design review, so treat the figure as one draw.

The gain stays at 1,000 or more down to PG = 0.1 V, which covers the 1 mA load, where the DC PSR row is taken. ``make size`` holds the gain with PG at 0.3 V to ``ea_gain`` at every corner, as well as 3 kT/q across the mirror, the cascodes, the tail and the sink. Near the no-load pass gate (PG at VIN - 0.1 V) the pull-up leaves saturation and the gain falls to 124 to 235. The rows that are taken at no load (vout, pm, gain_margin and startup) must be met with that gain.

``signoff run signoff/ldo.toml`` simulates the same bench (``design/ldo/bench_ea.sp``) on the extracted layout. The DC gain there is 3253 (tt), 3120 (ss) and 2853 (ff) against the ea_gain row of 1,000, and the gain at 10 Hz is 70.3, 69.9 and 69.1 dB against the stretch row ea_gain_10hz of 60 dB.

The bias branches draw about 0.23 uA with IBIAS, against 0.22 uA in the plan's budget, because of the 10 nA cascode-bias branch. The quiescent row of 25 uA is far from this.

Limits of this release
----------------------

These cases were simulated on the schematic outside ``make size``, and are not in CI:

* At VIN = 1.5 V (the crossing outside CI) the DC gain was 3587 (tt), 3489 (ss) and 3122 (ff), with PG held at 0.75 V. This probe ran on the first mirror unit (W = 3.5 um, L = 4 um) and was not repeated on the present one.
* With VIN and VREF ramping from 0 over 10 us, PG stays near 0 V until VIN passes about 0.9 V at tt and ss. The amplifier alone therefore does not rest the pass gate high, and the start-up hold that the LDO needs comes with the LDO top cell (``ldo:spec:startup``).
