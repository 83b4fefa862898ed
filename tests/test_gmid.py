import math
import re
import shutil

import numpy as np
import pytest

from sulqa import corners, design, netlist, pdk, spice
from sulqa.analysis import gmid, tables
from sulqa.analysis.tables import TableError

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
VACUUM = 8.8541878128e-12


@pytest.fixture(scope="module")
def sizes():
    return design.load()


@pytest.fixture(scope="module")
def data(sizes):
    return gmid.load(sizes)


@pytest.fixture
def copied(tmp_path):
    folder = tmp_path / "tables"
    folder.mkdir()
    for name in gmid.FILES.values():
        shutil.copy(tables.FOLDER / name, folder / name)
    return folder


def copy_sizes(sizes):
    copied = {name: {entry: dict(size) for entry, size in table.items()} for name, table in sizes.items()
              if name not in ("bias", "control")}
    copied["bias"] = dict(sizes["bias"])
    copied["control"] = dict(sizes["control"])
    return copied


def thermal_voltage(data, corner):
    return BOLTZMANN * (data.corners[corner]["temp"] + 273.15) / CHARGE


def kit_file(*parts):
    return pdk.pdk_root().joinpath("libs.tech", *parts)


# second calculations

# Greatest slope factor n at the lowest row. The kit's pfet swings up to 115 mV a decade there at
# -40 C (n near 2.5, and the slope of ln(id) in its raw sweep agrees), so its bound is wider.
SLOPE_FACTOR = {"nfet_01v8": 1.7, "pfet_01v8": 2.6}


def test_weak_inversion_slope_factor(data):
    for key, curve in data.curves.items():
        assert np.all(curve["gm_id"] * thermal_voltage(data, key[0]) < 1.0), key
        factor = 1 / (curve["gm_id"][0] * thermal_voltage(data, key[0]))
        assert 1.0 < factor < SLOPE_FACTOR[key[1]], key


def test_gm_id_matches_the_slope_of_log_current(data):
    # vgs across two rows is the integral of 1/gm_id over ln(id), by Simpson's rule
    step = math.log(10) / gmid.PER_DECADE
    for key, curve in data.curves.items():
        inverse = 1 / curve["gm_id"]
        integral = step / 3 * (inverse[:-2] + 4 * inverse[1:-1] + inverse[2:])
        rise = curve["vgs"][2:] - curve["vgs"][:-2]
        assert np.all(np.abs(integral / rise - 1) < 0.02), key


# Below 1e-7 A/um the kit's pfet gm/ID wanders by a few percent at 27 C and below before it falls
# (up to 1.8 % a row and 5.4 % over the lowest row, at -40 C).
WANDER = 1e-7


def test_gm_id_falls_as_density_rises(data):
    for key, curve in data.curves.items():
        falling = curve["gm_id"]
        assert falling[0] > 1.5 * falling[-1], key
        if key[1] == "pfet_01v8":
            low = gmid.GRID[key[1]] < WANDER
            assert np.all(falling[low][1:] < 1.03 * falling[low][:-1]), key
            assert np.max(falling[low]) < 1.06 * falling[0], key
            falling = falling[np.flatnonzero(low)[-1]:]
        assert np.all(np.diff(falling) < 0), key


def test_ft_is_gm_over_cgg(sizes, data):
    for model in gmid.MODELS:
        rows = tables.read(tables.FOLDER / gmid.FILES[model], gmid.depends(model, sizes, data.corners),
                           gmid.GMID_COLUMNS)
        for row in rows:
            expected = row["gm_id"] * row["id_w"] / (2 * math.pi * row["cgg_w"])
            assert row["ft"] == pytest.approx(expected, rel=3e-4)


