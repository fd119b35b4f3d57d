Design review
=============

The table below holds the faults found in the plan before design work began (round 1) and
the cases filed against it later (round 2). Each row gives the failing case, its severity, the
fix and the test or run that covers it in this repository. A part that is not built yet says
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
     - The whole model is normalised by its own value at VGS = VDS = 1.8 V, VSB = 0, so it
       equals ID0 there for any parameters.
     - ``tests/test_model.py::test_model_equals_id0`` (lambda and eta not zero, 1e-9 relative).
   * - B
     - high
     - Equation (3.6) has no VDS term, so just above VTH0 at VDS = 50 mV the lower branch is
       17 to 61% high.
     - The lower branch is the forward-minus-reverse form, joined to (3.1) with continuous
       current and first derivatives.
     - ``tests/test_model.py::test_lower_branch_by_hand`` at VTH0 + 20 mV, VDS = 25 mV and
       1.8 V; the held-out current error, which includes the VDS = 0.05 V points, in every
       run of ``lean-trace devices`` and of the devices bench.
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
       fit at tt, 27 C meets the current limit on its held-out VSB = 0.6 V points), and the
       devices bench, which judges the fits at every width. The nand3_2 stack current against
       ngspice belongs to the drivers, which are not built yet.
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
       OpenSTA on SPEF waits for the wires, which are not built yet.
   * - I
     - high
     - The CI budget undercounted the ring and the wire decks.
     - Budget recomputed, and wire circuits grouped 12 to a deck.
     - ``.ci/run`` prints its duration. The ring bench runs 21 rings (7 rows at 3 corners);
       each ring deck takes about 60 s of one core whatever its period, because the maximum
       time step is a fixed share of the period. The wire bench is not built yet.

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
     - The sink delay will apply D2M to the moments of the whole sink response, the
       driver-pin waveform's moments combined with the tree's, instead of adding a wire delay.
     - Not built yet. The rule stands in the ``not-built:wires:*`` row.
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
     - Not built yet. The rule stands in the ``not-built:wires:*`` row.
