<!-- etlow report wrote this report from lib/ (commit de6345b) -->
# Cell accuracy

Every table of every arc is compared with fresh ngspice runs at one and two thirds of every interval of its index in both axes, after refinement. The bound is 5 % or 2 ps, whichever is larger. The figure below is the worst of the four tables (delay and slew, rise and fall) of each input, over all its side states.

## etlow_tt_025C_0v80

| Cell | Input | States | Grid | Worst table | Error | Of its bound | Written |
|---|---|---|---|---|---|---|---|
| `etlow_inv_1` | A | 1 | 8 x 8 | 0_fall_slew | -2.06 % (2.47 ps) | 0.41 | yes |
| `etlow_inv_4` | A | 1 | 13 x 10 | 0_fall_slew | -2.14 % (4.15 ps) | 0.43 | yes |
| `etlow_buf_1` | A | 1 | 7 x 7 | 0_fall_slew | -0.84 % (1.09 ps) | 0.17 | yes |
| `etlow_nand2_1` | A | 1 | 7 x 7 | 0_fall_slew | -1.62 % (2.47 ps) | 0.32 | yes |
| `etlow_nand2_1` | B | 1 | 7 x 7 | 0_fall_delay | -0.78 % (6.82 ps) | 0.16 | yes |
| `etlow_nor3_1` | A | 1 | 7 x 7 | 0_rise_slew | +1.61 % (7.09 ps) | 0.32 | yes |
| `etlow_nor3_1` | B | 1 | 7 x 7 | 0_fall_slew | -1.25 % (7.37 ps) | 0.25 | yes |
| `etlow_nor3_1` | C | 1 | 7 x 7 | 0_rise_delay | -0.74 % (10.5 ps) | 0.15 | yes |
| `etlow_a21oi_1` | A1 | 1 | 7 x 7 | 0_fall_slew | +1.37 % (4.91 ps) | 0.27 | yes |
| `etlow_a21oi_1` | A2 | 1 | 7 x 7 | 0_fall_delay | -0.64 % (7.09 ps) | 0.13 | yes |
| `etlow_a21oi_1` | B1 | 3 | 7 x 7 | 0_fall_slew | -1.47 % (5.68 ps) | 0.29 | yes |
| `etlow_mux2_1` | A0 | 2 | 7 x 7 | 0_rise_delay | -0.67 % (12.5 ps) | 0.13 | yes |
| `etlow_mux2_1` | A1 | 2 | 7 x 7 | 1_rise_delay | -0.84 % (15 ps) | 0.17 | yes |
| `etlow_mux2_1` | S | 2 | 7 x 7 | 0_rise_slew | -0.69 % (1.32 ps) | 0.14 | yes |

## etlow_tt_025C_1v20

| Cell | Input | States | Grid | Worst table | Error | Of its bound | Written |
|---|---|---|---|---|---|---|---|
| `etlow_inv_1` | A | 1 | 7 x 7 | 0_rise_delay | -1.50 % (2.46 ps) | 0.30 | yes |
| `etlow_inv_4` | A | 1 | 9 x 10 | 0_fall_slew | -1.69 % (1.32 ps) | 0.34 | yes |
| `etlow_buf_1` | A | 1 | 7 x 7 | 0_fall_delay | -0.77 % (1.93 ps) | 0.15 | yes |
| `etlow_nand2_1` | A | 1 | 7 x 7 | 0_fall_slew | -1.55 % (1.55 ps) | 0.31 | yes |
| `etlow_nand2_1` | B | 1 | 7 x 7 | 0_rise_delay | -0.93 % (2.16 ps) | 0.19 | yes |
| `etlow_nor3_1` | A | 1 | 7 x 7 | 0_rise_slew | +2.11 % (0.776 ps) | 0.39 | yes |
| `etlow_nor3_1` | B | 1 | 7 x 7 | 0_fall_slew | +0.82 % (0.891 ps) | 0.16 | yes |
| `etlow_nor3_1` | C | 1 | 7 x 7 | 0_rise_delay | -0.74 % (1.34 ps) | 0.15 | yes |
| `etlow_a21oi_1` | A1 | 1 | 7 x 7 | 0_rise_delay | -0.82 % (1.66 ps) | 0.16 | yes |
| `etlow_a21oi_1` | A2 | 1 | 7 x 7 | 0_rise_delay | -0.66 % (1.54 ps) | 0.13 | yes |
| `etlow_a21oi_1` | B1 | 3 | 7 x 7 | 0_rise_delay | -1.41 % (2.25 ps) | 0.28 | yes |
| `etlow_mux2_1` | A0 | 2 | 7 x 7 | 0_fall_delay | -0.57 % (2.04 ps) | 0.11 | yes |
| `etlow_mux2_1` | A1 | 2 | 7 x 7 | 0_rise_delay | -0.56 % (2.05 ps) | 0.11 | yes |
| `etlow_mux2_1` | S | 2 | 7 x 7 | 0_rise_slew | -0.89 % (0.344 ps) | 0.17 | yes |

## etlow_tt_025C_1v80

| Cell | Input | States | Grid | Worst table | Error | Of its bound | Written |
|---|---|---|---|---|---|---|---|
| `etlow_inv_1` | A | 1 | 7 x 7 | 0_rise_delay | -2.26 % (1.47 ps) | 0.45 | yes |
| `etlow_inv_4` | A | 1 | 10 x 9 | 0_fall_delay | -1.59 % (1.23 ps) | 0.32 | yes |
| `etlow_buf_1` | A | 1 | 7 x 7 | 0_rise_delay | -1.27 % (1.18 ps) | 0.25 | yes |
| `etlow_nand2_1` | A | 1 | 7 x 7 | 0_rise_delay | -1.75 % (1.81 ps) | 0.35 | yes |
| `etlow_nand2_1` | B | 1 | 7 x 7 | 0_fall_delay | -1.65 % (0.777 ps) | 0.33 | yes |
| `etlow_nor3_1` | A | 1 | 8 x 8 | 0_rise_slew | +2.10 % (0.707 ps) | 0.35 | yes |
| `etlow_nor3_1` | B | 1 | 7 x 7 | 0_rise_delay | -1.86 % (1.04 ps) | 0.37 | yes |
| `etlow_nor3_1` | C | 1 | 7 x 7 | 0_rise_delay | -1.49 % (1.09 ps) | 0.30 | yes |
| `etlow_a21oi_1` | A1 | 1 | 7 x 7 | 0_rise_delay | -1.71 % (0.923 ps) | 0.34 | yes |
| `etlow_a21oi_1` | A2 | 1 | 7 x 7 | 0_rise_delay | -1.44 % (1.03 ps) | 0.29 | yes |
| `etlow_a21oi_1` | B1 | 3 | 8 x 9 | 0_rise_delay | -1.79 % (1.13 ps) | 0.36 | yes |
| `etlow_mux2_1` | A0 | 2 | 7 x 7 | 0_fall_delay | -1.01 % (1.22 ps) | 0.20 | yes |
| `etlow_mux2_1` | A1 | 2 | 7 x 7 | 0_rise_delay | -0.99 % (1.41 ps) | 0.20 | yes |
| `etlow_mux2_1` | S | 2 | 7 x 7 | 0_rise_delay | -1.01 % (0.975 ps) | 0.20 | yes |

## etlow_ff_125C_0v88

| Cell | Input | States | Grid | Worst table | Error | Of its bound | Written |
|---|---|---|---|---|---|---|---|
| `etlow_inv_1` | A | 1 | 12 x 13 | 0_rise_delay | -2.01 % (0.954 ps) | 0.40 | yes |
| `etlow_inv_4` | A | 1 | 13 x 14 | 0_fall_slew | +1.90 % (0.824 ps) | 0.38 | yes |
| `etlow_buf_1` | A | 1 | 7 x 7 | 0_fall_delay | -2.25 % (7.57 ps) | 0.45 | yes |
| `etlow_nand2_1` | A | 1 | 9 x 10 | 0_rise_delay | -2.27 % (2 ps) | 0.45 | yes |
| `etlow_nand2_1` | B | 1 | 8 x 9 | 0_rise_delay | -2.28 % (3.9 ps) | 0.46 | yes |
| `etlow_nor3_1` | A | 1 | 15 x 10 | 0_rise_delay | -2.29 % (0.717 ps) | 0.36 | yes |
| `etlow_nor3_1` | B | 1 | 8 x 7 | 0_rise_delay | -2.32 % (4.19 ps) | 0.46 | yes |
| `etlow_nor3_1` | C | 1 | 8 x 7 | 0_rise_delay | -1.55 % (3.67 ps) | 0.31 | yes |
| `etlow_a21oi_1` | A1 | 1 | 8 x 8 | 0_rise_delay | -2.37 % (4.08 ps) | 0.47 | yes |
| `etlow_a21oi_1` | A2 | 1 | 8 x 8 | 0_rise_delay | -1.82 % (3.72 ps) | 0.36 | yes |
| `etlow_a21oi_1` | B1 | 3 | 13 x 10 | 0_rise_delay | -2.82 % (0.829 ps) | 0.41 | yes |
| `etlow_mux2_1` | A0 | 2 | 7 x 7 | 0_fall_delay | -1.66 % (8.06 ps) | 0.33 | yes |
| `etlow_mux2_1` | A1 | 2 | 7 x 7 | 0_fall_delay | -1.53 % (7.51 ps) | 0.31 | yes |
| `etlow_mux2_1` | S | 2 | 7 x 7 | 0_fall_delay | -1.78 % (6.24 ps) | 0.36 | yes |

