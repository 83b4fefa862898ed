ngspice load time of the qunit bench
====================================

A short ngspice bench on SKY130 spends nearly all of its time reading the
model library before any analysis starts. Two ngspice variables,
``set skywaterpdk`` and ``set ng_nomodcheck``, are meant to shorten that load.
A synthetic 872-device netlist, timed before the design work started, loaded
in 33 s without them and in 12 s with them.
Before the benches rely on them, we check on one Q-bank unit that they change
the time and not the answer.

The bench
---------

The testbench ``templates/qunit_ac.sp.j2`` includes the ``tt`` section of
``sky130.lib.spice`` from the PDK's ``libs.tech/combined`` folder and the
extracted ``build/extracted/qunit.spice``, which holds 17 transistors (seven
working devices and ten dummies) and 37 parasitic capacitors. The script
removes that file and runs ``signoff extract`` again on every run, so a size
change is never timed on an old extraction. The unit is
enabled (EN at 1.8 V, ENB at 0 V). NB and PB come from diode-connected
references of the tail and source sizes, fed by the unit's current from the
sizing file (``bias.qunit``, 55 nA) and by half of it. Both outputs
are held at 0.9 V through 1 kH chokes, so the DC point is pinned while the
feed loads the unit by less than 1e-4 at 10.7 MHz. A 1 A AC current is pushed
into OUTP and pulled out of OUTN, and the sweep runs from 1 MHz to 100 MHz at
ten points a decade.

Three figures are printed per run: the cell's supply current at the operating
point (``icell``) and the magnitude and phase of the differential impedance at
10.7 MHz (``zmag``, ``zphase``, found by ``meas``).

Every run is one ``ngspice -b`` process in its own folder under
``build/loadtime/``, started by ``sulqa.spice.run`` with
``set num_threads=1`` in its ``.spiceinit``. The
plain mode has only that line and the fast mode adds the two variables. Each
mode is run three times on the extracted netlist and, for reference, on the
schematic ``build/netlist/qunit.spice``, with the modes alternating run by run.
The script fails if ngspice exits non-zero or prints an error, if a figure is
missing or not a number, or if any run differs from the first plain run of the
same netlist by more than 1e-6 relative.

Results
-------

The figures below were made on 2026-12-20 with ``make loadtime`` on a fresh
clone of commit f0d71bb (ngspice-45), on two cores (``taskset -c 6,7``) while
other jobs ran on the machine. Times are medians of three runs. Wall time is
measured around the ngspice process and load time is ngspice's own "Netlist
loading time".

=========  =====  ==========  ==========  ===================
Netlist    Mode   Wall (s)    Load (s)    Wall range (s)
=========  =====  ==========  ==========  ===================
extracted  plain  11.50       11.31       9.70 to 11.96
extracted  fast   12.08       11.87       10.32 to 13.25
schematic  plain  12.03       11.79       9.98 to 13.00
schematic  fast   11.21       11.02       10.06 to 12.25
=========  =====  ==========  ==========  ===================

The two variables make no difference we can measure on this cell. Fast over
plain wall time came out 1.050 for the extracted and 0.932 for the schematic
netlist, and the spread between repeats of one mode is larger than either
difference. Note that a 17-device cell shows none of the saving measured on
872 devices. Nearly all of the run is the load, which is the same for the
schematic and the extracted netlist, and we did not time the 872-device
netlist here.

=========  =====  ==============  ==============  ==============
Netlist    Mode   icell (A)       zmag (ohm)      zphase (deg)
=========  =====  ==============  ==============  ==============
extracted  plain  5.445368e-08    2.109014e+06    -131.2229
extracted  fast   5.445368e-08    2.109014e+06    -131.2229
schematic  plain  5.445374e-08    3.080508e+06    -164.1923
schematic  fast   5.445374e-08    3.080508e+06    -164.1923
=========  =====  ==============  ==============  ==============

