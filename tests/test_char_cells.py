import math
import numpy as np
import pytest

from sulqa import cells, corners, design, spice
from sulqa.analysis import tables
from sulqa.analysis.tables import TableError
from sulqa.char import cells as char
from sulqa.char.cells import CharError


@pytest.fixture(scope="module")
def sizes():
    return design.load()


@pytest.fixture(scope="module")
def library(sizes):
    return cells.library(sizes)


# a loop of one driver and one load at the break, with known loop gain

def network(frequency, dc_gain=200.0, pole=1e5, second=2e7):
    """Admittances of the diode side (a) and the load side (b) and the driver's transadmittance (g).

    The loop gain -g/(a + b) is dc_gain over poles at 2 pole and second, in Hz.
    """
    s = 2j * math.pi * np.asarray(frequency)
    a = 1e-6 * np.ones_like(s)
    b = 1e-6 * (1 + s / (2 * math.pi * pole))
    # the driver pulls current out of the diode side as the load side rises: negative feedback
    g = -dc_gain * 2e-6 / (1 + s / (2 * math.pi * second))
    return a, b, g


def injections(a, b, g):
    """v(x) and v(y) of the voltage run and i(vbreak) of the current run."""
    voltage_y = a / (a + b - g)
    voltage_x = voltage_y - 1
    into_load = b / (a + b - g)
    return voltage_x, voltage_y, -into_load


FREQUENCY = np.logspace(1, 10, 91)


def test_loop_gain_of_a_one_way_loop():
    a, b, g = network(FREQUENCY)
    expected = -g / (a + b)
    found = char.loop_gain(*injections(a, b, g))
    assert np.allclose(found, expected, rtol=1e-9)


def test_loop_gain_with_gates_that_draw_nothing_is_the_voltage_ratio():
    found = char.loop_gain([-5.0], [0.5], [0.0])
    assert found[0] == pytest.approx(10.0)


def two_poles(frequency, dc_gain, first, second):
    s = 1j * np.asarray(frequency)
    return dc_gain / ((1 + s / first) * (1 + s / second))


def test_margins_of_two_poles():
    gain = two_poles(FREQUENCY, 1000.0, 1e3, 1e6)
    found = char.margins(FREQUENCY, gain)
    # unity where 1000 / (w/1e3 * sqrt(1 + (w/1e6)^2)) = 1
    omega = 1e6 * math.sqrt((math.sqrt(5) - 1) / 2)
    assert found["loop_gain"] == pytest.approx(1000.0, rel=1e-3)
    assert found["unity"] == pytest.approx(omega, rel=0.02)
    assert found["phase_margin"] == pytest.approx(180 - 90 - math.degrees(math.atan(omega / 1e6)), abs=0.5)


def test_margins_take_the_least_over_every_crossing():
    gain = two_poles(FREQUENCY, 1000.0, 1e3, 1e6)
    # a bump back over unity further up, where the phase is worse
    bump = np.where((FREQUENCY > 3e7) & (FREQUENCY < 1e8), 1e4, 1.0)
    found = char.margins(FREQUENCY, gain * bump)
    assert found["unity"] == pytest.approx(1e6 * math.sqrt((math.sqrt(5) - 1) / 2), rel=0.02)
    assert found["phase_margin"] < 5


def test_margins_fail_when_the_gain_never_falls_through_unity():
    gain = 1000.0 / (1 + 1j * FREQUENCY / 1e12)
    with pytest.raises(CharError, match="undecided"):
        char.margins(FREQUENCY, gain)


def test_margins_fail_when_the_gain_starts_under_unity():
    with pytest.raises(CharError, match="undecided"):
        char.margins(FREQUENCY, two_poles(FREQUENCY, 0.5, 1e3, 1e6))


def test_margins_fail_on_positive_feedback():
    with pytest.raises(CharError, match="not negative feedback"):
        char.margins(FREQUENCY, -two_poles(FREQUENCY, 1000.0, 1e3, 1e6))


@pytest.mark.parametrize("frequency, gain", [
    (FREQUENCY[:5], np.ones(5)),
    (FREQUENCY[::-1], two_poles(FREQUENCY, 1000.0, 1e3, 1e6)),
    (FREQUENCY, np.where(FREQUENCY > 1e5, np.nan, 1.0)),
])
def test_margins_refuse_bad_sweeps(frequency, gain):
    with pytest.raises(CharError):
        char.margins(frequency, gain)


# wrdata files of the loop runs

