# tecapa

tecapa characterises standard cells of the IHP SG13G2 kit, and two Schmitt-trigger cells of its own, with ngspice. Its first concern is input pin capacitance, split into rise, fall and Miller parts. It writes Liberty, Verilog and reports, and its models are judged by `signoff`.

The method is described in `doc/method.rst`, the findings of the design review in `doc/design_review.rst`, and the measured figures in `doc/results.rst`.

## Commands

| command | what it does |
| --- | --- |
| `make all` | the main job: characterises every built cell at every built corner and writes `build/lib/CORNER/CELL.lib` (pin capacitances and timing tables), `build/verilog/CELL.v` (with a `specify` block) and `build/report/CORNER/capacitance.md` |
| `make test` | unit tests, the characterisation of the six kit cells at tt, the own checks, `signoff run signoff/tecapa.toml` and the pending list; ends with a line `N passed, N failed` |

`make JOBS=N ...` limits the number of ngspice processes (default: the number of cores). `make check` runs the own checks on what `make all` built. `make samples` characterises the kit cells at tt and writes the committed Liberty samples in `liberty/tt/`, which `signoff` compares with every fresh build. `make bench` measures the cost per transient of each cell, the wall time and the peak memory of one characterisation and of the direct check, for `doc/results.rst`.

The command-line entry is `bin/tecapa`:

```
bin/tecapa characterise [--corner tt] [--cells sg13g2_inv_1,sg13g2_mux2_1] [--jobs N] [--build DIR]
bin/tecapa write [--corner tt] [--cells ...]
bin/tecapa sample [--corner tt] [--cells ...]
bin/tecapa check direct-capacitance|kit-capacitance|ac-capacitance|settling|specify|pending|all [--corner tt] [--cells ...]
bin/tecapa jobs [--corner tt] [--cells ...] [--build DIR]
bin/tecapa collect [--corner tt] [--build DIR]
```

`jobs` prints the decks of the current refinement round as shell commands, one per line, for GNU Parallel, a Slurm job array or `sh`. `collect` reads their run folders and writes the next round, and after the last round the measured tables. `doc/method.rst` (Decks and runs) shows the loop.

An option given without its value, or with another option in its place, is an error.

## What the project needs

| tool | use |
| --- | --- |
| the kit ihp-sg13g2 under `$PDK_ROOT` | cell netlists, `cornerMOSlv.lib`, the kit's Liberty headers and LEF |
| ngspice 45 with OSDI | every simulation |
| tclsh 8.6 | the characteriser and its tests |
| `signoff` | the project's sign-off, configured in `signoff/tecapa.toml` |
| OpenSTA and Yosys | read the written Liberty inside `signoff` |

`.ci/run` installs what Debian provides (Tcl, make, GNU time) and stops with a message when one of the others is missing. No Python package is used yet.

## Sign-off

`signoff run signoff/tecapa.toml` judges the written Liberty and Verilog against fresh ngspice runs, the kit's tables and the specification in the locked `signoff/tecapa.limits.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failed item stands on `signoff/pending`, the one list of what the release has not built yet. No accuracy check (`reference`, the delay and slew items of `arcs`, `direct-capacitance`, `direct-timing`, `kit-capacitance`, `paths`) may stand there, and `make test` fails when one does.

## Layout

| path | content |
| --- | --- |
| `bin/tecapa` | command-line entry |
| `tcl/` | package `tecapa`, one file per stage: `kit.tcl` (kit reader), `logic.tcl`, `stage.tcl` (stage outputs from the netlist), `bench.tcl`, `deck.tcl`, `jobs.tcl` (job commands, `jobs` and `collect`), `pool.tcl`, `measure.tcl`, `grid.tcl`, `refine.tcl`, `model.tcl`, `timing.tcl` (arcs and their tables), `layout.tcl` (build folder), `liberty.tcl`, `verilog.tcl`, `report.tcl`, `views.tcl`, `checks.tcl` and one `check_*.tcl` per own check, `cli.tcl` |
| `decks/` | SPICE deck templates, one per bench kind, and the templates of the own checks |
| `signoff/` | `tecapa.toml`, the locked `tecapa.limits.toml`, `pending` |
| `liberty/` | committed Liberty samples, written by `make samples` |
| `tests/` | tcltest files, `tests/cases/` (inputs written here), `tests/fixtures/` (files from elsewhere), `tests/faults/` (deliberate test bugs) |
| `doc/` | `method.rst`, `design_review.rst`, `results.rst` |
