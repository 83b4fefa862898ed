Cells
=====

The biquad is built from the cells below, each a Jinja2 template in ``templates/`` rendered with the sizes in ``design/biquad.toml``. The Q and F banks are arrays of two unit cells, ``qunit`` and ``funit``, which are also drawn by ``sulqa.layout``. Each drawn cell has a p+ guard ring at VSS, which is its only substrate tie, and the pfets of ``qunit`` sit in an nwell inside an n+ ring at VDD. The transconductors, the base cell, the common-mode feedback and the bias cell exist as schematics only so far. ``sulqa.cells`` renders any of them, and ``sulqa.cells.library`` gives all of them as one text for a testbench to include.

Every template writes a device of several fingers as ``m`` devices of one finger's width, and puts a dummy finger at each end of a strip, shorted to its neighbour terminal (``templates/devices.j2``). Without ``ngbehavior=hsa`` ngspice would bin a device given with ``nf`` by its total width, so we never use ``nf``.

The units of the banks and the base cell are the exception. In the arrays a ring of dummy units gives every unit the same neighbours, and a unit carries no dummies of its own, so the schematic of a unit that stands in an array has none either. ``sulqa.cells`` renders ``qunit``, ``funit`` and ``qbase`` that way for every simulation, and only the netlist of the drawn unit cell, which LVS compares with its layout, keeps the dummies. The difference is large. A one-finger device's dummy has all its terminals on the drain, so the schematic of a drawn ``qunit`` carries four dummies on OUTP and OUTN and presents 2.63 fF per side when on and 2.37 fF when off at tt and 27 C, against 1.12 and 0.86 fF as the array holds it (``python3 -m sulqa.analysis.stacks``, run on 2026-12-21). The on-off step, which sets the f0 move per Q code, is 0.26 fF either way.

qunit
-----

One unit of the Q bank. A cross-coupled nfet pair with a short channel, biased in weak inversion, presents a negative conductance across OUTP and OUTN. Its tail current comes through the bit switch from a long-channel device whose gate is the Q-bank mirror line NB. Two matched pfet sources on PB feed the pair through a pfet switch, so the unit draws its current from its own sources and switching it moves no DC current through the common-mode feedback.

======  =========  ==========================================
pin     direction  description
======  =========  ==========================================
VDD     supply     1.8 V, n+ ring and pfet bulk
VSS     supply     ground, p+ ring and the substrate
OUTP    inout      node net, drain of the left device
OUTN    inout      node net, drain of the right device
NB      input      gate of the tail device (mirror line)
PB      input      gate of the pfet sources
EN      input      bit on, to the tail switch
ENB     input      bit off, to the pfet switch
======  =========  ==========================================

funit
-----

One unit of a frequency bank: two nfet_01v8 MOScaps in series between the node nets P and N. Their joined sources and drains form the centre tap CT, which the bit's driver pulls to VSS (unit on, channel inverted) or to VDD (unit off). A differential signal sees CT as a virtual ground.

======  =========  ==========================================
pin     direction  description
======  =========  ==========================================
P, N    inout      node nets, the MOScap gates
CT      input      centre tap, from the bit's driver
VSS     supply     p+ ring and the substrate
======  =========  ==========================================

Transconductors
---------------

The four transconductors gm_w1, gm_w2, gm_q and gm_in are one template, ``ota.sp.j2``, rendered once per instance with the sizes of its part (``integrator`` for gm_w1 and gm_w2, ``loss`` for gm_q and ``input`` for gm_in). Each is a multi-tanh doublet: two nfet pairs whose devices differ in width by 4 to 1, crossed so that pair a has its big device on INP and pair b on INN, with the drains summed. A positive INP minus INN pulls current from OUTN and so pushes the output current into OUTP. Each pair has its own tail device on NB.

Each output has a pfet load of four fingers (4 um by 4 um in all for the integrators). Three sit on the fixed line PB from the bias cell. The fourth is moved onto CMC, the node's common-mode feedback line, and drawn as the device that ``[control]`` names (2 um by 2 um for the integrators), which carries a finger's current at a smaller gate voltage. We split the load because a feedback line driving every load finger would carry the gate capacitance of all of them, and its pole would then come close to the loop's unity-gain frequency. The shorter controlled device lifts CMC by about 0.2 V, which the cmfb's VCM halves need to stay saturated (with a 1 um by 4 um finger, CMC sat at 0.46 V at sf and 125 C and those halves had 40 mV of headroom). gm_in has a single load finger on PB, so it has no controlled part.

