# Sulqa

Sulqa (Switched-Unit Layouts for Q-enhanced Analog) is a Python library of parameterised layout primitives for the SKY130 1.8 V devices (nfet_01v8, pfet_01v8, MOScaps from nfet_01v8 and cap_mim_m3_1), and of the blocks built from them. The first block is a 10.7 MHz fully differential OTA-C bandpass biquad for the IF of a low-power radio, with a 5-bit cross-coupled negative-gm Q bank, an analog trim cell and a 7-bit centre-tapped MOScap frequency bank per node.

One sizing file, `design/biquad.toml`, feeds both views of every cell. Jinja2 templates in `templates/` render the schematic netlists, and `sulqa.layout` writes Magic Tcl that draws the layout from layers, so LVS compares two independent renderings of one design.

## On a fresh machine

The clone needs the tools below on PATH and sky130A under `$PDK_ROOT`. The Python packages that Sulqa and its tests use install from two requirement files, and then two commands build and test everything:

    python3 -m pip install -r requirements.txt -r requirements-test.txt
    make          # every netlist and layout, and the ring-continuity check
    make test     # the unit tests, then signoff run signoff/biquad.toml whole

Sulqa itself is not installed. make, pytest and `python3 -m sulqa...` run from the clone's root, where Python finds the package. `requirements.txt` lists numpy, scipy, sympy, jinja2, matplotlib and klayout, and `requirements-test.txt` lists pytest, and setuptools and wheel for the test that builds the wheel. `pyproject.toml` takes its dependencies from these two files and packages every module under `sulqa/` with the committed tables. The templates, the sizing file and the limits stay in the clone, so the commands still run from the clone's root.

`make test` builds first, so it can be run alone, and `make -j4 test` works too (the unit tests and signoff then print side by side). The verdict is the last line signoff prints, and `make test` exits 0 on both SIGNOFF PASS and SIGNOFF OPEN, so read that line rather than the exit status. `.ci/run` does the same on a fresh machine: it installs make and rsync with apt-get, the Python packages with the pip command above, runs `make test` and prints `signoff/pending`. It never installs Sulqa, so a CI run leaves no install that points at its clone.

The lock check of `signoff run` (also `signoff lock` alone) compares the clone's locked files, `signoff/biquad.limits.toml` and the locked rows of `signoff/pending`, with `../shared/lock`. The project's `shared` folder must therefore sit beside the clone, in the folder that holds it, for the lock to be compared. Without it signoff prints `N/A lock there is no ../shared/lock, so nothing was compared`, and the run says nothing about the locked limits.

