<!-- etlow corners --supply nom mid near --skew --report reports/corners.md wrote this report (commit f32cd63, ngspice-45) -->
# Worst-case corners

Each arc and output edge is simulated at every combination of supply, temperature, process, input slew and load (the factorial grid). The supply takes its levels over ±10 % of the supply point, and slew and load the first, middle and last point of the arc's index in the typical library of that supply. OFAT and the adaptive search pick corners of the same grid, so each pick is scored by its factorial value. A pick hits when that value lies within 0.5 % or 0.2 ps, whichever is larger, of the factorial worst, and corners inside that band count as ties. The factorial worst of every arc and edge is also run alone in its own deck (column Alone) and again at half the step and reltol=1e-4, and both must agree with it within the same band.

## Hit rate

| Supply | Method | Arcs and edges | Hits | Hit rate | Simulations per arc and edge |
|---|---|---|---|---|---|
| `nom` | factorial | 38 | 38 | 100 % | 405.0 (least 405, most 405) |
| `nom` | ofat | 38 | 19 | 50 % | 14.0 (least 14, most 14) |
| `nom` | adaptive | 38 | 38 | 100 % | 24.5 (least 23, most 31) |
| `mid` | factorial | 38 | 38 | 100 % | 405.0 (least 405, most 405) |
| `mid` | ofat | 38 | 21 | 55 % | 14.0 (least 14, most 14) |
| `mid` | adaptive | 38 | 38 | 100 % | 25.0 (least 23, most 31) |
| `near` | factorial | 38 | 38 | 100 % | 405.0 (least 405, most 405) |
| `near` | ofat | 38 | 23 | 61 % | 14.0 (least 14, most 14) |
| `near` | adaptive | 38 | 38 | 100 % | 25.9 (least 23, most 39) |

## `nom` (supply levels 1.62, 1.8, 1.98 V)

| Arc | Edge | Factorial worst | ns | Ties | Alone ns | ofat corner | ns | hit | runs | adaptive corner | ns | hit | runs |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| `etlow_inv_1/A` | rise | sf -40 C 1.62 V 250 ps 20 fF | 0.2145 | 0 | 0.2145 | ss -40 C 1.62 V 250 ps 20 fF | 0.2112 | no | 14 | sf -40 C 1.62 V 250 ps 20 fF | 0.2145 | yes | 23 |
| `etlow_inv_1/A` | fall | ss 125 C 1.62 V 250 ps 20 fF | 0.2236 | 0 | 0.2236 | ss 125 C 1.62 V 250 ps 20 fF | 0.2236 | yes | 14 | ss 125 C 1.62 V 250 ps 20 fF | 0.2236 | yes | 23 |
| `etlow_inv_4/A` | rise | sf -40 C 1.62 V 250 ps 80 fF | 0.2183 | 0 | 0.2183 | ss -40 C 1.62 V 250 ps 80 fF | 0.2151 | no | 14 | sf -40 C 1.62 V 250 ps 80 fF | 0.2183 | yes | 23 |
| `etlow_inv_4/A` | fall | ss 125 C 1.62 V 250 ps 80 fF | 0.227 | 0 | 0.227 | ss 125 C 1.62 V 250 ps 80 fF | 0.227 | yes | 14 | ss 125 C 1.62 V 250 ps 80 fF | 0.227 | yes | 23 |
| `etlow_buf_1/A` | rise | ss -40 C 1.62 V 250 ps 20 fF | 0.2138 | 0 | 0.2138 | ss 125 C 1.62 V 250 ps 20 fF | 0.2096 | no | 14 | ss -40 C 1.62 V 250 ps 20 fF | 0.2138 | yes | 24 |
| `etlow_buf_1/A` | fall | ss -40 C 1.62 V 250 ps 20 fF | 0.2431 | 0 | 0.2431 | ss 125 C 1.62 V 250 ps 20 fF | 0.2114 | no | 14 | ss -40 C 1.62 V 250 ps 20 fF | 0.2431 | yes | 24 |
| `etlow_nand2_1/A/B` | rise | sf -40 C 1.62 V 250 ps 20 fF | 0.2394 | 0 | 0.2394 | ss -40 C 1.62 V 250 ps 20 fF | 0.2366 | no | 14 | sf -40 C 1.62 V 250 ps 20 fF | 0.2394 | yes | 30 |
| `etlow_nand2_1/A/B` | fall | ss 125 C 1.62 V 250 ps 20 fF | 0.2127 | 0 | 0.2127 | ss 125 C 1.62 V 250 ps 20 fF | 0.2127 | yes | 14 | ss 125 C 1.62 V 250 ps 20 fF | 0.2127 | yes | 23 |
| `etlow_nand2_1/B/A` | rise | sf -40 C 1.62 V 250 ps 20 fF | 0.2659 | 0 | 0.2659 | ss -40 C 1.62 V 250 ps 20 fF | 0.2618 | no | 14 | sf -40 C 1.62 V 250 ps 20 fF | 0.2659 | yes | 23 |
| `etlow_nand2_1/B/A` | fall | ss 125 C 1.62 V 250 ps 20 fF | 0.2056 | 0 | 0.2056 | ss 125 C 1.62 V 250 ps 20 fF | 0.2056 | yes | 14 | ss 125 C 1.62 V 250 ps 20 fF | 0.2056 | yes | 24 |
| `etlow_nor3_1/A/!B&!C` | rise | sf -40 C 1.62 V 250 ps 20 fF | 0.2038 | 0 | 0.2038 | ss -40 C 1.62 V 250 ps 20 fF | 0.1967 | no | 14 | sf -40 C 1.62 V 250 ps 20 fF | 0.2038 | yes | 23 |
| `etlow_nor3_1/A/!B&!C` | fall | ss 125 C 1.62 V 250 ps 20 fF | 0.3324 | 0 | 0.3324 | ss 125 C 1.62 V 250 ps 20 fF | 0.3324 | yes | 14 | ss 125 C 1.62 V 250 ps 20 fF | 0.3324 | yes | 24 |
| `etlow_nor3_1/B/!A&!C` | rise | sf -40 C 1.62 V 250 ps 20 fF | 0.2521 | 0 | 0.2521 | ss -40 C 1.62 V 250 ps 20 fF | 0.2352 | no | 14 | sf -40 C 1.62 V 250 ps 20 fF | 0.2521 | yes | 23 |
| `etlow_nor3_1/B/!A&!C` | fall | ss 125 C 1.62 V 250 ps 20 fF | 0.4703 | 0 | 0.4703 | ss 125 C 1.62 V 250 ps 20 fF | 0.4703 | yes | 14 | ss 125 C 1.62 V 250 ps 20 fF | 0.4703 | yes | 31 |
| `etlow_nor3_1/C/!A&!B` | rise | sf -40 C 1.62 V 250 ps 20 fF | 0.2643 | 0 | 0.2643 | ss -40 C 1.62 V 250 ps 20 fF | 0.2474 | no | 14 | sf -40 C 1.62 V 250 ps 20 fF | 0.2643 | yes | 23 |
| `etlow_nor3_1/C/!A&!B` | fall | ss 125 C 1.62 V 250 ps 20 fF | 0.5815 | 0 | 0.5815 | fs 125 C 1.62 V 250 ps 20 fF | 0.574 | no | 14 | ss 125 C 1.62 V 250 ps 20 fF | 0.5815 | yes | 31 |
| `etlow_a21oi_1/A1/A2&!B1` | rise | sf -40 C 1.62 V 250 ps 20 fF | 0.2664 | 0 | 0.2664 | ss -40 C 1.62 V 250 ps 20 fF | 0.2514 | no | 14 | sf -40 C 1.62 V 250 ps 20 fF | 0.2664 | yes | 23 |
| `etlow_a21oi_1/A1/A2&!B1` | fall | ss 125 C 1.62 V 250 ps 20 fF | 0.3604 | 0 | 0.3604 | ss 125 C 1.62 V 250 ps 20 fF | 0.3604 | yes | 14 | ss 125 C 1.62 V 250 ps 20 fF | 0.3604 | yes | 31 |
| `etlow_a21oi_1/A2/A1&!B1` | rise | sf -40 C 1.62 V 250 ps 20 fF | 0.2835 | 0 | 0.2835 | sf -40 C 1.62 V 250 ps 20 fF | 0.2835 | yes | 14 | sf -40 C 1.62 V 250 ps 20 fF | 0.2835 | yes | 23 |
| `etlow_a21oi_1/A2/A1&!B1` | fall | ss 125 C 1.62 V 250 ps 20 fF | 0.3462 | 0 | 0.3462 | ss 125 C 1.62 V 250 ps 20 fF | 0.3462 | yes | 14 | ss 125 C 1.62 V 250 ps 20 fF | 0.3462 | yes | 31 |
| `etlow_a21oi_1/B1/!A1&!A2` | rise | sf -40 C 1.62 V 250 ps 20 fF | 0.2063 | 0 | 0.2063 | ss -40 C 1.62 V 250 ps 20 fF | 0.2017 | no | 14 | sf -40 C 1.62 V 250 ps 20 fF | 0.2063 | yes | 23 |
| `etlow_a21oi_1/B1/!A1&!A2` | fall | ss 125 C 1.62 V 250 ps 20 fF | 0.3045 | 0 | 0.3045 | ss 125 C 1.62 V 250 ps 20 fF | 0.3045 | yes | 14 | ss 125 C 1.62 V 250 ps 20 fF | 0.3045 | yes | 24 |
| `etlow_a21oi_1/B1/!A1&A2` | rise | sf -40 C 1.62 V 250 ps 20 fF | 0.234 | 0 | 0.234 | ss -40 C 1.62 V 250 ps 20 fF | 0.2276 | no | 14 | sf -40 C 1.62 V 250 ps 20 fF | 0.234 | yes | 23 |
| `etlow_a21oi_1/B1/!A1&A2` | fall | ss 125 C 1.62 V 250 ps 20 fF | 0.3064 | 0 | 0.3064 | ss 125 C 1.62 V 250 ps 20 fF | 0.3064 | yes | 14 | ss 125 C 1.62 V 250 ps 20 fF | 0.3064 | yes | 24 |
| `etlow_a21oi_1/B1/A1&!A2` | rise | sf -40 C 1.62 V 250 ps 20 fF | 0.2545 | 0 | 0.2545 | ss -40 C 1.62 V 250 ps 20 fF | 0.2468 | no | 14 | sf -40 C 1.62 V 250 ps 20 fF | 0.2545 | yes | 23 |
| `etlow_a21oi_1/B1/A1&!A2` | fall | ss 125 C 1.62 V 250 ps 20 fF | 0.3091 | 0 | 0.3091 | ss 125 C 1.62 V 250 ps 20 fF | 0.3091 | yes | 14 | ss 125 C 1.62 V 250 ps 20 fF | 0.3091 | yes | 24 |
| `etlow_mux2_1/A0/!A1&!S` | rise | ss 125 C 1.62 V 250 ps 20 fF | 0.2889 | 0 | 0.2889 | ss 125 C 1.62 V 250 ps 20 fF | 0.2889 | yes | 14 | ss 125 C 1.62 V 250 ps 20 fF | 0.2889 | yes | 24 |
| `etlow_mux2_1/A0/!A1&!S` | fall | ss -40 C 1.62 V 250 ps 20 fF | 0.304 | 0 | 0.304 | ss 125 C 1.62 V 250 ps 20 fF | 0.2667 | no | 14 | ss -40 C 1.62 V 250 ps 20 fF | 0.304 | yes | 24 |
| `etlow_mux2_1/A0/A1&!S` | rise | ss 125 C 1.62 V 250 ps 20 fF | 0.2893 | 0 | 0.2893 | ss 125 C 1.62 V 250 ps 20 fF | 0.2893 | yes | 14 | ss 125 C 1.62 V 250 ps 20 fF | 0.2893 | yes | 24 |
| `etlow_mux2_1/A0/A1&!S` | fall | ss -40 C 1.62 V 250 ps 20 fF | 0.304 | 0 | 0.304 | ss 125 C 1.62 V 250 ps 20 fF | 0.2669 | no | 14 | ss -40 C 1.62 V 250 ps 20 fF | 0.304 | yes | 24 |
| `etlow_mux2_1/A1/!A0&S` | rise | ss 125 C 1.62 V 250 ps 20 fF | 0.2848 | 0 | 0.2848 | ss 125 C 1.62 V 250 ps 20 fF | 0.2848 | yes | 14 | ss 125 C 1.62 V 250 ps 20 fF | 0.2848 | yes | 24 |
| `etlow_mux2_1/A1/!A0&S` | fall | ss -40 C 1.62 V 250 ps 20 fF | 0.3073 | 0 | 0.3073 | ss 125 C 1.62 V 250 ps 20 fF | 0.27 | no | 14 | ss -40 C 1.62 V 250 ps 20 fF | 0.3073 | yes | 24 |
| `etlow_mux2_1/A1/A0&S` | rise | ss 125 C 1.62 V 250 ps 20 fF | 0.2852 | 0 | 0.2852 | ss 125 C 1.62 V 250 ps 20 fF | 0.2852 | yes | 14 | ss 125 C 1.62 V 250 ps 20 fF | 0.2852 | yes | 24 |
| `etlow_mux2_1/A1/A0&S` | fall | ss -40 C 1.62 V 250 ps 20 fF | 0.3073 | 0 | 0.3073 | ss 125 C 1.62 V 250 ps 20 fF | 0.2702 | no | 14 | ss -40 C 1.62 V 250 ps 20 fF | 0.3073 | yes | 24 |
| `etlow_mux2_1/S/!A0&A1` | rise | ss 125 C 1.62 V 250 ps 20 fF | 0.2325 | 0 | 0.2325 | ss 125 C 1.62 V 250 ps 20 fF | 0.2325 | yes | 14 | ss 125 C 1.62 V 250 ps 20 fF | 0.2325 | yes | 24 |
| `etlow_mux2_1/S/!A0&A1` | fall | ss -40 C 1.62 V 250 ps 20 fF | 0.2623 | 0 | 0.2623 | ss 125 C 1.62 V 250 ps 20 fF | 0.2268 | no | 14 | ss -40 C 1.62 V 250 ps 20 fF | 0.2623 | yes | 24 |
| `etlow_mux2_1/S/A0&!A1` | rise | ss -40 C 1.62 V 250 ps 20 fF | 0.3296 | 0 | 0.3296 | ss -40 C 1.62 V 250 ps 20 fF | 0.3296 | yes | 14 | ss -40 C 1.62 V 250 ps 20 fF | 0.3296 | yes | 24 |
| `etlow_mux2_1/S/A0&!A1` | fall | ss 125 C 1.62 V 250 ps 20 fF | 0.3618 | 0 | 0.3618 | ss 125 C 1.62 V 250 ps 20 fF | 0.3618 | yes | 14 | ss 125 C 1.62 V 250 ps 20 fF | 0.3618 | yes | 24 |

