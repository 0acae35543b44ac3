<!-- etlow corners --supply nom mid near --skew wrote this report (commit e05bde3, ngspice-45) -->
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

## Sign-off sets against the factorial search

A setup sign-off runs over the slow set of a supply point and a hold sign-off over its fast set. At `near` the slow set is ss, sf and fs with the supply 10 % low and the fast set ff, sf and fs with it 10 % high, each at -40 and 125 C. At `mid` and `nom` no sf or fs library is written yet, so their sets hold the ss or ff pair alone. For every arc and edge, each written library of a set is looked up in its own tables at the slew and load of the factorial worst (slow set) or best (fast set), carried on past its index as OpenSTA does. The set's slowest (or fastest) library is compared with the factorial value. A shortfall beyond the tie band is a finding and stands on the pending list under `study:corners:`. The factorial takes the typical library's input edge and each library its own, so part of a difference is the edge.

| Supply | Set | Libraries | Met | Short | Not measured | Largest shortfall |
|---|---|---|---|---|---|---|
| `nom` | slow | `ss_n40C_1v62`, `ss_125C_1v62` | 2 | 36 | 0 | +7.84 % (`etlow_nor3_1/B/!A&!C` rise) |
| `nom` | fast | `ff_n40C_1v98`, `ff_125C_1v98` | 19 | 19 | 0 | +392.31 % (`etlow_a21oi_1/A1/A2&!B1` rise) |
| `mid` | slow | `ss_n40C_1v08`, `ss_125C_1v08` | 10 | 28 | 0 | +39.24 % (`etlow_nor3_1/C/!A&!B` rise) |
| `mid` | fast | `ff_n40C_1v32`, `ff_125C_1v32` | 16 | 22 | 0 | +82.46 % (`etlow_nand2_1/A/B` rise) |
| `near` | slow | `ss_n40C_0v72`, `ss_125C_0v72`, `sf_n40C_0v72`, `sf_125C_0v72`, `fs_n40C_0v72`, `fs_125C_0v72` | 14 | 0 | 24 | +0.41 % (`etlow_mux2_1/S/!A0&A1` fall) |
| `near` | fast | `ff_n40C_0v88`, `ff_125C_0v88`, `sf_n40C_0v88`, `sf_125C_0v88`, `fs_n40C_0v88`, `fs_125C_0v88` | 10 | 28 | 0 | +49.37 % (`etlow_a21oi_1/A1/A2&!B1` rise) |

The library of each set that gives the set's slowest (slow set) or fastest (fast set) delay, counted over the arcs and edges that the whole set measures:

| Supply | Set | Library | Arcs and edges |
|---|---|---|---|
| `nom` | slow | `ss_n40C_1v62` | 20 of 38 |
| `nom` | slow | `ss_125C_1v62` | 18 of 38 |
| `nom` | fast | `ff_n40C_1v98` | 25 of 38 |
| `nom` | fast | `ff_125C_1v98` | 13 of 38 |
| `mid` | slow | `ss_n40C_1v08` | 34 of 38 |
| `mid` | slow | `ss_125C_1v08` | 4 of 38 |
| `mid` | fast | `ff_125C_1v32` | 21 of 38 |
| `mid` | fast | `ff_n40C_1v32` | 17 of 38 |
| `near` | slow | `sf_n40C_0v72` | 14 of 14 |
| `near` | slow | `fs_125C_0v72` | 0 of 14 |
| `near` | slow | `fs_n40C_0v72` | 0 of 14 |
| `near` | slow | `sf_125C_0v72` | 0 of 14 |
| `near` | slow | `ss_125C_0v72` | 0 of 14 |
| `near` | slow | `ss_n40C_0v72` | 0 of 14 |
| `near` | fast | `ff_125C_0v88` | 15 of 38 |
| `near` | fast | `fs_125C_0v88` | 12 of 38 |
| `near` | fast | `sf_n40C_0v88` | 6 of 38 |
| `near` | fast | `sf_125C_0v88` | 5 of 38 |
| `near` | fast | `ff_n40C_0v88` | 0 of 38 |
| `near` | fast | `fs_n40C_0v88` | 0 of 38 |

