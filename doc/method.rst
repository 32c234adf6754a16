Capacitance method
==================

tecapa measures the input capacitance of a pin by driving it with a straight
ramp from an ideal voltage source and integrating the source current while the
ramp passes from the lower to the upper slew threshold. The capacitance is that
charge divided by the voltage between the two thresholds. A measured edge
follows one full opposite edge of the same pin at the same slew, so that the
inner node of a series stack (sg13g2_nand2_2) starts from where it would be in
operation and not from the DC operating point.

The measured values of a cell and corner form its capacitance model, from which
the Liberty pin attributes are derived. The model is judged by the own checks
of the last section.


Kit access
----------

The kit is ihp-sg13g2 under ``$PDK_ROOT``. Another kit name, an unset
``PDK_ROOT`` or a missing kit folder is an error that names what is missing.
tecapa reads the following from the kit.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - data
     - source
   * - cell netlist
     - the cell's subcircuit in the kit's SPICE file
       (``libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice``), with the
       kit's port order
   * - device models
     - the corner's section of ``cornerMOSlv.lib`` (``mos_tt`` at tt), found
       through the kit's ``.spiceinit``
   * - slew and delay thresholds
     - the header of the kit's Liberty file of the corner
       (``input_threshold_pct``, ``output_threshold_pct``,
       ``slew_lower_threshold_pct`` and ``slew_upper_threshold_pct``, each for
       rise and fall)
   * - slew and load index
     - the index of the cell's first timing table in the same Liberty file

The tables of the kit's Liberty are read only by the checks that compare with
them. A header that lacks one of the thresholds, holds a value that is not a
percentage, or puts a lower slew threshold at or above the upper one is an
error naming the file and the attribute.

.. list-table:: Corner conditions
   :header-rows: 1

   * - corner
     - cornerMOSlv section
     - VDD (V)
     - temperature (°C)
     - kit Liberty
   * - tt
     - mos_tt
     - 1.20
     - 25
     - sg13g2_stdcell_typ_1p20V_25C
   * - ss
     - mos_ss
     - 1.08
     - 125
     - sg13g2_stdcell_slow_1p08V_125C
   * - ff
     - mos_ff
     - 1.32
     - -40
     - sg13g2_stdcell_fast_1p32V_m40C

The corner table must agree with the locked sign-off limits. At this step of
the release only tt is characterised.

tecapa sets ``PDK=ihp-sg13g2`` in the environment of every ngspice process,
because the kit's ``.spiceinit`` finds the models through ``PDK`` and the
machine's default names another kit. The ``.spiceinit`` is copied beside
each deck. Every deck sets ``num_threads=1`` in its control block, because the
installed ngspice otherwise starts two OpenMP threads per process.

The decks also set ``chgtol=1e-16``. The charge in the measured window is
below the ngspice default of 1e-14 C, and the time step would otherwise not be
controlled by the charge that is measured. The input ramp is written as a
piecewise-linear source. Every measured edge has a breakpoint at least every
fiftieth of the slew, and ngspice places a time point on each breakpoint, so
the time step stays below slew/50 while a measured edge ramps. The first edge
of a transient only preconditions the cell and is a plain straight segment,
which also keeps the source under the roughly thousand words that ngspice
accepts in one ``alter`` (a longer one is refused with a warning, and the run
would go on with the old source). Outside the measured ramps the largest step
is one 400th of the stop time.

Each transient is limited to 20,000 time points by an ngspice breakpoint
(``stop after 20000``), which breaks off a run whose step has collapsed, and
prints its number of time points. An interrupted or longer run is an error of
its job. The slew is the 20 to 80 % time of the ramp, so a full ramp
from rail to rail lasts slew / 0.6.


Decks and runs
--------------

One deck is written for each job, which is a table of a cell (a pin, a
condition, a side state and, for the held condition, an edge) in one
refinement round. The templates are ``decks/switching.sp``, ``decks/held.sp``
and ``decks/quiet.sp``, and Tcl fills them. A deck loads the corner's model
section, ties the side inputs to VDD or VSS with ideal sources, and instantiates
the cell from a copy of its subcircuit.

