"""python3 -m sulqa.bench BENCH: the biquad's benches, as signoff runs them or at a named corner."""

import argparse
import os
import sys
import time
from pathlib import Path

# one thread for the solver's BLAS too, set before numpy loads it
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

from sulqa import corners, design, spice  # noqa: E402
from sulqa.bench import circuit, figures, fit, fosc, fsweep, msb, noise, qsweep  # noqa: E402
from sulqa.bench import session as sessions  # noqa: E402

# trnoise draws from this seed, so a bench run repeats exactly
SEED = 1
BENCHES = ("qsweep", "fsweep", "tune", "msb", "fosc", "noise")
BUILT = {"qsweep": qsweep.run, "fsweep": fsweep.run, "msb": msb.run, "fosc": fosc.run, "noise": noise.run}


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m sulqa.bench", description="run one bench of the biquad")
    parser.add_argument("bench", choices=BENCHES)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"),
                        help="corner of the limits (default $SIGNOFF_CORNER)")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"),
                        help="file of models and temperature to include (default $SIGNOFF_HEADER, "
                             "else made from --corner)")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST", "build/netlist/biquad.spice"))
    parser.add_argument("--vdd", type=float, default=None, help="supply in V (default $SIGNOFF_VDD or the corner's)")
    parser.add_argument("--runs", default=os.environ.get("SIGNOFF_DIR", "build/run/bench"),
                        help="folder that holds the run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--sizes", default=str(design.DEFAULT))
    return parser.parse_args(argv)


def setting(args):
    """Corner name, header text and supply of the run."""
    if args.header:
        header = Path(args.header)
        if not header.is_file():
            raise circuit.BenchError(f"no header file {header}")
        text = f'.include "{header.resolve()}"'
        vdd = args.vdd if args.vdd is not None else (os.environ.get("SIGNOFF_VDD") or None)
        if vdd is None:
            raise circuit.BenchError("a header needs --vdd or SIGNOFF_VDD")
        return args.corner or "signoff", text, float(vdd)
    if not args.corner:
        raise circuit.BenchError("name a --corner or a --header")
    text, vdd = circuit.header(args.corner)
    return args.corner, text, args.vdd if args.vdd is not None else vdd


def main(argv=None):
    args = arguments(argv)
    if args.bench not in BUILT:
        print(f"bench: {args.bench} is not built yet", file=sys.stderr)
        return 2
    started = time.monotonic()
    try:
        sizes = design.load(args.sizes)
        corner, header, vdd = setting(args)
        netlist = Path(args.netlist).resolve()
        if not netlist.is_file():
            raise circuit.BenchError(f"no netlist {args.netlist}")
        # the session works inside its run folder, so every path is made absolute first
        deck = circuit.deck(corner, header, netlist, vdd, sizes["bias"]["iref"])
        folder = spice.fresh(Path(args.runs) / args.bench)
        session = sessions.Session(folder, seed=SEED)
        session.load(deck)
        found = BUILT[args.bench](circuit.Biquad(session, vdd))
        found["bench_seconds"] = time.monotonic() - started
        print("\n".join(figures.report(found)))
    except (circuit.BenchError, spice.SpiceError, fit.FitError, figures.FigureError, design.SizingError,
            corners.CornerError, OSError, ValueError) as error:
        print(f"bench {args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
