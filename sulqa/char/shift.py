"""Describing functions and input capacitance of the biquad's own cells, and the counted-frequency shift they give.

One deck a corner holds the bias cell, gm_w1, gm_w2 and gm_q each with its own
common-mode feedback, one enabled Q unit and the base cell. A DC sweep of the
differential drive gives each cell's transfer, and an AC run at 10.7 MHz the
capacitance against differential bias of the transconductors' inputs and of
the Q cells across their outputs. The shift is then found at every corner and
on mismatch samples at tt and 27 C.
"""

import argparse
import math
import sys
import time
from pathlib import Path

import jinja2
import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

from sulqa import cells, compression, corners, design, pdk, spice
from sulqa.analysis import budgets, tables

GENERATOR = "python3 -m sulqa.char.shift"
TEMPLATE = "char_transfer.sp.j2"
FOLDER = Path(__file__).resolve().parent / "tables"
TRANSFER = "transfer.dat"

AMPLITUDES = compression.AMPLITUDES
EXCESS = compression.EXCESS
FREQUENCY = compression.FREQUENCY
HOLD = compression.HOLD
SWEEP = {"start": compression.START, "stop": compression.STOP, "step": compression.STEP}
# capacitance biases of both signs, so the curve can be taken about an offset balance point
BIASES = np.round(np.r_[-compression.BIASES[:0:-1], compression.BIASES], 6)

# deck name, subcircuit and bias lines of each transconductor
OTAS = (
    {"name": "w1", "cell": "gm_w1", "nb": "NB_I", "pb": "PB_I"},
    {"name": "w2", "cell": "gm_w2", "nb": "NB_I", "pb": "PB_I"},
    {"name": "q", "cell": "gm_q", "nb": "NB_L", "pb": "PB_L"},
)
# One unit stands for every unit on, so on a mismatch sample the units share one draw.
QCELLS = ({"name": "unit", "cell": "qunit"}, {"name": "base", "cell": "qbase"})
CURVES = tuple(cell["cell"] for cell in OTAS + QCELLS)
LOADS = tuple(ota["cell"] for ota in OTAS)
# cells whose capacitance against bias is tabled: the transconductors' inputs and the Q cells
CAPACITIVE = LOADS + tuple(cell["cell"] for cell in QCELLS)
# the Q cells are driven about the common mode held on gm_q's outputs, which sit on BP
COMMON = "q"

# Each integrator is taken about its own balance point, where its output current
# is zero. The loop holds gm_w1 there at DC, since nothing else draws current
# from LP, so BP rests at gm_w1's balance and the cells on BP are taken about it.
CENTRES = {"gm_w1": "gm_w1", "gm_w2": "gm_w2", "gm_q": "gm_w1", "qunit": "gm_w1", "qbase": "gm_w1"}

# A balance point farther out than this is refused, because the capacitance grid
# must still reach the largest amplitude about it.
CENTRE_LIMIT = 0.02

MISMATCH_CORNER = "tt_27"
SAMPLES = 30
# the plan's reserve for three sigma of mismatch at tt in the landing sum
MISMATCH_RESERVE = 0.0008

DESCRIBING = "char_describing.csv"
CELLS = "char_cells.csv"
CAPACITANCE = "char_cin.csv"
SAMPLE_DESCRIBING = "char_mm_describing.csv"
SAMPLE_CELLS = "char_mm_cells.csv"
SAMPLE_CAPACITANCE = "char_mm_cin.csv"
SHIFTS = "char_shift.csv"
SAMPLE_SHIFTS = "char_mismatch.csv"
DESCRIBING_COLUMNS = ("corner", "curve", "amplitude", "drop")
CELLS_COLUMNS = ("corner", "curve", "gm", "centre", "cm")
CAPACITANCE_COLUMNS = ("corner", "curve", "vid", "c_side")
CASE_COLUMNS = ("loss", "share", "base", "unit", "c_bp", "c_lp", "g_lp")
PARTS = ("gm_pct", "cap_pct", "q_pct", "damping_pct")
SHIFT_COLUMNS = ("corner", "excess", *CASE_COLUMNS, "amplitude", *PARTS, "pct")
SAMPLE_COLUMNS = ("seed", "excess", "centre", "amplitude", *PARTS, "pct")
# columns that tell the rows of each table apart
DESCRIBING_KEY = ("corner", "curve", "amplitude")
CELLS_KEY = ("corner", "curve")
CAPACITANCE_KEY = ("corner", "curve", "vid")
SHIFT_KEY = ("corner", "excess")
SAMPLE_KEY = ("seed", "excess")


