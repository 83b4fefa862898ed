import math

import numpy as np
import pytest

from sulqa import corners, design, spice
from sulqa.analysis import gmid, model, tables
from sulqa.char import transient
from sulqa.char.transient import TransientError

F0 = 10.7e6


def sine(frequency=F0, amplitude=0.02, offset=0.0, cycles=60, step=1e-9, phase=0.3):
    time = np.arange(0, cycles / frequency, step)
    return time, offset + amplitude * np.sin(2 * math.pi * frequency * time + phase)


def write_waveform(path, time, value, header="time bp lp"):
    rows = [header] + [f"{t:.15e} {v:.15e} 0" for t, v in zip(time, value)]
    path.write_text("\n".join(rows) + "\n")


# crossing counter

def test_count_of_a_sine():
    time, value = sine()
    found = transient.count(time, value, cycles=50)
    assert abs(found["frequency"] / F0 - 1) < 1e-6
    assert found["amplitude"] == pytest.approx(0.02, rel=1e-3)


def test_count_with_an_offset():
    time, value = sine(offset=0.006)
    found = transient.count(time, value, cycles=50)
    assert abs(found["frequency"] / F0 - 1) < 1e-6


def test_count_on_uneven_steps():
    uniform, _ = sine()
    rng = np.random.default_rng(7)
    time = np.sort(np.concatenate([uniform, uniform[:-1] + rng.uniform(0.1, 0.9, uniform.size - 1) * 1e-9]))
    value = 0.02 * np.sin(2 * math.pi * F0 * time + 0.3)
    found = transient.count(time, value, cycles=50)
    assert abs(found["frequency"] / F0 - 1) < 1e-6


def test_too_few_crossings():
    time, value = sine(cycles=20)
    with pytest.raises(TransientError, match="rising crossings"):
        transient.count(time, value, cycles=50)


def test_growing_envelope_is_refused():
    time, value = sine()
    value = value * (1 + 0.5 * time / time[-1])
    with pytest.raises(TransientError, match="envelope"):
        transient.count(time, value, cycles=50)


def test_waveform_read_back(tmp_path):
    time, value = sine(cycles=55)
    path = tmp_path / "waveform.dat"
    write_waveform(path, time, value)
    columns = transient.read_waveform(path, ["time", "bp", "lp"])
    found = transient.count(columns["time"], columns["bp"], cycles=50)
    assert abs(found["frequency"] / F0 - 1) < 1e-6


def test_missing_waveform(tmp_path):
    with pytest.raises(TransientError, match="cannot read"):
        transient.read_waveform(tmp_path / "waveform.dat", ["time", "bp", "lp"])


@pytest.mark.parametrize("garble", ["header", "word", "columns", "empty", "time", "nan"])
def test_garbled_waveform(tmp_path, garble):
    time, value = sine(cycles=5)
    path = tmp_path / "waveform.dat"
    write_waveform(path, time, value, "time bp" if garble == "header" else "time bp lp")
    lines = path.read_text().splitlines()
    if garble == "word":
        lines[40] = lines[40].replace("e", "x", 1)
    elif garble == "columns":
        lines[40] += " 1"
    elif garble == "empty":
        lines = lines[:1]
    elif garble == "time":
        lines[40], lines[41] = lines[41], lines[40]
    elif garble == "nan":
        lines[40] = "nan 0 0"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(TransientError):
        transient.read_waveform(path, ["time", "bp", "lp"])


# envelope

@pytest.mark.parametrize("sign", [1, -1])
def test_envelope_just_inside_and_outside(sign):
    inside = [1.0] * 10 + [1 + sign * 0.999 * transient.HOLDS] * 10
    outside = [1.0] * 10 + [1 + sign * 1.001 * transient.HOLDS] * 10
    assert transient.holds(inside)[1]
    assert not transient.holds(outside)[1]


def test_envelope_needs_amplitudes():
    with pytest.raises(TransientError):
        transient.holds([1.0])
    with pytest.raises(TransientError):
        transient.holds([1.0, float("nan")])


# second-order fit

def biquad(frequency, f0, q, b1=1e6, b0=2e12):
    s = 2j * math.pi * frequency
    w0 = 2 * math.pi * f0
    return (b1 * s + b0) / (s * s + w0 / q * s + w0 * w0)


def window(f0=F0, span=0.03, points=241):
    return np.linspace(f0 * (1 - span), f0 * (1 + span), points)


@pytest.mark.parametrize("q", [20, -200])
def test_fit_of_a_known_biquad(q):
    frequency = window()
    found = transient.fit(frequency, biquad(frequency, F0, q))
    assert found["f0"] == pytest.approx(F0, rel=1e-9)
    assert found["a1"] == pytest.approx(2 * math.pi * F0 / q, rel=1e-6)
    assert found["residual"] < 1e-9


def test_fit_of_a_garbled_response():
    frequency = window()
    response = biquad(frequency, F0, 20)
    response[::7] *= 1.5
    with pytest.raises(TransientError, match="second-order fit leaves"):
        transient.fit(frequency, response)


@pytest.mark.parametrize("garble", ["nan", "short", "backwards"])
def test_fit_refuses_bad_input(garble):
    frequency = window()
    response = biquad(frequency, F0, 20)
    if garble == "nan":
        response[10] = complex("nan")
    elif garble == "short":
        frequency, response = frequency[:5], response[:5]
    else:
        frequency = frequency[::-1]
    with pytest.raises(TransientError):
        transient.fit(frequency, response)


