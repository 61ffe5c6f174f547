Design review
=============

The plan of caswing was reviewed before any design work for failures in ordinary operation, at limits and
on errors, and against the budgets. This table keeps each finding in our own words, with the case that fails,
its severity, the fix, and the test or run that covers it. A finding whose part is not built yet names the
part that will cover it. A second review of the plan added four cases on the Liberty, playback and budget
parts, and building the sweeps turned up two more. Both sets follow the first table. The cases of a review
of the first landing, those found while building the corners, the series resistance and the capacitance
sweep, a review of those landings and the repair of the fit close the page.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - ``cornerMOSlv.lib`` also holds ``mos_tt_mismatch`` and ``mos_tt_stat``, so picking sections by a name
       that contains ``tt`` finds three and the first stage stops on the shipped kit.
     - high
     - ``kit.py`` maps the corners to the exact names ``mos_tt``, ``mos_ff`` and ``mos_ss``. A missing
       section, a repeated name or a missing file is an error that names the file.
     - ``tests/test_kit.py``: ``test_shipped_corners``, ``test_missing_section``, ``test_repeated_section``,
       ``test_missing_corner_lib``, ``test_unknown_kit``
   * - R2
     - A cache keyed on the deck text and model files returns clean results after a fault rewrites an included
       netlist, and returns half-written entries and results of an old parser.
     - high
     - The key is the SHA-256 of the deck, every file that ngspice reads for it (the includes of every section of
       a library file, since ngspice 45 opens them all), the ``.spiceinit``, the OSDI files, the ngspice version
       line and the parser version. Entries are written to a temporary name and renamed, and a hit is read only
       when every vector has the expected length.
     - ``tests/test_pool.py``: ``test_included_byte_misses``, ``test_extra_file_byte_misses``,
       ``test_truncated_entry_is_rerun``, ``test_entry_of_wrong_length_is_deleted``;
       ``tests/test_kit.py``: ``test_read_files_mos_tt``
   * - R3
     - With the accuracy rows of a built bench on ``signoff/pending``, a missed gate gives SIGNOFF OPEN and a
       green CI.
     - high
     - ``.ci/run`` runs ``python -m caswing.pending``, which fails while a ``devices`` or ``paths`` row, or the
       pattern row of ``playback``, stands pending and that bench is defined. A missed cell's playback row may
       stand by name (case S2 below).
     - ``tests/test_pending.py``; ``.ci/run``
   * - R4
     - PMOS curves are negative, so log current is NaN, the second-derivative feature is a minimum and the corner
       order reads backwards.
     - high
     - The sweep loader turns every curve into magnitudes with a polarity flag, once, and refuses a current of
       the wrong sign. PSP's ``vth`` operating-point value is already a magnitude for both types and takes no
       sign.
     - ``tests/test_sweep.py``: ``test_loader_gives_magnitudes_in_order``, ``test_every_kind_loads_in_order``,
       ``test_loader_refuses_wrong_sign_and_gate_scale``, ``test_sweep_matches_operating_point``;
       ``tests/test_threshold.py``: ``test_pmos_magnitudes_give_identical_thresholds``. Corner order of
       thresholds and of NMOS and PMOS current magnitudes: ``tests/test_findings.py``:
       ``test_order_faults_in_every_insertion_order``; ``tests/test_sections.py``:
       ``test_order_in_any_insertion_order``.
   * - R5
     - Vth0 interpolated linearly in log L misses the held-out lengths by 2.5 to 4 mV, and two length intervals
       held no held-out length.
     - high
     - PCHIP in log L, refined in the last fit pass. Held-out lengths 1.4 and 7 um are in the shipped plan, and
       the plan reader refuses a plan with a fit-length interval that holds no held-out length.
     - ``tests/test_plan.py``: ``test_every_interval_holds_a_held_out_length``; ``tests/test_pchip.py``:
       ``test_agrees_with_scipy_inside_every_interval_and_on_the_knots``,
       ``test_knots_return_their_values_exactly``, ``test_a_length_outside_the_table_raises``,
       ``test_monotone_between_knots_where_the_data_are``; ``tests/test_fit.py``:
       ``test_recovered_vth0_knots_within_one_millivolt``. The held-out length class of ``build/report/index.md``
       gives the error between knots.
   * - R6
     - At 0.13 um, d2Id/dVg2 has peaks at 0.53 V and 0.565 V, so the second-derivative method jumps between
       lengths.
     - high
     - The method searches within 150 mV of the constant-current threshold and raises on a second peak within
       10% inside the window. Our runs show that the second peak comes from ngspice's default ``reltol`` and
       ``abstol``. At the transfer deck's ``reltol=1e-5`` and ``abstol=1e-14`` the curve has one peak, at
       0.528 V. Both curves are kept as test cases, written by ``tests/cases/save_curve.py``.
     - ``tests/test_threshold.py``: ``test_second_derivative_on_the_013_curve``,
       ``test_second_derivative_on_the_013_curve_at_default_tolerance``, ``test_second_derivative_two_peaks``,
       ``test_second_derivative_window_edge``
   * - R7
     - The straight drain term of Eq. (9) misses the held-out drain biases by about 10 mV. Our run gives the NMOS
       0.13 um constant-current threshold as 453.2, 420.7, 401.1, 388.3, 379.2 and 372.2 mV at 0.05 to 1.5 V.
     - high
     - A saturating drain term, named as our own.
     - ``tests/test_model.py``: ``test_drain_term_saturates_and_is_zero_at_the_reference_bias``,
       ``test_current_against_a_hand_calculation``. The held-out drain-bias class of ``build/report/index.md``
       gives the error at 0.3 V and 0.9 V.
   * - R8
     - The NMOS on-current at 0.13 um, Vd 50 mV, Vg 1.5 V is out of corner order on the clean kit, so an
       on-current count at that bias fails without a fault.
     - high
     - The gated count uses the thresholds at every drain bias and the on-current at 1.2 V, and the low-drain
       inversion is a finding. On the shipped plan the bench reads ``order_faults = 0``, and the finding gives
       89.44 uA (ff), 91.63 uA (tt) and 89.91 uA (ss) at Vg 1.5 V, out of order from Vg 1.35 V up.
     - ``tests/test_sections.py``: ``test_reference_points_by_hand``, ``test_report_currents_by_hand``;
       ``tests/test_report.py``: ``test_order_faults_by_hand_from_the_report``,
       ``test_kit_inversion_at_low_drain_bias_is_found``; the planted fault ``sections_swapped`` in
       ``signoff/caswing.toml``.
   * - R9
     - No cell of the first six is an inverter, so ABC stops and the counter cannot be mapped.
     - high
     - ``sg13g2_inv_1`` is in the locked cell list and the playback rows.
     - With the rebuilt cells and the mapping.
   * - R10
     - Constraints on a 7 x 7 grid and the other stages pass 60 minutes on two cores.
     - high
     - Constraints on 4 x 4, at most six bisection steps, and a run count for each stage that fails when passed.
       Case S4 below lowers the CI grid further.
     - With the Liberty. The pool counts the runs of each stage (``run_counts``) and ``caswing run`` prints them.
   * - R11
     - With the source at bulk in every sweep, the model has no body effect, and pass devices come out too
       strong.
     - high
     - A body sweep and a fitted body term, named as our own.
     - ``tests/test_model.py``: ``test_body_term_raises_the_threshold_and_lowers_n_and_the_current_factor``;
       ``tests/test_fit.py``: ``test_a_point_held_out_for_two_reasons_is_in_both_classes``. The held-out body
       class of ``build/report/index.md`` gives the error at 0.45 V.
   * - R12
     - Output sweeps in 10 mV steps put fit points beside the held-out drain biases.
     - medium
     - Drain biases from 0.2 to 0.4 V and from 0.8 to 1.0 V are left out of every fit, and held-out classes are
       reported apart.
     - The plan's ``[fit]`` table holds the bands, and every sweep file marks its held-out drain biases, lengths,
       widths and body biases (``tests/test_sweep.py``: ``test_held_out_marks``;
       ``tests/test_plan.py``: ``test_drain_bands_hold_their_ends``). ``tests/test_fit.py``:
       ``test_held_out_points_do_not_move_the_fit`` triples every held-out current and gets the same card, and
       ``test_gather_gives_one_point_per_bias_with_its_classes_and_curve_threshold`` checks the classes.
   * - R13
     - Whole runs take longer than a foreground command may.
     - medium
     - ``caswing sweep`` and ``caswing extract`` take ``--corner`` and ``--device``, whole runs go in the
       background with ``build/run.log``, and the progress counts are in ``build/progress.txt``.
     - ``tests/test_cli.py``. Each corner and device slice of the shipped plan is timed on two cores in
       ``reports/budget.md``.