| Arc | Edge | Supply | Set | Factorial corner | ns | Closest library | ns | Shortfall |
|---|---|---|---|---|---|---|---|---|
| `etlow_inv_1/A` | rise | `nom` | slow | sf -40 C 1.62 V 250 ps 20 fF | 0.2144 | `ss_n40C_1v62` | 0.2081 | 2.94 % |
| `etlow_inv_1/A` | fall | `nom` | slow | ss 125 C 1.62 V 250 ps 20 fF | 0.2233 | `ss_125C_1v62` | 0.2207 | 1.19 % |
| `etlow_inv_4/A` | rise | `nom` | slow | sf -40 C 1.62 V 250 ps 80 fF | 0.2184 | `ss_n40C_1v62` | 0.2147 | 1.70 % |
| `etlow_inv_4/A` | fall | `nom` | slow | ss 125 C 1.62 V 250 ps 80 fF | 0.2266 | `ss_125C_1v62` | 0.225 | 0.70 % |
| `etlow_buf_1/A` | fall | `nom` | slow | ss -40 C 1.62 V 250 ps 20 fF | 0.2431 | `ss_n40C_1v62` | 0.2415 | 0.68 % |
| `etlow_nand2_1/A/B` | rise | `nom` | slow | sf -40 C 1.62 V 250 ps 20 fF | 0.2392 | `ss_n40C_1v62` | 0.2325 | 2.79 % |
| `etlow_nand2_1/A/B` | fall | `nom` | slow | ss 125 C 1.62 V 250 ps 20 fF | 0.2121 | `ss_125C_1v62` | 0.2091 | 1.40 % |
| `etlow_nand2_1/B/A` | rise | `nom` | slow | sf -40 C 1.62 V 250 ps 20 fF | 0.2664 | `ss_n40C_1v62` | 0.2565 | 3.71 % |
| `etlow_nand2_1/B/A` | fall | `nom` | slow | ss 125 C 1.62 V 250 ps 20 fF | 0.2052 | `ss_125C_1v62` | 0.2033 | 0.95 % |
| `etlow_nor3_1/A/!B&!C` | rise | `nom` | slow | sf -40 C 1.62 V 250 ps 20 fF | 0.2033 | `ss_n40C_1v62` | 0.1943 | 4.39 % |
| `etlow_nor3_1/A/!B&!C` | fall | `nom` | slow | ss 125 C 1.62 V 250 ps 20 fF | 0.333 | `ss_125C_1v62` | 0.3306 | 0.73 % |
| `etlow_nor3_1/B/!A&!C` | rise | `nom` | slow | sf -40 C 1.62 V 250 ps 20 fF | 0.2521 | `ss_n40C_1v62` | 0.2323 | 7.84 % |
| `etlow_nor3_1/B/!A&!C` | fall | `nom` | slow | ss 125 C 1.62 V 250 ps 20 fF | 0.4702 | `ss_125C_1v62` | 0.4669 | 0.71 % |
| `etlow_nor3_1/C/!A&!B` | rise | `nom` | slow | sf -40 C 1.62 V 250 ps 20 fF | 0.2643 | `ss_n40C_1v62` | 0.2466 | 6.70 % |
| `etlow_nor3_1/C/!A&!B` | fall | `nom` | slow | ss 125 C 1.62 V 250 ps 20 fF | 0.5816 | `ss_125C_1v62` | 0.5778 | 0.64 % |
| `etlow_a21oi_1/A1/A2&!B1` | rise | `nom` | slow | sf -40 C 1.62 V 250 ps 20 fF | 0.2662 | `ss_n40C_1v62` | 0.2473 | 7.09 % |
| `etlow_a21oi_1/A1/A2&!B1` | fall | `nom` | slow | ss 125 C 1.62 V 250 ps 20 fF | 0.3604 | `ss_125C_1v62` | 0.3566 | 1.06 % |
| `etlow_a21oi_1/A2/A1&!B1` | rise | `nom` | slow | sf -40 C 1.62 V 250 ps 20 fF | 0.2837 | `ss_n40C_1v62` | 0.2629 | 7.30 % |
| `etlow_a21oi_1/A2/A1&!B1` | fall | `nom` | slow | ss 125 C 1.62 V 250 ps 20 fF | 0.3462 | `ss_125C_1v62` | 0.3438 | 0.68 % |
| `etlow_a21oi_1/B1/!A1&!A2` | rise | `nom` | slow | sf -40 C 1.62 V 250 ps 20 fF | 0.2061 | `ss_n40C_1v62` | 0.1992 | 3.35 % |
| `etlow_a21oi_1/B1/!A1&!A2` | fall | `nom` | slow | ss 125 C 1.62 V 250 ps 20 fF | 0.3047 | `ss_125C_1v62` | 0.3017 | 1.01 % |
| `etlow_a21oi_1/B1/!A1&A2` | rise | `nom` | slow | sf -40 C 1.62 V 250 ps 20 fF | 0.2338 | `ss_n40C_1v62` | 0.2249 | 3.82 % |
| `etlow_a21oi_1/B1/!A1&A2` | fall | `nom` | slow | ss 125 C 1.62 V 250 ps 20 fF | 0.3067 | `ss_125C_1v62` | 0.3036 | 1.01 % |
| `etlow_a21oi_1/B1/A1&!A2` | rise | `nom` | slow | sf -40 C 1.62 V 250 ps 20 fF | 0.2543 | `ss_n40C_1v62` | 0.2438 | 4.12 % |
| `etlow_a21oi_1/B1/A1&!A2` | fall | `nom` | slow | ss 125 C 1.62 V 250 ps 20 fF | 0.3094 | `ss_125C_1v62` | 0.3063 | 1.00 % |
| `etlow_mux2_1/A0/!A1&!S` | rise | `nom` | slow | ss 125 C 1.62 V 250 ps 20 fF | 0.2889 | `ss_125C_1v62` | 0.2858 | 1.05 % |
| `etlow_mux2_1/A0/!A1&!S` | fall | `nom` | slow | ss -40 C 1.62 V 250 ps 20 fF | 0.3039 | `ss_n40C_1v62` | 0.3014 | 0.84 % |
| `etlow_mux2_1/A0/A1&!S` | rise | `nom` | slow | ss 125 C 1.62 V 250 ps 20 fF | 0.2893 | `ss_125C_1v62` | 0.2863 | 1.05 % |
| `etlow_mux2_1/A0/A1&!S` | fall | `nom` | slow | ss -40 C 1.62 V 250 ps 20 fF | 0.3039 | `ss_n40C_1v62` | 0.3014 | 0.84 % |
| `etlow_mux2_1/A1/!A0&S` | rise | `nom` | slow | ss 125 C 1.62 V 250 ps 20 fF | 0.2848 | `ss_125C_1v62` | 0.2816 | 1.13 % |
| `etlow_mux2_1/A1/!A0&S` | fall | `nom` | slow | ss -40 C 1.62 V 250 ps 20 fF | 0.3073 | `ss_n40C_1v62` | 0.3049 | 0.76 % |
| `etlow_mux2_1/A1/A0&S` | rise | `nom` | slow | ss 125 C 1.62 V 250 ps 20 fF | 0.2852 | `ss_125C_1v62` | 0.282 | 1.13 % |
| `etlow_mux2_1/A1/A0&S` | fall | `nom` | slow | ss -40 C 1.62 V 250 ps 20 fF | 0.3073 | `ss_n40C_1v62` | 0.3049 | 0.76 % |
| `etlow_mux2_1/S/!A0&A1` | rise | `nom` | slow | ss 125 C 1.62 V 250 ps 20 fF | 0.2325 | `ss_125C_1v62` | 0.2306 | 0.80 % |
| `etlow_mux2_1/S/A0&!A1` | rise | `nom` | slow | ss -40 C 1.62 V 250 ps 20 fF | 0.3298 | `ss_n40C_1v62` | 0.3274 | 0.71 % |
| `etlow_mux2_1/S/A0&!A1` | fall | `nom` | slow | ss 125 C 1.62 V 250 ps 20 fF | 0.3618 | `ss_125C_1v62` | 0.3589 | 0.79 % |
| `etlow_inv_1/A` | rise | `nom` | fast | fs 125 C 1.98 V 250 ps 0.5 fF | -0.01501 | `ff_125C_1v98` | -0.006762 | 54.96 % |
| `etlow_inv_1/A` | fall | `nom` | fast | sf -40 C 1.98 V 250 ps 0.5 fF | 0.008303 | `ff_n40C_1v98` | 0.0189 | 127.64 % |
| `etlow_inv_4/A` | rise | `nom` | fast | fs 125 C 1.98 V 250 ps 0.5 fF | -0.01917 | `ff_125C_1v98` | -0.009879 | 48.45 % |
| `etlow_inv_4/A` | fall | `nom` | fast | sf -40 C 1.98 V 250 ps 0.5 fF | 0.003456 | `ff_n40C_1v98` | 0.01408 | 307.30 % |
| `etlow_nand2_1/A/B` | rise | `nom` | fast | fs 125 C 1.98 V 250 ps 0.5 fF | 0.008055 | `ff_125C_1v98` | 0.01511 | 87.63 % |
| `etlow_nand2_1/A/B` | fall | `nom` | fast | sf -40 C 1.98 V 250 ps 0.5 fF | 0.006958 | `ff_n40C_1v98` | 0.01655 | 137.81 % |
| `etlow_nand2_1/B/A` | rise | `nom` | fast | fs 125 C 1.98 V 3.8 ps 0.5 fF | 0.02005 | `ff_125C_1v98` | 0.02055 | 2.47 % |
| `etlow_nor3_1/A/!B&!C` | rise | `nom` | fast | fs 125 C 1.98 V 250 ps 0.5 fF | -0.03682 | `ff_125C_1v98` | -0.03197 | 13.18 % |
| `etlow_nor3_1/B/!A&!C` | rise | `nom` | fast | ff 125 C 1.98 V 250 ps 0.5 fF | -0.005656 | `ff_125C_1v98` | -0.002613 | 53.81 % |
| `etlow_nor3_1/B/!A&!C` | fall | `nom` | fast | sf -40 C 1.98 V 3.8 ps 0.5 fF | 0.08974 | `ff_n40C_1v98` | 0.09321 | 3.87 % |
| `etlow_nor3_1/C/!A&!B` | rise | `nom` | fast | ff 125 C 1.98 V 250 ps 0.5 fF | 0.007963 | `ff_125C_1v98` | 0.01012 | 27.05 % |
| `etlow_nor3_1/C/!A&!B` | fall | `nom` | fast | sf -40 C 1.98 V 3.8 ps 0.5 fF | 0.1225 | `ff_n40C_1v98` | 0.1297 | 5.88 % |
| `etlow_a21oi_1/A1/A2&!B1` | rise | `nom` | fast | fs 125 C 1.98 V 250 ps 0.5 fF | 0.0007372 | `ff_125C_1v98` | 0.003629 | 392.31 % |
| `etlow_a21oi_1/A1/A2&!B1` | fall | `nom` | fast | sf -40 C 1.98 V 3.8 ps 0.5 fF | 0.04203 | `ff_n40C_1v98` | 0.04321 | 2.81 % |
| `etlow_a21oi_1/A2/A1&!B1` | rise | `nom` | fast | fs 125 C 1.98 V 250 ps 0.5 fF | 0.01721 | `ff_125C_1v98` | 0.0207 | 20.29 % |
| `etlow_a21oi_1/A2/A1&!B1` | fall | `nom` | fast | sf -40 C 1.98 V 3.8 ps 0.5 fF | 0.0461 | `ff_n40C_1v98` | 0.04722 | 2.43 % |
| `etlow_a21oi_1/B1/!A1&!A2` | rise | `nom` | fast | fs 125 C 1.98 V 250 ps 0.5 fF | -0.03047 | `ff_125C_1v98` | -0.02578 | 15.38 % |
| `etlow_a21oi_1/B1/!A1&A2` | rise | `nom` | fast | fs 125 C 1.98 V 250 ps 0.5 fF | -0.02472 | `ff_125C_1v98` | -0.01979 | 19.95 % |
| `etlow_a21oi_1/B1/A1&!A2` | rise | `nom` | fast | fs 125 C 1.98 V 250 ps 0.5 fF | 0.0007269 | `ff_125C_1v98` | 0.003551 | 388.56 % |
| `etlow_inv_1/A` | rise | `mid` | slow | sf -40 C 1.08 V 410 ps 20 fF | 1.001 | `ss_n40C_1v08` | 0.793 | 20.79 % |
| `etlow_inv_4/A` | rise | `mid` | slow | sf -40 C 1.08 V 410 ps 80 fF | 1.023 | `ss_n40C_1v08` | 0.8639 | 15.53 % |
| `etlow_buf_1/A` | fall | `mid` | slow | sf -40 C 1.08 V 410 ps 20 fF | 0.9179 | `ss_n40C_1v08` | 0.8312 | 9.44 % |
| `etlow_nand2_1/A/B` | rise | `mid` | slow | sf -40 C 1.08 V 410 ps 20 fF | 1.166 | `ss_n40C_1v08` | 0.9166 | 21.40 % |
| `etlow_nand2_1/B/A` | rise | `mid` | slow | sf -40 C 1.08 V 410 ps 20 fF | 1.317 | `ss_n40C_1v08` | 0.999 | 24.14 % |
| `etlow_nor3_1/A/!B&!C` | rise | `mid` | slow | sf -40 C 1.08 V 410 ps 20 fF | 1.681 | `ss_n40C_1v08` | 1.041 | 38.05 % |
| `etlow_nor3_1/A/!B&!C` | fall | `mid` | slow | fs -40 C 1.08 V 410 ps 20 fF | 0.804 | `ss_n40C_1v08` | 0.7981 | 0.74 % |
| `etlow_nor3_1/B/!A&!C` | rise | `mid` | slow | sf -40 C 1.08 V 410 ps 20 fF | 2.167 | `ss_n40C_1v08` | 1.318 | 39.19 % |
| `etlow_nor3_1/B/!A&!C` | fall | `mid` | slow | fs 125 C 1.08 V 410 ps 20 fF | 1.069 | `ss_125C_1v08` | 1.013 | 5.20 % |
| `etlow_nor3_1/C/!A&!B` | rise | `mid` | slow | sf -40 C 1.08 V 410 ps 20 fF | 2.354 | `ss_n40C_1v08` | 1.43 | 39.24 % |
| `etlow_nor3_1/C/!A&!B` | fall | `mid` | slow | fs 125 C 1.08 V 410 ps 20 fF | 1.327 | `ss_125C_1v08` | 1.217 | 8.29 % |
| `etlow_a21oi_1/A1/A2&!B1` | rise | `mid` | slow | sf -40 C 1.08 V 410 ps 20 fF | 2.066 | `ss_n40C_1v08` | 1.316 | 36.30 % |
| `etlow_a21oi_1/A1/A2&!B1` | fall | `mid` | slow | fs 125 C 1.08 V 410 ps 20 fF | 0.9035 | `ss_125C_1v08` | 0.8515 | 5.75 % |
| `etlow_a21oi_1/A2/A1&!B1` | rise | `mid` | slow | sf -40 C 1.08 V 410 ps 20 fF | 2.245 | `ss_n40C_1v08` | 1.4 | 37.64 % |
| `etlow_a21oi_1/A2/A1&!B1` | fall | `mid` | slow | fs 125 C 1.08 V 410 ps 20 fF | 0.913 | `ss_125C_1v08` | 0.8602 | 5.78 % |
| `etlow_a21oi_1/B1/!A1&!A2` | rise | `mid` | slow | sf -40 C 1.08 V 410 ps 20 fF | 1.24 | `ss_n40C_1v08` | 0.8736 | 29.57 % |
| `etlow_a21oi_1/B1/!A1&!A2` | fall | `mid` | slow | fs -40 C 1.08 V 410 ps 20 fF | 0.749 | `ss_n40C_1v08` | 0.7372 | 1.58 % |
| `etlow_a21oi_1/B1/!A1&A2` | rise | `mid` | slow | sf -40 C 1.08 V 410 ps 20 fF | 1.717 | `ss_n40C_1v08` | 1.12 | 34.81 % |
| `etlow_a21oi_1/B1/!A1&A2` | fall | `mid` | slow | fs -40 C 1.08 V 410 ps 20 fF | 0.7516 | `ss_n40C_1v08` | 0.7386 | 1.74 % |
| `etlow_a21oi_1/B1/A1&!A2` | rise | `mid` | slow | sf -40 C 1.08 V 410 ps 20 fF | 1.914 | `ss_n40C_1v08` | 1.218 | 36.36 % |
| `etlow_a21oi_1/B1/A1&!A2` | fall | `mid` | slow | fs -40 C 1.08 V 410 ps 20 fF | 0.7519 | `ss_n40C_1v08` | 0.7389 | 1.72 % |
| `etlow_mux2_1/A0/!A1&!S` | fall | `mid` | slow | sf -40 C 1.08 V 410 ps 20 fF | 1.538 | `ss_n40C_1v08` | 1.279 | 16.84 % |
| `etlow_mux2_1/A0/A1&!S` | fall | `mid` | slow | sf -40 C 1.08 V 410 ps 20 fF | 1.538 | `ss_n40C_1v08` | 1.279 | 16.84 % |
| `etlow_mux2_1/A1/!A0&S` | fall | `mid` | slow | sf -40 C 1.08 V 410 ps 20 fF | 1.557 | `ss_n40C_1v08` | 1.3 | 16.50 % |
| `etlow_mux2_1/A1/A0&S` | fall | `mid` | slow | sf -40 C 1.08 V 410 ps 20 fF | 1.557 | `ss_n40C_1v08` | 1.3 | 16.50 % |
| `etlow_mux2_1/S/!A0&A1` | fall | `mid` | slow | sf -40 C 1.08 V 410 ps 20 fF | 1.289 | `ss_n40C_1v08` | 1.089 | 15.54 % |
| `etlow_mux2_1/S/A0&!A1` | rise | `mid` | slow | sf -40 C 1.08 V 410 ps 20 fF | 1.723 | `ss_n40C_1v08` | 1.455 | 15.56 % |
| `etlow_mux2_1/S/A0&!A1` | fall | `mid` | slow | sf -40 C 1.08 V 410 ps 20 fF | 1.336 | `ss_n40C_1v08` | 1.317 | 1.44 % |
| `etlow_inv_1/A` | rise | `mid` | fast | fs 125 C 1.32 V 410 ps 0.5 fF | -0.02104 | `ff_125C_1v32` | -0.005409 | 74.29 % |
| `etlow_inv_1/A` | fall | `mid` | fast | ff -40 C 1.32 V 8.6 ps 0.5 fF | 0.02 | `ff_n40C_1v32` | 0.02022 | 1.08 % |
| `etlow_inv_4/A` | rise | `mid` | fast | fs 125 C 1.32 V 410 ps 0.5 fF | -0.02697 | `ff_125C_1v32` | -0.01241 | 53.98 % |
| `etlow_buf_1/A` | fall | `mid` | fast | ff 125 C 1.32 V 8.6 ps 0.5 fF | 0.05768 | `ff_125C_1v32` | 0.05807 | 0.67 % |
| `etlow_nand2_1/A/B` | rise | `mid` | fast | fs 125 C 1.32 V 410 ps 0.5 fF | 0.01621 | `ff_125C_1v32` | 0.02958 | 82.46 % |
| `etlow_nand2_1/A/B` | fall | `mid` | fast | ff -40 C 1.32 V 8.6 ps 0.5 fF | 0.02577 | `ff_n40C_1v32` | 0.02608 | 1.19 % |
| `etlow_nand2_1/B/A` | rise | `mid` | fast | fs 125 C 1.32 V 8.6 ps 0.5 fF | 0.03212 | `ff_125C_1v32` | 0.03361 | 4.62 % |
| `etlow_nor3_1/A/!B&!C` | rise | `mid` | fast | fs 125 C 1.32 V 410 ps 0.5 fF | -0.04264 | `ff_125C_1v32` | -0.0306 | 28.25 % |
| `etlow_nor3_1/A/!B&!C` | fall | `mid` | fast | sf -40 C 1.32 V 8.6 ps 0.5 fF | 0.05514 | `ff_n40C_1v32` | 0.05575 | 1.11 % |
| `etlow_nor3_1/B/!A&!C` | rise | `mid` | fast | ff 125 C 1.32 V 410 ps 0.5 fF | 0.02376 | `ff_125C_1v32` | 0.02816 | 18.54 % |
| `etlow_nor3_1/B/!A&!C` | fall | `mid` | fast | sf -40 C 1.32 V 8.6 ps 0.5 fF | 0.1042 | `ff_n40C_1v32` | 0.1291 | 23.89 % |
| `etlow_nor3_1/C/!A&!B` | fall | `mid` | fast | sf -40 C 1.08 V 8.6 ps 0.5 fF | 0.1144 | `ff_n40C_1v32` | 0.1687 | 47.41 % |
| `etlow_a21oi_1/A1/A2&!B1` | rise | `mid` | fast | fs 125 C 1.32 V 410 ps 0.5 fF | 0.02828 | `ff_125C_1v32` | 0.03406 | 20.45 % |
| `etlow_a21oi_1/A1/A2&!B1` | fall | `mid` | fast | sf -40 C 1.32 V 8.6 ps 0.5 fF | 0.0597 | `ff_n40C_1v32` | 0.07253 | 21.48 % |
| `etlow_a21oi_1/A2/A1&!B1` | rise | `mid` | fast | fs 125 C 1.32 V 8.6 ps 0.5 fF | 0.04381 | `ff_125C_1v32` | 0.04468 | 1.99 % |
| `etlow_a21oi_1/A2/A1&!B1` | fall | `mid` | fast | sf -40 C 1.32 V 8.6 ps 0.5 fF | 0.06652 | `ff_n40C_1v32` | 0.07893 | 18.65 % |
| `etlow_a21oi_1/B1/!A1&!A2` | rise | `mid` | fast | fs 125 C 1.32 V 410 ps 0.5 fF | -0.0337 | `ff_125C_1v32` | -0.02383 | 29.29 % |
| `etlow_a21oi_1/B1/!A1&!A2` | fall | `mid` | fast | sf -40 C 1.32 V 8.6 ps 0.5 fF | 0.03788 | `ff_n40C_1v32` | 0.03826 | 0.99 % |
| `etlow_a21oi_1/B1/!A1&A2` | rise | `mid` | fast | fs 125 C 1.32 V 410 ps 0.5 fF | -0.02707 | `ff_125C_1v32` | -0.01699 | 37.24 % |
| `etlow_a21oi_1/B1/!A1&A2` | fall | `mid` | fast | sf -40 C 1.32 V 8.6 ps 0.5 fF | 0.038 | `ff_n40C_1v32` | 0.03852 | 1.37 % |
| `etlow_a21oi_1/B1/A1&!A2` | rise | `mid` | fast | fs 125 C 1.32 V 410 ps 0.5 fF | 0.01745 | `ff_125C_1v32` | 0.02474 | 41.75 % |
| `etlow_a21oi_1/B1/A1&!A2` | fall | `mid` | fast | sf -40 C 1.32 V 8.6 ps 0.5 fF | 0.0387 | `ff_n40C_1v32` | 0.03904 | 0.88 % |
| `etlow_inv_1/A` | rise | `near` | fast | fs 125 C 0.88 V 2200 ps 0.5 fF | -0.2942 | `fs_125C_0v88` | -0.283 | 3.82 % |
| `etlow_buf_1/A` | fall | `near` | fast | ff 125 C 0.88 V 54 ps 0.5 fF | 0.1588 | `ff_125C_0v88` | 0.1643 | 3.51 % |
| `etlow_nand2_1/A/B` | rise | `near` | fast | fs 125 C 0.88 V 2200 ps 0.5 fF | -0.1186 | `fs_125C_0v88` | -0.1154 | 2.69 % |
| `etlow_nand2_1/B/A` | rise | `near` | fast | fs 125 C 0.88 V 54 ps 0.5 fF | 0.07408 | `fs_125C_0v88` | 0.07748 | 4.59 % |
| `etlow_nor3_1/A/!B&!C` | rise | `near` | fast | fs 125 C 0.88 V 2200 ps 0.5 fF | -0.4472 | `fs_125C_0v88` | -0.4138 | 7.48 % |
| `etlow_nor3_1/B/!A&!C` | rise | `near` | fast | fs 125 C 0.88 V 2200 ps 0.5 fF | -0.09775 | `fs_125C_0v88` | -0.06504 | 33.46 % |
| `etlow_nor3_1/B/!A&!C` | fall | `near` | fast | sf -40 C 0.88 V 54 ps 0.5 fF | 0.2055 | `sf_n40C_0v88` | 0.2101 | 2.24 % |
| `etlow_nor3_1/C/!A&!B` | rise | `near` | fast | fs 125 C 0.88 V 2200 ps 0.5 fF | 0.1177 | `fs_125C_0v88` | 0.138 | 17.24 % |
| `etlow_nor3_1/C/!A&!B` | fall | `near` | fast | sf -40 C 0.88 V 54 ps 0.5 fF | 0.1733 | `sf_n40C_0v88` | 0.1819 | 4.94 % |
| `etlow_a21oi_1/A1/A2&!B1` | rise | `near` | fast | fs 125 C 0.88 V 2200 ps 0.5 fF | -0.0323 | `fs_125C_0v88` | -0.01636 | 49.37 % |
| `etlow_a21oi_1/A1/A2&!B1` | fall | `near` | fast | sf -40 C 0.88 V 54 ps 0.5 fF | 0.162 | `sf_n40C_0v88` | 0.1646 | 1.60 % |
| `etlow_a21oi_1/A2/A1&!B1` | rise | `near` | fast | fs 125 C 0.88 V 2200 ps 0.5 fF | 0.09124 | `fs_125C_0v88` | 0.1045 | 14.59 % |
| `etlow_a21oi_1/A2/A1&!B1` | fall | `near` | fast | sf -40 C 0.88 V 54 ps 0.5 fF | 0.1941 | `sf_n40C_0v88` | 0.1961 | 1.07 % |
| `etlow_a21oi_1/B1/!A1&!A2` | rise | `near` | fast | fs 125 C 0.88 V 2200 ps 0.5 fF | -0.3637 | `fs_125C_0v88` | -0.3409 | 6.29 % |
| `etlow_a21oi_1/B1/!A1&!A2` | fall | `near` | fast | sf 125 C 0.88 V 54 ps 0.5 fF | 0.1516 | `sf_125C_0v88` | 0.1526 | 0.69 % |
| `etlow_a21oi_1/B1/!A1&A2` | rise | `near` | fast | fs 125 C 0.88 V 2200 ps 0.5 fF | -0.3493 | `fs_125C_0v88` | -0.3266 | 6.51 % |
| `etlow_a21oi_1/B1/!A1&A2` | fall | `near` | fast | sf 125 C 0.88 V 54 ps 0.5 fF | 0.153 | `sf_125C_0v88` | 0.1541 | 0.72 % |
| `etlow_a21oi_1/B1/A1&!A2` | rise | `near` | fast | fs 125 C 0.88 V 2200 ps 0.5 fF | -0.1783 | `fs_125C_0v88` | -0.1612 | 9.57 % |
| `etlow_mux2_1/A0/!A1&!S` | rise | `near` | fast | ff 125 C 0.88 V 54 ps 0.5 fF | 0.3528 | `ff_125C_0v88` | 0.3549 | 0.61 % |
| `etlow_mux2_1/A0/!A1&!S` | fall | `near` | fast | ff 125 C 0.88 V 54 ps 0.5 fF | 0.2648 | `ff_125C_0v88` | 0.2694 | 1.71 % |
| `etlow_mux2_1/A0/A1&!S` | rise | `near` | fast | ff 125 C 0.88 V 54 ps 0.5 fF | 0.3549 | `ff_125C_0v88` | 0.3571 | 0.61 % |
| `etlow_mux2_1/A0/A1&!S` | fall | `near` | fast | ff 125 C 0.88 V 54 ps 0.5 fF | 0.2663 | `ff_125C_0v88` | 0.2709 | 1.71 % |
| `etlow_mux2_1/A1/!A0&S` | fall | `near` | fast | ff 125 C 0.88 V 54 ps 0.5 fF | 0.2844 | `ff_125C_0v88` | 0.2885 | 1.44 % |
| `etlow_mux2_1/A1/A0&S` | fall | `near` | fast | ff 125 C 0.88 V 54 ps 0.5 fF | 0.2861 | `ff_125C_0v88` | 0.2902 | 1.43 % |
| `etlow_mux2_1/S/!A0&A1` | rise | `near` | fast | ff 125 C 0.88 V 54 ps 0.5 fF | 0.2791 | `ff_125C_0v88` | 0.2823 | 1.15 % |
| `etlow_mux2_1/S/!A0&A1` | fall | `near` | fast | ff 125 C 0.88 V 54 ps 0.5 fF | 0.2133 | `ff_125C_0v88` | 0.2181 | 2.26 % |
| `etlow_mux2_1/S/A0&!A1` | rise | `near` | fast | ff 125 C 0.88 V 54 ps 0.5 fF | 0.3074 | `ff_125C_0v88` | 0.3123 | 1.61 % |
| `etlow_mux2_1/S/A0&!A1` | fall | `near` | fast | ff 125 C 0.88 V 54 ps 0.5 fF | 0.4607 | `ff_125C_0v88` | 0.466 | 1.16 % |

