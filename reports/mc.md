<!-- etlow mc --cell etlow_inv_1 etlow_inv_4 etlow_buf_1 etlow_nand2_1 etlow_nor3_1 etlow_a21oi_1 etlow_mux2_1 --supply near --variation mismatch both --sampler random lhs sobol -n 50 --seed 1 --report reports/mc.md wrote this report (commit e5f3037, ngspice-45) -->
# Monte Carlo samplers against the reference

Each sampler's sigma (sample standard deviation, ddof 1) of every arc and output edge, at the middle of the arc's index in the typical library, is compared with a plain Monte Carlo reference of 200 samples drawn by the kit's own AGAUSS in the same variation mode. The bound is 20 % or 1 ps, whichever is larger. SE is the reference's own bootstrap standard error of sigma (2000 resamples), on which the bound rests while it stays near 5 %. One draw of 50 samples per sampler ranks nothing, and a miss here is a finding of this draw.

- etlow_inv_1_near_mismatch_sobol_n50_s1: first 50 of 64 scrambled Sobol points
- etlow_inv_4_near_mismatch_sobol_n50_s1: first 50 of 64 scrambled Sobol points
- etlow_buf_1_near_mismatch_sobol_n50_s1: first 50 of 64 scrambled Sobol points
- etlow_nand2_1_near_mismatch_sobol_n50_s1: first 50 of 64 scrambled Sobol points
- etlow_nor3_1_near_mismatch_sobol_n50_s1: first 50 of 64 scrambled Sobol points
- etlow_a21oi_1_near_mismatch_sobol_n50_s1: first 50 of 64 scrambled Sobol points
- etlow_mux2_1_near_mismatch_sobol_n50_s1: first 50 of 64 scrambled Sobol points
- etlow_inv_1_near_both_sobol_n50_s1: first 50 of 64 scrambled Sobol points
- etlow_inv_4_near_both_sobol_n50_s1: first 50 of 64 scrambled Sobol points
- etlow_buf_1_near_both_sobol_n50_s1: first 50 of 64 scrambled Sobol points
- etlow_nand2_1_near_both_sobol_n50_s1: first 50 of 64 scrambled Sobol points
- etlow_nor3_1_near_both_sobol_n50_s1: first 50 of 64 scrambled Sobol points
- etlow_a21oi_1_near_both_sobol_n50_s1: first 50 of 64 scrambled Sobol points
- etlow_mux2_1_near_both_sobol_n50_s1: first 50 of 64 scrambled Sobol points

Every cell takes the same seed, so the scores of different cells are not independent draws, and neither are their misses in one draw:

- mismatch, n = 50, seed 1: `etlow_inv_1` and `etlow_inv_4`, `etlow_buf_1` and `etlow_nand2_1`, `etlow_nor3_1` and `etlow_a21oi_1` take one score matrix a pair. Between cells of other widths the largest correlation of a leading column is 0.36 (random), 0.31 (lhs), 0.96 (sobol), against 0.14 (1/√n) for independent columns.
- both, n = 50, seed 1: `etlow_inv_1` and `etlow_inv_4`, `etlow_buf_1` and `etlow_nand2_1`, `etlow_nor3_1` and `etlow_a21oi_1` take one score matrix a pair. Between cells of other widths the largest correlation of a leading column is 0.40 (random), 0.31 (lhs), 0.98 (sobol), against 0.14 (1/√n) for independent columns.

The references of every cell take the seeds from 1000 up, one a sample, and ngspice draws the process variables before any transistor and the transistors in netlist order. In the process and both modes sample k of every cell's reference therefore sees the same process, and its first transistors the same mismatch scores, as `tests/test_replay.py` shows for `etlow_inv_1` and `etlow_a21oi_1`. A lean of the reference's seed block moves every cell alike (`reports/replay.md`).

## `near`, mismatch

