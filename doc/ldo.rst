LDO
===

``ldo`` is the output-capacitorless LDO of lahar-sizer. A pfet_01v8_lvt pass device from VIN supplies VOUT, which carries the 10 pF load capacitor CL on chip, and three paths drive its gate (PG). They are the error amplifier ``ldo_ea``, a sink transconductance, and the compensation amplifier G2 through Cpass2. G1 couples VIN ripple onto PG through Cpass1. Every bias current of the block comes from the 20 nA at IBIAS. ``make size`` sizes the LDO around the amplifier from ``targets/ldo.tcl`` and the gm/ID tables, and ``make netlist`` writes its schematic ``design/ldo/ldo.spice`` and its sign-off testbenches. In this release only the amplifier has a layout. The top cell exists on the schematic, and sign-off runs the LDO's testbenches on the schematic netlist.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Notes
   * - VIN
     - supply
     - 1.3 V, and the loop is sized over 1.3 to 1.5 V
   * - VOUT
     - output
     - 1.2 V at 0 to 1 mA. It carries CL, the divider and the supplies of G1, G2 and the sink drive.
   * - VPASS
     - output
     - pass-device drain, tied to VOUT outside the block
   * - VREF
     - input
     - 0.6 V, from a bench source in this release
   * - IBIAS
     - input
     - 20 nA into the pin, from a bench source in this release
   * - VSS
     - ground
     -

VPASS is tied to VOUT in every testbench except the loop bench. Every loop of the LDO closes through the pass-device current, so the loop bench breaks the connection and places its probe between VPASS and VOUT, which opens all loops at once. Any testbench or top level that you write must tie VPASS to VOUT as well.

Circuit
-------

Leaf cells
~~~~~~~~~~

Every element is built from repeated leaf cells of kit devices. The values are nominal (res_xhigh_po at 2 kohm per square with its heads, cap_mim_m3_1 at 2 fF/um2 over W + 0.15 by L + 0.15 um).

.. list-table::
   :header-rows: 1

   * - Leaf cell
     - Device
     - W/L (um)
     - Unit value
   * - ldo_pass
     - pfet_01v8_lvt with a cap_mim_m3_1 of 4 by 4 um from its gate to its drain
     - 7.5/0.35
     - 34.4 fF of Miller capacitance
   * - ldo_nbias
     - nfet_01v8_lvt
     - 2/4
     -
   * - ldo_nin
     - nfet_01v8_lvt
     - 2/1
     -
   * - ldo_nsink
     - nfet_01v8_lvt
     - 1/1
     -
   * - ldo_pload
     - pfet_01v8_lvt
     - 4/1
     -
   * - ldo_pcas
     - pfet_01v8_lvt
     - 8/0.35
     -
   * - ldo_pdrive
     - pfet_01v8_lvt
     - 2/2
     -
   * - ldo_pbias
     - pfet_01v8_lvt
     - 2/4
     -
   * - ldo_res
     - res_xhigh_po
     - 1.41/18
     - 26.64 kohm
   * - ldo_mim
     - cap_mim_m3_1, top plate first
     - 10/10
     - 206.0 fF
   * - ea_nbias
     - nfet_01v8_lvt, the amplifier's bias unit
     - 1/4
     -

Groups
~~~~~~

The groups below are defined in ``lib/ldo.tcl``, and their counts are those that ``make size`` wrote to ``design/ldo/sizes.tcl``. The Nets column gives drain, gate and source for a transistor, the two ends for a resistor string, and top and bottom plate for a capacitor. nfet bodies are on VSS, and pfet bodies are on the supply of their group (VIN for the pass device and the bias pfets, VOUT for G1, G2 and the sink drive). The currents are the design values that follow from the counts and the targets. The simulated currents are under Figures.

