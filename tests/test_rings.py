import json
import random
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from sulqa.checks import rings

ROOT = Path(__file__).resolve().parents[1]
CASES = tomllib.loads((Path(__file__).parent / "cases" / "rings.toml").read_text())


# synthetic layout

def drawing_boxes(layer):
    drawing = CASES["drawing"]
    boxes = [list(box) for box in drawing.get(layer, [])]
    for row in drawing["rows"]:
        if layer not in row["layers"]:
            continue
        x0, y0, x1, y1 = row["first"]
        dx, dy = row["pitch"]
        boxes += [[x0 + n * dx, y0 + n * dy, x1 + n * dx, y1 + n * dy] for n in range(row["count"])]
    return boxes


def write_gds(case, path):
    layout = db.Layout()
    layout.dbu = case.get("dbu", 0.001)
    top = layout.create_cell("qunit")
    target = layout.create_cell("qunit_ring") if case.get("child") else top

    def to_box(box):
        return db.DBox(*box).to_itype(layout.dbu)

    for layer, (number, datatype) in CASES["layers"].items():
        if layer in case.get("omit", []):
            continue
        index = layout.layer(number, datatype)
        region = db.Region()
        for dx, dy in case.get("copies", [[0.0, 0.0]]):
            for x0, y0, x1, y1 in drawing_boxes(layer):
                region.insert(to_box([x0 + dx, y0 + dy, x1 + dx, y1 + dy]))
        for box in case.get("remove", {}).get(layer, []):
            region -= db.Region(to_box(box))
        target.shapes(index).insert(region)
        for box in case.get("add", {}).get(layer, []):
            target.shapes(index).insert(to_box(box))

    if target is not top:
        top.insert(db.CellInstArray(target.cell_index(), db.Trans()))
    layout.write(str(path))


def write_rings(case, path):
    entries = []
    for key in case.get("rings", ["pring"]):
        entry = dict(CASES["ring"][key])
        if "layers" in case:
            entry["layers"] = case["layers"]
        entries.append(entry)
    listing = {"rings": entries}
    if case.get("name_cell", True):
        listing["cell"] = case.get("cell", "qunit")
    path.write_text(json.dumps(listing, indent=1))


def closed_inputs(tmp_path, case=None):
    case = case or {"name": "closed"}
    gds = tmp_path / f"{case['name']}.gds"
    listing = tmp_path / f"{case['name']}.rings.json"
    write_gds(case, gds)
    write_rings(case, listing)
    return gds, listing


def run(capsys, *args):
    status = rings.main([str(arg) for arg in args])
    captured = capsys.readouterr()
    return status, captured.out + captured.err


# cases from rings.toml

@pytest.mark.parametrize("case", CASES["case"], ids=[case["name"] for case in CASES["case"]])
def test_case(case, tmp_path, capsys):
    gds, listing = closed_inputs(tmp_path, case)
    status, output = run(capsys, gds, listing)

    assert status == case["exit"], output
    for text in case.get("expect", []):
        assert text in output, output
    for text in case.get("absent", []):
        assert text not in output, output


def test_every_fault_line_says_gap_or_loop(tmp_path, capsys):
    case = next(case for case in CASES["case"] if case["name"] == "missing_left_side")
    gds, listing = closed_inputs(tmp_path, case)
    status, output = run(capsys, gds, listing)

    assert status == 1
    faults = output.splitlines()[:-1]
    assert faults
    for line in faults:
        assert line.startswith("qunit.pring: ")
        assert "gap in" in line or "does not form a closed loop" in line


# several inputs on one command line

def test_two_pairs_one_broken(tmp_path, capsys):
    good = tmp_path / "good"
    bad = tmp_path / "bad"
    good.mkdir()
    bad.mkdir()
    good_gds, good_rings = closed_inputs(good)
    bad_gds, bad_rings = closed_inputs(bad, {"name": "bad", "remove": {"met1": [[5.0, 0.0, 5.005, 0.29]]}})

    status, output = run(capsys, good_gds, good_rings, bad_gds, bad_rings)

    assert status == 1
    assert "ring qunit.pring closed" in output
    assert "qunit.pring: gap in met1 at (5.000, 0.000)-(5.005, 0.290) um" in output
    assert output.splitlines()[-1] == "rings: 2 checked, 1 failed, 0 input errors"