def write_columns(path, names, frequency, columns):
    header = ["frequency"] + [name for name in names for _ in range(2)]
    lines = [" ".join(header)]
    for k, value in enumerate(frequency):
        fields = [value] + [part for column in columns for part in (column[k].real, column[k].imag)]
        lines.append(" ".join(f"{field:.10e}" for field in fields))
    path.write_text("\n".join(lines) + "\n")


def write_loop(folder, node, a, b, g):
    voltage_x, voltage_y, current = injections(a, b, g)
    line = f"CMC_{node.upper()}"
    write_columns(folder / f"{node}_voltage.dat", [f"v({line})", f"v({line}_LOAD)"], FREQUENCY,
                  [voltage_x, voltage_y])
    write_columns(folder / f"{node}_current.dat", [f"i(vbreak_{node})"], FREQUENCY, [current])


def test_node_loop_from_files(tmp_path):
    a, b, g = network(FREQUENCY)
    write_loop(tmp_path, "bp", a, b, g)
    found = char.node_loop(tmp_path, "bp")
    expected = char.margins(FREQUENCY, -g / (a + b))
    assert found["phase_margin"] == pytest.approx(expected["phase_margin"], rel=1e-6)
    assert found["loop_gain"] == pytest.approx(200.0, rel=1e-3)
    assert 0 < found["phase_margin"] < 180


def test_node_loop_fails_on_a_missing_file(tmp_path):
    a, b, g = network(FREQUENCY)
    write_loop(tmp_path, "bp", a, b, g)
    (tmp_path / "bp_current.dat").unlink()
    with pytest.raises(CharError, match="cannot read"):
        char.node_loop(tmp_path, "bp")


def test_node_loop_fails_on_a_garbled_value(tmp_path):
    a, b, g = network(FREQUENCY)
    write_loop(tmp_path, "lp", a, b, g)
    path = tmp_path / "lp_voltage.dat"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(CharError, match="not a number"):
        char.node_loop(tmp_path, "lp")


def test_node_loop_fails_on_another_header(tmp_path):
    a, b, g = network(FREQUENCY)
    write_loop(tmp_path, "lp", a, b, g)
    path = tmp_path / "lp_current.dat"
    path.write_text(path.read_text().replace("i(vbreak_lp)", "i(vbreak_bp)"))
    with pytest.raises(CharError, match="header"):
        char.node_loop(tmp_path, "lp")


def test_node_loop_fails_when_the_runs_disagree_in_frequency(tmp_path):
    a, b, g = network(FREQUENCY)
    write_loop(tmp_path, "bp", a, b, g)
    voltage_x, voltage_y, current = injections(a, b, g)
    write_columns(tmp_path / "bp_current.dat", ["i(vbreak_bp)"], FREQUENCY * 1.1, [current])
    with pytest.raises(CharError, match="different frequencies"):
        char.node_loop(tmp_path, "bp")


def test_node_loop_fails_when_undecided(tmp_path):
    a, b, g = network(FREQUENCY, dc_gain=0.5)
    write_loop(tmp_path, "bp", a, b, g)
    with pytest.raises(CharError, match="bp loop: .*undecided"):
        char.node_loop(tmp_path, "bp")


# transconductor log

def ota_log(**changes):
    values = {}
    for entry in char.PARTS.values():
        for figure, value in zip(char.OTA_FIGURES, (7.6e-5, -1e-4, 7.6e-5, -0.7, 6.6e-7, 6.6e-7)):
            values[f"{entry['name']}_{figure}"] = f"{value:.10e}"
    values.update(changes)
    return "vcm = 9.0e-01\n" + "".join(f"{name} = {value}\n" for name, value in values.items() if value is not None)


def test_ota_figures_from_a_log():
    found = char.read_ota(ota_log(gm_q_gm_low="3.4e-05", gm_in_gout_rf="1.64e-07"))
    assert found["loss"]["gm_low"] == pytest.approx(3.4e-5)
    assert found["input"]["gout_rf"] == pytest.approx(1.64e-7)
    assert found["integrator"]["phase_rf"] == pytest.approx(-0.7)


def test_ota_fails_on_a_missing_figure():
    with pytest.raises(spice.SpiceError, match="no gm_w1_gout_low"):
        char.read_ota(ota_log(gm_w1_gout_low=None))


def test_ota_fails_on_a_garbled_figure():
    with pytest.raises(spice.SpiceError, match="not a number"):
        char.read_ota(ota_log(gm_in_gm_rf="5.9e-0x"))


def test_ota_fails_without_transconductance():
    with pytest.raises(CharError, match="gm_q has no transconductance"):
        char.read_ota(ota_log(gm_q_gm_low="0.0"))


# devices and probes