Second review
-------------

These cases came from a second reading of the plan. Where a part is not built yet, its rule is written here and
the case stands on ``signoff/pending`` as a ``miss:`` row until the part is built and tested.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - id
     - case
     - rule
     - status
   * - S1
     - Setup, hold, recovery and removal found by "captured or not" converge on the metastable edge. On PSP at
       tt, 25 C, 1.2 V, 0.1 ns slews and 5 fF on Q and Q_N, ``sg13g2_dfrbp_1`` with data rising settles at
       212.5 ps CLK to Q. It still captures at a margin of 97.0 ps, where CLK to Q is 563.5 ps, and CLK to Q
       stays within 10% of the settled value only from 118.4 ps (``python tests/cases/review/setup_margins.py
       1``; data falling gives 193.2 ps settled and captures down to 92.6 ps).
     - A constraint is the smallest margin at which the correct state is held and CLK to Q and Q_N stay within
       10% of their delay with data settled early. The bisection writes the passing end of its bracket.
     - Not built yet, with the Liberty constraints. ``miss:review_s1_constraint_criterion``.
   * - S2
     - A cell left out at one corner for a small playback miss has no points there, so its playback figure is
       either made up or fails CI for good.
     - The playback bench measures and prints every cell at every corner. A missed cell's playback row stays
       pending by name with its measured error, and ``.ci/run`` refuses only the pattern row of playback.
     - The CI rule is built: ``caswing/pending.py``, ``tests/test_pending.py``:
       ``test_playback_pattern_refused_named_cell_kept``. The bench comes with the playback.
   * - S3
     - Leaving ``sg13g2_inv_1`` or ``sg13g2_dfrbp_1`` out of a corner's Liberty leaves nothing to map the counter
       onto, so the paths bench cannot run at that corner.
     - Each corner also gets a build-only Liberty of all seven cells, used for mapping and the paths bench. Only
       the released Liberty leaves a missed cell out.
     - Not built yet, with the Liberty and paths. ``miss:review_s3_build_only_liberty``.
   * - S4
     - The budget prices a flip-flop run at 1 s. Five runs of ``tests/cases/review/dfrbp_setup.cir`` (one clock
       edge, 4 ns at 5 ps steps) took 1.19 s of CPU on average (1.02 to 1.33 s), and 1.34 s beside the capture
       edge, by ``/usr/bin/time -f %U+%S ngspice -b``, one run at a time. At 1,980 constraint runs that is 39 to
       44 CPU minutes against the 33 planned. ``tests/cases/review/nand2_loads.cir`` (three loads) took 0.56 s.
     - Budgets use the measured mean run time and include installation and pytest. The CI plan's constraint
       grid is cut (2 x 2, about 36 bisections a corner) until two-core CI is below 50 minutes.
     - Not built yet, with the Liberty constraints. ``miss:review_s4_constraint_budget``.

