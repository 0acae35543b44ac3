# Timed paths

`etlow paths` holds whole paths of OpenSTA to ngspice runs of the same gate-level netlist. Each path is timed on our Liberty, with SPEF for its wires, and simulated at transistor level with our cell netlists, the same wires, the same driving cells and the same output load. The gate is 10 % on the path delay, and our own goal is 5 %.

## Designs

The designs are in `tests/cases/paths/designs.toml`.

| Design | Source | What it holds |
|---|---|---|
| `chain` | hand-made, `chain.v` | every arc kind of the seven cells in series: `etlow_inv_4`, `etlow_inv_1`, `etlow_buf_1`, NAND2 A and B, NOR3 A, B and C, A21OI A1 and A2, A21OI B1 under each of its three side states, MUX2 A0 and A1, and MUX2 S in both senses |
| `weak` | hand-made, `weak.v` | `etlow_buf_1` into `etlow_inv_4` three times, then `etlow_inv_1` into the MUX2 select |
| `adder4` | RTL, mapped by Yosys | a 4-bit ripple-carry adder |
| `parity8` | RTL, mapped by Yosys | the parity of an 8-bit word |
| `fanout` | RTL, mapped by Yosys | one select into eight MUX2 select inputs, the largest inputs of the library at `nom` and `mid`, and into sixteen AND gates |
| `passthrough` | RTL, mapped by Yosys | an output that passes an input straight through, one that repeats another output, and one held at 0 |

The side inputs of the hand-made designs are ports, and the designs file gives the levels that sensitise each stage in the state it is meant to test. At 1.8 V the input of `etlow_inv_4` takes 24.0 fF, more than the 20 fF `max_capacitance` of every x1 cell, so only an x4 cell may drive it. The chain therefore starts with `etlow_inv_4`, driven by an `etlow_inv_4` driving cell. The `weak` design is not legal at `tt_025C_1v80` and `tt_025C_1v20`, where `etlow_buf_1` would drive 25.7 and 20.8 fF. The designs file says so, and `etlow paths` still checks it there and fails if the design has become legal. Weak drivers into the largest legal input at those supplies are the MUX2 select stages of the chain.

## Flow

1. Yosys maps RTL with `synth -flatten` and `abc -liberty` on the library of the corner, or reads a hand-made netlist as written. An output that equals an input or another net gets an `etlow_buf_1` (`insbuf`), so that the deck and the SPEF carry every net. An output held at a constant keeps its `assign`, because the library has no tie cell, and is reported as held and not timed. A hand-made netlist with an `assign` fails.
2. A mapped design is made legal with OpenROAD's `repair_design` (`sta/legal.tcl`), because `abc` does not look at `max_capacitance`. OpenROAD needs LEF, so `etlow/legal.py` writes an abstract of each cell on the `unithd` site from its Liberty area, and reads the sky130hd technology LEF of OpenROAD flow scripts in place. The inputs are buffered with `buffer_ports` and the design is placed. `repair_design` must see the load that our check reads, a fixed wire for every load pin, which its own estimate from the placement does not give: a buffer that drives eight pins carries 13.8 fF of our wire, and no margin on that estimate converged on such a net. So the repair reads a copy of the library whose input capacitances include the wire of each pin, with the wire of each output in its load, and no parasitics of its own. It runs three passes, because one pass can leave its own buffers over the limit where each load is a large part of it (a MUX2 select takes 18.06 of a buffer's 20 fF at 1.8 V), and the next splits them. Where our check still finds a violator, the repair is run again with 5 and then 10 % kept below both limits. A design that is still not legal fails with its violators.
3. A cell whose input with its wire takes more than every other cell's `max_capacitance` can be driven only by its own kind, and no repair makes it legal. At `nom` and `mid` that is `etlow_inv_4`, so there neither `abc` (`-dont_use`) nor `repair_design` (`set_dont_use`) places it.
4. OpenSTA (`sta/paths.tcl`) reads the netlist and the SPEF, and `report_check_types -max_capacitance -max_slew -violators` must print nothing. A violator that remains fails the run with its pin and figure.
5. OpenSTA reports up to ten paths into each output and edge, worst first. The first one that an input vector sensitises is taken.
6. The path is timed again with the held inputs as `set_case_analysis`, which selects the `when` arc of the state that ngspice runs, and once without, where OpenSTA takes the slowest side state. The gate compares the first. The second is reported beside it.
7. OpenSTA writes SDF. A fresh OpenSTA reads it back with no warning, `report_annotated_delay` must show every cell and net arc annotated, and the annotated path delay must equal the Liberty path delay within the SDF's rounding of 1 fs per delay. Every `COND` of the SDF must be an `sdf_cond` of the library.
8. ngspice runs the whole netlist, with the launching input switched and every other input held.

`--output PORT ...` times only those outputs of each design. The design is still mapped, made legal and checked whole, and `--pending` then judges goal rows only at the endpoints that were run. CI times three of the 24 outputs of `fanout` at `tt_025C_1v20` this way, because its 48 paths took 1200 s of CI's 60 minutes on 2 cores (clean-clone run of e05bde3). Every OpenSTA run fails on a line holding a warning or an error. `etlow paths` runs every design and corner that it is given. A design that fails at a corner (not legal after the repair, a tool error) is named with its reason in the report and at the end of the output, the others are timed, and the command then exits non-zero.

## Boundary and wires

