<!-- etlow report wrote this report from lib/ (commit 74e520e, with uncommitted changes) -->
# Cell accuracy

Every table of every arc is compared with fresh ngspice runs at one and two thirds of every interval of its index in both axes, after refinement. The bound is 5 % or 2 ps, whichever is larger. The figure below is the worst of the four tables (delay and slew, rise and fall) of each input, over all its side states.

## nom, etlow_tt_025C_1v80

| Cell | Input | States | Grid | Worst table | Error | Of its bound | Written |
|---|---|---|---|---|---|---|---|
| `etlow_inv_1` | A | 1 | 9 x 9 | 0_fall_slew | +3.08 % (0.76 ps) | 0.38 | yes |
| `etlow_inv_4` | A | 1 | 10 x 10 | 0_rise_slew | -10.43 % (0.742 ps) | 0.37 | yes |
| `etlow_buf_1` | A | 1 | 7 x 7 | 0_rise_delay | -1.53 % (1.4 ps) | 0.31 | yes |
| `etlow_nand2_1` | A | 1 | 10 x 9 | 0_fall_slew | -2.42 % (0.883 ps) | 0.44 | yes |
| `etlow_nand2_1` | B | 1 | 7 x 7 | 0_rise_slew | +2.22 % (1.02 ps) | 0.44 | yes |
| `etlow_nor3_1` | A | 1 | 13 x 13 | 0_rise_slew | -5.77 % (1.62 ps) | 0.81 | yes |
| `etlow_nor3_1` | B | 1 | 9 x 7 | 0_rise_delay | -1.63 % (0.679 ps) | 0.33 | yes |
| `etlow_nor3_1` | C | 1 | 7 x 7 | 0_rise_delay | -1.72 % (1.27 ps) | 0.34 | yes |
| `etlow_a21oi_1` | A1 | 1 | 8 x 7 | 0_fall_slew | -2.51 % (1.46 ps) | 0.50 | yes |
| `etlow_a21oi_1` | A2 | 1 | 7 x 7 | 0_fall_slew | +1.80 % (0.825 ps) | 0.36 | yes |
| `etlow_a21oi_1` | B1 | 3 | 12 x 10 | 1_rise_slew | -3.96 % (1.11 ps) | 0.56 | yes |
| `etlow_mux2_1` | A0 | 2 | 7 x 7 | 0_rise_delay | -1.25 % (1.8 ps) | 0.25 | yes |
| `etlow_mux2_1` | A1 | 2 | 7 x 7 | 1_rise_delay | -1.36 % (1.93 ps) | 0.27 | yes |
| `etlow_mux2_1` | S | 2 | 7 x 7 | 1_rise_delay | -1.55 % (2.15 ps) | 0.31 | yes |

## mid, etlow_tt_025C_1v20

| Cell | Input | States | Grid | Worst table | Error | Of its bound | Written |
|---|---|---|---|---|---|---|---|
| `etlow_inv_1` | A | 1 | 10 x 11 | 0_rise_slew | +4.85 % (0.763 ps) | 0.38 | yes |
| `etlow_inv_4` | A | 1 | 10 x 10 | 0_rise_slew | +4.77 % (0.777 ps) | 0.39 | yes |
| `etlow_buf_1` | A | 1 | 7 x 7 | 0_rise_slew | +1.09 % (0.516 ps) | 0.22 | yes |
| `etlow_nand2_1` | A | 1 | 11 x 9 | 0_fall_slew | -1.54 % (0.549 ps) | 0.27 | yes |
| `etlow_nand2_1` | B | 1 | 9 x 7 | 0_fall_slew | +2.09 % (0.555 ps) | 0.28 | yes |
| `etlow_nor3_1` | A | 1 | 11 x 7 | 0_rise_slew | +2.48 % (0.838 ps) | 0.42 | yes |
| `etlow_nor3_1` | B | 1 | 8 x 7 | 0_rise_slew | -1.40 % (0.812 ps) | 0.28 | yes |
| `etlow_nor3_1` | C | 1 | 7 x 7 | 0_rise_slew | +2.04 % (1.22 ps) | 0.41 | yes |
| `etlow_a21oi_1` | A1 | 1 | 9 x 7 | 0_fall_slew | +1.13 % (0.804 ps) | 0.23 | yes |
| `etlow_a21oi_1` | A2 | 1 | 8 x 7 | 0_rise_slew | +2.29 % (0.994 ps) | 0.46 | yes |
| `etlow_a21oi_1` | B1 | 3 | 11 x 10 | 0_rise_slew | +4.13 % (0.797 ps) | 0.40 | yes |
| `etlow_mux2_1` | A0 | 2 | 7 x 7 | 1_fall_slew | +1.14 % (0.303 ps) | 0.15 | yes |
| `etlow_mux2_1` | A1 | 2 | 7 x 7 | 0_fall_slew | +0.75 % (0.199 ps) | 0.10 | yes |
| `etlow_mux2_1` | S | 2 | 7 x 7 | 0_rise_slew | +1.46 % (0.597 ps) | 0.29 | yes |

