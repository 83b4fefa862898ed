"""Split of the loop's counted shift by cell at tt_27, from the fundamental currents of the running loop."""

import argparse
import math
import sys
import time
from pathlib import Path

import jinja2
import numpy as np
from scipy.interpolate import CubicSpline

from sulqa import cells, compression, corners, design, pdk, spice
from sulqa.analysis import budgets, gmid, model, stacks, tables
from sulqa.char import shift, transient

GENERATOR = "python3 -m sulqa.char.split"
RUNS = "build/run/char/split"
TEMPLATE = "char_loop_probe.sp.j2"
DRIVE = "char_qcell_drive.sp.j2"
CORNER = transient.CORNER

# each port, the node it meets and the cell it belongs to
PORTS = (
    ("w1i", "bp", "gm_w1"), ("w1o", "lp", "gm_w1"), ("w2i", "lp", "gm_w2"), ("w2o", "bp", "gm_w2"),
    ("qi", "bp", "gm_q"), ("qo", "bp", "gm_q"), ("gin", "bp", "gm_in"), ("base", "bp", "qbase"),
    ("units", "bp", "qunit"), ("cmbp", "bp", "cmfb BP"), ("cmlp", "lp", "cmfb LP"),
    ("cbp", "bp", "capacitors"), ("clp", "lp", "capacitors"),
)
NODES = ("bp", "lp")
CELLS = tuple(dict.fromkeys(cell for _, _, cell in PORTS))

# AC points about a frequency, each side, and the polynomial through them
SPAN = 0.01
FIRST_SPAN = 0.15
POINTS = 9
ORDER = 4
HARMONICS = 7
# the fundamental currents of each node must sum to this fraction of its own admittance's current
CLOSURE = 1e-6

# forced drive of the Q cells: amplitudes (V), frequencies (Hz), step (s) and cycles
DRIVE_AMPLITUDES = (0.011, 0.022)
DRIVE_SMALL = 0.001
DRIVE_FREQUENCIES = (3.89e6, 15.56e6)
DRIVE_CYCLES = 60
DRIVE_KEEP = 20
DRIVE_BIASES = np.round(np.arange(-0.05, 0.0501, 0.0025), 6)


class SplitError(RuntimeError):
    pass


# waveform and admittance

def warped(frequency, step):
    """The AC frequency at which a network behaves as the fixed-step trapezoidal run does at frequency."""
    x = math.pi * frequency * step
    if not (0 < x < math.pi / 2):
        raise SplitError(f"step {step:g} s is not below a quarter period of {frequency:g} Hz")
    return math.tan(x) / (math.pi * step)