## etlow_ff_125C_1v32

| Cell | Input | States | Grid | Worst table | Error | Of its bound | Written |
|---|---|---|---|---|---|---|---|
| `etlow_inv_1` | A | 1 | 10 x 10 | 0_rise_delay | -2.04 % (2.1 ps) | 0.41 | yes |
| `etlow_inv_4` | A | 1 | 10 x 11 | 0_rise_delay | -1.84 % (1.62 ps) | 0.37 | yes |
| `etlow_buf_1` | A | 1 | 7 x 7 | 0_fall_delay | -1.88 % (1.92 ps) | 0.38 | yes |
| `etlow_nand2_1` | A | 1 | 8 x 11 | 0_rise_delay | -2.10 % (0.85 ps) | 0.42 | yes |
| `etlow_nand2_1` | B | 1 | 7 x 7 | 0_rise_delay | -2.13 % (3.28 ps) | 0.43 | yes |
| `etlow_nor3_1` | A | 1 | 11 x 8 | 0_rise_delay | -2.04 % (1.26 ps) | 0.41 | yes |
| `etlow_nor3_1` | B | 1 | 8 x 7 | 0_rise_delay | -2.24 % (1.25 ps) | 0.45 | yes |
| `etlow_nor3_1` | C | 1 | 8 x 7 | 0_rise_delay | -1.60 % (1.25 ps) | 0.32 | yes |
| `etlow_a21oi_1` | A1 | 1 | 9 x 8 | 0_rise_delay | -1.34 % (1.02 ps) | 0.27 | yes |
| `etlow_a21oi_1` | A2 | 1 | 8 x 7 | 0_rise_delay | -1.76 % (1.24 ps) | 0.35 | yes |
| `etlow_a21oi_1` | B1 | 3 | 12 x 10 | 1_rise_slew | +3.99 % (0.86 ps) | 0.43 | yes |
| `etlow_mux2_1` | A0 | 2 | 7 x 7 | 0_fall_delay | -1.40 % (2.35 ps) | 0.28 | yes |
| `etlow_mux2_1` | A1 | 2 | 7 x 7 | 0_fall_delay | -1.28 % (2.17 ps) | 0.26 | yes |
| `etlow_mux2_1` | S | 2 | 7 x 7 | 1_rise_delay | -1.65 % (3.12 ps) | 0.33 | yes |

## etlow_ff_125C_1v98

| Cell | Input | States | Grid | Worst table | Error | Of its bound | Written |
|---|---|---|---|---|---|---|---|
| `etlow_inv_1` | A | 1 | 8 x 9 | 0_rise_delay | -1.73 % (0.727 ps) | 0.35 | yes |
| `etlow_inv_4` | A | 1 | 10 x 9 | 0_rise_delay | -1.63 % (0.682 ps) | 0.33 | yes |
| `etlow_buf_1` | A | 1 | 7 x 7 | 0_fall_delay | -1.70 % (0.832 ps) | 0.34 | yes |
| `etlow_nand2_1` | A | 1 | 7 x 7 | 0_rise_delay | -2.19 % (1.03 ps) | 0.44 | yes |
| `etlow_nand2_1` | B | 1 | 7 x 7 | 0_rise_delay | -1.47 % (1.2 ps) | 0.29 | yes |
| `etlow_nor3_1` | A | 1 | 10 x 9 | 0_rise_delay | -1.54 % (0.589 ps) | 0.29 | yes |
| `etlow_nor3_1` | B | 1 | 8 x 7 | 0_rise_delay | -2.12 % (0.736 ps) | 0.37 | yes |
| `etlow_nor3_1` | C | 1 | 8 x 7 | 0_rise_delay | -1.82 % (0.729 ps) | 0.36 | yes |
| `etlow_a21oi_1` | A1 | 1 | 8 x 9 | 0_rise_delay | -1.96 % (0.63 ps) | 0.31 | yes |
| `etlow_a21oi_1` | A2 | 1 | 7 x 7 | 0_rise_delay | -1.89 % (0.891 ps) | 0.38 | yes |
| `etlow_a21oi_1` | B1 | 3 | 9 x 9 | 1_rise_slew | +4.58 % (0.62 ps) | 0.31 | yes |
| `etlow_mux2_1` | A0 | 2 | 7 x 7 | 0_fall_delay | -1.20 % (0.893 ps) | 0.24 | yes |
| `etlow_mux2_1` | A1 | 2 | 7 x 7 | 0_fall_delay | -1.06 % (0.786 ps) | 0.21 | yes |
| `etlow_mux2_1` | S | 2 | 7 x 7 | 1_rise_delay | -1.71 % (1.64 ps) | 0.34 | yes |

## etlow_ff_n40C_0v88

| Cell | Input | States | Grid | Worst table | Error | Of its bound | Written |
|---|---|---|---|---|---|---|---|
| `etlow_inv_1` | A | 1 | 9 x 7 | 0_fall_slew | -3.09 % (9 ps) | 0.62 | yes |
| `etlow_inv_4` | A | 1 | 14 x 13 | 0_fall_slew | +1.82 % (0.783 ps) | 0.36 | yes |
| `etlow_buf_1` | A | 1 | 7 x 7 | 0_rise_delay | -1.16 % (8.28 ps) | 0.23 | yes |
| `etlow_nand2_1` | A | 1 | 12 x 9 | 0_fall_slew | -2.03 % (8.9 ps) | 0.41 | yes |
| `etlow_nand2_1` | B | 1 | 7 x 7 | 0_fall_delay | -2.36 % (11.7 ps) | 0.47 | yes |
| `etlow_nor3_1` | A | 1 | 9 x 7 | 0_rise_slew | +2.23 % (10.6 ps) | 0.45 | yes |
| `etlow_nor3_1` | B | 1 | 7 x 7 | 0_fall_slew | +1.51 % (3.12 ps) | 0.30 | yes |
| `etlow_nor3_1` | C | 1 | 7 x 7 | 0_fall_slew | +1.51 % (3.61 ps) | 0.30 | yes |
| `etlow_a21oi_1` | A1 | 1 | 8 x 8 | 0_fall_slew | -2.35 % (3.52 ps) | 0.47 | yes |
| `etlow_a21oi_1` | A2 | 1 | 7 x 7 | 0_fall_delay | -1.65 % (10.8 ps) | 0.33 | yes |
| `etlow_a21oi_1` | B1 | 3 | 8 x 8 | 1_fall_slew | -2.09 % (3.02 ps) | 0.42 | yes |
| `etlow_mux2_1` | A0 | 2 | 7 x 7 | 0_rise_delay | -0.82 % (18.6 ps) | 0.16 | yes |
| `etlow_mux2_1` | A1 | 2 | 7 x 7 | 0_rise_delay | -1.00 % (22.1 ps) | 0.20 | yes |
| `etlow_mux2_1` | S | 2 | 7 x 7 | 0_rise_delay | -1.55 % (13.3 ps) | 0.31 | yes |

## etlow_ff_n40C_1v32

| Cell | Input | States | Grid | Worst table | Error | Of its bound | Written |
|---|---|---|---|---|---|---|---|
| `etlow_inv_1` | A | 1 | 7 x 7 | 0_fall_delay | -1.38 % (1.39 ps) | 0.28 | yes |
| `etlow_inv_4` | A | 1 | 8 x 9 | 0_rise_delay | -1.78 % (2.8 ps) | 0.36 | yes |
| `etlow_buf_1` | A | 1 | 7 x 7 | 0_rise_delay | -0.73 % (1.1 ps) | 0.15 | yes |
| `etlow_nand2_1` | A | 1 | 7 x 7 | 0_fall_slew | -1.37 % (0.674 ps) | 0.27 | yes |
| `etlow_nand2_1` | B | 1 | 7 x 7 | 0_rise_slew | +0.87 % (0.509 ps) | 0.17 | yes |
| `etlow_nor3_1` | A | 1 | 7 x 7 | 0_rise_slew | +1.48 % (0.788 ps) | 0.30 | yes |
| `etlow_nor3_1` | B | 1 | 7 x 7 | 0_fall_slew | +0.69 % (0.418 ps) | 0.14 | yes |
| `etlow_nor3_1` | C | 1 | 7 x 7 | 0_rise_delay | -0.64 % (0.76 ps) | 0.13 | yes |
| `etlow_a21oi_1` | A1 | 1 | 7 x 7 | 0_fall_slew | +1.06 % (0.454 ps) | 0.21 | yes |
| `etlow_a21oi_1` | A2 | 1 | 7 x 7 | 0_rise_delay | -0.48 % (0.744 ps) | 0.10 | yes |
| `etlow_a21oi_1` | B1 | 3 | 7 x 7 | 0_rise_delay | -1.18 % (1.2 ps) | 0.24 | yes |
| `etlow_mux2_1` | A0 | 2 | 7 x 7 | 0_rise_delay | -0.56 % (1.22 ps) | 0.11 | yes |
| `etlow_mux2_1` | A1 | 2 | 7 x 7 | 0_rise_delay | -0.59 % (1.25 ps) | 0.12 | yes |
| `etlow_mux2_1` | S | 2 | 7 x 7 | 0_rise_delay | -0.60 % (1.05 ps) | 0.12 | yes |

