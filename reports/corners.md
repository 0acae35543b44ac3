<!-- etlow corners --supply nom mid near --skew --report reports/corners.md wrote this report (commit 209b955, ngspice-45) -->
# Worst-case corners

Each arc and output edge is simulated at every combination of supply, temperature, process, input slew and load (the factorial grid). The supply takes its levels over ±10 % of the supply point, and slew and load the first, middle and last point of the arc's index in the typical library of that supply. OFAT and the adaptive search pick corners of the same grid, so each pick is scored by its factorial value. A pick hits when that value lies within 0.5 % or 0.2 ps, whichever is larger, of the factorial worst, and corners inside that band count as ties. The factorial worst of every arc and edge is also run alone in its own deck (column Alone) and again at half the step and reltol=1e-4, and both must agree with it within the same band.

## Hit rate

| Supply | Method | Arcs and edges | Hits | Hit rate | Simulations per arc and edge |
|---|---|---|---|---|---|
| `nom` | factorial | 38 | 38 | 100 % | 405.0 (least 405, most 405) |
| `nom` | ofat | 38 | 19 | 50 % | 14.0 (least 14, most 14) |
| `nom` | adaptive | 38 | 38 | 100 % | 24.2 (least 23, most 31) |
| `mid` | factorial | 38 | 38 | 100 % | 405.0 (least 405, most 405) |
| `mid` | ofat | 38 | 20 | 53 % | 14.0 (least 14, most 14) |
| `mid` | adaptive | 38 | 38 | 100 % | 25.5 (least 23, most 31) |
| `near` | factorial | 38 | 38 | 100 % | 405.0 (least 405, most 405) |
| `near` | ofat | 38 | 25 | 66 % | 14.0 (least 14, most 14) |
| `near` | adaptive | 38 | 38 | 100 % | 26.1 (least 23, most 39) |

## `nom` (supply levels 1.62, 1.8, 1.98 V)

| Arc | Edge | Factorial worst | ns | Ties | Alone ns | ofat corner | ns | hit | runs | adaptive corner | ns | hit | runs |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| `etlow_inv_1/A` | rise | sf -40 C 1.62 V 250 ps 20 fF | 0.2007 | 0 | 0.2007 | ss -40 C 1.62 V 250 ps 20 fF | 0.1984 | no | 14 | sf -40 C 1.62 V 250 ps 20 fF | 0.2007 | yes | 23 |
| `etlow_inv_1/A` | fall | ss 125 C 1.62 V 250 ps 20 fF | 0.2137 | 0 | 0.2137 | ss 125 C 1.62 V 250 ps 20 fF | 0.2137 | yes | 14 | ss 125 C 1.62 V 250 ps 20 fF | 0.2137 | yes | 23 |
| `etlow_inv_4/A` | rise | sf -40 C 1.62 V 250 ps 80 fF | 0.2007 | 0 | 0.2007 | ss -40 C 1.62 V 250 ps 80 fF | 0.1984 | no | 14 | sf -40 C 1.62 V 250 ps 80 fF | 0.2007 | yes | 23 |
| `etlow_inv_4/A` | fall | ss 125 C 1.62 V 250 ps 80 fF | 0.2137 | 0 | 0.2137 | ss 125 C 1.62 V 250 ps 80 fF | 0.2137 | yes | 14 | ss 125 C 1.62 V 250 ps 80 fF | 0.2137 | yes | 23 |
| `etlow_buf_1/A` | rise | ss -40 C 1.62 V 250 ps 20 fF | 0.2153 | 0 | 0.2153 | ss 125 C 1.62 V 250 ps 20 fF | 0.2107 | no | 14 | ss -40 C 1.62 V 250 ps 20 fF | 0.2153 | yes | 24 |
| `etlow_buf_1/A` | fall | ss -40 C 1.62 V 250 ps 20 fF | 0.2403 | 0 | 0.2403 | ss 125 C 1.62 V 250 ps 20 fF | 0.2133 | no | 14 | ss -40 C 1.62 V 250 ps 20 fF | 0.2403 | yes | 24 |
| `etlow_nand2_1/A/B` | rise | sf -40 C 1.62 V 250 ps 20 fF | 0.2191 | 0 | 0.2191 | ss -40 C 1.62 V 250 ps 20 fF | 0.2174 | no | 14 | sf -40 C 1.62 V 250 ps 20 fF | 0.2191 | yes | 30 |
| `etlow_nand2_1/A/B` | fall | ss 125 C 1.62 V 250 ps 20 fF | 0.2058 | 0 | 0.2058 | ss 125 C 1.62 V 250 ps 20 fF | 0.2058 | yes | 14 | ss 125 C 1.62 V 250 ps 20 fF | 0.2058 | yes | 23 |
| `etlow_nand2_1/B/A` | rise | sf -40 C 1.62 V 250 ps 20 fF | 0.2403 | 0 | 0.2403 | ss -40 C 1.62 V 250 ps 20 fF | 0.2374 | no | 14 | sf -40 C 1.62 V 250 ps 20 fF | 0.2403 | yes | 23 |
| `etlow_nand2_1/B/A` | fall | ss 125 C 1.62 V 250 ps 20 fF | 0.2043 | 0 | 0.2043 | ss 125 C 1.62 V 250 ps 20 fF | 0.2043 | yes | 14 | ss 125 C 1.62 V 250 ps 20 fF | 0.2043 | yes | 24 |
| `etlow_nor3_1/A/!B&!C` | rise | sf -40 C 1.62 V 250 ps 20 fF | 0.1918 | 0 | 0.1918 | ss -40 C 1.62 V 250 ps 20 fF | 0.1864 | no | 14 | sf -40 C 1.62 V 250 ps 20 fF | 0.1918 | yes | 23 |
| `etlow_nor3_1/A/!B&!C` | fall | ss 125 C 1.62 V 250 ps 20 fF | 0.309 | 0 | 0.309 | ss 125 C 1.62 V 250 ps 20 fF | 0.309 | yes | 14 | ss 125 C 1.62 V 250 ps 20 fF | 0.309 | yes | 24 |
| `etlow_nor3_1/B/!A&!C` | rise | sf -40 C 1.62 V 250 ps 20 fF | 0.2373 | 0 | 0.2373 | ss -40 C 1.62 V 250 ps 20 fF | 0.2255 | no | 14 | sf -40 C 1.62 V 250 ps 20 fF | 0.2373 | yes | 23 |
| `etlow_nor3_1/B/!A&!C` | fall | ss 125 C 1.62 V 250 ps 20 fF | 0.4415 | 0 | 0.4415 | ss 125 C 1.62 V 250 ps 20 fF | 0.4415 | yes | 14 | ss 125 C 1.62 V 250 ps 20 fF | 0.4415 | yes | 24 |
| `etlow_nor3_1/C/!A&!B` | rise | sf -40 C 1.62 V 250 ps 20 fF | 0.2524 | 0 | 0.2524 | ss -40 C 1.62 V 250 ps 20 fF | 0.2395 | no | 14 | sf -40 C 1.62 V 250 ps 20 fF | 0.2524 | yes | 23 |
| `etlow_nor3_1/C/!A&!B` | fall | ss 125 C 1.62 V 250 ps 20 fF | 0.552 | 0 | 0.552 | fs 125 C 1.62 V 250 ps 20 fF | 0.5432 | no | 14 | ss 125 C 1.62 V 250 ps 20 fF | 0.552 | yes | 31 |
| `etlow_a21oi_1/A1/A2&!B1` | rise | sf -40 C 1.62 V 250 ps 20 fF | 0.2488 | 0 | 0.2488 | ss -40 C 1.62 V 250 ps 20 fF | 0.2379 | no | 14 | sf -40 C 1.62 V 250 ps 20 fF | 0.2488 | yes | 23 |
| `etlow_a21oi_1/A1/A2&!B1` | fall | ss 125 C 1.62 V 250 ps 20 fF | 0.3387 | 0 | 0.3387 | ss 125 C 1.62 V 250 ps 20 fF | 0.3387 | yes | 14 | ss 125 C 1.62 V 250 ps 20 fF | 0.3387 | yes | 31 |
| `etlow_a21oi_1/A2/A1&!B1` | rise | sf -40 C 1.62 V 250 ps 20 fF | 0.2646 | 0 | 0.2646 | sf -40 C 1.62 V 250 ps 20 fF | 0.2646 | yes | 14 | sf -40 C 1.62 V 250 ps 20 fF | 0.2646 | yes | 23 |
| `etlow_a21oi_1/A2/A1&!B1` | fall | ss 125 C 1.62 V 250 ps 20 fF | 0.3375 | 0 | 0.3375 | ss 125 C 1.62 V 250 ps 20 fF | 0.3375 | yes | 14 | ss 125 C 1.62 V 250 ps 20 fF | 0.3375 | yes | 24 |
| `etlow_a21oi_1/B1/!A1&!A2` | rise | sf -40 C 1.62 V 250 ps 20 fF | 0.1949 | 0 | 0.1949 | ss -40 C 1.62 V 250 ps 20 fF | 0.1914 | no | 14 | sf -40 C 1.62 V 250 ps 20 fF | 0.1949 | yes | 23 |
| `etlow_a21oi_1/B1/!A1&!A2` | fall | ss 125 C 1.62 V 250 ps 20 fF | 0.2837 | 0 | 0.2837 | ss 125 C 1.62 V 250 ps 20 fF | 0.2837 | yes | 14 | ss 125 C 1.62 V 250 ps 20 fF | 0.2837 | yes | 24 |
| `etlow_a21oi_1/B1/!A1&A2` | rise | sf -40 C 1.62 V 250 ps 20 fF | 0.2173 | 0 | 0.2173 | ss -40 C 1.62 V 250 ps 20 fF | 0.2126 | no | 14 | sf -40 C 1.62 V 250 ps 20 fF | 0.2173 | yes | 23 |
| `etlow_a21oi_1/B1/!A1&A2` | fall | ss 125 C 1.62 V 250 ps 20 fF | 0.2854 | 0 | 0.2854 | ss 125 C 1.62 V 250 ps 20 fF | 0.2854 | yes | 14 | ss 125 C 1.62 V 250 ps 20 fF | 0.2854 | yes | 24 |
| `etlow_a21oi_1/B1/A1&!A2` | rise | sf -40 C 1.62 V 250 ps 20 fF | 0.2339 | 0 | 0.2339 | ss -40 C 1.62 V 250 ps 20 fF | 0.2278 | no | 14 | sf -40 C 1.62 V 250 ps 20 fF | 0.2339 | yes | 23 |
| `etlow_a21oi_1/B1/A1&!A2` | fall | ss 125 C 1.62 V 250 ps 20 fF | 0.2879 | 0 | 0.2879 | ss 125 C 1.62 V 250 ps 20 fF | 0.2879 | yes | 14 | ss 125 C 1.62 V 250 ps 20 fF | 0.2879 | yes | 24 |
| `etlow_mux2_1/A0/!A1&!S` | rise | ss 125 C 1.62 V 250 ps 20 fF | 0.2844 | 0 | 0.2844 | ss 125 C 1.62 V 250 ps 20 fF | 0.2844 | yes | 14 | ss 125 C 1.62 V 250 ps 20 fF | 0.2844 | yes | 24 |
| `etlow_mux2_1/A0/!A1&!S` | fall | ss -40 C 1.62 V 250 ps 20 fF | 0.2938 | 0 | 0.2938 | ss 125 C 1.62 V 250 ps 20 fF | 0.2666 | no | 14 | ss -40 C 1.62 V 250 ps 20 fF | 0.2938 | yes | 24 |
| `etlow_mux2_1/A0/A1&!S` | rise | ss 125 C 1.62 V 250 ps 20 fF | 0.2848 | 0 | 0.2848 | ss 125 C 1.62 V 250 ps 20 fF | 0.2848 | yes | 14 | ss 125 C 1.62 V 250 ps 20 fF | 0.2848 | yes | 24 |
| `etlow_mux2_1/A0/A1&!S` | fall | ss -40 C 1.62 V 250 ps 20 fF | 0.2938 | 0 | 0.2938 | ss 125 C 1.62 V 250 ps 20 fF | 0.2668 | no | 14 | ss -40 C 1.62 V 250 ps 20 fF | 0.2938 | yes | 24 |
| `etlow_mux2_1/A1/!A0&S` | rise | ss 125 C 1.62 V 250 ps 20 fF | 0.28 | 0 | 0.28 | ss 125 C 1.62 V 250 ps 20 fF | 0.28 | yes | 14 | ss 125 C 1.62 V 250 ps 20 fF | 0.28 | yes | 24 |
| `etlow_mux2_1/A1/!A0&S` | fall | ss -40 C 1.62 V 250 ps 20 fF | 0.298 | 0 | 0.298 | ss 125 C 1.62 V 250 ps 20 fF | 0.2699 | no | 14 | ss -40 C 1.62 V 250 ps 20 fF | 0.298 | yes | 24 |
| `etlow_mux2_1/A1/A0&S` | rise | ss 125 C 1.62 V 250 ps 20 fF | 0.2803 | 0 | 0.2803 | ss 125 C 1.62 V 250 ps 20 fF | 0.2803 | yes | 14 | ss 125 C 1.62 V 250 ps 20 fF | 0.2803 | yes | 24 |
| `etlow_mux2_1/A1/A0&S` | fall | ss -40 C 1.62 V 250 ps 20 fF | 0.298 | 0 | 0.298 | ss 125 C 1.62 V 250 ps 20 fF | 0.27 | no | 14 | ss -40 C 1.62 V 250 ps 20 fF | 0.298 | yes | 24 |
| `etlow_mux2_1/S/!A0&A1` | rise | ss 125 C 1.62 V 250 ps 20 fF | 0.2337 | 0 | 0.2337 | ss 125 C 1.62 V 250 ps 20 fF | 0.2337 | yes | 14 | ss 125 C 1.62 V 250 ps 20 fF | 0.2337 | yes | 24 |
| `etlow_mux2_1/S/!A0&A1` | fall | ss -40 C 1.62 V 250 ps 20 fF | 0.2587 | 0 | 0.2587 | ss 125 C 1.62 V 250 ps 20 fF | 0.2295 | no | 14 | ss -40 C 1.62 V 250 ps 20 fF | 0.2587 | yes | 24 |
| `etlow_mux2_1/S/A0&!A1` | rise | ss -40 C 1.62 V 250 ps 20 fF | 0.3171 | 0 | 0.3171 | ss -40 C 1.62 V 250 ps 20 fF | 0.3171 | yes | 14 | ss -40 C 1.62 V 250 ps 20 fF | 0.3171 | yes | 24 |
| `etlow_mux2_1/S/A0&!A1` | fall | ss 125 C 1.62 V 250 ps 20 fF | 0.3555 | 0 | 0.3555 | ss 125 C 1.62 V 250 ps 20 fF | 0.3555 | yes | 14 | ss 125 C 1.62 V 250 ps 20 fF | 0.3555 | yes | 24 |

