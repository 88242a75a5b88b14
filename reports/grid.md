# Index grid: bilinear error at every table centre

Run: `shard grid check --cells tests/cases/full_cells.txt --jobs 8` with the code of commit cfa34ca on 2026-12-21, on the grid committed in `models/asap7_grid.toml` (extension, k at the 24 anchors, one round of `shard grid insert`). At the reference corner, 0.35 V, -40 C and 0.90 V, -40 C every arc state of the 33 cells was run on its grid and at the centre of every interval pair, and each of cell_rise, cell_fall, rise_transition and fall_transition was compared with the bilinear lookup of its four neighbours. The share is 2 % of the ngspice value or 0.80 ps, whichever is larger. A value over 1.00 misses.

The grid is not yet within the share everywhere: 856 centre values of 28 cells miss (R 555, L 96, SL 205), by at most 1.99 of the share. They stand in `signoff/pending` (`spec:grid:centres`). A second round of insertion was chosen from these misses, but judging it needs 136,116 runs and was not done in this session.

## Default arcs

Run: `shard grid check --cells tests/cases/full_cells.txt --jobs 2` with the code of commit 7b9d374 on 2026-12-21, every run read from the run cache of the check above, so the decks are those of the time-step rule before commit e1f3253. The library's default arc of a pin with two or more side states takes, at every entry, the largest rise and fall delay of its states, and each transition from the state that set that delay. The check forms the default tables the same way from the states' grid runs and from their centre runs, and judges them like the states' tables. The arc states give the same 856 misses as above.

| flavour | misses of arc states | misses of default arcs | worst default, over share |
|---|---|---|---|
| R | 555 | 265 | 52.62 at the reference corner, 65.55 at 0.35 V, -40 C, 11.53 at 0.90 V, -40 C |
| L | 96 | 163 | 11.69, 39.48, 8.03 |
| SL | 205 | 144 | 10.11, 39.62, 7.53 |
| all | 856 | 572 | |

Of the 572 default misses, 48 are delays and 524 transitions. The worst default delays are 1.32 of the share in R (XNOR2xp5_R input A cell_rise at 0.35 V, -40 C, 445.0 against 433.6 ps), 1.08 in L and 1.16 in SL, as curable by breakpoints as the states' own misses. The transitions are not. At the worst entry, XNOR2xp5_R input B fall_transition at 0.35 V, -40 C, 14105.7 ps and 1.8 fF, bilinear lookup gives 1368.3 ps against 592.1 ps, because the two side states fall in 6225 and 6265 ps with transitions of 2134 and 592 ps, and the default takes its transition from whichever state is slower at each entry. A2O1A1Ixp33, MAJIxp5 and AOI22xp5 show the same jump, up to 7.4 of the share. Since commit 9a72782 the insertion rule counts these default transitions but never splits an interval for them, because where the slowest state does not change they are that state's table, which is judged already. They stand in `signoff/pending` (`spec:lib:default-transition`).

## Default arcs as envelopes, at 0.35 V, -40 C

Run: `shard grid check --cells XNOR2xp5_ASAP7_75t_R,A2O1A1Ixp33_ASAP7_75t_R,MAJIxp5_ASAP7_75t_R,AOI22xp5_ASAP7_75t_R --vdd 0.35 --temp -40 --jobs 3` with the binary of commit 8109cc0 on 2026-12-21, 7,616 runs. The decks are those of two runs, each edge from its own operating point. Since commit e59a74c each of the four tables of a default arc is, at every entry, the largest value over the pin's side states, so a default transition no longer jumps where two states' delays cross. The check forms the default tables the same way from the states' grid and centre runs.

| cell | centre values that miss | of default arcs | of default transitions | worst over share |
|---|---|---|---|---|
| A2O1A1Ixp33_R | 154 | 23 | 23 | 1.85, input C at A1=1, A2=1, B=0, rise_transition at 1511.33 ps, 0.45 fF (282.04 against 272.00 ps) |
| AOI22xp5_R | 147 | 36 | 36 | 1.43, input B2 default rise_transition at 1511.33 ps, 0.45 fF (321.98 against 313.03 ps) |
| MAJIxp5_R | 102 | 33 | 33 | 1.48, input B at A=1, C=0, fall_transition at 1511.33 ps, 0.45 fF (198.81 against 193.11 ps) |
| XNOR2xp5_R | 29 | 16 | 15 | 1.52, input B default fall_transition at 755.66 ps, 0.45 fF (201.29 against 195.36 ps) |

