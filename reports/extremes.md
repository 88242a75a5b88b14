# Sign-off of the R sample at the extreme anchors

Run: `make lib SAMPLE=extremes VDD=V TEMP=T JOBS=2` for (0.35 V, -40 C), (0.90 V, -40 C), (0.35 V, 125 C) and (0.90 V, 125 C), then `signoff run signoff/shard-extremes.toml`, with the code of commit e1f3253 on 2026-12-21 (signoff 1.6c, ngspice-45, solver setting `klu itl1=2000`). The libraries hold the eleven R cells of the CI sample, every table measured with `shard lib --direct` on the committed grid, whose slew axis is the reference axis (5 to 1280 ps with its inserted points) times k: 12.594 at 0.35 V, -40 C, 4.940 at 0.35 V, 125 C, 0.6496 at 0.90 V, -40 C and 0.9034 at 0.90 V, 125 C. The corners carry `unlike_kit` reasons, so the kit median is not judged.

Verdict: `SIGNOFF OPEN` on all four corners. The one open item is a leakage state of A2O1A1Ixp33_R at 0.35 V, -40 C under a `tool:` row of `signoff/pending`.

| check | result | items | seconds |
|---|---|---|---|
| lock | pass | 1 of 1 | 0 |
| liberty | pass | 148 of 148 | 5 |
| logic | pass | 44 of 44 | 61 |
| arcs | open | 2498 of 2499 | 209 |
| reference, spec, rebuilt, goals, faults | not applicable | | |

| corner | logic | arcs |
|---|---|---|
| tt_0p35v_m40c | 11 of 11 | 623 of 624 |
| tt_0p35v_125c | 11 of 11 | 624 of 624 |
| tt_0p90v_m40c | 11 of 11 | 626 of 626 |
| tt_0p90v_125c | 11 of 11 | 625 of 625 |

The open item is the leakage of A2O1A1Ixp33_R with every input high at 0.35 V, -40 C. The library gives 0.2406 pW, from the devices' terminal currents at the project's own `.op`. signoff's bench read 0.2499 pW for the same value at commit 547b735 and 0.133 pW in this run. Its deck, run again by hand, solves the `.op` with abstol=1e-8 A and vntol=1e-3 V from the nodesets of signoff's logic run, and sums its devices to 0.163 pW and its sources to 0.133 pW, a state leaking 0.69 pA that those tolerances do not resolve. The project's deck gives 0.24065 pW with reltol=1e-5, abstol=1e-15, vntol=1e-9 and chgtol=1e-17, which `low_supply_leakage_holds_under_tight_tolerances` in `tests/measure.rs` checks.

The fourth anchor, 0.90 V and 125 C, has a library again. With the time-step limit of commit 547b735, rounded to four decimals, 8 of 520 transients of XNOR2xp5_R stopped at the end of the input ramp (867.28 ps, 0.36 and 0.54 fF), because the limit of 0.19998 ps was written as 0.2000 ps and the ramp came out exactly 5420.5 limits long. The limit now keeps seven decimals.