======  =========  ==================================================
pin     direction  description
======  =========  ==================================================
VDD     supply     1.8 V, pfet bulk
VSS     supply     ground, nfet bulk
INP     input      plus input, big device of pair a
INN     input      minus input, big device of pair b
OUTP    output     plus output, current pushed in for INP above INN
OUTN    output     minus output
NB      input      gate of both tails, from the bias cell
PB      input      gate of the fixed load fingers, from the bias cell
CMC     input      gate of the controlled load fingers, from the node's cmfb
======  =========  ==================================================

Base cell
---------

``qbase.sp.j2`` is the always-on cross-coupled pair that cancels most of gm_q. It is the Q unit without its switches: 47 fingers of the unit's pair, tail and source devices, so that it runs at 47 units of current from the same lines NB and PB as the Q bank and tracks the units over the corners. Its pins are VDD, VSS, OUTP, OUTN, NB and PB, as for ``qunit``.

Common-mode feedback
--------------------

``cmfb.sp.j2`` holds one node at VCM. Two nfet pairs compare P and N with VCM, each with its own tail on NB. The halves on VCM drain into a pfet diode, whose gate is CMC, and the halves on P and N into a second diode of the same size, so that both halves of each pair see the same drain voltage. With the P and N halves drained to VDD instead, they drew more current than the VCM halves at equal gate voltage and held the integrators' outputs 41 mV below VCM at tt and 27 C. A common mode above VCM takes current from the VCM halves, so the diode's gate rises and the controlled load fingers deliver less, which pulls the node back down. A differential signal moves the two VCM halves in opposite directions and leaves CMC alone. The sense devices' gates are the only load that the cell puts on the node.

======  =========  ==================================================
pin     direction  description
======  =========  ==================================================
VDD     supply     1.8 V
VSS     supply     ground
P, N    input      the node's two nets
VCM     input      reference common mode, from the bias cell
NB      input      gate of both tails (line NB_C of the bias cell)
CMC     output     gate of the controlled load fingers
======  =========  ==================================================

Bias
----

``bias.sp.j2`` takes the reference current at IREF into an nfet diode and mirrors it to every line of the biquad. An nfet leg feeds a pfet master, from which pfet legs feed the nfet diodes of the tail lines. nfet legs from IREF sink the pfet diodes of the load lines. Each diode is one finger of the device it biases, at that finger's current. Every leg is a whole number of fingers of the IREF diode or the master, 55 nA a finger (``sulqa.cells.lines``), and a sizing file whose line currents are not whole numbers of fingers is refused. A first version scaled each leg's width to its current instead, and its narrow legs carried up to four times their share (the 0.44 um leg of the Q-bank line gave 220 nA for 55 nA), because a narrow device's threshold differs from a wide one's. The Q bank's pfet line PB is slaved to NB through a replica of one unit's tail and pair, the pair's gates at VCM, so that the replica tail sits at the same drain voltage as the units' tails. The trim has a cell of its own on NB and VCM (doc/biquad.rst). VCM comes from two equal pfet diodes in series between VDD and VSS, each in a well at its own source, so that it sits at half the supply at every corner.

======  =========  ==================================================
pin     direction  description
======  =========  ==================================================
IREF    input      reference current, 1.1 uA, sunk by the cell
VCM     output     half the supply, for both cmfb cells and the trim
NB_I    output     integrator tails, 1.375 uA a finger
PB_I    output     integrator fixed loads
NB_L    output     gm_q tails
PB_L    output     gm_q fixed loads
NB_N    output     gm_in tails
PB_N    output     gm_in loads
NB_C    output     tails of both cmfb cells
NB, PB  output     Q bank, base cell and the trim's leg (NB)
======  =========  ==================================================

Characterisation
----------------

``make char-cells`` runs the cells from their own subcircuits at the fifteen corners, with the real bias cell feeding every line. Ideal parts appear only in the testbenches: VDD, the 1.1 uA reference pushed into IREF from a 1.8 V supply of its own, the input at 0.9 V, the 20 fF loads and the test sources. It runs three commands, each writing its tables into ``sulqa/char/tables/`` once every run has succeeded. Each exits 1 when one of its limits is missed and 2 on an input or run error.

