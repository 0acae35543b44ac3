<!-- etlow report wrote this report from lib/ (commit 88fc2c1) -->
# Cell accuracy

Every table of every arc is compared with fresh ngspice runs at one and two thirds of every interval of its index in both axes, after refinement. The bound is 5 % or 2 ps, whichever is larger. The figure below is the worst of the four tables (delay and slew, rise and fall) of each input, over all its side states.

## etlow_tt_025C_0v80

| Cell | Input | States | Grid | Worst table | Error | Of its bound | Written |
|---|---|---|---|---|---|---|---|
| `etlow_inv_1` | A | 1 | 8 x 7 | 0_fall_slew | -2.25 % (4.68 ps) | 0.45 | yes |
| `etlow_inv_4` | A | 1 | 11 x 8 | 0_fall_slew | -2.60 % (11.2 ps) | 0.52 | yes |
| `etlow_buf_1` | A | 1 | 7 x 7 | 0_rise_delay | -0.67 % (6.38 ps) | 0.13 | yes |
| `etlow_nand2_1` | A | 1 | 8 x 7 | 0_fall_slew | +1.50 % (3.15 ps) | 0.30 | yes |
| `etlow_nand2_1` | B | 1 | 7 x 7 | 0_rise_slew | -1.21 % (4.56 ps) | 0.24 | yes |
| `etlow_nor3_1` | A | 1 | 8 x 7 | 0_fall_slew | +1.91 % (5.97 ps) | 0.38 | yes |
| `etlow_nor3_1` | B | 1 | 7 x 7 | 0_fall_slew | -1.27 % (5.82 ps) | 0.25 | yes |
| `etlow_nor3_1` | C | 1 | 7 x 7 | 0_fall_slew | -1.20 % (7.09 ps) | 0.24 | yes |
| `etlow_a21oi_1` | A1 | 1 | 7 x 7 | 0_fall_slew | -1.53 % (5.88 ps) | 0.31 | yes |
| `etlow_a21oi_1` | A2 | 1 | 7 x 7 | 0_fall_delay | -0.76 % (9.3 ps) | 0.15 | yes |
| `etlow_a21oi_1` | B1 | 3 | 7 x 7 | 0_fall_slew | +1.67 % (3.4 ps) | 0.33 | yes |
| `etlow_mux2_1` | A0 | 2 | 7 x 7 | 0_rise_delay | -0.67 % (12.5 ps) | 0.13 | yes |
| `etlow_mux2_1` | A1 | 2 | 7 x 7 | 0_rise_delay | -0.84 % (14.9 ps) | 0.17 | yes |
| `etlow_mux2_1` | S | 2 | 7 x 7 | 0_fall_slew | -0.70 % (2.26 ps) | 0.14 | yes |

## etlow_tt_025C_1v20

| Cell | Input | States | Grid | Worst table | Error | Of its bound | Written |
|---|---|---|---|---|---|---|---|
| `etlow_inv_1` | A | 1 | 7 x 7 | 0_fall_slew | -2.35 % (0.852 ps) | 0.43 | yes |
| `etlow_inv_4` | A | 1 | 8 x 8 | 0_fall_slew | -2.18 % (1.16 ps) | 0.44 | yes |
| `etlow_buf_1` | A | 1 | 7 x 7 | 0_fall_delay | -0.77 % (1.93 ps) | 0.15 | yes |
| `etlow_nand2_1` | A | 1 | 7 x 7 | 0_fall_slew | -1.90 % (1.15 ps) | 0.38 | yes |
| `etlow_nand2_1` | B | 1 | 7 x 7 | 0_rise_slew | +1.09 % (0.478 ps) | 0.22 | yes |
| `etlow_nor3_1` | A | 1 | 7 x 7 | 0_rise_slew | +1.68 % (0.685 ps) | 0.34 | yes |
| `etlow_nor3_1` | B | 1 | 7 x 7 | 0_fall_slew | +0.78 % (0.841 ps) | 0.16 | yes |
| `etlow_nor3_1` | C | 1 | 7 x 7 | 0_rise_delay | -0.73 % (1.25 ps) | 0.15 | yes |
| `etlow_a21oi_1` | A1 | 1 | 7 x 7 | 0_fall_slew | +1.25 % (0.957 ps) | 0.25 | yes |
| `etlow_a21oi_1` | A2 | 1 | 7 x 7 | 0_rise_delay | -0.67 % (1.56 ps) | 0.13 | yes |
| `etlow_a21oi_1` | B1 | 3 | 7 x 7 | 2_fall_slew | -1.46 % (0.916 ps) | 0.29 | yes |
| `etlow_mux2_1` | A0 | 2 | 7 x 7 | 0_fall_delay | -0.57 % (2.04 ps) | 0.11 | yes |
| `etlow_mux2_1` | A1 | 2 | 7 x 7 | 0_rise_delay | -0.56 % (2.05 ps) | 0.11 | yes |
| `etlow_mux2_1` | S | 2 | 7 x 7 | 0_fall_delay | -0.62 % (1.82 ps) | 0.12 | yes |

