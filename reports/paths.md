<!-- etlow paths --library lib/etlow_tt_025C_1v80.lib lib/etlow_tt_025C_1v20.lib lib/etlow_tt_025C_0v80.lib lib/etlow_ss_n40C_0v72.lib lib/etlow_ss_125C_0v72.lib lib/etlow_ff_n40C_0v88.lib lib/etlow_sf_n40C_0v72.lib lib/etlow_sf_125C_0v72.lib lib/etlow_fs_n40C_0v72.lib lib/etlow_fs_n40C_0v88.lib --out build/paths/all --rows reports/paths.csv --report reports/paths.md wrote this report (commit 7cddc3b, ngspice-45) -->

# Timed paths

Each design is mapped onto the library by Yosys (`abc -liberty`) or read as written, made legal by OpenROAD's `repair_design` where it was synthesised, and timed by OpenSTA with every wire as a pi of 10 um of met1 to each load, read from SPEF. Every primary input is driven through `etlow_buf_1` at the middle of its slew index, and every output carries 4 fF. ngspice runs the same netlist, wires and driving cells with the side inputs held as the sensitising vector sets them, and OpenSTA takes those levels as case analysis. A delay runs from the first stage's input pin to the endpoint, so the driving cell's own delay is left out of both. The error is OpenSTA's delay less ngspice's, over ngspice's. The gate is 10 %, our goal 5 %. The worst-state column is OpenSTA without case analysis, which takes the slowest side state of each arc, and the SDF column is a fresh OpenSTA on the written SDF. The longest of each design in that column is marked as its worst path.

## `etlow_tt_025C_1v80`

| Design | Endpoint | Edge | From | Stages | OpenSTA (ps) | ngspice (ps) | Error | Worst state | SDF (ps) | Worst stage |
|---|---|---|---|---|---|---|---|---|---|---|
| chain | `y` (worst path) | rise | `a` rise | 18 | 1808.4 | 1737.8 | +4.07 % | +6.13 % | 1808.4 | `aoi_b10/B1` +14.1 % (slew +5.5 %) |
| chain | `y` | fall | `a` fall | 18 | 1756.9 | 1708.9 | +2.81 % | +3.72 % | 1756.9 | `aoi_b01/B1` +12.0 % (slew +22.0 %) |
| adder4 | `cout` | rise | `b[0]` rise | 12 | 1098.1 | 1056.1 | +3.97 % | +3.97 % | 1098.1 | `_64_/A2` +11.4 % (slew +9.9 %) |
| adder4 | `cout` | fall | `b[0]` fall | 12 | 997.6 | 979.2 | +1.88 % | +1.88 % | 997.6 | `_69_/A` +9.5 % (slew +10.9 %) |
| adder4 | `sum[0]` | rise | `b[0]` fall | 8 | 567.0 | 559.3 | +1.39 % | +1.39 % | 567.0 | `_63_/B` +6.7 % (slew -1.6 %) |
| adder4 | `sum[0]` | fall | `b[0]` rise | 8 | 549.2 | 542.5 | +1.23 % | +1.23 % | 549.2 | `_60_/B` +5.1 % (slew -5.9 %) |
| adder4 | `sum[1]` | rise | `b[0]` fall | 8 | 589.4 | 574.2 | +2.65 % | +2.65 % | 589.4 | `_69_/A` +9.5 % (slew +10.9 %) |
| adder4 | `sum[1]` | fall | `b[0]` rise | 8 | 671.2 | 636.3 | +5.49 % | +5.49 % | 671.2 | `_64_/A2` +11.4 % (slew +9.9 %) |
| adder4 | `sum[2]` | rise | `b[0]` fall | 11 | 887.6 | 868.9 | +2.16 % | +2.16 % | 887.6 | `_69_/A` +9.5 % (slew +10.9 %) |
| adder4 | `sum[2]` | fall | `b[0]` rise | 11 | 966.3 | 929.3 | +3.99 % | +3.99 % | 966.3 | `_64_/A2` +11.4 % (slew +9.9 %) |
| adder4 | `sum[3]` | rise | `b[0]` rise | 12 | 1060.9 | 1019.9 | +4.02 % | +4.02 % | 1060.9 | `_64_/A2` +11.4 % (slew +9.9 %) |
| adder4 | `sum[3]` (worst path) | fall | `b[0]` rise | 13 | 1135.0 | 1091.1 | +4.02 % | +4.02 % | 1135.0 | `_64_/A2` +11.4 % (slew +9.9 %) |
| parity8 | `odd` | rise | `d[1]` fall | 9 | 707.3 | 706.8 | +0.07 % | +0.07 % | 707.3 | `_92_/A` +5.3 % (slew -6.3 %) |
| parity8 | `odd` (worst path) | fall | `d[1]` rise | 9 | 714.8 | 717.2 | -0.34 % | -0.34 % | 714.8 | `_84_/B` -5.7 % (slew -0.5 %) |
| fanout | `y[0]` | rise | `s` rise | 10 | 954.0 | 949.9 | +0.42 % | +0.42 % | 954.0 | `max_cap43/A` +3.6 % (slew +7.7 %) |
| fanout | `y[0]` | fall | `s` fall | 10 | 1095.2 | 1039.0 | +5.40 % | +5.40 % | 1095.2 | `max_cap43/A` +16.0 % (slew +21.0 %) |
| fanout | `y[1]` | rise | `s` rise | 9 | 859.2 | 854.0 | +0.61 % | +0.61 % | 859.2 | `max_cap43/A` +3.6 % (slew +7.7 %) |
| fanout | `y[1]` | fall | `s` fall | 9 | 987.1 | 932.2 | +5.90 % | +5.90 % | 987.1 | `max_cap43/A` +16.0 % (slew +21.0 %) |
| fanout | `y[2]` | rise | `s` rise | 10 | 954.0 | 949.9 | +0.42 % | +0.42 % | 954.0 | `max_cap43/A` +3.6 % (slew +7.7 %) |
| fanout | `y[2]` | fall | `s` fall | 10 | 1095.2 | 1039.0 | +5.40 % | +5.40 % | 1095.2 | `max_cap43/A` +16.0 % (slew +21.0 %) |
| fanout | `y[3]` | rise | `s` rise | 11 | 1048.7 | 1045.9 | +0.27 % | +0.27 % | 1048.7 | `max_cap43/A` +3.6 % (slew +7.7 %) |
| fanout | `y[3]` (worst path) | fall | `s` fall | 11 | 1203.2 | 1145.8 | +5.00 % | +5.00 % | 1203.2 | `max_cap43/A` +16.0 % (slew +21.0 %) |
| fanout | `y[4]` | rise | `s` rise | 9 | 859.2 | 854.0 | +0.61 % | +0.61 % | 859.2 | `max_cap43/A` +3.6 % (slew +7.7 %) |
| fanout | `y[4]` | fall | `s` fall | 9 | 987.1 | 932.2 | +5.90 % | +5.90 % | 987.1 | `max_cap43/A` +16.0 % (slew +21.0 %) |
| fanout | `y[5]` | rise | `s` rise | 10 | 954.0 | 949.9 | +0.42 % | +0.42 % | 954.0 | `max_cap43/A` +3.6 % (slew +7.7 %) |
| fanout | `y[5]` | fall | `s` fall | 10 | 1095.2 | 1039.0 | +5.40 % | +5.40 % | 1095.2 | `max_cap43/A` +16.0 % (slew +21.0 %) |
| fanout | `y[6]` | rise | `s` rise | 11 | 1048.7 | 1045.9 | +0.27 % | +0.27 % | 1048.7 | `max_cap43/A` +3.6 % (slew +7.7 %) |
| fanout | `y[6]` | fall | `s` fall | 11 | 1203.2 | 1145.8 | +5.00 % | +5.00 % | 1203.2 | `max_cap43/A` +16.0 % (slew +21.0 %) |
| fanout | `y[7]` | rise | `s` rise | 9 | 862.2 | 852.4 | +1.16 % | +1.16 % | 862.2 | `max_cap52/A` +3.5 % (slew +7.7 %) |
| fanout | `y[7]` | fall | `s` fall | 9 | 996.6 | 926.6 | +7.55 % | +7.55 % | 996.6 | `max_cap52/A` +16.0 % (slew +21.0 %) |
| fanout | `z[0]` | rise | `s` rise | 8 | 665.0 | 652.1 | +1.98 % | +1.98 % | 665.0 | `_44_/A` +5.9 % (slew +1.7 %) |
| fanout | `z[0]` | fall | `s` fall | 8 | 788.9 | 717.6 | +9.93 % | +9.93 % | 788.9 | `max_cap46/A` +16.8 % (slew +20.7 %) |
| fanout | `z[10]` | rise | `s` rise | 8 | 665.0 | 652.1 | +1.98 % | +1.98 % | 665.0 | `_24_/A` +5.9 % (slew +1.7 %) |
| fanout | `z[10]` | fall | `s` fall | 8 | 788.9 | 717.6 | +9.93 % | +9.93 % | 788.9 | `max_cap46/A` +16.8 % (slew +20.7 %) |
| fanout | `z[11]` | rise | `s` rise | 7 | 564.3 | 558.9 | +0.96 % | +0.96 % | 564.3 | `max_cap52/A` +3.5 % (slew +7.7 %) |
| fanout | `z[11]` | fall | `s` fall | 7 | 661.8 | 622.2 | +6.37 % | +6.37 % | 661.8 | `max_cap52/A` +16.0 % (slew +21.0 %) |
| fanout | `z[12]` | rise | `s` rise | 9 | 759.8 | 748.1 | +1.56 % | +1.56 % | 759.8 | `_20_/A` +5.8 % (slew +1.7 %) |
| fanout | `z[12]` | fall | `s` fall | 9 | 896.9 | 824.4 | +8.79 % | +8.79 % | 896.9 | `max_cap52/A` +16.0 % (slew +21.0 %) |
| fanout | `z[13]` | rise | `s` rise | 9 | 756.8 | 749.3 | +1.00 % | +1.00 % | 756.8 | `max_cap52/A` +3.5 % (slew +7.7 %) |
| fanout | `z[13]` | fall | `s` fall | 9 | 887.3 | 830.3 | +6.87 % | +6.87 % | 887.3 | `max_cap52/A` +16.0 % (slew +21.0 %) |
| fanout | `z[14]` | rise | `s` rise | 4 | 273.9 | 274.0 | -0.05 % | -0.05 % | 273.9 | `_16_/A` +2.1 % (slew -0.9 %) |
| fanout | `z[14]` | fall | `s` fall | 4 | 318.9 | 312.8 | +1.94 % | +1.94 % | 318.9 | `max_cap63/A` +2.5 % (slew +0.3 %) |
| fanout | `z[15]` | rise | `s` rise | 9 | 759.8 | 748.1 | +1.56 % | +1.56 % | 759.8 | `_53_/A` +5.8 % (slew +1.7 %) |
| fanout | `z[15]` | fall | `s` fall | 9 | 896.9 | 824.4 | +8.79 % | +8.79 % | 896.9 | `max_cap52/A` +16.0 % (slew +21.0 %) |
| fanout | `z[1]` | rise | `s` rise | 6 | 466.4 | 464.4 | +0.43 % | +0.43 % | 466.4 | `_42_/A` +2.1 % (slew -0.8 %) |
| fanout | `z[1]` | fall | `s` fall | 6 | 544.4 | 520.9 | +4.50 % | +4.50 % | 544.4 | `max_cap45/A` +12.9 % (slew +20.7 %) |
| fanout | `z[2]` | rise | `s` rise | 7 | 564.3 | 558.9 | +0.96 % | +0.96 % | 564.3 | `max_cap52/A` +3.5 % (slew +7.7 %) |
| fanout | `z[2]` | fall | `s` fall | 7 | 661.8 | 622.2 | +6.37 % | +6.37 % | 661.8 | `max_cap52/A` +16.0 % (slew +21.0 %) |
| fanout | `z[3]` | rise | `s` rise | 5 | 371.7 | 368.4 | +0.88 % | +0.88 % | 371.7 | `_38_/A` +2.1 % (slew -0.8 %) |
| fanout | `z[3]` | fall | `s` fall | 5 | 436.4 | 414.1 | +5.38 % | +5.38 % | 436.4 | `max_cap63/A` +12.9 % (slew +20.6 %) |
| fanout | `z[4]` | rise | `s` rise | 5 | 368.6 | 370.0 | -0.37 % | -0.37 % | 368.6 | `_36_/A` +2.1 % (slew -0.9 %) |
| fanout | `z[4]` | fall | `s` fall | 5 | 426.9 | 419.7 | +1.73 % | +1.73 % | 426.9 | `max_cap62/A` +2.5 % (slew +0.4 %) |
| fanout | `z[5]` | rise | `s` rise | 7 | 567.2 | 557.6 | +1.71 % | +1.71 % | 567.2 | `_34_/A` +5.9 % (slew +1.7 %) |
| fanout | `z[5]` | fall | `s` fall | 7 | 671.4 | 616.3 | +8.94 % | +8.94 % | 671.4 | `max_cap34/A` +16.8 % (slew +20.7 %) |
| fanout | `z[6]` | rise | `s` rise | 7 | 567.2 | 557.6 | +1.71 % | +1.71 % | 567.2 | `_32_/A` +5.9 % (slew +1.7 %) |
| fanout | `z[6]` | fall | `s` fall | 7 | 671.4 | 616.3 | +8.94 % | +8.94 % | 671.4 | `max_cap34/A` +16.8 % (slew +20.7 %) |
| fanout | `z[7]` | rise | `s` rise | 5 | 368.6 | 370.0 | -0.37 % | -0.37 % | 368.6 | `_30_/A` +2.1 % (slew -0.9 %) |
| fanout | `z[7]` | fall | `s` fall | 5 | 426.9 | 419.7 | +1.73 % | +1.73 % | 426.9 | `max_cap45/A` +2.5 % (slew +0.4 %) |
| fanout | `z[8]` | rise | `s` rise | 6 | 466.4 | 464.4 | +0.43 % | +0.43 % | 466.4 | `_28_/A` +2.1 % (slew -0.8 %) |
| fanout | `z[8]` | fall | `s` fall | 6 | 544.4 | 520.9 | +4.50 % | +4.50 % | 544.4 | `max_cap62/A` +12.9 % (slew +20.7 %) |
| fanout | `z[9]` | rise | `s` rise | 7 | 564.2 | 558.9 | +0.96 % | +0.96 % | 564.3 | `max_cap44/A` +3.5 % (slew +7.7 %) |
| fanout | `z[9]` | fall | `s` fall | 7 | 661.8 | 622.2 | +6.38 % | +6.38 % | 661.8 | `max_cap44/A` +16.0 % (slew +21.0 %) |
| passthrough | `k` |  | `` | 0 | | | held at 0 by an assign, not timed | | | |
| passthrough | `w` | rise | `c` fall | 2 | 156.0 | 154.5 | +1.00 % | +1.00 % | 156.0 | `_0_/B` +2.2 % (slew -4.4 %) |
| passthrough | `w` | fall | `c` rise | 2 | 146.8 | 148.0 | -0.81 % | -0.81 % | 146.8 | `_0_/B` -3.4 % (slew -0.8 %) |
| passthrough | `y` | rise | `a` rise | 1 | 69.9 | 70.6 | -0.99 % | -0.99 % | 69.9 | `_3_/A` -1.0 % (slew -3.5 %) |
| passthrough | `y` | fall | `a` fall | 1 | 71.4 | 71.9 | -0.68 % | -0.68 % | 71.4 | `_3_/A` -0.7 % (slew -2.1 %) |
| passthrough | `z` (worst path) | rise | `c` fall | 3 | 237.6 | 236.9 | +0.31 % | +0.31 % | 237.6 | `_0_/B` +2.2 % (slew -4.4 %) |
| passthrough | `z` | fall | `c` rise | 3 | 226.1 | 228.8 | -1.15 % | -1.15 % | 226.1 | `_0_/B` -3.4 % (slew -0.8 %) |

weak: not legal (buf_1/X max capacitance 0.0263 against 0.02; buf_2/X max capacitance 0.0263 against 0.02; buf_3/X max capacitance 0.0263 against 0.02), because etlow_inv_4's input takes 24.0 fF at tt_025C_1v80 and 19.1 fF at tt_025C_1v20, which with 1.7 fF of wire is past the 20 fF max_capacitance of etlow_buf_1.

Made legal by `repair_design` at a margin of 0 % (adder4), 0 % (parity8), 0 % (fanout), 0 % (passthrough).

Paths beyond the goal of 5 %, with every stage's delay and output slew error:

