# unfurl-margins

unfurl-margins characterises CMOS cells in ngspice and writes Liberty that OpenSTA and Yosys read. For each input pin it sweeps the voltage transfer curve and finds the switching threshold VM and the unity-gain points VIL and VIH. The rails give VOL and VOH, and the noise margins follow as NML = VIL - VOL and NMH = VOH - VIH. These figures go into Liberty `input_voltage` and `output_voltage` groups beside the cell's area, power pins, function, NLDM delay and transition tables and pin capacitance. Every number in a written library comes from the project's own ngspice runs with the sky130A device models.

## Set-up and the main job

You need the tools below on PATH. `make` creates the virtual environment `.venv` with the Python dependencies on its first run, so these two commands are all that a fresh machine needs.

    make         # characterise the sample, write the libraries and the reports
    make test    # run the tests

| Tool | Used for |
|---|---|
| Python 3.11 or newer | the `unfurl` command and its tests |
| ngspice 45 and its shared library `libngspice.so.0`, installed beside it | every DC sweep |
| the sky130A kit under `$PDK_ROOT` (default `/opt/pdk`) | device models, the hd cells' SPICE, LEF and Liberty headers |
| `signoff` | the project's sign-off of the written libraries |
| GNU make | job control |

`make` runs one job for each cell and corner of `config/sample.toml`, and one more for each of its arcs, and writes these files.

| File | Holds |
|---|---|
| `build/runs/CORNER/CELL/dc.json` | VM, VIL, VIH, VOL, VOH, NML and NMH of each pin and side vector |
| `build/runs/CORNER/CELL/holdout.json` | the 0.1 mV direct sweep's figures and the error of each fitted figure |
| `build/runs/CORNER/CELL/squarelaw.json` | an own cell's square-law device figures and its estimate of VM, VIL and VIH |
| `build/runs/CORNER/CELL/tran_PIN_OUTPUT.json` | one arc's delay and transition tables, the side vector behind each entry, its final grid and its midpoint errors |
| `build/runs/CORNER/CELL/cap.json` | the rise and fall capacitance of each input |
| `build/cells/CORNER/CELL.lib` | the cell's Liberty |
| `build/lib/CORNER/unfurl_FAMILY__CORNER.lib` | one merged library for each family (own, hv, hd) and corner |
| `build/report/CORNER/CELL.md`, `build/report/summary.md` | the cell reports and the summary of the run, with each arc's grid, worst midpoint and status and each pin's capacitance |

The committed summary `reports/dc-sample.md` is a copy of `build/report/summary.md` from a named CI run, with that run's core-seconds per stage.

Each ngspice process runs single-threaded, so `make -j N` runs N jobs on N cores. An edit to `config/corners.toml`, `config/cells.toml`, a deck template or a Python file under `src/unfurl_margins/` reruns every job, and an edit to a netlist or to a model, Liberty header or LEF file of the kit reruns only the jobs that use it. A job of an own cell stops when its committed netlist is not what `unfurl netlist` writes from the catalogue, so after you change a device in `config/cells.toml`, run `make netlists` and commit the netlists. `make` judges by file times, so run `make clean` after you point `PDK_ROOT` at another kit or install another ngspice. ngspice results are cached under `build/cache/`, so a rerun simulates only the decks that the edit changed. A new ngspice or libngspice reruns every job.

## How ngspice runs

Every deck loads its corner's models by the lines of that corner's section of the kit's `libs.tech/combined/sky130.lib.spice`, which `unfurl_margins.spice.models` reads from the kit when the deck is rendered. You find the section's `.param` lines as they stand and its `.include` lines with absolute paths at the top of each deck, under a comment that names the section. No deck calls `.lib FILE SECTION`, because ngspice-45 then reads the includes of all 19 sections of the file to keep one. Blank and comment lines of the section are skipped. Any other card, a nested `.lib`, an include of a missing file or a section that the file does not hold stops the job with a message that names the file and the section.

The kit's files include about 105 more by relative names such as `all.spice`, and ngspice-45 looks for such a name in its working folder, in the folder of the deck that a session sources and in the folder of a file included earlier, before the including file's folder. So ngspice always works in a fresh folder that holds only its deck, every deck loads the kit's models before any other include, and a deck that includes a file by a relative path is refused.

The DC bench runs every sweep of one cell input in one ngspice session. The session loads the circuit of `decks/dc.sp` once, then takes the rails, the coarse sweep of each side vector and every refinement pass as commands. Loading the circuit with the sky130 models costs tenths of a second, while a refinement window costs milliseconds, so a fresh batch run for each pass would make the bench many times dearer. The holdout is a separate batch run of `decks/holdout.sp` and shares no session with the bench.

| Part | Runs | Started with |
|---|---|---|
| DC bench, one session per cell, corner and input | libngspice in a worker process | a fresh folder that holds a copy of the deck and an empty `.spiceinit`, HOME set to an empty folder |
| holdout, one run per cell, corner and input | batch `ngspice` | `-b -n` in a fresh folder that holds only the deck, whose log and outputs are copied to the run folder |

The session drives libngspice through a thin ctypes binding of the project's own (`src/unfurl_margins/spice/shared.py`). It needs two calls of `sharedspice.h`, `ngSpice_Init` and `ngSpice_Command`, and adds no dependency. PySpice's shared-library class works with ngspice-45 but warns that the version is unsupported, and the project would carry that package and its warning for those two calls. libngspice keeps its state in globals, so each session is a worker process of its own (`python -m unfurl_margins.spice.worker`), with one ngspice thread. Each file that a step writes is copied to the run folder, and the run folder's `ngspice.log` holds the log of every step.