Found while building the sweeps
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 30 25

   * - id
     - case
     - fix
     - covered by
   * - B1
     - With ``abstol=1e-15`` the PMOS transfer deck fails Newton, gmin and source stepping at 31 points, and
       ngspice carries on from a transient operating point. At 7 um, Vg 0.505 V it gave -9.3 nA between points of
       about 98 nA, and the run took 7 minutes.
     - The deck uses ``abstol=1e-14``, which converges at every point. The pool treats "source stepping failed",
       "Transient op started" and "timestep too small" in the log as a failed run.
     - ``tests/test_pool.py``: ``test_nonconverged_point_fails_the_run``
   * - B2
     - At ngspice's default ``reltol`` and ``abstol`` the subthreshold current at 5 pA is 0.8% off, and
       d2Id/dVg2 carries a false peak (R6).
     - The transfer deck sets ``reltol=1e-5`` and ``abstol=1e-14``.
     - ``tests/test_threshold.py``: ``test_second_derivative_on_the_013_curve_at_default_tolerance``

Review of the first landing
---------------------------

A review ran the first landing as a new user would, fed it bad input, and set a second implementation of the
five methods beside ours, which it reports agrees with ours to 0.1 mV on both devices at 0.13 um and 1 um.
These are the cases it found, each with its fix and the test that covers it. The one case that still fails stands on
``signoff/pending`` as a ``miss:`` row.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - id
     - case
     - fix
     - covered by
   * - P1
     - When the 50 mV constant-current threshold succeeds and a higher drain bias fails, every DIBL column gets
       the 50 mV threshold (450.0 mV/V at 0.6 V where the value is 54.5, and 450.0 again at 1.2 V).
     - Each DIBL value comes from its own bias, and a failed bias reads failed with its reason.
     - ``tests/test_extract.py``: ``test_dibl_from_each_bias``, ``test_dibl_of_a_failed_bias_reads_failed``,
       ``test_dibl_of_a_failed_first_bias_reads_failed_everywhere``
   * - P2
     - Linear extrapolation took Vd/2 off and the ratio and integral-function methods did not. On a curve with
       VT = 400 mV and theta = 0.4 /V they gave 386.4, 424.2 and 422.1 mV.
     - All three take Vd/2 off their intercept, stated in ``doc/methods.md`` and the report. The ratio and
       integral-function methods now give 399.6 and 398.6 mV. Linear extrapolation stays 13.6 mV low, because
       the mobility reduction bends the curve at the gm peak, and that case is listed as
       ``miss:vds_half_linear_extrapolation``.
     - ``tests/test_threshold.py``: ``test_one_vds_half_convention``
   * - P3
     - The ratio and integral-function windows started at the gm peak. 200 Ohm at source and drain moves it from
       0.885 V to 0.74 V on the kit's NMOS at 0.13 um, and the integral-function threshold moved by 46.2 mV.
     - The window starts 200 mV above the method's own threshold, solved as a fixed point. The same case now
       moves by 0.7 mV, and NMOS and PMOS at 0.13 and 1 um all stay within 1 mV. A made-up curve with a
       second-order mobility term shows both methods rising with the overdrive, and a made-up curve whose gm
       peak moves with resistance shows the threshold staying within 1 mV. The level-3 bench reads 4.13 mV
       against its 10 mV bound.
     - ``tests/test_threshold.py``: ``test_series_resistance_on_psp``,
       ``test_gm_peak_moves_with_series_resistance_on_psp``,
       ``test_window_moves_the_threshold_with_second_order_mobility``,
       ``test_window_ignores_a_gm_peak_moved_by_series_resistance``,
       ``test_window_does_not_matter_without_second_order_mobility``; the curves are written by
       ``tests/cases/save_series_curve.py`` from ``tests/cases/series_resistance.sp``
   * - P4
     - On the 0.13 um NMOS curve the second-derivative peak is 75 mV from the constant-current threshold, inside
       the 150 mV window, and no test showed where it stands at the other lengths.
     - A test sweeps the shipped plan at tt and checks, for every length of both devices, that the tallest peak
       lies within the window and that the method lands on it.
     - ``tests/test_second_derivative_window.py``
   * - P5
     - ``caswing report`` on an extraction table cut to 700 bytes exited 0 with one of 15 NMOS lengths and a
       field cut to "55.".
     - The reader checks the header, each row against the plan's lengths and the file's slice, and every field
       against the format that the extraction writes, and fails naming the file, line and column.
     - ``tests/test_extract_csv.py``: ``test_cut_at_700_bytes``, ``test_field_cut_to_55``, ``test_row_missing``,
       ``test_row_repeated``, ``test_foreign_length``, ``test_wrong_header``, ``test_non_numeric_field``
   * - P6
     - A damaged sweep file, plan values of the wrong type and a plan that is not UTF-8 ended in tracebacks.
     - One-line errors naming the file and the key. The extraction also refuses a sweep made with another plan.
     - ``tests/test_plan.py``: ``test_wrong_value_is_one_line_error``, ``test_plan_not_utf8``;
       ``tests/test_sweep.py``: ``test_extract_refuses_damaged_sweep``,
       ``test_extract_refuses_a_sweep_of_another_plan``
   * - P7
     - Two ``caswing run`` into one build folder clashed, with errors that read like ngspice faults.
     - Every command locks the build folder, and a second one stops at once naming the holder.
     - ``tests/test_lock.py``
   * - P8
     - SIGINT printed a double traceback.
     - One line and exit status 130, with the running ngspice runs terminated. SIGTERM stops the same way with
       exit status 143.
     - ``tests/test_interrupt.py``
   * - P9
     - A deck that ngspice refuses (width 1e-9) was reported with "no such function as i," instead of
       "Parameter W is out of bounds".
     - The pool quotes the first error line that ngspice wrote, console before log.
     - ``tests/test_pool.py``: ``test_refused_deck_quotes_the_first_error``,
       ``test_error_lines_in_the_order_written``
   * - P10
     - ``caswing run`` from another folder failed, because the level-3 deck was read by a relative path.
     - The deck is the package template ``caswing/decks/level3.sp.j2`` with the resistance as a variable, and
       the tests find their cases next to their own file.
     - ``tests/test_cli.py``: ``test_run_from_another_folder``; ``tests/test_level3.py``: ``test_jobs``
   * - P11
     - ``build/progress.txt`` showed only the last stage, progress lines ran together when stderr was a file,
       and ``caswing run`` did not write ``build/run.log``.
     - One progress line a stage, new lines off a terminal, and ``caswing run`` writes its own log.
     - ``tests/test_cli.py``: ``test_run_log_and_progress``; ``tests/test_pool.py``: ``test_progress_counts``,
       ``test_progress_on_a_terminal``
   * - P12
     - The stages lived in ``cli.py``, the report read the level-3 Markdown, and the report stage wrote into
       the extraction's folder.
     - A module a stage under ``caswing/stages/`` with one entry point. The level-3 bench writes
       ``build/bench/level3.json`` and the report draws its table from it.
     - ``tests/test_cli.py``: ``test_each_stage_writes_its_own_folder``,
       ``test_report_needs_the_level3_results``; ``tests/test_level3.py``: ``test_results_round_trip``
   * - P13
     - Corners were defined in three places.
     - One corner record of name, section, temperature and supply, built from the plan and the kit.
     - ``tests/test_selection.py``: ``test_shipped_plan_agrees_with_signoff_corners``,
       ``test_three_corners_make_three_records``
   * - P14
     - ``signoff/pending`` still listed the five methods as not built.
     - The row is dropped. ``brief:sweep:both_devices`` stays until widths and body biases are swept.
     - ``signoff lock`` in ``.ci/run``, through ``signoff run``

