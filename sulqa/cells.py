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


def leg(reference, current, iref, where):
    """A mirror leg of the reference's length, its width scaled to current / iref on the grid."""
    width = pdk.snap(pdk.to_nm(reference["w"]) * current / iref)
    if width < pdk.RULES["gate_width"]:
        raise CellError(f"the {where} leg would be {width / 1000} um wide, under the least width")
    return {"w": width / 1000, "l": reference["l"], "fingers": 1}


def lines(sizes):
    """Every bias line: its diode, the current through it and the mirror leg that feeds it."""
    bias = sizes["bias"]
    reference = sizes["reference"]
    iref = bias["iref"]
    found = []

    def add(name, kind, diode, current):
        # an nfet diode is fed from the pfet master, a pfet diode sinks into the IREF mirror
        source = reference["p"] if kind == "n" else reference["n"]
        found.append({"name": name, "kind": kind, "diode": diode, "current": current,
                      "leg": leg(source, current, iref, name)})

    for line, part in (("I", "integrator"), ("L", "loss"), ("N", "input")):
        tail, load = sizes[part]["tail"], sizes[part]["load"]
        add(f"NB_{line}", "n", finger(tail), bias[part] / tail["fingers"])
        add(f"PB_{line}", "p", finger(load), bias[part] / load["fingers"])
    add("NB_C", "n", finger(sizes["cmfb"]["tail"], sizes["cmfb"]["tail"]["fingers"]), bias["cmfb"] / 2)
    add("NB", "n", finger(sizes["qunit"]["tail"], sizes["qunit"]["tail"]["fingers"]), bias["qunit"])
    return found


def bias_supply(sizes):
    """Designed VDD current of the bias cell in uA, QTRIM at VSS.

    The pfet master carries IREF, every line its own current, the Q-bank
    replica one unit, and the trim leg its full current, which QTRIM only
    steers. The VCM divider's few nA are left out.
    """
    bias = sizes["bias"]
    return bias["iref"] + sum(line["current"] for line in lines(sizes)) + bias["qunit"] + bias["trim"]


def bias_context(sizes):
    bias = sizes["bias"]
    reference = sizes["reference"]
    trim = sizes["trim"]
    return {
        "r": reference,
        "lines": lines(sizes),
        "master": leg(reference["n"], bias["iref"], bias["iref"], "master"),
        "trim_leg": leg(reference["p"], bias["trim"], bias["iref"], "trim"),
        "unit_tail": sizes["qunit"]["tail"],
        "unit_sources": finger(sizes["qunit"]["source"], 2),
        "trim_tail": trim["tail"],
        "trim_sources": finger(trim["source"], 2 * trim["source"]["fingers"]),
    }


def render(cell, sizes, name=None):
    """One subcircuit: ota (name one of OTAS), qbase, cmfb, bias, or a drawn cell."""
    environment = netlist.environment()
    if cell == "ota":
        if name not in OTAS:
            raise CellError(f"no transconductor {name!r}; they are {', '.join(OTAS)}")
        part = OTAS[name]
        return environment.get_template("ota.sp.j2").render(
            name=name, part=sizes[part], control=sizes["control"][part])
    if cell == "qbase":
        return environment.get_template("qbase.sp.j2").render(q=sizes["qbase"])
    if cell == "cmfb":
        return environment.get_template("cmfb.sp.j2").render(c=sizes["cmfb"])
    if cell == "bias":
        return environment.get_template("bias.sp.j2").render(**bias_context(sizes))
    if cell in netlist.CELLS:
        return netlist.render(cell, sizes)
    raise CellError(f"no cell {cell!r}")


def library(sizes):
    """Every subcircuit of the biquad that has a template, as one text."""
    parts = [render("ota", sizes, name) for name in OTAS]
    parts += [render(cell, sizes) for cell in ("qbase", "cmfb", "bias", *netlist.CELLS)]
    return "\n".join(parts)


def load(path=design.DEFAULT):
    return library(design.load(path))
