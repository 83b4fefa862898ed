"""qsweep: Q per code at the F code nearest 10.7 MHz, the supply and CMRR at Q = 20, and the trim's step."""

import statistics

from sulqa.bench import figures
from sulqa.bench.circuit import TARGET, BenchError, search_f


def trim_points(vdd):
    """QTRIM at VSS, across the steering pair's range about VCM, and at VDD."""
    middle = vdd / 2
    return [0.0, middle - 0.05, middle, middle + 0.05, vdd]


def sweep_q(biquad, last=31):
    """Points from Q code 0 up to the first oscillating code."""
    points = []
    for code in range(last + 1):
        biquad.set(q_code=code)
        result = biquad.response()
        points.append(figures.Point(code, result.f0, result.inverse_q))
        if result.inverse_q < 0:
            return points
    raise BenchError(f"no Q code up to {last} oscillates; the last 1/Q is {points[-1].inverse_q:.4g}")


def f0_move_pct(points):
    """The largest f0 change of one Q code among the stable codes, as a share of the lower code's f0."""
    stable = points[:figures.oscillating(points)]
    if len(stable) < 2:
        raise BenchError("fewer than two stable Q codes to compare f0 over")
    return max(abs(after.f0 / before.f0 - 1) * 100 for before, after in zip(stable, stable[1:]))


def run(biquad):
    """Every figure of the bench, in printing order."""
    biquad.trim(0.0)
    biquad.drive("differential")
    biquad.set(q_code=0)
    f_code, found, _ = search_f(biquad)
    biquad.set(f_code=f_code)

    points = sweep_q(biquad)
    q20_code, q20 = figures.q_near20(points)
    steps = figures.steps(points)
    unit = statistics.median(steps)
    result = {
        "f_code": f_code,
        "f0_mhz": found.f0 / 1e6,
        "q20_code": q20_code,
        "q_near20": q20,
        "q_step_ratio_min": figures.step_ratio_min(points),
        "osc_code": figures.oscillating(points),
        "osc_code_frac": figures.osc_code_frac(points),
        "q_code_f0_move_max_pct": f0_move_pct(points),
    }
    for index, units in enumerate(figures.step_units(points), start=1):
        result[f"q_step_units_{index}"] = units

    # supply and CMRR at the Q = 20 code
    biquad.set(q_code=q20_code)
    vdd_current, iref_current = biquad.supply()
    result["idd_ua"] = figures.idd_ua(vdd_current, iref_current)
    differential = biquad.gain(TARGET)
    biquad.drive("common")
    common = biquad.gain(TARGET)
    biquad.drive("differential")
    result["cmrr_db"] = figures.cmrr_db(differential, common)

    # trim from VSS to VDD at the Q = 20 code
    inverse_qs = []
    for volts in trim_points(biquad.vdd):
        biquad.trim(volts)
        inverse_qs.append(biquad.response().inverse_q)
    biquad.trim(0.0)
    falls, step = figures.trim(inverse_qs, unit)
    result["trim_falls"] = falls
    result["trim_step_units"] = step
    return result
