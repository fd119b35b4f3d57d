Design review
=============

The tables below hold the faults found in the plan before design work began (round 1), the
cases filed against it later (round 2), the review of the revised wire plan and the device repair
(round 3), the findings of the review of the landed device table, the review of the keeper,
Liberty, paths and CI budget plans (round 4), and the review of the plans for wires at
temperature, the routed input edge, one ngspice session a table and the sequential cells
(round 5).
Each row gives the failing case, its severity, the fix and the test or run that covers it in this
repository. A part that is not built yet says
so plainly, and its rule stands in the description of its ``not-built:`` row in
``signoff/pending``.

Round 1
-------

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 34

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - A
     - high
     - ID0 is taken at VGS = VDS = 1.8 V, but a saturation term with (1 + lambda VDS) does not
       pass through it, so the table's ID0 and the CSV disagree.
     - The card no longer carries the table's parameters. The table's ID0 is the ngspice
       current at VGS = VDS = 1.8 V, the CSV carries it beside the card, and the ID0 point is
       always in the held-out set, so the card's error there is part of the judged figure.
     - ``tests/test_fit.py::test_held_out_quarter_size_and_fixed_points`` (the ID0 and IOFF
       points are always held out), ``tests/test_thesis.py`` (ID0 read exactly from the sweep),
       and the current error of every run of the devices bench.
   * - B
     - high
     - Equation (3.6) has no VDS term, so just above VTH0 at VDS = 50 mV the lower branch is
       17 to 61% high.
     - The card uses BSIM4's effective overdrive and its drain factor, which carry the VDS
       dependence through weak and moderate inversion with no join between branches.
     - ``tests/test_model.py::test_log_current_at_one_bias_by_hand`` at VTH0 + 20 mV with
       VDS = 25 mV and 1.8 V; the held-out current error, which includes the VDS = 0.05 and
       0.15 V curves, in every run of ``lean-trace devices`` and of the devices bench.
   * - C
     - high
     - IOFF read at the drain with the default gmin is mostly gmin current into the bulk.
     - Own bulk source, source-terminal current, gmin 1e-18 S, abstol 1e-20 A. The report
       says that junction leakage and GIDL are excluded.
     - ``tests/test_spice.py::test_ioff_settles_with_gmin`` (IOFF moves less than 0.02 decade
       for a further decade of gmin, and agrees within 1% with a separate one-point deck).
   * - D
     - high
     - Stacked upper devices have lifted sources, and the cells use 0.42 and 0.65 um widths
       that the kit bins apart from 1 um.
     - Body sweeps at VSB 0.3 and 0.6 V with gamma fitted, and instances at the cells' widths
       in the same deck.
     - ``tests/test_fit.py::test_narrow_fit_meets_limit_with_body_bias`` (the 0.42 um nfet_01v8
       card at tt meets the current limit on its held-out VSB = 0.45 V curves at every fit
       temperature), and the devices bench, which judges the cards at every width. The nand3_2 pull-down stack's DC
       current with every gate at 1.8 V and the output at 0.9 V is within 0.5% of ngspice on the
       kit netlist (``tests/test_stacks.py::test_nand3_2_stack_current_against_ngspice``).
   * - E
     - high
     - The closed form (4.9) has a pole inside the ring's supply grid.
     - The ring period is predicted by integrating one loaded stage in time.
     - ``leantrace/ring/stage.py`` and ``predict.py`` integrate the stage, and the ring rows at
       1.2, 1.5 and 1.95 V judge the prediction in ``signoff run``.
       ``tests/test_stage.py::test_closed_form_pole_is_reported_not_returned`` checks that the
       closed form returns a pole marker there, and ``reports/ring.md`` counts the grid points
       at the pole.
   * - F
     - high
     - Device sweeps stopped at 1.8 V while the ring runs to 1.95 V, and the ring rows sat
       mid-grid.
     - Sweeps reach 1.95 V, and the locked ring rows sit at the grid's corners and at 1.5 V
       between fit temperatures.
     - The sweeps to 1.95 V (``leantrace/devices/sweeps.py``), and the locked rows
       ``ring_period_error`` and ``ring_period_error_law`` in ``signoff/ring.limits.toml``, judged
       by the ring bench in every ``signoff run``.
   * - G
     - medium
     - Two benches running one deck race on the cache, and a retry can cross the bench limit.
     - A flock per deck hash around check, run and publish; count-limited ring retries.
     - ``tests/test_spice.py::test_two_processes_share_one_run`` (two processes ask for one
       deck, ngspice runs once and both read the result), and
       ``tests/test_ring_measure.py`` (a failed period measurement reruns with one more period,
       at most twice). The ring bench sets ``minutes = 30``.
   * - H
     - medium
     - CI ran only the benches, and the ngspice start-up file differed between modes.
     - ``make test`` runs the CLI on the CI sample and a consistency check, and one start-up
       file, hashed into each deck, serves every mode.
     - ``make test`` steps 2 and 4 (``lean-trace devices --sample ci`` and
       ``python -m leantrace.consistency``), and ``tests/test_spice.py::test_key_follows_startup_file``.
       ``make test`` step 3 reads every SPEF of ``lean-trace wires --sample ci`` into OpenSTA.
   * - I
     - high
     - The CI budget undercounted the ring and the wire decks.
     - Budget recomputed, and wire circuits grouped 12 to a deck.
     - ``.ci/run`` prints its duration. The ring bench runs 21 rings (7 rows at 3 corners);
       each ring deck takes about 60 s of one core whatever its period, because the maximum
       time step is a fixed share of the period. The wires bench runs one deck of 18 circuits a
       driver, corner, temperature and length; the README gives CI's 2-core time.