=================================  ==========================================================
command                            figures
=================================  ==========================================================
``python3 -m sulqa.char.supply``   VDD current and VCM of the bias cell alone
``python3 -m sulqa.char.cells``    gm and output conductance, headroom, common mode, the
                                   CMFB loops and the bias currents
``python3 -m sulqa.char.shift``    describing functions, input capacitance and the counted
                                   shift, at the corners and on 30 mismatch samples
=================================  ==========================================================

The figures below come from these commands run on 2026-12-20 on the committed sizes (the supply and cells runs with three workers, the shift run with six). All three were run again on 2026-12-21 after the trim left the bias cell for a cell of its own (doc/biquad.rst). Entry by entry, the new corner tables differ from the earlier ones by at most 0.6 % (the unity-gain frequency of BP's cmfb loop at sf_m40) apart from the bias cell's own supply, which lost the trim's 0.11 uA, so the corner figures quoted below were left as they were. The trim is in none of these decks, and no wiring capacitance is included.

Transconductors
~~~~~~~~~~~~~~~

Each part is measured by AC on one instance: the integrator on gm_w1, the loss on gm_q and the input on gm_in. The outputs of gm_w1 and gm_q go to AC ground through 0 V ammeters and 1 F capacitors, so that their own cmfb still sets the DC point. gm_in has no controlled load, so its outputs are held by 0 V sources at a copy of VCM. gm is the differential short-circuit output current over the differential input, and the output conductance per side is found by driving the outputs apart with the inputs still.

==========  ================  ================  ===============  ==================
part        gm at 1 kHz       gm over analysis  phase, 10.7 MHz  output conductance
==========  ================  ================  ===============  ==================
integrator  65.9 to 91.8 uS   1.000             -0.56 to -0.90   610 to 836 nS
loss        29.2 to 40.8 uS   1.000             -0.47 to -0.84   275 to 369 nS
input       3.26 to 4.76 uS   1.025 to 1.098    +1.30 to +2.13   90 to 151 nS
==========  ================  ================  ===============  ==================

gm is least at ss_125 and greatest at ff_m40 for every part. The hand analysis takes the doublets' gm from the cells' own DC transfer (``python3 -m sulqa.char.shift``, below), so the AC figure here agrees with it to 0.05 %. The ideal-tail doublets of the pair study read 1.4 to 4.4 % lower, and an earlier analysis that took gm from them put f0 3 % too low. gm_in is still taken from the pair tables, 2.5 to 9.8 % under the cell. The output conductance per side is the g_ds of the plan's loss formula, and the gate-drain zero shows as the phase at 10.7 MHz.

Common-mode feedback
~~~~~~~~~~~~~~~~~~~~

The loops are run on the whole biquad at DC: every transconductor with gm_w2 and gm_q crossed onto BP, the base cell, all 31 Q units, 127 F units per node, the two cap_mim_m3_1 plates of each node, 20 fF per net and both cmfb cells. Units in one state are alike, so each state is one instance multiplied by its count. Four cases are run at every corner, with the Q bank off or at the hand analysis's Q = 20 code and the F bank at code 0 or 127. A Q bank with every unit on is not a case, because the filter then oscillates and its DC point latches. Each control line is broken between the cmfb's diode and the load gates, and a voltage run and a current run give Middlebrook's double-injection loop gain, so the break leaves the DC point as it is. Every run sets a nodeset on both nets of BP and LP at half the supply, which is VCM, because without it ngspice reaches the loop's operating point only after gmin stepping or a transient op (5,125 iterations at tt and 27 C with the bank off and F code 0, 56 with the nodeset). At ff_125 Newton still fails from the nodeset and the point is reached by gmin stepping in about 500 iterations, which the runner accepts. The limits are our own: the common mode of each node within 50 mV of 0.9 V and a phase margin of at least 60 degrees.

====  ===================  ===============  ====================  ================
node  common mode - 0.9 V  loop gain, DC    unity-gain frequency  phase margin
====  ===================  ===============  ====================  ================
BP    +8 to +28 mV         29 to 36         2.2 to 6.6 MHz        71.8 to 84.8 deg
LP    -11 to +8 mV         262 to 953       1.7 to 6.4 MHz        75.1 to 85.5 deg
====  ===================  ===============  ====================  ================

The least phase margin is 71.8 degrees (BP, ff_125, bank off, F code 0), and the greatest common-mode error is +28 mV (BP, fs_m40). The loop gain is read at 10 Hz. BP's is lower than LP's because the base cell and gm_q's own inputs load its common mode. As a hand check of the loop at tt and 27 C, each sense device (0.84/1 um at 0.69 uA, an inversion coefficient near 1.7) has a gm of about 12.8 uS by the EKV interpolation of gm/ID, and every volt of common mode moves the controlled current of each net by that much, because the controlled devices and the diode are alike. LP carries 329 fF per net to ground at F code 0 (802 fF per side less the MIM's 473 fF), which gives a unity-gain frequency of 6.2 MHz against the 5.8 MHz measured.