## etlow_tt_025C_1v80

| Cell | Input | States | Grid | Worst table | Error | Of its bound | Written |
|---|---|---|---|---|---|---|---|
| `etlow_inv_1` | A | 1 | 7 x 7 | 0_rise_delay | -2.36 % (1.55 ps) | 0.47 | yes |
| `etlow_inv_4` | A | 1 | 9 x 9 | 0_fall_delay | -2.06 % (0.763 ps) | 0.38 | yes |
| `etlow_buf_1` | A | 1 | 7 x 7 | 0_rise_delay | -1.29 % (1.2 ps) | 0.26 | yes |
| `etlow_nand2_1` | A | 1 | 7 x 7 | 0_fall_delay | -2.08 % (1.59 ps) | 0.42 | yes |
| `etlow_nand2_1` | B | 1 | 7 x 7 | 0_fall_delay | -1.70 % (0.803 ps) | 0.34 | yes |
| `etlow_nor3_1` | A | 1 | 8 x 9 | 0_rise_delay | -1.57 % (0.846 ps) | 0.31 | yes |
| `etlow_nor3_1` | B | 1 | 7 x 7 | 0_rise_delay | -1.76 % (0.983 ps) | 0.35 | yes |
| `etlow_nor3_1` | C | 1 | 7 x 7 | 0_rise_delay | -1.50 % (1.1 ps) | 0.30 | yes |
| `etlow_a21oi_1` | A1 | 1 | 7 x 7 | 0_rise_delay | -1.70 % (0.918 ps) | 0.34 | yes |
| `etlow_a21oi_1` | A2 | 1 | 7 x 7 | 0_rise_delay | -1.41 % (1.01 ps) | 0.28 | yes |
| `etlow_a21oi_1` | B1 | 3 | 8 x 10 | 0_rise_delay | -1.46 % (0.651 ps) | 0.29 | yes |
| `etlow_mux2_1` | A0 | 2 | 7 x 7 | 1_fall_delay | -1.01 % (1.22 ps) | 0.20 | yes |
| `etlow_mux2_1` | A1 | 2 | 7 x 7 | 0_rise_delay | -0.99 % (1.41 ps) | 0.20 | yes |
| `etlow_mux2_1` | S | 2 | 7 x 7 | 0_rise_delay | -1.02 % (0.986 ps) | 0.20 | yes |

## etlow_ff_125C_0v88

| Cell | Input | States | Grid | Worst table | Error | Of its bound | Written |
|---|---|---|---|---|---|---|---|
| `etlow_inv_1` | A | 1 | 12 x 13 | 0_fall_slew | -2.64 % (1.63 ps) | 0.53 | yes |
| `etlow_inv_4` | A | 1 | 13 x 15 | 0_fall_slew | -1.78 % (1.03 ps) | 0.36 | yes |
| `etlow_buf_1` | A | 1 | 7 x 7 | 0_fall_delay | -2.27 % (7.62 ps) | 0.45 | yes |
| `etlow_nand2_1` | A | 1 | 9 x 10 | 0_rise_delay | -2.30 % (2.05 ps) | 0.46 | yes |
| `etlow_nand2_1` | B | 1 | 8 x 8 | 0_rise_delay | -2.37 % (4.07 ps) | 0.47 | yes |
| `etlow_nor3_1` | A | 1 | 14 x 10 | 0_rise_delay | -1.94 % (4.55 ps) | 0.39 | yes |
| `etlow_nor3_1` | B | 1 | 8 x 7 | 0_rise_delay | -2.29 % (4.14 ps) | 0.46 | yes |
| `etlow_nor3_1` | C | 1 | 8 x 7 | 0_rise_delay | -1.47 % (3.48 ps) | 0.29 | yes |
| `etlow_a21oi_1` | A1 | 1 | 9 x 8 | 0_rise_delay | -1.44 % (2.86 ps) | 0.29 | yes |
| `etlow_a21oi_1` | A2 | 1 | 8 x 8 | 0_rise_delay | -1.82 % (3.72 ps) | 0.36 | yes |
| `etlow_a21oi_1` | B1 | 3 | 12 x 11 | 0_rise_delay | -2.91 % (0.826 ps) | 0.41 | yes |
| `etlow_mux2_1` | A0 | 2 | 7 x 7 | 0_fall_delay | -1.66 % (8.02 ps) | 0.33 | yes |
| `etlow_mux2_1` | A1 | 2 | 7 x 7 | 0_fall_delay | -1.52 % (7.48 ps) | 0.30 | yes |
| `etlow_mux2_1` | S | 2 | 7 x 7 | 0_fall_delay | -1.81 % (6.33 ps) | 0.36 | yes |

## etlow_ff_125C_1v32

