"""SKY130 facts used by the generators: layers, rules in nm, model names."""

import os
from decimal import Decimal
from pathlib import Path

KIT = "sky130A"
GRID = 5

# GDS layer and datatype, as Magic writes them
GDS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
}

# Magic paint types
MAGIC = {
    "nfet": {"diff": "ndiff", "contact": "ndc", "tap": "psd", "tapcontact": "psc"},
    "pfet": {"diff": "pdiff", "contact": "pdc", "tap": "nsd", "tapcontact": "nsc"},
}
MAGIC["moscap"] = MAGIC["nfet"]

# design rules, nm
RULES = {
    "diff_space": 270,
    "gate_width": 420,
    "poly_width": 150,
    "poly_space": 210,
    "poly_endcap": 130,
    "licon": 170,
    "licon_space": 170,
    "licon_diff_enclosure": 40,
    "licon_gate_space": 60,
    "licon_poly_enclosure": 50,
    "licon_poly_enclosure_end": 80,
    "pc_diff_space": 235,
    "li_width": 170,
    "li_space": 170,
    "li_licon_enclosure": 80,
    "mcon": 170,
    "mcon_space": 190,
    "met1_space": 140,
    "met1_track": 260,
    "via1": 260,
    "met2_width": 260,
    "met2_space": 140,
    "tap_band": 290,
    "tap_contact_enclosure": 120,
    "nwell_enclosure": 180,
    "nwell_ndiff_space": 340,
    "well_margin": 500,
}

# source/drain region: one contact with gate spacing on both sides
SD_WIDTH = RULES["licon"] + 2 * RULES["licon_gate_space"]
CONTACT_PITCH = RULES["licon"] + RULES["licon_space"]


class KitError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    kit = Path(root) / KIT
    if not kit.is_dir():
        raise KitError(f"no {KIT} under PDK_ROOT ({root})")
    return kit


def spice_lib():
    path = pdk_root() / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise KitError(f"no model library at {path}")
    return path


def snap(value_nm):
    return int(round(value_nm / GRID)) * GRID


def to_nm(value_um):
    # The shortest decimal that reads back as the float is what the sizing
    # file holds, so 0.4200000001 is refused rather than rounded to 420 nm.
    exact = Decimal(repr(value_um)) * 1000
    if not exact.is_finite() or exact != exact.to_integral_value() or int(exact) % GRID:
        raise ValueError(f"{value_um} um is off the {GRID} nm grid")
    return int(exact)
