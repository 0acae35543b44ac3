<!-- etlow boot --input build/mc --runs *_mismatch_reference_n*_s1000 --report reports/boot.md wrote this report (commit 534dc0a) -->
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
| etlow_a21oi_1 | reference | `etlow_a21oi_1/A1/A2&!B1` | fall | 200 | 4.498 [4.098, 4.960] | 0.079 [-0.228, 0.339] | 188.9 [187.1, 191.3] | 188.5 | 0.4341 | +9.7 | - |
| etlow_a21oi_1 | reference | `etlow_a21oi_1/A1/A2&!B1` | rise | 200 | 1.033 [0.9524, 1.120] | -0.044 [-0.298, 0.187] | 114.6 [114.3, 115.0] | 115.1 | -0.5213 | -50.5 | quantile |
| etlow_a21oi_1 | reference | `etlow_a21oi_1/A2/A1&!B1` | fall | 200 | 4.363 [3.959, 4.792] | 0.117 [-0.149, 0.369] | 204.8 [203.1, 206.7] | 204.1 | 0.6335 | +14.5 | - |
| etlow_a21oi_1 | reference | `etlow_a21oi_1/A2/A1&!B1` | rise | 200 | 1.340 [1.228, 1.472] | 0.064 [-0.189, 0.320] | 134.7 [134.2, 135.3] | 134.9 | -0.2310 | -17.2 | - |
| etlow_a21oi_1 | reference | `etlow_a21oi_1/B1/!A1&!A2` | fall | 200 | 4.185 [3.802, 4.844] | 0.084 [-0.376, 0.974] | 122.7 [115.3, 133.0] | 119.6 | 3.100 | +74.1 | - |
| etlow_a21oi_1 | reference | `etlow_a21oi_1/B1/!A1&!A2` | rise | 200 | 0.6539 [0.6013, 0.7151] | -0.021 [-0.327, 0.217] | 65.15 [64.92, 65.46] | 65.40 | -0.2425 | -37.1 | - |
| etlow_a21oi_1 | reference | `etlow_a21oi_1/B1/!A1&A2` | fall | 200 | 4.254 [3.864, 4.923] | 0.089 [-0.375, 0.983] | 124.4 [116.8, 134.9] | 121.2 | 3.228 | +75.9 | - |
| etlow_a21oi_1 | reference | `etlow_a21oi_1/B1/!A1&A2` | rise | 200 | 0.8354 [0.7729, 0.9095] | -0.005 [-0.256, 0.235] | 76.52 [76.23, 76.91] | 76.93 | -0.4125 | -49.4 | quantile |
| etlow_a21oi_1 | reference | `etlow_a21oi_1/B1/A1&!A2` | fall | 200 | 4.304 [3.907, 4.990] | 0.088 [-0.381, 0.999] | 125.7 [117.9, 136.5] | 122.3 | 3.403 | +79.1 | - |
| etlow_a21oi_1 | reference | `etlow_a21oi_1/B1/A1&!A2` | rise | 200 | 1.151 [1.062, 1.262] | 0.036 [-0.254, 0.276] | 98.32 [97.87, 98.93] | 98.65 | -0.3295 | -28.6 | - |
| etlow_buf_1 | reference | `etlow_buf_1/A` | fall | 200 | 2.784 [2.515, 3.176] | -0.118 [-0.543, 0.567] | 147.2 [143.7, 152.9] | 146.1 | 1.065 | +38.2 | - |
| etlow_buf_1 | reference | `etlow_buf_1/A` | rise | 200 | 3.814 [3.496, 4.203] | 0.153 [-0.077, 0.410] | 152.0 [150.2, 154.2] | 152.0 | -0.03815 | -1.0 | - |
| etlow_inv_1 | reference | `etlow_inv_1/A` | fall | 200 | 2.096 [1.921, 2.323] | 0.208 [-0.062, 0.463] | 75.82 [74.80, 76.94] | 75.48 | 0.3353 | +16.0 | - |
| etlow_inv_1 | reference | `etlow_inv_1/A` | rise | 200 | 0.7371 [0.6654, 0.8114] | -0.308 [-0.623, 0.054] | 61.97 [61.53, 62.79] | 62.25 | -0.2759 | -37.4 | - |
| etlow_inv_4 | reference | `etlow_inv_4/A` | fall | 200 | 0.8089 [0.7414, 0.8953] | 0.126 [-0.148, 0.377] | 61.25 [60.86, 61.67] | 61.22 | 0.02988 | +3.7 | - |
| etlow_inv_4 | reference | `etlow_inv_4/A` | rise | 200 | 0.2774 [0.2503, 0.3056] | -0.353 [-0.670, -0.016] | 52.74 [52.58, 53.03] | 52.86 | -0.1259 | -45.4 | skew |
| etlow_mux2_1 | reference | `etlow_mux2_1/A0/!A1&!S` | fall | 200 | 3.787 [3.437, 4.169] | 0.376 [0.103, 0.689] | 230.0 [228.0, 232.6] | 228.6 | 1.398 | +36.9 | skew |
| etlow_mux2_1 | reference | `etlow_mux2_1/A0/!A1&!S` | rise | 200 | 3.827 [3.514, 4.203] | -0.157 [-0.432, 0.091] | 243.2 [241.9, 245.5] | 245.0 | -1.880 | -49.1 | - |
| etlow_mux2_1 | reference | `etlow_mux2_1/A0/A1&!S` | fall | 200 | 3.789 [3.438, 4.171] | 0.376 [0.103, 0.689] | 230.0 [228.1, 232.6] | 228.6 | 1.399 | +36.9 | skew |
| etlow_mux2_1 | reference | `etlow_mux2_1/A0/A1&!S` | rise | 200 | 3.827 [3.514, 4.203] | -0.157 [-0.432, 0.091] | 243.3 [242.1, 245.7] | 245.2 | -1.883 | -49.2 | - |
| etlow_mux2_1 | reference | `etlow_mux2_1/A1/!A0&S` | fall | 200 | 3.621 [3.288, 4.019] | 0.471 [0.206, 0.772] | 241.7 [240.2, 244.3] | 240.0 | 1.736 | +48.0 | skew, quantile |
| etlow_mux2_1 | reference | `etlow_mux2_1/A1/!A0&S` | rise | 200 | 3.545 [3.236, 3.899] | 0.242 [-0.023, 0.575] | 234.1 [232.1, 237.7] | 233.6 | 0.4427 | +12.5 | - |
| etlow_mux2_1 | reference | `etlow_mux2_1/A1/A0&S` | fall | 200 | 3.624 [3.291, 4.022] | 0.471 [0.206, 0.772] | 241.8 [240.2, 244.3] | 240.0 | 1.740 | +48.0 | skew, quantile |
| etlow_mux2_1 | reference | `etlow_mux2_1/A1/A0&S` | rise | 200 | 3.547 [3.238, 3.901] | 0.242 [-0.023, 0.575] | 234.2 [232.2, 237.8] | 233.8 | 0.4452 | +12.6 | - |
| etlow_mux2_1 | reference | `etlow_mux2_1/S/!A0&A1` | fall | 200 | 3.506 [3.174, 3.877] | 0.401 [0.112, 0.758] | 190.8 [188.8, 194.1] | 189.3 | 1.509 | +43.0 | skew |
| etlow_mux2_1 | reference | `etlow_mux2_1/S/!A0&A1` | rise | 200 | 2.987 [2.687, 3.331] | 0.315 [0.000, 0.786] | 189.8 [187.3, 193.5] | 188.0 | 1.875 | +62.8 | skew |
| etlow_mux2_1 | reference | `etlow_mux2_1/S/A0&!A1` | fall | 200 | 6.223 [5.739, 6.812] | 0.046 [-0.191, 0.340] | 302.2 [299.2, 307.1] | 303.8 | -1.639 | -26.3 | - |
| etlow_mux2_1 | reference | `etlow_mux2_1/S/A0&!A1` | rise | 200 | 3.332 [3.034, 3.723] | -0.050 [-0.438, 0.266] | 269.0 [267.5, 270.9] | 268.6 | 0.4142 | +12.4 | - |
| etlow_nand2_1 | reference | `etlow_nand2_1/A/B` | fall | 200 | 1.539 [1.408, 1.703] | 0.040 [-0.244, 0.316] | 81.60 [80.86, 82.62] | 81.56 | 0.03639 | +2.4 | - |
| etlow_nand2_1 | reference | `etlow_nand2_1/A/B` | rise | 200 | 1.212 [1.097, 1.362] | 0.339 [-0.262, 0.688] | 77.75 [77.07, 78.86] | 76.94 | 0.8053 | +66.5 | quantile |
| etlow_nand2_1 | reference | `etlow_nand2_1/B/A` | fall | 200 | 1.502 [1.358, 1.656] | 0.174 [-0.094, 0.447] | 98.58 [97.88, 99.30] | 98.10 | 0.4767 | +31.7 | - |
| etlow_nand2_1 | reference | `etlow_nand2_1/B/A` | rise | 200 | 1.876 [1.721, 2.055] | 0.087 [-0.175, 0.332] | 104.5 [103.8, 105.3] | 104.8 | -0.3577 | -19.1 | - |
| etlow_nor3_1 | reference | `etlow_nor3_1/A/!B&!C` | fall | 200 | 5.589 [5.122, 6.202] | 0.260 [-0.012, 0.517] | 154.8 [152.0, 157.9] | 153.5 | 1.321 | +23.6 | - |
| etlow_nor3_1 | reference | `etlow_nor3_1/A/!B&!C` | rise | 200 | 0.5708 [0.5263, 0.6213] | -0.037 [-0.309, 0.196] | 69.04 [68.87, 69.32] | 69.32 | -0.2751 | -48.2 | - |
| etlow_nor3_1 | reference | `etlow_nor3_1/B/!A&!C` | fall | 200 | 12.05 [10.80, 13.53] | 0.691 [0.372, 1.167] | 316.5 [307.9, 332.0] | 304.8 | 11.67 | +96.9 | skew, quantile |
| etlow_nor3_1 | reference | `etlow_nor3_1/B/!A&!C` | rise | 200 | 0.7868 [0.7205, 0.8614] | 0.104 [-0.145, 0.341] | 127.1 [126.8, 127.3] | 127.2 | -0.09417 | -12.0 | - |
| etlow_nor3_1 | reference | `etlow_nor3_1/C/!A&!B` | fall | 200 | 18.12 [16.46, 21.23] | 0.180 [-0.342, 1.161] | 418.6 [380.8, 468.1] | 398.7 | 19.97 | +110.2 | - |
| etlow_nor3_1 | reference | `etlow_nor3_1/C/!A&!B` | rise | 200 | 0.9251 [0.8442, 1.027] | 0.143 [-0.156, 0.431] | 152.2 [151.8, 152.7] | 152.0 | 0.1589 | +17.2 | - |

