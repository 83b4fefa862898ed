import re

import pytest

from sulqa import cells, design, spice

SIZES = design.load()


def subckt_pins(text):
    found = re.search(r"^\.subckt (\S+) (.*)$", text, re.MULTILINE)
    return found.group(1), found.group(2).split()


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


@pytest.mark.parametrize("name", list(cells.OTAS))
def test_ota_pins(name):
    assert subckt_pins(cells.render("ota", SIZES, name)) == (
        name, ["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "NB", "PB", "CMC"])


@pytest.mark.parametrize("cell, pins", [
    ("qbase", ["VDD", "VSS", "OUTP", "OUTN", "NB", "PB"]),
    ("cmfb", ["VDD", "VSS", "P", "N", "VCM", "NB", "CMC"]),
])
def test_support_pins(cell, pins):
    assert subckt_pins(cells.render(cell, SIZES)) == (cell, pins)


def test_bias_pins_name_every_line():
    name, pins = subckt_pins(cells.render("bias", SIZES))
    assert name == "bias"
    assert pins == ["VDD", "VSS", "IREF", "VCM", "NB_I", "PB_I", "NB_L", "PB_L", "NB_N", "PB_N",
                    "NB_C", "NB", "PB"]


def test_fingers_are_written_as_m_devices_of_one_finger():
    text = cells.render("ota", SIZES, "gm_w1")
    big = next(device for device in devices(text) if device[0] == "XMba")
    assert big[6:] == ["W=4.0", "L=0.5", "m=8", "mult=8"]
    base = next(device for device in devices(cells.render("qbase", SIZES)) if device[0] == "XMxa")
    assert base[6:] == ["W=0.42", "L=0.25", "m=47", "mult=47"]


def test_one_finger_devices_carry_no_m():
    text = cells.render("qunit", SIZES)
    assert " m=" not in text


def test_control_fingers_drive_cmc():
    text = cells.render("ota", SIZES, "gm_w1")
    loads = {device[0]: device for device in devices(text) if device[0] in ("XMlp", "XMcp")}
    assert loads["XMlp"][2] == "PB" and loads["XMlp"][-2:] == ["m=3", "mult=3"]
    assert loads["XMcp"][2] == "CMC" and loads["XMcp"][6:] == ["W=2.0", "L=2.0"]


def test_input_transconductor_has_no_controlled_load():
    text = cells.render("ota", SIZES, "gm_in")
    assert not [device for device in devices(text) if "CMC" in device[1:5]]


def test_bias_legs_are_whole_fingers_of_the_reference():
    legs = {line["name"]: line for line in cells.lines(SIZES)}
    assert cells.unit(SIZES) == pytest.approx(0.055)
    assert legs["NB_I"]["current"] == pytest.approx(5.5 / 4)
    assert legs["NB_I"]["leg"] == {"w": 25.0, "l": 4.0, "fingers": 25}
    assert legs["PB_L"]["leg"] == {"w": 11.0, "l": 4.0, "fingers": 11}
    assert legs["NB"]["leg"] == {"w": 1.0, "l": 4.0, "fingers": 1}
    assert legs["NB"]["diode"] == {"w": 0.42, "l": 4.0, "fingers": 1}


@pytest.mark.parametrize("current", [0.0549, 0.0551, 0.0275, 5.45])
def test_line_off_the_finger_current_is_refused(current):
    # 5.45 uA over four tail fingers is 24.77 fingers of 55 nA
    sizes = {**SIZES, "bias": {**SIZES["bias"], "qunit": current, "integrator": current}}
    with pytest.raises(cells.CellError, match="whole number of mirror fingers"):
        cells.lines(sizes)


def test_line_of_many_fingers_is_accepted():
    sizes = {**SIZES, "bias": {**SIZES["bias"], "qunit": 0.11}}
    assert {line["name"]: line for line in cells.lines(sizes)}["NB"]["leg"]["fingers"] == 2


def test_designed_bias_supply():
    # master 1.1, lines 1.375 + 1.375 + 1.21 + 0.605 + 0.275 + 0.275 + 1.375 + 0.055, and the replica
    assert cells.bias_supply(SIZES) == pytest.approx(1.1 + 6.545 + 0.055)


@pytest.mark.parametrize("cell, name", [("ota", "gm_x"), ("ota", None), ("mirror", None)])
def test_unknown_cell_is_refused(cell, name):
    with pytest.raises(cells.CellError):
        cells.render(cell, SIZES, name)


def test_library_holds_every_cell_once():
    names = re.findall(r"^\.subckt (\S+)", cells.library(SIZES), re.MULTILINE)
    assert sorted(names) == sorted([*cells.OTAS, "qbase", "cmfb", "bias", "qunit", "funit"])


def test_integrator_operating_point(tmp_path):
    # one gm_w1 with its own cmfb at tt_27: a tail (all its fingers) near its design current, output CM near VCM
    deck = f"""* gm_w1 operating point
.lib "{spice.models()}" tt
{cells.library(SIZES)}
vdd vdd 0 1.8
vref ref 0 1.8
iref ref iref 1u
xbias vdd 0 iref vcm nb_i pb_i nb_l pb_l nb_n pb_n nb_c nb pb bias
vinp inp 0 0.9
vinn inn 0 0.9
xota vdd 0 inp inn outp outn nb_i pb_i cmc gm_w1
xcmfb vdd 0 outp outn vcm nb_c cmc cmfb
.control
op
let tail = @m.xota.xmta.msky130_fd_pr__nfet_01v8[id]
let cm = (v(outp) + v(outn)) / 2
let ref = v(vcm)
print tail cm ref
.endc
.end
"""
    found = spice.figures(spice.run(deck, tmp_path, "op"), ["tail", "cm", "ref"])
    assert found["tail"] == pytest.approx(5.4e-6, rel=0.1)
    assert found["ref"] == pytest.approx(0.9, abs=1e-3)
    assert found["cm"] == pytest.approx(0.9, abs=0.05)


def dummies(text):
    """Devices whose drain, gate and source are one net."""
    return [device[0] for device in devices(text) if device[1] == device[2] == device[3]]


@pytest.mark.parametrize("cell", ["qunit", "qbase", "funit"])
def test_units_in_an_array_carry_no_dummies(cell):
    # the array's ring of dummy units stands in for them, so the schematic leaves them out as the layout does
    assert dummies(cells.render(cell, SIZES)) == []


def test_drawn_unit_keeps_its_dummies():
    from sulqa import netlist

    text = netlist.render("qunit", SIZES)
    assert len(dummies(text)) == 10
    assert {device[1] for device in devices(text) if device[0] in dummies(text)} >= {"OUTP", "OUTN"}
    array = cells.render("qunit", SIZES)
    assert [line for line in text.splitlines() if line.startswith("X") and line.split()[0] not in dummies(text)] \
        == [line for line in array.splitlines() if line.startswith("X")]