class ShiftError(RuntimeError):
    pass


# deck

def parts(sizes):
    """What the cells' tables are made from."""
    names = ("integrator", "loss", "qunit", "qbase", "cmfb", "reference", "control", "bias")
    return {name: sizes[name] for name in names}


def context(sizes):
    library = [cells.render("ota", sizes, ota["cell"]) for ota in OTAS]
    library += [cells.render(name, sizes) for name in ("qunit", "qbase", "cmfb", "bias")]
    return {
        "library": "\n".join(library),
        "iref": round(sizes["bias"]["iref"] * 1e-6, 15),
        "hold": HOLD,
        "otas": list(OTAS),
        "qcells": list(QCELLS),
        "common": COMMON,
        "biases": [{"index": index, "vid": float(vid)} for index, vid in enumerate(BIASES)],
        "frequency": FREQUENCY,
        "sweep": SWEEP,
        "transfer": TRANSFER,
    }


def read_run(text, folder):
    """The raw figures of one run: each cell's transfer, common mode and input capacitance."""
    where = f"the log in {folder}"
    listed = [{"name": cell["name"]} for cell in OTAS + QCELLS]
    sweeps = compression.read_transfer(Path(folder) / TRANSFER, listed)
    names = [f"cm_{ota['name']}" for ota in OTAS] + ["cm_vcm"]
    names += [f"c_{cell['name']}_{index}" for cell in OTAS + QCELLS for index in range(len(BIASES))]
    values = spice.figures(text, names, where)

    transfer = {}
    for cell in OTAS + QCELLS:
        vid, plus, minus = sweeps[cell["name"]]
        transfer[cell["cell"]] = (vid, plus - minus)
    common = {ota["cell"]: values[f"cm_{ota['name']}"] for ota in OTAS}
    common.update({cell["cell"]: values[f"cm_{COMMON}"] for cell in QCELLS})
    sides = {cell["cell"]: np.array([values[f"c_{cell['name']}_{index}"] for index in range(len(BIASES))])
             for cell in OTAS + QCELLS}
    return {"transfer": transfer, "cm": common, "vcm": values["cm_vcm"], "cin": sides}


# transfer

def balance(vid, current, limit=CENTRE_LIMIT):
    """Vid at which a rising transfer crosses zero, within +/-limit."""
    vid = np.asarray(vid, dtype=float)
    current = np.asarray(current, dtype=float)
    inside = np.abs(vid) <= limit + 1e-12
    v, i = vid[inside], current[inside]
    if v.size < 4 or not np.all(np.isfinite(i)):
        raise ShiftError(f"the transfer has too few finite samples within +/-{limit * 1e3:.0f} mV")
    below = i < 0
    changes = np.flatnonzero(below[:-1] != below[1:])
    if changes.size != 1 or not below[changes[0]]:
        raise ShiftError(f"the transfer does not rise through zero once within +/-{limit * 1e3:.0f} mV")
    index = changes[0]
    spline = CubicSpline(v, i)
    return float(brentq(spline, v[index], v[index + 1], xtol=1e-12))


def characterise(vid, current, centre):
    """gm about centre and the drop of the describing function on the amplitude grid."""
    vid = np.asarray(vid, dtype=float)
    current = np.asarray(current, dtype=float)
    try:
        level = float(CubicSpline(vid, current)(centre))
        spline = compression.sampled_curve(vid - centre, current - level, AMPLITUDES[-1])
    except compression.CompressionError as error:
        raise ShiftError(str(error)) from None
    gm = float(spline.derivative()(0.0))
    if not gm > 0:
        raise ShiftError(f"the transfer's slope at its centre is {gm:.4g} S, not positive")
    drops = 1 - compression.describing_function(spline, AMPLITUDES) / gm
    return gm, drops


def centres(raw):
    own = {curve: balance(*raw["transfer"][curve]) for curve in set(CENTRES.values())}
    return {curve: own[CENTRES[curve]] for curve in CURVES}


