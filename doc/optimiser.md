# Optimiser

`fatcasc size` sizes a block with an optuna study. Its TPE sampler proposes design points from a search space, the hand equations screen each one at every corner of the limits file, and each survivor is netlisted and run with the block's own benches in ngspice at the same corners. The study has a fixed seed and a trial count, never a time limit.

```
fatcasc size rx_amp --trials 200 --seed 1 [--storage URL] [--study NAME] [--jobs N] [--corners A,B] [--write]
```

## Search space

The space of rx_amp is `fatcasc/netlist/rx_amp_space.toml`, beside the netlister. Every field that it does not name keeps its value in `designs/rx_amp.toml`. When the space is read, each bound is held to the netlister's own bounds for the field, which the design loader enforces, and to the device tables that the screen reads. C must stay at least 21 fF so that C/10 can still be drawn (MIM.a), and each trial's point passes the design loader's check before it is judged.

| variable | sets | range | committed |
|---|---|---|---|
| `q1_nx` | Nx of Q1P and Q1N | 4, 6, 8, 10 | 8 |
| `q2_nx` | Nx of Q2P and Q2N | 2, 3, 4, 6 | 3 |
| `rl_l_um` | length of RLP and RLN (8 um wide) | 1.0 to 2.6 um in 0.01 um | 1.6 um |
| `rb_l_um` | length of RBP and RBN (0.5 um wide) | 2.0 to 5.0 um in 0.1 um | 4.7 um |
| `cc_side_um` | side of the square CCP and CCN | 3.8 to 8.0 um in 0.05 um (22 to 98 fF) | 5.0 um |
| `rref_l_um` | length of RREF, and so the tail | 18 to 32 um in 0.5 um | 26 um |
| `mt_fingers` | fingers of MT at 7 um each, the mirror ratio | 30 to 50 | 40 |
| `rs1_l_um`, `rs2_l_um`, `rs3_l_um` | the bias string | 0.5 to 1.6, 0.5 to 1.6 and 14 to 26 um | 0.8, 0.7 and 19.5 um |

Nx takes only the values where the npn13G2 table has curves. RB stops at 5 um because the layout draws it below the VB2 bus. A longer bias string lifts every row of the layout above the mirror, and a short RREF reaches the VCC rail with a longer strap. The two ends of the space, every variable at its low or its high bound, were built with `make cells layout` and passed `signoff run --only drc,lvs` in scratch copies.

## Screen

Each trial is first judged by the equations of `fatcasc/equations/amp.py`, corner by corner. The screen stops at the first corner where a binding row misses by more than `SCREEN_MARGIN`, 5 % of the row's limit, and the trial is pruned without simulation. At the design point the equations meet ngspice within 0.06 dB of gain, 1.3 % of bandwidth, 0.6 % of supply current and 4 mV of stack (Hand equations and device tables, section "Comparisons with ngspice"), so 5 % leaves room for points further away.

| row | screen figure |
|---|---|
| `ic_density` | the tail from the mirror alone, all on the smaller of Q1 and Q2, then the DC stack with the largest input held |
| `gain`, `bandwidth` | the small-signal half circuit with 10 fF of wiring on each signal net |
| `supply_current` | the DC stack with no signal |
| `vce` | the largest VCE of the held stack in both signs, and the held VCE2 plus the coupled dip |
| `vce_edge` | the whole-tail bound of the cascode's peak, VCC less the emitter node with the whole tail plus the dip |
| `psrr` | the 3-sigma skew of Q1P's area and RLP in both signs, the worse kept |

The mirror-only figure for current per emitter comes first because the HBT tables end at 3 mA per emitter. A cascode of one emitter is pruned by it, while a point between 3 mA and the row's 3.5 mA stops the tables and fails (design review finding 6). The stack's peaks are taken without wiring, because wiring on the cascode bases shrinks the dip. The edge row is judged on the whole-tail bound, which lies 122 to 227 mV above the edge bench at every corner of the committed point with the floor resistors. `amp.edge_vce` meets the edge bench within 30 mV at slow_cold_high but reads 3 to 6 mV below it at tt and the three cold corners, and design review case 23 allows the screen to prune only on a figure that lies above the bench, so the screen never asks for it (Hand equations and device tables, section "The edge after a settled run").

## Re-check

