import argparse
import sys

from sulqa import design
from sulqa.layout import cells


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sulqa.layout", description="write Magic Tcl for the unit cells")
    parser.add_argument("--sizes", default=str(design.DEFAULT))
    parser.add_argument("--out", default="build")
    args = parser.parse_args(argv)
    try:
        sizes = design.load(args.sizes)
        cells.write(sizes, args.out)
    except (design.SizingError, ValueError, KeyError) as error:
        print(f"layout: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
