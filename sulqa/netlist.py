"""Schematic netlists rendered from templates/*.sp.j2, one cell a file."""

import argparse
import sys
from pathlib import Path

import jinja2

from sulqa import design, outputs

TEMPLATES = Path(__file__).resolve().parent.parent / "templates"
CELLS = {"qunit": "q", "funit": "f"}


def environment():
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(TEMPLATES)),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
        trim_blocks=True,
    )


def render(cell, sizes, dummies=True):
    """A drawn cell's netlist; dummies=False gives the unit as it stands in an array."""
    if cell not in CELLS:
        raise KeyError(f"no template for cell {cell}")
    template = environment().get_template(f"{cell}.sp.j2")
    return template.render({CELLS[cell]: sizes[cell], "dummies": dummies})


# the whole block, rendered from every cell's template by sulqa.cells
BLOCK = "biquad"


def paths(out):
    return [Path(out) / f"{cell}.spice" for cell in (*CELLS, BLOCK)]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sulqa.netlist", description="render the cell netlists")
    parser.add_argument("--sizes", default=str(design.DEFAULT))
    parser.add_argument("--out", default="build/netlist")
    args = parser.parse_args(argv)
    out = Path(args.out)
    try:
        outputs.clear(out, paths(out))
        sizes = design.load(args.sizes)
        # sulqa.cells renders through this module, so it is imported here
        from sulqa import cells
        texts = [render(cell, sizes) for cell in CELLS] + [cells.biquad(sizes)]
        out.mkdir(parents=True, exist_ok=True)
        for path, text in zip(paths(out), texts):
            path.write_text(text)
    except (outputs.OutputError, design.SizingError, jinja2.TemplateError, KeyError, OSError, ValueError) as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
