Results
=======

The figures below come from the runs in the first table, made on 2026-12-20 on
a machine with 8 cores, and each figure names its run. Release step 2 builds
sg13g2_inv_1 and sg13g2_nand2_2 at tt, with pin capacitances and timing
tables. All four runs are of commit 8954059.

.. list-table:: Runs
   :header-rows: 1
   :widths: 8 14 44 34

   * - run
     - commit
     - command
     - result
   * - CI8
     - 8954059
     - ``bash .ci/run`` in a fresh clone, empty ``HOME``, all 8 cores
     - 244 passed, 0 failed, SIGNOFF OPEN, 163 s of wall time
   * - CI2
     - 8954059
     - the same, pinned to two cores with ``taskset -c 0,1`` (``nproc`` gives 2)
     - 244 passed, 0 failed, SIGNOFF OPEN, 310 s of wall time
   * - B8
     - 8954059
     - ``make bench JOBS=8``
     - characterisation 32.3 s, direct check 11.4 s of wall time
   * - B2
     - 8954059
     - ``make bench JOBS=2``, pinned to two cores
     - characterisation 103.0 s, direct check 31.1 s of wall time

SIGNOFF OPEN in CI8 and CI2 means that every failed ``signoff`` item stands
on ``signoff/pending`` (cells and specification rows of later steps). The
``reference``, ``arcs``, ``rebuilt``, ``logic`` and ``faults`` checks passed
in full.


Timing tables
-------------

Every arc has ``cell_rise``, ``cell_fall``, ``rise_transition`` and
``fall_transition`` on the refined grid of its cell. The figures are taken
from ``build/signoff/tecapa/report.json`` and
``build/signoff/tecapa/models/reference.tt.csv`` of run CI8, with the median
and worst error per cell worked out over the rows of that cell.

.. list-table:: Against the kit's tables (``signoff`` reference, run CI8, bound 25 % on the median of all)
   :header-rows: 1

   * - scope
     - entries
     - median error of delays
     - median error of slews
     - median error of both
     - worst entry
   * - all at tt
     - 1232
     - 
     - 
     - 5.73 %
     - 
   * - sg13g2_inv_1
     - 440
     - 5.69 %
     - 6.44 %
     - 6.06 %
     - 22.5 % (``cell_rise``)
   * - sg13g2_nand2_2
     - 792
     - 5.35 %
     - 5.72 %
     - 5.51 %
     - 21.4 % (``cell_rise`` of A)

.. list-table:: Against fresh ngspice runs (``signoff`` arcs, run CI8, bound 5 % or 2 ps)
   :header-rows: 1

   * - cell
     - items
     - worst error
     - where
   * - sg13g2_inv_1
     - 8 (4 tables, a grid point and a point between grid points each)
     - 4.74 ps (2.01 %, 0.40 of the bound)
     - ``fall_transition``, between grid points, slew 1521 ps, load 7.74 fF
       (table 231.5 ps, ngspice 236.2 ps)
   * - sg13g2_nand2_2
     - 16
     - 2.84 ps (2.16 %, 0.43 of the bound)
     - ``fall_transition`` of B (A = 1), between grid points, slew 951.9 ps,
       load 4.73 fF (table 128.7 ps, ngspice 131.5 ps)

.. list-table:: direct-timing (run CI8, bound 5 % or 2 ps)
   :header-rows: 1

   * - cell
     - delays and slews
     - worst error
     - where
   * - sg13g2_inv_1
     - 364
     - 6.45 ps (3.38 %, 0.68 of the bound)
     - ``cell_rise``, slew 0.4332 ns, load 14.9 fF
   * - sg13g2_nand2_2
     - 648
     - 5.60 ps (3.68 %, 0.74 of the bound)
     - ``cell_rise`` of A (B = 1), slew 0.8482 ns, load 10.5 fF

The ``specify`` check of run CI8 found the one path of sg13g2_inv_1 and the two
paths of sg13g2_nand2_2 equal to their ``cell_rise`` and ``cell_fall`` entries
at slew 0.174 ns and the third load of the kit's index (39 fF and 78 fF).
``rebuilt`` found 0 differing entries between the committed samples in
``liberty/tt`` and the built libraries.


Refined grids
-------------

All tables of a cell share its grid, so each table of the cell gained the same
lines. ``grid.txt`` of run CI8 names, for each added line, the table and figure
of its largest probe miss.