- adder4 `sum[1]` fall, +5.49 %: `input5/A` +1.9 % (-4.7 %), `_52_/A` -4.2 % (-0.9 %), `_60_/B` +5.2 % (-5.9 %), `_64_/A2` +11.4 % (+9.9 %), `_65_/A` +7.0 % (+4.1 %), `_69_/A` +10.9 % (+4.0 %), `_90_/A` +0.4 % (+4.9 %), `_91_/A` +2.5 % (+1.4 %)
- fanout `y[0]` fall, +5.40 %: `input33/A` +1.9 % (-1.7 %), `max_cap53/A` +1.1 % (-1.9 %), `max_cap45/A` +12.9 % (+20.7 %), `max_cap44/A` +16.0 % (+21.0 %), `max_cap43/A` +16.0 % (+21.0 %), `max_cap42/A` +4.0 % (-1.5 %), `max_cap41/A` +1.2 % (-1.8 %), `max_cap40/A` +1.1 % (-1.8 %), `max_cap39/A` +1.6 % (-2.7 %), `_52_/S` -0.8 % (-0.4 %)
- fanout `y[1]` fall, +5.90 %: `input33/A` +1.9 % (-1.7 %), `max_cap53/A` +1.1 % (-1.9 %), `max_cap45/A` +12.9 % (+20.7 %), `max_cap44/A` +16.0 % (+21.0 %), `max_cap43/A` +16.0 % (+21.0 %), `max_cap42/A` +4.0 % (-1.5 %), `max_cap59/A` +1.2 % (-1.8 %), `max_cap58/A` +1.6 % (-2.7 %), `_51_/S` -0.8 % (-0.4 %)
- fanout `y[2]` fall, +5.40 %: `input33/A` +1.9 % (-1.7 %), `max_cap53/A` +1.1 % (-1.9 %), `max_cap45/A` +12.9 % (+20.7 %), `max_cap44/A` +16.0 % (+21.0 %), `max_cap43/A` +16.0 % (+21.0 %), `max_cap42/A` +4.0 % (-1.5 %), `max_cap41/A` +1.2 % (-1.8 %), `max_cap40/A` +1.1 % (-1.8 %), `max_cap54/A` +1.6 % (-2.7 %), `_50_/S` -0.8 % (-0.4 %)
- fanout `y[3]` fall, +5.00 %: `input33/A` +1.9 % (-1.7 %), `max_cap53/A` +1.1 % (-1.9 %), `max_cap45/A` +12.9 % (+20.7 %), `max_cap44/A` +16.0 % (+21.0 %), `max_cap43/A` +16.0 % (+21.0 %), `max_cap42/A` +4.0 % (-1.5 %), `max_cap59/A` +1.2 % (-1.8 %), `max_cap38/A` +1.1 % (-1.8 %), `max_cap37/A` +1.1 % (-1.9 %), `max_cap55/A` +1.6 % (-2.7 %), `_49_/S` -0.8 % (-0.4 %)
- fanout `y[4]` fall, +5.90 %: `input33/A` +1.9 % (-1.7 %), `max_cap53/A` +1.1 % (-1.9 %), `max_cap45/A` +12.9 % (+20.7 %), `max_cap44/A` +16.0 % (+21.0 %), `max_cap43/A` +16.0 % (+21.0 %), `max_cap42/A` +4.0 % (-1.5 %), `max_cap41/A` +1.2 % (-1.8 %), `max_cap56/A` +1.6 % (-2.7 %), `_48_/S` -0.8 % (-0.4 %)
- fanout `y[5]` fall, +5.40 %: `input33/A` +1.9 % (-1.7 %), `max_cap53/A` +1.1 % (-1.9 %), `max_cap45/A` +12.9 % (+20.7 %), `max_cap44/A` +16.0 % (+21.0 %), `max_cap43/A` +16.0 % (+21.0 %), `max_cap42/A` +4.0 % (-1.5 %), `max_cap59/A` +1.2 % (-1.8 %), `max_cap38/A` +1.1 % (-1.8 %), `max_cap57/A` +1.6 % (-2.7 %), `_47_/S` -0.8 % (-0.4 %)
- fanout `y[6]` fall, +5.00 %: `input33/A` +1.9 % (-1.7 %), `max_cap53/A` +1.1 % (-1.9 %), `max_cap45/A` +12.9 % (+20.7 %), `max_cap44/A` +16.0 % (+21.0 %), `max_cap43/A` +16.0 % (+21.0 %), `max_cap42/A` +4.0 % (-1.5 %), `max_cap59/A` +1.2 % (-1.8 %), `max_cap38/A` +1.1 % (-1.8 %), `max_cap37/A` +1.1 % (-1.9 %), `max_cap36/A` +1.6 % (-2.7 %), `_46_/S` -0.8 % (-0.4 %)
- fanout `y[7]` fall, +7.55 %: `input33/A` +1.9 % (-1.7 %), `max_cap63/A` +12.8 % (+20.6 %), `max_cap52/A` +16.0 % (+21.0 %), `max_cap51/A` +4.0 % (-1.5 %), `max_cap50/A` +12.9 % (+20.7 %), `max_cap49/A` +4.0 % (-1.5 %), `max_cap60/A` +12.9 % (+20.7 %), `max_cap47/A` +4.2 % (-2.5 %), `_55_/S` -0.8 % (-0.4 %)
- fanout `z[0]` fall, +9.93 %: `input33/A` +1.9 % (-1.7 %), `max_cap63/A` +12.8 % (+20.6 %), `max_cap52/A` +16.0 % (+21.0 %), `max_cap51/A` +4.0 % (-1.5 %), `max_cap61/A` +12.9 % (+20.6 %), `max_cap46/A` +16.8 % (+20.7 %), `_44_/A` +6.1 % (+9.2 %), `_45_/A` +3.1 % (+1.7 %)
- fanout `z[10]` fall, +9.93 %: `input33/A` +1.9 % (-1.7 %), `max_cap63/A` +12.8 % (+20.6 %), `max_cap52/A` +16.0 % (+21.0 %), `max_cap51/A` +4.0 % (-1.5 %), `max_cap61/A` +12.9 % (+20.6 %), `max_cap46/A` +16.8 % (+20.7 %), `_24_/A` +6.1 % (+9.2 %), `_25_/A` +3.1 % (+1.7 %)
- fanout `z[11]` fall, +6.37 %: `input33/A` +1.9 % (-1.7 %), `max_cap63/A` +12.8 % (+20.6 %), `max_cap52/A` +16.0 % (+21.0 %), `max_cap51/A` +4.0 % (-1.5 %), `max_cap61/A` +2.6 % (+0.4 %), `_22_/A` +0.6 % (+7.3 %), `_23_/A` +2.4 % (+1.2 %)
- fanout `z[12]` fall, +8.79 %: `input33/A` +1.9 % (-1.7 %), `max_cap63/A` +12.8 % (+20.6 %), `max_cap52/A` +16.0 % (+21.0 %), `max_cap51/A` +4.0 % (-1.5 %), `max_cap50/A` +12.9 % (+20.7 %), `max_cap49/A` +4.0 % (-1.5 %), `max_cap48/A` +13.9 % (+20.4 %), `_20_/A` +6.1 % (+9.1 %), `_21_/A` +3.0 % (+1.7 %)
- fanout `z[13]` fall, +6.87 %: `input33/A` +1.9 % (-1.7 %), `max_cap63/A` +12.8 % (+20.6 %), `max_cap52/A` +16.0 % (+21.0 %), `max_cap51/A` +4.0 % (-1.5 %), `max_cap50/A` +12.9 % (+20.7 %), `max_cap49/A` +4.0 % (-1.5 %), `max_cap60/A` +2.6 % (+0.4 %), `_18_/A` +0.6 % (+7.3 %), `_19_/A` +2.4 % (+1.2 %)
- fanout `z[15]` fall, +8.79 %: `input33/A` +1.9 % (-1.7 %), `max_cap63/A` +12.8 % (+20.6 %), `max_cap52/A` +16.0 % (+21.0 %), `max_cap51/A` +4.0 % (-1.5 %), `max_cap50/A` +12.9 % (+20.7 %), `max_cap49/A` +4.0 % (-1.5 %), `max_cap48/A` +13.9 % (+20.4 %), `_53_/A` +6.1 % (+9.1 %), `_54_/A` +3.0 % (+1.7 %)
- fanout `z[2]` fall, +6.37 %: `input33/A` +1.9 % (-1.7 %), `max_cap63/A` +12.8 % (+20.6 %), `max_cap52/A` +16.0 % (+21.0 %), `max_cap51/A` +4.0 % (-1.5 %), `max_cap50/A` +2.6 % (+0.4 %), `_40_/A` +0.6 % (+7.3 %), `_41_/A` +2.4 % (+1.2 %)
- fanout `z[3]` fall, +5.38 %: `input33/A` +1.9 % (-1.7 %), `max_cap63/A` +12.9 % (+20.6 %), `max_cap52/A` +5.3 % (+0.6 %), `_38_/A` +0.6 % (+7.3 %), `_39_/A` +2.4 % (+1.2 %)
- fanout `z[5]` fall, +8.94 %: `input33/A` +1.9 % (-1.7 %), `max_cap53/A` +1.1 % (-1.9 %), `max_cap62/A` +12.9 % (+20.7 %), `max_cap35/A` +16.0 % (+21.0 %), `max_cap34/A` +16.8 % (+20.7 %), `_34_/A` +6.1 % (+9.2 %), `_35_/A` +3.1 % (+1.7 %)
- fanout `z[6]` fall, +8.94 %: `input33/A` +1.9 % (-1.7 %), `max_cap53/A` +1.1 % (-1.9 %), `max_cap62/A` +12.9 % (+20.7 %), `max_cap35/A` +16.0 % (+21.0 %), `max_cap34/A` +16.8 % (+20.7 %), `_32_/A` +6.1 % (+9.2 %), `_33_/A` +3.1 % (+1.7 %)
- fanout `z[9]` fall, +6.38 %: `input33/A` +1.9 % (-1.7 %), `max_cap53/A` +1.1 % (-1.9 %), `max_cap45/A` +12.9 % (+20.7 %), `max_cap44/A` +16.0 % (+21.0 %), `max_cap43/A` +5.3 % (+0.6 %), `_26_/A` +0.6 % (+7.3 %), `_27_/A` +2.4 % (+1.2 %)

## `etlow_tt_025C_1v20`

| Design | Endpoint | Edge | From | Stages | OpenSTA (ps) | ngspice (ps) | Error | Worst state | SDF (ps) | Worst stage |
|---|---|---|---|---|---|---|---|---|---|---|
| chain | `y` (worst path) | rise | `a` rise | 18 | 4226.5 | 4115.6 | +2.69 % | +4.39 % | 4226.5 | `aoi_b01/B1` +13.7 % (slew +29.2 %) |
| chain | `y` | fall | `a` fall | 18 | 4153.6 | 4113.8 | +0.97 % | +1.66 % | 4153.6 | `aoi_b01/B1` +7.1 % (slew +14.0 %) |
| adder4 | `cout` | rise | `b[0]` rise | 12 | 2563.5 | 2534.4 | +1.15 % | +1.15 % | 2563.5 | `_52_/A` -7.9 % (slew -2.0 %) |
| adder4 | `cout` | fall | `b[0]` fall | 12 | 2385.4 | 2403.3 | -0.75 % | -0.75 % | 2385.4 | `_69_/A` +8.2 % (slew +4.8 %) |
| adder4 | `sum[0]` | rise | `b[0]` fall | 8 | 1322.4 | 1328.8 | -0.48 % | -0.48 % | 1322.4 | `_93_/A` +5.5 % (slew +1.1 %) |
| adder4 | `sum[0]` | fall | `b[0]` rise | 8 | 1296.5 | 1309.4 | -0.99 % | -0.99 % | 1296.5 | `_52_/A` -7.9 % (slew -2.0 %) |
| adder4 | `sum[1]` | rise | `b[0]` fall | 8 | 1424.8 | 1418.8 | +0.42 % | +0.42 % | 1424.8 | `_69_/A` +8.2 % (slew +4.8 %) |
| adder4 | `sum[1]` | fall | `b[0]` rise | 8 | 1568.1 | 1528.3 | +2.60 % | +2.60 % | 1568.1 | `_52_/A` -7.9 % (slew -2.0 %) |
| adder4 | `sum[2]` | rise | `b[0]` fall | 11 | 2120.7 | 2127.4 | -0.31 % | -0.31 % | 2120.7 | `_69_/A` +8.2 % (slew +4.8 %) |
| adder4 | `sum[2]` | fall | `b[0]` rise | 11 | 2260.2 | 2232.1 | +1.26 % | +1.26 % | 2260.2 | `_52_/A` -7.9 % (slew -2.0 %) |
| adder4 | `sum[3]` | rise | `b[0]` fall | 13 | 2476.4 | 2491.0 | -0.59 % | -0.59 % | 2476.4 | `_69_/A` +8.2 % (slew +4.8 %) |
| adder4 | `sum[3]` (worst path) | fall | `b[0]` rise | 13 | 2650.7 | 2618.8 | +1.22 % | +1.22 % | 2650.7 | `_52_/A` -7.9 % (slew -2.0 %) |
| parity8 | `odd` | rise | `d[1]` fall | 9 | 1654.3 | 1686.9 | -1.93 % | -1.93 % | 1654.3 | `_73_/B` -7.9 % (slew -1.5 %) |
| parity8 | `odd` (worst path) | fall | `d[1]` rise | 9 | 1669.0 | 1703.0 | -2.00 % | -2.00 % | 1669.0 | `_92_/A` -6.5 % (slew -0.3 %) |
| fanout | `y[0]` | rise | `s` rise | 10 | 2312.1 | 2346.6 | -1.47 % | -1.47 % | 2312.1 | `max_cap41/A` -4.2 % (slew -4.1 %) |
| fanout | `y[0]` (worst path) | fall | `s` fall | 10 | 2531.7 | 2479.3 | +2.11 % | +2.11 % | 2531.7 | `max_cap43/A` +9.6 % (slew +14.8 %) |
| fanout | `y[1]` | rise | `s` rise | 8 | 1865.9 | 1885.8 | -1.05 % | -1.05 % | 1865.9 | `max_cap58/A` -4.0 % (slew -4.5 %) |
| fanout | `y[1]` | fall | `s` fall | 8 | 2046.9 | 1989.6 | +2.88 % | +2.88 % | 2046.9 | `max_cap43/A` +9.6 % (slew +14.8 %) |
| fanout | `y[2]` | rise | `s` rise | 10 | 2312.1 | 2346.6 | -1.47 % | -1.47 % | 2312.1 | `max_cap41/A` -4.2 % (slew -4.1 %) |
| fanout | `y[2]` | fall | `s` fall | 10 | 2531.7 | 2479.3 | +2.11 % | +2.11 % | 2531.7 | `max_cap43/A` +9.6 % (slew +14.8 %) |
| fanout | `y[3]` | rise | `s` rise | 10 | 2312.1 | 2346.6 | -1.47 % | -1.47 % | 2312.1 | `max_cap38/A` -4.2 % (slew -4.1 %) |
| fanout | `y[3]` | fall | `s` fall | 10 | 2531.7 | 2479.3 | +2.11 % | +2.11 % | 2531.7 | `max_cap43/A` +9.6 % (slew +14.8 %) |
| fanout | `y[4]` | rise | `s` rise | 9 | 2089.0 | 2116.2 | -1.29 % | -1.29 % | 2089.0 | `max_cap41/A` -4.2 % (slew -4.1 %) |
| fanout | `y[4]` | fall | `s` fall | 9 | 2289.4 | 2234.4 | +2.46 % | +2.46 % | 2289.4 | `max_cap43/A` +9.6 % (slew +14.8 %) |
| fanout | `y[5]` | rise | `s` rise | 9 | 2089.0 | 2116.2 | -1.29 % | -1.29 % | 2089.0 | `max_cap38/A` -4.2 % (slew -4.1 %) |
| fanout | `y[5]` | fall | `s` fall | 9 | 2289.4 | 2234.4 | +2.46 % | +2.46 % | 2289.4 | `max_cap43/A` +9.6 % (slew +14.8 %) |
| fanout | `y[6]` | rise | `s` rise | 10 | 2312.1 | 2346.6 | -1.47 % | -1.47 % | 2312.1 | `max_cap38/A` -4.2 % (slew -4.1 %) |
| fanout | `y[6]` | fall | `s` fall | 10 | 2531.7 | 2479.3 | +2.11 % | +2.11 % | 2531.7 | `max_cap43/A` +9.6 % (slew +14.8 %) |
| fanout | `y[7]` | rise | `s` rise | 9 | 2044.2 | 2056.7 | -0.61 % | -0.61 % | 2044.2 | `max_cap62/A` -2.0 % (slew +4.6 %) |
| fanout | `y[7]` | fall | `s` fall | 9 | 2242.2 | 2159.3 | +3.84 % | +3.84 % | 2242.2 | `max_cap52/A` +9.5 % (slew +14.8 %) |
| fanout | `z[0]` | rise | `s` rise | 8 | 1577.0 | 1578.1 | -0.07 % | -0.07 % | 1577.0 | `_44_/A` +3.0 % (slew +0.4 %) |
| fanout | `z[0]` | fall | `s` fall | 8 | 1757.1 | 1670.4 | +5.19 % | +5.19 % | 1757.1 | `max_cap52/A` +9.5 % (slew +14.8 %) |
| fanout | `z[10]` | rise | `s` rise | 8 | 1577.0 | 1578.1 | -0.07 % | -0.07 % | 1577.0 | `_24_/A` +3.0 % (slew +0.4 %) |
| fanout | `z[10]` | fall | `s` fall | 8 | 1757.1 | 1670.4 | +5.19 % | +5.19 % | 1757.1 | `max_cap52/A` +9.5 % (slew +14.8 %) |
| fanout | `z[11]` | rise | `s` rise | 7 | 1338.8 | 1353.5 | -1.09 % | -1.09 % | 1338.8 | `_23_/A` -3.3 % (slew -6.6 %) |
| fanout | `z[11]` | fall | `s` fall | 7 | 1481.1 | 1442.6 | +2.67 % | +2.67 % | 1481.1 | `max_cap52/A` +9.5 % (slew +14.8 %) |
| fanout | `z[12]` | rise | `s` rise | 9 | 1800.1 | 1808.6 | -0.47 % | -0.47 % | 1800.1 | `_20_/A` +2.9 % (slew +0.4 %) |
| fanout | `z[12]` | fall | `s` fall | 9 | 1999.5 | 1915.3 | +4.40 % | +4.40 % | 1999.5 | `max_cap52/A` +9.5 % (slew +14.8 %) |
| fanout | `z[13]` | rise | `s` rise | 9 | 1792.7 | 1811.3 | -1.03 % | -1.03 % | 1792.7 | `_19_/A` -3.3 % (slew -6.6 %) |
| fanout | `z[13]` | fall | `s` fall | 9 | 1982.9 | 1924.3 | +3.04 % | +3.04 % | 1982.9 | `max_cap52/A` +9.5 % (slew +14.8 %) |
| fanout | `z[14]` | rise | `s` rise | 4 | 654.1 | 668.4 | -2.13 % | -2.13 % | 654.1 | `_17_/A` -3.3 % (slew -6.6 %) |
| fanout | `z[14]` | fall | `s` fall | 4 | 719.8 | 724.1 | -0.59 % | -0.59 % | 719.8 | `_16_/A` -2.6 % (slew +1.8 %) |
| fanout | `z[15]` | rise | `s` rise | 9 | 1800.1 | 1808.6 | -0.47 % | -0.47 % | 1800.1 | `_53_/A` +2.9 % (slew +0.4 %) |
| fanout | `z[15]` | fall | `s` fall | 9 | 1999.5 | 1915.3 | +4.40 % | +4.40 % | 1999.5 | `max_cap52/A` +9.5 % (slew +14.8 %) |
| fanout | `z[1]` | rise | `s` rise | 6 | 1108.0 | 1126.2 | -1.61 % | -1.61 % | 1108.0 | `_43_/A` -3.3 % (slew -6.6 %) |
| fanout | `z[1]` | fall | `s` fall | 6 | 1221.6 | 1205.8 | +1.31 % | +1.31 % | 1221.6 | `max_cap45/A` +6.0 % (slew +14.5 %) |
| fanout | `z[2]` | rise | `s` rise | 7 | 1338.8 | 1353.5 | -1.09 % | -1.09 % | 1338.8 | `_41_/A` -3.3 % (slew -6.6 %) |
| fanout | `z[2]` | fall | `s` fall | 7 | 1481.1 | 1442.6 | +2.67 % | +2.67 % | 1481.1 | `max_cap52/A` +9.5 % (slew +14.8 %) |
| fanout | `z[3]` | rise | `s` rise | 5 | 884.9 | 895.7 | -1.21 % | -1.21 % | 884.9 | `_39_/A` -3.3 % (slew -6.6 %) |
| fanout | `z[3]` | fall | `s` fall | 5 | 979.3 | 960.9 | +1.91 % | +1.91 % | 979.3 | `max_cap62/A` +6.0 % (slew +14.5 %) |
| fanout | `z[4]` | rise | `s` rise | 5 | 877.2 | 898.8 | -2.40 % | -2.40 % | 877.2 | `_37_/A` -3.3 % (slew -6.6 %) |
| fanout | `z[4]` | fall | `s` fall | 5 | 962.2 | 969.0 | -0.70 % | -0.70 % | 962.2 | `_36_/A` -2.6 % (slew +1.8 %) |
| fanout | `z[5]` | rise | `s` rise | 7 | 1346.3 | 1350.8 | -0.34 % | -0.34 % | 1346.2 | `max_cap53/A` -3.2 % (slew -3.8 %) |
| fanout | `z[5]` | fall | `s` fall | 7 | 1497.7 | 1433.6 | +4.47 % | +4.47 % | 1497.7 | `max_cap35/A` +9.5 % (slew +14.8 %) |
| fanout | `z[6]` | rise | `s` rise | 7 | 1346.3 | 1350.8 | -0.34 % | -0.34 % | 1346.2 | `max_cap53/A` -3.2 % (slew -3.8 %) |
| fanout | `z[6]` | fall | `s` fall | 7 | 1497.7 | 1433.6 | +4.47 % | +4.47 % | 1497.7 | `max_cap35/A` +9.5 % (slew +14.8 %) |
| fanout | `z[7]` | rise | `s` rise | 5 | 877.2 | 898.8 | -2.40 % | -2.40 % | 877.2 | `_31_/A` -3.3 % (slew -6.6 %) |
| fanout | `z[7]` | fall | `s` fall | 5 | 962.2 | 969.0 | -0.70 % | -0.70 % | 962.2 | `_30_/A` -2.6 % (slew +1.8 %) |
| fanout | `z[8]` | rise | `s` rise | 6 | 1108.0 | 1126.2 | -1.61 % | -1.61 % | 1108.0 | `_29_/A` -3.3 % (slew -6.6 %) |
| fanout | `z[8]` | fall | `s` fall | 6 | 1221.6 | 1205.8 | +1.31 % | +1.31 % | 1221.6 | `max_cap61/A` +6.0 % (slew +14.5 %) |
| fanout | `z[9]` | rise | `s` rise | 7 | 1338.8 | 1353.5 | -1.09 % | -1.09 % | 1338.8 | `_27_/A` -3.3 % (slew -6.6 %) |
| fanout | `z[9]` | fall | `s` fall | 7 | 1481.1 | 1442.6 | +2.67 % | +2.67 % | 1481.1 | `max_cap44/A` +9.5 % (slew +14.8 %) |
| passthrough | `k` |  | `` | 0 | | | held at 0 by an assign, not timed | | | |
| passthrough | `w` | rise | `c` fall | 2 | 355.5 | 358.3 | -0.78 % | -0.78 % | 355.5 | `input2/A` -1.9 % (slew -1.2 %) |
| passthrough | `w` | fall | `c` rise | 2 | 339.1 | 346.4 | -2.11 % | -2.11 % | 339.1 | `_0_/B` -5.0 % (slew +1.2 %) |
| passthrough | `y` | rise | `a` rise | 1 | 166.3 | 168.0 | -1.01 % | -1.01 % | 166.3 | `_3_/A` -1.0 % (slew -3.3 %) |
| passthrough | `y` | fall | `a` fall | 1 | 169.4 | 170.4 | -0.59 % | -0.59 % | 169.4 | `_3_/A` -0.6 % (slew -2.3 %) |
| passthrough | `z` (worst path) | rise | `c` fall | 3 | 561.4 | 564.3 | -0.52 % | -0.52 % | 561.4 | `input2/A` -1.9 % (slew -1.2 %) |
| passthrough | `z` | fall | `c` rise | 3 | 540.7 | 552.3 | -2.11 % | -2.11 % | 540.7 | `_0_/B` -5.0 % (slew +1.2 %) |

weak: not legal (buf_1/X max capacitance 0.0217 against 0.02; buf_2/X max capacitance 0.0217 against 0.02; buf_3/X max capacitance 0.0217 against 0.02), because etlow_inv_4's input takes 24.0 fF at tt_025C_1v80 and 19.1 fF at tt_025C_1v20, which with 1.7 fF of wire is past the 20 fF max_capacitance of etlow_buf_1.