def test_device_at_a_grid_point_is_the_row(sizes, data):
    size = sizes["integrator"]["big"]
    curve = data.curves[("tt_27", "nfet_01v8", 4000, 500)]
    current = gmid.GRID["nfet_01v8"][3] * size["w"]
    figures = gmid.device(data, "tt_27", "nfet_01v8", size, current)
    assert figures["gm_id"] == pytest.approx(curve["gm_id"][3], rel=1e-9)
    assert figures["gm"] == pytest.approx(curve["gm_id"][3] * current, rel=1e-9)
    assert figures["cgg"] == pytest.approx(curve["cgg_w"][3] * size["w"], rel=1e-9)
    assert figures["vgs"] == pytest.approx(curve["vgs"][3], rel=1e-9)


CHECK = """\
* integrator.big held at {{ current }} A by a gate servo, and a copy at the same gate for the AC gate current
.lib {{ models }} tt
.temp 27
VREF REF 0 {{ vds }}
IB 0 DS {{ current }}
ES GS 0 DS REF 1e4
XS DS GS 0 0 sky130_fd_pr__nfet_01v8 W={{ size.w }} L={{ size.l }} nf={{ size.fingers }}
EC GX 0 GS 0 1
VAC GC GX DC 0 AC 1
VDC DC 0 {{ vds }}
XC DC GC 0 0 sky130_fd_pr__nfet_01v8 W={{ size.w }} L={{ size.l }} nf={{ size.fingers }}
.control
op
let gm = @m.xc.msky130_fd_pr__nfet_01v8[gm]
let id = @m.xc.msky130_fd_pr__nfet_01v8[id]
print gm id
ac lin 1 {{ frequency }} {{ frequency }}
let cgg = -imag(i(VAC))/(2*pi*{{ frequency }})
print cgg
.endc
.end
"""


def test_multi_finger_device_against_ngspice(sizes, data, tmp_path):
    # big device's share of its pair's tail
    size, small = sizes["integrator"]["big"], sizes["integrator"]["small"]
    current = sizes["bias"]["integrator"] * 1e-6 * size["w"] / (size["w"] + small["w"])
    deck = netlist.environment().from_string(CHECK).render(
        models=spice.models(), current=current, vds=gmid.VDS_N, size=size, frequency=gmid.FREQUENCY)
    measured = spice.figures(spice.run(deck, tmp_path, "check"), ["gm", "id", "cgg"])
    assert measured["id"] == pytest.approx(current, rel=1e-3)

    # Held to 0.2 % so that the test also sees the eight fingers binned by their own width, as the
    # one-finger sweep is. Binned by the whole width they differ by about 0.5 %.
    figures = gmid.device(data, "tt_27", "nfet_01v8", size, current)
    assert figures["gm"] == pytest.approx(measured["gm"], rel=0.002)
    assert figures["cgg"] == pytest.approx(measured["cgg"], rel=0.002)


def nfet_oxide():
    """toxe and epsrox of every nfet_01v8 bin in the kit's FET models."""
    text = kit_file("combined", "continuous", "models_fet.spice").read_text()
    cards = [card for card in text.split("\n.model ") if card.startswith("nshort_model.")]
    thickness = {float(value) for card in cards for value in re.findall(r"\btoxe\s*=\s*(\S+)", card)}
    permittivity = {float(value) for card in cards for value in re.findall(r"\bepsrox\s*=\s*(\S+)", card)}
    assert cards and len(thickness) == 1 and len(permittivity) == 1
    return thickness.pop(), permittivity.pop()


def test_moscap_against_oxide(sizes, data):
    thickness, permittivity = nfet_oxide()
    cap = sizes["funit"]["cap"]
    oxide = permittivity * VACUUM / thickness * cap["w"] * cap["l"] * 1e-12
    for corner in data.corners:
        states = gmid.moscap(data, corner)
        assert states["on"] > states["off"] > 0, corner
        assert states["on"] == pytest.approx(oxide, rel=0.30), corner