def rows_of(label, raw):
    """Table rows of one run: describing, cells and capacitance."""
    where = centres(raw)
    describing, summary, capacitance = [], [], []
    for curve in CURVES:
        try:
            gm, drops = characterise(*raw["transfer"][curve], where[curve])
        except ShiftError as error:
            raise ShiftError(f"{label}: {curve}: {error}") from None
        describing += [[label, curve, float(a), f"{d:.6g}"] for a, d in zip(AMPLITUDES, drops)]
        summary.append([label, curve, f"{gm:.6g}", f"{where[curve]:.6g}", f"{raw['cm'][curve]:.6g}"])
    for curve in CAPACITIVE:
        sides = raw["cin"][curve]
        if sides.shape != BIASES.shape or not np.all(sides > 0):
            raise ShiftError(f"{label}: {curve} has a capacitance that is not positive")
        capacitance += [[label, curve, float(v), f"{c:.6g}"] for v, c in zip(BIASES, sides)]
    return describing, summary, capacitance


def dicts(rows, columns):
    """Rows as tables.read gives them, so runs and tables share one reader."""
    found = []
    for row in rows:
        entry = {}
        for name, field in zip(columns, row):
            entry[name] = field if name in tables.TEXT else float(field)
        found.append(entry)
    return found


# reader's data

def assemble(describing, summary, capacitance, labels):
    """Curves and capacitances of every label (a corner or a sample) from table rows."""
    expected = {(label, curve) for label in labels for curve in CURVES}
    grouped = {}
    for row in summary:
        key = (row["corner"], row["curve"])
        if key in grouped:
            raise tables.TableError(f"{CELLS}: {key} is listed twice")
        grouped[key] = row
    if set(grouped) != expected:
        odd = sorted(set(grouped) ^ expected)[0]
        raise tables.TableError(f"{CELLS}: {odd} is {'missing' if odd in expected else 'not expected'}")

    drops = {}
    for row in describing:
        drops.setdefault((row["corner"], row["curve"]), []).append(row)
    if set(drops) != expected:
        odd = sorted(set(drops) ^ expected)[0]
        raise tables.TableError(f"{DESCRIBING}: {odd} is {'missing' if odd in expected else 'not expected'}")

    curves = {}
    for key, rows in drops.items():
        amplitudes = np.array([row["amplitude"] for row in rows])
        if amplitudes.shape != AMPLITUDES.shape or not np.allclose(amplitudes, AMPLITUDES, rtol=0, atol=1e-9):
            raise tables.TableError(f"{DESCRIBING}: {key} is not on the amplitude grid")
        entry = grouped[key]
        if not entry["gm"] > 0:
            raise tables.TableError(f"{CELLS}: {key} has gm {entry['gm']:g}, not positive")
        if abs(entry["centre"]) > CENTRE_LIMIT:
            raise tables.TableError(f"{CELLS}: {key} has its centre {entry['centre']:g} V past the limit")
        values = np.array([row["drop"] for row in rows])
        curves[key] = {"gm": entry["gm"], "centre": entry["centre"], "cm": entry["cm"],
                       "drop": compression.even_spline(np.r_[0.0, AMPLITUDES], np.r_[0.0, values])}

    expected = {(label, curve) for label in labels for curve in CAPACITIVE}
    sides = {}
    for row in capacitance:
        sides.setdefault((row["corner"], row["curve"]), []).append(row)
    if set(sides) != expected:
        odd = sorted(set(sides) ^ expected)[0]
        raise tables.TableError(f"{CAPACITANCE}: {odd} is {'missing' if odd in expected else 'not expected'}")
    loads = {}
    for key, rows in sides.items():
        biases = np.array([row["vid"] for row in rows])
        if biases.shape != BIASES.shape or not np.allclose(biases, BIASES, rtol=0, atol=1e-9):
            raise tables.TableError(f"{CAPACITANCE}: {key} is not on the bias grid")
        values = np.array([row["c_side"] for row in rows])
        if np.any(values <= 0):
            raise tables.TableError(f"{CAPACITANCE}: {key} has a capacitance that is not positive")
        loads[key] = CubicSpline(BIASES, values)

    return {"corners": list(labels), "curves": curves, "capacitance": loads}