OFAT misses at `nom`, with each factor where OFAT left the worst corner and the change of delay that its level makes at the worst corner:

- `etlow_inv_1/A` rise: process ss instead of sf, -1.5 % at the worst corner.
- `etlow_inv_4/A` rise: process ss instead of sf, -1.5 % at the worst corner.
- `etlow_buf_1/A` rise: temperature 125 C instead of -40 C, -1.9 % at the worst corner.
- `etlow_buf_1/A` fall: temperature 125 C instead of -40 C, -13.0 % at the worst corner.
- `etlow_nand2_1/A/B` rise: process ss instead of sf, -1.2 % at the worst corner.
- `etlow_nand2_1/B/A` rise: process ss instead of sf, -1.5 % at the worst corner.
- `etlow_nor3_1/A/!B&!C` rise: process ss instead of sf, -3.5 % at the worst corner.
- `etlow_nor3_1/B/!A&!C` rise: process ss instead of sf, -6.7 % at the worst corner.
- `etlow_nor3_1/C/!A&!B` rise: process ss instead of sf, -6.4 % at the worst corner.
- `etlow_nor3_1/C/!A&!B` fall: process fs instead of ss, -1.3 % at the worst corner.
- `etlow_a21oi_1/A1/A2&!B1` rise: process ss instead of sf, -5.6 % at the worst corner.
- `etlow_a21oi_1/B1/!A1&!A2` rise: process ss instead of sf, -2.3 % at the worst corner.
- `etlow_a21oi_1/B1/!A1&A2` rise: process ss instead of sf, -2.7 % at the worst corner.
- `etlow_a21oi_1/B1/A1&!A2` rise: process ss instead of sf, -3.0 % at the worst corner.
- `etlow_mux2_1/A0/!A1&!S` fall: temperature 125 C instead of -40 C, -12.3 % at the worst corner.
- `etlow_mux2_1/A0/A1&!S` fall: temperature 125 C instead of -40 C, -12.2 % at the worst corner.
- `etlow_mux2_1/A1/!A0&S` fall: temperature 125 C instead of -40 C, -12.1 % at the worst corner.
- `etlow_mux2_1/A1/A0&S` fall: temperature 125 C instead of -40 C, -12.1 % at the worst corner.
- `etlow_mux2_1/S/!A0&A1` fall: temperature 125 C instead of -40 C, -13.5 % at the worst corner.

## `mid` (supply levels 1.08, 1.2, 1.32 V)

