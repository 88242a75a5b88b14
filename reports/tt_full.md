# Sign-off of the 33 cells at the reference corner

Run: `make lib CELLS=tests/cases/full_cells.txt SAMPLE=full JOBS=2`, then `signoff run signoff/shard-full.toml`, at commit e1f3253 on 2026-12-21 (signoff 1.6c, ngspice-45). The libraries are the R, L and SL flavours of AOI22xp5, OAI211xp5, A2O1A1Ixp33, MAJIxp5, XNOR2xp5, BUFx2, BUFx4, BUFx8, BUFx12, INVx1 and NAND2xp5 at TT, 0.70 V and 25 C, every table measured with `shard lib --direct` on the committed grid of `models/asap7_grid.toml` (slew axes extended to 1280 ps in R and 640 ps in L and SL, one round of inserted breakpoints), with the input ramps in sixteen straight pieces and the time-step limit of that commit.

Verdict: `SIGNOFF OPEN`. The open items are the two corners of the locked limits that have no library yet (`shard-full:liberty:tt_0p50v_0c/present` and `shard-full:liberty:tt_0p80v_100c/present`), which stand in `signoff/pending`. No cell was left out.

| check | result | items | seconds |
|---|---|---|---|
| lock | pass | 2 of 2 | 0 |
| liberty | open | 103 of 105 | 9 |
| logic | pass | 33 of 33 | 34 |
| arcs | pass | 1860 of 1860 | 80 |
| reference | pass | 1 of 1 | 67 |
| spec, rebuilt, goals, faults | not applicable | | |

The median error of delays and slews against the kit's TT tables is 2.28 % over all three flavours (`kit_median_error_tt_plain_pct` = 2.2795), against the plain bound of 25 % and the project's goal of 10 %. Per flavour, taken from signoff's `models/reference.tt.csv` of the same run as the median of |own / kit - 1| over the rows of each flavour (the same rule over all rows gives signoff's 2.2795):

| flavour | rows | median error |
|---|---|---|
| R | 23,548 | 2.68 % |
| L | 23,296 | 2.15 % |
| SL | 23,380 | 2.09 % |

The same grid with the time-step limit of commit 547b735 (a sixteenth of the ramp for every output, no ramp pieces) gave 2.27 % (R 2.67 %, L 2.15 %, SL 2.08 %). The run on the shipped grid at commit 55a25d0 gave 2.28 % (R 2.68 %, L 2.16 %, SL 2.12 %) over 38,808 rows, against 70,224 rows here.
