<!-- etlow boot --input build/mc --runs *_mismatch_reference_n*_s1000 --report reports/boot.md wrote this report (commit 356ed05) -->
# Tails of the Monte Carlo delays

We bootstrap the delays of every arc and output edge of each result file of `etlow mc`, with 2000 resamples drawn from seed 7, and give 95 % BCa intervals on sigma (ddof 1), on the skewness and on the 3-sigma quantile. The quantile is the third-order Cornish-Fisher expansion at p = 0.99865 (z = 2.99998) from the unbiased skewness and excess kurtosis. The Gaussian quantile is mean + 3 sigma, and the gap is the Cornish-Fisher quantile less the Gaussian one, so a positive gap means the Gaussian figure falls short of the tail.

An arc is flagged for skew when the skewness interval excludes zero, and for its quantile when the Gaussian quantile lies outside the Cornish-Fisher interval. A flagged arc needs more than a sigma to describe its tail. Times are in ps.

Result files read:

- `build/mc/etlow_a21oi_1_mid_mismatch_reference_n200_s1000.csv`
- `build/mc/etlow_a21oi_1_near_mismatch_reference_n200_s1000.csv`
- `build/mc/etlow_a21oi_1_nom_mismatch_reference_n200_s1000.csv`
- `build/mc/etlow_buf_1_mid_mismatch_reference_n200_s1000.csv`
- `build/mc/etlow_buf_1_near_mismatch_reference_n200_s1000.csv`
- `build/mc/etlow_buf_1_nom_mismatch_reference_n200_s1000.csv`
- `build/mc/etlow_inv_1_mid_mismatch_reference_n200_s1000.csv`
- `build/mc/etlow_inv_1_near_mismatch_reference_n200_s1000.csv`
- `build/mc/etlow_inv_1_nom_mismatch_reference_n200_s1000.csv`
- `build/mc/etlow_inv_4_mid_mismatch_reference_n200_s1000.csv`
- `build/mc/etlow_inv_4_near_mismatch_reference_n200_s1000.csv`
- `build/mc/etlow_inv_4_nom_mismatch_reference_n200_s1000.csv`
- `build/mc/etlow_mux2_1_mid_mismatch_reference_n200_s1000.csv`
- `build/mc/etlow_mux2_1_near_mismatch_reference_n200_s1000.csv`
- `build/mc/etlow_mux2_1_nom_mismatch_reference_n200_s1000.csv`
- `build/mc/etlow_nand2_1_mid_mismatch_reference_n200_s1000.csv`
- `build/mc/etlow_nand2_1_near_mismatch_reference_n200_s1000.csv`
- `build/mc/etlow_nand2_1_nom_mismatch_reference_n200_s1000.csv`
- `build/mc/etlow_nor3_1_mid_mismatch_reference_n200_s1000.csv`
- `build/mc/etlow_nor3_1_near_mismatch_reference_n1000_s1000.csv`
- `build/mc/etlow_nor3_1_near_mismatch_reference_n200_s1000.csv`
- `build/mc/etlow_nor3_1_nom_mismatch_reference_n200_s1000.csv`

## `mid`, mismatch

