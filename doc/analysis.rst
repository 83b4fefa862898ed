Hand analysis
=============

The biquad is sized on paper before any of its cells are drawn, so that every budget of the plan is met at the fifteen corners by computation rather than by hope. ``python3 -m sulqa.analysis`` (``make analysis``) reads ``design/biquad.toml``, the tables in ``sulqa/analysis/tables/`` and the cells' own transfer tables in ``sulqa/char/tables/``, and prints each budget at every corner. It exits 1 when a budget fails and 2 when an input is missing, garbled or made from other sizes. Every figure on this page comes from that command, run on 2026-12-21 on the committed sizes and tables, unless the text names another run.

The design
----------

Everything is written per half circuit: device transconductance, and capacitance from one net to the virtual ground. A floating capacitor counts twice per side, and a cross-coupled pair of device transconductance g presents -g per side.

The two integrators and the loss gm_q are multi-tanh doublets. Each is two nfet pairs of 4 um fingers at 0.5 um, eight fingers against two (a width ratio of 4), crossed so that their offsets cancel, with a pfet load of four fingers per output. One finger of each load is driven by the node's common-mode feedback and is drawn shorter than the other three (the ``[control]`` table of the sizing file). The Q unit is a 0.42/0.25 um cross-coupled pair at 27.5 nA a device, and the base cell and the trim are the same pair repeated 47 and 2 times at the same current density.

==========  =====================================  ============  ============================
part        devices                                tail          role
==========  =====================================  ============  ============================
integrator  big 32/0.5 (8 fingers), small 8/0.5    2 x 5.5 uA    gm_w1 and gm_w2, 81 uS at tt
loss        big 16/0.5 (4 fingers), small 4/0.5    2 x 2.42 uA   gm_q, 0.443 gm_w
input       big 1.68/0.25 (4 fingers), small 0.42  2 x 0.275 uA  gm_in, near gm_w / 20
qunit       pair 0.42/0.25, tail 0.42/4            55 nA         one unit, u near 0.0078
qbase       47 units                               2.585 uA      cancels most of the loss
trim        2 units                                0.11 uA       QTRIM at VDD
==========  =====================================  ============  ============================

Each node carries a floating cap_mim_m3_1 made of two plates laid in opposite senses (222 fF on BP and 288 fF on LP), and an F bank of 127 units of two 0.76/1 um MOScaps.

How the figures are made
------------------------

Three generators sweep the kit's models in ngspice at every corner of ``signoff/biquad.limits.toml`` and write the tables, each headed by the generator and the sizes and corners it was made from (``make tables``, 7.5 minutes on two cores). The analysis reads each table against the sizing file and against the process, temperature and supply of every corner in the limits file it is given (``--limits``, the locked limits by default). A table made from other sizes or other corner settings is refused, and so is a table that holds one row twice (the same corner and device, or the same point of a sweep), whatever values the second copy carries.

``python3 -m sulqa.analysis.gmid`` sweeps one finger of every transistor geometry in the sizing file (switches and the MOScap left out), nfets at VDS = 0.5 V and pfets at 0.9 V with the source on its rail, and resamples gm/ID, gds/ID, Vdsat, the gate, gate-drain and drain-body capacitances and fT onto a grid of current density (1e-9 to 1e-5 A/um for nfets, to 3.2e-6 A/um for pfets, four points a decade). It also measures the MOScap on and off and the MIM plates by AC at 10.7 MHz.

``python3 -m sulqa.compression`` runs the DC transfer of the Q pair and of the two doublets with ideal tails, giving each cell's gm and the drop of its describing function up to 60 mV, and the doublets' input capacitance against differential bias by AC. See Oscillation frequency and integrator compression.

``python3 -m sulqa.analysis.stacks`` finds the op point of every stack with its bias mirror, the drawn Q unit's admittance on and off by AC, and the damping of a loop of two design doublets with no loss of its own, which gives the loss taken by the integrators' excess phase.

The analysis takes gm of the integrators and of gm_q from the cells' own DC transfer, with the bias cell and each cell's common-mode feedback (``python3 -m sulqa.char.shift``, part of ``make char-cells``), and their input capacitance from the same cells' AC runs. The Q pairs' gm comes from the unit's op point as the array holds it, times its tail mirror's measured ratio. The gm/ID tables hold the source on its rail, which reads those gm 1 to 7 % low against the cells, whose sources sit near 0.3 V, and the ideal-tail doublets of the pair study read 1.4 to 4.4 % low. Both are kept beside the cell figures, and ``tests/test_analysis.py`` holds the tables within 5 % of the ideal-tail doublets and 7 % of the pairs, and the ideal-tail doublets within 6 % of the cells. An earlier version took gm from the ideal-tail doublets and the Q units with their dummies, and put f0 7 % below the cells' own loop (Cells, section The loop against the analysis).

