# Leakage from one operating point

Run: `shard study leakage --cells tests/cases/full_cells.txt --corners 0.7/25,0.35/-40,0.35/125,0.9/-40,0.9/125,0.454/-12.7,0.469/108.1`, the same with the 24 anchor corners (`--corners 0.35/-40,...,0.9/125`, build/study/leakage-anchors), and with the four extreme anchors and `--floors models/asap7_floors.toml`, with the binary of commit 9903732 on 2026-12-22 (ngspice-45). Every state of the 33 cells is solved on the floored netlist twice, first under `klu itl1=2000` and then under ngspice's own solver (`itl1=2000`), both from the switch-level levels, and once more on the kit's netlist as the library was characterised before the floor. The change is the first solution against the kit's netlist, and the disagreement is the second solution against the first. The rule is 1 % of the larger or 0.02 pW (`doc/characterisation.rst`, Leakage bench).

## Seven corners

| corner | flavour | states | failed | median change | worst change | at | worst disagreement | of the rule | at |
|---|---|---|---|---|---|---|---|---|---|
| tt | R | 74 | 0 | +0.000 % | +4.240 % | A2O1A1Ixp33_R A1=1,A2=1,B=1,C=1 | +0.727 %, 0.2048 pW | 0.72 | AOI22xp5_R A1=1,A2=1,B2=1,B1=1 |
| tt | L | 74 | 0 | +0.000 % | +0.418 % | A2O1A1Ixp33_L A1=1,A2=1,B=1,C=1 | +0.029 %, 0.0717 pW | 0.03 | AOI22xp5_L A1=1,A2=1,B2=1,B1=1 |
| tt | SL | 74 | 0 | +0.000 % | +0.040 % | A2O1A1Ixp33_SL A1=1,A2=1,B=1,C=1 | -0.007 %, 0.1650 pW | 0.01 | AOI22xp5_SL A1=1,A2=1,B2=1,B1=1 |
| tt_0p35v_m40c | R | 74 | 0 | +0.000 % | -40.631 % | A2O1A1Ixp33_R A1=1,A2=1,B=1,C=1 | -12.486 %, 0.0153 pW | 0.76 | AOI22xp5_R A1=1,A2=1,B2=1,B1=1 |
| tt_0p35v_m40c | L | 74 | 0 | +0.000 % | +18.316 % | A2O1A1Ixp33_L A1=1,A2=1,B=1,C=1 | -1.161 %, 0.0173 pW | 0.87 | AOI22xp5_L A1=1,A2=1,B2=1,B1=1 |
| tt_0p35v_m40c | SL | 74 | 0 | +0.000 % | +0.880 % | A2O1A1Ixp33_SL A1=1,A2=1,B=1,C=1 | +0.120 %, 0.0340 pW | 0.12 | AOI22xp5_SL A1=1,A2=1,B2=1,B1=1 |
| tt_0p35v_125c | R | 74 | 0 | +0.000 % | +0.023 % | A2O1A1Ixp33_R A1=1,A2=1,B=1,C=1 | +0.007 %, 0.0680 pW | 0.01 | AOI22xp5_R A1=1,A2=1,B2=1,B1=1 |
| tt_0p35v_125c | L | 74 | 0 | +0.000 % | +0.004 % | A2O1A1Ixp33_L A1=1,A2=1,B=1,C=1 | -0.000 %, 0.0040 pW | 0.00 | OAI211xp5_L A2=1,A1=0,B=0,C=0 |
| tt_0p35v_125c | SL | 74 | 0 | +0.000 % | +0.001 % | A2O1A1Ixp33_SL A1=1,A2=1,B=1,C=1 | -0.000 %, 0.0100 pW | 0.00 | OAI211xp5_SL A2=0,A1=0,B=1,C=0 |
| tt_0p90v_m40c | R | 74 | 1 | +0.000 % | -5.109 % | A2O1A1Ixp33_R A1=1,A2=1,B=1,C=1 | -1.032 %, 0.1240 pW | 1.03 | AOI22xp5_R A1=1,A2=1,B2=1,B1=1 |
| tt_0p90v_m40c | L | 74 | 0 | +0.000 % | +12.659 % | A2O1A1Ixp33_L A1=1,A2=1,B=1,C=1 | +0.907 %, 0.1855 pW | 0.90 | AOI22xp5_L A1=1,A2=1,B2=1,B1=1 |
| tt_0p90v_m40c | SL | 74 | 0 | +0.000 % | +1.539 % | A2O1A1Ixp33_SL A1=1,A2=1,B=1,C=1 | -0.263 %, 0.3034 pW | 0.26 | AOI22xp5_SL A1=1,A2=1,B2=1,B1=1 |
| tt_0p90v_125c | R | 74 | 0 | +0.000 % | +0.052 % | A2O1A1Ixp33_R A1=1,A2=1,B=1,C=1 | -0.010 %, 0.3300 pW | 0.01 | AOI22xp5_R A1=1,A2=1,B2=1,B1=1 |
| tt_0p90v_125c | L | 74 | 0 | +0.000 % | +0.009 % | A2O1A1Ixp33_L A1=1,A2=1,B=1,C=1 | +0.001 %, 0.2200 pW | 0.00 | AOI22xp5_L A1=1,A2=1,B2=1,B1=1 |
| tt_0p90v_125c | SL | 74 | 0 | +0.000 % | +0.002 % | A2O1A1Ixp33_SL A1=1,A2=1,B=1,C=1 | -0.000 %, 0.3000 pW | 0.00 | AOI22xp5_SL A1=1,A2=1,B2=1,B1=1 |
| tt_0p454v_m12p7c | R | 74 | 1 | +0.000 % | +30.433 % | A2O1A1Ixp33_R A1=1,A2=1,B=1,C=1 | +1.248 %, 0.0208 pW | 1.04 | MAJIxp5_R B=1,C=1,A=1 |
| tt_0p454v_m12p7c | L | 74 | 0 | +0.000 % | +2.709 % | A2O1A1Ixp33_L A1=1,A2=1,B=1,C=1 | +0.328 %, 0.0812 pW | 0.33 | A2O1A1Ixp33_L A1=1,A2=1,B=1,C=1 |
| tt_0p454v_m12p7c | SL | 74 | 0 | +0.000 % | +0.198 % | A2O1A1Ixp33_SL A1=1,A2=1,B=1,C=1 | +0.033 %, 0.0720 pW | 0.03 | AOI22xp5_SL A1=1,A2=1,B2=1,B1=1 |
| tt_0p469v_108p1c | R | 74 | 0 | +0.000 % | +0.052 % | A2O1A1Ixp33_R A1=1,A2=1,B=1,C=1 | +0.004 %, 0.0361 pW | 0.00 | MAJIxp5_R B=1,C=1,A=1 |
| tt_0p469v_108p1c | L | 74 | 0 | +0.000 % | +0.009 % | A2O1A1Ixp33_L A1=1,A2=1,B=1,C=1 | -0.001 %, 0.0110 pW | 0.00 | OAI211xp5_L A2=0,A1=0,B=1,C=0 |
| tt_0p469v_108p1c | SL | 74 | 0 | +0.000 % | +0.001 % | A2O1A1Ixp33_SL A1=1,A2=1,B=1,C=1 | -0.000 %, 0.0600 pW | 0.00 | AOI22xp5_SL A1=1,A2=1,B2=1,B1=1 |

