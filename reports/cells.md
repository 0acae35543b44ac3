<!-- etlow report wrote this report from lib/ (commit ea0bdc4) -->
# Cell accuracy

Every table of every arc is compared with fresh ngspice runs at one and two thirds of every interval of its index in both axes, after refinement. The bound is 5 % or 2 ps, whichever is larger. The figure below is the worst of the four tables (delay and slew, rise and fall) of each input, over all its side states.

## etlow_tt_025C_0v80

| Cell | Input | States | Grid | Worst table | Error | Of its bound | Written |
|---|---|---|---|---|---|---|---|
| `etlow_inv_1` | A | 1 | 7 x 7 | 0_fall_slew | -2.09 % (2.62 ps) | 0.42 | yes |
| `etlow_inv_4` | A | 1 | 10 x 7 | 0_fall_slew | -1.80 % (6.59 ps) | 0.36 | yes |
| `etlow_buf_1` | A | 1 | 7 x 7 | 0_fall_slew | +0.45 % (0.626 ps) | 0.09 | yes |
| `etlow_nand2_1` | A | 1 | 8 x 7 | 0_fall_slew | +1.50 % (3.15 ps) | 0.30 | yes |
| `etlow_nand2_1` | B | 1 | 7 x 7 | 0_rise_slew | +0.71 % (8.67 ps) | 0.14 | yes |
| `etlow_nor3_1` | A | 1 | 7 x 7 | 0_fall_slew | +1.91 % (5.97 ps) | 0.38 | yes |
| `etlow_nor3_1` | B | 1 | 7 x 7 | 0_fall_slew | +1.15 % (6.55 ps) | 0.23 | yes |
| `etlow_nor3_1` | C | 1 | 7 x 7 | 0_fall_slew | +0.97 % (5.92 ps) | 0.20 | yes |
| `etlow_a21oi_1` | A1 | 1 | 7 x 7 | 0_fall_slew | +1.08 % (5.43 ps) | 0.22 | yes |
| `etlow_a21oi_1` | A2 | 1 | 7 x 7 | 0_rise_slew | +0.50 % (1.96 ps) | 0.10 | yes |
| `etlow_a21oi_1` | B1 | 3 | 7 x 7 | 0_fall_slew | +1.67 % (3.4 ps) | 0.33 | yes |
| `etlow_mux2_1` | A0 | 2 | 7 x 7 | 0_fall_slew | -0.31 % (1.01 ps) | 0.06 | yes |
| `etlow_mux2_1` | A1 | 2 | 7 x 7 | 1_fall_slew | -0.28 % (0.941 ps) | 0.06 | yes |
| `etlow_mux2_1` | S | 2 | 7 x 7 | 0_fall_slew | -0.67 % (2.18 ps) | 0.13 | yes |

## etlow_tt_025C_1v20

| Cell | Input | States | Grid | Worst table | Error | Of its bound | Written |
|---|---|---|---|---|---|---|---|
| `etlow_inv_1` | A | 1 | 7 x 7 | 0_rise_delay | -1.45 % (2.4 ps) | 0.29 | yes |
| `etlow_inv_4` | A | 1 | 7 x 7 | 0_rise_delay | -1.98 % (2.63 ps) | 0.40 | yes |
| `etlow_buf_1` | A | 1 | 7 x 7 | 0_fall_delay | -0.76 % (1.91 ps) | 0.15 | yes |
| `etlow_nand2_1` | A | 1 | 7 x 7 | 0_rise_delay | -1.18 % (2.63 ps) | 0.24 | yes |
| `etlow_nand2_1` | B | 1 | 7 x 7 | 0_rise_slew | +1.04 % (0.454 ps) | 0.21 | yes |
| `etlow_nor3_1` | A | 1 | 7 x 7 | 0_rise_slew | +1.33 % (0.544 ps) | 0.27 | yes |
| `etlow_nor3_1` | B | 1 | 7 x 7 | 0_rise_delay | -0.71 % (1.53 ps) | 0.14 | yes |
| `etlow_nor3_1` | C | 1 | 7 x 7 | 0_fall_slew | +0.77 % (1.22 ps) | 0.15 | yes |
| `etlow_a21oi_1` | A1 | 1 | 7 x 7 | 0_rise_slew | +0.82 % (0.326 ps) | 0.16 | yes |
| `etlow_a21oi_1` | A2 | 1 | 7 x 7 | 0_rise_delay | -0.64 % (1.48 ps) | 0.13 | yes |
| `etlow_a21oi_1` | B1 | 3 | 7 x 7 | 0_rise_delay | -1.36 % (2.18 ps) | 0.27 | yes |
| `etlow_mux2_1` | A0 | 2 | 7 x 7 | 0_fall_delay | -0.53 % (1.92 ps) | 0.11 | yes |
| `etlow_mux2_1` | A1 | 2 | 7 x 7 | 0_rise_delay | -0.53 % (1.91 ps) | 0.10 | yes |
| `etlow_mux2_1` | S | 2 | 7 x 7 | 0_fall_delay | -0.62 % (1.85 ps) | 0.12 | yes |

## etlow_tt_025C_1v80

| Cell | Input | States | Grid | Worst table | Error | Of its bound | Written |
|---|---|---|---|---|---|---|---|
| `etlow_inv_1` | A | 1 | 7 x 7 | 0_rise_delay | -2.32 % (1.52 ps) | 0.46 | yes |
| `etlow_inv_4` | A | 1 | 9 x 9 | 0_fall_delay | -2.06 % (0.762 ps) | 0.38 | yes |
| `etlow_buf_1` | A | 1 | 7 x 7 | 0_rise_delay | -1.26 % (1.17 ps) | 0.25 | yes |
| `etlow_nand2_1` | A | 1 | 7 x 7 | 0_fall_delay | -1.94 % (1.48 ps) | 0.39 | yes |
| `etlow_nand2_1` | B | 1 | 7 x 7 | 0_fall_delay | -1.73 % (0.815 ps) | 0.35 | yes |
| `etlow_nor3_1` | A | 1 | 8 x 9 | 0_rise_delay | -1.92 % (0.663 ps) | 0.33 | yes |
| `etlow_nor3_1` | B | 1 | 7 x 7 | 0_rise_delay | -1.83 % (1.02 ps) | 0.37 | yes |
| `etlow_nor3_1` | C | 1 | 7 x 7 | 0_rise_delay | -1.58 % (1.15 ps) | 0.32 | yes |
| `etlow_a21oi_1` | A1 | 1 | 7 x 7 | 0_rise_delay | -1.74 % (0.938 ps) | 0.35 | yes |
| `etlow_a21oi_1` | A2 | 1 | 7 x 7 | 0_rise_delay | -1.39 % (0.993 ps) | 0.28 | yes |
| `etlow_a21oi_1` | B1 | 3 | 8 x 9 | 0_rise_delay | -1.64 % (1.04 ps) | 0.33 | yes |
| `etlow_mux2_1` | A0 | 2 | 7 x 7 | 1_fall_delay | -0.99 % (1.2 ps) | 0.20 | yes |
| `etlow_mux2_1` | A1 | 2 | 7 x 7 | 0_rise_delay | -0.99 % (1.41 ps) | 0.20 | yes |
| `etlow_mux2_1` | S | 2 | 7 x 7 | 0_rise_delay | -1.00 % (0.964 ps) | 0.20 | yes |

## etlow_ff_125C_0v88

