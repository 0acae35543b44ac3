# Statistics of the kit

The Monte Carlo of `etlow mc` draws its own standard normal scores in Python and hands ngspice fixed values, so a sample is reproducible and no kit draw is made during a sampled run. Two kinds of variation are read from the kit. Mismatch moves the threshold of each device on its own, and process moves every device of a deck together. The reading is in the STATISTICS section of `etlow/kit.py`, and `tests/test_statistics.py` checks it against ngspice-45. File names below are paths inside `libs.tech/combined` of sky130A.

## Mismatch

Each FET subcircuit in `continuous/models_fet.spice` adds `sw_mm_vth0_DEVICE * mismatch_factor * MC_MM_SWITCH * AGAUSS(0,1.0,1) / sqrt(l*w*mult)` to the `delvto` of its single BSIM4 instance. Only the threshold varies, because the matching `deltox` terms are commented out. The lengths and widths in these expressions are in um (the subcircuit parameters are plain numbers, and `.option scale=1.0u` applies to the devices only), and the constants are in V um.

The term is not added in the same place in every device:

- In `sky130_fd_pr__nfet_01v8` it sits in the subcircuit parameter `swx_vth` (line 10041), which the instance's `delvto` then multiplies by `(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)` (line 10047). At 1.00/0.30 the factor is 1.729, so the nfet's threshold spread is 73 % larger than the bare Pelgrom term.
- In `sky130_fd_pr__pfet_01v8` (line 31462) and `sky130_fd_pr__pfet_01v8_hvt` (line 21823) it is added to `delvto` after the geometry factors.

The geometry factors are one expression per device, shared by all 48 size bins of its `.model` cards, so no bin needs to be looked up. `kit.threshold_sigma(model, w, l, mult)` evaluates the kit's own `delvto` expression at `mm_z = 1` and `mm_z = 0` and returns the difference. Because `delvto` is added to the model's signed `vth0`, a positive figure raises the nfet threshold and lowers |Vth| of a pfet.

| Device | Constant (V um) | Defined at | Sigma of one finger |
|---|---|---|---|
| `nfet_01v8` | 3.356e-3 | `continuous/models_global.spice:63` | 20.85 mV at 0.50/0.30, 15.81 mV at 0.65/0.30 |
| `pfet_01v8` | 5.856e-3 | `continuous/models_global.spice:68` | 15.12 mV at 1.00/0.15, 16.40 mV at 0.85/0.15 |
| `pfet_01v8_hvt` | 5.500e-3 | `continuous/models_global.spice:70` | 14.20 mV at 1.00/0.15 |

A cell transistor is one instance with `m` and `mult` set to its finger count, and the sigma falls with sqrt(mult). The `etlow_inv_1` devices (2 × 0.50/0.30 and 3 × 1.00/0.15) have 14.75 mV and 8.73 mV.

### Derived models

A sampled deck sets the score of each device on its instance line (`mm_z=VALUE`). `kit.derived_section(process, folder)` returns the section as `kit.corner_section` does, but with `continuous/models_fet.spice` replaced by a copy under `build/models`. In the copy every `AGAUSS(0,1.0,1)` of a FET mismatch term becomes `mm_z`, and `mm_z=0` is appended to every `.subckt` line, so the line numbers stay those of the kit. The switch stays in front of the score, so a sampled deck sets `MC_MM_SWITCH=1` after the section's own `.param` lines. That also turns on the mismatch draws of the kit's resistors and capacitors, which no cell of ours instantiates. The copy is named by the SHA-256 of the kit file and of the substitution, so a changed kit file gives a new copy. It is never committed.

Note that the wrappers `nfet_g5v0d16v0` and `pfet_g5v0d16v0` do not pass `mm_z` on to their `_base` subcircuits (the kit does not pass `mult` either). The etlow cells do not use them.

### Checks

`test_derived_copy_at_zero_matches_the_kit` runs `etlow_inv_1` at 0.80 V, tt, 25 C with a 1 fF load on the kit's file and on the copy at `mm_z=0`. Both gave a fall delay of 148.9716 ps, a rise delay of 148.4677 ps and a peak supply current of 43.48898 uA, equal to the last printed digit.

`test_threshold_sigma_matches_simulation` extracts the linear-region constant-current threshold (`etlow/vth.py`) at `mm_z = +1` and `-1` on the copy and compares half the difference with `kit.threshold_sigma`. The limit is 5 %.

