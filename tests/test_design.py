import re
import tomllib
from pathlib import Path

import pytest

from sulqa import design
from sulqa.layout.__main__ import main as layout_main
from sulqa.netlist import main as netlist_main

CASES = tomllib.loads((Path(__file__).parent / "cases" / "sizing.toml").read_text())


def sizing_with(tmp_path, device, entry, name="sizes"):
    """A copy of the sizing file with one device line replaced."""
    cell, key = device.split(".")
    lines = design.DEFAULT.read_text().splitlines()
    table = None
    replaced = 0
    for index, line in enumerate(lines):
        header = re.match(r"\s*\[(\w+)\]", line)
        if header:
            table = header.group(1)
        elif table == cell and re.match(rf"{key}\s*=", line):
            lines[index] = f"{key} = {entry}"
            replaced += 1
    assert replaced == 1, f"no single line for {device} in {design.DEFAULT}"
    path = tmp_path / f"{name}.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def ids(cases):
    return [case["name"] for case in cases]


@pytest.mark.parametrize("case", CASES["bad"], ids=ids(CASES["bad"]))
def test_bad_size_refused(case, tmp_path):
    path = sizing_with(tmp_path, case["device"], case["entry"])
    with pytest.raises(design.SizingError, match=re.escape(case["says"])):
        design.load(path)


@pytest.mark.parametrize("case", CASES["good"], ids=ids(CASES["good"]))
def test_size_at_the_limit_loads(case, tmp_path):
    path = sizing_with(tmp_path, case["device"], case["entry"])
    design.load(path)


@pytest.mark.parametrize("case", CASES["bad"], ids=ids(CASES["bad"]))
def test_netlist_and_layout_fail_with_one_message(case, tmp_path, capsys):
    path = sizing_with(tmp_path, case["device"], case["entry"])
    assert netlist_main(["--sizes", str(path), "--out", str(tmp_path / "netlist")]) == 2
    netlist_error = capsys.readouterr().err.strip()
    assert layout_main(["--sizes", str(path), "--out", str(tmp_path / "build")]) == 2
    layout_error = capsys.readouterr().err.strip()

    assert netlist_error.startswith("netlist: ") and layout_error.startswith("layout: ")
    assert netlist_error.removeprefix("netlist: ") == layout_error.removeprefix("layout: ")
    assert case["says"] in netlist_error
    assert "Traceback" not in netlist_error + layout_error


def test_missing_table_is_named(tmp_path, capsys):
    text = design.DEFAULT.read_text()
    path = tmp_path / "no_funit.toml"
    path.write_text(text[:text.index("[funit]")])
    with pytest.raises(design.SizingError, match=r"has no \[funit\] table"):
        design.load(path)
    assert netlist_main(["--sizes", str(path), "--out", str(tmp_path / "netlist")]) == 2
    assert "has no [funit] table" in capsys.readouterr().err


def test_missing_device_is_named(tmp_path):
    path = sizing_with(tmp_path, "qunit.tail", "{ w = 0.42, l = 4.0, fingers = 1 }")
    path.write_text(re.sub(r"(?m)^tail = .*\n", "", path.read_text()))
    with pytest.raises(design.SizingError, match=r"\[qunit\] has no tail"):
        design.load(path)


def test_unknown_table_refused(tmp_path):
    path = tmp_path / "extra.toml"
    path.write_text(design.DEFAULT.read_text() + "\n[nokit_cell]\ncap = { w = 1.2, l = 1.0, fingers = 1 }\n")
    with pytest.raises(design.SizingError, match=r"\[nokit_cell\]"):
        design.load(path)


def test_default_file_is_shown_from_the_project_root():
    assert design.shown(design.DEFAULT) == "design/biquad.toml"


def test_default_sizes_load():
    sizes = design.load()
    assert set(sizes) == set(design.TABLES) | set(design.SUPPORT) | {"bias", "control"}


def test_sizing_file_that_is_not_utf8(tmp_path, capsys):
    path = tmp_path / "latin1.toml"
    path.write_bytes(b"# widths in \xb5m\n" + design.DEFAULT.read_bytes())
    with pytest.raises(design.SizingError, match="not UTF-8"):
        design.load(path)
    assert netlist_main(["--sizes", str(path), "--out", str(tmp_path / "netlist")]) == 2
    netlist_error = capsys.readouterr().err.strip()
    assert layout_main(["--sizes", str(path), "--out", str(tmp_path / "build")]) == 2
    layout_error = capsys.readouterr().err.strip()
    assert netlist_error.removeprefix("netlist: ") == layout_error.removeprefix("layout: ")
    assert str(path) in netlist_error


CONTROL = "integrator = { w = 2.0, l = 2.0, fingers = 1 }\n"


