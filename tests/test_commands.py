import shutil

import pytest

from sulqa import compression, spice
from sulqa.analysis import gmid, stacks, tables
from sulqa.char import cells, shift, supply, transient

# each generator of committed tables, its folder option and the folder it writes by default
GENERATORS = {
    "gmid": (gmid.main, "--out", tables.FOLDER),
    "compression": (compression.main, "--tables", tables.FOLDER),
    "stacks": (stacks.main, "--out", tables.FOLDER),
    "supply": (supply.main, "--tables", supply.FOLDER),
    "cells": (cells.main, "--tables", cells.FOLDER),
    "shift": (shift.main, "--tables", shift.FOLDER),
}


@pytest.fixture(autouse=True)
def no_ngspice(monkeypatch):
    def refuse(*arguments, **options):
        raise AssertionError("ngspice was started")

    monkeypatch.setattr(spice, "run", refuse)


def snapshot(folder):
    return {path.name: (path.read_bytes(), path.stat().st_mtime_ns) for path in sorted(folder.iterdir())}


def committed_copy(folder, tmp_path):
    target = tmp_path / "tables"
    shutil.copytree(folder, target)
    return target


# a bad option changes no table

BAD = {
    "no workers": ["--workers", "0"],
    "negative workers": ["--workers", "-1"],
    "unknown corner": ["--corners", "nokit"],
    "missing sizes": ["--sizes", "{tmp}/missing.toml"],
    "tables in place of a file": ["{folder_option}", "{tmp}/file.csv"],
}


@pytest.mark.parametrize("bad", BAD.values(), ids=BAD.keys())
@pytest.mark.parametrize("generator", GENERATORS)
def test_bad_option_changes_no_table(generator, bad, tmp_path, capsys):
    main, option, committed = GENERATORS[generator]
    folder = committed_copy(committed, tmp_path)
    (tmp_path / "file.csv").write_text("keep\n")
    before = snapshot(folder)

    arguments = [word.format(tmp=tmp_path, folder_option=option) for word in bad]
    code = main([option, str(folder), "--runs", str(tmp_path / "runs"), *arguments])
    assert code == 2
    assert capsys.readouterr().err.strip()
    assert snapshot(folder) == before
    assert (tmp_path / "file.csv").read_text() == "keep\n"
    assert not (tmp_path / "runs").exists()


# a run that fails while writing leaves every old table

def test_failed_write_leaves_the_old_tables(tmp_path, monkeypatch):
    folder = committed_copy(tables.FOLDER, tmp_path)
    before = snapshot(folder)
    monkeypatch.setattr(compression, "measure", lambda names, *arguments, **options: dict.fromkeys(names))
    # the describing rows are whole, and one capacitance row is short a field
    monkeypatch.setattr(compression, "table_rows",
                        lambda *arguments: ([["tt_27", "qpair", 0.0, 0.01, "0.001", "1e-05"]], [["tt_27"]]))
    code = compression.main(["--corners", "tt_27", "--tables", str(folder), "--runs", str(tmp_path / "runs")])
    assert code == 2
    assert snapshot(folder) == before


def entry(path, rows):
    return (path, "test", {"sizes": 1}, ("corner", "value"), rows)


def test_tables_are_written_together(tmp_path):
    tables.write_all([entry(tmp_path / "a.csv", [["tt_27", 1.0]]), entry(tmp_path / "b.csv", [["tt_27", 2.0]])])
    assert sorted(path.name for path in tmp_path.iterdir()) == ["a.csv", "b.csv"]
    assert tables.read(tmp_path / "b.csv", {"sizes": 1}, ("corner", "value"))[0]["value"] == 2.0


@pytest.mark.parametrize("short", [0, 1])
def test_a_bad_table_writes_none(tmp_path, short):
    for name in ("a.csv", "b.csv"):
        (tmp_path / name).write_text("old\n")
    rows = [[["tt_27", 1.0]], [["tt_27", 2.0]]]
    rows[short] = [["tt_27"]]
    with pytest.raises(tables.TableError, match="a row has 1 fields"):
        tables.write_all([entry(tmp_path / "a.csv", rows[0]), entry(tmp_path / "b.csv", rows[1])])
    assert {path.name: path.read_text() for path in tmp_path.iterdir()} == {"a.csv": "old\n", "b.csv": "old\n"}


