The biquad schematic and its benches
====================================

``build/netlist/biquad.spice`` holds the whole filter as one subcircuit,
rendered by ``make netlist`` from ``templates/biquad.sp.j2`` and the cell
templates it includes, all sized from ``design/biquad.toml``. It is the netlist
that signoff simulates on the schematic until the layout exists.

Top level
---------

====================  ===========================  ==========================================
instance              cell                         connection
====================  ===========================  ==========================================
``xbias``             ``bias``                     IREF in, every bias line and VCM out
``xw1``, ``xw2``      ``gm_w1``, ``gm_w2``         BP to LP, and LP back to BP inverted
``xin``               ``gm_in``                    INP, INN to BP
``xq``                ``gm_q``                     BP to BP, the linear loss
``xbase``             ``qbase``                    always-on cross-coupled pair on BP
``xqbank``            ``qbank``                    Q0 to Q4, 1 to 16 units on BP
``xtrim``             ``trim``                     QTRIM, zero to two units on BP
``xcmbp``, ``xcmlp``  ``cmfb``                     common mode of BP and of LP
``xfbp``, ``xflp``    ``fbank``                    F0 to F6, the MOScap bank of each node
``XCbp*``, ``XClp*``  ``cap_mim_m3_1``             fixed capacitors between the nets of a node
====================  ===========================  ==========================================

The ports are those of the specification: VDD, VSS, INP, INN, BPP, BPN, LPP,
LPN, IREF, F0 to F6, Q0 to Q4 and QTRIM. IREF takes 1.1 uA from a source of
its own. Every figure is for exactly that current, and its tolerance is not
characterised. f0 follows IREF, and with IREF 10 % high no F code comes within
0.5 % of 10.7 MHz at -40 C.

The MIM capacitor of each node is two plates, one with its top on the P net
and one with its top on the N net, so that both nets carry the same
bottom-plate load (``sulqa.cells.mim_plates`` refuses an odd plate count).

Banks
-----

