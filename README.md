# lahar-sizer

lahar-sizer sizes and lays out low-power supply blocks on SKY130. You give it a targets file, and it builds gm/ID tables from ngspice sweeps, sizes the output-capacitorless LDO of the 100 mV-dropout OCL-LDO paper (10 pF on-chip load, 1.3 V in, 1.2 V out), writes the schematic netlists, places the layout from Magic leaf cells, and hands the result to the sign-off command `signoff`. When a target moves, you edit `targets/ldo.tcl` and run `make` again.

This release carries the whole LDO on the schematic. The error amplifier (`ldo_ea`) is a laid-out cell, and around it the pass device, G1, G2, the sink paths, the bias tree and the passives are sized by the tool, written as the schematic `ldo`, and judged by the op and loop benches of the sign-off. The layout of the LDO top cell, the step, start-up and psr benches, and the 8x8 match-line CAM that the LDO supplies come next. Every row of the specification that they meet, and every row that the schematic still misses, stands open in `signoff/pending`.

## Set-up

### Repository and shared folder

Clone the repository with git. Then place a copy of the project's shared folder beside the clone, under the name `shared`. The shared folder holds the locked specification in `lock/signoff/`, and the sign-off compares the copies in the repository's `signoff/` folder with it. The repository's pending list may only narrow the locked one. The two folders must sit side by side, as here:

    projects/
        lahar-sizer/            the clone, where you run make
            Makefile
            signoff/
            targets/
        shared/
            lock/
                signoff/
                    cam.limits.toml
                    ldo.limits.toml
                    pending

You may name the parent folder and the clone as you like, but the shared folder must be `../shared` as seen from the clone. Without it, the sign-off's lock check has nothing to compare and reads N/A, while the verdict can still read `SIGNOFF OPEN`. An OPEN verdict alone therefore does not show that the locked files were compared, so check that the `lock` check passes (it is listed in `build/signoff/ldo/report.json`).

### Tools

Every tool below must be on the PATH. This release was run with the versions in the table, on Debian 13.

| Tool | Version run | Used for |
|---|---|---|
| ngspice | 45 | gm/ID sweeps, the sizing benches, some unit tests, and the benches of `signoff` |
| Magic | 8.3.629 | leaf cells, the placer, and the DRC and extraction of `signoff` |
| netgen | 1.5.321 | LVS, run by `signoff` |
| KLayout | 0.30.8 | DRC, run by `signoff` |
| tclsh 8.6 with tcltest 2.5 | Tcl 8.6.16, tcltest 2.5.9 | the tool itself and its unit tests |
| GNU make | 4.4.1 | the steps |
| bash | 5.2.37 | the shell of the make rules |
| gawk | 5.2.1 | `awk` in the make rules and the unit tests |
| git | 2.47.3 | the clone |
| `signoff` | 1.6c | the sign-off (DRC, LVS, extraction and the benches on the extracted netlist) |

tcltest comes with Tcl itself, and no other Tcl package is needed. On Debian, `apt-get install tcl make gawk git` installs Tcl with tcltest, GNU make, gawk and git. Install ngspice, Magic, netgen, KLayout and `signoff` at the versions above.

### Kit

The steps look for the sky130A kit under `PDK_ROOT` (default `/opt/pdk`) by the name in `PDK` (default `sky130A`). They read the model library `$PDK_ROOT/$PDK/libs.tech/combined/sky130.lib.spice` and the Magic start-up file `$PDK_ROOT/$PDK/libs.tech/magic/$PDK.magicrc`. This release was run with sky130A from open_pdks 1.0.493, with sky130_fd_pr at commit afc63d29f811b65b9888b2133fd3348eefc92046, as the kit's `.config/nodeinfo.json` records. To use another installation, set `PDK_ROOT` and `PDK` in the environment or on the make command line. When the model library or the magicrc is not found, `make` stops before any sweep or Magic run and names the kit and the missing path.

### Running

Two commands do the work, from the root of the clone:

    make          # tables, sizes, netlists and layout from targets/ldo.tcl
    make test     # tables, unit tests, then the sign-off of signoff/ldo.toml

