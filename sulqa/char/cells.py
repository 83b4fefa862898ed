"""Transconductors, common-mode feedback and bias cell of the biquad at every corner, from their own subcircuits."""

import argparse
import math
import sys
import time
from pathlib import Path

import jinja2
import numpy as np

from sulqa import cells, compression, corners, design, pdk, spice
from sulqa.analysis import budgets, gmid, model, stacks, tables
from sulqa.analysis.tables import TableError
from sulqa.char import shift

GENERATOR = "python3 -m sulqa.char.cells"
FOLDER = Path(__file__).resolve().parent / "tables"
OTA = "ota.csv"
HEADROOM = "headroom.csv"
CMFB = "cmfb.csv"
CURRENTS = "currents.csv"
OTA_COLUMNS = ("corner", "part", "gm_low", "gm_rf", "phase_rf", "gout_low", "gout_rf")
HEADROOM_COLUMNS = ("corner", "part", "device", "units", "f_code", "vds", "vdsat", "margin")
CMFB_COLUMNS = ("corner", "part", "units", "f_code", "cm", "loop_gain", "unity", "phase_margin")
CURRENTS_COLUMNS = ("corner", "part", "current", "design", "ratio")
# columns that tell the rows of each table apart
KEYS = {OTA: ("corner", "part"), HEADROOM: ("corner", "part"), CMFB: ("corner", "part", "units", "f_code"),
        CURRENTS: ("corner", "part")}

# limits: the sizing budget's headroom, and our own on the nodes' common mode and loop
HEADROOM_LIMIT = budgets.LIMITS["headroom"]
CM_TARGET = 0.9
CM_LIMIT = 0.05
PHASE_MARGIN_LIMIT = 60.0

# testbench
REFERENCE_SUPPLY = 1.8
INPUT_CM = 0.9
LOAD = 20e-15
SHORT = 1.0
FREQUENCIES = {"low": 1e3, "rf": 10.7e6}
SWEEP = {"per_decade": 10, "start": 10, "stop": 1e10}
UNITS = budgets.Q_CODES - 1
FUNITS = budgets.F_CODES - 1

# transconductor parts, the instance that stands for each and the bias lines it takes
PARTS = {
    "integrator": {"name": "gm_w1", "hold": "cmfb", "common": "NODE_CM", "nb": "NB_I", "pb": "PB_I"},
    "loss": {"name": "gm_q", "hold": "cmfb", "common": "NODE_CM", "nb": "NB_L", "pb": "PB_L"},
    "input": {"name": "gm_in", "hold": "source", "common": "INPUT_CM", "nb": "NB_N", "pb": "PB_N"},
}
OTA_FIGURES = ("gm_low", "phase_low", "gm_rf", "phase_rf", "gout_low", "gout_rf")

# instances of the biquad deck: cell name, subcircuit
INSTANCES = {
    "gm_in": ("xin", "gm_in"),
    "gm_w1": ("xw1", "gm_w1"),
    "gm_w2": ("xw2", "gm_w2"),
    "gm_q": ("xq", "gm_q"),
    "cmfb_bp": ("xcbp", "cmfb"),
    "cmfb_lp": ("xclp", "cmfb"),
    "qbase": ("xbase", "qbase"),
    "qunit": ("xu_on", "qunit"),
    "bias": ("xbias", "bias"),
}

# devices that are not meant to be saturated: the Q unit's bit switches sit in triode
EXEMPT = {
    ("qunit", "Msw"): "switch",
    ("qunit", "Mpsw"): "switch",
}

NODES = ("bp", "lp")
# the most the two nets of a node may sit apart at a balanced op point, V
BALANCE = 0.01


class CharError(RuntimeError):
    pass


# The Q bank off and at the Q = 20 code of the hand analysis, each with the F
# bank at code 0 and code 127. With more units on, the filter oscillates and its
# DC point latches, which says nothing about the common-mode loop.
BANKS = ("off", "q20")
CASES = [(bank, code) for bank in BANKS for code in (0, FUNITS)]


def case(bank, code, vdd, units):
    # an F unit is on with its centre tap at VSS
    if bank not in BANKS:
        raise CharError(f"no Q-bank case {bank!r}")
    count = 0 if bank == "off" else units
    return {"name": f"{bank}_f{code}", "units": count, "f_code": code, "tap": 0.0 if code else vdd}


# devices of the subcircuits

