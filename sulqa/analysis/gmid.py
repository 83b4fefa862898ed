"""Device tables for the hand analysis: gm/ID sweeps, the F-bank MOScap and the MIM plates."""

import argparse
import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import jinja2
import numpy as np
from scipy.interpolate import CubicSpline, PchipInterpolator

from sulqa import corners, design, netlist, pdk, spice
from sulqa.analysis import tables
from sulqa.analysis.tables import TableError

GENERATOR = "python3 -m sulqa.analysis.gmid"
RUNS = Path("build/run/gmid")
MODELS = ("nfet_01v8", "pfet_01v8")
FILES = {
    "nfet_01v8": "gmid_nfet.csv",
    "pfet_01v8": "gmid_pfet.csv",
    "moscap": "moscap.csv",
    "mim": "mim.csv",
}

# gate sweep, V
VDS_N = 0.5
VSD_P = 0.9
STEP = 1e-3

# Each finger owns half of a shared source or drain strip of the drawn width, um.
DIFFUSION = pdk.SD_WIDTH / 1000

# density grid of each model, decades of A/um
PER_DECADE = 4
ENDS = {"nfet_01v8": (-9.0, -5.0), "pfet_01v8": (-9.0, -5.5)}
GRID = {model: 10.0 ** (np.arange(round(low * PER_DECADE), round(high * PER_DECADE) + 1) / PER_DECADE)
        for model, (low, high) in ENDS.items()}

# op-point parameters saved along the sweep
PARAMETERS = ("id", "gm", "gds", "vdsat", "cgg", "cgd", "cbd", "cgso", "cgdo", "cgbo", "capbd")

FREQUENCY = 10.7e6
MOSCAP_GATE = 0.9
MIM_CORNER = "tt_27"

GMID_COLUMNS = ("corner", "model", "w", "l", "id_w", "vgs", "gm_id", "gds_id", "vdsat",
                "cgg_w", "cgd_w", "cdb_w", "ft")
CURVES = GMID_COLUMNS[5:12]
MOSCAP_COLUMNS = ("corner", "device", "c")
MIM_COLUMNS = ("part", "c_f", "c_bottom")
# columns that tell the rows of each table apart
GMID_KEY = GMID_COLUMNS[:5]
MOSCAP_KEY = ("corner", "device")
MIM_KEY = ("part",)
STATES = ("on", "off")


class GmidError(ValueError):
    pass


# settings each table is made from

def sweep_settings(model):
    return {"vds_n": VDS_N, "vsd_p": VSD_P, "step": STEP, "diffusion_um": DIFFUSION,
            "grid": [*ENDS[model], PER_DECADE]}


def swept(sizes):
    return design.transistors(sizes, design.NOT_SWEPT)


def geometries(sizes, model):
    return [[kind, width, length] for kind, width, length in swept(sizes) if kind == model]


def depends(table, sizes, selected):
    """The JSON-able settings of one table. selected maps corner names to their entries."""
    if table in MODELS:
        return {"geometries": geometries(sizes, table), "corners": selected, "bias": sweep_settings(table)}
    if table == "moscap":
        return {"cap": sizes["funit"]["cap"], "corners": selected,
                "bias": {"gate": MOSCAP_GATE, "frequency": FREQUENCY}}
    if table == "mim":
        return {"mim": sizes["mim"], "corner": selected, "frequency": FREQUENCY}
    raise KeyError(table)


def mim_corner(every):
    if MIM_CORNER not in every:
        raise corners.CornerError(f"the limits list no {MIM_CORNER}, where the MIM plates are taken")
    return {MIM_CORNER: every[MIM_CORNER]}


# decks

def sweep_devices(sizes):
    devices = []
    for index, (model, width, length) in enumerate(swept(sizes)):
        name = f"{model[0]}{index}"
        devices.append({
            "name": name, "model": model, "w": width, "l": length,
            "ad": round(width * DIFFUSION / 2, 6), "pd": round(width + DIFFUSION, 6),
            "file": f"{name}.dat",
        })
    return devices


