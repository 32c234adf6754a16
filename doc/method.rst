Characterisation method
=======================

tecapa measures the input capacitance of a pin by driving it with the
library's input edge from an ideal voltage source and integrating the source
current while the edge passes from the lower to the upper slew threshold. The
capacitance is that charge divided by the voltage between the two thresholds.
Every measured edge starts from the settled state of the cell, which is the DC
solution with the input at its level before the edge.

The measured values of a cell and corner form its capacitance model, from which
the Liberty pin attributes are derived. The same switching transients give the
delay and output slew of each edge, from which the timing tables are built.
The model is judged by the own checks of the last section and by ``signoff``.


Kit access
----------

The kit is ihp-sg13g2 under ``$PDK_ROOT``. Another kit name, an unset
``PDK_ROOT`` or a missing kit folder is an error that names what is missing.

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
   * - thresholds
     - ``input_threshold_pct``, ``output_threshold_pct``,
       ``slew_lower_threshold_pct`` and ``slew_upper_threshold_pct``, each for
       rise and fall, from the header of the kit's Liberty file of the corner
   * - slew derating
     - ``slew_derate_from_library`` of the same header
   * - units
     - ``time_unit`` and ``capacitive_load_unit`` of the same header
   * - slew and load index
     - the index of the cell's first delay or slew table in the same file,
       ordered by the ``variable_1`` and ``variable_2`` of its template
   * - cell function
     - the ``function`` and ``three_state`` attributes of the cell's output pin

The tables of the kit's Liberty are read only by the checks that compare with
them. A header that lacks one of the attributes above is an error naming the
file and the attribute, and so are a threshold that is not a percentage, a
lower slew threshold at or above the upper one and a derate outside 0 to 1.

Times are kept in ns and capacitances in pF (loads) and fF (pin
capacitances) inside tecapa. A ``time_unit`` of 1ps, 10ps, 100ps or 1ns and a
``capacitive_load_unit`` in ff or pf are converted on reading, and the
written Liberty carries the kit's units with its values converted back. Any
other unit is an error that names it.

A template indexed by input slew (``input_net_transition``) and output load
(``total_output_net_capacitance``) is read as it is, one indexed by load first
is transposed, and one over any other variable is an error.

The functions of the release's cells are kept in ``tcl/kit.tcl``, because the
kit's Liberty gives no function to the own cells. Whenever a bench of a kit
cell is made, its function and three-state condition are compared with the
kit's by their truth tables over the cell's inputs, so ``!(A*B)`` and
``!(A&B)`` agree. A difference, or a kit function over a pin the cell does
not have, is an error naming both.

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

The corner table must agree with the locked sign-off limits, and a unit test
compares the two. Every cell is characterised at all three corners. Each
corner reads its thresholds, derate, units and index from its own kit file,
and the file's ``nom_voltage`` and ``nom_temperature`` must equal the
corner's VDD and temperature, so that no header is read for another corner.
The thresholds, derate and units of the three files are equal, and the
index differs for sg13g2_ebufn_2, whose loads include the capacitance of its
own output pin (5.50, 4.86 and 5.94 fF at tt, ss and ff for the first).


Input edge
----------

Every characterisation deck drives the pin under test with one shaped edge,
the library's input edge, and not with a straight ramp. A cell in a design is
driven by another cell, whose output moves fast through the first half of its
swing and then approaches the rail slowly. A straight ramp with the same 20 to
80 % time reaches the rail early.

The edge is the output of a sg13g2_inv_1 in the stage below, at tt. The deck
template is ``decks/shape.sp``. The load is the input capacitance of four
sg13g2_inv_1 as a capacitor, the way the delay tables are loaded, and not four
inverters. Four inverters kick the stage output back near two thirds of its
swing as they switch, and an edge with that plateau made the tables slower
than the adder's own stages (design review, C11).

.. list-table:: Stage of the input edge
   :header-rows: 1
   :widths: 20 80

   * - part
     - content
   * - driver
     - a sg13g2_inv_1, driven by an ideal source with a straight ramp whose
       20 to 80 % time is 0.1 ns (from 0 to VDD in 0.167 ns, starting at
       0.1 ns)
   * - stage
     - a sg13g2_inv_1 driven by the driver. Its output is the edge.
   * - load
     - 13.2 fF, four times the input capacitance of sg13g2_inv_1 at tt
       (3.3 fF in the project's Liberty)
   * - run
     - 3 ns with a largest step of 0.25 ps, the stage output written with
       ``wrdata``

``bin/tecapa shape`` runs the stage at every built corner in
``build/run/shape/CORNER/`` and writes ``decks/input_edge.csv`` from the
output at tt. The first line of the table says that the generator wrote it,
from which deck and corner, and gives the 20 to 80 % time. The second line
is the header ``time,share``, and 45 rows of time and share follow. The
command also prints the 20 to 80 % time of ss and ff and the largest
difference of their normalised time from that of tt. Every reader of the
table refuses a missing file, a first line that is not the generator's,
another header, a row that is not two numbers, a time or share that does not
rise, and a table that does not run from share 0 to share 1.

The output first dips below its start, where the input couples through the
stage, and it never reaches the rail within the run.

.. list-table:: Dip of the stage output below its start
   :header-rows: 1

   * - corner
     - dip (mV)
     - share of VDD (%)
   * - tt
     - 29.2
     - 2.4
   * - ss
     - 32.5
     - 3.0
   * - ff
     - 24.0
     - 1.8

The table therefore runs from 0.1 % to 99.9 % of the swing. Each level is
taken at the output's last crossing of it, which lies after the dip. The
levels are rescaled to run from share 0 to share 1, and time is given in units
of the rescaled 20 to 80 % time, counted from the rescaled 20 % crossing. So
share 0.2 lies at time 0 and share 0.8 at time 1.

.. list-table:: Figures of the input edge
   :header-rows: 1
   :widths: 60 40

   * - figure
     - value
   * - 20 to 80 % time of the output at tt
     - 61.03 ps
   * - 50 % crossing after the 20 % crossing
     - 0.4313 units, where a ramp gives 0.5
   * - 80 to 98 % of the swing
     - 1.035 units, where a ramp gives 0.3
   * - from 0.1 % to 99.9 % of the swing (first and last row)
     - 3.665 units
   * - largest difference of ss from tt
     - 0.1083 units, at share 1
   * - largest difference of ff from tt
     - 0.0659 units, at share 0

The rows of ss lie within 0.02 units of those of tt from 2 to 94 % of the
swing, and those of ff from 7.5 to 99.5 %. Only the first and last few
percent differ by more. One table serves every corner.

Every deck scales the table to the slew of its point. The time between the
table's crossings of the library's slew thresholds of the edge
(``slew_lower_threshold_pct`` and ``slew_upper_threshold_pct``) is
slew x derate, where derate is ``slew_derate_from_library``. With the kit's
20 and 80 % and a derate of 1, one unit of the table is the slew. A rising
edge is VDD x share at each time. A falling edge is the rising one mirrored,
VDD x (1 - share) at the same times, so it passes a fraction f of VDD where
the rising edge passes the share 1 - f. The characteriser's source has a
breakpoint at every row of the table and at every fiftieth of slew x derate
between the slew thresholds. The whole source lasts 3.665 units, against 1.67
for a ramp of the same slew from rail to rail, so every wait after the edge
counts from the source's last point.

.. list-table:: Input of each deck
   :header-rows: 1
   :widths: 40 60

   * - deck
     - input
   * - characterisation (switching, held, stage held, quiet, disabled and
       disable), and ``settling``
     - the input edge from 0.1 ns, scaled by ``tcl/deck.tcl``
   * - ``direct-capacitance``, ``direct-timing`` and ``direct-receiver``
     - the input edge from 0.2 ns, read and scaled by the check's own code
   * - ``paths``
     - the input edge from 0.2 ns with a 20 to 80 % time of 0.0966 ns, read
       and scaled by the check's own code
   * - ``signoff``'s re-simulation
     - the input edge from ``[models] waveform`` (below)
   * - hysteresis benches of ``bin/tecapa thresholds`` and of ``signoff``
     - a straight ramp of 20 us
   * - ``bin/tecapa cv`` and ``cv-window``
     - a straight ramp
   * - ``dc-thresholds`` and ``ac-capacitance``
     - no edge (``.dc`` sweeps and an AC analysis)

The hysteresis benches and the curves of capacitance against input voltage
keep straight ramps, because they measure static thresholds and the
capacitance along the voltage, not a driven edge.

Each written library carries the edge as its default driver waveform. An
``lu_table_template`` with ``variable_1 : input_net_transition`` and
``variable_2 : normalized_voltage`` indexes a library-level
``normalized_driver_waveform`` by the kit's slews and the 45 shares of the
table. Each value is the time from the start of the edge at which it reaches
that share, scaled as above. The group has no ``driver_waveform_name``, so it
is the default of every pin. In a probe, OpenSTA 3.1 (``read_liberty`` in
``sta``) and Yosys (``read_liberty``) read the library of sg13g2_inv_1 with
this group without a warning. The merged library of the mapped adder carries
it (section Mapped adder, SDF and timed paths). Whether OpenSTA's delay
calculation uses it is not claimed.

``signoff`` re-simulates the tables with the same edge. ``[models] waveform``
in ``signoff/tecapa.toml`` holds the 45 points of the table as pairs of time
and share, and a unit test compares them with the table row by row.
``signoff`` scales the time list so that its 20 to 80 % time is the slew, as
its deck of sg13g2_inv_1 at tt shows. The own check ``signoff-edge`` compares
the sources of those decks with the characteriser's (section Own checks).

Before the input edge, every deck drove its pin with a straight ramp, and
the figures of this document that come from those runs say so. The table
lies in ``decks/``, so it is part of the method's sha256 (section Committed
models), and a new table fails ``provenance`` until ``make samples`` has been
run.


Decks and runs
--------------

One deck is written for each job, which is a table of a cell (a pin, a
condition, a side state and, for the held and stage-held conditions, an edge)
in one refinement round. The templates are ``decks/switching.sp``,
``decks/held.sp`` (held and stage held), ``decks/quiet.sp``,
``decks/disabled.sp`` and ``decks/disable.sp`` (the disable delay of a
three-state output, section Three-state disable delay), and Tcl fills them. A deck loads the corner's model
section, ties the side inputs to VDD or VSS with ideal sources, and
instantiates the cell from a copy of its subcircuit.

Each transient holds one input edge. Its DC solution is taken with the input
at its level before the edge, and the edge starts at 0.1 ns. The run goes on
for 1 ns after the source's last point in the held, stage-held and disabled
decks, for 1 ns plus 25 ns per pF of load in the quiet deck (50 ns per pF at
ss, whose drive is about half the typical one), and for 1 ns plus 2.5 times
the pull's resistance times the load in the disable deck. A switching
transient takes the same time until a point at a slew and a load at least as
large has been measured in its table. From then on it ends at 1.5 times the
time that the nearest such point needed (the time from the start of its edge
to its input threshold crossing, its delay and three output slews), but no
sooner than 0.1 ns after the source's last point, and its largest time step is
a 200th of the transient instead of a 400th. A switching or quiet point
therefore takes two transients, one per edge, and a held point one.

Cells whose output edge stays short at slow input slews step finer, by the
factor ``step_factor`` of their entry in ``tecapa::kit::cells``. The figures
below were measured with the first input edge, whose stage had four
inverters as its load (design review, C11).

.. list-table:: Finer time steps
   :header-rows: 1
   :widths: 30 10 60

   * - cells
     - factor
     - reason
   * - tecapa_schmitt_1, tecapa_schmitt_cascade_1
     - 4
     - The output flips in about 50 ps at any input slew. With a 400th, the
       transients of the slowest slews (steps of about 17 ps) put two or
       three time points on that edge, and the output slew of
       tecapa_schmitt_cascade_1 at tt scattered by up to 2.3 ps between
       neighbouring slews (1.6 to 2.4 ns at 2.2 fF), which the refinement
       took for curvature until its slew axis passed 12 added lines. With a
       1600th the same slews give a smooth, rising slew within 0.15 ps of a
       3200th, and the cascade gains 3 slew lines at tt (run STEP-own).
   * - sg13g2_mux2_1, sg13g2_xor2_1
     - 4
     - The inner stage gives the output an edge of about 0.1 ns at the
       slowest slews. ``settling`` found 0.73 % on both at ff (slew_fall at
       2.507 ns and 39 fF), and a second run of the mux2_1 point showed
       that the time step, not the wait, moved it: a four times finer step
       moved the slew by 0.82 %, and a wait ten times longer at that finer
       step by 0.07 % (run STEP-mux). With a factor of 2 and the present
       edge, whose tail is longer, ``settling`` still found 0.51 % on
       sg13g2_mux2_1 and 0.36 % on sg13g2_xor2_1 at ff (run S7-cap-first).
   * - sg13g2_ebufn_2
     - 2
     - The same kind of output edge. ``settling`` found 0.47 % at ff with a
       factor of 1 (run S7-cap-first).

