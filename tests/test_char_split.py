import math

import numpy as np
import pytest

from sulqa.char import split
from sulqa.char.split import SplitError

F0 = 15.5e6
# a step so short that the warped frequency is the count's own
STEP = 1e-15


# fundamental and warping

@pytest.mark.parametrize("frequency", [10.7e6, 15.5e6])
def test_fundamental_of_a_wave_with_harmonics(frequency):
    time = np.arange(0, 40 / frequency, 1e-9)
    w = 2 * math.pi * frequency
    value = 0.3 + 0.02 * np.cos(w * time - 0.4) + 0.003 * np.sin(3 * w * time) + 0.001 * np.cos(2 * w * time)
    assert split.fundamental(time, value, frequency) == pytest.approx(0.02 * complex(math.cos(0.4), -math.sin(0.4)),
                                                                       abs=1e-12)


def test_fundamental_refuses_bad_input():
    time = np.arange(0, 1e-6, 1e-9)
    with pytest.raises(SplitError):
        split.fundamental(time, np.zeros(time.size - 1), F0)
    value = np.zeros(time.size)
    value[7] = math.nan
    with pytest.raises(SplitError):
        split.fundamental(time, value, F0)


def test_warped_frequency():
    assert split.warped(F0, STEP) == pytest.approx(F0, rel=1e-12)
    step = 1e-9
    assert split.warped(F0, step) == pytest.approx(math.tan(math.pi * F0 * step) / (math.pi * step))
    with pytest.raises(SplitError):
        split.warped(F0, 1 / (2 * F0))


# a two-node loop with known parts

def frequencies(centre):
    return centre * (1 + split.SPAN * np.linspace(-1, 1, split.POINTS))


def loop(frequency, cb=8.5e-13, cl=8e-13, gm=8e-5, gb=-6e-7, gl=7e-7):
    """Each cell's admittance: capacitors, gm_w1 with its output conductance, gm_w2 and the base as the loss."""
    w = 2j * math.pi * np.asarray(frequency)
    found = {cell: np.zeros((w.size, 2, 2), dtype=complex) for cell in split.CELLS}
    found["capacitors"][:, 0, 0] = w * cb
    found["capacitors"][:, 1, 1] = w * cl
    found["gm_w1"][:, 1, 0] = -gm
    found["gm_w1"][:, 1, 1] = gl
    found["gm_w2"][:, 0, 1] = gm
    found["qbase"][:, 0, 0] = gb
    return found


def limit_cycle(delta_c, cb=8.5e-13, cl=8e-13, gm=8e-5, gl=7e-7):
    """Frequency and the base's conductance at which the loop with delta_c more on BP has no damping."""
    total = cb + delta_c
    w = math.sqrt((gm * gm - total * gl * gl / cl) / (total * cl))
    return w / (2 * math.pi), -total * gl / cl


def small_signal_root(cb=8.5e-13, cl=8e-13, gm=8e-5, gb=-6e-7, gl=7e-7):
    roots = np.roots([cb * cl, gb * cl + gl * cb, gb * gl + gm * gm]) / (2j * math.pi)
    return roots[np.argmax(roots.real)]


def case(delta_c):
    counted, conductance = limit_cycle(delta_c)
    points = frequencies(counted)
    admittance = loop(points)
    at = loop([counted])
    extra = np.zeros((2, 2), dtype=complex)
    extra[0, 0] = conductance - (-6e-7) + 2j * math.pi * counted * delta_c
    total = sum(value[0] for value in at.values()) + extra
    voltages = np.array([1.0, -total[1, 0] / total[1, 1]])
    currents = {cell: value[0] @ voltages for cell, value in at.items()}
    currents["qbase"] = currents["qbase"] + extra @ voltages
    return points, admittance, voltages, currents, counted, conductance


def test_split_of_a_falling_capacitance_on_bp():
    delta_c = -6e-16
    points, admittance, voltages, currents, counted, conductance = case(delta_c)
    found = split.split(points, admittance, voltages, currents, counted, STEP)
    pole = small_signal_root()
    assert found["f0"] == pytest.approx(abs(pole), rel=1e-9)
    assert found["shift"] == pytest.approx(100 * (abs(pole) - counted) / abs(pole), abs=1e-7)
    # the base alone moves, and a falling capacitance counts high
    moved = found["parts"]["qbase"]["bp"] + found["parts"]["qbase"]["lp"]
    assert moved == pytest.approx(100 * (pole.real - counted) / pole.real, abs=1e-7)
    assert found["damped"] == pytest.approx(found["shift"] - moved, abs=1e-12)
    assert found["shift"] < 0
    assert found["parts"]["qbase"]["c_bp"] == pytest.approx(delta_c, rel=1e-6)
    assert found["parts"]["qbase"]["g_bp"] == pytest.approx(conductance + 6e-7, rel=1e-6)
    for cell in split.CELLS:
        if cell != "qbase":
            assert abs(found["parts"][cell]["bp"]) + abs(found["parts"][cell]["lp"]) < 1e-9


@pytest.mark.parametrize("error, fails", [(1e-7, False), (1e-5, True)])
def test_split_of_a_lost_current_fails(error, fails):
    points, admittance, voltages, currents, counted, _ = case(-6e-16)
    currents["capacitors"] = currents["capacitors"] * (1 + error)
    if fails:
        with pytest.raises(SplitError, match="sum to"):
            split.split(points, admittance, voltages, currents, counted, STEP)
    else:
        split.split(points, admittance, voltages, currents, counted, STEP)


