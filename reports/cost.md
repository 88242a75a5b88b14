# Cost of the committed grid

The cost of a table is the number of its transients times ngspice's CPU time per transient. Both are read from the run cache by `shard study cost`, which counts ngspice's data rows and its own analysis time of every run.

## The R sample on its grid

Run: `shard study cost --cells tests/cases/r_cells.txt --vdd V --temp T --jobs 2` at each corner below with the binary of commit 8109cc0 on 2026-12-21, reading the runs of `shard lib` from the run cache. Each transient is one arc state at one table entry. Since commit e59a74c it is a deck of two runs, each edge from the operating point of its own input state, and the time points are ngspice's data rows of both runs. The decks before are those of commit 3050b80 (both edges in one transient, the same time-step rule as commit e1f3253); their time points at the reference corner were read from the output of the same library's runs (`shard lib` at commit 3050b80 on 2026-12-21, 33 cells on 8 cores with a second library run beside it). Every run of both shared the 8 cores with 12 to 16 other ngspice processes, so the CPU seconds are upper bounds and compare only roughly. The time points are the steadier figure.

| cell | multiple of the rule | time points before | time points after | CPU s before | CPU s after |
|---|---|---|---|---|---|
| INVx1_R | 1 | 1065 | 1100 | 0.089 | 0.121 |
| NAND2xp5_R | 1 | 1100 | 1133 | 0.146 | 0.207 |
| AOI22xp5_R | 1 | 1100 | 1133 | 0.295 | 0.349 |
| OAI211xp5_R | 2 | 1100 | 642 | 0.302 | 0.214 |
| A2O1A1Ixp33_R | 1 | 1100 | 1133 | 0.300 | 0.349 |
| MAJIxp5_R | 1 | 1100 | 1133 | 0.378 | 0.621 |
| XNOR2xp5_R | 1 | 3202 | 3262 | 1.116 | 1.223 |
| BUFx2_R | 2 | 3227 | 1720 | 0.648 | 0.391 |
| BUFx4_R | 2 | 3313 | 1765 | 1.501 | 0.632 |
| BUFx8_R | 2 | 3314 | 1765 | 1.778 | 1.166 |
| BUFx12_R | 2 | 3134 | 1673 | 2.250 | 1.595 |
| all (5,892 transients) | | 1400 | 1266 | 0.438 | 0.460 |

The mean time points per transient of the R sample at the reference corner fell by 9.6 %, short of the 40 % that this release aimed at. With twice the rule for every R cell, the run of commit e59a74c took 794 time points per transient, 43 % fewer than before, but six R cells failed the halving bound at twice the rule (`doc/grid.rst`). The cells that keep the rule take about 3 % more time points than before, and each deck now has a lead-in before the second run's edge and a second run end. Twice the rule cuts the time points of OAI211xp5_R by 42 % and of the buffers by 47 %. The quiet windows after each edge are as before; they take 44 % of the time points (below).

A coarser tail after each output had settled, with the decks damped (`xmu=0.48`) and BUFx12_R at the rule, gave 913 time points and 0.307 CPU s a transient on the same grid (`shard study cost` with the binary of commit cabdc6e, 2026-12-21), 35 % fewer time points than the decks of commit e1f3253. It moved supply and pin charges past the release's 0.2 % at 0.35 V, -40 C and was withdrawn (Design review, Change of the plan with the coarser tail). The decks are those of commit 68fcc47, and the figures in this report are theirs.

At the other corners, after only (the CPU seconds before are those of the runs of commit e1f3253 in the table that this report held before, on the same decks as commit 3050b80):

| corner | time points after | CPU s before | CPU s after |
|---|---|---|---|
| 0.70 V, 25 C | 1266 | 0.473 | 0.460 |
| 0.35 V, -40 C | 1331 | 0.522 | 0.560 |
| 0.35 V, 125 C | 1335 | 0.509 | 0.460 |
| 0.90 V, -40 C | 1219 | 0.438 | 0.528 |

The second run's operating point takes a few Newton iterations from the nodesets of its own state. Started from the first state's nodesets, as in the first decks of two runs (commit e59a74c), it took 2039 iterations and gmin stepping on A2O1A1Ixp33_R and 30 % of the deck's analysis time.