| Cell | Input | States | Grid | Worst table | Error | Of its bound | Written |
|---|---|---|---|---|---|---|---|
| `etlow_inv_1` | A | 1 | 12 x 13 | 0_rise_delay | -1.82 % (1.13 ps) | 0.36 | yes |
| `etlow_inv_4` | A | 1 | 13 x 15 | 0_rise_delay | -1.75 % (0.987 ps) | 0.35 | yes |
| `etlow_buf_1` | A | 1 | 7 x 7 | 0_fall_delay | -2.32 % (7.8 ps) | 0.46 | yes |
| `etlow_nand2_1` | A | 1 | 9 x 9 | 0_rise_delay | -1.97 % (1.75 ps) | 0.39 | yes |
| `etlow_nand2_1` | B | 1 | 8 x 8 | 0_rise_delay | -2.24 % (3.83 ps) | 0.45 | yes |
| `etlow_nor3_1` | A | 1 | 14 x 10 | 0_rise_delay | -1.94 % (4.56 ps) | 0.39 | yes |
| `etlow_nor3_1` | B | 1 | 8 x 7 | 0_rise_delay | -2.25 % (4.05 ps) | 0.45 | yes |
| `etlow_nor3_1` | C | 1 | 8 x 7 | 0_rise_delay | -1.57 % (3.73 ps) | 0.31 | yes |
| `etlow_a21oi_1` | A1 | 1 | 9 x 7 | 0_rise_delay | -1.32 % (2.62 ps) | 0.26 | yes |
| `etlow_a21oi_1` | A2 | 1 | 8 x 8 | 0_rise_delay | -1.83 % (3.73 ps) | 0.37 | yes |
| `etlow_a21oi_1` | B1 | 3 | 12 x 11 | 0_rise_delay | -2.91 % (0.828 ps) | 0.41 | yes |
| `etlow_mux2_1` | A0 | 2 | 7 x 7 | 0_fall_delay | -1.63 % (7.89 ps) | 0.33 | yes |
| `etlow_mux2_1` | A1 | 2 | 7 x 7 | 0_fall_delay | -1.49 % (7.31 ps) | 0.30 | yes |
| `etlow_mux2_1` | S | 2 | 7 x 7 | 0_fall_delay | -2.05 % (7.21 ps) | 0.41 | yes |

## etlow_ff_125C_1v32

| Cell | Input | States | Grid | Worst table | Error | Of its bound | Written |
|---|---|---|---|---|---|---|---|
| `etlow_inv_1` | A | 1 | 9 x 11 | 0_rise_delay | -2.71 % (0.687 ps) | 0.34 | yes |
| `etlow_inv_4` | A | 1 | 10 x 10 | 0_rise_delay | -1.69 % (1.49 ps) | 0.34 | yes |
| `etlow_buf_1` | A | 1 | 7 x 7 | 0_fall_delay | -1.89 % (1.93 ps) | 0.38 | yes |
| `etlow_nand2_1` | A | 1 | 8 x 11 | 0_rise_delay | -2.15 % (0.884 ps) | 0.43 | yes |
| `etlow_nand2_1` | B | 1 | 7 x 7 | 0_rise_delay | -2.25 % (2.77 ps) | 0.45 | yes |
| `etlow_nor3_1` | A | 1 | 11 x 9 | 0_rise_slew | +2.84 % (0.85 ps) | 0.42 | yes |
| `etlow_nor3_1` | B | 1 | 8 x 7 | 0_rise_delay | -2.08 % (1.16 ps) | 0.42 | yes |
| `etlow_nor3_1` | C | 1 | 8 x 7 | 0_rise_delay | -1.80 % (1.4 ps) | 0.36 | yes |
| `etlow_a21oi_1` | A1 | 1 | 8 x 9 | 0_rise_delay | -2.24 % (1.18 ps) | 0.45 | yes |
| `etlow_a21oi_1` | A2 | 1 | 8 x 8 | 0_rise_delay | -1.63 % (1.15 ps) | 0.33 | yes |
| `etlow_a21oi_1` | B1 | 3 | 11 x 10 | 0_rise_delay | -2.83 % (0.794 ps) | 0.40 | yes |
| `etlow_mux2_1` | A0 | 2 | 7 x 7 | 0_fall_delay | -1.46 % (2.44 ps) | 0.29 | yes |
| `etlow_mux2_1` | A1 | 2 | 7 x 7 | 0_fall_delay | -1.32 % (2.24 ps) | 0.26 | yes |
| `etlow_mux2_1` | S | 2 | 7 x 7 | 1_rise_delay | -1.67 % (3.16 ps) | 0.33 | yes |

## etlow_ff_125C_1v98

| Cell | Input | States | Grid | Worst table | Error | Of its bound | Written |
|---|---|---|---|---|---|---|---|
| `etlow_inv_1` | A | 1 | 8 x 9 | 0_rise_delay | -1.79 % (0.759 ps) | 0.36 | yes |
| `etlow_inv_4` | A | 1 | 10 x 9 | 0_rise_delay | -1.49 % (0.626 ps) | 0.30 | yes |
| `etlow_buf_1` | A | 1 | 7 x 7 | 0_fall_delay | -1.70 % (0.834 ps) | 0.34 | yes |
| `etlow_nand2_1` | A | 1 | 7 x 7 | 0_rise_delay | -2.23 % (1.05 ps) | 0.45 | yes |
| `etlow_nand2_1` | B | 1 | 7 x 7 | 0_rise_delay | -1.51 % (1.24 ps) | 0.30 | yes |
| `etlow_nor3_1` | A | 1 | 9 x 10 | 0_rise_slew | +4.72 % (0.86 ps) | 0.43 | yes |
| `etlow_nor3_1` | B | 1 | 8 x 7 | 0_rise_delay | -1.89 % (0.801 ps) | 0.38 | yes |
| `etlow_nor3_1` | C | 1 | 8 x 7 | 0_rise_delay | -1.78 % (0.705 ps) | 0.35 | yes |
| `etlow_a21oi_1` | A1 | 1 | 8 x 9 | 0_rise_delay | -1.39 % (0.48 ps) | 0.24 | yes |
| `etlow_a21oi_1` | A2 | 1 | 7 x 7 | 0_rise_delay | -2.08 % (0.982 ps) | 0.42 | yes |
| `etlow_a21oi_1` | B1 | 3 | 9 x 9 | 0_rise_delay | -1.47 % (0.545 ps) | 0.27 | yes |
| `etlow_mux2_1` | A0 | 2 | 7 x 7 | 0_fall_delay | -1.27 % (0.945 ps) | 0.25 | yes |
| `etlow_mux2_1` | A1 | 2 | 7 x 7 | 0_fall_delay | -1.10 % (0.821 ps) | 0.22 | yes |
| `etlow_mux2_1` | S | 2 | 7 x 7 | 1_rise_delay | -1.71 % (1.64 ps) | 0.34 | yes |

## etlow_ff_n40C_0v88