OFAT misses at `nom`, with each factor where OFAT left the worst corner and the change of delay that its level makes at the worst corner:

- `etlow_inv_1/A` rise: process ss instead of sf, -1.1 % at the worst corner.
- `etlow_inv_4/A` rise: process ss instead of sf, -1.1 % at the worst corner.
- `etlow_buf_1/A` rise: temperature 125 C instead of -40 C, -2.1 % at the worst corner.
- `etlow_buf_1/A` fall: temperature 125 C instead of -40 C, -11.3 % at the worst corner.
- `etlow_nand2_1/A/B` rise: process ss instead of sf, -0.8 % at the worst corner.
- `etlow_nand2_1/B/A` rise: process ss instead of sf, -1.2 % at the worst corner.
- `etlow_nor3_1/A/!B&!C` rise: process ss instead of sf, -2.8 % at the worst corner.
- `etlow_nor3_1/B/!A&!C` rise: process ss instead of sf, -5.0 % at the worst corner.
- `etlow_nor3_1/C/!A&!B` rise: process ss instead of sf, -5.1 % at the worst corner.
- `etlow_nor3_1/C/!A&!B` fall: process fs instead of ss, -1.6 % at the worst corner.
- `etlow_a21oi_1/A1/A2&!B1` rise: process ss instead of sf, -4.4 % at the worst corner.
- `etlow_a21oi_1/B1/!A1&!A2` rise: process ss instead of sf, -1.8 % at the worst corner.
- `etlow_a21oi_1/B1/!A1&A2` rise: process ss instead of sf, -2.2 % at the worst corner.
- `etlow_a21oi_1/B1/A1&!A2` rise: process ss instead of sf, -2.6 % at the worst corner.
- `etlow_mux2_1/A0/!A1&!S` fall: temperature 125 C instead of -40 C, -9.3 % at the worst corner.
- `etlow_mux2_1/A0/A1&!S` fall: temperature 125 C instead of -40 C, -9.2 % at the worst corner.
- `etlow_mux2_1/A1/!A0&S` fall: temperature 125 C instead of -40 C, -9.4 % at the worst corner.
- `etlow_mux2_1/A1/A0&S` fall: temperature 125 C instead of -40 C, -9.4 % at the worst corner.
- `etlow_mux2_1/S/!A0&A1` fall: temperature 125 C instead of -40 C, -11.3 % at the worst corner.

## `mid` (supply levels 1.08, 1.2, 1.32 V)

