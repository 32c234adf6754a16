Design review
=============

The plan of the first release was reviewed by three reviewers who read only
the requirements and the plan. Each looked for one kind of failure across the
whole design (ordinary operation, limits and errors, budgets) and reported a
finding only together with a case that fails. Every finding was checked
against the plan, the kit and the documentation of the tools, and the plan was
changed to fix it. Findings made by two reviewers are listed once. R12 was
found later, while the plan was turned into work.

A finding is covered by a test or run of the built release, or by a later step
of the release plan (tecapa architecture, section Release plan). The steps are
built in order, and each must pass CI before the next starts.

.. list-table:: Release steps
   :header-rows: 1
   :widths: 8 92

   * - step
     - content
   * - 1
     - capacitance of sg13g2_inv_1 and sg13g2_nand2_2 at tt, through Liberty,
       the own capacitance checks, the miller_held fault and ``signoff run``
       in CI
   * - 2
     - delay and slew tables with refinement for the same cells, and Verilog
       with specify blocks
   * - 3
     - sg13g2_a21oi_1, sg13g2_mux2_1, sg13g2_xor2_1 and sg13g2_ebufn_2
   * - 4
     - the Schmitt trigger, its cascade, the hysteresis bench and the ordering
       study
   * - 5
     - SDF for the mapped design, and the timed paths
   * - 6
     - plots and reports
   * - 7
     - corners ss and ff
   * - 8
     - receiver capacitance in Liberty

