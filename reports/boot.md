<!-- etlow boot --input build/mc --runs *_mismatch_reference_n*_s1000 --report reports/boot.md wrote this report (commit b57ca32) -->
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
| etlow_a21oi_1 | reference | `etlow_a21oi_1/A1/A2&!B1` | fall | 200 | 5.214 [4.753, 5.762] | 0.084 [-0.221, 0.349] | 208.5 [206.2, 211.3] | 208.0 | 0.5471 | +10.5 | - |
| etlow_a21oi_1 | reference | `etlow_a21oi_1/A1/A2&!B1` | rise | 200 | 1.348 [1.242, 1.465] | -0.069 [-0.299, 0.163] | 128.3 [127.9, 128.8] | 129.0 | -0.6801 | -50.4 | quantile |
| etlow_a21oi_1 | reference | `etlow_a21oi_1/A2/A1&!B1` | fall | 200 | 4.642 [4.213, 5.110] | 0.158 [-0.099, 0.410] | 216.9 [215.1, 218.8] | 215.8 | 1.059 | +22.8 | - |
| etlow_a21oi_1 | reference | `etlow_a21oi_1/A2/A1&!B1` | rise | 200 | 1.584 [1.449, 1.741] | 0.074 [-0.167, 0.336] | 148.0 [147.5, 148.7] | 148.2 | -0.2018 | -12.7 | - |
| etlow_a21oi_1 | reference | `etlow_a21oi_1/B1/!A1&!A2` | fall | 200 | 5.197 [4.722, 5.998] | 0.046 [-0.397, 0.904] | 143.9 [135.1, 156.5] | 140.6 | 3.286 | +63.2 | - |
| etlow_a21oi_1 | reference | `etlow_a21oi_1/B1/!A1&!A2` | rise | 200 | 0.9655 [0.8870, 1.057] | -0.016 [-0.331, 0.224] | 76.09 [75.75, 76.53] | 76.42 | -0.3375 | -35.0 | - |
| etlow_a21oi_1 | reference | `etlow_a21oi_1/B1/!A1&A2` | fall | 200 | 5.256 [4.777, 6.070] | 0.049 [-0.396, 0.912] | 145.6 [136.8, 158.4] | 142.2 | 3.397 | +64.6 | - |
| etlow_a21oi_1 | reference | `etlow_a21oi_1/B1/!A1&A2` | rise | 200 | 1.129 [1.044, 1.231] | -0.006 [-0.260, 0.227] | 89.10 [88.70, 89.59] | 89.63 | -0.5272 | -46.7 | quantile |
| etlow_a21oi_1 | reference | `etlow_a21oi_1/B1/A1&!A2` | fall | 200 | 5.299 [4.810, 6.123] | 0.047 [-0.403, 0.925] | 147.1 [137.9, 160.1] | 143.5 | 3.572 | +67.4 | - |
| etlow_a21oi_1 | reference | `etlow_a21oi_1/B1/A1&!A2` | rise | 200 | 1.406 [1.296, 1.542] | 0.029 [-0.269, 0.265] | 113.8 [113.3, 114.5] | 114.2 | -0.3969 | -28.2 | - |
| etlow_buf_1 | reference | `etlow_buf_1/A` | fall | 200 | 2.973 [2.688, 3.371] | -0.161 [-0.579, 0.450] | 159.6 [156.3, 165.2] | 158.9 | 0.7467 | +25.1 | - |
| etlow_buf_1 | reference | `etlow_buf_1/A` | rise | 200 | 4.571 [4.196, 5.040] | 0.160 [-0.075, 0.412] | 168.7 [166.5, 171.3] | 168.6 | 0.05684 | +1.2 | - |
| etlow_inv_1 | reference | `etlow_inv_1/A` | fall | 200 | 3.104 [2.844, 3.440] | 0.170 [-0.101, 0.425] | 92.74 [91.24, 94.40] | 92.39 | 0.3432 | +11.1 | - |
| etlow_inv_1 | reference | `etlow_inv_1/A` | rise | 200 | 1.156 [1.043, 1.274] | -0.325 [-0.641, 0.034] | 73.51 [72.82, 74.79] | 73.97 | -0.4595 | -39.7 | - |
| etlow_inv_4 | reference | `etlow_inv_4/A` | fall | 200 | 1.214 [1.112, 1.342] | 0.100 [-0.173, 0.352] | 73.75 [73.18, 74.39] | 73.74 | 0.01335 | +1.1 | - |
| etlow_inv_4 | reference | `etlow_inv_4/A` | rise | 200 | 0.4822 [0.4349, 0.5317] | -0.371 [-0.691, -0.037] | 61.61 [61.34, 62.11] | 61.84 | -0.2336 | -48.4 | skew |
| etlow_mux2_1 | reference | `etlow_mux2_1/A0/!A1&!S` | fall | 200 | 3.930 [3.568, 4.330] | 0.358 [0.084, 0.669] | 244.9 [242.9, 247.6] | 243.5 | 1.407 | +35.8 | skew |
| etlow_mux2_1 | reference | `etlow_mux2_1/A0/!A1&!S` | rise | 200 | 4.378 [4.018, 4.810] | -0.170 [-0.451, 0.129] | 261.5 [259.6, 265.8] | 263.5 | -2.002 | -45.7 | - |
| etlow_mux2_1 | reference | `etlow_mux2_1/A0/A1&!S` | fall | 200 | 3.931 [3.569, 4.332] | 0.358 [0.084, 0.669] | 245.0 [242.9, 247.6] | 243.5 | 1.408 | +35.8 | skew |
| etlow_mux2_1 | reference | `etlow_mux2_1/A0/A1&!S` | rise | 200 | 4.378 [4.019, 4.812] | -0.170 [-0.450, 0.129] | 261.6 [259.7, 265.9] | 263.6 | -2.007 | -45.8 | - |
| etlow_mux2_1 | reference | `etlow_mux2_1/A1/!A0&S` | fall | 200 | 3.719 [3.379, 4.128] | 0.481 [0.221, 0.776] | 255.7 [254.1, 258.3] | 253.9 | 1.818 | +48.9 | skew, quantile |
| etlow_mux2_1 | reference | `etlow_mux2_1/A1/!A0&S` | rise | 200 | 4.029 [3.692, 4.433] | 0.228 [-0.022, 0.544] | 253.1 [251.0, 256.9] | 252.8 | 0.2874 | +7.1 | - |
| etlow_mux2_1 | reference | `etlow_mux2_1/A1/A0&S` | fall | 200 | 3.721 [3.382, 4.132] | 0.481 [0.221, 0.776] | 255.7 [254.1, 258.3] | 253.9 | 1.822 | +49.0 | skew, quantile |
| etlow_mux2_1 | reference | `etlow_mux2_1/A1/A0&S` | rise | 200 | 4.031 [3.693, 4.435] | 0.228 [-0.023, 0.545] | 253.2 [251.2, 257.0] | 252.9 | 0.2898 | +7.2 | - |
| etlow_mux2_1 | reference | `etlow_mux2_1/S/!A0&A1` | fall | 200 | 3.639 [3.302, 4.035] | 0.382 [0.082, 0.759] | 204.4 [202.2, 208.2] | 202.8 | 1.604 | +44.1 | skew |
| etlow_mux2_1 | reference | `etlow_mux2_1/S/!A0&A1` | rise | 200 | 3.568 [3.211, 3.981] | 0.302 [-0.008, 0.793] | 208.9 [206.0, 213.8] | 206.6 | 2.264 | +63.4 | - |
| etlow_mux2_1 | reference | `etlow_mux2_1/S/A0&!A1` | fall | 200 | 6.971 [6.433, 7.644] | 0.043 [-0.191, 0.339] | 327.2 [324.0, 332.9] | 329.1 | -1.897 | -27.2 | - |
| etlow_mux2_1 | reference | `etlow_mux2_1/S/A0&!A1` | rise | 200 | 3.607 [3.285, 4.032] | -0.075 [-0.459, 0.240] | 289.0 [287.3, 291.1] | 288.6 | 0.3842 | +10.7 | - |
| etlow_nand2_1 | reference | `etlow_nand2_1/A/B` | fall | 200 | 2.302 [2.105, 2.545] | 0.072 [-0.206, 0.338] | 97.52 [96.39, 98.98] | 97.40 | 0.1135 | +4.9 | - |
| etlow_nand2_1 | reference | `etlow_nand2_1/A/B` | rise | 200 | 1.675 [1.518, 1.887] | 0.317 [-0.292, 0.665] | 92.19 [91.27, 93.72] | 91.12 | 1.065 | +63.6 | quantile |
| etlow_nand2_1 | reference | `etlow_nand2_1/B/A` | fall | 200 | 2.022 [1.816, 2.229] | 0.339 [0.049, 0.641] | 111.5 [110.6, 113.0] | 110.4 | 1.149 | +56.8 | skew, quantile |
| etlow_nand2_1 | reference | `etlow_nand2_1/B/A` | rise | 200 | 2.231 [2.049, 2.446] | 0.078 [-0.188, 0.320] | 118.0 [117.2, 118.9] | 118.4 | -0.4385 | -19.7 | - |
| etlow_nor3_1 | reference | `etlow_nor3_1/A/!B&!C` | fall | 200 | 6.394 [5.860, 7.097] | 0.233 [-0.038, 0.491] | 176.9 [173.8, 180.4] | 175.6 | 1.295 | +20.2 | - |
| etlow_nor3_1 | reference | `etlow_nor3_1/A/!B&!C` | rise | 200 | 0.8071 [0.7433, 0.8813] | -0.043 [-0.334, 0.196] | 81.43 [81.16, 81.81] | 81.79 | -0.3633 | -45.0 | - |
| etlow_nor3_1 | reference | `etlow_nor3_1/B/!A&!C` | fall | 200 | 12.46 [11.18, 13.98] | 0.677 [0.356, 1.149] | 332.4 [323.5, 348.4] | 320.4 | 11.96 | +95.9 | skew, quantile |
| etlow_nor3_1 | reference | `etlow_nor3_1/B/!A&!C` | rise | 200 | 0.9626 [0.8851, 1.051] | 0.060 [-0.174, 0.294] | 138.9 [138.6, 139.2] | 139.1 | -0.2000 | -20.8 | - |
| etlow_nor3_1 | reference | `etlow_nor3_1/C/!A&!B` | fall | 200 | 18.53 [16.84, 21.70] | 0.166 [-0.354, 1.148] | 435.4 [396.7, 486.1] | 415.2 | 20.21 | +109.0 | - |
| etlow_nor3_1 | reference | `etlow_nor3_1/C/!A&!B` | rise | 200 | 1.144 [1.044, 1.270] | 0.126 [-0.174, 0.427] | 167.9 [167.4, 168.6] | 167.7 | 0.1827 | +16.0 | - |

