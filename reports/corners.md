<!-- etlow corners --supply nom mid near --skew --report reports/corners.md wrote this report (commit 356ed05, ngspice-45) -->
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
| `etlow_inv_1/A` | rise | sf -40 C 1.62 V 250 ps 20 fF | 0.2144 | 0 | 0.2144 | ss -40 C 1.62 V 250 ps 20 fF | 0.2112 | no | 14 | sf -40 C 1.62 V 250 ps 20 fF | 0.2144 | yes | 23 |
| `etlow_inv_1/A` | fall | ss 125 C 1.62 V 250 ps 20 fF | 0.2233 | 0 | 0.2233 | ss 125 C 1.62 V 250 ps 20 fF | 0.2233 | yes | 14 | ss 125 C 1.62 V 250 ps 20 fF | 0.2233 | yes | 23 |
| `etlow_inv_4/A` | rise | sf -40 C 1.62 V 250 ps 80 fF | 0.2184 | 0 | 0.2184 | ss -40 C 1.62 V 250 ps 80 fF | 0.2152 | no | 14 | sf -40 C 1.62 V 250 ps 80 fF | 0.2184 | yes | 23 |
| `etlow_inv_4/A` | fall | ss 125 C 1.62 V 250 ps 80 fF | 0.2266 | 0 | 0.2266 | ss 125 C 1.62 V 250 ps 80 fF | 0.2266 | yes | 14 | ss 125 C 1.62 V 250 ps 80 fF | 0.2266 | yes | 23 |
| `etlow_buf_1/A` | rise | ss -40 C 1.62 V 250 ps 20 fF | 0.2138 | 0 | 0.2138 | ss 125 C 1.62 V 250 ps 20 fF | 0.2097 | no | 14 | ss -40 C 1.62 V 250 ps 20 fF | 0.2138 | yes | 24 |
| `etlow_buf_1/A` | fall | ss -40 C 1.62 V 250 ps 20 fF | 0.2431 | 0 | 0.2431 | ss 125 C 1.62 V 250 ps 20 fF | 0.2114 | no | 14 | ss -40 C 1.62 V 250 ps 20 fF | 0.2431 | yes | 24 |
| `etlow_nand2_1/A/B` | rise | sf -40 C 1.62 V 250 ps 20 fF | 0.2392 | 0 | 0.2392 | ss -40 C 1.62 V 250 ps 20 fF | 0.2364 | no | 14 | sf -40 C 1.62 V 250 ps 20 fF | 0.2392 | yes | 30 |
| `etlow_nand2_1/A/B` | fall | ss 125 C 1.62 V 250 ps 20 fF | 0.2121 | 0 | 0.2121 | ss 125 C 1.62 V 250 ps 20 fF | 0.2121 | yes | 14 | ss 125 C 1.62 V 250 ps 20 fF | 0.2121 | yes | 23 |
| `etlow_nand2_1/B/A` | rise | sf -40 C 1.62 V 250 ps 20 fF | 0.2664 | 0 | 0.2664 | ss -40 C 1.62 V 250 ps 20 fF | 0.2623 | no | 14 | sf -40 C 1.62 V 250 ps 20 fF | 0.2664 | yes | 23 |
| `etlow_nand2_1/B/A` | fall | ss 125 C 1.62 V 250 ps 20 fF | 0.2052 | 0 | 0.2052 | ss 125 C 1.62 V 250 ps 20 fF | 0.2052 | yes | 14 | ss 125 C 1.62 V 250 ps 20 fF | 0.2052 | yes | 24 |
| `etlow_nor3_1/A/!B&!C` | rise | sf -40 C 1.62 V 250 ps 20 fF | 0.2033 | 0 | 0.2033 | ss -40 C 1.62 V 250 ps 20 fF | 0.1962 | no | 14 | sf -40 C 1.62 V 250 ps 20 fF | 0.2033 | yes | 23 |
| `etlow_nor3_1/A/!B&!C` | fall | ss 125 C 1.62 V 250 ps 20 fF | 0.333 | 0 | 0.333 | ss 125 C 1.62 V 250 ps 20 fF | 0.333 | yes | 14 | ss 125 C 1.62 V 250 ps 20 fF | 0.333 | yes | 24 |
| `etlow_nor3_1/B/!A&!C` | rise | sf -40 C 1.62 V 250 ps 20 fF | 0.2521 | 0 | 0.2521 | ss -40 C 1.62 V 250 ps 20 fF | 0.2351 | no | 14 | sf -40 C 1.62 V 250 ps 20 fF | 0.2521 | yes | 23 |
| `etlow_nor3_1/B/!A&!C` | fall | ss 125 C 1.62 V 250 ps 20 fF | 0.4702 | 0 | 0.4702 | ss 125 C 1.62 V 250 ps 20 fF | 0.4702 | yes | 14 | ss 125 C 1.62 V 250 ps 20 fF | 0.4702 | yes | 31 |
| `etlow_nor3_1/C/!A&!B` | rise | sf -40 C 1.62 V 250 ps 20 fF | 0.2643 | 0 | 0.2643 | ss -40 C 1.62 V 250 ps 20 fF | 0.2474 | no | 14 | sf -40 C 1.62 V 250 ps 20 fF | 0.2643 | yes | 23 |
| `etlow_nor3_1/C/!A&!B` | fall | ss 125 C 1.62 V 250 ps 20 fF | 0.5816 | 0 | 0.5816 | fs 125 C 1.62 V 250 ps 20 fF | 0.5741 | no | 14 | ss 125 C 1.62 V 250 ps 20 fF | 0.5816 | yes | 31 |
| `etlow_a21oi_1/A1/A2&!B1` | rise | sf -40 C 1.62 V 250 ps 20 fF | 0.2662 | 0 | 0.2662 | ss -40 C 1.62 V 250 ps 20 fF | 0.2511 | no | 14 | sf -40 C 1.62 V 250 ps 20 fF | 0.2662 | yes | 23 |
| `etlow_a21oi_1/A1/A2&!B1` | fall | ss 125 C 1.62 V 250 ps 20 fF | 0.3604 | 0 | 0.3604 | ss 125 C 1.62 V 250 ps 20 fF | 0.3604 | yes | 14 | ss 125 C 1.62 V 250 ps 20 fF | 0.3604 | yes | 31 |
| `etlow_a21oi_1/A2/A1&!B1` | rise | sf -40 C 1.62 V 250 ps 20 fF | 0.2837 | 0 | 0.2837 | sf -40 C 1.62 V 250 ps 20 fF | 0.2837 | yes | 14 | sf -40 C 1.62 V 250 ps 20 fF | 0.2837 | yes | 23 |
| `etlow_a21oi_1/A2/A1&!B1` | fall | ss 125 C 1.62 V 250 ps 20 fF | 0.3462 | 0 | 0.3462 | ss 125 C 1.62 V 250 ps 20 fF | 0.3462 | yes | 14 | ss 125 C 1.62 V 250 ps 20 fF | 0.3462 | yes | 31 |
| `etlow_a21oi_1/B1/!A1&!A2` | rise | sf -40 C 1.62 V 250 ps 20 fF | 0.2061 | 0 | 0.2061 | ss -40 C 1.62 V 250 ps 20 fF | 0.2014 | no | 14 | sf -40 C 1.62 V 250 ps 20 fF | 0.2061 | yes | 23 |
| `etlow_a21oi_1/B1/!A1&!A2` | fall | ss 125 C 1.62 V 250 ps 20 fF | 0.3047 | 0 | 0.3047 | ss 125 C 1.62 V 250 ps 20 fF | 0.3047 | yes | 14 | ss 125 C 1.62 V 250 ps 20 fF | 0.3047 | yes | 24 |
| `etlow_a21oi_1/B1/!A1&A2` | rise | sf -40 C 1.62 V 250 ps 20 fF | 0.2338 | 0 | 0.2338 | ss -40 C 1.62 V 250 ps 20 fF | 0.2273 | no | 14 | sf -40 C 1.62 V 250 ps 20 fF | 0.2338 | yes | 23 |
| `etlow_a21oi_1/B1/!A1&A2` | fall | ss 125 C 1.62 V 250 ps 20 fF | 0.3067 | 0 | 0.3067 | ss 125 C 1.62 V 250 ps 20 fF | 0.3067 | yes | 14 | ss 125 C 1.62 V 250 ps 20 fF | 0.3067 | yes | 24 |
| `etlow_a21oi_1/B1/A1&!A2` | rise | sf -40 C 1.62 V 250 ps 20 fF | 0.2543 | 0 | 0.2543 | ss -40 C 1.62 V 250 ps 20 fF | 0.2466 | no | 14 | sf -40 C 1.62 V 250 ps 20 fF | 0.2543 | yes | 23 |
| `etlow_a21oi_1/B1/A1&!A2` | fall | ss 125 C 1.62 V 250 ps 20 fF | 0.3094 | 0 | 0.3094 | ss 125 C 1.62 V 250 ps 20 fF | 0.3094 | yes | 14 | ss 125 C 1.62 V 250 ps 20 fF | 0.3094 | yes | 24 |
| `etlow_mux2_1/A0/!A1&!S` | rise | ss 125 C 1.62 V 250 ps 20 fF | 0.2889 | 0 | 0.2889 | ss 125 C 1.62 V 250 ps 20 fF | 0.2889 | yes | 14 | ss 125 C 1.62 V 250 ps 20 fF | 0.2889 | yes | 24 |
| `etlow_mux2_1/A0/!A1&!S` | fall | ss -40 C 1.62 V 250 ps 20 fF | 0.3039 | 0 | 0.3039 | ss 125 C 1.62 V 250 ps 20 fF | 0.2667 | no | 14 | ss -40 C 1.62 V 250 ps 20 fF | 0.3039 | yes | 24 |
| `etlow_mux2_1/A0/A1&!S` | rise | ss 125 C 1.62 V 250 ps 20 fF | 0.2893 | 0 | 0.2893 | ss 125 C 1.62 V 250 ps 20 fF | 0.2893 | yes | 14 | ss 125 C 1.62 V 250 ps 20 fF | 0.2893 | yes | 24 |
| `etlow_mux2_1/A0/A1&!S` | fall | ss -40 C 1.62 V 250 ps 20 fF | 0.3039 | 0 | 0.3039 | ss 125 C 1.62 V 250 ps 20 fF | 0.2669 | no | 14 | ss -40 C 1.62 V 250 ps 20 fF | 0.3039 | yes | 24 |
| `etlow_mux2_1/A1/!A0&S` | rise | ss 125 C 1.62 V 250 ps 20 fF | 0.2848 | 0 | 0.2848 | ss 125 C 1.62 V 250 ps 20 fF | 0.2848 | yes | 14 | ss 125 C 1.62 V 250 ps 20 fF | 0.2848 | yes | 24 |
| `etlow_mux2_1/A1/!A0&S` | fall | ss -40 C 1.62 V 250 ps 20 fF | 0.3073 | 0 | 0.3073 | ss 125 C 1.62 V 250 ps 20 fF | 0.27 | no | 14 | ss -40 C 1.62 V 250 ps 20 fF | 0.3073 | yes | 24 |
| `etlow_mux2_1/A1/A0&S` | rise | ss 125 C 1.62 V 250 ps 20 fF | 0.2852 | 0 | 0.2852 | ss 125 C 1.62 V 250 ps 20 fF | 0.2852 | yes | 14 | ss 125 C 1.62 V 250 ps 20 fF | 0.2852 | yes | 24 |
| `etlow_mux2_1/A1/A0&S` | fall | ss -40 C 1.62 V 250 ps 20 fF | 0.3073 | 0 | 0.3073 | ss 125 C 1.62 V 250 ps 20 fF | 0.2702 | no | 14 | ss -40 C 1.62 V 250 ps 20 fF | 0.3073 | yes | 24 |
| `etlow_mux2_1/S/!A0&A1` | rise | ss 125 C 1.62 V 250 ps 20 fF | 0.2325 | 0 | 0.2325 | ss 125 C 1.62 V 250 ps 20 fF | 0.2325 | yes | 14 | ss 125 C 1.62 V 250 ps 20 fF | 0.2325 | yes | 24 |
| `etlow_mux2_1/S/!A0&A1` | fall | ss -40 C 1.62 V 250 ps 20 fF | 0.2624 | 0 | 0.2624 | ss 125 C 1.62 V 250 ps 20 fF | 0.2268 | no | 14 | ss -40 C 1.62 V 250 ps 20 fF | 0.2624 | yes | 24 |
| `etlow_mux2_1/S/A0&!A1` | rise | ss -40 C 1.62 V 250 ps 20 fF | 0.3298 | 0 | 0.3298 | ss -40 C 1.62 V 250 ps 20 fF | 0.3298 | yes | 14 | ss -40 C 1.62 V 250 ps 20 fF | 0.3298 | yes | 24 |
| `etlow_mux2_1/S/A0&!A1` | fall | ss 125 C 1.62 V 250 ps 20 fF | 0.3618 | 0 | 0.3618 | ss 125 C 1.62 V 250 ps 20 fF | 0.3618 | yes | 14 | ss 125 C 1.62 V 250 ps 20 fF | 0.3618 | yes | 24 |