The default transitions still miss the share at 107 centre values of these four cells, by up to 1.52 of it, against 65.55 when they jumped. The envelope is continuous but has a kink where two states cross, and bilinear lookup across it misses like a state's table across its own bend, so inserted breakpoints can narrow these misses, as none could narrow a jump. The insertion rule still lets no default transition choose a split, and the second insertion round decides them. The misses of the states themselves are the grid's open misses (`spec:grid:centres`). Every one of the worst entries lies in the smallest load interval.

## Worst entry of each flavour (arc states)

| flavour | corner | worst over share | entry | bilinear ps | ngspice ps |
|---|---|---|---|---|---|
| R | reference | 1.10 | NAND2xp5_R A (B=1) cell_fall at 480 ps, 1.80 fF | 63.725 | 65.153 |
| R | 0.35 V, -40 C | 1.99 | BUFx12_R A rise_transition at 3022.66 ps, 7.20 fF | 194.449 | 187.024 |
| R | 0.90 V, -40 C | 1.17 | INVx1_R A cell_fall at 623.611 ps, 3.60 fF | 49.908 | 51.101 |
| L | reference | 1.38 | NAND2xp5_L A (B=1) cell_fall at 480 ps, 3.60 fF | 47.623 | 48.979 |
| L | 0.35 V, -40 C | 1.99 | BUFx12_L A fall_transition at 560.322 ps, 7.20 fF | 52.740 | 50.726 |
| L | 0.90 V, -40 C | 1.18 | NAND2xp5_L A (B=1) cell_fall at 343.134 ps, 7.20 fF | 45.834 | 46.940 |
| SL | reference | 1.23 | INVx1_SL A cell_fall at 480 ps, 7.20 fF | 54.498 | 55.874 |
| SL | 0.35 V, -40 C | 1.28 | NAND2xp5_SL A (B=1) cell_fall at 588.762 ps, 0.45 fF | 90.014 | 92.373 |
| SL | 0.90 V, -40 C | 1.16 | INVx1_SL A cell_fall at 368.867 ps, 7.20 fF | 39.451 | 40.388 |

## Every cell

Grid is slews by loads. The last three columns give the worst centre value over the share at each corner.

| cell | grid | centre values that miss | reference | 0.35 V, -40 C | 0.90 V, -40 C |
|---|---|---|---|---|---|
| A2O1A1Ixp33_L | 9x13 | 27 | 1.10 | 1.05 | 0.92 |
| A2O1A1Ixp33_R | 10x13 | 172 | 1.09 | 1.62 | 1.09 |
| A2O1A1Ixp33_SL | 9x13 | 64 | 1.09 | 1.20 | 0.97 |
| AOI22xp5_L | 9x13 | 3 | 1.03 | 1.01 | 0.82 |
| AOI22xp5_R | 10x13 | 120 | 1.04 | 1.25 | 1.08 |
| AOI22xp5_SL | 9x13 | 43 | 1.08 | 1.09 | 0.90 |
| BUFx12_L | 8x9 | 3 | 0.85 | 1.99 | 0.78 |
| BUFx12_R | 9x9 | 6 | 0.87 | 1.99 | 0.84 |
| BUFx12_SL | 8x7 | 0 | 0.96 | 0.96 | 0.85 |
| BUFx2_L | 8x7 | 0 | 0.95 | 0.81 | 0.65 |
| BUFx2_R | 9x8 | 2 | 0.91 | 1.68 | 0.96 |
| BUFx2_SL | 8x8 | 0 | 0.88 | 0.99 | 0.64 |
| BUFx4_L | 8x8 | 1 | 0.87 | 1.28 | 0.79 |
| BUFx4_R | 9x9 | 4 | 0.86 | 1.20 | 0.84 |
| BUFx4_SL | 8x7 | 0 | 0.96 | 0.96 | 0.87 |
| BUFx8_L | 8x8 | 2 | 0.87 | 1.57 | 0.79 |
| BUFx8_R | 9x9 | 2 | 0.85 | 1.40 | 0.83 |
| BUFx8_SL | 8x7 | 0 | 0.97 | 0.96 | 0.85 |
| INVx1_L | 8x13 | 12 | 1.18 | 0.98 | 1.06 |
| INVx1_R | 9x13 | 52 | 1.09 | 1.41 | 1.17 |
| INVx1_SL | 8x13 | 20 | 1.23 | 1.27 | 1.16 |
| MAJIxp5_L | 8x13 | 23 | 1.24 | 1.10 | 1.16 |
| MAJIxp5_R | 10x13 | 68 | 1.01 | 1.48 | 1.04 |
| MAJIxp5_SL | 9x13 | 19 | 1.05 | 1.18 | 0.85 |
| NAND2xp5_L | 8x13 | 21 | 1.38 | 1.07 | 1.18 |
| NAND2xp5_R | 10x13 | 43 | 1.10 | 1.38 | 1.12 |
| NAND2xp5_SL | 9x13 | 17 | 1.09 | 1.28 | 0.84 |
| OAI211xp5_L | 9x13 | 3 | 1.03 | 1.02 | 0.90 |
| OAI211xp5_R | 10x13 | 72 | 1.02 | 1.33 | 1.00 |
| OAI211xp5_SL | 9x13 | 33 | 1.10 | 1.18 | 0.98 |
| XNOR2xp5_L | 9x12 | 1 | 1.00 | 0.91 | 0.71 |
| XNOR2xp5_R | 10x13 | 14 | 0.98 | 1.20 | 1.06 |
| XNOR2xp5_SL | 9x13 | 9 | 1.01 | 1.08 | 0.90 |

