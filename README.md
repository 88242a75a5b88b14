# SHARD

SHARD (Supply and Heat Alternate-corner Re-characterisation of Delay) re-characterises ASAP7 standard cells at supplies and temperatures that the kit's NLDM libraries do not carry. One Rust binary, `shard`, reads a cell's extracted netlist from the kit, finds its function and timing arcs, writes ngspice decks from the templates in `templates/`, runs them in batch mode and writes Liberty whose every number comes from those runs. Thresholds, slew derate and units are read from the kit's shipped Liberty header. The index breakpoints come from the committed grid in `models/asap7_grid.toml`: the shipped breakpoints of each cell, the slew axis extended past 320 ps, points inserted where bilinear lookup of delay and transition missed ngspice at three corners, slew points added to the internal-energy tables where their lookup missed 5 % or the flavour's floor at the reference corner (see `doc/grid.rst`, Insertion), and the slew axis scaled at each corner by the flavour's slew factor k(V, T).

This release characterises the whole cell set on that grid (AOI22xp5, OAI211xp5, A2O1A1Ixp33, MAJIxp5, XNOR2xp5, BUFx2, BUFx4, BUFx8, BUFx12, INVx1 and NAND2xp5, each in the R, L and SL flavours) at the reference corner, TT models, 0.70 V and 25 C. CI builds and signs off seven R cells (`tests/cases/ci_cells.txt`: INVx1, NAND2xp5, A2O1A1Ixp33, MAJIxp5, XNOR2xp5, BUFx2 and BUFx8), which hold every kind of arc that CI must show; the 33 cells are signed off with `signoff/shard-full.toml` in a session, and the last run's summary is in `reports/`. What is not built yet is listed in `signoff/pending`.

## Set-up

The reference-corner library of the CI sample, written to `build/lib/ci/tt/shard_R_tt.lib`:

    make lib

The library, the tests, the Yosys mapping, the PPA protocol against OpenSTA, the time-step check and the sign-off run, whose configuration also runs `shard grid check --energy` on five cells of the sample as a `[[spec]]` row each (internal energy between breakpoints; `signoff/shard-full.toml` runs it on all 33 cells):

    make check

`make lib` takes `CELLS` (a list file), `SAMPLE` (the folder under `build/lib/`) and `VDD` and `TEMP` for another corner, for example `make lib CELLS=tests/cases/full_cells.txt SAMPLE=full`. `make fragment CELL=NAME` re-characterises one cell and merges the library again.

`.ci/run` runs `make check` on a fresh clone and prints `signoff/pending`.

Three more sign-off configurations are run in a session, not in CI, and their summaries are kept in `reports/`: `signoff/shard-full.toml` judges all 33 cells at the reference corner (`make lib CELLS=tests/cases/full_cells.txt SAMPLE=full` first), `signoff/shard-extremes.toml` judges the eleven R cells on the scaled axes of the four extreme anchors, 0.35 V and 0.90 V at -40 C and 125 C (`make lib CELLS=tests/cases/r_cells.txt SAMPLE=extremes VDD=V TEMP=T` for each first), and `signoff/shard-drawn.toml` judges them at two corners drawn at random, 0.454 V, -12.7 C and 0.469 V, 108.1 C (`SAMPLE=drawn`).