| Cell | Input | States | Grid | Worst table | Error | Of its bound | Written |
|---|---|---|---|---|---|---|---|
| `etlow_inv_1` | A | 1 | 8 x 7 | 0_fall_slew | +2.17 % (0.863 ps) | 0.43 | yes |
| `etlow_inv_4` | A | 1 | 10 x 8 | 0_fall_slew | -2.18 % (5.43 ps) | 0.44 | yes |
| `etlow_buf_1` | A | 1 | 7 x 7 | 0_rise_delay | -1.09 % (5.47 ps) | 0.22 | yes |
| `etlow_nand2_1` | A | 1 | 9 x 9 | 0_fall_slew | +2.10 % (1.28 ps) | 0.42 | yes |
| `etlow_nand2_1` | B | 1 | 7 x 7 | 0_fall_slew | -1.44 % (1.12 ps) | 0.29 | yes |
| `etlow_nor3_1` | A | 1 | 9 x 7 | 0_rise_slew | +2.31 % (11.1 ps) | 0.46 | yes |
| `etlow_nor3_1` | B | 1 | 7 x 7 | 0_fall_slew | +1.69 % (4.64 ps) | 0.34 | yes |
| `etlow_nor3_1` | C | 1 | 7 x 7 | 0_fall_slew | +1.50 % (3.49 ps) | 0.30 | yes |
| `etlow_a21oi_1` | A1 | 1 | 7 x 7 | 0_fall_slew | +1.81 % (4.78 ps) | 0.36 | yes |
| `etlow_a21oi_1` | A2 | 1 | 7 x 7 | 0_fall_delay | -1.04 % (18.8 ps) | 0.21 | yes |
| `etlow_a21oi_1` | B1 | 3 | 8 x 7 | 0_fall_slew | +2.08 % (1.88 ps) | 0.41 | yes |
| `etlow_mux2_1` | A0 | 2 | 7 x 7 | 0_fall_slew | +0.73 % (1.17 ps) | 0.15 | yes |
| `etlow_mux2_1` | A1 | 2 | 7 x 7 | 0_rise_delay | -0.79 % (7.79 ps) | 0.16 | yes |
| `etlow_mux2_1` | S | 2 | 7 x 7 | 0_rise_delay | -1.53 % (13.1 ps) | 0.31 | yes |

## etlow_ff_n40C_1v32

| Cell | Input | States | Grid | Worst table | Error | Of its bound | Written |
|---|---|---|---|---|---|---|---|
| `etlow_inv_1` | A | 1 | 7 x 7 | 0_fall_delay | -1.34 % (1.67 ps) | 0.27 | yes |
| `etlow_inv_4` | A | 1 | 7 x 7 | 0_fall_delay | -2.32 % (1.61 ps) | 0.46 | yes |
| `etlow_buf_1` | A | 1 | 7 x 7 | 0_rise_delay | -0.73 % (1.11 ps) | 0.15 | yes |
| `etlow_nand2_1` | A | 1 | 7 x 7 | 0_fall_delay | -1.21 % (1.03 ps) | 0.24 | yes |
| `etlow_nand2_1` | B | 1 | 7 x 7 | 0_fall_delay | -0.78 % (0.837 ps) | 0.16 | yes |
| `etlow_nor3_1` | A | 1 | 7 x 7 | 0_fall_slew | +1.05 % (0.423 ps) | 0.21 | yes |
| `etlow_nor3_1` | B | 1 | 7 x 7 | 0_fall_slew | +0.67 % (0.405 ps) | 0.13 | yes |
| `etlow_nor3_1` | C | 1 | 7 x 7 | 0_fall_slew | +0.58 % (0.562 ps) | 0.12 | yes |
| `etlow_a21oi_1` | A1 | 1 | 7 x 7 | 0_fall_slew | -0.76 % (0.353 ps) | 0.15 | yes |
| `etlow_a21oi_1` | A2 | 1 | 7 x 7 | 0_rise_delay | -0.47 % (0.724 ps) | 0.09 | yes |
| `etlow_a21oi_1` | B1 | 3 | 7 x 7 | 0_rise_delay | -1.15 % (1.17 ps) | 0.23 | yes |
| `etlow_mux2_1` | A0 | 2 | 7 x 7 | 0_rise_delay | -0.46 % (1 ps) | 0.09 | yes |
| `etlow_mux2_1` | A1 | 2 | 7 x 7 | 0_rise_delay | -0.50 % (1.06 ps) | 0.10 | yes |
| `etlow_mux2_1` | S | 2 | 7 x 7 | 0_rise_delay | -0.64 % (1.11 ps) | 0.13 | yes |

## etlow_ff_n40C_1v98

| Cell | Input | States | Grid | Worst table | Error | Of its bound | Written |
|---|---|---|---|---|---|---|---|
| `etlow_inv_1` | A | 1 | 7 x 7 | 0_fall_delay | -2.15 % (1.12 ps) | 0.43 | yes |
| `etlow_inv_4` | A | 1 | 9 x 9 | 0_fall_delay | -2.05 % (0.489 ps) | 0.24 | yes |
| `etlow_buf_1` | A | 1 | 7 x 7 | 0_rise_delay | -1.20 % (0.718 ps) | 0.24 | yes |
| `etlow_nand2_1` | A | 1 | 7 x 7 | 0_fall_delay | -2.02 % (0.933 ps) | 0.40 | yes |
| `etlow_nand2_1` | B | 1 | 7 x 7 | 0_fall_delay | -1.80 % (0.718 ps) | 0.36 | yes |
| `etlow_nor3_1` | A | 1 | 7 x 7 | 0_rise_delay | -2.21 % (0.83 ps) | 0.42 | yes |
| `etlow_nor3_1` | B | 1 | 7 x 7 | 0_rise_delay | -1.51 % (0.672 ps) | 0.30 | yes |
| `etlow_nor3_1` | C | 1 | 7 x 7 | 0_rise_delay | -1.42 % (0.742 ps) | 0.28 | yes |
| `etlow_a21oi_1` | A1 | 1 | 7 x 7 | 0_rise_delay | -1.32 % (0.686 ps) | 0.26 | yes |
| `etlow_a21oi_1` | A2 | 1 | 7 x 7 | 0_rise_delay | -1.07 % (0.564 ps) | 0.21 | yes |
| `etlow_a21oi_1` | B1 | 3 | 7 x 7 | 0_rise_delay | -2.22 % (0.927 ps) | 0.44 | yes |
| `etlow_mux2_1` | A0 | 2 | 7 x 7 | 0_fall_delay | -0.87 % (0.735 ps) | 0.17 | yes |
| `etlow_mux2_1` | A1 | 2 | 7 x 7 | 0_rise_delay | -0.97 % (0.85 ps) | 0.19 | yes |
| `etlow_mux2_1` | S | 2 | 7 x 7 | 0_rise_delay | -0.97 % (0.591 ps) | 0.19 | yes |

## etlow_ss_125C_0v72

