"""Per-corner small-signal figures of the biquad, from the sizing file and the generated tables."""

import math
from dataclasses import dataclass

from sulqa import compression, corners
from sulqa.cells import bias_supply
from sulqa.analysis import budgets, gmid, stacks
from sulqa.analysis import tables as table_files
from sulqa.analysis.equations import BOLTZMANN as K, CHARGE as Q_E, ZERO_CELSIUS
from sulqa.char import shift as cell_shift

# each output net carries 20 fF to VSS under the operating conditions
LOAD = 20e-15
# Estimates per net until the layout is extracted: routing on each node, and
# the common-mode sense of each node's feedback, which is not sized yet.
WIRING = 30e-15
CMFB_SENSE = 5e-15

DOUBLETS = ("integrator", "loss", "input")
CROSS_PAIRS = ("qunit", "qbase", "trim")
SIGNAL_DEVICES = (
    ("integrator", "big"), ("integrator", "small"),
    ("loss", "big"), ("loss", "small"),
    ("input", "big"), ("input", "small"),
    ("qunit", "pair"), ("qbase", "pair"), ("trim", "pair"),
)


class ModelError(ValueError):
    pass


@dataclass
class Tables:
    devices: object
    shift: object
    stacks: object
    # the cells' own transfer and input capacitance (sulqa.char.shift)
    cells: object


def device_tables(sizes, limits=corners.LIMITS, folder=None):
    """The analysis's own tables: gm/ID, the pair study and the stacks."""
    folder = table_files.FOLDER if folder is None else folder
    return gmid.load(sizes, folder, limits), compression.load(sizes, limits, folder), stacks.load(sizes, folder, limits)


def load(sizes, limits=corners.LIMITS, folder=None, cells=None):
    """Every generated table, each checked against the sizes and the corners of limits it was made from.

    cells, the cells' curves of sulqa.char.shift, is read from its committed tables unless given.
    """
    found = device_tables(sizes, limits, folder)
    return Tables(*found, cell_shift.load(sizes, limits) if cells is None else cells)


def device(tables, corner, kind, size, current):
    """gmid.device with the slope factor n of that geometry added, from its deepest grid point."""
    figures = gmid.device(tables.devices, corner, kind, size, current)
    deep = gmid.device(tables.devices, corner, kind, size, gmid.GRID[kind][0] * size["w"] * (1 + 1e-9))
    vt = K * (corner_temp(tables, corner) + ZERO_CELSIUS) / Q_E
    figures["n"] = 1 / (deep["gm_id"] * vt)
    return figures


def corner_temp(tables, corner):
    return tables.devices.corners[corner]["temp"]


def amps(microamps):
    return microamps * 1e-6


def doublet_split(sizes, part, tail):
    """Drain currents of the big and small device of one pair at zero input.

    Both devices sit at one Vgs, so with one finger geometry they share the
    current density and the tail splits in the ratio of their widths.
    """
    big, small = sizes[part]["big"], sizes[part]["small"]
    if (big["w"] / big["fingers"], big["l"]) != (small["w"] / small["fingers"], small["l"]):
        raise ModelError(f"{part}: big and small devices must share one finger width and length")
    ratio = big["w"] / small["w"]
    return tail * ratio / (1 + ratio), tail / (1 + ratio)


def pair_gm(g_plus, g_minus):
    """(I_P - I_N)/Vid of one pair whose + device drains to P: the two devices in series."""
    return 2 * g_plus * g_minus / (g_plus + g_minus)


def doublet_gm(big, small):
    """gm of the doublet: pair A has big on +, pair B small on +; both + drains go to P."""
    return pair_gm(big, small) + pair_gm(small, big)


def doublet(tables, sizes, corner, part, tail):
    """Figures of one doublet per half circuit at a corner, with tail current tail (A)."""
    i_big, i_small = doublet_split(sizes, part, tail)
    big = device(tables, corner, "nfet_01v8", sizes[part]["big"], i_big)
    small = device(tables, corner, "nfet_01v8", sizes[part]["small"], i_small)
    tail_device = device(tables, corner, "nfet_01v8", sizes[part]["tail"], tail)
    # each output carries one tail's worth: the + devices of both pairs
    load = device(tables, corner, "pfet_01v8", sizes[part]["load"], i_big + i_small)

    cgd = big["cgd"] + small["cgd"]
    return {
        "gm": doublet_gm(big["gm"], small["gm"]),
        "g_out": big["gds"] + small["gds"] + load["gds"],
        "c_out": big["cdb"] + small["cdb"] + load["cdb"] + cgd,
        "cgd": cgd,
        "devices": {"big": big, "small": small, "tail": tail_device, "load": load},
        "split": (i_big, i_small),
    }