Each bit of the Q bank is one group of 2^k units on nets of its own
(``TAIL``, ``TS`` and ``PS`` with the bit's number), so that a group is one
device of many fingers for each of the unit's five devices. In weak inversion a
group's conductance follows its total tail current however the current divides
among its pairs, so nothing is lost by the sharing, and the simulator sees five
devices a bit instead of five a unit. Each bit has a driver of two inverters
(``[driver]`` in the sizing file): ENB is the code bit inverted and EN is ENB
inverted, so a bit's tail switch and its pfet source switch open and close
together. ``sulqa.cells.group`` writes units of one width as one entry, and a
unit of another width as an entry of its own, which is how the doubled-unit
fault below reaches the netlist.

Each F bank is seven groups of 2^k MOScap pairs of ``funit``, every group on
its own centre tap ``CT`` with one inverter from its code bit. A bit at 1.8 V
pulls its tap to VSS, which turns its units on and lowers f0.

Trim
----

``trim.sp.j2`` is the analog trim, a cross-coupled pair of the Q unit's kind at
two units' width whose current QTRIM sets between zero and two units:

* An nfet leg of two unit tails on NB sinks two units (110 nA) from node CS.
* An nfet pair steers that current. Its QTRIM side draws it from the pfet diode
  PT, and its other side, whose gate is at VCM, draws it from VDD. So the trim
  is off with QTRIM at VSS, carries one unit with QTRIM at VCM, and two units
  with QTRIM at VDD, as a share of IREF at every corner.
* PT is as wide as both of the trim's pfet sources, so each source carries half
  of the steered current. A pfet replica of PT feeds the nfet diode NBT of the
  trim's tail. That diode takes its gate above a replica of the trim pair
  whose gates sit at VCM, so its drain sits where the tail's drain does, and a
  second nfet diode lifts the replica's drain to about the sources' level.
  The tail then carries what the sources supply, and switching the trim moves
  little current through the common-mode feedback.

Two earlier trims failed on the schematic. A pfet pair that steered the leg
against VCM inside the bias cell lost its headroom (its common source sat
within 20 mV of VDD at tt 27 C) and gave 0.05 to 1.93 units at QTRIM = VDD. A
single nfet gate driven by QTRIM gave two units, but its one-unit point ran
from 0.93 to 1.40 V over the corners and its sources gave 5 to 9 % more current
than its tail (doc/design_review.rst, review of the trim circuit). The trim now
has a cell of its own, so the bias cell and the decks of ``make char-cells``
no longer carry it.

The qsweep bench
----------------

``python3 -m sulqa.bench qsweep`` loads the testbench
``templates/bench_biquad.sp.j2`` with the biquad once into the ngspice shared
library (``sulqa.bench.session``) and then changes the code, trim and drive
sources between analyses. The testbench holds the ideal parts: VDD, IREF from
its own 1.8 V supply, the input common mode at 0.9 V with the AC drive, the
code and trim sources and the 20 fF loads. It sets a ``.nodeset`` of VDD/2 on
BPP, BPN, LPP and LPN, and a run that reaches its operating point only by source
stepping or a transient op fails. Gmin stepping is accepted.

Every AC result near the peak is fitted to (b1 s + b0)/(s^2 + a1 s + a0) by
Levy's method and three Sanathanan-Koerner passes (``sulqa.bench.fit``). The
fit gives f0 and the signed damping 1/Q = a1/sqrt(a0), so an oscillating code
shows as a negative 1/Q, and a fit whose relative residual is above 1 % fails
the run. A sweep from 4 to 30 MHz at 400 points a decade finds the peak, and
the fit runs on 41 points within 5 % of it, centred again when the fitted f0
falls in the window's outer half.

The bench then runs these steps:

#. A binary search on the F code at Q code 0 finds the code whose f0 is nearest
   10.7 MHz (f0 falls as the code rises), and the nearer of the last two codes
   is kept.
#. At that F code, Q codes from 0 up to the first oscillating code.
#. At the stable code whose Q is nearest 20: the operating point's supply, and
   the differential output at 10.7 MHz for a differential and for a
   common-mode drive.
#. At the same code, QTRIM at VSS, at VCM and 50 mV either side of it, and at
   VDD.

==========================  ================================================================
figure                      meaning
==========================  ================================================================
``f_code``, ``f0_mhz``      the F code nearest 10.7 MHz and its f0 at Q code 0
``q20_code``, ``q_near20``  the stable Q code whose Q is nearest 20, and that Q
``q_step_ratio_min``        the least fall of 1/Q between adjacent codes, from code 0 to the
                            first oscillating code, over the median fall
``q_step_units_K``          the fall from code K-1 to code K over the median fall
``osc_code``                the first oscillating Q code
``osc_code_frac``           the code where 1/Q crosses zero, interpolated
``q_code_f0_move_max_pct``  the largest f0 change of one Q code among the stable codes
``idd_ua``                  VDD current plus IREF, as magnitudes, at the Q = 20 code
``cmrr_db``                 differential over common-mode gain to the BP output at 10.7 MHz;
                            a zero differential or common-mode gain fails the run
``trim_falls``              1 when 1/Q falls by more than 1 % of a unit from each QTRIM
                            point to the next
``trim_step_units``         1/Q at QTRIM = VSS less 1/Q at QTRIM = VDD, over the median fall
``bench_seconds``           the process's time from start to the last figure
==========================  ================================================================

The q_window, q_monotonic and supply rows read ``q_near20``,
``q_step_ratio_min`` and ``idd_ua``. Our own goals in ``signoff/biquad.toml``
hold ``trim_falls`` at 1 and ``trim_step_units`` between 1.8 and 2.2, the
hand analysis's two units within 10 %.

Results on the schematic
------------------------

Run: ``python3 -m sulqa.bench qsweep --corner C`` on the netlist of 7f41903,
each corner alone, five at a time.

=======  ======  =======  ====  ========  ========  ========  ======  =====
corner   F code  f0 MHz   code  Q         ratio     osc code  uA      trim
=======  ======  =======  ====  ========  ========  ========  ======  =====
tt_m40   104     10.696   3     19.42     0.9966    9.33      42.94   2.092
tt_27    72      10.718   4     18.86     0.9963    10.66     44.30   2.101
tt_125   27      10.702   5     18.99     0.9951    11.70     45.95   2.112
ss_m40   102     10.683   4     21.07     0.9963    9.90      42.64   2.092
ss_27    70      10.716   5     19.27     0.9956    11.63     44.03   2.101
ss_125   25      10.707   6     19.02     0.9949    12.82     45.48   2.110
ff_m40   106     10.710   3     20.09     0.9969    9.08      43.29   2.092
ff_27    75      10.680   4     20.36     0.9965    10.09     44.64   2.101
ff_125   29      10.695   5     20.90     0.9953    11.01     47.36   2.112
sf_m40   105     10.716   2     18.76     0.9973    8.47      43.12   2.061
sf_27    74      10.702   4     21.41     0.9971    9.80      44.50   2.075
sf_125   29      10.689   5     21.38     0.9964    10.90     45.91   2.096
fs_m40   102     10.716   4     19.75     0.9955    10.30     42.73   2.125
fs_27    71      10.697   5     19.20     0.9955    11.62     44.15   2.127
fs_125   25      10.716   6     19.56     0.9943    12.57     46.37   2.126
=======  ======  =======  ====  ========  ========  ========  ======  =====

The Q nearest 20 runs from 18.76 (sf_m40) to 21.41 (sf_27). One unit moves 1/Q
by about 0.0085, so the code nearest Q = 20 can lie anywhere from Q = 18.4 to
22.0, and the window is met by the unit's size rather than by margin. Every
step of 1/Q is within 0.6 % of the median, the supply is at most 47.36 uA
(ff_125) and the trim's range is 2.061 to 2.127 units. The trim sits about 5 %
above two units because its leg's drain runs 0.2 to 0.5 V above the NB diode's
when the trim is on, and the leg's output conductance adds that much current
(finding T6 below). The largest f0 move of one Q code is 0.019 % (fs_125),
under the hand analysis's 0.06 %. The common-mode rejection of the symmetric
schematic reads 225 to 237 dB, which is the solver's rounding and says nothing
about the circuit. Every operating point was reached by Newton, except at
ff_125, where ngspice needed gmin stepping; that run took 104 s and the others
28 to 36 s, with five corners running at once.

Fit against a plain sweep
~~~~~~~~~~~~~~~~~~~~~~~~~

``tests/test_qsweep.py`` checks the fit against a second reading at tt_27. At
the bench's F code, at Q code 0 and at the Q = 20 code, a plain AC sweep of
4001 points over f0 +-15 % is read at its peak and at its 3 dB points. f0
agrees within 0.5 % and Q within 5 %, which catches a factor of two in either
and a damping of the wrong sign. The same file holds the bench's f0 to the hand
analysis within 3 % (the analysis's 30 fF wiring estimate taken off both
nodes), 1/Q at the Q = 20 code and the unit's step within 15 %, and the supply
within 10 %.

The doubled-unit fault
~~~~~~~~~~~~~~~~~~~~~~

``tests/faults/q_unit_double.patch`` draws one of the two units of bit 1 at
twice the width, every device of it included, in ``sulqa.cells.q_groups``. The
fault's build renders the netlist again, and it must fail q_monotonic. With
the patch applied, qsweep gave these ratios (runs on c54ab6c):

=======  ================  =================================
corner   q_step_ratio_min  steps at codes 3 to 4 and 7 to 8
=======  ================  =================================
ss_m40   0.016             0.016 and 0.016 units
fs_125   0.031             0.031 and 0.031 units
tt_27    0.286             0.286 and 0.286 units
=======  ================  =================================

At tt_27 the doubled unit carries about 1.71 units, so the ratio passes the
0.25 limit and the fault escapes that corner, as finding 36 of the shared
review expects of a threshold shift with width in weak inversion. The row holds
at every corner, so the fault is caught by the corners where it fails.

The fsweep bench
----------------

``python3 -m sulqa.bench fsweep`` loads the same testbench as qsweep and
measures f0 at every F code, at the Q setting the filter is used at. It runs
these steps:

#. At F code 64, the middle of the bank, Q codes from 0 up to the first
   oscillating code (``sulqa.bench.qsweep.sweep_q``), and the stable code whose
   Q is nearest 20 is kept.
#. At that Q code, F code 0 is fitted after the 4 to 30 MHz search sweep.
#. Every later F code is fitted in a window of +-5 % about the previous code's
   f0, without a search. f0 falls by about 0.5 % a code, so the new peak
   lies well inside the window. A fit that lands in the window's outer half is
   centred again on its own f0, at most twice, and a fit that still leaves
   fails the run.

One AC run of 41 points is then made for each code, and the operating point
of each run costs more than the points do, so the sweep of 128 codes takes
about as long as 128 operating points. The window also follows a code that
raises f0, because the fit gives f0 from the skirt of the peak and the
window is then centred on it. The dropped-bit fault below makes f0 jump up by
24 % from code 63 to 64, and the sweep follows it with one extra run.

========================  ==============================================================
figure                    meaning
========================  ==============================================================
``f0_err_pct``            distance of the f0 nearest 10.7 MHz from 10.7 MHz, in % of
                          10.7 MHz
``f_step_max_pct``        the largest f0 step between adjacent codes, as a magnitude in %
                          of the lower f0 of the pair, so a rising step counts too
``f_code_nearest``        the F code whose f0 is nearest 10.7 MHz, the lower on a tie
``q20_code``              the Q code nearest Q = 20 at F code 64
``f0_code0_mhz``          f0 of F code 0
``f0_code127_mhz``        f0 of F code 127
``bench_seconds``         the process's time from start to the last figure
========================  ==============================================================

The f0_reach and f_step rows read ``f0_err_pct`` and ``f_step_max_pct``.
``tests/test_fsweep.py`` holds the windowed f0 at codes 0 and 127 to the peak
of a plain 4001-point AC sweep over f0 +-15 % within 0.5 %, and the f0 of the
nearest code to the binary search of qsweep (``search_f``) at the same Q code
within 0.1 %. The window logic and the figures are tested on a synthetic
biquad and on lists.

Results of fsweep on the schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Run: ``python3 -m sulqa.bench fsweep --corner C`` on the netlist of 19065cd,
two corners at a time, each pinned to one core, while other jobs shared the
machine.

=======  =======  ==========  ===========  ====  ===========  =============  =======
corner   F code   f0 err %    max step %   Q20   code 0 MHz   code 127 MHz   seconds
=======  =======  ==========  ===========  ====  ===========  =============  =======
tt_m40   104      0.082       0.515        3     16.410       9.926          63
tt_27    72       0.106       0.512        4     14.648       8.887          51
tt_125   27       0.068       0.506        5     12.151       7.404          33
ss_m40   101      0.135       0.510        3     16.216       9.854          37
ss_27    70       0.070       0.505        5     14.486       8.832          36
ss_125   25       0.043       0.500        6     12.029       7.365          37
ff_m40   106      0.048       0.521        3     16.603       10.001         32
ff_27    74       0.128       0.517        4     14.805       8.944          41
ff_125   29       0.131       0.511        5     12.269       7.442          191
sf_m40   105      0.117       0.523        2     16.585       9.973          40
sf_27    74       0.028       0.520        3     14.804       8.924          49
sf_125   29       0.179       0.514        5     12.271       7.428          45
fs_m40   102      0.090       0.507        4     16.232       9.885          40
fs_27    71       0.105       0.501        5     14.490       8.856          36
fs_125   25       0.033       0.497        6     12.030       7.382          41
=======  =======  ==========  ===========  ====  ===========  =============  =======

The worst f0 error is 0.179 % (sf_125) and the largest step 0.523 %
(sf_m40), so both rows are met with margin. The nearest F code is the one
in qsweep's table at 13 corners and one code lower at ss_m40 and ff_27 (that
table was taken at Q code 0 on an earlier netlist). A run takes
32 to 63 s, except at ff_125, where every operating point of the run needs
gmin stepping (155 of them) and the run takes 191 s.