| Cell | Input | States | Grid | Worst table | Error | Of its bound | Written |
|---|---|---|---|---|---|---|---|
| `etlow_inv_1` | A | 1 | 9 x 8 | 0_rise_delay | -2.12 % (6.83 ps) | 0.42 | yes |
| `etlow_inv_4` | A | 1 | 14 x 9 | 0_rise_delay | -2.02 % (16.6 ps) | 0.40 | yes |
| `etlow_buf_1` | A | 1 | 7 x 7 | 0_fall_delay | -2.00 % (46.4 ps) | 0.40 | yes |
| `etlow_nand2_1` | A | 1 | 8 x 8 | 0_rise_slew | +2.36 % (2.72 ps) | 0.47 | yes |
| `etlow_nand2_1` | B | 1 | 8 x 7 | 0_rise_delay | -1.89 % (20.2 ps) | 0.38 | yes |
| `etlow_nor3_1` | A | 1 | 9 x 7 | 0_rise_delay | -2.09 % (15.3 ps) | 0.42 | yes |
| `etlow_nor3_1` | B | 1 | 9 x 7 | 0_rise_slew | +1.26 % (3.12 ps) | 0.25 | yes |
| `etlow_nor3_1` | C | 1 | 8 x 7 | 0_rise_slew | +1.49 % (4.13 ps) | 0.30 | yes |
| `etlow_a21oi_1` | A1 | 1 | 9 x 7 | 0_rise_slew | +1.48 % (6.1 ps) | 0.30 | yes |
| `etlow_a21oi_1` | A2 | 1 | 8 x 7 | 0_rise_slew | +1.88 % (4.97 ps) | 0.38 | yes |
| `etlow_a21oi_1` | B1 | 3 | 9 x 8 | 0_rise_delay | -2.08 % (9.59 ps) | 0.42 | yes |
| `etlow_mux2_1` | A0 | 2 | 7 x 7 | 0_fall_delay | -1.34 % (40.5 ps) | 0.27 | yes |
| `etlow_mux2_1` | A1 | 2 | 7 x 7 | 0_fall_delay | -1.20 % (36.7 ps) | 0.24 | yes |
| `etlow_mux2_1` | S | 2 | 7 x 7 | 0_fall_delay | -1.78 % (42.8 ps) | 0.36 | yes |

## etlow_ss_125C_1v08

| Cell | Input | States | Grid | Worst table | Error | Of its bound | Written |
|---|---|---|---|---|---|---|---|
| `etlow_inv_1` | A | 1 | 8 x 9 | 0_rise_delay | -2.23 % (2.21 ps) | 0.45 | yes |
| `etlow_inv_4` | A | 1 | 10 x 11 | 0_rise_delay | -1.72 % (0.869 ps) | 0.34 | yes |
| `etlow_buf_1` | A | 1 | 7 x 7 | 0_fall_delay | -1.39 % (4.74 ps) | 0.28 | yes |
| `etlow_nand2_1` | A | 1 | 7 x 7 | 0_rise_delay | -2.22 % (4.12 ps) | 0.44 | yes |
| `etlow_nand2_1` | B | 1 | 7 x 7 | 0_rise_delay | -1.70 % (4.68 ps) | 0.34 | yes |
| `etlow_nor3_1` | A | 1 | 8 x 7 | 0_rise_slew | +2.09 % (1.2 ps) | 0.42 | yes |
| `etlow_nor3_1` | B | 1 | 7 x 7 | 0_rise_delay | -1.91 % (4.84 ps) | 0.38 | yes |
| `etlow_nor3_1` | C | 1 | 7 x 7 | 0_rise_delay | -1.39 % (4.42 ps) | 0.28 | yes |
| `etlow_a21oi_1` | A1 | 1 | 7 x 7 | 0_rise_delay | -1.96 % (4.9 ps) | 0.39 | yes |
| `etlow_a21oi_1` | A2 | 1 | 7 x 7 | 0_rise_delay | -1.51 % (4.43 ps) | 0.30 | yes |
| `etlow_a21oi_1` | B1 | 3 | 8 x 8 | 0_rise_delay | -2.15 % (2.67 ps) | 0.43 | yes |
| `etlow_mux2_1` | A0 | 2 | 7 x 7 | 0_fall_delay | -1.01 % (5.03 ps) | 0.20 | yes |
| `etlow_mux2_1` | A1 | 2 | 7 x 7 | 0_fall_delay | -0.91 % (4.62 ps) | 0.18 | yes |
| `etlow_mux2_1` | S | 2 | 7 x 7 | 0_fall_delay | -1.19 % (4.35 ps) | 0.24 | yes |

## etlow_ss_125C_1v62

| Cell | Input | States | Grid | Worst table | Error | Of its bound | Written |
|---|---|---|---|---|---|---|---|
| `etlow_inv_1` | A | 1 | 9 x 12 | 0_rise_delay | -1.53 % (0.603 ps) | 0.30 | yes |
| `etlow_inv_4` | A | 1 | 10 x 11 | 0_rise_delay | -1.41 % (1.43 ps) | 0.28 | yes |
| `etlow_buf_1` | A | 1 | 7 x 7 | 0_fall_delay | -1.63 % (1.83 ps) | 0.33 | yes |
| `etlow_nand2_1` | A | 1 | 7 x 7 | 0_rise_delay | -2.40 % (3.46 ps) | 0.48 | yes |
| `etlow_nand2_1` | B | 1 | 7 x 7 | 0_rise_delay | -1.92 % (3.23 ps) | 0.38 | yes |
| `etlow_nor3_1` | A | 1 | 10 x 7 | 0_rise_delay | -1.98 % (0.802 ps) | 0.40 | yes |
| `etlow_nor3_1` | B | 1 | 8 x 7 | 0_rise_delay | -1.67 % (1.02 ps) | 0.33 | yes |
| `etlow_nor3_1` | C | 1 | 8 x 7 | 0_rise_delay | -1.41 % (1.14 ps) | 0.28 | yes |
| `etlow_a21oi_1` | A1 | 1 | 8 x 8 | 0_rise_delay | -1.84 % (1.07 ps) | 0.37 | yes |
| `etlow_a21oi_1` | A2 | 1 | 7 x 7 | 0_rise_delay | -2.14 % (1.85 ps) | 0.43 | yes |
| `etlow_a21oi_1` | B1 | 3 | 9 x 9 | 0_rise_delay | -1.82 % (0.881 ps) | 0.36 | yes |
| `etlow_mux2_1` | A0 | 2 | 7 x 7 | 0_fall_delay | -1.26 % (2.19 ps) | 0.25 | yes |
| `etlow_mux2_1` | A1 | 2 | 7 x 7 | 1_fall_delay | -1.12 % (1.97 ps) | 0.22 | yes |
| `etlow_mux2_1` | S | 2 | 7 x 7 | 0_fall_delay | -1.38 % (1.63 ps) | 0.28 | yes |

## etlow_ss_n40C_0v72

| Cell | Input | States | Grid | Worst table | Error | Of its bound | Written |
|---|---|---|---|---|---|---|---|
| `etlow_inv_1` | A | 1 | 13 x 7 | 0_fall_slew | +2.11 % (221 ps) | 0.42 | yes |
| `etlow_inv_4` | A | 1 | 15 x 8 | 0_fall_slew | -2.38 % (707 ps) | 0.48 | yes |
| `etlow_buf_1` | A | 1 | 7 x 7 | 0_rise_delay | -2.05 % (922 ps) | 0.41 | yes |
| `etlow_nand2_1` | A | 1 | 13 x 8 | 0_fall_slew | +2.23 % (228 ps) | 0.45 | yes |
| `etlow_nand2_1` | B | 1 | 11 x 7 | 0_fall_slew | -2.03 % (106 ps) | 0.41 | yes |
| `etlow_nor3_1` | A | 1 | 13 x 8 | 0_fall_slew | +2.16 % (198 ps) | 0.43 | yes |
| `etlow_nor3_1` | B | 1 | 9 x 7 | 0_fall_slew | -2.47 % (269 ps) | 0.49 | yes |
| `etlow_nor3_1` | C | 1 | 10 x 7 | 0_fall_slew | +1.64 % (126 ps) | 0.33 | yes |
| `etlow_a21oi_1` | A1 | 1 | 9 x 7 | 0_fall_slew | +2.27 % (133 ps) | 0.45 | yes |
| `etlow_a21oi_1` | A2 | 1 | 9 x 7 | 0_fall_delay | -1.72 % (2.5e+03 ps) | 0.34 | yes |
| `etlow_a21oi_1` | B1 | 3 | 11 x 8 | 2_fall_slew | +2.23 % (54.8 ps) | 0.45 | yes |
| `etlow_mux2_1` | A0 | 2 | 7 x 7 | 0_rise_delay | -0.77 % (1.42e+03 ps) | 0.15 | yes |
| `etlow_mux2_1` | A1 | 2 | 7 x 7 | 0_rise_delay | -1.28 % (1.2e+03 ps) | 0.26 | yes |
| `etlow_mux2_1` | S | 2 | 8 x 7 | 0_rise_delay | -1.16 % (899 ps) | 0.23 | yes |

