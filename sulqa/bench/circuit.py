"""The biquad loaded once in a libngspice session, with its codes, trim and drive set between analyses."""

from pathlib import Path

import numpy as np

from sulqa import cells, corners, netlist, spice
from sulqa.bench import fit as fitting

TARGET = 10.7e6
LOAD = "20f"

# The first sweep finds the peak anywhere the F codes can put it, and the fit
# then runs on a window of +-5 % about it, recentred when the fitted f0 lands
# in the window's outer part.
SEARCH = (4e6, 30e6, 400)
WINDOW = 0.05
WINDOW_POINTS = 41
RECENTRES = 2


class BenchError(RuntimeError):
    pass


def pins():
    return [f"F{bit}" for bit in range(cells.F_BITS)] + [f"Q{bit}" for bit in range(cells.Q_BITS)] + ["QTRIM"]


def header(corner, limits=corners.LIMITS):
    """Model section and temperature of a corner of the limits, for a run outside signoff."""
    entry = corners.pick(corners.load(limits), [corner])[corner]
    return f'.lib "{spice.models()}" {entry["process"]}\n.temp {entry["temp"]:g}', entry["vdd"]


def deck(corner, header_text, netlist_path, vdd, iref):
    return netlist.environment().get_template("bench_biquad.sp.j2").render(
        corner=corner, header=header_text, netlist=str(Path(netlist_path).resolve()), vdd=vdd, iref=iref,
        pins=pins(), load=LOAD, nodeset=cells.loop_nodeset(vdd))


class Biquad:
    def __init__(self, session, vdd):
        self.session = session
        self.vdd = vdd

    def set(self, f_code=None, q_code=None):
        for code, bits, letter in ((f_code, cells.F_BITS, "f"), (q_code, cells.Q_BITS, "q")):
            if code is None:
                continue
            if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < 2 ** bits:
                raise BenchError(f"{letter.upper()} code {code!r} is outside 0 to {2 ** bits - 1}")
            for bit in range(bits):
                self.session.alter(f"v{letter}{bit}", self.vdd if code >> bit & 1 else 0)

    def trim(self, volts):
        self.session.alter("vqtrim", volts)

    def drive(self, mode):
        """Differential (1 V between INP and INN) or common-mode (1 V on both) AC drive."""
        if mode not in ("differential", "common"):
            raise BenchError(f"no drive {mode!r}")
        self.session.alter("@vinp[acmag]", 0.5 if mode == "differential" else 1)
        self.session.alter("@vinn[acmag]", 0.5 if mode == "differential" else 1)
        self.session.alter("@vinn[acphase]", 180 if mode == "differential" else 0)

    def output(self, kind, points, start, stop):
        frequency, vectors = self.session.ac(kind, points, start, stop, ["bpp", "bpn"])
        return np.asarray(frequency, dtype=float), np.asarray(vectors["bpp"]) - np.asarray(vectors["bpn"])

    def search(self):
        """Frequency of the largest BP gain in the search sweep."""
        start, stop, points = SEARCH
        frequency, gain = self.output("dec", points, start, stop)
        if not np.all(np.isfinite(gain)) or not len(gain):
            raise BenchError("the search sweep of BP holds no finite gain")
        peak = int(np.argmax(np.abs(gain)))
        if peak in (0, len(gain) - 1):
            raise BenchError(f"BP peaks at the edge of {start / 1e6:g} to {stop / 1e6:g} MHz "
                             f"({frequency[peak] / 1e6:.4g} MHz)")
        return frequency[peak]

    def response(self, centre=None):
        """The fit of the BP response near its peak, at the codes and trim set now.

        Without a centre the search sweep finds the peak first. A centre in Hz
        skips the search and places the first window there.
        """
        if centre is None:
            centre = self.search()
        elif isinstance(centre, bool) or not isinstance(centre, (int, float)) or not 0 < centre < np.inf:
            raise BenchError(f"window centre {centre!r} is not a positive frequency")
        for _ in range(RECENTRES + 1):
            frequency, gain = self.output("lin", WINDOW_POINTS, centre * (1 - WINDOW), centre * (1 + WINDOW))
            result = fitting.fit(frequency, gain)
            if abs(result.f0 / centre - 1) <= WINDOW / 2:
                return result
            centre = result.f0
        raise BenchError(f"the fitted f0 ({result.f0 / 1e6:.5g} MHz) keeps leaving the fit window")

    def supply(self):
        """VDD current and IREF in A at the codes and trim set now."""
        values = self.session.op()
        try:
            return values["vdd#branch"], values["vref#branch"]
        except KeyError as error:
            raise BenchError(f"the op point has no {error.args[0]}") from None

    def gain(self, frequency):
        """BP's differential output at one frequency, for the drive set now."""
        _, gain = self.output("lin", 1, frequency, frequency)
        if len(gain) != 1:
            raise BenchError(f"an AC run at {frequency:g} Hz gave {len(gain)} points")
        return complex(gain[0])


def search_f(biquad, target=TARGET, bits=cells.F_BITS):
    """The F code whose f0 lies nearest target, by binary search on f0 falling with code; (code, fit, fits run)."""
    seen = {}

    def f0(code):
        if code not in seen:
            biquad.set(f_code=code)
            seen[code] = biquad.response()
        return seen[code].f0

    low, high = 0, 2 ** bits - 1
    if f0(low) < target:
        return low, seen[low], len(seen)
    if f0(high) > target:
        return high, seen[high], len(seen)
    # f0(low) >= target > f0(high)
    while high - low > 1:
        middle = (low + high) // 2
        if f0(middle) >= target:
            low = middle
        else:
            high = middle
    best = min((low, high), key=lambda code: (abs(seen[code].f0 - target), code))
    return best, seen[best], len(seen)