Loss window and Q codes
-----------------------

The loss L is gm_q plus the output conductance of every transconductor on both nodes, less the excess-phase loss. D, the inverse Q at code 0, is L less the base. Each code adds one unit u. With gm_w from the cells, 3 % above the ideal-tail figure the analysis used before, the base's share of gm_w fell and D rose to 0.104 at fs_125, past the MSB bound, so the base has 47 units instead of 46.

================  ==================  ==============================================
figure            range over corners  limit
================  ==================  ==============================================
L (gm_w)          0.455 to 0.464
excess phase      0.028 to 0.037      read from the loop run
base (gm_w)       0.358 to 0.394
D                 0.067 to 0.097      Q of 10.3 to 15.0 at code 0
u                 0.0074 to 0.0081    the unit's step, 3 % under its pair's gm
16 u_min - D_max  0.022               at least 2 u_max = 0.0163
D_min             0.067               at least 1/22 + u_max = 0.0536
u / L             1.77 % at sf_m40    at most 2 %
================  ==================  ==============================================

The excess-phase loss is larger than the gate-drain zero alone would give. One doublet driven alone with its outputs held lags by 0.019 rad at tt and 27 C, so two of them would take 0.038 of damping, against the 0.031 the loop shows. In the loop part of the gate-drain current returns through the input node, and the test ``tests/test_excess_phase.py`` holds the two within 35 %.

Capacitance and the F codes
---------------------------

At F code 0, BP carries 892 to 920 fF per side and LP 896 to 915 fF. Of BP at tt and -40 C, the MIM gives 444 fF, the F bank's units off 175 fF, the doublets' gates 120 fF, the base 54 fF, the doublets' drains 37 fF, the Q bank off 27 fF, and the 20 fF load, an estimate of 30 fF of wiring and 5 fF for the common-mode sense. The wiring and sense are estimates until the layout is extracted. The drawn units carry far more than this estimate. The drawn qunit's extraction adds 4.0 fF across its outputs to its schematic (Flow timing, section Results), and with 127 drawn funits a node the F range no longer reaches 10.7 MHz at 125 C. The Q units and the base are counted as the array holds them, with no dummies of their own, 1.12 fF a unit on and 0.86 fF off at tt and 27 C. The MIM plates are sized so that the two ends of the F range keep the same margin and so that BP and LP carry the same capacitance at tt and 27 C, where the analysis's 1/Q, which takes the two nodes as equal, is then exact.

=========================  =============================  ========================
figure                     worst corner                   limit
=========================  =============================  ========================
f0 at code 0               11.60 MHz at fs_125 (+8.4 %)   above 10.7 MHz by 3 %
f0 at code 127             9.81 MHz at ff_m40 (-8.3 %)    below 10.7 MHz by 3 %
F step                     0.505 % at sf_m40              at most 0.55 %
f0 move per Q code         0.016 % at ss_m40              at most 0.06 %
f0 move of the whole trim  0.032 % at ss_m40              at most two codes' worth
fT over f0 at code 0       11.3 (qunit.pair, ss_125)      at least 10
=========================  =============================  ========================

The F step is greatest at code 0, where the capacitance is least, and a unit is one unit at every code, so the MSB transition steps by one unit like the others. The mismatch of the binary groups is not in this figure.

Landing budget
--------------

The tuner lands high by the counted shift and by the f0 move of backing off two Q codes, and one count-target offset takes out the mean of each: 0.005 % of shift and 0.022 % of back-off move. The landing error at each corner is half the F step at the landing code, the count resolution, what the back-off move leaves about its mean, and the spread of the shift about its offset over an excess of 0.1 to 1 unit.

======  =========  =====  ========  ============  =======
corner  half step  count  back-off  shift spread  sum
======  =========  =====  ========  ============  =======
tt_m40  0.167 %    0.02   0.001 %   0.026 %       0.215 %
tt_27   0.186 %    0.02   0.000 %   0.007 %       0.213 %
tt_125  0.222 %    0.02   0.002 %   0.026 %       0.270 %
ss_125  0.221 %    0.02   0.004 %   0.025 %       0.270 %
ff_125  0.223 %    0.02   0.000 %   0.027 %       0.270 %
======  =========  =====  ========  ============  =======