def test_mim_against_area_and_perimeter(sizes, data):
    text = kit_file("ngspice", "r+c", "res_typical__cap_typical__lin.spice").read_text()
    area = float(re.search(r"\bcamimc\s*=\s*(\S+)", text).group(1))
    perimeter = float(re.search(r"\bcpmimc\s*=\s*(\S+)", text).group(1))
    found = gmid.mim(data)
    assert set(found) == {"bp", "lp"}
    for part, values in found.items():
        width, length, count = gmid.plates(sizes["mim"][part])
        expected = count * (area * width * length + perimeter * 2 * (width + length))
        assert values["c_f"] == pytest.approx(expected, rel=0.15), part
        assert values["c_bottom"] == 0.0


# reader errors

@pytest.mark.parametrize("part, device, model", [
    ("integrator", "big", "nfet_01v8"),
    ("integrator", "load", "pfet_01v8"),
])
def test_density_just_past_each_end_raises(sizes, data, part, device, model):
    size = sizes[part][device]
    grid = gmid.GRID[model]
    low, high = grid[0] * size["w"], grid[-1] * size["w"]
    gmid.device(data, "tt_27", model, size, low)
    gmid.device(data, "tt_27", model, size, high)
    with pytest.raises(gmid.GmidError, match=f"off the {model} grid"):
        gmid.device(data, "tt_27", model, size, low * (1 - 1e-4))
    with pytest.raises(gmid.GmidError, match=f"off the {model} grid"):
        gmid.device(data, "tt_27", model, size, high * (1 + 1e-4))


def test_grids_of_each_model():
    for model, (low, high) in [("nfet_01v8", (1e-9, 1e-5)), ("pfet_01v8", (1e-9, 10**-5.5))]:
        grid = gmid.GRID[model]
        assert grid[0] == pytest.approx(low, rel=1e-12) and grid[-1] == pytest.approx(high, rel=1e-12)
        assert np.allclose(np.diff(np.log10(grid)), 1 / gmid.PER_DECADE)


@pytest.mark.parametrize("current", [0.0, -1e-6, math.nan, "2.5u"])
def test_bad_current_raises(sizes, data, current):
    with pytest.raises(gmid.GmidError, match="positive number of A"):
        gmid.device(data, "tt_27", "nfet_01v8", sizes["integrator"]["big"], current)


def test_unknown_corner_raises(sizes, data):
    with pytest.raises(corners.CornerError, match="unknown corner tt_99"):
        gmid.device(data, "tt_99", "nfet_01v8", sizes["integrator"]["big"], 2.5e-6)
    with pytest.raises(corners.CornerError, match="unknown corner nokit_27"):
        gmid.moscap(data, "nokit_27")


