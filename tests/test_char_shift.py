import math
from pathlib import Path

import numpy as np
import pytest

from sulqa import compression, design, netlist, spice
from sulqa.analysis import tables
from sulqa.char import shift
from sulqa.char.shift import ShiftError

GRID = np.linspace(compression.START, compression.STOP, compression.sweep_points())
NAMES = ["tt_27", "ss_125"]
# 2 n Vt of a weak-inversion pair
SCALE = 0.087

LIMITS = """kind = "analog"
kit = "sky130"
[[corner]]
name = "tt_27"
process = "tt"
vdd = 1.8
temp = 27
[[corner]]
name = "ss_125"
process = "ss"
vdd = 1.8
temp = 125
"""


@pytest.fixture
def sizes():
    return design.load()


@pytest.fixture
def limits(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS)
    return path


# synthetic cells

def tanh_current(vid, peak=1e-6, scale=SCALE, offset=0.0):
    return peak * np.tanh((np.asarray(vid) - offset) / scale)


def linear_current(vid, slope=8e-5, offset=0.0):
    return slope * (np.asarray(vid) - offset)


def raw_run(currents=None, sides=None):
    """What read_run gives for one run: linear transconductors, tanh Q cells, flat capacitance."""
    transfer = {"gm_w1": linear_current(GRID), "gm_w2": linear_current(GRID), "gm_q": linear_current(GRID, 3e-5),
                "qunit": tanh_current(GRID, 5e-8), "qbase": tanh_current(GRID, 2.5e-6)}
    transfer.update(currents or {})
    flat = np.full(shift.BIASES.shape, 8e-14)
    capacitance = {curve: flat for curve in shift.CAPACITIVE}
    capacitance.update(sides or {})
    return {"transfer": {curve: (GRID, current) for curve, current in transfer.items()},
            "cm": dict.fromkeys(shift.CURVES, 0.89), "vcm": 0.9, "cin": capacitance}


def data_of(runs):
    describing, summary, capacitance = [], [], []
    for label, raw in runs.items():
        rows = shift.rows_of(label, raw)
        describing += rows[0]
        summary += rows[1]
        capacitance += rows[2]
    return shift.assemble(shift.dicts(describing, shift.DESCRIBING_COLUMNS),
                          shift.dicts(summary, shift.CELLS_COLUMNS),
                          shift.dicts(capacitance, shift.CAPACITANCE_COLUMNS), list(runs))


def write_tables(folder, sizes, runs, made=None):
    made = made or shift.depends(sizes, list(runs))
    describing, summary, capacitance = [], [], []
    for label, raw in runs.items():
        rows = shift.rows_of(label, raw)
        describing += rows[0]
        summary += rows[1]
        capacitance += rows[2]
    tables.write(folder / shift.DESCRIBING, "test", made, shift.DESCRIBING_COLUMNS, describing)
    tables.write(folder / shift.CELLS, "test", made, shift.CELLS_COLUMNS, summary)
    tables.write(folder / shift.CAPACITANCE, "test", made, shift.CAPACITANCE_COLUMNS, capacitance)


def tanh_drop(amplitude):
    curve = compression.sampled_curve(GRID, np.tanh(GRID / SCALE), compression.AMPLITUDES[-1])
    return 1 - compression.describing_function(curve, [amplitude])[0] * SCALE


# reading a run

def run_folder(tmp_path, values=None, rows=None, drop_line=None):
    """A run folder as the deck leaves it: transfer.dat and the log text."""
    header = ["v-sweep"]
    columns = [GRID]
    for cell in shift.OTAS + shift.QCELLS:
        header += [f"i(vd{cell['name']}p)", f"i(vd{cell['name']}n)"]
        current = linear_current(GRID) if cell in shift.OTAS else tanh_current(GRID)
        columns += [-current / 2, current / 2]
    table = np.column_stack(columns)
    if rows is not None:
        table = table[:rows]
    lines = [" ".join(header)] + [" ".join(f"{value:.12e}" for value in row) for row in table]
    (tmp_path / shift.TRANSFER).write_text("\n".join(lines) + "\n")

    figures = {f"cm_{ota['name']}": "0.889" for ota in shift.OTAS} | {"cm_vcm": "0.9"}
    figures |= {f"c_{cell['name']}_{index}": "8e-14" for cell in shift.OTAS + shift.QCELLS
                for index in range(len(shift.BIASES))}
    figures.update(values or {})
    text = "\n".join(f"{name} = {value}" for name, value in figures.items() if name != drop_line)
    return text


