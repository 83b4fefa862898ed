Design review
=============

This page keeps the faults found in the biquad plan and what became of each. A case that held for the plan stays here with the test or run that covers it, and a case whose part is not built yet is also listed in ``signoff/pending`` as a ``miss:`` row until the part and its check land.

Findings of the plan's reviews
-------------------------------

The plan's page of findings lists 23 cases from two turns of review before any design work, with the fix taken for each. The table gives what now covers each case in this project. Where the covering part is not built yet, the row names the part that brings it. The figures come from ``python3 -m sulqa.analysis`` (``make analysis``) on the committed ``design/biquad.toml`` and the tables in ``sulqa/analysis/tables/``, run on 2026-12-20.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 28 29

   * - #
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - 1
     - Q units moving f0 with the Q code
     - serious
     - Short-channel unit pair (0.42/0.25 um at 27.5 nA) in weak inversion with a long tail. One unit moves f0 by at most 0.016 % per code at any corner, against 0.06 %.
     - ``budgets.q_code_move`` at the fifteen corners in ``tests/test_analysis.py``, with a case just past the limit in ``tests/test_budgets.py``; the unit's on and off capacitance comes from an AC run of the drawn cell (``qcell.csv``). qsweep's f0 per Q code and the tune bench come later.
   * - 2
     - A slow signal-path device that simulates well and fails on silicon
     - serious
     - Every doublet device, the unit, base and trim pairs have fT of at least ten times f0 at code 0 of their corner. The least ratio is 11.2 (``qunit.pair`` at ss_125). The input doublet was moved to 0.25 um for this.
     - ``budgets.transition`` in ``tests/test_analysis.py``; ``tests/test_budgets.py::test_transition_just_past`` and the pick of the slowest device in either order
   * - 3
     - The tuning model reading points that no table holds, and the counted frequency against the small-signal f0
     - serious
     - The landing budget is computed with the counted shift per corner (rows 15 and 16 below). The model's tests come with the tuning model.
     - the landing budget in ``tests/test_analysis.py``; the tuning model and the tune bench when built (``build:tuning_model``)
   * - 4
     - CI undercounted
     - serious
     - No change here. The timed CI run comes with the benches.
     - the timed run in doc/flow_timing.rst, when the benches exist
   * - 5
     - A random noise check inside signoff
     - serious
     - The noise of the biquad at the Q = 20 code is computed here from the device tables. The trnoise check comes with the noise bench.
     - ``make analysis`` prints the noise; the fixed-seed test comes with the noise bench (``build:bench:noise``)
   * - 6
     - A factor of 2 in the half-circuit convention
     - moderate
     - Every figure per half circuit. An AC run of a loop of two design doublets with one drawn unit, ideal tails, loads and capacitors, gives f0 within 0.07 % and the step of 1/Q within 3 % of the formulas.
     - ``tests/test_integrator_ac.py``, which also fails on twice and half the step
   * - 7
     - The loss window admitting a failing design
     - moderate
     - The window is evaluated on D (loss less base) at every corner with the least and greatest unit.
     - ``budgets.loss_window`` in ``tests/test_analysis.py``; cases just past both bounds and the picks in either order in ``tests/test_budgets.py``
   * - 8
     - A fault planted only in a netlist
     - moderate
     - Faults are patches of the sizing or generator path, rebuilt by signoff.
     - signoff's fault check (cut_spacing, ring_gap); q_unit_double comes with the Q bank
   * - 9
     - A peak-reading fit failing near the threshold
     - moderate
     - The loop check already fits (b1 s + b0)/(s^2 + a1 s + a0) with a signed a1. The shared bench fit comes with ``sulqa.bench``.
     - ``sulqa.analysis.stacks.fit_bandpass`` in ``tests/test_integrator_ac.py``; the bench's fit tests come with qsweep
   * - 10
     - CMRR near infinity on a symmetric netlist
     - moderate
     - Not a hand-analysis figure.
     - the qsweep bench, when built
   * - 11
     - QTRIM reaching 5.6 units
     - moderate
     - The trim is a pair of the units' kind at two units' current, so its full range is 2.0 units at every corner.
     - ``budgets.trim_range`` in ``tests/test_analysis.py`` and ``tests/test_budgets.py::test_trim_just_past``; the QTRIM = VDD point of qsweep comes later
   * - 12
     - The integrator tail starved at ss and -40 C
     - minor
     - An op-point run of every stack at every corner. The least Vds - Vdsat at ss -40 C is 133 mV (``input.tail``), against 50 mV. The tails carry 0.93 to 1.00 of their reference, and the budgets use those currents.
     - ``headroom.csv`` and ``budgets.headroom`` in ``tests/test_analysis.py``; ``tests/test_stacks.py``
   * - 13
     - A negative supply figure, or IREF counted twice
     - minor
     - Magnitudes, IREF once. At most 36.7 uA at the Q = 20 code.
     - ``tests/test_budgets.py::test_supply_counts_magnitudes_and_iref_once``; qsweep's idd_ua later
   * - 14
     - A retune time divided by a fitted damping near zero
     - minor
     - The retune time uses the design damping.
     - ``tests/test_equations.py::test_time_constant_refuses_zero_and_negative_damping``
   * - 15
     - One count offset leaving half the range of the shift
     - serious
     - A loss of 0.46 to 0.47 gm_w with a base cell of 0.37 to 0.40 gm_w, so one unit of excess needs 1.81 % compression at most. The shift spread about one offset is at most 0.03 % at any corner, and the landing sum at most 0.29 % against 0.42 %.
     - ``budgets.compression`` and ``budgets.landing`` in ``tests/test_analysis.py`` with cases just past each in ``tests/test_budgets.py``; the tune bench's rows later
   * - 16
     - The doublets' gate capacitance rising with amplitude
     - serious
     - The shift adds each node's effective input capacitance from an AC sweep of the doublets against bias (``doublet_cin.csv``). It adds at most 0.016 %.
     - ``tests/test_compression.py``; the counted transient comes with the cells
   * - 17
     - Mismatch undoing the doublet's cancellation
     - serious
     - Not covered yet. The 30 mismatch samples of the shift come with the cells.
     - the cells issue and an own tune row on the tt samples, when built
   * - 18
     - The fosc transient not fitting its budget
     - serious
     - Not a hand-analysis figure.
     - the fosc bench and the timed CI run, when built (``build:bench:fosc``)
   * - 19
     - A ratio test on a shift designed near zero
     - serious
     - The estimate is absolute here. Its transient check comes with the cells.
     - the cells' counted transient and the fosc bench, when built
   * - 20
     - Two rules for a search that stops oscillating
     - minor
     - One rule kept.
     - the tuning-model tests, when built
   * - 21
     - A wrong unenhanced Q in the loss window
     - minor
     - D is shown at every corner with the Q at code 0 (11.1 to 14.9).
     - ``make analysis``; ``tests/test_budgets.py`` window cases
   * - 22
     - 80 uS needing about 11.5 uA per doublet
     - minor
     - The supply budget takes every current from the sizing file. Each integrator doublet runs two 5.4 uA tails for 77 uS at 27 C.
     - ``budgets.supply`` in ``tests/test_analysis.py``
   * - 23
     - Figures for the wrong doublet, and the cancellation claimed over corners
     - minor
     - The plan's page was corrected. Here the doublet ratio is chosen over the fifteen corners from describing functions (4.0 of 3.5 to 5.0, by its worst spread of 0.028 % against 0.098 % and more).
     - ``compression.choose_ratio`` in ``tests/test_compression.py``