`make test` builds any missing tables, runs the unit tests, and then runs `make signoff`. That target writes the netlists again, remakes the layout when it is out of date, sizes the amplifier and the LDO a second time into `build/size/`, and runs `signoff run signoff/ldo.toml`. The second sizing repeats every run of `make size`, including the mismatch samples, so it takes as long as `make size` itself. The `make size` run behind the figures of the LDO document took 13 min 34 s on a 2-core machine, of which the 60 mismatch samples took about 9 minutes.

`make test` ends with the sign-off verdict. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which is the list of open items. The rows that need the LDO's layout and its step, start-up and psr benches stand open there, together with the rows that the schematic still misses (the document LDO, section "Rows not met"). A few sign-off runs of the schematic give no value, because the solver stops on a res_xhigh_po range error or lands on a false operating point that the post step voids, and those items stand in `signoff/pending` as `ROW/schematic` rows (the document LDO, section "Sign-off"). A SIGNOFF PASS covers only the locked target of the specification (1.2 V out, 1 mA, 10 pF). A design sized for other targets can pass only the project's own checks until its benches take their conditions from the targets file.

Set `JOBS` to the number of ngspice runs that may go at once (default 2). Every run uses one thread and its own folder under `build/`. A target whose rule fails is deleted, so that a failed step never leaves a file that `make` takes as current.

## Steps

| Step | Command | Reads | Writes |
|---|---|---|---|
| Tables | `make tables` | kit models, `gmid::widths` in `lib/gmid.tcl` | one table per device, corner, width, L and VDS, such as `build/tables/pfet_01v8_lvt/ff_W0.42_L1_vds0.3.tbl` |
| Size | `make size` | `targets/ldo.tcl`, the tables, the corners and limits of `signoff/ldo.limits.toml`, `signoff/pending` | `design/ldo/sizes.tcl`, `design/ldo/ea_report.txt` and `design/ldo/ldo_report.txt`, or `build/size/missed/` on a miss, and the run folders `build/size/iteration1/` and so on (amplifier), `build/size/ldo1/` and so on (LDO rounds) and `build/size/mismatch/` |
| Netlist | `make netlist` | `design/ldo/sizes.tcl`, `targets/ldo.tcl` | `design/ldo/ldo_ea.spice` and `design/ldo/ldo.spice`, and the sign-off benches `design/ldo/bench_ea.sp`, `design/ldo/bench_op.sp` and `design/ldo/bench_loop.sp` |
| Layout | `make layout` | `design/ldo/sizes.tcl`, the leaf cells of `ea::units` in `cells/` | `build/gds/ldo_ea.gds`, and `build/mag/ldo_ea.mag` for viewing in Magic |
| Sign-off | `make signoff` | `signoff/ldo.toml`, `signoff/ldo.limits.toml`, `signoff/pending`, the netlists and benches of `make netlist`, `design/ldo/ldo_report.txt`, `build/gds/ldo_ea.gds`, the second sizing run in `build/size/`, and `../shared/lock/` | `build/signoff/ldo/` |

Sign-off reads the GDS, not `build/mag/ldo_ea.mag`. The LDO top cell has no layout yet, so sign-off judges `ldo` on its schematic `design/ldo/ldo.spice`. It checks that the committed `design/ldo/sizes.tcl`, `design/ldo/ldo_ea.spice`, `design/ldo/ldo.spice`, `design/ldo/bench_ea.sp`, `design/ldo/bench_op.sp`, `design/ldo/bench_loop.sp` and `design/ldo/ldo_report.txt` equal the files of the second sizing run in `build/size/`, so a committed view that has fallen behind the tools fails.

The tables sweep single-finger nfet_01v8_lvt and pfet_01v8_lvt devices at each finger width that a leaf cell draws, at L = 0.35, 0.5, 1, 2 and 4 um and |VDS| = 0.1, 0.3 and 0.6 V, over |VGS| from 0 to 1.3 V in 10 mV steps, at tt (27 C), ss (-40 C) and ff (85 C). The widths are listed in `gmid::widths` in `lib/gmid.tcl`:

| Device | Width (um) | Leaf cells |
|---|---|---|
| nfet_01v8_lvt | 1 | ea_nbias, ldo_nsink |
| nfet_01v8_lvt | 2 | ea_nin, ldo_nbias, ldo_nin |
| pfet_01v8_lvt | 0.42 | ea_plong |
| pfet_01v8_lvt | 1.75 | ea_pmir |
| pfet_01v8_lvt | 2 | ea_pcas, ea_pup, ldo_pdrive, ldo_pbias |
| pfet_01v8_lvt | 4 | ldo_pload |
| pfet_01v8_lvt | 7.5 | ldo_pass |
| pfet_01v8_lvt | 8 | ldo_pcas |

Each table holds VGS, ID/W, gm/ID, gm/gds, fT and Cgg/W. `lib/gmid.tcl` interpolates in them by gm/ID, ID/W or VGS, and between the L and VDS grid points, and `make size` looks up each leaf cell in the tables of its own width. Widths are not interpolated, because the kit's narrow-width effect moves ID/W with the width. At tt, VGS = 0.45 V, L = 1 um and VDS = 0.3 V, the 0.42 um pfet table gives 21 % more ID/W than the 2 um one (tables of `make tables`). A lookup at a width without tables fails with `GMID GRID`. When you add a leaf cell with a new finger width, add the width to `gmid::widths` and run `make tables`, which sweeps it with no other change.

Every table header carries a line `# sweep START STOP STEP ROWS`, and the reader holds the rows to it, so a table that is cut short, has a row missing or ends in the middle of a line fails with the file and line. A missing table fails the same way. You delete a damaged table and run `make tables`, which reruns only the sweeps whose tables are missing or older than `scripts/tables.tcl`. A lookup raises one of these error codes:

| Error code | Cause |
|---|---|
| `GMID RANGE` | the value lies outside the span of an intact table |
| `GMID GRID` | L or VDS lies outside the grid, or the width has no tables |
| `GMID TABLE` | a table is missing, empty, cut short or garbled (the message names the file, and the line where the fault lies) |
| `GMID ARGUMENT` | an unknown device, corner, column or option, or a value that is not a number |

`make size` sizes the amplifier first and then the LDO around it. For the amplifier, it picks the first counts of every leaf cell from the tables and then simulates the schematic at each corner of `signoff/ldo.limits.toml` (tt, ss and ff). Each iteration writes its netlist into a folder of its own (`build/size/iteration1/`, `build/size/iteration2/` and so on), so it simulates exactly the sizes it has just chosen. The loop stops after four iterations at most. `sizes.tcl` records the targets it was sized for, and `make netlist` fails when `targets/ldo.tcl` differs from them. A missing or garbled targets file fails with the file and line. A gm/ID table that is missing, cut short or garbled fails with the table's file and line, while a current density off the table only rules out that choice.

The LDO then takes its first counts from the targets and the tables and is simulated in rounds, at most three, each in a folder of its own (`build/size/ldo1/` and so on). A round runs the op, loop and step decks at tt, ss and ff and at VIN = 1.3, 1.4 and 1.5 V, the loop with VOUT held at 0.9 and 1.05 V, and start-up. Between rounds only Cpass2 moves. At the final sizes, 20 mismatch samples run in each of three cases (ss and ff at 1.5 V, tt at 1.3 V) in `build/size/mismatch/`, from seed 20261224. Every operating point is checked before a figure is taken from it, and a false point that source stepping does not mend voids the run. The document LDO, sections "Sizing" and "Operating-point check", gives the decks, the limits and the check.

