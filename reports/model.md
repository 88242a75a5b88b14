# Sign-off of the R cells written from the model

## Run on the grid with power axes

The same commands were run again on 2026-12-23 with the code committed after 22a64f1, on the grid whose cells other than the buffers carry power axes for their internal-energy tables (`reports/grid.md`). The model and the timing axes are those of the run below, and every figure below came out the same: 0 of 452, 0 of 450 and 3 of 450 self-check values past their allowance, the same two cells left out at 0.35 V, -40 C, no library there, and 1,201 `arcs` items passed with 11 errors at that corner (`SIGNOFF FAIL`). The energy tables of these libraries lie on the power axes.

## Run of commit f644e29

Run: `make model-lib CELLS=tests/cases/r_cells.txt SAMPLE=model SIGNOFF=shard-model MODEL_CORNERS="0.5,0 0.8,100 0.35,-40" FRAGMENTS=build/frag_model`, then `signoff run signoff/shard-model.toml`, with the binary of commit f644e29 on 2026-12-22 (signoff 1.6c, ngspice-45). The model is `models/asap7_tt_vt_R.toml` as fitted by that binary on the 45 anchors and 54 leakage corners (`doc/fit.rst`). Every library was self-checked against ngspice in delay, slew and leakage before it was written; internal energy is not checked (`doc/library.rst`).

Verdict: `SIGNOFF FAIL`. The libraries at the two locked corners hold all eleven R cells, and every `arcs` item of both passes (1,201 of 1,201). At 0.35 V, -40 C, an anchor, no library is written: the self-check leaves out INVx1_R and A2O1A1Ixp33_R at their worst table centres, and a library without INVx1 is not merged because no design maps onto it. signoff stops with an error on each item of that corner (`there is no file build/lib/model/tt_0p35v_m40c/shard_R_tt_0p35v_m40c.lib`), which no pending row can hold. The three rows of that corner stand in `signoff/pending` under `shard-model:`.

| corner | cells written | self-check values past | signoff `arcs` | worst `arcs` item, over 5 % or 2 ps |
|---|---|---|---|---|
| tt_0p50v_0c | 11 of 11 | 0 of 452 | 601 of 601 | 0.71: A2O1A1Ixp33_R C fall slew (A1, A2, B high) between points at 216.9 ps, 0.9 fF, 54.08 against 56.07 ps (-3.54 %) |
| tt_0p80v_100c | 11 of 11 | 0 of 450 | 600 of 600 | 0.48: MAJIxp5_R A fall slew (B low, C high) between points at 233.8 ps, 0.45 fF, 48.65 against 49.85 ps (-2.41 %) |
| tt_0p35v_m40c | none | 3 of 450 | 11 errors, no library | - |

The worst `arcs` item is taken from signoff's `report.json` (`table_ps` against the nearer end of `ngspice_ps`).

The self-check's worst value of each corner:

| corner | worst value | over its allowance |
|---|---|---|
| tt_0p50v_0c | AOI22xp5_R B1 fall_transition (A1=0, A2=1, B2=1) at the sub-grid entry 2314.04 ps, 0.36 fF: 290.850 against 296.088 ps (-1.77 %) | 0.59 of 3 % or 1.20 ps |
| tt_0p80v_100c | A2O1A1Ixp33_R A2 rise_transition (A1=1, B=0, C=1) at the sub-grid entry 1246.67 ps, 0.36 fF: 191.412 against 194.557 ps (-1.62 %) | 0.54 of 3 % or 1.20 ps |
| tt_0p35v_m40c | A2O1A1Ixp33_R C rise_transition (A1=1, A2=1, B=0) at the worst centre 1511.33 ps, 0.45 fF: 295.915 against 272.000 ps (+8.79 %) | 1.76 of 5 % or 2 ps |

At 0.35 V, -40 C the model gives back the anchor's sub-grid tables, so the misses are at table centres, where the entries between sub-grid points come from the model's slew and load terms and the value from bilinear lookup: INVx1_R A fall_transition at 755.663 ps, 0.9 fF reads 146.791 against 138.241 ps (+6.19 %, 1.24 of the bound). A direct library of INVx1_R at that corner (`shard lib --direct`, same binary) gives 142.105 ps there by the same lookup (+2.80 %), so the model does not reproduce the direct table between sub-grid points: its neighbours of that centre (503.776 and 1007.55 ps by 0.72 and 1.08 fF, of which only 0.72 fF is on the sub-grid) differ from the direct ones.

## CI sample

In `.ci/run` the seven cells of `tests/cases/ci_cells.txt` are written at both locked corners by `make model-lib`, and `signoff run signoff/shard.toml` judges them with the reference corner. With the same binary on 2026-12-22 every cell was written at both corners (0 of 239 and 0 of 238 self-check values past their allowance, worst 0.44 and 0.54), and `arcs` passed 997 of 997 items over the three corners.