Made legal by `repair_design` at a margin of 0 % (adder4), 0 % (parity8), 0 % (fanout), 0 % (passthrough).

Paths beyond the goal of 5 %, with every stage's delay and output slew error:

- fanout `z[0]` fall, +5.19 %: `input33/A` +0.5 % (-1.6 %), `max_cap62/A` +6.0 % (+14.5 %), `max_cap52/A` +9.5 % (+14.8 %), `max_cap51/A` +2.3 % (-1.6 %), `max_cap60/A` +6.1 % (+14.5 %), `max_cap46/A` +8.8 % (+14.0 %), `_44_/A` +2.6 % (+3.9 %), `_45_/A` +2.8 % (+1.0 %)
- fanout `z[10]` fall, +5.19 %: `input33/A` +0.5 % (-1.6 %), `max_cap62/A` +6.0 % (+14.5 %), `max_cap52/A` +9.5 % (+14.8 %), `max_cap51/A` +2.3 % (-1.6 %), `max_cap60/A` +6.1 % (+14.5 %), `max_cap46/A` +8.8 % (+14.0 %), `_24_/A` +2.6 % (+3.9 %), `_25_/A` +2.8 % (+1.0 %)

## `etlow_tt_025C_0v80`

| Design | Endpoint | Edge | From | Stages | OpenSTA (ps) | ngspice (ps) | Error | Worst state | SDF (ps) | Worst stage |
|---|---|---|---|---|---|---|---|---|---|---|
| chain | `y` (worst path) | rise | `a` rise | 18 | 30442.1 | 29725.9 | +2.41 % | +3.62 % | 30442.1 | `aoi_b01/B1` +23.8 % (slew +26.5 %) |
| chain | `y` | fall | `a` fall | 18 | 29894.3 | 29634.7 | +0.88 % | +1.40 % | 29894.3 | `inv_1/A` +8.9 % (slew +8.6 %) |
| weak | `y` | rise | `a` fall | 7 | 8773.4 | 8703.1 | +0.81 % | +0.81 % | 8773.4 | `mux/S` +8.2 % (slew +1.9 %) |
| weak | `y` (worst path) | fall | `a` rise | 7 | 9531.6 | 9475.2 | +0.60 % | +0.60 % | 9531.6 | `mux/S` +5.7 % (slew +2.0 %) |
| adder4 | `cout` | rise | `b[0]` rise | 11 | 16365.8 | 16655.8 | -1.74 % | -1.74 % | 16365.8 | `_52_/A` -9.1 % (slew +1.0 %) |
| adder4 | `cout` | fall | `b[0]` fall | 11 | 16032.1 | 16369.6 | -2.06 % | -2.06 % | 16032.1 | `_77_/B` -9.1 % (slew +11.7 %) |
| adder4 | `sum[0]` | rise | `b[0]` fall | 8 | 8843.4 | 9000.4 | -1.74 % | -1.74 % | 8843.4 | `_60_/B` -5.2 % (slew +3.1 %) |
| adder4 | `sum[0]` | fall | `b[0]` rise | 8 | 9289.7 | 9430.7 | -1.50 % | -1.50 % | 9289.7 | `_52_/A` -9.1 % (slew +1.0 %) |
| adder4 | `sum[1]` | rise | `b[0]` fall | 8 | 10362.3 | 10395.8 | -0.32 % | -0.32 % | 10362.3 | `_69_/A` +8.6 % (slew +1.7 %) |
| adder4 | `sum[1]` | fall | `b[0]` rise | 8 | 10810.7 | 10886.6 | -0.70 % | -0.70 % | 10810.6 | `_52_/A` -9.1 % (slew +1.0 %) |
| adder4 | `sum[2]` | rise | `b[0]` rise | 11 | 15026.9 | 15012.7 | +0.09 % | +0.09 % | 15026.9 | `_86_/A` +11.8 % (slew +11.2 %) |
| adder4 | `sum[2]` | fall | `b[0]` rise | 10 | 14589.6 | 14797.4 | -1.40 % | -1.40 % | 14589.6 | `_52_/A` -9.1 % (slew +1.0 %) |
| adder4 | `sum[3]` | rise | `b[0]` fall | 12 | 16611.2 | 16939.1 | -1.94 % | -1.94 % | 16611.2 | `_77_/B` -9.1 % (slew +11.7 %) |
| adder4 | `sum[3]` (worst path) | fall | `b[0]` rise | 12 | 17102.0 | 17346.6 | -1.41 % | -1.41 % | 17102.0 | `_52_/A` -9.1 % (slew +1.0 %) |
| parity8 | `odd` | rise | `d[1]` fall | 8 | 10087.9 | 10382.0 | -2.83 % | -2.83 % | 10087.9 | `_73_/B` -8.4 % (slew +14.0 %) |
| parity8 | `odd` (worst path) | fall | `d[1]` rise | 8 | 10410.5 | 10735.8 | -3.03 % | -3.03 % | 10410.5 | `_92_/A` -11.6 % (slew -2.2 %) |
| fanout | `y[0]` | rise | `s` rise | 8 | 15993.4 | 16130.5 | -0.85 % | -0.85 % | 15993.4 | `max_cap43/A` -5.4 % (slew +3.6 %) |
| fanout | `y[0]` | fall | `s` fall | 8 | 14111.5 | 14256.2 | -1.01 % | -1.01 % | 14111.5 | `max_cap38/A` -4.7 % (slew -0.3 %) |
| fanout | `y[1]` | rise | `s` rise | 6 | 11766.8 | 11946.0 | -1.50 % | -1.50 % | 11766.8 | `max_cap43/A` -5.4 % (slew +3.6 %) |
| fanout | `y[1]` | fall | `s` fall | 6 | 10492.3 | 10604.4 | -1.06 % | -1.06 % | 10492.3 | `max_cap42/A` +4.1 % (slew +10.3 %) |
| fanout | `y[2]` | rise | `s` rise | 7 | 14105.8 | 14293.2 | -1.31 % | -1.31 % | 14105.8 | `max_cap43/A` -5.4 % (slew +3.6 %) |
| fanout | `y[2]` | fall | `s` fall | 7 | 12455.9 | 12604.0 | -1.18 % | -1.18 % | 12455.9 | `max_cap39/A` -4.6 % (slew -0.6 %) |
| fanout | `y[3]` | rise | `s` rise | 8 | 16445.0 | 16640.5 | -1.17 % | -1.17 % | 16445.0 | `max_cap43/A` -5.4 % (slew +3.6 %) |
| fanout | `y[3]` | fall | `s` fall | 8 | 14419.7 | 14603.7 | -1.26 % | -1.26 % | 14419.7 | `max_cap36/A` -4.6 % (slew -0.6 %) |
| fanout | `y[4]` | rise | `s` rise | 6 | 11766.8 | 11946.0 | -1.50 % | -1.50 % | 11766.8 | `max_cap43/A` -5.4 % (slew +3.6 %) |
| fanout | `y[4]` | fall | `s` fall | 6 | 10492.3 | 10604.4 | -1.06 % | -1.06 % | 10492.3 | `max_cap42/A` +4.1 % (slew +10.3 %) |
| fanout | `y[5]` | rise | `s` rise | 7 | 14105.8 | 14293.2 | -1.31 % | -1.31 % | 14105.8 | `max_cap43/A` -5.4 % (slew +3.6 %) |
| fanout | `y[5]` | fall | `s` fall | 7 | 12455.9 | 12604.2 | -1.18 % | -1.18 % | 12455.9 | `max_cap37/A` -4.6 % (slew -0.6 %) |
| fanout | `y[6]` (worst path) | rise | `s` rise | 9 | 18332.6 | 18477.7 | -0.79 % | -0.79 % | 18332.6 | `max_cap43/A` -5.4 % (slew +3.6 %) |
| fanout | `y[6]` | fall | `s` fall | 9 | 16075.3 | 16255.8 | -1.11 % | -1.11 % | 16075.3 | `max_cap35/A` -4.7 % (slew -0.3 %) |
| fanout | `y[7]` | rise | `s` rise | 6 | 12924.3 | 12946.4 | -0.17 % | -0.17 % | 12924.3 | `max_cap48/A` -4.7 % (slew +5.5 %) |
| fanout | `y[7]` | fall | `s` fall | 6 | 11347.5 | 11313.1 | +0.30 % | +0.30 % | 11347.5 | `max_cap45/A` +1.4 % (slew +10.1 %) |
| fanout | `z[0]` | rise | `s` rise | 6 | 10523.1 | 10560.0 | -0.35 % | -0.35 % | 10523.1 | `max_cap48/A` -4.7 % (slew +5.5 %) |
| fanout | `z[0]` | fall | `s` fall | 6 | 9279.6 | 9259.6 | +0.22 % | +0.22 % | 9279.6 | `_45_/A` +5.4 % (slew +6.3 %) |
| fanout | `z[10]` | rise | `s` rise | 6 | 10523.1 | 10560.0 | -0.35 % | -0.35 % | 10523.1 | `max_cap48/A` -4.7 % (slew +5.5 %) |
| fanout | `z[10]` | fall | `s` fall | 6 | 9279.6 | 9259.6 | +0.22 % | +0.22 % | 9279.6 | `_25_/A` +5.4 % (slew +6.3 %) |
| fanout | `z[11]` | rise | `s` rise | 6 | 10523.1 | 10560.0 | -0.35 % | -0.35 % | 10523.1 | `max_cap48/A` -4.7 % (slew +5.5 %) |
| fanout | `z[11]` | fall | `s` fall | 6 | 9279.6 | 9259.6 | +0.22 % | +0.22 % | 9279.6 | `_23_/A` +5.4 % (slew +6.3 %) |
| fanout | `z[12]` | rise | `s` rise | 6 | 10454.8 | 10580.9 | -1.19 % | -1.19 % | 10454.8 | `max_cap48/A` -4.7 % (slew +5.5 %) |
| fanout | `z[12]` | fall | `s` fall | 6 | 9217.0 | 9291.1 | -0.80 % | -0.80 % | 9217.0 | `_20_/A` -4.8 % (slew -4.1 %) |
| fanout | `z[13]` | rise | `s` rise | 7 | 12860.9 | 12903.6 | -0.33 % | -0.33 % | 12860.9 | `max_cap48/A` -4.7 % (slew +5.5 %) |
| fanout | `z[13]` | fall | `s` fall | 7 | 11243.5 | 11265.4 | -0.19 % | -0.19 % | 11243.5 | `_18_/A` -6.5 % (slew -4.8 %) |
| fanout | `z[14]` | rise | `s` rise | 4 | 5914.9 | 6065.6 | -2.48 % | -2.48 % | 5914.9 | `max_cap48/A` -5.0 % (slew +0.7 %) |
| fanout | `z[14]` | fall | `s` fall | 4 | 5355.1 | 5473.2 | -2.16 % | -2.16 % | 5355.1 | `_16_/A` -4.9 % (slew -4.1 %) |
| fanout | `z[15]` | rise | `s` rise | 6 | 10454.8 | 10580.9 | -1.19 % | -1.19 % | 10454.8 | `max_cap48/A` -4.7 % (slew +5.5 %) |
| fanout | `z[15]` | fall | `s` fall | 6 | 9217.0 | 9291.1 | -0.80 % | -0.80 % | 9217.0 | `_53_/A` -4.8 % (slew -4.1 %) |
| fanout | `z[1]` | rise | `s` rise | 5 | 7673.6 | 7798.5 | -1.60 % | -1.60 % | 7673.6 | `max_cap43/A` -5.4 % (slew +3.6 %) |
| fanout | `z[1]` | fall | `s` fall | 5 | 6915.7 | 7003.6 | -1.26 % | -1.26 % | 6915.7 | `_42_/A` -4.9 % (slew -4.1 %) |
| fanout | `z[2]` | rise | `s` rise | 5 | 8150.2 | 8333.8 | -2.20 % | -2.20 % | 8150.2 | `_40_/A` -5.9 % (slew -8.2 %) |
| fanout | `z[2]` | fall | `s` fall | 5 | 7253.5 | 7402.2 | -2.01 % | -2.01 % | 7253.5 | `_40_/A` -7.4 % (slew -7.4 %) |
| fanout | `z[3]` | rise | `s` rise | 4 | 5914.9 | 6065.6 | -2.48 % | -2.48 % | 5914.9 | `max_cap48/A` -5.0 % (slew +0.7 %) |
| fanout | `z[3]` | fall | `s` fall | 4 | 5355.1 | 5473.2 | -2.16 % | -2.16 % | 5355.1 | `_38_/A` -4.9 % (slew -4.1 %) |
| fanout | `z[4]` | rise | `s` rise | 4 | 5372.7 | 5574.0 | -3.61 % | -3.61 % | 5372.7 | `max_cap50/A` -5.8 % (slew -2.9 %) |
| fanout | `z[4]` | fall | `s` fall | 4 | 4961.4 | 5109.2 | -2.89 % | -2.89 % | 4961.4 | `max_cap50/A` -6.4 % (slew -1.7 %) |
| fanout | `z[5]` | rise | `s` rise | 5 | 7742.0 | 7777.6 | -0.46 % | -0.46 % | 7742.0 | `max_cap50/A` -5.4 % (slew +3.6 %) |
| fanout | `z[5]` | fall | `s` fall | 5 | 6978.3 | 6972.4 | +0.09 % | +0.09 % | 6978.3 | `_35_/A` +5.4 % (slew +6.3 %) |
| fanout | `z[6]` | rise | `s` rise | 5 | 7742.0 | 7777.6 | -0.46 % | -0.46 % | 7742.0 | `max_cap50/A` -5.4 % (slew +3.6 %) |
| fanout | `z[6]` | fall | `s` fall | 5 | 6978.3 | 6972.4 | +0.09 % | +0.09 % | 6978.3 | `_33_/A` +5.4 % (slew +6.3 %) |
| fanout | `z[7]` | rise | `s` rise | 4 | 5372.7 | 5574.0 | -3.61 % | -3.61 % | 5372.7 | `max_cap43/A` -5.8 % (slew -2.9 %) |
| fanout | `z[7]` | fall | `s` fall | 4 | 4961.4 | 5109.3 | -2.89 % | -2.89 % | 4961.4 | `max_cap43/A` -6.4 % (slew -1.7 %) |
| fanout | `z[8]` | rise | `s` rise | 5 | 7742.0 | 7777.6 | -0.46 % | -0.46 % | 7742.0 | `max_cap50/A` -5.4 % (slew +3.6 %) |
| fanout | `z[8]` | fall | `s` fall | 5 | 6978.3 | 6972.4 | +0.09 % | +0.09 % | 6978.3 | `_29_/A` +5.4 % (slew +6.3 %) |
| fanout | `z[9]` | rise | `s` rise | 5 | 7673.6 | 7798.5 | -1.60 % | -1.60 % | 7673.6 | `max_cap43/A` -5.4 % (slew +3.6 %) |
| fanout | `z[9]` | fall | `s` fall | 5 | 6915.7 | 7003.6 | -1.26 % | -1.26 % | 6915.7 | `_26_/A` -4.9 % (slew -4.1 %) |
| passthrough | `k` |  | `` | 0 | | | held at 0 by an assign, not timed | | | |
| passthrough | `w` | rise | `c` fall | 2 | 2293.2 | 2316.5 | -1.00 % | -1.00 % | 2293.2 | `input2/A` -1.8 % (slew +0.5 %) |
| passthrough | `w` | fall | `c` rise | 2 | 2413.0 | 2476.3 | -2.56 % | -2.56 % | 2413.0 | `_0_/B` -5.8 % (slew +4.0 %) |
| passthrough | `y` | rise | `a` rise | 1 | 1216.8 | 1211.4 | +0.44 % | +0.44 % | 1216.8 | `_3_/A` +0.4 % (slew +0.0 %) |
| passthrough | `y` | fall | `a` fall | 1 | 1158.1 | 1157.3 | +0.07 % | +0.07 % | 1158.1 | `_3_/A` +0.1 % (slew -0.2 %) |
| passthrough | `z` (worst path) | rise | `c` fall | 3 | 3970.1 | 3967.5 | +0.07 % | +0.07 % | 3970.1 | `input2/A` -1.8 % (slew +0.5 %) |
| passthrough | `z` | fall | `c` rise | 3 | 3844.5 | 3924.7 | -2.04 % | -2.04 % | 3844.5 | `_0_/B` -5.9 % (slew +3.9 %) |

Made legal by `repair_design` at a margin of 0 % (adder4), 0 % (parity8), 0 % (fanout), 0 % (passthrough).

## `etlow_ss_n40C_0v72`