def test_a_run_is_read_with_currents_out_of_the_cell(tmp_path):
    raw = shift.read_run(run_folder(tmp_path), tmp_path)
    vid, current = raw["transfer"]["gm_w1"]
    assert np.allclose(current, linear_current(GRID), rtol=0, atol=1e-15)
    assert raw["cm"]["qbase"] == pytest.approx(0.889)
    assert raw["cin"]["gm_q"].shape == shift.BIASES.shape


@pytest.mark.parametrize("name", ["c_q_3", "c_unit_3", "c_base_16"])
def test_a_missing_figure_fails(tmp_path, name):
    with pytest.raises(spice.SpiceError, match=f"no {name}"):
        shift.read_run(run_folder(tmp_path, drop_line=name), tmp_path)


def test_the_q_cells_capacitance_is_read(tmp_path):
    raw = shift.read_run(run_folder(tmp_path, values={"c_base_8": "5.2e-14"}), tmp_path)
    assert raw["cin"]["qbase"][8] == pytest.approx(5.2e-14)
    assert raw["cin"]["qunit"].shape == shift.BIASES.shape


def test_a_garbled_figure_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="not a number"):
        shift.read_run(run_folder(tmp_path, values={"cm_w2": "8.9e-01x"}), tmp_path)


def test_a_short_transfer_fails(tmp_path):
    with pytest.raises(compression.CompressionError, match="rows"):
        shift.read_run(run_folder(tmp_path, rows=600), tmp_path)


def test_a_run_that_falls_back_fails_through_the_runner(tmp_path, monkeypatch, sizes):
    # the shift's own sweep on a deck whose operating point only a transient op reaches
    monkeypatch.setattr(netlist, "TEMPLATES", Path(__file__).parent / "cases")
    monkeypatch.setattr(shift, "TEMPLATE", "spice_capacitor.sp.j2")
    monkeypatch.setattr(shift, "context", lambda sizes: {})
    with pytest.raises(spice.SpiceError, match=r"^tt_27: spice_capacitor\.sp\.j2: ngspice printed 'Starting source "
                                               r"stepping'"):
        shift.run(sizes, ["tt_27"], tmp_path, 1)


def test_a_missing_transfer_fails(tmp_path):
    text = run_folder(tmp_path)
    (tmp_path / shift.TRANSFER).unlink()
    with pytest.raises(compression.CompressionError, match="cannot read"):
        shift.read_run(text, tmp_path)


# balance point and describing function

@pytest.mark.parametrize("offset", [-0.004, 0.0, 0.007])
def test_balance_point_of_an_offset_transfer(offset):
    assert shift.balance(GRID, linear_current(GRID, offset=offset)) == pytest.approx(offset, abs=1e-9)


def test_balance_point_past_the_limit_fails():
    with pytest.raises(ShiftError, match="rise through zero"):
        shift.balance(GRID, linear_current(GRID, offset=shift.CENTRE_LIMIT + 1e-3))


def test_a_falling_transfer_has_no_balance_point():
    with pytest.raises(ShiftError, match="rise through zero"):
        shift.balance(GRID, -linear_current(GRID))


def test_describing_drop_of_a_tanh_cell():
    gm, drops = shift.characterise(GRID, np.tanh(GRID / SCALE), 0.0)
    assert gm == pytest.approx(1 / SCALE, rel=1e-6)
    assert drops[-1] == pytest.approx(tanh_drop(compression.AMPLITUDES[-1]), rel=1e-6)