Flagged: 11 of 38.

## `near`, mismatch

| Cell | Sampler | Arc | Edge | n | Sigma | Skewness | Cornish-Fisher | Gaussian | Gap | Gap (% sigma) | Flag |
|---|---|---|---|---|---|---|---|---|---|---|---|
| etlow_a21oi_1 | reference | `etlow_a21oi_1/A1/A2&!B1` | fall | 200 | 67.91 [61.80, 74.94] | 0.309 [0.049, 0.580] | 1196 [1169, 1236] | 1172 | 24.60 | +36.2 | skew |
| etlow_a21oi_1 | reference | `etlow_a21oi_1/A1/A2&!B1` | rise | 200 | 35.58 [32.79, 38.62] | 0.018 [-0.199, 0.249] | 1063 [1052, 1076] | 1077 | -13.95 | -39.2 | quantile |
| etlow_a21oi_1 | reference | `etlow_a21oi_1/A2/A1&!B1` | fall | 200 | 69.33 [62.71, 76.36] | 0.378 [0.123, 0.636] | 1291 [1261, 1324] | 1258 | 32.69 | +47.1 | skew, quantile |
| etlow_a21oi_1 | reference | `etlow_a21oi_1/A2/A1&!B1` | rise | 200 | 43.87 [40.10, 48.02] | 0.230 [-0.023, 0.498] | 1234 [1216, 1253] | 1229 | 4.915 | +11.2 | - |
| etlow_a21oi_1 | reference | `etlow_a21oi_1/B1/!A1&!A2` | fall | 200 | 76.19 [67.61, 96.58] | 0.926 [-0.049, 2.225] | 1161 [830.7, 1365] | 891.6 | 269.6 | +353.9 | - |
| etlow_a21oi_1 | reference | `etlow_a21oi_1/B1/!A1&!A2` | rise | 200 | 14.64 [13.46, 15.89] | 0.098 [-0.161, 0.326] | 561.2 [556.3, 567.7] | 565.5 | -4.300 | -29.4 | - |
| etlow_a21oi_1 | reference | `etlow_a21oi_1/B1/!A1&A2` | fall | 200 | 76.87 [68.18, 97.49] | 0.931 [-0.049, 2.231] | 1171 [835.6, 1376] | 897.2 | 273.9 | +356.3 | - |
| etlow_a21oi_1 | reference | `etlow_a21oi_1/B1/!A1&A2` | rise | 200 | 21.92 [20.30, 23.80] | 0.047 [-0.216, 0.284] | 719.4 [712.0, 730.8] | 729.2 | -9.798 | -44.7 | - |
| etlow_a21oi_1 | reference | `etlow_a21oi_1/B1/A1&!A2` | fall | 200 | 77.25 [68.51, 97.99] | 0.931 [-0.049, 2.237] | 1177 [838.8, 1383] | 900.9 | 276.0 | +357.2 | - |
| etlow_a21oi_1 | reference | `etlow_a21oi_1/B1/A1&!A2` | rise | 200 | 29.49 [27.14, 32.40] | 0.156 [-0.091, 0.403] | 887.5 [877.7, 900.2] | 889.5 | -2.007 | -6.8 | - |
| etlow_buf_1 | reference | `etlow_buf_1/A` | fall | 200 | 59.28 [53.75, 67.41] | 0.019 [-0.384, 0.578] | 1207 [1144, 1304] | 1178 | 28.23 | +47.6 | - |
| etlow_buf_1 | reference | `etlow_buf_1/A` | rise | 200 | 66.07 [60.16, 73.87] | 0.454 [0.212, 0.747] | 1091 [1056, 1137] | 1062 | 28.93 | +43.8 | skew |
| etlow_inv_1 | reference | `etlow_inv_1/A` | fall | 200 | 30.87 [27.99, 34.61] | 0.586 [0.307, 0.894] | 537.3 [519.4, 555.4] | 515.8 | 21.46 | +69.5 | skew, quantile |
| etlow_inv_1 | reference | `etlow_inv_1/A` | rise | 200 | 16.31 [14.79, 18.02] | -0.103 [-0.402, 0.333] | 485.8 [473.5, 507.6] | 486.0 | -0.1241 | -0.8 | - |
| etlow_inv_4 | reference | `etlow_inv_4/A` | fall | 200 | 11.21 [10.26, 12.44] | 0.300 [0.028, 0.556] | 405.9 [400.3, 412.0] | 402.7 | 3.254 | +29.0 | skew |
| etlow_inv_4 | reference | `etlow_inv_4/A` | rise | 200 | 5.722 [5.166, 6.299] | -0.261 [-0.563, 0.116] | 388.3 [384.6, 395.0] | 390.0 | -1.632 | -28.5 | - |
| etlow_mux2_1 | reference | `etlow_mux2_1/A0/!A1&!S` | fall | 200 | 87.92 [79.64, 97.54] | 0.302 [-0.036, 0.635] | 2186 [2136, 2256] | 2146 | 40.39 | +45.9 | - |
| etlow_mux2_1 | reference | `etlow_mux2_1/A0/!A1&!S` | rise | 200 | 71.05 [65.14, 78.26] | 0.071 [-0.196, 0.331] | 1724 [1699, 1764] | 1734 | -10.30 | -14.5 | - |
| etlow_mux2_1 | reference | `etlow_mux2_1/A0/A1&!S` | fall | 200 | 88.00 [79.71, 97.62] | 0.302 [-0.034, 0.637] | 2187 [2137, 2256] | 2147 | 40.47 | +46.0 | - |
| etlow_mux2_1 | reference | `etlow_mux2_1/A0/A1&!S` | rise | 200 | 71.06 [65.13, 78.27] | 0.071 [-0.196, 0.331] | 1725 [1701, 1765] | 1736 | -10.30 | -14.5 | - |
| etlow_mux2_1 | reference | `etlow_mux2_1/A1/!A0&S` | fall | 200 | 80.71 [72.74, 90.50] | 0.531 [0.277, 0.835] | 2238 [2201, 2282] | 2181 | 57.38 | +71.1 | skew, quantile |
| etlow_mux2_1 | reference | `etlow_mux2_1/A1/!A0&S` | rise | 200 | 66.92 [60.81, 74.75] | 0.411 [0.128, 0.815] | 1646 [1600, 1720] | 1614 | 32.19 | +48.1 | skew |
| etlow_mux2_1 | reference | `etlow_mux2_1/A1/A0&S` | fall | 200 | 80.80 [72.82, 90.60] | 0.531 [0.277, 0.835] | 2239 [2202, 2283] | 2182 | 57.46 | +71.1 | skew, quantile |
| etlow_mux2_1 | reference | `etlow_mux2_1/A1/A0&S` | rise | 200 | 66.95 [60.83, 74.78] | 0.411 [0.128, 0.817] | 1647 [1600, 1720] | 1615 | 32.21 | +48.1 | skew |
| etlow_mux2_1 | reference | `etlow_mux2_1/S/!A0&A1` | fall | 200 | 77.45 [69.87, 86.53] | 0.390 [0.022, 0.802] | 1838 [1785, 1926] | 1786 | 52.01 | +67.2 | skew |
| etlow_mux2_1 | reference | `etlow_mux2_1/S/!A0&A1` | rise | 200 | 56.66 [50.76, 63.98] | 0.526 [0.161, 1.031] | 1398 [1338, 1469] | 1341 | 56.21 | +99.2 | skew |
| etlow_mux2_1 | reference | `etlow_mux2_1/S/A0&!A1` | fall | 200 | 109.7 [100.2, 121.1] | 0.198 [-0.076, 0.506] | 2468 [2406, 2558] | 2457 | 10.35 | +9.4 | - |
| etlow_mux2_1 | reference | `etlow_mux2_1/S/A0&!A1` | rise | 200 | 90.23 [81.73, 99.82] | 0.026 [-0.311, 0.323] | 2247 [2199, 2305] | 2233 | 14.45 | +16.0 | - |
| etlow_nand2_1 | reference | `etlow_nand2_1/A/B` | fall | 200 | 22.79 [20.74, 25.18] | 0.206 [-0.068, 0.496] | 570.2 [559.5, 586.8] | 564.3 | 5.932 | +26.0 | - |
| etlow_nand2_1 | reference | `etlow_nand2_1/A/B` | rise | 200 | 27.94 [25.19, 31.45] | 0.595 [0.151, 0.940] | 637.0 [619.3, 661.8] | 613.2 | 23.79 | +85.1 | skew, quantile |
| etlow_nand2_1 | reference | `etlow_nand2_1/B/A` | fall | 200 | 24.29 [21.89, 26.87] | 0.392 [0.124, 0.683] | 661.1 [649.0, 675.0] | 647.1 | 14.00 | +57.6 | skew, quantile |
| etlow_nand2_1 | reference | `etlow_nand2_1/B/A` | rise | 200 | 38.94 [35.68, 42.67] | 0.249 [-0.023, 0.507] | 779.1 [763.3, 797.5] | 778.6 | 0.4681 | +1.2 | - |
| etlow_nor3_1 | reference | `etlow_nor3_1/A/!B&!C` | fall | 1000 | 96.38 [92.05, 101.8] | 0.609 [0.457, 0.843] | 1187 [1143, 1287] | 1111 | 76.11 | +79.0 | skew, quantile |
| etlow_nor3_1 | reference | `etlow_nor3_1/A/!B&!C` | rise | 1000 | 15.60 [14.94, 16.28] | 0.083 [-0.064, 0.210] | 716.0 [711.9, 721.3] | 714.4 | 1.636 | +10.5 | - |
| etlow_nor3_1 | reference | `etlow_nor3_1/B/!A&!C` | fall | 1000 | 178.8 [169.4, 189.7] | 0.857 [0.664, 1.130] | 2029 [1927, 2185] | 1774 | 255.5 | +142.9 | skew, quantile |
| etlow_nor3_1 | reference | `etlow_nor3_1/B/!A&!C` | rise | 1000 | 28.45 [27.26, 29.66] | 0.044 [-0.090, 0.167] | 1255 [1248, 1262] | 1254 | 1.076 | +3.8 | - |
| etlow_nor3_1 | reference | `etlow_nor3_1/C/!A&!B` | fall | 1000 | 232.5 [221.6, 250.8] | 0.740 [0.458, 1.452] | 2566 [2247, 3317] | 2139 | 427.4 | +183.8 | skew, quantile |
| etlow_nor3_1 | reference | `etlow_nor3_1/C/!A&!B` | rise | 1000 | 33.70 [32.30, 35.21] | 0.048 [-0.088, 0.191] | 1460 [1451, 1471] | 1457 | 3.120 | +9.3 | - |
| etlow_nor3_1 | reference | `etlow_nor3_1/A/!B&!C` | fall | 200 | 102.3 [92.39, 115.6] | 0.708 [0.426, 1.022] | 1212 [1150, 1274] | 1125 | 86.85 | +84.9 | skew, quantile |
| etlow_nor3_1 | reference | `etlow_nor3_1/A/!B&!C` | rise | 200 | 14.67 [13.45, 15.94] | 0.110 [-0.130, 0.330] | 708.2 [703.8, 713.6] | 711.9 | -3.664 | -25.0 | - |
| etlow_nor3_1 | reference | `etlow_nor3_1/B/!A&!C` | fall | 200 | 182.5 [161.1, 213.8] | 1.212 [0.820, 1.967] | 2097 [1876, 2404] | 1789 | 308.1 | +168.8 | skew, quantile |
| etlow_nor3_1 | reference | `etlow_nor3_1/B/!A&!C` | rise | 200 | 27.13 [24.75, 30.17] | 0.207 [-0.095, 0.470] | 1255 [1246, 1270] | 1250 | 5.705 | +21.0 | - |
| etlow_nor3_1 | reference | `etlow_nor3_1/C/!A&!B` | fall | 200 | 246.1 [216.1, 325.3] | 1.166 [0.007, 2.534] | 3291 [1998, 3911] | 2190 | 1100 | +447.1 | skew |
| etlow_nor3_1 | reference | `etlow_nor3_1/C/!A&!B` | rise | 200 | 32.65 [29.81, 36.51] | 0.220 [-0.098, 0.515] | 1464 [1450, 1485] | 1453 | 10.69 | +32.7 | - |

