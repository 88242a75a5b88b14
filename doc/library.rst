Libraries from the model
========================

``shard lib --vdd V --temp T -o DIR`` without ``--direct`` writes a library at a new corner from
the committed model of each flavour. The reference corner's tables of every listed cell are
characterised on the committed grid (read from the run cache when they have been run), and the
model carries each table to the corner: every delay, transition and internal-energy table of every
arc state, each pin's rise and fall capacitance and each input state's leakage from their own
coefficients (:doc:`fit`). The slew axis at the corner is the reference axis times the flavour's
slew factor k(V, T) from the grid file, so the written breakpoints are those that a direct library
at the corner would run. The default arc of a pin takes, at every entry and for each table on its
own, the largest value over its predicted side states, as in a direct library. The header, units,
thresholds, templates and operating conditions are those of the direct libraries, and the comment
names the model file and its commit.

.. list-table::
   :header-rows: 1

   * - option
     - default
     - use
   * - ``--models``
     - ``models``
     - folder of ``asap7_tt_vt_FLAVOUR.toml``; a missing file, or a file of another flavour, is an error
   * - ``--centres``
     - ``models/asap7_centres.toml``
     - every arc state's worst table centre from the grid check
   * - ``--signoff``
     - ``shard``
     - the configuration named in the pending row of a cell left out
   * - ``--runs``
     - ``build/runs``
     - the run cache of the reference corner and the self-check

``make model-lib`` writes the two locked corners, 0.50 V, 0 C and 0.80 V, 100 C, for the sample in
``CELLS`` and merges them like ``make lib`` (``MODEL_CORNERS`` holds the corners as ``V,T`` pairs).

Extrapolation
-------------

A corner whose supply lies outside the model's anchors (0.35 to 0.90 V) or whose temperature lies
outside -40 to 125 C is still written, but its comment states the model extrapolation and the
reason, its operating conditions are named ``PVT_..._MODEL_EXTRAPOLATED``, and ``shard lib``
prints the same reason as a warning. The ends of both ranges are inside.

Self-check
----------

Every library written from the model is run again in ngspice at two places of every arc state
before it is written.

.. list-table::
   :header-rows: 1

   * - place
     - chosen by
     - table value
     - held to
   * - sub-grid entry
     - the largest leave-one-anchor-out error of the state in delay or slew at the interior anchors,
       recorded in the model file as ``check``
     - the table's own entry
     - the fit's share, 3 % or 1.20 ps
   * - worst centre
     - the largest bilinear error of the state over the grid check's corners, recorded in
       ``models/asap7_centres.toml`` by ``shard grid check --centres``
     - bilinear lookup of the four neighbours
     - the bound, 5 % or 2 ps
   * - every input state
     - all of them
     - ``leakage_power`` with its ``when``
     - 5 % or 0.02 pW of the device sum, solved twice

At each arc place the four delay and transition tables are judged against the same run, and the
share or bound is taken of the ngspice value. The runs are the direct library's decks at the
corner, each edge from the operating point of its own input state. Every input state is solved
twice, as in a direct library, and the written leakage is judged against the device sum that both
solutions agree on. Where they disagree (past 1 % or 0.02 pW) it is judged against each of the two,
and where the second solution fails the cell is left out. 5 % is the held-out bound of leakage, and
0.02 pW is the two solutions' agreement allowance, below the R flavour's measured leakage floor of
0.0515 pW (``models/asap7_floors.toml``). A cell with any value past its allowance is left out of
that corner's library. Internal energy is not self-checked, and the internal-energy tables of a
library from the model miss 5 % or the class floor at both locked corners
(``spec:fit:share:energy``).

ABC maps no design without an inverter and a NAND2, so ``make merge`` writes no library of a
flavour that would lack INVx1 or NAND2xp5. It prints the pending row of the corner instead
(``shard:liberty:CORNER/present``, naming the missing cells) and writes it to
``DIR/CORNER/FLAVOUR.left_out``. ``SIGNOFF`` names the configuration in these rows. ``shard lib`` writes ``DIR/CORNER/CELL.left_out``
with the pending row that signoff needs (``shard:liberty:CELL/CORNER/present``), with the number of
values that miss and the worst of them, and ``make merge`` skips the cell. Every judged value is in
``DIR/CORNER/self_check_FLAVOUR.csv``.

An entry of the model or a centre that is no longer on the cell's grid, a missing centre or
self-check entry, a failed run or a value that is not a number stops the command.

Results
-------

The self-check of the R model of commit f644e29 (45 anchors, 54 leakage corners) at the locked
corners and at one anchor, written with ``make model-lib`` on 2026-12-22; signoff's verdict on the
same libraries is in ``reports/model.md``.

.. list-table::
   :header-rows: 1

   * - sample
     - corner
     - cells written
     - values past their allowance
     - worst value, over its allowance
   * - CI, seven R cells
     - 0.50 V, 0 C
     - 7 of 7
     - 0 of 239
     - 0.44, INVx1_R A cell_rise at the worst centre 108.47 ps, 0.9 fF
   * - CI, seven R cells
     - 0.80 V, 100 C
     - 7 of 7
     - 0 of 238
     - 0.54, A2O1A1Ixp33_R A2 rise_transition at the sub-grid entry 1246.67 ps, 0.36 fF
   * - eleven R cells
     - 0.50 V, 0 C
     - 11 of 11
     - 0 of 452
     - 0.59, AOI22xp5_R B1 fall_transition at the sub-grid entry 2314.04 ps, 0.36 fF
   * - eleven R cells
     - 0.80 V, 100 C
     - 11 of 11
     - 0 of 450
     - 0.54, as in the CI sample
   * - eleven R cells
     - 0.35 V, -40 C
     - none: INVx1_R is left out, so the library is not merged
     - 3 of 450
     - 1.76, A2O1A1Ixp33_R C rise_transition at the worst centre 1511.33 ps, 0.45 fF

On the first model (24 anchors, the parabola in T, leakage on the same anchors) every cell of the
CI sample missed at both locked corners, by up to 27 % in leakage and 1.26 of the share in slew
(:doc:`fit`, Temperatures and leakage corners).
