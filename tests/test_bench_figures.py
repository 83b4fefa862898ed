import math

import numpy as np
import pytest

from sulqa import spice
from sulqa.bench import figures
from sulqa.bench.figures import TRIM_SLACK, FigureError, Point


def sweep(inverse_qs, first=0):
    return [Point(first + index, 10.7e6, value) for index, value in enumerate(inverse_qs)]


# from 0.1 the 1/Q falls by 0.0085 a code, so code 12 is the first to oscillate
EVEN = sweep([0.1 - 0.0085 * code for code in range(16)])

GARBLED = [
    None,
    [],
    5,
    [(0, 10.7e6, 0.1)],
    [Point(0, 10.7e6, math.nan), Point(1, 10.7e6, -0.1)],
    [Point(0, math.inf, 0.1), Point(1, 10.7e6, -0.1)],
    [Point(0, -1.0, 0.1), Point(1, 10.7e6, -0.1)],
    [Point(0, 10.7e6, "0.1"), Point(1, 10.7e6, -0.1)],
    [Point(0.5, 10.7e6, 0.1), Point(1, 10.7e6, -0.1)],
    [Point(True, 10.7e6, 0.1), Point(2, 10.7e6, -0.1)],
    [Point(1, 10.7e6, 0.1), Point(0, 10.7e6, -0.1)],
    [Point(0, 10.7e6, 0.1), Point(0, 10.7e6, -0.1)],
]
POINT_FIGURES = [figures.oscillating, figures.q_near20, figures.steps, figures.step_ratio_min, figures.step_units,
                 figures.osc_code_frac]


@pytest.mark.parametrize("figure", POINT_FIGURES)
@pytest.mark.parametrize("points", GARBLED)
def test_garbled_points_fail(figure, points):
    with pytest.raises(FigureError):
        figure(points)


def test_point_is_frozen():
    with pytest.raises(AttributeError):
        EVEN[0].inverse_q = 0


# oscillating

def test_first_oscillating_point():
    assert figures.oscillating(EVEN) == 12
    assert figures.oscillating(sweep([0.1, 0.0, -0.01, 0.02, -0.02])) == 2


def test_no_oscillating_point_fails():
    with pytest.raises(FigureError, match="no code oscillates"):
        figures.oscillating(sweep([0.1, 0.05, 0.0]))


# q_near20

@pytest.mark.parametrize("inverse_qs, expected", [
    ([1 / 19, 1 / 22, -0.01], (0, 19)),
    ([1 / 22, 1 / 19, -0.01], (1, 19)),
    ([1 / 21, 1 / 18, -0.01], (0, 21)),
    ([1 / 18, 1 / 21, -0.01], (1, 21)),
    ([1 / 10, 1 / 19.5, 1 / 20.5, 1 / 40, -0.01], (1, 19.5)),
    ([1 / 16, 1 / 24, -0.01], (0, 16)),
    ([1 / 24, 1 / 16, -0.01], (0, 24)),
    ([1 / 19, 1 / 19, -0.01], (0, 19)),
    ([1 / 10, 1 / 21, 1 / 21, -0.01], (1, 21)),
])
def test_q_nearest_20(inverse_qs, expected):
    code, q = figures.q_near20(sweep(inverse_qs))
    assert code == expected[0]
    assert q == pytest.approx(expected[1])


def test_q_near20_looks_only_before_the_first_oscillating_code():
    # code 3 has Q = 20 but follows the oscillating code 2
    assert figures.q_near20(sweep([1 / 10, 1 / 15, -0.01, 1 / 20])) == (1, pytest.approx(15))


def test_q_near20_of_a_sweep_that_never_oscillates():
    assert figures.q_near20(sweep([1 / 10, 1 / 21, 1 / 40], first=4)) == (5, pytest.approx(21))


def test_q_near20_with_an_oscillating_first_code_fails():
    with pytest.raises(FigureError, match="already oscillates"):
        figures.q_near20(sweep([-0.01, 0.05]))


# steps

def test_steps_run_to_the_first_oscillating_code():
    falls = figures.steps(EVEN)
    assert len(falls) == 12
    assert falls == pytest.approx([0.0085] * 12, abs=1e-12)


def test_steps_need_consecutive_codes_from_0():
    with pytest.raises(FigureError, match="without a gap"):
        figures.steps(sweep([0.1, 0.05, -0.01], first=1))
    points = sweep([0.1, 0.05, -0.01])
    with pytest.raises(FigureError, match="without a gap"):
        figures.steps([points[0], Point(2, 10.7e6, 0.05), Point(3, 10.7e6, -0.01)])


def test_steps_fail_when_code_0_oscillates_or_none_does():
    with pytest.raises(FigureError, match="code 0 already oscillates"):
        figures.steps(sweep([-0.01, -0.02]))
    with pytest.raises(FigureError, match="no code oscillates"):
        figures.steps(sweep([0.1, 0.05]))


@pytest.mark.parametrize("inverse_qs", [[0.1, 0.09, 0.07, 0.05, 0.03, -0.01],
                                        [0.1, 0.06, 0.04, 0.02, 0.0, -0.01]])
def test_step_ratio_min_with_the_small_step_first_or_last(inverse_qs):
    # steps 0.01, 0.02, 0.02, 0.02, 0.04 in one order or the other
    assert figures.step_ratio_min(sweep(inverse_qs)) == pytest.approx(0.5)


def test_step_units_show_a_doubled_step():
    units = figures.step_units(sweep([0.05, 0.04, 0.02, 0.01, 0.0, -0.01]))
    assert units == pytest.approx([1, 2, 1, 1, 1])