| Arc | Edge | Factorial worst | ns | Ties | Alone ns | ofat corner | ns | hit | runs | adaptive corner | ns | hit | runs |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| `etlow_inv_1/A` | rise | sf -40 C 1.08 V 410 ps 20 fF | 0.9968 | 0 | 0.9968 | sf -40 C 1.08 V 410 ps 20 fF | 0.9968 | yes | 14 | sf -40 C 1.08 V 410 ps 20 fF | 0.9968 | yes | 23 |
| `etlow_inv_1/A` | fall | fs -40 C 1.08 V 410 ps 20 fF | 0.5713 | 0 | 0.5713 | fs 125 C 1.08 V 410 ps 20 fF | 0.5326 | no | 14 | fs -40 C 1.08 V 410 ps 20 fF | 0.5713 | yes | 23 |
| `etlow_inv_4/A` | rise | sf -40 C 1.08 V 410 ps 80 fF | 1.014 | 0 | 1.014 | sf -40 C 1.08 V 410 ps 80 fF | 1.014 | yes | 14 | sf -40 C 1.08 V 410 ps 80 fF | 1.014 | yes | 23 |
| `etlow_inv_4/A` | fall | fs -40 C 1.08 V 410 ps 80 fF | 0.5879 | 0 | 0.5879 | ss 25 C 1.08 V 410 ps 80 fF | 0.5522 | no | 14 | fs -40 C 1.08 V 410 ps 80 fF | 0.5879 | yes | 23 |
| `etlow_buf_1/A` | rise | sf -40 C 1.08 V 410 ps 20 fF | 0.9195 | 0 | 0.9195 | ss -40 C 1.08 V 410 ps 20 fF | 0.8972 | no | 14 | sf -40 C 1.08 V 410 ps 20 fF | 0.9195 | yes | 31 |
| `etlow_buf_1/A` | fall | sf -40 C 1.08 V 410 ps 20 fF | 0.9178 | 0 | 0.9178 | ss -40 C 1.08 V 410 ps 20 fF | 0.8929 | no | 14 | sf -40 C 1.08 V 410 ps 20 fF | 0.9178 | yes | 30 |
| `etlow_nand2_1/A/B` | rise | sf -40 C 1.08 V 410 ps 20 fF | 1.161 | 0 | 1.161 | sf -40 C 1.08 V 410 ps 20 fF | 1.161 | yes | 14 | sf -40 C 1.08 V 410 ps 20 fF | 1.161 | yes | 23 |
| `etlow_nand2_1/A/B` | fall | fs -40 C 1.08 V 410 ps 20 fF | 0.5775 | 0 | 0.5775 | fs 125 C 1.08 V 410 ps 20 fF | 0.5425 | no | 14 | fs -40 C 1.08 V 410 ps 20 fF | 0.5775 | yes | 23 |
| `etlow_nand2_1/B/A` | rise | sf -40 C 1.08 V 410 ps 20 fF | 1.316 | 0 | 1.316 | sf -40 C 1.08 V 410 ps 20 fF | 1.316 | yes | 14 | sf -40 C 1.08 V 410 ps 20 fF | 1.316 | yes | 23 |
| `etlow_nand2_1/B/A` | fall | fs -40 C 1.08 V 410 ps 20 fF | 0.5895 | 0 | 0.5895 | fs 125 C 1.08 V 410 ps 20 fF | 0.5589 | no | 14 | fs -40 C 1.08 V 410 ps 20 fF | 0.5895 | yes | 23 |
| `etlow_nor3_1/A/!B&!C` | rise | sf -40 C 1.08 V 410 ps 20 fF | 1.678 | 0 | 1.678 | sf -40 C 1.08 V 410 ps 20 fF | 1.678 | yes | 14 | sf -40 C 1.08 V 410 ps 20 fF | 1.678 | yes | 23 |
| `etlow_nor3_1/A/!B&!C` | fall | fs -40 C 1.08 V 410 ps 20 fF | 0.803 | 0 | 0.803 | ss 125 C 1.08 V 410 ps 20 fF | 0.7571 | no | 14 | fs -40 C 1.08 V 410 ps 20 fF | 0.803 | yes | 23 |
| `etlow_nor3_1/B/!A&!C` | rise | sf -40 C 1.08 V 410 ps 20 fF | 2.166 | 0 | 2.166 | sf -40 C 1.08 V 410 ps 20 fF | 2.166 | yes | 14 | sf -40 C 1.08 V 410 ps 20 fF | 2.166 | yes | 23 |
| `etlow_nor3_1/B/!A&!C` | fall | fs 125 C 1.08 V 410 ps 20 fF | 1.069 | 0 | 1.069 | fs 125 C 1.08 V 410 ps 20 fF | 1.069 | yes | 14 | fs 125 C 1.08 V 410 ps 20 fF | 1.069 | yes | 24 |
| `etlow_nor3_1/C/!A&!B` | rise | sf -40 C 1.08 V 410 ps 20 fF | 2.354 | 0 | 2.354 | sf -40 C 1.08 V 410 ps 20 fF | 2.354 | yes | 14 | sf -40 C 1.08 V 410 ps 20 fF | 2.354 | yes | 23 |
| `etlow_nor3_1/C/!A&!B` | fall | fs 125 C 1.08 V 410 ps 20 fF | 1.327 | 0 | 1.327 | fs 125 C 1.08 V 410 ps 20 fF | 1.327 | yes | 14 | fs 125 C 1.08 V 410 ps 20 fF | 1.327 | yes | 24 |
| `etlow_a21oi_1/A1/A2&!B1` | rise | sf -40 C 1.08 V 410 ps 20 fF | 2.064 | 0 | 2.064 | sf -40 C 1.08 V 410 ps 20 fF | 2.064 | yes | 14 | sf -40 C 1.08 V 410 ps 20 fF | 2.064 | yes | 23 |
| `etlow_a21oi_1/A1/A2&!B1` | fall | fs 125 C 1.08 V 410 ps 20 fF | 0.9037 | 0 | 0.9037 | fs 125 C 1.08 V 410 ps 20 fF | 0.9037 | yes | 14 | fs 125 C 1.08 V 410 ps 20 fF | 0.9037 | yes | 24 |
| `etlow_a21oi_1/A2/A1&!B1` | rise | sf -40 C 1.08 V 410 ps 20 fF | 2.245 | 0 | 2.245 | sf -40 C 1.08 V 410 ps 20 fF | 2.245 | yes | 14 | sf -40 C 1.08 V 410 ps 20 fF | 2.245 | yes | 23 |
| `etlow_a21oi_1/A2/A1&!B1` | fall | fs 125 C 1.08 V 410 ps 20 fF | 0.9131 | 0 | 0.9131 | fs 125 C 1.08 V 410 ps 20 fF | 0.9131 | yes | 14 | fs 125 C 1.08 V 410 ps 20 fF | 0.9131 | yes | 24 |
| `etlow_a21oi_1/B1/!A1&!A2` | rise | sf -40 C 1.08 V 410 ps 20 fF | 1.236 | 0 | 1.236 | sf -40 C 1.08 V 410 ps 20 fF | 1.236 | yes | 14 | sf -40 C 1.08 V 410 ps 20 fF | 1.236 | yes | 23 |
| `etlow_a21oi_1/B1/!A1&!A2` | fall | fs -40 C 1.08 V 410 ps 20 fF | 0.7473 | 0 | 0.7473 | fs 125 C 1.08 V 410 ps 20 fF | 0.7141 | no | 14 | fs -40 C 1.08 V 410 ps 20 fF | 0.7473 | yes | 23 |
| `etlow_a21oi_1/B1/!A1&A2` | rise | sf -40 C 1.08 V 410 ps 20 fF | 1.714 | 0 | 1.714 | sf -40 C 1.08 V 410 ps 20 fF | 1.714 | yes | 14 | sf -40 C 1.08 V 410 ps 20 fF | 1.714 | yes | 23 |
| `etlow_a21oi_1/B1/!A1&A2` | fall | fs -40 C 1.08 V 410 ps 20 fF | 0.7499 | 0 | 0.7499 | fs 125 C 1.08 V 410 ps 20 fF | 0.7174 | no | 14 | fs -40 C 1.08 V 410 ps 20 fF | 0.7499 | yes | 23 |
| `etlow_a21oi_1/B1/A1&!A2` | rise | sf -40 C 1.08 V 410 ps 20 fF | 1.911 | 0 | 1.911 | sf -40 C 1.08 V 410 ps 20 fF | 1.911 | yes | 14 | sf -40 C 1.08 V 410 ps 20 fF | 1.911 | yes | 23 |
| `etlow_a21oi_1/B1/A1&!A2` | fall | fs -40 C 1.08 V 410 ps 20 fF | 0.7502 | 0 | 0.7502 | fs 125 C 1.08 V 410 ps 20 fF | 0.7198 | no | 14 | fs -40 C 1.08 V 410 ps 20 fF | 0.7502 | yes | 23 |
| `etlow_mux2_1/A0/!A1&!S` | rise | ss -40 C 1.08 V 410 ps 20 fF | 1.111 | 0 | 1.111 | ss -40 C 1.08 V 410 ps 20 fF | 1.111 | yes | 14 | ss -40 C 1.08 V 410 ps 20 fF | 1.111 | yes | 24 |
| `etlow_mux2_1/A0/!A1&!S` | fall | sf -40 C 1.08 V 410 ps 20 fF | 1.538 | 0 | 1.538 | ss -40 C 1.08 V 410 ps 20 fF | 1.334 | no | 14 | sf -40 C 1.08 V 410 ps 20 fF | 1.538 | yes | 30 |
| `etlow_mux2_1/A0/A1&!S` | rise | ss -40 C 1.08 V 410 ps 20 fF | 1.111 | 0 | 1.111 | ss -40 C 1.08 V 410 ps 20 fF | 1.111 | yes | 14 | ss -40 C 1.08 V 410 ps 20 fF | 1.111 | yes | 24 |
| `etlow_mux2_1/A0/A1&!S` | fall | sf -40 C 1.08 V 410 ps 20 fF | 1.538 | 0 | 1.538 | ss -40 C 1.08 V 410 ps 20 fF | 1.334 | no | 14 | sf -40 C 1.08 V 410 ps 20 fF | 1.538 | yes | 30 |
| `etlow_mux2_1/A1/!A0&S` | rise | ss -40 C 1.08 V 410 ps 20 fF | 1.076 | 0 | 1.076 | ss -40 C 1.08 V 410 ps 20 fF | 1.076 | yes | 14 | ss -40 C 1.08 V 410 ps 20 fF | 1.076 | yes | 24 |
| `etlow_mux2_1/A1/!A0&S` | fall | sf -40 C 1.08 V 410 ps 20 fF | 1.557 | 0 | 1.557 | ss -40 C 1.08 V 410 ps 20 fF | 1.354 | no | 14 | sf -40 C 1.08 V 410 ps 20 fF | 1.557 | yes | 30 |
| `etlow_mux2_1/A1/A0&S` | rise | ss -40 C 1.08 V 410 ps 20 fF | 1.076 | 0 | 1.076 | ss -40 C 1.08 V 410 ps 20 fF | 1.076 | yes | 14 | ss -40 C 1.08 V 410 ps 20 fF | 1.076 | yes | 24 |
| `etlow_mux2_1/A1/A0&S` | fall | sf -40 C 1.08 V 410 ps 20 fF | 1.557 | 0 | 1.557 | ss -40 C 1.08 V 410 ps 20 fF | 1.354 | no | 14 | sf -40 C 1.08 V 410 ps 20 fF | 1.557 | yes | 30 |
| `etlow_mux2_1/S/!A0&A1` | rise | ss -40 C 1.08 V 410 ps 20 fF | 0.9884 | 0 | 0.9884 | ss -40 C 1.08 V 410 ps 20 fF | 0.9884 | yes | 14 | ss -40 C 1.08 V 410 ps 20 fF | 0.9884 | yes | 24 |
| `etlow_mux2_1/S/!A0&A1` | fall | sf -40 C 1.08 V 410 ps 20 fF | 1.289 | 0 | 1.289 | ss -40 C 1.08 V 410 ps 20 fF | 1.134 | no | 14 | sf -40 C 1.08 V 410 ps 20 fF | 1.289 | yes | 30 |
| `etlow_mux2_1/S/A0&!A1` | rise | sf -40 C 1.08 V 410 ps 20 fF | 1.723 | 0 | 1.723 | ss -40 C 1.08 V 410 ps 20 fF | 1.511 | no | 14 | sf -40 C 1.08 V 410 ps 20 fF | 1.723 | yes | 31 |
| `etlow_mux2_1/S/A0&!A1` | fall | sf -40 C 1.08 V 410 ps 20 fF | 1.336 | 0 | 1.336 | ss -40 C 1.08 V 410 ps 20 fF | 1.27 | no | 14 | sf -40 C 1.08 V 410 ps 20 fF | 1.336 | yes | 31 |

OFAT misses at `mid`, with each factor where OFAT left the worst corner and the change of delay that its level makes at the worst corner:

- `etlow_inv_1/A` fall: temperature 125 C instead of -40 C, -6.8 % at the worst corner.
- `etlow_inv_4/A` fall: temperature 25 C instead of -40 C, -3.1 % at the worst corner; process ss instead of fs, -4.1 % at the worst corner.
- `etlow_buf_1/A` rise: process ss instead of sf, -2.4 % at the worst corner.
- `etlow_buf_1/A` fall: process ss instead of sf, -2.7 % at the worst corner.
- `etlow_nand2_1/A/B` fall: temperature 125 C instead of -40 C, -6.1 % at the worst corner.
- `etlow_nand2_1/B/A` fall: temperature 125 C instead of -40 C, -5.2 % at the worst corner.
- `etlow_nor3_1/A/!B&!C` fall: temperature 125 C instead of -40 C, -4.3 % at the worst corner; process ss instead of fs, -5.0 % at the worst corner.
- `etlow_a21oi_1/B1/!A1&!A2` fall: temperature 125 C instead of -40 C, -4.4 % at the worst corner.
- `etlow_a21oi_1/B1/!A1&A2` fall: temperature 125 C instead of -40 C, -4.3 % at the worst corner.
- `etlow_a21oi_1/B1/A1&!A2` fall: temperature 125 C instead of -40 C, -4.1 % at the worst corner.
- `etlow_mux2_1/A0/!A1&!S` fall: process ss instead of sf, -13.3 % at the worst corner.
- `etlow_mux2_1/A0/A1&!S` fall: process ss instead of sf, -13.3 % at the worst corner.
- `etlow_mux2_1/A1/!A0&S` fall: process ss instead of sf, -13.0 % at the worst corner.
- `etlow_mux2_1/A1/A0&S` fall: process ss instead of sf, -13.0 % at the worst corner.
- `etlow_mux2_1/S/!A0&A1` fall: process ss instead of sf, -12.0 % at the worst corner.
- `etlow_mux2_1/S/A0&!A1` rise: process ss instead of sf, -12.3 % at the worst corner.
- `etlow_mux2_1/S/A0&!A1` fall: process ss instead of sf, -4.9 % at the worst corner.

## `near` (supply levels 0.72, 0.8, 0.88 V)