OFAT misses at `nom`, with each factor where OFAT left the worst corner and the change of delay that its level makes at the worst corner:

- `etlow_inv_1/A` rise: process ss instead of sf, -1.5 % at the worst corner.
- `etlow_inv_4/A` rise: process ss instead of sf, -1.5 % at the worst corner.
- `etlow_buf_1/A` rise: temperature 125 C instead of -40 C, -1.9 % at the worst corner.
- `etlow_buf_1/A` fall: temperature 125 C instead of -40 C, -13.1 % at the worst corner.
- `etlow_nand2_1/A/B` rise: process ss instead of sf, -1.2 % at the worst corner.
- `etlow_nand2_1/B/A` rise: process ss instead of sf, -1.5 % at the worst corner.
- `etlow_nor3_1/A/!B&!C` rise: process ss instead of sf, -3.5 % at the worst corner.
- `etlow_nor3_1/B/!A&!C` rise: process ss instead of sf, -6.8 % at the worst corner.
- `etlow_nor3_1/C/!A&!B` rise: process ss instead of sf, -6.4 % at the worst corner.
- `etlow_nor3_1/C/!A&!B` fall: process fs instead of ss, -1.3 % at the worst corner.
- `etlow_a21oi_1/A1/A2&!B1` rise: process ss instead of sf, -5.7 % at the worst corner.
- `etlow_a21oi_1/B1/!A1&!A2` rise: process ss instead of sf, -2.3 % at the worst corner.
- `etlow_a21oi_1/B1/!A1&A2` rise: process ss instead of sf, -2.8 % at the worst corner.
- `etlow_a21oi_1/B1/A1&!A2` rise: process ss instead of sf, -3.0 % at the worst corner.
- `etlow_mux2_1/A0/!A1&!S` fall: temperature 125 C instead of -40 C, -12.3 % at the worst corner.
- `etlow_mux2_1/A0/A1&!S` fall: temperature 125 C instead of -40 C, -12.2 % at the worst corner.
- `etlow_mux2_1/A1/!A0&S` fall: temperature 125 C instead of -40 C, -12.1 % at the worst corner.
- `etlow_mux2_1/A1/A0&S` fall: temperature 125 C instead of -40 C, -12.1 % at the worst corner.
- `etlow_mux2_1/S/!A0&A1` fall: temperature 125 C instead of -40 C, -13.6 % at the worst corner.

## `mid` (supply levels 1.08, 1.2, 1.32 V)

