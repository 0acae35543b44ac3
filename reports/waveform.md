<!-- etlow waveform --candidates build/candidates --receiver-commit d9fe9d8 wrote this report (commit 92736b0, ngspice-45) -->

# Input edges and pin capacitance

Every deck of our cells drives its input with the output edge of a real driver, measured at the library's corner and written as its `normalized_driver_waveform`. How that edge is made, and how the input pin capacitance is defined, decide the sign of every path's error, so both are chosen on stages in circuit driven by every driving arc of the library.

## Stage check

A ramp feeds `etlow_inv_1`, whose output drives each driving arc of the library, and the driver drives each receiving arc. Every side state of the driver and of the receiver is held and compared with its own `when` table. The receiver's output is loaded at 2 points of its load index, and at the second the driver also drives 2 more `etlow_inv_1` inputs where its `max_capacitance` allows. A stage is the driver and its receiver: its delay runs from the driver's input to the receiver's output, and its output slew is the receiver's. Each stage is scored twice:

- alone, with the driver's tables at its simulated input slew and at the Liberty capacitance of what it drives, and the receiver's tables at the simulated slew at its input;
- chained as OpenSTA sees it, the same but with the receiver's tables at the output slew that the driver's table gives there.

An error is the table's value less the simulation, over the simulation, so an error above zero is pessimistic. Our goal is 5 % or 2 ps for every stage, and a median chained error within ±3 % for every driver kind.

## Candidates

The set-ups are those of `etlow lib --setup`, whose libraries stand in `build/candidates`. `ramp` is a straight ramp. `receiver` is `etlow_inv_1` driving the receiving input itself, its output open, and a lumped load beside it, with its own input shaped by another `etlow_inv_1`. `loaded` is the same with the receiver's output loaded at the geometric middle of its load index. `inv_1` and `buf_1` drive a lumped load alone. The `receiver` libraries are those of commit d9fe9d8, which were characterised with that set-up. The pin capacitance is the charge over the whole swing (`swing`), the charge within the input's own 20 to 80 % time over 0.6 of the supply (`window`), or the lumped load at which each driver's delay table gives the delay that it showed into the receiver, the median over every driver (`matched`). Each entry is the median chained delay error of the driver kind farthest from zero.

| Set-up | Capacitance | `tt_025C_0v80` | `tt_025C_1v20` | `tt_025C_1v80` | `ss_n40C_0v72` | `ff_n40C_0v88` | Largest | Its slew | 90th percentile of the abs. error |
|---|---|---|---|---|---|---|---|---|---|
| `ramp` | `swing` | -17.89 % | -7.59 % | -3.85 % | -14.75 % | -19.08 % | -19.08 % | -8.21 % | 26.70 % |
| `ramp` | `window` | -19.27 % | -10.96 % | -5.59 % | -17.57 % | -23.19 % | -23.19 % | -8.23 % | 30.50 % |
| `ramp` | `matched` | -14.98 % | -5.74 % | -3.16 % | -11.19 % | -16.95 % | -16.95 % | -8.13 % | 33.38 % |
| `receiver` | `swing` | +10.32 % | +4.91 % | +4.96 % | +8.77 % | +9.29 % | +10.32 % | +1.26 % | 15.68 % |
| `receiver` | `window` | +7.58 % | +3.23 % | +4.07 % | +4.48 % | -3.46 % | +7.58 % | -2.69 % | 10.81 % |
| `receiver` | `matched` | +7.29 % | +2.43 % | -2.54 % | +3.89 % | -3.06 % | +7.29 % | -2.32 % | 10.88 % |
| `loaded` | `swing` | +6.23 % | +4.22 % | +3.28 % | +8.39 % | +8.29 % | +8.39 % | -2.08 % | 15.14 % |
| `loaded` (chosen) | `window` | -3.52 % | +2.59 % | +2.43 % | +1.74 % | -3.93 % | -3.93 % | -2.91 % | 11.93 % |
| `loaded` | `matched` | +4.03 % | +2.37 % | -2.28 % | +2.66 % | -2.78 % | +4.03 % | -2.91 % | 9.47 % |
| `inv_1` | `swing` | -7.02 % | +2.48 % | +1.11 % | -6.02 % | -8.07 % | -8.07 % | -4.91 % | 12.75 % |
| `inv_1` | `window` | -9.06 % | -4.72 % | -1.76 % | -8.97 % | -11.05 % | -11.05 % | -5.84 % | 17.39 % |
| `inv_1` | `matched` | -6.24 % | -2.61 % | -2.70 % | -6.48 % | -7.93 % | -7.93 % | -4.24 % | 16.26 % |
| `buf_1` | `swing` | -4.57 % | +4.30 % | +2.37 % | -5.66 % | -5.99 % | -5.99 % | -3.40 % | 11.01 % |
| `buf_1` | `window` | -7.56 % | -3.01 % | +1.78 % | -8.43 % | -9.39 % | -9.39 % | -4.86 % | 16.78 % |
| `buf_1` | `matched` | -4.39 % | -2.46 % | -2.26 % | -5.42 % | -5.81 % | -5.81 % | -2.90 % | 16.34 % |