The figures of the two modes agree. They are identical in every digit ngspice
prints, which is seven significant digits for the ``meas`` results and sixteen
for ``icell``, in all six runs of each netlist. As a check on the bench, the
impedance at 10.7 MHz corresponds to a differential conductance of
-0.31 uS in parallel with 5.3 fF on the extracted unit, and to the same
conductance with 1.3 fF on the schematic. The negative conductance of the
cross-coupled pair is what the unit is there for, and the 4.0 fF between the
two netlists is the extracted wiring.

Only the ``tt`` corner at 27 C was run, with the unit enabled. The disabled
state, other corners and the larger netlists were not simulated.

Sign-off run
------------

``signoff run signoff/biquad.toml`` was timed on a fresh clone on 2026-12-20,
with both unit cells laid out, the biquad not yet laid out and no bench built.
The whole run ended in SIGNOFF OPEN.

=======================  =========  ==============
Step                     8 cores    2 cores
=======================  =========  ==============
drc (both cells)         10 s       9 s
lvs and pex              1 s each   1 s each
faults (two rebuilds)    11 s       15 s
whole run, wall clock    21.9 s     25.2 s
=======================  =========  ==============

The two-core figure was taken with ``taskset -c 0,1``. The whole of
``bash .ci/run`` on that clone, package installs and unit tests included,
took 68 s on eight cores.

Hand-analysis tables and CI
---------------------------

``make tables`` was timed on a fresh clone of commit 79f945d on
2026-12-20, on two cores (``taskset -c 2,3``) with the default two workers.
It took 7 min 26 s in all, and every table it wrote was byte for byte the
committed one. The tables are not swept in CI. The tests read the committed
tables, and one corner of each generator is run again and compared with them.

The whole of ``bash .ci/run`` on a fresh clone of the same commit, with an
empty HOME and ``taskset -c 0,1``, took 2 min 53 s, of which the 544 unit
tests took 127 s. It ended in SIGNOFF OPEN.

With the cells and their tests in, the whole of ``bash .ci/run`` on a fresh
clone of commit 0b62587, run the same way on 2026-12-20, took 4 min 6 s, of
which the 788 unit tests took 196 s. It ended in SIGNOFF OPEN. The
characterisation of the cells is not run in CI. The tests read its committed
tables and refuse them if they were made from other sizes.

With the repairs of the table readers, the run folders and the runner, and
with the test that holds the hand analysis's f0 to the cells' own loop at
three corners (about 100 s of AC runs), the whole of ``bash .ci/run`` on a
fresh clone of commit 229035d, run the same way on 2026-12-21, took 4 min
12 s, of which the 1080 unit tests took 222 s. It ended in SIGNOFF OPEN, with
the lock compared against the shared folder beside the clone.

The qsweep bench
----------------

``python3 -m sulqa.bench qsweep`` loads the schematic biquad once into
libngspice and runs about 20 AC fits, one op point and two single-point AC
runs on it. On 2026-12-21, on the netlist of 7f41903 and the eight-core
machine with five corners running at once, one corner took 28 to 36 s
(``bench_seconds``), and ff_125 took 104 s,
because every op point there needs gmin stepping. Under signoff on the same
machine the 40 mismatch samples at tt_27 took 18 to 40 s each, and five of them
stopped on source stepping. The whole ``signoff run signoff/biquad.toml`` took
8 min 7 s on eight cores: 289 s for the spec check (15 corners and 40 samples
of qsweep) and 196 s for the faults, of which q_unit_double runs qsweep at the
15 corners again.

The whole of ``bash .ci/run`` on a fresh clone of commit 4048603, with an
empty HOME and ``taskset -c 0,1``, took 22 min 10 s on 2026-12-21. The 1313
unit tests took 403 s, the spec check 567 s and the faults 343 s, and the run
ended in SIGNOFF OPEN. That is well inside the 50 minutes the plan allows
before raising a conflict. The fsweep, msb, fosc and tune benches and the
layout's extraction are not in it yet.

The fsweep, msb, noise and fosc benches
---------------------------------------

