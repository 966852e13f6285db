Design review findings
======================

This page lists the faults that the design review found in the plan, and the cases of the second review, with what the project does about each. A finding whose part is not built yet points at its row in ``signoff/pending``. Test names refer to files under ``tests/``.

Probe and first review
----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - What goes wrong
     - Severity
     - What the project does
     - Covered by
   * - P1
     - At ngspice's default DC tolerances the numerical gain of a 0.1 mV sweep is noisy by about 0.5 near the rails, so a search for gain -1 finds false crossings at low input voltages.
     - high
     - The DC deck sets ``reltol=1e-6`` and ``vntol=1e-9`` for the fit and the holdout sweeps.
     - ``test_dc_sweeps.py`` requires exactly two -1 crossings on real coarse and 0.1 mV sweeps of ``inv_svt_r2`` and ``inv_hv_r2`` at tt. A probe at ngspice-45's default tolerances also gave two crossings on both cells, with the gain jumping by up to 0.45 between neighbouring points against 0.09 at the project's tolerances, so the false crossings did not reproduce with the present netlists.
   * - P2
     - Changing the gain target from -1 to -0.5 moves VIL of the 1.8 V inverter by less than its holdout allowance, so the 1.8 V holdout alone misses the fault. With ``tests/faults/gain_target_half.patch`` applied, the holdout of ``inv_svt_r2`` gave a worst error of 30.16 mV against 35.381 mV allowed and passed.
     - high
     - The fault is caught by the holdout of ``inv_hv_r2`` at tt_025C_5v00. In the same run its worst error was 533.28 mV against 92.351 mV allowed.
     - The ``[[fault]]`` entry in ``signoff/hv-sample.toml``. The second catch, on the square-law VTC, comes with the analytic cross-check (``unbuilt:fault:gain_target_half_square_law``).
   * - R1
     - Discarding the first gain crossing of a sweep throws VIL away once the tolerances are tight, so every pin fails.
     - high
     - VIL and VIH are the crossings nearest VM on each side. Another crossing between the chosen one and its rail is an error.
     - ``test_dc_extract.py`` (nearest crossings in either order, a second crossing on each side) and ``test_dc_sweeps.py`` on ``inv_svt_r2`` and ``inv_hv_r2``.
   * - R2
     - A non-inverting sweep meets Vout = Vin at both rails as well as at its threshold, so taking the first sign change gives VM = 0.
     - high
     - VM is the zero of Vout - Vin where the gain magnitude exceeds 1, in the fit and in the holdout. The spline never extrapolates.
     - ``test_buffer_meeting_both_rails_takes_the_regenerative_zero`` and the buffer case of ``test_dc_holdout.py``, both on synthetic curves. The ebufn_2 sweep itself waits for that cell (``unbuilt:cell:sky130_fd_sc_hd__ebufn_2``).
   * - R3
     - With the driver of ebufn_2 off, Z floats, and the disable arc under a capacitive load never crosses 50%.
     - high
     - Not built yet. The rule for the pull on Z and the 10% departure is kept in the pending rows.
     - ``unbuilt:cell:sky130_fd_sc_hd__ebufn_2`` and ``unbuilt:arc:three_state_disable``.
   * - R4
     - One configuration for both CI and release cannot carry one pending list.
     - high
     - The CI configurations list exactly the cells and corners that CI builds. Parts not built yet use the project's own ``unbuilt:KIND:NAME`` keys.
     - ``.ci/run`` runs the three sample configurations. The release configurations are ``unbuilt:config:*`` rows.
   * - R5
     - Blending two temperature tables entry by entry is wrong where their load grids differ.
     - medium
     - ``unfurl lib scale --pair`` brings each table of the second input onto the first input's grid by bilinear interpolation and then interpolates each entry linearly in temperature. A point outside either grid, or a target outside -40 to 125 C or outside the pair's span, is listed by the command and marked in the header attribute ``unfurl_extrapolated``.
     - ``test_liberty_scale.py`` on the kit's ss pair of ``sky130_fd_sc_hd__inv_2`` at 30 C, with one entry worked by hand and the last load column reported as extrapolated when ``ss_100C_1v60`` comes first. ``test_derated_own_tables_meet_the_arc_bound_at_30_c`` derates the project's own ngspice tables of inv_2 at -40 C and 100 C to 30 C and holds the result to the arc bound against ngspice at 30 C. Its worst entry was rise_transition, 2.299 ps above ngspice against 2.545 ps allowed. The same comparison on the kit's pair is a listed miss (``miss:test:test_derated_inv_2_agrees_with_ngspice_at_30_c``), because the kit's own ss cell_fall already lies 22.7% and 27.8% above ngspice at the two ends.
   * - R6
     - OpenSTA adds Z's own pin capacitance of ebufn_2 to the net load.
     - medium
     - Not built yet.
     - ``unbuilt:cell:sky130_fd_sc_hd__ebufn_2``.
   * - R7
     - The first CI sample would take about 65 minutes on two cores.
     - high
     - Every job prints its core-seconds and ``.ci/run`` prints the sum of each stage.
     - The stage table at the end of each CI log.
   * - R8
     - A table entry takes the slowest side vector, but a timed path may hold another side state.
     - high
     - Not built yet.
     - ``unbuilt:check:timed_paths``.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 27 27

   * - Case
     - What goes wrong
     - What the project does
     - Covered by
   * - 1
     - A subset that keeps only the cells, the header and the templates loses the library-level ``input_voltage``, ``output_voltage`` and ``voltage_map`` groups that the kept pins refer to.
     - ``unfurl lib subset`` keeps the whole header, ``voltage_map`` included, and keeps each template and each ``input_voltage`` or ``output_voltage`` group that a kept cell or header group names. A name that the library does not define is an error.
     - ``test_liberty_subset.py``, on a case library for each choice of its three cells, and on ``sky130_fd_sc_hd__inv_2`` and ``sky130_fd_sc_hd__nand3_1`` of the kit's tt file, whose subset OpenSTA reads with no warning.
   * - 2
     - Refining the index grids in CI multiplies the transient work and takes CI past 60 minutes.
     - ``make grids`` writes the final grid of every built arc to ``config/grids.toml``, which is committed. Each arc starts from its entry there, so CI simulates the final grid and its midpoints once and refines only where a midpoint still misses.
     - ``test_tran_bench.py``: ``test_grids_are_written_and_read_back`` and ``test_refinement_adds_the_missed_midpoint_and_passes``. In the CI run of commit e603578 every arc ended after one pass.
   * - 3
     - A rule that lets any failing signoff item be listed would let a missed accuracy gate stand on the pending list.
     - ``unfurl pending`` refuses a list with a key of the kit median (``reference``), of the arc comparison (``arcs``, except the ``run`` item of a library with no tables at all) or of an own gate, and CI runs it.
     - ``test_pending.py``.

