<!-- etlow report wrote this report from lib/ (commit c0c8db2, with uncommitted changes) -->
# Cell accuracy

Every table of every arc is compared with fresh ngspice runs at one and two thirds of every interval of its index in both axes, after refinement. The bound is 5 % or 2 ps, whichever is larger. The figure below is the worst of the four tables (delay and slew, rise and fall) of each input, over all its side states.

## etlow_tt_025C_0v80

| Cell | Input | States | Grid | Worst table | Error | Of its bound | Written |
|---|---|---|---|---|---|---|---|
| `etlow_inv_1` | A | 1 | 10 x 7 | 0_fall_slew | +1.91 % (4.74 ps) | 0.38 | yes |
| `etlow_inv_4` | A | 1 | 12 x 8 | 0_fall_slew | +2.15 % (12.3 ps) | 0.43 | yes |
| `etlow_buf_1` | A | 1 | 7 x 7 | 0_rise_slew | +0.18 % (0.261 ps) | 0.04 | yes |
| `etlow_nand2_1` | A | 1 | 9 x 8 | 0_rise_slew | +1.42 % (4.08 ps) | 0.28 | yes |
| `etlow_nand2_1` | B | 1 | 8 x 7 | 0_fall_slew | +2.04 % (2.76 ps) | 0.41 | yes |
| `etlow_nor3_1` | A | 1 | 9 x 7 | 0_rise_slew | +1.66 % (6.28 ps) | 0.33 | yes |
| `etlow_nor3_1` | B | 1 | 7 x 7 | 0_rise_slew | +0.24 % (0.907 ps) | 0.05 | yes |
| `etlow_nor3_1` | C | 1 | 7 x 7 | 0_fall_delay | -0.13 % (2.57 ps) | 0.03 | yes |
| `etlow_a21oi_1` | A1 | 1 | 7 x 7 | 0_fall_slew | +1.16 % (3.73 ps) | 0.23 | yes |
| `etlow_a21oi_1` | A2 | 1 | 7 x 7 | 0_fall_slew | -0.36 % (1.16 ps) | 0.07 | yes |
| `etlow_a21oi_1` | B1 | 3 | 10 x 8 | 0_rise_slew | +1.54 % (5.6 ps) | 0.31 | yes |
| `etlow_mux2_1` | A0 | 2 | 7 x 7 | 1_fall_slew | -0.28 % (0.925 ps) | 0.06 | yes |
| `etlow_mux2_1` | A1 | 2 | 7 x 7 | 0_fall_slew | -0.29 % (0.971 ps) | 0.06 | yes |
| `etlow_mux2_1` | S | 2 | 7 x 7 | 0_fall_slew | -0.33 % (1.04 ps) | 0.06 | yes |

## etlow_tt_025C_1v20

| Cell | Input | States | Grid | Worst table | Error | Of its bound | Written |
|---|---|---|---|---|---|---|---|
| `etlow_inv_1` | A | 1 | 10 x 11 | 0_rise_slew | +4.84 % (0.761 ps) | 0.38 | yes |
| `etlow_inv_4` | A | 1 | 10 x 10 | 0_rise_slew | +4.75 % (0.775 ps) | 0.39 | yes |
| `etlow_buf_1` | A | 1 | 7 x 7 | 0_rise_slew | +1.09 % (0.517 ps) | 0.22 | yes |
| `etlow_nand2_1` | A | 1 | 11 x 9 | 0_fall_slew | -1.54 % (0.549 ps) | 0.27 | yes |
| `etlow_nand2_1` | B | 1 | 9 x 7 | 0_fall_slew | +2.08 % (0.552 ps) | 0.28 | yes |
| `etlow_nor3_1` | A | 1 | 11 x 7 | 0_rise_slew | +2.48 % (0.835 ps) | 0.42 | yes |
| `etlow_nor3_1` | B | 1 | 8 x 7 | 0_rise_slew | -1.41 % (0.815 ps) | 0.28 | yes |
| `etlow_nor3_1` | C | 1 | 7 x 7 | 0_rise_slew | +2.04 % (1.22 ps) | 0.41 | yes |
| `etlow_a21oi_1` | A1 | 1 | 9 x 7 | 0_fall_slew | +1.13 % (0.804 ps) | 0.23 | yes |
| `etlow_a21oi_1` | A2 | 1 | 8 x 7 | 0_rise_slew | +2.29 % (0.994 ps) | 0.46 | yes |
| `etlow_a21oi_1` | B1 | 3 | 11 x 10 | 0_rise_slew | +4.12 % (0.794 ps) | 0.40 | yes |
| `etlow_mux2_1` | A0 | 2 | 7 x 7 | 1_fall_slew | +1.15 % (0.303 ps) | 0.15 | yes |
| `etlow_mux2_1` | A1 | 2 | 7 x 7 | 0_fall_slew | +0.75 % (0.199 ps) | 0.10 | yes |
| `etlow_mux2_1` | S | 2 | 7 x 7 | 0_rise_slew | +1.46 % (0.599 ps) | 0.29 | yes |

## etlow_tt_025C_1v80

| Cell | Input | States | Grid | Worst table | Error | Of its bound | Written |
|---|---|---|---|---|---|---|---|
| `etlow_inv_1` | A | 1 | 9 x 9 | 0_fall_slew | +3.08 % (0.76 ps) | 0.38 | yes |
| `etlow_inv_4` | A | 1 | 10 x 10 | 0_rise_slew | -10.41 % (0.742 ps) | 0.37 | yes |
| `etlow_buf_1` | A | 1 | 7 x 7 | 0_rise_delay | -1.53 % (1.4 ps) | 0.31 | yes |
| `etlow_nand2_1` | A | 1 | 10 x 9 | 0_fall_slew | -2.43 % (0.885 ps) | 0.44 | yes |
| `etlow_nand2_1` | B | 1 | 7 x 7 | 0_rise_slew | +2.22 % (1.02 ps) | 0.44 | yes |
| `etlow_nor3_1` | A | 1 | 16 x 14 | 0_rise_slew | -2.86 % (1.39 ps) | 0.57 | yes |
| `etlow_nor3_1` | B | 1 | 9 x 7 | 0_rise_delay | -1.62 % (0.674 ps) | 0.32 | yes |
| `etlow_nor3_1` | C | 1 | 7 x 7 | 0_rise_delay | -1.73 % (1.28 ps) | 0.35 | yes |
| `etlow_a21oi_1` | A1 | 1 | 8 x 7 | 0_fall_slew | -2.51 % (1.46 ps) | 0.50 | yes |
| `etlow_a21oi_1` | A2 | 1 | 7 x 7 | 0_fall_slew | +1.80 % (0.821 ps) | 0.36 | yes |
| `etlow_a21oi_1` | B1 | 3 | 12 x 10 | 1_rise_slew | -3.95 % (1.11 ps) | 0.56 | yes |
| `etlow_mux2_1` | A0 | 2 | 7 x 7 | 0_rise_delay | -1.25 % (1.8 ps) | 0.25 | yes |
| `etlow_mux2_1` | A1 | 2 | 7 x 7 | 1_rise_delay | -1.36 % (1.93 ps) | 0.27 | yes |
| `etlow_mux2_1` | S | 2 | 7 x 7 | 1_rise_delay | -1.55 % (2.15 ps) | 0.31 | yes |