## etlow_ss_n40C_1v08

| Cell | Input | States | Grid | Worst table | Error | Of its bound | Written |
|---|---|---|---|---|---|---|---|
| `etlow_inv_1` | A | 1 | 8 x 7 | 0_fall_slew | +1.76 % (0.498 ps) | 0.25 | yes |
| `etlow_inv_4` | A | 1 | 9 x 7 | 0_rise_slew | +2.00 % (1.36 ps) | 0.40 | yes |
| `etlow_buf_1` | A | 1 | 7 x 7 | 0_rise_delay | -0.71 % (5.42 ps) | 0.14 | yes |
| `etlow_nand2_1` | A | 1 | 8 x 7 | 0_fall_slew | +1.57 % (0.663 ps) | 0.31 | yes |
| `etlow_nand2_1` | B | 1 | 7 x 7 | 0_fall_slew | -0.85 % (0.384 ps) | 0.17 | yes |
| `etlow_nor3_1` | A | 1 | 7 x 7 | 0_fall_slew | -2.09 % (2.09 ps) | 0.42 | yes |
| `etlow_nor3_1` | B | 1 | 7 x 7 | 0_fall_slew | -0.98 % (1.1 ps) | 0.20 | yes |
| `etlow_nor3_1` | C | 1 | 7 x 7 | 0_fall_slew | +1.38 % (2.11 ps) | 0.28 | yes |
| `etlow_a21oi_1` | A1 | 1 | 7 x 7 | 0_fall_slew | +1.52 % (2.22 ps) | 0.30 | yes |
| `etlow_a21oi_1` | A2 | 1 | 7 x 7 | 0_fall_delay | -0.65 % (4.64 ps) | 0.13 | yes |
| `etlow_a21oi_1` | B1 | 3 | 7 x 7 | 0_fall_slew | +1.46 % (0.813 ps) | 0.29 | yes |
| `etlow_mux2_1` | A0 | 2 | 7 x 7 | 0_rise_delay | -0.41 % (4.27 ps) | 0.08 | yes |
| `etlow_mux2_1` | A1 | 2 | 7 x 7 | 0_rise_delay | -0.46 % (4.65 ps) | 0.09 | yes |
| `etlow_mux2_1` | S | 2 | 7 x 7 | 0_fall_slew | +0.82 % (0.551 ps) | 0.16 | yes |

## etlow_ss_n40C_1v62

| Cell | Input | States | Grid | Worst table | Error | Of its bound | Written |
|---|---|---|---|---|---|---|---|
| `etlow_inv_1` | A | 1 | 7 x 7 | 0_fall_delay | -1.56 % (1.36 ps) | 0.31 | yes |
| `etlow_inv_4` | A | 1 | 7 x 7 | 0_fall_delay | -2.09 % (1.24 ps) | 0.42 | yes |
| `etlow_buf_1` | A | 1 | 7 x 7 | 0_rise_delay | -0.85 % (1.13 ps) | 0.17 | yes |
| `etlow_nand2_1` | A | 1 | 7 x 7 | 0_fall_delay | -1.50 % (1.07 ps) | 0.30 | yes |
| `etlow_nand2_1` | B | 1 | 7 x 7 | 0_fall_delay | -1.01 % (0.743 ps) | 0.20 | yes |
| `etlow_nor3_1` | A | 1 | 7 x 7 | 0_rise_delay | -1.12 % (1.05 ps) | 0.22 | yes |
| `etlow_nor3_1` | B | 1 | 7 x 7 | 0_fall_slew | +0.75 % (0.472 ps) | 0.15 | yes |
| `etlow_nor3_1` | C | 1 | 7 x 7 | 0_rise_delay | -0.50 % (0.701 ps) | 0.10 | yes |
| `etlow_a21oi_1` | A1 | 1 | 7 x 7 | 0_fall_delay | -0.87 % (1.14 ps) | 0.17 | yes |
| `etlow_a21oi_1` | A2 | 1 | 7 x 7 | 0_rise_delay | -0.53 % (0.705 ps) | 0.11 | yes |
| `etlow_a21oi_1` | B1 | 3 | 7 x 7 | 0_rise_delay | -1.20 % (1.14 ps) | 0.24 | yes |
| `etlow_mux2_1` | A0 | 2 | 7 x 7 | 0_rise_delay | -0.55 % (1.06 ps) | 0.11 | yes |
| `etlow_mux2_1` | A1 | 2 | 7 x 7 | 0_rise_delay | -0.59 % (1.12 ps) | 0.12 | yes |
| `etlow_mux2_1` | S | 2 | 7 x 7 | 0_rise_delay | -0.74 % (1.13 ps) | 0.15 | yes |

## Distance from the twins at 1.8 V

Our cells use other devices and sizes than their sky130_fd_sc_hd twins, so this distance is reported and not gated. It is the median of |ours - twin| / twin over the delay and slew entries of the groups without `when`, at our grid points inside the twin's range, with the twin's table (`twins_tt_025C_1v80.lib`, characterised by our own decks) interpolated bilinearly.

| Cell | Twin | Median distance |
|---|---|---|
| `etlow_inv_1` | `sky130_fd_sc_hd__inv_1` | 39.3 % |
| `etlow_inv_4` | `sky130_fd_sc_hd__inv_4` | 37.1 % |
| `etlow_buf_1` | `sky130_fd_sc_hd__buf_1` | 24.2 % |
| `etlow_nand2_1` | `sky130_fd_sc_hd__nand2_1` | 28.3 % |
| `etlow_nor3_1` | `sky130_fd_sc_hd__nor3_1` | 83.7 % |
| `etlow_a21oi_1` | `sky130_fd_sc_hd__a21oi_1` | 65.4 % |
| `etlow_mux2_1` | `sky130_fd_sc_hd__mux2_1` | 44.0 % |

## Temperature of the slow and fast libraries

No single temperature is slowest for every arc, so each slow and fast library is written at both ends of the range. The table gives, per default delay table, the temperature at which the arc is slower (slow libraries) or faster (fast libraries), over the grid points of the -40 C library that lie inside the index of the 125 C one, with the 125 C table interpolated bilinearly. Arcs whose worst temperature differs from that of most arcs of the same library pair are named below it.

### `nom`, slow: etlow_ss_n40C_1v62 against etlow_ss_125C_1v62