At every corner `make size` holds the DC gain at the servo point and the gain with PG at 0.3 V (the 1 mA load) to `ea_gain`, each stage current to 0.5 to 2 times its target, and the drain-source voltage of the mirror, its cascodes, the tail and the sink to 3 kT/q or more. The gain with PG at VIN - 0.1 V (no load) is printed and not judged, because the LDO's own no-load figures judge that point. The LDO's limits are those of the pm, gain_margin, vout, undershoot and startup rows, 0.5 to 2 times the tt value for every G-stage current, and `iq_ff_max` for the quiescent current at ff. Each miss is printed. When a miss is left, `make size` exits with status 1, leaves `design/ldo/sizes.tcl`, `design/ldo/ea_report.txt` and `design/ldo/ldo_report.txt` as they were, and writes that run's sizes and reports to `build/size/missed/`, so `make` and CI stop there. An amplifier miss that is left stops the run before the LDO is sized.

An unmet figure may stand only in `signoff/pending`. A miss is printed as pending, and the files are written, when a row of the pending list matches its key and its reason gives the run's worst figure of that kind as `best`, the label and the figure, to within 1 %. The worst figure is the least gain, headroom, margin or standing sink, the greatest undershoot, time or current, the VOUT farthest from the target, and the current ratio farthest from 1. One row can give several phrases. The figures in the last column are examples of the form only.

| Miss | Pending key | Phrase in the reason (example) |
|---|---|---|
| DC gain of the amplifier at the servo point | `ldo:spec:ea_gain` | `best gain 950` |
| gain of the amplifier with PG at 0.3 V | `ldo:spec:psr_dc` | `best full-load gain 940` |
| headroom of an amplifier device | `ldo:spec:ea_gain` | `best headroom 70 mV` |
| stage current of the amplifier or of a G stage, as a ratio | `ldo:spec:iq` | `best current ratio 2.10` |
| phase margin | `ldo:spec:pm` | `best pm 44.2 deg` |
| phase margin with VOUT held at 0.9 or 1.05 V | `ldo:spec:pm` | `best low-output pm 30.5 deg` |
| gain margin | `ldo:spec:gain_margin` | `best gain margin 9.2 dB` |
| VOUT at no load or 1 mA | `ldo:spec:vout` | `best vout 1.2315 V` |
| undershoot of the load step | `ldo:spec:undershoot` | `best undershoot 104.8 mV` |
| start-up time | `ldo:spec:startup` | `best start-up 52.3 us` |
| quiescent current at ff | `ldo:spec:iq_ff` | `best ff quiescent current 20.4 uA` |
| VOUT of a mismatch sample | `ldo:spec:vout_mismatch` | `best mismatch vout 1.1682 V` |
| quiescent current of a mismatch sample at ff | `ldo:spec:iq_ff` | `best mismatch quiescent current 21.5 uA` |
| phase margin of a mismatch sample | `ldo:spec:pm` | `best mismatch pm 43.9 deg` |
| undershoot of a mismatch sample | `ldo:spec:undershoot` | `best mismatch undershoot 112.0 mV` |
| standing sink of a mismatch sample | `ldo:spec:undershoot` | `best mismatch standing sink -0.01 uA` |

## Targets

`targets/ldo.tcl` holds one line for each target below, such as `target ibias 20e-9 A`, which gives the name, the value and the unit. The value is a plain number in the listed unit (`20e-9` with the unit `A`, never `20 nA`), and the unit must be written exactly as listed. Every value must lie inside the open range of the last column, and vref must lie below vout and vout below vin. A line that breaks one of these rules fails with the file and line, and a missing target or a wrong order of vref, vout and vin fails with the file.

