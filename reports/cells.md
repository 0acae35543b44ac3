<!-- etlow report wrote this report from lib/ (commit 10ab2ef) -->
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
| `etlow_nor3_1` | A | 1 | 17 x 12 | 0_rise_slew | -2.52 % (2.13 ps) | 0.50 | yes |
| `etlow_nor3_1` | B | 1 | 10 x 7 | 0_rise_slew | +1.62 % (1.22 ps) | 0.32 | yes |
| `etlow_nor3_1` | C | 1 | 9 x 8 | 0_rise_slew | +2.43 % (3.36 ps) | 0.49 | yes |
| `etlow_a21oi_1` | A1 | 1 | 10 x 8 | 0_rise_slew | +2.40 % (1.09 ps) | 0.48 | yes |
| `etlow_a21oi_1` | A2 | 1 | 9 x 8 | 0_rise_slew | +2.51 % (3.92 ps) | 0.50 | yes |
| `etlow_a21oi_1` | B1 | 3 | 17 x 11 | 1_rise_slew | -2.93 % (1.86 ps) | 0.59 | yes |
| `etlow_mux2_1` | A0 | 2 | 9 x 7 | 1_fall_slew | -0.82 % (0.666 ps) | 0.16 | yes |
| `etlow_mux2_1` | A1 | 2 | 9 x 7 | 0_rise_slew | +1.16 % (0.766 ps) | 0.23 | yes |
| `etlow_mux2_1` | S | 2 | 8 x 7 | 1_rise_slew | +2.82 % (1.79 ps) | 0.56 | yes |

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
| `etlow_nor3_1` | A | 1 | 17 x 12 | 0_rise_slew | -4.24 % (1.05 ps) | 0.53 | yes |
| `etlow_nor3_1` | B | 1 | 9 x 7 | 0_rise_delay | -1.51 % (0.521 ps) | 0.26 | yes |
| `etlow_nor3_1` | C | 1 | 7 x 7 | 0_rise_delay | -1.49 % (0.787 ps) | 0.30 | yes |
| `etlow_a21oi_1` | A1 | 1 | 7 x 7 | 0_fall_slew | -2.23 % (0.962 ps) | 0.45 | yes |
| `etlow_a21oi_1` | A2 | 1 | 7 x 7 | 0_rise_delay | -1.23 % (0.645 ps) | 0.25 | yes |
| `etlow_a21oi_1` | B1 | 3 | 11 x 9 | 1_rise_slew | -2.53 % (0.846 ps) | 0.42 | yes |
| `etlow_mux2_1` | A0 | 2 | 7 x 7 | 1_rise_delay | -1.11 % (1.03 ps) | 0.22 | yes |
| `etlow_mux2_1` | A1 | 2 | 7 x 7 | 1_rise_delay | -1.22 % (1.12 ps) | 0.24 | yes |
| `etlow_mux2_1` | S | 2 | 7 x 7 | 0_rise_delay | -1.43 % (0.767 ps) | 0.29 | yes |

## etlow_ss_125C_1v62

| Cell | Input | States | Grid | Worst table | Error | Of its bound | Written |
|---|---|---|---|---|---|---|---|
| `etlow_inv_1` | A | 1 | 10 x 12 | 0_fall_slew | +7.18 % (0.919 ps) | 0.46 | yes |
| `etlow_inv_4` | A | 1 | 10 x 11 | 0_rise_slew | -8.52 % (0.96 ps) | 0.48 | yes |
| `etlow_buf_1` | A | 1 | 7 x 7 | 0_fall_delay | -1.80 % (2.04 ps) | 0.36 | yes |
| `etlow_nand2_1` | A | 1 | 12 x 10 | 0_fall_slew | -2.15 % (1.07 ps) | 0.43 | yes |
| `etlow_nand2_1` | B | 1 | 9 x 8 | 0_rise_slew | +2.27 % (1.79 ps) | 0.45 | yes |
| `etlow_nor3_1` | A | 1 | 17 x 14 | 0_rise_slew | -3.48 % (1.43 ps) | 0.70 | yes |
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