Review of the landed DC method
------------------------------

A review of the DC method as it landed ran mutants of the code against the full test suite and probed the runner. It found no wrong figure, but every case below needed a change. The mutant rows were run again after the change, each on a copy of the tree with the DC test files (``test_dc_bench.py``, ``test_dc_extract.py``, ``test_dc_holdout.py`` and ``test_dc_sweeps.py``).

.. list-table::
   :header-rows: 1
   :widths: 6 40 27 27

   * - Case
     - What goes wrong
     - What the project does
     - Covered by
   * - 1
     - Removing every call that sets the side inputs leaves the suite passing.
     - The bench and the holdout build their input sources and ``alter`` lines with one pair of functions in ``spice/deck.py``. The stand-in runner now reads each source's level from its element line, as ngspice does.
     - ``test_each_side_vector_gets_its_own_levels`` (three vectors of a21oi's B1, as listed and reversed) and ``test_each_deck_sets_every_side_input``. With the calls removed, these three fail.
   * - 2
     - Keeping the coarse VM, or swapping VOL and VOH of an inverting sweep, leaves the suite passing. A test of NML restated its own definition.
     - The extraction and bench tests assert VM, VOL, VOH, NML and NMH against the curve's closed form. The bench test's curve is steep enough that the coarse spline misses VM by 14 to 25 uV against 2 uV allowed.
     - ``test_inverting_curve_matches_closed_form``, ``test_refinement_of_a_still_curve_converges`` and ``test_each_side_vector_gets_its_own_levels``. The coarse-VM mutant fails two tests and the swapped levels fail four.
   * - 3
     - A side vector that leaves out an input is read as ground in one place and ends in a bare ``KeyError`` in another.
     - The catalogue now derives every vector from the function, so each one gives 0 or 1 to exactly the other inputs, once, and a hand-written ``side`` list is refused. The bench and the holdout still refuse a missing level with an error naming the cell, pin and vector.
     - ``test_function.py`` (the derived vectors against a brute-force truth table), ``test_catalogue.py``, ``test_vector_without_a_side_input_fails_naming_it`` and ``test_run_holdout_of_a_vector_without_a_side_input_fails_naming_it``.
   * - 4
     - With ``temp`` changed from 25 to 85 in ``config/corners.toml``, ``make -n all`` reran only the rules and the report.
     - The run rules depend on the corners, the catalogue, the decks, the method's Python files and ngspice. The generated ``build/sample.mk`` adds each process's kit model files, the hd netlist, and the kit header and LEF that assembly reads.
     - ``test_make_rules.py``, one case for each kind of edit.
   * - 5
     - A ``.spiceinit`` with ``option gmin=1e-7`` in HOME moved the coarse Vout of ``inv_svt_r2`` by 11 mV without changing the cache key.
     - ngspice runs with ``-n``, and the flags are part of the cache key.
     - ``test_spiceinit_leaves_the_dc_figures_unchanged`` (a batch sweep of the holdout deck, the file in HOME and in the run folder) and ``test_spiceinit_is_kept_out_of_a_run``. The bench's sessions are row F5 of the third review.
   * - 6
     - Raising the regenerative limit from 1 to 3, or the swing limit from VDD/2 to 0.9 VDD, leaves the suite passing.
     - No change to the method. Each limit has a case just past it on both sides.
     - ``test_zero_just_steeper_than_unity_is_regenerative``, ``test_zero_just_flatter_than_unity_is_not_regenerative``, ``test_swing_just_over_half_of_vdd_gives_its_sense`` and ``test_swing_just_under_half_of_vdd_fails``. Each mutant fails two tests.
   * - 7
     - The pin-order check and the holdout reader took a quoted number or a boolean in ``dc.json`` as a level.
     - Both refuse any level that is not a finite number, as the assembler does, in ``dc.json`` and in the Liberty.
     - ``test_dc_with_a_level_of_another_type_fails``, ``test_library_with_a_level_that_is_not_a_finite_number_fails``, ``test_read_dc_refuses_a_figure_of_another_type`` and ``test_read_liberty_levels_refuses_a_level_that_is_not_a_finite_number``.
   * - 8
     - ``unfurl pending`` accepted signoff's ``rebuilt`` key.
     - ``rebuilt`` is refused with the other accuracy gates, and the README lists every refused key.
     - ``test_gate_keys_are_refused``.
   * - 9
     - A library with a cell or pin given twice was judged against one result. Noise levels were rounded to the nearest microvolt, which can widen a margin. The report took a worst holdout item that none of its items matched. Side vectors were printed as Python dictionaries.
     - The pin-order check and the holdout reader refuse repeated names. VIL and VOH round down and VIH and VOL round up. The summary refuses a worst item outside the items. Side vectors print as ``A2=1 B1=0``.
     - ``test_library_with_a_cell_or_pin_given_twice_fails``, ``test_levels_round_towards_the_narrower_margin``, ``test_summary_refuses_a_worst_item_outside_the_items`` and ``test_cell_report_lists_every_side_vector``.
   * - 10
     - Which failures ngspice-45 ends with a non-zero status was not known.
     - The runner judges the status and the log. The batch deck, now ``decks/holdout.sp``, sets ``strict_errorhandling``, which gives status 1 after a sweep that fails to converge or a singular matrix. A garbled element line, an unknown command and a ``wrdata`` of an unknown vector still end with status 0, so the log patterns stay.
     - ``test_failed_run_fails_naming_the_deck`` (eight kinds, with and without ``strict_errorhandling``), ``test_missing_file_fails_before_and_inside_ngspice`` and ``test_holdout_template_ends_a_failed_sweep_with_status_1``.

Third review
------------

Rows of the third review are added here with the part that each concerns. F1 to F4 belong to the transient bench and to the ebufn_2 and mux2i_1 cells, which are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 40 27 27

   * - Case
     - What goes wrong
     - What the project does
     - Covered by
   * - F5
     - The shared library reads a ``.spiceinit`` in its working folder, and ``ngSpice_nospiceinit()``, called before ``ngSpice_Init()`` as its header asks, crashes ngspice-45 with a segmentation fault. When the bench landed in one session per input, a probe found that libngspice-45 reads no ``.spiceinit`` in HOME. When its working folder holds none, it reads the one in the home folder that the account database names, whatever HOME says. With ``option gmin=1e-7`` there, the bench of ``inv_svt_r2`` moved VIL by 0.89 mV and VOH by 0.57 mV under the same cache key.
     - The call is never made, and batch runs use ``-n``. Each session's worker starts in a fresh folder that holds only an empty ``.spiceinit``, with HOME set to an empty folder and ``SPICE_USERINIT_DIR`` removed. ngspice then reads the empty file and stops looking.
     - ``test_dc_bench_session.py``: ``test_spiceinit_leaves_the_bench_figures_unchanged`` (the file in the run folder, HOME, ``SPICE_USERINIT_DIR`` and the caller's working folder) and ``test_spiceinit_of_the_account_home_leaves_the_bench_figures_unchanged``, which runs the bench in a user namespace whose account database names a home holding the file. Without the empty file the second test fails with the figures above. ``test_worker_started_by_hand_reads_spiceinit`` shows where libngspice-45 looks, and ``test_session_reads_no_spiceinit`` in ``test_spice_session.py`` covers the divider.

Fourth review
-------------

The fourth review compared the kit's models loaded by the lines of their section with ``.lib FILE SECTION``, in rows G1 and G2. A review of the landed code planted mutants in the product code and read the runner and the make rules, in rows L1 to L3.

.. list-table::
   :header-rows: 1
   :widths: 6 40 27 27

   * - Case
     - What goes wrong
     - What the project does
     - Covered by
   * - G1
     - ngspice-45 looks for a relative include in its working folder before the including file's folder, and the kit's files include about 105 files by relative names such as ``all.spice``. A decoy ``all.spice`` in the run folder was read in place of the kit's. While building the fix, two more routes showed up. A libngspice session looks in the folder of the deck that it sources, which was the run folder, so the decoy reached the DC and transient benches too. And ngspice-45 also looks in the folder of a file that the deck included earlier, so a decoy beside a netlist that is included before the kit's models reaches the run.
     - Every batch run works in a fresh folder that holds only its deck, and its log and named outputs are copied back to the run folder. Every session's worker sources a copy of the deck in its own fresh folder, beside an empty ``.spiceinit``. A deck that includes a file by a relative path is refused, because the fresh folder would resolve it otherwise than the cache key. Every deck template loads the kit's models before any other include.
     - ``test_spice_models.py``: ``test_decoy_in_the_working_folder_reaches_ngspice`` shows the hazard, ``test_decoy_in_the_run_folder_never_reaches_the_runner`` and ``test_decoy_in_the_run_folder_never_reaches_a_session`` show the figures unchanged with the decoy in the run folder, ``test_decoy_beside_an_earlier_include_reaches_ngspice`` shows why the models come first, and ``test_every_deck_template_loads_the_models_before_any_other_include`` and ``test_runner_refuses_a_relative_include`` hold the rules. ``test_each_run_works_in_its_own_folder`` in ``test_spice_runner.py`` checks that ngspice's folder holds only the deck.
   * - G2
     - Read literally, a rule that every line of a section other than ``.param`` and ``.include`` is an error rejects every corner, because each section holds blank lines and ``*`` comments.
     - ``unfurl_margins.spice.models`` skips blank and comment lines. Any other card, a continued card, a nested ``.lib``, an include of a missing file, a section that ends under another name or never ends, a section that the file does not hold and a missing file are errors that name the file and the section.
     - ``test_kit_section_gives_its_params_and_absolute_includes`` on the kit's tt, ss and ff sections, ``test_refused_section_names_the_file_and_the_section`` on each refused card of ``tests/cases/models/sections.lib``, and ``test_missing_library_file_names_the_file_and_the_section``. ``test_section_lines_sweep_byte_identical_to_lib`` gives byte-identical sweeps through ``.lib`` and through the section's lines for an svt, an lvt and an hv inverter at the three corners of each supply, and ``test_section_lines_sweep_byte_identical_to_lib_in_a_session`` does so once at tt in a session.
   * - L1
     - 32 of 35 mutants planted in the product code were caught. The measurement tests could not see swapped input thresholds or swapped output thresholds, because every case header gave 50% for both rise and fall. Planting ``input_threshold_pct_rise`` in place of ``_fall`` in ``spice/measure.py``, or the same for the output pair, left every test passing.
     - A case header, ``tests/cases/measure/split_thresholds.lib``, gives 40% and 60% to the input pair and 30% and 60% to the output pair, so that a swap of either pair moves every delay.
     - ``test_delay_takes_each_edge_its_own_thresholds`` (four edge pairs on ramps worked by hand, and the shift of each swapped pair) and ``test_rc_net_with_split_output_thresholds`` (the RC net of Example 3.3 in ngspice). Each of the four swaps of ``Thresholds.from_header`` was planted on a copy of the module and failed four to six of these cases.
   * - L2
     - An edit of a device size in ``config/cells.toml`` reran every job, but on the old netlist until ``make netlists`` ran, so the written library described devices that the catalogue no longer held.
     - Every job of an own cell compares its committed netlist with what the generator writes from the catalogue, and stops with a message that names the netlist and asks for ``make netlists``.
     - ``test_job_on_a_netlist_behind_a_width_edit_fails`` (each of the six job commands after a width edit), ``test_current_netlist_refuses_a_netlist_behind_a_width_edit`` and ``test_make_netlists_brings_the_netlist_to_the_width_edit`` in ``test_netlist.py``.
   * - L3
     - The cache keys held ``ngspice --version`` and libngspice, but not the installation's start-up file ``spinit``, which ngspice reads even with ``-n``. An edit of it reused old results.
     - The runner and the sessions find ``spinit`` as ngspice does (``SPICE_SCRIPTS``, then ``SPICE_LIB_DIR``, then the installation), put its text into every key and pass its folder to ngspice as ``SPICE_SCRIPTS``, so the file hashed is the file read.
     - ``test_edited_spinit_reaches_ngspice_and_misses_the_runner_cache``, ``test_edited_spinit_reaches_a_session_and_misses_its_cache`` and ``test_missing_spinit_is_named`` in ``test_spice_models.py``.

Fifth review
------------

The fifth review covered the change from a fixed 1 ps transient step to a step control chosen by a convergence study, the limit of index values per axis, and the rule that every run starts from the DC operating point.

.. list-table::
   :header-rows: 1
   :widths: 6 40 27 27

   * - Case
     - What goes wrong
     - What the project does
     - Covered by
   * - H1
     - Under ngspice's default ``chgtol`` of 1e-14 C, more than the whole charge of a 0.5 fF load, the step limit alone sets the step, so a limit of a 400th of the run saved only 2.0 times over o22ai_4 A1's committed grid, and the CI sample of the plan would not fit 50 minutes on two cores.
     - ``make study-tran-step`` compares candidates at default tolerances and with ``chgtol=1e-16`` and ``1e-17``, trap and gear, and limits tied to the expected output transition, and counts their time points and core-seconds over whole grids. The bench takes the cheapest that passes, a 200th of the expected transition and at least 1 ps at default tolerances, which took 1.75 times fewer time points and 1.29 times fewer core-seconds over the study's tt grids. The same limit under ``chgtol=1e-16`` took 256 more time points, so under this limit ``chgtol`` no longer matters, and the saving is less than the plan hoped. ``.ci/run`` prints the wall time that a 2-core machine would need beside its stage sums.
     - ``reports/tran-step.md``, ``test_bench_takes_the_setting_that_the_committed_study_chose`` and ``test_each_step_control_field_is_in_the_settings``, and the CI summary's line of the 2-core wall time.
   * - H2
     - At ss_100C_1v60 inv_2 and inv_svt_r2 need at least 17 load values, so a limit of 16 would leave inv_2 out of a CI configuration.
     - The limit is 24 values per axis. inv_2 A, inv_svt_r2 A and a21oi_2 B1 were refined from the kit grid at tt under it. No arc is built at ss_100C_1v60 yet, so the refinement there is not run.
     - ``test_module_constants``, ``test_garbled_committed_grids_are_refused`` (25 values), ``test_an_arc_that_still_misses_with_full_axes_is_a_miss``, and the ``make all`` run given in the README. The run at ss_100C_1v60 stays on the pending list as ``unbuilt:corner:ss_100C_1v60``.
   * - H3
     - A reference at ``reltol=1e-5`` stops with "Timestep too small" at the ramp start of inv_hv_r2 with a falling 10 ps input at its largest load.
     - The reference is a fixed step limit of 0.1 ps at default tolerances. The study keeps a candidate's failed run as a finding and never chooses that candidate.
     - ``test_reference_runs_at_the_falling_10_ps_input_of_inv_hv_r2`` and ``test_compare_keeps_a_failed_candidate_job_and_refuses_a_failed_reference``. In the study both candidates at ``reltol=1e-5`` failed on inv_hv_r2 at all three 5 V corners.
   * - H4
     - At the slowest slew and the smallest load a share of the long input ramp is too coarse for the fast output edge, and a run repeated for settling doubles its step.
     - The step limit follows the expected output transition, so a repeated run keeps its step. The study runs each corner's extreme points, and runs the slowest slew again with twice its stop time.
     - The study's tables of the extreme points at every corner, and ``test_chosen_step_meets_the_bound_at_the_slowest_slew_and_smallest_load_of_inv_2``.

Sixth review
------------

The sixth review fed every reader of the project with mutated input, planted 40 mutants in the newest modules and walked the layout. Rows J1 to J4 give what it found and where the project now stands. ``reports/fuzz.md`` holds the counts of ``make fuzz`` from the run that it names.

.. list-table::
   :header-rows: 1
   :widths: 6 40 27 27

   * - Case
     - What goes wrong
     - What the project does
     - Covered by
   * - J1
     - 18 of 19 reader entry points let an exception of Python's own escape on mutated input, so ``unfurl`` printed a traceback rather than its one-line refusal. A file that is not UTF-8, TOML or JSON nested past the recursion limit, a table or value of the wrong type, a number past a float and a name holding a quote or a line break each reached a crash. Some bad values were read instead of refused, among them ``temp = nan``, ``own_conditions = "false"``, a capacitive load unit of 1e-1000030 pF read as 0, and an arc status of ``"mis"`` or null, which ``check_misses`` counted as a passing arc and so would have dropped a miss row from the gate.
     - Every TOML and JSON file goes through ``unfurl_margins.reading``, which refuses bytes that are not UTF-8, deep nesting and an integer of over 4300 digits with the caller's own error type and the file's name. The catalogue, corner and sample lists check the type of every table and value, refuse nan and inf, take only true or false for ``own_conditions``, and take names of letters, digits and underscores only, so that ``grids.toml`` can always carry them. ``grids.toml`` and tran results are read by one checked reader, and an arc status must be ``pass`` or ``miss``. A Liberty number that a float can't hold is refused where it is read. The Liberty writer and the ``--set`` check walk nested groups with a stack, and a table point whose interval overflows a float is read again in exact fractions. The command lists ``TimingError`` and ``FunctionError`` among the errors that stop it with one line.
     - ``test_readers.py`` (each class of input on each reader, and a good file of each), ``test_decimal_refuses_what_a_float_cannot_hold``, ``test_capacitive_load_unit_beyond_a_float_is_refused``, ``test_entry_beyond_a_float_is_refused``, ``test_number_beyond_a_float_is_refused`` in the header, merge and edit tests, ``test_number_beyond_a_float_is_refused_by_the_converter``, ``test_case_grid_refuses_an_index_value_beyond_a_float``, ``test_groups_nested_past_the_recursion_limit_are_written``, ``test_group_body_nested_past_the_recursion_limit_is_checked``, ``test_interpolate_reads_an_interval_past_a_float_exactly`` and ``test_interpolate_refuses_a_value_past_a_float``. ``make fuzz`` counts the inputs that each of 23 readers refuses, accepts and crashes on, and ``reports/fuzz.md`` gives the run.
   * - J2
     - The function parser read ``A&B^C`` as ``(A&B)^C``. The Liberty Reference Manual (the function attribute) binds inversion first, then XOR, then AND, then OR, and OpenSTA on this machine reads the string as ``A*(B^C)``. A function of 989 ``!`` or 198 nested brackets escaped as RecursionError.
     - The parser orders its tokens with a stack in the manual's precedence, so it does not recurse. A deep function that is well formed is read, and a deep garbled one is refused with FunctionError. No hd function of the specification uses ``^``, so no written library changed.
     - ``test_precedence_puts_not_over_xor_over_and_over_or``, ``test_xor_binds_before_and`` and ``test_or_binds_last`` by truth table on strings where the two readings differ, and ``test_deep_inversions_and_brackets_are_read`` and ``test_deep_garbled_functions_are_refused`` at 198 and 989 levels and at twice the recursion limit.
   * - J3
     - 40 mutants were planted (seed 20261223). 29 were caught, 3 were equivalent, and 8 survived every test.
     - Each survivor has a test that fails on it. Each test was run with its mutant in the module, and failed there.
     - ``test_the_result_names_a_combinational_arc`` (``timing_type``), ``test_a_growing_load_stretches_the_stop_time_and_needs_no_repeat`` (the expected transition scaled by ``min(1, ratio)``, by ``max(1, ratio)`` and by the inverse ratio), ``test_defines_of_one_name_for_two_groups_are_both_kept``, ``test_sibling_groups_that_share_a_key_pair_in_source_order``, ``test_complex_value_with_a_blank_before_its_parenthesis_is_set`` with ``test_edit_sets_a_complex_value_with_a_blank_before_its_parenthesis``, ``test_start_limit`` at the 1% allowance, and ``test_duplicate_message_names_the_cell_held_twice``.
   * - J4
     - Liberty units were read in five places, and ``report/reference.py`` and ``report/summary.py`` imported each other.
     - ``liberty/header.py`` reads ``time_unit`` and ``capacitive_load_unit`` once, as exact sizes in seconds and farads, and refuses a unit that is not one of Liberty's. The converter, the command, the kit grid reader and the assembler take those sizes. ``ReportError`` moved to ``report/error.py``, so that only the summary imports the reference.
     - ``test_header_sizes_its_units``, ``test_kit_header_units_are_1ns_and_1pf`` on every hd file of the kit, ``test_library_units_take_the_header_sizes``, ``test_each_report_module_imports_alone_in_a_fresh_interpreter`` and ``test_no_circle_of_imports_holds_a_report_module``.

Seventh review
--------------

The seventh review replayed the commands that the transient bench sends to ngspice, planted 40 mutants (seed 20261224) in the modules changed since 410917a, and interrupted a parallel ``make``. Rows M1 to M3 give what it found and what the project does now.

.. list-table::
   :header-rows: 1
   :widths: 6 40 27 27

   * - Case
     - What goes wrong
     - What the project does
     - Covered by
   * - M1
     - Every grid point of the transient bench and every edge of the capacitance bench was set by ``alterparam`` lines and ``reset``. ``reset`` makes ngspice expand the circuit and evaluate the kit's model parameters again, which was more than half of each run's cost in a replay of the CI run's commands.
     - Each point sets the input source's PWL vector, the load capacitor and each side source with ``alter`` on the loaded circuit, and runs its ``tran`` with no ``reset``. Every ``tran`` still starts from the DC operating point of the new values. The capacitance deck sets the PWL vector of every input the same way. The step study runs the bench's own commands, so its time points and core-seconds stand for what the bench does.
     - ``test_inv_2_points_after_others_agree_with_fresh_sessions`` and ``test_a21oi_2_b1_after_a_change_of_side_and_edge_agrees_with_a_fresh_session`` (within 1e-6 relative of a fresh session that runs the point alone, with the same commands), ``test_a_point_after_the_opposite_edge_starts_from_its_rails``, ``test_an_error_answer_to_an_alter_line_names_the_cell_arc_and_point`` and ``test_deck_holds_the_other_input_at_its_side_level``.
   * - M2
     - 32 of the 40 mutants were caught, one was equivalent, and 7 survived every test: the study's bench ignoring its step control or its stop scale, the doubled stop of the extreme jobs changed to four times, the finite check of an interpolated value removed, ``read_toml`` catching only ``TOMLDecodeError``, the capacitance factor's pair check removed, and a csv index of 19 digits accepted by the position reader.
     - Each survivor has a test that fails on it. Each test was run once with its mutant in the module, and failed there. The pair check of ``_capacitance_factor`` only decides which message refuses a bad pair, because the unit reader refuses the same pairs after it, so its test pins the message.
     - ``test_study_bench_runs_under_its_own_step_control``, ``test_study_bench_scales_the_stop_time_of_a_doubled_job``, ``test_extreme_jobs_run_the_smallest_load_again_at_twice_the_stop_time``, ``test_interpolate_refuses_an_extrapolation_past_a_float``, ``test_read_toml_refuses_an_integer_past_the_digits_that_python_reads``, ``test_capacitive_load_unit_refusal_names_the_pair_as_given`` and ``test_comparison_refuses_a_19_digit_index_where_it_reads_it``.
   * - M3
     - SIGINT to ``make -j4 all`` left one tran job and its ngspice worker running for about 60 s. The worker was blocked writing its answer to a pipe that nobody read, while the job sent it ``quit`` and waited 60 s for it. Meanwhile a second ``make`` ran the same arc in the same run folder.
     - An exception or interrupt during a session's start or step kills its worker at once, and the job exits with status 130 after SIGINT or 143 after SIGTERM, with no result file and no cache entry. The worker asks the kernel to kill it when its job ends. Each job holds a ``flock`` on ``job.lock`` in its run folder until its result file is written, and a second job on the folder stops at once with a message that names the holder's process and command.
     - ``test_interrupted_job_leaves_no_worker`` for SIGINT and SIGTERM (by the worker's pid), ``test_killed_job_takes_its_worker_with_it``, ``test_exception_during_a_step_kills_the_worker_at_once``, ``test_second_job_on_a_held_folder_is_refused_at_once`` for each job, ``test_lock_is_released_when_its_job_fails``, ``test_garbled_lock_file_still_refuses_the_second_job`` and ``test_lock_file_stays_out_of_the_worker_folder``.

Slew limit
----------

.. list-table::
   :header-rows: 1
   :widths: 6 40 27 27

   * - Case
     - What goes wrong
     - What the project does
     - Covered by
   * - S1
     - The libraries allowed any input slew while every slew index ended at 1.5 ns, so OpenSTA extrapolated slower slews silently.
     - The header takes the kit's ``default_max_transition``, and assembly refuses a slew index ending below it.
     - ``test_slew_limit.py``
