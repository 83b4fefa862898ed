"""One circuit held in libngspice, run command by command, its output logged in its run folder."""

import ctypes
import ctypes.util
import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sulqa import spice

FALLBACK_LIBRARY = "libngspice.so.0"
LOG = "session.log"
DECK = "circuit.sp"

NO_COMMAND = re.compile(r"no such command available", re.IGNORECASE)
MISSING = re.compile(r"can't find model|could not find model|unable to find definition of model|"
                     r"could not find a valid modelname|unknown subckt", re.IGNORECASE)
# lines of the deck that ngspice drops with no more than a warning
DROPPED = re.compile(r"is not a valid \w+ instance line, ignored|illegal continuation line", re.IGNORECASE)
GMIN = re.compile(r"gmin stepping completed", re.IGNORECASE)
SOURCE = re.compile(r"[a-z]\w*", re.IGNORECASE)
PARAMETER = re.compile(r"@[a-z][\w.#]*\[\w+\]", re.IGNORECASE)
VECTOR = re.compile(r"[a-z][\w.#]*|[vi]\([\w.#]+\)", re.IGNORECASE)
SETTING = re.compile(r"set\s+(\w+)\s*(?:=\s*(\S+))?", re.IGNORECASE)
# quit frees memory that the library frees again (free(): invalid pointer, abort), and
# the bg_ commands start a thread we do not wait for
REFUSED = re.compile(r"(quit|exit|bg_\w*)\b", re.IGNORECASE)
KINDS = ("dec", "oct", "lin")
NOISE_OUTPUT = re.compile(r"v\(\w+(?:,\w+)?\)", re.IGNORECASE)
CIRCUITS = 100


class SessionError(spice.SpiceError):
    pass


@dataclass(frozen=True)
class Noise:
    """Output noise densities in V/sqrt(Hz) and their total over the sweep in V rms (trapezoid rule)."""
    frequency: np.ndarray
    density: np.ndarray
    total: float
    devices: dict


class VectorInfo(ctypes.Structure):
    _fields_ = [("v_name", ctypes.c_char_p), ("v_type", ctypes.c_int), ("v_flags", ctypes.c_short),
                ("v_realdata", ctypes.POINTER(ctypes.c_double)), ("v_compdata", ctypes.POINTER(ctypes.c_double)),
                ("v_length", ctypes.c_int)]


SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
CONTROLLED_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                                   ctypes.c_void_p)

# the library, loaded once, and the one session it serves
LIBRARY = None
_library = None
_live = None


def library():
    """libngspice, loaded on first use with the prototypes we call."""
    global _library
    if _library is not None:
        return _library
    name = LIBRARY or ctypes.util.find_library("ngspice") or FALLBACK_LIBRARY
    try:
        loaded = ctypes.CDLL(name)
    except OSError as error:
        raise SessionError(f"cannot load libngspice ({name}): {error}") from None
    try:
        loaded.ngSpice_Init.argtypes = [SEND_CHAR, SEND_STAT, CONTROLLED_EXIT, ctypes.c_void_p, ctypes.c_void_p,
                                        ctypes.c_void_p, ctypes.c_void_p]
        loaded.ngSpice_Init.restype = ctypes.c_int
        loaded.ngSpice_Command.argtypes = [ctypes.c_char_p]
        loaded.ngSpice_Command.restype = ctypes.c_int
        loaded.ngSpice_Reset.argtypes = []
        loaded.ngSpice_Reset.restype = ctypes.c_int
        loaded.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        loaded.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        loaded.ngSpice_CurPlot.argtypes = []
        loaded.ngSpice_CurPlot.restype = ctypes.c_char_p
        loaded.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]
        loaded.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
        loaded.ngSpice_AllPlots.argtypes = []
        loaded.ngSpice_AllPlots.restype = ctypes.POINTER(ctypes.c_char_p)
    except AttributeError as error:
        raise SessionError(f"{name} is not the shared ngspice library: {error}") from None
    _library = loaded
    return loaded


# The callbacks live as long as the process because the library keeps their
# addresses after a reset. They only pass what they get to the live session.

