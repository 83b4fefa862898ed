"""Two-integrator-loop equations per half circuit, with the thesis's tuning time and noise."""

import math
import numbers
from functools import cache
from types import SimpleNamespace
from typing import NamedTuple

import sympy as sp

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15

symbol = SimpleNamespace(
    s=sp.Symbol("s"),
    c_bp=sp.Symbol("C_bp", positive=True),
    c_lp=sp.Symbol("C_lp", positive=True),
    c=sp.Symbol("C", positive=True),
    g_bp=sp.Symbol("g_bp", real=True),
    g_lp=sp.Symbol("g_lp", real=True),
    gm1=sp.Symbol("gm1", positive=True),
    gm2=sp.Symbol("gm2", positive=True),
    gm_in=sp.Symbol("gm_in", positive=True),
    gm_w=sp.Symbol("gm_w", positive=True),
    g_ds=sp.Symbol("g_ds", positive=True),
    gm_q=sp.Symbol("gm_q", positive=True),
    gm_qp=sp.Symbol("gm_qp", positive=True),
    tau1=sp.Symbol("tau1", positive=True),
    tau2=sp.Symbol("tau2", positive=True),
    phi1=sp.Symbol("phi1", positive=True),
    phi2=sp.Symbol("phi2", positive=True),
    v_in=sp.Symbol("v_in"),
    v_bp=sp.Symbol("v_bp"),
    v_lp=sp.Symbol("v_lp"),
    i_bp=sp.Symbol("i_bp"),
    i_lp=sp.Symbol("i_lp"),
    small=sp.Symbol("epsilon", positive=True),
)


class Loop(NamedTuple):
    polynomial: sp.Poly
    w0: sp.Expr
    q: sp.Expr


class Noise(NamedTuple):
    differential: float
    per_side: float
    shares: dict


# input checks

def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} must be a number, not {value!r}")
    number = float(value)
    if not math.isfinite(number):
        raise ValueError(f"{name} must be finite, not {value!r}")
    return number


def _positive(name, value):
    number = _number(name, value)
    if number <= 0:
        raise ValueError(f"{name} must be positive, not {value!r}")
    return number