| Arc | Edge | Factorial worst | ns | Ties | Alone ns | ofat corner | ns | hit | runs | adaptive corner | ns | hit | runs |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| `etlow_inv_1/A` | rise | sf -40 C 1.08 V 410 ps 20 fF | 1.001 | 0 | 1.001 | sf -40 C 1.08 V 410 ps 20 fF | 1.001 | yes | 14 | sf -40 C 1.08 V 410 ps 20 fF | 1.001 | yes | 23 |
| `etlow_inv_1/A` | fall | fs -40 C 1.08 V 410 ps 20 fF | 0.5742 | 0 | 0.5742 | fs 125 C 1.08 V 410 ps 20 fF | 0.5344 | no | 14 | fs -40 C 1.08 V 410 ps 20 fF | 0.5742 | yes | 23 |
| `etlow_inv_4/A` | rise | sf -40 C 1.08 V 410 ps 80 fF | 1.023 | 0 | 1.023 | sf -40 C 1.08 V 410 ps 80 fF | 1.023 | yes | 14 | sf -40 C 1.08 V 410 ps 80 fF | 1.023 | yes | 23 |
| `etlow_inv_4/A` | fall | fs -40 C 1.08 V 410 ps 80 fF | 0.5897 | 0 | 0.5897 | ss -40 C 1.08 V 410 ps 80 fF | 0.5648 | no | 14 | fs -40 C 1.08 V 410 ps 80 fF | 0.5897 | yes | 23 |
| `etlow_buf_1/A` | rise | sf -40 C 1.08 V 410 ps 20 fF | 0.9196 | 0 | 0.9196 | ss -40 C 1.08 V 410 ps 20 fF | 0.8972 | no | 14 | sf -40 C 1.08 V 410 ps 20 fF | 0.9196 | yes | 31 |
| `etlow_buf_1/A` | fall | sf -40 C 1.08 V 410 ps 20 fF | 0.9179 | 0 | 0.9179 | ss -40 C 1.08 V 410 ps 20 fF | 0.8929 | no | 14 | sf -40 C 1.08 V 410 ps 20 fF | 0.9179 | yes | 30 |
| `etlow_nand2_1/A/B` | rise | sf -40 C 1.08 V 410 ps 20 fF | 1.166 | 0 | 1.166 | sf -40 C 1.08 V 410 ps 20 fF | 1.166 | yes | 14 | sf -40 C 1.08 V 410 ps 20 fF | 1.166 | yes | 23 |
| `etlow_nand2_1/A/B` | fall | fs -40 C 1.08 V 410 ps 20 fF | 0.5821 | 0 | 0.5821 | ss 125 C 1.08 V 410 ps 20 fF | 0.5336 | no | 14 | fs -40 C 1.08 V 410 ps 20 fF | 0.5821 | yes | 23 |
| `etlow_nand2_1/B/A` | rise | sf -40 C 1.08 V 410 ps 20 fF | 1.317 | 0 | 1.317 | sf -40 C 1.08 V 410 ps 20 fF | 1.317 | yes | 14 | sf -40 C 1.08 V 410 ps 20 fF | 1.317 | yes | 23 |
| `etlow_nand2_1/B/A` | fall | fs -40 C 1.08 V 410 ps 20 fF | 0.5896 | 0 | 0.5896 | fs 125 C 1.08 V 410 ps 20 fF | 0.559 | no | 14 | fs -40 C 1.08 V 410 ps 20 fF | 0.5896 | yes | 23 |
| `etlow_nor3_1/A/!B&!C` | rise | sf -40 C 1.08 V 410 ps 20 fF | 1.681 | 0 | 1.681 | sf -40 C 1.08 V 410 ps 20 fF | 1.681 | yes | 14 | sf -40 C 1.08 V 410 ps 20 fF | 1.681 | yes | 23 |
| `etlow_nor3_1/A/!B&!C` | fall | fs -40 C 1.08 V 410 ps 20 fF | 0.804 | 0 | 0.804 | ss 125 C 1.08 V 410 ps 20 fF | 0.7574 | no | 14 | fs -40 C 1.08 V 410 ps 20 fF | 0.804 | yes | 23 |
| `etlow_nor3_1/B/!A&!C` | rise | sf -40 C 1.08 V 410 ps 20 fF | 2.167 | 0 | 2.167 | sf -40 C 1.08 V 410 ps 20 fF | 2.167 | yes | 14 | sf -40 C 1.08 V 410 ps 20 fF | 2.167 | yes | 23 |
| `etlow_nor3_1/B/!A&!C` | fall | fs 125 C 1.08 V 410 ps 20 fF | 1.069 | 0 | 1.069 | fs 125 C 1.08 V 410 ps 20 fF | 1.069 | yes | 14 | fs 125 C 1.08 V 410 ps 20 fF | 1.069 | yes | 24 |
| `etlow_nor3_1/C/!A&!B` | rise | sf -40 C 1.08 V 410 ps 20 fF | 2.354 | 0 | 2.354 | sf -40 C 1.08 V 410 ps 20 fF | 2.354 | yes | 14 | sf -40 C 1.08 V 410 ps 20 fF | 2.354 | yes | 23 |
| `etlow_nor3_1/C/!A&!B` | fall | fs 125 C 1.08 V 410 ps 20 fF | 1.327 | 0 | 1.327 | fs 125 C 1.08 V 410 ps 20 fF | 1.327 | yes | 14 | fs 125 C 1.08 V 410 ps 20 fF | 1.327 | yes | 24 |
| `etlow_a21oi_1/A1/A2&!B1` | rise | sf -40 C 1.08 V 410 ps 20 fF | 2.066 | 0 | 2.066 | sf -40 C 1.08 V 410 ps 20 fF | 2.066 | yes | 14 | sf -40 C 1.08 V 410 ps 20 fF | 2.066 | yes | 23 |
| `etlow_a21oi_1/A1/A2&!B1` | fall | fs 125 C 1.08 V 410 ps 20 fF | 0.9035 | 0 | 0.9035 | fs 125 C 1.08 V 410 ps 20 fF | 0.9035 | yes | 14 | fs 125 C 1.08 V 410 ps 20 fF | 0.9035 | yes | 24 |
| `etlow_a21oi_1/A2/A1&!B1` | rise | sf -40 C 1.08 V 410 ps 20 fF | 2.245 | 0 | 2.245 | sf -40 C 1.08 V 410 ps 20 fF | 2.245 | yes | 14 | sf -40 C 1.08 V 410 ps 20 fF | 2.245 | yes | 23 |
| `etlow_a21oi_1/A2/A1&!B1` | fall | fs 125 C 1.08 V 410 ps 20 fF | 0.913 | 0 | 0.913 | fs 125 C 1.08 V 410 ps 20 fF | 0.913 | yes | 14 | fs 125 C 1.08 V 410 ps 20 fF | 0.913 | yes | 24 |
| `etlow_a21oi_1/B1/!A1&!A2` | rise | sf -40 C 1.08 V 410 ps 20 fF | 1.24 | 0 | 1.24 | sf -40 C 1.08 V 410 ps 20 fF | 1.24 | yes | 14 | sf -40 C 1.08 V 410 ps 20 fF | 1.24 | yes | 23 |
| `etlow_a21oi_1/B1/!A1&!A2` | fall | fs -40 C 1.08 V 410 ps 20 fF | 0.749 | 0 | 0.749 | fs 125 C 1.08 V 410 ps 20 fF | 0.7152 | no | 14 | fs -40 C 1.08 V 410 ps 20 fF | 0.749 | yes | 23 |
| `etlow_a21oi_1/B1/!A1&A2` | rise | sf -40 C 1.08 V 410 ps 20 fF | 1.717 | 0 | 1.717 | sf -40 C 1.08 V 410 ps 20 fF | 1.717 | yes | 14 | sf -40 C 1.08 V 410 ps 20 fF | 1.717 | yes | 23 |
| `etlow_a21oi_1/B1/!A1&A2` | fall | fs -40 C 1.08 V 410 ps 20 fF | 0.7516 | 0 | 0.7516 | fs 125 C 1.08 V 410 ps 20 fF | 0.7184 | no | 14 | fs -40 C 1.08 V 410 ps 20 fF | 0.7516 | yes | 23 |
| `etlow_a21oi_1/B1/A1&!A2` | rise | sf -40 C 1.08 V 410 ps 20 fF | 1.914 | 0 | 1.914 | sf -40 C 1.08 V 410 ps 20 fF | 1.914 | yes | 14 | sf -40 C 1.08 V 410 ps 20 fF | 1.914 | yes | 23 |
| `etlow_a21oi_1/B1/A1&!A2` | fall | fs -40 C 1.08 V 410 ps 20 fF | 0.7519 | 0 | 0.7519 | fs 125 C 1.08 V 410 ps 20 fF | 0.7208 | no | 14 | fs -40 C 1.08 V 410 ps 20 fF | 0.7519 | yes | 23 |
| `etlow_mux2_1/A0/!A1&!S` | rise | ss -40 C 1.08 V 410 ps 20 fF | 1.111 | 0 | 1.111 | ss -40 C 1.08 V 410 ps 20 fF | 1.111 | yes | 14 | ss -40 C 1.08 V 410 ps 20 fF | 1.111 | yes | 24 |
| `etlow_mux2_1/A0/!A1&!S` | fall | sf -40 C 1.08 V 410 ps 20 fF | 1.538 | 0 | 1.538 | ss -40 C 1.08 V 410 ps 20 fF | 1.334 | no | 14 | sf -40 C 1.08 V 410 ps 20 fF | 1.538 | yes | 30 |
| `etlow_mux2_1/A0/A1&!S` | rise | ss -40 C 1.08 V 410 ps 20 fF | 1.111 | 0 | 1.111 | ss -40 C 1.08 V 410 ps 20 fF | 1.111 | yes | 14 | ss -40 C 1.08 V 410 ps 20 fF | 1.111 | yes | 24 |
| `etlow_mux2_1/A0/A1&!S` | fall | sf -40 C 1.08 V 410 ps 20 fF | 1.538 | 0 | 1.538 | ss -40 C 1.08 V 410 ps 20 fF | 1.334 | no | 14 | sf -40 C 1.08 V 410 ps 20 fF | 1.538 | yes | 30 |
| `etlow_mux2_1/A1/!A0&S` | rise | ss -40 C 1.08 V 410 ps 20 fF | 1.076 | 0 | 1.076 | ss -40 C 1.08 V 410 ps 20 fF | 1.076 | yes | 14 | ss -40 C 1.08 V 410 ps 20 fF | 1.076 | yes | 24 |
| `etlow_mux2_1/A1/!A0&S` | fall | sf -40 C 1.08 V 410 ps 20 fF | 1.557 | 0 | 1.557 | ss -40 C 1.08 V 410 ps 20 fF | 1.354 | no | 14 | sf -40 C 1.08 V 410 ps 20 fF | 1.557 | yes | 30 |
| `etlow_mux2_1/A1/A0&S` | rise | ss -40 C 1.08 V 410 ps 20 fF | 1.076 | 0 | 1.076 | ss -40 C 1.08 V 410 ps 20 fF | 1.076 | yes | 14 | ss -40 C 1.08 V 410 ps 20 fF | 1.076 | yes | 24 |
| `etlow_mux2_1/A1/A0&S` | fall | sf -40 C 1.08 V 410 ps 20 fF | 1.557 | 0 | 1.557 | ss -40 C 1.08 V 410 ps 20 fF | 1.354 | no | 14 | sf -40 C 1.08 V 410 ps 20 fF | 1.557 | yes | 30 |
| `etlow_mux2_1/S/!A0&A1` | rise | ss -40 C 1.08 V 410 ps 20 fF | 0.9885 | 0 | 0.9885 | ss -40 C 1.08 V 410 ps 20 fF | 0.9885 | yes | 14 | ss -40 C 1.08 V 410 ps 20 fF | 0.9885 | yes | 24 |
| `etlow_mux2_1/S/!A0&A1` | fall | sf -40 C 1.08 V 410 ps 20 fF | 1.289 | 0 | 1.289 | ss -40 C 1.08 V 410 ps 20 fF | 1.134 | no | 14 | sf -40 C 1.08 V 410 ps 20 fF | 1.289 | yes | 30 |
| `etlow_mux2_1/S/A0&!A1` | rise | sf -40 C 1.08 V 410 ps 20 fF | 1.723 | 0 | 1.723 | ss -40 C 1.08 V 410 ps 20 fF | 1.511 | no | 14 | sf -40 C 1.08 V 410 ps 20 fF | 1.723 | yes | 31 |
| `etlow_mux2_1/S/A0&!A1` | fall | sf -40 C 1.08 V 410 ps 20 fF | 1.336 | 0 | 1.336 | ss -40 C 1.08 V 410 ps 20 fF | 1.27 | no | 14 | sf -40 C 1.08 V 410 ps 20 fF | 1.336 | yes | 31 |