| Item | Value |
|---|---|
| Driving cell | `etlow_buf_1` on every input (the chain's launching input: `etlow_inv_4`), `set_driving_cell` in OpenSTA and instantiated in the deck |
| Its input edge | the library's own `normalized_driver_waveform` of that cell's input, at the geometric middle of its slew index |
| Output load | 4 fF on every output, `set_load` and a capacitor |
| Wire | a pi of 10 um of met1 from the driver to each load: 8.929 ohm, with 0.862 fF at each end |

The met1 figures are the correlated ones of the sky130hd platform of OpenROAD flow scripts (`setRC.tcl`): 8.929e-4 kohm and 1.72375e-4 pF per um. `etlow paths` writes them as SPEF, which OpenSTA reads with `read_spef` and `report_parasitic_annotation` must count no unannotated driver, and the same resistors and capacitors go into the deck.

OpenSTA counts only the load-dependent part of a driving cell's delay in an input's arrival. A delay is therefore taken from the first stage's input pin, on the design's input net, to the endpoint, in OpenSTA and in ngspice alike, and the driving cell's own stage is left out of the comparison. It still gives the first stage a real edge.

## Sensitisation

`etlow/sensitise.py` evaluates the netlist with the Liberty function of each cell. A vector of the other inputs sensitises a path when, with the launching input low and then high, every stage's input and output take the path's edges, the endpoint takes the reported edge, and every side input of every path stage holds the same level before and after. Vectors are tried in a fixed order, the levels that the designs file prefers first, up to 65536 of them. A path that needs a toggling side input is passed over and the next one is tried. Both are named in the report.

A side input that lies in the launching input's fan-out cone can still glitch between its two equal levels, as in trees of NAND gates that build XOR. The deck measures the highest and lowest voltage of each such input. A move of more than 10 % of the supply is reported. A side input that crosses half the supply has switched its stage, so the path is not valid and is reported so, with no error figure.

## Gate and report

The error is OpenSTA's delay less ngspice's, over ngspice's. A compared path more than 10 % from ngspice fails `etlow paths`, and so does a design with no compared path. Both are accuracy gates and never stand on the pending list. A path that misses is mended in the model, through the edge set-up, the pin capacitance or a tighter `max_capacitance` that `repair_design` then buffers, never by a wider bound.

A compared path past our goal stands on the pending list as `goal:CORNER:DESIGN/ENDPOINT/EDGE`, with its worst stage. `etlow paths --pending signoff/pending` fails when such a row is missing, or when a row of a library and design that it ran no longer misses. `reports/paths.md` gives every path at every corner that was run, with the worst-state figure, the SDF figure and the worst stage. Paths past 5 % are listed with the error of every stage. `build/paths/stages.csv` holds every stage's delay and output slew in both tools.

## Results

`reports/paths.md` and `reports/paths.csv` were written by `etlow paths --library` on the ten libraries named there (the six of before and `sf_n40C_0v72`, `sf_125C_0v72`, `fs_n40C_0v72` and `fs_n40C_0v88`), and the report's first line names the commit. All 696 compared paths lie within the gate, from -5.68 to +9.93 %. The worst is +9.93 % (`fanout`, `z[0]` and `z[10]` falling, at `tt_025C_1v80`, whose worst stage is the buffer `max_cap46` that `repair_design` put in, +16.8 % in delay), and 25 paths are past our goal, 22 of them on `fanout`. At the skewed corners the paths lie within -5.68 to +4.84 % (`sf_n40C_0v72`), -2.25 to +3.06 % (`sf_125C_0v72`), -4.91 to +4.36 % (`fs_n40C_0v72`) and -4.55 to +3.00 % (`fs_n40C_0v88`). Of the 94 paths of the earlier report, four moved by more than 0.1 %: `parity8` `odd` at `tt_025C_1v80` (10 stages, now 9) and at `ss_125C_0v72` (8, now 9), in both edges, because the repair now reads our wires (and at `tt_025C_1v80` the mapping leaves `etlow_inv_4` out), so the legal netlist differs. Single stages reach ±10 to 17 % on mapped designs, with errors of both signs that cancel along a path.

The largest stage errors are on the chain, at the stage after an A21OI B1 in its fastest state (`aoi_b01/B1`: +23.8 % at `tt_025C_0v80`, +50.1 % at `ss_n40C_0v72`). The cause lies in OpenSTA, not in a table. With both A inputs of `aoi_b00` held low by case analysis, OpenSTA takes its delay from the `when "!A1&!A2"` group (1074.3 ps at `tt_025C_0v80`, the table's own value), but its output slew of 928.2 ps from the slowest state, where that group's table gives 650.8 ps and ngspice 665.8 ps. The next stage's delay is then computed from a slew 40 % long. The slew stayed at 928.2 ps in two probes on copies of the library: with the default group of B1 removed, and with `when` on every group of the A21OI and OpenSTA's `sta_cond_default_arcs_enabled` set to 0, where `report_disabled_edges` listed the default group and the groups of the other two states as disabled. OpenSTA 3.1.0 therefore takes an output's slew over every side-state group of the input, whatever case analysis sets, so the gate compares like with like in delay and not in slew. That stage adds 36 ns to a chain of 2.13 us at `ss_n40C_0v72`, so the chain stays within +4.9 % at every corner.

## `max_capacitance`

`max_capacitance` is 20 fF per unit of drive, which is where each load index ends, and the timed paths leave it as it is: with `repair_design` at these limits every compared path at the ten corners of `reports/paths.md` lies within the gate. LVF is run next on the load indexes that this fixes.