The input source is the table of section Input edge, scaled so that one unit
of its time is slew x derate / (t_upper - t_lower), where slew is the index
value, derate is ``slew_derate_from_library`` and t_upper and t_lower are the
table's times at the slew thresholds of that edge. With the kit's 20 and 80 %
a unit is slew x derate, and the source lasts 3.665 units from its first point
to its last. Between 10 and 90 % the table takes 1.479 units, so thresholds
there give a unit of slew x derate / 1.479.

A deck runs its transients in one ngspice process, so the models are loaded
once per deck. A job is split into decks of at most 24 transients, which keeps
every core busy in a round while the model load (about 0.3 s) stays small. The
control block sets the input source to the transient's edge (and the load
capacitor to its load), runs the transient, measures, prints each result as
``pN.EDGE.name = value`` and releases the vectors. Each source is written by
Tcl with 12 significant digits. The points are not generated by a loop over
vectors inside ngspice, because ngspice substitutes vector values into a
command with six digits only.

Each job runs in a folder ``build/run/CORNER/CELL/JOB/``, which holds the
deck, the cell's subcircuit, a copy of the kit's ``.spiceinit``, the ngspice
log and the sha256 of the run's inputs in ``inputs.sha256``. Every job is run
by one shell command::

    (cd '/abs/build/run/tt/sg13g2_inv_1/JOB' && { PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b deck.sp > ngspice.log 2>&1; echo "exit $?" > status; })

which leaves the exit status in the file ``status`` of the folder. The result
of a job is read from its folder alone: the status, the measurements of the
log, and the seconds that ngspice reports for itself (``rusage all`` at the
end of each deck prints ``Total elapsed time``). A folder without a status
file, an exit status other than 0 or a log without the elapsed time is an
error of the job. A pool runs the jobs of a round with at most
``--jobs N`` ngspice processes at once (by default the number of cores), and
prints a progress line for each finished job.

The same job list can run on other machines. ``bin/tecapa jobs`` writes the
decks of the current round and prints their commands, one per line, so that
GNU Parallel (``parallel < list``), a Slurm job array (line
``$SLURM_ARRAY_TASK_ID`` of the list) or plain ``sh`` runs them unchanged.
The folders must be shared with the machine that runs tecapa.
``bin/tecapa collect`` then reads the folders, judges the round as the pool
run would, and writes the decks of the next round, whose commands the next
``bin/tecapa jobs`` prints. Neither command prints a reused deck (see below),
and a round whose every deck is reused is collected at once, so that an empty
list means that the refinement has ended. When the refinement ends, ``collect`` writes the
measured tables, and ``jobs`` prints nothing more::

    bin/tecapa jobs --corner tt > list
    while [ -s list ]; do
        parallel < list
        bin/tecapa collect --corner tt
        bin/tecapa jobs --corner tt > list
    done

The state between the two commands is kept in ``build/run/CORNER/jobs.state``.
An ended refinement stays there as ended, and removing the file begins a new
one. ``bin/tecapa characterise`` removes it as well. A unit test runs the first
round of sg13g2_inv_1 through ``sh`` and through the pool and compares every
measured value.

A folder is reused instead of simulated again when it holds a finished run of
exactly the inputs of the deck being written. The inputs are the deck text,
the cell's subcircuit, the ``.spiceinit``, every file of the kit's
``libs.tech/ngspice`` tree (``cornerMOSlv.lib`` and the module and parameter
files it includes, and the compiled OSDI models that ``.spiceinit`` loads),
``PDK``, ``PDK_ROOT`` and the output of ``ngspice -v``. Their sha256 is
written to ``inputs.sha256`` with the deck. A later write of the same folder
keeps it when the recorded sha256 equals that of the new inputs, the deck,
subcircuit and ``.spiceinit`` in the folder equal the new ones, the status
file says ``exit 0``, and every file that the run's readers need is there:
the ngspice log and each file that the deck names in a ``wrdata`` line, such
as the loop of a hysteresis run or the waveforms of ``direct-receiver``.
Otherwise the folder is cleared and written afresh, so a folder without the
hash file, with a garbled one, with a failed or missing status, without one
of its outputs, or edited after its run is simulated again. The log of a kept folder is
read and judged as if it had just been written, so a fault in reading or in
any later stage still shows. The tree is hashed once per process (37 files,
2.6 MB in the installed kit).

The pool prints, for each round and for each check, how many of its decks were
reused and how many run. The summary line of each cell gives its decks, the
reused ones, and the ngspice seconds and cost per transient of the decks that
were simulated, and ``grid.txt`` records the same counts. Reuse serves two
cases. A ``[[fault]]`` of ``signoff`` builds in a copy of the project and its
build, so a patch that changes no deck costs no simulation there. And a
second run on one machine (``make samples`` after a change that moves no deck)
simulates only what changed. A fresh clone has no run folders, so CI
simulates every figure of its sample.

The following settings work round properties of ngspice and the kit.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - setting
     - reason
   * - ``PDK=ihp-sg13g2`` in the environment of every ngspice process
     - the kit's ``.spiceinit`` finds the models through ``PDK``, and the
       machine's default names another kit
   * - ``set num_threads=1`` in every control block
     - the installed ngspice otherwise starts two OpenMP threads per process
   * - ``.option chgtol=1e-16``
     - the charge in the measured window (about 2 fC for sg13g2_inv_1) is
       below the default of 1e-14 C, and the time step would otherwise not be
       controlled by the charge that is measured
   * - a breakpoint of the input source at every fiftieth of slew x derate
       while the input lies between its slew thresholds, and at every row of
       the table
     - ngspice places a time point on every breakpoint, so the step stays
       below a fiftieth of the slew while the charge is measured. Elsewhere
       the largest step is one 400th of the transient, or one 200th where the
       end of the transient is fitted to a measured neighbour (finer for the
       cells of the table Finer time steps).
   * - ``.ic`` on an output that no driver holds before the edge
     - a three-state output that is off has no DC solution of its own.
       ngspice keeps the node at the set level for the DC solution and
       releases it for the transient.
   * - at most 900 numbers in an input source
     - ngspice refuses an ``alter`` of about a thousand words with "alter:
       too many args." and runs on with the old source
   * - ``stop after 20000`` before each transient
     - a transient whose step collapses is broken off after 20,000 time
       points. ngspice then prints "tran simulation interrupted" and goes on,
       and the reader fails the job on that line.

The results are read back from the log. Each expected name must be printed
once and must be a finite number. A missing, repeated or non-numeric result, a
non-zero exit status, and a log line in which ngspice reports an error, a
failed measurement, a missing vector, a measurement out of its interval, a
time step too small, an interrupted run or a refused ``alter`` are all errors
of the job. No value is defaulted. An error in any job of a cell is an error
of the cell, and the cell is not written at that corner.

Every deck measures the output at the start of the edge and at the end of the
transient. It must lie within 1 % of VDD of its rail at both instants: the
level before the edge at the start, and at the end the level after the edge in
the switching deck and the level before it in the quiet, held and stage-held
decks. An output that no driver holds at the end (after a disabling edge, or
with the driver off throughout) is not judged at the end, because the edge
couples charge onto it. An unsettled output is an error of the job.


Settling
--------

A measured edge used to follow an opposite edge of the same pin after a wait
of 1 ns. The inner node of a series stack still charges then (the node between
the NMOS of sg13g2_nand2_2 after B falls with A high), so the value depended on
the wait. With the straight ramp of the earlier release steps, the held
capacitance of B (rise, A = 1, slew 0.0966 ns) grew from 5.652 fF after 1 ns
to 5.778 fF after 100 ns. The DC solution at the level before the edge is the
state that an arbitrarily long wait reaches, and it gave 5.860 fF for that
point.

The check ``settling`` characterises every table of every cell it is given twice at
the kit's third slew and load (where the ``specify`` delays lie) and at its
last slew and load (where the output settles slowest), once as above and once
with the start of the edge, the settling time after it and the number of steps
per transient all ten times larger, so that only the waits differ. No
capacitance, delay or output slew may move by more than 0.5 %. Both runs use
the plain settling time, so the fitted end of a switching transient is not
judged here. It is judged on every transient by the settled output at its end,
and by ``direct-timing``, whose runs end by a rule of their own. The measured
change is in ``doc/results.rst``.


Conditions
----------

The side states of a pin follow from the cell's function. A state of the other
inputs is sensitizing when the output differs between the pin at 0 and at 1,
and quiet otherwise (for pin A of sg13g2_nand2_2, B = 1 is sensitizing and
B = 0 is quiet). B1 of sg13g2_a21oi_1 has three sensitizing states, S of
sg13g2_mux2_1 two (positive unate with A0 = 0 and A1 = 1, negative unate with
A0 = 1 and A1 = 0), and each pin of sg13g2_xor2_1 is positive unate with the
other input at 0 and negative unate with it at 1.

.. list-table::
   :header-rows: 1
   :widths: 12 20 40 28

   * - condition
     - side inputs
     - output
     - grid
   * - switching
     - each sensitizing state
     - free, loaded by a capacitor of the load index value
     - slew x load
   * - held
     - each sensitizing state
     - forced by an ideal source at its level before the edge
     - slew
   * - stage held
     - each sensitizing state
     - every stage output that the pin's own transistors drive is forced at its
       level before the edge, the cell output too where it is one of them
     - slew
   * - quiet
     - each quiet state
     - free, loaded by the smallest load index value
     - slew
   * - disabled
     - every state in which a three-state output is off
     - the output is the driven pin
     - slew

The switching transients are the timing transients. The same run records the
delay and the output slew of its edge for the timing tables. The held source
forces the output for the whole transient, which breaks the feedback from the
output swing that the switching condition keeps.

A stage output is a net other than VDD and VSS that has a path through PMOS
channels to VDD and one through NMOS channels to VSS. The stage outputs of a
pin are found from the netlist by walking from the channel ends of the
transistors that the pin gates through any channel, collecting each stage
output reached and going no further through it, and stopping at the supplies.

.. list-table:: Stage outputs at tt
   :header-rows: 1

   * - cell
     - pin: stage outputs
   * - sg13g2_inv_1, sg13g2_nand2_2, sg13g2_a21oi_1
     - every pin: Y
   * - sg13g2_mux2_1
     - A0 and A1: net6; S: Sb and net6
   * - sg13g2_xor2_1
     - A and B: net1 and X
   * - sg13g2_ebufn_2
     - A: net1; TE_B: net3 and Z

Where the only stage output is the cell output, the stage-held condition is
the held condition and is not run twice. An inner net is reached through a copy
of the subcircuit, renamed with ``_stage`` and with the net as an added port,
on which an ideal source holds it. The level of each inner net before the edge
comes from a switch-level evaluation of the netlist (an NMOS conducts with its
gate at 1, a PMOS with its gate at 0, repeated until no net changes), and a
stage output that floats there is an error.

A pin of a three-state cell that enables the output (TE_B of sg13g2_ebufn_2)
is sensitizing on its enabling edge only, TE_B falling, with the output
starting at the rail opposite the level it is enabled to. The output is set
there by ``.ic`` and released when the transient starts, before the edge. The
held and stage-held conditions of that edge force it at the same rail. The
disabling edge, TE_B rising, has no sensitizing state and is measured in the
quiet condition, with the output driven before the edge and floating after it.
The same edge is simulated once more for its delay, with the output loaded and
pulled towards its other rail (section Three-state disable delay); that table
gives delays and the pulled output's slews only, no capacitance. A state in which the output is
off at both levels of the pin (A with TE_B = 1) is quiet too, with the output
set to VSS by ``.ic`` for both edges. The output of a three-state cell is
characterised as a pin of its own in the disabled condition: the input edge
drives Z of sg13g2_ebufn_2 with TE_B = 1 and A at either level, and no load is
attached.


Charge, delay and slew
----------------------

