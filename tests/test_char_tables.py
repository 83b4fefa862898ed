# The committed characterisation tables must have been made from the committed
# sizes, and must still show the limits they were checked against.
import pytest

from sulqa import design
from sulqa.char import cells as char
from sulqa.char import shift


@pytest.fixture(scope="module")
def sizes():
    return design.load()


def test_cell_tables_match_the_sizes_and_meet_their_limits(sizes):
    data = char.load(sizes)
    headroom = [list(row.values()) for row in data["headroom.csv"]]
    loops = [list(row.values()) for row in data["cmfb.csv"]]
    assert char.failures(headroom, loops) == []


def test_shift_tables_match_the_sizes(sizes):
    corners = shift.load(sizes)
    samples = shift.load_sample_cells(sizes)
    assert shift.load_shifts(sizes) and shift.load_sample_shifts(sizes)
    assert corners and samples
