# Sign-off of the R cells at the extreme anchors

## Run on the grid with power axes

The same commands were run again on 2026-12-23 with the code committed after 22a64f1 (`make lib CELLS=tests/cases/r_cells.txt SAMPLE=extremes VDD=V TEMP=T FRAGMENTS=build/frag_extremes` at each corner, 505 to 753 s on 6 cores, then `signoff run signoff/shard-extremes.toml`). The `rise_power` and `fall_power` tables of the cells other than the buffers now lie on their power axes (`reports/grid.md`), scaled by k like the timing axes, and every arc state was run on them. Every item came out as in the run below: AOI22xp5_R left out at 0.90 V, -40 C for its leakage, liberty 145 of 146 items with that one open, logic 43 of 43, arcs 2,266 of 2,266 (600, 600, 465 and 601 by corner), `SIGNOFF OPEN`. Internal energy between breakpoints is not judged at these corners.

## Run of commit 9903732

Run: `make lib CELLS=tests/cases/r_cells.txt SAMPLE=extremes VDD=V TEMP=T` at the four corners, then `signoff run signoff/shard-extremes.toml`, with the binary of commit 9903732 on 2026-12-22 (signoff 1.6c, ngspice-45). The transients were read from the cache of runs made the same day with the binary of commit 1e1fd7a, whose arc decks are the same, and the leakage comes from the floored netlist, solved twice (`reports/leakage.md`).

Verdict: `SIGNOFF OPEN`. AOI22xp5_R is left out at 0.90 V, -40 C, because the second solution of its leakage with every input high does not confirm the first (12.00991 against 11.88595 pW), and `shard-extremes:liberty:AOI22xp5_ASAP7_75t_R/tt_0p90v_m40c/present` stands in `signoff/pending`. The leakage of A2O1A1Ixp33_R with every input high at 0.35 V, -40 C, the one open item of the run below, now reads 0.1429 pW in the library against signoff's 0.133 pW and passes, so its `tool:` row is removed.

| corner | liberty | logic | arcs |
|---|---|---|---|
| tt_0p35v_m40c | 37 of 37 | 11 of 11 | 600 of 600 |
| tt_0p35v_125c | 37 of 37 | 11 of 11 | 600 of 600 |
| tt_0p90v_m40c | 34 of 35 | 10 of 10 | 465 of 465 |
| tt_0p90v_125c | 37 of 37 | 11 of 11 | 601 of 601 |

## Run of commit 8109cc0

Run: `shard lib --vdd V --temp T --direct --cells tests/cases/r_cells.txt` and `make merge CELLS=tests/cases/r_cells.txt SAMPLE=extremes VDD=V TEMP=T` for (0.35 V, -40 C), (0.90 V, -40 C), (0.90 V, 125 C) and (0.35 V, 125 C), then `signoff run signoff/shard-extremes.toml`, with the binary of commit 8109cc0 on 2026-12-21 (signoff 1.6c, ngspice-45, solver setting `klu itl1=2000`). The libraries hold the eleven R cells, every table measured on the committed grid, whose slew axis is the reference axis (5 to 1280 ps with its inserted points) times k: 12.594 at 0.35 V, -40 C, 4.940 at 0.35 V, 125 C, 0.6496 at 0.90 V, -40 C and 0.9034 at 0.90 V, 125 C. Each output edge is measured in a run of its own from the operating point of its input state, the default arcs are envelopes of their states, and OAI211xp5_R and the four buffers take twice the time-step rule. The corners carry `unlike_kit` reasons, so the kit median is not judged.

Verdict: `SIGNOFF OPEN`. The one open item is the leakage of A2O1A1Ixp33_R with every input high at 0.35 V, -40 C, under a `tool:` row of `signoff/pending`.

| check | result | items | seconds |
|---|---|---|---|
| lock | pass | 1 of 1 | 0 |
| liberty | pass | 148 of 148 | 5 |
| logic | pass | 44 of 44 | 26 |
| arcs | open | 2402 of 2403 | 90 |
| reference, spec, rebuilt, goals, faults | not applicable | | |