@pytest.mark.parametrize("first, second", [(1.0, 0.5), (0.5, 1.0)])
def test_peak_picks_the_greater(first, second):
    frequency = window(span=0.2, points=801)
    response = first * biquad(frequency, F0 * 0.9, 50) + second * biquad(frequency, F0 * 1.1, 50)
    expected = F0 * (0.9 if first > second else 1.1)
    assert transient.peak(frequency, response) == pytest.approx(expected, rel=2e-3)


def test_peak_at_the_edge_is_refused():
    frequency = window()
    with pytest.raises(TransientError, match="edge"):
        transient.peak(frequency, biquad(frequency, F0 * 1.1, 20))


# first oscillating code

@pytest.mark.parametrize("guess", [1, 6, 12, 31])
def test_first_oscillating_from_any_guess(guess):
    code, known = transient.first_oscillating(lambda code: 7.5 - code, guess, 31)
    assert code == 8
    assert known[7] > 0 > known[8]


def test_first_oscillating_with_zero_damping_below():
    code, _ = transient.first_oscillating(lambda code: 7.0 - code, 3, 31)
    assert code == 8


@pytest.mark.parametrize("damping, match", [(lambda code: -1.0 - code, "no Q unit"),
                                            (lambda code: 40.0 - code, "does not oscillate")])
def test_first_oscillating_out_of_range(damping, match):
    with pytest.raises(TransientError, match=match):
        transient.first_oscillating(damping, 5, 31)


def test_first_oscillating_refuses_a_rising_damping():
    with pytest.raises(TransientError, match="rises"):
        transient.first_oscillating(lambda code: -1.0 if code == 4 else 1.0, 5, 31)


@pytest.mark.parametrize("below, at, expected", [(3.0, -1.0, 0.25), (1.0, -3.0, 0.75)])
def test_excess_in_either_order(below, at, expected):
    assert transient.excess(below, at) == pytest.approx(expected)


@pytest.mark.parametrize("below, at", [(-1.0, -2.0), (2.0, 1.0), (1.0, 0.0)])
def test_excess_needs_a_bracket(below, at):
    with pytest.raises(TransientError):
        transient.excess(below, at)


# comparison

@pytest.mark.parametrize("sign", [1, -1])
def test_comparison_just_inside_and_outside(sign):
    tolerance = transient.TOLERANCE
    inside = transient.compare(0.05 + sign * 0.999 * tolerance, 0.03, 0.02)
    outside = transient.compare(0.05 + sign * 1.001 * tolerance, 0.03, 0.02)
    assert inside[1] and not outside[1]
    assert inside[0] == pytest.approx(sign * 0.999 * tolerance)


def test_comparison_of_a_missing_figure():
    with pytest.raises(TransientError):
        transient.compare(float("nan"), 0.03, 0.02)


def test_trapezoid_error_at_one_nanosecond():
    leading, exact = transient.trapezoid_error(F0, 1e-9)
    assert leading == pytest.approx(100 * (2 * math.pi * F0 * 1e-9) ** 2 / 12)
    assert exact < leading
    assert leading - exact == pytest.approx(100 * (2 * math.pi * F0 * 1e-9) ** 4 / 80, rel=0.01)


# device count

def test_device_count():
    deck = "\n".join([
        "* title",
        ".subckt pair A B S",
        "X1 A B S S sky130_fd_pr__nfet_01v8 W=1 L=1 m=4",
        "X2 B A S S sky130_fd_pr__pfet_01v8 W=1 L=1",
        ".ends",
        "x1 a b s pair",
        "x2 a b s pair m=2",
        "c1 a 0 1p",
    ])
    assert transient.device_count(deck) == {"nfet_01v8": 3, "nfet_01v8 fingers": 12, "pfet_01v8": 3,
                                            "pfet_01v8 fingers": 3, "capacitors": 1}


def test_device_count_of_an_unknown_cell():
    with pytest.raises(TransientError, match="neither"):
        transient.device_count("x1 a b nokit_pair")


# the loop's decks

@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    sizes = design.load()
    data = transient.load_tables(sizes, tables.FOLDER)
    figures = model.corner_figures(data, sizes, transient.CORNER)
    corner = corners.load()[transient.CORNER]
    return transient.Bench(sizes, corner, figures, gmid.mim(data.devices), tmp_path_factory.mktemp("runs"))


@pytest.fixture
def decks(monkeypatch):
    found = {}

    def run(deck, folder, name, timeout=None):
        found[name] = deck
        raise spice.SpiceError("not run")

    monkeypatch.setattr(spice, "run", run)
    return found


def test_ac_deck_sets_bp_and_lp_at_half_the_supply(bench, decks):
    with pytest.raises(spice.SpiceError, match="not run"):
        bench.ac(10, 14e6, 17e6, 8, "scan")
    lines = decks["char_loop_ac"].splitlines()
    assert lines[1:5] == [f".nodeset v({net})=0.9" for net in ("bpp", "bpn", "lpp", "lpn")]


def test_transient_deck_starts_from_its_initial_condition_alone(bench, decks):
    start = {"bpp": "0.93", "bpn": "0.91", "lpp": "0.9", "lpn": "0.9"}
    with pytest.raises(spice.SpiceError, match="not run"):
        bench.transient(10, start, 1e-8)
    deck = decks["char_loop_tran"]
    assert ".nodeset" not in deck
    assert ".ic v(bpp)=0.93 v(bpn)=0.91 v(lpp)=0.9 v(lpn)=0.9" in deck


@pytest.mark.parametrize("step, share", [(transient.REFERENCE_STEP, 1.0), (transient.STEP, 0.0)])
def test_steps_are_counted_against_the_runs_own_step(step, share):
    time = np.arange(0, 2e-7, transient.REFERENCE_STEP)
    assert transient.steps(time, 0, time[-1], step)["at_step"] == share