Two figures of the plan did not hold in the hand analysis, and the numbers above use ours. The excess phase of the integrators takes 0.028 to 0.038 gm_w of damping at these sizes, read from an AC run of the loop at every corner (``loop.csv``). Driving one doublet alone with its outputs held gives a lag that reads about a quarter higher, because part of the gate-drain current returns through the input node in the loop (``tests/test_excess_phase.py``). The retune time with both zero crossings counted is 0.76 ms, with the coarse count window set by the least half F step (a run on 2026-12-21), where the plan's 1.3 ms counts one crossing a period.

Second review of the plan
-------------------------

Three cases were raised by reading the plan and the specification. Each was checked with the shortest run the project can make today. The biquad, its benches and the tuning model are not built, so no case could be closed at its cause yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - case as we found it
     - status
     - rule carried to the part
     - covered by
   * - 1
     - The tuner counts the frequency of a compressed oscillation, while the landing check reads small-signal f0. The case held and is worse than stated. The integrator pair (W 4 um, L 1 um, 5 uA per device) compresses by 2.23 % at tt 27 C at the amplitude where the Q-unit pair has dropped by 5.9 %, and by 2.09 to 4.68 % over the fifteen corners and the two excess cases (0.005 and one full unit), against 0.5 %. The Q pair runs at gm/ID 23, so it settles at 45 to 78 mV rather than the 34 mV assumed, and the integrator pair in moderate inversion compresses 1.8 times the square-law estimate.
     - narrowed, still listed
     - The landing budget carries the counted-frequency shift as a term. With the doublet integrators, the loss of 0.46 gm_w and the base cell, the hand analysis puts the shift at -0.006 to +0.050 % over the corners for 0.1 to 1 unit of excess, and its spread about one count offset at 0.028 % at most, within 36.7 uA. The estimate rests on cells with ideal tails and no mismatch, so the row stays until the counted transient of the cells checks it.
     - ``make analysis``, doc/analysis.rst and doc/osc_compression.rst; pending row ``miss:review2_osc_compression``
   * - 2
     - The F search can stop the oscillation it measures. The Q code is found once at F code 64, and excess phase, which raises Q in proportion to f0, is smaller near the target code, so the chosen code can stop oscillating and the model ends in an error. The mechanism holds. With an F unit of 0.75 % of the code-0 capacitance, f0 near F code 110 is about 10 % below F code 64, not 15 % (finding G).
     - not built yet
     - The tuning model raises the Q code by one and goes on when oscillation stops during the F search. At the final F code it finds the first oscillating Q code again and repeats the single-step F comparison at that code before backing off two codes (finding C). A Q code that reaches 31 without oscillation is an error.
     - tuning-model tests with a table whose threshold moves with F, when the model is built; pending row ``miss:review2_search_stops``
   * - 3
     - The analog trim is never switched on. Every binding row holds QTRIM at VSS and no bench, row or fault moves it, so a trim that adds nothing, or six units, passes LVS and every row. The case holds by reading the specification and the bench list.
     - closed on the schematic
     - The qsweep bench prints the step of 1/Q from QTRIM at VSS to QTRIM at VDD, in Q units, at the Q = 20 setting, together with a check that 1/Q falls over five QTRIM points. Two goals of our own in ``signoff/biquad.toml`` hold the step at two units within the hand analysis's 10 % and the fall at every point, at every corner. The bench found the first trim broken (0.05 to 1.93 units), and the trim was drawn again (doc/biquad.rst); it now gives 2.061 to 2.127 units.
     - ``python3 -m sulqa.bench qsweep`` (``trim_falls``, ``trim_step_units``) and the goals under ``signoff run``; ``tests/test_qsweep.py::test_trim_gives_two_units