| Design | Endpoint | Edge | From | Stages | OpenSTA (ps) | ngspice (ps) | Error | Worst state | SDF (ps) | Worst stage |
|---|---|---|---|---|---|---|---|---|---|---|
| chain | `y` (worst path) | rise | `a` rise | 18 | 2232036.9 | 2133799.6 | +4.60 % | +6.69 % | 2232036.9 | `aoi_b01/B1` +50.1 % (slew +61.5 %) |
| chain | `y` | fall | `a` fall | 18 | 1991035.3 | 1919430.1 | +3.73 % | +6.86 % | 1991035.3 | `aoi_b10/B1` +16.9 % (slew +31.9 %) |
| weak | `y` | rise | `a` fall | 7 | 579733.9 | 590494.8 | -1.82 % | -1.82 % | 579733.9 | `inv_2/A` -8.8 % (slew -7.5 %) |
| weak | `y` (worst path) | fall | `a` rise | 7 | 781908.5 | 805866.1 | -2.97 % | -2.97 % | 781908.5 | `inv_1/A` -8.8 % (slew -7.5 %) |
| adder4 | `cout` | rise | `b[0]` rise | 11 | 1201984.8 | 1220465.5 | -1.51 % | -1.51 % | 1201984.8 | `_64_/A2` -7.4 % (slew +24.3 %) |
| adder4 | `cout` | fall | `b[0]` fall | 11 | 1279818.2 | 1293921.6 | -1.09 % | +0.18 % | 1279818.2 | `_65_/A` +13.3 % (slew +36.8 %) |
| adder4 | `sum[0]` | rise | `b[0]` rise | 7 | 708822.0 | 715587.7 | -0.95 % | -0.95 % | 708822.0 | `_52_/A` -6.8 % (slew +4.6 %) |
| adder4 | `sum[0]` | fall | `b[0]` rise | 8 | 757134.7 | 755517.7 | +0.21 % | +0.21 % | 757134.7 | `_93_/A` +17.7 % (slew +6.1 %) |
| adder4 | `sum[1]` | rise | `b[0]` fall | 8 | 857979.5 | 852189.1 | +0.68 % | +2.61 % | 857979.5 | `_65_/A` +13.3 % (slew +36.8 %) |
| adder4 | `sum[1]` | fall | `b[0]` rise | 8 | 767642.2 | 774497.3 | -0.89 % | -0.89 % | 767642.2 | `_91_/A` +7.8 % (slew +15.6 %) |
| adder4 | `sum[2]` | rise | `b[0]` rise | 11 | 1149111.8 | 1145575.5 | +0.31 % | +0.31 % | 1149111.8 | `_88_/A` +14.0 % (slew -0.4 %) |
| adder4 | `sum[2]` | fall | `b[0]` fall | 11 | 1103321.2 | 1097868.6 | +0.50 % | +1.99 % | 1103321.2 | `_65_/A` +13.3 % (slew +36.8 %) |
| adder4 | `sum[3]` (worst path) | rise | `b[0]` fall | 12 | 1328548.3 | 1341692.6 | -0.98 % | +0.24 % | 1328548.3 | `_65_/A` +13.3 % (slew +36.8 %) |
| adder4 | `sum[3]` | fall | `b[0]` rise | 12 | 1255803.0 | 1268930.5 | -1.03 % | -1.03 % | 1255803.0 | `_85_/A` +7.8 % (slew +15.6 %) |
| parity8 | `odd` | rise | `d[5]` rise | 7 | 781423.2 | 793130.4 | -1.48 % | -1.48 % | 781423.2 | `_55_/B` -9.2 % (slew +28.2 %) |
| parity8 | `odd` (worst path) | fall | `d[1]` rise | 8 | 819147.8 | 831657.2 | -1.50 % | -1.50 % | 819147.8 | `_92_/A` -10.4 % (slew -7.6 %) |
| fanout | `y[0]` | rise | `s` rise | 8 | 1583530.7 | 1620009.5 | -2.25 % | -2.25 % | 1583530.7 | `max_cap43/A` -7.6 % (slew +1.1 %) |
| fanout | `y[0]` | fall | `s` fall | 8 | 771229.1 | 778193.0 | -0.89 % | -0.89 % | 771229.1 | `max_cap38/A` -1.7 % (slew +5.6 %) |
| fanout | `y[1]` | rise | `s` rise | 6 | 1159330.5 | 1192852.5 | -2.81 % | -2.81 % | 1159330.5 | `max_cap43/A` -7.6 % (slew +1.1 %) |
| fanout | `y[1]` | fall | `s` fall | 6 | 590252.7 | 595108.3 | -0.82 % | -0.82 % | 590252.7 | `wire41/A` -1.5 % (slew +4.1 %) |
| fanout | `y[2]` | rise | `s` rise | 7 | 1399356.2 | 1438531.5 | -2.72 % | -2.72 % | 1399356.2 | `max_cap43/A` -7.6 % (slew +1.1 %) |
| fanout | `y[2]` | fall | `s` fall | 7 | 682312.3 | 688481.2 | -0.90 % | -0.90 % | 682312.3 | `max_cap39/A` -1.9 % (slew +4.9 %) |
| fanout | `y[3]` | rise | `s` rise | 8 | 1639385.2 | 1684202.5 | -2.66 % | -2.66 % | 1639385.2 | `max_cap43/A` -7.6 % (slew +1.1 %) |
| fanout | `y[3]` | fall | `s` fall | 8 | 774371.9 | 781855.9 | -0.96 % | -0.96 % | 774371.9 | `max_cap36/A` -1.9 % (slew +4.9 %) |
| fanout | `y[4]` | rise | `s` rise | 6 | 1159330.5 | 1192852.5 | -2.81 % | -2.81 % | 1159330.5 | `max_cap43/A` -7.6 % (slew +1.1 %) |
| fanout | `y[4]` | fall | `s` fall | 6 | 590252.7 | 595108.3 | -0.82 % | -0.82 % | 590252.7 | `wire41/A` -1.5 % (slew +4.1 %) |
| fanout | `y[5]` | rise | `s` rise | 7 | 1399356.2 | 1438527.5 | -2.72 % | -2.72 % | 1399356.2 | `max_cap43/A` -7.6 % (slew +1.1 %) |
| fanout | `y[5]` | fall | `s` fall | 7 | 682312.3 | 688480.9 | -0.90 % | -0.90 % | 682312.3 | `max_cap37/A` -1.9 % (slew +4.9 %) |
| fanout | `y[6]` (worst path) | rise | `s` rise | 9 | 1823559.5 | 1865685.5 | -2.26 % | -2.26 % | 1823559.5 | `max_cap43/A` -7.6 % (slew +1.1 %) |
| fanout | `y[6]` | fall | `s` fall | 9 | 863288.7 | 871567.3 | -0.95 % | -0.95 % | 863288.7 | `max_cap35/A` -1.7 % (slew +5.6 %) |
| fanout | `y[7]` | rise | `s` rise | 6 | 1302571.7 | 1326037.5 | -1.77 % | -1.77 % | 1302571.7 | `max_cap48/A` -6.4 % (slew +2.1 %) |
| fanout | `y[7]` | fall | `s` fall | 6 | 598856.2 | 604083.2 | -0.87 % | -0.87 % | 598856.2 | `max_cap44/A` -1.3 % (slew +4.2 %) |
| fanout | `z[0]` | rise | `s` rise | 6 | 1054576.5 | 1076841.5 | -2.07 % | -2.07 % | 1054576.5 | `max_cap48/A` -6.4 % (slew +2.1 %) |
| fanout | `z[0]` | fall | `s` fall | 6 | 497790.4 | 497491.8 | +0.06 % | +0.06 % | 497790.4 | `_45_/A` +7.8 % (slew +15.6 %) |
| fanout | `z[10]` | rise | `s` rise | 6 | 1054576.5 | 1076841.5 | -2.07 % | -2.07 % | 1054576.5 | `max_cap48/A` -6.4 % (slew +2.1 %) |
| fanout | `z[10]` | fall | `s` fall | 6 | 497790.4 | 497491.8 | +0.06 % | +0.06 % | 497790.4 | `_25_/A` +7.8 % (slew +15.6 %) |
| fanout | `z[11]` | rise | `s` rise | 6 | 1054576.5 | 1076841.5 | -2.07 % | -2.07 % | 1054576.5 | `max_cap48/A` -6.4 % (slew +2.1 %) |
| fanout | `z[11]` | fall | `s` fall | 6 | 497790.4 | 497491.8 | +0.06 % | +0.06 % | 497790.4 | `_23_/A` +7.8 % (slew +15.6 %) |
| fanout | `z[12]` | rise | `s` rise | 6 | 1045468.3 | 1075909.5 | -2.83 % | -2.83 % | 1045468.3 | `max_cap48/A` -6.4 % (slew +2.1 %) |
| fanout | `z[12]` | fall | `s` fall | 6 | 497258.9 | 497464.0 | -0.04 % | -0.04 % | 497258.9 | `_21_/A` +7.7 % (slew +15.6 %) |
| fanout | `z[13]` | rise | `s` rise | 7 | 1294630.4 | 1321498.5 | -2.03 % | -2.03 % | 1294630.4 | `max_cap48/A` -6.4 % (slew +2.1 %) |
| fanout | `z[13]` | fall | `s` fall | 7 | 589851.6 | 590896.6 | -0.18 % | -0.18 % | 589851.6 | `_19_/A` +7.7 % (slew +15.5 %) |
| fanout | `z[14]` | rise | `s` rise | 4 | 571509.2 | 597059.7 | -4.28 % | -4.28 % | 571509.2 | `max_cap48/A` -6.6 % (slew -2.1 %) |
| fanout | `z[14]` | fall | `s` fall | 4 | 313444.0 | 311680.8 | +0.57 % | +0.57 % | 313444.0 | `_17_/A` +7.7 % (slew +15.6 %) |
| fanout | `z[15]` | rise | `s` rise | 6 | 1045468.3 | 1075909.5 | -2.83 % | -2.83 % | 1045468.3 | `max_cap48/A` -6.4 % (slew +2.1 %) |
| fanout | `z[15]` | fall | `s` fall | 6 | 497258.9 | 497464.0 | -0.04 % | -0.04 % | 497258.9 | `_54_/A` +7.7 % (slew +15.6 %) |
| fanout | `z[1]` | rise | `s` rise | 5 | 745966.2 | 769804.9 | -3.10 % | -3.10 % | 745966.2 | `max_cap43/A` -7.6 % (slew +1.1 %) |
| fanout | `z[1]` | fall | `s` fall | 5 | 401674.2 | 400207.7 | +0.37 % | +0.37 % | 401674.2 | `_43_/A` +7.7 % (slew +15.6 %) |
| fanout | `z[2]` | rise | `s` rise | 5 | 804009.8 | 835808.6 | -3.80 % | -3.80 % | 804009.8 | `_41_/A` -9.8 % (slew -1.0 %) |
| fanout | `z[2]` | fall | `s` fall | 5 | 405089.3 | 404571.9 | +0.13 % | +0.13 % | 405089.3 | `_41_/A` +7.6 % (slew +15.5 %) |
| fanout | `z[3]` | rise | `s` rise | 4 | 571509.2 | 597059.7 | -4.28 % | -4.28 % | 571509.2 | `max_cap48/A` -6.6 % (slew -2.1 %) |
| fanout | `z[3]` | fall | `s` fall | 4 | 313444.0 | 311680.8 | +0.57 % | +0.57 % | 313444.0 | `_39_/A` +7.7 % (slew +15.6 %) |
| fanout | `z[4]` | rise | `s` rise | 4 | 505461.4 | 532580.1 | -5.09 % | -5.09 % | 505461.4 | `max_cap50/A` -7.9 % (slew -4.1 %) |
| fanout | `z[4]` | fall | `s` fall | 4 | 309549.5 | 307370.8 | +0.71 % | +0.71 % | 309549.5 | `_37_/A` +7.7 % (slew +15.6 %) |
| fanout | `z[5]` | rise | `s` rise | 5 | 755077.9 | 770739.5 | -2.03 % | -2.03 % | 755077.9 | `max_cap50/A` -7.6 % (slew +1.1 %) |
| fanout | `z[5]` | fall | `s` fall | 5 | 402205.6 | 400234.9 | +0.49 % | +0.49 % | 402205.6 | `_35_/A` +7.8 % (slew +15.6 %) |
| fanout | `z[6]` | rise | `s` rise | 5 | 755077.9 | 770739.5 | -2.03 % | -2.03 % | 755077.9 | `max_cap50/A` -7.6 % (slew +1.1 %) |
| fanout | `z[6]` | fall | `s` fall | 5 | 402205.6 | 400234.9 | +0.49 % | +0.49 % | 402205.6 | `_33_/A` +7.8 % (slew +15.6 %) |
| fanout | `z[7]` | rise | `s` rise | 4 | 505461.4 | 532580.5 | -5.09 % | -5.09 % | 505461.4 | `max_cap43/A` -7.9 % (slew -4.1 %) |
| fanout | `z[7]` | fall | `s` fall | 4 | 309549.5 | 307370.8 | +0.71 % | +0.71 % | 309549.5 | `_31_/A` +7.7 % (slew +15.6 %) |
| fanout | `z[8]` | rise | `s` rise | 5 | 755077.9 | 770739.5 | -2.03 % | -2.03 % | 755077.9 | `max_cap50/A` -7.6 % (slew +1.1 %) |
| fanout | `z[8]` | fall | `s` fall | 5 | 402205.6 | 400234.9 | +0.49 % | +0.49 % | 402205.6 | `_29_/A` +7.8 % (slew +15.6 %) |
| fanout | `z[9]` | rise | `s` rise | 5 | 745966.2 | 769804.9 | -3.10 % | -3.10 % | 745966.2 | `max_cap43/A` -7.6 % (slew +1.1 %) |
| fanout | `z[9]` | fall | `s` fall | 5 | 401674.2 | 400207.7 | +0.37 % | +0.37 % | 401674.2 | `_27_/A` +7.7 % (slew +15.6 %) |
| passthrough | `k` |  | `` | 0 | | | held at 0 by an assign, not timed | | | |
| passthrough | `w` | rise | `c` fall | 2 | 189575.1 | 190006.1 | -0.23 % | -0.23 % | 189575.1 | `input2/A` -0.7 % (slew +6.5 %) |
| passthrough | `w` | fall | `c` rise | 2 | 180429.2 | 183925.5 | -1.90 % | -1.90 % | 180429.2 | `_0_/B` -3.5 % (slew +53.4 %) |
| passthrough | `y` | rise | `a` rise | 1 | 106847.4 | 108358.6 | -1.39 % | -1.39 % | 106847.4 | `_3_/A` -1.4 % (slew -0.0 %) |
| passthrough | `y` | fall | `a` fall | 1 | 83373.3 | 83478.7 | -0.13 % | -0.13 % | 83373.3 | `_3_/A` -0.1 % (slew -0.2 %) |
| passthrough | `z` (worst path) | rise | `c` fall | 3 | 351737.1 | 350881.1 | +0.24 % | +0.24 % | 351737.1 | `_2_/A` +0.8 % (slew +0.0 %) |
| passthrough | `z` | fall | `c` rise | 3 | 270194.0 | 269936.2 | +0.10 % | +0.10 % | 270194.0 | `_2_/A` +4.4 % (slew -0.1 %) |

Made legal by `repair_design` at a margin of 0 % (adder4), 0 % (parity8), 0 % (fanout), 0 % (passthrough).

Paths beyond the goal of 5 %, with every stage's delay and output slew error:

- fanout `z[4]` rise, -5.09 %: `input33/A` -0.6 % (-3.3 %), `max_cap50/A` -7.9 % (-4.1 %), `_36_/A` -5.6 % (-7.5 %), `_37_/A` -5.9 % (-0.7 %)
- fanout `z[7]` rise, -5.09 %: `input33/A` -0.6 % (-3.3 %), `max_cap43/A` -7.9 % (-4.1 %), `_30_/A` -5.6 % (-7.5 %), `_31_/A` -5.9 % (-0.7 %)

## `etlow_ss_125C_0v72`

| Design | Endpoint | Edge | From | Stages | OpenSTA (ps) | ngspice (ps) | Error | Worst state | SDF (ps) | Worst stage |
|---|---|---|---|---|---|---|---|---|---|---|
| chain | `y` (worst path) | rise | `a` rise | 18 | 38507.2 | 36723.3 | +4.86 % | +6.18 % | 38507.2 | `aoi_b10/B1` +24.2 % (slew +29.9 %) |
| chain | `y` | fall | `a` fall | 18 | 37837.3 | 36815.5 | +2.78 % | +3.20 % | 37837.3 | `aoi_b01/B1` +19.6 % (slew +32.7 %) |
| weak | `y` (worst path) | rise | `a` fall | 7 | 11636.5 | 11380.5 | +2.25 % | +2.25 % | 11636.5 | `mux/S` +8.0 % (slew +5.6 %) |
| weak | `y` | fall | `a` rise | 7 | 10431.8 | 10343.2 | +0.86 % | +0.86 % | 10431.8 | `inv_2/A` -4.3 % (slew -4.5 %) |
| adder4 | `cout` | rise | `b[0]` rise | 12 | 22636.9 | 22578.8 | +0.26 % | +0.26 % | 22636.9 | `_52_/A` -8.8 % (slew +0.5 %) |
| adder4 | `cout` | fall | `b[0]` fall | 12 | 20688.6 | 21217.4 | -2.49 % | -2.49 % | 20688.6 | `_82_/B` -6.5 % (slew +1.3 %) |
| adder4 | `sum[0]` | rise | `b[0]` fall | 8 | 11492.1 | 11541.6 | -0.43 % | -0.43 % | 11492.1 | `_93_/A` +7.5 % (slew +3.2 %) |
| adder4 | `sum[0]` | fall | `b[0]` fall | 7 | 10938.0 | 11091.4 | -1.38 % | -1.38 % | 10938.0 | `_92_/B` -4.2 % (slew +0.6 %) |
| adder4 | `sum[1]` | rise | `b[0]` rise | 7 | 12677.7 | 12834.8 | -1.22 % | -1.22 % | 12677.7 | `_52_/A` -8.8 % (slew +0.5 %) |
| adder4 | `sum[1]` | fall | `b[0]` rise | 8 | 14538.8 | 14223.9 | +2.21 % | +2.21 % | 14538.8 | `_52_/A` -8.8 % (slew +0.5 %) |
| adder4 | `sum[2]` | rise | `b[0]` fall | 11 | 18235.9 | 18589.1 | -1.90 % | -1.90 % | 18235.9 | `_65_/A` -5.7 % (slew -0.4 %) |
| adder4 | `sum[2]` | fall | `b[0]` rise | 11 | 20167.3 | 20014.9 | +0.76 % | +0.76 % | 20167.3 | `_52_/A` -8.8 % (slew +0.5 %) |
| adder4 | `sum[3]` | rise | `b[0]` rise | 12 | 22722.3 | 22483.3 | +1.06 % | +1.06 % | 22722.3 | `_83_/A` +9.0 % (slew +8.2 %) |
| adder4 | `sum[3]` (worst path) | fall | `b[0]` rise | 13 | 23684.6 | 23569.6 | +0.49 % | +0.49 % | 23684.6 | `_52_/A` -8.8 % (slew +0.5 %) |
| parity8 | `odd` (worst path) | rise | `d[1]` fall | 9 | 14178.8 | 14518.1 | -2.34 % | -2.34 % | 14178.8 | `_77_/B` -7.3 % (slew +2.6 %) |
| parity8 | `odd` | fall | `d[1]` rise | 9 | 14171.5 | 14587.3 | -2.85 % | -2.85 % | 14171.5 | `_92_/A` -7.6 % (slew -0.8 %) |
| fanout | `y[0]` | rise | `s` rise | 10 | 18355.5 | 18876.5 | -2.76 % | -2.76 % | 18355.5 | `max_cap39/A` -4.9 % (slew +0.1 %) |
| fanout | `y[0]` | fall | `s` fall | 10 | 26241.0 | 25471.8 | +3.02 % | +3.02 % | 26241.0 | `max_cap44/A` +7.0 % (slew +8.9 %) |
| fanout | `y[1]` | rise | `s` rise | 8 | 14575.7 | 14975.4 | -2.67 % | -2.67 % | 14575.7 | `max_cap45/A` -4.8 % (slew +3.3 %) |
| fanout | `y[1]` | fall | `s` fall | 8 | 20510.6 | 19932.6 | +2.90 % | +2.90 % | 20510.6 | `max_cap44/A` +7.0 % (slew +8.9 %) |
| fanout | `y[2]` | rise | `s` rise | 9 | 16578.0 | 17070.1 | -2.88 % | -2.88 % | 16578.0 | `max_cap45/A` -4.8 % (slew +3.3 %) |
| fanout | `y[2]` | fall | `s` fall | 9 | 23695.3 | 23042.6 | +2.83 % | +2.83 % | 23695.3 | `max_cap44/A` +7.0 % (slew +8.9 %) |
| fanout | `y[3]` | rise | `s` rise | 10 | 18580.5 | 19165.0 | -3.05 % | -3.05 % | 18580.5 | `max_cap45/A` -4.8 % (slew +3.3 %) |
| fanout | `y[3]` | fall | `s` fall | 10 | 26880.5 | 26152.5 | +2.78 % | +2.78 % | 26880.5 | `max_cap44/A` +7.0 % (slew +8.9 %) |
| fanout | `y[4]` | rise | `s` rise | 8 | 14575.7 | 14975.4 | -2.67 % | -2.67 % | 14575.7 | `max_cap45/A` -4.8 % (slew +3.3 %) |
| fanout | `y[4]` | fall | `s` fall | 8 | 20510.6 | 19932.6 | +2.90 % | +2.90 % | 20510.6 | `max_cap44/A` +7.0 % (slew +8.9 %) |
| fanout | `y[5]` | rise | `s` rise | 9 | 16578.0 | 17070.2 | -2.88 % | -2.88 % | 16578.0 | `max_cap45/A` -4.8 % (slew +3.3 %) |
| fanout | `y[5]` | fall | `s` fall | 9 | 23695.3 | 23042.6 | +2.83 % | +2.83 % | 23695.3 | `max_cap44/A` +7.0 % (slew +8.9 %) |
| fanout | `y[6]` | rise | `s` rise | 11 | 20358.0 | 20971.4 | -2.93 % | -2.93 % | 20358.0 | `max_cap36/A` -4.9 % (slew +0.1 %) |
| fanout | `y[6]` (worst path) | fall | `s` fall | 11 | 29426.1 | 28581.7 | +2.95 % | +2.95 % | 29426.1 | `max_cap44/A` +7.0 % (slew +8.9 %) |
| fanout | `y[7]` | rise | `s` rise | 7 | 12950.6 | 13284.4 | -2.51 % | -2.51 % | 12950.6 | `max_cap47/A` -5.2 % (slew +0.1 %) |
| fanout | `y[7]` | fall | `s` fall | 7 | 18300.0 | 17684.2 | +3.48 % | +3.48 % | 18300.0 | `max_cap49/A` +5.9 % (slew +4.5 %) |
| fanout | `z[0]` | rise | `s` rise | 6 | 9219.1 | 9407.2 | -2.00 % | -2.00 % | 9219.1 | `max_cap52/A` -4.9 % (slew +3.3 %) |
| fanout | `z[0]` | fall | `s` fall | 6 | 12978.2 | 12415.1 | +4.54 % | +4.54 % | 12978.2 | `max_cap51/A` +5.9 % (slew +4.5 %) |
| fanout | `z[10]` | rise | `s` rise | 6 | 9219.1 | 9407.2 | -2.00 % | -2.00 % | 9219.1 | `max_cap52/A` -4.9 % (slew +3.3 %) |
| fanout | `z[10]` | fall | `s` fall | 6 | 12978.2 | 12415.1 | +4.54 % | +4.54 % | 12978.2 | `max_cap51/A` +5.9 % (slew +4.5 %) |
| fanout | `z[11]` | rise | `s` rise | 5 | 7481.5 | 7685.5 | -2.65 % | -2.65 % | 7481.5 | `max_cap52/A` -4.9 % (slew +3.3 %) |
| fanout | `z[11]` | fall | `s` fall | 5 | 10475.6 | 10286.4 | +1.84 % | +1.84 % | 10475.6 | `_22_/A` -5.2 % (slew -7.3 %) |
| fanout | `z[12]` | rise | `s` rise | 8 | 12842.4 | 13149.6 | -2.34 % | -2.34 % | 12842.4 | `max_cap52/A` -4.9 % (slew +3.3 %) |
| fanout | `z[12]` | fall | `s` fall | 8 | 18458.9 | 17624.7 | +4.73 % | +4.73 % | 18458.9 | `max_cap49/A` +5.9 % (slew +4.5 %) |
| fanout | `z[13]` | rise | `s` rise | 7 | 11104.8 | 11427.9 | -2.83 % | -2.83 % | 11104.8 | `max_cap52/A` -4.9 % (slew +3.3 %) |
| fanout | `z[13]` | fall | `s` fall | 7 | 15956.2 | 15496.1 | +2.97 % | +2.97 % | 15956.2 | `max_cap51/A` +5.9 % (slew +4.5 %) |
| fanout | `z[14]` | rise | `s` rise | 3 | 3858.4 | 3943.1 | -2.15 % | -2.15 % | 3858.4 | `_16_/A` -4.6 % (slew -0.9 %) |
| fanout | `z[14]` | fall | `s` fall | 3 | 4994.7 | 5076.4 | -1.61 % | -1.61 % | 4994.7 | `_16_/A` -5.3 % (slew -7.4 %) |
| fanout | `z[15]` | rise | `s` rise | 8 | 12842.4 | 13149.6 | -2.34 % | -2.34 % | 12842.4 | `max_cap52/A` -4.9 % (slew +3.3 %) |
| fanout | `z[15]` | fall | `s` fall | 8 | 18458.9 | 17624.7 | +4.73 % | +4.73 % | 18458.9 | `max_cap49/A` +5.9 % (slew +4.5 %) |
| fanout | `z[1]` | rise | `s` rise | 6 | 9187.7 | 9425.1 | -2.52 % | -2.52 % | 9187.7 | `max_cap45/A` -4.8 % (slew +3.3 %) |
| fanout | `z[1]` | fall | `s` fall | 6 | 12808.5 | 12475.2 | +2.67 % | +2.67 % | 12808.4 | `input33/A` +5.0 % (slew +4.4 %) |
| fanout | `z[2]` | rise | `s` rise | 6 | 9187.6 | 9424.6 | -2.51 % | -2.51 % | 9187.6 | `max_cap50/A` -5.2 % (slew -1.3 %) |
| fanout | `z[2]` | fall | `s` fall | 6 | 12808.8 | 12475.4 | +2.67 % | +2.67 % | 12808.8 | `max_cap51/A` +5.9 % (slew +4.5 %) |
| fanout | `z[3]` | rise | `s` rise | 4 | 5564.4 | 5682.2 | -2.07 % | -2.07 % | 5564.4 | `max_cap52/A` -5.2 % (slew -1.3 %) |
| fanout | `z[3]` | fall | `s` fall | 4 | 7328.2 | 7265.7 | +0.86 % | +0.86 % | 7328.2 | `input33/A` +5.0 % (slew +4.4 %) |
| fanout | `z[4]` | rise | `s` rise | 4 | 5795.7 | 5978.2 | -3.05 % | -3.05 % | 5795.7 | `max_cap53/A` -5.2 % (slew -1.1 %) |
| fanout | `z[4]` | fall | `s` fall | 4 | 8074.8 | 8042.4 | +0.40 % | +0.40 % | 8074.8 | `_36_/A` -5.1 % (slew -7.2 %) |
| fanout | `z[5]` | rise | `s` rise | 6 | 9219.2 | 9407.7 | -2.00 % | -2.00 % | 9219.2 | `max_cap35/A` -4.8 % (slew +3.3 %) |
| fanout | `z[5]` | fall | `s` fall | 6 | 12977.8 | 12415.0 | +4.53 % | +4.53 % | 12977.8 | `max_cap34/A` +6.2 % (slew +8.8 %) |
| fanout | `z[6]` | rise | `s` rise | 6 | 9219.2 | 9407.7 | -2.00 % | -2.00 % | 9219.2 | `max_cap35/A` -4.8 % (slew +3.3 %) |
| fanout | `z[6]` | fall | `s` fall | 6 | 12977.8 | 12415.0 | +4.53 % | +4.53 % | 12977.8 | `max_cap34/A` +6.2 % (slew +8.8 %) |
| fanout | `z[7]` | rise | `s` rise | 5 | 7501.9 | 7717.4 | -2.79 % | -2.79 % | 7501.9 | `max_cap45/A` -5.2 % (slew -1.3 %) |
| fanout | `z[7]` | fall | `s` fall | 5 | 10407.7 | 10231.2 | +1.73 % | +1.73 % | 10407.7 | `input33/A` +5.0 % (slew +4.4 %) |
| fanout | `z[8]` | rise | `s` rise | 5 | 7501.9 | 7717.4 | -2.79 % | -2.79 % | 7501.9 | `max_cap35/A` -5.2 % (slew -1.3 %) |
| fanout | `z[8]` | fall | `s` fall | 5 | 10407.7 | 10231.2 | +1.73 % | +1.73 % | 10407.7 | `input33/A` +5.0 % (slew +4.4 %) |
| fanout | `z[9]` | rise | `s` rise | 7 | 10873.5 | 11132.4 | -2.33 % | -2.33 % | 10873.5 | `max_cap45/A` -4.8 % (slew +3.3 %) |
| fanout | `z[9]` | fall | `s` fall | 7 | 15209.8 | 14719.4 | +3.33 % | +3.33 % | 15209.8 | `max_cap44/A` +7.0 % (slew +8.9 %) |
| passthrough | `k` |  | `` | 0 | | | held at 0 by an assign, not timed | | | |
| passthrough | `w` | rise | `c` fall | 2 | 2680.3 | 2719.7 | -1.45 % | -1.45 % | 2680.3 | `input2/A` -2.3 % (slew -0.2 %) |
| passthrough | `w` | fall | `c` rise | 2 | 3279.0 | 3330.2 | -1.54 % | -1.54 % | 3279.0 | `_0_/B` -2.7 % (slew -0.3 %) |
| passthrough | `y` | rise | `a` rise | 1 | 1392.4 | 1390.3 | +0.15 % | +0.15 % | 1392.4 | `_3_/A` +0.1 % (slew -0.2 %) |
| passthrough | `y` | fall | `a` fall | 1 | 1511.8 | 1519.7 | -0.52 % | -0.52 % | 1511.8 | `_3_/A` -0.5 % (slew +0.0 %) |
| passthrough | `z` | rise | `c` fall | 3 | 4296.6 | 4380.5 | -1.92 % | -1.92 % | 4296.6 | `_2_/A` -2.7 % (slew -0.6 %) |
| passthrough | `z` (worst path) | fall | `c` rise | 3 | 5204.2 | 5275.7 | -1.36 % | -1.36 % | 5204.2 | `_0_/B` -2.7 % (slew -0.3 %) |

