"""Guard-ring continuity check of a GDS cell against the generator's ring list."""

import json
import math
import sys
from pathlib import Path

import klayout.db as db

from sulqa.pdk import GDS

LAYERS = {name: GDS[name] for name in ("tap", "licon", "li1", "mcon", "met1")}
CONDUCTORS = ("tap", "li1", "met1")
CUTS = {
    frozenset(("tap", "li1")): "licon",
    frozenset(("li1", "met1")): "mcon",
}
LISTED_GAPS = 10
USAGE = "usage: python3 -m sulqa.checks.rings GDS RINGS_JSON [GDS RINGS_JSON ...]"


class InputError(Exception):
    pass


# input files

def load_layout(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"{path}: klayout cannot read it ({error})") from None
    if layout.cells() == 0:
        raise InputError(f"{path}: no cells")
    return layout


def find_cell(layout, name, path):
    if name is not None:
        cell = layout.cell(name)
        if cell is None:
            raise InputError(f"{path}: no cell {name}")
        return cell
    tops = layout.top_cells()
    if len(tops) != 1:
        raise InputError(f"{path}: {len(tops)} top cells and the ring list names none")
    return tops[0]


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def parse_ring(entry, path):
    if not isinstance(entry, dict) or not isinstance(entry.get("name"), str):
        raise InputError(f"{path}: ring without a name: {entry!r}")
    name = entry["name"]

    outer = entry.get("outer")
    if not (isinstance(outer, list) and len(outer) == 4 and all(map(is_number, outer))):
        raise InputError(f"{path}: {name}: outer must be [x0, y0, x1, y1]")
    x0, y0, x1, y1 = outer
    width = entry.get("width")
    if not is_number(width) or width <= 0:
        raise InputError(f"{path}: {name}: width must be a positive number")
    if x1 - x0 <= 2 * width or y1 - y0 <= 2 * width:
        raise InputError(f"{path}: {name}: outer box {outer} leaves no inside for width {width}")

    layers = entry.get("layers")
    if not isinstance(layers, list) or not layers:
        raise InputError(f"{path}: {name}: no layers listed")
    for layer in layers:
        if layer not in CONDUCTORS:
            raise InputError(f"{path}: {name}: layer {layer!r} is not one of {', '.join(CONDUCTORS)}")
    for lower, upper in zip(layers, layers[1:]):
        if frozenset((lower, upper)) not in CUTS:
            raise InputError(f"{path}: {name}: no cut layer joins {lower} and {upper}")

    max_cut_gap = entry.get("max_cut_gap")
    if len(layers) > 1 and (not is_number(max_cut_gap) or max_cut_gap <= 0):
        raise InputError(f"{path}: {name}: max_cut_gap must be a positive number")

    return {"name": name, "outer": outer, "width": width,
            "layers": layers, "max_cut_gap": max_cut_gap}


