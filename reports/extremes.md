# Sign-off of the R sample at the extreme anchors

Run: `make lib SAMPLE=extremes VDD=V TEMP=T` for (0.35 V, -40 C), (0.90 V, -40 C), (0.35 V, 125 C) and (0.90 V, 125 C), then `signoff run signoff/shard-extremes.toml -v`, with the code of commit 547b735 on 2026-12-21 (signoff 1.6c, ngspice-45, solver setting `klu itl1=2000`). The libraries hold the eleven R cells of the CI sample, every table measured with `shard lib --direct` on the committed grid, whose slew axis is the reference axis (5 to 1280 ps with its inserted points) times k: 12.594 at 0.35 V, -40 C, 4.940 at 0.35 V, 125 C and 0.6496 at 0.90 V, -40 C. The corners carry `unlike_kit` reasons, so the kit median is not judged.

Verdict: `SIGNOFF PASS` on the three corners that have a library.

| check | result | items | seconds |
|---|---|---|---|
| lock | pass | 1 of 1 | 0 |
| liberty | pass | 111 of 111 | 4 |
| logic | pass | 33 of 33 | 38 |
| arcs | pass | 1874 of 1874 | 156 |
| reference, spec, rebuilt, goals, faults | not applicable | | |

| corner | logic | arcs |
|---|---|---|
| tt_0p35v_m40c | 11 of 11 | 624 of 624 |
| tt_0p35v_125c | 11 of 11 | 624 of 624 |
| tt_0p90v_m40c | 11 of 11 | 626 of 626 |

The leakage item of AOI22xp5_R with every input high at 0.35 V, -40 C, which the run on the shipped grid left open under a `tool:` row (signoff's branch current is one step of 1.110223e-13 A there), passes in this run.

The fourth anchor, 0.90 V and 125 C, has no library: `make lib` stopped because 8 of 520 transients of XNOR2xp5_R lost every step where the input ramp ends (inputs A and B, both side states, at 867.28 ps and 0.36 or 0.54 fF). Its corner was taken out of the configuration and the failure stands in `signoff/pending` (`spec:runs:xnor-0p90v-125c`). On the shipped grid at commit 55a25d0 that corner passed 613 of 613 arc items.
