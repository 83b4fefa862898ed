"""fosc: the counted oscillation frequency at the first oscillating Q code against the cells' estimate."""

import math
import time

import numpy as np

from sulqa import compression, corners, design
from sulqa.analysis import gmid, model, stacks, tables
from sulqa.bench import figures, qsweep
from sulqa.bench import session as sessions
from sulqa.bench.circuit import BenchError, Biquad, search_f
from sulqa.char import shift, transient

STEP = transient.STEP
TOLERANCE = transient.TOLERANCE
HOLDS = transient.HOLDS
NETS = ("bpp", "bpn", "lpp", "lpn")
TITLE = "* biquad testbench, corner"
TRANSIENT = "transient"

# The run starts on the predicted limit cycle, so only the envelope's
# relaxation has to pass before the count. At tt_27 the first oscillating code
# has a third of a unit of excess, and the envelope closes 1.6 % of what is
# left of its gap a cycle.
SETTLE_CYCLES = 100
COUNT_CYCLES = 60
# BP at the transient's first point against the .ic
START_SLACK = 0.01


def corner_of(deck_text):
    """The corner named in the testbench's title line."""
    title = deck_text.partition("\n")[0].strip()
    name = title[len(TITLE):].strip() if title.startswith(TITLE) else ""
    if not name:
        raise BenchError(f"the deck's title {title!r} names no corner")
    return name


def excess_units(points):
    """Q units past zero damping at the first oscillating code, from the fitted 1/Q there and one code below."""
    index = figures.oscillating(points)
    if index == 0:
        raise BenchError(f"code {points[0].code}, the first, already oscillates, so the excess has no code below")
    try:
        return transient.excess(points[index - 1].inverse_q, points[index].inverse_q)
    except transient.TransientError as error:
        raise BenchError(str(error)) from None


def node_capacitances(analysis, q_code, f_code, f0, gm_w1, gm_w2):
    """BP's and LP's capacitance per side at the codes, scaled so that the cells' gm gives the bench's f0.

    The hand analysis sets their ratio and the code steps. The common scale
    takes out its wiring estimate, which the schematic lacks and an
    extracted netlist holds in its own measure.
    """
    c_bp, c_lp = transient.node_totals(analysis, q_code)
    step = analysis["c_fon"] - analysis["c_foff"]
    c_bp += f_code * step
    c_lp += f_code * step
    if not (f0 > 0 and gm_w1 > 0 and gm_w2 > 0 and c_bp > 0 and c_lp > 0):
        raise BenchError(f"f0 {f0:g} Hz, gm {gm_w1:g} and {gm_w2:g} S and capacitances {c_bp:g} and {c_lp:g} F "
                         "must all be positive")
    scale = math.sqrt(gm_w1 * gm_w2) / (2 * math.pi * f0 * math.sqrt(c_bp * c_lp))
    return c_bp * scale, c_lp * scale


def prediction(cells, analysis, corner, q_code, f_code, units, f0):
    """The cells' shift estimate and settled BP amplitude at the code, with the bench's own excess."""
    try:
        loss = analysis["base"] + (q_code - units) * analysis["unit"]
        c_bp, c_lp = node_capacitances(analysis, q_code, f_code, f0, shift.gm(cells, corner, "gm_w1"),
                                       shift.gm(cells, corner, "gm_w2"))
        return shift.estimate(cells, corner, loss, analysis["share"], units * analysis["unit"], c_bp, c_lp,
                              analysis["g_lp"], analysis["base"])
    except shift.ShiftError as error:
        raise BenchError(f"estimate: {error}") from None


def initial_condition(op, amplitude):
    """BP split by the differential peak amplitude about its op point, LP at its op point (crossing)."""
    if not (math.isfinite(amplitude) and amplitude > 0):
        raise BenchError(f"the starting amplitude {amplitude!r} V must be positive")
    missing = [net for net in NETS if net not in op]
    if missing:
        raise BenchError(f"the op point has no {', '.join(missing)}")
    half = amplitude / 2
    return {"bpp": op["bpp"] + half, "bpn": op["bpn"] - half, "lpp": op["lpp"], "lpn": op["lpn"]}


def with_start(deck_text, start):
    """The deck with an .ic on BP and LP and the trapezoidal rule ahead of its .end.

    The deck's nodeset stays for the op points. Without uic the transient's
    op point holds the .ic nets, and every other node settles about them.
    """
    lines = deck_text.rstrip().splitlines()
    if not lines or lines[-1].strip().lower() != ".end":
        raise BenchError("the deck does not end in .end")
    if set(start) != set(NETS):
        raise BenchError(f"the start must set exactly {', '.join(NETS)}, not {', '.join(sorted(start))}")
    held = " ".join(f"v({net})={start[net]:.9f}" for net in NETS)
    return "\n".join(lines[:-1] + [f".ic {held}", ".options method=trap", ".end"]) + "\n"


def started_at(bp, amplitude, slack=START_SLACK):
    """BP's first point about its op point, refused unless it sits at the .ic's amplitude."""
    bp = np.asarray(bp, dtype=float)
    if bp.ndim != 1 or bp.size < 2 or not np.all(np.isfinite(bp)):
        raise BenchError("the BP waveform is missing, too short or not finite")
    if not abs(bp[0] / amplitude - 1) <= slack:
        raise BenchError(f"BP starts at {bp[0] * 1e3:.4f} mV, not at the .ic's {amplitude * 1e3:.4f} mV")
    return float(bp[0])


