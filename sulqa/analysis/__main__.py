"""python3 -m sulqa.analysis: the biquad's budgets at every corner."""

import argparse
import math
import sys

from sulqa import compression, corners, design, pdk
from sulqa.layout import cells
from sulqa.analysis import budgets, equations, gmid, model, stacks
from sulqa.analysis.tables import TableError
from sulqa.char import shift as cell_shift

# terms of the landing budget that do not come from the circuit
COUNT_RESOLUTION = 0.0002
BACKOFF_CODES = 2
HEADROOM_CORNER = "ss_m40"

# area estimate: each finger takes its width plus contacts by its length plus
# source and drain, and routing and wells take this many times that
CONTACTED = 0.6
PACKING = 3.0
MIM_MARGIN = 1.3
# unit places of each array: 31 and 127 units in a grid with a ring of dummy units
Q_ARRAY = 6 * 7
F_ARRAY = 13 * 12


def percent(value):
    return f"{100 * value:.4f}"


def evaluate(sizes, tables, names):
    """Per-corner figures and every budget check."""
    figures = {name: model.corner_figures(tables, sizes, name) for name in names}

    rows = {}
    for name, row in figures.items():
        land = budgets.landing_code(row)
        step = row["c_fon"] - row["c_foff"]
        c_bp = row["c_bp"] + land * step
        c_lp = row["c_lp"] + land * step
        q_code = budgets.q20_code(row)
        rows[name] = {
            **row,
            "window": row["loss"] - row["base"],
            "land": land,
            "c_bp_land": c_bp,
            "c_lp_land": c_lp,
            "half_step": 0.5 * budgets.f_steps(row)[min(land, budgets.F_CODES - 2)],
            "backoff": BACKOFF_CODES * (row["c_qon"] - row["c_qoff"]) / (2 * c_bp),
            "q_code": q_code,
            "q20": 1 / budgets.inverse_q(row, q_code),
            "vdd_ua": model.vdd_currents(sizes, q_code),
            "iref_ua": sizes["bias"]["iref"],
        }

    # the counted shift from the cells' own describing functions and input capacitance
    shifts = {}
    for name, row in rows.items():
        cases = []
        for fraction in compression.EXCESS:
            cases.append(cell_shift.estimate(tables.cells, name, row["loss"], row["share"], fraction * row["unit"],
                                             row["c_bp_land"], row["c_lp_land"], row["g_lp"], row["base"]))
        row["shifts"] = cases
        shifts[name] = [case["pct"] / 100 for case in cases]
    offset, spread = compression.offset_and_spread(shifts)
    cases = {name: (row["loss"], row["share"], row["unit"], row["c_bp_land"], row["c_lp_land"])
             for name, row in rows.items()}
    chosen, spreads = compression.choose_ratio(tables.shift, cases)
    mean_backoff, residue = budgets.backoff_residue({name: row["backoff"] for name, row in rows.items()})
    terms = {}
    for name, row in rows.items():
        terms[name] = {
            "half step": row["half_step"],
            "count": COUNT_RESOLUTION,
            "back-off residue": residue[name],
            "shift spread": spread[name],
        }

    _, window_checks = budgets.loss_window(rows)
    area = area_parts(sizes)
    # The headroom is judged at ss and -40 C whichever corners are asked for,
    # since the op-point table holds every corner.
    headroom_rows = stacks.saturated(stacks.headroom(tables.stacks, HEADROOM_CORNER))
    checks = {
        "loss window": window_checks,
        "compression": budgets.compression(rows),
        "Q code move": budgets.q_code_move(rows),
        "transition": budgets.transition(rows),
        "reach": budgets.reach(rows),
        "F step": budgets.f_step(rows),
        "landing": budgets.landing(terms),
        "supply": budgets.supply(rows),
        "headroom": budgets.headroom(headroom_rows, corner=HEADROOM_CORNER),
        "trim": budgets.trim_range(rows),
        "area": budgets.area(area),
    }
    return {"rows": rows, "terms": terms, "offset": offset, "mean_backoff": mean_backoff, "checks": checks,
            "headroom": headroom_rows, "area": area, "ratio": chosen, "ratio_spreads": spreads,
            "design_ratio": sizes["integrator"]["big"]["w"] / sizes["integrator"]["small"]["w"]}


def finger_area(size, count=1):
    return count * size["fingers"] * (size["w"] / size["fingers"] + CONTACTED) * (size["l"] + CONTACTED)


def drawn_area(sizes, cell):
    """Area of a drawn unit cell in um2, with its own ring and dummies."""
    box = cells.CELLS[cell](sizes).bbox()
    return box.width * box.height / 1e6


