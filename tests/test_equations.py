import cmath
import math

import numpy as np
import pytest
import sympy as sp
from scipy.integrate import quad

from sulqa.analysis import equations
from sulqa.analysis.equations import symbol

GM = 80e-6
C = 1.19e-12


def upper_root(coefficients):
    roots = np.roots(coefficients)
    return roots[np.argmax(roots.imag)]


def root_quality(root):
    return abs(root) / (-2 * root.real)


def loop_root(gm, g_bp, g_lp, c_bp, c_lp):
    return upper_root([c_bp * c_lp, c_bp * g_lp + c_lp * g_bp, gm * gm + g_bp * g_lp])


def delayed_root(gm, g_bp, g_lp, c, delay):
    # Newton on the characteristic equation with the exact delay, from the undelayed root
    def residual(s):
        return (s * c + g_bp) * (s * c + g_lp) + gm * gm * cmath.exp(-s * delay)

    def slope(s):
        return c * (s * c + g_lp) + c * (s * c + g_bp) - delay * gm * gm * cmath.exp(-s * delay)

    s = complex(loop_root(gm, g_bp, g_lp, c, c))
    for _ in range(100):
        step = residual(s) / slope(s)
        s -= step
        if abs(step) < 1e-14 * abs(s):
            return s
    raise AssertionError("Newton did not converge on the delayed root")


def noise_integral(transfer, w0):
    # The peak is narrow at Q = 20, so we integrate in f / f0 with a break at the peak, and
    # take the tail above 10 f0 in 1 / x so that quad sees a finite range.
    f0 = w0 / (2 * math.pi)

    def power(x):
        return abs(transfer(2j * math.pi * f0 * x)) ** 2 * f0

    def tail(u):
        return power(1 / u) / u**2

    parts = [quad(power, 0, 1, epsabs=0, epsrel=1e-11, limit=400, points=[0.9])]
    parts.append(quad(power, 1, 10, epsabs=0, epsrel=1e-11, limit=400, points=[1.1]))
    parts.append(quad(tail, 0, 0.1, epsabs=0, epsrel=1e-11, limit=400))
    return sum(value for value, _ in parts)


# thesis worked example

def test_thesis_damping_and_time_constant():
    q = 500e6 / 10e6
    zeta = equations.damping(q)
    tau = equations.time_constant(zeta, 2 * math.pi * 500e6)

    assert q == pytest.approx(50)
    assert equations.bandwidth(500e6, q) == pytest.approx(10e6)
    assert zeta == pytest.approx(0.01)
    assert 31e-9 < tau < 33e-9
    assert 3 * tau == pytest.approx(95e-9, abs=1e-9)


def test_thesis_count_time():
    assert equations.count_time(1e6, 320) == pytest.approx(320e-6)


def test_thesis_retune_delay():
    delay = equations.thesis_retune_delay(500e6, 10e6, 7, 5, 320e-6)
    assert delay == pytest.approx(2.24e-3, rel=0.01)


def test_thesis_retune_delay_counts_every_settle():
    counts_only = 7 * 320e-6
    settles = equations.thesis_retune_delay(500e6, 10e6, 7, 5, 320e-6) - counts_only
    assert settles == pytest.approx(35 * 3 / (0.01 * 2 * math.pi * 500e6))


@pytest.mark.parametrize("zeta", [0.0, -0.01, -1e-12])
def test_time_constant_refuses_zero_and_negative_damping(zeta):
    with pytest.raises(ValueError, match="never settles"):
        equations.time_constant(zeta, 2 * math.pi * 500e6)


def test_time_constant_takes_the_smallest_positive_damping():
    assert equations.time_constant(1e-12, 1.0) == pytest.approx(1e12)


def test_negative_quality_gives_refused_damping():
    zeta = equations.damping(-50)
    assert zeta == pytest.approx(-0.01)
    with pytest.raises(ValueError):
        equations.time_constant(zeta, 2 * math.pi * 500e6)


def test_critical_coupling_beside_thesis():
    value = equations.critical_coupling(2 * math.pi * 500e6, 50, 6.4e-9)
    thesis = 0.18e-12
    print(f"critical coupling {value * 1e12:.4f} pF, thesis 0.18 pF, thesis / ours {thesis / value:.3f}")