The charge Q is the integral of the input source current between the instants
at which the input edge crosses the lower and the upper slew threshold of the
edge. The source is ideal, so both instants are computed from the table of
section Input edge, scaled to the slew. The capacitance is
C = -Q / dV, where dV is the upper less the lower threshold voltage on a
rising edge and the lower less the upper on a falling edge. ngspice counts the
current of a voltage source as positive into its positive terminal, so a pin
that takes charge on a rising edge gives a negative Q, and both edges give a
positive capacitance. Capacitances are kept in fF.

The delay runs from the input edge's crossing of ``input_threshold_pct`` of
its edge, computed from the table in the same way, to the output's crossing of
``output_threshold_pct`` of the output's edge. At the kit's 50 % this crossing
lies 0.4313 units after the edge has passed 20 % of its swing, where a ramp
would give 0.5. The output slew is the time between the output's crossings of
its slew thresholds, divided by ``slew_derate_from_library``, which turns a
time between thresholds into the library's transition value in the same way
as the scaling of the input edge. A derate of 0.5 therefore writes twice the
measured time.

Charge outside the window
-------------------------

The Liberty value counts only the charge between the slew thresholds.
``signoff``'s arcs check compares each pin capacitance with the charge over
the whole swing divided by the swing, within a factor of 1.35, so the
charge that flows before and after the window is measured too. The
switching, quiet and disabled decks integrate the source current over the
whole run, from time 0 to the stop, and over three spans outside the window:
from 0 to the first slew threshold that the edge crosses, from the last slew
threshold to the source's last point while the input still moves, and from
that point to the stop. Each charge becomes a capacitance in fF by dividing
-Q by the whole swing, +VDD on a rising edge and -VDD on a falling one, so
that the four parts add up to the whole. The window's part is the Liberty
value times the window's share of the swing, 0.6 at the kit's thresholds. A
run whose four parts differ from ngspice's integral over the whole run by
more than 0.1 % of it fails, like a run with an unreadable result. The held
decks are not split.

The split is written to ``build/char/CORNER/CELL/charge.csv``, a row per
run. The capacitance report and the datasheet give, for every pin and edge,
the whole swing and its four parts beside the Liberty value, each the mean at
the mean slews and the kit's loads over the side states of that value, and
the whole swing over the Liberty value. The whole run ends at the stop of section Decks and runs,
where the output lies within 1 % of its rail, so the charge of the last
percent of the output's swing is not counted. The ``settling`` check leaves
the split out, because no table of the library is made from it and the part
after the source grows with the wait.

The own cells' output flips late in the edge or after it, and with it the
feedback devices move the nodes between the stacked transistors, to which
the input devices couple. That charge lies outside the window, so their ratio
of the whole swing to the Liberty value is the largest of the library
(doc/results.rst, section Charge outside the window). Where ``signoff``'s
ratio passes its bound, no row is written. Where it fails for a model that
``direct-capacitance`` holds to its window, the capacitance item stands on
``signoff/pending`` with a reason that begins ``tool:``, quotes ``signoff``'s
ratio and the measured charge outside the window, and names
``direct-capacitance`` as the check that stands in. The check of the pending
list refuses any other capacitance row of ``arcs``, and every delay or slew
item of ``arcs`` whatever its reason, a wildcard that could cover one
included. ``[models] differs`` of ``signoff`` would end such a failure too,
but it applies to the whole library and would take the only independent
comparison of pin capacitance away from the cells that pass it, so it is not
used.


Grid and refinement
-------------------

Each group of tables has a grid of its own, which starts as the kit's own
index for that cell. A group is the switching table of a pin and sensitizing
state together with its held and stage-held tables, so that the Miller parts
are taken at equal slews, or a single quiet, disabled or disable table. Slews
form one axis and loads a second one. Switching and disable tables span both
axes. The other tables span the slew axis only, quiet tables at the smallest
load. A line that one
group needs is not simulated in the others.

After the kit's grid is filled, refinement alternates probe rounds and fill
rounds. In a probe round, each interval of an axis gets a probe at the
geometric mean of its ends on every line of the other axis on which it has not
been probed yet. A switching table is probed at each probe slew with each load
of the grid, and at each probe load with each slew of the grid, and so is a
disable table. Held and quiet tables are probed at the probe slews on their
one line. A line added by one round therefore gets probes in every interval of
the other axis in the next. Until the fast corner was built, an interval was
probed once, on the lines it had then. With the straight ramp, at ff the
switching capacitance of tecapa_schmitt_1 had a ridge that ran across both
axes (at 1.263 ns it fell from 10.3 to 7.3 fF between 2 and 16 fF of load, at
2.507 ns it stayed near 10.4 fF), the load lines added for it were never
probed between those two slews, and ``direct-capacitance`` found 7.1 % at a
point between them. For both edges, a probe is compared with the linear
interpolation between its two grid neighbours along the probed axis. The
capacitance of both edges and, in switching and disable tables, the delay and
output slew of both edges are compared. A capacitance more than 2.5 % of its
value or 0.05 fF from that interpolation, whichever is larger, or a delay or
slew more than 2.5 % of its value or 1 ps from it, makes the probe's
coordinate a new grid line of the cell. The margins are half the bounds of the
direct-capacitance check and of ``signoff``'s ``arcs`` (5 % or 2 ps). The two
receiver segments of each capacitance (section Receiver capacitance) are
compared too, with the bound of ``direct-receiver`` itself as their margin,
5 % or 0.1 fF. With the straight ramp and half of that bound, sg13g2_a21oi_1
needed 4,620 transients at tt, past the limit below, and the other seven cells
of tt together needed 18 % more (run REF-half of ``doc/results.rst``). With
the full bound, two grids of ff gained a line and no grid of tt moved (run
REF-full). Probes that lie on the new grid are kept as grid points.
``grid.txt`` in ``build/char/CORNER/CELL/`` lists each added line with the
table and figure of its largest miss, the measured and the interpolated value.

The probes sit at the geometric mean of each interval and ``signoff`` judges
a table at points of its own choice, among them the arithmetic midpoint of an
interval, so a table that passes the refinement is not yet shown to pass
``signoff``. The figures of ``doc/results.rst`` come from ``signoff``'s report.

The next fill round simulates the points that the new lines still lack, and
the next probe round probes the intervals that the new lines have made.
Refinement ends with a probe round that adds no line.

.. list-table:: Refinement limits
   :header-rows: 1

   * - limit
     - value
   * - points added to one axis of a group's grid
     - at most 12
   * - transients of a cell at a corner, over the kit's grid, probe rounds
       and fill rounds, one for each edge of each point
     - at most 4,000
   * - rounds
     - at most 52, which hold 12 added lines on both axes and the last probes

A round that would pass the first two limits is an error of the cell, named
with the limit and the count it would reach, and so is a grid that still
waits for probes or points when the rounds run out. The cell is then left out
of the library at that corner. The limits are counted per table and per cell,
never per corner, so the tables of a cell do not depend on the cells
characterised with it. The limit per axis was 8 until the fast corner was
built. There the enabling arc of sg13g2_ebufn_2 with A = 1 (TE_B falling,
Z rising from the other rail) has delays that cross zero at small loads,
where the margin is the 1 ps floor alone. With the straight ramp, 27 entries
were negative, down to -0.30 ns at the slowest slew and the smallest load,
and its grid needed 9 added slews and 9 added loads. No grid of tt or ss
reached 8, so the higher limit moved no table there. The largest count with
the straight ramp was 3,756 transients (sg13g2_a21oi_1 at tt, run S8-corners
of ``doc/results.rst``).


Capacitance model
-----------------

The measured values of a cell are written to
``build/char/CORNER/CELL/capacitance.csv``, with one row per pin, edge,
condition, side state, slew and load, the delays and slews to ``timing.csv``
beside it, and for a three-state cell the disable delays and the slews of the
pulled output to ``disable.csv``, with the level the output was driven to
before the edge.

The Miller part of a pin and edge is the switching capacitance less the held
capacitance at the same slew and side state, and the stage Miller part is the
switching capacitance less the stage-held capacitance. Both are written for
each point of the switching table to ``miller.csv``, and the report gives
their smallest and largest values with the stage outputs of the pin. Where the
only stage output is the cell output, the two parts are the same.

The Liberty pin attributes are derived from the model. Refinement adds lines
where the capacitance bends, mostly at small loads, so a mean over the refined
grid would move with every added line. The Liberty values are therefore means
over the kit's own index of the cell, at whose points the model is
interpolated (each of them is a grid point, because refinement only adds
lines). The extremes over every measured point go to the report, not to the
Liberty.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Liberty attribute
     - value
   * - ``rise_capacitance``
     - mean of the switching values of the rising edge at the mean slews
       (below) and the kit's load index points, over every sensitizing side
       state; for a pin and edge without a sensitizing state, the mean of
       the quiet values at the mean slews; for a three-state output, the
       mean of the disabled values at the mean slews over every state in
       which it is off
   * - ``fall_capacitance``
     - the same for the falling edge
   * - ``capacitance``
     - mean of ``rise_capacitance`` and ``fall_capacitance``
   * - ``rise_capacitance_range``
     - the smallest and the largest of the held mean, the switching mean and
       the switching mean at the range slews (below) of the rising edge, each
       taken like ``rise_capacitance`` over every sensitizing side state (the
       held mean at the mean slews); for a pin and edge without a
       sensitizing state, the smallest and largest of its quiet means at each
       of the mean slews; for a three-state output, the same of its disabled
       means
   * - ``fall_capacitance_range``
     - the same for the falling edge

The mean slews of a kit cell are the slews of the kit's index up to its
median, 18.6 to 329.4 ps for every kit cell of the release. The switching
capacitance grows with the input slew, because a slow edge leaves the output
time to move inside the window (sg13g2_nand2_2 A rising at tt: 4.77 fF at
18.6 ps, 6.18 fF at 329.4 ps, 7.28 fF at 2.507 ns, against 4.75 fF held).
A net of one to four receivers, as on every route of ``check paths`` but
``fanout20``, moves at tens of picoseconds, and the Liberty value stops at
the median. The kit's slower slews stay in the delay tables and in the
report's extremes.

The upper end of a switching range is taken over the range slews: the mean
slews and every slew of the index but its slowest, 18.6 ps to 1.263 ns for
every kit cell of the release and every slew for the own Schmitt triggers.
Maximum analysis loads every net of a path with the upper ends of its
receivers' ranges, and a net of many receivers on a weak driver moves at
hundreds of picoseconds once they switch, where each receiver takes more
charge in the window than at the mean slews. On the route ``fanout20``,
twenty sg13g2_nand2_2 inputs on one sg13g2_inv_1 with every receiver
switching, upper ends at the mean slews timed the falling input 12.19 %
early at ss under maximum analysis (doc/results.rst, section Net of many
receivers, FANOUT-before). The slowest slew stays out, because upper ends
over every slew timed ripple_cin 10.56 % late at ff (PROBE-range there).
sg13g2_nand2_2 A at tt has the upper ends 5.470 fF rising and 5.666 fF
falling, where its switching means are 5.189 and 5.350 fF.

Maximum analysis of a net of sg13g2_nand2_2 inputs on sg13g2_inv_1, every
receiver switching, misses the bound of 10 % beyond 21 receivers: at ss,
where the falling input binds, 21 receivers are timed 9.98 % early and 22
receivers 10.36 % early (doc/results.rst, section Net of many receivers,
FANOUT-sweep). At tt the bound holds to 29 receivers and at ff to 40, the
largest count run.

The own Schmitt triggers take every slew of the index (``capacitance_slews
all`` in ``tecapa::kit::cells``). A Schmitt trigger is put where edges are
slow or noisy, and its charge in the window is smallest at the fastest slew,
where the feedback devices have not yet moved the inner nodes
(tecapa_schmitt_1 A rising at ss: 4.57 fF at 18.6 ps, 5.60 fF at 96.6 ps,
6.47 fF at 2.507 ns). Its slews up to the median would give it 5.37 fF at
ss, below the 7.54 fF over 1.35 that ``signoff``'s arcs check allows against
the charge over the whole swing (section Charge outside the window,
doc/results.rst, section Carry ripple of the dch mapping); every slew gives
5.68 fF.

The specification calls the switching capacitance less the held capacitance
the Miller part, so each range spans the Miller part of its pin and edge, and
``rise_capacitance`` and ``fall_capacitance`` lie inside their ranges. The
writer refuses a range that is missing, that is not two numbers, or that does
not hold its value, and the cell is then not written. The stage-held values,
and the quiet values of a pin that has a switching table, are reported and
stay out of the range, because no sensitised receiver presents them.

