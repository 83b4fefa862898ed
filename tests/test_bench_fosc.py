import math
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from sulqa.bench import circuit, fosc
from sulqa.bench import session as sessions
from sulqa.bench.circuit import BenchError
from sulqa.bench.figures import Point
from sulqa.char import transient

ROOT = Path(__file__).resolve().parent.parent
CORNER = "tt_27"
F0 = 10.7e6
OP = {"bpp": 0.918, "bpn": 0.917, "lpp": 0.8996, "lpn": 0.8994}


def cosine(frequency, amplitude=0.0134, cycles=fosc.SETTLE_CYCLES + fosc.COUNT_CYCLES, growth=0.0):
    time = np.arange(0, cycles / frequency, fosc.STEP)
    envelope = amplitude * (1 + growth * time / time[-1])
    return time, envelope * np.cos(2 * math.pi * frequency * time)


def deck(corner=CORNER):
    return f"* biquad testbench, corner {corner}\n.include \"biquad.spice\"\n.nodeset v(bpp)=0.9\n.end\n"


# deck and start

def test_corner_from_the_title():
    assert fosc.corner_of(deck()) == CORNER


@pytest.mark.parametrize("text", ["* biquad testbench, corner \n.end\n", "* another deck\n.end\n", ""])
def test_title_without_a_corner_fails(text):
    with pytest.raises(BenchError, match="names no corner"):
        fosc.corner_of(text)


def test_start_splits_bp_about_its_op_point():
    start = fosc.initial_condition(OP, 0.02)
    assert start["bpp"] - start["bpn"] == pytest.approx(OP["bpp"] - OP["bpn"] + 0.02, abs=1e-12)
    assert start["bpp"] + start["bpn"] == pytest.approx(OP["bpp"] + OP["bpn"], abs=1e-12)
    assert (start["lpp"], start["lpn"]) == (OP["lpp"], OP["lpn"])


@pytest.mark.parametrize("amplitude", [0.0, -0.01, math.nan, math.inf])
def test_start_needs_a_positive_amplitude(amplitude):
    with pytest.raises(BenchError, match="starting amplitude"):
        fosc.initial_condition(OP, amplitude)


def test_start_needs_every_node():
    with pytest.raises(BenchError, match="no lpn"):
        fosc.initial_condition({net: 0.9 for net in ("bpp", "bpn", "lpp")}, 0.02)


def test_ic_goes_ahead_of_the_end_and_the_nodeset_stays():
    start = fosc.initial_condition(OP, 0.02)
    lines = fosc.with_start(deck(), start).splitlines()
    assert lines[-1] == ".end"
    assert ".nodeset v(bpp)=0.9" in lines
    assert ".options method=trap" in lines
    (ic,) = [line for line in lines if line.startswith(".ic ")]
    held = dict(word[2:].split(")=") for word in ic.split()[1:])
    assert set(held) == set(fosc.NETS)
    assert float(held["bpp"]) - float(held["bpn"]) == pytest.approx(0.021, abs=1e-8)
    assert not any("uic" in line for line in lines)


def test_ic_needs_a_deck_that_ends():
    with pytest.raises(BenchError, match=r"\.end"):
        fosc.with_start(deck().replace(".end", ".control"), fosc.initial_condition(OP, 0.02))


def test_ic_needs_all_four_nets():
    start = fosc.initial_condition(OP, 0.02)
    del start["lpn"]
    with pytest.raises(BenchError, match="exactly"):
        fosc.with_start(deck(), start)


def test_start_at_the_ic_is_accepted():
    _, bp = cosine(F0, cycles=3)
    assert fosc.started_at(bp, 0.0134) == pytest.approx(0.0134)


@pytest.mark.parametrize("factor", [1 + 1.1 * fosc.START_SLACK, 1 - 1.1 * fosc.START_SLACK, 0.0])
def test_start_off_the_ic_fails(factor):
    # a start at zero is a run that ignored its .ic
    _, bp = cosine(F0, cycles=3)
    with pytest.raises(BenchError, match="starts at"):
        fosc.started_at(bp * factor, 0.0134)


@pytest.mark.parametrize("bp", [[], [0.0134], [0.0134, math.nan, 0.0]])
def test_missing_or_garbled_start_fails(bp):
    with pytest.raises(BenchError, match="BP waveform"):
        fosc.started_at(bp, 0.0134)


# excess and node capacitance

def points(inverse_qs):
    return [Point(code, F0 * (1 - 1.5e-4 * code), value) for code, value in enumerate(inverse_qs)]


def test_excess_from_the_fitted_damping():
    assert fosc.excess_units(points([0.02, 0.012, 0.004, -0.004])) == pytest.approx(0.5)


@pytest.mark.parametrize("below, at, expected", [(0.006, -0.002, 0.25), (0.002, -0.006, 0.75)])
def test_excess_of_either_side(below, at, expected):
    assert fosc.excess_units(points([0.02, below, at])) == pytest.approx(expected)