Found while building the corners
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 30 25

   * - id
     - case
     - fix
     - covered by
   * - C1
     - With the fast corner mapped to ``mos_ss`` (the planted fault), the PMOS body sweep at -40 C reads down to
       -4 fA at 302 points far below threshold, and the loader refused the whole sweep as a current of the
       wrong sign. A plan with ``mos_ss`` at -40 C would stop the same way.
     - A current within the decks' ``abstol`` of 10 fA has no sign that ngspice resolves, so the loader and the
       methods take it as it is and refuse only a current that is negative beyond it.
     - ``tests/test_threshold.py``: ``test_current_within_the_resolution_is_taken``,
       ``test_current_negative_past_the_resolution_raises``; ``tests/test_swing.py``:
       ``test_current_within_the_resolution``; ``tests/test_sweep.py``:
       ``test_loader_refuses_wrong_sign_and_gate_scale``

Found while building the series resistance
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 30 25

   * - id
     - case
     - fix
     - covered by
   * - SR1
     - The constant-current regression takes the threshold as the same at every length, but PSP's ``vth`` is
       57 mV higher at 1 um than at 10 um for the NMOS at tt (12 mV for the PMOS). The lines then bend apart,
       and over all ten gate voltages the NMOS common point falls at -340 ohm.
     - The lines in use are the longest run of neighbouring gate voltages that meet within the plan's bound.
       Every other line is reported with its miss and reason, the finding says when Rs + Rd is negative and
       names the ``vth`` shift, and the figures stand as measured.
     - ``tests/test_series.py``: ``test_line_off_the_intersection_is_dropped``,
       ``test_equal_runs_split_by_the_smaller_worst_miss``, ``test_longer_run_beats_a_closer_shorter_one``,
       ``test_low_correlation_line_splits_the_run``; ``tests/test_findings.py``:
       ``test_series_finding_says_when_the_resistance_is_negative``
   * - SR2
     - Dropping the line furthest off the least-squares point, one at a time, can drop the good lines. A far
       line of the steepest slope pulls the fit towards itself, the other lines then look worst, and no common
       point is left.
     - The run of lines is found by search over every run of neighbouring gate voltages, not by dropping.
     - ``tests/test_series.py``: ``test_a_far_line_at_either_end_is_left_out``
   * - SR3
     - The forced current changes with the gate voltage, so the lines do not meet in drain voltage.
     - Each line is divided by its current before the common point is taken, so the lines meet in
       resistance. With one current for every gate voltage this is the paper's intersection.
     - ``tests/test_series.py``: ``test_known_lines_recovered_exactly``,
       ``test_both_orders_of_length_and_gate_voltage``
   * - SR4
     - Drawing every measured device 0.1 um longer than its label moves dL by -0.095 um for the NMOS at tt and
       by -0.086 um for the PMOS, not by -0.1 um, because the threshold moves with the drawn length too.
     - The second simulation of dL is judged within 30%, which still tells the move apart from a factor of 2
       and from a swapped sign. The added-resistance run is judged within 5%, as the issue sets.
     - ``tests/test_series.py``: ``test_longer_devices_move_delta_l_by_the_length_added``,
       ``test_added_resistance_moves_rs_plus_rd_by_twice_its_value``

