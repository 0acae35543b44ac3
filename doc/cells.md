# etlow cells

Seven cells built from `sky130_fd_pr__nfet_01v8` (L = 0.30 um) and `sky130_fd_pr__pfet_01v8` (L = 0.15 um) only. Pin names and subcircuit pin order are those of the sky130_fd_sc_hd twin: inputs, VGND, VNB, VPB, VPWR, output. NMOS bodies go to VNB, PMOS bodies to VPB. The sizing table is `CELLS` in `etlow/cells.py`. `etlow cells build` writes `netlists/CELL.spice`, `verilog/CELL.v` and `reports/sizing.md` from it.

| Cell | Function | Twin | Fingers | Area (um²) | max_capacitance |
|---|---|---|---|---|---|
| `etlow_inv_1` | `(!A)` | `sky130_fd_sc_hd__inv_1` | 5 | 5.00 | 20 fF |
| `etlow_inv_4` | `(!A)` | `sky130_fd_sc_hd__inv_4` | 20 | 16.27 | 80 fF |
| `etlow_buf_1` | `(A)` | `sky130_fd_sc_hd__buf_1` | 10 | 8.76 | 20 fF |
| `etlow_nand2_1` | `(!(A&B))` | `sky130_fd_sc_hd__nand2_1` | 14 | 11.26 | 20 fF |
| `etlow_nor3_1` | `(!((A\|B)\|C))` | `sky130_fd_sc_hd__nor3_1` | 33 | 38.79 | 20 fF |
| `etlow_a21oi_1` | `(!((A1&A2)\|B1))` | `sky130_fd_sc_hd__a21oi_1` | 20 | 20.02 | 20 fF |
| `etlow_mux2_1` | `((A0&!S)\|(A1&S))` | `sky130_fd_sc_hd__mux2_1` | 50 | 38.79 | 20 fF |

## Devices

Each transistor is made of parallel fingers, none wider than 0.65 um (NMOS) or 1.00 um (PMOS). These are the widest fingers in the kit's sky130_fd_sc_hd netlists, so a finger fits the 2.72 um row. The model's current per um depends strongly on the finger width, so one wide device is not the same as its fingers. In single-device runs at |VGS| = |VDS| = 0.80 V, tt, 25 C, a 3.00/0.15 PMOS carried 10.1 uA against 14.0 uA for three 1.00/0.15 fingers (the `etlow_inv_1` pull-up), and a 1.00/0.30 NMOS carried 8.9 uA against 13.8 uA for two 0.50/0.30 fingers. The mismatch figures in the architecture were measured on single wide devices (1.0/0.30 and 3.0/0.15), so they do not carry over to these cells unchanged.

A transistor is one instance with `m` and `mult` both set to its finger count. `m` multiplies the current, and `mult` scales the kit's mismatch term by 1/sqrt(mult), as for independent fingers in parallel. This simulates several times faster than one instance a finger and gives the same on-currents (`reports/sizing.md` was unchanged by the move).