Flagged: 11 of 38.

## `near`, mismatch

| Cell | Sampler | Arc | Edge | n | Sigma | Skewness | Cornish-Fisher | Gaussian | Gap | Gap (% sigma) | Flag |
|---|---|---|---|---|---|---|---|---|---|---|---|
| etlow_a21oi_1 | reference | `etlow_a21oi_1/A1/A2&!B1` | fall | 200 | 76.53 [69.70, 84.49] | 0.258 [-0.013, 0.528] | 1364 [1331, 1410] | 1341 | 22.54 | +29.5 | - |
| etlow_a21oi_1 | reference | `etlow_a21oi_1/A1/A2&!B1` | rise | 200 | 40.31 [37.10, 43.69] | 0.004 [-0.209, 0.238] | 1198 [1186, 1212] | 1215 | -16.32 | -40.5 | quantile |
| etlow_a21oi_1 | reference | `etlow_a21oi_1/A2/A1&!B1` | fall | 200 | 75.24 [67.85, 83.20] | 0.414 [0.153, 0.686] | 1476 [1442, 1520] | 1435 | 41.97 | +55.8 | skew, quantile |
| etlow_a21oi_1 | reference | `etlow_a21oi_1/A2/A1&!B1` | rise | 200 | 46.58 [42.54, 50.93] | 0.223 [-0.028, 0.490] | 1344 [1324, 1365] | 1339 | 5.087 | +10.9 | - |
| etlow_a21oi_1 | reference | `etlow_a21oi_1/B1/!A1&!A2` | fall | 200 | 96.40 [86.82, 116.5] | 0.542 [-0.189, 1.700] | 1392 [1089, 1666] | 1176 | 216.0 | +224.1 | - |
| etlow_a21oi_1 | reference | `etlow_a21oi_1/B1/!A1&!A2` | rise | 200 | 17.31 [15.92, 18.81] | 0.081 [-0.188, 0.318] | 641.8 [635.8, 649.6] | 647.0 | -5.196 | -30.0 | - |
| etlow_a21oi_1 | reference | `etlow_a21oi_1/B1/!A1&A2` | fall | 200 | 96.90 [87.21, 117.3] | 0.548 [-0.189, 1.712] | 1401 [1094, 1677] | 1181 | 220.1 | +227.1 | - |
| etlow_a21oi_1 | reference | `etlow_a21oi_1/B1/!A1&A2` | rise | 200 | 23.22 [21.54, 25.26] | 0.048 [-0.217, 0.291] | 788.9 [781.1, 801.6] | 799.9 | -11.00 | -47.4 | - |
| etlow_a21oi_1 | reference | `etlow_a21oi_1/B1/A1&!A2` | fall | 200 | 97.19 [87.53, 117.8] | 0.549 [-0.192, 1.718] | 1407 [1097, 1684] | 1185 | 222.4 | +228.8 | - |
| etlow_a21oi_1 | reference | `etlow_a21oi_1/B1/A1&!A2` | rise | 200 | 29.92 [27.51, 32.80] | 0.120 [-0.150, 0.357] | 957.4 [947.3, 970.6] | 961.3 | -3.899 | -13.0 | - |
| etlow_buf_1 | reference | `etlow_buf_1/A` | fall | 200 | 61.58 [55.75, 69.73] | -0.015 [-0.415, 0.489] | 1296 [1237, 1386] | 1274 | 22.71 | +36.9 | - |
| etlow_buf_1 | reference | `etlow_buf_1/A` | rise | 200 | 83.13 [75.93, 92.55] | 0.409 [0.164, 0.690] | 1330 [1285, 1385] | 1298 | 31.49 | +37.9 | skew |
| etlow_inv_1 | reference | `etlow_inv_1/A` | fall | 200 | 52.18 [47.79, 57.94] | 0.282 [0.012, 0.539] | 801.6 [774.8, 830.4] | 787.0 | 14.59 | +28.0 | skew |
| etlow_inv_1 | reference | `etlow_inv_1/A` | rise | 200 | 20.99 [18.99, 23.13] | -0.184 [-0.478, 0.226] | 595.5 [580.6, 622.0] | 598.4 | -2.953 | -14.1 | - |
| etlow_inv_4 | reference | `etlow_inv_4/A` | fall | 200 | 19.02 [17.43, 21.09] | 0.166 [-0.105, 0.421] | 639.0 [629.9, 649.2] | 636.8 | 2.108 | +11.1 | - |
| etlow_inv_4 | reference | `etlow_inv_4/A` | rise | 200 | 8.945 [8.068, 9.855] | -0.327 [-0.640, 0.034] | 521.0 [515.6, 531.1] | 524.5 | -3.497 | -39.1 | - |
| etlow_mux2_1 | reference | `etlow_mux2_1/A0/!A1&!S` | fall | 200 | 89.46 [81.06, 99.16] | 0.289 [-0.045, 0.620] | 2303 [2252, 2369] | 2264 | 39.16 | +43.8 | - |
| etlow_mux2_1 | reference | `etlow_mux2_1/A0/!A1&!S` | rise | 200 | 80.45 [73.60, 88.34] | 0.003 [-0.271, 0.303] | 1934 [1899, 2006] | 1951 | -17.31 | -21.5 | - |
| etlow_mux2_1 | reference | `etlow_mux2_1/A0/A1&!S` | fall | 200 | 89.53 [81.13, 99.25] | 0.290 [-0.045, 0.620] | 2304 [2253, 2370] | 2265 | 39.25 | +43.8 | - |
| etlow_mux2_1 | reference | `etlow_mux2_1/A0/A1&!S` | rise | 200 | 80.47 [73.61, 88.34] | 0.003 [-0.271, 0.303] | 1935 [1901, 2007] | 1953 | -17.39 | -21.6 | - |
| etlow_mux2_1 | reference | `etlow_mux2_1/A1/!A0&S` | fall | 200 | 82.04 [73.97, 91.95] | 0.525 [0.274, 0.827] | 2351 [2313, 2395] | 2294 | 57.00 | +69.5 | skew, quantile |
| etlow_mux2_1 | reference | `etlow_mux2_1/A1/!A0&S` | rise | 200 | 74.80 [68.18, 83.09] | 0.368 [0.092, 0.738] | 1867 [1821, 1945] | 1841 | 26.46 | +35.4 | skew |
| etlow_mux2_1 | reference | `etlow_mux2_1/A1/A0&S` | fall | 200 | 82.12 [74.05, 92.05] | 0.525 [0.274, 0.827] | 2352 [2314, 2397] | 2295 | 57.08 | +69.5 | skew, quantile |
| etlow_mux2_1 | reference | `etlow_mux2_1/A1/A0&S` | rise | 200 | 74.83 [68.20, 83.12] | 0.368 [0.092, 0.738] | 1868 [1821, 1945] | 1841 | 26.48 | +35.4 | skew |
| etlow_mux2_1 | reference | `etlow_mux2_1/S/!A0&A1` | fall | 200 | 77.91 [70.39, 87.04] | 0.378 [0.002, 0.805] | 1920 [1865, 2014] | 1868 | 52.86 | +67.9 | skew |
| etlow_mux2_1 | reference | `etlow_mux2_1/S/!A0&A1` | rise | 200 | 63.49 [56.72, 71.64] | 0.494 [0.142, 1.036] | 1604 [1541, 1691] | 1542 | 62.50 | +98.5 | skew |
| etlow_mux2_1 | reference | `etlow_mux2_1/S/A0&!A1` | fall | 200 | 120.5 [110.3, 132.9] | 0.166 [-0.110, 0.475] | 2726 [2656, 2825] | 2723 | 2.780 | +2.3 | - |
| etlow_mux2_1 | reference | `etlow_mux2_1/S/A0&!A1` | rise | 200 | 95.07 [86.14, 105.0] | -0.005 [-0.334, 0.293] | 2404 [2354, 2466] | 2393 | 10.75 | +11.3 | - |
| etlow_nand2_1 | reference | `etlow_nand2_1/A/B` | fall | 200 | 38.46 [35.11, 42.49] | 0.152 [-0.130, 0.424] | 804.0 [785.2, 829.7] | 797.9 | 6.156 | +16.0 | - |
| etlow_nand2_1 | reference | `etlow_nand2_1/A/B` | rise | 200 | 34.13 [30.83, 38.28] | 0.536 [0.060, 0.879] | 770.1 [749.8, 801.0] | 743.2 | 26.89 | +78.8 | skew, quantile |
| etlow_nand2_1 | reference | `etlow_nand2_1/B/A` | fall | 200 | 36.41 [32.52, 40.41] | 0.545 [0.259, 0.895] | 898.8 [879.6, 932.5] | 869.3 | 29.52 | +81.1 | skew, quantile |
| etlow_nand2_1 | reference | `etlow_nand2_1/B/A` | rise | 200 | 42.95 [39.40, 47.09] | 0.233 [-0.038, 0.491] | 867.1 [849.8, 887.1] | 867.4 | -0.3170 | -0.7 | - |
| etlow_nor3_1 | reference | `etlow_nor3_1/A/!B&!C` | fall | 1000 | 107.6 [103.0, 113.5] | 0.505 [0.358, 0.725] | 1433 [1387, 1532] | 1360 | 72.39 | +67.3 | skew, quantile |
| etlow_nor3_1 | reference | `etlow_nor3_1/A/!B&!C` | rise | 1000 | 16.46 [15.77, 17.18] | 0.095 [-0.047, 0.231] | 780.7 [776.1, 786.7] | 778.8 | 1.914 | +11.6 | - |
| etlow_nor3_1 | reference | `etlow_nor3_1/B/!A&!C` | fall | 1000 | 185.4 [175.8, 196.6] | 0.826 [0.632, 1.093] | 2203 [2099, 2362] | 1944 | 259.8 | +140.1 | skew, quantile |
| etlow_nor3_1 | reference | `etlow_nor3_1/B/!A&!C` | rise | 1000 | 29.71 [28.47, 30.97] | 0.042 [-0.093, 0.164] | 1339 [1333, 1347] | 1339 | 0.7193 | +2.4 | - |
| etlow_nor3_1 | reference | `etlow_nor3_1/C/!A&!B` | fall | 1000 | 238.6 [227.3, 257.0] | 0.717 [0.439, 1.419] | 2742 [2421, 3503] | 2311 | 430.9 | +180.6 | skew, quantile |
| etlow_nor3_1 | reference | `etlow_nor3_1/C/!A&!B` | rise | 1000 | 35.75 [34.24, 37.35] | 0.041 [-0.097, 0.186] | 1596 [1587, 1608] | 1592 | 3.153 | +8.8 | - |
| etlow_nor3_1 | reference | `etlow_nor3_1/A/!B&!C` | fall | 200 | 114.3 [103.4, 128.5] | 0.597 [0.310, 0.906] | 1461 [1393, 1530] | 1376 | 85.40 | +74.7 | skew, quantile |
| etlow_nor3_1 | reference | `etlow_nor3_1/A/!B&!C` | rise | 200 | 15.51 [14.29, 16.91] | 0.095 [-0.144, 0.310] | 771.6 [766.9, 777.7] | 776.3 | -4.694 | -30.3 | - |
| etlow_nor3_1 | reference | `etlow_nor3_1/B/!A&!C` | fall | 200 | 188.9 [166.9, 221.1] | 1.185 [0.796, 1.932] | 2273 [2048, 2590] | 1958 | 314.4 | +166.4 | skew, quantile |
| etlow_nor3_1 | reference | `etlow_nor3_1/B/!A&!C` | rise | 200 | 28.33 [25.92, 31.47] | 0.186 [-0.101, 0.444] | 1338 [1329, 1352] | 1335 | 3.826 | +13.5 | - |
| etlow_nor3_1 | reference | `etlow_nor3_1/C/!A&!B` | fall | 200 | 252.5 [221.9, 331.8] | 1.130 [-0.010, 2.495] | 3471 [2166, 4111] | 2364 | 1107 | +438.4 | - |
| etlow_nor3_1 | reference | `etlow_nor3_1/C/!A&!B` | rise | 200 | 34.76 [31.72, 38.92] | 0.208 [-0.112, 0.501] | 1600 [1585, 1623] | 1589 | 10.97 | +31.6 | - |