OFAT misses at `mid`, with each factor where OFAT left the worst corner and the change of delay that its level makes at the worst corner:

- `etlow_inv_1/A` fall: temperature 125 C instead of -40 C, -6.9 % at the worst corner.
- `etlow_inv_4/A` fall: process ss instead of fs, -4.2 % at the worst corner.
- `etlow_buf_1/A` rise: process ss instead of sf, -2.4 % at the worst corner.
- `etlow_buf_1/A` fall: process ss instead of sf, -2.7 % at the worst corner.
- `etlow_nand2_1/A/B` fall: temperature 125 C instead of -40 C, -6.3 % at the worst corner; process ss instead of fs, -4.8 % at the worst corner.
- `etlow_nand2_1/B/A` fall: temperature 125 C instead of -40 C, -5.2 % at the worst corner.
- `etlow_nor3_1/A/!B&!C` fall: temperature 125 C instead of -40 C, -4.4 % at the worst corner; process ss instead of fs, -5.1 % at the worst corner.
- `etlow_a21oi_1/B1/!A1&!A2` fall: temperature 125 C instead of -40 C, -4.5 % at the worst corner.
- `etlow_a21oi_1/B1/!A1&A2` fall: temperature 125 C instead of -40 C, -4.4 % at the worst corner.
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
| `etlow_inv_1/A` | fall | fs -40 C 0.72 V 2200 ps 20 fF | 15.11 | 0 | 15.11 | fs -40 C 0.72 V 2200 ps 20 fF | 15.11 | yes | 14 | fs -40 C 0.72 V 2200 ps 20 fF | 15.11 | yes | 23 |
| `etlow_inv_4/A` | rise | sf -40 C 0.72 V 2200 ps 80 fF | 258.2 | 2 | 258.2 | sf -40 C 0.72 V 2200 ps 80 fF | 258.2 | yes | 14 | sf -40 C 0.72 V 2200 ps 80 fF | 258.2 | yes | 23 |
| `etlow_inv_4/A` | fall | fs -40 C 0.72 V 2200 ps 80 fF | 15.46 | 0 | 15.46 | fs -40 C 0.72 V 2200 ps 80 fF | 15.46 | yes | 14 | fs -40 C 0.72 V 2200 ps 80 fF | 15.46 | yes | 23 |
| `etlow_buf_1/A` | rise | sf -40 C 0.72 V 2200 ps 20 fF | 260.1 | 2 | 260.1 | ss -40 C 0.72 V 2200 ps 20 fF | 129.9 | no | 14 | sf -40 C 0.72 V 2200 ps 20 fF | 260.1 | yes | 23 |
| `etlow_buf_1/A` | fall | sf -40 C 0.72 V 54 ps 20 fF | 135.8 | 0 | 135.8 | sf -40 C 0.72 V 2200 ps 20 fF | 134.8 | no | 14 | sf -40 C 0.72 V 54 ps 20 fF | 135.8 | yes | 39 |
| `etlow_nand2_1/A/B` | rise | sf -40 C 0.72 V 54 ps 20 fF | 316.9 | 1 | 316.9 | sf -40 C 0.72 V 2200 ps 20 fF | 313.1 | no | 14 | sf -40 C 0.72 V 54 ps 20 fF | 316.9 | yes | 29 |
| `etlow_nand2_1/A/B` | fall | fs -40 C 0.72 V 2200 ps 20 fF | 17.31 | 0 | 17.31 | fs -40 C 0.72 V 2200 ps 20 fF | 17.31 | yes | 14 | fs -40 C 0.72 V 2200 ps 20 fF | 17.31 | yes | 23 |
| `etlow_nand2_1/B/A` | rise | sf -40 C 0.72 V 54 ps 20 fF | 362.8 | 1 | 362.8 | sf -40 C 0.72 V 2200 ps 20 fF | 360.2 | no | 14 | sf -40 C 0.72 V 54 ps 20 fF | 362.8 | yes | 29 |
| `etlow_nand2_1/B/A` | fall | fs -40 C 0.72 V 2200 ps 20 fF | 18.29 | 0 | 18.29 | fs -40 C 0.72 V 2200 ps 20 fF | 18.29 | yes | 14 | fs -40 C 0.72 V 2200 ps 20 fF | 18.29 | yes | 23 |
| `etlow_nor3_1/A/!B&!C` | rise | sf -40 C 0.72 V 54 ps 20 fF | 485.2 | 1 | 485.2 | sf -40 C 0.72 V 2200 ps 20 fF | 481.7 | no | 14 | sf -40 C 0.72 V 54 ps 20 fF | 485.2 | yes | 29 |
| `etlow_nor3_1/A/!B&!C` | fall | fs -40 C 0.72 V 2200 ps 20 fF | 28.24 | 0 | 28.24 | fs -40 C 0.72 V 2200 ps 20 fF | 28.24 | yes | 14 | fs -40 C 0.72 V 2200 ps 20 fF | 28.24 | yes | 23 |
| `etlow_nor3_1/B/!A&!C` | rise | sf -40 C 0.72 V 54 ps 20 fF | 566.8 | 2 | 566.8 | sf -40 C 0.72 V 2200 ps 20 fF | 564.9 | yes | 14 | sf -40 C 0.72 V 54 ps 20 fF | 566.8 | yes | 29 |
| `etlow_nor3_1/B/!A&!C` | fall | fs -40 C 0.72 V 2200 ps 20 fF | 33.67 | 0 | 33.67 | fs 125 C 0.72 V 2200 ps 20 fF | 8.925 | no | 14 | fs -40 C 0.72 V 2200 ps 20 fF | 33.67 | yes | 23 |
| `etlow_nor3_1/C/!A&!B` | rise | sf -40 C 0.72 V 2200 ps 20 fF | 584.4 | 2 | 584.4 | sf -40 C 0.72 V 2200 ps 20 fF | 584.4 | yes | 14 | sf -40 C 0.72 V 2200 ps 20 fF | 584.4 | yes | 23 |
| `etlow_nor3_1/C/!A&!B` | fall | fs -40 C 0.72 V 2200 ps 20 fF | 37.68 | 0 | 37.68 | fs 125 C 0.72 V 2200 ps 20 fF | 11.32 | no | 14 | fs -40 C 0.72 V 2200 ps 20 fF | 37.68 | yes | 23 |
| `etlow_a21oi_1/A1/A2&!B1` | rise | sf -40 C 0.72 V 344.7 ps 20 fF | 630.8 | 1 | 630.8 | sf -40 C 0.72 V 2200 ps 20 fF | 626.7 | no | 14 | sf -40 C 0.72 V 344.7 ps 20 fF | 630.8 | yes | 29 |
| `etlow_a21oi_1/A1/A2&!B1` | fall | fs -40 C 0.72 V 2200 ps 20 fF | 31.17 | 0 | 31.17 | fs -40 C 0.72 V 2200 ps 20 fF | 31.17 | yes | 14 | fs -40 C 0.72 V 2200 ps 20 fF | 31.17 | yes | 23 |
| `etlow_a21oi_1/A2/A1&!B1` | rise | sf -40 C 0.72 V 54 ps 20 fF | 684 | 2 | 684 | sf -40 C 0.72 V 2200 ps 20 fF | 680.7 | yes | 14 | sf -40 C 0.72 V 54 ps 20 fF | 684 | yes | 29 |
| `etlow_a21oi_1/A2/A1&!B1` | fall | fs -40 C 0.72 V 2200 ps 20 fF | 32.2 | 0 | 32.2 | fs -40 C 0.72 V 2200 ps 20 fF | 32.2 | yes | 14 | fs -40 C 0.72 V 2200 ps 20 fF | 32.2 | yes | 23 |
| `etlow_a21oi_1/B1/!A1&!A2` | rise | sf -40 C 0.72 V 54 ps 20 fF | 348.2 | 2 | 348.2 | sf -40 C 0.72 V 2200 ps 20 fF | 346.6 | yes | 14 | sf -40 C 0.72 V 54 ps 20 fF | 348.2 | yes | 29 |
| `etlow_a21oi_1/B1/!A1&!A2` | fall | fs -40 C 0.72 V 2200 ps 20 fF | 25.53 | 0 | 25.53 | fs -40 C 0.72 V 2200 ps 20 fF | 25.53 | yes | 14 | fs -40 C 0.72 V 2200 ps 20 fF | 25.53 | yes | 23 |
| `etlow_a21oi_1/B1/!A1&A2` | rise | sf -40 C 0.72 V 54 ps 20 fF | 563.9 | 1 | 563.9 | sf -40 C 0.72 V 2200 ps 20 fF | 560.7 | no | 14 | sf -40 C 0.72 V 54 ps 20 fF | 563.9 | yes | 29 |
| `etlow_a21oi_1/B1/!A1&A2` | fall | fs -40 C 0.72 V 2200 ps 20 fF | 25.58 | 0 | 25.58 | fs -40 C 0.72 V 2200 ps 20 fF | 25.58 | yes | 14 | fs -40 C 0.72 V 2200 ps 20 fF | 25.58 | yes | 23 |
| `etlow_a21oi_1/B1/A1&!A2` | rise | sf -40 C 0.72 V 54 ps 20 fF | 620.9 | 2 | 620.9 | sf -40 C 0.72 V 2200 ps 20 fF | 618.1 | yes | 14 | sf -40 C 0.72 V 54 ps 20 fF | 620.9 | yes | 29 |
| `etlow_a21oi_1/B1/A1&!A2` | fall | fs -40 C 0.72 V 2200 ps 20 fF | 25.58 | 0 | 25.58 | fs -40 C 0.72 V 2200 ps 20 fF | 25.58 | yes | 14 | fs -40 C 0.72 V 2200 ps 20 fF | 25.58 | yes | 23 |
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
- `etlow_a21oi_1/A2/A1&!B1` rise: sf -40 C 0.72 V 344.7 ps 20 fF (682.5 ns); sf -40 C 0.72 V 2200 ps 20 fF (680.7 ns)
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
| `nom` | slow | 26 | 12 | +6.76 % (`etlow_nor3_1/B/!A&!C` rise) |
| `nom` | fast | 21 | 17 | +315.48 % (`etlow_a21oi_1/A1/A2&!B1` rise) |
| `mid` | slow | 5 | 33 | +36.65 % (`etlow_nor3_1/C/!A&!B` rise) |
| `mid` | fast | 20 | 18 | +80.91 % (`etlow_nand2_1/A/B` rise) |
| `near` | slow | 0 | 38 | +61.20 % (`etlow_nor3_1/A/!B&!C` rise) |
| `near` | fast | 14 | 24 | +260.06 % (`etlow_a21oi_1/A1/A2&!B1` rise) |