| Cell | Input | States | Grid | Worst table | Error | Of its bound | Written |
|---|---|---|---|---|---|---|---|
| `etlow_inv_1` | A | 1 | 9 x 11 | 0_rise_delay | -1.81 % (0.694 ps) | 0.35 | yes |
| `etlow_inv_4` | A | 1 | 10 x 10 | 0_rise_delay | -1.78 % (0.869 ps) | 0.36 | yes |
| `etlow_buf_1` | A | 1 | 7 x 7 | 0_fall_delay | -1.84 % (1.89 ps) | 0.37 | yes |
| `etlow_nand2_1` | A | 1 | 8 x 11 | 0_rise_delay | -2.22 % (0.912 ps) | 0.44 | yes |
| `etlow_nand2_1` | B | 1 | 7 x 7 | 0_rise_delay | -2.29 % (3.53 ps) | 0.46 | yes |
| `etlow_nor3_1` | A | 1 | 12 x 9 | 0_rise_delay | -1.72 % (0.586 ps) | 0.29 | yes |
| `etlow_nor3_1` | B | 1 | 9 x 7 | 0_rise_delay | -1.59 % (0.792 ps) | 0.32 | yes |
| `etlow_nor3_1` | C | 1 | 8 x 7 | 0_rise_delay | -1.59 % (1.24 ps) | 0.32 | yes |
| `etlow_a21oi_1` | A1 | 1 | 9 x 8 | 0_rise_delay | -1.33 % (1.01 ps) | 0.27 | yes |
| `etlow_a21oi_1` | A2 | 1 | 8 x 7 | 0_rise_delay | -1.79 % (1.26 ps) | 0.36 | yes |
| `etlow_a21oi_1` | B1 | 3 | 11 x 10 | 0_rise_delay | -2.42 % (0.677 ps) | 0.34 | yes |
| `etlow_mux2_1` | A0 | 2 | 7 x 7 | 0_fall_delay | -1.41 % (2.37 ps) | 0.28 | yes |
| `etlow_mux2_1` | A1 | 2 | 7 x 7 | 0_fall_delay | -1.29 % (2.19 ps) | 0.26 | yes |
| `etlow_mux2_1` | S | 2 | 7 x 7 | 1_rise_delay | -1.54 % (2.92 ps) | 0.31 | yes |

## etlow_ff_125C_1v98

| Cell | Input | States | Grid | Worst table | Error | Of its bound | Written |
|---|---|---|---|---|---|---|---|
| `etlow_inv_1` | A | 1 | 9 x 9 | 0_rise_delay | -1.20 % (0.47 ps) | 0.23 | yes |
| `etlow_inv_4` | A | 1 | 10 x 9 | 0_rise_delay | -1.54 % (0.648 ps) | 0.31 | yes |
| `etlow_buf_1` | A | 1 | 7 x 7 | 0_fall_delay | -1.71 % (0.836 ps) | 0.34 | yes |
| `etlow_nand2_1` | A | 1 | 7 x 7 | 0_rise_delay | -2.21 % (1.05 ps) | 0.44 | yes |
| `etlow_nand2_1` | B | 1 | 7 x 7 | 0_rise_delay | -1.56 % (1.28 ps) | 0.31 | yes |
| `etlow_nor3_1` | A | 1 | 10 x 9 | 0_rise_delay | -2.23 % (0.625 ps) | 0.31 | yes |
| `etlow_nor3_1` | B | 1 | 8 x 7 | 0_rise_delay | -2.03 % (0.743 ps) | 0.37 | yes |
| `etlow_nor3_1` | C | 1 | 8 x 7 | 0_rise_delay | -2.21 % (0.852 ps) | 0.43 | yes |
| `etlow_a21oi_1` | A1 | 1 | 8 x 9 | 0_rise_delay | -1.77 % (0.57 ps) | 0.29 | yes |
| `etlow_a21oi_1` | A2 | 1 | 7 x 7 | 0_rise_delay | -1.86 % (0.84 ps) | 0.37 | yes |
| `etlow_a21oi_1` | B1 | 3 | 9 x 9 | 0_rise_delay | -1.60 % (0.595 ps) | 0.30 | yes |
| `etlow_mux2_1` | A0 | 2 | 7 x 7 | 0_fall_delay | -1.20 % (0.887 ps) | 0.24 | yes |
| `etlow_mux2_1` | A1 | 2 | 7 x 7 | 0_fall_delay | -1.05 % (0.78 ps) | 0.21 | yes |
| `etlow_mux2_1` | S | 2 | 7 x 7 | 1_rise_delay | -1.71 % (1.64 ps) | 0.34 | yes |

## etlow_ff_n40C_0v88