ngspice reads no `.spiceinit` of yours in either part. Batch runs use `-n`. libngspice-45 reads the `.spiceinit` in its working folder, or when there is none, the one in your home folder as the account database names it, whatever HOME says. `ngSpice_nospiceinit()`, which its header says to call before `ngSpice_Init()`, crashes ngspice-45, so the worker never makes that call. It starts instead in a fresh folder that holds only an empty `.spiceinit`, with HOME set to an empty folder and `SPICE_USERINIT_DIR` removed.

Both parts read the installation's start-up file `spinit`, even with `-n`. The runner finds it as ngspice does, in `SPICE_SCRIPTS`, in the `scripts` folder of `SPICE_LIB_DIR` or under the installation's `share/ngspice/scripts`, passes its folder to ngspice as `SPICE_SCRIPTS` and puts its text into every cache key, so an edit of it reruns every deck.

A step or a run fails when its log reports an error. A batch run also fails on a non-zero exit status, and `decks/holdout.sp` sets `strict_errorhandling`, so that a sweep that fails to converge ends ngspice with status 1 rather than 0. libngspice returns no status for a failed sweep, so the session judges the log of each command by the same patterns, and also fails when the worker dies, asks to exit, leaves a file unwritten or gives no answer within 1800 s. The bench's error names the cell, the input and the step (`coarse` or `pass N`), and no `dc.json` and no cache entry are written.

| Cache of | Keyed by |
|---|---|
| a batch run | the rendered deck, the text of every file that it includes, `ngspice --version`, the ngspice flags and the text of `spinit` |
| a session | the rendered circuit, the text of every file that it includes, `ngspice --version`, the content of libngspice, the text of `spinit`, the session's set-up commands and the bench's refinement constants |

A session's entry holds its steps in order. A later session is answered from the entry only while it asks for the same steps in the same order. At the first other step it starts ngspice, runs the earlier steps again so that the state matches, and replaces the entry when it ends. Entries are written under a temporary name and renamed into place.

When you interrupt a job with Ctrl-C or stop it with SIGTERM, it kills its ngspice at once rather than waiting for the step to end. It writes no result file and no cache entry, and exits after a message such as `unfurl tran: stopped by SIGINT`, with status 130 after Ctrl-C and 143 after SIGTERM. The session worker also asks the kernel to kill it when its job ends, so a job that is killed with SIGKILL leaves no worker behind.

Each job holds a lock on its run folder from its start until its result file is written. The lock is a `flock` on the file `job.lock` in the folder, which names the process id and the command of the job that holds it. A second job on the same folder, such as one of a second `make` that you start while the first still runs, stops at once with status 2 and a message that names the holder.

    unfurl tran: run folder build/runs/tt_025C_1v80/inv_svt_r2/tran/A_Y is held by process 4242 (unfurl tran tt_025C_1v80/inv_svt_r2 A Y)

The lock is released when its job ends, also with an error or an interrupt, so you run the job again once the holder has ended. ngspice never sees the lock file, because it works in a fresh folder.

| Job | Run folder that it locks |
|---|---|
| `unfurl dc CORNER/CELL` | `build/runs/CORNER/CELL/dc` |
| `unfurl holdout CORNER/CELL` | `build/runs/CORNER/CELL/holdout` |
| `unfurl squarelaw CORNER/CELL` | `build/runs/CORNER/CELL/squarelaw` |
| `unfurl cap CORNER/CELL` | `build/runs/CORNER/CELL/cap` |
| `unfurl tran CORNER/CELL PIN OUTPUT` | `build/runs/CORNER/CELL/tran/PIN_OUTPUT` |

## Bench cost

`make bench-dc` measures, for each pin of `config/sample.toml`, the core-seconds of the bench with an empty cache, of a batch ngspice run that only loads the same circuit, and of that load-only run with the kit's `.lib` line in place of the section's lines. It prints the bench over each load. Each figure is the median of three runs, and every pin must come out at 1.5 or less against the load of its own circuit. The ratio to the `.lib` load is for reading. It is a benchmark and not part of `make test` or CI, and `reports/bench-dc.md` holds the output of the run named in it.

| Figure of the run at b0f2873 | Range over the 13 pins (core-seconds) |
|---|---|
| bench | 0.52 to 2.13 |
| load by the section's lines | 0.28 to 0.94 |
| load by `.lib` | 6.40 to 9.94 |
| bench over the section's load | 1.426 to 3.017 |
| bench over the `.lib` load | 0.079 to 0.268 |

Since the models load by their section's lines, the load no longer hides the bench's own cost, which is the worker's start, the sweeps and the extraction. 11 of the 13 pins are over 1.5, and `signoff/pending` lists them as `miss:bench:dc_load_ratio`.

## Transient bench

`unfurl tran CORNER/CELL PIN OUTPUT` simulates one arc in one ngspice session. The session loads the circuit of `decks/tran.sp` once, so that the models load once for the whole arc, and sets each grid point with `alter` on the instances of the loaded circuit. make runs each arc as a job of its own.

| Figure | Measured as |
|---|---|
| input ramp | a straight ramp whose time between the header's slew thresholds is the index value times `slew_derate_from_library` |
| load | the index value as a capacitor on the output, with nothing subtracted |
| delay | from the input's `input_threshold_pct_*` crossing to the output's `output_threshold_pct_*` crossing |
| transition | the time between `slew_lower_threshold_pct_*` and `slew_upper_threshold_pct_*`, divided by the derate |

