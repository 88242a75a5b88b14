Design review
=============

The design review of the plan took only the specification and the plan, worked concrete cases
through them before any design work, and reported faults with their failing cases. The plan was
fixed for each finding R1 to R14, and for R15, found by direct runs of the first release at the
extreme anchors. A second reading of the plan gave the cases S1 to S4, and the review that
followed the first release gave R16 to R20. R21 and R23 came from the review after the grid's
landings, and R24 from the same round. R28, R29, R32 and R33 came from the fourth round, on
leakage at low supply. S1, S2, S3, R6, R14, R16, R18, R20, R21, R23, R24, R28 and R29 were run
here, R1, R17 and R26 with the fit and the libraries from the model, R2, R3, R19 and R25 with the
PPA protocol, and S4 is reasoned from the plan. The change of the plan made with the index grid (P
rows) was reviewed by a reviewer who had only the specification and the changed plan, and so were
the plan of a change of the decks that was built and withdrawn (T rows), the change of the fit's
form and delay scale (F rows), and the change made with the library from the model (L and M
rows).

A row whose test or run is not built says so. Such a part has its own row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 32

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - The inversion points were placed near 0.40 V (SL) and 0.49 V (L), below the lowest anchor
       of 0.45 V. These figures were wrong. In the direct runs of the plan's later review (R17),
       INVx1 at a 40 ps edge and 2.5 fF has equal fall delays at -40 C and 125 C near 0.70 V (R),
       0.65 V (L) and 0.57 V (SL), where only 0.55 V and 0.70 V were anchors. That sweep has not
       been run here.
     - high
     - Anchors reach 0.35 V and one stands at 0.625 V. The inversion point is the supply where
       the delays at -40 C and 125 C are equal, reported with an interval from the fit's
       leave-one-anchor-out error, and a direct INVx1 sweep in 10 mV steps must cross inside it.
     - ``shard fit --flavours R`` writes the inversion report of every R delay table at the PPA
       point and sweeps INVx1_R directly in 10 mV steps across the interval (:doc:`fit`,
       Inversion). Every one of the 94 R delay tables inverts, the class medians lie at 0.569 to
       0.636 V, and INVx1_R crosses directly at 0.6836 V (rise) and 0.6921 V (fall), 29 to 30 mV
       below the model's intervals (0.712 to 0.734 V and 0.722 to 0.737 V), so the check misses
       and stands in ``spec:fit:inversion``. ``tests/inversion.rs`` finds a crossing between sweep
       points on synthetic curves in both orders of the temperatures. The L and SL sweeps wait for
       their models.
   * - R2
     - At -40 C the ``.op`` supply current of INVx1 comes in steps of 1.1e-13 A, so a floor taken
       as the difference of two tolerance settings is zero.
     - medium
     - The floor is the larger of the tolerance difference and the readout step.
     - ``shard study floors`` on the 33 cells at the reference corner wrote each flavour's
       floors to ``models/asap7_floors.toml`` (R: leakage 0.0515 pW, internal energy 0.000172 fJ;
       :doc:`measure`, Floors), and ``a_zero_floor_is_refused`` in ``tests/ppa.rs`` refuses a zero
       floor. INVx1_R and BUFx2_R read the same PPA leakage to the printed digit at both settings,
       so the leakage floor is set by another cell. The readout step is not added to the floor,
       and the floors of the other corners are not measured (``spec:floors``).
   * - R3
     - The PPA leakage of A2O1A1Ixp33 weighted by scenarios is 84.6 pW against a plain mean of
       68.4 pW, and the PPA energy includes leakage over its window.
     - medium
     - The library side is weighted by the same scenarios and adds leakage over the PPA window.
     - ``shard measure`` on the eleven R cells and AOI22xp5_SL (``reports/ppa.md``). For
       A2O1A1Ixp33_R the protocol reads 60.13 pW, the scenario-weighted library 62.21 pW and the
       library's plain mean 49.69 pW. ``library_figures_weight_each_scenario_by_its_states`` and
       ``worst_delay_is_the_largest_of_each_edge_in_either_order`` in ``tests/ppa.rs`` test the
       weights with unequal state values and the worst, each in both orders.
   * - R4
     - A single side-state arc that misses cannot be left out, because the default arc must stay
       the slowest state and a missed delay cannot be pending.
     - medium
     - The unit left out of a library is the whole cell at that corner.
     - The arc-finder fault (``tests/faults/arc_drop.patch``) is planted. signoff's ``arcs`` does
       not catch it, because it judges the default arc against the states of the library's
       ``when`` groups only (``shard:faults:arc_drop`` in ``signoff/pending``). The own check
       ``tests/default_arc.rs`` stands in and fails the patched library on the value (7.127 ps
       against 12.125 ps). No cell has missed yet, and the unit test of removal is to come.
   * - R5
     - A swapped supply and temperature rebuilds everything at 25 V, where measures fail, so the
       fault ends in a crash.
     - high
     - One function, ``deck::corner_part``, writes supplies, temperature and solver options of
       every deck. The fault writes INVx1_R's leakage deck alone and compares one ``.op`` value.
     - ``deck::tests::corner_part_carries_supply_and_temperature``. The fault
       (``tests/faults/deck_swap.patch``) is caught by ``tests/leakage.rs``, which reads the
       leakage past the rail check: 2.51 W against the committed 35.4 pW.
   * - R6
     - Internal energy changes sign within one table, so its logarithm is undefined.
     - high
     - Internal energy is fitted on a linear scale, (E - E_ref) / E_arc with E_arc the table's
       mean magnitude at the reference corner.
     - ``shape::tests::an_energy_that_crosses_zero_between_anchors_is_fitted_linearly`` recovers
       an energy whose sign changes between anchors. On the R anchors no energy scale or basis
       meets the share (:doc:`fit`, ``spec:fit:share:energy``).
   * - R7
     - A cache key without the netlist copy and ``.spiceinit`` read stale results.
     - medium
     - The key hashes the deck, the netlist copy, ``.spiceinit``, the model card, the OSDI binary
       and the ngspice version.
     - ``changed_inputs_miss_the_cache`` and ``cache_hit_skips_ngspice`` in ``tests/ngspice.rs``.
   * - R8
     - A full re-proof after a deck change needed 373 minutes on 2 cores.
     - high
     - Anchors on a sub-grid, a fixed proof sample, fit and proof in separate releases.
     - Timing of each long run under ``taskset -c 0,1``. This release times ``.ci/run`` only.
   * - R9
     - CI counted no grid probes, no slow corners and a full rebuild for the deck fault.
     - high
     - Inserted breakpoints are chosen once and committed, CI runs no probes, and CI is held to
       45 minutes under ``taskset -c 0,1``.
     - ``.ci/run`` timed under ``taskset -c 0,1``. The committed grid is not chosen yet
       (``spec:grid``).
   * - R10
     - With the default solver BUFx4_R averaged 16.4 s a transient and A2O1A1Ixp33_R failed its
       operating point in the state A1=0 A2=1 B=1 C=0.
     - high
     - ``klu itl1=2000``, chosen from the timing in :doc:`solver`, is written by the corner
       writer and is signoff's ``[spice] options``. A run is bounded by a step count.
     - ``shard study solver`` on every cell in every flavour, table in :doc:`solver`: the state
       A1=0 A2=1 B=1 C=0 converges in every flavour at the four extreme anchors and the
       reference corner. ``deck::tests::signoff_simulates_with_the_same_options``.
   * - R11
     - A 2 % insertion rule added 21 points per table where none were needed, yet a grid chosen
       at 0.70 V missed by 5.5 % at 0.45 V, -40 C.
     - medium
     - Points are inserted against 2 % or 0.80 ps at the reference corner, the slowest anchor
       (0.35 V, -40 C) and the fastest (0.90 V, -40 C), in reference terms so that they scale
       with k (see R20 for the shares).
     - ``shard grid insert`` on the 33 cells, one round committed in ``models/asap7_grid.toml``,
       judged by ``shard grid check`` in ``reports/grid.md``. Centres that still miss stand in
       ``signoff/pending`` (``spec:grid:centres``). ``interp`` unit tests off the grid in both axes
       and in the last interval, with cases just past 2 % and 0.80 ps.
   * - R12
     - A converged ``.op`` put an inverter's output at 0.90 V on a 0.85 V supply.
     - low
     - Every run checks inputs and outputs within 10 % of their rails before and after each edge,
       and each edge window must end with the output within 0.5 % of the supply of its level in
       the ``.op`` of the same state. The rail is not the reference because OAI211xp5_SL at
       0.35 V, 125 C holds its low output at 2.0 mV, 0.57 % of the supply.
     - ``rails_on_a_divider`` in ``tests/ngspice.rs``,
       ``characterise::tests::settle_limit_around_the_op_level``.
   * - R13
     - A time-step limit of a tenth of the input slew aborted on AOI22xp5_R at 0.70 V, -40 C, and
       Gear read 34.8 ps against 41.0 ps.
     - high
     - The limit is a sixtieth of the expected output edge, at least 0.2 ps, with the edge
       scaled by k and no cap by supply (R18). An output behind an inner stage takes a
       ninetieth and at most a sixteenth of the input ramp. Every ramp is written as sixteen
       straight pieces, whose breakpoints hold the step inside it. Halving must move no delay
       or slew by more than 0.2 % or 0.08 ps. A quarter and then an eighth of the ramp lost
       steps inside short ramps into large loads, and an edge estimate that grew with the input
       slew moved the output slew of the buffers and XNOR2xp5 by up to 0.85 % when halved (see
       :doc:`characterisation`).
     - ``shard study timestep --whole-grid`` on every entry of every arc state of the 33 cells
       at the reference corner, 0.35 V, -40 C and 0.90 V, -40 C, worst 0.72 of the bound
       (:doc:`grid`), and on four entries of every arc state at the reference corner and the four
       extreme anchors. ``make timestep`` in CI at the reference corner on four entries of every arc
       state of the eleven R cells.
   * - R14
     - Delays go negative (AOI22xp5_SL at 0.90 V, 320 ps, 0.36 fF), so a measure that waits for
       the output after the input misses them.
     - high
     - The delay measure finds input and output crossings independently. The fit takes every
       delay on one scale, the logarithm of the delay plus the ramp's time to the input threshold
       over k (R16), which is positive where the delay is negative, so no arc needs a linear scale.
     - ``negative_delay_is_measured`` in ``tests/measure.rs``.
       ``shape::tests::a_negative_delay_at_an_anchor_is_fitted_on_the_shifted_scale`` and
       ``fit::tests::a_crossing_before_the_ramp_starts_is_refused``.
   * - R15
     - ``klu itl1=500``, chosen at 0.70 V and 0.35 V, -40 C on arc transients, fails the leakage
       ``.op`` of AOI22xp5_R with every input low at 0.35 V, -40 C, and signoff's own logic bench
       of the same cell at 0.90 V, -40 C.
     - high
     - A solver setting must converge on every bench, the project's and signoff's, at the four
       extreme anchors. ``klu itl1=2000`` does, with the time-step limit of R13.
     - ``shard study solver`` at the four extreme anchors and the reference corner, table in
       :doc:`solver`. ``signoff run signoff/shard-extremes.toml`` on the R sample written by
       ``shard lib --direct`` at the four extreme anchors, summary in ``reports/extremes.md``.
   * - R16
     - A fixed slew axis covering 0.35 V needs 10,240 ps (OAI211xp5_R rises in 9.6 ns at 23.04 fF,
       0.35 V, -40 C). At 0.90 V those edges give delays of -132 ps (INVx1_R), and the extended
       points cost about 2.5 s a transient against 0.68 s.
     - high
     - The axis is scaled per corner by the flavour's k(V, T), measured at the 24 anchors as a
       fixed point and carried between them by a spline in supply and a parabola in temperature.
       The load axis is the same at every corner.
     - ``shard grid k`` on the 33 cells, k and the slowest slew against each anchor's axis in
       :doc:`grid` (k of R is 12.59 at 0.35 V, -40 C and 0.650 at 0.90 V, -40 C).
       ``tests/grid.rs`` tests the interpolation off the anchors in both axes and in the last
       interval on values that all differ, and refuses a missing or garbled file. The fit's
       leave-one-anchor-out error at the sub-grid of every anchor and the committed model on the
       whole grid of the four extreme anchors, with the delay on the shifted time over k
       (:doc:`fit`).
   * - R17
     - Direct runs put INVx1's crossing of the -40 C and 125 C fall delays near 0.70 V (R), 0.65 V
       (L) and 0.57 V (SL), where the anchors were 0.55 and 0.70 V only. The difference moves by 6
       to 10 ps/V near the crossing, so the fit's share can move the point by 100 mV or more.
     - medium
     - An anchor supply at 0.625 V (and now 0.80 V). The point is reported with an interval from
       the leave-one-anchor-out error of the difference, and the direct sweep must cross inside
       it; ±20 mV is the goal.
     - The inversion report of ``shard fit`` (R1). With the 45 anchors the intervals are 22 and
       15 mV wide, inside the goal, but the direct crossing lies outside them, because the PPA
       point is between sub-grid entries and the interval holds only the error at the entries
       (``spec:fit:inversion``).
   * - R18
     - On the extended axis the reference corner costs 3.6 times as much per table, which
       brings CI to about 45 minutes, and an 8 by 5 sub-grid would take 36 CPU hours of anchors.
     - high
     - The scaled axis keeps every corner's edges near those of the reference, and the time-step
       limit follows the expected output edge times k with no cap by supply.
     - The cost table in ``reports/cost.md`` and ``.ci/run`` timed under ``taskset -c 0,1``.
   * - R19
     - The ``.op`` branch current comes in steps of 1.110223e-13 A; INVx1_R with A=1 at 0.35 V,
       -40 C reads three steps at -40 C and -39 C while its PMOS current moves 9.8 %.
     - medium
     - The library's leakage is the sum of the OSDI device currents, checked once against the
       branch current at a warm corner.
     - ``device_leakage_agrees_with_the_sources_at_a_warm_corner`` in ``tests/measure.rs`` holds
       every state of OAI211xp5_R to 1 % at 0.90 V, 125 C. At the reference corner the same
       comparison misses in 4 of 16 states, because the model's 1 milliohm source and drain
       resistances resolve branch currents in steps of 1.1e-13 A (:doc:`characterisation`), and it
       is a listed miss in ``signoff/pending``. The PPA protocol's leakage is the cell's mean supply power from its
       transient, as the reference paper defines it, and ``ppa_leakage_agrees_with_the_leakage_run``
       in ``tests/ppa.rs`` compares it with the supply current of the leakage ``.op`` within 2 %
       at the reference corner.
   * - R20
     - The shares 2 % or 0.75 ps and 3 % or 1.25 ps add to 2.05 ps between 37.5 and 41.7 ps,
       above the 2 ps bound.
     - low
     - 2 % or 0.80 ps and 3 % or 1.20 ps, both changing over at 40 ps.
     - ``interp::misses`` with cases just past 2 % and just past 0.80 ps, and the grid report.
       The fit's share is not built (``spec:fit``).
   * - R21
     - The second edge of a transient started from the first edge's end state, and a node that
       the first edge left floating kept its charge. A2O1A1Ixp33_R input C with A1=1, A2=1, B=0
       at 640 ps and 0.36 fF rose in 62.61 ps with a 97.57 ps slew as a second edge, and in
       63.72 ps with 100.09 ps from its own DC state. Over the CI library of commit 3050b80, 12
       of signoff's 168 state-arc grid items differed from the table by more than 1 %.
     - high
     - Each output edge starts from the DC operating point of its own input state, in a ``tran``
       run of its own. The deck holds both runs. Between them ``alterparam`` moves the nodesets to
       the second state, ``reset`` applies it, and ``alter`` turns the rising input into a falling
       one, so the netlist is read from disk once.
     - ``arc_deck_edges_follow_sense`` in ``src/deck.rs`` and ``settle_limit_around_the_op_level``
       in ``src/characterise.rs``, which fails a run that starts away from the ``.op`` level of its
       state. The tables against signoff's fresh runs before and after, per flavour, are in
       ``reports/tt_full.md``.
   * - R23
     - Twice the time-step rule of commit e1f3253 passed sixteen decks of R cells, but it moves
       the rise slew of A2O1A1Ixp33_L input C with A1=A2=B=1 at 0.35 V, -40 C, 1494.19 ps and
       17.28 fF by 1.75 of the halving bound, and six of that cell's ten arc states exceed the
       bound at that entry.
     - high
     - The multiple of the rule is set per cell, at the largest that the halving bound allows,
       tried at one and two: twice for OAI211xp5_R and the four R buffers, once for the other R
       cells, which missed at twice, and for every L and SL cell. On the damped decks of the
       withdrawn change below, BUFx12_R missed at twice (1.08 of the bound at the reference corner).
     - The halving tables in :doc:`grid`: the whole grid of all 33 cells at the four corners
       (reference, 0.35 V, -40 C, 0.90 V, -40 C and 0.90 V, 125 C; worst 0.81 of the bound in R,
       0.72 in L and SL), and four entries per arc state of all 33 cells at the same corners.
   * - R24
     - Leaving an end anchor out measures extrapolation. With a spline in 1/V per entry on
       INVx1_R at 25 C, leaving out 0.90 V misses the share at 96 of 117 entries and 0.35 V at
       all 117, while interior supplies miss at most once.
     - high
     - The basis is scored at the anchors from 0.40 to 0.70 V, and the end supplies are reported
       apart.
     - The fit study's tables give interior and end anchors apart (:doc:`fit`). On the eleven R
       cells the committed model's worst delay is 3.39 of the share at the interior anchors and
       21.31 at the ends.
   * - R25
     - The floor recipe's abstol of 1e-15 aborts transients: all 48 corner-entry transients of
       AOI22xp5_R and 16 of XNOR2xp5_R stop with "timestep too small" at 0.70 V, 25 C.
     - medium
     - The tightened run uses abstol=1e-15 in the leakage ``.op`` and 1e-13 in transients.
     - The PPA floor run could not take the recipe either: with reltol=1e-5, with or without
       chgtol=1e-17, and with reltol=1e-4 and abstol=1e-13 together, PPA runs of NAND2xp5_R and
       INVx1_R with a rising input stopped with "timestep too small" at the driver's input gate.
       It takes ``method=gear reltol=1e-4`` against the PPA setting ``method=gear``
       (:doc:`measure`, ``models/asap7_floors.toml``).
   * - R26
     - The self-check held its grid entry to the whole bound of 5 % or 2 ps, where lookup is exact
       and only the fit's 3 % or 1.20 ps share applies, so a model error of 3.7 % passed it and then
       met a between-point of signoff with 3.98 % of interpolation on top.
     - medium
     - The self-check holds its sub-grid entry to the fit's share and takes its off-grid entry at
       the state's worst centre from the grid check, held to the bound by bilinear lookup.
     - ``sub_grid_entries_are_held_to_the_fit_share`` and ``centres_are_held_to_the_bound`` in
       ``tests/library.rs`` test each threshold just past and just inside, with table and ngspice
       in both orders. ``make model-lib`` in CI writes the seven CI cells at both locked corners
       with every value within its allowance (worst 0.54), and signoff's ``arcs`` passes 997 of 997
       items (:doc:`library`, ``reports/model.md``).
   * - R28
     - A state that leaks a few picoamperes has no single operating point on the kit's netlist.
       A2O1A1Ixp33_R with every input high at 0.454 V, -12.7 C gives a device sum of 1.546 pW
       under KLU and 1.970 pW without it, and signoff read 2.037 pW.
     - high
     - The leakage ``.op`` reads the netlist with every resistance below 0.05 ohm raised to
       0.05 ohm, the floor of the PPA decks, written once in ``netlist``. The transients keep the
       kit's values.
     - ``resistance_floor_raises_only_what_lies_below`` in ``src/netlist.rs``. ``shard study
       leakage`` at the seven corners of ``reports/leakage.md``: that state now reads 2.016 pW,
       and 2.032 pW from its second solution.
   * - R29
     - A rule against the sources' sum refuses good values, because the branch currents come in
       steps of 1.11e-13 A. INVx1_R with A=1 at 0.35 V, -40 C reads 0.1041 pW from the devices
       under every recipe and 21 to 43 % more from the sources.
     - high
     - The witness is a second device sum, from ngspice's own solver started from the same
       levels, within 1 % or 0.02 pW. A state that fails gets no value, and the cell is left out
       of that corner's library and listed by name.
     - The rule's tests in ``src/leakage.rs`` just past each part in both orders and with a
       missing sum, and ``only_an_unconfirmed_leakage_state_leaves_a_cell_out`` in
       ``src/main.rs``. At the seven corners 2 of 1554 states miss, and at the 24 anchors 25 of
       5328, every one at -40 C (``reports/leakage.md``, ``signoff/pending``). The fit's test of
       a missing anchor value is not built (``spec:fit``).
   * - R32
     - A resistance floor taken into the transients would change the run key of every cached
       transient, and anchors run before the repair would carry values it forbids.
     - medium
     - The floor is taken in the leakage decks only, and the repair lands before the anchors
       are run.
     - ``only_the_leakage_netlist_is_floored`` in ``tests/leakage.rs``. The transients of the
       leakage report's corners ran before the change and were read back from the cache after
       it.
   * - R33
     - The repair was to be judged against the leakage that signoff prints, which reads branch
       currents at its own tolerances.
     - medium
     - It is judged by the witness rule and by the value of the failing state. signoff's figures
       are listed for information.
     - ``reports/leakage.md``.
   * - S1
     - The slew axis ends at 320 ps. INVx1_R at 11.52 fF and 40 ps gives an output slew of
       105 ps at 0.70 V, 301 ps at 0.45 V, -40 C and 1543 ps at 0.35 V, -40 C, so at the lowest
       anchors a next stage reads past the table.
     - high
     - The reference axis is extended by doubling to cover its own slowest output slew within
       max_capacitance (1280 ps in R, 640 ps in L and SL), and scaled per corner by k(V, T)
       (R16). Every library writes max_transition on every pin and max_capacitance on every
       output. A path check at 0.35 V, -40 C waits for whole paths.
     - The table of slowest slews against every anchor's axis in :doc:`grid`.
       ``low_supply_slew_stays_on_the_scaled_axis`` in ``tests/measure.rs`` runs the case at
       0.70 V, 0.45 V and 0.35 V, -40 C. ``tests/max_slew.rs`` has OpenSTA report a max-slew
       violation past the table and none inside. The path check is not built
       (``spec:review:slew-axis``).
   * - S2
     - Additive coefficients of internal energy are absolute, so interpolating them in
       ln(drive) for BUFx8 misses by about 33 %, and class medians mix units across sizes.
     - high
     - Linear-scale coefficients are normalised by a reference quantity of each cell, one scale
       per class, and the transfer is tested on held-out cells before the model form is fixed.
     - ``shard study fit`` carries the committed R model to BUFx8_R (ln(drive) between BUFx4_R and
       BUFx12_R) and to MAJIxp5_R (class medians), table in :doc:`fit`. BUFx8_R holds delay within
       the share at every anchor; MAJIxp5_R misses (``spec:review:coefficient-transfer``).
   * - S3
     - A 4 % interpolation error and a 3.7 % fit error together give 7.9 % at a between-point
       entry, and a proof that evaluates the fit's own spline never sees the bilinear error.
     - high
     - Interpolation is held to 2 % or 0.80 ps by the grid rule and the fit to 3 % or 1.20 ps,
       and off-grid proof points are judged by bilinear lookup in the written table.
     - ``shard grid check`` on the committed grid (``reports/grid.md``): after one round of
       insertion 856 centre values of 28 cells still miss, by up to 1.99 of the share
       (``spec:grid:centres``). The fit share and the proof are not built
       (``spec:review:error-budget``).
   * - S4
     - Every held-out corner below 0.50 V sits at an anchor temperature, so a temperature term
       wrong between anchors passes every row.
     - medium
     - At least two low-supply held-out corners move between anchor temperatures, for example
       0.375 V, -10 C and 0.425 V, 75 C, with the same bound.
     - Not built (``spec:review:temperature-heldout``). Reasoned from the plan, not simulated.