Steps 1 to 8 are built, and the own cells stand in the ss library (R26),
which completes the first release.


Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - OpenSTA leaves the typical field of every SDF triple empty unless it is
       told to include it. Icarus Verilog annotates from the typical field, so
       the simulation keeps the specify delays and prints no warning.
     - high
     - The SDF is written with ``write_sdf -include_typ -digits 6``. The SDF
       check requires one delay measured in the Icarus run to equal its SDF
       value. Conditional paths are compared in OpenSTA only, because Icarus
       does not apply COND entries.
     - Fixed. ``sta/adder4.tcl`` writes with ``-include_typ -digits 6``, and
       the own check ``sdf`` measures the annotated delays of one
       unconditional IOPATH in Icarus against the typical fields. Tests
       ``design-sdf-pass`` and ``design-sdf-typical-empty`` in
       ``tests/design.test``: the copy with every typical field emptied keeps
       the specify delays in Icarus without a warning, as this finding says,
       and fails on the empty fields and the measured delays.
   * - R2
     - When TE_B of sg13g2_ebufn_2 rises and Z is loaded by a capacitor only,
       Z stays at its rail and does not cross 50 %. The
       ``three_state_disable`` delay cannot be measured, and the cell would be
       left out at every corner. ``signoff`` does not simulate disable arcs.
     - high
     - No disable group is written until the method states a definition (a
       pull to the other rail and an output threshold) and one point of it
       has been compared with a second simulation. The pending list names the
       gap.
     - Fixed. ``doc/method.rst`` (section Three-state disable delay)
       defines the delay: a 60 kohm pull to the other rail, switched in as
       the edge starts, and Z moving a tenth of VDD from its driven rail,
       over the slew and load grid. sg13g2_ebufn_2 at tt writes a
       ``three_state_disable`` group and six-delay specify paths, and
       ``signoff``'s liberty check no longer notes a missing arc. Tests:
       ``disable-second`` in ``tests/disable.test`` (the fixed deck
       ``tests/cases/ebufn_2_disable_second.sp`` against the committed
       Liberty at one point, within 2 %), the disable tables in
       ``direct-timing``, ``disable-run-wrong-rail`` and
       ``disable-run-short`` (a pull on the wrong rail and a transient
       that ends before the threshold fail), the fault
       ``disable_threshold`` of ``signoff/tecapa.toml``, and
       ``views-specify-three-state`` with ``views-liberty-enable-group``
       (a disable group is written only with its definition's tables).
   * - R3
     - Under the first rule for side states, TE_B of sg13g2_ebufn_2 has no
       sensitizing state, so its rise and fall capacitance were means over an
       empty set.
     - high
     - The enable edge (TE_B falling, with Z held at the rail opposite A by a
       source that is released before the edge) counts as sensitizing. A pin
       and edge without a sensitizing state take their value from the quiet
       condition, and the report says so.
     - The characterisation of sg13g2_ebufn_2 at tt in CI, whose report gives
       TE_B's rising edge from the quiet condition and its falling edge from
       the enabling switching runs, and the unit tests of the side states of
       TE_B in ``tests/three_state.test``.
   * - R4
     - Yosys maps the inverters of the adder onto tecapa_schmitt_1, whose
       device area is far smaller than that of sg13g2_inv_1. The path playback
       has no kit netlist for that cell, so the ``paths`` check cannot run.
     - high
     - The own cells are marked ``dont_use`` for mapping.
     - Fixed. ``synth/adder4.ys`` passes ``-dont_use`` for the own cells and
       sg13g2_ebufn_2. Test ``design-map-cells`` in ``tests/design.test``
       (no ``tecapa_`` instance, only cells of the written library), with
       ``design-map-own-cell`` for a netlist that holds one. Without the
       option, ABC put nine tecapa_schmitt_1 on the adder.
   * - R5
     - ``signoff`` plants the miller_held patch in a copy whose build still
       holds the clean capacitance tables. ``direct-capacitance`` passes there,
       and the ``faults`` check fails. A full rebuild of the copy would double
       the characterisation time.
     - high
     - The build of the fault re-characterises only sg13g2_inv_1 at tt, and its
       command runs ``direct-capacitance`` on that cell. The patch leaves the
       flow able to finish, because a crash does not count as a catch.
     - The ``faults`` item of ``signoff run`` for miller_held
       (``tests/faults/miller_held.patch``), built by re-characterising
       sg13g2_inv_1 at tt and caught by the own check
       ``direct-capacitance``.
   * - R6
     - The plan counted about half of the jobs and points it needs. Switching
       capacitance was a separate job, the preconditioning edge doubles each
       capacitance point, and larger cells cost more per point than
       sg13g2_inv_1. CI on two cores came to about 70 minutes.
     - high
     - Switching capacitance is measured in the timing transient, which
       removes the separate switching jobs. The budget assumes 0.2 s of one
       core per transient point until the cost of each cell is measured, and
       keeps CI under 50 minutes on two cores.
     - The CI run time recorded in ``doc/results.rst``, with the cost per
       transient point of each cell.
   * - R7
     - The limit of 8 added points per axis alone allowed about an hour of
       characterisation in one run, which would end in a time-out.
     - medium
     - A corner runs at most 8,000 transient points, each a slew and load of
       one table with the transients of all its edges. A table that would
       exceed the limit is an error, and its cell is listed by name. R15
       replaced this limit by one of 4,000 transients per cell and corner.
     - The unit tests of the transient limit in ``tests/grid.test`` and
       ``tests/refine.test``.
   * - R8
     - Holding only the cell output leaves the Miller part near zero in
       multi-stage cells, because the pin drives an inner net (A0 of
       sg13g2_mux2_1 drives net6, not X). In the cascade, the feedback of the
       first stage stays active in both decks.
     - medium
     - A stage-held condition forces every stage output that the transistors
       of the pin drive, through a copy of the subcircuit with that net brought
       out as a port. The Miller part against the held output keeps its name,
       as the specification defines it.
     - The characterisation of sg13g2_mux2_1 at tt in CI, whose report and
       ``miller.csv`` give both Miller parts of A0 (against X and against
       net6), the unit tests of the stage outputs in ``tests/stage.test``,
       ``direct-capacitance`` judging every stage-held table, and the
       ``faults`` item of ``signoff run`` for stage_output_only
       (``tests/faults/stage_output_only.patch``, stage-held decks that hold
       the output alone), built by re-characterising sg13g2_ebufn_2 at tt and
       caught by ``direct-capacitance``. The cascade's stage output is M, the
       first stage's Y, found in its netlist with both stages written out,
       and its report gives the Miller part against Y and against M. The
       figures are in ``doc/results.rst``.
   * - R9
     - A variant with a wider M3 moves V_H only, because M3 is off while the
       input falls. V_L of both stages stays equal, so the ordering study
       fails its 30 mV separation row by construction.
     - medium
     - The variant scales M3 and M6 together. Both of its thresholds must
       differ from those of tecapa_schmitt_1 by at least 40 mV at every corner
       before the study is judged.
     - The bench ``hysteresis`` defines the variant with M3 and M6 scaled by
       0.25, prints the least distance of its thresholds from those of
       tecapa_schmitt_1, and ``signoff`` judges it at tt, ss and ff by the row
       ``order_variant`` of ``signoff/tecapa.toml`` (64.3 mV at ss in run
       CI8-schmitt). A unit test checks that the variant differs from the cell
       in M3 and M6 alone, by one factor. The variant's V_L differs from that
       of tecapa_schmitt_1 by 71 to 110 mV.
   * - R10
     - ``write_sdf`` writes three decimals of 1 ns by default, so a 46.5 ps
       arc is written as 0.047 ns. The rounding alone is 1.08 %, which breaks
       the 1 % SDF check.
     - medium
     - The SDF is written with ``-digits 6``, as for R1.
     - Fixed. The own check ``sdf`` compares the maximum fields of one
       IOPATH with the project's own interpolation of the Liberty table at
       OpenSTA's slew and load, within 1 % (0.002 % in run CI8-adder), and
       ``design-sdf-swapped`` fails a copy with that entry's rise and fall
       swapped.
   * - R11
     - The charge in the 20 to 80 % window is below the ngspice default
       ``chgtol`` of 1e-14 C, so the time step is not controlled by the charge
       that is measured.
     - medium
     - The decks set ``chgtol=1e-16`` and keep the time step below a
       fiftieth of the slew while the input ramps.
     - ``tests/timestep.test``, in which halving the time step changes one
       capacitance by less than 0.5 %.
   * - R12
     - Refinement probed the arithmetic midpoint of each interval, and the
       direct check used the same midpoints. An unrefined interval was thus
       judged at a point that refinement had already seen.
     - medium
     - Refinement probes at the geometric mean of the ends of each interval.
       The direct check uses points one third into every interval and two
       thirds into the last. ``signoff`` takes points of its own (the
       arithmetic midpoints).
     - A unit test in ``tests/grid.test`` that the refinement probes, the
       direct check points and the midpoints of ``signoff`` share no point on
       the kit's grid of sg13g2_inv_1.


Second review of the plan
-------------------------

Issue 6 holds cases from a second review of the plan, made by reading the plan
and the specification without simulation.

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - case
     - failing case
     - status
   * - 1
     - The CI budget left out the direct check runs and the refinement probe
       rounds. With them, the worst case of 8,000 points per corner brings CI
       to about 65 minutes on two cores. Past 50 minutes the plan built only a
       sample of cells at ss and ff, while ``signoff run`` still judges every
       cell and corner, so SIGNOFF PASS could not be reached and the pending
       list would not empty.
     - Open. The case held for the plan. With two cells at tt the direct
       check alone ran 580 points in 31.5 s of wall time on two jobs (run B2
       of ``doc/results.rst``), where the plan gave 4 minutes to all own checks
       of eight cells at three corners. The sampling fallback is dropped from
       the method, so every cell and corner is built and checked in CI, and
       the CI budget counts the direct runs and every probe round. At step 3
       the six kit cells at tt took 1462 s and 1929 s of CI on two cores (runs
       CI2 and CI2-early), of which 1134 s and 1829 s scale with the corners,
       so three corners would take about 62 to 97 minutes and break the
       60-minute limit. CI therefore builds a fixed sample and ``signoff``
       judges the other cells from committed models (section Review of the
       CI sample below, where the sampling is the specification's and
       ``signoff`` still judges every cell, so SIGNOFF PASS stays within
       reach). The sample at tt took 566 s of CI on two cores (run
       CI2-sample), 740 s with the thresholds of the own cells at three
       corners and the hysteresis bench (run CI2-schmitt), and 859 s with
       tecapa_schmitt_1 in the sample and the curves of capacitance against
       input voltage (run CI2-models), 1048 s with the disable tables of
       sg13g2_ebufn_2 (run CI2-disable), and 979 s with the mapped adder on a
       faster day of the machine (run CI2-adder). The sample at three corners
       is estimated at about 31 minutes, or 41 with the spread between equal
       runs (``doc/results.rst``, section CI on a fixed sample), which is past
       the target of 30. Closed by run CI2-corners: the sample at three
       corners, with the three corners and the unit tests run side by side,
       took 1467 s (24.5 minutes) on two cores (R23).


Review of the CI sample
-----------------------

The measured CI time of the six kit cells at tt showed that every cell at three
corners cannot be built in CI. The plan therefore changed: CI characterises a
fixed sample afresh, ``make samples`` builds and commits the whole library
with a report of its own checks, ``signoff`` judges every cell at every corner
from fresh and committed files, and unchanged run folders are reused. One
reviewer, who read only the requirements and the plan, looked for failures
across the whole design by reading and by two operating-point runs of the
kit's netlist. Each finding was checked against the code and the method, and
the plan was fixed.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R14
     - With its driver off, Z of sg13g2_ebufn_2 settles where the leakage of
       the off stacks balances (0.53 and 0.90 of VDD at tt for A = 0 and 1),
       and a disabling edge pushes it 26 to 48 mV past its rail, so a 1 % rail
       check at the end of such a deck would reject the cell.
     - high
     - Such an output is set to a rail by ``.ic`` for the DC solution and
       released for the transient, and it is not judged at the end
       (``doc/method.rst``, Decks and runs).
     - ``tests/three_state.test`` (``three-state-undriven``,
       ``three-state-deck-floating`` and ``three-state-deck-enabling``: Z set
       by ``.ic`` and not judged at the end where no driver holds it), and
       sg13g2_ebufn_2 in the CI sample, whose decks pass the settled-output
       judge.
   * - R15
     - A limit of 8,000 points per corner couples cells. The six kit cells at
       tt used about 6,000 of them, so the whole library could cut tables
       that the smaller CI sample keeps, and ``rebuilt`` would fail.
     - high
     - The limits are per table (12 added lines per axis, 8 until the fast
       corner needed 9 on one table) and per cell (4,000 transients at a
       corner), never per corner.
     - ``tests/refine.test`` (the decks of sg13g2_inv_1 planned alone and
       beside sg13g2_nand2_2 are equal, and a limit reached by one cell is an
       error of that cell only, also one transient past it), the limit cases
       of ``tests/grid.test``, and the CI step ``alone``, in which
       sg13g2_inv_1 characterised alone reuses every deck of the joint run
       and gives the same tables.
   * - R16
     - A cell that misses a check in ``make samples`` is left out and only its
       absence reaches CI, and a fix to a check that moves no Liberty figure
       leaves stale verdicts in the committed report.
     - high
     - ``checks.txt`` lists every cell at every corner with its verdicts, or
       with the check and error that kept it out, and one sha256 of the
       method's sources, the kit's ngspice tree and the ngspice version. CI
       fails on a failed verdict of a committed cell, on a left-out cell
       without a pending row that quotes its error, and on a method sha256
       that differs from the tree. A ``rebuilt`` row is refused on the
       pending list.
     - ``tests/provenance.test`` (a changed value of a committed Liberty, a
       failed check line, a missing report, a left-out cell without its row
       or with a row that does not quote it, one changed line of a copied
       source file, and more), the CI step ``provenance``, and
       ``pending-rebuilt`` of ``tests/own_checks.test``.
   * - R17
     - The reuse key left out the model library chain (``cornerMOSlv.lib``
       includes the module and parameter files) and the compiled OSDI models,
       so a kit update would reuse old runs and commit the old kit's figures.
     - medium
     - The key covers every file of the kit's ``libs.tech/ngspice`` tree,
       ``PDK``, ``PDK_ROOT`` and the ngspice version.
     - ``tests/reuse.test``: one changed file in a copy of the kit's ngspice
       tree and another ``PDK_ROOT`` each make a run go again, as do a
       changed character of the deck, a changed netlist, a failed or missing
       status, a missing or garbled hash file and a deck edited after its
       run, and a reused run gives the values of the first.
   * - R18
     - No arc of the sample is non-unate, so a fault in pairing the output
       edge with a ``when`` state for sg13g2_xor2_1 and sg13g2_mux2_1 would
       move no sample figure.
     - medium
     - sg13g2_xor2_1 joins the sample at tt.
     - ``tecapa::kit::ci_sample``, checked against ``signoff/tecapa.toml`` by
       ``provenance``, and the CI times of ``doc/results.rst``.


Findings of the mapped design
-----------------------------

The first run of the ``paths`` check on the mapped adder found a fault of
the capacitance model. It was checked against OpenSTA's use of the Liberty
and against runs with other range definitions, and the method was fixed. The
first fix dropped the ranges from the Liberty, which the specification asks
for, so a second review of the plan brought them back with a definition that
describes a sensitised receiver (R20).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R19
     - The capacitance ranges of the Liberty, the extremes of each edge over
       every condition, make OpenSTA take the largest capacitance of every
       fanout pin on a maximum path. The played-back paths of the mapped
       adder were 11 to 20 % faster than OpenSTA's, past the 10 % of the
       ``paths`` gate (found by that check when it was first run).
     - high
     - The ranges are the held and the switching mean of each pin and edge
       at the kit's index, the two conditions whose difference is the Miller
       part (doc/method.rst, Capacitance model). The extremes stay in the
       report, and ``direct-capacitance`` judges the direct values against
       them. A first fix left the ranges out, which dropped a view that the
       specification names.
     - The own check ``paths`` in CI under maximum and minimum analysis, the
       fault ``capacitance_ranges`` (the extremes planted as ranges, caught
       by ``paths``), ``checks-figures-range*`` in ``tests/checks.test``,
       ``views-liberty-range-*`` in ``tests/views.test`` and
       ``range-second-*`` in ``tests/range_second.test``.
   * - R20
     - Range ends that no sensitised receiver presents make minimum paths
       fast. In probes on copies of the CI build of c1a13d1, with the
       stage-held means inside the range, OpenSTA's minimum analysis of the
       adder's three routes was 6.9 to 8.4 % faster than the playback at tt
       and 8.7 to 9.4 % at ff; with the quiet means inside, the minimum carry
       path was 11.3 % fast at tt.
     - high
     - The range ends are the held mean and the switching mean only.
       Stage-held values and the quiet values of switching pins stay in the
       report. The probes then gave 5.3 to 7.2 % at tt and 7.3 to 8.5 % at ff
       on the minimum paths.
     - ``paths`` under maximum and minimum analysis at every built corner
       (``design-judge-*`` and ``design-cased-*`` in ``tests/design.test``),
       ``checks-figures-stage-held-*`` and
       ``checks-figures-quiet-outside-range`` in ``tests/checks.test``.
   * - C17
     - The pulled slew as disable transition became Z's slew, so paths through
       an enabled sg13g2_ebufn_2 were 27 to 42 % slow.
     - high
     - Disable transitions are scalar 0.
     - ``paths`` route ``enabled_buffer``, ``direct-timing``
   * - C18
     - Means over every kit slew gave fast nets the Miller part of slow
       ones, so a carry at ff was 10.3 to 10.7 % slow.
     - medium
     - Kit cells' means take the slews up to the median; the Schmitt
       triggers keep every slew.
     - ``paths``, ``ripple_a0`` and ``ripple_cin``
   * - C19
     - Range upper ends at the mean slews timed twenty switching receivers
       on sg13g2_inv_1 12.19 % early at ss.
     - high
     - Upper ends take every kit slew but the slowest.
     - ``paths``, ``fanout20``


Review of release steps 6 to 8
------------------------------

The plan of the plots with datasheets, the corners ss and ff and the receiver
capacitance was reviewed by reading and by probes in a copy of the project.
R20 is listed above with the ranges. R22 belongs to the receiver
capacitance and is entered here with its step. R21 and R23 came with the
corners, and C1 to C5 were found while the
corners ss and ff were built, by their first runs. C6 was found by the first
run of ``direct-receiver`` over the whole release.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R21
     - The adder could not be mapped at ff. The merge of a corner's Liberty
       files for ABC matched the block of templates with a pattern that Tcl
       makes greedy, so each file's templates were one match keyed by the
       first name, and at ff the templates of sg13g2_mux2_1 were dropped
       behind those of sg13g2_xor2_1, which begin with the same name.
     - high
     - The merge takes the templates and ``input_voltage`` groups one by one
       and refuses two of one name with different contents. That refusal
       then stopped the mapping at tt, where sg13g2_a21oi_1 and
       sg13g2_nand2_2 had 8x9 templates of different index, so template
       names carry a CRC-32 of their index.
     - ``design-merge-shared-first``, ``design-merge-other-order``,
       ``design-merge-clash`` and ``design-merge-no-cell`` in
       ``tests/design.test``, ``kit-template-names`` in ``tests/kit.test``,
       and the adder mapped, timed and played back at tt, ss and ff in CI
   * - R22
     - The plan swapped the falling receiver segments. Liberty numbers the
       segments in time order, so ``receiver_capacitance1_fall`` is the 80 to
       50 % charge, while the plan took both edges from the lower threshold.
       For sg13g2_inv_1 A falling at 2.507 ns into 64.8 fF the switching
       segments were 2.89 and 5.36 fF with the straight ramp and are 2.88
       and 5.73 fF with the input edge (the second simulation of
       ``tests/receiver_second.test``). The identity test (mean of
       the segments equals the whole window) and a check with the plan's
       definition both pass with the segments swapped.
     - medium
     - Segment 1 runs from the threshold that the edge crosses first, and the
       fall split points are written in falling order (doc/method.rst,
       Receiver capacitance).
     - ``receiver-second-fall`` and ``receiver-second-apart`` in
       ``tests/receiver_second.test`` (a second simulation at that point),
       ``hand-segments-held`` and ``hand-segments-switching`` in
       ``tests/hand.test``, ``receiver-segments-order`` and
       ``receiver-header-order`` in ``tests/receiver.test``, and the
       receiver_halves fault, caught by ``direct-receiver``
   * - C6
     - With the grids refined on the whole-window values, delays and slews
       alone, ``direct-receiver`` found 5.69 % (0.405 fF, allowed 0.356 fF)
       on tecapa_schmitt_1 at ff, ``receiver_capacitance2_rise`` at slew
       0.4332 ns and load 1.40 fF (run S8-receiver-first). The second
       segment carries most of the Miller part, so it bends more than the
       whole window between grid points.
     - high
     - The refinement compares the segments too, with the check's bound of
       5 % or 0.1 fF as their margin. Half the bound, the margin of the whole
       window, took sg13g2_a21oi_1 past the transient limit at tt (4,620 of
       4,000). With the full bound the ff grids of tecapa_schmitt_1 and
       sg13g2_xor2_1 gained a line each, and no grid of tt moved.
     - ``grid-segment-*`` in ``tests/grid.test``, and ``direct-receiver``
       at every corner
   * - C1
     - At ss the switching runs of the first round ended before the output
       came within 1 % of its rail at the largest loads (sg13g2_a21oi_1,
       sg13g2_xor2_1 and both own cells, 1.061 to 1.067 V of 1.08 V), so
       four cells were not characterised.
     - high
     - The wait after the ramp is 1 ns plus 25 ns per pF at tt and ff and
       50 ns per pF at ss, whose drive is about half the typical one. The
       decks of tt and ff did not change.
     - ``reader-plan-slow-corner`` and ``reader-plan-unknown-corner`` in
       ``tests/reader.test``, and ``settling`` at every corner
   * - C2
     - At ff the enabling arc of sg13g2_ebufn_2 with A = 1 has delays that
       cross zero, where the refinement margin is its 1 ps floor, and its
       grid needed a ninth added slew, past the limit of 8.
     - medium
     - The limit is 12 added lines per axis (52 rounds). No grid of tt or ss
       had reached 8, so no table there moved for it.
     - the limit cases of ``tests/grid.test`` at 12 and 13 lines
   * - C3
     - At ff ``direct-capacitance`` found 7.1 % (0.718 fF) on tecapa_schmitt_1
       A rising at 1.678 ns and 5.6 fF. Its switching capacitance has a ridge
       across both axes, and the refinement probed each slew interval once,
       on the load lines it had then, so the load lines added later were
       never probed between 1.263 and 2.507 ns.
     - high
     - Each interval is probed on every line of the other axis, lines added
       later included. The tables of every corner gained lines, and the
       largest count of transients is now 3,756 (sg13g2_a21oi_1 at tt) of
       the 4,000 allowed.
     - ``grid-probe-new-line``, ``grid-probe-every-line`` and
       ``grid-probe-held-once`` in ``tests/grid.test``, and
       ``direct-capacitance`` at every corner
   * - C4
     - The minimum analysis of the carry path at ss was 10.72 % faster than
       the playback, past the bound of ``paths``. OpenSTA 3.1 merges the
       slews of arcs from pins that the case analysis holds constant into
       their output's slew (fixed in a later OpenSTA, pull request 401 of
       The-OpenROAD-Project), and the slew into the carry path's third stage
       was 48 ps under minimum against 83 ps under maximum analysis.
     - high
     - The cased timing of a route disables the arcs of every input pin
       whose net the vector holds still, so OpenSTA times the sensitised
       arcs that the playback simulates. The bound stays 10 %. The ss carry
       path is then 9.60 % fast under minimum analysis, and the fault
       capacitance_ranges still fails ``paths`` at tt (15.63 % on the carry
       route).
     - ``design-still-pins``, ``design-still-pins-every-side`` and
       ``design-still-pins-in-script`` in ``tests/design.test``, and
       ``paths`` at every corner in CI
   * - C5
     - tecapa_schmitt_1 and tecapa_schmitt_cascade_1 miss ``signoff``'s
       bound of 1.35 between pin capacitance and charge over swing at ss
       (1.369 and 1.360), the risk that the plan named for them.
     - medium
     - Both cells were left out of the ss library and stood on
       ``signoff/pending`` with the figure. The bound is the specification's
       and was not moved. R26 (section Review of the own cells at ss) writes
       them at ss, and the list of cells left out of a corner and its two tests are gone.
     - ``signoff run`` in CI
   * - R23
     - The 30-minute budget had no measured basis. At review a two-core CI
       of tt alone took 1,044 s, and three corners were estimated at about
       37 minutes.
     - medium
     - ``tests/run`` runs each corner's steps in a chain of its own, the
       three chains and the unit tests side by side, so that a core left
       idle by the last decks of one step takes work from another; no check
       was dropped and no bound eased. A fresh clone with an empty HOME on
       two cores (``taskset -c 0,1``) took 1467 s for the sample at three
       corners (run CI2-corners), against 1800 s. The chain of tt, the
       longest, took 1261 s with 945 s of characterisation, and
       ``signoff run`` took 156 s after it.
     - run CI2-corners of ``doc/results.rst``, section CI time
   * - R24
     - Committed datasheets could quote stale figures. ``make samples``
       wrote the views before the own checks ran, so a datasheet would have
       quoted the previous run's verdicts, or failed on a fresh build, and
       the provenance check covered Liberty files only. A committed
       datasheet would also have linked to pictures that a clone does not
       have.
     - medium
     - ``make samples`` draws the plots and datasheets after the own checks
       of every corner. The datasheet and the error plots refuse a verdict
       or points file whose library sha256 differs from that of the built
       library. Each datasheet's sha256 is in the typical corner's
       ``checks.txt``, and so is each example picture's. Datasheets name
       their plots with the command that draws them, and the matplotlib
       version is part of the method's sha256 (doc/method.rst, Plots and
       datasheets). The verdict figure of ``kit-capacitance`` is the cell's
       own median, so that the datasheet that CI rebuilds for a sample cell
       equals the committed one.
     - ``provenance-edited-datasheet``, ``provenance-missing-datasheet``,
       ``provenance-stray-datasheet``, ``provenance-edited-example``,
       ``provenance-stray-example`` and ``provenance-large-examples`` in
       ``tests/provenance.test``; ``plots-datasheet-stale``,
       ``plots-datasheet-no-verdict``, ``plots-direct-stale``,
       ``plots-bytes-equal``, ``plots-run-again`` and ``plots-version`` in
       ``tests/plots.test``; the ``rebuilt`` items of the sample's
       datasheets in ``signoff``


