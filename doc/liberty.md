# Characterisation

`etlow lib` writes one Liberty file per supply point at tt and 25 C, two slow and two fast libraries for each supply point, eight skewed-process libraries at `near`, and one library of the kit's twins at 1.8 V. Every value comes from our own ngspice runs through `etlow/spice.py` and the deck templates in `etlow/decks/`.

## Conditions and decks

The header (delay model, units, 50 % delay thresholds, 20 and 80 % slew thresholds, `slew_derate_from_library`) is read from the kit's `sky130_fd_sc_hd__tt_025C_1v80` library and written unchanged. Near threshold a cell's output has a long tail, and the next cell switches inside it, so a straight ramp at the input makes the tables optimistic in a path. Every input of our cells is therefore driven by the output edge of a real driver, measured at the library's own corner:

- The driver is `etlow_inv_1`, driving the receiving input itself (its first side state) and a lumped load beside it. The receiver's output is loaded at the geometric middle of its own load index (3.16 fF, and 6.32 fF for `etlow_inv_4`), because an open output swings fast and kicks back on the last fifth of its input, which gave the edge a later tail than edges in circuit. A first `etlow_inv_1` with the same load shapes the driver's input from a source ramp of the slew.
- The edge is measured at every slew of the library's index and at three more, spaced geometrically, inside each interval of it. The lumped load is solved in three runs for the 20 to 80 % time of each slew, and the nearest run is scaled to the slew exactly. Where no lumped load at all still gives a slower edge than the slew, the fastest edge reached is scaled.
- The crossings of 55 shares of the swing are kept: 0.2 % (written as 0), 0.5 and 1 %, every 2 % from 2 to 98 %, 99 and 99.5 %, and 99.8 % (written as 1). The steps of 2 % hold the kink where the receiver's output kicks back on its input, and the last points hold the tail.
- Each input has a rising and a falling shape at every index slew, written as named `normalized_driver_waveform` groups (`etlow_nand2_1_A_rise` and so on) and named by the pin's `driver_waveform_rise` and `driver_waveform_fall`. Shares run from 0 to 1 on a falling edge too, which is then at vdd × (1 - share).
- Between rows each time is interpolated linearly on the slew, as OpenSTA reads the table (`DriverWaveform::waveform`). signoff reruns the arcs with the edges that each pin names, but between rows it stretches the lower row to the slew. With the library's seven rows alone, where the shape changes from one row to the next, the two readings differed enough at `ss_n40C_0v72`, `ff_n40C_0v88` and `ff_125C_0v88` that 8 of 3552 arcs items failed (`signoff run signoff/etlow.toml` on the libraries of commit ea0bdc4). The three rows between each pair of index slews keep the readings close. Outside the rows the nearest one is scaled to the slew. The pilot's 5 ps input, which comes before the index exists, is a straight ramp.

The set-up of the edge and the definition of pin capacitance were chosen on the stage check, which drives every receiving arc of the library from every driving arc, each driver fed by `etlow_inv_1`. Each stage, a driver and its receiver, is scored chained as OpenSTA sees it: the driver's tables at the Liberty capacitance of what it drives, and the receiver's tables at the slew that the driver's table gives. Five set-ups and three definitions were scored at `tt_025C_0v80`, `tt_025C_1v20`, `tt_025C_1v80`, `ss_n40C_0v72` and `ff_n40C_0v88`, and the pair with the smallest largest median chained delay error over driver kinds was taken. `reports/waveform.md` gives every candidate, the errors of each driver kind and the tail of the edges, and `reports/stage.csv` holds the stages of the chosen libraries. The twins keep a straight ramp whose 20 to 80 % time is the index slew, so the full swing takes slew / 0.6, because the kit's own header declares `driver_waveform_name : "ramp"` and their comparison with the kit's tables must stay like with like.

A deck holds one cell, one input and one side state, and steps through its points with `alter` on the input edge and the load. Each point measures the 50 % delay, the 20 to 80 % output slew and the charge drawn from VPWR and VPB. The stop time comes from a pilot run and grows fourfold, at most three times, when the output has not crossed. At sf and fs the pilots of the library, of its edges and of its Monte Carlo start from the corner study's slow guess, three times the slower ss library's delay plus output slew at the first slew of its index, because at sf, -40 C and 0.72 V the slowest points at the smallest load need about 335 ns, past the 220 ns that three growths of a guess from the supply alone reach. The ss libraries keep the guess from the supply, since the slow guess is read from them. The maximum step is the stop time over 400, and no more than a 25th of the fastest output slew that the pilot saw at that load, because a slow input edge gives a long stop time while the restored output of a MUX2 still switches in under 200 ps. The four grid corners of every side state are run again at half the step and `reltol=1e-4`, and a change above 0.5 % and 0.2 ps fails the library.

## Corners

