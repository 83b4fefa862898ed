"""msb: start-up of the oscillator with only Q4 set, from the AC damping and a transient started from noise."""

import math

import numpy as np

from sulqa.bench import noise
from sulqa.bench.circuit import BenchError

Q_CODE = 16
F_CODES = (0, 64, 127)
F_TRANSIENT = 64
MAX_STEP = 5e-9
GROWTH_TOLERANCE = 0.1

# The growth is read between FLOOR_MARGIN times the noise's own envelope and
# CEILING of the settled amplitude. The pair compresses well below the settled
# amplitude (the growth is 10 % down at a quarter of it), so the fit takes the
# van der Pol envelope A^2 = S^2 / (1 + C exp(-2 sigma t)). Runs started from a
# few uV at tt_27 and ss_m40 settled at 1.07 times S, so S is fixed at SATURATION
# of the settled amplitude.
FLOOR_MARGIN = 3
CEILING = 0.5
SATURATION = 0.93
LEAST_CYCLES = 6

# Noise moves a single run's growth by about 10 %, because the amplitude settles
# only 40 times above the noise, so the growth is the mean of REALIZATIONS runs.
# Each run after the first stops RUN_ON time constants after the first run's
# envelope passed the ceiling.
REALIZATIONS = 4
RUN_ON = 3

# the envelope holds steady when the mean of the last STEADY_CYCLES cycles is
# within STEADY_TOLERANCE of the mean of the STEADY_CYCLES before them
STEADY_CYCLES = 20
STEADY_TOLERANCE = 0.03
# it must stand this far above the noise, or the noise alone would pass
STEADY_OVER_NOISE = 10

# length: growth from the noise to VDD, SETTLE_NEPERS more for the envelope to
# settle, then two blocks of steady cycles; a run that is not steady yet runs
# again LONGER times as long, at most EXTENSIONS times
SETTLE_NEPERS = 6
LONGER = 1.5
EXTENSIONS = 2


def _series(time, wave):
    try:
        time = np.asarray(time, dtype=float)
        wave = np.asarray(wave, dtype=float)
    except (TypeError, ValueError) as error:
        raise BenchError(f"time and wave must be arrays of numbers: {error}") from None
    if time.ndim != 1 or time.shape != wave.shape:
        raise BenchError(f"time and wave must be one-dimensional and of one length, not {time.shape} and {wave.shape}")
    if time.size < 3:
        raise BenchError(f"{time.size} time points, at least 3 are needed")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(wave)):
        raise BenchError("a time or wave value is not finite")
    if np.any(np.diff(time) <= 0):
        raise BenchError("time points must rise")
    return time, wave


def _extreme(time, wave, index):
    """The vertex of the parabola through the extreme sample at index and its neighbours."""
    if index == 0 or index == len(wave) - 1:
        return float(wave[index])
    offsets = time[index - 1:index + 2] - time[index]
    a, b, c = np.polyfit(offsets, wave[index - 1:index + 2], 2)
    if a == 0 or not offsets[0] <= -b / (2 * a) <= offsets[2]:
        return float(wave[index])
    return float(c - b * b / (4 * a))


def envelope(time, wave):
    """(mid times, amplitudes) of each cycle between rising zero crossings, amplitude half the peak to peak."""
    time, wave = _series(time, wave)
    rising = np.nonzero((wave[:-1] < 0) & (wave[1:] >= 0))[0]
    crossings = time[rising] - wave[rising] * (time[rising + 1] - time[rising]) / (wave[rising + 1] - wave[rising])
    middles, amplitudes = [], []
    for first, last, start, stop in zip(rising, rising[1:], crossings, crossings[1:]):
        segment = slice(first + 1, last + 1)
        span = wave[segment]
        high = _extreme(time, wave, first + 1 + int(np.argmax(span)))
        low = _extreme(time, wave, first + 1 + int(np.argmin(span)))
        middles.append((start + stop) / 2)
        amplitudes.append((high - low) / 2)
    return np.array(middles), np.array(amplitudes)