.. list-table::
   :header-rows: 1
   :widths: 8 34 12 8 18 20

   * - Group
     - Role
     - Leaf cell
     - Count
     - Nets
     - Design value
   * - pass
     - pass device, one finger a unit
     - ldo_pass
     - 18
     - VPASS PG VIN
     - 135 um, 0.62 pF from PG to VPASS
   * - cl
     - load capacitor CL
     - ldo_mim
     - 49
     - VOUT VSS
     - 10.10 pF
   * - r1
     - divider leg R1, units in series
     - ldo_res
     - 38
     - VOUT to VFB
     - 1.01 Mohm, 0.59 uA
   * - r2
     - divider leg R2, units in series
     - ldo_res
     - 38
     - VFB to VSS
     - 1.01 Mohm
   * - cr1
     - lead capacitor across R1
     - ldo_mim
     - 8
     - VFB VOUT
     - 1.65 pF
   * - nref
     - IBIAS ladder, mirror of the amplifier's bias diode
     - ea_nbias
     - 8
     - BP IBIAS VSS
     - 80 nA
   * - pbd
     - pfet diode of the ladder
     - ldo_pbias
     - 4
     - BP BP VIN
     - 80 nA
   * - pbo
     - feed of the local bias node
     - ldo_pbias
     - 16
     - NB BP VIN
     - 320 nA
   * - nbd
     - local bias diode
     - ldo_nbias
     - 4
     - NB NB VSS
     - 320 nA, 80 nA a unit
   * - pbc
     - feed of the cascode-gate node
     - ldo_pbias
     - 4
     - NC BP VIN
     - 80 nA
   * - ncd
     - cascode-gate diode
     - ldo_nbias
     - 1
     - NC NC VSS
     - 80 nA
   * - cnc
     - capacitor on NC
     - ldo_mim
     - 0
     - NC VSS
     - none placed
   * - g1i
     - G1 input
     - ldo_nbias
     - 10
     - G1A G1I VSS
     - 800 nA
   * - rg1i
     - G1 input bias from NB, units in series
     - ldo_res
     - 4
     - NB to G1I
     - 107 kohm
   * - chf
     - Chf, VIN ripple onto G1's input
     - ldo_mim
     - 5
     - G1I VIN
     - 1.03 pF
   * - g1d
     - G1 load, diode to VOUT
     - ldo_pload
     - 7
     - G1A G1A VOUT
     - 800 nA
   * - g1o
     - G1 output device
     - ldo_pload
     - 7
     - G1O G1A VOUT
     - 800 nA
   * - rg1b
     - RG1b, G1 output load, units in series
     - ldo_res
     - 9
     - G1O to VSS
     - 240 kohm
   * - cp1
     - Cpass1
     - ldo_mim
     - 5
     - PG G1O
     - 1.03 pF
   * - g2t
     - G2 tail
     - ldo_nbias
     - 15
     - T2 NB VSS
     - 1.2 uA
   * - g2p
     - G2 pair, V+ side
     - ldo_nin
     - 2
     - G2A VFB T2
     - 0.6 uA at balance
   * - g2m
     - G2 pair, VREF side
     - ldo_nin
     - 2
     - SD VREF T2
     - 0.6 uA at balance
   * - g2d
     - G2 load, diode to VOUT
     - ldo_pload
     - 5
     - G2A G2A VOUT
     - 0.6 uA
   * - cg2a
     - capacitor at G2's first-stage node
     - ldo_mim
     - 3
     - G2A VSS
     - 0.62 pF
   * - g2o
     - G2 output device
     - ldo_pload
     - 63
     - G2C G2A VOUT
     - 7.56 uA
   * - g2c
     - G2 output cascode
     - ldo_pcas
     - 30
     - G2O NC G2C
     - 7.56 uA, 240 um wide
   * - rg2b
     - RG2b, G2 output load, units in series
     - ldo_res
     - 2
     - G2O to VSS
     - 53.3 kohm
   * - cp2
     - Cpass2
     - ldo_mim
     - 24
     - PG G2O
     - 4.95 pF
   * - sdd
     - sink-drive diode on the VREF side of G2's pair
     - ldo_pdrive
     - 4
     - SD SD VOUT
     - 0.6 uA at balance
   * - sdm
     - sink-drive mirror
     - ldo_pdrive
     - 2
     - SM SD VOUT
     - 0.3 uA at balance
   * - sdo
     - sink-drive offset
     - ldo_nbias
     - 2
     - SM NB VSS
     - 160 nA
   * - skd
     - sink-mirror diode
     - ldo_nsink
     - 1
     - SM SM VSS
     - 140 nA at balance
   * - skx
     - extra sink at PG
     - ldo_nsink
     - 6
     - PG SM VSS
     - 0.84 uA at balance
   * - skf
     - sink floor at PG
     - ldo_nbias
     - 2
     - PG NB VSS
     - 160 nA
   * - co1
     - O1 capacitor
     - ldo_mim
     - 1
     - O1 VIN
     - 206 fF

The amplifier instance ``xea`` connects ``ldo_ea`` with VIN, VSS, IBIAS, VREF, VFB, PG, SM and O1 on its ports, so the amplifier's class-AB sink ms (15 units of ea_nbias) has its gate on SM. The Error amplifier document describes ``ldo_ea`` itself.

How PG is driven
~~~~~~~~~~~~~~~~

Three paths drive PG, and they take over from one another as the frequency rises, so that each hand-over gives a real left-half-plane zero:

* The error amplifier holds PG at DC and low frequency. Its pull-up mu (two 2 um units at L = 1 um) sources current into PG from VIN, and its gate O1 and PG are the two integrating nodes of the amplifier.
* The sink transconductance takes the middle band. The extra sink skx and the amplifier's class-AB sink ms pull PG down with a current that follows G2's pair through DC current paths (see Sink drive), and the floor skf adds a fixed current from NB.
* G2 takes over at the top, up to the crossover. Its output G2O moves PG through Cpass2 with a flat term until G2's output pole.

