# Cost of the committed grid

Run: `shard study cost --cells tests/cases/ci_cells.txt --vdd V --temp T --jobs 2` at each corner below, with the code of commit 547b735 on 2026-12-21, reading the runs of `shard grid insert`, `shard grid check` and `make lib` from the run cache. The CPU time is ngspice's own analysis time of each transient, taken when it was run. Those runs shared the 8 cores with 8 to 10 others, so the seconds are upper bounds.

## The R sample on its grid

Each arc state is one transient per table entry (both output edges in one run). CPU seconds per transient:

| cell | arc states | transients per arc state | reference (0.70 V, 25 C) | 0.35 V, -40 C | 0.35 V, 125 C | 0.90 V, -40 C |
|---|---|---|---|---|---|---|
| INVx1_R | 1 | 117 | 0.141 | 0.142 | 0.194 | 0.148 |
| NAND2xp5_R | 2 | 130 | 0.212 | 0.218 | 0.317 | 0.236 |
| AOI22xp5_R | 12 | 130 | 0.431 | 0.387 | 0.638 | 0.422 |
| OAI211xp5_R | 8 | 130 | 0.428 | 0.389 | 0.492 | 0.411 |
| A2O1A1Ixp33_R | 10 | 130 | 0.421 | 0.405 | 0.479 | 0.417 |
| MAJIxp5_R | 6 | 130 | 0.515 | 0.550 | 0.601 | 0.525 |
| XNOR2xp5_R | 4 | 130 | 0.814 | 1.055 | 1.105 | 0.851 |
| BUFx2_R | 1 | 72 | 0.556 | 0.577 | 0.834 | 0.446 |
| BUFx4_R | 1 | 81 | 0.807 | 0.998 | 1.216 | 0.742 |
| BUFx8_R | 1 | 81 | 1.527 | 1.836 | 2.193 | 1.438 |
| BUFx12_R | 1 | 81 | 2.135 | 2.320 | 2.825 | 1.918 |
| all | 47 | 125.4 (mean) | 0.503 | 0.517 | 0.652 | 0.496 |

The grid has 125.4 entries per arc state on average (9 or 10 slews by 13 loads for the single-stage cells, 8 or 9 by 8 or 9 for the buffers), against 49 on the shipped grid, so the reference corner of the R sample takes 5,892 transients against 2,303. The scaled axis and the time-step limit relative to the expected edge keep the cost per transient at the slow corners close to that of the reference: the same benches took 5.2 s a transient at 0.35 V, -40 C with the supply-capped limit on the shipped axis (the solver manual).

## Anchors of the fit

The anchors are 24 corners, each on a 6 by 5 sub-grid of the corner's own axes, for 141 arc states: 101,520 transients. At the mean of the four corners above, 0.542 s a transient, that is 15.3 CPU hours (115 minutes on 8 cores, 7.6 hours on 2). At the slowest of the four, 0.652 s, it is 18.4 CPU hours. The plan's figure was 11.3 CPU hours at 0.4 s. The sub-grid holds the last slew breakpoint and the largest loads, where the buffers and XNOR2xp5 cost most, so the whole-grid mean may understate it.

## Grid choice and CI

| run | runs | wall time |
|---|---|---|
| `shard grid k` (24 anchors, 3 flavours, 3 to 5 passes) | 3,243 a pass for the corners still open | 3 min 43 s on 8 cores, the first two passes read from an earlier attempt's cache |
| `shard grid insert`, round 1 (33 cells, 3 corners) | 43,287 | 35 min 30 s on 8 cores with an eighth of the ramp, then about 20 min more for the entries that a sixteenth changed |
| `shard grid insert`, round 2 choice (the check of round 1) | 87,717, partly from the cache | 69 min on 8 cores |
| round 3 (the check of round 2), not run | 136,116 | |
| `.ci/run` on a fresh clone, empty HOME, `taskset -c 0,1`, commit 547b735 | | 41 min 40 s (make check 2,500 s), with the other 6 cores busy |

The first release's CI took 17 min 32 s on the shipped grid (commit 80e25bf). The R sample's library now takes about 28 minutes of it.
