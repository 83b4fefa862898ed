import re
import shutil

import pytest

from sulqa import compression, design
from sulqa.analysis import gmid, stacks, tables
from sulqa.analysis.tables import TableError
from sulqa.char import cells as char
from sulqa.char import shift

COLUMNS = ("corner", "device", "c")


@pytest.fixture(scope="module")
def sizes():
    return design.load()


def write(path, rows):
    tables.write(path, "test", {"size": 1}, COLUMNS, rows)


# the key of a row

def test_rows_that_differ_in_one_key_column_are_read(tmp_path):
    path = tmp_path / "table.csv"
    write(path, [["tt_27", "on", "1e-15"], ["tt_27", "off", "1e-15"], ["ss_27", "on", "1e-15"]])
    assert len(tables.read(path, {"size": 1}, COLUMNS, ("corner", "device"))) == 3


@pytest.mark.parametrize("values", [("1e-15", "2e-15"), ("2e-15", "1e-15"), ("1e-15", "1e-15")])
def test_a_repeated_key_is_refused_whichever_row_comes_first(tmp_path, values):
    path = tmp_path / "table.csv"
    write(path, [["tt_27", "on", values[0]], ["tt_27", "off", "1e-15"], ["tt_27", "on", values[1]]])
    with pytest.raises(TableError, match=r"table\.csv:6: repeats the row of line 4 \(corner tt_27, device on\)"):
        tables.read(path, {"size": 1}, COLUMNS, ("corner", "device"))


def test_a_numeric_key_written_two_ways_is_one_key(tmp_path):
    path = tmp_path / "table.csv"
    tables.write(path, "test", {"size": 1}, ("corner", "vid", "c"),
                 [["tt_27", "0.01", "1e-15"], ["tt_27", "1.0e-2", "2e-15"]])
    with pytest.raises(TableError, match=r":5: repeats the row of line 4 \(corner tt_27, vid 0\.01\)"):
        tables.read(path, {"size": 1}, ("corner", "vid", "c"), ("corner", "vid"))


def test_without_a_key_a_whole_repeated_row_is_refused(tmp_path):
    path = tmp_path / "table.csv"
    write(path, [["tt_27", "on", "1e-15"], ["tt_27", "on", "1e-15"]])
    with pytest.raises(TableError, match=":5: repeats the row of line 4"):
        tables.read(path, {"size": 1}, COLUMNS)


def test_a_key_of_no_column_is_refused(tmp_path):
    path = tmp_path / "table.csv"
    write(path, [["tt_27", "on", "1e-15"]])
    with pytest.raises(TableError, match="no column"):
        tables.read(path, {"size": 1}, COLUMNS, ("corner", "state"))


# every reader of the committed tables

ANALYSIS = {
    "gmid_nfet.csv": lambda sizes, folder: gmid.load(sizes, folder),
    "gmid_pfet.csv": lambda sizes, folder: gmid.load(sizes, folder),
    "moscap.csv": lambda sizes, folder: gmid.load(sizes, folder),
    "mim.csv": lambda sizes, folder: gmid.load(sizes, folder),
    "describing.csv": lambda sizes, folder: compression.load(sizes, folder=folder),
    "doublet_cin.csv": lambda sizes, folder: compression.load(sizes, folder=folder),
    "headroom.csv": lambda sizes, folder: stacks.load(sizes, folder),
    "qcell.csv": lambda sizes, folder: stacks.load(sizes, folder),
    "loop.csv": lambda sizes, folder: stacks.load(sizes, folder),
}

CHARACTERISATION = {
    "ota.csv": lambda sizes, folder: char.load(sizes, folder),
    "headroom.csv": lambda sizes, folder: char.load(sizes, folder),
    "cmfb.csv": lambda sizes, folder: char.load(sizes, folder),
    "currents.csv": lambda sizes, folder: char.load(sizes, folder),
    "char_describing.csv": lambda sizes, folder: shift.load(sizes, folder=folder),
    "char_cells.csv": lambda sizes, folder: shift.load(sizes, folder=folder),
    "char_cin.csv": lambda sizes, folder: shift.load(sizes, folder=folder),
    "char_mm_describing.csv": lambda sizes, folder: shift.load_sample_cells(sizes, folder),
    "char_mm_cells.csv": lambda sizes, folder: shift.load_sample_cells(sizes, folder),
    "char_mm_cin.csv": lambda sizes, folder: shift.load_sample_cells(sizes, folder),
    "char_shift.csv": lambda sizes, folder: shift.load_shifts(sizes, folder=folder),
    "char_mismatch.csv": lambda sizes, folder: shift.load_sample_shifts(sizes, folder),
}
# bias.csv is written by sulqa.char.supply and read by no command
UNREAD = {"bias.csv"}

READERS = [(tables.FOLDER, name, reader) for name, reader in ANALYSIS.items()]
READERS += [(char.FOLDER, name, reader) for name, reader in CHARACTERISATION.items()]


def test_every_committed_table_has_a_reader_under_test():
    assert {path.name for path in tables.FOLDER.glob("*.csv")} == set(ANALYSIS)
    assert {path.name for path in char.FOLDER.glob("*.csv")} == set(CHARACTERISATION) | UNREAD


def copy_with_a_repeated_row(source, tmp_path, name, change=None):
    """The folder copied with the table's first row appended again; the line numbers of both."""
    folder = tmp_path / "tables"
    shutil.copytree(source, folder)
    path = folder / name
    lines = path.read_text().splitlines()
    row = lines[3] if change is None else change(lines[3])
    path.write_text("\n".join(lines + [row]) + "\n")
    return folder, 4, len(lines) + 1


def other_value(row):
    fields = row.split(",")
    fields[-1] = "9.9e-14"
    return ",".join(fields)


@pytest.mark.parametrize("change", [None, other_value], ids=["copied", "changed"])
@pytest.mark.parametrize("source, name, reader", READERS, ids=[f"{source.parent.name}/{name}"
                                                               for source, name, _ in READERS])
def test_a_repeated_row_is_refused_with_its_file_and_line(sizes, tmp_path, source, name, reader, change):
    folder, first, second = copy_with_a_repeated_row(source, tmp_path, name, change)
    with pytest.raises(TableError, match=rf"{re.escape(name)}:{second}: repeats the row of line {first} "):
        reader(sizes, folder)


def test_the_committed_tables_have_no_repeated_rows(sizes):
    gmid.load(sizes)
    compression.load(sizes)
    stacks.load(sizes)
    char.load(sizes)
    shift.load(sizes)
    shift.load_sample_cells(sizes)
    shift.load_shifts(sizes)
    shift.load_sample_shifts(sizes)