| Arc | Edge | Factorial worst | ns | Ties | Alone ns | ofat corner | ns | hit | runs | adaptive corner | ns | hit | runs |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| `etlow_inv_1/A` | rise | sf -40 C 1.08 V 410 ps 20 fF | 0.8654 | 0 | 0.8654 | sf -40 C 1.08 V 410 ps 20 fF | 0.8654 | yes | 14 | sf -40 C 1.08 V 410 ps 20 fF | 0.8654 | yes | 23 |
| `etlow_inv_1/A` | fall | fs -40 C 1.08 V 410 ps 20 fF | 0.4879 | 0 | 0.4879 | ss 125 C 1.08 V 410 ps 20 fF | 0.4666 | no | 14 | fs -40 C 1.08 V 410 ps 20 fF | 0.4879 | yes | 23 |
| `etlow_inv_4/A` | rise | sf -40 C 1.08 V 410 ps 80 fF | 0.8654 | 0 | 0.8654 | ss -40 C 1.08 V 410 ps 80 fF | 0.7268 | no | 14 | sf -40 C 1.08 V 410 ps 80 fF | 0.8654 | yes | 23 |
| `etlow_inv_4/A` | fall | fs -40 C 1.08 V 410 ps 80 fF | 0.4879 | 0 | 0.4879 | ss 125 C 1.08 V 410 ps 80 fF | 0.4666 | no | 14 | fs -40 C 1.08 V 410 ps 80 fF | 0.4879 | yes | 23 |
| `etlow_buf_1/A` | rise | sf -40 C 1.08 V 410 ps 20 fF | 0.902 | 0 | 0.902 | ss -40 C 1.08 V 410 ps 20 fF | 0.8418 | no | 14 | sf -40 C 1.08 V 410 ps 20 fF | 0.902 | yes | 30 |
| `etlow_buf_1/A` | fall | sf -40 C 1.08 V 410 ps 20 fF | 0.7729 | 1 | 0.7729 | ss -40 C 1.08 V 410 ps 20 fF | 0.7696 | yes | 14 | sf -40 C 1.08 V 410 ps 20 fF | 0.7729 | yes | 30 |
| `etlow_nand2_1/A/B` | rise | sf -40 C 1.08 V 410 ps 20 fF | 1.031 | 0 | 1.031 | sf -40 C 1.08 V 410 ps 20 fF | 1.031 | yes | 14 | sf -40 C 1.08 V 410 ps 20 fF | 1.031 | yes | 23 |
| `etlow_nand2_1/A/B` | fall | fs -40 C 1.08 V 410 ps 20 fF | 0.5051 | 0 | 0.5051 | ss 125 C 1.08 V 410 ps 20 fF | 0.4825 | no | 14 | fs -40 C 1.08 V 410 ps 20 fF | 0.5051 | yes | 23 |
| `etlow_nand2_1/B/A` | rise | sf -40 C 1.08 V 410 ps 20 fF | 1.184 | 0 | 1.184 | sf -40 C 1.08 V 410 ps 20 fF | 1.184 | yes | 14 | sf -40 C 1.08 V 410 ps 20 fF | 1.184 | yes | 23 |
| `etlow_nand2_1/B/A` | fall | fs -40 C 1.08 V 410 ps 20 fF | 0.5311 | 0 | 0.5311 | ss 125 C 1.08 V 410 ps 20 fF | 0.5125 | no | 14 | fs -40 C 1.08 V 410 ps 20 fF | 0.5311 | yes | 23 |
| `etlow_nor3_1/A/!B&!C` | rise | sf -40 C 1.08 V 410 ps 20 fF | 1.61 | 0 | 1.61 | sf -40 C 1.08 V 410 ps 20 fF | 1.61 | yes | 14 | sf -40 C 1.08 V 410 ps 20 fF | 1.61 | yes | 23 |
| `etlow_nor3_1/A/!B&!C` | fall | fs -40 C 1.08 V 410 ps 20 fF | 0.7012 | 0 | 0.7012 | ss 125 C 1.08 V 410 ps 20 fF | 0.6837 | no | 14 | fs -40 C 1.08 V 410 ps 20 fF | 0.7012 | yes | 23 |
| `etlow_nor3_1/B/!A&!C` | rise | sf -40 C 1.08 V 410 ps 20 fF | 2.024 | 0 | 2.024 | sf -40 C 1.08 V 410 ps 20 fF | 2.024 | yes | 14 | sf -40 C 1.08 V 410 ps 20 fF | 2.024 | yes | 23 |
| `etlow_nor3_1/B/!A&!C` | fall | fs 125 C 1.08 V 410 ps 20 fF | 0.9912 | 0 | 0.9912 | fs 125 C 1.08 V 410 ps 20 fF | 0.9912 | yes | 14 | fs 125 C 1.08 V 410 ps 20 fF | 0.9912 | yes | 24 |
| `etlow_nor3_1/C/!A&!B` | rise | sf -40 C 1.08 V 410 ps 20 fF | 2.159 | 0 | 2.159 | sf -40 C 1.08 V 410 ps 20 fF | 2.159 | yes | 14 | sf -40 C 1.08 V 410 ps 20 fF | 2.159 | yes | 23 |
| `etlow_nor3_1/C/!A&!B` | fall | fs 125 C 1.08 V 410 ps 20 fF | 1.249 | 0 | 1.249 | fs 125 C 1.08 V 410 ps 20 fF | 1.249 | yes | 14 | fs 125 C 1.08 V 410 ps 20 fF | 1.249 | yes | 24 |
| `etlow_a21oi_1/A1/A2&!B1` | rise | sf -40 C 1.08 V 410 ps 20 fF | 1.889 | 0 | 1.889 | sf -40 C 1.08 V 410 ps 20 fF | 1.889 | yes | 14 | sf -40 C 1.08 V 410 ps 20 fF | 1.889 | yes | 23 |
| `etlow_a21oi_1/A1/A2&!B1` | fall | fs 125 C 1.08 V 410 ps 20 fF | 0.8386 | 0 | 0.8386 | fs 125 C 1.08 V 410 ps 20 fF | 0.8386 | yes | 14 | fs 125 C 1.08 V 410 ps 20 fF | 0.8386 | yes | 24 |
| `etlow_a21oi_1/A2/A1&!B1` | rise | sf -40 C 1.08 V 410 ps 20 fF | 2.071 | 0 | 2.071 | sf -40 C 1.08 V 410 ps 20 fF | 2.071 | yes | 14 | sf -40 C 1.08 V 410 ps 20 fF | 2.071 | yes | 23 |
| `etlow_a21oi_1/A2/A1&!B1` | fall | fs 125 C 1.08 V 410 ps 20 fF | 0.8727 | 0 | 0.8727 | fs 125 C 1.08 V 410 ps 20 fF | 0.8727 | yes | 14 | fs 125 C 1.08 V 410 ps 20 fF | 0.8727 | yes | 24 |
| `etlow_a21oi_1/B1/!A1&!A2` | rise | sf -40 C 1.08 V 410 ps 20 fF | 1.138 | 0 | 1.138 | sf -40 C 1.08 V 410 ps 20 fF | 1.138 | yes | 14 | sf -40 C 1.08 V 410 ps 20 fF | 1.138 | yes | 23 |
| `etlow_a21oi_1/B1/!A1&!A2` | fall | fs -40 C 1.08 V 410 ps 20 fF | 0.6506 | 0 | 0.6506 | ss 125 C 1.08 V 410 ps 20 fF | 0.6304 | no | 14 | fs -40 C 1.08 V 410 ps 20 fF | 0.6506 | yes | 23 |
| `etlow_a21oi_1/B1/!A1&A2` | rise | sf -40 C 1.08 V 410 ps 20 fF | 1.635 | 0 | 1.635 | sf -40 C 1.08 V 410 ps 20 fF | 1.635 | yes | 14 | sf -40 C 1.08 V 410 ps 20 fF | 1.635 | yes | 23 |
| `etlow_a21oi_1/B1/!A1&A2` | fall | fs -40 C 1.08 V 410 ps 20 fF | 0.6532 | 0 | 0.6532 | ss 125 C 1.08 V 410 ps 20 fF | 0.6338 | no | 14 | fs -40 C 1.08 V 410 ps 20 fF | 0.6532 | yes | 23 |
| `etlow_a21oi_1/B1/A1&!A2` | rise | sf -40 C 1.08 V 410 ps 20 fF | 1.832 | 0 | 1.832 | sf -40 C 1.08 V 410 ps 20 fF | 1.832 | yes | 14 | sf -40 C 1.08 V 410 ps 20 fF | 1.832 | yes | 23 |
| `etlow_a21oi_1/B1/A1&!A2` | fall | fs -40 C 1.08 V 410 ps 20 fF | 0.6534 | 1 | 0.6534 | ss 125 C 1.08 V 410 ps 20 fF | 0.6365 | no | 14 | fs -40 C 1.08 V 410 ps 20 fF | 0.6534 | yes | 23 |
| `etlow_mux2_1/A0/!A1&!S` | rise | sf -40 C 1.08 V 410 ps 20 fF | 1.055 | 1 | 1.055 | ss -40 C 1.08 V 410 ps 20 fF | 1.054 | yes | 14 | sf -40 C 1.08 V 410 ps 20 fF | 1.055 | yes | 31 |
| `etlow_mux2_1/A0/!A1&!S` | fall | sf -40 C 1.08 V 410 ps 20 fF | 1.382 | 0 | 1.382 | ss -40 C 1.08 V 410 ps 20 fF | 1.198 | no | 14 | sf -40 C 1.08 V 410 ps 20 fF | 1.382 | yes | 30 |
| `etlow_mux2_1/A0/A1&!S` | rise | sf -40 C 1.08 V 410 ps 20 fF | 1.055 | 1 | 1.055 | ss -40 C 1.08 V 410 ps 20 fF | 1.054 | yes | 14 | sf -40 C 1.08 V 410 ps 20 fF | 1.055 | yes | 31 |
| `etlow_mux2_1/A0/A1&!S` | fall | sf -40 C 1.08 V 410 ps 20 fF | 1.382 | 0 | 1.382 | ss -40 C 1.08 V 410 ps 20 fF | 1.198 | no | 14 | sf -40 C 1.08 V 410 ps 20 fF | 1.382 | yes | 30 |
| `etlow_mux2_1/A1/!A0&S` | rise | ss -40 C 1.08 V 410 ps 20 fF | 1.01 | 0 | 1.01 | ss -40 C 1.08 V 410 ps 20 fF | 1.01 | yes | 14 | ss -40 C 1.08 V 410 ps 20 fF | 1.01 | yes | 24 |
| `etlow_mux2_1/A1/!A0&S` | fall | sf -40 C 1.08 V 410 ps 20 fF | 1.404 | 0 | 1.404 | ss -40 C 1.08 V 410 ps 20 fF | 1.222 | no | 14 | sf -40 C 1.08 V 410 ps 20 fF | 1.404 | yes | 30 |
| `etlow_mux2_1/A1/A0&S` | rise | ss -40 C 1.08 V 410 ps 20 fF | 1.01 | 0 | 1.01 | ss -40 C 1.08 V 410 ps 20 fF | 1.01 | yes | 14 | ss -40 C 1.08 V 410 ps 20 fF | 1.01 | yes | 24 |
| `etlow_mux2_1/A1/A0&S` | fall | sf -40 C 1.08 V 410 ps 20 fF | 1.404 | 0 | 1.404 | ss -40 C 1.08 V 410 ps 20 fF | 1.222 | no | 14 | sf -40 C 1.08 V 410 ps 20 fF | 1.404 | yes | 30 |
| `etlow_mux2_1/S/!A0&A1` | rise | sf -40 C 1.08 V 410 ps 20 fF | 0.9463 | 0 | 0.9463 | ss -40 C 1.08 V 410 ps 20 fF | 0.9207 | no | 14 | sf -40 C 1.08 V 410 ps 20 fF | 0.9463 | yes | 31 |
| `etlow_mux2_1/S/!A0&A1` | fall | sf -40 C 1.08 V 410 ps 20 fF | 1.187 | 0 | 1.187 | ss -40 C 1.08 V 410 ps 20 fF | 1.025 | no | 14 | sf -40 C 1.08 V 410 ps 20 fF | 1.187 | yes | 30 |
| `etlow_mux2_1/S/A0&!A1` | rise | sf -40 C 1.08 V 410 ps 20 fF | 1.552 | 0 | 1.552 | ss -40 C 1.08 V 410 ps 20 fF | 1.356 | no | 14 | sf -40 C 1.08 V 410 ps 20 fF | 1.552 | yes | 31 |
| `etlow_mux2_1/S/A0&!A1` | fall | sf -40 C 1.08 V 410 ps 20 fF | 1.293 | 0 | 1.293 | ss -40 C 1.08 V 410 ps 20 fF | 1.184 | no | 14 | sf -40 C 1.08 V 410 ps 20 fF | 1.293 | yes | 31 |

OFAT misses at `mid`, with each factor where OFAT left the worst corner and the change of delay that its level makes at the worst corner:

- `etlow_inv_1/A` fall: temperature 125 C instead of -40 C, -3.3 % at the worst corner; process ss instead of fs, -3.1 % at the worst corner.
- `etlow_inv_4/A` rise: process ss instead of sf, -16.0 % at the worst corner.
- `etlow_inv_4/A` fall: temperature 125 C instead of -40 C, -3.3 % at the worst corner; process ss instead of fs, -3.1 % at the worst corner.
- `etlow_buf_1/A` rise: process ss instead of sf, -6.7 % at the worst corner.
- `etlow_nand2_1/A/B` fall: temperature 125 C instead of -40 C, -3.1 % at the worst corner; process ss instead of fs, -3.9 % at the worst corner.
- `etlow_nand2_1/B/A` fall: temperature 125 C instead of -40 C, -1.6 % at the worst corner; process ss instead of fs, -4.4 % at the worst corner.
- `etlow_nor3_1/A/!B&!C` fall: temperature 125 C instead of -40 C, -1.7 % at the worst corner; process ss instead of fs, -4.5 % at the worst corner.
- `etlow_a21oi_1/B1/!A1&!A2` fall: temperature 125 C instead of -40 C, -1.7 % at the worst corner; process ss instead of fs, -4.6 % at the worst corner.
- `etlow_a21oi_1/B1/!A1&A2` fall: temperature 125 C instead of -40 C, -1.6 % at the worst corner; process ss instead of fs, -4.8 % at the worst corner.
- `etlow_a21oi_1/B1/A1&!A2` fall: temperature 125 C instead of -40 C, -1.3 % at the worst corner; process ss instead of fs, -4.8 % at the worst corner.
- `etlow_mux2_1/A0/!A1&!S` fall: process ss instead of sf, -13.3 % at the worst corner.
- `etlow_mux2_1/A0/A1&!S` fall: process ss instead of sf, -13.3 % at the worst corner.
- `etlow_mux2_1/A1/!A0&S` fall: process ss instead of sf, -13.0 % at the worst corner.
- `etlow_mux2_1/A1/A0&S` fall: process ss instead of sf, -13.0 % at the worst corner.
- `etlow_mux2_1/S/!A0&A1` rise: process ss instead of sf, -2.7 % at the worst corner.
- `etlow_mux2_1/S/!A0&A1` fall: process ss instead of sf, -13.7 % at the worst corner.
- `etlow_mux2_1/S/A0&!A1` rise: process ss instead of sf, -12.6 % at the worst corner.
- `etlow_mux2_1/S/A0&!A1` fall: process ss instead of sf, -8.4 % at the worst corner.

Ties with the factorial worst at `mid`:

- `etlow_buf_1/A` fall: ss -40 C 1.08 V 410 ps 20 fF (0.7696 ns)
- `etlow_a21oi_1/B1/A1&!A2` fall: fs 25 C 1.08 V 410 ps 20 fF (0.6504 ns)
- `etlow_mux2_1/A0/!A1&!S` rise: ss -40 C 1.08 V 410 ps 20 fF (1.054 ns)
- `etlow_mux2_1/A0/A1&!S` rise: ss -40 C 1.08 V 410 ps 20 fF (1.054 ns)

## `near` (supply levels 0.72, 0.8, 0.88 V)