Arcs and edges that a set does not measure, because one of its libraries leaves their cell out (each such cell stands on the pending list as `etlow:liberty:CELL/CORNER/present`). The closest of the other libraries is given, but a set is not judged without all of its libraries:

| Arc | Edge | Supply | Set | Left out of | Factorial corner | ns | Closest other library | ns | Shortfall without it |
|---|---|---|---|---|---|---|---|---|---|
| `etlow_inv_1/A` | rise | `near` | slow | `fs_125C_0v72` | sf -40 C 0.72 V 54 ps 20 fF | 258.1 | `sf_n40C_0v72` | 258 | 0.05 % |
| `etlow_inv_1/A` | fall | `near` | slow | `fs_125C_0v72` | fs -40 C 0.72 V 2200 ps 20 fF | 15.11 | `fs_n40C_0v72` | 15.88 | -5.09 % |
| `etlow_inv_4/A` | rise | `near` | slow | `fs_125C_0v72` | sf -40 C 0.72 V 2200 ps 80 fF | 258.2 | `sf_n40C_0v72` | 257.1 | 0.43 % |
| `etlow_inv_4/A` | fall | `near` | slow | `fs_125C_0v72` | fs -40 C 0.72 V 2200 ps 80 fF | 15.46 | `fs_n40C_0v72` | 16.27 | -5.25 % |
| `etlow_nand2_1/A/B` | rise | `near` | slow | `fs_125C_0v72` | sf -40 C 0.72 V 54 ps 20 fF | 316.9 | `sf_n40C_0v72` | 317 | -0.03 % |
| `etlow_nand2_1/A/B` | fall | `near` | slow | `fs_125C_0v72` | fs -40 C 0.72 V 2200 ps 20 fF | 17.31 | `fs_n40C_0v72` | 17.78 | -2.74 % |
| `etlow_nand2_1/B/A` | rise | `near` | slow | `fs_125C_0v72` | sf -40 C 0.72 V 54 ps 20 fF | 362.8 | `sf_n40C_0v72` | 362.3 | 0.16 % |
| `etlow_nand2_1/B/A` | fall | `near` | slow | `fs_125C_0v72` | fs -40 C 0.72 V 2200 ps 20 fF | 18.29 | `fs_n40C_0v72` | 18.9 | -3.32 % |
| `etlow_nor3_1/A/!B&!C` | rise | `near` | slow | `fs_125C_0v72` | sf -40 C 0.72 V 54 ps 20 fF | 485.2 | `sf_n40C_0v72` | 485.2 | 0.02 % |
| `etlow_nor3_1/A/!B&!C` | fall | `near` | slow | `fs_125C_0v72` | fs -40 C 0.72 V 2200 ps 20 fF | 28.24 | `fs_n40C_0v72` | 28.65 | -1.43 % |
| `etlow_nor3_1/B/!A&!C` | rise | `near` | slow | `fs_125C_0v72` | sf -40 C 0.72 V 54 ps 20 fF | 566.8 | `sf_n40C_0v72` | 566.8 | 0.00 % |
| `etlow_nor3_1/B/!A&!C` | fall | `near` | slow | `fs_125C_0v72` | fs -40 C 0.72 V 2200 ps 20 fF | 33.67 | `fs_n40C_0v72` | 33.7 | -0.07 % |
| `etlow_nor3_1/C/!A&!B` | rise | `near` | slow | `fs_125C_0v72` | sf -40 C 0.72 V 2200 ps 20 fF | 584.4 | `sf_n40C_0v72` | 583.2 | 0.21 % |
| `etlow_nor3_1/C/!A&!B` | fall | `near` | slow | `fs_125C_0v72` | fs -40 C 0.72 V 2200 ps 20 fF | 37.68 | `fs_n40C_0v72` | 37.72 | -0.08 % |
| `etlow_a21oi_1/A1/A2&!B1` | rise | `near` | slow | `fs_125C_0v72` | sf -40 C 0.72 V 344.7 ps 20 fF | 630.8 | `sf_n40C_0v72` | 629.5 | 0.20 % |
| `etlow_a21oi_1/A1/A2&!B1` | fall | `near` | slow | `fs_125C_0v72` | fs -40 C 0.72 V 2200 ps 20 fF | 31.17 | `fs_n40C_0v72` | 31.45 | -0.87 % |
| `etlow_a21oi_1/A2/A1&!B1` | rise | `near` | slow | `fs_125C_0v72` | sf -40 C 0.72 V 54 ps 20 fF | 684 | `sf_n40C_0v72` | 682.9 | 0.17 % |
| `etlow_a21oi_1/A2/A1&!B1` | fall | `near` | slow | `fs_125C_0v72` | fs -40 C 0.72 V 2200 ps 20 fF | 32.2 | `fs_n40C_0v72` | 32.47 | -0.85 % |
| `etlow_a21oi_1/B1/!A1&!A2` | rise | `near` | slow | `fs_125C_0v72` | sf -40 C 0.72 V 54 ps 20 fF | 348.2 | `sf_n40C_0v72` | 348.1 | 0.02 % |
| `etlow_a21oi_1/B1/!A1&!A2` | fall | `near` | slow | `fs_125C_0v72` | fs -40 C 0.72 V 2200 ps 20 fF | 25.53 | `fs_n40C_0v72` | 25.98 | -1.76 % |
| `etlow_a21oi_1/B1/!A1&A2` | rise | `near` | slow | `fs_125C_0v72` | sf -40 C 0.72 V 54 ps 20 fF | 563.9 | `sf_n40C_0v72` | 563.8 | 0.02 % |
| `etlow_a21oi_1/B1/!A1&A2` | fall | `near` | slow | `fs_125C_0v72` | fs -40 C 0.72 V 2200 ps 20 fF | 25.58 | `fs_n40C_0v72` | 26.02 | -1.75 % |
| `etlow_a21oi_1/B1/A1&!A2` | rise | `near` | slow | `fs_125C_0v72` | sf -40 C 0.72 V 54 ps 20 fF | 620.9 | `sf_n40C_0v72` | 620.8 | 0.01 % |
| `etlow_a21oi_1/B1/A1&!A2` | fall | `near` | slow | `fs_125C_0v72` | fs -40 C 0.72 V 2200 ps 20 fF | 25.58 | `fs_n40C_0v72` | 26.03 | -1.75 % |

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

