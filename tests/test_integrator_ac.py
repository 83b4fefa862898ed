import math

import numpy as np
import pytest

from sulqa import corners, design
from sulqa.analysis import stacks
from sulqa.analysis.stacks import StackError

# floating capacitor on each node, for f0 near 10.7 MHz with about 93 fF of devices per side
CAPACITOR = 0.55e-12
# floating loss across BP, 8 uS per side or about gm_w / 10
RESISTOR = 250e3
SWEEP = {"points": 241, "start": 8e6, "stop": 14e6}

F0 = 10.7e6


def bandpass(frequency, f0, inverse_q, gain=1.0):
    s = 1j * np.asarray(frequency) / f0
    return gain * inverse_q * s / (s**2 + inverse_q * s + 1)


# the loop in ngspice

def test_loop_against_the_formulas(tmp_path):
    measured, formula = stacks.run_loop(design.load(), corners.load()["tt_27"], tmp_path, CAPACITOR, RESISTOR, SWEEP)

    for state in stacks.STATES:
        print(f"unit {state}: f0 {measured[state]['f0'] / 1e6:.4f} MHz measured, "
              f"{formula[state]['f0'] / 1e6:.4f} MHz from gm_w {formula[state]['gm_w'] * 1e6:.2f} uS "
              f"and C {formula[state]['c_bp'] * 1e12:.4f} pF (BP) {formula[state]['c_lp'] * 1e12:.4f} pF (LP); "
              f"1/Q {measured[state]['inverse_q']:.5f}, fit residual {measured[state]['residual']:.1e}")
    print(f"1/Q step {measured['step']:.5f} measured, {formula['step']:.5f} from gm_pair "
          f"{formula['gm_pair'] * 1e9:.1f} nS over gm_w")

    for state in stacks.STATES:
        stacks.agree(f"f0 unit {state}", measured[state]["f0"], formula[state]["f0"])
    stacks.agree("1/Q step", measured["step"], formula["step"])
    assert abs(measured["on"]["f0"] / F0 - 1) < 0.10


# the check

def test_check_catches_a_factor_of_two():
    step = 0.0080
    for wrong in (2 * step, step / 2):
        with pytest.raises(StackError, match="1/Q step"):
            stacks.agree("1/Q step", wrong, step)


def test_check_just_past_the_tolerance():
    assert stacks.agree("f0", 1.099, 1.0) == pytest.approx(0.099)
    assert stacks.agree("f0", 0.901, 1.0) == pytest.approx(-0.099)
    for wrong in (1.101, 0.899):
        with pytest.raises(StackError):
            stacks.agree("f0", wrong, 1.0)


@pytest.mark.parametrize("value", [math.nan, math.inf, 0.0, -0.008])
def test_check_refuses_bad_figures(value):
    with pytest.raises(StackError):
        stacks.agree("1/Q step", value, 0.008)
    with pytest.raises(StackError):
        stacks.agree("1/Q step", 0.008, value)


# the formulas

def device(gm, gmbs=0.0):
    return {"gm": gm, "gmbs": gmbs, "gds": 0.0}


def test_plain_pair_presents_one_device_gm():
    gm, follow = stacks.pair_gm(device(40e-6, 8e-6), device(40e-6, 8e-6))
    assert gm == pytest.approx(40e-6) and follow == 0


def test_unequal_pair_is_the_two_devices_in_series():
    big, small = 80e-6, 20e-6
    gm, follow = stacks.pair_gm(device(big), device(small))
    assert gm == pytest.approx(2 * big * small / (big + small))
    assert follow == pytest.approx(0.6)
    assert stacks.pair_gm(device(small), device(big))[0] == pytest.approx(gm)


def test_body_effect_of_an_unequal_pair():
    gm, follow = stacks.pair_gm(device(80e-6, 20e-6), device(20e-6))
    assert follow == pytest.approx(0.5)
    assert gm == pytest.approx(30e-6)


# the fit

@pytest.mark.parametrize("inverse_q", [0.05, 0.1, -0.05, 2e-4, -2e-4])
def test_fit_recovers_the_resonance(inverse_q):
    frequency = np.linspace(9e6, 12.5e6, 351)
    fit = stacks.fit_bandpass(frequency, bandpass(frequency, 10.71e6, inverse_q, gain=3e5))
    assert fit["f0"] == pytest.approx(10.71e6, rel=1e-9)
    assert fit["inverse_q"] == pytest.approx(inverse_q, rel=1e-6)


def test_fit_without_damping():
    frequency = np.linspace(9e6, 12.5e6, 351)
    s = 1j * frequency / 10.705e6
    fit = stacks.fit_bandpass(frequency, s / (s**2 + 1))
    assert fit["f0"] == pytest.approx(10.705e6, rel=1e-9)
    assert fit["inverse_q"] == pytest.approx(0.0, abs=1e-9)


def test_fit_peak_on_the_end():
    frequency = np.linspace(9e6, 12.5e6, 351)
    with pytest.raises(StackError, match="end"):
        stacks.fit_bandpass(frequency, bandpass(frequency, 14e6, 0.1))


def test_fit_refuses_another_shape():
    frequency = np.linspace(9e6, 12.5e6, 351)
    twin = bandpass(frequency, 10.5e6, 0.05) + bandpass(frequency, 10.9e6, 0.05)
    with pytest.raises(StackError, match="misses"):
        stacks.fit_bandpass(frequency, twin)


def test_fit_garbled_response():
    frequency = np.linspace(9e6, 12.5e6, 351)
    response = bandpass(frequency, 10.7e6, 0.1)
    response[100] = np.nan
    with pytest.raises(StackError):
        stacks.fit_bandpass(frequency, response)
    with pytest.raises(StackError):
        stacks.fit_bandpass(frequency[:-1], bandpass(frequency, 10.7e6, 0.1))
    with pytest.raises(StackError):
        stacks.fit_bandpass(frequency[::-1], bandpass(frequency, 10.7e6, 0.1))


def test_response_file(tmp_path):
    frequency = np.linspace(9e6, 12.5e6, 11)
    on, off = bandpass(frequency, 10.7e6, 0.09), bandpass(frequency, 10.7e6, 0.1)
    lines = [" frequency bp_on bp_on bp_off bp_off"]
    lines += [f"{f:.10e} {a.real:.10e} {a.imag:.10e} {b.real:.10e} {b.imag:.10e}" for f, a, b in zip(frequency, on, off)]
    path = tmp_path / "loop.dat"
    path.write_text("\n".join(lines) + "\n")
    read, responses = stacks.read_response(path)
    assert np.allclose(read, frequency) and np.allclose(responses["on"], on) and np.allclose(responses["off"], off)

    path.write_text("\n".join(lines[:5] + [lines[5].replace("e", "x", 1)] + lines[6:]) + "\n")
    with pytest.raises(StackError):
        stacks.read_response(path)
    path.write_text("\n".join([" frequency bp_on bp_on"] + lines[1:]) + "\n")
    with pytest.raises(StackError):
        stacks.read_response(path)
    with pytest.raises(StackError):
        stacks.read_response(tmp_path / "none.dat")
