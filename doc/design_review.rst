Design review findings
======================

The design review of the plan found sixteen problems, R1 to R16, before any design work began, and the
architecture was changed for each of them. This is the project's table of those findings, with the test or run
that covers each. Where the part that a finding concerns is not built yet, the table names the part that will
bring it, and the finding stands in ``signoff/pending`` until then.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix in the plan
     - Covered by
   * - R1
     - high
     - A setup bisection needs one bracket end where the flop keeps its old value, and there the clock-to-Q
       measure finds no crossing. The plan made such a failure fatal, so no constraint table could be written.
     - Each trial is judged by the output level at a fixed time after the clock edge, so a failed trial is an
       outcome and not an error. Only the reference run must measure cleanly.
     - ``tests/test_constraint.py`` runs a setup trial with the data edge 100 ps after the clock edge, where the
       flop keeps its old value, and expects a failing outcome, not an error.
   * - R2
     - high
     - 66 of the kit's 196 constraint entries of DFFHQNx1 at ``tt`` are negative, and a bracket confined to one
       side of the clock edge cannot reach them.
     - Constraints are signed offsets, and brackets may lie on either side of the clock edge.
     - The CI sample's hold tables hold negative entries, and ``tests/test_constraint.py`` searches hold of a
       rising D at a 320 ps data slew and a 5 ps clock slew and expects a value below −5 ps.
   * - R3
     - high
     - At the latch's falling clock edge nothing switches, so a clock-to-Q pushout has no edge to measure. The
       clock gate's enable and disable checks and the set/reset flop's removal check have the same problem.
     - Each kind of check has its own criterion. Latch setup uses the D-to-Q pushout against the transparent
       delay, and a check whose correct result is no change uses a glitch bound of 10 % of vdd.
     - Built for the latch, the clock gate and the set/reset flop's removal. ``tests/test_latch.py`` takes
       each check of the latch and the clock gate to its criterion, and runs each criterion on a case just
       either side of its limit: the 10 % pushout of the latch's D-to-Q and of the clock gate's CLK-to-GCLK in
       ngspice, the glitch bound of 10 % of vdd and the pulse width from given measures.
       ``tests/test_set_reset.py`` does the same for recovery, judged as a capture, and removal, judged by the
       glitch bound on the level that RESETN or SETN forced, and the planted fault ``removal_by_capture``
       judges removal as a capture.
   * - R4
     - high
     - At the measured cost of a transient, full constraint tables, a zero-shift library and refinement would
       take the CI sample about 170 minutes against a budget of 60.
     - CI characterises constraints on a fixed 3 × 3 sub-grid and refines nothing. Searches start from the
       neighbouring points, and the zero-shift check covers clock-to-Q and one constraint table.
     - ``.ci/run`` prints the time of each step, and ``doc/results.md`` records them. CI uses a 4 × 4
       sub-grid (5, 40, 160 and 320 ps) in place of the 3 × 3 one, which missed the unseen-point gate. The
       search aims its trials by their margins, each aged table starts from its fresh table, and a trial
       steps finely only where its outcome is decided. Together they took the CI sample's constraint
       searches from 10.73 to 1.95 core-seconds a point (runs C6 and C7 of ``doc/results.md``).
   * - R5
     - medium
     - The midpoint refinement rule was relative only. Near a hold value that crosses zero it asks for less
       than the bisection's resolution, and each added point leaves a new interval that fails the same way.
     - A midpoint joins the grid where the miss exceeds 2.5 % or 1 ps, whichever is larger, with at most two
       added points per axis. A table that still misses is named in pending.
     - ``tests/test_refine.py`` refines a table that crosses zero until it stops at its cap, and checks that a
       midpoint miss of 1.01 ps adds a point where one of 0.99 ps does not. The cap is now four added points
       per axis, for tables that bend where their slowest side state changes, and the same file refines a
       kinked axis that needs three, four and five.
   * - R6
     - medium
     - The JEDEC law needs the threshold voltage for the overdrive, but the BSIM-CMG cards have no threshold
       parameter. A device that is never stressed has no mean stress bias, which gives NaN.
     - The threshold voltage is measured once per device flavour by a constant-current criterion and cached.
       A device that is never stressed gets zero shift, and a negative overdrive is an input error.
     - ``tests/test_threshold.py`` reads ``|Vth|`` of nmos_rvt and pmos_rvt again with the Id–Vg sweep of
       ``tests/shiftcalc.py`` and requires agreement within 1 mV. ``tests/test_shift.py`` checks that an unstressed device with no
       mean bias gets zero shift under every law, and that an overdrive of zero or below is an error that names
       the device. ``tests/test_asynchronous_stress.py`` runs DFFASRHQNx1 with SETN and RESETN held inactive
       and shows that every PMOS gated by them has a stress fraction of 0 and a 0 V gate source in the aged
       netlist, while the other PMOS shift.
   * - R7
     - medium
     - Aged corners keep the kit's PVT, so signoff's reference check would compare aged tables with the kit's
       fresh ones, and clock-to-QN was 21.6 % off in a trial.
     - Every aged corner sets ``unlike_kit`` with its reason.
     - Built in ``signoff/ci.toml`` and ``signoff/toage.toml``.
   * - R8
     - medium
     - Calibrating the prefactor per scenario pins the most-stressed PMOS to the target whatever the duty, so
       its duty dependence disappears. The gate-high trend was checked on the law only, never through the
       product.
     - The NBTI prefactor is calibrated once, on the sample scenario, and every other scenario reuses it. A CI
       check runs the product chain at clock duty 0.3 and 0.7 and requires the CLK-gated PMOS shift to fall
       and the NMOS shift to rise.
     - ``toage calibrate scenarios/sample.toml`` stores the prefactor in that file with its calibration record,
       and ``scenarios/ci.toml`` reuses it through ``calibrated_in``. ``tests/test_duty_trend.py`` runs the
       product chain at clock duty 0.3 and 0.7 in CI, and the extractor's duty complement is a planted fault
       that this check must catch.
   * - R9
     - high
     - Even with more shift than the sample gives, QN fall transition and setup moved by less than twice their
       tolerance.
     - The sample is chosen from a trial of every arc over the PBTI fraction and the workload, never by a
       tolerance. An arc still short is named in pending with its move.
     - ``make margin-trial`` runs the trial over PBTI fraction and workload, and ``doc/results.md`` gives its
       table. CI runs ``toage margin`` on the CI sample, and each arc still short must stand in
       ``signoff/pending``. An arc's margin is the median over its table's points, since every constraint table
       has points that ageing hardly moves.
   * - R10
     - medium
     - At a 1 ps step the stress session took 25 minutes, 1.2 GB of memory and 0.7 GB of waveform.
     - The stress session uses a 10 ps maximum step, and the waveform file is deleted once the stress table is
       written.
     - Built in ``toage/stress.py``. ``tests/test_stress.py`` compares each stress fraction with a run at the
       finer step over 16 counted cycles and allows 0.01.
   * - R11
     - low
     - The plan paired SETN with preset and RESETN with clear. The kit has them the other way round, because
       its ff group holds IQN.
     - Benches take arc kinds and expected edges from the kit's Liberty.
     - The set/reset flop's benches read preset and clear from its kit groups, and
       ``tests/test_set_reset.py`` checks the QN edge of each ``when`` group: RESETN's fall presets QN high
       and SETN's fall clears it low. Signoff's logic check judges the written cell on the sample.
   * - R12
     - medium
     - The shift calculator read stress from the product's own waveform, so a duty complement planted in the
       stimulus writer would change both sides equally.
     - The calculator also checks the waveform's CLK-high share and D toggle count against the scenario.
     - ``tests/shiftcalc.py`` checks the CLK-high share and the D toggle count, and the planted fault
       ``duty_complement_stimulus.patch`` must fail the reference test in signoff's fault run.
   * - R13
     - low
     - Copying the kit's normalized driver waveform would make signoff drive the inputs differently from our
       ramps.
     - No driver waveform is written, and both sides use straight ramps.
     - Built. ``toage/liberty.py`` drops the kit's ``normalized_driver_waveform``, its template and the pins'
       ``driver_waveform`` attributes, and ``tests/test_liberty.py`` checks that none is written. Every bench
       drives its inputs with straight ramps, which is also signoff's default.
   * - R14
     - low
     - The plan gave the clock gate a rising and a falling combinational arc with ENA high. The kit has one
       plain combinational arc and two combinational_fall arcs with ``when`` conditions.
     - Arcs follow the kit's timing groups, and each bench sets the side inputs to the arc's ``when`` state.
     - The rule is built for the scan flop, whose setup and hold groups carry ``when`` conditions.
       ``toage/states.py`` reads each group's side states from its ``when`` and the kit's functions, and
       ``tests/test_states.py`` checks one group of each kind of condition, and ``tests/test_constraint.py`` a bench
       deck that holds the side inputs of an SE group at its state. The clock gate follows the kit's three CLK to
       GCLK groups, and ``tests/test_states.py`` compares the states of each with a list in the test, the prepared state of
       ``(!ENA * !SE)`` among them, and that a ``when`` naming an unknown pin fails. Signoff judges its Liberty
       and arcs in ``signoff/toage.toml``.
   * - R15
     - medium
     - With 300 ps of settling before the measured edge, clock-to-QN at the largest grid corner read 5.2 %
       low.
     - The measured edge comes at least five expected output transitions after the last preparing edge.
     - Built in the clock-to-Q bench. It bounds the expected transition by 20 ps plus 11 ps per fF of load and
       fails if that many measured transitions exceed the gap it used. ``tests/test_bench.py`` checks the rule
       at 320 ps and 46.08 fF against a run with three times the settling. We could not reproduce the low
       reading itself. With about 300 ps between edges our bench reads the first clock-to-QN as the rule does,
       and the transient ends before the second output transition is over, which the bench reports as an
       error. ``doc/results.md`` gives the figures.
   * - R16
     - low
     - The arc list left out min_pulse_width and the non_seq_setup and non_seq_hold arcs of DFFASRHQNx1, and
       the full library would take about 160 core-hours.
     - Those arcs stand in pending until built, and the full library's cost is a measured performance goal.
     - Not built yet. The part that adds min_pulse_width and the non_seq arcs of DFFASRHQNx1 will bring them,
       and the performance benchmark measures the cost. From run S6, ``doc/results.md`` estimates the seven
       seed cells' constraint tables at nine corners at 39.2 core-hours, and that goal stands in pending.