Headroom
~~~~~~~~

Vds - Vdsat is read at the op point of the same runs for every device that is not a dummy, pfets by magnitude, and the least over the four cases is kept. The limit is the 50 mV of the hand analysis's budgets. It applies to pairs, tails, loads and mirror legs, and diodes are saturated by construction. The Q unit's bit switches, the trim's steering pair and the trim replica (off while QTRIM is at VSS) are not held to it.

=======  ===========  =================
cell     least        device and corner
=======  ===========  =================
cmfb     74.4 mV      tail, fs_m40 (LP)
gm_in    110.2 mV     tail, fs_m40
bias     149.7 mV     Q-bank replica tail, fs_m40
gm_w2    152.8 mV     tail, fs_m40
gm_w1    169.1 mV     tail, fs_m40
qunit    174.3 mV     tail, fs_m40
qbase    174.4 mV     tail, fs_m40
gm_q     176.0 mV     tail, fs_m40
=======  ===========  =================

Bias currents
~~~~~~~~~~~~~

Every line carries 0.94 to 1.05 of the current that the sizing file asks of it, read in the case with the Q bank at the Q = 20 code and the F bank at code 127. The mirror legs run 0.936 (PB at ss_m40) to 1.045 (NB at ff_125) of their design current, and the tails 0.941 to 1.042, least at ss_m40, because a tail's drain sits near 0.25 V and its diode's at its Vgs. The Q-bank line PB follows the units' tails within 0.6 % at every corner through the replica. The bias cell alone draws 7.78 to 8.12 uA from VDD (designed 7.81 uA) and holds VCM at 900.00 mV at every corner. The divider that makes VCM runs on 0.3 to 58 nA, least at -40 C.

Counted-frequency shift
~~~~~~~~~~~~~~~~~~~~~~~

The pair-level estimate of "Oscillation frequency and integrator compression" used device pairs with ideal tails. ``python3 -m sulqa.char.shift`` makes the same estimate from the cells: gm_w1, gm_w2 and gm_q each with the bias cell and its own cmfb, one enabled Q unit and the base cell. The base cell and the units on are separate curves, and the two integrators each have their own, so on a mismatch sample they differ. With an excess e and a loss L, both relative to gm_w, and a base cell of b, the Q cells settle at the amplitude A where

    e - b d_base(A) - (L + e - b) d_unit(A) + s d_loss(A) = 0

with d(A) = 1 - N(A)/N(0) of each cell and s = gm_q/gm_w. Four things then move the counted frequency away from the small-signal f0:

- the mean drop of gm_w1 and gm_w2, each at its own node's swing. LP swings by sqrt(gm_w1 C_BP / (gm_w2 C_LP)) times BP, 1.026 times in the counted transient below.
- the rise of the doublets' effective gate capacitance, gm_w1 and gm_q on BP and gm_w2 on LP.
- the fall of the Q cells' effective capacitance across BP. The base cell's and the units' curves are scaled by their share of the negative conductance, so the units count as (L + e - b) gm_w / gm_unit units.
- the damping. The small-signal f0 belongs to the code's negative damping, but the limit cycle runs with none. BP's conductance has then risen by e, and against LP's own conductance g_lp that raises f0^2 by g_lp e, so the loop counts high by about g_lp e / 2.

Each effective capacitance is (1/pi) times the integral of C(A sin t) cos^2 t over a period, the weighting that gives the describing function from the slope of a transfer. Loss, share, base, unit, g_lp and the node capacitances at the landing code come from the hand analysis at each corner.

