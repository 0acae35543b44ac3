<!-- etlow mc --cell etlow_inv_1 etlow_inv_4 etlow_buf_1 etlow_nand2_1 etlow_nor3_1 etlow_a21oi_1 etlow_mux2_1 --supply near --variation mismatch both --sampler random lhs sobol -n 50 --seed 1 --report reports/mc.md wrote this report (commit 356ed05, ngspice-45) -->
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
| `etlow_inv_1/A` | fall | 48.53 | 5.4 % high | 39.93 | -17.7 % | 47.3 | -2.5 % | 46.01 | -5.2 % |
| `etlow_inv_1/A` | rise | 19.72 | 5.1 % high | 17.9 | -9.2 % | 21.52 | +9.2 % | 21.14 | +7.2 % |
| `etlow_inv_4/A` | fall | 22.36 | 4.8 % | 19.03 | -14.9 % | 21.77 | -2.6 % | 21.41 | -4.2 % |
| `etlow_inv_4/A` | rise | 8.837 | 5.1 % high | 7.862 | -11.0 % | 9.549 | +8.1 % | 9.37 | +6.0 % |
| `etlow_buf_1/A` | fall | 62.15 | 5.6 % high | 53.93 | -13.2 % | 65.2 | +4.9 % | 62.76 | +1.0 % |
| `etlow_buf_1/A` | rise | 84.75 | 5.1 % high | 77.78 | -8.2 % | 83.19 | -1.8 % | 84.16 | -0.7 % |
| `etlow_nand2_1/A/B` | fall | 32.46 | 5.1 % high | 29.87 | -8.0 % | 31.97 | -1.5 % | 33.06 | +1.9 % |
| `etlow_nand2_1/A/B` | rise | 32.52 | 5.6 % high | 29.56 | -9.1 % | 32.86 | +1.0 % | 31.21 | -4.0 % |
| `etlow_nand2_1/B/A` | fall | 34.64 | 5.5 % high | 30.76 | -11.2 % | 34.43 | -0.6 % | 35.23 | +1.7 % |
| `etlow_nand2_1/B/A` | rise | 41.78 | 4.6 % | 38.69 | -7.4 % | 40.97 | -2.0 % | 44.35 | +6.1 % |
| `etlow_nor3_1/A/!B&!C` | fall | 120 | 5.5 % high | 103.3 | -13.9 % | 120.2 | +0.2 % | 108.8 | -9.3 % |
| `etlow_nor3_1/A/!B&!C` | rise | 15.59 | 4.2 % | 13.64 | -12.5 % | 17.32 | +11.1 % | 15.47 | -0.8 % |
| `etlow_nor3_1/B/!A&!C` | fall | 191 | 7.0 % high | 131.5 | -31.1 % miss | 193.1 | +1.1 % | 192.8 | +1.0 % |
| `etlow_nor3_1/B/!A&!C` | rise | 28.41 | 4.8 % | 26.28 | -7.5 % | 32 | +12.6 % | 29.46 | +3.7 % |
| `etlow_nor3_1/C/!A&!B` | fall | 252.4 | 9.5 % high | 189.4 | -24.9 % miss | 235.6 | -6.6 % | 244.5 | -3.1 % |
| `etlow_nor3_1/C/!A&!B` | rise | 34.66 | 5.0 % high | 30.57 | -11.8 % | 36.77 | +6.1 % | 35.34 | +2.0 % |
| `etlow_a21oi_1/A1/A2&!B1` | fall | 78.59 | 5.0 % high | 64.97 | -17.3 % | 82.34 | +4.8 % | 76.61 | -2.5 % |
| `etlow_a21oi_1/A1/A2&!B1` | rise | 38.49 | 4.2 % | 37.57 | -2.4 % | 45.56 | +18.4 % | 43 | +11.7 % |
| `etlow_a21oi_1/A2/A1&!B1` | fall | 75.58 | 5.2 % high | 57.13 | -24.4 % miss | 80.07 | +5.9 % | 77.02 | +1.9 % |
| `etlow_a21oi_1/A2/A1&!B1` | rise | 45.66 | 4.7 % | 40.41 | -11.5 % | 44.21 | -3.2 % | 46.9 | +2.7 % |
| `etlow_a21oi_1/B1/!A1&!A2` | fall | 95.74 | 8.1 % high | 74.69 | -22.0 % miss | 91.11 | -4.8 % | 94.54 | -1.3 % |
| `etlow_a21oi_1/B1/!A1&!A2` | rise | 16.36 | 4.3 % | 14.8 | -9.5 % | 16.83 | +2.8 % | 15.84 | -3.2 % |
| `etlow_a21oi_1/B1/!A1&A2` | fall | 96.43 | 8.1 % high | 75.19 | -22.0 % miss | 91.73 | -4.9 % | 95.13 | -1.4 % |
| `etlow_a21oi_1/B1/!A1&A2` | rise | 22.91 | 4.0 % | 21.14 | -7.7 % | 27.02 | +17.9 % | 24.32 | +6.1 % |
| `etlow_a21oi_1/B1/A1&!A2` | fall | 96.85 | 8.1 % high | 75.53 | -22.0 % miss | 92.15 | -4.8 % | 95.64 | -1.2 % |
| `etlow_a21oi_1/B1/A1&!A2` | rise | 30.39 | 4.6 % | 27.62 | -9.1 % | 29.64 | -2.5 % | 30.13 | -0.9 % |
| `etlow_mux2_1/A0/!A1&!S` | fall | 89.45 | 5.2 % high | 79.64 | -11.0 % | 79 | -11.7 % | 76.92 | -14.0 % |
| `etlow_mux2_1/A0/!A1&!S` | rise | 80.42 | 4.6 % | 77.65 | -3.5 % | 86.64 | +7.7 % | 81.18 | +0.9 % |
| `etlow_mux2_1/A0/A1&!S` | fall | 89.53 | 5.2 % high | 79.72 | -11.0 % | 79.06 | -11.7 % | 76.99 | -14.0 % |
| `etlow_mux2_1/A0/A1&!S` | rise | 80.44 | 4.6 % | 77.68 | -3.4 % | 86.66 | +7.7 % | 81.19 | +0.9 % |
| `etlow_mux2_1/A1/!A0&S` | fall | 82.04 | 5.5 % high | 66.96 | -18.4 % | 70.77 | -13.7 % | 88.87 | +8.3 % |
| `etlow_mux2_1/A1/!A0&S` | rise | 74.78 | 5.0 % high | 70.52 | -5.7 % | 74.6 | -0.2 % | 76.1 | +1.8 % |
| `etlow_mux2_1/A1/A0&S` | fall | 82.12 | 5.5 % high | 67.04 | -18.4 % | 70.84 | -13.7 % | 88.95 | +8.3 % |
| `etlow_mux2_1/A1/A0&S` | rise | 74.81 | 5.0 % high | 70.55 | -5.7 % | 74.63 | -0.2 % | 76.12 | +1.8 % |
| `etlow_mux2_1/S/!A0&A1` | fall | 77.68 | 5.5 % high | 69.37 | -10.7 % | 70.16 | -9.7 % | 63.91 | -17.7 % |
| `etlow_mux2_1/S/!A0&A1` | rise | 63.47 | 5.9 % high | 56.66 | -10.7 % | 61.24 | -3.5 % | 58.86 | -7.3 % |
| `etlow_mux2_1/S/A0&!A1` | fall | 120.4 | 4.7 % | 99.14 | -17.7 % | 112.5 | -6.6 % | 126.2 | +4.8 % |
| `etlow_mux2_1/S/A0&!A1` | rise | 94.63 | 5.1 % high | 96.38 | +1.9 % | 103.9 | +9.8 % | 96.55 | +2.0 % |