## etlow_ff_125C_0v88

| Cell | Input | States | Grid | Worst table | Error | Of its bound | Written |
|---|---|---|---|---|---|---|---|
| `etlow_inv_1` | A | 1 | 14 x 13 | 0_fall_slew | +2.33 % (0.979 ps) | 0.47 | yes |
| `etlow_inv_4` | A | 1 | 15 x 15 | 0_fall_slew | +2.35 % (0.984 ps) | 0.47 | yes |
| `etlow_buf_1` | A | 1 | 9 x 7 | 0_fall_slew | -1.52 % (0.637 ps) | 0.30 | yes |
| `etlow_nand2_1` | A | 1 | 12 x 7 | 0_rise_slew | +3.00 % (0.898 ps) | 0.45 | yes |
| `etlow_nand2_1` | B | 1 | 11 x 7 | 0_rise_slew | +2.22 % (1 ps) | 0.44 | yes |
| `etlow_nor3_1` | A | 1 | 20 x 12 | 0_rise_slew | -2.35 % (2.58 ps) | 0.47 | yes |
| `etlow_nor3_1` | B | 1 | 10 x 7 | 0_rise_slew | +1.62 % (1.22 ps) | 0.32 | yes |
| `etlow_nor3_1` | C | 1 | 9 x 8 | 0_rise_slew | +2.43 % (3.36 ps) | 0.49 | yes |
| `etlow_a21oi_1` | A1 | 1 | 10 x 8 | 0_rise_slew | +2.40 % (1.09 ps) | 0.48 | yes |
| `etlow_a21oi_1` | A2 | 1 | 9 x 8 | 0_rise_slew | +2.51 % (3.92 ps) | 0.50 | yes |
| `etlow_a21oi_1` | B1 | 3 | 18 x 11 | 0_rise_delay | -2.21 % (0.893 ps) | 0.44 | yes |
| `etlow_mux2_1` | A0 | 2 | 9 x 7 | 1_fall_slew | -0.82 % (0.666 ps) | 0.16 | yes |
| `etlow_mux2_1` | A1 | 2 | 9 x 7 | 0_rise_slew | +1.16 % (0.766 ps) | 0.23 | yes |
| `etlow_mux2_1` | S | 2 | 8 x 7 | 1_rise_slew | +2.82 % (1.79 ps) | 0.56 | yes |

## etlow_ff_125C_1v32

| Cell | Input | States | Grid | Worst table | Error | Of its bound | Written |
|---|---|---|---|---|---|---|---|
| `etlow_inv_1` | A | 1 | 10 x 9 | 0_rise_slew | -8.56 % (1.12 ps) | 0.56 | yes |
| `etlow_inv_4` | A | 1 | 13 x 11 | 0_rise_slew | -6.81 % (0.749 ps) | 0.37 | yes |
| `etlow_buf_1` | A | 1 | 7 x 7 | 0_fall_delay | -2.05 % (2.11 ps) | 0.41 | yes |
| `etlow_nand2_1` | A | 1 | 12 x 12 | 0_rise_slew | +4.91 % (0.965 ps) | 0.48 | yes |
| `etlow_nand2_1` | B | 1 | 10 x 9 | 0_rise_slew | +2.64 % (0.62 ps) | 0.31 | yes |
| `etlow_nor3_1` | A | 1 | 22 x 12 | 0_rise_slew | -2.48 % (1.16 ps) | 0.50 | yes |
| `etlow_nor3_1` | B | 1 | 9 x 7 | 0_rise_delay | -2.38 % (1.44 ps) | 0.48 | yes |
| `etlow_nor3_1` | C | 1 | 8 x 7 | 0_rise_slew | +2.44 % (0.976 ps) | 0.49 | yes |
| `etlow_a21oi_1` | A1 | 1 | 10 x 9 | 0_rise_slew | +2.85 % (0.607 ps) | 0.30 | yes |
| `etlow_a21oi_1` | A2 | 1 | 9 x 9 | 0_rise_delay | -2.02 % (1.42 ps) | 0.40 | yes |
| `etlow_a21oi_1` | B1 | 3 | 15 x 10 | 1_rise_slew | -2.84 % (1.15 ps) | 0.57 | yes |
| `etlow_mux2_1` | A0 | 2 | 7 x 7 | 0_fall_delay | -1.73 % (2.92 ps) | 0.35 | yes |
| `etlow_mux2_1` | A1 | 2 | 7 x 7 | 0_rise_slew | +2.44 % (0.64 ps) | 0.32 | yes |
| `etlow_mux2_1` | S | 2 | 9 x 8 | 0_fall_slew | -2.90 % (0.756 ps) | 0.38 | yes |

## etlow_ff_125C_1v98