| Device | Simulated (mV) | Computed (mV) | Ratio | Result |
|---|---|---|---|---|
| `nfet_01v8` 1.00/0.30 | 10.577 | 10.595 | 0.998 | pass |
| `pfet_01v8` 1.00/0.15 | 13.705 | 15.120 | 0.906 | miss |

The pfet miss is a property of the model, not of the reading. In one-off runs of the same decks, whose script is not kept in the project, a known shift of `sw_vth0_sky130_fd_pr__pfet_01v8_mc`, which enters `delvto` through a different term, moved the same device by 0.904 of its `delvto` change. Other lengths gave 0.932 at 1.00/0.18, 0.980 at 1.00/0.25 and 0.997 at 1.00/0.50, and an nfet at 1.00/0.15 gave 1.006. The short pfet's threshold follows `delvto` by about 0.91, so the kit's Pelgrom figure overstates the threshold spread of the cell pfets by about 9 %. Sampled decks are not affected, because they set `mm_z` and let the model respond.

## Process

`MC_PR_SWITCH` drives the process terms of the section's parameter file. For the tt section this is `continuous/parameters_fet_tt.spice`, whose statistics lines have the form `.param NAME = {NOMINAL+corner_factor*SHIFT} + process_mc_factor*MC_PR_SWITCH*DRAW`. We read `AGAUSS(0,s,1)` as a gauss spread s, `GAUSS(0,r,1)` as a spread of 100 r percent of the nominal and `EXP(AGAUSS(0,s,1))` as a log-normal spread s. The threshold and oxide variables `sw_vth0_DEVICE_mc` and `sw_tox_lv_mc` are fixed at 0 in `continuous/models_global.spice`, and their spread is given only as Spectre `vary` statements inside comments of the same file (lines 122 to 174). ngspice never reads these comments, so taking them as the kit's spread is our interpretation. We read `dist`, `std` times `process_mc_factor`, and `percent=yes` as relative to the nominal. Where a variable has both a switch term and a `vary` statement the two must agree, and they do for every variable of the kit.

`kit.process_variables()` follows every name that the three device subcircuits use, through the global parameters of `continuous/models_global.spice`, and keeps those with a spread. A name ending in `_mc` without a spread is an error. These variables move the cell devices at tt:

| Variable | Source | Nominal | Distribution | Std | Reaches the device through |
|---|---|---|---|---|---|
| `sw_polycd` | `continuous/parameters_fet_tt.spice:19` | 0 | gauss | 1.5e-9 m | `lint` of every bin |
| `sw_activecd` | `continuous/parameters_fet_tt.spice:20` | 0 | gauss | 5e-9 m | `wint` of every bin |
| `sw_nsd_pw_cj` | `continuous/parameters_fet_tt.spice:23` | 1.35e-3 | gauss | 2.5 % | nfet junction capacitance |
| `sw_psd_nw_cj` | `continuous/parameters_fet_tt.spice:24` | 7.408e-4 | gauss | 2.5 % | pfet junction capacitance |
| `sw_tox_lv_mc` | `continuous/models_global.spice:124` | 0 | gauss | 3.75e-11 m | overlap capacitances only (`toxe` is fixed in the cards) |
| `sw_vth0_sky130_fd_pr__nfet_01v8_mc` | `continuous/models_global.spice:139` | 0 | gauss | 6 mV | `swx_vth`, times the geometry factor |
| `sw_vth0_sky130_fd_pr__pfet_01v8_mc` | `continuous/models_global.spice:145` | 0 | gauss | 9 mV | `delvto`, times the geometry factor |
| `sw_vth0_sky130_fd_pr__pfet_01v8_hvt_mc` | `continuous/models_global.spice:147` | 0 | gauss | 9 mV | `delvto`, times the geometry factor |

The process threshold terms are scaled by the same geometry factors as the mismatch. At the cell sizes one sigma of the process is 14.44 mV for a 0.50/0.30 nfet and 27.48 mV for a 1.00/0.15 pfet (factor 3.053), as computed by `kit.threshold_shift`.

The legacy parameters of `parameters/critical.spice` are included by the `mc` section only, and no continuous FET model uses them. `sw_nldd` and `sw_nw_rs_mult` have switch terms but move none of the cell devices.

## How ngspice-45 treats the kit's draws

Two behaviours of ngspice decide how our decks are written, and `test_kit_switch_terms_in_ngspice` keeps them under watch:

- ngspice rewrites a `.param` whose expression calls a random function such as `agauss` or `gauss` into `.func NAME()`, and every use of the name into a call. Each use then draws anew. In the `mc` section two probes of `sw_polycd` in one deck read different values, so every model card of every device sees its own process, and the kit's own process Monte Carlo has no die-level correlation in ngspice.
- `GAUSS(nominal, relative, sigma)` returns the nominal times (1 + relative × N / sigma), which is exactly 0 for the kit's `GAUSS(0,0.025,1)`. With `MC_PR_SWITCH=1` the junction capacitance `sw_nsd_pw_cj` stays at 1.35e-3.

A rewritten variable cannot be overridden by a later `.param` of the same name, because its uses already call the function. `test_process_override_moves_the_threshold` shows this on the nfet 1.00/0.30. A plain `.param sw_polycd` at +3 sigma left the threshold at 0.6271253 V, while a `.func sw_polycd()` moved it by -1.488 mV.

Draws made while the deck is read take their seed from `.option seed=N` only. We checked this with ngspice-45 directly on the `tt_mm` section. `.option seed=7` gave the same currents in two runs and `seed=8` different ones, while `set rndseed=7` in `.control` or in `.spiceinit` gave new draws on every run, as did a deck without a seed. An unseeded deck must never reach the result cache, which would keep one random sample under its text.

## Sampled decks

A sampled deck makes no draw. The lines are placed as follows:

| Place | Lines |
|---|---|
| Before the includes | the section's own `.param` lines, with `MC_MM_SWITCH=1` in the mismatch and both modes and `MC_PR_SWITCH=0` |
| Includes | `kit.derived_section(process, spice.build_dir() / "models")` |
| After the includes | `kit.process_params(variables, scores)` |
| Each FET instance | `mm_z=SCORE` |

`kit.process_params` writes `.func NAME() {VALUE}` for a variable with a switch term, since ngspice has turned the kit's line into a function, and `.param NAME = VALUE` for a `vary` variable. Every process variable is then set once, and with `MC_PR_SWITCH` at 0 no kit term adds to it. In the process mode every `mm_z` is 0. `value(z)` is `nominal + z std` for gauss, `nominal (1 + z std / 100)` for percent and `nominal exp(z std)` for log-normal.

`test_process_override_moves_the_threshold` measured the nfet 1.00/0.30. With every score at 0 the threshold was 0.6271253 V, the same as on the kit's own files. `sw_vth0_sky130_fd_pr__nfet_01v8_mc` at +2 (12 mV) moved it by 20.726 mV, against 20.751 mV from `kit.threshold_shift`.

## Reference decks

The reference Monte Carlo uses the kit's own `continuous/models_fet.spice` and ngspice's own `agauss`. `kit.reference_lines(process, mode, seed)` returns lines that are placed after the section's includes, outside `.control`:

- `.option seed=N`, in every mode.
- For `mismatch` and `both`, the `.param` lines of the section's `_mm` twin (`tt_mm` has `MC_MM_SWITCH=1`). Each instance draws its own threshold while the deck is read.
- For `process` and `both`, `.func etlow_draw(nominal, deviation) {agauss(nominal, deviation, 1)}` and one draw a variable. A variable with a switch term gets `.param etlow_draw_NAME = {...}` and `.func NAME() {etlow_draw_NAME}`, and a `vary` variable gets `.param NAME = {...}`. Percent spreads are written as `etlow_draw(nominal, nominal*std/100)` and log-normal ones as `nominal*exp(etlow_draw(0, std))`.

The wrapper function hides `agauss` from the rewriting, so each `.param` is drawn once per deck and every device sees the same process. For this reason the reference leaves `MC_PR_SWITCH` at 0 and draws every process variable itself, the switch-driven ones included.

`test_reference_decks_keep_their_draws_and_follow_the_seed` runs two identical nfets at |VGS| = 0.4 V. With `process` at seed 1 both carried 1.474439 nA and at seed 2 both carried 1.673766 nA. With `mismatch` at seed 1 they carried 2.388374 nA and 1.707942 nA. In every deck an `alter` to 0.5 V and back and a following `tran` gave the first currents again within 1e-6.

## Monte Carlo runs

`etlow mc` measures every arc, side state and output edge of a cell at the middle of its index in the typical library, one deck a sample. A result file is named by cell, supply, variation, sampler, n and seed, its first line repeats them, and every reader refuses a file whose name and first line disagree. Sigma is the sample standard deviation (ddof 1). A sampled sigma must lie within 20 % or 1 ps of the 200-sample reference of the same mode, and a comparison across modes is refused.