| Cell | Input | Sense | Table | Slower at |
|---|---|---|---|---|
| `etlow_inv_1` | A | negative_unate | cell_rise | -40 C |
| `etlow_inv_1` | A | negative_unate | cell_fall | 125 C |
| `etlow_inv_4` | A | negative_unate | cell_rise | -40 C |
| `etlow_inv_4` | A | negative_unate | cell_fall | 125 C |
| `etlow_buf_1` | A | positive_unate | cell_rise | -40 C at 10 of 49 points, else 125 C |
| `etlow_buf_1` | A | positive_unate | cell_fall | -40 C at 28 of 49 points, else 125 C |
| `etlow_nand2_1` | A | negative_unate | cell_rise | -40 C |
| `etlow_nand2_1` | A | negative_unate | cell_fall | 125 C |
| `etlow_nand2_1` | B | negative_unate | cell_rise | -40 C |
| `etlow_nand2_1` | B | negative_unate | cell_fall | -40 C at 2 of 49 points, else 125 C |
| `etlow_nor3_1` | A | negative_unate | cell_rise | -40 C |
| `etlow_nor3_1` | A | negative_unate | cell_fall | 125 C |
| `etlow_nor3_1` | B | negative_unate | cell_rise | -40 C |
| `etlow_nor3_1` | B | negative_unate | cell_fall | 125 C |
| `etlow_nor3_1` | C | negative_unate | cell_rise | -40 C |
| `etlow_nor3_1` | C | negative_unate | cell_fall | 125 C |
| `etlow_a21oi_1` | A1 | negative_unate | cell_rise | -40 C |
| `etlow_a21oi_1` | A1 | negative_unate | cell_fall | 125 C |
| `etlow_a21oi_1` | A2 | negative_unate | cell_rise | -40 C |
| `etlow_a21oi_1` | A2 | negative_unate | cell_fall | 125 C |
| `etlow_a21oi_1` | B1 | negative_unate | cell_rise | -40 C |
| `etlow_a21oi_1` | B1 | negative_unate | cell_fall | 125 C |
| `etlow_mux2_1` | A0 | positive_unate | cell_rise | 125 C |
| `etlow_mux2_1` | A0 | positive_unate | cell_fall | -40 C at 37 of 49 points, else 125 C |
| `etlow_mux2_1` | A1 | positive_unate | cell_rise | 125 C |
| `etlow_mux2_1` | A1 | positive_unate | cell_fall | -40 C at 37 of 49 points, else 125 C |
| `etlow_mux2_1` | S | positive_unate | cell_rise | 125 C |
| `etlow_mux2_1` | S | positive_unate | cell_fall | -40 C at 37 of 49 points, else 125 C |
| `etlow_mux2_1` | S | negative_unate | cell_rise | -40 C |
| `etlow_mux2_1` | S | negative_unate | cell_fall | 125 C |

Most tables: 125 C. Others: `etlow_inv_1` A cell_rise (-40 C); `etlow_inv_4` A cell_rise (-40 C); `etlow_buf_1` A cell_rise (-40 C at 10 of 49 points, else 125 C); `etlow_buf_1` A cell_fall (-40 C at 28 of 49 points, else 125 C); `etlow_nand2_1` A cell_rise (-40 C); `etlow_nand2_1` B cell_rise (-40 C); `etlow_nand2_1` B cell_fall (-40 C at 2 of 49 points, else 125 C); `etlow_nor3_1` A cell_rise (-40 C); `etlow_nor3_1` B cell_rise (-40 C); `etlow_nor3_1` C cell_rise (-40 C); `etlow_a21oi_1` A1 cell_rise (-40 C); `etlow_a21oi_1` A2 cell_rise (-40 C); `etlow_a21oi_1` B1 cell_rise (-40 C); `etlow_mux2_1` A0 cell_fall (-40 C at 37 of 49 points, else 125 C); `etlow_mux2_1` A1 cell_fall (-40 C at 37 of 49 points, else 125 C); `etlow_mux2_1` S positive_unate cell_fall (-40 C at 37 of 49 points, else 125 C); `etlow_mux2_1` S negative_unate cell_rise (-40 C).

### `nom`, fast: etlow_ff_n40C_1v98 against etlow_ff_125C_1v98

| Cell | Input | Sense | Table | Faster at |
|---|---|---|---|---|
| `etlow_inv_1` | A | negative_unate | cell_rise | 125 C |
| `etlow_inv_1` | A | negative_unate | cell_fall | -40 C |
| `etlow_inv_4` | A | negative_unate | cell_rise | 125 C |
| `etlow_inv_4` | A | negative_unate | cell_fall | -40 C |
| `etlow_buf_1` | A | positive_unate | cell_rise | -40 C |
| `etlow_buf_1` | A | positive_unate | cell_fall | -40 C at 27 of 42 points, else 125 C |
| `etlow_nand2_1` | A | negative_unate | cell_rise | 125 C |
| `etlow_nand2_1` | A | negative_unate | cell_fall | -40 C |
| `etlow_nand2_1` | B | negative_unate | cell_rise | 125 C |
| `etlow_nand2_1` | B | negative_unate | cell_fall | -40 C |
| `etlow_nor3_1` | A | negative_unate | cell_rise | 125 C |
| `etlow_nor3_1` | A | negative_unate | cell_fall | -40 C |
| `etlow_nor3_1` | B | negative_unate | cell_rise | 125 C |
| `etlow_nor3_1` | B | negative_unate | cell_fall | -40 C |
| `etlow_nor3_1` | C | negative_unate | cell_rise | 125 C |
| `etlow_nor3_1` | C | negative_unate | cell_fall | -40 C |
| `etlow_a21oi_1` | A1 | negative_unate | cell_rise | 125 C |
| `etlow_a21oi_1` | A1 | negative_unate | cell_fall | -40 C |
| `etlow_a21oi_1` | A2 | negative_unate | cell_rise | 125 C |
| `etlow_a21oi_1` | A2 | negative_unate | cell_fall | -40 C |
| `etlow_a21oi_1` | B1 | negative_unate | cell_rise | 125 C |
| `etlow_a21oi_1` | B1 | negative_unate | cell_fall | -40 C |
| `etlow_mux2_1` | A0 | positive_unate | cell_rise | -40 C |
| `etlow_mux2_1` | A0 | positive_unate | cell_fall | -40 C at 30 of 42 points, else 125 C |
| `etlow_mux2_1` | A1 | positive_unate | cell_rise | -40 C |
| `etlow_mux2_1` | A1 | positive_unate | cell_fall | -40 C at 28 of 42 points, else 125 C |
| `etlow_mux2_1` | S | positive_unate | cell_rise | -40 C |
| `etlow_mux2_1` | S | positive_unate | cell_fall | -40 C at 27 of 42 points, else 125 C |
| `etlow_mux2_1` | S | negative_unate | cell_rise | -40 C at 3 of 42 points, else 125 C |
| `etlow_mux2_1` | S | negative_unate | cell_fall | -40 C |

Most tables: -40 C. Others: `etlow_inv_1` A cell_rise (125 C); `etlow_inv_4` A cell_rise (125 C); `etlow_buf_1` A cell_fall (-40 C at 27 of 42 points, else 125 C); `etlow_nand2_1` A cell_rise (125 C); `etlow_nand2_1` B cell_rise (125 C); `etlow_nor3_1` A cell_rise (125 C); `etlow_nor3_1` B cell_rise (125 C); `etlow_nor3_1` C cell_rise (125 C); `etlow_a21oi_1` A1 cell_rise (125 C); `etlow_a21oi_1` A2 cell_rise (125 C); `etlow_a21oi_1` B1 cell_rise (125 C); `etlow_mux2_1` A0 cell_fall (-40 C at 30 of 42 points, else 125 C); `etlow_mux2_1` A1 cell_fall (-40 C at 28 of 42 points, else 125 C); `etlow_mux2_1` S positive_unate cell_fall (-40 C at 27 of 42 points, else 125 C); `etlow_mux2_1` S negative_unate cell_rise (-40 C at 3 of 42 points, else 125 C).

