Results
=======

The figures below come from the runs in the first table, made on 2026-12-20 on
a machine with 8 cores, and each figure names its run. Release step 3 builds
the six kit cells sg13g2_inv_1, sg13g2_nand2_2, sg13g2_a21oi_1, sg13g2_mux2_1,
sg13g2_xor2_1 and sg13g2_ebufn_2 at tt, with pin capacitances (the stage-held
condition and the three-state output included) and timing tables. Since
commit a5c1bae, CI characterises a fixed sample of four of them and
``signoff`` judges the other two from the committed models of ``make samples``
(section CI on a fixed sample). The figures of the six cells did not move:
every Liberty file that run S8 wrote equals the one committed before it but
for its first line, and its own checks gave the worst figures of CI8.
Release step 4 adds the own cells tecapa_schmitt_1 and
tecapa_schmitt_cascade_1 with their thresholds at tt, ss and ff, the
hysteresis bench and the ordering study (section Thresholds of the Schmitt
cells), and their capacitance, timing and Liberty at tt with the curves of
capacitance against input voltage (section Models of the Schmitt cells).
tecapa_schmitt_1 joined the CI sample. The figures of the six kit cells did
not move, and ``signoff`` passed every check in CI8-models. The next step adds
the ``three_state_disable`` group of sg13g2_ebufn_2 at tt (section Three-state
disable delay); its other tables and every other cell's files stayed as they
were, and ``signoff`` passed every check in CI8-disable. Release step 5 maps
the 4-bit adder onto the written cells of tt, writes its SDF and plays its
timed paths back in ngspice (section Mapped adder). The Liberty files lost
their capacitance ranges on the way (R19), which moved no table. Commit
0095b12 writes them again, with the held and the switching mean of each pin
and edge as their ends, and ``paths`` times every route under maximum and
minimum analysis (section Mapped adder). No table and no typical capacitance
moved. Release step 6 draws the plots and writes a datasheet for every cell
(section Plots and datasheets). It moved no figure of any Liberty file.
Release step 7 builds every cell at ss and ff (section Corners). Its changes
to the method (every interval probed on every line, a longer wait at ss, 12
lines per axis, template names by index) moved the tables at tt as well:
every cell gained probes, and the grids of four cells at tt gained lines
(sg13g2_inv_1, sg13g2_nand2_2, sg13g2_a21oi_1 and sg13g2_ebufn_2).
tecapa_schmitt_1 and its cascade are written at tt and ff and left out of ss
by ``signoff``'s capacitance bound. Release step 8 adds the receiver model to
every written file (section Receiver capacitance); it moved no other table
but those of two grids at ff that gained a line. Since commit ed2b1de every
deck is driven by the library's input edge in place of a straight ramp, which
moved every table of every cell (section Input edge, with its own runs made
on 2026-12-21). The switching, quiet and disabled decks also measure the
charge over the whole swing and its parts outside the window, and the own
cells are written at ss (section Charge outside the window). The figures of
the other sections come from the runs that they name, most of them made with
the straight ramp.