def test_split_needs_every_cell():
    points, admittance, voltages, currents, counted, _ = case(-6e-16)
    del currents["gm_in"]
    with pytest.raises(SplitError, match="needs"):
        split.split(points, admittance, voltages, currents, counted, STEP)


@pytest.mark.parametrize("near, far", [(1.001, 1.006), (0.999, 0.993)])
def test_root_nearest_the_middle_in_either_order(near, far):
    points = frequencies(F0)
    admittance = {cell: np.zeros((points.size, 2, 2), dtype=complex) for cell in split.CELLS}
    admittance["capacitors"][:, 0, 0] = points - far * F0
    admittance["capacitors"][:, 1, 1] = points - near * F0
    assert split.root(points, admittance).real == pytest.approx(near * F0, rel=1e-9)
    admittance["capacitors"][:, 0, 0] = points - near * F0
    admittance["capacitors"][:, 1, 1] = points - far * F0
    assert split.root(points, admittance).real == pytest.approx(near * F0, rel=1e-9)


def test_root_outside_the_points_fails():
    points = frequencies(F0)
    admittance = {cell: np.zeros((points.size, 2, 2), dtype=complex) for cell in split.CELLS}
    admittance["capacitors"][:, 0, 0] = points - 2 * F0
    admittance["capacitors"][:, 1, 1] = 1.0
    with pytest.raises(SplitError, match="no root"):
        split.root(points, admittance)


# AC files

def write_ac(path, points, currents, header=None):
    names = header or ["frequency"] + [name for name in split.port_columns() for _ in range(2)]
    rows = [" ".join(names)]
    for index, frequency in enumerate(points):
        values = [frequency]
        for name in split.port_columns():
            value = currents.get(name, np.zeros(points.size))[index]
            values += [value.real, value.imag]
        rows.append(" ".join(f"{value:.15e}" for value in values))
    path.write_text("\n".join(rows) + "\n")


def test_admittance_from_the_two_runs(tmp_path):
    points = frequencies(F0)
    drive_bp = {"i(va_w1op)": np.full(points.size, -8e-5 + 0j), "i(va_w1on)": np.full(points.size, 0j)}
    drive_lp = {"i(va_w2op)": np.full(points.size, 4e-5 + 0j), "i(va_w2on)": np.full(points.size, -4e-5 + 0j)}
    write_ac(tmp_path / "bp.dat", points, drive_bp)
    write_ac(tmp_path / "lp.dat", points, drive_lp)
    frequency, bp = split.read_ac(tmp_path / "bp.dat")
    _, lp = split.read_ac(tmp_path / "lp.dat")
    found = split.admittances(frequency, {"bp": bp, "lp": lp})
    # gm_w1's output is on LP and gm_w2's on BP
    assert found["gm_w1"][0] == pytest.approx(np.array([[0, 0], [-8e-5, 0]]))
    assert found["gm_w2"][0] == pytest.approx(np.array([[0, 8e-5], [0, 0]]))


def test_a_garbled_ac_file_fails(tmp_path):
    points = frequencies(F0)
    write_ac(tmp_path / "bp.dat", points, {}, header=["frequency"] + split.port_columns())
    with pytest.raises(SplitError, match="header"):
        split.read_ac(tmp_path / "bp.dat")
    with pytest.raises(SplitError, match="cannot read"):
        split.read_ac(tmp_path / "missing.dat")


def test_the_command_refuses_bad_workers(tmp_path):
    assert split.main(["--workers", "3", "--runs", str(tmp_path)]) == 2
    assert not (tmp_path / "summary.txt").exists()


RAW = """Title: * op
Plotname: Operating Point
No. Variables: 4
No. Points: 1
Variables:
\t0\tv(bpp)\tvoltage
\t1\tv(xw1.ta)\tvoltage
\t2\tv(m.xw1.xmba.msky130_fd_pr__nfet_01v8#body)\tvoltage
\t3\ti(vdd)\tcurrent
Values:
 0\t9.183984662284403e-01
\t2.986e-01
\t1.2e-01
\t-4.35e-05
"""


def test_nodeset_from_an_operating_point(tmp_path):
    path = tmp_path / "op.raw"
    path.write_text(RAW)
    values = split.read_raw(path)
    assert values["v(xw1.ta)"] == pytest.approx(0.2986)
    assert split.nodeset(values).splitlines() == [".nodeset v(bpp)=9.183984662284e-01",
                                                  ".nodeset v(xw1.ta)=2.986000000000e-01"]


@pytest.mark.parametrize("garble", ["short", "word", "missing"])
def test_a_garbled_raw_file_fails(tmp_path, garble):
    path = tmp_path / "op.raw"
    if garble == "short":
        path.write_text(RAW.rsplit("\n", 2)[0] + "\n")
    elif garble == "word":
        path.write_text(RAW.replace("2.986e-01", "2.986x-01"))
    if garble != "missing":
        with pytest.raises(SplitError):
            split.read_raw(path)
    else:
        with pytest.raises(SplitError, match="cannot read"):
            split.read_raw(path)
