import math
import shutil

import numpy as np
import pytest
from scipy.integrate import quad
from scipy.optimize import brentq

from sulqa import compression, corners, design, pdk, spice
from sulqa.analysis import tables
from sulqa.compression import CompressionError

GRID = np.linspace(compression.START, compression.STOP, compression.sweep_points())
NAMES = ["tt_27", "ss_125"]

# 2 n Vt of a weak-inversion pair near gm/ID 23
SCALE = 0.087


def reference(curve, amplitude):
    value, _ = quad(lambda t: curve(amplitude * math.sin(t)) * math.sin(t), 0, 2 * math.pi,
                    epsabs=1e-14, epsrel=1e-12, limit=200)
    return value / (math.pi * amplitude)


def tanh_drop(scale):
    """Exact drop of a tanh pair by quadrature, independent of the module's sum."""
    return lambda amplitude: 1 - scale * reference(lambda v: math.tanh(v / scale), amplitude)


# synthetic tables

def describing_rows(names, drops, gms=None, options=(4.0,), loss_ratio=4.0):
    """Rows as the table reader gives them; drops maps (corner, curve, ratio) to a function of A."""
    rows = []
    for name in names:
        keys = [("qpair", 0.0), ("loss", loss_ratio)] + [("integrator", ratio) for ratio in options]
        for curve, ratio in keys:
            function = drops.get((name, curve, ratio), drops.get(curve, lambda a: 0.0))
            gm = (gms or {}).get(curve, 1e-5)
            for amplitude in compression.AMPLITUDES:
                rows.append({"corner": name, "curve": curve, "ratio": ratio, "amplitude": float(amplitude),
                             "drop": function(amplitude), "gm": gm})
    return rows


def capacitance_rows(names, functions=None):
    functions = functions or {}
    rows = []
    for name in names:
        for curve in compression.DOUBLETS:
            function = functions.get(curve, lambda v: 100e-15)
            for vid in compression.BIASES:
                rows.append({"corner": name, "curve": curve, "vid": float(vid), "c_side": function(vid)})
    return rows


def synthetic(names=NAMES, drops=None, capacitances=None, options=(4.0,), loss_ratio=4.0):
    drops = drops or {"qpair": tanh_drop(SCALE)}
    return compression.assemble(
        describing_rows(names, drops, options=options, loss_ratio=loss_ratio),
        capacitance_rows(names, capacitances),
        names,
        {"integrator": 4.0, "loss": loss_ratio},
        options,
    )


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
    spline = compression.sampled_curve(GRID, a * GRID - b * GRID**3, 0.06)
    amplitudes = np.array([0.02, 0.06])
    gain = compression.describing_function(spline, amplitudes)
    assert np.allclose(gain, a - 3 * b * amplitudes**2 / 4, rtol=1e-6, atol=0)
    assert spline.derivative()(0.0) == pytest.approx(a, rel=1e-9)


def test_tanh_against_quad():
    curve = lambda v: np.tanh(v / SCALE)
    for amplitude in (0.002, 0.03, 0.06):
        gain = compression.describing_function(curve, [amplitude])[0]
        assert gain == pytest.approx(reference(curve, amplitude), rel=1e-9)


def test_tanh_series_at_small_drive():
    # a = A / (2 n Vt); tanh gives N/N(0) = 1 - a^2/4 + a^4/12 - ...
    n, thermal = 1.35, 0.025852
    scale = 2 * n * thermal
    for a in (0.02, 0.05, 0.1):
        gain = compression.describing_function(lambda v: np.tanh(v / scale), [a * scale])[0]
        assert gain * scale == pytest.approx(1 - a**2 / 4, abs=a**4 / 10)
        assert gain * scale == pytest.approx(1 - a**2 / 4 + a**4 / 12, abs=a**6)


def test_amplitudes_must_be_positive():
    with pytest.raises(CompressionError):
        compression.describing_function(lambda v: v, [0.0, 0.01])


# effective capacitance

def test_constant_capacitance_is_itself():
    found = compression.effective_capacitance(lambda v: np.full_like(v, 75e-15), [0.0, 0.01, 0.06])
    assert np.allclose(found, 75e-15, rtol=1e-12, atol=0)


def test_quadratic_capacitance():
    c0, k = 75e-15, 6e-13
    amplitudes = np.array([0.005, 0.03, 0.06])
    found = compression.effective_capacitance(lambda v: c0 + k * v**2, amplitudes)
    assert np.allclose(found, c0 + k * amplitudes**2 / 4, rtol=1e-12, atol=0)