## etlow_ff_n40C_1v98

| Cell | Input | States | Grid | Worst table | Error | Of its bound | Written |
|---|---|---|---|---|---|---|---|
| `etlow_inv_1` | A | 1 | 7 x 7 | 0_fall_delay | -2.08 % (1.07 ps) | 0.42 | yes |
| `etlow_inv_4` | A | 1 | 9 x 9 | 0_fall_delay | -1.99 % (0.482 ps) | 0.24 | yes |
| `etlow_buf_1` | A | 1 | 7 x 7 | 0_rise_delay | -1.15 % (0.688 ps) | 0.23 | yes |
| `etlow_nand2_1` | A | 1 | 7 x 7 | 0_fall_delay | -1.96 % (0.895 ps) | 0.39 | yes |
| `etlow_nand2_1` | B | 1 | 7 x 7 | 0_fall_delay | -1.73 % (0.688 ps) | 0.34 | yes |
| `etlow_nor3_1` | A | 1 | 7 x 7 | 0_rise_delay | -2.04 % (0.761 ps) | 0.38 | yes |
| `etlow_nor3_1` | B | 1 | 7 x 7 | 0_rise_delay | -1.61 % (0.799 ps) | 0.32 | yes |
| `etlow_nor3_1` | C | 1 | 7 x 7 | 0_rise_delay | -1.33 % (0.693 ps) | 0.27 | yes |
| `etlow_a21oi_1` | A1 | 1 | 7 x 7 | 0_rise_delay | -1.40 % (0.724 ps) | 0.28 | yes |
| `etlow_a21oi_1` | A2 | 1 | 7 x 7 | 0_rise_delay | -1.10 % (0.58 ps) | 0.22 | yes |
| `etlow_a21oi_1` | B1 | 3 | 7 x 7 | 0_rise_delay | -2.09 % (0.869 ps) | 0.42 | yes |
| `etlow_mux2_1` | A0 | 2 | 7 x 7 | 0_fall_delay | -0.87 % (0.733 ps) | 0.17 | yes |
| `etlow_mux2_1` | A1 | 2 | 7 x 7 | 0_rise_delay | -0.96 % (0.84 ps) | 0.19 | yes |
| `etlow_mux2_1` | S | 2 | 7 x 7 | 1_rise_delay | -0.83 % (0.865 ps) | 0.17 | yes |

## etlow_fs_125C_0v72

| Cell | Input | States | Grid | Worst table | Error | Of its bound | Written |
|---|---|---|---|---|---|---|---|
| `etlow_inv_1` | A | 1 | 23 x 23 | 0_rise_delay | -37.80 % (3.29 ps) | 1.64 | no |
| `etlow_inv_4` | A | 1 | 23 x 23 | 0_rise_delay | -22.18 % (5.37 ps) | 2.68 | no |
| `etlow_buf_1` | A | 1 | 11 x 7 | 0_fall_delay | -2.43 % (18.8 ps) | 0.49 | yes |
| `etlow_nand2_1` | A | 1 | 23 x 23 | 0_rise_delay | -33.49 % (2.34 ps) | 1.17 | no |
| `etlow_nand2_1` | B | 1 | 23 x 20 | 0_rise_delay | -6.88 % (1.99 ps) | 0.99 | no |
| `etlow_nor3_1` | A | 1 | 23 x 23 | 0_rise_delay | -34.93 % (4.9 ps) | 2.45 | no |
| `etlow_nor3_1` | B | 1 | 23 x 23 | 0_rise_delay | -29.34 % (2.43 ps) | 1.21 | no |
| `etlow_nor3_1` | C | 1 | 23 x 20 | 0_rise_delay | -6.93 % (1.9 ps) | 0.95 | no |
| `etlow_a21oi_1` | A1 | 1 | 23 x 23 | 0_rise_delay | -9.76 % (1.96 ps) | 0.98 | no |
| `etlow_a21oi_1` | A2 | 1 | 23 x 20 | 0_rise_delay | -6.04 % (1.97 ps) | 0.98 | no |
| `etlow_a21oi_1` | B1 | 3 | 23 x 23 | 1_rise_delay | -23.88 % (3.76 ps) | 1.88 | no |
| `etlow_mux2_1` | A0 | 2 | 9 x 7 | 0_fall_delay | -2.18 % (34.5 ps) | 0.44 | yes |
| `etlow_mux2_1` | A1 | 2 | 9 x 7 | 0_fall_delay | -2.03 % (32.1 ps) | 0.41 | yes |
| `etlow_mux2_1` | S | 2 | 13 x 7 | 1_rise_slew | -1.33 % (6.66 ps) | 0.27 | yes |

## etlow_fs_125C_0v88

| Cell | Input | States | Grid | Worst table | Error | Of its bound | Written |
|---|---|---|---|---|---|---|---|
| `etlow_inv_1` | A | 1 | 20 x 18 | 0_rise_delay | -2.15 % (0.976 ps) | 0.43 | yes |
| `etlow_inv_4` | A | 1 | 21 x 21 | 0_rise_delay | -2.05 % (1.55 ps) | 0.41 | yes |
| `etlow_buf_1` | A | 1 | 8 x 7 | 0_fall_delay | -2.25 % (8.25 ps) | 0.45 | yes |
| `etlow_nand2_1` | A | 1 | 16 x 14 | 0_rise_delay | -2.14 % (1.35 ps) | 0.43 | yes |
| `etlow_nand2_1` | B | 1 | 11 x 9 | 0_rise_delay | -2.22 % (2.96 ps) | 0.44 | yes |
| `etlow_nor3_1` | A | 1 | 21 x 17 | 0_rise_delay | -2.25 % (0.913 ps) | 0.45 | yes |
| `etlow_nor3_1` | B | 1 | 14 x 12 | 0_rise_delay | -2.08 % (3.48 ps) | 0.41 | yes |
| `etlow_nor3_1` | C | 1 | 11 x 8 | 0_rise_delay | -1.79 % (3.7 ps) | 0.36 | yes |
| `etlow_a21oi_1` | A1 | 1 | 12 x 11 | 0_rise_delay | -2.24 % (3.35 ps) | 0.45 | yes |
| `etlow_a21oi_1` | A2 | 1 | 11 x 8 | 0_rise_delay | -2.10 % (3.54 ps) | 0.42 | yes |
| `etlow_a21oi_1` | B1 | 3 | 19 x 22 | 0_rise_delay | -2.25 % (1.05 ps) | 0.45 | yes |
| `etlow_mux2_1` | A0 | 2 | 8 x 7 | 0_fall_delay | -1.77 % (9.25 ps) | 0.35 | yes |
| `etlow_mux2_1` | A1 | 2 | 8 x 7 | 0_fall_delay | -1.50 % (8.06 ps) | 0.30 | yes |
| `etlow_mux2_1` | S | 2 | 8 x 7 | 1_rise_slew | +1.60 % (1.81 ps) | 0.32 | yes |

## etlow_fs_n40C_0v72

