"""Counted transient of the two-integrator loop at tt_27 against the describing-function shift."""

import argparse
import math
import shutil
import sys
import time
from pathlib import Path

import jinja2
import numpy as np

from sulqa import cells, compression, corners, design, pdk, spice
from sulqa.char import shift
from sulqa.analysis import budgets, gmid, model, stacks, tables

CORNER = "tt_27"
GENERATOR = "python3 -m sulqa.char.transient"
RUNS = "build/run/char/transient"

# gm_in's inputs, at the input common mode
HOLD = 0.9

# coarse AC scan for the peak, then the fit window about it, each side
SCAN = (5e6, 20e6, 1501)
SPAN = 0.03
FIT_POINTS = 241
# rms of the fit's error over the rms of the response
RESIDUAL = 1e-3
# the fitted f0 must lie this close to the window's centre, as a fraction of SPAN
CENTRED = 0.5

# maximum transient step, s, and the shorter one of the reference run
STEP = 1e-9
REFERENCE_STEP = 0.5e-9

# transient length and count window in cycles of f0; the envelope holds when the
# mean cycle amplitude of the window's two halves differ by less than HOLDS
SETTLE_CYCLES = 300
COUNT_CYCLES = 200
HOLDS = 0.002

# ideal loop for the integration error, started at 20 mV
IDEAL_CYCLES = 120
IDEAL_AMPLITUDE = 0.02
IDEAL_CAPACITANCE = 1e-12

# |measured - correction - estimate|, percent
TOLERANCE = 0.03

# parts of the analysis's node capacitance that are real cells in the bench
IN_BENCH = {
    "bp": ("gm_w1 input", "gm_q input", "gm_q output", "gm_w2 output", "gm_in output", "base", "cmfb sense"),
    "lp": ("gm_w2 input", "gm_w1 output", "cmfb sense"),
}
BANK = "Q bank off"

KITS = {"sky130_fd_pr__nfet_01v8": "nfet_01v8", "sky130_fd_pr__pfet_01v8": "pfet_01v8"}


class TransientError(RuntimeError):
    pass


# waveform

def read_waveform(path, columns):
    """Columns of a wrdata file with vector names, time rising."""
    try:
        data = spice.wrdata(path, columns, least=4)
    except spice.SpiceError as error:
        raise TransientError(str(error)) from None
    if np.any(np.diff(data[:, 0]) <= 0):
        raise TransientError(f"{path}: the first column does not rise")
    return {name: data[:, index] for index, name in enumerate(columns)}


def crossings(time, value):
    """Times at which value rises through zero, from a cubic through the four samples about each."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1:
        raise TransientError("time and value differ in length")
    found = []
    for index in np.flatnonzero((value[:-1] < 0) & (value[1:] >= 0)):
        if index < 1 or index + 2 >= len(value):
            continue
        window = slice(index - 1, index + 3)
        origin, scale = time[index], time[index + 1] - time[index]
        local = (time[window] - origin) / scale
        coefficients = np.polyfit(local, value[window], 3)
        roots = np.roots(coefficients)
        real = roots[np.abs(roots.imag) < 1e-9].real
        inside = real[(real >= -1e-9) & (real <= 1 + 1e-9)]
        if inside.size != 1:
            # a cubic that misbehaves falls back to the straight line through the two samples
            inside = [-value[index] / (value[index + 1] - value[index])]
        found.append(origin + scale * float(inside[0]))
    return np.array(found)


def cycle_amplitudes(time, value, rising):
    """Half the peak-to-peak of each cycle between successive rising crossings, peaks refined by a parabola."""
    amplitudes = []
    for start, stop in zip(rising[:-1], rising[1:]):
        inside = np.flatnonzero((time >= start) & (time < stop))
        if inside.size < 5:
            raise TransientError(f"fewer than 5 samples in the cycle from {start:.6g} s")
        peaks = []
        for pick in (np.argmax, np.argmin):
            index = inside[pick(value[inside])]
            if 0 < index < len(value) - 1:
                a, b = np.polyfit(time[index - 1:index + 2] - time[index], value[index - 1:index + 2], 2)[:2]
                peaks.append(value[index] - b * b / (4 * a) if a != 0 else value[index])
            else:
                peaks.append(value[index])
        amplitudes.append((peaks[0] - peaks[1]) / 2)
    return np.array(amplitudes)


def holds(amplitudes, fraction=HOLDS):
    """Relative change of the mean amplitude from the first half of the cycles to the second, and whether it holds."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    if amplitudes.size < 2 or not np.all(np.isfinite(amplitudes)) or np.any(amplitudes <= 0):
        raise TransientError("the envelope needs two or more positive cycle amplitudes")
    half = amplitudes.size // 2
    change = float(np.mean(amplitudes[-half:]) / np.mean(amplitudes[:half]) - 1)
    return change, abs(change) < fraction