Flagged: 20 of 44.

## `nom`, mismatch

| Cell | Sampler | Arc | Edge | n | Sigma | Skewness | Cornish-Fisher | Gaussian | Gap | Gap (% sigma) | Flag |
|---|---|---|---|---|---|---|---|---|---|---|---|
| etlow_a21oi_1 | reference | `etlow_a21oi_1/A1/A2&!B1` | fall | 200 | 1.156 [1.054, 1.278] | 0.014 [-0.292, 0.282] | 87.67 [87.17, 88.30] | 87.65 | 0.02082 | +1.8 | - |
| etlow_a21oi_1 | reference | `etlow_a21oi_1/A1/A2&!B1` | rise | 200 | 0.2092 [0.1931, 0.2276] | -0.081 [-0.323, 0.146] | 42.47 [42.41, 42.55] | 42.58 | -0.1109 | -53.0 | quantile |
| etlow_a21oi_1 | reference | `etlow_a21oi_1/A2/A1&!B1` | fall | 200 | 1.113 [1.009, 1.225] | 0.063 [-0.201, 0.318] | 95.45 [95.01, 95.93] | 95.33 | 0.1209 | +10.9 | - |
| etlow_a21oi_1 | reference | `etlow_a21oi_1/A2/A1&!B1` | rise | 200 | 0.2664 [0.2440, 0.2926] | 0.043 [-0.200, 0.305] | 50.84 [50.74, 50.95] | 50.88 | -0.04443 | -16.7 | - |
| etlow_a21oi_1 | reference | `etlow_a21oi_1/B1/!A1&!A2` | fall | 200 | 0.9969 [0.9071, 1.139] | -0.058 [-0.465, 0.736] | 52.19 [50.73, 54.50] | 51.82 | 0.3765 | +37.8 | - |
| etlow_a21oi_1 | reference | `etlow_a21oi_1/B1/!A1&!A2` | rise | 200 | 0.1643 [0.1509, 0.1802] | -0.050 [-0.384, 0.194] | 24.61 [24.55, 24.69] | 24.67 | -0.05993 | -36.5 | - |
| etlow_a21oi_1 | reference | `etlow_a21oi_1/B1/!A1&A2` | fall | 200 | 1.018 [0.9254, 1.164] | -0.050 [-0.459, 0.753] | 53.49 [51.97, 55.87] | 53.08 | 0.4113 | +40.4 | - |
| etlow_a21oi_1 | reference | `etlow_a21oi_1/B1/!A1&A2` | rise | 200 | 0.1559 [0.1440, 0.1698] | -0.020 [-0.286, 0.215] | 27.83 [27.77, 27.89] | 27.90 | -0.06991 | -44.8 | quantile |
| etlow_a21oi_1 | reference | `etlow_a21oi_1/B1/A1&!A2` | fall | 200 | 1.053 [0.9556, 1.212] | -0.057 [-0.487, 0.771] | 55.01 [53.35, 57.57] | 54.50 | 0.5087 | +48.3 | - |
| etlow_a21oi_1 | reference | `etlow_a21oi_1/B1/A1&!A2` | rise | 200 | 0.2286 [0.2108, 0.2506] | 0.012 [-0.296, 0.244] | 36.60 [36.51, 36.71] | 36.66 | -0.06821 | -29.8 | - |
| etlow_buf_1 | reference | `etlow_buf_1/A` | fall | 200 | 0.6459 [0.5849, 0.7358] | -0.180 [-0.609, 0.504] | 60.69 [59.88, 62.02] | 60.51 | 0.1777 | +27.5 | - |
| etlow_buf_1 | reference | `etlow_buf_1/A` | rise | 200 | 0.9132 [0.8378, 1.005] | 0.082 [-0.157, 0.327] | 63.94 [63.54, 64.46] | 64.03 | -0.09580 | -10.5 | - |
| etlow_inv_1 | reference | `etlow_inv_1/A` | fall | 200 | 0.5494 [0.5035, 0.6083] | 0.121 [-0.151, 0.372] | 32.72 [32.46, 33.01] | 32.70 | 0.02358 | +4.3 | - |
| etlow_inv_1 | reference | `etlow_inv_1/A` | rise | 200 | 0.1963 [0.1768, 0.2168] | -0.383 [-0.700, -0.031] | 24.56 [24.45, 24.78] | 24.66 | -0.09275 | -47.2 | skew |
| etlow_inv_4 | reference | `etlow_inv_4/A` | fall | 200 | 0.2194 [0.2006, 0.2430] | -0.015 [-0.306, 0.238] | 26.60 [26.50, 26.72] | 26.62 | -0.01810 | -8.3 | - |
| etlow_inv_4 | reference | `etlow_inv_4/A` | rise | 200 | 0.09274 [0.08334, 0.1023] | -0.401 [-0.723, -0.050] | 19.99 [19.94, 20.10] | 20.04 | -0.04532 | -48.9 | skew |
| etlow_mux2_1 | reference | `etlow_mux2_1/A0/!A1&!S` | fall | 200 | 0.8800 [0.8007, 0.9686] | 0.360 [0.117, 0.656] | 86.88 [86.45, 87.46] | 86.62 | 0.2513 | +28.6 | skew |
| etlow_mux2_1 | reference | `etlow_mux2_1/A0/!A1&!S` | rise | 200 | 0.8908 [0.8150, 0.9812] | -0.204 [-0.476, 0.161] | 98.67 [98.17, 99.80] | 99.07 | -0.4046 | -45.4 | - |
| etlow_mux2_1 | reference | `etlow_mux2_1/A0/A1&!S` | fall | 200 | 0.8802 [0.8007, 0.9687] | 0.360 [0.117, 0.656] | 86.88 [86.45, 87.47] | 86.63 | 0.2515 | +28.6 | skew |
| etlow_mux2_1 | reference | `etlow_mux2_1/A0/A1&!S` | rise | 200 | 0.8911 [0.8153, 0.9815] | -0.204 [-0.476, 0.161] | 98.75 [98.25, 99.87] | 99.15 | -0.4065 | -45.6 | - |
| etlow_mux2_1 | reference | `etlow_mux2_1/A1/!A0&S` | fall | 200 | 0.8331 [0.7596, 0.9233] | 0.428 [0.155, 0.749] | 91.14 [90.75, 91.80] | 90.80 | 0.3400 | +40.8 | skew |
| etlow_mux2_1 | reference | `etlow_mux2_1/A1/!A0&S` | rise | 200 | 0.8240 [0.7557, 0.9049] | 0.209 [-0.046, 0.484] | 94.42 [94.04, 95.01] | 94.41 | 0.007598 | +0.9 | - |
| etlow_mux2_1 | reference | `etlow_mux2_1/A1/A0&S` | fall | 200 | 0.8334 [0.7599, 0.9236] | 0.428 [0.155, 0.750] | 91.14 [90.75, 91.80] | 90.80 | 0.3420 | +41.0 | skew |
| etlow_mux2_1 | reference | `etlow_mux2_1/A1/A0&S` | rise | 200 | 0.8247 [0.7563, 0.9056] | 0.209 [-0.047, 0.484] | 94.48 [94.10, 95.07] | 94.47 | 0.007814 | +0.9 | - |
| etlow_mux2_1 | reference | `etlow_mux2_1/S/!A0&A1` | fall | 200 | 0.7661 [0.6964, 0.8440] | 0.356 [0.088, 0.685] | 72.08 [71.67, 72.72] | 71.85 | 0.2332 | +30.4 | skew |
| etlow_mux2_1 | reference | `etlow_mux2_1/S/!A0&A1` | rise | 200 | 0.6235 [0.5632, 0.6939] | 0.243 [-0.066, 0.716] | 74.91 [74.44, 75.74] | 74.58 | 0.3313 | +53.1 | - |
| etlow_mux2_1 | reference | `etlow_mux2_1/S/A0&!A1` | fall | 200 | 1.489 [1.372, 1.627] | 0.024 [-0.209, 0.299] | 122.3 [121.6, 123.3] | 122.8 | -0.4811 | -32.3 | - |
| etlow_mux2_1 | reference | `etlow_mux2_1/S/A0&!A1` | rise | 200 | 0.6296 [0.5770, 0.7030] | -0.129 [-0.536, 0.160] | 101.3 [101.0, 101.6] | 101.4 | -0.09362 | -14.9 | - |
| etlow_nand2_1 | reference | `etlow_nand2_1/A/B` | fall | 200 | 0.3779 [0.3458, 0.4183] | 0.014 [-0.273, 0.282] | 33.54 [33.36, 33.78] | 33.55 | -0.008014 | -2.1 | - |
| etlow_nand2_1 | reference | `etlow_nand2_1/A/B` | rise | 200 | 0.2493 [0.2272, 0.2800] | 0.270 [-0.308, 0.605] | 30.84 [30.71, 31.05] | 30.71 | 0.1241 | +49.8 | - |
| etlow_nand2_1 | reference | `etlow_nand2_1/B/A` | fall | 200 | 0.4005 [0.3616, 0.4423] | 0.238 [-0.056, 0.523] | 41.87 [41.69, 42.11] | 41.70 | 0.1746 | +43.6 | - |
| etlow_nand2_1 | reference | `etlow_nand2_1/B/A` | rise | 200 | 0.4212 [0.3864, 0.4615] | 0.038 [-0.241, 0.279] | 42.95 [42.79, 43.12] | 43.05 | -0.09858 | -23.4 | - |
| etlow_nor3_1 | reference | `etlow_nor3_1/A/!B&!C` | fall | 200 | 1.292 [1.186, 1.433] | 0.160 [-0.112, 0.416] | 68.82 [68.21, 69.51] | 68.68 | 0.1320 | +10.2 | - |
| etlow_nor3_1 | reference | `etlow_nor3_1/A/!B&!C` | rise | 200 | 0.1221 [0.1123, 0.1336] | -0.068 [-0.385, 0.172] | 24.49 [24.44, 24.54] | 24.54 | -0.05273 | -43.2 | - |
| etlow_nor3_1 | reference | `etlow_nor3_1/B/!A&!C` | fall | 200 | 3.373 [3.026, 3.756] | 0.558 [0.238, 0.954] | 164.9 [162.8, 168.7] | 162.2 | 2.642 | +78.3 | skew, quantile |
| etlow_nor3_1 | reference | `etlow_nor3_1/B/!A&!C` | rise | 200 | 0.1376 [0.1265, 0.1502] | 0.048 [-0.194, 0.279] | 44.56 [44.51, 44.60] | 44.59 | -0.03339 | -24.3 | - |
| etlow_nor3_1 | reference | `etlow_nor3_1/C/!A&!B` | fall | 200 | 5.390 [4.901, 6.215] | -0.010 [-0.442, 0.852] | 227.0 [218.3, 240.4] | 224.1 | 2.986 | +55.4 | - |
| etlow_nor3_1 | reference | `etlow_nor3_1/C/!A&!B` | rise | 200 | 0.1786 [0.1630, 0.1981] | 0.087 [-0.195, 0.383] | 54.55 [54.47, 54.66] | 54.54 | 0.01187 | +6.6 | - |