@pytest.mark.parametrize("part, device, model", [
    ("qunit", "switch", "nfet_01v8"),
    ("qunit", "source_switch", "pfet_01v8"),
    ("funit", "cap", "nfet_01v8"),
])
def test_switches_and_the_moscap_are_left_out(sizes, data, part, device, model):
    name = f"{part}.{device}"
    entry = sizes[part][device]
    geometry = (pdk.to_nm(entry["w"]) // entry["fingers"], pdk.to_nm(entry["l"]))
    assert name in design.NOT_SWEPT
    for corner in data.corners:
        assert (corner, model) + geometry not in data.curves
    assert [model, geometry[0] / 1000, geometry[1] / 1000] not in gmid.depends(model, sizes, data.corners)["geometries"]
    with pytest.raises(gmid.GmidError, match=rf"no gm/ID table for {re.escape(name)} \({model} "
                                             rf"{geometry[0] / 1000:g}/{geometry[1] / 1000:g} um a finger\)"):
        gmid.device(data, "tt_27", model, sizes[part][device], 1e-8)


def test_left_out_geometry_shared_with_a_swept_device_stays(sizes):
    changed = copy_sizes(sizes)
    changed["qunit"]["switch"] = dict(changed["qunit"]["pair"])
    assert ("nfet_01v8", 420, 250) not in gmid.left_out(changed)
    assert ["nfet_01v8", 0.42, 0.25] in gmid.geometries(changed, "nfet_01v8")


def test_geometry_not_in_the_table_raises(data):
    with pytest.raises(TableError, match="run make tables"):
        gmid.device(data, "tt_27", "nfet_01v8", {"w": 3.0, "l": 0.5, "fingers": 1}, 1e-7)
    with pytest.raises(gmid.GmidError, match="no gm/ID table for cap_mim_m3_1"):
        gmid.device(data, "tt_27", "cap_mim_m3_1", {"w": 4.0, "l": 0.5, "fingers": 1}, 1e-7)


def test_garbled_number_is_refused(sizes, copied):
    path = copied / gmid.FILES["nfet_01v8"]
    lines = path.read_text().splitlines()
    fields = lines[3].split(",")
    fields[6] = fields[6] + "x"
    lines[3] = ",".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(TableError, match="gm_id is not a number"):
        gmid.load(sizes, copied)


def test_missing_row_is_refused(sizes, copied):
    path = copied / gmid.FILES["pfet_01v8"]
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(TableError, match="not on the grid"):
        gmid.load(sizes, copied)


@pytest.mark.parametrize("name", list(gmid.FILES.values()))
def test_missing_table_is_refused(sizes, copied, name):
    (copied / name).unlink()
    with pytest.raises(TableError, match="cannot read table"):
        gmid.load(sizes, copied)


@pytest.mark.parametrize("part, device, key, value", [
    ("integrator", "big", "l", 1.0),
    ("input", "load", "l", 6.0),
    ("funit", "cap", "w", 1.5),
    ("mim", "lp", "l", 12.0),
])
def test_table_from_other_sizes_is_refused(sizes, part, device, key, value):
    changed = copy_sizes(sizes)
    changed[part][device][key] = value
    with pytest.raises(TableError, match="other sizes or settings; run make tables"):
        gmid.load(changed)


def limits_naming(tmp_path, kit):
    text = corners.LIMITS.read_text()
    path = tmp_path / "limits.toml"
    path.write_text(re.sub(r'(?m)^kit = .*$', f'kit = "{kit}"', text))
    return path


def test_corner_file_naming_nokit_is_refused(sizes, tmp_path):
    with pytest.raises(corners.CornerError, match="names kit 'nokit'"):
        gmid.load(sizes, limits=limits_naming(tmp_path, "nokit"))


# generator

def wrdata(path, device, rows):
    names = ["v-sweep"] + [gmid.vector(device, parameter) for parameter in gmid.PARAMETERS]
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def exponential(start, slope=0.04, width=1.0, vdd=1.8):
    """A device whose current rises as exp(vgs/slope) from start A/um at VGS = 0."""
    gate = np.linspace(0.0, vdd, gmid.sweep_points(vdd))
    current = start * width * np.exp(gate / slope)
    values = {name: np.full_like(gate, 1e-15) for name in gmid.PARAMETERS}
    values.update(id=current, gm=current / slope, gds=current / 10, vdsat=np.full_like(gate, 0.05),
                  cgg=np.full_like(gate, 2e-15), cgd=np.full_like(gate, -1e-17), cbd=np.full_like(gate, -1e-18),
                  cgso=np.full_like(gate, 3e-16), cgdo=np.full_like(gate, 3e-16), cgbo=np.zeros_like(gate),
                  capbd=np.full_like(gate, 5e-16))
    return gate, values


def test_resample_of_an_exponential_device():
    grid = gmid.GRID["nfet_01v8"]
    gate, values = exponential(1e-12, width=2.0)
    curve = gmid.resample(gate, values, 2.0, grid, "test device")
    assert np.allclose(curve["gm_id"], 25.0, rtol=1e-9)
    assert np.allclose(curve["vgs"], 0.04 * np.log(grid / 1e-12), atol=1e-6)
    assert np.allclose(curve["cgg_w"], 2.6e-15 / 2.0, rtol=1e-9)
    assert np.allclose(curve["cgd_w"], 3.1e-16 / 2.0, rtol=1e-9)
    assert np.allclose(curve["cdb_w"], 5.01e-16 / 2.0, rtol=1e-9)
    assert np.allclose(curve["ft"], 25.0 * grid / (2 * math.pi * 1.3e-15), rtol=1e-9)


@pytest.mark.parametrize("model", gmid.MODELS)
def test_sweep_that_misses_the_grid_is_refused(model):
    grid = gmid.GRID[model]

    # just under the grid's bottom at VGS = 0 is fine, just over is not
    gate, values = exponential(grid[0] * 0.999)
    gmid.resample(gate, values, 1.0, grid, "low enough")
    gate, values = exponential(grid[0] * 1.001)
    with pytest.raises(gmid.GmidError, match="does not cover the grid"):
        gmid.resample(gate, values, 1.0, grid, "too leaky")

    # the top end: a slope that reaches just past, or just short of, the grid's top at VDD
    reach = math.log(grid[-1] / 1e-12)
    gate, values = exponential(1e-12, slope=1.8 / (reach + 1e-3))
    gmid.resample(gate, values, 1.0, grid, "strong enough")
    gate, values = exponential(1e-12, slope=1.8 / (reach - 1e-3))
    with pytest.raises(gmid.GmidError, match="does not cover the grid"):
        gmid.resample(gate, values, 1.0, grid, "too weak")


def test_current_that_falls_is_refused():
    gate, values = exponential(1e-12)
    values["id"] = values["id"].copy()
    values["id"][500] = values["id"][498]
    with pytest.raises(gmid.GmidError, match="does not rise steadily"):
        gmid.resample(gate, values, 1.0, gmid.GRID["nfet_01v8"], "kinked")


def test_negative_gm_is_refused():
    gate, values = exponential(1e-12)
    values["gm"] = -values["gm"]
    with pytest.raises(gmid.GmidError, match="gm is not positive"):
        gmid.resample(gate, values, 1.0, gmid.GRID["nfet_01v8"], "swapped")


DEVICE = {"name": "n0", "model": "nfet_01v8"}


def sweep_rows():
    gate, values = exponential(1e-12)
    return np.column_stack([gate] + [values[name] for name in gmid.PARAMETERS])


def test_sweep_file_reads_back(tmp_path):
    rows = sweep_rows()
    wrdata(tmp_path / "n0.dat", DEVICE, rows)
    gate, values = gmid.read_sweep(tmp_path / "n0.dat", DEVICE, 1.8)
    assert np.allclose(values["gm"], rows[:, 2], rtol=1e-11)


def test_garbled_sweep_file_is_refused(tmp_path):
    path = tmp_path / "n0.dat"
    wrdata(path, DEVICE, sweep_rows())
    lines = path.read_text().splitlines()

    path.write_text("\n".join(lines[:2] + ["0.002 nan-ish"] + lines[3:]) + "\n")
    with pytest.raises(gmid.GmidError, match="not a number"):
        gmid.read_sweep(path, DEVICE, 1.8)

    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(gmid.GmidError, match="1800 rows, expected 1801"):
        gmid.read_sweep(path, DEVICE, 1.8)

    path.write_text("\n".join([lines[0].replace("[gds]", "[gbs]")] + lines[1:]) + "\n")
    with pytest.raises(gmid.GmidError, match="header"):
        gmid.read_sweep(path, DEVICE, 1.8)

    with pytest.raises(gmid.GmidError, match="cannot read sweep"):
        gmid.read_sweep(tmp_path / "none.dat", DEVICE, 1.8)


def run_cli(tmp_path, *arguments):
    out = tmp_path / "out"
    code = gmid.main(["--runs", str(tmp_path / "runs"), "--out", str(out), *arguments])
    return code, out


def assert_no_table(out):
    assert not out.exists() or not list(out.iterdir())


def test_cli_unknown_corner(tmp_path, capsys):
    code, out = run_cli(tmp_path, "--corners", "tt_27", "tt_99")
    assert code == 2
    assert "unknown corner tt_99" in capsys.readouterr().err
    assert_no_table(out)


def test_cli_missing_and_garbled_sizes(tmp_path, capsys):
    code, out = run_cli(tmp_path, "--sizes", str(tmp_path / "none.toml"))
    assert code == 2 and "cannot read sizing file" in capsys.readouterr().err
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[qunit\npair = 1\n")
    code, out = run_cli(tmp_path, "--sizes", str(garbled))
    assert code == 2 and "is not TOML" in capsys.readouterr().err
    assert_no_table(out)


def test_cli_without_the_kit(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    code, out = run_cli(tmp_path, "--corners", "tt_27")
    assert code == 2
    assert "no sky130A under PDK_ROOT" in capsys.readouterr().err
    assert_no_table(out)


def test_cli_corner_file_naming_nokit(tmp_path, capsys):
    code, out = run_cli(tmp_path, "--limits", str(limits_naming(tmp_path, "nokit")))
    assert code == 2
    assert "names kit 'nokit'" in capsys.readouterr().err
    assert_no_table(out)


def test_cli_refuses_no_workers(tmp_path, capsys):
    code, out = run_cli(tmp_path, "--workers", "0")
    assert code == 2 and "--workers must be at least 1" in capsys.readouterr().err


def test_cli_ngspice_failure_writes_nothing(tmp_path, capsys, monkeypatch):
    def fails(deck, folder, name, timeout=None):
        raise spice.SpiceError(f"ngspice exited with 1 on {folder}/{name}.sp")

    monkeypatch.setattr(spice, "run", fails)
    code, out = run_cli(tmp_path, "--corners", "tt_27", "--workers", "1")
    assert code == 2
    assert "ngspice exited with 1" in capsys.readouterr().err
    assert_no_table(out)


def test_cli_one_failed_corner_writes_nothing(tmp_path, capsys, monkeypatch, sizes, data):
    # the first corner and the MIM come back whole, the second fails
    def corner(name, entry, sizes, runs, models):
        if name == "ss_27":
            raise spice.SpiceError("ngspice reported an error on ss_27")
        curves = {(model, width, length): {**data.curves[("tt_27", model) + gmid.key_nm(width, length)],
                                           "ft": np.ones(len(gmid.GRID[model]))}
                  for model, width, length in gmid.swept(sizes)}
        return curves, gmid.moscap(data, "tt_27")

    monkeypatch.setattr(gmid, "run_corner", corner)
    monkeypatch.setattr(gmid, "run_mim", lambda *arguments: gmid.mim(data))
    code, out = run_cli(tmp_path, "--corners", "tt_27", "ss_27", "--workers", "1")
    assert code == 2
    assert "error on ss_27" in capsys.readouterr().err
    assert_no_table(out)

    code, out = run_cli(tmp_path, "--corners", "tt_27", "--workers", "1")
    assert code == 0
    assert sorted(path.name for path in out.iterdir()) == sorted(gmid.FILES.values())


def test_one_corner_reproduces_the_committed_tables(sizes, data, tmp_path):
    """A fresh sweep at tt_27 gives the committed rows, so the tables belong to the generator."""
    code, out = run_cli(tmp_path, "--corners", "tt_27")
    assert code == 0
    chosen = corners.pick(corners.load(), ["tt_27"])
    for model in gmid.MODELS:
        fresh = tables.read(out / gmid.FILES[model], gmid.depends(model, sizes, chosen), gmid.GMID_COLUMNS)
        for row in fresh:
            key = (row["corner"], model) + gmid.key_nm(row["w"], row["l"])
            index = int(np.argmin(np.abs(gmid.GRID[model] / row["id_w"] - 1)))
            for column in gmid.CURVES:
                assert row[column] == pytest.approx(data.curves[key][column][index], rel=1e-4), (key, column)
    fresh = tables.read(out / gmid.FILES["moscap"], gmid.depends("moscap", sizes, chosen), gmid.MOSCAP_COLUMNS)
    committed = gmid.moscap(data, "tt_27")
    for row in fresh:
        assert row["c"] == pytest.approx(committed[row["device"]], rel=1e-4)
