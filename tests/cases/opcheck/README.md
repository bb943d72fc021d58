# Operating-point cases

The files here hold operating points in the form that `opcheck::read` takes, one `name = value` line each. The reader refuses comment lines, so the origin of each file is given here rather than in the file. `capture.tcl` writes them, and you run it from the repository root.

| File | Origin | Check |
|---|---|---|
| `good_op.txt` | one ngspice-45 run of the sign-off loop deck at tt (`capture.tcl good`) | passes |
| `false_op.txt` | `good_op.txt` with `node_g1o` set to -1213 V and `supply_ua` to 4600 uA (`capture.tcl model`) | fails on G1's output and the supply current |

## good_op.txt

The deck is `ldobench::signoff_loop` for the targets of `targets/ldo.tcl`. Below its title line come the kit models of `spice::models` for the tt corner of `signoff/ldo.limits.toml`, with passives and without mismatch, then `.param vdd=1.3 iload=0`, because sign-off normally supplies those, and `.include cells.spice`. The cells are `netlist::ea` and `ldo::netlist` at the counts listed in `capture.tcl`. ngspice runs the deck once with `-b` in a temporary folder, with its own `.nodeset` of VOUT, and the `op.txt` that it writes is copied here. At this point the supply current is 16.3 uA against the nominal 25 uA, and every node lies between the rails.

## false_op.txt

No simulated false point was found. `capture.tcl false 1 40` ran the same deck at ss (-40 C, res and cap high) with mismatch (`MC_MM_SWITCH=1`) for seeds 1 to 40, one ngspice at a time. Each run solved its operating point by plain `op` from zero, with `.option noopiter` kept and the `.nodeset` line removed. All 40 points passed the check.

`false_op.txt` is therefore not a simulated point. It is modelled on the false point of design review R36, where G1's output read -1213 V while VOUT read 1.205 V. `capture.tcl model` copies `good_op.txt` and sets `node_g1o` to -1213 V and `supply_ua` to 4600 uA, so every other figure is the tt point's.
captured_false_point.txt holds the operating point that make size landed on in
build/size/mismatch/mm_tt_1.30_9 (tt_mm models with res and cap typical, VIN 1.3 V,
10 uA load, .option seed=20261233, sizes of round 1 of the first LDO sizing). The node,
vout_v and supply_ua lines are copied from that run's ngspice.log with their _2 suffix
removed. The vin_v and nominal_ua lines were added by hand (25 uA of the iq_max target plus
the 10 uA load), so that op_post.tcl can read the file.