| Arc | Edge | Factorial worst | ns | Ties | Alone ns | ofat corner | ns | hit | runs | adaptive corner | ns | hit | runs |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| `etlow_inv_1/A` | rise | sf -40 C 0.72 V 54 ps 20 fF | 258.1 | 2 | 258.1 | sf -40 C 0.72 V 2200 ps 20 fF | 257.9 | yes | 14 | sf -40 C 0.72 V 54 ps 20 fF | 258.1 | yes | 29 |
| `etlow_inv_1/A` | fall | fs -40 C 0.72 V 2200 ps 20 fF | 15.1 | 0 | 15.1 | fs -40 C 0.72 V 2200 ps 20 fF | 15.1 | yes | 14 | fs -40 C 0.72 V 2200 ps 20 fF | 15.1 | yes | 23 |
| `etlow_inv_4/A` | rise | sf -40 C 0.72 V 2200 ps 80 fF | 258.2 | 2 | 258.2 | sf -40 C 0.72 V 2200 ps 80 fF | 258.2 | yes | 14 | sf -40 C 0.72 V 2200 ps 80 fF | 258.2 | yes | 23 |
| `etlow_inv_4/A` | fall | fs -40 C 0.72 V 2200 ps 80 fF | 15.39 | 0 | 15.39 | fs -40 C 0.72 V 2200 ps 80 fF | 15.39 | yes | 14 | fs -40 C 0.72 V 2200 ps 80 fF | 15.39 | yes | 23 |
| `etlow_buf_1/A` | rise | sf -40 C 0.72 V 2200 ps 20 fF | 260.1 | 2 | 260.1 | ss -40 C 0.72 V 2200 ps 20 fF | 129.9 | no | 14 | sf -40 C 0.72 V 2200 ps 20 fF | 260.1 | yes | 23 |
| `etlow_buf_1/A` | fall | sf -40 C 0.72 V 54 ps 20 fF | 135.8 | 0 | 135.8 | sf -40 C 0.72 V 2200 ps 20 fF | 134.8 | no | 14 | sf -40 C 0.72 V 54 ps 20 fF | 135.8 | yes | 39 |
| `etlow_nand2_1/A/B` | rise | sf -40 C 0.72 V 54 ps 20 fF | 316.9 | 1 | 316.9 | sf -40 C 0.72 V 2200 ps 20 fF | 313.1 | no | 14 | sf -40 C 0.72 V 54 ps 20 fF | 316.9 | yes | 29 |
| `etlow_nand2_1/A/B` | fall | fs -40 C 0.72 V 2200 ps 20 fF | 17.31 | 0 | 17.31 | fs -40 C 0.72 V 2200 ps 20 fF | 17.31 | yes | 14 | fs -40 C 0.72 V 2200 ps 20 fF | 17.31 | yes | 23 |
| `etlow_nand2_1/B/A` | rise | sf -40 C 0.72 V 54 ps 20 fF | 362.8 | 1 | 362.8 | sf -40 C 0.72 V 2200 ps 20 fF | 360.2 | no | 14 | sf -40 C 0.72 V 54 ps 20 fF | 362.8 | yes | 29 |
| `etlow_nand2_1/B/A` | fall | fs -40 C 0.72 V 2200 ps 20 fF | 18.29 | 0 | 18.29 | fs -40 C 0.72 V 2200 ps 20 fF | 18.29 | yes | 14 | fs -40 C 0.72 V 2200 ps 20 fF | 18.29 | yes | 23 |
| `etlow_nor3_1/A/!B&!C` | rise | sf -40 C 0.72 V 54 ps 20 fF | 485.2 | 1 | 485.2 | sf -40 C 0.72 V 2200 ps 20 fF | 481.7 | no | 14 | sf -40 C 0.72 V 54 ps 20 fF | 485.2 | yes | 29 |
| `etlow_nor3_1/A/!B&!C` | fall | fs -40 C 0.72 V 2200 ps 20 fF | 28.23 | 0 | 28.23 | fs -40 C 0.72 V 2200 ps 20 fF | 28.23 | yes | 14 | fs -40 C 0.72 V 2200 ps 20 fF | 28.23 | yes | 23 |
| `etlow_nor3_1/B/!A&!C` | rise | sf -40 C 0.72 V 54 ps 20 fF | 566.8 | 2 | 566.8 | sf -40 C 0.72 V 2200 ps 20 fF | 564.9 | yes | 14 | sf -40 C 0.72 V 54 ps 20 fF | 566.8 | yes | 29 |
| `etlow_nor3_1/B/!A&!C` | fall | fs -40 C 0.72 V 2200 ps 20 fF | 33.67 | 0 | 33.67 | fs 125 C 0.72 V 2200 ps 20 fF | 8.924 | no | 14 | fs -40 C 0.72 V 2200 ps 20 fF | 33.67 | yes | 23 |
| `etlow_nor3_1/C/!A&!B` | rise | sf -40 C 0.72 V 2200 ps 20 fF | 584.4 | 2 | 584.4 | sf -40 C 0.72 V 2200 ps 20 fF | 584.4 | yes | 14 | sf -40 C 0.72 V 2200 ps 20 fF | 584.4 | yes | 23 |
| `etlow_nor3_1/C/!A&!B` | fall | fs -40 C 0.72 V 2200 ps 20 fF | 37.69 | 0 | 37.69 | fs 125 C 0.72 V 2200 ps 20 fF | 11.32 | no | 14 | fs -40 C 0.72 V 2200 ps 20 fF | 37.69 | yes | 23 |
| `etlow_a21oi_1/A1/A2&!B1` | rise | sf -40 C 0.72 V 344.7 ps 20 fF | 630.8 | 1 | 630.8 | sf -40 C 0.72 V 2200 ps 20 fF | 626.7 | no | 14 | sf -40 C 0.72 V 344.7 ps 20 fF | 630.8 | yes | 29 |
| `etlow_a21oi_1/A1/A2&!B1` | fall | fs -40 C 0.72 V 2200 ps 20 fF | 31.17 | 0 | 31.17 | fs -40 C 0.72 V 2200 ps 20 fF | 31.17 | yes | 14 | fs -40 C 0.72 V 2200 ps 20 fF | 31.17 | yes | 23 |
| `etlow_a21oi_1/A2/A1&!B1` | rise | sf -40 C 0.72 V 54 ps 20 fF | 684 | 2 | 684 | sf -40 C 0.72 V 2200 ps 20 fF | 680.7 | yes | 14 | sf -40 C 0.72 V 54 ps 20 fF | 684 | yes | 29 |
| `etlow_a21oi_1/A2/A1&!B1` | fall | fs -40 C 0.72 V 2200 ps 20 fF | 32.2 | 0 | 32.2 | fs -40 C 0.72 V 2200 ps 20 fF | 32.2 | yes | 14 | fs -40 C 0.72 V 2200 ps 20 fF | 32.2 | yes | 23 |
| `etlow_a21oi_1/B1/!A1&!A2` | rise | sf -40 C 0.72 V 54 ps 20 fF | 348.2 | 2 | 348.2 | sf -40 C 0.72 V 2200 ps 20 fF | 346.6 | yes | 14 | sf -40 C 0.72 V 54 ps 20 fF | 348.2 | yes | 29 |
| `etlow_a21oi_1/B1/!A1&!A2` | fall | fs -40 C 0.72 V 2200 ps 20 fF | 25.53 | 0 | 25.53 | fs -40 C 0.72 V 2200 ps 20 fF | 25.53 | yes | 14 | fs -40 C 0.72 V 2200 ps 20 fF | 25.53 | yes | 23 |
| `etlow_a21oi_1/B1/!A1&A2` | rise | sf -40 C 0.72 V 54 ps 20 fF | 563.9 | 1 | 563.9 | sf -40 C 0.72 V 2200 ps 20 fF | 560.8 | no | 14 | sf -40 C 0.72 V 54 ps 20 fF | 563.9 | yes | 29 |
| `etlow_a21oi_1/B1/!A1&A2` | fall | fs -40 C 0.72 V 2200 ps 20 fF | 25.57 | 0 | 25.57 | fs -40 C 0.72 V 2200 ps 20 fF | 25.57 | yes | 14 | fs -40 C 0.72 V 2200 ps 20 fF | 25.57 | yes | 23 |
| `etlow_a21oi_1/B1/A1&!A2` | rise | sf -40 C 0.72 V 54 ps 20 fF | 620.9 | 2 | 620.9 | sf -40 C 0.72 V 2200 ps 20 fF | 618.1 | yes | 14 | sf -40 C 0.72 V 54 ps 20 fF | 620.9 | yes | 29 |
| `etlow_a21oi_1/B1/A1&!A2` | fall | fs -40 C 0.72 V 2200 ps 20 fF | 25.57 | 0 | 25.57 | fs -40 C 0.72 V 2200 ps 20 fF | 25.57 | yes | 14 | fs -40 C 0.72 V 2200 ps 20 fF | 25.57 | yes | 23 |
| `etlow_mux2_1/A0/!A1&!S` | rise | sf -40 C 0.72 V 2200 ps 20 fF | 265.1 | 0 | 265.1 | ss -40 C 0.72 V 2200 ps 20 fF | 149.7 | no | 14 | sf -40 C 0.72 V 2200 ps 20 fF | 265.1 | yes | 23 |
| `etlow_mux2_1/A0/!A1&!S` | fall | sf -40 C 0.72 V 54 ps 20 fF | 315.4 | 2 | 315.4 | sf -40 C 0.72 V 2200 ps 20 fF | 314.8 | yes | 14 | sf -40 C 0.72 V 54 ps 20 fF | 315.4 | yes | 29 |
| `etlow_mux2_1/A0/A1&!S` | rise | sf -40 C 0.72 V 2200 ps 20 fF | 265.1 | 0 | 265.1 | ss -40 C 0.72 V 2200 ps 20 fF | 149.8 | no | 14 | sf -40 C 0.72 V 2200 ps 20 fF | 265.1 | yes | 23 |
| `etlow_mux2_1/A0/A1&!S` | fall | sf -40 C 0.72 V 54 ps 20 fF | 315.4 | 2 | 315.4 | sf -40 C 0.72 V 2200 ps 20 fF | 314.8 | yes | 14 | sf -40 C 0.72 V 54 ps 20 fF | 315.4 | yes | 29 |
| `etlow_mux2_1/A1/!A0&S` | rise | sf -40 C 0.72 V 2200 ps 20 fF | 261.2 | 0 | 261.2 | ss -40 C 0.72 V 2200 ps 20 fF | 135 | no | 14 | sf -40 C 0.72 V 2200 ps 20 fF | 261.2 | yes | 23 |
| `etlow_mux2_1/A1/!A0&S` | fall | sf -40 C 0.72 V 54 ps 20 fF | 318.4 | 2 | 318.4 | sf -40 C 0.72 V 2200 ps 20 fF | 317.8 | yes | 14 | sf -40 C 0.72 V 54 ps 20 fF | 318.4 | yes | 29 |
| `etlow_mux2_1/A1/A0&S` | rise | sf -40 C 0.72 V 2200 ps 20 fF | 261.2 | 0 | 261.2 | ss -40 C 0.72 V 2200 ps 20 fF | 135 | no | 14 | sf -40 C 0.72 V 2200 ps 20 fF | 261.2 | yes | 23 |
| `etlow_mux2_1/A1/A0&S` | fall | sf -40 C 0.72 V 54 ps 20 fF | 318.4 | 2 | 318.4 | sf -40 C 0.72 V 2200 ps 20 fF | 317.8 | yes | 14 | sf -40 C 0.72 V 54 ps 20 fF | 318.4 | yes | 29 |
| `etlow_mux2_1/S/!A0&A1` | rise | sf -40 C 0.72 V 2200 ps 20 fF | 260.5 | 2 | 260.5 | ss -40 C 0.72 V 2200 ps 20 fF | 132.5 | no | 14 | sf -40 C 0.72 V 2200 ps 20 fF | 260.5 | yes | 23 |
| `etlow_mux2_1/S/!A0&A1` | fall | sf -40 C 0.72 V 54 ps 20 fF | 297.6 | 0 | 297.6 | sf -40 C 0.72 V 2200 ps 20 fF | 279.5 | no | 14 | sf -40 C 0.72 V 54 ps 20 fF | 297.6 | yes | 29 |
| `etlow_mux2_1/S/A0&!A1` | rise | sf -40 C 0.72 V 54 ps 20 fF | 455.1 | 2 | 455.1 | sf -40 C 0.72 V 2200 ps 20 fF | 454.2 | yes | 14 | sf -40 C 0.72 V 54 ps 20 fF | 455.1 | yes | 29 |
| `etlow_mux2_1/S/A0&!A1` | fall | sf -40 C 0.72 V 2200 ps 20 fF | 287.4 | 0 | 287.4 | sf -40 C 0.72 V 2200 ps 20 fF | 287.4 | yes | 14 | sf -40 C 0.72 V 2200 ps 20 fF | 287.4 | yes | 23 |