def test_critical_coupling_form():
    assert equations.critical_coupling(1.0, 1.0, 1.0) == pytest.approx(math.sqrt(2) / 2)
    assert equations.critical_coupling(2.0, 3.0, 5.0) == pytest.approx(math.sqrt(2) / (2 * 3 * 4 * 5))


# loop derivation

def test_loop_polynomial_and_quality():
    x = symbol
    loop = equations.loop()
    expected = [1, x.g_bp / x.c_bp + x.g_lp / x.c_lp, (x.gm1 * x.gm2 + x.g_bp * x.g_lp) / (x.c_bp * x.c_lp)]
    for coefficient, reference in zip(loop.polynomial.all_coeffs(), expected):
        assert sp.simplify(coefficient - reference) == 0
    assert sp.simplify(loop.w0 / loop.q - expected[1]) == 0


def test_equal_loop_reduces_to_gm_over_c():
    x = symbol
    equal = equations.equal_loop()
    assert sp.simplify(equal.w0_approx - x.gm_w / x.c) == 0
    assert sp.simplify(equal.q_approx - x.gm_w / (x.g_bp + x.g_lp)) == 0


def test_lecture_quality():
    x = symbol
    expected = x.gm_w / (5 * x.g_ds + x.gm_q - x.gm_qp)
    assert sp.simplify(equations.lecture_quality() - expected) == 0


# loop figures against numeric roots

def test_quality_matches_roots_for_unequal_values():
    g_bp, g_lp, c_bp, c_lp = 6e-6, 1.5e-6, 1.19e-12, 1.52e-12
    root = loop_root(GM, g_bp, g_lp, c_bp, c_lp)

    assert equations.quality(GM, g_bp, g_lp, c_bp, c_lp) == pytest.approx(root_quality(root), rel=1e-9)


def test_symbolic_quality_matches_numeric():
    x = symbol
    values = {x.gm1: GM, x.gm2: GM, x.g_bp: 6e-6, x.g_lp: 1.5e-6, x.c_bp: 1.19e-12, x.c_lp: 1.52e-12}
    symbolic = float(equations.loop().q.subs(values))
    assert symbolic == pytest.approx(equations.quality(GM, 6e-6, 1.5e-6, 1.19e-12, 1.52e-12), rel=1e-12)


def test_w0_matches_root_without_loss_on_lp():
    c_bp, c_lp = 1.19e-12, 1.52e-12
    root = loop_root(GM, 8e-6, 0.0, c_bp, c_lp)
    assert equations.w0(GM, math.sqrt(c_bp * c_lp)) == pytest.approx(abs(root), rel=1e-12)


def test_w0_with_loss_on_both_nodes():
    g_bp, g_lp = 6e-6, 1.5e-6
    root = loop_root(GM, g_bp, g_lp, C, C)
    error = equations.w0(GM, C) / abs(root) - 1
    assert abs(error) < g_bp * g_lp / GM**2
    assert equations.f0(GM, C) == pytest.approx(abs(root) / (2 * math.pi), rel=g_bp * g_lp / GM**2)


def test_factor_of_two_in_capacitance_caught():
    root = loop_root(GM, 8e-6, 0.0, C, C)
    assert equations.w0(GM, C) == pytest.approx(abs(root), rel=1e-9)
    assert equations.w0(GM, 2 * C) != pytest.approx(abs(root), rel=0.1)
    assert equations.quality(GM, 8e-6, 0.0, 2 * C, C) != pytest.approx(root_quality(root), rel=0.1)


def test_quality_is_signed_for_negative_damping():
    root = loop_root(GM, -2e-6, 0.5e-6, C, C)
    assert root.real > 0
    assert equations.quality(GM, -2e-6, 0.5e-6) == pytest.approx(root_quality(root), rel=1e-9)


def test_quality_refuses_a_real_pole():
    with pytest.raises(ValueError, match="real pole"):
        equations.quality(GM, -GM, GM * 1.0000001)
    assert equations.quality(GM, -GM, GM * 0.999) < 0


def test_quality_needs_both_capacitances():
    with pytest.raises(ValueError, match="both"):
        equations.quality(GM, 8e-6, 0.0, c_bp=C)


def test_quality_at_zero_damping():
    assert equations.quality(GM, 1e-6, -1e-6) == math.inf