Flagged: 10 of 38.

## Flagged arcs

- `etlow_a21oi_1/A1/A2&!B1` rise of `etlow_a21oi_1_mid_mismatch_reference_n200_s1000` (quantile): the Gaussian quantile 115.1 ps lies 0.5213 ps (50.5 % of sigma) above the Cornish-Fisher quantile 114.6 ps and 0.1091 ps above its interval.
- `etlow_a21oi_1/B1/!A1&A2` rise of `etlow_a21oi_1_mid_mismatch_reference_n200_s1000` (quantile): the Gaussian quantile 76.93 ps lies 0.4125 ps (49.4 % of sigma) above the Cornish-Fisher quantile 76.52 ps and 0.02483 ps above its interval.
- `etlow_a21oi_1/A1/A2&!B1` fall of `etlow_a21oi_1_near_mismatch_reference_n200_s1000` (skew): the Gaussian quantile 1172 ps lies 24.60 ps (36.2 % of sigma) below the Cornish-Fisher quantile 1196 ps but inside its interval.
- `etlow_a21oi_1/A1/A2&!B1` rise of `etlow_a21oi_1_near_mismatch_reference_n200_s1000` (quantile): the Gaussian quantile 1077 ps lies 13.95 ps (39.2 % of sigma) above the Cornish-Fisher quantile 1063 ps and 1.487 ps above its interval.
- `etlow_a21oi_1/A2/A1&!B1` fall of `etlow_a21oi_1_near_mismatch_reference_n200_s1000` (skew, quantile): the Gaussian quantile 1258 ps lies 32.69 ps (47.1 % of sigma) below the Cornish-Fisher quantile 1291 ps and 2.587 ps below its interval.
- `etlow_a21oi_1/A1/A2&!B1` rise of `etlow_a21oi_1_nom_mismatch_reference_n200_s1000` (quantile): the Gaussian quantile 42.58 ps lies 0.1109 ps (53.0 % of sigma) above the Cornish-Fisher quantile 42.47 ps and 0.03161 ps above its interval.
- `etlow_a21oi_1/B1/!A1&A2` rise of `etlow_a21oi_1_nom_mismatch_reference_n200_s1000` (quantile): the Gaussian quantile 27.90 ps lies 0.06991 ps (44.8 % of sigma) above the Cornish-Fisher quantile 27.83 ps and 0.005992 ps above its interval.
- `etlow_buf_1/A` rise of `etlow_buf_1_near_mismatch_reference_n200_s1000` (skew): the Gaussian quantile 1062 ps lies 28.93 ps (43.8 % of sigma) below the Cornish-Fisher quantile 1091 ps but inside its interval.
- `etlow_inv_1/A` fall of `etlow_inv_1_near_mismatch_reference_n200_s1000` (skew, quantile): the Gaussian quantile 515.8 ps lies 21.46 ps (69.5 % of sigma) below the Cornish-Fisher quantile 537.3 ps and 3.580 ps below its interval.
- `etlow_inv_1/A` rise of `etlow_inv_1_nom_mismatch_reference_n200_s1000` (skew): the Gaussian quantile 24.66 ps lies 0.09275 ps (47.2 % of sigma) above the Cornish-Fisher quantile 24.56 ps but inside its interval.
- `etlow_inv_4/A` rise of `etlow_inv_4_mid_mismatch_reference_n200_s1000` (skew): the Gaussian quantile 52.86 ps lies 0.1259 ps (45.4 % of sigma) above the Cornish-Fisher quantile 52.74 ps but inside its interval.
- `etlow_inv_4/A` fall of `etlow_inv_4_near_mismatch_reference_n200_s1000` (skew): the Gaussian quantile 402.7 ps lies 3.254 ps (29.0 % of sigma) below the Cornish-Fisher quantile 405.9 ps but inside its interval.
- `etlow_inv_4/A` rise of `etlow_inv_4_nom_mismatch_reference_n200_s1000` (skew): the Gaussian quantile 20.04 ps lies 0.04532 ps (48.9 % of sigma) above the Cornish-Fisher quantile 19.99 ps but inside its interval.
- `etlow_mux2_1/A0/!A1&!S` fall of `etlow_mux2_1_mid_mismatch_reference_n200_s1000` (skew): the Gaussian quantile 228.6 ps lies 1.398 ps (36.9 % of sigma) below the Cornish-Fisher quantile 230.0 ps but inside its interval.
- `etlow_mux2_1/A0/A1&!S` fall of `etlow_mux2_1_mid_mismatch_reference_n200_s1000` (skew): the Gaussian quantile 228.6 ps lies 1.399 ps (36.9 % of sigma) below the Cornish-Fisher quantile 230.0 ps but inside its interval.
- `etlow_mux2_1/A1/!A0&S` fall of `etlow_mux2_1_mid_mismatch_reference_n200_s1000` (skew, quantile): the Gaussian quantile 240.0 ps lies 1.736 ps (48.0 % of sigma) below the Cornish-Fisher quantile 241.7 ps and 0.1720 ps below its interval.
- `etlow_mux2_1/A1/A0&S` fall of `etlow_mux2_1_mid_mismatch_reference_n200_s1000` (skew, quantile): the Gaussian quantile 240.0 ps lies 1.740 ps (48.0 % of sigma) below the Cornish-Fisher quantile 241.8 ps and 0.1737 ps below its interval.
- `etlow_mux2_1/S/!A0&A1` fall of `etlow_mux2_1_mid_mismatch_reference_n200_s1000` (skew): the Gaussian quantile 189.3 ps lies 1.509 ps (43.0 % of sigma) below the Cornish-Fisher quantile 190.8 ps but inside its interval.
- `etlow_mux2_1/S/!A0&A1` rise of `etlow_mux2_1_mid_mismatch_reference_n200_s1000` (skew): the Gaussian quantile 188.0 ps lies 1.875 ps (62.8 % of sigma) below the Cornish-Fisher quantile 189.8 ps but inside its interval.
- `etlow_mux2_1/A1/!A0&S` fall of `etlow_mux2_1_near_mismatch_reference_n200_s1000` (skew, quantile): the Gaussian quantile 2181 ps lies 57.38 ps (71.1 % of sigma) below the Cornish-Fisher quantile 2238 ps and 19.87 ps below its interval.
- `etlow_mux2_1/A1/!A0&S` rise of `etlow_mux2_1_near_mismatch_reference_n200_s1000` (skew): the Gaussian quantile 1614 ps lies 32.19 ps (48.1 % of sigma) below the Cornish-Fisher quantile 1646 ps but inside its interval.
- `etlow_mux2_1/A1/A0&S` fall of `etlow_mux2_1_near_mismatch_reference_n200_s1000` (skew, quantile): the Gaussian quantile 2182 ps lies 57.46 ps (71.1 % of sigma) below the Cornish-Fisher quantile 2239 ps and 19.87 ps below its interval.
- `etlow_mux2_1/A1/A0&S` rise of `etlow_mux2_1_near_mismatch_reference_n200_s1000` (skew): the Gaussian quantile 1615 ps lies 32.21 ps (48.1 % of sigma) below the Cornish-Fisher quantile 1647 ps but inside its interval.
- `etlow_mux2_1/S/!A0&A1` fall of `etlow_mux2_1_near_mismatch_reference_n200_s1000` (skew): the Gaussian quantile 1786 ps lies 52.01 ps (67.2 % of sigma) below the Cornish-Fisher quantile 1838 ps but inside its interval.
- `etlow_mux2_1/S/!A0&A1` rise of `etlow_mux2_1_near_mismatch_reference_n200_s1000` (skew): the Gaussian quantile 1341 ps lies 56.21 ps (99.2 % of sigma) below the Cornish-Fisher quantile 1398 ps but inside its interval.
- `etlow_mux2_1/A0/!A1&!S` fall of `etlow_mux2_1_nom_mismatch_reference_n200_s1000` (skew): the Gaussian quantile 86.62 ps lies 0.2513 ps (28.6 % of sigma) below the Cornish-Fisher quantile 86.88 ps but inside its interval.
- `etlow_mux2_1/A0/A1&!S` fall of `etlow_mux2_1_nom_mismatch_reference_n200_s1000` (skew): the Gaussian quantile 86.63 ps lies 0.2515 ps (28.6 % of sigma) below the Cornish-Fisher quantile 86.88 ps but inside its interval.
- `etlow_mux2_1/A1/!A0&S` fall of `etlow_mux2_1_nom_mismatch_reference_n200_s1000` (skew): the Gaussian quantile 90.80 ps lies 0.3400 ps (40.8 % of sigma) below the Cornish-Fisher quantile 91.14 ps but inside its interval.
- `etlow_mux2_1/A1/A0&S` fall of `etlow_mux2_1_nom_mismatch_reference_n200_s1000` (skew): the Gaussian quantile 90.80 ps lies 0.3420 ps (41.0 % of sigma) below the Cornish-Fisher quantile 91.14 ps but inside its interval.
- `etlow_mux2_1/S/!A0&A1` fall of `etlow_mux2_1_nom_mismatch_reference_n200_s1000` (skew): the Gaussian quantile 71.85 ps lies 0.2332 ps (30.4 % of sigma) below the Cornish-Fisher quantile 72.08 ps but inside its interval.
- `etlow_nand2_1/A/B` rise of `etlow_nand2_1_mid_mismatch_reference_n200_s1000` (quantile): the Gaussian quantile 76.94 ps lies 0.8053 ps (66.5 % of sigma) below the Cornish-Fisher quantile 77.75 ps and 0.1250 ps below its interval.
- `etlow_nand2_1/A/B` rise of `etlow_nand2_1_near_mismatch_reference_n200_s1000` (skew, quantile): the Gaussian quantile 613.2 ps lies 23.79 ps (85.1 % of sigma) below the Cornish-Fisher quantile 637.0 ps and 6.095 ps below its interval.
- `etlow_nand2_1/B/A` fall of `etlow_nand2_1_near_mismatch_reference_n200_s1000` (skew, quantile): the Gaussian quantile 647.1 ps lies 14.00 ps (57.6 % of sigma) below the Cornish-Fisher quantile 661.1 ps and 1.945 ps below its interval.
- `etlow_nor3_1/B/!A&!C` fall of `etlow_nor3_1_mid_mismatch_reference_n200_s1000` (skew, quantile): the Gaussian quantile 304.8 ps lies 11.67 ps (96.9 % of sigma) below the Cornish-Fisher quantile 316.5 ps and 3.053 ps below its interval.
- `etlow_nor3_1/A/!B&!C` fall of `etlow_nor3_1_near_mismatch_reference_n1000_s1000` (skew, quantile): the Gaussian quantile 1111 ps lies 76.11 ps (79.0 % of sigma) below the Cornish-Fisher quantile 1187 ps and 32.65 ps below its interval.
- `etlow_nor3_1/B/!A&!C` fall of `etlow_nor3_1_near_mismatch_reference_n1000_s1000` (skew, quantile): the Gaussian quantile 1774 ps lies 255.5 ps (142.9 % of sigma) below the Cornish-Fisher quantile 2029 ps and 153.2 ps below its interval.
- `etlow_nor3_1/C/!A&!B` fall of `etlow_nor3_1_near_mismatch_reference_n1000_s1000` (skew, quantile): the Gaussian quantile 2139 ps lies 427.4 ps (183.8 % of sigma) below the Cornish-Fisher quantile 2566 ps and 107.8 ps below its interval.
- `etlow_nor3_1/A/!B&!C` fall of `etlow_nor3_1_near_mismatch_reference_n200_s1000` (skew, quantile): the Gaussian quantile 1125 ps lies 86.85 ps (84.9 % of sigma) below the Cornish-Fisher quantile 1212 ps and 24.95 ps below its interval.
- `etlow_nor3_1/B/!A&!C` fall of `etlow_nor3_1_near_mismatch_reference_n200_s1000` (skew, quantile): the Gaussian quantile 1789 ps lies 308.1 ps (168.8 % of sigma) below the Cornish-Fisher quantile 2097 ps and 86.47 ps below its interval.
- `etlow_nor3_1/C/!A&!B` fall of `etlow_nor3_1_near_mismatch_reference_n200_s1000` (skew): the Gaussian quantile 2190 ps lies 1100 ps (447.1 % of sigma) below the Cornish-Fisher quantile 3291 ps but inside its interval.
- `etlow_nor3_1/B/!A&!C` fall of `etlow_nor3_1_nom_mismatch_reference_n200_s1000` (skew, quantile): the Gaussian quantile 162.2 ps lies 2.642 ps (78.3 % of sigma) below the Cornish-Fisher quantile 164.9 ps and 0.5909 ps below its interval.

