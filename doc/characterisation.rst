Characterisation
================

``shard lib --direct`` measures every table of a cell at one corner with ngspice. The cell's
extracted netlist is read from the kit's ``.sp`` file, its parasitic subcircuits are flattened, and
a copy for ngspice is written into every run folder. Device names start with ``N`` so that ngspice
hands them to the OSDI model, and the ``W=`` and ``$X=``/``$Y=`` fields are dropped. The port order
is that of the cell's own ``.subckt`` line.

The function and the arcs come from a switch-level model of the flattened cell. Resistors are
shorts, capacitors are dropped, and every input vector is evaluated until the nodes settle. An arc
is an input, an output and a side state of the other inputs under which toggling the input flips
the output.

Corner
------

``deck::corner_part`` writes the supply sources, ``.temp`` and the solver options of every deck.
The solver setting is ``klu itl1=2000`` with no shunt (see :doc:`solver`). signoff's ``[spice] options``
carry the same setting, which a unit test compares.

A corner is named ``tt`` at the reference (TT, 0.70 V, 25 C) and from its values elsewhere, for
example ``tt_0p50v_0c`` and ``tt_0p375v_m40c``.

Arc bench
---------

``templates/arc.sp`` holds one arc state at one table entry. The side inputs are held by ideal
sources, the output carries the load, and the deck makes two ``tran`` runs from one netlist: in the
first the switching input rises, then ``alter`` turns its source into a fall and the second run
starts over. Each run begins at the DC operating point of its own input state, so no node carries
a charge that the other edge left on it. The ramp's full swing takes the table slew times the slew
derate, divided by the span of the slew thresholds, so that its 10 % to 90 % time is the table's
slew. Thresholds and derate are read from the shipped header of the flavour.

When both edges ran in one transient, the second edge started from the first edge's end state. A
node that the first edge leaves floating keeps its charge there: A2O1A1Ixp33_R input C with A1=1,
A2=1, B=0 at 640 ps and 0.36 fF rose in 62.61 ps with a 97.57 ps slew as a second edge, and rises
in 63.71 ps with 100.10 ps from its own operating point (the deck of commit 3050b80, and the same
deck split by hand into two runs, both run at the reference corner on 2026-12-21).

.. list-table::
   :header-rows: 1

   * - quantity
     - definition
   * - edge window
     - input ramp plus three times the expected output edge plus 70 ps times k, where the
       expected edge is 8 ps times the load over the cell's smallest load times k, plus a tenth
       of the slew for an output driven by a single stage (see :doc:`grid`)
   * - input source
     - each ramp written as 16 straight pieces, so its breakpoints hold the step inside the ramp
   * - time-step limit
     - a sixtieth of the expected edge, and for an output behind an inner stage a ninetieth of it
       and a sixteenth of the ramp, at least 0.2 ps, with a whole number of limits and a seventh between
       breakpoints; the four R buffers take twice this rule (see :doc:`grid`)
   * - run length
     - each run past its window by two limits and a seventh, off the step grid
   * - step count
     - three times the steps that the limit forces on the longer run, plus 5000, given to each run
       because ``reset`` drops it; a run that reaches it fails
   * - delay
     - input at its threshold to output at its threshold, each crossing found on its own, so a
       delay may be negative
   * - slew
     - output between the slew thresholds, divided by the slew derate
   * - internal energy
     - supply charge over the run's window as the deck's integrator holds it, times the supply,
       less the supply leakage of the two settled states' mean over the ramp and of the state that
       the run ends in after it, less C V\ :sup:`2` where the output rises
   * - pin capacitance
     - charge drawn from the input source over each edge window over the supply, the largest over
       the pin's side states, read at the reference slew of 20 ps (times k) and the smallest load