Every threshold comes from the corner's kit header, and the measurement is `unfurl_margins.spice.measure`. A run stops four expected output transitions after its ramp ends, guessed from the nearest point already measured. Its output must end within 1% of the supply of its rail. A run that does not is repeated with twice the stop time, at most three times, and then stops the job with an error that names the deck and the point. Each arc is simulated under every side vector of its input, and each table entry is the slowest of them. The arc file records the side vector behind each entry.

Every run starts from the DC operating point of its first input level, as NLDM assumes, so the tables do not model an edge that closely follows an earlier one. A probe described in the architecture (section "Transient bench") let a rise follow a fall in one transient, and the inner node of a series pfet stack then started at 0.85 to 0.90 V instead of 0.48 V, which moved the output-rise tables of a21oi_2 and o22ai_4 by up to 7 ps (10%).

### Grid points by alter

Each point's step sets the loaded circuit by `alter` and then runs its `tran` and `wrdata`. The first line gives the input source its PWL vector, a rest at the start level and a straight ramp to the end level. The second gives the load capacitor `CLOAD` the point's load, and one more line gives the source of each other input its level under the point's side vector. The deck declares a 10 ps rise into 1 fF under the pin's first side vector, and the first point's lines replace those values. `alter` changes the instances of the loaded circuit, so ngspice neither expands the circuit nor evaluates the kit's model parameters again, as it did when the bench set each point by `alterparam` and `reset`. Every `tran` still starts from the DC operating point of the new values. The capacitance bench sets each edge the same way, and the step study runs the bench's own commands.

| Test in `tests/test_tran_alter.py` | Shows |
|---|---|
| `test_inv_2_points_after_others_agree_with_fresh_sessions` | inv_2 A at the fastest slew with the smallest load, the slowest slew with the largest load and an interior point of its committed grid, both edges, each run after the others, agrees within 1e-6 relative with a fresh session that runs the same commands for that point alone |
| `test_a21oi_2_b1_after_a_change_of_side_and_edge_agrees_with_a_fresh_session` | the same for a21oi_2 B1 at a point where the session has just changed the side vector and the edge |
| `test_a_point_after_the_opposite_edge_starts_from_its_rails` | a point set after one of the opposite edge starts with its input and output within 1 mV of their rails |
| `test_an_error_answer_to_an_alter_line_names_the_cell_arc_and_point` | an `Error` in ngspice's answer to an `alter` line stops the arc with the cell, the arc and the point named, and leaves no cache entry |

The two CI runs below ran at the same time on this machine, each from a clean clone with an empty HOME and pinned to four of its eight cores. The one of commit aa8e4d2 set points by `alterparam` and `reset`, and the one of commit 2059542 sets them by `alter`. Every arc made the same runs and kept its grid and worst midpoint. The committed samples moved by at most 4.3e-10 relative, in the last printed digit, because the deck's PWL times are now written as numbers rather than expressions.

| Figure | aa8e4d2 | 2059542 |
|---|---|---|
| stage test-and-sample, core-seconds (wall seconds) | 3,422.3 (1,012) | 1,951.1 (505) |
| transient arcs, core-seconds | 2,842.8 | 1,333.0 |
| o22ai_4, four arcs, core-seconds | 1,942.0 | 934.3 |
| 2-core estimate that CI prints | 32.5 min | 19.3 min |

Each arc took 1.79 (a21oi_2 A2) to 2.55 (a21oi_2 B1) times fewer core-seconds. The run of aa8e4d2 ended about nine minutes later, so it had the machine to itself for the last six minutes of its test-and-sample stage, which if anything favours it.

### Time step

ngspice sets each run's time step by its own truncation-error control, with the trapezoidal method at its default tolerances. The step limit is a 200th of the run's expected output transition and never less than 1 ps. `STEP` in `unfurl_margins.tran.bench` holds this setting, and the session cache key carries every field of it. The pin capacitance runs keep a fixed 1 ps step, because the study bounds delays and transitions only.

The setting is the cheapest that met the bound of the convergence study in `reports/tran-step.md`, which you rerun with `make study-tran-step`. The study runs each candidate over the committed grids of inv_2 A, nand3_1 A, o22ai_4 A1 and inv_hv_r2 A at tt under every side vector, and over the extreme points of the kit grid at every corner, and compares each figure with a reference run at a fixed 0.1 ps step and default tolerances. A candidate passes where every entry lies within 0.1 ps or 0.1% of the reference, whichever is larger, and every run of it ends. That bound is a tenth of the midpoint allowance, so the step cannot decide a refinement. The study counts cost in the time points that ngspice accepts over the tt grids, which come out the same in every run, and gives core-seconds beside them.

| Setting | Worst entry against the bound | Time points over the tt grids | Core-seconds | Saving in time points | Saving in core-seconds |
|---|---|---|---|---|---|
| fixed 1 ps | 0.889 | 2,393,564 | 165.9 | 1.00x | 1.00x |
| trap, a 200th of the transition, at least 1 ps (chosen) | 0.889 | 1,366,767 | 107.8 | 1.75x | 1.54x |
| the same under `chgtol=1e-16` | 0.889 | 1,367,023 | 106.3 | 1.75x | 1.56x |
| trap, a 100th of the transition, at least 1 ps | 1.826 | 936,262 | 81.0 | fails | fails |

