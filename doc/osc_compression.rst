Oscillation frequency and integrator compression
================================================

The tuner counts the frequency of the filter while it oscillates at the first oscillating Q code, and the landing check compares the result with the small-signal f0. The oscillation grows until the Q bank has compressed enough that its negative conductance just equals the loss. With the start values of the loss (L = 0.08) and the Q unit (u = 0.0085), both relative to gm_w, an excess of 0.005 at the first oscillating code needs the Q bank's fundamental transconductance to drop by 0.005/0.085 = 5.9 %, and a full unit of excess needs a drop of 0.0085/0.0885 = 9.6 %.

BP and LP swing by the same amount at resonance, so both integrators see the same differential peak A as the Q bank. The oscillation then runs below the small-signal f0 by the integrators' compression at A, because the loop frequency is sqrt(gm1 gm2)/C. A chip tuned to count 10.7 MHz lands high by that amount once the tuner has backed off to a stable code.

Testbench
---------

``python3 -m sulqa.compression`` renders ``templates/pair_dc.sp.j2`` and sweeps two nfet_01v8 differential pairs in ngspice. Each pair has an ideal tail, both drains are held at 0.9 V, and the gates sit at 0.9 V plus and minus Vid/2, with Vid from -0.3 V to 0.3 V in 0.5 mV steps.

================  ======  ======  =====  ========================================
pair              W (um)  L (um)  tail   size from
================  ======  ======  =====  ========================================
integrator input  4       1       10 uA  the budget's starting size
Q unit            0.42    0.5     60 nA  ``qunit.pair`` in ``design/biquad.toml``
================  ======  ======  =====  ========================================

From a cubic spline through the differential drain current, the script takes the small-signal gm at Vid = 0 and the describing-function transconductance N(A) for A from 1 mV to 150 mV. It finds the Q pair amplitude at which N(A)/N(0) has dropped by 5.9 % and by 9.6 %, and gives the integrator pair's compression 1 - N(A)/N(0) at those amplitudes. That compression is the oscillation frequency shift. Beside it are two estimates for the integrator pair, both from its measured gm/ID: the square law 3A²/(32 Vov²) with Vov = 2 ID/gm, and the weak-inversion pair Itail tanh(Vid/2nVt) with nVt = ID/gm.

Note that this simulates the two device pairs alone with ideal tails. The integrator and the biquad are not built yet, so their degeneration, output conductance and common-mode feedback are not in these figures. We also take the loss as linear. If gm_q compresses as well, the Q bank must compress further and the amplitude will be larger still.

Results
-------

The figures below come from ``python3 -m sulqa.compression``, run on 2026-12-20 with ngspice 45 over all fifteen corners (tt, ss, ff, sf and fs at -40, 27 and 125 C). The shift is largest at ss 125 C in both cases. At tt 27 C the integrator pair runs at gm/ID 16.0 and the Q pair at gm/ID 23.0.

=========  ======  ===========  =========  ===========  ============
corner     excess  Q pair A     shift      square law   weak inv.
=========  ======  ===========  =========  ===========  ============
tt 27 C    0.005   45.2 mV      2.23 %     1.22 %       3.12 %
tt 27 C    0.0085  59.3 mV      3.81 %     2.10 %       5.22 %
ss 125 C   0.005   59.3 mV      2.76 %     1.47 %       3.73 %
ss 125 C   0.0085  77.7 mV      4.68 %     2.53 %       6.19 %
=========  ======  ===========  =========  ===========  ============

The smallest shift over the corners is 2.09 % (ss -40 C, excess 0.005). Every corner is more than four times over the 0.5 % landing limit and eight times over the 0.25 % osc_shift stretch limit.

The review case holds, and its figures of 0.7 % and 1.2 % are about three times too small. Two things add up. The Q pair is slower to compress than the case assumed (gm/ID 23 means nVt near 44 mV), so it settles at 45 mV rather than 34 mV. And the integrator pair, which is in moderate inversion at gm/ID 16, compresses about 1.8 times as much as the square law predicts at the same amplitude, though less than the tanh estimate. As sized, the Q bank does not limit the amplitude before the integrators compress.