A survivor is netlisted with the 10 fF wiring allowance and run with the benches of `signoff/rx_amp.toml` on its schematic at every corner, through the same deck text, corner libraries, temperature and `{vdd}` that signoff uses. The rows are every row of `signoff/rx_amp.limits.toml` and of `signoff/rx_amp.toml` that is not a stretch row: gain, bandwidth, peaking, boost, supply current, PSRR, the four stress rows, the three edge rows and the three power rows.

- The boost bench runs on rx_amp and rx_amp_c0, both with the allowance.
- The stress and edge benches run twice, with and without the allowance, and the worse figure is kept. At the first signed-off point the allowance alone read the stress bench's `vce_edge` 0.10 V low at slow_cold_high.
- The stress bench's post script (`benches/stress_post.py`) reads the current per emitter from the run and the candidate's schematic.
- The psrr bench runs twice, on schematics with RLP and CCP moved by 3 sigma of their own spread and with Q1P's area set to 1.3 and 0.7 in the bench's control block, and the worse figure is kept. A symmetric schematic has no finite PSRR (design review finding 7). At tt this skew reads 43.29 dB against 43.34 dB from the equation.

Each row's figure is the worst over its runs at a corner. A failed ngspice run, a bench that prints no figure for a row, NaN or inf fails the trial, and the reason is kept with it. It is never scored.

## Objective

The figure of merit is the least normalised margin over every row and corner, (value - limit) / |limit| for a minimum and (limit - value) / |limit| for a maximum. While a row misses, the score is that margin. Once every row holds, the score is the margin up to `MARGIN_GOAL` (3 %, 42 mV on the 1.4 V rows) plus the savings on three costs, each weighted by 0.002:

- supply current at its worst corner over the row's 10 mA,
- drawn area of the resistors, capacitors and MOS, from 0 at the smallest point of the space to 1 at its largest,
- C, likewise.

The three costs together move the score by at most 0.006, so below the goal they can only decide between points whose margins lie within 0.6 % of each other. The best trial is the completed trial of highest score.

## Pool, storage and resume

Every ngspice run of one command goes through one process pool with one thread a run, as large as the command's CPU affinity set, or `--jobs` if that is fewer. Two commands side by side share the cores by being started on disjoint CPU sets with `taskset`. signoff keeps its own runner and is started alone.

The study is stored in `build/size/studies.db` (SQLite), or at any optuna storage URL given with `--storage`, such as a PostgreSQL database shared by several machines. Running the same command again resumes the study:

- the trial count covers the trials already run, so only the remainder runs;
- a trial left RUNNING by a stopped process of this host is failed with that reason, while another host's trials are left alone;
- the sampler is reseeded from the seed and the number of finished trials, because optuna repeats the first trials with the same seed (design review finding 16);
- the resume is recorded in the study's `resumes` attribute.

A study that is resumed with another seed is refused. A new study starts with the committed design point as its first trial.

Each trial prints one line with its outcome and the counts of pruned, failed and complete trials and the best margin. At the end the best trial is written to `build/size/rx_amp.toml` and every trial to `build/size/rx_amp_trials.csv`. `--write` also replaces `designs/rx_amp.toml`, and only with a trial that holds every row.

## Study of rx_amp

The study below was run outside CI at commit c4a7551 with `taskset -c 0-5 python3 -m fatcasc size rx_amp --trials 200 --seed 1`, on six of the machine's eight CPUs. It took 4355 s.

