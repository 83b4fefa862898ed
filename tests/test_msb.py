import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from types import SimpleNamespace

from sulqa.bench import msb
from sulqa.bench.circuit import BenchError
from sulqa.bench.session import Noise

ROOT = Path(__file__).resolve().parent.parent
F0 = 11e6
RATE = 1.5e6


def growing_sine(rate=RATE, start=1e-3, settled=0.05, stop=15e-6, step=2e-9):
    """A sine at F0 whose envelope grows as exp(rate t) from start and levels at settled.

    The envelope is van der Pol's with its saturation at msb.SATURATION of settled,
    lifted to settled near the top as the circuit's is.
    """
    time = np.arange(0, stop, step)
    saturation = msb.SATURATION * settled
    ratio = (saturation / start) ** 2 - 1
    amplitude = saturation / np.sqrt(1 + ratio * np.exp(-2 * rate * time))
    amplitude = amplitude * (1 + (1 / msb.SATURATION - 1) * (amplitude / saturation) ** 8)
    return time, amplitude * np.sin(2 * math.pi * F0 * time + 0.3), amplitude


# envelope

def test_envelope_of_a_steady_sine():
    time = np.arange(0, 5e-6, 3e-9)
    middles, amplitudes = msb.envelope(time, 0.04 * np.sin(2 * math.pi * F0 * time))
    assert len(amplitudes) == pytest.approx(5e-6 * F0, abs=3)
    assert np.allclose(amplitudes, 0.04, rtol=2e-3)
    assert np.allclose(np.diff(middles), 1 / F0, rtol=1e-3)


@pytest.mark.parametrize("time, wave", [
    (None, None),
    ([0, 1e-9], [0, 1]),
    ([0, 2e-9, 1e-9, 3e-9], [0, 1, -1, 0]),
    ([0, 1e-9, 2e-9], [0, float("nan"), 1]),
    ([0, 1e-9, 2e-9], [0, 1]),
    ("garbled", "garbled"),
])
def test_envelope_refuses_bad_waves(time, wave):
    with pytest.raises(BenchError):
        msb.envelope(time, wave)


# steady

def test_steady_takes_a_level_envelope():
    assert msb.steady(np.full(60, 0.05)) == pytest.approx(0.05)


@pytest.mark.parametrize("share, holds", [(0.029, True), (0.031, False), (-0.029, True), (-0.031, False)])
def test_steady_just_inside_and_past_its_tolerance(share, holds):
    amplitudes = np.concatenate([np.full(msb.STEADY_CYCLES, 0.05), np.full(msb.STEADY_CYCLES, 0.05 * (1 + share))])
    assert (msb.steady(amplitudes) is not None) == holds


def test_steady_needs_two_blocks():
    assert msb.steady(np.full(2 * msb.STEADY_CYCLES - 1, 0.05)) is None


def test_steady_refuses_garbled_amplitudes():
    with pytest.raises(BenchError):
        msb.steady([0.05, float("nan")] * msb.STEADY_CYCLES)


# growth

def test_growth_of_a_growing_sine():
    time, wave, _ = growing_sine()
    middles, amplitudes = msb.envelope(time, wave)
    settled = msb.steady(amplitudes)
    assert settled == pytest.approx(0.05, rel=0.01)
    assert msb.growth(middles, amplitudes, 1e-3 / 3, settled) == pytest.approx(RATE, rel=0.02)


def test_growth_needs_enough_cycles():
    time, wave, _ = growing_sine()
    middles, amplitudes = msb.envelope(time, wave)
    with pytest.raises(BenchError):
        msb.growth(middles, amplitudes, 1e-3 / 3, 0.05, least=len(amplitudes))
    with pytest.raises(BenchError):
        msb.growth(middles, amplitudes, 0.01, 0.05)


@pytest.mark.parametrize("floor, settled", [(0, 0.05), (1e-3, float("inf")), (True, 0.05), ("1m", 0.05)])
def test_growth_refuses_bad_levels(floor, settled):
    with pytest.raises(BenchError):
        msb.growth([0, 1, 2], [1e-3, 2e-3, 4e-3], floor, settled)


# agreement

@pytest.mark.parametrize("ratio, passes", [(1.099, True), (1.101, False), (0.901, True), (0.899, False)])
def test_agreement_just_inside_and_past_ten_percent(ratio, passes):
    if passes:
        assert msb.agreement(ratio * RATE, RATE) == pytest.approx(ratio)
    else:
        with pytest.raises(BenchError):
            msb.agreement(ratio * RATE, RATE)


@pytest.mark.parametrize("measured, predicted", [(RATE, 0), (RATE, -RATE), (float("nan"), RATE), (None, RATE)])
def test_agreement_refuses_bad_rates(measured, predicted):
    with pytest.raises(BenchError):
        msb.agreement(measured, predicted)


def test_length_grows_as_the_rate_falls():
    assert msb.length(RATE / 2, 1e-3, 1.8, 1 / F0) > msb.length(RATE, 1e-3, 1.8, 1 / F0)