def test_devices_leave_out_dummies_and_mark_diodes(library):
    found = char.devices(library, "cmfb")
    names = [device for device, *_ in found]
    assert {"Mpa", "Mpb", "Mtp", "Mna", "Mnb", "Mtn", "Md"} <= set(names)
    assert not [name for name in names if name.endswith(("_da", "_db", "_ds", "_dd"))]
    roles = {device: char.role("cmfb_bp", device, drain, gate) for device, _, drain, gate, _ in found}
    assert roles["Md"] == "diode"
    assert roles["Mtp"] == "saturated"


def test_devices_of_an_unknown_subcircuit_fail(library):
    with pytest.raises(CharError, match="no subcircuit"):
        char.devices(library, "nocell")


def test_devices_fail_on_a_short_line():
    with pytest.raises(CharError, match="cannot read"):
        char.devices(".subckt broken A B\nXM1 A B\n.ends\n", "broken")


def test_probes_cover_every_cell(library):
    found = char.probes(library)
    for cell in char.INSTANCES:
        assert any(probe["cell"] == cell and probe["role"] == "saturated" for probe in found), cell
    roles = {(probe["cell"], probe["device"]): probe["role"] for probe in found}
    assert roles[("qunit", "Msw")] == "switch"
    assert roles[("bias", "Mref")] == "diode"
    assert roles[("bias", "Mleg_NB")] == "saturated"
    assert roles[("gm_w1", "Mcp")] == "saturated"
    assert len({probe["name"] for probe in found}) == len(found)


def test_cases_put_the_f_bank_on_with_the_tap_low():
    found = {case["name"]: case for case in (char.case(bank, code, 1.8, 4) for bank, code in char.CASES)}
    assert sorted(found) == ["off_f0", "off_f127", "q20_f0", "q20_f127"]
    assert found["off_f127"]["tap"] == 0.0
    assert found["q20_f0"]["tap"] == 1.8
    assert found["q20_f0"]["units"] == 4
    assert found["off_f0"]["units"] == 0


def test_unknown_bank_case_is_refused():
    with pytest.raises(CharError, match="no Q-bank case"):
        char.case("all", 0, 1.8, 31)


# worst picks

def device(margin, name="Mtp", role="saturated", cell="cmfb_bp"):
    return {"cell": cell, "device": name, "role": role, "vds": 0.3, "vdsat": 0.3 - margin, "margin": margin}


def test_least_margin_in_both_orders():
    low, high = device(0.04, "Mtp"), device(0.2, "Mpb")
    assert char.least([low, high])["device"] == "Mtp"
    assert char.least([high, low])["device"] == "Mtp"


def test_least_margin_skips_diodes_and_switches():
    found = char.least([device(-0.3, "Msw", "switch"), device(0.01, "Md", "diode"), device(0.2, "Mtp")])
    assert found["device"] == "Mtp"


def test_least_margin_fails_on_a_value_that_is_not_finite():
    with pytest.raises(CharError, match="no margin"):
        char.least([device(0.2), device(math.nan, "Mpb")])


def test_least_margin_fails_without_saturated_devices():
    with pytest.raises(CharError):
        char.least([device(0.1, "Md", "diode")])


def test_extreme_in_both_orders():
    rows = [{"corner": "ss_m40", "phase_margin": 58.0}, {"corner": "ff_125", "phase_margin": 75.0}]
    assert char.extreme(rows, "phase_margin")["corner"] == "ss_m40"
    assert char.extreme(rows[::-1], "phase_margin")["corner"] == "ss_m40"
    assert char.extreme(rows, "phase_margin", max)["corner"] == "ff_125"
    assert char.extreme(rows[::-1], "phase_margin", max)["corner"] == "ff_125"


def test_extreme_fails_on_a_value_that_is_not_finite():
    with pytest.raises(CharError, match="not finite"):
        char.extreme([{"corner": "tt_27", "unity": math.inf}], "unity")


def result(case, margins):
    return {"case": case, "devices": [device(margin, name) for name, margin in margins.items()]}


def test_headroom_rows_take_the_least_over_cases():
    off = {"name": "q0_f0", "units": 0, "f_code": 0}
    on = {"name": "q31_f127", "units": 31, "f_code": 127}
    for order in ((off, on), (on, off)):
        by_case = {case["name"]: result(case, {"Mtp": 0.09 if case is off else 0.05, "Mpb": 0.3})
                   for case in order}
        rows = char.headroom_rows({"tt_27": by_case}, ["cmfb_bp"])
        assert rows == [["tt_27", "cmfb_bp", "Mtp", 31, 127, 0.3, pytest.approx(0.25), pytest.approx(0.05)]]


