"""Subcircuits of the biquad's cells, rendered from templates/ with the sizing file."""

from sulqa import design, netlist, pdk

# doublet transconductors and the part each is sized from
OTAS = {"gm_w1": "integrator", "gm_w2": "integrator", "gm_q": "loss", "gm_in": "input"}


class CellError(ValueError):
    pass


def finger(size, count=1):
    """count fingers of a sizing entry as one device entry."""
    width = pdk.to_nm(size["w"]) // size["fingers"]
    return {"w": width * count / 1000, "l": size["l"], "fingers": count}


def unit(sizes):
    """Current of one mirror finger in uA: IREF over the fingers of its diode."""
    return sizes["bias"]["iref"] / sizes["reference"]["n"]["fingers"]


def leg(sizes, kind, current, where):
    """A mirror leg of whole fingers of the reference device, carrying current (uA).

    Narrow legs scaled by width alone carry several times their share, because
    the threshold of a narrow device differs from that of a wide one, so every
    leg is a number of fingers of the reference's own finger.
    """
    reference = sizes["reference"]["n" if kind == "n" else "p"]
    count = current / unit(sizes)
    fingers = round(count)
    if fingers < 1 or abs(count - fingers) > 1e-6 * count:
        raise CellError(f"the {where} line's {current * 1000:.4g} nA is not a whole number of mirror fingers "
                        f"at {unit(sizes) * 1000:.4g} nA each")
    return finger(reference, fingers)


def lines(sizes):
    """Every bias line: its diode, the current through it and the mirror leg that feeds it."""
    bias = sizes["bias"]
    found = []

    def add(name, kind, diode, current):
        # an nfet diode is fed from the pfet master, a pfet diode sinks into the IREF mirror
        found.append({"name": name, "kind": kind, "diode": diode, "current": current,
                      "leg": leg(sizes, "p" if kind == "n" else "n", current, name)})

    for line, part in (("I", "integrator"), ("L", "loss"), ("N", "input")):
        tail, load = sizes[part]["tail"], sizes[part]["load"]
        add(f"NB_{line}", "n", finger(tail), bias[part] / tail["fingers"])
        add(f"PB_{line}", "p", finger(load), bias[part] / load["fingers"])
    add("NB_C", "n", finger(sizes["cmfb"]["tail"], sizes["cmfb"]["tail"]["fingers"]), bias["cmfb"] / 2)
    add("NB", "n", finger(sizes["qunit"]["tail"], sizes["qunit"]["tail"]["fingers"]), bias["qunit"])
    return found


def bias_supply(sizes):
    """Designed VDD current of the bias cell in uA.

    The pfet master carries its fingers' share of IREF, every line its own
    current and the Q-bank replica one unit. The VCM divider's few nA are left out.
    """
    bias = sizes["bias"]
    master = unit(sizes) * sizes["reference"]["p"]["fingers"]
    return master + sum(line["current"] for line in lines(sizes)) + bias["qunit"]


def bias_context(sizes):
    reference = sizes["reference"]
    return {
        "r": reference,
        "lines": lines(sizes),
        "master": leg(sizes, "n", unit(sizes) * reference["p"]["fingers"], "master"),
        "unit_tail": sizes["qunit"]["tail"],
        "unit_sources": finger(sizes["qunit"]["source"], 2),
        "unit_pair": finger(sizes["qunit"]["pair"], 2),
    }


def trim_context(sizes):
    """The trim cell: its leg is two unit tails on NB, so its current is bias.trim at full scale."""
    trim = sizes["trim"]
    tail, unit_tail = trim["tail"], sizes["qunit"]["tail"]
    units = sizes["bias"]["trim"] / sizes["bias"]["qunit"]
    if tail["fingers"] != round(units) * unit_tail["fingers"] or tail["l"] != unit_tail["l"] \
            or pdk.to_nm(tail["w"]) // tail["fingers"] != pdk.to_nm(unit_tail["w"]) // unit_tail["fingers"]:
        raise CellError(f"trim.tail must be {units:g} unit tails to carry bias.trim from NB")
    return {"t": trim, "steer": sizes["reference"]["steer"],
            "sources": finger(trim["source"], 2 * trim["source"]["fingers"]),
            "pair": finger(trim["pair"], 2 * trim["pair"]["fingers"])}


# banks

Q_BITS = 5
F_BITS = 7


