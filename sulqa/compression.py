"""Describing functions and input capacitance of the pair cells, and the counted-frequency shift they give."""

import argparse
import math
import sys
import time
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

from sulqa import corners, design, pdk, spice
from sulqa.analysis import tables

# sweep of Vid, V
START = -0.3
STOP = 0.3
STEP = 0.5e-3

# describing-function amplitudes, V
AMPLITUDES = np.round(2e-3 * np.arange(1, 31), 6)

# differential bias of the capacitance sweep, V
BIASES = np.round(10e-3 * np.arange(0, 9), 6)
FREQUENCY = 10.7e6

# gate common mode and held drains, V
HOLD = 0.9

# Candidate width ratios of the integrator doublet, big over small. We stop at 3.5 and 5.0
# because each further ratio adds about 20 kB to describing.csv, which must stay under 150 kB.
RATIOS = (3.5, 4.0, 4.5, 5.0)

# excess of the first oscillating code, as fractions of one Q unit
EXCESS = (0.1, 0.25, 0.5, 0.75, 1.0)

# The spline and its monotonic check use only the samples within the largest amplitude plus
# this margin, because nothing farther out reaches the describing function.
MARGIN = 5e-3

PERIOD_POINTS = 4096

# DC and AC transconductance of a cell must agree this closely
AGREEMENT = 0.02

CURVES = ("qpair", "integrator", "loss")
DOUBLETS = ("integrator", "loss")
DESCRIBING = "describing.csv"
CAPACITANCE = "doublet_cin.csv"
DESCRIBING_COLUMNS = ("corner", "curve", "ratio", "amplitude", "drop", "gm")
CAPACITANCE_COLUMNS = ("corner", "curve", "vid", "c_side")
DESCRIBING_KEY = DESCRIBING_COLUMNS[:4]
CAPACITANCE_KEY = CAPACITANCE_COLUMNS[:3]
GENERATOR = "python3 -m sulqa.compression"
TEMPLATE = "pair_dc.sp.j2"
TRANSFER = "transfer.dat"


class CompressionError(RuntimeError):
    pass


def sweep_points():
    return int(round((STOP - START) / STEP)) + 1


# cells

def device(entry):
    return {"w": entry["w"], "l": entry["l"], "fingers": entry["fingers"]}


def amperes(microamperes):
    return round(microamperes * 1e-6, 15)


def width_ratio(part):
    return round(pdk.to_nm(part["big"]["w"]) / pdk.to_nm(part["small"]["w"]), 6)


def scaled(part, ratio):
    """The big device at ratio times the small one's width, fingers as wide as the small one's."""
    small = pdk.to_nm(part["small"]["w"])
    width = pdk.snap(ratio * small)
    finger = small / part["small"]["fingers"]
    return {"w": width / 1000, "l": part["big"]["l"], "fingers": max(1, round(width / finger))}


def candidates(sizes):
    """Candidate ratios of the integrator doublet, the design's own among them."""
    return sorted({round(ratio, 6) for ratio in RATIOS} | {width_ratio(sizes["integrator"])})


def doublet(name, curve, ratio, big, small, tail, drawn=True):
    # pair 1 has the big device on the + gate, pair 2 the small one
    return {"name": name, "curve": curve, "ratio": ratio, "tail": tail, "drawn": drawn,
            "pairs": [{"plus": big, "minus": small}, {"plus": small, "minus": big}]}


def cell_lists(sizes):
    """Transfer cells (Q pair, integrator at every candidate ratio, loss) and the two capacitance cells."""
    bias = sizes["bias"]
    pair = device(sizes["qunit"]["pair"])
    cells = [{"name": "qpair", "curve": "qpair", "ratio": 0.0, "tail": amperes(bias["qunit"]), "drawn": True,
              "pairs": [{"plus": pair, "minus": pair}]}]

    integrator = sizes["integrator"]
    own = width_ratio(integrator)
    for index, ratio in enumerate(candidates(sizes), start=1):
        big = device(integrator["big"]) if ratio == own else scaled(integrator, ratio)
        cells.append(doublet(f"integrator_{index}", "integrator", ratio, big, device(integrator["small"]),
                             amperes(bias["integrator"]), drawn=ratio == own))

    loss = sizes["loss"]
    cells.append(doublet("loss", "loss", width_ratio(loss), device(loss["big"]), device(loss["small"]),
                         amperes(bias["loss"])))

    loads = [doublet(f"cin_{part}", part, width_ratio(sizes[part]), device(sizes[part]["big"]),
                     device(sizes[part]["small"]), amperes(bias[part])) for part in DOUBLETS]
    return cells, loads


