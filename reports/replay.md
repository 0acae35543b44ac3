<!-- etlow replay --cell etlow_a21oi_1 --supply near --variation both --blocks 2000 3000 4000 5000 --report reports/replay.md wrote this report (commit 356ed05, ngspice-45) -->
# Replay of a Monte Carlo reference

The reference `etlow_a21oi_1_near_both_reference_n200_s1000` draws every variable with the kit's own AGAUSS, seeds 1000 to 1199. Its draws were read back from ngspice (each process variable through a DC source, each transistor's threshold shift as its `delvto`), turned into normal scores, and run through the samplers' own decks. Every one of the 2000 delays must agree within 0.01 % or 0.01 ps.

- Largest difference: `etlow_a21oi_1/A1/A2&!B1` rise, sample 196, 729.175 ps against 729.225 ps (0.687 of the bound). The replay agrees.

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
| `etlow_a21oi_1/A1/A2&!B1` | fall | 150.8 (5.1 %) | 149.6 (5.2 %) | 163.9 (8.4 %) | 139.3 (4.7 %) | 161.5 (6.0 %) | 153.6 |
| `etlow_a21oi_1/A1/A2&!B1` | rise | 233.1 (5.7 %) | 247 (5.5 %) | 270.5 (6.5 %) | 255 (6.1 %) | 307.5 (6.8 %) | 270 |
| `etlow_a21oi_1/A2/A1&!B1` | fall | 153.9 (5.0 %) | 153 (5.5 %) | 164.3 (8.2 %) | 146.4 (4.8 %) | 164.6 (5.9 %) | 157.1 |
| `etlow_a21oi_1/A2/A1&!B1` | rise | 275.6 (5.3 %) | 280.7 (6.0 %) | 309.1 (6.4 %) | 303.4 (6.0 %) | 359.4 (7.3 %) | 313.1 |
| `etlow_a21oi_1/B1/!A1&!A2` | fall | 127.5 (9.8 %) | 124.5 (6.8 %) | 136.5 (6.4 %) | 115.2 (5.2 %) | 130.7 (8.3 %) | 126.7 |
| `etlow_a21oi_1/B1/!A1&!A2` | rise | 100.7 (5.2 %) | 102.3 (5.6 %) | 114.8 (6.7 %) | 113.1 (6.1 %) | 128.7 (6.5 %) | 114.7 |
| `etlow_a21oi_1/B1/!A1&A2` | fall | 128.4 (9.7 %) | 125.2 (6.8 %) | 137.4 (6.4 %) | 115.9 (5.2 %) | 131.6 (8.3 %) | 127.5 |
| `etlow_a21oi_1/B1/!A1&A2` | rise | 147.6 (5.6 %) | 153.9 (5.6 %) | 171.1 (6.8 %) | 163 (6.2 %) | 192.9 (6.6 %) | 170.2 |
| `etlow_a21oi_1/B1/A1&!A2` | fall | 128.8 (9.7 %) | 125.6 (6.8 %) | 137.8 (6.4 %) | 116.3 (5.2 %) | 131.9 (8.2 %) | 127.9 |
| `etlow_a21oi_1/B1/A1&!A2` | rise | 197.5 (5.3 %) | 200.2 (6.0 %) | 222 (6.5 %) | 217.5 (6.0 %) | 255.1 (7.1 %) | 223.7 |