def test_unreadable_pair_wins_over_fault(tmp_path, capsys):
    bad_gds, bad_rings = closed_inputs(tmp_path, {"name": "bad", "remove": {"li1": [[5.0, 0.0, 5.005, 0.29]]}})
    status, output = run(capsys, bad_gds, bad_rings, tmp_path / "absent.gds", bad_rings)

    assert status == 2
    assert "gap in li1" in output
    assert "absent.gds" in output
    assert "rings: 1 checked, 1 failed, 1 input error" in output.splitlines()


# unreadable input

def test_missing_gds(tmp_path, capsys):
    _, listing = closed_inputs(tmp_path)
    status, output = run(capsys, tmp_path / "absent.gds", listing)
    assert status == 2
    assert "no such GDS file" in output
    assert "rings: 0 checked, 0 failed, 1 input error" in output.splitlines()


def test_garbled_gds(tmp_path, capsys):
    _, listing = closed_inputs(tmp_path)
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(random.Random(7).randbytes(4096))
    status, output = run(capsys, garbled, listing)
    assert status == 2
    assert "cannot read" in output


def test_truncated_gds(tmp_path, capsys):
    gds, listing = closed_inputs(tmp_path)
    data = gds.read_bytes()
    gds.write_bytes(data[: len(data) // 2])
    status, output = run(capsys, gds, listing)
    assert status == 2
    assert "ring qunit.pring closed" not in output


def test_missing_json(tmp_path, capsys):
    gds, _ = closed_inputs(tmp_path)
    status, output = run(capsys, gds, tmp_path / "absent.rings.json")
    assert status == 2
    assert "no such ring list" in output


@pytest.mark.parametrize("content", [
    b'{"cell": "qunit", "rings": [{"name": "qunit.pring", ',
    random.Random(11).randbytes(512),
    b'{"cell": "qunit"}',
    b'{"cell": "qunit", "rings": [{"name": "qunit.pring", "outer": [0, 0, 10.15], "width": 0.29}]}',
    b'{"cell": "qunit", "rings": [{"name": "qunit.pring", "outer": [0, 0, 10.15, 6.07], "width": 0.29,'
    b' "layers": ["tap", "li1"]}]}',
], ids=["truncated", "random_bytes", "no_ring_list", "short_outer", "no_max_cut_gap"])
def test_garbled_json(content, tmp_path, capsys):
    gds, listing = closed_inputs(tmp_path)
    listing.write_bytes(content)
    status, output = run(capsys, gds, listing)
    assert status == 2
    assert "error:" in output


@pytest.mark.parametrize("args", [[], ["only.gds"]], ids=["no_arguments", "odd_arguments"])
def test_usage(args, capsys):
    status, output = run(capsys, *args)
    assert status == 2
    assert "usage:" in output


# command line

def test_command_line(tmp_path):
    gds, listing = closed_inputs(tmp_path)
    result = subprocess.run(
        [sys.executable, "-m", "sulqa.checks.rings", str(gds), str(listing)],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
    )
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["ring qunit.pring closed", "rings: 1 checked, 0 failed, 0 input errors"]


def test_input_errors_counted_on_the_command_line(tmp_path):
    gds, listing = closed_inputs(tmp_path)
    result = subprocess.run(
        [sys.executable, "-m", "sulqa.checks.rings", str(gds), str(listing),
         str(tmp_path / "absent.gds"), str(listing), str(gds), str(tmp_path / "absent.rings.json")],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
    )
    assert result.returncode == 2
    assert result.stdout.splitlines()[-1] == "rings: 1 checked, 0 failed, 2 input errors"