Found while building the capacitance sweep
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 30 25

   * - id
     - case
     - fix
     - covered by
   * - CP1
     - PSP's intrinsic ``cgd`` goes negative with the drain biased, below threshold and in saturation, down to
       -15 aF for the PMOS at 0.13 um. A loader that held every capacitance to its sign would refuse the kit.
     - ``cgd`` is held to its sign together with ``cgdol``, as a circuit sees it, and every other capacitance
       alone, each to -1 zF.
     - ``tests/test_capacitance.py``: ``test_negative_intrinsic_cgd_within_its_overlap_loads``,
       ``test_loader_sign_limits``
   * - CP2
     - PSP gives the PMOS ``igs`` and ``igd`` positive in normal operation, as it gives ``vth``. Multiplying them by
       the device's sign would have made them negative. The gate-drain current also reverses wherever the gate
       lies below the drain, down to -2.3 pA at ff. The planted fault ``sections_swapped`` runs the ``mos_ff``
       section at 125 C, where ``igs`` reads -21 fA for the NMOS at 2 um, Vg 0, Vd 0.3 V, and a loader that held
       ``igs`` to its sign everywhere stopped the fault's build before the fault could be judged.
     - No sign is applied to the gate currents. The channel part of the gate current reverses wherever the
       gate lies below the drain, so ``igs`` and ``igd`` are held to their sign only where Vg >= Vd.
     - ``tests/test_capacitance.py``: ``test_pmos_record_holds_magnitudes``,
       ``test_gate_current_is_held_to_its_sign_from_the_drain_voltage_up``
   * - CP3
     - The PMOS gate capacitance from an AC run is 21.8 aF above ``cgg + cgsol + cgdol`` at L 1 um. The gap
       scales with length, and PSP reports the gate-bulk overlap in no operating-point value.
     - The case stays in as the listed miss ``miss:capacitance_pmos_gate_bulk_overlap``. The charge fit must
       take the gate-bulk overlap from elsewhere or report the 0.2% it leaves out.
     - ``tests/test_capacitance.py``: ``test_ac_gate_capacitance_is_cgg_and_the_overlaps``,
       ``test_ac_drain_and_source_capacitance``
   * - CP4
     - ``pytest.approx`` has an absolute tolerance of 1e-12 by default, so a comparison of values in farads
       passes whatever the values are.
     - The capacitance comparisons set ``abs=0``.
     - ``tests/test_capacitance.py``: ``test_ac_gate_capacitance_is_cgg_and_the_overlaps``