When VOUT falls, V+ (VFB) falls below VREF. G2's pair then steers its tail toward the VREF side, so G2O falls and the sink current rises, and both pull PG down, which turns the pass device further on. G1 adds a feed-forward path. Its input G1I follows VIN through Chf and is biased from NB through about 107 kohm (rg1i), and G1O moves PG through Cpass1.

The capacitor from PG to the pass drain (18 units of 34.4 fF, 0.62 pF in all, in the pass cells) splits the gate and output poles, so that the crossover stays in place when the pass device leaves triode above about 1.35 V. The 1.65 pF across R1 (cr1) cancels the divider-tap pole and puts a lead zero near the crossover at full load. The Loop study measures each path's current into PG and gives the frequencies at which the paths take over (Loop study, section "Where each path takes over").

The O1 capacitor
~~~~~~~~~~~~~~~~

One MIM unit (co1, 206 fF) is placed from O1, the first-stage output of ``ldo_ea`` and the gate of its pull-up, to VIN. Without it, the amplifier's double integrator still dominated PG around 0.3 to 1 MHz, and the phase margin at 1 mA and VIN = 1.3 V fell to 21 to 36 degrees at tt and ff. With it, the amplifier's path falls away above about 0.1 MHz, and the sink transconductance takes the middle band as planned (Loop study, section "Attempts"). The capacitor goes to VIN, the pull-up's source, so that it holds the pull-up's gate-source voltage rather than its gate voltage. O1 is a port of ``ldo_ea`` for this capacitor alone.

Bias tree
~~~~~~~~~

IBIAS flows into the amplifier's bias diode (mb, two ea_nbias units of 10 nA), which the amplifier's tail and cascode-bias branch mirror. The IBIAS ladder nref (eight units of the same cell, 80 nA) feeds the pfet diode BP (four ldo_pbias units), which is mirrored into two nodes:

* The local bias node NB takes 16 pfet units (320 nA) into a four-unit nfet diode at L = 4 um. Each ldo_nbias unit that mirrors NB carries 80 nA. G1's input, G2's tail, the sink-drive offset and the sink floor all mirror NB.
* The cascode-gate node NC takes four pfet units (80 nA) into one ldo_nbias diode. NC carries the gate of G2's output cascode and nothing else.

The local bias node exists for start-up. The 20 nA of IBIAS alone cannot charge the large mirror gates of G1 and G2 quickly, so it starves every G stage while VIN ramps. The NB diode carries 16 times that current, and the start-up runs of ``make size`` print its voltage at the end of the ramp.

NC is kept apart from NB because of the cascode's gate capacitance. With the cascode gate on NB, G2's output swing coupled through that capacitance into NB and modulated G2's tail, G1 and the sink offset at once, which made a high-Q peak near 180 kHz. On its own node the swing has nothing to modulate. The NC diode runs at the current density of the NB diode, so NC sits at the NB voltage. The group cnc (a MIM unit from NC to VSS) has a count of 0 and places nothing.

Sink drive
~~~~~~~~~~

The sink current follows the branch current of G2's pair on the VREF side. A pfet diode sdd (four ldo_pdrive units at L = 2 um) takes the drain current of that side from VOUT at SD, and sdm (two units) mirrors half of it into SM. Two NB units (sdo, 160 nA) take a fixed offset from the mirrored branch, and the rest flows into the nfet diode skd (one ldo_nsink unit). The extra sink skx (six ldo_nsink units) and the amplifier's class-AB sink ms mirror SM at PG. The floor skf (two NB units, 160 nA) sinks at PG whatever the drive does.

At balance each side of the pair carries 0.6 uA, the mirror gives 0.3 uA, and the offset takes 160 nA of it, which is 53 % of the mirrored branch. The offset makes the drive steeper, but it also magnifies mismatch, because the sink is the small difference of two matched currents. ``make size`` therefore takes the largest whole number of NB units that stays at or below 60 % of the branch. Every path is a DC current path, so the driven sinks fall to zero when VOUT is high, their largest value is a fixed multiple of G2's tail, and no capacitor holds a charge that sets a sink current. The sinks never take their drive from the amplifier's 50 nA first stage, which is too slow for the load step.

The floor comes from NB, not from IBIAS. Twenty IBIAS units with their drains on PG coupled PG's swing into the 20 nA IBIAS node through their gate-drain capacitance, which made a resonance near 180 kHz and -180 degree crossings at 46 dB of loop gain. Two NB units give about the same floor without that coupling.

Testbenches
-----------

``make netlist`` writes the two sign-off testbenches of the LDO beside ``design/ldo/ldo.spice``. Both feed IBIAS from VIN, so that the VIN current includes it, and both run one ngspice thread. Sign-off supplies ``vdd`` and the load ``iload`` for each row.