def depends(sizes, chosen):
    """What each table is made from: sizes, currents, ratios, grids and corners.

    chosen maps each corner's name to its process, temp and vdd, so a table
    swept under other settings of a corner is refused as well as one of other
    corners.
    """
    if not isinstance(chosen, dict):
        raise CompressionError("the corners of a table must map each name to its process, temp and vdd")
    bias = sizes["bias"]
    parts = {part: {"big": device(sizes[part]["big"]), "small": device(sizes[part]["small"]),
                    "tail_ua": bias[part]} for part in DOUBLETS}
    describing = {
        "corners": dict(chosen),
        "qpair": {"pair": device(sizes["qunit"]["pair"]), "tail_ua": bias["qunit"]},
        "integrator": {**parts["integrator"], "ratios": candidates(sizes)},
        "loss": parts["loss"],
        "sweep": {"start": START, "stop": STOP, "step": STEP},
        "amplitudes": [float(a) for a in AMPLITUDES],
        "hold": HOLD,
    }
    capacitance = {
        "corners": dict(chosen),
        **parts,
        "biases": [float(v) for v in BIASES],
        "frequency": FREQUENCY,
        "hold": HOLD,
    }
    return describing, capacitance


# deck and run

def context(cells, loads, probes=()):
    """Deck values beyond the corner's own, as a function of the corner for spice.sweep."""
    biases = [{"index": index, "plus": round(HOLD + vid / 2, 9), "minus": round(HOLD - vid / 2, 9)}
              for index, vid in enumerate(BIASES)]
    values = {
        "hold": HOLD,
        "sweep": {"start": START, "stop": STOP, "step": STEP},
        "transfer": TRANSFER,
        "cells": cells,
        "loads": loads,
        "probes": probes,
        "biases": biases,
        "frequency": FREQUENCY,
    }
    return lambda name, corner: {**values, "temperature": corner["temp"]}


def read_transfer(path, cells):
    """Vid and the drain currents into P and N of every cell, from one wrdata file."""
    expected = ["v-sweep"]
    for cell in cells:
        expected += [f"i(vd{cell['name']}p)", f"i(vd{cell['name']}n)"]
    try:
        data = spice.wrdata(path, expected)
    except spice.SpiceError as error:
        raise CompressionError(str(error)) from None
    if len(data) != sweep_points():
        raise CompressionError(f"{path}: {len(data)} rows, expected {sweep_points()}")
    vid = data[:, 0]
    if np.max(np.abs(vid - np.linspace(START, STOP, sweep_points()))) > STEP * 1e-3:
        raise CompressionError(f"{path}: the sweep column is not {START} to {STOP} V in {STEP} V steps")

    # ngspice gives the current into the holding source, so the drain current is its negative
    return {cell["name"]: (vid, -data[:, 1 + 2 * index], -data[:, 2 + 2 * index])
            for index, cell in enumerate(cells)}


def sampled_curve(vid, current, reach):
    """Cubic spline through the samples within reach (plus a margin) of zero."""
    vid = np.asarray(vid, dtype=float)
    current = np.asarray(current, dtype=float)
    if vid.shape != current.shape or vid.ndim != 1:
        raise CompressionError("the curve's columns differ in length")
    if not (np.all(np.isfinite(vid)) and np.all(np.isfinite(current))):
        raise CompressionError("the curve has a value that is not finite")
    if np.any(np.diff(vid) <= 0):
        raise CompressionError("the curve's voltages do not rise")
    if vid[0] > -(reach + MARGIN) or vid[-1] < reach + MARGIN:
        raise CompressionError(f"the curve does not cover +/-{(reach + MARGIN) * 1e3:.1f} mV")

    window = np.abs(vid) <= reach + MARGIN + 1e-12
    vid, current = vid[window], current[window]
    if np.any(np.diff(current) <= 0):
        raise CompressionError("the curve is not monotonic")
    return CubicSpline(vid, current)