.. list-table:: Runs
   :header-rows: 1
   :widths: 8 14 44 34

   * - run
     - commit
     - command
     - result
   * - FRESH8-corners
     - b1c4007
     - ``make samples JOBS=8`` in a fresh clone with an empty build folder
       and an empty ``HOME``, alone on the machine's 8 cores
     - 1190 s of wall time (characterisation 185, 187 and 274 s at tt, ss
       and ff) and 153 MB peak memory of one process; every file that it
       wrote under ``liberty/`` and ``doc/plots`` equals the committed one
       byte for byte (``git status`` clean)
   * - CI2-corners
     - b1c4007
     - ``bash .ci/run`` in a fresh clone, empty ``HOME``, pinned to two cores
       with ``taskset -c 0,1``, alone on the machine
     - 775 passed, 0 failed, SIGNOFF OPEN (the two own cells left out of ss,
       both on the pending list), 1467 s of wall time; ``rebuilt`` 21 of 21,
       ``arcs`` 555 of 555, ``reference`` 3 of 3, ``faults`` 9 of 9
   * - CI6-corners
     - 4faf74c
     - ``bash .ci/run`` in a fresh clone, empty ``HOME``, pinned to six
       cores with ``taskset -c 2-7``
     - 774 passed, 1 failed, SIGNOFF FAIL in 614 s of wall time: ``arcs``
       failed tecapa_schmitt_1 and tecapa_schmitt_cascade_1 at ss on the
       capacitance bound of 1.35 (section Corners); every other item passed,
       ``rebuilt`` 22 of 22, ``reference`` 3 of 3, ``faults`` 9 of 9
   * - S8-corners
     - 4faf74c (run on its tree before the commit)
     - ``make samples JOBS=8`` on the build of S8-plots and of first runs at
       ss and ff
     - all 24 cell-corners written, 592 s of wall time and 151 MB peak
       memory of one process; every cell at every corner simulated new
       probe decks
   * - S8-held
     - b1c4007 (run on its tree before the commit)
     - ``make samples JOBS=8`` on the build of S8-corners
     - every deck reused, 295 s of wall time; the own cells left out at ss
       by ``tecapa::kit::withheld``, and no Liberty file changed
   * - CI8-plots
     - 89c27ca
     - ``bash .ci/run`` in a fresh clone, empty ``HOME``, all 8 cores
       (matplotlib 3.10.1+dfsg1 of Debian's ``python3-matplotlib``)
     - 728 passed, 0 failed, SIGNOFF PASS, 427 s of wall time; ``faults``
       9 of 9, plots_swapped_edges caught by ``tests/plots.test``;
       ``rebuilt`` 15 of 15, the five datasheets of the sample among them;
       the plot step took 34 s for 52 figures and five datasheets
   * - S8-plots
     - 89c27ca (run on its tree before the commit)
     - ``make samples JOBS=8`` on the build of S6-ranges
     - all eight cells written, 97 s of wall time; the hysteresis decks ran
       again for their waveforms, every other deck was reused; 100 figures
       at tt and 4 loops at ss and ff, eight datasheets, and four examples
       of 202,965 bytes in ``doc/plots``. Of the committed files only
       ``checks.txt`` changed among the existing ones (its sha256 lines, the
       matplotlib line, the datasheet and example lines, and the words of
       the ``kit-capacitance`` figure)
   * - CI6-ranges
     - 0095b12
     - ``bash .ci/run`` in a fresh clone, empty ``HOME``, pinned to six cores
       with ``taskset -c 2-7`` while CI2-ranges ran on the other two
     - 643 passed, 0 failed, SIGNOFF PASS, 411 s of wall time; ``faults`` 8
       of 8, capacitance_ranges caught by ``paths`` with the figures of
       section Mapped adder
   * - CI2-ranges
     - 0095b12
     - the same, pinned to two cores with ``taskset -c 0,1``
     - 643 passed, 0 failed, SIGNOFF PASS, 803 s of wall time; ``faults`` 8
       of 8
   * - S6-ranges
     - 0095b12 (run on its tree before the commit)
     - ``make samples JOBS=6`` in an empty build folder, then again on that
       build after the paths check and one proc of ``tcl/model.tcl`` changed
     - all eight cells written, 466 s of wall time and 34.8 MB peak memory of
       one process; the second run reused every deck and took 42 s. Of the
       committed files, each Liberty file gained its range lines and nothing
       else, and ``checks.txt`` changed in its sha256 lines and in the words
       of ``direct-capacitance`` (reported extremes)
   * - CI8-adder
     - f794274
     - ``bash .ci/run`` in a fresh clone, empty ``HOME``, all 8 cores (Yosys
       0.69+post, OpenSTA 3.1.0, Icarus Verilog 13.0)
     - 609 passed, 0 failed, SIGNOFF PASS, 445 s of wall time; the mapped
       design's steps took 17 s
   * - CI2-adder
     - 85a0a26 (f794274 with the fault capacitance_ranges and documents)
     - the same, pinned to two cores with ``taskset -c 0,1``
     - 609 passed, 0 failed, SIGNOFF PASS, 979 s of wall time; ``faults`` 8
       of 8, capacitance_ranges caught by ``paths`` with the figures of
       FC-ranges
   * - PATHS-ranges
     - before f794274, on its tree with the capacitance ranges still written
     - ``bin/tecapa synth``, ``sta`` and ``check paths`` at tt
     - ``paths`` FAIL: 11.07, 14.48 and 20.00 %
   * - RANGE-probes
     - before f794274, on copies of the written Liberty files
     - OpenSTA on the three routes of PATHS-ranges under their vectors, with
       the ranges left out, taken over the switching values alone, or taken
       over the means at each slew
     - the table of section Mapped adder
   * - FC-ranges
     - f794274 with ``tests/faults/capacitance_ranges.patch``, in a copy of the
       build of CI8-adder
     - the fault's build and command of ``signoff/tecapa.toml``
     - ``paths`` FAIL: 10.60, 14.00 and 19.47 %
   * - CI8-close
     - 7f16edd (3fd78af with the second deck renamed, the direct disable
       delay taken through the proc of the switching delays, and documents)
     - ``bash .ci/run`` in a fresh clone, empty ``HOME``, all 8 cores
     - 577 passed, 0 failed, SIGNOFF PASS, 394 s of wall time
   * - CI8-disable
     - 3fd78af
     - ``bash .ci/run`` in a fresh clone, empty ``HOME``, all 8 cores
     - 573 passed, 0 failed, SIGNOFF PASS, 433 s of wall time
   * - CI2-disable
     - 3fd78af
     - the same, pinned to two cores with ``taskset -c 0,1``
     - 573 passed, 0 failed, SIGNOFF PASS, 1048 s of wall time
   * - S8-disable
     - 7f2cad4 and ccd661f (each run on its tree before the commit)
     - ``make samples JOBS=8`` and ``JOBS=4`` on the build of the earlier runs
     - all eight cells written; only the 17 disable decks of sg13g2_ebufn_2
       simulated, every other deck reused, and of the committed files only
       ``sg13g2_ebufn_2.lib``, ``sg13g2_ebufn_2.v`` and ``checks.txt`` changed
   * - PULL
     - before 7f2cad4
     - DC operating points of sg13g2_ebufn_2 with TE_B = 0, A at either level
       and a resistor of 20, 40 or 60 kohm from Z to the rail opposite A, at
       tt, ss and ff, run with ``ngspice -b`` outside the flow
     - the held levels of section Three-state disable delay
   * - GRID-direct
     - 3fd78af
     - the direct check's disable deck (``tecapa::direct::disable_deck``) at
       four grid points of each disable table, run with ``ngspice -b``
       outside the flow and read against ``disable.csv`` of the same tree
     - delays within 0.03 %, transitions within 0.001 %
   * - DIS-fault
     - 3fd78af, in signoff's copy of the tree with
       ``tests/faults/disable_threshold.patch`` applied (the ``faults`` check
       of CI8-disable)
     - ``bin/tecapa characterise`` and ``bin/tecapa write`` for sg13g2_ebufn_2
       at tt, then ``bin/tecapa check direct-capacitance``
     - ``direct-timing`` FAIL, worst error 2082.13 % on a disable table
   * - CI8-models
     - 3892d97
     - ``bash .ci/run`` in a fresh clone, empty ``HOME``, all 8 cores
     - 530 passed, 0 failed, SIGNOFF PASS, 350 s of wall time
   * - CI2-models
     - 3892d97
     - the same, pinned to two cores with ``taskset -c 0,1``
     - 530 passed, 0 failed, SIGNOFF PASS, 859 s of wall time
   * - S8-models
     - 3892d97 (run on its tree before the commit)
     - ``make samples JOBS=8`` on the build of the earlier runs
     - all eight cells written; the six kit cells' decks reused and their
       Liberty files unchanged
   * - CI8-schmitt
     - 4c71102
     - ``bash .ci/run`` in a fresh clone, empty ``HOME``, all 8 cores
     - 489 passed, 0 failed, SIGNOFF OPEN, 288 s of wall time
   * - CI2-schmitt
     - 4c71102
     - the same, pinned to two cores with ``taskset -c 0,1``
     - 489 passed, 0 failed, SIGNOFF OPEN, 740 s of wall time
   * - SZ
     - before 4c71102
     - DC sweeps of 0.2 mV steps of edited copies of the Schmitt netlist at
       tt, ss and ff, the output driving one stage, run with ``ngspice -b``
       outside the flow
     - the sizing tables of section Thresholds of the Schmitt cells
   * - RAMP-ss, STEP-ss
     - before 4c71102, with the netlists committed there
     - copies of ``benches/hysteresis.sp`` at ss with the ramp and the largest
       step edited, run with ``ngspice -b`` outside the flow
     - the table Ramp rate and time step
   * - TH-fault
     - before 4c71102, in a copy of the tree with
       ``tests/faults/coarse_ramp_step.patch`` applied
     - ``bin/tecapa thresholds`` and ``bin/tecapa check dc-thresholds`` for
       tecapa_schmitt_1 at tt, ss and ff
     - ``dc-thresholds`` FAIL at tt (12.47 mV), ss (5.27 mV) and ff (17.72 mV)
   * - SECTION-probe
     - before 4c71102, in a copy of the tree whose threshold decks load
       mos_tt at every corner
     - ``bin/tecapa thresholds`` and ``bin/tecapa check dc-thresholds`` for
       tecapa_schmitt_1 at ss
     - ``dc-thresholds`` PASS, 4.02 mV
   * - CI8-sample
     - a5c1bae
     - ``bash .ci/run`` in a fresh clone, empty ``HOME``, all 8 cores
     - 430 passed, 0 failed, SIGNOFF OPEN, 225 s of wall time
   * - CI2-sample
     - a5c1bae
     - the same, pinned to two cores with ``taskset -c 0,1``
     - 430 passed, 0 failed, SIGNOFF OPEN, 566 s of wall time
   * - CI8-final
     - 76eaf2d (a5c1bae with the digest code in one proc, a clean job list
       when a reused refinement ends, and the sample step refusing tables of
       other sources)
     - ``bash .ci/run`` in a fresh clone, empty ``HOME``, all 8 cores
     - 434 passed, 0 failed, SIGNOFF OPEN, 216 s of wall time, the same
       ``signoff`` items passed and 21 s of faults
   * - S8
     - a5c1bae (run on its tree before the commit)
     - ``make samples JOBS=8`` in an empty build folder
     - all six kit cells written, 399 s of wall time, 32.9 MB peak memory of
       one process
   * - S8-reuse
     - a5c1bae, with the documents and a comment of ``tcl/provenance.tcl``
       changed after it
     - ``make samples JOBS=8`` again, on the build of S8
     - every deck reused, 45.4 s of wall time
   * - BASE8
     - 3ba050c (before the fixed sample and reuse)
     - ``bash .ci/run`` in a fresh clone, empty ``HOME``, all 8 cores
     - 376 passed, 0 failed, SIGNOFF OPEN, 734 s of wall time
   * - CI8
     - bba8002
     - ``bash .ci/run`` in a fresh clone, empty ``HOME``, all 8 cores
     - 376 passed, 0 failed, SIGNOFF OPEN, 816 s of wall time
   * - CI2
     - bba8002
     - the same, pinned to two cores with ``taskset -c 0,1`` (``nproc`` gives 2)
     - 376 passed, 0 failed, SIGNOFF OPEN, 1462 s of wall time
   * - CI2-early
     - 3b5a316 (the same method and tables, with the three faults of step 2)
     - the same as CI2
     - 376 passed, 0 failed, SIGNOFF OPEN, 1929 s of wall time
   * - B8
     - 98ec7ef
     - ``make bench JOBS=8``
     - characterisation 283.8 s, direct check 153.5 s of wall time
   * - B8-plain
     - 1068c27 (branch ``bench/plain-windows``, 98ec7ef with the switching
       transients ending after the plain settling time and the ramp
       breakpoints kept for one more ramp time)
     - ``make bench JOBS=8``
     - characterisation 425.6 s, direct check 157.9 s of wall time

SIGNOFF OPEN in CI8 and CI2 means that every failed ``signoff`` item stands
on ``signoff/pending`` (the own Schmitt cells and the specification rows of
step 4). The ``reference``, ``arcs``, ``logic``, ``rebuilt`` and ``faults``
checks passed in full, and ``liberty`` passed for all six kit cells. Its note
named the missing ``three_state_disable`` arc of sg13g2_ebufn_2, which stood
on the pending list as ``release1:view:three_state_disable`` until CI8-disable,
whose ``liberty`` check notes no missing arc.


Summary per cell
----------------

.. list-table:: At tt, run CI8
   :header-rows: 1
   :widths: 16 14 22 24 24

   * - cell
     - kit median (``reference``, delays and slews)
     - worst ``arcs`` error (bound 5 % or 2 ps)
     - worst ``direct-capacitance`` error (bound 5 % or 0.1 fF)
     - worst ``direct-timing`` error (bound 5 % or 2 ps)
   * - sg13g2_inv_1
     - 5.96 %
     - 4.72 ps (2.00 %)
     - 0.120 fF (2.74 %)
     - 6.46 ps (3.38 %)
   * - sg13g2_nand2_2
     - 5.38 %
     - 15.39 ps (3.38 %)
     - 0.247 fF (3.21 %)
     - 13.47 ps (3.97 %)
   * - sg13g2_a21oi_1
     - 4.32 %
     - 9.54 ps (2.65 %)
     - 0.152 fF (3.52 %)
     - 4.57 ps (3.56 %)
   * - sg13g2_mux2_1
     - 1.66 %
     - 1.42 ps (2.52 %)
     - 0.040 fF (2.01 %)
     - 2.44 ps (2.90 %)
   * - sg13g2_xor2_1
     - 1.37 %
     - 5.73 ps (1.97 %)
     - 0.130 fF (2.40 %)
     - 5.62 ps (2.85 %)
   * - sg13g2_ebufn_2
     - 4.42 %
     - 3.13 ps (3.35 %)
     - 0.159 fF (2.40 %)
     - 1.22 ps (28.64 %, under the 2 ps floor)

All six cells are in the written library at tt, and none stands on the pending
list with a measured error. With its disable tables, the worst
``direct-timing`` error of sg13g2_ebufn_2 in run CI8-disable is 4.16 ps
(4.31 %, 0.86 of the bound) on ``cell_fall`` of the disable group (section
Three-state disable delay); its other figures in this table did not move.


Timing tables
-------------

Every combinational arc has ``cell_rise``, ``cell_fall``, ``rise_transition``
and ``fall_transition`` on the refined grid of its group, and TE_B of
sg13g2_ebufn_2 has one ``three_state_enable`` group. The figures are taken from
``build/signoff/tecapa/report.json`` and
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
     - 7064
     -
     -
     - 2.68 %
     -
   * - sg13g2_inv_1
     - 440
     - 5.64 %
     - 6.43 %
     - 5.96 %
     - 22.5 % (``cell_rise``)
   * - sg13g2_nand2_2
     - 728
     - 5.19 %
     - 5.62 %
     - 5.38 %
     - 21.3 % (``cell_rise`` of A)
   * - sg13g2_a21oi_1
     - 2056
     - 4.26 %
     - 4.38 %
     - 4.32 %
     - 23.5 % (``cell_fall`` of B1, A1 = 0 and A2 = 1)
   * - sg13g2_mux2_1
     - 1892
     - 1.42 %
     - 1.82 %
     - 1.66 %
     - 32.4 % (``rise_transition`` of A0, A1 = 1 and S = 0)
   * - sg13g2_xor2_1
     - 1260
     - 1.46 %
     - 1.36 %
     - 1.37 %
     - 17.9 % (``cell_rise`` of B, A = 1)
   * - sg13g2_ebufn_2
     - 688
     - 4.16 %
     - 4.79 %
     - 4.42 %
     - 154 % (``cell_rise`` of the TE_B enable, slew 2.507 ns, smallest
       load: -43.1 ps against the kit's 79.3 ps)

The worst entry of sg13g2_ebufn_2 lies where a slow TE_B ramp lets Z rise past
50 % before TE_B crosses its own 50 %, so the delay is negative. ``signoff``'s
``arcs`` check simulates the same arc with Z starting at the other rail and
agrees with the table (3.13 ps at its worst), so the difference lies in how the
kit's enable arc was characterised, which its Liberty does not state.

.. list-table:: Against fresh ngspice runs (``signoff`` arcs, run CI8, bound 5 % or 2 ps)
   :header-rows: 1

   * - cell
     - items
     - worst error
     - where
   * - sg13g2_inv_1
     - 8 (4 tables, a grid point and a point between grid points each)
     - 4.72 ps (2.00 %, 0.40 of the bound)
     - ``fall_transition``, between grid points, slew 1521 ps, load 7.74 fF
       (table 231.5 ps, ngspice 236.2 ps)
   * - sg13g2_nand2_2
     - 16
     - 15.39 ps (3.38 %, 0.68 of the bound)
     - ``cell_fall`` of B (A = 1), between grid points, slew 1885 ps, load
       32.4 fF (table 440.4 ps, ngspice 455.8 ps)
   * - sg13g2_a21oi_1
     - 40
     - 9.54 ps (2.65 %, 0.53 of the bound)
     - ``cell_rise`` of A1 (A2 = 1, B1 = 0), between grid points, slew
       951.9 ps, load 17.0 fF (table 349.9 ps, ngspice 359.5 ps)
   * - sg13g2_mux2_1
     - 48
     - 1.42 ps (2.52 %, 0.50 of the bound)
     - ``fall_transition`` of A0 (A1 = 0, S = 0), between grid points, slew
       550.1 ps, load 2.92 fF (table 54.97 ps, ngspice 56.39 ps)
   * - sg13g2_xor2_1
     - 32
     - 5.73 ps (1.97 %, 0.39 of the bound)
     - ``cell_rise`` of A (B = 1), between grid points, slew 485.1 ps, load
       17.0 fF (table 285.7 ps, ngspice 291.4 ps)
   * - sg13g2_ebufn_2
     - 16
     - 3.13 ps (3.35 %, 0.67 of the bound)
     - ``rise_transition`` of the TE_B enable, at a grid point, slew
       329.4 ps, load 9.61 fF, Z starting at 0 V (table 90.48 ps, ngspice
       93.61 ps)

.. list-table:: direct-timing (run CI8, bound 5 % or 2 ps)
   :header-rows: 1

   * - cell
     - delays and slews
     - worst error
     - where
   * - sg13g2_inv_1
     - 364
     - 6.46 ps (3.38 %, 0.68 of the bound)
     - ``cell_rise``, slew 0.4332 ns, load 14.9 fF
   * - sg13g2_nand2_2
     - 592
     - 13.47 ps (3.97 %, 0.79 of the bound)
     - ``cell_rise`` of B (A = 1), slew 1.678 ns, load 27.5 fF
   * - sg13g2_a21oi_1
     - 1692
     - 4.57 ps (3.56 %, 0.71 of the bound)
     - ``cell_fall`` of B1 (A1 = 1, A2 = 0), slew 0.8482 ns, load 2.28 fF
   * - sg13g2_mux2_1
     - 1512
     - 2.44 ps (2.90 %, 0.58 of the bound)
     - ``rise_transition`` of A0 (A1 = 1, S = 0), slew 1.678 ns, load 2.28 fF
   * - sg13g2_xor2_1
     - 1008
     - 5.62 ps (2.85 %, 0.57 of the bound)
     - ``cell_rise`` of B (A = 1), slew 1.678 ns, load 2.28 fF
   * - sg13g2_ebufn_2
     - 586
     - 1.22 ps (28.64 % of a 4.3 ps delay, 0.61 of the bound)
     - ``cell_rise`` of the TE_B enable (A = 1), slew 2.244 ns, load 6.09 fF

The ``specify`` check of run CI8 found every path of the six cells (1, 2, 5,
6, 4 and 2) equal to its ``cell_rise`` and ``cell_fall`` entries at slew
0.174 ns and the third load of the kit's index. ``rebuilt`` found the six
committed samples in ``liberty/tt`` equal to the built libraries.


Three-state disable delay
-------------------------

sg13g2_ebufn_2 has a ``three_state_disable`` group of TE_B at tt, with the
definition of ``doc/method.rst`` (section Three-state disable delay): a
60 kohm pull to the other rail, switched in as the edge starts, and Z moving a
tenth of VDD from its driven rail, over the slew and load grid.

.. list-table:: Held level of the enabled output against the pull at the other rail (probe PULL, bound 5 % of VDD at 60 kohm)
   :header-rows: 1

   * - corner
     - Z low (A = 0), NMOS pair
     - Z high (A = 1), PMOS pair
   * - tt, 1.20 V
     - 1.6 % (20 kohm: 4.8 %)
     - 2.8 % (20 kohm: 8.4 %, 40 kohm: 4.2 %)
   * - ss, 1.08 V
     - 2.5 % (20 kohm: 7.6 %)
     - 4.1 % (20 kohm: 12.4 %, 40 kohm: 6.2 %)
   * - ff, 1.32 V
     - 1.3 % (20 kohm: 3.7 %)
     - 1.9 % (20 kohm: 5.6 %, 40 kohm: 2.8 %)

The on-resistance behind these levels is about 1.0 kohm (NMOS pair) and
1.75 kohm (PMOS pair) at tt and 1.54 and 2.60 kohm at ss. Every disable deck
of CI8-disable checked its own held level at tt against the 5 % bound.

The disable grids of CI8-disable are the kit's 7 slews by 7 loads for Z
leaving 0 (A = 0) and 8 by 8 for Z leaving 1 (A = 1), where refinement added
the slew 42.4 ps and the load 16.8 fF (largest probe misses 5.3 % and 7.6 % of
the delay against a margin of 2.5 %). The 17 disable decks hold 299
transients and took 65.1 s of ngspice, of the cell's 1440 transients and
262.1 s.

The group's ``rise_transition`` and ``fall_transition`` are written as the
scalar 0. The pulled output's slews below are measured and drawn, and no
view holds them (section Route through an enabled sg13g2_ebufn_2 gives the
paths that they made slow as transitions).

.. list-table:: Disable delays and pulled slews at tt (CI8-disable), ns
   :header-rows: 1

   * - table
     - slew 18.6 ps, load 5.50 fF
     - slew 2.507 ns, load 5.50 fF
     - slew 18.6 ps, load 604 fF
     - slew 2.507 ns, load 604 fF
   * - ``cell_rise`` (Z leaves 0)
     - 0.128
     - 0.279
     - 3.884
     - 3.461
   * - ``cell_fall`` (Z leaves 1)
     - 0.127
     - 0.051
     - 3.913
     - 2.836
   * - pulled slew, Z leaves 0
     - 0.794
     - 0.803
     - 50.64
     - 50.65
   * - pulled slew, Z leaves 1
     - 0.852
     - 1.016
     - 50.71
     - 50.71

Along the load axis the pull dominates: the delay grows by about 6.3 ns and
the transition by about 83 ns per pF, near a tenth and 1.39 times 60 kohm
times the load. At the smallest load Z leaves 0 later than 1 at slow slews,
as TE_B reaches the PMOS pair directly and the NMOS pair through the inverter.

``direct-timing`` of CI8-disable judged the disable tables at 87 points (37 of
A = 0 and 50 of A = 1), a delay and a slew each:

.. list-table:: direct-timing on the disable tables (CI8-disable, bound 5 % or 2 ps)
   :header-rows: 1

   * - values
     - worst error
     - where
   * - 174
     - 4.16 ps (4.31 %, 0.86 of the bound)
     - ``cell_fall`` (Z leaves 1), slew 0.2258 ns, load 9.26 fF (table
       100.6 ps, direct 96.4 ps)

This worst error is also the worst of the whole cell (760 delays and slews),
whose enable and combinational tables stay as in CI8. At grid points the
check's deck met the tables within 0.03 % for delays and 0.001 % for
transitions (run GRID-direct), so the error between grid points is
that of the bilinear interpolation across the curved slew dependence of Z
leaving 1, which the refinement's 2.5 % margin at the geometric-mean probes
let through.

.. list-table:: Written disable tables over the kit's, at the points of the kit's index within the written grid (CI8-disable, ``build/report/tt/capacitance.md``)
   :header-rows: 1

   * - table
     - points
     - median
     - smallest
     - largest
     - at the kit's first slew and load (written, kit)
   * - ``cell_rise``
     - 49
     - 8.01
     - 1.18
     - 84.30
     - 0.1281 ns, 0.0461 ns
   * - ``cell_fall``
     - 42
     - 16.44
     - 0.71
     - 87.60
     - 0.1459 ns, 0.0276 ns (at the kit's 8.40 fF)
   * - ``rise_transition``
     - 49
     - 103.33
     - 3.39
     - 1099.00
     - 0.7938 ns, 0.0461 ns
   * - ``fall_transition``
     - 42
     - 253.29
     - 13.01
     - 1123.86
     - 1.0946 ns, 0.0276 ns

The kit's disable tables are flat along the load axis and its transition
tables repeat its delays, so the ratios grow with the load. At the kit's
smallest load the written delays are 1.2 to 2.8 times the kit's for Z
leaving 0 and 0.7 to 5.3 times for Z leaving 1 (below the kit's at the
slowest slew only). The kit's ``cell_fall`` index holds loads 2.9 fF above
those of its ``cell_rise``, and its last load (607.4 fF) lies beyond the
written grid, so 42 of its 49 points are compared. These are figures, not a
bound.

``disable-second`` (``tests/disable.test``) runs the fixed deck
``tests/cases/ebufn_2_disable_second.sp``, written to the definition apart
from the characteriser's templates and code, and compares it with the committed Liberty at slew 0.3294 ns and load 5.50 fF.
In run CI8-close it gave 0.174996 ns against the written 0.174981 ns for
``cell_rise`` and 0.075516 ns against 0.075500 ns for ``cell_fall`` (0.01 %
and 0.02 %, within the test's 2 %). The two entries differ by a factor of 2.3,
so a factor of 2 or swapped high and low fails the test. The fault
disable_threshold (DIS-fault) ends the delay at the output's lower slew
threshold (20 % of VDD) and was caught by ``direct-timing`` (2082.13 % on
``cell_fall`` at slew 1.678 ns, load 162.9 fF, over 148 disable values, as
the faulty tables were refined to other grids).


Mapped adder
------------

Yosys mapped ``designs/adder4.v`` onto the written cells of tt (run
CI8-adder) with 23 instances: 12 sg13g2_nand2_2, 8 sg13g2_xor2_1, 2
sg13g2_inv_1 and 1 sg13g2_a21oi_1. No own cell and no sg13g2_ebufn_2 was
used; without ``-dont_use``, ABC took nine tecapa_schmitt_1. The unit test
``design-vectors`` ran all 512 vectors through the mapped netlist with the
committed Verilog models in Icarus, with no wrong sum.

OpenSTA (input slew 96.6 ps, output load 23.4 fF) gave 0.6484 ns for the worst
rising path (a_0 falling to sum_3), 0.5800 ns for the worst falling path (a_0
falling to sum_3) and 0.5298 ns for the carry path (a_0 rising to cout),
without a warning in reading the Liberty files, the netlist and the SDF.

``sdf`` (CI8-adder) took the inverter ``_34_``, the first IOPATH without COND
whose input one primary input toggles alone. Icarus delayed its output by
0.050 ns rising and 0.063 ns falling, the SDF's typical values of 0.050192 and
0.062822 ns at the models' 1 ps. The SDF's maximum values, 0.055701 and
0.064099 ns, lay 0.002 % and 0.001 % from the project's interpolation of the
tables at OpenSTA's slew and load (bound 1 %). 61 of the 63 IOPATH entries
have a COND and were compared in OpenSTA alone. Icarus reported the empty
typical field of the header's VOLTAGE and TEMPERATURE, which the check
accepts by line and prints. In ``tests/design.test``, the copy with every
typical field emptied made Icarus keep the specify delays (0.193 and
0.173 ns) without a warning and failed, and the copy with the entry's rise and
fall swapped failed on the interpolation.

.. list-table:: paths (CI6-ranges, bound 10 %)
   :header-rows: 1

   * - path
     - vector of the other inputs
     - ngspice
     - OpenSTA, maximum analysis
     - OpenSTA, minimum analysis
   * - rising: a_0 falling to sum_3 rising, 7 cells
     - a_1..3 = 0, b_0 = 0, b_1..3 = 1, cin = 1
     - 0.6376 ns
     - 0.6488 ns, 1.75 %
     - 0.6036 ns, 5.34 %
   * - falling: a_0 falling to sum_3 falling, 7 cells
     - as above with b_3 = 0
     - 0.5662 ns
     - 0.5804 ns, 2.51 %
     - 0.5355 ns, 5.41 %
   * - carry: a_0 rising to cout rising, 9 cells
     - as for the rising path
     - 0.5158 ns
     - 0.5301 ns, 2.77 %
     - 0.4787 ns, 7.19 %

Without ranges, CI8-adder timed the same routes under maximum analysis at
0.6484, 0.5800 and 0.5298 ns (1.70, 2.45 and 2.71 %). The upper ends of the
written ranges add 0.3 to 0.4 ps to that, and minimum analysis gives 45 to
51 ps less than maximum analysis. CI8-adder did not time minimum paths.

The minimum analysis also takes the smaller slew at every pin, and OpenSTA 3.1
keeps at a cell output the slews of arcs that the vector does not sensitise.
At ``_18_/X`` falling in the rising path, the maximum slew is 84.9 ps, the
value that ``report_dcalc`` gives for B rising to X falling, although b_0 is
held at 0 by case analysis. The sensitised arc, A to X under ``!B``, gives
50.7 ps at that load, and the minimum slew is 48.0 ps, the same arc at the
lower load. At this pin the maximum analysis thus carries a pessimistic slew
and the minimum analysis the sensitised arc's. Under minimum analysis the
input slew of ``_31_`` in the carry path, 18.2 ps, lies below the smallest
slew of the tables, 18.6 ps, so OpenSTA extrapolates there and the check
prints no table delay for that stage.

In each path the sum of the tables at OpenSTA's slews and loads equals
OpenSTA's delay to 0.1 ps, so OpenSTA took the tables as the project reads
them. The stages of the carry path under maximum analysis place its 2.7 % of
CI8-adder on the cells (CI6-ranges gives the same stages within 0.1 ps):

.. list-table:: Stages of the carry path (CI8-adder)
   :header-rows: 1

   * - cell
     - arc
     - table at OpenSTA's slew and load
     - ngspice stage delay
     - difference
   * - _18_ sg13g2_xor2_1
     - A to X rising, slew 96.6 ps, load 10.9 fF
     - 0.1628 ns
     - 0.1531 ns
     - +6.3 %
   * - _19_ sg13g2_nand2_2
     - A to Y falling, slew 119.8 ps, load 5.8 fF
     - 0.0668 ns
     - 0.0641 ns
     - +4.3 %
   * - _21_ sg13g2_nand2_2
     - A to Y rising, slew 43.6 ps, load 10.9 fF
     - 0.0433 ns
     - 0.0443 ns
     - -2.4 %
   * - _23_ sg13g2_nand2_2
     - A to Y falling, slew 33.9 ps, load 5.8 fF
     - 0.0401 ns
     - 0.0403 ns
     - -0.4 %
   * - _25_ sg13g2_nand2_2
     - A to Y rising, slew 38.2 ps, load 14.0 fF
     - 0.0454 ns
     - 0.0432 ns
     - +5.1 %
   * - _27_ sg13g2_nand2_2
     - A to Y falling, slew 39.6 ps, load 5.8 fF
     - 0.0422 ns
     - 0.0419 ns
     - +0.7 %
   * - _29_ sg13g2_nand2_2
     - A to Y rising, slew 42.3 ps, load 5.6 fF
     - 0.0348 ns
     - 0.0318 ns
     - +9.3 %
   * - _31_ sg13g2_nand2_2
     - A to Y falling, slew 25.1 ps, load 5.8 fF
     - 0.0369 ns
     - 0.0367 ns
     - +0.6 %
   * - _33_ sg13g2_nand2_2
     - A to Y rising, slew 35.1 ps, load 23.4 fF
     - 0.0574 ns
     - 0.0603 ns
     - -4.8 %

The stage delays of ngspice run between the 50 % crossings of the real
waveforms, which are no ramps, so single stages differ by up to 9.3 % here and
24.4 % in the rising path (``_19_``, a 38 ps stage behind the slow edge of the
exclusive or), while the paths stay within 2.7 %. Under minimum analysis
(CI6-ranges) the tables give the stages of the carry path 6.2 to 16.8 % less
than the playback, but for the first (``_18_``, +3.1 %) and for ``_31_``,
whose slew lies outside its table. From the third stage on, their input
slews are 18 to 33 ps against 25 to 44 ps under maximum analysis.

.. list-table:: OpenSTA's paths under their vectors against ngspice, by the capacitance model (PATHS-ranges, RANGE-probes)
   :header-rows: 1

   * - capacitance in the Liberty
     - rising
     - falling
     - carry
   * - ranges over every condition (before R19)
     - 0.7082 ns, 11.07 %
     - 0.6507 ns, 14.48 %
     - 0.6190 ns, 20.00 %
   * - ranges over the switching values alone
     - 0.7076 ns, 11.0 %
     - 0.6501 ns, 14.4 %
     - 0.6184 ns, 19.9 %
   * - ranges over the means at each slew
     - 0.6748 ns, 5.8 %
     - 0.6083 ns, 7.0 %
     - 0.5707 ns, 10.6 %
   * - no ranges (R19 until 0095b12)
     - 0.6484 ns, 1.7 %
     - 0.5770 ns, 1.5 %
     - 0.5298 ns, 2.7 %

Every row ran the routes and vectors of PATHS-ranges, under maximum analysis.
Its falling path (a_0 rising) changed to a_0 falling once the ranges were
gone, which CI8-adder timed at 0.5800 ns against 0.5662 ns of ngspice. The
fault capacitance_ranges of commit 0095b12 plants the extremes over every
measured point as the ranges, in place of the held and switching means. In
the ``faults`` check of CI6-ranges it failed ``paths`` on every route and both
analyses but one, with the falling path again starting at a_0 rising:

.. list-table:: paths with the fault capacitance_ranges (CI6-ranges, bound 10 %)
   :header-rows: 1

   * - path
     - ngspice
     - maximum analysis
     - minimum analysis
   * - rising
     - 0.6376 ns
     - 0.7052 ns, 10.60 %
     - 0.5778 ns, 9.38 %
   * - falling (a_0 rising)
     - 0.5684 ns
     - 0.6480 ns, 14.00 %
     - 0.5034 ns, 11.43 %
   * - carry
     - 0.5158 ns
     - 0.6162 ns, 19.47 %
     - 0.4496 ns, 12.83 %

Route through an enabled sg13g2_ebufn_2
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The route ``enabled_buffer`` of ``paths`` (``designs/enabled_buffer_route.v``)
was run on an 8-core machine on 2026-12-22 with the paths code of this
change. ROUTE-before read the committed Liberty files of e6bdc2e, whose
disable groups held the pulled output's slew as ``rise_transition`` and
``fall_transition``. ROUTE-after read the files of this change's
``make samples``, whose disable groups hold the scalar 0. The ngspice delays
are the same playback in both runs.

.. list-table:: paths, route enabled_buffer, error of OpenSTA against ngspice (bound 10 %)
   :header-rows: 1

   * - corner, input edge
     - ngspice
     - ROUTE-before, maximum / minimum analysis
     - ROUTE-after, maximum / minimum analysis
   * - tt, in rising
     - 1.0915 ns
     - +33.52 % / +3.10 %
     - +6.27 % / +0.40 %
   * - tt, in falling
     - 1.1002 ns
     - +34.42 % / +2.87 %
     - +7.49 % / +0.53 %
   * - ss, in rising
     - 1.7052 ns
     - +27.27 % / +2.24 %
     - +5.13 % / +0.57 %
   * - ss, in falling
     - 1.7142 ns
     - +27.45 % / +2.23 %
     - +6.36 % / +1.31 %
   * - ff, in rising
     - 0.7368 ns
     - +38.00 % / +4.07 %
     - +7.79 % / +1.46 %
   * - ff, in falling
     - 0.7358 ns
     - +42.31 % / +3.65 %
     - +9.22 % / +0.40 %

In ROUTE-before, OpenSTA's maximum slew at Z was 1.673 ns (in rising) and
1.641 ns (in falling) at tt, the disable group's pulled slew at TE_B's
96.6 ps and Z's load of 15.3 and 15.6 fF, and it made the next inverter
``u8`` 0.2136 ns against 0.0466 ns in the playback. The minimum analysis took
the slew of A to Z, 45.8 and 63.1 ps. In ROUTE-after the maximum slew at Z
is 54.2 ps (in rising) at tt, and the minimum slew is 0, the disable
group's, so under minimum analysis ``u8`` is timed at the slew 0, below the
tables' first slew of 18.6 ps, where OpenSTA extrapolates.
The largest remaining error, +9.22 % at ff, lies mostly in ``u7`` (A to Z,
+23.4 %) and ``u8`` (+23.2 %) under maximum analysis, whose loads are the
upper ends of the capacitance ranges of their fanout pins.

CI8-route, ``bash .ci/run`` in a fresh clone of ae3ee94 with an empty
``HOME`` on all 8 cores, gave 1258 passed, 0 failed and SIGNOFF PASS
(``faults`` 13 of 13, disable_pulled_transition among them) in 1157 s, of
which the tt characterisation took 541 s and ``signoff run`` 241 s. Its six
rows of the route equal those of ROUTE-after.


Carry ripple of the dch mapping
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The routes ``ripple_a0`` and ``ripple_cin`` of ``paths``
(``designs/adder4_ripple.v``) were run on an 8-core machine on 2026-12-22.
RIPPLE-before read the committed Liberty files of 5a6a70e, whose
capacitances are means over all seven slews of the kit's index.
RIPPLE-after read the files of this change's ``make samples``, whose means
take the kit's slews up to the index's median for the kit cells and every
slew for the own Schmitt triggers (``doc/method.rst``, section Capacitance
model). No ripple route passes an own cell.

.. list-table:: paths, routes ripple_a0 and ripple_cin, maximum analysis against ngspice (bound 10 %)
   :header-rows: 1

   * - corner, route
     - ngspice
     - RIPPLE-before
     - RIPPLE-after
   * - tt, a_0 rising
     - 0.4378 ns
     - +8.04 %
     - +3.75 %
   * - tt, a_0 falling
     - 0.4806 ns
     - +7.79 %
     - +3.75 %
   * - tt, cin rising
     - 0.4174 ns
     - +8.29 %
     - +4.32 %
   * - tt, cin falling
     - 0.4550 ns
     - +6.85 %
     - +3.09 %
   * - ss, a_0 rising
     - 0.6760 ns
     - +5.44 %
     - +1.97 %
   * - ss, a_0 falling
     - 0.7520 ns
     - +5.64 %
     - +2.14 %
   * - ss, cin rising
     - 0.6419 ns
     - +5.97 %
     - +2.68 %
   * - ss, cin falling
     - 0.7062 ns
     - +4.83 %
     - +1.49 %
   * - ff, a_0 rising
     - 0.2981 ns
     - +10.47 %
     - +5.48 %
   * - ff, a_0 falling
     - 0.3247 ns
     - +10.29 %
     - +5.41 %
   * - ff, cin rising
     - 0.2864 ns
     - +10.66 %
     - +6.04 %
   * - ff, cin falling
     - 0.3097 ns
     - +9.33 %
     - +4.91 %

Minimum analysis lay within 2.4 % of the playback in RIPPLE-before and
between -2.8 and +1.4 % in RIPPLE-after. RIPPLE-after also timed the adder's
three routes at -1.00 to +3.41 % under maximum analysis and the route
enabled_buffer, which passes both own cells, as follows:

.. list-table:: paths, route enabled_buffer, maximum / minimum analysis against ngspice (RIPPLE-after)
   :header-rows: 1

   * - corner
     - in rising
     - in falling
   * - tt
     - +4.31 / -0.69 %
     - +5.33 / -1.65 %
   * - ss
     - +3.05 / -1.94 %
     - +4.02 / -2.78 %
   * - ff
     - +5.92 / +0.68 %
     - +7.18 / -0.41 %

Every row lay within the bound. PROBE-slews took the means of every cell
over the first 2, 3, 4, 5 and 7 of the kit's slews in copies of the
committed files of 5a6a70e, written with the project's own figures code, and
timed every route of ``paths`` at ff:

.. list-table:: Largest maximum-analysis error at ff by the slews of the means (PROBE-slews)
   :header-rows: 1

   * - slews of the means
     - adder4 routes
     - ripple routes
     - enabled_buffer
   * - 18.6 to 96.6 ps (2)
     - +1.03 %
     - +3.73 %
     - not run
   * - 18.6 to 174 ps (3)
     - +2.27 %
     - +4.95 %
     - not run
   * - 18.6 to 329 ps (4, the median)
     - +3.41 %
     - +6.04 %
     - +6.33 %
   * - 18.6 to 641 ps (5)
     - +4.75 %
     - +7.42 %
     - +7.26 %
   * - every slew (7)
     - +7.85 %
     - +10.66 %
     - +9.22 %

With fewer slews the maximum analysis moves towards the held capacitance,
the lower end of every range. At the median, the adder's own rising path at
ss comes out 1.00 % faster than its playback under maximum analysis
(PROBE-slews at ss and RIPPLE-after), the only route of the three corners
whose maximum analysis lies below the playback.

CI-median was the fresh-clone ``.ci/run`` of a161f74 (8 cores, 2026-12-22),
whose means took the slews up to the median for every cell, the own cells
too: 1262 passed, 1 failed, SIGNOFF FAIL. ``signoff``'s arcs check failed the
pin capacitance of both own cells at tt and ss against its charge over the
whole swing, which it allows within a factor of 1.35:

.. list-table:: Own cells' pin capacitance in CI-median against ``signoff``'s whole-swing charge
   :header-rows: 1

   * - cell, corner
     - Liberty value, median slews
     - ``signoff``'s charge over the swing
     - Liberty value, every slew
   * - tecapa_schmitt_1, tt
     - 5.880 fF
     - 7.967 to 7.982 fF
     - 6.220 fF
   * - tecapa_schmitt_1, ss
     - 5.371 fF
     - 7.54 fF
     - 5.682 fF
   * - tecapa_schmitt_cascade_1, tt
     - 5.853 fF
     - 7.965 to 7.981 fF
     - 6.632 fF
   * - tecapa_schmitt_cascade_1, ss
     - 5.311 fF
     - 7.536 to 7.537 fF
     - 5.784 fF

The values over every slew are those of the committed files of RIPPLE-after.
The charge of tecapa_schmitt_1 was read from CI-median and that of
tecapa_schmitt_cascade_1 from CI8-ripple (below), whose report gives that of
tecapa_schmitt_1 as 7.967 to 7.982 fF at tt and 7.54 to 7.541 fF at ss. In
CI8-ripple every such item passed.

CI8-ripple, ``bash .ci/run`` in a fresh clone of 70403fc with an empty
``HOME`` on all 8 cores, gave 1267 passed, 0 failed and SIGNOFF PASS
(``arcs`` 678 of 678, ``faults`` 13 of 13) in 1195 s, of which the tt
characterisation took 559 s. Its rows of ``paths`` equal those of
RIPPLE-after.

Net of many receivers
~~~~~~~~~~~~~~~~~~~~~

The route ``fanout20`` of ``paths`` (``designs/fanout_route.v``), a
sg13g2_inv_1 whose output drives twenty sg13g2_nand2_2 inputs, every one
switching in the playback, was run on an 8-core machine on 2026-12-22.
FANOUT-before timed it on the committed Liberty files of 970f09f, whose
ranges span the held and the switching mean at the mean slews.
FANOUT-after is ``bin/tecapa check paths`` at tt, ss and ff on the files of
this change's ``make samples`` (S8-fanout, 600 s of wall time with the
characterisation of the same day reused), whose switching ranges reach up to
the switching mean at the range slews, 18.6 ps to 1.263 ns
(``doc/method.rst``, section Capacitance model). FANOUT-before ran the
product's ``paths`` code on a configuration that names the earlier files;
both ran the same decks, and their played-back delays are equal.

.. list-table:: paths, route fanout20, maximum analysis against ngspice (bound 10 %; every error early)
   :header-rows: 1

   * - corner, input edge
     - ngspice
     - FANOUT-before
     - FANOUT-after
   * - tt, in rising
     - 0.5051 ns
     - 6.27 %
     - 2.75 %
   * - tt, in falling
     - 0.6404 ns
     - 10.63 %
     - 7.37 %
   * - ss, in rising
     - 0.7777 ns
     - 8.10 %
     - 5.36 %
   * - ss, in falling
     - 0.9466 ns
     - 12.19 %
     - 9.63 %
   * - ff, in rising
     - 0.3619 ns
     - 4.47 %
     - 0.22 %
   * - ff, in falling
     - 0.4392 ns
     - 8.50 %
     - 4.47 %

Minimum analysis, which takes the held ends and is not judged on this route,
was 11.78 to 15.71 % early in both runs. FANOUT-after timed the other routes
of ``paths`` within the bound at every corner, under maximum analysis at:

.. list-table:: Largest maximum-analysis error of the other routes, FANOUT-after (FANOUT-before)
   :header-rows: 1

   * - corner
     - adder4 routes
     - ripple routes
     - enabled_buffer
   * - tt
     - +4.18 % (not run)
     - +6.71 % (+4.32 %)
     - +6.80 % (+5.33 %)
   * - ss
     - +2.34 % (not run)
     - +4.63 % (+2.68 %)
     - +5.64 % (+4.02 %)
   * - ff
     - +6.27 % (not run)
     - +8.93 % (+6.04 %)
     - +8.57 % (+7.18 %)

Their minimum analysis did not move, since the lower ends did not, and lay
within 2.78 % of the playback. sg13g2_nand2_2 A at tt has the range 4.755 to
5.470 fF rising and 4.839 to 5.666 fF falling in FANOUT-after, against 4.755
to 5.189 and 4.839 to 5.350 fF before. No other line of any Liberty file
moved, and no figure of ``checks.txt``.

PROBE-range wrote every cell's Liberty with the upper ends over the first 5
and over all 7 of the kit's slews, with the project's own views code on the
characterisation of S8-fanout, and timed the routes of ``paths`` but the
adder's at every corner:

.. list-table:: Largest maximum-analysis error by the slews of the upper ends (PROBE-range, FANOUT-after)
   :header-rows: 1

   * - slews of the upper ends
     - fanout20
     - ripple routes
     - enabled_buffer
   * - 18.6 to 641 ps (5)
     - 11.04 % early at ss
     - +7.38 % at ff
     - +7.91 % at ff
   * - 18.6 ps to 1.263 ns (6, written)
     - 9.63 % early at ss
     - +8.93 % at ff
     - +8.57 % at ff
   * - every slew (7)
     - 7.72 % early at ss
     - +10.56 % at ff, three of four ripple rows past 10 %
     - +9.18 % at ff

FANOUT-sweep timed the same route with other receiver counts
(``tclsh designs/fanout_route.tcl N``) on the files of FANOUT-after, with the
product's ``paths`` code. The falling input binds at every count and corner:

.. list-table:: Maximum-analysis error of N receivers on sg13g2_inv_1, in falling (FANOUT-sweep; 20 from FANOUT-after)
   :header-rows: 1

   * - receivers
     - tt
     - ss
     - ff
   * - 20
     - 7.37 % early
     - 9.63 % early
     - 4.47 % early
   * - 21
     - not run
     - 9.98 % early
     - not run
   * - 22
     - not run
     - 10.36 % early
     - not run
   * - 24
     - not run
     - 11.03 % early
     - not run
   * - 28
     - 9.65 % early
     - 12.12 % early
     - not run
   * - 29
     - 9.88 % early
     - not run
     - not run
   * - 30
     - 10.13 % early
     - not run
     - not run
   * - 32
     - 10.60 % early
     - 13.09 % early
     - 7.42 % early
   * - 40
     - not run
     - not run
     - 8.65 % early

Maximum analysis of such a net therefore misses 10 % beyond 21 receivers at
ss and beyond 29 at tt, and at ff holds to 40, the largest count run. The
rising input lay 5.66 to 8.19 % early at ss for 21 to 32 receivers. FANOUT-sweep
also ran 23 receivers at ss (10.71 % early) and 31 at tt (10.37 %).

CI8-fanout, ``bash .ci/run`` in a fresh clone of 3b7f1fa with an empty
``HOME`` on all 8 cores, gave 1278 passed, 0 failed and SIGNOFF PASS
(``arcs`` 678 of 678, ``faults`` 13 of 13) in 437 s, of which the tt
characterisation took 204 s and ``paths`` 24 to 25 s a corner. Its rows of
``paths`` equal those of FANOUT-after.

Refined grids
-------------

Each group of tables (a switching table with its held and stage-held tables,
or a quiet or disabled table) has its own grid. ``grid.txt`` of run CI8 names
every grid and, for each added line, the table and figure of its largest probe
miss.

.. list-table:: Added grid lines at tt (run CI8)
   :header-rows: 1

   * - cell
     - groups
     - slew lines added
     - load lines added
     - points
     - transients
   * - sg13g2_inv_1
     - 1
     - 4
     - 3
     - 309
     - 576
   * - sg13g2_nand2_2
     - 4
     - 4
     - 6
     - 543
     - 1018
   * - sg13g2_a21oi_1
     - 12
     - 17
     - 14
     - 1546
     - 2894
   * - sg13g2_mux2_1
     - 12
     - 12
     - 13
     - 1660
     - 2928
   * - sg13g2_xor2_1
     - 4
     - 7
     - 8
     - 1055
     - 1846
   * - sg13g2_ebufn_2
     - 8
     - 12
     - 9
     - 931
     - 1141

The corner ran 6044 points (counted from the run folders of CI8) in 10,403
transients. The limit is now 4,000 transients per cell and corner, of which
sg13g2_mux2_1 used the most, 2928. In the ``grid.txt`` of B8, which ran the same
tables, 15 of the 20 quiet and disabled grids gained no line. The other five
gained slews only: one each in the quiet grids of sg13g2_mux2_1 A0 (A1 = 1,
S = 1) and A1 (A0 = 1, S = 0) and of sg13g2_ebufn_2 A (TE_B = 1), and two in
each disabled grid of Z.


Pin capacitance and Miller parts
--------------------------------

The Liberty values of run B8 are means over the kit's own 7 x 7 index. Those
of the kit cells in RIPPLE-after and later take the kit's slews up to the
index's median (``doc/method.rst``, section Capacitance model). The Miller part is the switching capacitance less
the held capacitance, and the stage Miller part the switching capacitance less
the stage-held capacitance, both over every point of the switching tables.
Values in fF from ``build/bench/report/tt/capacitance.md`` of run B8, whose
tables are those of CI8.

.. list-table:: Pin capacitance at tt in fF (run B8)
   :header-rows: 1

   * - cell and pin
     - rise_capacitance
     - fall_capacitance
     - stage outputs
     - Miller part, rise
     - stage Miller part, rise
   * - sg13g2_inv_1 A
     - 3.316
     - 3.243
     - Y
     - -0.008 to 1.714
     - the same
   * - sg13g2_nand2_2 A
     - 5.577
     - 5.775
     - Y
     - -0.050 to 3.138
     - the same
   * - sg13g2_nand2_2 B
     - 6.279
     - 5.652
     - Y
     - -0.148 to 1.917
     - the same
   * - sg13g2_a21oi_1 A1
     - 3.035
     - 3.444
     - Y
     - -0.051 to 1.515
     - the same
   * - sg13g2_a21oi_1 A2
     - 3.457
     - 3.396
     - Y
     - -0.038 to 0.784
     - the same
   * - sg13g2_a21oi_1 B1
     - 3.308
     - 2.988
     - Y
     - -0.016 to 1.743
     - the same
   * - sg13g2_mux2_1 A0
     - 3.546
     - 3.375
     - net6
     - -0.158 to 0.006
     - -0.051 to 1.733
   * - sg13g2_mux2_1 A1
     - 3.546
     - 3.374
     - net6
     - -0.157 to 0.006
     - -0.050 to 1.733
   * - sg13g2_mux2_1 S
     - 6.100
     - 6.029
     - Sb, net6
     - -0.019 to 0.002
     - -0.017 to 2.007
   * - sg13g2_xor2_1 A
     - 5.931
     - 5.950
     - X, net1
     - -0.173 to 0.783
     - -0.049 to 1.295
   * - sg13g2_xor2_1 B
     - 5.368
     - 5.224
     - X, net1
     - -1.565 to 1.515
     - -0.091 to 1.545
   * - sg13g2_ebufn_2 A
     - 3.470
     - 3.414
     - net1
     - -0.126 to 0.020
     - 0.002 to 1.503
   * - sg13g2_ebufn_2 TE_B
     - 6.572 (quiet condition, no sensitizing state for the rising edge)
     - 6.989 (enabling edge, Z from the other rail)
     - Z, net3
     - none on the rising edge
     - none on the rising edge
   * - sg13g2_ebufn_2 Z
     - 5.079 (driver off)
     - 5.054 (driver off)
     -
     -
     -

The multi-stage pins show what the stage-held condition is for. Holding X of
sg13g2_mux2_1 leaves net6 free in both decks, so the Miller part of A0 stays
between -0.16 and 0.01 fF, while holding net6 gives a stage Miller part of up
to 1.73 fF. A of sg13g2_ebufn_2 (stage output net1) behaves the same way. The
falling edges give the same picture (``miller.csv`` of each cell). B of
sg13g2_xor2_1 has an output-held Miller part of either sign (-1.565 to
1.515 fF), and holding net1 as well brings it to -0.091 to 1.545 fF.

.. list-table:: kit-capacitance (run CI8, bound 25 % on the median)
   :header-rows: 1

   * - scope
     - median error
     - worst error
   * - all 42 figures at tt
     - 12.6 %
     - 32.4 % (sg13g2_ebufn_2 A fall_capacitance)
   * - sg13g2_inv_1
     - 14.4 %
     - 15.2 % (A fall_capacitance)
   * - sg13g2_nand2_2
     - 3.8 %
     - 5.5 % (B rise_capacitance)
   * - sg13g2_a21oi_1
     - 11.7 %
     - 13.2 % (A1 fall_capacitance)
   * - sg13g2_mux2_1
     - 20.5 %
     - 25.6 % (A0 rise_capacitance)
   * - sg13g2_xor2_1
     - 3.2 %
     - 4.8 % (A fall_capacitance)
   * - sg13g2_ebufn_2 (with Z)
     - 14.9 %
     - 32.4 % (A fall_capacitance)

In run CI8, the ``arcs`` check of ``signoff`` found every written input
capacitance within its factor of 1.35 of the charge over swing it simulated
(for example 3.46 fF written for A0 of sg13g2_mux2_1 against 2.095 to
3.523 fF, and 6.781 fF for TE_B of sg13g2_ebufn_2 against 6.107 to 6.365 fF).
It does not judge the capacitance of Z.


Capacitance ranges
~~~~~~~~~~~~~~~~~~

In run S6-ranges each range spanned the held and the switching mean at the
kit's index, so its width was the mean Miller part against the held output
(the committed files' switching ranges now reach up to the switching mean at
the range slews: ``doc/method.rst``, section Capacitance model, and section
Net of many receivers). The width was 0.17 to 0.95 fF for the pins of
sg13g2_inv_1, sg13g2_nand2_2 and sg13g2_a21oi_1, 0.11 fF for
tecapa_schmitt_1, 0.09 fF for A of sg13g2_xor2_1, and at most 0.03 fF where
the pin drives an inner stage (A0, A1 and S of sg13g2_mux2_1, B of
sg13g2_xor2_1, A of sg13g2_ebufn_2, A of tecapa_schmitt_cascade_1), where the
held mean lies above the switching mean but for the cascade. TE_B rising and
Z of sg13g2_ebufn_2 have no sensitizing state, and their ranges span the
quiet or disabled means at the kit's slews. The kit's ranges are wider than
the written ones for every kit pin but Z, whose kit range is a single value,
and for A0, A1 and S of sg13g2_mux2_1 and A of sg13g2_ebufn_2 they lie wholly
below the written range. Values from ``build/report/tt/capacitance.md`` of
run S6-ranges.

.. list-table:: Capacitance ranges at tt in fF (run S6-ranges)
   :header-rows: 1

   * - cell and pin
     - edge
     - value
     - written range
     - kit's range
   * - sg13g2_inv_1 A
     - rise
     - 3.316
     - 2.756 to 3.316
     - 2.576 to 3.266
   * - sg13g2_inv_1 A
     - fall
     - 3.243
     - 2.703 to 3.243
     - 2.570 to 3.245
   * - sg13g2_nand2_2 A
     - rise
     - 5.577
     - 4.750 to 5.577
     - 4.984 to 6.225
   * - sg13g2_nand2_2 A
     - fall
     - 5.775
     - 4.829 to 5.775
     - 4.738 to 6.586
   * - sg13g2_nand2_2 B
     - rise
     - 6.279
     - 5.787 to 6.279
     - 5.100 to 6.657
   * - sg13g2_nand2_2 B
     - fall
     - 5.652
     - 4.829 to 5.652
     - 5.055 to 6.185
   * - sg13g2_a21oi_1 A1
     - rise
     - 3.035
     - 2.650 to 3.035
     - 2.757 to 3.221
   * - sg13g2_a21oi_1 A1
     - fall
     - 3.444
     - 3.224 to 3.444
     - 2.630 to 3.444
   * - sg13g2_a21oi_1 A2
     - rise
     - 3.457
     - 3.258 to 3.457
     - 2.708 to 3.431
   * - sg13g2_a21oi_1 A2
     - fall
     - 3.396
     - 3.224 to 3.396
     - 2.679 to 3.352
   * - sg13g2_a21oi_1 B1
     - rise
     - 3.308
     - 2.757 to 3.308
     - 2.422 to 3.394
   * - sg13g2_a21oi_1 B1
     - fall
     - 2.988
     - 2.550 to 2.988
     - 2.544 to 3.152
   * - sg13g2_mux2_1 A0
     - rise
     - 3.546
     - 3.546 to 3.552
     - 2.466 to 3.098
   * - sg13g2_mux2_1 A0
     - fall
     - 3.375
     - 3.375 to 3.384
     - 2.422 to 2.931
   * - sg13g2_mux2_1 A1
     - rise
     - 3.546
     - 3.546 to 3.552
     - 2.573 to 3.200
   * - sg13g2_mux2_1 A1
     - fall
     - 3.374
     - 3.374 to 3.384
     - 2.528 to 3.036
   * - sg13g2_mux2_1 S
     - rise
     - 6.100
     - 6.100 to 6.100
     - 4.370 to 5.996
   * - sg13g2_mux2_1 S
     - fall
     - 6.029
     - 6.029 to 6.030
     - 4.363 to 5.955
   * - sg13g2_xor2_1 A
     - rise
     - 5.931
     - 5.845 to 5.931
     - 5.075 to 6.651
   * - sg13g2_xor2_1 A
     - fall
     - 5.950
     - 5.866 to 5.950
     - 4.827 to 6.903
   * - sg13g2_xor2_1 B
     - rise
     - 5.368
     - 5.368 to 5.394
     - 4.496 to 5.933
   * - sg13g2_xor2_1 B
     - fall
     - 5.224
     - 5.224 to 5.236
     - 4.472 to 5.725
   * - sg13g2_ebufn_2 A
     - rise
     - 3.470
     - 3.470 to 3.474
     - 2.385 to 2.858
   * - sg13g2_ebufn_2 A
     - fall
     - 3.414
     - 3.414 to 3.421
     - 2.343 to 2.816
   * - sg13g2_ebufn_2 TE_B
     - rise
     - 6.572
     - 5.376 to 6.953
     - 4.961 to 7.824
   * - sg13g2_ebufn_2 TE_B
     - fall
     - 6.989
     - 6.943 to 6.989
     - 4.698 to 7.445
   * - sg13g2_ebufn_2 Z
     - rise
     - 5.079
     - 3.608 to 5.462
     - 4.499 to 4.499
   * - sg13g2_ebufn_2 Z
     - fall
     - 5.054
     - 3.823 to 5.390
     - 7.404 to 7.404
   * - tecapa_schmitt_1 A
     - rise
     - 6.210
     - 6.100 to 6.210
     - none (own cell)
   * - tecapa_schmitt_1 A
     - fall
     - 6.057
     - 5.952 to 6.057
     - none (own cell)
   * - tecapa_schmitt_cascade_1 A
     - rise
     - 6.508
     - 6.504 to 6.508
     - none (own cell)
   * - tecapa_schmitt_cascade_1 A
     - fall
     - 6.209
     - 6.205 to 6.209
     - none (own cell)

The low end of A rise of sg13g2_inv_1, 2.7559 fF, is the held mean, which no
other check compares. The fixed deck ``tests/cases/inv_1_held_second.sp``
simulates the held condition at the kit's seven slews apart from the
characteriser's code and gave 2.7505 to 2.7570 fF, with a mean of 2.7559 fF
(``tests/range_second.test``, bound 5 % or 0.1 fF). The high end, 3.3156 fF,
lies 0.56 fF from it, so the test fails on a copy of the Liberty with the two
ends swapped.

Plots and datasheets
--------------------

Run S8-plots drew every figure of the eight cells at tt and the loops of
the own cells at ss and ff, and wrote the datasheets of
``liberty/datasheet``. The examples in ``doc/plots`` are four of its
figures.

.. list-table:: Figures of S8-plots
   :header-rows: 1
   :widths: 30 10 60

   * - cell
     - figures at tt
     - what sets the count
   * - sg13g2_inv_1
     - 6
     - one pin, two arcs
   * - sg13g2_nand2_2
     - 10
     - two pins, four arcs
   * - sg13g2_a21oi_1
     - 18
     - three pins, ten arcs (B1 has three sensitizing states)
   * - sg13g2_mux2_1
     - 20
     - three pins, twelve arcs
   * - sg13g2_xor2_1
     - 14
     - two pins, eight arcs
   * - sg13g2_ebufn_2
     - 12
     - two pins, four switching and enabling arcs, two disable arcs
   * - tecapa_schmitt_1
     - 8
     - one pin, two arcs, the curves against input voltage and the loop
   * - tecapa_schmitt_cascade_1
     - 8
     - the same, its loop beside that of tecapa_schmitt_1

The loop of tecapa_schmitt_1 at tt has 432 points on the rising ramp and 511
on the falling one, thinned from about 11,000 samples per ramp at steps of
VDD/400, and its crossings lie at the V_H and V_L of the thresholds file,
because both come from the same run. The figure of capacitance against
input voltage shows the switching runs of tecapa_schmitt_1 at the slowest
slew (2.507 ns) peaking at 65.4 fF (falling input, at 0.264 V) and 74.9 fF
(rising, at 0.917 V), beyond V_L and V_H because the output moves one delay
after the input has crossed its threshold. sg13g2_inv_1 peaks at 15.8 fF
(falling, 0.552 V) and 16.1 fF (rising, 0.658 V), on either side of the
kit's 50 %. The direct-timing errors of sg13g2_nand2_2 lie below
the bound line at every one of its 592 points; the worst, 13.47 ps against
16.99 ps allowed, is the datasheet's figure.


Corners
-------

Run S8-corners characterised and judged every cell at tt, ss and ff. Every
cell passed every own check at every corner. ``signoff`` then failed
tecapa_schmitt_1 and tecapa_schmitt_cascade_1 at ss in CI6-corners, on its
bound of 1.35 between the written pin capacitance and the charge over the
whole swing in ngspice, so both stood out of the ss library on
``signoff/pending`` with the figure. Under the input edge both pass that
bound and are written at ss (section Charge outside the window).

.. list-table:: Pin capacitance against the charge over swing of input A
   (``signoff`` arcs, run CI6-corners, bound 1.35)
   :header-rows: 1

   * - cell and corner
     - written ``fall_capacitance``
     - charge over swing in ngspice
     - ratio
   * - tecapa_schmitt_1 at ss
     - 5.502 fF
     - 7.533 to 7.537 fF
     - 1.369
   * - tecapa_schmitt_cascade_1 at ss
     - 5.536 fF
     - 7.528 to 7.531 fF
     - 1.360

The written value is the mean over the 20 to 80 % window at the kit's index,
and the Schmitt cells take much of their charge near their thresholds
(section Thresholds of the Schmitt cells). The design review gave the same
ratio as 1.30 at tt, and at ff the item passed. The cause of the higher
ratio at ss was not studied further.

The kit's tables of each corner against the written ones, from ``signoff``'s
``reference`` check of CI6-corners: the median of the absolute difference
from the kit's value over the kit's value, taken over every entry of the
kit's grid that the written table spans, and per cell over its delay (``cell_rise``, ``cell_fall``) or slew (``rise_transition``,
``fall_transition``) entries of ``build/signoff/tecapa/models/reference.CORNER.csv``.
The overall medians of that file equal ``signoff``'s figures. The
capacitance medians are those of the own check ``kit-capacitance`` of
S8-corners over ``capacitance``, ``rise_capacitance`` and
``fall_capacitance`` of every pin.

.. list-table:: Median error against the kit's tables, in %
   :header-rows: 1

   * - cell
     - tt delay / slew / capacitance
     - ss delay / slew / capacitance
     - ff delay / slew / capacitance
   * - sg13g2_inv_1
     - 5.71 / 6.55 / 14.4
     - 4.84 / 5.47 / 8.8
     - 5.17 / 6.14 / 19.9
   * - sg13g2_nand2_2
     - 5.83 / 6.26 / 3.8
     - 5.40 / 4.78 / 1.9
     - 6.03 / 6.02 / 8.6
   * - sg13g2_a21oi_1
     - 4.60 / 4.56 / 11.7
     - 3.97 / 3.73 / 6.4
     - 4.66 / 4.81 / 14.6
   * - sg13g2_mux2_1
     - 1.42 / 1.82 / 20.5
     - 1.63 / 1.47 / 17.2
     - 1.80 / 2.21 / 24.6
   * - sg13g2_xor2_1
     - 1.46 / 1.36 / 3.2
     - 1.44 / 0.84 / 1.4
     - 1.82 / 1.80 / 4.2
   * - sg13g2_ebufn_2
     - 4.16 / 4.79 / 14.9
     - 1.99 / 3.81 / 24.8
     - 7.09 / 7.18 / 14.5
   * - all delays and slews (``signoff``, bound 25 %)
     - 2.96
     - 2.49
     - 3.29
   * - all capacitances (``kit-capacitance``, bound 25 %)
     - 12.6
     - 8.9
     - 14.5

The own cells have no kit tables, and ``signoff`` notes them as not
compared. The capacitance medians of sg13g2_ebufn_2 at ss and of
sg13g2_mux2_1 at ff come within 0.4 points of 25 %. The check's bound is on
the median over every judged pin, and each of these cells passes on it.

.. list-table:: paths at every corner (CI6-corners, bound 10 %)
   :header-rows: 1

   * - corner and path
     - ngspice
     - OpenSTA, maximum analysis
     - OpenSTA, minimum analysis
   * - tt rising: a_0 falling to sum_3 rising, 7 cells
     - 0.6376 ns
     - 0.6380 ns, 0.07 %
     - 0.6107 ns, 4.22 %
   * - tt falling: a_0 falling to sum_3 falling, 7 cells
     - 0.5662 ns
     - 0.5698 ns, 0.64 %
     - 0.5424 ns, 4.20 %
   * - tt carry: a_0 rising to cout rising, 9 cells
     - 0.5158 ns
     - 0.5122 ns, 0.71 %
     - 0.4819 ns, 6.57 %
   * - ss rising: b_0 falling to sum_3 rising, 8 cells
     - 0.9927 ns
     - 0.9399 ns, 5.33 %
     - 0.9204 ns, 7.29 %
   * - ss falling: b_0 falling to sum_3 falling, 8 cells
     - 0.8871 ns
     - 0.8389 ns, 5.44 %
     - 0.8194 ns, 7.63 %
   * - ss carry: a_0 falling to cout falling, 10 cells
     - 0.7693 ns
     - 0.7249 ns, 5.77 %
     - 0.6955 ns, 9.60 %
   * - ff rising: b_0 falling to sum_3 rising, 8 cells
     - 0.4248 ns
     - 0.4180 ns, 1.59 %
     - 0.4019 ns, 5.39 %
   * - ff falling: b_0 falling to sum_3 falling, 8 cells
     - 0.3860 ns
     - 0.3822 ns, 1.00 %
     - 0.3660 ns, 5.19 %
   * - ff carry: a_0 falling to cout falling, 10 cells
     - 0.3402 ns
     - 0.3401 ns, 0.04 %
     - 0.3158 ns, 7.17 %

.. list-table:: Transients per cell and corner (S8-corners, limit 4,000)
   :header-rows: 1

   * - cell
     - tt
     - ss
     - ff
   * - sg13g2_inv_1
     - 820
     - 818
     - 660
   * - sg13g2_nand2_2
     - 1472
     - 1506
     - 1624
   * - sg13g2_a21oi_1
     - 3756
     - 3632
     - 3728
   * - sg13g2_mux2_1
     - 3180
     - 3206
     - 3420
   * - sg13g2_xor2_1
     - 2012
     - 1730
     - 1952
   * - sg13g2_ebufn_2
     - 1598
     - 1678
     - 1792
   * - tecapa_schmitt_1
     - 860
     - 660
     - 970
   * - tecapa_schmitt_cascade_1
     - 466
     - 318
     - 952

At tt the counts before the probes on every line were 576, 1018, 2894, 2928,
1846, 1440, 740 and 438 (S8-plots). sg13g2_a21oi_1 now uses 94 % of the
limit at tt, so a further line on its grids could reach it.

Yosys mapped the adder onto 23 instances at tt and 27 at ss and ff, and the
``sdf`` check passed at every corner. These routes are timed with the arcs of
every pin that the vector holds still disabled (doc/method.rst, Mapped
adder, SDF and timed paths). Without that, on the same build, the minimum
analysis of the ss carry path was 10.72 % fast, a fail, and tt gave 1.74,
2.50 and 2.79 % under maximum and 5.33, 5.40 and 7.20 % under minimum
analysis, the figures of CI6-ranges. OpenSTA is faster than the playback at
every corner and under both analyses but for two maximum figures at tt, and
most at ss, where the maximum analysis is 5.3 to 5.8 % fast on all three routes and
the minimum carry path comes within 0.4 points of the bound.

The fault capacitance_ranges, checked on a copy of the build before
CI6-corners with the dead arcs disabled, failed ``paths`` at tt on the
falling route (12.13 % under maximum analysis) and the carry route (15.63 %
and 12.39 %), while the rising route passed at 9.07 %. With the dead arcs'
slews it had failed all three routes.


Receiver capacitance
--------------------

Release step 8 adds the receiver model to every written Liberty file
(``doc/method.rst``, section Receiver capacitance). Every capacitance
transient measures the charge of both segments, so the decks of every cell
ran again, and run S8-receiver wrote the committed files. Apart from the
receiver groups and tables, and the two header attributes, every Liberty
file equals its predecessor but those of tecapa_schmitt_1 and sg13g2_xor2_1
at ff, whose grids gained a line each for the segments (C6 of
``doc/design_review.rst``).

.. list-table:: Runs of step 8 (2026-12-20, 8 cores)
   :header-rows: 1
   :widths: 16 44 40

   * - run
     - command
     - result
   * - S8-receiver-first
     - ``bin/tecapa characterise`` at tt, ss and ff with 6 jobs on the tree
       before commit of step 8, then ``make samples JOBS=8``, with the
       segments measured but not refined on
     - characterisation 234, 262 and 278 s at tt, ss and ff, then 732 s of
       ``make samples``; ``direct-receiver`` failed tecapa_schmitt_1 at ff, 5.69 %
       (0.405 fF, allowed 0.356 fF), and passed every other cell-corner
   * - REF-half
     - ``bin/tecapa characterise --corner tt --corner ff --jobs 6`` in a
       scratch copy, the segments refined with half the check's bound
       (2.5 % or 0.05 fF), on the run folders of S8-receiver-first
     - sg13g2_a21oi_1 not characterised at tt (4,620 transients, limit
       4,000); the other seven cells of tt 12,250 transients against
       10,408; stopped during ff
   * - REF-full
     - the same with the check's bound as the margin (5 % or 0.1 fF), the
       method of step 8
     - every cell's transients at tt as before; at ff tecapa_schmitt_1 1,044
       against 970 and sg13g2_xor2_1 2,032 against 1,952
   * - S8-receiver
     - ``make samples JOBS=8`` on the build of the runs above, the tree of
       61d70e0 before its commit
     - 519 s of wall time and 152 MB peak memory of one process; every own
       check passed at every corner, the own cells left out at ss by
       ``tecapa::kit::withheld`` as before
   * - CI2-receiver
     - ``bash .ci/run`` at 61d70e0 in a fresh clone, empty ``HOME``, pinned
       to two cores with ``taskset -c 0,1``, alone on the machine
     - 856 passed, 0 failed, SIGNOFF OPEN (the two own cells left out of
       ss), 1260 s; ``faults`` 10 of 10, ``rebuilt`` 21 of 21, ``arcs`` 555
       of 555, ``reference`` 3 of 3
   * - S8-mend
     - ``make samples JOBS=8`` on the tree of c6e0537, whose Liberty writer
       writes the delay and receiver tables of a timing group through one
       procedure
     - every deck reused, 426 s; no Liberty file, datasheet or picture
       changed, only the sha256 lines of ``checks.txt``
   * - CI8-stale-patch
     - ``bash .ci/run`` at c6e0537, fresh clone, empty ``HOME``, 8 cores
     - 859 passed, 1 failed, SIGNOFF FAIL, 508 s: the patch of the fault
       swapped_tables no longer applied to the new writer, so ``faults``
       stopped at 9 of 10; the patch was written again for the new context
       and still makes ``direct-timing`` fail sg13g2_inv_1 (35.34 %)

.. list-table:: direct-receiver (run S8-receiver, bound 5 % or 0.1 fF)
   :header-rows: 1
   :widths: 22 12 22 44

   * - cell
     - corner
     - worst error
     - where
   * - sg13g2_inv_1
     - tt / ss / ff
     - 4.07 / 3.35 / 4.00 %
     - ``receiver_capacitance2_rise`` of the arc (ss: ``2_fall``)
   * - sg13g2_nand2_2
     - tt / ss / ff
     - 3.98 / 3.95 / 3.76 %
     - ``receiver_capacitance2_rise`` of B when A
   * - sg13g2_a21oi_1
     - tt / ss / ff
     - 4.20 / 3.59 / 4.53 %
     - ``2_rise`` of A1 (tt), pin-level ``2_rise`` of A2 (ss), ``2_fall``
       of B1 when !A1&A2 (ff)
   * - sg13g2_mux2_1
     - tt / ss / ff
     - 3.86 / 3.35 / 4.09 %
     - pin-level ``2_rise`` and ``2_fall`` of S (tt, ff), ``2_fall`` of A0
       (ss)
   * - sg13g2_xor2_1
     - tt / ss / ff
     - 4.14 / 4.47 / 3.74 %
     - ``receiver_capacitance2_rise`` of B when !A
   * - sg13g2_ebufn_2
     - tt / ss / ff
     - 3.06 / 2.93 / 3.54 %
     - ``2_rise`` of A when !TE_B (tt), pin-level ``2_fall`` of TE_B (ss)
       and of A (ff)
   * - tecapa_schmitt_1
     - tt / ss / ff
     - 4.00 / 2.98 / 3.83 %
     - ``receiver_capacitance2_rise`` of the arc
   * - tecapa_schmitt_cascade_1
     - tt / ss / ff
     - 3.78 / 3.90 / 3.92 %
     - ``2_rise`` of the arc (ff: ``2_fall``)

Every worst point lies in segment 2, which holds most of the Miller part.
The check compared 264 to 2,048 values per cell and corner. The segments of
tecapa_schmitt_1, switching and averaged over the kit's loads, are below in
fF (committed datasheet). Segment 2, which holds V_H of a rising edge and
V_L of a falling one, is the larger at both ends, by 0.1 to 0.35 fF at tt
and 0.65 to 0.86 fF at ff.

.. list-table:: Segments of tecapa_schmitt_1 A (run S8-receiver)
   :header-rows: 1

   * - corner
     - edge
     - slew (ns)
     - segment 1
     - segment 2
   * - tt
     - rise
     - 0.0186 / 2.5074
     - 4.781 / 6.885
     - 5.132 / 7.001
   * - tt
     - fall
     - 0.0186 / 2.5074
     - 4.617 / 6.742
     - 4.832 / 6.849
   * - ff
     - rise
     - 0.0186 / 2.5074
     - 5.142 / 7.236
     - 6.002 / 8.019
   * - ff
     - fall
     - 0.0186 / 2.5074
     - 4.982 / 7.085
     - 5.660 / 7.741

.. list-table:: Hand calculations and a second simulation of the segments
   :header-rows: 1
   :widths: 40 60

   * - test
     - result
   * - linear NAND (``tests/hand.test``), closed form
     - held rise 3.0000 and 3.0001 fF, held fall 4.6299 and 3.3701 fF (80
       to 50 % first), switching rise 4.0014 and 4.8116 fF, switching fall
       4.8116 and 4.0014 fF; the characteriser's decks meet the held values
       within 1 % and the switching ones within 2 % (the output lags by
       2.4 ps); the mean of the segments equals the whole window within
       0.5 %; pin B, a linear 1 fF capacitor, gives equal segments
   * - identity on the committed Liberty of sg13g2_inv_1 at tt
       (``tests/receiver_second.test``)
     - the arc-level segments average to 3.3156 and 3.2429 fF over the
       kit's index, the rise and fall values; the pin-level segments to
       2.7559 and 2.7033 fF, the held ends of the ranges (bound 0.5 %)
   * - second simulation, sg13g2_inv_1 A falling at 2.5074 ns into 64.8 fF
       (``tests/cases/inv_1_receiver_second.sp``)
     - 80 to 50 %: 2.8884 fF, 50 to 20 %: 5.3642 fF; written
       ``receiver_capacitance1_fall`` 2.8889 fF and ``2_fall`` 5.3636 fF
       (bound 2 %), so swapped segments fail
   * - the check's own integration (``tests/receiver.test``)
     - a capacitor of 2 fF below VDD/2 and 3 fF above gives 2.0 and 3.0 fF
       rising and 3.0 and 2.0 fF falling within 0.5 %

The fault receiver_halves takes segment 1 of a falling edge from the lower
slew threshold. ``direct-receiver`` found 101.45 % on sg13g2_inv_1
(``receiver_capacitance1_fall`` at slew 0.2258 ns and load 1.40 fF), in a
``signoff run --only liberty,faults`` on the build of S8-receiver.
``signoff``'s ``liberty`` check read every written file without a warning
in the same run (86 of 88 items, the two open ones the own cells left out
of ss).


Characterisation cost
---------------------

A switching or quiet point takes one transient per edge it holds (two, or one
for the enabling and the disabling edge of TE_B), and a held, stage-held or
disabled point one. The cost
per transient is the time that ngspice reports for each deck (``Total elapsed
time``, model loading included), summed over a cell's decks and divided by its
transients. In B8 and CI8 eight decks share the eight cores.

.. list-table::
   :header-rows: 1

   * - cell
     - transients (B8)
     - s per transient (B8-plain)
     - s per transient (B8)
     - s per transient (CI8)
   * - sg13g2_inv_1
     - 576
     - 0.104
     - 0.075
     - 0.054
   * - sg13g2_nand2_2
     - 1018
     - 0.164
     - 0.111
     - 0.091
   * - sg13g2_a21oi_1
     - 2894
     - 0.233
     - 0.147
     - 0.120
   * - sg13g2_mux2_1
     - 2928
     - 0.418
     - 0.270
     - 0.237
   * - sg13g2_xor2_1
     - 1846
     - 0.340
     - 0.220
     - 0.187
   * - sg13g2_ebufn_2
     - 1141
     - 0.296
     - 0.193
     - 0.156

The whole characterisation of the six cells at tt took 425.6 s of wall time
with the plain settling time (B8-plain) and 283.8 s with the switching
transients ended from a measured neighbour (B8), and the ngspice time of all
decks went from 3033 s to 2000 s for about the same number of transients
(10,219 and 10,403). The counts that ngspice prints, which do not depend on
the speed of the machine, fell in the same proportion: 10.13 million time
points and 24.23 million Newton iterations in B8-plain, 6.16 million and
15.76 million in B8 (summed over the ``ngspice.log`` of every deck). Both runs are under the 10 minutes that would have called
for shorter windows. The largest time step is a fixed share of the transient,
so an earlier end alone does not take fewer time points. The saving comes from
the ramp breakpoints, which no longer go on for one more ramp time after the
ramp, and from the 200 steps that a fitted transient takes in place of 400.
The direct checks of both runs found the same worst errors within 0.71 ps
(``direct-timing``: 6.45 and 6.46 ps for sg13g2_inv_1, 13.45 and 13.47 ps for
sg13g2_nand2_2, 1.73 and 2.44 ps for sg13g2_mux2_1, and equal to 0.05 ps for
the other three), and ``direct-capacitance`` found the same worst error for
every cell.

The peak resident memory of one process was 24.1 MB in the characterisation
and 31.6 MB in the direct check (B8, from ``/usr/bin/time``), so a pool of N
jobs needs about N times 32 MB.

Run B8-receiver is ``make bench`` (``tests/bench``, 8 jobs) at c6e0537 with
every built cell at tt, ss and ff in an empty ``build/bench``. The script
stopped at ``write``, because the own cells need their thresholds first and
the script did not measure them. The remaining steps ran as separate
commands on its build, the ones that ``tests/bench`` now holds. The characterisation took 558 s
of wall time with a peak of 49.9 MB in one process, ``direct-capacitance``
274 s and 75.6 MB, and ``direct-receiver`` 208 s and 44.3 MB, of which it
simulated 50 decks of its own (14, 12 and 24 at tt, ss and ff) and took the
other 232 from ``direct-capacitance``. Most of that time was the check's own
integration in Tcl, which ran on one core (260 s of user time). A second run
on the same folders, with every deck reused, took 218 s with that code and
46 s with the one-pass integration of 9a1436a, and printed the
same verdicts.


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
     - 360
     - 0.247 fF (3.21 %)
     - A, rise, switching (B = 1), slew 0.8482 ns, load 21.6 fF
     - 0
   * - sg13g2_a21oi_1
     - 1048
     - 0.152 fF (3.52 %)
     - B1, fall, switching (A1 = 1, A2 = 0), slew 0.8482 ns, load 6.77 fF
     - 0
   * - sg13g2_mux2_1
     - 1052
     - 0.040 fF (2.01 %)
     - A1, fall, quiet (A0 = 0, S = 0), slew 0.0446 ns
     - 0
   * - sg13g2_xor2_1
     - 644
     - 0.130 fF (2.40 %)
     - A, fall, stage held (B = 0), slew 0.0446 ns
     - 0
   * - sg13g2_ebufn_2
     - 429
     - 0.159 fF (2.40 %)
     - TE_B, fall, held (A = 1), slew 0.0605 ns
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
     - 28
     - 0.015 %
     - output slew, rising input, slew 2.507 ns, load 300 fF
   * - sg13g2_nand2_2
     - 64
     - 0.023 %
     - output slew, B rising (A = 1), slew 2.507 ns, load 78 fF
   * - sg13g2_a21oi_1
     - 168
     - 0.020 %
     - output slew, B1 rising (A1 = 0, A2 = 0), slew 0.174 ns, load 39 fF
   * - sg13g2_mux2_1
     - 216
     - 0.228 %
     - output slew, A0 falling (A1 = 0, S = 0), slew 2.507 ns, load 39 fF
   * - sg13g2_xor2_1
     - 128
     - 0.271 %
     - output slew, A falling (B = 0), slew 2.507 ns, load 39 fF
   * - sg13g2_ebufn_2
     - 80
     - 0.107 %
     - output slew, TE_B falling (A = 0), slew 2.507 ns, load 82.5 fF

The settling check now runs two points of every table (``doc/method.rst``,
section Settling), where step 2 ran the whole kit grid of two cells.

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
     - ``specify``, both delays of every path of sg13g2_inv_1 and
       sg13g2_nand2_2
   * - swapped_tables
     - ``cell_rise`` written with the ``cell_fall`` table, and the
       transitions swapped likewise
     - ``direct-timing``, worst error 36.48 % (``fall_transition`` at slew
       60.5 ps, load 14.9 fF)
   * - stage_output_only
     - every stage-held deck holds the cell output alone, so the stage-held
       tables of sg13g2_ebufn_2 are those of the held condition
     - ``direct-capacitance``, worst error 65.33 % (A, fall, stage held,
       slew 2.093 ns), while ``direct-timing`` passed
   * - disable_threshold (run CI8-disable, DIS-fault)
     - the disable decks end the delay at the output's lower slew threshold
       (20 % of VDD) instead of a tenth of VDD from the driven rail
     - ``direct-timing``, worst error 2082.13 % (``cell_fall`` of the disable
       group, slew 1.678 ns, load 162.9 fF)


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
   * - fitted end of a switching transient (``tests/reader.test``)
     - with a derate of 0.5, slew 0.6 ns, a delay of 0.2 ns and an output
       slew of 0.1 ns give 0.25 + 0.2 + 3 x 0.05 = 0.6 ns, a transient
       ending at 0.1 + 1.5 x 0.6 = 1.0 ns, and a largest step of a 200th of
       it
   * - delay and slew of ``direct-timing`` (``tests/own_checks.test``)
     - a falling 1 ns slew at 10 and 90 % with a derate of 0.5 passes 50 %
       0.3125 ns into its ramp, so output crossings at 0.6125, 0.55 and
       0.65 ns give a delay of 0.1 ns and a slew of 0.2 ns
   * - specify entries (``tests/timing.test``)
     - the cases ``tests/cases/specify_nand2.lib`` and ``specify_nand2.v``,
       whose entries name their own table and indices, and a copy with one
       delay one slew index early, which fails
   * - three_state_disable of sg13g2_ebufn_2 (``tests/disable.test``, run
       CI8-close)
     - the fixed deck ``tests/cases/ebufn_2_disable_second.sp`` at slew
       0.3294 ns and load 5.50 fF: 0.174996 and 0.075516 ns against the
       committed 0.174981 and 0.075500 ns (bound 2 %), and the product's
       deck with the pull on the wrong rail and with a transient cut short
       of the threshold, both of which fail
   * - low end of ``rise_capacitance_range`` of sg13g2_inv_1 A at tt
       (``tests/range_second.test``, run CI6-ranges)
     - the fixed deck ``tests/cases/inv_1_held_second.sp``, the held
       condition at the kit's seven slews: 2.7505 to 2.7570 fF, mean
       2.7559 fF, against the committed 2.7559 fF (bound 5 % or 0.1 fF); the
       high end, 3.3156 fF, is 0.56 fF away, so a copy with the ends swapped
       fails, as do a copy without the range and one with a single number
   * - Miller part of the datasheet of sg13g2_inv_1 A at tt
       (``tests/plots.test``, run CI8-plots)
     - the committed datasheet gives 0.560 fF rising and 0.540 fF falling,
       and its own pin row gives 3.316 - 2.756 = 0.560 fF and
       3.243 - 2.703 = 0.540 fF (value less the held end of the range,
       bound 0.0015 fF for the rounding), so a factor of 2 or the two edges
       swapped fail
   * - stage outputs and their levels (``tests/stage.test``)
     - the stage outputs of every pin of the six kit cells from their kit
       netlists (table in ``doc/method.rst``, section Conditions), and the
       switch-level levels of sg13g2_mux2_1, sg13g2_xor2_1 and
       sg13g2_ebufn_2 against their truth tables


Thresholds of the Schmitt cells
-------------------------------

The thresholds below were printed by ``signoff``'s bench
``benches/hysteresis.sp`` in run CI8-schmitt, at the three corners of the
lock. A threshold is the input voltage at which the stage's output crosses
VDD/2 on a ramp of 20 us from rail to rail, with the output driving one
tecapa_schmitt_1 input. "narrow" is the second Schmitt trigger of the ordering
study (M3 and M6 of tecapa_schmitt_1 scaled by 0.25), "narrow, then
tecapa_schmitt_1" the mixed cascade with it as the first stage.

.. list-table:: V_H and V_L in V (run CI8-schmitt, bench ``hysteresis``)
   :header-rows: 1
   :widths: 34 11 11 11 11 11 11

   * - stage or cascade
     - V_H tt
     - V_L tt
     - V_H ss
     - V_L ss
     - V_H ff
     - V_L ff
   * - tecapa_schmitt_1
     - 0.78161
     - 0.42034
     - 0.70234
     - 0.38905
     - 0.85745
     - 0.45864
   * - tecapa_schmitt_cascade_1
     - 0.78180
     - 0.42032
     - 0.70236
     - 0.38902
     - 0.85754
     - 0.45863
   * - narrow
     - 0.71085
     - 0.50779
     - 0.63801
     - 0.46022
     - 0.77383
     - 0.56862
   * - narrow, then tecapa_schmitt_1
     - 0.71085
     - 0.50777
     - 0.63805
     - 0.46020
     - 0.77383
     - 0.56859
   * - tecapa_schmitt_1, then narrow
     - 0.78163
     - 0.42038
     - 0.70236
     - 0.38905
     - 0.85745
     - 0.45864

.. list-table:: Specification rows (run CI8-schmitt)
   :header-rows: 1
   :widths: 28 24 16 16 16

   * - row
     - bound
     - tt
     - ss
     - ff
   * - schmitt_width (mV)
     - at least 150
     - 361.27
     - 313.29
     - 398.81
   * - schmitt_vh
     - 0.55 to 0.75
     - 0.6513
     - 0.6503
     - 0.6496
   * - schmitt_vl
     - 0.25 to 0.45
     - 0.3503
     - 0.3602
     - 0.3475
   * - cascade_thresholds (mV)
     - at most 2
     - 0.195
     - 0.028
     - 0.087
   * - order_thresholds (mV)
     - at most 2
     - 0.036
     - 0.043
     - 0.035
   * - order_separation (mV)
     - at least 30
     - 70.76
     - 64.28
     - 83.62
   * - order_variant (mV, a row of ``signoff/tecapa.toml``)
     - at least 40
     - 70.76
     - 64.33
     - 83.62

The claim of Sections V.A and V.C of "Does Cascading Schmitt-Trigger Stages
Improve the Metastable Behavior?", that a cascade's static switching points
are set by its first stage, holds at all three corners for these ramps.
tecapa_schmitt_cascade_1 switches within 0.20 mV of tecapa_schmitt_1 alone. In
both mixed cascades, each threshold lies within 0.043 mV of the first stage's
and at least 64 mV from the second stage's, although the second stage's own
thresholds differ from the first's by 64 to 110 mV. The bench judges regular
switching on monotonic ramps only (behaviour B1 of Section II). The metastable
range V_1 to V_2 of Section V.C belongs to the next release.

The characteriser's own thresholds (``bin/tecapa thresholds``, two decks per
cell and corner) and the ``.dc`` sweeps of ``dc-thresholds`` gave, in run
CI8-schmitt:

.. list-table:: dc-thresholds (run CI8-schmitt, bound 5 mV)
   :header-rows: 1
   :widths: 26 8 14 14 14 14 10

   * - cell
     - corner
     - V_H transient
     - V_H DC
     - V_L transient
     - V_L DC
     - worst
   * - tecapa_schmitt_1
     - tt
     - 0.7817
     - 0.7805
     - 0.4204
     - 0.4223
     - 1.89 mV
   * - tecapa_schmitt_cascade_1
     - tt
     - 0.7817
     - 0.7805
     - 0.4204
     - 0.4223
     - 1.90 mV
   * - tecapa_schmitt_1
     - ss
     - 0.7023
     - 0.7005
     - 0.3891
     - 0.3917
     - 2.61 mV
   * - tecapa_schmitt_cascade_1
     - ss
     - 0.7023
     - 0.7005
     - 0.3890
     - 0.3917
     - 2.67 mV
   * - tecapa_schmitt_1
     - ff
     - 0.8574
     - 0.8569
     - 0.4586
     - 0.4595
     - 0.87 mV
   * - tecapa_schmitt_cascade_1
     - ff
     - 0.8575
     - 0.8569
     - 0.4587
     - 0.4595
     - 0.77 mV

Every transient V_H lies above its DC value and every transient V_L below it,
as a lag at the end of each branch makes them. The fault coarse_ramp_step,
which lets the threshold decks step by 1 us, moved V_L of tecapa_schmitt_1 at
tt to 0.4348 V (12.5 mV from DC) in run TH-fault, and ``dc-thresholds`` failed
it.

``dc-thresholds`` judges the measurement, not the choice of models. In run
SECTION-probe the threshold decks loaded mos_tt at the voltage and temperature
of ss, and gave V_H = 0.6965 V and V_L = 0.3955 V, 4.0 mV and 3.8 mV from the
DC sweeps with mos_ss, which passes. A process corner moves the NMOS and PMOS
together, so the thresholds as fractions of VDD hardly depend on it, and the
check cannot tell the two sections apart. The section of each corner comes
from the corner table, which a unit test compares with the lock.

.. list-table:: Ramp rate and time step (runs RAMP-ss and STEP-ss, tecapa_schmitt_1 at ss)
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - ramp
     - largest step
     - V_H minus DC (mV)
     - DC minus V_L (mV)
     - cascade shift (mV)
   * - 10 us
     - 2 ns
     - 2.8
     - 4.1
     - 0.06
   * - 20 us
     - 2 ns
     - 1.8
     - 2.7
     - 0.03
   * - 40 us
     - 2 ns
     - 1.2
     - 1.7
     - not printed
   * - 20 us
     - 5 ns
     - 1.8
     - 2.2
     - 0.47
   * - 20 us
     - 10 ns
     - 1.8
     - 1.6
     - 1.02

The distances shrink with the rate roughly as its two-thirds power (4.1, 2.7
and 1.7 mV for each halving), which points to the slow departure of the output
from the end of a branch. A coarser step moves V_L by up to 1.1 mV and the
cascade's V_L away from its first stage's, so the smaller distance from DC
that it shows at 10 ns is an error of the step, not a better threshold.

.. list-table:: Sizing of M3 and M6 (run SZ, DC sweeps at tt)
   :header-rows: 1
   :widths: 25 25 25 25

   * - M3 (um)
     - V_H (V)
     - M6 (um)
     - V_L (V)
   * - 0.5
     - 0.7513
     - 0.75
     - 0.4595
   * - 0.6
     - 0.7625
     - 0.9
     - 0.4481
   * - 0.7
     - 0.7721
     - 1.05
     - 0.4389
   * - 0.8
     - 0.7805
     - 1.2
     - 0.4311
   * - 1.0
     - 0.7943
     - 1.4
     - 0.4223
   * -
     -
     - 1.6
     - 0.4149

While M3 was swept, M6 stayed at 0.75 um and V_L at 0.4595 V, and while M6
was swept, M3 stayed at 0.5 um and V_H at 0.7513 V, so each threshold depends
on one feedback device alone.

.. list-table:: Second trigger of the ordering study (run SZ, DC sweeps): least distance of its V_H and V_L from those of tecapa_schmitt_1
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - M3 and M6 scaled by
     - tt (mV)
     - ss (mV)
     - ff (mV)
     - least
   * - 0.25
     - 70.2
     - 63.4
     - 83.4
     - 63.4
   * - 0.4
     - 54.4
     - 44.4
     - 65.8
     - 44.4
   * - 2.5
     - 46.6
     - 37.2
     - 61.4
     - 37.2
   * - 4
     - 67.0
     - 53.8
     - 87.4
     - 53.8


Models of the Schmitt cells
---------------------------

Both own cells are written at tt with capacitance, timing, ``input_voltage``
and ``hysteresis``. tecapa_schmitt_1 is characterised afresh in CI as a member
of the sample, and tecapa_schmitt_cascade_1 is judged from ``liberty/tt``.
The figures below come from run CI8-models and, for the committed cascade,
from ``liberty/tt/checks.txt`` of the same commit (run S8-models).

.. list-table:: Pin A at tt (fF)
   :header-rows: 1
   :widths: 28 12 12 12 18 18

   * - cell
     - capacitance
     - rise
     - fall
     - rise range
     - fall range
   * - tecapa_schmitt_1
     - 6.133
     - 6.210
     - 6.057
     - 4.603 to 9.757
     - 4.450 to 9.649
   * - tecapa_schmitt_cascade_1
     - 6.359
     - 6.508
     - 6.209
     - 4.778 to 8.851
     - 4.585 to 7.665

.. list-table:: Own checks and ``signoff`` on the own cells at tt
   :header-rows: 1
   :widths: 26 37 37

   * - check
     - tecapa_schmitt_1 (CI8-models)
     - tecapa_schmitt_cascade_1 (S8-models)
   * - ``direct-capacitance``
     - 268 points, worst 0.158 fF (2.13 %), none outside the range
     - 150 points, worst 0.135 fF (2.34 %), none outside the range
   * - ``direct-timing``
     - 484 delays and slews, worst 2.67 ps (2.44 %)
     - 228 delays and slews, worst 0.84 ps (1.73 %)
   * - ``settling``
     - at most 0.028 %
     - at most 0.070 %
   * - ``specify``
     - equal
     - equal
   * - ``signoff`` ``arcs`` (CI8-models)
     - 9 of 9 items
     - 9 of 9 items
   * - ``signoff`` pin capacitance against charge over swing (bound: a
       factor of 1.35)
     - 6.133 fF against 7.963 to 7.977 fF, a factor of 1.30
     - 6.359 fF against 7.962 to 7.977 fF, a factor of 1.25

``signoff``'s ``liberty`` check read both files, the ``input_voltage`` groups
and ``hysteresis`` included, with OpenSTA and Yosys and no warning, and
``logic`` passed 16 of 16 items. The kit has no tables for the own cells, so
``reference`` does not judge them. The factor of 1.30 for tecapa_schmitt_1 is
the closest of any cell to ``signoff``'s bound (sg13g2_inv_1: 3.279 against
3.749 fF, 1.14). ``signoff`` takes the charge of the whole swing, and the inner
nodes of the feedback stacks move outside the 20 to 80 % window that the
Liberty value covers.