| Arc | Edge | Factorial worst | ns | Ties | Alone ns | ofat corner | ns | hit | runs | adaptive corner | ns | hit | runs |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| `etlow_inv_1/A` | rise | sf -40 C 0.72 V 54 ps 20 fF | 258.1 | 2 | 258.1 | sf -40 C 0.72 V 2200 ps 20 fF | 257.9 | yes | 14 | sf -40 C 0.72 V 54 ps 20 fF | 258.1 | yes | 29 |
| `etlow_inv_1/A` | fall | fs -40 C 0.72 V 2200 ps 20 fF | 14.08 | 0 | 14.08 | fs -40 C 0.72 V 2200 ps 20 fF | 14.08 | yes | 14 | fs -40 C 0.72 V 2200 ps 20 fF | 14.08 | yes | 23 |
| `etlow_inv_4/A` | rise | sf -40 C 0.72 V 54 ps 80 fF | 258.1 | 2 | 258.1 | sf -40 C 0.72 V 2200 ps 80 fF | 257.8 | yes | 14 | sf -40 C 0.72 V 54 ps 80 fF | 258.1 | yes | 29 |
| `etlow_inv_4/A` | fall | fs -40 C 0.72 V 2200 ps 80 fF | 14.08 | 0 | 14.08 | fs -40 C 0.72 V 2200 ps 80 fF | 14.08 | yes | 14 | fs -40 C 0.72 V 2200 ps 80 fF | 14.08 | yes | 23 |
| `etlow_buf_1/A` | rise | sf -40 C 0.72 V 2200 ps 20 fF | 259.9 | 2 | 259.9 | ss -40 C 0.72 V 2200 ps 20 fF | 129 | no | 14 | sf -40 C 0.72 V 2200 ps 20 fF | 259.9 | yes | 23 |
| `etlow_buf_1/A` | fall | sf -40 C 0.72 V 54 ps 20 fF | 135.8 | 0 | 135.8 | sf -40 C 0.72 V 2200 ps 20 fF | 134.5 | no | 14 | sf -40 C 0.72 V 54 ps 20 fF | 135.8 | yes | 39 |
| `etlow_nand2_1/A/B` | rise | sf -40 C 0.72 V 54 ps 20 fF | 316.9 | 1 | 316.9 | sf -40 C 0.72 V 2200 ps 20 fF | 313.4 | no | 14 | sf -40 C 0.72 V 54 ps 20 fF | 316.9 | yes | 29 |
| `etlow_nand2_1/A/B` | fall | fs -40 C 0.72 V 2200 ps 20 fF | 16.46 | 0 | 16.46 | fs -40 C 0.72 V 2200 ps 20 fF | 16.46 | yes | 14 | fs -40 C 0.72 V 2200 ps 20 fF | 16.46 | yes | 23 |
| `etlow_nand2_1/B/A` | rise | sf -40 C 0.72 V 54 ps 20 fF | 362.9 | 1 | 362.9 | sf -40 C 0.72 V 2200 ps 20 fF | 360.3 | no | 14 | sf -40 C 0.72 V 54 ps 20 fF | 362.9 | yes | 29 |
| `etlow_nand2_1/B/A` | fall | fs -40 C 0.72 V 2200 ps 20 fF | 17.2 | 0 | 17.2 | fs -40 C 0.72 V 2200 ps 20 fF | 17.2 | yes | 14 | fs -40 C 0.72 V 2200 ps 20 fF | 17.2 | yes | 23 |
| `etlow_nor3_1/A/!B&!C` | rise | sf -40 C 0.72 V 54 ps 20 fF | 485.2 | 1 | 485.2 | sf -40 C 0.72 V 2200 ps 20 fF | 482.5 | no | 14 | sf -40 C 0.72 V 54 ps 20 fF | 485.2 | yes | 29 |
| `etlow_nor3_1/A/!B&!C` | fall | fs -40 C 0.72 V 2200 ps 20 fF | 27.11 | 0 | 27.11 | fs -40 C 0.72 V 2200 ps 20 fF | 27.11 | yes | 14 | fs -40 C 0.72 V 2200 ps 20 fF | 27.11 | yes | 23 |
| `etlow_nor3_1/B/!A&!C` | rise | sf -40 C 0.72 V 54 ps 20 fF | 566.8 | 2 | 566.8 | sf -40 C 0.72 V 2200 ps 20 fF | 565.3 | yes | 14 | sf -40 C 0.72 V 54 ps 20 fF | 566.8 | yes | 29 |
| `etlow_nor3_1/B/!A&!C` | fall | fs -40 C 0.72 V 2200 ps 20 fF | 32.63 | 0 | 32.63 | fs 125 C 0.72 V 2200 ps 20 fF | 8.169 | no | 14 | fs -40 C 0.72 V 2200 ps 20 fF | 32.63 | yes | 23 |
| `etlow_nor3_1/C/!A&!B` | rise | sf -40 C 0.72 V 2200 ps 20 fF | 584.3 | 2 | 584.3 | sf -40 C 0.72 V 2200 ps 20 fF | 584.3 | yes | 14 | sf -40 C 0.72 V 2200 ps 20 fF | 584.3 | yes | 23 |
| `etlow_nor3_1/C/!A&!B` | fall | fs -40 C 0.72 V 2200 ps 20 fF | 36.66 | 0 | 36.66 | fs 125 C 0.72 V 2200 ps 20 fF | 10.58 | no | 14 | fs -40 C 0.72 V 2200 ps 20 fF | 36.66 | yes | 23 |
| `etlow_a21oi_1/A1/A2&!B1` | rise | sf -40 C 0.72 V 344.7 ps 20 fF | 630.8 | 2 | 630.8 | sf -40 C 0.72 V 2200 ps 20 fF | 627.8 | yes | 14 | sf -40 C 0.72 V 344.7 ps 20 fF | 630.8 | yes | 29 |
| `etlow_a21oi_1/A1/A2&!B1` | fall | fs -40 C 0.72 V 2200 ps 20 fF | 30.38 | 0 | 30.38 | fs -40 C 0.72 V 2200 ps 20 fF | 30.38 | yes | 14 | fs -40 C 0.72 V 2200 ps 20 fF | 30.38 | yes | 23 |
| `etlow_a21oi_1/A2/A1&!B1` | rise | sf -40 C 0.72 V 54 ps 20 fF | 684.2 | 2 | 684.2 | sf -40 C 0.72 V 2200 ps 20 fF | 681 | yes | 14 | sf -40 C 0.72 V 54 ps 20 fF | 684.2 | yes | 29 |
| `etlow_a21oi_1/A2/A1&!B1` | fall | fs -40 C 0.72 V 2200 ps 20 fF | 31.16 | 0 | 31.16 | fs -40 C 0.72 V 2200 ps 20 fF | 31.16 | yes | 14 | fs -40 C 0.72 V 2200 ps 20 fF | 31.16 | yes | 23 |
| `etlow_a21oi_1/B1/!A1&!A2` | rise | sf -40 C 0.72 V 54 ps 20 fF | 348.2 | 2 | 348.2 | sf -40 C 0.72 V 2200 ps 20 fF | 347 | yes | 14 | sf -40 C 0.72 V 54 ps 20 fF | 348.2 | yes | 29 |
| `etlow_a21oi_1/B1/!A1&!A2` | fall | fs -40 C 0.72 V 2200 ps 20 fF | 24.49 | 0 | 24.49 | fs -40 C 0.72 V 2200 ps 20 fF | 24.49 | yes | 14 | fs -40 C 0.72 V 2200 ps 20 fF | 24.49 | yes | 23 |
| `etlow_a21oi_1/B1/!A1&A2` | rise | sf -40 C 0.72 V 54 ps 20 fF | 563.9 | 2 | 563.9 | sf -40 C 0.72 V 2200 ps 20 fF | 561.5 | yes | 14 | sf -40 C 0.72 V 54 ps 20 fF | 563.9 | yes | 29 |
| `etlow_a21oi_1/B1/!A1&A2` | fall | fs -40 C 0.72 V 2200 ps 20 fF | 24.53 | 0 | 24.53 | fs -40 C 0.72 V 2200 ps 20 fF | 24.53 | yes | 14 | fs -40 C 0.72 V 2200 ps 20 fF | 24.53 | yes | 23 |
| `etlow_a21oi_1/B1/A1&!A2` | rise | sf -40 C 0.72 V 54 ps 20 fF | 620.9 | 2 | 620.9 | sf -40 C 0.72 V 2200 ps 20 fF | 618.9 | yes | 14 | sf -40 C 0.72 V 54 ps 20 fF | 620.9 | yes | 29 |
| `etlow_a21oi_1/B1/A1&!A2` | fall | fs -40 C 0.72 V 2200 ps 20 fF | 24.53 | 0 | 24.53 | fs -40 C 0.72 V 2200 ps 20 fF | 24.53 | yes | 14 | fs -40 C 0.72 V 2200 ps 20 fF | 24.53 | yes | 23 |
| `etlow_mux2_1/A0/!A1&!S` | rise | sf -40 C 0.72 V 2200 ps 20 fF | 264.5 | 0 | 264.5 | ss -40 C 0.72 V 2200 ps 20 fF | 148.6 | no | 14 | sf -40 C 0.72 V 2200 ps 20 fF | 264.5 | yes | 23 |
| `etlow_mux2_1/A0/!A1&!S` | fall | sf -40 C 0.72 V 54 ps 20 fF | 315.4 | 2 | 315.4 | sf -40 C 0.72 V 2200 ps 20 fF | 314.4 | yes | 14 | sf -40 C 0.72 V 54 ps 20 fF | 315.4 | yes | 29 |
| `etlow_mux2_1/A0/A1&!S` | rise | sf -40 C 0.72 V 2200 ps 20 fF | 264.6 | 0 | 264.6 | ss -40 C 0.72 V 2200 ps 20 fF | 148.7 | no | 14 | sf -40 C 0.72 V 2200 ps 20 fF | 264.6 | yes | 23 |
| `etlow_mux2_1/A0/A1&!S` | fall | sf -40 C 0.72 V 54 ps 20 fF | 315.4 | 2 | 315.4 | sf -40 C 0.72 V 2200 ps 20 fF | 314.4 | yes | 14 | sf -40 C 0.72 V 54 ps 20 fF | 315.4 | yes | 29 |
| `etlow_mux2_1/A1/!A0&S` | rise | sf -40 C 0.72 V 2200 ps 20 fF | 260.8 | 0 | 260.8 | ss -40 C 0.72 V 2200 ps 20 fF | 133.9 | no | 14 | sf -40 C 0.72 V 2200 ps 20 fF | 260.8 | yes | 23 |
| `etlow_mux2_1/A1/!A0&S` | fall | sf -40 C 0.72 V 54 ps 20 fF | 318.4 | 2 | 318.4 | sf -40 C 0.72 V 2200 ps 20 fF | 317.5 | yes | 14 | sf -40 C 0.72 V 54 ps 20 fF | 318.4 | yes | 29 |
| `etlow_mux2_1/A1/A0&S` | rise | sf -40 C 0.72 V 2200 ps 20 fF | 260.8 | 0 | 260.8 | ss -40 C 0.72 V 2200 ps 20 fF | 133.9 | no | 14 | sf -40 C 0.72 V 2200 ps 20 fF | 260.8 | yes | 23 |
| `etlow_mux2_1/A1/A0&S` | fall | sf -40 C 0.72 V 54 ps 20 fF | 318.4 | 2 | 318.4 | sf -40 C 0.72 V 2200 ps 20 fF | 317.5 | yes | 14 | sf -40 C 0.72 V 54 ps 20 fF | 318.4 | yes | 29 |
| `etlow_mux2_1/S/!A0&A1` | rise | sf -40 C 0.72 V 2200 ps 20 fF | 260.3 | 2 | 260.3 | ss -40 C 0.72 V 2200 ps 20 fF | 131.6 | no | 14 | sf -40 C 0.72 V 2200 ps 20 fF | 260.3 | yes | 23 |
| `etlow_mux2_1/S/!A0&A1` | fall | sf -40 C 0.72 V 54 ps 20 fF | 297.6 | 0 | 297.6 | sf -40 C 0.72 V 2200 ps 20 fF | 279.8 | no | 14 | sf -40 C 0.72 V 54 ps 20 fF | 297.6 | yes | 29 |
| `etlow_mux2_1/S/A0&!A1` | rise | sf -40 C 0.72 V 54 ps 20 fF | 455.1 | 2 | 455.1 | sf -40 C 0.72 V 2200 ps 20 fF | 453.6 | yes | 14 | sf -40 C 0.72 V 54 ps 20 fF | 455.1 | yes | 29 |
| `etlow_mux2_1/S/A0&!A1` | fall | sf -40 C 0.72 V 2200 ps 20 fF | 283.7 | 0 | 283.7 | sf -40 C 0.72 V 2200 ps 20 fF | 283.7 | yes | 14 | sf -40 C 0.72 V 2200 ps 20 fF | 283.7 | yes | 23 |

