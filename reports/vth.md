<!-- etlow vth wrote this report (commit 10ab2ef, ngspice-45) -->
# Device thresholds and supply points

The threshold of every distinct device of the cells is the gate voltage at which the drain current reaches 100 nA × W/L (constant-current method). Source and body are held at their rail (0 V for nfet, 1.8 V for pfet). The gate is swept from the source voltage over 1.8 V in 1 mV steps, with |VDS| = 50 mV for the linear region and 1.8 V for saturation. The pfet voltages are negative with respect to its source, and every table gives magnitudes. One deck (template `etlow/decks/vth.sp`) holds both sweeps of one device at one process corner and temperature.

`etlow vth` wrote these figures with ngspice-45 (commit 10ab2ef).

## Supply points

| Name | VDD (V) | Rule |
|---|---|---|
| nom | 1.80 | fixed |
| mid | 1.20 | geometric middle of nom and near (1.2000 V), rounded to the nearest 50 mV |
| near | 0.80 | highest linear-region threshold of the cell devices at tt, 25 C (pfet_01v8 1.00/0.15, 0.7663 V), rounded up to the next 50 mV |

Linear-region thresholds of the cell devices at tt, 25 C:

| Device | W/L (um) | Criterion (nA) | Linear (V) |
|---|---|---|---|
| nfet_01v8 | 0.50/0.30 | 166.7 | 0.5948 |
| nfet_01v8 | 0.65/0.30 | 216.7 | 0.6071 |
| pfet_01v8 | 0.85/0.15 | 566.7 | 0.7576 |
| pfet_01v8 | 1.00/0.15 | 666.7 | 0.7663 |

## Cross-check at tt, 25 C

Two separate runs check the linear-region extraction of every cell device. An `.op` at the extracted gate voltage must give the criterion current within 2 %. A second sweep in 5 mV steps gives gm by central differences, and the tangent at the gm maximum, extrapolated to zero current, less VDS/2, must lie within 150 mV of the constant-current value. The two definitions differ by design.

| Device | W/L (um) | Vth (V) | Criterion (nA) | .op current (nA) | Error (%) | VGS at gm max (V) | gm max (uS) | Vth gm (V) | Difference (mV) | Result |
|---|---|---|---|---|---|---|---|---|---|---|
| nfet_01v8 | 0.50/0.30 | 0.5948 | 166.7 | 166.66 | -0.003 | 0.875 | 17.80 | 0.6370 | +42.3 | pass |
| nfet_01v8 | 0.65/0.30 | 0.6071 | 216.7 | 216.66 | -0.002 | 0.895 | 23.44 | 0.6517 | +44.6 | pass |
| pfet_01v8 | 0.85/0.15 | 0.7576 | 566.7 | 566.66 | -0.001 | 1.095 | 12.49 | 0.7337 | -23.9 | pass |
| pfet_01v8 | 1.00/0.15 | 0.7663 | 666.7 | 666.66 | -0.001 | 1.100 | 14.96 | 0.7435 | -22.8 | pass |

Misses: none.

## Thresholds