| Cell | Input | States | Grid | Worst table | Error | Of its bound | Written |
|---|---|---|---|---|---|---|---|
| `etlow_inv_1` | A | 1 | 7 x 7 | 0_fall_slew | -2.06 % (66 ps) | 0.41 | yes |
| `etlow_inv_4` | A | 1 | 13 x 10 | 0_fall_slew | -2.23 % (42 ps) | 0.45 | yes |
| `etlow_buf_1` | A | 1 | 7 x 7 | 0_rise_slew | +1.39 % (23.9 ps) | 0.28 | yes |
| `etlow_nand2_1` | A | 1 | 7 x 7 | 0_rise_slew | +1.52 % (150 ps) | 0.30 | yes |
| `etlow_nand2_1` | B | 1 | 7 x 7 | 0_rise_slew | +1.63 % (153 ps) | 0.33 | yes |
| `etlow_nor3_1` | A | 1 | 9 x 8 | 0_rise_slew | +2.26 % (264 ps) | 0.45 | yes |
| `etlow_nor3_1` | B | 1 | 7 x 7 | 0_rise_slew | -2.03 % (157 ps) | 0.41 | yes |
| `etlow_nor3_1` | C | 1 | 7 x 7 | 0_rise_slew | +1.51 % (44.1 ps) | 0.30 | yes |
| `etlow_a21oi_1` | A1 | 1 | 7 x 7 | 0_rise_slew | +1.90 % (60.2 ps) | 0.38 | yes |
| `etlow_a21oi_1` | A2 | 1 | 7 x 7 | 0_rise_slew | +1.65 % (59 ps) | 0.33 | yes |
| `etlow_a21oi_1` | B1 | 3 | 7 x 7 | 1_rise_slew | +2.40 % (308 ps) | 0.48 | yes |
| `etlow_mux2_1` | A0 | 2 | 7 x 7 | 0_rise_delay | -1.00 % (215 ps) | 0.20 | yes |
| `etlow_mux2_1` | A1 | 2 | 7 x 7 | 0_rise_delay | -1.07 % (224 ps) | 0.21 | yes |
| `etlow_mux2_1` | S | 2 | 8 x 7 | 0_rise_slew | +2.06 % (36.8 ps) | 0.41 | yes |

## etlow_fs_n40C_0v88

| Cell | Input | States | Grid | Worst table | Error | Of its bound | Written |
|---|---|---|---|---|---|---|---|
| `etlow_inv_1` | A | 1 | 7 x 7 | 0_fall_slew | -2.02 % (9.79 ps) | 0.40 | yes |
| `etlow_inv_4` | A | 1 | 12 x 9 | 0_rise_slew | +2.19 % (1.18 ps) | 0.44 | yes |
| `etlow_buf_1` | A | 1 | 7 x 7 | 0_rise_slew | +0.94 % (1.05 ps) | 0.19 | yes |
| `etlow_nand2_1` | A | 1 | 7 x 7 | 0_fall_slew | -1.90 % (11.2 ps) | 0.38 | yes |
| `etlow_nand2_1` | B | 1 | 7 x 7 | 0_fall_delay | -1.56 % (9.39 ps) | 0.31 | yes |
| `etlow_nor3_1` | A | 1 | 7 x 7 | 0_rise_slew | +1.92 % (10.3 ps) | 0.38 | yes |
| `etlow_nor3_1` | B | 1 | 7 x 7 | 0_rise_slew | -0.65 % (2.3 ps) | 0.13 | yes |
| `etlow_nor3_1` | C | 1 | 7 x 7 | 0_fall_delay | -1.00 % (14.6 ps) | 0.20 | yes |
| `etlow_a21oi_1` | A1 | 1 | 7 x 7 | 0_fall_slew | -1.15 % (8.09 ps) | 0.23 | yes |
| `etlow_a21oi_1` | A2 | 1 | 7 x 7 | 0_fall_slew | -1.37 % (4.85 ps) | 0.27 | yes |
| `etlow_a21oi_1` | B1 | 3 | 7 x 7 | 0_fall_slew | -1.62 % (10.1 ps) | 0.32 | yes |
| `etlow_mux2_1` | A0 | 2 | 7 x 7 | 0_fall_delay | -0.70 % (11.8 ps) | 0.14 | yes |
| `etlow_mux2_1` | A1 | 2 | 7 x 7 | 0_fall_delay | -0.65 % (11.3 ps) | 0.13 | yes |
| `etlow_mux2_1` | S | 2 | 7 x 7 | 0_rise_delay | -1.03 % (16.2 ps) | 0.21 | yes |

## etlow_sf_125C_0v72

| Cell | Input | States | Grid | Worst table | Error | Of its bound | Written |
|---|---|---|---|---|---|---|---|
| `etlow_inv_1` | A | 1 | 7 x 7 | 0_fall_slew | -2.01 % (6.48 ps) | 0.40 | yes |
| `etlow_inv_4` | A | 1 | 12 x 8 | 0_fall_slew | -2.23 % (5.34 ps) | 0.45 | yes |
| `etlow_buf_1` | A | 1 | 7 x 7 | 0_rise_delay | -0.84 % (5.9 ps) | 0.17 | yes |
| `etlow_nand2_1` | A | 1 | 7 x 7 | 0_fall_slew | -1.31 % (6.11 ps) | 0.26 | yes |
| `etlow_nand2_1` | B | 1 | 7 x 7 | 0_rise_delay | -0.86 % (9.7 ps) | 0.17 | yes |
| `etlow_nor3_1` | A | 1 | 7 x 7 | 0_rise_slew | +1.80 % (4.75 ps) | 0.36 | yes |
| `etlow_nor3_1` | B | 1 | 7 x 7 | 0_fall_slew | -1.05 % (8.46 ps) | 0.21 | yes |
| `etlow_nor3_1` | C | 1 | 7 x 7 | 0_fall_slew | +0.75 % (5.45 ps) | 0.15 | yes |
| `etlow_a21oi_1` | A1 | 1 | 7 x 7 | 0_fall_slew | +1.14 % (4.32 ps) | 0.23 | yes |
| `etlow_a21oi_1` | A2 | 1 | 7 x 7 | 0_rise_delay | -0.75 % (10.1 ps) | 0.15 | yes |
| `etlow_a21oi_1` | B1 | 3 | 7 x 7 | 0_rise_delay | -1.70 % (11.6 ps) | 0.34 | yes |
| `etlow_mux2_1` | A0 | 2 | 7 x 7 | 0_rise_delay | -0.59 % (8.42 ps) | 0.12 | yes |
| `etlow_mux2_1` | A1 | 2 | 7 x 7 | 0_rise_delay | -0.68 % (9.18 ps) | 0.14 | yes |
| `etlow_mux2_1` | S | 2 | 7 x 7 | 0_rise_slew | -0.83 % (1.46 ps) | 0.17 | yes |

## etlow_sf_125C_0v88

| Cell | Input | States | Grid | Worst table | Error | Of its bound | Written |
|---|---|---|---|---|---|---|---|
| `etlow_inv_1` | A | 1 | 7 x 7 | 0_rise_delay | -1.63 % (6.19 ps) | 0.33 | yes |
| `etlow_inv_4` | A | 1 | 11 x 9 | 0_rise_delay | -2.16 % (12.3 ps) | 0.43 | yes |
| `etlow_buf_1` | A | 1 | 7 x 7 | 0_fall_delay | -0.83 % (4.76 ps) | 0.17 | yes |
| `etlow_nand2_1` | A | 1 | 7 x 7 | 0_fall_slew | -1.70 % (3.71 ps) | 0.34 | yes |
| `etlow_nand2_1` | B | 1 | 7 x 7 | 0_rise_slew | +0.94 % (1.11 ps) | 0.19 | yes |
| `etlow_nor3_1` | A | 1 | 7 x 7 | 0_rise_slew | +1.82 % (2.09 ps) | 0.36 | yes |
| `etlow_nor3_1` | B | 1 | 7 x 7 | 0_rise_delay | -0.85 % (4.28 ps) | 0.17 | yes |
| `etlow_nor3_1` | C | 1 | 7 x 7 | 0_rise_delay | -0.80 % (3.16 ps) | 0.16 | yes |
| `etlow_a21oi_1` | A1 | 1 | 7 x 7 | 0_fall_slew | +0.99 % (3.11 ps) | 0.20 | yes |
| `etlow_a21oi_1` | A2 | 1 | 7 x 7 | 0_rise_delay | -0.77 % (4.19 ps) | 0.15 | yes |
| `etlow_a21oi_1` | B1 | 3 | 7 x 7 | 0_rise_delay | -1.59 % (4.22 ps) | 0.32 | yes |
| `etlow_mux2_1` | A0 | 2 | 7 x 7 | 0_fall_delay | -0.57 % (4.8 ps) | 0.11 | yes |
| `etlow_mux2_1` | A1 | 2 | 7 x 7 | 0_rise_delay | -0.58 % (3.39 ps) | 0.12 | yes |
| `etlow_mux2_1` | S | 2 | 7 x 7 | 0_rise_slew | -0.89 % (0.672 ps) | 0.18 | yes |

## etlow_sf_n40C_0v72