Review of the input edge
------------------------

Probes of the mapped adder at ss showed that tables measured with straight
ramps are optimistic for every stage that a cell drives (R25), and the
measured edge had to be made into a list that ``signoff`` accepts (R32). C7
to C11 were found while the edge was built, by its first characterisation of
the whole release, by the unit tests and by the timed paths.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R25
     - Every deck drove its input with a straight ramp, while every inner
       stage of a design is driven by a cell whose output moves fast through
       the first half of its swing and approaches the rail slowly. At ss
       sg13g2_inv_1 into 10 fF at an input slew of 71.4 ps gave 83.2 ps under
       a ramp and 98.9 ps under the waveform that the adder's sg13g2_a21oi_1
       delivered. The maximum paths of the adder were 5.33 to 5.77 % faster
       than the playback at ss, and the minimum carry path 9.60 % fast.
     - high
     - Every deck of characterisation and of the own checks is driven by the
       library's input edge, the normalised output of a sg13g2_inv_1 loaded
       by the input capacitance of four sg13g2_inv_1 (doc/method.rst, Input
       edge; the plan's four inverters as the load gave the edge of C11).
       ``signoff`` re-simulates with the same points, the playback drives
       the adder's inputs with it, and each library carries it as its
       ``normalized_driver_waveform``.
     - ``tests/shape.test`` (the table, its generator, the scaled source at
       three slews, the mirror and the breakpoints),
       ``tests/signoff_edge.test`` and the own check ``signoff-edge``
       after ``signoff run`` in CI, ``paths`` at every corner under both
       analyses (doc/results.rst, Input edge)
   * - R32
     - The measured shape was no valid ``[models] waveform``. The stage's
       output dips below its start where the input couples through the
       stage (29.2 mV at tt) and never reaches the rail, while ``signoff``
       accepts only a list that rises strictly from share 0 to share 1.
     - medium
     - The table takes the last crossing of each level between 0.1 % and
       99.9 % of the swing and is rescaled to run from share 0 to 1, with
       its time unit the rescaled 20 to 80 % time. ``signoff validate``
       accepts the configuration.
     - ``shape-normalise``, ``shape-read-*`` and ``shape-signoff-list`` in
       ``tests/shape.test``
   * - C7
     - tecapa_schmitt_cascade_1 could not be characterised at tt under the
       input edge: its slew axis would have gained more than 12 lines. The
       transients of the slowest slews, whose steps are a 400th of about
       7 ns, put two or three time points on the output's 50 ps edge, and
       the measured output slew scattered by up to 2.3 ps between
       neighbouring slews, which the refinement took for curvature.
     - high
     - The decks of the own cells step four times finer. The cascade then
       gains 3 slew lines at tt, and its output slew rises smoothly with the
       input slew (doc/method.rst, Decks and runs).
     - the cascade's characterisation at every corner in ``make samples``,
       ``settling``, and ``direct-timing`` at every corner
   * - C8
     - sg13g2_mux2_1 and sg13g2_xor2_1 failed ``settling`` at ff (0.73 %
       against 0.5 %, slew_fall at 2.507 ns and 39 fF). The check stretches
       the steps with the waits, but the input edge is not stretched, and
       its 2.64 slews make the longer run's largest step about three times
       finer. A second run showed that the step, not the wait, moved the
       value.
     - medium
     - The decks of both cells step four times finer, and those of
       sg13g2_ebufn_2, whose output has the same kind of edge, twice as fine
       (with a factor of 2 and the present edge, whose tail is longer,
       sg13g2_mux2_1 still moved by 0.51 % at ff, and sg13g2_ebufn_2 moved
       by 0.47 % with a factor of 1). The bound stays 0.5 %.
     - ``settling`` at every corner in ``make samples`` and in CI
   * - C9
     - The tests' closeness matcher in eight test files allowed an absolute
       difference of 1e-9 (1e-6 in two files), so every expectation in
       seconds passed whatever the value. The window and split instants of
       the ramp's tests in ``tests/reader.test`` checked nothing.
     - medium
     - The matcher is relative (1e-9 of the expected value and 1e-21
       absolute). With it every test of the other files passed unchanged,
       and the rewritten edge tests of ``tests/reader.test`` hold their
       instants to that precision.
     - every unit test file
   * - C10
     - The hand calculations of ``tests/hand.test`` missed by 1.6 to 1.9 %
       on the falling switching value under the first input edge (C11).
       The closed form took the output of the linear NAND as 1.2 V less
       the input, while it lags by 100 ohm times its load, which the
       straight ramp turned into a small constant offset and the edge,
       steep at the start of the falling window, does not. The quiet deck
       at 0.3 pF stopped at the step limit on the rising edge, where the
       behavioural capacitor made ngspice's step collapse.
     - low
     - The closed form takes V(A,Y) at each end of the window with the
       output 100 ohm times its capacitance behind the edge, read from the
       committed table apart from the characteriser. With the edge of C11
       it gave 4.3961 and 4.4610 fF against 4.3909 and 4.4752 fF from the
       characteriser's decks, and with the present edge 4.3996 and 4.4400 fF
       against 4.3965 and 4.4489 fF, in both cases closer than the closed
       form without the lag. The quiet deck takes 0.5 pF, where its hand
       value does not depend on the load (0.2, 0.5 and 1 pF run in about
       850 steps).
     - ``hand-switching``, ``hand-lag-matters``, ``hand-segments-switching``
       and ``hand-quiet`` in ``tests/hand.test``
   * - C11
     - The plan's stage, a sg13g2_inv_1 loaded by four sg13g2_inv_1, gives
       an edge that lingers near two thirds of its swing (from share 0.6 to
       0.7 in 0.42 of its 20 to 80 % time), where the four loads switch and
       kick its output back. Every delay table measured with it was slower
       than the adder's own stages, whose input kinks come from the very
       receiver that switches. With the whole release characterised with
       that edge (run PATHS-fo4), ``paths`` failed at every corner under
       maximum analysis: tt carry 12.91 %, ss fall 11.09 % and carry
       12.50 %, ff fall 11.69 % and carry 15.68 %, all slower than the
       playback. Under minimum analysis the routes were 3.43 to 5.75 %
       slow, and single stages up to 15.8 % (sg13g2_nand2_2 at ff, driven
       by a sg13g2_inv_1 whose only load it is). The same edge took
       sg13g2_a21oi_1 past the transient limit at every corner (5,084,
       4,918 and 4,968 transients to finish at tt, ss and ff, 4,262 of the
       5,084 probes) and, with the cell left out, the adder lost its only
       unconditional arcs, so ``sdf`` could not run.
     - high
     - The stage's load is the input capacitance of four sg13g2_inv_1 as a
       capacitor (13.2 fF), the way every delay table is loaded, so that a
       receiver's own Miller charge enters the timing once, through the
       pin capacitance. The edge keeps the slow approach to the rail (80 to
       98 % in 1.035 units against 0.3 for a ramp). A probe at ff with it
       (run EDGE-cap) gave the routes 4.00 to 7.85 % under maximum and
       0.50 to 0.83 % under minimum analysis, and sg13g2_a21oi_1 3,776
       transients. The limit stays 4,000.
     - ``paths`` at every corner in CI and ``make samples`` (doc/results.rst,
       Input edge)


Review of the own cells at ss
-----------------------------

R26 and R31 came from the review after steps 6 to 8 and are entered here with
the repair that writes the own cells at ss. C12 was found by a test case
written for R26, and C13 by reading the reuse code after a hysteresis folder
had lost its loop file.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R26
     - ``signoff`` arcs holds each pin capacitance within a factor of 1.35
       of the charge over the whole swing divided by the swing. With
       straight ramps the own cells gave 1.369 and 1.360 at ss (run
       CI6-corners), so they were left out of the ss library, although
       ``direct-capacitance`` held them within 2.13 % of the window that
       the specification defines. Their output flips late in the edge or
       after it, and the charge of that flip, with the nodes that the
       feedback devices move between the stacked transistors, flows
       outside the window.
     - medium
     - The own cells are written at ss like every other cell. The
       switching, quiet and disabled decks integrate the whole run and the
       three spans outside the window, and the report and the datasheets
       give the whole swing and its parts beside each Liberty value
       (doc/method.rst, Charge outside the window). Under the input edge
       ``signoff``'s ratio is within 1.35 at every corner (doc/results.rst,
       Charge outside the window), so no ``tool:`` row is written.
     - ``hand-charge-quiet``, ``hand-charge-switching`` and
       ``hand-charge-parts-differ`` in ``tests/hand.test``, which catch
       the fault ``charge_split_spans`` (the spans before the window and
       after it swapped in the switching deck, whose parts still add up),
       ``tests/charge_second.test``, ``tests/charge.test``, the
       ``measure-split-*`` tests in ``tests/measure.test``, and
       ``signoff`` arcs at every corner in CI
   * - R31
     - The ``tool:`` row of R26 could never leave, because the charge
       outside the window is the cell's behaviour, and ``[models] differs``
       exists for a capacitance defined another way, so the first release
       would never be signed off.
     - medium
     - ``differs`` is not used. It applies to the whole library and would
       take the only independent comparison of pin capacitance away from
       the cells that pass it. The check of the pending list takes a
       capacitance item of ``arcs`` only with a reason that begins
       ``tool:`` and names ``direct-capacitance``. Under the input edge no
       such row stands.
     - ``pending-arcs-capacitance-tool``,
       ``pending-arcs-capacitance-no-tool`` and
       ``pending-arcs-capacitance-no-stand-in`` in
       ``tests/own_checks.test``, and the row's reason at every review
   * - C12
     - The check of the pending list refused an ``arcs`` row only when its
       item was empty, a lone ``*``, or named a delay or slew. A row such as
       ``tecapa:arcs:tecapa_schmitt_cascade_1/ss/*`` passed, although it
       covers every delay and slew item of that cell and corner.
     - medium
     - A wildcard item of ``arcs`` is refused unless it names capacitance.
     - ``pending-arcs-delay-slew-tool`` and
       ``pending-arcs-capacitance-wildcard`` in ``tests/own_checks.test``
   * - C13
     - A run folder was kept when its inputs, hash and status matched, even
       when a file that its readers need was gone. A hysteresis folder
       without its loop file was therefore kept, and the thresholds failed
       with "no waveform" until the folder was removed. The hysteresis step
       deleted the hash of such a folder after writing its deck, but the
       write had already marked the folder as kept, so the pool did not
       run it.
     - low
     - A folder is kept only when ngspice's log and every file that its
       deck names in a ``wrdata`` line are there (doc/method.rst, Decks and
       runs). The hysteresis step's own repair is gone.
     - ``reuse-outputs``, ``reuse-missing-waveform``,
       ``reuse-missing-second-waveform``, ``reuse-missing-log``,
       ``reuse-waveform-folder`` and ``reuse-waveform-run-again`` in
       ``tests/reuse.test``


Review of the flip-flop
-----------------------

C14 to C16 were found while sg13g2_dfrbp_1 was built at tt, ss and ff. C14
was found by the sequential ``direct-timing`` at ss, and C15 and C16 by
probes before the decks were written.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C14
     - With the time step limited to a two-hundredth of the time from the
       measured edge to the stop, the flip-flop's output edges, which flip
       in a few tens of picoseconds at any input slew, got a few time
       points under a slow input edge. At ss ``direct-timing`` found the
       ``rise_transition`` of the preset on Q_N 2.51 ps (5.28 %) from its
       own runs at a slew of 1.3 ns and a load of 1.2 fF, over the bound of
       2.37 ps. A probe put the characteriser's slews into 1 fF at the three
       slowest slews 3.3 to 8.3 ps long against a step limit 16 times
       finer.
     - medium
     - The sequential decks and the check's deck set ``trtol=1`` and
       ``reltol=1e-4``, which put time points where the outputs move. In the
       probe the slews then lie within 0.2 ps of the fine reference, for 35
       to 40 % more time points (doc/method.rst, Sequential cells).
     - ``direct-timing`` at every corner in ``make samples`` and at tt in
       CI, and ``signoff`` arcs
   * - C15
     - Loading both outputs with the load index in one transient would
       write a Q table that depends on Q_N's load. In a probe at tt Q's fall
       delay into 100 fF was 382.7 ps with Q_N on 100 fF and 387.4 ps with
       Q_N on 1 fF, 1.2 % apart.
     - low
     - Each switching state has a table for each output, which carries the
       load index while the other output carries the smallest load.
     - ``sequential-switching-tables`` in ``tests/sequential.test``, and
       the sequential ``direct-timing``, which loads the other output the
       same way with its own code
   * - C16
     - A held deck that forced the outputs from the start would fight the
       cell during the preamble and hide a preamble that stored the wrong
       value, since no output could show it.
     - low
     - The held deck judges both outputs at their rails 0.4 ns before the
       measured edge, and switches then close onto the forcing sources.
     - ``sequential-deck-no-inner-node`` in ``tests/sequential.test`` and
       the rail check of every held run
