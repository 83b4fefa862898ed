"""Budgets of the biquad, each a pure function of per-corner figures and a limit."""

import math
from dataclasses import dataclass

import numpy as np

F_TARGET = 10.7e6
F_BITS = 7
Q_BITS = 5
F_CODES = 2**F_BITS
Q_CODES = 2**Q_BITS

LIMITS = {
    # loss window on D, relative to gm_w
    "msb_units": 16,
    "msb_margin_units": 2,
    "q20": 1 / 22,
    # compression of the negative conductance at one unit of excess
    "compression": 0.02,
    # f0 move per Q code, relative
    "q_code_move": 0.0006,
    # transition frequency over the highest f0 of the corner
    "ft_ratio": 10.0,
    # f0 at code 0 above, and at code 127 below, the target by this share
    "end_margin": 0.03,
    # F step, relative to the lower f0 of the pair
    "f_step": 0.0055,
    # landing sum, relative
    "landing": 0.0042,
    "supply_ua": 60.0,
    # Vds - Vdsat at ss and -40 C, V
    "headroom": 0.05,
    # trim at full current, in units, and its tolerance
    "trim_units": 2.0,
    "trim_tolerance": 0.1,
    "area_um2": 50000.0,
}


class BudgetError(ValueError):
    pass


@dataclass
class Check:
    name: str
    where: str
    value: float
    limit: float
    sense: str

    @property
    def ok(self):
        if not math.isfinite(self.value):
            return False
        return self.value <= self.limit if self.sense == "max" else self.value >= self.limit

    @property
    def margin(self):
        """Distance inside the limit, as a share of it; negative when the check fails."""
        scale = abs(self.limit) or 1.0
        if self.sense == "max":
            return (self.limit - self.value) / scale
        return (self.value - self.limit) / scale

    def line(self):
        word = "at most" if self.sense == "max" else "at least"
        verdict = "pass" if self.ok else "FAIL"
        return f"{self.name:<16} {self.where:<10} {self.value:>12.5g}  {word} {self.limit:<10.5g} {verdict}"


def tightest(checks):
    """The check with the least margin."""
    if not checks:
        raise BudgetError("no checks to compare")
    return min(checks, key=lambda check: check.margin if math.isfinite(check.value) else -math.inf)


def finite(name, values):
    array = np.asarray(values, dtype=float)
    if array.size == 0:
        raise BudgetError(f"{name}: no values")
    if not np.all(np.isfinite(array)):
        raise BudgetError(f"{name}: a value is not finite")
    return array


def least(values):
    """Key and value of the least entry of a dict."""
    if not values:
        raise BudgetError("nothing to compare")
    key = min(values, key=lambda name: values[name])
    return key, values[key]


def greatest(values):
    if not values:
        raise BudgetError("nothing to compare")
    key = max(values, key=lambda name: values[name])
    return key, values[key]


# loss window

def loss_window(corners, limits=LIMITS):
    """D = loss - base at each corner, against the two bounds on the unit.

    corners maps a corner to {loss, base, unit}, all relative to gm_w.
    """
    window = {name: row["loss"] - row["base"] for name, row in corners.items()}
    units = {name: row["unit"] for name, row in corners.items()}
    finite("D", list(window.values()))
    finite("unit", list(units.values()))
    high, d_max = greatest(window)
    low, d_min = least(window)
    _, u_min = least(units)
    _, u_max = greatest(units)
    msb = limits["msb_units"] * u_min - d_max
    return window, [
        Check("window_msb", high, msb, limits["msb_margin_units"] * u_max, "min"),
        Check("window_q20", low, d_min, limits["q20"] + u_max, "min"),
    ]


def compression(corners, limits=LIMITS):
    """Compression of the negative conductance that one unit of excess needs: u / L."""
    checks = []
    for name, row in corners.items():
        if row["loss"] <= 0:
            raise BudgetError(f"{name}: loss {row['loss']} is not positive")
        checks.append(Check("compression", name, row["unit"] / row["loss"], limits["compression"], "max"))
    return checks


# capacitance and frequency

def node_f0(gm_w1, gm_w2, c_bp, c_lp):
    return math.sqrt(gm_w1 * gm_w2 / (c_bp * c_lp)) / (2 * math.pi)


def code_f0(row, code):
    """f0 at one F code; each node carries the same code."""
    step = row["c_fon"] - row["c_foff"]
    return node_f0(row["gm_w"], row["gm_w"], row["c_bp"] + code * step, row["c_lp"] + code * step)


