"""Process and temperature corners, as the locked limits name them."""

import math
import tomllib
from pathlib import Path

from sulqa import design

LIMITS = design.ROOT / "signoff" / "biquad.limits.toml"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
KIT = "sky130"
KEYS = ("name", "process", "temp", "vdd")


class CornerError(ValueError):
    pass


def load(path=LIMITS):
    """Corner name to {process, temp, vdd}, in the file's order."""
    path = Path(path)
    try:
        limits = tomllib.loads(path.read_text())
    except OSError as error:
        raise CornerError(f"cannot read {design.shown(path)}: {error.strerror}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise CornerError(f"{design.shown(path)} is not TOML: {error}") from None

    kit = limits.get("kit")
    if kit != KIT:
        raise CornerError(f"{design.shown(path)} names kit {kit!r}; only {KIT} is on this machine")

    entries = limits.get("corner", [])
    if not isinstance(entries, list):
        raise CornerError(f"{design.shown(path)}: corner must be an array of tables, one a corner")
    corners = {}
    for index, entry in enumerate(entries, start=1):
        if not isinstance(entry, dict):
            raise CornerError(f"{design.shown(path)}: corner {index} is not a table")
        name = entry.get("name")
        if name is None:
            raise CornerError(f"{design.shown(path)}: corner {index} has no name")
        if not isinstance(name, str) or not name:
            raise CornerError(f"{design.shown(path)}: corner {index} has the name {name!r}, which is not text")
        where = f"{design.shown(path)}: corner {name}"
        missing = [key for key in KEYS if key not in entry]
        if missing:
            raise CornerError(f"{where} has no {' or '.join(missing)}; a corner needs name, process, temp and vdd")
        if entry["process"] not in PROCESSES:
            raise CornerError(f"{where}: process = {entry['process']!r} is none of {', '.join(PROCESSES)}")
        for key in ("temp", "vdd"):
            value = entry[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise CornerError(f"{where}: {key} = {value!r} is not a finite number")
        if entry["vdd"] <= 0:
            raise CornerError(f"{where}: vdd = {entry['vdd']!r} must be positive")
        if name in corners:
            raise CornerError(f"{where} is listed twice")
        corners[name] = {"process": entry["process"], "temp": float(entry["temp"]), "vdd": float(entry["vdd"])}
    if not corners:
        raise CornerError(f"{design.shown(path)} lists no corners")
    return corners


def pick(corners, names):
    """The named corners, refusing a name the limits do not list."""
    unknown = [name for name in names if name not in corners]
    if unknown:
        raise CornerError(f"unknown corner {unknown[0]}; the limits list {', '.join(corners)}")
    return {name: corners[name] for name in names}
