import math
import re
import shutil

import pytest

from sulqa import corners, design
from sulqa.analysis import __main__ as analysis
from sulqa.analysis import budgets, equations, model, tables

EVERY = corners.load()
NAMES = list(EVERY)


@pytest.fixture(scope="module")
def result():
    sizes = design.load()
    tables = model.load(sizes)
    return analysis.evaluate(sizes, tables, NAMES), tables


# the committed design

def test_every_budget_holds_at_every_corner(result):
    evaluated, _ = result
    failed = [check.line() for checks in evaluated["checks"].values() for check in checks if not check.ok]
    assert not failed, "\n".join(failed)


def test_every_budget_is_evaluated_at_every_corner(result):
    evaluated, _ = result
    for group in ("compression", "Q code move", "transition", "F step", "landing", "supply", "trim"):
        assert {check.where for check in evaluated["checks"][group]} == set(NAMES), group
    assert {check.where for check in evaluated["checks"]["reach"]} == set(NAMES)
    assert len(evaluated["checks"]["headroom"]) == 1


def test_landing_terms_are_printed_one_by_one(result, capsys):
    evaluated, _ = result
    text, _ = analysis.report(evaluated, NAMES, EVERY)
    section = text.split("landing budget (%)", 1)[1].split("\n\n", 1)[0]
    for name in NAMES:
        assert re.search(rf"^{name}\s+(\d+\.\d+\s+){{4}}\d+\.\d+$", section, re.MULTILINE), name
    for term in ("half step", "count", "back-off residue", "shift spread"):
        assert term in section


def test_the_design_doublet_ratio_is_the_chosen_one(result):
    evaluated, _ = result
    assert evaluated["ratio"] == pytest.approx(evaluated["design_ratio"])
    assert len(evaluated["ratio_spreads"]) >= 3


# second calculations

@pytest.mark.parametrize("part", ["integrator", "loss"])
def test_doublet_gm_from_device_tables_against_its_dc_transfer(result, part):
    """The doublet formula on table devices against the ideal-tail doublet's swept gm.

    The tables hold the source at VSS, which reads 1 to 4 % low.
    """
    evaluated, _ = result
    for name, row in evaluated["rows"].items():
        figures = row["parts"][part]
        assert figures["gm_table"] == pytest.approx(figures["gm_pairs"], rel=0.05), name
        assert figures["gm_table"] < figures["gm_pairs"], name


@pytest.mark.parametrize("part", ["integrator", "loss"])
def test_ideal_tail_doublet_against_the_cell(result, part):
    """The ideal-tail doublet of the pair study against the cell with its own bias and feedback, which sets gm.

    The cell's gm runs 2 to 5 % higher, its tail mirror's ratio taken into both.
    """
    evaluated, _ = result
    for name, row in evaluated["rows"].items():
        figures = row["parts"][part]
        assert figures["gm_pairs"] == pytest.approx(figures["gm"], rel=0.06), name
        assert figures["gm_pairs"] < figures["gm"], name


@pytest.mark.parametrize("cell", ["qunit", "qbase", "trim"])
def test_pair_gm_from_device_tables_against_the_drawn_cell(result, cell):
    """The pair device from the tables against the drawn unit's op point; its source sits near 0.3 V too."""
    evaluated, _ = result
    for name, row in evaluated["rows"].items():
        figures = row["cells"][cell]
        assert figures["gm_table"] == pytest.approx(figures["gm"], rel=0.07), name


def test_unit_conductance_against_its_pair_gm(result):
    """The drawn cell's step of per-side conductance against its pair device's gm (g_side near -gm)."""
    evaluated, _ = result
    for name, row in evaluated["rows"].items():
        assert row["unit"] == pytest.approx(row["unit_gm"], rel=0.05), name
        assert row["unit"] < row["unit_gm"], name


def test_q_code_move_against_the_drawn_cell(result):
    """The cell's on-off step per side against the pair devices' capacitance from the tables."""
    evaluated, _ = result
    for name, row in evaluated["rows"].items():
        pair = row["cells"]["qunit"]["pair"]
        step = row["c_qon"] - row["c_qoff"]
        assert 0 < step < pair["cgg"], name


def test_doublet_gm_of_unequal_devices_in_either_order():
    assert model.doublet_gm(4.0, 1.0) == pytest.approx(2 * 2 * 4 * 1 / 5)
    assert model.doublet_gm(1.0, 4.0) == model.doublet_gm(4.0, 1.0)
    assert model.doublet_gm(1.0, 1.0) == pytest.approx(2.0)


def test_doublet_split_follows_the_widths():
    sizes = design.load()
    big, small = model.doublet_split(sizes, "integrator", 5e-6)
    assert big + small == pytest.approx(5e-6)
    assert big / small == pytest.approx(sizes["integrator"]["big"]["w"] / sizes["integrator"]["small"]["w"])


