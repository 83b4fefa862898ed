"""Operating points of the biquad's stacks, the Q unit's admittance, and the two-integrator loop check."""

import argparse
import math
import sys
import time
from pathlib import Path

import jinja2
import numpy as np

from sulqa import cells, compression, corners, design, netlist, pdk, spice
from sulqa.analysis import tables
from sulqa.analysis.tables import TableError

GENERATOR = "python3 -m sulqa.analysis.stacks"
HEADROOM = "headroom.csv"
QCELL = "qcell.csv"
LOOP = "loop.csv"
LOOP_COLUMNS = ("corner", "gm_w", "g_out", "inverse_q", "excess")
HEADROOM_COLUMNS = ("corner", "part", "device", "vds", "vdsat", "margin", "id", "ratio")
QCELL_COLUMNS = ("corner", "device", "g_side", "c_side", "gm_pair")
LOOP_KEY = ("corner",)
HEADROOM_KEY = ("corner", "part", "device")
QCELL_KEY = ("corner", "device")

HOLD = 0.9
FREQUENCY = 10.7e6
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"

DOUBLETS = ("integrator", "loss", "input")
PAIRS = ("qbase", "trim")
PARTS = DOUBLETS + ("qunit",) + PAIRS
SWITCHES = ("switch", "source_switch")

# instances of the Q unit, as its template names them
UNIT_DEVICES = {
    "pair_a": ("xmxa", NFET),
    "pair_b": ("xmxb", NFET),
    "switch": ("xmsw", NFET),
    "tail": ("xmt", NFET),
    "source_a": ("xmpa", PFET),
    "source_b": ("xmpb", PFET),
    "source_switch": ("xmpsw", PFET),
}

# loop check: tolerance on each formula, and the fit window about the peak
TOLERANCE = 0.10
# the loop of the excess-phase table: no loss resistor, and the devices' capacitance per side
OPEN = 1e12
LOOP_DEVICES = 93e-15
LOOP_SWEEP = {"points": 241, "start": 8e6, "stop": 14e6}
FIT_RESIDUAL = 0.01
NEAREST = 4


class StackError(RuntimeError):
    pass


# headroom deck