def load_rings(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such ring list")
    try:
        data = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise InputError(f"{path}: cannot parse ring list ({error})") from None
    if not isinstance(data, dict) or not isinstance(data.get("rings"), list):
        raise InputError(f"{path}: no 'rings' list")
    if not data["rings"]:
        raise InputError(f"{path}: the ring list is empty")
    cell = data.get("cell")
    if cell is not None and not isinstance(cell, str):
        raise InputError(f"{path}: cell must be a name")
    return cell, [parse_ring(entry, path) for entry in data["rings"]]


# geometry helpers

def layer_region(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def place(layout, left, bottom, right, top):
    decimals = max(3, math.ceil(-math.log10(layout.dbu) - 1e-9))
    x0, y0, x1, y1 = (f"{value * layout.dbu:.{decimals}f}" for value in (left, bottom, right, top))
    return f"({x0}, {y0})-({x1}, {y1})"


def encloses(polygon, point):
    if polygon.holes() == 0 or polygon.inside(point):
        return False
    return db.Polygon(list(polygon.each_point_hull())).inside(point)


def overlaps(box, strip):
    return (box.left < strip.right and box.right > strip.left
            and box.bottom < strip.top and box.top > strip.bottom)


# cut spacing along the centre line

def centre_line(outer, width):
    half = width / 2
    return outer.left + half, outer.bottom + half, outer.right - half, outer.top - half


def cut_stretches(cuts, outer, width):
    """Return the centre-line length and the stretches without a cut as (start, length)."""
    x0, y0, x1, y1 = centre_line(outer, width)
    across, up = x1 - x0, y1 - y0
    perimeter = 2 * (across + up)

    # Each side owns a strip the full length of the outer box, so a corner cut
    # lands on both sides it touches. Positions are clamped to the centre line.
    sides = (
        (db.Box(outer.left, outer.bottom, outer.right, outer.bottom + width),
         lambda box: (min(max(box.left, x0), x1) - x0, min(max(box.right, x0), x1) - x0)),
        (db.Box(outer.right - width, outer.bottom, outer.right, outer.top),
         lambda box: (across + min(max(box.bottom, y0), y1) - y0,
                      across + min(max(box.top, y0), y1) - y0)),
        (db.Box(outer.left, outer.top - width, outer.right, outer.top),
         lambda box: (across + up + x1 - min(max(box.right, x0), x1),
                      across + up + x1 - min(max(box.left, x0), x1))),
        (db.Box(outer.left, outer.bottom, outer.left + width, outer.top),
         lambda box: (2 * across + up + y1 - min(max(box.top, y0), y1),
                      2 * across + up + y1 - min(max(box.bottom, y0), y1))),
    )
    spans = sorted(
        project(cut.bbox())
        for cut in cuts.each()
        for strip, project in sides
        if overlaps(cut.bbox(), strip)
    )
    if not spans:
        return perimeter, [(0.0, perimeter)]

    stretches = []
    reach = spans[0][1]
    for start, end in spans[1:]:
        if start > reach:
            stretches.append((reach, start - reach))
        reach = max(reach, end)
    wrap = spans[0][0] + perimeter - reach
    if wrap > 0:
        stretches.append((reach, wrap))
    return perimeter, stretches


def centre_point(outer, width, position):
    x0, y0, x1, y1 = centre_line(outer, width)
    across, up = x1 - x0, y1 - y0
    position %= 2 * (across + up)
    if position <= across:
        return x0 + position, y0
    position -= across
    if position <= up:
        return x1, y0 + position
    position -= up
    if position <= across:
        return x1 - position, y1
    return x0, y1 - (position - across)


def stretch_box(outer, width, perimeter, start, length):
    across = outer.width() - width
    up = outer.height() - width
    corners = [0, across, across + up, 2 * across + up]
    positions = [start, start + length]
    positions += [corner + lap * perimeter for lap in (0, 1, 2) for corner in corners
                  if start < corner + lap * perimeter < start + length]
    points = [centre_point(outer, width, position) for position in positions]
    xs = [x for x, _ in points]
    ys = [y for _, y in points]
    return min(xs), min(ys), max(xs), max(ys)


# one ring

def check_ring(layout, cell, ring):
    name = ring["name"]
    dbu = layout.dbu
    outer = db.DBox(*ring["outer"]).to_itype(dbu)
    width = round(ring["width"] / dbu)
    inner = outer.enlarged(-width, -width)
    band = db.Region(outer) - db.Region(inner)
    centre = inner.center()

    regions = {}
    for layer in ring["layers"]:
        regions[layer] = layer_region(layout, cell, layer)
        if regions[layer].is_empty():
            raise InputError(f"{name}: no shapes on {layer} {LAYERS[layer]} in cell {cell.name}")

    faults = []

    # coverage and closure per layer
    for layer in ring["layers"]:
        shapes = regions[layer]
        uncovered = sorted((polygon.bbox() for polygon in (band - shapes).merged().each()),
                           key=lambda box: (box.left, box.bottom))
        for box in uncovered[:LISTED_GAPS]:
            faults.append(f"{name}: gap in {layer} at {place(layout, box.left, box.bottom, box.right, box.top)} um")
        if len(uncovered) > LISTED_GAPS:
            faults.append(f"{name}: gap in {layer} at {len(uncovered) - LISTED_GAPS} more places")
        touching = shapes.merged().interacting(band)
        if not any(encloses(polygon, centre) for polygon in touching.each()):
            faults.append(f"{name}: {layer} does not form a closed loop around the inner box")

    # cut spacing between neighbouring layers
    for lower, upper in zip(ring["layers"], ring["layers"][1:]):
        cut = CUTS[frozenset((lower, upper))]
        cuts = layer_region(layout, cell, cut)
        # Judge every cut shape on its own, because merging would join a cut
        # inside the band to a stray one overlapping it from outside.
        cuts.merged_semantics = False
        cuts = cuts.inside(band)
        limit = ring["max_cut_gap"] / dbu
        perimeter, stretches = cut_stretches(cuts, outer, width)
        for start, length in stretches:
            if length > limit + 1e-6:
                box = stretch_box(outer, width, perimeter, start, length)
                faults.append(
                    f"{name}: gap in {cut} between {lower} and {upper} at {place(layout, *box)} um, "
                    f"{length * dbu:.3f} um without a cut (limit {ring['max_cut_gap']:.3f} um)"
                )

    return faults


# command line

def main(argv=None):
    args = sys.argv[1:] if argv is None else list(argv)
    if not args or len(args) % 2:
        print(USAGE, file=sys.stderr)
        return 2

    status = 0
    checked = failed = errors = 0
    for gds, listing in zip(args[::2], args[1::2]):
        try:
            layout = load_layout(gds)
            cell_name, rings = load_rings(listing)
            cell = find_cell(layout, cell_name, gds)
        except InputError as error:
            print(f"error: {error}", file=sys.stderr)
            errors += 1
            continue

        for ring in rings:
            try:
                faults = check_ring(layout, cell, ring)
            except InputError as error:
                print(f"error: {gds}: {error}", file=sys.stderr)
                errors += 1
                continue
            checked += 1
            if faults:
                failed += 1
                status = 1
                print("\n".join(faults))
            else:
                print(f"ring {ring['name']} closed")

    # An input that could not be read is counted apart from the rings, so the
    # line never reads as a clean pass.
    print(f"rings: {checked} checked, {failed} failed, {errors} input error{'' if errors == 1 else 's'}")
    if errors or checked == 0:
        status = 2
    return status


if __name__ == "__main__":
    sys.exit(main())
