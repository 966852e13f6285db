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
     - Not built yet.
     - ``unbuilt:part:liberty_scale``.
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
     - Subset is not built yet. Its pending row carries the rule that every group a kept cell refers to is kept.
     - ``unbuilt:part:liberty_subset``.
   * - 2
     - Refining the index grids in CI multiplies the transient work and takes CI past 60 minutes.
     - The transient bench is not built yet. Its pending row carries the rule that refined index values are committed and CI simulates only the final grids.
     - ``unbuilt:part:tran_bench``.
   * - 3
     - A rule that lets any failing signoff item be listed would let a missed accuracy gate stand on the pending list.
     - ``unfurl pending`` refuses a list with a key of the kit median (``reference``), of the arc comparison (``arcs``, except the ``run`` item of a library with no tables at all) or of an own gate, and CI runs it.
     - ``test_pending.py``.