def devices(library, subckt):
    """(device, model, drain, gate, source) of every device of subckt that is not a dummy.

    A dummy has drain, gate and source on one net.
    """
    found = None
    for line in library.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == subckt:
            found = []
        elif words[0].lower() == ".ends" and found is not None:
            return found
        elif found is not None and words[0][0] in "Xx":
            if len(words) < 6:
                raise CharError(f"{subckt}: cannot read device line {line.strip()!r}")
            name, drain, gate, source, _, model = words[:6]
            if drain == gate == source:
                continue
            found.append((name[1:], model, drain, gate, source))
    raise CharError(f"no subcircuit {subckt} in the library")


def role(cell, device, drain, gate):
    if (cell, device) in EXEMPT:
        return EXEMPT[(cell, device)]
    if drain == gate:
        return "diode"
    return "saturated"


def probes(library):
    """Every non-dummy device of the cells that the headroom covers, with its path in the biquad deck."""
    found = []
    for cell, (instance, subckt) in INSTANCES.items():
        for device, model, drain, gate, _ in devices(library, subckt):
            found.append({
                "cell": cell, "device": device, "role": role(cell, device, drain, gate),
                "name": f"{instance}_{device}".lower(), "path": f"{instance}.x{device}".lower(), "model": model,
            })
    return found


# design currents of the bias branches, in A

def branches(sizes):
    """(branch, device probe name, design current) of every bias line, the master and each cell's tail."""
    bias = sizes["bias"]
    amps = 1e-6
    found = [("PREF", "xbias_mmaster", bias["iref"] * amps)]
    found += [(line["name"], f"xbias_mleg_{line['name'].lower()}", line["current"] * amps)
              for line in cells.lines(sizes)]
    found.append(("PB", "xbias_mrep", bias["qunit"] * amps))
    for cell in ("gm_w1", "gm_w2", "gm_q", "gm_in"):
        part = cells.OTAS[cell]
        found.append((f"{cell} tail", f"{INSTANCES[cell][0]}_mta", bias[part] * amps))
    for node in NODES:
        found.append((f"cmfb_{node} tail", f"{INSTANCES['cmfb_' + node][0]}_mtp", bias["cmfb"] / 2 * amps))
    found += [("qbase tail", "xbase_mt", bias["qbase"] * amps), ("qunit tail", UNIT_TAIL, bias["qunit"] * amps)]
    return found


# Middlebrook's double injection

def loop_gain(voltage_x, voltage_y, current):
    """Loop gain from a voltage and a current injection at one break of the control line.

    The voltage run gives Tv = -v(x)/v(y) across the series source, and the
    current run, injected at the diode side x, gives Ti as the current into
    the diode side over the current into the load side y. T is then
    (Tv Ti - 1)/(Tv + Ti + 2), written here over the load-side current so that
    gates drawing no current leave T = Tv rather than a division by zero.
    """
    voltage_x, voltage_y, current = (np.asarray(value, dtype=complex) for value in (voltage_x, voltage_y, current))
    t_v = -voltage_x / voltage_y
    # i(vbreak) runs from the load side through the source to the diode side
    into_load = -current
    return (t_v * (1 - into_load) - into_load) / (1 + into_load * (1 + t_v))


