Design review
=============

Before design work began, the planned circuits of the LDO and the CAM and the planned steps of the sizing tool were checked against the specification (the locked LDO and CAM limits) and against the 100 mV-dropout OCL-LDO paper, Sections II and III. The checks used hand calculation and single-device ngspice probes of the kit models. Each finding changed the planned design. A schematic simulation of the changed LDO (kit transistor models, ideal passives) then withdrew the first fix of R9 and added R12, and a second check of the changed design found R13 to R17. After the error amplifier was built, schematic probes of the whole LDO and reviews of the plan between them found R18 to R36. No limit was changed.

The figures in the Failing case columns come from that hand calculation, from those probes and from those schematic simulations, and none of their benches is in the repository. The figures of the present design are in the Error amplifier and LDO documents, with the commands that made them.

This release builds the whole LDO on the schematic: the error amplifier (ldo_ea), which is also laid out, and around it the pass device, G1, G2, the sink paths, the bias tree and the passives, sized by ``make size`` and judged by the op and loop benches of the sign-off. The layout of the LDO top cell, the step, start-up and psr benches, and the CAM are not built yet. A finding that depends on them stays open under the row of the open-items list (``signoff/pending``) that the table names, and the reason given in that row says what is still missing. The Status column of the first table gives the state of R1 to R17 when the error amplifier was released. Section "Findings on the whole LDO" gives R18 to R36 as the present design meets them.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 8 38 30 28

   * - Finding
     - Severity
     - Failing case
     - Fix, or the reason for none
     - Status
   * - R1
     - high
     - With an NMOS second stage whose load goes to VOUT, G1 and G2 carry (1 - A)·vout on their outputs. At A = 4.5 and 3.2 pF on the gate node, each Cpass couples -1.1·vout onto the pass gate, an inner positive loop with a gain near 3 at tt and no load that a probe at a sense pin leaves closed.
     - The second stage of G1 and G2 is a pfet_01v8_lvt from VOUT with its load to VSS. The pass drain comes out as VPASS, and the loop probe is placed between VPASS and VOUT, where every loop passes.
     - Not built. Open under ``ldo:spec:pm`` and ``ldo:spec:gain_margin`` (loop bench, probe between VPASS and VOUT).
   * - R2
     - high
     - The G-stage currents are set open-loop. At ss, -40 C and resistors high, G2's second stage drops to about 0.3 uA with a gain near 11, and the phase margin that the paper credits to G2 is lost. At ff, 85 C and resistors low, G1 and G2 take 22 to 28 uA and the total reaches 24 uA or more against the 25 uA row.
     - Every G-stage current comes from the IBIAS tree, with the other stage gates coupled through MIM capacitors and biased from replicas. The sizing tool prints each G-stage current per corner and fails outside 0.5 to 2 times its tt value.
     - Not built (G stages and the current check of the sizing tool). Open under ``ldo:spec:iq`` and ``ldo:spec:pm``.
   * - R3
     - medium
     - ``make size`` ran its benches on the netlist that the later ``make netlist`` writes, so every sizing iteration simulated stale sizes. The CAM had no step that wrote its schematic or benches.
     - The netlist writer is a library (lib/netlist.tcl) that the sizing step calls for every iteration, in its own run folder (build/size/iterationN/CORNER). The CAM netlist will be written by a committed script.
     - Unit tests netlist-1.2 (a moved stage current changes the counts) and netlist-1.3 (each iteration simulates the netlist of the counts it was given) in tests/netlist.test. The CAM netlist script is not built and is open under ``cam:*``.
   * - R4
     - high
     - With half the pass fingers removed, a 75 to 100 um device at ss still carries 1 mA with its gate at 0.05 to 0.22 V, inside the sink's range, so the LDO still regulates. By hand estimate the undershoot grows only from about 52 to 65 mV, which can pass the 100 mV row.
     - The pass width is set from the good design alone (undershoot met with margin at every corner, gate at 0.3 V or more for 1 mA at ss). The fault is simulated on the schematic at three corners before its entry is added, and is kept as a listed miss if it passes.
     - Not built. Open under ``fault:pass_half_fingers``.
   * - R5
     - high
     - At ff and 1 mA the pass device is in triode with gds of about 8.7 mS against gm of 2.8 mS, so the -34 dB DC PSR row needs an amplifier gain of 310 or more even with GPS = 1. Equation (4) of the paper, which leaves out the 1/rds term, is 30 dB away from the circuit.
     - Amplifier DC gain of 1,000 or more at ff and 85 C, from a cascoded first stage. Equation (4) is coded with the 1/rds term and the paper's form is reported beside it.
     - Amplifier built, with a cascoded pfet_01v8_lvt mirror load and an nfet_01v8_lvt pair at L = 4 um. ``make size`` holds the DC gain with PG at VIN/2 and with PG at 0.3 V to ea_gain (1,000) at tt, ss and ff, and ``signoff run signoff/ldo.toml`` holds the DC gain on the extracted layout to the ea_gain row at the same corners. The figures of both runs are in Error amplifier, section Figures. tests/eabench.test compares the gain at tt with a hand calculation from gm and gds. The DC PSR is open under ``ldo:spec:psr_dc`` and equation (4) under ``equations:ldo``.
   * - R6
     - high
     - The gate node carries Cpass1 and Cpass2 as well as the pass device, up to 3.7 pF. From standing current to 1 mA at ff the gate moves 0.57 V, which is 2.1 pC within the 1 us edge against a 2 uA sink.
     - The sizing tool budgets and prints the whole gate node, and the sink is sized for twice the ff need (5 uA or more).
     - Not built. Open under ``ldo:spec:undershoot``.
   * - R7
     - high
     - An unanswered 1 mA/us ramp uses up in 42 ns the 0.89 pC that CL at its low corner can lose within 100 mV. A class-AB sink driven from the 50 nA first-stage output needs about 170 ns to respond, and G2 through a 1 pF Cpass2 would need 0.46 V of output swing, which it does not have at ff and ss.
     - The step is budgeted as charge against time. The sink gate is driven from the first stage of G2, which moves with V+ at microamp speed, and the sink must take 5 uA within 50 ns of a 50 mV droop.
     - Not built. Open under ``ldo:spec:undershoot``.
   * - R8
     - high
     - With Cpass2 near 1 pF, G2's output pole (RG2 times about 0.69 pF) lies at 2.3 MHz for 100 kohm, inside the no-load crossover near 4.5 MHz. Together with the divider-tap pole near 13 MHz it leaves about 33 degrees of phase margin at tt and no load.
     - Cpass2 is kept small, with RG2 times its effective value at 5 ns or less. A capacitor across R1 cancels the divider-tap pole.
     - Not built. Open under ``ldo:spec:pm`` and ``fault:g2_missized``.
   * - R9
     - high
     - Without G2 the two amplifier stages and the output give three low poles, and the phase passes -180 degrees near 20 to 30 kHz with about 60 dB of loop gain. G2 is weak during start-up (VOUT below 1.1 V), and a gain margin read at the first -180 degree crossing would be -60 dB and mean nothing.
     - gm_db is the smallest -\|T\| over every -180 degree crossing, start-up settling is the last exit from a 2 % band, and the sizing tool prints the loop margins with VOUT at 0.9 and 1.05 V. The first fix, a Miller capacitor, was withdrawn after the schematic simulation of the changed LDO. At 3 to 10 pF it left the gain margin near 9 dB at ss, broke the full loop (-4 to -6 dB at 5 kHz) and slew-limited the step at 17 mV/us.
     - Not built. Open under ``ldo:spec:gain_margin`` and ``ldo:spec:startup``.
   * - R10
     - medium
     - An 80-cycle search bench on the 980-device schematic took about 77 s on one core. With 40 samples, three corners and the fault reruns, search alone needs about 59 core-minutes, which with the rest goes past the 60-minute CI limit.
     - The search bench runs 24 cycles with an explicit maximum time step. Its extracted run time is measured at the first CAM landing, and the CAM budget includes the pattern bench and the fault rebuilds.
     - CAM not built. Open under ``cam:*``.
   * - R11
     - medium
     - sizes.tcl is committed, and in a fresh checkout make may not rerun the sizer, so an edited targets file can land while sign-off judges the old netlist.
     - sizes.tcl records the targets it was sized for, and ``make netlist`` fails when they differ from the targets file.
     - tests/targets.test, with a changed, a missing and a garbled targets file.
   * - R12
     - medium
     - Added by the schematic simulation of the changed LDO. At ff and 85 C the pass device leaks about 3.4 uA with its gate at VIN (6.3 uA at VIN = 1.5 V), more than the divider carries, so with G1 and G2 off VOUT rises out of regulation.
     - The G-stage currents, which flow whenever IBIAS does, take the leakage. The op bench at ff with VIN = 1.5 V must show VOUT held.
     - Not built. Open under ``ldo:spec:vout`` (op bench at ff) and ``crossings:ldo`` (the VIN = 1.5 V crossing).
   * - R13
     - high
     - With G2's input coupled through a MIM capacitor and biased through a 1 Mohm replica, the sink drive has a high-pass corner at 80 to 320 kHz. At 20 to 30 kHz, where the amplifier's phase passes -180 degrees with about 60 dB of gain, G2 does not act and gm_db reads near -60 dB.
     - G2's first stage is the output side of a source-coupled pair (V+ against VREF) with an IBIAS tail and needs no coupling capacitor. Every remaining coupling capacitor is biased through a high-resistance MOS device with its corner below 2 kHz, and the loop bench prints every -180 degree crossing.
     - Not built. Open under ``ldo:spec:gain_margin``.
   * - R14
     - high
     - Removing G2 whole gave -55 degrees, but a G2 output stage that is only somewhat mis-sized carries about 1e-4 of the loop where the phase reaches -180 degrees, so the pm row may still pass.
     - The patch sets Cpass2 to 1 pF (the 33 degree case of R8). It is simulated on the schematic at three corners before its entry is added, and is kept as a listed miss if it passes.
     - Not built. Open under ``fault:g2_missized``.
   * - R15
     - high
     - Start-up at ss, -40 C and no load. The input pair wakes only when VREF reaches about 0.5 V, 8.3 us into the 10 us ramp, by which time VOUT has followed VIN to 1.298 V. The finding took the discharge by about 15 uA into 11.2 pF as 1.35 mV/us, so that VOUT would reach 1.224 V only after about 55 us, against the 50 us row. The rate is in fact about 1.34 V/us, so the discharge itself takes about 55 ns, and the risk lies in how soon the amplifier and its bias wake. A cascoded or long-L pull-up would wake more slowly still.
     - The pass gate rests high until the amplifier wakes. The second-stage pull-up stays at L = 1 um and the extra gain comes from a cascoded first stage. The sizing tool checks wake-up and slew.
     - Amplifier part built, with a pfet_01v8_lvt pull-up at L = 1 um without a cascode and the gain taken from the cascoded first stage (``make size``). The resting-high pass gate and the start-up case are open under ``ldo:spec:startup``.
   * - R16
     - high
     - A 200 kohm res_xhigh_po divider at W = 0.35 um spreads VOUT by about 9 mV over 20 tt_mm seeds, and the offset of 4 um2 amplifier devices adds about 17 mV, so 20 samples inside 30 mV pass with only a few percent probability.
     - sigma(VOUT) is budgeted at 9 mV. The divider is drawn at W = 1.41 um (2.5 mV in the same run), the pair at 12 um2 or more and the mirror at 25 um2 or more, and the sizing tool runs the 20-sample case.
     - Amplifier part built. ``make size`` sizes each side of the pair to ea_pair_wl (12 um2) or more and each side of the mirror to ea_mirror_wl (25 um2) or more, and runs the 20-sample case at tt with seed 20261224. The counts and the offset sigma of that run are in Error amplifier, sections Circuit and Figures. The divider and the 20-sample row are open under ``ldo:spec:vout_mismatch``.
   * - R17
     - medium
     - The 0.5 to 2 times current check admits G stages at twice their tt current, which with the divider at ff and resistors low gives about 30 uA against the 25 uA row. The figures of the first check came from a different circuit and had only 0.9 and 1.4 degrees of margin. At ff and no load the pull-up has only 95 mV across it, too little for a cascode, and rows are measured there.
     - The sizing tool also fails when the total exceeds 20 uA at ff, 85 C and resistors low. The figures of the early probes are not taken as evidence for the final sizes, and the pull-up is not cascoded.
     - The uncascoded pull-up is built. The 20 uA check needs G1 and G2 and is open under ``ldo:spec:iq``.

