import math
import os

import numpy as np
import pytest

from sulqa import spice
from sulqa.bench import session
from sulqa.bench.session import Session, SessionError

DIVIDER = """divider
v1 in 0 dc 1.8 ac 1
r1 in mid 1k
r2 mid 0 2k
.end
"""
RC = """rc low-pass
v1 in 0 dc 0 ac 1
r1 in out 1k
c1 out 0 1n
.end
"""
# a current into a lone capacitor has no operating point, so ngspice falls back to source stepping
LONE = """lone capacitor
i1 0 x 1m
c1 x 0 1p
.end
"""
# past its threshold from the nodeset, Newton fails and gmin stepping reaches the point
SCHMITT = """schmitt
v1 in 0 1
b1 y 0 v = tanh(50 * (v(x) + v(in)))
r1 y x 1k
c1 x 0 1n
r2 x 0 1e6
.nodeset v(x)=-1
.end
"""


@pytest.fixture
def rc(tmp_path):
    with Session(tmp_path / "run") as bench:
        bench.load(RC)
        yield bench


def settings(bench):
    return {line.split(None, 1)[0] for line in bench.command("set") if line.strip()}


# loading

def test_init_lines_take_effect_and_the_folder_is_restored(tmp_path):
    home = os.getcwd()
    with Session(tmp_path / "run") as bench:
        assert os.getcwd() == str((tmp_path / "run").resolve())
        assert (tmp_path / "run" / ".spiceinit").read_text().splitlines() == list(spice.INIT)
        assert {"skywaterpdk", "ng_nomodcheck", "ngbehavior", "num_threads"} <= settings(bench)
        assert "Note: Compatibility modes selected: hs a" in bench.load(DIVIDER)
    assert os.getcwd() == home


def test_next_session_starts_from_its_own_init_lines(tmp_path):
    with Session(tmp_path / "first", init=("set num_threads=1", "set sulqa_marker")) as bench:
        assert "sulqa_marker" in settings(bench)
    with Session(tmp_path / "second", init=("set num_threads=1",)) as bench:
        names = settings(bench)
    assert "sulqa_marker" not in names and "skywaterpdk" not in names


def test_kit_device_loads_with_the_init_lines(tmp_path):
    deck = f"""kit nfet
.lib {spice.models()} tt
vd d 0 1.8
vg g 0 0.9
xm d g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
.end
"""
    with Session(tmp_path / "run") as bench:
        printed = bench.load(deck)
        assert "skywaterpdk" in settings(bench)
        assert "Note: Compatibility modes selected: hs a" in printed
        assert bench.op()["vd#branch"] < -1e-6


@pytest.mark.parametrize("line, message", [
    ("d1 mid 0 nosuchdiode", "nosuchdiode"),
    ("x1 mid 0 nosuchcell", "unknown subckt"),
    ("r3 mid", "not a valid resistor instance line"),
])
def test_deck_with_an_error_fails(tmp_path, line, message):
    deck = DIVIDER.replace(".end", f"{line}\n.end")
    with Session(tmp_path / "run") as bench:
        with pytest.raises(SessionError, match=rf"{message}.*see .*session\.log"):
            bench.load(deck)


def test_missing_library_ends_the_session(tmp_path):
    deck = DIVIDER.replace(".end", ".lib nokit.lib tt\n.end")
    with Session(tmp_path / "run") as bench:
        with pytest.raises(SessionError, match="ngspice exited with status 1"):
            bench.load(deck)
        with pytest.raises(SessionError, match="has ended"):
            bench.command("echo")
    with Session(tmp_path / "next") as bench:
        bench.load(DIVIDER)
        assert bench.op()["mid"] == pytest.approx(1.2)


def test_second_deck_replaces_the_first(tmp_path):
    with Session(tmp_path / "run") as bench:
        bench.load(DIVIDER)
        bench.load(DIVIDER.replace("2k", "1k"))
        assert bench.op()["mid"] == pytest.approx(0.9)
        with pytest.raises(SessionError, match="nosuchdiode"):
            bench.load(RC.replace(".end", "d1 out 0 nosuchdiode\n.end"))
        bench.load(RC)
        assert bench.command("listing")[1:] == ["1 : rc low-pass", "2 : .global gnd", "3 : v1 in 0 dc 0 ac 1",
                                                "4 : r1 in out 1k", "5 : c1 out 0 1n", "7 : .end"]
        bench.command("remcirc")
        with pytest.raises(SessionError, match="no circuit loaded"):
            bench.command("state")


def test_deck_that_leaves_no_circuit_fails(tmp_path, monkeypatch):
    with Session(tmp_path / "run") as bench:
        monkeypatch.setattr(bench, "_circuit", lambda: None)
        with pytest.raises(SessionError, match="no circuit 'divider' is loaded"):
            bench.load(DIVIDER)


def test_deck_without_a_title_fails(tmp_path):
    with Session(tmp_path / "run") as bench:
        with pytest.raises(SessionError, match="no title line"):
            bench.load("\nr1 a 0 1k\n.end\n")


