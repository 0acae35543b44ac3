<!-- etlow mc --cell etlow_inv_1 etlow_inv_4 etlow_buf_1 etlow_nand2_1 etlow_nor3_1 etlow_a21oi_1 etlow_mux2_1 --supply near --variation mismatch both --sampler random lhs sobol -n 50 --seed 1 --report reports/mc.md wrote this report (commit 932d119, ngspice-45) -->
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
| `etlow_inv_1/A` | fall | 52.18 | 5.0 % high | 43.72 | -16.2 % | 50.82 | -2.6 % | 49.77 | -4.6 % |
| `etlow_inv_1/A` | rise | 20.99 | 5.1 % high | 18.98 | -9.6 % | 22.87 | +9.0 % | 22.45 | +7.0 % |
| `etlow_inv_4/A` | fall | 19.02 | 4.9 % | 16.09 | -15.4 % | 18.53 | -2.6 % | 18.19 | -4.3 % |
| `etlow_inv_4/A` | rise | 8.945 | 5.2 % high | 7.914 | -11.5 % | 9.637 | +7.7 % | 9.454 | +5.7 % |
| `etlow_buf_1/A` | fall | 61.58 | 5.6 % high | 53.47 | -13.2 % | 64.6 | +4.9 % | 62.19 | +1.0 % |
| `etlow_buf_1/A` | rise | 83.13 | 5.1 % high | 76.29 | -8.2 % | 81.63 | -1.8 % | 82.56 | -0.7 % |
| `etlow_nand2_1/A/B` | fall | 38.46 | 5.0 % | 35.61 | -7.4 % | 37.91 | -1.4 % | 39.07 | +1.6 % |
| `etlow_nand2_1/A/B` | rise | 34.13 | 5.6 % high | 31.03 | -9.1 % | 34.43 | +0.9 % | 32.78 | -4.0 % |
| `etlow_nand2_1/B/A` | fall | 36.41 | 5.5 % high | 32.22 | -11.5 % | 36.22 | -0.5 % | 37.01 | +1.7 % |
| `etlow_nand2_1/B/A` | rise | 42.95 | 4.6 % | 39.78 | -7.4 % | 42.11 | -2.0 % | 45.6 | +6.2 % |
| `etlow_nor3_1/A/!B&!C` | fall | 114.3 | 5.6 % high | 98.18 | -14.1 % | 114.5 | +0.2 % | 103 | -9.9 % |
| `etlow_nor3_1/A/!B&!C` | rise | 15.51 | 4.2 % | 13.58 | -12.5 % | 17.2 | +10.9 % | 15.37 | -0.9 % |
| `etlow_nor3_1/B/!A&!C` | fall | 188.9 | 7.1 % high | 128.7 | -31.9 % miss | 190.7 | +0.9 % | 190.5 | +0.8 % |
| `etlow_nor3_1/B/!A&!C` | rise | 28.33 | 4.8 % | 26.2 | -7.5 % | 31.91 | +12.6 % | 29.37 | +3.7 % |
| `etlow_nor3_1/C/!A&!B` | fall | 252.5 | 9.5 % high | 189.2 | -25.0 % miss | 235.6 | -6.7 % | 244.6 | -3.1 % |
| `etlow_nor3_1/C/!A&!B` | rise | 34.76 | 5.0 % high | 30.65 | -11.8 % | 36.87 | +6.1 % | 35.44 | +2.0 % |
| `etlow_a21oi_1/A1/A2&!B1` | fall | 76.53 | 5.0 % | 63.39 | -17.2 % | 80.03 | +4.6 % | 74.62 | -2.5 % |
| `etlow_a21oi_1/A1/A2&!B1` | rise | 40.31 | 4.2 % | 39.48 | -2.1 % | 47.53 | +17.9 % | 45.04 | +11.7 % |
| `etlow_a21oi_1/A2/A1&!B1` | fall | 75.24 | 5.2 % high | 56.93 | -24.3 % miss | 79.72 | +6.0 % | 76.67 | +1.9 % |
| `etlow_a21oi_1/A2/A1&!B1` | rise | 46.58 | 4.7 % | 41.24 | -11.5 % | 45.12 | -3.1 % | 47.88 | +2.8 % |
| `etlow_a21oi_1/B1/!A1&!A2` | fall | 96.4 | 7.3 % high | 77.17 | -20.0 % | 91.86 | -4.7 % | 95.13 | -1.3 % |
| `etlow_a21oi_1/B1/!A1&!A2` | rise | 17.31 | 4.3 % | 15.69 | -9.3 % | 17.75 | +2.6 % | 16.76 | -3.1 % |
| `etlow_a21oi_1/B1/!A1&A2` | fall | 96.9 | 7.3 % high | 77.51 | -20.0 % miss | 92.3 | -4.8 % | 95.52 | -1.4 % |
| `etlow_a21oi_1/B1/!A1&A2` | rise | 23.22 | 4.0 % | 21.44 | -7.7 % | 27.24 | +17.3 % | 24.54 | +5.7 % |
| `etlow_a21oi_1/B1/A1&!A2` | fall | 97.19 | 7.4 % high | 77.74 | -20.0 % miss | 92.57 | -4.8 % | 95.87 | -1.4 % |
| `etlow_a21oi_1/B1/A1&!A2` | rise | 29.92 | 4.6 % | 27.26 | -8.9 % | 29.18 | -2.5 % | 29.61 | -1.0 % |
| `etlow_mux2_1/A0/!A1&!S` | fall | 89.46 | 5.2 % high | 79.64 | -11.0 % | 79.01 | -11.7 % | 76.92 | -14.0 % |
| `etlow_mux2_1/A0/!A1&!S` | rise | 80.45 | 4.6 % | 77.67 | -3.5 % | 86.67 | +7.7 % | 81.22 | +1.0 % |
| `etlow_mux2_1/A0/A1&!S` | fall | 89.53 | 5.2 % high | 79.73 | -11.0 % | 79.07 | -11.7 % | 76.99 | -14.0 % |
| `etlow_mux2_1/A0/A1&!S` | rise | 80.47 | 4.6 % | 77.71 | -3.4 % | 86.69 | +7.7 % | 81.22 | +0.9 % |
| `etlow_mux2_1/A1/!A0&S` | fall | 82.04 | 5.5 % high | 66.97 | -18.4 % | 70.77 | -13.7 % | 88.87 | +8.3 % |
| `etlow_mux2_1/A1/!A0&S` | rise | 74.8 | 5.0 % high | 70.53 | -5.7 % | 74.62 | -0.2 % | 76.12 | +1.8 % |
| `etlow_mux2_1/A1/A0&S` | fall | 82.12 | 5.5 % high | 67.05 | -18.4 % | 70.84 | -13.7 % | 88.95 | +8.3 % |
| `etlow_mux2_1/A1/A0&S` | rise | 74.83 | 5.0 % high | 70.56 | -5.7 % | 74.65 | -0.2 % | 76.14 | +1.8 % |
| `etlow_mux2_1/S/!A0&A1` | fall | 77.91 | 5.5 % high | 69.56 | -10.7 % | 70.37 | -9.7 % | 64.09 | -17.7 % |
| `etlow_mux2_1/S/!A0&A1` | rise | 63.49 | 5.9 % high | 56.68 | -10.7 % | 61.27 | -3.5 % | 58.89 | -7.2 % |
| `etlow_mux2_1/S/A0&!A1` | fall | 120.5 | 4.7 % | 99.2 | -17.7 % | 112.6 | -6.6 % | 126.3 | +4.8 % |
| `etlow_mux2_1/S/A0&!A1` | rise | 95.07 | 5.1 % high | 96.84 | +1.9 % | 104.4 | +9.8 % | 97.04 | +2.1 % |

