"""The sizing file shared by the templates and the layout writer."""

import math
import tomllib
from pathlib import Path

from sulqa import pdk

ROOT = Path(__file__).resolve().parent.parent
DEFAULT = ROOT / "design" / "biquad.toml"

# devices of each cell, as its template and layout read them
CELLS = {
    "qunit": ("pair", "tail", "switch", "source", "source_switch"),
    "funit": ("cap",),
}
DEVICE_KEYS = ("w", "l", "fingers")

# least drawn width a finger and gate length of the 1.8 V devices, nm
LEAST = {"w": pdk.RULES["gate_width"], "l": pdk.RULES["poly_width"]}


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


def check_device(where, values):
    if not isinstance(values, dict) or set(values) != set(DEVICE_KEYS):
        raise SizingError(f"{where} needs exactly w, l and fingers")

    fingers = values["fingers"]
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise SizingError(f"{where}.fingers must be a positive whole number, not {fingers!r}")

    width = size_nm(where, "w", values["w"])
    length = size_nm(where, "l", values["l"])
    if length < LEAST["l"]:
        raise SizingError(f"{where}.l = {values['l']} um is under the least gate length of {LEAST['l'] / 1000} um")
    if width % (fingers * pdk.GRID):
        raise SizingError(f"{where}.w = {values['w']} um does not split into {fingers} fingers "
                          f"on the {pdk.GRID} nm grid")
    if width // fingers < LEAST["w"]:
        raise SizingError(f"{where}.w = {values['w']} um gives {width // fingers / 1000} um a finger, "
                          f"under the least width of {LEAST['w'] / 1000} um")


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
        if cell not in CELLS:
            raise SizingError(f"{name}: [{cell}] is not a cell of the netlist or the layout")
    for cell, devices in CELLS.items():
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
            check_device(f"{name}: {cell}.{device}", table[device])
    return sizes
