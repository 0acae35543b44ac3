<!-- etlow replay --cell etlow_a21oi_1 --supply near --variation both --blocks 2000 3000 4000 5000 --report reports/replay.md wrote this report (commit 65b6ec3, ngspice-45) -->
# Replay of a Monte Carlo reference

The reference `etlow_a21oi_1_near_both_reference_n200_s1000` draws every variable with the kit's own AGAUSS, seeds 1000 to 1199. Its draws were read back from ngspice (each process variable through a DC source, each transistor's threshold shift as its `delvto`), turned into normal scores, and run through the samplers' own decks. Every one of the 2000 delays must agree within 0.01 % or 0.01 ps.

- Largest difference: `etlow_a21oi_1/A1/A2&!B1` fall, sample 38, 1043.19 ps against 1043.22 ps (0.259 of the bound). The replay agrees.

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
| `etlow_a21oi_1/A1/A2&!B1` | fall | 146 (5.1 %) | 144.9 (5.2 %) | 158.4 (8.4 %) | 135.3 (4.6 %) | 156.5 (5.9 %) | 148.8 |
| `etlow_a21oi_1/A1/A2&!B1` | rise | 239.7 (5.5 %) | 253.4 (5.4 %) | 277 (6.4 %) | 261.3 (6.0 %) | 313.1 (6.7 %) | 276.2 |
| `etlow_a21oi_1/A2/A1&!B1` | fall | 153.2 (5.0 %) | 152.3 (5.5 %) | 163.6 (8.2 %) | 145.7 (4.8 %) | 163.9 (5.9 %) | 156.4 |
| `etlow_a21oi_1/A2/A1&!B1` | rise | 279 (5.3 %) | 284 (5.9 %) | 312.5 (6.4 %) | 306.8 (6.0 %) | 362.9 (7.3 %) | 316.5 |
| `etlow_a21oi_1/B1/!A1&!A2` | fall | 127.2 (9.1 %) | 123.3 (6.3 %) | 133.9 (6.0 %) | 114.7 (5.0 %) | 130 (7.6 %) | 125.5 |
| `etlow_a21oi_1/B1/!A1&!A2` | rise | 103.9 (5.1 %) | 105.2 (5.5 %) | 117.6 (6.4 %) | 116 (5.9 %) | 130.9 (6.3 %) | 117.4 |
| `etlow_a21oi_1/B1/!A1&A2` | fall | 127.9 (9.1 %) | 123.8 (6.3 %) | 134.6 (6.0 %) | 115.2 (5.0 %) | 130.6 (7.7 %) | 126.1 |
| `etlow_a21oi_1/B1/!A1&A2` | rise | 147.9 (5.4 %) | 153.5 (5.5 %) | 170.6 (6.7 %) | 162.5 (6.1 %) | 191 (6.5 %) | 169.4 |
| `etlow_a21oi_1/B1/A1&!A2` | fall | 128.2 (9.1 %) | 124 (6.3 %) | 134.9 (6.0 %) | 115.5 (5.0 %) | 130.8 (7.7 %) | 126.3 |
| `etlow_a21oi_1/B1/A1&!A2` | rise | 194.9 (5.2 %) | 197.2 (6.0 %) | 219.1 (6.6 %) | 214.5 (6.0 %) | 251.7 (7.2 %) | 220.6 |
