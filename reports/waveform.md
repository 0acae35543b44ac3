<!-- etlow waveform --ramp build/ramp --ramp-commit 84e1ceb wrote this report (commit a7bdbb5, ngspice-45) -->

# Input edges of a real driver

Every deck of our cells drives its input with the output edge of a real driver, measured at the library's corner and written into the library as its `normalized_driver_waveform`. The edge is that of `etlow_inv_1` driving the receiving input itself and a lumped load beside it. A first `etlow_inv_1` with the same load shapes the driver's input from a source ramp of the slew. The lumped load is solved in 3 runs for the 20 to 80 % time of each index slew, and the nearest run is scaled to it exactly. Each input has a rising and a falling shape at every index slew, and each input pin names them with `driver_waveform_rise` and `driver_waveform_fall`. The times run from the 0.2 % crossing, written as 0, to the 99.8 % crossing, written as 1. The twins keep the kit's straight ramp.

## Choice of driver and load

Each setup below made the edges of `etlow_tt_025C_0v80` at the slews of its index, and each receiver of the stage check was then driven alone by its edge at the input slew and output load of the chain. That is what a library characterised with the setup would hold at the point, less its interpolation. The errors are against the chains simulated whole (228 cases). The goal is 5 % or 2 ps.

| Input edge | Delay, mean error | Delay, mean of abs. error | Delay, worst | Delay cases past goal | Slew, mean of abs. error | Slew, worst | Slew cases past goal |
|---|---|---|---|---|---|---|---|
| a straight ramp | -13.77 % | 13.77 % | -29.8 % | 224 | 8.46 % | -57.1 % | 85 |
| etlow_inv_1 into a lumped load only | -5.04 % | 5.04 % | -13.2 % | 103 | 3.86 % | -35.8 % | 50 |
| etlow_inv_1 into 1 etlow_inv_1 | -0.13 % | 2.24 % | +9.2 % | 18 | 2.04 % | -24.3 % | 19 |
| etlow_inv_1 into 2 etlow_inv_1 | +3.43 % | 3.84 % | +13.1 % | 65 | 2.35 % | +28.8 % | 35 |
| etlow_inv_1 into 4 etlow_inv_1 | +7.06 % | 7.07 % | +19.5 % | 138 | 3.44 % | +45.7 % | 41 |
| etlow_buf_1 into a lumped load only | -2.89 % | 2.90 % | -11.8 % | 33 | 3.28 % | -34.5 % | 42 |
| etlow_buf_1 into 1 etlow_inv_1 | +1.19 % | 1.88 % | +9.1 % | 19 | 1.89 % | -23.6 % | 17 |
| etlow_inv_1 into the receiving input, ramp straight into the driver | +1.56 % | 1.64 % | +12.8 % | 18 | 1.48 % | +13.9 % | 14 |
| etlow_inv_1 into the receiving input (chosen) | +0.32 % | 1.66 % | +12.6 % | 13 | 1.25 % | +13.1 % | 10 |

An error is the table's value less the simulation, over the simulation, so a mean above zero is pessimistic. The smallest mean of abs. error of delay is that of etlow_inv_1 into the receiving input, ramp straight into the driver, and of slew that of etlow_inv_1 into the receiving input.

## Stage errors at the typical libraries

A ramp into `etlow_inv_1`, then each arc of each cell, simulated whole at 3 driver slews and extra loads and 2 output loads, both output edges. The second stage's delay and output slew are compared with the library's tables at the first stage's measured output slew and the second stage's load. The ramp rows are the libraries of commit 84e1ceb, characterised with a straight ramp.

| Library | Input edge | Cases | Delay, mean of abs. error | Delay, worst | Past goal | Slew, mean of abs. error | Slew, worst | Past goal |
|---|---|---|---|---|---|---|---|---|
| etlow_tt_025C_0v80 | ramp | 228 | 13.76 % | -29.7 % | 223 | 8.44 % | -57.2 % | 85 |
| etlow_tt_025C_0v80 | measured | 228 | 1.70 % | +14.1 % | 12 | 1.32 % | +13.2 % | 10 |
| etlow_tt_025C_1v20 | ramp | 228 | 8.68 % | -18.2 % | 214 | 7.30 % | -27.2 % | 104 |
| etlow_tt_025C_1v20 | measured | 228 | 1.35 % | +3.9 % | 0 | 0.93 % | +6.7 % | 4 |
| etlow_tt_025C_1v80 | ramp | 228 | 4.34 % | -12.5 % | 85 | 4.12 % | +24.8 % | 57 |
| etlow_tt_025C_1v80 | measured | 228 | 1.16 % | +3.8 % | 0 | 0.94 % | +7.9 % | 2 |

