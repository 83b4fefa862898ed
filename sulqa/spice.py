"""Batch ngspice in a run folder of its own, one thread, figures read back as name = number."""

import math
import re
import shutil
import subprocess
from collections.abc import Mapping
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import jinja2
import numpy as np

from sulqa import corners as corner_list
from sulqa import netlist, pdk

# hsa makes ngspice bin a device given with nf by its finger width, as the kit's own spinit does
INIT = ("set ngbehavior=hsa", "set num_threads=1", "set skywaterpdk", "set ng_nomodcheck")
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
# ngspice writes errors unbuffered and the rest of the log in blocks, so an error can
# start in the middle of a printed line (value167 = 1.67Error: no such device).
ERROR = re.compile(r"^\s*error|error:", re.IGNORECASE)
# An operating point (an op, a dc sweep point, the op before ac or tran) that
# ngspice reached only by source stepping or a transient op fails the run. A
# transient op returns wherever its ramp stopped (a current into a lone
# capacitor gives 10 V), and on the biquad's loop either means a missing
# nodeset. Gmin stepping ends with a Newton solve of the unchanged circuit and
# is accepted.
FALLBACK = re.compile(r"starting source stepping|source stepping failed|transient op started", re.IGNORECASE)
# a nodeset or .ic on a net the deck does not have, which ngspice ignores with a warning
NO_NODE = re.compile(r"on non-existent node - (\S+)", re.IGNORECASE)
NET = re.compile(r"\w[\w.]*")


# ngspice's first random draw changes only slowly from one seed to the next
# (seeds 1 and 2 give nearly the same first sample), so sample k runs with the
# seed SEED_STEP k
SEED_STEP = 1000003

# Every run folder gets this file when a run makes it, and a folder is only
# emptied if it holds one, so a --runs that names some other folder loses nothing.
MARK = ".sulqa-run"


class SpiceError(RuntimeError):
    pass


def fresh(folder):
    """An empty run folder: made, or emptied if a run made it; a folder with other files in it fails."""
    folder = Path(folder)
    if folder.is_symlink() or (folder.exists() and not folder.is_dir()):
        raise SpiceError(f"{folder} is not a plain folder, so it is not used as a run folder")
    if folder.exists() and any(folder.iterdir()):
        if not (folder / MARK).is_file():
            raise SpiceError(f"{folder} holds files and no {MARK}, so it was not made by a run and nothing "
                             f"in it is removed; remove it or name another run folder")
        shutil.rmtree(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / MARK).write_text("run folder; the next run empties it\n")
    return folder


def models():
    return pdk.spice_lib()


def render(template, **context):
    """A deck from templates/, with the kit's model library as models."""
    return netlist.environment().get_template(template).render(models=models(), **context)


def nodeset_lines(nodeset):
    """A .nodeset line for each net of a mapping of net name to volts."""
    if nodeset is None:
        return []
    if not isinstance(nodeset, Mapping):
        raise SpiceError(f"nodeset must map net names to volts, not {nodeset!r}")
    lines = []
    for net, volts in nodeset.items():
        if not isinstance(net, str) or not NET.fullmatch(net):
            raise SpiceError(f"nodeset: {net!r} is not a net name")
        if isinstance(volts, bool) or not isinstance(volts, (int, float)) or not math.isfinite(volts):
            raise SpiceError(f"nodeset: {net} = {volts!r} is not a finite number of volts")
        lines.append(f".nodeset v({net})={volts:.12g}")
    return lines


def with_nodeset(deck, nodeset):
    """deck with nodeset's lines after its title line."""
    lines = nodeset_lines(nodeset)
    if not lines:
        return deck
    title, _, rest = deck.partition("\n")
    return "\n".join([title, *lines, rest])


def run(deck, folder, name, timeout=None, init=INIT, nodeset=None):
    """Write deck to folder/name.sp, with a .nodeset for each net of nodeset, and run it; the log text comes back.

    SpiceError, naming the deck, comes of a run that ngspice fails or reports
    an error in, that reaches an operating point only by source stepping or a
    transient op, or whose .nodeset or .ic names a node the deck does not have.
    """
    deck = with_nodeset(deck, nodeset)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    log.unlink(missing_ok=True)
    path.write_text(deck)
    try:
        with log.open("w") as out:
            result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=out,
                                    stderr=subprocess.STDOUT, timeout=timeout)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice ran past {timeout} s on {path}") from None
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited with {result.returncode} on {path}, see {log}")
    for line in text.splitlines():
        if ERROR.search(line):
            raise SpiceError(f"ngspice reported an error on {path}: {line.strip()}")
    fallback = FALLBACK.search(text)
    if fallback:
        raise SpiceError(f"ngspice printed '{fallback.group(0)}' on {path}, so an operating point was not "
                         f"reached by Newton or gmin stepping, see {log}")
    missing = NO_NODE.search(text)
    if missing:
        raise SpiceError(f"{path} gives a .nodeset or .ic for node {missing.group(1).rstrip(',')}, "
                         "which it does not have")
    return text


