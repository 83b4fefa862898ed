"""Supply current of the bias cell and its VCM at the corners."""

import argparse
import sys
import time
from pathlib import Path

import jinja2

from sulqa import cells, corners, design, pdk, spice
from sulqa.analysis import tables

GENERATOR = "python3 -m sulqa.char.supply"
TABLE = "bias.csv"
COLUMNS = ("corner", "supply_ua", "divider_na", "vcm")
FIGURES = ("supply", "divider", "vcm")

# VCM must sit this close to half the supply (our own limit)
VCM_TOLERANCE = 5e-3

FOLDER = Path(__file__).resolve().parent / "tables"


class SupplyError(ValueError):
    pass


def context(sizes):
    return {"cells": cells.render("bias", sizes), "lines": [line["name"] for line in cells.lines(sizes)],
            "iref": sizes["bias"]["iref"]}


def depends(sizes, names):
    return {"corners": list(names), "bias": sizes["bias"], "reference": sizes["reference"],
            "lines": cells.lines(sizes)}


def judge(name, vdd, found):
    """The corner's row, refused if VCM strays from half the supply."""
    if not found["supply"] > 0:
        raise SupplyError(f"{name}: the bias cell draws {found['supply']:.4g} A from VDD")
    error = found["vcm"] - vdd / 2
    return {"supply_ua": found["supply"] * 1e6, "divider_na": -found["divider"] * 1e9, "vcm": found["vcm"],
            "vcm_error": error, "pass": abs(error) <= VCM_TOLERANCE}


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="VDD current and VCM of the bias cell")
    parser.add_argument("--corners", nargs="+", metavar="NAME")
    parser.add_argument("--workers", type=int, default=1)
    parser.add_argument("--runs", default="build/run/char/supply")
    parser.add_argument("--sizes", default=str(design.DEFAULT))
    parser.add_argument("--tables", default=str(FOLDER))
    parser.add_argument("--limits", default=str(corners.LIMITS))
    args = parser.parse_args(argv)

    started = time.monotonic()
    try:
        if args.workers < 1:
            raise SupplyError(f"--workers must be at least 1, not {args.workers}")
        every = corners.load(args.limits)
        names = list(corners.pick(every, args.corners or list(every)))
        sizes = design.load(args.sizes)
        folder = tables.destination(args.tables)
        found = spice.sweep("bias_supply.sp.j2", names, args.runs, list(FIGURES), context=context(sizes),
                            workers=args.workers, limits=args.limits)
        rows = {name: judge(name, every[name]["vdd"], found[name]) for name in names}
        folder.mkdir(parents=True, exist_ok=True)
        tables.write_all([(folder / TABLE, GENERATOR, depends(sizes, names), COLUMNS,
                           [[name, row["supply_ua"], row["divider_na"], row["vcm"]] for name, row in rows.items()])])
    except (SupplyError, spice.SpiceError, corners.CornerError, design.SizingError, cells.CellError, pdk.KitError,
            tables.TableError, jinja2.TemplateError, OSError) as error:
        print(f"supply: {error}", file=sys.stderr)
        return 2

    print(f"bias cell; designed VDD current {cells.bias_supply(sizes):.2f} uA")
    print(f"{'corner':<8} {'VDD uA':>7} {'divider nA':>10} {'VCM mV':>8} {'error mV':>8}")
    for name, row in rows.items():
        mark = "" if row["pass"] else f"  over {VCM_TOLERANCE * 1e3:g} mV"
        print(f"{name:<8} {row['supply_ua']:7.3f} {row['divider_na']:10.2f} {row['vcm'] * 1e3:8.2f} "
              f"{row['vcm_error'] * 1e3:8.3f}{mark}")
    print(f"{len(names)} corners in {time.monotonic() - started:.0f} s")
    return 0 if all(row["pass"] for row in rows.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