def vector(device, parameter):
    return f"@m.x{device['name']}.msky130_fd_pr__{device['model']}[{parameter}]"


def sweep_points(vdd):
    return int(round(vdd / STEP)) + 1


def render_sweep(name, corner, devices, models):
    return netlist.environment().get_template("gmid.sp.j2").render(
        corner=name, models=models, process=corner["process"], temp=corner["temp"],
        vdd=corner["vdd"], vds_n=VDS_N, vsd_p=VSD_P, step=STEP,
        devices=devices, parameters=PARAMETERS,
    )


def render_moscap(name, corner, cap, models):
    states = [{"name": "on", "tap": 0.0}, {"name": "off", "tap": corner["vdd"]}]
    return netlist.environment().get_template("moscap.sp.j2").render(
        corner=name, models=models, process=corner["process"], temp=corner["temp"],
        gate=MOSCAP_GATE, states=states, cap=cap, frequency=FREQUENCY,
    )


def plates(entry):
    """Plate width, length and count of one MIM node."""
    width = pdk.to_nm(entry["w"]) // entry["fingers"]
    return width / 1000, entry["l"], entry["fingers"]


def render_mim(name, corner, mim, models):
    nodes = []
    for part in ("bp", "lp"):
        width, length, count = plates(mim[part])
        nodes.append({"name": part, "w": width, "l": length, "plates": count})
    return netlist.environment().get_template("mim.sp.j2").render(
        corner=name, models=models, process=corner["process"], temp=corner["temp"],
        nodes=nodes, frequency=FREQUENCY,
    )


# sweep data