Change of the plan with the index grid
--------------------------------------

The index grid changed the plan in seven places: k as a fixed point with its interpolation, the
insertion rule and its choice of axis, the time-step limit relative to the expected edge with no
supply cap, the halving bound of 0.2 % or 0.08 ps, ``.nodeset`` from the switch-level levels,
the settle check against the ``.op`` level, and max_transition on every pin. One reviewer with
only the specification and the changed plan worked concrete cases against it, with short
ngspice runs of the kit's cells on two cores. The findings and what was done with each:

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 47

   * - id
     - failing case
     - severity
     - outcome
   * - P1
     - signoff's own logic and arc benches carry the solver options but not the project's
       ``.nodeset``. BUFx2_L with A=0 at 0.50 V, 0 C put an inner net at -6.5e13 V and then
       lost every step, in the reviewer's bench without ``.nodeset``. Without ``.nodeset`` 2 of
       3,666 transient operating points and 6 of 5,328 ``.op`` failed, three of them silently.
     - high
     - Open. signoff's benches passed at the reference corner (33 of 33) and at the four
       extreme anchors in this release. The locked corners are not built, and a signoff bench
       that fails there will stand under a ``tool:`` row. The project's ``.op`` rail check stops
       a node far off its rail only at the outputs (``spec:runs:op-nodes``).
   * - P2
     - ``.nodeset`` lowers the failure rate but does not guarantee convergence: the leakage
       ``.op`` of OAI211xp5_R with A1=A2=1, B=C=0 at 0.45 V, -40 C failed ("singular matrix")
       when its inputs were written ``0.45`` instead of ``0.450000``.
     - medium
     - Open (``spec:runs:op-nodes``). The project writes every supply with six decimals, and
       the solver study at the four extreme anchors converged every ``.op``.
   * - P3
     - The expected edge of 8 ps times the load over the smallest load times k overestimates
       some edges about three times, so halving at the largest slew and load moved the rise
       slew of XNOR2xp5_SL (input B, A=1) by 0.23 % at 0.70 V and at 0.90 V, -40 C and of
       BUFx12_SL at 0.35 V, -40 C by 0.201 %.
     - medium
     - Since commit e1f3253 an output behind an inner stage takes a ninetieth of the expected
       edge. The entry of the last slew and load is one of the four that
       ``shard study timestep`` halves for every arc state. XNOR2xp5_SL there moves by 0.06 % at
       the reference corner and BUFx12_SL by at most 0.12 % at the three corners (:doc:`grid`).
   * - P4
     - Agreement under halving is not convergence: AOI22xp5_R at 0.35 V, -40 C, 62.9 ps,
       23.04 fF reads 2732.2 ps at limits of 107 and 54 ps against 2743.7 ps at 1.2 ps.
     - low
     - Since commit e1f3253 the input ramp is written as sixteen straight pieces, and the ramp
       term of the limit is kept only for outputs behind an inner stage. At this entry (input A1,
       A2=1, B1=B2=0) the pieces give a delay of 2743.85 ps at a limit of 107 ps, 2743.80 ps at
       54 ps and at 1.2 ps, and 2743.77 ps at 4.9 ps, in decks of that rule run by hand with the
       limit changed. The 2732.2 ps came from a short ramp crossed by a few long steps, which
       the breakpoints of the pieces prevent. Without the ramp term, the inner stage of BUFx12_SL
       moved by 0.25 % when halved at 5 ps and 368.64 fF, so outputs behind an inner stage keep it.
   * - P5
     - The insertion rule judges each side state, but the library writes the default arc as the
       worst state at each entry. XNOR2xp5_R input A at 0.35 V, -40 C: bilinear on the worst
       state gives 502.1 ps at a centre whose true worst is 490.7 ps (1.16 of the share), while
       each state alone is within 0.04 of it.
     - medium
     - Since commit 7b9d374 the rule forms every default arc from the states' grid and centre
       runs as the library does and judges it. On the committed grid that adds 572 misses, 48
       of them delays (worst 1.32 of the share) and 524 transitions (worst 65.55), because a
       default transition is taken from the slowest state and jumps where two states' delays
       cross (``reports/grid.md``). Default transitions choose no split since commit 9a72782,
       and stand in ``signoff/pending`` (``spec:lib:default-transition``). The review's figures
       were not reproduced exactly: the nearest centre reads 587.6 against 574.8 ps.
   * - P6
     - The plan's grid-choice row (25,000 transients, 3.5 CPU hours) is far below the runs that
       the changed rules need, and BUFx12_R at 0.35 V, -40 C, 16.1 ns, 5.76 fF takes 20.9 s a
       transient.
     - medium
     - Measured: round one took 43,287 runs, round two 87,717, and judging round two's choice
       would take 136,116. The cost table is in ``reports/cost.md``.
   * - P7
     - The number of k passes was not bounded, and the plan did not say which k is written.
     - low
     - At most eight passes, then an error naming the corner. The measured k is written, within
       1 % of the k tried.
   * - P8
     - The rule's second difference is ambiguous on the doubling axes, and misses left after the
       last round had no outcome.
     - low
     - The divided second difference on the non-uniform axis is used. Misses left stand in
       ``signoff/pending`` by name (``spec:grid:centres``).

