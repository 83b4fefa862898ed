import subprocess

import pytest

from sulqa import design, loadtime, spice
from sulqa.loadtime import LoadTimeError

# log of a plain run of the qunit AC bench on the schematic netlist
GOOD = """
Note: No compatibility mode selected!


Circuit: * qunit_ac: differential impedance of one q-bank unit at 10.7 mhz, unit enabled

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver
 Reference value :  0.00000e+00\r
No. of Data Rows : 1
icell = 5.445373582602109e-08
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver

No. of Data Rows : 21
zmag                =  3.080508e+06
zphase              =  -1.641923e+02
Netlist loading time= 9.57817
Note: Simulation executed from .control section 
"""


class FakeNgspice:
    """Stands in for `ngspice -b`, writing a given log and exit status."""

    def __init__(self, log, returncode=0):
        self.log, self.returncode = log, returncode
        self.folders = []

    def __call__(self, command, cwd=None, stdout=None, **kwargs):
        assert command[:2] == ["ngspice", "-b"]
        self.folders.append(cwd)
        stdout.write(self.log)
        return subprocess.CompletedProcess(command, self.returncode)


def run_with_log(tmp_path, monkeypatch, log, returncode=0, mode="plain"):
    monkeypatch.setattr(spice.subprocess, "run", FakeNgspice(log, returncode))
    return loadtime.run_once(tmp_path / f"extracted_{mode}_1", "* qunit_ac\n.end\n", mode)


# one run

@pytest.mark.parametrize("mode", sorted(loadtime.MODES))
def test_good_output_parses(tmp_path, monkeypatch, mode):
    seconds, load, figures = run_with_log(tmp_path, monkeypatch, GOOD, mode=mode)
    assert figures == {"icell": 5.445373582602109e-08, "zmag": 3.080508e06, "zphase": -164.1923}
    assert load == 9.57817
    assert seconds >= 0
    folder = tmp_path / f"extracted_{mode}_1"
    assert (folder / ".spiceinit").read_text().splitlines() == loadtime.MODES[mode]
    assert (folder / "deck.log").read_bytes() == GOOD.encode()


@pytest.mark.parametrize("name", loadtime.FIGURES)
def test_missing_figure_fails(tmp_path, monkeypatch, name):
    text = "\n".join(line for line in GOOD.splitlines() if not line.strip().startswith(name))
    with pytest.raises(LoadTimeError, match=f"extracted_plain_1: no {name}"):
        run_with_log(tmp_path, monkeypatch, text)


def test_missing_load_time_fails(tmp_path, monkeypatch):
    text = GOOD.replace("Netlist loading time= 9.57817", "")
    with pytest.raises(LoadTimeError, match="no Netlist loading time"):
        run_with_log(tmp_path, monkeypatch, text)


@pytest.mark.parametrize("value", [
    "3.080508e+0x",
    "3.080508e+06 at= 1.07e+07",
    "nan",
    "inf",
    "3_080_508",
    "",
    "0x2f013c",
    "*****",
])
def test_garbled_value_fails(tmp_path, monkeypatch, value):
    text = GOOD.replace("3.080508e+06", value)
    with pytest.raises(LoadTimeError, match="zmag"):
        run_with_log(tmp_path, monkeypatch, text)


def test_garbled_load_time_fails(tmp_path, monkeypatch):
    text = GOOD.replace("time= 9.57817", "time= 9.57.817")
    with pytest.raises(LoadTimeError, match="Netlist loading time is not a number"):
        run_with_log(tmp_path, monkeypatch, text)


def test_garbled_line_is_not_a_figure(tmp_path, monkeypatch):
    text = GOOD.replace("zmag                =  3.080508e+06", "zmag 3.080508e+06")
    with pytest.raises(LoadTimeError, match="no zmag"):
        run_with_log(tmp_path, monkeypatch, text)


def test_truncated_output_fails(tmp_path, monkeypatch):
    text = GOOD[: GOOD.index("zmag")]
    with pytest.raises(LoadTimeError, match="zmag"):
        run_with_log(tmp_path, monkeypatch, text)