| Cell | Sampler | Arc | Edge | n | Sigma | Skewness | Cornish-Fisher | Gaussian | Gap | Gap (% sigma) | Flag |
|---|---|---|---|---|---|---|---|---|---|---|---|
| etlow_a21oi_1 | reference | `etlow_a21oi_1/A1/A2&!B1` | fall | 200 | 5.008 [4.563, 5.531] | 0.084 [-0.220, 0.349] | 203.8 [201.6, 206.5] | 203.3 | 0.5267 | +10.5 | - |
| etlow_a21oi_1 | reference | `etlow_a21oi_1/A1/A2&!B1` | rise | 200 | 1.294 [1.193, 1.408] | -0.071 [-0.304, 0.162] | 127.5 [127.0, 127.9] | 128.1 | -0.6599 | -51.0 | quantile |
| etlow_a21oi_1 | reference | `etlow_a21oi_1/A2/A1&!B1` | fall | 200 | 4.616 [4.190, 5.084] | 0.156 [-0.101, 0.409] | 216.4 [214.7, 218.4] | 215.4 | 1.040 | +22.5 | - |
| etlow_a21oi_1 | reference | `etlow_a21oi_1/A2/A1&!B1` | rise | 200 | 1.566 [1.433, 1.721] | 0.070 [-0.172, 0.332] | 147.7 [147.1, 148.3] | 147.9 | -0.2088 | -13.3 | - |
| etlow_a21oi_1 | reference | `etlow_a21oi_1/B1/!A1&!A2` | fall | 200 | 4.942 [4.488, 5.719] | 0.084 [-0.378, 0.973] | 139.9 [131.2, 152.1] | 136.2 | 3.679 | +74.4 | - |
| etlow_a21oi_1 | reference | `etlow_a21oi_1/B1/!A1&!A2` | rise | 200 | 0.8801 [0.8084, 0.9633] | -0.021 [-0.336, 0.219] | 74.11 [73.80, 74.51] | 74.42 | -0.3150 | -35.8 | - |
| etlow_a21oi_1 | reference | `etlow_a21oi_1/B1/!A1&A2` | fall | 200 | 5.015 [4.555, 5.804] | 0.089 [-0.375, 0.983] | 141.7 [132.8, 154.1] | 137.9 | 3.807 | +75.9 | - |
| etlow_a21oi_1 | reference | `etlow_a21oi_1/B1/!A1&A2` | rise | 200 | 1.015 [0.9389, 1.106] | -0.001 [-0.256, 0.235] | 86.28 [85.91, 86.72] | 86.75 | -0.4715 | -46.5 | quantile |
| etlow_a21oi_1 | reference | `etlow_a21oi_1/B1/A1&!A2` | fall | 200 | 5.068 [4.601, 5.874] | 0.088 [-0.380, 0.997] | 143.1 [133.9, 155.8] | 139.1 | 3.988 | +78.7 | - |
| etlow_a21oi_1 | reference | `etlow_a21oi_1/B1/A1&!A2` | rise | 200 | 1.374 [1.266, 1.507] | 0.034 [-0.259, 0.270] | 110.3 [109.8, 111.0] | 110.7 | -0.3838 | -27.9 | - |
| etlow_buf_1 | reference | `etlow_buf_1/A` | fall | 200 | 2.999 [2.712, 3.396] | -0.164 [-0.581, 0.442] | 159.9 [156.6, 165.6] | 159.2 | 0.7255 | +24.2 | - |
| etlow_buf_1 | reference | `etlow_buf_1/A` | rise | 200 | 4.598 [4.220, 5.070] | 0.162 [-0.074, 0.414] | 168.8 [166.7, 171.5] | 168.7 | 0.07228 | +1.6 | - |
| etlow_inv_1 | reference | `etlow_inv_1/A` | fall | 200 | 2.881 [2.640, 3.193] | 0.202 [-0.066, 0.458] | 89.00 [87.61, 90.54] | 88.57 | 0.4330 | +15.0 | - |
| etlow_inv_1 | reference | `etlow_inv_1/A` | rise | 200 | 1.057 [0.9529, 1.164] | -0.318 [-0.636, 0.044] | 71.04 [70.41, 72.21] | 71.44 | -0.4030 | -38.1 | - |
| etlow_inv_4 | reference | `etlow_inv_4/A` | fall | 200 | 1.446 [1.324, 1.598] | 0.101 [-0.170, 0.351] | 76.28 [75.60, 77.03] | 76.27 | 0.003601 | +0.2 | - |
| etlow_inv_4 | reference | `etlow_inv_4/A` | rise | 200 | 0.5283 [0.4764, 0.5821] | -0.363 [-0.684, -0.026] | 61.17 [60.87, 61.72] | 61.42 | -0.2475 | -46.8 | skew |
| etlow_mux2_1 | reference | `etlow_mux2_1/A0/!A1&!S` | fall | 200 | 3.931 [3.569, 4.331] | 0.357 [0.083, 0.669] | 245.0 [243.0, 247.6] | 243.6 | 1.405 | +35.7 | skew |
| etlow_mux2_1 | reference | `etlow_mux2_1/A0/!A1&!S` | rise | 200 | 4.377 [4.018, 4.810] | -0.170 [-0.451, 0.129] | 261.5 [259.6, 265.7] | 263.5 | -2.005 | -45.8 | - |
| etlow_mux2_1 | reference | `etlow_mux2_1/A0/A1&!S` | fall | 200 | 3.933 [3.571, 4.333] | 0.357 [0.083, 0.669] | 245.0 [243.0, 247.7] | 243.6 | 1.406 | +35.8 | skew |
| etlow_mux2_1 | reference | `etlow_mux2_1/A0/A1&!S` | rise | 200 | 4.378 [4.019, 4.811] | -0.170 [-0.450, 0.129] | 261.6 [259.7, 265.9] | 263.6 | -2.008 | -45.9 | - |
| etlow_mux2_1 | reference | `etlow_mux2_1/A1/!A0&S` | fall | 200 | 3.716 [3.377, 4.125] | 0.480 [0.221, 0.775] | 255.7 [254.1, 258.3] | 253.9 | 1.815 | +48.9 | skew, quantile |
| etlow_mux2_1 | reference | `etlow_mux2_1/A1/!A0&S` | rise | 200 | 4.028 [3.691, 4.432] | 0.229 [-0.022, 0.544] | 253.1 [251.1, 256.9] | 252.8 | 0.2903 | +7.2 | - |
| etlow_mux2_1 | reference | `etlow_mux2_1/A1/A0&S` | fall | 200 | 3.719 [3.380, 4.129] | 0.480 [0.220, 0.775] | 255.7 [254.1, 258.3] | 253.9 | 1.819 | +48.9 | skew, quantile |
| etlow_mux2_1 | reference | `etlow_mux2_1/A1/A0&S` | rise | 200 | 4.030 [3.693, 4.434] | 0.229 [-0.022, 0.545] | 253.2 [251.2, 257.0] | 252.9 | 0.2925 | +7.3 | - |
| etlow_mux2_1 | reference | `etlow_mux2_1/S/!A0&A1` | fall | 200 | 3.631 [3.295, 4.026] | 0.382 [0.083, 0.760] | 204.5 [202.3, 208.3] | 202.9 | 1.598 | +44.0 | skew |
| etlow_mux2_1 | reference | `etlow_mux2_1/S/!A0&A1` | rise | 200 | 3.560 [3.203, 3.972] | 0.300 [-0.008, 0.791] | 208.9 [206.1, 213.8] | 206.7 | 2.249 | +63.2 | - |
| etlow_mux2_1 | reference | `etlow_mux2_1/S/A0&!A1` | fall | 200 | 6.960 [6.422, 7.631] | 0.043 [-0.191, 0.339] | 327.2 [323.9, 332.8] | 329.1 | -1.889 | -27.1 | - |
| etlow_mux2_1 | reference | `etlow_mux2_1/S/A0&!A1` | rise | 200 | 3.601 [3.279, 4.024] | -0.074 [-0.459, 0.240] | 289.1 [287.4, 291.1] | 288.7 | 0.3848 | +10.7 | - |
| etlow_nand2_1 | reference | `etlow_nand2_1/A/B` | fall | 200 | 2.049 [1.874, 2.266] | 0.073 [-0.204, 0.345] | 93.60 [92.60, 94.93] | 93.48 | 0.1191 | +5.8 | - |
| etlow_nand2_1 | reference | `etlow_nand2_1/A/B` | rise | 200 | 1.568 [1.420, 1.763] | 0.341 [-0.261, 0.689] | 89.50 [88.61, 90.93] | 88.45 | 1.043 | +66.5 | quantile |
| etlow_nand2_1 | reference | `etlow_nand2_1/B/A` | fall | 200 | 1.970 [1.772, 2.172] | 0.324 [0.035, 0.624] | 110.9 [110.1, 112.4] | 109.9 | 1.080 | +54.8 | skew, quantile |
| etlow_nand2_1 | reference | `etlow_nand2_1/B/A` | rise | 200 | 2.155 [1.977, 2.361] | 0.085 [-0.181, 0.328] | 116.2 [115.4, 117.1] | 116.6 | -0.4091 | -19.0 | - |
| etlow_nor3_1 | reference | `etlow_nor3_1/A/!B&!C` | fall | 200 | 6.431 [5.894, 7.135] | 0.254 [-0.015, 0.511] | 174.5 [171.3, 178.1] | 173.1 | 1.460 | +22.7 | - |
| etlow_nor3_1 | reference | `etlow_nor3_1/A/!B&!C` | rise | 200 | 0.7353 [0.6771, 0.8023] | -0.042 [-0.324, 0.197] | 78.76 [78.52, 79.12] | 79.09 | -0.3334 | -45.3 | - |
| etlow_nor3_1 | reference | `etlow_nor3_1/B/!A&!C` | fall | 200 | 12.66 [11.36, 14.19] | 0.677 [0.361, 1.144] | 333.2 [324.4, 349.2] | 321.3 | 11.93 | +94.2 | skew, quantile |
| etlow_nor3_1 | reference | `etlow_nor3_1/B/!A&!C` | rise | 200 | 0.9521 [0.8751, 1.040] | 0.060 [-0.177, 0.293] | 138.6 [138.3, 138.9] | 138.8 | -0.1966 | -20.7 | - |
| etlow_nor3_1 | reference | `etlow_nor3_1/C/!A&!B` | fall | 200 | 18.53 [16.84, 21.69] | 0.172 [-0.345, 1.148] | 432.1 [393.8, 482.5] | 412.2 | 19.94 | +107.6 | - |
| etlow_nor3_1 | reference | `etlow_nor3_1/C/!A&!B` | rise | 200 | 1.139 [1.039, 1.264] | 0.129 [-0.172, 0.430] | 167.8 [167.3, 168.5] | 167.6 | 0.1912 | +16.8 | - |

