import re

import pytest

from sulqa import design, netlist


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_render_twice_is_identical():
    sizes = design.load()
    for cell in netlist.CELLS:
        assert netlist.render(cell, sizes) == netlist.render(cell, sizes)


def test_qunit_pair_is_cross_coupled():
    text = netlist.render("qunit", design.load())
    lines = {fields[0]: fields for fields in devices(text)}
    assert lines["XMxa"][1:4] == ["OUTP", "OUTN", "TAIL"]
    assert lines["XMxb"][1:4] == ["OUTN", "OUTP", "TAIL"]
    assert ".subckt qunit VDD VSS OUTP OUTN NB PB EN ENB" in text


def test_funit_is_two_moscaps_on_the_centre_tap():
    text = netlist.render("funit", design.load())
    caps = [fields for fields in devices(text) if fields[2] in ("P", "N")]
    assert len(caps) == 2
    for fields in caps:
        assert fields[1] == fields[3] == "CT"


def test_sizes_reach_the_netlist():
    sizes = design.load()
    sizes["qunit"]["tail"]["l"] = 6.0
    text = netlist.render("qunit", sizes)
    assert re.search(r"^XMt TS NB VSS VSS \S+ W=0.42 L=6.0$", text, re.M)


def test_unknown_cell():
    with pytest.raises(KeyError):
        netlist.render("nokit_cell", design.load())


def test_missing_size_fails():
    sizes = design.load()
    del sizes["qunit"]["tail"]
    with pytest.raises(Exception):
        netlist.render("qunit", sizes)