def test_quadratic_capacitance_through_the_table():
    c0, k = 75e-15, 6e-13
    spline = compression.even_spline(compression.BIASES, c0 + k * compression.BIASES**2)
    found = compression.effective_capacitance(spline, [0.03, 0.06])
    assert np.allclose(found, c0 + k * np.array([0.03, 0.06])**2 / 4, rtol=1e-9, atol=0)


def test_capacitance_weighting_against_quad():
    curve = lambda v: 75e-15 + 4e-15 * np.tanh((v / 0.04) ** 2)
    value, _ = quad(lambda t: curve(0.05 * math.sin(t)) * math.cos(t) ** 2, 0, 2 * math.pi, epsabs=1e-30)
    assert compression.effective_capacitance(curve, [0.05])[0] == pytest.approx(value / math.pi, rel=1e-9)


# amplitude balance

def test_balance_of_tanh_pairs_against_a_second_solution():
    loss_scale = 0.25
    data = synthetic(drops={"qpair": tanh_drop(SCALE), "loss": tanh_drop(loss_scale)})
    pair, damping = tanh_drop(SCALE), tanh_drop(loss_scale)
    for loss, share, excess in ((0.43, 0.45, 0.0008), (0.43, 0.45, 0.008), (0.08, 0.0, 0.0085)):
        exact = brentq(lambda a: excess - (loss + excess) * pair(a) + share * damping(a), 1e-4, 0.06, xtol=1e-12)
        found = compression.amplitude(data, "tt_27", loss, share, excess)
        assert found == pytest.approx(exact, abs=2e-6)


def test_balance_just_inside_and_past_the_grid():
    data = synthetic()
    pair = tanh_drop(SCALE)
    reach = pair(0.06)
    loss = 0.2
    inside = 0.999 * reach * loss / (1 - 0.999 * reach)
    assert compression.amplitude(data, "tt_27", loss, 0.0, inside) < 0.06
    past = 1.001 * reach * loss / (1 - 1.001 * reach)
    with pytest.raises(CompressionError, match="no amplitude"):
        compression.amplitude(data, "tt_27", loss, 0.0, past)


def test_no_balance_for_a_tiny_loss():
    with pytest.raises(CompressionError, match="no amplitude up to 60 mV"):
        compression.amplitude(synthetic(), "tt_27", 0.001, 0.0, 0.008)


@pytest.mark.parametrize("loss, share, excess", [(0.43, 0.45, 0.0), (0.43, 0.45, -0.001), (0.0, 0.0, 0.008),
                                                 (0.43, -0.1, 0.008), (math.nan, 0.45, 0.008)])
def test_balance_refuses_bad_figures(loss, share, excess):
    with pytest.raises(CompressionError):
        compression.amplitude(synthetic(), "tt_27", loss, share, excess)


# shift

def test_shift_adds_the_integrator_drop_and_the_capacitance():
    c0, k = 75e-15, 6e-13
    loss_c = 37e-15
    data = synthetic(
        drops={"qpair": tanh_drop(SCALE), "integrator": lambda a: 0.4 * a**2},
        capacitances={"integrator": lambda v: c0 + k * v**2, "loss": lambda v: loss_c + 0.5 * k * v**2},
    )
    c_bp, c_lp = 1.0e-12, 1.2e-12
    found = compression.shift(data, "tt_27", 0.43, 0.45, 0.008, c_bp, c_lp)
    peak = found["amplitude"]
    assert peak == pytest.approx(compression.amplitude(data, "tt_27", 0.43, 0.45, 0.008))
    assert found["gm_pct"] == pytest.approx(100 * 0.4 * peak**2, rel=1e-6)

    rise_integrator = k * peak**2 / 4
    rise_loss = 0.5 * k * peak**2 / 4
    first_order = 50 * ((rise_integrator + rise_loss) / c_bp + rise_integrator / c_lp)
    assert found["cap_pct"] == pytest.approx(first_order, rel=2e-3)
    assert found["pct"] == pytest.approx(found["gm_pct"] + found["cap_pct"])


def test_shift_with_flat_capacitance_has_no_capacitance_term():
    found = compression.shift(synthetic(), "tt_27", 0.43, 0.45, 0.008, 1e-12, 1e-12)
    assert found["cap_pct"] == pytest.approx(0, abs=1e-9)


