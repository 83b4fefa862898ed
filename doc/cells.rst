Cells
=====

The biquad is built from the cells below, each a Jinja2 template in ``templates/`` rendered with the sizes in ``design/biquad.toml``. The Q and F banks are arrays of two unit cells, ``qunit`` and ``funit``, which are also drawn by ``sulqa.layout``. Each drawn cell has a p+ guard ring at VSS, which is its only substrate tie, and the pfets of ``qunit`` sit in an nwell inside an n+ ring at VDD. The transconductors, the base cell, the common-mode feedback and the bias cell exist as schematics only so far. ``sulqa.cells`` renders any of them, and ``sulqa.cells.library`` gives all of them as one text for a testbench to include.

Every template writes a device of several fingers as ``m`` devices of one finger's width, and puts a dummy finger at each end of a strip, shorted to its neighbour terminal (``templates/devices.j2``). Without ``ngbehavior=hsa`` ngspice would bin a device given with ``nf`` by its total width, so we never use ``nf``.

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

Each output has a pfet load of several fingers. Most of them sit on the fixed line PB from the bias cell, and the fingers that ``[control]`` names sit on CMC, the node's common-mode feedback line. We split the load because a feedback line driving every load finger would carry the gate capacitance of all of them, and its pole would then come close to the loop's unity-gain frequency. gm_in has a single load finger on PB, so it has no controlled part.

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

``qbase.sp.j2`` is the always-on cross-coupled pair that cancels most of gm_q. It is the Q unit without its switches: 46 fingers of the unit's pair, tail and source devices, so that it runs at 46 units of current from the same lines NB and PB as the Q bank and tracks the units over the corners. Its pins are VDD, VSS, OUTP, OUTN, NB and PB, as for ``qunit``.

Common-mode feedback
--------------------

``cmfb.sp.j2`` holds one node at VCM. Two nfet pairs compare P and N with VCM, each with its own tail on NB. The halves on P and N drain to VDD and the halves on VCM drain into a pfet diode, whose gate is CMC. A common mode above VCM takes current from the VCM halves, so the diode's gate rises and the controlled load fingers deliver less, which pulls the node back down. A differential signal moves the two VCM halves in opposite directions and leaves CMC alone. The sense devices' gates are the only load that the cell puts on the node.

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

``bias.sp.j2`` takes the reference current at IREF into an nfet diode and mirrors it to every line of the biquad. An nfet leg feeds a pfet master, from which pfet legs feed the nfet diodes of the tail lines. nfet legs from IREF sink the pfet diodes of the load lines. Each diode is one finger of the device it biases, at that finger's current, and each leg is as wide as the master times its current over IREF (``sulqa.cells.lines``). The Q bank's pfet line PB is slaved to NB through a replica tail. The trim current comes from its own leg and is steered by QTRIM through a pfet pair, into the trim's diode when QTRIM is high and into VSS when it is low, and the trim's pfet line is slaved to it the same way. VCM comes from two equal pfet diodes in series between VDD and VSS, each in a well at its own source, so that it sits at half the supply at every corner.

======  =========  ==================================================
pin     direction  description
======  =========  ==================================================
IREF    input      reference current, sunk by the cell
QTRIM   input      trim control, off at VSS, two units at VDD
VCM     output     half the supply, for both cmfb cells
NB_I    output     integrator tails, 1.35 uA a finger
PB_I    output     integrator fixed loads
NB_L    output     gm_q tails
PB_L    output     gm_q fixed loads
NB_N    output     gm_in tails
PB_N    output     gm_in loads
NB_C    output     tails of both cmfb cells
NB, PB  output     Q bank and base cell
NBT     output     trim tail
PBT     output     trim sources
======  =========  ==================================================

Drawing
-------

Every device is a strip of diffusion crossed by its poly fingers, with a dummy finger at each end shorted to its inner neighbour terminal. Sources are joined on a met1 track below the strip and drains on tracks above it. The gates of one net meet on a poly bar above the strip, which is contacted beyond the strip's end. Nets that reach more than one strip, and every pin, run on met2 risers at the left of the cell, and the rails join their guard ring's met1 directly.

``python3 -m sulqa.checks.rings`` (``make ringcheck``) reads the GDS and the ring list that the layout writer leaves beside it, and fails on any break in a ring's tap, li1 or met1, or on a stretch of more than 1 um with no contact.