| Cell | Input | States | Grid | Worst table | Error | Of its bound | Written |
|---|---|---|---|---|---|---|---|
| `etlow_inv_1` | A | 1 | 9 x 9 | 0_rise_slew | -9.12 % (0.89 ps) | 0.44 | yes |
| `etlow_inv_4` | A | 1 | 10 x 9 | 0_rise_slew | -8.21 % (0.808 ps) | 0.40 | yes |
| `etlow_buf_1` | A | 1 | 7 x 7 | 0_fall_delay | -1.83 % (0.897 ps) | 0.37 | yes |
| `etlow_nand2_1` | A | 1 | 12 x 10 | 0_fall_slew | -2.56 % (0.771 ps) | 0.39 | yes |
| `etlow_nand2_1` | B | 1 | 7 x 7 | 0_rise_delay | -1.96 % (1.27 ps) | 0.39 | yes |
| `etlow_nor3_1` | A | 1 | 22 x 14 | 0_rise_slew | -3.35 % (1.93 ps) | 0.67 | yes |
| `etlow_nor3_1` | B | 1 | 8 x 7 | 0_rise_slew | -2.63 % (1.49 ps) | 0.53 | yes |
| `etlow_nor3_1` | C | 1 | 8 x 7 | 0_rise_delay | -2.01 % (0.769 ps) | 0.38 | yes |
| `etlow_a21oi_1` | A1 | 1 | 8 x 8 | 0_rise_delay | -1.95 % (0.759 ps) | 0.38 | yes |
| `etlow_a21oi_1` | A2 | 1 | 8 x 8 | 0_rise_delay | -1.95 % (0.742 ps) | 0.37 | yes |
| `etlow_a21oi_1` | B1 | 3 | 14 x 10 | 2_rise_slew | -2.44 % (1.22 ps) | 0.49 | yes |
| `etlow_mux2_1` | A0 | 2 | 7 x 7 | 0_fall_delay | -1.42 % (1.06 ps) | 0.28 | yes |
| `etlow_mux2_1` | A1 | 2 | 7 x 7 | 0_fall_delay | -1.24 % (0.926 ps) | 0.25 | yes |
| `etlow_mux2_1` | S | 2 | 7 x 7 | 1_rise_slew | +8.96 % (1.17 ps) | 0.58 | yes |

## etlow_ff_n40C_0v88

| Cell | Input | States | Grid | Worst table | Error | Of its bound | Written |
|---|---|---|---|---|---|---|---|
| `etlow_inv_1` | A | 1 | 12 x 8 | 0_rise_slew | +2.24 % (9.14 ps) | 0.45 | yes |
| `etlow_inv_4` | A | 1 | 16 x 10 | 0_fall_slew | +2.24 % (0.541 ps) | 0.27 | yes |
| `etlow_buf_1` | A | 1 | 7 x 7 | 0_rise_slew | +1.27 % (1.52 ps) | 0.25 | yes |
| `etlow_nand2_1` | A | 1 | 10 x 7 | 0_fall_slew | +2.14 % (1.25 ps) | 0.43 | yes |
| `etlow_nand2_1` | B | 1 | 11 x 7 | 0_fall_slew | +1.23 % (1.57 ps) | 0.25 | yes |
| `etlow_nor3_1` | A | 1 | 10 x 7 | 0_fall_slew | +2.02 % (2.62 ps) | 0.40 | yes |
| `etlow_nor3_1` | B | 1 | 9 x 7 | 0_fall_slew | +1.24 % (3.88 ps) | 0.25 | yes |
| `etlow_nor3_1` | C | 1 | 9 x 7 | 0_fall_slew | +1.42 % (3.47 ps) | 0.28 | yes |
| `etlow_a21oi_1` | A1 | 1 | 9 x 7 | 0_fall_slew | +1.95 % (5.42 ps) | 0.39 | yes |
| `etlow_a21oi_1` | A2 | 1 | 9 x 7 | 0_fall_slew | +1.32 % (3.53 ps) | 0.26 | yes |
| `etlow_a21oi_1` | B1 | 3 | 10 x 7 | 0_fall_slew | +2.37 % (2.11 ps) | 0.47 | yes |
| `etlow_mux2_1` | A0 | 2 | 7 x 7 | 0_rise_slew | +2.27 % (3.44 ps) | 0.45 | yes |
| `etlow_mux2_1` | A1 | 2 | 8 x 7 | 0_rise_slew | +0.59 % (0.827 ps) | 0.12 | yes |
| `etlow_mux2_1` | S | 2 | 7 x 7 | 0_rise_slew | -2.42 % (3.56 ps) | 0.48 | yes |

## etlow_ff_n40C_1v32

| Cell | Input | States | Grid | Worst table | Error | Of its bound | Written |
|---|---|---|---|---|---|---|---|
| `etlow_inv_1` | A | 1 | 9 x 9 | 0_rise_slew | +2.27 % (0.724 ps) | 0.36 | yes |
| `etlow_inv_4` | A | 1 | 9 x 9 | 0_rise_slew | +3.62 % (0.77 ps) | 0.39 | yes |
| `etlow_buf_1` | A | 1 | 7 x 7 | 0_rise_delay | -1.04 % (1.5 ps) | 0.21 | yes |
| `etlow_nand2_1` | A | 1 | 9 x 9 | 0_rise_slew | +3.21 % (0.786 ps) | 0.39 | yes |
| `etlow_nand2_1` | B | 1 | 9 x 8 | 0_rise_slew | +1.03 % (0.463 ps) | 0.21 | yes |
| `etlow_nor3_1` | A | 1 | 10 x 7 | 0_rise_slew | +2.56 % (0.906 ps) | 0.45 | yes |
| `etlow_nor3_1` | B | 1 | 7 x 7 | 0_rise_slew | +1.90 % (0.636 ps) | 0.32 | yes |
| `etlow_nor3_1` | C | 1 | 7 x 7 | 0_rise_slew | +2.22 % (0.849 ps) | 0.42 | yes |
| `etlow_a21oi_1` | A1 | 1 | 8 x 7 | 0_rise_slew | +2.93 % (0.679 ps) | 0.34 | yes |
| `etlow_a21oi_1` | A2 | 1 | 7 x 7 | 0_rise_slew | +2.20 % (0.878 ps) | 0.44 | yes |
| `etlow_a21oi_1` | B1 | 3 | 9 x 9 | 1_rise_slew | +2.42 % (0.842 ps) | 0.42 | yes |
| `etlow_mux2_1` | A0 | 2 | 7 x 7 | 0_rise_delay | -0.42 % (0.855 ps) | 0.08 | yes |
| `etlow_mux2_1` | A1 | 2 | 7 x 7 | 1_rise_slew | +1.40 % (0.256 ps) | 0.13 | yes |
| `etlow_mux2_1` | S | 2 | 7 x 7 | 0_rise_delay | -1.04 % (1.57 ps) | 0.21 | yes |