def test_excess_needs_a_stable_code_below():
    with pytest.raises(BenchError, match="already oscillates"):
        fosc.excess_units(points([-0.002, -0.01]))


def test_node_capacitance_meets_the_bench_f0():
    analysis = {"c_bp": 9e-13, "c_lp": 8e-13, "c_qon": 1.1e-15, "c_qoff": 0.9e-15, "c_fon": 5.8e-15,
                "c_foff": 1.4e-15}
    gm = 8e-5
    c_bp, c_lp = fosc.node_capacitances(analysis, 11, 72, F0, gm, gm)
    assert gm / (2 * math.pi * math.sqrt(c_bp * c_lp)) == pytest.approx(F0, rel=1e-12)
    bp, lp = transient.node_totals(analysis, 11)
    step = 72 * (analysis["c_fon"] - analysis["c_foff"])
    assert c_bp / c_lp == pytest.approx((bp + step) / (lp + step), rel=1e-12)


def test_node_capacitance_needs_positive_figures():
    analysis = {"c_bp": 9e-13, "c_lp": 8e-13, "c_qon": 1.1e-15, "c_qoff": 0.9e-15, "c_fon": 5.8e-15,
                "c_foff": 1.4e-15}
    with pytest.raises(BenchError, match="positive"):
        fosc.node_capacitances(analysis, 11, 72, 0.0, 8e-5, 8e-5)


def test_tables_of_an_unknown_corner_fail():
    with pytest.raises(BenchError, match="no corner 'nokit_27'"):
        fosc.tables_of("nokit_27")


def test_prediction_at_tt_27_settles_in_the_table_range():
    analysis, cells = fosc.tables_of(CORNER)
    predicted = fosc.prediction(cells, analysis, CORNER, 11, 72, 0.34, F0)
    assert 0.005 < predicted["amplitude"] < 0.03
    assert abs(predicted["pct"]) < 0.05


# count and comparison

def test_count_of_a_settled_cosine():
    time, bp = cosine(F0)
    found = fosc.counted(time, bp, F0)
    assert found["frequency"] == pytest.approx(F0, rel=1e-8)
    assert found["correction"] == pytest.approx(transient.trapezoid_error(F0, fosc.STEP)[0], rel=1e-9)
    assert found["steps"]["at_step"] == pytest.approx(1.0)


def test_count_of_a_growing_envelope_fails():
    time, bp = cosine(F0, growth=0.02)
    with pytest.raises(BenchError, match="envelope"):
        fosc.counted(time, bp, F0)