Review of the corners, series resistance and capacitance
--------------------------------------------------------

A review of those three landings ran a clean clone on two cores, profiled a warm run, fed the plan bad values
and measured PSP's own series resistance by a second simulation. Its ids are those of the plan's review.

.. list-table::
   :header-rows: 1
   :widths: 5 40 30 25

   * - id
     - case
     - fix
     - covered by
   * - Q1
     - The pool stopped submitting after the first failed deck, so a stage with two failing decks reported one
       or two failures by thread timing, and ``test_garbled_operating_point_vector_fails_the_stage`` failed in
       about one run in two.
     - Every deck of a stage runs to its end, and the failures are listed in the order of the jobs. An
       interrupt still ends every run at once.
     - ``tests/test_pool.py``: ``test_failures_listed_in_job_order_under_every_schedule`` (a stand-in ngspice
       holds back each of two failing decks in turn, with one and two workers); ``tests/test_series.py``:
       ``test_garbled_operating_point_vector_fails_the_stage``, which passed 20 runs of 20 in a loop
   * - Q2
     - A warm run with every deck cached took 74 s, against a cold sweep of 25.6 s. Extraction ran on one
       core with the integral-function residual built point by point, ``tight_layout`` took 30 s of the report,
       and each deck's key parsed every section's include tree again.
     - Every stage keys its outputs on the plan tables it reads, the selection, the caswing source it imports,
       the kit's files and the outputs of the stages it reads, and keeps its outputs when nothing changed.
       Each include tree is read once a command. Extraction and figures run over the workers, the residual
       and its coarse grid are computed at once, figures have fixed margins, and the stage modules load only
       when their stage runs.
     - ``tests/test_stages.py``: ``test_second_run_does_no_stage_work``,
       ``test_plan_change_reruns_the_stages_that_read_it``,
       ``test_source_change_reruns_the_stages_that_import_it``,
       ``test_changed_input_reruns_the_stage_that_reads_it``,
       ``test_missing_or_damaged_output_reruns_its_stage``, ``test_include_tree_read_once_a_run``,
       ``test_command_line_loads_no_stage_before_it_runs``; ``tests/test_saved_thresholds.py``:
       ``test_thresholds_within_10_uv_of_the_reference``; ``tests/test_extract_workers.py``:
       ``test_one_and_two_workers_write_the_same_tables``,
       ``test_rows_keep_the_plan_order_whatever_finishes_first``; ``tests/test_plots.py``:
       ``test_fixed_margins_keep_panels_legend_and_footer_apart``; the timed run ``reports/warm_run.sh``,
       whose figures are in ``reports/budget.md``
   * - Q3
     - The regression gave Rs + Rd of -259 ohm for the NMOS and 1431 ohm for the PMOS at tt, while PSP's own is
       about 177 and 790 ohm. The threshold and the current factor both move with length, and the +100 ohm
       run cannot see it.
     - PSP's own Rs + Rd is measured by a second simulation, with the section's ``rsw1`` multiplier at 0 on a
       ``.param`` line after the ``.lib`` line, and stands beside every regression figure with its error. A
       regression more than 20% from it is reported as missing it and gives no series resistance. No
       variant aligned on each length's threshold is built. All six device and corner cases miss and are
       listed.
     - ``tests/test_series.py``: ``test_regression_within_twenty_percent_of_psp_own`` (six listed misses,
       ``miss:series_own_*``), ``test_nmos_psp_own_against_twice_the_card_rsw1``,
       ``test_added_resistance_moves_every_regression_by_twice_its_value``,
       ``test_own_decks_set_the_multiplier_to_zero_after_the_lib_line``,
       ``test_finding_gives_a_regression_just_outside_the_bound_as_missing_psp_own``
   * - Q4
     - ``vg_step = 1e-7`` ran for minutes with no error, and ``[output] vg_step = 1e-4`` grew one deck to
       12,001 x 151 points on 15 instances. A device the kit lacks reached ngspice as ``unknown subckt``, and
       the extraction-table reader took rows in another order than the plan's.
     - The plan reader counts each deck's nested sweep points times its instances and refuses a deck above
       ``[limits] deck_points`` (200,000 by default). Each stage plans its ngspice runs by its own count and
       stops before its first run when it has more decks to run. The plan's devices are checked against the
       subcircuits of each corner's section, and the reader refuses rows out of order. Each names the file
       and the key or line.
     - ``tests/test_plan.py``: ``test_deck_points_at_and_past_the_limit``,
       ``test_large_decks_refused_before_any_array``, ``test_device_the_kit_lacks``; ``tests/test_pool.py``:
       ``test_run_budget_counts_decks_to_run``, ``test_stage_one_run_past_its_count_fails``,
       ``test_shipped_sweep_stage_fits_its_count``; ``tests/test_kit.py``:
       ``test_subcircuits_follow_the_section``; ``tests/test_extract_csv.py``: ``test_rows_swapped``,
       ``test_body_rows_swapped``
   * - Q5
     - The method-spread rule fired on 242 of 462 curves, and the summary listed them one by one.
     - The summary groups the findings of each kind by device, corner and rule, with the ranges of length,
       width and bias, the count and the largest value. ``findings.csv`` keeps every row and gains a value
       column.
     - ``tests/test_findings.py``: ``test_group_picks_the_largest_in_any_order``,
       ``test_group_ranges_of_unsorted_findings``; ``tests/test_report.py``:
       ``test_summary_groups_hold_every_row_of_the_table``