The deck (``templates/char_transfer.sp.j2``) drives each transconductor's inputs at 0.9 V plus and minus Vid/2 and ties its outputs through 0 V ammeters to one node. It first solves the op point with that node free, then holds it at the common mode that the cell's own cmfb found, because Newton fails at the sweep points while the node floats on the feedback loop. The Q cells are driven across their outputs about gm_q's common mode. A DC sweep of Vid from -0.3 to 0.3 V in 0.5 mV steps gives every transfer, and AC runs at 10.7 MHz at Vid from -80 to 80 mV give the capacitance per side of the transconductors' inputs and of the Q cells across their outputs. Each integrator is taken about its own balance point. gm_q, the unit and the base are taken about gm_w1's, because the loop holds BP there at DC. A run in which ngspice had to fall back to source stepping or a transient op at any point is refused, because such a point can sit off the curve (it moved one mismatch sample's curve by 3 % at one point before the deck allowed more Newton steps a point).

==========  ================  =================
corner      shift, 0.1 to 1   spread about the
            unit of excess    count offset
==========  ================  =================
tt_m40      +0.001 to +0.031  0.026
tt_27       -0.001 to +0.012  0.007
tt_125      -0.021 to -0.004  0.026
ss_m40      +0.002 to +0.031  0.026
ss_125      -0.020 to -0.004  0.025
ff_m40      +0.001 to +0.031  0.026
ff_125      -0.022 to -0.004  0.027
==========  ================  =================

All figures are percent below the small-signal f0. Over the fifteen corners the shift runs from -0.023 to +0.032 %. The integrators' drop gives -0.012 to +0.044 % of it and the doublets' rising gate capacitance up to +0.015 %, while the Q cells' falling capacitance takes off 0.002 to 0.023 % and the damping 0.000 to 0.006 %. The Q cells settle at 6.3 to 9.0 mV for a tenth of a unit of excess and at 19.9 to 28.8 mV for a full unit. The count-target offset is +0.005 %, and the greatest spread about it is 0.028 % (sf_m40 and fs_125). The hand analysis now takes its shift from this estimate, so its landing sum holds the same spread, and with the 0.08 % kept for mismatch the sum is at most 0.350 % (ff_125) against 0.42 %, so every corner passes. These figures and those of the mismatch samples come from ``python3 -m sulqa.char.shift`` run on 2026-12-21 with six workers (29 minutes), with the Q units and the base as the arrays hold them, the Q cells' capacitance in the deck and the bias cell without the trim.

The units without dummies leave Newton short at a few points of this deck (near zero drive at fs and -40 C, and at -30 mV in the AC runs at ss and -40 C), where the dummies' junctions had held the unit's tail and source nodes with ngspice's gmin. The deck therefore sets ``rshunt`` to 1e12 ohm, the same 1e-12 S from every node to ground, and allows 500 Newton steps for its op points as for its sweep points. At fs and -40 C the shunt moved the transfers by under 6e-5 of each cell's largest current.

The same deck ran on the kit's mismatch section (``tt_mm``) at 27 C on 30 fixed seeds, with the nominal loss, base, unit and node capacitances.

=========  ========  ========  ========  =====================
excess     mean      sigma     3 sigma   range
=========  ========  ========  ========  =====================
0.1 unit   -0.000 %  0.005 %   0.014 %   -0.011 to +0.007 %
0.25 unit  +0.001 %  0.012 %   0.036 %   -0.026 to +0.021 %
0.5 unit   +0.005 %  0.024 %   0.073 %   -0.048 to +0.049 %
0.75 unit  +0.012 %  0.037 %   0.112 %   -0.066 to +0.087 %
1 unit     +0.023 %  0.051 %   0.153 %   -0.078 to +0.136 %
=========  ========  ========  ========  =====================

