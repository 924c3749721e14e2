import math

import numpy as np
import pytest

from saccade_ring import noise, noise_bench
from saccade_ring.noise import Density, NoiseError, Ring
from saccade_ring.noise_bench import BenchError

PHASE = np.linspace(0, 2 * np.pi, 512, endpoint=False)


def sine_ring(isf_dc=0.0):
    return Ring(frequency_hz=192e6, amplitude_v=0.8, capacitance_f=30e-15, isf_rms=math.sqrt(0.5), isf_dc=isf_dc)


def slope_per_decade(function, offset):
    return noise.decibels(function(offset * 10)) - noise.decibels(function(offset))


# ANALYTIC CASE

def test_sine_isf():
    rms, dc, amplitude, flat = noise.isf(1.3 + 0.8 * np.cos(PHASE))
    assert not flat
    assert rms == pytest.approx(math.sqrt(0.5), rel=1e-6)
    assert dc == pytest.approx(0, abs=1e-9)
    assert amplitude == pytest.approx(0.8)


def test_isf_of_a_faster_edge_is_smaller():
    # tanh(2 cos x) crosses zero about twice as steeply as a sine of the same amplitude
    rms, _, _, flat = noise.isf(np.tanh(2 * np.cos(PHASE)))
    assert 0.4 < rms < 0.6 and not flat


def test_isf_of_a_clipped_wave_is_marked_flat():
    rms, _, _, flat = noise.isf(np.clip(3 * np.cos(PHASE), -1, 1))
    assert flat and rms > noise.ISF_RMS_LIMIT


def test_white_noise_by_hand():
    # 1 pA/rtHz between the pair, 30 fF, 0.8 V amplitude, 192 MHz, four stages:
    # q = 24 fC, D = 4 x 0.5 x 1e-24 / (2 q^2) = 1736.1 rad^2/s,
    # L(1 MHz) = D / (2 pi 1 MHz)^2 = 4.3975e-11 (-103.57 dBc/Hz),
    # sigma_T = sqrt(D / f0) / (2 pi f0) = 2.4926 ps
    ring, node = sine_ring(), Density(1e-24, 0)
    assert noise.phase_diffusion(ring, node) == pytest.approx(1736.1, rel=1e-4)
    assert noise.decibels(noise.node_phase_noise(ring, node, 1e6)) == pytest.approx(-103.57, abs=0.01)
    assert noise.period_jitter_s(ring, node) == pytest.approx(2.4926e-12, rel=1e-3)


def test_jitter_and_phase_noise_agree():
    ring, node = sine_ring(), Density(3e-24, 0)
    jitter = noise.period_jitter_s(ring, node)
    offset = 2e6
    assert noise.node_phase_noise(ring, node, offset) == pytest.approx(ring.frequency_hz**3 * jitter**2 / offset**2)


def test_bias_by_hand():
    # 10 pA/rtHz on 20 uA, d ln f / d ln I = 0.6 at 200 MHz: S_f = (6e12 Hz/A)^2 x 1e-22,
    # L(1 MHz) = S_f / (2 x 1e12) = 1.8e-9 (-87.45 dBc/Hz)
    ring = Ring(200e6, 0.8, 30e-15, 0.7, 0)
    value = noise.bias_phase_noise(ring, 1e-22, 0.6, 20e-6, 1e6)
    assert noise.decibels(value) == pytest.approx(-87.45, abs=0.01)


# FLICKER

def test_node_flicker_region_below_its_corner():
    ring, node = sine_ring(isf_dc=0.1), Density(1e-24, 10e6)
    corner = node.corner_hz * (ring.isf_dc / ring.isf_rms) ** 2  # 200 kHz

    def level(offset):
        return noise.node_phase_noise(ring, node, offset)

    assert slope_per_decade(level, corner / 1e4) == pytest.approx(-30, abs=0.01)
    assert slope_per_decade(level, corner * 1e3) == pytest.approx(-20, abs=0.01)
    white_only = noise.node_phase_noise(sine_ring(), node, corner)
    assert level(corner) == pytest.approx(2 * white_only)


def test_symmetric_ring_does_not_upconvert_node_flicker():
    ring = sine_ring()
    assert noise.node_phase_noise(ring, Density(1e-24, 1e9), 1e4) == pytest.approx(
        noise.node_phase_noise(ring, Density(1e-24, 0), 1e4))


def test_bias_flicker_region_below_its_corner():
    ring, bias = sine_ring(), Density(1e-24, 100e3)

    def level(offset):
        return noise.bias_phase_noise(ring, bias.at(offset), 0.6, 20e-6, offset)

    assert slope_per_decade(level, 100.0) == pytest.approx(-30, abs=0.05)
    assert slope_per_decade(level, 1e8) == pytest.approx(-20, abs=0.05)


def test_split_density():
    frequency = np.logspace(3, 10, 71)
    density = np.sqrt(2e-24 * (1 + 1e6 / frequency))
    node = noise.split_density(frequency, density, 200e6)
    assert node.white == pytest.approx(2e-24, rel=0.01)
    assert node.corner_hz == pytest.approx(1e6, rel=0.01)


# MISSING OR GARBLED RESULTS