def fundamental(time, value, frequency, harmonics=HARMONICS):
    """Phasor X of the fundamental, value ~ Re(X exp(j w t)), by least squares with DC and harmonics."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1 or time.size < 4 * harmonics + 2:
        raise SplitError("the fundamental needs time and value of one length, and enough samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise SplitError("the waveform has a value that is not finite")
    w = 2 * math.pi * frequency
    columns = [np.ones_like(time)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * w * time), np.sin(order * w * time)]
    solution, *_ = np.linalg.lstsq(np.stack(columns, axis=1), value, rcond=None)
    return complex(solution[1], -solution[2])


def port_columns():
    return [f"i(va_{name}{side})" for name, _, _ in PORTS for side in "pn"]


def read_ac(path):
    """Frequency and the complex current of every ammeter from one wrdata file of the AC run."""
    header = ["frequency"] + [name for name in port_columns() for _ in range(2)]
    try:
        data = spice.wrdata(path, header, least=ORDER + 2)
    except spice.SpiceError as error:
        raise SplitError(str(error)) from None
    currents = {}
    for index, name in enumerate(port_columns()):
        currents[name] = data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index]
    return data[:, 0], currents


def admittances(frequency, driven):
    """Each cell's 2 by 2 admittance (rows the node drawn from, columns the node driven) at every frequency.

    driven maps each node to the ammeter currents of the run that drove it
    with a differential volt; a port's current is that of its plus net less
    that of its minus net.
    """
    found = {cell: np.zeros((len(frequency), 2, 2), dtype=complex) for cell in CELLS}
    for column, node in enumerate(NODES):
        currents = driven[node]
        for name, meets, cell in PORTS:
            found[cell][:, NODES.index(meets), column] += currents[f"i(va_{name}p)"] - currents[f"i(va_{name}n)"]
    return found


def polynomial(frequency, values, at):
    """values through a polynomial of ORDER in frequency, evaluated at the points at."""
    middle = float(np.mean(frequency))
    coefficients = np.polyfit((np.asarray(frequency) - middle) / middle, values, ORDER)
    return np.polyval(coefficients, (np.asarray(at) - middle) / middle), coefficients, middle


def root(frequency, admittance):
    """Complex frequency (Hz) at which det Y of the whole loop vanishes, nearest the middle of the points."""
    total = sum(admittance.values())
    det = np.linalg.det(total)
    _, coefficients, middle = polynomial(frequency, det, [])
    roots = middle * (1 + np.roots(coefficients))
    inside = roots[np.abs(roots.real - middle) <= (frequency[-1] - frequency[0])]
    if inside.size == 0:
        raise SplitError(f"det Y has no root within the AC points about {middle / 1e6:.4f} MHz")
    return complex(inside[np.argmin(np.abs(inside - middle))])


def split(frequency, admittance, voltages, currents, counted, step):
    """Each cell's part of the shift below the small-signal f0, percent, and of the damping.

    voltages holds the fundamentals of BP and LP, currents each cell's
    fundamental drawn from BP and LP. Y, taken at the warped count frequency,
    gives what each cell would draw if it were linear. Its excess dI moves
    det Y by Y_LP,LP dI_BP - Y_BP,LP dI_LP over V_BP, to first order, and
    the parts are scaled so that they sum to the root's distance from the
    count. What is left of the shift below f0 = |root| is the damped
    frequency's own offset.
    """
    voltages = np.asarray(voltages, dtype=complex)
    if voltages.shape != (2,) or not np.all(np.isfinite(voltages)) or abs(voltages[0]) == 0:
        raise SplitError("the fundamentals of BP and LP are missing or zero")
    if set(currents) != set(CELLS) or set(admittance) != set(CELLS):
        raise SplitError(f"the split needs currents and admittances of {', '.join(CELLS)}")
    target = warped(counted, step)
    at = {cell: np.array([[polynomial(frequency, admittance[cell][:, row, column], [target])[0][0]
                           for column in range(2)] for row in range(2)]) for cell in CELLS}
    total = sum(at.values())
    drawn = sum(np.asarray(currents[cell], dtype=complex) for cell in CELLS)
    for row, node in enumerate(NODES):
        scale = abs(total[row, row] * voltages[row])
        if not abs(drawn[row]) <= CLOSURE * scale:
            raise SplitError(f"the fundamental currents of {node.upper()} sum to {abs(drawn[row]) / scale:.2g} of "
                             f"its own, not under {CLOSURE:g}; an ammeter is missing or a current garbled")

    pole = root(frequency, admittance)
    det = np.linalg.det(total)
    slope = det / (target - pole)
    parts = {}
    for cell in CELLS:
        excess = np.asarray(currents[cell], dtype=complex) - at[cell] @ voltages
        moves = [total[1, 1] * excess[0] / voltages[0], -total[0, 1] * excess[1] / voltages[0]]
        drawn_bp = excess[0] / voltages[0]
        parts[cell] = {
            "bp": 100 * (moves[0] / slope).real / pole.real,
            "lp": 100 * (moves[1] / slope).real / pole.real,
            "damping": 100 * ((moves[0] + moves[1]) / slope).imag / pole.real,
            "g_bp": drawn_bp.real,
            "c_bp": drawn_bp.imag / (2 * math.pi * target),
            # the part of the BP move that comes from the conductance alone
            "bp_conductance": 100 * (total[1, 1] * drawn_bp.real / slope).real / pole.real,
        }
    # f0 is sqrt(a0), above the damped pole's frequency by (1/Q)^2 / 8
    natural = abs(pole)
    shift_ = 100 * (natural - target) / natural
    damped = shift_ - sum(part["bp"] + part["lp"] for part in parts.values())
    return {"f0": natural, "a1": 4 * math.pi * pole.imag, "target": target, "shift": shift_, "damped": damped,
            "ratio": voltages[1] / voltages[0], "parts": parts}


# runs

def read_raw(path):
    """Every real variable of an ASCII raw file of one point, by name."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise SplitError(f"cannot read {path}: {error.strerror}") from None
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        names = [line.split()[1] for line in lines[lines.index("Variables:") + 1:][:count]]
        values = [float(word) for line in lines[lines.index("Values:") + 1:] for word in line.split()]
    except (StopIteration, ValueError, IndexError):
        raise SplitError(f"{path}: not an ASCII raw file of named variables and values") from None
    if len(names) != count or len(values) != count + 1:
        raise SplitError(f"{path}: {len(values) - 1} values for {count} variables")
    return dict(zip(names, values[1:]))