.. list-table:: Added grid lines at tt (run CI8)
   :header-rows: 1
   :widths: 16 12 12 60

   * - cell
     - grid
     - added
     - lines and their largest miss
   * - sg13g2_inv_1
     - 11 slews x 10 loads, from 7 x 7
     - 4 slews, 3 loads
     - load 4.84 fF (delay of the falling input, that is ``cell_rise``,
       17.3 % off), slew 42.4 ps (``cell_rise``, 8.9 %), slews 129.6, 899.6
       and 1780 ps and loads 2.20 and 10.6 fF (switching capacitance, 2.7 to
       7.0 %)
   * - sg13g2_nand2_2
     - 9 slews x 11 loads, from 7 x 7
     - 2 slews, 4 loads
     - load 6.84 fF (``cell_rise`` of A, 22.4 %), slew 42.4 ps (``cell_rise``
       of A, 9.2 %), load 2.62 fF (``cell_rise`` of A, 3.5 %), slew 1780 ps
       and loads 17.9 and 28.9 fF (switching capacitance, 3.4 to 10.9 %)

Three lines in each cell were asked for by the delay, all of them in the kit's
first load interval or its first slew interval. The capacitance asked for the
others.


Liberty values
--------------

The written values are means over the kit's own 7 x 7 index (``doc/method.rst``,
section Capacitance model), from settled starts. The previous values are those
of commit 93c27ba, which took the means over the refined grid and measured each
edge after an opposite edge and a 1 ns wait.

.. list-table:: Pin capacitance at tt in fF (run CI8)
   :header-rows: 1

   * - cell and pin
     - rise_capacitance
     - fall_capacitance
     - capacitance
     - previous capacitance
     - kit capacitance
   * - sg13g2_inv_1 A
     - 3.316
     - 3.243
     - 3.279
     - 3.53
     - 2.867
   * - sg13g2_nand2_2 A
     - 5.577
     - 5.775
     - 5.676
     - 6.05
     - 5.592
   * - sg13g2_nand2_2 B
     - 6.279
     - 5.652
     - 5.966
     - 6.15
     - 5.713

.. list-table:: kit-capacitance (run CI8, bound 25 % on the median)
   :header-rows: 1

   * - scope
     - median error
     - worst error
   * - all 9 figures at tt
     - 5.0 %
     - 15.2 % (sg13g2_inv_1 A fall_capacitance)
   * - sg13g2_inv_1 alone
     - 14.4 %
     - 15.2 %
   * - sg13g2_nand2_2 alone
     - 3.8 %
     - 5.5 % (B rise_capacitance)

At commit 93c27ba the same check gave a median of 8.8 % over all figures,
23.1 % for sg13g2_inv_1 and 8.0 % for sg13g2_nand2_2.


Characterisation cost
---------------------

A switching or quiet point takes two transients (one per edge) and a held
point one. The cost per transient is the time that ngspice reports for each
deck (``Total elapsed time``, model loading included), summed over a cell's
decks and divided by its transients, over the kit's grid, the probe rounds and
the fill rounds.

.. list-table::
   :header-rows: 1

   * - cell
     - transients
     - s per transient (B2)
     - s per transient (B8)
     - s per transient (CI8)
   * - sg13g2_inv_1
     - 576
     - 0.080
     - 0.073
     - 0.077
   * - sg13g2_nand2_2
     - 1092
     - 0.133
     - 0.117
     - 0.122

The peak resident memory of one process was 17.9 MB in the characterisation
and 18.8 MB in the direct check (B2 and B8, from ``/usr/bin/time``), so a pool
of N jobs needs about N times 19 MB.


Own checks
----------

.. list-table:: direct-capacitance (run CI8, bound 5 % or 0.1 fF)
   :header-rows: 1

   * - cell
     - direct points
     - worst error
     - where
     - outside the range
   * - sg13g2_inv_1
     - 204
     - 0.120 fF (2.74 %)
     - A, rise, switching, slew 0.2258 ns, load 3.08 fF
     - 0
   * - sg13g2_nand2_2
     - 396
     - 0.247 fF (3.21 %)
     - A, rise, switching (B = 1), slew 0.8482 ns, load 21.6 fF
     - 0

``ac-capacitance`` (run CI8) gives 2.7570 fF for the rising edge of
sg13g2_inv_1 A with the output forced high and 2.7017 fF for the falling edge
with it forced low. The held transient values differ from them by at most
0.20 % and 0.31 % (both at slew 0.0186 ns), against a bound of 5 %.