def _send_char(text, ident, user):
    if _live is not None:
        _live._printed(text)
    return 0


def _send_stat(text, ident, user):
    return 0


def _controlled_exit(status, immediate, quit, ident, user):
    if _live is not None:
        _live._exited(status)
    return 0


CALLBACKS = (SEND_CHAR(_send_char), SEND_STAT(_send_stat), CONTROLLED_EXIT(_controlled_exit))


def strings(pointer):
    """The strings of a NULL-terminated char ** from the library."""
    found = []
    if not pointer:
        return found
    index = 0
    while pointer[index]:
        found.append(pointer[index].decode(errors="replace"))
        index += 1
    return found


def number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise SessionError(f"{what} must be a number, not {value!r}")
    if not math.isfinite(value):
        raise SessionError(f"{what} must be finite, not {value!r}")
    return float(value)


class Session:
    """libngspice with its init lines read from folder/.spiceinit, every printed line in folder/session.log.

    The library holds one circuit for the whole process, so a second live
    session is refused. The process works in folder while the session is
    open, because ngspice reads .spiceinit from the current folder when it
    starts and writes relative paths there. close() (or the end of a with
    block) resets the library and returns to the former folder.
    """

    def __init__(self, folder, init=spice.INIT, seed=None):
        global _live
        if _live is not None:
            raise SessionError(f"libngspice already runs a session in {_live.folder}; one process holds one")
        self.folder = Path(folder).resolve()
        self.log = self.folder / LOG
        # ngspice seeds its random sources (trnoise) from the clock unless rndseed
        # is set before it starts, so a fixed seed goes into .spiceinit
        if seed is not None:
            if isinstance(seed, bool) or not isinstance(seed, int) or seed < 1:
                raise SessionError(f"seed must be a whole number from 1, not {seed!r}")
            init = tuple(init) + (f"set rndseed={seed}",)
        self.gmin_steps = 0
        self.ended = None
        self._lines = []
        self._exit = None
        self._home = None
        self._out = None
        lib = library()

        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text("".join(f"{line}\n" for line in init))
        self._out = self.log.open("w")
        self._home = os.getcwd()
        os.chdir(self.folder)
        _live = self
        try:
            status = lib.ngSpice_Init(*CALLBACKS, None, None, None, None)
        except Exception as error:
            self._release()
            raise SessionError(f"ngSpice_Init failed: {error}") from None
        if status != 0:
            self._release()
            raise SessionError(f"ngSpice_Init returned {status}, see {self.log}")
        try:
            self._check_init(init)
        except BaseException:
            self.close()
            raise

    def __enter__(self):
        return self

    def __exit__(self, *failure):
        self.close()

    def close(self):
        """Reset the library and return to the folder the session started in."""
        if _live is not self:
            return
        try:
            library().ngSpice_Reset()
        finally:
            self._release()

    def _release(self):
        global _live
        if self._out is not None:
            self._out.close()
            self._out = None
        if self._home is not None:
            os.chdir(self._home)
            self._home = None
        if _live is self:
            _live = None
        if self.ended is None:
            self.ended = "the session was closed"

    def _end(self, reason):
        self.ended = reason
        self.close()
        self.ended = reason

    # output of the library

    def _printed(self, text):
        text = text.decode(errors="replace") if isinstance(text, bytes) else str(text)
        pieces = text.split("\n")
        if len(pieces) > 1 and not pieces[-1]:
            pieces.pop()
        for piece in pieces:
            for prefix in ("stdout ", "stderr "):
                if piece.startswith(prefix):
                    piece = piece[len(prefix):]
                    break
            self._line(piece)

    def _line(self, line):
        # progress lines (Reference value : ...) end in a carriage return and
        # come when a timer fires, so they are logged but not returned
        progress = line.endswith("\r")
        line = line.rstrip("\r\n")
        if self._out is not None:
            self._out.write(line + "\n")
            self._out.flush()
        if not progress:
            self._lines.append(line)

    def _exited(self, status):
        self._exit = status

    # commands

    def _run(self, text, check=True):
        if self.ended is not None:
            raise SessionError(f"session in {self.folder} has ended ({self.ended}), so '{text}' was not run")
        if "\n" in text or not text.strip():
            raise SessionError(f"one command a call, not {text!r}")
        lib = library()
        self._lines = []
        self._out.write(f"ngspice -> {text}\n")
        status = lib.ngSpice_Command(text.encode())
        # ngspice holds a printed line back until its newline, which a bare
        # echo gives without printing anything of its own
        lib.ngSpice_Command(b"echo")
        lines = self._lines
        self._lines = []

        if self._exit is not None:
            self._end(f"ngspice exited with status {self._exit} on '{text}'")
            raise SessionError(f"ngspice exited with status {self._exit} on '{text}', see {self.log}")
        for line in lines:
            if spice.FALLBACK.search(line):
                self._end(f"'{line.strip()}' on '{text}'")
                raise SessionError(f"ngspice printed '{line.strip()}' on '{text}', so an operating point was not "
                                   f"reached by Newton or gmin stepping; the session is ended, see {self.log}")
        for index, line in enumerate(lines):
            if check and (spice.ERROR.search(line) or NO_COMMAND.search(line) or spice.NO_NODE.search(line)):
                # the lines after an error name the deck line and the cause
                detail = " ".join(part.strip() for part in lines[index:index + 3])
                raise SessionError(f"ngspice reported an error on '{text}': {detail}, see {self.log}")
        if check and status != 0:
            raise SessionError(f"ngspice refused '{text}' (status {status}), see {self.log}")
        self.gmin_steps += sum(1 for line in lines if GMIN.search(line))
        return lines

    def _check_init(self, init):
        lines = self._run("set")
        shown = {}
        for line in lines:
            words = line.removeprefix("*").split(None, 1)
            if words:
                shown[words[0]] = words[1].strip() if len(words) > 1 else ""
        for line in init:
            match = SETTING.fullmatch(line.strip())
            if not match:
                continue
            name, value = match.group(1), match.group(2)
            if name not in shown or (value is not None and shown[name] != value):
                self._end(f"{line} did not take effect")
                raise SessionError(f"ngspice did not take '{line}' from {self.folder / '.spiceinit'}, see {self.log}")

    def command(self, text):
        """Run one command; the lines it printed come back."""
        if REFUSED.match(text.strip()):
            raise SessionError(f"'{text}' is not run in a session")
        return self._run(text)

    def load(self, deck_text):
        """Write deck_text to folder/circuit.sp and load it in place of any circuit before."""
        title = deck_text.partition("\n")[0].strip()
        if not title:
            raise SessionError("the deck has no title line")
        # a failed load can leave its circuit behind as well
        for _ in range(CIRCUITS):
            if self._circuit() is None:
                break
            self._run("destroy all")
            self._run("remcirc")
        else:
            raise SessionError(f"more than {CIRCUITS} circuits are loaded, see {self.log}")
        (self.folder / DECK).write_text(deck_text if deck_text.endswith("\n") else deck_text + "\n")
        lines = self._run(f"source {DECK}")
        for line in lines:
            if MISSING.search(line) or DROPPED.search(line):
                raise SessionError(f"{self.folder / DECK}: {line.strip()}, see {self.log}")
        if self._circuit() != title:
            raise SessionError(f"no circuit {title!r} is loaded after {self.folder / DECK}, see {self.log}")
        return lines

    def _circuit(self):
        """The title of the current circuit, None without one."""
        titles = [line.partition(":")[2].strip() for line in self._run("state", check=False)
                  if line.startswith("Current circuit:")]
        return titles[0] if titles else None

    def alter(self, name, value):
        """alter name = value, name a source (vq0) or a device parameter (@m1[w])."""
        if not isinstance(name, str) or not (SOURCE.fullmatch(name) or PARAMETER.fullmatch(name)):
            raise SessionError(f"{name!r} is not a source or a device parameter such as @m1[w]")
        value = number(value, f"{name}'s value")
        return self._run(f"alter {name} = {value:.12g}")

    # analyses

    def _plot(self):
        plot = library().ngSpice_CurPlot()
        return plot.decode() if plot else ""

    def plots(self):
        """The names of the plots the library holds."""
        return strings(library().ngSpice_AllPlots())

    def vector(self, name):
        """The named vector of the current plot, complex where the plot is."""
        if self.ended is not None:
            raise SessionError(f"session in {self.folder} has ended ({self.ended})")
        if not isinstance(name, str) or not name.strip():
            raise SessionError(f"{name!r} is not a vector name")
        info = library().ngGet_Vec_Info(name.encode())
        if not info:
            raise SessionError(f"no vector {name} in plot {self._plot()}")
        info = info.contents
        length = info.v_length
        if length <= 0:
            raise SessionError(f"vector {name} of plot {self._plot()} is empty")
        if info.v_compdata:
            pairs = np.ctypeslib.as_array(info.v_compdata, shape=(2 * length,)).copy()
            return pairs[0::2] + 1j * pairs[1::2]
        if info.v_realdata:
            return np.ctypeslib.as_array(info.v_realdata, shape=(length,)).copy()
        raise SessionError(f"vector {name} of plot {self._plot()} holds no data")

    def _analysis(self, text, kind):
        # old plots go first, so the library holds one analysis at a time
        self._run("destroy all")
        self._run(text)
        plot = self._plot()
        if not plot.startswith(kind):
            raise SessionError(f"'{text}' left plot {plot!r}, not an {kind} plot, see {self.log}")
        return plot

    def op(self):
        """The operating point, every vector of its plot by lower-case name."""
        plot = self._analysis("op", "op")
        values = {}
        for name in strings(library().ngSpice_AllVecs(plot.encode())):
            data = self.vector(name)
            if data.shape != (1,) or np.iscomplexobj(data) or not np.isfinite(data[0]):
                raise SessionError(f"op vector {name} is not one finite real value: {data!r}")
            values[name.lower()] = float(data[0])
        if not values:
            raise SessionError(f"op plot {plot} holds no vectors")
        return values

    def ac(self, kind, points, start, stop, vectors):
        """ac kind points start stop; the frequencies and each named vector (bpp, v(bpp), vdd#branch)."""
        if kind not in KINDS:
            raise SessionError(f"ac sweep kind must be one of {', '.join(KINDS)}, not {kind!r}")
        if isinstance(points, bool) or not isinstance(points, (int, np.integer)) or points < 1:
            raise SessionError(f"ac points must be a whole number from 1, not {points!r}")
        start = number(start, "ac start")
        stop = number(stop, "ac stop")
        if not 0 < start <= stop:
            raise SessionError(f"ac needs 0 < start <= stop, not {start:g} to {stop:g}")
        if isinstance(vectors, str):
            vectors = [vectors]
        for name in vectors:
            if not isinstance(name, str) or not VECTOR.fullmatch(name):
                raise SessionError(f"{name!r} is not a node voltage or branch current name")
        self._analysis(f"ac {kind} {points} {start:.12g} {stop:.12g}", "ac")
        frequency = self.vector("frequency").real
        if frequency.size < 1 or not np.all(np.isfinite(frequency)):
            raise SessionError("ac frequencies are missing or not finite")
        responses = {}
        for name in vectors:
            data = np.asarray(self.vector(name), dtype=complex)
            if data.shape != frequency.shape or not np.all(np.isfinite(data)):
                raise SessionError(f"ac vector {name} has {data.size} values for {frequency.size} frequencies "
                                   "or a value that is not finite")
            responses[name] = data
        return frequency, responses

    def tran(self, step, stop, vectors, start=0.0, max_step=None, uic=False):
        """tran step stop [start [max_step]] [uic]; the time points and each named vector (real)."""
        step = number(step, "tran step")
        stop = number(stop, "tran stop")
        start = number(start, "tran start")
        if not 0 < step < stop or not 0 <= start < stop:
            raise SessionError(f"tran needs 0 < step < stop and 0 <= start < stop, not {step:g}, {stop:g}, {start:g}")
        text = f"tran {step:.12g} {stop:.12g} {start:.12g}"
        if max_step is not None:
            max_step = number(max_step, "tran max_step")
            if not max_step > 0:
                raise SessionError(f"tran max_step must be positive, not {max_step:g}")
            text += f" {max_step:.12g}"
        if uic:
            text += " uic"
        if isinstance(vectors, str):
            vectors = [vectors]
        for name in vectors:
            if not isinstance(name, str) or not VECTOR.fullmatch(name):
                raise SessionError(f"{name!r} is not a node voltage or branch current name")
        self._analysis(text, "tran")
        time = self.vector("time").real
        if time.size < 2 or not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
            raise SessionError("tran time points are missing, not finite or not rising")
        waves = {}
        for name in vectors:
            data = self.vector(name)
            if np.iscomplexobj(data) or data.shape != time.shape or not np.all(np.isfinite(data)):
                raise SessionError(f"tran vector {name} has {data.size} values for {time.size} time points "
                                   "or a value that is not finite or real")
            waves[name] = data
        return time, waves

    def noise(self, output, source, kind, points, start, stop, devices=False):
        """noise output source kind points start stop; a Noise of the output density, its total and, with
        devices, each device's share."""
        if not isinstance(output, str) or not NOISE_OUTPUT.fullmatch(output):
            raise SessionError(f"{output!r} is not a noise output such as v(out) or v(outp,outn)")
        if not isinstance(source, str) or not SOURCE.fullmatch(source):
            raise SessionError(f"{source!r} is not an input source name")
        if kind not in KINDS:
            raise SessionError(f"noise sweep kind must be one of {', '.join(KINDS)}, not {kind!r}")
        if isinstance(points, bool) or not isinstance(points, (int, np.integer)) or points < 1:
            raise SessionError(f"noise points must be a whole number from 1, not {points!r}")
        start = number(start, "noise start")
        stop = number(stop, "noise stop")
        if not 0 < start < stop:
            raise SessionError(f"noise needs 0 < start < stop, not {start:g} to {stop:g}")
        text = f"noise {output} {source} {kind} {points} {start:.12g} {stop:.12g}"
        if devices:
            text += " 1"
        self._analysis(text, "noise")

        # ngspice leaves the integrated plot current and the spectra in the one before it
        spectra = [plot for plot in self.plots() if plot.startswith("noise") and plot != self._plot()]
        if len(spectra) != 1:
            raise SessionError(f"noise left plots {self.plots()}, not one spectrum plot beside {self._plot()}")
        self._run(f"setplot {spectra[0]}")
        frequency = self.vector("frequency").real
        if frequency.size < 2 or not np.all(np.isfinite(frequency)) or np.any(np.diff(frequency) <= 0):
            raise SessionError("noise frequencies are missing, not finite or not rising")
        density = self._density("onoise_spectrum", frequency.size)
        # ngspice's own onoise_total comes out nan when one device's density is
        # zero (a bias device at fs_125), so the total is taken from the spectrum
        total = math.sqrt(float(np.trapezoid(density**2, frequency)))
        shares = {}
        if devices:
            names = strings(library().ngSpice_AllVecs(spectra[0].encode()))
            found = {name[len("onoise") + 1:]: name for name in names
                     if name.lower().startswith(("onoise.", "onoise_")) and name.lower() != "onoise_spectrum"}
            for device, name in sorted(found.items()):
                # a device's parts (its _thermal, .id, .1overf, ...) are named below the device's own
                if any(device.rpartition(mark)[0] in found for mark in "._"):
                    continue
                shares[device.lower()] = self._density(name, frequency.size)
            if not shares:
                raise SessionError(f"'{text}' gave no device contributions")
            summed = np.sqrt(sum(share**2 for share in shares.values()))
            if not np.allclose(summed, density, rtol=1e-6, atol=0):
                raise SessionError(f"the device contributions of '{text}' do not add up to onoise_spectrum")
        return Noise(frequency=frequency, density=density, total=total, devices=shares)

    def _density(self, name, size):
        data = self.vector(name)
        if np.iscomplexobj(data) or data.shape != (size,) or not np.all(np.isfinite(data)) or np.any(data < 0):
            raise SessionError(f"noise vector {name} has {data.size} values for {size} frequencies "
                               "or a value that is negative, not finite or not real")
        return data