OpenSTA takes the upper end of a capacitance range for every net of a maximum
path and the lower end for every net of a minimum path. The extremes over
every measured point describe no operating point of a receiver. Written as
ranges, with the straight ramp in the tables and in the playback, they made
the paths through the mapped adder 11 to 20 % slower than their ngspice
playback (``doc/design_review.rst``, R19). In probes at review, with the same
ramp, the stage-held means inside the range made the minimum paths 6.9 to 8.4 %
fast at tt, and the quiet means made the minimum carry path 11.3 % fast
(R20). ``doc/results.rst`` (section Mapped adder)
gives both analyses of the three played-back paths with the ranges above.
The report (``build/report/CORNER/capacitance.md``) gives each written range
beside the kit's range for the same pin and edge, and the extremes.

A three-state output gets ``three_state`` (the kit's condition, ``TE_B`` on
Z of sg13g2_ebufn_2) and the capacitance attributes above, from the disabled
condition.


Receiver capacitance
--------------------

Liberty's receiver model splits the charge of the window at the delay
threshold of the edge (``input_threshold_pct_rise`` or ``_fall``, 50 % of VDD
at every built corner). The segments are numbered in time order. Segment 1
runs from the slew threshold that the edge crosses first to the delay
threshold, and segment 2 from there to the other slew threshold.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - table
     - rising input
     - falling input
   * - ``receiver_capacitance1_*``
     - 20 % to 50 % of VDD
     - 80 % down to 50 % of VDD
   * - ``receiver_capacitance2_*``
     - 50 % to 80 % of VDD
     - 50 % down to 20 % of VDD

Each segment is C = -Q / dV with the charge and the voltage step of that
segment, signed as in the whole window. Taking the falling segments from the
lower threshold, as for the rising edge, would swap them (``doc/design_review.rst``,
R22). Every capacitance transient measures both segments beside the whole
window (``q1`` and ``q2`` in its deck), so the receiver model needs no run of
its own. The segments go to ``build/char/CORNER/CELL/receiver.csv``, one row
per row of ``capacitance.csv`` (``segment1_ff`` and ``segment2_ff``). With
the split midway between symmetric slew thresholds, the mean of the two
segments is the whole-window value of the same run.

The library header names the split points in the order each edge crosses
them, as complex attributes::

  receiver_capacitance_rise_threshold_pct ("20, 50, 80");
  receiver_capacitance_fall_threshold_pct ("80, 50, 20");

The form, the rising order of the rise points and the falling order of the
fall points were taken from the Liberty Reference Manual (version R-2020.09,
library-level attributes ``receiver_capacitance_rise_threshold_pct`` and
``receiver_capacitance_fall_threshold_pct``, and the ``receiver_capacitance``
group of a pin), as quoted in the documentation of the liberty-db crate, and
from OpenSTA's reader (``liberty/LibertyReader.cc``, ``readReceiverCapacitance``,
and ``ReceiverModel::checkAxes`` in ``liberty/TableModel.cc``). The manual
defines these attributes for the multi-segment form, and OpenSTA 3.1.0 does
not read them.

.. list-table::
   :header-rows: 1
   :widths: 25 35 40

   * - group
     - index
     - values
   * - pin-level ``receiver_capacitance`` of an input
     - the input slews of the held table, common to every sensitizing side
       state
     - held runs (output held at its level before the edge), mean over the
       sensitizing side states; an edge without a held run takes its quiet
       runs (smallest load), mean over the quiet side states
   * - pin-level ``receiver_capacitance`` of a three-state output
     - the slews of the disabled table, common to every disabled state
     - disabled runs, mean over the states in which the output is off
   * - tables in a combinational timing group
     - the slews and loads of the arc's delay tables
     - switching runs in the side state of the group's ``when``
   * - tables in a three_state_enable group
     - the slews and loads common to the enabling side states
     - switching runs of the enabling edge, mean over the enabling side
       states
   * - three_state_disable group
     - none
     - the disabling edge leaves the output released; the pin-level group
       stands for it

The pin-level group is taken to stand for an edge that moves no output of
the cell, so it comes from the held runs, without the Miller part. The
arc-level tables carry the Miller part, which depends on the load. Their points are the grid points of the arc's tables, and the
refinement adds a line where a segment misses its margin between them
(section Grid and refinement); ``direct-receiver`` judges the segments
between the grid points.

OpenSTA 3.1.0 reads the tables of a timing group into the arc's gate model
and reads the pin-level group without a warning but does not keep it. None of
its delay calculators uses the receiver model with NLDM driver tables.
``ccs_ceff`` and ``prima`` need ``output_current`` waveforms, which tecapa
does not write, and otherwise return the results of ``dmp_ceff_elmore``.
``dmp_ceff_elmore``, ``dmp_ceff_two_pole``, ``arnoldi``, ``lumped_cap`` and
``unit`` take the pin capacitance. A probe on two inverters, with receiver
tables 25 times the pin capacitance, gave the same delays and slews to five
digits under all six calculators. The receiver model therefore has no effect
on the timing in this flow, and none is claimed. Yosys reads the groups
without a warning and ignores them. ``signoff``'s ``liberty`` check reads every
written file.


Timing tables
-------------

Each pin and sensitizing side state is one arc with its own timing group, as
the kit's multi-input cells would need for state-dependent delays. Its
``timing_sense`` follows from the function (the output level with the pin at 1
against the pin at 0, in that state), and its ``when`` and ``sdf_cond`` name
the side state (for pin A of sg13g2_nand2_2: ``when : "B"`` and
``sdf_cond : "B == 1'b1"``). A cell with one input, such as sg13g2_inv_1, has
no condition. ``timing_type`` is ``combinational``. A pin whose sense changes
with the side state (S of sg13g2_mux2_1, both pins of sg13g2_xor2_1) gets one
group per state, each unate, and no ``non_unate`` group.

The enabling states of a three-state pin form one group of
``timing_type : three_state_enable`` without a condition, because each of them
moves the output to one rail only. For TE_B of sg13g2_ebufn_2, ``cell_rise``
and ``rise_transition`` come from the falling TE_B with A = 1 and ``cell_fall``
and ``fall_transition`` from the falling TE_B with A = 0, each with Z starting
at the other rail. The sense is ``negative_unate``, as the enabling edge
falls. The disabling states form one group of
``timing_type : three_state_disable``, also without a condition, whose
``cell_rise`` is Z leaving 0 for high impedance (A = 0) and ``cell_fall`` Z
leaving 1 (A = 1), as Liberty pairs a disable group's rise tables with the 0
to Z transition. Its ``rise_transition`` and ``fall_transition`` are scalar
tables of 0. Its sense is ``positive_unate``, as TE_B rising turns Z off. The
delay and the transition are defined in section Three-state disable delay.

``cell_rise`` and ``rise_transition`` come from the input edge that makes the
output rise (the falling input of a negative-unate arc), and ``cell_fall`` and
``fall_transition`` from the other edge. A row of ``timing.csv`` whose output
moved against the function is an error. Every table spans the refined grid of
its group, index_1 the slews and index_2 the loads, in the kit's units, under
the template of its index, ``tecapa_delay_NxM_CRC`` for N slews and M loads,
where CRC is the CRC-32 of the index values in hexadecimal
(``input_net_transition`` by ``total_output_net_capacitance``). Each table
repeats the index of its template (section Mapped adder, SDF and timed paths
gives why). A table with a hole in the grid is an
error. The output pin gets ``max_capacitance`` equal to the largest load of
the grid, so that no load beyond the characterised range is taken without a
warning.

``signoff`` simulates the tables again (``arcs``, 5 % or 2 ps at one grid point
and one point between grid points of each table) and compares them with the
kit's tables (``reference``, median at most 25 %). It does not simulate a
``three_state_disable`` group (its ``arcs`` check notes the type as not
simulated), so the own check ``direct-timing`` is the accuracy gate of the
disable tables, with the same bound. A cell whose tables miss is
left out of ``build/lib`` and listed with its error.


Three-state disable delay
-------------------------

When TE_B of sg13g2_ebufn_2 rises, Z keeps its level on a capacitive load and
never crosses 50 %, so the disable delay needs a pull. The definition follows
the disable times of a data sheet (a resistor to the other rail, and the
output moving a fixed voltage from its driven level), with the load of the
table's index on the output.

.. list-table:: Definition of the disable delay
   :header-rows: 1
   :widths: 25 75

   * - item
     - definition
   * - pull
     - a 60 kohm resistor from the output to an ideal source. The source sits at
       the rail that the output is driven to before the edge, so the DC
       solution and the output's start are those of the enabled cell. It
       steps to the other rail over a fiftieth of slew x derate from the
       start of the input's edge, the table's first point, so that the step
       is resolved like the edge.
   * - value of the pull
     - the enabled driver, fighting the pull at the other rail, must hold Z
       within half the threshold below (5 % of VDD) of its rail at every
       corner of the release, so that the delay cannot end while the driver
       still conducts; a weaker pull than needed would only add its own time
       to every delay. The weaker side is the PMOS pair. In probe PULL of
       ``doc/results.rst`` it held Z 6.2 % of VDD from its rail at ss
       against 40 kohm, and 2.8 % at tt, 4.1 % at ss and 1.9 % at ff against
       60 kohm, the value taken.
   * - end of the delay
     - the output's first crossing, after the edge starts, of a tenth of VDD
       from the rail it was driven to (0.12 V when driven low and 1.08 V
       when driven high, at tt). The delay runs from the input's crossing of
       ``input_threshold_pct`` of its edge, as in every other table.
   * - transition
     - 0, written as a scalar table. A released net moves as whatever drives
       it next makes it move, so the cell gives it no edge of its own.
       OpenSTA warns about a disable group without ``rise_transition`` and
       ``fall_transition``, and it takes the largest slew of every arc into
       a pin as the pin's slew under maximum analysis, so the slew of the net
       under the pull would become the slew of Z on every path from A with
       TE_B live. Under minimum analysis it takes the smallest, so with TE_B
       live the cells that Z drives are timed with an input slew of 0, the
       fast end that minimum analysis looks for.
   * - index
     - input slew by output load, the loads being the load capacitor in
       parallel with the pull, on a grid that starts as the kit's index of
       the cell and is refined as every other timing table (2.5 % or 1 ps at
       the geometric-mean probes, at most 12 lines per axis).

Each disable deck first solves the operating point with the pull already at
the other rail and the cell still enabled, and a held level more than 5 % of
VDD from the rail is an error of the job. The transient then starts from the
DC solution without the pull's step, the output must lie within 1 % of VDD of
its rail when the edge starts, and it must end past the threshold towards the
pull's rail. A threshold that the output does not reach within the transient
(1 ns plus 2.5 times the pull's resistance times the load after the source's
last point, about one and a half times the time the pull alone takes to move
the load past the upper slew threshold, which the pulled slew needs) is an
error of the job and never a default, and so is a slew threshold that it does
not reach.

Once Z is released, the pull and the load set how fast it moves, so the
delay grows by about a tenth of 60 kohm times the load (6.3 ns per pF), and
the pulled output's time between its slew thresholds by about 1.4 times the
same product. That slew, divided by the derate, is kept in the measured rows
and drawn in the disable figures, and ``direct-timing`` compares it with its
own deck between the grid points as for a written table, but no view holds
it. ``direct-timing`` also requires both transitions of the written group to
be the scalar 0. At the smallest loads the
cell's own turn-off dominates: TE_B reaches the PMOS pair directly and the
NMOS pair only through the inverter, so at the smallest load Z leaves 1
sooner than 0 from the kit's second slew on (0.101 against 0.145 ns at
96.6 ps with the straight ramp, run CI8-disable). With a slow edge the PMOS
side can weaken before TE_B crosses 50 %, so a disable delay may come out
negative, as Liberty allows.

The kit's disable tables follow another definition: they are flat along the
load axis, and each transition table repeats its delay table. The report
compares the delays alone, because the written transitions are the scalar 0. With the
straight ramp, the written delays at tt exceeded the kit's at most points of
the kit's index, by the pull's share that grows with the load, and fell below
them only for Z leaving 1 at the slowest slew (section Three-state disable
delay of ``doc/results.rst`` gives the ratios). This is a figure, not a bound,
and no check compares them. ``signoff``'s ``reference`` median takes
combinational and enable groups only.


Mapped adder, SDF and timed paths
---------------------------------

``designs/adder4.v`` is a 4-bit ripple-carry adder written as behaviour. ``bin/tecapa
synth --corner tt`` maps it with the Yosys script ``synth/adder4.ys`` onto the
written cells of the corner, which are the Liberty files that
``signoff/tecapa.toml`` names for that corner (in CI the fresh files of the
sample and the committed files of the other cells).