| Library | Process | Supply | Temperature |
|---|---|---|---|
| typical | tt | the supply point | 25 C |
| slow (`--corner slow`) | ss | 10 % below | -40 C and 125 C, one library each |
| fast (`--corner fast`) | ff | 10 % above | -40 C and 125 C, one library each |
| skewed (`--corner skewed`, `near` only) | sf and fs | 10 % below and 10 % above | -40 C and 125 C, one library each |

No single temperature is slowest for every arc. Our cells use the standard-threshold PMOS, and at ss and 1.62 V the falling output of `etlow_inv_1` is slower at 125 C while its rising output is slower at -40 C. A library at one temperature would therefore be optimistic on one edge, so `--corner slow` and `--corner fast` each write two libraries, named as the kit names its own (`ss_n40C_1v62`, `ss_125C_1v62` and so on). Below 1.8 V the kit's sf and fs sections are slower than ss on one edge each, so at `near` setup is signed off over ss, sf and fs at 0.72 V and hold over ff, sf and fs at 0.88 V, both temperatures each (`doc/corners.md`). At `mid` and `nom`, until their skewed libraries exist, setup is signed off at both slow libraries and hold at both fast ones. Both fall short there: the slow libraries up to 39.24 % (`mid`) and 7.84 % (`nom`) short of the factorial worst, and the fast ones up to 82.46 % (`mid`) and 392.31 % (`nom`) short of the factorial best (`reports/corners.md`). A setup or hold sign-off at those supply points is therefore optimistic. `etlow report` lists, per supply, the arcs whose worst temperature differs from that of the others. Process and supply are taken at the ends of their ranges without a search. `etlow corners` checks them against all 405 combinations of its factorial search, and `reports/corners.md` gives the shortfall of every arc.

## Index

| Axis | Points | Range |
|---|---|---|
| Input slew (`index_1`) | 7, geometric | from the fastest output slew at 0.5 fF to the slowest at `max_capacitance`, over every cell of the library, from pilot runs with a 5 ps input |
| Load (`index_2`) | 7, geometric | 0.5 fF to the cell's `max_capacitance` |

After the grid is filled, both edge midpoints and the centre of every grid cell are simulated. An interval is split where bilinear interpolation misses one of them by more than 2.5 % and 1 ps: an edge midpoint splits its own axis, and a centre that misses while its edges hold splits both. Up to sixteen points are added on each axis. The fast corners at 1.98 V needed more than ten on the slew axis of `etlow_nor3_1` input A, whose rising output slew bends sharply at the smallest slews and loads.

Then fresh points at one and two thirds of every interval in both axes are compared with the written tables. A cell whose worst error exceeds 5 % and 2 ps on any table is left out of the library whole and printed as `etlow:liberty:CELL/CORNER/present` with its error. `lib/LIBRARY.csv` holds the worst error of every table, and `reports/cells.md` collects them. At `fs_125C_0v72` five cells miss (`etlow_inv_1`, `etlow_inv_4`, `etlow_nand2_1`, `etlow_nor3_1` and `etlow_a21oi_1`, by 2.3 to 5.4 ps on a rise delay at input slews of 3.4 to 7.9 ns, each with its grid at the cap of 16 added points an axis), where the rise delay of a strong pull-up passes through zero as the input edge slows. That library holds `etlow_buf_1` and `etlow_mux2_1`, and the five stand on the pending list (`etlow lib --supply near --corner skewed --only fs_125C_0v72`, whose summary is `lib/etlow_fs_125C_0v72.csv`).

## Arcs

Each input gets one `timing` group for every state of the other inputs in which it switches the output, with `when` and `sdf_cond`. One default group without `when` is written for each sense, and point by point it holds the delay of the slowest state of that sense and that state's slew. The select input of the MUX2 therefore has a `positive_unate` and a `negative_unate` group, and no `non_unate` group. An input with a single state gets one group.

## Power and capacitance

| Figure | Definition |
|---|---|
| `leakage_power` | power delivered by every source in `.op` for each input vector, at `gmin` = 1e-15 S, because the default 1e-12 S adds as much current as the leakage itself |
| `cell_leakage_power` | mean over the input vectors |
| `rise_power`, `fall_power` | energy from VPWR and VPB from the start of the input edge to the end of the cell's energy window, less C·V² of the load on a rising output (pJ). Over the point's own window the leakage taken off is the mean of the states before and after the edge, and past it the leakage of the state after the edge |
| `rise_capacitance`, `fall_capacitance` | charge drawn from the input source within the input edge's own 20 to 80 % time, over 0.6 of the supply, at the middle slew and 0.5 fF, the largest over the side states |
| `capacitance` | mean of the two |