The figures come from `make study-tran-step STUDY_JOBS=7` on the tree of commit 2b9addf, in which the bench sets each point by `alter`, while other test runs shared the machine. The study's run on the tree of commit b9fdd61, which set each point by `alterparam` and `reset`, gave the same worst entries and time points, and 199.2 and 154.7 core-seconds for the fixed 1 ps step and the chosen setting. The worst entry of the chosen setting, like that of the fixed 1 ps step, lies where the 1 ps floor sets the step, at the fastest slew and the smallest load. A `chgtol` below the smallest load's charge changed almost nothing, because under this limit the limit still sets most steps. The saving comes from the longer steps of slow output edges. The core-seconds fall less than the time points, because each run also pays for its operating point and the writing and reading of its waveform.

Settings at `reltol=1e-5` failed with "Timestep too small" within the first 4 ps of the ramp of inv_hv_r2 with a 10 ps input, at each of the three 5 V corners, so the reference keeps ngspice's default tolerances.

### Index grids

An arc starts from its entry in `config/grids.toml`, or, where it has none, from the kit's grid of the same hd cell or of the hd cell of the same kind (`sky130_fd_sc_hd__inv_2` for the inverters). After the grid is simulated, the bench simulates the midpoint of every edge between neighbouring grid points. Where bilinear interpolation misses a midpoint by more than half the arc bound, the larger of 2.5% and 1 ps, the midpoint becomes an index value on that edge's axis, and the pass repeats. An axis keeps at most 24 values. An arc that still misses then has the status `miss`. The assembler leaves it out of the library, and `signoff/pending` must name it in a row `miss:arc:CORNER/CELL/PIN_OUTPUT` with its measured error. `unfurl pending --results build/runs`, which CI runs, fails when a missed arc has no such row or a row names an arc that passes.

`make grids` writes the final grid of every built arc to `config/grids.toml`. Commit that file, so that the next run simulates the final grid in one pass. An axis of 24 values guards against a refinement that does not converge, and no built arc comes near it.

`inv_svt_r2`, `sky130_fd_sc_hd__inv_2` and `a21oi_2` B1 had missed their midpoint rule with 12 values per axis, the limit before. The `make all` run on the tree of commit 63c4ac6 refined them again from the kit grid, in three passes each, under the same limit of a 200th of the transition with `chgtol=1e-16`, and `make grids` committed their grids. The table below gives the `make all` run on the tree of commit ea91b5e under the chosen setting, in which every arc started from its committed grid and passed in one pass. Each of the other ten arcs kept its worst midpoint within 0.002 ps of the one that the earlier runs from the kit grid found under a fixed 1 ps step.

| Arc | Corner | Final grid (slews x loads) | Passes from the committed grid | Worst midpoint error | Status |
|---|---|---|---|---|---|
| `inv_hv_r2` A to Y | tt_025C_5v00 | 11 x 11 | 1 | 0.961 ps against 1.000 ps (rise_transition) | pass |
| `inv_svt_r2` A to Y | tt_025C_1v80 | 11 x 15 | 1 | 1.111 ps against 1.114 ps (cell_fall) | pass |
| `sky130_fd_sc_hd__inv_2` A to Y | tt_025C_1v80 | 11 x 14 | 1 | 1.041 ps against 1.051 ps (cell_fall) | pass |
| `sky130_fd_sc_hd__nand3_1` A to Y | tt_025C_1v80 | 11 x 11 | 1 | 0.970 ps against 1.000 ps (cell_fall) | pass |
| `sky130_fd_sc_hd__nand3_1` B to Y | tt_025C_1v80 | 11 x 11 | 1 | 23.245 ps against 28.219 ps (rise_transition) | pass |
| `sky130_fd_sc_hd__nand3_1` C to Y | tt_025C_1v80 | 11 x 10 | 1 | 1.380 ps against 1.492 ps (cell_fall) | pass |
| `sky130_fd_sc_hd__a21oi_2` A1 to Y | tt_025C_1v80 | 11 x 10 | 1 | 1.308 ps against 1.497 ps (cell_fall) | pass |
| `sky130_fd_sc_hd__a21oi_2` A2 to Y | tt_025C_1v80 | 11 x 8 | 1 | 15.691 ps against 15.854 ps (cell_fall) | pass |
| `sky130_fd_sc_hd__a21oi_2` B1 to Y | tt_025C_1v80 | 12 x 13 | 1 | 2.193 ps against 2.571 ps (cell_fall) | pass |
| `sky130_fd_sc_hd__o22ai_4` A1 to Y | tt_025C_1v80 | 9 x 8 | 1 | 1.947 ps against 1.968 ps (cell_fall) | pass |
| `sky130_fd_sc_hd__o22ai_4` A2 to Y | tt_025C_1v80 | 10 x 9 | 1 | 4.182 ps against 4.646 ps (cell_fall) | pass |
| `sky130_fd_sc_hd__o22ai_4` B1 to Y | tt_025C_1v80 | 11 x 9 | 1 | 0.740 ps against 1.000 ps (fall_transition) | pass |
| `sky130_fd_sc_hd__o22ai_4` B2 to Y | tt_025C_1v80 | 11 x 10 | 1 | 1.331 ps against 1.520 ps (cell_fall) | pass |

The three arcs that were refined again needed their extra values at the slowest input slews and small loads, where the delay bends sharply below about 10 fF. Between the samples committed under the fixed 1 ps step (commit 5398bb7) and those that this run wrote, the largest change of an entry on an unchanged grid is 0.048%, a cell_rise of `sky130_fd_sc_hd__nand3_1` C that moved from 1115.30 ps to 1114.77 ps. The three arcs that were refined again have no earlier tables to compare.

