Results
=======

The figures below come from the runs in the first table, made on 2026-12-19 on
a machine with 8 cores, and each figure names its run. Run CI8 was made on
commit 986de75. Runs CI2, B2 and B8 were made on commit d05b634, whose sources
are the same as far as characterisation and checks go (986de75 adds tests and
documents). Release step 1 builds sg13g2_inv_1 and sg13g2_nand2_2 at tt.

.. list-table:: Runs
   :header-rows: 1
   :widths: 8 52 40

   * - run
     - command
     - result
   * - CI8
     - ``bash .ci/run`` in a fresh clone, empty ``HOME``, all 8 cores
     - 119 passed, 0 failed, SIGNOFF OPEN, 92 s of wall time
   * - CI2
     - the same, pinned to two cores with ``taskset -c 0,1`` (``nproc`` gives 2)
     - 105 passed, 0 failed, SIGNOFF OPEN, 157 s of wall time
   * - B2
     - ``make bench JOBS=2``
     - characterisation 54.4 s, direct check 31.5 s of wall time
   * - B8
     - ``make bench JOBS=8``
     - characterisation 22.8 s, direct check 14.0 s of wall time


Characterisation cost
---------------------

The cost per point is the ngspice time of a cell's decks (model loading
included) divided by its transient points, over the kit's grid, the probe rounds
and the fill rounds. Each ngspice process runs on one thread.

.. list-table::
   :header-rows: 1

   * - cell
     - transient points
     - slews added
     - loads added
     - s per point (B2)
     - s per point (B8)
     - s per point (CI8)
   * - sg13g2_inv_1
     - 282
     - 3
     - 3
     - 0.080
     - 0.088
     - 0.094
   * - sg13g2_nand2_2
     - 580
     - 2
     - 4
     - 0.140
     - 0.140
     - 0.163

Both cells gained points in the first load interval, where the Miller part
changes fastest, and sg13g2_inv_1 also in the slew intervals around 0.13, 0.9
and 1.8 ns. The peak resident memory of one process was 17.9 MB in the
characterisation and 20.1 MB in the direct check (B2, from ``/usr/bin/time``),
so a pool of N jobs needs about N times 20 MB.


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
     - 184
     - 0.120 fF (2.74 %)
     - A, rise, switching, slew 0.2258 ns, load 3.08 fF
     - 0
   * - sg13g2_nand2_2
     - 396
     - 0.247 fF (3.20 %)
     - A, rise, switching (B = 1), slew 0.8482 ns, load 21.6 fF
     - 0

.. list-table:: kit-capacitance (run CI8, bound 25 % on the median)
   :header-rows: 1

   * - scope
     - median error
     - worst error
   * - all 9 figures at tt
     - 8.8 %
     - 24.1 % (sg13g2_inv_1 A fall_capacitance)
   * - sg13g2_inv_1 alone
     - 23.1 %
     - 24.1 %
   * - sg13g2_nand2_2 alone
     - 8.0 %
     - 11.9 % (A fall_capacitance)

The written values are means over the refined grid, which holds more points at
small loads, where the Miller part is largest. Over the kit's own 7 x 7 points
the same tables give means 4 to 8 % lower (sg13g2_inv_1 A rise 3.316 fF against
3.565 fF). This was read from the model files of run CI8 and does not change
the written library.

``ac-capacitance`` (run CI8) gives 2.7570 fF for the rising edge of
sg13g2_inv_1 A with the output forced high and 2.7017 fF for the falling edge
with it forced low. The held transient values differ from them by at most
0.20 % and 0.31 % (both at slew 0.0186 ns), against a bound of 5 %.

In run CI8, the ``arcs`` check of ``signoff`` found charge over swing of
3.747 to 3.749 fF for sg13g2_inv_1 A (written 3.53 fF), 4.05 to 6.64 fF for
sg13g2_nand2_2 A (written 6.05 fF) and 5.00 to 6.55 fF for B (written
6.15 fF), inside its factor of 1.35. The ``faults`` check planted miller_held
and ``direct-capacitance`` failed on it, with a worst error of 39.5 %.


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
     - held rise 2.75643 to 2.75642 fF, switching rise 3.06843 to 3.06836 fF,
       switching fall 2.98196 to 2.98196 fF, at most 0.0023 % (bound 0.5 %)
   * - linear NAND of ``tests/cases/linear_nand.sp`` (``tests/hand.test``)
     - switching 4.4065 fF, held rise 3.0001 fF, held fall 4.0000 fF and quiet
       3.0001 fF from the closed-form integral, each met by the characteriser's decks within 1 %,
       the switching value also by the direct check's deck, and the delay and
       output slew of the switching deck by the 100 ohm lag and the input slew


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
     - 3 s
     - 41 s
     - 48 s
     - 92 s
   * - CI2
     - 3 s
     - 99 s
     - 55 s
     - 157 s

The unit-test time is the whole CI time less what ``tests/run`` reports after
the unit tests. The ``signoff run`` time is dominated by its ``faults`` check
(46 s in CI8), which re-characterises sg13g2_inv_1 in a copy of the project.