# the bench's logic on a fake biquad

class FakeSession:
    def __init__(self, rate, dead):
        self.rate = rate
        self.dead = dead
        self.runs = []
        self.commands = []

    def alter(self, name, value):
        pass

    def command(self, text):
        self.commands.append(text)

    def noise(self, output, source, kind, points, start, stop, devices=False):
        frequency = np.array([start, stop])
        density = np.full(2, 1e-7)
        return Noise(frequency=frequency, density=np.sqrt(2) * density, total=0.5e-3 / math.sqrt(2),
                     devices={"m.xdut.xw1.m1": density, "m.xdut.xw2.m1": density})

    def tran(self, step, stop, vectors, start=0.0, max_step=None, uic=False):
        self.runs.append(stop)
        if self.dead:
            time = np.arange(0, stop, 2e-9)
            wave = 1e-3 * np.sin(2 * math.pi * F0 * time) * (1 + 0.5 * np.sin(2 * math.pi * 0.3e6 * time))
        else:
            time, wave, _ = growing_sine(rate=self.rate, stop=stop)
        return time, {"bpp": wave / 2, "bpn": -wave / 2}


class FakeBiquad:
    def __init__(self, dampings=(-0.04, -0.04, -0.04), rate=RATE, dead=False):
        self.dampings = dict(zip(msb.F_CODES, dampings))
        self.session = FakeSession(rate, dead)
        self.vdd = 1.8
        self.f_code = 0

    def set(self, f_code=None, q_code=None):
        if f_code is not None:
            self.f_code = f_code

    def trim(self, volts):
        pass

    def drive(self, mode):
        pass

    def gain(self, frequency):
        return 1e5 + 0j

    def response(self):
        inverse_q = self.dampings[self.f_code]
        # a1 = inverse_q * w0, and a negative 1/Q of -2 RATE / w0 gives the growth RATE
        omega = 2 * math.pi * F0
        scale = RATE / (0.04 * omega / 2)
        return SimpleNamespace(f0=F0, a1=inverse_q * omega * scale, a0=omega ** 2, inverse_q=inverse_q)


def test_run_reads_a_growing_oscillation():
    biquad = FakeBiquad()
    found = msb.run(biquad)
    assert found["oscillates"] == 1
    assert found["growth_ratio"] == pytest.approx(1, abs=0.02)
    assert found["amplitude_mv"] == pytest.approx(50, rel=0.01)
    # the first run settles; the others stop once past the ceiling
    runs = biquad.session.runs
    assert len(runs) == msb.REALIZATIONS
    assert all(later < runs[0] for later in runs[1:])
    # the sources go off after the transient
    assert biquad.session.commands[-1].endswith("[ 0 0 0 0 ]")


@pytest.mark.parametrize("rate, passes", [(RATE * 1.08, True), (RATE * 1.12, False)])
def test_run_fails_when_the_growth_disagrees(rate, passes):
    if passes:
        assert msb.run(FakeBiquad(rate=rate))["growth_ratio"] == pytest.approx(1.08, abs=0.02)
    else:
        with pytest.raises(BenchError):
            msb.run(FakeBiquad(rate=rate))


def test_run_without_growth_prints_no_oscillation():
    biquad = FakeBiquad(dampings=(-0.04, 0.02, -0.04))
    found = msb.run(biquad)
    assert found["oscillates"] == 0 and found["tran_us"] == 0
    assert biquad.session.runs == []


@pytest.mark.parametrize("dampings", [(0.01, -0.04, -0.04), (-0.04, -0.04, 0.01)])
def test_run_needs_negative_damping_at_both_ends(dampings):
    found = msb.run(FakeBiquad(dampings=dampings))
    assert found["oscillates"] == 0
    assert found["growth_ratio"] == pytest.approx(1, abs=0.02)


def test_dead_oscillator_ends_after_its_extensions():
    biquad = FakeBiquad(dead=True)
    found = msb.run(biquad)
    assert found["oscillates"] == 0 and found["amplitude_mv"] == 0
    runs = biquad.session.runs
    assert len(runs) == msb.EXTENSIONS + 1
    assert runs[-1] == pytest.approx(runs[0] * msb.LONGER ** msb.EXTENSIONS)
    assert found["tran_us"] == pytest.approx(runs[-1] * 1e6)


# the bench at tt_27

def bench(*arguments):
    return subprocess.run([sys.executable, "-m", "sulqa.bench", "msb", *arguments], cwd=ROOT, capture_output=True,
                          text=True, env={**os.environ, "OPENBLAS_NUM_THREADS": "1"})


def test_msb_on_a_garbled_netlist_fails(tmp_path):
    garbled = tmp_path / "biquad.spice"
    garbled.write_text(".subckt biquad VDD\nXbogus 1 2 nokit_device W=1\n.ends\n")
    result = bench("--corner", "tt_27", "--netlist", str(garbled), "--runs", str(tmp_path / "runs"))
    assert result.returncode == 1
    assert "bench msb:" in result.stderr
