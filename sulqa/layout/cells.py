"""The unit cells, assembled from strips, risers and guard rings."""

import json
from pathlib import Path

from sulqa.pdk import RULES, to_nm
from sulqa.layout.magic import Box, Layout
from sulqa.layout.primitives import Gate, device, guard_ring, strip, xcpair

R = RULES
STRIP_GAP = 400
RISER_PITCH = R["met2_width"] + R["met2_space"] + 60
MARGIN = R["well_margin"]
REGION_GAP = 700
RAILS = {"p": "VSS", "n": "VDD"}


def sized(size):
    return to_nm(size["w"]), to_nm(size["l"]), size["fingers"]


def assemble(name, regions, pins):
    """Stack each region's strips inside its guard ring and join the nets on met2 risers.

    regions run from bottom to top, each a (ring kind, [strips]) pair. A rail net
    (VSS in the p region, VDD in the n region) is joined to its ring's met1.
    """
    layout = Layout(name)

    # strips stacked within their regions
    placed = []
    y = 0
    region_spans = []
    for kind, strips in regions:
        y_start = y
        for strip in strips:
            box = strip.layout.bbox()
            dy = y - box.y0
            placed.append((kind, strip, -box.x0, dy))
            y += box.height + STRIP_GAP
        region_spans.append((kind, y_start, y - STRIP_GAP))
        y += 2 * (MARGIN + R["tap_band"]) + REGION_GAP + R["nwell_enclosure"]

    # risers: nets on more than one strip, or pins
    rails = set(RAILS.values())
    seen = {}
    for kind, strip, dx, dy in placed:
        for net, track in strip.tracks.items():
            seen.setdefault(net, []).append((track.y0 + dy, track.y1 + dy))
    riser_nets = [net for net in seen if net not in rails and (len(seen[net]) > 1 or net in pins)]
    columns = []
    riser_x = {}
    for net in sorted(riser_nets, key=lambda n: (min(t[0] for t in seen[n]), n)):
        low = min(t[0] for t in seen[net])
        high = max(t[1] for t in seen[net])
        for index, last in enumerate(columns):
            if last + R["met2_space"] + 200 < low:
                columns[index] = high
                break
        else:
            index = len(columns)
            columns.append(high)
        riser_x[net] = (index, low, high)
    riser_width = len(columns) * RISER_PITCH
    strip_x = riser_width + 400

    # strips, with each track led to its riser or ring
    width = max(strip.layout.bbox().width for _, strip, _, _ in placed)
    inner_x0 = -MARGIN
    inner_x1 = strip_x + width + MARGIN
    for kind, strip, dx, dy in placed:
        layout.extend(strip.layout, dx + strip_x, dy)
        for net, track in strip.tracks.items():
            track = track.moved(dx + strip_x, dy)
            y0, y1 = track.y0, track.y1
            if net == RAILS[kind]:
                layout.paint("metal1", Box(inner_x0 - R["tap_band"] // 2, y0, track.x1, y1))
            elif net in riser_x:
                x0 = riser_x[net][0] * RISER_PITCH
                layout.paint("metal1", Box(x0 - 40, y0, track.x1, y1))
                layout.paint("via1", Box(x0, y0, x0 + R["via1"], y1))
            elif net in rails:
                raise ValueError(f"{name}: {net} appears in the wrong well")
            else:
                raise ValueError(f"{name}: net {net} is on one strip only and is no pin")
    for net, (index, low, high) in riser_x.items():
        x0 = index * RISER_PITCH
        riser = Box(x0, low - 40, x0 + R["met2_width"], high + 40)
        layout.paint("metal2", riser)
        layout.label(net, "metal2", Box(x0, low, x0 + R["met2_width"], low + R["met1_track"]), pins.index(net) + 1 if net in pins else None)

    # rings and well
    for kind, y0, y1 in region_spans:
        inner = Box(inner_x0, y0 - MARGIN, inner_x1, y1 + MARGIN)
        ring = guard_ring(f"{name}.{kind}ring", inner, kind)
        layout.extend(ring)
        outer = ring.rings[0]["outer"]
        if kind == "n":
            layout.paint("nwell", outer.grown(R["nwell_enclosure"]))
        rail = RAILS[kind]
        band = Box(outer.x0, outer.y0, outer.x1, outer.y0 + R["tap_band"])
        if kind == "n":
            band = Box(outer.x0, outer.y1 - R["tap_band"], outer.x1, outer.y1)
        layout.label(rail, "metal1", band, pins.index(rail) + 1)
    return layout


def qunit(sizes):
    q = sizes["qunit"]
    w, l, f = sized(q["pair"])
    pair = xcpair("qunit_pair", w // f, l, f, {"da": "OUTP", "db": "OUTN", "s": "TAIL"})
    w, l, f = sized(q["switch"])
    switch = device("qunit_switch", "nfet", w, l, f, True, {"d": "TAIL", "g": "EN", "s": "TS"})
    w, l, f = sized(q["tail"])
    tail = device("qunit_tail", "nfet", w, l, f, True, {"d": "TS", "g": "NB", "s": "VSS"})
    w, l, f = sized(q["source"])
    sources = xcpair("qunit_sources", w // f, l, f, {"da": "OUTP", "db": "OUTN", "s": "PS", "g": "PB"},
                     kind="pfet", gates_crossed=False)
    w, l, f = sized(q["source_switch"])
    top = device("qunit_source_switch", "pfet", w, l, f, True, {"d": "PS", "g": "ENB", "s": "VDD"})
    pins = ["VDD", "VSS", "OUTP", "OUTN", "NB", "PB", "EN", "ENB"]
    return assemble("qunit", [("p", [tail, switch, pair]), ("n", [sources, top])], pins)


def funit(sizes):
    w, l, f = sized(sizes["funit"]["cap"])
    gates = [Gate("CT", l, True)] + [Gate("P", l)] * f + [Gate("N", l)] * f + [Gate("CT", l, True)]
    caps = strip("funit_caps", "moscap", w // f, gates, ["CT"] * (2 * f + 3), ["P", "N"], ["CT"])
    return assemble("funit", [("p", [caps])], ["P", "N", "CT", "VSS"])


CELLS = {"qunit": qunit, "funit": funit}


def outputs(out, cell):
    """Every file the layout step and Magic write for one cell."""
    out = Path(out)
    return [out / "tcl" / f"{cell}.tcl", out / "mag" / f"{cell}.mag", out / "gds" / f"{cell}.gds",
            out / "layout" / f"{cell}.rings.json", out / f"{cell}.magic.log"]


def write(sizes, out):
    out = Path(out)
    layouts = {cell: build(sizes) for cell, build in CELLS.items()}
    for sub in ("tcl", "mag", "gds", "layout"):
        (out / sub).mkdir(parents=True, exist_ok=True)
    for cell, layout in layouts.items():
        (out / "tcl" / f"{cell}.tcl").write_text(layout.tcl(f"../gds/{cell}.gds"))
        rings = [{"name": ring["name"], "kind": ring["kind"], "outer": ring["outer"].as_um(),
                  "width": ring["width"] / 1000, "layers": ["tap", "li1", "met1"], "max_cut_gap": 1.0}
                 for ring in layout.rings]
        (out / "layout" / f"{cell}.rings.json").write_text(json.dumps({"cell": cell, "rings": rings}, indent=1) + "\n")