@pytest.mark.parametrize("garble", ["short", "nan", "length", "time"])
def test_count_of_a_garbled_waveform_fails(garble):
    time, bp = cosine(F0)
    if garble == "short":
        time, bp = time[:500], bp[:500]
    elif garble == "nan":
        bp[len(bp) // 2] = math.nan
    elif garble == "length":
        bp = bp[:-3]
    else:
        time[-10] = time[-12]
    with pytest.raises(BenchError, match="counted transient"):
        fosc.counted(time, bp, F0)


@pytest.mark.parametrize("sign", [1, -1])
def test_comparison_just_inside_and_past_the_tolerance(sign):
    correction, estimate = 0.0377, -0.0002
    for margin, within in ((0.999, True), (1.001, False)):
        shift = estimate + correction + sign * margin * fosc.TOLERANCE
        found = fosc.shifts(F0, F0 * (1 - shift / 100), correction, estimate)
        assert found["within"] is within
        assert found["error"] == pytest.approx(sign * margin * fosc.TOLERANCE, abs=1e-9)
        assert found["corrected"] == pytest.approx(found["raw"] - correction)


@pytest.mark.parametrize("f0, counted, estimate", [
    (F0, 0.0, 0.0), (F0, math.nan, 0.0), (0.0, F0, 0.0), (F0, F0, math.nan),
])
def test_comparison_of_a_missing_figure_fails(f0, counted, estimate):
    with pytest.raises(BenchError):
        fosc.shifts(f0, counted, 0.0377, estimate)


# run on a fake biquad

class FakeSession:
    def __init__(self, folder, op=OP):
        self.folder = folder
        self.values = op
        self.closed = False
        (folder / sessions.DECK).write_text(deck())

    def alter(self, name, value):
        pass

    def op(self):
        return dict(self.values)

    def close(self):
        self.closed = True


class FakeTransient:
    """Gives BP as a cosine at the counted frequency, starting where the .ic puts it."""

    def __init__(self, deck_text, frequency):
        (ic,) = [line for line in deck_text.splitlines() if line.startswith(".ic ")]
        held = {word[2:].split(")=")[0]: float(word.split("=")[1]) for word in ic.split()[1:]}
        self.amplitude = held["bpp"] - held["bpn"] - (OP["bpp"] - OP["bpn"])
        self.frequency = frequency
        self.runs = []

    def alter(self, name, value):
        pass

    def tran(self, step, stop, vectors, max_step=None):
        self.runs.append((step, stop, max_step))
        time = np.arange(0, stop, step)
        bp = self.amplitude * np.cos(2 * math.pi * self.frequency * time)
        return time, {"bpp": OP["bpp"] + bp / 2, "bpn": OP["bpn"] - bp / 2, "lpp": time * 0, "lpn": time * 0}

    def close(self):
        pass


class FakeBiquad:
    def __init__(self, session):
        self.session = session
        self.vdd = 1.8
        self.codes = {"f": 0, "q": 0}

    def set(self, f_code=None, q_code=None):
        self.codes["f"] = self.codes["f"] if f_code is None else f_code
        self.codes["q"] = self.codes["q"] if q_code is None else q_code

    def trim(self, volts):
        pass

    def drive(self, mode):
        pass

    def response(self):
        f0 = 14e6 / (1 + 0.004 * self.codes["f"]) * (1 - 1.5e-4 * self.codes["q"])
        return SimpleNamespace(f0=f0, inverse_q=0.085 - 0.0079 * self.codes["q"])


def fake_run(tmp_path, monkeypatch, offset):
    """The bench on fakes whose count lies offset percent past the estimate and the step's error."""
    made = {}

    def transient_session(session, deck_text):
        session.close()
        analysis, cells = fosc.tables_of(CORNER)
        f0 = made["f0"]
        predicted = fosc.prediction(cells, analysis, CORNER, made["code"], made["f_code"], made["units"], f0)
        shift = predicted["pct"] + transient.trapezoid_error(f0, fosc.STEP)[0] + offset
        made["transient"] = FakeTransient(deck_text, f0 * (1 - shift / 100))
        made["deck"] = deck_text
        return made["transient"]

    biquad = FakeBiquad(FakeSession(tmp_path))
    code, _, _ = circuit.search_f(FakeBiquad(biquad.session))
    inverse_q = [0.085 - 0.0079 * q for q in range(12)]
    first = next(q for q, value in enumerate(inverse_q) if value < 0)
    made.update(f_code=code, code=first, units=transient.excess(inverse_q[first - 1], inverse_q[first]),
                f0=14e6 / (1 + 0.004 * code) * (1 - 1.5e-4 * first))
    monkeypatch.setattr(fosc, "transient_session", transient_session)
    monkeypatch.setattr(fosc, "Biquad", lambda session, vdd: FakeBiquad(session))
    return biquad, made


def test_run_starts_at_the_predicted_amplitude_and_counts(tmp_path, monkeypatch):
    biquad, made = fake_run(tmp_path, monkeypatch, 0.0)
    result = fosc.run(biquad)
    assert biquad.session.closed
    assert result["osc_code"] == made["code"]
    assert result["excess_units"] == pytest.approx(made["units"])
    assert made["transient"].amplitude == pytest.approx(result["amplitude_mv"] / 1e3, rel=1e-6)
    assert result["settled_mv"] == pytest.approx(result["amplitude_mv"], rel=1e-3)
    ((step, stop, max_step),) = made["transient"].runs
    assert step == max_step == fosc.STEP
    assert stop * made["f0"] == pytest.approx(fosc.SETTLE_CYCLES + fosc.COUNT_CYCLES)
    assert result["shift_error_pct"] == pytest.approx(0.0, abs=1e-5)
    assert result["shift_pct"] == pytest.approx(result["shift_raw_pct"] - result["shift_correction_pct"])


@pytest.mark.parametrize("sign", [1, -1])
def test_run_past_the_tolerance_fails_and_prints_both_shifts(tmp_path, monkeypatch, capsys, sign):
    biquad, _ = fake_run(tmp_path, monkeypatch, sign * 1.01 * fosc.TOLERANCE)
    with pytest.raises(BenchError, match="more than 0.03 %"):
        fosc.run(biquad)
    printed = capsys.readouterr().out
    assert "shift_pct = " in printed and "shift_estimate_pct = " in printed


@pytest.mark.parametrize("sign", [1, -1])
def test_run_just_inside_the_tolerance_passes(tmp_path, monkeypatch, sign):
    biquad, _ = fake_run(tmp_path, monkeypatch, sign * 0.99 * fosc.TOLERANCE)
    assert abs(fosc.run(biquad)["shift_error_pct"]) < fosc.TOLERANCE


def test_run_of_an_unknown_corner_fails(tmp_path):
    session = FakeSession(tmp_path)
    (tmp_path / sessions.DECK).write_text(deck("signoff"))
    with pytest.raises(BenchError, match="no corner 'signoff'"):
        fosc.run(FakeBiquad(session))


# the command

def test_bench_of_an_unknown_corner_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "sulqa.bench", "fosc", "--corner", "nokit_27", "--runs",
                             str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "bench fosc:" in result.stderr