def test_a_move_that_fails_leaves_no_temporary_file(tmp_path):
    (tmp_path / "b.csv").mkdir()
    with pytest.raises(OSError):
        tables.write_all([entry(tmp_path / "a.csv", [["tt_27", 1.0]]), entry(tmp_path / "b.csv", [["tt_27", 2.0]])])
    assert not list(tmp_path.glob("*.part"))


def test_measured_miss_still_replaces_the_table(tmp_path, monkeypatch, capsys):
    folder = committed_copy(supply.FOLDER, tmp_path)
    old = (folder / supply.TABLE).read_bytes()

    def found(template, names, runs, read, **options):
        return {name: {"supply": 7.6e-6, "divider": -5e-9, "vcm": 0.93} for name in names}

    monkeypatch.setattr(spice, "sweep", found)
    assert supply.main(["--tables", str(folder), "--runs", str(tmp_path / "runs"), "--corners", "tt_27"]) == 1
    assert "over 5 mV" in capsys.readouterr().out
    assert (folder / supply.TABLE).read_bytes() != old
    assert not list(folder.glob("*.part"))


# the transient study empties only its own run folder, and only once its inputs are in

def transient_main(runs, *arguments):
    return transient.main(["--runs", str(runs), *arguments])


def test_transient_keeps_a_folder_it_did_not_make(tmp_path, capsys):
    runs = tmp_path / "runs"
    runs.mkdir()
    (runs / "notes.txt").write_text("keep\n")
    assert transient_main(runs) == 2
    assert f"no {spice.MARK}" in capsys.readouterr().err
    assert sorted(path.name for path in runs.iterdir()) == ["notes.txt"]


def test_transient_reads_its_inputs_before_emptying(tmp_path):
    runs = tmp_path / "runs"
    runs.mkdir()
    (runs / spice.MARK).write_text("")
    (runs / "summary.txt").write_text("earlier run\n")
    assert transient_main(runs, "--sizes", str(tmp_path / "missing.toml")) == 2
    assert (runs / "summary.txt").read_text() == "earlier run\n"


def test_transient_with_a_missing_sizing_file_keeps_any_folder(tmp_path):
    runs = tmp_path / "runs"
    runs.mkdir()
    (runs / "notes.txt").write_text("keep\n")
    assert transient_main(runs, "--sizes", "/nonexistent.toml") == 2
    assert (runs / "notes.txt").read_text() == "keep\n"


@pytest.mark.parametrize("workers", ["0", "-1", "3"])
def test_transient_refuses_workers(tmp_path, workers):
    assert transient_main(tmp_path / "runs", "--workers", workers) == 2
    assert not (tmp_path / "runs").exists()


def test_fresh_run_folder_is_made_and_marked(tmp_path):
    folder = spice.fresh(tmp_path / "a" / "b")
    assert sorted(path.name for path in folder.iterdir()) == [spice.MARK]


def test_fresh_empties_a_marked_folder(tmp_path):
    (tmp_path / spice.MARK).write_text("")
    (tmp_path / "inner").mkdir()
    (tmp_path / "inner" / "old.log").write_text("old\n")
    spice.fresh(tmp_path)
    assert sorted(path.name for path in tmp_path.iterdir()) == [spice.MARK]


def test_fresh_refuses_a_link(tmp_path):
    target = tmp_path / "target"
    target.mkdir()
    (target / spice.MARK).write_text("")
    (target / "old.log").write_text("old\n")
    (tmp_path / "link").symlink_to(target)
    with pytest.raises(spice.SpiceError, match="not a plain folder"):
        spice.fresh(tmp_path / "link")
    assert (target / "old.log").is_file()


@pytest.mark.parametrize("generator", ["gmid", "stacks"])
def test_corner_folder_not_made_by_a_run_is_kept(generator, tmp_path, capsys):
    main, option, _ = GENERATORS[generator]
    notes = tmp_path / "runs" / "tt_27" / "notes.txt"
    notes.parent.mkdir(parents=True)
    notes.write_text("keep\n")
    code = main([option, str(tmp_path / "out"), "--runs", str(tmp_path / "runs"), "--corners", "tt_27",
                 "--workers", "1"])
    assert code == 2
    assert f"no {spice.MARK}" in capsys.readouterr().err
    assert sorted(path.name for path in notes.parent.iterdir()) == ["notes.txt"]
    assert not (tmp_path / "out").exists()