# commands

def test_unknown_command_fails(rc):
    with pytest.raises(SessionError, match="no such command available"):
        rc.command("nosuchcommand")


def test_quit_is_refused(rc):
    with pytest.raises(SessionError, match="not run in a session"):
        rc.command("quit")


def test_line_held_back_by_ngspice_is_returned_and_logged(rc):
    assert rc.command("echo -n partial") == ["partial"]
    assert rc.command("echo whole") == ["whole"]
    rc.command("echo -n last")
    rc.close()
    logged = rc.log.read_text().splitlines()
    start = logged.index("ngspice -> echo -n partial")
    assert logged[start:start + 6] == ["ngspice -> echo -n partial", "partial", "ngspice -> echo whole", "whole",
                                       "ngspice -> echo -n last", "last"]


@pytest.mark.parametrize("deck, note", [
    (LONE, "Starting source stepping"),
    (SCHMITT.replace(".end", ".option gminsteps=0 srcsteps=0\n.end"), "Transient op started"),
])
def test_fallback_ends_the_session(tmp_path, deck, note):
    with Session(tmp_path / "run") as bench:
        bench.load(deck)
        with pytest.raises(SessionError, match=f"{note}.*session is ended"):
            bench.op()
        with pytest.raises(SessionError, match="has ended"):
            bench.op()
        with pytest.raises(SessionError, match="has ended"):
            bench.vector("x")
    assert note in (tmp_path / "run" / "session.log").read_text()


def test_gmin_stepping_is_counted(tmp_path):
    with Session(tmp_path / "run") as bench:
        bench.load(SCHMITT)
        assert bench.gmin_steps == 0
        assert bench.op()["x"] == pytest.approx(0.999, abs=1e-3)
        assert bench.gmin_steps == 1


# analyses

def test_op_gives_every_vector_of_the_divider(tmp_path):
    with Session(tmp_path / "run") as bench:
        bench.load(DIVIDER)
        values = bench.op()
    assert values == pytest.approx({"in": 1.8, "mid": 1.2, "v1#branch": -6e-4})


@pytest.mark.parametrize("net, fails", [("mid", False), ("nothere", True)])
def test_nodeset_on_a_missing_net_fails(tmp_path, net, fails):
    deck = DIVIDER.replace(".end", f".nodeset v({net})=1.0\n.end")
    with Session(tmp_path / "run") as bench:
        if fails:
            with pytest.raises(SessionError, match="non-existent"):
                bench.load(deck)
        else:
            bench.load(deck)
            assert bench.op()["mid"] == pytest.approx(1.2)


def test_alter_of_a_source_and_of_a_device(tmp_path):
    with Session(tmp_path / "run") as bench:
        bench.load(DIVIDER)
        bench.alter("v1", 0.9)
        assert bench.op()["mid"] == pytest.approx(0.6)
        bench.alter("@r2[resistance]", 1000)
        assert bench.op()["mid"] == pytest.approx(0.45)
        with pytest.raises(SessionError, match="no such device"):
            bench.alter("vnosuch", 1)
        with pytest.raises(SessionError, match="no such parameter"):
            bench.alter("@r2[nosuch]", 1)
        for name, value in [("v1 = 2", 1), ("@r2", 1), ("v1", math.nan), ("v1", "1")]:
            with pytest.raises(SessionError):
                bench.alter(name, value)


def test_ac_of_an_rc_gives_its_pole(rc):
    pole = 1 / (2 * math.pi * 1e3 * 1e-9)
    frequency, responses = rc.ac("dec", 20, 1e3, 1e8, ["out", "v(in)", "v1#branch"])
    assert frequency[0] == pytest.approx(1e3) and frequency[-1] == pytest.approx(1e8)
    # 1/H = 1 + j f/fp at every frequency
    estimates = frequency / (1 / responses["out"]).imag
    assert np.all(np.abs(estimates / pole - 1) < 0.01)
    assert np.allclose(responses["v(in)"], 1)
    assert np.iscomplexobj(responses["v1#branch"])


def test_vector_of_the_current_plot(rc):
    rc.op()
    assert rc.vector("out").tolist() == [0.0]
    assert not np.iscomplexobj(rc.vector("out"))
    with pytest.raises(SessionError, match="no vector nosuch"):
        rc.vector("nosuch")


def test_ac_arguments_are_checked(rc):
    for arguments in [("log", 10, 1e3, 1e6), ("dec", 0, 1e3, 1e6), ("dec", 10, 0, 1e6), ("dec", 10, 1e6, 1e3),
                      ("dec", 10, math.inf, 1e6), ("dec", 10.5, 1e3, 1e6)]:
        with pytest.raises(SessionError):
            rc.ac(*arguments, ["out"])
    with pytest.raises(SessionError, match="not a node voltage"):
        rc.ac("dec", 10, 1e3, 1e6, ["v(out)-v(in)"])
    with pytest.raises(SessionError, match="no vector nosuch"):
        rc.ac("dec", 10, 1e3, 1e6, ["nosuch"])


