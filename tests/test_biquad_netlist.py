import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from sulqa import cells, design

ROOT = Path(__file__).resolve().parent.parent
SIZES = design.load()


def subcircuit(text, name):
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(f".subckt {name} "))
    end = next(index for index in range(start, len(lines)) if lines[index] == ".ends")
    return lines[start], [line.split() for line in lines[start + 1:end] if line.startswith("X")]


def multiplier(fields):
    found = [field for field in fields if field.startswith("m=")]
    return int(found[0][2:]) if found else 1


def width(fields):
    return float(next(field for field in fields if field.startswith("W="))[2:])


def units(devices, prefix, gate=None):
    """Unit widths of every device named prefix*, in unit-finger widths."""
    return sum(multiplier(fields) * width(fields) for fields in devices
               if fields[0].startswith(prefix) and (gate is None or fields[2] == gate))


def test_top_level_ports():
    line, _ = subcircuit(cells.biquad(SIZES), "biquad")
    assert line.split()[2:] == ["VDD", "VSS", "INP", "INN", "BPP", "BPN", "LPP", "LPN", "IREF",
                                "F0", "F1", "F2", "F3", "F4", "F5", "F6", "Q0", "Q1", "Q2", "Q3", "Q4", "QTRIM"]


def test_q_groups_are_binary():
    _, devices = subcircuit(cells.biquad(SIZES), "qbank")
    unit = SIZES["qunit"]["tail"]["w"]
    for bit in range(cells.Q_BITS):
        assert units(devices, f"XMt{bit}_") / unit == pytest.approx(2 ** bit)
        assert units(devices, f"XMx{bit}_") / SIZES["qunit"]["pair"]["w"] == pytest.approx(2 * 2 ** bit)
        tails = [fields for fields in devices if fields[0].startswith(f"XMt{bit}_")]
        assert all(fields[1:5] == [f"TS{bit}", "NB", "VSS", "VSS"] for fields in tails)


def test_f_groups_are_binary_on_their_own_taps():
    _, devices = subcircuit(cells.biquad(SIZES), "fbank")
    for bit in range(cells.F_BITS):
        for side in ("P", "N"):
            caps = [fields for fields in devices if fields[0].startswith(f"XC{side.lower()}{bit}_")]
            assert sum(multiplier(fields) for fields in caps) == 2 ** bit
            assert all(fields[1:4] == [f"CT{bit}", side, f"CT{bit}"] for fields in caps)


def test_trim_leg_is_two_unit_tails_on_nb():
    _, devices = subcircuit(cells.biquad(SIZES), "trim")
    leg = next(fields for fields in devices if fields[0] == "XMleg")
    assert leg[1:5] == ["CS", "NB", "VSS", "VSS"]
    assert multiplier(leg) * width(leg) == pytest.approx(2 * SIZES["qunit"]["tail"]["w"])


@pytest.mark.parametrize("tail", [{"w": 1.26, "l": 4.0, "fingers": 3}, {"w": 0.84, "l": 6.0, "fingers": 2},
                                  {"w": 1.0, "l": 4.0, "fingers": 2}])
def test_trim_refuses_a_tail_that_is_not_whole_units(tail):
    sizes = design.load()
    sizes["trim"]["tail"] = tail
    with pytest.raises(cells.CellError):
        cells.biquad(sizes)


def test_mim_plates_alternate():
    _, devices = subcircuit(cells.biquad(SIZES), "biquad")
    plates = [fields for fields in devices if fields[0].startswith("XC")]
    for node in ("BP", "LP"):
        tops = [fields[1] for fields in plates if fields[1].startswith(node)]
        assert sorted(tops) == [f"{node}N", f"{node}P"]


def test_odd_mim_plate_count_is_refused():
    sizes = design.load()
    sizes["mim"]["bp"] = {"w": 21.9, "l": 7.3, "fingers": 3}
    with pytest.raises(cells.CellError):
        cells.biquad(sizes)


def test_make_netlist_writes_the_biquad(tmp_path):
    out = tmp_path / "netlist"
    subprocess.run([sys.executable, "-m", "sulqa.netlist", "--out", str(out)], cwd=ROOT, check=True)
    assert (out / "biquad.spice").read_text() == cells.biquad(SIZES)


def test_doubled_unit_fault_doubles_one_unit_of_bit_1(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "sulqa", copy / "sulqa")
    shutil.copytree(ROOT / "templates", copy / "templates")
    shutil.copytree(ROOT / "design", copy / "design")
    patch = ROOT / "tests" / "faults" / "q_unit_double.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    subprocess.run(["git", "apply", str(patch)], cwd=copy, check=True)
    out = copy / "build"
    subprocess.run([sys.executable, "-m", "sulqa.netlist", "--out", str(out)], cwd=copy, check=True)
    _, faulted = subcircuit((out / "biquad.spice").read_text(), "qbank")
    _, plain = subcircuit(cells.biquad(SIZES), "qbank")
    unit = SIZES["qunit"]
    for prefix, size in (("XMt1_", "tail"), ("XMsw1_", "switch"), ("XMpsw1_", "source_switch")):
        assert units(plain, prefix) / unit[size]["w"] == pytest.approx(2)
        assert units(faulted, prefix) / unit[size]["w"] == pytest.approx(3)
    assert sorted(width(fields) for fields in faulted if fields[0].startswith("XMt1_")) == [0.42, 0.84]
    for bit in (0, 2, 3, 4):
        assert units(faulted, f"XMt{bit}_") == pytest.approx(units(plain, f"XMt{bit}_"))
