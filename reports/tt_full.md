# Sign-off of the 33 cells at the reference corner

Run: `make lib CELLS=tests/cases/full_cells.txt SAMPLE=full` and `signoff run signoff/shard-full.toml` on 2026-12-23 (signoff 1.6c, ngspice-45), with the code committed after 22a64f1, whose decks are those of commit 8109cc0 below. The libraries are the R, L and SL flavours of AOI22xp5, OAI211xp5, A2O1A1Ixp33, MAJIxp5, XNOR2xp5, BUFx2, BUFx4, BUFx8, BUFx12, INVx1 and NAND2xp5 at TT, 0.70 V and 25 C, on the committed grid of `models/asap7_grid.toml`, whose cells other than the buffers now carry power axes of 16 to 21 slews for their `rise_power` and `fall_power` tables (`reports/grid.md`). Each output edge is measured in a run of its own from the operating point of its input state, the default arcs are the envelope of their side states table by table, and OAI211xp5_R and the four R buffers take twice the time-step rule. The delay, transition and capacitance values are those of the run of commit 8109cc0 (2026-12-21), from which the sections below are taken.

Verdict: `SIGNOFF OPEN`. The open items are the two corners of the locked limits that have no library yet (`shard-full:liberty:tt_0p50v_0c/present` and `shard-full:liberty:tt_0p80v_100c/present`), which stand in `signoff/pending`. No cell was left out.

| check | result | items | seconds |
|---|---|---|---|
| lock | pass | 2 of 2 | 0 |
| liberty | open | 103 of 105 | 7 |
| logic | pass | 33 of 33 | 16 |
| arcs | pass | 1800 of 1800 | 61 |
| reference | pass | 1 of 1 | 49 |
| spec, rebuilt, goals, faults | not applicable | | |

The run of commit 8109cc0 gave the same items and verdict. Internal energy between breakpoints is not judged by this configuration; `shard grid check --energy` judges it (`reports/grid.md`).

The decks of commit 3050b80 gave 1860 arc items. The 60 items that are gone are the sharp bends that signoff found in the default delay tables of XNOR2xp5_L, XNOR2xp5_SL and XNOR2xp5_R, where a default arc took each entry from whichever state had the larger delay.

The median error of delays and slews against the kit's TT tables is 2.26 % over all three flavours (`kit_median_error_tt_plain_pct` = 2.2597), against the plain bound of 25 %. Per flavour, taken from signoff's `models/reference.tt.csv` as the median of |own / kit - 1| over the rows of each flavour:

| flavour | rows | median error | decks of commit 3050b80 |
|---|---|---|---|
| R | 23,548 | 2.65 % | 2.68 % |
| L | 23,296 | 2.10 % | 2.15 % |
| SL | 23,380 | 2.03 % | 2.09 % |

## Tables against signoff's fresh runs

signoff runs every state arc of a library at one grid entry per table again from the DC state (`table_ps` and `ngspice_ps` of its `arcs` items in `report.json`). Per flavour, over the 168 state-arc grid items (delay and slew, rise and fall, the items named with a side state and not `between`), the table against signoff's run, before with the libraries of commit 3050b80 (same grid, both edges in one transient, `signoff run signoff/shard-full.toml` on a clone of that commit, 2026-12-21) and after with the run above:

| flavour | median, before | median, after | worst, before | worst, after | items over 1 %, before | after |
|---|---|---|---|---|---|---|
| R | 0.374 % | 0.316 % | -3.28 % | -1.51 % | 12 | 5 |
| L | 0.361 % | 0.289 % | -2.86 % | -1.22 % | 14 | 12 |
| SL | 0.285 % | 0.266 % | -4.68 % | -4.68 % | 5 | 5 |

The worst item before, A2O1A1Ixp33_R input C rise slew with A1=1, A2=1, B=0 at 640 ps and 0.36 fF, read 97.57 ps against signoff's 100.88 ps as a second edge and reads 100.10 ps now, and every other item whose output edge had been the second one of its transient moved towards signoff's run. The median of R is still above 0.3 %.

Of the 22 items that remain over 1 %, 20 have the same table value as before within 0.001 ps, so edge history is not their cause. The other two were second edges and moved away from signoff's run: A2O1A1Ixp33_L input A2 rise slew at A1=1, B=0, C=1, 80 ps, 0.72 fF (30.21 ps before, 29.64 ps now, signoff 29.99 ps) and MAJIxp5_L input C rise slew at A=1, B=0, 80 ps, 0.72 fF (30.88, 30.79 and 31.11 ps). Fifteen of the 22 are delays under 60 ps or slews under 45 ps that differ from signoff's run by 0.10 to 0.60 ps (the worst in per cent, AOI22xp5_SL input B1 fall delay at A1=1, A2=0, B2=1, 320 ps, 0.54 fF, is -3.125 against -3.278 ps). The other seven are slews of 82 to 388 ps at input slews of 320 to 960 ps that read 1.03 to 1.33 % below signoff's run, the largest AOI22xp5_R input B2 fall slew at A1=0, A2=1, B1=1, 960 ps, 17.28 fF (387.33 against 392.55 ps).

## Tables against signoff's decks run to convergence

signoff runs each edge with Gear integration under its own truncation-error control: `method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.17e-09`, and a maximum step of ten print steps. Each of the 504 state-arc grid items of the run above was run again from signoff's own deck (`build/signoff/shard-full/models/CELL/tt/arcs1-*.sp`): the item's one `tran` with its sources and load, alone, once with signoff's option line as written and once with `reltol=1e-5 chgtol=1e-18 abstol=1e-12`, the same Gear method and the same steps. Delay and slew were read from the written waveform by linear interpolation at the library's thresholds (a one-off script, not committed, 2026-12-21). As written, every item gives signoff's `ngspice_ps` within 0.0003 %. With the tolerances tightened, 16 runs stopped with a time step too small; those 16 were run with `reltol=1e-4` and a maximum step of one print step instead, a setting that differs from the first by a median of 0.06 % and at most 1.08 % over the other 488 items.

| flavour | table against signoff's run: median, worst, items over 1 % | table against the tightened run: median, worst | signoff's run against the tightened run: median, worst |
|---|---|---|---|
| R | 0.316 %, 1.51 %, 5 | 0.007 %, 0.085 % | 0.323 %, 1.53 % |
| L | 0.289 %, 1.22 %, 12 | 0.007 %, 0.138 % | 0.301 %, 1.25 % |
| SL | 0.266 %, 4.68 %, 5 | 0.006 %, 0.081 % | 0.266 %, 4.93 % |

Every one of the 22 items over 1 % lies within 0.04 % of the tightened run, so their cause, and that of the medians, is the time step of signoff's own run. In the largest slew item above, signoff's run takes 100 time points over 4.56 ns and reads 392.55 ps; its deck reads 387.24 ps with the tolerances tightened (751 points), 387.19 ps with a fixed 1 ps step, and 387.20 ps with trapezoidal integration at a 0.5 ps step and reltol=1e-4, against 387.33 ps in the table. The largest item in per cent, AOI22xp5_SL input B1 fall delay at A1=1, A2=0, B2=1, 320 ps, 0.54 fF, reads -3.125 ps in the table, -3.278 ps in signoff's run and -3.124 ps tightened. The R median against signoff's run stays 0.316 %, above this release's 0.3 %, for this reason; the tables are not moved towards it.
