"""noise: the output noise at the Q = 20 code, and the trnoise currents that stand in for it."""

import math

import numpy as np

from sulqa.bench import figures
from sulqa.bench.circuit import TARGET, BenchError, search_f
from sulqa.bench.qsweep import sweep_q

BAND = (1e6, 100e6)
POINTS = 400
STEP = 20e-9
SOURCES = {"bp": "inbp", "lp": "inlp"}
# instances of the biquad whose noise current leaves on LP; every other one drives BP
LP_CELLS = ("xw1", "xcmlp", "xflp")


def node(device):
    """bp or lp for a device of the .noise run, by the biquad instance it sits in."""
    parts = device.lower().split(".")
    if len(parts) < 3 or parts[1] != "xdut":
        raise BenchError(f"noise device {device!r} is not inside the biquad (xdut)")
    cell = parts[2]
    return "lp" if cell in LP_CELLS or cell.startswith("xclp") else "bp"


def output_density(noise, frequency=TARGET):
    """Output noise power density in V^2/Hz of the BP and of the LP devices at frequency."""
    grid = np.asarray(noise.frequency, dtype=float)
    if not grid[0] <= frequency <= grid[-1]:
        raise BenchError(f"{frequency / 1e6:g} MHz is outside the noise sweep "
                         f"({grid[0] / 1e6:g} to {grid[-1] / 1e6:g} MHz)")
    if not noise.devices:
        raise BenchError("the noise run holds no device contributions")
    power = {"bp": 0.0, "lp": 0.0}
    for device, density in noise.devices.items():
        power[node(device)] += float(np.interp(frequency, grid, np.asarray(density, dtype=float) ** 2))
    return power


def current_density(power, transfer):
    """Differential current density in A/sqrt(Hz) that gives power V^2/Hz through transfer ohms."""
    if isinstance(power, bool) or not isinstance(power, (int, float)) or not math.isfinite(power) or power < 0:
        raise BenchError(f"output noise power density must be a finite number from 0, not {power!r}")
    if isinstance(transfer, bool) or not isinstance(transfer, (int, float, complex)) \
            or not math.isfinite(abs(transfer)) or transfer == 0:
        raise BenchError(f"transimpedance must be a finite non-zero number, not {transfer!r}")
    return math.sqrt(power) / abs(transfer)


def amplitude(density, step=STEP, frequency=TARGET):
    """trnoise rms amplitude whose spectrum at frequency is density (one-sided, per sqrt(Hz)).

    trnoise draws a Gaussian sample of the amplitude every step and joins them by
    straight lines, so its one-sided spectrum is 2 A^2 step sinc(f step)^4.
    """
    for value, what in ((density, "noise density"), (step, "noise step"), (frequency, "frequency")):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BenchError(f"{what} must be a finite number, not {value!r}")
    if density < 0 or not step > 0 or not frequency > 0:
        raise BenchError(f"need density >= 0, step > 0 and frequency > 0, not {density!r}, {step!r}, {frequency!r}")
    # above half the sample rate the spectrum is an image of the one below
    if frequency * step >= 0.5:
        raise BenchError(f"a {step * 1e9:g} ns step samples too slowly for {frequency / 1e6:g} MHz")
    return density / math.sqrt(2 * step * float(np.sinc(frequency * step)) ** 4)


def transfer(biquad, name, frequency=TARGET):
    """BP's differential output for 1 A of the noise source name, the input drive off."""
    session = biquad.session
    session.alter("@vinp[acmag]", 0)
    session.alter("@vinn[acmag]", 0)
    session.alter(f"@{name}[acmag]", 1)
    try:
        return biquad.gain(frequency)
    finally:
        session.alter(f"@{name}[acmag]", 0)
        biquad.drive("differential")


def inject(biquad, amplitudes, step=STEP):
    """trnoise on the BP and LP sources at amplitudes (A rms by node), or off with zeros."""
    for key, name in SOURCES.items():
        value = amplitudes[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise BenchError(f"trnoise amplitude at {key} must be a finite number from 0, not {value!r}")
        size = step if value > 0 else 0
        biquad.session.command(f"alter @{name}[trnoise] = [ {value:.9g} {size:.9g} 0 0 ]")


def measure(biquad, band=BAND, points=POINTS):
    """The .noise run of the BP output at the codes set now, and the sized trnoise currents."""
    noise = biquad.session.noise("v(bpp,bpn)", "vinp", "dec", points, band[0], band[1], devices=True)
    power = output_density(noise)
    densities = {key: current_density(power[key], transfer(biquad, name)) for key, name in SOURCES.items()}
    amplitudes = {key: amplitude(value) for key, value in densities.items()}
    return noise, densities, amplitudes


def run(biquad):
    biquad.trim(0.0)
    biquad.drive("differential")
    biquad.set(q_code=0)
    f_code, _, _ = search_f(biquad)
    biquad.set(f_code=f_code)
    q20_code, q20 = figures.q_near20(sweep_q(biquad))
    biquad.set(q_code=q20_code)

    noise, densities, amplitudes = measure(biquad)
    return {
        "f_code": f_code,
        "q20_code": q20_code,
        "q_near20": q20,
        "noise_uv": noise.total * 1e6,
        "noise_bp_pa": densities["bp"] * 1e12,
        "noise_lp_pa": densities["lp"] * 1e12,
        "trnoise_bp_na": amplitudes["bp"] * 1e9,
        "trnoise_lp_na": amplitudes["lp"] * 1e9,
    }