The dropped-bit fault
~~~~~~~~~~~~~~~~~~~~~

``tests/faults/f_bit_drop.patch`` ties the input of the F6 inverter of
``fbank.sp.j2`` to VDD, so the centre tap of the 64-unit group sits at VSS
and its units stay on at every code. Codes 0 to 63 then give the f0 of codes
64 to 127. The fault's build renders the netlist again, and it must fail
f0_reach. With the patch applied, fsweep gave:

=======  ==========  ===========  ===========
corner   f0 err %    max step %   code 0 MHz
=======  ==========  ===========  ===========
tt_125   14.18       24.04        9.183
ss_125   14.78       23.81        9.119
ff_125   13.58       24.25        9.246
sf_125   13.68       24.34        9.236
fs_125   14.65       23.71        9.132
=======  ==========  ===========  ===========

At the 125 C corners the highest f0 left is below 10.7 MHz, so the fault
fails f0_reach there. At 27 C and -40 C the upper half of the bank still
reaches 10.7 MHz, so f0_err_pct is the same as on the clean netlist and the
fault escapes those corners. f_step_max_pct reads 23.7 to 24.7 % at every
corner, because f0 jumps up from code 63 to 64.

The noise and msb benches
-------------------------

Both benches load the same testbench, which also holds two trnoise current
sources, ``inbp`` across BPP and BPN and ``inlp`` across LPP and LPN. They stay
off (zero amplitude and zero step, so they add no breakpoints) until a bench
sets them between analyses with ``alter @inbp[trnoise] = [ A 20n 0 0 ]``. One
source across each pair injects only a differential current, which is what the
differential output sees, and leaves the common-mode loops alone. The session
starts ngspice with ``rndseed`` set, so a run repeats exactly.

