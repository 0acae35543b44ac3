<!-- etlow cells build wrote this report (commit 356ed05, ngspice-45) -->
# On-current balance of the etlow cells

Each node held at the opposite rail by a voltage source, inputs at one single conducting path, `.op` at 0.80 V, tt, 25 C (deck `etlow/decks/onstate.sp`). Ratio is the worst pull-up over the worst pull-down current; the bound is 1/1.2 to 1.2.

| Cell | Node | Worst pull-up (uA) | at | Worst pull-down (uA) | at | Ratio |
|---|---|---|---|---|---|---|
| etlow_inv_1 | Y | 14.008 | A=0 | 13.804 | A=1 | 1.015 |
| etlow_inv_4 | Y | 56.030 | A=0 | 55.217 | A=1 | 1.015 |
| etlow_buf_1 | X | 14.007 | A=1 | 13.804 | A=0 | 1.015 |
| etlow_buf_1 | ab | 14.008 | A=0 | 13.804 | A=1 | 1.015 |
| etlow_nand2_1 | Y | 12.137 | A=0 B=1 | 11.639 | A=1 B=1 | 1.043 |
| etlow_nor3_1 | Y | 7.398 | A=0 B=0 C=0 | 7.553 | A=0 B=0 C=1 | 0.979 |
| etlow_a21oi_1 | Y | 6.637 | A1=0 A2=1 B1=0 | 6.481 | A1=1 A2=1 B1=0 | 1.024 |
| etlow_mux2_1 | X | 14.007 | A0=0 A1=1 S=1 | 13.804 | A0=0 A1=0 S=0 | 1.015 |
| etlow_mux2_1 | m | 21.757 | A0=0 A1=0 S=0 | 21.924 | A0=0 A1=1 S=1 | 0.992 |
| etlow_mux2_1 | sb | 14.008 | A0=0 A1=0 S=0 | 13.804 | A0=0 A1=0 S=1 | 1.015 |

Every measured state:

| Cell | Node | Network | Inputs | Current (uA) |
|---|---|---|---|---|
| etlow_inv_1 | Y | up | A=0 | 14.008 |
| etlow_inv_1 | Y | down | A=1 | 13.804 |
| etlow_inv_4 | Y | up | A=0 | 56.030 |
| etlow_inv_4 | Y | down | A=1 | 55.217 |
| etlow_buf_1 | X | up | A=1 | 14.007 |
| etlow_buf_1 | X | down | A=0 | 13.804 |
| etlow_buf_1 | ab | up | A=0 | 14.008 |
| etlow_buf_1 | ab | down | A=1 | 13.804 |
| etlow_nand2_1 | Y | up | A=0 B=1 | 12.137 |
| etlow_nand2_1 | Y | up | A=1 B=0 | 12.137 |
| etlow_nand2_1 | Y | down | A=1 B=1 | 11.639 |
| etlow_nor3_1 | Y | up | A=0 B=0 C=0 | 7.398 |
| etlow_nor3_1 | Y | down | A=0 B=0 C=1 | 7.553 |
| etlow_nor3_1 | Y | down | A=0 B=1 C=0 | 7.553 |
| etlow_nor3_1 | Y | down | A=1 B=0 C=0 | 7.553 |
| etlow_a21oi_1 | Y | up | A1=0 A2=1 B1=0 | 6.637 |
| etlow_a21oi_1 | Y | up | A1=1 A2=0 B1=0 | 6.637 |
| etlow_a21oi_1 | Y | down | A1=0 A2=0 B1=1 | 7.553 |
| etlow_a21oi_1 | Y | down | A1=1 A2=1 B1=0 | 6.481 |
| etlow_mux2_1 | X | up | A0=0 A1=1 S=1 | 14.007 |
| etlow_mux2_1 | X | down | A0=0 A1=0 S=0 | 13.804 |
| etlow_mux2_1 | m | up | A0=0 A1=0 S=0 | 21.757 |
| etlow_mux2_1 | m | up | A0=0 A1=0 S=1 | 21.757 |
| etlow_mux2_1 | m | down | A0=0 A1=1 S=1 | 21.924 |
| etlow_mux2_1 | m | down | A0=1 A1=0 S=0 | 21.924 |
| etlow_mux2_1 | sb | up | A0=0 A1=0 S=0 | 14.008 |
| etlow_mux2_1 | sb | down | A0=0 A1=0 S=1 | 13.804 |

Outside the bound: none.