| Cell | Input | States | Grid | Worst table | Error | Of its bound | Written |
|---|---|---|---|---|---|---|---|
| `etlow_inv_1` | A | 1 | 10 x 7 | 0_fall_slew | -2.75 % (4.24 ps) | 0.55 | yes |
| `etlow_inv_4` | A | 1 | 12 x 10 | 0_fall_slew | +2.30 % (4.13 ps) | 0.46 | yes |
| `etlow_buf_1` | A | 1 | 7 x 7 | 0_rise_delay | -1.14 % (20.9 ps) | 0.23 | yes |
| `etlow_nand2_1` | A | 1 | 10 x 7 | 0_fall_slew | -2.25 % (5.66 ps) | 0.45 | yes |
| `etlow_nand2_1` | B | 1 | 8 x 7 | 0_fall_slew | -1.53 % (2.68 ps) | 0.31 | yes |
| `etlow_nor3_1` | A | 1 | 9 x 7 | 0_rise_slew | +2.40 % (11.5 ps) | 0.48 | yes |
| `etlow_nor3_1` | B | 1 | 7 x 7 | 0_fall_slew | -1.67 % (3.61 ps) | 0.33 | yes |
| `etlow_nor3_1` | C | 1 | 7 x 7 | 0_fall_slew | +1.50 % (3.49 ps) | 0.30 | yes |
| `etlow_a21oi_1` | A1 | 1 | 8 x 7 | 0_fall_slew | +1.80 % (4.74 ps) | 0.36 | yes |
| `etlow_a21oi_1` | A2 | 1 | 7 x 7 | 0_fall_delay | -1.55 % (10.2 ps) | 0.31 | yes |
| `etlow_a21oi_1` | B1 | 3 | 10 x 8 | 0_fall_slew | +2.08 % (1.88 ps) | 0.41 | yes |
| `etlow_mux2_1` | A0 | 2 | 7 x 7 | 0_rise_delay | -0.83 % (18.6 ps) | 0.17 | yes |
| `etlow_mux2_1` | A1 | 2 | 7 x 7 | 0_rise_delay | -1.00 % (22.1 ps) | 0.20 | yes |
| `etlow_mux2_1` | S | 2 | 7 x 7 | 0_rise_delay | -1.53 % (13.1 ps) | 0.31 | yes |

## etlow_ff_n40C_1v32

| Cell | Input | States | Grid | Worst table | Error | Of its bound | Written |
|---|---|---|---|---|---|---|---|
| `etlow_inv_1` | A | 1 | 7 x 7 | 0_fall_delay | -1.44 % (1.47 ps) | 0.29 | yes |
| `etlow_inv_4` | A | 1 | 8 x 8 | 0_fall_slew | -2.29 % (0.998 ps) | 0.46 | yes |
| `etlow_buf_1` | A | 1 | 7 x 7 | 0_rise_delay | -0.72 % (1.09 ps) | 0.14 | yes |
| `etlow_nand2_1` | A | 1 | 7 x 7 | 0_fall_delay | -1.08 % (0.556 ps) | 0.22 | yes |
| `etlow_nand2_1` | B | 1 | 7 x 7 | 0_rise_slew | +1.05 % (0.39 ps) | 0.20 | yes |
| `etlow_nor3_1` | A | 1 | 7 x 7 | 0_rise_slew | +1.44 % (0.471 ps) | 0.24 | yes |
| `etlow_nor3_1` | B | 1 | 7 x 7 | 0_fall_slew | +0.84 % (0.506 ps) | 0.17 | yes |
| `etlow_nor3_1` | C | 1 | 7 x 7 | 0_rise_delay | -0.62 % (0.819 ps) | 0.12 | yes |
| `etlow_a21oi_1` | A1 | 1 | 7 x 7 | 0_fall_slew | -0.76 % (0.353 ps) | 0.15 | yes |
| `etlow_a21oi_1` | A2 | 1 | 7 x 7 | 0_rise_delay | -0.49 % (0.755 ps) | 0.10 | yes |
| `etlow_a21oi_1` | B1 | 3 | 7 x 7 | 0_rise_delay | -1.20 % (1.47 ps) | 0.24 | yes |
| `etlow_mux2_1` | A0 | 2 | 7 x 7 | 0_rise_delay | -0.56 % (1.22 ps) | 0.11 | yes |
| `etlow_mux2_1` | A1 | 2 | 7 x 7 | 0_rise_delay | -0.59 % (1.25 ps) | 0.12 | yes |
| `etlow_mux2_1` | S | 2 | 7 x 7 | 0_rise_delay | -0.60 % (1.05 ps) | 0.12 | yes |

## etlow_ff_n40C_1v98

