Results
=======

The figures below come from the runs in the first table, made on 2026-12-19 on
a machine with 8 cores, and each figure names its run. Release step 1 builds
sg13g2_inv_1 and sg13g2_nand2_2 at tt. The characterisation and the checks are
the same in all four runs. The commits between them change comments, documents,
the list of ``tecapa check all`` and the matching of the kit's ``function``
attribute as a whole word, which reads the kit's Liberty as before.

.. list-table:: Runs
   :header-rows: 1
   :widths: 8 14 44 34

   * - run
     - commit
     - command
     - result
   * - CI8
     - f0e8b21
     - ``bash .ci/run`` in a fresh clone, empty ``HOME``, all 8 cores
     - 175 passed, 0 failed, SIGNOFF OPEN, 124 s of wall time
   * - CI2
     - 52f7e98
     - the same, pinned to two cores with ``taskset -c 0,1`` (``nproc`` gives 2)
     - 175 passed, 0 failed, SIGNOFF OPEN, 257 s of wall time
   * - B8
     - 0a91ba2
     - ``make bench JOBS=8``
     - characterisation 29.2 s, direct check 9.9 s of wall time
   * - B2
     - 0a91ba2
     - ``make bench JOBS=2``, pinned to two cores
     - characterisation 79.5 s, direct check 22.0 s of wall time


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
point one. The cost per transient is the ngspice time of a cell's decks (model
loading included) divided by its transients, over the kit's grid, the probe
rounds and the fill rounds.

.. list-table::
   :header-rows: 1

   * - cell
     - transients
     - slews added
     - loads added
     - s per transient (B2)
     - s per transient (B8)
     - s per transient (CI8)
   * - sg13g2_inv_1
     - 526
     - 3
     - 3
     - 0.064
     - 0.071
     - 0.068
   * - sg13g2_nand2_2
     - 1092
     - 2
     - 4
     - 0.107
     - 0.116
     - 0.110

The peak resident memory of one process was 17.9 MB in the characterisation
and 18.1 MB in the direct check (B2 and B8, from ``/usr/bin/time``), so a pool
of N jobs needs about N times 18 MB.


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
3.747 to 3.749 fF for sg13g2_inv_1 A (written 3.279 fF), 4.046 to 6.642 fF for
sg13g2_nand2_2 A (written 5.676 fF) and 5.001 to 6.552 fF for B (written
5.966 fF), inside its factor of 1.35. The ``faults`` check planted
miller_held, and ``direct-capacitance`` failed on it with a worst error of
39.48 % and 125 of 184 direct values outside the written range.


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
     - 2 s
     - 65 s
     - 57 s
     - 124 s
   * - CI2
     - 3 s
     - 204 s
     - 50 s
     - 257 s

The unit-test time is the whole CI time less what ``tests/run`` reports after
the unit tests. The ``signoff run`` time is dominated by its ``faults`` check,
which re-characterises sg13g2_inv_1 in a copy of the project.