Misses: 6 of 114.

## `near`, both

| Arc | Edge | Reference (ps) | SE | random n=50 (ps) | error | lhs n=50 (ps) | error | sobol n=50 (ps) | error |
|---|---|---|---|---|---|---|---|---|---|
| `etlow_inv_1/A` | fall | 64.72 | 5.4 % high | 61.7 | -4.7 % | 55.57 | -14.1 % | 68.07 | +5.2 % |
| `etlow_inv_1/A` | rise | 72.7 | 4.8 % | 73.87 | +1.6 % | 86.34 | +18.8 % | 79.97 | +10.0 % |
| `etlow_inv_4/A` | fall | 47.08 | 5.4 % high | 44.66 | -5.1 % | 42.74 | -9.2 % | 48.71 | +3.5 % |
| `etlow_inv_4/A` | rise | 64.18 | 4.6 % | 63.87 | -0.5 % | 73.74 | +14.9 % | 68.45 | +6.7 % |
| `etlow_buf_1/A` | fall | 163.7 | 4.8 % | 200.4 | +22.4 % miss | 184.6 | +12.8 % | 206.4 | +26.1 % miss |
| `etlow_buf_1/A` | rise | 119.4 | 5.1 % high | 126.5 | +5.9 % | 129.5 | +8.4 % | 122.9 | +2.9 % |
| `etlow_nand2_1/A/B` | fall | 64.77 | 5.4 % high | 64.49 | -0.4 % | 74.15 | +14.5 % | 65.8 | +1.6 % |
| `etlow_nand2_1/A/B` | rise | 112.7 | 5.3 % high | 113.4 | +0.6 % | 120.7 | +7.1 % | 121.9 | +8.2 % |
| `etlow_nand2_1/B/A` | fall | 75.9 | 4.8 % | 67.99 | -10.4 % | 81.31 | +7.1 % | 81.35 | +7.2 % |
| `etlow_nand2_1/B/A` | rise | 142.3 | 5.3 % high | 140.9 | -0.9 % | 162.2 | +14.0 % | 165.5 | +16.4 % |
| `etlow_nor3_1/A/!B&!C` | fall | 142.7 | 5.1 % high | 128.5 | -9.9 % | 142.6 | -0.1 % | 138.3 | -3.1 % |
| `etlow_nor3_1/A/!B&!C` | rise | 160.4 | 5.3 % high | 203.5 | +26.9 % miss | 225.2 | +40.4 % miss | 202.8 | +26.4 % miss |
| `etlow_nor3_1/B/!A&!C` | fall | 262.7 | 5.5 % high | 250.5 | -4.6 % | 246.5 | -6.1 % | 289.4 | +10.2 % |
| `etlow_nor3_1/B/!A&!C` | rise | 286.9 | 5.3 % high | 356.5 | +24.3 % miss | 387.7 | +35.2 % miss | 356.7 | +24.3 % miss |
| `etlow_nor3_1/C/!A&!B` | fall | 367.3 | 9.8 % high | 269.9 | -26.5 % miss | 288.4 | -21.5 % miss | 351.3 | -4.3 % |
| `etlow_nor3_1/C/!A&!B` | rise | 330.2 | 5.2 % high | 400.8 | +21.4 % miss | 437.2 | +32.4 % miss | 406.4 | +23.1 % miss |
| `etlow_a21oi_1/A1/A2&!B1` | fall | 150.8 | 5.1 % high | 129.2 | -14.3 % | 149.5 | -0.8 % | 156 | +3.4 % |
| `etlow_a21oi_1/A1/A2&!B1` | rise | 233.1 | 5.7 % high | 313.4 | +34.4 % miss | 335.1 | +43.8 % miss | 297.8 | +27.8 % miss |
| `etlow_a21oi_1/A2/A1&!B1` | fall | 153.9 | 5.0 % | 134.4 | -12.7 % | 150.8 | -2.0 % | 163 | +5.9 % |
| `etlow_a21oi_1/A2/A1&!B1` | rise | 275.6 | 5.3 % high | 321.9 | +16.8 % | 367.3 | +33.3 % miss | 339.5 | +23.2 % miss |
| `etlow_a21oi_1/B1/!A1&!A2` | fall | 127.5 | 9.8 % high | 95.02 | -25.5 % miss | 108.2 | -15.1 % | 120.1 | -5.8 % |
| `etlow_a21oi_1/B1/!A1&!A2` | rise | 100.7 | 5.2 % high | 127.6 | +26.8 % miss | 145.9 | +44.9 % miss | 129.9 | +29.0 % miss |
| `etlow_a21oi_1/B1/!A1&A2` | fall | 128.4 | 9.7 % high | 95.63 | -25.5 % miss | 108.9 | -15.2 % | 121 | -5.8 % |
| `etlow_a21oi_1/B1/!A1&A2` | rise | 147.6 | 5.6 % high | 198.1 | +34.2 % miss | 217.9 | +47.7 % miss | 190.2 | +28.8 % miss |
| `etlow_a21oi_1/B1/A1&!A2` | fall | 128.8 | 9.7 % high | 95.96 | -25.5 % miss | 109.4 | -15.1 % | 121.3 | -5.8 % |
| `etlow_a21oi_1/B1/A1&!A2` | rise | 197.5 | 5.3 % high | 235.5 | +19.3 % | 272.5 | +38.0 % miss | 247.1 | +25.1 % miss |
| `etlow_mux2_1/A0/!A1&!S` | fall | 384.3 | 5.3 % high | 428.7 | +11.5 % | 407 | +5.9 % | 455.4 | +18.5 % |
| `etlow_mux2_1/A0/!A1&!S` | rise | 183.7 | 7.1 % high | 181.1 | -1.4 % | 201.4 | +9.6 % | 214.3 | +16.6 % |
| `etlow_mux2_1/A0/A1&!S` | fall | 384.2 | 5.3 % high | 428.6 | +11.5 % | 407 | +5.9 % | 455.4 | +18.5 % |
| `etlow_mux2_1/A0/A1&!S` | rise | 183.8 | 7.1 % high | 181.1 | -1.4 % | 201.5 | +9.6 % | 214.4 | +16.7 % |
| `etlow_mux2_1/A1/!A0&S` | fall | 388.4 | 5.4 % high | 433.5 | +11.6 % | 415.8 | +7.1 % | 460.8 | +18.6 % |
| `etlow_mux2_1/A1/!A0&S` | rise | 165.5 | 5.9 % high | 151.9 | -8.2 % | 184 | +11.2 % | 234.2 | +41.5 % miss |
| `etlow_mux2_1/A1/A0&S` | fall | 388.3 | 5.4 % high | 433.4 | +11.6 % | 415.8 | +7.1 % | 460.7 | +18.6 % |
| `etlow_mux2_1/A1/A0&S` | rise | 165.5 | 5.9 % high | 151.9 | -8.2 % | 184 | +11.2 % | 234.2 | +41.5 % miss |
| `etlow_mux2_1/S/!A0&A1` | fall | 313.6 | 5.4 % high | 346.3 | +10.4 % | 331.2 | +5.6 % | 373.4 | +19.0 % |
| `etlow_mux2_1/S/!A0&A1` | rise | 124.8 | 5.2 % high | 121.7 | -2.5 % | 155.3 | +24.5 % miss | 190.1 | +52.4 % miss |
| `etlow_mux2_1/S/A0&!A1` | fall | 318.4 | 5.7 % high | 322.2 | +1.2 % | 364.8 | +14.6 % | 397.6 | +24.9 % miss |
| `etlow_mux2_1/S/A0&!A1` | rise | 337.6 | 4.7 % | 360.7 | +6.8 % | 366.1 | +8.5 % | 401.6 | +18.9 % |

Misses: 34 of 114.