| Cell | Input | States | Grid | Worst table | Error | Of its bound | Written |
|---|---|---|---|---|---|---|---|
| `etlow_inv_1` | A | 1 | 7 x 7 | 0_fall_delay | -2.16 % (1.13 ps) | 0.43 | yes |
| `etlow_inv_4` | A | 1 | 9 x 9 | 0_fall_delay | -2.05 % (0.489 ps) | 0.24 | yes |
| `etlow_buf_1` | A | 1 | 7 x 7 | 0_rise_delay | -1.19 % (0.711 ps) | 0.24 | yes |
| `etlow_nand2_1` | A | 1 | 7 x 7 | 0_fall_delay | -2.15 % (1 ps) | 0.43 | yes |
| `etlow_nand2_1` | B | 1 | 7 x 7 | 0_fall_delay | -1.92 % (0.768 ps) | 0.38 | yes |
| `etlow_nor3_1` | A | 1 | 7 x 7 | 0_rise_delay | -2.09 % (1.1 ps) | 0.42 | yes |
| `etlow_nor3_1` | B | 1 | 7 x 7 | 0_rise_delay | -1.53 % (0.758 ps) | 0.31 | yes |
| `etlow_nor3_1` | C | 1 | 7 x 7 | 0_rise_delay | -1.34 % (0.696 ps) | 0.27 | yes |
| `etlow_a21oi_1` | A1 | 1 | 7 x 7 | 0_rise_delay | -1.38 % (0.713 ps) | 0.27 | yes |
| `etlow_a21oi_1` | A2 | 1 | 7 x 7 | 0_rise_delay | -1.12 % (0.587 ps) | 0.22 | yes |
| `etlow_a21oi_1` | B1 | 3 | 7 x 7 | 0_rise_delay | -2.25 % (0.941 ps) | 0.45 | yes |
| `etlow_mux2_1` | A0 | 2 | 7 x 7 | 0_fall_delay | -0.87 % (0.733 ps) | 0.17 | yes |
| `etlow_mux2_1` | A1 | 2 | 7 x 7 | 0_rise_delay | -0.96 % (0.839 ps) | 0.19 | yes |
| `etlow_mux2_1` | S | 2 | 7 x 7 | 1_rise_delay | -0.89 % (0.883 ps) | 0.18 | yes |

## etlow_ss_125C_0v72

| Cell | Input | States | Grid | Worst table | Error | Of its bound | Written |
|---|---|---|---|---|---|---|---|
| `etlow_inv_1` | A | 1 | 9 x 9 | 0_rise_delay | -2.14 % (9.7 ps) | 0.43 | yes |
| `etlow_inv_4` | A | 1 | 15 x 10 | 0_fall_slew | -2.60 % (12.9 ps) | 0.52 | yes |
| `etlow_buf_1` | A | 1 | 7 x 7 | 0_fall_delay | -2.04 % (47.5 ps) | 0.41 | yes |
| `etlow_nand2_1` | A | 1 | 8 x 8 | 0_rise_slew | -2.57 % (10 ps) | 0.51 | yes |
| `etlow_nand2_1` | B | 1 | 8 x 8 | 0_rise_delay | -1.85 % (19.7 ps) | 0.37 | yes |
| `etlow_nor3_1` | A | 1 | 9 x 8 | 0_rise_delay | -2.06 % (15.2 ps) | 0.41 | yes |
| `etlow_nor3_1` | B | 1 | 9 x 7 | 0_rise_slew | +1.38 % (3.42 ps) | 0.28 | yes |
| `etlow_nor3_1` | C | 1 | 8 x 7 | 0_fall_delay | -2.06 % (81.5 ps) | 0.41 | yes |
| `etlow_a21oi_1` | A1 | 1 | 9 x 7 | 0_rise_slew | +1.35 % (5.6 ps) | 0.27 | yes |
| `etlow_a21oi_1` | A2 | 1 | 8 x 7 | 0_rise_slew | +1.93 % (5.08 ps) | 0.39 | yes |
| `etlow_a21oi_1` | B1 | 3 | 9 x 7 | 0_rise_delay | -2.38 % (11 ps) | 0.48 | yes |
| `etlow_mux2_1` | A0 | 2 | 7 x 7 | 0_fall_delay | -1.28 % (38.7 ps) | 0.26 | yes |
| `etlow_mux2_1` | A1 | 2 | 7 x 7 | 0_fall_delay | -1.15 % (35 ps) | 0.23 | yes |
| `etlow_mux2_1` | S | 2 | 7 x 7 | 0_fall_delay | -1.92 % (46.1 ps) | 0.38 | yes |

## etlow_ss_125C_1v08

| Cell | Input | States | Grid | Worst table | Error | Of its bound | Written |
|---|---|---|---|---|---|---|---|
| `etlow_inv_1` | A | 1 | 8 x 9 | 0_fall_slew | -2.19 % (1.27 ps) | 0.44 | yes |
| `etlow_inv_4` | A | 1 | 10 x 10 | 0_rise_delay | -1.72 % (0.869 ps) | 0.34 | yes |
| `etlow_buf_1` | A | 1 | 7 x 7 | 0_fall_delay | -1.42 % (4.83 ps) | 0.28 | yes |
| `etlow_nand2_1` | A | 1 | 7 x 7 | 0_rise_delay | -2.17 % (4.03 ps) | 0.43 | yes |
| `etlow_nand2_1` | B | 1 | 7 x 7 | 0_rise_delay | -1.74 % (4.79 ps) | 0.35 | yes |
| `etlow_nor3_1` | A | 1 | 9 x 8 | 0_rise_delay | -1.63 % (1.7 ps) | 0.33 | yes |
| `etlow_nor3_1` | B | 1 | 7 x 7 | 0_rise_delay | -2.06 % (5.24 ps) | 0.41 | yes |
| `etlow_nor3_1` | C | 1 | 7 x 7 | 0_rise_delay | -1.23 % (3.93 ps) | 0.25 | yes |
| `etlow_a21oi_1` | A1 | 1 | 7 x 7 | 0_rise_delay | -1.99 % (4.97 ps) | 0.40 | yes |
| `etlow_a21oi_1` | A2 | 1 | 7 x 7 | 0_rise_delay | -1.57 % (4.61 ps) | 0.31 | yes |
| `etlow_a21oi_1` | B1 | 3 | 8 x 9 | 2_fall_slew | -1.87 % (1.91 ps) | 0.37 | yes |
| `etlow_mux2_1` | A0 | 2 | 7 x 7 | 0_fall_delay | -0.98 % (4.87 ps) | 0.20 | yes |
| `etlow_mux2_1` | A1 | 2 | 7 x 7 | 0_fall_delay | -0.87 % (4.38 ps) | 0.17 | yes |
| `etlow_mux2_1` | S | 2 | 7 x 7 | 0_fall_delay | -1.23 % (4.51 ps) | 0.25 | yes |