Change of the plan with the coarser tail
----------------------------------------

The plan of a change of the decks was reviewed, and the change was built at commit cabdc6e,
measured and withdrawn. The reviewer read the plan only, not the built code. Each run was to hold
the time-step limit past the end of its input ramp and until its output had settled within
0.2 % of the supply of its end level, then resume to its window end at ngspice's own limit of a
fiftieth of the run, and the project's decks were to damp the trapezoidal rule with ``xmu=0.48``.
One reviewer with only the specification and the changed plan worked concrete cases against it,
with 37 ngspice runs of the kit's cells on one core, on 2026-12-21. The plan it read had no stop
at the ramp end and put the damping into signoff's runs as well. The findings and what the built
change did with each:

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 47

   * - id
     - failing case
     - severity
     - outcome
   * - T1
     - A ``stop when`` stays armed after ``resume`` and fires again at the next point, so a run
       never reaches its window end (BUFx8_L, 0.70 V, 25 C, 20 ps, 2.88 fF).
     - high
     - Every stop was deleted (``delete all``) before the run resumed, and the step bound was
       given again, which a unit test counted.
   * - T2
     - ``nostepsizelimit`` is a shell variable and stays set into the second run, which then
       steps at a fiftieth of the run through its edge (slew +25 %).
     - high
     - ``unset nostepsizelimit`` before each ``tran``, tested as T1.
   * - T3
     - A first run that ends before its settle stop fires leaves that stop armed, and it fires at
       the second run's first point (slew +15.7 %).
     - high
     - Covered by T1: the stops of each run were deleted after it whether or not they fired,
       and ``reset`` drops them as well.
   * - T4
     - The deck cannot tell which stop fired, and a resumed run that the step count had stopped
       ran its edge at steps of up to 4.4 ps.
     - medium
     - The deck resumed only while the run held fewer points than the step bound, given again as
       an absolute count after each delete, so a run stopped by the bound failed at its
       end-of-window measures (a hand run with a bound of 300 points, 2026-12-21).
   * - T5
     - ngspice printed "doAnalyses: Too many iterations without convergence" on an ordinary stop
       in the reviewer's runs; a parser that lets it through also hides a real failure.
     - medium
     - The log reader passed an interruption only where it directly followed a planned stop and
       "pause requested". That message was not printed by any run of the change's flow.
   * - T6
     - The output of BUFx8_L at 320 ps and 0.72 fF settles at 297 ps while its input ramp runs to
       420 ps, and the coarser tail then holds 25 % of the pin charge (moved by 0.155 %).
     - medium
     - Each run held the limit past the end of its ramp first, a limit and a seventh after it,
       because a stop on the ramp's own breakpoint moved the pin charge of OAI211xp5_R input A2 at
       0.35 V, -40 C, 62.97 ps, 8.64 fF by 0.68 %. The tail check judged the pin charge of both
       edges as well as the supply charge.
   * - T7
     - A relative bound of 0.2 % is ill-conditioned on the small supply charge of a falling
       output (A2O1A1Ixp33_L at 0.35 V, -40 C: 1.04e-17 C against 8.17e-15 C for the rise).
     - medium
     - The check allowed the larger of 0.2 % and what halving the held run moved the charge by,
       and counted the edges over 0.2 % apart. The floors per quantity class are not built
       (``spec:floors``).
   * - T8
     - With the damping in signoff's fresh runs as well, its reference carries the same bias and
       is no longer independent. The damping adds a first-order error (BUFx8_L at 20 ps,
       2.88 fF: delay -3.9 fs at a 0.2 ps limit against +0.2 fs undamped).
     - medium
     - signoff's ``[spice] options`` stayed ``klu itl1=2000``, undamped, and only the project's
       decks carried ``xmu=0.48``.
   * - T9
     - A leaky output that settles off the rail never comes within 0.2 % of it (A2O1A1Ixp33_SL at
       0.35 V, 125 C: 1.09 mV), so its run gets no coarser tail.
     - low
     - Not changed. Such a run was correct and only cost more.
   * - T10
     - The damping takes about 29 steps to cut the ringing tenfold, and the reviewer's own deck
       of A2O1A1Ixp33_L (A1=A2=1, B=0) did not show the 11 % that this change quotes (0.014 %
       undamped).
     - low
     - The tail check ran on every entry that the halving study ran, whatever the damping.