We size the sources from a ``.noise`` run of v(bpp,bpn) from 1 to 100 MHz at
400 points a decade. Every device's output noise is given to the node its cell
drives: ``xw1``, ``xcmlp``, ``xflp`` and the LP capacitors to LP, every other
cell to BP. Each node's output noise at 10.7 MHz is divided by the
transimpedance from a 1 A differential current at that node to the output, which
gives the current density. trnoise draws a Gaussian sample of rms amplitude A
every step T and joins the samples by straight lines, so its one-sided spectrum
is 2 A^2 T sinc^4(f T), and the amplitude is chosen to give the density at
10.7 MHz with T = 20 ns.

==================================  =============================================================
figure                              meaning
==================================  =============================================================
``noise_uv``                        integrated differential BP output noise, 1 to 100 MHz, at the
                                    F code nearest 10.7 MHz and the Q = 20 code
``noise_bp_pa``, ``noise_lp_pa``    current densities at BP and LP in pA/sqrt(Hz) at 10.7 MHz
``trnoise_bp_na``, ``trnoise_lp_na``  the trnoise amplitudes (nA rms) for those densities
==================================  =============================================================

The msb bench sets Q code 16 only and fits the response at F codes 0, 64 and
127. At F code 64 the denominator s^2 + a1 s + a0 predicts an envelope growing
as exp(sigma t) with sigma = -a1/2. The transient (5 ns maximum step) starts
from the operating point with the sized noise on. Because .noise gives |H|^2,
which is the same for the growing pole pair and its stable mirror, its total is
the noise the growth starts from. The length is the growth from that level to
VDD plus six time constants and 40 cycles, and a run whose envelope has not
settled is run again 1.5 times as long, at most twice. The envelope is half the
peak-to-peak of each cycle between rising zero crossings of v(bpp) - v(bpn). It
has settled when the mean of the last 20 cycles is within 3 % of the 20 before
and at least 10 times the starting noise.