| outcome | trials |
|---|---|
| complete | 160 |
| pruned by the screen | 24 (gain 12, bandwidth 7, vce_edge 4, ic_density 1) |
| failed in the equations | 13 (11 with an HBT past the table's 3 mA per emitter, 1 with VBE past it, 1 with VCE below the table's 0.4 V) |
| failed in ngspice | 3 (the power bench's 100 ns ramp stopped with a time step too small at fast_cold or slow_cold_high) |

The 163 re-checks made 6520 ngspice runs, 40 a trial. Of the 160 completed trials, 132 hold every row on the schematic and 57 hold it with the 3 % goal. The first trial is the committed design point, which holds every row with 4.6 % (supply current at fast_cold, 9.54 mA with the allowance). The best trial, 172, holds every row with 3.8 % (gain at slow_hot) and draws 1.1 mA less at fast_cold.

| field | trial 172 | committed |
|---|---|---|
| Nx of Q1 and Q2 | 8 and 3 | 8 and 3 |
| RL length | 1.63 um | 1.6 um |
| RB length | 4.7 um | 4.7 um |
| C side | 4.5 um (31.1 fF) | 5.0 um (38.3 fF) |
| RREF length | 25.5 um | 26.0 um |
| MT | 34 fingers, 238 um | 40 fingers, 280 um |
| RS1, RS2, RS3 lengths | 0.65, 0.55 and 18.0 um | 0.8, 0.7 and 19.5 um |

Trial 172 was then written into `designs/rx_amp.toml` of a scratch copy, built with `make cells layout` (the committed `cells/` replaced by the built ones) and run through `signoff run signoff/rx_amp.toml -v`. DRC, LVS, extraction and `[[rebuilt]]` passed, and every binding row was met after extraction:

| row | trial 172 | committed |
|---|---|---|
| gain | 10.75 dB at slow_hot | 11.48 dB at slow_hot |
| bandwidth | 22.21 GHz at slow_hot | 22.80 GHz at slow_hot |
| peaking | 0.105 dB at fast_cold | 0.109 dB at fast_cold |
| boost | 48.0 % at fast_cold | 53.0 % at fast_cold |
| supply current | 8.37 mA at fast_cold | 9.44 mA at fast_cold |
| PSRR, least of 30 samples | 45.5 dB at slow_hot | 45.1 dB at slow_cold |
| vce | 1.129 V at fast_cold | 1.135 V at fast_cold |
| vcb | 1.012 V at slow_cold_high | 1.028 V at slow_cold_high |
| veb | -0.494 V at slow_hot | -0.520 V at slow_hot |
| ic_density | 2.43 mA at fast_cold | 2.81 mA at fast_cold |
| vce_edge | 1.251 V at slow_cold_high | 1.262 V at slow_cold_high |
| vcb_edge | 1.035 V at slow_cold_high | 1.052 V at slow_cold_high |
| veb_edge | -0.360 V at slow_hot | -0.369 V at slow_hot |
| power_vce | 1.257 V at slow_cold_high | 1.261 V at slow_cold_high |
| power_vcb | 2.100 V at fast_cold | 2.059 V at fast_cold |
| power_veb | 0.941 V at fast_cold | 0.908 V at fast_cold |
| cell area | 6432 um2 | 6460 um2 |

The committed column is the last whole `signoff run` of the committed point, at commit 95d4ea7. Of the stretch rows, input_noise reads 8.16 dB against 7.99 dB, cm_psr 10.84 dB against 11.56 dB and the offset -16.2 to +13.3 mV against -13.5 to +13.4 mV, all at their worst corner. In the scratch copy two faults could not be judged, and both depend on the design point and not on the optimiser. The coupling_tenth patch names the committed C, so it does not apply. The clean copy of stack_dip_sign already fails, because `tests/test_amp_stack.py` holds the edge estimate's listed miss at slow_cold for the committed point, and on trial 172 that corner falls within 30 mV.

We have not written trial 172 into `designs/rx_amp.toml`. It saves 1.1 mA and 7 fF, but it gives up 0.7 dB of gain and 0.6 GHz of bandwidth at slow_hot and 33 mV of reverse VEB at power-up, which is the objective's trade once 3 % of margin holds. The datasheet, the studies and the faults are all made on the committed point.

## Weaknesses

- The screen's bound for the edge row lies 122 to 227 mV above the edge bench at the committed point, so it prunes some points that the bench would pass. In the study above, four trials were pruned on the same bound, then held against the stress bench.
- Points between 3 mA per emitter and the row's 3.5 mA fail in the equations instead of being judged, because the tables end at 3 mA. The sampler learns nothing from a failed trial.
- The screen has no figure for power-up and power-down, which the power bench judges in the re-check only (design review cases 17 to 19 and 21).
- The power bench's fast ramp failed to converge at three points near the committed one in the study above, which then counted as failed. The bench now tightens `trtol` to 1, which mended the fast ramp down with a live flip on every netlist it was tried on. The three points have not been rerun.
- The power bench now runs 20 transients a corner instead of 4 (the source at rest and live in both signs, design review case 21), about five times the time, so a re-check costs more than in the study above. The study has not been rerun since the floor resistors, the live input and the edge bench came in (design review cases 20 to 22), so its trial figures are those of the earlier benches and design space.
- The wiring allowance also sits on B2P and B2N of rx_amp_c0, so the schematic boost reads 22 to 25 % against 48 to 53 % after extraction. It never binds.
- The costs only rank points that hold every row with 3 %, and the rule of fatcasc architecture (section "The C = 0 baseline") that takes the smallest C within 2 % of the plateau bandwidth is not built.
- The benchmark against unscreened TPE and random search is not built.