Misses: 5 of 114.

## `near`, both

| Arc | Edge | Reference (ps) | SE | random n=50 (ps) | error | lhs n=50 (ps) | error | sobol n=50 (ps) | error |
|---|---|---|---|---|---|---|---|---|---|
| `etlow_inv_1/A` | fall | 69.21 | 5.1 % high | 68.13 | -1.6 % | 60.73 | -12.2 % | 71.45 | +3.2 % |
| `etlow_inv_1/A` | rise | 76.85 | 4.6 % | 77 | +0.2 % | 89.29 | +16.2 % | 83.46 | +8.6 % |
| `etlow_inv_4/A` | fall | 40.32 | 5.5 % high | 37.67 | -6.6 % | 36.44 | -9.6 % | 41.89 | +3.9 % |
| `etlow_inv_4/A` | rise | 64.4 | 4.5 % | 62.69 | -2.7 % | 72.17 | +12.1 % | 67.44 | +4.7 % |
| `etlow_buf_1/A` | fall | 162.4 | 4.8 % | 199.5 | +22.8 % miss | 183.4 | +12.9 % | 205.4 | +26.4 % miss |
| `etlow_buf_1/A` | rise | 117.8 | 5.1 % high | 124.7 | +5.9 % | 127.9 | +8.6 % | 121.2 | +2.9 % |
| `etlow_nand2_1/A/B` | fall | 73.35 | 5.2 % high | 74.53 | +1.6 % | 82.2 | +12.1 % | 74.77 | +1.9 % |
| `etlow_nand2_1/A/B` | rise | 116.5 | 5.1 % high | 117.3 | +0.7 % | 124 | +6.5 % | 124.3 | +6.8 % |
| `etlow_nand2_1/B/A` | fall | 78.76 | 4.8 % | 70.63 | -10.3 % | 83.9 | +6.5 % | 84.38 | +7.1 % |
| `etlow_nand2_1/B/A` | rise | 145 | 5.2 % high | 143.5 | -1.0 % | 164.4 | +13.4 % | 167.7 | +15.7 % |
| `etlow_nor3_1/A/!B&!C` | fall | 136.7 | 5.3 % high | 123.1 | -9.9 % | 136.6 | -0.1 % | 132.5 | -3.1 % |
| `etlow_nor3_1/A/!B&!C` | rise | 158.9 | 5.3 % high | 201.1 | +26.5 % miss | 222.6 | +40.1 % miss | 200.4 | +26.1 % miss |
| `etlow_nor3_1/B/!A&!C` | fall | 260.1 | 5.6 % high | 247.9 | -4.7 % | 244.2 | -6.1 % | 287 | +10.3 % |
| `etlow_nor3_1/B/!A&!C` | rise | 286 | 5.3 % high | 354.7 | +24.0 % miss | 385.9 | +35.0 % miss | 355.2 | +24.2 % miss |
| `etlow_nor3_1/C/!A&!B` | fall | 367.7 | 9.8 % high | 270 | -26.6 % miss | 288.5 | -21.5 % miss | 351.5 | -4.4 % |
| `etlow_nor3_1/C/!A&!B` | rise | 330.8 | 5.2 % high | 401.5 | +21.4 % miss | 437.8 | +32.3 % miss | 407 | +23.0 % miss |
| `etlow_a21oi_1/A1/A2&!B1` | fall | 146 | 5.1 % high | 124.9 | -14.4 % | 145 | -0.7 % | 151.2 | +3.5 % |
| `etlow_a21oi_1/A1/A2&!B1` | rise | 239.7 | 5.5 % high | 319.3 | +33.2 % miss | 340.1 | +41.9 % miss | 304.2 | +26.9 % miss |
| `etlow_a21oi_1/A2/A1&!B1` | fall | 153.2 | 5.0 % | 133.8 | -12.7 % | 150.1 | -2.0 % | 162.1 | +5.8 % |
| `etlow_a21oi_1/A2/A1&!B1` | rise | 279 | 5.3 % high | 325.3 | +16.6 % | 370.3 | +32.7 % miss | 342.9 | +22.9 % miss |
| `etlow_a21oi_1/B1/!A1&!A2` | fall | 127.2 | 9.1 % high | 96.24 | -24.3 % miss | 108.4 | -14.8 % | 120.4 | -5.3 % |
| `etlow_a21oi_1/B1/!A1&!A2` | rise | 103.9 | 5.1 % high | 130.2 | +25.3 % miss | 146.7 | +41.1 % miss | 132.3 | +27.3 % miss |
| `etlow_a21oi_1/B1/!A1&A2` | fall | 127.9 | 9.1 % high | 96.66 | -24.4 % miss | 108.9 | -14.9 % | 121 | -5.4 % |
| `etlow_a21oi_1/B1/!A1&A2` | rise | 147.9 | 5.4 % high | 196.6 | +32.9 % miss | 216.6 | +46.4 % miss | 189.5 | +28.1 % miss |
| `etlow_a21oi_1/B1/A1&!A2` | fall | 128.2 | 9.1 % high | 96.84 | -24.5 % miss | 109.2 | -14.8 % | 121.2 | -5.4 % |
| `etlow_a21oi_1/B1/A1&!A2` | rise | 194.9 | 5.2 % high | 232.2 | +19.1 % | 269.9 | +38.5 % miss | 244 | +25.2 % miss |
| `etlow_mux2_1/A0/!A1&!S` | fall | 384.3 | 5.3 % high | 428.7 | +11.5 % | 407 | +5.9 % | 455.5 | +18.5 % |
| `etlow_mux2_1/A0/!A1&!S` | rise | 183.8 | 7.1 % high | 181.1 | -1.4 % | 201.4 | +9.6 % | 214.4 | +16.6 % |
| `etlow_mux2_1/A0/A1&!S` | fall | 384.3 | 5.3 % high | 428.6 | +11.5 % | 407 | +5.9 % | 455.4 | +18.5 % |
| `etlow_mux2_1/A0/A1&!S` | rise | 183.9 | 7.1 % high | 181.2 | -1.4 % | 201.6 | +9.6 % | 214.5 | +16.6 % |
| `etlow_mux2_1/A1/!A0&S` | fall | 388.4 | 5.4 % high | 433.6 | +11.6 % | 415.8 | +7.1 % | 460.8 | +18.6 % |
| `etlow_mux2_1/A1/!A0&S` | rise | 165.5 | 5.9 % high | 151.9 | -8.2 % | 184 | +11.2 % | 234.2 | +41.5 % miss |
| `etlow_mux2_1/A1/A0&S` | fall | 388.3 | 5.4 % high | 433.5 | +11.6 % | 415.8 | +7.1 % | 460.7 | +18.6 % |
| `etlow_mux2_1/A1/A0&S` | rise | 165.5 | 5.9 % high | 151.9 | -8.2 % | 184 | +11.2 % | 234.3 | +41.5 % miss |
| `etlow_mux2_1/S/!A0&A1` | fall | 314.4 | 5.3 % high | 347 | +10.4 % | 331.8 | +5.5 % | 374 | +19.0 % |
| `etlow_mux2_1/S/!A0&A1` | rise | 124.9 | 5.2 % high | 121.8 | -2.5 % | 155.3 | +24.4 % miss | 190.1 | +52.3 % miss |
| `etlow_mux2_1/S/A0&!A1` | fall | 318.5 | 5.7 % high | 322.3 | +1.2 % | 364.9 | +14.6 % | 397.6 | +24.9 % miss |
| `etlow_mux2_1/S/A0&!A1` | rise | 338.6 | 4.7 % | 361.8 | +6.8 % | 367.1 | +8.4 % | 402.6 | +18.9 % |

Misses: 34 of 114.