def figures(text, names, where="ngspice output"):
    """Each name's one value from lines of the form name = number."""
    found = {}
    for name in names:
        words = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if not words:
            raise SpiceError(f"no {name} in {where}")
        if len(words) > 1:
            raise SpiceError(f"{name} is printed {len(words)} times in {where}")
        if not NUMBER.fullmatch(words[0]) or not math.isfinite(float(words[0])):
            raise SpiceError(f"{name} is not a number in {where}: {words[0]!r}")
        found[name] = float(words[0])
    return found


def wrdata(path, header, least=1):
    """The rows of a wrdata file written with wr_vecnames and wr_singlescale, as an array.

    The first line must name exactly the columns of header (case aside), and
    every row must hold that many finite numbers; fewer than least rows fail.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise SpiceError(f"cannot read {path}: {error.strerror}") from None
    header = [name.lower() for name in header]
    if not lines or lines[0].lower().split() != header:
        raise SpiceError(f"{path}: header is not {' '.join(header)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise SpiceError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if len(values) != len(header):
            raise SpiceError(f"{path}:{number}: {len(values)} columns, expected {len(header)}")
        rows.append(values)
    if len(rows) < least:
        raise SpiceError(f"{path}: {len(rows)} rows, expected at least {least}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SpiceError(f"{path}: a value is not finite")
    return data


def each(job, items, workers=1):
    """job(item) for every item, over a number of worker threads, results in order."""
    items = list(items)
    if workers <= 1:
        return [job(item) for item in items]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(job, items))


def sweep(template, names, runs, read, context=None, workers=1, limits=corner_list.LIMITS, timeout=None,
          errors=(), seeds=None, nodeset=None):
    """One deck a corner, each run in a fresh runs/<corner>/ (see fresh), read back as read(text, folder).

    read is a list of figure names or a function of the log text and the run
    folder; context is a dict or a function of the corner name and its entry,
    added to the corner's process, temp and vdd. nodeset is a mapping of net
    to volts or a function of the corner name and its entry that gives one,
    written into every deck as run does. With seeds, every corner runs
    once a seed on the kit's mismatch section (process_mm), with SEED_STEP times
    the seed passed to the template for its .option seed, in
    runs/<corner>_mm<seed>/, and the results are keyed by (corner, seed). A
    failure of ngspice, of the template or of the reader (its own error types
    in errors) comes back as a SpiceError that names the corner and the deck.
    """
    every = corner_list.load(limits)
    chosen = corner_list.pick(every, names)
    stem = Path(template).name.removesuffix(".j2").removesuffix(".sp")
    if seeds is None:
        jobs = [(name, None) for name in chosen]
    else:
        seeds = list(seeds)
        if not seeds or any(isinstance(seed, bool) or not isinstance(seed, int) or seed < 1 for seed in seeds):
            raise SpiceError(f"mismatch seeds must be whole numbers from 1, not {seeds!r}")
        if len(set(seeds)) != len(seeds):
            raise SpiceError("a mismatch seed is given twice")
        jobs = [(name, seed) for name in chosen for seed in seeds]

    def job(item):
        name, seed = item
        corner = chosen[name]
        label = name if seed is None else f"{name}_mm{seed}"
        folder = Path(runs) / label
        try:
            values = {"corner": name, "process": corner["process"], "temp": corner["temp"], "vdd": corner["vdd"]}
            if seed is not None:
                values.update(process=f"{corner['process']}_mm", seed=SEED_STEP * seed)
            values.update(context(name, corner) if callable(context) else (context or {}))
            nets = nodeset(name, corner) if callable(nodeset) else nodeset
            deck = with_nodeset(render(template, **values), nets)
            fresh(folder)
            text = run(deck, folder, stem, timeout)
            if callable(read):
                return read(text, folder)
            return figures(text, read, f"{folder / stem}.log")
        except (SpiceError, OSError, jinja2.TemplateError, *errors) as error:
            raise SpiceError(f"{label}: {template}: {error}") from None

    results = each(job, jobs, workers)
    keys = [name if seed is None else (name, seed) for name, seed in jobs]
    return dict(zip(keys, results))