## etlow_ff_n40C_1v98

| Cell | Input | States | Grid | Worst table | Error | Of its bound | Written |
|---|---|---|---|---|---|---|---|
| `etlow_inv_1` | A | 1 | 8 x 9 | 0_fall_delay | -2.14 % (0.741 ps) | 0.37 | yes |
| `etlow_inv_4` | A | 1 | 9 x 9 | 0_rise_slew | -10.29 % (0.602 ps) | 0.30 | yes |
| `etlow_buf_1` | A | 1 | 7 x 7 | 0_rise_delay | -1.42 % (0.858 ps) | 0.28 | yes |
| `etlow_nand2_1` | A | 1 | 9 x 10 | 0_fall_slew | -3.06 % (0.795 ps) | 0.40 | yes |
| `etlow_nand2_1` | B | 1 | 7 x 7 | 0_fall_delay | -1.96 % (0.917 ps) | 0.39 | yes |
| `etlow_nor3_1` | A | 1 | 18 x 12 | 0_rise_slew | -4.24 % (1.05 ps) | 0.53 | yes |
| `etlow_nor3_1` | B | 1 | 9 x 7 | 0_rise_delay | -1.51 % (0.521 ps) | 0.26 | yes |
| `etlow_nor3_1` | C | 1 | 7 x 7 | 0_rise_delay | -1.49 % (0.787 ps) | 0.30 | yes |
| `etlow_a21oi_1` | A1 | 1 | 7 x 7 | 0_fall_slew | -2.23 % (0.962 ps) | 0.45 | yes |
| `etlow_a21oi_1` | A2 | 1 | 7 x 7 | 0_rise_delay | -1.23 % (0.645 ps) | 0.25 | yes |
| `etlow_a21oi_1` | B1 | 3 | 11 x 9 | 1_rise_slew | -2.53 % (0.846 ps) | 0.42 | yes |
| `etlow_mux2_1` | A0 | 2 | 7 x 7 | 1_rise_delay | -1.11 % (1.03 ps) | 0.22 | yes |
| `etlow_mux2_1` | A1 | 2 | 7 x 7 | 1_rise_delay | -1.22 % (1.12 ps) | 0.24 | yes |
| `etlow_mux2_1` | S | 2 | 7 x 7 | 0_rise_delay | -1.43 % (0.767 ps) | 0.29 | yes |

## etlow_ss_125C_0v72

| Cell | Input | States | Grid | Worst table | Error | Of its bound | Written |
|---|---|---|---|---|---|---|---|
| `etlow_inv_1` | A | 1 | 15 x 11 | 0_fall_slew | +1.73 % (6.55 ps) | 0.35 | yes |
| `etlow_inv_4` | A | 1 | 18 x 11 | 0_rise_slew | +2.24 % (1.06 ps) | 0.45 | yes |
| `etlow_buf_1` | A | 1 | 9 x 7 | 0_rise_slew | +2.43 % (4.2 ps) | 0.49 | yes |
| `etlow_nand2_1` | A | 1 | 13 x 8 | 0_rise_slew | +2.26 % (22.3 ps) | 0.45 | yes |
| `etlow_nand2_1` | B | 1 | 11 x 7 | 0_rise_slew | +2.42 % (8.12 ps) | 0.48 | yes |
| `etlow_nor3_1` | A | 1 | 12 x 7 | 0_rise_delay | -2.16 % (15.6 ps) | 0.43 | yes |
| `etlow_nor3_1` | B | 1 | 10 x 8 | 0_rise_slew | +1.50 % (5.38 ps) | 0.30 | yes |
| `etlow_nor3_1` | C | 1 | 10 x 7 | 0_rise_slew | +1.33 % (11.1 ps) | 0.27 | yes |
| `etlow_a21oi_1` | A1 | 1 | 10 x 7 | 0_rise_slew | +1.97 % (6.26 ps) | 0.39 | yes |
| `etlow_a21oi_1` | A2 | 1 | 9 x 7 | 0_rise_slew | +2.35 % (4.23 ps) | 0.47 | yes |
| `etlow_a21oi_1` | B1 | 3 | 12 x 7 | 0_rise_slew | +2.43 % (14.5 ps) | 0.49 | yes |
| `etlow_mux2_1` | A0 | 2 | 7 x 7 | 1_fall_slew | +1.86 % (7.13 ps) | 0.37 | yes |
| `etlow_mux2_1` | A1 | 2 | 7 x 7 | 1_fall_slew | +2.30 % (6.21 ps) | 0.46 | yes |
| `etlow_mux2_1` | S | 2 | 9 x 7 | 0_fall_slew | -2.15 % (8.79 ps) | 0.43 | yes |

## etlow_ss_125C_1v08

| Cell | Input | States | Grid | Worst table | Error | Of its bound | Written |
|---|---|---|---|---|---|---|---|
| `etlow_inv_1` | A | 1 | 11 x 13 | 0_fall_slew | +1.83 % (0.739 ps) | 0.37 | yes |
| `etlow_inv_4` | A | 1 | 11 x 11 | 0_rise_delay | -1.96 % (3.27 ps) | 0.39 | yes |
| `etlow_buf_1` | A | 1 | 7 x 7 | 0_fall_delay | -1.62 % (5.46 ps) | 0.32 | yes |
| `etlow_nand2_1` | A | 1 | 12 x 10 | 0_fall_slew | +1.89 % (0.956 ps) | 0.38 | yes |
| `etlow_nand2_1` | B | 1 | 10 x 7 | 0_rise_slew | +1.71 % (0.751 ps) | 0.34 | yes |
| `etlow_nor3_1` | A | 1 | 14 x 10 | 0_rise_slew | -2.14 % (1.65 ps) | 0.43 | yes |
| `etlow_nor3_1` | B | 1 | 8 x 7 | 0_rise_delay | -2.27 % (5.76 ps) | 0.45 | yes |
| `etlow_nor3_1` | C | 1 | 8 x 7 | 0_rise_delay | -1.60 % (5.05 ps) | 0.32 | yes |
| `etlow_a21oi_1` | A1 | 1 | 9 x 7 | 0_rise_slew | +2.40 % (2.69 ps) | 0.48 | yes |
| `etlow_a21oi_1` | A2 | 1 | 8 x 7 | 0_rise_slew | +2.40 % (2.22 ps) | 0.48 | yes |
| `etlow_a21oi_1` | B1 | 3 | 12 x 9 | 2_rise_slew | -2.56 % (2.08 ps) | 0.51 | yes |
| `etlow_mux2_1` | A0 | 2 | 7 x 7 | 0_rise_slew | +1.53 % (0.718 ps) | 0.31 | yes |
| `etlow_mux2_1` | A1 | 2 | 7 x 7 | 1_rise_slew | +2.00 % (0.945 ps) | 0.40 | yes |
| `etlow_mux2_1` | S | 2 | 8 x 7 | 0_fall_slew | -2.58 % (2.82 ps) | 0.52 | yes |

