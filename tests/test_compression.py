import math

import numpy as np
import pytest
from scipy.integrate import quad

from sulqa import compression, design
from sulqa.compression import CompressionError

GRID = np.linspace(compression.START, compression.STOP, compression.sweep_points())


def reference(curve, amplitude):
    value, _ = quad(lambda t: curve(amplitude * math.sin(t)) * math.sin(t), 0, 2 * math.pi, epsabs=1e-14, epsrel=1e-12, limit=200)
    return value / (math.pi * amplitude)


def write_sweep(path, rows, name="qunit", header=None):
    header = header or f"v-sweep i(VD{name}P) i(VD{name}N)"
    lines = [header] + [" ".join(f"{value:.15e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def pair_rows(tail=60e-9, scale=0.087):
    # drain currents into the holding sources, so negative
    share = np.tanh(GRID / scale)
    return [(v, -tail / 2 * (1 + s), -tail / 2 * (1 - s)) for v, s in zip(GRID, share)]


# describing function

def test_linear_curve_gives_its_slope():
    amplitudes = [1e-3, 0.05, 0.15]
    gain = compression.describing_function(lambda v: 3.7e-5 * v, amplitudes)
    assert np.allclose(gain, 3.7e-5, rtol=1e-12, atol=0)


def test_cubic_curve():
    a, b = 1e-4, 4e-4
    amplitudes = np.array([0.01, 0.06, 0.15])
    gain = compression.describing_function(lambda v: a * v - b * v**3, amplitudes)
    assert np.allclose(gain, a - 3 * b * amplitudes**2 / 4, rtol=1e-4, atol=0)


def test_cubic_through_the_spline():
    a, b = 1e-4, 4e-4
    spline = compression.sampled_curve(GRID, a * GRID - b * GRID**3, 0.15)
    amplitudes = np.array([0.02, 0.15])
    gain = compression.describing_function(spline, amplitudes)
    assert np.allclose(gain, a - 3 * b * amplitudes**2 / 4, rtol=1e-4, atol=0)
    assert spline.derivative()(0.0) == pytest.approx(a, rel=1e-9)


def test_tanh_against_quad():
    scale = 2 * 1.3 * 0.02585
    curve = lambda v: np.tanh(v / scale)
    for amplitude in (0.005, 0.045, 0.15):
        gain = compression.describing_function(curve, [amplitude])[0]
        assert gain == pytest.approx(reference(curve, amplitude), rel=1e-9)


def test_tanh_series_at_small_drive():
    # tanh x = x - x^3/3 + 2x^5/15, so N s = 1 - x^2/4 + x^4/12 to fourth order
    scale = 0.1
    for x in (0.02, 0.05, 0.1):
        gain = compression.describing_function(lambda v: np.tanh(v / scale), [x * scale])[0]
        assert gain * scale == pytest.approx(1 - x**2 / 4 + x**4 / 12, abs=x**6)


def test_weak_inversion_estimate_uses_gm_over_id():
    gm_over_id = 16.0
    scale = 2 / gm_over_id
    amplitude = 0.045
    expected = 1 - scale * reference(lambda v: math.tanh(v / scale), amplitude)
    assert compression.weak_inversion(amplitude, gm_over_id) == pytest.approx(expected, rel=1e-9)


def test_square_law_estimate():
    # 34 mV at gm/ID 16, the 0.7 % of the review case
    assert compression.square_law(0.034, 16.0) == pytest.approx(3 * 0.034**2 / (32 * 0.125**2))
    assert round(100 * compression.square_law(0.034, 16.0), 1) == 0.7


def test_amplitudes_must_be_positive():
    with pytest.raises(CompressionError):
        compression.describing_function(lambda v: v, [0.0, 0.01])


# amplitude finder

def test_amplitude_just_past_threshold():
    amplitudes = compression.AMPLITUDES
    drops = (amplitudes / 0.1) ** 2
    target = 0.005 / 0.085
    found = compression.amplitude_at_drop(amplitudes, drops, target)
    exact = 0.1 * math.sqrt(target)
    index = np.searchsorted(amplitudes, exact)
    assert amplitudes[index - 1] < found <= amplitudes[index]
    assert found == pytest.approx(exact, abs=1e-5)


def test_amplitude_on_a_sample():
    amplitudes = np.array([0.01, 0.02, 0.03, 0.04])
    drops = np.array([0.01, 0.02, 0.05, 0.08])
    assert compression.amplitude_at_drop(amplitudes, drops, 0.05) == pytest.approx(0.03)
    assert compression.amplitude_at_drop(amplitudes, drops, 0.065) == pytest.approx(0.035)


def test_amplitude_never_reached():
    amplitudes = compression.AMPLITUDES
    drops = 0.05 * amplitudes / amplitudes[-1]
    with pytest.raises(CompressionError):
        compression.amplitude_at_drop(amplitudes, drops, 0.0885)


def test_amplitude_reached_at_first_sample():
    with pytest.raises(CompressionError):
        compression.amplitude_at_drop([0.001, 0.002], [0.2, 0.3], 0.1)


# worst corner

def row(shifts):
    return {"cases": [{"shift_pct": shift} for shift in shifts]}


def test_worst_in_either_order():
    small, large = row([1.0, 2.0]), row([1.5, 1.9])
    for rows in ({"tt_27": small, "ss_125": large}, {"ss_125": large, "tt_27": small}):
        assert compression.worst(rows, 0) == "ss_125"
        assert compression.worst(rows, 1) == "tt_27"


def test_worst_of_nothing():
    with pytest.raises(CompressionError):
        compression.worst({}, 0)


# data files

def test_sweep_reads_back(tmp_path):
    path = tmp_path / "qunit_tt_27.dat"
    write_sweep(path, pair_rows())
    vid, current, tail = compression.read_sweep(path, "qunit")
    assert len(vid) == compression.sweep_points()
    assert current[-1] > 0 > current[0]
    assert np.allclose(tail, 60e-9)


def test_missing_file(tmp_path):
    with pytest.raises(CompressionError):
        compression.read_sweep(tmp_path / "absent.dat", "qunit")


@pytest.mark.parametrize(
    "garble",
    [
        lambda lines: lines[:-5],
        lambda lines: lines[:600] + ["0.0 -3e-08 garbage"] + lines[601:],
        lambda lines: lines[:600] + ["0.0 -3e-08"] + lines[601:],
        lambda lines: lines[:600] + ["0.0 nan -3e-08"] + lines[601:],
        lambda lines: ["v-sweep i(VDintegratorP) i(VDintegratorN)"] + lines[1:],
        lambda lines: lines[1:],
        lambda lines: [],
    ],
)
def test_garbled_file(tmp_path, garble):
    path = tmp_path / "qunit_tt_27.dat"
    write_sweep(path, pair_rows())
    lines = path.read_text().splitlines()
    path.write_text("\n".join(garble(lines)) + "\n")
    with pytest.raises(CompressionError):
        compression.read_sweep(path, "qunit")


def test_wrong_sweep_column(tmp_path):
    path = tmp_path / "qunit_tt_27.dat"
    rows = pair_rows()
    rows[10] = (rows[10][0] + 0.25e-3, *rows[10][1:])
    write_sweep(path, rows)
    with pytest.raises(CompressionError):
        compression.read_sweep(path, "qunit")


# curves

def test_non_monotonic_curve():
    current = np.tanh(GRID / 0.087)
    current[640] = current[638]
    with pytest.raises(CompressionError):
        compression.sampled_curve(GRID, current, 0.15)


def test_nan_curve():
    current = np.tanh(GRID / 0.087)
    current[1100] = np.nan
    with pytest.raises(CompressionError):
        compression.sampled_curve(GRID, current, 0.15)


def test_short_curve():
    narrow = GRID[np.abs(GRID) <= 0.1]
    with pytest.raises(CompressionError):
        compression.sampled_curve(narrow, np.tanh(narrow / 0.087), 0.15)


# one corner end to end, on analytic curves

def test_analyse_tanh_pairs():
    curves = {}
    for name, scale in (("integrator", 0.125), ("qunit", 0.087)):
        tail = compression.TAILS[name]
        curves[name] = (GRID, tail * np.tanh(GRID / scale), np.full_like(GRID, tail))
    result = compression.analyse(curves)
    assert result["gm_id_integrator"] == pytest.approx(2 / 0.125, rel=1e-6)
    for case in result["cases"]:
        target = case["excess"] / (compression.LOSS + case["excess"])
        scale = 0.087
        assert 1 - scale * reference(lambda v: math.tanh(v / scale), case["amplitude"]) == pytest.approx(target, abs=2e-4)
        assert case["shift_pct"] == pytest.approx(case["tanh_pct"], rel=1e-6)


def test_analyse_rejects_a_wrong_tail():
    curves = {}
    for name in ("integrator", "qunit"):
        tail = compression.TAILS[name]
        curves[name] = (GRID, tail * np.tanh(GRID / 0.1), np.full_like(GRID, 1.5 * tail))
    with pytest.raises(CompressionError):
        compression.analyse(curves)


# deck

def test_deck_has_both_pairs_and_every_temperature():
    pairs = compression.pair_table(design.load())
    files = {pair["name"]: {t: f"{pair['name']}_{t}.dat" for t in compression.TEMPERATURES} for pair in pairs}
    deck = compression.render("ss", pairs, files, "models/sky130.lib.spice")
    assert deck.startswith("* ")
    assert ".lib models/sky130.lib.spice ss" in deck
    assert "XqunitP DqunitP GP Squnit 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1" in deck
    assert "XintegratorN DintegratorN GN Sintegrator 0 sky130_fd_pr__nfet_01v8 W=4.0 L=1.0 nf=1" in deck
    assert "Iqunit Squnit 0 6e-08" in deck
    assert deck.count("dc VID -0.3 0.3 0.0005") == len(compression.TEMPERATURES)
    assert deck.count("wrdata ") == 2 * len(compression.TEMPERATURES)
    for temperature in compression.TEMPERATURES:
        assert f"option temp={temperature}\n" in deck


def test_qunit_size_comes_from_the_sizing_file():
    sizes = design.load()
    sizes["qunit"]["pair"]["l"] = 0.6
    pairs = {pair["name"]: pair for pair in compression.pair_table(sizes)}
    assert pairs["qunit"]["l"] == 0.6
    assert pairs["integrator"]["w"] == 4.0