Flagged: 11 of 38.

## `near`, mismatch

| Cell | Sampler | Arc | Edge | n | Sigma | Skewness | Cornish-Fisher | Gaussian | Gap | Gap (% sigma) | Flag |
|---|---|---|---|---|---|---|---|---|---|---|---|
| etlow_a21oi_1 | reference | `etlow_a21oi_1/A1/A2&!B1` | fall | 200 | 78.59 [71.58, 86.88] | 0.288 [0.017, 0.566] | 1378 [1344, 1428] | 1351 | 26.91 | +34.2 | skew |
| etlow_a21oi_1 | reference | `etlow_a21oi_1/A1/A2&!B1` | rise | 200 | 38.49 [35.46, 41.78] | 0.010 [-0.204, 0.245] | 1172 [1159, 1185] | 1187 | -15.31 | -39.8 | quantile |
| etlow_a21oi_1 | reference | `etlow_a21oi_1/A2/A1&!B1` | fall | 200 | 75.58 [68.15, 83.60] | 0.419 [0.157, 0.693] | 1478 [1443, 1522] | 1435 | 42.72 | +56.5 | skew, quantile |
| etlow_a21oi_1 | reference | `etlow_a21oi_1/A2/A1&!B1` | rise | 200 | 45.66 [41.72, 49.94] | 0.222 [-0.029, 0.488] | 1335 [1316, 1356] | 1330 | 4.911 | +10.8 | - |
| etlow_a21oi_1 | reference | `etlow_a21oi_1/B1/!A1&!A2` | fall | 200 | 95.74 [85.53, 119.1] | 0.787 [-0.076, 2.029] | 1411 [1049, 1681] | 1126 | 284.4 | +297.0 | - |
| etlow_a21oi_1 | reference | `etlow_a21oi_1/B1/!A1&!A2` | rise | 200 | 16.36 [15.05, 17.77] | 0.088 [-0.182, 0.322] | 624.0 [618.3, 631.3] | 628.7 | -4.793 | -29.3 | - |
| etlow_a21oi_1 | reference | `etlow_a21oi_1/B1/!A1&A2` | fall | 200 | 96.43 [86.12, 119.9] | 0.790 [-0.075, 2.034] | 1419 [1055, 1692] | 1132 | 287.3 | +297.9 | - |
| etlow_a21oi_1 | reference | `etlow_a21oi_1/B1/!A1&A2` | rise | 200 | 22.91 [21.23, 24.96] | 0.053 [-0.213, 0.296] | 773.1 [765.4, 785.6] | 783.7 | -10.62 | -46.4 | - |
| etlow_a21oi_1 | reference | `etlow_a21oi_1/B1/A1&!A2` | fall | 200 | 96.85 [86.50, 120.4] | 0.788 [-0.077, 2.029] | 1425 [1058, 1699] | 1136 | 288.7 | +298.1 | - |
| etlow_a21oi_1 | reference | `etlow_a21oi_1/B1/A1&!A2` | rise | 200 | 30.39 [27.91, 33.31] | 0.136 [-0.128, 0.376] | 944.9 [934.7, 958.1] | 948.3 | -3.337 | -11.0 | - |
| etlow_buf_1 | reference | `etlow_buf_1/A` | fall | 200 | 62.15 [56.21, 70.32] | -0.027 [-0.421, 0.471] | 1300 [1241, 1389] | 1278 | 21.14 | +34.0 | - |
| etlow_buf_1 | reference | `etlow_buf_1/A` | rise | 200 | 84.75 [77.53, 94.28] | 0.395 [0.152, 0.674] | 1338 [1294, 1394] | 1309 | 29.89 | +35.3 | skew |
| etlow_inv_1 | reference | `etlow_inv_1/A` | fall | 200 | 48.53 [44.11, 54.29] | 0.542 [0.267, 0.846] | 749.5 [722.2, 777.2] | 719.1 | 30.45 | +62.7 | skew, quantile |
| etlow_inv_1 | reference | `etlow_inv_1/A` | rise | 200 | 19.72 [17.86, 21.74] | -0.153 [-0.446, 0.261] | 566.4 [552.2, 591.6] | 568.4 | -2.001 | -10.1 | - |
| etlow_inv_4 | reference | `etlow_inv_4/A` | fall | 200 | 22.36 [20.49, 24.73] | 0.087 [-0.186, 0.342] | 632.8 [622.2, 644.5] | 632.8 | -0.04956 | -0.2 | - |
| etlow_inv_4 | reference | `etlow_inv_4/A` | rise | 200 | 8.837 [7.976, 9.741] | -0.284 [-0.590, 0.088] | 497.4 [491.9, 507.7] | 500.3 | -2.851 | -32.3 | - |
| etlow_mux2_1 | reference | `etlow_mux2_1/A0/!A1&!S` | fall | 200 | 89.45 [81.06, 99.16] | 0.289 [-0.045, 0.621] | 2303 [2252, 2369] | 2264 | 39.16 | +43.8 | - |
| etlow_mux2_1 | reference | `etlow_mux2_1/A0/!A1&!S` | rise | 200 | 80.42 [73.57, 88.30] | 0.003 [-0.271, 0.303] | 1933 [1899, 2006] | 1951 | -17.36 | -21.6 | - |
| etlow_mux2_1 | reference | `etlow_mux2_1/A0/A1&!S` | fall | 200 | 89.53 [81.13, 99.25] | 0.290 [-0.045, 0.620] | 2304 [2253, 2370] | 2265 | 39.25 | +43.8 | - |
| etlow_mux2_1 | reference | `etlow_mux2_1/A0/A1&!S` | rise | 200 | 80.44 [73.58, 88.30] | 0.003 [-0.271, 0.303] | 1935 [1901, 2007] | 1952 | -17.42 | -21.7 | - |
| etlow_mux2_1 | reference | `etlow_mux2_1/A1/!A0&S` | fall | 200 | 82.04 [73.97, 91.94] | 0.525 [0.274, 0.827] | 2351 [2313, 2395] | 2294 | 57.00 | +69.5 | skew, quantile |
| etlow_mux2_1 | reference | `etlow_mux2_1/A1/!A0&S` | rise | 200 | 74.78 [68.17, 83.08] | 0.368 [0.093, 0.738] | 1867 [1821, 1945] | 1841 | 26.47 | +35.4 | skew |
| etlow_mux2_1 | reference | `etlow_mux2_1/A1/A0&S` | fall | 200 | 82.12 [74.05, 92.05] | 0.525 [0.274, 0.827] | 2352 [2314, 2397] | 2295 | 57.08 | +69.5 | skew, quantile |
| etlow_mux2_1 | reference | `etlow_mux2_1/A1/A0&S` | rise | 200 | 74.81 [68.19, 83.11] | 0.368 [0.092, 0.739] | 1868 [1821, 1945] | 1841 | 26.49 | +35.4 | skew |
| etlow_mux2_1 | reference | `etlow_mux2_1/S/!A0&A1` | fall | 200 | 77.68 [70.18, 86.81] | 0.381 [0.005, 0.807] | 1919 [1864, 2013] | 1866 | 52.88 | +68.1 | skew |
| etlow_mux2_1 | reference | `etlow_mux2_1/S/!A0&A1` | rise | 200 | 63.47 [56.69, 71.62] | 0.497 [0.144, 1.040] | 1606 [1543, 1692] | 1544 | 62.73 | +98.8 | skew |
| etlow_mux2_1 | reference | `etlow_mux2_1/S/A0&!A1` | fall | 200 | 120.4 [110.3, 132.8] | 0.167 [-0.109, 0.477] | 2728 [2659, 2827] | 2725 | 3.045 | +2.5 | - |
| etlow_mux2_1 | reference | `etlow_mux2_1/S/A0&!A1` | rise | 200 | 94.63 [85.73, 104.5] | -0.004 [-0.335, 0.292] | 2403 [2352, 2464] | 2392 | 10.87 | +11.5 | - |
| etlow_nand2_1 | reference | `etlow_nand2_1/A/B` | fall | 200 | 32.46 [29.59, 35.97] | 0.227 [-0.052, 0.524] | 736.1 [719.8, 759.5] | 726.8 | 9.320 | +28.7 | - |
| etlow_nand2_1 | reference | `etlow_nand2_1/A/B` | rise | 200 | 32.52 [29.37, 36.51] | 0.549 [0.073, 0.893] | 733.9 [714.1, 763.5] | 707.5 | 26.38 | +81.1 | skew, quantile |
| etlow_nand2_1 | reference | `etlow_nand2_1/B/A` | fall | 200 | 34.64 [30.97, 38.44] | 0.523 [0.235, 0.869] | 884.8 [866.2, 916.0] | 857.1 | 27.67 | +79.9 | skew, quantile |
| etlow_nand2_1 | reference | `etlow_nand2_1/B/A` | rise | 200 | 41.78 [38.29, 45.80] | 0.239 [-0.032, 0.497] | 855.2 [838.3, 874.7] | 855.2 | 0.02289 | +0.1 | - |
| etlow_nor3_1 | reference | `etlow_nor3_1/A/!B&!C` | fall | 1000 | 113.3 [108.5, 119.2] | 0.490 [0.351, 0.692] | 1414 [1371, 1509] | 1351 | 63.14 | +55.7 | skew, quantile |
| etlow_nor3_1 | reference | `etlow_nor3_1/A/!B&!C` | rise | 1000 | 16.55 [15.85, 17.27] | 0.094 [-0.047, 0.227] | 773.4 [768.9, 779.4] | 771.5 | 1.923 | +11.6 | - |
| etlow_nor3_1 | reference | `etlow_nor3_1/B/!A&!C` | fall | 1000 | 187.8 [178.1, 198.9] | 0.784 [0.594, 1.050] | 2213 [2107, 2371] | 1959 | 253.9 | +135.2 | skew, quantile |
| etlow_nor3_1 | reference | `etlow_nor3_1/B/!A&!C` | rise | 1000 | 29.79 [28.54, 31.05] | 0.042 [-0.093, 0.164] | 1340 [1334, 1348] | 1339 | 0.7242 | +2.4 | - |
| etlow_nor3_1 | reference | `etlow_nor3_1/C/!A&!B` | fall | 1000 | 238.6 [227.3, 256.9] | 0.709 [0.433, 1.407] | 2720 [2400, 3478] | 2294 | 425.4 | +178.3 | skew, quantile |
| etlow_nor3_1 | reference | `etlow_nor3_1/C/!A&!B` | rise | 1000 | 35.65 [34.15, 37.25] | 0.039 [-0.098, 0.185] | 1594 [1585, 1607] | 1591 | 3.054 | +8.6 | - |
| etlow_nor3_1 | reference | `etlow_nor3_1/A/!B&!C` | fall | 200 | 120.0 [108.9, 134.3] | 0.581 [0.309, 0.885] | 1445 [1377, 1513] | 1367 | 78.05 | +65.1 | skew, quantile |
| etlow_nor3_1 | reference | `etlow_nor3_1/A/!B&!C` | rise | 200 | 15.59 [14.35, 16.99] | 0.098 [-0.142, 0.314] | 764.4 [759.7, 770.4] | 769.0 | -4.591 | -29.5 | - |
| etlow_nor3_1 | reference | `etlow_nor3_1/B/!A&!C` | fall | 200 | 191.0 [169.1, 223.2] | 1.146 [0.761, 1.886] | 2285 [2061, 2607] | 1973 | 312.6 | +163.7 | skew, quantile |
| etlow_nor3_1 | reference | `etlow_nor3_1/B/!A&!C` | rise | 200 | 28.41 [26.00, 31.55] | 0.186 [-0.103, 0.443] | 1339 [1330, 1353] | 1335 | 3.789 | +13.3 | - |
| etlow_nor3_1 | reference | `etlow_nor3_1/C/!A&!B` | fall | 200 | 252.4 [222.1, 332.1] | 1.120 [-0.015, 2.480] | 3444 [2147, 4085] | 2346 | 1098 | +434.9 | - |
| etlow_nor3_1 | reference | `etlow_nor3_1/C/!A&!B` | rise | 200 | 34.66 [31.63, 38.81] | 0.207 [-0.113, 0.499] | 1599 [1583, 1621] | 1588 | 10.87 | +31.3 | - |