.. list-table:: settling (run CI8, bound 0.5 %)
   :header-rows: 1

   * - cell
     - values
     - largest change with waits ten times longer
     - where
   * - sg13g2_inv_1
     - 308
     - 0.133 %
     - output slew, falling edge, slew 2.5074 ns, load 1 fF
   * - sg13g2_nand2_2
     - 644
     - 0.150 %
     - delay, B falling with A = 1, slew 2.5074 ns, load 1 fF

The held capacitance of sg13g2_nand2_2 B (rise, A = 1, slew 0.0966 ns) is
5.860 fF in the model of run CI8. Issue 8 gives 5.652 fF after a 1 ns wait,
5.697 fF after 5 ns and 5.778 fF after 100 ns behind an opposite edge, the
values of the earlier decks, which approach it from below.

In run CI8, the ``arcs`` check of ``signoff`` found charge over swing of
3.749 fF for sg13g2_inv_1 A (written 3.279 fF), 4.046 to 6.642 fF for
sg13g2_nand2_2 A (written 5.676 fF) and 5.001 to 6.551 fF for B (written
5.966 fF), inside its factor of 1.35.

.. list-table:: Faults planted by ``signoff`` (run CI8)
   :header-rows: 1
   :widths: 18 42 40

   * - fault
     - what the patch does
     - what caught it
   * - miller_held
     - switching capacitance taken from the held run
     - ``direct-capacitance``, worst error 39.48 %, 127 of 204 direct values
       outside the written range (``direct-timing`` passed, as the tables
       are unchanged)
   * - specify_index
     - specify delays taken at the fourth slew of the kit's index
     - ``specify``, both delays of every path of both cells
   * - swapped_tables
     - ``cell_rise`` written with the ``cell_fall`` table, and the
       transitions swapped likewise
     - ``direct-timing``, worst error 36.41 % (``fall_transition`` at slew
       60.5 ps, load 14.9 fF)


Second simulations and hand calculations
----------------------------------------

The unit tests of run CI8 print these figures.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - test
     - result
   * - time step halved (``tests/timestep.test``), sg13g2_inv_1 A at slew
       0.174 ns and load 23.4 fF
     - held rise 2.75644 to 2.75642 fF, switching rise 3.06844 to 3.06839 fF,
       switching fall 2.98199 to 2.98196 fF, at most 0.0018 % (bound 0.5 %)
   * - linear NAND of ``tests/cases/linear_nand.sp`` (``tests/hand.test``)
     - switching 4.4065 fF, held rise 3.0001 fF, held fall 4.0000 fF and quiet
       3.0001 fF from the closed-form integral, each met by the
       characteriser's decks within 1 %, the switching value also by the
       direct check's deck, and the delay and output slew of the switching
       deck by the 100 ohm lag and the input slew
   * - the direct check's stimulus (``tests/own_checks.test``)
     - window instants and the capacitance of 2 fF on both edges at 10 and
       90 % thresholds with a derate of 0.5, against values worked out from
       the ramp
   * - ramp length and written slew (``tests/reader.test``)
     - slew / 0.8 for a rising edge at 10 and 90 %, half the ramp and twice
       the measured output slew for a derate of 0.5
   * - delay and slew of ``direct-timing`` (``tests/own_checks.test``)
     - a falling 1 ns slew at 10 and 90 % with a derate of 0.5 passes 50 %
       0.3125 ns into its ramp, so output crossings at 0.6125, 0.55 and
       0.65 ns give a delay of 0.1 ns and a slew of 0.2 ns
   * - specify entries (``tests/timing.test``)
     - the cases ``tests/cases/specify_nand2.lib`` and ``specify_nand2.v``,
       whose entries name their own table and indices, and a copy with one
       delay one slew index early, which fails


CI time
-------

.. list-table::
   :header-rows: 1

   * - run
     - unit tests
     - characterise, write and own checks
     - ``signoff run`` and the pending list
     - whole CI
   * - CI8
     - 17 s
     - 75 s
     - 71 s
     - 163 s
   * - CI2
     - 15 s
     - 228 s
     - 67 s
     - 310 s

The unit-test time is the whole CI time less what ``tests/run`` reports after
the unit tests, and it holds the job-list test, which runs 112 transients
through ``sh`` and again through the pool. The ``signoff run`` time is
dominated by its ``faults`` check (68 s in CI8 and 64 s in CI2), which
re-characterises sg13g2_inv_1 in a copy of the project for miller_held and runs
the direct check of sg13g2_inv_1 for swapped_tables.