The Miller part of tecapa_schmitt_1 (switching less held, the held output
being its only stage output) lies between -0.45 and 3.42 fF over the grid.
In the cascade the Miller part against Y lies between -0.007 and 0.070 fF,
because holding Y leaves the first stage free in both runs, and the stage
Miller part against M between -0.28 and 2.51 fF. The rising edge takes more
charge than the falling one in every condition of both cells, by up to
1.34 fF (17.4 %) in the switching condition of tecapa_schmitt_1 (slowest
slew, load 4.8 fF) and by up to 0.38 fF (6.8 %) in its held condition. For
sg13g2_inv_1 the largest difference is 0.123 fF (3.9 %) held.

.. list-table:: Capacitance against input voltage at tt, pin A, rise / fall in fF (run CI8-models, ``build/report/tt/cv.md``)
   :header-rows: 1
   :widths: 14 10 8 14 14 14 26

   * - cell
     - condition
     - slew (ns)
     - at V_L
     - at V_H
     - at 0.6 V (50 %)
     - largest difference (V: rise / fall)
   * - tecapa_schmitt_1
     - held
     - 0.0186
     - 4.912 / 4.798
     - 5.104 / 4.741
     - 4.960 / 4.767
     - 1.176: 6.733 / 4.143
   * - tecapa_schmitt_1
     - held
     - 2.5074
     - 6.949 / 5.652
     - 5.805 / 6.903
     - 6.386 / 6.188
     - 0.504: 11.231 / 5.991
   * - tecapa_schmitt_1
     - switching
     - 0.0186
     - 4.258 / 4.601
     - 4.856 / 4.247
     - 4.431 / 4.349
     - 1.176: 6.771 / 3.591
   * - tecapa_schmitt_1
     - switching
     - 2.5074
     - 7.014 / 5.537
     - 5.669 / 6.966
     - 6.272 / 6.107
     - 0.917: 74.944 / 4.841
   * - tecapa_schmitt_cascade_1
     - held
     - 0.0186
     - 4.485 / 4.723
     - 4.995 / 4.414
     - 4.633 / 4.518
     - 1.176: 6.724 / 3.807
   * - tecapa_schmitt_cascade_1
     - held
     - 2.5074
     - 7.004 / 5.584
     - 5.715 / 6.960
     - 6.248 / 6.074
     - 0.965: 44.215 / 4.783
   * - tecapa_schmitt_cascade_1
     - switching
     - 0.0186
     - 4.475 / 4.725
     - 5.002 / 4.398
     - 4.632 / 4.509
     - 1.176: 6.744 / 3.780
   * - tecapa_schmitt_cascade_1
     - switching
     - 2.5074
     - 7.004 / 5.585
     - 5.718 / 6.960
     - 6.248 / 6.075
     - 0.955: 43.005 / 4.789
   * - sg13g2_inv_1
     - held
     - 0.0186
     -
     -
     - 2.884 / 2.845
     - 0.302: 2.761 / 2.573
   * - sg13g2_inv_1
     - held
     - 2.5074
     -
     -
     - 2.891 / 2.835
     - 0.322: 2.763 / 2.572
   * - sg13g2_inv_1
     - switching
     - 0.0186
     -
     -
     - 2.725 / 2.718
     - 1.176: 4.591 / 2.130
   * - sg13g2_inv_1
     - switching
     - 2.5074
     -
     -
     - 8.760 / 10.759
     - 0.667: 16.070 / 3.985