Flagged: 18 of 44.

## `nom`, mismatch

| Cell | Sampler | Arc | Edge | n | Sigma | Skewness | Cornish-Fisher | Gaussian | Gap | Gap (% sigma) | Flag |
|---|---|---|---|---|---|---|---|---|---|---|---|
| etlow_a21oi_1 | reference | `etlow_a21oi_1/A1/A2&!B1` | fall | 200 | 1.294 [1.182, 1.430] | 0.020 [-0.281, 0.293] | 93.92 [93.35, 94.64] | 93.89 | 0.03240 | +2.5 | - |
| etlow_a21oi_1 | reference | `etlow_a21oi_1/A1/A2&!B1` | rise | 200 | 0.2537 [0.2336, 0.2752] | -0.078 [-0.298, 0.154] | 44.65 [44.57, 44.74] | 44.78 | -0.1283 | -50.6 | quantile |
| etlow_a21oi_1 | reference | `etlow_a21oi_1/A2/A1&!B1` | fall | 200 | 1.148 [1.041, 1.263] | 0.093 [-0.173, 0.349] | 98.32 [97.85, 98.78] | 98.13 | 0.1923 | +16.8 | - |
| etlow_a21oi_1 | reference | `etlow_a21oi_1/A2/A1&!B1` | rise | 200 | 0.3001 [0.2747, 0.3301] | 0.046 [-0.193, 0.306] | 53.33 [53.22, 53.45] | 53.37 | -0.04210 | -14.0 | - |
| etlow_a21oi_1 | reference | `etlow_a21oi_1/B1/!A1&!A2` | fall | 200 | 1.141 [1.037, 1.302] | -0.064 [-0.465, 0.727] | 57.25 [55.59, 59.87] | 56.84 | 0.4076 | +35.7 | - |
| etlow_a21oi_1 | reference | `etlow_a21oi_1/B1/!A1&!A2` | rise | 200 | 0.1907 [0.1752, 0.2093] | -0.053 [-0.386, 0.191] | 25.57 [25.51, 25.66] | 25.65 | -0.07066 | -37.0 | - |
| etlow_a21oi_1 | reference | `etlow_a21oi_1/B1/!A1&A2` | fall | 200 | 1.159 [1.054, 1.325] | -0.058 [-0.463, 0.737] | 58.59 [56.89, 61.28] | 58.15 | 0.4365 | +37.7 | - |
| etlow_a21oi_1 | reference | `etlow_a21oi_1/B1/!A1&A2` | rise | 200 | 0.2049 [0.1892, 0.2235] | -0.023 [-0.289, 0.216] | 29.56 [29.48, 29.64] | 29.65 | -0.09189 | -44.8 | quantile |
| etlow_a21oi_1 | reference | `etlow_a21oi_1/B1/A1&!A2` | fall | 200 | 1.194 [1.083, 1.371] | -0.069 [-0.489, 0.748] | 60.20 [58.37, 63.06] | 59.68 | 0.5207 | +43.6 | - |
| etlow_a21oi_1 | reference | `etlow_a21oi_1/B1/A1&!A2` | rise | 200 | 0.2875 [0.2647, 0.3149] | 0.003 [-0.318, 0.234] | 40.48 [40.37, 40.62] | 40.56 | -0.08622 | -30.0 | - |
| etlow_buf_1 | reference | `etlow_buf_1/A` | fall | 200 | 0.6848 [0.6201, 0.7801] | -0.204 [-0.625, 0.443] | 63.67 [62.88, 65.03] | 63.53 | 0.1416 | +20.7 | - |
| etlow_buf_1 | reference | `etlow_buf_1/A` | rise | 200 | 1.049 [0.9632, 1.155] | 0.089 [-0.156, 0.331] | 68.26 [67.78, 68.84] | 68.35 | -0.09171 | -8.7 | - |
| etlow_inv_1 | reference | `etlow_inv_1/A` | fall | 200 | 0.7039 [0.6452, 0.7794] | 0.122 [-0.149, 0.374] | 35.62 [35.29, 36.00] | 35.59 | 0.03064 | +4.4 | - |
| etlow_inv_1 | reference | `etlow_inv_1/A` | rise | 200 | 0.2308 [0.2079, 0.2547] | -0.372 [-0.688, -0.019] | 25.66 [25.53, 25.92] | 25.77 | -0.1047 | -45.4 | skew |
| etlow_inv_4 | reference | `etlow_inv_4/A` | fall | 200 | 0.3297 [0.3021, 0.3645] | 0.075 [-0.200, 0.325] | 29.01 [28.86, 29.19] | 29.02 | -0.007876 | -2.4 | - |
| etlow_inv_4 | reference | `etlow_inv_4/A` | rise | 200 | 0.1077 [0.09692, 0.1190] | -0.395 [-0.718, -0.048] | 20.57 [20.51, 20.69] | 20.62 | -0.05259 | -48.8 | skew |
| etlow_mux2_1 | reference | `etlow_mux2_1/A0/!A1&!S` | fall | 200 | 0.9122 [0.8312, 1.005] | 0.355 [0.110, 0.654] | 90.70 [90.26, 91.32] | 90.45 | 0.2531 | +27.7 | skew |
| etlow_mux2_1 | reference | `etlow_mux2_1/A0/!A1&!S` | rise | 200 | 1.000 [0.9152, 1.105] | -0.197 [-0.470, 0.233] | 104.2 [103.5, 105.7] | 104.6 | -0.3852 | -38.5 | - |
| etlow_mux2_1 | reference | `etlow_mux2_1/A0/A1&!S` | fall | 200 | 0.9123 [0.8312, 1.005] | 0.355 [0.111, 0.653] | 90.71 [90.27, 91.33] | 90.46 | 0.2532 | +27.8 | skew |
| etlow_mux2_1 | reference | `etlow_mux2_1/A0/A1&!S` | rise | 200 | 1.001 [0.9157, 1.106] | -0.197 [-0.469, 0.234] | 104.3 [103.6, 105.8] | 104.7 | -0.3877 | -38.7 | - |
| etlow_mux2_1 | reference | `etlow_mux2_1/A1/!A0&S` | fall | 200 | 0.8543 [0.7797, 0.9479] | 0.439 [0.173, 0.757] | 94.64 [94.23, 95.30] | 94.29 | 0.3517 | +41.2 | skew |
| etlow_mux2_1 | reference | `etlow_mux2_1/A1/!A0&S` | rise | 200 | 0.9179 [0.8421, 1.008] | 0.203 [-0.045, 0.472] | 100.1 [99.67, 100.7] | 100.1 | -0.003307 | -0.4 | - |
| etlow_mux2_1 | reference | `etlow_mux2_1/A1/A0&S` | fall | 200 | 0.8546 [0.7801, 0.9484] | 0.439 [0.171, 0.757] | 94.64 [94.23, 95.31] | 94.29 | 0.3535 | +41.4 | skew |
| etlow_mux2_1 | reference | `etlow_mux2_1/A1/A0&S` | rise | 200 | 0.9186 [0.8429, 1.008] | 0.204 [-0.046, 0.473] | 100.1 [99.73, 100.7] | 100.2 | -0.003043 | -0.3 | - |
| etlow_mux2_1 | reference | `etlow_mux2_1/S/!A0&A1` | fall | 200 | 0.7997 [0.7248, 0.8827] | 0.351 [0.074, 0.697] | 75.96 [75.50, 76.69] | 75.70 | 0.2537 | +31.7 | skew |
| etlow_mux2_1 | reference | `etlow_mux2_1/S/!A0&A1` | rise | 200 | 0.7410 [0.6694, 0.8271] | 0.233 [-0.069, 0.717] | 80.65 [80.10, 81.69] | 80.25 | 0.3946 | +53.3 | - |
| etlow_mux2_1 | reference | `etlow_mux2_1/S/A0&!A1` | fall | 200 | 1.621 [1.495, 1.772] | 0.015 [-0.209, 0.293] | 130.7 [130.0, 131.8] | 131.3 | -0.5586 | -34.5 | - |
| etlow_mux2_1 | reference | `etlow_mux2_1/S/A0&!A1` | rise | 200 | 0.6666 [0.6099, 0.7434] | -0.124 [-0.537, 0.175] | 107.8 [107.5, 108.1] | 107.8 | -0.04454 | -6.7 | - |
| etlow_nand2_1 | reference | `etlow_nand2_1/A/B` | fall | 200 | 0.4713 [0.4312, 0.5216] | 0.026 [-0.256, 0.290] | 36.12 [35.89, 36.40] | 36.12 | -0.005590 | -1.2 | - |
| etlow_nand2_1 | reference | `etlow_nand2_1/A/B` | rise | 200 | 0.3178 [0.2894, 0.3569] | 0.268 [-0.319, 0.604] | 33.84 [33.68, 34.12] | 33.68 | 0.1628 | +51.2 | - |
| etlow_nand2_1 | reference | `etlow_nand2_1/B/A` | fall | 200 | 0.4761 [0.4281, 0.5251] | 0.320 [0.012, 0.619] | 43.96 [43.75, 44.31] | 43.70 | 0.2596 | +54.5 | skew, quantile |
| etlow_nand2_1 | reference | `etlow_nand2_1/B/A` | rise | 200 | 0.4741 [0.4348, 0.5197] | 0.035 [-0.247, 0.276] | 46.63 [46.46, 46.83] | 46.75 | -0.1126 | -23.7 | - |
| etlow_nor3_1 | reference | `etlow_nor3_1/A/!B&!C` | fall | 200 | 1.429 [1.312, 1.583] | 0.155 [-0.118, 0.410] | 75.46 [74.79, 76.23] | 75.33 | 0.1337 | +9.4 | - |
| etlow_nor3_1 | reference | `etlow_nor3_1/A/!B&!C` | rise | 200 | 0.1408 [0.1296, 0.1539] | -0.064 [-0.381, 0.179] | 25.21 [25.17, 25.28] | 25.27 | -0.05953 | -42.3 | - |
| etlow_nor3_1 | reference | `etlow_nor3_1/B/!A&!C` | fall | 200 | 3.506 [3.145, 3.904] | 0.557 [0.234, 0.951] | 171.5 [169.4, 175.5] | 168.8 | 2.742 | +78.2 | skew, quantile |
| etlow_nor3_1 | reference | `etlow_nor3_1/B/!A&!C` | rise | 200 | 0.1692 [0.1558, 0.1848] | -0.047 [-0.279, 0.187] | 46.01 [45.95, 46.06] | 46.07 | -0.06304 | -37.3 | quantile |
| etlow_nor3_1 | reference | `etlow_nor3_1/C/!A&!B` | fall | 200 | 5.529 [5.025, 6.362] | -0.021 [-0.449, 0.835] | 233.7 [224.8, 247.3] | 230.7 | 2.922 | +52.8 | - |
| etlow_nor3_1 | reference | `etlow_nor3_1/C/!A&!B` | rise | 200 | 0.2138 [0.1955, 0.2360] | 0.081 [-0.185, 0.367] | 56.92 [56.83, 57.05] | 56.92 | 0.0002013 | +0.1 | - |

