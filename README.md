# tecapa

tecapa characterises standard cells of the IHP SG13G2 kit, the flip-flop sg13g2_dfrbp_1 among them, and two Schmitt-trigger cells of its own, with ngspice. Its first concern is input pin capacitance, split into rise, fall and Miller parts. It writes Liberty, Verilog and reports, and its models are judged by `signoff`.

Every deck of characterisation and of the own checks drives the pin under test with the library's input edge: the normalised output of a sg13g2_inv_1 loaded by the input capacitance of four sg13g2_inv_1, scaled so that its 20 to 80 % time is the slew. The edge is the committed table `decks/input_edge.csv`, written by `bin/tecapa shape`, and `signoff` re-simulates with the same points (`[models] waveform` in `signoff/tecapa.toml`).

The method is described in `doc/method.rst`, the findings of the design review in `doc/design_review.rst`, and the measured figures in `doc/results.rst`.

## Commands

| command | what it does |
| --- | --- |
| `make all` | the main job: characterises every built cell at every built corner, measures V_H and V_L of the own Schmitt cells at tt, ss and ff (`build/thresholds/CORNER/CELL.csv`) and their capacitance against input voltage at tt (`build/cv/tt/CELL.csv`, `build/report/tt/cv.md`), writes `build/lib/CORNER/CELL.lib` (pin capacitances with their rise and fall ranges, the receiver model with the charge split at the delay threshold, timing tables with the three-state disable arcs, and `input_voltage` with `hysteresis` on the own cells), `build/verilog/CELL.v` (with a `specify` block) and `build/report/CORNER/capacitance.md` (Miller parts, the receiver segments beside each whole-window value, the charge over the whole swing with the parts of it that flow outside the window, the extremes of each pin and edge, rise against fall for every pin and condition, and the disable tables against the kit's), maps the 4-bit adder `designs/adder4.v` onto the written cells of each corner (`build/synth/adder4_CORNER.v`) and times it with OpenSTA (`build/sdf/adder4_CORNER.sdf`), runs every own check (`make check`), and draws the plots (`build/plots/CORNER/CELL/*.png`) and datasheets (`build/datasheet/CELL.md`) from that build's verdicts |
| `make test` | unit tests, the characterisation of the fixed CI sample of each corner with every own check, the thresholds of the own cells with their DC check, the plots of the sample and the datasheets of the cells that it holds at every corner, the mapped adder of each corner with its own checks `sdf` and `paths`, the provenance check, `signoff run signoff/tecapa.toml`, the own check `signoff-edge` on `signoff`'s decks, and the pending list; ends with a line `N passed, N failed` |

`make JOBS=N ...` limits the number of ngspice processes (default: the number of cores). `make check` runs the own checks on what `make all` built, `dc-thresholds` included. `make thresholds` measures the thresholds alone, `make cv` the curves of capacitance against input voltage, and `make plots` draws the plots and datasheets again from the build. `make bench` measures the cost per transient of each cell, the wall time and the peak memory of one characterisation, of the direct check and of the receiver check, for `doc/results.rst`.

`make shape` (`bin/tecapa shape`) simulates the stage that gives the input edge at tt, ss and ff, writes `decks/input_edge.csv` from tt and prints how far the other corners' normalised edges lie from it. The table is part of the method, so a new one needs the same points in `signoff/tecapa.toml` and a fresh `make samples`.

`make samples` builds the committed models: it characterises every built cell at every built corner, runs every own check, and writes `liberty/CORNER/CELL.lib`, `liberty/verilog/CELL.v`, the datasheets `liberty/datasheet/CELL.md`, four example plots in `doc/plots/` and the check report `liberty/CORNER/checks.txt`. A cell that fails a check is left out there and must stand on `signoff/pending` with the check and error that the report gives. A change to the method's sources (`tcl/`, `decks/`, `cells/`), to the kit, to ngspice or to the matplotlib version needs a fresh `make samples` and a commit of its files in the same change, because `make test` fails its provenance check until the report's sha256 of the method equals that of the tree. Unchanged run folders are reused, so a change that moves no deck costs no simulation on the machine that ran the last `make samples`.

CI (`make test` on a fresh clone) characterises the fixed sample afresh: sg13g2_inv_1, sg13g2_nand2_2, sg13g2_ebufn_2, tecapa_schmitt_1 and the flip-flop sg13g2_dfrbp_1 at tt, and sg13g2_inv_1 and tecapa_schmitt_1 at ss and ff (`bin/tecapa cells sample --corner C`), with the three corners side by side, measures the thresholds of tecapa_schmitt_1 and tecapa_schmitt_cascade_1 at tt, ss and ff, and the curves of capacitance against input voltage at tt, and draws the sample's plots and datasheets. `signoff` judges every cell of the release, the sample from the fresh build and the other cells from `liberty/`, compares each fresh sample file (Liberty, Verilog and datasheet) with its committed copy, and runs the bench `benches/hysteresis.sp` for the specification rows of the Schmitt cells at every corner.

The command-line entry is `bin/tecapa`:

```
bin/tecapa characterise [--corner tt] [--cells sg13g2_inv_1,sg13g2_mux2_1] [--jobs N] [--build DIR]
bin/tecapa thresholds [--corner tt]... [--cells tecapa_schmitt_1] [--jobs N] [--build DIR]
bin/tecapa cv [--corner tt] [--cells tecapa_schmitt_1,sg13g2_inv_1] [--jobs N] [--build DIR]
bin/tecapa write [--corner tt] [--cells ...]
bin/tecapa plots [--corner tt]... [--cells ...] [--build DIR]
bin/tecapa datasheet [--cells ...] [--build DIR]
bin/tecapa sample [--corner tt] [--cells ...]
bin/tecapa sample [--corner tt] [--jobs N]
bin/tecapa check direct-capacitance|direct-receiver|kit-capacitance|ac-capacitance|settling|specify|pending|provenance|all [--corner tt] [--cells ...]
bin/tecapa check dc-thresholds [--corner tt]... [--cells tecapa_schmitt_1]
bin/tecapa check cv-window [--corner tt]
bin/tecapa synth|sta [--corner tt]
bin/tecapa check sdf|paths [--corner tt] [--jobs N]
bin/tecapa jobs [--corner tt] [--cells ...] [--build DIR]
bin/tecapa collect [--corner tt] [--build DIR]
bin/tecapa cells built|release|sample|everywhere [--corner tt]
bin/tecapa shape [--jobs N] [--build DIR]
bin/tecapa check signoff-edge
```

`thresholds` measures V_H and V_L of the own cells from slow transient ramps, and `check dc-thresholds` measures them again with `.dc` sweeps; both take every own cell at tt, ss and ff unless `--cells` or `--corner` names fewer, and refuse a kit cell. `cv` writes the curves of capacitance against input voltage of pin A of the own cells and sg13g2_inv_1, and `check cv-window` compares one point of them with a second simulation. `plots` draws the figures of each cell at each corner from the measured tables, the written Liberty and the own checks' outputs, and writes each cell's datasheet; it runs no simulation, fails on a missing, garbled or empty data file, and takes every corner unless `--corner` names fewer (at a corner that is not built it draws the loops of the own cells only). `datasheet` writes the datasheets alone. `sample` writes the views of every built cell, runs the own checks, draws the plots and datasheets and writes the committed files (the second half of `make samples`). `jobs` prints the decks of the current refinement round as shell commands, one per line, for GNU Parallel, a Slurm job array or `sh`. `collect` reads their run folders and writes the next round, and after the last round the measured tables. Decks whose finished run is reused are not printed. `doc/method.rst` (Decks and runs) shows the loop and what the reuse hash covers. `check signoff-edge` reads the decks that `signoff run` wrote for sg13g2_inv_1 at tt and compares every edge of the input source with the characteriser's source at the same slew, at every hundredth of VDD, within 0.1 % of the slew. `cells` prints a cell list for scripts (`everywhere`: the cells that the CI sample holds at every corner). `synth` maps the adder with `synth/adder4.ys` onto the Liberty files that `signoff/tecapa.toml` names for the corner, and `sta` runs `sta/adder4.tcl` in OpenSTA, which writes the SDF and reads it back. `check sdf` annotates the SDF in Icarus Verilog and compares one entry with the measured delays and with the project's interpolation of the Liberty table; `check paths` plays the worst rising and falling paths and the carry path back in ngspice, and the routes through netlists of their own in `designs/` from both edges of their input, and compares them with OpenSTA's timing of the same routes under maximum and under minimum analysis, under maximum analysis alone for the route `fanout20` (doc/method.rst, Mapped adder, SDF and timed paths).

An option given without its value, or with another option in its place, is an error.

## What the project needs

| tool | use |
| --- | --- |
| the kit ihp-sg13g2 under `$PDK_ROOT` | cell netlists, `cornerMOSlv.lib`, the kit's Liberty headers and LEF |
| ngspice 45 with OSDI | every simulation |
| tclsh 8.6 | the characteriser and its tests |
| `signoff` | the project's sign-off, configured in `signoff/tecapa.toml` |
| `sha256sum` (GNU coreutils) | the reuse hash of run folders and the provenance of `liberty/` |
| OpenSTA 3.1 and Yosys | read the written Liberty inside `signoff`; map and time the adder (`synth/`, `sta/`) |
| Icarus Verilog (`iverilog`, `vvp`) | the own check `sdf` and the 512-vector test of the mapped adder |
| matplotlib for `/usr/bin/python3` (Debian's `python3-matplotlib`) | the plots, drawn by `tcl/plot.py` |

`.ci/run` installs what Debian provides (Tcl, make, GNU time, coreutils, Icarus Verilog, and `python3-matplotlib` when `/usr/bin/python3` cannot import matplotlib) when it is missing, prints the versions of Yosys, OpenSTA, Icarus and matplotlib, and stops with a message when one of the others is missing. Debian's package is taken rather than the registry's because its version is fixed by the distribution, which is what byte-equal pictures need, and it needs no virtual environment. The version is part of the method's sha256, so a machine with another matplotlib fails the provenance check until `make samples` has been run there.

## Sign-off

`signoff run signoff/tecapa.toml` judges the written Liberty and Verilog against fresh ngspice runs, the kit's tables and the specification in the locked `signoff/tecapa.limits.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failed item stands on `signoff/pending`, the one list of what the release has not built yet. No accuracy check (`reference`, the delay and slew items of `arcs`, `direct-capacitance`, `direct-timing`, `direct-receiver`, `kit-capacitance`, `paths`) and no `rebuilt` item may stand there, and `make test` fails when one does. A capacitance item of `arcs` may stand there only with a reason that begins `tool:` and names `direct-capacitance`, the own check that re-simulates the window that the Liberty value is defined on, because `signoff` compares the pin capacitance with the charge over the whole swing (`doc/method.rst`, Charge outside the window).

## Layout

| path | content |
| --- | --- |
| `bin/tecapa` | command-line entry |
| `tcl/` | package `tecapa` and the plot script `plot.py`, one file per stage: `kit.tcl` (kit reader, cell lists and the CI sample), `shape.tcl` (the input edge: its stage, its table and the table's reader), `logic.tcl`, `stage.tcl` (stage outputs from the netlist), `bench.tcl`, `sequential.tcl` (the flip-flop's tables, state preamble, decks, arcs and their reader), `reuse.tcl` (the hash of a run's inputs and the outputs that a kept run must hold), `deck.tcl`, `jobs.tcl` (job commands, `jobs` and `collect`), `pool.tcl`, `measure.tcl`, `grid.tcl`, `refine.tcl`, `model.tcl`, `receiver.tcl` (the receiver groups from the measured segments), `timing.tcl` (arcs and their tables), `layout.tcl` (build folder), `liberty.tcl`, `verilog.tcl`, `report.tcl`, `views.tcl`, `samples.tcl` (the committed models), `checks.tcl` (runs the own checks and records their verdicts) and `checks/` with one file per own check (`checks/edge.tcl` is `signoff-edge`; `checks/sequential.tcl` is `direct-timing` and `checks/sequential_capacitance.tcl` `direct-capacitance` and `direct-receiver` of the flip-flop, each with its own deck and preamble), `provenance.tcl` (the committed models against the tree), `hysteresis.tcl` (thresholds of the own cells), `cv.tcl` (capacitance against input voltage), `plots.tcl` (the data of each figure), `datasheet.tcl`, `design.tcl` (the mapped adder: mapping, netlist, logic and OpenSTA runs), `cli.tcl` |
| `decks/` | SPICE deck templates, one per bench kind, the templates of the own checks, the stage of the input edge (`shape.sp`) and the edge itself (`input_edge.csv`, generated by `bin/tecapa shape`) |
| `cells/` | netlists of the own cells tecapa_schmitt_1 and tecapa_schmitt_cascade_1 |
| `benches/` | `hysteresis.sp`, the `signoff` bench of the Schmitt cells and the ordering study |
| `designs/` | `adder4.v`, the 4-bit ripple-carry adder written as behaviour, and the netlists of the routes of `check paths`: `enabled_buffer_route.v`, a route through an enabled sg13g2_ebufn_2 whose enable is a live input, `adder4_ripple.v`, the adder mapped with ABC's dch script onto five cells of `liberty/ff` (written by `tclsh synth/adder4_ripple.tcl`), and `fanout_route.v`, a sg13g2_inv_1 driving twenty sg13g2_nand2_2 inputs (written by its generator `fanout_route.tcl`) |
| `synth/` | `adder4.ys`, the Yosys script that maps it (its values filled by `bin/tecapa synth`), and `adder4_ripple.ys` with its driver `adder4_ripple.tcl` |
| `sta/` | the OpenSTA scripts: `setup.tcl` (libraries, netlist, input slew and output load), `adder4.tcl` (timing, paths and SDF) and `path.tcl` (one path under a vector) |
| `signoff/` | `tecapa.toml`, the locked `tecapa.limits.toml`, `pending` |
| `liberty/` | committed models, written by `make samples`: `CORNER/CELL.lib`, `verilog/CELL.v`, `datasheet/CELL.md` and `CORNER/checks.txt` |
| `tests/` | tcltest files, `tests/cases/` (inputs written here), `tests/fixtures/` (files from elsewhere), `tests/faults/` (deliberate test bugs) |
| `doc/` | `method.rst`, `design_review.rst`, `results.rst`, and `plots/` with four example plots written by `make samples` |