Cases raised after the design review
------------------------------------

Four further cases were raised in an issue filed after the design review. Each is held as a rule in the reason of a pending row until its bench is built. The loop bench of this release meets the third.

1. A burst of CAM searches can pull VOUT below 1.1 V before the LDO answers. Each search takes about 0.27 pC at 5 fJ/bit, which is 30 mV on 8.9 pF, so from 1.17 V the third search takes VOUT below 1.1 V. The load step bench is milder than this. The case is not built yet and is kept in the reason of ``system:ldo_cam``, where the system bench must start from an idle CAM into continuous searches at each corner and keep VOUT at 1.1 V or more with no match errors.

2. A retargeted LDO could be signed off against the locked target, because the locked rows fix 1.2 V, 1 mA and 10 pF. The case is still open. The repository's overview (lahar-sizer, section "Running") states that a SIGNOFF PASS covers only the locked 1.2 V, 1 mA, 10 pF target. The sizing step takes its own limits (gain and currents) from the targets file, and the op and loop benches take VREF, IBIAS and the full load from it, while the sign-off rows still hold the locked 1.2 V, 1 mA and 10 pF. The rule is kept in the reason of ``ldo:spec:vout``.

3. The phase margin can be misread when the loop gain crosses unity more than once. The loop bench now takes pm_deg as the smallest distance from -180 degrees over every unity-gain crossing in either direction (LDO, section "Testbenches"), and ``tests/loop.test`` covers three crossings with the worst one first, in the middle and last (loop-3.1 to 3.3).

