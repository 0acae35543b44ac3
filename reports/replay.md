<!-- etlow replay --cell etlow_a21oi_1 --supply near --variation both --blocks 2000 3000 4000 5000 --report reports/replay.md wrote this report (commit e5f3037, ngspice-45) -->
# Replay of a Monte Carlo reference

The reference `etlow_a21oi_1_near_both_reference_n200_s1000` draws every variable with the kit's own AGAUSS, seeds 1000 to 1199. Its draws were read back from ngspice (each process variable through a DC source, each transistor's threshold shift as its `delvto`), turned into normal scores, and run through the samplers' own decks. Every one of the 2000 delays must agree within 0.01 % or 0.01 ps.

- Largest difference: `etlow_a21oi_1/A2/A1&!B1` fall, sample 67, 1043.89 ps against 1043.89 ps (0.00958 of the bound). The replay agrees.

## Lean of the seed block

The mean score of each column over the 200 samples, and that mean in standard errors (mean times √200). A column beyond 2 standard errors is marked.

| Column | Mean score | Standard errors |
|---|---|---|
| `sw_vth0_sky130_fd_pr__pfet_01v8_mc` | +0.151 | +2.13 lean |
| `X1` | +0.137 | +1.94 |
| `sw_polycd` | -0.118 | -1.66 |
| `sw_activecd` | +0.115 | +1.63 |
| `sw_nsd_pw_cj` | +0.078 | +1.10 |
| `sw_tox_lv_mc` | +0.074 | +1.05 |
| `X3` | +0.071 | +1.01 |
| `X4` | -0.070 | -0.98 |
| `sw_psd_nw_cj` | -0.055 | -0.78 |
| `sw_vth0_sky130_fd_pr__pfet_01v8_hvt_mc` | -0.055 | -0.77 |
| `X0` | -0.030 | -0.42 |
| `sw_vth0_sky130_fd_pr__nfet_01v8_mc` | +0.025 | +0.36 |
| `X5` | +0.025 | +0.35 |
| `X2` | +0.009 | +0.12 |

## Sigma of each seed block

Plain references of 200 samples in the both mode on other seed blocks, each with its own bootstrap standard error of sigma.

| Arc | Edge | seeds 1000 (ps) | seeds 2000 (ps) | seeds 3000 (ps) | seeds 4000 (ps) | seeds 5000 (ps) | mean of the others (ps) |
|---|---|---|---|---|---|---|---|
| `etlow_a21oi_1/A1/A2&!B1` | fall | 134.9 (5.2 %) | 133.8 (5.4 %) | 147.2 (8.7 %) | 124.7 (4.7 %) | 144.4 (6.1 %) | 137.5 |
| `etlow_a21oi_1/A1/A2&!B1` | rise | 219.1 (5.8 %) | 232.5 (5.6 %) | 255.5 (6.7 %) | 240.8 (6.3 %) | 292.4 (6.9 %) | 255.3 |
| `etlow_a21oi_1/A2/A1&!B1` | fall | 141.4 (5.1 %) | 140.4 (5.6 %) | 152.6 (8.5 %) | 132.5 (4.8 %) | 151.3 (6.0 %) | 144.2 |
| `etlow_a21oi_1/A2/A1&!B1` | rise | 267.1 (5.4 %) | 272.9 (6.0 %) | 300.7 (6.5 %) | 295.3 (6.1 %) | 351.4 (7.4 %) | 305.1 |
| `etlow_a21oi_1/B1/!A1&!A2` | fall | 103 (11.1 %) | 99.73 (7.1 %) | 109.5 (6.6 %) | 91.62 (5.3 %) | 105.2 (8.9 %) | 101.5 |
| `etlow_a21oi_1/B1/!A1&!A2` | rise | 93.84 (5.3 %) | 96.03 (5.7 %) | 107.5 (6.7 %) | 105.5 (6.2 %) | 121.5 (6.7 %) | 107.6 |
| `etlow_a21oi_1/B1/!A1&A2` | fall | 103.9 (11.0 %) | 100.4 (7.1 %) | 110.4 (6.6 %) | 92.35 (5.3 %) | 106 (8.9 %) | 102.3 |
| `etlow_a21oi_1/B1/!A1&A2` | rise | 142.8 (5.7 %) | 149.7 (5.7 %) | 166.4 (6.9 %) | 157.6 (6.3 %) | 188.4 (6.7 %) | 165.5 |
| `etlow_a21oi_1/B1/A1&!A2` | fall | 104.3 (11.0 %) | 100.8 (7.1 %) | 110.8 (6.6 %) | 92.71 (5.3 %) | 106.4 (8.9 %) | 102.7 |
| `etlow_a21oi_1/B1/A1&!A2` | rise | 192.2 (5.4 %) | 195.6 (6.1 %) | 216.9 (6.7 %) | 212 (6.1 %) | 251.1 (7.3 %) | 218.9 |