OFAT misses at `near`, with each factor where OFAT left the worst corner and the change of delay that its level makes at the worst corner:

- `etlow_buf_1/A` rise: process ss instead of sf, -50.4 % at the worst corner.
- `etlow_buf_1/A` fall: slew 2200 ps instead of 54 ps, -1.0 % at the worst corner.
- `etlow_nand2_1/A/B` rise: slew 2200 ps instead of 54 ps, -1.1 % at the worst corner.
- `etlow_nand2_1/B/A` rise: slew 2200 ps instead of 54 ps, -0.7 % at the worst corner.
- `etlow_nor3_1/A/!B&!C` rise: slew 2200 ps instead of 54 ps, -0.6 % at the worst corner.
- `etlow_nor3_1/B/!A&!C` fall: temperature 125 C instead of -40 C, -75.0 % at the worst corner.
- `etlow_nor3_1/C/!A&!B` fall: temperature 125 C instead of -40 C, -71.2 % at the worst corner.
- `etlow_mux2_1/A0/!A1&!S` rise: process ss instead of sf, -43.8 % at the worst corner.
- `etlow_mux2_1/A0/A1&!S` rise: process ss instead of sf, -43.8 % at the worst corner.
- `etlow_mux2_1/A1/!A0&S` rise: process ss instead of sf, -48.7 % at the worst corner.
- `etlow_mux2_1/A1/A0&S` rise: process ss instead of sf, -48.7 % at the worst corner.
- `etlow_mux2_1/S/!A0&A1` rise: process ss instead of sf, -49.4 % at the worst corner.
- `etlow_mux2_1/S/!A0&A1` fall: slew 2200 ps instead of 54 ps, -6.0 % at the worst corner.

Ties with the factorial worst at `near`:

- `etlow_inv_1/A` rise: sf -40 C 0.72 V 344.7 ps 20 fF (258 ns); sf -40 C 0.72 V 2200 ps 20 fF (257.9 ns)
- `etlow_inv_4/A` rise: sf -40 C 0.72 V 344.7 ps 80 fF (258 ns); sf -40 C 0.72 V 2200 ps 80 fF (257.8 ns)
- `etlow_buf_1/A` rise: sf -40 C 0.72 V 54 ps 20 fF (259 ns); sf -40 C 0.72 V 344.7 ps 20 fF (259.6 ns)
- `etlow_nand2_1/A/B` rise: sf -40 C 0.72 V 344.7 ps 20 fF (316.6 ns)
- `etlow_nand2_1/B/A` rise: sf -40 C 0.72 V 344.7 ps 20 fF (361.8 ns)
- `etlow_nor3_1/A/!B&!C` rise: sf -40 C 0.72 V 344.7 ps 20 fF (484.8 ns)
- `etlow_nor3_1/B/!A&!C` rise: sf -40 C 0.72 V 344.7 ps 20 fF (566.6 ns); sf -40 C 0.72 V 2200 ps 20 fF (565.3 ns)
- `etlow_nor3_1/C/!A&!B` rise: sf -40 C 0.72 V 54 ps 20 fF (584 ns); sf -40 C 0.72 V 344.7 ps 20 fF (584 ns)
- `etlow_a21oi_1/A1/A2&!B1` rise: sf -40 C 0.72 V 54 ps 20 fF (630.1 ns); sf -40 C 0.72 V 2200 ps 20 fF (627.8 ns)
- `etlow_a21oi_1/A2/A1&!B1` rise: sf -40 C 0.72 V 344.7 ps 20 fF (682.5 ns); sf -40 C 0.72 V 2200 ps 20 fF (681 ns)
- `etlow_a21oi_1/B1/!A1&!A2` rise: sf -40 C 0.72 V 344.7 ps 20 fF (348 ns); sf -40 C 0.72 V 2200 ps 20 fF (347 ns)
- `etlow_a21oi_1/B1/!A1&A2` rise: sf -40 C 0.72 V 344.7 ps 20 fF (563.5 ns); sf -40 C 0.72 V 2200 ps 20 fF (561.5 ns)
- `etlow_a21oi_1/B1/A1&!A2` rise: sf -40 C 0.72 V 344.7 ps 20 fF (620.6 ns); sf -40 C 0.72 V 2200 ps 20 fF (618.9 ns)
- `etlow_mux2_1/A0/!A1&!S` fall: sf -40 C 0.72 V 344.7 ps 20 fF (314.7 ns); sf -40 C 0.72 V 2200 ps 20 fF (314.4 ns)
- `etlow_mux2_1/A0/A1&!S` fall: sf -40 C 0.72 V 344.7 ps 20 fF (314.7 ns); sf -40 C 0.72 V 2200 ps 20 fF (314.4 ns)
- `etlow_mux2_1/A1/!A0&S` fall: sf -40 C 0.72 V 344.7 ps 20 fF (317.8 ns); sf -40 C 0.72 V 2200 ps 20 fF (317.5 ns)
- `etlow_mux2_1/A1/A0&S` fall: sf -40 C 0.72 V 344.7 ps 20 fF (317.8 ns); sf -40 C 0.72 V 2200 ps 20 fF (317.5 ns)
- `etlow_mux2_1/S/!A0&A1` rise: sf -40 C 0.72 V 54 ps 20 fF (259.5 ns); sf -40 C 0.72 V 344.7 ps 20 fF (260 ns)
- `etlow_mux2_1/S/A0&!A1` rise: sf -40 C 0.72 V 344.7 ps 20 fF (454.5 ns); sf -40 C 0.72 V 2200 ps 20 fF (453.6 ns)

## Slow and fast libraries against the factorial search

For every arc and edge, the slower of the two slow library corners (ss, supply 10 % low, -40 and 125 C) is compared with the factorial worst, and the faster of the two fast ones (ff, supply 10 % high) with the factorial best, each at the slew and load of that corner. A shortfall beyond the tie band is a finding and stands on the pending list under `study:corners:`.

| Supply | Library | Met | Short | Largest shortfall |
|---|---|---|---|---|
| `nom` | slow | 26 | 12 | +5.13 % (`etlow_nor3_1/C/!A&!B` rise) |
| `nom` | fast | 20 | 18 | +812.09 % (`etlow_inv_4/A` fall) |
| `mid` | slow | 5 | 33 | +38.43 % (`etlow_nor3_1/B/!A&!C` rise) |
| `mid` | fast | 20 | 18 | +109.81 % (`etlow_nand2_1/A/B` rise) |
| `near` | slow | 0 | 38 | +61.20 % (`etlow_nor3_1/A/!B&!C` rise) |
| `near` | fast | 17 | 21 | +203.90 % (`etlow_a21oi_1/A1/A2&!B1` rise) |