.. list-table::
   :header-rows: 1

   * - Bench
     - Deck
     - Post step
     - Prints
   * - op
     - ``design/ldo/bench_op.sp``
     - ``scripts/op_post.tcl``
     - vout_v at no load and at full load, iq_ua at no load, load_reg_mv_ma
   * - loop
     - ``design/ldo/bench_loop.sp``
     - ``scripts/loop_post.tcl``
     - pm_deg, gm_db, gm_bound, ugf_mhz, and the frequency and margin of every crossing

The op bench ramps VIN from 0 to ``vdd`` in 1 % DC steps, once at no load and once at the full load (1 mA), so that each point is solved from the one below it. VOUT is taken at the top of each ramp. The quiescent current is the VIN current at no load, and the load regulation is the fall of VOUT from no load to full load per mA. The bench writes each top-of-ramp operating point to ``op_1.txt`` and ``op_2.txt`` for the post step.

The loop bench solves the operating point with VOUT nodeset to its target and writes it to ``op.txt``. It then runs two .ac sweeps from 1 Hz to 10 GHz at 40 points per decade, one with a 1 V voltage injection in the probe source between VOUT and VPASS and one with a 1 A current injection into VOUT (Middlebrook's two injections). T is formed from the two return ratios as ``(Tv·Ti - 1)/(Tv + Ti + 2)`` and written to ``loop.txt``. ``scripts/loop_post.tcl`` checks the operating point first and then reads the crossings with ``lib/loop.tcl``:

* pm_deg is the least distance from -180 degrees over every crossing of unity gain, in either direction. ugf_mhz is the frequency of the last one. A sweep with no unity crossing fails.
* gm_db is the least of -\|T\| over every -180 degree crossing, so a crossing below the unity-gain frequency gives a negative margin. When the phase never reaches -180 degrees, gm_db is -\|T\| at 10 GHz, the top of the sweep, and gm_bound is printed as 1, because that figure only bounds the margin from below.

The sizing step uses the same circuits in its own decks (``lib/ldobench.tcl``), with a layout allowance of 150 fF at PG and 50 fF at G2A and at G2O, and 5 ohm between the supply source and VIN. Its op deck ramps VIN in 10 mV steps. It also runs a load step (0 to 1 mA with 1 us edges, from 2 us, released at 10 us) and a start-up (VIN, VREF and IBIAS ramped together from 0 in 10 us, run to 100 us), which have no sign-off bench yet.

Operating-point check
---------------------

A figure is never taken from an operating point that has not been checked. Every inner node (PG, VFB, NB, NC, BP, G1A, G1I, G1O, T2, G2A, G2C, G2O, SD, SM, O1, and D1, TAIL, X1, X2 and VCP inside ``ldo_ea``) must lie within VSS - 0.1 V and VIN + 0.1 V, and the VIN current must lie within twice its nominal value, which is the iq_max target (25 uA) plus the load. A node that reads as text, nan or inf fails the check, and so does a point that printed no node or no supply current. The check is ``lib/opcheck.tcl``.

The reason is the res_xhigh_po model. Its voltage coefficient lets the resistance turn negative a few hundred volts from the rails, so ngspice can converge on a false solution in which an inner node sits far outside the rails while VOUT still reads about 1.2 V. A check of VOUT alone passes such a point.

In ``make size``, a loop run or a mismatch sample whose point fails is solved again, one run per failed load, with every source ramped up from zero by source stepping (gmin stepping off). A point that is still false voids the run, and ``make size`` stops with the run folder and the nodes that failed. Of an op run, only the full-load point is checked, and a false one stops ``make size`` at once. The no-load point of the op run, from which VOUT at no load and the quiescent current are taken, is not checked. In sign-off, ``scripts/op_post.tcl`` checks every ``op*.txt`` of the op bench, and ``scripts/loop_post.tcl`` the ``op.txt`` beside ``loop.txt``. A false point fails the bench, so that no figure is reported from it.

One real false point is kept in ``tests/cases/opcheck/captured_false_point.txt``. It came from the mismatch sample ``mm_tt_1.30_9`` of a ``make size`` run (tt, VIN = 1.3 V, 10 uA load, ``.option seed=20261233``), at the sizes of its first round. G1A sat at 1.709 V, G2A at 1.676 V, G2C at 2.758 V, G2O at 2.810 V and SD at 2.097 V against a 1.3 V supply, VOUT read 2.110 V, and the supply current was -3975 uA. That run still solved its false points again from a slow VIN ramp, and the ramp landed on the same point, so the run was void. In the ``make size`` run behind the figures of this document, the same sample at 10 uA landed on the same false point, and source stepping solved it to a true one (VOUT 1.2039 V, 28.1 uA).

Sizing
------

``make size`` sizes the amplifier first (Error amplifier document) and then the LDO around it.

First sizes
~~~~~~~~~~~

``lib/ldosize.tcl`` sets the first counts from the targets and the gm/ID tables:

* The pass device takes the fingers that carry iload_max at ss with the gate at pg_min (0.3 V) and 0.1 V across the device.
* The divider legs are set for divider_i (0.6 uA), and each capacitor is its target rounded to whole MIM units.
* The IBIAS ladder feeds NB at bias_local (320 nA). G2's tail, G1's current and the sink floor are whole NB units nearest g2_tail, g1_i and sink_floor.
* G2's pair is sized at gm/ID = 22 /V, the G1 and G2 loads at 18 /V and G2's cascode at 20 /V, from the tt tables. G2's output mirror is set for g2_out, and RG1b and RG2b put G1O and G2O at g1_level and g2_level.
* The sink offset takes the most NB units within 60 % of the mirrored branch.
* The amplifier's pull-up takes the fewest units that keep, at ff with 0.1 V across them and sink_standing (1 uA) through them, half of their highest gm/ID or more. Two units (4 um) give 9.4 /V. The amplifier's own headroom adjustment never cuts it below that count.

The amplifier's own benches draw the rest of the standing sink from PG (sink_standing less ea_i2, 0.85 uA), so that the pull-up works at its LDO current there as well. Loaded with only the 150 nA of its class-AB sink, the 4 um pull-up left 60 mV across the first-stage cascode m6 at ff, under 3 kT/q (93 mV), in the ``make size`` run before that load was added. With it, m6 keeps 175 mV at ff (``design/ldo/ea_report.txt``).

Rounds and limits
~~~~~~~~~~~~~~~~~

``make size`` then simulates the LDO in rounds, at most three, each in a run folder of its own (``build/size/ldo1/``, ``build/size/ldo2/`` and so on, with one subfolder per deck). Each round runs these decks at the tt, ss and ff corners of ``signoff/ldo.limits.toml``, with each corner's res and cap models:

* op, loop (loads 0, 1 uA, 10 uA, 100 uA, 300 uA and 1 mA) and step, at VIN = 1.3, 1.4 and 1.5 V
* the loop at VIN = 1.3 V with VREF lowered so that VOUT sits at 0.9 V and at 1.05 V, the levels that start-up passes through, at no load and 1 mA
* start-up at VIN = 1.3 V at no load and into 1.2 kohm, timed from the end of the ramp to the last exit from a 2 % band around the op bench's VOUT at the same load

Each miss is printed. These are the limits:

.. list-table::
   :header-rows: 1

   * - Figure
     - Where
     - Limit
   * - Phase margin
     - every load, corner and VIN, and at the two low output levels
     - 45 degrees or more (pm row)
   * - Gain margin
     - every load, corner and VIN
     - 10 dB or more (gain_margin row)
   * - VOUT at no load and 1 mA
     - every corner and VIN
     - 1.17 to 1.23 V (vout row)
   * - Undershoot of the load step
     - every corner and VIN
     - 100 mV or less (undershoot row)
   * - Start-up
     - every corner, no load and 1.2 kohm
     - 50 us or less (startup row)
   * - G-stage currents (NB diode, G1 input and output, G2 tail and output)
     - ss and ff, VIN = 1.3 V, no load
     - 0.5 to 2 times their tt value
   * - Quiescent current
     - ff, VIN = 1.3 V, no load
     - iq_ff_max (20 uA) or less

After each round, when the phase margin misses only at 300 uA or more, Cpass2 gains five units, and when it misses only at lighter loads, Cpass2 loses three while more than five remain. Any other result ends the rounds.

Mismatch
~~~~~~~~

At the final sizes, ``make size`` runs 20 mismatch samples in each of three cases, which are ss and ff at vin_max (1.5 V) and tt at VIN = 1.3 V. Sample k uses ``.option seed`` 20261224 + k, and the runs are in ``build/size/mismatch/``. Each sample runs the loop deck at no load (operating point only), 10 uA and 100 uA at 20 points per decade, then the load step. A sample misses when VOUT lies outside 1.17 to 1.23 V, when the quiescent current at ff exceeds 20 uA, when the phase margin at 10 or 100 uA is below 45 degrees, when the undershoot exceeds 100 mV, or when the standing sink at PG at no load is zero or less.

A miss that is not covered by a row of ``signoff/pending`` that gives its worst figure stops ``make size`` with status 1. The committed sizes and reports are then left as they were, and the run's files go to ``build/size/missed/``. Otherwise ``make size`` writes ``design/ldo/sizes.tcl``, ``design/ldo/ea_report.txt`` and ``design/ldo/ldo_report.txt``.

Figures
-------

Schematic
~~~~~~~~~

These figures come from ``make size`` (mismatch seeds 20261224 plus the sample number), which writes them to ``design/ldo/ldo_report.txt``. They are schematic figures with kit devices at each corner's res and cap and with the layout allowance. The sizes are those of the first round. No phase margin missed at the nominal corners, so Cpass2 kept its 24 units and no second round ran. The phase margin and gain margin are the worst over the six loads of the pm row.

.. list-table::
   :header-rows: 1

   * - Corner, VIN
     - Worst phase margin, deg (load)
     - Least gain margin (dB)
     - VOUT at 0 / 1 mA (V)
     - Quiescent current (uA)
     - Load regulation (mV/mA)
   * - tt, 1.30 V
     - 59.0 (1 uA)
     - 21.9
     - 1.2024 / 1.2019
     - 16.35
     - 0.44
   * - tt, 1.40 V
     - 51.7 (10 uA)
     - 22.7
     - 1.2024 / 1.2021
     - 16.82
     - 0.35
   * - tt, 1.50 V
     - 49.7 (10 uA)
     - 22.4
     - 1.2024 / 1.2021
     - 17.28
     - 0.33
   * - ss, 1.30 V
     - 54.4 (1 uA)
     - 21.4
     - 1.2016 / 1.2013
     - 12.09
     - 0.31
   * - ss, 1.40 V
     - 48.9 (1 uA)
     - 20.7
     - 1.2017 / 1.2014
     - 12.50
     - 0.23
   * - ss, 1.50 V
     - 46.8 (1 uA)
     - 20.4
     - 1.2017 / 1.2015
     - 12.91
     - 0.21
   * - ff, 1.30 V
     - 72.2 (1 mA)
     - 79.2
     - 1.2048 / 1.2028
     - 19.94
     - 2.06
   * - ff, 1.40 V
     - 69.8 (100 uA)
     - 67.1
     - 1.2057 / 1.2029
     - 20.41
     - 2.76
   * - ff, 1.50 V
     - 65.5 (100 uA)
     - 65.6
     - 1.2065 / 1.2030
     - 20.88
     - 3.46

The load step rises from 0 to 1 mA in 1 us. The undershoot is the fall of VOUT below its value before the step while the load is on, and the overshoot its rise after the release. The sink current is the current of every sink at PG 50 ns after VOUT first falls 50 mV.

.. list-table::
   :header-rows: 1

   * - Corner, VIN
     - Undershoot (mV)
     - Overshoot (mV)
     - Sink 50 ns after a 50 mV droop (uA)
     - PG at 1 mA (V)
   * - tt, 1.30 V
     - 57.7
     - 84.1
     - 3.65
     - 0.384
   * - tt, 1.40 V
     - 58.6
     - 76.1
     - 3.84
     - 0.670
   * - tt, 1.50 V
     - 57.4
     - 70.3
     - 4.00
     - 0.819
   * - ss, 1.30 V
     - 65.4
     - 72.0
     - 2.77
     - 0.289
   * - ss, 1.40 V
     - 67.1
     - 62.3
     - 2.95
     - 0.515
   * - ss, 1.50 V
     - 66.0
     - 59.2
     - 3.09
     - 0.646
   * - ff, 1.30 V
     - 110.2
     - 87.8
     - 4.51
     - 0.459
   * - ff, 1.40 V
     - 160.6
     - 108.0
     - 5.00
     - 0.804
   * - ff, 1.50 V
     - 345.2
     - 101.5
     - 5.39
     - 0.975

Every figure of these two tables meets its limit except the undershoot at ff, and at ff the load regulation also misses the 1 mV/mA stretch row. The quiescent current at ff and VIN = 1.3 V is 19.94 uA against the 20 uA check. At 1.5 V it is 20.88 uA, which ``make size`` does not judge at the nominal corner.

The G-stage currents at no load are below. At VIN = 1.3 V every current at ss and ff lies within 0.67 to 1.30 times its tt value, well inside the limits of 0.5 and 2.

.. list-table::
   :header-rows: 1

   * - Corner, VIN
     - NB diode (uA)
     - G1 input (uA)
     - G1 output (uA)
     - G2 tail (uA)
     - G2 output (uA)
   * - tt, 1.30 V
     - 0.374
     - 0.999
     - 1.202
     - 1.307
     - 8.764
   * - tt, 1.40 V
     - 0.385
     - 1.027
     - 1.231
     - 1.344
     - 8.992
   * - tt, 1.50 V
     - 0.396
     - 1.054
     - 1.260
     - 1.380
     - 9.220
   * - ss, 1.30 V
     - 0.347
     - 0.886
     - 1.006
     - 1.099
     - 5.831
   * - ss, 1.40 V
     - 0.360
     - 0.917
     - 1.037
     - 1.135
     - 6.012
   * - ss, 1.50 V
     - 0.372
     - 0.949
     - 1.069
     - 1.171
     - 6.192
   * - ff, 1.30 V
     - 0.399
     - 1.092
     - 1.419
     - 1.440
     - 11.375
   * - ff, 1.40 V
     - 0.408
     - 1.117
     - 1.446
     - 1.474
     - 11.643
   * - ff, 1.50 V
     - 0.418
     - 1.142
     - 1.474
     - 1.508
     - 11.905

With VREF lowered so that VOUT sits at 0.9 or 1.05 V, the loop at VIN = 1.3 V gives the figures below. Start-up is timed from the end of the 10 us ramp, and 0.0 us means that VOUT was already inside the 2 % band when the ramp ended and stayed there. The last column is the voltage of NB at the end of the ramp.

.. list-table::
   :header-rows: 1

   * - Corner
     - VOUT at 0.9 V, no load / 1 mA
     - VOUT at 1.05 V, no load / 1 mA
     - Start-up, no load / 1.2 kohm (us)
     - NB at the end of the ramp (V)
   * - tt
     - 24.7 deg, 25.1 dB / 73.9 deg, 72.7 dB
     - 55.8 deg, 21.5 dB / 89.2 deg, 72.2 dB
     - 4.6 / 0.0
     - 0.408
   * - ss
     - 10.7 deg, 43.8 dB / 74.4 deg, 76.5 dB
     - 44.6 deg, 24.9 dB / 94.8 deg, 80.8 dB
     - 7.1 / 0.3
     - 0.469
   * - ff
     - 108.2 deg, 30.7 dB / 83.8 deg, 65.3 dB
     - 92.8 deg, 31.0 dB / 99.2 deg, 66.0 dB
     - 0.7 / 0.0
     - 0.379

The mismatch samples give these ranges. VOUT, the quiescent current and the standing sink are taken at no load, and the standing sink is the current of every sink at PG summed over its units.

.. list-table::
   :header-rows: 1

   * - Case
     - VOUT (V)
     - Quiescent current (uA)
     - Standing sink (uA)
     - Phase margin at 10 uA (deg)
     - Phase margin at 100 uA (deg)
     - Undershoot (mV)
   * - tt, 1.3 V
     - 1.1953 to 1.2077
     - 14.16 to 18.15
     - 0.23 to 3.29
     - 56.4 to 65.1
     - 77.2 to 86.6
     - 52.3 to 71.4
   * - ss, 1.5 V
     - 1.1946 to 1.2074
     - 10.96 to 14.70
     - 1.05 to 3.21
     - 42.1 to 52.5
     - 57.7 to 64.5
     - 56.2 to 83.9
   * - ff, 1.5 V
     - 1.1991 to 1.2117
     - 18.49 to 22.76
     - 2.18 to 4.19
     - 72.5 to 76.8
     - 64.6 to 66.5
     - 130.0 to 2733.9

Every sample keeps a standing sink, the least being 0.23 uA in tt sample 9. The misses of these samples are under Rows not met.

Sign-off
~~~~~~~~

These figures come from the clean-clone CI run of commit 8057a46 (``bash .ci/run``, which runs ``make test`` and with it ``signoff run signoff/ldo.toml``) on the schematic netlist ``design/ldo/ldo.spice``, at the tt, ss and ff corners of ``signoff/ldo.limits.toml`` with VIN = 1.3 V and at VIN = 1.5 V for the project rows. Each figure is the worst over the loads of its row. The sign-off decks carry neither the layout allowance nor the 5 ohm of the sizing decks, so their margins lie a few degrees above those of ``make size``.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
   * - vout (0 and 1 mA)
     - 1.17 to 1.23 V
     - 1.2019 to 1.2024 V
     - no value (the run stopped on a range error)
     - 1.2028 to 1.2048 V
   * - vout_mismatch (20 tt_mm samples)
     - 1.17 to 1.23 V
     - 1.1905 V or more in 19 samples, sample 20 voided on a false point
     -
     -
   * - iq
     - 25 uA or less
     - 16.35 uA
     - no value (as vout)
     - 19.90 uA
   * - iq_ff (project row)
     - 20 uA or less
     -
     -
     - 19.90 uA
   * - pm
     - 45 deg or more
     - 61.4 deg or more
     - 56.4 deg (1 uA)
     - 72 deg or more
   * - gain_margin
     - 10 dB or more
     - 21 dB or more
     - 21.0 dB (no load)
     - 30 dB or more
   * - vout_1v5
     - 1.17 to 1.23 V
     - 1.2021 to 1.2024 V
     - 1.2015 to 1.2017 V
     - 1.2030 to 1.2064 V
   * - load_regulation (stretch)
     - 1 mV/mA or less
     - 0.43 mV/mA
     - no value
     - 2.03 mV/mA

At VIN = 1.5 V the loop bench gave values at every corner and load except three runs at ss (among them 100 uA), whose operating points were false and which the post step voided. Those items, and the op runs at ss that stopped when a res_xhigh_po body went out of the range of its voltage coefficient, stand in ``signoff/pending`` as ``ROW/schematic`` rows. The sizing step solves such points again by source stepping, and the sign-off decks solve each point once, so these items stay open until the decks find every point. The verdict of that run was FAIL, for these items and for a stale line in the committed LDO report, and both are listed or mended on main.

The rows ea_gain and ea_gain_10hz of the same run judge the amplifier on its extracted layout, and the Error amplifier document gives them.

Rows not met
------------

The open items of the LDO stand in ``signoff/pending`` under their row keys. The figures below come from the ``make size`` run of the Figures section unless another run is named.

Undershoot at ff
~~~~~~~~~~~~~~~~

The load step undershoots by 110.2, 160.6 and 345.2 mV at ff and VIN = 1.3, 1.4 and 1.5 V, against 100 mV (``ldo:spec:undershoot``). At tt and ss it stays at 67.1 mV or less. These are schematic figures. With the amplifier's extracted netlist in place of its schematic, the nominal step at ff and 1.5 V also collapses VOUT below ground. With the same netlist, the undershoot row also fails at ff with resistors and capacitors high (85 C, VIN = 1.3 V), a corner crossing of the specification, where the step undershoots by more than 100 mV (Design review, section "Review of the built LDO", F11). Under mismatch at ff and 1.5 V, every one of the 20 samples misses, from 130.0 mV (sample 5) up. In 10 samples VOUT fell below ground, to -1.53 V in sample 9, and had not recovered at the release, while PG stayed near 1.2 V. The 1 mA load of the bench is an ideal current source, which keeps drawing 1 mA at any VOUT, and the sink drive, G1 and G2 are supplied from VOUT, so they lose their supply as VOUT collapses.

The cause is the resting level of PG. At ff and no load, the pull-up holds PG 95 mV below VIN at 1.3 V and 60 mV below it at 1.5 V (op runs in ``build/size/ldo1/``). For 1 mA, PG must fall to 0.459 V at 1.3 V and to 0.975 V at 1.5 V within tens of nanoseconds. Only G2 through Cpass2 moves PG that fast, and the DC level of G2O (0.51 to 0.54 V at ff) bounds its swing. Each change that widens G2 cost the light-load margin at ss and 1.5 V or the quiescent current at ff (Loop study, section "Attempts"). The step bench of the sign-off comes with the next issue, so sign-off does not measure this row yet.

Low-output margin
~~~~~~~~~~~~~~~~~

With VOUT held at 0.9 V and no load, the phase margin is 10.7 degrees at ss and 24.7 degrees at tt, and with VOUT at 1.05 V it is 44.6 degrees at ss (``ldo:spec:pm``). The pm row itself is taken at the regulated output, where ``make size`` finds it met. The low levels are passed only during start-up, and the start-up runs of ``make size`` settled within 7.1 us at every corner and load. The start-up bench of the next issue judges whether the low margin matters.

Mismatch at VIN = 1.5 V
~~~~~~~~~~~~~~~~~~~~~~~

At ss and 1.5 V, five of the 20 samples have less than 45 degrees at 10 uA, down to 42.1 degrees in sample 9. The nominal ss corner at 1.5 V has 46.8 degrees at 1 uA, so mismatch takes the margin that is left. At ff and 1.5 V, 16 of the 20 samples draw more than the 20 uA of the ff check, up to 22.76 uA in sample 9, against a nominal 20.88 uA. Every sample stays under the 25 uA of the iq row. ``make size`` reports these as misses of ``ldo:spec:pm`` and ``ldo:spec:iq_ff``.

Load regulation at ff
~~~~~~~~~~~~~~~~~~~~~

The load regulation at ff is 2.06, 2.76 and 3.46 mV/mA at VIN = 1.3, 1.4 and 1.5 V, against the 1 mV/mA of the stretch row, while tt and ss give 0.44 mV/mA or less. At ff and no load the pull-up has less than 0.1 V across it, where its gain is low (Design review, finding R24).

G2 fault
~~~~~~~~

The g2_missized patch (``tests/faults/g2_missized.patch``) sets RG2b to one tenth of its sized value on a copy of the schematic. ``tests/faults.test`` runs the loop on that copy at tt, ss and ff with VIN = 1.3 and 1.5 V, and the worst phase margin over the loads of the pm row stays above 45 degrees everywhere:

.. list-table::
   :header-rows: 1

   * - VIN
     - tt
     - ss
     - ff
   * - 1.3 V
     - 60.0 deg
     - 50.1 deg
     - 55.5 deg
   * - 1.5 V
     - 53.5 deg
     - 45.5 deg
     - 75.0 deg

The fault is therefore not caught on the schematic. faults-1.3 and faults-1.4 stay in ``tests/misses``, the fault has no entry in ``signoff/ldo.toml`` (``fault:g2_missized``), and G2 is not weakened to catch it.

Next issues
~~~~~~~~~~~

The next issues add the step and start-up benches to the sign-off, with start-up ramps of 2, 10 and 100 us and a load step after start-up, the psr bench, and the pass_half_fingers fault. The plan takes the sink floor from IBIAS, so that the floor wakes with the amplifier during start-up into a load (Design review, finding R33). The built floor comes from NB instead (section "Sink drive"), and the start-up bench will show whether that holds. After them come the layout of the top cell with its extraction, which the pm row must pass again, and then the CAM.
