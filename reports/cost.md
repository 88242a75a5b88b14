# Cost of the committed grid

Run: `shard study cost --cells tests/cases/ci_cells.txt --vdd V --temp T --jobs 1` at each corner below, with the code of commit 260bf35 on 2026-12-21, reading the runs of `make lib` (commit e1f3253) from the run cache. The decks are those of commit e1f3253: input ramps in sixteen straight pieces, a sixtieth of the expected edge for single-stage outputs, and a ninetieth and at most a sixteenth of the ramp behind an inner stage. The CPU time is ngspice's own analysis time of each transient, taken when it was run. Those runs shared the 8 cores with 8 to 10 others, so the seconds are upper bounds.

## The R sample on its grid

Each arc state is one transient per table entry (both output edges in one run). CPU seconds per transient:

| cell | arc states | transients per arc state | reference (0.70 V, 25 C) | 0.35 V, -40 C | 0.35 V, 125 C | 0.90 V, -40 C | reference, limit of commit 547b735 |
|---|---|---|---|---|---|---|---|
| INVx1_R | 1 | 117 | 0.100 | 0.090 | 0.114 | 0.093 | 0.141 |
| NAND2xp5_R | 2 | 130 | 0.188 | 0.163 | 0.179 | 0.165 | 0.212 |
| AOI22xp5_R | 12 | 130 | 0.352 | 0.328 | 0.309 | 0.339 | 0.431 |
| OAI211xp5_R | 8 | 130 | 0.364 | 0.364 | 0.310 | 0.351 | 0.428 |
| A2O1A1Ixp33_R | 10 | 130 | 0.336 | 0.294 | 0.331 | 0.313 | 0.421 |
| MAJIxp5_R | 6 | 130 | 0.419 | 0.430 | 0.407 | 0.444 | 0.515 |
| XNOR2xp5_R | 4 | 130 | 1.026 | 1.403 | 1.290 | 0.913 | 0.814 |
| BUFx2_R | 1 | 72 | 0.738 | 0.832 | 0.891 | 0.460 | 0.556 |
| BUFx4_R | 1 | 81 | 1.089 | 1.186 | 1.271 | 0.850 | 0.807 |
| BUFx8_R | 1 | 81 | 1.815 | 2.494 | 2.386 | 1.558 | 1.527 |
| BUFx12_R | 1 | 81 | 2.645 | 4.030 | 4.373 | 2.178 | 2.135 |
| all | 47 | 125.4 (mean) | 0.473 | 0.522 | 0.509 | 0.438 | 0.503 |

The ramp pieces make the single-stage cells 11 to 29 % cheaper at the reference corner, because a short ramp into a large load no longer sets the limit of the whole run. The ninetieth of the edge makes XNOR2xp5 and the buffers 19 to 35 % dearer there, and up to 1.7 times as dear at 0.35 V (BUFx12_R 4.030 against 2.320 s at -40 C), where their ramps are longest. The last column is the run of commit 547b735.

The grid has 125.4 entries per arc state on average (9 or 10 slews by 13 loads for the single-stage cells, 8 or 9 by 8 or 9 for the buffers), against 49 on the shipped grid, so the reference corner of the R sample takes 5,892 transients against 2,303. The scaled axis and the time-step limit relative to the expected edge keep the cost per transient at the slow corners close to that of the reference: the same benches took 5.2 s a transient at 0.35 V, -40 C with the supply-capped limit on the shipped axis (the solver manual).

## Anchors of the fit

The anchors are 24 corners, each on a 6 by 5 sub-grid of the corner's own axes, for 141 arc states: 101,520 transients. At the mean of the four corners above, 0.486 s a transient, that is 13.7 CPU hours (103 minutes on 8 cores, 6.9 hours on 2). At the slowest of the four, 0.522 s, it is 14.7 CPU hours. With the limit of commit 547b735 the same figures were 0.542 s and 15.3 CPU hours. The plan's figure was 11.3 CPU hours at 0.4 s. The sub-grid holds the last slew breakpoint and the largest loads, where the buffers and XNOR2xp5 cost most, so the whole-grid mean may understate it.

## Grid choice and CI

| run | runs | wall time |
|---|---|---|
| `shard grid k` (24 anchors, 3 flavours, 3 to 5 passes) | 3,243 a pass for the corners still open | 3 min 43 s on 8 cores, the first two passes read from an earlier attempt's cache |
| `shard grid insert`, round 1 (33 cells, 3 corners) | 43,287 | 35 min 30 s on 8 cores with an eighth of the ramp, then about 20 min more for the entries that a sixteenth changed |
| `shard grid insert`, round 2 choice (the check of round 1) | 87,717, partly from the cache | 69 min on 8 cores |
| round 3 (the check of round 2), not run | 136,116 | |
| `.ci/run` on a fresh clone, empty HOME, `taskset -c 0,1`, commit 547b735 | | 41 min 40 s (make check 2,500 s), with the other 6 cores busy |
| `.ci/run` on a fresh clone, empty HOME, `taskset -c 0,1`, commit e1f3253 | | make check 1,980 s (33 min), with the other 6 cores busy; the R sample's library 1,361 s |
| `.ci/run` on a fresh clone, empty HOME, `taskset -c 0,1`, commit 98c04cf | | 38 min 42 s (make check 2,322 s), with 11 other jobs on the other 6 cores; the R sample's library 1,635 s |

The first release's CI took 17 min 32 s on the shipped grid (commit 80e25bf). The same library took 1,361 s and 1,635 s in the two runs above with the same decks, so the load on the other cores moves these times by about a fifth. The R sample's library now takes about 28 minutes of it.
