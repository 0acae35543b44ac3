# etlow

etlow characterises sky130 standard cells from the nominal 1.8 V supply down to near threshold, where a sensor chip runs its always-on logic. It builds its own cells from `sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8` devices sized for low supply, simulates them with ngspice 45 and writes Liberty (NLDM) that OpenSTA and Yosys read. Every table entry comes from our own ngspice runs.

## Set-up and use

Run from a clone of this repository on a machine with the sky130A kit under `$PDK_ROOT`, ngspice 45, Yosys, OpenSTA and OpenROAD (with the sky130hd platform of OpenROAD flow scripts under `$FLOW_HOME`):

    python3 -m venv build/venv && . build/venv/bin/activate && pip install -e ".[test]" && etlow lib --supply near

This writes `lib/etlow_tt_025C_0v80.lib`, its summary of unseen-point errors, `lib/etlow_tt_025C_0v80.csv`, and the loads and 20 to 80 % times of its measured input edges, `lib/etlow_tt_025C_0v80.edges.csv`. Every input is driven by the output edge of `etlow_inv_1` into that input, whose own output is loaded, and the input pin capacitance is the charge within the input's 20 to 80 % window, a set-up and definition chosen on stages of every driver kind (`reports/waveform.md`). The tests run in the same environment with:

    . build/venv/bin/activate && python -m pytest -q

## Commands