An error is the table's value less the simulation, over the simulation. The rows past the goal with the measured edge stand on the pending list under `stage:`.

## Shape at each corner

Times of each share of the swing, from the 50 % point, in units of the 20 to 80 % time, for `etlow_inv_1/A` at the middle slew of the index. The range of the 95 % and 98 % points covers every input and slew of the library. A slew that the driver could not reach even with no lumped load takes the shape of the fastest edge it reached, scaled.

### etlow_tt_025C_0v80

| Input edge | 0 % | 10 % | 20 % | 50 % | 80 % | 90 % | 95 % | 98 % | 100 % |
|---|---|---|---|---|---|---|---|---|---|
| rise | -0.67 | -0.53 | -0.40 | +0.00 | +0.60 | +1.08 | +1.70 | +2.06 | +2.93 |
| fall | -0.91 | -0.68 | -0.48 | +0.00 | +0.52 | +0.81 | +1.08 | +1.51 | +2.22 |

Over every input: rise 95 % at +1.08 to +1.99, rise 98 % at +1.35 to +2.48, fall 95 % at +0.88 to +1.30, fall 98 % at +1.08 to +1.74. 387 of 700 rows were scaled from the fastest edge reached, and the nearest run of every other row was within 0.24 % of its slew.

### etlow_tt_025C_1v20

| Input edge | 0 % | 10 % | 20 % | 50 % | 80 % | 90 % | 95 % | 98 % | 100 % |
|---|---|---|---|---|---|---|---|---|---|
| rise | -0.78 | -0.59 | -0.42 | +0.00 | +0.58 | +1.08 | +1.47 | +1.88 | +2.93 |
| fall | -0.76 | -0.59 | -0.43 | +0.00 | +0.57 | +0.95 | +1.34 | +1.73 | +2.69 |

Over every input: rise 95 % at +1.07 to +2.07, rise 98 % at +1.38 to +3.68, fall 95 % at +1.04 to +1.69, fall 98 % at +1.34 to +2.92. 389 of 700 rows were scaled from the fastest edge reached, and the nearest run of every other row was within 0.28 % of its slew.

### etlow_tt_025C_1v80

| Input edge | 0 % | 10 % | 20 % | 50 % | 80 % | 90 % | 95 % | 98 % | 100 % |
|---|---|---|---|---|---|---|---|---|---|
| rise | -0.80 | -0.59 | -0.43 | +0.00 | +0.57 | +1.02 | +1.36 | +1.76 | +2.83 |
| fall | -0.71 | -0.56 | -0.42 | +0.00 | +0.58 | +0.96 | +1.28 | +1.67 | +2.64 |

Over every input: rise 95 % at +1.09 to +1.94, rise 98 % at +1.42 to +3.91, fall 95 % at +1.09 to +2.03, fall 98 % at +1.41 to +2.93. 390 of 700 rows were scaled from the fastest edge reached, and the nearest run of every other row was within 1.80 % of its slew.

### etlow_ff_125C_0v88

| Input edge | 0 % | 10 % | 20 % | 50 % | 80 % | 90 % | 95 % | 98 % | 100 % |
|---|---|---|---|---|---|---|---|---|---|
| rise | -0.97 | -0.67 | -0.47 | +0.00 | +0.53 | +0.94 | +1.40 | +1.80 | +2.80 |
| fall | -0.72 | -0.56 | -0.42 | +0.00 | +0.58 | +0.95 | +1.26 | +1.62 | +2.63 |

Over every input: rise 95 % at +1.01 to +1.94, rise 98 % at +1.30 to +3.11, fall 95 % at +1.07 to +1.79, fall 98 % at +1.38 to +2.50. 372 of 700 rows were scaled from the fastest edge reached, and the nearest run of every other row was within 1.88 % of its slew.

### etlow_ff_125C_1v32

| Input edge | 0 % | 10 % | 20 % | 50 % | 80 % | 90 % | 95 % | 98 % | 100 % |
|---|---|---|---|---|---|---|---|---|---|
| rise | -0.89 | -0.62 | -0.44 | +0.00 | +0.56 | +0.99 | +1.33 | +1.72 | +2.75 |
| fall | -0.70 | -0.55 | -0.42 | +0.00 | +0.58 | +0.95 | +1.27 | +1.67 | +2.72 |