def area_parts(sizes):
    """Layout area estimate in um2, by group.

    The banks are counted as arrays of the drawn unit cells, each with its own
    ring and dummies and a ring of dummy units around the array, which the
    arrays' shared ring will only shrink. The other parts are not drawn yet, so
    they are their fingers times a packing factor.
    """
    doublets = 0.0
    for part, count in (("integrator", 2), ("loss", 1), ("input", 1)):
        entry = sizes[part]
        doublets += count * (2 * finger_area(entry["big"]) + 2 * finger_area(entry["small"])
                             + 2 * finger_area(entry["tail"]) + 2 * finger_area(entry["load"]))
    pairs = sum(finger_area(sizes[part][device], 2 if device in ("pair", "source") else 1)
                for part in ("qbase", "trim") for device in design.PARTS[part])
    plates = sum(entry["w"] * entry["l"] for entry in sizes["mim"].values())
    return {
        "doublets": PACKING * doublets,
        "Q bank": Q_ARRAY * drawn_area(sizes, "qunit"),
        "F banks": 2 * F_ARRAY * drawn_area(sizes, "funit"),
        "base and trim": PACKING * pairs,
        "MIM": MIM_MARGIN * plates,
    }


def noise(row, temp):
    """Differential output noise at BP at the Q = 20 code, V^2, and each source's share."""
    sources = model.noise_sources(row, row["q_code"], temp)
    per_side = {name: density / 2 for name, density in sources.items()}
    lp = {"gm_w1 (LP)": per_side.pop("gm_w1 (LP)")}
    c = math.sqrt(row["c_bp_land"] * row["c_lp_land"])
    result = equations.output_noise(per_side, lp, row["gm_w"], c, row["q20"])
    return result.differential, result.shares


def least_half_step(rows):
    """Corner and value of the least half F step at the landing code.

    The coarse count must resolve half a step at every corner, and the least
    step needs the longest window, so it sets the window for all of them.
    """
    if not rows:
        raise budgets.BudgetError("no corners to take the coarse count window from")
    for name, row in rows.items():
        if not (math.isfinite(row["half_step"]) and row["half_step"] > 0):
            raise budgets.BudgetError(f"{name}: half the F step is {row['half_step']!r}, not a positive number")
    name = min(rows, key=lambda name: rows[name]["half_step"])
    return name, rows[name]["half_step"]


