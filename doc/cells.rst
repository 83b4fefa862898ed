Unit cells
==========

The Q and F banks of the biquad are arrays of two unit cells. Both are drawn by ``sulqa.layout`` from ``design/biquad.toml`` and rendered as schematics from ``templates/qunit.sp.j2`` and ``templates/funit.sp.j2``. Each cell has a p+ guard ring at VSS, which is its only substrate tie, and the pfets of ``qunit`` sit in an nwell inside an n+ ring at VDD.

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

Drawing
-------

Every device is a strip of diffusion crossed by its poly fingers, with a dummy finger at each end shorted to its inner neighbour terminal. Sources are joined on a met1 track below the strip and drains on tracks above it. The gates of one net meet on a poly bar above the strip, which is contacted beyond the strip's end. Nets that reach more than one strip, and every pin, run on met2 risers at the left of the cell, and the rails join their guard ring's met1 directly.

``python3 -m sulqa.checks.rings`` (``make ringcheck``) reads the GDS and the ring list that the layout writer leaves beside it, and fails on any break in a ring's tap, li1 or met1, or on a stretch of more than 1 um with no contact.