Two of the 1554 states miss the rule, and their cells are left out of the library at that corner.

| corner | cell | state | first pW | second pW | disagreement |
|---|---|---|---|---|---|
| tt_0p90v_m40c | AOI22xp5_R | A1=1,A2=1,B2=1,B1=1 | 12.00991 | 11.88595 | -1.03 % |
| tt_0p454v_m12p7c | MAJIxp5_R | B=1,C=1,A=1 | 1.67055 | 1.69140 | +1.25 % |

A2O1A1Ixp33_R with every input high reads 2.01600 pW at 0.454 V, -12.7 C (1.54562 pW on the kit's netlist) and 0.14286 pW at 0.35 V, -40 C (0.24064 pW). The median state does not move.

A second solution started from zero under ngspice's own solver, in a build that dropped its nodesets and was not committed, missed the rule in five states on the same day: AOI22xp5_R with every input high at 0.35 V, -40 C (0.12233 against 0.09917 pW) and at 0.90 V, -40 C (12.00991 against 12.16164 pW), OAI211xp5_R with A2=A1=1, B=C=0 at 0.35 V, -40 C (0.57238 against 0.61645 pW), MAJIxp5_R with B=C=1, A=0 at 0.454 V, -12.7 C (3.57881 against 3.61868 pW), and NAND2xp5_R with A=B=1 at 0.469 V, 108.1 C, whose second solution settled with its output at -2e31 V.

## The anchor corners

At the 24 anchors 25 of the 5328 states miss the rule, every one at -40 C and most of them with every input high. The R fit leaves the 21 of them that are R states out of their states and lists each under `fitted_without` in `models/asap7_tt_vt_R.toml` (design review R29, doc/fit.rst).

| corner | cell | state | first pW | second pW | disagreement |
|---|---|---|---|---|---|
| tt_0p40v_m40c | AOI22xp5_R | A1=1,A2=1,B2=1,B1=1 | 0.21409 | 0.16894 | -21.09 % |
| tt_0p40v_m40c | MAJIxp5_R | B=1,C=1,A=1 | 0.21763 | 0.24014 | +10.34 % |
| tt_0p40v_m40c | OAI211xp5_R | A2=1,A1=1,B=0,C=0 | 1.03570 | 1.08491 | +4.75 % |
| tt_0p45v_m40c | AOI22xp5_L | A1=1,A2=1,B2=1,B1=1 | 2.25896 | 2.20320 | -2.47 % |
| tt_0p45v_m40c | AOI22xp5_R | A1=1,A2=1,B2=1,B1=1 | 0.28543 | 0.35878 | +25.70 % |
| tt_0p45v_m40c | MAJIxp5_R | B=1,C=1,A=1 | 0.38167 | 0.43633 | +14.32 % |
| tt_0p45v_m40c | OAI211xp5_R | A2=1,A1=1,B=0,C=0 | 1.73526 | failed | timestep too small |
| tt_0p50v_m40c | A2O1A1Ixp33_R | A1=1,A2=1,B=1,C=1 | 0.60540 | 0.65494 | +8.18 % |
| tt_0p50v_m40c | AOI22xp5_L | A1=1,A2=1,B2=1,B1=1 | 2.76422 | 2.73445 | -1.08 % |
| tt_0p50v_m40c | AOI22xp5_R | A1=1,A2=1,B2=1,B1=1 | 0.48967 | 0.52665 | +7.55 % |
| tt_0p55v_m40c | A2O1A1Ixp33_R | A1=0,A2=0,B=0,C=0 | 6.11702 | failed | timestep too small |
| tt_0p55v_m40c | A2O1A1Ixp33_R | A1=1,A2=1,B=1,C=1 | 0.89456 | 0.94253 | +5.36 % |
| tt_0p55v_m40c | AOI22xp5_R | A1=1,A2=1,B2=1,B1=1 | 0.79420 | 0.84043 | +5.82 % |
| tt_0p55v_m40c | MAJIxp5_R | B=1,C=1,A=1 | 1.02222 | 1.05611 | +3.32 % |
| tt_0p625v_m40c | A2O1A1Ixp33_R | A1=1,A2=1,B=1,C=1 | 1.63116 | 1.65218 | +1.29 % |
| tt_0p625v_m40c | AOI22xp5_L | A1=1,A2=1,B2=1,B1=1 | 4.72016 | 4.95993 | +5.08 % |
| tt_0p625v_m40c | AOI22xp5_R | A1=1,A2=1,B2=1,B1=1 | 1.51779 | 1.39481 | -8.10 % |
| tt_0p625v_m40c | MAJIxp5_R | B=1,C=1,A=0 | 1.95215 | 1.98106 | +1.48 % |
| tt_0p625v_m40c | MAJIxp5_R | B=1,C=1,A=1 | 1.92002 | 1.98334 | +3.30 % |
| tt_0p625v_m40c | OAI211xp5_R | A2=1,A1=1,B=1,C=1 | 1.74449 | 1.79305 | +2.78 % |
| tt_0p70v_m40c | A2O1A1Ixp33_L | A1=1,A2=1,B=1,C=1 | 10.30290 | 10.47829 | +1.70 % |
| tt_0p70v_m40c | A2O1A1Ixp33_R | A1=1,A2=1,B=1,C=1 | 2.87297 | 2.92167 | +1.70 % |
| tt_0p70v_m40c | AOI22xp5_R | A1=1,A2=1,B2=1,B1=1 | 2.65403 | 2.88841 | +8.83 % |
| tt_0p70v_m40c | MAJIxp5_R | B=1,C=1,A=1 | 3.43330 | 3.49098 | +1.68 % |
| tt_0p90v_m40c | AOI22xp5_R | A1=1,A2=1,B2=1,B1=1 | 12.00991 | 11.88595 | -1.03 % |

Tighter tolerances do not settle these states. Copies of the decks of six states were run under both solvers and both starts with reltol=1e-5 and vntol=1e-9 added: 7 of the 24 runs failed to converge, and AOI22xp5_R with every input high at 0.35 V, -40 C still spread from 0.0926 to 0.1176 pW. The model's 1 milliohm source and drain resistances resolve currents in steps of 1.1e-13 A (`doc/characterisation.rst`, Leakage bench), the size of the leakage of these states. A copy of the model card with those resistances at 1 ohm made the device sum, the terminal currents and the supply of OAI211xp5_R agree within 0.011 pW, but the kit's card is used as it is, so this was not taken.

## Floors

The leakage floor of each flavour at each extreme anchor is the largest disagreement of the two solutions over the states that met the rule, in `models/asap7_floors.toml`. AOI22xp5_R with every input high at 0.90 V, -40 C missed the rule and is left out of it.

| flavour | 0.35 V, -40 C | 0.35 V, 125 C | 0.90 V, -40 C | 0.90 V, 125 C |
|---|---|---|---|---|
| R | 0.0153 pW | 0.0680 pW | 0.0818 pW | 0.330 pW |
| L | 0.0173 pW | 0.0130 pW | 0.185 pW | 0.220 pW |
| SL | 0.0340 pW | 0.0300 pW | 0.303 pW | 0.300 pW |

## signoff's leakage items, for information

signoff reads each leakage state from the branch currents of all sources at its own tolerances, so its figures are not the measure of this repair. They come from `signoff run` of `signoff/shard-full.toml` (33 cells at the reference corner), `signoff/shard-extremes.toml` and `signoff/shard-drawn.toml` (the eleven R cells) on libraries written with the binary of commit 9903732 on 2026-12-22 (signoff 1.6c). Every item passes its rough bound. AOI22xp5_R at 0.90 V, -40 C and MAJIxp5_R at 0.454 V, -12.7 C are not in those libraries.

| corner | flavour | items | failed | median, library against signoff | worst | at |
|---|---|---|---|---|---|---|
| tt | R | 26 | 0 | -0.14 % | -1.74 % (20.85 against 21.22 pW) | OAI211xp5_R A2&A1&!B&!C |
| tt | L | 26 | 0 | +0.00 % | -0.21 % (143.0 against 143.3 pW) | A2O1A1Ixp33_L !A1&!A2&!B&!C |
| tt | SL | 26 | 0 | +0.00 % | +0.09 % (10900.0 against 10890.0 pW) | XNOR2xp5_SL !A&B |
| tt_0p35v_m40c | R | 26 | 0 | -4.33 % | -26.78 % (0.1356 against 0.1852 pW) | MAJIxp5_R B&C&A |
| tt_0p35v_125c | R | 26 | 0 | +0.00 % | +0.05 % (435.2 against 435.0 pW) | NAND2xp5_R !A&B |
| tt_0p90v_m40c | R | 25 | 0 | +0.16 % | +4.79 % (71.94 against 68.65 pW) | BUFx8_R !A |
| tt_0p90v_125c | R | 27 | 0 | +0.00 % | +0.13 % (479.0 against 478.4 pW) | OAI211xp5_R !A2&!A1&!B&!C |
| tt_0p454v_m12p7c | R | 23 | 0 | -0.28 % | +2.57 % (2.556 against 2.492 pW) | OAI211xp5_R A2&A1&B&C |
| tt_0p469v_108p1c | R | 27 | 0 | +0.00 % | +0.12 % (163.0 against 162.8 pW) | NAND2xp5_R !A&!B |
A2O1A1Ixp33_R with every input high reads 2.016 pW in the library against signoff's 2.037 pW at 0.454 V, -12.7 C (-24.1 % before the floor), and 0.1429 against 0.133 pW at 0.35 V, -40 C (0.2406 pW before), so the extremes row of that item is removed from `signoff/pending`. At 0.35 V, -40 C signoff's branch currents read up to 37 % above the device sums (MAJIxp5_R with every input high, 0.1852 against 0.1356 pW).
