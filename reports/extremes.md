# Sign-off of the R sample at the four extreme anchors

Run: `make lib SAMPLE=extremes VDD=V TEMP=T` for each of (0.35 V, -40 C), (0.35 V, 125 C), (0.90 V, -40 C) and (0.90 V, 125 C), then `signoff run signoff/shard-extremes.toml -v`, at commit 55a25d0 on 2026-12-21 (signoff 1.6c, ngspice-45, solver setting `klu itl1=2000`). The libraries hold the eleven R cells of the CI sample, every table measured with `shard lib --direct` on the shipped grid, which at 0.35 V does not reach the slowest output slews of the cells. The corners carry `unlike_kit` reasons, so the kit median is not judged.

Every transient (2303 a corner) and every leakage `.op` (74 a corner) of the four libraries converged. Verdict: `SIGNOFF OPEN`, with one item open under a `tool:` row of `signoff/pending`.

| check | result | items | seconds |
|---|---|---|---|
| lock | pass | 1 of 1 | 0 |
| liberty | pass | 148 of 148 | 2 |
| logic | pass | 44 of 44 | 19 |
| arcs | open | 2492 of 2493 | 69 |
| reference, spec, rebuilt, goals, faults | not applicable | | |

| corner | logic | arcs |
|---|---|---|
| tt_0p35v_m40c | 11 of 11 | 629 of 630 |
| tt_0p35v_125c | 11 of 11 | 630 of 630 |
| tt_0p90v_m40c | 11 of 11 | 620 of 620 |
| tt_0p90v_125c | 11 of 11 | 613 of 613 |

signoff's own logic bench of AOI22xp5_R at 0.90 V, -40 C, which lost its operating point under the earlier setting `klu itl1=500`, passes.

The open item is the leakage of AOI22xp5_R with every input high at 0.35 V, -40 C: 0.127 pW in the library against 0.072 pW in signoff's rerun, a factor of 1.76 where the rough bound is 1.35. signoff's supply term in that state is exactly one step of the branch current (1.110223e-13 A at 0.35 V). The same deck with every resistor below 1 ohm raised to 1 ohm gives 0.149 pW from its branch currents and from its devices, so neither figure resolves this state to better than about 15 %.
