from pathlib import Path

import pytest

from sulqa import design, netlist
from sulqa.layout import cells
from sulqa.layout.__main__ import main as layout_main
from sulqa.netlist import main as netlist_main

OLD = "old output of an earlier build\n"


def nan_sizes(tmp_path):
    path = tmp_path / "nan.toml"
    path.write_text(design.DEFAULT.read_text().replace("pair = { w = 0.42,", "pair = { w = nan,"))
    assert "w = nan" in path.read_text()
    return path


def plant(paths):
    for path in paths:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(OLD)


def layout_outputs(out):
    return [path for cell in cells.CELLS for path in cells.outputs(out, cell)]


def test_layout_outputs_cover_every_view():
    names = {path.name for path in cells.outputs(Path("build"), "qunit")}
    assert {"qunit.tcl", "qunit.mag", "qunit.gds", "qunit.rings.json", "qunit.magic.log"} <= names


# a failed build leaves nothing behind

def test_failed_netlist_removes_old_netlists(tmp_path):
    out = tmp_path / "netlist"
    olds = [out / f"{cell}.spice" for cell in netlist.CELLS]
    plant(olds)
    assert netlist_main(["--sizes", str(nan_sizes(tmp_path)), "--out", str(out)]) == 2
    assert [path for path in olds if path.exists()] == []


def test_failed_layout_removes_old_views(tmp_path):
    out = tmp_path / "build"
    olds = layout_outputs(out)
    plant(olds)
    assert layout_main(["--sizes", str(nan_sizes(tmp_path)), "--out", str(out)]) == 2
    assert [path for path in olds if path.exists()] == []


def test_failed_layout_of_one_cell_writes_no_other(tmp_path, monkeypatch):
    def broken(sizes):
        raise ValueError("funit: deliberate failure")

    monkeypatch.setitem(cells.CELLS, "funit", broken)
    out = tmp_path / "build"
    assert layout_main(["--out", str(out)]) == 2
    assert [path for path in layout_outputs(out) if path.exists()] == []


def test_good_build_replaces_old_outputs(tmp_path):
    out = tmp_path / "build"
    plant(layout_outputs(out))
    assert layout_main(["--out", str(out)]) == 0
    for cell in cells.CELLS:
        tcl, rings = out / "tcl" / f"{cell}.tcl", out / "layout" / f"{cell}.rings.json"
        assert tcl.read_text() != OLD and rings.read_text() != OLD
        # Magic has not run yet, so its views of the old build must be gone
        assert not (out / "gds" / f"{cell}.gds").exists()
        assert not (out / "mag" / f"{cell}.mag").exists()


# --out naming a file

@pytest.mark.parametrize("main, name", [(netlist_main, "netlist"), (layout_main, "layout")])
def test_out_naming_a_file(main, name, tmp_path, capsys):
    target = tmp_path / "taken"
    target.write_text("a file\n")
    assert main(["--out", str(target)]) == 2
    error = capsys.readouterr().err
    assert error.startswith(f"{name}: ") and str(target) in error and "not a folder" in error
    assert "Traceback" not in error
    assert target.read_text() == "a file\n"


def test_layout_out_with_a_file_where_a_folder_goes(tmp_path, capsys):
    out = tmp_path / "build"
    out.mkdir()
    (out / "gds").write_text("a file\n")
    assert layout_main(["--out", str(out)]) == 2
    error = capsys.readouterr().err
    assert error.startswith("layout: ") and "gds" in error and "Traceback" not in error


def test_one_stuck_view_takes_no_others_with_it(tmp_path, capsys):
    out = tmp_path / "build"
    olds = layout_outputs(out)
    plant(olds)
    stuck = out / "gds" / "qunit.gds"
    stuck.unlink()
    stuck.mkdir()
    assert layout_main(["--out", str(out)]) == 2
    assert "qunit.gds" in capsys.readouterr().err
    assert [path for path in olds if path.exists() and path != stuck] == []


def test_file_in_place_of_a_folder_takes_no_others_with_it(tmp_path, capsys):
    out = tmp_path / "build"
    olds = [path for path in layout_outputs(out) if path.parent.name != "gds"]
    plant(olds)
    (out / "gds").write_text("a file\n")
    assert layout_main(["--out", str(out)]) == 2
    assert "not a folder" in capsys.readouterr().err
    assert [path for path in olds if path.exists()] == []
