"""fsweep: f0 of every F code at the Q code nearest Q = 20."""

import math
import numbers

from sulqa import cells
from sulqa.bench import figures
from sulqa.bench.circuit import TARGET
from sulqa.bench.qsweep import sweep_q

Q_SEARCH_F_CODE = 64


def _f0s(values):
    """values as a list of at least one positive finite frequency."""
    if values is None or isinstance(values, (str, bytes)):
        raise figures.FigureError(f"f0 values must be a sequence of numbers, not {values!r}")
    try:
        values = list(values)
    except TypeError:
        raise figures.FigureError(f"f0 values must be a sequence of numbers, not {values!r}") from None
    if not values:
        raise figures.FigureError("no f0 values")
    for code, value in enumerate(values):
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise figures.FigureError(f"f0 of code {code} is not a finite number: {value!r}")
        if not value > 0:
            raise figures.FigureError(f"f0 of code {code} is not positive: {value!r}")
    return [float(value) for value in values]


def nearest_code(f0s, target=TARGET):
    """Code whose f0 lies nearest target, the lower code on a tie."""
    f0s = _f0s(f0s)
    return min(range(len(f0s)), key=lambda code: (abs(f0s[code] - target), code))


def f0_err_pct(f0s, target=TARGET):
    """Distance of the nearest f0 from target, in % of target."""
    f0s = _f0s(f0s)
    return abs(f0s[nearest_code(f0s, target)] / target - 1) * 100


def f_step_max_pct(f0s):
    """Largest f0 step between adjacent codes, in % of the lower f0 of the pair."""
    f0s = _f0s(f0s)
    if len(f0s) < 2:
        raise figures.FigureError("one f0 value, so there is no step")
    # A step is taken as a magnitude over the lower f0 whichever way it goes, so
    # a code that raises f0 (a dropped bit does) counts as much as one that lowers it.
    return max(abs(after - before) / min(before, after) * 100 for before, after in zip(f0s, f0s[1:]))


def sweep_f(biquad, codes=2 ** cells.F_BITS):
    """f0 of F codes 0 up, each fitted in a window about the previous code's f0."""
    biquad.set(f_code=0)
    f0s = [biquad.response().f0]
    for code in range(1, codes):
        biquad.set(f_code=code)
        f0s.append(biquad.response(centre=f0s[-1]).f0)
    return f0s


def sweep(biquad):
    """(Q = 20 code, f0 of every F code at it)."""
    biquad.trim(0.0)
    biquad.drive("differential")
    biquad.set(f_code=Q_SEARCH_F_CODE)
    q20_code, _ = figures.q_near20(sweep_q(biquad))
    biquad.set(q_code=q20_code)
    return q20_code, sweep_f(biquad)


def summary(q20_code, f0s):
    return {
        "f0_err_pct": f0_err_pct(f0s),
        "f_step_max_pct": f_step_max_pct(f0s),
        "f_code_nearest": nearest_code(f0s),
        "q20_code": q20_code,
        "f0_code0_mhz": f0s[0] / 1e6,
        "f0_code127_mhz": f0s[-1] / 1e6,
    }


def run(biquad):
    """Every figure of the bench, in printing order."""
    return summary(*sweep(biquad))