def test_bandwidth_and_damping():
    assert equations.bandwidth(10.7e6, 20) == pytest.approx(535e3)
    assert equations.damping(20) == pytest.approx(0.025)


# excess phase

def test_excess_phase_derivation():
    x = symbol
    derived = equations.excess_phase()
    assert sp.simplify(derived.shift_approx + x.phi1 + x.phi2) == 0


@pytest.mark.parametrize("phases", [(0.01, 0.01), (0.02, 0.02), (0.01, 0.02), (0.02, 0.01)])
def test_excess_phase_loss_against_delayed_roots(phases):
    g_bp = 0.1 * GM
    w0 = equations.w0(GM, C)
    delay = sum(phases) / w0
    undelayed = 1 / root_quality(loop_root(GM, g_bp, 0.0, C, C))
    delayed = 1 / root_quality(delayed_root(GM, g_bp, 0.0, C, delay))

    loss = equations.excess_phase_loss(*phases)
    assert undelayed - delayed == pytest.approx(loss, rel=0.01)
    assert undelayed - delayed != pytest.approx(loss / 2, rel=0.1)


@pytest.mark.parametrize("phase", [0.01, 0.02])
def test_phase_of_zero_against_roots(phase):
    g_bp = 0.1 * GM
    w0 = equations.w0(GM, C)
    cgd = phase * GM / w0
    assert equations.phase_of_zero(w0, GM, cgd) == pytest.approx(phase)

    # both integrators as gm - s cgd
    tau = cgd / GM
    coefficients = np.polyadd(np.polymul([C, g_bp], [C, 0.0]), GM**2 * np.polymul([-tau, 1], [-tau, 1]))
    shift = 1 / root_quality(loop_root(GM, g_bp, 0.0, C, C)) - 1 / root_quality(upper_root(coefficients))
    loss = equations.excess_phase_loss(equations.phase_of_zero(w0, GM, cgd), equations.phase_of_zero(w0, GM, cgd))
    assert shift == pytest.approx(loss, rel=0.01)


# noise

def test_noise_integrals_equal_loop():
    x = symbol
    integrals = equations.noise_integrals()
    expected = 1 / (4 * x.c * x.g_bp)
    assert sp.simplify(integrals.bp_equal - expected) == 0
    assert sp.simplify(integrals.lp_equal - expected) == 0


@pytest.mark.parametrize("node", ["bp", "lp"])
def test_noise_closed_form_against_quad_at_q20(node):
    q = 20
    g_bp = GM / q
    w0 = equations.w0(GM, C)
    transfers = equations.noise_transfers()
    values = {symbol.gm1: GM, symbol.gm2: GM, symbol.g_bp: g_bp, symbol.g_lp: 0, symbol.c_bp: C, symbol.c_lp: C}
    transfer = sp.lambdify(symbol.s, getattr(transfers, node).subs(values), "numpy")

    numeric = noise_integral(transfer, w0)
    closed = q / (4 * GM * C)
    assert numeric == pytest.approx(closed, rel=1e-6)
    assert equations.quality(GM, g_bp) == pytest.approx(q)


@pytest.mark.parametrize("node", ["bp", "lp"])
def test_general_noise_closed_form_against_quad(node):
    values = {
        symbol.gm1: GM, symbol.gm2: 0.9 * GM, symbol.g_bp: 3e-6, symbol.g_lp: 1e-6,
        symbol.c_bp: 1.19e-12, symbol.c_lp: 1.4e-12,
    }
    transfer = sp.lambdify(symbol.s, getattr(equations.noise_transfers(), node).subs(values), "numpy")
    closed = float(getattr(equations.noise_integrals(), node).subs(values))
    numeric = noise_integral(transfer, abs(loop_root(GM, 3e-6, 1e-6, 1.19e-12, 1.4e-12)))
    assert numeric == pytest.approx(closed, rel=1e-6)


def test_output_noise_totals_and_shares():
    noise = equations.output_noise({"gm_w2": 3e-24, "gm_q": 1e-24}, {"gm_w1": 4e-24}, GM, C, 20)
    per_side = 8e-24 * 20 / (4 * GM * C)

    assert noise.per_side == pytest.approx(per_side)
    assert noise.differential == pytest.approx(2 * per_side)
    assert noise.shares == pytest.approx({"gm_w2": 0.375, "gm_q": 0.125, "gm_w1": 0.5})


