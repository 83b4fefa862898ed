"""A second-order section (b1 s + b0) / (s^2 + a1 s + a0) fitted to an AC response about its peak."""

import math
from dataclasses import dataclass

import numpy as np

RESIDUAL_MAX = 1e-2
LEAST_POINTS = 5
ITERATIONS = 3


class FitError(ValueError):
    pass


@dataclass(frozen=True)
class Fit:
    f0: float
    a1: float
    a0: float
    b1: float
    b0: float
    inverse_q: float
    q: float
    residual: float


def _solve(s, response, weights):
    # b1 s + b0 - a1 s H - a0 H = s^2 H, each complex row split into two real rows
    columns = np.stack([s, np.ones_like(s), -s * response, -response], axis=1) * weights[:, None]
    target = s**2 * response * weights
    matrix = np.concatenate([columns.real, columns.imag])
    vector = np.concatenate([target.real, target.imag])
    solution, _, rank, _ = np.linalg.lstsq(matrix, vector, rcond=None)
    if rank < 4 or not np.all(np.isfinite(solution)):
        raise FitError("the response does not determine the four coefficients")
    return solution


def fit(frequency, response):
    """Levy's linear fit, then Sanathanan-Koerner iterations weighted by the last denominator."""
    try:
        frequency = np.asarray(frequency, dtype=float)
        response = np.asarray(response, dtype=complex)
    except (TypeError, ValueError) as error:
        raise FitError(f"frequency and response must be arrays of numbers: {error}") from None
    if frequency.ndim != 1 or response.ndim != 1:
        raise FitError("frequency and response must be one-dimensional")
    if frequency.size != response.size:
        raise FitError(f"{frequency.size} frequencies for {response.size} response values")
    if frequency.size < LEAST_POINTS:
        raise FitError(f"{frequency.size} points, at least {LEAST_POINTS} are needed")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(response)):
        raise FitError("a frequency or response value is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise FitError("frequencies must be positive and rise from point to point")

    # s in units of the mean angular frequency and the response in units of
    # its RMS keep the columns of one size
    scale = 2 * math.pi * float(np.mean(frequency))
    s = 1j * 2 * math.pi * frequency / scale
    size = float(np.sqrt(np.mean(np.abs(response) ** 2)))
    if size == 0:
        raise FitError("the response is zero at every point")
    response = response / size
    weights = np.ones(frequency.size)
    for _ in range(ITERATIONS + 1):
        b1, b0, a1, a0 = _solve(s, response, weights)
        denominator = s**2 + a1 * s + a0
        if np.any(denominator == 0):
            raise FitError("the fitted denominator is zero at a data point")
        weights = 1 / np.abs(denominator)

    fitted = (b1 * s + b0) / denominator
    residual = float(np.sqrt(np.mean(np.abs(fitted - response) ** 2) / np.mean(np.abs(response) ** 2)))
    a1, a0, b1, b0 = a1 * scale, a0 * scale**2, b1 * scale * size, b0 * scale**2 * size
    if not a0 > 0:
        raise FitError(f"a0 = {a0:.6g} is not positive, so the fit has no resonance")
    if not residual <= RESIDUAL_MAX:
        raise FitError(f"residual {residual:.3g} is above {RESIDUAL_MAX:g}, so the response is not one biquad")
    inverse_q = a1 / math.sqrt(a0)
    return Fit(f0=math.sqrt(a0) / (2 * math.pi), a1=a1, a0=a0, b1=b1, b0=b0, inverse_q=inverse_q,
               q=math.inf if a1 == 0 else 1 / inverse_q, residual=residual)