def cross_pair(tables, sizes, corner, part, tail_current):
    """One cross-coupled pair of the Q units' kind: device gm and output conductance per side."""
    pair = device(tables, corner, "nfet_01v8", sizes[part]["pair"], tail_current / 2)
    source = device(tables, corner, "pfet_01v8", sizes[part]["source"], tail_current / 2)
    return {"gm": pair["gm"], "g_out": pair["gds"] + source["gds"], "pair": pair, "source": source}


def tail_currents(tables, sizes, corner):
    """Each tail's current in A: the sizing file's, times its mirror's ratio from the op-point table."""
    ratios = {row["part"]: row["ratio"] for row in stacks.headroom(tables.stacks, corner) if row["device"] == "tail"}
    missing = [part for part in DOUBLETS + CROSS_PAIRS if part not in ratios]
    if missing:
        raise ModelError(f"the headroom table has no tail of {', '.join(missing)} at {corner}")
    return {part: amps(sizes["bias"][part]) * ratios[part] for part in DOUBLETS + CROSS_PAIRS}


def corner_figures(tables, sizes, corner):
    """Everything the budgets read at one corner, with gm and conductances relative to gm_w."""
    tails = tail_currents(tables, sizes, corner)
    parts = {part: doublet(tables, sizes, corner, part, tails[part]) for part in DOUBLETS}
    unit = cross_pair(tables, sizes, corner, "qunit", tails["qunit"])
    base = cross_pair(tables, sizes, corner, "qbase", tails["qbase"])
    trim = cross_pair(tables, sizes, corner, "trim", tails["trim"])
    qcell = stacks.qcell(tables.stacks, corner)

    # The gm/ID tables hold the source at VSS, which reads the doublets' gm 1 to
    # 4 % low, and the ideal-tail doublets of the compression study read it 3 %
    # low against the cells with their own bias and common-mode feedback. The
    # cells' own transfer sets gm, and the tables' figures stay beside it.
    for part, curves in (("integrator", ("gm_w1", "gm_w2")), ("loss", ("gm_q",))):
        parts[part]["gm_table"] = parts[part]["gm"]
        parts[part]["gm_pairs"] = compression.gm(tables.shift, corner, part) * tails[part] / amps(sizes["bias"][part])
        gms = [cell_shift.gm(tables.cells, corner, curve) for curve in curves]
        parts[part]["gm"] = math.prod(gms) ** (1 / len(gms))
    for cell, part in ((unit, "qunit"), (base, "qbase"), (trim, "trim")):
        # The unit's run has the real mirror, so its ratio is in already. The base
        # and trim are of the unit's kind and scale with their current.
        cell["gm_table"] = cell["gm"]
        cell["gm"] = qcell["on"]["gm"] * sizes["bias"][part] / sizes["bias"]["qunit"]
    gm_w = parts["integrator"]["gm"]

    moscap = gmid.moscap(tables.devices, corner)
    mim = gmid.mim(tables.devices)

    # capacitance per side of each node at F code 0, the Q units and base as the
    # array holds them, without dummies of their own
    units = budgets.Q_CODES - 1
    c_in = {curve: cell_shift.input_capacitance(tables.cells, corner, curve, 0.0) for curve in cell_shift.LOADS}
    c_bp = {
        "mim": 2 * mim["bp"]["c_f"] + mim["bp"]["c_bottom"] / 2,
        "gm_w1 input": c_in["gm_w1"],
        "gm_q input": c_in["gm_q"],
        "gm_q output": parts["loss"]["c_out"],
        "gm_w2 output": parts["integrator"]["c_out"],
        "gm_in output": parts["input"]["c_out"],
        "Q bank off": units * qcell["off"]["c"],
        "base": sizes["qbase"]["pair"]["fingers"] * qcell["on"]["c"],
        "trim off": sizes["trim"]["pair"]["fingers"] * qcell["off"]["c"],
        "F bank off": (budgets.F_CODES - 1) * moscap["off"],
        "load": LOAD,
        "wiring": WIRING,
        "cmfb sense": CMFB_SENSE,
    }
    c_lp = {
        "mim": 2 * mim["lp"]["c_f"] + mim["lp"]["c_bottom"] / 2,
        "gm_w2 input": c_in["gm_w2"],
        "gm_w1 output": parts["integrator"]["c_out"],
        "F bank off": (budgets.F_CODES - 1) * moscap["off"],
        "load": LOAD,
        "wiring": WIRING,
        "cmfb sense": CMFB_SENSE,
    }

    # linear loss on both nodes, less the integrators' excess phase
    g_bp = (parts["input"]["g_out"] + parts["integrator"]["g_out"] + parts["loss"]["g_out"]
            + base["g_out"])
    g_lp = parts["integrator"]["g_out"]
    excess = stacks.excess(tables.stacks, corner)
    loss = (parts["loss"]["gm"] + g_bp + g_lp) / gm_w - excess

    ft = {f"{part}.{device}": figures_of(parts, unit, base, trim, part, device)["ft"]
          for part, device in SIGNAL_DEVICES}

    return {
        "gm_w": gm_w,
        "loss": loss,
        "share": parts["loss"]["gm"] / gm_w,
        "g_bp": g_bp / gm_w,
        "g_lp": g_lp / gm_w,
        "excess": excess,
        "base": base["gm"] / gm_w,
        # a code adds the unit cell's whole conductance, its pair's gm less its own output conductance
        "unit": -stacks.unit_step(qcell)["g"] / gm_w,
        "unit_gm": unit["gm"] / gm_w,
        "trim": trim["gm"] / unit["gm"] * -stacks.unit_step(qcell)["g"] / gm_w,
        # the trim is of the unit's kind, so its capacitance follows its share of units
        "trim_units": sizes["bias"]["trim"] / sizes["bias"]["qunit"],
        "c_bp": sum(c_bp.values()),
        "c_lp": sum(c_lp.values()),
        "c_bp_parts": c_bp,
        "c_lp_parts": c_lp,
        "c_fon": moscap["on"],
        "c_foff": moscap["off"],
        "c_qon": qcell["on"]["c"],
        "c_qoff": qcell["off"]["c"],
        "ft": ft,
        "parts": parts,
        "cells": {"qunit": unit, "qbase": base, "trim": trim},
    }


