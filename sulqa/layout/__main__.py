import argparse
import sys

from sulqa import design, outputs
from sulqa.layout import cells


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sulqa.layout", description="write Magic Tcl for the unit cells")
    parser.add_argument("--sizes", default=str(design.DEFAULT))
    parser.add_argument("--out", default="build")
    args = parser.parse_args(argv)
    try:
        outputs.clear(args.out, [path for cell in cells.CELLS for path in cells.outputs(args.out, cell)])
        sizes = design.load(args.sizes)
        cells.write(sizes, args.out)
    except (outputs.OutputError, design.SizingError, ValueError, KeyError, OSError) as error:
        print(f"layout: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