At every corner at 125 C the sum lies between 0.267 and 0.270 %, and at 27 C between 0.210 and 0.217 %.

The largest sum is 0.270 % (ff_125) against 0.42 %, which leaves 0.15 % for three sigma of mismatch at tt, where the plan left 0.08 %. The coarse search must resolve half the F step at every corner, so the least half step sets its count window: 0.166 % at fs_m40, which takes 28.2 us. The final comparison counts for 234 us (0.02 %). Both windows count both zero crossings, and they give a retune time of 0.76 ms. The plan's 1.3 ms counted one crossing a period.

The counted shift comes from the cells' own estimate (``sulqa.char.shift.estimate``, described in Cells, section Counted-frequency shift): the integrators' drop at each node's swing, the doublets' rising gate capacitance, the Q cells' falling capacitance and the damping that the limit cycle leaves against LP's own conductance. It runs from -0.023 % to +0.032 % over the corners and the excess. The Q pairs settle at 6.3 to 9.0 mV for a tenth of a unit of excess and at 19.9 to 28.8 mV for a full unit. The pair-level estimate of the compression study, which leaves out the Q cells' capacitance and the damping, now only chooses the doublet ratio.

Supply, headroom, trim and area
-------------------------------

At the Q = 20 code the supply is 44.7 uA at most (ss_125 and fs_125, which take Q code 6) against 60 uA: 22.0 for the integrators, 4.84 for gm_q, 0.55 for gm_in, 2.585 for the base, 0.11 to 0.33 for the Q bank, 5.5 for the common-mode feedback of both nodes (2.75 uA a node), 7.81 for the legs of the bias cell as designed (``sulqa.cells.bias_supply``) and 1.1 for IREF itself. In ``python3 -m sulqa.char.supply`` (part of ``make char-cells``, run on 2026-12-21) the bias cell alone drew 7.78 to 8.12 uA from VDD over the corners against the 7.81 uA designed, because its mirror legs sit at other drain voltages than their diodes.

At ss and -40 C the least Vds - Vdsat is 132 mV (``input.tail``) against 50 mV. The tails run at 0.93 to 1.00 of their reference because the reference diode sits at its Vgs and the tail near 0.24 V, and the budgets take those currents.

The trim is two units at every corner because it is the unit's pair at twice the unit's current.

The area estimate counts the banks as arrays of the drawn unit cells, each with its own guard ring and dummies, in grids of 42 places for the Q bank and 156 for each F bank (a ring of dummy units around the units). That gives 16,900 um2 for the Q bank and 15,200 um2 for the two F banks, which the arrays' shared ring can only shrink. The parts not drawn yet count each finger as its width plus 0.6 um by its length plus 0.6 um, three times over for routing and wells (2,050 um2 for the doublets, 1,700 um2 for the base and trim), and the MIM plates count 1.3 times over. The sum is 36,300 um2 against 50,000 um2. The common-mode feedback, the bias and the drivers of the banks are not in it, so only the layout's own figure counts.

Noise
-----

The differential noise at BP at the Q = 20 code, integrated over all frequencies, is 669 to 966 uV rms over the corners (754 uV at tt and 27 C). Drain noise is taken as 4 k T gamma gm with gamma from n/2 in weak inversion to 2n/3 in strong inversion. The integrators give 69 %, gm_q 15 %, the base 12 to 13 % and the Q bank about 1 %, so the loss and base cost about 1.5 dB against integrators alone.

The thesis's worked example
---------------------------

``tests/test_equations.py`` recomputes the thesis's example (section 4.3): Q = 50 for a 10 MHz bandwidth at 500 MHz gives a damping of 0.01 and a time constant of 31.8 ns, and equation 9 gives 2.24 ms. Equation 10 is read from the garbled copy as C_crit = sqrt(2) / (2 Q_eff w0^2 L), which gives 0.224 pF for the two-pole design against the thesis's 0.18 pF (a ratio of 0.80). The test prints both and asserts nothing on them.

What is not in the analysis
---------------------------

The common-mode feedback and the bias distribution are now sized and simulated as cells, and the supply above takes their designed currents. The drivers of the banks are still not sized. The analysis keeps its estimate of 5 fF a net for the cmfb's sense gates, and the noise of the cmfb, the bias lines and the drivers is not in the noise figure. The shift estimate here takes the nominal cells at each corner, and mismatch of the doublets and the base is not in it. Their shift on 30 mismatch samples comes from ``make char-cells`` (Cells, section Characterisation).
