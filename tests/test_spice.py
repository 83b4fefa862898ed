import math
import shutil
from pathlib import Path

import pytest

from sulqa import corners, netlist, spice
from sulqa.spice import SpiceError

CASES = Path(__file__).parent / "cases"
ECHO = "spice_echo.sp.j2"
NFET = "spice_nfet.sp.j2"
CAPACITOR = "spice_capacitor.sp.j2"
SCHMITT = "spice_schmitt.sp.j2"


class ReadError(Exception):
    pass


@pytest.fixture(autouse=True)
def templates(monkeypatch):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    monkeypatch.setattr(netlist, "TEMPLATES", CASES)


def echo(runs, lines, names=("tt_27",), read=("supply", "gain"), **options):
    return spice.sweep(ECHO, names, runs, read, context={"lines": lines}, **options)


# good runs

def test_figures_of_one_corner(tmp_path):
    found = echo(tmp_path, ["echo gain = 2.5e-3"])
    assert found == {"tt_27": {"supply": 1.8, "gain": 2.5e-3}}
    assert (tmp_path / "tt_27" / "spice_echo.log").is_file()


def test_context_as_a_function_of_the_corner(tmp_path):
    def context(name, corner):
        return {"lines": [f"echo temperature = {corner['temp']}", f"echo vdd = {corner['vdd']}"]}

    found = spice.sweep(ECHO, ["ss_125", "ff_m40"], tmp_path, ["temperature", "vdd"], context=context)
    assert found == {"ss_125": {"temperature": 125.0, "vdd": 1.8}, "ff_m40": {"temperature": -40.0, "vdd": 1.8}}


def test_reader_gets_the_log_and_the_run_folder(tmp_path):
    seen = []

    def read(text, folder):
        seen.append(folder)
        return spice.figures(text, ["gain"]) | {"files": sorted(path.name for path in folder.iterdir())}

    found = echo(tmp_path, ["echo gain = 4"], read=read)
    assert seen == [tmp_path / "tt_27"]
    assert found["tt_27"]["gain"] == 4
    assert {"spice_echo.sp", "spice_echo.log"} <= set(found["tt_27"]["files"])


@pytest.mark.parametrize("names", [["ss_125", "tt_m40", "ff_27"], ["ff_27", "tt_m40", "ss_125"]])
def test_two_workers_keep_the_order_of_the_corners(tmp_path, names):
    def context(name, corner):
        return {"lines": [f"echo temperature = {corner['temp']}"]}

    found = spice.sweep(ECHO, names, tmp_path, ["temperature"], context=context, workers=2)
    every = corners.load()
    assert list(found) == names
    assert [found[name]["temperature"] for name in names] == [every[name]["temp"] for name in names]


def test_nfet_at_tt_27(tmp_path):
    found = spice.sweep(NFET, ["tt_27"], tmp_path, ["id"])
    assert 1e-8 < found["tt_27"]["id"] < 1e-4


# ngspice failures

def test_broken_deck_names_corner_and_deck(tmp_path):
    def context(name, corner):
        return {"lines": ["echo gain = 1"] + (["alter @vnone[dc] = 1"] if name == "ss_27" else [])}

    with pytest.raises(SpiceError, match=r"^ss_27: spice_echo\.sp\.j2: .*no such device"):
        spice.sweep(ECHO, ["tt_27", "ss_27"], tmp_path, ["gain"], context=context, workers=2)
    assert (tmp_path / "tt_27" / "spice_echo.log").is_file()


def test_error_in_the_middle_of_a_line_fails(tmp_path):
    lines = [f"echo value{index} = {index}.123456789" for index in range(400)] + ["alter @vnone[dc] = 1"]
    with pytest.raises(SpiceError, match="tt_27: .*no such device"):
        echo(tmp_path, lines, read=["value0"])


