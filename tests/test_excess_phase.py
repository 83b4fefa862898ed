import math
from pathlib import Path

import jinja2
import pytest

from sulqa import corners, design, spice
from sulqa.analysis import stacks

CASES = Path(__file__).parent / "cases"


def fingered(entry):
    return {"w": round(entry["w"] / entry["fingers"], 6), "l": entry["l"], "m": entry["fingers"]}


def test_loop_excess_against_the_doublets_own_lag(tmp_path):
    """The loop table's excess-phase loss against 2 phi of one doublet driven alone (tt, 27 C).

    The lag of a lone doublet with its outputs held counts the gate-drain
    feedforward in full, while in the loop part of that current returns
    through the input node, so 2 phi reads about a quarter high. The
    tolerance still catches a factor of 2 or a wrong sign.
    """
    sizes = design.load()
    corner = corners.load()["tt_27"]
    template = jinja2.Environment(loader=jinja2.FileSystemLoader(str(CASES)), undefined=jinja2.StrictUndefined)
    deck = template.get_template("doublet_phase.sp.j2").render(
        models=spice.models(), process=corner["process"], temp=corner["temp"],
        big=fingered(sizes["integrator"]["big"]), small=fingered(sizes["integrator"]["small"]),
        current=sizes["bias"]["integrator"])
    found = spice.figures(spice.run(deck, tmp_path, "doublet_phase"), ["y_real", "y_imag"])
    assert found["y_real"] > 0
    lag = -math.atan2(found["y_imag"], found["y_real"])

    excess = stacks.excess(stacks.load(sizes), "tt_27")
    print(f"2 phi of one doublet {2 * lag:.4f}, loop table {excess:.4f}, ratio {2 * lag / excess:.3f}")
    assert excess > 0 and lag > 0
    assert 2 * lag == pytest.approx(excess, rel=0.35)