def steady(amplitudes, cycles=STEADY_CYCLES, tolerance=STEADY_TOLERANCE):
    """The settled amplitude (mean of the last cycles) when the envelope holds steady, else None."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    if amplitudes.ndim != 1 or not np.all(np.isfinite(amplitudes)):
        raise BenchError("amplitudes must be a one-dimensional array of finite numbers")
    if amplitudes.size < 2 * cycles:
        return None
    last = float(np.mean(amplitudes[-cycles:]))
    before = float(np.mean(amplitudes[-2 * cycles:-cycles]))
    if not last > 0 or abs(last / before - 1) > tolerance:
        return None
    return last


def growth(middles, amplitudes, floor, settled, margin=FLOOR_MARGIN, ceiling=CEILING, least=LEAST_CYCLES):
    """Growth rate in 1/s of the envelope between margin times floor and ceiling times settled.

    The part ends at the first cycle above the upper bound and starts after the
    last cycle below the lower bound before it.
    """
    middles = np.asarray(middles, dtype=float)
    amplitudes = np.asarray(amplitudes, dtype=float)
    if middles.ndim != 1 or middles.shape != amplitudes.shape:
        raise BenchError("cycle times and amplitudes must be one-dimensional and of one length")
    if not np.all(np.isfinite(middles)) or not np.all(np.isfinite(amplitudes)):
        raise BenchError("a cycle time or amplitude is not finite")
    for value, what in ((floor, "noise floor"), (settled, "settled amplitude")):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise BenchError(f"{what} must be a positive finite number, not {value!r}")
    low, high = margin * floor, ceiling * settled
    if not low < high:
        raise BenchError(f"the settled amplitude ({settled:.4g}) is too near the noise ({floor:.4g}) "
                         "to read a growth between them")
    above = np.nonzero(amplitudes > high)[0]
    end = int(above[0]) if above.size else amplitudes.size
    below = np.nonzero(amplitudes[:end] < low)[0]
    start = int(below[-1]) + 1 if below.size else 0
    if end - start < least:
        raise BenchError(f"{end - start} cycles lie between {low:.4g} and {high:.4g}, at least {least} are needed "
                         "to fit the growth")
    part = amplitudes[start:end]
    linear = -0.5 * np.log((SATURATION * settled / part) ** 2 - 1)
    # the noise moves log A by about floor / A, so each cycle is weighted by A / floor
    slope, _ = np.polyfit(middles[start:end], linear, 1, w=part / floor)
    return float(slope)


def crossing(middles, amplitudes, level):
    """Time of the first cycle above level, None when none is."""
    above = np.nonzero(np.asarray(amplitudes) > level)[0]
    return float(middles[above[0]]) if above.size else None


def agreement(measured, predicted, tolerance=GROWTH_TOLERANCE):
    """measured over predicted growth; BenchError when they differ by more than tolerance."""
    for value, what in ((measured, "measured growth"), (predicted, "AC growth")):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BenchError(f"{what} must be a finite number, not {value!r}")
    if not predicted > 0:
        raise BenchError(f"the AC growth {predicted:.4g} /s is not positive, so there is nothing to compare")
    ratio = measured / predicted
    if abs(ratio - 1) > tolerance:
        raise BenchError(f"the envelope grows at {measured:.4g} /s, the AC damping predicts {predicted:.4g} /s "
                         f"(ratio {ratio:.4f}, more than {tolerance:.0%} apart)")
    return ratio


def length(rate, floor, vdd, period):
    """Transient length in s from the AC growth rate, the noise floor and the supply."""
    return (math.log(vdd / floor) + SETTLE_NEPERS) / rate + 2 * STEADY_CYCLES * period


def run(biquad):
    biquad.trim(0.0)
    biquad.drive("differential")
    biquad.set(q_code=Q_CODE)
    fits = {}
    for code in F_CODES:
        biquad.set(f_code=code)
        fits[code] = biquad.response()
    result = {f"damping_f{code}": fits[code].inverse_q for code in F_CODES}
    result.update(oscillates=0, amplitude_mv=0.0, growth_ratio=0.0, growth_spread=0.0, tran_us=0.0)

    # the transient only runs where AC predicts growth
    found = fits[F_TRANSIENT]
    rate = -found.a1 / 2
    if not rate > 0:
        return _ordered(result)
    biquad.set(f_code=F_TRANSIENT)
    measured, _, amplitudes = noise.measure(biquad)
    # .noise gives |H|^2, which is the same for the growing pole pair and its
    # stable mirror, so its total is the variance the noise starts the growth from
    floor = math.sqrt(2) * measured.total

    noise.inject(biquad, amplitudes)
    try:
        rates = start_up(biquad, rate, floor, 1 / found.f0, result)
    finally:
        noise.inject(biquad, {"bp": 0.0, "lp": 0.0})
    if rates:
        result["growth_ratio"] = agreement(float(np.mean(rates)), rate)
        result["growth_spread"] = (max(rates) - min(rates)) / rate
        result["oscillates"] = int(fits[0].inverse_q < 0 and fits[127].inverse_q < 0)
    return _ordered(result)


def start_up(biquad, rate, floor, period, result):
    """Growth rates of the runs from noise, none when the first never settles; fills tran_us and amplitude_mv."""
    stop = length(rate, floor, biquad.vdd, period)
    for run_index in range(EXTENSIONS + 1):
        if run_index:
            stop *= LONGER
        time, waves = biquad.session.tran(MAX_STEP, stop, ["bpp", "bpn"], max_step=MAX_STEP)
        middles, cycles = envelope(time, waves["bpp"] - waves["bpn"])
        settled = steady(cycles)
        if settled is not None and settled > STEADY_OVER_NOISE * floor:
            break
    result["tran_us"] = stop * 1e6
    if settled is None or not settled > STEADY_OVER_NOISE * floor:
        return []
    result["amplitude_mv"] = settled * 1e3

    # further runs from fresh noise, each long enough to pass the ceiling
    rates = [growth(middles, cycles, floor, settled)]
    passed = crossing(middles, cycles, CEILING * settled)
    if passed is None:
        raise BenchError("the settled run never passed the growth's ceiling")
    for _ in range(REALIZATIONS - 1):
        time, waves = biquad.session.tran(MAX_STEP, passed + RUN_ON / rate, ["bpp", "bpn"], max_step=MAX_STEP)
        rates.append(growth(*envelope(time, waves["bpp"] - waves["bpn"]), floor, settled))
    return rates


def _ordered(result):
    names = ("oscillates", "amplitude_mv", "damping_f0", "damping_f64", "damping_f127", "growth_ratio",
             "growth_spread", "tran_us")
    return {name: result[name] for name in names}