The built change was measured on 2026-12-21 with ``shard study timestep --whole-grid``, which ran
each entry with the tail, at half the limit and held at the limit to its end. At the reference
corner (binary of commit cabdc6e) every delay and slew of the eleven R cells was within the halving
bound, and the tail moved no supply or pin charge by more than its bound except three near-zero
supply charges of XNOR2xp5_R input B at A=0, 160 ps (1.4e-20 C of 2.6e-18 C, 2.4 times the bound).
BUFx12_R at twice the rule missed halving once the decks were damped (fall slew at 1280 ps,
368.64 fF: 265.560 against 264.987 ps, 1.08 of the bound, 0.76 undamped), so it was moved to the
rule. The R sample took 913 time points a transient against 1266 on the decks of commit 68fcc47
and 1400 on those of commit e1f3253 (``shard study cost``), and CI took 921 s under
``taskset -c 0,1``. At 0.35 V, -40 C (the same study with the first stop a limit and a seventh
after the ramp end) every delay and slew was within the halving bound (0.97 at most), but the tail
moved 181 charges of nine of the eleven cells past their bound: pin charges by up to 1.0 %
(BUFx4_R at 503.78 ps, 92.16 fF: -0.160862 against -0.162535 fC), and the supply charges of
OAI211xp5_R input A2 at A1=0, B=1, C=1 by up to 6.8 % (0.017979 against 0.019289 fC at
12090.6 ps, 4.32 fF, 15.5 times the bound). In three decks of that arc (commit cabdc6e) run by
hand with settle thresholds of 0.02 % and 0.002 %, the supply charge read 1.5 % below to 0.6 % above the held run
at 0.02 % and -0.02 % to +0.42 % at 0.002 %, with no trend towards it. Each stop and resume changes
the step sequence, and the source currents of the trapezoidal rule, damped or not, integrate to a
charge that moves with every such change by more than 0.2 % at the cold low-supply corner. The
change was withdrawn, and the decks are those of commit 68fcc47 again.