def nodeset(values):
    """.nodeset lines of every node voltage, the devices' own internal nodes left out."""
    return "\n".join(f".nodeset {name}={value:.12e}" for name, value in values.items()
                      if name.startswith("v(") and "#" not in name and not name.startswith("v(m."))


class Loop:
    def __init__(self, sizes, corner, figures, mims, runs):
        self.bench = transient.Bench(sizes, corner, figures, mims, runs)
        self.runs = Path(runs)
        self.ports = [{"name": name, "node": node} for name, node, _ in PORTS]
        # Each operating point starts from BP and LP at VCM, as every loop deck does, and
        # its node voltages are the nodeset of the runs at its code that follow it.
        self.start = "\n".join(f".nodeset v({net})={volts:.6f}"
                                for net, volts in cells.loop_nodeset(corner["vdd"]).items())
        self.nodeset = self.start

    def context(self, code, **extra):
        return self.bench.context(code, ports=self.ports, nodeset=self.nodeset, **extra)

    def operating_point(self, code, label):
        """Common modes of BP and LP at the operating point, V."""
        def read(text, folder):
            modes = spice.figures(text, ["cm_bp", "cm_lp"], f"{folder}/{Path(TEMPLATE).stem}.log")
            return modes, nodeset(read_raw(folder / "op.raw"))

        self.nodeset = self.start
        context = self.context(code, mode="op", raw="op.raw")
        modes, self.nodeset = spice.sweep(TEMPLATE, [CORNER], self.runs / label / "op", read, context=context,
                                          errors=(SplitError,))[CORNER]
        return modes

    def ac(self, code, centre, span, label):
        """Common modes at the operating point and each cell's admittance at POINTS frequencies about centre."""
        def read(text, folder):
            frequency, bp = read_ac(folder / "bp.dat")
            again, lp = read_ac(folder / "lp.dat")
            if not np.array_equal(frequency, again):
                raise SplitError(f"{folder}: the two AC runs differ in frequency")
            return {"frequency": frequency, "y": admittances(frequency, {"bp": bp, "lp": lp})}

        modes = self.operating_point(code, label)
        sweep = {"points": POINTS, "start": f"{centre * (1 - span):.12e}", "stop": f"{centre * (1 + span):.12e}"}
        context = self.context(code, mode="ac", sweep=sweep,
                               modes={"bp": f"{modes['cm_bp']:.12f}", "lp": f"{modes['cm_lp']:.12f}"})
        found = spice.sweep(TEMPLATE, [CORNER], self.runs / label / "ac", read, context=context,
                            errors=(SplitError,))[CORNER]
        return {"cm": modes, **found}

    def damping(self, code, centre):
        found = self.ac(code, centre, SPAN, f"ac_{code}")
        pole = root(found["frequency"], found["y"])
        found.update(f0=abs(pole), a1=4 * math.pi * pole.imag)
        return found

    def transient(self, code, start, step, stop, keep):
        def read(text, folder):
            names = ["time", "v(bpp)", "v(bpn)", "v(lpp)", "v(lpn)", *port_columns()]
            return transient.read_waveform(folder / "waveform.dat", names)

        context = self.context(code, mode="tran", start=start, step=f"{step:.4e}", stop=f"{stop:.9e}",
                               keep=f"{keep:.9e}", waveform="waveform.dat")
        return spice.sweep(TEMPLATE, [CORNER], self.runs / "tran", read, context=context,
                           errors=(transient.TransientError, SplitError))[CORNER]