def test_nonzero_exit_fails(tmp_path):
    with pytest.raises(SpiceError, match="tt_27: .*exited with 1"):
        echo(tmp_path, ["echo gain = 1", f"source {tmp_path / 'absent.sp'}"])


def test_template_error_names_corner_and_deck(tmp_path):
    with pytest.raises(SpiceError, match=r"tt_27: spice_echo\.sp\.j2: .*lines"):
        spice.sweep(ECHO, ["tt_27"], tmp_path, ["supply"])


def test_missing_template_fails(tmp_path):
    with pytest.raises(SpiceError, match=r"tt_27: spice_absent\.sp\.j2"):
        spice.sweep("spice_absent.sp.j2", ["tt_27"], tmp_path, ["supply"])


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SpiceError, match="tt_27: .*ngspice is not on PATH"):
        echo(tmp_path, ["echo gain = 1"])


def run_folder(path, *names):
    path.mkdir(parents=True)
    (path / spice.MARK).write_text("")
    for name in names:
        (path / name).write_text("old\n")
    return path


def test_failed_run_empties_the_folder_first(tmp_path):
    stale = run_folder(tmp_path / "tt_27", "transfer.dat") / "transfer.dat"
    with pytest.raises(SpiceError):
        echo(tmp_path, ["alter @vnone[dc] = 1"])
    assert not stale.exists()
    assert (tmp_path / "tt_27" / "spice_echo.log").is_file()


def test_run_folder_is_marked(tmp_path):
    echo(tmp_path, ["echo gain = 2"])
    assert (tmp_path / "tt_27" / spice.MARK).is_file()


def test_folder_not_made_by_a_run_is_kept(tmp_path):
    own = tmp_path / "tt_27" / "notes.txt"
    own.parent.mkdir()
    own.write_text("keep\n")
    with pytest.raises(SpiceError, match=f"tt_27: .*no {spice.MARK}"):
        echo(tmp_path, ["echo gain = 2"])
    assert sorted(path.name for path in own.parent.iterdir()) == ["notes.txt"]
    assert own.read_text() == "keep\n"


def test_empty_folder_is_taken(tmp_path):
    (tmp_path / "tt_27").mkdir()
    assert echo(tmp_path, ["echo gain = 2"])["tt_27"]["gain"] == 2


def test_file_in_place_of_the_folder_fails(tmp_path):
    (tmp_path / "tt_27").write_text("keep\n")
    with pytest.raises(SpiceError, match="not a plain folder"):
        echo(tmp_path, ["echo gain = 1"])
    assert (tmp_path / "tt_27").read_text() == "keep\n"


def test_bad_deck_leaves_the_old_run(tmp_path):
    stale = run_folder(tmp_path / "tt_27", "transfer.dat") / "transfer.dat"
    with pytest.raises(SpiceError, match="spice_absent"):
        spice.sweep("spice_absent.sp.j2", ["tt_27"], tmp_path, ["supply"])
    assert stale.read_text() == "old\n"


def test_folder_that_cannot_be_emptied_fails(tmp_path, monkeypatch):
    run_folder(tmp_path / "tt_27", "transfer.dat")

    def refuses(path, *arguments, **options):
        raise PermissionError(13, "Permission denied", str(path))

    monkeypatch.setattr(spice.shutil, "rmtree", refuses)
    with pytest.raises(SpiceError, match="tt_27: .*Permission denied"):
        echo(tmp_path, ["echo gain = 1"])


# operating points that ngspice did not reach by Newton or gmin stepping

@pytest.mark.parametrize("analysis", ["op", "dc i1 0 1m 0.5m", "ac lin 1 1k 1k", "tran 1n 10n"])
def test_lone_capacitor_fails_in_every_analysis(tmp_path, analysis):
    with pytest.raises(SpiceError, match=r"^tt_27: spice_capacitor\.sp\.j2: ngspice printed 'Starting source "
                                         r"stepping' on .*spice_capacitor\.sp, so an operating point was not reached"):
        spice.sweep(CAPACITOR, ["tt_27"], tmp_path, ["x"], context={"analysis": analysis})