A midpoint runs only the side vectors that gave a slowest entry at either end of its edge, in the tables of the edge that it measures. A vector that is slowest at neither end of a short edge is taken not to be the slowest in its middle. Grid points still run every vector, so every table entry is the slowest of all of them. On the committed grids, the `make all` run on the tree of commit 2ad2661 made 855 to 1,392 runs for each arc with three vectors where the `make all` run on the tree of commit bf49ee2, which ran every midpoint under every side vector, made 1,194 to 2,448, and its tables, worst midpoints and missed midpoints came out the same for every arc. That compares the worst and the missed midpoints only. No run has compared every midpoint under both rules.

### Pin capacitance

`unfurl cap CORNER/CELL` runs one batch deck, `decks/cap.sp`, per cell and corner. For each input it holds the other inputs at the pin's first side vector, leaves the output unloaded and drives the pin with a straight ramp of 100 ps between the slew thresholds, up and then down. Each edge sets the PWL vector of every input source by `alter`, so that the models load once for the whole cell. The charge that the pin's source delivers until the output has settled, divided by the supply, gives `rise_capacitance` and `fall_capacitance`, and `capacitance` is their mean. A test compares the figure of `inv_svt_r2` with a hand calculation from the gate areas and overlap capacitances of its two devices in the kit's models.

### Timing in the Liberty

Each output pin carries one `timing ()` group per arc that passed, with `related_pin`, `timing_sense`, `timing_type` and the tables `cell_rise`, `rise_transition`, `cell_fall` and `fall_transition`, and `max_capacitance` at the largest load index. The timing sense comes from the pin's function under each side vector. The tables use the project's templates `unfurl_delay_R_C`, named by their size, whose placeholder indices each table replaces with its own.

Beside `max_capacitance`, which limits the load, the header's `default_max_transition` limits the slew on every pin. It is the kit header's value, 1.5 ns at every corner built today, and every arc's slew index ends there. The assembler refuses a cell whose slew index ends below the limit, and names the table, so that every slew that the library allows lies within its tables. A slew above the limit is a `max_slew` violation in OpenSTA, which still times it by extrapolating past the last slew index. `tests/test_slew_limit.py` checks that every slew that each committed sample and each corner library merged from them allows on a pin lies within the slew index of every arc from that pin. It also times `inv_svt_r2` driving `sky130_fd_sc_hd__inv_2` through 0.32 pF, inside the driver's `max_capacitance`, in OpenSTA with the two samples, and expects the driver's output at a slew of about 2.6 ns to be reported past its limit.

## Liberty toolkit

`unfurl lib` reads, changes and writes Liberty files without a project checkout. It parses with a lark LALR grammar into a tree of groups, attributes and `define` statements, and writes one canonical format in which every number keeps its source text. Each operation reads all of its inputs and does all of its work before it writes, so a refusal prints one line naming the file, line and column or the item at fault, exits with status 2 and leaves the output untouched.

| Command | Does |
|---|---|
| `unfurl lib check FILE...` | parses and writes each file twice, and fails unless the second text equals the first and the first parses back into the same tree |
| `unfurl lib edit IN -o OUT --set PATH VALUE --remove PATH` | sets or removes attributes and groups by path, in the order given |
| `unfurl lib subset IN CELL... -o OUT` | keeps the named cells with the whole header, and only the templates and noise groups that the kept cells use |
| `unfurl lib merge IN... --name NAME -o OUT` | joins the libraries of one corner, which is how make writes `build/lib/CORNER/unfurl_FAMILY__CORNER.lib` |
| `unfurl lib scale IN -o OUT --time-unit 1ps --capacitive-load-unit 1,ff` | converts units exactly in decimal arithmetic |
| `unfurl lib scale IN --pair OTHER --temperature T --name NAME -o OUT` | derates to another temperature between two libraries of one process and voltage |

A path names groups by kind and arguments, such as `cell(sky130_fd_sc_hd__inv_2)/pin(A)/capacitance`. A group with no arguments is written `timing()`, and `[N]` picks the N-th of several matches, such as `pin(Y)/timing()[2]`. A last step without parentheses is an attribute. A value that starts with `(` sets a complex attribute, and the value of a group is its body.

`merge` refuses inputs whose units, thresholds, slew derate or `nom_voltage` differ, and names the attribute and both values. A cell given twice must agree. A library-level `input_voltage` or `output_voltage` group given twice takes the conservative bound of each value, the least `vil`, the greatest `vih`, the greatest `vol` and the least `voh`.

Unit conversion rewrites every time and capacitance figure that the converter knows, and refuses a library that holds a number whose unit it does not know, such as the current tables of the ccsnoise files. Converting ns to ps and back gives the same text. Derating takes the first input's header, grids and texts. The two inputs must agree in process, voltage, units, thresholds and slew derate, and in every text that both hold. The kit's ss files do not hold the same attributes on every pin, so a text that stands in one input only is kept as the first input has it, and the command lists it. Pin capacitance, transition and capacitance limits and leakage are interpolated in temperature like the tables, and any other number that differs is refused. Each table of the second input is brought onto the first input's grid by bilinear interpolation, and then each entry is interpolated linearly in temperature. A target outside -40 to 125 C or outside the pair's span, or a grid point outside the second input's grid, is extrapolated. The command lists every such point, and the output's header says so in `unfurl_extrapolated`. The kit's load grids differ between temperatures, so take the input with the smaller grid first where you can. Derating `sky130_fd_sc_hd__inv_2` to 30 C with `ss_100C_1v60` first extrapolates the last load column from the `ss_n40C_1v60` table, whose last load is 0.546 pF against 0.705 pF.