## etlow_ss_125C_1v62

| Cell | Input | States | Grid | Worst table | Error | Of its bound | Written |
|---|---|---|---|---|---|---|---|
| `etlow_inv_1` | A | 1 | 9 x 12 | 0_rise_delay | -1.56 % (0.614 ps) | 0.31 | yes |
| `etlow_inv_4` | A | 1 | 10 x 11 | 0_rise_delay | -1.51 % (1.53 ps) | 0.30 | yes |
| `etlow_buf_1` | A | 1 | 7 x 7 | 0_fall_delay | -1.52 % (1.71 ps) | 0.30 | yes |
| `etlow_nand2_1` | A | 1 | 8 x 8 | 0_rise_delay | -2.48 % (1.69 ps) | 0.50 | yes |
| `etlow_nand2_1` | B | 1 | 7 x 7 | 0_rise_delay | -1.94 % (3.27 ps) | 0.39 | yes |
| `etlow_nor3_1` | A | 1 | 10 x 8 | 0_rise_delay | -1.90 % (0.766 ps) | 0.38 | yes |
| `etlow_nor3_1` | B | 1 | 8 x 7 | 0_rise_delay | -1.79 % (1.1 ps) | 0.36 | yes |
| `etlow_nor3_1` | C | 1 | 8 x 7 | 0_rise_delay | -1.20 % (0.98 ps) | 0.24 | yes |
| `etlow_a21oi_1` | A1 | 1 | 8 x 8 | 0_rise_delay | -1.90 % (1.1 ps) | 0.38 | yes |
| `etlow_a21oi_1` | A2 | 1 | 7 x 7 | 0_rise_delay | -2.25 % (1.95 ps) | 0.45 | yes |
| `etlow_a21oi_1` | B1 | 3 | 9 x 11 | 0_rise_delay | -2.13 % (0.582 ps) | 0.29 | yes |
| `etlow_mux2_1` | A0 | 2 | 7 x 7 | 0_fall_delay | -1.24 % (1.99 ps) | 0.25 | yes |
| `etlow_mux2_1` | A1 | 2 | 7 x 7 | 1_fall_delay | -1.12 % (1.98 ps) | 0.23 | yes |
| `etlow_mux2_1` | S | 2 | 7 x 7 | 1_rise_delay | -1.16 % (2.34 ps) | 0.23 | yes |

## etlow_ss_n40C_0v72

| Cell | Input | States | Grid | Worst table | Error | Of its bound | Written |
|---|---|---|---|---|---|---|---|
| `etlow_inv_1` | A | 1 | 15 x 7 | 0_fall_slew | -2.39 % (368 ps) | 0.48 | yes |
| `etlow_inv_4` | A | 1 | 18 x 10 | 0_fall_slew | +2.35 % (916 ps) | 0.47 | yes |
| `etlow_buf_1` | A | 1 | 7 x 7 | 0_rise_delay | -2.05 % (922 ps) | 0.41 | yes |
| `etlow_nand2_1` | A | 1 | 16 x 10 | 0_fall_slew | +2.05 % (83.5 ps) | 0.41 | yes |
| `etlow_nand2_1` | B | 1 | 14 x 7 | 0_fall_slew | -2.48 % (338 ps) | 0.50 | yes |
| `etlow_nor3_1` | A | 1 | 15 x 8 | 0_fall_slew | +2.18 % (316 ps) | 0.44 | yes |
| `etlow_nor3_1` | B | 1 | 10 x 7 | 0_fall_slew | -2.71 % (595 ps) | 0.54 | yes |
| `etlow_nor3_1` | C | 1 | 10 x 7 | 0_fall_slew | -1.88 % (402 ps) | 0.38 | yes |
| `etlow_a21oi_1` | A1 | 1 | 12 x 9 | 0_fall_slew | +2.27 % (132 ps) | 0.45 | yes |
| `etlow_a21oi_1` | A2 | 1 | 10 x 7 | 0_fall_slew | -2.12 % (268 ps) | 0.42 | yes |
| `etlow_a21oi_1` | B1 | 3 | 14 x 8 | 0_fall_slew | -2.53 % (447 ps) | 0.51 | yes |
| `etlow_mux2_1` | A0 | 2 | 8 x 7 | 0_rise_delay | -0.97 % (1.78e+03 ps) | 0.19 | yes |
| `etlow_mux2_1` | A1 | 2 | 8 x 7 | 0_rise_delay | -1.20 % (2.19e+03 ps) | 0.24 | yes |
| `etlow_mux2_1` | S | 2 | 8 x 7 | 0_rise_delay | -1.17 % (1.95e+03 ps) | 0.23 | yes |