`make netlist` first removes every file made from the sizing file (netlists, Tcl, `.mag`, GDS, ring lists and Magic logs), and `make layout` runs it before drawing, so both views always come from one sizing file and a build that fails leaves none of them for `make ringcheck` or `signoff run` to read as current. `make all BUILD=DIR SIZES=FILE` builds into another folder from another sizing file, which the tests use. `make signoff`, `make test`, `make tables` and the studies below read `build/` or write the committed tables from `design/biquad.toml`, so they refuse BUILD and SIZES (which would otherwise reach signoff's own fault builds through MAKEFLAGS). BUILD is never taken from the environment.

The hand analysis, `make analysis` (`python3 -m sulqa.analysis`), prints every budget of the biquad at the fifteen corners: the loss window, the compression at one unit of excess, the capacitance and reach of the F codes, the F step, the landing budget term by term, the transition frequencies, the supply, the headroom at ss and -40 C, the trim range, the noise and an area estimate. `python3 -m sulqa.analysis` exits 1 if a budget fails and 2 if an input is missing or garbled. make cannot pass that status on, so `make analysis` exits 2 in both cases, and the analysis's own status is the number that ends make's last line (`analysis] Error 1` for a failed budget, `analysis] Error 2` for a bad input). The analysis reads the sizing file, the tables in `sulqa/analysis/tables/` and the cells' own transfer and input capacitance in `sulqa/char/tables/` (`char_describing.csv`, `char_cells.csv` and `char_cin.csv`), which set gm and the transconductors' input capacitance. ngspice sweeps all of them at the fifteen corners, and they are committed with their generators. A table made from other sizes is refused, so after a size change `make tables` and then `make char-cells` sweep them again (7.5 minutes on two cores with the default two workers for the first; `WORKERS=N` sets the count). doc/analysis.rst explains the analysis and its figures.

Every generator of committed tables checks its options and reads its inputs before it changes any file. It writes its tables under temporary names and moves them into place only when the run has completed, so a run that exits 2 leaves the old tables as they were. A run that exits 1 on a missed limit has completed, and its tables are current. The ngspice runs go to folders under `build/run/`, and each holds a `.sulqa-run` file from the moment a run makes it. A run empties only such a folder, and only once its inputs are read, so a `--runs` that names a folder with other files in it fails with exit 2 and nothing in it is removed.

`make char-cells` characterises the transconductors, the common-mode feedback, the bias cell and the Q cells from their templates at the fifteen corners, and the counted-frequency shift from them with 30 mismatch samples at tt (about 30 minutes with `WORKERS=6`, mostly the shift's mismatch samples), and writes the committed tables in `sulqa/char/tables/`. The cells are simulated as the arrays hold them, so a Q unit and the base carry no dummies of their own. `make char-transient` checks that shift with one counted transient of the integrator loop at tt (about 3 minutes), and `python3 -m sulqa.char.split` splits the same loop's counted shift by cell (about 5 minutes). doc/cells.rst gives the figures. Neither runs in CI.

Another study runs outside CI: `make loadtime` extracts `qunit` again, times ngspice loading it and compares one AC result with and without `set skywaterpdk` and `set ng_nomodcheck` (doc/flow_timing.rst). `make compression` is the part of `make tables` that sweeps the Q pair and the doublets for the counted-frequency shift (doc/osc_compression.rst).

## Benches of the biquad

`make netlist` also renders the whole biquad, `build/netlist/biquad.spice`, and signoff runs its benches on it at the fifteen corners and on the 40 mismatch samples at tt until the layout exists. A bench can be run alone at a corner of the limits:

    python3 -m sulqa.bench qsweep --corner tt_27

It loads the circuit once into the ngspice shared library (`libngspice.so`, which comes with ngspice 45), works in `build/run/bench/qsweep/` and prints its figures as `name = number`. Under signoff it takes the corner's header, netlist, supply and run folder from `SIGNOFF_HEADER`, `SIGNOFF_NETLIST`, `SIGNOFF_VDD` and `SIGNOFF_DIR`. It exits 1 when a simulation, the fit or a figure fails, and 2 for a bench that is not built yet (tune). doc/biquad.rst describes the schematic and the qsweep, fsweep, noise and msb benches, and doc/fosc.rst the fosc bench.

## Required tools

| tool | use |
| --- | --- |
| `signoff` | the sign-off command: DRC, LVS, extraction, the specification's benches and the planted faults |
| Magic 8.3 | renders the generated Tcl to `.mag` and GDS |
| netgen, KLayout, ngspice 45 | run by `signoff`; ngspice also by our own scripts, and its shared library `libngspice` by the benches |
| sky130A under `$PDK_ROOT` | layers, rules and the models in `libs.tech/combined/sky130.lib.spice` |
| Python 3.11 | numpy, scipy, sympy, jinja2, matplotlib, klayout and pytest |

Only a run of `signoff run signoff/biquad.toml` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list in `signoff/pending`, which CI prints after every run.

## Layout

| path | contents |
| --- | --- |
| `design/biquad.toml` | the sizes of every cell |
| `requirements.txt`, `requirements-test.txt` | the Python packages that Sulqa uses, and those its tests add |
| `templates/` | schematic netlists, one cell a file, and the testbench decks |
| `sulqa/layout/` | the Magic Tcl writer, the primitives `device`, `xcpair` and `guard_ring`, and the cells |
| `sulqa/checks/` | our own layout checks (guard-ring continuity) |
| `sulqa/analysis/` | the hand analysis, its table generators and the generated tables |
| `sulqa/cells.py`, `sulqa/char/` | the cells' subcircuits from their templates, the whole biquad, and the cells' characterisation with its generated tables |
| `sulqa/bench/` | the biquad's benches: the libngspice session, the peak fit, the figures and the qsweep, noise and msb benches |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests, their cases in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | the cells, and measurements of the flow |

Built files go to `build/`, which is never committed.