def depends(sizes, labels, seeds=None):
    found = {
        "cells": parts(sizes),
        "corners": list(labels),
        "sweep": SWEEP,
        "amplitudes": [float(a) for a in AMPLITUDES],
        "biases": [float(v) for v in BIASES],
        "frequency": FREQUENCY,
        "hold": HOLD,
    }
    if seeds is not None:
        found["seeds"] = list(seeds)
        found["seed_step"] = spice.SEED_STEP
    return found


def label(seed):
    return f"mm{seed}"


def read_cells(folder, names, made, files):
    folder = Path(folder)
    describing = tables.read(folder / files[0], made, DESCRIBING_COLUMNS, DESCRIBING_KEY)
    summary = tables.read(folder / files[1], made, CELLS_COLUMNS, CELLS_KEY)
    capacitance = tables.read(folder / files[2], made, CAPACITANCE_COLUMNS, CAPACITANCE_KEY)
    return assemble(describing, summary, capacitance, names)


def load(sizes, limits=corners.LIMITS, folder=FOLDER, names=None):
    """The cells' curves at the corners, refused if missing, garbled or made from other sizes."""
    names = list(names or corners.load(limits))
    return read_cells(folder, names, depends(sizes, names), (DESCRIBING, CELLS, CAPACITANCE))


def load_sample_cells(sizes, folder=FOLDER, seeds=None):
    """The cells' curves of every mismatch sample at tt and 27 C, keyed by label(seed)."""
    seeds = list(seeds or range(1, SAMPLES + 1))
    return read_cells(folder, [label(seed) for seed in seeds], depends(sizes, [MISMATCH_CORNER], seeds),
                      (SAMPLE_DESCRIBING, SAMPLE_CELLS, SAMPLE_CAPACITANCE))


def load_shifts(sizes, limits=corners.LIMITS, folder=FOLDER):
    """The shift of every corner at each excess, as rows of SHIFT_COLUMNS."""
    names = list(corners.load(limits))
    rows = tables.read(Path(folder) / SHIFTS, depends(sizes, names), SHIFT_COLUMNS, SHIFT_KEY)
    expected = {(name, float(fraction)) for name in names for fraction in EXCESS}
    found = [(row["corner"], row["excess"]) for row in rows]
    if len(found) != len(expected) or set(found) != expected:
        raise tables.TableError(f"{SHIFTS}: the rows are not one a corner and excess")
    return rows


def load_sample_shifts(sizes, folder=FOLDER):
    """The shift of every mismatch sample at each excess, as rows of SAMPLE_COLUMNS."""
    seeds = list(range(1, SAMPLES + 1))
    rows = tables.read(Path(folder) / SAMPLE_SHIFTS, depends(sizes, [MISMATCH_CORNER], seeds), SAMPLE_COLUMNS,
                       SAMPLE_KEY)
    expected = {(seed, float(fraction)) for seed in seeds for fraction in EXCESS}
    found = [(int(row["seed"]), row["excess"]) for row in rows]
    if len(found) != len(expected) or set(found) != expected:
        raise tables.TableError(f"{SAMPLE_SHIFTS}: the rows are not one a seed and excess")
    return rows


# accessors

def entry(data, corner, curve):
    if corner not in data["corners"]:
        raise ShiftError(f"no {corner!r} in the cells' data; it holds {', '.join(data['corners'])}")
    if curve not in CURVES:
        raise ShiftError(f"no curve {curve!r}; the curves are {', '.join(CURVES)}")
    return data["curves"][(corner, curve)]


def drop(data, corner, curve, amplitude):
    """1 - N(A)/N(0) of one cell at differential peak amplitude A (V) about its centre."""
    found = entry(data, corner, curve)
    values = np.asarray(amplitude, dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values < 0) or np.any(values > AMPLITUDES[-1] + 1e-12):
        raise ShiftError(f"amplitude {amplitude} is outside 0 to {AMPLITUDES[-1] * 1e3:.0f} mV")
    result = found["drop"](values)
    return float(result) if result.ndim == 0 else result


def gm(data, corner, curve):
    """d(I_P - I_N)/dVid of one cell at its centre, S; for a Q cell its negative conductance."""
    return entry(data, corner, curve)["gm"]


