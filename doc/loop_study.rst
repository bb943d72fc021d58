LDO loop study
==============

Every loop of the LDO closes at the pass gate (PG). Three paths drive it. The error amplifier ``ldo_ea`` pulls PG up through its pull-up, a sink transconductance pulls it down, and G2 moves it through Cpass2. The plan lets each path take over from the one before as the frequency rises, so that every hand-over gives a real left-half-plane zero (lahar-sizer architecture, section Compensation). This study measures the current that each path puts into PG for one volt at VOUT, and shows where each one takes over in the present design.

Paths at the pass gate
----------------------

Each term is a small-signal current into PG per volt at VOUT. The node voltages come from the voltage-injection run of the loop bench, in which the probe sits between VPASS and VOUT, and each is divided by v(VOUT) of the same run. The gm and gds are those of one unit at the bench's operating point, and the count multiplies them. The capacitors are the nominal values of their MIM units, because tt has typical cap.

.. list-table::
   :header-rows: 1
   :widths: 16 38 46

   * - Path
     - Devices at PG
     - Term
   * - Amplifier
     - pull-up mu of ``ldo_ea``, n_up = 2 units of pfet_01v8_lvt 2/1 um, source on VIN, gate on O1
     - n_up (gm (v(VIN) - v(O1)) + gds (v(VIN) - v(PG)))
   * - Sink transconductance
     - extra sink skx (6 units of nfet_01v8_lvt 1/1 um) and the amplifier's class-AB sink ms (15 units of 1/4 um), gates on SM, and the floor skf (2 units of 2/4 um), gate on NB
     - -(n_skx gm_skx + n_sink gm_ms) v(SM) - (n_skx gds_skx + n_sink gds_ms) v(PG) - n_skf (gm_skf v(NB) + gds_skf v(PG))
   * - G2
     - Cpass2, 24 MIM units (4.945 pF), from G2O
     - jω Cpass2 (v(G2O) - v(PG))

G1 reaches PG through Cpass1 (5 units, 1.030 pF) with the term jω Cpass1 (v(G1O) - v(PG)). It is worked out only for the balance check below.

The unit figures at the operating point of the study's run (tt, VIN = 1.3 V) are these.

.. list-table::
   :header-rows: 1

   * - Unit
     - gm at 0 A (uS)
     - gds at 0 A (uS)
     - gm at 1 mA (uS)
     - gds at 1 mA (uS)
   * - pull-up (xea.xmu1)
     - 12.75
     - 0.6906
     - 11.94
     - 0.1518
   * - extra sink (xskx1)
     - 3.697
     - 0.05187
     - 3.094
     - 0.05434
   * - class-AB sink (xea.xms1)
     - 1.789
     - 0.01286
     - 1.671
     - 0.01353
   * - floor (xskf1)
     - 2.305
     - 0.01631
     - 2.121
     - 0.017

Running the study
-----------------

Run the study from the repository root::

    tclsh scripts/loop_study.tcl

