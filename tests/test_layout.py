import pytest

from sulqa import design
from sulqa.layout import cells
from sulqa.layout.magic import Box, Layout, um
from sulqa.layout.primitives import Gate, device, guard_ring, strip, xcpair


def render_all(sizes):
    return {name: build(sizes).tcl(f"../gds/{name}.gds") for name, build in cells.CELLS.items()}


def test_same_sizes_give_same_tcl():
    first = render_all(design.load())
    second = render_all(design.load())
    assert first == second
    for text in first.values():
        assert "paint ndiff" in text and "gds write" in text


def test_size_change_reaches_tcl():
    sizes = design.load()
    before = render_all(sizes)["qunit"]
    sizes["qunit"]["tail"]["l"] = 8.0
    assert render_all(sizes)["qunit"] != before


def test_um_format():
    assert um(0) == "0um"
    assert um(1500) == "1.5um"
    assert um(-5) == "-0.005um"
    assert um(420) == "0.42um"


def test_empty_box_refused():
    layout = Layout("cell")
    with pytest.raises(ValueError):
        layout.paint("poly", Box(0, 0, 0, 100))


def test_device_width_must_split_into_fingers():
    with pytest.raises(ValueError):
        device("odd", "nfet", 1005, 150, 2, True, {"d": "D", "g": "G", "s": "S"})


def test_unknown_device_kind():
    with pytest.raises(ValueError):
        device("bad", "nokit_fet", 420, 150, 1, True, {"d": "D", "g": "G", "s": "S"})


def test_column_without_track_refused():
    with pytest.raises(ValueError):
        strip("s", "nfet", 420, [Gate("G", 150)], ["A", "B"], ["G", "A"], [])


def test_dummy_needs_both_columns_on_one_net():
    gates = [Gate("A", 150, True), Gate("G", 150)]
    with pytest.raises(ValueError):
        strip("s", "nfet", 420, gates, ["B", "A", "C"], ["A", "G", "C"], ["B"])


def test_xcpair_gates_cross():
    pair = xcpair("pair", 420, 500, 1, {"da": "OUTP", "db": "OUTN", "s": "TAIL"})
    assert set(pair.tracks) == {"OUTP", "OUTN", "TAIL"}
    assert pair.tracks["OUTP"].y0 > 0 > pair.tracks["TAIL"].y1


def test_guard_ring_reports_its_band():
    ring = guard_ring("cell.pring", Box(0, 0, 4000, 3000), "p")
    assert ring.rings[0]["outer"] == Box(-290, -290, 4290, 3290)
    layers = {layer for layer, _ in ring.shapes}
    assert {"psd", "psc", "li", "metal1", "viali"} <= layers


def test_missing_sizing_file(tmp_path):
    with pytest.raises(design.SizingError):
        design.load(tmp_path / "absent.toml")


def test_garbled_sizing_file(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text("[qunit\npair = {w = ")
    with pytest.raises(design.SizingError):
        design.load(path)


def test_sizing_entry_with_missing_key(tmp_path):
    path = tmp_path / "short.toml"
    path.write_text("[qunit]\npair = { w = 0.42, l = 0.5 }\n")
    with pytest.raises(design.SizingError):
        design.load(path)


def test_layout_command_fails_on_missing_sizes(tmp_path):
    from sulqa.layout.__main__ import main
    assert main(["--sizes", str(tmp_path / "absent.toml"), "--out", str(tmp_path / "build")]) == 2


def test_moscap_needs_drain_on_source():
    with pytest.raises(ValueError):
        device("cap", "moscap", 1200, 1000, 1, True, {"d": "A", "g": "P", "s": "CT"})


def test_source_on_gate_net_refused():
    with pytest.raises(ValueError):
        device("diode", "nfet", 420, 150, 1, True, {"d": "D", "g": "S", "s": "S"})