def fingered(table):
    """Devices of one part as finger width, length and count.

    A device goes to ngspice as m fingers of the finger width rather than with
    nf, because ngspice picks the kit's bin from the total W while the model
    works per finger, so an nf device runs outside its bin (a 0.84/2 pfet with
    nf=2 finds no operating point at 125 C).
    """
    return {device: {"w": pdk.to_nm(size["w"]) // size["fingers"] / 1000, "l": size["l"], "m": size["fingers"]}
            for device, size in table.items()}


def probes():
    """(part, device, instance path, model, bias entry of its reference or None) of every stack device."""
    found = []
    for part in DOUBLETS:
        found.append((part, "load", f"x{part}_load", PFET, None))
        found.append((part, "big", f"x{part}_big", NFET, None))
        found.append((part, "small", f"x{part}_small", NFET, None))
        found.append((part, "tail", f"x{part}_tail", NFET, part))
    for device, (instance, model) in UNIT_DEVICES.items():
        found.append(("qunit", device, f"xqunit.{instance}", model, "qunit" if device == "tail" else None))
    for part in PAIRS:
        for device in ("pair_a", "pair_b", "tail", "source_a", "source_b"):
            model = PFET if device.startswith("source") else NFET
            found.append((part, device, f"x{part}_{device}", model, part if device == "tail" else None))
    return found


def deck_settings(sizes, corner, models):
    """What every deck of this module takes: the corner, the models and the Q unit as the array holds it."""
    return {"models": models, "process": corner["process"], "temp": corner["temp"], "vdd": corner["vdd"],
            "hold": HOLD, "qunit": cells.render("qunit", sizes)}


def headroom_deck(sizes, name, corner, models):
    template = netlist.environment().get_template("stacks_op.sp.j2")
    bias = sizes["bias"]
    return template.render(
        corner=name,
        **deck_settings(sizes, corner, models),
        doublets=[{"name": part, "sizes": fingered(sizes[part]), "current": bias[part]} for part in DOUBLETS],
        unit={**fingered(sizes["qunit"]), "current": bias["qunit"]},
        pairs=[{"name": part, "sizes": fingered(sizes[part]), "current": bias[part]} for part in PAIRS],
        probes=[{"name": f"{part}_{device}", "path": path, "model": model}
                for part, device, path, model, _ in probes()],
    )


def headroom_rows(text, sizes, name, where="ngspice output"):
    names = [f"{part}_{device}_{parameter}" for part, device, *_ in probes()
             for parameter in ("vds", "vdsat", "id")]
    found = spice.figures(text, names, where)
    rows = []
    for part, device, _, _, reference in probes():
        vds = abs(found[f"{part}_{device}_vds"])
        vdsat = abs(found[f"{part}_{device}_vdsat"])
        current = abs(found[f"{part}_{device}_id"])
        ratio = current / (sizes["bias"][reference] * 1e-6) if reference else 1.0
        rows.append([name, part, device, vds, vdsat, vds - vdsat, current, ratio])
    return rows


# Q unit admittance deck

def qcell_deck(sizes, name, corner, models):
    template = netlist.environment().get_template("qunit_cap.sp.j2")
    return template.render(
        corner=name,
        **deck_settings(sizes, corner, models),
        unit=fingered(sizes["qunit"]),
        current=sizes["bias"]["qunit"],
        frequency=FREQUENCY,
    )


def qcell_rows(text, name, where="ngspice output"):
    found = spice.figures(text, ["gm_pair", "g_on", "c_on", "g_off", "c_off"], where)
    return [
        [name, "on", found["g_on"], found["c_on"], found["gm_pair"]],
        [name, "off", found["g_off"], found["c_off"], 0.0],
    ]


# what each table is made from

def headroom_depends(sizes, chosen):
    return {
        "corners": chosen,
        "hold": HOLD,
        "sizes": {part: sizes[part] for part in PARTS},
        "bias": {part: sizes["bias"][part] for part in PARTS},
    }


def qcell_depends(sizes, chosen):
    return {
        "corners": chosen,
        "hold": HOLD,
        "frequency": FREQUENCY,
        "sizes": {"qunit": sizes["qunit"]},
        "bias": {"qunit": sizes["bias"]["qunit"]},
    }


# generator

def loop_depends(sizes, chosen):
    return {
        "corners": chosen,
        "hold": HOLD,
        "sizes": {"integrator": sizes["integrator"], "qunit": sizes["qunit"]},
        "bias": {"integrator": sizes["bias"]["integrator"], "qunit": sizes["bias"]["qunit"]},
        "sweep": LOOP_SWEEP,
        "open": OPEN,
    }


def loop_capacitor(gm_w):
    """Floating capacitor that puts the loop near 10.7 MHz, less the devices' share."""
    return (gm_w / (2 * math.pi * FREQUENCY) - LOOP_DEVICES) / 2


def loop_row(sizes, name, corner, folder, gm_w):
    """Loss that the integrators' excess phase takes from the loop, relative to gm_w.

    The loop runs with no loss of its own, so its damping with the unit off is
    the output conductance of the two doublets less the excess-phase loss.
    """
    measured, formula = run_loop(sizes, corner, folder, loop_capacitor(gm_w), OPEN, LOOP_SWEEP)
    figures = formula["figures"]
    g_out = sum(figures[f"off_{stage}_{device}_gds"] for stage in STAGES for device in DOUBLET_DEVICES) / 2
    gm = formula["off"]["gm_w"]
    inverse_q = measured["off"]["inverse_q"]
    return [name, gm, g_out, inverse_q, g_out / gm - inverse_q]


def run_corner(sizes, name, corner, models, runs, gm_w):
    folder = spice.fresh(Path(runs) / name)
    text = spice.run(headroom_deck(sizes, name, corner, models), folder, "stacks_op")
    headroom = headroom_rows(text, sizes, name, f"{folder}/stacks_op.log")
    text = spice.run(qcell_deck(sizes, name, corner, models), folder, "qunit_cap")
    qcell = qcell_rows(text, name, f"{folder}/qunit_cap.log")
    loop = loop_row(sizes, name, corner, folder / "loop", gm_w)
    return headroom, qcell, loop


def generate(sizes, chosen, runs, workers=1, limits=corners.LIMITS):
    # the loop's capacitor follows each corner's gm_w, from the describing-function table
    shift = compression.load(sizes, limits)
    models = spice.models()
    gm_w = {name: compression.gm(shift, name, "integrator") for name in chosen}
    results = spice.each(lambda item: run_corner(sizes, item[0], item[1], models, runs, gm_w[item[0]]),
                         chosen.items(), workers)
    headroom = [row for rows, _, _ in results for row in rows]
    qcell = [row for _, rows, _ in results for row in rows]
    loop = [row for _, _, row in results]
    return headroom, qcell, loop


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="op points of the stacks and the Q unit's admittance")
    parser.add_argument("--sizes", default=str(design.DEFAULT))
    parser.add_argument("--corners", nargs="+", help="default: every corner of the limits")
    parser.add_argument("--workers", type=int, default=1)
    parser.add_argument("--runs", default="build/run/stacks")
    parser.add_argument("--out", default=str(tables.FOLDER))
    parser.add_argument("--limits", default=str(corners.LIMITS))
    args = parser.parse_args(argv)

    out = Path(args.out)
    paths = [out / HEADROOM, out / QCELL, out / LOOP]
    start = time.monotonic()
    try:
        if args.workers < 1:
            raise StackError(f"--workers must be at least 1, not {args.workers}")
        every = corners.load(args.limits)
        chosen = corners.pick(every, args.corners or list(every))
        sizes = design.load(args.sizes)
        tables.destination(out)
        stack_rows, cell_rows, loop_rows = generate(sizes, chosen, args.runs, args.workers, args.limits)
        out.mkdir(parents=True, exist_ok=True)
        tables.write_all([
            (paths[0], GENERATOR, headroom_depends(sizes, chosen), HEADROOM_COLUMNS, stack_rows),
            (paths[1], GENERATOR, qcell_depends(sizes, chosen), QCELL_COLUMNS, cell_rows),
            (paths[2], GENERATOR, loop_depends(sizes, chosen), LOOP_COLUMNS, loop_rows),
        ])
    except (StackError, corners.CornerError, design.SizingError, spice.SpiceError, pdk.KitError,
            TableError, compression.CompressionError, jinja2.TemplateError, OSError) as error:
        print(f"stacks: {error}", file=sys.stderr)
        return 2

    print(f"stacks: {len(chosen)} corners in {time.monotonic() - start:.1f} s")
    for name in chosen:
        rows = [dict(zip(HEADROOM_COLUMNS, row)) for row in stack_rows if row[0] == name]
        least = worst_margin(rows)
        mirrors = " ".join(f"{row['part']} {row['ratio']:.3f}" for row in rows if row["device"] == "tail")
        print(f"{name}: least margin {least['margin'] * 1e3:.1f} mV at {least['part']}.{least['device']}; "
              f"tail over reference {mirrors}")
    return 0