def fundamentals(wave, counted):
    """BP's and LP's fundamental and each cell's drawn from BP and LP, over the count window."""
    inside = (wave["time"] >= counted["start"]) & (wave["time"] <= counted["stop"])
    time = wave["time"][inside]
    frequency = counted["frequency"]
    voltages = [fundamental(time, wave[f"v({node}p)"][inside] - wave[f"v({node}n)"][inside], frequency)
                for node in NODES]
    currents = {cell: np.zeros(2, dtype=complex) for cell in CELLS}
    for name, node, cell in PORTS:
        drawn = wave[f"i(va_{name}p)"][inside] - wave[f"i(va_{name}n)"][inside]
        currents[cell][NODES.index(node)] += fundamental(time, drawn, frequency)
    return voltages, currents


def study(runs, folder, sizes_path, workers, step=transient.STEP):
    runs = Path(runs)
    sizes = design.load(sizes_path)
    data = transient.load_tables(sizes, folder)
    figures = model.corner_figures(data, sizes, CORNER)
    cell_data = shift.load(sizes)
    corner = corners.pick(corners.load(), [CORNER])[CORNER]
    loop = Loop(sizes, corner, figures, gmid.mim(data.devices), runs)
    out = []

    def say(line=""):
        print(line, flush=True)
        out.append(line)

    # first oscillating code from the roots of det Y, starting from the analysis's f0
    guess, _ = transient.analysis_code(figures)
    start = figures["gm_w"] / (2 * math.pi * math.sqrt(figures["c_bp"] * figures["c_lp"]))
    centre = root(*[loop.ac(guess, start, FIRST_SPAN, "scan")[key] for key in ("frequency", "y")]).real
    found = {}

    def damping(code):
        found[code] = loop.damping(code, centre)
        return found[code]["a1"]

    code, dampings = transient.first_oscillating(damping, guess, budgets.Q_CODES - 1, workers)
    units = transient.excess(dampings[code - 1], dampings[code])
    small = found[code]
    for each in sorted(found):
        say(f"code {each:2d}: f0 {found[each]['f0'] / 1e6:.6f} MHz, a1 {found[each]['a1']:+.6e} rad/s, "
            f"BP at {found[each]['cm']['cm_bp']:.9f} V, LP at {found[each]['cm']['cm_lp']:.9f} V")
    say(f"first oscillating code n = {code}, excess e = {units:.4f} unit")

    loss = figures["base"] + (code - units) * figures["unit"]
    c_bp, c_lp = transient.node_totals(figures, code)
    predicted = shift.estimate(cell_data, CORNER, loss, figures["share"], units * figures["unit"], c_bp, c_lp,
                               figures["g_lp"], figures["base"])

    # the transient, with every ammeter, started as the study's
    half = predicted["amplitude"] / 2
    modes = small["cm"]
    begin = {"bpp": f"{modes['cm_bp'] + half:.9f}", "bpn": f"{modes['cm_bp'] - half:.9f}",
             "lpp": f"{modes['cm_lp']:.9f}", "lpn": f"{modes['cm_lp']:.9f}"}
    cycles = transient.SETTLE_CYCLES + transient.COUNT_CYCLES
    wave = loop.transient(code, begin, step, cycles / small["f0"],
                          (transient.SETTLE_CYCLES - transient.COUNT_CYCLES // 4) / small["f0"])
    bp = wave["v(bpp)"] - wave["v(bpn)"]
    counted = transient.count(wave["time"], bp)
    taken = np.diff(wave["time"][(wave["time"] >= counted["start"]) & (wave["time"] <= counted["stop"])])
    if not np.all(np.abs(taken / step - 1) < 1e-6):
        raise SplitError(f"the steps in the count window run {taken.min():.4g} to {taken.max():.4g} s, "
                         f"not all {step:g} s, so the warped frequency does not hold")
    voltages, currents = fundamentals(wave, counted)

    target = warped(counted["frequency"], step)
    held = loop.ac(code, target, SPAN, "ac_count")
    result = split(held["frequency"], held["y"], voltages, currents, counted["frequency"], step)

    say(f"transient: {step * 1e9:g} ns steps, count {counted['frequency'] / 1e6:.7f} MHz, amplitude "
        f"{counted['amplitude'] * 1e3:.3f} mV, LP over BP {abs(result['ratio']):.4f}, warped count "
        f"{result['target'] / 1e6:.7f} MHz")
    say(f"small-signal root at the count: f0 {result['f0'] / 1e6:.7f} MHz, a1 {result['a1']:+.4e} rad/s")
    say(f"shift below f0 {result['shift']:+.5f} %, of which the damped pole's own offset {result['damped']:+.5f} %")
    say(f"{'cell':<11} {'BP %':>9} {'LP %':>9} {'damping %':>10} {'BP g uS':>9} {'BP C fF':>9} "
        f"{'BP % from g':>11}")
    for cell, part in result["parts"].items():
        say(f"{cell:<11} {part['bp']:+9.5f} {part['lp']:+9.5f} {part['damping']:+10.5f} {part['g_bp'] * 1e6:+9.5f} "
            f"{part['c_bp'] * 1e15:+9.4f} {part['bp_conductance']:+11.5f}")
    say(f"estimate: gm {predicted['gm_pct']:+.5f} %, doublets' capacitance {predicted['cap_pct']:+.5f} %, "
        f"Q cells' capacitance {predicted['q_pct']:+.5f} %, damping {predicted['damping_pct']:+.5f} %, "
        f"shift {predicted['pct']:+.5f} %")
    difference, passed = transient.compare(result["shift"], 0.0, predicted["pct"])
    say(f"split shift - estimate = {difference:+.5f} %, {'within' if passed else 'outside'} "
        f"{transient.TOLERANCE:g} %")
    return passed, out


# forced drive of the Q cells

def drive(sizes, runs, mode, common, **extra):
    context = {"library": cells.library(sizes), "iref": sizes["bias"]["iref"], "cm": common,
               "mode": mode, **extra}

    def read(text, folder):
        if mode == "ac":
            names = [f"{kind}_{index}" for index in range(len(extra["biases"])) for kind in ("gb", "bb", "gu", "bu")]
            return spice.figures(text, names, f"{folder}/drive.log")
        return transient.read_waveform(folder / "drive.dat", ["time", "v(dp)", "v(dn)", "i(vabp)", "i(vabn)",
                                                              "i(vaup)", "i(vaun)"])

    return spice.sweep(DRIVE, [CORNER], runs, read, context=context, errors=(transient.TransientError,))[CORNER]


def qcells(runs, sizes_path, common, units):
    """Capacitance change of the base and the units with amplitude: AC at bias against a driven sine."""
    sizes = design.load(sizes_path)
    runs = Path(runs)
    lines = []
    for frequency in DRIVE_FREQUENCIES:
        w = 2 * math.pi * frequency
        figures = drive(sizes, runs / f"ac_{frequency / 1e6:.2f}", "ac", common, frequency=frequency,
                        biases=[float(vid) for vid in DRIVE_BIASES])
        bias = {}
        for cell, key, count in (("base", "b", 1), ("units", "u", units)):
            values = np.array([figures[f"b{key}_{index}"] for index in range(len(DRIVE_BIASES))]) * count / w
            bias[cell] = CubicSpline(DRIVE_BIASES, values)

        def phasors(amplitude):
            step = 1 / (frequency * 256)
            wave = drive(sizes, runs / f"tran_{frequency / 1e6:.2f}_{amplitude * 1e3:g}", "tran", common,
                         frequency=frequency, amplitude=amplitude, step=f"{step:.4e}",
                         stop=f"{DRIVE_CYCLES / frequency:.9e}", keep=f"{DRIVE_KEEP / frequency:.9e}",
                         output="drive.dat")
            volts = fundamental(wave["time"], wave["v(dp)"] - wave["v(dn)"], frequency)
            return {cell: fundamental(wave["time"], wave[f"i(va{key}p)"] - wave[f"i(va{key}n)"], frequency) / volts
                    * count for cell, key, count in (("base", "b", 1), ("units", "u", units))}

        small = phasors(DRIVE_SMALL)
        for amplitude in DRIVE_AMPLITUDES:
            large = phasors(amplitude)
            for cell in ("base", "units"):
                at_bias = compression.effective_capacitance(bias[cell], [amplitude])[0] - bias[cell](0.0)
                driven = (large[cell] - small[cell]).imag / w
                lines.append(f"{cell:<6} {frequency / 1e6:6.2f} MHz {amplitude * 1e3:4.0f} mV: capacitance "
                             f"{small[cell].imag / w * 1e15:.3f} fF, change "
                             f"{driven * 1e15:+.4f} fF driven, {at_bias * 1e15:+.4f} fF from AC at bias")
    for line in lines:
        print(line, flush=True)
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description=f"split of the loop's counted shift by cell at "
                                     f"{CORNER}")
    parser.add_argument("--runs", default=RUNS)
    parser.add_argument("--tables", default=str(tables.FOLDER))
    parser.add_argument("--sizes", default=str(design.DEFAULT))
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--step", type=float, default=transient.STEP, help="maximum transient step, s")
    parser.add_argument("--qcells", action="store_true", help="drive the base and units alone instead, about "
                        "--common with --units units")
    parser.add_argument("--common", type=float, default=0.9184)
    parser.add_argument("--units", type=int, default=12)
    args = parser.parse_args(argv)

    started = time.monotonic()
    summary = Path(args.runs) / "summary.txt"
    summary.unlink(missing_ok=True)
    try:
        if not 1 <= args.workers <= 2:
            raise SplitError(f"--workers {args.workers} must be 1 or 2")
        if args.qcells:
            passed, lines = True, qcells(args.runs, args.sizes, args.common, args.units)
        else:
            passed, lines = study(args.runs, args.tables, args.sizes, args.workers, args.step)
    except (SplitError, transient.TransientError, shift.ShiftError, compression.CompressionError, spice.SpiceError,
            corners.CornerError, design.SizingError, pdk.KitError, tables.TableError, model.ModelError,
            budgets.BudgetError, gmid.GmidError, stacks.StackError, cells.CellError, jinja2.TemplateError,
            OSError) as error:
        print(f"split: {error}", file=sys.stderr)
        return 2
    lines.append(f"{GENERATOR} in {time.monotonic() - started:.0f} s")
    summary.parent.mkdir(parents=True, exist_ok=True)
    summary.write_text("\n".join(lines) + "\n")
    print(lines[-1])
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
