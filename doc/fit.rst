Fit
===

The voltage and temperature model of a flavour predicts every table of a cell at any corner of the
supported range from the same table at the reference corner (0.70 V, 25 C). It is fitted on 45
anchor corners by ``shard fit`` and committed as ``models/asap7_tt_vt_R.toml`` for the R flavour.
Every anchor is characterised on a fixed 6 by 5 sub-grid of each cell's committed index grid, so
the fit never extrapolates in slew or load, and an entry between sub-grid points is carried by the
model's slew and load terms.

Anchors
-------

``models/asap7_anchors.toml`` lists the anchor corners and the sub-grid. A missing or unknown key,
an unknown flavour, a duplicate corner, a corner outside 0.35 to 0.90 V or -40 to 125 C, or an
anchor set without the reference corner is an error that names the file and line.

.. list-table::
   :header-rows: 1

   * - key
     - holds
   * - ``process``, ``flavours``
     - TT, and the flavours that the anchors serve (R, L, SL)
   * - ``sub_grid.slews``, ``sub_grid.loads``
     - breakpoints of each cell's shipped axes, counted from 1 (1, 3, 5, 6 and 7 of each)
   * - ``sub_grid.slew_axis_end``
     - adds the last point of the flavour's extended reference axis (1280 ps in R)
   * - ``[[corner]]`` ``vdd``, ``temp``
     - 0.35, 0.40, 0.45, 0.50, 0.55, 0.625, 0.70, 0.80 and 0.90 V at -40, -10, 25, 75 and 125 C
   * - ``leakage.temperatures``
     - -40, -25, -10, 25, 75 and 125 C, at which every anchor supply runs its leakage ``.op``
       only; they must rise and hold every anchor temperature

The slews are in reference terms, and each anchor runs them times its own k. A sub-grid point that
is not a breakpoint of the committed grid is an error, so every anchor run is the same deck as the
direct library's entry at that corner and is read from the run cache. The R sub-grid is 5, 20, 80,
160, 320 and 1280 ps by 0.36, 1.44, 5.76, 11.52 and 23.04 fF for AOI22xp5, OAI211xp5,
A2O1A1Ixp33, MAJIxp5, NAND2xp5 and XNOR2xp5, and by the same points of their own shipped axes for
INVx1 (0.72 to 46.08 fF) and the buffers (BUFx12_R 5.76 to 368.64 fF). Every arc state is run at every sub-grid entry, every input state is solved
twice for leakage, and pin capacitance is read where the direct library reads it (the reference
slew nearest 20 ps and the smallest load). A leakage state that the second solution does not
confirm at an anchor gets no value there, and the fit leaves that anchor out of that state and
lists it under ``fitted_without``. The 21 such states of the R cells are all at -40 C
(:doc:`characterisation`).

The committed R model was fitted on anchor runs whose decks summed the supply current by
ngspice's trapezoids, before the decks integrated the supply charge (:doc:`characterisation`).
The anchors were not run again, so the model's rise_power and fall_power keep that error, which
at twice the time-step rule reached 6.7 % of a buffer's rise_power (BUFx4_R at the reference
corner, 40 ps, 184.32 fF). OAI211xp5_R was run at twice the rule, which it no longer takes.

Leakage has 54 corners of its own, every anchor supply at each leakage temperature, of which the
45 anchors are a part. At the other nine only the two leakage solutions of every input state run,
so they add no transient (`Temperatures and leakage corners`_).

Scales
------

Each quantity has one scale for every arc, and the model gives the scaled value z at the corner.

.. list-table::
   :header-rows: 1

   * - quantity
     - z at (V, T) against the reference
   * - delay d
     - ln((d + 0.625 s_V) / k) - ln(d_ref + 0.625 s), where s_V = k s is the entry's slew at the
       corner and 0.625 s the ramp's time to the input threshold (50 %, slews read 10 to 90 %,
       derate 1, from the shipped header)
   * - slew, pin capacitance, leakage
     - ln(q / q_ref)
   * - internal energy E
     - (E - E_ref) / E_arc, where E_arc is the table's mean magnitude at the reference corner

