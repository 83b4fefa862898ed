import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sulqa import cells, design, spice
from sulqa.bench import circuit, fsweep
from sulqa.bench import session as sessions
from sulqa.bench.figures import FigureError

ROOT = Path(__file__).resolve().parent.parent
CORNER = "tt_27"
SIZES = design.load()
TARGET = circuit.TARGET


# figures on lists

@pytest.mark.parametrize("error_pct, fails", [(0.499, False), (0.501, True)])
@pytest.mark.parametrize("side", [1, -1])
def test_f0_error_either_side_of_the_limit(error_pct, fails, side):
    f0s = [TARGET * (1 + side * error_pct / 100) * 1.05 ** (2 - code) for code in range(5)]
    assert fsweep.f0_err_pct(f0s) == pytest.approx(error_pct)
    assert (fsweep.f0_err_pct(f0s) > 0.5) == fails
    assert fsweep.nearest_code(f0s) == 2


@pytest.mark.parametrize("reverse", [False, True])
def test_f0_error_takes_the_nearer_of_two_codes(reverse):
    f0s = [TARGET * 1.004, TARGET * 0.998]
    if reverse:
        f0s.reverse()
    assert fsweep.f0_err_pct(f0s) == pytest.approx(0.2)
    assert fsweep.nearest_code(f0s) == (0 if reverse else 1)


def test_f0_error_tie_goes_to_the_lower_code():
    assert fsweep.nearest_code([TARGET + 1000, TARGET - 1000]) == 0


@pytest.mark.parametrize("step_pct, fails", [(0.999, False), (1.001, True)])
def test_f_step_either_side_of_the_limit(step_pct, fails):
    f0s = [14e6 / (1 + step_pct / 100) ** code for code in range(4)]
    assert fsweep.f_step_max_pct(f0s) == pytest.approx(step_pct)
    assert (fsweep.f_step_max_pct(f0s) > 1.0) == fails


@pytest.mark.parametrize("reverse", [False, True])
def test_f_step_takes_the_largest_step(reverse):
    shares = [0.004, 0.009]
    if reverse:
        shares.reverse()
    f0s = [12e6, 12e6 / (1 + shares[0]), 12e6 / (1 + shares[0]) / (1 + shares[1])]
    assert fsweep.f_step_max_pct(f0s) == pytest.approx(0.9)


@pytest.mark.parametrize("reverse", [False, True])
def test_f_step_is_a_share_of_the_lower_f0_whichever_way_it_goes(reverse):
    f0s = [10e6, 12e6]
    if reverse:
        f0s.reverse()
    assert fsweep.f_step_max_pct(f0s) == pytest.approx(20)


@pytest.mark.parametrize("function", [fsweep.f0_err_pct, fsweep.f_step_max_pct, fsweep.nearest_code])
@pytest.mark.parametrize("f0s", [None, [], "10.7e6", 10.7e6, [10e6, "11e6"], [10e6, math.nan], [10e6, math.inf],
                                 [10e6, -11e6], [10e6, 0.0], [10e6, True], [10e6, None]])
def test_garbled_f0s_fail(function, f0s):
    with pytest.raises(FigureError):
        function(f0s)


def test_f_step_of_one_code_fails():
    with pytest.raises(FigureError):
        fsweep.f_step_max_pct([10.7e6])


# windowed sweep on a synthetic biquad

class FakeSession:
    """Answers AC runs with an exact BP response whose f0 and 1/Q follow the code sources."""

    def __init__(self, f0=lambda code: 14e6 / (1 + 0.004 * code), inverse_q=lambda code: 0.1 - 0.0085 * code,
                 drift=1.0):
        self.f0 = f0
        self.inverse_q = inverse_q
        self.drift = drift
        self.sources = {}
        self.runs = []

    def alter(self, name, value):
        self.sources[name] = value

    def code(self, letter, bits):
        return sum(1 << bit for bit in range(bits) if self.sources.get(f"v{letter}{bit}", 0) > 0)

    def ac(self, kind, points, start, stop, vectors):
        if kind == "dec":
            count = int(math.floor(math.log10(stop / start) * points)) + 1
            frequency = start * 10 ** (np.arange(count) / points)
        else:
            frequency = np.linspace(start, stop, points)
        f_code, q_code = self.code("f", cells.F_BITS), self.code("q", cells.Q_BITS)
        f0 = self.f0(f_code) * self.drift ** (len(self.runs) + 1)
        self.runs.append((kind, f_code, q_code))
        s = 1j * frequency / f0
        damping = self.inverse_q(q_code)
        gain = damping * s / (s**2 + damping * s + 1)
        return frequency, {"bpp": gain / 2, "bpn": -gain / 2}