Round 2
-------

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 34

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - high
     - A strong driver (1.5 kohm step) on line20 at 2000 um. The ngspice run of
       ``tests/cases/wires/line20_2000um_step.sp`` gives 118 ps at the driver pin and 296 ps
       at the sink, so the wire takes 178 ps, while D2M from the pin gives 115 ps and Elmore
       151 ps. Adding a ramp-based wire delay to the pin delay lands at most near 269 ps,
       well outside 5%.
     - The sink delay is taken from the whole sink response rather than by adding a wire
       delay to the pin's. Round 3, finding J, replaced the combined moments by a convolution.
     - ``tests/test_reductions.py::test_strong_driver_long_line`` (D2M and pi-model sink
       delays within 5% of ngspice on this case, with and without the sink pin); the wire-only
       figure of ``lean-trace wires`` (reports/wires.md); and the rows wire_pi_error and
       wire_d2m_error of every ``signoff run``, where the five driver models carry the pin
       waveform to each sink through the two-pole transfer or the D2M lognormal.
   * - 2
     - high
     - The ring rows judge six points a corner, so a 15% miss at ss, 1.2 V and 70 C passes CI.
     - ``lean-trace ring`` fails on any grid point above 10%, a release needs a passing
       full-grid run, and the project's configuration adds a row at 1.2 V and 70 C.
     - ``ring_period_error_low_supply_law`` in ``signoff/lean-trace.toml``, judged in every
       ``signoff run``, and ``tests/test_ring_limits.py`` (a point just past 10% is a miss).
   * - 3
     - medium
     - The wire rows judge only 300 and 2000 um, so a miss at 100 or 1000 um (light loads,
       where the cell's own capacitance matters most) is never judged.
     - The wires bench will run all four lengths.
     - The wire-only figure of ``lean-trace wires`` runs all four lengths, and the wires bench
       runs the five drivers at all four (``length_um`` of the locked rows in
       ``signoff/wires.limits.toml``, judged in every ``signoff run``).

Round 3
-------

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 34

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - J
     - high
     - D2M on the combined moments of the pin waveform and the tree depends on where time zero
       lies, and misses by ratios of 7.7 and 15.6 with a 400 ps ramp on line20 at 100 and
       300 um behind 1.5 kohm.
     - D2M's sink response is the pin waveform convolved with the lognormal impulse response
       whose median is D2M and whose mean is m1.
     - ``tests/test_reductions.py::test_ramp_delay_moves_every_sink`` (an input 1 ns later
       moves every model's sink delay by 1 ns to 0.01 ps); the wire-only figure of
       ``lean-trace wires`` with 50, 150 and 400 ps ramps and a step on every tree and length
       (reports/wires.md).
   * - K
     - high
     - The wires budget scaled a 144-transistor probe to decks of about 1,690 transistors.
     - One reference deck per driver, corner, temperature and length.
     - ``leantrace/wires/reference.py`` writes one deck a driver, corner, temperature and
       length, so the inv2-pmos-length fault reruns the inv_2 decks only. The README gives
       CI's 2-core time and where a wires deck spends it.
   * - L
     - high
     - Leaving out every driver that rests on a left-out fit empties the wire rows.
     - A driver is built from the fits it needs and left out only on its own wire error; a
       wires bench with nothing to judge fails.
     - ``tests/test_wires_flow.py::test_bench_with_nothing_left_to_judge_fails`` and
       ``test_left_out_fit_must_name_the_driver`` (a driver resting on a left-out fit is judged,
       and its row must name it). The device table leaves no part of nfet_01v8 or pfet_01v8_hvt
       out today.
   * - M
     - medium
     - The lvt-for-hvt fault on a driver row would look up an lvt card at 0.42 um, which is
       never fitted, and crash.
     - The fault stays on the device row device_current_error.
     - The ``[[fault]]`` entry lvt-for-hvt in every ``signoff run``.
   * - N
     - low
     - The ring bench's 30 minutes were set from 2 s of one core per simulated ns, which two
       reruns could pass.
     - No change: the slowest gated ring took 2.5 minutes with no rerun.
     - The ring bench's record in every ``signoff run``.

Review of the landed device table
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 34

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - high
     - The held-out quarter lies on the training curves, 10 or 25 mV from trained neighbours.
       Curves between the training curves gave 6.0 to 8.0% on nfet_01v8 and 5.9 to 7.8% on
       pfet_01v8_hvt, in moderate inversion and the linear region, where the quarter gave under
       5%.
     - Every deck holds held-out curves between the training curves (Id-Vg at four drain
       voltages, Id-Vd at ten gate voltages, body curves at VSB 0.15 and 0.45 V), and each
       figure is the worse of the quarter and the curves. The card became BSIM4's core with no
       join between branches, fitted at once over the fit temperatures.
     - ``tests/test_fit.py::test_fit_never_sees_held_out_points`` (tripled held-out currents on
       the quarter and on the curves give the same card); the device rows in every
       ``signoff run``; ``lean-trace devices --jobs 8`` (reports/device_table.md), in which
       every part meets both limits on both sets.
   * - 2
     - high
     - The temperature law missed between fit temperatures: 15.1% for nfet_01v8 at 70 C and
       19.2% for pfet_01v8_hvt at 0.42 um, 70 C.
     - Each card parameter is a straight line in temperature and the prefactor follows (4.6),
       so the law is part of the card. The locked rows device_law_current_error and
       device_law_ioff_error judge it at 0, 85 and 125 C at every corner, on decks that no fit
       reads.
     - The devices bench at 0, 85 and 125 C in every ``signoff run``;
       ``tests/test_fit.py::test_part_just_past_each_limit_fails`` (law parts too),
       ``tests/test_fit.py::test_judgement_takes_the_worse_part_in_both_orders`` and
       ``tests/test_fit.py::test_judge_needs_held_out_curves``;
       ``tests/test_checks.py::test_law_parts_are_listed_apart``.
   * - 3
     - medium
     - The pass depended on the draw. Seeds 20261222 and 7 left out 9 and 10 of the 96 parts
       against 7 with seed 1481, and six parts that passed with seed 1481 missed a limit.
     - ``lean-trace devices --held-out-seed N`` draws the quarter with another seed, refits the
       cards, names the seed and gates nothing. CI keeps seed 1481.
     - ``tests/test_cli.py::test_another_seed_writes_apart_and_names_itself``; full runs with
       seeds 7 and 20261222 (every part meets both limits, see the README's results).

Round 4
-------

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 34

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - O
     - high
     - Keepers from 0.42 to 4 um modelled with the card fitted at 0.42 um come out 27 to 30%
       narrow, because the current per micron of pfet_01v8_hvt falls from 146.9 uA at 0.42 um to
       87.8 uA at 4.0 um (ff, 150 C, VGS 1.8 V, VDS 0.9 V).
     - pfet_01v8_hvt cards at 0.42, 0.549, 0.55, 0.75, 0.999, 1.0, 2.0, 2.999, 3.0, 3.5 and 4 um,
       every kit bin from 0.42 to 4 um at both of its ends, fitted alike and judged by the devices
       bench. The keeper current per micron is linear in width between the fitted widths of the
       trial width's bin, and (3.10) is solved on width one interval at a time from the narrowest.
     - The keeper_width_error row at ff 110 and 150 C in every ``signoff run`` (worst 1.89%, 34
       cases in range, reports/keeper.md);
       ``tests/test_keeper.py::test_keeper_current_per_micron_at_one_and_a_half_microns`` (104.60
       against ngspice's 104.09 uA/um), ``::test_width_and_current_by_hand_from_one_device_runs``
       (0.5558 um against 0.5579 um from one-device ngspice currents) and
       ``::test_hvt_widths_hold_each_kit_bin_at_both_ends``; the fault keeper-leak-at-vdd.
   * - P
     - high
     - The domino gate with its keeper is a latch. Without ``.nodeset`` the DC sweep of OR32 with
       nfet_01v8_lvt at ff, 150 C starts discharged and the crossing measure fails.
     - ``.nodeset`` on the dynamic node, the output and the keeper gate of every circuit, a
       precharge check on the first point of every sweep that names the gate, and each
       bisection step a sweep from 0 V to the noise. The sweeps are slow transient ramps (finding
       K1 below).
     - ``tests/test_keeper.py::test_dropped_nodeset_fails_the_precharge_check`` (the dynamic node
       starts at 0.685 V and the output at 1.763 V) and
       ``::test_precharge_check_just_past_each_limit``; the keeper_noise_error row at every corner
       and at -40, 110 and 150 C (worst 0.23%, reports/keeper.md).
   * - Q
     - medium
     - The keeper and Liberty lines, costed with one deck a gate, would take CI from the measured
       50 minutes on two cores to 65 to 70 minutes.
     - The existing CI is brought to at most 35 minutes on two cores first: the driver models
       are integrated on plain floats (by odeint then, by the project's TR-BDF2 since issue 28) and read each device spline through the bicubic
       polynomial of its knot cell, the coarse first pass of each wire case leaves D2M out, the
       ring stops after 1.2 periods, measured at n25 after 0.05 periods, and pytest runs beside
       the device sample. Fault copies read the reference decks from the copied cache where the
       patch leaves the deck text unchanged, which held before this change too.
     - The README's 2-core time and its breakdown, measured with ``.ci/run`` on a clean clone
       (28 min 4 s on commit a75ff74, against 43 min 1 s on 1e0e6fc).
       ``tests/test_reference.py::test_deck_text_does_not_follow_the_project_folder``,
       ``tests/test_ring_measure.py::test_measured_node_first_rises_after_the_settle_time`` and
       ``tests/test_drive.py`` (the cell polynomials against the splines they come from). The
       keeper line is measured in the README: ``.ci/run`` on a clean clone of a76599e took 46 min
       8 s on two cores, the keeper bench about 3.5 core-minutes and its fault 38 s, and the device
       sample 6.5 minutes more than before for the 27 keeper-width cards. With the Liberty and paths
       lines, ``.ci/run`` on a clean clone of 9b5cb43 took 73 min 56 s on two cores, past the plan's
       46 minutes and CI's 60 (the README gives the steps). With the compiled node equations
       and the batched Jacobian, a clean clone of c0cb25c took 58 min 30 s on two cores, past
       46. With the host-independent fit and integrator of issue 28 a clean clone of 850d715 took
       43 min 28 s with nothing heavier than file edits beside it: within CI's 60 minutes and the
       plan's 46. Round 5's finding T measures the budget again once the flip-flops and the
       wire-r-at-reference fault land.


Round 5
-------

Findings R and S belong to the sequential cells (dfxtp_1 and dfrtp_1, with a registered adder4),
and T to the CI budget once the wires at temperature and the sequential cells land. None of those
parts is built yet: the sequential cells come with issue 32 and the wires at temperature with
issue 29. The tests that the plan names for each finding come with its part; no test of them is
in this repository yet. The same review corrected the plan's wording of signoff's constraint
check (the written value plus a margin must work, and a tight point 30% short must disturb the
cell); the project measures no setup, hold, recovery or removal yet, so nothing here rests on
that wording.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 34

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R
     - high
     - Setup and hold by bisection from a fixed bracket of -1.5 to 2.5 ns: dfxtp_1 at ss, -40 C,
       1.6 V with a 5 ns D ramp has its setup for a falling D between 2.5 and 3.0 ns and its hold
       near -2.1 ns, both outside the bracket, so bisection converges on the bracket's end.
     - The bracket is built from the point's slews (minus and plus the sum of the two slews plus
       1 ns), both ends are simulated first, a failing bracket is widened by doubling at most
       three times, and a point still not bracketed fails with the cell, corner and point named.
     - Not built yet (sequential cells, issue 32). Planned: a test at ss, -40 C with a 5 ns D
       slew whose setup and hold lie inside the built bracket and outside the old one, and a
       test with a bracket that cannot hold, which must fail.
   * - S
     - high
     - Removal by the 10% clock-to-Q push-out of recovery: dfrtp_1 at tt, 25 C still captures
       with RESET_B released 100 ps and 160 ps after the clock, and holds its reset level only
       from about +180 ps, so a removal written near +98 ps fails signoff at every corner.
     - Removal is the least release after the clock at which Q stays at its reset level with a
       glitch under 10% of the swing; recovery keeps the 10% push-out rule.
     - Not built yet (sequential cells, issue 32). Planned: tests at tt, 25 C with the release at
       +100 ps (captures) and +180 ps (holds), and signoff's arcs check on dfrtp_1 at the twelve
       corners.
   * - T
     - medium
     - The CI budget counts eight combinational cells and four faults. The flip-flops add about
       260 s of one core at the rebuilt Liberty corner, and the fault wire-r-at-reference reruns
       the 24 wires points, about 2 minutes on two cores; the total is estimated at 50 to 52
       minutes, unmeasured.
     - Both lines are added to the budget, and the issues that add them give the measured 2-core
       CI time.
     - Not built yet: neither line has landed. The README's 2-core CI time is measured again by
       the wires and sequential issues on a clean clone. Before either, a clean clone of 97c6b2e
       (issue 37) took 56 min 34 s and one of e02ac45 (issue 41) 77 min 52 s on this machine's two
       cores, past the plan's 46 and the second past CI's 60 (the README gives the steps).

Found while building the repairs of issue 28
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 34

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - H1
     - high
     - The device fit's figures followed the kernels that numpy and OpenBLAS pick: nfet_01v8 at
       ff, -40 C gave current errors of 1.82 / 1.88% with the machine's kernels, 1.80 / 1.81%
       with numpy's AVX-512 kernels switched off and 1.96 / 1.78% with OpenBLAS's SkylakeX
       kernel (one-off runs of one card). Every stage of the fit stopped on its evaluation
       bound, so last-bit differences of numpy's exp, log and arcsin and of LAPACK's solves
       carried into the card.
     - The card equations are compiled with numba and call the C library's exp, log and expm1;
       the trust-region reflective steps are the project's own, in fixed-order loops
       (``leantrace/devices/solver.py``); the table law and the thesis extraction sum their lines
       with math.fsum (``leantrace/devices/lines.py``).
     - ``tests/test_card_kernel.py`` (a card fitted with and without numpy's AVX-512 kernels, the
       same bits), ``tests/test_solver.py``, ``tests/test_lines.py``; the CI sample's device
       fits run twice under two kernel settings, every row of the two tables equal (README).
   * - H2
     - high
     - The wires figures followed the BLAS kernel: odeint's LSODA solves its Newton systems
       through BLAS, the pi-model poles came from LAPACK's eigenvalues and each cell polynomial
       from a BLAS product. The CI samples of the wires report under the machine's kernel and
       under ``OPENBLAS_CORETYPE=SkylakeX`` with numpy's AVX-512 kernels off differed in two
       printed pi-model sink slews (598.4 against 598.3 ps), so CI's consistency check could fail
       on another host.
     - The driver model is integrated by the project's TR-BDF2 (``leantrace/drivers/integrate.py``),
       the pi-model poles are taken in closed form, the cell polynomials are summed with
       math.fsum, and the sink's exponentials and logarithms come from the C library
       (doc/wires.md).
     - ``tests/test_integrate.py`` (closed forms, the Robertson problem against odeint, bounds and
       errors, and the mux2_1 test model's waveforms with and without numpy's AVX-512 kernels);
       the two-kernel run of the CI sample (README).

Found while building keeper sizing
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 34

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - K1
     - high
     - One ``.dc`` sweep holding all eight gates reads UGDN up to 0.7% low (probe decks run while
       this was built, against each gate swept alone). At each gate's fold ngspice falls back on
       gmin stepping, 79 times in the sweep at ff, -40 C, and that knocks
       other gates near their own fold into the discharged state (OR4 with nfet_01v8 at
       0.79541 V against 0.79818 V alone). Tighter tolerances, more iterations and gear
       integration leave the fallbacks in place.
     - Every sweep is a transient ramp of the input over 1 ms, 1 mV a time step for the UGDN, so
       each point starts from the one before. The eight gates of a condition take about 8 s in
       one deck.
     - ``tests/test_keeper.py::test_ramped_noise_matches_a_dc_sweep_of_one_gate`` (0.58749 V
       ramped against 0.58748 V from a ``.dc`` sweep of the gate alone, OR4 with nfet_01v8_lvt at
       ff, 150 C).
   * - K2
     - high
     - The kit's pfet_01v8_hvt bins do not meet. At ff, 150 C and |VDS| 0.99 V the current per
       micron steps from 106.4 uA at 0.999 um to 109.0 uA at 1.0 um, and bends inside a bin (137.2
       uA at 0.55 um, 125.3 at 0.75, 106.4 at 0.999). Interpolating from 0.75 to 1.0 um across the
       edge put the width of OR4 with nfet_01v8_lvt at 0.65 V 6% narrow, and a fixed-point
       iteration on width cycled at 1.0 um (a probe of the model on the first set of widths).
     - Cards at both ends of every bin, and the bracketed search of finding O.
     - ``tests/test_keeper.py::test_width_inside_an_upward_step_lies_at_the_edge`` and
       ``::test_width_takes_the_narrowest_of_two_solutions``; the keeper_width_error row.
   * - K3
     - medium
     - The linear closed form (3.9) misses the bisected widths by 13.7 to 33.9% where the keeper
       is 0.75 um or wider, because its VDSAT (0.67 to 0.79 V) lies below the 0.80 to 0.86 V
       across it. With the card's current and the keeper's gate at 0 the worst error is 4.92%,
       because the feedback node stands at 19 to 26 mV.
     - The judged width takes the card's current with the keeper's gate at the feedback
       inverter's output, from its DC transfer in the same deck as the output inverter's. (3.9)
       and the gate-at-0 width are reported beside it, and keepers past VDSAT are flagged.
     - reports/keeper.md (worst 1.89%; gate at 0 4.92%; (3.9) 33.9%).
   * - K4
     - low
     - The round 4 figures of 109.5 uA per micron at 1.0 um and a bisected 0.5606 um came from
       ngspice without the project's start-up file. With ``ngbehavior=hsa`` the same runs give
       112.3 uA per micron (a one-device probe deck) and 0.5585 um (reports/keeper.md).
     - The project's figures are all taken with its own start-up file.
     - ``tests/test_keeper.py::test_keeper_current_per_micron_at_one_and_a_half_microns``.

Found while building the Liberty
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 34

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - L1
     - high
     - With a 20 ps maximum time step, fast output transitions read up to 50% long: inv_1 at
       tt_025C_1v80, 53 ps input and 0.5 fF, gave 17.64 ps against signoff's 11.58 ps, and 266
       of 2884 arcs items failed.
     - Gear integration with a truncation bound of 0.15 sets the step through every edge
       (L4).
     - ``tests/test_liberty_cells.py::test_one_delay_against_a_second_ngspice_run``; the arcs
       check of ``signoff run signoff/liberty.toml``.
   * - L2
     - medium
     - A timing deck of hundreds of circuits is large in ngspice: mux2_1's 486 take 3.9 GB, and
       eight decks at once on a 23 GB machine had one killed for memory. The time a step takes
       grows faster than the deck (735 s in one deck against 317 s in nine).
     - A cell's input transitions are split into decks of at most 800 transistors, and only the
       measured vectors are saved. Eight decks now run at once.
     - ``tests/test_liberty_cells.py::test_timing_deck_holds_a_circuit_a_grid_point_with_its_own_ramp``;
       the full runs of ``lean-trace liberty --jobs 8``.
   * - L3
     - low
     - buf_8's run stopped with "timestep too small" on its very last step.
     - Each run goes on 1 ns past its last reading.
     - The full runs of ``lean-trace liberty``.
   * - L4
     - high
     - A tick source with a breakpoint every 2 ps over the first nanosecond of each edge, the
       first fix of L1, left the fault in place after slow inputs, whose outputs move later:
       mux2_1 at tt_150C_1v80 and 1500 ps read transitions up to 21% long against a run with
       1 ps steps. signoff missed only 6 of 2176 arcs items, because it checks one grid point a
       table. With gear and a 200 ps largest step, inv_2's internal energy at 10 ps and 0.5 fF
       came out a third high, because the energy integral reads the saved points.
     - ``.option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15`` and a largest step of
       20 ps. Delays and slews then agree with 1 ps runs within 0.6% and energies within 1.3%
       (doc/liberty.md).
     - ``tests/test_liberty_cells.py::test_one_delay_against_a_second_ngspice_run`` at 1500 ps
       into 0.5 fF; the energy items of the arcs check.
   * - L5
     - medium
     - On the kit's grid with middles only in its last two intervals, bilinear lookup missed by
       up to 8.5% between points, in intervals at both ends of each axis. With every interval
       halved, buf_8's delay between 2979 and 5000 ps still missed by 4.5 ps at ff_100C_1v95,
       where a strong cell's delay bends through zero after a slow input.
     - Every kit interval is halved, and the last interval of the input transition is halved
       once more: 14 by 13 points.
     - ``tests/test_liberty_cells.py::test_grid_gains_a_middle_in_each_interval``; the between
       items of the arcs check.
   * - L6
     - high
     - Whole-swing charge timed twelve inv_1 inputs 13% slow; charge to the input's 50% timed
       inv_1 chains 15% fast.
     - Charge until the cell's output crosses 50%, over the input's swing then.
     - fanout12 and the chains (paths bench);
       ``tests/test_liberty_cells.py::test_capacitance_is_read_up_to_the_output_crossing``.