def test_shift_refuses_a_node_without_capacitance():
    with pytest.raises(CompressionError):
        compression.shift(synthetic(), "tt_27", 0.43, 0.45, 0.008, 0.0, 1e-12)


# offset and spread

@pytest.mark.parametrize("reverse", [False, True])
def test_offset_and_spread_in_either_order(reverse):
    shifts = {"tt_27": [0.1, 0.2], "ss_125": [0.25, 0.3], "ff_m40": [0.5, 0.4]}
    if reverse:
        shifts = {corner: values[::-1] for corner, values in reversed(list(shifts.items()))}
    offset, spread = compression.offset_and_spread(shifts)
    assert offset == pytest.approx(0.3)
    assert spread["tt_27"] == pytest.approx(0.2)
    assert spread["ss_125"] == pytest.approx(0.05)
    assert spread["ff_m40"] == pytest.approx(0.2)


@pytest.mark.parametrize("shifts", [{}, {"tt_27": []}, {"tt_27": [0.1, math.nan]}])
def test_offset_of_nothing(shifts):
    with pytest.raises(CompressionError):
        compression.offset_and_spread(shifts)


def chooser_data(slopes, options):
    drops = {"qpair": tanh_drop(SCALE)}
    for (name, ratio), slope in slopes.items():
        drops[(name, "integrator", ratio)] = lambda a, slope=slope: slope * a**2
    return synthetic(drops=drops, options=options)


@pytest.mark.parametrize("options", [(3.5, 4.5), (4.5, 3.5)])
@pytest.mark.parametrize("winner", [3.5, 4.5])
def test_choose_ratio_in_either_order(options, winner):
    loser = 4.5 if winner == 3.5 else 3.5
    slopes = {("tt_27", winner): 0.2, ("ss_125", winner): 0.4, ("tt_27", loser): 1.0, ("ss_125", loser): 0.9}
    data = chooser_data(slopes, options)
    case = (0.43, 0.45, 0.008, 1e-12, 1e-12)
    for cases in ({"tt_27": case, "ss_125": case}, {"ss_125": case, "tt_27": case}):
        best, worst = compression.choose_ratio(data, cases)
        assert best == winner
        assert worst[winner] < worst[loser]

    shifts = {name: [compression.shift(data, name, 0.43, 0.45, f * 0.008, 1e-12, 1e-12, winner)["pct"]
                     for f in compression.EXCESS] for name in NAMES}
    assert worst[winner] == pytest.approx(max(compression.offset_and_spread(shifts)[1].values()))


def test_choose_ratio_needs_corners():
    with pytest.raises(CompressionError):
        compression.choose_ratio(synthetic(), {})


# lookups

def test_drop_reads_the_table_between_samples():
    data = synthetic(drops={"qpair": tanh_drop(SCALE)})
    for amplitude in (0.001, 0.011, 0.0333, 0.059):
        assert compression.drop(data, "tt_27", "qpair", amplitude) == pytest.approx(tanh_drop(SCALE)(amplitude),
                                                                                    rel=1e-4)
    assert compression.drop(data, "tt_27", "qpair", 0.0) == 0.0
    assert compression.gm(data, "ss_125", "loss") == 1e-5


def test_unknown_corner():
    data = synthetic()
    for call in (lambda: compression.drop(data, "xx_99", "qpair", 0.01),
                 lambda: compression.gm(data, "tt_125", "qpair"),
                 lambda: compression.amplitude(data, "xx_99", 0.43, 0.45, 0.008)):
        with pytest.raises(corners.CornerError):
            call()


@pytest.mark.parametrize("curve, amplitude, ratio", [("qpair", 0.0601, None), ("qpair", -0.001, None),
                                                     ("integrator", 0.01, 3.7), ("mosfet", 0.01, None)])
def test_lookup_outside_the_table(curve, amplitude, ratio):
    with pytest.raises(CompressionError):
        compression.drop(synthetic(), "tt_27", curve, amplitude, ratio)


def test_input_capacitance_at_a_bias():
    data = synthetic(capacitances={"integrator": lambda v: 75e-15 + 6e-13 * v**2})
    assert compression.input_capacitance(data, "tt_27", "integrator", 0.0) == pytest.approx(75e-15)
    found = compression.input_capacitance(data, "tt_27", "integrator", -0.035)
    assert found == pytest.approx(75e-15 + 6e-13 * 0.035**2)
    for vid in (0.0801, math.nan):
        with pytest.raises(CompressionError):
            compression.input_capacitance(data, "tt_27", "integrator", vid)
    with pytest.raises(CompressionError):
        compression.input_capacitance(data, "tt_27", "qpair", 0.0)