Flagged: 17 of 44.

## `nom`, mismatch

| Cell | Sampler | Arc | Edge | n | Sigma | Skewness | Cornish-Fisher | Gaussian | Gap | Gap (% sigma) | Flag |
|---|---|---|---|---|---|---|---|---|---|---|---|
| etlow_a21oi_1 | reference | `etlow_a21oi_1/A1/A2&!B1` | fall | 200 | 1.288 [1.176, 1.423] | 0.020 [-0.281, 0.294] | 93.91 [93.33, 94.61] | 93.88 | 0.03124 | +2.4 | - |
| etlow_a21oi_1 | reference | `etlow_a21oi_1/A1/A2&!B1` | rise | 200 | 0.2619 [0.2411, 0.2838] | -0.103 [-0.323, 0.129] | 44.87 [44.79, 44.96] | 45.01 | -0.1429 | -54.6 | quantile |
| etlow_a21oi_1 | reference | `etlow_a21oi_1/A2/A1&!B1` | fall | 200 | 1.148 [1.041, 1.264] | 0.097 [-0.166, 0.353] | 98.38 [97.90, 98.84] | 98.18 | 0.1980 | +17.3 | - |
| etlow_a21oi_1 | reference | `etlow_a21oi_1/A2/A1&!B1` | rise | 200 | 0.3038 [0.2779, 0.3343] | 0.052 [-0.187, 0.312] | 53.43 [53.32, 53.56] | 53.47 | -0.03764 | -12.4 | - |
| etlow_a21oi_1 | reference | `etlow_a21oi_1/B1/!A1&!A2` | fall | 200 | 1.173 [1.068, 1.339] | -0.069 [-0.468, 0.718] | 58.10 [56.41, 60.80] | 57.70 | 0.4015 | +34.2 | - |
| etlow_a21oi_1 | reference | `etlow_a21oi_1/B1/!A1&!A2` | rise | 200 | 0.2050 [0.1884, 0.2248] | -0.037 [-0.366, 0.206] | 25.92 [25.84, 26.01] | 25.99 | -0.07383 | -36.0 | - |
| etlow_a21oi_1 | reference | `etlow_a21oi_1/B1/!A1&A2` | fall | 200 | 1.189 [1.082, 1.359] | -0.064 [-0.466, 0.728] | 59.46 [57.73, 62.21] | 59.03 | 0.4301 | +36.2 | - |
| etlow_a21oi_1 | reference | `etlow_a21oi_1/B1/!A1&A2` | rise | 200 | 0.2289 [0.2114, 0.2496] | -0.026 [-0.292, 0.211] | 30.23 [30.15, 30.32] | 30.34 | -0.1053 | -46.0 | quantile |
| etlow_a21oi_1 | reference | `etlow_a21oi_1/B1/A1&!A2` | fall | 200 | 1.223 [1.109, 1.403] | -0.074 [-0.493, 0.741] | 61.08 [59.22, 64.01] | 60.57 | 0.5178 | +42.3 | - |
| etlow_a21oi_1 | reference | `etlow_a21oi_1/B1/A1&!A2` | rise | 200 | 0.2863 [0.2638, 0.3135] | 0.000 [-0.319, 0.232] | 41.47 [41.37, 41.61] | 41.56 | -0.08884 | -31.0 | - |
| etlow_buf_1 | reference | `etlow_buf_1/A` | fall | 200 | 0.6831 [0.6185, 0.7778] | -0.204 [-0.626, 0.444] | 63.66 [62.87, 65.01] | 63.51 | 0.1418 | +20.8 | - |
| etlow_buf_1 | reference | `etlow_buf_1/A` | rise | 200 | 1.048 [0.9625, 1.154] | 0.089 [-0.157, 0.331] | 68.25 [67.78, 68.84] | 68.35 | -0.09247 | -8.8 | - |
| etlow_inv_1 | reference | `etlow_inv_1/A` | fall | 200 | 0.7436 [0.6816, 0.8226] | 0.107 [-0.166, 0.355] | 36.48 [36.13, 36.87] | 36.47 | 0.01246 | +1.7 | - |
| etlow_inv_1 | reference | `etlow_inv_1/A` | rise | 200 | 0.2436 [0.2195, 0.2684] | -0.363 [-0.678, -0.012] | 26.07 [25.92, 26.34] | 26.18 | -0.1086 | -44.6 | skew |
| etlow_inv_4 | reference | `etlow_inv_4/A` | fall | 200 | 0.3044 [0.2789, 0.3366] | 0.063 [-0.212, 0.311] | 29.23 [29.09, 29.39] | 29.25 | -0.01403 | -4.6 | - |
| etlow_inv_4 | reference | `etlow_inv_4/A` | rise | 200 | 0.1044 [0.09382, 0.1153] | -0.398 [-0.721, -0.052] | 21.09 [21.03, 21.20] | 21.14 | -0.05155 | -49.4 | skew |
| etlow_mux2_1 | reference | `etlow_mux2_1/A0/!A1&!S` | fall | 200 | 0.9121 [0.8310, 1.005] | 0.355 [0.111, 0.654] | 90.70 [90.26, 91.32] | 90.44 | 0.2532 | +27.8 | skew |
| etlow_mux2_1 | reference | `etlow_mux2_1/A0/!A1&!S` | rise | 200 | 1.000 [0.9150, 1.105] | -0.197 [-0.471, 0.232] | 104.2 [103.5, 105.7] | 104.6 | -0.3844 | -38.4 | - |
| etlow_mux2_1 | reference | `etlow_mux2_1/A0/A1&!S` | fall | 200 | 0.9122 [0.8311, 1.005] | 0.355 [0.111, 0.654] | 90.71 [90.27, 91.33] | 90.45 | 0.2534 | +27.8 | skew |
| etlow_mux2_1 | reference | `etlow_mux2_1/A0/A1&!S` | rise | 200 | 1.000 [0.9155, 1.106] | -0.197 [-0.469, 0.233] | 104.3 [103.6, 105.8] | 104.7 | -0.3865 | -38.6 | - |
| etlow_mux2_1 | reference | `etlow_mux2_1/A1/!A0&S` | fall | 200 | 0.8541 [0.7795, 0.9477] | 0.439 [0.173, 0.758] | 94.63 [94.22, 95.29] | 94.28 | 0.3518 | +41.2 | skew |
| etlow_mux2_1 | reference | `etlow_mux2_1/A1/!A0&S` | rise | 200 | 0.9177 [0.8419, 1.007] | 0.204 [-0.045, 0.473] | 100.1 [99.66, 100.7] | 100.1 | -0.003103 | -0.3 | - |
| etlow_mux2_1 | reference | `etlow_mux2_1/A1/A0&S` | fall | 200 | 0.8544 [0.7800, 0.9482] | 0.439 [0.171, 0.757] | 94.63 [94.22, 95.30] | 94.28 | 0.3535 | +41.4 | skew |
| etlow_mux2_1 | reference | `etlow_mux2_1/A1/A0&S` | rise | 200 | 0.9184 [0.8427, 1.008] | 0.204 [-0.046, 0.473] | 100.1 [99.73, 100.7] | 100.1 | -0.002781 | -0.3 | - |
| etlow_mux2_1 | reference | `etlow_mux2_1/S/!A0&A1` | fall | 200 | 0.8007 [0.7256, 0.8838] | 0.352 [0.075, 0.698] | 75.92 [75.46, 76.65] | 75.66 | 0.2550 | +31.9 | skew |
| etlow_mux2_1 | reference | `etlow_mux2_1/S/!A0&A1` | rise | 200 | 0.7404 [0.6688, 0.8265] | 0.235 [-0.067, 0.719] | 80.59 [80.04, 81.64] | 80.19 | 0.3961 | +53.5 | - |
| etlow_mux2_1 | reference | `etlow_mux2_1/S/A0&!A1` | fall | 200 | 1.622 [1.496, 1.774] | 0.016 [-0.209, 0.293] | 130.7 [130.0, 131.8] | 131.2 | -0.5584 | -34.4 | - |
| etlow_mux2_1 | reference | `etlow_mux2_1/S/A0&!A1` | rise | 200 | 0.6670 [0.6102, 0.7439] | -0.124 [-0.537, 0.175] | 107.8 [107.5, 108.1] | 107.8 | -0.04404 | -6.6 | - |
| etlow_nand2_1 | reference | `etlow_nand2_1/A/B` | fall | 200 | 0.5234 [0.4787, 0.5791] | 0.027 [-0.254, 0.290] | 37.05 [36.80, 37.37] | 37.06 | -0.006685 | -1.3 | - |
| etlow_nand2_1 | reference | `etlow_nand2_1/A/B` | rise | 200 | 0.3298 [0.3004, 0.3707] | 0.262 [-0.333, 0.600] | 34.39 [34.22, 34.68] | 34.22 | 0.1693 | +51.3 | - |
| etlow_nand2_1 | reference | `etlow_nand2_1/B/A` | fall | 200 | 0.4814 [0.4329, 0.5312] | 0.331 [0.023, 0.630] | 44.01 [43.79, 44.37] | 43.75 | 0.2663 | +55.3 | skew, quantile |
| etlow_nand2_1 | reference | `etlow_nand2_1/B/A` | rise | 200 | 0.4858 [0.4459, 0.5326] | 0.034 [-0.246, 0.274] | 47.02 [46.84, 47.22] | 47.14 | -0.1182 | -24.3 | - |
| etlow_nor3_1 | reference | `etlow_nor3_1/A/!B&!C` | fall | 200 | 1.415 [1.299, 1.568] | 0.144 [-0.127, 0.400] | 75.95 [75.29, 76.70] | 75.84 | 0.1107 | +7.8 | - |
| etlow_nor3_1 | reference | `etlow_nor3_1/A/!B&!C` | rise | 200 | 0.1573 [0.1448, 0.1721] | -0.047 [-0.360, 0.193] | 25.62 [25.57, 25.70] | 25.69 | -0.06538 | -41.5 | - |
| etlow_nor3_1 | reference | `etlow_nor3_1/B/!A&!C` | fall | 200 | 3.476 [3.119, 3.870] | 0.552 [0.228, 0.943] | 171.4 [169.3, 175.3] | 168.7 | 2.691 | +77.4 | skew, quantile |
| etlow_nor3_1 | reference | `etlow_nor3_1/B/!A&!C` | rise | 200 | 0.1735 [0.1597, 0.1894] | 0.059 [-0.168, 0.297] | 46.10 [46.05, 46.16] | 46.14 | -0.03814 | -22.0 | - |
| etlow_nor3_1 | reference | `etlow_nor3_1/C/!A&!B` | fall | 200 | 5.491 [4.993, 6.324] | -0.018 [-0.447, 0.839] | 233.4 [224.6, 246.9] | 230.5 | 2.936 | +53.5 | - |
| etlow_nor3_1 | reference | `etlow_nor3_1/C/!A&!B` | rise | 200 | 0.2077 [0.1897, 0.2302] | 0.091 [-0.190, 0.400] | 56.93 [56.83, 57.07] | 56.91 | 0.01972 | +9.5 | - |