V_L and V_H are 0.4204 and 0.7817 V for both own cells
(``build/thresholds``). At the slowest slew the positive feedback shows as a
peak far above the rest of the curve. On a ramp of 4.18 ns the output of
tecapa_schmitt_1 flips later than on a slow one, near 0.92 V on the rising
and 0.26 V on the falling input, and there its curve reaches 74.9 fF and
65.4 fF, 14.6 and 13.7 times its smallest value. Held, tecapa_schmitt_1 shows
a smaller peak of 11.2 fF at 0.50 V (rising) and at 0.70 V (falling), where
the inner node of the conducting stack is pulled through against its feedback
device while the output stays put. The cascade held at Y shows the first
stage's peak (44.2 fF at 0.965 V rising, 42.3 fF at 0.216 V falling), because
its first stage is free. sg13g2_inv_1 peaks in the switching condition only,
at 16.1 fF (0.66 V, rising) and 15.8 fF (0.55 V, falling), the Miller charge
of its output, and its held curves vary by at most 14 %. At the fastest slew
every curve varies by at most a factor of 2.1 along the ramp, the switching
curves of sg13g2_inv_1 most (2.0 and 2.1) and those of the own cells by 1.5
to 1.8.

``cv-window`` (run CI8-models) gave, for tecapa_schmitt_1 held at slew
0.0186 ns between 1.056 and 1.104 V, a window value of 6.2662 fF against the
curve's 6.2664 fF on the rising edge and 4.6346 fF against 4.6344 fF on the
falling edge (0.01 % at most, bound 5 %). The other edge's curve lay 26.0 %
and 35.2 % away. The fault swapped_cv_edges, which stores each curve under
the other edge, failed it in the ``faults`` check of CI8-models.


