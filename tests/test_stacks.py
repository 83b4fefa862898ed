import math
import shutil

import pytest

from sulqa import corners, design, spice
from sulqa.analysis import stacks, tables
from sulqa.analysis.stacks import StackError
from sulqa.analysis.tables import TableError

# capacitance per side of BP at code 0, and the most one Q code may move f0
C_SIDE = 1.19e-12
F0_PER_CODE = 0.0006


@pytest.fixture(scope="module")
def sizes():
    return design.load()


@pytest.fixture(scope="module")
def data(sizes):
    return stacks.load(sizes)


def copy_tables(folder):
    for name in (stacks.HEADROOM, stacks.QCELL, stacks.LOOP):
        shutil.copy(tables.FOLDER / name, folder / name)


def row(margin, device="tail", part="integrator"):
    return {"corner": "ss_m40", "part": part, "device": device, "vds": 0.3, "vdsat": 0.3 - margin,
            "margin": margin, "id": 5e-6, "ratio": 1.0}


# Q unit against the hand analysis

def test_unit_conductance_is_minus_its_device_gm(data):
    for corner in data["corners"]:
        cell = stacks.qcell(data, corner)
        assert cell["on"]["gm"] > 0, corner
        assert cell["on"]["g"] == pytest.approx(-cell["on"]["gm"], rel=0.10), corner


def test_unit_capacitance_is_small(data):
    for corner in data["corners"]:
        cell = stacks.qcell(data, corner)
        for state in ("on", "off"):
            assert 0 < cell[state]["c"] < 5e-15, (corner, state)


def test_unit_step_from_the_table(data):
    for corner in data["corners"]:
        cell = stacks.qcell(data, corner)
        step = stacks.unit_step(cell)
        assert step["g"] == pytest.approx(-cell["on"]["gm"], rel=0.10), corner
        assert abs(step["c"]) / (2 * C_SIDE) <= F0_PER_CODE, corner


def test_unit_step_arithmetic():
    cell = {"on": {"g": -5.5e-7, "c": 3.3e-15, "gm": 5.6e-7}, "off": {"g": -4e-11, "c": 2.7e-15}}
    step = stacks.unit_step(cell)
    assert step["g"] == pytest.approx(-5.4996e-7)
    assert step["c"] == pytest.approx(0.6e-15)


# headroom rows

def test_rows_read_back(data):
    expected = [(part, device) for part, device, *_ in stacks.probes()]
    for corner in data["corners"]:
        rows = stacks.headroom(data, corner)
        assert [(entry["part"], entry["device"]) for entry in rows] == expected
        for entry in rows:
            assert entry["corner"] == corner
            assert entry["vds"] >= 0 and entry["vdsat"] > 0 and entry["id"] > 0
            assert entry["margin"] == pytest.approx(entry["vds"] - entry["vdsat"], abs=2e-6)
            if entry["device"] == "tail":
                assert 0.8 < entry["ratio"] < 1.2, (corner, entry["part"])
            else:
                assert entry["ratio"] == 1


def test_every_stack_saturated_at_every_corner(data):
    for corner in data["corners"]:
        assert stacks.failing(stacks.headroom(data, corner)) == [], corner


def test_worst_margin_in_both_orders():
    low, high = row(0.05, part="loss"), row(0.10)
    assert stacks.worst_margin([low, high]) is low
    assert stacks.worst_margin([high, low]) is low


def test_worst_margin_leaves_out_switches():
    switch, tail = row(-0.3, device="switch", part="qunit"), row(0.2)
    assert stacks.worst_margin([switch, tail]) is tail
    with pytest.raises(StackError):
        stacks.worst_margin([switch])
    with pytest.raises(StackError):
        stacks.worst_margin([])


def test_failing_just_past_the_limit():
    assert stacks.failing([row(-1e-4)]) == [row(-1e-4)]
    assert stacks.failing([row(1e-4)]) == []
    assert stacks.failing([row(0.0499)], least=0.05) == [row(0.0499)]
    assert stacks.failing([row(0.0501)], least=0.05) == []
    undecided = row(math.nan)
    assert stacks.failing([undecided]) == [undecided]


def test_unknown_corner(data):
    with pytest.raises(corners.CornerError):
        stacks.headroom(data, "tt_28")
    with pytest.raises(corners.CornerError):
        stacks.qcell(data, "nokit_27")


# figures from ngspice

def test_figures_missing_or_garbled(sizes):
    names = [f"{part}_{device}_{parameter}" for part, device, *_ in stacks.probes()
             for parameter in ("vds", "vdsat", "id")]
    text = "\n".join(f"{name} = 1.0e-01" for name in names)
    assert len(stacks.headroom_rows(text, sizes, "tt_27")) == len(stacks.probes())
    with pytest.raises(spice.SpiceError):
        stacks.headroom_rows(text.replace("integrator_tail_id = 1.0e-01", ""), sizes, "tt_27")
    with pytest.raises(spice.SpiceError):
        stacks.headroom_rows(text.replace("qunit_tail_vds = 1.0e-01", "qunit_tail_vds = nan"), sizes, "tt_27")
    with pytest.raises(spice.SpiceError):
        stacks.qcell_rows("gm_pair = 5e-07\ng_on = -5e-07\nc_on = 3e-15\ng_off = -1e-11\n", "tt_27")


# tables

def test_missing_table(sizes, tmp_path):
    copy_tables(tmp_path)
    (tmp_path / stacks.QCELL).unlink()
    with pytest.raises(TableError):
        stacks.load(sizes, folder=tmp_path)


def test_garbled_table(sizes, tmp_path):
    copy_tables(tmp_path)
    path = tmp_path / stacks.HEADROOM
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace(",", ",x", 3)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(TableError):
        stacks.load(sizes, folder=tmp_path)


