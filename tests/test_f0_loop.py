import pytest

from sulqa import design
from sulqa.char import transient

# f0 at code 0 is highest at fs and 125 C and lowest at sf and -40 C, the two ends of the F range
CORNERS = ["tt_27", "fs_125", "sf_m40"]
TOLERANCE = 0.01


@pytest.mark.parametrize("name", CORNERS)
def test_analysis_f0_holds_to_the_cells_loop(name, tmp_path):
    found = transient.loop_f0(design.load(), name, tmp_path)
    assert abs(found["error"]) <= TOLERANCE, (
        f"{name}, Q code {found['code']}: the analysis gives {found['analysis'] / 1e6:.4f} MHz, "
        f"the cells' loop {found['loop'] / 1e6:.4f} MHz")