The choice is the pair with the smallest largest median, then the smallest 90th percentile: `loaded` with `window`.

## Driver kinds with the choice

Median, 10th and 90th percentile of the stage errors of each driver kind.

| Library | Driver | Stages | Chained delay | Chained slew | Alone delay | Alone slew | Past goal |
|---|---|---|---|---|---|---|---|
| `tt_025C_0v80` | etlow_a21oi_1/A1 | 76 | -2.39 (-5.7 to +1.0) % | -1.43 (-7.7 to +0.0) % | -1.75 (-4.4 to +0.7) % | -1.20 (-6.9 to +0.2) % | 31 |
| `tt_025C_0v80` | etlow_a21oi_1/A2 | 76 | -2.76 (-5.8 to +0.0) % | -1.44 (-7.3 to +0.0) % | -2.41 (-4.4 to +0.3) % | -1.32 (-6.5 to +0.2) % | 29 |
| `tt_025C_0v80` | etlow_a21oi_1/B1 | 228 | -3.52 (-7.1 to +0.6) % | -0.82 (-8.3 to +0.3) % | -2.72 (-5.8 to +0.5) % | -0.83 (-7.1 to +0.3) % | 106 |
| `tt_025C_0v80` | etlow_buf_1/A | 76 | -2.05 (-6.4 to -0.4) % | -0.25 (-2.5 to +1.2) % | -1.91 (-5.5 to -0.2) % | -0.22 (-2.2 to +1.3) % | 24 |
| `tt_025C_0v80` | etlow_inv_1/A | 76 | -1.33 (-7.2 to +1.9) % | -0.20 (-2.4 to +1.2) % | -1.55 (-6.2 to +1.5) % | -0.22 (-2.3 to +1.3) % | 22 |
| `tt_025C_0v80` | etlow_inv_4/A | 76 | +3.33 (+1.0 to +5.8) % | +0.93 (-0.1 to +6.8) % | +2.44 (+0.8 to +4.6) % | +0.85 (-0.1 to +6.9) % | 23 |
| `tt_025C_0v80` | etlow_mux2_1/A0 | 152 | -0.89 (-5.0 to +0.3) % | -0.13 (-1.6 to +1.4) % | -1.04 (-4.3 to +0.4) % | -0.10 (-1.5 to +1.4) % | 22 |
| `tt_025C_0v80` | etlow_mux2_1/A1 | 152 | -0.91 (-5.2 to +0.3) % | -0.12 (-1.7 to +1.4) % | -1.01 (-4.5 to +0.4) % | -0.12 (-1.6 to +1.4) % | 26 |
| `tt_025C_0v80` | etlow_mux2_1/S | 152 | +0.21 (-4.0 to +3.9) % | -0.13 (-1.6 to +1.4) % | +0.34 (-3.5 to +4.0) % | -0.11 (-1.5 to +1.4) % | 16 |
| `tt_025C_0v80` | etlow_nand2_1/A | 76 | -1.73 (-7.0 to +1.6) % | -0.34 (-4.2 to +0.5) % | -1.76 (-5.6 to +0.7) % | -0.31 (-3.8 to +0.9) % | 26 |
| `tt_025C_0v80` | etlow_nand2_1/B | 76 | -2.29 (-6.2 to +0.5) % | -0.36 (-4.1 to +0.7) % | -1.99 (-5.5 to +0.6) % | -0.36 (-3.5 to +0.7) % | 27 |
| `tt_025C_0v80` | etlow_nor3_1/A | 76 | -2.42 (-4.9 to +0.8) % | -0.97 (-8.0 to -0.2) % | -2.13 (-4.2 to +0.8) % | -0.95 (-8.0 to -0.1) % | 23 |
| `tt_025C_0v80` | etlow_nor3_1/B | 76 | -1.97 (-4.3 to +1.0) % | -1.96 (-8.5 to -0.2) % | -1.79 (-3.7 to +1.0) % | -1.92 (-7.8 to -0.1) % | 24 |
| `tt_025C_0v80` | etlow_nor3_1/C | 76 | -2.68 (-4.9 to +0.1) % | -2.91 (-10.7 to -0.2) % | -2.18 (-4.0 to +0.5) % | -2.81 (-9.4 to -0.1) % | 29 |
| `tt_025C_0v80` | all | 1444 | -1.54 (-5.7 to +2.4) % | -0.35 (-5.7 to +0.9) % | -1.42 (-4.8 to +2.2) % | -0.34 (-5.0 to +1.1) % | 428 |
| `tt_025C_1v20` | etlow_a21oi_1/A1 | 72 | -0.16 (-4.2 to +3.3) % | -0.59 (-5.0 to +0.1) % | +0.81 (-3.5 to +3.3) % | -0.48 (-4.2 to +0.3) % | 15 |
| `tt_025C_1v20` | etlow_a21oi_1/A2 | 72 | -0.67 (-3.1 to +1.9) % | -0.61 (-4.1 to +0.0) % | +0.16 (-1.9 to +2.2) % | -0.45 (-3.2 to +0.2) % | 10 |
| `tt_025C_1v20` | etlow_a21oi_1/B1 | 216 | -1.24 (-3.7 to +1.2) % | -0.89 (-6.5 to -0.1) % | -0.87 (-2.8 to +1.3) % | -0.68 (-6.1 to -0.1) % | 50 |
| `tt_025C_1v20` | etlow_buf_1/A | 72 | -0.96 (-3.3 to +0.9) % | -0.06 (-1.7 to +0.9) % | -0.92 (-2.4 to +1.1) % | -0.01 (-0.8 to +0.9) % | 4 |
| `tt_025C_1v20` | etlow_inv_1/A | 72 | -0.54 (-3.0 to +1.8) % | -0.06 (-1.6 to +1.0) % | -0.42 (-2.2 to +1.9) % | -0.01 (-0.9 to +0.8) % | 4 |
| `tt_025C_1v20` | etlow_inv_4/A | 76 | +2.59 (+1.3 to +5.3) % | +1.58 (+0.1 to +4.8) % | +2.23 (+1.3 to +4.4) % | +1.43 (+0.1 to +4.9) % | 11 |
| `tt_025C_1v20` | etlow_mux2_1/A0 | 144 | -0.25 (-2.2 to +1.0) % | +0.14 (-0.5 to +1.6) % | -0.17 (-1.5 to +1.3) % | +0.32 (-0.2 to +2.0) % | 6 |
| `tt_025C_1v20` | etlow_mux2_1/A1 | 144 | -0.24 (-2.2 to +1.0) % | +0.17 (-0.5 to +1.6) % | -0.17 (-1.4 to +1.3) % | +0.34 (-0.2 to +2.0) % | 6 |
| `tt_025C_1v20` | etlow_mux2_1/S | 144 | +0.60 (-1.2 to +2.5) % | +0.12 (-0.5 to +1.6) % | +0.82 (-0.9 to +2.7) % | +0.31 (-0.2 to +2.0) % | 8 |
| `tt_025C_1v20` | etlow_nand2_1/A | 72 | -0.36 (-3.1 to +1.8) % | -0.50 (-3.6 to +0.1) % | -0.62 (-2.3 to +1.5) % | -0.45 (-3.6 to +0.4) % | 8 |
| `tt_025C_1v20` | etlow_nand2_1/B | 72 | -0.93 (-2.8 to +1.7) % | -0.23 (-3.7 to +0.3) % | -0.59 (-2.0 to +1.5) % | -0.23 (-3.3 to +0.6) % | 9 |
| `tt_025C_1v20` | etlow_nor3_1/A | 72 | -1.61 (-5.5 to +1.6) % | -1.58 (-8.2 to -0.2) % | -0.46 (-5.0 to +1.9) % | -0.95 (-8.2 to -0.1) % | 22 |
| `tt_025C_1v20` | etlow_nor3_1/B | 72 | +0.64 (-5.3 to +3.5) % | -0.20 (-8.6 to +4.6) % | +1.51 (-5.0 to +3.6) % | -0.20 (-8.2 to +5.7) % | 28 |
| `tt_025C_1v20` | etlow_nor3_1/C | 72 | +1.41 (-5.3 to +3.9) % | -0.16 (-8.8 to +6.7) % | +1.82 (-4.9 to +4.1) % | -0.18 (-8.2 to +8.3) % | 38 |
| `tt_025C_1v20` | all | 1372 | -0.32 (-3.3 to +3.0) % | -0.14 (-3.7 to +1.6) % | -0.16 (-2.7 to +3.0) % | -0.10 (-3.0 to +1.9) % | 219 |
| `tt_025C_1v80` | etlow_a21oi_1/A1 | 72 | +2.02 (-2.4 to +4.4) % | -0.07 (-3.7 to +2.7) % | +2.35 (-2.1 to +4.4) % | +0.04 (-3.1 to +3.6) % | 8 |
| `tt_025C_1v80` | etlow_a21oi_1/A2 | 72 | +0.91 (-1.5 to +2.6) % | -0.16 (-2.8 to +2.2) % | +1.17 (-1.2 to +2.7) % | +0.13 (-1.8 to +3.5) % | 5 |
| `tt_025C_1v80` | etlow_a21oi_1/B1 | 216 | +0.58 (-1.0 to +3.7) % | -0.88 (-4.9 to +0.1) % | +0.97 (-0.7 to +3.8) % | -0.57 (-3.6 to +0.3) % | 27 |
| `tt_025C_1v80` | etlow_buf_1/A | 72 | +0.56 (-0.6 to +2.9) % | -0.07 (-1.4 to +0.9) % | +0.84 (-0.2 to +2.9) % | +0.07 (-0.6 to +1.1) % | 4 |
| `tt_025C_1v80` | etlow_inv_1/A | 72 | +1.20 (-0.1 to +5.0) % | -0.03 (-1.2 to +1.2) % | +1.54 (+0.2 to +4.7) % | +0.06 (-0.6 to +1.0) % | 8 |
| `tt_025C_1v80` | etlow_inv_4/A | 76 | +2.43 (+1.5 to +5.0) % | +1.26 (+0.1 to +4.6) % | +2.54 (+1.6 to +4.9) % | +1.31 (+0.1 to +4.5) % | 9 |
| `tt_025C_1v80` | etlow_mux2_1/A0 | 144 | +0.53 (-0.4 to +2.4) % | +0.25 (-0.4 to +2.2) % | +0.87 (-0.0 to +2.3) % | +0.61 (-0.1 to +2.5) % | 8 |
| `tt_025C_1v80` | etlow_mux2_1/A1 | 144 | +0.56 (-0.4 to +2.3) % | +0.28 (-0.4 to +2.1) % | +0.86 (-0.0 to +2.2) % | +0.63 (-0.0 to +2.4) % | 8 |
| `tt_025C_1v80` | etlow_mux2_1/S | 144 | +1.29 (-0.2 to +3.3) % | +0.20 (-0.5 to +1.9) % | +1.61 (+0.1 to +3.3) % | +0.55 (-0.1 to +2.0) % | 8 |
| `tt_025C_1v80` | etlow_nand2_1/A | 72 | +1.01 (-0.8 to +4.0) % | -0.39 (-3.2 to +0.2) % | +1.15 (-0.4 to +3.7) % | -0.42 (-2.8 to +0.6) % | 5 |
| `tt_025C_1v80` | etlow_nand2_1/B | 72 | +0.54 (-0.3 to +2.3) % | -0.26 (-3.5 to +1.7) % | +0.86 (+0.1 to +2.3) % | -0.13 (-2.8 to +2.1) % | 5 |
| `tt_025C_1v80` | etlow_nor3_1/A | 72 | +0.97 (-3.1 to +3.6) % | -1.45 (-5.7 to -0.2) % | +1.44 (-3.2 to +3.4) % | -1.03 (-5.2 to +0.2) % | 14 |
| `tt_025C_1v80` | etlow_nor3_1/B | 72 | +1.17 (-4.4 to +3.1) % | -0.65 (-5.1 to +7.7) % | +1.52 (-3.9 to +3.1) % | -0.45 (-4.3 to +9.3) % | 25 |
| `tt_025C_1v80` | etlow_nor3_1/C | 72 | +1.42 (-4.1 to +3.3) % | -0.55 (-5.4 to +11.3) % | +1.76 (-3.8 to +3.3) % | -0.37 (-4.3 to +13.0) % | 31 |
| `tt_025C_1v80` | all | 1372 | +0.95 (-1.4 to +3.5) % | -0.05 (-3.0 to +2.3) % | +1.17 (-1.1 to +3.5) % | +0.09 (-2.5 to +2.8) % | 165 |
| `ss_n40C_0v72` | etlow_a21oi_1/A1 | 76 | +0.02 (-4.5 to +2.7) % | -0.17 (-1.7 to +6.2) % | +0.17 (-1.1 to +3.4) % | -0.10 (-0.9 to +11.5) % | 22 |
| `ss_n40C_0v72` | etlow_a21oi_1/A2 | 76 | -1.22 (-3.3 to +3.7) % | -0.12 (-1.6 to +8.2) % | -0.70 (-2.1 to +4.1) % | -0.10 (-0.8 to +13.2) % | 22 |
| `ss_n40C_0v72` | etlow_a21oi_1/B1 | 228 | +0.94 (-4.4 to +3.7) % | -0.06 (-1.1 to +6.8) % | +0.70 (-1.3 to +4.5) % | -0.02 (-0.6 to +11.0) % | 69 |
| `ss_n40C_0v72` | etlow_buf_1/A | 76 | -1.13 (-9.9 to -0.5) % | -0.17 (-12.0 to -0.0) % | -1.06 (-5.8 to -0.6) % | -0.16 (-9.4 to -0.0) % | 27 |
| `ss_n40C_0v72` | etlow_inv_1/A | 76 | -0.86 (-11.8 to +2.5) % | -0.21 (-12.1 to -0.0) % | -0.03 (-6.9 to +1.8) % | -0.18 (-9.4 to -0.0) % | 28 |
| `ss_n40C_0v72` | etlow_inv_4/A | 76 | -1.09 (-4.2 to +1.4) % | -0.02 (-0.5 to +19.6) % | -1.20 (-3.1 to +2.5) % | -0.01 (-0.5 to +23.5) % | 25 |
| `ss_n40C_0v72` | etlow_mux2_1/A0 | 152 | -1.01 (-8.6 to -0.5) % | -0.18 (-13.2 to +0.0) % | -1.00 (-5.3 to -0.6) % | -0.16 (-9.3 to +0.0) % | 54 |
| `ss_n40C_0v72` | etlow_mux2_1/A1 | 152 | -1.10 (-8.8 to -0.5) % | -0.18 (-13.3 to +0.0) % | -1.04 (-5.4 to -0.6) % | -0.16 (-9.4 to +0.0) % | 54 |
| `ss_n40C_0v72` | etlow_mux2_1/S | 152 | -0.97 (-7.9 to +3.0) % | -0.19 (-13.2 to -0.0) % | -0.84 (-4.8 to +2.9) % | -0.19 (-9.3 to -0.0) % | 54 |
| `ss_n40C_0v72` | etlow_nand2_1/A | 76 | -0.76 (-10.5 to +3.3) % | -0.22 (-10.2 to -0.0) % | -0.21 (-5.9 to +2.1) % | -0.19 (-6.9 to -0.0) % | 28 |
| `ss_n40C_0v72` | etlow_nand2_1/B | 76 | +0.10 (-8.9 to +0.9) % | -0.19 (-8.3 to -0.0) % | -0.20 (-4.5 to +1.3) % | -0.16 (-5.2 to +0.0) % | 26 |
| `ss_n40C_0v72` | etlow_nor3_1/A | 76 | +1.74 (-1.6 to +5.3) % | -0.02 (-0.5 to +15.3) % | +1.38 (-0.4 to +6.2) % | -0.00 (-0.4 to +16.6) % | 31 |
| `ss_n40C_0v72` | etlow_nor3_1/B | 76 | -0.42 (-1.2 to +4.6) % | -0.11 (-0.8 to +15.3) % | -0.08 (-1.2 to +5.3) % | -0.03 (-0.7 to +16.5) % | 30 |
| `ss_n40C_0v72` | etlow_nor3_1/C | 76 | -0.63 (-1.5 to +4.3) % | -0.15 (-1.2 to +15.3) % | -0.34 (-1.5 to +4.9) % | -0.03 (-1.1 to +16.5) % | 31 |
| `ss_n40C_0v72` | all | 1444 | -0.74 (-7.2 to +3.1) % | -0.14 (-9.5 to +4.4) % | -0.59 (-3.6 to +3.4) % | -0.10 (-4.8 to +8.2) % | 501 |
| `ff_n40C_0v88` | etlow_a21oi_1/A1 | 76 | -2.73 (-5.9 to +0.8) % | -0.98 (-6.7 to +7.1) % | +0.11 (-5.4 to +2.5) % | -0.60 (-6.2 to +12.8) % | 42 |
| `ff_n40C_0v88` | etlow_a21oi_1/A2 | 76 | -3.93 (-6.6 to +2.5) % | -0.97 (-6.5 to +8.8) % | +1.01 (-6.6 to +3.9) % | -0.48 (-5.8 to +14.0) % | 44 |
| `ff_n40C_0v88` | etlow_a21oi_1/B1 | 228 | -2.76 (-6.6 to +3.1) % | -0.52 (-4.9 to +6.7) % | +0.72 (-6.5 to +4.0) % | -0.37 (-3.5 to +10.8) % | 108 |
| `ff_n40C_0v88` | etlow_buf_1/A | 76 | -2.97 (-9.5 to -1.3) % | -0.41 (-5.3 to +0.2) % | -2.19 (-4.6 to -0.7) % | -0.33 (-4.3 to +2.9) % | 30 |
| `ff_n40C_0v88` | etlow_inv_1/A | 76 | -1.97 (-11.9 to +1.2) % | -0.44 (-5.7 to +0.2) % | -2.03 (-4.6 to +1.0) % | -0.34 (-4.4 to +2.9) % | 27 |
| `ff_n40C_0v88` | etlow_inv_4/A | 76 | +0.94 (-0.7 to +3.9) % | +0.14 (-0.7 to +8.9) % | +0.68 (-0.7 to +3.6) % | +0.14 (-0.7 to +10.0) % | 21 |
| `ff_n40C_0v88` | etlow_mux2_1/A0 | 152 | -1.56 (-7.5 to -0.4) % | -0.32 (-4.3 to +0.5) % | -1.35 (-3.4 to +0.0) % | -0.31 (-3.5 to +3.0) % | 44 |
| `ff_n40C_0v88` | etlow_mux2_1/A1 | 152 | -1.67 (-7.9 to -0.7) % | -0.35 (-4.8 to +0.4) % | -1.48 (-3.5 to -0.2) % | -0.31 (-4.1 to +2.9) % | 44 |
| `ff_n40C_0v88` | etlow_mux2_1/S | 152 | -0.72 (-6.7 to +3.0) % | -0.31 (-4.6 to +0.5) % | -0.39 (-2.5 to +3.0) % | -0.31 (-3.6 to +3.1) % | 45 |
| `ff_n40C_0v88` | etlow_nand2_1/A | 76 | -0.95 (-9.9 to +2.3) % | -0.39 (-3.9 to +0.8) % | -1.39 (-3.3 to +2.0) % | -0.39 (-3.1 to +3.2) % | 26 |
| `ff_n40C_0v88` | etlow_nand2_1/B | 76 | -3.19 (-8.0 to +0.8) % | -0.39 (-3.9 to +1.3) % | -1.73 (-5.0 to +1.5) % | -0.31 (-2.1 to +3.8) % | 29 |
| `ff_n40C_0v88` | etlow_nor3_1/A | 76 | +0.07 (-2.8 to +3.8) % | -0.36 (-2.6 to +7.6) % | +2.56 (-2.9 to +4.9) % | -0.02 (-2.0 to +12.5) % | 27 |
| `ff_n40C_0v88` | etlow_nor3_1/B | 76 | -1.84 (-5.1 to +2.9) % | -0.48 (-6.4 to +7.5) % | +1.75 (-5.2 to +3.8) % | -0.23 (-6.2 to +12.5) % | 38 |
| `ff_n40C_0v88` | etlow_nor3_1/C | 76 | -2.01 (-5.8 to +2.4) % | -0.45 (-9.7 to +7.6) % | +0.83 (-5.9 to +3.3) % | -0.23 (-9.4 to +12.5) % | 43 |
| `ff_n40C_0v88` | all | 1444 | -1.71 (-6.9 to +2.4) % | -0.36 (-5.3 to +4.0) % | -1.05 (-4.4 to +3.4) % | -0.30 (-3.8 to +6.2) % | 568 |

