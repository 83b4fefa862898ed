# The limits and sizing file of every command: garbled ones, and the limits given reaching each table and deck
import hashlib
import re

import pytest

from sulqa import compression, corners, design, spice
from sulqa.analysis import __main__ as analysis
from sulqa.analysis import gmid, model, stacks, tables
from sulqa.char import cells as char
from sulqa.char import shift, supply, transient
from sulqa.layout.__main__ import main as layout_main
from sulqa.netlist import main as netlist_main
from test_corners import limits_with

# command, its own prefix on errors, and the options that send its output to {out} and its runs to {runs}
COMMANDS = {
    "analysis": (analysis.main, "analysis", []),
    "gmid": (gmid.main, "gmid", ["--out", "{out}", "--runs", "{runs}"]),
    "stacks": (stacks.main, "stacks", ["--out", "{out}", "--runs", "{runs}"]),
    "compression": (compression.main, "compression", ["--tables", "{out}", "--runs", "{runs}"]),
    "char.cells": (char.main, "cells", ["--tables", "{out}", "--runs", "{runs}"]),
    "char.shift": (shift.main, "shift", ["--tables", "{out}", "--runs", "{runs}"]),
    "char.supply": (supply.main, "supply", ["--tables", "{out}", "--runs", "{runs}"]),
    "char.transient": (transient.main, "transient", ["--runs", "{runs}"]),
}
SIZING_COMMANDS = {
    **COMMANDS,
    "netlist": (netlist_main, "netlist", ["--out", "{out}"]),
    "layout": (layout_main, "layout", ["--out", "{out}"]),
}


def committed():
    """Digest of every committed table."""
    found = {}
    for folder in (tables.FOLDER, char.FOLDER):
        for path in sorted(folder.iterdir()):
            found[path] = hashlib.sha256(path.read_bytes()).hexdigest()
    return found


@pytest.fixture
def no_ngspice(monkeypatch):
    def refused(*arguments, **options):
        raise AssertionError("ngspice was started")

    monkeypatch.setattr(spice, "run", refused)


def run(command, tmp_path, *arguments):
    main, _, options = command
    options = [option.format(out=tmp_path / "out", runs=tmp_path / "runs") for option in options]
    return main([*options, *arguments])


def only_error(capsys, prefix):
    err = capsys.readouterr().err.strip()
    assert "Traceback" not in err
    assert len(err.splitlines()) == 1, err
    assert err.startswith(f"{prefix}: "), err
    return err


# garbled limits

@pytest.mark.parametrize("name", COMMANDS)
def test_a_non_numeric_temp_names_file_corner_and_key(name, tmp_path, capsys, no_ngspice):
    limits = limits_with(tmp_path, "tt_27", "temp", '"hot"')
    before = committed()
    assert run(COMMANDS[name], tmp_path, "--limits", str(limits)) == 2
    err = only_error(capsys, COMMANDS[name][1])
    assert f"{limits}: corner tt_27: temp = 'hot' is not a finite number" in err
    assert committed() == before


# sizes off the mirror grid

@pytest.mark.parametrize("name", SIZING_COMMANDS)
@pytest.mark.parametrize("key, value", [("iref", "1.2"), ("integrator", "5.51")])
def test_a_current_off_the_mirror_grid_names_file_and_key(name, key, value, tmp_path, capsys, no_ngspice):
    text = design.DEFAULT.read_text()
    line = f"{key} = " + str(design.load()["bias"][key]) + "\n"
    assert line in text
    sizes = tmp_path / "sizes.toml"
    sizes.write_text(text.replace(line, f"{key} = {value}\n"))
    before = committed()
    assert run(SIZING_COMMANDS[name], tmp_path, "--sizes", str(sizes)) == 2
    err = only_error(capsys, SIZING_COMMANDS[name][1])
    assert f"{sizes}: bias.integrator = " in err
    assert "whole number" in err
    assert f"bias.iref / reference.n.fingers = {float(value) if key == 'iref' else 1.1:g} uA" in err
    assert committed() == before


# tables checked against the limits given

@pytest.fixture
def hot(tmp_path):
    """The locked limits with tt_27 at 85 C, which no committed table was swept at."""
    return limits_with(tmp_path, "tt_27", "temp", "85")