Findings of the review of the gates, the constraint rule and the small design
-----------------------------------------------------------------------------

A later review of the plan covered the logic gates, the constraint rule, the small design and the timed paths,
and found five more problems, G1 to G5.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix in the plan
     - Covered by
   * - G1
     - high
     - With the seed cells and the six logic gates only, Yosys's ``abc -liberty`` stops on a 4-bit counter
       because ABC finds no buffer gate.
     - BUFx2 joins the characterised gates.
     - Not built yet. The logic-gate issue brings BUFx2, and the small-design issue a test that maps the
       design with our library alone. ``signoff/pending`` holds ``plan:design:counter``.
   * - G2
     - high
     - With the CI sample, which holds DFFHQNx1 only, Yosys cannot find SDFHx1 and OpenSTA finds no path.
       Building every seed cell and gate in CI at two corners would not fit CI's 60 minutes.
     - CI maps and times a smaller design of DFFHQNx1 and the gates, and the full counter is judged in the
       full library's run.
     - Not built yet. The small-design issue brings CI's timed-path step and its time.
       ``signoff/pending`` holds ``plan:study:timed_paths``.
   * - G3
     - high
     - At DHLx2's hold_falling with a 320 ps CLK slew, the level past half the supply crosses zero at the flip
       boundary, 10.4 ps on the optimistic side of the glitch limit.
     - The margin of every glitch-judged check is 0.1 · vdd minus the output's peak excursion.
     - Built for the latch and the clock gate. ``tests/test_latch.py`` runs a latch hold trial that dips to
       0.37 V and comes back, a pass by the level and a failure by the glitch margin, and compares the hold of
       a rising D at 20 ps of D and 40 ps of CLK with a hand-written deck, ``tests/cases/latch_hold.sp``, that
       bisects on its own measure of Q's peak. The set/reset flop's removal comes with that cell.
   * - G4
     - medium
     - In OpenSTA's default ideal clock mode every register CLK pin sees a 0 ps slew, and the clock gate's
       delay is left out of the path.
     - ``set_propagated_clock`` in the timed-path and SDF scripts, and ngspice measures from the clock port.
     - Not built yet. The small-design issue brings the SDF and timed-path scripts and the comparison at a
       slow clock.
   * - G5
     - medium
     - The SL twin's aged setup of a falling D at a 5 ps D slew and a 320 ps CLK slew moves from −6.13 ps to
       −21.4 or −1.3 ps with the shared reference run 0.204 ps higher or lower, because its failing trials
       fail by 1.1 and 1.4 mV.
     - A plateau, margins within a stated band over more than 2 ps, takes its passing-side edge and a
       reference run of its own, and is counted and marked. The guard band of G6 and H1 replaced that rule.
     - ``tests/test_constraint.py`` runs synthetic margins, among them run P3's margins at that point, from
       starts on either side and with the shared reference moved by ± 0.2 ps, for setup and for hold, and
       ``test_the_aged_sl_twins_setup_is_one_value_from_any_start`` runs the point itself in ngspice from two
       starts. Run S9 of ``doc/results.md`` counts the sample's plateau points.