The round trip is tested on all 18 shipped hd files under `$PDK_ROOT`, the two ccsnoise files among them. The files are read in place and never copied into the repository. `make bench-liberty` parses and writes the hd tt file with the project's parser and with liberty-parser in one process and prints both times and their ratio. It fails unless the project's parser is the faster. `reports/bench-liberty.md` holds the run named in it.

## Cells and corners

The cells are listed in `config/cells.toml` and the corners in `config/corners.toml`. Own cells are named `KIND_FLAVOUR_rRATIO` and use the hd pin names. Their netlists under `netlists/` are written by `unfurl netlist`, which the header line of each file names. The hd cells are simulated from the kit's SPICE netlist as it is.

| Cell | Devices (W/L in um) | Corner |
|---|---|---|
| `inv_svt_r2` | nfet_01v8 0.65/0.15, pfet_01v8_hvt 1.30/0.15 | tt_025C_1v80 |
| `inv_hv_r2` | nfet_g5v0d10v5 1.0/0.5, pfet_g5v0d10v5 2.0/0.5 | tt_025C_5v00 |
| `sky130_fd_sc_hd__inv_2` | the kit's netlist | tt_025C_1v80 |
| `sky130_fd_sc_hd__nand3_1` | the kit's netlist | tt_025C_1v80 |
| `sky130_fd_sc_hd__a21oi_2` | the kit's netlist | tt_025C_1v80 |
| `sky130_fd_sc_hd__o22ai_4` | the kit's netlist | tt_025C_1v80 |

Each cell gives its output's `function`, and a three-state output its `three_state` expression, as the kit's Liberty and Verilog give them. The side vectors of each input are derived from these, so the catalogue lists none. A side vector is an assignment of the other inputs under which the output follows the input, and an input has one for each such assignment, in binary order of the other inputs sorted by name.

| Cell | Function of Y | Input | Side vectors |
|---|---|---|---|
| `sky130_fd_sc_hd__nand3_1` | `(!A) \| (!B) \| (!C)` | A | B=1 C=1 |
| `sky130_fd_sc_hd__a21oi_2` | `(!A1&!B1) \| (!A2&!B1)` | B1 | A1=0 A2=0, A1=0 A2=1, A1=1 A2=0 |
| `sky130_fd_sc_hd__o22ai_4` | `(!B1&!B2) \| (!A1&!A2)` | A1 | A2=0 B1=0 B2=1, A2=0 B1=1 B2=0, A2=0 B1=1 B2=1 |

With a three-state output, a data input is sensitised only where the driver is enabled at both of its levels, and an input that the `three_state` expression reads is sensitised where it turns the driver on and off. ebufn_2's Z has the function `(A)` and reads TE_B only in `three_state`, so A gets the vector TE_B=0 and TE_B gets A=0 and A=1. The catalogue refuses a `side` list, an expression that does not parse or that names a pin that is no input, and an input that neither expression names, and each message names the cell and the pin.

Each 1.8 V corner takes its Liberty header from the kit's hd file of the same name. The header takes `technology`, `capacitive_load_unit`, `delay_model`, the time, voltage, leakage power, current and pulling resistance units, the input, output and slew thresholds, `slew_derate_from_library`, `default_max_transition`, the `nom_*` values and the `operating_conditions` group. It leaves out the kit's other defaults, such as `default_fanout_load` and `default_input_pin_cap`, its `define` statements and its wire loads. The kit ships no 5 V standard-cell Liberty, so a 5 V corner takes the same attributes from the hd header of the same process, except that it writes its own `operating_conditions` and `nom_*` values.

Own cells have no layout, so their area is an estimate. The width is (columns + 2) times (L + 0.31 um), where columns is 1 for an inverter and 2 for a two-input gate and L is the longer channel length. The height is the hd row height of 2.72 um, or Wn + Wp + 1.07 um where that is taller. hd cells take their area from the kit's LEF.

## Checks

`make check` runs the project's own gates on the written libraries.

| Gate | Rule |
|---|---|
| holdout | A separate direct sweep at 0.1 mV finds VM, VIL and VIH again. The worst error of the fit, and of the Liberty's least VIL and greatest VIH, must be within 5% of the holdout value or 10 mV, whichever is larger. |
| pin order | Every pin satisfies VOL < VIL < VM < VIH < VOH. |

Both fail the run when missed. Neither may stand on the pending list. `unfurl pending` refuses a row whose check is one of the accuracy gates below, and CI runs it.

| Key's check | Gate |
|---|---|
| `holdout`, `order`, `timed_paths` | the project's own gates |
| `reference` | signoff's kit median |
| `arcs` | signoff's comparison of the tables with fresh ngspice runs, on and between grid points |
| `rebuilt` | signoff's comparison of a committed Liberty with a fresh build, within 1%, which catches the planted model faults |

One row of these may stand. `NAME:arcs:run` says that a library holds no timing table at all, which is a part not built rather than a missed figure. Rows of signoff's other checks, such as `liberty`, may stand with their reason, and so may the project's `unbuilt:KIND:NAME` rows and its `miss:arc:CORNER/CELL/PIN_OUTPUT` rows of arcs that the assembler left out.

A test that shows a known weakness of the method stays in the suite as a strict expected failure, so that it can neither fail CI nor pass unnoticed, and `signoff/pending` names it beside the part that will mend it.

## Reader fuzz

`make fuzz` runs every reader of the project on mutated copies of its real inputs and counts what the reader does with each, so that you can see which readers let an exception of Python's own through where `unfurl` should print its one-line refusal. It is a tool that you run by hand, and neither `make test` nor CI runs it.

    make fuzz SEED=20261223 COUNT=10000

