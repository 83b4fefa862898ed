import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sulqa import cells, design, spice
from sulqa.analysis import budgets, model
from sulqa.bench import circuit, qsweep
from sulqa.bench import session as sessions

ROOT = Path(__file__).resolve().parent.parent
CORNER = "tt_27"
SIZES = design.load()


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    path = tmp_path_factory.mktemp("netlist") / "biquad.spice"
    path.write_text(cells.biquad(SIZES))
    return path


@pytest.fixture(scope="module")
def biquad(netlist, tmp_path_factory):
    header, vdd = circuit.header(CORNER)
    deck = circuit.deck(CORNER, header, netlist, vdd, SIZES["bias"]["iref"])
    session = sessions.Session(spice.fresh(tmp_path_factory.mktemp("runs") / "qsweep"))
    session.load(deck)
    yield circuit.Biquad(session, vdd)
    session.close()


@pytest.fixture(scope="module")
def figures(biquad):
    return qsweep.run(biquad)


@pytest.fixture(scope="module")
def analysis():
    return model.corner_figures(model.load(SIZES), SIZES, CORNER)


def plain_read(frequency, gain):
    """f0 at the peak and Q from the 3 dB points of a dense sweep."""
    magnitude = np.abs(gain)
    peak = int(np.argmax(magnitude))
    half = magnitude[peak] / math.sqrt(2)
    below = np.nonzero(magnitude[:peak] < half)[0]
    above = np.nonzero(magnitude[peak:] < half)[0]
    assert len(below) and len(above), "the sweep does not reach both 3 dB points"

    def crossing(index):
        f0, f1 = frequency[index], frequency[index + 1]
        m0, m1 = magnitude[index], magnitude[index + 1]
        return f0 + (half - m0) * (f1 - f0) / (m1 - m0)

    low = crossing(below[-1])
    high = crossing(peak + above[0] - 1)
    return frequency[peak], frequency[peak] / (high - low)


@pytest.mark.parametrize("q_code", [0, "q20"])
def test_fit_agrees_with_a_plain_sweep(biquad, figures, q_code):
    code = figures["q20_code"] if q_code == "q20" else q_code
    biquad.trim(0.0)
    biquad.drive("differential")
    biquad.set(f_code=figures["f_code"], q_code=code)
    fitted = biquad.response()
    frequency, gain = biquad.output("lin", 4001, fitted.f0 * 0.85, fitted.f0 * 1.15)
    f0, q = plain_read(frequency, gain)
    assert f0 == pytest.approx(fitted.f0, rel=0.005)
    assert q == pytest.approx(fitted.q, rel=0.05)


def test_bench_f0_holds_to_the_hand_analysis(figures, analysis):
    # the schematic has no wiring, so the analysis's wiring estimate comes off both nodes
    step = analysis["c_fon"] - analysis["c_foff"]
    code = figures["f_code"]
    expected = budgets.node_f0(analysis["gm_w"], analysis["gm_w"],
                               analysis["c_bp"] - model.WIRING + code * step,
                               analysis["c_lp"] - model.WIRING + code * step)
    assert figures["f0_mhz"] * 1e6 == pytest.approx(expected, rel=0.03)


def test_bench_damping_holds_to_the_hand_analysis(figures, analysis):
    # 1/Q at Q = 20 and the unit's step, from the bench's own figures
    q20 = 1 / figures["q_near20"]
    expected = budgets.inverse_q(analysis, figures["q20_code"])
    assert q20 == pytest.approx(expected, rel=0.15)
    unit = q20 / (figures["osc_code_frac"] - figures["q20_code"])
    assert unit == pytest.approx(analysis["unit"], rel=0.15)


def test_bench_supply_holds_to_the_hand_analysis(figures):
    designed = sum(model.vdd_currents(SIZES, figures["q20_code"]).values()) + SIZES["bias"]["iref"]
    assert figures["idd_ua"] == pytest.approx(designed, rel=0.1)


def test_trim_gives_two_units(figures):
    assert figures["trim_falls"] == 1
    assert 1.8 <= figures["trim_step_units"] <= 2.2


def bench(*arguments, env=None):
    return subprocess.run([sys.executable, "-m", "sulqa.bench", *arguments], cwd=ROOT, capture_output=True,
                          text=True, env={**os.environ, **(env or {})})


def test_unbuilt_bench_exits_2():
    result = bench("tune", "--corner", CORNER)
    assert result.returncode == 2
    assert "not built yet" in result.stderr


@pytest.mark.parametrize("arguments", [
    ["--corner", "nokit_27"],
    ["--corner", CORNER, "--netlist", "no/such/biquad.spice"],
    ["--header", "no/such/header.spice", "--vdd", "1.8"],
])
def test_bad_setting_fails(arguments, tmp_path):
    result = bench("qsweep", *arguments, "--runs", str(tmp_path))
    assert result.returncode == 1
    assert "bench qsweep:" in result.stderr


def test_header_without_supply_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    result = bench("qsweep", "--header", str(header), "--runs", str(tmp_path), env={"SIGNOFF_VDD": ""})
    assert result.returncode == 1


def test_garbled_netlist_fails(tmp_path):
    garbled = tmp_path / "biquad.spice"
    garbled.write_text(".subckt biquad VDD\nXbogus 1 2 nokit_device W=1\n.ends\n")
    result = bench("qsweep", "--corner", CORNER, "--netlist", str(garbled), "--runs", str(tmp_path / "runs"))
    assert result.returncode == 1
    assert "bench qsweep:" in result.stderr