| Name | Default | Unit | Meaning | Range |
|---|---|---|---|---|
| vin | 1.3 | V | input supply | 0.5 to 5 |
| vout | 1.2 | V | output voltage | 0.3 to 5 |
| vref | 0.6 | V | reference | 0.1 to 2 |
| ibias | 20e-9 | A | bias current into the IBIAS pin | 1e-10 to 1e-5 |
| iload_max | 1e-3 | A | maximum load | 1e-6 to 0.1 |
| cl | 10e-12 | F | on-chip load capacitor | 1e-13 to 1e-9 |
| iq_max | 25e-6 | A | quiescent budget at no load | 1e-7 to 1e-3 |
| ea_i1 | 50e-9 | A | first-stage (tail) current of the amplifier | 1e-9 to 1e-5 |
| ea_i2 | 150e-9 | A | second-stage current of the amplifier | 1e-9 to 1e-5 |
| ea_cgate | 1.5e-12 | F | pass-gate load of the amplifier bench | 1e-14 to 1e-10 |
| ea_gain | 1000 | V/V | least gain of the amplifier at every corner, at the servo point and with PG at 0.3 V, and the limit of its swing | 10 to 1e6 |
| ea_pair_wl | 12 | um2 | least gate area of each side of the input pair, for offset | 0.1 to 1000 |
| ea_mirror_wl | 25 | um2 | least gate area of each side of the mirror, for offset | 0.1 to 1000 |
| vin_max | 1.5 | V | top of the supply range, over which the loop is sized and where the ss and ff mismatch samples run | 0.5 to 5 |
| iq_ff_max | 20e-6 | A | limit of the quiescent current at ff, 85 C and resistors low, which keeps margin under the iq row | 1e-7 to 1e-3 |
| divider_i | 0.6e-6 | A | current of the feedback divider | 1e-8 to 1e-4 |
| bias_local | 320e-9 | A | current of the local bias node NB | 1e-9 to 1e-5 |
| g1_i | 0.8e-6 | A | current of G1's input and output branches | 1e-9 to 1e-4 |
| g2_tail | 1.2e-6 | A | tail current of G2's pair | 1e-9 to 1e-4 |
| g2_out | 7.5e-6 | A | current of G2's output branch | 1e-9 to 1e-3 |
| sink_floor | 0.16e-6 | A | fixed sink at PG from NB | 1e-9 to 1e-5 |
| sink_standing | 1e-6 | A | standing sink that the amplifier's pull-up carries at ff and no load, for the pull-up rule and the load of the amplifier's own benches | 1e-9 to 1e-4 |
| g1_level | 0.2 | V | DC level of G1's output, which sets RG1b | 0.05 to 1 |
| g2_level | 0.45 | V | DC level of G2's output, which sets RG2b | 0.05 to 1 |
| pg_min | 0.3 | V | pass gate at full load at ss, which sets the pass fingers | 0.05 to 1 |
| cpass1 | 1e-12 | F | Cpass1, G1's output to PG | 1e-14 to 1e-10 |
| cpass2 | 5e-12 | F | Cpass2, G2's output to PG, before the sizing rounds move it | 1e-14 to 1e-10 |
| cg2a | 0.6e-12 | F | capacitor at G2's first-stage node G2A, which sets the pole of the sink path | 1e-14 to 1e-10 |
| chf | 1e-12 | F | Chf, VIN to G1's input | 1e-14 to 1e-10 |
| cbypass | 1.6e-12 | F | capacitor across R1 | 1e-14 to 1e-10 |
| co1 | 0.2e-12 | F | capacitor from O1 to VIN | 1e-14 to 1e-10 |

`make size` rounds each capacitor to whole MIM units of 206 fF, and each current that mirrors NB to whole units of 80 nA (a quarter of the NB current), so the sized values differ a little from the targets. The document LDO, section "Groups", gives the counts.

## Error amplifier

`ldo_ea` is a two-stage amplifier that runs from VIN. The first stage is an nfet_01v8_lvt pair at L = 4 um with a cascoded pfet_01v8_lvt mirror load, VREF on the diode side and the divider tap (VFB) on the output side. Its output O1 drives the second stage, a pfet_01v8_lvt pull-up of two 2 um units at L = 1 um, without a cascode, that drives the pass gate (PG). The second stage's nfet_01v8_lvt sink has its gate on the port SINKG. In the LDO, SINKG sits on SM, the diode of the sink drive, so this class-AB sink follows G2's pair together with the LDO's extra sink. The amplifier's own benches tie SINKG to IBIAS and draw the rest of the LDO's standing sink from PG (sink_standing less ea_i2), so that the pull-up works at its LDO current.