Each reader starts from real inputs, the committed config, pending list, samples and test cases, and the kit's hd tt header, which it reads from `$PDK_ROOT` and never copies into the repository. Every input is one mutation of these, written into a temporary folder and read as the product reads it, so the checkout's own files are never written. The mutations change, insert and delete bytes, insert a byte 0xff that no UTF-8 text holds, cut the file, repeat, drop and swap lines, and nest TOML and JSON lists, Liberty groups, `!` and brackets past Python's recursion limit. In a TOML or JSON tree they put a value of the wrong type in place of a table, a list or a number, and they write huge and tiny numbers, nan and inf, empty, falling and negative lists, and names that hold a quote or a line break. Each reader draws its inputs from `random.Random` seeded with the seed and the reader's name, so the same seed gives the same inputs and one reader's inputs do not depend on another's.

| Outcome | The reader |
|---|---|
| refused | raised its own error type, such as CatalogueError for `load_cells` |
| accepted | returned |
| crashed | raised any other exception, such as RecursionError, UnicodeDecodeError, a decimal error, KeyError or TypeError |

The command prints a line as each reader starts and ends, writes the table to `reports/fuzz.md` with the seed, the count and the commit, and exits with status 1 when any input crashed. Before its mutations, each reader must accept each of its real inputs, or the run fails, because its counts would mean nothing. A distinct crash is one exception type raised at one line of the product, and a recursion counts at the line where it starts. The shortest input of each distinct crash is saved under `build/fuzz/READER/NUMBER-TYPE/` with its traceback in `crash.json`. To run the reader on it again, for instance after a fix, give its folder. The replay prints the traceback and exits with status 1 while the reader still crashes, and with 0 once it refuses or accepts the input.

    .venv/bin/python -m unfurl_margins.cli fuzz --replay build/fuzz/catalogue.load_cells/1-UnicodeDecodeError

`--reader NAME`, which you can repeat, fuzzes only the named readers.

The committed `reports/fuzz.md` comes from a run of 10,000 inputs per reader at seed 20261223 on commit 26c4118, in which none of the 230,000 inputs crashed a reader.

| Reader | Real inputs | Refusal |
|---|---|---|
| `catalogue.load_cells` | `config/cells.toml` | CatalogueError |
| `catalogue.load_corners` | `config/corners.toml` | CatalogueError |
| `catalogue.load_sample` | `config/sample.toml`, with the checkout's cells and corners | CatalogueError |
| `function.side_vectors` | each output's function in `config/cells.toml`, read with its cell's inputs as `load_cells` reads it | FunctionError |
| `bench.committed_grid` | `config/grids.toml`, asked for its first and last arc | TranError |
| `bench.write_grids` | `config/grids.toml` and a tran result, written back into the folder | TranError |
| `bench.read_final_grid` | two tran results of the test cases | TranError |
| `grid.kit_grid` | two Liberty files of the grid test cases | GridError |
| `pending.check_pending` | `signoff/pending` | PendingError |
| `pending.check_misses` | the four tran results of the kit comparison test case, with a miss row for each arc that missed | PendingError |
| `timing.read_tran` | three tran results, whose timing groups are then written as Liberty | TimingError |
| `timing.read_cap` | two cap results, whose pin capacitance is then built | TimingError |
| `cell.read_dc` | the dc results of two own cells, whose cell group is then written as Liberty | AssemblyError |
| `holdout.read_dc` | two dc results | HoldoutError |
| `holdout.read_liberty_levels` | the noise-level Liberty of the holdout tests | HoldoutError |
| `order.check_library` | that Liberty and a dc result | OrderError |
| `summary.write_reports` | the results of an own and a hd job of the report tests | ReportError |
| `reference.compare_corner` | signoff's `report.json` and csv of the kit comparison test case and its tran results, with the report sections then written | ReportError |
| `liberty.parse_file` | three small Liberty files, each then written again | LibertyError |
| `liberty.read_header` | the kit's hd tt file up to its first cell, closed after one empty cell | LibertyError |
| `liberty.set_at` | seven paths and values of `unfurl lib edit --set`, each set in a small library that is then written | LibertyError |
| `deck.read_columns` | the whole lines of two wrdata files of the tests, decoded with replacement as the runner hands the reader text | DeckError |
| `models.section_cards` | the model library of the section tests, asked for its section `good` | ModelSectionError |

The run of the committed report spent 567 s of wall time on its inputs, in one process on this 8-core machine. The function parser and the Liberty readers take the longest, because some of their inputs nest thousands of groups or brackets.

## Square-law cross-check

`unfurl_margins.analytic` solves the square-law equations of an inverter from Digital Integrated Circuits, chapter 3, section 3.3.2, with channel-length modulation ignored. VIH solves the gain condition of Eq. 3.11 with the current equality of Eq. 3.12, VIL solves Eq. 3.14 with Eq. 3.15, and VM is the input at which both devices are saturated and carry equal currents. You give it kn, kp, VTn, the magnitude of VTp and VDD, and it returns the one root between 0 and VDD at which the assumed device regions hold. An input with no such root is an error. Its tests check the symmetric inverter of the specification against the closed form, VIL = 2.0625 V and VIH = 2.9375 V, and an inverter with kp = 2 kn, and the same with the devices swapped, against a hand calculation.

For each own cell and corner, `unfurl squarelaw CORNER/CELL`, which `make` runs, fits the square law to device currents from ngspice and solves for the levels. The batch deck `decks/squarelaw.sp` holds the output at one rail by a source, so that only the network pulling towards the other rail conducts, and both points are in saturation.

