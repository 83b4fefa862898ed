"""The sizing file shared by the templates and the layout writer."""

import math
import tomllib
from pathlib import Path

from sulqa import pdk

ROOT = Path(__file__).resolve().parent.parent
DEFAULT = ROOT / "design" / "biquad.toml"

# devices of each drawn cell, as its template and layout read them
CELLS = {
    "qunit": ("pair", "tail", "switch", "source", "source_switch"),
    "funit": ("cap",),
}

# parts that the hand analysis sizes before their templates and layouts exist
PARTS = {
    "integrator": ("big", "small", "tail", "load"),
    "loss": ("big", "small", "tail", "load"),
    "input": ("big", "small", "tail", "load"),
    "qbase": ("pair", "tail", "source"),
    "trim": ("pair", "tail", "source"),
    "mim": ("bp", "lp"),
}
TABLES = {**CELLS, **PARTS}

# support circuits, simulated from their templates but left out of the gm/ID tables
SUPPORT = {
    "cmfb": ("sense", "tail", "diode"),
    "control": ("integrator", "loss"),
    "reference": ("n", "p", "divider", "steer"),
    "driver": ("n", "p"),
}

# Each output of these doublets has some of its load fingers on the node's
# common-mode feedback line instead of the fixed line: [control] gives, per
# part, how many (fingers) and the device that carries them (w and l), which is
# shorter than a load finger so that the line sits higher.
CONTROLLED = ("integrator", "loss")

# currents in uA: IREF, the tail of each pair, and each node's common-mode feedback
CURRENTS = ("iref", "integrator", "loss", "input", "qunit", "qbase", "trim", "cmfb")

# kit model of every device; the MIM plates are cap_mim_m3_1
PFETS = {"qunit.source", "qunit.source_switch", "integrator.load", "loss.load", "input.load",
         "qbase.source", "trim.source", "cmfb.diode", "reference.p", "reference.divider", "driver.p",
         "control.integrator", "control.loss"}
DEVICE_KEYS = ("w", "l", "fingers")

# devices that only switch, and the F-bank MOScap, which the gm/ID tables leave out
NOT_SWEPT = {"qunit.switch", "qunit.source_switch", "funit.cap"}

# least drawn width a finger and gate length of the 1.8 V devices, nm
LEAST = {"w": pdk.RULES["gate_width"], "l": pdk.RULES["poly_width"]}
# least side of a MIM plate (capm.1), nm
LEAST_MIM = {"w": 1000, "l": 1000}


class SizingError(ValueError):
    pass