## etlow_ss_n40C_1v08

| Cell | Input | States | Grid | Worst table | Error | Of its bound | Written |
|---|---|---|---|---|---|---|---|
| `etlow_inv_1` | A | 1 | 8 x 7 | 0_fall_slew | -3.09 % (2.42 ps) | 0.62 | yes |
| `etlow_inv_4` | A | 1 | 11 x 10 | 0_rise_slew | +2.00 % (1.27 ps) | 0.40 | yes |
| `etlow_buf_1` | A | 1 | 7 x 7 | 0_rise_delay | -0.77 % (5.87 ps) | 0.15 | yes |
| `etlow_nand2_1` | A | 1 | 9 x 7 | 0_fall_slew | -1.90 % (2.22 ps) | 0.38 | yes |
| `etlow_nand2_1` | B | 1 | 7 x 7 | 0_fall_delay | -1.51 % (4.78 ps) | 0.30 | yes |
| `etlow_nor3_1` | A | 1 | 7 x 7 | 0_fall_slew | -2.09 % (2.1 ps) | 0.42 | yes |
| `etlow_nor3_1` | B | 1 | 7 x 7 | 0_fall_slew | -0.98 % (1.1 ps) | 0.20 | yes |
| `etlow_nor3_1` | C | 1 | 7 x 7 | 0_fall_slew | +1.58 % (2.36 ps) | 0.32 | yes |
| `etlow_a21oi_1` | A1 | 1 | 7 x 7 | 0_fall_slew | -1.79 % (1.89 ps) | 0.36 | yes |
| `etlow_a21oi_1` | A2 | 1 | 7 x 7 | 0_fall_delay | -0.89 % (2.75 ps) | 0.18 | yes |
| `etlow_a21oi_1` | B1 | 3 | 7 x 7 | 1_fall_slew | -2.84 % (3.44 ps) | 0.57 | yes |
| `etlow_mux2_1` | A0 | 2 | 7 x 7 | 0_rise_delay | -0.54 % (5.54 ps) | 0.11 | yes |
| `etlow_mux2_1` | A1 | 2 | 7 x 7 | 0_rise_delay | -0.59 % (5.95 ps) | 0.12 | yes |
| `etlow_mux2_1` | S | 2 | 7 x 7 | 0_rise_delay | -0.78 % (3.71 ps) | 0.15 | yes |

## etlow_ss_n40C_1v62

| Cell | Input | States | Grid | Worst table | Error | Of its bound | Written |
|---|---|---|---|---|---|---|---|
| `etlow_inv_1` | A | 1 | 7 x 7 | 0_fall_delay | -1.68 % (1.48 ps) | 0.34 | yes |
| `etlow_inv_4` | A | 1 | 8 x 9 | 0_fall_delay | -2.08 % (2.92 ps) | 0.42 | yes |
| `etlow_buf_1` | A | 1 | 7 x 7 | 0_rise_delay | -0.83 % (1.11 ps) | 0.17 | yes |
| `etlow_nand2_1` | A | 1 | 7 x 7 | 0_fall_delay | -1.42 % (1.46 ps) | 0.28 | yes |
| `etlow_nand2_1` | B | 1 | 7 x 7 | 0_fall_delay | -0.98 % (0.722 ps) | 0.20 | yes |
| `etlow_nor3_1` | A | 1 | 7 x 7 | 0_rise_delay | -1.37 % (0.563 ps) | 0.27 | yes |
| `etlow_nor3_1` | B | 1 | 7 x 7 | 0_fall_slew | +0.90 % (0.562 ps) | 0.18 | yes |
| `etlow_nor3_1` | C | 1 | 7 x 7 | 0_rise_delay | -0.75 % (0.719 ps) | 0.15 | yes |
| `etlow_a21oi_1` | A1 | 1 | 7 x 7 | 0_fall_delay | -0.76 % (0.991 ps) | 0.15 | yes |
| `etlow_a21oi_1` | A2 | 1 | 7 x 7 | 0_rise_delay | -0.54 % (0.727 ps) | 0.11 | yes |
| `etlow_a21oi_1` | B1 | 3 | 7 x 7 | 0_rise_delay | -1.22 % (1.38 ps) | 0.24 | yes |
| `etlow_mux2_1` | A0 | 2 | 7 x 7 | 0_rise_delay | -0.62 % (1.2 ps) | 0.12 | yes |
| `etlow_mux2_1` | A1 | 2 | 7 x 7 | 1_rise_delay | -0.65 % (1.25 ps) | 0.13 | yes |
| `etlow_mux2_1` | S | 2 | 7 x 7 | 0_rise_delay | -0.68 % (1.04 ps) | 0.14 | yes |