def reach(corners, limits=LIMITS):
    checks = []
    for name, row in corners.items():
        top = code_f0(row, 0)
        bottom = code_f0(row, F_CODES - 1)
        checks.append(Check("f0_code0", name, top / F_TARGET - 1, limits["end_margin"], "min"))
        checks.append(Check("f0_code127", name, 1 - bottom / F_TARGET, limits["end_margin"], "min"))
    return checks


def f_steps(row):
    """Relative step between adjacent F codes over the lower f0 of the pair, code 0 to 127."""
    f0 = np.array([code_f0(row, code) for code in range(F_CODES)])
    return f0[:-1] / f0[1:] - 1


def f_step(corners, limits=LIMITS):
    checks = []
    for name, row in corners.items():
        steps = finite("F step", f_steps(row))
        checks.append(Check("f_step", name, float(steps.max()), limits["f_step"], "max"))
    return checks


def landing_code(row):
    """The F code whose f0 is nearest the target."""
    f0 = np.array([code_f0(row, code) for code in range(F_CODES)])
    return int(np.argmin(np.abs(f0 / F_TARGET - 1)))


def q_code_move(corners, limits=LIMITS):
    """f0 move of one Q unit switched on, and of the trim's full range, at F code 0 where BP is smallest.

    The trim spans two units, so its whole range may move f0 by two codes' worth.
    """
    checks = []
    for name, row in corners.items():
        move = (row["c_qon"] - row["c_qoff"]) / (2 * row["c_bp"])
        checks.append(Check("q_code_move", name, abs(move), limits["q_code_move"], "max"))
        checks.append(Check("trim_move", name, abs(move) * row["trim_units"],
                            limits["trim_units"] * limits["q_code_move"], "max"))
    return checks


def transition(corners, limits=LIMITS):
    """fT of each signal-path device over ten times f0 at code 0 of its corner."""
    checks = []
    for name, row in corners.items():
        top = code_f0(row, 0)
        device, ft = least(row["ft"])
        checks.append(Check("ft_" + device, name, ft / top, limits["ft_ratio"], "min"))
    return checks


# Q codes

def inverse_q(row, code):
    return row["loss"] - row["base"] - code * row["unit"]


def q20_code(row):
    """The stable Q code whose Q is nearest 20."""
    best = None
    for code in range(Q_CODES):
        damping = inverse_q(row, code)
        if damping <= 0:
            break
        distance = abs(1 / damping - 20)
        if best is None or distance < best[1]:
            best = (code, distance)
    if best is None:
        raise BudgetError("no stable Q code")
    return best[0]


def supply(corners, limits=LIMITS):
    """VDD current plus IREF as magnitudes at the Q = 20 code, in uA."""
    checks = []
    for name, row in corners.items():
        total = sum(abs(value) for value in row["vdd_ua"].values()) + abs(row["iref_ua"])
        checks.append(Check("supply_ua", name, total, limits["supply_ua"], "max"))
    return checks


def headroom(rows, limits=LIMITS, corner="ss_m40"):
    """Least Vds - Vdsat over the stacks at one corner."""
    if not rows:
        raise BudgetError(f"no headroom rows at {corner}")
    worst = min(rows, key=lambda row: row["margin"])
    return [Check("headroom", f"{corner} {worst['part']}.{worst['device']}", worst["margin"], limits["headroom"], "min")]


def trim_range(corners, limits=LIMITS):
    checks = []
    for name, row in corners.items():
        units = row["trim"] / row["unit"]
        checks.append(Check("trim_units", name, abs(units / limits["trim_units"] - 1), limits["trim_tolerance"], "max"))
    return checks


def area(parts, limits=LIMITS):
    total = sum(finite("area", list(parts.values())))
    return [Check("area_um2", "layout", float(total), limits["area_um2"], "max")]


# landing

def landing(terms, limits=LIMITS):
    """Sum of the landing terms (relative) at each corner; terms maps a corner to its terms."""
    checks = []
    for name, parts in terms.items():
        values = finite("landing term", list(parts.values()))
        if np.any(values < 0):
            raise BudgetError(f"{name}: a landing term is negative")
        checks.append(Check("landing", name, float(values.sum()), limits["landing"], "max"))
    return checks


def backoff_residue(moves):
    """Residue of the two-code back-off move about its mean over the corners."""
    values = finite("back-off move", list(moves.values()))
    mean = float(values.mean())
    return mean, {name: abs(move - mean) for name, move in moves.items()}