def test_plots_stay_few_over_many_analyses(rc):
    for number in range(300):
        rc.alter("v1", number / 300)
        rc.ac("lin", 50, 1e4, 1e6, ["out"])
        rc.op()
    assert len(rc.plots()) == 2


# one library a process

def test_second_live_session_is_refused(tmp_path):
    with Session(tmp_path / "first") as first:
        with pytest.raises(SessionError, match="already runs a session"):
            Session(tmp_path / "second")
        first.load(DIVIDER)
    with pytest.raises(SessionError, match="has ended"):
        first.op()
    with Session(tmp_path / "second") as second:
        second.load(DIVIDER)
        assert second.op()["mid"] == pytest.approx(1.2)


def test_missing_library_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(session, "_library", None)
    monkeypatch.setattr(session, "LIBRARY", "libngspice-missing.so.0")
    with pytest.raises(SessionError, match="cannot load libngspice"):
        Session(tmp_path / "run")


def test_failed_init_fails_and_frees_the_library(tmp_path, monkeypatch):
    class Dead:
        @staticmethod
        def ngSpice_Init(*arguments):
            return 1

    home = os.getcwd()
    monkeypatch.setattr(session, "library", lambda: Dead)
    with pytest.raises(SessionError, match="ngSpice_Init returned 1"):
        Session(tmp_path / "run")
    assert os.getcwd() == home
    monkeypatch.undo()
    with Session(tmp_path / "next") as bench:
        bench.load(DIVIDER)


def test_tran_of_an_rc_charges_with_its_time_constant(tmp_path):
    deck = """rc step
v1 in 0 pulse(0 1 0 1n 1n 1 2)
r1 in out 1k
c1 out 0 1n
.end
"""
    with Session(tmp_path / "run") as bench:
        bench.load(deck)
        time, waves = bench.tran(1e-8, 5e-6, ["out"], max_step=1e-8)
    tau = 1e3 * 1e-9
    index = int(np.argmin(np.abs(time - tau)))
    assert waves["out"][index] == pytest.approx(1 - math.exp(-(time[index] - 1e-9) / tau), abs=0.01)
    assert waves["out"][-1] == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("step, stop, start", [(0, 1e-6, 0), (1e-6, 1e-7, 0), (1e-9, 1e-6, 2e-6)])
def test_tran_arguments_are_checked(tmp_path, step, stop, start):
    with Session(tmp_path / "run") as bench:
        bench.load(DIVIDER)
        with pytest.raises(SessionError):
            bench.tran(step, stop, ["mid"], start=start)


# noise

RESISTOR = """resistor noise
v1 in 0 dc 0 ac 1
r1 in out 10k
r2 out 0 10k
c1 out 0 1n
.end
"""


def test_noise_of_a_resistor_pair_is_its_thermal_noise(tmp_path):
    # two 10 k in parallel are 5 k; at 1 kHz the 1 nF pole (31.8 kHz) takes off 0.05 %
    with Session(tmp_path / "run") as bench:
        bench.load(RESISTOR)
        found = bench.noise("v(out)", "v1", "dec", 100, 1e3, 1e8, devices=True)
    boltzmann, kelvin = 1.380649e-23, 300.15
    assert found.density[0] == pytest.approx(math.sqrt(4 * boltzmann * kelvin * 5e3), rel=2e-3)
    assert set(found.devices) == {"r1", "r2"}
    assert found.devices["r1"][0] == pytest.approx(found.density[0] / math.sqrt(2), rel=1e-6)
    # kT/C less the band below 1 kHz
    assert found.total == pytest.approx(math.sqrt(boltzmann * kelvin / 1e-9), rel=0.02)


@pytest.mark.parametrize("arguments", [
    ("out", "v1", "dec", 10, 1e3, 1e8),
    ("v(out)", "v1", "log", 10, 1e3, 1e8),
    ("v(out)", "v1", "dec", 0, 1e3, 1e8),
    ("v(out)", "v1", "dec", 10, 1e8, 1e3),
    ("v(out)", "v1", "dec", 10, float("nan"), 1e8),
])
def test_noise_refuses_bad_settings(rc, arguments):
    with pytest.raises(SessionError):
        rc.noise(*arguments)


def test_noise_on_a_missing_source_fails(rc):
    with pytest.raises(SessionError):
        rc.noise("v(out)", "vnone", "dec", 10, 1e3, 1e8)


def test_seed_goes_into_the_init_lines(tmp_path):
    with Session(tmp_path / "run", seed=3) as bench:
        assert "rndseed" in settings(bench)
    assert "set rndseed=3" in (tmp_path / "run" / ".spiceinit").read_text().splitlines()
    for seed in (0, 1.5, True):
        with pytest.raises(SessionError):
            Session(tmp_path / "bad", seed=seed)