Made legal by `repair_design` at a margin of 0 % (adder4), 0 % (parity8), 0 % (fanout), 0 % (passthrough).

## `etlow_ff_n40C_0v88`

| Design | Endpoint | Edge | From | Stages | OpenSTA (ps) | ngspice (ps) | Error | Worst state | SDF (ps) | Worst stage |
|---|---|---|---|---|---|---|---|---|---|---|
| chain | `y` (worst path) | rise | `a` rise | 18 | 25196.6 | 24263.3 | +3.85 % | +6.44 % | 25196.6 | `aoi_b01/B1` +47.2 % (slew +35.7 %) |
| chain | `y` | fall | `a` fall | 18 | 24983.2 | 24283.4 | +2.88 % | +3.70 % | 24983.2 | `aoi_b10/B1` +16.1 % (slew +15.0 %) |
| weak | `y` | rise | `a` fall | 7 | 6059.1 | 6081.2 | -0.36 % | -0.36 % | 6059.1 | `inv_2/A` -8.8 % (slew -5.8 %) |
| weak | `y` (worst path) | fall | `a` rise | 7 | 7590.5 | 7629.9 | -0.52 % | -0.52 % | 7590.5 | `inv_1/A` -8.7 % (slew -5.8 %) |
| adder4 | `cout` | rise | `b[0]` rise | 11 | 11703.6 | 11875.8 | -1.45 % | -1.45 % | 11703.6 | `_52_/A` -9.8 % (slew +1.2 %) |
| adder4 | `cout` | fall | `b[0]` fall | 11 | 12389.7 | 12304.3 | +0.69 % | +2.31 % | 12389.7 | `_69_/A` +16.6 % (slew -3.1 %) |
| adder4 | `sum[0]` | rise | `b[0]` rise | 7 | 6387.5 | 6550.9 | -2.49 % | -2.49 % | 6387.5 | `_52_/A` -9.8 % (slew +1.2 %) |
| adder4 | `sum[0]` | fall | `b[0]` rise | 8 | 6980.0 | 7022.5 | -0.60 % | -0.60 % | 6980.0 | `_93_/A` +16.8 % (slew +6.6 %) |
| adder4 | `sum[1]` | rise | `b[0]` fall | 8 | 8380.7 | 8140.8 | +2.95 % | +5.39 % | 8380.7 | `_69_/A` +16.6 % (slew -3.1 %) |
| adder4 | `sum[1]` | fall | `b[0]` rise | 8 | 7684.7 | 7740.9 | -0.73 % | -0.73 % | 7684.7 | `_52_/A` -9.8 % (slew +1.2 %) |
| adder4 | `sum[2]` | rise | `b[0]` fall | 10 | 10827.4 | 10727.9 | +0.93 % | +2.78 % | 10827.4 | `_69_/A` +16.6 % (slew -3.1 %) |
| adder4 | `sum[2]` | fall | `b[0]` fall | 11 | 11029.5 | 10733.6 | +2.76 % | +4.61 % | 11029.5 | `_69_/A` +16.6 % (slew -3.1 %) |
| adder4 | `sum[3]` (worst path) | rise | `b[0]` fall | 12 | 12841.9 | 12751.1 | +0.71 % | +2.27 % | 12841.9 | `_69_/A` +16.6 % (slew -3.1 %) |
| adder4 | `sum[3]` | fall | `b[0]` fall | 11 | 12397.2 | 12109.5 | +2.38 % | +4.02 % | 12397.2 | `_69_/A` +16.6 % (slew -3.1 %) |
| parity8 | `odd` | rise | `d[1]` fall | 8 | 7214.3 | 7404.8 | -2.57 % | -2.57 % | 7214.3 | `_73_/B` -12.1 % (slew +39.9 %) |
| parity8 | `odd` (worst path) | fall | `d[1]` rise | 8 | 7686.8 | 7922.3 | -2.97 % | -2.97 % | 7686.8 | `_92_/A` -12.2 % (slew -5.0 %) |
| fanout | `y[0]` | rise | `s` rise | 8 | 13215.0 | 13337.2 | -0.92 % | -0.92 % | 13215.0 | `max_cap41/A` +4.3 % (slew -3.0 %) |
| fanout | `y[0]` | fall | `s` fall | 8 | 9264.1 | 9534.6 | -2.84 % | -2.84 % | 9264.1 | `max_cap38/A` -7.1 % (slew +0.5 %) |
| fanout | `y[1]` | rise | `s` rise | 6 | 9674.4 | 9845.7 | -1.74 % | -1.74 % | 9674.4 | `_51_/S` -5.0 % (slew -0.9 %) |
| fanout | `y[1]` | fall | `s` fall | 6 | 7017.8 | 7200.0 | -2.53 % | -2.53 % | 7017.8 | `max_cap51/A` -4.6 % (slew +0.2 %) |
| fanout | `y[2]` | rise | `s` rise | 7 | 11654.8 | 11826.4 | -1.45 % | -1.45 % | 11654.8 | `_50_/S` -4.9 % (slew -0.9 %) |
| fanout | `y[2]` | fall | `s` fall | 7 | 8203.7 | 8441.7 | -2.82 % | -2.82 % | 8203.7 | `max_cap39/A` -6.8 % (slew +0.3 %) |
| fanout | `y[3]` | rise | `s` rise | 8 | 13635.3 | 13807.0 | -1.24 % | -1.24 % | 13635.3 | `_49_/S` -4.9 % (slew -0.9 %) |
| fanout | `y[3]` | fall | `s` fall | 8 | 9389.7 | 9683.6 | -3.03 % | -3.03 % | 9389.7 | `max_cap36/A` -6.8 % (slew +0.3 %) |
| fanout | `y[4]` | rise | `s` rise | 6 | 9674.4 | 9845.7 | -1.74 % | -1.74 % | 9674.4 | `_48_/S` -5.0 % (slew -0.9 %) |
| fanout | `y[4]` | fall | `s` fall | 6 | 7017.8 | 7200.0 | -2.53 % | -2.53 % | 7017.8 | `max_cap40/A` -4.6 % (slew +0.2 %) |
| fanout | `y[5]` | rise | `s` rise | 7 | 11654.8 | 11826.4 | -1.45 % | -1.45 % | 11654.8 | `_47_/S` -4.9 % (slew -0.9 %) |
| fanout | `y[5]` | fall | `s` fall | 7 | 8203.7 | 8441.9 | -2.82 % | -2.82 % | 8203.7 | `max_cap37/A` -6.8 % (slew +0.3 %) |
| fanout | `y[6]` (worst path) | rise | `s` rise | 9 | 15195.6 | 15317.8 | -0.80 % | -0.80 % | 15195.6 | `max_cap41/A` +4.3 % (slew -3.0 %) |
| fanout | `y[6]` | fall | `s` fall | 9 | 10450.0 | 10776.5 | -3.03 % | -3.03 % | 10450.0 | `max_cap35/A` -7.1 % (slew +0.5 %) |
| fanout | `y[7]` | rise | `s` rise | 7 | 11228.6 | 11247.8 | -0.17 % | -0.17 % | 11228.6 | `max_cap49/A` +4.5 % (slew +1.9 %) |
| fanout | `y[7]` | fall | `s` fall | 7 | 8076.2 | 8237.2 | -1.95 % | -1.95 % | 8076.2 | `max_cap45/A` -5.9 % (slew +0.4 %) |
| fanout | `z[0]` | rise | `s` rise | 6 | 7808.2 | 7778.0 | +0.39 % | +0.39 % | 7808.2 | `max_cap49/A` +4.5 % (slew +1.9 %) |
| fanout | `z[0]` | fall | `s` fall | 6 | 5511.1 | 5568.3 | -1.03 % | -1.03 % | 5511.1 | `_45_/A` +8.6 % (slew +14.4 %) |
| fanout | `z[10]` | rise | `s` rise | 6 | 7808.2 | 7778.0 | +0.39 % | +0.39 % | 7808.2 | `max_cap49/A` +4.5 % (slew +1.9 %) |
| fanout | `z[10]` | fall | `s` fall | 6 | 5511.1 | 5568.3 | -1.03 % | -1.03 % | 5511.1 | `_25_/A` +8.6 % (slew +14.4 %) |
| fanout | `z[11]` | rise | `s` rise | 5 | 6263.2 | 6375.8 | -1.76 % | -1.76 % | 6263.2 | `_22_/A` -7.6 % (slew -11.3 %) |
| fanout | `z[11]` | fall | `s` fall | 5 | 4472.1 | 4568.4 | -2.11 % | -2.11 % | 4472.1 | `_22_/A` -8.3 % (slew +1.5 %) |
| fanout | `z[12]` | rise | `s` rise | 8 | 11162.6 | 11107.3 | +0.50 % | +0.50 % | 11162.6 | `max_cap49/A` +4.5 % (slew +1.9 %) |
| fanout | `z[12]` | fall | `s` fall | 8 | 7678.7 | 7783.5 | -1.35 % | -1.35 % | 7678.7 | `_21_/A` +8.6 % (slew +14.4 %) |
| fanout | `z[13]` | rise | `s` rise | 7 | 9617.7 | 9705.0 | -0.90 % | -0.90 % | 9617.7 | `_18_/A` -7.7 % (slew -11.4 %) |
| fanout | `z[13]` | fall | `s` fall | 7 | 6639.7 | 6783.5 | -2.12 % | -2.12 % | 6639.7 | `_18_/A` -8.3 % (slew +1.5 %) |
| fanout | `z[14]` | rise | `s` rise | 4 | 4364.9 | 4466.4 | -2.27 % | -2.27 % | 4364.9 | `max_cap50/A` -3.5 % (slew +0.1 %) |
| fanout | `z[14]` | fall | `s` fall | 4 | 3313.3 | 3365.1 | -1.54 % | -1.54 % | 3313.3 | `_17_/A` +7.0 % (slew +13.4 %) |
| fanout | `z[15]` | rise | `s` rise | 8 | 11162.6 | 11107.3 | +0.50 % | +0.50 % | 11162.6 | `max_cap49/A` +4.5 % (slew +1.9 %) |
| fanout | `z[15]` | fall | `s` fall | 8 | 7678.7 | 7783.5 | -1.35 % | -1.35 % | 7678.7 | `_54_/A` +8.6 % (slew +14.4 %) |
| fanout | `z[1]` | rise | `s` rise | 5 | 6261.3 | 6379.0 | -1.84 % | -1.84 % | 6261.3 | `max_cap52/A` -3.9 % (slew +1.7 %) |
| fanout | `z[1]` | fall | `s` fall | 5 | 4471.4 | 4567.1 | -2.09 % | -2.09 % | 4471.4 | `_43_/A` +7.1 % (slew +13.4 %) |
| fanout | `z[2]` | rise | `s` rise | 6 | 7731.9 | 7816.1 | -1.08 % | -1.08 % | 7731.9 | `_40_/A` -6.6 % (slew -5.6 %) |
| fanout | `z[2]` | fall | `s` fall | 6 | 5486.0 | 5585.5 | -1.78 % | -1.78 % | 5486.0 | `_41_/A` +7.4 % (slew +13.7 %) |
| fanout | `z[3]` | rise | `s` rise | 4 | 4364.9 | 4466.4 | -2.27 % | -2.27 % | 4364.9 | `max_cap50/A` -3.5 % (slew +0.1 %) |
| fanout | `z[3]` | fall | `s` fall | 4 | 3313.3 | 3365.1 | -1.54 % | -1.54 % | 3313.3 | `_39_/A` +7.0 % (slew +13.4 %) |
| fanout | `z[4]` | rise | `s` rise | 5 | 6261.3 | 6379.0 | -1.84 % | -1.84 % | 6261.3 | `max_cap52/A` -3.9 % (slew +1.7 %) |
| fanout | `z[4]` | fall | `s` fall | 5 | 4471.4 | 4567.0 | -2.09 % | -2.09 % | 4471.4 | `_37_/A` +7.1 % (slew +13.4 %) |
| fanout | `z[5]` | rise | `s` rise | 6 | 7808.2 | 7777.8 | +0.39 % | +0.39 % | 7808.2 | `max_cap34/A` +5.3 % (slew +3.2 %) |
| fanout | `z[5]` | fall | `s` fall | 6 | 5511.1 | 5568.5 | -1.03 % | -1.03 % | 5511.1 | `_35_/A` +8.6 % (slew +14.4 %) |
| fanout | `z[6]` | rise | `s` rise | 6 | 7808.2 | 7777.8 | +0.39 % | +0.39 % | 7808.2 | `max_cap34/A` +5.3 % (slew +3.2 %) |
| fanout | `z[6]` | fall | `s` fall | 6 | 5511.1 | 5568.5 | -1.03 % | -1.03 % | 5511.1 | `_33_/A` +8.6 % (slew +14.4 %) |
| fanout | `z[7]` | rise | `s` rise | 4 | 4288.6 | 4500.1 | -4.70 % | -4.70 % | 4288.6 | `_30_/A` -7.8 % (slew -11.4 %) |
| fanout | `z[7]` | fall | `s` fall | 4 | 3288.1 | 3381.9 | -2.78 % | -2.78 % | 3288.1 | `_30_/A` -8.3 % (slew +1.4 %) |
| fanout | `z[8]` | rise | `s` rise | 5 | 6261.3 | 6379.0 | -1.84 % | -1.84 % | 6261.3 | `max_cap52/A` -3.9 % (slew +1.7 %) |
| fanout | `z[8]` | fall | `s` fall | 5 | 4471.4 | 4567.0 | -2.09 % | -2.09 % | 4471.4 | `_29_/A` +7.1 % (slew +13.4 %) |
| fanout | `z[9]` | rise | `s` rise | 5 | 6261.3 | 6379.0 | -1.84 % | -1.84 % | 6261.3 | `max_cap52/A` -3.9 % (slew +1.7 %) |
| fanout | `z[9]` | fall | `s` fall | 5 | 4471.4 | 4567.1 | -2.09 % | -2.09 % | 4471.4 | `_27_/A` +7.1 % (slew +13.4 %) |
| passthrough | `k` |  | `` | 0 | | | held at 0 by an assign, not timed | | | |
| passthrough | `w` | rise | `c` fall | 2 | 1641.2 | 1673.2 | -1.91 % | -1.91 % | 1641.2 | `input2/A` -2.8 % (slew +2.0 %) |
| passthrough | `w` | fall | `c` rise | 2 | 1743.5 | 1827.2 | -4.58 % | -4.58 % | 1743.5 | `_0_/B` -9.6 % (slew +15.6 %) |
| passthrough | `y` | rise | `a` rise | 1 | 925.5 | 940.3 | -1.58 % | -1.58 % | 925.5 | `_3_/A` -1.6 % (slew -0.1 %) |
| passthrough | `y` | fall | `a` fall | 1 | 822.4 | 831.4 | -1.08 % | -1.08 % | 822.4 | `_3_/A` -1.1 % (slew -0.8 %) |
| passthrough | `z` (worst path) | rise | `c` fall | 3 | 2972.6 | 2978.8 | -0.21 % | -0.21 % | 2972.6 | `input2/A` -2.8 % (slew +2.0 %) |
| passthrough | `z` | fall | `c` rise | 3 | 2715.1 | 2804.1 | -3.17 % | -3.17 % | 2715.1 | `_0_/B` -9.6 % (slew +15.6 %) |