def centre(data, corner, curve):
    """Differential input (V) about which the cell's curve is taken."""
    return entry(data, corner, curve)["centre"]


def capacitance(data, corner, curve):
    """Capacitance per side against differential bias about the cell's centre, as a callable."""
    if curve not in CAPACITIVE:
        raise ShiftError(f"no capacitance curve {curve!r}; the curves are {', '.join(CAPACITIVE)}")
    middle = centre(data, corner, curve)
    spline = data["capacitance"][(corner, curve)]
    return lambda vid: spline(middle + np.asarray(vid, dtype=float))


def input_capacitance(data, corner, curve, vid):
    """Input capacitance per side (F) at differential bias vid (V) from the cell's centre."""
    curve_c = capacitance(data, corner, curve)
    reach = BIASES[-1] - abs(centre(data, corner, curve))
    if not (math.isfinite(vid) and abs(vid) <= reach + 1e-12):
        raise ShiftError(f"bias {vid} V is outside +/-{reach * 1e3:.1f} mV of the centre")
    return float(curve_c(vid))


def rise(data, corner, curve, amplitude):
    """Effective capacitance per side at peak amplitude A less its value at rest, F."""
    reach = BIASES[-1] - abs(centre(data, corner, curve))
    if not (math.isfinite(amplitude) and 0 <= amplitude <= reach + 1e-12):
        raise ShiftError(f"amplitude {amplitude} V is outside 0 to {reach * 1e3:.1f} mV about the centre")
    curve_c = capacitance(data, corner, curve)
    return float(compression.effective_capacitance(curve_c, [amplitude])[0] - curve_c(0.0))


def base_share(data, corner):
    """The base cell's negative conductance relative to gm_w1, both from the cells' own runs."""
    return gm(data, corner, "qbase") / gm(data, corner, "gm_w1")


# estimate

def amplitude(data, corner, loss, share, excess, base=None):
    """Differential peak amplitude (V) at which the base and the units on have compressed to the loss.

    loss, share, excess and base are relative to gm_w. The base cell carries
    base of the negative conductance and the units the rest, loss + excess -
    base; gm_q carries share of the loss and compresses with it.
    """
    if base is None:
        base = base_share(data, corner)
    for label, value in (("loss", loss), ("share", share), ("excess", excess), ("base", base)):
        if not math.isfinite(value):
            raise ShiftError(f"{label} = {value} is not a finite number")
    if loss <= 0 or excess <= 0:
        raise ShiftError(f"loss {loss:g} and excess {excess:g} must be positive")
    if share < 0 or base < 0:
        raise ShiftError(f"share {share:g} and base {base:g} must not be negative")
    if base > loss + excess:
        raise ShiftError(f"base {base:g} is more than the loss and excess, {loss + excess:g}")

    units = loss + excess - base
    pair = entry(data, corner, "qbase")["drop"]
    unit = entry(data, corner, "qunit")["drop"]
    damping = entry(data, corner, "gm_q")["drop"]

    def balance_at(a):
        return excess - base * pair(a) - units * unit(a) + share * damping(a)

    grid = np.linspace(0, AMPLITUDES[-1], 601)
    past = np.flatnonzero(balance_at(grid) <= 0)
    if past.size == 0:
        raise ShiftError(f"{corner}: no amplitude up to {AMPLITUDES[-1] * 1e3:.0f} mV balances loss {loss:g} "
                         f"and excess {excess:g}")
    index = past[0]
    return float(brentq(balance_at, grid[index - 1], grid[index], xtol=1e-10))