The shifted time is positive where the delay is negative, and it is divided by k because the ramp's
own part of it is exactly k times the reference's. On a slow ramp that part is most of the time
(NAND2xp5_R at 0.70 V, 125 C falls 13.4 ps after the input's midpoint on a 1522 ps ramp), so an
interpolation of ln(d + 0.625 s) that misses ln k by 0.5 % misses the delay by 4.8 ps. With the
division the per-entry yardstick's worst leave-one-anchor-out delay fell from 5.91 to 3.04 of the
share, and its count past the share from 3211 to 325. Energy changes sign within a table and moves
its zero with the corner, so it is scaled linearly.

Model
-----

The scaled value of an entry at slew s and load c is a sum of shapes of the corner:

    z(V, T, s, c) = sum over i of beta_i(s, c) Phi_i(V, T)

The shapes of a quantity are shared by every entry of every arc state of the flavour. They are the
leading right singular vectors of the matrix of scaled values, a row per sub-grid entry (a pin and
edge, or an input state, for capacitance and leakage) and a column per anchor, each signed so that
its largest value is positive. A shape is zero at the reference corner, so the model gives the
reference table back there. Between anchors a shape is carried by a natural cubic spline in 1/V
through the anchor supplies at each anchor temperature, then by a natural cubic spline in T through
the five temperatures. The leakage shapes are columns of the 54 leakage corners instead, carried by
the same spline in 1/V at each leakage temperature and then by a natural cubic spline in 1/T, T in
kelvin, through the six temperatures. Every sub-grid entry of an arc state has its own
coefficients, fitted by least squares on the anchors, and an entry between sub-grid points takes
its coefficients by natural cubic splines in ln c along each sub-grid slew and then in ln s.

.. list-table::
   :header-rows: 1

   * - quantity
     - shapes
     - numbers a table
   * - delay
     - 10
     - 300
   * - slew
     - 8
     - 240
   * - internal energy
     - 6
     - 180
   * - pin capacitance
     - 2
     - 2 per pin and edge
   * - leakage
     - 8
     - 8 per input state

The model file holds the shapes, which are a basis of the flavour and not any table's values, the
coefficients and E_arc of every energy table, never anchor values. With these ranks the R file is
811 kB on the 45 anchors. It names its generator, its command, and the commit and date of the last change to the
sources and inputs that the fit reads (``src``, ``templates``, ``Cargo.toml``, ``Cargo.lock``, the
anchors file and the grid), with ``-dirty`` when they differ from it, so a fit run again from the
cache on the same sources writes the same file byte for byte.

.. list-table::
   :header-rows: 1

   * - command
     - writes
   * - ``shard fit --flavours R --corners models/asap7_anchors.toml``
     - the anchor tables (``build/fit/anchors/CORNER/CELL.json``), the model, the
       leave-one-anchor-out error of every value (``build/fit/loao_R.csv`` and ``loao_R.md``) and
       the model's own error at the anchors (``residual_R.md``); ``make fit`` runs it on the
       eleven R cells
   * - ``shard study fit --flavours R``
     - the basis study (``study_R.md``), the held-out cells predicted by models fitted without them
       (``transfer_R.md``), the anchors' cost (``cost_R.md``) and the committed model on the whole
       grid at the anchors with direct tables (``full_grid_R.md``)

Basis study
-----------

A candidate is scored by its worst leave-one-anchor-out error over the share at the sub-grid
entries of the anchors from 0.40 to 0.70 V, the reference corner aside, because every table is
scaled from it and it is never left out. The share is 3 % or 1.20 ps for delay and slew, 3 % or 3 %
of the table's mean magnitude at that anchor for internal energy, 3 % for capacitance, and 3 % or
0.02 pW for leakage. Leaving an anchor out means learning the shapes, fitting the coefficients and
carrying the shapes without it. The anchors at 0.35 and 0.90 V measure extrapolation, which no
held-out corner needs, and are given apart. Each cell gives the worst error over the share and, in
parentheses, the number of values past it. The shared bases are polynomials in 0.70/V - 1 or
natural regression splines in 1/V through the listed knots, times a parabola in (T - 25 C)/100 C,
times monomials of the normalised ln s and ln c up to the listed degree, with ln k(V, T) as one
more term where listed. Run: ``shard study fit --flavours R`` at
commit dcecbf1, on the first 24 anchors (three temperatures, the parabola in T); the study was not
run again on the 45.

.. list-table::
   :header-rows: 1

   * - basis
     - coefficients
     - delay 0.40-0.70 V
     - delay ends
     - slew 0.40-0.70 V
     - slew ends
     - internal energy 0.40-0.70 V
     - internal energy ends
   * - per entry: spline in 1/V, parabola in T
     - 720
     - 3.04 (325)
     - 22.58 (4951)
     - 4.59 (2213)
     - 13.12 (12768)
     - 414.88 (13292)
     - 40.82 (15707)
   * - degree 3 in 1/V; degree 2 in T; degree 1 in ln s, ln c
     - 33
     - 44.66 (15264)
     - 54.69 (9923)
     - 15.25 (24789)
     - 23.92 (10457)
     - 4591.59 (46624)
     - 15983.46 (16186)
   * - degree 5 in 1/V; degree 2 in T; degree 1 in ln s, ln c
     - 51
     - 46.53 (14563)
     - 45.58 (13093)
     - 16.28 (24820)
     - 22.15 (10757)
     - 2844.84 (45408)
     - 14079.54 (16332)
   * - spline in 1/V, knots 0.35 0.45 0.55 0.7 0.9; degree 2 in T; degree 1 in ln s, ln c
     - 42
     - 44.95 (14639)
     - 53.05 (9072)
     - 16.72 (24638)
     - 20.39 (11107)
     - 2451.52 (44824)
     - 4709.30 (16122)
   * - spline in 1/V, knots 0.35 0.4 0.45 0.55 0.7 0.9; degree 2 in T; degree 1 in ln s, ln c
     - 51
     - 46.00 (14610)
     - 46.15 (11574)
     - 17.25 (25011)
     - 24.29 (11652)
     - 4566.79 (45650)
     - 32936.93 (16360)
   * - degree 3 in 1/V; degree 2 in T; ln k; degree 1 in ln s, ln c
     - 36
     - 45.49 (15045)
     - 50.13 (8752)
     - 15.70 (25234)
     - 27.78 (9773)
     - 4238.88 (46324)
     - 14716.40 (15894)
   * - degree 5 in 1/V; degree 2 in T; ln k; degree 1 in ln s, ln c
     - 54
     - 45.26 (14434)
     - 58.25 (8223)
     - 16.64 (24894)
     - 23.65 (10856)
     - 2864.48 (45141)
     - 21781.32 (16471)
   * - spline in 1/V, knots 0.35 0.45 0.55 0.7 0.9; degree 2 in T; ln k; degree 1 in ln s, ln c
     - 45
     - 44.97 (14692)
     - 53.05 (8511)
     - 15.96 (25003)
     - 22.97 (11377)
     - 2347.16 (44614)
     - 4373.09 (16187)
   * - spline in 1/V, knots 0.35 0.4 0.45 0.55 0.7 0.9; degree 2 in T; ln k; degree 1 in ln s, ln c
     - 54
     - 45.85 (14432)
     - 47.29 (10261)
     - 17.62 (25185)
     - 25.00 (11795)
     - 4538.63 (46112)
     - 43986.09 (16605)
   * - degree 3 in 1/V; degree 2 in T; degree 2 in ln s, ln c
     - 66
     - 16.55 (10604)
     - 41.93 (9531)
     - 12.85 (19947)
     - 22.63 (8849)
     - 4395.10 (45300)
     - 23712.52 (16168)
   * - degree 5 in 1/V; degree 2 in T; degree 2 in ln s, ln c
     - 102
     - 16.56 (9985)
     - 26.81 (13062)
     - 13.75 (19330)
     - 26.90 (9843)
     - 1521.27 (41997)
     - 20947.74 (16328)
   * - spline in 1/V, knots 0.35 0.45 0.55 0.7 0.9; degree 2 in T; degree 2 in ln s, ln c
     - 84
     - 16.14 (10003)
     - 32.04 (7082)
     - 14.51 (19694)
     - 17.81 (10575)
     - 992.79 (42636)
     - 3243.38 (15914)
   * - spline in 1/V, knots 0.35 0.4 0.45 0.55 0.7 0.9; degree 2 in T; degree 2 in ln s, ln c
     - 102
     - 16.14 (10601)
     - 36.18 (11022)
     - 14.42 (19447)
     - 28.08 (10730)
     - 4309.10 (43849)
     - 48291.55 (16175)
   * - degree 3 in 1/V; degree 2 in T; ln k; degree 2 in ln s, ln c
     - 72
     - 20.33 (10458)
     - 34.27 (7240)
     - 12.37 (20358)
     - 24.69 (8825)
     - 3785.77 (45171)
     - 21832.51 (16380)
   * - degree 5 in 1/V; degree 2 in T; ln k; degree 2 in ln s, ln c
     - 108
     - 16.40 (9686)
     - 39.21 (5497)
     - 14.10 (19430)
     - 26.92 (9257)
     - 1549.90 (41834)
     - 31933.66 (16159)
   * - spline in 1/V, knots 0.35 0.45 0.55 0.7 0.9; degree 2 in T; ln k; degree 2 in ln s, ln c
     - 90
     - 16.20 (9875)
     - 24.86 (7040)
     - 13.66 (19543)
     - 20.47 (10414)
     - 952.63 (42688)
     - 2679.35 (15899)
   * - spline in 1/V, knots 0.35 0.4 0.45 0.55 0.7 0.9; degree 2 in T; ln k; degree 2 in ln s, ln c
     - 108
     - 21.25 (10061)
     - 27.11 (10618)
     - 14.79 (19960)
     - 28.11 (10800)
     - 4265.61 (44275)
     - 62291.48 (16098)
   * - degree 3 in 1/V; degree 2 in T; degree 3 in ln s, ln c
     - 110
     - 11.43 (7069)
     - 37.29 (9153)
     - 9.79 (11664)
     - 18.27 (7604)
     - 4029.36 (41078)
     - 24704.29 (15944)
   * - degree 5 in 1/V; degree 2 in T; degree 3 in ln s, ln c
     - 170
     - 8.33 (6123)
     - 54.61 (13827)
     - 7.14 (10609)
     - 28.29 (8743)
     - 996.73 (35091)
     - 20316.46 (15400)
   * - spline in 1/V, knots 0.35 0.45 0.55 0.7 0.9; degree 2 in T; degree 3 in ln s, ln c
     - 140
     - 8.23 (6202)
     - 22.25 (6621)
     - 7.31 (11644)
     - 15.91 (9827)
     - 627.32 (38225)
     - 2560.73 (15679)
   * - spline in 1/V, knots 0.35 0.4 0.45 0.55 0.7 0.9; degree 2 in T; degree 3 in ln s, ln c
     - 170
     - 9.35 (6696)
     - 22.36 (10856)
     - 10.85 (10874)
     - 29.56 (10801)
     - 3905.33 (39846)
     - 50631.78 (15963)
   * - degree 3 in 1/V; degree 2 in T; ln k; degree 3 in ln s, ln c
     - 120
     - 10.49 (6731)
     - 37.49 (7307)
     - 7.44 (11709)
     - 16.32 (8218)
     - 3336.31 (40449)
     - 22867.99 (16090)
   * - degree 5 in 1/V; degree 2 in T; ln k; degree 3 in ln s, ln c
     - 180
     - 10.80 (5965)
     - 65.83 (4079)
     - 6.55 (10516)
     - 27.24 (8959)
     - 1586.88 (35619)
     - 31476.92 (15524)
   * - spline in 1/V, knots 0.35 0.45 0.55 0.7 0.9; degree 2 in T; ln k; degree 3 in ln s, ln c
     - 150
     - 8.38 (6230)
     - 18.37 (6930)
     - 6.18 (10723)
     - 18.60 (9154)
     - 581.89 (38354)
     - 1987.52 (15574)
   * - spline in 1/V, knots 0.35 0.4 0.45 0.55 0.7 0.9; degree 2 in T; ln k; degree 3 in ln s, ln c
     - 180
     - 8.02 (6367)
     - 50.69 (11018)
     - 11.34 (10978)
     - 28.92 (11206)
     - 3932.98 (40178)
     - 60416.65 (16113)
   * - 2 shapes, per entry
     - 60
     - 41.06 (13317)
     - 133.19 (11279)
     - 8.91 (20244)
     - 18.17 (11986)
     - 338.06 (36873)
     - 347.03 (13330)
   * - 3 shapes, per entry
     - 90
     - 28.35 (5103)
     - 35.89 (6954)
     - 5.18 (13255)
     - 17.85 (12425)
     - 408.74 (19487)
     - 175.27 (15184)
   * - 4 shapes, per entry
     - 120
     - 8.06 (1585)
     - 23.33 (6153)
     - 6.55 (5316)
     - 16.00 (13038)
     - 410.01 (17734)
     - 51.67 (15573)
   * - 5 shapes, per entry
     - 150
     - 8.99 (1100)
     - 23.34 (6164)
     - 4.52 (2355)
     - 12.53 (12558)
     - 405.26 (16160)
     - 47.59 (15662)
   * - 6 shapes, per entry
     - 180
     - 4.43 (555)
     - 22.92 (5689)
     - 4.61 (2269)
     - 12.52 (12581)
     - 416.87 (13762)
     - 41.00 (15716)
   * - 8 shapes, per entry
     - 240
     - 3.90 (360)
     - 21.26 (5072)
     - 4.19 (2175)
     - 12.48 (12581)
     - 416.50 (13592)
     - 51.00 (15723)
   * - 10 shapes, per entry
     - 300
     - 3.39 (331)
     - 21.31 (5015)
     - 4.20 (2174)
     - 12.77 (12730)
     - 414.50 (13341)
     - 40.87 (15694)

.. list-table::
   :header-rows: 1

   * - basis
     - coefficients
     - pin capacitance 0.40-0.70 V
     - pin capacitance ends
     - leakage 0.40-0.70 V
     - leakage ends
   * - per corner: spline in 1/V, parabola in T
     - 24
     - 0.09 (0)
     - 0.46 (0)
     - -
     - -
   * - total degree 1 in 1/V and T
     - 2
     - 0.88 (0)
     - 1.90 (54)
     - 41.62 (1202)
     - 42.16 (442)
   * - total degree 2 in 1/V and T
     - 5
     - 0.15 (0)
     - 0.32 (0)
     - 21.66 (970)
     - 257.17 (423)
   * - total degree 3 in 1/V and T
     - 8
     - 0.09 (0)
     - 0.24 (0)
     - 9.52 (310)
     - 406.80 (381)
   * - total degree 4 in 1/V and T
     - 11
     - 0.04 (0)
     - 0.14 (0)
     - 55.16 (105)
     - 176.29 (379)
   * - 2 shapes
     - 2
     - 0.17 (0)
     - 0.46 (0)
     - 29.09 (918)
     - 36.75 (398)
   * - 3 shapes
     - 3
     - 0.09 (0)
     - 0.46 (0)
     - 13.54 (275)
     - 40.63 (339)
   * - 4 shapes
     - 4
     - 0.09 (0)
     - 0.46 (0)
     - 5.23 (81)
     - 18711.58 (342)
   * - 5 shapes
     - 5
     - 0.09 (0)
     - 0.46 (0)
     - 9.35 (52)
     - 394.32 (355)
   * - 6 shapes
     - 6
     - 0.09 (0)
     - 0.46 (0)
     - 9.81 (31)
     - 22.39 (341)
   * - 8 shapes
     - 8
     - 0.09 (0)
     - 0.46 (0)
     - 24.15 (25)
     - 28.49 (334)
   * - 10 shapes
     - 10
     - 0.09 (0)
     - 0.46 (0)
     - 12.60 (26)
     - 59.51 (347)

No candidate is within the share at every interior anchor in delay, slew, energy or leakage. The
bases shared by the entries of an arc miss delay by 8 to 47 times the share and slew by 6 to 18
times. The shapes come to within 0.35 of the yardstick in delay at ten shapes (3.39 against 3.04)
and pass it in slew from five (4.52 against 4.59). The ranks were taken as the fewest interior values
past the share among the ranks tried, the smaller rank where two differ by less than 1 % (slew at
8), energy at 6 to keep the file under 1 MB (rank 10 in every quantity would be about 1 MB for 3 %
fewer energy misses), and capacitance at the smallest rank within the share (2). No internal-energy
candidate comes near the share. An entry on a slow ramp moves by a factor of 100 between 0.625 and
0.70 V at -40 C (XNOR2xp5_R input B with A=0, fall_power at 1280 ps and 0.36 fF, 0.0013 against 0.135 fJ).

Temperatures and leakage corners
--------------------------------

The first R model stood on eight supplies at -40, 25 and 125 C with the parabola through the three
temperatures. Written at the locked corners with the library's self-check (:doc:`library`), it
left every cell of the CI sample out of both. Leakage grows 66-fold from 25 to 125 C (BUFx2_R at
0.80 V, 135 to 8927 pW), and the parabola in ln(leakage) sags between the temperatures: BUFx2_R
with A=1 read 1721 pW against 2365 pW direct at 0.80 V, 100 C (-27 %), and INVx1_R with A=0 read
8.60 against 6.83 pW at 0.50 V, 0 C (+26 %). Once leakage had corners of its own, the worst
self-check value of INVx1_R, NAND2xp5_R, A2O1A1Ixp33_R and XNOR2xp5_R was a transition at the last
sub-grid slew and the smallest load at every corner tried:

.. list-table::
   :header-rows: 1

   * - corner
     - between anchors in
     - worst of the four cells, over the share
   * - 0.50 V, 75 C
     - temperature
     - 1.93 to 2.98 (A2O1A1Ixp33_R B fall_transition +8.95 % at 2517 ps, 0.36 fF)
   * - 0.50 V, 100 C
     - temperature
     - 1.53 to 2.44
   * - 0.80 V, 25 C
     - supply
     - 0.99 to 1.55
   * - 0.80 V, -40 C
     - supply
     - 1.79 to 2.83
   * - 0.50 V, 0 C
     - temperature
     - 0.87 to 1.15
   * - 0.80 V, 100 C
     - both
     - 0.91 to 1.26
   * - 0.70 V, 0 C and 0.70 V, 100 C
     - temperature
     - within the share

The transition at a slow input ramp does not move monotonically with temperature. INVx1_R's
fall_transition at 0.50 V, the last slew and 0.72 fF reads 280.5, 295.7, 305.8, 309.4, 310.7,
309.3, 302.7, 297.1, 297.1 and 304.6 ps at -40, -25, -10, 0, 10, 25, 50, 75, 100 and 125 C (direct
libraries, ``shard lib --direct``). The parabola through -40, 25 and 125 C misses it by up to
+5.97 % (75 C), and a natural spline in T through -40, -10, 25, 75 and 125 C by at most 0.52 % at
the other five. The anchors therefore stand at those five temperatures, and at 0.80 V, which
halves the widest supply gap, as the interior misses below had asked.

For leakage, both solutions of every input state of the eleven R cells were run at nine supplies
(the eight first anchor supplies and 0.80 V) and 16 temperatures from -40 to 125 C
(``shard study leakage``), and ln(leakage) of each state was carried through candidate
temperature sets and compared at the other temperatures. That comparison was made with a one-off
script on the study's CSV files, which is not in the repository; the fit's own leave-one-out below
and the library's self-check are the project's measures.

.. list-table::
   :header-rows: 1

   * - temperatures, C
     - through
     - values
     - past 5 %
     - worst
   * - -40, 25, 125
     - parabola in T
     - 3853
     - 3172
     - +35.9 %
   * - -40, -10, 25, 75, 125
     - spline in 1/T
     - 7028
     - 257, all at -25 C
     - +15.7 %
   * - -40, -25, -10, 25, 75, 125
     - spline in 1/T
     - 6372
     - 1
     - +5.2 % (AOI22xp5_R with every input high, 0.35 V, -5 C)

Leakage therefore has its own six temperatures. The test temperatures of this comparison included
0 C and 100 C of the locked corners; the design review of the change (:doc:`design_review`, L6)
ran it again without them and found the same choice.

Leave-one-anchor-out error
--------------------------

The committed ranks, every value of the eleven R cells at every anchor but the reference, and for
leakage at every leakage corner but the reference. Run: ``shard fit --flavours R --corners
models/asap7_anchors.toml`` with the binary of commit f644e29 on 2026-12-22.

.. list-table::
   :header-rows: 1

   * - quantity
     - anchors
     - values
     - past the share
     - median error
     - worst over the share
     - worst value
   * - delay
     - 0.40 to 0.70 V
     - 81780
     - 13
     - 0.184 %
     - 1.49
     - MAJIxp5_ASAP7_75t_R B to Y side C=0,A=1 cell_fall at tt_0p70v_m40c, 1097.4 ps, 0.36 fF: 58.78508 against 56.26312 (+4.48 %, 1.49 of the share)
   * - delay
     - 0.35 and 0.90 V
     - 42300
     - 5156
     - 1.309 %
     - 5.03
     - A2O1A1Ixp33_ASAP7_75t_R C to Y side A1=0,A2=0,B=1 cell_fall at tt_0p90v_m40c, 831.5 ps, 1.44 fF: 31.66640 against 37.69968 (-16.00 %, 5.03 of the share)
   * - slew
     - 0.40 to 0.70 V
     - 81780
     - 2020
     - 0.165 %
     - 2.21
     - MAJIxp5_ASAP7_75t_R B to Y side C=1,A=0 fall_transition at tt_0p40v_m40c, 376.1 ps, 0.36 fF: 72.21126 against 67.72386 (+6.63 %, 2.21 of the share)
   * - slew
     - 0.35 and 0.90 V
     - 42300
     - 13810
     - 1.515 %
     - 7.65
     - XNOR2xp5_ASAP7_75t_R A to Y side B=1 rise_transition at tt_0p35v_m40c, 16120.8 ps, 0.36 fF: 276.01691 against 358.20610 (-22.94 %, 7.65 of the share)
   * - internal energy
     - 0.40 to 0.70 V
     - 81780
     - 10511
     - 0.647 %
     - 94.37
     - OAI211xp5_ASAP7_75t_R C to Y side A2=0,A1=1,B=1 fall_power at tt_0p70v_m40c, 1097.4 ps, 5.76 fF: -0.06831 against 0.01458 (-568.42 %, 94.37 of the share)
   * - internal energy
     - 0.35 and 0.90 V
     - 42300
     - 31870
     - 12.143 %
     - 67.11
     - XNOR2xp5_ASAP7_75t_R B to Y side A=0 fall_power at tt_0p35v_75c, 6901.2 ps, 11.52 fF: -0.00359 against 0.00354 (-201.32 %, 67.11 of the share)
   * - pin capacitance
     - 0.40 to 0.70 V
     - 1392
     - 0
     - 0.041 %
     - 0.17
     - NAND2xp5_ASAP7_75t_R A rise_capacitance at tt_0p70v_m40c: 0.48590 against 0.48347 (+0.50 %, 0.17 of the share)
   * - pin capacitance
     - 0.35 and 0.90 V
     - 720
     - 0
     - 0.127 %
     - 0.45
     - A2O1A1Ixp33_ASAP7_75t_R A1 rise_capacitance at tt_0p35v_m40c: 0.37812 against 0.38327 (-1.34 %, 0.45 of the share)
   * - leakage
     - 0.40 to 0.70 V
     - 2548
     - 17
     - 0.222 %
     - 3.58
     - MAJIxp5_ASAP7_75t_R leakage_power when B=1,C=1,A=1 at tt_0p50v_m40c: 0.57250 against 0.64407 (-11.11 %, 3.58 of the share)
   * - leakage
     - 0.35 and 0.90 V
     - 1324
     - 586
     - 2.808 %
     - 5.34
     - MAJIxp5_ASAP7_75t_R leakage_power when B=1,C=0,A=1 at tt_0p90v_m40c: 8.63598 against 10.28363 (-16.02 %, 5.34 of the share)

On the first anchors (24 corners, three temperatures) the same run of commit dcecbf1 found 331
interior delay values past the share (worst 3.39) and 2175 in slew (worst 4.19). The interior
anchors that still miss in delay or slew:

.. list-table::
   :header-rows: 1

   * - anchor
     - delay: worst over the share (values past it)
     - slew
   * - 0.40 V, -40 C
     - -
     - 2.21 (1890)
   * - 0.70 V, -40 C
     - 1.49 (9)
     - 1.46 (7)
   * - 0.40 V, -10 C
     - -
     - 1.43 (102)
   * - 0.625 V, -10 C
     - 1.02 (2)
     - 1.43 (4)
   * - 0.40 V, 25 C
     - -
     - 1.33 (10)
   * - 0.625 V, -40 C
     - -
     - 1.24 (6)
   * - 0.70 V, 125 C; 0.40 V, 75 C; 0.40 V, 125 C
     - 1.00 (1) at each of the last two
     - 1.01 (1) at the first

Left out, 0.40 V leaves the spline in 1/V a gap from 0.35 to 0.45 V, where k moves from 12.6 to
4.7 at -40 C, and 0.70 V one from 0.625 to 0.80 V. Every interior anchor misses the share in
internal energy. In leakage 17 interior values miss, by up to 3.58 of the share (MAJIxp5_R with
every input high at 0.50 V, -40 C, a state that the second solution leaves unconfirmed at several
cold corners), and a corner left out at -40 C or 125 C, the ends of the temperature spline,
measures extrapolation. The misses stand in ``signoff/pending``.

The model as written, at the anchors themselves, with the same run:

.. list-table::
   :header-rows: 1

   * - quantity
     - anchors
     - values
     - past the share
     - median error
     - worst over the share
     - worst value
   * - delay
     - 0.40 to 0.70 V
     - 81780
     - 0
     - 0.029 %
     - 0.85
     - A2O1A1Ixp33_ASAP7_75t_R C to Y side A1=1,A2=1,B=0 cell_rise at tt_0p70v_m10c, 1182.9 ps, 0.36 fF: 95.72314 against 93.33845 (+2.55 %, 0.85 of the share)
   * - delay
     - 0.35 and 0.90 V
     - 42300
     - 0
     - 0.037 %
     - 0.91
     - MAJIxp5_ASAP7_75t_R B to Y side C=1,A=0 cell_rise at tt_0p80v_75c, 1192.2 ps, 0.36 fF: 40.21439 against 39.11762 (+2.80 %, 0.91 of the share)
   * - slew
     - 0.40 to 0.70 V
     - 81780
     - 3
     - 0.096 %
     - 1.86
     - A2O1A1Ixp33_ASAP7_75t_R C to Y side A1=1,A2=1,B=0 rise_transition at tt_0p40v_m40c, 94.0 ps, 0.36 fF: 70.93879 against 75.13789 (-5.59 %, 1.86 of the share)
   * - slew
     - 0.35 and 0.90 V
     - 42300
     - 12
     - 0.123 %
     - 2.30
     - A2O1A1Ixp33_ASAP7_75t_R C to Y side A1=1,A2=1,B=0 rise_transition at tt_0p35v_m40c, 251.9 ps, 0.36 fF: 158.96966 against 148.70660 (+6.90 %, 2.30 of the share)
   * - internal energy
     - 0.40 to 0.70 V
     - 81780
     - 1584
     - 0.240 %
     - 16.54
     - XNOR2xp5_ASAP7_75t_R B to Y side A=0 fall_power at tt_0p40v_m40c, 6017.6 ps, 23.04 fF: -0.00145 against -0.00288 (+49.61 %, 16.54 of the share)
   * - internal energy
     - 0.35 and 0.90 V
     - 42300
     - 2090
     - 0.190 %
     - 25.61
     - XNOR2xp5_ASAP7_75t_R B to Y side A=0 fall_power at tt_0p35v_25c, 8932.5 ps, 23.04 fF: -0.00255 against -0.00102 (-148.93 %, 25.61 of the share)
   * - pin capacitance
     - 0.40 to 0.70 V
     - 1392
     - 0
     - 0.032 %
     - 0.17
     - NAND2xp5_ASAP7_75t_R A rise_capacitance at tt_0p70v_m40c: 0.48593 against 0.48347 (+0.51 %, 0.17 of the share)
   * - pin capacitance
     - 0.35 and 0.90 V
     - 720
     - 0
     - 0.056 %
     - 0.17
     - NAND2xp5_ASAP7_75t_R A rise_capacitance at tt_0p90v_m40c: 0.51568 against 0.51299 (+0.52 %, 0.17 of the share)
   * - leakage
     - 0.40 to 0.70 V
     - 2548
     - 3
     - 0.126 %
     - 1.07
     - MAJIxp5_ASAP7_75t_R leakage_power when B=1,C=1,A=1 at tt_0p50v_m40c: 0.62268 against 0.64407 (-3.32 %, 1.07 of the share)
   * - leakage
     - 0.35 and 0.90 V
     - 1324
     - 4
     - 0.179 %
     - 1.54
     - AOI22xp5_ASAP7_75t_R leakage_power when A1=1,A2=1,B2=1,B1=1 at tt_0p35v_m10c: 0.98312 against 1.03059 (-4.61 %, 1.54 of the share)

Whole grid
----------

At the four extreme anchors the eleven R cells have direct tables on the whole committed grid
(``shard lib --direct``, the extremes libraries of :doc:`characterisation`, read from
``build/tables``). The committed model wrote the same tables from the reference corner's direct
tables and was compared entry by entry. Only the entries between sub-grid points are predicted
there, so they measure the slew and load terms, and the sub-grid entries measure the model's own
error at an anchor. AOI22xp5_R is not compared at 0.90 V, -40 C, because its direct library leaves
it out there. Run: ``shard study fit --flavours R`` at commit dcecbf1.

.. list-table::
   :header-rows: 1

   * - corner
     - quantity
     - entries
     - between sub-grid points: past the share
     - median
     - worst over the share
     - sub-grid entries: worst over the share
     - worst value
   * - tt_0p35v_m40c
     - delay
     - 11784
     - 0
     - 0.198 %
     - 0.85
     - 0.07
     - A2O1A1Ixp33_ASAP7_75t_R C to Y side A1=1,A2=1,B=0 cell_fall at tt_0p35v_m40c, 8060.4 ps, 17.28 fF: 7145.97237 against 6968.86300 (+2.54 %, 0.85 of the share)
   * - tt_0p35v_m40c
     - slew
     - 11784
     - 717
     - 0.461 %
     - 2.35
     - 1.25
     - OAI211xp5_ASAP7_75t_R C to Y side A2=0,A1=1,B=1 rise_transition at tt_0p35v_m40c, 8060.4 ps, 8.64 fF: 2416.83172 against 2257.66600 (+7.05 %, 2.35 of the share)
   * - tt_0p35v_m40c
     - internal energy
     - 11784
     - 3973
     - 2.375 %
     - 621.67
     - 5.63
     - XNOR2xp5_ASAP7_75t_R B to Y side A=0 fall_power at tt_0p35v_m40c, 8060.4 ps, 11.52 fF: -0.03647 against -0.00172 (-2020.09 %, 621.67 of the share)
   * - tt_0p35v_125c
     - delay
     - 11784
     - 22
     - 0.174 %
     - 1.56
     - 1.10
     - MAJIxp5_ASAP7_75t_R B to Y side C=1,A=0 cell_rise at tt_0p35v_125c, 4742.6 ps, 0.36 fF: 263.08618 against 251.32820 (+4.68 %, 1.56 of the share)
   * - tt_0p35v_125c
     - slew
     - 11784
     - 240
     - 0.339 %
     - 2.64
     - 0.52
     - MAJIxp5_ASAP7_75t_R A to Y side B=0,C=1 fall_transition at tt_0p35v_125c, 197.6 ps, 0.36 fF: 84.72689 against 78.51106 (+7.92 %, 2.64 of the share)
   * - tt_0p35v_125c
     - internal energy
     - 11784
     - 2963
     - 1.562 %
     - 86.06
     - 2.03
     - OAI211xp5_ASAP7_75t_R C to Y side A2=0,A1=1,B=1 fall_power at tt_0p35v_125c, 3161.7 ps, 2.16 fF: -0.01985 against 0.01080 (-283.86 %, 86.06 of the share)
   * - tt_0p90v_m40c
     - delay
     - 8664
     - 0
     - 0.125 %
     - 0.60
     - 0.38
     - A2O1A1Ixp33_ASAP7_75t_R C to Y side A1=1,A2=1,B=0 cell_rise at tt_0p90v_m40c, 623.6 ps, 0.54 fF: 47.63032 against 48.50684 (-1.81 %, 0.60 of the share)
   * - tt_0p90v_m40c
     - slew
     - 8664
     - 11
     - 0.282 %
     - 1.21
     - 0.67
     - MAJIxp5_ASAP7_75t_R C to Y side B=1,A=0 rise_transition at tt_0p90v_m40c, 415.7 ps, 0.36 fF: 53.97146 against 52.08486 (+3.62 %, 1.21 of the share)
   * - tt_0p90v_m40c
     - internal energy
     - 8664
     - 1656
     - 0.505 %
     - 10.79
     - 0.29
     - INVx1_ASAP7_75t_R A to Y fall_power at tt_0p90v_m40c, 415.7 ps, 23.04 fF: 0.40978 against 0.30632 (+33.77 %, 10.79 of the share)
   * - tt_0p90v_125c
     - delay
     - 11784
     - 0
     - 0.209 %
     - 0.77
     - 0.20
     - A2O1A1Ixp33_ASAP7_75t_R C to Y side A1=1,A2=1,B=1 cell_fall at tt_0p90v_125c, 578.2 ps, 23.04 fF: 214.98647 against 210.13220 (+2.31 %, 0.77 of the share)
   * - tt_0p90v_125c
     - slew
     - 11784
     - 14
     - 0.293 %
     - 1.96
     - 1.02
     - MAJIxp5_ASAP7_75t_R B to Y side C=0,A=1 fall_transition at tt_0p90v_125c, 578.2 ps, 0.36 fF: 112.10260 against 105.88380 (+5.87 %, 1.96 of the share)
   * - tt_0p90v_125c
     - internal energy
     - 11784
     - 2280
     - 0.696 %
     - 11.21
     - 0.02
     - INVx1_ASAP7_75t_R A to Y fall_power at tt_0p90v_125c, 578.2 ps, 46.08 fF: 1.42460 against 1.06616 (+33.62 %, 11.21 of the share)

Delay between sub-grid points is within the share at three of the four corners and misses at 22
entries at 0.35 V, 125 C (worst 1.56). Slew misses at 717 entries at 0.35 V, -40 C and 240 at
0.35 V, 125 C. Where the misses lie in the table was not broken down.

Held-out cells
--------------

The model carried to the cells that the proof holds out, judged at every
anchor against the cells' own runs. BUFx8_R takes, entry by entry, BUFx4_R's and BUFx12_R's
coefficients interpolated in ln(drive). MAJIxp5_R takes, entry by entry, the median over every
other cell's tables of its class: the table's name (output edge and quantity) and the depth of the
stack that holds the output at the end of the edge (``logic::stack_depth``), with one class for
every pin capacitance edge and one for all leakage states. The shapes and the donors are those of
a model fitted on the other ten cells, so neither the shapes nor the coefficients saw the held-out
cell's anchors; only its arc states and its reference corner's E_arc are its own. Run: ``shard
study fit --flavours R`` at commit dcecbf1.

.. list-table::
   :header-rows: 1

   * - held out
     - quantity
     - values
     - past the share
     - past 5 % or 2 ps
     - median error
     - worst over the share
     - worst value
   * - BUFx8 from BUFx4 and BUFx12 in ln(drive)
     - delay
     - 1380
     - 0
     - 0
     - 0.31 %
     - 0.86
     - BUFx8_ASAP7_75t_R A to Y cell_fall at tt_0p90v_m40c, 207.9 ps, 368.64 fF: 173.99568 against 178.60370 (-2.58 %, 0.86 of the share)
   * - BUFx8 from BUFx4 and BUFx12 in ln(drive)
     - slew
     - 1380
     - 56
     - 3
     - 0.76 %
     - 2.10
     - BUFx8_ASAP7_75t_R A to Y rise_transition at tt_0p35v_m40c, 4030.2 ps, 23.04 fF: 452.99752 against 483.48990 (-6.31 %, 2.10 of the share)
   * - BUFx8 from BUFx4 and BUFx12 in ln(drive)
     - internal energy
     - 1380
     - 195
     - -
     - 0.81 %
     - 9.57
     - BUFx8_ASAP7_75t_R A to Y rise_power at tt_0p35v_m40c, 16120.8 ps, 5.76 fF: 0.19241 against 0.28387 (-32.22 %, 9.57 of the share)
   * - BUFx8 from BUFx4 and BUFx12 in ln(drive)
     - pin capacitance
     - 46
     - 0
     - -
     - 0.32 %
     - 0.25
     - BUFx8_ASAP7_75t_R A rise_capacitance at tt_0p35v_m40c: 0.70054 against 0.69525 (+0.76 %, 0.25 of the share)
   * - BUFx8 from BUFx4 and BUFx12 in ln(drive)
     - leakage
     - 46
     - 0
     - -
     - 0.10 %
     - 0.16
     - BUFx8_ASAP7_75t_R leakage_power when A=0 at tt_0p90v_25c: 624.08684 against 627.07890 (-0.48 %, 0.16 of the share)
   * - MAJIxp5 from the class medians
     - delay
     - 8280
     - 2232
     - 958
     - 1.48 %
     - 20.13
     - MAJIxp5_ASAP7_75t_R B to Y side C=1,A=0 cell_rise at tt_0p90v_125c, 1156.4 ps, 0.36 fF: 48.69312 against 24.53678 (+98.45 %, 20.13 of the share)
   * - MAJIxp5 from the class medians
     - slew
     - 8280
     - 1453
     - 851
     - 0.82 %
     - 23.31
     - MAJIxp5_ASAP7_75t_R B to Y side C=1,A=0 rise_transition at tt_0p35v_m40c, 16120.8 ps, 0.36 fF: 2357.67796 against 1387.46600 (+69.93 %, 23.31 of the share)
   * - MAJIxp5 from the class medians
     - internal energy
     - 8280
     - 6038
     - -
     - 14.98 %
     - 732.99
     - MAJIxp5_ASAP7_75t_R C to Y side B=0,A=1 fall_power at tt_0p35v_m40c, 16120.8 ps, 0.36 fF: -0.44586 against -0.01939 (-2198.98 %, 732.99 of the share)
   * - MAJIxp5 from the class medians
     - pin capacitance
     - 138
     - 16
     - -
     - 0.50 %
     - 2.57
     - MAJIxp5_ASAP7_75t_R C rise_capacitance at tt_0p35v_m40c: 0.76617 against 0.71133 (+7.71 %, 2.57 of the share)
   * - MAJIxp5 from the class medians
     - leakage
     - 178
     - 166
     - -
     - 21.08 %
     - 273.70
     - MAJIxp5_ASAP7_75t_R leakage_power when B=1,C=1,A=0 at tt_0p55v_m40c: 10.50917 against 1.14093 (+821.11 %, 273.70 of the share)

The size transfer holds delay within the share at every anchor. The class medians do not carry to
MAJIxp5_R, whose delays move with supply and temperature unlike those of any other class member
(median 1.48 %, 958 values past 5 % or 2 ps).

Cost
----

ngspice's own analysis time of every anchor transient on the decks of two runs, read from the run
cache. The first ``shard fit`` of the R cells, built from this issue's work on top of commit
ccbbfd0 with the decks of that commit, found the reference corner and the four extreme anchors in
the cache from the direct libraries and ran the other 19 corners. Its pool of 37,392
runs (every run at the 24 corners, both leakage solutions included) took 1,319 s on 7 cores, and
the two second solutions that fail (:doc:`characterisation`) failed again. Run: ``shard study fit
--flavours R`` at commit dcecbf1.

.. list-table::
   :header-rows: 1

   * - corner
     - transients
     - CPU s per transient
     - CPU h
   * - tt_0p35v_m40c
     - 1410
     - 0.247
     - 0.10
   * - tt_0p35v_25c
     - 1410
     - 0.426
     - 0.17
   * - tt_0p35v_125c
     - 1410
     - 0.270
     - 0.11
   * - tt_0p40v_m40c
     - 1410
     - 0.351
     - 0.14
   * - tt_0p40v_25c
     - 1410
     - 0.282
     - 0.11
   * - tt_0p40v_125c
     - 1410
     - 0.246
     - 0.10
   * - tt_0p45v_m40c
     - 1410
     - 0.435
     - 0.17
   * - tt_0p45v_25c
     - 1410
     - 0.288
     - 0.11
   * - tt_0p45v_125c
     - 1410
     - 0.269
     - 0.11
   * - tt_0p50v_m40c
     - 1410
     - 0.276
     - 0.11
   * - tt_0p50v_25c
     - 1410
     - 0.254
     - 0.10
   * - tt_0p50v_125c
     - 1410
     - 0.240
     - 0.09
   * - tt_0p55v_m40c
     - 1410
     - 0.437
     - 0.17
   * - tt_0p55v_25c
     - 1410
     - 0.378
     - 0.15
   * - tt_0p55v_125c
     - 1410
     - 0.272
     - 0.11
   * - tt_0p625v_m40c
     - 1410
     - 0.400
     - 0.16
   * - tt_0p625v_25c
     - 1410
     - 0.262
     - 0.10
   * - tt_0p625v_125c
     - 1410
     - 0.231
     - 0.09
   * - tt_0p70v_m40c
     - 1410
     - 0.380
     - 0.15
   * - tt
     - 1410
     - 0.217
     - 0.08
   * - tt_0p70v_125c
     - 1410
     - 0.259
     - 0.10
   * - tt_0p90v_m40c
     - 1410
     - 0.231
     - 0.09
   * - tt_0p90v_25c
     - 1410
     - 0.348
     - 0.14
   * - tt_0p90v_125c
     - 1410
     - 0.242
     - 0.09
   * - all
     - 33840
     - 0.302
     - 2.84

The table covers the first 24 anchors. The 21 anchors added at -10 C, 75 C and 0.80 V were run by
``shard fit --flavours R`` with a build of the sources of commit f644e29 before that commit, whose
decks are the same: the pool of 70,110 runs at the 45 anchors, of which those at the first 24 were
read from the cache, took 1,191 s on 7 cores, and the 7,992 leakage runs at the 54 leakage corners
took 4 s. Their CPU time per transient is not tabulated, because ``shard study fit`` was not run
on the new anchors.

Inversion
---------

``shard fit`` flags every delay table whose delay at 125 C is below its delay at -40 C at some
supply, at the PPA point (40 ps edge, 2.5 fF), and gives the inversion point of the median arc of
each class with an interval from the leave-one-anchor-out error of the difference between the two
temperatures (``build/fit/inversion.csv`` and ``inversion_R.md``). INVx1's point is then checked
against a direct sweep in 10 mV steps across the interval at both temperatures. Run: ``shard fit
--flavours R --corners models/asap7_anchors.toml`` with the binary of commit f644e29. Every one of
the 94 R delay tables inverts.

.. list-table::
   :header-rows: 1

   * - class
     - stack depth
     - tables
     - median arc
     - point, V
     - interval, V
   * - cell_fall
     - 1
     - 5
     - BUFx12_R A to Y
     - 0.636
     - 0.629 to 0.644
   * - cell_fall
     - 2
     - 31
     - AOI22xp5_R B2 to Y (A1=1, A2=0, B1=1)
     - 0.606
     - 0.596 to 0.617
   * - cell_fall
     - 3
     - 11
     - OAI211xp5_R A2 to Y (A1=0, B=1, C=1)
     - 0.569
     - 0.564 to 0.575
   * - cell_rise
     - 1
     - 20
     - XNOR2xp5_R A to Y (B=1)
     - 0.609
     - 0.603 to 0.615
   * - cell_rise
     - 2
     - 27
     - A2O1A1Ixp33_R B to Y (A1=0, A2=1, C=1)
     - 0.617
     - 0.611 to 0.623

.. list-table::
   :header-rows: 1

   * - INVx1_R
     - model point, V
     - interval, V
     - worst error of the difference
     - direct crossing, V
   * - cell_rise
     - 0.7234
     - 0.712 to 0.734
     - 0.38 % at 0.70 V
     - 0.6836
   * - cell_fall
     - 0.7295
     - 0.722 to 0.737
     - 0.24 % at 0.70 V
     - 0.6921

The direct crossing lies 29 to 30 mV below each interval, and ``shard fit`` ends with an error that
says so after writing everything. The interval holds the model's error at the sub-grid entries on
either side of the PPA point, but 40 ps and 2.5 fF lie between sub-grid points, where the
coefficients come from the splines in ln s and ln c, and an error there of 0.3 ps in one of two
nearly equal delays moves the crossing by about 40 mV. The miss stands in ``signoff/pending``
(``spec:fit:inversion``).

Not built
---------

The L and SL models are not fitted. The share is not met at the interior anchors listed above, and
internal energy has no scale that meets it. The inversion interval does not hold INVx1_R's direct
crossing. These stand in ``signoff/pending``.