def test_describing_drop_about_an_offset_centre_equals_the_centred_one():
    _, centred = shift.characterise(GRID, np.tanh(GRID / SCALE), 0.0)
    _, moved = shift.characterise(GRID, np.tanh((GRID - 0.006) / SCALE), 0.006)
    assert np.allclose(moved, centred, rtol=0, atol=1e-6)


def test_a_non_monotonic_transfer_fails():
    current = linear_current(GRID) - 2e-4 * np.maximum(GRID - 0.05, 0)
    with pytest.raises(ShiftError, match="not monotonic"):
        shift.characterise(GRID, current, 0.0)


def test_an_uncovered_transfer_fails():
    inside = np.abs(GRID) <= 0.06
    with pytest.raises(ShiftError, match="does not cover"):
        shift.characterise(GRID[inside], linear_current(GRID[inside]), 0.0)


def test_the_cells_on_bp_are_taken_about_gm_w1s_balance():
    offset = 0.005
    raw = raw_run({"gm_w1": linear_current(GRID, offset=offset), "gm_w2": linear_current(GRID, offset=-0.003)})
    data = data_of({"tt_27_mm1": raw})
    assert shift.centre(data, "tt_27_mm1", "gm_w1") == pytest.approx(offset, abs=1e-9)
    assert shift.centre(data, "tt_27_mm1", "gm_w2") == pytest.approx(-0.003, abs=1e-9)
    for curve in ("gm_q", "qunit", "qbase"):
        assert shift.centre(data, "tt_27_mm1", curve) == pytest.approx(offset, abs=1e-9)
    # the base cell sits off its own balance, so its gm is the tanh slope there
    slope = 2.5e-6 / SCALE / math.cosh(offset / SCALE) ** 2
    assert shift.gm(data, "tt_27_mm1", "qbase") == pytest.approx(slope, rel=1e-5)


# capacitance

def test_capacitance_is_read_about_the_centre():
    sides = 8e-14 + 1e-12 * shift.BIASES ** 2
    raw = raw_run({"gm_w1": linear_current(GRID, offset=0.01)}, {"gm_w1": sides})
    data = data_of({"tt_27": raw})
    assert shift.input_capacitance(data, "tt_27", "gm_w1", 0.0) == pytest.approx(8e-14 + 1e-12 * 0.01 ** 2)
    assert shift.input_capacitance(data, "tt_27", "gm_w1", -0.01) == pytest.approx(8e-14)
    # a square law gives an effective rise of C'' A^2 / 8 plus the centre's own slope term, here A^2/4 * 1e-12
    assert shift.rise(data, "tt_27", "gm_w1", 0.02) == pytest.approx(1e-12 * 0.02 ** 2 / 4, rel=1e-6)


def test_capacitance_past_the_grid_about_the_centre_fails():
    data = data_of({"tt_27": raw_run({"gm_w1": linear_current(GRID, offset=0.01)})})
    with pytest.raises(ShiftError, match="outside"):
        shift.input_capacitance(data, "tt_27", "gm_w1", 0.075)
    with pytest.raises(ShiftError, match="outside"):
        shift.rise(data, "tt_27", "gm_w1", 0.075)


@pytest.mark.parametrize("curve", ["gm_q", "qunit"])
def test_a_capacitance_that_is_not_positive_fails(curve):
    sides = np.full(shift.BIASES.shape, 8e-14)
    sides[3] = -1e-15
    with pytest.raises(ShiftError, match="not positive"):
        shift.rows_of("tt_27", raw_run(sides={curve: sides}))


def test_a_capacitance_of_another_cell_fails():
    data = data_of({"tt_27": raw_run()})
    with pytest.raises(ShiftError, match="no capacitance curve"):
        shift.capacitance(data, "tt_27", "gm_in")


# estimate