Findings of the review of the guard band and the settled start
--------------------------------------------------------------

The sample's build with the plateau rule left five constraint tables out after refinement, and the aged clock
gate failed signoff's arcs check at one disable setup point. A first change asked for a failing island, and a
reviewer who had only the requirements and the plan worked cases through it. Findings H1 and H2 showed that an
island test is decided by millivolts and by the start, so every trial is now judged against a guard band.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix in the plan
     - Covered by
   * - G6
     - high
     - The plateau rule took the band's exit only where the margins stayed within the band over more than
       2 ps, and the zero crossing elsewhere, so tables stepped by 1 to 2.6 ps where the margin's rise rate
       crossed 17.5 mV a picosecond, and five tables stayed out of the sample's libraries.
     - A trial passes only where its margin exceeds a guard band of 5 % of half the supply, and every value is
       the offset beyond which it does so for good.
     - ``test_a_table_whose_rise_rate_crosses_the_guard_band_a_picosecond_has_no_step`` and
       ``test_a_stretch_within_the_band_ends_at_its_exit_whatever_its_width`` in ``tests/test_constraint.py``.
       The sample's rebuild, runs A5 and A6 of ``doc/results.md``, wrote five of the seven groups that the plateau
       rule had left out, and ``signoff/pending`` names the SL twin's setup of a falling D, which still steps.
   * - G7
     - high
     - The aged clock gate's disable setup at 20 ps of ENA and 160 ps of CLK read 34.0 to 34.5 ps after
       0.33 ns of idle and 35.3 to 35.6 ps after 10 ns, and signoff's arcs check failed the table's 34.37 ps.
     - Every trial starts from the settled state of its side state, and where a short idle gives the larger
       value, from a short idle too.
     - ``test_a_settled_trial_gives_the_margin_of_the_same_trial_after_the_idle`` in ``tests/test_settle.py``
       on that point, ``test_a_point_takes_the_larger_value_of_its_two_starts`` and the idle study (run I).
       Signoff's arcs check passed the rebuilt gate's table, 36.51 ps at that point (run A6).
   * - H1
     - high
     - An island test at G5's point is decided by failing trials of 1.1 and 1.4 mV, so a table whose dip
       reads +1.1 mV at one clock slew and −1.4 mV at the next steps by 15 ps.
     - No island test. The guard band puts every margin within it on the failing side.
     - ``test_g5_takes_one_value_whatever_its_dip_and_start`` with the dip at −1.4 and +1.1 mV.
   * - H2
     - high
     - An island test from two starts on G5's margins ends at the band's exit from −15 ps and at −6.1 ps from
       −3 ps, which never runs a trial below the island.
     - The value is the exit from the band for good, reached from any start.
     - ``test_g5_takes_one_value_whatever_its_dip_and_start`` from −15, −5 and −3 ps, and
       ``test_a_plateau_takes_its_exit_from_the_guard_band_from_any_start``.
   * - H3
     - high
     - A refinement midpoint on a slow crossing whose value on its own reference lies 2.2 ps above the
       interpolation shows no miss on a shared reference 0.2 ps long, where its crossing sits 0.7 ps above.
     - A midpoint beside a grid point that used its own reference runs its own reference too, and its miss is
       read from the margins of its two trials as well as from their signs.
     - ``test_h3_a_midpoint_beside_a_stepped_point_finds_its_miss`` and
       ``test_a_midpoint_whose_lower_trial_fails_within_the_band_is_searched``.
   * - H4
     - high
     - A 10 ns idle in every trial at a step held to 3 to 10 ps would add about 6 s a trial.
     - One settling run for each cell, corner and side state, with the step free to grow, and every trial
       starts from its final node voltages.
     - The cost of a trial with and without the settled start in ``doc/results.md`` (run I).
   * - H5
     - medium
     - A settling test of 0.1 ps on values never settles the fresh gate, which reads 31 to 32 ps at every idle.
     - The idle is judged by the margins of the same trial at the same offset and time step, against the change
       that halving the time step makes.
     - The idle study, run I. No idle up to 1 ms met that test at every point, so the settling run's idle is
       the one beyond which no value moved by more than the resolution, and ``signoff/pending`` holds
       ``plan:method:settling_idle``.