| Cell | Input | States | Grid | Worst table | Error | Of its bound | Written |
|---|---|---|---|---|---|---|---|
| `etlow_inv_1` | A | 1 | 23 x 14 | 0_fall_slew | +2.75 % (38.8 ps) | 0.55 | yes |
| `etlow_inv_4` | A | 1 | 23 x 17 | 0_fall_slew | +2.51 % (992 ps) | 0.50 | yes |
| `etlow_buf_1` | A | 1 | 9 x 7 | 0_rise_delay | -2.23 % (1.51e+03 ps) | 0.45 | yes |
| `etlow_nand2_1` | A | 1 | 21 x 10 | 0_fall_slew | +2.64 % (42.5 ps) | 0.53 | yes |
| `etlow_nand2_1` | B | 1 | 19 x 11 | 0_fall_slew | +2.19 % (33.9 ps) | 0.44 | yes |
| `etlow_nor3_1` | A | 1 | 19 x 9 | 0_fall_slew | +2.10 % (84 ps) | 0.42 | yes |
| `etlow_nor3_1` | B | 1 | 15 x 9 | 0_fall_delay | -2.03 % (259 ps) | 0.41 | yes |
| `etlow_nor3_1` | C | 1 | 15 x 8 | 0_fall_delay | -2.05 % (300 ps) | 0.41 | yes |
| `etlow_a21oi_1` | A1 | 1 | 18 x 9 | 0_fall_delay | -2.47 % (262 ps) | 0.49 | yes |
| `etlow_a21oi_1` | A2 | 1 | 16 x 9 | 0_fall_slew | +2.29 % (33.1 ps) | 0.46 | yes |
| `etlow_a21oi_1` | B1 | 3 | 18 x 10 | 1_fall_slew | -2.20 % (401 ps) | 0.44 | yes |
| `etlow_mux2_1` | A0 | 2 | 9 x 7 | 0_rise_delay | -2.11 % (3.65e+03 ps) | 0.42 | yes |
| `etlow_mux2_1` | A1 | 2 | 9 x 7 | 0_rise_delay | -1.89 % (3.25e+03 ps) | 0.38 | yes |
| `etlow_mux2_1` | S | 2 | 9 x 7 | 0_rise_delay | -2.15 % (3.29e+03 ps) | 0.43 | yes |

## etlow_sf_n40C_0v88

| Cell | Input | States | Grid | Worst table | Error | Of its bound | Written |
|---|---|---|---|---|---|---|---|
| `etlow_inv_1` | A | 1 | 19 x 12 | 0_fall_slew | +2.12 % (1.49 ps) | 0.42 | yes |
| `etlow_inv_4` | A | 1 | 22 x 13 | 0_fall_slew | +2.26 % (1.59 ps) | 0.45 | yes |
| `etlow_buf_1` | A | 1 | 9 x 7 | 0_rise_delay | -2.47 % (78 ps) | 0.49 | yes |
| `etlow_nand2_1` | A | 1 | 19 x 10 | 0_fall_slew | +2.17 % (6.07 ps) | 0.43 | yes |
| `etlow_nand2_1` | B | 1 | 19 x 9 | 0_fall_slew | -2.51 % (72.6 ps) | 0.50 | yes |
| `etlow_nor3_1` | A | 1 | 16 x 9 | 0_fall_slew | +2.42 % (5.23 ps) | 0.48 | yes |
| `etlow_nor3_1` | B | 1 | 13 x 7 | 0_fall_slew | -2.29 % (63.2 ps) | 0.46 | yes |
| `etlow_nor3_1` | C | 1 | 13 x 7 | 0_fall_slew | -2.13 % (59.1 ps) | 0.43 | yes |
| `etlow_a21oi_1` | A1 | 1 | 14 x 9 | 0_fall_slew | -2.60 % (80 ps) | 0.52 | yes |
| `etlow_a21oi_1` | A2 | 1 | 14 x 8 | 0_fall_slew | -2.16 % (37.6 ps) | 0.43 | yes |
| `etlow_a21oi_1` | B1 | 3 | 18 x 9 | 1_fall_slew | -2.77 % (87.4 ps) | 0.55 | yes |
| `etlow_mux2_1` | A0 | 2 | 9 x 7 | 0_rise_delay | -1.47 % (58.3 ps) | 0.29 | yes |
| `etlow_mux2_1` | A1 | 2 | 9 x 7 | 1_rise_delay | -1.91 % (67 ps) | 0.38 | yes |
| `etlow_mux2_1` | S | 2 | 9 x 7 | 0_rise_delay | -2.22 % (73 ps) | 0.44 | yes |

## etlow_ss_125C_0v72

| Cell | Input | States | Grid | Worst table | Error | Of its bound | Written |
|---|---|---|---|---|---|---|---|
| `etlow_inv_1` | A | 1 | 9 x 9 | 0_rise_delay | -2.19 % (9.7 ps) | 0.44 | yes |
| `etlow_inv_4` | A | 1 | 12 x 11 | 0_fall_slew | -2.50 % (18.7 ps) | 0.50 | yes |
| `etlow_buf_1` | A | 1 | 7 x 7 | 0_fall_delay | -2.06 % (47.9 ps) | 0.41 | yes |
| `etlow_nand2_1` | A | 1 | 9 x 9 | 0_rise_delay | -1.64 % (9.11 ps) | 0.33 | yes |
| `etlow_nand2_1` | B | 1 | 8 x 7 | 0_rise_delay | -1.85 % (19.7 ps) | 0.37 | yes |
| `etlow_nor3_1` | A | 1 | 10 x 7 | 0_rise_delay | -1.82 % (13.3 ps) | 0.36 | yes |
| `etlow_nor3_1` | B | 1 | 9 x 7 | 0_rise_delay | -1.15 % (17.4 ps) | 0.23 | yes |
| `etlow_nor3_1` | C | 1 | 8 x 7 | 0_rise_slew | +1.44 % (3.98 ps) | 0.29 | yes |
| `etlow_a21oi_1` | A1 | 1 | 9 x 7 | 0_rise_slew | +1.29 % (5.26 ps) | 0.26 | yes |
| `etlow_a21oi_1` | A2 | 1 | 8 x 7 | 0_rise_slew | +1.96 % (5.15 ps) | 0.39 | yes |
| `etlow_a21oi_1` | B1 | 3 | 10 x 8 | 0_rise_delay | -2.35 % (10.7 ps) | 0.47 | yes |
| `etlow_mux2_1` | A0 | 2 | 7 x 7 | 0_fall_delay | -1.28 % (38.7 ps) | 0.26 | yes |
| `etlow_mux2_1` | A1 | 2 | 7 x 7 | 0_fall_delay | -1.15 % (35 ps) | 0.23 | yes |
| `etlow_mux2_1` | S | 2 | 7 x 7 | 0_fall_delay | -1.94 % (46.8 ps) | 0.39 | yes |

## etlow_ss_125C_1v08

| Cell | Input | States | Grid | Worst table | Error | Of its bound | Written |
|---|---|---|---|---|---|---|---|
| `etlow_inv_1` | A | 1 | 8 x 10 | 0_rise_delay | -2.23 % (2.2 ps) | 0.45 | yes |
| `etlow_inv_4` | A | 1 | 11 x 10 | 0_rise_delay | -1.47 % (1.96 ps) | 0.29 | yes |
| `etlow_buf_1` | A | 1 | 7 x 7 | 0_fall_delay | -1.43 % (4.85 ps) | 0.29 | yes |
| `etlow_nand2_1` | A | 1 | 7 x 7 | 0_rise_delay | -2.17 % (5.62 ps) | 0.43 | yes |
| `etlow_nand2_1` | B | 1 | 7 x 7 | 0_rise_delay | -1.71 % (4.7 ps) | 0.34 | yes |
| `etlow_nor3_1` | A | 1 | 9 x 7 | 0_rise_slew | +2.45 % (1.7 ps) | 0.49 | yes |
| `etlow_nor3_1` | B | 1 | 7 x 7 | 0_rise_delay | -2.06 % (5.24 ps) | 0.41 | yes |
| `etlow_nor3_1` | C | 1 | 7 x 7 | 0_rise_delay | -1.31 % (4.17 ps) | 0.26 | yes |
| `etlow_a21oi_1` | A1 | 1 | 7 x 7 | 0_rise_delay | -1.94 % (4.86 ps) | 0.39 | yes |
| `etlow_a21oi_1` | A2 | 1 | 7 x 7 | 0_rise_delay | -1.53 % (4.49 ps) | 0.31 | yes |
| `etlow_a21oi_1` | B1 | 3 | 9 x 8 | 0_rise_delay | -2.21 % (2.23 ps) | 0.44 | yes |
| `etlow_mux2_1` | A0 | 2 | 7 x 7 | 0_fall_delay | -0.98 % (4.87 ps) | 0.20 | yes |
| `etlow_mux2_1` | A1 | 2 | 7 x 7 | 1_fall_delay | -0.87 % (4.38 ps) | 0.17 | yes |
| `etlow_mux2_1` | S | 2 | 7 x 7 | 0_fall_delay | -1.26 % (4.61 ps) | 0.25 | yes |

## etlow_ss_125C_1v62