## Where the time points go, and levers tried

Per transient of the R sample at the reference corner (both runs, the decks of commit 68fcc47), with each window's span divided by the run's limit. The spans were printed by a copy of the binary of commit 26d6822 with one print line added to `shard study cost` (not committed), 2026-12-21:

| part | time points | share |
|---|---|---|
| lead-in, 20 ps before each edge | 48 | 4 % |
| input ramp | 537 | 42 % |
| quiet window after the ramp (three expected edges and 70 ps times k) | 554 | 44 % |
| the rest: short steps after each of the 16 ramp breakpoints and at each run's ends | 126 | 10 % |
| all | 1266 | |

The quiet window's 70 ps term, which covers a buffer's inner stage, takes about 184 points of a single-stage cell's 1133. XNOR2xp5_R and the buffers spend 900 to 1900 points on the ramp, because behind an inner stage the limit does not grow with the input slew.

Levers tried on 2026-12-21, none adopted:

| lever | decks | time points | what moved |
|---|---|---|---|
| truncation-error control, `chgtol=1e-17 reltol=1e-5 trtol=1`, maximum step ten limits | whole grid of INVx1_R, NAND2xp5_R, AOI22xp5_R, OAI211xp5_R at the reference corner, 2977 transients | 529 against 960 (-45 %) | against the decks at half the limit: two slews past the halving bound, at most 1.02 of it (INVx1_R, 20 ps, 11.52 fF, rise slew 104.894 against 104.681 ps); pin charges past max(0.2 %, the decks' own halving change) in 164 runs, up to 1.19 % (AOI22xp5_R A1 at A2=1, B2=0, B1=1, 5 ps, 23.04 fF); near-zero supply charges of the edges that discharge the output in 520 runs, up to 12.5 % |
| the same with `chgtol=1e-18` | AOI22xp5_R A1 at A2=1, B2=B1=0, 5 ps, 11.52 fF | | "timestep too small" at the ramp's start |
| the same with `chgtol=1e-17` | A2O1A1Ixp33_R B at A1=A2=0, C=1, 5 ps, 23.04 fF | | "timestep too small" at 29.6 ps, just after its 6.25 ps ramp; the same deck with its `tran` values written to six digits runs |
| `reltol=1e-4 trtol=1`, maximum step ten limits | four entries per arc state of the eleven R cells | | halving moved the rise slew of INVx1_R at 5 ps, 46.08 fF by 2.84 of the bound |
| ngspice's coarse limit (`set nostepsizelimit`) until the output has moved 0.1 % of the swing, then the rule's limit | AOI22xp5_R A1 at A2=1, B2=B1=0, 1280 ps, 0.36 fF | 1486 against 2014 (-26 %) | delay and slew by 0.022 % at most, supply charge 0.093 % and pin charge 0.029 % against the deck at half the limit |
| end each run where the supply current has come within 0.1 % of its peak of its end value, after the ramp | five decks of AOI22xp5_R, BUFx12_R, INVx1_R and OAI211xp5_R at the reference corner and 0.35 V, -40 C, read from the waveforms of the decks as they are, so the end value was known beforehand | 51 to 99 % of the points kept per run, 79 % on the mean | supply charge by 0.16 % at most |

Truncation-error control places the points well, but it moves the integrated charges, and whether a run aborts turns on the last digits of its start. Neither a coarse head nor a settled end reaches 40 % alone on the decks measured, and the coarse tail was withdrawn for its charges.

The charges of the decks themselves move under a finer limit. OAI211xp5_R input A2 at A1=0, B=1, C=1, 0.35 V, -40 C, 62.97 ps, 8.64 fF, at twice the rule as characterised, against a limit eight times finer: the first edge's pin charge (-1.46e-16 C) by -1.59 %, its supply charge (8.2e-18 C) by +1.00 %; at two and four times finer by +0.05 % and +0.23 %, so below the characterised limit the pin charge moves by about 0.2 % without converging (each run to its measured end, decks run by hand, 2026-12-21). A rule on the charges of any window change needs the floors per quantity class of the specification (`spec:floors`), because the held decks' own halving does not meet 0.2 % on such charges.

## Anchors of the fit

The anchors are 24 corners, each on a 6 by 5 sub-grid of the corner's own axes, for 141 arc states: 101,520 transients. At the mean of the four corners above on the decks of two runs, 0.502 s a transient, that is 14.2 CPU hours (106 minutes on 8 cores, 7.1 hours on 2). On the decks of commit e1f3253 the estimate was 13.7 CPU hours at 0.486 s, from runs under a similar load. The plan's figure was 11.3 CPU hours at 0.4 s. The sub-grid holds the last slew breakpoint and the largest loads, where the buffers and XNOR2xp5 cost most, so the whole-grid mean may understate it.

The R anchors were then run by `shard fit --flavours R` (doc/fit.rst, Cost): 33,840 transients of 47 arc states at 0.302 CPU s each by ngspice's own analysis time, 2.84 CPU hours, against 4.7 estimated above for R at 0.50 s. The first run found 5 of the 24 corners in the cache and took 1,319 s on 7 cores for the pool of all 37,392 runs, leakage included. The L and SL anchors are not run.

## Grid choice and CI

| run | runs | wall time |
|---|---|---|
| `shard grid k` (24 anchors, 3 flavours, 3 to 5 passes) | 3,243 a pass for the corners still open | 3 min 43 s on 8 cores, the first two passes read from an earlier attempt's cache |
| `shard grid insert`, round 1 (33 cells, 3 corners) | 43,287 | 35 min 30 s on 8 cores with an eighth of the ramp, then about 20 min more for the entries that a sixteenth changed |
| `shard grid insert`, round 2 choice (the check of round 1) | 87,717, partly from the cache | 69 min on 8 cores |
| round 3 (the check of round 2), not run | 136,116 | |
| `shard grid check --energy` after one round of energy cuts (33 cells, reference corner) | 59,342, about half from the cache | 24 min on 8 cores |
| `.ci/run` on a fresh clone, empty HOME, `taskset -c 0,1`, commit 547b735 | | 41 min 40 s (make check 2,500 s), with the other 6 cores busy |
| `.ci/run` on a fresh clone, empty HOME, `taskset -c 0,1`, commit e1f3253 | | make check 1,980 s (33 min), with the other 6 cores busy; the R sample's library 1,361 s |
| `.ci/run` on a fresh clone, empty HOME, `taskset -c 0,1`, commit 98c04cf | | 38 min 42 s (make check 2,322 s), with 11 other jobs on the other 6 cores; the R sample's library 1,635 s |
| `.ci/run` on a fresh clone, empty HOME, `taskset -c 0,1`, commit 5cf6bcf (seven-cell sample) | | 23 min 17 s, with six to eight ngspice jobs of session runs on the other 6 cores; the seven cells' library 916 s |
| `.ci/run` on a fresh clone, empty HOME, `taskset -c 0,1`, commit fecce67 (with `make measure` and the energy fault) | | 24 min 12 s, the other 6 cores mostly idle; make check 1,452 s |
| `.ci/run` on a fresh clone, empty HOME, `taskset -c 0,1`, commit bbd19c4 (the locked corners written from the model) | | 17 min 34 s (make check 1,054 s), with up to six session jobs on the other 6 cores; the seven cells' reference library 480 s, both locked corners from the model with their self-checks 36 s by the times that `shard lib` printed per cell |
| `.ci/run` on a fresh clone, empty HOME, `taskset -c 0,1`, commit 50559c8 (power axes, energy benches on all seven cells) | | 55 min (make check 3,260 s), with six session ngspice jobs on the other 6 cores; the reference library 1,209 s, the `spec` check's benches 1,028 s beside `logic` and `arcs`, `faults` 501 s |

The first release's CI took 17 min 32 s on the shipped grid (commit 80e25bf). The same library took 1,361 s and 1,635 s in two runs with the same decks, so the load on the other cores moves these times by about a fifth. Since commit e59a74c CI characterises seven R cells (INVx1, NAND2xp5, A2O1A1Ixp33, MAJIxp5, XNOR2xp5, BUFx2 and BUFx8) instead of eleven.