The time-step limit was a thirtieth of the edge and a quarter of the ramp in the first release,
capped at 2 ps times 0.70 V over the supply. A quarter of the ramp lost OAI211xp5_R and
A2O1A1Ixp33_R at 0.90 V, -40 C and a 10 ps slew (see :doc:`solver`). A thirtieth of the edge let
halving the limit move the output slew of XNOR2xp5_R and of every buffer by up to 0.557 %. Without
the supply cap, an edge estimate that grows with the input slew left the same outputs, which
switch in the time of their last stage, with about eleven steps an edge at 0.90 V, -40 C (0.85 %
when halved), so the slew term is kept only for single-stage outputs. Halving the limit must move
no delay or slew by more than 0.2 % or 0.08 ps, a tenth of the interpolation share, because a
delay near zero (NAND2xp5_SL at 0.90 V, -40 C reads 0.07 ps) has no meaningful relative change.
A quarter of the limit must move no internal energy by more than 5 % or the flavour's floor.
Internal energy is the small difference of the supply energy and C V\ :sup:`2`, so the supply
charge is integrated by the simulator itself: a current source in the deck follows the supply
current into 1 pF, and each step adds to its charge as the circuit's own capacitors take theirs.
ngspice's trapezoids of the supply current over the printed points move with the limit where the
circuit does not. BUFx4_R at 40 ps and 184.32 fF drew 130.151 fC by
the integrator at twice the rule, at the rule and at an eighth of it, and 130.227, 130.176 and
130.152 fC by the trapezoids, so its rise_power read 0.842 fJ at twice the rule against 0.789 fJ
(decks of the run cache run again by hand with the integrator added, 2026-12-23).
For a single-stage output the ramp term of the limit is replaced by breakpoints at every sixteenth
of the ramp, which bound the step inside the ramp without bounding it over the rest of the run. An
output behind an inner stage keeps the ramp term, because that stage switches as fast as a short
ramp at any load (see :doc:`grid`).

Every run is checked for plausibility: the input and the output must sit within 10 % of their
rails where each run starts and where its window ends, and the output at both places within 0.5 %
of the supply of its level in the ``.op`` of the same input state, so a run that started from a
wrong operating point fails. A leaky cell holds its output off the
rail: OAI211xp5_SL at 0.35 V, 125 C sits 2.0 mV above ground, 0.57 % of the supply, at every
window length.

Every deck starts each operating point from the switch-level levels of the cell's nets in that
run's input state, written as ``.nodeset`` lines. A net whose level differs between the two states
takes its value from the parameter ``flip``, which ``alterparam`` sets to 1 before ``reset`` and
the second run. Started from the first state's levels, the second operating point of A2O1A1Ixp33_R
input C at A1=1, A2=1, B=0 (640 ps, 0.36 fF, reference corner) took 2039 Newton iterations and
gmin stepping, against 5 for the first, and 30 % of the deck's analysis time (a deck of the
template of commit e59a74c with ``rusage everything`` added, run by hand on 2026-12-21). Under KLU an operating point started from zero converged to internal nodes at 1e16 V for
XNOR2xp5_L with A=1, B=0 at 0.55 V, 25 C, and the transient then aborted at its first step. A net
that floats or fights at switch level in either state gets no line.
A run that fails this, a failed measure or an ngspice error stops the command with the deck's path.
No value is filled in for a failed run.

The timing group of a side state carries its ``when`` and ``sdf_cond``. Each table of the default arc
of an input (``cell_rise``, ``cell_fall``, ``rise_transition``, ``fall_transition`` and both energy
tables) takes, at every entry and on its own, the largest value over the side states. Each table is
then the upper envelope of smooth tables, so it has no jump where two states' delays cross. A
transition taken from the state with the larger delay jumped there: XNOR2xp5_R input B at 0.35 V,
-40 C falls in 6225 and 6265 ps under its two states with transitions of 2134 and 592 ps. The
default arc's sense is ``non_unate`` where the states disagree.

Leakage bench
-------------

``templates/leakage.sp`` runs one ``.op`` per input state. The leakage is the power that the devices
of the cell take, summed over every device as the drain, source and gate currents (``ideff``,
``iseff`` and ``igtot`` of the OSDI model) times their terminal voltages, with the bulk current as
the remainder. The cell leakage is the mean over all states.

The leakage netlist is the cell's netlist with every resistance below 0.05 ohm raised to 0.05 ohm
(``netlist::RESISTANCE_FLOOR_OHMS``, which the PPA decks take too). With the kit's 1e-5 ohm and
0.031 ohm resistors the operating point of a state that leaks a few picoamperes turns on the
solver. A2O1A1Ixp33_R with every input high at 0.454 V, -12.7 C gave 1.546 pW under KLU and
1.970 pW under ngspice's own solver, and gives 2.016 pW and 2.032 pW on the floored netlist. The
transients keep the kit's values, which signoff simulates.

Every state is solved twice, and the two device sums must agree within 1 % of the larger or
0.02 pW, whichever is larger. The first solution is the value written.

.. list-table::
   :header-rows: 1

   * - solution
     - solver
     - start
     - netlist
   * - first, written
     - ``klu itl1=2000``, as every deck
     - ``.nodeset`` from the switch-level levels
     - floored
   * - second
     - ``itl1=2000``, ngspice's own sparse solver
     - the same levels
     - floored

