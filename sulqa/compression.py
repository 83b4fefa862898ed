"""Large-signal compression of the integrator and Q-unit pairs, from DC sweeps in ngspice."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

import jinja2
import numpy as np
from scipy.interpolate import CubicSpline

from sulqa import design, netlist, pdk

# integrator input pair, the design budget's starting size (not yet in biquad.toml)
INTEGRATOR_PAIR = {"w": 4.0, "l": 1.0, "fingers": 1}

# tail currents, A
TAILS = {"integrator": 10e-6, "qunit": 60e-9}

# loss and Q unit, relative to gm_w
LOSS = 0.08
UNIT = 0.0085

# excess negative conductance at the first oscillating code: the start value, then a full unit
EXCESS = (0.005, UNIT)

PROCESS = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40, 27, 125)

# sweep of Vid, V
START = -0.3
STOP = 0.3
STEP = 0.5e-3

# describing-function amplitudes, V
AMPLITUDES = np.linspace(1e-3, 150e-3, 299)

# The spline and its monotonic check use only the samples within the largest amplitude plus
# this margin, because nothing farther out reaches the describing function.
MARGIN = 5e-3

PERIOD_POINTS = 4096


class CompressionError(RuntimeError):
    pass


def pair_table(sizes):
    try:
        qunit = dict(sizes["qunit"]["pair"])
    except KeyError:
        raise CompressionError("the sizing file has no qunit.pair") from None
    pairs = []
    for name, size in (("integrator", INTEGRATOR_PAIR), ("qunit", qunit)):
        pairs.append({"name": name, **size, "tail": TAILS[name]})
    return pairs


def sweep_points():
    return int(round((STOP - START) / STEP)) + 1


def label(process, temperature):
    return f"{process}_{temperature}"


# deck and run

def render(process, pairs, files, models):
    template = netlist.environment().get_template("pair_dc.sp.j2")
    return template.render(
        corner=process,
        models=models,
        temperatures=TEMPERATURES,
        sweep={"start": START, "stop": STOP, "step": STEP},
        pairs=pairs,
        files=files,
    )


def run_process(process, pairs, run_dir, models):
    files = {
        pair["name"]: {t: f"{pair['name']}_{label(process, t)}.dat" for t in TEMPERATURES}
        for pair in pairs
    }
    for names in files.values():
        for name in names.values():
            (run_dir / name).unlink(missing_ok=True)

    deck = run_dir / f"pair_dc_{process}.sp"
    deck.write_text(render(process, pairs, files, models))
    log = run_dir / f"pair_dc_{process}.log"
    with log.open("w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, stdout=out, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise CompressionError(f"ngspice exited with {result.returncode} on {deck}, see {log}")
    errors = [line for line in log.read_text().splitlines() if re.match(r"\s*error\b", line, re.I)]
    if errors:
        raise CompressionError(f"ngspice reported errors on {deck}: {errors[0].strip()}")

    return {name: {t: run_dir / files[name][t] for t in TEMPERATURES} for name in files}


# data

def read_sweep(path, name):
    """Vid and the differential drain current Ia - Ib from one wrdata file."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise CompressionError(f"cannot read {path}: {error.strerror}") from None

    expected = ["v-sweep", f"i(vd{name}p)", f"i(vd{name}n)"]
    if not lines or lines[0].lower().split() != expected:
        raise CompressionError(f"{path}: header is not {' '.join(expected)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise CompressionError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if len(values) != 3:
            raise CompressionError(f"{path}:{number}: {len(values)} columns, expected 3")
        rows.append(values)
    if len(rows) != sweep_points():
        raise CompressionError(f"{path}: {len(rows)} rows, expected {sweep_points()}")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise CompressionError(f"{path}: a value is not finite")
    vid = data[:, 0]
    if np.max(np.abs(vid - np.linspace(START, STOP, sweep_points()))) > STEP * 1e-3:
        raise CompressionError(f"{path}: the sweep column is not {START} to {STOP} V in {STEP} V steps")

    # ngspice reports the current into the source's positive node, the drain here
    return vid, data[:, 2] - data[:, 1], -(data[:, 1] + data[:, 2])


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


# describing function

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


def amplitude_at_drop(amplitudes, drops, target):
    """First amplitude where the drop reaches target, interpolated linearly."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    drops = np.asarray(drops, dtype=float)
    if not np.all(np.isfinite(drops)):
        raise CompressionError("a drop is not finite")
    past = np.flatnonzero(drops >= target)
    if past.size == 0:
        raise CompressionError(
            f"the drop never reaches {target:.4f} up to {amplitudes[-1] * 1e3:.1f} mV (largest {drops.max():.4f})"
        )
    index = past[0]
    if index == 0:
        raise CompressionError(f"the drop is already {drops[0]:.4f} at the first amplitude")
    a0, a1 = amplitudes[index - 1], amplitudes[index]
    d0, d1 = drops[index - 1], drops[index]
    return a0 + (target - d0) * (a1 - a0) / (d1 - d0)


# estimates

def square_law(amplitude, gm_over_id):
    overdrive = 2 / gm_over_id
    return 3 * amplitude**2 / (32 * overdrive**2)


def weak_inversion(amplitude, gm_over_id):
    """Compression of Itail tanh(v / 2nVt) with nVt = ID / gm."""
    scale = 2 / gm_over_id
    gain = describing_function(lambda v: np.tanh(v / scale), [amplitude])[0]
    return 1 - gain * scale


# corners

def analyse(curves):
    """One corner's row from its two (vid, idiff, tail) sweeps."""
    reach = AMPLITUDES[-1]
    measured = {}
    for name, (vid, current, tail_sum) in curves.items():
        spline = sampled_curve(vid, current, reach)
        gm = float(spline.derivative()(0.0))
        if gm <= 0:
            raise CompressionError(f"{name}: transconductance at Vid = 0 is {gm}")
        centre = int(np.argmin(np.abs(vid)))
        if abs(tail_sum[centre] / TAILS[name] - 1) > 0.01:
            raise CompressionError(f"{name}: drain currents sum to {tail_sum[centre]:.4g} A, not the tail")
        measured[name] = {"curve": spline, "gm": gm, "gm_over_id": gm / (TAILS[name] / 2)}

    qunit = measured["qunit"]
    drops = 1 - describing_function(qunit["curve"], AMPLITUDES) / qunit["gm"]

    integrator = measured["integrator"]
    row = {
        "gm_id_integrator": integrator["gm_over_id"],
        "gm_id_qunit": qunit["gm_over_id"],
        "cases": [],
    }
    for excess in EXCESS:
        amplitude = amplitude_at_drop(AMPLITUDES, drops, excess / (LOSS + excess))
        gain = describing_function(integrator["curve"], [amplitude])[0]
        row["cases"].append({
            "excess": excess,
            "amplitude": amplitude,
            "shift_pct": 100 * (1 - gain / integrator["gm"]),
            "square_pct": 100 * square_law(amplitude, integrator["gm_over_id"]),
            "tanh_pct": 100 * weak_inversion(amplitude, integrator["gm_over_id"]),
        })
    return row


def worst(rows, case):
    """Label of the row with the largest shift in one excess case."""
    if not rows:
        raise CompressionError("no corners to compare")
    return max(rows, key=lambda name: rows[name]["cases"][case]["shift_pct"])


# report

def table(rows):
    group = " " * 28 + "".join(f"  excess {excess:<27g}" for excess in EXCESS)
    head = f"{'corner':<9} {'gm/ID int':>9} {'gm/ID q':>8}" + "  A mV  shift %  sq %  tanh %" * len(EXCESS)
    lines = [group.rstrip(), head]
    for name, row in rows.items():
        line = f"{name:<9} {row['gm_id_integrator']:>9.2f} {row['gm_id_qunit']:>8.2f}"
        for case in row["cases"]:
            line += (
                f"  {case['amplitude'] * 1e3:>4.1f} {case['shift_pct']:>8.3f}"
                f" {case['square_pct']:>5.3f} {case['tanh_pct']:>7.3f}"
            )
        lines.append(line)
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m sulqa.compression",
        description="oscillation frequency shift from the compression of the integrator and Q-unit pairs",
    )
    parser.add_argument("--sizes", default=str(design.DEFAULT))
    parser.add_argument("--out", default="build/compression")
    parser.add_argument("--process", nargs="+", choices=PROCESS, default=list(PROCESS))
    args = parser.parse_args(argv)

    processes = ["tt"] + [p for p in args.process if p != "tt"]
    try:
        pairs = pair_table(design.load(args.sizes))
        models = pdk.spice_lib()
        run_dir = Path(args.out)
        run_dir.mkdir(parents=True, exist_ok=True)
        # single-threaded, since other benches share the machine
        (run_dir / ".spiceinit").write_text("set num_threads=1\n")

        rows = {}
        for process in processes:
            files = run_process(process, pairs, run_dir, models)
            for temperature in TEMPERATURES:
                curves = {name: read_sweep(files[name][temperature], name) for name in files}
                rows[label(process, temperature)] = analyse(curves)
    except (CompressionError, pdk.KitError, design.SizingError, jinja2.TemplateError, OSError) as error:
        print(f"compression: {error}", file=sys.stderr)
        return 2

    ordered = {"tt_27": rows["tt_27"], **{name: row for name, row in rows.items() if name != "tt_27"}}
    print(table(ordered))
    print()
    for case, excess in enumerate(EXCESS):
        target = excess / (LOSS + excess)
        name = worst(rows, case)
        print(f"excess {excess:g} (Q pair drop {100 * target:.2f} %)")
        print(f"shift_tt27_pct = {rows['tt_27']['cases'][case]['shift_pct']:.3f}")
        print(f"shift_max_pct = {rows[name]['cases'][case]['shift_pct']:.3f} at {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
