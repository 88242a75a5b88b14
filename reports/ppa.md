# PPA protocol at the reference corner

Run: `shard measure --cells LIST --vdd 0.7 --temp 25 --libs build/lib/full/tt/shard_R_tt.lib,build/lib/full/tt/shard_SL_tt.lib` with the eleven R cells and AOI22xp5_SL, on 2026-12-21, with the binary of commit 4f331ec (the first run, from an uncommitted tree with the same decks, took 1 min 21 s on 6 cores; the binary of the commit read every run from the cache and gave the same figures). The libraries are those of `reports/tt_full.md`. The protocol and the library side are described in `doc/measure.rst`.

## Figures

| cell | worst rise delay ps | worst fall delay ps | leakage pW | internal energy fJ | area um2 |
|---|---|---|---|---|---|
| INVx1_R | 15.04 | 13.33 | 36.519 | 0.1072 | 0.04374 |
| NAND2xp5_R | 21.73 | 20.89 | 42.352 | 0.1207 | 0.05832 |
| AOI22xp5_R | 29.94 | 23.20 | 69.341 | 0.1742 | 0.08748 |
| OAI211xp5_R | 40.98 | 31.66 | 62.757 | 0.1843 | 0.08748 |
| A2O1A1Ixp33_R | 30.95 | 32.78 | 60.133 | 0.1599 | 0.08748 |
| MAJIxp5_R | 32.74 | 26.06 | 76.974 | 0.2162 | 0.10206 |
| XNOR2xp5_R | 29.38 | 33.70 | 98.101 | 0.3010 | 0.13122 |
| BUFx2_R | 21.39 | 22.38 | 98.814 | 0.5145 | 0.07290 |
| BUFx4_R | 25.28 | 27.62 | 172.473 | 0.8857 | 0.10206 |
| BUFx8_R | 22.36 | 24.43 | 345.131 | 1.6573 | 0.17496 |
| BUFx12_R | 22.07 | 24.08 | 518.930 | 2.4692 | 0.23328 |
| AOI22xp5_SL | 20.03 | 16.09 | 6512.784 | 0.2048 | 0.08748 |

## Against the written library

Delays against OpenSTA's timing of the library with the same driver, 32 ps source transition and 2.5 fF (`sta/ppa.tcl`); leakage and internal energy against the library weighted by the same scenarios. The bound on the delays is 10 %, that of a timed path.

| cell | worst rise delay, OpenSTA ps | error | worst fall delay, OpenSTA ps | error | leakage, library pW | error | internal energy, library fJ | error |
|---|---|---|---|---|---|---|---|---|
| INVx1_R | 14.89 | -0.98 % | 13.05 | -2.09 % | 37.101 | +1.59 % | 0.1056 | -1.52 % |
| NAND2xp5_R | 21.60 | -0.61 % | 20.74 | -0.74 % | 43.553 | +2.83 % | 0.1184 | -1.97 % |
| AOI22xp5_R | 29.92 | -0.06 % | 23.04 | -0.72 % | 71.135 | +2.59 % | 0.1717 | -1.40 % |
| OAI211xp5_R | 40.86 | -0.30 % | 31.61 | -0.14 % | 64.949 | +3.49 % | 0.1810 | -1.81 % |
| A2O1A1Ixp33_R | 30.85 | -0.32 % | 32.75 | -0.09 % | 62.210 | +3.45 % | 0.1571 | -1.74 % |
| MAJIxp5_R | 32.53 | -0.64 % | 25.70 | -1.39 % | 79.226 | +2.93 % | 0.2111 | -2.33 % |
| XNOR2xp5_R | 29.16 | -0.76 % | 33.44 | -0.76 % | 99.899 | +1.83 % | 0.2982 | -0.92 % |
| BUFx2_R | 20.99 | -1.85 % | 22.12 | -1.15 % | 98.935 | +0.12 % | 0.5148 | +0.05 % |
| BUFx4_R | 24.94 | -1.33 % | 27.43 | -0.70 % | 173.137 | +0.39 % | 0.8853 | -0.05 % |
| BUFx8_R | 22.39 | +0.15 % | 24.67 | +0.99 % | 346.273 | +0.33 % | 1.6578 | +0.03 % |
| BUFx12_R | 21.94 | -0.60 % | 24.17 | +0.35 % | 519.410 | +0.09 % | 2.4575 | -0.47 % |
| AOI22xp5_SL | 20.01 | -0.14 % | 15.96 | -0.82 % | 6496.822 | -0.25 % | 0.2038 | -0.46 % |