def test_amplitude_meets_the_balance():
    data = data_of({"tt_27": raw_run()})
    loss, share, excess, base = 0.47, 0.4, 0.009, 0.38
    peak = shift.amplitude(data, "tt_27", loss, share, excess, base)
    drop = tanh_drop(peak)
    # both Q cells are the same tanh, and gm_q is linear
    assert excess - (loss + excess) * drop == pytest.approx(0, abs=1e-4 * excess)


def test_linear_integrators_and_flat_capacitance_give_no_shift():
    data = data_of({"tt_27": raw_run()})
    found = shift.estimate(data, "tt_27", 0.47, 0.4, 0.009, 9e-13, 8e-13, 0.0, base=0.38)
    assert set(found) == {"amplitude", "pct", *shift.PARTS}
    assert found["pct"] == pytest.approx(0, abs=1e-9)


def test_a_compressing_integrator_shifts_by_its_drop_at_its_own_nodes_swing():
    curve = tanh_current(GRID, 1e-5, 0.2)
    data = data_of({"tt_27": raw_run({"gm_w1": curve, "gm_w2": curve})})
    found = shift.estimate(data, "tt_27", 0.47, 0.4, 0.009, 9e-13, 8e-13, 0.0, base=0.38)
    # LP swings by sqrt(C_BP / C_LP) times BP when the integrators are alike
    first = shift.drop(data, "tt_27", "gm_w1", found["amplitude"])
    second = shift.drop(data, "tt_27", "gm_w2", found["amplitude"] * math.sqrt(9 / 8))
    assert found["gm_pct"] == pytest.approx(100 * (1 - math.sqrt((1 - first) * (1 - second))), rel=1e-9)
    assert found["gm_pct"] > 0


def test_the_q_cells_falling_capacitance_counts_high():
    # C(v) = C0 - k v^2 has an effective value C0 - k A^2 / 4, and the units on
    # stand for (loss + excess - base) gm_w1 / gm_unit units
    falling = {"qbase": 5e-14 - 2e-12 * shift.BIASES ** 2, "qunit": 2.6e-15 - 1e-13 * shift.BIASES ** 2}
    data = data_of({"tt_27": raw_run(sides=falling)})
    loss, share, excess, c_bp = 0.47, 0.4, 0.009, 9e-13
    base = shift.base_share(data, "tt_27")
    found = shift.estimate(data, "tt_27", loss, share, excess, c_bp, 8e-13, 0.0, base=base)
    units = (loss + excess - base) * 8e-5 / (5e-8 / SCALE)
    peak = found["amplitude"]
    fall = (2e-12 + units * 1e-13) * peak ** 2 / 4
    assert found["q_pct"] == pytest.approx(100 * (1 - math.sqrt(c_bp / (c_bp - fall))), rel=1e-4)
    assert found["q_pct"] < 0
    assert found["pct"] == pytest.approx(found["q_pct"], abs=1e-9)


def test_the_damping_at_the_limit_cycle_lifts_the_count():
    data = data_of({"tt_27": raw_run()})
    found = shift.estimate(data, "tt_27", 0.47, 0.4, 0.009, 9e-13, 8e-13, 0.014, base=0.38)
    assert found["damping_pct"] == pytest.approx(-100 * (math.sqrt(1 + 0.014 * 0.009) - 1), rel=1e-9)
    assert found["pct"] == pytest.approx(found["damping_pct"], abs=1e-12)


@pytest.mark.parametrize("g_lp", [-1e-6, math.nan, math.inf])
def test_an_lp_conductance_that_is_negative_or_not_finite_fails(g_lp):
    data = data_of({"tt_27": raw_run()})
    with pytest.raises(ShiftError, match="LP's conductance"):
        shift.estimate(data, "tt_27", 0.47, 0.4, 0.009, 9e-13, 8e-13, g_lp, base=0.38)