A state whose second solution fails, or whose two sums disagree, gets no value. ``shard lib`` then
leaves the cell out of that corner's library and writes ``DIR/CORNER/CELL.left_out`` with each
such state, its values or its failed run, and both decks, and ``make merge`` skips the cell. A
failed first solution stops the command, as every failed run does. A second solution started from
zero under the sparse solver was tried on the 33 cells at the seven corners of the leakage report
and not taken. It settled NAND2xp5_R with A=B=1 at 0.469 V, 108.1 C with its output at -2e31 V,
which says nothing of the first solution, and five states missed the rule against two for the
start from the levels.

The sources' branch currents are no witness at these currents. The kit's model card sets no
source or drain sheet resistance, so BSIM-CMG puts 1 milliohm in series with every source and
drain (``rsgeo`` and ``rdgeo`` of 0.001 in the device listing), and currents through it are
resolved in steps of 2\ :sup:`-43` A (1.1e-13 A). For OAI211xp5_R with A2=A1=1, B=C=0 at the
reference corner the sources deliver 21.22 pW on the floored netlist and the devices take
20.85 pW. The device sum leaves nothing out. ``ideff``, ``iseff`` and ``igtot`` are the model's
whole terminal currents, with GIDL, GISL, junction and gate currents, the bulk remainder equals
the model's ``isub`` within 6e-25 A, and the resistors dissipate 1.1e-7 pW. With a copy of the
model card whose source and drain sheet resistances are 1 ohm, used only to find this, the device
sum, 0 V sources in series with every device terminal and the supply agree within 0.011 pW in
every state tried at 0.35 V, -40 C, 0.70 V, 25 C and 0.90 V, 125 C (diagnostic decks run outside
the project on 2026-12-22). ``device_leakage_agrees_with_the_sources_at_a_warm_corner`` in
``tests/measure.rs`` holds the device sum to 1 % of the sources in every state of OAI211xp5_R at
0.90 V, 125 C, where the steps are small against the leakage. At the reference corner the same
comparison misses in 4 of 16 states and is a listed miss.

At -40 C the two solutions of some states disagree by more than the rule, most of them states
with every input high, and tighter tolerances did not settle them. The runs and the states that
miss are in ``reports/leakage.md``. The supply's branch current is still read for
the energy bench, where the leakage over a window is a small correction.

``shard study leakage --cells LIST --corners V/T,...`` runs both solutions of every state, and the
first solution on the kit's netlist beside them, writes ``build/study/leakage/CORNER.csv`` and
prints the change and the disagreement per corner and flavour. With ``--floors FILE`` it writes
the largest disagreement of each flavour at each corner as the leakage floor, over the states that
met the rule.

Runs
----

Each run is ``ngspice -b`` in its own folder ``build/runs/KEY``, with ``set num_threads=1`` in
``.spiceinit``. KEY hashes the deck, the netlist copy, ``.spiceinit``, the model card, the OSDI
binary and the ngspice version, so a repeated run reads its result and a change in any of them
runs again. Results are written by rename. A rayon pool runs ``--jobs`` folders at once.

Liberty
-------

Each cell is written as a fragment ``DIR/CORNER/CELL.lib`` and each flavour's header as
``DIR/CORNER/header_FLAVOUR.lib``. The header gives the units, thresholds and slew derate read
from the shipped header, and the corner's ``nom_voltage``, ``nom_temperature``, ``voltage_map`` and
``operating_conditions``. A temperature outside -40 C to 125 C is marked as model extrapolation in
the library comment and the operating conditions' name. The index breakpoints come from the
committed grid (see :doc:`grid`), and the area from the kit's LEF. ``make lib`` joins the header, the
fragments and ``end.lib``, the library's closing, into ``build/lib/SAMPLE/CORNER/shard_FLAVOUR_CORNER.lib``.

Each table names a template of its own size (``delay_template_9x7``, ``energy_template_9x7``),
and the header declares one of each kind for every size among the flavour's cells in the committed
grid, timing and power axes both, so a header written with one cell serves every fragment of the
flavour. The tables carry their own breakpoints, so a template only fixes the size, which ABC
requires to match. The ``rise_power`` and ``fall_power`` tables of a cell whose grid has power
axes lie on those (:doc:`grid`, Insertion): every arc state is run at every entry of the power
axes, which hold the timing breakpoints, and the delay and transition tables take the entries on
the timing breakpoints.