## Second looks

Where a run holds 1000 samples or more, its sampled 0.99865 quantile and its 95 % order-statistic interval are set beside the Gaussian and Cornish-Fisher quantiles of the reference of the same cell, supply and variation. Without a reference the run's own figures are given. Below 2731 samples the interval is open above, because the quantile may lie beyond the largest sample.

| Arc | Edge | Run | n | Sampled quantile | Gaussian | Cornish-Fisher | From |
|---|---|---|---|---|---|---|---|
| `etlow_nor3_1/A/!B&!C` | fall | `etlow_nor3_1_near_mismatch_reference_n1000_s1000` | 1000 | 1161 [1131, above the largest sample] | 1125 | 1212 [1150, 1274] | `etlow_nor3_1_near_mismatch_reference_n200_s1000` |
| `etlow_nor3_1/A/!B&!C` | rise | `etlow_nor3_1_near_mismatch_reference_n1000_s1000` | 1000 | 714.5 [712.0, above the largest sample] | 711.9 | 708.2 [703.8, 713.6] | `etlow_nor3_1_near_mismatch_reference_n200_s1000` |
| `etlow_nor3_1/B/!A&!C` | fall | `etlow_nor3_1_near_mismatch_reference_n1000_s1000` | 1000 | 2022 [1861, above the largest sample] | 1789 | 2097 [1876, 2404] | `etlow_nor3_1_near_mismatch_reference_n200_s1000` |
| `etlow_nor3_1/B/!A&!C` | rise | `etlow_nor3_1_near_mismatch_reference_n1000_s1000` | 1000 | 1250 [1242, above the largest sample] | 1250 | 1255 [1246, 1270] | `etlow_nor3_1_near_mismatch_reference_n200_s1000` |
| `etlow_nor3_1/C/!A&!B` | fall | `etlow_nor3_1_near_mismatch_reference_n1000_s1000` | 1000 | 2327 [2216, above the largest sample] | 2190 | 3291 [1998, 3911] | `etlow_nor3_1_near_mismatch_reference_n200_s1000` |
| `etlow_nor3_1/C/!A&!B` | rise | `etlow_nor3_1_near_mismatch_reference_n1000_s1000` | 1000 | 1455 [1448, above the largest sample] | 1453 | 1464 [1450, 1485] | `etlow_nor3_1_near_mismatch_reference_n200_s1000` |