Over every input: rise 95 % at +1.04 to +1.97, rise 98 % at +1.35 to +2.71, fall 95 % at +1.14 to +2.01, fall 98 % at +1.48 to +2.74. 380 of 700 rows were scaled from the fastest edge reached, and the nearest run of every other row was within 1.17 % of its slew.

### etlow_ff_125C_1v98

| Input edge | 0 % | 10 % | 20 % | 50 % | 80 % | 90 % | 95 % | 98 % | 100 % |
|---|---|---|---|---|---|---|---|---|---|
| rise | -0.92 | -0.61 | -0.44 | +0.00 | +0.56 | +0.95 | +1.28 | +1.67 | +2.75 |
| fall | -0.70 | -0.55 | -0.41 | +0.00 | +0.59 | +0.93 | +1.25 | +1.65 | +2.75 |

Over every input: rise 95 % at +1.07 to +1.87, rise 98 % at +1.39 to +4.22, fall 95 % at +1.16 to +2.02, fall 98 % at +1.50 to +2.71. 387 of 700 rows were scaled from the fastest edge reached, and the nearest run of every other row was within 2.26 % of its slew.

### etlow_ff_n40C_0v88

| Input edge | 0 % | 10 % | 20 % | 50 % | 80 % | 90 % | 95 % | 98 % | 100 % |
|---|---|---|---|---|---|---|---|---|---|
| rise | -0.45 | -0.37 | -0.29 | +0.00 | +0.71 | +1.48 | +1.81 | +2.18 | +3.07 |
| fall | -1.10 | -0.77 | -0.52 | +0.00 | +0.48 | +0.71 | +0.91 | +1.16 | +2.04 |

Over every input: rise 95 % at +1.26 to +1.96, rise 98 % at +1.54 to +2.44, fall 95 % at +0.74 to +1.16, fall 98 % at +0.89 to +1.65. 384 of 700 rows were scaled from the fastest edge reached, and the nearest run of every other row was within 1.69 % of its slew.

### etlow_ff_n40C_1v32

| Input edge | 0 % | 10 % | 20 % | 50 % | 80 % | 90 % | 95 % | 98 % | 100 % |
|---|---|---|---|---|---|---|---|---|---|
| rise | -0.68 | -0.52 | -0.38 | +0.00 | +0.62 | +1.16 | +1.51 | +1.91 | +2.95 |
| fall | -0.80 | -0.62 | -0.45 | +0.00 | +0.55 | +0.87 | +1.25 | +1.64 | +2.57 |

Over every input: rise 95 % at +1.09 to +1.88, rise 98 % at +1.41 to +3.10, fall 95 % at +1.00 to +1.51, fall 98 % at +1.27 to +2.77. 405 of 700 rows were scaled from the fastest edge reached, and the nearest run of every other row was within 0.44 % of its slew.

### etlow_ff_n40C_1v98

| Input edge | 0 % | 10 % | 20 % | 50 % | 80 % | 90 % | 95 % | 98 % | 100 % |
|---|---|---|---|---|---|---|---|---|---|
| rise | -0.73 | -0.55 | -0.41 | +0.00 | +0.59 | +1.00 | +1.32 | +1.70 | +2.71 |
| fall | -0.78 | -0.61 | -0.46 | +0.00 | +0.54 | +0.89 | +1.20 | +1.56 | +2.49 |

Over every input: rise 95 % at +1.08 to +1.73, rise 98 % at +1.43 to +3.24, fall 95 % at +1.03 to +1.84, fall 98 % at +1.33 to +2.89. 396 of 700 rows were scaled from the fastest edge reached, and the nearest run of every other row was within 2.37 % of its slew.

### etlow_ss_125C_0v72

| Input edge | 0 % | 10 % | 20 % | 50 % | 80 % | 90 % | 95 % | 98 % | 100 % |
|---|---|---|---|---|---|---|---|---|---|
| rise | -1.17 | -0.76 | -0.52 | +0.00 | +0.48 | +0.75 | +1.06 | +1.62 | +2.35 |
| fall | -0.72 | -0.56 | -0.42 | +0.00 | +0.58 | +0.95 | +1.19 | +1.46 | +2.11 |