def count(time, value, cycles=COUNT_CYCLES, fraction=HOLDS):
    """Counted frequency over the last cycles whole cycles, refused unless the envelope holds there."""
    rising = crossings(time, value)
    if rising.size < cycles + 1:
        raise TransientError(f"{rising.size} rising crossings, the count needs {cycles + 1}")
    window = rising[-(cycles + 1):]
    amplitudes = cycle_amplitudes(time, value, window)
    change, steady = holds(amplitudes, fraction)
    if not steady:
        raise TransientError(f"the envelope moves by {100 * change:.3f} % across the count window, "
                             f"not under {100 * fraction:g} %; the run is too short to settle")
    return {
        "frequency": cycles / (window[-1] - window[0]),
        "start": float(window[0]),
        "stop": float(window[-1]),
        "cycles": cycles,
        "crossings": int(rising.size),
        "amplitude": float(np.mean(amplitudes)),
        "change": change,
    }


def steps(time, start, stop, step=STEP):
    """Shortest, longest and mean step within start to stop, and the share of steps at step."""
    inside = (time >= start) & (time <= stop)
    taken = np.diff(time[inside])
    if taken.size == 0:
        raise TransientError("no steps in the count window")
    return {"least": float(taken.min()), "most": float(taken.max()), "mean": float(taken.mean()),
            "at_step": float(np.mean(np.abs(taken / step - 1) < 1e-6)), "count": int(taken.size)}


def trapezoid_error(frequency, step):
    """Frequency lost to the trapezoidal rule, percent, to leading order (w h)^2 / 12 and exactly."""
    wh = 2 * math.pi * frequency * step
    return 100 * wh ** 2 / 12, 100 * (1 - 2 * math.atan(wh / 2) / wh)


def weighted_error(frequency, time, start, stop):
    """(w h)^2 / 12 averaged over the steps the run took in the window, each weighted by its length."""
    inside = (time >= start) & (time <= stop)
    taken = np.diff(time[inside])
    w = 2 * math.pi * frequency
    return float(100 * np.sum(taken * (w * taken) ** 2 / 12) / np.sum(taken))


def compare(measured, correction, estimate, tolerance=TOLERANCE):
    """Difference of the corrected measurement from the estimate, percent, and whether it is within tolerance."""
    for label, value in (("measured", measured), ("correction", correction), ("estimate", estimate)):
        if not math.isfinite(value):
            raise TransientError(f"the {label} shift {value} is not a finite number")
    difference = measured - correction - estimate
    return difference, abs(difference) <= tolerance


# AC fit