The charge over the whole swing counts the receiver's Miller charge after its output has switched, which a driver in circuit has mostly passed by then. With the chosen edge and that definition, the median chained delay error of the driver kind farthest from zero was +3.28 to +8.39 % at the five libraries of the choice, and with the window it is -3.93 to +2.59 % (`reports/waveform.md`). The charge within the window is 0.76 to 1.04 of it at the five libraries of the choice, within the factor of 1.35 to which signoff holds the charge over the swing. The twins keep the charge over the swing. `tests/test_handcheck.py` holds `etlow_inv_1` at `near` to a second calculation within 10 %: the supply energy of a rising output into ten times `max_capacitance` against C·V², leakage against a run at `gmin` = 1e-16 S, and the charge over the swing against the charge of a step through a resistor, which agree for rise and fall to within a few tenths of a percent. `tests/test_characterise.py` holds both charge definitions to a linear 5 fF capacitor added on the input. A point's own window ends three times its delay and output slew after the input edge. Where that edge is fast, the internal nodes of a stack are still settling then, through the devices that make the cell's slowest edge: at sf, -40 C and 0.72 V the supplies of `etlow_nor3_1` go on taking charge, mostly through VPB, for microseconds after a fast falling output, and signoff's run of C at 86 ps and 0.5 fF gave 4.85 fJ of rise plus fall energy against 3.366 fJ over the own windows. Every point's energy therefore runs on to the cell's energy window: the latest stop time, counted from the start of the input edge, of any arc and output edge of the cell at the same input slew and load. A second run of the point goes on to that time, with the leakage deck's `gmin`, and the charge that the supplies deliver after the point's own window, less the leakage of the state after the edge, is added to the energy of the point's own run (`characterise.windowed_energy`). The tail run integrates only after the own window, so its coarser step at the input edge does not enter the energy. `etlow lib` adds the tails as it writes a library. `etlow power LIB` adds them to a library written before, reading its index and input edges from the library. It takes every point to have run to the pilot's stop time, because a written library does not record a run that was grown. Both write `energy to each cell's window` into the library's first line, and `etlow power` refuses a library that says so, whose tails would otherwise be added twice.

The twenty-three libraries of our cells and the twins had their tails added by one run of `etlow power` on all of them, which wrote `reports/energy.md`, and the CI sample was written afresh by `etlow lib`. The largest tail of a library, as a share of the rise plus fall energy at its point, is 28.6 % at `sf_n40C_0v72` (the falling output of `etlow_nor3_1` C, 1.67 fJ), 21.4 % at `sf_n40C_0v88` and 15.8 % at `ss_n40C_0v72`, the same input, and at most 4.3 % in the other libraries. The pair that signoff ran at `sf_n40C_0v72` is now 5.039 fJ against its 4.85 fJ. As a second run, `etlow lib --supply near --corner skewed` wrote the eight skewed libraries afresh, tails included, from the same decks: their energy tables equal those that `etlow power` gave them but in 16 rows of values over the eight, where an entry differs by one in its sixth digit, and every other line but the first is the same. So at those eight no grown run made the two differ. The fifteen others were not rebuilt that way, because their decks are not in this machine's cache, and a grown run there would take its tail twice over the part past the pilot's stop time (`library:power_grown_points`). A stack node that falls below the threshold of the devices in front of it then discharges at a rate that falls with time, for milliseconds at -40 C: a probe of that point of `etlow_nor3_1` C took another 1.1 fJ between the cell's window and 942 µs. That part is not counted, because it flows as slowly as leakage.

## LVF

No library holds LVF sigma tables yet (`plan:lvf` on the pending list): `etlow lib` does not run its own Monte Carlo. What is built is the part that writes and reads them. `liberty.write` writes a timing group's `ocv_sigma_cell_rise`, `ocv_sigma_cell_fall`, `ocv_sigma_rise_transition` and `ocv_sigma_fall_transition`, each with `sigma_type : early_and_late` on its own `lu_table_template` (`lvf_template_RxC`), and refuses a sigma table of another name. `liberty.sigma_tables` reads them back, and it refuses a sigma table of another name, another `sigma_type`, or values that do not fill the index. `tests/test_lvf.py` writes a sigma for every cell, arc, side state, table kind and index point, each different from all the others, and reads each one back in its place (case DR17).

OpenSTA reads a misspelt LVF group or an unknown `sigma_type` without a warning. `lvf.readback` therefore times one arc of a library, on a one-stage design with a lumped load, at one point of the index. `sta_pocv_mode normal` is set before the library is read. The delay sigma of each output edge must come back from `report_checks -fields variation`, and the early and late sigmas of both tables from `report_dcalc`, each within one unit of the sixth digit that OpenSTA prints (case DR20). OpenSTA runs there as it does for the timed paths (`paths.run_sta`), so any warning or error fails the read-back. With a copy of the test library whose `ocv_sigma_cell_rise` is misspelt, or has `sigma_type : bogus`, OpenSTA 3.1.0 gives a sigma of 0 in `report_checks` and none in `report_dcalc`, and the read-back lists three misses; neither copy draws a warning. With the other inputs held by `set_case_analysis`, OpenSTA takes the sigma of the group whose `when` that state meets, not that of the default group.

## Verilog

Every functional model carries a `specify` path for each input, taken from the `near` library (see `doc/cells.md`).