# tables

def write_synthetic(folder, sizes, names):
    cells, loads = compression.cell_lists(sizes)
    results = []
    for index, _ in enumerate(names):
        curves = {cell["name"]: {"gm": 7.5e-5 * (1 + index), "drops": 0.3 * compression.AMPLITUDES**2}
                  for cell in cells}
        capacitance = {curve: 75e-15 + 6e-13 * compression.BIASES**2 for curve in compression.DOUBLETS}
        results.append({"curves": curves, "capacitance": capacitance})
    describing, capacitance = compression.table_rows(names, cells, loads, results)
    describing_depends, capacitance_depends = compression.depends(sizes, corners.pick(corners.load(), names))
    tables.write(folder / compression.DESCRIBING, "test", describing_depends, compression.DESCRIBING_COLUMNS,
                 describing)
    tables.write(folder / compression.CAPACITANCE, "test", capacitance_depends, compression.CAPACITANCE_COLUMNS,
                 capacitance)


def test_tables_read_back(tmp_path):
    sizes = design.load()
    write_synthetic(tmp_path, sizes, list(corners.load()))
    data = compression.load(sizes, folder=tmp_path)
    assert compression.gm(data, "tt_m40", "integrator") == pytest.approx(7.5e-5)
    assert compression.drop(data, "ss_125", "integrator", 0.03, ratio=5.0) == pytest.approx(0.3 * 0.03**2, rel=1e-4)
    assert compression.capacitance(data, "ff_27", "loss")(0.05) == pytest.approx(75e-15 + 6e-13 * 0.05**2)


def test_stale_table(tmp_path):
    sizes = design.load()
    write_synthetic(tmp_path, sizes, list(corners.load()))
    sizes["integrator"]["big"]["w"] = 36.0
    with pytest.raises(tables.TableError, match="run make tables"):
        compression.load(sizes, folder=tmp_path)


def test_table_for_other_corners_is_stale(tmp_path):
    sizes = design.load()
    write_synthetic(tmp_path, sizes, ["tt_27"])
    with pytest.raises(tables.TableError, match="run make tables"):
        compression.load(sizes, folder=tmp_path)


@pytest.mark.parametrize("garble", [
    lambda lines: lines[:40] + [lines[40].rsplit(",", 2)[0] + ",x,7.5e-05"] + lines[41:],
    lambda lines: lines[:40] + [lines[40].rsplit(",", 2)[0] + ",nan,7.5e-05"] + lines[41:],
    lambda lines: lines[:40] + lines[41:],
    lambda lines: lines[:2] + ["corner,curve,ratio,amplitude,drop"] + lines[3:],
    lambda lines: lines[1:],
])
def test_garbled_table(tmp_path, garble):
    sizes = design.load()
    write_synthetic(tmp_path, sizes, list(corners.load()))
    path = tmp_path / compression.DESCRIBING
    path.write_text("\n".join(garble(path.read_text().splitlines())) + "\n")
    with pytest.raises(tables.TableError):
        compression.load(sizes, folder=tmp_path)


def test_missing_table(tmp_path):
    sizes = design.load()
    write_synthetic(tmp_path, sizes, list(corners.load()))
    (tmp_path / compression.CAPACITANCE).unlink()
    with pytest.raises(tables.TableError, match="run make tables"):
        compression.load(sizes, folder=tmp_path)