The library's leakage reads above the protocol's in the cells with a high input in their scenarios, because it holds what the cell draws through an input held high, which in the protocol comes from the driver's supply. Weighted by state rather than by scenario, the library's leakage would be its `cell_leakage_power`: 49.69 pW for A2O1A1Ixp33_R against the protocol's 60.13 pW (-17 %), where the weighted figure is 62.21 pW (+3.45 %).

## Floors

`shard study floors --cells tests/cases/full_cells.txt --vdd 0.7 --temp 25` (2026-12-23, on the decks of commit 22a64f1, 8 cores, 9 min 46 s) wrote each flavour's floors to `models/asap7_floors.toml`, between the PPA setting and `reltol=1e-4`:

| flavour | leakage floor | cell, setting against tightened | internal-energy floor | cell, setting against tightened |
|---|---|---|---|---|
| R | 0.0515 pW | AOI22xp5_R, 69.3413 against 69.2898 pW | 0.000172 fJ | BUFx12_R, 2.46922 against 2.46939 fJ |
| L | 3.10 pW | AOI22xp5_L, 636.6329 against 633.5289 pW | 0.000350 fJ | BUFx12_L, 2.96166 against 2.96201 fJ |
| SL | 20.5 pW | AOI22xp5_SL, 6512.7840 against 6492.2769 pW | 0.000172 fJ | BUFx8_SL, 2.68524 against 2.68541 fJ |

INVx1_R and BUFx2_R read the same leakage to the printed digit in both runs. The R floors were measured on the seven cells of the CI sample before (0.041 pW and 0.000105 fJ); the eleven R cells raise both.

## The extreme anchors

The same command for the eleven R cells at the four extreme anchors, against the libraries of `reports/extremes.md` (`--libs build/lib/extremes/CORNER/shard_R_CORNER.lib`), binary of commit 4f331ec, 2026-12-21, on 6 cores. Every worst delay is within the 10 % bound.

| corner | worst delay against OpenSTA | leakage, library against the protocol | internal energy, library against the protocol | seconds |
|---|---|---|---|---|
| 0.35 V, -40 C | INVx1_R fall delay, -5.73 % | -7.38 to +7.48 % | -7.71 to +0.46 % | 16 |
| 0.35 V, 125 C | INVx1_R fall delay, -5.17 % | -0.05 to -0.00 % | -3.09 to +0.82 % | 29 |
| 0.90 V, -40 C | BUFx8_R fall delay, +1.62 % | +0.39 to +27.47 % | -3.15 to +0.03 % | 194 |
| 0.90 V, 125 C | MAJIxp5_R fall delay, -1.36 % | +0.01 to +0.34 % | -4.38 to +0.30 % | 127 |

OpenSTA reads every delay below the protocol at 0.35 V, by 0.44 to 5.73 %. At 0.90 V, -40 C the library's leakage is up to 27.5 % above the protocol's (A2O1A1Ixp33_R), 9.5 % for INVx1_R; at the other corners the two agree within 7.5 %. For INVx1_R with A=1 the leakage `.op` of the same corner (run by hand through `characterise::leakage_jobs`, 2026-12-21) gives 0.68 pW from the supply alone, 3.57 pW from all sources and 3.55 pW as the sum over the devices, which is the library's figure, against 0.50 pW in the protocol. So about 2.9 pW of the library's figure is the gate current drawn through the input held high, which the protocol takes from the driver's supply. The supply current alone comes in steps of 1.1e-13 A, 0.1 pW at 0.90 V, which is the size of the rest of the gap. The other cells were not separated this way.