def fit(frequency, response, residual=RESIDUAL):
    """f0 and signed damping of (b1 s + b0)/(s^2 + a1 s + a0) through a response, by linear least squares.

    The equation H s^2 + a1 s H + a0 H - b1 s - b0 = 0 is linear in the
    coefficients. Frequency is scaled to the window's middle to keep the
    columns of one size.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.shape != response.shape or frequency.ndim != 1 or frequency.size < 8:
        raise TransientError("the fit needs eight or more points of frequency and response")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise TransientError("the response has a value that is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise TransientError("the fit's frequencies must be positive and rise")

    w0 = 2 * math.pi * float(np.sqrt(frequency[0] * frequency[-1]))
    s = 2j * math.pi * frequency / w0
    columns = np.stack([-s * response, -response, s, np.ones_like(s)], axis=1)
    target = s * s * response
    matrix = np.concatenate([columns.real, columns.imag])
    vector = np.concatenate([target.real, target.imag])
    scale = np.linalg.norm(matrix, axis=0)
    if np.any(scale == 0):
        raise TransientError("the response is zero")
    solution, *_ = np.linalg.lstsq(matrix / scale, vector, rcond=None)
    a1, a0, b1, b0 = solution / scale
    if not a0 > 0:
        raise TransientError(f"the fit has no resonance (a0 = {a0:.4g})")

    model_response = (b1 * s + b0) / (s * s + a1 * s + a0)
    error = float(np.sqrt(np.mean(np.abs(model_response - response) ** 2) / np.mean(np.abs(response) ** 2)))
    if not error <= residual:
        raise TransientError(f"the second-order fit leaves {error:.3g} of the response, more than {residual:g}")
    return {"f0": math.sqrt(a0) * w0 / (2 * math.pi), "a1": a1 * w0, "a0": a0 * w0 * w0,
            "b1": b1 * w0, "b0": b0 * w0 * w0, "residual": error}


def peak(frequency, response):
    magnitude = np.abs(response)
    index = int(np.argmax(magnitude))
    if index in (0, len(magnitude) - 1):
        raise TransientError(f"the response peaks at the edge of the scan, {frequency[index] / 1e6:.3f} MHz")
    return float(frequency[index])


def first_oscillating(damping, guess, top, workers=1):
    """Smallest code from 1 to top whose damping is negative, with that at code - 1 not negative.

    damping(code) gives the signed a1; the damping falls as units are added,
    so the walk starts at guess and moves one code at a time.
    """
    known = {}

    def need(*codes):
        todo = [code for code in codes if code not in known]
        for code, value in zip(todo, spice.each(damping, todo, workers)):
            if not math.isfinite(value):
                raise TransientError(f"the damping at code {code} is not a finite number")
            known[code] = value

    code = min(max(guess, 1), top)
    for _ in range(top + 1):
        need(code - 1, code)
        if known[code] < 0 <= known[code - 1]:
            return code, known
        if known[code - 1] < 0 <= known[code]:
            raise TransientError(f"the damping rises from code {code - 1} to code {code}")
        if known[code - 1] < 0:
            if code == 1:
                raise TransientError(f"the loop oscillates with no Q unit on (damping {known[0]:.4g} rad/s at code 0)")
            code -= 1
        else:
            if code == top:
                raise TransientError(f"the loop does not oscillate with all {top} Q units on "
                                     f"(damping {known[top]:.4g} rad/s)")
            code += 1
    raise TransientError(f"no first oscillating code found in {top + 1} steps")


def excess(damping_below, damping_at):
    """Units past zero damping at the first oscillating code, from the dampings at code - 1 and code."""
    if not (damping_at < 0 <= damping_below):
        raise TransientError(f"dampings {damping_below:.4g} and {damping_at:.4g} do not bracket zero")
    return -damping_at / (damping_below - damping_at)


# bench

def bench_capacitance(figures, mims, code):
    """Ideal capacitors of the bench at Q code code: each node's MIM between its nets, the rest to VSS.

    The analysis's node capacitance less what the bench's own cells bring.
    The Q bank's off units that are not in the bench come in as capacitors.
    """
    units = budgets.Q_CODES - 1
    caps = {}
    for node in ("bp", "lp"):
        parts = figures[f"c_{node}_parts"]
        missing = [part for part in IN_BENCH[node] if part not in parts]
        if missing:
            raise TransientError(f"the analysis has no {', '.join(missing)} on {node.upper()}")
        rest = sum(value for name, value in parts.items() if name not in IN_BENCH[node] and name != BANK)
        if node == "bp":
            rest += (units - code) * figures["c_qoff"]
        floating = mims[node]["c_f"]
        side = rest - 2 * floating
        if not (floating > 0 and side > 0):
            raise TransientError(f"{node.upper()}: the bench's capacitors would be {floating:g} F and {side:g} F")
        caps[node] = {"mim": f"{floating:.6e}", "side": f"{side:.6e}"}
    return caps


def node_totals(figures, code):
    """Each node's whole capacitance per side at Q code code and F code 0."""
    return figures["c_bp"] + code * (figures["c_qon"] - figures["c_qoff"]), figures["c_lp"]


def estimate(data, loss, share, excess_gm, c_bp, c_lp, g_lp, base):
    """Describing-function shift, percent, from the cells' own tables (sulqa.char.shift)."""
    return shift.estimate(data, CORNER, loss, share, excess_gm, c_bp, c_lp, g_lp, base)