A deck runs the grid of its job in one ngspice process, so the models are
loaded once per deck. A job of more than 24 points is split into decks of at
most 24, which keeps every core busy in a round while the model load (about
0.3 s) stays small against the points. The control block steps through the
points one after the other. For each point it sets the input source to the point's ramp (and, in the
switching deck, the load capacitor to the point's load), runs the transient,
measures, prints each result as ``pN.name = value`` and releases the vectors
before the next point. Each point's ramp is written by Tcl with 12 significant
digits. The points are not generated by a loop over vectors inside ngspice,
because ngspice substitutes vector values into a command with six digits only,
which would bend the ramp late in the transient.

Each job runs in a folder ``build/run/CORNER/CELL/JOB/``, which holds the
deck, the cell's subcircuit, the copy of ``.spiceinit`` and the ngspice log.
The folder is cleared before the deck is written, so no result of an earlier
run is reused. A pool runs the jobs of a round with at most ``--jobs N``
ngspice processes at once (by default the number of cores), each in batch mode
on one thread, and prints a progress line for each finished job.

The results are read back from the log. Each expected name must be printed
once and must be a number. A result that is missing, printed twice or not
numeric, a non-zero exit status, and a log line in which ngspice reports an
error, a failed measurement or step, a missing vector, a measurement out of
its interval, a time step too small, an interrupted run or a refused ``alter``
are all errors of the job. No value is
defaulted. An error in any job of a cell is an error of the cell, and the cell
is not written at that corner.


Conditions
----------

The side states of a pin follow from the cell's function. A state of the other
inputs is sensitizing when the output differs between the pin at 0 and at 1,
and quiet otherwise (for pin A of sg13g2_nand2_2, B = 1 is sensitizing and
B = 0 is quiet). Three conditions are measured.

.. list-table::
   :header-rows: 1
   :widths: 12 18 30 28 12

   * - condition
     - side inputs
     - input edges
     - output
     - grid
   * - switching
     - each sensitizing state
     - rise, fall, rise (the fall and the second rise are measured)
     - free, loaded by a capacitor of the load index value
     - slew x load
   * - held
     - each sensitizing state
     - one opposite edge, then the measured edge
     - forced by an ideal source at its level before the measured edge
     - slew
   * - quiet
     - each quiet state
     - rise, fall, rise (the fall and the second rise are measured)
     - free, loaded by the smallest load index value
     - slew

The switching values come from the three-edge timing transient. The same run
records the delay (input 50 % crossing, taken from the ramp, to output 50 %
crossing) and the output slew of both measured edges for the timing tables.
The held source forces the output for the whole transient, which breaks the
feedback from the output swing that the switching condition keeps.

The first edge starts at 0.1 ns. Consecutive edges start one ramp time plus a
settling time apart, where the settling time is 1 ns in the held deck and 1 ns
plus 25 ns per pF of load in the switching and quiet decks. The transient ends
one such spacing after the start of the last edge.


Charge and capacitance
----------------------

The charge Q is the integral of the input source current between the instants
at which the ramp crosses the lower and the upper slew threshold of the edge.
Both instants are computed from the ramp, which is ideal. The capacitance is
C = -Q / dV, where dV is the upper less the lower threshold voltage (the header
percentages times VDD) on a rising edge and the lower less the upper on a
falling edge. ngspice counts the current of a voltage source as positive into
its positive terminal, so a pin that takes charge on a rising edge gives a
negative Q, and both edges give a positive capacitance. Capacitances are kept
in fF.


Grid and refinement
-------------------

The grid of a cell starts as the kit's own index for that cell. Slews form one
axis and loads a second one, and both are common to all tables of the cell.
Switching tables span both axes. Held and quiet tables span the slew axis only.