Review of the tuning changes
----------------------------

The fixes suggested for cases 1 and 2 change the tuning model and the landing budget, so they were given to a reviewer who had no part in them, with the specification, the starting values of the budget and the tuning algorithm, and nothing of the design work. The reviewer reran ``sulqa.compression``, worked the describing functions in Python and timed one ngspice transient of 33 Q units and 254 F units. Findings A to G below are the reviewer's, with what we took from each.

.. list-table::
   :header-rows: 1
   :widths: 4 36 10 28 22

   * - #
     - finding and failing case
     - severity
     - what we take
     - covered by
   * - A
     - The suggested fix used a shift of 0.7 to 1.2 %. The simulated shift is about three times that (2.23 % and 3.80 % at tt 27 C, 4.68 % at ss 125 C).
     - serious
     - The budget term comes from the simulation, not the square-law estimate.
     - ``make compression``
   * - B
     - Linearising the integrators breaks the supply row. With source degeneration at constant gm, a shift near 0.2 % needs about three times the current, so the two integrators alone take about 60 uA at ss 125 C. A larger overdrive at the same gm costs more.
     - serious
     - The suggested fix is not taken as written. The ways left open are a Q pair that limits at a smaller amplitude (gm/ID nearer the weak-inversion limit), a fixed offset of the count target, and moderate degeneration, each within 60 uA. If no mix fits, the plan must say so.
     - the hand analysis's landing and supply budgets, when written
   * - C
     - "One full unit of excess" assumes the threshold code is 10. Excess phase lowers the first oscillating code, and a code raised during the F search carries more excess when F is chosen. In a worked case with threshold code 6, the F code was picked with 1.1 units of excess (15.7 % Q-bank compression, 6.7 % shift at tt 27 C).
     - serious
     - Repeat the single-step F comparison at the first oscillating code found at the final F code, and take the budget term at the smallest such code over the corners.
     - tuning-model tests, when built
   * - D
     - A short transient misses a slowly growing oscillation. From 10 uV to a 10 mV detection level in 100 us, an excess under 0.24 of a unit reads as stable, so the detected code can carry 1.24 units.
     - moderate
     - The budget term is taken at 1.24 units, or the detection window is made long enough for the smallest excess it must see.
     - the tune bench, when built
   * - E
     - Transients at every search step do not fit CI. One 100 us transient of the whole bank was estimated at about an hour, so twelve per corner over fifteen corners would take about 180 core-hours.
     - serious
     - The search stays small-signal in CI, with the shift added per corner from the compression study. Transients run only at the landing codes, about two per corner, or outside CI.
     - the tune bench and the timed CI run, when built
   * - F
     - The trapezoidal rule reads an oscillation low by (w h)^2/12, 0.34 % at a 3 ns step, with the same sign as the compression shift.
     - minor
     - A fixed maximum step of 1 ns or less in every counting transient, with the remaining error charged to the budget.
     - the fosc and tune benches, when built
   * - G
     - The case overstated the spread of f0 over the F search (15 % where a 0.75 % unit gives 10 %).
     - minor
     - The number is corrected in case 2 above.
     - this page