def report(result, names, every):
    rows = result["rows"]
    out = []

    out.append("loss window (relative to gm_w)")
    out.append(f"{'corner':<8} {'gm_w uS':>8} {'gm_q':>7} {'g_out':>7} {'excess':>7} {'loss':>7} {'base':>7} "
               f"{'D':>7} {'Q0':>6} {'unit':>8} {'pair gm':>8} {'u/L %':>6}")
    for name in names:
        row = rows[name]
        out.append(f"{name:<8} {row['gm_w'] * 1e6:8.2f} {row['share']:7.4f} {row['g_bp'] + row['g_lp']:7.4f} "
                   f"{row['excess']:7.4f} {row['loss']:7.4f} {row['base']:7.4f} {row['window']:7.4f} "
                   f"{1 / row['window']:6.2f} {row['unit']:8.5f} {row['unit_gm']:8.5f} "
                   f"{100 * row['unit'] / row['loss']:6.3f}")

    out.append("")
    out.append("capacitance per side at F code 0 (fF), f0 and codes")
    out.append(f"{'corner':<8} {'C_BP':>7} {'C_LP':>7} {'F on-off':>8} {'Q on-off':>8} {'f0(0) MHz':>9} "
               f"{'f0(127)':>8} {'step %':>7} {'land':>5} {'Q code':>6} {'Q':>6}")
    for name in names:
        row = rows[name]
        out.append(f"{name:<8} {row['c_bp'] * 1e15:7.1f} {row['c_lp'] * 1e15:7.1f} "
                   f"{(row['c_fon'] - row['c_foff']) * 1e15:8.3f} {(row['c_qon'] - row['c_qoff']) * 1e15:8.4f} "
                   f"{budgets.code_f0(row, 0) / 1e6:9.3f} {budgets.code_f0(row, budgets.F_CODES - 1) / 1e6:8.3f} "
                   f"{percent(budgets.f_steps(row).max()):>7} {row['land']:5d} {row['q_code']:6d} {row['q20']:6.2f}")
    first = rows[names[0]]
    out.append(f"  BP at {names[0]}: " + ", ".join(f"{key} {value * 1e15:.1f}"
                                                  for key, value in first["c_bp_parts"].items()))
    out.append(f"  LP at {names[0]}: " + ", ".join(f"{key} {value * 1e15:.1f}"
                                                  for key, value in first["c_lp_parts"].items()))

    out.append("")
    out.append("counted-frequency shift (%, counted below f0; gm / capacitance / total)")
    header = "".join(f"  e={fraction:g}u A mV   shift" for fraction in compression.EXCESS)
    out.append(f"{'corner':<8}{header}")
    for name in names:
        line = f"{name:<8}"
        for case in rows[name]["shifts"]:
            line += f"  {case['amplitude'] * 1e3:9.2f} {case['pct']:+8.4f}"
        out.append(line)
    out.append(f"count-target offset: {percent(result['offset'])} % shift plus {percent(result['mean_backoff'])} % "
               f"back-off move")
    spreads = ", ".join(f"{ratio:g}: {spread:.4f} %" for ratio, spread in sorted(result["ratio_spreads"].items()))
    out.append(f"doublet ratio: the design's {result['design_ratio']:g}, least worst spread at {result['ratio']:g} "
               f"({spreads})")

    out.append("")
    out.append("landing budget (%)")
    keys = list(next(iter(result["terms"].values())))
    out.append(f"{'corner':<8} " + " ".join(f"{key:>16}" for key in keys) + f" {'sum':>8}")
    for name in names:
        terms = result["terms"][name]
        out.append(f"{name:<8} " + " ".join(f"{percent(terms[key]):>16}" for key in keys)
                   + f" {percent(sum(terms.values())):>8}")
    fine = equations.count_window(COUNT_RESOLUTION, budgets.F_TARGET)
    least, half_step = least_half_step(rows)
    coarse = equations.count_window(half_step, budgets.F_TARGET)
    retune = equations.retune_time(budgets.F_TARGET, 20, budgets.F_BITS, budgets.Q_BITS, coarse, fine)
    out.append(f"count windows: coarse {coarse * 1e6:.1f} us (half the least F step, {least}), fine "
               f"{fine * 1e6:.1f} us ({percent(COUNT_RESOLUTION)} %), both zero crossings counted; "
               f"retune time {retune * 1e3:.3f} ms")

    out.append("")
    out.append("transition frequency over f0 at code 0, least device")
    for name in names:
        row = rows[name]
        device, ft = budgets.least(row["ft"])
        out.append(f"{name:<8} {device:<16} fT {ft / 1e6:7.1f} MHz  ratio {ft / budgets.code_f0(row, 0):6.2f}")

    out.append("")
    out.append("supply at the Q = 20 code (uA), IREF counted once")
    for name in names[:1]:
        row = rows[name]
        parts = ", ".join(f"{key} {value:.2f}" for key, value in row["vdd_ua"].items())
        out.append(f"{parts}, IREF {row['iref_ua']:.2f}")

    if result["headroom"]:
        out.append("")
        out.append(f"headroom at {HEADROOM_CORNER} (V)")
        for row in sorted(result["headroom"], key=lambda item: item["margin"])[:8]:
            out.append(f"  {row['part'] + '.' + row['device']:<22} vds {row['vds']:.3f} vdsat {row['vdsat']:.3f} "
                       f"margin {row['margin']:+.3f} mirror {row['ratio']:.4f}")

    out.append("")
    out.append("noise at BP at the Q = 20 code, differential, integrated over 0 to infinity")
    for name in names:
        total, shares = noise(rows[name], every[name]["temp"])
        parts = ", ".join(f"{key} {100 * value:.1f} %" for key, value in shares.items())
        out.append(f"{name:<8} {math.sqrt(total) * 1e6:7.1f} uV rms: {parts}")

    out.append("")
    out.append("area estimate (um2): " + ", ".join(f"{key} {value:.0f}"
                                                 for key, value in result["area"].items()))

    out.append("")
    out.append("checks, the tightest of each and every failure")
    failed = 0
    count = 0
    for group, checks in result["checks"].items():
        if not checks:
            continue
        kinds = {}
        for check in checks:
            count += 1
            failed += not check.ok
            kinds.setdefault(check.name.split("_")[0] if check.name.startswith("ft_") else check.name, []).append(check)
        for kind in kinds.values():
            worst = budgets.tightest(kind)
            for check in kind:
                if check is worst or not check.ok:
                    out.append("  " + check.line())
    out.append(f"analysis: {count} checks at {len(names)} corners, {failed} failed")
    return "\n".join(out), failed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sulqa.analysis", description="the biquad's budgets")
    parser.add_argument("--sizes", default=str(design.DEFAULT))
    parser.add_argument("--corners", nargs="+", metavar="NAME")
    parser.add_argument("--limits", default=str(corners.LIMITS), help="the locked limits, which name the corners")
    args = parser.parse_args(argv)
    try:
        sizes = design.load(args.sizes)
        every = corners.load(args.limits)
        names = list(corners.pick(every, args.corners) if args.corners else every)
        tables = model.load(sizes, args.limits)
        result = evaluate(sizes, tables, names)
        text, failed = report(result, names, every)
    except (design.SizingError, corners.CornerError, pdk.KitError, TableError, budgets.BudgetError,
            model.ModelError, gmid.GmidError, compression.CompressionError, cell_shift.ShiftError, ValueError) as error:
        print(f"analysis: {error}", file=sys.stderr)
        return 2
    print(text)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
