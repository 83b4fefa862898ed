"""Device strips, the cross-coupled pair and guard rings, drawn from layers in nm."""

from dataclasses import dataclass, field

from sulqa.pdk import CONTACT_PITCH, GRID as GRID_STEP, MAGIC, RULES, SD_WIDTH, snap
from sulqa.layout.magic import Box, Layout

R = RULES
HALF_LICON = R["licon"] // 2
PAD_WIDTH = R["licon"] + 2 * R["licon_poly_enclosure"]
PAD_HEIGHT = R["licon"] + 2 * R["licon_poly_enclosure_end"]
NEAR_GAP = R["pc_diff_space"]
BAR_HEIGHT = R["licon"] + 2 * R["licon_poly_enclosure"]
TRACK_PITCH = R["met1_track"] + R["met1_space"] + 120
TRACK_GAP = 250
MIN_TRACK = 400


@dataclass
class Gate:
    net: str
    length: int
    dummy: bool = False


@dataclass
class Strip:
    """One diffusion strip with its gates, contacts and met1 tracks."""

    layout: Layout
    tracks: dict = field(default_factory=dict)


def contact_rows(width):
    count = max(1, (width - 2 * R["licon_diff_enclosure"] + R["licon_space"]) // CONTACT_PITCH)
    span = count * R["licon"] + (count - 1) * R["licon_space"]
    start = snap((width - span) / 2)
    return [start + index * CONTACT_PITCH for index in range(count)]


def strip(name, kind, width, gates, columns, up, down):
    """Draw gates over one diffusion strip and route each column and gate net to a met1 track.

    Columns whose net is in `up` are joined above the strip, those in `down` below it.
    Gate nets are brought to their track through a poly bar above the strip, one bar
    at each end at most. Dummy gates are tied to their inner neighbour column.
    """
    if len(columns) != len(gates) + 1:
        raise ValueError(f"{name}: {len(gates)} gates need {len(gates) + 1} columns")
    for net in columns:
        if net not in up and net not in down:
            raise ValueError(f"{name}: column net {net} has no track")
    paint = MAGIC[kind]
    layout = Layout(name)

    # x positions
    column_x = []
    gate_x = []
    x = 0
    for index, gate in enumerate(gates):
        column_x.append(x)
        x += SD_WIDTH
        gate_x.append((x, x + gate.length))
        x += gate.length
    column_x.append(x)
    length = x + SD_WIDTH
    layout.paint(paint["diff"], Box(0, 0, length, width))

    # contacts and column li
    rows = contact_rows(width)
    li_low = rows[0] - R["li_licon_enclosure"]
    li_high = rows[-1] + R["licon"] + R["li_licon_enclosure"]
    column_li = []
    for x0 in column_x:
        cx = x0 + SD_WIDTH // 2
        for y in rows:
            layout.paint(paint["contact"], Box(cx - HALF_LICON, y, cx + HALF_LICON, y + R["licon"]))
        column_li.append((cx, li_low, li_high))

    # zones above and below the diffusion
    near_up = (width + NEAR_GAP, width + NEAR_GAP + R["licon"])
    near_down = (-NEAR_GAP - R["licon"], -NEAR_GAP)
    bar_y0 = near_up[1] + R["licon_poly_enclosure_end"] + R["poly_space"]
    bar_y1 = bar_y0 + BAR_HEIGHT
    up_base = bar_y1 + TRACK_GAP
    down_base = near_down[0] - R["licon_poly_enclosure_end"] - TRACK_GAP
    tracks = {}
    for index, net in enumerate(up):
        y0 = up_base + index * TRACK_PITCH
        tracks[net] = [y0, y0 + R["met1_track"], []]
    for index, net in enumerate(down):
        y1 = down_base - index * TRACK_PITCH
        tracks[net] = [y1 - R["met1_track"], y1, []]

    def to_track(net, cx, y_from):
        y0, y1, drops = tracks[net]
        centre = (y0 + y1) // 2
        mcon = Box(cx - R["mcon"] // 2, centre - R["mcon"] // 2, cx + R["mcon"] // 2, centre + R["mcon"] // 2)
        layout.paint("li", Box(cx - R["li_width"] // 2, min(y_from, mcon.y0), cx + R["li_width"] // 2, max(y_from, mcon.y1)))
        drops.append(mcon)

    # column routing
    for (cx, low, high), net in zip(column_li, columns):
        if net in up:
            layout.paint("li", Box(cx - R["li_width"] // 2, low, cx + R["li_width"] // 2, high))
            to_track(net, cx, low)
        else:
            layout.paint("li", Box(cx - R["li_width"] // 2, low, cx + R["li_width"] // 2, high))
            to_track(net, cx, high)

    # dummies: pad and contact in the near zone, li patch to both columns
    for index, gate in enumerate(gates):
        x0, x1 = gate_x[index]
        if not gate.dummy:
            continue
        inner = index + 1 if index == 0 else index
        outer = index if index == 0 else index + 1
        net = columns[inner]
        if columns[outer] != net:
            raise ValueError(f"{name}: dummy at gate {index} needs both columns on {net}")
        cx = (x0 + x1) // 2
        ly0, ly1 = near_up if net in up else near_down
        pad = Box(cx - max(PAD_WIDTH, gate.length) // 2, ly0 - R["licon_poly_enclosure_end"],
                  cx + max(PAD_WIDTH, gate.length) // 2, ly1 + R["licon_poly_enclosure_end"])
        if pad.width % 10:
            pad = Box(pad.x0 - 5, pad.y0, pad.x1 + 5, pad.y1)
        if net in up:
            layout.paint("poly", Box(x0, -R["poly_endcap"], x1, pad.y0))
        else:
            layout.paint("poly", Box(x0, pad.y1, x1, width + R["poly_endcap"]))
        layout.paint("poly", pad)
        layout.paint("pc", Box(cx - HALF_LICON, ly0, cx + HALF_LICON, ly1))
        left = min(column_li[inner][0], column_li[outer][0]) - R["li_width"] // 2
        right = max(column_li[inner][0], column_li[outer][0]) + R["li_width"] // 2
        layout.paint("li", Box(left, ly0, right, ly1))

    # gate bars: runs of active gates on one net, the first to the left end, the last to the right
    active = [index for index, gate in enumerate(gates) if not gate.dummy]
    runs = []
    for index in active:
        if runs and gates[runs[-1][-1]].net == gates[index].net:
            runs[-1].append(index)
        else:
            runs.append([index])
    if len(runs) > 2:
        raise ValueError(f"{name}: at most two gate nets per strip")
    pc_offset = R["li_width"] + R["li_space"]
    for run_index, run in enumerate(runs):
        net = gates[run[0]].net
        if net not in up:
            raise ValueError(f"{name}: gate net {net} must have a track above the strip")
        left_end = run_index == 0
        for index in run:
            x0, x1 = gate_x[index]
            layout.paint("poly", Box(x0, -R["poly_endcap"], x1, bar_y1))
        if left_end:
            pc_x = column_li[0][0] - pc_offset
            bar = Box(pc_x - HALF_LICON - R["licon_poly_enclosure_end"], bar_y0, gate_x[run[-1]][1], bar_y1)
        else:
            pc_x = column_li[-1][0] + pc_offset
            bar = Box(gate_x[run[0]][0], bar_y0, pc_x + HALF_LICON + R["licon_poly_enclosure_end"], bar_y1)
        layout.paint("poly", bar)
        pc = Box(pc_x - HALF_LICON, bar_y0 + R["licon_poly_enclosure"], pc_x + HALF_LICON, bar_y1 - R["licon_poly_enclosure"])
        layout.paint("pc", pc)
        to_track(net, pc_x, pc.y0 - R["li_licon_enclosure"])

    # met1 tracks with their contacts
    result = Strip(layout)
    for net, (y0, y1, drops) in tracks.items():
        if not drops:
            continue
        x0 = min(box.x0 for box in drops) - 60
        x1 = max(box.x1 for box in drops) + 60
        if x1 - x0 < MIN_TRACK:
            x1 = x0 + MIN_TRACK
        result.tracks[net] = layout.paint("metal1", Box(x0, y0, x1, y1))
        for box in drops:
            layout.paint("viali", box)
    return result


def device(name, kind, width, length, fingers, dummies, nets):
    """A transistor or MOScap with its fingers side by side and dummies at both ends.

    nets maps d, g, s to net names; a MOScap has its drain and source on one net.
    Sources are routed below the strip and drains above.
    """
    if kind not in MAGIC:
        raise ValueError(f"{name}: unknown device kind {kind}")
    finger_width = width // fingers
    if finger_width * fingers != width:
        raise ValueError(f"{name}: width {width} nm does not split into {fingers} fingers")
    columns = [nets["s"] if index % 2 == 0 else nets["d"] for index in range(fingers + 1)]
    gates = [Gate(nets["g"], length) for _ in range(fingers)]
    if dummies:
        columns = [columns[0]] + columns + [columns[-1]]
        gates = [Gate(columns[0], length, True)] + gates + [Gate(columns[-1], length, True)]
    if kind == "moscap":
        if nets["d"] != nets["s"]:
            raise ValueError(f"{name}: a MOScap has its drain and source on one net")
        up = [nets["g"]]
    else:
        if nets["s"] in (nets["d"], nets["g"]):
            raise ValueError(f"{name}: source shares a net with drain or gate")
        up = [nets["d"]] if nets["d"] == nets["g"] else [nets["d"], nets["g"]]
    return strip(name, kind, finger_width, gates, columns, up, [nets["s"]])


def xcpair(name, width, length, fingers, nets, kind="nfet", gates_crossed=True):
    """Two devices mirrored about a shared source column, gates crossed to the opposite drains.

    Device A sits left and B right. With gates_crossed False both gates take nets["g"],
    which serves a matched pair of current sources.
    """
    half_columns = []
    for index in range(fingers + 1):
        half_columns.append(nets["s"] if (fingers - index) % 2 == 0 else None)
    left = [net or nets["da"] for net in half_columns]
    right = [net or nets["db"] for net in reversed(half_columns)]
    gate_a = nets["db"] if gates_crossed else nets["g"]
    gate_b = nets["da"] if gates_crossed else nets["g"]
    columns = left + right[1:]
    gates = [Gate(gate_a, length) for _ in range(fingers)] + [Gate(gate_b, length) for _ in range(fingers)]
    columns = [columns[0]] + columns + [columns[-1]]
    gates = [Gate(columns[0], length, True)] + gates + [Gate(columns[-1], length, True)]
    up = [nets["da"], nets["db"]]
    if not gates_crossed:
        up.append(nets["g"])
    return strip(name, kind, width, gates, columns, up, [nets["s"]])


def guard_ring(name, box, kind):
    """A closed tap ring on the outside of box, with contacts, li1 and met1 along its whole length.

    kind p is a p+ tap in the substrate, kind n an n+ tap that belongs inside an nwell.
    """
    tap = "psd" if kind == "p" else "nsd"
    contact = "psc" if kind == "p" else "nsc"
    band = R["tap_band"]
    layout = Layout(name)
    outer = box.grown(band)
    horizontal = [
        Box(outer.x0, outer.y0, outer.x1, box.y0),
        Box(outer.x0, box.y1, outer.x1, outer.y1),
    ]
    vertical = [
        Box(outer.x0, box.y0, box.x0, box.y1),
        Box(box.x1, box.y0, outer.x1, box.y1),
    ]
    for layer in (tap, "li", "metal1"):
        for side in horizontal + vertical:
            layout.paint(layer, side)

    # contacts along each side, corners included
    corner = HALF_LICON + R["tap_contact_enclosure"]
    for side in horizontal:
        for cx in cut_positions(side.x0 + corner, side.x1 - corner):
            cut = Box(cx - HALF_LICON, side.cy - HALF_LICON, cx + HALF_LICON, side.cy + HALF_LICON)
            layout.paint(contact, cut)
            layout.paint("viali", cut)
    clear = band // 2 + R["licon"] + R["mcon_space"]
    for side in vertical:
        for cy in cut_positions(outer.y0 + clear, outer.y1 - clear):
            cut = Box(side.cx - HALF_LICON, cy - HALF_LICON, side.cx + HALF_LICON, cy + HALF_LICON)
            layout.paint(contact, cut)
            layout.paint("viali", cut)
    layout.rings.append({"name": name, "kind": kind, "outer": outer, "width": band})
    return layout


def cut_positions(first, last):
    """Centres of cuts spread evenly from first to last, no closer than mcon spacing allows."""
    pitch = R["mcon"] + R["mcon_space"] + 2 * GRID_STEP
    if last - first < pitch:
        return [snap((first + last) / 2)]
    count = (last - first) // pitch + 1
    step = (last - first) / (count - 1)
    return [snap(first + index * step) for index in range(count)]