| Arc | Edge | Supply | Library | Factorial corner | ns | Closest library corner | ns | Shortfall |
|---|---|---|---|---|---|---|---|---|
| `etlow_inv_1/A` | rise | `nom` | slow | sf -40 C 1.62 V 250 ps 20 fF | 0.2007 | ss -40 C 1.62 V 250 ps 20 fF | 0.1984 | 1.12 % |
| `etlow_inv_4/A` | rise | `nom` | slow | sf -40 C 1.62 V 250 ps 80 fF | 0.2007 | ss -40 C 1.62 V 250 ps 80 fF | 0.1984 | 1.12 % |
| `etlow_nand2_1/A/B` | rise | `nom` | slow | sf -40 C 1.62 V 250 ps 20 fF | 0.2191 | ss -40 C 1.62 V 250 ps 20 fF | 0.2174 | 0.77 % |
| `etlow_nand2_1/B/A` | rise | `nom` | slow | sf -40 C 1.62 V 250 ps 20 fF | 0.2403 | ss -40 C 1.62 V 250 ps 20 fF | 0.2374 | 1.20 % |
| `etlow_nor3_1/A/!B&!C` | rise | `nom` | slow | sf -40 C 1.62 V 250 ps 20 fF | 0.1918 | ss -40 C 1.62 V 250 ps 20 fF | 0.1864 | 2.79 % |
| `etlow_nor3_1/B/!A&!C` | rise | `nom` | slow | sf -40 C 1.62 V 250 ps 20 fF | 0.2373 | ss -40 C 1.62 V 250 ps 20 fF | 0.2255 | 5.01 % |
| `etlow_nor3_1/C/!A&!B` | rise | `nom` | slow | sf -40 C 1.62 V 250 ps 20 fF | 0.2524 | ss -40 C 1.62 V 250 ps 20 fF | 0.2395 | 5.13 % |
| `etlow_a21oi_1/A1/A2&!B1` | rise | `nom` | slow | sf -40 C 1.62 V 250 ps 20 fF | 0.2488 | ss -40 C 1.62 V 250 ps 20 fF | 0.2379 | 4.37 % |
| `etlow_a21oi_1/A2/A1&!B1` | rise | `nom` | slow | sf -40 C 1.62 V 250 ps 20 fF | 0.2646 | ss -40 C 1.62 V 250 ps 20 fF | 0.2522 | 4.69 % |
| `etlow_a21oi_1/B1/!A1&!A2` | rise | `nom` | slow | sf -40 C 1.62 V 250 ps 20 fF | 0.1949 | ss -40 C 1.62 V 250 ps 20 fF | 0.1914 | 1.76 % |
| `etlow_a21oi_1/B1/!A1&A2` | rise | `nom` | slow | sf -40 C 1.62 V 250 ps 20 fF | 0.2173 | ss -40 C 1.62 V 250 ps 20 fF | 0.2126 | 2.17 % |
| `etlow_a21oi_1/B1/A1&!A2` | rise | `nom` | slow | sf -40 C 1.62 V 250 ps 20 fF | 0.2339 | ss -40 C 1.62 V 250 ps 20 fF | 0.2278 | 2.59 % |
| `etlow_inv_1/A` | rise | `nom` | fast | fs 125 C 1.98 V 250 ps 0.5 fF | -0.01778 | ff 125 C 1.98 V 250 ps 0.5 fF | -0.009578 | 46.14 % |
| `etlow_inv_1/A` | fall | `nom` | fast | sf -40 C 1.98 V 250 ps 0.5 fF | 0.006474 | ff -40 C 1.98 V 250 ps 0.5 fF | 0.01789 | 176.37 % |
| `etlow_inv_4/A` | rise | `nom` | fast | fs 125 C 1.98 V 250 ps 0.5 fF | -0.02165 | ff 125 C 1.98 V 250 ps 0.5 fF | -0.01306 | 39.68 % |
| `etlow_inv_4/A` | fall | `nom` | fast | sf -40 C 1.98 V 250 ps 0.5 fF | 0.001498 | ff -40 C 1.98 V 250 ps 0.5 fF | 0.01367 | 812.09 % |
| `etlow_nand2_1/A/B` | rise | `nom` | fast | fs 125 C 1.98 V 250 ps 0.5 fF | 0.006606 | ff 125 C 1.98 V 250 ps 0.5 fF | 0.0146 | 120.95 % |
| `etlow_nand2_1/A/B` | fall | `nom` | fast | sf -40 C 1.98 V 250 ps 0.5 fF | 0.004382 | ff -40 C 1.98 V 250 ps 0.5 fF | 0.01439 | 228.35 % |
| `etlow_nand2_1/B/A` | rise | `nom` | fast | fs 125 C 1.98 V 3.8 ps 0.5 fF | 0.0195 | ff 125 C 1.98 V 3.8 ps 0.5 fF | 0.01991 | 2.07 % |
| `etlow_nand2_1/B/A` | fall | `nom` | fast | sf -40 C 1.98 V 250 ps 0.5 fF | 0.01511 | ff -40 C 1.98 V 250 ps 0.5 fF | 0.01956 | 29.44 % |
| `etlow_nor3_1/A/!B&!C` | rise | `nom` | fast | fs 125 C 1.98 V 250 ps 0.5 fF | -0.04429 | ff 125 C 1.98 V 250 ps 0.5 fF | -0.04193 | 5.32 % |
| `etlow_nor3_1/B/!A&!C` | fall | `nom` | fast | sf -40 C 1.98 V 3.8 ps 0.5 fF | 0.08907 | ff -40 C 1.98 V 3.8 ps 0.5 fF | 0.09264 | 4.01 % |
| `etlow_nor3_1/C/!A&!B` | fall | `nom` | fast | sf -40 C 1.98 V 3.8 ps 0.5 fF | 0.1218 | ff -40 C 1.98 V 3.8 ps 0.5 fF | 0.129 | 5.91 % |
| `etlow_a21oi_1/A1/A2&!B1` | rise | `nom` | fast | fs 125 C 1.98 V 250 ps 0.5 fF | -0.002889 | ff 125 C 1.98 V 250 ps 0.5 fF | -5.347e-05 | 98.15 % |
| `etlow_a21oi_1/A1/A2&!B1` | fall | `nom` | fast | sf -40 C 1.98 V 3.8 ps 0.5 fF | 0.04097 | ff -40 C 1.98 V 3.8 ps 0.5 fF | 0.04224 | 3.09 % |
| `etlow_a21oi_1/A2/A1&!B1` | rise | `nom` | fast | fs 125 C 1.98 V 250 ps 0.5 fF | 0.01487 | ff 125 C 1.98 V 250 ps 0.5 fF | 0.01857 | 24.87 % |
| `etlow_a21oi_1/A2/A1&!B1` | fall | `nom` | fast | sf -40 C 1.98 V 3.8 ps 0.5 fF | 0.0454 | ff -40 C 1.98 V 3.8 ps 0.5 fF | 0.0465 | 2.44 % |
| `etlow_a21oi_1/B1/!A1&!A2` | rise | `nom` | fast | fs 125 C 1.98 V 250 ps 0.5 fF | -0.03549 | ff 125 C 1.98 V 250 ps 0.5 fF | -0.03241 | 8.67 % |
| `etlow_a21oi_1/B1/!A1&A2` | rise | `nom` | fast | fs 125 C 1.98 V 250 ps 0.5 fF | -0.02937 | ff 125 C 1.98 V 250 ps 0.5 fF | -0.02575 | 12.34 % |
| `etlow_a21oi_1/B1/A1&!A2` | rise | `nom` | fast | fs 125 C 1.98 V 250 ps 0.5 fF | -0.00271 | ff 125 C 1.98 V 250 ps 0.5 fF | -0.0007912 | 70.80 % |
| `etlow_inv_1/A` | rise | `mid` | slow | sf -40 C 1.08 V 410 ps 20 fF | 0.8654 | ss -40 C 1.08 V 410 ps 20 fF | 0.7268 | 16.01 % |
| `etlow_inv_1/A` | fall | `mid` | slow | fs -40 C 1.08 V 410 ps 20 fF | 0.4879 | ss -40 C 1.08 V 410 ps 20 fF | 0.4726 | 3.15 % |
| `etlow_inv_4/A` | rise | `mid` | slow | sf -40 C 1.08 V 410 ps 80 fF | 0.8654 | ss -40 C 1.08 V 410 ps 80 fF | 0.7268 | 16.01 % |
| `etlow_inv_4/A` | fall | `mid` | slow | fs -40 C 1.08 V 410 ps 80 fF | 0.4879 | ss -40 C 1.08 V 410 ps 80 fF | 0.4726 | 3.15 % |
| `etlow_buf_1/A` | rise | `mid` | slow | sf -40 C 1.08 V 410 ps 20 fF | 0.902 | ss -40 C 1.08 V 410 ps 20 fF | 0.8418 | 6.67 % |
| `etlow_nand2_1/A/B` | rise | `mid` | slow | sf -40 C 1.08 V 410 ps 20 fF | 1.031 | ss -40 C 1.08 V 410 ps 20 fF | 0.8473 | 17.84 % |
| `etlow_nand2_1/A/B` | fall | `mid` | slow | fs -40 C 1.08 V 410 ps 20 fF | 0.5051 | ss -40 C 1.08 V 410 ps 20 fF | 0.4853 | 3.94 % |
| `etlow_nand2_1/B/A` | rise | `mid` | slow | sf -40 C 1.08 V 410 ps 20 fF | 1.184 | ss -40 C 1.08 V 410 ps 20 fF | 0.9404 | 20.58 % |
| `etlow_nand2_1/B/A` | fall | `mid` | slow | fs -40 C 1.08 V 410 ps 20 fF | 0.5311 | ss 125 C 1.08 V 410 ps 20 fF | 0.5125 | 3.51 % |
| `etlow_nor3_1/A/!B&!C` | rise | `mid` | slow | sf -40 C 1.08 V 410 ps 20 fF | 1.61 | ss -40 C 1.08 V 410 ps 20 fF | 0.9946 | 38.24 % |
| `etlow_nor3_1/A/!B&!C` | fall | `mid` | slow | fs -40 C 1.08 V 410 ps 20 fF | 0.7012 | ss 125 C 1.08 V 410 ps 20 fF | 0.6837 | 2.49 % |
| `etlow_nor3_1/B/!A&!C` | rise | `mid` | slow | sf -40 C 1.08 V 410 ps 20 fF | 2.024 | ss -40 C 1.08 V 410 ps 20 fF | 1.246 | 38.43 % |
| `etlow_nor3_1/B/!A&!C` | fall | `mid` | slow | fs 125 C 1.08 V 410 ps 20 fF | 0.9912 | ss 125 C 1.08 V 410 ps 20 fF | 0.9503 | 4.12 % |
| `etlow_nor3_1/C/!A&!B` | rise | `mid` | slow | sf -40 C 1.08 V 410 ps 20 fF | 2.159 | ss -40 C 1.08 V 410 ps 20 fF | 1.342 | 37.83 % |
| `etlow_nor3_1/C/!A&!B` | fall | `mid` | slow | fs 125 C 1.08 V 410 ps 20 fF | 1.249 | ss 125 C 1.08 V 410 ps 20 fF | 1.155 | 7.57 % |
| `etlow_a21oi_1/A1/A2&!B1` | rise | `mid` | slow | sf -40 C 1.08 V 410 ps 20 fF | 1.889 | ss -40 C 1.08 V 410 ps 20 fF | 1.242 | 34.27 % |
| `etlow_a21oi_1/A1/A2&!B1` | fall | `mid` | slow | fs 125 C 1.08 V 410 ps 20 fF | 0.8386 | ss 125 C 1.08 V 410 ps 20 fF | 0.8027 | 4.29 % |
| `etlow_a21oi_1/A2/A1&!B1` | rise | `mid` | slow | sf -40 C 1.08 V 410 ps 20 fF | 2.071 | ss -40 C 1.08 V 410 ps 20 fF | 1.331 | 35.74 % |
| `etlow_a21oi_1/A2/A1&!B1` | fall | `mid` | slow | fs 125 C 1.08 V 410 ps 20 fF | 0.8727 | ss 125 C 1.08 V 410 ps 20 fF | 0.8334 | 4.50 % |
| `etlow_a21oi_1/B1/!A1&!A2` | rise | `mid` | slow | sf -40 C 1.08 V 410 ps 20 fF | 1.138 | ss -40 C 1.08 V 410 ps 20 fF | 0.8177 | 28.12 % |
| `etlow_a21oi_1/B1/!A1&!A2` | fall | `mid` | slow | fs -40 C 1.08 V 410 ps 20 fF | 0.6506 | ss 125 C 1.08 V 410 ps 20 fF | 0.6304 | 3.11 % |
| `etlow_a21oi_1/B1/!A1&A2` | rise | `mid` | slow | sf -40 C 1.08 V 410 ps 20 fF | 1.635 | ss -40 C 1.08 V 410 ps 20 fF | 1.075 | 34.25 % |
| `etlow_a21oi_1/B1/!A1&A2` | fall | `mid` | slow | fs -40 C 1.08 V 410 ps 20 fF | 0.6532 | ss 125 C 1.08 V 410 ps 20 fF | 0.6338 | 2.97 % |
| `etlow_a21oi_1/B1/A1&!A2` | rise | `mid` | slow | sf -40 C 1.08 V 410 ps 20 fF | 1.832 | ss -40 C 1.08 V 410 ps 20 fF | 1.174 | 35.92 % |
| `etlow_a21oi_1/B1/A1&!A2` | fall | `mid` | slow | fs -40 C 1.08 V 410 ps 20 fF | 0.6534 | ss 125 C 1.08 V 410 ps 20 fF | 0.6365 | 2.59 % |
| `etlow_mux2_1/A0/!A1&!S` | fall | `mid` | slow | sf -40 C 1.08 V 410 ps 20 fF | 1.382 | ss -40 C 1.08 V 410 ps 20 fF | 1.198 | 13.33 % |
| `etlow_mux2_1/A0/A1&!S` | fall | `mid` | slow | sf -40 C 1.08 V 410 ps 20 fF | 1.382 | ss -40 C 1.08 V 410 ps 20 fF | 1.198 | 13.33 % |
| `etlow_mux2_1/A1/!A0&S` | fall | `mid` | slow | sf -40 C 1.08 V 410 ps 20 fF | 1.404 | ss -40 C 1.08 V 410 ps 20 fF | 1.222 | 13.01 % |
| `etlow_mux2_1/A1/A0&S` | fall | `mid` | slow | sf -40 C 1.08 V 410 ps 20 fF | 1.404 | ss -40 C 1.08 V 410 ps 20 fF | 1.222 | 13.00 % |
| `etlow_mux2_1/S/!A0&A1` | rise | `mid` | slow | sf -40 C 1.08 V 410 ps 20 fF | 0.9463 | ss -40 C 1.08 V 410 ps 20 fF | 0.9207 | 2.70 % |
| `etlow_mux2_1/S/!A0&A1` | fall | `mid` | slow | sf -40 C 1.08 V 410 ps 20 fF | 1.187 | ss -40 C 1.08 V 410 ps 20 fF | 1.025 | 13.68 % |
| `etlow_mux2_1/S/A0&!A1` | rise | `mid` | slow | sf -40 C 1.08 V 410 ps 20 fF | 1.552 | ss -40 C 1.08 V 410 ps 20 fF | 1.356 | 12.60 % |
| `etlow_mux2_1/S/A0&!A1` | fall | `mid` | slow | sf -40 C 1.08 V 410 ps 20 fF | 1.293 | ss -40 C 1.08 V 410 ps 20 fF | 1.184 | 8.43 % |
| `etlow_inv_1/A` | rise | `mid` | fast | fs 125 C 1.32 V 410 ps 0.5 fF | -0.02545 | ff 125 C 1.32 V 410 ps 0.5 fF | -0.009467 | 62.80 % |
| `etlow_inv_4/A` | rise | `mid` | fast | fs 125 C 1.32 V 410 ps 0.5 fF | -0.03391 | ff 125 C 1.32 V 410 ps 0.5 fF | -0.0166 | 51.03 % |
| `etlow_nand2_1/A/B` | rise | `mid` | fast | fs 125 C 1.32 V 410 ps 0.5 fF | 0.01342 | ff 125 C 1.32 V 410 ps 0.5 fF | 0.02815 | 109.81 % |
| `etlow_nand2_1/B/A` | rise | `mid` | fast | fs 125 C 1.32 V 8.6 ps 0.5 fF | 0.03067 | ff 125 C 1.32 V 8.6 ps 0.5 fF | 0.0318 | 3.67 % |
| `etlow_nor3_1/A/!B&!C` | rise | `mid` | fast | fs 125 C 1.32 V 410 ps 0.5 fF | -0.04929 | ff 125 C 1.32 V 410 ps 0.5 fF | -0.0424 | 13.99 % |
| `etlow_nor3_1/A/!B&!C` | fall | `mid` | fast | sf -40 C 1.32 V 8.6 ps 0.5 fF | 0.051 | ff -40 C 1.32 V 8.6 ps 0.5 fF | 0.05194 | 1.85 % |
| `etlow_nor3_1/B/!A&!C` | fall | `mid` | fast | sf -40 C 1.32 V 8.6 ps 0.5 fF | 0.1023 | ff -40 C 1.32 V 8.6 ps 0.5 fF | 0.1273 | 24.41 % |
| `etlow_nor3_1/C/!A&!B` | fall | `mid` | fast | sf -40 C 1.08 V 8.6 ps 0.5 fF | 0.1123 | ff -40 C 1.32 V 8.6 ps 0.5 fF | 0.1668 | 48.57 % |
| `etlow_a21oi_1/A1/A2&!B1` | rise | `mid` | fast | fs 125 C 1.32 V 410 ps 0.5 fF | 0.02503 | ff 125 C 1.32 V 410 ps 0.5 fF | 0.02991 | 19.49 % |
| `etlow_a21oi_1/A1/A2&!B1` | fall | `mid` | fast | sf -40 C 1.32 V 8.6 ps 0.5 fF | 0.05726 | ff -40 C 1.32 V 8.6 ps 0.5 fF | 0.06957 | 21.48 % |
| `etlow_a21oi_1/A2/A1&!B1` | rise | `mid` | fast | fs 125 C 1.32 V 8.6 ps 0.5 fF | 0.04227 | ff 125 C 1.32 V 8.6 ps 0.5 fF | 0.04267 | 0.95 % |
| `etlow_a21oi_1/A2/A1&!B1` | fall | `mid` | fast | sf -40 C 1.32 V 8.6 ps 0.5 fF | 0.06447 | ff -40 C 1.32 V 8.6 ps 0.5 fF | 0.07664 | 18.88 % |
| `etlow_a21oi_1/B1/!A1&!A2` | rise | `mid` | fast | fs 125 C 1.32 V 410 ps 0.5 fF | -0.03929 | ff 125 C 1.32 V 410 ps 0.5 fF | -0.03179 | 19.07 % |
| `etlow_a21oi_1/B1/!A1&!A2` | fall | `mid` | fast | sf -40 C 1.32 V 8.6 ps 0.5 fF | 0.03488 | ff -40 C 1.32 V 8.6 ps 0.5 fF | 0.03535 | 1.35 % |
| `etlow_a21oi_1/B1/!A1&A2` | rise | `mid` | fast | fs 125 C 1.32 V 410 ps 0.5 fF | -0.03246 | ff 125 C 1.32 V 410 ps 0.5 fF | -0.0245 | 24.54 % |
| `etlow_a21oi_1/B1/!A1&A2` | fall | `mid` | fast | sf -40 C 1.32 V 8.6 ps 0.5 fF | 0.03493 | ff -40 C 1.32 V 8.6 ps 0.5 fF | 0.03554 | 1.74 % |
| `etlow_a21oi_1/B1/A1&!A2` | rise | `mid` | fast | fs 125 C 1.32 V 410 ps 0.5 fF | 0.01382 | ff 125 C 1.32 V 410 ps 0.5 fF | 0.01959 | 41.76 % |
| `etlow_a21oi_1/B1/A1&!A2` | fall | `mid` | fast | sf -40 C 1.32 V 8.6 ps 0.5 fF | 0.03562 | ff -40 C 1.32 V 8.6 ps 0.5 fF | 0.03605 | 1.21 % |
| `etlow_inv_1/A` | rise | `near` | slow | sf -40 C 0.72 V 54 ps 20 fF | 258.1 | ss -40 C 0.72 V 54 ps 20 fF | 123.4 | 52.18 % |
| `etlow_inv_1/A` | fall | `near` | slow | fs -40 C 0.72 V 2200 ps 20 fF | 14.08 | ss -40 C 0.72 V 2200 ps 20 fF | 8.72 | 38.07 % |
| `etlow_inv_4/A` | rise | `near` | slow | sf -40 C 0.72 V 54 ps 80 fF | 258.1 | ss -40 C 0.72 V 54 ps 80 fF | 123.4 | 52.18 % |
| `etlow_inv_4/A` | fall | `near` | slow | fs -40 C 0.72 V 2200 ps 80 fF | 14.08 | ss -40 C 0.72 V 2200 ps 80 fF | 8.72 | 38.07 % |
| `etlow_buf_1/A` | rise | `near` | slow | sf -40 C 0.72 V 2200 ps 20 fF | 259.9 | ss -40 C 0.72 V 2200 ps 20 fF | 129 | 50.36 % |
| `etlow_buf_1/A` | fall | `near` | slow | sf -40 C 0.72 V 54 ps 20 fF | 135.8 | ss -40 C 0.72 V 54 ps 20 fF | 84.77 | 37.57 % |
| `etlow_nand2_1/A/B` | rise | `near` | slow | sf -40 C 0.72 V 54 ps 20 fF | 316.9 | ss -40 C 0.72 V 54 ps 20 fF | 141 | 55.51 % |
| `etlow_nand2_1/A/B` | fall | `near` | slow | fs -40 C 0.72 V 2200 ps 20 fF | 16.46 | ss -40 C 0.72 V 2200 ps 20 fF | 10.08 | 38.79 % |
| `etlow_nand2_1/B/A` | rise | `near` | slow | sf -40 C 0.72 V 54 ps 20 fF | 362.9 | ss -40 C 0.72 V 54 ps 20 fF | 155.6 | 57.12 % |
| `etlow_nand2_1/B/A` | fall | `near` | slow | fs -40 C 0.72 V 2200 ps 20 fF | 17.2 | ss -40 C 0.72 V 2200 ps 20 fF | 10.57 | 38.56 % |
| `etlow_nor3_1/A/!B&!C` | rise | `near` | slow | sf -40 C 0.72 V 54 ps 20 fF | 485.2 | ss -40 C 0.72 V 54 ps 20 fF | 188.3 | 61.20 % |
| `etlow_nor3_1/A/!B&!C` | fall | `near` | slow | fs -40 C 0.72 V 2200 ps 20 fF | 27.11 | ss -40 C 0.72 V 2200 ps 20 fF | 15.33 | 43.45 % |
| `etlow_nor3_1/B/!A&!C` | rise | `near` | slow | sf -40 C 0.72 V 54 ps 20 fF | 566.8 | ss -40 C 0.72 V 54 ps 20 fF | 223.5 | 60.58 % |
| `etlow_nor3_1/B/!A&!C` | fall | `near` | slow | fs -40 C 0.72 V 2200 ps 20 fF | 32.63 | ss -40 C 0.72 V 2200 ps 20 fF | 16.34 | 49.91 % |
| `etlow_nor3_1/C/!A&!B` | rise | `near` | slow | sf -40 C 0.72 V 2200 ps 20 fF | 584.3 | ss -40 C 0.72 V 2200 ps 20 fF | 234.1 | 59.94 % |
| `etlow_nor3_1/C/!A&!B` | fall | `near` | slow | fs -40 C 0.72 V 2200 ps 20 fF | 36.66 | ss -40 C 0.72 V 2200 ps 20 fF | 16.54 | 54.89 % |
| `etlow_a21oi_1/A1/A2&!B1` | rise | `near` | slow | sf -40 C 0.72 V 344.7 ps 20 fF | 630.8 | ss -40 C 0.72 V 344.7 ps 20 fF | 252.2 | 60.02 % |
| `etlow_a21oi_1/A1/A2&!B1` | fall | `near` | slow | fs -40 C 0.72 V 2200 ps 20 fF | 30.38 | ss -40 C 0.72 V 2200 ps 20 fF | 16.13 | 46.90 % |
| `etlow_a21oi_1/A2/A1&!B1` | rise | `near` | slow | sf -40 C 0.72 V 54 ps 20 fF | 684.2 | ss -40 C 0.72 V 54 ps 20 fF | 268.2 | 60.80 % |
| `etlow_a21oi_1/A2/A1&!B1` | fall | `near` | slow | fs -40 C 0.72 V 2200 ps 20 fF | 31.16 | ss -40 C 0.72 V 2200 ps 20 fF | 16.64 | 46.59 % |
| `etlow_a21oi_1/B1/!A1&!A2` | rise | `near` | slow | sf -40 C 0.72 V 54 ps 20 fF | 348.2 | ss -40 C 0.72 V 54 ps 20 fF | 145 | 58.35 % |
| `etlow_a21oi_1/B1/!A1&!A2` | fall | `near` | slow | fs -40 C 0.72 V 2200 ps 20 fF | 24.49 | ss -40 C 0.72 V 2200 ps 20 fF | 14.06 | 42.59 % |
| `etlow_a21oi_1/B1/!A1&A2` | rise | `near` | slow | sf -40 C 0.72 V 54 ps 20 fF | 563.9 | ss -40 C 0.72 V 54 ps 20 fF | 224.6 | 60.17 % |
| `etlow_a21oi_1/B1/!A1&A2` | fall | `near` | slow | fs -40 C 0.72 V 2200 ps 20 fF | 24.53 | ss -40 C 0.72 V 2200 ps 20 fF | 14.06 | 42.69 % |
| `etlow_a21oi_1/B1/A1&!A2` | rise | `near` | slow | sf -40 C 0.72 V 54 ps 20 fF | 620.9 | ss -40 C 0.72 V 54 ps 20 fF | 241.3 | 61.13 % |
| `etlow_a21oi_1/B1/A1&!A2` | fall | `near` | slow | fs -40 C 0.72 V 2200 ps 20 fF | 24.53 | ss -40 C 0.72 V 2200 ps 20 fF | 14.06 | 42.68 % |
| `etlow_mux2_1/A0/!A1&!S` | rise | `near` | slow | sf -40 C 0.72 V 2200 ps 20 fF | 264.5 | ss -40 C 0.72 V 2200 ps 20 fF | 148.6 | 43.81 % |
| `etlow_mux2_1/A0/!A1&!S` | fall | `near` | slow | sf -40 C 0.72 V 54 ps 20 fF | 315.4 | ss -40 C 0.72 V 54 ps 20 fF | 183.3 | 41.87 % |
| `etlow_mux2_1/A0/A1&!S` | rise | `near` | slow | sf -40 C 0.72 V 2200 ps 20 fF | 264.6 | ss -40 C 0.72 V 2200 ps 20 fF | 148.7 | 43.78 % |
| `etlow_mux2_1/A0/A1&!S` | fall | `near` | slow | sf -40 C 0.72 V 54 ps 20 fF | 315.4 | ss -40 C 0.72 V 54 ps 20 fF | 183.3 | 41.87 % |
| `etlow_mux2_1/A1/!A0&S` | rise | `near` | slow | sf -40 C 0.72 V 2200 ps 20 fF | 260.8 | ss -40 C 0.72 V 2200 ps 20 fF | 133.9 | 48.66 % |
| `etlow_mux2_1/A1/!A0&S` | fall | `near` | slow | sf -40 C 0.72 V 54 ps 20 fF | 318.4 | ss -40 C 0.72 V 54 ps 20 fF | 184.6 | 42.03 % |
| `etlow_mux2_1/A1/A0&S` | rise | `near` | slow | sf -40 C 0.72 V 2200 ps 20 fF | 260.8 | ss -40 C 0.72 V 2200 ps 20 fF | 133.9 | 48.66 % |
| `etlow_mux2_1/A1/A0&S` | fall | `near` | slow | sf -40 C 0.72 V 54 ps 20 fF | 318.4 | ss -40 C 0.72 V 54 ps 20 fF | 184.6 | 42.03 % |
| `etlow_mux2_1/S/!A0&A1` | rise | `near` | slow | sf -40 C 0.72 V 2200 ps 20 fF | 260.3 | ss -40 C 0.72 V 2200 ps 20 fF | 131.6 | 49.43 % |
| `etlow_mux2_1/S/!A0&A1` | fall | `near` | slow | sf -40 C 0.72 V 54 ps 20 fF | 297.6 | ss -40 C 0.72 V 54 ps 20 fF | 154.8 | 48.00 % |
| `etlow_mux2_1/S/A0&!A1` | rise | `near` | slow | sf -40 C 0.72 V 54 ps 20 fF | 455.1 | ss -40 C 0.72 V 54 ps 20 fF | 248.9 | 45.32 % |
| `etlow_mux2_1/S/A0&!A1` | fall | `near` | slow | sf -40 C 0.72 V 2200 ps 20 fF | 283.7 | ss -40 C 0.72 V 2200 ps 20 fF | 167.8 | 40.86 % |
| `etlow_inv_1/A` | rise | `near` | fast | fs 125 C 0.88 V 2200 ps 0.5 fF | -0.3105 | ff 125 C 0.88 V 2200 ps 0.5 fF | -0.1868 | 39.84 % |
| `etlow_inv_4/A` | rise | `near` | fast | fs 125 C 0.88 V 2200 ps 0.5 fF | -0.3614 | ff 125 C 0.88 V 2200 ps 0.5 fF | -0.2271 | 37.15 % |
| `etlow_nand2_1/A/B` | rise | `near` | fast | fs 125 C 0.88 V 2200 ps 0.5 fF | -0.1333 | ff 125 C 0.88 V 2200 ps 0.5 fF | -0.006297 | 95.28 % |
| `etlow_nand2_1/B/A` | rise | `near` | fast | fs 125 C 0.88 V 54 ps 0.5 fF | 0.07032 | ff 125 C 0.88 V 54 ps 0.5 fF | 0.07611 | 8.24 % |
| `etlow_nand2_1/B/A` | fall | `near` | fast | sf -40 C 0.88 V 54 ps 0.5 fF | 0.1239 | ff 125 C 0.88 V 54 ps 0.5 fF | 0.1324 | 6.86 % |
| `etlow_nor3_1/A/!B&!C` | rise | `near` | fast | fs 125 C 0.88 V 2200 ps 0.5 fF | -0.4649 | ff 125 C 0.88 V 2200 ps 0.5 fF | -0.3783 | 18.63 % |
| `etlow_nor3_1/A/!B&!C` | fall | `near` | fast | sf -40 C 0.88 V 54 ps 0.5 fF | 0.1903 | ff 125 C 0.88 V 54 ps 0.5 fF | 0.2009 | 5.53 % |
| `etlow_nor3_1/B/!A&!C` | rise | `near` | fast | fs 125 C 0.88 V 2200 ps 0.5 fF | -0.1076 | ff 125 C 0.88 V 2200 ps 0.5 fF | -0.04516 | 58.01 % |
| `etlow_nor3_1/B/!A&!C` | fall | `near` | fast | sf -40 C 0.88 V 54 ps 0.5 fF | 0.1839 | ff -40 C 0.88 V 54 ps 0.5 fF | 0.3337 | 81.41 % |
| `etlow_nor3_1/C/!A&!B` | rise | `near` | fast | fs 125 C 0.88 V 2200 ps 0.5 fF | 0.1094 | ff 125 C 0.88 V 2200 ps 0.5 fF | 0.1855 | 69.48 % |
| `etlow_nor3_1/C/!A&!B` | fall | `near` | fast | sf -40 C 0.88 V 54 ps 0.5 fF | 0.1548 | ff -40 C 0.88 V 54 ps 0.5 fF | 0.3622 | 133.97 % |
| `etlow_a21oi_1/A1/A2&!B1` | rise | `near` | fast | fs 125 C 0.88 V 2200 ps 0.5 fF | -0.04095 | ff 125 C 0.88 V 2200 ps 0.5 fF | 0.04255 | 203.90 % |
| `etlow_a21oi_1/A1/A2&!B1` | fall | `near` | fast | sf -40 C 0.88 V 54 ps 0.5 fF | 0.1428 | ff -40 C 0.88 V 54 ps 0.5 fF | 0.2393 | 67.61 % |
| `etlow_a21oi_1/A2/A1&!B1` | rise | `near` | fast | fs 125 C 0.88 V 2200 ps 0.5 fF | 0.08578 | ff 125 C 0.88 V 2200 ps 0.5 fF | 0.1925 | 124.47 % |
| `etlow_a21oi_1/A2/A1&!B1` | fall | `near` | fast | sf -40 C 0.88 V 54 ps 0.5 fF | 0.1701 | ff -40 C 0.88 V 54 ps 0.5 fF | 0.266 | 56.39 % |
| `etlow_a21oi_1/B1/!A1&!A2` | rise | `near` | fast | fs 125 C 0.88 V 2200 ps 0.5 fF | -0.3789 | ff 125 C 0.88 V 2200 ps 0.5 fF | -0.2958 | 21.92 % |
| `etlow_a21oi_1/B1/!A1&!A2` | fall | `near` | fast | sf -40 C 0.88 V 54 ps 0.5 fF | 0.1329 | ff 125 C 0.88 V 54 ps 0.5 fF | 0.1354 | 1.85 % |
| `etlow_a21oi_1/B1/!A1&A2` | rise | `near` | fast | fs 125 C 0.88 V 2200 ps 0.5 fF | -0.3644 | ff 125 C 0.88 V 2200 ps 0.5 fF | -0.2799 | 23.18 % |
| `etlow_a21oi_1/B1/!A1&A2` | fall | `near` | fast | sf -40 C 0.88 V 54 ps 0.5 fF | 0.1329 | ff 125 C 0.88 V 54 ps 0.5 fF | 0.1377 | 3.60 % |
| `etlow_a21oi_1/B1/A1&!A2` | rise | `near` | fast | fs 125 C 0.88 V 2200 ps 0.5 fF | -0.1905 | ff 125 C 0.88 V 2200 ps 0.5 fF | -0.1008 | 47.07 % |
| `etlow_a21oi_1/B1/A1&!A2` | fall | `near` | fast | sf -40 C 0.88 V 54 ps 0.5 fF | 0.1335 | ff 125 C 0.88 V 54 ps 0.5 fF | 0.1411 | 5.66 % |