def shown(path):
    """The path as a user of the project would type it."""
    path = Path(path)
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def size_nm(where, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SizingError(f"{where}.{key} must be a number in um, not {type(value).__name__} {value!r}")
    if not math.isfinite(value):
        raise SizingError(f"{where}.{key} = {value} is not a finite number")
    if value <= 0:
        raise SizingError(f"{where}.{key} = {value} must be positive")
    try:
        return pdk.to_nm(value)
    except ValueError:
        raise SizingError(f"{where}.{key} = {value} um is off the {pdk.GRID} nm grid") from None


def check_device(where, values, least=LEAST):
    if not isinstance(values, dict) or set(values) != set(DEVICE_KEYS):
        raise SizingError(f"{where} needs exactly w, l and fingers")

    fingers = values["fingers"]
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise SizingError(f"{where}.fingers must be a positive whole number, not {fingers!r}")

    width = size_nm(where, "w", values["w"])
    length = size_nm(where, "l", values["l"])
    if length < least["l"]:
        raise SizingError(f"{where}.l = {values['l']} um is under the least length of {least['l'] / 1000} um")
    if width % (fingers * pdk.GRID):
        raise SizingError(f"{where}.w = {values['w']} um does not split into {fingers} fingers "
                          f"on the {pdk.GRID} nm grid")
    if width // fingers < least["w"]:
        raise SizingError(f"{where}.w = {values['w']} um gives {width // fingers / 1000} um a finger, "
                          f"under the least width of {least['w'] / 1000} um")


def load(path=DEFAULT):
    path = Path(path)
    name = shown(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SizingError(f"cannot read sizing file {name}: {error.strerror}") from None
    except UnicodeDecodeError as error:
        raise SizingError(f"sizing file {name} is not UTF-8 text: {error.reason} at byte {error.start}") from None
    try:
        sizes = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"sizing file {name} is not TOML: {error}") from None

    for cell in sizes:
        if cell not in TABLES and cell not in SUPPORT and cell != "bias":
            raise SizingError(f"{name}: [{cell}] is not a cell or part of the biquad")
    for cell, devices in {**TABLES, **SUPPORT}.items():
        if cell not in sizes:
            raise SizingError(f"{name} has no [{cell}] table")
        table = sizes[cell]
        if not isinstance(table, dict):
            raise SizingError(f"{name}: [{cell}] is not a table")
        for device in table:
            if device not in devices:
                raise SizingError(f"{name}: [{cell}] has {device}, which is no device of {cell}")
        for device in devices:
            if device not in table:
                raise SizingError(f"{name}: [{cell}] has no {device}")
            check_device(f"{name}: {cell}.{device}", table[device], LEAST_MIM if cell == "mim" else LEAST)
    check_currents(name, sizes)
    check_mirror(name, sizes)
    check_control(name, sizes)
    return sizes


def check_control(name, sizes):
    for part in CONTROLLED:
        moved, total = sizes["control"][part]["fingers"], sizes[part]["load"]["fingers"]
        if moved >= total:
            raise SizingError(f"{name}: control.{part} moves {moved} of the {total} load fingers of {part}; "
                              "some must stay on the fixed line")


def check_currents(name, sizes):
    if "bias" not in sizes:
        raise SizingError(f"{name} has no [bias] table")
    table = sizes["bias"]
    if not isinstance(table, dict):
        raise SizingError(f"{name}: [bias] is not a table")
    for key in table:
        if key not in CURRENTS:
            raise SizingError(f"{name}: [bias] has {key}, which is no current of the biquad")
    for key in CURRENTS:
        if key not in table:
            raise SizingError(f"{name}: [bias] has no {key}")
        value = table[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise SizingError(f"{name}: bias.{key} must be a positive number of uA, not {value!r}")


def mirror_lines(sizes):
    """(line, [bias] key, divisor, what the divisor counts) of every mirror leg from the reference.

    A leg carries bias[key] / divisor. The doublets' tail and load lines carry
    one finger's current of their part, the common-mode feedback line half a
    node's current, and the Q-unit line and the trim cell's leg (unit tails on
    NB) their whole current.
    """
    found = []
    for line, part in (("I", "integrator"), ("L", "loss"), ("N", "input")):
        for prefix, device in (("NB", "tail"), ("PB", "load")):
            fingers = sizes[part][device]["fingers"]
            found.append((f"{prefix}_{line}", part, fingers, f"the {fingers} fingers of {part}.{device}"))
    found += [("NB_C", "cmfb", 2, "the two halves of a node's feedback"), ("NB", "qunit", 1, None),
              ("trim", "trim", 1, None)]
    return found


def check_mirror(name, sizes):
    """Every mirror leg must be a whole number of fingers of the reference diode."""
    bias = sizes["bias"]
    diodes = sizes["reference"]["n"]["fingers"]
    unit = bias["iref"] / diodes
    for line, key, divisor, what in mirror_lines(sizes):
        current = bias[key] / divisor
        count = current / unit
        if round(count) < 1 or abs(count - round(count)) > 1e-6 * count:
            split = f" over {what}" if divisor > 1 else ""
            raise SizingError(f"{name}: bias.{key} = {bias[key]:g} uA{split} gives the {line} line {current:.6g} uA, "
                              f"{count:.4g} mirror fingers of bias.iref / reference.n.fingers = {bias['iref']:g} uA / "
                              f"{diodes} = {unit:.6g} uA; a line must be a whole number of them")


def model(part, device):
    """Kit device of one sizing entry."""
    if part == "mim":
        return "cap_mim_m3_1"
    return "pfet_01v8" if f"{part}.{device}" in PFETS else "nfet_01v8"


def transistors(sizes, skip=()):
    """Each distinct (model, finger width, length) of the sizing file, in um, less the entries in skip."""
    found = set()
    for part, devices in TABLES.items():
        for device in devices:
            kind = model(part, device)
            if kind == "cap_mim_m3_1" or f"{part}.{device}" in skip:
                continue
            size = sizes[part][device]
            width = pdk.to_nm(size["w"]) // size["fingers"]
            found.add((kind, width / 1000, pdk.to_nm(size["l"]) / 1000))
    return sorted(found)
