Solver options
==============

Every deck and signoff's ``[spice] options`` carry one solver setting, ``klu itl1=500``, written by
``deck::corner_part``. It was chosen from the timing below, in which each cell ran on its whole
grid, every arc state at every table entry, under each setting.

The table was made by ``shard study solver --cells CELL --vdd V --temp T --jobs 8`` at commit
275df96 on 2026-12-20, on 8 cores. The A2O1A1Ixp33_R rows were run without the default setting.
The time is ngspice's own analysis time per transient, summed over the runs and divided by their
number. A failed run either reached its step count or lost its operating point.

.. list-table::
   :header-rows: 1

   * - cell
     - corner
     - options
     - transients
     - failed
     - CPU s per transient
   * - INVx1_R
     - 0.70 V, 25 C
     - default
     - 49
     - 0
     - 0.068
   * - INVx1_R
     - 0.70 V, 25 C
     - klu
     - 49
     - 0
     - 0.068
   * - INVx1_R
     - 0.70 V, 25 C
     - klu rshunt=1e12
     - 49
     - 0
     - 0.072
   * - INVx1_R
     - 0.70 V, 25 C
     - klu itl1=500
     - 49
     - 0
     - 0.073
   * - NAND2xp5_R
     - 0.70 V, 25 C
     - default
     - 98
     - 0
     - 0.116
   * - NAND2xp5_R
     - 0.70 V, 25 C
     - klu
     - 98
     - 0
     - 0.127
   * - NAND2xp5_R
     - 0.70 V, 25 C
     - klu rshunt=1e12
     - 98
     - 0
     - 0.129
   * - NAND2xp5_R
     - 0.70 V, 25 C
     - klu itl1=500
     - 98
     - 0
     - 0.130
   * - AOI22xp5_R
     - 0.70 V, 25 C
     - default
     - 588
     - 0
     - 0.228
   * - AOI22xp5_R
     - 0.70 V, 25 C
     - klu
     - 588
     - 0
     - 0.234
   * - AOI22xp5_R
     - 0.70 V, 25 C
     - klu rshunt=1e12
     - 588
     - 0
     - 0.251
   * - AOI22xp5_R
     - 0.70 V, 25 C
     - klu itl1=500
     - 588
     - 0
     - 0.305
   * - BUFx4_R
     - 0.70 V, 25 C
     - default
     - 49
     - 3
     - 3.215
   * - BUFx4_R
     - 0.70 V, 25 C
     - klu
     - 49
     - 0
     - 0.320
   * - BUFx4_R
     - 0.70 V, 25 C
     - klu rshunt=1e12
     - 49
     - 0
     - 0.371
   * - BUFx4_R
     - 0.70 V, 25 C
     - klu itl1=500
     - 49
     - 0
     - 0.406
   * - A2O1A1Ixp33_R
     - 0.70 V, 25 C
     - klu
     - 490
     - 0
     - 0.272
   * - A2O1A1Ixp33_R
     - 0.70 V, 25 C
     - klu rshunt=1e12
     - 490
     - 0
     - 0.318
   * - A2O1A1Ixp33_R
     - 0.70 V, 25 C
     - klu itl1=500
     - 490
     - 0
     - 0.256
   * - INVx1_R
     - 0.35 V, -40 C
     - default
     - 49
     - 0
     - 0.364
   * - INVx1_R
     - 0.35 V, -40 C
     - klu
     - 49
     - 0
     - 0.381
   * - INVx1_R
     - 0.35 V, -40 C
     - klu rshunt=1e12
     - 49
     - 0
     - 0.372
   * - INVx1_R
     - 0.35 V, -40 C
     - klu itl1=500
     - 49
     - 0
     - 0.373
   * - NAND2xp5_R
     - 0.35 V, -40 C
     - default
     - 98
     - 0
     - 0.661
   * - NAND2xp5_R
     - 0.35 V, -40 C
     - klu
     - 98
     - 0
     - 0.679
   * - NAND2xp5_R
     - 0.35 V, -40 C
     - klu rshunt=1e12
     - 98
     - 0
     - 0.691
   * - NAND2xp5_R
     - 0.35 V, -40 C
     - klu itl1=500
     - 98
     - 0
     - 0.677
   * - AOI22xp5_R
     - 0.35 V, -40 C
     - default
     - 588
     - 35
     - 1.232
   * - AOI22xp5_R
     - 0.35 V, -40 C
     - klu
     - 588
     - 49
     - 1.203
   * - AOI22xp5_R
     - 0.35 V, -40 C
     - klu rshunt=1e12
     - 588
     - 0
     - 1.276
   * - AOI22xp5_R
     - 0.35 V, -40 C
     - klu itl1=500
     - 588
     - 0
     - 1.328
   * - BUFx4_R
     - 0.35 V, -40 C
     - default
     - 49
     - 2
     - 17.585
   * - BUFx4_R
     - 0.35 V, -40 C
     - klu
     - 49
     - 0
     - 1.603
   * - BUFx4_R
     - 0.35 V, -40 C
     - klu rshunt=1e12
     - 49
     - 0
     - 1.552
   * - BUFx4_R
     - 0.35 V, -40 C
     - klu itl1=500
     - 49
     - 0
     - 1.601
   * - A2O1A1Ixp33_R
     - 0.35 V, -40 C
     - klu
     - 490
     - 0
     - 1.239
   * - A2O1A1Ixp33_R
     - 0.35 V, -40 C
     - klu rshunt=1e12
     - 490
     - 0
     - 1.330
   * - A2O1A1Ixp33_R
     - 0.35 V, -40 C
     - klu itl1=500
     - 490
     - 0
     - 1.225

``klu`` is as fast as the default on the small gates and five to ten times faster on BUFx4_R.
Without more DC iterations, AOI22xp5_R loses its operating point at 0.35 V, -40 C in the states
with B1 and B2 low (49 runs), as the default does in 35. ``rshunt=1e12`` also cures that, but the
shunt draws 0.7 pA a node at 0.7 V, which raised the leakage of NAND2xp5_R in the state
A=0, B=0 from 22.1 pW to 35.3 pW in signoff's rerun. ``itl1=500`` cures it with no shunt, so the
leakage decks and signoff's leakage runs need no correction.

An earlier run of A2O1A1Ixp33_R at 0.70 V, 25 C under the default setting, with the decks of commit 903fdfb and
stopped after 257 of its 490 decks, lost the operating point in every deck of input C with
A1=0, A2=1, B=1 that it reached, as the design review found (R10).

Every run is bounded by a step count, three times the steps that the time-step limit forces plus
5000, so a run whose time step collapses fails instead of running on.