At one unit of excess, three sigma is 0.153 %, which misses the 0.08 % that the plan's landing budget keeps for mismatch, and ``sulqa.char.shift`` exits 1 for it. This is listed as a miss in ``signoff/pending``. The mean also moves up from the nominal +0.012 % to +0.023 %, which the count-target offset does not take out. Most of it is the integrators' own drop, because mismatch between a doublet's two pairs undoes the cancellation of the third-order term (gm_w1's balance point has a sigma of 1.24 mV). At tt and 27 C the other landing terms and the spread come to 0.213 %, so the landing error with three sigma of mismatch would be 0.366 % against the 0.5 % of the landing_f0 row. The samples were drawn again on 2026-12-21 after the trim left the bias cell, which changes every draw after it (an earlier run gave 0.157 %). We have not sized the doublets up to close the gap. Three times their area at the same current would take their transition frequency (11.4 times f0 for gm_q's big device at tt and -40 C) well under the rule of ten, and three times the current would take the supply past 60 uA.

Three simplifications are left in the estimate. One Q unit stands for every unit on, so on a sample the units share one draw, which overstates their part of the spread. gm_w2 is taken about its own balance point, although in the loop it also carries the DC current of the cells on BP. gm_in is not in the deck.

Counted transient
~~~~~~~~~~~~~~~~~

``python3 -m sulqa.char.transient`` (``make char-transient``) checks the estimate with one transient of the cells at tt and 27 C. The loop holds gm_w1, gm_w2, gm_q, gm_in (its inputs at 0.9 V), the base cell, the first oscillating number of Q units, the bias cell and one cmfb per node. Ideal capacitors make up each node to the hand analysis's capacitance per side at F code 0, so f0 sits near 14.1 MHz. AC runs at neighbouring Q codes, each fitted by linear least squares to (b1 s + b0)/(s^2 + a1 s + a0), give f0 and the signed damping, and from them the first oscillating code n and its excess. The AC runs set the same nodeset on BP and LP as the common-mode runs. The transient starts from BP at the predicted amplitude and LP at zero, holding those nodes in its first op point (which needs no nodeset), and runs trapezoidal with a maximum step of 1 ns for 500 cycles. Its zero crossings are counted over the last 200 once the envelope holds, which here means that the mean cycle amplitude of the window's two halves differs by less than 0.2 %. An ideal two-transconductor loop at the same f0 and step gives the integration error, which is taken off the measured shift. The check passes when what is left is within 0.03 % of the estimate.

The figures below come from the command of ``make char-transient`` run on 2026-12-21 with two workers (2 min 37 s), on the Q units and base as the arrays hold them and with the estimate as it now stands, and from one run of the same study with a maximum step of 0.5 ns, which is the reference for the 1 ns figure. The 0.5 ns run is made by calling ``sulqa.char.transient.study`` with ``step=transient.REFERENCE_STEP`` (4 min 16 s with one worker).

==================================  ===============  ================
figure                              1 ns             0.5 ns reference
==================================  ===============  ================
first oscillating code n, excess    11, 0.74 unit    11, 0.74 unit
small-signal f0 at n                14.138777 MHz    14.138777 MHz
predicted amplitude                 19.85 mV         19.85 mV
settled amplitude in the window     19.86 mV         19.85 mV
counted frequency                   14.129152 MHz    14.136051 MHz
measured shift                      +0.0681 %        +0.0193 %
integration error of the step       +0.0657 %        +0.0164 %
measured less integration error     +0.0024 %        +0.0028 %
estimate                            +0.0040 %        +0.0040 %
difference                          -0.0016 %        -0.0012 %
==================================  ===============  ================

The estimate's parts at n are +0.0136 % from the integrators' drop, +0.0122 % from the doublets' gate capacitance, -0.0178 % from the Q cells' capacitance and -0.0039 % from the damping. Every step in both count windows was exactly the maximum step, and each ideal loop's error agrees with the fixed-step formula 1 - (2/(w h)) atan(w h/2) to four digits. The AC runs reach their op points by Newton from the nodeset, and f0 falls by 2.6 kHz from code 10 to code 11.

``python3 -m sulqa.char.split`` (below) run on the same loop on 2026-12-21 (4 min 27 s, two workers) puts the shift below f0 at +0.0035 % against the estimate's +0.0040 %, with the base cell giving -0.016 % and the eleven units -0.006 % on BP.

The runs named in the rest of this section came before the units lost their dummies, on a bench whose BP carried 846 fF at 15.57 MHz. Before the Q cells' capacitance and the damping were in the estimate, that bench gave +0.0352 % for it (+0.0196 % of drop and +0.0156 % of capacitance) and a difference of -0.0339 %, so the command exited 1. An earlier run, on the cells before the cmfb got its second diode and its shorter controlled devices, gave -0.028 % (code 12, 0.64 unit of excess). The attempts that found the missing terms follow, each with the run that made its figures.

Operating point. The study's AC runs use ngspice's default tolerances, and its f0 at codes 10, 11 and 12 came out 15.579149, 15.588037 and 15.572923 MHz, so code 11 sat 0.06 % above code 10 although every unit adds capacitance. Codes 10 and 12 fell back to a transient op. The Newton op of code 11, written out and set against the op point solved again at the tolerances below, sat 16 uV off on the IREF diode and 19 uV on LP's common mode, and the former moves every bias current. ``python3 -m sulqa.char.split`` solves the op again at reltol 1e-6, abstol 1e-15 and vntol 1e-9 with each node's two nets shorted, and then holds the nodes there for its AC runs. It gives 15.578430, 15.575336 and 15.572251 MHz, 3.1 kHz a code, and 0.893 unit of excess. At code 12 the study's f0 is 0.004 % high, which widens the gap rather than closing it. The same tolerances in the transient (the split's own run) count 15.560135 MHz against 15.560315 MHz, so the loop counts 0.0019 % above the tight f0.