def test_lone_capacitor_run_names_its_deck(tmp_path):
    # ngspice's transient op gives x = 9999.95 here and no error
    deck = spice.render(CAPACITOR)
    with pytest.raises(SpiceError, match=r"on .*lone\.sp, so an operating point"):
        spice.run(deck, tmp_path, "lone")
    assert "x = 9.999950e+03" in (tmp_path / "lone.log").read_text()


def schmitt(runs, stop, options="", **extra):
    context = {"stop": stop, "options": options, "lines": extra.pop("lines", [])}
    return spice.sweep(SCHMITT, ["tt_27"], runs, ["last"], context=context, **extra)["tt_27"]["last"]


def test_sweep_short_of_the_threshold_needs_no_fallback(tmp_path):
    assert schmitt(tmp_path, 0.5, "gminsteps=0 srcsteps=0", nodeset={"x": -1}) == pytest.approx(-0.999, abs=1e-3)
    assert "stepping" not in (tmp_path / "tt_27" / "spice_schmitt.log").read_text()


@pytest.mark.parametrize("options, note", [("gminsteps=0 srcsteps=0", "Transient op started"),
                                           ("gminsteps=0", "Starting source stepping")])
def test_sweep_point_past_the_threshold_that_falls_back_fails(tmp_path, options, note):
    with pytest.raises(SpiceError, match=rf"tt_27: spice_schmitt\.sp\.j2: ngspice printed '{note}'"):
        schmitt(tmp_path, 1.0, options, nodeset={"x": -1})


def test_sweep_point_reached_by_gmin_stepping_is_read(tmp_path):
    assert schmitt(tmp_path, 1.0, nodeset={"x": -1}) == pytest.approx(0.999, abs=1e-3)
    assert "Dynamic gmin stepping completed" in (tmp_path / "tt_27" / "spice_schmitt.log").read_text()


# nodeset

def test_nodeset_lets_newton_reach_the_first_point(tmp_path):
    with pytest.raises(SpiceError, match="Transient op started"):
        schmitt(tmp_path / "without", 0.5, "gminsteps=0 srcsteps=0")
    assert schmitt(tmp_path / "with", 0.5, "gminsteps=0 srcsteps=0", nodeset={"x": -1}) < 0


def test_nodeset_of_each_corner_is_in_its_deck(tmp_path):
    def nodeset(name, corner):
        return {"vdd": corner["vdd"] / 2 + corner["temp"] / 1000}

    spice.sweep(ECHO, ["tt_27", "ss_m40"], tmp_path, ["supply"], context={"lines": []}, nodeset=nodeset)
    for name, line in (("tt_27", ".nodeset v(vdd)=0.927"), ("ss_m40", ".nodeset v(vdd)=0.86")):
        deck = (tmp_path / name / "spice_echo.sp").read_text().splitlines()
        assert deck[0].startswith(f"* spice_echo: a supply and printed lines only, corner {name}")
        assert deck[1] == line


def test_run_writes_the_nodeset_after_the_title(tmp_path):
    deck = spice.render(SCHMITT, stop=0.5, options="gminsteps=0 srcsteps=0")
    spice.run(deck, tmp_path, "schmitt", nodeset={"x": -1.0})
    lines = (tmp_path / "schmitt.sp").read_text().splitlines()
    assert lines[0] == deck.splitlines()[0] and lines[1] == ".nodeset v(x)=-1"
    assert (tmp_path / "schmitt.sp").read_text().count(".nodeset") == 1


@pytest.mark.parametrize("line", [".nodeset v(nonet)=1", ".ic v(nonet)=1"])
def test_nodeset_or_ic_on_a_missing_net_fails(tmp_path, line):
    with pytest.raises(SpiceError, match=r"spice_schmitt\.sp gives a \.nodeset or \.ic for node nonet"):
        schmitt(tmp_path, 0.5, lines=[line])


