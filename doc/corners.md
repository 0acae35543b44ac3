# Worst-case corners

`etlow corners` looks for the corner of largest delay of every arc, side state and output edge of our cells, at each supply point. Five factors span the grid.

| Factor | Levels |
|---|---|
| Supply | `--vdd N` levels over ±10 % of the supply point (default 3, for example 0.72, 0.80 and 0.88 V at `near`) |
| Temperature | -40, 25 and 125 C (`--temps`; a level outside -40 to 125 C runs, and the report says that the models extrapolate there) |
| Process | the kit's tt, ss, ff, sf and fs sections, included file by file |
| Input slew | first, middle and last point of the arc's slew index in the typical library of the supply |
| Load | first, middle and last point of the arc's load index in the same library |

## Factorial grid

Every combination is simulated (405 at three supply levels), which makes the factorial the ground truth. The decks are those of `etlow lib`: one deck per arc, process and temperature holds up to 24 points, and each point sets its own supply with `alter` on VPWR, VPB and the side inputs before its `tran`. Every corner takes the input edge of the supply's typical library, measured at tt and 25 C, at its index slew. A driver's edge measured at a skewed corner can come after an edge of the shaping stage a hundred times slower. In a pilot run of `etlow_inv_1` at sf, -40 C and 0.72 V (5 ps input, 0.5 fF) the rising output took 28 ns and the falling one 0.15 ns, and one run of the edge measurement at the smallest slew there took 24 s on one core, so the edge is not measured again at each of the 45 conditions of every cell. The stop time of a point comes from pilot runs at the lowest supply level of its process and temperature, and its largest step from pilot runs at the highest level. Near threshold a cold ss, sf or fs corner is a hundred times slower than a guess that scales with the supply alone, so the pilots of those three processes take their first stop time from the committed slow libraries of the supply (three times the slower library's delay plus output slew). A point that has not switched after three fourfold growths of its stop time is recorded as failed and named in the report.

The factorial worst of every arc and edge is run again alone in its own deck, and once more at half the step and `reltol=1e-4`. Both must agree with the shared deck within 0.5 % or 0.2 ps, and the command fails otherwise. It also fails when the worst of an arc is not slower than its nominal corner.

## Searches

- **OFAT** varies one factor at a time around the nominal corner (tt, 25 C, the middle supply level, the middle slew and load), takes each factor's worst level and simulates the combined corner once more, 14 simulations in all.
- **Adaptive** is the stepwise preordered OFAT of Weber and Duarte ("Circuit Design: Anticipate, Analyze, Exploit Variations", Section 2.8.2). It sweeps supply, load, slew, process and then temperature, keeps each worst level before the next sweep, and repeats whole passes until one changes nothing. A quadratic response surface is then fitted to every corner seen, in asinh(delay / 1 ps) over supply, temperature, ln slew and ln load scaled to [-1, 1], with one offset per process. The unsimulated corner of largest predicted delay is simulated next. The search stops when that prediction or its simulated value is no worse than the best corner so far, or after 60 simulations.

Both searches pick points of the factorial grid, so each pick is scored by its factorial value. A pick hits when that value lies within 0.5 % or 0.2 ps, whichever is larger, of the factorial worst, which is the convergence tolerance of a single point. Corners inside that band tie with the worst, count as hits and are listed. OFAT's hit rate is reported and never required. For every OFAT miss the report names each factor where OFAT left the worst corner and what that level costs at the worst corner.

Asinh rather than ln is fitted because a slow input edge into a fast corner can move the output past 50 % before the input, and such a delay is negative.

## Sign-off sets

A setup sign-off runs over the slow set of a supply point and a hold sign-off over its fast set. Below 1.8 V the kit's sf section slows the `pfet_01v8` far more than ss does and fs slows the `nfet_01v8`, so at `near` each set holds the skewed libraries beside its ss or ff pair:

| Set | Libraries at `near` |
|---|---|
| slow (setup) | ss, sf and fs at 0.72 V, each at -40 and 125 C |
| fast (hold) | ff, sf and fs at 0.88 V, each at -40 and 125 C |

At `mid` and `nom` no sf or fs library is written yet (`plan:skewed_mid_nom`), so their sets hold the ss or ff pair alone. Every set is measured from the written libraries themselves. For each arc, side state and edge, each library of the set is looked up in the `when` group of that state at the slew and load of the factorial worst (slow set) or best (fast set), bilinearly and carried on linearly past its own slew index as OpenSTA does. The set's slowest or fastest library is compared with the factorial value, so a library that misses the corner that it stands for shows. A set whose library is missing, or lacks a cell that its summary (`lib/etlow_CORNER.csv`) does not list as left out, is not measured and the command fails. A cell that the summary lists as left out (it stands on the pending list as `etlow:liberty:CELL/CORNER/present`) leaves the set unmeasured on that cell's arcs: they are never counted as met, the report lists them with the closest of the other libraries, and each stands on the pending list under its `study:corners:` key until the library holds the cell. A missing or garbled summary fails. A shortfall beyond the tie band stands on the pending list under `study:corners:ARC/EDGE/SUPPLY/slow` or `.../fast` with its measured distance. The factorial drives every corner with the typical library's input edge while each library takes its own, so a small part of a difference is the edge.

## CI

CI runs the factorial and both searches for `etlow_nand2_1` at `near` and compares every figure with `reports/corners.csv` (same corners, counts and hits, delays within 1 % or 0.5 ps). The planted fault `worst_pick_swapped` exchanges the largest and the smallest pick, and `tests/test_search.py` and `tests/test_corners.py` must fail under it. The planted fault `set_pick_swapped` makes the slow set take its fastest library and the fast set its slowest, and `tests/test_corners.py` must fail under it.
