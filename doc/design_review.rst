Design review
=============

This page keeps the faults found in the biquad plan and what became of each. A case that held for the plan stays here with the test or run that covers it, and a case whose part is not built yet is also listed in ``signoff/pending`` as a ``miss:`` row until the part and its check land.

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
     - still open (listed)
     - The landing budget carries a fourth term, the counted-frequency shift, taken from ``make compression`` at the worst corner and at the smallest first-oscillating Q code over the corners (finding C below). The integrator and Q-bank design must bring that term inside the budget within the 60 uA supply (finding B).
     - ``make compression`` and doc/osc_compression.rst; pending row ``miss:review2_osc_compression``
   * - 2
     - The F search can stop the oscillation it measures. The Q code is found once at F code 64, and excess phase, which raises Q in proportion to f0, is smaller near the target code, so the chosen code can stop oscillating and the model ends in an error. The mechanism holds. With an F unit of 0.75 % of the code-0 capacitance, f0 near F code 110 is about 10 % below F code 64, not 15 % (finding G).
     - not built yet
     - The tuning model raises the Q code by one and goes on when oscillation stops during the F search. At the final F code it finds the first oscillating Q code again and repeats the single-step F comparison at that code before backing off two codes (finding C). A Q code that reaches 31 without oscillation is an error.
     - tuning-model tests with a table whose threshold moves with F, when the model is built; pending row ``miss:review2_search_stops``
   * - 3
     - The analog trim is never switched on. Every binding row holds QTRIM at VSS and no bench, row or fault moves it, so a trim that adds nothing, or six units, passes LVS and every row. The case holds by reading the specification and the bench list.
     - not built yet
     - The qsweep bench prints the step of 1/Q from QTRIM at VSS to QTRIM at VDD, in Q units, at the Q = 20 setting, together with a check that 1/Q falls monotonically over a few QTRIM points. Our own row then asks for two units within a stated tolerance at every corner.
     - the qsweep bench and its row, when built; pending row ``miss:review2_trim_never_on``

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