def characterise(cell, vid, plus, minus):
    """Transconductance at Vid = 0 and the drop on the amplitude grid of one transfer cell."""
    name = cell["name"]
    spline = sampled_curve(vid, plus - minus, AMPLITUDES[-1])
    gm = float(spline.derivative()(0.0))
    if gm <= 0:
        raise CompressionError(f"{name}: d(I_P - I_N)/dVid at Vid = 0 is {gm:.4g} S, not positive")

    total = cell["tail"] * len(cell["pairs"])
    centre = int(np.argmin(np.abs(vid)))
    summed = plus[centre] + minus[centre]
    if abs(summed / total - 1) > 0.01:
        raise CompressionError(f"{name}: drain currents sum to {summed:.4g} A, not the tails' {total:.4g} A")

    drops = 1 - describing_function(spline, AMPLITUDES) / gm
    return {"gm": gm, "drops": drops}


def agree(where, transfer, small_signal):
    if not abs(small_signal / transfer - 1) <= AGREEMENT:
        raise CompressionError(f"{where} has gm {transfer:.5g} S from the DC transfer but {small_signal:.5g} S by AC")


def reader(cells, loads, probes=()):
    """Reader of one corner's run folder for spice.sweep: curves, capacitances and probed operating points."""
    def read(text, folder):
        where = f"the log of {folder}"
        sweeps = read_transfer(Path(folder) / TRANSFER, cells)
        small_signal = spice.figures(text, [f"ac_{cell['name']}" for cell in cells], where)
        curves = {}
        for cell in cells:
            found = characterise(cell, *sweeps[cell["name"]])
            found["gm_ac"] = small_signal[f"ac_{cell['name']}"]
            agree(cell["name"], found["gm"], found["gm_ac"])
            curves[cell["name"]] = found

        names = [f"c_{cell['name']}_{index}" for cell in loads for index in range(len(BIASES))]
        values = spice.figures(text, names, where)
        capacitance = {}
        for cell in loads:
            sides = np.array([values[f"c_{cell['name']}_{index}"] for index in range(len(BIASES))])
            if np.any(sides <= 0):
                raise CompressionError(f"{cell['name']} has an input capacitance that is not positive")
            capacitance[cell["curve"]] = sides

        kinds = ("gm", "gmbs", "gds")
        operating = spice.figures(text, [f"{kind}_{probe}" for probe in probes for kind in kinds], where)
        return {"curves": curves, "capacitance": capacitance, "operating": operating}

    return read


def measure(names, cells, loads, runs, probes=(), workers=1, limits=corners.LIMITS):
    """One ngspice run of every cell at each named corner, results keyed by corner."""
    return spice.sweep(TEMPLATE, names, runs, reader(cells, loads, probes), context(cells, loads, probes),
                       workers=workers, limits=limits, errors=(CompressionError,))


def table_rows(names, cells, loads, results):
    describing, capacitance = [], []
    for name, result in zip(names, results):
        for cell in cells:
            found = result["curves"][cell["name"]]
            gm = f"{found['gm']:.5g}"
            for amplitude, drop in zip(AMPLITUDES, found["drops"]):
                describing.append([name, cell["curve"], cell["ratio"], float(amplitude), f"{drop:.5g}", gm])
        for cell in loads:
            for vid, side in zip(BIASES, result["capacitance"][cell["curve"]]):
                capacitance.append([name, cell["curve"], float(vid), float(side)])
    return describing, capacitance


# describing function and effective capacitance

def describing_function(curve, amplitudes, points=PERIOD_POINTS):
    """Fundamental transconductance N(A) of curve(v) driven by A sin t.

    The integrand is smooth and periodic, so the plain sum over a uniform
    grid (the trapezoidal rule) converges faster than any power of 1/points.
    """
    amplitudes = np.atleast_1d(np.asarray(amplitudes, dtype=float))
    if np.any(amplitudes <= 0):
        raise CompressionError("amplitudes must be positive")
    sine = np.sin(2 * np.pi * np.arange(points) / points)
    currents = curve(np.outer(amplitudes, sine))
    return 2 * (currents @ sine) / (points * amplitudes)


def effective_capacitance(capacitance, amplitudes, points=PERIOD_POINTS):
    """Fundamental capacitance of C(v) driven by A sin t, (1/pi) times the integral of C(A sin t) cos^2 t.

    The charge current is C(v) A cos t, and its part in phase with cos t over
    one period gives this weighting.
    """
    amplitudes = np.atleast_1d(np.asarray(amplitudes, dtype=float))
    if np.any(amplitudes < 0):
        raise CompressionError("amplitudes must not be negative")
    phase = 2 * np.pi * np.arange(points) / points
    values = capacitance(np.outer(amplitudes, np.sin(phase)))
    return 2 * (values @ np.cos(phase) ** 2) / points