| Cell | Input | States | Grid | Worst table | Error | Of its bound | Written |
|---|---|---|---|---|---|---|---|
| `etlow_inv_1` | A | 1 | 9 x 11 | 0_rise_delay | -1.70 % (0.664 ps) | 0.33 | yes |
| `etlow_inv_4` | A | 1 | 10 x 11 | 0_rise_delay | -1.53 % (1.52 ps) | 0.31 | yes |
| `etlow_buf_1` | A | 1 | 7 x 7 | 0_fall_delay | -1.59 % (1.79 ps) | 0.32 | yes |
| `etlow_nand2_1` | A | 1 | 7 x 7 | 0_rise_delay | -2.37 % (3.39 ps) | 0.47 | yes |
| `etlow_nand2_1` | B | 1 | 7 x 7 | 0_rise_delay | -1.88 % (3.17 ps) | 0.38 | yes |
| `etlow_nor3_1` | A | 1 | 9 x 8 | 0_rise_slew | +2.38 % (0.93 ps) | 0.47 | yes |
| `etlow_nor3_1` | B | 1 | 8 x 7 | 0_rise_delay | -1.82 % (1.13 ps) | 0.36 | yes |
| `etlow_nor3_1` | C | 1 | 8 x 7 | 0_rise_delay | -1.23 % (0.994 ps) | 0.25 | yes |
| `etlow_a21oi_1` | A1 | 1 | 8 x 7 | 0_rise_delay | -1.84 % (1.07 ps) | 0.37 | yes |
| `etlow_a21oi_1` | A2 | 1 | 7 x 7 | 0_rise_delay | -2.17 % (1.88 ps) | 0.43 | yes |
| `etlow_a21oi_1` | B1 | 3 | 9 x 9 | 1_rise_slew | +3.94 % (0.811 ps) | 0.41 | yes |
| `etlow_mux2_1` | A0 | 2 | 7 x 7 | 0_fall_delay | -1.23 % (1.97 ps) | 0.25 | yes |
| `etlow_mux2_1` | A1 | 2 | 7 x 7 | 1_fall_delay | -1.11 % (1.95 ps) | 0.22 | yes |
| `etlow_mux2_1` | S | 2 | 7 x 7 | 1_rise_delay | -1.26 % (2.57 ps) | 0.25 | yes |

## etlow_ss_n40C_0v72

| Cell | Input | States | Grid | Worst table | Error | Of its bound | Written |
|---|---|---|---|---|---|---|---|
| `etlow_inv_1` | A | 1 | 17 x 12 | 0_fall_slew | -2.58 % (511 ps) | 0.52 | yes |
| `etlow_inv_4` | A | 1 | 20 x 12 | 0_fall_slew | -2.47 % (473 ps) | 0.49 | yes |
| `etlow_buf_1` | A | 1 | 7 x 7 | 0_rise_delay | -2.10 % (945 ps) | 0.42 | yes |
| `etlow_nand2_1` | A | 1 | 18 x 11 | 0_fall_slew | -2.08 % (474 ps) | 0.42 | yes |
| `etlow_nand2_1` | B | 1 | 14 x 10 | 0_fall_slew | +2.27 % (35.2 ps) | 0.45 | yes |
| `etlow_nor3_1` | A | 1 | 15 x 9 | 0_fall_slew | +1.94 % (59.2 ps) | 0.39 | yes |
| `etlow_nor3_1` | B | 1 | 10 x 7 | 0_fall_slew | -2.13 % (525 ps) | 0.43 | yes |
| `etlow_nor3_1` | C | 1 | 10 x 7 | 0_fall_delay | -1.69 % (2.97e+03 ps) | 0.34 | yes |
| `etlow_a21oi_1` | A1 | 1 | 12 x 7 | 0_fall_slew | +2.27 % (70.7 ps) | 0.45 | yes |
| `etlow_a21oi_1` | A2 | 1 | 10 x 8 | 0_fall_slew | -1.80 % (138 ps) | 0.36 | yes |
| `etlow_a21oi_1` | B1 | 3 | 16 x 7 | 1_fall_slew | -2.50 % (487 ps) | 0.50 | yes |
| `etlow_mux2_1` | A0 | 2 | 8 x 7 | 0_rise_delay | -0.97 % (1.78e+03 ps) | 0.19 | yes |
| `etlow_mux2_1` | A1 | 2 | 8 x 7 | 0_rise_delay | -1.20 % (2.2e+03 ps) | 0.24 | yes |
| `etlow_mux2_1` | S | 2 | 8 x 7 | 0_rise_delay | -1.21 % (2.02e+03 ps) | 0.24 | yes |

## etlow_ss_n40C_1v08

| Cell | Input | States | Grid | Worst table | Error | Of its bound | Written |
|---|---|---|---|---|---|---|---|
| `etlow_inv_1` | A | 1 | 7 x 7 | 0_fall_slew | -1.96 % (0.741 ps) | 0.37 | yes |
| `etlow_inv_4` | A | 1 | 13 x 9 | 0_fall_slew | -2.07 % (1.66 ps) | 0.41 | yes |
| `etlow_buf_1` | A | 1 | 7 x 7 | 0_rise_delay | -0.77 % (5.87 ps) | 0.15 | yes |
| `etlow_nand2_1` | A | 1 | 8 x 8 | 0_fall_slew | -2.46 % (2 ps) | 0.49 | yes |
| `etlow_nand2_1` | B | 1 | 7 x 7 | 0_fall_delay | -1.56 % (3.94 ps) | 0.31 | yes |
| `etlow_nor3_1` | A | 1 | 7 x 7 | 0_rise_slew | +1.35 % (4.91 ps) | 0.27 | yes |
| `etlow_nor3_1` | B | 1 | 7 x 7 | 0_fall_slew | +0.75 % (0.827 ps) | 0.15 | yes |
| `etlow_nor3_1` | C | 1 | 7 x 7 | 0_fall_slew | +0.98 % (1.88 ps) | 0.20 | yes |
| `etlow_a21oi_1` | A1 | 1 | 7 x 7 | 0_fall_slew | -1.98 % (4.65 ps) | 0.40 | yes |
| `etlow_a21oi_1` | A2 | 1 | 7 x 7 | 0_fall_delay | -0.92 % (2.84 ps) | 0.18 | yes |
| `etlow_a21oi_1` | B1 | 3 | 7 x 7 | 1_fall_slew | -1.64 % (3.92 ps) | 0.33 | yes |
| `etlow_mux2_1` | A0 | 2 | 7 x 7 | 0_rise_delay | -0.54 % (5.41 ps) | 0.11 | yes |
| `etlow_mux2_1` | A1 | 2 | 7 x 7 | 0_rise_delay | -0.59 % (5.93 ps) | 0.12 | yes |
| `etlow_mux2_1` | S | 2 | 7 x 7 | 0_fall_slew | +0.88 % (0.596 ps) | 0.18 | yes |

## etlow_ss_n40C_1v62

| Cell | Input | States | Grid | Worst table | Error | Of its bound | Written |
|---|---|---|---|---|---|---|---|
| `etlow_inv_1` | A | 1 | 7 x 7 | 0_fall_delay | -1.63 % (1.42 ps) | 0.33 | yes |
| `etlow_inv_4` | A | 1 | 8 x 7 | 0_fall_slew | -2.20 % (0.987 ps) | 0.44 | yes |
| `etlow_buf_1` | A | 1 | 7 x 7 | 0_rise_delay | -0.84 % (1.12 ps) | 0.17 | yes |
| `etlow_nand2_1` | A | 1 | 7 x 7 | 0_fall_delay | -1.57 % (1.31 ps) | 0.31 | yes |
| `etlow_nand2_1` | B | 1 | 7 x 7 | 0_fall_delay | -1.12 % (0.822 ps) | 0.22 | yes |
| `etlow_nor3_1` | A | 1 | 7 x 7 | 0_rise_slew | +1.39 % (0.608 ps) | 0.28 | yes |
| `etlow_nor3_1` | B | 1 | 7 x 7 | 0_rise_delay | -0.79 % (0.584 ps) | 0.16 | yes |
| `etlow_nor3_1` | C | 1 | 7 x 7 | 0_rise_delay | -0.75 % (0.725 ps) | 0.15 | yes |
| `etlow_a21oi_1` | A1 | 1 | 7 x 7 | 0_fall_slew | +0.81 % (0.452 ps) | 0.16 | yes |
| `etlow_a21oi_1` | A2 | 1 | 7 x 7 | 0_rise_delay | -0.55 % (0.729 ps) | 0.11 | yes |
| `etlow_a21oi_1` | B1 | 3 | 7 x 7 | 0_rise_delay | -1.25 % (1.18 ps) | 0.25 | yes |
| `etlow_mux2_1` | A0 | 2 | 7 x 7 | 0_rise_delay | -0.62 % (1.2 ps) | 0.12 | yes |
| `etlow_mux2_1` | A1 | 2 | 7 x 7 | 0_rise_delay | -0.65 % (1.25 ps) | 0.13 | yes |
| `etlow_mux2_1` | S | 2 | 7 x 7 | 0_rise_delay | -0.68 % (1.04 ps) | 0.14 | yes |