Flagged: 12 of 38.

## Flagged arcs

- `etlow_a21oi_1/A1/A2&!B1` rise of `etlow_a21oi_1_mid_mismatch_reference_n200_s1000` (quantile): the Gaussian quantile 128.1 ps lies 0.6599 ps (51.0 % of sigma) above the Cornish-Fisher quantile 127.5 ps and 0.1772 ps above its interval.
- `etlow_a21oi_1/B1/!A1&A2` rise of `etlow_a21oi_1_mid_mismatch_reference_n200_s1000` (quantile): the Gaussian quantile 86.75 ps lies 0.4715 ps (46.5 % of sigma) above the Cornish-Fisher quantile 86.28 ps and 0.02779 ps above its interval.
- `etlow_a21oi_1/A1/A2&!B1` fall of `etlow_a21oi_1_near_mismatch_reference_n200_s1000` (skew): the Gaussian quantile 1351 ps lies 26.91 ps (34.2 % of sigma) below the Cornish-Fisher quantile 1378 ps but inside its interval.
- `etlow_a21oi_1/A1/A2&!B1` rise of `etlow_a21oi_1_near_mismatch_reference_n200_s1000` (quantile): the Gaussian quantile 1187 ps lies 15.31 ps (39.8 % of sigma) above the Cornish-Fisher quantile 1172 ps and 2.192 ps above its interval.
- `etlow_a21oi_1/A2/A1&!B1` fall of `etlow_a21oi_1_near_mismatch_reference_n200_s1000` (skew, quantile): the Gaussian quantile 1435 ps lies 42.72 ps (56.5 % of sigma) below the Cornish-Fisher quantile 1478 ps and 7.969 ps below its interval.
- `etlow_a21oi_1/A1/A2&!B1` rise of `etlow_a21oi_1_nom_mismatch_reference_n200_s1000` (quantile): the Gaussian quantile 44.78 ps lies 0.1283 ps (50.6 % of sigma) above the Cornish-Fisher quantile 44.65 ps and 0.04166 ps above its interval.
- `etlow_a21oi_1/B1/!A1&A2` rise of `etlow_a21oi_1_nom_mismatch_reference_n200_s1000` (quantile): the Gaussian quantile 29.65 ps lies 0.09189 ps (44.8 % of sigma) above the Cornish-Fisher quantile 29.56 ps and 0.007096 ps above its interval.
- `etlow_buf_1/A` rise of `etlow_buf_1_near_mismatch_reference_n200_s1000` (skew): the Gaussian quantile 1309 ps lies 29.89 ps (35.3 % of sigma) below the Cornish-Fisher quantile 1338 ps but inside its interval.
- `etlow_inv_1/A` fall of `etlow_inv_1_near_mismatch_reference_n200_s1000` (skew, quantile): the Gaussian quantile 719.1 ps lies 30.45 ps (62.7 % of sigma) below the Cornish-Fisher quantile 749.5 ps and 3.076 ps below its interval.
- `etlow_inv_1/A` rise of `etlow_inv_1_nom_mismatch_reference_n200_s1000` (skew): the Gaussian quantile 25.77 ps lies 0.1047 ps (45.4 % of sigma) above the Cornish-Fisher quantile 25.66 ps but inside its interval.
- `etlow_inv_4/A` rise of `etlow_inv_4_mid_mismatch_reference_n200_s1000` (skew): the Gaussian quantile 61.42 ps lies 0.2475 ps (46.8 % of sigma) above the Cornish-Fisher quantile 61.17 ps but inside its interval.
- `etlow_inv_4/A` rise of `etlow_inv_4_nom_mismatch_reference_n200_s1000` (skew): the Gaussian quantile 20.62 ps lies 0.05259 ps (48.8 % of sigma) above the Cornish-Fisher quantile 20.57 ps but inside its interval.
- `etlow_mux2_1/A0/!A1&!S` fall of `etlow_mux2_1_mid_mismatch_reference_n200_s1000` (skew): the Gaussian quantile 243.6 ps lies 1.405 ps (35.7 % of sigma) below the Cornish-Fisher quantile 245.0 ps but inside its interval.
- `etlow_mux2_1/A0/A1&!S` fall of `etlow_mux2_1_mid_mismatch_reference_n200_s1000` (skew): the Gaussian quantile 243.6 ps lies 1.406 ps (35.8 % of sigma) below the Cornish-Fisher quantile 245.0 ps but inside its interval.
- `etlow_mux2_1/A1/!A0&S` fall of `etlow_mux2_1_mid_mismatch_reference_n200_s1000` (skew, quantile): the Gaussian quantile 253.9 ps lies 1.815 ps (48.9 % of sigma) below the Cornish-Fisher quantile 255.7 ps and 0.2173 ps below its interval.
- `etlow_mux2_1/A1/A0&S` fall of `etlow_mux2_1_mid_mismatch_reference_n200_s1000` (skew, quantile): the Gaussian quantile 253.9 ps lies 1.819 ps (48.9 % of sigma) below the Cornish-Fisher quantile 255.7 ps and 0.2134 ps below its interval.
- `etlow_mux2_1/S/!A0&A1` fall of `etlow_mux2_1_mid_mismatch_reference_n200_s1000` (skew): the Gaussian quantile 202.9 ps lies 1.598 ps (44.0 % of sigma) below the Cornish-Fisher quantile 204.5 ps but inside its interval.
- `etlow_mux2_1/A1/!A0&S` fall of `etlow_mux2_1_near_mismatch_reference_n200_s1000` (skew, quantile): the Gaussian quantile 2294 ps lies 57.00 ps (69.5 % of sigma) below the Cornish-Fisher quantile 2351 ps and 18.84 ps below its interval.
- `etlow_mux2_1/A1/!A0&S` rise of `etlow_mux2_1_near_mismatch_reference_n200_s1000` (skew): the Gaussian quantile 1841 ps lies 26.47 ps (35.4 % of sigma) below the Cornish-Fisher quantile 1867 ps but inside its interval.
- `etlow_mux2_1/A1/A0&S` fall of `etlow_mux2_1_near_mismatch_reference_n200_s1000` (skew, quantile): the Gaussian quantile 2295 ps lies 57.08 ps (69.5 % of sigma) below the Cornish-Fisher quantile 2352 ps and 18.85 ps below its interval.
- `etlow_mux2_1/A1/A0&S` rise of `etlow_mux2_1_near_mismatch_reference_n200_s1000` (skew): the Gaussian quantile 1841 ps lies 26.49 ps (35.4 % of sigma) below the Cornish-Fisher quantile 1868 ps but inside its interval.
- `etlow_mux2_1/S/!A0&A1` fall of `etlow_mux2_1_near_mismatch_reference_n200_s1000` (skew): the Gaussian quantile 1866 ps lies 52.88 ps (68.1 % of sigma) below the Cornish-Fisher quantile 1919 ps but inside its interval.
- `etlow_mux2_1/S/!A0&A1` rise of `etlow_mux2_1_near_mismatch_reference_n200_s1000` (skew): the Gaussian quantile 1544 ps lies 62.73 ps (98.8 % of sigma) below the Cornish-Fisher quantile 1606 ps but inside its interval.
- `etlow_mux2_1/A0/!A1&!S` fall of `etlow_mux2_1_nom_mismatch_reference_n200_s1000` (skew): the Gaussian quantile 90.45 ps lies 0.2531 ps (27.7 % of sigma) below the Cornish-Fisher quantile 90.70 ps but inside its interval.
- `etlow_mux2_1/A0/A1&!S` fall of `etlow_mux2_1_nom_mismatch_reference_n200_s1000` (skew): the Gaussian quantile 90.46 ps lies 0.2532 ps (27.8 % of sigma) below the Cornish-Fisher quantile 90.71 ps but inside its interval.
- `etlow_mux2_1/A1/!A0&S` fall of `etlow_mux2_1_nom_mismatch_reference_n200_s1000` (skew): the Gaussian quantile 94.29 ps lies 0.3517 ps (41.2 % of sigma) below the Cornish-Fisher quantile 94.64 ps but inside its interval.
- `etlow_mux2_1/A1/A0&S` fall of `etlow_mux2_1_nom_mismatch_reference_n200_s1000` (skew): the Gaussian quantile 94.29 ps lies 0.3535 ps (41.4 % of sigma) below the Cornish-Fisher quantile 94.64 ps but inside its interval.
- `etlow_mux2_1/S/!A0&A1` fall of `etlow_mux2_1_nom_mismatch_reference_n200_s1000` (skew): the Gaussian quantile 75.70 ps lies 0.2537 ps (31.7 % of sigma) below the Cornish-Fisher quantile 75.96 ps but inside its interval.
- `etlow_nand2_1/A/B` rise of `etlow_nand2_1_mid_mismatch_reference_n200_s1000` (quantile): the Gaussian quantile 88.45 ps lies 1.043 ps (66.5 % of sigma) below the Cornish-Fisher quantile 89.50 ps and 0.1602 ps below its interval.
- `etlow_nand2_1/B/A` fall of `etlow_nand2_1_mid_mismatch_reference_n200_s1000` (skew, quantile): the Gaussian quantile 109.9 ps lies 1.080 ps (54.8 % of sigma) below the Cornish-Fisher quantile 110.9 ps and 0.1911 ps below its interval.
- `etlow_nand2_1/A/B` rise of `etlow_nand2_1_near_mismatch_reference_n200_s1000` (skew, quantile): the Gaussian quantile 707.5 ps lies 26.38 ps (81.1 % of sigma) below the Cornish-Fisher quantile 733.9 ps and 6.534 ps below its interval.
- `etlow_nand2_1/B/A` fall of `etlow_nand2_1_near_mismatch_reference_n200_s1000` (skew, quantile): the Gaussian quantile 857.1 ps lies 27.67 ps (79.9 % of sigma) below the Cornish-Fisher quantile 884.8 ps and 9.117 ps below its interval.
- `etlow_nand2_1/B/A` fall of `etlow_nand2_1_nom_mismatch_reference_n200_s1000` (skew, quantile): the Gaussian quantile 43.70 ps lies 0.2596 ps (54.5 % of sigma) below the Cornish-Fisher quantile 43.96 ps and 0.04544 ps below its interval.
- `etlow_nor3_1/B/!A&!C` fall of `etlow_nor3_1_mid_mismatch_reference_n200_s1000` (skew, quantile): the Gaussian quantile 321.3 ps lies 11.93 ps (94.2 % of sigma) below the Cornish-Fisher quantile 333.2 ps and 3.111 ps below its interval.
- `etlow_nor3_1/A/!B&!C` fall of `etlow_nor3_1_near_mismatch_reference_n1000_s1000` (skew, quantile): the Gaussian quantile 1351 ps lies 63.14 ps (55.7 % of sigma) below the Cornish-Fisher quantile 1414 ps and 19.51 ps below its interval.
- `etlow_nor3_1/B/!A&!C` fall of `etlow_nor3_1_near_mismatch_reference_n1000_s1000` (skew, quantile): the Gaussian quantile 1959 ps lies 253.9 ps (135.2 % of sigma) below the Cornish-Fisher quantile 2213 ps and 148.2 ps below its interval.
- `etlow_nor3_1/C/!A&!B` fall of `etlow_nor3_1_near_mismatch_reference_n1000_s1000` (skew, quantile): the Gaussian quantile 2294 ps lies 425.4 ps (178.3 % of sigma) below the Cornish-Fisher quantile 2720 ps and 106.3 ps below its interval.
- `etlow_nor3_1/A/!B&!C` fall of `etlow_nor3_1_near_mismatch_reference_n200_s1000` (skew, quantile): the Gaussian quantile 1367 ps lies 78.05 ps (65.1 % of sigma) below the Cornish-Fisher quantile 1445 ps and 10.55 ps below its interval.
- `etlow_nor3_1/B/!A&!C` fall of `etlow_nor3_1_near_mismatch_reference_n200_s1000` (skew, quantile): the Gaussian quantile 1973 ps lies 312.6 ps (163.7 % of sigma) below the Cornish-Fisher quantile 2285 ps and 87.96 ps below its interval.
- `etlow_nor3_1/B/!A&!C` fall of `etlow_nor3_1_nom_mismatch_reference_n200_s1000` (skew, quantile): the Gaussian quantile 168.8 ps lies 2.742 ps (78.2 % of sigma) below the Cornish-Fisher quantile 171.5 ps and 0.6298 ps below its interval.
- `etlow_nor3_1/B/!A&!C` rise of `etlow_nor3_1_nom_mismatch_reference_n200_s1000` (quantile): the Gaussian quantile 46.07 ps lies 0.06304 ps (37.3 % of sigma) above the Cornish-Fisher quantile 46.01 ps and 0.008082 ps above its interval.

