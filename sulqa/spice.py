"""Batch ngspice in a run folder of its own, one thread, figures read back as name = number."""

import math
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from sulqa import pdk

# hsa makes ngspice bin a device given with nf by its finger width, as the kit's own spinit does
INIT = ("set ngbehavior=hsa", "set num_threads=1", "set skywaterpdk", "set ng_nomodcheck")
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
ERROR = re.compile(r"^\s*(error|.*\berror\b:)", re.IGNORECASE)


class SpiceError(RuntimeError):
    pass


def models():
    return pdk.spice_lib()


def run(deck, folder, name, timeout=None):
    """Write deck to folder/name.sp and run it; the log text comes back."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(INIT) + "\n")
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
        if ERROR.match(line):
            raise SpiceError(f"ngspice reported an error on {path}: {line.strip()}")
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


def each(job, items, workers=1):
    """job(item) for every item, over a number of worker threads, results in order."""
    items = list(items)
    if workers <= 1:
        return [job(item) for item in items]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(job, items))