## etlow_ss_125C_1v62

| Cell | Input | States | Grid | Worst table | Error | Of its bound | Written |
|---|---|---|---|---|---|---|---|
| `etlow_inv_1` | A | 1 | 10 x 12 | 0_fall_slew | +7.18 % (0.919 ps) | 0.46 | yes |
| `etlow_inv_4` | A | 1 | 10 x 11 | 0_rise_slew | -8.52 % (0.96 ps) | 0.48 | yes |
| `etlow_buf_1` | A | 1 | 7 x 7 | 0_fall_delay | -1.80 % (2.04 ps) | 0.36 | yes |
| `etlow_nand2_1` | A | 1 | 12 x 10 | 0_fall_slew | -2.15 % (1.07 ps) | 0.43 | yes |
| `etlow_nand2_1` | B | 1 | 9 x 8 | 0_rise_slew | +2.27 % (1.79 ps) | 0.45 | yes |
| `etlow_nor3_1` | A | 1 | 21 x 14 | 0_rise_slew | -2.80 % (1.1 ps) | 0.55 | yes |
| `etlow_nor3_1` | B | 1 | 8 x 7 | 0_rise_slew | -3.05 % (1.8 ps) | 0.61 | yes |
| `etlow_nor3_1` | C | 1 | 8 x 7 | 0_rise_slew | +1.94 % (0.757 ps) | 0.38 | yes |
| `etlow_a21oi_1` | A1 | 1 | 9 x 8 | 0_rise_slew | +2.42 % (0.943 ps) | 0.47 | yes |
| `etlow_a21oi_1` | A2 | 1 | 7 x 7 | 0_rise_delay | -2.41 % (2.08 ps) | 0.48 | yes |
| `etlow_a21oi_1` | B1 | 3 | 14 x 9 | 1_rise_slew | -2.81 % (1.13 ps) | 0.56 | yes |
| `etlow_mux2_1` | A0 | 2 | 7 x 7 | 0_fall_delay | -1.51 % (2.42 ps) | 0.30 | yes |
| `etlow_mux2_1` | A1 | 2 | 7 x 7 | 0_rise_delay | -1.43 % (3.37 ps) | 0.29 | yes |
| `etlow_mux2_1` | S | 2 | 8 x 7 | 1_rise_delay | -2.30 % (4.61 ps) | 0.46 | yes |

## etlow_ss_n40C_0v72

| Cell | Input | States | Grid | Worst table | Error | Of its bound | Written |
|---|---|---|---|---|---|---|---|
| `etlow_inv_1` | A | 1 | 15 x 7 | 0_fall_slew | +2.39 % (175 ps) | 0.48 | yes |
| `etlow_inv_4` | A | 1 | 17 x 10 | 0_fall_slew | +2.17 % (22.9 ps) | 0.43 | yes |
| `etlow_buf_1` | A | 1 | 7 x 7 | 0_rise_delay | -1.38 % (1.77e+03 ps) | 0.28 | yes |
| `etlow_nand2_1` | A | 1 | 14 x 7 | 0_fall_slew | +1.86 % (157 ps) | 0.37 | yes |
| `etlow_nand2_1` | B | 1 | 12 x 7 | 0_rise_slew | +1.61 % (578 ps) | 0.32 | yes |
| `etlow_nor3_1` | A | 1 | 13 x 8 | 0_fall_slew | +2.22 % (222 ps) | 0.44 | yes |
| `etlow_nor3_1` | B | 1 | 12 x 7 | 0_fall_slew | +2.10 % (320 ps) | 0.42 | yes |
| `etlow_nor3_1` | C | 1 | 12 x 7 | 0_fall_slew | +1.96 % (303 ps) | 0.39 | yes |
| `etlow_a21oi_1` | A1 | 1 | 11 x 7 | 0_fall_slew | +1.95 % (274 ps) | 0.39 | yes |
| `etlow_a21oi_1` | A2 | 1 | 12 x 7 | 0_fall_slew | +1.71 % (42.4 ps) | 0.34 | yes |
| `etlow_a21oi_1` | B1 | 3 | 14 x 8 | 0_fall_slew | +1.99 % (106 ps) | 0.40 | yes |
| `etlow_mux2_1` | A0 | 2 | 7 x 7 | 0_rise_delay | -0.42 % (603 ps) | 0.08 | yes |
| `etlow_mux2_1` | A1 | 2 | 7 x 7 | 0_rise_delay | -1.27 % (1.76e+03 ps) | 0.26 | yes |
| `etlow_mux2_1` | S | 2 | 7 x 7 | 0_rise_delay | -1.37 % (1.75e+03 ps) | 0.27 | yes |

## etlow_ss_n40C_1v08