def read_sweep(path, device, vdd):
    """Gate voltage and the saved parameters of one device, from its wrdata file."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise GmidError(f"cannot read sweep {path}: {error.strerror}") from None

    expected = ["v-sweep"] + [vector(device, parameter) for parameter in PARAMETERS]
    if not lines or lines[0].lower().split() != expected:
        raise GmidError(f"{path}: the header does not name v-sweep and the {len(PARAMETERS)} parameters of x{device['name']}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise GmidError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if len(values) != len(expected):
            raise GmidError(f"{path}:{number}: {len(values)} columns, expected {len(expected)}")
        rows.append(values)
    points = sweep_points(vdd)
    if len(rows) != points:
        raise GmidError(f"{path}: {len(rows)} rows, expected {points}")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise GmidError(f"{path}: a value is not finite")
    gate = data[:, 0]
    if np.max(np.abs(gate - np.linspace(0.0, vdd, points))) > STEP * 1e-3:
        raise GmidError(f"{path}: the sweep is not 0 to {vdd} V in {STEP} V steps")
    return gate, dict(zip(PARAMETERS, data[:, 1:].T))


def resample(gate, values, width, grid, where):
    """Table columns on a density grid, by monotone interpolation against log(id_w)."""
    current = np.abs(values["id"])
    density = current / width
    if not (density[0] <= grid[0] and density[-1] >= grid[-1]):
        raise GmidError(f"{where} spans {density[0]:.3g} to {density[-1]:.3g} A/um over VGS 0 to "
                        f"{gate[-1]:g} V, which does not cover the grid {grid[0]:.4g} to {grid[-1]:.4g} A/um")
    first = np.flatnonzero(density <= grid[0])[-1]
    last = np.flatnonzero(density >= grid[-1])[0]
    window = slice(first, last + 1)
    if np.any(current[window] <= 0) or np.any(np.diff(np.log(current[window])) <= 0):
        raise GmidError(f"{where}: the drain current does not rise steadily from VGS {gate[first]:g} to {gate[last]:g} V")

    # ngspice gives cgg, cgd and cbd as charge derivatives without the overlaps. We add the
    # overlaps back, and take minus the derivative for the gate-drain and drain-body terms.
    gate_total = values["cgg"] + values["cgso"] + values["cgdo"] + values["cgbo"]
    gate_drain = values["cgdo"] - values["cgd"]
    drain_body = values["capbd"] - values["cbd"]
    for name, column in (("gm", values["gm"]), ("gds", values["gds"]), ("cgg", gate_total)):
        if np.any(column[window] <= 0):
            raise GmidError(f"{where}: {name} is not positive between VGS {gate[first]:g} and {gate[last]:g} V")

    curves = {
        "vgs": gate,
        "gm_id": values["gm"] / current,
        "gds_id": values["gds"] / current,
        "vdsat": np.abs(values["vdsat"]),
        "cgg_w": gate_total / width,
        "cgd_w": np.abs(gate_drain) / width,
        "cdb_w": np.abs(drain_body) / width,
    }
    position = np.log(density[window])
    target = np.log(grid)
    resampled = {name: PchipInterpolator(position, column[window])(target) for name, column in curves.items()}
    resampled["ft"] = resampled["gm_id"] * grid / (2 * math.pi * resampled["cgg_w"])
    return resampled


def capacitance(figures, name, where):
    value = figures[name]
    if value < 0:
        # ngspice prints a zero current as -0
        if value < -1e-21:
            raise GmidError(f"{where}: {name} is negative ({value:.4g} F)")
        value = 0.0
    return value + 0.0


# runs

def run_corner(name, corner, sizes, runs, models):
    folder = spice.fresh(Path(runs) / name)
    devices = sweep_devices(sizes)
    started = time.monotonic()

    spice.run(render_sweep(name, corner, devices, models), folder, "gmid")
    curves = {}
    for device in devices:
        where = f"{device['model']} {device['w']:g}/{device['l']:g} at {name}"
        gate, values = read_sweep(folder / device["file"], device, corner["vdd"])
        curves[(device["model"], device["w"], device["l"])] = resample(gate, values, device["w"],
                                                                       GRID[device["model"]], where)

    text = spice.run(render_moscap(name, corner, sizes["funit"]["cap"], models), folder, "moscap")
    where = f"moscap run of {name}"
    found = spice.figures(text, [f"c_{state}" for state in STATES], where)
    moscap = {state: capacitance(found, f"c_{state}", where) for state in STATES}
    if not moscap["on"] > 0:
        raise GmidError(f"{where}: the on state has no capacitance")

    print(f"gmid: {name} in {time.monotonic() - started:.1f} s", flush=True)
    return curves, moscap


def run_mim(name, corner, sizes, runs, models):
    text = spice.run(render_mim(name, corner, sizes["mim"], models), spice.fresh(Path(runs) / "mim"), "mim")
    where = f"MIM run at {name}"
    names = [f"{kind}_{part}" for part in ("bp", "lp") for kind in ("c_f", "c_bottom")]
    found = spice.figures(text, names, where)
    result = {}
    for part in ("bp", "lp"):
        result[part] = {kind: capacitance(found, f"{kind}_{part}", where) for kind in ("c_f", "c_bottom")}
        if not result[part]["c_f"] > 0:
            raise GmidError(f"{where}: {part} has no capacitance between its plates")
    return result


def number(value):
    return f"{value:.5g}"


def gmid_rows(model, selected, sizes, results):
    rows = []
    for name in selected:
        curves, _ = results[name]
        for kind, width, length in geometries(sizes, model):
            curve = curves[(kind, width, length)]
            for index, density in enumerate(GRID[model]):
                rows.append([name, kind, f"{width:g}", f"{length:g}", number(density)]
                            + [number(curve[column][index]) for column in CURVES + ("ft",)])
    return rows


def generate(sizes, every, selected, runs, workers, out):
    models = spice.models()
    mim_at = mim_corner(every)
    jobs = [("corner", name) for name in selected] + [("mim", MIM_CORNER)]

    def job(item):
        kind, name = item
        if kind == "mim":
            return run_mim(name, every[name], sizes, runs, models)
        return run_corner(name, selected[name], sizes, runs, models)

    outcomes = spice.each(job, jobs, workers)
    results = dict(zip(selected, outcomes[:-1]))
    mim_result = outcomes[-1]

    # every corner is in, so the tables can go out
    out = Path(out)
    written = [(out / FILES[model], GENERATOR, depends(model, sizes, selected), GMID_COLUMNS,
                gmid_rows(model, selected, sizes, results)) for model in MODELS]
    rows = [[name, state, number(results[name][1][state])] for name in selected for state in STATES]
    written.append((out / FILES["moscap"], GENERATOR, depends("moscap", sizes, selected), MOSCAP_COLUMNS, rows))
    rows = [[part, number(mim_result[part]["c_f"]), number(mim_result[part]["c_bottom"])] for part in ("bp", "lp")]
    written.append((out / FILES["mim"], GENERATOR, depends("mim", sizes, mim_at), MIM_COLUMNS, rows))
    out.mkdir(parents=True, exist_ok=True)
    tables.write_all(written)


# reader

@dataclass
class DeviceTables:
    corners: dict
    curves: dict
    moscaps: dict
    mims: dict
    left_out: dict


def key_nm(width, length):
    return round(width * 1000), round(length * 1000)


def read_gmid(path, model, sizes, selected):
    rows = tables.read(path, depends(model, sizes, selected), GMID_COLUMNS, GMID_KEY)
    grouped = {}
    for row in rows:
        if row["model"] != model or row["corner"] not in selected:
            raise TableError(f"{path}: a row names {row['model']} at {row['corner']}")
        grouped.setdefault((row["corner"], model) + key_nm(row["w"], row["l"]), []).append(row)

    grid = GRID[model]
    curves = {}
    for name in selected:
        for kind, width, length in geometries(sizes, model):
            key = (name, kind) + key_nm(width, length)
            group = grouped.pop(key, [])
            densities = np.array([row["id_w"] for row in group])
            if len(group) != len(grid) or np.any(np.abs(densities / grid - 1) > 1e-4):
                raise TableError(f"{path}: {kind} {width:g}/{length:g} at {name} is not on the grid "
                                 f"{grid[0]:.4g} to {grid[-1]:.4g} A/um; run make tables")
            curves[key] = {column: np.array([row[column] for row in group]) for column in CURVES}
    if grouped:
        raise TableError(f"{path}: rows for a geometry the sizes do not hold: {next(iter(grouped))}")
    return curves


def load(sizes=None, folder=None, limits=None):
    """Every device table, checked against the sizes and corners they must come from."""
    sizes = design.load() if sizes is None else sizes
    folder = Path(tables.FOLDER if folder is None else folder)
    every = corners.load() if limits is None else corners.load(limits)

    curves = {}
    for model in MODELS:
        curves.update(read_gmid(folder / FILES[model], model, sizes, every))

    path = folder / FILES["moscap"]
    moscaps = {}
    for row in tables.read(path, depends("moscap", sizes, every), MOSCAP_COLUMNS, MOSCAP_KEY):
        if row["corner"] not in every or row["device"] not in STATES:
            raise TableError(f"{path}: a row names {row['device']} at {row['corner']}")
        moscaps.setdefault(row["corner"], {})[row["device"]] = row["c"]
    for name in every:
        if set(moscaps.get(name, {})) != set(STATES):
            raise TableError(f"{path}: {name} lacks the on or off state; run make tables")

    path = folder / FILES["mim"]
    mims = {}
    for row in tables.read(path, depends("mim", sizes, mim_corner(every)), MIM_COLUMNS, MIM_KEY):
        mims[row["part"]] = {"c_f": row["c_f"], "c_bottom": row["c_bottom"]}
    if set(mims) != {"bp", "lp"}:
        raise TableError(f"{path}: the parts are {sorted(mims)}, expected bp and lp")

    return DeviceTables(every, curves, moscaps, mims, left_out(sizes))


def left_out(sizes):
    """Sizing entries of each geometry that the gm/ID tables do not hold, keyed by model and nm."""
    held = set(swept(sizes))
    found = {}
    for name in sorted(design.NOT_SWEPT):
        part, entry = name.split(".")
        kind = design.model(part, entry)
        size = sizes[part][entry]
        width, length = pdk.to_nm(size["w"]) // size["fingers"], pdk.to_nm(size["l"])
        if (kind, width / 1000, length / 1000) not in held:
            found.setdefault((kind, width, length), []).append(name)
    return found


def known(data, corner):
    if corner not in data.corners:
        raise corners.CornerError(f"unknown corner {corner}; the tables hold {', '.join(data.corners)}")


def device(data, corner, model, size, current):
    """Whole-device figures of one sizing entry {w, l, fingers} at a drain current in A."""
    known(data, corner)
    if model not in MODELS:
        raise GmidError(f"no gm/ID table for {model}; the tables hold {', '.join(MODELS)}")
    design.check_device(f"{model} device", size)
    width_nm = pdk.to_nm(size["w"])
    key = (corner, model, width_nm // size["fingers"], pdk.to_nm(size["l"]))
    geometry = f"{model} {key[2] / 1000:g}/{key[3] / 1000:g} um a finger"
    if key[1:] in data.left_out:
        raise GmidError(f"no gm/ID table for {' or '.join(data.left_out[key[1:]])} ({geometry}); the tables "
                        f"leave out the devices that only switch and the F-bank MOScap")
    if key not in data.curves:
        raise TableError(f"no {geometry} in the gm/ID tables; run make tables")

    if isinstance(current, bool) or not isinstance(current, (int, float)) or not math.isfinite(current) or current <= 0:
        raise GmidError(f"the drain current must be a positive number of A, not {current!r}")
    width = width_nm / 1000
    density = current / width
    grid = GRID[model]
    if density < grid[0] * (1 - 1e-9) or density > grid[-1] * (1 + 1e-9):
        raise GmidError(f"{current:.4g} A in {width:g} um is {density:.4g} A/um, off the {model} grid "
                        f"{grid[0]:.4g} to {grid[-1]:.4g} A/um")

    position = min(max(math.log(density), math.log(grid[0])), math.log(grid[-1]))
    curve = data.curves[key]
    value = {column: float(CubicSpline(np.log(grid), curve[column])(position)) for column in CURVES}
    figures = {
        "gm": value["gm_id"] * current,
        "gds": value["gds_id"] * current,
        "cgg": value["cgg_w"] * width,
        "cgd": value["cgd_w"] * width,
        "cdb": value["cdb_w"] * width,
        "vgs": value["vgs"],
        "vdsat": value["vdsat"],
        "gm_id": value["gm_id"],
        "id_w": density,
    }
    figures["ft"] = figures["gm"] / (2 * math.pi * figures["cgg"])
    return figures


def moscap(data, corner):
    known(data, corner)
    return dict(data.moscaps[corner])


def mim(data):
    return {part: dict(values) for part, values in data.mims.items()}


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="make the gm/ID, MOScap and MIM tables")
    parser.add_argument("--corners", nargs="+", metavar="NAME", help="corners to run, all of the limits' by default")
    parser.add_argument("--workers", type=int, default=3, help="ngspice runs at once")
    parser.add_argument("--runs", default=str(RUNS), help="folder for the run folders")
    parser.add_argument("--sizes", default=str(design.DEFAULT))
    parser.add_argument("--limits", default=str(corners.LIMITS))
    parser.add_argument("--out", default=str(tables.FOLDER), help="folder for the tables")
    args = parser.parse_args(argv)

    try:
        if args.workers < 1:
            raise GmidError(f"--workers must be at least 1, not {args.workers}")
        sizes = design.load(args.sizes)
        every = corners.load(args.limits)
        selected = corners.pick(every, args.corners) if args.corners else every
        tables.destination(args.out)
        started = time.monotonic()
        generate(sizes, every, selected, args.runs, args.workers, args.out)
    except (design.SizingError, corners.CornerError, pdk.KitError, spice.SpiceError, GmidError, TableError,
            jinja2.TemplateError, OSError) as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 2
    print(f"gmid: {len(selected)} corners and the MIM in {time.monotonic() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