Split by cell. ``python3 -m sulqa.char.split`` puts a 0 V ammeter on every pin that meets BP or LP and runs the loop's transient at the tight tolerances and a 1 ns step (7.5 minutes with one worker). Each cell's fundamental current in the count window is set against what its small-signal admittance would draw at the same node voltages. The admittances come from AC runs with both nodes held at their op point and driven one at a time, at the frequency at which the network behaves as the trapezoidal run does, tan(w h/2) / (pi h), so the step's error drops out. What each cell draws beyond its admittance moves the root of det Y, and its part of the shift follows to first order. The parts add up to the shift below the root's damped frequency, which lies 0.0006 % under f0 = sqrt(a0). The last column gives what each cell draws from BP beyond its admittance as a capacitance and a conductance. For gm_w2 it includes its drop, because its output is on BP and LP lags BP by a quarter period.

===========  ===========  ===========  ==========================
cell         on BP        on LP        drawn from BP beyond Y
===========  ===========  ===========  ==========================
gm_w1        +0.0065 %    +0.0101 %    +0.110 fF
gm_w2        +0.0072 %    +0.0072 %    +0.123 fF
gm_q         +0.0060 %                 +0.102 fF
base cell    -0.0204 %                 -0.291 fF, +0.453 uS
12 units     -0.0190 %                 -0.310 fF, +0.100 uS
cmfb, gm_in  -0.0001 %
===========  ===========  ===========  ==========================

Against the estimate's terms, with the split's own 0.893 unit of excess, this reads as follows. An integrator's drop and the change of its own output capacitance both show at its output, so the split can only compare the drop and the doublets' capacitance as a sum.

===========================================  ==========  ==========
term                                         split       estimate
===========================================  ==========  ==========
integrators' drop and doublets' capacitance  +0.0370 %   +0.0383 %
Q cells' capacitance                         -0.0355 %   -0.0353 %
damping (Q cells' conductance, damped pole)  -0.0033 %   -0.0050 %
cmfb and gm_in                               -0.0001 %
total                                        -0.0019 %   -0.0020 %
===========================================  ==========  ==========

The estimate as it was had +0.0352 % in all, against +0.0370 % for the first row, so its gm and capacitance terms were right to 0.002 %, and the gap was what it left out. The base cell and the units lose capacitance as they compress, 0.60 fF across BP at 22 mV, and that raises the frequency by 0.036 %. Their conductance rises by the excess, which against LP's own 0.71 uS raises it by another 0.003 %. The estimate's damping term takes g_lp from the hand analysis (0.0141 gm_w), where the cells give 0.0088 gm_w, which is why it is larger.

Q cells alone. ``python3 -m sulqa.char.split --qcells`` drives the base cell and a unit across their outputs about 0.918 V, by a sine and by AC at each DC bias, and sets the effective capacitance of the AC figures against the change of the driven sine's fundamental (3 minutes). At 22 mV and 15.56 MHz the base cell falls by 0.276 fF driven and by 0.279 fF from AC at bias. Twelve units fall by 0.271 fF driven and by 0.348 fF from AC at bias, and at 3.89 MHz by 0.376 and 0.388 fF, so the units' fall depends on frequency. With the units' ten dummy devices taken out of their netlist (an option of the command at the time, now the units' own form), twelve units carry 13.5 fF (1.12 fF a unit, against 31.7 fF with the dummies) and fall by 0.126 fF driven and 0.130 fF from AC at bias. The base cell's part alone, 0.28 fF or 0.017 % of the frequency, stays whatever the unit's capacitance, so the missing term is not an effect of the units' dummies.