def figures_of(parts, unit, base, trim, part, device):
    if part in parts:
        return parts[part]["devices"][device]
    return {"qunit": unit, "qbase": base, "trim": trim}[part]["pair"]


def vdd_currents(sizes, q_code):
    """Supply branches in uA at one Q code, QTRIM at VSS."""
    bias = sizes["bias"]
    return {
        "gm_w1, gm_w2": 2 * 2 * bias["integrator"],
        "gm_q": 2 * bias["loss"],
        "gm_in": 2 * bias["input"],
        "base": bias["qbase"],
        "Q bank": q_code * bias["qunit"],
        # the trim's leg runs whatever QTRIM is, through its steering pair
        "trim leg": bias["trim"],
        "common-mode feedback": 2 * bias["cmfb"],
        "bias branches": bias_supply(sizes),
    }


# noise

def drain_noise(device, temp):
    """Drain current noise density of one device, A^2/Hz.

    gamma runs from n/2 in weak inversion to 2n/3 in strong inversion, with the
    inversion read from gm/ID against its weak-inversion bound 1/(n Vt).
    """
    thermal = K * (temp + ZERO_CELSIUS)
    vt = thermal / Q_E
    n = device["n"]
    weak = min(1.0, device["gm_id"] * n * vt)
    gamma = n * (2 / 3 - weak / 6)
    return 4 * thermal * gamma * device["gm"]


def doublet_noise(part, temp):
    """Noise of I_P - I_N of one doublet: each pair device weighted by its share, the loads and the tails."""
    devices = part["devices"]
    big, small = devices["big"]["gm"], devices["small"]["gm"]
    total = big + small
    pair = (2 * small / total) ** 2 * drain_noise(devices["big"], temp) \
        + (2 * big / total) ** 2 * drain_noise(devices["small"], temp)
    tail = ((big - small) / total) ** 2 * drain_noise(devices["tail"], temp)
    return 2 * pair + 2 * tail + 2 * drain_noise(devices["load"], temp)


def cross_noise(cell, temp, count=1):
    """A cross-coupled pair and its two pfet sources, count units of them."""
    return count * 2 * (drain_noise(cell["pair"], temp) + drain_noise(cell["source"], temp))


def noise_sources(figures, q_code, temp):
    parts = figures["parts"]
    cells = figures["cells"]
    return {
        "gm_w2 (BP)": doublet_noise(parts["integrator"], temp),
        "gm_w1 (LP)": doublet_noise(parts["integrator"], temp),
        "gm_in": doublet_noise(parts["input"], temp),
        "loss gm_q": doublet_noise(parts["loss"], temp),
        "base": cross_noise(cells["qbase"], temp),
        "Q bank": cross_noise(cells["qunit"], temp, q_code),
    }