def test_output_noise_takes_a_zero_source():
    noise = equations.output_noise({"gm_q": 0.0}, {"gm_w1": 4e-24}, GM, C, 20)
    assert noise.shares == pytest.approx({"gm_q": 0.0, "gm_w1": 1.0})


@pytest.mark.parametrize(
    "sources_bp, sources_lp, message",
    [
        ({"a": 1e-24}, {"a": 1e-24}, "both nodes"),
        ({"a": -1e-30}, {}, "negative"),
        ({"a": float("nan")}, {}, "finite"),
        ({"a": "1e-24"}, {}, "number"),
        ({}, {}, "no noise source"),
        ({"a": 0.0}, {}, "no noise source"),
        ([("a", 1e-24)], {}, "map names"),
        ({"a": 1e-24}, None, "map names"),
    ],
)
def test_output_noise_refuses_bad_sources(sources_bp, sources_lp, message):
    with pytest.raises(ValueError, match=message):
        equations.output_noise(sources_bp, sources_lp, GM, C, 20)


@pytest.mark.parametrize("q", [0, -20, float("nan")])
def test_output_noise_refuses_unstable_quality(q):
    with pytest.raises(ValueError):
        equations.output_noise({"a": 1e-24}, {}, GM, C, q)


def test_weak_inversion_noise():
    thermal = 1.380649e-23 * 300.15 / 1.602176634e-19
    expected = 2 * 1.602176634e-19 * (GM * 1.3 * thermal)
    assert equations.weak_inversion_noise(GM, 1.3, 27) == pytest.approx(expected, rel=1e-12)


def test_strong_inversion_noise():
    expected = 4 * 1.380649e-23 * 398.15 * (2 / 3) * GM
    assert equations.strong_inversion_noise(GM, 125) == pytest.approx(expected, rel=1e-12)
    assert equations.strong_inversion_noise(GM, 125, gamma=1.0) == pytest.approx(expected * 1.5, rel=1e-12)


def test_slope_factor_limit():
    assert equations.weak_inversion_noise(GM, 1.0, 27) > 0
    with pytest.raises(ValueError, match="slope factor"):
        equations.weak_inversion_noise(GM, 0.999, 27)


def test_temperature_limit():
    assert equations.strong_inversion_noise(GM, -273.14) > 0
    with pytest.raises(ValueError, match="absolute zero"):
        equations.strong_inversion_noise(GM, -273.15)
    with pytest.raises(ValueError, match="absolute zero"):
        equations.weak_inversion_noise(GM, 1.3, -273.16)


# count window and retune time

def test_count_window_hand_case():
    # 0.1 % at 1 MHz: a step of one crossing in 1000, 2000 crossings a millisecond
    assert equations.count_window(1e-3, 1e6) == pytest.approx(0.5e-3)
    assert equations.count_window(2e-4, 10.7e6) == pytest.approx(1 / (2 * 10.7e6 * 2e-4))


@pytest.mark.parametrize("resolution", [0.0, -1e-4, 1.0, 1.5, float("nan"), None, "0.02%"])
def test_count_window_refuses_bad_resolution(resolution):
    with pytest.raises(ValueError):
        equations.count_window(resolution, 10.7e6)


def test_count_window_just_inside_limits():
    assert equations.count_window(0.999, 1.0) == pytest.approx(1 / 1.998)
    assert equations.count_window(1e-12, 1.0) == pytest.approx(5e11)


def test_retune_time_hand_case():
    # w0 = 1e6 rad/s and Q = 5 give tau = 10 us, so one settle is 30 us.
    # Two coarse steps and two final codes, each with an F change and three Q changes,
    # are 16 settles (480 us), then 2 x 100 us coarse and 2 x 1 ms fine.
    f0 = 1e6 / (2 * math.pi)
    total = equations.retune_time(f0, 5, 2, 3, 100e-6, 1e-3)
    assert total == pytest.approx(480e-6 + 200e-6 + 2e-3)


def test_retune_time_settle_count():
    f0 = 1e6 / (2 * math.pi)
    longer = equations.retune_time(f0, 5, 2, 3, 100e-6, 1e-3, settle_taus=4)
    assert longer - equations.retune_time(f0, 5, 2, 3, 100e-6, 1e-3) == pytest.approx(16 * 10e-6)