Over every input: rise 95 % at +0.85 to +1.77, rise 98 % at +1.06 to +3.10, fall 95 % at +0.94 to +1.30, fall 98 % at +1.14 to +1.86. 361 of 700 rows were scaled from the fastest edge reached, and the nearest run of every other row was within 1.65 % of its slew.

### etlow_ss_125C_1v08

| Input edge | 0 % | 10 % | 20 % | 50 % | 80 % | 90 % | 95 % | 98 % | 100 % |
|---|---|---|---|---|---|---|---|---|---|
| rise | -0.93 | -0.66 | -0.47 | +0.00 | +0.53 | +0.94 | +1.39 | +1.80 | +2.81 |
| fall | -0.70 | -0.55 | -0.41 | +0.00 | +0.59 | +1.03 | +1.37 | +1.76 | +2.74 |

Over every input: rise 95 % at +1.01 to +1.91, rise 98 % at +1.30 to +3.08, fall 95 % at +1.09 to +1.90, fall 98 % at +1.41 to +2.74. 374 of 700 rows were scaled from the fastest edge reached, and the nearest run of every other row was within 1.40 % of its slew.

### etlow_ss_125C_1v62

| Input edge | 0 % | 10 % | 20 % | 50 % | 80 % | 90 % | 95 % | 98 % | 100 % |
|---|---|---|---|---|---|---|---|---|---|
| rise | -0.90 | -0.63 | -0.45 | +0.00 | +0.55 | +0.98 | +1.33 | +1.73 | +2.81 |
| fall | -0.65 | -0.52 | -0.39 | +0.00 | +0.61 | +0.97 | +1.29 | +1.67 | +2.65 |

Over every input: rise 95 % at +1.05 to +1.99, rise 98 % at +1.36 to +4.46, fall 95 % at +1.15 to +2.05, fall 98 % at +1.48 to +2.77. 384 of 700 rows were scaled from the fastest edge reached, and the nearest run of every other row was within 1.39 % of its slew.

### etlow_ss_n40C_0v72

| Input edge | 0 % | 10 % | 20 % | 50 % | 80 % | 90 % | 95 % | 98 % | 100 % |
|---|---|---|---|---|---|---|---|---|---|
| rise | -0.55 | -0.46 | -0.37 | +0.00 | +0.63 | +1.22 | +1.42 | +1.59 | +1.95 |
| fall | -1.30 | -0.84 | -0.55 | +0.00 | +0.45 | +0.61 | +0.71 | +0.81 | +1.48 |

Over every input: rise 95 % at +1.05 to +1.47, rise 98 % at +1.18 to +1.65, fall 95 % at +0.56 to +0.75, fall 98 % at +0.61 to +0.90. 439 of 700 rows were scaled from the fastest edge reached, and the nearest run of every other row was within 3.74 % of its slew.

### etlow_ss_n40C_1v08

| Input edge | 0 % | 10 % | 20 % | 50 % | 80 % | 90 % | 95 % | 98 % | 100 % |
|---|---|---|---|---|---|---|---|---|---|
| rise | -0.61 | -0.48 | -0.36 | +0.00 | +0.64 | +1.24 | +1.53 | +1.86 | +2.67 |
| fall | -1.04 | -0.74 | -0.51 | +0.00 | +0.49 | +0.77 | +1.05 | +1.46 | +2.37 |

Over every input: rise 95 % at +1.06 to +1.72, rise 98 % at +1.29 to +2.11, fall 95 % at +0.85 to +1.47, fall 98 % at +1.07 to +1.99. 378 of 700 rows were scaled from the fastest edge reached, and the nearest run of every other row was within 0.79 % of its slew.

### etlow_ss_n40C_1v62

| Input edge | 0 % | 10 % | 20 % | 50 % | 80 % | 90 % | 95 % | 98 % | 100 % |
|---|---|---|---|---|---|---|---|---|---|
| rise | -0.75 | -0.57 | -0.42 | +0.00 | +0.58 | +1.08 | +1.43 | +1.84 | +2.92 |
| fall | -0.77 | -0.59 | -0.44 | +0.00 | +0.56 | +0.94 | +1.32 | +1.71 | +2.66 |

Over every input: rise 95 % at +1.06 to +1.93, rise 98 % at +1.40 to +3.30, fall 95 % at +1.02 to +1.73, fall 98 % at +1.31 to +3.03. 391 of 700 rows were scaled from the fastest edge reached, and the nearest run of every other row was within 0.50 % of its slew.