## Distance from the twins at 1.8 V

Our cells use other devices and sizes than their sky130_fd_sc_hd twins, so this distance is reported and not gated. It is the median of |ours - twin| / twin over the delay and slew entries of the groups without `when`, at our grid points inside the twin's range, with the twin's table (`twins_tt_025C_1v80.lib`, characterised by our own decks) interpolated bilinearly.

| Cell | Twin | Median distance |
|---|---|---|
| `etlow_inv_1` | `sky130_fd_sc_hd__inv_1` | 40.0 % |
| `etlow_inv_4` | `sky130_fd_sc_hd__inv_4` | 36.8 % |
| `etlow_buf_1` | `sky130_fd_sc_hd__buf_1` | 24.2 % |
| `etlow_nand2_1` | `sky130_fd_sc_hd__nand2_1` | 28.5 % |
| `etlow_nor3_1` | `sky130_fd_sc_hd__nor3_1` | 83.9 % |
| `etlow_a21oi_1` | `sky130_fd_sc_hd__a21oi_1` | 65.4 % |
| `etlow_mux2_1` | `sky130_fd_sc_hd__mux2_1` | 44.0 % |

## Temperature of the slow, fast and skewed libraries

No single temperature is slowest for every arc, so each slow, fast and skewed library is written at both ends of the range. The table gives, per default delay table, the temperature at which the arc is slower (slow libraries, and sf and fs at the slow voltage) or faster (fast libraries, and sf and fs at the fast voltage), over the grid points of the -40 C library that lie inside the index of the 125 C one, with the 125 C table interpolated bilinearly. Arcs whose worst temperature differs from that of most arcs of the same library pair are named below it.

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
| `etlow_nand2_1` | A | negative_unate | cell_rise | -40 C at 1 of 42 points, else 125 C |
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

Most tables: -40 C. Others: `etlow_inv_1` A cell_rise (125 C); `etlow_inv_4` A cell_rise (125 C); `etlow_buf_1` A cell_fall (-40 C at 27 of 42 points, else 125 C); `etlow_nand2_1` A cell_rise (-40 C at 1 of 42 points, else 125 C); `etlow_nand2_1` B cell_rise (125 C); `etlow_nor3_1` A cell_rise (125 C); `etlow_nor3_1` B cell_rise (125 C); `etlow_nor3_1` C cell_rise (125 C); `etlow_a21oi_1` A1 cell_rise (125 C); `etlow_a21oi_1` A2 cell_rise (125 C); `etlow_a21oi_1` B1 cell_rise (125 C); `etlow_mux2_1` A0 cell_fall (-40 C at 30 of 42 points, else 125 C); `etlow_mux2_1` A1 cell_fall (-40 C at 28 of 42 points, else 125 C); `etlow_mux2_1` S positive_unate cell_fall (-40 C at 27 of 42 points, else 125 C); `etlow_mux2_1` S negative_unate cell_rise (-40 C at 3 of 42 points, else 125 C).

### `mid`, slow: etlow_ss_n40C_1v08 against etlow_ss_125C_1v08

| Cell | Input | Sense | Table | Slower at |
|---|---|---|---|---|
| `etlow_inv_1` | A | negative_unate | cell_rise | -40 C |
| `etlow_inv_1` | A | negative_unate | cell_fall | -40 C at 29 of 42 points, else 125 C |
| `etlow_inv_4` | A | negative_unate | cell_rise | -40 C |
| `etlow_inv_4` | A | negative_unate | cell_fall | -40 C at 88 of 108 points, else 125 C |
| `etlow_buf_1` | A | positive_unate | cell_rise | -40 C |
| `etlow_buf_1` | A | positive_unate | cell_fall | -40 C |
| `etlow_nand2_1` | A | negative_unate | cell_rise | -40 C |
| `etlow_nand2_1` | A | negative_unate | cell_fall | -40 C at 38 of 56 points, else 125 C |
| `etlow_nand2_1` | B | negative_unate | cell_rise | -40 C |
| `etlow_nand2_1` | B | negative_unate | cell_fall | -40 C at 20 of 42 points, else 125 C |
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
| `etlow_a21oi_1` | B1 | negative_unate | cell_fall | -40 C at 21 of 42 points, else 125 C |
| `etlow_mux2_1` | A0 | positive_unate | cell_rise | -40 C |
| `etlow_mux2_1` | A0 | positive_unate | cell_fall | -40 C |
| `etlow_mux2_1` | A1 | positive_unate | cell_rise | -40 C |
| `etlow_mux2_1` | A1 | positive_unate | cell_fall | -40 C |
| `etlow_mux2_1` | S | positive_unate | cell_rise | -40 C |
| `etlow_mux2_1` | S | positive_unate | cell_fall | -40 C |
| `etlow_mux2_1` | S | negative_unate | cell_rise | -40 C |
| `etlow_mux2_1` | S | negative_unate | cell_fall | -40 C |

Most tables: -40 C. Others: `etlow_inv_1` A cell_fall (-40 C at 29 of 42 points, else 125 C); `etlow_inv_4` A cell_fall (-40 C at 88 of 108 points, else 125 C); `etlow_nand2_1` A cell_fall (-40 C at 38 of 56 points, else 125 C); `etlow_nand2_1` B cell_fall (-40 C at 20 of 42 points, else 125 C); `etlow_nor3_1` A cell_fall (-40 C at 19 of 42 points, else 125 C); `etlow_nor3_1` B cell_fall (125 C); `etlow_nor3_1` C cell_fall (125 C); `etlow_a21oi_1` A1 cell_fall (125 C); `etlow_a21oi_1` A2 cell_fall (125 C); `etlow_a21oi_1` B1 cell_fall (-40 C at 21 of 42 points, else 125 C).

### `mid`, fast: etlow_ff_n40C_1v32 against etlow_ff_125C_1v32

| Cell | Input | Sense | Table | Faster at |
|---|---|---|---|---|
| `etlow_inv_1` | A | negative_unate | cell_rise | 125 C |
| `etlow_inv_1` | A | negative_unate | cell_fall | -40 C at 37 of 49 points, else 125 C |
| `etlow_inv_4` | A | negative_unate | cell_rise | 125 C |
| `etlow_inv_4` | A | negative_unate | cell_fall | -40 C at 53 of 72 points, else 125 C |
| `etlow_buf_1` | A | positive_unate | cell_rise | -40 C at 14 of 49 points, else 125 C |
| `etlow_buf_1` | A | positive_unate | cell_fall | -40 C at 7 of 49 points, else 125 C |
| `etlow_nand2_1` | A | negative_unate | cell_rise | 125 C |
| `etlow_nand2_1` | A | negative_unate | cell_fall | -40 C at 40 of 49 points, else 125 C |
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
| `etlow_mux2_1` | A1 | positive_unate | cell_rise | -40 C at 11 of 49 points, else 125 C |
| `etlow_mux2_1` | A1 | positive_unate | cell_fall | 125 C |
| `etlow_mux2_1` | S | positive_unate | cell_rise | -40 C at 23 of 49 points, else 125 C |
| `etlow_mux2_1` | S | positive_unate | cell_fall | -40 C at 3 of 49 points, else 125 C |
| `etlow_mux2_1` | S | negative_unate | cell_rise | 125 C |
| `etlow_mux2_1` | S | negative_unate | cell_fall | -40 C at 29 of 49 points, else 125 C |

Most tables: 125 C. Others: `etlow_inv_1` A cell_fall (-40 C at 37 of 49 points, else 125 C); `etlow_inv_4` A cell_fall (-40 C at 53 of 72 points, else 125 C); `etlow_buf_1` A cell_rise (-40 C at 14 of 49 points, else 125 C); `etlow_buf_1` A cell_fall (-40 C at 7 of 49 points, else 125 C); `etlow_nand2_1` A cell_fall (-40 C at 40 of 49 points, else 125 C); `etlow_nand2_1` B cell_fall (-40 C at 41 of 49 points, else 125 C); `etlow_nor3_1` A cell_fall (-40 C); `etlow_nor3_1` B cell_fall (-40 C); `etlow_nor3_1` C cell_fall (-40 C); `etlow_a21oi_1` A1 cell_fall (-40 C); `etlow_a21oi_1` A2 cell_fall (-40 C); `etlow_a21oi_1` B1 cell_fall (-40 C); `etlow_mux2_1` A0 cell_rise (-40 C at 15 of 49 points, else 125 C); `etlow_mux2_1` A1 cell_rise (-40 C at 11 of 49 points, else 125 C); `etlow_mux2_1` S positive_unate cell_rise (-40 C at 23 of 49 points, else 125 C); `etlow_mux2_1` S positive_unate cell_fall (-40 C at 3 of 49 points, else 125 C); `etlow_mux2_1` S negative_unate cell_fall (-40 C at 29 of 49 points, else 125 C).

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
| `etlow_a21oi_1` | A1 | negative_unate | cell_fall | -40 C at 26 of 48 points, else 125 C |
| `etlow_a21oi_1` | A2 | negative_unate | cell_rise | 125 C |
| `etlow_a21oi_1` | A2 | negative_unate | cell_fall | -40 C at 21 of 35 points, else 125 C |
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