Flagged: 11 of 38.

## Flagged arcs

- `etlow_a21oi_1/A1/A2&!B1` rise of `etlow_a21oi_1_mid_mismatch_reference_n200_s1000` (quantile): the Gaussian quantile 129.0 ps lies 0.6801 ps (50.4 % of sigma) above the Cornish-Fisher quantile 128.3 ps and 0.1841 ps above its interval.
- `etlow_a21oi_1/B1/!A1&A2` rise of `etlow_a21oi_1_mid_mismatch_reference_n200_s1000` (quantile): the Gaussian quantile 89.63 ps lies 0.5272 ps (46.7 % of sigma) above the Cornish-Fisher quantile 89.10 ps and 0.03933 ps above its interval.
- `etlow_a21oi_1/A1/A2&!B1` rise of `etlow_a21oi_1_near_mismatch_reference_n200_s1000` (quantile): the Gaussian quantile 1215 ps lies 16.32 ps (40.5 % of sigma) above the Cornish-Fisher quantile 1198 ps and 2.766 ps above its interval.
- `etlow_a21oi_1/A2/A1&!B1` fall of `etlow_a21oi_1_near_mismatch_reference_n200_s1000` (skew, quantile): the Gaussian quantile 1435 ps lies 41.97 ps (55.8 % of sigma) below the Cornish-Fisher quantile 1476 ps and 7.550 ps below its interval.
- `etlow_a21oi_1/A1/A2&!B1` rise of `etlow_a21oi_1_nom_mismatch_reference_n200_s1000` (quantile): the Gaussian quantile 45.01 ps lies 0.1429 ps (54.6 % of sigma) above the Cornish-Fisher quantile 44.87 ps and 0.05300 ps above its interval.
- `etlow_a21oi_1/B1/!A1&A2` rise of `etlow_a21oi_1_nom_mismatch_reference_n200_s1000` (quantile): the Gaussian quantile 30.34 ps lies 0.1053 ps (46.0 % of sigma) above the Cornish-Fisher quantile 30.23 ps and 0.01292 ps above its interval.
- `etlow_buf_1/A` rise of `etlow_buf_1_near_mismatch_reference_n200_s1000` (skew): the Gaussian quantile 1298 ps lies 31.49 ps (37.9 % of sigma) below the Cornish-Fisher quantile 1330 ps but inside its interval.
- `etlow_inv_1/A` fall of `etlow_inv_1_near_mismatch_reference_n200_s1000` (skew): the Gaussian quantile 787.0 ps lies 14.59 ps (28.0 % of sigma) below the Cornish-Fisher quantile 801.6 ps but inside its interval.
- `etlow_inv_1/A` rise of `etlow_inv_1_nom_mismatch_reference_n200_s1000` (skew): the Gaussian quantile 26.18 ps lies 0.1086 ps (44.6 % of sigma) above the Cornish-Fisher quantile 26.07 ps but inside its interval.
- `etlow_inv_4/A` rise of `etlow_inv_4_mid_mismatch_reference_n200_s1000` (skew): the Gaussian quantile 61.84 ps lies 0.2336 ps (48.4 % of sigma) above the Cornish-Fisher quantile 61.61 ps but inside its interval.
- `etlow_inv_4/A` rise of `etlow_inv_4_nom_mismatch_reference_n200_s1000` (skew): the Gaussian quantile 21.14 ps lies 0.05155 ps (49.4 % of sigma) above the Cornish-Fisher quantile 21.09 ps but inside its interval.
- `etlow_mux2_1/A0/!A1&!S` fall of `etlow_mux2_1_mid_mismatch_reference_n200_s1000` (skew): the Gaussian quantile 243.5 ps lies 1.407 ps (35.8 % of sigma) below the Cornish-Fisher quantile 244.9 ps but inside its interval.
- `etlow_mux2_1/A0/A1&!S` fall of `etlow_mux2_1_mid_mismatch_reference_n200_s1000` (skew): the Gaussian quantile 243.5 ps lies 1.408 ps (35.8 % of sigma) below the Cornish-Fisher quantile 245.0 ps but inside its interval.
- `etlow_mux2_1/A1/!A0&S` fall of `etlow_mux2_1_mid_mismatch_reference_n200_s1000` (skew, quantile): the Gaussian quantile 253.9 ps lies 1.818 ps (48.9 % of sigma) below the Cornish-Fisher quantile 255.7 ps and 0.2191 ps below its interval.
- `etlow_mux2_1/A1/A0&S` fall of `etlow_mux2_1_mid_mismatch_reference_n200_s1000` (skew, quantile): the Gaussian quantile 253.9 ps lies 1.822 ps (49.0 % of sigma) below the Cornish-Fisher quantile 255.7 ps and 0.2153 ps below its interval.
- `etlow_mux2_1/S/!A0&A1` fall of `etlow_mux2_1_mid_mismatch_reference_n200_s1000` (skew): the Gaussian quantile 202.8 ps lies 1.604 ps (44.1 % of sigma) below the Cornish-Fisher quantile 204.4 ps but inside its interval.
- `etlow_mux2_1/A1/!A0&S` fall of `etlow_mux2_1_near_mismatch_reference_n200_s1000` (skew, quantile): the Gaussian quantile 2294 ps lies 57.00 ps (69.5 % of sigma) below the Cornish-Fisher quantile 2351 ps and 18.84 ps below its interval.
- `etlow_mux2_1/A1/!A0&S` rise of `etlow_mux2_1_near_mismatch_reference_n200_s1000` (skew): the Gaussian quantile 1841 ps lies 26.46 ps (35.4 % of sigma) below the Cornish-Fisher quantile 1867 ps but inside its interval.
- `etlow_mux2_1/A1/A0&S` fall of `etlow_mux2_1_near_mismatch_reference_n200_s1000` (skew, quantile): the Gaussian quantile 2295 ps lies 57.08 ps (69.5 % of sigma) below the Cornish-Fisher quantile 2352 ps and 18.85 ps below its interval.
- `etlow_mux2_1/A1/A0&S` rise of `etlow_mux2_1_near_mismatch_reference_n200_s1000` (skew): the Gaussian quantile 1841 ps lies 26.48 ps (35.4 % of sigma) below the Cornish-Fisher quantile 1868 ps but inside its interval.
- `etlow_mux2_1/S/!A0&A1` fall of `etlow_mux2_1_near_mismatch_reference_n200_s1000` (skew): the Gaussian quantile 1868 ps lies 52.86 ps (67.9 % of sigma) below the Cornish-Fisher quantile 1920 ps but inside its interval.
- `etlow_mux2_1/S/!A0&A1` rise of `etlow_mux2_1_near_mismatch_reference_n200_s1000` (skew): the Gaussian quantile 1542 ps lies 62.50 ps (98.5 % of sigma) below the Cornish-Fisher quantile 1604 ps but inside its interval.
- `etlow_mux2_1/A0/!A1&!S` fall of `etlow_mux2_1_nom_mismatch_reference_n200_s1000` (skew): the Gaussian quantile 90.44 ps lies 0.2532 ps (27.8 % of sigma) below the Cornish-Fisher quantile 90.70 ps but inside its interval.
- `etlow_mux2_1/A0/A1&!S` fall of `etlow_mux2_1_nom_mismatch_reference_n200_s1000` (skew): the Gaussian quantile 90.45 ps lies 0.2534 ps (27.8 % of sigma) below the Cornish-Fisher quantile 90.71 ps but inside its interval.
- `etlow_mux2_1/A1/!A0&S` fall of `etlow_mux2_1_nom_mismatch_reference_n200_s1000` (skew): the Gaussian quantile 94.28 ps lies 0.3518 ps (41.2 % of sigma) below the Cornish-Fisher quantile 94.63 ps but inside its interval.
- `etlow_mux2_1/A1/A0&S` fall of `etlow_mux2_1_nom_mismatch_reference_n200_s1000` (skew): the Gaussian quantile 94.28 ps lies 0.3535 ps (41.4 % of sigma) below the Cornish-Fisher quantile 94.63 ps but inside its interval.
- `etlow_mux2_1/S/!A0&A1` fall of `etlow_mux2_1_nom_mismatch_reference_n200_s1000` (skew): the Gaussian quantile 75.66 ps lies 0.2550 ps (31.9 % of sigma) below the Cornish-Fisher quantile 75.92 ps but inside its interval.
- `etlow_nand2_1/A/B` rise of `etlow_nand2_1_mid_mismatch_reference_n200_s1000` (quantile): the Gaussian quantile 91.12 ps lies 1.065 ps (63.6 % of sigma) below the Cornish-Fisher quantile 92.19 ps and 0.1464 ps below its interval.
- `etlow_nand2_1/B/A` fall of `etlow_nand2_1_mid_mismatch_reference_n200_s1000` (skew, quantile): the Gaussian quantile 110.4 ps lies 1.149 ps (56.8 % of sigma) below the Cornish-Fisher quantile 111.5 ps and 0.2204 ps below its interval.
- `etlow_nand2_1/A/B` rise of `etlow_nand2_1_near_mismatch_reference_n200_s1000` (skew, quantile): the Gaussian quantile 743.2 ps lies 26.89 ps (78.8 % of sigma) below the Cornish-Fisher quantile 770.1 ps and 6.589 ps below its interval.
- `etlow_nand2_1/B/A` fall of `etlow_nand2_1_near_mismatch_reference_n200_s1000` (skew, quantile): the Gaussian quantile 869.3 ps lies 29.52 ps (81.1 % of sigma) below the Cornish-Fisher quantile 898.8 ps and 10.24 ps below its interval.
- `etlow_nand2_1/B/A` fall of `etlow_nand2_1_nom_mismatch_reference_n200_s1000` (skew, quantile): the Gaussian quantile 43.75 ps lies 0.2663 ps (55.3 % of sigma) below the Cornish-Fisher quantile 44.01 ps and 0.04961 ps below its interval.
- `etlow_nor3_1/B/!A&!C` fall of `etlow_nor3_1_mid_mismatch_reference_n200_s1000` (skew, quantile): the Gaussian quantile 320.4 ps lies 11.96 ps (95.9 % of sigma) below the Cornish-Fisher quantile 332.4 ps and 3.087 ps below its interval.
- `etlow_nor3_1/A/!B&!C` fall of `etlow_nor3_1_near_mismatch_reference_n1000_s1000` (skew, quantile): the Gaussian quantile 1360 ps lies 72.39 ps (67.3 % of sigma) below the Cornish-Fisher quantile 1433 ps and 26.65 ps below its interval.
- `etlow_nor3_1/B/!A&!C` fall of `etlow_nor3_1_near_mismatch_reference_n1000_s1000` (skew, quantile): the Gaussian quantile 1944 ps lies 259.8 ps (140.1 % of sigma) below the Cornish-Fisher quantile 2203 ps and 154.9 ps below its interval.
- `etlow_nor3_1/C/!A&!B` fall of `etlow_nor3_1_near_mismatch_reference_n1000_s1000` (skew, quantile): the Gaussian quantile 2311 ps lies 430.9 ps (180.6 % of sigma) below the Cornish-Fisher quantile 2742 ps and 109.7 ps below its interval.
- `etlow_nor3_1/A/!B&!C` fall of `etlow_nor3_1_near_mismatch_reference_n200_s1000` (skew, quantile): the Gaussian quantile 1376 ps lies 85.40 ps (74.7 % of sigma) below the Cornish-Fisher quantile 1461 ps and 17.27 ps below its interval.
- `etlow_nor3_1/B/!A&!C` fall of `etlow_nor3_1_near_mismatch_reference_n200_s1000` (skew, quantile): the Gaussian quantile 1958 ps lies 314.4 ps (166.4 % of sigma) below the Cornish-Fisher quantile 2273 ps and 89.77 ps below its interval.
- `etlow_nor3_1/B/!A&!C` fall of `etlow_nor3_1_nom_mismatch_reference_n200_s1000` (skew, quantile): the Gaussian quantile 168.7 ps lies 2.691 ps (77.4 % of sigma) below the Cornish-Fisher quantile 171.4 ps and 0.6041 ps below its interval.