| Cell | Input | States | Grid | Worst table | Error | Of its bound | Written |
|---|---|---|---|---|---|---|---|
| `etlow_inv_1` | A | 1 | 10 x 9 | 0_fall_slew | +3.35 % (0.789 ps) | 0.39 | yes |
| `etlow_inv_4` | A | 1 | 12 x 10 | 0_rise_slew | +1.77 % (0.984 ps) | 0.35 | yes |
| `etlow_buf_1` | A | 1 | 7 x 7 | 0_rise_delay | -0.95 % (6.42 ps) | 0.19 | yes |
| `etlow_nand2_1` | A | 1 | 10 x 7 | 0_rise_slew | +1.49 % (1.75 ps) | 0.30 | yes |
| `etlow_nand2_1` | B | 1 | 9 x 7 | 0_fall_slew | +1.83 % (1.6 ps) | 0.37 | yes |
| `etlow_nor3_1` | A | 1 | 9 x 7 | 0_fall_slew | +1.66 % (1.3 ps) | 0.33 | yes |
| `etlow_nor3_1` | B | 1 | 8 x 7 | 0_fall_slew | +1.80 % (1.91 ps) | 0.36 | yes |
| `etlow_nor3_1` | C | 1 | 8 x 7 | 0_fall_slew | +1.11 % (1.49 ps) | 0.22 | yes |
| `etlow_a21oi_1` | A1 | 1 | 9 x 7 | 0_fall_slew | +1.41 % (2.14 ps) | 0.28 | yes |
| `etlow_a21oi_1` | A2 | 1 | 8 x 7 | 0_fall_slew | +2.03 % (3.45 ps) | 0.41 | yes |
| `etlow_a21oi_1` | B1 | 3 | 10 x 7 | 1_fall_slew | +1.62 % (0.981 ps) | 0.32 | yes |
| `etlow_mux2_1` | A0 | 2 | 7 x 7 | 1_fall_slew | -0.34 % (0.386 ps) | 0.07 | yes |
| `etlow_mux2_1` | A1 | 2 | 7 x 7 | 0_rise_slew | +0.51 % (0.391 ps) | 0.10 | yes |
| `etlow_mux2_1` | S | 2 | 7 x 7 | 0_rise_slew | +1.98 % (1.58 ps) | 0.40 | yes |

## etlow_ss_n40C_1v62

| Cell | Input | States | Grid | Worst table | Error | Of its bound | Written |
|---|---|---|---|---|---|---|---|
| `etlow_inv_1` | A | 1 | 9 x 9 | 0_fall_slew | +2.44 % (0.667 ps) | 0.33 | yes |
| `etlow_inv_4` | A | 1 | 9 x 9 | 0_fall_slew | +2.24 % (0.646 ps) | 0.32 | yes |
| `etlow_buf_1` | A | 1 | 7 x 7 | 0_rise_delay | -1.15 % (1.57 ps) | 0.23 | yes |
| `etlow_nand2_1` | A | 1 | 9 x 8 | 0_rise_slew | +3.26 % (0.704 ps) | 0.35 | yes |
| `etlow_nand2_1` | B | 1 | 7 x 7 | 0_rise_slew | +2.25 % (1.52 ps) | 0.45 | yes |
| `etlow_nor3_1` | A | 1 | 11 x 8 | 0_rise_slew | -2.19 % (0.879 ps) | 0.44 | yes |
| `etlow_nor3_1` | B | 1 | 7 x 7 | 0_rise_slew | -2.04 % (0.751 ps) | 0.38 | yes |
| `etlow_nor3_1` | C | 1 | 7 x 7 | 0_rise_slew | +1.14 % (0.67 ps) | 0.23 | yes |
| `etlow_a21oi_1` | A1 | 1 | 7 x 7 | 0_fall_slew | +2.30 % (1.45 ps) | 0.46 | yes |
| `etlow_a21oi_1` | A2 | 1 | 7 x 7 | 0_rise_slew | +1.72 % (0.581 ps) | 0.29 | yes |
| `etlow_a21oi_1` | B1 | 3 | 9 x 9 | 1_rise_slew | -3.53 % (0.897 ps) | 0.45 | yes |
| `etlow_mux2_1` | A0 | 2 | 7 x 7 | 1_rise_slew | +1.37 % (0.268 ps) | 0.13 | yes |
| `etlow_mux2_1` | A1 | 2 | 7 x 7 | 1_rise_delay | -0.66 % (1.1 ps) | 0.13 | yes |
| `etlow_mux2_1` | S | 2 | 7 x 7 | 0_rise_slew | -1.88 % (0.59 ps) | 0.29 | yes |

## Distance from the twins at 1.8 V

Our cells use other devices and sizes than their sky130_fd_sc_hd twins, so this distance is reported and not gated. It is the median of |ours - twin| / twin over the delay and slew entries of the groups without `when`, at our grid points inside the twin's range, with the twin's table (`twins_tt_025C_1v80.lib`, characterised by our own decks) interpolated bilinearly.

| Cell | Twin | Median distance |
|---|---|---|
| `etlow_inv_1` | `sky130_fd_sc_hd__inv_1` | 35.0 % |
| `etlow_inv_4` | `sky130_fd_sc_hd__inv_4` | 36.2 % |
| `etlow_buf_1` | `sky130_fd_sc_hd__buf_1` | 23.6 % |
| `etlow_nand2_1` | `sky130_fd_sc_hd__nand2_1` | 30.6 % |
| `etlow_nor3_1` | `sky130_fd_sc_hd__nor3_1` | 79.7 % |
| `etlow_a21oi_1` | `sky130_fd_sc_hd__a21oi_1` | 65.7 % |
| `etlow_mux2_1` | `sky130_fd_sc_hd__mux2_1` | 45.1 % |

## Temperature of the slow and fast libraries

No single temperature is slowest for every arc, so each slow and fast library is written at both ends of the range. The table gives, per default delay table, the temperature at which the arc is slower (slow libraries) or faster (fast libraries), over the grid points of the -40 C library that lie inside the index of the 125 C one, with the 125 C table interpolated bilinearly. Arcs whose worst temperature differs from that of most arcs of the same library pair are named below it.

### `nom`, slow: etlow_ss_n40C_1v62 against etlow_ss_125C_1v62

| Cell | Input | Sense | Table | Slower at |
|---|---|---|---|---|
| `etlow_inv_1` | A | negative_unate | cell_rise | -40 C |
| `etlow_inv_1` | A | negative_unate | cell_fall | 125 C |
| `etlow_inv_4` | A | negative_unate | cell_rise | -40 C |
| `etlow_inv_4` | A | negative_unate | cell_fall | 125 C |
| `etlow_buf_1` | A | positive_unate | cell_rise | -40 C at 6 of 49 points, else 125 C |
| `etlow_buf_1` | A | positive_unate | cell_fall | -40 C at 25 of 49 points, else 125 C |
| `etlow_nand2_1` | A | negative_unate | cell_rise | -40 C |
| `etlow_nand2_1` | A | negative_unate | cell_fall | 125 C |
| `etlow_nand2_1` | B | negative_unate | cell_rise | -40 C |
| `etlow_nand2_1` | B | negative_unate | cell_fall | 125 C |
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
| `etlow_mux2_1` | A0 | positive_unate | cell_fall | -40 C at 35 of 49 points, else 125 C |
| `etlow_mux2_1` | A1 | positive_unate | cell_rise | 125 C |
| `etlow_mux2_1` | A1 | positive_unate | cell_fall | -40 C at 35 of 49 points, else 125 C |
| `etlow_mux2_1` | S | positive_unate | cell_rise | 125 C |
| `etlow_mux2_1` | S | positive_unate | cell_fall | -40 C at 34 of 49 points, else 125 C |
| `etlow_mux2_1` | S | negative_unate | cell_rise | -40 C |
| `etlow_mux2_1` | S | negative_unate | cell_fall | 125 C |