### `mid`, slow: etlow_ss_n40C_1v08 against etlow_ss_125C_1v08

| Cell | Input | Sense | Table | Slower at |
|---|---|---|---|---|
| `etlow_inv_1` | A | negative_unate | cell_rise | -40 C |
| `etlow_inv_1` | A | negative_unate | cell_fall | -40 C at 35 of 49 points, else 125 C |
| `etlow_inv_4` | A | negative_unate | cell_rise | -40 C |
| `etlow_inv_4` | A | negative_unate | cell_fall | -40 C at 36 of 56 points, else 125 C |
| `etlow_buf_1` | A | positive_unate | cell_rise | -40 C |
| `etlow_buf_1` | A | positive_unate | cell_fall | -40 C |
| `etlow_nand2_1` | A | negative_unate | cell_rise | -40 C |
| `etlow_nand2_1` | A | negative_unate | cell_fall | -40 C at 33 of 49 points, else 125 C |
| `etlow_nand2_1` | B | negative_unate | cell_rise | -40 C |
| `etlow_nand2_1` | B | negative_unate | cell_fall | -40 C at 22 of 42 points, else 125 C |
| `etlow_nor3_1` | A | negative_unate | cell_rise | -40 C |
| `etlow_nor3_1` | A | negative_unate | cell_fall | -40 C at 19 of 42 points, else 125 C |
| `etlow_nor3_1` | B | negative_unate | cell_rise | -40 C |
| `etlow_nor3_1` | B | negative_unate | cell_fall | 125 C |
| `etlow_nor3_1` | C | negative_unate | cell_rise | -40 C |
| `etlow_nor3_1` | C | negative_unate | cell_fall | 125 C |
| `etlow_a21oi_1` | A1 | negative_unate | cell_rise | -40 C |
| `etlow_a21oi_1` | A1 | negative_unate | cell_fall | 125 C |
| `etlow_a21oi_1` | A2 | negative_unate | cell_rise | -40 C |
| `etlow_a21oi_1` | A2 | negative_unate | cell_fall | 125 C |
| `etlow_a21oi_1` | B1 | negative_unate | cell_rise | -40 C |
| `etlow_a21oi_1` | B1 | negative_unate | cell_fall | -40 C at 22 of 42 points, else 125 C |
| `etlow_mux2_1` | A0 | positive_unate | cell_rise | -40 C |
| `etlow_mux2_1` | A0 | positive_unate | cell_fall | -40 C |
| `etlow_mux2_1` | A1 | positive_unate | cell_rise | -40 C |
| `etlow_mux2_1` | A1 | positive_unate | cell_fall | -40 C |
| `etlow_mux2_1` | S | positive_unate | cell_rise | -40 C |
| `etlow_mux2_1` | S | positive_unate | cell_fall | -40 C |
| `etlow_mux2_1` | S | negative_unate | cell_rise | -40 C |
| `etlow_mux2_1` | S | negative_unate | cell_fall | -40 C |

Most tables: -40 C. Others: `etlow_inv_1` A cell_fall (-40 C at 35 of 49 points, else 125 C); `etlow_inv_4` A cell_fall (-40 C at 36 of 56 points, else 125 C); `etlow_nand2_1` A cell_fall (-40 C at 33 of 49 points, else 125 C); `etlow_nand2_1` B cell_fall (-40 C at 22 of 42 points, else 125 C); `etlow_nor3_1` A cell_fall (-40 C at 19 of 42 points, else 125 C); `etlow_nor3_1` B cell_fall (125 C); `etlow_nor3_1` C cell_fall (125 C); `etlow_a21oi_1` A1 cell_fall (125 C); `etlow_a21oi_1` A2 cell_fall (125 C); `etlow_a21oi_1` B1 cell_fall (-40 C at 22 of 42 points, else 125 C).

### `mid`, fast: etlow_ff_n40C_1v32 against etlow_ff_125C_1v32

| Cell | Input | Sense | Table | Faster at |
|---|---|---|---|---|
| `etlow_inv_1` | A | negative_unate | cell_rise | 125 C |
| `etlow_inv_1` | A | negative_unate | cell_fall | -40 C at 35 of 49 points, else 125 C |
| `etlow_inv_4` | A | negative_unate | cell_rise | 125 C |
| `etlow_inv_4` | A | negative_unate | cell_fall | -40 C at 32 of 49 points, else 125 C |
| `etlow_buf_1` | A | positive_unate | cell_rise | -40 C at 14 of 49 points, else 125 C |
| `etlow_buf_1` | A | positive_unate | cell_fall | -40 C at 7 of 49 points, else 125 C |
| `etlow_nand2_1` | A | negative_unate | cell_rise | 125 C |
| `etlow_nand2_1` | A | negative_unate | cell_fall | -40 C at 39 of 49 points, else 125 C |
| `etlow_nand2_1` | B | negative_unate | cell_rise | 125 C |
| `etlow_nand2_1` | B | negative_unate | cell_fall | -40 C at 41 of 49 points, else 125 C |
| `etlow_nor3_1` | A | negative_unate | cell_rise | 125 C |
| `etlow_nor3_1` | A | negative_unate | cell_fall | -40 C |
| `etlow_nor3_1` | B | negative_unate | cell_rise | 125 C |
| `etlow_nor3_1` | B | negative_unate | cell_fall | -40 C |
| `etlow_nor3_1` | C | negative_unate | cell_rise | 125 C |
| `etlow_nor3_1` | C | negative_unate | cell_fall | -40 C |
| `etlow_a21oi_1` | A1 | negative_unate | cell_rise | 125 C |
| `etlow_a21oi_1` | A1 | negative_unate | cell_fall | -40 C |
| `etlow_a21oi_1` | A2 | negative_unate | cell_rise | 125 C |
| `etlow_a21oi_1` | A2 | negative_unate | cell_fall | -40 C |
| `etlow_a21oi_1` | B1 | negative_unate | cell_rise | 125 C |
| `etlow_a21oi_1` | B1 | negative_unate | cell_fall | -40 C |
| `etlow_mux2_1` | A0 | positive_unate | cell_rise | -40 C at 15 of 49 points, else 125 C |
| `etlow_mux2_1` | A0 | positive_unate | cell_fall | 125 C |
| `etlow_mux2_1` | A1 | positive_unate | cell_rise | -40 C at 10 of 49 points, else 125 C |
| `etlow_mux2_1` | A1 | positive_unate | cell_fall | 125 C |
| `etlow_mux2_1` | S | positive_unate | cell_rise | -40 C at 23 of 49 points, else 125 C |
| `etlow_mux2_1` | S | positive_unate | cell_fall | -40 C at 3 of 49 points, else 125 C |
| `etlow_mux2_1` | S | negative_unate | cell_rise | 125 C |
| `etlow_mux2_1` | S | negative_unate | cell_fall | -40 C at 28 of 49 points, else 125 C |