## Tail of the edge

Times of the 90 % and 95 % points after the 50 % point, in units of the 20 to 80 % time: the written edge of each set-up at the middle slew of its index, and the receivers' inputs in the stage check (median, and 10th to 90th percentile).

| Library | Edge | `receiver` | `loaded` | `inv_1` | `buf_1` | In circuit, 90 % | In circuit, 95 % |
|---|---|---|---|---|---|---|---|
| `tt_025C_0v80` | rise | 1.08, 1.70 | 0.94, 1.31 | 0.85, 1.10 | 0.87, 1.13 | 0.94 (0.84 to 1.16) | 1.34 (1.12 to 1.52) |
| `tt_025C_0v80` | fall | 0.81, 1.08 | 0.75, 0.98 | 0.70, 0.88 | 0.74, 0.94 | 0.79 (0.71 to 0.85) | 1.03 (0.92 to 1.18) |
| `tt_025C_1v20` | rise | 1.08, 1.47 | 0.91, 1.36 | 0.83, 1.14 | 0.89, 1.22 | 0.95 (0.85 to 1.10) | 1.34 (1.14 to 1.71) |
| `tt_025C_1v20` | fall | 0.95, 1.34 | 0.86, 1.22 | 0.81, 1.08 | 0.83, 1.12 | 0.86 (0.75 to 0.96) | 1.19 (1.02 to 1.42) |
| `tt_025C_1v80` | rise | 1.02, 1.36 | 0.91, 1.42 | 0.85, 1.18 | 0.93, 1.30 | 0.92 (0.82 to 1.16) | 1.31 (1.10 to 1.78) |
| `tt_025C_1v80` | fall | 0.96, 1.28 | 0.89, 1.45 | 0.85, 1.15 | 0.88, 1.20 | 0.88 (0.75 to 1.04) | 1.24 (0.95 to 1.62) |
| `ss_n40C_0v72` | rise | 1.22, 1.42 | 1.09, 1.44 | 0.89, 1.07 | 0.88, 1.06 | 1.00 (0.85 to 1.19) | 1.21 (1.06 to 1.41) |
| `ss_n40C_0v72` | fall | 0.61, 0.71 | 0.60, 0.70 | 0.59, 0.68 | 0.60, 0.69 | 0.59 (0.57 to 0.64) | 0.70 (0.65 to 0.75) |
| `ff_n40C_0v88` | rise | 1.48, 1.81 | 1.21, 1.97 | 1.00, 1.32 | 1.00, 1.31 | 1.09 (0.89 to 1.36) | 1.40 (1.13 to 1.75) |
| `ff_n40C_0v88` | fall | 0.71, 0.91 | 0.67, 0.85 | 0.64, 0.78 | 0.70, 0.88 | 0.74 (0.66 to 0.80) | 0.95 (0.83 to 1.07) |