CI time
-------

.. list-table::
   :header-rows: 1

   * - run
     - unit tests
     - characterisation
     - write and own checks
     - thresholds and ``dc-thresholds``
     - ``signoff run`` and the pending list
     - whole CI
   * - CI2-receiver (as CI2-corners, with the receiver model and ``direct-receiver`` at each corner; two cores)
     - 275 s, beside the corners
     - 761 s at tt, 497 s at ss, 501 s at ff, side by side
     - 293 s of own checks and plots at tt, 386 s at ss, 403 s at ff (of
       which ``direct-receiver`` 27, 41 and 50 s), then about 45 s of the
       mapped adders side by side and 5 s of datasheets and ``provenance``
     - within the chains
     - 161 s
     - 1260 s (1054 s for the chains, the tt chain the longest)
   * - CI2-corners (the sample at tt, ss and ff with the adder at each, corners side by side; two cores)
     - run beside the corners
     - 945 s at tt, 608 s at ss, 630 s at ff, side by side
     - 316 s of own checks and plots at tt, 384 s at ss, 373 s at ff, then
       49 s of the mapped adders side by side and 4 s of datasheets and
       ``provenance``
     - within the chains (14, 22 and 18 s, and 4, 10 and 9 s of
       ``dc-thresholds``)
     - 156 s
     - 1467 s (1261 s for the chains, the tt chain the longest)
   * - CI6-corners (the same on six cores; signoff failed the own cells at ss)
     - run beside the corners
     - 274 s at tt, 206 s at ss, 213 s at ff, side by side
     - 189 s at tt, 147 s at ss, 160 s at ff, then 18 s of the mapped adders
     - within the chains
     - 132 s
     - 614 s
   * - CI8-plots (as CI6-ranges, with the plots and datasheets of the sample; eight cores)
     - 69 s
     - 100 s
     - 90 s of own checks, 34 s of plots, 10 s of the mapped adder
     - 14 s
     - 108 s
     - 427 s
   * - CI6-ranges (as CI8-adder, with the capacitance ranges and the minimum paths; six cores)
     - 32 s
     - 126 s
     - 122 s, of which the mapped adder 14 s
     - 12 s
     - 119 s
     - 411 s
   * - CI2-ranges (the same, two cores, beside CI6-ranges)
     - 33 s
     - 340 s
     - 274 s, of which the mapped adder 23 s
     - 18 s
     - 138 s
     - 803 s
   * - CI8-adder (as CI8-disable, with the mapped adder)
     - 35 s
     - 128 s
     - 129 s, of which the mapped adder 17 s
     - 15 s
     - 138 s
     - 445 s
   * - CI2-adder (the same, with the fault capacitance_ranges)
     - 31 s
     - 401 s
     - 360 s, of which the mapped adder 25 s
     - 26 s
     - 161 s
     - 979 s
   * - CI8-disable (as CI8-models, with the disable tables of sg13g2_ebufn_2)
     - 31 s
     - 124 s
     - 111 s
     - 16 s
     - 151 s
     - 433 s
   * - CI2-disable (the same)
     - 33 s
     - 461 s
     - 335 s
     - 32 s
     - 187 s
     - 1048 s
   * - CI8-models (5 cells, the thresholds at three corners, the curves)
     - 32 s
     - 113 s
     - 108 s
     - 16 s
     - 81 s
     - 350 s
   * - CI2-models (the same)
     - 29 s
     - 399 s
     - 311 s
     - 27 s
     - 93 s
     - 859 s
   * - CI8-schmitt (4 cells, and the own cells at three corners)
     - 20 s
     - 92 s
     - 80 s
     - 18 s
     - 78 s
     - 288 s
   * - CI2-schmitt (the same)
     - 28 s
     - 319 s
     - 255 s
     - 43 s
     - 95 s
     - 740 s
   * - CI8-sample (4 cells)
     - 19 s
     - 87 s
     - 87 s
     - none
     - 32 s
     - 225 s
   * - CI2-sample (4 cells)
     - 21 s
     - 308 s
     - 201 s
     - none
     - 36 s
     - 566 s
   * - BASE8 (6 cells)
     - 12 s
     - 195 s
     - 193 s
     - none
     - 334 s
     - 734 s
   * - CI8 (6 cells)
     - 17 s
     - 239 s
     - 219 s
     - none
     - 341 s
     - 816 s
   * - CI2 (6 cells)
     - 17 s
     - 663 s
     - 471 s
     - none
     - 310 s
     - 1462 s
   * - CI2-early (6 cells)
     - 19 s
     - 1085 s
     - 744 s
     - none
     - 81 s
     - 1929 s