def _count(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < 1:
        raise ValueError(f"{name} must be a whole number of at least 1, not {value!r}")
    return int(value)


def _kelvin(temp):
    kelvin = _number("temp", temp) + ZERO_CELSIUS
    if kelvin <= 0:
        raise ValueError(f"temp must be above absolute zero, not {temp!r} C")
    return kelvin


# symbolic derivations

def _quadratic(expression):
    polynomial = sp.Poly(sp.expand(expression), symbol.s)
    if polynomial.degree() != 2:
        raise ValueError(f"expected a quadratic in s, got degree {polynomial.degree()}")
    a2, a1, a0 = polynomial.all_coeffs()
    return polynomial, sp.sqrt(a0 / a2), sp.sqrt(a0 * a2) / a1


@cache
def loop():
    """Characteristic polynomial of the loop, with w0 and Q read from it."""
    x = symbol
    node_bp = sp.Eq(x.s * x.c_bp * x.v_bp, -x.g_bp * x.v_bp - x.gm2 * x.v_lp + x.gm_in * x.v_in)
    node_lp = sp.Eq(x.s * x.c_lp * x.v_lp, x.gm1 * x.v_bp - x.g_lp * x.v_lp)
    solution = sp.solve([node_bp, node_lp], [x.v_bp, x.v_lp], dict=True)[0]
    _, denominator = sp.fraction(sp.together(solution[x.v_bp]))
    polynomial, w0, q = _quadratic(denominator)
    leading = sp.LC(polynomial)
    monic = sp.Poly(sp.expand(polynomial.as_expr() / leading), x.s)
    return Loop(monic, sp.simplify(w0), sp.simplify(q))


def _leading(expression, power):
    # Scale every loss conductance by a small factor and keep the leading term.
    x = symbol
    scaled = expression.subs({x.g_bp: x.small * x.g_bp, x.g_lp: x.small * x.g_lp}, simultaneous=True)
    return sp.simplify(sp.limit(scaled * x.small**power, x.small, 0) / x.small**power).subs(x.small, 1)


def _equal(expression):
    x = symbol
    return expression.subs({x.c_bp: x.c, x.c_lp: x.c, x.gm1: x.gm_w, x.gm2: x.gm_w})


@cache
def equal_loop():
    """w0 and Q with equal C and gm, exact and to leading order in the loss."""
    exact = loop()
    w0 = sp.simplify(_equal(exact.w0))
    q = sp.simplify(_equal(exact.q))
    return SimpleNamespace(w0=w0, q=q, w0_approx=_leading(w0, 0), q_approx=_leading(q, 1))


@cache
def lecture_quality():
    """Q with five output conductances, gm_q and the Q bank, as the lecture notes count them."""
    # The lecture's transfer to BP has a zero at g_ds / C, so one g_ds sits on LP and the
    # other four on BP. Only the sum reaches Q at this order.
    x = symbol
    g_bp = 4 * x.g_ds + x.gm_q - x.gm_qp
    return sp.simplify(equal_loop().q_approx.subs({x.g_bp: g_bp, x.g_lp: x.g_ds}, simultaneous=True))


@cache
def excess_phase():
    """First-order change of 1/Q from delays tau1, tau2 in the integrators, as phases at w0."""
    # The delay enters as gm e^(-s tau), whose first-order form 1 - s tau is also exactly a
    # right-half-plane zero at 1 / tau.
    x = symbol
    characteristic = (x.s * x.c + x.g_bp) * (x.s * x.c + x.g_lp) + (
        x.gm_w * (1 - x.s * x.tau1) * x.gm_w * (1 - x.s * x.tau2)
    )
    _, _, q = _quadratic(characteristic)
    w0 = x.gm_w / x.c
    inverse_q = (1 / q).subs({x.tau1: x.phi1 / w0, x.tau2: x.phi2 / w0}, simultaneous=True)
    at_zero = {x.phi1: 0, x.phi2: 0}
    shift = sum(sp.diff(inverse_q, phase).subs(at_zero) * phase for phase in (x.phi1, x.phi2))
    return SimpleNamespace(shift=sp.simplify(shift), shift_approx=_leading(shift, 0))


@cache
def noise_transfers():
    """Transfers from a current injected at BP and at LP to v_bp."""
    x = symbol
    node_bp = sp.Eq(x.s * x.c_bp * x.v_bp, -x.g_bp * x.v_bp - x.gm2 * x.v_lp + x.i_bp)
    node_lp = sp.Eq(x.s * x.c_lp * x.v_lp, x.gm1 * x.v_bp - x.g_lp * x.v_lp + x.i_lp)
    v_bp = sp.solve([node_bp, node_lp], [x.v_bp, x.v_lp], dict=True)[0][x.v_bp]
    from_bp = sp.simplify(sp.diff(v_bp, x.i_bp))
    from_lp = sp.simplify(sp.diff(v_bp, x.i_lp))
    return SimpleNamespace(bp=from_bp, lp=from_lp)


@cache
def noise_integrals():
    """Integral of |H|^2 over 0 to infinity in hertz, for a unit one-sided density at BP and at LP."""
    # We solve the Lyapunov equation of the node equations rather than integrate, because
    # sympy's integrate takes minutes on this and can return 0 for a quadratic of unknown sign.
    # A one-sided density i2 over 0..inf is a two-sided i2 / 2, which is the intensity here.
    x = symbol
    system = sp.Matrix([[-x.g_bp / x.c_bp, -x.gm2 / x.c_bp], [x.gm1 / x.c_lp, -x.g_lp / x.c_lp]])
    unknown = sp.symbols("p00 p01 p11")
    covariance = sp.Matrix([[unknown[0], unknown[1]], [unknown[1], unknown[2]]])
    integrals = {}
    for name, injection in (("bp", sp.Matrix([1 / x.c_bp, 0])), ("lp", sp.Matrix([0, 1 / x.c_lp]))):
        lyapunov = system * covariance + covariance * system.T + injection * injection.T / 2
        solution = sp.solve(list(lyapunov), unknown, dict=True)[0]
        integrals[name] = sp.factor(sp.simplify(solution[unknown[0]]))
    equal = {name: sp.factor(sp.simplify(_equal(value).subs(x.g_lp, 0))) for name, value in integrals.items()}
    return SimpleNamespace(bp=integrals["bp"], lp=integrals["lp"], bp_equal=equal["bp"], lp_equal=equal["lp"])


# filter figures

def w0(gm, c):
    return _positive("gm", gm) / _positive("c", c)


def f0(gm, c):
    return w0(gm, c) / (2 * math.pi)


def quality(gm_w, g_bp, g_lp=0, c_bp=None, c_lp=None):
    """Signed Q of the loop with gm1 = gm2 = gm_w, exact for unequal C; negative means growing."""
    gm_w = _positive("gm_w", gm_w)
    g_bp = _number("g_bp", g_bp)
    g_lp = _number("g_lp", g_lp)
    if (c_bp is None) != (c_lp is None):
        raise ValueError("give both c_bp and c_lp, or neither for equal capacitance")
    if c_bp is None:
        c_bp = c_lp = 1.0
    c_bp = _positive("c_bp", c_bp)
    c_lp = _positive("c_lp", c_lp)

    constant = gm_w**2 + g_bp * g_lp
    if constant <= 0:
        raise ValueError(f"gm_w^2 + g_bp g_lp = {constant:.3g}, so the loop has a real pole and no Q")
    damping_term = c_lp * g_bp + c_bp * g_lp
    if damping_term == 0:
        return math.inf
    return math.sqrt(constant * c_bp * c_lp) / damping_term


def bandwidth(f0, q):
    return _positive("f0", f0) / _positive("q", q)


def damping(q):
    q = _number("q", q)
    if q == 0:
        raise ValueError("q must not be zero")
    return 1 / (2 * q)


def time_constant(zeta, w0):
    """Decay time constant of the envelope; refuses zero and negative damping, which never settle."""
    zeta = _number("zeta", zeta)
    if zeta <= 0:
        raise ValueError(f"damping {zeta!r} never settles; time_constant needs zeta > 0")
    return 1 / (zeta * _positive("w0", w0))


def excess_phase_loss(phi1, phi2):
    """Loss of 1/Q, in units of gm_w, from phase lags phi1 and phi2 (rad) of the integrators at w0."""
    return _number("phi1", phi1) + _number("phi2", phi2)


def phase_of_zero(w0, gm, cgd):
    """Phase lag at w0 of the right-half-plane zero at gm / cgd, to first order."""
    return _positive("w0", w0) * _positive("cgd", cgd) / _positive("gm", gm)


# thesis tuning time

def count_time(accuracy_hz, divisor):
    # Equation 5 reads accuracy = div / t_c, which gives 320 us for 1 MHz at a divisor of 320.
    return _positive("divisor", divisor) / _positive("accuracy_hz", accuracy_hz)


def thesis_retune_delay(f0, bandwidth, f_bits, q_bits, count_time, settle_taus=3):
    """Worst-case retune delay in s by the thesis's equation 9."""
    # Equations 6 and 7 are lost from the copy. Its 0.01 for 10 MHz at 500 MHz fixes zeta as
    # B / (2 f0) = 1 / (2 Q), and equation 8 is tau = 1 / (zeta w0), about 32 ns.
    # Equation 9 reads delay = (7 x 5 x 95 ns) + 7 x 320 us = 2.24 ms, so every F step pays a
    # full Q search of settles and one count. Its 95 ns is three time constants rounded down.
    f0 = _positive("f0", f0)
    q = f0 / _positive("bandwidth", bandwidth)
    settle = _positive("settle_taus", settle_taus) * time_constant(damping(q), 2 * math.pi * f0)
    f_bits = _count("f_bits", f_bits)
    q_bits = _count("q_bits", q_bits)
    return f_bits * q_bits * settle + f_bits * _positive("count_time", count_time)


def count_window(resolution, f):
    """Count window in s that resolves a relative step at frequency f, counting both zero crossings."""
    resolution = _positive("resolution", resolution)
    if resolution >= 1:
        raise ValueError(f"resolution is a fraction of f and must be below 1, not {resolution!r}")
    return 1 / (2 * _positive("f", f) * resolution)


def retune_time(f0, q_design, f_bits, q_bits, coarse_count, fine_count, settle_taus=3):
    """Worst-case retune time in s of our tuner, with count windows coarse_count and fine_count in s.

    Each of the f_bits coarse F steps, and each of the two F codes of the final comparison,
    follows an F code change and a q_bits Q search. Every code change waits settle_taus time
    constants of the design damping. The coarse steps count over coarse_count and the final
    two codes over fine_count.
    """
    f0 = _positive("f0", f0)
    q_design = _positive("q_design", q_design)
    settle = _positive("settle_taus", settle_taus) * time_constant(damping(q_design), 2 * math.pi * f0)
    f_bits = _count("f_bits", f_bits)
    q_bits = _count("q_bits", q_bits)
    coarse_count = _positive("coarse_count", coarse_count)
    fine_count = _positive("fine_count", fine_count)

    changes = (f_bits + 2) * (q_bits + 1)
    return changes * settle + f_bits * coarse_count + 2 * fine_count


def critical_coupling(w0, q, inductance):
    """Coupling capacitance in F for a flat two-pole passband, by the thesis's equation 10."""
    # The copy of equation 10 keeps L, Q_eff, omega_o and three 2s, and no 1. We read it as
    # C_crit = sqrt(2) / (2 Q_eff omega_o^2 L), the maximally flat coupling k = 1 / (sqrt(2) Q)
    # on a tank of 1 / (omega_o^2 L). That gives 0.224 pF where the thesis states about 0.18 pF.
    # Of the other readings, 1 / (2 Q omega_o^2 L) gives 0.158 pF but needs a 1 the copy lacks,
    # and 2 / (Q^2 omega_o^2 L) gives 0.013 pF.
    return math.sqrt(2) / (2 * _positive("q", q) * _positive("w0", w0) ** 2 * _positive("inductance", inductance))


# noise

def weak_inversion_noise(gm, n, temp):
    """Drain current noise density in A^2/Hz, 2 q I with I = gm n Vt; temp in C."""
    n = _number("n", n)
    if n < 1:
        raise ValueError(f"slope factor n is at least 1, not {n!r}")
    thermal_voltage = BOLTZMANN * _kelvin(temp) / CHARGE
    return 2 * CHARGE * _positive("gm", gm) * n * thermal_voltage


def strong_inversion_noise(gm, temp, gamma=2 / 3):
    """Drain current noise density in A^2/Hz, 4 k T gamma gm; temp in C."""
    return 4 * BOLTZMANN * _kelvin(temp) * _positive("gamma", gamma) * _positive("gm", gm)


def output_noise(sources_bp, sources_lp, gm_w, c, q):
    """Noise power at BP in V^2 from white current sources (name to A^2/Hz, per side) at BP and LP.

    The loss sits on BP, where a unit density at either node integrates to Q / (4 gm_w C)
    per side. The halves are uncorrelated, so the differential power is twice that.
    """
    per_unit = _positive("q", q) / (4 * _positive("gm_w", gm_w) * _positive("c", c))

    densities = {}
    for node, sources in (("BP", sources_bp), ("LP", sources_lp)):
        if not isinstance(sources, dict):
            raise ValueError(f"sources at {node} must map names to densities, not {sources!r}")
        for name, density in sources.items():
            if name in densities:
                raise ValueError(f"noise source {name!r} is given at both nodes")
            density = _number(f"density of {name!r}", density)
            if density < 0:
                raise ValueError(f"density of {name!r} is negative: {density!r}")
            densities[name] = density

    total = sum(densities.values())
    if total <= 0:
        raise ValueError("no noise source with a positive density")
    per_side = total * per_unit
    shares = {name: density / total for name, density in densities.items()}
    return Noise(differential=2 * per_side, per_side=per_side, shares=shares)
