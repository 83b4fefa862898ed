Oscillation frequency and integrator compression
================================================

The tuner counts the frequency of the filter while it oscillates at the first oscillating Q code, and the landing check compares the result with the small-signal f0. The oscillation grows until the negative conductance of the base cell and the units on has compressed enough to equal the loss. With an excess e at that code and a loss L, both relative to gm_w, the Q pairs settle where

    (L + e) (1 - d_pair(A)) = L - s d_loss(A)

with d(A) = 1 - N(A)/N(0) the drop of each cell's describing function at the differential amplitude A, and s = gm_q/gm_w the share of the loss that is the gm_q doublet. BP and LP swing by the same amount at resonance, so both integrators see A too. The loop then runs below the small-signal f0 by the integrators' drop at A, and by the rise of the doublets' gate capacitance with amplitude. A chip tuned to count 10.7 MHz lands high by that shift.

A first study of plain device pairs (a 4/1 um integrator pair at 5 uA a device against the Q pair) found 2.1 to 4.7 % of shift over the corners, eight times the landing limit. That result moved the plan to doublet integrators, a large linear loss and an always-on base cell, which keep e/L under 2 %. The study's code was replaced by the one below.

Testbench
---------

``python3 -m sulqa.compression`` renders ``templates/pair_dc.sp.j2`` once a corner and runs it in ngspice. Each cell has ideal tails, both drains held at 0.9 V and the gates at 0.9 V plus and minus Vid/2.

==========  ===========================================================  =======================
cell        devices                                                      tails
==========  ===========================================================  =======================
Q pair      ``qunit.pair``                                               ``bias.qunit``
integrator  ``integrator.big`` and ``small``, pairs crossed              2 x ``bias.integrator``
loss        ``loss.big`` and ``small``, pairs crossed                    2 x ``bias.loss``
candidates  the integrator with the big device 3.5 to 5 times the small
==========  ===========================================================  =======================

A DC sweep of Vid from -0.3 V to 0.3 V in 0.5 mV steps gives each cell's gm and the drop of its describing function from 2 to 60 mV (``describing.csv``). An AC run at 10.7 MHz with Vid held at 0 to 80 mV gives the doublets' input capacitance per side (``doublet_cin.csv``). The capacitance is taken through the effective capacitance of a sine, (1/pi) times the integral of C(A sin t) cos^2 t over a period. The deck checks each cell's DC gm against a 1 kHz AC gm within 2 %.

``sulqa.analysis`` solves the balance above at every corner with that corner's loss, share and unit, for an excess of 0.1 to 1 unit, and reports the shift. It also evaluates every candidate ratio and picks the one whose worst spread about one count offset is least.

Results
-------

The figures come from ``python3 -m sulqa.compression`` and ``python3 -m sulqa.analysis``, run on 2026-12-20 on the committed sizes, at all fifteen corners. The Q pair runs at gm/ID 24.1 at tt and 27 C, so it compresses faster than the doublet.

========  ==========  =============  =============  ============  =============
corner    doublet gm  drop at 20 mV  drop at 30 mV  C_in at 0 mV  C_in at 80 mV
========  ==========  =============  =============  ============  =============
tt 27 C   80.1 uS     0.011 %        0.055 %        76.9 fF       80.5 fF
tt -40 C  93.4 uS     0.039 %        0.137 %        80.2 fF       84.3 fF
tt 125 C  63.9 uS     -0.013 %       -0.015 %       74.2 fF       76.9 fF
========  ==========  =============  =============  ============  =============

The doublet's drop is cancelled to a few hundredths of a percent up to 30 mV and changes sign with temperature, which is why one ratio can only centre it. With the analysis's loss of 0.46 to 0.47 gm_w, the Q pairs settle at 6.2 to 9.0 mV for a tenth of a unit of excess and at 20 to 29 mV for a full unit. The shift is then -0.006 % to +0.050 % over the corners and the excess, of which the gate capacitance gives up to 0.016 %.

=====  =========================  ===================  ============
ratio  worst spread about offset  corner of the worst  note
=====  =========================  ===================  ============
3.5    0.124 %
4.0    0.028 %                    ss_m40               the design's
4.5    0.098 %
5.0    0.186 %
=====  =========================  ===================  ============

The count-target offset is 0.022 % for the shift, plus 0.022 % for the f0 move of backing off two Q codes. The landing budget in doc/analysis.rst carries the spread at each corner.

These cells have ideal tails and no mismatch, and the loss is the cell's describing function with the output conductances taken as linear. The spread under mismatch, which the plan's second review found at 0.20 % sigma for a larger doublet, and the counted transient that checks the estimate, come with the cells.