OFAT misses at `near`, with each factor where OFAT left the worst corner and the change of delay that its level makes at the worst corner:

- `etlow_buf_1/A` rise: process ss instead of sf, -50.1 % at the worst corner.
- `etlow_buf_1/A` fall: slew 2200 ps instead of 54 ps, -0.7 % at the worst corner.
- `etlow_nand2_1/A/B` rise: slew 2200 ps instead of 54 ps, -1.2 % at the worst corner.
- `etlow_nand2_1/B/A` rise: slew 2200 ps instead of 54 ps, -0.7 % at the worst corner.
- `etlow_nor3_1/A/!B&!C` rise: slew 2200 ps instead of 54 ps, -0.7 % at the worst corner.
- `etlow_nor3_1/B/!A&!C` fall: temperature 125 C instead of -40 C, -73.5 % at the worst corner.
- `etlow_nor3_1/C/!A&!B` fall: temperature 125 C instead of -40 C, -70.0 % at the worst corner.
- `etlow_a21oi_1/A1/A2&!B1` rise: slew 2200 ps instead of 344.7 ps, -0.7 % at the worst corner.
- `etlow_a21oi_1/B1/!A1&A2` rise: slew 2200 ps instead of 54 ps, -0.6 % at the worst corner.
- `etlow_mux2_1/A0/!A1&!S` rise: process ss instead of sf, -43.5 % at the worst corner.
- `etlow_mux2_1/A0/A1&!S` rise: process ss instead of sf, -43.5 % at the worst corner.
- `etlow_mux2_1/A1/!A0&S` rise: process ss instead of sf, -48.3 % at the worst corner.
- `etlow_mux2_1/A1/A0&S` rise: process ss instead of sf, -48.3 % at the worst corner.
- `etlow_mux2_1/S/!A0&A1` rise: process ss instead of sf, -49.1 % at the worst corner.
- `etlow_mux2_1/S/!A0&A1` fall: slew 2200 ps instead of 54 ps, -6.1 % at the worst corner.

Ties with the factorial worst at `near`:

- `etlow_inv_1/A` rise: sf -40 C 0.72 V 344.7 ps 20 fF (258.1 ns); sf -40 C 0.72 V 2200 ps 20 fF (257.9 ns)
- `etlow_inv_4/A` rise: sf -40 C 0.72 V 54 ps 80 fF (258.1 ns); sf -40 C 0.72 V 344.7 ps 80 fF (258.2 ns)
- `etlow_buf_1/A` rise: sf -40 C 0.72 V 54 ps 20 fF (259.1 ns); sf -40 C 0.72 V 344.7 ps 20 fF (259.4 ns)
- `etlow_nand2_1/A/B` rise: sf -40 C 0.72 V 344.7 ps 20 fF (316.5 ns)
- `etlow_nand2_1/B/A` rise: sf -40 C 0.72 V 344.7 ps 20 fF (361.7 ns)
- `etlow_nor3_1/A/!B&!C` rise: sf -40 C 0.72 V 344.7 ps 20 fF (484.8 ns)
- `etlow_nor3_1/B/!A&!C` rise: sf -40 C 0.72 V 344.7 ps 20 fF (566.6 ns); sf -40 C 0.72 V 2200 ps 20 fF (564.9 ns)
- `etlow_nor3_1/C/!A&!B` rise: sf -40 C 0.72 V 54 ps 20 fF (584.1 ns); sf -40 C 0.72 V 344.7 ps 20 fF (584.2 ns)
- `etlow_a21oi_1/A1/A2&!B1` rise: sf -40 C 0.72 V 54 ps 20 fF (630.1 ns)
- `etlow_a21oi_1/A2/A1&!B1` rise: sf -40 C 0.72 V 344.7 ps 20 fF (682.6 ns); sf -40 C 0.72 V 2200 ps 20 fF (680.7 ns)
- `etlow_a21oi_1/B1/!A1&!A2` rise: sf -40 C 0.72 V 344.7 ps 20 fF (348 ns); sf -40 C 0.72 V 2200 ps 20 fF (346.6 ns)
- `etlow_a21oi_1/B1/!A1&A2` rise: sf -40 C 0.72 V 344.7 ps 20 fF (563.5 ns)
- `etlow_a21oi_1/B1/A1&!A2` rise: sf -40 C 0.72 V 344.7 ps 20 fF (620.6 ns); sf -40 C 0.72 V 2200 ps 20 fF (618.1 ns)
- `etlow_mux2_1/A0/!A1&!S` fall: sf -40 C 0.72 V 344.7 ps 20 fF (314.9 ns); sf -40 C 0.72 V 2200 ps 20 fF (314.8 ns)
- `etlow_mux2_1/A0/A1&!S` fall: sf -40 C 0.72 V 344.7 ps 20 fF (314.9 ns); sf -40 C 0.72 V 2200 ps 20 fF (314.8 ns)
- `etlow_mux2_1/A1/!A0&S` fall: sf -40 C 0.72 V 344.7 ps 20 fF (317.9 ns); sf -40 C 0.72 V 2200 ps 20 fF (317.8 ns)
- `etlow_mux2_1/A1/A0&S` fall: sf -40 C 0.72 V 344.7 ps 20 fF (317.9 ns); sf -40 C 0.72 V 2200 ps 20 fF (317.8 ns)
- `etlow_mux2_1/S/!A0&A1` rise: sf -40 C 0.72 V 54 ps 20 fF (259.6 ns); sf -40 C 0.72 V 344.7 ps 20 fF (259.7 ns)
- `etlow_mux2_1/S/A0&!A1` rise: sf -40 C 0.72 V 344.7 ps 20 fF (454.6 ns); sf -40 C 0.72 V 2200 ps 20 fF (454.2 ns)

## Slow and fast libraries against the factorial search

For every arc and edge, the slower of the two slow library corners (ss, supply 10 % low, -40 and 125 C) is compared with the factorial worst, and the faster of the two fast ones (ff, supply 10 % high) with the factorial best, each at the slew and load of that corner. A shortfall beyond the tie band is a finding and stands on the pending list under `study:corners:`.

| Supply | Library | Met | Short | Largest shortfall |
|---|---|---|---|---|
| `nom` | slow | 26 | 12 | +6.71 % (`etlow_nor3_1/B/!A&!C` rise) |
| `nom` | fast | 21 | 17 | +337.25 % (`etlow_inv_4/A` fall) |
| `mid` | slow | 5 | 33 | +36.62 % (`etlow_nor3_1/C/!A&!B` rise) |
| `mid` | fast | 20 | 18 | +77.37 % (`etlow_nand2_1/A/B` rise) |
| `near` | slow | 0 | 38 | +61.20 % (`etlow_nor3_1/A/!B&!C` rise) |
| `near` | fast | 15 | 23 | +262.52 % (`etlow_a21oi_1/A1/A2&!B1` rise) |