def device_count(deck):
    """Devices of the flattened deck: kit transistors by model (as netlisted and with m), and capacitors."""
    definitions = {}
    top = []
    body = top
    for line in deck.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            body = definitions.setdefault(words[1].lower(), [])
            continue
        if keyword == ".ends":
            body = top
            continue
        body.append(words)

    totals = {}

    def walk(lines, factor, depth):
        if depth > 20:
            raise TransientError("the subcircuits nest more than 20 deep")
        for words in lines:
            letter = words[0][0].lower()
            if letter == "c":
                totals["capacitors"] = totals.get("capacitors", 0) + factor
            elif letter == "x":
                names = [word for word in words[1:] if "=" not in word]
                multiple = 1
                for word in words[1:]:
                    if word.lower().startswith("m="):
                        multiple = int(word[2:])
                target = names[-1].lower()
                if target in KITS:
                    kind = KITS[target]
                    totals[kind] = totals.get(kind, 0) + factor
                    totals[f"{kind} fingers"] = totals.get(f"{kind} fingers", 0) + factor * multiple
                elif target in definitions:
                    walk(definitions[target], factor * multiple, depth + 1)
                else:
                    raise TransientError(f"{words[0]} calls {names[-1]}, which is neither a cell nor a kit device")

    walk(top, 1, 0)
    return totals


# runs

class Bench:
    def __init__(self, sizes, corner, figures, mims, runs):
        self.sizes = sizes
        self.corner = corner
        self.figures = figures
        self.mims = mims
        self.runs = Path(runs)
        self.library = cells.library(sizes)

    def context(self, code, **extra):
        return {"library": self.library, "iref": self.sizes["bias"]["iref"], "hold": HOLD, "units": code,
                "caps": bench_capacitance(self.figures, self.mims, code), **extra}

    def ac(self, code, start, stop, points, label):
        """BP's response at Q code code and the operating point, from one AC run."""
        def read(text, folder):
            where = f"{folder}/char_loop_ac.log"
            found = spice.figures(text, ["op_bp_cm", "op_bp_diff", "op_lp_cm", "op_lp_diff"], where)
            columns = read_waveform(folder / "response.dat", ["frequency", "real(bp)", "imag(bp)"])
            return {"frequency": columns["frequency"], "response": columns["real(bp)"] + 1j * columns["imag(bp)"],
                    "op": found}

        sweep = {"points": points, "start": f"{start:.9e}", "stop": f"{stop:.9e}"}
        context = self.context(code, sweep=sweep, response="response.dat")
        return spice.sweep("char_loop_ac.sp.j2", [CORNER], self.runs / label, read, context=context,
                           errors=(TransientError,))[CORNER]

    def damping(self, code, centre):
        low, high = centre * (1 - SPAN), centre * (1 + SPAN)
        found = self.ac(code, low, high, FIT_POINTS, f"ac_{code}")
        result = fit(found["frequency"], found["response"])
        if abs(result["f0"] / centre - 1) > CENTRED * SPAN:
            raise TransientError(f"code {code}: the fitted f0 {result['f0'] / 1e6:.4f} MHz is off the centre of "
                                 f"the window about {centre / 1e6:.4f} MHz")
        result["op"] = found["op"]
        return result

    def transient(self, code, start, stop, step=STEP):
        def read(text, folder):
            names = ["Transient analysis time", "Transient timepoints", "Rejected timepoints",
                     "Transient iterations"]
            usage = spice.figures(text, names, f"{folder}/char_loop_tran.log")
            deck = (folder / "char_loop_tran.sp").read_text()
            return {"waveform": read_waveform(folder / "waveform.dat", ["time", "bp", "lp"]), "usage": usage,
                    "deck": deck}

        context = self.context(code, start=start, step=f"{step:.3e}", stop=f"{stop:.9e}",
                               waveform="waveform.dat")
        began = time.monotonic()
        found = spice.sweep("char_loop_tran.sp.j2", [CORNER], self.runs / "tran", read, context=context,
                            errors=(TransientError,))[CORNER]
        found["wall"] = time.monotonic() - began
        return found

    def ideal(self, frequency, stop, step=STEP):
        def read(text, folder):
            return read_waveform(folder / "waveform.dat", ["time", "bp"])

        context = {"gm": 2 * math.pi * frequency * IDEAL_CAPACITANCE, "capacitance": f"{IDEAL_CAPACITANCE:.6e}",
                   "amplitude": IDEAL_AMPLITUDE, "step": f"{step:.3e}",
                   "stop": f"{stop:.9e}", "waveform": "waveform.dat"}
        return spice.sweep("char_loop_ideal.sp.j2", [CORNER], self.runs / "ideal", read, context=context,
                           errors=(TransientError,))[CORNER]