| Figure | Taken from |
|---|---|
| kn, VTn | the pull-down current at gate drives of VDD/2 and VDD, with the output held at VDD |
| kp, VTp | the pull-up current at the same gate drives, with the output held at 0 V |
| VM, VIL, VIH | the solver, given those four figures |

The cell report lists these beside the bench's levels with their difference, and the summary lists the differences. They are figures for reading and not a gate. Where a fit gives a threshold of the wrong sign, the square law of an enhancement device does not describe that network at these drives, and the report gives that reason in place of the levels. This holds for `inv_hv_r2` at tt_025C_5v00, whose current grows far less between half and full drive than the square law allows, and `signoff/pending` lists it. A series stack is not one square-law device either. On a NAND2 of ideal level 1 devices in the tests, the fit for the lower input B gives a threshold below zero, so that input has no estimate.

The DC bench's extraction is tested on the square-law curve of the symmetric inverter, and refined from its coarse estimates it finds VIL and VIH within 1 mV of the closed form. That test also catches the planted fault of a halved gain target. The whole bench, coarse stage included, fails on that curve, because the curve steps at VM between two coarse samples and the coarse spline rings beside the step. That test is a listed miss until the coarse stage brackets its roots on the samples themselves.

## Delay and transition measurement

`unfurl_margins.spice.measure` measures the delay and the transition of sampled waveforms for the transient bench. Delay runs from the input's crossing of `input_threshold_pct_*` to the output's crossing of `output_threshold_pct_*`. Transition is the time between `slew_lower_threshold_pct_*` and `slew_upper_threshold_pct_*` divided by `slew_derate_from_library`. Every threshold is read from the corner's Liberty header, and each level lies between the rails that you give, not between the waveform's own extremes. A waveform must cross each level once, in the edge's direction, or the measurement fails. Its tests play the RC net of Example 3.3 (10 kOhm and 100 fF) back in ngspice and find the 50% delay at ln 2 RC, the 10 to 90% transition at ln 9 RC and the 20 to 80% transition at ln 4 RC, each within 0.5%. With the rise and fall thresholds swapped, they miss.

## Sign-off

The project needs the installed `signoff` command, which judges the written libraries. Run it from the project's root on each configuration.

    signoff run signoff/own-sample.toml
    signoff run signoff/hv-sample.toml
    signoff run signoff/hd-sample.toml

Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending` with its reason. signoff judges only what a library holds, so an arc that the assembler left out does not fail it. Such an arc stands in `signoff/pending` as a `miss:arc` row, and a configuration can end in SIGNOFF PASS while the list still keeps the release back. That file also lists every cell, corner, arc type, check and fault of the specification that is not built yet, under keys of the form `unbuilt:KIND:NAME`. No release is cut while it holds a row.

After `signoff run signoff/hd-sample.toml`, run `make report` to add the kit comparison to the reports under `build/report/`. The gate is signoff's reference check, the median error of delays and slews against the kit's tables, and the report only breaks signoff's table of compared entries, `build/signoff/hd-sample/models/reference.CORNER.csv`, down by cell. The error of an entry is |own - kit| / kit, and each hd cell's report gives the median of its delay entries and of its slew entries for each arc and for the cell. It also names the worst arc, the one of greatest median error, with that arc's worst entry and the side vector that gave it. The summary gives one row per hd cell and quotes signoff's corner median from `report.json`, which the report never computes itself. The report fails when an entry's own value is not the value of the arc's tran result, because the csv then comes from another build. CI runs `make report` after the three signoff runs, so its log holds one line per hd cell. A cell that signoff compared nothing of, such as one whose only arc is left out of the library, gets a sentence in place of figures. Without a signoff run, `make` writes the reports without the comparison.

The CI configurations plant these faults, each a patch under `tests/faults/` that signoff applies to a copy of the project.

| Fault | Patch | Caught by |
|---|---|---|
| VIL and VIH swapped in the Liberty | `vil_vih_swapped.patch` | the holdout and the pin-order check of `inv_svt_r2` |
| gain target of the fit halved | `gain_target_half.patch` | the holdout of `inv_hv_r2` and the extraction test on the square-law curve |
| input ramp spread over the whole swing | `ramp_full_swing.patch` | signoff's arcs check of `inv_hv_r2` |
| pin capacitance over twice the swing | `capacitance_half.patch` | signoff's arcs check of `inv_svt_r2` and the hand calculation of its capacitance |
| midpoint allowance of the whole arc bound | `midpoint_allowance_whole_bound.patch` | the allowance tests of `tests/test_tran_grid.py` |
| merge takes the greatest `vil` | `merge_greatest.patch` | the merge tests of unequal values in both orders, on the value |

Each CI configuration has a `[[rebuilt]]` entry that compares the committed Liberty of its sample cell, under `samples/`, with the fresh build. `make samples` writes those files from `build/cells/`, with a first line that names their generator. Run it after a change that moves a figure on purpose, and commit the result.

## Continuous integration

`.ci/run` installs what it needs, runs `make test` beside the fresh characterisation of the sample with one make job for each core of the machine, runs `make check` and the three signoff configurations, and prints the pending list, matched with the built arcs. The tests share a stage with the sample because pytest runs on one core. CI prints the core-seconds and wall time of each stage at the end, and `make report` adds the kit comparison after signoff.

Beside the stage sums CI prints the wall time that a 2-core machine would need, against the budget of 50 minutes. It counts half the core-seconds of the parallel stage, and for every other stage its wall time or half its core-seconds, whichever is more.