# readers

def load(sizes, folder=tables.FOLDER, limits=corners.LIMITS):
    """Both tables for the given sizes at every corner of the limits."""
    every = corners.load(limits)
    folder = Path(folder)
    headroom = tables.read(folder / HEADROOM, headroom_depends(sizes, every), HEADROOM_COLUMNS, HEADROOM_KEY)
    qcell = tables.read(folder / QCELL, qcell_depends(sizes, every), QCELL_COLUMNS, QCELL_KEY)
    loop = tables.read(folder / LOOP, loop_depends(sizes, every), LOOP_COLUMNS, LOOP_KEY)

    expected = [(part, device) for part, device, *_ in probes()]
    data = {"corners": list(every), "headroom": {}, "qcell": {}, "loop": {}}
    for name in every:
        rows = [row for row in headroom if row["corner"] == name]
        if [(row["part"], row["device"]) for row in rows] != expected:
            raise TableError(f"{folder / HEADROOM}: the rows of {name} are not the stacks' devices; run make tables")
        data["headroom"][name] = rows

        rows = {row["device"]: row for row in qcell if row["corner"] == name}
        if sorted(rows) != ["off", "on"] or len([row for row in qcell if row["corner"] == name]) != 2:
            raise TableError(f"{folder / QCELL}: {name} needs exactly one on and one off row; run make tables")
        data["qcell"][name] = rows

        rows = [row for row in loop if row["corner"] == name]
        if len(rows) != 1:
            raise TableError(f"{folder / LOOP}: {name} needs exactly one row; run make tables")
        data["loop"][name] = rows[0]

    for path, rows in ((folder / HEADROOM, headroom), (folder / QCELL, qcell), (folder / LOOP, loop)):
        strays = {row["corner"] for row in rows} - set(every)
        if strays:
            raise TableError(f"{path}: rows of corners the limits do not list: {', '.join(sorted(strays))}")
    return data