Change of the plan with the fit
-------------------------------

The fit changed the plan in four places: the delay is scaled by the shifted time over k, the model
is a few shapes of the corner learned from the anchors with coefficients per sub-grid entry, pin
capacitance and leakage take shapes of their own, and the study scores internal energy, capacitance
and leakage against shares of their own with the reference corner never left out. One reviewer with
only the specification and the changed plan worked concrete cases against it, on the project's R
anchor tables and with short ngspice runs of the kit's R netlists on two cores (INVx1_R tables at
the two locked corners and six proof corners, one entry of nine arc states at 0.425 V, 75 C,
0.80 V, 100 C and 0.375 V, -10 C, and a 72-run inversion sweep of INVx1_R). The findings and what
was done with each:

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 47

   * - id
     - failing case
     - severity
     - outcome
   * - F1
     - Leaving one anchor out never tests the temperature parabola, because the other two
       temperatures at that supply stay anchors. At the proof corner 0.425 V, 75 C, on the last
       sub-grid slew and the smallest load, MAJIxp5_R input B (C=1, A=0) rises in 366.7 ps in the
       model against 322.4 ps direct (+13.7 %), A2O1A1Ixp33_R input A2 is +11.3 % and INVx1_R
       +5.4 %, while the same INVx1_R entry at 0.425 V and each anchor temperature is within 0.1 %.
     - high
     - Not fixed here. A fourth anchor temperature that no held-out corner uses at every supply up
       to 0.55 V, and a score that leaves a temperature out, change the anchor set
       (``spec:fit:temperature``).
   * - F2
     - The linear energy scale misses at both locked corners: INVx1_R energy_rise at 1280 ps and
       46.08 fF is +14 to +16 % at 0.80 V, 100 C and -9.5 % at 0.50 V, 0 C (2314 ps, 2.88 fF) at
       every rank. ln(E / E_ref) on the entries that keep one sign brings these within 0.5 %, and
       the energy share of 3 % of the table's mean magnitude allows 21 % at a small entry.
     - high
     - Not fixed here. One scale for every arc must stay, so that a held-out arc needs no anchor
       values to choose it, and a scale that is logarithmic away from zero and linear near it was
       not studied (``spec:fit:share:energy``).
   * - F3
     - Class medians do not carry MAJIxp5_R even at the anchors: input B (C=1, A=0) rises in
       438.5 ps against 516.7 ps at 0.50 V, -40 C (-15 %) and 54.1 against 39.3 ps at 0.70 V,
       125 C (+37.5 %), up to 12 times the bound, while the best single donor arc stays within
       1.05 times it.
     - high
     - Measured by ``shard study fit`` (:doc:`fit`, Held-out cells). Donors chosen by the
       likeness of their reference tables are not built (``spec:review:coefficient-transfer``).
   * - F4
     - BUFx8_R interpolated from BUFx4_R and BUFx12_R entry by entry misses energy_rise by -16.7 %
       at 0.50 V, -40 C, 2210 ps, 5.76 fF, because BUFx4's loads are half of BUFx8's per unit
       drive. Matching entries at equal load per unit drive gives 1.6 %.
     - medium
     - Measured by ``shard study fit`` (195 energy values of BUFx8_R past the share). Matching by
       load per unit drive is not built (``spec:review:coefficient-transfer``).
   * - F5
     - AOI22xp5_R with every input high is unconfirmed at 7 of the 8 -40 C anchors. Deleting the
       same anchors from the 67 complete leakage states gives cold errors up to 68 to 230 % over
       ranks 3 to 10, and the real state at 0.90 V, -40 C reads 3.97 pW at rank 3 and 11.90 pW at
       rank 6.
     - medium
     - Not fixed here. Shapes are learned from complete states only. A state fitted without
       several anchors of one temperature is listed with its ``fitted_without`` anchors, and its
       values near them stand in ``spec:fit:share:leakage``.
   * - F6
     - The model puts INVx1_R's inversion point (40 ps, 2.5 fF) at 0.727 V against 0.692 V from a
       direct 10 mV sweep, with every delay used within 1.4 %, because that point lies between
       sub-grid entries. An interval from leave-one-anchor-out there is about 60 mV wide.
     - medium
     - For the inversion issue: find the point by direct bisection at the PPA point, with the
       model used to flag inversion and bracket the search (``spec:fit:inversion``).
   * - F7
     - At rank 10 a file of shortest round-trip numbers passes 1 MB, and the model gives back every
       anchor table to about 0.03 %.
     - low
     - The file is written at six significant digits and is 803 kB at the committed ranks;
       ``tests/fit.rs`` holds it under 1 MB. The ranks stay, because rank 10 has the fewest
       interior delay misses of the ranks tried (:doc:`fit`).
   * - F8
     - Near-equal singular values (delay 10 against 11 differ by 8 %) let the learned span turn by
       up to 74 degrees when one anchor is left out, and medians of coefficients then depend on
       that turn.
     - low
     - Not changed. Leaving an anchor out scores the model learned without it, as the plan
       defines the score, so a span that turns is part of what is scored; the singular-value gap
       and the turn are not reported. Medians of coefficients also depend on the basis within the
       span (F3).