| Port | Direction | Notes |
|---|---|---|
| VIN | supply | 1.3 V |
| VSS | ground | |
| IBIAS | input | 20 nA into the pin |
| VREF | input | 0.6 V |
| VFB | input | divider tap (V+) |
| PG | output | pass gate |
| SINKG | input | sink gate, on SM in the LDO |
| O1 | output | first-stage output and the pull-up's gate, for the capacitor to VIN |

O1 is a port so that the LDO can place one MIM unit (206 fF) from O1 to VIN. Without it, the amplifier's double integrator still dominated PG around 0.3 to 1 MHz, and the phase margin at 1 mA and VIN = 1.3 V fell to 21 to 36 degrees at tt and ff. The amplifier's own benches put the co1 target (0.2 pF) from O1 to VIN as an ideal capacitor. The document LDO, section "The O1 capacitor", gives the reason in full.

`make size` prints the amplifier's DC gain, the gain at 10 Hz, the unity-gain frequency with `ea_cgate` on PG, the pass-gate range over which the gain stays at `ea_gain` or more, the stage currents, and the input offset sigma of 20 tt_mm samples drawn from seed 20261224. It writes them to `design/ldo/ea_report.txt`. The document "Error amplifier" gives these figures in its section "Figures", beside those of the sign-off.

## LDO

`ldo` is the whole LDO around the amplifier: the pass device, G1, G2, the sink drive, the bias tree, the divider and the capacitors, all built from leaf cells of kit devices. Its ports are VIN, VOUT, VPASS, VREF, IBIAS and VSS, and VPASS must be tied to VOUT everywhere except in the loop bench. For every corner and VIN, `make size` prints the worst phase margin and its load, the least gain margin, VOUT at no load and 1 mA, the quiescent current, the load regulation, the undershoot and overshoot of the load step, the sink current 50 ns after a 50 mV droop and the pass gate at 1 mA. It also prints the G-stage currents, the loop with VOUT held low, start-up, and the spread of the mismatch samples, and writes all of them to `design/ldo/ldo_report.txt`. The document LDO gives the circuit, the benches and these figures.

## Sign-off

`make signoff` runs `signoff run signoff/ldo.toml`, which compares the committed views with the second sizing run and simulates three benches at the tt, ss and ff corners of `signoff/ldo.limits.toml`. The amplifier is judged on its extracted layout, and the LDO on its schematic.

| Bench | Deck | Cell | Post step | Rows |
|---|---|---|---|---|
| ea | `design/ldo/bench_ea.sp` | `ldo_ea`, extracted | none | ea_gain, ea_gain_10hz |
| op | `design/ldo/bench_op.sp` | `ldo`, schematic | `scripts/op_post.tcl` | vout, vout_mismatch, iq, iq_ff, load_regulation, vout_1v5 |
| loop | `design/ldo/bench_loop.sp` | `ldo`, schematic | `scripts/loop_post.tcl` | pm, gain_margin, pm_1v5, gain_margin_1v5 |

The op bench ramps VIN in 1 % DC steps at no load and at 1 mA. The loop bench places Middlebrook's two injections between VPASS and VOUT and writes the loop gain to `loop.txt`. Each post step checks the bench's operating points first and fails the bench on a false point. `scripts/loop_post.tcl` then prints pm_deg, gm_db and ugf_mhz and every crossing of unity gain and of -180 degrees. The rows iq_ff, vout_1v5, pm_1v5 and gain_margin_1v5 are the project's own. iq_ff holds the quiescent current at ff to the 20 uA of the sizing step's check, and the other three hold VIN = 1.5 V, because the locked corners hold VIN at 1.3 V and the loop changes most above it.

## Tests