def even_spline(points, values):
    """Cubic spline of an even function sampled from zero upwards, mirrored to negative arguments."""
    points = np.asarray(points, dtype=float)
    values = np.asarray(values, dtype=float)
    if points[0] != 0 or np.any(np.diff(points) <= 0):
        raise CompressionError("an even curve must be sampled upwards from zero")
    return CubicSpline(np.concatenate([-points[:0:-1], points]), np.concatenate([values[:0:-1], values]))


# tables

def assemble(describing, capacitance, names, ratios, options):
    """Reader's data from the rows of both tables.

    ratios maps each curve to its design ratio (0 for the Q pair) and options
    lists the integrator's candidate ratios; every corner of names must have
    exactly those curves on exactly the grids of this module.
    """
    expected = set()
    for name in names:
        expected |= {(name, "qpair", 0.0), (name, "loss", round(ratios["loss"], 6))}
        expected |= {(name, "integrator", round(ratio, 6)) for ratio in options}

    grouped = {}
    for row in describing:
        key = (row["corner"], row["curve"], round(row["ratio"], 6))
        grouped.setdefault(key, []).append(row)
    if set(grouped) != expected:
        odd = sorted(set(grouped) ^ expected)[0]
        state = "missing" if odd in expected else "not expected"
        raise tables.TableError(f"{DESCRIBING}: curve {odd} is {state}; run make tables")

    curves = {}
    for key, rows in grouped.items():
        amplitudes = np.array([row["amplitude"] for row in rows])
        if amplitudes.shape != AMPLITUDES.shape or not np.allclose(amplitudes, AMPLITUDES, rtol=0, atol=1e-9):
            raise tables.TableError(f"{DESCRIBING}: curve {key} is not on the amplitude grid; run make tables")
        gm = {row["gm"] for row in rows}
        if len(gm) != 1 or min(gm) <= 0:
            raise tables.TableError(f"{DESCRIBING}: curve {key} has no single positive gm")
        drops = np.array([row["drop"] for row in rows])
        curves[key] = {"gm": gm.pop(), "drop": even_spline(np.r_[0.0, AMPLITUDES], np.r_[0.0, drops])}

    expected = {(name, curve) for name in names for curve in DOUBLETS}
    grouped = {}
    for row in capacitance:
        grouped.setdefault((row["corner"], row["curve"]), []).append(row)
    if set(grouped) != expected:
        odd = sorted(set(grouped) ^ expected)[0]
        state = "missing" if odd in expected else "not expected"
        raise tables.TableError(f"{CAPACITANCE}: curve {odd} is {state}; run make tables")

    loads = {}
    for key, rows in grouped.items():
        biases = np.array([row["vid"] for row in rows])
        if biases.shape != BIASES.shape or not np.allclose(biases, BIASES, rtol=0, atol=1e-9):
            raise tables.TableError(f"{CAPACITANCE}: curve {key} is not on the bias grid; run make tables")
        sides = np.array([row["c_side"] for row in rows])
        if np.any(sides <= 0):
            raise tables.TableError(f"{CAPACITANCE}: curve {key} has a capacitance that is not positive")
        loads[key] = even_spline(BIASES, sides)

    return {
        "corners": list(names),
        "ratios": {"qpair": 0.0, "integrator": round(ratios["integrator"], 6), "loss": round(ratios["loss"], 6)},
        "candidates": sorted(round(ratio, 6) for ratio in options),
        "curves": curves,
        "capacitance": loads,
    }


def load(sizes, limits=corners.LIMITS, folder=tables.FOLDER):
    """Both tables, refused if missing, garbled, or made from other sizes or corners than those of limits."""
    every = corners.load(limits)
    names = list(every)
    describing_depends, capacitance_depends = depends(sizes, every)
    folder = Path(folder)
    describing = tables.read(folder / DESCRIBING, describing_depends, DESCRIBING_COLUMNS, DESCRIBING_KEY)
    capacitance = tables.read(folder / CAPACITANCE, capacitance_depends, CAPACITANCE_COLUMNS,
                              CAPACITANCE_KEY)
    ratios = {part: width_ratio(sizes[part]) for part in DOUBLETS}
    return assemble(describing, capacitance, names, ratios, candidates(sizes))


def entry(data, corner, curve, ratio=None):
    corners.pick(dict.fromkeys(data["corners"]), [corner])
    if curve not in CURVES:
        raise CompressionError(f"no curve {curve!r}; the curves are {', '.join(CURVES)}")
    ratio = data["ratios"][curve] if ratio is None else round(ratio, 6)
    key = (corner, curve, ratio)
    if key not in data["curves"]:
        raise CompressionError(f"no {curve} curve at ratio {ratio:g}; the integrator's are "
                               f"{', '.join(f'{r:g}' for r in data['candidates'])}")
    return data["curves"][key]