def test_figure_printed_twice_fails(tmp_path, monkeypatch):
    text = GOOD + "zmag = 1.5e+06\n"
    with pytest.raises(LoadTimeError, match="2 times"):
        run_with_log(tmp_path, monkeypatch, text)


def test_longer_name_is_not_taken(tmp_path, monkeypatch):
    text = GOOD.replace("zmag                =", "zmag_plain =")
    with pytest.raises(LoadTimeError, match="no zmag"):
        run_with_log(tmp_path, monkeypatch, text)


@pytest.mark.parametrize("error", ["Error: no such vector zm", "error: no such vector zm"])
def test_error_line_fails(tmp_path, monkeypatch, error):
    # the error lands in the middle of the line, as ngspice's unbuffered stderr does in a merged log
    text = GOOD.replace(" Reference value :  0.00000e+00\r", f" Reference value :  0.00000e+00{error}")
    with pytest.raises(LoadTimeError, match="extracted_plain_1: .*no such vector"):
        run_with_log(tmp_path, monkeypatch, text)


def test_error_at_line_start_fails(tmp_path, monkeypatch):
    text = GOOD.replace("No. of Data Rows : 21", "Error: no such vector zm\nNo. of Data Rows : 21")
    with pytest.raises(LoadTimeError, match="no such vector"):
        run_with_log(tmp_path, monkeypatch, text)


def test_nonzero_exit_fails(tmp_path, monkeypatch):
    with pytest.raises(LoadTimeError, match="extracted_plain_1: .*exited with 1"):
        run_with_log(tmp_path, monkeypatch, GOOD, returncode=1)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(LoadTimeError, match="not on PATH"):
        loadtime.run_once(tmp_path / "extracted_plain_1", "* qunit_ac\n.end\n", "plain")


def test_clean_output_passes(tmp_path, monkeypatch):
    run_with_log(tmp_path, monkeypatch, GOOD, mode="fast")


# deck

def test_bias_currents_follow_the_sizing():
    sizes = design.load()
    current = sizes["bias"]["qunit"]
    deck = loadtime.render_deck("/x/qunit.spice", sizes)
    assert f"inb ref nb {current}u" in deck.splitlines()
    assert f"ipb pb 0 {current / 2}u" in deck.splitlines()

    sizes["bias"]["qunit"] = 0.08
    deck = loadtime.render_deck("/x/qunit.spice", sizes)
    assert "inb ref nb 0.08u" in deck.splitlines()
    assert "ipb pb 0 0.04u" in deck.splitlines()
    assert '.include "/x/qunit.spice"' in deck


# comparison

BASE = {"icell": 5.934425613418615e-08, "zmag": 1.935228e06, "zphase": -129.4879}


def shifted(name, relative):
    figures = dict(BASE)
    figures[name] = BASE[name] * (1 + relative)
    return figures


def test_equal_figures_agree():
    assert loadtime.disagreements(BASE, dict(BASE)) == []


@pytest.mark.parametrize("name", sorted(BASE))
@pytest.mark.parametrize("sign", [1, -1])
def test_just_over_tolerance_fails_both_orders(name, sign):
    other = shifted(name, sign * 1.01e-6)
    assert [row[0] for row in loadtime.disagreements(BASE, other)] == [name]
    assert [row[0] for row in loadtime.disagreements(other, BASE)] == [name]


@pytest.mark.parametrize("name", sorted(BASE))
@pytest.mark.parametrize("sign", [1, -1])
def test_just_under_tolerance_passes_both_orders(name, sign):
    other = shifted(name, sign * 0.99e-6)
    assert loadtime.disagreements(BASE, other) == []
    assert loadtime.disagreements(other, BASE) == []


def test_seventh_digit_step_passes():
    # ngspice prints meas results to seven digits, so equal values can differ by one step
    assert loadtime.disagreements({"zmag": 1.000000e06}, {"zmag": 1.000001e06}) == []
    assert loadtime.disagreements({"zmag": 1.000001e06}, {"zmag": 1.000000e06}) == []