Review of the fit and the emitted model: one answer and the budgets
-------------------------------------------------------------------

A review ran a clean clone of the fit's landing on another host, set the compiled model against PSP on curves
drawn inside the cells' box, and read the plan again. Its ids are those of the plan's review. This section
holds the cases of the repair that makes the fit converge to one answer within its budget. T1, T4, T7, T8 and
T9, the cells' box and the paper's form beside ours, belong to the repair that follows it.

.. list-table::
   :header-rows: 1
   :widths: 5 40 30 25

   * - id
     - case
     - fix
     - covered by
   * - T2
     - The same commit gave another fit on another host (ss ``nmos_above_pct`` 4.9555 against 6.9111), four
       ranges flipped and CI was red there. Python packages installed at whatever version was served, the
       passes ended on their counts (1500 lmfit evaluations, 400 iterations of the cells' length pass), and
       several parameters ended on a bound.
     - ``constraints.txt`` pins every package that ``make`` installs. Every pass ends on its tolerance (1e-8)
       or stops the fit stage at its planned count, naming device, corner and pass. The last pass and the
       cells' length pass pull each free scalar weakly towards where they take it from, the last pass holds
       Eq. (8)'s ``l0`` at the swing stage's value and the cells' length pass the cells' length value of the
       smoothing exponent, since each of these left a direction that a start moved by one part in 10^4 ended
       elsewhere in. A parameter within 0.1% of its bounds' span from a bound is named in the record and the
       report and stands as a ``miss:bound/`` row, which ``python -m caswing.pending --bounds`` checks.
     - ``tests/test_fit.py``: ``test_a_pass_that_reaches_its_count_fails_naming_the_pass``,
       ``test_a_parameter_within_a_thousandth_of_its_span_is_near_a_bound``,
       ``test_positive_bounds_are_taken_on_the_logarithm``,
       ``test_the_last_pass_that_frees_a_parameter_decides_in_either_order``,
       ``test_damaged_passes_or_bounds_name_the_key``; ``tests/test_pending.py``:
       ``test_a_parameter_near_a_bound_needs_its_row_in_either_order``,
       ``test_a_bound_row_of_a_parameter_not_near_its_bound_is_stale``,
       ``test_command_with_bound_rows``; the one-answer run of ``reports/one_answer.py`` in
       ``reports/budget.md``
   * - T3
     - The six fits took 25 to 50 CPU minutes against 5, and the test suite 23.5 minutes on two cores, which left
       CI no room for the cell stages.
     - The fit takes every third gate point and every third drain point (``[fit] vg_step`` and ``vd_step``).
       ``model.Sensitivities`` gives the passes over the points their Jacobian from one step of each of five
       inner quantities and closed forms, eight to ten evaluations whatever the number of parameters, and
       spares the steps that a probe does not reach. The charge takes four Newton steps from its start. The
       test suite runs in two workers around one session build of the test plan.
     - ``tests/test_model.py``: ``test_every_derivative_agrees_with_a_central_difference``,
       ``test_a_scalar_acts_on_the_scalars_set_and_its_twin_on_the_cells_length_set``,
       ``test_a_jacobian_costs_a_few_evaluations_whatever_its_parameters``,
       ``test_softplus_and_the_charge_against_their_exact_forms``; ``tests/test_plan.py``:
       ``test_fit_grid_a_whole_multiple_of_the_sweep_step``; ``tests/test_fit.py``:
       ``test_on_grid_takes_gate_steps_of_gate_sweeps_and_drain_steps_of_output_sweeps``; the fit and test
       budgets in ``reports/budget.md``
   * - T5
     - The one-answer check varied only start values and kernels at tt, while the hosts differed at ss and ff
       with the kernels already held.
     - ``reports/one_answer.py`` fits every corner in four arms (as shipped, starts times 1 + 1e-4, numpy's and
       OpenBLAS's own kernels, one worker against two), emits and benches each, and compares the four devices
       figures, every range's worst error and the set of pending rows within t. The closing note of the
       repair gives the SHA-256 of the sweeps and fit records.
     - ``tests/test_one_answer.py``: ``test_an_arm_agrees_within_the_tolerance_and_not_past_it``,
       ``test_the_largest_range_difference_is_found_in_either_order``,
       ``test_a_pending_row_added_or_dropped_disagrees``, ``test_a_figure_or_range_that_one_arm_lacks_fails``,
       ``test_the_four_arms_give_one_answer_on_the_test_plan`` (a listed miss,
       ``miss:one_answer_test_plan``); the run on the shipped plan in ``reports/budget.md``
   * - T6
     - A tolerance of t still let a figure at 4.9555% cross 5% on another host, and a range at 0.0501 decade
       flip either way.
     - The range check lists a range whose worst error lies above the bound less t and calls a row stale only
       below the bound less 2t. The report claims valid only the ranges below the bound less t.
     - ``tests/test_pending.py``: ``test_unlisted_range_just_past_the_bound_less_t_fails``,
       ``test_unlisted_range_just_inside_the_bound_less_t_passes``,
       ``test_listed_range_just_inside_the_bound_less_2t_stands``,
       ``test_listed_range_just_past_the_bound_less_2t_is_stale``; ``tests/test_report.py``:
       ``test_validity_leaves_out_a_range_within_the_agreement_tolerance_of_its_bound``
   * - body
     - The body sweep held two drain biases, and the model missed PSP by 40% between them.
     - Five fitted drain biases, a held-out cells' sweep, and a lower floor in the cells' length pass.
     - The devices bench and ``tests/test_fit.py``
   * - knots
     - Ranges called met missed by up to 0.092 decade near the knots and between the fitted drain biases.
     - Held-out knots' and insets' sweeps, and knotted drain terms on n and on Eq. (9).
     - The devices bench and ``tests/test_model.py``
   * - between knots
     - A held-out length missed by 0.0502 decade. A faded ratio, chosen on held-out points, worsened two listed
       ranges by 13%.
     - Knots' sweep at every transfer length. The ratio is undone and the range listed.
     - The devices bench
