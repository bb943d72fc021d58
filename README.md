# lahar-sizer

lahar-sizer sizes and lays out low-power supply blocks on SKY130. You give it a targets file, and it builds gm/ID tables from ngspice sweeps, sizes the output-capacitorless LDO of the 100 mV-dropout OCL-LDO paper (10 pF on-chip load, 1.3 V in, 1.2 V out), writes the schematic netlists, places the layout from Magic leaf cells, and hands the result to the sign-off command `signoff`. When a target moves, you edit `targets/ldo.tcl` and run `make` again.

This release carries the LDO's error amplifier (`ldo_ea`) from targets to a laid-out cell. The pass device, G1, G2, the passives, the LDO top cell, its benches and the 8x8 match-line CAM that the LDO supplies come next, and every row of the specification that they meet stands open in `signoff/pending`.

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

`make test` builds any missing tables, runs the unit tests, and then runs `make signoff`. That target writes the netlists again, remakes the layout when it is out of date, sizes the amplifier a second time into `build/size/`, and runs `signoff run signoff/ldo.toml`, which takes minutes.

`make test` ends with the sign-off verdict. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which is the list of open items. This release ends with `SIGNOFF OPEN`, because the rows that need the LDO top cell and its benches stand open there. A SIGNOFF PASS covers only the locked target of the specification (1.2 V out, 1 mA, 10 pF). A design sized for other targets can pass only the project's own checks until its benches take their conditions from the targets file.

Set `JOBS` to the number of ngspice runs that may go at once (default 2). Every run uses one thread and its own folder under `build/`. A target whose rule fails is deleted, so that a failed step never leaves a file that `make` takes as current.

## Steps

| Step | Command | Reads | Writes |
|---|---|---|---|
| Tables | `make tables` | kit models, `gmid::widths` in `lib/gmid.tcl` | one table per device, corner, width, L and VDS, such as `build/tables/pfet_01v8_lvt/ff_W0.42_L1_vds0.3.tbl` |
| Size | `make size` | `targets/ldo.tcl`, the tables, the corners of `signoff/ldo.limits.toml`, `signoff/pending` | `design/ldo/sizes.tcl` and `design/ldo/ea_report.txt`, or `build/size/missed/` on a miss, and a run folder for each iteration under `build/size/` |
| Netlist | `make netlist` | `design/ldo/sizes.tcl`, `targets/ldo.tcl` | `design/ldo/ldo_ea.spice`, and the sign-off bench `design/ldo/bench_ea.sp` |
| Layout | `make layout` | `design/ldo/sizes.tcl`, the leaf cells of `ea::units` in `cells/` | `build/gds/ldo_ea.gds`, and `build/mag/ldo_ea.mag` for viewing in Magic |
| Sign-off | `make signoff` | `signoff/ldo.toml`, `signoff/ldo.limits.toml`, `signoff/pending`, `design/ldo/ldo_ea.spice`, `design/ldo/bench_ea.sp`, `build/gds/ldo_ea.gds`, the second sizing run in `build/size/`, and `../shared/lock/` | `build/signoff/ldo/` |

Sign-off reads the GDS, not `build/mag/ldo_ea.mag`. It checks that the committed `design/ldo/sizes.tcl`, `design/ldo/ldo_ea.spice` and `design/ldo/bench_ea.sp` equal the files of the second sizing run in `build/size/`, so a committed view that has fallen behind the tools fails.

The tables sweep single-finger nfet_01v8_lvt and pfet_01v8_lvt devices at each finger width that a leaf cell draws, at L = 0.35, 0.5, 1, 2 and 4 um and |VDS| = 0.1, 0.3 and 0.6 V, over |VGS| from 0 to 1.3 V in 10 mV steps, at tt (27 C), ss (-40 C) and ff (85 C). The widths are listed in `gmid::widths` in `lib/gmid.tcl`:

| Device | Widths (um) | Leaf cells |
|---|---|---|
| nfet_01v8_lvt | 1, 2 | ea_nbias, ea_nin |
| pfet_01v8_lvt | 0.42, 1.75, 2 | ea_plong and ea_pup, ea_pmir, ea_pcas |

Each table holds VGS, ID/W, gm/ID, gm/gds, fT and Cgg/W. `lib/gmid.tcl` interpolates in them by gm/ID, ID/W or VGS, and between the L and VDS grid points, and `make size` looks up each leaf cell in the tables of its own width. Widths are not interpolated, because the kit's narrow-width effect moves ID/W with the width. At tt, VGS = 0.45 V, L = 1 um and VDS = 0.3 V, the 0.42 um pfet table gives 21 % more ID/W than the 2 um one (tables of `make tables`). A lookup at a width without tables fails with `GMID GRID`. When you add a leaf cell with a new finger width, such as a pass-device finger, add the width to `gmid::widths` and run `make tables`, which sweeps it with no other change.

Every table header carries a line `# sweep START STOP STEP ROWS`, and the reader holds the rows to it, so a table that is cut short, has a row missing or ends in the middle of a line fails with the file and line. A missing table fails the same way. You delete a damaged table and run `make tables`, which reruns only the sweeps whose tables are missing or older than `scripts/tables.tcl`. A lookup raises one of these error codes:

| Error code | Cause |
|---|---|
| `GMID RANGE` | the value lies outside the span of an intact table |
| `GMID GRID` | L or VDS lies outside the grid, or the width has no tables |
| `GMID TABLE` | a table is missing, empty, cut short or garbled (the message names the file, and the line where the fault lies) |
| `GMID ARGUMENT` | an unknown device, corner, column or option, or a value that is not a number |

`make size` picks the first counts of every leaf cell from the tables and then simulates the schematic at each corner of `signoff/ldo.limits.toml` (tt, ss and ff). Each iteration writes its netlist into a folder of its own (`build/size/iteration1/`, `build/size/iteration2/` and so on), so it simulates exactly the sizes it has just chosen. The loop stops after four iterations at most. `sizes.tcl` records the targets it was sized for, and `make netlist` fails when `targets/ldo.tcl` differs from them. A missing or garbled targets file fails with the file and line. A gm/ID table that is missing, cut short or garbled fails with the table's file and line, while a current density off the table only rules out that choice.

At every corner `make size` holds the DC gain at the servo point and the gain with PG at 0.3 V (the 1 mA load) to `ea_gain`, each stage current to 0.5 to 2 times its target, and the drain-source voltage of the mirror, its cascodes, the tail and the sink to 3 kT/q or more. The gain with PG at VIN - 0.1 V (no load) is printed and not judged, because its rows come with the LDO. Each miss is printed. When a miss is left, `make size` exits with status 1, leaves `design/ldo/sizes.tcl` and `design/ldo/ea_report.txt` as they were, and writes that run's sizes and report to `build/size/missed/`, so `make` and CI stop there.

An unmet figure may stand only in `signoff/pending`. A miss is printed as pending, and the files are written, when a row of the pending list matches its key and its reason gives the run's worst figure of that kind as `best` followed by the figure, to within 1 %. The figures in the last column are examples of the form only.

| Miss | Pending key | Phrase in the reason (example) |
|---|---|---|
| DC gain at the servo point | `ldo:spec:ea_gain` | `best gain 950` |
| headroom of a device | `ldo:spec:ea_gain` | `best headroom 70 mV` |
| gain with PG at 0.3 V | `ldo:spec:psr_dc` | `best full-load gain 940` |
| stage current | `ldo:spec:iq` | `best current ratio 2.10` |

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

`make size` prints the amplifier's DC gain, the gain at 10 Hz, the unity-gain frequency with `ea_cgate` on PG, the pass-gate range over which the gain stays at `ea_gain` or more, the stage currents, and the input offset sigma of 20 tt_mm samples drawn from seed 20261224. It writes them to `design/ldo/ea_report.txt`. The document "Error amplifier" gives these figures in its section "Figures", beside those of the sign-off.

## Tests

`make unit` runs the unit tests under `tests/` with `tclsh tests/all.tcl`, and `make test` runs them after the tables and before the sign-off. The runner ends with a line that gives the number of passed and failed cases. A failing case that stays in as a known miss is listed in `tests/misses` with its reason, and does not fail the run. Inputs that the project wrote for the tests are under `tests/cases/`. The ngspice outputs in `tests/cases/spice/` are real ngspice 45 runs of the small decks beside them. After an ngspice update, you regenerate them with `sh tests/cases/spice/capture.sh`. They check that a sizing run fails on an ngspice failure message, also when the message lands in the middle of a line, and on a figure line whose value is not exactly one finite number. Each kind of figure that `make size` reports is checked once at tt by other means in `tests/eabench.test`, as the table below shows. `tests/gmid.test` checks the tables against a separate simulation of one device. `tests/make.test` runs the table and layout rules in a copy of the project with a stand-in ngspice and Magic.

| Figure | Checked against | Agreement |
|---|---|---|
| DC gain | hand calculation from gm and gds | 30 % |
| Stage currents | VIN current | 3 % |
| Systematic offset (servo) | open-loop sweep | 20 uV |
| Gain at 10 Hz | DC slope | 10 % |
| Unity-gain frequency | transient sine | output within 0.7 to 1.4 of input |
| Offset sigma of the tt_mm samples | open-loop sweep of each sample | 20 uV for every sample |
| Offset sigma of the tt_mm samples | Pelgrom estimate from the kit's VT mismatch constants, the gate areas and gm of the pair, mirror and pull-up | factor of 1.5 |
| Swing edges | .ac gain with PG held 15 mV inside and outside each edge | edge within 10 mV, gain at `ea_gain` or more inside and below it outside |
| Gain at PG = 0.3 V and VIN - 0.1 V | .ac gain and phase with PG held there | 5 %, same sense |
| VSD of the mirror and cascodes (m5 to m8) | each device's own vds | 0.1 mV |
| VDS of the tail (mt) and the sink (ms) | each device's own vds | 0.1 mV |

## Documents

| Title | File | Contents |
|---|---|---|
| Error amplifier | `doc/error_amplifier.rst` | the error amplifier's circuit, ports and figures |
| Design review | `doc/design_review.rst` | the findings of the design reviews, with the status of each, and the repairs of the project's own checks |
| Error amplifier layout | `doc/layout.rst` | the leaf cells, the placer and the routing |