def fake_biquad(**options):
    session = FakeSession(**options)
    return session, circuit.Biquad(session, 1.8)


def test_window_sweep_searches_once_and_fits_each_code_once():
    session, biquad = fake_biquad()
    biquad.set(q_code=6)
    f0s = fsweep.sweep_f(biquad)
    assert f0s == pytest.approx([session.f0(code) for code in range(128)], rel=1e-6)
    kinds = [run[0] for run in session.runs]
    assert kinds.count("dec") == 1
    assert kinds.count("lin") == 128


def test_window_sweep_follows_a_rising_jump():
    # the dropped-bit fault: codes 0 to 63 read as 64 to 127
    clean = FakeSession().f0
    session, biquad = fake_biquad(f0=lambda code: clean(code | 64))
    biquad.set(q_code=6)
    f0s = fsweep.sweep_f(biquad)
    assert f0s == pytest.approx([clean(code | 64) for code in range(128)], rel=1e-6)
    assert fsweep.f_step_max_pct(f0s) == pytest.approx((clean(64) / clean(127) - 1) * 100)
    kinds = [run[0] for run in session.runs]
    assert kinds.count("dec") == 1
    assert kinds.count("lin") == 129


def test_window_off_the_peak_is_recentred():
    session, biquad = fake_biquad()
    biquad.set(f_code=10, q_code=6)
    result = biquad.response(centre=session.f0(10) * 1.04)
    assert result.f0 == pytest.approx(session.f0(10), rel=1e-6)
    assert [run[0] for run in session.runs] == ["lin", "lin"]


def test_window_that_keeps_leaving_fails():
    # the peak moves 10 % with every run, so no window holds it
    _, biquad = fake_biquad(drift=1.1)
    biquad.set(q_code=6)
    with pytest.raises(circuit.BenchError, match="keeps leaving"):
        biquad.response(centre=14e6)


@pytest.mark.parametrize("centre", [0, -10e6, math.nan, math.inf, "10.7e6", True])
def test_bad_window_centre_fails(centre):
    _, biquad = fake_biquad()
    with pytest.raises(circuit.BenchError):
        biquad.response(centre=centre)


def test_fake_bench_finds_the_q20_code_at_f_code_64():
    session, biquad = fake_biquad()
    found = fsweep.run(biquad)
    # 1/Q = 0.049 at Q code 6 gives Q = 20.4
    assert found["q20_code"] == 6
    searches = [run for run in session.runs if run[0] == "dec"]
    assert searches == [("dec", 64, code) for code in range(13)] + [("dec", 0, 6)]
    expected = [session.f0(code) for code in range(128)]
    nearest = min(range(128), key=lambda code: abs(expected[code] - TARGET))
    assert found["f_code_nearest"] == nearest
    assert found["f0_err_pct"] == pytest.approx(abs(expected[nearest] / TARGET - 1) * 100, rel=1e-4)
    assert found["f_step_max_pct"] == pytest.approx(0.4, rel=1e-4)
    assert found["f0_code0_mhz"] == pytest.approx(14)
    assert found["f0_code127_mhz"] == pytest.approx(14 / 1.508)


# the bench on the schematic at tt_27

@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    path = tmp_path_factory.mktemp("netlist") / "biquad.spice"
    path.write_text(cells.biquad(SIZES))
    return path