| Command | Writes |
|---|---|
| `etlow cells build` | `netlists/CELL.spice`, `verilog/CELL.v` (delays from the `near` library), `reports/sizing.md` |
| `etlow vth` | `etlow/supplies.toml`, `reports/vth.md` |
| `etlow lib --supply nom\|mid\|near` | `lib/etlow_tt_025C_1v80.lib`, `lib/etlow_tt_025C_1v20.lib`, `lib/etlow_tt_025C_0v80.lib` |
| `etlow lib --supply NAME --corner slow\|fast [--temp -40\|125]` | the slow (ss, 10 % low) or fast (ff, 10 % high) libraries of a supply point at -40 and 125 C, such as `lib/etlow_ss_n40C_0v72.lib` and `lib/etlow_ss_125C_0v72.lib`, or the one at `--temp` |
| `etlow lib --supply near --corner skewed [--only CORNER ...]` | the eight skewed-process libraries of `near`: sf and fs at 0.72 and 0.88 V, each at -40 and 125 C, such as `lib/etlow_sf_n40C_0v72.lib`, or those named by `--only`. Their pilots start from the corner study's slow guess |
| `etlow lib --supply near --cells CELL ... --out lib/sample` | a library of a sample of cells on the whole library's slew index, such as the CI sample `lib/sample/etlow_tt_025C_0v80.lib` |
| `etlow lib ... --setup ramp\|receiver\|loaded\|inv_1\|buf_1 --out FOLDER` | a library whose inputs take a candidate edge of `etlow waveform` instead of the chosen one |
| `etlow lib --twins` | `lib/twins_tt_025C_1v80.lib`, the kit's own cells with our decks |
| `etlow stage --library LIB ... [--compare reports/stage.csv] [--pending signoff/pending]` | `build/stage/stage.csv`: every driving arc of each library, fed by `etlow_inv_1`, into every receiving arc, simulated whole and scored against the tables alone and chained. A driving arc with a stage past 5 % or 2 ps, and a driver kind whose median chained error lies outside ±3 %, is printed as a pending row. `--compare` fails on a figure more than 0.5 % or 0.5 ps from the committed rows and `--pending` on a row that the list lacks or a stale one. A library that names no measured input edge, or whose edge rows do not hold one row for each input, slew and edge of its waveforms, fails |
| `etlow edges LIB --compare EDGES` | the edge rows of a rebuilt library against committed ones: the same rows and reached labels, loads within 0.5 % or 0.001 fF, 20 to 80 % times within 0.5 % or 0.5 ps |
| `etlow waveform --candidates FOLDER [--receiver-commit COMMIT]` | `reports/waveform.md`: the edge set-ups and definitions of pin capacitance scored on the stage check at five libraries, from the libraries of each set-up in `FOLDER/SETUP/`, and the choice |
| `etlow corners --supply nom mid near [--cell CELL ...] [--vdd N]` | `reports/corners.md` and its summary `reports/corners.csv`: the worst PVT corner of every arc by the full factorial, OFAT and the adaptive search; factorial tables under `build/corners` |
| `etlow mc --cell CELL ... --supply near --variation mismatch\|process\|both --sampler random lhs sobol -n 50 --seed S` | result files under `build/mc` named by cell, supply, variation, sampler, n and seed, the 200-sample reference of the same mode, and `reports/mc.md` with its summary `reports/mc.csv` |
| `etlow pelgrom --cell etlow_inv_1 --supply near` | the mismatch sigma of every arc against a hand calculation from each transistor's threshold sigma; fails beyond 30 % |
| `etlow replay --cell etlow_a21oi_1 --supply near --variation both [--blocks SEED ...]` | `reports/replay.md`: the reference's own draws read back from ngspice and run through the samplers' decks, the lean of its seed block, and the sigmas of other seed blocks |
| `etlow boot [--input build/mc] [--runs GLOB]` | `reports/boot.md` and `reports/boot.csv`: BCa intervals on sigma, skewness and the Cornish-Fisher 3-sigma quantile of every reference arc, and the tail flag |
| `etlow paths --supply NAME [--corner typical\|slow\|fast\|skewed] [--temp -40\|125] [--design NAME ...] [--output PORT ...] [--report FILE] [--pending signoff/pending]` | whole timed paths of the designs in `tests/cases/paths/designs.toml`, mapped by Yosys, made legal by OpenROAD's `repair_design` on our own wires, timed by OpenSTA with SPEF and against ngspice, with the SDF written and read back; `build/paths/paths.csv` and `stages.csv`. A path more than 10 % from ngspice fails, and a path past our goal of 5 % is printed as a pending row, which `--pending` requires on the list. Every design and corner runs, and one that fails is named with its reason at the end, after which the command exits non-zero. `--library LIB ...` takes library files instead of a supply. `--output PORT ...` times those outputs of each design only, after the whole design is made legal and checked, and `--pending` then judges the rows of those endpoints only |
| `etlow power LIB ... [--out DIR] [--report reports/energy.md]` | the energy tables of libraries written before the cell's energy window, given the tails that `etlow lib` now adds (`doc/liberty.md`, section Power and capacitance); each library in place unless `--out` is given. A library whose first line says `energy to each cell's window` (every one that `etlow lib` writes now, and every one that `etlow power` rewrote) is refused, because its tails would be added twice |
| `etlow report` | `reports/cells.md`, from the libraries in `lib/`: unseen-point errors, distance from the twins and the worst temperature of every arc |

A fresh build runs `etlow vth`, `etlow cells build`, the three `etlow lib --supply` runs, their six `--corner slow|fast` runs (each writes the -40 C and the 125 C library), `etlow lib --supply near --corner skewed` (after the slow libraries of `near`, whose tables give its pilots their first stop time), the CI sample `etlow lib --supply near --cells etlow_inv_1 etlow_buf_1 etlow_nand2_1 etlow_a21oi_1 etlow_mux2_1 --out lib/sample` and `etlow lib --twins`, then `etlow cells build` again so that the Verilog delays come from the new `near` library, `etlow report`, `etlow paths --library` on the three typical libraries, `ss_n40C_0v72`, `ss_125C_0v72`, `ff_n40C_0v88`, `sf_n40C_0v72`, `sf_125C_0v72`, `fs_n40C_0v72` and `fs_n40C_0v88` with `--rows reports/paths.csv --report reports/paths.md`, and `etlow stage` on the three typical libraries, `ss_n40C_0v72` and `ff_n40C_0v88` into `reports/stage.csv`. The choice of edge and capacitance is remade by building each candidate's libraries at those five corners with `etlow lib --setup` into a folder and running `etlow waveform` on it. The study then runs `etlow corners --supply nom mid near --skew`, `etlow mc` at `near` in the mismatch and both modes, the mismatch references at `nom` and `mid` and a 1000-sample reference of `etlow_nor3_1` at `near`, `etlow replay` and `etlow boot`; each report names the command that wrote it.

The supply points are read from `etlow/supplies.toml`. Simulation results are cached under `build/cache` by the deck text, the model files and the ngspice version, so a rerun starts no ngspice process. `ETLOW_JOBS` sets the number of parallel ngspice runs (default: every core).

## Timing at `near`

Below 1.8 V the kit's ss corner is not the slowest. At `near` the factorial worst of every arc and edge lies at sf or fs, because the kit's sf section slows our `pfet_01v8` far more than ss does and fs slows the `nfet_01v8`. Sign off setup at `near` over the slow set, `ss`, `sf` and `fs` at 0.72 V, and hold over the fast set, `ff`, `sf` and `fs` at 0.88 V, each at -40 and 125 C:

| Set | Libraries |
|---|---|
| slow (setup) | `etlow_ss_n40C_0v72`, `etlow_ss_125C_0v72`, `etlow_sf_n40C_0v72`, `etlow_sf_125C_0v72`, `etlow_fs_n40C_0v72`, `etlow_fs_125C_0v72` |
| fast (hold) | `etlow_ff_n40C_0v88`, `etlow_ff_125C_0v88`, `etlow_sf_n40C_0v88`, `etlow_sf_125C_0v88`, `etlow_fs_n40C_0v88`, `etlow_fs_125C_0v88` |

`sta/near_sets.tcl` times a mapped netlist over one set with OpenSTA's `define_corners`, one corner a library, and prints the worst path over the set and the worst arrival at each of its corners:

    ETLOW_SET=slow ETLOW_NETLIST=design.v ETLOW_TOP=design sta -no_init -exit sta/near_sets.tcl
    ETLOW_SET=fast ETLOW_NETLIST=design.v ETLOW_TOP=design sta -no_init -exit sta/near_sets.tcl

On `tests/cases/sta/near_sets_mux.v` (four stages of `etlow_buf_1` and `etlow_mux2_1`) the slow set puts the worst setup arrival at `sf_n40C_0v72`, 1090.6 ns against 638.6 ns at `ss_n40C_0v72`, and the fast set the earliest hold arrival at `ff_125C_0v88`, 0.893 ns (OpenSTA 3.1.0 on the committed libraries, run as above). `tests/test_near_sets.py` checks each corner's arrival against a run of that library alone.

`etlow_fs_125C_0v72` leaves out `etlow_inv_1`, `etlow_inv_4`, `etlow_nand2_1`, `etlow_nor3_1` and `etlow_a21oi_1`, whose rise delays miss an unseen point by 2.3 to 5.4 ps (2 ps bound) where the delay passes through zero at slow input edges; each stands on `signoff/pending` with its error. Until they pass, the slow set of `near` times only designs of `etlow_buf_1` and `etlow_mux2_1`, and OpenSTA stops a design with any other cell at its link (`Liberty cell ... for corner fs_125C_0v72/min not found`), as it stops `tests/cases/sta/near_sets.v`. Such a design is not signed off for setup at `near`.

`reports/corners.md` (`etlow corners --supply nom mid near --skew`) measures both sets from these libraries. The slow set of `near` reaches the factorial worst on all 14 arcs and edges that it measures, each time through `sf_n40C_0v72`, and does not measure the 24 of the five cells left out of `fs_125C_0v72`. The fast set falls short of the factorial best on 28 of 38, by 0.6 to 4.9 % on 20 of them and by 6.3 to 49.4 % on the other 8, whose best lies at fs, 125 C, a 2.2 ns input edge and 0.5 fF, where the delay is between -0.45 and +0.12 ns and the largest distance is 33 ps; its fastest library is `ff_125C_0v88` on 15, `fs_125C_0v88` on 12 and `sf_n40C_0v88` and `sf_125C_0v88` on the rest. Each shortfall and each arc not measured stands on `signoff/pending`.

At `mid` and `nom` no sf or fs library is written yet (`plan:skewed_mid_nom`). There the ss libraries fall up to 39.24 % (`mid`) and 7.84 % (`nom`) short of the factorial worst, so a setup sign-off with them alone is optimistic by that much. The ff libraries fall short of the factorial best on 22 of 38 arcs and edges at `mid` and on 19 of 38 at `nom`, by up to 82.46 % (`mid`, `etlow_nand2_1` A rise) and 392.31 % (`nom`, `etlow_a21oi_1` A1 rise, a best delay of 0.74 ps), so a hold sign-off with them alone is optimistic too. For most of them the factorial best lies at sf and -40 C on a falling output and at fs and 125 C on a rising one. All these figures are from `reports/corners.md`, with each library's written tables looked up at the factorial corner.

## Sign-off

The libraries are judged by `signoff`, a sign-off tool that the project needs on the machine. `signoff run signoff/etlow.toml` judges our cells at twenty-three corners and `signoff run signoff/twins.toml` the kit's cells against the kit's own tables. The specification's part of each configuration (kind, kit, corners and limits) is locked in `signoff/etlow.limits.toml` and `signoff/twins.limits.toml`, which each configuration includes and which are never edited here. Only a run whose last line is `SIGNOFF PASS` is signed off. CI takes `SIGNOFF OPEN` only while every open item is a cell left out of a library (`etlow:liberty:CELL/CORNER/present`), and then prints that the cell is not signed off at that corner. What is not met or not built yet stands in `signoff/pending`, which CI prints. `.ci/run` installs, tests, runs the corner search, the Monte Carlo, the Pelgrom check and the bootstrap of one fixed cell each against their committed reports, regenerates a fixed sample of cells at `near` (`etlow_inv_1`, `etlow_buf_1`, `etlow_nand2_1`, `etlow_a21oi_1` and `etlow_mux2_1`, the fewest that Yosys's `abc` maps with and that hold every kind of side state) into `build/lib/sample` with its input edges measured afresh and holds its edge rows to the committed ones, runs the stage check over every driver kind on the committed `near` library against the committed rows of `reports/stage.csv`, times the chain through every arc kind and the mapped 8-bit parity tree at `near`, `ss_n40C_0v72` and `sf_n40C_0v72`, and three outputs (`y[0]`, `z[0]`, `z[10]`) of the mapped select of eight multiplexers and sixteen AND gates at `tt_025C_1v20`, against ngspice with SPEF and the SDF read back, runs both sign-off configurations and prints the pending list. The whole `near` library with the stage check, the other typical libraries, the twenty slow, fast and skewed libraries and the twins library take longer than CI allows on 2 cores, so they are regenerated outside CI. Sign-off reruns their arcs on every landing, and a test holds each committed library to the unseen-point summary written with it.

## Documents

- `doc/cells.md`: the cells, their sizes and the on-currents behind them
- `doc/liberty.md`: how the libraries are characterised
- `doc/corners.md`: the worst-case corner search and how its methods are scored
- `doc/statistics.md`: the kit's statistical switches and how the Monte Carlo sets them
- `doc/paths.md`: the timed paths, their wires, driving cells and sensitisation, and the SPEF and SDF checks
- `reports/vth.md`, `reports/sizing.md`, `reports/cells.md`: thresholds and supply points, on-current balance, accuracy of every library and the worst temperature of every arc
- `reports/energy.md`: the tails that the energy tables of every library took on, from the run of `etlow power` that added them
- `reports/waveform.md`: the choice of input edge and pin capacitance on stages of every driver kind, and `reports/stage.csv`, the stage check of the chosen libraries
- `doc/design_review.rst`: the faults found in the plan and what covers each