`make grid` chooses the index grid again (extension, k at the 24 anchor corners, insertion at three corners and the energy's slew points at the reference corner, about an hour and a half on 8 cores) and rewrites `models/asap7_grid.toml`. It is run in a session when the decks change, never in CI.

`make fit` runs the 45 anchor corners of the eleven R cells and the leakage at nine more corners, and writes the R model, `models/asap7_tt_vt_R.toml`, again (see `doc/fit.rst`, Cost). Run again from the cache it writes the committed file byte for byte. CI reads the committed model and never runs the anchors.

`make model-lib` writes the locked corners 0.50 V, 0 C and 0.80 V, 100 C of the sample from the model, each self-checked against ngspice; CI runs it on the CI sample. In a session the eleven R cells are written at those corners and at 0.35 V, -40 C and signed off with `signoff/shard-model.toml` (`make model-lib CELLS=tests/cases/r_cells.txt SAMPLE=model SIGNOFF=shard-model MODEL_CORNERS="0.5,0 0.8,100 0.35,-40" FRAGMENTS=build/frag_model`); the summary is in `reports/model.md`.

## Tools

| tool | used for |
|---|---|
| Rust (cargo) | the `shard` binary, with the crates clap, nom, nalgebra, rayon, flate2, sha2, serde, serde_json, toml and anyhow |
| ngspice 45 with OSDI | every simulation; the kit's `bsimcmg.osdi` is loaded from `$PDK_ROOT` |
| `signoff` | the project's sign-off, configured in `signoff/shard.toml` |
| OpenSTA and Yosys | read the written Liberty, through `signoff` |
| Yosys with ABC | maps `tests/cases/add4.v` onto every written library (`make map`) |
| OpenSTA (`sta`) | times the written library under the PPA protocol's driver and load (`make measure`) |
| make | merges Liberty fragments and drives the checks |

The kit is read where it lies: netlists and models under `$PDK_ROOT/asap7`, LEF and shipped Liberty under `$FLOW_HOME/platforms/asap7`. Nothing of the kit is copied into the repository.

`signoff` is a tool that the project needs. Its last line gives the verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`. The limits and corners in `signoff/shard.limits.toml` and `signoff/shard-full.limits.toml` are locked copies and are never edited.

## Commands

| command | does |
|---|---|
| `shard arcs CELL [--json]` | prints the cell's function and every single-input transition that flips the output, with each sensitising side state and its sense |
| `shard lib --vdd V --temp T --direct --cells LIST -o DIR` | measures every table of the listed cells at the corner and writes `DIR/CORNER/CELL.lib`, `DIR/CORNER/header_FLAVOUR.lib` and the library's closing `DIR/CORNER/end.lib` |
| `shard lib --vdd V --temp T --cells LIST -o DIR` | writes the same files from the reference corner's tables and the committed model of each flavour, runs every arc state again in ngspice at its two self-check places and every leakage state, and leaves out a cell that misses, with its pending row in `DIR/CORNER/CELL.left_out`; a corner outside 0.35 to 0.90 V or -40 to 125 C is flagged as model extrapolation (see `doc/library.rst`) |
| `shard corner --vdd V --temp T` | prints the corner's name, for example `tt_0p35v_m40c` |
| `shard measure --cells LIST --vdd V --temp T --libs LIB,...` | the PPA protocol of the reference paper on every listed cell, written to `build/measure/CORNER/ppa.csv`, and each figure against the written libraries (delays through OpenSTA, `sta/ppa.tcl`); fails when a worst delay differs from OpenSTA's by more than 10 % (see `doc/measure.rst`) |
| `shard study floors --cells LIST --vdd V --temp T` | runs the PPA protocol at the chosen and at tightened tolerances and writes each flavour's leakage and internal-energy floors to `models/asap7_floors.toml` |
| `shard study leakage --cells LIST --corners V/T,... [--floors FILE]` | solves every leakage state twice, under KLU and under ngspice's own solver, and compares the two and the kit's unfloored netlist; with `--floors` writes each flavour's leakage floor at each corner into the floors file |
| `shard mapped --lib FILE --netlist FILE` | fails when a Yosys netlist holds a generic gate or a cell that is not in the library |
| `shard study solver` | runs the leakage `.op` of every input state and the four corner entries of every arc state under each solver setting, and times them |
| `shard study timestep [--whole-grid] [--figures]` | reruns the four corner entries (or every entry of the power axes) of every arc state at a quarter of the time-step limit, and those of the timing axes also at half, and fails on a delay or slew moved by over 0.2 % or 0.08 ps at half or an internal energy moved by over 5 % or the flavour's floor at a quarter; with `--figures` it prints the worst ratios for signoff instead, which `signoff/shard-full.toml` runs on the whole grid of OAI211xp5_R and the four R buffers |
| `shard study cost` | transients per arc state, time points and ngspice's CPU seconds per transient of each cell's grid, from the run cache |
| `shard grid extend`, `shard grid k`, `shard grid insert [--energy]` | the stages of the index grid, each writing `models/asap7_grid.toml`; with `--energy` the insertion adds slew points to the internal-energy tables at the reference corner (see `doc/grid.rst`) |
| `shard fit --flavours R [--corners models/asap7_anchors.toml]` | runs the anchor corners of the flavour's cells on their sub-grid through the run cache, fits the voltage and temperature model and writes `models/asap7_tt_vt_R.toml`, with its leave-one-anchor-out error in `build/fit/` (see `doc/fit.rst`) |
| `shard study fit --flavours R` | the basis study on the anchors: leave-one-anchor-out error of every candidate, BUFx8 and MAJIxp5 predicted by models fitted without them, the anchors' cost, and the committed model on the whole grid of the anchors that have direct tables |
| `shard grid check [--vdd V --temp T] [--centres FILE] [--energy] [--figures] [--csv FILE]` | judges the committed grid at every table centre of the three grid corners, or of the one corner given, and changes nothing; with `--centres` it writes every arc state's worst centre, which the self-check of libraries from the model reads (`models/asap7_centres.toml`); with `--energy` it judges `rise_power` and `fall_power` at the reference corner to 5 % or the flavour's floor instead; `--figures` prints the worst ratio and the misses for `signoff`, and `--csv` writes every centre |

`--cells` takes a list file, comma-separated names or a glob over kit cell names. Every command takes `--jobs N` (default: the number of cores). The reference manual is in `doc/`.