The unit-test time is the whole CI time less what ``tests/run`` reports after
the unit tests. The two steps added with the sample, ``alone`` and
``provenance``, took 2 s together in both sample runs and are counted with the
last column. Before the sample, the ``signoff run`` time was dominated by its
``faults`` check (332 s in CI8, 303 s in CI2, 327 s in BASE8), which
re-characterised sg13g2_inv_1 for miller_held and sg13g2_ebufn_2 for
stage_output_only in copies of the project, and ran the direct check of each
cell with and without its patch. With reuse it took 24 s in both sample runs.

CI6-ranges and CI2-ranges ran at the same time on disjoint cores of one
machine, from clones of one commit. Against CI2-adder they time the minimum
paths in the same OpenSTA runs as the maximum ones, and their only new
simulation is the fixed deck of ``tests/range_second.test``.
CI2-ranges took 803 s against 979 s for CI2-adder, and its characterisation
of the same decks took 61 s less, so the machine ran faster than in
CI2-adder.

CI2-adder adds the mapped adder (synthesis, OpenSTA, the ``sdf`` check and
three playback decks of about 11 s each) and the fault capacitance_ranges,
whose playback decks are reused but for one route. It took 979 s against
1048 s for CI2-disable, whose characterisation took 60 s longer for the same
decks; the machine's speed differed between the two runs by that much.

CI2-disable adds the 17 disable decks of sg13g2_ebufn_2 (299 transients,
65.1 s of ngspice in CI8-disable), their 2 direct decks and the fault
disable_threshold, which re-characterises sg13g2_ebufn_2 in signoff's copy with
every deck but the disable ones reused. In CI8-disable the ``faults`` check
took 106 s, and in CI2-disable 92 s. CI2-disable took 189 s longer than
CI2-models: 62 s more characterisation, 24 s more own checks and 94 s more
``signoff run``, of which the ``spec`` check, whose work did not change, took
90 s against 64 s in CI2-schmitt.

CI2-models added tecapa_schmitt_1 to the sample (740 transients, 83.6 s of
ngspice in CI8-models), the curves of capacitance against input voltage (24
decks) and ``cv-window`` (2 decks), and ``dc-thresholds`` moved from the
thresholds column to the own checks. Its characterisation took 399 s against
319 s in CI2-schmitt.

CI2-schmitt ran the decks of CI2-sample and, besides them, the 12 threshold
decks and 6 DC sweeps of the own cells (43 s) and the ``signoff`` bench at
three corners. Its own checks took 255 s against 201 s for the same decks in
CI2-sample. ``signoff run`` took 95 s against 36 s, with the ``spec`` check at
64 s beside ``arcs`` and ``logic`` at 40 s each, which ran at the same time.
The fault coarse_ramp_step took about 1 s, since its build simulates two
decks with a coarse step and its DC sweep is reused.

CI2-receiver characterised the same sample as CI2-corners, with two more
charge measurements in each capacitance deck and no other change to the
decks at tt and ss, yet its tt characterisation took 761 s against 945 s.
The whole run took 1260 s against 1467 s, so the machine was faster that day
by more than the receiver steps cost (118 s of ``direct-receiver`` over the
three chains on two cores). Against the 1800 s target, the margin of
CI2-receiver is 540 s, and that of CI2-corners, taken with the receiver steps
added, would be about 210 s.

CI2-early and CI2 ran the same decks (the characterisation of both wrote the
same 10,403 transients and the checks printed the same figures), yet the
characterisation took 1085 s in one and 663 s in the other, so the speed of
this machine varied by that much between the two runs. The CI times above are
therefore single measurements, not a bound.


CI on a fixed sample
--------------------

CI characterises sg13g2_inv_1, sg13g2_nand2_2, sg13g2_xor2_1 and
sg13g2_ebufn_2 at tt afresh (4581 transients against 10,403 for the six
cells), and ``signoff`` judges sg13g2_a21oi_1 and sg13g2_mux2_1 from
``liberty/tt``. In CI8-sample and CI2-sample, ``rebuilt`` found 0 entries of
the four fresh Liberty files that differ from the committed ones and the four
fresh Verilog models equal to theirs, ``reference`` gave the kit median of
2.68 % over all 7064 entries of the six cells, as in CI8, and ``arcs`` passed
173 of 173 items. The step ``alone`` characterised sg13g2_inv_1 alone after
the joint run: all 31 of its decks were reused and its tables were equal byte
for byte.

``make samples`` of the six kit cells took 399 s of wall time on 8 cores in an
empty build folder (S8): 228 s of characterisation and 171 s for the views and
the own checks. Run again on the same build with nothing changed (S8-reuse), it
reused all 678 decks of the characterisation and every deck of the checks,
and took 45 s. Its committed files were equal to those of S8.

.. list-table:: Faults before and after reuse (BASE8 and CI8-sample, 8 cores)
   :header-rows: 1
   :widths: 18 41 41

   * - fault
     - before: decks simulated, time
     - after: decks simulated (reused), time
   * - miller_held
     - 31 characterisation decks (576 transients) and 4 direct decks of
       sg13g2_inv_1, 49.5 s
     - 0 (31 and 4), 2.3 s
   * - stage_output_only
     - 84 characterisation and 20 direct decks of sg13g2_ebufn_2 (1141
       transients), 229.6 s
     - 11 characterisation decks, the stage-held decks that the patch
       changes (73 and 20), 15.7 s
   * - swapped_tables
     - 4 direct decks of sg13g2_inv_1, 13.4 s
     - 0 (4), 0.6 s
   * - specify_index
     - none, under 1 s
     - none, 0.5 s
   * - the ``faults`` check in all
     - 327 s
     - 24 s

BASE8 shared the machine for part of its characterisation with a
characterisation of sg13g2_inv_1 on three jobs (15 s) and with unit tests, so
its times may be somewhat long. The times run from the patch to the end of the
fault's command, read from the times of the log files that ``signoff`` leaves in
``build/signoff/tecapa/faults``. The check also runs each command once
without its patch (``clean-*.log`` there), which reused every deck in
CI8-sample. With stage_output_only, the refined grids of sg13g2_ebufn_2 gained
the same lines as without the patch, so only the 11 stage-held decks that it
changes ran, and ``direct-capacitance`` still caught it.

All three corners are built since run CI2-corners, which took 1467 s (24.5
minutes) on two cores for the sample at tt, ss and ff with the mapped adder
at each, against the estimate of 31 minutes below and the target of 30
(section CI time). That run characterised more than the estimate assumed,
because every cell's probes grew with the corners, and it ran the three
corners and the unit tests side by side (doc/method.rst, Run time). No run
of the same tree with the corners one after another was made, so the time
that running them side by side saves is not measured. With
the 30 % that two runs of equal work differed by, a slow day would take 32
minutes. The estimate made before the corners were built follows as it was.
Only tt was built then, so the CI time of every cell at three corners was an
estimate. The characterisation and the own checks scale with the ngspice time
of the sample cells, which was 32.6 s for sg13g2_inv_1, 94.3 s for
sg13g2_nand2_2, 355.8 s for sg13g2_xor2_1, 262.1 s for sg13g2_ebufn_2 (with
its disable tables) and 85.5 s for tecapa_schmitt_1 in CI8-disable. At ss and
ff the sample leaves out sg13g2_xor2_1, which leaves 57 % of that time.
Taking the other corners as costly per transient as tt, the 736 s of
characterisation and own checks in CI2-adder (less about 40 s for the curves
and ``cv-window``, which run at tt only) become about 397 s at each of ss and
ff. With 31 s of unit tests, 26 s for the thresholds, 25 s for the mapped
adder at tt, and ``signoff run`` at 161 s for one corner of Liberty
(CI2-adder) plus 53 s for each further corner (``arcs`` and ``logic``), two
cores would take about 1880 s, or 31 minutes. With the 30 % that two runs of
equal work differed by, that is 41 minutes, past the target of 30 and within
the 60 that CI allows. The estimate of CI2-models was 28 and 37 minutes, and
that of CI2-disable, a slower run of almost the same work, 34 and 44.
``release1:budget:three_corner_ci`` left the pending list with CI2-corners.