def test_sign_change_fails():
    other = dict(BASE, zphase=-BASE["zphase"])
    assert [row[0] for row in loadtime.disagreements(BASE, other)] == ["zphase"]


def test_zero_against_zero_agrees():
    assert loadtime.disagreements({"icell": 0.0}, {"icell": 0.0}) == []


def test_zero_against_small_value_fails():
    assert loadtime.disagreements({"icell": 0.0}, {"icell": 1e-30}) == [("icell", 0.0, 1e-30)]


@pytest.mark.parametrize("order", ["forward", "reverse"])
def test_missing_figure_on_one_side_fails(order):
    partial = {name: value for name, value in BASE.items() if name != "zphase"}
    first, second = (BASE, partial) if order == "forward" else (partial, BASE)
    with pytest.raises(LoadTimeError, match="zphase"):
        loadtime.disagreements(first, second)


# device count

def test_device_count():
    text = """* qunit, extracted by Magic
.subckt qunit VDD VSS OUTP OUTN NB PB EN ENB
X0 tail EN ts VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 tail OUTN OUTP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
Cw0 EN NB 1.01e-17
Cw1 EN OUTN 8.69e-18
Cw2 EN OUTP 4.45e-18
.ends qunit
"""
    assert loadtime.count_devices(text) == {"transistors": 2, "capacitors": 3, "resistors": 0}


# extraction

class FakeExtract:
    """Stands in for `signoff extract`, writing an extraction or not."""

    def __init__(self, root, returncode=0, writes=True):
        self.root, self.returncode, self.writes = root, returncode, writes
        self.commands = []

    def __call__(self, command, cwd=None, **kwargs):
        self.commands.append(command)
        target = self.root / loadtime.EXTRACTED
        assert not target.exists(), "the old extraction was still there when extract ran"
        if self.writes:
            target.parent.mkdir(parents=True, exist_ok=True)
            target.write_text("* new extraction\n")
        return subprocess.CompletedProcess(command, self.returncode)


@pytest.fixture
def project(tmp_path, monkeypatch):
    monkeypatch.setattr(loadtime, "ROOT", tmp_path)
    gds = tmp_path / "build" / "gds" / f"{loadtime.CELL}.gds"
    gds.parent.mkdir(parents=True)
    gds.write_bytes(b"layout")
    old = tmp_path / loadtime.EXTRACTED
    old.parent.mkdir(parents=True)
    old.write_text("* old extraction\n")
    return tmp_path


def test_existing_extraction_is_made_again(project, monkeypatch):
    fake = FakeExtract(project)
    monkeypatch.setattr(loadtime.subprocess, "run", fake)
    loadtime.ensure_extracted()
    assert len(fake.commands) == 1 and fake.commands[0][:2] == ["signoff", "extract"]
    assert (project / loadtime.EXTRACTED).read_text() == "* new extraction\n"


def test_failed_extraction_leaves_no_old_one(project, monkeypatch):
    monkeypatch.setattr(loadtime.subprocess, "run", FakeExtract(project, returncode=1, writes=False))
    with pytest.raises(LoadTimeError, match="failed"):
        loadtime.ensure_extracted()
    assert not (project / loadtime.EXTRACTED).exists()


def test_extraction_that_writes_nothing_fails(project, monkeypatch):
    monkeypatch.setattr(loadtime.subprocess, "run", FakeExtract(project, writes=False))
    with pytest.raises(LoadTimeError, match="wrote no"):
        loadtime.ensure_extracted()


def test_no_layout_no_extraction(project, monkeypatch):
    (project / "build" / "gds" / f"{loadtime.CELL}.gds").unlink()
    monkeypatch.setattr(loadtime.subprocess, "run", FakeExtract(project))
    with pytest.raises(LoadTimeError, match="no layout"):
        loadtime.ensure_extracted()
    assert not (project / loadtime.EXTRACTED).exists()