Made legal by `repair_design` at a margin of 0 % (adder4), 0 % (parity8), 0 % (fanout), 0 % (passthrough).

## `etlow_sf_n40C_0v72`

| Design | Endpoint | Edge | From | Stages | OpenSTA (ps) | ngspice (ps) | Error | Worst state | SDF (ps) | Worst stage |
|---|---|---|---|---|---|---|---|---|---|---|
| chain | `y` (worst path) | rise | `a` rise | 18 | 3973138.9 | 3875158.3 | +2.53 % | +6.01 % | 3973138.9 | `aoi_b01/B1` +43.7 % (slew +76.1 %) |
| chain | `y` | fall | `a` fall | 18 | 3640776.7 | 3544876.1 | +2.71 % | +4.95 % | 3640776.7 | `nand_a/A` +9.6 % (slew +0.1 %) |
| weak | `y` | rise | `a` fall | 7 | 937213.5 | 945250.4 | -0.85 % | -0.85 % | 937213.5 | `inv_2/A` -12.0 % (slew -10.2 %) |
| weak | `y` (worst path) | fall | `a` rise | 7 | 1272051.2 | 1276788.9 | -0.37 % | -0.37 % | 1272051.2 | `inv_1/A` -12.0 % (slew -10.2 %) |
| adder4 | `cout` | rise | `b[0]` rise | 11 | 2146549.2 | 2120020.1 | +1.25 % | +1.25 % | 2146549.2 | `_65_/A` +11.4 % (slew -17.4 %) |
| adder4 | `cout` | fall | `b[0]` fall | 11 | 2316848.0 | 2229461.5 | +3.92 % | +6.47 % | 2316848.0 | `_69_/A` +14.1 % (slew -7.5 %) |
| adder4 | `sum[0]` | rise | `b[0]` rise | 7 | 1228353.2 | 1205227.1 | +1.92 % | +1.92 % | 1228353.2 | `_92_/B` +9.3 % (slew -12.0 %) |
| adder4 | `sum[0]` | fall | `b[0]` rise | 8 | 1258290.2 | 1218750.1 | +3.24 % | +3.24 % | 1258290.2 | `_93_/A` +21.7 % (slew +2.1 %) |
| adder4 | `sum[1]` | rise | `b[0]` fall | 8 | 1588112.6 | 1514821.5 | +4.84 % | +8.59 % | 1588112.6 | `_69_/A` +14.2 % (slew -7.5 %) |
| adder4 | `sum[1]` | fall | `b[0]` fall | 7 | 1357700.6 | 1323678.5 | +2.57 % | +6.86 % | 1357700.6 | `_64_/B1` +6.8 % (slew -6.1 %) |
| adder4 | `sum[2]` | rise | `b[0]` fall | 10 | 2019206.4 | 1943286.5 | +3.91 % | +6.83 % | 2019206.4 | `_69_/A` +14.1 % (slew -7.5 %) |
| adder4 | `sum[2]` | fall | `b[0]` fall | 11 | 2005158.7 | 1921156.5 | +4.37 % | +7.33 % | 2005158.7 | `_69_/A` +14.2 % (slew -7.5 %) |
| adder4 | `sum[3]` (worst path) | rise | `b[0]` fall | 12 | 2416213.2 | 2330675.5 | +3.67 % | +6.11 % | 2416213.2 | `_69_/A` +14.1 % (slew -7.5 %) |
| adder4 | `sum[3]` | fall | `b[0]` fall | 11 | 2244517.0 | 2146667.5 | +4.56 % | +7.20 % | 2244517.0 | `_69_/A` +14.1 % (slew -7.5 %) |
| parity8 | `odd` | rise | `d[5]` rise | 7 | 1385974.4 | 1356058.1 | +2.21 % | +2.21 % | 1385974.4 | `_56_/B` +9.6 % (slew -7.5 %) |
| parity8 | `odd` (worst path) | fall | `d[1]` rise | 8 | 1424222.8 | 1390064.1 | +2.46 % | +2.46 % | 1424222.8 | `_77_/B` +13.2 % (slew -10.1 %) |
| fanout | `y[0]` | rise | `s` rise | 8 | 2524734.9 | 2532401.1 | -0.30 % | -0.30 % | 2524734.9 | `_52_/S` -9.6 % (slew -0.1 %) |
| fanout | `y[0]` | fall | `s` fall | 8 | 1254640.7 | 1260674.4 | -0.48 % | -0.48 % | 1254640.7 | `input33/A` -1.4 % (slew +5.7 %) |
| fanout | `y[1]` | rise | `s` rise | 6 | 1845437.8 | 1862724.1 | -0.93 % | -0.93 % | 1845437.8 | `_51_/S` -10.9 % (slew -0.0 %) |
| fanout | `y[1]` | fall | `s` fall | 6 | 967112.0 | 971694.4 | -0.47 % | -0.47 % | 967112.0 | `input33/A` -1.4 % (slew +5.7 %) |
| fanout | `y[2]` | rise | `s` rise | 7 | 2232317.7 | 2246783.1 | -0.64 % | -0.64 % | 2232317.7 | `_50_/S` -10.8 % (slew -0.0 %) |
| fanout | `y[2]` | fall | `s` fall | 7 | 1113201.2 | 1118691.4 | -0.49 % | -0.49 % | 1113201.2 | `input33/A` -1.4 % (slew +5.7 %) |
| fanout | `y[3]` | rise | `s` rise | 8 | 2619201.9 | 2630830.1 | -0.44 % | -0.44 % | 2619201.9 | `_49_/S` -10.8 % (slew -0.0 %) |
| fanout | `y[3]` | fall | `s` fall | 8 | 1259290.5 | 1265690.4 | -0.51 % | -0.51 % | 1259290.5 | `max_cap36/A` -1.4 % (slew +7.2 %) |
| fanout | `y[4]` | rise | `s` rise | 6 | 1845437.8 | 1862724.1 | -0.93 % | -0.93 % | 1845437.8 | `_48_/S` -10.9 % (slew -0.0 %) |
| fanout | `y[4]` | fall | `s` fall | 6 | 967112.0 | 971695.4 | -0.47 % | -0.47 % | 967112.0 | `input33/A` -1.4 % (slew +5.7 %) |
| fanout | `y[5]` | rise | `s` rise | 7 | 2232317.7 | 2246778.1 | -0.64 % | -0.64 % | 2232317.7 | `_47_/S` -10.8 % (slew -0.0 %) |
| fanout | `y[5]` | fall | `s` fall | 7 | 1113201.2 | 1118691.4 | -0.49 % | -0.49 % | 1113201.2 | `input33/A` -1.4 % (slew +5.7 %) |
| fanout | `y[6]` (worst path) | rise | `s` rise | 9 | 2911619.2 | 2916450.1 | -0.17 % | -0.17 % | 2911619.2 | `_46_/S` -9.6 % (slew -0.1 %) |
| fanout | `y[6]` | fall | `s` fall | 9 | 1400729.7 | 1407665.4 | -0.49 % | -0.49 % | 1400729.7 | `input33/A` -1.4 % (slew +5.7 %) |
| fanout | `y[7]` | rise | `s` rise | 6 | 2114123.9 | 2061562.1 | +2.55 % | +2.55 % | 2114123.9 | `max_cap44/A` +7.6 % (slew -9.8 %) |
| fanout | `y[7]` | fall | `s` fall | 6 | 980577.0 | 983623.4 | -0.31 % | -0.31 % | 980577.0 | `input33/A` -1.4 % (slew +5.7 %) |
| fanout | `z[0]` | rise | `s` rise | 6 | 1720946.7 | 1672529.1 | +2.89 % | +2.89 % | 1720946.7 | `max_cap47/A` +7.1 % (slew -5.4 %) |
| fanout | `z[0]` | fall | `s` fall | 6 | 800282.6 | 792752.0 | +0.95 % | +0.95 % | 800282.6 | `_44_/A` +5.2 % (slew +2.1 %) |
| fanout | `z[10]` | rise | `s` rise | 6 | 1720946.7 | 1672529.1 | +2.89 % | +2.89 % | 1720946.7 | `max_cap47/A` +7.1 % (slew -5.4 %) |
| fanout | `z[10]` | fall | `s` fall | 6 | 800282.6 | 792752.0 | +0.95 % | +0.95 % | 800282.6 | `_24_/A` +5.2 % (slew +2.1 %) |
| fanout | `z[11]` | rise | `s` rise | 6 | 1720946.7 | 1672529.1 | +2.89 % | +2.89 % | 1720946.7 | `max_cap47/A` +7.1 % (slew -5.4 %) |
| fanout | `z[11]` | fall | `s` fall | 6 | 800282.6 | 792752.0 | +0.95 % | +0.95 % | 800282.6 | `_22_/A` +5.2 % (slew +2.1 %) |
| fanout | `z[12]` | rise | `s` rise | 6 | 1698006.2 | 1673497.1 | +1.46 % | +1.46 % | 1698006.2 | `max_cap47/A` +7.1 % (slew -5.4 %) |
| fanout | `z[12]` | fall | `s` fall | 6 | 799349.7 | 792732.5 | +0.83 % | +0.83 % | 799349.7 | `_20_/A` +5.3 % (slew +2.1 %) |
| fanout | `z[13]` | rise | `s` rise | 7 | 2108835.7 | 2054216.1 | +2.66 % | +2.66 % | 2108835.7 | `max_cap44/A` +7.4 % (slew -8.5 %) |
| fanout | `z[13]` | fall | `s` fall | 7 | 946375.6 | 939762.4 | +0.70 % | +0.70 % | 946375.6 | `_18_/A` +5.3 % (slew +2.1 %) |
| fanout | `z[14]` | rise | `s` rise | 4 | 915037.2 | 931389.1 | -1.76 % | -1.76 % | 915037.2 | `_16_/A` -4.0 % (slew -1.3 %) |
| fanout | `z[14]` | fall | `s` fall | 4 | 507635.3 | 500101.0 | +1.51 % | +1.51 % | 507635.3 | `_16_/A` +5.3 % (slew +2.1 %) |
| fanout | `z[15]` | rise | `s` rise | 6 | 1698006.2 | 1673497.1 | +1.46 % | +1.46 % | 1698006.2 | `max_cap47/A` +7.1 % (slew -5.4 %) |
| fanout | `z[15]` | fall | `s` fall | 6 | 799349.7 | 792732.5 | +0.83 % | +0.83 % | 799349.7 | `_53_/A` +5.3 % (slew +2.1 %) |
| fanout | `z[1]` | rise | `s` rise | 5 | 1196117.9 | 1200009.1 | -0.32 % | -0.32 % | 1196118.0 | `max_cap42/A` +6.5 % (slew -6.6 %) |
| fanout | `z[1]` | fall | `s` fall | 5 | 647802.6 | 640476.9 | +1.14 % | +1.14 % | 647802.6 | `_42_/A` +5.3 % (slew +2.1 %) |
| fanout | `z[2]` | rise | `s` rise | 5 | 1295781.9 | 1302328.1 | -0.50 % | -0.50 % | 1295781.9 | `_40_/A` -10.6 % (slew -13.9 %) |
| fanout | `z[2]` | fall | `s` fall | 5 | 653033.7 | 646416.4 | +1.02 % | +1.02 % | 653033.7 | `_40_/A` +5.4 % (slew +2.1 %) |
| fanout | `z[3]` | rise | `s` rise | 4 | 915037.2 | 931389.1 | -1.76 % | -1.76 % | 915037.2 | `_38_/A` -4.0 % (slew -1.3 %) |
| fanout | `z[3]` | fall | `s` fall | 4 | 507635.3 | 500101.0 | +1.51 % | +1.51 % | 507635.3 | `_38_/A` +5.3 % (slew +2.1 %) |
| fanout | `z[4]` | rise | `s` rise | 4 | 798465.9 | 834702.8 | -4.34 % | -4.34 % | 798465.9 | `_36_/A` -10.5 % (slew -8.2 %) |
| fanout | `z[4]` | fall | `s` fall | 4 | 501569.9 | 494461.7 | +1.44 % | +1.44 % | 501569.9 | `_36_/A` +5.6 % (slew +2.1 %) |
| fanout | `z[5]` | rise | `s` rise | 5 | 1219067.9 | 1199043.1 | +1.67 % | +1.67 % | 1219067.9 | `max_cap34/A` +8.9 % (slew +4.4 %) |
| fanout | `z[5]` | fall | `s` fall | 5 | 648735.5 | 640496.4 | +1.29 % | +1.29 % | 648735.5 | `_34_/A` +5.2 % (slew +2.1 %) |
| fanout | `z[6]` | rise | `s` rise | 5 | 1219067.9 | 1199043.1 | +1.67 % | +1.67 % | 1219067.9 | `max_cap34/A` +8.9 % (slew +4.4 %) |
| fanout | `z[6]` | fall | `s` fall | 5 | 648735.5 | 640496.4 | +1.29 % | +1.29 % | 648735.5 | `_32_/A` +5.2 % (slew +2.1 %) |
| fanout | `z[7]` | rise | `s` rise | 4 | 798465.9 | 834703.3 | -4.34 % | -4.34 % | 798465.9 | `_30_/A` -10.5 % (slew -8.2 %) |
| fanout | `z[7]` | fall | `s` fall | 4 | 501569.9 | 494461.7 | +1.44 % | +1.44 % | 501569.9 | `_30_/A` +5.6 % (slew +2.1 %) |
| fanout | `z[8]` | rise | `s` rise | 5 | 1219067.9 | 1199043.1 | +1.67 % | +1.67 % | 1219067.9 | `max_cap34/A` +8.9 % (slew +4.4 %) |
| fanout | `z[8]` | fall | `s` fall | 5 | 648735.5 | 640496.4 | +1.29 % | +1.29 % | 648735.5 | `_28_/A` +5.2 % (slew +2.1 %) |
| fanout | `z[9]` | rise | `s` rise | 5 | 1196117.9 | 1200009.1 | -0.32 % | -0.32 % | 1196118.0 | `max_cap42/A` +6.5 % (slew -6.6 %) |
| fanout | `z[9]` | fall | `s` fall | 5 | 647802.6 | 640476.9 | +1.14 % | +1.14 % | 647802.6 | `_26_/A` +5.3 % (slew +2.1 %) |
| passthrough | `k` |  | `` | 0 | | | held at 0 by an assign, not timed | | | |
| passthrough | `w` | rise | `c` fall | 2 | 379911.5 | 378165.5 | +0.46 % | +0.46 % | 379911.5 | `_0_/B` +1.5 % (slew -7.8 %) |
| passthrough | `w` | fall | `c` rise | 2 | 259188.2 | 266542.3 | -2.76 % | -2.76 % | 259188.2 | `_0_/B` -8.4 % (slew +58.9 %) |
| passthrough | `y` | rise | `a` rise | 1 | 162688.3 | 172492.8 | -5.68 % | -5.68 % | 162688.3 | `_3_/A` -5.7 % (slew -0.1 %) |
| passthrough | `y` | fall | `a` fall | 1 | 131316.4 | 131912.6 | -0.45 % | -0.45 % | 131316.4 | `_3_/A` -0.5 % (slew -0.0 %) |
| passthrough | `z` (worst path) | rise | `c` fall | 3 | 612214.2 | 616346.7 | -0.67 % | -0.67 % | 612214.2 | `_2_/A` -2.5 % (slew -0.1 %) |
| passthrough | `z` | fall | `c` rise | 3 | 399999.6 | 399616.1 | +0.10 % | +0.10 % | 399999.6 | `_0_/B` -8.4 % (slew +58.9 %) |

Made legal by `repair_design` at a margin of 0 % (adder4), 0 % (parity8), 0 % (fanout), 0 % (passthrough).

Paths beyond the goal of 5 %, with every stage's delay and output slew error:

- passthrough `y` rise, -5.68 %: `_3_/A` -5.7 % (-0.1 %)

Paths passed over, and held side inputs that moved:

- adder4 `sum[0]` rise: a side input in the launch cone moved by 84 mV
- parity8 `odd` fall: a side input in the launch cone moved by 84 mV

## `etlow_sf_125C_0v72`