def margins(frequency, gain):
    """DC loop gain, unity-gain frequency and least phase margin over every unity crossing."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != gain.shape or len(frequency) < 8:
        raise CharError("the loop gain needs matching frequency and value columns of at least 8 points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))):
        raise CharError("the loop gain has a value that is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise CharError("the frequencies do not rise from above zero")

    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if not abs(phase[0]) < 45:
        raise CharError(f"the loop gain has a phase of {phase[0]:.1f} deg at {frequency[0]:g} Hz, "
                        "so the loop is not negative feedback there")
    if not magnitude[0] > 1:
        raise CharError(f"the loop gain is {magnitude[0]:.3g} at {frequency[0]:g} Hz, under unity; "
                        "the phase margin is undecided")
    if not magnitude[-1] < 1:
        raise CharError(f"the loop gain is still {magnitude[-1]:.3g} at {frequency[-1]:g} Hz; "
                        "the phase margin is undecided")

    crossings = []
    for k in range(len(frequency) - 1):
        if (magnitude[k] >= 1) != (magnitude[k + 1] >= 1):
            # interpolate on log frequency and log magnitude
            share = math.log(magnitude[k]) / (math.log(magnitude[k]) - math.log(magnitude[k + 1]))
            unity = math.exp(math.log(frequency[k]) + share * math.log(frequency[k + 1] / frequency[k]))
            crossings.append((unity, 180 + phase[k] + share * (phase[k + 1] - phase[k])))
    return {"loop_gain": float(magnitude[0]), "unity": crossings[0][0],
            "phase_margin": min(margin for _, margin in crossings)}


def read_columns(path, names):
    """Frequency and one complex column per name, from a wrdata file with vector names."""
    expected = ["frequency"] + [name for name in names for _ in range(2)]
    try:
        values = spice.wrdata(path, expected, least=8)
    except spice.SpiceError as error:
        raise CharError(str(error)) from None
    return values[:, 0], [values[:, 1 + 2 * i] + 1j * values[:, 2 + 2 * i] for i in range(len(names))]


def node_loop(folder, node):
    """DC loop gain, unity-gain frequency and phase margin of one node's common-mode loop."""
    line = f"CMC_{node.upper()}"
    frequency, (voltage_x, voltage_y) = read_columns(Path(folder) / f"{node}_voltage.dat",
                                                     [f"v({line})", f"v({line}_LOAD)"])
    check, (current,) = read_columns(Path(folder) / f"{node}_current.dat", [f"i(vbreak_{node})"])
    if len(check) != len(frequency) or not np.allclose(check, frequency, rtol=1e-9):
        raise CharError(f"{folder}: the voltage and current runs of {node} have different frequencies")
    try:
        return margins(frequency, loop_gain(voltage_x, voltage_y, current))
    except CharError as error:
        raise CharError(f"{folder}: {node} loop: {error}") from None


# readers of the logs

def read_ota(text, where="ngspice output"):
    names = [f"{part['name']}_{figure}" for part in PARTS.values() for figure in OTA_FIGURES]
    found = spice.figures(text, names, where)
    result = {}
    for part, entry in PARTS.items():
        figures = {figure: found[f"{entry['name']}_{figure}"] for figure in OTA_FIGURES}
        if not figures["gm_low"] > 0:
            raise CharError(f"{where}: {entry['name']} has no transconductance")
        result[part] = figures
    return result


def read_biquad(text, folder, this, probe_list):
    """Headroom of every probed device, the nodes' common mode and both loops, of one case."""
    where = f"{Path(folder) / 'cmfb_loop.log'}"
    names = ["vcm"] + [f"{kind}_{node}" for kind in ("cm", "dm") for node in NODES]
    names += [f"{probe['name']}_{parameter}" for probe in probe_list for parameter in ("vds", "vdsat", "id")]
    found = spice.figures(text, names, where)
    for node in NODES:
        if not abs(found[f"dm_{node}"]) <= BALANCE:
            raise CharError(f"{where}: {node} sits {found[f'dm_{node}']:.3g} V apart at the op point, "
                            "a latched state rather than the balanced one")
    devices = []
    for probe in probe_list:
        vds = abs(found[f"{probe['name']}_vds"])
        vdsat = abs(found[f"{probe['name']}_vdsat"])
        devices.append({**probe, "vds": vds, "vdsat": vdsat, "margin": vds - vdsat,
                        "id": abs(found[f"{probe['name']}_id"])})
    nodes = {node: {"cm": found[f"cm_{node}"], **node_loop(folder, node)} for node in NODES}
    return {"case": this, "vcm": found["vcm"], "devices": devices, "nodes": nodes}


# decks

def mim_nodes(sizes):
    found = []
    for node in NODES:
        width, length, count = gmid.plates(sizes["mim"][node])
        found.append({"name": node.upper(), "w": width, "l": length, "plates": count})
    return found


def bench(sizes):
    return {"library": cells.library(sizes), "reference_supply": REFERENCE_SUPPLY, "iref": sizes["bias"]["iref"],
            "input_cm": INPUT_CM}


def run_otas(sizes, chosen, runs, workers, limits=corners.LIMITS):
    context = {**bench(sizes), "otas": list(PARTS.values()), "short": SHORT, "frequencies": FREQUENCIES}
    return spice.sweep("ota_char.sp.j2", list(chosen), Path(runs) / "ota",
                       lambda text, folder: read_ota(text, f"{folder}/ota_char.log"),
                       context=context, workers=workers, limits=limits, errors=(CharError,))