## Second looks

Where a run holds 1000 samples or more, its sampled 0.99865 quantile and its 95 % order-statistic interval are set beside the Gaussian and Cornish-Fisher quantiles of the reference of the same cell, supply and variation. Without a reference the run's own figures are given. Below 2731 samples the interval is open above, because the quantile may lie beyond the largest sample.

| Arc | Edge | Run | n | Sampled quantile | Gaussian | Cornish-Fisher | From |
|---|---|---|---|---|---|---|---|
| `etlow_nor3_1/A/!B&!C` | fall | `etlow_nor3_1_near_mismatch_reference_n1000_s1000` | 1000 | 1405 [1374, above the largest sample] | 1376 | 1461 [1393, 1530] | `etlow_nor3_1_near_mismatch_reference_n200_s1000` |
| `etlow_nor3_1/A/!B&!C` | rise | `etlow_nor3_1_near_mismatch_reference_n1000_s1000` | 1000 | 779.9 [775.9, above the largest sample] | 776.3 | 771.6 [766.9, 777.7] | `etlow_nor3_1_near_mismatch_reference_n200_s1000` |
| `etlow_nor3_1/B/!A&!C` | fall | `etlow_nor3_1_near_mismatch_reference_n1000_s1000` | 1000 | 2194 [2029, above the largest sample] | 1958 | 2273 [2048, 2590] | `etlow_nor3_1_near_mismatch_reference_n200_s1000` |
| `etlow_nor3_1/B/!A&!C` | rise | `etlow_nor3_1_near_mismatch_reference_n1000_s1000` | 1000 | 1334 [1328, above the largest sample] | 1335 | 1338 [1329, 1352] | `etlow_nor3_1_near_mismatch_reference_n200_s1000` |
| `etlow_nor3_1/C/!A&!B` | fall | `etlow_nor3_1_near_mismatch_reference_n1000_s1000` | 1000 | 2501 [2387, above the largest sample] | 2364 | 3471 [2166, 4111] | `etlow_nor3_1_near_mismatch_reference_n200_s1000` |
| `etlow_nor3_1/C/!A&!B` | rise | `etlow_nor3_1_near_mismatch_reference_n1000_s1000` | 1000 | 1592 [1581, above the largest sample] | 1589 | 1600 [1585, 1623] | `etlow_nor3_1_near_mismatch_reference_n200_s1000` |