The reviewer found sound: INVx1_R delay and slew on the whole sub-grid at both locked corners
within 0.55 of the bound at ranks 6 to 10, the division by k, the reference corner never left out,
and the held-out cell's absence from the shapes (under 1 % change).

Change of the plan with the library from the model
--------------------------------------------------

Writing the locked corners from the first R model changed the plan in three places: leakage has
corners of its own at six temperatures with a spline in 1/T, the anchors stand at five
temperatures and nine supplies with a spline in T, and the library's self-check judges every
leakage state, with a library that would lack the mapping pair not written at all
(:doc:`fit`, Temperatures and leakage corners; :doc:`library`, Self-check). Each of two reviewers
had only the specification and the changed plan. The first reviewed the leakage corners and the
leakage check as first proposed, on the eight first supplies (L rows), with two runs of ``shard
study leakage`` on two cores: the eleven R cells at 17 supplies and 21 temperatures from -55 to
150 C, and six cells of the L and SL flavours at 10 supplies and 13 temperatures. The second
reviewed the whole change (M rows), with direct tables of INVx1 in the three flavours and of
NAND2xp5_R and BUFx2_R at 0.35 V, carried through the change's splines entry by entry, and
``shard study leakage`` on 24 cells at six corners, in about 16 minutes on two cores.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 47

   * - id
     - failing case
     - severity
     - outcome
   * - L1
     - At 0.50 V, 0 C the two leakage solutions disagree for AOI22xp5_R with every input high
       (3.625 against 3.685 pW) and MAJIxp5_R with every input high (4.493 against 4.578 pW), so a
       check that leaves out every unconfirmed state drops both cells' timing from the locked
       corner. At or below 10 C the R states disagree at up to 19 % or 0.75 pW, and L at up to
       5.1 %.
     - high
     - A state whose two solutions both ran is judged against each of them and must lie within the
       allowance of both; only a failed second solution leaves the cell out. A re-solve at
       tightened tolerances is not built.
   * - L2
     - The 0.70 to 0.90 V gap misses 5 % at 49 held-out values (0.80 and 0.85 V at -40 to -25 C,
       worst +6.9 %), and 0.375 V, -40 C at +5.1 % (A2O1A1Ixp33_R).
     - high
     - 0.80 V is an anchor supply of every kind, and so of the leakage corners. 0.375 V is not
       added; what the fit's leave-one-out and the self-check find there is listed.
   * - L3
     - Coefficients per input state carry no rule to an unseen cell: the flavour median of each
       state's leakage against the reference corner misses 62 of 74 R states by more than 5 % at
       0.80 V, 100 C (worst -67 %, OAI211xp5_R with every input low), and 36 of 36 in L and SL.
     - high
     - Not built here. The proof of unseen cells, where class coefficients of leakage are
       measured, is open (``spec:proof:function``, ``spec:proof:size``).
   * - L4
     - Outside -40 to 125 C the spline in 1/T continues along its end slope and misses 5 % at 558
       of 1,080 R values at -55 C (worst -31.1 %, BUFx4_R A=0 at 0.35 V), and 97 R solutions
       failed there; at 150 C 13 values miss (-8.1 %).
     - medium
     - Such a corner is written with the extrapolation flag, and its self-check leaves out each
       cell whose leakage misses. No direct value is written in a library from the model.
   * - L5
     - The absolute part of 0.02 pW is 16 % of INVx1_R A=1 at 0.375 V, -40 C (0.122 pW) and wider
       than 5 % at 82 R values; the specification asks for a class floor from a run at tightened
       tolerances.
     - medium
     - 0.02 pW stays: the R flavour's measured leakage floor is 0.0515 pW, so the check is the
       stricter of the two.
   * - L6
     - The study that chose the six temperatures scored 0 C and 100 C, the locked corners' own
       temperatures. Without them the same choice follows: five temperatures miss at 249 of 6,241
       values, six at 1 of 5,673 (+5.2 %).
     - low
     - Stated in :doc:`fit`.
   * - L7
     - A spline through 48 values per state would store anchor values, which the plan rules out.
     - low
     - The leakage model keeps shapes learned over the states and eight coefficients per state;
       no anchor value is stored (:doc:`fit`, Model).
   * - M1
     - Carried entry by entry through the change's splines, INVx1_R at 0.35 V, 100 C, last slew,
       smallest load reads 535.8 ps against 495.7 ps direct (+8.09 %) and NAND2xp5_R B cell_rise
       +7.16 %, and at 0.375 V, 125 C INVx1_R -9.04 %, because ln of the last slew is a parabola in
       T, which a spline in T misses by 0.77 % at 100 C, and the 0.625 s shift magnifies it.
       Dividing the shifted time by the known k first leaves 1.11 % along T and 3.05 % along V
       (0.375 V, -40 C).
     - high
     - The model already scales the delay as the shifted time over k (:doc:`fit`, Scales). The
       self-check of libraries from the model, with the binary of commit f644e29, held INVx1_R and
       NAND2xp5_R at 0.35 V, 100 C and 0.375 V, 125 C within 0.97 of their allowances, the worst at
       table centres; at 0.375 V, -40 C INVx1_R's worst centre missed by 1.34 of the bound.
   * - M2
     - The locked corners were used to choose -10 C, 75 C and 0.80 V, so they no longer test
       unseen conditions for that choice.
     - high
     - Recorded in :doc:`fit` and in ``spec:proof:corners``: the proof's held-out corners are to be
       fixed by rule before any further choice.
   * - M3
     - Leaving out 75 C opens a 100 C gap, so the left-out error (1.29 of the share for INVx1_R at
       0.35 V) overstates the error between anchors (at most 0.37 at 50 C and 100 C).
     - medium
     - The score stays as the plan defines it, and an anchor is not added on it alone; the
       self-check at every written corner and the proof judge the model between anchors.
   * - M4
     - When INVx1 alone misses, the whole corner's library is not written, and signoff sees no
       cell there.
     - medium
     - Kept, because a library from the model holds no direct table. Each cell's self-check stays in
       ``self_check_FLAVOUR.csv`` and each cell left out has its own pending row; at 0.35 V, -40 C
       this left the eleven-cell sample without a library (``reports/model.md``).
   * - M5
     - A disagreeing state must lie within 5 % of both solutions: AOI22xp5_R with every input high
       at 0.80 V, -40 C (5.973 and 5.604 pW) leaves 5.675 to 5.884 pW, and past a disagreement of
       10.5 % no value passes.
     - medium
     - Kept, so no allowance is widened; such a cell is left out and listed. A third solution at
       tightened tolerances is not built (``spec:leakage:witness:anchors``).
   * - M6
     - The R anchors need about 70,100 transients, and three flavours about 17 CPU hours, while CI
       must write the models afresh within 60 minutes.
     - medium
     - CI writes the libraries afresh from the committed model and never runs the anchors. The 21
       new R corners took 1,191 s on 7 cores (:doc:`fit`, Cost).
   * - M7
     - The stored form and the file size are not given.
     - low
     - Shapes of 45 (leakage 54) values, ten or fewer per quantity, and coefficients per sub-grid
       entry; the R file is 811 kB (:doc:`fit`, Model).