def drop(data, corner, curve, amplitude, ratio=None):
    """1 - N(A)/N(0) of one curve at differential peak amplitude A (V)."""
    found = entry(data, corner, curve, ratio)
    values = np.asarray(amplitude, dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values < 0) or np.any(values > AMPLITUDES[-1] + 1e-12):
        raise CompressionError(f"amplitude {amplitude} is outside 0 to {AMPLITUDES[-1] * 1e3:.0f} mV")
    result = found["drop"](values)
    return float(result) if result.ndim == 0 else result


def gm(data, corner, curve, ratio=None):
    """d(I_P - I_N)/dVid of one curve at Vid = 0, S."""
    return entry(data, corner, curve, ratio)["gm"]


def capacitance(data, corner, curve):
    """Input capacitance per side against differential bias, as a callable."""
    corners.pick(dict.fromkeys(data["corners"]), [corner])
    if curve not in DOUBLETS:
        raise CompressionError(f"no capacitance curve {curve!r}; the curves are {', '.join(DOUBLETS)}")
    return data["capacitance"][(corner, curve)]


def input_capacitance(data, corner, curve, vid):
    """Input capacitance per side (F) of a doublet at differential DC bias vid (V)."""
    curve_c = capacitance(data, corner, curve)
    if not (math.isfinite(vid) and abs(vid) <= BIASES[-1] + 1e-12):
        raise CompressionError(f"bias {vid} V is outside +/-{BIASES[-1] * 1e3:.0f} mV")
    return float(curve_c(vid))


# counted frequency

def amplitude(data, corner, loss, share, excess):
    """Differential peak amplitude (V) at which the compressed negative conductance meets the loss.

    loss, share and excess are relative to gm_w; share is the part of the loss
    that the loss doublet carries and compresses.
    """
    for label, value in (("loss", loss), ("share", share), ("excess", excess)):
        if not math.isfinite(value):
            raise CompressionError(f"{label} = {value} is not a finite number")
    if loss <= 0 or excess <= 0:
        raise CompressionError(f"loss {loss:g} and excess {excess:g} must be positive")
    if share < 0:
        raise CompressionError(f"share {share:g} must not be negative")

    pair = entry(data, corner, "qpair")["drop"]
    damping = entry(data, corner, "loss")["drop"]

    def balance(a):
        return excess - (loss + excess) * pair(a) + share * damping(a)

    grid = np.linspace(0, AMPLITUDES[-1], 601)
    past = np.flatnonzero(balance(grid) <= 0)
    if past.size == 0:
        raise CompressionError(
            f"{corner}: no amplitude up to {AMPLITUDES[-1] * 1e3:.0f} mV balances loss {loss:g} and excess "
            f"{excess:g} (the Q pair drops {100 * pair(AMPLITUDES[-1]):.2f} % there, the balance needs "
            f"{100 * excess / (loss + excess):.2f} % or more)"
        )
    index = past[0]
    return float(brentq(balance, grid[index - 1], grid[index], xtol=1e-10))


def shift(data, corner, loss, share, excess, c_bp, c_lp, ratio=None):
    """Counted frequency below the small-signal f0, in percent, from the integrators' gm and input capacitance.

    c_bp and c_lp are each node's whole capacitance per side (F). BP carries
    the inputs of one integrator and of the loss doublet, LP of the other
    integrator.
    """
    if not (c_bp > 0 and c_lp > 0):
        raise CompressionError(f"node capacitances {c_bp:g} and {c_lp:g} F must be positive")
    peak = amplitude(data, corner, loss, share, excess)
    gm_pct = 100 * drop(data, corner, "integrator", peak, ratio)

    rise = {}
    for curve in DOUBLETS:
        curve_c = capacitance(data, corner, curve)
        rise[curve] = float(effective_capacitance(curve_c, [peak])[0] - curve_c(0.0))
    bp = c_bp + rise["integrator"] + rise["loss"]
    lp = c_lp + rise["integrator"]
    cap_pct = 100 * (1 - math.sqrt(c_bp * c_lp / (bp * lp)))
    return {"amplitude": peak, "gm_pct": gm_pct, "cap_pct": cap_pct, "pct": gm_pct + cap_pct}