A straight ramp reaches its 90 % point 0.67 and its 95 % point 0.75 of its 20 to 80 % time after its 50 % point.

## Shape of the chosen edge

Times of each share of the swing from the 50 % point, in units of the 20 to 80 % time, of the edge into `etlow_inv_1/A` at the middle slew of the index, with the `loaded` set-up.

### `tt_025C_0v80`

| Input edge | 0 % | 10 % | 20 % | 50 % | 80 % | 90 % | 95 % | 98 % | 100 % |
|---|---|---|---|---|---|---|---|---|---|
| rise | -0.68 | -0.54 | -0.41 | +0.00 | +0.59 | +0.94 | +1.31 | +2.39 | +3.32 |
| fall | -0.92 | -0.68 | -0.49 | +0.00 | +0.51 | +0.75 | +0.98 | +1.28 | +3.08 |

### `tt_025C_1v20`

| Input edge | 0 % | 10 % | 20 % | 50 % | 80 % | 90 % | 95 % | 98 % | 100 % |
|---|---|---|---|---|---|---|---|---|---|
| rise | -0.82 | -0.62 | -0.45 | +0.00 | +0.55 | +0.91 | +1.36 | +2.25 | +3.41 |
| fall | -0.80 | -0.62 | -0.46 | +0.00 | +0.54 | +0.86 | +1.22 | +2.05 | +3.19 |