Each bench process was timed on 2026-12-21 on the schematic biquad, two
corners at a time on the eight-core machine with other jobs running, and the
times below are the process's own ``bench_seconds``. The plan's table of runs
assumed a merged extracted netlist, so its figures are only a guide here.

==========  ===========================================  ====================  =====================
bench       one run                                      runs under signoff    plan, one run
==========  ===========================================  ====================  =====================
qsweep      28 to 36 s, ff_125 104 s                     15 corners, 40        13 s, 25 s with the
                                                         samples, 15 for       tuning model
                                                         q_unit_double
fsweep      32 to 63 s, ff_125 191 s                     15, and 15 for        35 s
                                                         f_bit_drop
msb         61 to 247 s (four runs from noise each)      15                    25 s
fosc        120 s at tt_27 (15 us of transient)          1                     190 s
noise       32 s at tt_27                                not run by signoff    none
==========  ===========================================  ====================  =====================

ff_125 is slow in every bench because each of its operating points needs gmin
stepping. The project's own check of the trnoise sizing (a 150 us transient at
tt_27 in ``tests/test_bench_noise.py``) takes about 330 s of the unit tests.
msb runs four times from fresh noise at each corner, because a single run's
growth rate scatters by 10 to 30 % about the AC damping (doc/biquad.rst).

With these benches in, the whole of ``bash .ci/run`` on a fresh clone of
commit 3e685db, with an empty HOME and ``taskset -c 0,1``, took 54 min 33 s on
2026-12-21. The 1490 unit tests took 960 s, the spec check 1626 s and the faults
667 s, and the run ended in SIGNOFF OPEN. That is past the 50 minutes at which
the plan asks for the conflict to be raised, and under the 60 minutes of the
CI budget. The layout, its extraction and the tune bench are not in it yet, so
the benches must get faster before they run on the extracted biquad. The
largest items are msb's four runs a corner, the trnoise check's 150 us
transient and the gmin stepping at ff_125.

Cell characterisation
---------------------

The commands of ``make char-cells`` were timed on 2026-12-20 on the committed sizes, on the eight-core machine while other jobs ran on it.

=================================  ========  ======================================
command                            workers   wall clock
=================================  ========  ======================================
``python3 -m sulqa.char.supply``   3         36 s (15 corners)
``python3 -m sulqa.char.cells``    3         7 min 41 s (15 corners, 4 cases each)
``python3 -m sulqa.char.shift``    6         5 min 43 s for the 15 corners and
                                             16 min 8 s for the 30 mismatch samples
=================================  ========  ======================================

On 2026-12-21, with the units as the arrays hold them and the Q cells' capacitance in the shift deck, on the same machine while other jobs ran: ``python3 -m sulqa.char.supply`` took 37 s with five workers, ``python3 -m sulqa.char.shift`` 12 min 51 s for the corners and 15 min 53 s for the samples with six, and ``python3 -m sulqa.char.cells`` 3 min 52 s with four. Run again later that day after the trim left the bias cell, while qsweep runs shared the machine: supply 23 s with six workers, shift 12 min 14 s for the corners and 17 min 3 s for the samples with six, and cells 2 min 54 s with six.

The loop runs of ``sulqa.char.cells`` give the Q bank and each F bank as one instance per state multiplied by its count. With every unit as an instance of its own, a loop run took several minutes, and a full run on two workers had not finished after 48 minutes.

The counted transient of ``python3 -m sulqa.char.transient`` (``make char-transient``) has 272 nfet_01v8 and 190 pfet_01v8 instances, dummies included (555 and 389 devices once m is counted), and 6 ideal capacitors. Its 500 cycles at 15.6 MHz (32.1 us, 32115 time points at a 1 ns step, none rejected) took 242.9 s of ngspice transient analysis, 7.56 s per simulated microsecond, while a unit test run shared the machine. An earlier run of the same deck on a quieter machine took 6.45 s per microsecond. The whole command, with its AC fits and the ideal loop, took 5 min 30 s on two workers, so it runs outside CI. For the fosc bench this means that a relaxation of 20 us and a count window of 13 us cost about four minutes on the schematic, before extraction adds its parasitics.
