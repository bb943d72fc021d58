# lahar-sizer

lahar-sizer sizes and lays out low-power supply blocks on SKY130. You give it a targets file, and it builds gm/ID tables from ngspice sweeps, sizes the output-capacitorless LDO of the 100 mV-dropout OCL-LDO paper (10 pF on-chip load, 1.3 V in, 1.2 V out), writes the schematic netlists, places the layout from hand-drawn Magic leaf cells, and hands the result to the sign-off command. When a target moves, you edit `targets/ldo.tcl` and run `make` again.

This release carries the LDO's error amplifier (`ldo_ea`) from targets to a laid-out cell. The pass device, G1, G2, the passives, the LDO top cell, its benches and the CAM come next, and every row of the specification that they meet stands open in `signoff/pending`.

## Set-up

You need these tools on the PATH, with the sky130A kit under `PDK_ROOT` (default `/opt/pdk`):

| Tool | Used for |
|---|---|
| ngspice | gm/ID sweeps and the sizing benches |
| Magic | leaf cells and the placer |
| netgen, KLayout | LVS and DRC, run by `signoff` |
| tclsh 8.6 with tcllib and tcltest | the tool itself and its unit tests |
| `signoff` | the project's sign-off |

Two commands do the work:

    make          # tables, sizes, netlists and layout from targets/ldo.tcl
    make test     # unit tests, then signoff run on every configuration

`make test` ends with the sign-off verdict. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which is the list of open items. A SIGNOFF PASS covers only the locked target of the specification (1.2 V out, 1 mA, 10 pF). A design sized for other targets can pass only the project's own checks until its benches take their conditions from the targets file.

Set `JOBS` to the number of ngspice runs that may go at once (default 2). Every run uses one thread and its own folder under `build/`.

Set `PDK_ROOT` and `PDK` to use another installation of the kit. When the kit's model library or magicrc is not found there, `make` stops before any sweep or Magic run and names the kit and the missing path. A target whose rule fails is deleted, so that a failed step never leaves a file that `make` takes as current.

## Steps

| Step | Command | Reads | Writes |
|---|---|---|---|
| Tables | `make tables` | kit models | `build/tables/DEVICE/CORNER_L<L>_vds<VDS>.tbl` |
| Size | `make size` | `targets/ldo.tcl`, tables, `signoff/ldo.limits.toml`, `signoff/pending` | `design/ldo/sizes.tcl`, `design/ldo/ea_report.txt`, or `build/size/missed/` on a miss |
| Netlist | `make netlist` | sizes, targets | `design/ldo/ldo_ea.spice` |
| Layout | `make layout` | sizes, the leaf cells of `ea::units` in `cells/` | `build/gds/ldo_ea.gds` |
| Sign-off | `make signoff` | all of the above | `build/signoff/` |

The tables sweep nfet_01v8_lvt and pfet_01v8_lvt at L = 0.35, 0.5, 1, 2 and 4 um and |VDS| = 0.1, 0.3 and 0.6 V, over |VGS| from 0 to 1.3 V in 10 mV steps, at tt (27 C), ss (-40 C) and ff (85 C). Each table holds VGS, ID/W, gm/ID, gm/gds, fT and Cgg/W. `lib/gmid.tcl` interpolates in them by gm/ID, ID/W or VGS, and between the L and VDS grid points.

Every table header carries a line `# sweep START STOP STEP ROWS`, and the reader holds the rows to it, so a table that is cut short, has a row missing or ends in the middle of a line fails with the file and line. A missing table fails the same way. You delete a damaged table and run `make tables`, which reruns only the sweeps whose tables are missing or older than `scripts/tables.tcl`. A lookup raises one of these error codes:

| Error code | Cause |
|---|---|
| `GMID RANGE` | the value lies outside the span of an intact table |
| `GMID GRID` | L or VDS lies outside the grid |
| `GMID TABLE` | a table is missing, empty, cut short or garbled (the message names the file, and the line where the fault lies) |
| `GMID ARGUMENT` | an unknown device, corner, column or option, or a value that is not a number |

`make size` picks the first counts of every leaf cell from the tables and then simulates the schematic at each corner of the locked limits. Each iteration writes its netlist into a folder of its own (`build/size/iterationN/`), so it simulates exactly the sizes it has just chosen. The loop is bounded by a count. `sizes.tcl` records the targets it was sized for, and `make netlist` fails when `targets/ldo.tcl` differs from them. A missing or garbled targets file fails with the file and line. A gm/ID table that is missing, cut short or garbled fails with the table's file and line, while a current density off the table only rules out that choice.

At every corner `make size` holds the DC gain at the servo point and the gain with PG at 0.3 V (the 1 mA load) to `ea_gain`, each stage current to 0.5 to 2 times its target, and the drain-source voltage of the mirror, its cascodes, the tail and the sink to 3 kT/q or more. The gain with PG at VIN - 0.1 V (no load) is printed and not judged, because its rows come with the LDO. Each miss is printed. When a miss is left, `make size` exits with status 1, leaves `design/ldo/sizes.tcl` and `design/ldo/ea_report.txt` as they were, and writes that run's sizes and report to `build/size/missed/`, so `make` and CI stop there.