4. The start-up bench could pass when VOUT never regulates. The sign-off bench is not built yet. Its rule is kept in the reason of ``ldo:spec:startup``: the 2 % band is centred on the DC-regulated VOUT of the same corner and load, and the bench fails when VOUT ends outside the band. The start-up runs of ``make size`` already follow it (``tests/ldomeasure.test``, ldomeasure-4.5 and 4.6).

Second design review of the error amplifier
-------------------------------------------

The error amplifier as first built was checked a second time, against the specification and against the Error amplifier document as it then stood. Its mirror unit was W = 3.5 um, L = 4 um, and a pfet pseudo-resistor biased its sink gate from IBIAS. ldo_ea alone was simulated on the schematic at tt, ss and ff, and the benches of those simulations are not in the repository. Effects on the whole LDO were reasoned, not simulated, because G1, G2 and the top cell were not built then.

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 46

   * - Finding
     - Severity
     - Failing case
     - Status
   * - F1
     - high
     - The sink gate was biased from IBIAS through a pfet pseudo-resistor. With IBIAS ramping up with VIN, the pseudo-resistor held its gate-source voltage at zero, so SINKG stayed near 0 V and the sink off for about 0.3 ms at ff, 0.1 s at tt and 1 s at ss. PG could not be pulled down (1.298 V at 150 us at tt and ss).
     - Fixed in ldo_ea by removing the pseudo-resistor. The sink gate is now only the port SINKG, and the element that biases it comes with G2. The rule for that element (it must set SINKG within microseconds at power-up) and a startup bench that ramps IBIAS with VIN are kept in the reason of ``ldo:spec:startup``.
   * - F2
     - high
     - The pseudo-resistor's conductance at zero bias spread from 3.6e-16 S (ss) to 5.4e-9 S (ff), so with 0.2 pF of coupling the sink-gate corner lay below 1 Hz at ss and at 4 to 5 kHz at ff, outside R13's bound of 2 kHz.
     - Removed with F1. The bound stays in the reason of ``ldo:spec:gain_margin`` for G2's bias element.
   * - F3
     - medium
     - The pseudo-resistor conducted about 30 times more in one direction at ff, so repeated 0.4 V drives through 0.2 pF pumped SINKG 81 mV low and cut the quiescent sink to 26 nA.
     - Removed with F1. The rule that the bias element conducts alike in both directions is kept in the reason of ``ldo:spec:undershoot``.
   * - F4
     - medium
     - The DC gain falls to 113 to 203 with PG at VIN - 95 mV, the no-load pass gate at ff, where the vout, pm, gain_margin and startup rows are taken.
     - Judged at 1 mA. The 1,000 limit of R5 applies at 1 mA, where PG is low, and ``make size`` holds the gain with PG at 0.3 V to ``ea_gain`` at tt, ss and ff. The gain with PG at VIN - 0.1 V is printed and not judged, because the no-load rows are open with the LDO. Both gains are in Error amplifier, section Figures.
   * - F5
     - low
     - At ff the mirror's VSG was only 156 mV, so the diode-side cascode had 26 mV across it and the two mirror drains differed by 39 mV, which raised the systematic offset to 2.18 mV.
     - Fixed. The mirror unit is now W = 1.75 um, L = 8 um (VSG about 0.24 V at ff in ``make size``) and the cascode-bias branch carries 10 nA. ``make size`` reports the source-drain voltage of both mirror halves and both cascodes and counts less than 3 kT/q as a miss. These voltages and the systematic offset are in Error amplifier, section Figures, for every corner.
   * - F6
     - low
     - The offset sigma of 1.91 mV that ``make size`` gave for the amplifier as first built (20 tt_mm samples, seed 20261224) came from one draw. The same mismatch bench with five other seeds gave 1.82 to 2.62 mV (2.17 mV pooled over 100 samples).
     - Reported in the Error amplifier document and in the reason of ``ldo:spec:vout_mismatch``. The budget of R16 (sigma of VOUT 9 mV or less) holds with these figures.
   * - F7
     - low
     - R15's wake-up and slew check in the sizing tool was not built and no open item named it.
     - Still open, and now named in the reason of ``ldo:spec:startup``.
   * - F8
     - low
     - The gain at 10 Hz measured the floating SINKG node rather than the amplifier, and the Error amplifier document did not give SINKG's capacitance.
     - Fixed. The benches tie SINKG to IBIAS, and the Error amplifier document gives its 0.24 pF.