def group(size, units):
    """Device entries of one group of units on shared nets, a unit's device scaled by each factor in units.

    Units of one width are one entry of many fingers; a unit drawn at another
    width (the doubled-unit fault) stays an entry of its own.
    """
    per_finger = pdk.to_nm(size["w"]) // size["fingers"]
    entries = []
    for factor in sorted(set(units)):
        count = units.count(factor) * size["fingers"]
        entries.append({"w": per_finger * factor * count / 1000, "l": size["l"], "fingers": count})
    return entries


def q_groups(sizes):
    """Each bit of the Q bank: its units' width factors and its devices as group entries."""
    found = []
    for bit in range(Q_BITS):
        units = [1] * 2 ** bit
        found.append(bank_group(sizes["qunit"], bit, units))
    return found


def f_groups(sizes):
    return [bank_group(sizes["funit"], bit, [1] * 2 ** bit) for bit in range(F_BITS)]


def bank_group(unit_sizes, bit, units):
    entry = {"bit": bit, "count": len(units), "units": units}
    entry.update({device: group(size, units) for device, size in unit_sizes.items()})
    return entry


def mim_plates(sizes):
    """The MIM plates of both nodes, each node's plates alternating between the senses of its pair."""
    plates = []
    for node in ("bp", "lp"):
        entry = sizes["mim"][node]
        if entry["fingers"] % 2:
            raise CellError(f"mim.{node} has {entry['fingers']} plates; an even count is needed so that "
                            "both nets carry the same bottom-plate load")
        width = pdk.to_nm(entry["w"]) // entry["fingers"] / 1000
        positive, negative = f"{node.upper()}P", f"{node.upper()}N"
        for index in range(entry["fingers"]):
            top, bottom = (positive, negative) if index % 2 == 0 else (negative, positive)
            plates.append({"name": f"{node}{index}", "top": top, "bottom": bottom, "w": width, "l": entry["l"]})
    return plates


def render(cell, sizes, name=None):
    """One subcircuit: ota (name one of OTAS), qbase, cmfb, bias, or a unit of the Q or F array."""
    environment = netlist.environment()
    if cell == "ota":
        if name not in OTAS:
            raise CellError(f"no transconductor {name!r}; they are {', '.join(OTAS)}")
        part = OTAS[name]
        return environment.get_template("ota.sp.j2").render(
            name=name, part=sizes[part], control=sizes["control"].get(part))
    if cell == "qbase":
        return environment.get_template("qbase.sp.j2").render(q=sizes["qbase"])
    if cell == "cmfb":
        return environment.get_template("cmfb.sp.j2").render(c=sizes["cmfb"])
    if cell == "bias":
        return environment.get_template("bias.sp.j2").render(**bias_context(sizes))
    if cell == "trim":
        return environment.get_template("trim.sp.j2").render(**trim_context(sizes))
    if cell == "qbank":
        return environment.get_template("qbank.sp.j2").render(groups=q_groups(sizes), driver=sizes["driver"])
    if cell == "fbank":
        return environment.get_template("fbank.sp.j2").render(groups=f_groups(sizes), driver=sizes["driver"])
    if cell in netlist.CELLS:
        # every simulated unit stands in an array, so none carries dummies of its own
        return netlist.render(cell, sizes, dummies=False)
    raise CellError(f"no cell {cell!r}")


def library(sizes):
    """Every subcircuit of the biquad that has a template, as one text."""
    parts = [render("ota", sizes, name) for name in OTAS]
    parts += [render(cell, sizes) for cell in ("qbase", "cmfb", "bias", *netlist.CELLS)]
    return "\n".join(parts)


BANK_CELLS = ("qbank", "trim", "fbank")


def biquad(sizes):
    """The whole biquad with every subcircuit it uses, as one netlist."""
    parts = [render("ota", sizes, name) for name in OTAS]
    parts += [render(cell, sizes) for cell in ("qbase", "cmfb", "bias", *BANK_CELLS)]
    return netlist.environment().get_template("biquad.sp.j2").render(
        library="\n".join(parts),
        lines=[line["name"] for line in lines(sizes)],
        f_pins=[f"F{bit}" for bit in range(F_BITS)],
        q_pins=[f"Q{bit}" for bit in range(Q_BITS)],
        plates=mim_plates(sizes),
    )


def loop_nodeset(vdd):
    """BP and LP, both nets of each, at VCM (half the supply), where their cmfb holds them.

    Without it ngspice reaches the loop's operating point at tt_27 only after
    gmin stepping, source stepping or a transient op (2,600 to 5,100
    iterations), and with it by Newton in 56.
    """
    return {net: vdd / 2 for net in ("bpp", "bpn", "lpp", "lpn")}


def load(path=design.DEFAULT):
    return library(design.load(path))