Two things are still left. The estimate takes the units' fall from AC at 10.7 MHz, which overstated it at the loop's 15.6 MHz on that bench by 0.05 to 0.09 fF for twelve units, up to 0.005 %. And its damping term takes LP's conductance from the hand analysis, where the cells gave two thirds of it, which makes the term up to 0.002 % too large. The node capacitance that the estimate divides by now comes from the same cells as the loop's (The loop against the analysis, below), and the study's AC runs no longer stop short of Newton's op point, since they set the loop nodeset.

The loop against the analysis
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The hand analysis and the cells' own loop compute the same f0, so ``tests/test_f0_loop.py`` holds them together within 1 % at tt_27 and at the two ends of the F range, fs_125 (the least f0 at code 0) and sf_m40 (among the greatest at code 127). ``sulqa.char.transient.loop_f0`` takes the analysis's Q = 20 code at F code 0, makes up each node with capacitors for what the loop does not hold (the MIM, the F bank off, the trim, the load, the wiring and the sense estimate), fits an AC run of the loop as the counted transient does, and sets its f0 against the analysis's gm_w / sqrt(C_BP C_LP) at that code.

The first version of this comparison, at code 12 and tt and 27 C, found the analysis 6.9 % below the loop. The analysis gave the base cell 46 times the capacitance of a drawn unit, whose dummies put four devices on OUTP and OUTN, and took gm from the ideal-tail doublets, 3 % under the cells. Both now come from the cells as the arrays hold them. With the MIM re-centred and one more base unit (Hand analysis, section Loss window and Q codes), a run on 2026-12-21 of ``loop_f0`` gives:

=======  ======  =============  =============  =========  ===============  ===============
corner   Q code  analysis f0    loop f0        error      1/Q, analysis    1/Q, loop
=======  ======  =============  =============  =========  ===============  ===============
tt_27    4       14.1514 MHz    14.1571 MHz    +0.04 %    0.0530           0.0498
fs_125   6       11.5858 MHz    11.6214 MHz    +0.31 %    0.0522           0.0503
sf_m40   2       16.0680 MHz    16.0298 MHz    -0.24 %    0.0505           0.0473
ss_m40   3       15.6440 MHz    15.6725 MHz    +0.18 %    0.0506           0.0515
ff_125   5       11.8680 MHz    11.8554 MHz    -0.11 %    0.0503           0.0465
=======  ======  =============  =============  =========  ===============  ===============

The damping agrees less well. At the Q = 20 code the loop's 1/Q is 2 % above to 8 % below the analysis's, so its Q reads up to 8 % higher. Two AC runs of the loop at codes 0 and 8 (2026-12-21) split this into D and the unit: the loop's D is 0.0817 against the analysis's 0.0840 at tt and 27 C and 0.0863 against 0.0883 at ff_125, and its unit 0.00796 against 0.00775 and 0.00796 against 0.00759, so the loop gives a little less loss and a unit 3 to 5 % larger than the unit's own AC run at 10.7 MHz. Q is measured per code by the qsweep bench on the biquad, so the analysis's Q only picks the code; this is named here and not mended.

Drawing
-------

Every device is a strip of diffusion crossed by its poly fingers, with a dummy finger at each end shorted to its inner neighbour terminal. Sources are joined on a met1 track below the strip and drains on tracks above it. The gates of one net meet on a poly bar above the strip, which is contacted beyond the strip's end. Nets that reach more than one strip, and every pin, run on met2 risers at the left of the cell, and the rails join their guard ring's met1 directly.

``python3 -m sulqa.checks.rings`` (``make ringcheck``) reads the GDS and the ring list that the layout writer leaves beside it, and fails on any break in a ring's tap, li1 or met1, or on a stretch of more than 1 um with no contact.