def test_the_default_base_is_the_cells_own_ratio():
    data = data_of({"tt_27": raw_run()})
    assert shift.base_share(data, "tt_27") == pytest.approx((2.5e-6 / SCALE) / 8e-5, rel=1e-5)


@pytest.mark.parametrize("arguments", [
    (0.0, 0.4, 0.009, 0.38), (0.47, 0.4, -0.009, 0.38), (0.47, -0.1, 0.009, 0.38),
    (0.47, 0.4, 0.009, 0.5), (0.47, 0.4, math.nan, 0.38),
])
def test_an_impossible_case_fails(arguments):
    data = data_of({"tt_27": raw_run()})
    with pytest.raises(ShiftError):
        shift.amplitude(data, "tt_27", *arguments)


def test_an_unknown_corner_or_curve_fails():
    data = data_of({"tt_27": raw_run()})
    with pytest.raises(ShiftError, match="no 'nokit_27'"):
        shift.gm(data, "nokit_27", "gm_w1")
    with pytest.raises(ShiftError, match="no curve"):
        shift.gm(data, "tt_27", "gm_in")


# worst corner and three sigma

@pytest.mark.parametrize("spread, expected", [
    ({"tt_27": 0.02, "ss_125": 0.05}, ("ss_125", 0.05)),
    ({"ss_125": 0.05, "tt_27": 0.02}, ("ss_125", 0.05)),
    ({"tt_27": 0.05, "ss_125": 0.02}, ("tt_27", 0.05)),
    ({"ss_125": 0.02, "tt_27": 0.05}, ("tt_27", 0.05)),
])
def test_the_greatest_spread_in_either_order(spread, expected):
    assert shift.worst(spread) == expected


def test_a_spread_that_is_not_finite_fails():
    with pytest.raises(ShiftError):
        shift.worst({"tt_27": math.nan, "ss_125": 0.01})
    with pytest.raises(ShiftError):
        shift.worst({})


@pytest.mark.parametrize("values", [[0.01, 0.03, 0.02], [0.02, 0.03, 0.01, 0.05, -0.01]])
def test_three_sigma_of_unequal_sets(values):
    mean, deviation, three = shift.sigma(values)
    expected = math.sqrt(sum((value - sum(values) / len(values)) ** 2 for value in values) / (len(values) - 1))
    assert mean == pytest.approx(sum(values) / len(values))
    assert deviation == pytest.approx(expected)
    assert three == pytest.approx(3 * expected)


def test_three_sigma_of_one_sample_or_a_nan_fails():
    with pytest.raises(ShiftError):
        shift.sigma([0.01])
    with pytest.raises(ShiftError):
        shift.sigma([0.01, math.nan, 0.02])


# tables

def test_tables_are_read_back(tmp_path, sizes, limits):
    runs = {name: raw_run() for name in NAMES}
    write_tables(tmp_path, sizes, runs)
    data = shift.load(sizes, limits, tmp_path)
    assert data["corners"] == NAMES
    assert shift.gm(data, "ss_125", "gm_w1") == pytest.approx(8e-5, rel=1e-5)
    assert shift.drop(data, "tt_27", "qbase", 0.03) == pytest.approx(tanh_drop(0.03), rel=1e-4)
    assert shift.input_capacitance(data, "tt_27", "gm_q", 0.0) == pytest.approx(8e-14)


def test_a_missing_table_fails(tmp_path, sizes, limits):
    write_tables(tmp_path, sizes, {name: raw_run() for name in NAMES})
    (tmp_path / shift.CAPACITANCE).unlink()
    with pytest.raises(tables.TableError, match="cannot read"):
        shift.load(sizes, limits, tmp_path)


def test_a_table_of_other_sizes_fails(tmp_path, sizes, limits):
    write_tables(tmp_path, sizes, {name: raw_run() for name in NAMES})
    other = {**sizes, "bias": {**sizes["bias"], "qbase": sizes["bias"]["qbase"] * 1.1}}
    with pytest.raises(tables.TableError, match="other sizes"):
        shift.load(other, limits, tmp_path)