def offset_and_spread(shifts):
    """Count-target offset (mid-range of every shift) and each corner's greatest distance from it."""
    if not shifts or any(len(values) == 0 for values in shifts.values()):
        raise CompressionError("no shifts to compare")
    every = [value for values in shifts.values() for value in values]
    if not all(math.isfinite(value) for value in every):
        raise CompressionError("a shift is not a finite number")
    offset = (min(every) + max(every)) / 2
    return offset, {corner: max(abs(value - offset) for value in values) for corner, values in shifts.items()}


def choose_ratio(data, cases):
    """Candidate ratio whose worst spread over the corners is least, and the worst spread of each.

    cases maps each corner to (loss, share, unit, c_bp, c_lp); the excess runs
    over EXCESS times the unit.
    """
    if not cases:
        raise CompressionError("no corners to choose a ratio over")
    worst = {}
    for ratio in data["candidates"]:
        shifts = {}
        for corner, (loss, share, unit, c_bp, c_lp) in cases.items():
            shifts[corner] = [shift(data, corner, loss, share, fraction * unit, c_bp, c_lp, ratio)["pct"]
                              for fraction in EXCESS]
        worst[ratio] = max(offset_and_spread(shifts)[1].values())
    return min(worst, key=lambda ratio: (worst[ratio], ratio)), worst


# command

def summary(names, cells, results):
    """One line a corner: the Q pair's gm/ID, the design integrator and loss doublets."""
    own = next(cell["name"] for cell in cells if cell["curve"] == "integrator" and cell["drawn"])
    middle = int(np.argmin(np.abs(AMPLITUDES - 0.03)))
    lines = [f"{'corner':<8} {'qpair gm/ID':>11} {'int gm uS':>9} {'30 mV %':>8} {'60 mV %':>8} "
             f"{'loss gm uS':>10} {'60 mV %':>8} {'int cin fF':>10} {'80 mV fF':>8}"]
    for name, result in zip(names, results):
        curves = result["curves"]
        pair, integrator, loss = curves["qpair"], curves[own], curves["loss"]
        load = result["capacitance"]["integrator"]
        lines.append(
            f"{name:<8} {pair['gm'] / (cells[0]['tail'] / 2):>11.2f} {integrator['gm'] * 1e6:>9.2f} "
            f"{100 * integrator['drops'][middle]:>8.4f} {100 * integrator['drops'][-1]:>8.4f} "
            f"{loss['gm'] * 1e6:>10.2f} {100 * loss['drops'][-1]:>8.4f} {load[0] * 1e15:>10.2f} "
            f"{load[-1] * 1e15:>8.2f}"
        )
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog=GENERATOR,
        description="describing functions and input capacitance of the Q pair and the doublets, per corner",
    )
    parser.add_argument("--corners", nargs="+", metavar="NAME")
    parser.add_argument("--workers", type=int, default=1)
    parser.add_argument("--runs", default="build/run/compression")
    parser.add_argument("--sizes", default=str(design.DEFAULT))
    parser.add_argument("--limits", default=str(corners.LIMITS))
    parser.add_argument("--tables", default=str(tables.FOLDER))
    args = parser.parse_args(argv)

    started = time.monotonic()
    try:
        if args.workers < 1:
            raise CompressionError(f"--workers {args.workers} must be at least 1")
        every = corners.load(args.limits)
        chosen = corners.pick(every, args.corners) if args.corners else every
        sizes = design.load(args.sizes)
        folder = tables.destination(args.tables)
        cells, loads = cell_lists(sizes)
        names = list(chosen)
        found = measure(names, cells, loads, args.runs, workers=args.workers, limits=args.limits)
        results = [found[name] for name in names]
        describing_rows, capacitance_rows = table_rows(names, cells, loads, results)
        describing_depends, capacitance_depends = depends(sizes, chosen)
        folder.mkdir(parents=True, exist_ok=True)
        tables.write_all([
            (folder / DESCRIBING, GENERATOR, describing_depends, DESCRIBING_COLUMNS, describing_rows),
            (folder / CAPACITANCE, GENERATOR, capacitance_depends, CAPACITANCE_COLUMNS, capacitance_rows),
        ])
    except (CompressionError, spice.SpiceError, corners.CornerError, design.SizingError, pdk.KitError,
            tables.TableError, OSError) as error:
        print(f"compression: {error}", file=sys.stderr)
        return 2

    print(summary(names, cells, results))
    print(f"{len(names)} corners in {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