## Second looks

Where a run holds 1000 samples or more, its sampled 0.99865 quantile and its 95 % order-statistic interval are set beside the Gaussian and Cornish-Fisher quantiles of the reference of the same cell, supply and variation. Without a reference the run's own figures are given. Below 2731 samples the interval is open above, because the quantile may lie beyond the largest sample.

| Arc | Edge | Run | n | Sampled quantile | Gaussian | Cornish-Fisher | From |
|---|---|---|---|---|---|---|---|
| `etlow_nor3_1/A/!B&!C` | fall | `etlow_nor3_1_near_mismatch_reference_n1000_s1000` | 1000 | 1390 [1358, above the largest sample] | 1367 | 1445 [1377, 1513] | `etlow_nor3_1_near_mismatch_reference_n200_s1000` |
| `etlow_nor3_1/A/!B&!C` | rise | `etlow_nor3_1_near_mismatch_reference_n1000_s1000` | 1000 | 772.6 [768.8, above the largest sample] | 769.0 | 764.4 [759.7, 770.4] | `etlow_nor3_1_near_mismatch_reference_n200_s1000` |
| `etlow_nor3_1/B/!A&!C` | fall | `etlow_nor3_1_near_mismatch_reference_n1000_s1000` | 1000 | 2205 [2039, above the largest sample] | 1973 | 2285 [2061, 2607] | `etlow_nor3_1_near_mismatch_reference_n200_s1000` |
| `etlow_nor3_1/B/!A&!C` | rise | `etlow_nor3_1_near_mismatch_reference_n1000_s1000` | 1000 | 1335 [1329, above the largest sample] | 1335 | 1339 [1330, 1353] | `etlow_nor3_1_near_mismatch_reference_n200_s1000` |
| `etlow_nor3_1/C/!A&!B` | fall | `etlow_nor3_1_near_mismatch_reference_n1000_s1000` | 1000 | 2481 [2368, above the largest sample] | 2346 | 3444 [2147, 4085] | `etlow_nor3_1_near_mismatch_reference_n200_s1000` |
| `etlow_nor3_1/C/!A&!B` | rise | `etlow_nor3_1_near_mismatch_reference_n1000_s1000` | 1000 | 1591 [1580, above the largest sample] | 1588 | 1599 [1583, 1621] | `etlow_nor3_1_near_mismatch_reference_n200_s1000` |