Input edge
----------

Since commit ed2b1de every deck of characterisation and of the own checks
drives its pin with the library's input edge, the normalised output of a
sg13g2_inv_1 loaded by the input capacitance of four sg13g2_inv_1
(doc/method.rst, Input edge), and ``signoff`` re-simulates with the same
points. The figures before the edge come from BASE-edge, a clone of f87f239
run through ``make test`` on this machine, and from the ``checks.txt`` files
committed at f87f239. The runs of this section were made on 2026-12-21 on a
machine with 8 cores.

.. list-table:: Runs of the input edge
   :header-rows: 1
   :widths: 14 12 40 34

   * - run
     - commit
     - command
     - result
   * - BASE-edge
     - f87f239
     - ``make test JOBS=2`` in a clone, under ``nice``, beside the other
       work of the day
     - every chain, the mapped adders, ``signoff`` (SIGNOFF OPEN, the two
       listed rows) and ``pending`` passed; 53 unit tests failed because
       they ran before ``python3-matplotlib`` was installed on this machine
   * - CHAR5-edge
     - tree of ed2b1de with the first edge (four inverters as the load)
     - ``bin/tecapa characterise --jobs 5``, every cell at every corner
     - 549, 538 and 457 s at tt, ss and ff; sg13g2_a21oi_1 past the
       transient limit at every corner, tecapa_schmitt_cascade_1 past 12
       slew lines at tt
   * - STEP-own
     - the same
     - the switching deck of tecapa_schmitt_cascade_1 at tt, slews 1.6 to
       2.4 ns at 2.2 fF, with 400, 800, 1600 and 3200 steps per transient
     - output slews scattered by up to 2.3 ps at 400 steps, smooth and
       within 0.15 ps of 3200 at 1600 (doc/method.rst, Decks and runs)
   * - STEP-mux
     - the same
     - the switching deck of sg13g2_mux2_1 S (A0 = 0, A1 = 1) at ff, 39 fF,
       with four times finer steps and with ten times longer waits
     - slew_fall at 2.507 ns moved by 0.82 % with the finer step and by
       0.07 % with the longer wait at that step
   * - LIMIT-a21oi
     - the same
     - the refinement of sg13g2_a21oi_1 continued past the limit in scratch
       folders
     - 5,084, 4,918 and 4,968 transients to finish at tt, ss and ff
   * - S7-edge-first, S7-edge, S7-edge-limit
     - the same
     - ``make samples JOBS=7``, the last with the transient limit at 6,000
     - 22:10, 19:47 and 12:09 min; every cell written in the last
   * - PATHS-fo4
     - the same
     - ``synth``, ``sta``, ``check sdf`` and ``check paths`` at every
       corner on the build of S7-edge-limit
     - ``paths`` failed at every corner under maximum analysis (below)
   * - EDGE-cap
     - the same, with the stage's load a capacitor
     - the kit cells characterised at ff in a copy, then the adder's paths
     - routes 4.00 to 7.85 % under maximum and 0.50 to 0.83 % under minimum
       analysis; sg13g2_a21oi_1 3,776 transients
   * - S7-cap-first
     - tree of ed2b1de with mux2_1 and xor2_1 at a step factor of 2
     - ``make samples JOBS=7`` from the first edge's build
     - 31:50 min; ``settling`` failed sg13g2_mux2_1 at ff (0.5069 %)
   * - S7-cap
     - ed2b1de (run on its tree before the commit)
     - ``make samples JOBS=7`` on the build of S7-cap-first
     - 28:06 min, 155 MB peak memory of one process; every cell written at
       every corner, the own cells left out of ss as before
   * - PATHS-cap
     - ed2b1de
     - ``synth``, ``sta``, ``check sdf`` and ``check paths`` at every corner
       on the build of S7-cap
     - ``sdf`` and ``paths`` passed at every corner
   * - STAGE-probe
     - ed2b1de
     - a fixed deck at ff: three sg13g2_inv_1 driven by the input edge at
       96.6 ps, into 6.313 fF, into a sg13g2_nand2_2 (B high) and into
       5.099 fF
     - 49.3, 45.0 and 45.0 ps from the input's 50 % crossing
   * - CI6-edge
     - ed2b1de
     - ``bash .ci/run`` in a fresh clone, empty ``HOME``, pinned to six
       cores with ``taskset -c 2-7`` while CI2-edge ran on the other two
     - 962 passed, 0 failed, SIGNOFF OPEN (the two listed rows), 984 s;
       ``rebuilt`` 21 of 21, ``arcs`` 555 of 555, ``reference`` 3 of 3,
       ``faults`` 10 of 10, ``signoff-edge`` passed with 0.0001 % of the
       slew at most
   * - CI2-edge
     - ed2b1de
     - the same, pinned to two cores with ``taskset -c 0,1``, beside
       CI6-edge for its first 984 s
     - 962 passed, 0 failed, SIGNOFF OPEN, 2060 s; the characterisation of
       tt took 1472 s, of ss 913 s and of ff 1014 s

The first edge, with four sg13g2_inv_1 as the stage's load, lingered near
two thirds of its swing where the loads switch (design review, C11). With
it ``paths`` failed at every corner, and it was replaced by the present one.
The table gives both beside the ramp.

.. list-table:: paths, error of OpenSTA against the playback in % (+ slower), maximum / minimum analysis, bound 10 %
   :header-rows: 1

   * - route
     - straight ramp (BASE-edge)
     - first edge (PATHS-fo4)
     - input edge (PATHS-cap)
   * - tt rise
     - +0.07 / -4.22
     - +7.44 / +3.51
     - +2.23 / -1.13
   * - tt fall
     - +0.64 / -4.20
     - +9.40 / +4.98
     - +4.15 / +0.35
   * - tt carry
     - -0.71 / -6.57
     - +12.91 / +5.31
     - +5.62 / -0.96
   * - ss rise
     - -5.33 / -7.29
     - +9.37 / +3.43
     - +1.14 / -1.38
   * - ss fall
     - -5.44 / -7.63
     - +11.09 / +4.45
     - +2.49 / -0.33
   * - ss carry
     - -5.77 / -9.60
     - +12.50 / +5.75
     - +3.62 / -1.35
   * - ff rise
     - -1.59 / -5.39
     - +9.93 / +4.37
     - +4.00 / -0.50
   * - ff fall
     - -1.00 / -5.19
     - +11.69 / +5.56
     - +5.80 / +0.83
   * - ff carry
     - -0.04 / -7.17
     - +15.68 / +5.15
     - +7.85 / -0.61

The stage breakdown that ``paths`` prints gives each stage's table delay at
OpenSTA's slew and load against the playback's delay of that stage. Its
range per corner, over the three routes, follows.

.. list-table:: Stage errors in %, maximum / minimum analysis
   :header-rows: 1

   * - corner
     - straight ramp (BASE-edge)
     - first edge (PATHS-fo4)
     - input edge (PATHS-cap)
   * - tt
     - -10.4 to +24.0 / -16.4 to +3.1
     - +0.1 to +31.5 / -0.9 to +26.7
     - -2.6 to +14.0 / -6.5 to +7.2
   * - ss
     - -14.5 to +7.3 / -19.3 to +5.5
     - +0.4 to +52.6 / -2.3 to +21.0
     - -1.7 to +11.5 / -7.6 to +6.4
   * - ff
     - -7.9 to +11.7 / -16.6 to +7.2
     - +1.1 to +26.3 / -1.2 to +15.8
     - -2.0 to +17.2 / -7.8 to +8.0

Under the ramp, the minimum paths were 4.2 to 9.6 % fast and the maximum
paths at ss 5.3 to 5.8 % fast, the optimistic side at the corner where setup
is timed. With the input edge every maximum path is slower than its
playback (+1.14 to +7.85 %) and every minimum path lies within 1.38 % of it.
The maximum paths of tt carry (5.62 %), ff fall (5.80 %) and ff carry
(7.85 %) stay above the 5 % that the plan expected. Their stages are slow
under maximum analysis and close under minimum analysis. For the first stage
of the ff carry route, sg13g2_inv_1 into one sg13g2_nand2_2, a second
simulation with the input edge at 96.6 ps gave 49.3 ps into a capacitor of
6.313 fF, the upper end of the nand2_2's ``rise_capacitance_range`` that
maximum analysis takes, 45.0 ps into the nand2_2 itself (the playback's
45.0 ps), and 45.0 ps into 5.099 fF, its lower end (run STAGE-probe, a fixed
deck of the three drivers side by side). The pessimism of maximum
analysis is therefore mostly that of the range's upper end, the switching
mean over the kit's grid, against a receiver driven by a fast edge. No
stage of the three routes lies outside the 10 % of a route, but single
stages reach 17.2 % under maximum analysis. The ranges are defined by the
specification and were not changed.

.. list-table:: Kit medians in %, tt / ss / ff
   :header-rows: 1

   * - figure
     - straight ramp
     - input edge
   * - delays and slews (``signoff`` reference, bound 25 %)
     - 2.96 / 2.49 / 3.27 (BASE-edge)
     - 1.47 / 1.44 / 1.59 (CI6-edge)
   * - pin capacitances of all cells (``kit-capacitance``, bound 25 %)
     - 12.6 / 8.9 / 14.5 (section Corners)
     - 14.0 / 10.4 / 15.8 (S7-cap)

The capacitances moved away from the kit's, which were made with a driver
that the project does not know. The median of sg13g2_mux2_1 is 22.5 % at tt
and 26.8 % at ff, and that of sg13g2_ebufn_2 27.2 % at ss. The bound is on
the median over every judged pin, which passes at every corner.

.. list-table:: Worst figure of each own check over all cells, before (f87f239) and after (S7-cap)
   :header-rows: 1
   :widths: 8 18 37 37

   * - corner
     - check
     - straight ramp
     - input edge
   * - tt
     - ``direct-capacitance``
     - 0.12 fF (2.74 %, allowed 0.22 fF), sg13g2_inv_1
     - 0.103 fF (2.53 %, allowed 0.204 fF), sg13g2_a21oi_1
   * - tt
     - ``direct-timing``
     - 13.47 ps (3.97 %, allowed 16.99 ps), sg13g2_nand2_2
     - 12.68 ps (3.77 %, allowed 16.81 ps), sg13g2_nand2_2
   * - tt
     - ``direct-receiver``
     - 0.216 fF (4.2 %, allowed 0.257 fF), sg13g2_a21oi_1
     - 0.293 fF (4.11 %, allowed 0.356 fF), tecapa_schmitt_cascade_1
   * - tt
     - ``ac-capacitance``
     - 0.31 %, sg13g2_inv_1
     - 0.53 %, sg13g2_inv_1
   * - tt
     - ``settling``
     - 0.2707 %, sg13g2_xor2_1
     - 0.0908 %, sg13g2_ebufn_2
   * - tt
     - ``dc-thresholds``
     - 1.9 mV, tecapa_schmitt_cascade_1
     - 1.9 mV, tecapa_schmitt_cascade_1
   * - ss
     - ``direct-capacitance``
     - 0.116 fF (2.4 %, allowed 0.243 fF), sg13g2_nand2_2
     - 0.122 fF (2.48 %, allowed 0.246 fF), sg13g2_nand2_2
   * - ss
     - ``direct-timing``
     - 20.18 ps (4.11 %, allowed 24.53 ps), sg13g2_nand2_2
     - 4.22 ps (3.71 %, allowed 5.69 ps), sg13g2_mux2_1
   * - ss
     - ``direct-receiver``
     - 0.215 fF (4.47 %, allowed 0.241 fF), sg13g2_xor2_1
     - 0.265 fF (4.15 %, allowed 0.319 fF), sg13g2_ebufn_2
   * - ss
     - ``ac-capacitance``
     - 0.29 %, sg13g2_inv_1
     - 0.5 %, sg13g2_inv_1
   * - ss
     - ``settling``
     - 0.1762 %, sg13g2_mux2_1
     - 0.0915 %, sg13g2_ebufn_2
   * - ff
     - ``direct-capacitance``
     - 0.138 fF (3.02 %, allowed 0.228 fF), sg13g2_a21oi_1
     - 0.146 fF (3.22 %, allowed 0.227 fF), sg13g2_a21oi_1
   * - ff
     - ``direct-timing``
     - 1.63 ps (5.24 %, allowed 2.0 ps), tecapa_schmitt_cascade_1
     - 1.9 ps (4.25 %, allowed 2.23 ps), sg13g2_mux2_1
   * - ff
     - ``direct-receiver``
     - 0.275 fF (4.53 %, allowed 0.303 fF), sg13g2_a21oi_1
     - 0.29 fF (4.78 %, allowed 0.303 fF), sg13g2_a21oi_1
   * - ff
     - ``ac-capacitance``
     - 0.35 %, sg13g2_inv_1
     - 0.56 %, sg13g2_inv_1
   * - ff
     - ``settling``
     - 0.3973 %, sg13g2_xor2_1
     - 0.1914 %, sg13g2_ebufn_2
   * - ff
     - ``dc-thresholds``
     - 0.87 mV, tecapa_schmitt_1
     - 0.87 mV, tecapa_schmitt_1

``ac-capacitance`` compares the held transient with small-signal AC at the
fastest slew. Its error at tt rose from 0.31 to 0.53 %, where the edge's
tails reach further from the window than a ramp's.

.. list-table:: Transients per cell, tt / ss / ff
   :header-rows: 1

   * - cell
     - straight ramp
     - input edge (S7-cap)
   * - sg13g2_inv_1
     - 820 / 818 / 660 (BASE-edge)
     - 836 / 826 / 818
   * - sg13g2_nand2_2
     - 1472 / 1506 / 1624 (BASE-edge)
     - 1578 / 1634 / 1804
   * - sg13g2_a21oi_1
     - 3756 at tt
     - 3742 / 3562 / 3776
   * - sg13g2_mux2_1
     -
     - 2806 / 2704 / 3312
   * - sg13g2_xor2_1
     - 2012 at tt (BASE-edge)
     - 1892 / 1868 / 1892
   * - sg13g2_ebufn_2
     - 1598 / 1678 / 1792 (BASE-edge)
     - 1572 / 1625 / 1779
   * - tecapa_schmitt_1
     - 860 / 660 / 1044 (BASE-edge)
     - 954 / 536 / 1108
   * - tecapa_schmitt_cascade_1
     -
     - 510 / 366 / 462

sg13g2_a21oi_1 stays below the limit of 4,000 at every corner with 224
transients to spare at ff. Under the first edge it needed 5,084 at tt
(LIMIT-a21oi).

The second simulations and the hand calculation of the unit tests, rewritten
for the input edge, gave in CI6-edge:

.. list-table:: Second simulations with the input edge (CI6-edge)
   :header-rows: 1
   :widths: 40 30 30

   * - figure
     - second simulation or hand calculation
     - written or measured by the characteriser
   * - held mean of sg13g2_inv_1 A rising at tt, the kit's seven slews
       (``tests/range_second.test``)
     - 2.7572 fF
     - 2.7572 fF, the low end of ``rise_capacitance_range``
   * - receiver segments of sg13g2_inv_1 A falling at 2.5074 ns into
       64.8 fF (``tests/receiver_second.test``)
     - 2.8782 and 5.7256 fF
     - 2.8786 and 5.7254 fF
   * - disable delays of sg13g2_ebufn_2 at 0.3294 ns and 5.50 fF
       (``tests/disable.test``)
     - 0.174419 and 0.076551 ns
     - 0.174413 and 0.076546 ns
   * - switching capacitance of the linear NAND at 0.174 ns, rise and fall
       (``tests/hand.test``, closed form with the output's lag)
     - 4.3996 and 4.4400 fF
     - 4.3965 and 4.4489 fF

CI2-edge took 2060 s on two cores, against 1260 s for CI2-receiver of the
straight ramp on another day and the review's 2,219 s on a slower machine.
It shared the machine with CI6-edge for its first 984 s. The longest chain
is tt, whose characterisation took 1472 s against 761 s in CI2-receiver: the
edge lasts 3.665 slews where a ramp lasted 1.67, the transients are longer,
and the cells with fast output edges step finer. The run fits the 60 minutes
that CI allows, not the 30-minute target. A run of CI2 alone on the machine
was not made.


Charge outside the window
-------------------------

The switching, quiet and disabled decks measure the charge of the whole run
and its parts before the window, after it while the input still moves, and
after the source's last point, each divided by the whole swing (doc/method.rst,
Charge outside the window). The capacitance report and the datasheets give
them for every pin and edge of every cell. tecapa_schmitt_1 and
tecapa_schmitt_cascade_1 are written at ss like every other cell. The runs
of this section were made on 2026-12-21 on a machine with 8 cores.

.. list-table:: Runs of the charge outside the window
   :header-rows: 1
   :widths: 14 12 40 34

   * - run
     - commit
     - command
     - result
   * - PROBE-ss
     - 3250acb with the build of its ``make samples``
     - ``signoff run --only arcs -v`` on a copy of ``signoff/tecapa.toml``
       whose ss ``lib`` adds ``build/lib/ss/tecapa_schmitt_1.lib`` and
       ``build/lib/ss/tecapa_schmitt_cascade_1.lib``
     - SIGNOFF PARTIAL, ``arcs`` passed with both own cells at ss, 8 s
   * - S6-charge
     - tree of this change with its decks and measurement, before the report
       and datasheet code
     - ``make samples JOBS=6`` on the build of 3250acb, beside a two-job
       characterisation of tecapa_schmitt_1 at tt
     - every cell written at every corner, both own cells at ss among them,
       2234 s of wall time (characterisation 453, 472 and 521 s at tt, ss
       and ff); the switching, quiet and disabled decks ran again and the
       held decks were reused, the transient counts equal those of the
       input edge, and every committed Liberty file is unchanged
   * - S8-charge
     - 6581387 (run on its tree before the commit)
     - ``make samples JOBS=8`` on the build of S6-charge, with the report
       and datasheet code
     - every deck reused, 543 s of wall time; of the committed files the
       datasheets gained their sections (the own cells their ss section
       too), ``checks.txt`` changed in its sha256 lines and at ss in the two
       own cells' lines, which now hold their verdicts, and the two ss files
       of the own cells are new
   * - CI6-charge
     - 6581387
     - ``bash .ci/run`` in a fresh clone, empty ``HOME``, pinned to six
       cores with ``taskset -c 2-7`` while CI2-charge ran on the other two
     - 1024 passed, 1 failed, SIGNOFF FAIL in 1240 s: the patch of the fault
       ``receiver_halves`` no longer applied to ``tcl/measure.tcl``, whose
       lines had moved. Every other check passed: ``liberty`` 92 of 92,
       ``arcs`` 573 of 573 with both own cells at ss, ``rebuilt`` 22 of 22,
       ``reference`` 3 of 3, ``logic`` 48 of 48, ``spec`` 7 of 7, and
       ``faults`` 10 of 11, ``charge_split_spans`` caught by
       ``tests/hand.test``. The patch was written again on the new lines
   * - CI2-charge
     - 6581387
     - ``bash .ci/run`` in a fresh clone, empty ``HOME``, pinned to two
       cores with ``taskset -c 0,1``, beside CI6-charge, CI6-final and a
       four-job ``make samples`` on the other cores, so that up to 12
       ngspice processes shared the 8 cores
     - 1024 passed, 1 failed (the same ``receiver_halves`` patch as in
       CI6-charge), 2841 s; the chain of tt took 2029 s of characterisation
       against 1472 s in CI2-edge. The shared machine makes the time an
       upper figure, and CI2-last measured it again
   * - CI6-final
     - 6c48f02
     - the same, pinned to six cores with ``taskset -c 2-7`` while
       CI2-charge ran on the other two for its first 1292 s
     - 1025 passed, 0 failed, SIGNOFF PASS in 1292 s: ``faults`` 11 of 11,
       ``arcs`` 573 of 573, ``liberty`` 92 of 92, ``rebuilt`` 22 of 22,
       ``reference`` 3 of 3, ``logic`` 48 of 48, ``spec`` 7 of 7, and
       ``signoff/pending`` empty
   * - CI6-last
     - 9a737fd (the own checks in ``tcl/checks/``, and the rows of the
       second release on ``signoff/pending``)
     - ``bash .ci/run`` in a fresh clone, empty ``HOME``, pinned to six
       cores with ``taskset -c 2-7`` while CI2-last ran on the other two
     - 1025 passed, 0 failed, SIGNOFF PASS in 1097 s, ``faults`` 11 of 11;
       ``pending`` printed the 12 rows of the second release
   * - CI2-last
     - 9a737fd
     - the same, pinned to two cores with ``taskset -c 0,1``, beside
       CI6-last for its first 1097 s
     - 1025 passed, 0 failed, SIGNOFF PASS in 2323 s; characterisation
       1694, 992 and 1184 s at tt, ss and ff side by side, the mapped
       adders 52 s and ``signoff run`` with the pending list 237 s