@pytest.fixture(scope="module")
def biquad(netlist, tmp_path_factory):
    header, vdd = circuit.header(CORNER)
    deck = circuit.deck(CORNER, header, netlist, vdd, SIZES["bias"]["iref"])
    session = sessions.Session(spice.fresh(tmp_path_factory.mktemp("runs") / "fsweep"))
    session.load(deck)
    yield circuit.Biquad(session, vdd)
    session.close()


@pytest.fixture(scope="module")
def measured(biquad):
    return fsweep.sweep(biquad)


@pytest.mark.parametrize("code", [0, 127])
def test_window_f0_agrees_with_a_plain_sweep(biquad, measured, code):
    q20_code, f0s = measured
    biquad.set(f_code=code, q_code=q20_code)
    frequency, gain = biquad.output("lin", 4001, f0s[code] * 0.85, f0s[code] * 1.15)
    peak = frequency[int(np.argmax(np.abs(gain)))]
    assert peak == pytest.approx(f0s[code], rel=0.005)


def test_nearest_code_agrees_with_the_search(biquad, measured):
    q20_code, f0s = measured
    biquad.set(q_code=q20_code)
    code, found, _ = circuit.search_f(biquad)
    assert code == fsweep.nearest_code(f0s)
    assert f0s[code] == pytest.approx(found.f0, rel=0.001)


def test_schematic_meets_both_rows(measured):
    found = fsweep.summary(*measured)
    assert found["f0_err_pct"] <= 0.5
    assert found["f_step_max_pct"] <= 1.0


def bench(*arguments):
    return subprocess.run([sys.executable, "-m", "sulqa.bench", "fsweep", *arguments], cwd=ROOT,
                          capture_output=True, text=True, env=dict(os.environ))


def test_garbled_netlist_fails(tmp_path):
    garbled = tmp_path / "biquad.spice"
    garbled.write_text(".subckt biquad VDD\nXbogus 1 2 nokit_device W=1\n.ends\n")
    result = bench("--corner", CORNER, "--netlist", str(garbled), "--runs", str(tmp_path / "runs"))
    assert result.returncode == 1
    assert "bench fsweep:" in result.stderr


def test_unknown_corner_fails(tmp_path):
    result = bench("--corner", "nokit_27", "--runs", str(tmp_path))
    assert result.returncode == 1
    assert "bench fsweep:" in result.stderr


# the dropped-bit fault

def fbank_drivers(text):
    lines = text.splitlines()
    start = lines.index(next(line for line in lines if line.startswith(".subckt fbank ")))
    end = lines.index(".ends", start)
    return {fields[0]: fields[1:5] for fields in (line.split() for line in lines[start + 1:end])
            if fields and fields[0].startswith(("XMfn", "XMfp"))}


def test_dropped_bit_fault_holds_the_f6_bank_on(tmp_path):
    copy = tmp_path / "copy"
    for folder in ("sulqa", "templates", "design"):
        shutil.copytree(ROOT / folder, copy / folder)
    patch = ROOT / "tests" / "faults" / "f_bit_drop.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    subprocess.run(["git", "apply", str(patch)], cwd=copy, check=True)
    out = copy / "build"
    subprocess.run([sys.executable, "-m", "sulqa.netlist", "--out", str(out)], cwd=copy, check=True)
    faulted = fbank_drivers((out / "biquad.spice").read_text())
    plain = fbank_drivers(cells.biquad(SIZES))
    assert set(faulted) == set(plain)
    for bit in range(cells.F_BITS):
        assert plain[f"XMfn{bit}"] == [f"CT{bit}", f"F{bit}", "VSS", "VSS"]
        assert plain[f"XMfp{bit}"] == [f"CT{bit}", f"F{bit}", "VDD", "VDD"]
    # the inverter of F6 sees VDD, so its nfet holds the tap at VSS and its pfet is off
    assert faulted["XMfn6"] == ["CT6", "VDD", "VSS", "VSS"]
    assert faulted["XMfp6"] == ["CT6", "VDD", "VDD", "VDD"]
    for bit in range(6):
        assert faulted[f"XMfn{bit}"] == plain[f"XMfn{bit}"]
        assert faulted[f"XMfp{bit}"] == plain[f"XMfp{bit}"]