def run_biquad(sizes, chosen, runs, workers, codes, limits=corners.LIMITS):
    """Every case at every corner, keyed by corner and then by case name; codes holds each corner's Q = 20 code."""
    common = bench(sizes)
    probe_list = probes(common["library"])
    results = {name: {} for name in chosen}
    for bank, code in CASES:
        def context(name, corner):
            this = case(bank, code, corner["vdd"], codes[name])
            return {**common, "case": this, "units": UNITS, "funits": FUNITS, "mim": mim_nodes(sizes),
                    "load": LOAD, "sweep": SWEEP, "probes": selected(probe_list, this)}

        def read(text, folder):
            name = Path(folder).name
            this = case(bank, code, chosen[name]["vdd"], codes[name])
            return read_biquad(text, folder, this, selected(probe_list, this))

        label = case(bank, code, 0.0, 0)["name"]
        found = spice.sweep("cmfb_loop.sp.j2", list(chosen), Path(runs) / "cmfb" / label, read,
                            context=context, workers=workers, limits=limits, errors=(CharError,),
                            nodeset=lambda name, corner: cells.loop_nodeset(corner["vdd"]))
        for name, result in found.items():
            results[name][label] = result
    return results


def selected(probe_list, this):
    """The probes of a case; the probed Q unit is left out while the bank is off."""
    return [probe for probe in probe_list if this["units"] or probe["cell"] != "qunit"]


# rows of the tables

def ota_rows(found):
    return [[name, part, figures["gm_low"], figures["gm_rf"], figures["phase_rf"], figures["gout_low"],
             figures["gout_rf"]] for name, parts in found.items() for part, figures in parts.items()]


def least(devices):
    """The device of least margin among those that must be saturated."""
    chosen = [device for device in devices if device["role"] == "saturated"]
    if not chosen:
        raise CharError("no saturated devices to compare")
    for device in chosen:
        if not math.isfinite(device["margin"]):
            raise CharError(f"{device['cell']}.{device['device']} has no margin: {device['margin']!r}")
    return min(chosen, key=lambda device: device["margin"])


def headroom_rows(found, names=tuple(INSTANCES)):
    rows = []
    for name, by_case in found.items():
        for cell in names:
            candidates = []
            for result in by_case.values():
                for device in result["devices"]:
                    if device["cell"] == cell:
                        candidates.append({**device, "case": result["case"]})
            if not candidates:
                raise CharError(f"{name}: no devices of {cell} were probed")
            worst = least(candidates)
            rows.append([name, cell, worst["device"], worst["case"]["units"], worst["case"]["f_code"],
                         worst["vds"], worst["vdsat"], worst["margin"]])
    return rows


def cmfb_rows(found):
    rows = []
    for name, by_case in found.items():
        for result in by_case.values():
            for node in NODES:
                figures = result["nodes"][node]
                rows.append([name, node, result["case"]["units"], result["case"]["f_code"], figures["cm"],
                             figures["loop_gain"], figures["unity"], figures["phase_margin"]])
    return rows


BIAS_CASE = f"q20_f{FUNITS}"
UNIT_TAIL = "xu_on_mt"


def current_rows(found, sizes):
    rows = []
    for name, by_case in found.items():
        if BIAS_CASE not in by_case:
            raise CharError(f"{name}: no {BIAS_CASE} run to read the bias currents from")
        this = by_case[BIAS_CASE]
        currents = {device["name"]: device["id"] for device in this["devices"]}
        for branch, probe, design_current in branches(sizes):
            if probe not in currents:
                raise CharError(f"{name}: no current of {probe}")
            current = currents[probe]
            if probe == UNIT_TAIL:
                # the units on are one instance multiplied by their count
                current /= this["case"]["units"]
            rows.append([name, branch, current, design_current, current / design_current])
    return rows


# checks

def failures(headroom, cmfb):
    """Every limit missed, as lines of text."""
    found = []
    for row in (dict(zip(HEADROOM_COLUMNS, row)) for row in headroom):
        if not row["margin"] >= HEADROOM_LIMIT:
            found.append(f"{row['corner']}: {row['part']}.{row['device']} headroom {row['margin'] * 1e3:.1f} mV "
                         f"under {HEADROOM_LIMIT * 1e3:.0f} mV")
    for row in (dict(zip(CMFB_COLUMNS, row)) for row in cmfb):
        where = f"Q units {row['units']:.0f}, F code {row['f_code']:.0f}"
        error = abs(row["cm"] - CM_TARGET)
        if not error <= CM_LIMIT:
            found.append(f"{row['corner']}: {row['part']} common mode {row['cm']:.4f} V is {error * 1e3:.1f} mV "
                         f"from {CM_TARGET} V, over {CM_LIMIT * 1e3:.0f} mV ({where})")
        if not row["phase_margin"] >= PHASE_MARGIN_LIMIT:
            found.append(f"{row['corner']}: {row['part']} phase margin {row['phase_margin']:.1f} deg "
                         f"under {PHASE_MARGIN_LIMIT:.0f} deg ({where})")
    return found


