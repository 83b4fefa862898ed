"""Process and temperature corners, as the locked limits name them."""

import tomllib
from pathlib import Path

from sulqa import design

LIMITS = design.ROOT / "signoff" / "biquad.limits.toml"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
KIT = "sky130"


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

    corners = {}
    for entry in limits.get("corner", []):
        try:
            name, process, temp, vdd = entry["name"], entry["process"], entry["temp"], entry["vdd"]
        except (KeyError, TypeError):
            raise CornerError(f"{design.shown(path)}: a corner needs name, process, temp and vdd") from None
        if process not in PROCESSES:
            raise CornerError(f"{design.shown(path)}: corner {name} has process {process!r}")
        if name in corners:
            raise CornerError(f"{design.shown(path)}: corner {name} is listed twice")
        corners[name] = {"process": process, "temp": float(temp), "vdd": float(vdd)}
    if not corners:
        raise CornerError(f"{design.shown(path)} lists no corners")
    return corners


def pick(corners, names):
    """The named corners, refusing a name the limits do not list."""
    unknown = [name for name in names if name not in corners]
    if unknown:
        raise CornerError(f"unknown corner {unknown[0]}; the limits list {', '.join(corners)}")
    return {name: corners[name] for name in names}