## Internal energy at the reference corner

Run: `shard grid check --energy --cells tests/cases/full_cells.txt --jobs 8 --csv FILE`, 2026-12-23, before and after `shard grid insert --energy --rounds 1`, with the code committed after 22a64f1 (the decks of that commit). Every arc state was run on its power axes and at the centre of every interval pair, energies read as the library reads them, and the `rise_power` and `fall_power` of every state and default arc were compared with the bilinear lookup of the four neighbours. The bound is 5 % of the ngspice value or the flavour's floor (R 0.000172 fJ, L 0.000350 fJ, SL 0.000172 fJ), whichever is larger. The check after took 59,342 transients and 24 minutes on 8 cores.

| flavour | centre values before | misses | worst over bound | centre values after | misses | worst over bound |
|---|---|---|---|---|---|---|
| R | 12,568 | 1,102 | 36.20 | 23,968 | 849 | 8.23 |
| L | 10,760 | 1,279 | 26.30 | 22,472 | 855 | 6.65 |
| SL | 11,078 | 1,440 | 71.05 | 25,094 | 1,010 | 12.05 |

Every miss is a `fall_power` of one of the 21 cells other than the buffers, and the buffers pass. After the cuts 89 misses are past 0.002 fJ and 14 past 0.005 fJ, the largest 0.0108 fJ (MAJIxp5_SL input C at B=0, A=1, 200 ps, 14.4 fF: 0.2129 against 0.2021 fJ, 1.07 of the bound), against 0.0263 fJ before. Of the CI sample, INVx1_R misses at 21 of 384 centre values (worst 7.58), NAND2xp5_R at 35 of 768 (4.97), A2O1A1Ixp33_R at 194 of 4,896 (6.79), MAJIxp5_R at 153 of 4,320 (8.23) and XNOR2xp5_R at 18 of 2,880 (2.30); BUFx2_R and BUFx8_R pass. A second round of slew cuts, judged on INVx1 and NAND2xp5 of the three flavours with `--grid` on a copy, gave 258 misses of 5,472 against 184 of 3,672 (worst 6.22 against 7.58), so it was not committed. One round of cuts on both axes, chosen by a rule since replaced (`--grid` on a copy, the same six cells, 1 min 58 s on 6 cores), left 155 misses of 6,836 centre values (worst 3.59) on grids of 17 to 19 slews by 20 to 27 loads, and was not committed either. The misses stand in `signoff/pending` (`spec:grid:energy`).

The same check was run again on 2026-12-23 on the decks that integrate the supply charge in ngspice instead of summing the supply current by trapezoids (`shard grid check --energy --cells tests/cases/full_cells.txt --jobs 4 --csv FILE`, the binary of the sources committed with this paragraph): 2,715 of 71,534 centre values miss (R 854, L 862, SL 999), worst 8.30 in R (MAJIxp5_R input C at B=0, A=1, 760 ps, 7.2 fF, 0.00404 against 0.00261 fJ), 6.67 in L and 12.05 in SL. Of the CI sample, INVx1_R misses at 21 centre values (worst 7.53), NAND2xp5_R at 35 (4.92), A2O1A1Ixp33_R at 194 (6.78), MAJIxp5_R at 154 (8.30) and XNOR2xp5_R at 19 (2.29); the buffers pass (0.14 to 0.36). The misses are of the interpolation near the zero crossing of `fall_power`, not of the charge.