def test_headroom_rows_fail_on_a_cell_without_devices():
    case = {"name": "q0_f0", "units": 0, "f_code": 0}
    with pytest.raises(CharError, match="no devices of qunit"):
        char.headroom_rows({"tt_27": {"q0_f0": result(case, {"Mtp": 0.1})}}, ["cmfb_bp", "qunit"])


# limits

def headroom_row(margin):
    return ["ss_m40", "cmfb_lp", "Mtp", 31, 127, 0.25, 0.25 - margin, margin]


def cmfb_row(cm=0.9, phase_margin=70.0):
    return ["ss_m40", "bp", 0, 0, cm, 10.0, 4e6, phase_margin]


@pytest.mark.parametrize("margin, missed", [(0.0499, 1), (0.0501, 0)])
def test_headroom_limit(margin, missed):
    found = char.failures([headroom_row(margin)], [])
    assert len(found) == missed
    if missed:
        assert "49.9 mV" in found[0]


@pytest.mark.parametrize("phase_margin, missed", [(59.9, 1), (60.1, 0)])
def test_phase_margin_limit(phase_margin, missed):
    assert len(char.failures([], [cmfb_row(phase_margin=phase_margin)])) == missed


@pytest.mark.parametrize("cm, missed", [(0.9501, 1), (0.8499, 1), (0.9499, 0), (0.8501, 0)])
def test_common_mode_limit(cm, missed):
    assert len(char.failures([], [cmfb_row(cm=cm)])) == missed


def test_values_that_are_not_numbers_fail_the_limits():
    assert char.failures([headroom_row(math.nan)], [cmfb_row(cm=math.nan, phase_margin=math.nan)]) != []
    assert len(char.failures([], [cmfb_row(cm=math.nan, phase_margin=math.nan)])) == 2


def test_bias_currents_need_their_case(sizes):
    with pytest.raises(CharError, match="no q20_f127 run"):
        char.current_rows({"tt_27": {"q0_f0": {"devices": []}}}, sizes)


def test_bias_currents_need_every_branch(sizes):
    with pytest.raises(CharError, match="no current of"):
        char.current_rows({"tt_27": {char.BIAS_CASE: {"devices": [{"name": "xbias_mmaster", "id": 1e-6}]}}}, sizes)


# tables

def write_tables(folder, sizes, every):
    made_from = char.depends(sizes, every)
    rows = {
        char.OTA: [[name, "integrator", 7.6e-5, 7.6e-5, -0.7, 6.6e-7, 6.6e-7] for name in every],
        char.HEADROOM: [[name, "cmfb_bp", "Mtp", 31, 127, 0.2, 0.16, 0.04] for name in every],
        char.CMFB: [[name, "bp", 0, 0, 0.902, 10.0, 4.4e6, 69.9] for name in every],
        char.CURRENTS: [[name, "NB", 2.2e-7, 5.5e-8, 4.0] for name in every],
    }
    columns = {char.OTA: char.OTA_COLUMNS, char.HEADROOM: char.HEADROOM_COLUMNS, char.CMFB: char.CMFB_COLUMNS,
               char.CURRENTS: char.CURRENTS_COLUMNS}
    for name, table in rows.items():
        tables.write(folder / name, char.GENERATOR, made_from, columns[name], table)


def test_tables_read_back(tmp_path, sizes):
    every = corners.load()
    write_tables(tmp_path, sizes, every)
    data = char.load(sizes, tmp_path)
    assert len(data[char.CMFB]) == len(every)
    assert (tmp_path / char.OTA).read_text().startswith(f"# generated by {char.GENERATOR}")


def test_a_missing_table_fails(tmp_path, sizes):
    write_tables(tmp_path, sizes, corners.load())
    (tmp_path / char.CMFB).unlink()
    with pytest.raises(TableError, match="cannot read"):
        char.load(sizes, tmp_path)


def test_a_table_short_of_a_corner_fails(tmp_path, sizes):
    every = corners.load()
    write_tables(tmp_path, sizes, every)
    lines = (tmp_path / char.HEADROOM).read_text().splitlines()
    (tmp_path / char.HEADROOM).write_text("\n".join(line for line in lines if not line.startswith("tt_27")) + "\n")
    with pytest.raises(TableError, match="no rows of tt_27"):
        char.load(sizes, tmp_path)


def test_tables_of_other_sizes_fail(tmp_path, sizes):
    write_tables(tmp_path, sizes, corners.load())
    other = {**sizes, "bias": {**sizes["bias"], "cmfb": sizes["bias"]["cmfb"] * 2}}
    with pytest.raises(TableError, match="other sizes"):
        char.load(other, tmp_path)


