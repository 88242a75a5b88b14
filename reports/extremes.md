# Sign-off of the R cells at the extreme anchors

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
