<!-- etlow paths --library lib/etlow_tt_025C_1v80.lib lib/etlow_tt_025C_1v20.lib lib/etlow_tt_025C_0v80.lib lib/etlow_ss_n40C_0v72.lib lib/etlow_ss_125C_0v72.lib lib/etlow_ff_n40C_0v88.lib --out build/paths/all --rows reports/paths.csv --report reports/paths.md --pending signoff/pending wrote this report (commit c7e7839, ngspice-45) -->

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
| parity8 | `odd` | rise | `d[3]` fall | 10 | 771.1 | 763.8 | +0.96 % | +0.96 % | 771.1 | `_86_/A` +5.3 % (slew -6.2 %) |
| parity8 | `odd` (worst path) | fall | `d[3]` rise | 10 | 785.3 | 768.0 | +2.25 % | +2.25 % | 785.3 | `wire10/A` +13.5 % (slew +20.5 %) |

weak is not legal (buf_1/X max capacitance 0.0263 against 0.02; buf_2/X max capacitance 0.0263 against 0.02; buf_3/X max capacitance 0.0263 against 0.02), because etlow_inv_4's input takes 24.0 fF at tt_025C_1v80 and 19.1 fF at tt_025C_1v20, which with 1.7 fF of wire is past the 20 fF max_capacitance of etlow_buf_1.

Paths beyond the goal of 5 %, with every stage's delay and output slew error:

- adder4 `sum[1]` fall, +5.49 %: `input5/A` +1.9 % (-4.7 %), `_52_/A` -4.2 % (-0.9 %), `_60_/B` +5.2 % (-5.9 %), `_64_/A2` +11.4 % (+9.9 %), `_65_/A` +7.0 % (+4.1 %), `_69_/A` +10.9 % (+4.0 %), `_90_/A` +0.4 % (+4.9 %), `_91_/A` +2.5 % (+1.4 %)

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

weak is not legal (buf_1/X max capacitance 0.0217 against 0.02; buf_2/X max capacitance 0.0217 against 0.02; buf_3/X max capacitance 0.0217 against 0.02), because etlow_inv_4's input takes 24.0 fF at tt_025C_1v80 and 19.1 fF at tt_025C_1v20, which with 1.7 fF of wire is past the 20 fF max_capacitance of etlow_buf_1.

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
| parity8 | `odd` | rise | `d[1]` fall | 8 | 12725.9 | 13017.9 | -2.24 % | -2.24 % | 12725.9 | `_77_/B` -7.3 % (slew +2.6 %) |
| parity8 | `odd` (worst path) | fall | `d[1]` rise | 8 | 12877.8 | 13187.0 | -2.34 % | -2.34 % | 12877.8 | `_92_/A` -11.3 % (slew -1.1 %) |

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