def test_table_missing_a_row(sizes, tmp_path):
    copy_tables(tmp_path)
    path = tmp_path / stacks.HEADROOM
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:7] + lines[8:]) + "\n")
    with pytest.raises(TableError, match="devices"):
        stacks.load(sizes, folder=tmp_path)


def test_stale_table(sizes, tmp_path):
    copy_tables(tmp_path)
    changed = design.load()
    changed["integrator"]["tail"]["l"] = 3.0
    with pytest.raises(TableError, match="make tables"):
        stacks.load(changed, folder=tmp_path)
    changed = design.load()
    changed["bias"]["qunit"] = 0.06
    with pytest.raises(TableError, match="make tables"):
        stacks.load(changed, folder=tmp_path)


def test_nokit_limits(sizes, tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(corners.LIMITS.read_text().replace('kit = "sky130"', 'kit = "nokit"'))
    with pytest.raises(corners.CornerError, match="nokit"):
        stacks.load(sizes, limits=limits)
    assert stacks.main(["--limits", str(limits), "--out", str(tmp_path / "out"), "--runs", str(tmp_path)]) == 2
    assert not list((tmp_path / "out").glob("*.csv"))


# command line

OLD = "left from an earlier run\n"


def run_cli(tmp_path, *arguments):
    """Exit code, and the tables of the out folder that are no longer the old ones."""
    out = tmp_path / "out"
    out.mkdir(exist_ok=True)
    for name in (stacks.HEADROOM, stacks.QCELL):
        (out / name).write_text(OLD)
    code = stacks.main(["--out", str(out), "--runs", str(tmp_path / "runs"), *arguments])
    return code, sorted(path.name for path in out.iterdir() if path.read_text() != OLD)


def test_cli_unknown_corner(tmp_path):
    assert run_cli(tmp_path, "--corners", "tt_27", "tt_28") == (2, [])


def test_cli_missing_sizes(tmp_path):
    assert run_cli(tmp_path, "--sizes", str(tmp_path / "nothing.toml")) == (2, [])


def test_cli_garbled_sizes(tmp_path):
    garbled = tmp_path / "garbled.toml"
    garbled.write_text(design.DEFAULT.read_text().replace("[integrator]", "[integrator"))
    assert run_cli(tmp_path, "--sizes", str(garbled)) == (2, [])


def test_cli_nokit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert run_cli(tmp_path, "--corners", "tt_27") == (2, [])


def test_cli_ngspice_fails(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    fake = folder / "ngspice"
    fake.write_text("#!/bin/sh\necho 'Error: no such model nokit'\nexit 1\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:/usr/bin:/bin")
    assert run_cli(tmp_path, "--corners", "tt_27") == (2, [])


def test_cli_ngspice_missing(tmp_path, monkeypatch):
    (tmp_path / "empty").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    assert run_cli(tmp_path, "--corners", "tt_27") == (2, [])


def test_cli_bad_workers(tmp_path):
    assert run_cli(tmp_path, "--corners", "tt_27", "--workers", "0") == (2, [])


def test_one_corner_matches_the_committed_tables(sizes, data, tmp_path):
    code, names = run_cli(tmp_path, "--corners", "tt_27")
    assert code == 0
    assert names == sorted([stacks.HEADROOM, stacks.QCELL, stacks.LOOP])

    # a table of one corner is not the full set
    with pytest.raises(TableError, match="make tables"):
        stacks.load(sizes, folder=tmp_path / "out")

    chosen = corners.pick(corners.load(), ["tt_27"])
    fresh = tables.read(tmp_path / "out" / stacks.HEADROOM, stacks.headroom_depends(sizes, chosen),
                        stacks.HEADROOM_COLUMNS)
    assert len(fresh) == len(stacks.probes())
    for new, old in zip(fresh, stacks.headroom(data, "tt_27")):
        for column in ("vds", "vdsat", "id", "ratio"):
            assert new[column] == pytest.approx(old[column], rel=1e-5, abs=1e-12)

    fresh = tables.read(tmp_path / "out" / stacks.QCELL, stacks.qcell_depends(sizes, chosen), stacks.QCELL_COLUMNS)
    cell = stacks.qcell(data, "tt_27")
    on, off = fresh
    assert (on["device"], off["device"]) == ("on", "off")
    assert on["g_side"] == pytest.approx(cell["on"]["g"], rel=1e-5)
    assert on["c_side"] == pytest.approx(cell["on"]["c"], rel=1e-5)
    assert on["gm_pair"] == pytest.approx(cell["on"]["gm"], rel=1e-5)
    assert off["c_side"] == pytest.approx(cell["off"]["c"], rel=1e-5)

    fresh = tables.read(tmp_path / "out" / stacks.LOOP, stacks.loop_depends(sizes, chosen), stacks.LOOP_COLUMNS)
    assert len(fresh) == 1
    assert fresh[0]["excess"] == pytest.approx(stacks.excess(data, "tt_27"), rel=1e-4)


def test_loop_table_missing_a_corner(sizes, tmp_path):
    copy_tables(tmp_path)
    path = tmp_path / stacks.LOOP
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:4] + lines[5:]) + "\n")
    with pytest.raises(TableError, match="exactly one row"):
        stacks.load(sizes, folder=tmp_path)


def test_loop_excess_is_a_loss_taken_at_every_corner(data):
    for name in data["corners"]:
        row = data["loop"][name]
        assert 0 < row["excess"] < 0.1, name
        assert row["excess"] == pytest.approx(row["g_out"] / row["gm_w"] - row["inverse_q"], abs=1e-6)