def estimate(data, corner, loss, share, excess, c_bp, c_lp, g_lp, base=None):
    """Counted frequency below the small-signal f0, in percent, with the part of each cause.

    c_bp and c_lp are each node's whole capacitance per side (F), and g_lp
    LP's own conductance relative to gm_w. BP carries the inputs of gm_w1
    and gm_q, the base cell and the units on, LP the input of gm_w2.
    """
    if not (c_bp > 0 and c_lp > 0):
        raise ShiftError(f"node capacitances {c_bp:g} and {c_lp:g} F must be positive")
    if not (math.isfinite(g_lp) and g_lp >= 0):
        raise ShiftError(f"LP's conductance {g_lp:g} gm_w must be a number that is not negative")
    if base is None:
        base = base_share(data, corner)
    peak = amplitude(data, corner, loss, share, excess, base)

    # LP swings by gm_w1 / (w C_LP) times BP, which at the loop's frequency is this ratio
    swing = peak * math.sqrt(gm(data, corner, "gm_w1") * c_bp / (gm(data, corner, "gm_w2") * c_lp))
    first = drop(data, corner, "gm_w1", peak)
    second = drop(data, corner, "gm_w2", swing)
    gm_pct = 100 * (1 - math.sqrt((1 - first) * (1 - second)))

    # the Q cells' curves stand for the base and units on in proportion to their conductance
    units = (loss + excess - base) * gm(data, corner, "gm_w1") / gm(data, corner, "qunit")
    cells_bp = c_bp + rise(data, corner, "gm_w1", peak) + rise(data, corner, "gm_q", peak)
    lp = c_lp + rise(data, corner, "gm_w2", swing)
    bp = (cells_bp + base / base_share(data, corner) * rise(data, corner, "qbase", peak)
          + units * rise(data, corner, "qunit", peak))
    cap_pct = 100 * (1 - math.sqrt(c_bp * c_lp / (cells_bp * lp)))
    q_pct = 100 * (1 - math.sqrt(cells_bp / bp))

    # The small-signal f0 is that of the code's own negative damping. At the
    # limit cycle BP's conductance has risen by the excess, and with LP's own
    # conductance that adds g_lp times the excess to a0 / (gm_w1 gm_w2).
    damping_pct = -100 * (math.sqrt(1 + g_lp * excess) - 1)
    return {"amplitude": peak, "gm_pct": gm_pct, "cap_pct": cap_pct, "q_pct": q_pct, "damping_pct": damping_pct,
            "pct": gm_pct + cap_pct + q_pct + damping_pct}


def shifts(data, label, case):
    """The estimate at every excess of EXCESS units; case holds the values of CASE_COLUMNS."""
    return [estimate(data, label, case["loss"], case["share"], fraction * case["unit"], case["c_bp"],
                     case["c_lp"], case["g_lp"], case["base"]) for fraction in EXCESS]


def sigma(values):
    """Mean, sample standard deviation and three sigma of a set of shifts."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise ShiftError("three sigma needs at least two samples")
    if not np.all(np.isfinite(values)):
        raise ShiftError("a sample's shift is not a finite number")
    deviation = float(np.std(values, ddof=1))
    return float(values.mean()), deviation, 3 * deviation


def worst(spread):
    """Corner and value of the greatest spread."""
    if not spread:
        raise ShiftError("no spreads to compare")
    if not all(math.isfinite(value) for value in spread.values()):
        raise ShiftError("a spread is not a finite number")
    name = max(spread, key=lambda key: spread[key])
    return name, spread[name]


# analysis figures

def cases(sizes, names, folder, data, limits=corners.LIMITS):
    """Loss, share, base, unit, node capacitances at the landing code and LP's conductance, and the landing terms.

    data holds the cells' curves of every corner in names, which the analysis takes its gm and input
    capacitance from.
    """
    from sulqa.analysis import model
    from sulqa.analysis.__main__ import evaluate

    analysis = model.load(sizes, limits, folder, data)
    result = evaluate(sizes, analysis, list(names))
    found = {}
    for name in names:
        row = result["rows"][name]
        found[name] = {"loss": row["loss"], "share": row["share"], "base": row["base"], "unit": row["unit"],
                       "c_bp": row["c_bp_land"], "c_lp": row["c_lp_land"], "g_lp": row["g_lp"]}
    return found, result["terms"]


# command

def run(sizes, names, runs, workers, seeds=None, limits=corners.LIMITS):
    """Table rows of every corner, or of every seed at the mismatch corner."""
    raw = spice.sweep(TEMPLATE, names, runs, read_run, context=context(sizes), workers=workers, limits=limits,
                      errors=(compression.CompressionError, ShiftError), seeds=seeds)
    labels = [key if seeds is None else label(key[1]) for key in raw]
    describing, summary, capacitance = [], [], []
    for name, found in zip(labels, raw.values()):
        rows = rows_of(name, found)
        describing += rows[0]
        summary += rows[1]
        capacitance += rows[2]
    return labels, (describing, summary, capacitance)


def cell_tables(folder, made, files, rows):
    """The three cells' tables of one run, as entries for tables.write_all."""
    return [(Path(folder) / name, GENERATOR, made, columns, found)
            for name, columns, found in zip(files, (DESCRIBING_COLUMNS, CELLS_COLUMNS, CAPACITANCE_COLUMNS), rows)]