def test_nodeset_from_the_runner_on_a_missing_net_fails(tmp_path):
    with pytest.raises(SpiceError, match="tt_27: .*for node bpp, which it does not have"):
        schmitt(tmp_path, 0.5, nodeset={"x": -1, "bpp": 0.9})


@pytest.mark.parametrize("nodeset", [{"x": math.nan}, {"x": math.inf}, {"x": "0.9"}, {"x": True}, {"x": None},
                                     {"v(x)": 1}, {"a b": 1}, {"": 1}, {"x=1": 1}, {3: 1}, [("x", 1)], "x"])
def test_garbled_nodeset_fails_before_any_run(tmp_path, nodeset):
    with pytest.raises(SpiceError, match="nodeset"):
        spice.run(spice.render(SCHMITT, stop=0.5), tmp_path / "run", "schmitt", nodeset=nodeset)
    assert not (tmp_path / "run").exists()
    with pytest.raises(SpiceError, match="^tt_27: .*nodeset"):
        schmitt(tmp_path / "runs", 0.5, nodeset=nodeset)
    assert not (tmp_path / "runs" / "tt_27" / "spice_schmitt.sp").exists()


# figures

def test_missing_figure_fails(tmp_path):
    with pytest.raises(SpiceError, match="tt_27: .*no gain"):
        echo(tmp_path, ["echo loss = 1"])


def test_figure_printed_twice_fails(tmp_path):
    with pytest.raises(SpiceError, match="tt_27: .*gain is printed 2 times"):
        echo(tmp_path, ["echo gain = 1", "echo gain = 1"])


@pytest.mark.parametrize("value", ["1.2.3", "nan", "inf", "-inf", "1e999", "0x1f", "2.5e", "1_000"])
def test_garbled_value_fails(tmp_path, value):
    with pytest.raises(SpiceError, match="tt_27: .*gain is not a number"):
        echo(tmp_path, [f"echo gain = {value}"])


@pytest.mark.parametrize("line", ["echo gain =", "echo gain = 1 2", "echo gain 1", "echo gain_x = 1"])
def test_garbled_line_is_no_figure(tmp_path, line):
    with pytest.raises(SpiceError, match="tt_27: .*no gain"):
        echo(tmp_path, [line])


# readers

def test_reader_error_of_a_listed_type_names_the_corner(tmp_path):
    def read(text, folder):
        if folder.name == "ss_27":
            raise ReadError("transfer.dat has 3 rows")
        return 1

    with pytest.raises(SpiceError, match=r"ss_27: spice_echo\.sp\.j2: transfer\.dat has 3 rows"):
        echo(tmp_path, ["echo gain = 1"], names=["tt_27", "ss_27"], read=read, errors=(ReadError,))


def test_reader_error_of_another_type_is_not_hidden(tmp_path):
    def read(text, folder):
        raise ReadError("transfer.dat has 3 rows")

    with pytest.raises(ReadError):
        echo(tmp_path, ["echo gain = 1"], read=read)


# corners and limits

def test_unknown_corner_fails_before_any_run(tmp_path):
    with pytest.raises(corners.CornerError, match="xx_99"):
        echo(tmp_path / "runs", ["echo gain = 1"], names=["tt_27", "xx_99"])
    assert not (tmp_path / "runs").exists()