def extreme(rows, column, pick=min, key=None):
    """The row of least (or greatest) value of column, or of key(row) when given."""
    if not rows:
        raise CharError(f"no rows to compare on {column}")
    measure = key or (lambda row: row[column])
    for row in rows:
        if not math.isfinite(measure(row)):
            raise CharError(f"{row['corner']}: {column} is not finite")
    return pick(rows, key=measure)


# hand analysis

def hand(sizes, folder, chosen, limits=corners.LIMITS):
    """gm of each part and the Q = 20 code per corner, as the hand analysis has them."""
    data = model.load(sizes, limits, folder)
    gm, codes = {}, {}
    for name in chosen:
        figures = model.corner_figures(data, sizes, name)
        gm[name] = {part: figures["parts"][part]["gm"] for part in PARTS}
        codes[name] = budgets.q20_code(figures)
    return gm, codes


# tables

def depends(sizes, chosen):
    return {"corners": chosen, "sizes": sizes, "reference_supply": REFERENCE_SUPPLY, "input_cm": INPUT_CM,
            "load": LOAD, "frequencies": FREQUENCIES, "sweep": SWEEP}


def paths(folder):
    return [Path(folder) / name for name in (OTA, HEADROOM, CMFB, CURRENTS)]


def load(sizes, folder=FOLDER, limits=corners.LIMITS):
    """The four tables, refused if missing, garbled, made from other sizes or short of a corner."""
    every = corners.load(limits)
    made_from = depends(sizes, every)
    data = {}
    for path, columns in zip(paths(folder), (OTA_COLUMNS, HEADROOM_COLUMNS, CMFB_COLUMNS, CURRENTS_COLUMNS)):
        rows = tables.read(path, made_from, columns, KEYS[path.name])
        missing = [name for name in every if not any(row["corner"] == name for row in rows)]
        if missing:
            raise TableError(f"{path}: no rows of {', '.join(missing)}")
        data[path.name] = rows
    return data


# report