| Device | W/L (um) | Process | Temperature (C) | Linear (V) | Saturation (V) |
|---|---|---|---|---|---|
| nfet_01v8 | 0.50/0.30 | tt | -40 | 0.6470 | 0.5989 |
| nfet_01v8 | 0.50/0.30 | tt | 25 | 0.5948 | 0.5434 |
| nfet_01v8 | 0.50/0.30 | tt | 125 | 0.5243 | 0.4644 |
| nfet_01v8 | 0.50/0.30 | ss | -40 | 0.6865 | 0.6422 |
| nfet_01v8 | 0.50/0.30 | ss | 25 | 0.6348 | 0.5871 |
| nfet_01v8 | 0.50/0.30 | ss | 125 | 0.5648 | 0.5079 |
| nfet_01v8 | 0.50/0.30 | ff | -40 | 0.6086 | 0.5556 |
| nfet_01v8 | 0.50/0.30 | ff | 25 | 0.5557 | 0.4998 |
| nfet_01v8 | 0.50/0.30 | ff | 125 | 0.4847 | 0.4207 |
| nfet_01v8 | 0.50/0.30 | sf | -40 | 0.5823 | 0.5343 |
| nfet_01v8 | 0.50/0.30 | sf | 25 | 0.5301 | 0.4789 |
| nfet_01v8 | 0.50/0.30 | sf | 125 | 0.4597 | 0.3999 |
| nfet_01v8 | 0.50/0.30 | fs | -40 | 0.7120 | 0.6637 |
| nfet_01v8 | 0.50/0.30 | fs | 25 | 0.6597 | 0.6082 |
| nfet_01v8 | 0.50/0.30 | fs | 125 | 0.5891 | 0.5291 |
| nfet_01v8 | 0.65/0.30 | tt | -40 | 0.6590 | 0.6159 |
| nfet_01v8 | 0.65/0.30 | tt | 25 | 0.6071 | 0.5613 |
| nfet_01v8 | 0.65/0.30 | tt | 125 | 0.5384 | 0.4845 |
| nfet_01v8 | 0.65/0.30 | ss | -40 | 0.6889 | 0.6449 |
| nfet_01v8 | 0.65/0.30 | ss | 25 | 0.6378 | 0.5908 |
| nfet_01v8 | 0.65/0.30 | ss | 125 | 0.5705 | 0.5149 |
| nfet_01v8 | 0.65/0.30 | ff | -40 | 0.6299 | 0.5877 |
| nfet_01v8 | 0.65/0.30 | ff | 25 | 0.5771 | 0.5325 |
| nfet_01v8 | 0.65/0.30 | ff | 125 | 0.5070 | 0.4548 |
| nfet_01v8 | 0.65/0.30 | sf | -40 | 0.6031 | 0.5601 |
| nfet_01v8 | 0.65/0.30 | sf | 25 | 0.5512 | 0.5055 |
| nfet_01v8 | 0.65/0.30 | sf | 125 | 0.4826 | 0.4287 |
| nfet_01v8 | 0.65/0.30 | fs | -40 | 0.7151 | 0.6720 |
| nfet_01v8 | 0.65/0.30 | fs | 25 | 0.6632 | 0.6173 |
| nfet_01v8 | 0.65/0.30 | fs | 125 | 0.5944 | 0.5404 |
| pfet_01v8 | 0.85/0.15 | tt | -40 | 0.9079 | 0.6867 |
| pfet_01v8 | 0.85/0.15 | tt | 25 | 0.7576 | 0.5268 |
| pfet_01v8 | 0.85/0.15 | tt | 125 | 0.5330 | 0.2814 |
| pfet_01v8 | 0.85/0.15 | ss | -40 | 0.9608 | 0.7876 |
| pfet_01v8 | 0.85/0.15 | ss | 25 | 0.8162 | 0.6321 |
| pfet_01v8 | 0.85/0.15 | ss | 125 | 0.5987 | 0.3925 |
| pfet_01v8 | 0.85/0.15 | ff | -40 | 0.8533 | 0.5614 |
| pfet_01v8 | 0.85/0.15 | ff | 25 | 0.6964 | 0.3965 |
| pfet_01v8 | 0.85/0.15 | ff | 125 | 0.4639 | 0.1440 |
| pfet_01v8 | 0.85/0.15 | sf | -40 | 1.0211 | 0.7978 |
| pfet_01v8 | 0.85/0.15 | sf | 25 | 0.8673 | 0.6356 |
| pfet_01v8 | 0.85/0.15 | sf | 125 | 0.6371 | 0.3872 |
| pfet_01v8 | 0.85/0.15 | fs | -40 | 0.7973 | 0.5767 |
| pfet_01v8 | 0.85/0.15 | fs | 25 | 0.6504 | 0.4187 |
| pfet_01v8 | 0.85/0.15 | fs | 125 | 0.4310 | 0.1760 |
| pfet_01v8 | 1.00/0.15 | tt | -40 | 0.9189 | 0.6816 |
| pfet_01v8 | 1.00/0.15 | tt | 25 | 0.7663 | 0.5200 |
| pfet_01v8 | 1.00/0.15 | tt | 125 | 0.5389 | 0.2725 |
| pfet_01v8 | 1.00/0.15 | ss | -40 | 0.9669 | 0.7821 |
| pfet_01v8 | 1.00/0.15 | ss | 25 | 0.8206 | 0.6254 |
| pfet_01v8 | 1.00/0.15 | ss | 125 | 0.6012 | 0.3846 |
| pfet_01v8 | 1.00/0.15 | ff | -40 | 0.8672 | 0.5541 |
| pfet_01v8 | 1.00/0.15 | ff | 25 | 0.7078 | 0.3873 |
| pfet_01v8 | 1.00/0.15 | ff | 125 | 0.4722 | 0.1323 |
| pfet_01v8 | 1.00/0.15 | sf | -40 | 1.0259 | 0.7864 |
| pfet_01v8 | 1.00/0.15 | sf | 25 | 0.8699 | 0.6227 |
| pfet_01v8 | 1.00/0.15 | sf | 125 | 0.6371 | 0.3723 |
| pfet_01v8 | 1.00/0.15 | fs | -40 | 0.8143 | 0.5776 |
| pfet_01v8 | 1.00/0.15 | fs | 25 | 0.6649 | 0.4179 |
| pfet_01v8 | 1.00/0.15 | fs | 125 | 0.4427 | 0.1729 |