## Switching at `near`

Every arc and edge at ss, -40 C, the lowest supply level, the slowest slew and the largest load:

| Cell | Arcs and edges | Switched | Slowest delay |
|---|---|---|---|
| `etlow_inv_1` | 2 | 2 | 124.8 ns |
| `etlow_inv_4` | 2 | 2 | 124.8 ns |
| `etlow_buf_1` | 2 | 2 | 129 ns |
| `etlow_nand2_1` | 4 | 4 | 156.4 ns |
| `etlow_nor3_1` | 6 | 6 | 234.1 ns |
| `etlow_a21oi_1` | 10 | 10 | 268.8 ns |
| `etlow_mux2_1` | 12 | 12 | 250 ns |

## The kit's sf and fs sections

Linear-region threshold (100 nA × W/L, |VDS| = 50 mV) of every cell device at 25 C, from `etlow vth` decks. In these models sf and fs move the thresholds against their labels: sf gives the NMOS a lower threshold than tt and the PMOS a higher one, so sf is the faster NMOS.

| Device | tt (V) | sf (V) | fs (V) |
|---|---|---|---|
| `nfet_01v8 0.50/0.30` | 0.5948 | 0.5301 (-64.7 mV) | 0.6597 (+64.9 mV) |
| `nfet_01v8 0.65/0.30` | 0.6071 | 0.5512 (-55.9 mV) | 0.6632 (+56.1 mV) |
| `pfet_01v8 0.85/0.15` | 0.7576 | 0.8673 (+109.7 mV) | 0.6504 (-107.2 mV) |
| `pfet_01v8 1.00/0.15` | 0.7663 | 0.8699 (+103.6 mV) | 0.6649 (-101.4 mV) |