Most tables: 125 C. Others: `etlow_inv_1` A cell_rise (-40 C); `etlow_inv_4` A cell_rise (-40 C); `etlow_buf_1` A cell_rise (-40 C at 6 of 49 points, else 125 C); `etlow_buf_1` A cell_fall (-40 C at 25 of 49 points, else 125 C); `etlow_nand2_1` A cell_rise (-40 C); `etlow_nand2_1` B cell_rise (-40 C); `etlow_nor3_1` A cell_rise (-40 C); `etlow_nor3_1` B cell_rise (-40 C); `etlow_nor3_1` C cell_rise (-40 C); `etlow_a21oi_1` A1 cell_rise (-40 C); `etlow_a21oi_1` A2 cell_rise (-40 C); `etlow_a21oi_1` B1 cell_rise (-40 C); `etlow_mux2_1` A0 cell_fall (-40 C at 35 of 49 points, else 125 C); `etlow_mux2_1` A1 cell_fall (-40 C at 35 of 49 points, else 125 C); `etlow_mux2_1` S positive_unate cell_fall (-40 C at 34 of 49 points, else 125 C); `etlow_mux2_1` S negative_unate cell_rise (-40 C).

### `nom`, fast: etlow_ff_n40C_1v98 against etlow_ff_125C_1v98

| Cell | Input | Sense | Table | Faster at |
|---|---|---|---|---|
| `etlow_inv_1` | A | negative_unate | cell_rise | 125 C |
| `etlow_inv_1` | A | negative_unate | cell_fall | -40 C |
| `etlow_inv_4` | A | negative_unate | cell_rise | 125 C |
| `etlow_inv_4` | A | negative_unate | cell_fall | -40 C |
| `etlow_buf_1` | A | positive_unate | cell_rise | -40 C |
| `etlow_buf_1` | A | positive_unate | cell_fall | -40 C at 25 of 42 points, else 125 C |
| `etlow_nand2_1` | A | negative_unate | cell_rise | -40 C at 1 of 80 points, else 125 C |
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

Most tables: -40 C. Others: `etlow_inv_1` A cell_rise (125 C); `etlow_inv_4` A cell_rise (125 C); `etlow_buf_1` A cell_fall (-40 C at 25 of 42 points, else 125 C); `etlow_nand2_1` A cell_rise (-40 C at 1 of 80 points, else 125 C); `etlow_nand2_1` B cell_rise (125 C); `etlow_nor3_1` A cell_rise (125 C); `etlow_nor3_1` B cell_rise (125 C); `etlow_nor3_1` C cell_rise (125 C); `etlow_a21oi_1` A1 cell_rise (125 C); `etlow_a21oi_1` A2 cell_rise (125 C); `etlow_a21oi_1` B1 cell_rise (125 C); `etlow_mux2_1` A0 cell_fall (-40 C at 30 of 42 points, else 125 C); `etlow_mux2_1` A1 cell_fall (-40 C at 28 of 42 points, else 125 C); `etlow_mux2_1` S positive_unate cell_fall (-40 C at 27 of 42 points, else 125 C); `etlow_mux2_1` S negative_unate cell_rise (-40 C at 3 of 42 points, else 125 C).

### `mid`, slow: etlow_ss_n40C_1v08 against etlow_ss_125C_1v08

| Cell | Input | Sense | Table | Slower at |
|---|---|---|---|---|
| `etlow_inv_1` | A | negative_unate | cell_rise | -40 C |
| `etlow_inv_1` | A | negative_unate | cell_fall | -40 C at 41 of 72 points, else 125 C |
| `etlow_inv_4` | A | negative_unate | cell_rise | -40 C |
| `etlow_inv_4` | A | negative_unate | cell_fall | -40 C at 63 of 100 points, else 125 C |
| `etlow_buf_1` | A | positive_unate | cell_rise | -40 C |
| `etlow_buf_1` | A | positive_unate | cell_fall | -40 C |
| `etlow_nand2_1` | A | negative_unate | cell_rise | -40 C |
| `etlow_nand2_1` | A | negative_unate | cell_fall | -40 C at 30 of 56 points, else 125 C |
| `etlow_nand2_1` | B | negative_unate | cell_rise | -40 C |
| `etlow_nand2_1` | B | negative_unate | cell_fall | -40 C at 15 of 49 points, else 125 C |
| `etlow_nor3_1` | A | negative_unate | cell_rise | -40 C |
| `etlow_nor3_1` | A | negative_unate | cell_fall | -40 C at 19 of 49 points, else 125 C |
| `etlow_nor3_1` | B | negative_unate | cell_rise | -40 C |
| `etlow_nor3_1` | B | negative_unate | cell_fall | 125 C |
| `etlow_nor3_1` | C | negative_unate | cell_rise | -40 C |
| `etlow_nor3_1` | C | negative_unate | cell_fall | 125 C |
| `etlow_a21oi_1` | A1 | negative_unate | cell_rise | -40 C |
| `etlow_a21oi_1` | A1 | negative_unate | cell_fall | 125 C |
| `etlow_a21oi_1` | A2 | negative_unate | cell_rise | -40 C |
| `etlow_a21oi_1` | A2 | negative_unate | cell_fall | 125 C |
| `etlow_a21oi_1` | B1 | negative_unate | cell_rise | -40 C |
| `etlow_a21oi_1` | B1 | negative_unate | cell_fall | -40 C at 24 of 56 points, else 125 C |
| `etlow_mux2_1` | A0 | positive_unate | cell_rise | -40 C |
| `etlow_mux2_1` | A0 | positive_unate | cell_fall | -40 C |
| `etlow_mux2_1` | A1 | positive_unate | cell_rise | -40 C |
| `etlow_mux2_1` | A1 | positive_unate | cell_fall | -40 C |
| `etlow_mux2_1` | S | positive_unate | cell_rise | -40 C |
| `etlow_mux2_1` | S | positive_unate | cell_fall | -40 C |
| `etlow_mux2_1` | S | negative_unate | cell_rise | -40 C |
| `etlow_mux2_1` | S | negative_unate | cell_fall | -40 C |