@pytest.mark.parametrize("entry", ["{ w = 2.0, l = 2.0, fingers = 4 }", "{ w = 5.0, l = 2.0, fingers = 5 }"])
def test_control_of_every_load_finger_is_refused(tmp_path, entry):
    text = design.DEFAULT.read_text()
    assert CONTROL in text
    path = tmp_path / "sizes.toml"
    path.write_text(text.replace(CONTROL, f"integrator = {entry}\n"))
    with pytest.raises(design.SizingError, match="control.integrator moves"):
        design.load(path)


def test_control_of_all_but_one_load_finger_is_accepted(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text(design.DEFAULT.read_text().replace(CONTROL, "integrator = { w = 3.0, l = 2.0, fingers = 3 }\n"))
    assert design.load(path)["control"]["integrator"]["fingers"] == 3


@pytest.mark.parametrize("entry", ["1", "{ w = 2.0, l = 2.0 }", "{ w = 0.3, l = 2.0, fingers = 1 }"])
def test_garbled_control_device_is_refused(tmp_path, entry):
    path = tmp_path / "sizes.toml"
    path.write_text(design.DEFAULT.read_text().replace(CONTROL, f"integrator = {entry}\n"))
    with pytest.raises(design.SizingError, match="control"):
        design.load(path)


def test_missing_control_part_is_refused(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text(design.DEFAULT.read_text().replace("loss = { w = 1.0, l = 2.0, fingers = 1 }\n", ""))
    with pytest.raises(design.SizingError, match=r"\[control\] has no loss"):
        design.load(path)


# mirror grid of the bias currents

def sizing_with_bias(tmp_path, key, value):
    text = design.DEFAULT.read_text()
    line = f"{key} = {design.load()['bias'][key]}\n"
    assert text.count(line) == 1
    path = tmp_path / "sizes.toml"
    path.write_text(text.replace(line, f"{key} = {value}\n"))
    return path


@pytest.mark.parametrize("key, value, named", [
    ("iref", 1.2, "bias.integrator = 5.5 uA over the 4 fingers of integrator.tail"),
    ("iref", 1.0, "bias.integrator = 5.5 uA over the 4 fingers of integrator.tail"),
    ("integrator", 5.51, "bias.integrator = 5.51 uA over the 4 fingers of integrator.tail"),
    ("loss", 2.43, "bias.loss = 2.43 uA over the 2 fingers of loss.tail"),
    ("input", 0.3, "bias.input = 0.3 uA gives the NB_N line"),
    ("cmfb", 2.7, "bias.cmfb = 2.7 uA over the two halves of a node's feedback"),
    ("qunit", 0.05, "bias.qunit = 0.05 uA gives the NB line"),
    ("qunit", 0.0275, "bias.qunit = 0.0275 uA gives the NB line"),
    ("trim", 0.1, "bias.trim = 0.1 uA gives the trim line"),
])
def test_a_current_off_the_mirror_grid_is_named(tmp_path, key, value, named):
    path = sizing_with_bias(tmp_path, key, value)
    with pytest.raises(design.SizingError) as error:
        design.load(path)
    message = str(error.value)
    assert message.startswith(f"{path}: {named}"), message
    assert "bias.iref / reference.n.fingers" in message and "whole number" in message


@pytest.mark.parametrize("key, value", [("iref", 0.55), ("iref", 0.275), ("qunit", 0.11), ("trim", 0.055),
                                        ("cmfb", 0.11), ("input", 0.055)])
def test_a_current_on_the_mirror_grid_loads(tmp_path, key, value):
    design.load(sizing_with_bias(tmp_path, key, value))


def test_a_pfet_leg_off_the_grid_is_named(tmp_path):
    # 2.42 uA splits into whole fingers over loss.tail's 2 fingers but not over loss.load's 5
    text = design.DEFAULT.read_text()
    entry = "load = { w = 2.0, l = 4.0, fingers = 4 }\n"
    assert text.count(entry) == 1
    path = tmp_path / "sizes.toml"
    path.write_text(text.replace(entry, "load = { w = 2.1, l = 4.0, fingers = 5 }\n"))
    with pytest.raises(design.SizingError, match=r"bias\.loss = 2\.42 uA over the 5 fingers of loss\.load gives the PB_L"):
        design.load(path)


def test_the_mirror_lines_are_the_bias_cell_legs():
    from sulqa import cells

    sizes = design.load()
    legs = {line: sizes["bias"][key] / divisor for line, key, divisor, _ in design.mirror_lines(sizes)}
    built = {line["name"]: line["current"] for line in cells.lines(sizes)}
    built["trim"] = sizes["bias"]["trim"]
    assert legs == pytest.approx(built)