def checked(data, corner):
    if corner not in data["corners"]:
        raise corners.CornerError(f"unknown corner {corner}; the tables hold {', '.join(data['corners'])}")
    return corner


def headroom(data, corner):
    return [dict(row) for row in data["headroom"][checked(data, corner)]]


def saturated(rows):
    """Rows of the devices that must stay in saturation.

    The bit switches are meant to sit in triode with a few mV across them, so
    their margin is negative by design and they are left out.
    """
    return [row for row in rows if row["device"] not in SWITCHES]


def worst_margin(rows):
    """The row with the least margin among the saturated devices."""
    rows = saturated(rows)
    if not rows:
        raise StackError("no rows to compare")
    for row in rows:
        if not math.isfinite(row["margin"]):
            raise StackError(f"{row['part']}.{row['device']} at {row['corner']} has no margin: {row['margin']!r}")
    return min(rows, key=lambda row: row["margin"])


def failing(rows, least=0.0):
    """Rows of saturated devices whose margin is under least, in V."""
    return [row for row in saturated(rows) if not row["margin"] >= least]


def qcell(data, corner):
    rows = data["qcell"][checked(data, corner)]
    on, off = rows["on"], rows["off"]
    return {
        "on": {"g": on["g_side"], "c": on["c_side"], "gm": on["gm_pair"]},
        "off": {"g": off["g_side"], "c": off["c_side"]},
    }


def excess(data, corner):
    """Loss taken by the integrators' excess phase, relative to gm_w, from the loop table."""
    return data["loop"][checked(data, corner)]["excess"]


def unit_step(cell):
    """Change of the per-side admittance when the unit turns on."""
    return {"g": cell["on"]["g"] - cell["off"]["g"], "c": cell["on"]["c"] - cell["off"]["c"]}


# two-integrator loop

LOOP_PARAMETERS = ("gm", "gmbs", "gds", "cgg", "cgs", "cgd", "cdd", "cgso", "cgdo", "cgbo", "capbd")
STATES = ("on", "off")
STAGES = ("w1", "w2")

# the devices of a doublet, with the input each gate is on
DOUBLET_DEVICES = {"big_a": "plus", "small_a": "minus", "small_b": "plus", "big_b": "minus"}
PARTNERS = {"big_a": "small_a", "small_a": "big_a", "small_b": "big_b", "big_b": "small_b"}


def loop_probes():
    found = []
    for state in STATES:
        for stage in STAGES:
            for device in DOUBLET_DEVICES:
                found.append((f"{state}_{stage}_{device}", f"x{state}_{stage}_{device}", NFET))
        found.append((f"{state}_unit_pair", f"x{state}_unit.xmxa", NFET))
        found.append((f"{state}_unit_source", f"x{state}_unit.xmpa", PFET))
    return found