| Cell | Instance | Type | Drain | Gate | Source | Fingers × W/L (um) |
|---|---|---|---|---|---|---|
| inv_1 | X0 | nfet | Y | A | VGND | 2 × 0.50/0.30 |
|  | X1 | pfet | Y | A | VPWR | 3 × 1.00/0.15 |
| inv_4 | X0 | nfet | Y | A | VGND | 8 × 0.50/0.30 |
|  | X1 | pfet | Y | A | VPWR | 12 × 1.00/0.15 |
| buf_1 | X0 | nfet | ab | A | VGND | 2 × 0.50/0.30 |
|  | X1 | pfet | ab | A | VPWR | 3 × 1.00/0.15 |
|  | X2 | nfet | X | ab | VGND | 2 × 0.50/0.30 |
|  | X3 | pfet | X | ab | VPWR | 3 × 1.00/0.15 |
| nand2_1 | X0 | nfet | Y | A | n0 | 4 × 0.50/0.30 |
|  | X1 | nfet | n0 | B | VGND | 4 × 0.50/0.30 |
|  | X2 | pfet | Y | A | VPWR | 3 × 0.85/0.15 |
|  | X3 | pfet | Y | B | VPWR | 3 × 0.85/0.15 |
| nor3_1 | X0 | nfet | Y | A | VGND | 1 × 0.65/0.30 |
|  | X1 | nfet | Y | B | VGND | 1 × 0.65/0.30 |
|  | X2 | nfet | Y | C | VGND | 1 × 0.65/0.30 |
|  | X3 | pfet | Y | A | p0 | 10 × 1.00/0.15 |
|  | X4 | pfet | p0 | B | p1 | 10 × 1.00/0.15 |
|  | X5 | pfet | p1 | C | VPWR | 10 × 1.00/0.15 |
| a21oi_1 | X0 | nfet | Y | A1 | n0 | 2 × 0.65/0.30 |
|  | X1 | nfet | n0 | A2 | VGND | 2 × 0.65/0.30 |
|  | X2 | nfet | Y | B1 | VGND | 1 × 0.65/0.30 |
|  | X3 | pfet | Y | B1 | p0 | 5 × 1.00/0.15 |
|  | X4 | pfet | p0 | A1 | VPWR | 5 × 1.00/0.15 |
|  | X5 | pfet | p0 | A2 | VPWR | 5 × 1.00/0.15 |
| mux2_1 | X0 | nfet | sb | S | VGND | 2 × 0.50/0.30 |
|  | X1 | pfet | sb | S | VPWR | 3 × 1.00/0.15 |
|  | X2 | nfet | a0b | A0 | VGND | 4 × 0.50/0.30 |
|  | X3 | pfet | a0b | A0 | VPWR | 6 × 1.00/0.15 |
|  | X4 | nfet | a1b | A1 | VGND | 4 × 0.50/0.30 |
|  | X5 | pfet | a1b | A1 | VPWR | 6 × 1.00/0.15 |
|  | X6 | nfet | m | sb | a0b | 4 × 0.50/0.30 |
|  | X7 | pfet | m | S | a0b | 6 × 1.00/0.15 |
|  | X8 | nfet | m | S | a1b | 4 × 0.50/0.30 |
|  | X9 | pfet | m | sb | a1b | 6 × 1.00/0.15 |
|  | X10 | nfet | X | m | VGND | 2 × 0.50/0.30 |
|  | X11 | pfet | X | m | VPWR | 3 × 1.00/0.15 |

`etlow_buf_1` is not one of the six cells of the study. It is two `etlow_inv_1` stages, and it is in the libraries because Yosys's ABC refuses a Liberty file with fewer than three cell functions ("Library with only 2 cell classes cannot be used") and stops on a library without a buffer. With it, every library written maps a design except `etlow_fs_125C_0v72`, which holds only `etlow_buf_1` and `etlow_mux2_1` while its other five cells are left out, and which ABC refuses (`test:mapping:fs_125C_0v72` on `signoff/pending`).

The MUX2 inverts A0 and A1 (a0b, a1b), passes one of them through a transmission gate onto m (the A0 side for S = 0, the A1 side for S = 1, with sb the internal complement of S), and the output inverter gives X. No cell input reaches a channel terminal; `Cell` refuses one.

## Sizing rule

At 0.80 V, tt and 25 C the worst pull-up and the worst pull-down network of every stage carry about the same on-current (Liu, Pineda de Gyvez and Ashouei, 2013). The bound is a ratio between 1/1.2 and 1.2.

The unit is the `etlow_inv_1` stage: two 0.50/0.30 NMOS fingers against three 1.00/0.15 PMOS fingers. A transistor in a series chain of n transistors of its type gets n times the fingers. In the MUX2 the data inverter and its transmission gate form such a chain of two. Depth alone does not balance the PMOS stacks near threshold. Runs of the on-state deck with trial sizes gave, relative to the single transistor of the unit:

| Chain | Fingers per transistor | Current |
|---|---|---|
| 2 NMOS in series (nand2) | 4 × 0.50 | 0.84 |
| 2 PMOS in series (a21oi) | 6 × 1.00 | 0.57 |
| 3 PMOS in series (nor3) | 9 × 1.00 | 0.48 |

A 3-deep PMOS stack would need about 19 fingers a transistor to match two 0.50 NMOS fingers. So `etlow_nor3_1` and `etlow_a21oi_1` take 0.65 um NMOS fingers, one for a single transistor and two in the A1-A2 stack, and the PMOS finger count that balances them. Their worst currents are about half those of `etlow_inv_1`. Their single NMOS (0.65/0.30) has less gate area than the 1.0/0.30 device of the mismatch study, so their falling edges are the first to check against the 10 % σ/μ aim at `near`. `etlow_nand2_1` keeps the depth rule in the NMOS and narrows its PMOS fingers to 0.85 um.

## On-currents