| Design | Endpoint | Edge | From | Stages | OpenSTA (ps) | ngspice (ps) | Error | Worst state | SDF (ps) | Worst stage |
|---|---|---|---|---|---|---|---|---|---|---|
| chain | `y` (worst path) | rise | `a` rise | 18 | 22727.2 | 22052.2 | +3.06 % | +4.15 % | 22727.2 | `aoi_b01/B1` +18.2 % (slew +43.2 %) |
| chain | `y` | fall | `a` fall | 18 | 22177.1 | 21843.3 | +1.53 % | +2.17 % | 22177.1 | `aoi_b01/B1` +10.6 % (slew +15.5 %) |
| weak | `y` | rise | `a` fall | 7 | 6555.9 | 6425.3 | +2.03 % | +2.03 % | 6555.9 | `mux/S` +7.2 % (slew +2.9 %) |
| weak | `y` (worst path) | fall | `a` rise | 7 | 6777.0 | 6663.1 | +1.71 % | +1.71 % | 6777.0 | `mux/S` +5.7 % (slew +2.8 %) |
| adder4 | `cout` | rise | `b[0]` rise | 12 | 13711.9 | 13663.6 | +0.35 % | +0.35 % | 13711.9 | `_69_/A` +8.2 % (slew +5.1 %) |
| adder4 | `cout` | fall | `b[0]` fall | 12 | 12691.6 | 12836.0 | -1.12 % | -1.12 % | 12691.6 | `_69_/A` +8.6 % (slew +6.0 %) |
| adder4 | `sum[0]` | rise | `b[0]` fall | 8 | 6871.6 | 6905.9 | -0.50 % | -0.50 % | 6871.6 | `_63_/B` +5.7 % (slew -0.7 %) |
| adder4 | `sum[0]` | fall | `b[0]` rise | 8 | 6965.4 | 7018.1 | -0.75 % | -0.75 % | 6965.4 | `_52_/A` -8.1 % (slew -0.6 %) |
| adder4 | `sum[1]` | rise | `b[0]` rise | 7 | 7597.6 | 7732.1 | -1.74 % | -1.74 % | 7597.6 | `_52_/A` -8.1 % (slew -0.6 %) |
| adder4 | `sum[1]` | fall | `b[0]` rise | 8 | 8496.0 | 8346.9 | +1.79 % | +1.79 % | 8496.0 | `_69_/A` +8.2 % (slew +5.1 %) |
| adder4 | `sum[2]` | rise | `b[0]` rise | 11 | 11166.3 | 11001.7 | +1.50 % | +1.50 % | 11166.3 | `_69_/A` +8.2 % (slew +5.1 %) |
| adder4 | `sum[2]` | fall | `b[0]` rise | 11 | 12188.8 | 12110.9 | +0.64 % | +0.64 % | 12188.8 | `_69_/A` +8.2 % (slew +5.1 %) |
| adder4 | `sum[3]` | rise | `b[0]` rise | 12 | 13496.2 | 13462.0 | +0.25 % | +0.25 % | 13496.2 | `_69_/A` +8.2 % (slew +5.1 %) |
| adder4 | `sum[3]` (worst path) | fall | `b[0]` rise | 13 | 14216.1 | 14130.5 | +0.61 % | +0.61 % | 14216.1 | `_69_/A` +8.2 % (slew +5.1 %) |
| parity8 | `odd` | rise | `d[1]` fall | 9 | 8655.4 | 8836.9 | -2.05 % | -2.05 % | 8655.4 | `_73_/B` -9.1 % (slew +2.4 %) |
| parity8 | `odd` (worst path) | fall | `d[1]` rise | 9 | 8832.9 | 9016.3 | -2.03 % | -2.03 % | 8832.9 | `_92_/A` -7.6 % (slew -0.6 %) |
| fanout | `y[0]` (worst path) | rise | `s` rise | 10 | 13149.9 | 13251.9 | -0.77 % | -0.77 % | 13149.9 | `max_cap41/A` -5.3 % (slew -1.8 %) |
| fanout | `y[0]` | fall | `s` fall | 10 | 12677.3 | 12583.5 | +0.75 % | +0.75 % | 12677.3 | `max_cap44/A` +4.8 % (slew +10.6 %) |
| fanout | `y[1]` | rise | `s` rise | 8 | 10762.8 | 10780.8 | -0.17 % | -0.17 % | 10762.8 | `max_cap58/A` -5.1 % (slew -2.3 %) |
| fanout | `y[1]` | fall | `s` fall | 8 | 10384.5 | 10229.0 | +1.52 % | +1.52 % | 10384.5 | `max_cap44/A` +4.8 % (slew +10.6 %) |
| fanout | `y[2]` | rise | `s` rise | 10 | 13149.9 | 13251.9 | -0.77 % | -0.77 % | 13149.9 | `max_cap41/A` -5.3 % (slew -1.8 %) |
| fanout | `y[2]` | fall | `s` fall | 10 | 12677.3 | 12583.5 | +0.75 % | +0.75 % | 12677.3 | `max_cap44/A` +4.8 % (slew +10.6 %) |
| fanout | `y[3]` | rise | `s` rise | 10 | 13149.9 | 13251.9 | -0.77 % | -0.77 % | 13149.9 | `max_cap38/A` -5.3 % (slew -1.8 %) |
| fanout | `y[3]` | fall | `s` fall | 10 | 12677.3 | 12583.5 | +0.75 % | +0.75 % | 12677.3 | `max_cap44/A` +4.8 % (slew +10.6 %) |
| fanout | `y[4]` | rise | `s` rise | 9 | 11956.5 | 12016.5 | -0.50 % | -0.50 % | 11956.5 | `max_cap41/A` -5.3 % (slew -1.8 %) |
| fanout | `y[4]` | fall | `s` fall | 9 | 11531.0 | 11406.3 | +1.09 % | +1.09 % | 11531.0 | `max_cap44/A` +4.8 % (slew +10.6 %) |
| fanout | `y[5]` | rise | `s` rise | 9 | 11956.5 | 12016.5 | -0.50 % | -0.50 % | 11956.5 | `max_cap38/A` -5.3 % (slew -1.8 %) |
| fanout | `y[5]` | fall | `s` fall | 9 | 11531.0 | 11406.3 | +1.09 % | +1.09 % | 11531.0 | `max_cap44/A` +4.8 % (slew +10.6 %) |
| fanout | `y[6]` | rise | `s` rise | 10 | 13149.9 | 13251.9 | -0.77 % | -0.77 % | 13149.9 | `max_cap38/A` -5.3 % (slew -1.8 %) |
| fanout | `y[6]` | fall | `s` fall | 10 | 12677.3 | 12583.5 | +0.75 % | +0.75 % | 12677.3 | `max_cap44/A` +4.8 % (slew +10.6 %) |
| fanout | `y[7]` | rise | `s` rise | 7 | 9568.1 | 9546.8 | +0.22 % | +0.22 % | 9568.1 | `max_cap49/A` +2.0 % (slew +3.7 %) |
| fanout | `y[7]` | fall | `s` fall | 7 | 9236.0 | 9051.9 | +2.03 % | +2.03 % | 9236.0 | `max_cap49/A` +4.1 % (slew +6.8 %) |
| fanout | `z[0]` | rise | `s` rise | 6 | 6699.0 | 6654.3 | +0.67 % | +0.67 % | 6699.0 | `_44_/A` +2.1 % (slew +4.6 %) |
| fanout | `z[0]` | fall | `s` fall | 6 | 6611.4 | 6422.4 | +2.94 % | +2.94 % | 6611.4 | `_45_/A` +6.7 % (slew +6.1 %) |
| fanout | `z[10]` | rise | `s` rise | 6 | 6699.0 | 6654.3 | +0.67 % | +0.67 % | 6699.0 | `_24_/A` +2.1 % (slew +4.6 %) |
| fanout | `z[10]` | fall | `s` fall | 6 | 6611.4 | 6422.4 | +2.94 % | +2.94 % | 6611.4 | `_25_/A` +6.7 % (slew +6.1 %) |
| fanout | `z[11]` | rise | `s` rise | 5 | 5399.0 | 5438.5 | -0.73 % | -0.73 % | 5399.0 | `_22_/A` -5.1 % (slew -4.8 %) |
| fanout | `z[11]` | fall | `s` fall | 5 | 5341.4 | 5321.6 | +0.37 % | +0.37 % | 5341.4 | `_22_/A` -6.1 % (slew -5.2 %) |
| fanout | `z[12]` | rise | `s` rise | 8 | 9492.9 | 9428.7 | +0.68 % | +0.68 % | 9492.9 | `_20_/A` +2.1 % (slew +4.6 %) |
| fanout | `z[12]` | fall | `s` fall | 8 | 9292.1 | 9022.1 | +2.99 % | +2.99 % | 9292.1 | `_21_/A` +6.7 % (slew +6.2 %) |
| fanout | `z[13]` | rise | `s` rise | 7 | 8192.9 | 8213.0 | -0.24 % | -0.24 % | 8192.9 | `_18_/A` -5.1 % (slew -4.8 %) |
| fanout | `z[13]` | fall | `s` fall | 7 | 8022.2 | 7921.2 | +1.27 % | +1.27 % | 8022.2 | `_18_/A` -6.1 % (slew -5.2 %) |
| fanout | `z[14]` | rise | `s` rise | 3 | 2605.1 | 2664.1 | -2.21 % | -2.21 % | 2605.1 | `_16_/A` -5.2 % (slew -4.8 %) |
| fanout | `z[14]` | fall | `s` fall | 3 | 2660.7 | 2722.0 | -2.25 % | -2.25 % | 2660.7 | `_16_/A` -6.2 % (slew -5.2 %) |
| fanout | `z[15]` | rise | `s` rise | 8 | 9492.9 | 9428.7 | +0.68 % | +0.68 % | 9492.9 | `_53_/A` +2.1 % (slew +4.6 %) |
| fanout | `z[15]` | fall | `s` fall | 8 | 9292.1 | 9022.1 | +2.99 % | +2.99 % | 9292.1 | `_54_/A` +6.7 % (slew +6.2 %) |
| fanout | `z[1]` | rise | `s` rise | 6 | 6650.1 | 6673.2 | -0.35 % | -0.35 % | 6650.1 | `_42_/A` -2.9 % (slew -1.5 %) |
| fanout | `z[1]` | fall | `s` fall | 6 | 6554.2 | 6458.4 | +1.48 % | +1.48 % | 6554.2 | `_43_/A` +4.7 % (slew +5.6 %) |
| fanout | `z[2]` | rise | `s` rise | 6 | 6650.2 | 6673.0 | -0.34 % | -0.34 % | 6650.2 | `_40_/A` -2.8 % (slew -1.4 %) |
| fanout | `z[2]` | fall | `s` fall | 6 | 6554.0 | 6458.3 | +1.48 % | +1.48 % | 6554.0 | `_41_/A` +4.7 % (slew +5.6 %) |
| fanout | `z[3]` | rise | `s` rise | 4 | 3856.3 | 3898.5 | -1.08 % | -1.08 % | 3856.3 | `_38_/A` -2.8 % (slew -1.5 %) |
| fanout | `z[3]` | fall | `s` fall | 4 | 3873.3 | 3858.7 | +0.38 % | +0.38 % | 3873.3 | `_39_/A` +4.7 % (slew +5.6 %) |
| fanout | `z[4]` | rise | `s` rise | 4 | 4154.2 | 4223.5 | -1.64 % | -1.64 % | 4154.2 | `_36_/A` -5.1 % (slew -4.7 %) |
| fanout | `z[4]` | fall | `s` fall | 4 | 4136.2 | 4172.3 | -0.86 % | -0.86 % | 4136.2 | `_36_/A` -6.1 % (slew -5.2 %) |
| fanout | `z[5]` | rise | `s` rise | 6 | 6698.9 | 6654.5 | +0.67 % | +0.67 % | 6698.9 | `max_cap34/A` +2.6 % (slew +5.1 %) |
| fanout | `z[5]` | fall | `s` fall | 6 | 6611.6 | 6422.8 | +2.94 % | +2.94 % | 6611.6 | `_35_/A` +6.7 % (slew +6.1 %) |
| fanout | `z[6]` | rise | `s` rise | 6 | 6698.9 | 6654.5 | +0.67 % | +0.67 % | 6698.9 | `max_cap34/A` +2.6 % (slew +5.1 %) |
| fanout | `z[6]` | fall | `s` fall | 6 | 6611.6 | 6422.8 | +2.94 % | +2.94 % | 6611.6 | `_33_/A` +6.7 % (slew +6.1 %) |
| fanout | `z[7]` | rise | `s` rise | 5 | 5405.4 | 5458.1 | -0.97 % | -0.97 % | 5405.4 | `_30_/A` -2.8 % (slew -1.5 %) |
| fanout | `z[7]` | fall | `s` fall | 5 | 5348.9 | 5308.7 | +0.76 % | +0.76 % | 5348.9 | `_31_/A` +4.7 % (slew +5.6 %) |
| fanout | `z[8]` | rise | `s` rise | 5 | 5405.4 | 5458.1 | -0.97 % | -0.97 % | 5405.4 | `_28_/A` -2.8 % (slew -1.5 %) |
| fanout | `z[8]` | fall | `s` fall | 5 | 5348.9 | 5308.7 | +0.76 % | +0.76 % | 5348.9 | `_29_/A` +4.7 % (slew +5.6 %) |
| fanout | `z[9]` | rise | `s` rise | 7 | 7894.7 | 7888.3 | +0.08 % | +0.08 % | 7894.7 | `_26_/A` -2.9 % (slew -1.5 %) |
| fanout | `z[9]` | fall | `s` fall | 7 | 7759.5 | 7608.4 | +1.99 % | +1.99 % | 7759.5 | `max_cap44/A` +4.8 % (slew +10.6 %) |
| passthrough | `k` |  | `` | 0 | | | held at 0 by an assign, not timed | | | |
| passthrough | `w` | rise | `c` fall | 2 | 1812.8 | 1820.6 | -0.43 % | -0.43 % | 1812.8 | `input2/A` -1.5 % (slew -0.0 %) |
| passthrough | `w` | fall | `c` rise | 2 | 1767.3 | 1806.0 | -2.15 % | -2.15 % | 1767.3 | `_0_/B` -5.4 % (slew +3.1 %) |
| passthrough | `y` | rise | `a` rise | 1 | 873.6 | 873.0 | +0.07 % | +0.07 % | 873.6 | `_3_/A` +0.1 % (slew +0.0 %) |
| passthrough | `y` | fall | `a` fall | 1 | 856.4 | 857.1 | -0.08 % | -0.08 % | 856.4 | `_3_/A` -0.1 % (slew -0.0 %) |
| passthrough | `z` (worst path) | rise | `c` fall | 3 | 2994.1 | 2990.1 | +0.13 % | +0.13 % | 2994.1 | `input2/A` -1.5 % (slew -0.0 %) |
| passthrough | `z` | fall | `c` rise | 3 | 2822.7 | 2876.4 | -1.87 % | -1.87 % | 2822.7 | `_0_/B` -5.4 % (slew +3.1 %) |

Made legal by `repair_design` at a margin of 0 % (adder4), 0 % (parity8), 0 % (fanout), 0 % (passthrough).

## `etlow_fs_n40C_0v72`

| Design | Endpoint | Edge | From | Stages | OpenSTA (ps) | ngspice (ps) | Error | Worst state | SDF (ps) | Worst stage |
|---|---|---|---|---|---|---|---|---|---|---|
| chain | `y` (worst path) | rise | `a` rise | 18 | 322278.5 | 308809.1 | +4.36 % | +5.74 % | 322278.5 | `inv_4/A` +24.7 % (slew +13.7 %) |
| chain | `y` | fall | `a` fall | 18 | 325746.5 | 318040.7 | +2.42 % | +2.62 % | 325746.5 | `inv_4/A` +23.0 % (slew +30.6 %) |
| weak | `y` (worst path) | rise | `a` fall | 7 | 104666.2 | 101455.5 | +3.16 % | +3.16 % | 104666.2 | `mux/S` +16.8 % (slew +2.0 %) |
| weak | `y` | fall | `a` rise | 7 | 99591.5 | 98001.1 | +1.62 % | +1.62 % | 99591.5 | `buf_3/A` +8.9 % (slew -3.3 %) |
| adder4 | `cout` | rise | `b[0]` rise | 11 | 167261.7 | 165993.1 | +0.76 % | +0.77 % | 167261.7 | `_69_/A` +9.2 % (slew -0.3 %) |
| adder4 | `cout` | fall | `b[0]` fall | 11 | 164870.2 | 166271.7 | -0.84 % | -0.84 % | 164870.3 | `_65_/A` +6.4 % (slew +2.7 %) |
| adder4 | `sum[0]` | rise | `b[0]` fall | 8 | 94497.4 | 93016.6 | +1.59 % | +1.59 % | 94497.4 | `_93_/A` +17.1 % (slew +1.2 %) |
| adder4 | `sum[0]` | fall | `b[0]` rise | 8 | 92203.7 | 92612.1 | -0.44 % | -0.44 % | 92203.7 | `_52_/A` -8.4 % (slew +3.3 %) |
| adder4 | `sum[1]` | rise | `b[0]` fall | 8 | 106847.4 | 106392.7 | +0.43 % | +0.43 % | 106847.4 | `_65_/A` +6.4 % (slew +2.7 %) |
| adder4 | `sum[1]` | fall | `b[0]` rise | 8 | 115902.2 | 112709.7 | +2.83 % | +2.83 % | 115902.2 | `_91_/A` +12.4 % (slew +5.3 %) |
| adder4 | `sum[2]` | rise | `b[0]` rise | 11 | 150063.8 | 147217.2 | +1.93 % | +1.93 % | 150063.8 | `_69_/A` +9.2 % (slew -0.3 %) |
| adder4 | `sum[2]` | fall | `b[0]` fall | 11 | 153956.7 | 150671.4 | +2.18 % | +2.18 % | 153956.7 | `_88_/A` +17.1 % (slew +4.0 %) |
| adder4 | `sum[3]` | rise | `b[0]` fall | 12 | 170151.7 | 171314.3 | -0.68 % | -0.68 % | 170151.7 | `_65_/A` +6.4 % (slew +2.7 %) |
| adder4 | `sum[3]` (worst path) | fall | `b[0]` rise | 12 | 176829.8 | 174315.5 | +1.44 % | +1.44 % | 176829.8 | `_85_/A` +12.1 % (slew +5.2 %) |
| parity8 | `odd` | rise | `d[1]` fall | 8 | 102214.2 | 103448.9 | -1.19 % | -1.19 % | 102214.2 | `_77_/B` -4.2 % (slew +1.9 %) |
| parity8 | `odd` (worst path) | fall | `d[1]` rise | 8 | 104861.8 | 105101.5 | -0.23 % | -0.23 % | 104861.8 | `_92_/A` -11.0 % (slew -1.2 %) |
| fanout | `y[0]` | rise | `s` rise | 8 | 144943.9 | 150614.8 | -3.77 % | -3.77 % | 144943.9 | `max_cap43/A` -9.1 % (slew +0.4 %) |
| fanout | `y[0]` | fall | `s` fall | 8 | 182171.2 | 184719.5 | -1.38 % | -1.38 % | 182171.2 | `max_cap38/A` -3.8 % (slew -0.7 %) |
| fanout | `y[1]` | rise | `s` rise | 6 | 107941.1 | 112234.3 | -3.83 % | -3.83 % | 107941.1 | `max_cap43/A` -9.1 % (slew +0.4 %) |
| fanout | `y[1]` | fall | `s` fall | 6 | 134113.0 | 136125.9 | -1.48 % | -1.48 % | 134113.0 | `max_cap43/A` -3.6 % (slew +2.8 %) |
| fanout | `y[2]` | rise | `s` rise | 7 | 128054.5 | 133365.3 | -3.98 % | -3.98 % | 128054.5 | `max_cap43/A` -9.1 % (slew +0.4 %) |
| fanout | `y[2]` | fall | `s` fall | 7 | 160875.6 | 163427.4 | -1.56 % | -1.56 % | 160875.6 | `max_cap39/A` -3.7 % (slew -1.0 %) |
| fanout | `y[3]` | rise | `s` rise | 8 | 148168.3 | 154497.8 | -4.10 % | -4.10 % | 148168.3 | `max_cap43/A` -9.1 % (slew +0.4 %) |
| fanout | `y[3]` | fall | `s` fall | 8 | 187638.3 | 190728.9 | -1.62 % | -1.62 % | 187638.3 | `max_cap36/A` -3.7 % (slew -1.0 %) |
| fanout | `y[4]` | rise | `s` rise | 6 | 107941.1 | 112234.3 | -3.83 % | -3.83 % | 107941.1 | `max_cap43/A` -9.1 % (slew +0.4 %) |
| fanout | `y[4]` | fall | `s` fall | 6 | 134113.0 | 136125.9 | -1.48 % | -1.48 % | 134113.0 | `max_cap43/A` -3.6 % (slew +2.8 %) |
| fanout | `y[5]` | rise | `s` rise | 7 | 128054.5 | 133366.0 | -3.98 % | -3.98 % | 128054.5 | `max_cap43/A` -9.1 % (slew +0.4 %) |
| fanout | `y[5]` | fall | `s` fall | 7 | 160875.6 | 163427.6 | -1.56 % | -1.56 % | 160875.6 | `max_cap37/A` -3.7 % (slew -1.0 %) |
| fanout | `y[6]` | rise | `s` rise | 9 | 165057.7 | 171747.1 | -3.89 % | -3.89 % | 165057.7 | `max_cap43/A` -9.1 % (slew +0.4 %) |
| fanout | `y[6]` (worst path) | fall | `s` fall | 9 | 208933.9 | 212021.0 | -1.46 % | -1.46 % | 208933.9 | `max_cap35/A` -3.8 % (slew -0.7 %) |
| fanout | `y[7]` | rise | `s` rise | 6 | 116138.5 | 120169.1 | -3.35 % | -3.35 % | 116138.5 | `max_cap48/A` -8.8 % (slew +1.4 %) |
| fanout | `y[7]` | fall | `s` fall | 6 | 148597.8 | 149237.9 | -0.43 % | -0.43 % | 148597.8 | `max_cap48/A` -2.0 % (slew +3.9 %) |
| fanout | `z[0]` | rise | `s` rise | 6 | 95042.8 | 98905.5 | -3.91 % | -3.91 % | 95042.8 | `max_cap48/A` -8.8 % (slew +1.4 %) |
| fanout | `z[0]` | fall | `s` fall | 6 | 121805.2 | 121269.3 | +0.44 % | +0.44 % | 121805.2 | `_45_/A` +16.8 % (slew +5.8 %) |
| fanout | `z[10]` | rise | `s` rise | 6 | 95042.8 | 98905.5 | -3.91 % | -3.91 % | 95042.8 | `max_cap48/A` -8.8 % (slew +1.4 %) |
| fanout | `z[10]` | fall | `s` fall | 6 | 121805.2 | 121269.3 | +0.44 % | +0.44 % | 121805.2 | `_25_/A` +16.8 % (slew +5.8 %) |
| fanout | `z[11]` | rise | `s` rise | 6 | 95042.8 | 98905.5 | -3.91 % | -3.91 % | 95042.8 | `max_cap48/A` -8.8 % (slew +1.4 %) |
| fanout | `z[11]` | fall | `s` fall | 6 | 121805.2 | 121269.3 | +0.44 % | +0.44 % | 121805.2 | `_23_/A` +16.8 % (slew +5.8 %) |
| fanout | `z[12]` | rise | `s` rise | 6 | 94601.4 | 99001.1 | -4.44 % | -4.44 % | 94601.4 | `max_cap48/A` -8.8 % (slew +1.4 %) |
| fanout | `z[12]` | fall | `s` fall | 6 | 120798.5 | 121293.9 | -0.41 % | -0.41 % | 120798.5 | `_21_/A` +13.4 % (slew +5.6 %) |
| fanout | `z[13]` | rise | `s` rise | 7 | 115149.5 | 119933.8 | -3.99 % | -3.99 % | 115149.5 | `max_cap48/A` -8.8 % (slew +1.4 %) |
| fanout | `z[13]` | fall | `s` fall | 7 | 148565.1 | 148634.8 | -0.05 % | -0.05 % | 148565.1 | `_19_/A` +13.7 % (slew +5.6 %) |
| fanout | `z[14]` | rise | `s` rise | 4 | 55102.1 | 57866.2 | -4.78 % | -4.78 % | 55102.1 | `max_cap48/A` -8.9 % (slew -0.4 %) |
| fanout | `z[14]` | fall | `s` fall | 4 | 68137.4 | 68724.8 | -0.85 % | -0.85 % | 68137.4 | `_17_/A` +13.4 % (slew +5.6 %) |
| fanout | `z[15]` | rise | `s` rise | 6 | 94601.4 | 99001.1 | -4.44 % | -4.44 % | 94601.4 | `max_cap48/A` -8.8 % (slew +1.4 %) |
| fanout | `z[15]` | fall | `s` fall | 6 | 120798.5 | 121293.9 | -0.41 % | -0.41 % | 120798.5 | `_54_/A` +13.4 % (slew +5.6 %) |
| fanout | `z[1]` | rise | `s` rise | 5 | 71201.7 | 74284.1 | -4.15 % | -4.15 % | 71201.7 | `max_cap43/A` -9.1 % (slew +0.4 %) |
| fanout | `z[1]` | fall | `s` fall | 5 | 88129.5 | 88496.7 | -0.41 % | -0.41 % | 88129.5 | `_43_/A` +13.4 % (slew +5.6 %) |
| fanout | `z[2]` | rise | `s` rise | 5 | 74643.4 | 78435.7 | -4.83 % | -4.83 % | 74643.4 | `max_cap48/A` -8.8 % (slew +1.4 %) |
| fanout | `z[2]` | fall | `s` fall | 5 | 93929.2 | 95060.4 | -1.19 % | -1.19 % | 93929.2 | `_41_/A` +10.1 % (slew +5.5 %) |
| fanout | `z[3]` | rise | `s` rise | 4 | 55102.1 | 57866.2 | -4.78 % | -4.78 % | 55102.1 | `max_cap48/A` -8.9 % (slew -0.4 %) |
| fanout | `z[3]` | fall | `s` fall | 4 | 68137.4 | 68724.8 | -0.85 % | -0.85 % | 68137.4 | `_39_/A` +13.4 % (slew +5.6 %) |
| fanout | `z[4]` | rise | `s` rise | 4 | 51424.8 | 54077.8 | -4.91 % | -4.91 % | 51424.8 | `max_cap50/A` -9.2 % (slew -2.2 %) |
| fanout | `z[4]` | fall | `s` fall | 4 | 60812.7 | 62152.5 | -2.16 % | -2.16 % | 60812.7 | `_37_/A` +8.3 % (slew +5.1 %) |
| fanout | `z[5]` | rise | `s` rise | 5 | 71643.3 | 74189.6 | -3.43 % | -3.43 % | 71643.3 | `max_cap50/A` -9.1 % (slew +0.4 %) |
| fanout | `z[5]` | fall | `s` fall | 5 | 89136.5 | 88472.5 | +0.75 % | +0.75 % | 89136.5 | `_35_/A` +16.8 % (slew +5.8 %) |
| fanout | `z[6]` | rise | `s` rise | 5 | 71643.3 | 74189.6 | -3.43 % | -3.43 % | 71643.3 | `max_cap50/A` -9.1 % (slew +0.4 %) |
| fanout | `z[6]` | fall | `s` fall | 5 | 89136.5 | 88472.5 | +0.75 % | +0.75 % | 89136.5 | `_33_/A` +16.8 % (slew +5.8 %) |
| fanout | `z[7]` | rise | `s` rise | 4 | 51424.8 | 54077.7 | -4.91 % | -4.91 % | 51424.8 | `max_cap43/A` -9.2 % (slew -2.2 %) |
| fanout | `z[7]` | fall | `s` fall | 4 | 60812.7 | 62152.5 | -2.16 % | -2.16 % | 60812.7 | `_31_/A` +8.3 % (slew +5.1 %) |
| fanout | `z[8]` | rise | `s` rise | 5 | 71643.3 | 74189.6 | -3.43 % | -3.43 % | 71643.3 | `max_cap50/A` -9.1 % (slew +0.4 %) |
| fanout | `z[8]` | fall | `s` fall | 5 | 89136.5 | 88472.5 | +0.75 % | +0.75 % | 89136.5 | `_29_/A` +16.8 % (slew +5.8 %) |
| fanout | `z[9]` | rise | `s` rise | 5 | 71201.7 | 74284.1 | -4.15 % | -4.15 % | 71201.7 | `max_cap43/A` -9.1 % (slew +0.4 %) |
| fanout | `z[9]` | fall | `s` fall | 5 | 88129.5 | 88496.7 | -0.41 % | -0.41 % | 88129.5 | `_27_/A` +13.4 % (slew +5.6 %) |
| passthrough | `k` |  | `` | 0 | | | held at 0 by an assign, not timed | | | |
| passthrough | `w` | rise | `b` fall | 2 | 21948.9 | 22030.9 | -0.37 % | -0.37 % | 21948.9 | `_0_/A` +2.4 % (slew +2.9 %) |
| passthrough | `w` | fall | `c` rise | 2 | 26923.5 | 27469.7 | -1.99 % | -1.99 % | 26923.5 | `_0_/B` -3.1 % (slew -0.5 %) |
| passthrough | `y` | rise | `a` rise | 1 | 12458.8 | 12501.8 | -0.34 % | -0.34 % | 12458.8 | `_3_/A` -0.3 % (slew -0.6 %) |
| passthrough | `y` | fall | `a` fall | 1 | 13432.9 | 13434.2 | -0.01 % | -0.01 % | 13432.9 | `_3_/A` -0.0 % (slew -0.0 %) |
| passthrough | `z` | rise | `b` fall | 3 | 37092.0 | 36972.9 | +0.32 % | +0.32 % | 37092.0 | `_0_/A` +2.4 % (slew +2.9 %) |
| passthrough | `z` (worst path) | fall | `c` rise | 3 | 44846.3 | 45229.8 | -0.85 % | -0.85 % | 44846.3 | `_0_/B` -3.1 % (slew -0.5 %) |