## Distance from the twins at 1.8 V

Our cells use other devices and sizes than their sky130_fd_sc_hd twins, so this distance is reported and not gated. It is the median of |ours - twin| / twin over the delay and slew entries of the groups without `when`, at our grid points inside the twin's range, with the twin's table (`twins_tt_025C_1v80.lib`, characterised by our own decks) interpolated bilinearly.

| Cell | Twin | Median distance |
|---|---|---|
| `etlow_inv_1` | `sky130_fd_sc_hd__inv_1` | 39.3 % |
| `etlow_inv_4` | `sky130_fd_sc_hd__inv_4` | 37.1 % |
| `etlow_buf_1` | `sky130_fd_sc_hd__buf_1` | 24.2 % |
| `etlow_nand2_1` | `sky130_fd_sc_hd__nand2_1` | 28.3 % |
| `etlow_nor3_1` | `sky130_fd_sc_hd__nor3_1` | 83.7 % |
| `etlow_a21oi_1` | `sky130_fd_sc_hd__a21oi_1` | 66.5 % |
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
| `etlow_inv_4` | A | negative_unate | cell_fall | -40 C at 61 of 90 points, else 125 C |
| `etlow_buf_1` | A | positive_unate | cell_rise | -40 C |
| `etlow_buf_1` | A | positive_unate | cell_fall | -40 C |
| `etlow_nand2_1` | A | negative_unate | cell_rise | -40 C |
| `etlow_nand2_1` | A | negative_unate | cell_fall | -40 C at 40 of 56 points, else 125 C |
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

Most tables: -40 C. Others: `etlow_inv_1` A cell_fall (-40 C at 35 of 49 points, else 125 C); `etlow_inv_4` A cell_fall (-40 C at 61 of 90 points, else 125 C); `etlow_nand2_1` A cell_fall (-40 C at 40 of 56 points, else 125 C); `etlow_nand2_1` B cell_fall (-40 C at 22 of 42 points, else 125 C); `etlow_nor3_1` A cell_fall (-40 C at 19 of 42 points, else 125 C); `etlow_nor3_1` B cell_fall (125 C); `etlow_nor3_1` C cell_fall (125 C); `etlow_a21oi_1` A1 cell_fall (125 C); `etlow_a21oi_1` A2 cell_fall (125 C); `etlow_a21oi_1` B1 cell_fall (-40 C at 22 of 42 points, else 125 C).

### `mid`, fast: etlow_ff_n40C_1v32 against etlow_ff_125C_1v32

| Cell | Input | Sense | Table | Faster at |
|---|---|---|---|---|
| `etlow_inv_1` | A | negative_unate | cell_rise | 125 C |
| `etlow_inv_1` | A | negative_unate | cell_fall | -40 C at 35 of 49 points, else 125 C |
| `etlow_inv_4` | A | negative_unate | cell_rise | 125 C |
| `etlow_inv_4` | A | negative_unate | cell_fall | -40 C at 40 of 64 points, else 125 C |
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

Most tables: 125 C. Others: `etlow_inv_1` A cell_fall (-40 C at 35 of 49 points, else 125 C); `etlow_inv_4` A cell_fall (-40 C at 40 of 64 points, else 125 C); `etlow_buf_1` A cell_rise (-40 C at 14 of 49 points, else 125 C); `etlow_buf_1` A cell_fall (-40 C at 7 of 49 points, else 125 C); `etlow_nand2_1` A cell_fall (-40 C at 39 of 49 points, else 125 C); `etlow_nand2_1` B cell_fall (-40 C at 41 of 49 points, else 125 C); `etlow_nor3_1` A cell_fall (-40 C); `etlow_nor3_1` B cell_fall (-40 C); `etlow_nor3_1` C cell_fall (-40 C); `etlow_a21oi_1` A1 cell_fall (-40 C); `etlow_a21oi_1` A2 cell_fall (-40 C); `etlow_a21oi_1` B1 cell_fall (-40 C); `etlow_mux2_1` A0 cell_rise (-40 C at 15 of 49 points, else 125 C); `etlow_mux2_1` A1 cell_rise (-40 C at 10 of 49 points, else 125 C); `etlow_mux2_1` S positive_unate cell_rise (-40 C at 23 of 49 points, else 125 C); `etlow_mux2_1` S positive_unate cell_fall (-40 C at 3 of 49 points, else 125 C); `etlow_mux2_1` S negative_unate cell_fall (-40 C at 28 of 49 points, else 125 C).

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
| `etlow_a21oi_1` | A1 | negative_unate | cell_fall | -40 C at 22 of 42 points, else 125 C |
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

Most tables: 125 C. Others: `etlow_nor3_1` B cell_fall (-40 C at 28 of 35 points, else 125 C); `etlow_nor3_1` C cell_fall (-40 C); `etlow_a21oi_1` A1 cell_fall (-40 C at 22 of 42 points, else 125 C); `etlow_a21oi_1` A2 cell_fall (-40 C at 20 of 35 points, else 125 C).