| Arc | Edge | Reference (ps) | SE | random n=50 (ps) | error | lhs n=50 (ps) | error | sobol n=50 (ps) | error |
|---|---|---|---|---|---|---|---|---|---|
| `etlow_inv_1/A` | fall | 30.87 | 5.5 % high | 25.29 | -18.1 % | 30.07 | -2.6 % | 29.2 | -5.4 % |
| `etlow_inv_1/A` | rise | 16.31 | 5.1 % high | 14.89 | -8.7 % | 17.87 | +9.6 % | 17.55 | +7.6 % |
| `etlow_inv_4/A` | fall | 11.21 | 5.0 % high | 9.381 | -16.3 % | 10.92 | -2.6 % | 10.69 | -4.6 % |
| `etlow_inv_4/A` | rise | 5.722 | 5.1 % high | 5.1 | -10.9 % | 6.194 | +8.2 % | 6.076 | +6.2 % |
| `etlow_buf_1/A` | fall | 59.28 | 5.7 % high | 51.35 | -13.4 % | 62.04 | +4.7 % | 59.76 | +0.8 % |
| `etlow_buf_1/A` | rise | 66.07 | 5.2 % high | 60.42 | -8.6 % | 64.57 | -2.3 % | 65.29 | -1.2 % |
| `etlow_nand2_1/A/B` | fall | 22.79 | 5.0 % high | 20.79 | -8.8 % | 22.32 | -2.1 % | 23.14 | +1.5 % |
| `etlow_nand2_1/A/B` | rise | 27.94 | 5.7 % high | 25.41 | -9.0 % | 28.28 | +1.2 % | 26.78 | -4.1 % |
| `etlow_nand2_1/B/A` | fall | 24.29 | 5.3 % high | 21.59 | -11.1 % | 23.78 | -2.1 % | 24.61 | +1.3 % |
| `etlow_nand2_1/B/A` | rise | 38.94 | 4.6 % | 36.04 | -7.4 % | 38.2 | -1.9 % | 41.33 | +6.2 % |
| `etlow_nor3_1/A/!B&!C` | fall | 102.3 | 5.8 % high | 87.46 | -14.5 % | 103 | +0.7 % | 92.24 | -9.8 % |
| `etlow_nor3_1/A/!B&!C` | rise | 14.67 | 4.3 % | 12.87 | -12.3 % | 16.55 | +12.8 % | 14.75 | +0.5 % |
| `etlow_nor3_1/B/!A&!C` | fall | 182.5 | 7.1 % high | 123.3 | -32.5 % miss | 183.8 | +0.7 % | 183.6 | +0.6 % |
| `etlow_nor3_1/B/!A&!C` | rise | 27.13 | 4.9 % | 24.74 | -8.8 % | 30.3 | +11.7 % | 27.9 | +2.8 % |
| `etlow_nor3_1/C/!A&!B` | fall | 246.1 | 9.7 % high | 183.8 | -25.3 % miss | 229.6 | -6.7 % | 238.3 | -3.2 % |
| `etlow_nor3_1/C/!A&!B` | rise | 32.65 | 5.0 % high | 28.89 | -11.5 % | 34.88 | +6.8 % | 33.28 | +1.9 % |
| `etlow_a21oi_1/A1/A2&!B1` | fall | 67.91 | 5.0 % high | 54.95 | -19.1 % | 71.49 | +5.3 % | 67.12 | -1.2 % |
| `etlow_a21oi_1/A1/A2&!B1` | rise | 35.58 | 4.2 % | 34.53 | -2.9 % | 42.32 | +18.9 % | 39.7 | +11.6 % |
| `etlow_a21oi_1/A2/A1&!B1` | fall | 69.33 | 5.1 % high | 53.45 | -22.9 % miss | 73.26 | +5.7 % | 69.82 | +0.7 % |
| `etlow_a21oi_1/A2/A1&!B1` | rise | 43.87 | 4.7 % | 38.88 | -11.4 % | 42.47 | -3.2 % | 44.96 | +2.5 % |
| `etlow_a21oi_1/B1/!A1&!A2` | fall | 76.19 | 8.7 % high | 58.77 | -22.9 % miss | 72.12 | -5.4 % | 74.9 | -1.7 % |
| `etlow_a21oi_1/B1/!A1&!A2` | rise | 14.64 | 4.3 % | 13.12 | -10.3 % | 15.19 | +3.8 % | 14.15 | -3.3 % |
| `etlow_a21oi_1/B1/!A1&A2` | fall | 76.87 | 8.7 % high | 59.25 | -22.9 % miss | 72.72 | -5.4 % | 75.46 | -1.8 % |
| `etlow_a21oi_1/B1/!A1&A2` | rise | 21.92 | 4.1 % | 20.35 | -7.2 % | 26.13 | +19.2 % | 23.55 | +7.4 % |
| `etlow_a21oi_1/B1/A1&!A2` | fall | 77.25 | 8.7 % high | 59.55 | -22.9 % miss | 73.1 | -5.4 % | 75.94 | -1.7 % |
| `etlow_a21oi_1/B1/A1&!A2` | rise | 29.49 | 4.6 % | 26.61 | -9.7 % | 28.64 | -2.9 % | 29.37 | -0.4 % |
| `etlow_mux2_1/A0/!A1&!S` | fall | 87.92 | 5.2 % high | 78.29 | -11.0 % | 77.66 | -11.7 % | 75.23 | -14.4 % |
| `etlow_mux2_1/A0/!A1&!S` | rise | 71.05 | 4.6 % | 69.58 | -2.1 % | 77.14 | +8.6 % | 70.99 | -0.1 % |
| `etlow_mux2_1/A0/A1&!S` | fall | 88 | 5.2 % high | 78.37 | -10.9 % | 77.72 | -11.7 % | 75.3 | -14.4 % |
| `etlow_mux2_1/A0/A1&!S` | rise | 71.06 | 4.6 % | 69.62 | -2.0 % | 77.15 | +8.6 % | 70.98 | -0.1 % |
| `etlow_mux2_1/A1/!A0&S` | fall | 80.71 | 5.5 % high | 65.98 | -18.3 % | 69.45 | -14.0 % | 87.45 | +8.3 % |
| `etlow_mux2_1/A1/!A0&S` | rise | 66.92 | 5.2 % high | 62.94 | -5.9 % | 66.21 | -1.1 % | 67.25 | +0.5 % |
| `etlow_mux2_1/A1/A0&S` | fall | 80.8 | 5.5 % high | 66.06 | -18.2 % | 69.52 | -14.0 % | 87.53 | +8.3 % |
| `etlow_mux2_1/A1/A0&S` | rise | 66.95 | 5.2 % high | 62.98 | -5.9 % | 66.23 | -1.1 % | 67.27 | +0.5 % |
| `etlow_mux2_1/S/!A0&A1` | fall | 77.45 | 5.5 % high | 69.32 | -10.5 % | 69.57 | -10.2 % | 64.18 | -17.1 % |
| `etlow_mux2_1/S/!A0&A1` | rise | 56.66 | 5.9 % high | 51.04 | -9.9 % | 54.67 | -3.5 % | 53 | -6.5 % |
| `etlow_mux2_1/S/A0&!A1` | fall | 109.7 | 4.8 % | 89.29 | -18.6 % | 100.7 | -8.1 % | 116.2 | +6.0 % |
| `etlow_mux2_1/S/A0&!A1` | rise | 90.23 | 5.1 % high | 92.34 | +2.3 % | 99.23 | +10.0 % | 91.86 | +1.8 % |