def summary(chosen, ota, headroom, cmfb, currents, hand, reason):
    lines = ["transconductors: gm (uS) at 1 kHz and 10.7 MHz, phase (deg), gout per side (nS), gm over the hand analysis"]
    lines.append(f"{'corner':<8} {'part':<11} {'gm lf':>7} {'gm rf':>7} {'phase':>6} {'gout lf':>8} {'gout rf':>8} {'ratio':>6}")
    for row in (dict(zip(OTA_COLUMNS, row)) for row in ota):
        ratio = f"{row['gm_low'] / hand[row['corner']][row['part']]:6.3f}" if hand else f"{'-':>6}"
        lines.append(f"{row['corner']:<8} {row['part']:<11} {row['gm_low'] * 1e6:7.2f} {row['gm_rf'] * 1e6:7.2f} "
                     f"{row['phase_rf']:6.2f} {row['gout_low'] * 1e9:8.1f} {row['gout_rf'] * 1e9:8.1f} {ratio}")
    if not hand:
        lines.append(f"gm not compared with the hand analysis: {reason}")

    lines.append("")
    lines.append(f"headroom: least Vds - Vdsat of each cell's saturated devices (mV), limit {HEADROOM_LIMIT * 1e3:.0f} mV")
    cells_order = list(INSTANCES)
    lines.append(f"{'corner':<8} " + " ".join(f"{cell:>8}" for cell in cells_order) + "  least")
    for name in chosen:
        rows = {row[1]: dict(zip(HEADROOM_COLUMNS, row)) for row in headroom if row[0] == name}
        worst = min(rows.values(), key=lambda row: row["margin"])
        lines.append(f"{name:<8} " + " ".join(f"{rows[cell]['margin'] * 1e3:8.1f}" for cell in cells_order)
                     + f"  {worst['part']}.{worst['device']}")

    lines.append("")
    lines.append(f"common-mode loops: worst case of the Q bank off or at the Q = 20 code and F code 0/{FUNITS}; "
                 f"limits |cm - {CM_TARGET}| <= {CM_LIMIT * 1e3:.0f} mV, phase margin >= {PHASE_MARGIN_LIMIT:.0f} deg")
    lines.append(f"{'corner':<8} {'node':<4} {'cm err mV':>9} {'T(10 Hz)':>9} {'fu MHz':>7} {'PM deg':>7}  case of least PM")
    for name in chosen:
        for node in NODES:
            rows = [dict(zip(CMFB_COLUMNS, row)) for row in cmfb if row[0] == name and row[1] == node]
            error = extreme(rows, "cm", max, key=lambda row: abs(row["cm"] - CM_TARGET))
            gain = extreme(rows, "loop_gain")
            unity = extreme(rows, "unity", max)
            margin = extreme(rows, "phase_margin")
            lines.append(f"{name:<8} {node:<4} {abs(error['cm'] - CM_TARGET) * 1e3:9.1f} {gain['loop_gain']:9.1f} "
                         f"{unity['unity'] / 1e6:7.2f} {margin['phase_margin']:7.1f}  "
                         f"Q units {margin['units']:.0f}, F code {margin['f_code']:.0f}")

    lines.append("")
    lines.append("bias branches: measured current over the sizing file's, least and greatest over corners")
    for branch in dict.fromkeys(row[1] for row in currents):
        rows = [dict(zip(CURRENTS_COLUMNS, row)) for row in currents if row[1] == branch]
        low = extreme(rows, "ratio")
        high = extreme(rows, "ratio", max)
        lines.append(f"{branch:<14} {rows[0]['design'] * 1e9:8.1f} nA  {low['ratio']:.3f} at {low['corner']}, "
                     f"{high['ratio']:.3f} at {high['corner']}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="characterise the transconductors, CMFB and bias cell")
    parser.add_argument("--sizes", default=str(design.DEFAULT))
    parser.add_argument("--corners", nargs="+", metavar="NAME", help="default: every corner of the limits")
    parser.add_argument("--workers", type=int, default=1)
    parser.add_argument("--runs", default="build/run/char/cells")
    parser.add_argument("--tables", default=str(FOLDER))
    parser.add_argument("--analysis", default=str(tables.FOLDER), help="tables of the hand analysis")
    parser.add_argument("--limits", default=str(corners.LIMITS))
    args = parser.parse_args(argv)

    started = time.monotonic()
    try:
        if args.workers < 1:
            raise CharError(f"--workers must be at least 1, not {args.workers}")
        every = corners.load(args.limits)
        chosen = corners.pick(every, args.corners or list(every))
        sizes = design.load(args.sizes)
        folder = tables.destination(args.tables)
        hand_gm, codes = hand(sizes, args.analysis, chosen, args.limits)
        ota = ota_rows(run_otas(sizes, chosen, args.runs, args.workers, args.limits))
        found = run_biquad(sizes, chosen, args.runs, args.workers, codes, args.limits)
        headroom = headroom_rows(found)
        cmfb = cmfb_rows(found)
        currents = current_rows(found, sizes)
        report = summary(chosen, ota, headroom, cmfb, currents, hand_gm, None)
        folder.mkdir(parents=True, exist_ok=True)
        made_from = depends(sizes, chosen)
        tables.write_all([(path, GENERATOR, made_from, columns, rows) for path, columns, rows in zip(
            paths(folder), (OTA_COLUMNS, HEADROOM_COLUMNS, CMFB_COLUMNS, CURRENTS_COLUMNS),
            (ota, headroom, cmfb, currents))])
    except (CharError, spice.SpiceError, corners.CornerError, design.SizingError, pdk.KitError, TableError,
            cells.CellError, model.ModelError, compression.CompressionError, stacks.StackError, shift.ShiftError,
            budgets.BudgetError, jinja2.TemplateError, OSError) as error:
        print(f"cells: {error}", file=sys.stderr)
        return 2

    print(report)
    missed = failures(headroom, cmfb)
    print()
    print(f"{len(chosen)} corners in {time.monotonic() - started:.0f} s")
    if missed:
        print(f"{len(missed)} limits missed:")
        for line in missed:
            print(f"  {line}")
        return 1
    print("every limit met")
    return 0


if __name__ == "__main__":
    sys.exit(main())