After the kit's grid is filled, refinement alternates probe rounds and fill
rounds. In a probe round, each interval of an axis that has not been probed yet
gets a probe at the geometric mean of its ends. A switching table is probed at
each probe slew with each load of the grid, and at each probe load with each
slew of the grid. Held and quiet tables are probed at the probe slews. For both
edges, a probe is compared with the linear interpolation between its two grid
neighbours along the probed axis. A probe more than 2.5 % of its value or
0.05 fF from that interpolation, whichever is larger, makes its coordinate a
new grid line of the cell. This margin is half the bound of the
direct-capacitance check. Probes that lie on the new grid are kept as grid
points.

The next fill round simulates the points that the new lines still lack, and
the next probe round probes the intervals that the new lines have made.
Refinement ends with a probe round that adds no line.

.. list-table:: Refinement limits
   :header-rows: 1

   * - limit
     - value
   * - points added to one axis of a cell
     - at most 8
   * - transient points of a corner, over the kit's grid, probe rounds and
       fill rounds
     - at most 8,000

A round that would pass either limit is an error of the cell, named with the
limit and the count it would reach, and the cell is left out of the library at
that corner.


Capacitance model
-----------------

The measured values of a cell are written to
``build/char/CORNER/CELL/capacitance.csv``, with one row per pin, edge,
condition, side state, slew and load.

The Miller part of a pin and edge is the switching capacitance less the held
capacitance at the same slew and side state. It is reported for each point of
the switching table, together with its smallest and largest value.

The Liberty pin attributes are derived from the model.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Liberty attribute
     - value
   * - ``rise_capacitance``
     - mean of the switching values of the rising edge over the cell's grid
       and every sensitizing side state
   * - ``fall_capacitance``
     - the same for the falling edge
   * - ``capacitance``
     - mean of ``rise_capacitance`` and ``fall_capacitance``
   * - ``rise_capacitance_range``
     - smallest and largest value of the rising edge over the switching, held
       and quiet conditions
   * - ``fall_capacitance_range``
     - the same for the falling edge


Run time
--------

CI builds and checks every cell and corner of the release, with no sample in
place of a full run, because ``signoff run`` judges them all and a sampled
build could never reach SIGNOFF PASS. The CI budget of 60 minutes on two cores
therefore covers the kit's grid, every probe and fill round and the direct
runs of every cell at every corner. The measured times are in
``doc/results.rst``.


Own checks
----------

Three own checks judge the model against references outside the
characteriser.

.. list-table::
   :header-rows: 1
   :widths: 18 32 30 20

   * - check
     - reference
     - scope
     - bound
   * - ``direct-capacitance``
     - direct ngspice runs from a separate deck template, ``decks/direct.sp``
     - every pin, edge and condition, at points one third into every interval
       of both axes and two thirds into the last interval of both axes
     - worst error 5 % or 0.1 fF, whichever is larger, and every direct value
       inside the written range of its edge with the same tolerance
   * - ``kit-capacitance``
     - values of the kit's Liberty of the corner
     - ``capacitance``, ``rise_capacitance`` and ``fall_capacitance`` of every
       written pin
     - median error at most 25 %
   * - ``ac-capacitance``
     - small-signal AC capacitance at 1 MHz over the input bias
     - sg13g2_inv_1, pin A, both edges, held condition
     - within 5 % of the transient held value

The deck template of ``direct-capacitance`` is not one of the characteriser's,
so that a fault in the characteriser (a switching value taken from a run whose
output is held, for example) cannot pass into its reference. Its
points lie neither on the grid nor on a refinement probe, and they differ from
the arithmetic midpoints at which ``signoff`` judges the tables. The model
value at a direct point is the bilinear interpolation of the switching table,
or the linear interpolation along the slew axis of a held or quiet table.

``ac-capacitance`` forces the output at its level before the edge, as the held
condition does, and sweeps the DC bias of pin A. The capacitance at each bias
is integrated from 20 to 80 % of VDD by the trapezoid rule and divided by the
voltage between those bounds, which gives the small-signal counterpart of the
charge over swing of the held transient.

Each check prints its worst figure and where it lies. A cell whose check misses
its bound is left out of ``build/lib`` and listed by name with its measured
error. The bounds are not widened to let a cell pass. Measured figures are
recorded in ``doc/results.rst`` with the run that made them.