def test_doublet_split_refuses_unequal_fingers():
    sizes = design.load()
    sizes["integrator"] = dict(sizes["integrator"], small={"w": 8.0, "l": 1.0, "fingers": 2})
    with pytest.raises(model.ModelError):
        model.doublet_split(sizes, "integrator", 5e-6)


def test_weak_inversion_noise_is_2qi():
    device = {"gm": 1e-6, "gm_id": 25.0, "n": 1.0 / (25.0 * 0.025852)}
    # gm/ID at its weak-inversion bound gives gamma = n/2, so 4 k T gamma gm = 2 q I
    current = device["gm"] / device["gm_id"]
    assert model.drain_noise(device, 27) == pytest.approx(2 * model.Q_E * current, rel=1e-3)


# command line

def test_cli_prints_every_corner(capsys):
    status = analysis.main([])
    out = capsys.readouterr().out
    assert status == 0, out
    for name in NAMES:
        assert name in out
    assert "analysis: " in out.splitlines()[-1]


def test_cli_missing_sizing_file(tmp_path, capsys):
    assert analysis.main(["--sizes", str(tmp_path / "none.toml")]) == 2
    assert "cannot read sizing file" in capsys.readouterr().err


def test_cli_garbled_sizing_file(tmp_path, capsys):
    path = tmp_path / "garbled.toml"
    path.write_text(design.DEFAULT.read_text().replace("[bias]", "[bias", 1))
    assert analysis.main(["--sizes", str(path)]) == 2
    assert "not TOML" in capsys.readouterr().err


def test_cli_unknown_corner(capsys):
    assert analysis.main(["--corners", "tt_27", "xx_99"]) == 2
    assert "unknown corner xx_99" in capsys.readouterr().err


def test_cli_wrong_kit(tmp_path, capsys):
    path = tmp_path / "limits.toml"
    path.write_text(corners.LIMITS.read_text().replace('kit = "sky130"', 'kit = "nokit"'))
    assert analysis.main(["--limits", str(path)]) == 2
    assert "nokit" in capsys.readouterr().err


def test_cli_sizes_other_than_the_tables(tmp_path, capsys):
    path = tmp_path / "other.toml"
    text = design.DEFAULT.read_text()
    assert "integrator = 5.5\n" in text
    path.write_text(text.replace("integrator = 5.5\n", "integrator = 5.72\n"))
    assert analysis.main(["--sizes", str(path)]) == 2
    assert "run make tables" in capsys.readouterr().err


def test_cli_fails_on_a_failing_budget(tmp_path, capsys, monkeypatch):
    monkeypatch.setitem(budgets.LIMITS, "supply_ua", 1.0)
    assert analysis.main(["--corners", "tt_27"]) == 1
    assert "FAIL" in capsys.readouterr().out


def test_headroom_is_judged_when_other_corners_are_asked_for(capsys):
    assert analysis.main(["--corners", "tt_27"]) == 0
    out = capsys.readouterr().out
    assert re.search(r"headroom\s+ss_m40 \S+", out)


def test_cli_refuses_a_repeated_moscap_row(tmp_path, capsys, monkeypatch):
    folder = tmp_path / "tables"
    shutil.copytree(tables.FOLDER, folder)
    path = folder / "moscap.csv"
    lines = path.read_text().splitlines()
    first = next(number for number, line in enumerate(lines, start=1) if line.startswith("tt_27,on,"))
    path.write_text("\n".join(lines + ["tt_27,on,9.9e-14"]) + "\n")
    monkeypatch.setattr(tables, "FOLDER", folder)
    assert analysis.main([]) == 2
    err = capsys.readouterr().err
    assert f"moscap.csv:{len(lines) + 1}: repeats the row of line {first} (corner tt_27, device on)" in err


# coarse count window

def half_steps(*values):
    return {f"c{index}": {"half_step": value} for index, value in enumerate(values)}


@pytest.mark.parametrize("values, least", [((0.0017, 0.0023), "c0"), ((0.0023, 0.0017), "c1"),
                                           ((0.0023, 0.0017, 0.00170001), "c1")])
def test_the_coarse_window_is_taken_from_the_least_half_step(values, least):
    rows = half_steps(*values)
    assert analysis.least_half_step(rows) == (least, rows[least]["half_step"])


@pytest.mark.parametrize("values", [(), (0.0017, math.nan), (0.0, 0.0017), (-0.001, 0.0017), (math.inf,)])
def test_the_coarse_window_refuses_steps_it_cannot_compare(values):
    with pytest.raises(budgets.BudgetError):
        analysis.least_half_step(half_steps(*values))


def test_the_coarse_window_serves_every_corner(result):
    evaluated, _ = result
    text, _ = analysis.report(evaluated, NAMES, EVERY)
    least = min(NAMES, key=lambda name: evaluated["rows"][name]["half_step"])
    window = equations.count_window(evaluated["rows"][least]["half_step"], budgets.F_TARGET)
    for name in NAMES:
        assert equations.count_window(evaluated["rows"][name]["half_step"], budgets.F_TARGET) <= window
    assert f"coarse {window * 1e6:.1f} us (half the least F step, {least})" in text
