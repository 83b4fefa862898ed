"""Figures of the biquad's benches from fitted points, printed as name = number."""

import math
import numbers
import statistics
from dataclasses import dataclass

TRIM_SLACK = 0.01
Q_TARGET = 20


class FigureError(ValueError):
    pass


@dataclass(frozen=True)
class Point:
    code: int
    f0: float
    inverse_q: float


def _real(value, what):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise FigureError(f"{what} must be a real number, not {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise FigureError(f"{what} is not finite: {value!r}")
    return value


def _points(points):
    """points as a list, each a Point with finite figures, codes rising."""
    if points is None:
        raise FigureError("no points")
    try:
        points = list(points)
    except TypeError:
        raise FigureError(f"points must be a sequence of Point, not {points!r}") from None
    if not points:
        raise FigureError("no points")
    for point in points:
        if not isinstance(point, Point):
            raise FigureError(f"{point!r} is not a Point")
        if isinstance(point.code, bool) or not isinstance(point.code, numbers.Integral):
            raise FigureError(f"code {point.code!r} is not a whole number")
        _real(point.f0, f"f0 of code {point.code}")
        _real(point.inverse_q, f"1/Q of code {point.code}")
        if not point.f0 > 0:
            raise FigureError(f"f0 of code {point.code} is not positive: {point.f0!r}")
    codes = [point.code for point in points]
    if any(later <= earlier for earlier, later in zip(codes, codes[1:])):
        raise FigureError(f"codes must rise from point to point: {codes}")
    return points


def _consecutive(points):
    codes = [point.code for point in points]
    if codes != list(range(len(codes))):
        raise FigureError(f"codes must run 0, 1, 2, ... without a gap: {codes}")


def oscillating(points):
    """Index of the first point whose 1/Q is negative."""
    points = _points(points)
    for index, point in enumerate(points):
        if point.inverse_q < 0:
            return index
    raise FigureError(f"no code oscillates, the last is code {points[-1].code} with 1/Q = {points[-1].inverse_q:.6g}")


def q_near20(points):
    """(code, Q) of the stable code whose Q is nearest 20, the lower code on a tie."""
    points = _points(points)
    try:
        stable = points[:oscillating(points)]
    except FigureError:
        stable = points
    if not stable:
        raise FigureError(f"code {points[0].code}, the first, already oscillates")
    best = None
    for point in stable:
        q = math.inf if point.inverse_q == 0 else 1 / point.inverse_q
        distance = abs(q - Q_TARGET)
        if best is None or distance < best[0]:
            best = (distance, point.code, q)
    return best[1], best[2]


def steps(points):
    """Fall of 1/Q from each code to the next, from code 0 to the first oscillating code."""
    points = _points(points)
    _consecutive(points)
    last = oscillating(points)
    if last == 0:
        raise FigureError("code 0 already oscillates, so there is no step")
    return [points[index].inverse_q - points[index + 1].inverse_q for index in range(last)]


def _median(falls):
    if len(falls) < 2:
        raise FigureError(f"{len(falls)} step, at least two are needed")
    median = statistics.median(falls)
    if not median > 0:
        raise FigureError(f"median step {median:.6g} is not positive")
    return median


def step_ratio_min(points):
    """Least step over the median step."""
    falls = steps(points)
    return min(falls) / _median(falls)


def step_units(points):
    """Every step over the median step."""
    falls = steps(points)
    median = _median(falls)
    return [fall / median for fall in falls]


def osc_code_frac(points):
    """Code at which 1/Q crosses zero, linear between the last stable and the first oscillating code."""
    points = _points(points)
    index = oscillating(points)
    if index == 0:
        raise FigureError(f"code {points[0].code}, the first, already oscillates")
    stable, unstable = points[index - 1], points[index]
    share = stable.inverse_q / (stable.inverse_q - unstable.inverse_q)
    return stable.code + share * (unstable.code - stable.code)


def trim(inverse_qs, unit):
    """(falls, step_units) of 1/Q at rising trim points, unit the 1/Q of one step."""
    if inverse_qs is None:
        raise FigureError("no trim points")
    try:
        values = [_real(value, "trim 1/Q") for value in inverse_qs]
    except TypeError:
        raise FigureError(f"trim points must be a sequence of numbers, not {inverse_qs!r}") from None
    if len(values) < 3:
        raise FigureError(f"{len(values)} trim points, at least 3 are needed")
    unit = _real(unit, "trim unit")
    if not unit > 0:
        raise FigureError(f"trim unit must be positive, not {unit:.6g}")
    falls = all(earlier - later > TRIM_SLACK * unit for earlier, later in zip(values, values[1:]))
    return int(falls), (values[0] - values[-1]) / unit


def idd_ua(vdd_current, iref_current):
    """Supply current in uA, the VDD and reference currents taken as magnitudes."""
    return (abs(_real(vdd_current, "VDD current")) + abs(_real(iref_current, "reference current"))) * 1e6


def _gain(value, what):
    if isinstance(value, bool) or not isinstance(value, numbers.Complex):
        raise FigureError(f"{what} must be a number, not {value!r}")
    value = complex(value)
    if not (math.isfinite(value.real) and math.isfinite(value.imag)):
        raise FigureError(f"{what} is not finite: {value!r}")
    if value == 0:
        raise FigureError(f"{what} is zero")
    return value


def cmrr_db(differential_gain, common_gain):
    """20 log10 of the differential over the common-mode gain magnitude."""
    differential = _gain(differential_gain, "differential gain")
    common = _gain(common_gain, "common-mode gain")
    return 20 * math.log10(abs(differential) / abs(common))


def report(figures):
    """A line name = number for each figure, in order."""
    if figures is None or not hasattr(figures, "items"):
        raise FigureError(f"figures must map names to numbers, not {figures!r}")
    if not figures:
        raise FigureError("no figures")
    lines = []
    for name, value in figures.items():
        if not isinstance(name, str) or not name.isidentifier():
            raise FigureError(f"{name!r} is not a figure name")
        lines.append(f"{name} = {_real(value, name):.6g}")
    return lines