def test_limits_of_another_kit_fail(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('kit = "nokit"\n\n[[corner]]\nname = "tt_27"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n')
    with pytest.raises(corners.CornerError, match="nokit"):
        echo(tmp_path / "runs", ["echo gain = 1"], limits=limits)
    assert not (tmp_path / "runs").exists()


def test_missing_limits_fail(tmp_path):
    with pytest.raises(corners.CornerError, match="cannot read"):
        echo(tmp_path / "runs", ["echo gain = 1"], limits=tmp_path / "absent.toml")


# mismatch seeds

@pytest.mark.parametrize("seeds", [[0], [True], [1, 1], [], [-3], [1.5], ["2"], [2, 7, 2]])
def test_bad_seeds_fail_before_any_run(tmp_path, seeds):
    with pytest.raises(SpiceError, match="seed"):
        echo(tmp_path / "runs", ["echo gain = 1"], seeds=seeds)
    assert not (tmp_path / "runs").exists()


def test_seed_reaches_the_deck_and_its_own_folder(tmp_path):
    def context(name, corner):
        return {"lines": ["echo gain = 1"]}

    def read(text, folder):
        return folder.name

    found = spice.sweep(ECHO, ["tt_27", "ss_125"], tmp_path, read, context=context, seeds=[3, 1])
    assert found == {("tt_27", 3): "tt_27_mm3", ("tt_27", 1): "tt_27_mm1",
                     ("ss_125", 3): "ss_125_mm3", ("ss_125", 1): "ss_125_mm1"}
    assert "corner ss_125 (ss_mm)" in (tmp_path / "ss_125_mm1" / "spice_echo.sp").read_text()


def test_samples_run_on_spread_seeds(tmp_path):
    # nearby seeds start ngspice's draws alike, so sample k gets SEED_STEP k
    def read(text, folder):
        return spice.figures(text, ["seed"])["seed"]

    found = spice.sweep(ECHO, ["tt_27"], tmp_path, read, context=lambda name, corner: {"lines": []},
                        seeds=[1, 2])
    assert found == {("tt_27", 1): spice.SEED_STEP, ("tt_27", 2): 2 * spice.SEED_STEP}


def test_same_seed_repeats_and_another_differs(tmp_path):
    first = spice.sweep(NFET, ["tt_27"], tmp_path / "first", ["id"], seeds=[1, 2], workers=2)
    again = spice.sweep(NFET, ["tt_27"], tmp_path / "again", ["id"], seeds=[1])
    deck = (tmp_path / "first" / "tt_27_mm2" / "spice_nfet.sp").read_text()
    assert f".option seed={2 * spice.SEED_STEP}\n" in deck
    assert again[("tt_27", 1)]["id"] == first[("tt_27", 1)]["id"]
    assert first[("tt_27", 2)]["id"] != first[("tt_27", 1)]["id"]


# wrdata files

def write_columns(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


GOOD = [" frequency v(a) v(a)", "1.0e3 1.0 0.5", "2.0e3 0.9 0.4", "3.0e3 0.8 0.3"]


def test_wrdata_reads_every_row(tmp_path):
    data = spice.wrdata(write_columns(tmp_path / "a.dat", GOOD), ["frequency", "V(a)", "v(a)"], least=3)
    assert data.shape == (3, 3) and data[2, 1] == pytest.approx(0.8)


@pytest.mark.parametrize("lines, says", [
    ([], "header"),
    ([" frequency v(b) v(b)"] + GOOD[1:], "header"),
    (GOOD[:2] + ["2.0e3 0.9x 0.4"] + GOOD[3:], "not a number"),
    (GOOD[:2] + ["2.0e3 0.9"] + GOOD[3:], "2 columns"),
    (GOOD[:2] + ["2.0e3 nan 0.4"] + GOOD[3:], "not finite"),
    (GOOD[:3], "2 rows, expected at least 3"),
])
def test_wrdata_refuses_a_garbled_file(tmp_path, lines, says):
    with pytest.raises(SpiceError, match=says):
        spice.wrdata(write_columns(tmp_path / "a.dat", lines), ["frequency", "v(a)", "v(a)"], least=3)


def test_wrdata_refuses_a_missing_file(tmp_path):
    with pytest.raises(SpiceError, match="cannot read"):
        spice.wrdata(tmp_path / "absent.dat", ["frequency"])
