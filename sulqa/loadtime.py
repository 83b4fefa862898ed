"""ngspice time for the qunit AC bench, with and without the SKY130 loading settings."""

import argparse
import statistics
import subprocess
import sys
import time
from datetime import date
from pathlib import Path

import jinja2

from sulqa import design, pdk, spice

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/biquad.toml"
CELL = "qunit"
EXTRACTED = Path("build/extracted") / f"{CELL}.spice"
SCHEMATIC = Path("build/netlist") / f"{CELL}.spice"
RUNS = Path("build/loadtime")
TEMPLATE = "qunit_ac.sp.j2"
CORNER = "tt"

REPEATS = 3
TOLERANCE = 1e-6
FIGURES = ("icell", "zmag", "zphase")
LOAD_TIME = "Netlist loading time"

MODES = {
    "plain": ["set num_threads=1"],
    "fast": ["set num_threads=1", "set skywaterpdk", "set ng_nomodcheck"],
}


class LoadTimeError(Exception):
    pass


# comparison

def relative_difference(first, second):
    scale = max(abs(first), abs(second))
    if scale == 0:
        return 0.0
    return abs(first - second) / scale


def disagreements(reference, other, tolerance=TOLERANCE):
    missing = sorted(set(reference) ^ set(other))
    if missing:
        raise LoadTimeError(f"figures missing on one side: {', '.join(missing)}")
    return [
        (name, reference[name], other[name])
        for name in sorted(reference)
        if relative_difference(reference[name], other[name]) > tolerance
    ]


def count_devices(text):
    counts = {"transistors": 0, "capacitors": 0, "resistors": 0}
    kinds = {"X": "transistors", "M": "transistors", "C": "capacitors", "R": "resistors"}
    for line in text.splitlines():
        letter = line.strip()[:1].upper()
        if letter in kinds:
            counts[kinds[letter]] += 1
    return counts


# running

def ensure_extracted():
    # Extract on every run, so that a size change never times an old layout.
    target = ROOT / EXTRACTED
    target.unlink(missing_ok=True)
    if not (ROOT / "build" / "gds" / f"{CELL}.gds").is_file():
        raise LoadTimeError(f"no layout build/gds/{CELL}.gds to extract")

    # signoff empties its --out folder first, so its logs go to our own folder
    # rather than the shared build/signoff/biquad.
    command = ["signoff", "extract", CONFIG, CELL, "--to", str(EXTRACTED.parent), "--out", str(RUNS / "extract")]
    print(" ".join(command), flush=True)
    try:
        result = subprocess.run(command, cwd=ROOT)
    except FileNotFoundError:
        raise LoadTimeError("signoff is not on PATH") from None
    if result.returncode != 0:
        raise LoadTimeError(f"signoff extract failed with {result.returncode}")
    if not (ROOT / EXTRACTED).is_file():
        raise LoadTimeError(f"signoff extract wrote no {EXTRACTED}")


def render_deck(netlist_path, sizes):
    # the pfet references carry half of the tail's current
    current = sizes["bias"][CELL]
    return spice.render(TEMPLATE, corner=CORNER, netlist=netlist_path, q=sizes[CELL], tail=current,
                        source=current / 2)


def run_once(folder, deck, mode):
    where = f"{folder}/deck.log"
    try:
        start = time.perf_counter()
        text = spice.run(deck, folder, "deck", init=MODES[mode])
        seconds = time.perf_counter() - start
        figures = spice.figures(text, FIGURES, where)
        load = spice.figures(text, [LOAD_TIME], where)[LOAD_TIME]
    except spice.SpiceError as error:
        raise LoadTimeError(f"{folder.name}: {error}") from None
    return seconds, load, figures


def ngspice_version():
    result = subprocess.run(["ngspice", "--version"], capture_output=True, text=True)
    for line in result.stdout.splitlines():
        if "ngspice-" in line:
            return line.strip("* ").strip()
    raise LoadTimeError("ngspice --version printed no version")


def measure(sources, sizes):
    decks = {source: render_deck(ROOT / path, sizes) for source, path in sources.items()}
    results = {(source, mode): [] for source in sources for mode in MODES}

    # Modes alternate run by run, so a slow spell of the machine falls on both.
    for repeat in range(1, REPEATS + 1):
        for source in sources:
            for mode in MODES:
                folder = ROOT / RUNS / f"{source}_{mode}_{repeat}"
                seconds, load, figures = run_once(folder, decks[source], mode)
                results[source, mode].append((seconds, load, figures))
                print(f"{folder.name:<20} {seconds:7.2f} s", flush=True)
    return results


def report(results):
    failures = []
    print()
    print(f"{'netlist':<10} {'mode':<6} {'wall s':>7} {'load s':>7} " + " ".join(f"{name:>13}" for name in FIGURES))
    for (source, mode), runs in results.items():
        wall = statistics.median(run[0] for run in runs)
        load = statistics.median(run[1] for run in runs)
        figures = runs[0][2]
        print(f"{source:<10} {mode:<6} {wall:7.2f} {load:7.2f} " + " ".join(f"{figures[name]:13.6e}" for name in FIGURES))

        reference = results[source, "plain"][0][2]
        for index, (_, _, other) in enumerate(runs, start=1):
            for name, first, second in disagreements(reference, other):
                failures.append(f"{source} {mode} run {index}: {name} is {second:.6e}, plain run 1 gave {first:.6e}")

    print()
    for source in sorted({source for source, _ in results}):
        plain = statistics.median(run[0] for run in results[source, "plain"])
        fast = statistics.median(run[0] for run in results[source, "fast"])
        print(f"{source}: fast/plain wall time {fast / plain:.3f}")
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sulqa.loadtime", description=__doc__)
    parser.add_argument("--no-schematic", action="store_true", help="time the extracted netlist only")
    args = parser.parse_args(argv)

    try:
        sizes = design.load()
        ensure_extracted()
        sources = {"extracted": EXTRACTED}
        if not args.no_schematic:
            if not (ROOT / SCHEMATIC).is_file():
                raise LoadTimeError(f"no schematic netlist {SCHEMATIC}")
            sources["schematic"] = SCHEMATIC

        extracted = count_devices((ROOT / EXTRACTED).read_text())
        print(f"{date.today().isoformat()}  {ngspice_version()}")
        print(f"{EXTRACTED}: {extracted['transistors']} transistors, {extracted['capacitors']} capacitors, "
              f"{extracted['resistors']} resistors")

        failures = report(measure(sources, sizes))
    except (LoadTimeError, pdk.KitError, design.SizingError, jinja2.TemplateError, OSError) as error:
        print(f"loadtime: {error}", file=sys.stderr)
        return 1

    for failure in failures:
        print(f"loadtime: {failure}", file=sys.stderr)
    if failures:
        return 1
    print(f"figures of the two modes agree within {TOLERANCE:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