# command line

def test_a_missing_sizing_file_fails_and_keeps_the_tables(tmp_path, sizes):
    write_tables(tmp_path, sizes, corners.load())
    before = {name: (tmp_path / name).read_bytes() for name in (char.OTA, char.HEADROOM, char.CMFB, char.CURRENTS)}
    code = char.main(["--sizes", str(tmp_path / "missing.toml"), "--tables", str(tmp_path),
                      "--runs", str(tmp_path / "runs"), "--corners", "tt_27"])
    assert code == 2
    assert {name: (tmp_path / name).read_bytes() for name in before} == before


def test_an_unknown_corner_fails(tmp_path):
    assert char.main(["--corners", "nokit_27", "--tables", str(tmp_path), "--runs", str(tmp_path / "runs")]) == 2


def test_a_limits_file_of_another_kit_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('kit = "nokit"\n[[corner]]\nname = "tt_27"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n')
    assert char.main(["--limits", str(limits), "--tables", str(tmp_path), "--runs", str(tmp_path / "runs")]) == 2


def test_no_workers_fail(tmp_path):
    assert char.main(["--workers", "0", "--tables", str(tmp_path), "--runs", str(tmp_path / "runs")]) == 2


# one real run of the transconductor bench, about 15 s

def test_transconductor_bench_at_tt_27(tmp_path, sizes):
    found = char.run_otas(sizes, {"tt_27": corners.load()["tt_27"]}, tmp_path, workers=1)["tt_27"]
    for part, figures in found.items():
        assert figures["gm_low"] > 0, part
        assert 0 < figures["gout_low"] < figures["gm_low"] / 10, part
        assert abs(figures["phase_low"]) < 0.1, part


# biquad log

def biquad_log(probe_list, dm_bp="1e-12", **changes):
    values = {"vcm": "0.9", "cm_bp": "0.902", "cm_lp": "0.889", "dm_bp": dm_bp, "dm_lp": "-2e-12"}
    for probe in probe_list:
        values.update({f"{probe['name']}_vds": "-0.9", f"{probe['name']}_vdsat": "-0.3", f"{probe['name']}_id": "-1e-6"})
    values.update(changes)
    return "".join(f"{name} = {value}\n" for name, value in values.items() if value is not None)


@pytest.fixture
def loops(tmp_path):
    for node in char.NODES:
        write_loop(tmp_path, node, *network(FREQUENCY))
    return tmp_path


def test_biquad_figures_from_a_log(loops, library):
    probe_list = char.probes(library)[:3]
    found = char.read_biquad(biquad_log(probe_list), loops, char.case("q20", 127, 1.8, 4), probe_list)
    assert found["nodes"]["bp"]["cm"] == pytest.approx(0.902)
    assert found["nodes"]["lp"]["loop_gain"] == pytest.approx(200.0, rel=1e-3)
    assert [device["margin"] for device in found["devices"]] == [pytest.approx(0.6)] * 3


def test_biquad_fails_on_a_latched_op_point(loops, library):
    probe_list = char.probes(library)[:3]
    with pytest.raises(CharError, match="latched"):
        char.read_biquad(biquad_log(probe_list, dm_bp="-0.77"), loops, char.case("q20", 0, 1.8, 4), probe_list)


def test_biquad_fails_on_a_missing_device_figure(loops, library):
    probe_list = char.probes(library)[:3]
    text = biquad_log(probe_list, **{f"{probe_list[1]['name']}_vdsat": None})
    with pytest.raises(spice.SpiceError, match="no "):
        char.read_biquad(text, loops, char.case("off", 0, 1.8, 4), probe_list)


# the biquad deck's nodeset

def test_biquad_deck_sets_bp_and_lp_at_half_the_supply(tmp_path, sizes, monkeypatch):
    decks = []

    def run(deck, folder, name, timeout=None):
        decks.append(deck)
        raise spice.SpiceError("not run")

    monkeypatch.setattr(spice, "run", run)
    chosen = {"ss_m40": corners.load()["ss_m40"]}
    with pytest.raises(spice.SpiceError, match="ss_m40: cmfb_loop.sp.j2: not run"):
        char.run_biquad(sizes, chosen, tmp_path, 1, {"ss_m40": 10})
    lines = decks[0].splitlines()
    assert lines[0].startswith("* cmfb_loop:")
    assert lines[1:5] == [f".nodeset v({net})=0.9" for net in ("bpp", "bpn", "lpp", "lpn")]
    nets = {word.lower() for line in lines[5:] if line[:1] in "xX" for word in line.split()}
    assert {"bpp", "bpn", "lpp", "lpn"} <= nets