def test_retune_time_for_the_biquad():
    f0 = 10.7e6
    coarse = equations.count_window(0.00275, f0)
    fine = equations.count_window(0.0002, f0)
    total = equations.retune_time(f0, 20, 7, 5, coarse, fine)
    print(f"coarse window {coarse * 1e6:.2f} us, fine window {fine * 1e6:.2f} us, retune {total * 1e3:.4f} ms")
    settle = 3 * 2 * 20 / (2 * math.pi * f0)
    assert total == pytest.approx(54 * settle + 7 * coarse + 2 * fine)


@pytest.mark.parametrize("bits", [0, -1, 2.0, True, None, "7"])
def test_bit_counts_must_be_whole_and_positive(bits):
    with pytest.raises(ValueError):
        equations.retune_time(10.7e6, 20, bits, 5, 17e-6, 234e-6)
    with pytest.raises(ValueError):
        equations.thesis_retune_delay(500e6, 10e6, 7, bits, 320e-6)


def test_one_bit_is_enough():
    assert equations.retune_time(10.7e6, 20, 1, 1, 17e-6, 234e-6) > 0
    assert equations.thesis_retune_delay(500e6, 10e6, np.int64(1), 1, 320e-6) > 0


@pytest.mark.parametrize("q_design", [0, -20, float("nan"), float("inf")])
def test_retune_time_refuses_bad_quality(q_design):
    with pytest.raises(ValueError):
        equations.retune_time(10.7e6, q_design, 7, 5, 17e-6, 234e-6)


# garbled input

GARBLED = [float("nan"), float("inf"), -1.0, 0.0, None, "80u", True]


@pytest.mark.parametrize("value", GARBLED)
def test_w0_refuses_garbled_gm_and_c(value):
    with pytest.raises(ValueError):
        equations.w0(value, C)
    with pytest.raises(ValueError):
        equations.f0(GM, value)


@pytest.mark.parametrize("value", GARBLED)
def test_quality_refuses_garbled_gm_and_c(value):
    with pytest.raises(ValueError):
        equations.quality(value, 4e-6)
    with pytest.raises(ValueError):
        equations.quality(GM, 4e-6, 0.0, value, C)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), None, "4u"])
def test_quality_refuses_garbled_conductance(value):
    with pytest.raises(ValueError):
        equations.quality(GM, value)
    with pytest.raises(ValueError):
        equations.quality(GM, 4e-6, value)


@pytest.mark.parametrize("value", GARBLED)
def test_other_figures_refuse_garbled_input(value):
    calls = [
        lambda: equations.bandwidth(value, 20),
        lambda: equations.bandwidth(10.7e6, value),
        lambda: equations.time_constant(0.025, value),
        lambda: equations.phase_of_zero(value, GM, 1e-15),
        lambda: equations.phase_of_zero(6.7e7, value, 1e-15),
        lambda: equations.phase_of_zero(6.7e7, GM, value),
        lambda: equations.count_time(value, 320),
        lambda: equations.count_time(1e6, value),
        lambda: equations.critical_coupling(value, 50, 6.4e-9),
        lambda: equations.critical_coupling(3.1e9, 50, value),
        lambda: equations.output_noise({"a": 1e-24}, {}, value, C, 20),
        lambda: equations.output_noise({"a": 1e-24}, {}, GM, value, 20),
        lambda: equations.weak_inversion_noise(value, 1.3, 27),
        lambda: equations.strong_inversion_noise(value, 27),
        lambda: equations.thesis_retune_delay(value, 10e6, 7, 5, 320e-6),
        lambda: equations.thesis_retune_delay(500e6, 10e6, 7, 5, value),
        lambda: equations.retune_time(10.7e6, 20, 7, 5, value, 234e-6),
        lambda: equations.retune_time(10.7e6, 20, 7, 5, 17e-6, value),
    ]
    for call in calls:
        with pytest.raises(ValueError):
            call()


@pytest.mark.parametrize("value", [float("nan"), None, "0.01"])
def test_phases_refuse_garbled_input(value):
    with pytest.raises(ValueError):
        equations.excess_phase_loss(value, 0.01)
    with pytest.raises(ValueError):
        equations.damping(value)
