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
     - cascode-bias branch, 20 nA
     - ea_nbias
     - 2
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
     - ea_pmir (3.5/4)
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
   * - mr
     - pseudo-resistor that biases the sink gate from IBIAS (body on IBIAS)
     - ea_plong
     - 1
     - SINKG IBIAS IBIAS

The mirror uses the low-voltage cascode form: the mirror gates are tied to D1, above the cascode, and the cascode gates sit at VCP. VCP is a long pMOS diode carrying 20 nA, which places it far enough below VIN that the mirror devices keep about 5 kT/q across them at every corner. The extra gain that the DC PSR needs comes from this cascoded load together with the L = 4 um pair. The pair is not cascoded, because its own gm/gds at L = 4 um (about 120) already sets the first stage's gain once the load is cascoded.

The pull-up is a single W = 0.42 um, L = 1 um device. Its high current density raises its VSG to about 0.3 V at ff, which keeps O1 low enough for the mirror and the cascode to stay saturated at ff and 85 C. In a schematic probe with a 10.5 um pull-up, O1 sat within 0.1 V of VIN at ff and the gain fell to about 340.

The sink takes its 150 nA from the IBIAS mirror through the pseudo-resistor mr, so its gate (SINKG) is a high-impedance node. G2 will couple its class-AB drive onto SINKG through a MIM capacitor.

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
     - inout
     - sink gate, for G2's coupling capacitor

Figures
-------

The schematic figures below come from ``make size`` (``design/ldo/ea_report.txt``). The bench holds PG at VIN/2 through a servo far below 1 Hz and loads it with 1.5 pF. The DC gain is the slope of the DC transfer at the servo point. The gain at 10 Hz is read from .ac, with SINKG floating.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - DC gain
     - 3323
     - 3165
     - 2933
   * - Hand estimate from gm and gds
     - 3291
     - 3149
     - 2769
   * - Gain at 10 Hz
     - 2192
     - 1748
     - 2931
   * - Unity-gain frequency (MHz)
     - 1.67
     - 1.94
     - 1.42
   * - PG range with gain of 1,000 or more (V)
     - 0.09 to 1.10
     - 0.07 to 1.12
     - 0.10 to 1.07
   * - First-stage current (nA)
     - 48.2
     - 45.5
     - 49.9
   * - Second-stage current (nA)
     - 160.0
     - 158.5
     - 161.1
   * - VIN current, IBIAS apart (nA)
     - 230
     - 225
     - 234
   * - Systematic input offset (mV)
     - 1.35
     - 1.52
     - 2.18

The input-referred offset sigma is 1.91 mV over 20 tt_mm samples (seed 20261224), which is about 3.8 mV at VOUT through the divider ratio of 2.

``signoff run signoff/ldo.toml`` simulates the same bench (``design/ldo/bench_ea.sp``) on the extracted layout. The DC gain there is 3298 (tt), 3122 (ss) and 2955 (ff) against the ea_gain row of 1,000. The gain at 10 Hz falls to 60.5, 58.4 and 69.5 dB, because the PG and SINKG tracks couple in the layout and SINKG floats in this bench. The stretch row ea_gain_10hz therefore misses at ss. In the LDO, G2's coupling capacitor loads SINKG and the sink-gate corner must lie between 10 Hz and 2 kHz, as the reason of ``ldo:spec:psr_dc`` in ``signoff/pending`` says.

The bias branches draw 20 nA more than the 0.22 uA that the plan's budget gives the amplifier and bias, because of the 20 nA cascode-bias branch. The quiescent row of 25 uA is far from this.

Limits of this release
----------------------

These cases were simulated on the schematic outside ``make size``, and are not in CI:

* At VIN = 1.5 V (the crossing outside CI) the DC gain is 3587 (tt), 3489 (ss) and 3122 (ff), with PG held at 0.75 V.
* With VIN and VREF ramping from 0 over 10 us and VFB tied to VREF, PG stays near 0 V for the first half of the ramp at tt and ss. The amplifier alone therefore does not rest the pass gate high, and the start-up hold that the LDO needs comes with the LDO top cell (``ldo:spec:startup``).