| Arc | Edge | Supply | Library | Factorial corner | ns | Closest library corner | ns | Shortfall |
|---|---|---|---|---|---|---|---|---|
| `etlow_inv_1/A` | rise | `nom` | slow | sf -40 C 1.62 V 250 ps 20 fF | 0.2144 | ss -40 C 1.62 V 250 ps 20 fF | 0.2112 | 1.52 % |
| `etlow_inv_4/A` | rise | `nom` | slow | sf -40 C 1.62 V 250 ps 80 fF | 0.2184 | ss -40 C 1.62 V 250 ps 80 fF | 0.2152 | 1.49 % |
| `etlow_nand2_1/A/B` | rise | `nom` | slow | sf -40 C 1.62 V 250 ps 20 fF | 0.2392 | ss -40 C 1.62 V 250 ps 20 fF | 0.2364 | 1.17 % |
| `etlow_nand2_1/B/A` | rise | `nom` | slow | sf -40 C 1.62 V 250 ps 20 fF | 0.2664 | ss -40 C 1.62 V 250 ps 20 fF | 0.2623 | 1.54 % |
| `etlow_nor3_1/A/!B&!C` | rise | `nom` | slow | sf -40 C 1.62 V 250 ps 20 fF | 0.2033 | ss -40 C 1.62 V 250 ps 20 fF | 0.1962 | 3.49 % |
| `etlow_nor3_1/B/!A&!C` | rise | `nom` | slow | sf -40 C 1.62 V 250 ps 20 fF | 0.2521 | ss -40 C 1.62 V 250 ps 20 fF | 0.2351 | 6.76 % |
| `etlow_nor3_1/C/!A&!B` | rise | `nom` | slow | sf -40 C 1.62 V 250 ps 20 fF | 0.2643 | ss -40 C 1.62 V 250 ps 20 fF | 0.2474 | 6.38 % |
| `etlow_a21oi_1/A1/A2&!B1` | rise | `nom` | slow | sf -40 C 1.62 V 250 ps 20 fF | 0.2662 | ss -40 C 1.62 V 250 ps 20 fF | 0.2511 | 5.67 % |
| `etlow_a21oi_1/A2/A1&!B1` | rise | `nom` | slow | sf -40 C 1.62 V 250 ps 20 fF | 0.2837 | ss -40 C 1.62 V 250 ps 20 fF | 0.267 | 5.88 % |
| `etlow_a21oi_1/B1/!A1&!A2` | rise | `nom` | slow | sf -40 C 1.62 V 250 ps 20 fF | 0.2061 | ss -40 C 1.62 V 250 ps 20 fF | 0.2014 | 2.28 % |
| `etlow_a21oi_1/B1/!A1&A2` | rise | `nom` | slow | sf -40 C 1.62 V 250 ps 20 fF | 0.2338 | ss -40 C 1.62 V 250 ps 20 fF | 0.2273 | 2.76 % |
| `etlow_a21oi_1/B1/A1&!A2` | rise | `nom` | slow | sf -40 C 1.62 V 250 ps 20 fF | 0.2543 | ss -40 C 1.62 V 250 ps 20 fF | 0.2466 | 3.02 % |
| `etlow_inv_1/A` | rise | `nom` | fast | fs 125 C 1.98 V 250 ps 0.5 fF | -0.01501 | ff 125 C 1.98 V 250 ps 0.5 fF | -0.007664 | 48.95 % |
| `etlow_inv_1/A` | fall | `nom` | fast | sf -40 C 1.98 V 250 ps 0.5 fF | 0.008303 | ff -40 C 1.98 V 250 ps 0.5 fF | 0.01808 | 117.77 % |
| `etlow_inv_4/A` | rise | `nom` | fast | fs 125 C 1.98 V 250 ps 0.5 fF | -0.01917 | ff 125 C 1.98 V 250 ps 0.5 fF | -0.01152 | 39.90 % |
| `etlow_inv_4/A` | fall | `nom` | fast | sf -40 C 1.98 V 250 ps 0.5 fF | 0.003456 | ff -40 C 1.98 V 250 ps 0.5 fF | 0.01402 | 305.69 % |
| `etlow_nand2_1/A/B` | rise | `nom` | fast | fs 125 C 1.98 V 250 ps 0.5 fF | 0.008055 | ff 125 C 1.98 V 250 ps 0.5 fF | 0.01519 | 88.57 % |
| `etlow_nand2_1/A/B` | fall | `nom` | fast | sf -40 C 1.98 V 250 ps 0.5 fF | 0.006958 | ff -40 C 1.98 V 250 ps 0.5 fF | 0.01532 | 120.21 % |
| `etlow_nand2_1/B/A` | rise | `nom` | fast | fs 125 C 1.98 V 3.8 ps 0.5 fF | 0.02005 | ff 125 C 1.98 V 3.8 ps 0.5 fF | 0.02041 | 1.82 % |
| `etlow_nor3_1/A/!B&!C` | rise | `nom` | fast | fs 125 C 1.98 V 250 ps 0.5 fF | -0.03682 | ff 125 C 1.98 V 250 ps 0.5 fF | -0.03497 | 5.02 % |
| `etlow_nor3_1/B/!A&!C` | fall | `nom` | fast | sf -40 C 1.98 V 3.8 ps 0.5 fF | 0.08974 | ff -40 C 1.98 V 3.8 ps 0.5 fF | 0.09331 | 3.98 % |
| `etlow_nor3_1/C/!A&!B` | fall | `nom` | fast | sf -40 C 1.98 V 3.8 ps 0.5 fF | 0.1225 | ff -40 C 1.98 V 3.8 ps 0.5 fF | 0.1297 | 5.89 % |
| `etlow_a21oi_1/A1/A2&!B1` | rise | `nom` | fast | fs 125 C 1.98 V 250 ps 0.5 fF | 0.0007372 | ff 125 C 1.98 V 250 ps 0.5 fF | 0.003063 | 315.48 % |
| `etlow_a21oi_1/A1/A2&!B1` | fall | `nom` | fast | sf -40 C 1.98 V 3.8 ps 0.5 fF | 0.04203 | ff -40 C 1.98 V 3.8 ps 0.5 fF | 0.04333 | 3.09 % |
| `etlow_a21oi_1/A2/A1&!B1` | rise | `nom` | fast | fs 125 C 1.98 V 250 ps 0.5 fF | 0.01721 | ff 125 C 1.98 V 250 ps 0.5 fF | 0.02034 | 18.20 % |
| `etlow_a21oi_1/A2/A1&!B1` | fall | `nom` | fast | sf -40 C 1.98 V 3.8 ps 0.5 fF | 0.0461 | ff -40 C 1.98 V 3.8 ps 0.5 fF | 0.04721 | 2.43 % |
| `etlow_a21oi_1/B1/!A1&!A2` | rise | `nom` | fast | fs 125 C 1.98 V 250 ps 0.5 fF | -0.03047 | ff 125 C 1.98 V 250 ps 0.5 fF | -0.02786 | 8.56 % |
| `etlow_a21oi_1/B1/!A1&A2` | rise | `nom` | fast | fs 125 C 1.98 V 250 ps 0.5 fF | -0.02472 | ff 125 C 1.98 V 250 ps 0.5 fF | -0.02163 | 12.50 % |
| `etlow_a21oi_1/B1/A1&!A2` | rise | `nom` | fast | fs 125 C 1.98 V 250 ps 0.5 fF | 0.0007269 | ff 125 C 1.98 V 250 ps 0.5 fF | 0.002285 | 214.30 % |
| `etlow_inv_1/A` | rise | `mid` | slow | sf -40 C 1.08 V 410 ps 20 fF | 1.001 | ss -40 C 1.08 V 410 ps 20 fF | 0.8511 | 14.98 % |
| `etlow_inv_1/A` | fall | `mid` | slow | fs -40 C 1.08 V 410 ps 20 fF | 0.5742 | ss -40 C 1.08 V 410 ps 20 fF | 0.5502 | 4.17 % |
| `etlow_inv_4/A` | rise | `mid` | slow | sf -40 C 1.08 V 410 ps 80 fF | 1.023 | ss -40 C 1.08 V 410 ps 80 fF | 0.8722 | 14.73 % |
| `etlow_inv_4/A` | fall | `mid` | slow | fs -40 C 1.08 V 410 ps 80 fF | 0.5897 | ss -40 C 1.08 V 410 ps 80 fF | 0.5648 | 4.22 % |
| `etlow_buf_1/A` | rise | `mid` | slow | sf -40 C 1.08 V 410 ps 20 fF | 0.9196 | ss -40 C 1.08 V 410 ps 20 fF | 0.8972 | 2.43 % |
| `etlow_buf_1/A` | fall | `mid` | slow | sf -40 C 1.08 V 410 ps 20 fF | 0.9179 | ss -40 C 1.08 V 410 ps 20 fF | 0.8929 | 2.72 % |
| `etlow_nand2_1/A/B` | rise | `mid` | slow | sf -40 C 1.08 V 410 ps 20 fF | 1.166 | ss -40 C 1.08 V 410 ps 20 fF | 0.9692 | 16.88 % |
| `etlow_nand2_1/A/B` | fall | `mid` | slow | fs -40 C 1.08 V 410 ps 20 fF | 0.5821 | ss -40 C 1.08 V 410 ps 20 fF | 0.5544 | 4.76 % |
| `etlow_nand2_1/B/A` | rise | `mid` | slow | sf -40 C 1.08 V 410 ps 20 fF | 1.317 | ss -40 C 1.08 V 410 ps 20 fF | 1.061 | 19.46 % |
| `etlow_nand2_1/B/A` | fall | `mid` | slow | fs -40 C 1.08 V 410 ps 20 fF | 0.5896 | ss -40 C 1.08 V 410 ps 20 fF | 0.5579 | 5.39 % |
| `etlow_nor3_1/A/!B&!C` | rise | `mid` | slow | sf -40 C 1.08 V 410 ps 20 fF | 1.681 | ss -40 C 1.08 V 410 ps 20 fF | 1.08 | 35.72 % |
| `etlow_nor3_1/A/!B&!C` | fall | `mid` | slow | fs -40 C 1.08 V 410 ps 20 fF | 0.804 | ss -40 C 1.08 V 410 ps 20 fF | 0.7633 | 5.06 % |
| `etlow_nor3_1/B/!A&!C` | rise | `mid` | slow | sf -40 C 1.08 V 410 ps 20 fF | 2.167 | ss -40 C 1.08 V 410 ps 20 fF | 1.379 | 36.36 % |
| `etlow_nor3_1/B/!A&!C` | fall | `mid` | slow | fs 125 C 1.08 V 410 ps 20 fF | 1.069 | ss 125 C 1.08 V 410 ps 20 fF | 1.022 | 4.38 % |
| `etlow_nor3_1/C/!A&!B` | rise | `mid` | slow | sf -40 C 1.08 V 410 ps 20 fF | 2.354 | ss -40 C 1.08 V 410 ps 20 fF | 1.491 | 36.65 % |
| `etlow_nor3_1/C/!A&!B` | fall | `mid` | slow | fs 125 C 1.08 V 410 ps 20 fF | 1.327 | ss 125 C 1.08 V 410 ps 20 fF | 1.227 | 7.56 % |
| `etlow_a21oi_1/A1/A2&!B1` | rise | `mid` | slow | sf -40 C 1.08 V 410 ps 20 fF | 2.066 | ss -40 C 1.08 V 410 ps 20 fF | 1.384 | 33.04 % |
| `etlow_a21oi_1/A1/A2&!B1` | fall | `mid` | slow | fs 125 C 1.08 V 410 ps 20 fF | 0.9035 | ss 125 C 1.08 V 410 ps 20 fF | 0.8624 | 4.55 % |
| `etlow_a21oi_1/A2/A1&!B1` | rise | `mid` | slow | sf -40 C 1.08 V 410 ps 20 fF | 2.245 | ss -40 C 1.08 V 410 ps 20 fF | 1.47 | 34.54 % |
| `etlow_a21oi_1/A2/A1&!B1` | fall | `mid` | slow | fs 125 C 1.08 V 410 ps 20 fF | 0.913 | ss 125 C 1.08 V 410 ps 20 fF | 0.8693 | 4.79 % |
| `etlow_a21oi_1/B1/!A1&!A2` | rise | `mid` | slow | sf -40 C 1.08 V 410 ps 20 fF | 1.24 | ss -40 C 1.08 V 410 ps 20 fF | 0.9238 | 25.52 % |
| `etlow_a21oi_1/B1/!A1&!A2` | fall | `mid` | slow | fs -40 C 1.08 V 410 ps 20 fF | 0.749 | ss -40 C 1.08 V 410 ps 20 fF | 0.7101 | 5.20 % |
| `etlow_a21oi_1/B1/!A1&A2` | rise | `mid` | slow | sf -40 C 1.08 V 410 ps 20 fF | 1.717 | ss -40 C 1.08 V 410 ps 20 fF | 1.165 | 32.14 % |
| `etlow_a21oi_1/B1/!A1&A2` | fall | `mid` | slow | fs -40 C 1.08 V 410 ps 20 fF | 0.7516 | ss -40 C 1.08 V 410 ps 20 fF | 0.7116 | 5.32 % |
| `etlow_a21oi_1/B1/A1&!A2` | rise | `mid` | slow | sf -40 C 1.08 V 410 ps 20 fF | 1.914 | ss -40 C 1.08 V 410 ps 20 fF | 1.264 | 33.97 % |
| `etlow_a21oi_1/B1/A1&!A2` | fall | `mid` | slow | fs -40 C 1.08 V 410 ps 20 fF | 0.7519 | ss -40 C 1.08 V 410 ps 20 fF | 0.712 | 5.30 % |
| `etlow_mux2_1/A0/!A1&!S` | fall | `mid` | slow | sf -40 C 1.08 V 410 ps 20 fF | 1.538 | ss -40 C 1.08 V 410 ps 20 fF | 1.334 | 13.26 % |
| `etlow_mux2_1/A0/A1&!S` | fall | `mid` | slow | sf -40 C 1.08 V 410 ps 20 fF | 1.538 | ss -40 C 1.08 V 410 ps 20 fF | 1.334 | 13.26 % |
| `etlow_mux2_1/A1/!A0&S` | fall | `mid` | slow | sf -40 C 1.08 V 410 ps 20 fF | 1.557 | ss -40 C 1.08 V 410 ps 20 fF | 1.354 | 13.03 % |
| `etlow_mux2_1/A1/A0&S` | fall | `mid` | slow | sf -40 C 1.08 V 410 ps 20 fF | 1.557 | ss -40 C 1.08 V 410 ps 20 fF | 1.354 | 13.03 % |
| `etlow_mux2_1/S/!A0&A1` | fall | `mid` | slow | sf -40 C 1.08 V 410 ps 20 fF | 1.289 | ss -40 C 1.08 V 410 ps 20 fF | 1.134 | 12.05 % |
| `etlow_mux2_1/S/A0&!A1` | rise | `mid` | slow | sf -40 C 1.08 V 410 ps 20 fF | 1.723 | ss -40 C 1.08 V 410 ps 20 fF | 1.511 | 12.33 % |
| `etlow_mux2_1/S/A0&!A1` | fall | `mid` | slow | sf -40 C 1.08 V 410 ps 20 fF | 1.336 | ss -40 C 1.08 V 410 ps 20 fF | 1.27 | 4.93 % |
| `etlow_inv_1/A` | rise | `mid` | fast | fs 125 C 1.32 V 410 ps 0.5 fF | -0.02104 | ff 125 C 1.32 V 410 ps 0.5 fF | -0.006624 | 68.51 % |
| `etlow_inv_4/A` | rise | `mid` | fast | fs 125 C 1.32 V 410 ps 0.5 fF | -0.02697 | ff 125 C 1.32 V 410 ps 0.5 fF | -0.01233 | 54.28 % |
| `etlow_nand2_1/A/B` | rise | `mid` | fast | fs 125 C 1.32 V 410 ps 0.5 fF | 0.01621 | ff 125 C 1.32 V 410 ps 0.5 fF | 0.02933 | 80.91 % |
| `etlow_nand2_1/B/A` | rise | `mid` | fast | fs 125 C 1.32 V 8.6 ps 0.5 fF | 0.03212 | ff 125 C 1.32 V 8.6 ps 0.5 fF | 0.03321 | 3.37 % |
| `etlow_nor3_1/A/!B&!C` | rise | `mid` | fast | fs 125 C 1.32 V 410 ps 0.5 fF | -0.04264 | ff 125 C 1.32 V 410 ps 0.5 fF | -0.03659 | 14.20 % |
| `etlow_nor3_1/A/!B&!C` | fall | `mid` | fast | sf -40 C 1.32 V 8.6 ps 0.5 fF | 0.05514 | ff -40 C 1.32 V 8.6 ps 0.5 fF | 0.05601 | 1.58 % |
| `etlow_nor3_1/B/!A&!C` | fall | `mid` | fast | sf -40 C 1.32 V 8.6 ps 0.5 fF | 0.1042 | ff -40 C 1.32 V 8.6 ps 0.5 fF | 0.1292 | 24.07 % |
| `etlow_nor3_1/C/!A&!B` | fall | `mid` | fast | sf -40 C 1.08 V 8.6 ps 0.5 fF | 0.1144 | ff -40 C 1.32 V 8.6 ps 0.5 fF | 0.1683 | 47.09 % |
| `etlow_a21oi_1/A1/A2&!B1` | rise | `mid` | fast | fs 125 C 1.32 V 410 ps 0.5 fF | 0.02828 | ff 125 C 1.32 V 410 ps 0.5 fF | 0.03246 | 14.79 % |
| `etlow_a21oi_1/A1/A2&!B1` | fall | `mid` | fast | sf -40 C 1.32 V 8.6 ps 0.5 fF | 0.0597 | ff -40 C 1.32 V 8.6 ps 0.5 fF | 0.07205 | 20.69 % |
| `etlow_a21oi_1/A2/A1&!B1` | rise | `mid` | fast | fs 125 C 1.32 V 8.6 ps 0.5 fF | 0.04381 | ff 125 C 1.32 V 8.6 ps 0.5 fF | 0.0442 | 0.89 % |
| `etlow_a21oi_1/A2/A1&!B1` | fall | `mid` | fast | sf -40 C 1.32 V 8.6 ps 0.5 fF | 0.06652 | ff -40 C 1.32 V 8.6 ps 0.5 fF | 0.07882 | 18.48 % |
| `etlow_a21oi_1/B1/!A1&!A2` | rise | `mid` | fast | fs 125 C 1.32 V 410 ps 0.5 fF | -0.0337 | ff 125 C 1.32 V 410 ps 0.5 fF | -0.02706 | 19.71 % |
| `etlow_a21oi_1/B1/!A1&!A2` | fall | `mid` | fast | sf -40 C 1.32 V 8.6 ps 0.5 fF | 0.03788 | ff -40 C 1.32 V 8.6 ps 0.5 fF | 0.03831 | 1.14 % |
| `etlow_a21oi_1/B1/!A1&A2` | rise | `mid` | fast | fs 125 C 1.32 V 410 ps 0.5 fF | -0.02707 | ff 125 C 1.32 V 410 ps 0.5 fF | -0.02002 | 26.04 % |
| `etlow_a21oi_1/B1/!A1&A2` | fall | `mid` | fast | sf -40 C 1.32 V 8.6 ps 0.5 fF | 0.038 | ff -40 C 1.32 V 8.6 ps 0.5 fF | 0.03862 | 1.64 % |
| `etlow_a21oi_1/B1/A1&!A2` | rise | `mid` | fast | fs 125 C 1.32 V 410 ps 0.5 fF | 0.01745 | ff 125 C 1.32 V 410 ps 0.5 fF | 0.02259 | 29.43 % |
| `etlow_a21oi_1/B1/A1&!A2` | fall | `mid` | fast | sf -40 C 1.32 V 8.6 ps 0.5 fF | 0.0387 | ff -40 C 1.32 V 8.6 ps 0.5 fF | 0.03915 | 1.15 % |
| `etlow_inv_1/A` | rise | `near` | slow | sf -40 C 0.72 V 54 ps 20 fF | 258.1 | ss -40 C 0.72 V 54 ps 20 fF | 123.5 | 52.17 % |
| `etlow_inv_1/A` | fall | `near` | slow | fs -40 C 0.72 V 2200 ps 20 fF | 15.11 | ss -40 C 0.72 V 2200 ps 20 fF | 9.725 | 35.66 % |
| `etlow_inv_4/A` | rise | `near` | slow | sf -40 C 0.72 V 2200 ps 80 fF | 258.2 | ss -40 C 0.72 V 2200 ps 80 fF | 125.3 | 51.46 % |
| `etlow_inv_4/A` | fall | `near` | slow | fs -40 C 0.72 V 2200 ps 80 fF | 15.46 | ss -40 C 0.72 V 2200 ps 80 fF | 10.06 | 34.91 % |
| `etlow_buf_1/A` | rise | `near` | slow | sf -40 C 0.72 V 2200 ps 20 fF | 260.1 | ss -40 C 0.72 V 2200 ps 20 fF | 129.9 | 50.07 % |
| `etlow_buf_1/A` | fall | `near` | slow | sf -40 C 0.72 V 54 ps 20 fF | 135.8 | ss -40 C 0.72 V 54 ps 20 fF | 84.79 | 37.54 % |
| `etlow_nand2_1/A/B` | rise | `near` | slow | sf -40 C 0.72 V 54 ps 20 fF | 316.9 | ss -40 C 0.72 V 54 ps 20 fF | 141 | 55.50 % |
| `etlow_nand2_1/A/B` | fall | `near` | slow | fs -40 C 0.72 V 2200 ps 20 fF | 17.31 | ss -40 C 0.72 V 2200 ps 20 fF | 10.92 | 36.93 % |
| `etlow_nand2_1/B/A` | rise | `near` | slow | sf -40 C 0.72 V 54 ps 20 fF | 362.8 | ss -40 C 0.72 V 54 ps 20 fF | 155.6 | 57.11 % |
| `etlow_nand2_1/B/A` | fall | `near` | slow | fs -40 C 0.72 V 2200 ps 20 fF | 18.29 | ss -40 C 0.72 V 2200 ps 20 fF | 11.59 | 36.64 % |
| `etlow_nor3_1/A/!B&!C` | rise | `near` | slow | sf -40 C 0.72 V 54 ps 20 fF | 485.2 | ss -40 C 0.72 V 54 ps 20 fF | 188.3 | 61.20 % |
| `etlow_nor3_1/A/!B&!C` | fall | `near` | slow | fs -40 C 0.72 V 2200 ps 20 fF | 28.24 | ss -40 C 0.72 V 2200 ps 20 fF | 16.41 | 41.88 % |
| `etlow_nor3_1/B/!A&!C` | rise | `near` | slow | sf -40 C 0.72 V 54 ps 20 fF | 566.8 | ss -40 C 0.72 V 54 ps 20 fF | 223.5 | 60.58 % |
| `etlow_nor3_1/B/!A&!C` | fall | `near` | slow | fs -40 C 0.72 V 2200 ps 20 fF | 33.67 | ss -40 C 0.72 V 2200 ps 20 fF | 17.34 | 48.50 % |
| `etlow_nor3_1/C/!A&!B` | rise | `near` | slow | sf -40 C 0.72 V 2200 ps 20 fF | 584.4 | ss -40 C 0.72 V 2200 ps 20 fF | 234.6 | 59.86 % |
| `etlow_nor3_1/C/!A&!B` | fall | `near` | slow | fs -40 C 0.72 V 2200 ps 20 fF | 37.68 | ss -40 C 0.72 V 2200 ps 20 fF | 17.53 | 53.48 % |
| `etlow_a21oi_1/A1/A2&!B1` | rise | `near` | slow | sf -40 C 0.72 V 344.7 ps 20 fF | 630.8 | ss -40 C 0.72 V 344.7 ps 20 fF | 252.4 | 59.99 % |
| `etlow_a21oi_1/A1/A2&!B1` | fall | `near` | slow | fs -40 C 0.72 V 2200 ps 20 fF | 31.17 | ss -40 C 0.72 V 2200 ps 20 fF | 16.91 | 45.76 % |
| `etlow_a21oi_1/A2/A1&!B1` | rise | `near` | slow | sf -40 C 0.72 V 54 ps 20 fF | 684 | ss -40 C 0.72 V 54 ps 20 fF | 268.2 | 60.80 % |
| `etlow_a21oi_1/A2/A1&!B1` | fall | `near` | slow | fs -40 C 0.72 V 2200 ps 20 fF | 32.2 | ss -40 C 0.72 V 2200 ps 20 fF | 17.61 | 45.31 % |
| `etlow_a21oi_1/B1/!A1&!A2` | rise | `near` | slow | sf -40 C 0.72 V 54 ps 20 fF | 348.2 | ss -40 C 0.72 V 54 ps 20 fF | 145 | 58.35 % |
| `etlow_a21oi_1/B1/!A1&!A2` | fall | `near` | slow | fs -40 C 0.72 V 2200 ps 20 fF | 25.53 | ss -40 C 0.72 V 2200 ps 20 fF | 15.07 | 40.99 % |
| `etlow_a21oi_1/B1/!A1&A2` | rise | `near` | slow | sf -40 C 0.72 V 54 ps 20 fF | 563.9 | ss -40 C 0.72 V 54 ps 20 fF | 224.6 | 60.17 % |
| `etlow_a21oi_1/B1/!A1&A2` | fall | `near` | slow | fs -40 C 0.72 V 2200 ps 20 fF | 25.58 | ss -40 C 0.72 V 2200 ps 20 fF | 15.07 | 41.09 % |
| `etlow_a21oi_1/B1/A1&!A2` | rise | `near` | slow | sf -40 C 0.72 V 54 ps 20 fF | 620.9 | ss -40 C 0.72 V 54 ps 20 fF | 241.3 | 61.13 % |
| `etlow_a21oi_1/B1/A1&!A2` | fall | `near` | slow | fs -40 C 0.72 V 2200 ps 20 fF | 25.58 | ss -40 C 0.72 V 2200 ps 20 fF | 15.07 | 41.08 % |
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
| `etlow_inv_1/A` | rise | `near` | fast | fs 125 C 0.88 V 2200 ps 0.5 fF | -0.2942 | ff 125 C 0.88 V 2200 ps 0.5 fF | -0.1717 | 41.65 % |
| `etlow_inv_1/A` | fall | `near` | fast | sf 125 C 0.88 V 54 ps 0.5 fF | 0.08614 | ff 125 C 0.88 V 54 ps 0.5 fF | 0.08669 | 0.65 % |
| `etlow_inv_4/A` | rise | `near` | fast | fs 125 C 0.88 V 2200 ps 0.5 fF | -0.3292 | ff 125 C 0.88 V 2200 ps 0.5 fF | -0.2025 | 38.47 % |
| `etlow_inv_4/A` | fall | `near` | fast | sf 125 C 0.88 V 54 ps 0.5 fF | 0.08472 | ff 125 C 0.88 V 54 ps 0.5 fF | 0.08554 | 0.97 % |
| `etlow_nand2_1/A/B` | rise | `near` | fast | fs 125 C 0.88 V 2200 ps 0.5 fF | -0.1186 | ff 125 C 0.88 V 2200 ps 0.5 fF | 0.00423 | 103.57 % |
| `etlow_nand2_1/A/B` | fall | `near` | fast | sf 125 C 0.88 V 54 ps 0.5 fF | 0.112 | ff 125 C 0.88 V 54 ps 0.5 fF | 0.1127 | 0.62 % |
| `etlow_nand2_1/B/A` | rise | `near` | fast | fs 125 C 0.88 V 54 ps 0.5 fF | 0.07408 | ff 125 C 0.88 V 54 ps 0.5 fF | 0.08006 | 8.07 % |
| `etlow_nand2_1/B/A` | fall | `near` | fast | sf 125 C 0.88 V 54 ps 0.5 fF | 0.1485 | ff 125 C 0.88 V 54 ps 0.5 fF | 0.1534 | 3.26 % |
| `etlow_nor3_1/A/!B&!C` | rise | `near` | fast | fs 125 C 0.88 V 2200 ps 0.5 fF | -0.4472 | ff 125 C 0.88 V 2200 ps 0.5 fF | -0.3566 | 20.26 % |
| `etlow_nor3_1/A/!B&!C` | fall | `near` | fast | sf -40 C 0.88 V 54 ps 0.5 fF | 0.2164 | ff 125 C 0.88 V 54 ps 0.5 fF | 0.2178 | 0.61 % |
| `etlow_nor3_1/B/!A&!C` | rise | `near` | fast | fs 125 C 0.88 V 2200 ps 0.5 fF | -0.09775 | ff 125 C 0.88 V 2200 ps 0.5 fF | -0.03358 | 65.64 % |
| `etlow_nor3_1/B/!A&!C` | fall | `near` | fast | sf -40 C 0.88 V 54 ps 0.5 fF | 0.2055 | ff -40 C 0.88 V 54 ps 0.5 fF | 0.3567 | 73.54 % |
| `etlow_nor3_1/C/!A&!B` | rise | `near` | fast | fs 125 C 0.88 V 2200 ps 0.5 fF | 0.1177 | ff 125 C 0.88 V 2200 ps 0.5 fF | 0.1925 | 63.51 % |
| `etlow_nor3_1/C/!A&!B` | fall | `near` | fast | sf -40 C 0.88 V 54 ps 0.5 fF | 0.1733 | ff -40 C 0.88 V 54 ps 0.5 fF | 0.3825 | 120.66 % |
| `etlow_a21oi_1/A1/A2&!B1` | rise | `near` | fast | fs 125 C 0.88 V 2200 ps 0.5 fF | -0.0323 | ff 125 C 0.88 V 2200 ps 0.5 fF | 0.0517 | 260.06 % |
| `etlow_a21oi_1/A1/A2&!B1` | fall | `near` | fast | sf -40 C 0.88 V 54 ps 0.5 fF | 0.162 | ff -40 C 0.88 V 54 ps 0.5 fF | 0.2651 | 63.62 % |
| `etlow_a21oi_1/A2/A1&!B1` | rise | `near` | fast | fs 125 C 0.88 V 2200 ps 0.5 fF | 0.09124 | ff 125 C 0.88 V 2200 ps 0.5 fF | 0.1971 | 116.06 % |
| `etlow_a21oi_1/A2/A1&!B1` | fall | `near` | fast | sf -40 C 0.88 V 54 ps 0.5 fF | 0.1941 | ff -40 C 0.88 V 54 ps 0.5 fF | 0.2931 | 51.03 % |
| `etlow_a21oi_1/B1/!A1&!A2` | rise | `near` | fast | fs 125 C 0.88 V 2200 ps 0.5 fF | -0.3637 | ff 125 C 0.88 V 2200 ps 0.5 fF | -0.278 | 23.57 % |
| `etlow_a21oi_1/B1/!A1&!A2` | fall | `near` | fast | sf 125 C 0.88 V 54 ps 0.5 fF | 0.1516 | ff 125 C 0.88 V 54 ps 0.5 fF | 0.1537 | 1.39 % |
| `etlow_a21oi_1/B1/!A1&A2` | rise | `near` | fast | fs 125 C 0.88 V 2200 ps 0.5 fF | -0.3493 | ff 125 C 0.88 V 2200 ps 0.5 fF | -0.2623 | 24.93 % |
| `etlow_a21oi_1/B1/!A1&A2` | fall | `near` | fast | sf 125 C 0.88 V 54 ps 0.5 fF | 0.153 | ff 125 C 0.88 V 54 ps 0.5 fF | 0.1559 | 1.92 % |
| `etlow_a21oi_1/B1/A1&!A2` | rise | `near` | fast | fs 125 C 0.88 V 2200 ps 0.5 fF | -0.1783 | ff 125 C 0.88 V 2200 ps 0.5 fF | -0.08711 | 51.14 % |
| `etlow_a21oi_1/B1/A1&!A2` | fall | `near` | fast | sf 125 C 0.88 V 54 ps 0.5 fF | 0.1571 | ff 125 C 0.88 V 54 ps 0.5 fF | 0.1596 | 1.61 % |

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