| Arc | Edge | Supply | Library | Factorial corner | ns | Closest library corner | ns | Shortfall |
|---|---|---|---|---|---|---|---|---|
| `etlow_inv_1/A` | rise | `nom` | slow | sf -40 C 1.62 V 250 ps 20 fF | 0.2145 | ss -40 C 1.62 V 250 ps 20 fF | 0.2112 | 1.51 % |
| `etlow_inv_4/A` | rise | `nom` | slow | sf -40 C 1.62 V 250 ps 80 fF | 0.2183 | ss -40 C 1.62 V 250 ps 80 fF | 0.2151 | 1.48 % |
| `etlow_nand2_1/A/B` | rise | `nom` | slow | sf -40 C 1.62 V 250 ps 20 fF | 0.2394 | ss -40 C 1.62 V 250 ps 20 fF | 0.2366 | 1.16 % |
| `etlow_nand2_1/B/A` | rise | `nom` | slow | sf -40 C 1.62 V 250 ps 20 fF | 0.2659 | ss -40 C 1.62 V 250 ps 20 fF | 0.2618 | 1.54 % |
| `etlow_nor3_1/A/!B&!C` | rise | `nom` | slow | sf -40 C 1.62 V 250 ps 20 fF | 0.2038 | ss -40 C 1.62 V 250 ps 20 fF | 0.1967 | 3.45 % |
| `etlow_nor3_1/B/!A&!C` | rise | `nom` | slow | sf -40 C 1.62 V 250 ps 20 fF | 0.2521 | ss -40 C 1.62 V 250 ps 20 fF | 0.2352 | 6.71 % |
| `etlow_nor3_1/C/!A&!B` | rise | `nom` | slow | sf -40 C 1.62 V 250 ps 20 fF | 0.2643 | ss -40 C 1.62 V 250 ps 20 fF | 0.2474 | 6.38 % |
| `etlow_a21oi_1/A1/A2&!B1` | rise | `nom` | slow | sf -40 C 1.62 V 250 ps 20 fF | 0.2664 | ss -40 C 1.62 V 250 ps 20 fF | 0.2514 | 5.63 % |
| `etlow_a21oi_1/A2/A1&!B1` | rise | `nom` | slow | sf -40 C 1.62 V 250 ps 20 fF | 0.2835 | ss -40 C 1.62 V 250 ps 20 fF | 0.2669 | 5.86 % |
| `etlow_a21oi_1/B1/!A1&!A2` | rise | `nom` | slow | sf -40 C 1.62 V 250 ps 20 fF | 0.2063 | ss -40 C 1.62 V 250 ps 20 fF | 0.2017 | 2.26 % |
| `etlow_a21oi_1/B1/!A1&A2` | rise | `nom` | slow | sf -40 C 1.62 V 250 ps 20 fF | 0.234 | ss -40 C 1.62 V 250 ps 20 fF | 0.2276 | 2.75 % |
| `etlow_a21oi_1/B1/A1&!A2` | rise | `nom` | slow | sf -40 C 1.62 V 250 ps 20 fF | 0.2545 | ss -40 C 1.62 V 250 ps 20 fF | 0.2468 | 3.01 % |
| `etlow_inv_1/A` | rise | `nom` | fast | fs 125 C 1.98 V 250 ps 0.5 fF | -0.01522 | ff 125 C 1.98 V 250 ps 0.5 fF | -0.007823 | 48.60 % |
| `etlow_inv_1/A` | fall | `nom` | fast | sf -40 C 1.98 V 250 ps 0.5 fF | 0.008209 | ff -40 C 1.98 V 250 ps 0.5 fF | 0.01808 | 120.21 % |
| `etlow_inv_4/A` | rise | `nom` | fast | fs 125 C 1.98 V 250 ps 0.5 fF | -0.01969 | ff 125 C 1.98 V 250 ps 0.5 fF | -0.01194 | 39.38 % |
| `etlow_inv_4/A` | fall | `nom` | fast | sf -40 C 1.98 V 250 ps 0.5 fF | 0.003199 | ff -40 C 1.98 V 250 ps 0.5 fF | 0.01399 | 337.25 % |
| `etlow_nand2_1/A/B` | rise | `nom` | fast | fs 125 C 1.98 V 250 ps 0.5 fF | 0.007968 | ff 125 C 1.98 V 250 ps 0.5 fF | 0.01516 | 90.29 % |
| `etlow_nand2_1/A/B` | fall | `nom` | fast | sf -40 C 1.98 V 250 ps 0.5 fF | 0.006807 | ff -40 C 1.98 V 250 ps 0.5 fF | 0.01527 | 124.28 % |
| `etlow_nand2_1/B/A` | rise | `nom` | fast | fs 125 C 1.98 V 3.8 ps 0.5 fF | 0.02004 | ff 125 C 1.98 V 3.8 ps 0.5 fF | 0.0204 | 1.82 % |
| `etlow_nor3_1/A/!B&!C` | rise | `nom` | fast | fs 125 C 1.98 V 250 ps 0.5 fF | -0.03718 | ff 125 C 1.98 V 250 ps 0.5 fF | -0.03532 | 5.00 % |
| `etlow_nor3_1/B/!A&!C` | fall | `nom` | fast | sf -40 C 1.98 V 3.8 ps 0.5 fF | 0.08971 | ff -40 C 1.98 V 3.8 ps 0.5 fF | 0.09329 | 3.98 % |
| `etlow_nor3_1/C/!A&!B` | fall | `nom` | fast | sf -40 C 1.98 V 3.8 ps 0.5 fF | 0.1225 | ff -40 C 1.98 V 3.8 ps 0.5 fF | 0.1297 | 5.89 % |
| `etlow_a21oi_1/A1/A2&!B1` | rise | `nom` | fast | fs 125 C 1.98 V 250 ps 0.5 fF | 0.0008859 | ff 125 C 1.98 V 250 ps 0.5 fF | 0.003192 | 260.34 % |
| `etlow_a21oi_1/A1/A2&!B1` | fall | `nom` | fast | sf -40 C 1.98 V 3.8 ps 0.5 fF | 0.04191 | ff -40 C 1.98 V 3.8 ps 0.5 fF | 0.0432 | 3.08 % |
| `etlow_a21oi_1/A2/A1&!B1` | rise | `nom` | fast | fs 125 C 1.98 V 250 ps 0.5 fF | 0.01733 | ff 125 C 1.98 V 250 ps 0.5 fF | 0.02043 | 17.89 % |
| `etlow_a21oi_1/A2/A1&!B1` | fall | `nom` | fast | sf -40 C 1.98 V 3.8 ps 0.5 fF | 0.0461 | ff -40 C 1.98 V 3.8 ps 0.5 fF | 0.04722 | 2.43 % |
| `etlow_a21oi_1/B1/!A1&!A2` | rise | `nom` | fast | fs 125 C 1.98 V 250 ps 0.5 fF | -0.03073 | ff 125 C 1.98 V 250 ps 0.5 fF | -0.0281 | 8.55 % |
| `etlow_a21oi_1/B1/!A1&A2` | rise | `nom` | fast | fs 125 C 1.98 V 250 ps 0.5 fF | -0.02496 | ff 125 C 1.98 V 250 ps 0.5 fF | -0.02185 | 12.47 % |
| `etlow_a21oi_1/B1/A1&!A2` | rise | `nom` | fast | fs 125 C 1.98 V 250 ps 0.5 fF | 0.0005525 | ff 125 C 1.98 V 250 ps 0.5 fF | 0.002126 | 284.77 % |
| `etlow_inv_1/A` | rise | `mid` | slow | sf -40 C 1.08 V 410 ps 20 fF | 0.9968 | ss -40 C 1.08 V 410 ps 20 fF | 0.8473 | 15.00 % |
| `etlow_inv_1/A` | fall | `mid` | slow | fs -40 C 1.08 V 410 ps 20 fF | 0.5713 | ss -40 C 1.08 V 410 ps 20 fF | 0.5478 | 4.12 % |
| `etlow_inv_4/A` | rise | `mid` | slow | sf -40 C 1.08 V 410 ps 80 fF | 1.014 | ss -40 C 1.08 V 410 ps 80 fF | 0.8638 | 14.79 % |
| `etlow_inv_4/A` | fall | `mid` | slow | fs -40 C 1.08 V 410 ps 80 fF | 0.5879 | ss -40 C 1.08 V 410 ps 80 fF | 0.5637 | 4.11 % |
| `etlow_buf_1/A` | rise | `mid` | slow | sf -40 C 1.08 V 410 ps 20 fF | 0.9195 | ss -40 C 1.08 V 410 ps 20 fF | 0.8972 | 2.42 % |
| `etlow_buf_1/A` | fall | `mid` | slow | sf -40 C 1.08 V 410 ps 20 fF | 0.9178 | ss -40 C 1.08 V 410 ps 20 fF | 0.8929 | 2.72 % |
| `etlow_nand2_1/A/B` | rise | `mid` | slow | sf -40 C 1.08 V 410 ps 20 fF | 1.161 | ss -40 C 1.08 V 410 ps 20 fF | 0.9647 | 16.92 % |
| `etlow_nand2_1/A/B` | fall | `mid` | slow | fs -40 C 1.08 V 410 ps 20 fF | 0.5775 | ss -40 C 1.08 V 410 ps 20 fF | 0.5504 | 4.69 % |
| `etlow_nand2_1/B/A` | rise | `mid` | slow | sf -40 C 1.08 V 410 ps 20 fF | 1.316 | ss -40 C 1.08 V 410 ps 20 fF | 1.06 | 19.46 % |
| `etlow_nand2_1/B/A` | fall | `mid` | slow | fs -40 C 1.08 V 410 ps 20 fF | 0.5895 | ss -40 C 1.08 V 410 ps 20 fF | 0.5578 | 5.37 % |
| `etlow_nor3_1/A/!B&!C` | rise | `mid` | slow | sf -40 C 1.08 V 410 ps 20 fF | 1.678 | ss -40 C 1.08 V 410 ps 20 fF | 1.076 | 35.86 % |
| `etlow_nor3_1/A/!B&!C` | fall | `mid` | slow | fs -40 C 1.08 V 410 ps 20 fF | 0.803 | ss -40 C 1.08 V 410 ps 20 fF | 0.7625 | 5.04 % |
| `etlow_nor3_1/B/!A&!C` | rise | `mid` | slow | sf -40 C 1.08 V 410 ps 20 fF | 2.166 | ss -40 C 1.08 V 410 ps 20 fF | 1.379 | 36.35 % |
| `etlow_nor3_1/B/!A&!C` | fall | `mid` | slow | fs 125 C 1.08 V 410 ps 20 fF | 1.069 | ss 125 C 1.08 V 410 ps 20 fF | 1.022 | 4.37 % |
| `etlow_nor3_1/C/!A&!B` | rise | `mid` | slow | sf -40 C 1.08 V 410 ps 20 fF | 2.354 | ss -40 C 1.08 V 410 ps 20 fF | 1.492 | 36.62 % |
| `etlow_nor3_1/C/!A&!B` | fall | `mid` | slow | fs 125 C 1.08 V 410 ps 20 fF | 1.327 | ss 125 C 1.08 V 410 ps 20 fF | 1.227 | 7.56 % |
| `etlow_a21oi_1/A1/A2&!B1` | rise | `mid` | slow | sf -40 C 1.08 V 410 ps 20 fF | 2.064 | ss -40 C 1.08 V 410 ps 20 fF | 1.383 | 33.02 % |
| `etlow_a21oi_1/A1/A2&!B1` | fall | `mid` | slow | fs 125 C 1.08 V 410 ps 20 fF | 0.9037 | ss 125 C 1.08 V 410 ps 20 fF | 0.8627 | 4.55 % |
| `etlow_a21oi_1/A2/A1&!B1` | rise | `mid` | slow | sf -40 C 1.08 V 410 ps 20 fF | 2.245 | ss -40 C 1.08 V 410 ps 20 fF | 1.47 | 34.51 % |
| `etlow_a21oi_1/A2/A1&!B1` | fall | `mid` | slow | fs 125 C 1.08 V 410 ps 20 fF | 0.9131 | ss 125 C 1.08 V 410 ps 20 fF | 0.8694 | 4.79 % |
| `etlow_a21oi_1/B1/!A1&!A2` | rise | `mid` | slow | sf -40 C 1.08 V 410 ps 20 fF | 1.236 | ss -40 C 1.08 V 410 ps 20 fF | 0.9195 | 25.61 % |
| `etlow_a21oi_1/B1/!A1&!A2` | fall | `mid` | slow | fs -40 C 1.08 V 410 ps 20 fF | 0.7473 | ss -40 C 1.08 V 410 ps 20 fF | 0.7087 | 5.17 % |
| `etlow_a21oi_1/B1/!A1&A2` | rise | `mid` | slow | sf -40 C 1.08 V 410 ps 20 fF | 1.714 | ss -40 C 1.08 V 410 ps 20 fF | 1.162 | 32.23 % |
| `etlow_a21oi_1/B1/!A1&A2` | fall | `mid` | slow | fs -40 C 1.08 V 410 ps 20 fF | 0.7499 | ss -40 C 1.08 V 410 ps 20 fF | 0.7102 | 5.30 % |
| `etlow_a21oi_1/B1/A1&!A2` | rise | `mid` | slow | sf -40 C 1.08 V 410 ps 20 fF | 1.911 | ss -40 C 1.08 V 410 ps 20 fF | 1.26 | 34.04 % |
| `etlow_a21oi_1/B1/A1&!A2` | fall | `mid` | slow | fs -40 C 1.08 V 410 ps 20 fF | 0.7502 | ss -40 C 1.08 V 410 ps 20 fF | 0.7106 | 5.28 % |
| `etlow_mux2_1/A0/!A1&!S` | fall | `mid` | slow | sf -40 C 1.08 V 410 ps 20 fF | 1.538 | ss -40 C 1.08 V 410 ps 20 fF | 1.334 | 13.26 % |
| `etlow_mux2_1/A0/A1&!S` | fall | `mid` | slow | sf -40 C 1.08 V 410 ps 20 fF | 1.538 | ss -40 C 1.08 V 410 ps 20 fF | 1.334 | 13.26 % |
| `etlow_mux2_1/A1/!A0&S` | fall | `mid` | slow | sf -40 C 1.08 V 410 ps 20 fF | 1.557 | ss -40 C 1.08 V 410 ps 20 fF | 1.354 | 13.03 % |
| `etlow_mux2_1/A1/A0&S` | fall | `mid` | slow | sf -40 C 1.08 V 410 ps 20 fF | 1.557 | ss -40 C 1.08 V 410 ps 20 fF | 1.354 | 13.03 % |
| `etlow_mux2_1/S/!A0&A1` | fall | `mid` | slow | sf -40 C 1.08 V 410 ps 20 fF | 1.289 | ss -40 C 1.08 V 410 ps 20 fF | 1.134 | 12.05 % |
| `etlow_mux2_1/S/A0&!A1` | rise | `mid` | slow | sf -40 C 1.08 V 410 ps 20 fF | 1.723 | ss -40 C 1.08 V 410 ps 20 fF | 1.511 | 12.33 % |
| `etlow_mux2_1/S/A0&!A1` | fall | `mid` | slow | sf -40 C 1.08 V 410 ps 20 fF | 1.336 | ss -40 C 1.08 V 410 ps 20 fF | 1.27 | 4.93 % |
| `etlow_inv_1/A` | rise | `mid` | fast | fs 125 C 1.32 V 410 ps 0.5 fF | -0.02049 | ff 125 C 1.32 V 410 ps 0.5 fF | -0.006291 | 69.30 % |
| `etlow_inv_4/A` | rise | `mid` | fast | fs 125 C 1.32 V 410 ps 0.5 fF | -0.02571 | ff 125 C 1.32 V 410 ps 0.5 fF | -0.01156 | 55.05 % |
| `etlow_nand2_1/A/B` | rise | `mid` | fast | fs 125 C 1.32 V 410 ps 0.5 fF | 0.01663 | ff 125 C 1.32 V 410 ps 0.5 fF | 0.0295 | 77.37 % |
| `etlow_nand2_1/B/A` | rise | `mid` | fast | fs 125 C 1.32 V 8.6 ps 0.5 fF | 0.03213 | ff 125 C 1.32 V 8.6 ps 0.5 fF | 0.03321 | 3.35 % |
| `etlow_nor3_1/A/!B&!C` | rise | `mid` | fast | fs 125 C 1.32 V 410 ps 0.5 fF | -0.04091 | ff 125 C 1.32 V 410 ps 0.5 fF | -0.03512 | 14.15 % |
| `etlow_nor3_1/A/!B&!C` | fall | `mid` | fast | sf -40 C 1.32 V 8.6 ps 0.5 fF | 0.05541 | ff -40 C 1.32 V 8.6 ps 0.5 fF | 0.05623 | 1.48 % |
| `etlow_nor3_1/B/!A&!C` | fall | `mid` | fast | sf -40 C 1.32 V 8.6 ps 0.5 fF | 0.1041 | ff -40 C 1.32 V 8.6 ps 0.5 fF | 0.1292 | 24.08 % |
| `etlow_nor3_1/C/!A&!B` | fall | `mid` | fast | sf -40 C 1.08 V 8.6 ps 0.5 fF | 0.1149 | ff -40 C 1.32 V 8.6 ps 0.5 fF | 0.1687 | 46.77 % |
| `etlow_a21oi_1/A1/A2&!B1` | rise | `mid` | fast | fs 125 C 1.32 V 410 ps 0.5 fF | 0.02846 | ff 125 C 1.32 V 410 ps 0.5 fF | 0.03261 | 14.56 % |
| `etlow_a21oi_1/A1/A2&!B1` | fall | `mid` | fast | sf -40 C 1.32 V 8.6 ps 0.5 fF | 0.05998 | ff -40 C 1.32 V 8.6 ps 0.5 fF | 0.07241 | 20.72 % |
| `etlow_a21oi_1/A2/A1&!B1` | rise | `mid` | fast | fs 125 C 1.32 V 8.6 ps 0.5 fF | 0.04388 | ff 125 C 1.32 V 8.6 ps 0.5 fF | 0.04427 | 0.89 % |
| `etlow_a21oi_1/A2/A1&!B1` | fall | `mid` | fast | sf -40 C 1.32 V 8.6 ps 0.5 fF | 0.0666 | ff -40 C 1.32 V 8.6 ps 0.5 fF | 0.0789 | 18.47 % |
| `etlow_a21oi_1/B1/!A1&!A2` | rise | `mid` | fast | fs 125 C 1.32 V 410 ps 0.5 fF | -0.03275 | ff 125 C 1.32 V 410 ps 0.5 fF | -0.02629 | 19.73 % |
| `etlow_a21oi_1/B1/!A1&!A2` | fall | `mid` | fast | sf -40 C 1.32 V 8.6 ps 0.5 fF | 0.03813 | ff -40 C 1.32 V 8.6 ps 0.5 fF | 0.03853 | 1.07 % |
| `etlow_a21oi_1/B1/!A1&A2` | rise | `mid` | fast | fs 125 C 1.32 V 410 ps 0.5 fF | -0.02616 | ff 125 C 1.32 V 410 ps 0.5 fF | -0.0193 | 26.22 % |
| `etlow_a21oi_1/B1/!A1&A2` | fall | `mid` | fast | sf -40 C 1.32 V 8.6 ps 0.5 fF | 0.03825 | ff -40 C 1.32 V 8.6 ps 0.5 fF | 0.03884 | 1.55 % |
| `etlow_a21oi_1/B1/A1&!A2` | rise | `mid` | fast | fs 125 C 1.32 V 410 ps 0.5 fF | 0.01811 | ff 125 C 1.32 V 410 ps 0.5 fF | 0.0231 | 27.56 % |
| `etlow_a21oi_1/B1/A1&!A2` | fall | `mid` | fast | sf -40 C 1.32 V 8.6 ps 0.5 fF | 0.03894 | ff -40 C 1.32 V 8.6 ps 0.5 fF | 0.03936 | 1.08 % |
| `etlow_inv_1/A` | rise | `near` | slow | sf -40 C 0.72 V 54 ps 20 fF | 258.1 | ss -40 C 0.72 V 54 ps 20 fF | 123.5 | 52.17 % |
| `etlow_inv_1/A` | fall | `near` | slow | fs -40 C 0.72 V 2200 ps 20 fF | 15.1 | ss -40 C 0.72 V 2200 ps 20 fF | 9.709 | 35.69 % |
| `etlow_inv_4/A` | rise | `near` | slow | sf -40 C 0.72 V 2200 ps 80 fF | 258.2 | ss -40 C 0.72 V 2200 ps 80 fF | 125.3 | 51.47 % |
| `etlow_inv_4/A` | fall | `near` | slow | fs -40 C 0.72 V 2200 ps 80 fF | 15.39 | ss -40 C 0.72 V 2200 ps 80 fF | 10 | 35.04 % |
| `etlow_buf_1/A` | rise | `near` | slow | sf -40 C 0.72 V 2200 ps 20 fF | 260.1 | ss -40 C 0.72 V 2200 ps 20 fF | 129.9 | 50.07 % |
| `etlow_buf_1/A` | fall | `near` | slow | sf -40 C 0.72 V 54 ps 20 fF | 135.8 | ss -40 C 0.72 V 54 ps 20 fF | 84.79 | 37.54 % |
| `etlow_nand2_1/A/B` | rise | `near` | slow | sf -40 C 0.72 V 54 ps 20 fF | 316.9 | ss -40 C 0.72 V 54 ps 20 fF | 141 | 55.50 % |
| `etlow_nand2_1/A/B` | fall | `near` | slow | fs -40 C 0.72 V 2200 ps 20 fF | 17.31 | ss -40 C 0.72 V 2200 ps 20 fF | 10.91 | 36.94 % |
| `etlow_nand2_1/B/A` | rise | `near` | slow | sf -40 C 0.72 V 54 ps 20 fF | 362.8 | ss -40 C 0.72 V 54 ps 20 fF | 155.6 | 57.11 % |
| `etlow_nand2_1/B/A` | fall | `near` | slow | fs -40 C 0.72 V 2200 ps 20 fF | 18.29 | ss -40 C 0.72 V 2200 ps 20 fF | 11.59 | 36.63 % |
| `etlow_nor3_1/A/!B&!C` | rise | `near` | slow | sf -40 C 0.72 V 54 ps 20 fF | 485.2 | ss -40 C 0.72 V 54 ps 20 fF | 188.3 | 61.20 % |
| `etlow_nor3_1/A/!B&!C` | fall | `near` | slow | fs -40 C 0.72 V 2200 ps 20 fF | 28.23 | ss -40 C 0.72 V 2200 ps 20 fF | 16.41 | 41.89 % |
| `etlow_nor3_1/B/!A&!C` | rise | `near` | slow | sf -40 C 0.72 V 54 ps 20 fF | 566.8 | ss -40 C 0.72 V 54 ps 20 fF | 223.5 | 60.58 % |
| `etlow_nor3_1/B/!A&!C` | fall | `near` | slow | fs -40 C 0.72 V 2200 ps 20 fF | 33.67 | ss -40 C 0.72 V 2200 ps 20 fF | 17.34 | 48.50 % |
| `etlow_nor3_1/C/!A&!B` | rise | `near` | slow | sf -40 C 0.72 V 2200 ps 20 fF | 584.4 | ss -40 C 0.72 V 2200 ps 20 fF | 234.6 | 59.86 % |
| `etlow_nor3_1/C/!A&!B` | fall | `near` | slow | fs -40 C 0.72 V 2200 ps 20 fF | 37.69 | ss -40 C 0.72 V 2200 ps 20 fF | 17.53 | 53.48 % |
| `etlow_a21oi_1/A1/A2&!B1` | rise | `near` | slow | sf -40 C 0.72 V 344.7 ps 20 fF | 630.8 | ss -40 C 0.72 V 344.7 ps 20 fF | 252.4 | 59.99 % |
| `etlow_a21oi_1/A1/A2&!B1` | fall | `near` | slow | fs -40 C 0.72 V 2200 ps 20 fF | 31.17 | ss -40 C 0.72 V 2200 ps 20 fF | 16.91 | 45.76 % |
| `etlow_a21oi_1/A2/A1&!B1` | rise | `near` | slow | sf -40 C 0.72 V 54 ps 20 fF | 684 | ss -40 C 0.72 V 54 ps 20 fF | 268.2 | 60.80 % |
| `etlow_a21oi_1/A2/A1&!B1` | fall | `near` | slow | fs -40 C 0.72 V 2200 ps 20 fF | 32.2 | ss -40 C 0.72 V 2200 ps 20 fF | 17.61 | 45.30 % |
| `etlow_a21oi_1/B1/!A1&!A2` | rise | `near` | slow | sf -40 C 0.72 V 54 ps 20 fF | 348.2 | ss -40 C 0.72 V 54 ps 20 fF | 145 | 58.35 % |
| `etlow_a21oi_1/B1/!A1&!A2` | fall | `near` | slow | fs -40 C 0.72 V 2200 ps 20 fF | 25.53 | ss -40 C 0.72 V 2200 ps 20 fF | 15.06 | 40.99 % |
| `etlow_a21oi_1/B1/!A1&A2` | rise | `near` | slow | sf -40 C 0.72 V 54 ps 20 fF | 563.9 | ss -40 C 0.72 V 54 ps 20 fF | 224.6 | 60.17 % |
| `etlow_a21oi_1/B1/!A1&A2` | fall | `near` | slow | fs -40 C 0.72 V 2200 ps 20 fF | 25.57 | ss -40 C 0.72 V 2200 ps 20 fF | 15.06 | 41.09 % |
| `etlow_a21oi_1/B1/A1&!A2` | rise | `near` | slow | sf -40 C 0.72 V 54 ps 20 fF | 620.9 | ss -40 C 0.72 V 54 ps 20 fF | 241.3 | 61.13 % |
| `etlow_a21oi_1/B1/A1&!A2` | fall | `near` | slow | fs -40 C 0.72 V 2200 ps 20 fF | 25.57 | ss -40 C 0.72 V 2200 ps 20 fF | 15.07 | 41.08 % |
| `etlow_mux2_1/A0/!A1&!S` | rise | `near` | slow | sf -40 C 0.72 V 2200 ps 20 fF | 265.1 | ss -40 C 0.72 V 2200 ps 20 fF | 149.7 | 43.51 % |
| `etlow_mux2_1/A0/!A1&!S` | fall | `near` | slow | sf -40 C 0.72 V 54 ps 20 fF | 315.4 | ss -40 C 0.72 V 54 ps 20 fF | 183.4 | 41.86 % |
| `etlow_mux2_1/A0/A1&!S` | rise | `near` | slow | sf -40 C 0.72 V 2200 ps 20 fF | 265.1 | ss -40 C 0.72 V 2200 ps 20 fF | 149.8 | 43.48 % |
| `etlow_mux2_1/A0/A1&!S` | fall | `near` | slow | sf -40 C 0.72 V 54 ps 20 fF | 315.4 | ss -40 C 0.72 V 54 ps 20 fF | 183.4 | 41.86 % |
| `etlow_mux2_1/A1/!A0&S` | rise | `near` | slow | sf -40 C 0.72 V 2200 ps 20 fF | 261.2 | ss -40 C 0.72 V 2200 ps 20 fF | 135 | 48.33 % |
| `etlow_mux2_1/A1/!A0&S` | fall | `near` | slow | sf -40 C 0.72 V 54 ps 20 fF | 318.4 | ss -40 C 0.72 V 54 ps 20 fF | 184.6 | 42.02 % |
| `etlow_mux2_1/A1/A0&S` | rise | `near` | slow | sf -40 C 0.72 V 2200 ps 20 fF | 261.2 | ss -40 C 0.72 V 2200 ps 20 fF | 135 | 48.33 % |
| `etlow_mux2_1/A1/A0&S` | fall | `near` | slow | sf -40 C 0.72 V 54 ps 20 fF | 318.4 | ss -40 C 0.72 V 54 ps 20 fF | 184.6 | 42.02 % |
| `etlow_mux2_1/S/!A0&A1` | rise | `near` | slow | sf -40 C 0.72 V 2200 ps 20 fF | 260.5 | ss -40 C 0.72 V 2200 ps 20 fF | 132.5 | 49.14 % |
| `etlow_mux2_1/S/!A0&A1` | fall | `near` | slow | sf -40 C 0.72 V 54 ps 20 fF | 297.6 | ss -40 C 0.72 V 54 ps 20 fF | 154.8 | 47.99 % |
| `etlow_mux2_1/S/A0&!A1` | rise | `near` | slow | sf -40 C 0.72 V 54 ps 20 fF | 455.1 | ss -40 C 0.72 V 54 ps 20 fF | 248.9 | 45.31 % |
| `etlow_mux2_1/S/A0&!A1` | fall | `near` | slow | sf -40 C 0.72 V 2200 ps 20 fF | 287.4 | ss -40 C 0.72 V 2200 ps 20 fF | 170.3 | 40.76 % |
| `etlow_inv_1/A` | rise | `near` | fast | fs 125 C 0.88 V 2200 ps 0.5 fF | -0.2906 | ff 125 C 0.88 V 2200 ps 0.5 fF | -0.1692 | 41.77 % |
| `etlow_inv_1/A` | fall | `near` | fast | sf 125 C 0.88 V 54 ps 0.5 fF | 0.09117 | ff 125 C 0.88 V 54 ps 0.5 fF | 0.09223 | 1.16 % |
| `etlow_inv_4/A` | rise | `near` | fast | fs 125 C 0.88 V 2200 ps 0.5 fF | -0.3172 | ff 125 C 0.88 V 2200 ps 0.5 fF | -0.1943 | 38.74 % |
| `etlow_inv_4/A` | fall | `near` | fast | sf 125 C 0.88 V 54 ps 0.5 fF | 0.08752 | ff 125 C 0.88 V 54 ps 0.5 fF | 0.08843 | 1.05 % |
| `etlow_nand2_1/A/B` | rise | `near` | fast | fs 125 C 0.88 V 2200 ps 0.5 fF | -0.1159 | ff 125 C 0.88 V 2200 ps 0.5 fF | 0.005789 | 104.99 % |
| `etlow_nand2_1/A/B` | fall | `near` | fast | sf 125 C 0.88 V 54 ps 0.5 fF | 0.1172 | ff 125 C 0.88 V 54 ps 0.5 fF | 0.1184 | 0.96 % |
| `etlow_nand2_1/B/A` | rise | `near` | fast | fs 125 C 0.88 V 54 ps 0.5 fF | 0.07437 | ff 125 C 0.88 V 54 ps 0.5 fF | 0.08038 | 8.08 % |
| `etlow_nand2_1/B/A` | fall | `near` | fast | sf 125 C 0.88 V 54 ps 0.5 fF | 0.1493 | ff 125 C 0.88 V 54 ps 0.5 fF | 0.1544 | 3.36 % |
| `etlow_nor3_1/A/!B&!C` | rise | `near` | fast | fs 125 C 0.88 V 2200 ps 0.5 fF | -0.443 | ff 125 C 0.88 V 2200 ps 0.5 fF | -0.3531 | 20.28 % |
| `etlow_nor3_1/B/!A&!C` | rise | `near` | fast | fs 125 C 0.88 V 2200 ps 0.5 fF | -0.0977 | ff 125 C 0.88 V 2200 ps 0.5 fF | -0.03354 | 65.67 % |
| `etlow_nor3_1/B/!A&!C` | fall | `near` | fast | sf -40 C 0.88 V 54 ps 0.5 fF | 0.2046 | ff -40 C 0.88 V 54 ps 0.5 fF | 0.3555 | 73.74 % |
| `etlow_nor3_1/C/!A&!B` | rise | `near` | fast | fs 125 C 0.88 V 2200 ps 0.5 fF | 0.1178 | ff 125 C 0.88 V 2200 ps 0.5 fF | 0.1925 | 63.48 % |
| `etlow_nor3_1/C/!A&!B` | fall | `near` | fast | sf -40 C 0.88 V 54 ps 0.5 fF | 0.1754 | ff -40 C 0.88 V 54 ps 0.5 fF | 0.3847 | 119.35 % |
| `etlow_a21oi_1/A1/A2&!B1` | rise | `near` | fast | fs 125 C 0.88 V 2200 ps 0.5 fF | -0.03197 | ff 125 C 0.88 V 2200 ps 0.5 fF | 0.05197 | 262.52 % |
| `etlow_a21oi_1/A1/A2&!B1` | fall | `near` | fast | sf -40 C 0.88 V 54 ps 0.5 fF | 0.1618 | ff -40 C 0.88 V 54 ps 0.5 fF | 0.2614 | 61.52 % |
| `etlow_a21oi_1/A2/A1&!B1` | rise | `near` | fast | fs 125 C 0.88 V 2200 ps 0.5 fF | 0.09129 | ff 125 C 0.88 V 2200 ps 0.5 fF | 0.1972 | 115.98 % |
| `etlow_a21oi_1/A2/A1&!B1` | fall | `near` | fast | sf -40 C 0.88 V 54 ps 0.5 fF | 0.1942 | ff -40 C 0.88 V 54 ps 0.5 fF | 0.2929 | 50.81 % |
| `etlow_a21oi_1/B1/!A1&!A2` | rise | `near` | fast | fs 125 C 0.88 V 2200 ps 0.5 fF | -0.361 | ff 125 C 0.88 V 2200 ps 0.5 fF | -0.2758 | 23.59 % |
| `etlow_a21oi_1/B1/!A1&!A2` | fall | `near` | fast | sf 125 C 0.88 V 54 ps 0.5 fF | 0.156 | ff 125 C 0.88 V 54 ps 0.5 fF | 0.1584 | 1.52 % |
| `etlow_a21oi_1/B1/!A1&A2` | rise | `near` | fast | fs 125 C 0.88 V 2200 ps 0.5 fF | -0.3466 | ff 125 C 0.88 V 2200 ps 0.5 fF | -0.2601 | 24.96 % |
| `etlow_a21oi_1/B1/!A1&A2` | fall | `near` | fast | sf 125 C 0.88 V 54 ps 0.5 fF | 0.1574 | ff 125 C 0.88 V 54 ps 0.5 fF | 0.1605 | 1.99 % |
| `etlow_a21oi_1/B1/A1&!A2` | rise | `near` | fast | fs 125 C 0.88 V 2200 ps 0.5 fF | -0.1761 | ff 125 C 0.88 V 2200 ps 0.5 fF | -0.08544 | 51.48 % |
| `etlow_a21oi_1/B1/A1&!A2` | fall | `near` | fast | sf 125 C 0.88 V 54 ps 0.5 fF | 0.1613 | ff 125 C 0.88 V 54 ps 0.5 fF | 0.164 | 1.68 % |