An unmet figure may stand only in `signoff/pending`. A miss is printed as pending, and the files are written, when a row of the pending list matches its key and its reason gives the run's worst figure of that kind, to within 1 %:

| Miss | Pending key | Best figure in the reason (example) |
|---|---|---|
| DC gain at the servo point | `ldo:spec:ea_gain` | `best gain 2826` |
| headroom of a device | `ldo:spec:ea_gain` | `best headroom 80 mV` |
| gain with PG at 0.3 V | `ldo:spec:psr_dc` | `best full-load gain 2710` |
| stage current | `ldo:spec:iq` | `best current ratio 2.10` |

## Targets

`targets/ldo.tcl` holds one `target NAME VALUE UNIT` line for each of these:

| Name | Default | Meaning |
|---|---|---|
| vin | 1.3 V | input supply |
| vout | 1.2 V | output voltage |
| vref | 0.6 V | reference |
| ibias | 20 nA | bias current into the IBIAS pin |
| iload_max | 1 mA | maximum load |
| cl | 10 pF | on-chip load capacitor |
| iq_max | 25 uA | quiescent budget at no load |
| ea_i1, ea_i2 | 50 nA, 150 nA | first- and second-stage currents of the amplifier |
| ea_cgate | 1.5 pF | pass-gate load of the amplifier bench |
| ea_gain | 1000 | least DC gain of the amplifier at every corner |
| ea_pair_wl, ea_mirror_wl | 12 um2, 25 um2 | least gate area of the input pair and the mirror, for offset |

## Error amplifier

`ldo_ea` is a two-stage amplifier that runs from VIN. The first stage is an nfet_01v8_lvt pair at L = 4 um with a cascoded pfet_01v8_lvt mirror load, VREF on the diode side and the divider tap (VFB) on the output side. The second stage is a pfet_01v8_lvt common source at L = 1 um, without a cascode, that drives the pass gate (PG). Its nfet_01v8_lvt sink mirrors the IBIAS tree when its gate (the port SINKG) sits at the IBIAS node. G2 will bias SINKG and couple in the class-AB drive, and until then the benches tie SINKG to IBIAS.

| Port | Direction | Notes |
|---|---|---|
| VIN | supply | 1.3 V |
| VSS | ground | |
| IBIAS | input | 20 nA into the pin |
| VREF | input | 0.6 V |
| VFB | input | divider tap (V+) |
| PG | output | pass gate |
| SINKG | input | sink gate, biased and driven by G2 |

`make size` prints the amplifier's DC gain, the gain at 10 Hz, the unity-gain frequency with 1.5 pF on PG, the pass-gate range over which the gain stays at 1,000 or more, the stage currents and the input offset sigma from 20 tt_mm samples. It writes them to `design/ldo/ea_report.txt`.

## Tests

`make test` runs the unit tests under `tests/` with `tclsh tests/all.tcl`, which ends with a line `N passed, N failed`. A failing case that stays in as a known miss is listed in `tests/misses` with its reason, and does not fail the run. Inputs that the project wrote for the tests are under `tests/cases/`. The ngspice outputs in `tests/cases/spice/` are real ngspice 45 runs of the small decks beside them, and you regenerate them with `sh tests/cases/spice/capture.sh` after an ngspice update. They check that a sizing run fails on an ngspice failure message, also when the message lands in the middle of a line, and on a figure line whose value is not exactly one finite number. Each kind of figure that `make size` reports is checked once at tt by other means in `tests/eabench.test`, as the table below shows. `tests/gmid.test` checks the tables against a separate simulation of one device. `tests/make.test` runs the table and layout rules in a copy of the project with a stand-in ngspice and Magic.

| Figure | Checked against | Agreement |
|---|---|---|
| DC gain | hand calculation from gm and gds | 30 % |
| Stage currents | VIN current | 3 % |
| Systematic offset (servo) | open-loop sweep | 20 uV |
| Gain at 10 Hz | DC slope | 10 % |
| Unity-gain frequency | transient sine | output within 0.7 to 1.4 of input |
| Offset sigma of the tt_mm samples | open-loop sweep of each sample | 20 uV for every sample |
| Offset sigma of the tt_mm samples | Pelgrom estimate from the kit's VT mismatch constants, the gate areas and gm of the pair, mirror and pull-up | factor of 1.5 |
| Swing edges | .ac gain with PG held 15 mV inside and outside each edge | edge within 10 mV, gain at 1,000 or more inside and below it outside |
| Gain at PG = 0.3 V and VIN - 0.1 V | .ac gain and phase with PG held there | 5 %, same sense |
| VSD of the mirror and cascodes (m5 to m8) | each device's own vds | 0.1 mV |
| VDS of the tail (mt) and the sink (ms) | each device's own vds | 0.1 mV |

## Documents

| Document | Contents |
|---|---|
| `doc/error_amplifier.rst` | the error amplifier's circuit, ports and figures |
| `doc/design_review.rst` | the findings of the design review and what covers each |
| `doc/layout.rst` | the leaf cells and the placer |