The growth is harder to read than it looks. The oscillation settles only about
40 times above the noise (55 mV against 1.4 mV at tt_27), and the pair already
compresses the growth by 10 % at a quarter of the settled amplitude, so there is
little clean exponential between the two. Runs with the noise off, which grow
from the solver's rounding over many decades, gave the following local growth
over the AC prediction:

==============  ======  ======  ======  ======  ======  ======
A / settled     0.01    0.1     0.2     0.3     0.5     0.8
==============  ======  ======  ======  ======  ======  ======
tt_27           0.973   0.959   0.914   0.852   0.650   0.315
ss_m40          0.967   0.953   0.909   0.834   0.640   0.265
==============  ======  ======  ======  ======  ======  ======

This is van der Pol's envelope, A^2 = S^2 / (1 + C exp(-2 sigma t)), with S at
0.93 of the settled amplitude, up to half the settled amplitude. We therefore
fit that form with S fixed at 0.93 times the settled amplitude, between three
times the starting noise and half the settled amplitude, each cycle weighted by
its amplitude over the noise. On the noiseless runs the fit gives 0.966 (ss_m40),
0.974 (tt_27) and 0.987 (ss_125). With the noise on, one run's result still
moves by 10 % at 27 C and by up to 30 % at 125 C, where the oscillation settles
only 20 times above the noise (single runs at ss_125 gave 0.68 to 1.1). So the
bench runs four times from fresh noise and compares the mean with sigma. Every run after the first stops three
time constants after the first run passed half its settled amplitude. The
mean must agree with sigma within 10 %, or the run fails.

==================  ==============================================================
figure              meaning
==================  ==============================================================
``oscillates``      1 when the envelope settled and 1/Q is negative at F codes 0 and 127
``amplitude_mv``    the settled differential BP amplitude (peak)
``damping_fK``      1/Q of the fit at F code K
``growth_ratio``    mean measured growth over sigma
``growth_spread``   largest less smallest run's growth, over sigma
``tran_us``         length of the first run
==================  ==============================================================