@pytest.mark.parametrize("figure", [figures.step_ratio_min, figures.step_units])
def test_one_step_fails(figure):
    with pytest.raises(FigureError, match="1 step, at least two"):
        figure(sweep([0.01, -0.01]))


@pytest.mark.parametrize("figure", [figures.step_ratio_min, figures.step_units])
def test_median_step_that_is_not_positive_fails(figure):
    with pytest.raises(FigureError, match="median step .* is not positive"):
        figure(sweep([0.1, 0.1, 0.1, 0.1, -0.2]))


# osc_code_frac

def test_osc_code_frac_by_hand():
    assert figures.osc_code_frac(EVEN) == pytest.approx(0.1 / 0.0085, abs=1e-9)


def test_osc_code_frac_between_codes_that_are_not_neighbours():
    points = [Point(2, 10.7e6, 0.03), Point(6, 10.7e6, -0.01)]
    assert figures.osc_code_frac(points) == pytest.approx(5)


def test_osc_code_frac_at_a_stable_code_with_zero_inverse_q():
    assert figures.osc_code_frac(sweep([0.02, 0.0, -0.02])) == pytest.approx(1)


def test_osc_code_frac_fails_when_the_first_code_oscillates():
    with pytest.raises(FigureError, match="already oscillates"):
        figures.osc_code_frac(sweep([-0.01, -0.02]))


# trim

def test_trim_just_past_the_slack_in_both_senses():
    unit = 0.0085
    slack = TRIM_SLACK * unit
    assert figures.trim([0.05, 0.05 - 1.001 * slack, 0.05 - 2.002 * slack], unit)[0] == 1
    assert figures.trim([0.05, 0.05 - 0.999 * slack, 0.05 - 2.002 * slack], unit)[0] == 0
    assert figures.trim([0.05, 0.05 - 1.001 * slack, 0.05 - 1.001 * slack - 0.999 * slack], unit)[0] == 0


def test_trim_rising_anywhere_does_not_fall():
    unit = 0.0085
    assert figures.trim([0.05, 0.04, 0.045, 0.03], unit) == (0, pytest.approx(0.02 / unit))
    assert figures.trim([0.05, 0.055, 0.04, 0.03], unit) == (0, pytest.approx(0.02 / unit))


def test_trim_step_units():
    assert figures.trim([0.06, 0.05, 0.04, 0.0315], 0.0085) == (1, pytest.approx(3.3529411764, rel=1e-9))


@pytest.mark.parametrize("inverse_qs, unit", [
    ([0.05, 0.04], 0.0085), ([], 0.0085), (None, 0.0085), (0.05, 0.0085),
    ([0.05, math.nan, 0.03], 0.0085), ([0.05, "0.04", 0.03], 0.0085),
    ([0.05, 0.04, 0.03], 0), ([0.05, 0.04, 0.03], -0.0085), ([0.05, 0.04, 0.03], math.inf),
    ([0.05, 0.04, 0.03], None),
])
def test_trim_garbled_input_fails(inverse_qs, unit):
    with pytest.raises(FigureError):
        figures.trim(inverse_qs, unit)


# supply and common mode

def test_idd_in_microamps():
    assert figures.idd_ua(-410e-6, 20e-6) == pytest.approx(430)
    assert figures.idd_ua(np.float64(410e-6), -20e-6) == pytest.approx(430)


@pytest.mark.parametrize("currents", [(math.nan, 1e-6), (1e-6, math.inf), (None, 1e-6), (1e-6, "2e-6"),
                                      (1e-6 + 1e-9j, 1e-6), (True, 1e-6)])
def test_idd_garbled_input_fails(currents):
    with pytest.raises(FigureError):
        figures.idd_ua(*currents)


def test_cmrr():
    assert figures.cmrr_db(10 + 0j, 0.01j) == pytest.approx(60)
    assert figures.cmrr_db(0.01, -10j) == pytest.approx(-60)
    assert figures.cmrr_db(np.complex128(3 + 4j), 0.005) == pytest.approx(60)


@pytest.mark.parametrize("gains, message", [
    ((0j, 0.01), "differential gain is zero"),
    ((complex(math.inf, 0), 0.01), "differential gain is not finite"),
    ((complex(0, math.nan), 0.01), "differential gain is not finite"),
    ((1.0, 0j), "common-mode gain is zero"),
    ((1.0, math.nan), "common-mode gain is not finite"),
    ((None, 0.01), "must be a number"),
    ((1.0, "0.01"), "must be a number"),
])
def test_cmrr_garbled_input_fails(gains, message):
    with pytest.raises(FigureError, match=message):
        figures.cmrr_db(*gains)


# report

def test_report_reads_back_as_figures():
    lines = figures.report({"osc_code_frac": 11.764705882, "idd_ua": 430.0, "cmrr_db": -3.2e-7, "q_code": 4})
    assert lines == ["osc_code_frac = 11.7647", "idd_ua = 430", "cmrr_db = -3.2e-07", "q_code = 4"]
    found = spice.figures("\n".join(lines), ["osc_code_frac", "idd_ua", "cmrr_db", "q_code"])
    assert found == {"osc_code_frac": 11.7647, "idd_ua": 430.0, "cmrr_db": -3.2e-7, "q_code": 4.0}


@pytest.mark.parametrize("values", [None, {}, [("idd_ua", 1.0)], {"idd ua": 1.0}, {"2x": 1.0}, {"": 1.0},
                                    {3: 1.0}, {"idd_ua": math.inf}, {"idd_ua": math.nan}, {"idd_ua": "1"},
                                    {"idd_ua": None}, {"idd_ua": 1j}, {"ok": 1.0, "bad": -math.inf}])
def test_report_garbled_input_fails(values):
    with pytest.raises(FigureError):
        figures.report(values)