def nokit(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kit = "nokit"\n\n[[corner]]\nname = "tt_27"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n')
    return path


def test_nokit_limits(tmp_path):
    with pytest.raises(corners.CornerError, match="nokit"):
        compression.load(design.load(), limits=nokit(tmp_path))


# committed tables

def test_committed_tables_load_and_stay_small():
    data = compression.load(design.load())
    for name in (compression.DESCRIBING, compression.CAPACITANCE):
        assert (tables.FOLDER / name).stat().st_size < 150_000
    assert set(data["corners"]) == set(corners.load())


def test_committed_q_pair_follows_the_tanh_series():
    # a pair's d(I_P - I_N)/dVid is I_tail / (2 n Vt), so the table's own gm gives a
    sizes = design.load()
    data = compression.load(sizes)
    tail = sizes["bias"]["qunit"] * 1e-6
    for name in ("tt_27", "ss_125", "ff_m40"):
        a = 0.01 * compression.gm(data, name, "qpair") / tail
        # the 0.25 um pair leaves the tanh law by 6 to 11 %, cold the most
        assert compression.drop(data, name, "qpair", 0.01) == pytest.approx(a**2 / 4, rel=0.15)


# command

def test_cli_unknown_corner(tmp_path):
    assert compression.main(["--corners", "xx_99", "--runs", str(tmp_path), "--tables", str(tmp_path)]) == 2
    assert list(tmp_path.iterdir()) == []


def test_cli_nokit(tmp_path):
    folder = tmp_path / "tables"
    folder.mkdir()
    assert compression.main(["--limits", str(nokit(tmp_path)), "--runs", str(tmp_path / "runs"),
                             "--tables", str(folder)]) == 2
    assert list(folder.iterdir()) == []


def test_cli_kit_missing(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert compression.main(["--corners", "tt_27", "--runs", str(tmp_path / "runs"),
                             "--tables", str(tmp_path)]) == 2


def test_cli_missing_sizes(tmp_path):
    assert compression.main(["--sizes", str(tmp_path / "absent.toml"), "--runs", str(tmp_path),
                             "--tables", str(tmp_path)]) == 2


def test_cli_failed_corner_writes_nothing(tmp_path, monkeypatch):
    folder = tmp_path / "tables"
    folder.mkdir()
    old = folder / compression.DESCRIBING
    old.write_text("old\n")

    def run(deck, folder, name, timeout=None):
        if folder.name == "ss_125":
            raise spice.SpiceError("ngspice exited with 1")
        return ""

    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(compression, "reader", lambda *args: lambda text, folder: {})
    assert compression.main(["--corners", "tt_27", "ss_125", "--runs", str(tmp_path / "runs"),
                             "--tables", str(folder)]) == 2
    assert old.read_text() == "old\n"
    assert sorted(path.name for path in folder.iterdir()) == [compression.DESCRIBING]


def test_stale_transfer_is_not_read(tmp_path, monkeypatch):
    sizes = design.load()
    cells, loads = compression.cell_lists(sizes)
    stale = tmp_path / "tt_27" / compression.TRANSFER
    stale.parent.mkdir()
    (stale.parent / spice.MARK).write_text("")
    write_transfer(stale, cells, transfer_rows(cells, 50e-9))
    monkeypatch.setattr(spice, "run", lambda deck, folder, name, timeout=None: "")
    with pytest.raises(spice.SpiceError, match=r"tt_27: pair_dc\.sp\.j2: cannot read .*transfer\.dat"):
        compression.measure(["tt_27"], cells, loads, tmp_path)
    assert not stale.exists()


# cells and deck

def test_doublet_wiring_and_candidates():
    sizes = design.load()
    cells, loads = compression.cell_lists(sizes)
    integrators = [cell for cell in cells if cell["curve"] == "integrator"]
    assert [cell["ratio"] for cell in integrators] == compression.candidates(sizes)
    assert sum(cell["drawn"] for cell in integrators) == 1

    small = sizes["integrator"]["small"]
    for cell in integrators:
        first, second = cell["pairs"]
        assert first["minus"] == small and second["plus"] == small
        assert first["plus"] == second["minus"]
        assert first["plus"]["w"] == pytest.approx(cell["ratio"] * small["w"])
        assert first["plus"]["w"] / first["plus"]["fingers"] == pytest.approx(small["w"] / small["fingers"])
    drawn = next(cell for cell in integrators if cell["drawn"])
    assert drawn["pairs"][0]["plus"] == sizes["integrator"]["big"]
    assert [cell["curve"] for cell in loads] == ["integrator", "loss"]


def test_odd_design_ratio_is_a_candidate():
    sizes = design.load()
    sizes["integrator"]["big"] = {"w": 30.0, "l": 0.5, "fingers": 6}
    assert compression.candidates(sizes) == [3.5, 3.75, 4.0, 4.5, 5.0]


def test_candidate_width_stays_on_the_grid():
    part = {"big": {"w": 4.0, "l": 0.5, "fingers": 1}, "small": {"w": 0.97, "l": 0.5, "fingers": 1}}
    big = compression.scaled(part, 3.5)
    assert pdk.to_nm(big["w"]) % pdk.GRID == 0
    assert big["w"] == pytest.approx(3.395)


def test_deck(tmp_path, monkeypatch):
    decks = {}

    def run(deck, folder, name, timeout=None):
        decks[folder.name, name] = deck
        raise spice.SpiceError("not run")

    monkeypatch.setattr(spice, "run", run)
    sizes = design.load()
    cells, loads = compression.cell_lists(sizes)
    with pytest.raises(spice.SpiceError, match="ss_125: pair_dc.sp.j2: not run"):
        compression.measure(["ss_125"], cells, loads, tmp_path)
    deck = decks["ss_125", "pair_dc"]
    assert deck.startswith("* ")
    assert f'.lib "{spice.models()}" ss' in deck
    assert ".temp 125.0" in deck
    pair = sizes["qunit"]["pair"]
    assert f"Xqpair_1P DqpairP GP Sqpair_1 0 sky130_fd_pr__nfet_01v8 W={pair['w']} L={pair['l']} m=1" in deck
    assert f"Iqpair_1 Sqpair_1 0 {sizes['bias']['qunit'] * 1e-6:g}" in deck
    assert "Xloss_2N DlossN GN Sloss_2 0 sky130_fd_pr__nfet_01v8 W=4.0 L=0.5 m=4" in deck
    assert "dc VID -0.3 0.3 0.0005" in deck
    assert deck.count("ac lin 1 10700000.0 10700000.0") == len(compression.BIASES)
    assert "alter @VGcin_integratorP[dc] = 0.94" in deck
    assert "alter @VGcin_lossN[dc] = 0.86" in deck


# transfer file

def transfer_rows(cells, tail, scale=SCALE):
    share = np.tanh(GRID / scale)
    rows = []
    for v, s in zip(GRID, share):
        row = [v]
        for _ in cells:
            row += [-tail / 2 * (1 + s), -tail / 2 * (1 - s)]
        rows.append(row)
    return rows


def write_transfer(path, cells, rows, header=None):
    header = header or "v-sweep " + " ".join(f"i(VD{cell['name']}P) i(VD{cell['name']}N)" for cell in cells)
    path.write_text("\n".join([header] + [" ".join(f"{value:.15e}" for value in row) for row in rows]) + "\n")


PAIRS = [{"name": "qpair", "tail": 50e-9, "pairs": [{}]}, {"name": "loss", "tail": 50e-9, "pairs": [{}]}]


def test_transfer_reads_back(tmp_path):
    path = tmp_path / "transfer.dat"
    write_transfer(path, PAIRS, transfer_rows(PAIRS, 50e-9))
    sweeps = compression.read_transfer(path, PAIRS)
    vid, plus, minus = sweeps["loss"]
    assert len(vid) == compression.sweep_points()
    assert plus[-1] > minus[-1] and plus[0] < minus[0]
    assert np.allclose(plus + minus, 50e-9)

    found = compression.characterise(PAIRS[1], vid, plus, minus)
    assert found["gm"] == pytest.approx(50e-9 / SCALE, rel=1e-6)
    assert np.allclose(found["drops"], [tanh_drop(SCALE)(a) for a in compression.AMPLITUDES], rtol=1e-5, atol=1e-9)


def test_missing_transfer(tmp_path):
    with pytest.raises(CompressionError):
        compression.read_transfer(tmp_path / "absent.dat", PAIRS)


@pytest.mark.parametrize("garble", [
    lambda lines: lines[:-5],
    lambda lines: lines[:600] + ["0.0 -3e-08 garbage -1e-8 -1e-8"] + lines[601:],
    lambda lines: lines[:600] + ["0.0 -3e-08 -3e-08 -1e-8"] + lines[601:],
    lambda lines: lines[:600] + ["0.0 nan -3e-08 -1e-8 -1e-8"] + lines[601:],
    lambda lines: ["v-sweep i(VDlossP) i(VDlossN) i(VDqpairP) i(VDqpairN)"] + lines[1:],
    lambda lines: lines[1:],
    lambda lines: [],
])
def test_garbled_transfer(tmp_path, garble):
    path = tmp_path / "transfer.dat"
    write_transfer(path, PAIRS, transfer_rows(PAIRS, 50e-9))
    path.write_text("\n".join(garble(path.read_text().splitlines())) + "\n")
    with pytest.raises(CompressionError):
        compression.read_transfer(path, PAIRS)


def test_tail_just_inside_and_past_one_percent():
    current = 50e-9 / 2 * np.tanh(GRID / SCALE)
    compression.characterise(PAIRS[0], GRID, 1.009 * (25e-9 + current), 1.009 * (25e-9 - current))
    with pytest.raises(CompressionError, match="tails"):
        compression.characterise(PAIRS[0], GRID, 1.011 * (25e-9 + current), 1.011 * (25e-9 - current))


def test_reversed_sense():
    current = 50e-9 / 2 * np.tanh(GRID / SCALE)
    with pytest.raises(CompressionError):
        compression.characterise(PAIRS[0], GRID, 25e-9 - current, 25e-9 + current)


@pytest.mark.parametrize("ratio", [0.979, 1.021, -1.0, math.nan])
def test_dc_and_ac_gm_must_agree(ratio):
    compression.agree("tt_27: loss", 7.5e-5, 0.981 * 7.5e-5)
    compression.agree("tt_27: loss", 7.5e-5, 1.019 * 7.5e-5)
    with pytest.raises(CompressionError):
        compression.agree("tt_27: loss", 7.5e-5, ratio * 7.5e-5)


def test_non_monotonic_curve():
    current = np.tanh(GRID / SCALE)
    current[640] = current[638]
    with pytest.raises(CompressionError):
        compression.sampled_curve(GRID, current, 0.06)


def test_nan_curve():
    current = np.tanh(GRID / SCALE)
    current[620] = np.nan
    with pytest.raises(CompressionError):
        compression.sampled_curve(GRID, current, 0.06)


def test_short_curve():
    narrow = GRID[np.abs(GRID) <= 0.05]
    with pytest.raises(CompressionError):
        compression.sampled_curve(narrow, np.tanh(narrow / SCALE), 0.06)


# one ngspice run at tt_27

def test_doublet_gm_at_tt_27(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    sizes = design.load()
    cells, _ = compression.cell_lists(sizes)
    chosen = [cells[0], next(cell for cell in cells if cell["curve"] == "integrator" and cell["drawn"])]
    name = chosen[1]["name"]
    probes = ["qpair_1p"] + [f"{name}_{pair}{side}" for pair in (1, 2) for side in "pn"]
    result = compression.measure(["tt_27"], chosen, [], tmp_path, probes)["tt_27"]
    operating = result["operating"]

    for cell in chosen:
        found = result["curves"][cell["name"]]
        assert found["gm"] > 0
        assert found["gm_ac"] == pytest.approx(found["gm"], rel=0.02)

    # plain pair: one device's gm
    assert result["curves"]["qpair"]["gm"] == pytest.approx(operating["gm_qpair_1p"], rel=0.02)

    # doublet: each pair's source node moves, so both devices' gm, gmbs and gds enter
    total = 0.0
    for pair in (1, 2):
        plus, minus = (f"{name}_{pair}{side}" for side in "pn")
        gm_plus, gm_minus = operating[f"gm_{plus}"], operating[f"gm_{minus}"]
        load_plus = gm_plus + operating[f"gmbs_{plus}"] + operating[f"gds_{plus}"]
        load_minus = gm_minus + operating[f"gmbs_{minus}"] + operating[f"gds_{minus}"]
        source = (gm_plus * 0.5 - gm_minus * 0.5) / (load_plus + load_minus)
        total += (gm_plus * 0.5 - load_plus * source) - (-gm_minus * 0.5 - load_minus * source)
    assert result["curves"][name]["gm"] == pytest.approx(total, rel=0.02)


def test_one_corner_reproduces_the_committed_tables(tmp_path):
    """A fresh run at tt_27 gives the committed rows, so the tables belong to the generator."""
    sizes = design.load()
    folder = tmp_path / "tables"
    assert compression.main(["--corners", "tt_27", "--runs", str(tmp_path / "runs"), "--tables", str(folder)]) == 0
    committed = compression.load(sizes)
    chosen = corners.pick(corners.load(), ["tt_27"])
    fresh = tables.read(folder / compression.DESCRIBING, compression.depends(sizes, chosen)[0],
                        compression.DESCRIBING_COLUMNS)
    for row in fresh:
        ratio = None if row["curve"] != "integrator" else row["ratio"]
        assert compression.gm(committed, "tt_27", row["curve"], ratio) == pytest.approx(row["gm"], rel=1e-4)
        assert compression.drop(committed, "tt_27", row["curve"], row["amplitude"], ratio) == pytest.approx(
            row["drop"], rel=1e-3, abs=1e-7)