def test_a_table_missing_a_corner_fails(tmp_path, sizes, limits):
    runs = {"tt_27": raw_run()}
    write_tables(tmp_path, sizes, runs, made=shift.depends(sizes, NAMES))
    with pytest.raises(tables.TableError, match="missing"):
        shift.load(sizes, limits, tmp_path)


def test_a_garbled_table_value_fails(tmp_path, sizes, limits):
    write_tables(tmp_path, sizes, {name: raw_run() for name in NAMES})
    path = tmp_path / shift.DESCRIBING
    lines = path.read_text().splitlines()
    lines[5] = lines[5].rsplit(",", 1)[0] + ",0.0x1"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(tables.TableError, match="not a number"):
        shift.load(sizes, limits, tmp_path)


def test_sample_shifts_are_read_back_and_checked(tmp_path, sizes):
    seeds = list(range(1, shift.SAMPLES + 1))
    rows = [[seed, float(fraction), 0.0, 0.02, 0.01, 0.002, -0.01, -0.0005, 0.0015] for seed in seeds
            for fraction in shift.EXCESS]
    made = shift.depends(sizes, [shift.MISMATCH_CORNER], seeds)
    tables.write(tmp_path / shift.SAMPLE_SHIFTS, "test", made, shift.SAMPLE_COLUMNS, rows)
    assert len(shift.load_sample_shifts(sizes, tmp_path)) == len(rows)

    tables.write(tmp_path / shift.SAMPLE_SHIFTS, "test", made, shift.SAMPLE_COLUMNS, rows[:-1])
    with pytest.raises(tables.TableError, match="one a seed"):
        shift.load_sample_shifts(sizes, tmp_path)


# deck and command

def test_the_deck_writes_a_seed_only_when_given(sizes):
    deck = spice.render(shift.TEMPLATE, corner="tt_27", process="tt_mm", temp=27, vdd=1.8, seed=7,
                        **shift.context(sizes))
    assert ".option seed=7" in deck
    assert ".subckt gm_w2 " in deck and ".subckt qbase " in deck
    plain = spice.render(shift.TEMPLATE, corner="tt_27", process="tt", temp=27, vdd=1.8, **shift.context(sizes))
    assert "seed" not in plain


def test_the_command_refuses_bad_input_and_keeps_the_tables(tmp_path):
    old = tmp_path / shift.SHIFTS
    old.write_text("old\n")
    assert shift.main(["--corners", "nokit_27", "--tables", str(tmp_path)]) == 2
    assert shift.main(["--workers", "0", "--tables", str(tmp_path)]) == 2
    assert [path.name for path in tmp_path.iterdir()] == [shift.SHIFTS]
    assert old.read_text() == "old\n"


def test_corner_shifts_are_read_back_and_checked(tmp_path, sizes, limits):
    rows = [[name, float(fraction), 0.46, 0.44, 0.38, 0.008, 1.2e-12, 1.1e-12, 0.014, 0.02, 0.01, 0.002, -0.01,
             -0.0005, 0.0015]
            for name in NAMES for fraction in shift.EXCESS]
    made = shift.depends(sizes, NAMES)
    tables.write(tmp_path / shift.SHIFTS, "test", made, shift.SHIFT_COLUMNS, rows)
    assert len(shift.load_shifts(sizes, limits, tmp_path)) == len(rows)

    tables.write(tmp_path / shift.SHIFTS, "test", made, shift.SHIFT_COLUMNS, rows[1:] + rows[:1] + rows[:1])
    with pytest.raises(tables.TableError, match=f":{len(rows) + 4}: repeats the row of line {len(rows) + 3} "):
        shift.load_shifts(sizes, limits, tmp_path)

    tables.write(tmp_path / shift.SHIFTS, "test", made, shift.SHIFT_COLUMNS, rows[1:])
    with pytest.raises(tables.TableError, match="one a corner"):
        shift.load_shifts(sizes, limits, tmp_path)