- ABC refuses a library of one cell, so the files are merged into one
  library, ``build/synth/tecapa_CORNER.lib``. Every table keeps its own
  index, and every Liberty file of tecapa names one template per index of
  table (``tecapa_delay_7x9_`` and a checksum for 7 slews by 9 loads),
  because ABC stops on a table whose index differs in size from its
  template's. The merge takes the templates, the ``input_voltage`` groups and
  the ``normalized_driver_waveform`` group of each file one by one and
  refuses two of one name with different contents (R21). A pattern over the
  whole block of a file's templates would take them as one match under the
  first name, which at ff dropped the templates of sg13g2_mux2_1 behind those
  of sg13g2_xor2_1, and with names by shape alone sg13g2_a21oi_1 and
  sg13g2_nand2_2 gave two 8x9 templates of different index at tt. Every cell
  has the kit's slews, so the merged library holds one driver waveform.
- The own cells are ``dont_use`` (design review R4), and so is sg13g2_ebufn_2.
  With the own cascade, the only buffer, left out, ABC's default script
  stopped on signal 11 in ``&nf``, so the script maps with ``map``.
- ``splitnets -ports`` makes every port one bit (``a_0`` for ``a[0]``),
  because Icarus cannot annotate an SDF INTERCONNECT from a bit of a vector
  port ("Could not insert intermodpath").

``bin/tecapa sta --corner tt`` runs ``sta/adder4.tcl`` in OpenSTA. It reads
every Liberty file of the corner and the mapped netlist, sets an input slew of
0.0966 ns and an output load of 0.0234 pF, and reports the worst rising and
falling paths and the carry path from a_0 to cout. It writes
``build/sdf/adder4_CORNER.sdf`` with ``write_sdf -include_typ -digits 6``
(design review R1 and R10) and reads it back. Any warning or error in these
steps fails them.

The own check ``sdf`` judges that file.

- Every IOPATH must have all three fields.
- Icarus Verilog annotates the SDF onto the cells' Verilog models
  (``iverilog -gspecify -ginterconnect``). Any SDF, VPI, warning or error line
  fails, but for the header's VOLTAGE and TEMPERATURE: OpenSTA 3.1 writes them
  with an empty typical field even with ``-include_typ``, and Icarus reports
  them as "Chosen value not defined", so the check accepts that message on
  those two lines alone and prints it.
- The check takes the first IOPATH without COND whose input one primary input
  toggles alone. It measures the instance's rising and falling output delays
  in the Icarus run, and each must equal the SDF's typical value within half
  the models' 1 ps precision.
- The maximum values of the same entry must lie within 1 % of the project's
  own bilinear interpolation of the cell's Liberty table, at the slew and load
  that OpenSTA's ``report_dcalc`` gives for that instance.
- Icarus does not apply COND entries, so the state-dependent entries are
  compared in OpenSTA only, by its reading of the SDF, and the check says so
  with their count.

Without ``-include_typ``, Icarus keeps the specify delays and prints nothing
(R1). A copy of the SDF with the typical fields emptied therefore fails on the
empty fields and on the measured delay, and a copy with the rise and fall of
the measured entry swapped fails on the interpolation.

The own check ``paths`` is an accuracy gate, 10 %, and never stands on the
pending list.

- It plays back the worst rising path, the worst falling path and the carry
  path of the ``sta`` step in ngspice. The deck template is
  ``decks/path.sp``.
- The deck builds every instance of the mapped netlist from the kit's netlist
  of its cell, with the output load on every output port. The path's input
  gets the input edge (section Input edge), scaled so that its 20 to 80 %
  time is OpenSTA's input slew of 0.0966 ns. The check reads and scales the
  table with its own code. The edge starts at 0.2 ns, the run lasts 3 ns past
  the source's last point, and the largest step is 1 ps, below a fiftieth of
  the slew. The other inputs are held at a vector that sensitises the path.
- That vector is the first, in counting order, under which the input's edge
  moves every net of the path in the reported direction and leaves every
  other input of the path's cells still.
- OpenSTA times the same route again under that vector (``sta/path.tcl``,
  with ``set_case_analysis``), so that the state-dependent arcs of that state
  are used. It times it twice, under maximum and under minimum analysis
  (``report_checks -path_delay max`` and ``min``), which load each net with
  the upper and the lower ends of its fanout pins' capacitance ranges. Both
  arrivals must lie within 10 % of the one playback, the maximum arrival
  alone on ``fanout20`` (below), and the check prints both errors of every
  path. A route that OpenSTA times through other pins under either analysis
  is an error.
- The played-back delay runs from the input edge's crossing of its input
  threshold, 50 % of VDD, which lies 0.4313 units of the table after the edge
  has passed 20 % of its swing, to the output's last crossing of its
  threshold. The output must start and end within 1 % of VDD of its rails.
- A path that no vector sensitises is an error, and so is a playback whose
  output never crosses its threshold.