The script reads the counts from ``design/ldo/sizes.tcl``. When that file holds no ``ldo`` counts, as on this branch, it takes the counts of the present design that it carries itself, and it says so in its output and in the first line of the terms file. It writes one loop deck at the tt corner of the locked limits with VIN = 1.3 V and loads of 0 and 1 mA (the target's iload_max). The deck carries the sizing step's layout allowance, which is 150 fF at PG, 50 fF at G2A and G2O and 5 ohm in series with VIN. It sweeps 1 Hz to 10 GHz at 100 points a decade and runs one ngspice with one thread, which takes about 10 s. Both operating points are checked node by node before any figure is taken from them, and a false point stops the run.

The run writes two files.

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - ``doc/loop_study_terms.txt``
     - for each load, the three terms and T in dB and degrees at 1-2-5 points from 10 Hz to 1 GHz, the take-over frequencies, the gate-driven parts alone, every unity-gain and -180 degree crossing with its margin, and the PG balance at 10 kHz
   * - ``doc/loop_study.svg``
     - the plot below

You can move the run with the options ``-corner``, ``-vin``, ``-sizes``, ``-points``, ``-work``, ``-terms`` and ``-plot``. The default work folder is ``build/loop_study``. The table rows are interpolated in log frequency between the sweep points, and the take-over and crossing frequencies are interpolated the same way.

Where each path takes over
--------------------------

All figures in this section come from ``tclsh scripts/loop_study.tcl`` at tt and VIN = 1.3 V.

.. image:: loop_study.svg

The first table gives the band in which each term is the largest of the three. The second gives the same bands with only the gate-driven parts of the amplifier and the sinks (gm times the gate voltage), because the full terms carry the output conductances as well.

.. list-table::
   :header-rows: 1

   * - Largest term
     - No load
     - 1 mA
   * - Amplifier
     - 10 Hz to 187 kHz
     - 10 Hz to 204 kHz
   * - Sink transconductance
     - 187 to 482 kHz
     - 297 to 426 kHz
   * - G2 through Cpass2
     - above 482 kHz
     - 204 to 297 kHz, and above 426 kHz

.. list-table::
   :header-rows: 1

   * - Largest gate-driven part
     - No load
     - 1 mA
   * - Amplifier
     - 10 Hz to 216 kHz
     - 10 Hz to 215 kHz
   * - Sink transconductance
     - 216 to 522 kHz
     - 263 to 546 kHz
   * - G2 through Cpass2
     - above 522 kHz
     - 215 to 263 kHz, and above 546 kHz

At no load the three paths lead in the plan's order, and the sinks lead for 1.4 octaves. At 1 mA G2 passes the amplifier first, at 204 kHz, and the sinks then lead for only half an octave before G2 takes over for good. Near 200 kHz the three terms lie within 1 dB of one another (-88 to -89 dB A/V at both loads), so the hand-overs are broad rather than sharp.

Below a few kHz the amplifier and sink terms are equal and opposite (-68.3 dB A/V at no load and -61.2 dB A/V at 1 mA). PG is a high-impedance node, and in the open loop it swings far more than VOUT does. The gate-driven part of the amplifier is -56.8 dB A/V at 10 Hz and no load, and that of the sinks only -91.6 dB A/V. Most of the amplifier's current therefore flows through the output conductance of the pull-up and the sinks, and the sink term at low frequency is that conductance, not the sinks' drive. Above a few kHz PG's capacitance takes the current and the two terms part. The sinks' drive stays nearly flat (-88 to -94 dB A/V at both loads) up to 1 MHz, while the amplifier's falls above the pole of O1, which carries one MIM unit to VIN.

.. list-table::
   :header-rows: 1

   * - Loop gain T
     - No load
     - 1 mA
   * - \|T\| at 10 Hz
     - 62.6 dB
     - 52.1 dB
   * - Unity-gain crossings
     - one, at 4.54 MHz
     - one, at 217 kHz
   * - Phase margin
     - 59.2 deg
     - 99.1 deg
   * - -180 degree crossings
     - 21.4 MHz (\|T\| = -21.7 dB) and 5.55 GHz (-77.9 dB)
     - none up to 10 GHz
   * - Gain margin
     - 21.7 dB
     - 73.9 dB or more (\|T\| at 10 GHz bounds it)

No -180 degree crossing lies below the unity-gain frequency at either load. At 1 mA, \|T\| stays within about 1 dB of unity from 0.2 to 1 MHz (0.8 dB at 200 kHz, -1.1 dB at 1 MHz), so a small change of gain can move the crossover anywhere in that band. The phase there lies between -36 and -89 degrees, so the margin would stay above 90 degrees.

PG balance
~~~~~~~~~~

The four terms (amplifier, sinks, G2 and G1) must add up to the current that charges the rest of PG's capacitance. At 10 kHz and no load, the magnitude of their sum is 4.847e-5 A/V (-86.3 dB). The rest of PG is 883 fF, made of the 150 fF allowance, the pass device's Miller MIM units (620 fF, PG to VPASS) and its gate capacitance cgg (113 fF). Taken as one capacitor to VSS, jω C_PG v(PG) gives 1.551e-5 A/V, a third of the sum. With each part taken to its far node (the allowance to VSS, the MIM units and the gate-drain part to VPASS, the rest of the gate to VIN), it gives 4.78e-5 A/V, within 1.4 % of the sum. The Miller MIM units carry most of the current, because VPASS moves against PG. The remaining difference is the capacitance of the pull-up, the sinks and the floor at PG, which the terms leave out.

Attempts
--------

The present design came out of the attempts in the table. Every attempt was a schematic run with kit devices at each corner's res and cap, with 150 fF at PG, 50 fF at G2A and G2O and 5 ohm in series with VIN. The runs were made with probe scripts of this development session that are not in the repository, so you cannot repeat them from it. Start-up was not recorded in any of them. Each undershoot is taken on a step from 0 to 1 mA with a 1 us edge and is given at ff 1.3 V, ff 1.5 V, tt 1.3 V and ss 1.5 V, in that order. A margin whose VIN or load was not recorded says so.

Attempts 1 to 8 worked on the loop, and U1 to U11 on the undershoot. U2 is the design, and each other undershoot attempt lists what was changed for its run.

.. list-table::
   :header-rows: 1
   :widths: 5 22 22 15 8 28

   * - Attempt
     - What changed
     - Worst phase margin recorded
     - Undershoot (mV)
     - Start-up
     - Result and reason
   * - 1
     - Plan-like start. 4.2 um pull-up (ten 0.42 um units), sink floor of twenty IBIAS units, cascode gate on NB, Cpass2 3.1 pF, RG2b 3 units (80 kohm), G2 output 56 units (9.4 uA), no O1 capacitor.
     - 41.7 deg (ss, 1.3 V, no load). At tt and 1.3 V, 50.8 deg at no load and 45.1 deg at 1 mA.
     - not recorded
     - not recorded
     - -180 degree crossings at tt and 1.3 V at 0.21 and 0.45 MHz with \|T\| of 46 and 23 dB, from a high-Q peak near 180 kHz. ff had -180 degree crossings near 0.3 MHz at every load.
   * - 2
     - Pull-up cut to one 0.42 um unit.
     - 32.3 deg (ss, 1.5 V, load not recorded)
     - not recorded
     - not recorded
     - The peak fell to 40 dB with the phase no lower than -152 deg. At ff and no load VOUT rose to 1.2296 V with the pull-up in triode (R32), and ff kept its -180 degree crossings near 0.3 MHz. Not kept.
   * - 3
     - Cascode gate on an ideal source, then on its own node NC.
     - not recorded
     - not recorded
     - not recorded
     - The peak stayed (73.8 dB at 178 kHz). The node responses showed the 20 nA IBIAS node moving with VOUT (+5 dB at VCP near 50 kHz). NC was kept.
   * - 4
     - Sink floor moved from twenty IBIAS units to two NB units.
     - 21.3 deg (ff, 1.3 V, 1 mA). 35.9 deg at tt, 1.3 V and 1 mA, and 43.1 deg at ss, 1.5 V and no load.
     - not recorded
     - not recorded
     - The peak was gone. The amplifier's double integrator still held PG up to about 0.6 MHz. Iq 22.6 uA at ff.
   * - 5
     - Cpass2 raised to 25 units (5.2 pF).
     - 32.0 deg (ff, 1 mA, VIN not recorded). 58.1 deg at tt and 1 mA, and 39.1 deg at ss, 1.5 V and no load.
     - not recorded
     - not recorded
     - Better at tt, still short at ff and at ss and 1.5 V.
   * - 6
     - Sink offset at 85 % of its branch (3 NB units).
     - 58.8 deg at ss, 1.5 V (the only case recorded)
     - not recorded
     - not recorded
     - Not kept, because R28 allows 60 % at most. At 84 % in the plan's fifth probe, 7 of 20 mismatch samples lost their standing sink.
   * - 7
     - A capacitor from O1 to VIN (100 and 300 fF ideal, then one 206 fF MIM unit, with O1 made a port of ``ldo_ea``), with a 53 % offset, six extra-sink units, Cpass2 3.1 pF and RG2b 2 units.
     - 49.5 deg (ss, 1.5 V, 1 uA)
     - not recorded
     - not recorded
     - The amplifier's path falls away above about 0.1 MHz and the sinks take the middle band. No -180 degree crossing below the unity-gain frequency at any corner, VIN or load. Iq 20.7 uA at ff.
   * - 8
     - The sized design (``make size``, round 1), with the counts that this study uses.
     - 59.2 deg at tt, 1.3 V and no load, and 99.1 deg at 1 mA, from ``tclsh scripts/loop_study.tcl``. The other corners are in the LDO schematic figures of ``make size``, which are not in the repository on this branch.
     - not recorded here
     - not recorded
     - Kept.
   * - U1
     - The amplifier's headroom rule cut the pull-up to one 2 um unit.
     - not recorded
     - 139.8 / 2913 / 57.7 / 66.0
     - not recorded
     - At ff and 1.5 V PG failed to follow, VOUT was driven below ground, and the G stages, supplied from VOUT, then starved.
   * - U2
     - Pull-up of 4 um, the design.
     - not recorded
     - 106.8 / 339.0 / 58.5 / 65.9
     - not recorded
     - The reference for U3 to U11. ff is over 100 mV at both supplies.
   * - U3
     - Cpass2 raised to 25 units.
     - not recorded
     - 105.5 / 234.1 / 56.8 / 64.4
     - not recorded
     - Helps ff at 1.5 V, but ff at 1.3 V stays over 100 mV.
   * - U4
     - Ten extra-sink units.
     - not recorded
     - 108.8 / 2789 / 58.4 / 65.7
     - not recorded
     - VOUT fell by 2.8 V at ff and 1.5 V.
   * - U5
     - Cpass1 of two units.
     - not recorded
     - 99.4 / 289.5 / 57.7 / 65.2
     - not recorded
     - ff at 1.3 V just under 100 mV, ff at 1.5 V far over. Margins not recorded.
   * - U6
     - Sink units at L = 2 um.
     - not recorded
     - 105.9 / 282.8 / 57.9 / 66.2
     - not recorded
     - ff at 1.5 V falls by 56 mV, and ff at 1.3 V stays over 100 mV.
   * - U7
     - G2 output 75 units with RG2b 3 units.
     - 38.7 deg (ss, 1.5 V, load not recorded)
     - 89.8 / 156.6 / 47.4 / 49.9
     - not recorded
     - The lowest undershoot at ff and 1.3 V of all attempts, but the margin at ss and 1.5 V is short and Iq is 21.9 uA at ff.
   * - U8
     - RG2b 3 units alone.
     - 28.8 deg (ss, 1.5 V, load not recorded)
     - 97.1 / 230.1 / 51.6 / 59.0
     - not recorded
     - The margin at ss and 1.5 V falls.
   * - U9
     - G2 output 70 units, RG2b 3 units, G2A capacitor 5 units.
     - 40.5 deg (ss, 1.5 V, load not recorded)
     - 92.2 / 175.5 / 45.4 / 47.6
     - not recorded
     - The margin at ss and 1.5 V is short and Iq is 20.3 uA at ff.
   * - U10
     - No O1 capacitor.
     - 35.9 deg (tt, 1 mA, VIN not recorded)
     - 94.9 / 198.8 / not recorded / not recorded
     - not recorded
     - The margin at tt and 1 mA falls back to that of attempt 4.
   * - U11
     - G2 output 80 units.
     - 44.2 deg (ss, 1.5 V, load not recorded)
     - 92.8 / 149.1 / not recorded / not recorded
     - not recorded
     - The margin at ss and 1.5 V is short and Iq is 22.6 uA at ff.

Rows still unmet
----------------

The present design does not meet the rows below, or has not been shown to meet them.

* Undershoot at ff and 1.5 V, the project row that holds the step at the top of the VIN range (R31). It was 339.0 mV with the design (U2) and 149.1 mV at best (U11), against 100 mV.
* Undershoot at ff and 1.3 V, the locked row. It was 106.8 mV with the design (U2). U7 to U11 brought it under 100 mV, and each of them cost the phase margin at ss and 1.5 V, the margin at tt and 1 mA, or the 20 uA quiescent check at ff. U5 reached 99.4 mV, but its margins were not recorded.
* The 20 uA quiescent check at ff (R17), a project check beside the locked iq row. Attempt 7 drew 20.7 uA. This study runs tt only, so it gives no ff figure for the sized design.
* Start-up. None of these attempts recorded it. The sink floor now comes from NB, whereas R33 asks for a floor from IBIAS so that the sinks can hold PG during a start-up into a load. The start-up row is unproven for the present design until its start-up benches are run.

The ff undershoot stays for this reason. At ff and no load PG rests 60 to 100 mV below VIN. For 1 mA it must fall by about 0.45 V at 1.3 V and 0.46 V at 1.5 V within tens of ns. Only G2 through Cpass2 moves PG that fast, and its swing is bounded by the DC level of G2O (0.4 to 0.55 V). Every step that widens G2 costs the light-load margin at ss and 1.5 V or the 20 uA quiescent check at ff. The R-numbered findings are those of the Design review of the first release.