def loop_deck(sizes, corner, capacitor, resistor, sweep, response_file):
    template = netlist.environment().get_template("integrator_loop.sp.j2")
    return template.render(
        **deck_settings(sizes, corner, spice.models()),
        unit=fingered(sizes["qunit"]),
        unit_current=sizes["bias"]["qunit"],
        integrator=fingered(sizes["integrator"]),
        current=sizes["bias"]["integrator"],
        capacitor=capacitor,
        resistor=resistor,
        sweep=sweep,
        response_file=response_file,
        probes=[{"name": name, "path": path, "model": model} for name, path, model in loop_probes()],
        parameters=LOOP_PARAMETERS,
    )


def read_response(path):
    """Frequency and the complex BP response of each state, from wrdata columns."""
    expected = ["frequency"] + [f"bp_{state}" for state in STATES for _ in range(2)]
    try:
        values = spice.wrdata(path, expected, least=8)
    except spice.SpiceError as error:
        raise StackError(str(error)) from None
    frequency = values[:, 0]
    responses = {state: values[:, 1 + 2 * i] + 1j * values[:, 2 + 2 * i] for i, state in enumerate(STATES)}
    return frequency, responses


def fit_bandpass(frequency, response):
    """f0 and 1/Q of (b1 s + b0) / (s^2 + a1 s + a0) fitted by linear least squares about the peak.

    The fit takes the points within half the peak magnitude and the NEAREST
    points on each side of the peak. A peak on the end of the sweep or a
    residual over FIT_RESIDUAL of the peak fails, and a1 may take either sign.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != response.shape or len(frequency) < 8:
        raise StackError("the response needs matching frequency and value columns of at least 8 points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise StackError("the response has a value that is not finite")
    if np.any(np.diff(frequency) <= 0):
        raise StackError("the frequencies do not rise")

    magnitude = np.abs(response)
    peak = int(np.argmax(magnitude))
    if peak == 0 or peak == len(frequency) - 1 or magnitude[peak] <= 0:
        raise StackError("the response peaks on the end of the sweep")
    # A sharp peak leaves few points above half, so the nearest ones on each side are kept too.
    window = magnitude >= magnitude[peak] / 2
    window[max(peak - NEAREST, 0):peak + NEAREST + 1] = True

    # Frequencies are scaled by the peak's to keep the normal equations well conditioned.
    scale = frequency[peak]
    s = 1j * frequency[window] / scale
    h = response[window]
    columns = np.stack([-h * s, -h, s, np.ones_like(s)], axis=1)
    matrix = np.concatenate([columns.real, columns.imag])
    target = np.concatenate([(h * s**2).real, (h * s**2).imag])
    (a1, a0, b1, b0), *_ = np.linalg.lstsq(matrix, target, rcond=None)
    if not a0 > 0:
        raise StackError(f"the fitted a0 is {a0:.3g}, so the response has no resonance")

    fitted = (b1 * s + b0) / (s**2 + a1 * s + a0)
    residual = float(np.max(np.abs(fitted - h)) / magnitude[peak])
    if not residual <= FIT_RESIDUAL:
        raise StackError(f"the fit misses the response by {residual:.2%} of the peak")
    return {"f0": scale * math.sqrt(a0), "inverse_q": a1 / math.sqrt(a0), "residual": residual}


def pair_gm(plus, minus):
    """d(I_P - I_N)/dVid of one pair with an ideal tail, and how far its source follows the plus gate.

    The devices are unequal in a doublet, so the shared source moves with the
    input and the body effect counts.
    """
    conductance = lambda device: device["gm"] + device["gmbs"] + device["gds"]
    follow = (plus["gm"] - minus["gm"]) / (conductance(plus) + conductance(minus))
    return plus["gm"] - conductance(plus) * follow, follow


def gate_capacitance(device, follow):
    """Gate to ground with the source following by follow.

    ngspice gives cgg, cgs and cgd without the overlaps, and cgs and cgd as
    signed off-diagonal terms, so cgs is negated here.
    """
    total = device["cgg"] + device["cgso"] + device["cgdo"] + device["cgbo"]
    return total - follow * (-device["cgs"] + device["cgso"])


def drain_capacitance(device):
    return device["cdd"] + device["cgdo"] + device["capbd"]


def doublet(devices):
    """gm per half circuit, gate capacitance per side and drain capacitance per side of one doublet."""
    gm = 0.0
    gates = 0.0
    drains = 0.0
    for name, side in DOUBLET_DEVICES.items():
        if side != "plus":
            continue
        pair, follow = pair_gm(devices[name], devices[PARTNERS[name]])
        gm += pair
        gates += gate_capacitance(devices[name], follow)
        drains += drain_capacitance(devices[name])
    return {"gm": gm, "gate": gates, "drain": drains}


def unit_capacitance(pair, source):
    """Per side capacitance of one cross-coupled unit.

    Each gate-drain capacitance of the pair spans both nets, so it counts twice
    per side. It is counted once in the gate and drain terms and added once more here.
    """
    crossing = -pair["cgd"] + pair["cgdo"]
    return gate_capacitance(pair, 0.0) + drain_capacitance(pair) + 2 * crossing + drain_capacitance(source)


def loop_formula(figures, capacitor):
    """w0 of each state and the 1/Q step of one unit, from the op point of the loop."""
    device = lambda name: {parameter: figures[f"{name}_{parameter}"] for parameter in LOOP_PARAMETERS}
    found = {}
    for state in STATES:
        stages = {stage: doublet({name: device(f"{state}_{stage}_{name}") for name in DOUBLET_DEVICES})
                  for stage in STAGES}
        unit = unit_capacitance(device(f"{state}_unit_pair"), device(f"{state}_unit_source"))

        # BP carries the gates of w1, the drains of w2 and the unit; LP the rest
        bp = 2 * capacitor + stages["w1"]["gate"] + stages["w2"]["drain"] + unit
        lp = 2 * capacitor + stages["w2"]["gate"] + stages["w1"]["drain"]
        gm_w = math.sqrt(stages["w1"]["gm"] * stages["w2"]["gm"])
        found[state] = {"gm_w": gm_w, "c_bp": bp, "c_lp": lp, "f0": gm_w / math.sqrt(bp * lp) / (2 * math.pi)}
    found["gm_pair"] = figures["on_unit_pair_gm"]
    found["step"] = found["gm_pair"] / found["on"]["gm_w"]
    found["figures"] = figures
    return found


def run_loop(sizes, corner, folder, capacitor, resistor, sweep):
    """Measured and formula f0 and 1/Q step of the loop at one corner."""
    folder = Path(folder)
    response_file = "loop.dat"
    (folder / response_file).unlink(missing_ok=True)
    text = spice.run(loop_deck(sizes, corner, capacitor, resistor, sweep, response_file), folder, "integrator_loop")
    names = [f"{name}_{parameter}" for name, _, _ in loop_probes() for parameter in LOOP_PARAMETERS]
    figures = spice.figures(text, names, f"{folder}/integrator_loop.log")

    frequency, responses = read_response(folder / response_file)
    measured = {state: fit_bandpass(frequency, responses[state]) for state in STATES}
    measured["step"] = measured["off"]["inverse_q"] - measured["on"]["inverse_q"]
    return measured, loop_formula(figures, capacitor)


def agree(name, measured, formula, tolerance=TOLERANCE):
    """Fail unless measured is within tolerance of formula, both finite and positive."""
    for value in (measured, formula):
        if not (math.isfinite(value) and value > 0):
            raise StackError(f"{name}: {value!r} is not a finite positive figure")
    error = measured / formula - 1
    if not abs(error) <= tolerance:
        raise StackError(f"{name}: measured {measured:.5g} against formula {formula:.5g}, "
                         f"off by {error:+.1%}, more than {tolerance:.0%}")
    return error


if __name__ == "__main__":
    sys.exit(main())