The same simulations of the amplifier as first built found no fault in the DC gain at VIN/2 and at VIN = 1.5 V at every corner, the gain with PG at 0.1 to 0.3 V, the cascode bias at VIN = 1.3 and 1.5 V, the DC slope of the sign-off bench, and the kit's mismatch per leaf instance. These results belong to that amplifier. On the present one, ``make size`` holds the gain with PG at 0.3 V to ea_gain, and in this release the lower edge of its swing at ff lies at 0.100 V (Error amplifier, section Figures).

Findings on the whole LDO
-------------------------

R18 to R36 came from schematic probes of the whole LDO, every element a kit device, and from reviews of the plan between them. The table gives the findings that the schematic and its sizing step can show, each with the failing case of the plan's review, what the built design does, and the test or run that covers it now. The others (R20, R22, R27, R29, R33 and R35) need the step and start-up benches, the pass-device fault or the extracted layout, which come with the next issues. The figures in the Covered by column come from the ``make size`` run of the LDO document (mismatch seed 20261224), unless another run is named. The rows that are still unmet, and why, are in LDO, section "Rows not met".

.. list-table::
   :header-rows: 1
   :widths: 6 7 29 29 29

   * - Finding
     - Severity
     - Failing case
     - Built design
     - Covered by
   * - R18
     - high
     - With the plan's first values (Cpass2 30 fF, a sink gate coupled through 0.2 pF), the worst phase margins of the whole-LDO probes were -26, -4 and -23 degrees at tt, ss and ff. Above its two low poles the amplifier is a double integrator at PG, G2 through Cpass2 is a flat term, and their sum has a notch. A small Miller capacitor with a series resistor in the amplifier met the margin but held PG during the step (119 and 199 mV at tt and ff).
     - A sink transconductance at PG (skx and the amplifier's ms on SM, with the floor skf) takes the middle band between the amplifier and G2, and Cpass2 is 24 MIM units (4.95 pF). One MIM unit from O1 to VIN makes the amplifier's path fall away above about 0.1 MHz. The amplifier has no Miller capacitor.
     - pm and gain_margin rows of ``signoff/ldo.toml`` (loop bench, six loads), met on the schematic with 56.4 degrees and 21.0 dB at worst (ss). ``make size`` runs the loop and the step at every corner and VIN and prints both (LDO, section "Figures"). Loop study.
   * - R19
     - high
     - A G-stage output pfet biased at VSG = I·R (W = 90 um) carried 17 uA at tt, 0.02 uA at ss and 215 uA at ff.
     - No stage has a fixed gate bias. G1's and G2's output devices mirror their diode loads, and G1's input and G2's tail mirror NB, which IBIAS feeds.
     - ``make size`` prints every G-stage current per corner and VIN and misses one outside 0.5 to 2 times its tt value. The run of the LDO document gives 0.67 to 1.30 times. iq row.
   * - R21
     - high
     - MIM-coupled sink gates kept the charge of start-up, when G2's first stage drops about 0.6 V as its pair switches. The sinks then drew 3 to 5 uA, held PG near 0 V and let VOUT follow VIN, and start-up took 269 to 361 us with ideal 100 Mohm bias.
     - No sink gate is coupled through a capacitor. The sinks are driven from G2's pair by DC current paths (sdd, sdm and the offset sdo into the diode SM), so they fall to zero when VOUT is high and are bounded by a multiple of G2's tail.
     - Start-up runs of ``make size`` at every corner, at no load and into 1.2 kohm (7.1 us or less). The startup row waits for its sign-off bench (``ldo:spec:startup``).
   * - R23
     - medium
     - The probe's G-stage output pfets ran hot, because their 10:1 replicas at L = 0.5 um had about 0.35 V across them against 0.95 V on the outputs, and Iq reached 20.08 uA at ff.
     - Each mirror pair is built from one leaf cell, so both sides share W and L: ldo_pload (L = 1 um) for the G1 and G2 loads and outputs, ldo_nbias (L = 4 um) for every mirror of NB, ldo_pbias for BP, ldo_pdrive for the sink drive and ldo_nsink for skx. The amplifier's class-AB sink ms on SM is the exception, at L = 4 um against the 1 um diode, which R23 allows because both are 1 um or longer.
     - ``make size``: G-stage current check and the quiescent current at ff (19.94 uA at 1.3 V).
   * - R24
     - low
     - At ff and no load PG sat 0.1 V below VIN, where the pull-up's gain was about 124, and the load regulation at ff was 4.7 mV/mA against the 1 mV/mA stretch row.
     - The pull-up is two 2 um units at L = 1 um (4 um), the fewest that keep half their highest gm/ID at ff with 0.1 V across them and 1 uA through them.
     - ``make size`` prints the load regulation at every corner and VIN. At ff it is 2.06 to 3.46 mV/mA, so the stretch row is still missed there (LDO, section "Rows not met").
   * - R25
     - high
     - Start-up took 49.7, 91.0 and 9.5 us at tt, ss and ff with no load, because the 20 nA of IBIAS had to charge about 2,000 um2 of mirror gate. At ss the IBIAS node was 0.25 V at the end of the ramp.
     - The G stages, the sink offset and the floor mirror the local bias node NB (320 nA into a four-unit diode, fed 4:16 from the pfet diode BP). The amplifier stays on IBIAS.
     - Start-up runs of ``make size`` (4.6, 7.1 and 0.7 us at tt, ss and ff with no load), which also print NB at the end of the ramp (0.379 to 0.469 V).
   * - R26
     - medium
     - Over 10 tt_mm samples of the probe, the standing sink at PG ranged from 0.075 to 1.33 uA, because the sink drive subtracts a fixed current, and two samples fell under 0.1 uA.
     - The offset is 53 % of the mirrored branch, and the floor skf adds 160 nA from NB whatever the drive does.
     - ``make size`` prints the range of the standing sink over the 20 mismatch samples of each case with the samples of its least and greatest value, beside the phase margins at 10 and 100 uA, and misses a sample with no standing sink. The least was 0.23 uA (tt, sample 9).
   * - R28
     - high
     - The sink drive's offset was 84 % of the branch current, set by one small pfet diode, so 7 of 20 samples at ss had under 0.1 uA of standing sink and the undershoot reached 120.5 mV at ss.
     - The offset is two NB units (ldo_nbias, L = 4 um, the cell of G2's tail), 53 % of the mirrored branch. ``make size`` takes the most units within 60 %.
     - Mismatch runs of ``make size`` at ss and ff (1.5 V) and tt (1.3 V), 20 samples each, which print the worst undershoot and the least standing sink. At ss the undershoot stays at 83.9 mV or less. At ff every sample misses (``ldo:spec:undershoot``).
   * - R30
     - medium
     - PG on the m3 bottom plates of Cpass1 and Cpass2 (about 1,480 um2), with metal 2 allowed under the MIM array, added about 300 fF at PG, and the margin at ss and light load fell to 41 to 42.5 degrees.
     - PG is the top plate of every cp1 and cp2 unit, because the MIM cell puts its top plate first. Every sizing run carries 150 fF at PG, 50 fF at G2A and G2O and 5 ohm in the pass path.
     - ``tests/ldo.test``: ldo-2.4 and ldo-2.5. The allowance is in every deck of ``make size``. The pm row after extraction waits for the top cell's layout.
   * - R31
     - high
     - Every probe run was at VIN = 1.3 V. At 1.5 V the worst phase margin was 30.9 to 35.6 degrees, because the pass device saturates above about 1.35 V and the crossover moves from 10.8 to 30.7 MHz. The locked corners hold VIN at 1.3 V, so sign-off alone would pass such a design.
     - The pass cells carry 0.62 pF from PG to the drain, and 1.65 pF sits across R1. ``make size`` sizes over VIN = 1.3, 1.4 and 1.5 V.
     - Project rows vout_1v5, pm_1v5 and gain_margin_1v5 of ``signoff/ldo.toml`` (pm_1v5 49.2 degrees at worst, at ss and 1 uA, with one run still giving no value), and the VIN sweep of ``make size`` (worst margin at 1.5 V: 49.7, 46.8 and 65.5 degrees at tt, ss and ff).
   * - R32
     - high
     - At ff and VIN = 1.5 V the undershoot was 105.9 mV, and VOUT at no load reached 1.234 V in mismatch, because the 0.42 um pull-up sat in deep triode carrying the standing sink with 60 mV across it.
     - The pull-up is sized by its rule at ff (4 um), the extra sink is at L = 1 um, and G2's output has a cascode on NC against the inner loop that the wider pull-up exposed.
     - The pull-up rule in ``make size``, and its step runs at 1.5 V. VOUT holds (1.2065 V at ff and no load, 1.2117 V at most under mismatch), but the undershoot at ff and 1.5 V is 345.2 mV and stays open (``ldo:spec:undershoot``).
   * - R34
     - medium
     - Under mismatch at ff, Iq reached 24.41 uA at 1.3 V and 25.41 uA at 1.5 V, because one 4 um2 pfet diode set every G-stage current at once.
     - The pfet diode BP is four ldo_pbias units (32 um2), fed by eight IBIAS units and mirrored to 16, and the divider legs are 1 Mohm.
     - ``make size`` misses a quiescent current above 20 uA at ff and 1.3 V (19.94 uA), and in the mismatch samples at ff and 1.5 V, where 16 of 20 exceed it (22.76 uA at most). The iq row holds 25 uA.
   * - R36
     - high
     - In the probes' mismatch runs, 7 of 60 operating points were false solutions, one with G1's output at -1,213 V while VOUT read 1.205 V, and one of them gave a phase margin of 40.6 degrees that the circuit does not have.
     - Every operating point that a figure comes from is checked (every inner node within VSS - 0.1 V and VIN + 0.1 V, the VIN current within twice its nominal). ``make size`` solves a false point again by source stepping, and a point that is still false voids the run. In sign-off the post steps fail the bench. The op runs of ``make size`` check only their full-load point.
     - ``tests/opcheck.test`` (opcheck-1.2, 2.1 to 2.9 and 5.1 to 5.9) and ``tests/loop.test`` (loop-5.7 and 5.8). The check and retry of ``make size``, which mended the false point of tt sample 9 at 10 uA in the run of the LDO document. A false point captured from an earlier run is kept in ``tests/cases/opcheck/captured_false_point.txt``.

Review of the built LDO
~~~~~~~~~~~~~~~~~~~~~~~

The LDO as built was reviewed once more, against the specification, the plan and the list of its differences from the plan's eighth probe (the O1 capacitor, the cascode-gate node NC, the sink floor from NB, the 4 um pull-up). The review simulated the schematic with kit models at each corner's res and cap and the sizing step's layout allowance, one run at a time, and the figures below come from those runs, which are not in the repository. F1 to F10 are not mended in this release, apart from the no-load check of F9. Each one is held by the pending row or the later work named in the last column.

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 26 20

   * - Finding
     - Severity
     - Failing case
     - Fix proposed
     - Held by
   * - F1
     - high
     - At ff and VIN = 1.5 V a 0 to 1 mA step with a 0.5 us edge, or 1.5 mA with the 1 us edge, drove VOUT from 1.206 V to -1.24 V, and it was back only after about 30 us. A 1.2 kohm load switched on in 0.2 us took VOUT to 0.05 V. PG rests 60 mV under VIN there, and when VOUT falls the sink drive, G1 and G2, which run from VOUT, switch off, so only the 0.16 uA floor pulls about 8 pF of gate node. The sizing step's mismatch run shows the same collapse with the 1 us edge in 10 of 20 samples.
     - a pull-down of PG that does not die with VOUT, such as part of the sink from IBIAS (the plan's R33) or a class-AB sink from the amplifier's first stage, and a lower resting gate at ff
     - ``ldo:spec:undershoot`` (best mismatch undershoot 2733.9 mV); the step bench of the next issue, with faster edges and a larger load as project cases
   * - F2
     - medium
     - The rows hold only near IBIAS = 20 nA. At 10 nA the step at ff collapsed VOUT (2241 mV at 1.3 V, 3026 mV at 1.5 V), and at 15 nA ff and 1.5 V collapsed on the 1 us step. At 40 nA the worst phase margin fell to 43.4 deg at ss and 1.3 V and 37.5 deg at ss and 1.5 V, and Iq reached 35 uA at ff.
     - a tolerance of IBIAS in the targets, sized at its ends, or G-stage currents less tied to IBIAS
     - the on-chip reference of the next release (``vref:*``); IBIAS is a 20 nA bench source in this release
   * - F3
     - high
     - The 206 fF from O1 to VIN slows O1 to about 0.2 V/us, so the pull-up stays on through the load edge. Without it the undershoot at ff and 1.3 V was 95.5 mV instead of 110.2 mV and the release overshoot 49 mV instead of 88 mV, but the phase margin at 1 mA fell to 36.6 deg at ff. With three units ff and 1.5 V collapsed. No bench judges the release overshoot (VOUT reached 1.308 V at ff and 1.5 V).
     - let O1 swing at large signal (an O1 clamp, a faster first stage, or a pole-zero pair at O1), judged on undershoot, overshoot and margin together
     - ``ldo:spec:undershoot``; the step bench of the next issue prints the overshoot
   * - F4
     - medium
     - PG at 1 mA is 0.289 V at ss and 1.3 V (also in the LDO report), under the plan's 0.3 V rule, because ``ldosize::pass_fingers`` looks the width up at 0.1 V across the device while the bench leaves about 0.093 V after the 5 ohm allowance. Nothing judges it yet.
     - look the width up at the bench's own drain-source voltage (19 fingers give about 0.31 V), and judge the gate level in the sizing step
     - the pass-gate headroom project row that comes with the pass-device fault in the next issue
   * - F5
     - medium
     - Supply rejection at 10 MHz and 1 mA is about 0 dB at every corner (-15 dB stretch row), with up to 2.7 dB of peaking between 10 and 30 MHz at 1.5 V. G1 adds almost nothing there. At 10 Hz the DC PSR is -49 to -54 dB at 1.3 V and 1 mA, inside the -34 dB row.
     - more of G1 at PG through a larger Cpass1 and G1 gain, or loop gain at 10 MHz
     - ``ldo:spec:psr_dc`` (psr bench not built); the stretch row is judged with the psr bench
   * - F6
     - medium
     - Start-up with no load at ss and VIN = 1.5 V takes VOUT up to VIN (1.4997 V) and then down to 0.79 V before it settles (a fall-back below 0.8 of the final value), with 10 and 2 us ramps, at 1.4 V as well, and at 1.3 V with IBIAS at 10 nA. The locked start-up row at 1.3 V passes (0.7 to 7.1 us).
     - clamp O1's swing (R33), or hold the pass gate high until the amplifier's bias is up
     - ``ldo:spec:startup``; the start-up bench of the next issue with 2, 10 and 100 us ramps and the fall-back rule at 1.3 to 1.5 V
   * - F7
     - medium
     - The standing sink at PG is 1.9 to 3.1 uA, not the 1 uA that the pull-up rule assumes, because the amplifier's class-AB sink (15 units of 1 um / 4 um on SM) carries 1.1 to 1.4 uA by itself. At ff the pull-up then works in triode with 60 to 96 mV across it, and load regulation is 2.06 mV/mA at ff and 1.3 V (3.46 at 1.5 V) against the 1 mV/mA stretch row.
     - size the sink drive and the class-AB sink for the intended standing sink, or size the pull-up for the sink it really carries, and print the standing sink against its target
     - the load_regulation stretch row (printed, gates nothing); the sizing step prints load regulation per corner
   * - F8
     - medium
     - A load re-applied 1 us after a release undershoots by 99.8 mV at tt, 115.9 mV at ss and 135.6 mV at ff (VIN = 1.3 V), against 57.8, 65.4 and 110.2 mV for the first step. After the release O1 sits low and takes about 3 us to come back. Without the O1 capacitor the second step at tt gave 59.3 mV.
     - let O1 recover quickly (as in F3)
     - ``ldo:spec:undershoot``; the ten-step project row of the next issue
   * - F9
     - low
     - Reasoned from the code. The sizing step checked only the full-load point of its op runs, and it does not check the operating points from which its step and start-up transients begin, although R36 asks for every point a bench uses.
     - check the no-load point, and print and check the initial point of each transient
     - the no-load point is now checked in ``ldosize::judge``; the transient starting points stay unchecked until the step and start-up benches of the next issue
   * - F10
     - low
     - Reasoned from the code and the sizing report. The mismatch run reports a missing standing sink only when the sum at PG is 0 or less, and the sum holds the always-on floor of 0.18 to 0.24 uA, so the miss can never fire. The tt sample 9 of ``make size`` sits at 0.23 uA, about the floor alone, and nothing was reported.
     - judge the drive-controlled part of the sink (the extra sink and the class-AB sink) against a floor of its own
     - not mended in this release; the least standing sink is printed in the LDO report
   * - F11
     - high
     - With the amplifier extracted, the 0 to 1 mA step collapses VOUT below ground at ff and 1.5 V, and misses 100 mV at ff, 85 C, 1.3 V with res and cap high.
     - as F1
     - ``ldo:spec:undershoot``, ``crossings:ldo``

The review also checked and found to hold: start-up into 1.2 kohm with 2, 10 and 100 us ramps at tt, ss and ff (no fall-back); the loop at the corner crossings ss at 85 C and ff at -40 C (worst 49.3 deg) and at VIN = 1.35 and 1.45 V (worst 47.5 deg at ss, 1.45 V, 3 uA); the inner loops that the probe leaves closed (kicks into VOUT and PG with the main loop held decayed without ringing); line steps of 1.3 to 1.5 V with 1 us edges (VOUT within 1.143 to 1.250 V); the pass device's leakage at ff and 85 C with its gate at VIN (6.56 uA at 1.5 V), which the G-stage load takes; and NB and NC at the end of the ramp. It met one false operating point without mismatch (ff, VREF 0.582 V, 100 uA: G1O at -1671 V), which the operating-point check rejects.

Repairs of the project's own checks
-----------------------------------

The project's own checks were run with bad inputs, and nine cases got through them. Each was repaired, and the tests in the last column were added with the repair.

.. list-table::
   :header-rows: 1
   :widths: 4 48 48

   * - Item
     - Failing case
     - Tests
   * - 1
     - ``tests/all.tcl`` found failed cases with a regular expression whose first quantifier was lazy, so only the first failed case of a file was named, and a listed failure followed by an unlisted one passed with exit 0.
     - ``tests/runner.test``: runner-1.1 and runner-1.2 (one listed and one unlisted failure, in both orders), runner-1.3 to 1.6, runner-2.1 to 2.5 (broken files), runner-3.1 to 3.9 (missing or garbled misses file, folder and options) and runner-4.1 to 4.2.
   * - 2
     - With ea_gain at 5000, ``make size`` printed its misses, exited 0 and rewrote the committed sizes and report.
     - ``tests/size.test``: size-1.1 (a miss stops the run and keeps the given files), size-1.2 to 1.6 (pending rows with and without the best figure, 0.99 % and 1.03 % off, a wildcard key), size-1.7 (a met target), size-1.8 to 1.10 (missing and garbled pending list). ``make size`` with ``tests/cases/size/gain5000.tcl`` was also run on the kit and exited 1 with the committed files unchanged.
   * - 3
     - ``size::vgs`` returned an empty VGS for any lookup error, and ``spice::figures`` missed ngspice's failure messages when they did not start a line.
     - ``tests/size.test``: size-6.1 to 6.4 (a point off the table against a damaged or missing table). ``tests/gmid.test``: gmid-4.1 to 4.3, 5.2 to 5.21 and 10.1 to 10.12 (error codes, and missing, cut, garbled and short tables with file and line). ``tests/spice.test``: spice-4.1 and 4.2 (``Fatal error``), 4.6 (``simulation(s) aborted``), 4.7 to 4.9 (``no such vector``), 4.10 and 6.2 (``Error:`` in the middle of a line, captured and live), with 4.3 to 4.20 and 5.1 to 5.9 for further messages and figure lines, each a captured ngspice 45 output in ``tests/cases/spice/``.
   * - 4
     - ``eabench::swing`` took the lowest and highest steps at the limit, so a dip counted as swing and a sweep end as an edge.
     - ``tests/eabench.test``: eabench-1.2 and 1.13 to 1.16 (a limit just under and over a step's slope, a dip on either side, a gain that holds to either end, an operating point below the limit).
   * - 5
     - ``pick::least`` and ``pick::greatest`` took ``nan`` and ``inf`` as numbers.
     - ``tests/pick.test``: pick-3.1 to 3.12 (nan, inf and -inf first and last, for least and greatest, with unequal values in both orders), pick-3.13 to 3.15 (other spellings, the largest double and a value just past it), pick-4.1 to 4.4 (octal, hexadecimal and binary values), pick-2.4 to 2.6 (the same in ``pick::sigma``), and pick-1.5 with a value that is not a number.
   * - 6
     - The offset sigma, the swing, the gain at the pass-gate points and the headroom voltages had no check by a second means.
     - ``tests/eabench.test``: eabench-5.1 to 5.6 at tt (device vds against the node voltages, .ac gain inside and outside each swing edge and at PG of 0.3 V and VIN - 0.1 V, each tt_mm sample's offset against an open-loop sweep of the same draws, and the sigma against a Pelgrom estimate), with eabench-4.1 to 4.12 for their helpers.
   * - 7
     - ``size::first_counts`` had no test in either corner order and took the first corner as typical, ``size::judge`` had no case just past its limits, the tail and sink had no headroom check, and the gain at the 1 mA pass gate was printed but not judged.
     - ``tests/size.test``: size-5.1 to 5.3 (first counts in both orders, by gm and by area just past a whole unit), size-4.1 and 4.2 (the tt-process corner), size-3.1 to 3.7 (currents just past 2 and 0.5 times, tail and sink just under and over 3 kT/q, the full-load gain just under and over ea_gain and of the wrong sign), size-2.1 to 2.3 (worst of each kind of miss in both orders).
   * - 8
     - gmid-6.5 and gmid-3.3 matched with wildcards, eabench-2.1 picked from equal values, and netlist-3.2 accepted any error text.
     - gmid-3.3 and gmid-6.5 compare the lookup with the table row (both fail with ID/W made 1 % wrong), eabench-2.1 uses a distinct value for every conductance, and netlist-3.2 expects the exact error.
   * - 9
     - After a table was deleted, ``make tables`` rebuilt nothing and said it had built the tables. A table cut short was read. With the kit nokit, make named neither the kit nor its path, and Magic left a 0-byte GDS that make took as current. A removed leaf cell went unnoticed.
     - ``tests/make.test`` (in a copy of the project with a stand-in ngspice and Magic): make-1.1 to 1.5 (rebuilding and the closing line), make-1.6, 1.7 and 2.1 (kit nokit), make-2.2 and 2.3 (an empty GDS is deleted), make-2.4 to 2.6 (leaf cells). ``tests/gmid.test``: gmid-5.7 (a sweep that stops at 0.38 V).

No reported figure of the error amplifier changed with these repairs. The report gained the voltage across the tail and the sink and the least full-load gain (``make size`` at tt, ss and ff).

Tables at the drawn widths
--------------------------

The gm/ID tables were first swept at W = 5 um alone, while every leaf device is 0.42 to 2 um wide. At VGS = 0.6 V, L = 1 um and VDS = 0.3 V at tt, a single-finger W = 3 um device differed from the W = 5 um table by about 10 % (nfet) and 11 % (pfet) in ID/W, because of the kit's narrow-width effect (``tests/gmid.test``, gmid-2.3 and gmid-2.4, which stood as listed misses). The first counts of ``make size`` therefore came from devices that are not drawn.

The tables are now swept at each finger width that a leaf cell draws (``gmid::widths`` in ``lib/gmid.tcl``), a lookup takes the width, and ``make size`` looks up each leaf cell at its own width. A width without tables fails with ``GMID GRID`` rather than being read from another width. A new width, such as a finger of the pass device, is one more entry in that list.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Case
     - Tests
   * - A table describes single-finger and two-finger devices of its own width (ID/W and gm/ID within 2 %)
     - ``tests/gmid.test``: gmid-2.1 and 2.2 (two fingers of 1 and 1.75 um), gmid-2.3 and 2.4 (one finger of 1 and 0.42 um, the narrowest drawn widths), each against its own ngspice simulation at tt
   * - A width without tables, one just past a table width, and a width that is not a number
     - gmid-2.5 (the W = 3 um device of the old cases), gmid-11.2 and gmid-11.5
   * - A table whose header names another width
     - gmid-11.1
   * - The narrow and the wide pfet tables differ, so a sweep that dropped the width would fail
     - gmid-11.3 (0.42 against 2 um at VGS = 0.45 V, ratio between 1.1 and 1.4)
   * - Every leaf cell of the amplifier has tables at its width
     - gmid-11.4
   * - ``size::vgs`` looks up a leaf cell at its own width, L and process, at the current density of its count, and fails on a width without tables
     - ``tests/size.test``: size-6.5 and size-6.6
   * - The first-count rule for the pull-up names the corner of the largest shortfall
     - size-5.4 (two sets of VSG, each in both corner orders)
   * - The table rules of ``make`` with the widths
     - ``tests/make.test``: make-1.1 to 1.5 (225 tables in six sweeps)

gmid-2.3 and gmid-2.4 now pass and have left the list of misses. gmid-6.7, which compares a pfet lookup at L = 0.75 um and VDS = 0.45 V with a simulated device, passed at W = 5 um and fails at W = 2 um by 5.6 % in ID/W against its 5 % tolerance, so it is now a listed miss. No drawn device lies between grid lengths. gmid-7.3 stays a listed miss at W = 2 um (4.4 % in gm/gds).

With the drawn widths, ``make size`` at tt, ss and ff (seed 20261224) takes three units on each side of the input pair instead of four, and the figures of the error amplifier changed as below. The first-count rule of the pull-up now reports one unit 7 mV short of 10 kT/q at ff, and the simulated headroom of the mirror and the cascodes still holds (Error amplifier, section Circuit).

.. list-table::
   :header-rows: 1

   * - Figure
     - W = 5 um tables
     - Drawn widths
     - Run
   * - Units on each side of the pair
     - 4
     - 3
     - ``make size``
   * - Least DC gain (ff)
     - 2826
     - 2814
     - ``make size``
   * - Least gain with PG at 0.3 V (ff)
     - 2710
     - 2687
     - ``make size``
   * - Offset sigma, 20 tt_mm samples (mV)
     - 1.93
     - 2.28
     - ``make size``, seed 20261224
   * - Least DC gain on the extracted layout (ff)
     - 2853
     - 2843
     - ``signoff run signoff/ldo.toml``
   * - Least gain at 10 Hz on the extracted layout (ff, dB)
     - 69.1
     - 69.10
     - ``signoff run signoff/ldo.toml``
   * - Layout area (um2)
     - 1,334
     - 1,272
     - ``make layout``