Misses: 6 of 114.

## `near`, both

| Arc | Edge | Reference (ps) | SE | random n=50 (ps) | error | lhs n=50 (ps) | error | sobol n=50 (ps) | error |
|---|---|---|---|---|---|---|---|---|---|
| `etlow_inv_1/A` | fall | 41.39 | 5.6 % high | 39.01 | -5.8 % | 35.2 | -15.0 % | 43.66 | +5.5 % |
| `etlow_inv_1/A` | rise | 60.25 | 5.0 % | 62.39 | +3.5 % | 73.14 | +21.4 % miss | 67.42 | +11.9 % |
| `etlow_inv_4/A` | fall | 24.11 | 5.9 % high | 21.47 | -11.0 % | 21.55 | -10.6 % | 25.58 | +6.1 % |
| `etlow_inv_4/A` | rise | 41.68 | 4.9 % | 42.63 | +2.3 % | 49.95 | +19.9 % | 45.47 | +9.1 % |
| `etlow_buf_1/A` | fall | 152.8 | 4.9 % | 189 | +23.7 % miss | 173.1 | +13.3 % | 195.5 | +28.0 % miss |
| `etlow_buf_1/A` | rise | 99.71 | 5.2 % high | 104.8 | +5.1 % | 108.6 | +8.9 % | 104.2 | +4.5 % |
| `etlow_nand2_1/A/B` | fall | 48.53 | 5.4 % high | 47.31 | -2.5 % | 55.35 | +14.1 % | 49.93 | +2.9 % |
| `etlow_nand2_1/A/B` | rise | 97.08 | 5.5 % high | 97.58 | +0.5 % | 104.4 | +7.5 % | 106.1 | +9.3 % |
| `etlow_nand2_1/B/A` | fall | 55.47 | 5.1 % high | 51.13 | -7.8 % | 61.4 | +10.7 % | 58.69 | +5.8 % |
| `etlow_nand2_1/B/A` | rise | 132.9 | 5.4 % high | 131.8 | -0.8 % | 152.5 | +14.8 % | 155.8 | +17.3 % |
| `etlow_nor3_1/A/!B&!C` | fall | 122 | 5.4 % high | 111 | -9.0 % | 121.8 | -0.2 % | 117.6 | -3.6 % |
| `etlow_nor3_1/A/!B&!C` | rise | 153.7 | 5.4 % high | 196.4 | +27.8 % miss | 218.9 | +42.4 % miss | 195.1 | +26.9 % miss |
| `etlow_nor3_1/B/!A&!C` | fall | 251.2 | 5.6 % high | 239.9 | -4.5 % | 236.1 | -6.0 % | 277.7 | +10.6 % |
| `etlow_nor3_1/B/!A&!C` | rise | 277 | 5.4 % high | 344.5 | +24.4 % miss | 377.9 | +36.4 % miss | 345.6 | +24.8 % miss |
| `etlow_nor3_1/C/!A&!B` | fall | 359.4 | 9.9 % high | 264 | -26.5 % miss | 281.6 | -21.6 % miss | 343.6 | -4.4 % |
| `etlow_nor3_1/C/!A&!B` | rise | 317 | 5.3 % high | 387.8 | +22.4 % miss | 425.6 | +34.3 % miss | 393.1 | +24.0 % miss |
| `etlow_a21oi_1/A1/A2&!B1` | fall | 134.9 | 5.2 % high | 116.5 | -13.7 % | 133.7 | -0.9 % | 140.7 | +4.3 % |
| `etlow_a21oi_1/A1/A2&!B1` | rise | 219.1 | 5.8 % high | 298 | +36.0 % miss | 321.5 | +46.7 % miss | 282.6 | +29.0 % miss |
| `etlow_a21oi_1/A2/A1&!B1` | fall | 141.4 | 5.1 % high | 123.3 | -12.8 % | 139.5 | -1.3 % | 149.3 | +5.6 % |
| `etlow_a21oi_1/A2/A1&!B1` | rise | 267.1 | 5.4 % high | 313.8 | +17.5 % | 360.4 | +34.9 % miss | 331.4 | +24.0 % miss |
| `etlow_a21oi_1/B1/!A1&!A2` | fall | 103 | 11.1 % high | 75.24 | -26.9 % miss | 86.01 | -16.5 % | 95.18 | -7.6 % |
| `etlow_a21oi_1/B1/!A1&!A2` | rise | 93.84 | 5.3 % high | 119.9 | +27.8 % miss | 137.8 | +46.9 % miss | 121.7 | +29.6 % miss |
| `etlow_a21oi_1/B1/!A1&A2` | fall | 103.9 | 11.0 % high | 75.82 | -27.0 % miss | 86.65 | -16.6 % | 96 | -7.6 % |
| `etlow_a21oi_1/B1/!A1&A2` | rise | 142.8 | 5.7 % high | 193.7 | +35.6 % miss | 213.9 | +49.8 % miss | 184.9 | +29.5 % miss |
| `etlow_a21oi_1/B1/A1&!A2` | fall | 104.3 | 11.0 % high | 76.12 | -27.0 % miss | 87.07 | -16.5 % | 96.33 | -7.6 % |
| `etlow_a21oi_1/B1/A1&!A2` | rise | 192.2 | 5.4 % high | 229.7 | +19.5 % | 268 | +39.4 % miss | 241.4 | +25.6 % miss |
| `etlow_mux2_1/A0/!A1&!S` | fall | 375.1 | 5.4 % high | 419.6 | +11.9 % | 399.3 | +6.5 % | 446.1 | +18.9 % |
| `etlow_mux2_1/A0/!A1&!S` | rise | 171.5 | 7.0 % high | 169.6 | -1.1 % | 187.6 | +9.4 % | 201.3 | +17.4 % |
| `etlow_mux2_1/A0/A1&!S` | fall | 375 | 5.4 % high | 419.6 | +11.9 % | 399.3 | +6.5 % | 446 | +18.9 % |
| `etlow_mux2_1/A0/A1&!S` | rise | 171.5 | 7.0 % high | 169.7 | -1.1 % | 187.7 | +9.4 % | 201.4 | +17.4 % |
| `etlow_mux2_1/A1/!A0&S` | fall | 378.3 | 5.5 % high | 423.5 | +11.9 % | 406.4 | +7.4 % | 450.7 | +19.1 % |
| `etlow_mux2_1/A1/!A0&S` | rise | 151 | 5.9 % high | 139.6 | -7.6 % | 170.6 | +13.0 % | 219.2 | +45.1 % miss |
| `etlow_mux2_1/A1/A0&S` | fall | 378.3 | 5.5 % high | 423.4 | +11.9 % | 406.4 | +7.4 % | 450.6 | +19.1 % |
| `etlow_mux2_1/A1/A0&S` | rise | 151 | 5.9 % high | 139.6 | -7.6 % | 170.6 | +13.0 % | 219.2 | +45.1 % miss |
| `etlow_mux2_1/S/!A0&A1` | fall | 310 | 5.5 % high | 343.4 | +10.8 % | 330 | +6.5 % | 370.6 | +19.5 % |
| `etlow_mux2_1/S/!A0&A1` | rise | 118.7 | 5.3 % high | 115.8 | -2.5 % | 146 | +23.0 % miss | 180.9 | +52.5 % miss |
| `etlow_mux2_1/S/A0&!A1` | fall | 317 | 5.8 % high | 329.3 | +3.9 % | 360.3 | +13.6 % | 393.3 | +24.0 % miss |
| `etlow_mux2_1/S/A0&!A1` | rise | 321.1 | 4.8 % | 345.1 | +7.5 % | 350.8 | +9.3 % | 384.5 | +19.8 % |

Misses: 35 of 114.