## near, etlow_tt_025C_0v80

| Cell | Input | States | Grid | Worst table | Error | Of its bound | Written |
|---|---|---|---|---|---|---|---|
| `etlow_inv_1` | A | 1 | 10 x 7 | 0_fall_slew | +1.91 % (4.73 ps) | 0.38 | yes |
| `etlow_inv_4` | A | 1 | 12 x 8 | 0_fall_slew | +2.15 % (12.3 ps) | 0.43 | yes |
| `etlow_buf_1` | A | 1 | 7 x 7 | 0_rise_slew | +0.18 % (0.263 ps) | 0.04 | yes |
| `etlow_nand2_1` | A | 1 | 9 x 8 | 0_rise_slew | +1.42 % (4.08 ps) | 0.28 | yes |
| `etlow_nand2_1` | B | 1 | 8 x 7 | 0_fall_slew | +2.03 % (2.75 ps) | 0.41 | yes |
| `etlow_nor3_1` | A | 1 | 9 x 7 | 0_rise_slew | +1.66 % (6.28 ps) | 0.33 | yes |
| `etlow_nor3_1` | B | 1 | 7 x 7 | 0_rise_slew | +0.23 % (0.889 ps) | 0.05 | yes |
| `etlow_nor3_1` | C | 1 | 7 x 7 | 0_fall_delay | -0.13 % (2.57 ps) | 0.03 | yes |
| `etlow_a21oi_1` | A1 | 1 | 7 x 7 | 0_fall_slew | +1.15 % (3.7 ps) | 0.23 | yes |
| `etlow_a21oi_1` | A2 | 1 | 7 x 7 | 0_fall_slew | -0.36 % (1.16 ps) | 0.07 | yes |
| `etlow_a21oi_1` | B1 | 3 | 10 x 8 | 0_rise_slew | +1.54 % (5.61 ps) | 0.31 | yes |
| `etlow_mux2_1` | A0 | 2 | 7 x 7 | 1_fall_slew | -0.28 % (0.926 ps) | 0.06 | yes |
| `etlow_mux2_1` | A1 | 2 | 7 x 7 | 0_fall_slew | -0.29 % (0.972 ps) | 0.06 | yes |
| `etlow_mux2_1` | S | 2 | 7 x 7 | 0_fall_slew | -0.33 % (1.04 ps) | 0.06 | yes |

## Distance from the twins at 1.8 V

Our cells use other devices and sizes than their sky130_fd_sc_hd twins, so this distance is reported and not gated. It is the median of |ours - twin| / twin over the delay and slew entries of the groups without `when`, at our grid points inside the twin's range, with the twin's table (`twins_tt_025C_1v80.lib`, characterised by our own decks) interpolated bilinearly.

| Cell | Twin | Median distance |
|---|---|---|
| `etlow_inv_1` | `sky130_fd_sc_hd__inv_1` | 35.0 % |
| `etlow_inv_4` | `sky130_fd_sc_hd__inv_4` | 36.2 % |
| `etlow_buf_1` | `sky130_fd_sc_hd__buf_1` | 23.6 % |
| `etlow_nand2_1` | `sky130_fd_sc_hd__nand2_1` | 30.6 % |
| `etlow_nor3_1` | `sky130_fd_sc_hd__nor3_1` | 80.9 % |
| `etlow_a21oi_1` | `sky130_fd_sc_hd__a21oi_1` | 65.7 % |
| `etlow_mux2_1` | `sky130_fd_sc_hd__mux2_1` | 45.1 % |