def test_the_analysis_refuses_tables_of_other_corner_settings(hot, capsys):
    assert analysis.main(["--limits", str(hot)]) == 2
    err = only_error(capsys, "analysis")
    assert re.search(r"tables/gmid_nfet\.csv was made from other sizes or settings", err), err


def test_every_analysis_table_is_checked_against_the_limits(hot):
    sizes = design.load()
    with pytest.raises(tables.TableError, match="gmid_nfet.csv"):
        gmid.load(sizes, limits=hot)
    with pytest.raises(tables.TableError, match="describing.csv"):
        compression.load(sizes, hot)
    with pytest.raises(tables.TableError, match="headroom.csv"):
        stacks.load(sizes, limits=hot)
    with pytest.raises(tables.TableError, match="gmid_nfet.csv"):
        model.load(sizes, hot)
    with pytest.raises(tables.TableError, match="ota.csv"):
        char.load(sizes, limits=hot)


def test_the_analysis_reads_the_tables_of_the_limits_it_was_given(tmp_path, capsys):
    limits = tmp_path / "limits.toml"
    limits.write_text(corners.LIMITS.read_text())
    assert analysis.main(["--limits", str(limits), "--corners", "tt_27"]) == 0


@pytest.mark.parametrize("name", ["stacks", "char.cells", "char.shift", "char.transient"])
def test_a_generator_refuses_analysis_tables_of_other_settings_before_ngspice(name, hot, tmp_path, capsys,
                                                                              no_ngspice):
    before = committed()
    assert run(COMMANDS[name], tmp_path, "--limits", str(hot)) == 2
    err = only_error(capsys, COMMANDS[name][1])
    assert re.search(r"tables/(describing|gmid_nfet)\.csv was made from other sizes or settings", err), err
    assert committed() == before


@pytest.fixture
def decks(monkeypatch):
    """Each deck given to ngspice, and ngspice refused after it."""
    found = []

    def refused(deck, folder, name, *arguments, **options):
        found.append(deck)
        raise spice.SpiceError("not run in this test")

    monkeypatch.setattr(spice, "run", refused)
    return found


def assert_at_85(decks):
    assert decks
    for deck in decks:
        assert re.search(r"^\.temp 85(\.0)?$", deck, re.MULTILINE), deck[:400]


def test_the_supply_runs_at_the_limits_given(hot, tmp_path, decks, capsys):
    assert supply.main(["--limits", str(hot), "--corners", "tt_27", "--tables", str(tmp_path / "out"),
                        "--runs", str(tmp_path / "runs")]) == 2
    assert_at_85(decks)


def test_the_cells_run_at_the_limits_given(hot, tmp_path, decks):
    sizes = design.load()
    chosen = corners.pick(corners.load(hot), ["tt_27"])
    with pytest.raises(spice.SpiceError):
        char.run_otas(sizes, chosen, tmp_path, 1, hot)
    with pytest.raises(spice.SpiceError):
        char.run_biquad(sizes, chosen, tmp_path, 1, {"tt_27": 12}, hot)
    assert len(decks) == 2
    assert_at_85(decks)


def test_the_shift_cells_run_at_the_limits_given(hot, tmp_path, decks):
    with pytest.raises(spice.SpiceError):
        shift.run(design.load(), ["tt_27"], tmp_path, 1, limits=hot)
    assert_at_85(decks)


def test_the_transient_bench_runs_at_the_limits_given(hot, tmp_path, decks):
    sizes = design.load()
    data = model.load(sizes)
    figures = model.corner_figures(data, sizes, transient.CORNER)
    bench = transient.Bench(sizes, corners.load(hot)[transient.CORNER], figures, gmid.mim(data.devices), tmp_path,
                            hot)
    with pytest.raises(spice.SpiceError):
        bench.ac(12, 10e6, 11e6, 11, "scan")
    with pytest.raises(spice.SpiceError):
        bench.transient(12, {"bpp": "0.9", "bpn": "0.9", "lpp": "0.9", "lpn": "0.9"}, 1e-7)
    assert_at_85(decks)
