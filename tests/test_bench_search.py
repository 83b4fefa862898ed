from types import SimpleNamespace

import pytest

from sulqa.bench import circuit, qsweep


class FakeBiquad:
    """f0 falls with the F code and 1/Q with the Q code, as the real biquad's do."""

    def __init__(self, f0=lambda code: 14e6 / (1 + 0.004 * code), inverse_q=lambda code: 0.1 - 0.0085 * code):
        self.f0 = f0
        self.inverse_q = inverse_q
        self.f_code = 0
        self.q_code = 0
        self.fits = 0
        self.vdd = 1.8

    def set(self, f_code=None, q_code=None):
        if f_code is not None:
            self.f_code = f_code
        if q_code is not None:
            self.q_code = q_code

    def response(self):
        self.fits += 1
        return SimpleNamespace(f0=self.f0(self.f_code), inverse_q=self.inverse_q(self.q_code))


def nearest(f0):
    return min(range(128), key=lambda code: abs(f0(code) - circuit.TARGET))


def test_search_finds_the_nearest_code_in_few_fits():
    biquad = FakeBiquad()
    code, found, fits = circuit.search_f(biquad)
    assert code == nearest(biquad.f0)
    assert found.f0 == biquad.f0(code)
    assert fits <= 10


@pytest.mark.parametrize("low_side", [True, False])
def test_search_picks_the_nearer_neighbour_on_either_side(low_side):
    # f0 steps 1 % a code; the target sits 0.3 % of a step from one neighbour
    base = 10.7e6 * (1.003 if low_side else 1.007)
    biquad = FakeBiquad(f0=lambda code: base * 1.01 ** (50 - code))
    code, found, _ = circuit.search_f(biquad)
    assert code == (50 if low_side else 51)
    assert code == nearest(biquad.f0)


def test_search_stops_at_either_end():
    assert circuit.search_f(FakeBiquad(f0=lambda code: 9e6 / (1 + 0.004 * code)))[0] == 0
    assert circuit.search_f(FakeBiquad(f0=lambda code: 30e6 / (1 + 0.004 * code)))[0] == 127


def test_q_sweep_ends_one_past_the_last_stable_code():
    points = qsweep.sweep_q(FakeBiquad())
    assert [point.code for point in points] == list(range(13))
    assert points[-1].inverse_q < 0 <= points[-2].inverse_q


def test_q_sweep_without_oscillation_fails():
    with pytest.raises(circuit.BenchError):
        qsweep.sweep_q(FakeBiquad(inverse_q=lambda code: 0.5 - 0.0085 * code))


@pytest.mark.parametrize("big_first", [True, False])
def test_f0_move_is_the_largest_of_the_stable_codes(big_first):
    moves = [0.0003, 0.0001] if big_first else [0.0001, 0.0003]
    f0 = [10e6, 10e6 * (1 + moves[0]), 10e6 * (1 + moves[0]) * (1 + moves[1]), 20e6]
    points = [qsweep.figures.Point(code, f0[code], 0.1 - 0.04 * code) for code in range(4)]
    # the last point oscillates, so its f0 jump is not counted
    assert qsweep.f0_move_pct(points) == pytest.approx(0.03)


def test_trim_points_span_the_pair_about_vcm():
    points = qsweep.trim_points(1.8)
    assert points[0] == 0 and points[-1] == 1.8
    assert points == sorted(points)
    assert points[2] == pytest.approx(0.9)


@pytest.mark.parametrize("code", [-1, 128, 1.5, True])
def test_codes_outside_the_bank_are_refused(code):
    biquad = circuit.Biquad(session=None, vdd=1.8)
    with pytest.raises(circuit.BenchError):
        biquad.set(f_code=code)