Where AC predicts no growth at F code 64, no transient runs and the bench prints
``oscillates = 0`` with zero amplitude, ratio and length. The same holds when
the first run never settles, so a dead oscillator still ends the run.

Results on the schematic
~~~~~~~~~~~~~~~~~~~~~~~~

The noise bench at tt_27 (``python3 -m sulqa.bench noise --corner tt_27``) found
F code 72 and Q code 4 (Q = 18.86), 984 uV rms of output noise from 1 to 100 MHz,
1.78 pA/sqrt(Hz) at BP and 1.33 pA/sqrt(Hz) at LP, and trnoise amplitudes of
10.4 and 7.8 nA rms. It took 32 s.

Run: ``python3 -m sulqa.bench msb --corner C``, two corners at a time, seed 1.
Spread is the largest less the smallest of the four runs' growth over sigma.

=======  ====  =====  =========  =========  ==========  ======  ======  ======  =====
corner   osc   mV     1/Q F0     1/Q F64    1/Q F127    ratio   spread  us      s
=======  ====  =====  =========  =========  ==========  ======  ======  ======  =====
tt_m40   1     54.09  -0.0592    -0.0555    -0.0534     0.986   0.121   9.45    67
tt_27    1     54.31  -0.0460    -0.0426    -0.0408     0.994   0.074   12.46   77
tt_125   1     57.90  -0.0352    -0.0322    -0.0304     0.934   0.368   18.09   137
ss_m40   1     51.77  -0.0532    -0.0500    -0.0482     0.909   0.107   10.19   69
ss_27    1     49.39  -0.0370    -0.0342    -0.0326     0.989   0.192   14.66   105
ss_125   1     51.42  -0.0256    -0.0230    -0.0216     0.978   0.396   35.17   247
ff_m40   1     55.36  -0.0626    -0.0582    -0.0558     0.908   0.120   9.08    65
ff_27    1     57.54  -0.0517    -0.0479    -0.0457     0.969   0.284   11.43   91
ff_125   1     63.53  -0.0415    -0.0379    -0.0359     0.997   0.327   15.96   112
sf_m40   1     58.15  -0.0682    -0.0636    -0.0609     0.976   0.181   8.63    61
sf_27    1     59.57  -0.0544    -0.0502    -0.0478     0.982   0.212   11.10   85
sf_125   1     65.83  -0.0423    -0.0385    -0.0363     1.015   0.285   15.81   101
fs_m40   1     48.66  -0.0494    -0.0465    -0.0450     0.969   0.182   10.66   73
fs_27    1     49.88  -0.0369    -0.0344    -0.0331     0.946   0.281   14.56   95
fs_125   1     54.01  -0.0276    -0.0253    -0.0240     0.955   0.233   21.76   146
=======  ====  =====  =========  =========  ==========  ======  ======  ======  =====

Every corner oscillates, at 48.7 to 65.8 mV, and every mean ratio lies within
the 10 %, but not by much. ss_m40 and ff_m40 read 0.909 and 0.908, and earlier
runs of the same code with other noise gave 0.867 (ss_m40, one run) and
0.906 (tt_m40, four runs). The noiseless runs put the true ratio near 0.97, so
the four-run mean has a spread of about 5 % and will fall outside the 10 % now
and then. The 125 C corners take 100 to 250 s because the growth is slow there,
and a first run that has not settled is run again longer (tt_125 took 348 s
when its first run was extended twice).

The trnoise check
~~~~~~~~~~~~~~~~~

``tests/test_bench_noise.py`` runs the sized sources at tt_27, F code 72 and Q
code 0 for 5 us of settling and a 150 us window, and compares the mean square of
the output with the square of the ``.noise`` total. The relative standard
deviation of a power read over a window T is 1/sqrt(T B), where B is the
statistical bandwidth (the integral of the output spectrum squared over the
integral of its square). At Q code 0, B is 2.82 MHz, so one deviation is 4.9 %
and the check allows four. It read 5.79e-7 V^2 against 6.00e-7 V^2 (0.966, within
one deviation). The transient alone takes 326 s and the file 366 s, because the
noise breaks the transient every 20 ns. The same file checks the sizing on a
10.7 MHz tank (Q = 2) against the integral of the trnoise spectrum through the
tank.