## Switching at `near`

Every arc and edge at ss, -40 C, the lowest supply level, the slowest slew and the largest load:

| Cell | Arcs and edges | Switched | Slowest delay |
|---|---|---|---|
| `etlow_inv_1` | 2 | 2 | 125.1 ns |
| `etlow_inv_4` | 2 | 2 | 125.3 ns |
| `etlow_buf_1` | 2 | 2 | 129.9 ns |
| `etlow_nand2_1` | 4 | 4 | 156.7 ns |
| `etlow_nor3_1` | 6 | 6 | 234.6 ns |
| `etlow_a21oi_1` | 10 | 10 | 269.1 ns |
| `etlow_mux2_1` | 12 | 12 | 250.5 ns |

## The kit's sf and fs sections

Linear-region threshold (100 nA × W/L, |VDS| = 50 mV) of every cell device at 25 C, from `etlow vth` decks. In these models sf and fs move the thresholds against their labels: sf gives the NMOS a lower threshold than tt and the PMOS a higher one, so sf is the faster NMOS.

| Device | tt (V) | sf (V) | fs (V) |
|---|---|---|---|
| `nfet_01v8 0.50/0.30` | 0.5948 | 0.5301 (-64.7 mV) | 0.6597 (+64.9 mV) |
| `nfet_01v8 0.65/0.30` | 0.6071 | 0.5512 (-55.9 mV) | 0.6632 (+56.1 mV) |
| `pfet_01v8 0.85/0.15` | 0.7576 | 0.8673 (+109.7 mV) | 0.6504 (-107.2 mV) |
| `pfet_01v8 1.00/0.15` | 0.7663 | 0.8699 (+103.6 mV) | 0.6649 (-101.4 mV) |