Most tables: -40 C. Others: `etlow_inv_1` A cell_fall (-40 C at 41 of 72 points, else 125 C); `etlow_inv_4` A cell_fall (-40 C at 63 of 100 points, else 125 C); `etlow_nand2_1` A cell_fall (-40 C at 30 of 56 points, else 125 C); `etlow_nand2_1` B cell_fall (-40 C at 15 of 49 points, else 125 C); `etlow_nor3_1` A cell_fall (-40 C at 19 of 49 points, else 125 C); `etlow_nor3_1` B cell_fall (125 C); `etlow_nor3_1` C cell_fall (125 C); `etlow_a21oi_1` A1 cell_fall (125 C); `etlow_a21oi_1` A2 cell_fall (125 C); `etlow_a21oi_1` B1 cell_fall (-40 C at 24 of 56 points, else 125 C).

### `mid`, fast: etlow_ff_n40C_1v32 against etlow_ff_125C_1v32

| Cell | Input | Sense | Table | Faster at |
|---|---|---|---|---|
| `etlow_inv_1` | A | negative_unate | cell_rise | 125 C |
| `etlow_inv_1` | A | negative_unate | cell_fall | -40 C at 68 of 81 points, else 125 C |
| `etlow_inv_4` | A | negative_unate | cell_rise | 125 C |
| `etlow_inv_4` | A | negative_unate | cell_fall | -40 C at 63 of 81 points, else 125 C |
| `etlow_buf_1` | A | positive_unate | cell_rise | -40 C at 19 of 49 points, else 125 C |
| `etlow_buf_1` | A | positive_unate | cell_fall | -40 C at 8 of 49 points, else 125 C |
| `etlow_nand2_1` | A | negative_unate | cell_rise | 125 C |
| `etlow_nand2_1` | A | negative_unate | cell_fall | -40 C at 70 of 81 points, else 125 C |
| `etlow_nand2_1` | B | negative_unate | cell_rise | 125 C |
| `etlow_nand2_1` | B | negative_unate | cell_fall | -40 C at 64 of 72 points, else 125 C |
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
| `etlow_mux2_1` | A0 | positive_unate | cell_rise | -40 C at 18 of 49 points, else 125 C |
| `etlow_mux2_1` | A0 | positive_unate | cell_fall | 125 C |
| `etlow_mux2_1` | A1 | positive_unate | cell_rise | -40 C at 14 of 49 points, else 125 C |
| `etlow_mux2_1` | A1 | positive_unate | cell_fall | 125 C |
| `etlow_mux2_1` | S | positive_unate | cell_rise | -40 C at 27 of 49 points, else 125 C |
| `etlow_mux2_1` | S | positive_unate | cell_fall | -40 C at 3 of 49 points, else 125 C |
| `etlow_mux2_1` | S | negative_unate | cell_rise | 125 C |
| `etlow_mux2_1` | S | negative_unate | cell_fall | -40 C at 36 of 49 points, else 125 C |

Most tables: 125 C. Others: `etlow_inv_1` A cell_fall (-40 C at 68 of 81 points, else 125 C); `etlow_inv_4` A cell_fall (-40 C at 63 of 81 points, else 125 C); `etlow_buf_1` A cell_rise (-40 C at 19 of 49 points, else 125 C); `etlow_buf_1` A cell_fall (-40 C at 8 of 49 points, else 125 C); `etlow_nand2_1` A cell_fall (-40 C at 70 of 81 points, else 125 C); `etlow_nand2_1` B cell_fall (-40 C at 64 of 72 points, else 125 C); `etlow_nor3_1` A cell_fall (-40 C); `etlow_nor3_1` B cell_fall (-40 C); `etlow_nor3_1` C cell_fall (-40 C); `etlow_a21oi_1` A1 cell_fall (-40 C); `etlow_a21oi_1` A2 cell_fall (-40 C); `etlow_a21oi_1` B1 cell_fall (-40 C); `etlow_mux2_1` A0 cell_rise (-40 C at 18 of 49 points, else 125 C); `etlow_mux2_1` A1 cell_rise (-40 C at 14 of 49 points, else 125 C); `etlow_mux2_1` S positive_unate cell_rise (-40 C at 27 of 49 points, else 125 C); `etlow_mux2_1` S positive_unate cell_fall (-40 C at 3 of 49 points, else 125 C); `etlow_mux2_1` S negative_unate cell_fall (-40 C at 36 of 49 points, else 125 C).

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
| `etlow_nand2_1` | B | negative_unate | cell_fall | -40 C at 3 of 49 points, else 125 C |
| `etlow_nor3_1` | A | negative_unate | cell_rise | 125 C |
| `etlow_nor3_1` | A | negative_unate | cell_fall | 125 C |
| `etlow_nor3_1` | B | negative_unate | cell_rise | 125 C |
| `etlow_nor3_1` | B | negative_unate | cell_fall | -40 C |
| `etlow_nor3_1` | C | negative_unate | cell_rise | 125 C |
| `etlow_nor3_1` | C | negative_unate | cell_fall | -40 C |
| `etlow_a21oi_1` | A1 | negative_unate | cell_rise | 125 C |
| `etlow_a21oi_1` | A1 | negative_unate | cell_fall | -40 C at 37 of 42 points, else 125 C |
| `etlow_a21oi_1` | A2 | negative_unate | cell_rise | 125 C |
| `etlow_a21oi_1` | A2 | negative_unate | cell_fall | -40 C at 37 of 42 points, else 125 C |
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

Most tables: 125 C. Others: `etlow_nand2_1` B cell_fall (-40 C at 3 of 49 points, else 125 C); `etlow_nor3_1` B cell_fall (-40 C); `etlow_nor3_1` C cell_fall (-40 C); `etlow_a21oi_1` A1 cell_fall (-40 C at 37 of 42 points, else 125 C); `etlow_a21oi_1` A2 cell_fall (-40 C at 37 of 42 points, else 125 C).