def corner_report(names, data, found, offset, spread):
    lines = [f"{'corner':<8} {'w1 gm uS':>8} {'base':>6} {'w1 30mV %':>9} {'unit 30mV %':>11} {'cin fF':>7} "
             f"{'A mV':>11} {'shift %, 0.1 to 1 unit':>22} {'spread %':>9}"]
    for name in names:
        cases_ = found[name]
        low = min(case["pct"] for case in cases_)
        high = max(case["pct"] for case in cases_)
        lines.append(
            f"{name:<8} {gm(data, name, 'gm_w1') * 1e6:8.2f} {base_share(data, name):6.3f} "
            f"{100 * drop(data, name, 'gm_w1', 0.03):9.4f} {100 * drop(data, name, 'qunit', 0.03):11.3f} "
            f"{input_capacitance(data, name, 'gm_w1', 0.0) * 1e15:7.2f} "
            f"{cases_[0]['amplitude'] * 1e3:5.1f}-{cases_[-1]['amplitude'] * 1e3:<5.1f} "
            f"{low:+10.4f} {high:+10.4f} {spread[name]:9.4f}"
        )
    lines.append(f"count-target offset {offset:+.4f} %")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="describing functions, input capacitance and "
                                     "counted-frequency shift of the biquad's cells")
    parser.add_argument("--corners", nargs="+", metavar="NAME")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--workers", type=int, default=1)
    parser.add_argument("--runs", default="build/run/char/shift")
    parser.add_argument("--sizes", default=str(design.DEFAULT))
    parser.add_argument("--limits", default=str(corners.LIMITS))
    parser.add_argument("--tables", default=str(FOLDER))
    parser.add_argument("--analysis", default=str(tables.FOLDER), help="folder of the analysis tables")
    parser.add_argument("--reuse", action="store_true", help="read the cells' tables instead of running ngspice")
    args = parser.parse_args(argv)

    cell_files = (DESCRIBING, CELLS, CAPACITANCE, SAMPLE_DESCRIBING, SAMPLE_CELLS, SAMPLE_CAPACITANCE)
    timing = {}
    try:
        if args.workers < 1:
            raise ShiftError(f"--workers {args.workers} must be at least 1")
        if args.samples < 2:
            raise ShiftError(f"--samples {args.samples} must be at least 2")

        every = corners.load(args.limits)
        names = list(corners.pick(every, args.corners) if args.corners else every)
        corners.pick(every, [MISMATCH_CORNER])
        sizes = design.load(args.sizes)
        folder = tables.destination(args.tables)
        seeds = list(range(1, args.samples + 1))
        made = depends(sizes, names)
        sample_made = depends(sizes, [MISMATCH_CORNER], seeds)
        # the analysis tables are read before any run, so a refused table costs no ngspice time
        from sulqa.analysis import model

        model.device_tables(sizes, args.limits, Path(args.analysis))

        if args.reuse:
            data = load(sizes, args.limits, folder, names)
            sample_data = load_sample_cells(sizes, folder, seeds)
            written = []
        else:
            started = time.monotonic()
            labels, rows = run(sizes, names, Path(args.runs) / "corners", args.workers, limits=args.limits)
            timing["corners"] = time.monotonic() - started
            started = time.monotonic()
            sample_labels, sample_rows = run(sizes, [MISMATCH_CORNER], Path(args.runs) / "mismatch", args.workers,
                                             seeds, args.limits)
            timing["samples"] = time.monotonic() - started
            data = assemble(*[dicts(found, columns) for found, columns in
                              zip(rows, (DESCRIBING_COLUMNS, CELLS_COLUMNS, CAPACITANCE_COLUMNS))], labels)
            sample_data = assemble(*[dicts(found, columns) for found, columns in
                                     zip(sample_rows, (DESCRIBING_COLUMNS, CELLS_COLUMNS, CAPACITANCE_COLUMNS))],
                                   sample_labels)
            written = cell_tables(folder, made, cell_files[:3], rows) + cell_tables(folder, sample_made,
                                                                                  cell_files[3:], sample_rows)
            print(f"{len(names)} corners in {timing['corners']:.0f} s, {len(seeds)} samples in "
                  f"{timing['samples']:.0f} s")

        found_cases, terms = cases(sizes, names, Path(args.analysis), data, args.limits)
        nominal_data = data if MISMATCH_CORNER in names else load(sizes, args.limits, folder)
        (nominal,) = cases(sizes, [MISMATCH_CORNER], Path(args.analysis), nominal_data, args.limits)[0].values()
        by_corner = {name: shifts(data, name, found_cases[name]) for name in names}
        offset, spread = compression.offset_and_spread(
            {name: [case["pct"] for case in found] for name, found in by_corner.items()})
        by_sample = {seed: shifts(sample_data, label(seed), nominal) for seed in seeds}
        sample_centres = {seed: centre(sample_data, label(seed), "gm_w1") for seed in seeds}

        shift_rows = [[name, float(fraction), *[found_cases[name][key] for key in CASE_COLUMNS],
                       case["amplitude"], *[case[part] for part in PARTS], case["pct"]]
                      for name in names for fraction, case in zip(EXCESS, by_corner[name])]
        sample_shift_rows = [[seed, float(fraction), sample_centres[seed], case["amplitude"],
                              *[case[part] for part in PARTS], case["pct"]]
                             for seed in seeds for fraction, case in zip(EXCESS, by_sample[seed])]
        folder.mkdir(parents=True, exist_ok=True)
        tables.write_all(written + [
            (folder / SHIFTS, GENERATOR, made, SHIFT_COLUMNS, shift_rows),
            (folder / SAMPLE_SHIFTS, GENERATOR, sample_made, SAMPLE_COLUMNS, sample_shift_rows),
        ])
    except (ShiftError, compression.CompressionError, spice.SpiceError, corners.CornerError, design.SizingError,
            pdk.KitError, tables.TableError, jinja2.TemplateError, cells.CellError, OSError, ValueError) as error:
        print(f"shift: {error}", file=sys.stderr)
        return 2

    print(corner_report(names, data, by_corner, offset, spread))
    failed = 0

    # spread against the landing sum, with the plan's reserve for mismatch kept back
    limit = budgets.LIMITS["landing"]
    print()
    print(f"landing sum with the cells' shift spread and the {100 * MISMATCH_RESERVE:.2f} % mismatch reserve, "
          f"against {100 * limit:.2f} %")
    for name in names:
        others = sum(value for key, value in terms[name].items() if key != "shift spread")
        total = 100 * (others + MISMATCH_RESERVE) + spread[name]
        verdict = "pass" if total <= 100 * limit else "FAIL"
        failed += verdict == "FAIL"
        print(f"{name:<8} other terms {100 * others:.4f} %  spread {spread[name]:.4f} % (hand analysis "
              f"{100 * terms[name]['shift spread']:.4f} %)  sum {total:.4f} %  {verdict}")
    corner, largest = worst(spread)
    print(f"greatest spread {largest:.4f} % at {corner}")

    print()
    print(f"mismatch at {MISMATCH_CORNER}, {len(seeds)} seeds, shift % with the nominal loss, base, unit and nodes")
    for index, fraction in enumerate(EXCESS):
        values = [by_sample[seed][index]["pct"] for seed in seeds]
        mean, deviation, three = sigma(values)
        print(f"e = {fraction:<4g} unit: mean {mean:+.4f}  sigma {deviation:.4f}  3 sigma {three:.4f}  "
              f"range {min(values):+.4f} to {max(values):+.4f}")
    mean, deviation, three = sigma([by_sample[seed][-1]["pct"] for seed in seeds])
    verdict = "pass" if three <= 100 * MISMATCH_RESERVE else "FAIL"
    failed += verdict == "FAIL"
    offsets = np.array(list(sample_centres.values())) * 1e3
    print(f"gm_w1 balance point: mean {offsets.mean():+.2f} mV, sigma {offsets.std(ddof=1):.2f} mV")
    print(f"3 sigma at one unit {three:.4f} % against {100 * MISMATCH_RESERVE:.2f} %: {verdict}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
