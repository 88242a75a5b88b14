PPA measure
===========

``shard measure --cells FILE --vdd V --temp T --libs LIB,...`` runs the PPA protocol of the
reference paper (CellBench: generalization in fast standard cell evaluation, section 4.3 and
appendix C.2, table 13) on every listed cell and compares each figure with the written library at
the same load. ``make measure`` runs it on the CI sample with the sample's library, and the
figures of the eleven R cells at the reference corner and the four extreme anchors are in
``reports/ppa.md``.

Bench
-----

Each scenario is a deck of its own (``templates/ppa.sp``) with one transient.

.. list-table::
   :header-rows: 1

   * - setting
     - value
   * - models
     - the kit's ``7nm_TT.pm`` through ``bsimcmg.osdi``, the cell's flavour from its name
   * - netlist
     - the kit's transistor netlist of the cell and of the driver, as characterised, with every
       resistance below 0.05 ohm raised to 0.05 ohm
   * - driver
     - ``BUFx2_ASAP7_75t_R`` on its own supply ``VDDB``, so its current is not the cell's
   * - source
     - a straight edge of 40 ps from rail to rail into the driver, starting at 200 ps
   * - load
     - 2.5 fF on the measured output only
   * - run
     - 3 ns, a time-step limit of a quarter picosecond times the corner's R slew factor
   * - solver
     - the characterisation's ``klu itl1=2000`` with ``method=gear``
   * - start
     - ``.nodeset`` of the cell's nets from their switch-level levels and of the net between
       driver and cell at its start level

Under the trapezoidal rule with tightened tolerances, runs of INVx1_R and NAND2xp5_R with a
rising input stopped with "timestep too small" at the driver's input gate, which sits behind 10 to
15 ohm on the ideal source, after the source's edge. The PPA decks therefore take Gear
integration, which moved the delays of those runs by 0.004 % at most at the reference corner
(decks run by hand, 2026-12-21).

The kit's BUFx2_R holds two resistors of 1e-5 ohm on its inner net. With BUFx2_R as both driver
and cell, the operating point ended in NaN at 0.70 V, 25 C under KLU and under ngspice's own
solver, with or without nodesets. With those resistors at 0.05 ohm it converges, and the delay
moved from 21.38671 to 21.38675 ps (decks run by hand, 2026-12-21). Halved, the time-step limit
moves no delay of NAND2xp5_R by more than 0.2 % (``ppa_limit_halved_moves_no_delay_past_the_bound`` in
``tests/ppa.rs``).

A scenario is an input vector and an input whose flip flips the measured output, in both
directions, with no other input moving. An arc state of the library (an input and a side state)
gives two scenarios, the input rising and the input falling.

Figures
-------

.. list-table::
   :header-rows: 1

   * - figure
     - per scenario
     - per cell
   * - worst rise delay
     - cell input at half the supply to output at half the supply
     - largest over the scenarios with a rising output
   * - worst fall delay
     - the same
     - largest over the scenarios with a falling output
   * - leakage
     - mean cell supply power from 0 to 100 ps
     - mean over the scenarios
   * - internal energy
     - cell supply energy from 200 ps to 3 ns, less C·V² on a rising output; leakage stays in
     - mean over the scenarios
   * - area
     -
     - the kit's LEF width times the 0.270 µm row height

The output slew (20 % to 80 % of the supply) and the slew at the cell's input (at the library's
thresholds) are recorded with each scenario. ``build/measure/CORNER/ppa.csv`` holds the five
figures of each cell in seconds, watts, joules and square micrometres, and ``scenarios.csv``
each scenario's readings.

A delay can be negative, and the worst delay is the largest value, not the largest magnitude.
Every run is checked against its rails: the cell's input and output must sit within 10 % of the
supply of their expected levels at 100 ps and at 3 ns, so a run whose edge does not complete in
3 ns fails.

Library side
------------

The library's leakage and energy are weighted by the same scenarios, because the protocol weights
an input state by the number of scenarios that start in it. A plain mean over all states would
differ by up to 24 % on A2O1A1Ixp33 (design review R3).

.. list-table::
   :header-rows: 1

   * - figure
     - library side
   * - leakage
     - the ``leakage_power`` whose ``when`` is the scenario's start state, averaged over the
       scenarios
   * - internal energy
     - the ``rise_power`` or ``fall_power`` of the scenario's state arc, looked up bilinearly at
       the measured input slew and 2.5 fF, plus the end state's leakage over the 2.8 ns from the
       source's start to the end, averaged over the scenarios. Past a table's end the lookup
       follows the end interval, as OpenSTA does (BUFx8_R's load axis starts at 5.76 fF)
   * - worst delays
     - OpenSTA's timing of the written library with the same driver, source and load
       (``sta/ppa.tcl``)

The library's leakage is the power that the cell's devices draw from every terminal, so it holds
what the cell draws through an input held high. In the protocol that current comes from the
driver's supply, so the library reads a few per cent above the protocol in states with a high
input.

Floors
------

``shard study floors --cells FILE --vdd V --temp T`` runs the protocol twice, at the chosen
setting and with ``reltol=1e-4 abstol=1e-13`` added, and writes, for each flavour among the
cells, the largest difference of the leakage and of the internal energy over that flavour's cells
to ``models/asap7_floors.toml``, with the corner it was measured at. A floor of zero is refused,
and so is a floor read for a corner other than the one it was measured at. On the 33 cells at the reference corner
(``shard study floors --cells tests/cases/full_cells.txt --vdd 0.7 --temp 25``, 2026-12-23):

.. list-table::
   :header-rows: 1

   * - flavour
     - leakage floor pW
     - set by
     - internal-energy floor fJ
     - set by
   * - R
     - 0.0515
     - AOI22xp5_R
     - 0.000172
     - BUFx12_R
   * - L
     - 3.10
     - AOI22xp5_L
     - 0.000350
     - BUFx12_L
   * - SL
     - 20.5
     - AOI22xp5_SL
     - 0.000172
     - BUFx8_SL

The plan's recipe is ``reltol=1e-5 chgtol=1e-17`` with ``abstol=1e-13`` in
transients, but with reltol=1e-5, with or without chgtol=1e-17 or 1e-16, the PPA runs of
NAND2xp5_R with a rising input stopped with "timestep too small" at the driver's input gates
after the source's edge (0.70 V, 25 C), so the PPA floor run takes reltol=1e-4 and ngspice's
default chgtol. The transients take ``abstol=1e-13``, because 1e-15 stops every corner-entry
transient of AOI22xp5_R and XNOR2xp5_R at 0.70 V, 25 C (design review R25).