- The check also prints, for each stage, the delay that the cell's table
  gives at OpenSTA's slew and load and the stage delay of the playback
  (between the crossings of the stage's input and output nets), so that a
  path error can be placed on the cell where it arises.

The mapping never uses sg13g2_ebufn_2 and the own cells, and its nets carry
one to four receivers, so ``paths`` also plays back routes through netlists
of their own (``tecapa::paths::routes``), from both edges of their start
input at every corner, on the corner's written cells. ``designs/enabled_buffer_route.v`` runs from ``in`` to ``y`` through
eleven cells, an enabled sg13g2_ebufn_2 and both own cells among them, with
three more cells loading its nets. ``designs/adder4_ripple.v`` is the adder
mapped by ``synth/adder4_ripple.ys`` (ABC's script ``+strash;dch;map;topo``
after a plain ``synth``) onto five cells of ``liberty/ff``, written by
``tclsh synth/adder4_ripple.tcl``. Its 29 cells carry an edge of a_0 or cin
through all four stages of the carry into cout. ``designs/fanout_route.v``,
written by ``tclsh designs/fanout_route.tcl``, loads the output of a
sg13g2_inv_1 with twenty sg13g2_nand2_2 inputs, each receiver driving a
sg13g2_inv_1 of its own, and its route runs from ``in`` through that
sg13g2_inv_1, one sg13g2_nand2_2 and a sg13g2_inv_1 to ``y``. It is judged
under maximum analysis alone: OpenSTA gives a pin one range whatever its side
state, and with every receiver switching in the playback, minimum
analysis, which takes the held ends, lies 11.8 to 15.7 % early
(doc/results.rst, section Net of many receivers).

.. list-table:: Routes of their own
   :header-rows: 1
   :widths: 20 30 50

   * - route
     - vector in the playback
     - OpenSTA
   * - ``enabled_buffer``
     - te_b = 0, one = 1, zero = 0
     - one and zero by case analysis; te_b is live, so the arcs of TE_B are
       timed as a design that drives the enable would time them
   * - ``ripple_a0``, ``ripple_cin``
     - a = 0, b = 15, cin = 0 (a_0 = 0 for ``ripple_cin``)
     - every other input by case analysis
   * - ``fanout20``
     - one = 1, b = 1, so that every receiver switches
     - one by case analysis; b is live; maximum analysis alone is judged

The route is traced back from its end under the vector, each stage entered at
its one moving input. The pins that the vector holds still are disabled as for
the adder, but for those that a live input reaches. A net named like one of
the playback's measurements (first, last, out, steps, s0 and so on) is an
error, because ngspice would read the measurement in its place.

The ``sdf`` and ``paths`` checks run in ``make test`` at every corner after
the own checks. They judge the design and not a cell, so ``make samples`` does
not run them and ``checks.txt`` does not list them.

OpenSTA 3.1 merges into the slew of a cell's output the slews of arcs whose
input pin the case analysis holds constant, so a dead arc's slew reaches the
next stage (OpenSTA pull request 401 of The-OpenROAD-Project, "dcalc: no slew
merge for constant disabled arcs", fixes this in a later version). The timing
of a route under its vector therefore disables, with ``set_disable_timing``,
every input pin of the design whose net has the same level with the start
input low and high (``tecapa::paths::still_pins``). With the straight ramp
in the tables and in the playback, the minimum analysis of the carry path at
ss was 10.72 % faster than the playback before this, with the slew into the
third stage at 48 ps under minimum analysis against 83 ps under maximum
analysis, and 9.60 % faster with the dead arcs disabled.


Verilog
-------

``build/verilog/CELL.v`` holds the function as an assignment and a
``specify`` block with one path per arc. A three-state output is assigned
``1'bz`` while its ``three_state`` condition holds
(``assign Z = (TE_B) ? 1'bz : (A);``). The path of a state-dependent arc is
guarded by its ``sdf_cond``. Each path carries ``cell_rise`` and
``cell_fall`` of its arc at the third slew (0.174 ns) and the third load of
the kit's index for that cell, taken from the tables of the typical corner tt,
in ns. The path of a three-state pin carries the six delays that IEEE 1364
orders 0-1, 1-0, 0-z, z-1, 1-z, z-0: z-1 and z-0 are the enable group's
``cell_rise`` and ``cell_fall``, 0-z and 1-z the disable group's, and 0-1
and 1-0, which the pin never causes, repeat z-1 and z-0
(``(TE_B => Z) = (0.317135, 0.267667, 0.584456, 0.317135, 0.52163, 0.267667);``
with the tables of the straight ramp).

The own check ``specify`` reads the written Liberty and Verilog with its own
readers. It reads a path's list of one, two, three or six delays as IEEE 1364
assigns them to the six transitions, finds the path of each timing group by
pin and condition, finds the kit's third slew and load in the group's index,
and compares the group's ``cell_rise`` and ``cell_fall`` entries there with
the delays of its transitions: 0-1 and 1-0 for a combinational group, z-1 and
z-0 for an enable group, 0-z and 1-z for a disable group (within 2e-6 of the
entry, the rounding of six significant digits). A path without a group, a
group without a path or with two, a list of another length, an unread line in
the block or a missing block fails it.


Sequential cells
----------------

sg13g2_dfrbp_1 is the first sequential cell (``tcl/sequential.tcl``, decks
``decks/sequential_switching.sp``, ``decks/sequential_held.sp`` and
``decks/sequential_quiet.sp``). tecapa checks that the kit's ``ff (IQ,IQN)``
group has ``next_state`` D, ``clocked_on`` CLK and ``clear`` !RESET_B, and
that Q and Q_N carry the functions IQ and IQN.

Each transient first writes the stored value through the ports, and no
internal node is forced. A stored 0 comes from the DC solution with RESET_B
low, and RESET_B then rises at 0.1 ns. An edge under reset starts from that
DC solution, with no preamble edge. A stored 1 starts from D high and CLK
low, and one clock edge 0.5 ns later captures it. The pins then move to their
levels before the measured edge, 0.5 ns apart and D last. The preamble's
edges are straight ramps of 50 ps from rail to rail, because only the
measured edge is a driven input of the library. In a probe, the shaped edge's
45 points in the preamble added 784 of 2,268 time points to a transient. The
measured edge starts 1 ns after the last preamble edge, 1 ns plus 25 ns per
pF of the loaded output after the capture (twice that per pF at ss, as in
Settling), and 2.05 ns after a data edge ends. The function of the cell
gives the stored value that a preamble leaves, and a preamble that leaves
the wrong value or a pin at the wrong level is an error before any deck is
written. Every transient measures Q and Q_N at the start of the measured edge
and at its end, and either output more than 1 % of VDD from the rail of its
stored value fails the job, which leaves the cell out at that corner.

The tables of the cell follow from its function.

.. list-table::
   :header-rows: 1

   * - pin and edge
     - side states (the other pins and IQ before the edge)
     - condition
   * - CLK rising
     - D unlike IQ, RESET_B high
     - switching (``rising_edge``), held
   * - RESET_B falling
     - IQ = 1, D low and high, CLK low and high
     - switching (``clear`` on Q, ``preset`` on Q_N), held
   * - CLK rising and falling
     - D like IQ with RESET_B high, CLK falling also with D unlike IQ, and
       D low and high under reset (RESET_B low, IQ = 0)
     - quiet
   * - D rising and falling
     - CLK low and high, with IQ = 0 and 1 and RESET_B high, and under
       reset
     - quiet
   * - RESET_B rising and falling
     - IQ = 0, CLK low and high, D low and high
     - quiet

A switching state has a table for each output. The measured output carries
the load index and the other the smallest load of the kit's index, because a
Liberty table is indexed by its own pin's load. In a probe at tt, Q's fall
delay into 100 fF was 382.7 ps with Q_N on 100 fF and 387.4 ps with Q_N on
1 fF. The switching capacitance comes from the runs that load Q, so each side
state has one value. A reset is measured with D low and with D high, and both
share one grid, so that its arc can take the slower of the two at every
point. The held table forces both outputs at their levels
before the edge. The held deck judges the outputs 0.4 ns before the edge, and
switches of 1 mohm close 0.2 ns before it onto ideal sources at those levels,
because a source that forced an output during the preamble would hide what
the preamble stored. The held table shares the grid of the switching table
of Q, so that the Miller part has a held value at every switching slew. The
quiet tables carry the smallest load on both outputs. The charge split of
Charge outside the window counts from the start of the measured edge,
because the preamble moves the measured pin too.

The time step is limited to a two-hundredth of the time from the start of the
measured edge to the stop, over the whole run. In a probe, a breakpoint at
every such step from the edge's start on and no limit before it took
1.5 times the time points of one limit over the whole run (1,484 against 959
for one point). The decks also set ``trtol=1`` and ``reltol=1e-4``. The
flip-flop's outputs flip in a few tens of picoseconds at any input slew, and
with the step limit alone a slow input edge left them a few time points.
At ss, Q_N's preset slew into 1 fF at the three slowest slews came out 3.3
to 8.3 ps (4.5 to 12 %) longer than with a step limit 16 times finer. With
the tighter local error bound and the same limit it lies within 0.2 ps of
that reference, for 35 to 40 % more time points. The settling check stretches this
limit with the waits.

The Liberty of the cell has the ``ff (IQ, IQN)`` group, ``clock : true`` on
CLK, and on each output its ``function``, ``max_capacitance`` and timing
groups. ``rising_edge`` from CLK is ``non_unate``. Its ``cell_rise`` and
``rise_transition`` come from the stored 0 with D high, and its
``cell_fall`` and ``fall_transition`` from the stored 1 with D low (the
other way round on Q_N). ``clear`` on Q and ``preset`` on Q_N from RESET_B
come twice, with ``when`` !CLK and CLK and their ``sdf_cond``, because the
two clock levels give different tables. Each takes at every point the delay
of the slower data level and that run's slew, because its ``when`` names the
clock alone and a delay must be that of the slowest state that it allows. The input pins get capacitances,
ranges and pin-level receiver groups by the rules of Capacitance model and
Receiver capacitance. Arc-level receiver groups are not written for the
sequential arcs, because their switching runs load one output each. The
capacitance report and the datasheet have a section, Capacitance per state,
with the mean at the mean slews and the span of every pin, edge, condition
and side state. In it the capacitance of D with CLK high and with CLK low can
be compared.

The Verilog model stores D on ``posedge CLK`` and clears on ``negedge
RESET_B``. Its ``specify`` block has the edge-sensitive paths ``(posedge CLK
=> (Q +: D))`` and ``(posedge CLK => (Q_N -: D))`` with ``cell_rise`` and
``cell_fall``. Under each ``sdf_cond`` it has ``(negedge RESET_B => (Q +:
1'b0))`` with the ``cell_fall`` of the clear group alone and ``(negedge
RESET_B => (Q_N -: 1'b0))`` with the ``cell_rise`` of the preset group
alone. Each delay is the entry at the third slew and load of the kit's index
at tt, and the ``specify`` check reads these paths with its own reader.

The own checks of the first release judge the cell with decks and preamble
code of their own. ``direct-timing`` (``tcl/checks/sequential.tcl``,
``decks/direct_sequential.sp``) reads the six timing groups from the written
Liberty and simulates every table one third into every interval of both axes
and two thirds into the last interval, within 5 % or 2 ps. Its preamble uses
40 ps ramps, 0.4 ns apart, with RESET_B released at 0.2 ns and 2.2 ns after
a data edge. It runs each reset at both data levels and judges the slower run
at each point. ``direct-capacitance`` and ``direct-receiver``
(``tcl/checks/sequential_capacitance.tcl``,
``decks/direct_sequential_capacitance.sp``) simulate every condition and side
state of ``capacitance.csv`` at the same points of its slews and loads, and
judge the window's charge and its halves from the same runs by the bounds of
the combinational checks. ``settling`` runs the characteriser's decks with
every wait ten times longer, the preamble's waits included. The fault
``clock_to_output_reference`` counts the delays from the measured edge's
first point and must be caught by ``direct-timing``.

Own cells and thresholds
------------------------

tecapa_schmitt_1 (``cells/tecapa_schmitt_1.sp``) is the inverting
six-transistor CMOS Schmitt trigger of Fig. 2 in "Does Cascading
Schmitt-Trigger Stages Improve the Metastable Behavior?" (Section II). Two
series NMOS and two series PMOS form the inverter, and two feedback devices,
gated by the output, tie the node inside each stack to the opposite supply.
Every device is ``sg13_lv_nmos`` or ``sg13_lv_pmos`` with L = 0.13 um and one
finger, with drain and source areas for a diffusion 0.34 um long, as in the
kit's standard cells. The port order is ``Y A VDD VSS``.

.. list-table:: Devices of tecapa_schmitt_1
   :header-rows: 1
   :widths: 8 8 16 8 12 48

   * - device
     - type
     - channel
     - gate
     - W / L (um)
     - reason
   * - M1
     - NMOS
     - VSS to nfb
     - A
     - 0.74 / 0.13
     - lower device of the pull-down stack
   * - M2
     - NMOS
     - nfb to Y
     - A
     - 0.74 / 0.13
     - upper device of the pull-down stack, which conducts once M1 has pulled
       nfb down against M3
   * - M3
     - NMOS
     - nfb to VDD
     - Y
     - 0.80 / 0.13
     - sets V_H: while the input rises with Y high, M3 holds nfb up, and a
       wider M3 raises V_H. 0.80 um puts V_H at 0.65 of VDD, the middle of the
       specification's 0.55 to 0.75
   * - M4
     - PMOS
     - VDD to pfb
     - A
     - 1.12 / 0.13
     - upper device of the pull-up stack
   * - M5
     - PMOS
     - pfb to Y
     - A
     - 1.12 / 0.13
     - lower device of the pull-up stack
   * - M6
     - PMOS
     - pfb to VSS
     - Y
     - 1.40 / 0.13
     - sets V_L: while the input falls with Y low, M6 holds pfb down, and a
       wider M6 lowers V_L. 1.40 um puts V_L at 0.35 of VDD, the middle of the
       specification's 0.25 to 0.45

The stacks keep the sizes of the probe in the plan, with the PMOS 1.5 times as
wide as the NMOS for their lower mobility. The probe's feedback devices (M3 at
0.5 um, M6 at 0.75 um) gave V_H at 0.626 and V_L at 0.383 of VDD at tt, which
meet the specification but lie 91 mV from the lower bound of V_H and 80 mV
from the upper bound of V_L. M3 and M6 were widened until both thresholds sat
in the middle of their rows at tt (the sweep is in ``doc/results.rst``). The
fractions stay within 0.011 of the middle at ss and ff, because a process
corner moves both device types together. V_H is set by M3 alone and V_L by M6
alone, since M3 is off while Y is low and M6 is off while Y is high. The area
is the sum of W x L over the devices, 0.770 um2 for tecapa_schmitt_1.

tecapa_schmitt_cascade_1 (``cells/tecapa_schmitt_cascade_1.sp``) is two
tecapa_schmitt_1 in series (X1 drives the inner net M, X2 drives Y), so it does
not invert. Its file includes ``tecapa_schmitt_1.sp``, and tecapa reads the
include in, because a run folder holds one ``cell.sp``. Its area is 1.539 um2.

V_H and V_L are measured from slow transient ramps of the input
(``bin/tecapa thresholds``, ``tcl/hysteresis.tcl``). Each cell and corner gets
two decks from the template ``decks/hysteresis.sp``, one with a rising and one
with a falling ramp. The transient starts from the DC solution with the input
at its level before the ramp, waits 1 us, ramps from rail to rail in 20 us and
waits 1 us more. The output drives one tecapa_schmitt_1 input. V_H is the
input voltage at which the output crosses VDD/2 on the rising ramp, and V_L the
same on the falling ramp. The crossing must lie within the ramp, the output
must lie within 1 % of VDD of its rail at the start of the ramp and of the
other rail 0.5 us after its end, and V_H must lie above V_L. Any miss is an
error of the cell at that corner. The corner conditions come from the corner
table above, and every corner of the lock (tt, ss and ff) is measured. The
values are written to ``build/thresholds/CORNER/CELL.csv``, with VDD, the
ramp time and the input's rate.

A ramp that moves the input by more than 0.2 mV/ns is refused, so that a
decision lag of 10 ns cannot move a threshold by more than 2 mV. The lag at
the fold is longer than that. Near the point where one branch of the
hysteresis ends, the output leaves it slowly, and the transient thresholds
trail the DC ones by a distance that grows with the rate (table
"Ramp rate and time step" of ``doc/results.rst``). At ss, a ramp of 10 us
(0.108 mV/ns) put V_L 4.1 mV below its DC value, close to the 5 mV of the
``dc-thresholds`` bound. The ramp therefore takes 20 us at every corner (0.060,
0.054 and 0.066 mV/ns at tt, ss and ff), which halves the worst distance. The
largest time step is a ten-thousandth of the ramp (2 ns). Larger steps moved
V_L at ss by up to 1.1 mV and let the cascade's thresholds drift from those of
its first stage by up to 1.0 mV.

The ``signoff`` bench ``benches/hysteresis.sp`` measures the same thresholds
in one transient at every corner. One source ramps the input up and down with
the same 20 us ramps and 2 ns steps, and drives tecapa_schmitt_1, the cascade,
the second Schmitt trigger of the ordering study alone, and two mixed
cascades (the second trigger first, and tecapa_schmitt_1 first). Every stage
output that is measured drives one tecapa_schmitt_1 input. The bench prints
each threshold and the six figures of the specification rows, and
``variant_distance_mv`` for the row ``order_variant`` that ``signoff/tecapa.toml``
adds (at least 40 mV). The ordering study's second trigger, ``schmitt_narrow``,
is defined in the bench only. It equals tecapa_schmitt_1 but for M3 and M6,
which are scaled together by 0.25 (0.20 um and 0.35 um), so that both of its
thresholds move, V_H down and V_L up. Of the factors probed (0.25, 0.4, 2.5
and 4), 0.25 gave the largest least distance from tecapa_schmitt_1 over both
thresholds and the three corners, and 2.5 missed the 40 mV at ss. A unit test
checks that the bench's second trigger differs from the cell's netlist in the
widths of M3 and M6 alone, by one factor.

The own check ``dc-thresholds`` measures both thresholds again with ``.dc``
sweeps (below).

The own cells are characterised like the kit cells, through the same
conditions, refinement, views and own checks, with three differences. The
kit's Liberty has no index for them, so their grids start from the index of
sg13g2_inv_1, whose NMOS and PMOS have the widths of their stacks (each cell
names it as its ``grid`` in ``tcl/kit.tcl``). Their area is the sum of W x L
over the devices. And the cascade instantiates tecapa_schmitt_1 twice, so
tecapa reads it with both stages written out as devices, their inner nets
named ``X1_nfb``, ``X2_pfb`` and so on, and the net M between them kept. The
stage outputs of pin A are then found as in any cell: in tecapa_schmitt_1 it
is Y, so the stage-held condition is the held condition, and in the cascade
it is M, the first stage's output (R8). The cascade's report therefore gives a
Miller part against Y, which is close to zero because the first stage's
feedback stays active in both runs, and a stage Miller part against M.
The stacks of M1 and M2 and of M4 and M5 carry their inner node through
M3 and M6 to the opposite supply, which the switch-level evaluation of the
stage levels resolves with the output's level.

The delay of an own cell runs, like that of a kit cell, from the input's
crossing of ``input_threshold_pct`` (50 % of VDD) to the output's crossing of
``output_threshold_pct``. The output does not move before the input reaches
V_H on a rising edge or V_L on a falling one, so the delay of a Schmitt cell
includes the time that the input takes from 50 % to that threshold. With V_H
at 0.65 and V_L at 0.35 of VDD, the input edge takes 0.2494 units of its
table for it on both edges, from share 0.5 at 0.4313 to share 0.65 at 0.6807.
At the slowest slew of the grid (2.507 ns) that alone is 0.625 ns, about what
it was under the straight ramp (0.25 of the slew, 0.63 ns). With the straight ramp, ``cell_rise`` of tecapa_schmitt_1 at the
smallest load grew from 0.075 ns at the fastest slew to 1.14 ns at the
slowest, as the decision lags further on a slow edge.

Pin A of each own cell gets, besides the capacitances, an ``input_voltage``
group with ``vil`` = V_L, ``vih`` = V_H (from ``build/thresholds`` of the
same corner), ``vimin`` = 0 and ``vimax`` = VDD, and ``hysteresis : true``.
Writing fails when the thresholds are missing or V_L does not lie below V_H
between the rails. Marking the own cells ``dont_use`` for mapping belongs to
the mapped design of release step 5.


Capacitance against input voltage
---------------------------------

The Liberty values are charges over the whole 20 to 80 % window. Where
positive feedback acts, the capacitance changes along the swing, and the
curve shows where. ``bin/tecapa cv`` drives pin A of tecapa_schmitt_1,
tecapa_schmitt_cascade_1 and, as the cell without feedback, sg13g2_inv_1 at
tt with a straight ramp from the settled state (the template
``decks/cv.sp``), and writes the source current along the ramp. The ramp is
not the input edge of the characterisation decks, because the curve gives
the capacitance along the voltage and not the response to a driven edge. Its
20 to 80 % time is slew x derate, as for the input edge. The
instantaneous capacitance is that current divided by the ramp's slope, with
the sign that makes a pin taking charge positive on both edges, as for the
charge over swing. Each cell is run for both edges, in the held condition
(output forced at its level before the edge) and in the switching condition
on the smallest load of the grid (1 fF), at the fastest and the slowest slew of
the grid (0.0186 and 2.507 ns). The ramp has a breakpoint at every 400th of
its length, so ngspice takes at least 400 steps while the input moves. Each
run's output must lie at its rail at the start and, in the switching
condition, at the other rail at the end.

The curves are written to ``build/cv/CORNER/CELL.csv`` on 121 input voltages
from 2 to 98 % of VDD, linear between the time points of the run. The report
``build/report/CORNER/cv.md`` gives, for each cell, condition and slew, the
value of both edges at V_L and V_H of the own cells and at the kit's 50 %
input threshold, and the voltage of the 121 at which the rising and the
falling edge differ most.

The own check ``cv-window`` compares one point of these curves with a second
simulation. It drives pin A of tecapa_schmitt_1 in the held condition at the
fastest slew with its own ramp (from 0.2 ns, with 1000 breakpoints) and its
own template, ``decks/cv_window.sp``, integrates the source current over the
window from 0.88 to 0.92 of VDD, and divides that charge by the swing that
ngspice measures over it. The mean of the written curve over the same window
must lie within 5 % of that value on each edge. At this point the rising and
the falling edge differ by more than a quarter, and the check also requires
each window to lie more than 5 % from the other edge's curve, so that a
curve stored under the wrong edge fails, as does one off by a factor of 2.

The report of each corner (``build/report/CORNER/capacitance.md``) gives,
for every pin of every written cell and every condition, the range of the
rise and the fall capacitance over the points that both edges share, the
range of rise less fall, and the largest difference in fF and in % of the
fall value, with the side state, slew and load where it lies.


Plots and datasheets
--------------------

``bin/tecapa plots`` (``make plots``) draws the plots of every built cell and
the loops of the own cells from files that the project has measured and
written, and runs no simulation. The Tcl step (``tcl/plots.tcl``) reads the
measured tables, the written Liberty and the own checks' outputs, selects the
points, takes the means over side states and converts the units, and writes
one ``.series`` file per figure. A single call of ``tcl/plot.py`` then draws
every figure with matplotlib on the Agg backend, so the script holds no part
of the method. A data file that is missing, garbled or empty stops the step
with the file's name, and so does a series without points. Beside each
``FIGURE.png`` the script writes ``FIGURE.txt``, which gives each series' name
with its point count and its first and last point, each band's ends and each
marked value, so that a test can check what was drawn without reading pixels.

.. list-table:: Figures in ``build/plots/CORNER/CELL/``
   :header-rows: 1
   :widths: 30 70

   * - file
     - content
   * - ``capacitance_slew_PIN.png``
     - capacitance against input slew, one panel per edge: switching at the
       kit's smallest, middle and largest load, held, stage-held and quiet,
       each a mean over the side states at the slews that every state has,
       with the Liberty value as a line and its range as a band. The Miller
       part is the gap between a switching line and the held line.
   * - ``capacitance_load_PIN.png``
     - switching capacitance against load at the kit's smallest, middle and
       largest slew, one panel per edge that has a switching condition
   * - ``timing_PIN_STATE_EDGE.png``
     - delay and output slew of one arc against load, one line per kit slew;
       the markers are the loads of the refined grid at that slew
   * - ``disable_PIN_STATE_EDGE_from_LEVEL.png``
     - the same for a three-state disable arc, from the driven level, with
       the slew of the output under the pull, which no view holds
   * - ``direct_capacitance.png``, ``direct_timing.png``
     - the error of every point that the own check ran (model against the
       direct run) against the direct value, one series per condition or
       table, with the bound of 5 % or the floor drawn as a line through
       the allowed error of each point
   * - ``capacitance_voltage.png``
     - own cells at tt: capacitance against input voltage for both edges,
       held and switching at the fastest and the slowest slew, with V_L, V_H
       and the kit's 50 % threshold marked, beside sg13g2_inv_1
   * - ``hysteresis.png``
     - own cells at every corner: output against input for the rising and
       the falling ramp of ``bin/tecapa thresholds``, with V_H and V_L
       marked; the cascade is drawn beside its first stage,
       tecapa_schmitt_1

The loop comes from the same transient ramps that give V_H and V_L. The
hysteresis deck writes the input and output voltages of each ramp with
``wrdata``, and the thresholds step keeps the first and last sample and every
sample where the input or the output has moved by VDD/400 or more since the
last one kept (``build/thresholds/CORNER/CELL_loop.csv``, about 430 points on
the rising and 510 on the falling ramp of tecapa_schmitt_1 at tt). The own
checks ``direct-capacitance`` and ``direct-timing`` write every compared point
to ``build/checks/CORNER/CHECK/CELL.csv``, headed by the sha256 of the
library they judged, with the direct value, the model value and the allowed
error.

The figures have a fixed style and carry only two text entries in their PNG
metadata, the generator (``Software``) and the title, with no time stamp and
no software version, so the same data give the same bytes. That holds for
one matplotlib version only, so the version that the plot step's interpreter
(``/usr/bin/python3``) imports is part of the method's sha256.

Each cell gets a datasheet, ``build/datasheet/CELL.md``. For every built
corner it gives the pin table (capacitance, rise and fall with their ranges,
the two receiver segments of each edge as means over the same runs and
points as its value, the Miller part as the mean of switching less held at
the kit's index, and the ``function``, ``three_state``, ``hysteresis`` and
``input_voltage`` attributes), the delay and output slew of every arc at the
kit's middle slew and load, the verdict and worst figure of every own check
that the cell needs, and the names of its plots with the command that draws
them. An own cell's datasheet adds V_H, V_L and the width at every corner,
and the switching segments at the kit's fastest and slowest slew, each a
mean over the kit's loads, which show in which half of the edge its
capacitance arrives. The capacitance report gives the same segments beside
each Liberty value, and the same table for the own cells. A cell that is
not written at a corner gets the reason instead. The datasheet and the error
plots read the verdicts and the points files of the same build, and refuse
any whose library sha256 differs from that of ``build/lib``, so a datasheet
never quotes another run's figures (doc/design_review.rst, R24). The plots are
not committed, so a datasheet names them with the command that draws them
rather than linking to them.

``make samples`` draws every figure and datasheet after the own checks of
every corner, copies the datasheets to ``liberty/datasheet/CELL.md`` and four
examples to ``doc/plots/`` (the loop and the curves of capacitance against
input voltage of tecapa_schmitt_1, capacitance against slew of pin A of
sg13g2_nand2_2, and the direct-timing errors of sg13g2_nand2_2).


Committed models
----------------

CI characterises a fixed sample of cells afresh, and the other cells are
judged from their committed models. ``make samples`` builds them all: it runs
``bin/tecapa characterise`` over every built cell at every built corner, and
then ``bin/tecapa sample``, which writes the views, runs the own checks and
writes the committed files.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - file
     - content
   * - ``liberty/CORNER/CELL.lib``
     - the judged ``build/lib/CORNER/CELL.lib`` of every cell that passed
       every own check, byte for byte
   * - ``liberty/verilog/CELL.v``
     - the judged ``build/verilog/CELL.v`` of the same cells, from the
       typical corner
   * - ``liberty/datasheet/CELL.md``
     - the datasheet of every built cell (Plots and datasheets)
   * - ``doc/plots/*.png``
     - four example figures, under 400 kB together
   * - ``liberty/CORNER/checks.txt``
     - every cell of the release with its state (written, left out by a
       named check with its error, or not built), the verdict and worst
       figure of each own check of each judged cell, the sha256 of each
       committed file (datasheets and examples in the typical corner's
       report), and one sha256 of the method

The own checks run in this order, each over the cells still written:
``kit-capacitance`` (kit cells only, as the kit has no values for the own
cells), ``direct-capacitance`` with ``direct-timing``, ``direct-receiver``
(which takes the direct runs of ``direct-capacitance`` as they are),
``ac-capacitance`` (sg13g2_inv_1 only), ``settling``, ``specify`` (the typical corner only) and
``dc-thresholds`` (own cells only, from the thresholds that ``make samples``
measures before this step). Each check writes one verdict line per cell to
``build/checks/CORNER/CHECK.verdicts``, with the sha256 of the library it
judged, and the sample step refuses a verdict on any other library than the
one built. A cell is committed only when it passed every check that applies
to it. A cell that failed one is left out, its committed files are deleted,
and ``checks.txt`` names the first check it failed with the measured figure.
Such a cell must stand on ``signoff/pending`` as
``tecapa:liberty:CELL/CORNER/present``, with a reason that quotes that check
and figure. A check that cannot run, a missing or unreadable verdict, or a
cell that was never characterised stops the sample step before any committed
file is touched, and so do tables measured by other sources. The
characterisation writes the method's sha256 (below) beside each cell's tables
in ``build/char/CORNER/CELL/method.sha256``, and the sample step refuses a
cell whose sha256 differs from that of the tree. The step takes every built
cell, so ``--cells`` is refused.

No cell is left out of a corner on a bound of ``signoff`` alone. A model that
passes every own check is written, and a ``signoff`` item that cannot serve it
stands on ``signoff/pending`` as a ``tool:`` row (section Charge outside the
window).

The method's sha256 covers the sources, the kit and ngspice: the sha256 of
every file of ``tcl/``, ``decks/`` and ``cells/`` with its path, the digest of
the kit's ``libs.tech/ngspice`` tree (as for reuse), the output of
``ngspice -v`` and the matplotlib version of the plot step. Two files of ``tcl/`` are left out, because no figure or
verdict of ``liberty/`` depends on them: ``checks/pending.tcl`` judges the
pending list, and ``provenance.tcl`` judges the committed files.

The own check ``provenance`` (``bin/tecapa check provenance``, and a unit test
of ``tests/provenance.test``) fails when a committed Liberty, Verilog or
datasheet file or example picture is missing from its corner's
``checks.txt`` or differs from the sha256 there, when a built cell has no
datasheet, when ``doc/plots`` holds more than four files or 400 kB or more,
when a committed cell lacks a passed verdict of any check that applies to it,
when a committed file belongs to a cell that ``checks.txt`` does not list as
written, when a left-out or unbuilt cell has no pending row (or a left-out
cell's row does not quote its check and error), when a built corner or a
corner folder of ``liberty/`` has no ``checks.txt``, and when the method's
sha256 differs from that of the tree under test. Any change to the method's
sources, the kit or ngspice therefore fails it until ``make samples`` has been
run and its files committed, so no committed figure or verdict is stale. With
reuse, a change that moves no deck costs ``make samples`` no simulation on
the machine that ran it last.

The same check reads ``signoff/tecapa.toml``. The ``lib`` of each built
corner must name ``build/lib/CORNER/CELL.lib`` for each cell of the CI sample
and ``liberty/CORNER/CELL.lib`` for each other cell that is committed, the
``[[rebuilt]]`` entries must pair each sample file with its committed copy
(Liberty, and Verilog at the typical corner, and the datasheet of each
cell that the sample holds at every built corner), and Verilog is read from
``liberty/verilog``. The sample is kept in ``tecapa::kit::ci_sample``
(``bin/tecapa cells sample --corner C``): sg13g2_inv_1, sg13g2_nand2_2,
sg13g2_ebufn_2, tecapa_schmitt_1 and sg13g2_dfrbp_1 at tt, and sg13g2_inv_1
and tecapa_schmitt_1 at ss and ff, because the flip-flop costs about as much
as the rest of the sample (doc/results.rst, Flip-flop sg13g2_dfrbp_1).
``signoff``'s
``rebuilt`` check then compares each fresh sample file with its committed
one, allowing 1 % or 0.5 ps per Liberty figure, and the Verilog and
datasheet text exactly. A datasheet quotes the verdict line of each own
check, so each check's verdict figure is the cell's own: ``kit-capacitance``
gives the cell's median, and the median of all judged cells, which differs
between the sample and the whole release, stays in its report. A ``rebuilt`` row is
refused on ``signoff/pending``, like an accuracy check.


Run time
--------

CI characterises the sample of each corner afresh and runs every own check
on it, checks that sg13g2_inv_1 characterised alone reuses every deck of the
joint run and gives the same tables, runs ``provenance``, and then
``signoff run``, which judges every cell from the fresh files of the sample
and the committed files of the others, and after it the own check
``signoff-edge`` on ``signoff``'s decks. ``tests/run`` runs the three corners
side by side, each corner's steps in order in a chain of its own with its own
run folders, next to the unit tests, so that a core left idle by the last
decks of one chain's step takes work from another. The mapped adder of each
corner runs in a chain of its own after them. Each chain's log is printed
after it ends. ``make bench`` measures the wall time and peak memory of
the characterisation and of the direct check in an empty build folder, and
the characterisation prints the ngspice time per simulated transient of each
cell. The figures, and the CI time on two and on all cores, are in
``doc/results.rst`` with the runs that made them.


Own checks
----------

Eleven own checks judge the model and the views against references outside
the characteriser. A twelfth, ``signoff-edge``, judges the input edge of
``signoff``'s re-simulation against the characteriser's.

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
       inside the reported extremes of its edge with the same tolerance
   * - ``direct-timing``, run with ``direct-capacitance``
     - the same direct switching runs, which also record the output's last
       crossing of each delay and slew threshold, and for the disable tables
       runs of a separate deck template, ``decks/direct_disable.sp``
     - ``cell_rise``, ``cell_fall``, ``rise_transition`` and
       ``fall_transition`` of every arc as written in the Liberty, at the
       same points; of a three_state_disable group the delays as written,
       the pulled output's slew as measured, and both transitions as the
       scalar 0
     - worst error 5 % or 2 ps, whichever is larger
   * - ``direct-receiver``
     - the direct runs of ``direct-capacitance`` where their points fit, and
       runs of the same template at the points of the other tables, each
       writing its source current, integrated by the check
     - all four tables of every pin-level group and every switching timing
       group, at points one third into every interval of both axes and two
       thirds into the last
     - worst error 5 % or 0.1 fF, whichever is larger
   * - ``kit-capacitance``
     - values of the kit's Liberty of the corner
     - ``capacitance``, ``rise_capacitance`` and ``fall_capacitance`` of every
       written input and three-state output
     - median error at most 25 %, printed over all pins and for each cell
   * - ``ac-capacitance``
     - small-signal AC capacitance at 1 MHz over the input bias
     - sg13g2_inv_1, pin A, both edges, held condition
     - within 5 % of the transient held value
   * - ``settling``
     - the same kit grid with waits ten times longer
     - every capacitance, delay and output slew of the built cells
     - at most 0.5 %
   * - ``specify``
     - the written Liberty tables, read by the check's own reader
     - every specify path of the built cells
     - equal to its entry within 2e-6
   * - ``dc-thresholds``
     - ``.dc`` sweeps of the input up and down, from a separate deck template,
       ``decks/dc_thresholds.sp``
     - V_H and V_L of the own cells at every corner, as measured from the
       transient ramps
     - 5 mV
   * - ``cv-window``
     - the charge of a window of 4 % of VDD around 0.9 of VDD, from a
       separate deck template, ``decks/cv_window.sp``
     - the curve of capacitance against input voltage of tecapa_schmitt_1,
       pin A, held, fastest slew, both edges
     - 5 %, and each window more than 5 % from the other edge's curve
   * - ``sdf``
     - an Icarus Verilog run of the annotated adder, and the project's own
       bilinear interpolation of the Liberty table
     - one unconditional IOPATH of the mapped adder's SDF at every corner,
       and every IOPATH's fields
     - equal within the models' 1 ps, and 1 %
   * - ``paths``
     - ngspice playback of the mapped adder from the kit's cell netlists,
       ``decks/path.sp``
     - the worst rising and falling paths and the carry path at every
       corner, under a sensitising vector, and the routes of their own from
       both edges, each under maximum and minimum analysis (``fanout20``
       under maximum analysis alone)
     - 10 %
   * - ``signoff-edge``
     - the characteriser's input source at the same slew
     - every edge of the PWL source of pin A in ``signoff``'s decks of
       sg13g2_inv_1 at tt, at every hundredth of VDD
     - 0.1 % of the slew

``direct-capacitance`` has its own code for the input edge, the instants of
the charge window and the conversion of charge to capacitance with its sign,
and its own deck template, start time (0.2 ns), settling time and
settled-output judge. It reads ``decks/input_edge.csv`` with its own parser
and scales it with its own code, so that the time between the slew thresholds
is slew x derate, with the falling edge mirrored. It places its own
breakpoints at every row of the table, and it cuts every table segment that
reaches between the slew thresholds evenly into pieces no longer than the
finer of a fiftieth of the slew and a fiftieth of slew x derate. A fault in the
characteriser's edge timing, window or sign (a switching value taken from a
run whose output is held, for example) therefore cannot pass into its
reference. It shares with the characteriser the kit reader (netlist, corner,
thresholds, derate and units), the function evaluation that gives the held
output level, the stage outputs of a pin with their levels and the subcircuit
copy that brings them out (``tcl/stage.tcl`` and ``tecapa::bench::holds``),
the template filling and run folders of ``tcl/deck.tcl``, the pool, the log
parser, and the model reader with its interpolation (``tcl/model.tcl`` and
``tcl/grid.tcl``). It works out for itself which rail an enabled or floating
output starts at and whether a driver holds it at the end. Its points lie
neither on the grid nor on a refinement probe, and they differ from the
arithmetic midpoints at which ``signoff`` judges the tables. Every condition
is judged, the stage-held values on their error alone, because the reported
extremes leave them out.

``direct-receiver`` reads the split points from the written library header and
the tables from the written pin and timing groups. For each table it finds the
runs the definition above names: the held, quiet or disabled runs of every
side state for a pin-level group, and the switching runs of the group's side
state or of every enabling state for a timing group. The direct deck writes
each run's source current with ``wrdata``. The check integrates it with its
own trapezoids between the instants at which the direct deck's input edge
crosses the written split points, computed by the code of
``direct-capacitance`` from its own reading of the table. So it shares no
window, threshold or sign code with the characteriser, whose segments come
from ngspice's ``meas integ`` between instants of its own input edge. Before a
run is judged, the check's integral over the slew window must agree with
ngspice's charge of the same run within 0.5 %, which catches a cut or garbled
waveform. The value at each point is the mean over the runs, and the table is
interpolated linearly over slew or bilinearly over slew and load. A cell that
misses leaves the library like one that misses ``direct-capacitance``.

``direct-timing`` reads the timing groups from the written Liberty, finds each
arc by its pin and by the side state that its ``when`` names (a
three_state_enable group by its pin and type), and interpolates the tables
bilinearly at the direct points. The direct delay runs from the instant at
which the check's own input edge passes the input threshold, computed from its
own reading of the table, to the output's last crossing of the output
threshold, and the slew is the time between the last crossings of the slew
thresholds divided by the derate. The characteriser takes the first crossing
after the edge starts instead, so the two find their crossings differently and
share no threshold code. ``signoff`` judges the same tables at one grid point
and one point between grid points each, so the direct points are the wider
test between grid points. Besides the runs, it shares the bilinear
interpolation of ``tcl/grid.tcl`` with the refinement, and it reads the
Liberty with the reader of the ``specify`` check.

The disable tables are judged from runs of ``decks/direct_disable.sp`` at the
direct points of both axes of each disable grid. The check writes the
definition of the previous sections again with its own values and code: its
own 60 kohm and tenth of VDD, its own source that moves from the driven rail to
the other one over a hundredth of slew x derate from its lead of 0.2 ns, where
its own input edge starts, the driven rail
taken from the function and confirmed by the settled output before the edge,
and the output's last crossing of the threshold and of the slew thresholds.
It requires the output to end beyond VDD/2 on the pull's side. It compares
the pulled slew with the characteriser's measured rows, interpolated by
``tcl/grid.tcl`` between grid points, and it requires each written
transition to be a scalar table of its own constant 0, which a unit test
holds equal to the characteriser's. A unit test
holds both definitions at 60 kohm and a tenth; a changed constant in either
moves the delays apart, which the check reports.

``ac-capacitance`` forces the output at its level before the edge, as the held
condition does, and sweeps the DC bias of pin A between the slew thresholds of
the edge. The capacitance at each bias is integrated by the trapezoid rule and
divided by the voltage between the thresholds, which gives the small-signal
counterpart of the charge over swing of the held transient. It is defined on
sg13g2_inv_1 alone, and ``--cells`` naming any other cell is an error.

``dc-thresholds`` sweeps the input of each own cell from 0 to VDD and back in
steps of 0.2 mV, with the output driving one tecapa_schmitt_1 input as in the
transient. Each point of a sweep starts from the solution of the one before,
so the sweep follows one branch of the hysteresis up to its end, where the
output jumps to the other branch. ngspice gets there only by gmin or source
stepping, and the lines in which it reports that dynamic or true gmin stepping
failed before another aid succeeded are therefore accepted. Every other
complaint fails, as in the characteriser. ngspice's ``meas dc`` gives the sweep
value at which the output crosses half of VDD, the upward sweep V_H and the
downward sweep V_L, whatever the sense of the cell. Each sweep must hold all of
its points and take the output from within 5 % of VDD of one rail to within
5 % of the other. The check refuses transient thresholds measured with a ramp
faster than 0.2 mV/ns, because their lag alone could then exceed the bound. It
has its own deck, level and rail judgement, and no time axis at all, so a fault
in the transient's ramp, window, time step or edge cannot pass into its
reference. It shares the kit reader, the reading of the own netlists, the
template filling and run folders, the pool, the log parser and the reader of
the thresholds file with the measurement.

``signoff-edge`` runs in CI after ``signoff run`` (``tests/run`` and
``make test``). It reads the decks that ``signoff`` wrote for sg13g2_inv_1 at
tt (``build/signoff/tecapa/models/sg13g2_inv_1/tt/``) and takes every PWL
source of pin A, from its own line with the continuation lines joined and from
every ``alter`` of it. It splits each source into edges, each from its last
point at one rail to its first point at the other. The slew of an edge is the
time between its crossings of the slew thresholds divided by the derate, and
the check builds the characteriser's source at that slew with
``tecapa::deck::ramp``. Here ``signoff``'s deck is judged and the
characteriser's source is the reference, so the check uses the characteriser's
code for it. Both are counted from their own crossing of the slew threshold
that the edge passes first (20 % of VDD on a rising edge and 80 % on a falling
one) and compared at every hundredth of VDD. The largest difference must stay
within 0.1 % of the edge's 20 to 80 % time, which is the slew at the kit's
derate of 1. No deck, decks that lack a rising or a falling edge, a deck
without a PWL source on the pin, a source value that is no number and a source
that runs back in time all fail the check.

The fixture ``tests/fixtures/signoff_inv_1_tt_arcs.sp`` is a deck of
``signoff``'s for sg13g2_inv_1 at tt, written with ``[models] waveform``. It
holds three rising and three falling edges and passes. A copy whose falling
edges are the rising shape run backwards in time keeps every slew but is not
the mirror of the rising edge, and each of its falling edges must miss by
more than 5 % of the slew. Further tests move one point of a source by 0.09 %
and by 0.11 % of the slew, which must pass and fail.

Each check prints its worst figure and where it lies. A cell whose check misses
its bound is left out of ``build/lib`` and listed by name with its measured
error. The bounds are not widened to let a cell pass. Measured figures are
recorded in ``doc/results.rst`` with the run that made them.
