The fosc bench
==============

``python3 -m sulqa.bench fosc`` counts the biquad's own oscillation at its
first oscillating Q code and sets the counted frequency against the
small-signal f0 there. It checks the cells' describing-function estimate of
that shift (doc/cells.rst, Counted-frequency shift) on the whole biquad, as
``make char-transient`` does on the cells' loop. Signoff runs it at tt_27
only, for the osc_shift row, and it can be run alone at any corner of the
limits:

    python3 -m sulqa.bench fosc --corner tt_27

How it runs
-----------

The bench loads the qsweep testbench and takes its first steps from qsweep.
It finds the F code nearest 10.7 MHz, then fits Q codes from 0 up to the
first oscillating code n. The fitted 1/Q at n - 1 and at n gives the excess e,
the share of a unit by which n is past zero damping. For example, at tt_27
1/Q is +0.00523 at code 10 and -0.00272 at code 11, so n = 11 and
e = 0.342.

The cells' estimate (``sulqa.char.shift.estimate``) then gives the settled
amplitude of BP and the shift at n with the bench's own excess. It takes the
loss, share, base, unit and LP's conductance from the hand analysis at the
corner. BP's and LP's capacitance come from the analysis too, at codes n and
F, but both are scaled by one factor so that the cells' gm_w1 and gm_w2 give
the bench's fitted f0. That takes out the analysis's 30 fF wiring estimate on
the schematic, and follows whatever the extraction adds on the layout.

The transient starts on the predicted limit cycle. BP is split by the
predicted differential amplitude about its op point, and LP sits at its op
point, where it crosses zero when BP peaks. These four values go in as an
``.ic`` line without ``uic``, so the transient's op point holds them and
every other node settles about them. The testbench's nodeset on BP and LP is
kept, and the session still fails on source stepping or a transient op. The
run uses the trapezoidal rule with a maximum step of 1 ns for 160 cycles of
f0. Its rising zero crossings of BP (less the op point's differential value)
are counted over the last 60 cycles, and the count is refused unless the mean
cycle amplitude of the window's two halves differs by less than 0.2 %.

The trapezoidal rule alone counts low by (w h)^2/12, 0.0377 % at 10.7 MHz
and 1 ns. The bench takes that error, averaged over the steps the run took in
the window, off the raw shift. The designed shift is close to zero, so a
ratio to the estimate would mean nothing, and the check is absolute. The
corrected shift must lie within 0.03 % of the estimate, or the bench prints
its figures and exits 1.

The .ic needs a second load of the deck. A second ``source`` of the biquad
into a live session took 37 s, where a fresh session loads it in about 15 s,
so the bench closes its session and opens a new one in ``transient/`` inside
its run folder. The corner for the estimate is read from the testbench's title
line, so a header run under signoff must name its corner (signoff sets
``SIGNOFF_CORNER``).

Figures
-------

========================  ================================================================
figure                    meaning
========================  ================================================================
``f_code``                the F code nearest 10.7 MHz
``osc_code``              the first oscillating Q code n
``excess_units``          e, from the fitted 1/Q at n - 1 and n
``f0_mhz``                the small-signal f0 at n
``f_counted_mhz``         the counted frequency
``amplitude_mv``          the predicted differential peak amplitude of BP, where the run starts
``settled_mv``            the mean cycle amplitude of BP in the count window
``envelope_change_pct``   the change of the mean amplitude from the window's first half to
                          its second
``steps_at_max_pct``      the share of steps in the window that were exactly 1 ns
``shift_raw_pct``         (f0 - f_counted) / f0
``shift_correction_pct``  the trapezoidal error (w h)^2/12 over the window's steps
``shift_pct``             the raw shift less the correction, which the osc_shift row reads
``shift_estimate_pct``    the cells' estimate at n with the bench's excess
``shift_error_pct``       shift_pct less shift_estimate_pct, within +-0.03 %
``tran_us``               the simulated time
``tran_seconds``          the transient's wall clock
``bench_seconds``         the process's time from start to the last figure
========================  ================================================================

Every shift is in percent below f0.

Results at tt_27
----------------

Run: ``python3 -m sulqa.bench fosc --corner tt_27`` on the schematic netlist,
alone on one core.

=====================  ==============
figure                 value
=====================  ==============
F code, Q code n       72, 11
excess e               0.342 unit
f0 at n                10.7003 MHz
counted frequency      10.6962 MHz
predicted amplitude    13.444 mV
settled amplitude      13.530 mV
envelope change        +0.043 %
steps at 1 ns          100 %
raw shift              +0.03748 %
trapezoidal error      +0.03767 %
shift_pct              -0.00019 %
shift_estimate_pct     -0.00026 %
shift_error_pct        +0.00007 %
=====================  ==============

The counted shift and the estimate agree within 0.0001 %, against the
0.03 % tolerance and the osc_shift row's 0.25 %. The amplitude settles 0.6 %
above the prediction, and the envelope then closes about 1.6 % of what is
left a cycle, so 100 cycles bring it well inside the 0.2 % hold. A run of 320
cycles from the same start gave the same corrected shift within 0.00004 % for
count windows from cycles 50 to 110 up to cycles 200 to 300. Every op point
was reached by Newton.

The bench took 120 s (``bench_seconds``), of which the transient of 14.95 us
took 85 s, about 5.7 s per simulated microsecond. The rest is the two loads
of the deck and the 21 AC fits of the F search and the Q sweep.

Tests
-----

``tests/test_bench_fosc.py`` checks the pieces on fakes: the start and its
``.ic`` line, a start that the run ignored, the excess from the fitted 1/Q,
the scaled node capacitance, the count on a settled, a growing and a garbled
waveform, and the comparison just inside and just past 0.03 % in both signs,
on its own and through ``run`` with a counted cosine. It also runs the
command once at tt_27 and holds its figures to the same limits (about
2.5 minutes).