`etlow/decks/onstate.sp` loads the cell netlist itself. One voltage source holds the balanced node at the opposite rail, and the inputs select one single conducting path of the pull-up or the pull-down network at a time. An `.op` gives the current through that source, printed as `mN_up` or `mN_down`. The single-path states come from a switch-level analysis of the device list. Fingers with one gate and the two halves of a transmission gate count as one switch. For the MUX2 three nodes are balanced: X (output inverter), m (data inverter and transmission gate) and sb (select inverter). Internal nodes are held through ngspice's flattened name (`xdut.m`). A source that missed the node would carry no current, and a current that is not positive fails the run. Measured by `etlow cells build` (`reports/sizing.md`):

| Cell | Node | Worst pull-up (uA) | Worst pull-down (uA) | Ratio |
|---|---|---|---|---|
| `etlow_inv_1` | Y | 14.01 | 13.80 | 1.015 |
| `etlow_inv_4` | Y | 56.03 | 55.22 | 1.015 |
| `etlow_buf_1` | X | 14.01 | 13.80 | 1.015 |
| `etlow_buf_1` | ab | 14.01 | 13.80 | 1.015 |
| `etlow_nand2_1` | Y | 12.14 | 11.64 | 1.043 |
| `etlow_nor3_1` | Y | 7.40 | 7.55 | 0.979 |
| `etlow_a21oi_1` | Y | 6.64 | 6.48 | 1.024 |
| `etlow_mux2_1` | X | 14.01 | 13.80 | 1.015 |
| `etlow_mux2_1` | m | 21.76 | 21.92 | 0.992 |
| `etlow_mux2_1` | sb | 14.01 | 13.80 | 1.015 |

`tests/test_cells.py` reruns these decks in one batch and holds every ratio to the bound. It also runs one transient per cell through `etlow/decks/arc.sp` that applies every input vector for 20 ns at 0.80 V and reads the output 1 ns before the next vector. The output must lie within 10 % of the supply from the rail of the function.

## max_capacitance and area

- **max_capacitance**: 20 fF per unit of drive, where the drive is the number in the cell name (20 fF for the x1 cells, 80 fF for `etlow_inv_4`). `etlow_nor3_1` and `etlow_a21oi_1` carry about half the current of `etlow_inv_1`, so their output slews at 20 fF are the longest of the x1 cells.
- **area**: NMOS and PMOS fingers share poly columns, one 0.46 um site each, plus one site for the cell edges. The area is (max(NMOS fingers, PMOS fingers) + 1) × 0.46 um × 2.72 um. This is an estimate from the device list. No layout was drawn.

## Verilog delays

Each functional model carries a `specify` path for every input, because the sign-off tool requires a delay there and holds it to the range of the Liberty tables. The rise and fall delays are `cell_rise` and `cell_fall` of the `near` library (`lib/etlow_tt_025C_0v80.lib`) at the geometric middle of the arc's slew and load index, the fourth point of the seven-point base index. `etlow cells build` reads them from that file, so it is run again after the library changes. A cell that the library does not hold gets no `specify` block. `tests/test_characterise.py` checks every written delay against its table entry.

## Balance over the corners

The sizing balances the networks at tt and 25 C only. The table gives `cell_rise` over `cell_fall` at the geometric middle of each library's index (the entry of the Verilog delays), from the libraries in `lib/` written at commit 10ab2ef. Each library has its own index, so only the ratios compare across rows.

| Library | `etlow_inv_1` A | `etlow_nor3_1` A |
|---|---|---|
| `etlow_tt_025C_1v80` | 0.77 | 0.37 |
| `etlow_tt_025C_1v20` | 0.87 | 0.49 |
| `etlow_tt_025C_0v80` | 1.03 | 0.82 |
| `etlow_ss_n40C_0v72` | 3.32 | 4.65 |
| `etlow_ss_n40C_1v08` | 1.41 | 1.35 |
| `etlow_ss_125C_1v62` | 0.64 | 0.31 |
| `etlow_ff_125C_0v88` | 0.58 | 0.28 |
| `etlow_ff_n40C_1v32` | 0.99 | 0.56 |
| `etlow_ff_n40C_1v98` | 0.88 | 0.40 |

At `near` the cells meet the aim of rise and fall within a factor of 1.5 at tt. At ss, -40 C and 0.72 V the PMOS threshold lies above the supply, the rising output of `etlow_inv_1` is more than three times slower than the falling one, and its middle `cell_rise` entry is 37.6 ns. A design timed at `near` must use the slow library for setup.