The reviewer found these parts sound: raising the Q code instead of stopping, finding the first oscillating code again before backing off (the landing 1/Q is then between one and two units, Q of about 59 to 118, which is stable), the bound on the Q search at code 31, the sign of the shift (the chip lands high), and checking the shift at every corner.

Review of the trim cell
-----------------------

The trim was drawn three times. The first, a pfet pair steering its leg against VCM inside the bias cell, lost its headroom. The second passed the leg through one nfet gate driven by QTRIM, and a reviewer found two faults in it: its one-unit point ran from 0.93 to 1.40 V over the corners, so it was not a share of IREF set by QTRIM, and its pfet sources gave 5 to 9 % more current than its tail. That review's record is not kept here, only these two findings as the earlier closing note gives them. The third, the present cell, was given to a reviewer who had no part in it, with the specification, the trim's template, the rendered biquad and one testbench, and nothing else of the design. The reviewer ran ngspice on the fifteen corners, sweeps of QTRIM in 5 mV steps and 16 mismatch samples at tt 27 C, on the cell before the replica of the pair was added. Findings T4 to T8 are the reviewer's, with what we took from each.

.. list-table::
   :header-rows: 1
   :widths: 4 36 10 28 22

   * - #
     - failing case
     - status
     - what was done
     - covered by
   * - T4
     - The sources carried more than the tail with QTRIM at VDD, by 6.6 nA (6.2 %) at fs -40 C and 5.8 nA at ss -40 C, because the tail's drain sat 0.1 to 0.3 V under its diode's. Under mismatch the difference had a sigma of 11.8 nA.
     - mended at the corners
     - The tail's diode now takes its gate above a replica of the pair with its gates at VCM, as the bias cell slaves PB. At fs -40 C the sources and the tail then carry 113.3 and 110.6 nA (2.5 %), at sf 125 C 121.1 and 120.7 nA, from an op of the biquad with QTRIM at VDD. The spread under mismatch was not measured again.
     - ``miss:review4_trim_mismatch``
   * - T5
     - Under mismatch the trim's full scale ran from 1.71 to 2.68 units (sigma 12.7 %), because two more mirrors of minimum-width devices follow the leg.
     - listed
     - Not mended. The tail is the Q unit's own device, as the array needs, so its diode cannot grow without changing the ratio. The trim's binding use is at QTRIM = VSS, where it carries nothing.
     - ``miss:review4_trim_mismatch``
   * - T6
     - The full scale was 2.05 to 2.13 units at the corners, because the leg's drain sits 0.2 to 0.5 V above the NB diode's when the trim is on.
     - accepted
     - The goal's bounds are the hand analysis's two units within 10 %, and the trim now gives 2.061 to 2.127 units. A cascode on the leg would need another bias line.
     - the ``trim_step_units`` goal at every corner
   * - T7
     - With QTRIM between about 1.0 and 1.25 V the operating point needs gmin or source stepping, and at ss 125 C (1.07 V) and fs 27 C (1.08 V) a transient op.
     - listed
     - Not mended. Runs of our own show that the leg, the steering pair and the pfet diode alone, cut off from BP, already need gmin stepping at ss 125 C from 1.07 to 1.1 V. A nodeset on PT cured the hot corners and broke the cold ones (source stepping at sf 27 C with QTRIM at 0.95 V). The bench's QTRIM points (VSS, VCM and 50 mV either side, VDD) reach their op point by Newton at all fifteen corners; a sweep of QTRIM in 13 points found the source stepping again at 1.1 V at ss 125 C and fs 27 C.
     - ``miss:review4_trim_mid_op``
   * - T8
     - The transfer is near a switch: 0.1 to 1.9 units between about 0.78 and 1.05 V, and under mismatch the one-unit point has a sigma of 19 mV.
     - accepted
     - The specification fixes the two ends only, so no row is broken. Set without a loop, QTRIM places the trim within about 0.2 units. The bench's middle points sit inside the transfer.
     - this page

