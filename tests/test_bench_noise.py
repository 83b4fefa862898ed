import math
import time

import numpy as np
import pytest

from sulqa import cells, design, spice
from sulqa.bench import circuit, noise
from sulqa.bench import session as sessions
from sulqa.bench.circuit import BenchError
from sulqa.bench.session import Noise

CORNER = "tt_27"
SIZES = design.load()
SEED = 1

# a parallel tank at 10.7 MHz with Q = 2, wide enough that 100 us of noise
# gives its power within 2.5 % (one standard deviation)
TANK = """tank
inoise 0 out dc 0 ac 0 trnoise(0 0 0 0)
r1 out 0 297
l1 out 0 2.212u
c1 out 0 100p
.end
"""


def tank_power(density):
    """The tank's output noise power for a trnoise sized to density at 10.7 MHz, by its spectrum."""
    frequency = np.linspace(1e3, 250e6, 500001)
    omega = 2 * math.pi * frequency
    impedance = 1 / (1 / 297 + 1 / (1j * omega * 2.212e-6) + 1j * omega * 100e-12)
    spectrum = 2 * noise.amplitude(density) ** 2 * noise.STEP * np.sinc(frequency * noise.STEP) ** 4
    return float(np.trapezoid(spectrum * np.abs(impedance) ** 2, frequency)), frequency, impedance


def power(time, wave):
    """Mean square of a wave on uneven time points, its mean taken off."""
    span = time[-1] - time[0]
    mean = np.trapezoid(wave, time) / span
    return float(np.trapezoid((wave - mean) ** 2, time) / span)


def statistical_bandwidth(frequency, spectrum):
    """(integral S)^2 / integral S^2, so that a power read over T s has a relative deviation 1/sqrt(T B)."""
    return float(np.trapezoid(spectrum, frequency) ** 2 / np.trapezoid(spectrum ** 2, frequency))


# sizing

def test_amplitude_holds_the_spectrum_at_10_7_mhz():
    # 2 A^2 T sinc^4 at 10.7 MHz and 20 ns, sinc(0.214) = 0.9264
    assert noise.amplitude(1e-12) == pytest.approx(1e-12 / math.sqrt(2 * 20e-9 * 0.92636 ** 4), rel=1e-4)
    assert noise.amplitude(1e-12, step=10e-9) > noise.amplitude(1e-12)
    assert noise.amplitude(1e-12, step=49e-9, frequency=10e6) > 0


@pytest.mark.parametrize("arguments", [(-1e-12,), (float("nan"),), ("1p",), (1e-12, 0), (1e-12, 20e-9, -1),
                                       (1e-12, 51e-9, 10e6)])
def test_amplitude_refuses_bad_values(arguments):
    with pytest.raises(BenchError):
        noise.amplitude(*arguments)


def test_current_density_refers_the_output_to_the_node():
    assert noise.current_density(4e-12, 2e3) == pytest.approx(1e-9)
    assert noise.current_density(4e-12, 2e3j) == pytest.approx(1e-9)
    for power_density, transfer in ((-1.0, 1e3), (1.0, 0), (float("inf"), 1e3), (None, 1e3)):
        with pytest.raises(BenchError):
            noise.current_density(power_density, transfer)


def test_trnoise_into_a_tank_gives_the_sized_power(tmp_path):
    expected, frequency, impedance = tank_power(1e-9)
    spread = 1 / math.sqrt(100e-6 * statistical_bandwidth(frequency, np.abs(impedance) ** 2))
    with sessions.Session(tmp_path / "run", seed=SEED) as session:
        session.load(TANK)
        session.command(f"alter @inoise[trnoise] = [ {noise.amplitude(1e-9):.9g} {noise.STEP:g} 0 0 ]")
        times, waves = session.tran(noise.STEP, 102e-6, ["out"], max_step=5e-9)
    settled = times >= 2e-6
    assert power(times[settled], waves["out"][settled]) == pytest.approx(expected, rel=4 * spread)


# the split of the .noise run between BP and LP

def fake_noise(devices):
    frequency = np.array([10e6, 11e6])
    return Noise(frequency=frequency, density=np.sqrt(sum(np.asarray(v) ** 2 for v in devices.values())), total=1.0,
                 devices={name: np.asarray(value) for name, value in devices.items()})