### `tt_025C_1v80`

| Input edge | 0 % | 10 % | 20 % | 50 % | 80 % | 90 % | 95 % | 98 % | 100 % |
|---|---|---|---|---|---|---|---|---|---|
| rise | -0.85 | -0.62 | -0.45 | +0.00 | +0.55 | +0.91 | +1.42 | +2.10 | +3.25 |
| fall | -0.75 | -0.59 | -0.45 | +0.00 | +0.55 | +0.89 | +1.45 | +1.96 | +3.04 |

### `ss_n40C_0v72`

| Input edge | 0 % | 10 % | 20 % | 50 % | 80 % | 90 % | 95 % | 98 % | 100 % |
|---|---|---|---|---|---|---|---|---|---|
| rise | -0.57 | -0.48 | -0.38 | +0.00 | +0.62 | +1.09 | +1.44 | +1.62 | +1.98 |
| fall | -1.29 | -0.84 | -0.56 | +0.00 | +0.44 | +0.60 | +0.70 | +0.78 | +1.06 |

### `ff_n40C_0v88`

| Input edge | 0 % | 10 % | 20 % | 50 % | 80 % | 90 % | 95 % | 98 % | 100 % |
|---|---|---|---|---|---|---|---|---|---|
| rise | -0.51 | -0.42 | -0.33 | +0.00 | +0.67 | +1.21 | +1.97 | +2.39 | +3.34 |
| fall | -1.10 | -0.77 | -0.53 | +0.00 | +0.47 | +0.67 | +0.85 | +1.07 | +3.07 |