Change of the plan with the internal-energy breakpoints
--------------------------------------------------------

Internal energy gained breakpoints of its own: power axes that hold the timing ones, cut along the
slew where bilinear lookup of ``rise_power`` or ``fall_power`` misses 5 % or the flavour's floor at
the reference corner, and floors measured per flavour (:doc:`grid`, Internal energy). The change
was built before this review. One reviewer had only the specification and the changed plan, and
reasoned on paper without runs.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 47

   * - case
     - finding
     - severity
     - resolution
   * - E1
     - An energy miss between breakpoints is written and listed, where a missed accuracy gate must
       fail CI and a missing arc be left out.
     - high
     - Kept: after three attempts the misses stand in ``signoff/pending`` with their figures, as
       the timing centres do (``spec:grid:centres``), and no arc is left out for them.
   * - E2
     - Energy is judged only at the reference corner, and the zero crossing of ``fall_power`` moves
       against the slew axis scaled by k at other corners.
     - high
     - Open and listed (``spec:grid:energy``): no floor is measured at another corner.
   * - E3
     - The model scales each reference entry, so it cannot move a zero crossing of ``fall_power``.
     - high
     - Open and listed (``spec:fit:share:energy``).
   * - E4
     - The floor comes from averaged PPA figures, and a single entry near zero may carry more
       numerical error than it, so some misses may be noise.
     - high
     - Open. No per-entry floor is measured; the misses are reported against the floor as the
       specification defines it (``spec:floors``).
   * - E5
     - The curvature estimates can send the error to the slew where it lies along the load.
     - medium
     - Seen: a second slew round on INVx1 and NAND2xp5 did not lower their misses. Load cuts were
       not run (``spec:grid:energy``).
   * - E6
     - The CI sample's energy runs may pass 60 minutes on 2 cores.
     - medium
     - Measured by ``.ci/run`` on a fresh clone (``reports/cost.md``).
   * - E7
     - Templates of two cells with one size and different breakpoints could clash when merged.
     - medium
     - Every table writes its own ``index_1`` and ``index_2`` and a template fixes only the size, and
       ``make map`` maps the CI libraries whose power tables are larger than their delay tables.
   * - E8
     - A power tool may add the default group to the ``when`` groups.
     - medium
     - Unchanged by this change; not checked.
   * - E9
     - A routine that forgets the load energy is linear in load, and bilinear lookup passes it.
     - medium
     - Caught elsewhere: the ``energy_load`` fault fails ``internal_energy_does_not_follow_the_load``.
   * - E10
     - The R and SL floors agree to three figures, which suggests print resolution.
     - low
     - Both differences are 0.00017 fJ between energies printed to six digits, so the floor sits at
       the measure's resolution at about 2.5 fJ; each floor names its cell.
   * - E11
     - The time-step study does not judge internal energy, a small difference of large charges.
     - high
     - Seen (BUFx4_R +6.5 %, from trapezoids of i(vdd)). The decks integrate the supply charge,
       and the study judges energy at a quarter of the limit.