Cases from the second review
----------------------------

The second review raised five more cases. Four are fixed. For the fifth the table gives the rule that the part
must follow when it is built.

.. list-table::
   :header-rows: 1
   :widths: 35 20 45

   * - Case
     - Status
     - Covered by, or the rule for the part
   * - The clock gate's enable setup and disable hold checks accept a trial whose GCLK pulse is cut short.
     - Fixed.
     - A passing trial must also keep GCLK past half the supply when CLK starts to fall, and its width, the
       area under GCLK over the supply, must lie within 10 % of the reference run's.
       ``tests/test_latch.py`` judges pulses just either side of both bounds of the width, and one that falls
       before CLK does.
   * - Aged SDF would carry fresh combinational delays taken from the kit's tables.
     - Not built yet. SDF and timed paths bring it.
     - The combinational cells that the small design uses are characterised fresh and aged through the same
       flow. Yosys maps only to them, and the timed-path simulation uses their aged netlists.
   * - The specify blocks would omit the clock gate's only delay, the latch's D-to-Q path and the set/reset
       arcs.
     - Fixed.
     - Every Liberty timing group has a specify path or timing check, and the writer stops at a group it has no
       form for. ``toage views-check`` fails on a view with an arc removed. ``tests/test_verilog.py`` holds
       ``test_a_liberty_arc_with_no_specify_form_fails_the_writer`` and ``test_a_view_with_an_arc_removed_fails``,
       and CI runs the check on the CI sample's views.
   * - One Verilog file per cell cannot hold both fresh and aged values.
     - Fixed.
     - The path is ``build/verilog/CORNER/CELL.v``, its header names the corner, and ``toage views-check``
       compares each file with that corner's Liberty. ``test_a_view_with_another_corner_or_a_stray_statement_fails``
       and ``test_a_view_checked_against_another_corners_liberty_fails`` cover it. signoff reads one view per cell
       for every corner (``plan:tool:verilog_per_corner``).
   * - At low data activity the seed decides the ten-year stress. With a data toggle probability of 0.01 over
       256 cycles, 7.6 % of seeds draw no toggle, so a device gated by D sees a stress fraction of 0 or 1
       instead of about 0.5.
     - Fixed.
     - The stimulus appends the complement of each random input's sequence, so every random input spends half
       the counted window at each level, to within one clock period, whatever the seed draws. This is in
       ``toage/stress.py`` and is tested in ``tests/test_stress.py``. ``doc/results.md`` gives the run that shows
       the case and the fix.