`reports/mc.md` holds the first figures of the study, one draw of 50 samples a sampler at `near` (seed 1) for the seven cells, written by the command named in its first line. In the mismatch mode 6 of 114 sigmas miss, about as many as chance gives with a 10 % standard error at 50 samples. In the both mode 35 of 114 miss, and the misses are nearly all on the rising outputs of `etlow_a21oi_1` and `etlow_nor3_1`, where every sampler is 24 to 50 % above the reference. The replay below shows that the reference draws correctly and that its seed block is a lucky one. Each miss stands on the pending list under `study:SAMPLER:ARC/EDGE/CORNER/VARIATION`, and `study:both_mode_bias` holds the cause until the ranking against 4000 samples can tell a sampler's bias from the luck of one block.

Every cell takes the same seed, so the draws of one report are not independent between cells. Cells with as many score columns get one score matrix (`etlow_inv_1` and `etlow_inv_4`, `etlow_buf_1` and `etlow_nand2_1`, `etlow_nor3_1` and `etlow_a21oi_1`), and between other widths the leading Sobol columns correlate by up to 0.98. The references take the seeds 1000 to 1199 in every cell, and ngspice draws the process variables before the transistors, so every cell's reference sees the same process in each sample. `reports/mc.md` lists these figures.

### Replay of the reference

`etlow replay` checks that a reference draws what the samplers would. For each sample it renders the reference deck up to its netlist with a DC source on every drawn process variable, reads back the sources and each transistor's `delvto` without running a transient, and turns them into normal scores. A process value is inverted through `value(z)`, and a transistor's score comes from `kit.threshold_shift`, which is linear in `mm_z` and takes the sample's process values for its offset. The scores are then run through the samplers' own decks, and every delay must agree with the reference within 0.01 % or 0.01 ps.

`reports/replay.md` holds the run on the both-mode reference of `etlow_a21oi_1` at `near`:

- All 2000 delays agree, the largest difference being 0.259 of the bound, so the reference draws the kit's statistics as the samplers do.
- Its seed block leans to the fast side. The mean score of `sw_vth0_sky130_fd_pr__pfet_01v8_mc` is +2.1 standard errors (a lower pfet |Vth|) and that of `sw_polycd` -1.7 (a shorter channel).
- Four more blocks of 200 (seeds from 2000, 3000, 4000 and 5000) give a sigma of 253.4 to 313.1 ps on the rising output from A1, against 239.7 ps for the reference's block. The five sigmas spread by 10.5 % (sample standard deviation), while each block's bootstrap standard error says 5.4 to 6.7 %. Five blocks fix that spread only roughly, and the ranking against 4000 samples is the run that measures it (design review, case DR18).

`tests/test_replay.py` replays the first three samples of the same reference in every test run, and checks that `etlow_inv_1` and `etlow_a21oi_1` draw the same process and first-transistor scores from one seed.

`test_derived_models_track_the_kits_own_draws` ties the derived copy to the kit: 200 samples of `mm_z` from a seeded generator and 200 samples of the kit's own `AGAUSS` must give sigmas within 25 % of each other on `etlow_inv_1` at `near`.

## Pelgrom hand check

`etlow pelgrom` computes the mismatch sigma of every arc of a cell without `mm_z`. A DC source of ±5 mV in series with one gate at a time, on the kit's unmodified models, gives the delay's derivative with respect to that transistor's threshold, and `kit.threshold_sigma` gives the threshold sigma. The quadrature sum must lie within 30 % of the sigma of a 100-sample LHS run through `mm_z`, and a sigma of zero or one that is not finite fails. The planted fault `mismatch_off` keeps `MC_MM_SWITCH` at 0 in the sampled decks, so the sampled sigma falls to zero and the check fails.

## Bootstrap

`etlow boot` reads the references and gives 95 % BCa intervals (2000 resamples, seed 7) on sigma, on the skewness and on the 3-sigma quantile by the third-order Cornish-Fisher expansion. An arc is flagged when the skewness interval excludes zero or when the Gaussian quantile, mean plus three sigma, lies outside the Cornish-Fisher interval. A 95 % interval excludes a true zero in one draw of twenty, so a Gaussian arc is flagged for skew at about that rate. `reports/boot.md` holds the mismatch references of the seven cells at the three supplies. The widest gap at `near` was on the falling output of `etlow_nor3_1` from C, where the Gaussian quantile is 2364 ps and the Cornish-Fisher quantile 3471 ps [2166, 4111]. A plain run of 1000 samples of that cell gave a sampled quantile of 2501 ps, with 2387 ps as the lower end of its interval, because below 2731 samples the upper end lies beyond the largest sample. The Gaussian quantile is 5 % short of the sampled one there, while the Cornish-Fisher expansion overshoots it by 39 % at 200 samples.