``signoff``'s ``arcs`` compares the ``capacitance`` of each pin with the
charge of its own runs over the whole swing. For the own cells it gave:

.. list-table:: ``signoff``'s capacitance items of the own cells (PROBE-ss, the same in CI6-charge; bound 1.35)
   :header-rows: 1
   :widths: 28 12 12 24 12 12

   * - cell
     - corner
     - ``capacitance``
     - charge over swing in ngspice
     - ratio
     - with the ramp (CI6-corners)
   * - tecapa_schmitt_1
     - tt
     - 6.220 fF
     - 7.967 to 7.982 fF
     - 1.283
     - 1.30
   * - tecapa_schmitt_1
     - ss
     - 5.682 fF
     - 7.540 to 7.541 fF
     - 1.327
     - 1.369
   * - tecapa_schmitt_1
     - ff
     - 6.830 fF
     - 8.425 to 8.434 fF
     - 1.235
     - passed
   * - tecapa_schmitt_cascade_1
     - tt
     - 6.632 fF
     - 7.965 to 7.981 fF
     - 1.203
     - passed
   * - tecapa_schmitt_cascade_1
     - ss
     - 5.784 fF
     - 7.536 to 7.537 fF
     - 1.303
     - 1.360
   * - tecapa_schmitt_cascade_1
     - ff
     - 7.608 fF
     - 8.423 to 8.435 fF
     - 1.109
     - passed

With the ramp ``signoff``'s failing item named ``fall_capacitance`` (5.502 fF
for tecapa_schmitt_1 at ss). Under the input edge that value is 5.598 fF,
which against 7.541 fF is 1.347. The input edge raised the falling window
value at ss by 0.096 fF for tecapa_schmitt_1 and by 0.146 fF for the cascade
(5.536 to 5.682 fF), while ``signoff``'s charge over the swing moved by less
than 0.01 fF, so both items pass and no ``tool:`` row is written.

The report's own figures, means at the kit's index in fF (S6-charge, the
same in S8-charge):

.. list-table:: Charge of input A of the own cells over the whole swing and outside the window
   :header-rows: 1
   :widths: 22 8 7 9 9 9 9 9 9 9

   * - cell
     - corner
     - edge
     - Liberty value
     - whole swing
     - before the window
     - in the window
     - after it, input moving
     - after the source
     - whole over value
   * - tecapa_schmitt_1
     - tt
     - rise
     - 6.299
     - 8.009
     - 0.987
     - 3.780
     - 2.352
     - 0.891
     - 1.271
   * - tecapa_schmitt_1
     - tt
     - fall
     - 6.140
     - 8.015
     - 0.929
     - 3.684
     - 2.335
     - 1.067
     - 1.305
   * - tecapa_schmitt_1
     - ss
     - rise
     - 5.766
     - 7.609
     - 0.948
     - 3.460
     - 2.134
     - 1.069
     - 1.320
   * - tecapa_schmitt_1
     - ss
     - fall
     - 5.598
     - 7.593
     - 0.892
     - 3.359
     - 2.130
     - 1.212
     - 1.356
   * - tecapa_schmitt_1
     - ff
     - rise
     - 6.923
     - 8.460
     - 1.026
     - 4.154
     - 2.516
     - 0.765
     - 1.222
   * - tecapa_schmitt_1
     - ff
     - fall
     - 6.737
     - 8.464
     - 0.964
     - 4.042
     - 2.549
     - 0.910
     - 1.256
   * - tecapa_schmitt_cascade_1
     - tt
     - rise
     - 6.774
     - 8.014
     - 0.958
     - 4.064
     - 2.632
     - 0.360
     - 1.183
   * - tecapa_schmitt_cascade_1
     - tt
     - fall
     - 6.490
     - 8.023
     - 0.910
     - 3.894
     - 2.817
     - 0.401
     - 1.236
   * - tecapa_schmitt_cascade_1
     - ss
     - rise
     - 5.886
     - 7.615
     - 0.916
     - 3.532
     - 2.729
     - 0.438
     - 1.294
   * - tecapa_schmitt_cascade_1
     - ss
     - fall
     - 5.682
     - 7.601
     - 0.871
     - 3.409
     - 2.806
     - 0.515
     - 1.338
   * - tecapa_schmitt_cascade_1
     - ff
     - rise
     - 7.749
     - 8.463
     - 1.000
     - 4.650
     - 2.512
     - 0.301
     - 1.092
   * - tecapa_schmitt_cascade_1
     - ff
     - fall
     - 7.467
     - 8.467
     - 0.947
     - 4.480
     - 2.697
     - 0.343
     - 1.134

Of the whole swing, 4.15 to 4.42 fF of tecapa_schmitt_1 flow outside the
window, and at ss 1.07 and 1.21 fF of it after the source's last point, when
the input no longer moves. The cascade, whose output is
driven by a second stage, takes less after the source (0.30 to 0.52 fF) and
more in the tail. The ratio of the whole swing to the edge's own Liberty
value reaches 1.356 on the falling edge of tecapa_schmitt_1 at ss, above
1.35, while ``signoff`` compares with ``capacitance``, the mean of both
edges. Among the kit cells the largest ratio is 1.300 (sg13g2_a21oi_1 B1
falling at ss) and the smallest 0.906 (sg13g2_mux2_1 S rising at ff), where
the whole swing is smaller than the window's value because the charge per
volt is larger inside the window than near the rails.

Where ``signoff`` takes a narrow range, its charge over the swing agrees with
the report's whole swing: sg13g2_inv_1 A at tt 3.749 to 3.751 fF against
3.750 fF on both edges, sg13g2_ebufn_2 A at tt 3.299 to 3.302 fF against
3.301 fF, and tecapa_schmitt_1 A at tt 7.967 to 7.982 fF against 8.009 and
8.015 fF. How ``signoff`` chooses its runs was not read, so the closeness is
stated and not explained.

The whole swing and its parts are compared with a hand calculation and with a
second simulation:

.. list-table:: Charge over the whole swing against a hand calculation and a second simulation
   :header-rows: 1
   :widths: 40 30 30

   * - figure
     - hand calculation or second simulation
     - characteriser
   * - linear NAND A switching at 0.174 ns and 23.4 fF, whole swing, rise
       and fall (``hand-charge-switching``, closed form)
     - 5.0004 and 5.0004 fF
     - 5.0024 and 5.0002 fF
   * - the same, before the window, in it, in the tail and after the source,
       rising (closed form with the output's lag)
     - 0.7899, 2.6397, 1.5706 and 0.0002 fF
     - 0.7876, 2.6379, 1.5769 and 0.0003 fF
   * - the same, falling
     - 1.5308, 2.6640, 0.8056 and 0.0001 fF
     - 1.5228, 2.6694, 0.8081 and 0.0001 fF
   * - tecapa_schmitt_1 A at tt, means over the kit's index, falling: whole
       swing, before, in, tail and after (``tests/charge_second.test``,
       98 transients of a fixed deck, own trapezoids)
     - 8.0170, 0.9279, 3.6842, 2.3379 and 1.0670 fF
     - 8.015, 0.929, 3.684, 2.335 and 1.067 fF (datasheet)
   * - the same, rising
     - 8.0114, 0.9862, 3.7796, 2.3547 and 0.8909 fF
     - 8.009, 0.987, 3.780, 2.352 and 0.891 fF (datasheet)

The second simulation holds each mean within 0.01 fF. Its largest step, a
400th of its run, puts it up to 0.003 fF from the datasheet, and a step four
times finer brought it within 0.0006 fF. Its whole swings of the two edges
lie only 0.006 fF apart, so a swapped edge shows only in the parts (0.058,
0.096 and 0.176 fF apart before, in and after the window), which the test
relies on. Integrating to twice the characteriser's stop adds 0.024 fF
(0.30 %) to the whole swing of both edges, the charge of the last percent of
the output's swing that the report does not count. The fault
``charge_split_spans`` swaps the spans before the window and in the tail in
the switching deck, whose parts then still add up, and ``hand-charge-switching``
catches it.

CI2-last took 2323 s on two cores against 2060 s for CI2-edge, both beside a
six-core run for their first 16 to 18 minutes. The chain of tt, the longest,
characterised for 1694 s against 1472 s. The decks run four more ``meas``
lines each and the transient counts are unchanged, and what else made the
difference was not measured. The run fits the 60 minutes that CI allows, not
the first release's 30-minute target nor the second release's 40 minutes.
``make bench`` was not run for this change.


Flip-flop sg13g2_dfrbp_1
------------------------

Release step 9 starts with sg13g2_dfrbp_1 at tt, ss and ff, without its
constraints (doc/method.rst, Sequential cells). Every other cell's Liberty,
Verilog and datasheet stayed byte-equal, and ``checks.txt`` gained the
flip-flop's lines and new sha256 lines. The runs of this section were made on
2026-12-21 on a machine with 8 cores. The commits that the table names as
dd9c8fb and 8fba30a were made in a session that stopped before its work
landed; they are gathered in the commit that adds this section. dd9c8fb held
the method, decks, checks, tests and models with one state per pin; 8fba30a
added every state. The landed tree differs from 8fba30a by the results of
this section and by the sequential checks' use of ``tecapa::deck::fill`` and
``tecapa::measure::read_results`` in place of copies, which changed only the
sha256 lines of ``checks.txt``; CI8-land ran on the landed commit.

.. list-table:: Runs of the flip-flop
   :header-rows: 1
   :widths: 14 12 40 34

   * - run
     - commit
     - command
     - result
   * - PROBE-ff
     - none (a deck written by hand)
     - one transient at tt: a stored 1 by a clock edge, then a clock edge
       that stores 0, Q on 100 fF and Q_N on 100 fF or 1 fF
     - Q's fall delay 382.7 ps with Q_N on 100 fF and 387.4 ps with Q_N on
       1 fF; 1,049 and 1,055 time points, 1.19 and 1.26 s
   * - STEP-tt
     - tree of dd9c8fb before its time step and ramps were settled
     - one deck of two points (CLK rising on a stored 1 into 64.8 fF, at
       18.6 ps and 2.507 ns) in three forms
     - 2,268 and 2,343 time points with shaped preamble edges and a
       breakpoint at every two-hundredth from the edge's start, 1,484 and
       1,572 with straight preamble edges, 959 and 708 with one step limit
       over the whole run; Q's crossing moved by 0.2 ps at most
   * - FF-tt1
     - tree of dd9c8fb before C14
     - ``bin/tecapa characterise --corner tt --cells sg13g2_dfrbp_1 --jobs 6``
       in a scratch build
     - 1,780 transients, 1,380 s of ngspice (0.775 s per transient), 282 s
       of wall time
   * - SGO-tt1
     - the Liberty of FF-tt1 with a Verilog model written by hand
     - ``signoff run --only logic,liberty,arcs -v`` and ``--only
       reference`` on a configuration of the flip-flop alone
     - at tt every item of ``logic`` and ``arcs`` passed, the worst delay
       item CLK to Q rising, 284.4 against 276.6 ps (2.8 %); ``reference``
       1.91 % at tt; ``liberty`` failed ``specify`` until the written
       Verilog replaced the hand-written one
   * - FF-ssff1
     - tree of dd9c8fb before C14
     - ``characterise`` at ss and ff in the scratch build, then the own
       checks
     - 2,050 transients at ss (0.708 s each) and 1,602 at ff (0.787 s);
       ``direct-timing`` failed at ss with 2.51 ps (5.28 %, allowed
       2.37 ps) on the ``rise_transition`` of the preset on Q_N when CLK
       at a slew of 1.30 ns and a load of 1.16 fF (C14 of
       doc/design_review.rst)
   * - STEP-ss
     - the decks of FF-ssff1
     - one deck of 24 points of the preset on Q_N at ss, with the step
       limit alone, 2, 4 and 16 times finer, and with ``trtol=1`` and
       ``reltol=1e-4``
     - slews into 1 fF at the three slowest slews 70.27, 76.92 and
       75.97 ps with the limit alone, 66.58, 68.67 and 72.70 ps at 16 times
       finer, 66.77, 68.83 and 72.80 ps with the tighter error bound, for
       907 to 945 time points against 648 to 702
   * - S8-ff1
     - dd9c8fb (run on its tree before the commit)
     - ``make samples JOBS=8`` on the build of 901259f; the first run
       stopped in ``direct-capacitance``, where the flip-flop's result
       shared a name with the combinational comparisons, and the second
       ran after the repair
     - every cell written at every corner; the flip-flop 1,556 transients
       at tt (1.076 s each), 1,606 at ss (1.147 s) and 1,582 at ff
       (1.124 s), 289, 313 and 332 s of wall time per corner
   * - SIGN-dd9
     - dd9c8fb with the build of S8-ff1
     - ``signoff run signoff/tecapa.toml``
     - SIGNOFF PASS: ``arcs`` 678 of 678, ``liberty`` 102 of 102,
       ``rebuilt`` 16 of 16, ``logic`` 60 of 60, ``faults`` 12 of 12 in
       707 s, ``clock_to_output_reference`` caught by ``direct-timing``
       with 1,269.5 ps (333.92 %)
   * - CI6-ff
     - 8fba30a
     - ``bash .ci/run`` in a fresh clone, empty ``HOME``, pinned to six
       cores with ``taskset -c 2-7`` beside CI2-ff
     - 1243 passed, 0 failed, SIGNOFF PASS (``arcs`` 678 of 678,
       ``faults`` 12 of 12), 1570 s: the corners 1216 s (the tt chain the
       longest, its characterisation 794 s), the mapped adders 40 s,
       ``signoff`` 314 s
   * - CI2-ff
     - 8fba30a
     - ``bash .ci/run`` in a fresh clone, empty ``HOME``, pinned to two
       cores with ``taskset -c 0,1``, beside CI6-ff for its first 1570 s
     - 1243 passed, 0 failed, SIGNOFF PASS, 3465 s: the corners 3044 s
       (tt characterisation 2220 s, of which the flip-flop 3190 s of
       ngspice at 1.413 s per transient; ss 305 s, ff 487 s; the unit tests
       711 s beside them), the mapped adders 72 s, ``signoff`` 349 s
   * - S8-ff2
     - 8fba30a (run on its tree before the commit)
     - ``make samples JOBS=8`` on the build of S8-ff1, with every state of
       the flip-flop
     - every cell written at every corner; the flip-flop 2,258 transients
       at tt, 2,348 at ss and 2,312 at ff, of which the 42 to 45 new decks
       took 2,064, 1,075 and 957 s of ngspice (the tt decks ran while
       another CI run was being stopped)
   * - CI8-land
     - 1c62600
     - ``bash .ci/run`` in a fresh clone, empty ``HOME``, on all 8 cores
     - 1243 passed, 0 failed, SIGNOFF PASS (``arcs`` 678 of 678, ``faults``
       12 of 12), 451 s; the flip-flop 2,258 transients at tt at 0.566 s
       each, its corner characterised in 229 s of wall time

Pin capacitance at tt (S8-ff2), in fF, against the kit's values:

.. list-table::
   :header-rows: 1

   * - pin
     - rise (from)
     - rise range
     - fall (from)
     - fall range
     - kit rise, fall
   * - CLK
     - 4.008 (switching)
     - 4.008 to 4.008
     - 3.934 (quiet)
     - 2.746 to 4.465
     - 2.970, 2.536
   * - D
     - 1.522 (quiet)
     - 1.151 to 1.696
     - 1.539 (quiet)
     - 1.202 to 1.713
     - 1.417, 1.682
   * - RESET_B
     - 4.343 (quiet)
     - 3.916 to 4.506
     - 4.563 (switching)
     - 4.563 to 4.563
     - 4.488 to 6.449 (range), 4.730 to 5.269 (range)

The per-state table of the datasheet shows what the other pins do. D takes
1.699 fF rising with CLK low and 1.850 fF with CLK high (1.710 and 1.862 fF
falling), and the stored value moves neither by 0.001 fF. Under reset D takes
1.019 fF rising and 1.044 fF falling at either clock level, because RESET_B
low turns off the NMOS below D's input device. The clock has no Miller part:
its switching and held means differ by 0.001 fF, as the outputs are buffered.
RESET_B falling on a stored 1 takes 4.205 fF with D low and 4.740 fF with D
high at CLK low, so D moves it by 11 %. CLK's value lies 35 % above the kit's,
mostly at slow slews, where the span of the measured points reaches 4.47 fF
against 2.80 fF at 18.6 ps. The kit's own pin values come from another method
that the kit does not state. ``kit-capacitance`` holds the median error of the
nine figures within 25 % (13.2 % at tt, 15.0 % at ss and 11.6 % at ff).

Own checks of the flip-flop in S8-ff2, worst figure of each:

.. list-table::
   :header-rows: 1

   * - check
     - tt
     - ss
     - ff
   * - ``direct-timing``
     - 1.19 ps of 2.00 allowed (664 values)
     - 2.00 ps of 2.53 allowed (700 values)
     - 4.13 ps of 6.36 allowed (688 values)
   * - ``direct-capacitance``
     - 0.102 fF of 0.222 allowed (497 values)
     - 0.050 fF of 0.100 allowed (522 values)
     - 0.053 fF of 0.107 allowed (500 values)
   * - ``direct-receiver``
     - 0.071 fF of 0.102 allowed
     - 0.099 fF of 0.128 allowed
     - 0.103 fF of 0.145 allowed
   * - ``settling``
     - 0.284 % of 0.5 %
     - 0.318 % of 0.5 %
     - 0.259 % of 0.5 %
   * - ``specify``
     - 6 paths equal their entries
     - not run (tt only)
     - not run (tt only)

In SIGN-dd9 ``signoff`` arcs held every delay and slew item of the
flip-flop at every corner. Its largest delay errors were 2.82 % at tt (CLK to
Q rising at 96.6 ps and 23.4 fF, 284.4 against 276.6 ps), 1.19 % at ss and
1.82 % at ff; its largest slew errors 3.79 % (1.77 ps) at tt, 0.82 % at ss and
4.06 % (1.30 ps) at ff. The clock-to-Q error at tt is the largest of the cell.
How ``signoff`` loads the other output was not read, and in PROBE-ff the
load of Q_N moved Q's delay by 1.2 %. Its capacitance items passed at every
corner. For D it gives the charge over the swing as 0.9653 to 1.721 fF at tt.
The low end lies near the window values of the states under reset that
S8-ff2 added (1.019 and 1.044 fF), which SIGN-dd9's library did not yet
hold. Its note
"arcs that the library leaves out: sg13g2_dfrbp_1 (setup of D, hold of D)"
stands for the constraints of the next step, which are on the pending list.
The kit median error of delays and slews (``reference``) was 1.48 % at tt,
1.43 % at ss and 1.66 % at ff over the whole library.

The fault ``clock_to_output_reference`` counts the delays from the measured
edge's first point. Its build reused every deck, and ``direct-timing`` failed
with an error of 1,269.5 ps (333.92 %).

CI2-ff took 3465 s (57.8 minutes) on two cores of this machine, against the
second release's target of 40 minutes and within the 60 that CI allows by
2.3 minutes, so ``release2:budget:flipflop_ci`` stays on the pending list.
The flip-flop's characterisation at tt is the longest step. On this machine
two pinned cores have run slower than the CI that judges each landing: the
last two landings passed CI in 1074 and 957 s, where CI2-edge and CI2-last
took 2060 and 2323 s here. That ratio was not measured for this change.