Most tables: 125 C. Others: `etlow_nor3_1` B cell_fall (-40 C at 28 of 35 points, else 125 C); `etlow_nor3_1` C cell_fall (-40 C); `etlow_a21oi_1` A1 cell_fall (-40 C at 26 of 48 points, else 125 C); `etlow_a21oi_1` A2 cell_fall (-40 C at 21 of 35 points, else 125 C).

### `near`, slow: etlow_sf_n40C_0v72 against etlow_sf_125C_0v72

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
| `etlow_nor3_1` | B | negative_unate | cell_fall | -40 C at 28 of 36 points, else 125 C |
| `etlow_nor3_1` | C | negative_unate | cell_rise | -40 C |
| `etlow_nor3_1` | C | negative_unate | cell_fall | -40 C at 15 of 32 points, else 125 C |
| `etlow_a21oi_1` | A1 | negative_unate | cell_rise | -40 C |
| `etlow_a21oi_1` | A1 | negative_unate | cell_fall | -40 C at 41 of 45 points, else 125 C |
| `etlow_a21oi_1` | A2 | negative_unate | cell_rise | -40 C |
| `etlow_a21oi_1` | A2 | negative_unate | cell_fall | -40 C at 33 of 36 points, else 125 C |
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

Most tables: -40 C. Others: `etlow_nor3_1` B cell_fall (-40 C at 28 of 36 points, else 125 C); `etlow_nor3_1` C cell_fall (-40 C at 15 of 32 points, else 125 C); `etlow_a21oi_1` A1 cell_fall (-40 C at 41 of 45 points, else 125 C); `etlow_a21oi_1` A2 cell_fall (-40 C at 33 of 36 points, else 125 C).

### `near`, slow: etlow_fs_n40C_0v72 against etlow_fs_125C_0v72

| Cell | Input | Sense | Table | Slower at |
|---|---|---|---|---|
| `etlow_buf_1` | A | positive_unate | cell_rise | -40 C |
| `etlow_buf_1` | A | positive_unate | cell_fall | -40 C |
| `etlow_mux2_1` | A0 | positive_unate | cell_rise | -40 C |
| `etlow_mux2_1` | A0 | positive_unate | cell_fall | -40 C |
| `etlow_mux2_1` | A1 | positive_unate | cell_rise | -40 C |
| `etlow_mux2_1` | A1 | positive_unate | cell_fall | -40 C |
| `etlow_mux2_1` | S | positive_unate | cell_rise | -40 C |
| `etlow_mux2_1` | S | positive_unate | cell_fall | -40 C |
| `etlow_mux2_1` | S | negative_unate | cell_rise | -40 C |
| `etlow_mux2_1` | S | negative_unate | cell_fall | -40 C |

Most tables: -40 C. Others: none.

Not compared, because the cell is left out of one library of the pair (each stands on the pending list): `etlow_a21oi_1` (etlow_fs_125C_0v72); `etlow_inv_1` (etlow_fs_125C_0v72); `etlow_inv_4` (etlow_fs_125C_0v72); `etlow_nand2_1` (etlow_fs_125C_0v72); `etlow_nor3_1` (etlow_fs_125C_0v72).

### `near`, fast: etlow_sf_n40C_0v88 against etlow_sf_125C_0v88

| Cell | Input | Sense | Table | Faster at |
|---|---|---|---|---|
| `etlow_inv_1` | A | negative_unate | cell_rise | 125 C |
| `etlow_inv_1` | A | negative_unate | cell_fall | -40 C at 10 of 72 points, else 125 C |
| `etlow_inv_4` | A | negative_unate | cell_rise | 125 C |
| `etlow_inv_4` | A | negative_unate | cell_fall | -40 C at 11 of 78 points, else 125 C |
| `etlow_buf_1` | A | positive_unate | cell_rise | 125 C |
| `etlow_buf_1` | A | positive_unate | cell_fall | 125 C |
| `etlow_nand2_1` | A | negative_unate | cell_rise | 125 C |
| `etlow_nand2_1` | A | negative_unate | cell_fall | -40 C at 8 of 50 points, else 125 C |
| `etlow_nand2_1` | B | negative_unate | cell_rise | 125 C |
| `etlow_nand2_1` | B | negative_unate | cell_fall | -40 C at 7 of 45 points, else 125 C |
| `etlow_nor3_1` | A | negative_unate | cell_rise | 125 C |
| `etlow_nor3_1` | A | negative_unate | cell_fall | -40 C at 17 of 36 points, else 125 C |
| `etlow_nor3_1` | B | negative_unate | cell_rise | 125 C |
| `etlow_nor3_1` | B | negative_unate | cell_fall | -40 C at 30 of 35 points, else 125 C |
| `etlow_nor3_1` | C | negative_unate | cell_rise | 125 C |
| `etlow_nor3_1` | C | negative_unate | cell_fall | -40 C |
| `etlow_a21oi_1` | A1 | negative_unate | cell_rise | 125 C |
| `etlow_a21oi_1` | A1 | negative_unate | cell_fall | -40 C at 36 of 45 points, else 125 C |
| `etlow_a21oi_1` | A2 | negative_unate | cell_rise | 125 C |
| `etlow_a21oi_1` | A2 | negative_unate | cell_fall | -40 C at 32 of 40 points, else 125 C |
| `etlow_a21oi_1` | B1 | negative_unate | cell_rise | 125 C |
| `etlow_a21oi_1` | B1 | negative_unate | cell_fall | -40 C at 11 of 45 points, else 125 C |
| `etlow_mux2_1` | A0 | positive_unate | cell_rise | 125 C |
| `etlow_mux2_1` | A0 | positive_unate | cell_fall | 125 C |
| `etlow_mux2_1` | A1 | positive_unate | cell_rise | 125 C |
| `etlow_mux2_1` | A1 | positive_unate | cell_fall | 125 C |
| `etlow_mux2_1` | S | positive_unate | cell_rise | 125 C |
| `etlow_mux2_1` | S | positive_unate | cell_fall | 125 C |
| `etlow_mux2_1` | S | negative_unate | cell_rise | 125 C |
| `etlow_mux2_1` | S | negative_unate | cell_fall | 125 C |

Most tables: 125 C. Others: `etlow_inv_1` A cell_fall (-40 C at 10 of 72 points, else 125 C); `etlow_inv_4` A cell_fall (-40 C at 11 of 78 points, else 125 C); `etlow_nand2_1` A cell_fall (-40 C at 8 of 50 points, else 125 C); `etlow_nand2_1` B cell_fall (-40 C at 7 of 45 points, else 125 C); `etlow_nor3_1` A cell_fall (-40 C at 17 of 36 points, else 125 C); `etlow_nor3_1` B cell_fall (-40 C at 30 of 35 points, else 125 C); `etlow_nor3_1` C cell_fall (-40 C); `etlow_a21oi_1` A1 cell_fall (-40 C at 36 of 45 points, else 125 C); `etlow_a21oi_1` A2 cell_fall (-40 C at 32 of 40 points, else 125 C); `etlow_a21oi_1` B1 cell_fall (-40 C at 11 of 45 points, else 125 C).

### `near`, fast: etlow_fs_n40C_0v88 against etlow_fs_125C_0v88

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
| `etlow_nor3_1` | B | negative_unate | cell_fall | -40 C at 10 of 42 points, else 125 C |
| `etlow_nor3_1` | C | negative_unate | cell_rise | 125 C |
| `etlow_nor3_1` | C | negative_unate | cell_fall | -40 C at 27 of 42 points, else 125 C |
| `etlow_a21oi_1` | A1 | negative_unate | cell_rise | 125 C |
| `etlow_a21oi_1` | A1 | negative_unate | cell_fall | -40 C at 2 of 42 points, else 125 C |
| `etlow_a21oi_1` | A2 | negative_unate | cell_rise | 125 C |
| `etlow_a21oi_1` | A2 | negative_unate | cell_fall | -40 C at 3 of 42 points, else 125 C |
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

Most tables: 125 C. Others: `etlow_nor3_1` B cell_fall (-40 C at 10 of 42 points, else 125 C); `etlow_nor3_1` C cell_fall (-40 C at 27 of 42 points, else 125 C); `etlow_a21oi_1` A1 cell_fall (-40 C at 2 of 42 points, else 125 C); `etlow_a21oi_1` A2 cell_fall (-40 C at 3 of 42 points, else 125 C).

