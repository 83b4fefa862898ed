"""The sizing file shared by the templates and the layout writer."""

import tomllib
from pathlib import Path

DEFAULT = Path(__file__).resolve().parent.parent / "design" / "biquad.toml"

DEVICE_KEYS = {"w", "l", "fingers"}


class SizingError(ValueError):
    pass


def load(path=DEFAULT):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SizingError(f"cannot read sizing file {path}: {error.strerror}") from None
    try:
        sizes = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"sizing file {path} is not TOML: {error}") from None
    for cell, devices in sizes.items():
        if not isinstance(devices, dict):
            raise SizingError(f"{path}: [{cell}] is not a table")
        for device, values in devices.items():
            if not isinstance(values, dict) or set(values) != DEVICE_KEYS:
                raise SizingError(f"{path}: {cell}.{device} needs exactly w, l and fingers")
            if values["w"] <= 0 or values["l"] <= 0 or values["fingers"] < 1:
                raise SizingError(f"{path}: {cell}.{device} has a size out of range")
    return sizes