def write(tmp_path, text):
    path = tmp_path / "noise.txt"
    path.write_text(text)
    return path


def test_read_spectrum(tmp_path):
    path = write(tmp_path, " frequency inoise_spectrum\n 1e3 2e-10\n 1e4 8e-11\n")
    frequency, density = noise.read_spectrum(path)
    assert list(frequency) == [1e3, 1e4]
    assert list(density) == [2e-10, 8e-11]


@pytest.mark.parametrize("text", [
    "",
    " 1e3 2e-10\n 1e4 8e-11\n",
    " frequency inoise_spectrum onoise_spectrum\n 1e3 2e-10 1e-6\n",
    " frequency inoise_spectrum\n 1e3 2e-10\n",
    " frequency inoise_spectrum\n 1e3 2e-10\n 1e4 stderr\n",
    " frequency inoise_spectrum\n 1e3 2e-10\n 1e4\n",
])
def test_garbled_spectrum_fails(tmp_path, text):
    with pytest.raises(NoiseError):
        noise.read_spectrum(write(tmp_path, text))


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(NoiseError):
        noise.read_spectrum(tmp_path / "absent.txt")


@pytest.mark.parametrize("density", [
    [1e-12, 1e-12, np.nan, 1e-12],
    [1e-12, 0, 1e-12, 1e-12],
    [1e-12, -1e-12, 1e-12, 1e-12],
])
def test_bad_density_fails(density):
    with pytest.raises(NoiseError):
        noise.split_density([1e3, 1e5, 1e7, 1e9], density, 2e8)


def test_sweep_that_misses_the_ring_fails():
    with pytest.raises(NoiseError):
        noise.split_density([1e3, 1e5, 1e7], [1e-12] * 3, 2e8)
    with pytest.raises(NoiseError):
        noise.split_density([1e6, 1e8, 1e10], [1e-12] * 3, 2e8)


def test_flat_wave_fails():
    time = np.linspace(0, 50e-9, 2000)
    with pytest.raises(NoiseError):
        noise.one_period(time, np.full(time.shape, 0.1), 6)


def test_one_period_of_a_sine():
    time = np.linspace(0, 50e-9, 20001)
    samples, period = noise.one_period(time, 0.5 * np.sin(2 * np.pi * 200e6 * time), 6)
    assert period == pytest.approx(5e-9, rel=1e-6)
    assert noise.isf(samples)[0] == pytest.approx(math.sqrt(0.5), rel=1e-3)


@pytest.mark.parametrize("field", ["frequency_hz", "amplitude_v", "capacitance_f", "isf_rms"])
def test_ring_needs_positive_values(field):
    values = dict(frequency_hz=2e8, amplitude_v=0.8, capacitance_f=3e-14, isf_rms=0.7, isf_dc=0.0)
    values[field] = 0.0
    with pytest.raises(NoiseError):
        Ring(**values)


# BENCH

def test_settling_in_both_orders():
    steady = np.arange(7) * 5e-9
    assert noise_bench.settled_period(steady, "test") == pytest.approx(5e-9)
    rising = np.concatenate([np.arange(4) * 5.02e-9, 3 * 5.02e-9 + np.arange(1, 4) * 5e-9])
    falling = np.concatenate([np.arange(4) * 5e-9, 3 * 5e-9 + np.arange(1, 4) * 5.02e-9])
    for edges in (rising, falling):
        with pytest.raises(BenchError):
            noise_bench.settled_period(edges, "test")
    with pytest.raises(BenchError):
        noise_bench.settled_period(steady[:5], "test")


NETLIST = """* cells
.subckt delay_cell vdd vss inp inn outp outn vbn vctl
XM1 outn inp tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.3
.ends delay_cell
.subckt diff2cmos vdd vss inp inn out
XRA xa ga vss sky130_fd_pr__res_xhigh_po w=0.35 l=50
.ends diff2cmos
.subckt ring_core vdd vss ictl
xs1 vdd vss b4 a4 a1 b1 vbn vctl delay_cell
.ends ring_core
"""


def test_fixture_cells_renamed_and_taken_from_the_netlist():
    text = noise_bench.fixture_cells(NETLIST)
    assert ".subckt noise_delay_cell vdd vss inp inn outp outn vbn vctl" in text
    assert ".ends noise_delay_cell" in text
    assert "w=3 l=0.3" in text
    # replica_bias is not in this netlist, so it comes from spice/
    assert ".subckt noise_replica_bias" in text
    assert ".subckt delay_cell" not in text and "ring_core" not in text


def test_xhigh_po_body_gets_its_thermal_noise():
    lines = noise_bench.fixture_cells(NETLIST).split("\n")
    resistor = [line for line in lines if line.lower().startswith("rxra_thermal")]
    cancel = [line for line in lines if line.lower().startswith("gxra_thermal")]
    assert len(resistor) == 1 and len(cancel) == 1
    assert resistor[0].split()[1:3] == ["xa", "ga"]
    assert cancel[0].split()[1:5] == ["xa", "ga", "xa", "ga"]
    assert "-1/(" in cancel[0] and "49.9408" in resistor[0]


def test_cell_defined_twice_fails():
    with pytest.raises(BenchError):
        noise_bench.fixture_cells(NETLIST + NETLIST)