def test_devices_go_to_the_node_their_cell_drives():
    found = noise.output_density(fake_noise({
        "m.xdut.xw1.xm1.msky130_fd_pr__nfet_01v8": [1.0, 3.0],
        "m.xdut.xw2.xm1.msky130_fd_pr__nfet_01v8": [2.0, 2.0],
        "m.xdut.xcmlp.xm1.msky130_fd_pr__nfet_01v8": [1.0, 1.0],
    }))
    # 10.7 MHz lies 70 % of the way to 11 MHz, on the power
    assert found["lp"] == pytest.approx(0.3 * 1 + 0.7 * 9 + 1)
    assert found["bp"] == pytest.approx(4)


@pytest.mark.parametrize("devices", [{}, {"r1": [1.0, 1.0]}, {"m.xother.xw1.m1": [1.0, 1.0]}])
def test_split_refuses_devices_outside_the_biquad(devices):
    with pytest.raises(BenchError):
        noise.output_density(fake_noise(devices))


def test_split_refuses_a_frequency_outside_the_sweep():
    with pytest.raises(BenchError):
        noise.output_density(fake_noise({"m.xdut.xw2.m1": [1.0, 1.0]}), frequency=12e6)


# the project's check of the sizing on the biquad

@pytest.fixture(scope="module")
def biquad(tmp_path_factory):
    netlist = tmp_path_factory.mktemp("netlist") / "biquad.spice"
    netlist.write_text(cells.biquad(SIZES))
    header, vdd = circuit.header(CORNER)
    deck = circuit.deck(CORNER, header, netlist, vdd, SIZES["bias"]["iref"])
    session = sessions.Session(spice.fresh(tmp_path_factory.mktemp("runs") / "noise"), seed=SEED)
    session.load(deck)
    yield circuit.Biquad(session, vdd)
    session.close()


CHECK_F_CODE = 72
CHECK_Q_CODE = 0
SETTLE = 5e-6
WINDOW = 150e-6


def test_trnoise_sizing_gives_the_noise_of_the_noise_run(biquad):
    # Q code 0 (Q near 11) is stable and wider than Q = 20, so the same window reads its power closer
    biquad.trim(0.0)
    biquad.drive("differential")
    biquad.set(f_code=CHECK_F_CODE, q_code=CHECK_Q_CODE)
    found, _, amplitudes = noise.measure(biquad)
    spectrum = found.density ** 2
    spread = 1 / math.sqrt(WINDOW * statistical_bandwidth(found.frequency, spectrum))

    started = time.monotonic()
    noise.inject(biquad, amplitudes)
    try:
        times, waves = biquad.session.tran(noise.STEP, SETTLE + WINDOW, ["bpp", "bpn"], max_step=5e-9)
    finally:
        noise.inject(biquad, {"bp": 0.0, "lp": 0.0})
    window = times >= SETTLE
    read = power(times[window], waves["bpp"][window] - waves["bpn"][window])
    print(f"trnoise check: {read:.4g} V^2 against {found.total ** 2:.4g} V^2, deviation {spread:.3%}, "
          f"{time.monotonic() - started:.0f} s")
    assert read == pytest.approx(found.total ** 2, rel=4 * spread)


def test_noise_bench_band_holds_the_output_noise(biquad):
    found = noise.run(biquad)
    assert found["q_near20"] == pytest.approx(20, abs=2)
    assert found["noise_bp_pa"] > 0 and found["noise_lp_pa"] > 0
    assert found["trnoise_bp_na"] == pytest.approx(noise.amplitude(found["noise_bp_pa"] * 1e-12) * 1e9)

    # the band holds the output noise: a sweep ten times wider each way adds under 2 %
    biquad.set(f_code=found["f_code"], q_code=found["q20_code"])
    band = biquad.session.noise("v(bpp,bpn)", "vinp", "dec", noise.POINTS, *noise.BAND)
    assert found["noise_uv"] * 1e-6 == pytest.approx(band.total)
    wide = biquad.session.noise("v(bpp,bpn)", "vinp", "dec", noise.POINTS, noise.BAND[0] / 10, noise.BAND[1] * 10)
    assert band.total == pytest.approx(wide.total, rel=0.02)