def counted(time_points, bp, f0, cycles=COUNT_CYCLES):
    """Counted frequency over the last cycles of BP, refused unless its envelope holds there.

    The steps the run took in the count window and their trapezoidal error
    (w h)^2 / 12 at f0, in percent, come with it.
    """
    time_points = np.asarray(time_points, dtype=float)
    bp = np.asarray(bp, dtype=float)
    if time_points.ndim != 1 or time_points.shape != bp.shape:
        raise BenchError(f"counted transient: {time_points.size} time points for {bp.size} BP values")
    if not (np.all(np.isfinite(time_points)) and np.all(np.isfinite(bp))):
        raise BenchError("counted transient: the waveform holds a value that is not finite")
    if np.any(np.diff(time_points) <= 0):
        raise BenchError("counted transient: the time points do not rise")
    try:
        found = transient.count(time_points, bp, cycles, HOLDS)
        found["steps"] = transient.steps(time_points, found["start"], found["stop"], STEP)
        found["correction"] = transient.weighted_error(f0, time_points, found["start"], found["stop"])
    except transient.TransientError as error:
        raise BenchError(f"counted transient: {error}") from None
    return found


def shifts(f0, f_counted, correction, estimate):
    """Raw and corrected shift below f0, and the corrected shift less the estimate, in percent."""
    for label, value in (("f0", f0), ("counted frequency", f_counted)):
        if not (math.isfinite(value) and value > 0):
            raise BenchError(f"the {label} {value!r} Hz must be positive")
    raw = 100 * (f0 - f_counted) / f0
    try:
        difference, within = transient.compare(raw, correction, estimate, TOLERANCE)
    except transient.TransientError as error:
        raise BenchError(str(error)) from None
    return {"raw": raw, "corrected": raw - correction, "error": difference, "within": within}


def tables_of(corner):
    """The hand analysis's figures and the cells' curves at the corner."""
    sizes = design.load()
    if corner not in corners.load():
        raise BenchError(f"the estimate's tables hold no corner {corner!r}")
    try:
        found = model.load(sizes)
        return model.corner_figures(found, sizes, corner), found.cells
    except (shift.ShiftError, tables.TableError, model.ModelError, compression.CompressionError, gmid.GmidError,
            stacks.StackError) as error:
        raise BenchError(f"the estimate's tables: {error}") from None


def transient_session(session, deck_text):
    """A fresh session in a folder beside the bench's log, with the deck and its start loaded.

    We close the bench's own session first, because a second source of the
    biquad into a live session took 37 s at tt_27, where a first load took 15 s.
    """
    folder = session.folder / TRANSIENT
    session.close()
    fresh = sessions.Session(folder)
    fresh.load(deck_text)
    return fresh


def run(biquad):
    """Every figure of the bench, in printing order."""
    session = biquad.session
    deck_text = (session.folder / sessions.DECK).read_text()
    corner = corner_of(deck_text)
    analysis, cells = tables_of(corner)

    # first oscillating code at the F code nearest 10.7 MHz
    biquad.trim(0.0)
    biquad.drive("differential")
    biquad.set(q_code=0)
    f_code, _, _ = search_f(biquad)
    biquad.set(f_code=f_code)
    points = qsweep.sweep_q(biquad)
    first = points[figures.oscillating(points)]
    f0 = first.f0
    units = excess_units(points)

    # estimate and start on the predicted limit cycle
    predicted = prediction(cells, analysis, corner, first.code, f_code, units, f0)
    biquad.set(q_code=first.code)
    op = session.op()
    start = initial_condition(op, predicted["amplitude"])
    fresh = transient_session(session, with_start(deck_text, start))
    Biquad(fresh, biquad.vdd).set(f_code=f_code, q_code=first.code)

    # counted transient
    stop = (SETTLE_CYCLES + COUNT_CYCLES) / f0
    began = time.monotonic()
    time_points, waves = fresh.tran(STEP, stop, list(NETS), max_step=STEP)
    seconds = time.monotonic() - began
    fresh.close()
    # BP about its op point, since a mismatch sample rests off zero
    bp = np.asarray(waves["bpp"]) - np.asarray(waves["bpn"]) - (op["bpp"] - op["bpn"])
    started_at(bp, predicted["amplitude"])
    found = counted(time_points, bp, f0)
    measured = shifts(f0, found["frequency"], found["correction"], predicted["pct"])

    result = {
        "f_code": f_code,
        "osc_code": first.code,
        "excess_units": units,
        "f0_mhz": f0 / 1e6,
        "f_counted_mhz": found["frequency"] / 1e6,
        "amplitude_mv": predicted["amplitude"] * 1e3,
        "settled_mv": found["amplitude"] * 1e3,
        "envelope_change_pct": 100 * found["change"],
        "steps_at_max_pct": 100 * found["steps"]["at_step"],
        "shift_raw_pct": measured["raw"],
        "shift_correction_pct": found["correction"],
        "shift_pct": measured["corrected"],
        "shift_estimate_pct": predicted["pct"],
        "shift_error_pct": measured["error"],
        "tran_us": stop * 1e6,
        "tran_seconds": seconds,
    }
    # a failed comparison still prints every figure, so both shifts can be read
    if not measured["within"]:
        print("\n".join(figures.report(result)), flush=True)
        raise BenchError(f"shift_pct {measured['corrected']:+.5f} % and shift_estimate_pct {predicted['pct']:+.5f} % "
                         f"differ by {measured['error']:+.5f} %, more than {TOLERANCE:g} %")
    return result