def load_tables(sizes, folder):
    return model.Tables(gmid.load(sizes, folder), compression.load(sizes, folder=folder),
                        stacks.load(sizes, folder))


def analysis_code(figures):
    """The analysis's own first oscillating code and its excess in units."""
    for code in range(budgets.Q_CODES):
        damping = budgets.inverse_q(figures, code)
        if damping < 0:
            return code, -damping / figures["unit"]
    raise TransientError("the analysis has no oscillating Q code")


def study(runs, folder, sizes_path, workers, step=STEP):
    runs = Path(runs)
    shutil.rmtree(runs, ignore_errors=True)
    sizes = design.load(sizes_path)
    corner = corners.pick(corners.load(), [CORNER])[CORNER]
    data = load_tables(sizes, folder)
    figures = model.corner_figures(data, sizes, CORNER)
    cell_data = shift.load(sizes)
    bench = Bench(sizes, corner, figures, gmid.mim(data.devices), runs)
    out = []

    def say(line=""):
        print(line, flush=True)
        out.append(line)

    # first oscillating code from the AC fits
    guess, guess_excess = analysis_code(figures)
    scan = bench.ac(guess, *SCAN, "scan")
    centre = peak(scan["frequency"], scan["response"])
    fits = {}

    def damping(code):
        fits[code] = bench.damping(code, centre)
        return fits[code]["a1"]

    code, dampings = first_oscillating(damping, guess, budgets.Q_CODES - 1, workers)
    units = excess(dampings[code - 1], dampings[code])
    small = fits[code]
    say(f"analysis at {CORNER}: first oscillating code {guess}, excess {guess_excess:.3f} unit, "
        f"loss {figures['loss']:.5f}, base {figures['base']:.5f}, unit {figures['unit']:.6f} gm_w")
    say(f"AC scan at code {guess}: peak at {centre / 1e6:.4f} MHz")
    for each in sorted(fits):
        found = fits[each]
        say(f"  code {each:2d}: f0 {found['f0'] / 1e6:.6f} MHz, a1 {found['a1']:+.6e} rad/s "
            f"(1/Q {found['a1'] / math.sqrt(found['a0']):+.6f}), residual {found['residual']:.2e}")
    say(f"first oscillating code n = {code}, excess e = {units:.4f} unit")

    # describing-function estimate at that code
    loss = figures["base"] + (code - units) * figures["unit"]
    c_bp, c_lp = node_totals(figures, code)
    predicted = estimate(cell_data, loss, figures["share"], units * figures["unit"], c_bp, c_lp, figures["g_lp"],
                         figures["base"])
    say(f"estimate: loss {loss:.5f} gm_w (base + (n - e) unit), share {figures['share']:.5f}, "
        f"excess {units * figures['unit']:.6f} gm_w, C_BP {c_bp * 1e15:.1f} fF, C_LP {c_lp * 1e15:.1f} fF, "
        f"LP's conductance {figures['g_lp']:.5f} gm_w")
    say(f"  amplitude {predicted['amplitude'] * 1e3:.3f} mV, gm {predicted['gm_pct']:+.5f} %, doublets' "
        f"capacitance {predicted['cap_pct']:+.5f} %, Q cells' capacitance {predicted['q_pct']:+.5f} %, damping "
        f"{predicted['damping_pct']:+.5f} %, shift {predicted['pct']:+.5f} %")
    own = estimate(cell_data, figures["loss"], figures["share"], units * figures["unit"], c_bp, c_lp,
                   figures["g_lp"], figures["base"])
    say(f"  with the analysis's own loss {figures['loss']:.5f}: amplitude {own['amplitude'] * 1e3:.3f} mV, "
        f"shift {own['pct']:+.5f} %")

    # transient from BP at its predicted peak and LP crossing
    op = small["op"]
    half = predicted["amplitude"] / 2
    start = {"bpp": f"{op['op_bp_cm'] + half:.9f}", "bpn": f"{op['op_bp_cm'] - half:.9f}",
             "lpp": f"{op['op_lp_cm']:.9f}", "lpn": f"{op['op_lp_cm']:.9f}"}
    stop = (SETTLE_CYCLES + COUNT_CYCLES) / small["f0"]
    run = bench.transient(code, start, stop, step)
    wave = run["waveform"]
    counted = count(wave["time"], wave["bp"])
    taken = steps(wave["time"], counted["start"], counted["stop"], step)
    measured = 100 * (small["f0"] - counted["frequency"]) / small["f0"]

    # the same step on an ideal loop at the loop's f0
    ideal_wave = bench.ideal(small["f0"], (IDEAL_CYCLES + 2) / small["f0"], step)
    ideal_count = count(ideal_wave["time"], ideal_wave["bp"], IDEAL_CYCLES)
    ideal_steps = steps(ideal_wave["time"], ideal_count["start"], ideal_count["stop"], step)
    correction = 100 * (small["f0"] - ideal_count["frequency"]) / small["f0"]
    leading, exact = trapezoid_error(small["f0"], step)
    weighted = weighted_error(small["f0"], wave["time"], counted["start"], counted["stop"])

    say(f"transient: trapezoidal, at most {step * 1e9:g} ns, {stop * 1e6:.3f} us "
        f"({SETTLE_CYCLES + COUNT_CYCLES} cycles), started at {predicted['amplitude'] * 1e3:.3f} mV on BP")
    say(f"  steps in the count window: {taken['count']}, {taken['least'] * 1e9:.4f} to {taken['most'] * 1e9:.4f} ns, "
        f"mean {taken['mean'] * 1e9:.6f} ns, {100 * taken['at_step']:.2f} % at {step * 1e9:g} ns")
    say(f"  count window {counted['start'] * 1e6:.3f} to {counted['stop'] * 1e6:.3f} us, {counted['cycles']} cycles, "
        f"amplitude {counted['amplitude'] * 1e3:.3f} mV, envelope change {100 * counted['change']:+.4f} % "
        f"(holds under {100 * HOLDS:g} %)")
    say(f"  f_count {counted['frequency'] / 1e6:.6f} MHz against f0 {small['f0'] / 1e6:.6f} MHz")
    say(f"ideal loop at f0: f_count {ideal_count['frequency'] / 1e6:.6f} MHz over {IDEAL_CYCLES} cycles, "
        f"steps {ideal_steps['least'] * 1e9:.4f} to {ideal_steps['most'] * 1e9:.4f} ns, "
        f"{100 * ideal_steps['at_step']:.2f} % at {step * 1e9:g} ns")
    say(f"  correction {correction:+.5f} % simulated, {leading:+.5f} % from (w h)^2/12, {exact:+.5f} % exact "
        f"for a fixed step, {weighted:+.5f} % over the loop's own steps")

    difference, passed = compare(measured, correction, estimate=predicted["pct"])
    say(f"measured shift {measured:+.5f} % - correction {correction:+.5f} % - estimate {predicted['pct']:+.5f} % "
        f"= {difference:+.5f} %, {'within' if passed else 'outside'} {TOLERANCE:g} %")

    usage = run["usage"]
    microseconds = stop * 1e6
    devices = device_count(run["deck"])
    say(f"ngspice: transient analysis {usage['Transient analysis time']:.1f} s for {microseconds:.3f} us, "
        f"{usage['Transient analysis time'] / microseconds:.2f} s per simulated us; run {run['wall']:.1f} s in all; "
        f"{usage['Transient timepoints']:.0f} time points, {usage['Rejected timepoints']:.0f} rejected, "
        f"{usage['Transient iterations']:.0f} iterations")
    say("devices: " + ", ".join(f"{name} {value}" for name, value in sorted(devices.items())))
    return passed, out


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR,
                                     description=f"counted transient of the loop at {CORNER} against the estimate")
    parser.add_argument("--runs", default=RUNS)
    parser.add_argument("--tables", default=str(tables.FOLDER))
    parser.add_argument("--sizes", default=str(design.DEFAULT))
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args(argv)

    started = time.monotonic()
    summary = Path(args.runs) / "summary.txt"
    try:
        if not 1 <= args.workers <= 2:
            raise TransientError(f"--workers {args.workers} must be 1 or 2")
        passed, lines = study(args.runs, args.tables, args.sizes, args.workers)
    except (TransientError, shift.ShiftError, compression.CompressionError, spice.SpiceError, corners.CornerError,
            design.SizingError, pdk.KitError, tables.TableError, model.ModelError, budgets.BudgetError,
            gmid.GmidError, stacks.StackError, cells.CellError, jinja2.TemplateError, OSError) as error:
        print(f"transient: {error}", file=sys.stderr)
        return 2
    lines.append(f"{GENERATOR} in {time.monotonic() - started:.0f} s")
    summary.write_text("\n".join(lines) + "\n")
    print(lines[-1])
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