Made legal by `repair_design` at a margin of 0 % (adder4), 0 % (parity8), 0 % (fanout), 0 % (passthrough).

## `etlow_fs_n40C_0v88`

| Design | Endpoint | Edge | From | Stages | OpenSTA (ps) | ngspice (ps) | Error | Worst state | SDF (ps) | Worst stage |
|---|---|---|---|---|---|---|---|---|---|---|
| chain | `y` (worst path) | rise | `a` rise | 18 | 27271.0 | 26477.2 | +3.00 % | +4.38 % | 27271.0 | `aoi_b01/B1` +19.3 % (slew +25.7 %) |
| chain | `y` | fall | `a` fall | 18 | 27304.9 | 26971.5 | +1.24 % | +1.57 % | 27304.9 | `inv_4/A` +13.7 % (slew +17.9 %) |
| weak | `y` (worst path) | rise | `a` fall | 7 | 8380.3 | 8260.5 | +1.45 % | +1.45 % | 8380.3 | `mux/S` +10.7 % (slew +1.9 %) |
| weak | `y` | fall | `a` rise | 7 | 8364.1 | 8315.2 | +0.59 % | +0.59 % | 8364.1 | `mux/S` +4.9 % (slew +1.6 %) |
| adder4 | `cout` | rise | `b[0]` rise | 11 | 14413.7 | 14673.1 | -1.77 % | -1.77 % | 14413.7 | `_52_/A` -9.5 % (slew +2.4 %) |
| adder4 | `cout` | fall | `b[0]` fall | 11 | 14124.8 | 14540.3 | -2.86 % | -2.86 % | 14124.8 | `_70_/B` -7.5 % (slew -2.9 %) |
| adder4 | `sum[0]` | rise | `b[0]` fall | 8 | 7978.5 | 8042.3 | -0.79 % | -0.79 % | 7978.5 | `_93_/A` +9.3 % (slew +2.2 %) |
| adder4 | `sum[0]` | fall | `b[0]` rise | 8 | 7998.3 | 8176.3 | -2.18 % | -2.18 % | 7998.3 | `_52_/A` -9.5 % (slew +2.4 %) |
| adder4 | `sum[1]` | rise | `b[0]` fall | 8 | 9098.7 | 9206.7 | -1.17 % | -1.17 % | 9098.7 | `_69_/A` +6.5 % (slew +1.8 %) |
| adder4 | `sum[1]` | fall | `b[0]` rise | 8 | 9718.9 | 9767.5 | -0.50 % | -0.50 % | 9718.9 | `_52_/A` -9.5 % (slew +2.4 %) |
| adder4 | `sum[2]` | rise | `b[0]` rise | 11 | 12968.7 | 13039.3 | -0.54 % | -0.54 % | 12968.7 | `_52_/A` -9.5 % (slew +2.4 %) |
| adder4 | `sum[2]` | fall | `b[0]` fall | 11 | 12947.3 | 12907.7 | +0.31 % | +0.31 % | 12947.3 | `_88_/A` +11.1 % (slew +4.5 %) |
| adder4 | `sum[3]` | rise | `b[0]` fall | 12 | 14604.3 | 15005.4 | -2.67 % | -2.67 % | 14604.3 | `_70_/B` -7.5 % (slew -2.9 %) |
| adder4 | `sum[3]` (worst path) | fall | `b[0]` rise | 12 | 15150.7 | 15354.5 | -1.33 % | -1.33 % | 15150.7 | `_52_/A` -9.5 % (slew +2.4 %) |
| parity8 | `odd` | rise | `d[1]` fall | 8 | 8811.2 | 9093.0 | -3.10 % | -3.10 % | 8811.2 | `_77_/B` -7.7 % (slew +2.4 %) |
| parity8 | `odd` (worst path) | fall | `d[1]` rise | 8 | 9032.4 | 9304.7 | -2.93 % | -2.93 % | 9032.4 | `_92_/A` -12.1 % (slew -1.0 %) |
| fanout | `y[0]` | rise | `s` rise | 8 | 12887.9 | 13228.7 | -2.58 % | -2.58 % | 12887.9 | `max_cap43/A` -7.7 % (slew +2.0 %) |
| fanout | `y[0]` | fall | `s` fall | 8 | 14347.1 | 14433.6 | -0.60 % | -0.60 % | 14347.1 | `max_cap42/A` +4.6 % (slew +8.3 %) |
| fanout | `y[1]` | rise | `s` rise | 6 | 9561.4 | 9847.0 | -2.90 % | -2.90 % | 9561.4 | `max_cap43/A` -7.7 % (slew +2.0 %) |
| fanout | `y[1]` | fall | `s` fall | 6 | 10604.0 | 10681.1 | -0.72 % | -0.72 % | 10604.0 | `max_cap42/A` +4.6 % (slew +8.3 %) |
| fanout | `y[2]` | rise | `s` rise | 7 | 11380.8 | 11721.7 | -2.91 % | -2.91 % | 11380.8 | `max_cap43/A` -7.7 % (slew +2.0 %) |
| fanout | `y[2]` | fall | `s` fall | 7 | 12673.2 | 12774.3 | -0.79 % | -0.79 % | 12673.2 | `max_cap42/A` +4.6 % (slew +8.3 %) |
| fanout | `y[3]` | rise | `s` rise | 8 | 13200.3 | 13596.5 | -2.91 % | -2.91 % | 13200.3 | `max_cap43/A` -7.7 % (slew +2.0 %) |
| fanout | `y[3]` | fall | `s` fall | 8 | 14742.4 | 14867.5 | -0.84 % | -0.84 % | 14742.4 | `max_cap42/A` +4.6 % (slew +8.3 %) |
| fanout | `y[4]` | rise | `s` rise | 6 | 9561.4 | 9847.0 | -2.90 % | -2.90 % | 9561.4 | `max_cap43/A` -7.7 % (slew +2.0 %) |
| fanout | `y[4]` | fall | `s` fall | 6 | 10604.0 | 10681.1 | -0.72 % | -0.72 % | 10604.0 | `max_cap42/A` +4.6 % (slew +8.3 %) |
| fanout | `y[5]` | rise | `s` rise | 7 | 11380.8 | 11721.8 | -2.91 % | -2.91 % | 11380.8 | `max_cap43/A` -7.7 % (slew +2.0 %) |
| fanout | `y[5]` | fall | `s` fall | 7 | 12673.2 | 12774.4 | -0.79 % | -0.79 % | 12673.2 | `max_cap42/A` +4.6 % (slew +8.3 %) |
| fanout | `y[6]` | rise | `s` rise | 9 | 14707.4 | 15103.5 | -2.62 % | -2.62 % | 14707.4 | `max_cap43/A` -7.7 % (slew +2.0 %) |
| fanout | `y[6]` (worst path) | fall | `s` fall | 9 | 16416.3 | 16526.8 | -0.67 % | -0.67 % | 16416.3 | `max_cap42/A` +4.6 % (slew +8.3 %) |
| fanout | `y[7]` | rise | `s` rise | 6 | 10335.0 | 10566.2 | -2.19 % | -2.19 % | 10335.0 | `max_cap48/A` -7.4 % (slew +3.4 %) |
| fanout | `y[7]` | fall | `s` fall | 6 | 11657.8 | 11564.1 | +0.81 % | +0.81 % | 11657.8 | `max_cap45/A` +2.1 % (slew +8.2 %) |
| fanout | `z[0]` | rise | `s` rise | 6 | 8427.9 | 8661.5 | -2.70 % | -2.70 % | 8427.9 | `max_cap48/A` -7.4 % (slew +3.4 %) |
| fanout | `z[0]` | fall | `s` fall | 6 | 9476.0 | 9379.7 | +1.03 % | +1.03 % | 9476.0 | `_45_/A` +8.8 % (slew +6.2 %) |
| fanout | `z[10]` | rise | `s` rise | 6 | 8427.9 | 8661.5 | -2.70 % | -2.70 % | 8427.9 | `max_cap48/A` -7.4 % (slew +3.4 %) |
| fanout | `z[10]` | fall | `s` fall | 6 | 9476.0 | 9379.7 | +1.03 % | +1.03 % | 9476.0 | `_25_/A` +8.8 % (slew +6.2 %) |
| fanout | `z[11]` | rise | `s` rise | 6 | 8427.9 | 8661.5 | -2.70 % | -2.70 % | 8427.9 | `max_cap48/A` -7.4 % (slew +3.4 %) |
| fanout | `z[11]` | fall | `s` fall | 6 | 9476.0 | 9379.7 | +1.03 % | +1.03 % | 9476.0 | `_23_/A` +8.8 % (slew +6.2 %) |
| fanout | `z[12]` | rise | `s` rise | 6 | 8386.0 | 8680.7 | -3.39 % | -3.39 % | 8386.0 | `max_cap48/A` -7.4 % (slew +3.4 %) |
| fanout | `z[12]` | fall | `s` fall | 6 | 9400.4 | 9400.1 | +0.00 % | +0.00 % | 9400.4 | `_21_/A` +6.2 % (slew +5.9 %) |
| fanout | `z[13]` | rise | `s` rise | 7 | 10247.0 | 10534.8 | -2.73 % | -2.73 % | 10247.0 | `max_cap48/A` -7.4 % (slew +3.4 %) |
| fanout | `z[13]` | fall | `s` fall | 7 | 11545.3 | 11476.7 | +0.60 % | +0.60 % | 11545.3 | `_19_/A` +6.4 % (slew +5.7 %) |
| fanout | `z[14]` | rise | `s` rise | 4 | 4849.2 | 5056.9 | -4.11 % | -4.11 % | 4849.2 | `max_cap48/A` -7.5 % (slew +0.1 %) |
| fanout | `z[14]` | fall | `s` fall | 4 | 5337.3 | 5410.8 | -1.36 % | -1.36 % | 5337.3 | `_17_/A` +6.2 % (slew +5.9 %) |
| fanout | `z[15]` | rise | `s` rise | 6 | 8386.0 | 8680.7 | -3.39 % | -3.39 % | 8386.0 | `max_cap48/A` -7.4 % (slew +3.4 %) |
| fanout | `z[15]` | fall | `s` fall | 6 | 9400.4 | 9400.1 | +0.00 % | +0.00 % | 9400.4 | `_54_/A` +6.2 % (slew +5.9 %) |
| fanout | `z[1]` | rise | `s` rise | 5 | 6271.9 | 6486.9 | -3.31 % | -3.31 % | 6271.9 | `max_cap43/A` -7.7 % (slew +2.0 %) |
| fanout | `z[1]` | fall | `s` fall | 5 | 6912.4 | 6947.9 | -0.51 % | -0.51 % | 6912.4 | `_43_/A` +6.2 % (slew +5.9 %) |
| fanout | `z[2]` | rise | `s` rise | 5 | 6596.9 | 6878.1 | -4.09 % | -4.09 % | 6596.9 | `max_cap48/A` -7.4 % (slew +3.4 %) |
| fanout | `z[2]` | fall | `s` fall | 5 | 7329.6 | 7419.0 | -1.21 % | -1.21 % | 7329.6 | `_40_/A` -6.4 % (slew -7.4 %) |
| fanout | `z[3]` | rise | `s` rise | 4 | 4849.2 | 5056.9 | -4.11 % | -4.11 % | 4849.2 | `max_cap48/A` -7.5 % (slew +0.1 %) |
| fanout | `z[3]` | fall | `s` fall | 4 | 5337.3 | 5410.8 | -1.36 % | -1.36 % | 5337.3 | `_39_/A` +6.2 % (slew +5.9 %) |
| fanout | `z[4]` | rise | `s` rise | 4 | 4491.0 | 4705.0 | -4.55 % | -4.55 % | 4491.0 | `max_cap50/A` -7.7 % (slew -2.6 %) |
| fanout | `z[4]` | fall | `s` fall | 4 | 4824.8 | 4962.5 | -2.77 % | -2.77 % | 4824.8 | `max_cap50/A` -5.9 % (slew -1.0 %) |
| fanout | `z[5]` | rise | `s` rise | 5 | 6313.8 | 6467.8 | -2.38 % | -2.38 % | 6313.8 | `max_cap50/A` -7.7 % (slew +2.0 %) |
| fanout | `z[5]` | fall | `s` fall | 5 | 6988.1 | 6927.5 | +0.87 % | +0.87 % | 6988.1 | `_35_/A` +8.8 % (slew +6.2 %) |
| fanout | `z[6]` | rise | `s` rise | 5 | 6313.8 | 6467.8 | -2.38 % | -2.38 % | 6313.8 | `max_cap50/A` -7.7 % (slew +2.0 %) |
| fanout | `z[6]` | fall | `s` fall | 5 | 6988.1 | 6927.5 | +0.87 % | +0.87 % | 6988.1 | `_33_/A` +8.8 % (slew +6.2 %) |
| fanout | `z[7]` | rise | `s` rise | 4 | 4491.0 | 4705.0 | -4.55 % | -4.55 % | 4491.0 | `max_cap43/A` -7.7 % (slew -2.6 %) |
| fanout | `z[7]` | fall | `s` fall | 4 | 4824.8 | 4962.5 | -2.77 % | -2.77 % | 4824.8 | `max_cap43/A` -5.9 % (slew -1.0 %) |
| fanout | `z[8]` | rise | `s` rise | 5 | 6313.8 | 6467.8 | -2.38 % | -2.38 % | 6313.8 | `max_cap50/A` -7.7 % (slew +2.0 %) |
| fanout | `z[8]` | fall | `s` fall | 5 | 6988.1 | 6927.5 | +0.87 % | +0.87 % | 6988.1 | `_29_/A` +8.8 % (slew +6.2 %) |
| fanout | `z[9]` | rise | `s` rise | 5 | 6271.9 | 6486.9 | -3.31 % | -3.31 % | 6271.9 | `max_cap43/A` -7.7 % (slew +2.0 %) |
| fanout | `z[9]` | fall | `s` fall | 5 | 6912.4 | 6947.9 | -0.51 % | -0.51 % | 6912.4 | `_27_/A` +6.2 % (slew +5.9 %) |
| passthrough | `k` |  | `` | 0 | | | held at 0 by an assign, not timed | | | |
| passthrough | `w` | rise | `c` fall | 2 | 1926.0 | 1949.6 | -1.21 % | -1.21 % | 1926.0 | `input2/A` -2.3 % (slew +0.2 %) |
| passthrough | `w` | fall | `c` rise | 2 | 2246.8 | 2302.7 | -2.43 % | -2.43 % | 2246.8 | `_0_/B` -4.4 % (slew +1.5 %) |
| passthrough | `y` | rise | `a` rise | 1 | 1061.1 | 1059.1 | +0.19 % | +0.19 % | 1061.1 | `_3_/A` +0.2 % (slew -0.2 %) |
| passthrough | `y` | fall | `a` fall | 1 | 1085.3 | 1084.5 | +0.07 % | +0.07 % | 1085.3 | `_3_/A` +0.1 % (slew -0.1 %) |
| passthrough | `z` | rise | `c` fall | 3 | 3282.3 | 3292.6 | -0.31 % | -0.31 % | 3282.3 | `input2/A` -2.3 % (slew +0.3 %) |
| passthrough | `z` (worst path) | fall | `c` rise | 3 | 3670.3 | 3727.2 | -1.53 % | -1.53 % | 3670.3 | `_0_/B` -4.4 % (slew +1.5 %) |

Made legal by `repair_design` at a margin of 0 % (adder4), 0 % (parity8), 0 % (fanout), 0 % (passthrough).