Most tables: 125 C. Others: `etlow_inv_1` A cell_fall (-40 C at 35 of 49 points, else 125 C); `etlow_inv_4` A cell_fall (-40 C at 32 of 49 points, else 125 C); `etlow_buf_1` A cell_rise (-40 C at 14 of 49 points, else 125 C); `etlow_buf_1` A cell_fall (-40 C at 7 of 49 points, else 125 C); `etlow_nand2_1` A cell_fall (-40 C at 39 of 49 points, else 125 C); `etlow_nand2_1` B cell_fall (-40 C at 41 of 49 points, else 125 C); `etlow_nor3_1` A cell_fall (-40 C); `etlow_nor3_1` B cell_fall (-40 C); `etlow_nor3_1` C cell_fall (-40 C); `etlow_a21oi_1` A1 cell_fall (-40 C); `etlow_a21oi_1` A2 cell_fall (-40 C); `etlow_a21oi_1` B1 cell_fall (-40 C); `etlow_mux2_1` A0 cell_rise (-40 C at 15 of 49 points, else 125 C); `etlow_mux2_1` A1 cell_rise (-40 C at 10 of 49 points, else 125 C); `etlow_mux2_1` S positive_unate cell_rise (-40 C at 23 of 49 points, else 125 C); `etlow_mux2_1` S positive_unate cell_fall (-40 C at 3 of 49 points, else 125 C); `etlow_mux2_1` S negative_unate cell_fall (-40 C at 28 of 49 points, else 125 C).

### `near`, slow: etlow_ss_n40C_0v72 against etlow_ss_125C_0v72

| Cell | Input | Sense | Table | Slower at |
|---|---|---|---|---|
| `etlow_inv_1` | A | negative_unate | cell_rise | -40 C |
| `etlow_inv_1` | A | negative_unate | cell_fall | -40 C |
| `etlow_inv_4` | A | negative_unate | cell_rise | -40 C |
| `etlow_inv_4` | A | negative_unate | cell_fall | -40 C |
| `etlow_buf_1` | A | positive_unate | cell_rise | -40 C |
| `etlow_buf_1` | A | positive_unate | cell_fall | -40 C |
| `etlow_nand2_1` | A | negative_unate | cell_rise | -40 C |
| `etlow_nand2_1` | A | negative_unate | cell_fall | -40 C |
| `etlow_nand2_1` | B | negative_unate | cell_rise | -40 C |
| `etlow_nand2_1` | B | negative_unate | cell_fall | -40 C |
| `etlow_nor3_1` | A | negative_unate | cell_rise | -40 C |
| `etlow_nor3_1` | A | negative_unate | cell_fall | -40 C |
| `etlow_nor3_1` | B | negative_unate | cell_rise | -40 C |
| `etlow_nor3_1` | B | negative_unate | cell_fall | -40 C |
| `etlow_nor3_1` | C | negative_unate | cell_rise | -40 C |
| `etlow_nor3_1` | C | negative_unate | cell_fall | -40 C |
| `etlow_a21oi_1` | A1 | negative_unate | cell_rise | -40 C |
| `etlow_a21oi_1` | A1 | negative_unate | cell_fall | -40 C |
| `etlow_a21oi_1` | A2 | negative_unate | cell_rise | -40 C |
| `etlow_a21oi_1` | A2 | negative_unate | cell_fall | -40 C |
| `etlow_a21oi_1` | B1 | negative_unate | cell_rise | -40 C |
| `etlow_a21oi_1` | B1 | negative_unate | cell_fall | -40 C |
| `etlow_mux2_1` | A0 | positive_unate | cell_rise | -40 C |
| `etlow_mux2_1` | A0 | positive_unate | cell_fall | -40 C |
| `etlow_mux2_1` | A1 | positive_unate | cell_rise | -40 C |
| `etlow_mux2_1` | A1 | positive_unate | cell_fall | -40 C |
| `etlow_mux2_1` | S | positive_unate | cell_rise | -40 C |
| `etlow_mux2_1` | S | positive_unate | cell_fall | -40 C |
| `etlow_mux2_1` | S | negative_unate | cell_rise | -40 C |
| `etlow_mux2_1` | S | negative_unate | cell_fall | -40 C |

Most tables: -40 C. Others: none.

### `near`, fast: etlow_ff_n40C_0v88 against etlow_ff_125C_0v88

| Cell | Input | Sense | Table | Faster at |
|---|---|---|---|---|
| `etlow_inv_1` | A | negative_unate | cell_rise | 125 C |
| `etlow_inv_1` | A | negative_unate | cell_fall | 125 C |
| `etlow_inv_4` | A | negative_unate | cell_rise | 125 C |
| `etlow_inv_4` | A | negative_unate | cell_fall | 125 C |
| `etlow_buf_1` | A | positive_unate | cell_rise | 125 C |
| `etlow_buf_1` | A | positive_unate | cell_fall | 125 C |
| `etlow_nand2_1` | A | negative_unate | cell_rise | 125 C |
| `etlow_nand2_1` | A | negative_unate | cell_fall | 125 C |
| `etlow_nand2_1` | B | negative_unate | cell_rise | 125 C |
| `etlow_nand2_1` | B | negative_unate | cell_fall | 125 C |
| `etlow_nor3_1` | A | negative_unate | cell_rise | 125 C |
| `etlow_nor3_1` | A | negative_unate | cell_fall | 125 C |
| `etlow_nor3_1` | B | negative_unate | cell_rise | 125 C |
| `etlow_nor3_1` | B | negative_unate | cell_fall | -40 C at 28 of 35 points, else 125 C |
| `etlow_nor3_1` | C | negative_unate | cell_rise | 125 C |
| `etlow_nor3_1` | C | negative_unate | cell_fall | -40 C |
| `etlow_a21oi_1` | A1 | negative_unate | cell_rise | 125 C |
| `etlow_a21oi_1` | A1 | negative_unate | cell_fall | -40 C at 22 of 35 points, else 125 C |
| `etlow_a21oi_1` | A2 | negative_unate | cell_rise | 125 C |
| `etlow_a21oi_1` | A2 | negative_unate | cell_fall | -40 C at 20 of 35 points, else 125 C |
| `etlow_a21oi_1` | B1 | negative_unate | cell_rise | 125 C |
| `etlow_a21oi_1` | B1 | negative_unate | cell_fall | 125 C |
| `etlow_mux2_1` | A0 | positive_unate | cell_rise | 125 C |
| `etlow_mux2_1` | A0 | positive_unate | cell_fall | 125 C |
| `etlow_mux2_1` | A1 | positive_unate | cell_rise | 125 C |
| `etlow_mux2_1` | A1 | positive_unate | cell_fall | 125 C |
| `etlow_mux2_1` | S | positive_unate | cell_rise | 125 C |
| `etlow_mux2_1` | S | positive_unate | cell_fall | 125 C |
| `etlow_mux2_1` | S | negative_unate | cell_rise | 125 C |
| `etlow_mux2_1` | S | negative_unate | cell_fall | 125 C |

Most tables: 125 C. Others: `etlow_nor3_1` B cell_fall (-40 C at 28 of 35 points, else 125 C); `etlow_nor3_1` C cell_fall (-40 C); `etlow_a21oi_1` A1 cell_fall (-40 C at 22 of 35 points, else 125 C); `etlow_a21oi_1` A2 cell_fall (-40 C at 20 of 35 points, else 125 C).