`make unit` runs the unit tests under `tests/` with `tclsh tests/all.tcl`, and `make test` runs them after the tables and before the sign-off. The runner ends with a line that gives the number of passed and failed cases. A failing case that stays in as a known miss is listed in `tests/misses` with its reason, and does not fail the run. Inputs that the project wrote for the tests are under `tests/cases/`. The ngspice outputs in `tests/cases/spice/` are real ngspice 45 runs of the small decks beside them. After an ngspice update, you regenerate them with `sh tests/cases/spice/capture.sh`. They check that a sizing run fails on an ngspice failure message, also when the message lands in the middle of a line, and on a figure line whose value is not exactly one finite number. Each kind of figure that `make size` reports, and that sign-off does not simulate again, is checked once at tt by other means, the amplifier's in `tests/eabench.test` and the LDO's in `tests/ldocross.test` (VIN = 1.3 V), as the table below shows. The loop margins are checked in `tests/loop.test`. `tests/gmid.test` checks the tables against a separate simulation of one device. `tests/make.test` runs the table and layout rules in a copy of the project with a stand-in ngspice and Magic.
`tests/opcheck.test` holds the operating-point check to points just inside and just past each limit and to a modelled false point. `tests/faults.test` applies the g2_missized patch to a copy of the schematic and runs the loop at the three corners.

| Figure | Checked against | Agreement |
|---|---|---|
| Amplifier: DC gain | hand calculation from gm and gds | 30 % |
| Amplifier: stage currents | VIN current | 3 % |
| Amplifier: systematic offset (servo) | open-loop sweep | 20 uV |
| Amplifier: gain at 10 Hz | DC slope | 10 % |
| Amplifier: unity-gain frequency | transient sine | output within 0.7 to 1.4 of input |
| Amplifier: offset sigma of the tt_mm samples | open-loop sweep of each sample | 20 uV for every sample |
| Amplifier: offset sigma of the tt_mm samples | Pelgrom estimate from the kit's VT mismatch constants, the gate areas and gm of the pair, mirror and pull-up | factor of 1.5 |
| Amplifier: swing edges | .ac gain with PG held 15 mV inside and outside each edge | edge within 10 mV, gain at `ea_gain` or more inside and below it outside |
| Amplifier: gain at PG = 0.3 V and VIN - 0.1 V | .ac gain and phase with PG held there | 5 %, same sense |
| Amplifier: VSD of the mirror and cascodes (m5 to m8) | each device's own vds | 0.1 mV |
| Amplifier: VDS of the tail (mt) and the sink (ms) | each device's own vds | 0.1 mV |
| LDO: pm_deg of the loop probe | ngspice probe of a two-pole circuit whose margin is worked by hand, 51.87 deg at 12.506 MHz (`tests/loop.test`, loop-6.1) | 1 deg, and 0.25 MHz in the unity-gain frequency |
| LDO: pm_deg and gm_db of the crossing reader | generated two- and three-pole loops with hand margins of 45.49 and 44.49 deg and 10.30 and 9.70 dB (loop-2.1 to 2.4) | 0.3 deg, 0.2 dB |
| LDO: undershoot and overshoot of the load step | ngspice `meas tran` in a second deck (`tests/ldocross.test`, ldocross-2.1) | 0.5 mV |
| LDO: sink current 50 ns after a 50 mV droop | ngspice `meas tran` of the droop time and of the sink current 50 ns later (ldocross-2.2) | 5 % |
| LDO: start-up time | ngspice `meas tran` of the last crossing of each band edge after the ramp (ldocross-3.1) | one output time step |
| LDO: G2 output current | V(G2O) over the RG2b string, by hand (ldocross-4.1) | 5 % |
| LDO: local bias current | the IBIAS ladder by hand, 320 nA (ldocross-4.2) | 20 % |
| LDO: standing sink at PG under mismatch | current of the amplifier's pull-up, which carries it at DC (ldocross-5.1) | 1 % |

## Documents

| Title | File | Contents |
|---|---|---|
| Error amplifier | `doc/error_amplifier.rst` | the error amplifier's circuit, ports and figures |
| Design review | `doc/design_review.rst` | the findings of the design reviews, with the status of each, and the repairs of the project's own checks |
| Error amplifier layout | `doc/layout.rst` | the leaf cells, the placer and the routing |
| LDO | `doc/ldo.rst` | the whole LDO: circuit, ports, benches, the operating-point check, the sizing step and its figures, and the rows not met |
| Loop study | `doc/loop_study.rst` | the three paths that drive the pass gate, where each takes over, and the attempts that led to the present design |
