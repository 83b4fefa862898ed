import math

import numpy as np
import pytest

from sulqa.bench.fit import RESIDUAL_MAX, FitError, fit

F0 = 10.7e6
OMEGA = 2 * math.pi * F0
# 41 points within 5 % of f0, set a quarter step off so that none falls on the peak
FREQUENCY = F0 * (0.95 + 0.1 * (np.arange(41) + 0.25) / 41)
S = 2j * math.pi * FREQUENCY


def biquad(inverse_q, frequency=FREQUENCY):
    s = 2j * math.pi * frequency
    return (OMEGA / 20 * s + 0.01 * OMEGA**2) / (s**2 + inverse_q * OMEGA * s + OMEGA**2)


@pytest.mark.parametrize("inverse_q", [1 / 20, 1 / 5000, -1 / 5000, 0.0])
def test_biquad_is_recovered(inverse_q):
    result = fit(FREQUENCY, biquad(inverse_q))
    assert result.f0 == pytest.approx(F0, rel=1e-6)
    assert result.inverse_q == pytest.approx(inverse_q, abs=1e-6)
    assert result.a0 == pytest.approx(OMEGA**2, rel=1e-6)
    assert result.b1 == pytest.approx(OMEGA / 20, rel=1e-6)
    assert result.b0 == pytest.approx(0.01 * OMEGA**2, rel=1e-6)
    assert result.residual < 1e-9
    assert math.copysign(1, result.q) == math.copysign(1, result.inverse_q)


def test_q_of_a_fitted_biquad():
    assert fit(FREQUENCY, biquad(1 / 20)).q == pytest.approx(20, rel=1e-9)
    assert fit(FREQUENCY, biquad(-1 / 5000)).q == pytest.approx(-5000, rel=1e-6)
    assert abs(fit(FREQUENCY, biquad(0.0)).q) > 1e9


def test_response_of_any_size():
    for size in (1e-18, 1e12):
        result = fit(FREQUENCY, size * biquad(1 / 20))
        assert result.inverse_q == pytest.approx(1 / 20, abs=1e-6)
        assert result.b0 == pytest.approx(size * 0.01 * OMEGA**2, rel=1e-6)


def test_inputs_as_lists():
    result = fit(FREQUENCY.tolist(), biquad(1 / 20).tolist())
    assert result.inverse_q == pytest.approx(1 / 20, abs=1e-6)


# A pole at 100 f0 turns the phase by about 0.01 rad over the band. The fit
# still passes and reads it as a slightly higher Q, which matters at Q = 20
# and not at Q = 5000. A pole at 1.4 f0 fails on the residual.

@pytest.mark.parametrize("inverse_q, error", [(1 / 20, 1e-4), (1 / 5000, 1e-6)])
def test_far_pole_is_fitted_with_a_small_error(inverse_q, error):
    pole = 2 * math.pi * 100 * F0
    result = fit(FREQUENCY, biquad(inverse_q) * pole / (S + pole))
    assert result.residual < RESIDUAL_MAX / 10
    assert result.f0 == pytest.approx(F0, rel=1e-5)
    assert abs(result.inverse_q - inverse_q) < error
    assert result.inverse_q < inverse_q


def test_far_pole_shifts_a_low_q_beyond_the_exact_tolerance():
    pole = 2 * math.pi * 100 * F0
    result = fit(FREQUENCY, biquad(1 / 20) * pole / (S + pole))
    assert abs(result.inverse_q - 1 / 20) > 1e-6


def test_near_pole_fails_on_the_residual():
    pole = 2 * math.pi * 1.4 * F0
    with pytest.raises(FitError, match="residual .* is above"):
        fit(FREQUENCY, biquad(1 / 20) * pole / (S + pole))


# residual limit

def alternating(scale):
    response = biquad(1 / 20)
    return response + scale * (-1.0) ** np.arange(FREQUENCY.size) * np.abs(response)


def test_residual_just_under_and_just_over_the_limit():
    # the alternating term is almost orthogonal to every biquad, so the
    # residual grows in proportion to its size
    per_unit = fit(FREQUENCY, alternating(1e-4)).residual / 1e-4
    assert per_unit == pytest.approx(1, rel=0.01)
    under = fit(FREQUENCY, alternating(0.99 * RESIDUAL_MAX / per_unit))
    assert 0.98 * RESIDUAL_MAX < under.residual <= RESIDUAL_MAX
    with pytest.raises(FitError, match="residual 0.0101 is above 0.01"):
        fit(FREQUENCY, alternating(1.01 * RESIDUAL_MAX / per_unit))


# garbled input

@pytest.mark.parametrize("seed", [1, 2, 3])
def test_random_response_fails(seed):
    generator = np.random.default_rng(seed)
    noise = generator.normal(size=FREQUENCY.size) + 1j * generator.normal(size=FREQUENCY.size)
    with pytest.raises(FitError):
        fit(FREQUENCY, noise)


def test_falling_resonance_without_a0_fails():
    # 1 / (s^2 + a1 s - w^2) has a negative a0
    response = 1 / (S**2 + OMEGA / 20 * S - OMEGA**2)
    with pytest.raises(FitError, match="a0 = .* is not positive"):
        fit(FREQUENCY, response)


@pytest.mark.parametrize("change, message", [
    (lambda f, h: (f, np.where(np.arange(f.size) == 7, np.nan, h)), "not finite"),
    (lambda f, h: (np.where(np.arange(f.size) == 7, np.inf, f), h), "not finite"),
    (lambda f, h: (f[:4], h[:4]), "4 points"),
    (lambda f, h: (f, h[:-1]), "41 frequencies for 40"),
    (lambda f, h: (f[::-1], h[::-1]), "rise"),
    (lambda f, h: (np.concatenate([f[:5], f[4:]]), np.concatenate([h[:5], h[4:]])), "rise"),
    (lambda f, h: (f - F0, h), "positive"),
    (lambda f, h: (f, np.zeros_like(h)), "zero at every point"),
    (lambda f, h: (f, np.ones_like(h)), "coefficients"),
    (lambda f, h: (f.reshape(1, -1), h.reshape(1, -1)), "one-dimensional"),
    (lambda f, h: (f, ["peak"] * f.size), "arrays of numbers"),
])
def test_garbled_input_fails(change, message):
    frequency, response = change(FREQUENCY, biquad(1 / 20))
    with pytest.raises(FitError, match=message):
        fit(frequency, response)