| corner | logic | arcs |
|---|---|---|
| tt_0p35v_m40c | 11 of 11 | 599 of 600 |
| tt_0p35v_125c | 11 of 11 | 600 of 600 |
| tt_0p90v_m40c | 11 of 11 | 602 of 602 |
| tt_0p90v_125c | 11 of 11 | 601 of 601 |

The decks of commit e1f3253 gave 2499 arc items. The item lists of the two runs were not compared here. At the reference corner the 60 items that went were sharp bends of the XNOR2xp5 default delay tables (`reports/tt_full.md`).

The open item reads 0.133 pW from all sources in signoff's bench against the library's 0.2406 pW, as at commit e1f3253. signoff's leakage deck of this state adds abstol=1e-8, vntol=1e-3, reltol=4e-3 and itl1=500 to the configured options and starts its `.op` from 93 nodesets of the cell's nets recorded at 2.0 ns of its own arcs transient (`arcs1-0.6.nodes`), and stops at an output of 7.85e-9 V. The project's deck of the same state with those options added gives 0.2407 pW at an output of 4.17e-9 V, so the tolerances alone do not explain the difference. `low_supply_leakage_holds_under_tight_tolerances` in `tests/measure.rs` checks the project's value with reltol=1e-5, abstol=1e-15, vntol=1e-9 and chgtol=1e-17.

## Tables against signoff's decks run to convergence

As at the reference corner (`reports/tt_full.md`), each of the 672 state-arc items of the run above was run again from signoff's own deck, alone, as written and with `reltol=1e-5 chgtol=1e-18 abstol=1e-12` (the same Gear method and steps), including the decks that signoff ran a second time with other options (`arcs1-*-again.sp`). As written, every item gives signoff's `ngspice_ps` within 0.0006 %. With the tolerances tightened, 66 runs stopped with a time step too small; they were run with `reltol=1e-4` and a maximum step of one print step, and 22 of them, all at 0.35 V, -40 C, stopped again and are left out. Over the 606 items that both settings ran, the two differ by a median of 0.07 % and at most 0.65 %.

| corner | items | table against signoff's run: median, worst, items over 1 % | table against the tightened run: median, worst | signoff's run against the tightened run: median, worst |
|---|---|---|---|---|
| 0.35 V, -40 C | 168 (146 rerun) | 0.319 %, 2.44 %, 25 | 0.011 %, 0.47 % | 0.344 %, 2.48 % |
| 0.35 V, 125 C | 168 | 0.575 %, 1.89 %, 34 | 0.007 %, 0.14 % | 0.584 %, 1.90 % |
| 0.90 V, -40 C | 168 | 0.203 %, 1.33 %, 4 | 0.010 %, 0.19 % | 0.189 %, 1.32 % |
| 0.90 V, 125 C | 168 | 0.234 %, 1.60 %, 6 | 0.007 %, 0.11 % | 0.236 %, 1.57 % |

The differences from signoff's run are again its own time step. The worst item against the tightened run, OAI211xp5_R input C fall slew at A2=A1=B=1, 0.35 V, -40 C, lies between two slew breakpoints (12,090 ps, 2.88 fF): the table interpolates 2023.89 ps, the tightened deck reads 2033.50 ps, and trapezoidal runs of the same deck at a quarter and an eighth of its print step with reltol=1e-4 read 2033.63 and 2032.92 ps. At a grid entry the worst is the rise slew of A2O1A1Ixp33_R input A2 at A1=1, B=0, C=1, 4030.21 ps, 1.08 fF: 594.07 ps in the table against 595.58 ps tightened and 596.08 and 595.63 ps in the two trapezoidal runs, about 0.26 % low. The halving rule allows that: a change of up to 0.2 % when the limit is halved leaves a second-order method up to about 0.27 % from its converged value. The one-off script and the hand runs are not committed (2026-12-21).