Checks that were weaker than they looked
----------------------------------------

A review of the code and tests added since commit 6a11c25 (constraint search, refinement, unseen points, margin,
threshold and the jedec law) found checks that let a wrong case through, and one cost of planning. Each row gives
the case that slipped through and the test that now fails on it.

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - Item
     - Case that slipped through
     - Test that now catches it
   * - 1
     - A constraint table that still missed after its two added points was printed by ``toage lib``, which
       exited 0, so the table passed ``make``, CI and signoff.
     - ``tests/test_cli.py::test_a_table_stopped_at_its_cap_needs_its_row`` fails such a table without its
       ``plan:refinement:`` row in the pending list, or without a pending list, and accepts it with the row.
       ``test_a_row_of_a_table_that_no_longer_misses_is_stale`` fails a row that names no missing table. The
       table's arc is left out of its library.
   * - 2
     - The test of a failure above the reference run ended in the widening limit, which its pattern accepted,
       so it passed with the reference run removed from the monotonicity check.
     - ``tests/test_constraint.py::test_a_failure_above_the_reference_is_non_monotone`` reaches the check and
       matches the non-monotone message alone. With the reference run removed from both monotonicity checks of
       ``search`` in a copy of ``toage/constraint.py``, it and ``test_inverted_outcome_is_an_error`` fail.
   * - 3
     - Every refinement test bent its table along index_1, so adding every point to the first axis passed
       them all.
     - ``tests/test_refine.py`` runs the 1.01 and 0.99 ps case, the worse-interval-first case and the
       midpoint estimate along index_1 and along index_2. Adding every point to the first axis in a copy fails
       the index_2 cases of the first two. Five ways of swapping the axes at the midpoint's start, each in a
       copy, failed the earlier tests already and fail the index_2 estimate and worse-interval cases now.
   * - 4
     - The unseen gate's verdict sat in ``cli.unseen_sweep``, untested, so a reversed sort let a point at three
       times its bound pass.
     - ``tests/test_unseen.py::test_the_gate_judges_the_worst_row_of_all_corners`` judges rows of two corners
       in both orders with shares of 1.0, 1.0001 and 3.0, through ``unseen.worst`` and ``unseen.within``, and
       fails on a copy whose worst row is the least. ``test_limit_is_five_percent_or_two_ps`` has the
       just-inside case of the 2 ps floor beside the just-past one.
   * - 5
     - The CI grid's 160 ps index value was chosen from misses at the list's own points (20, 150) and
       (250, 250), which then passed, and no constraint point lay between D slews of 40 and 160 ps.
     - Four points of each constraint table that chose nothing, at (9, 290), (75, 200), (110, 75) and
       (290, 9) ps, with the older ones cover every interval of both axes, and
       ``tests/test_unseen.py::test_the_constraint_points_cover_every_interval_of_the_ci_grid`` checks that.
       A point that misses fails CI.
   * - 6
     - The comparison with OpenSTA read setup alone, since ``report_dcalc`` prints the setup arcs unless asked
       for the hold ones, and every point lay in a first or inner interval.
     - ``tests/test_unseen.py::test_interpolation_agrees_with_opensta`` reads the hold arcs with ``-min`` and
       adds a point in the last interval of both axes of every table kind, with each lookup matched to its arc
       and quantity in OpenSTA's order.
   * - 7
     - The README's time points of a constraint trial and the worst remaining midpoint of the results came
       from no output of the product, and the unseen list's error messages counted rows without the comment
       lines.
     - ``toage lib`` prints each table's most time points of a trial and its worst midpoint on each axis, and
       ``constraint_tables.csv`` holds them; ``tests/test_cli.py::test_table_line_and_summary_by_hand`` checks
       both against a hand calculation, and ``tests/test_constraint.py::test_sessions_count_the_most_time_points_since_a_count``
       the count. ``tests/test_unseen.py::test_a_garbled_line_is_named_as_the_file_counts_it`` expects the
       file's own line number.
   * - 8
     - Every job parsed the kit netlist and looked up the kit Liberty again, so planning the cost benchmark's
       408 sessions took about a minute of CPU.
     - ``toage/kitcell.py`` reads each cell's kit structure once per cell and corner.
       ``tests/test_kitcell.py::test_planning_a_cell_reads_the_kit_once`` counts one parse of each while the
       cost benchmark plans a cell. ``doc/results.md`` gives the planning time before and after.
   * - 9
     - ``doc/results.md`` named folders of the machine that ran each run, and its ageing table at 20 ps and
       2.88 fF came from the earlier sample workload.
     - The runs table says what was run and where in words, and the ageing table is run S7's.
