"""Phase noise and period jitter of the ring, estimated from .noise of one delay cell.

ngspice has no periodic noise analysis, so every figure here is an estimate from a
small-signal .noise at one operating point and from the ring's transient waveform.

The estimate is the impulse sensitivity function (ISF) model of A. Hajimiri and
T. H. Lee, "A General Theory of Phase Noise in Electrical Oscillators", IEEE JSSC 33(2),
1998: its section on modeling phase noise for the excess phase of a charge impulse
(delta phi = Gamma(x) dq / q_max) and for the 1/f^2 and 1/f^3 regions, and its appendix
on calculating the ISF for the closed form f'/(f'^2 + f''^2) of a waveform f. The period
jitter follows A. Hajimiri, S. Limotyrakis and T. H. Lee, "Jitter and Phase Noise in Ring
Oscillators", IEEE JSSC 34(6), 1999, the section on timing jitter and phase noise:
L(df) = f0^3 sigma_T^2 / df^2 in the 1/f^2 region.
"""

import dataclasses
import math
from pathlib import Path

import numpy as np

from . import measure

STAGES = 4
OFFSET_HZ = 1e6
HARMONICS = 24  # of the averaged period kept for the ISF's derivatives
ISF_RMS_LIMIT = 1.0


class NoiseError(ValueError):
    """A .noise result or a waveform that cannot give the estimate."""


# NOISE DENSITY

@dataclasses.dataclass(frozen=True)
class Density:
    """Single-sided noise density white * (1 + corner_hz / f), in A^2/Hz."""

    white: float
    corner_hz: float

    def at(self, frequency):
        return self.white * (1 + self.corner_hz / np.asarray(frequency, dtype=float))


def read_spectrum(path):
    """Frequency and noise density (per root hertz) from ngspice's wrdata of one noise vector."""
    try:
        rows = Path(path).read_text().split("\n")
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error}") from error
    names = rows[0].split()
    if len(names) != 2 or names[0].lower() != "frequency":
        raise NoiseError(f"{path}: header {rows[0]!r} is not frequency and one noise vector")
    try:
        table = [[float(word) for word in row.split()] for row in rows[1:] if row.strip()]
    except ValueError:
        raise NoiseError(f"{path}: a row is not numeric") from None
    if len(table) < 2 or any(len(row) != 2 for row in table):
        raise NoiseError(f"{path}: expected two rows or more of two numbers")
    table = np.array(table)
    return table[:, 0], table[:, 1]


def split_density(frequency, density, ring_hz):
    """White and flicker parts of a noise density given per root hertz.

    The white part is the density at the ring frequency, where the ISF takes it. The
    flicker part is fitted as K / f to what lies above the white part three decades and
    more below the ring frequency.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise NoiseError("frequency and density must be vectors of one length, two points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise NoiseError("the noise density holds a value that is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise NoiseError("frequency must be positive and rising")
    if np.any(density <= 0):
        raise NoiseError("the noise density is zero or negative somewhere")
    if not frequency[0] * 1e3 <= ring_hz <= frequency[-1]:
        raise NoiseError(f"the sweep {frequency[0]:g} to {frequency[-1]:g} Hz does not reach from three decades "
                         f"below the ring frequency {ring_hz:g} Hz up to it")

    power = density**2
    white = density_at(frequency, density, ring_hz)
    low = frequency <= ring_hz * 1e-3
    flicker = float(np.median(np.maximum(power[low] - white, 0) * frequency[low]))
    return Density(white, flicker / white)


# IMPULSE SENSITIVITY

def one_period(time, wave, periods):
    """The last whole periods of a differential wave, averaged onto one period of 512 points.

    Returns the averaged samples and the mean period. Periods start at rising zero crossings.
    """
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or time.size < 2:
        raise NoiseError("time and wave must be vectors of one length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))) or np.any(np.diff(time) <= 0):
        raise NoiseError("time must rise and the wave must be finite")
    edges = measure.crossings(time, wave, 0.0)
    if edges.size < periods + 1:
        raise NoiseError(f"only {edges.size} rising zero crossings, {periods + 1} needed: not oscillating")
    edges = edges[-(periods + 1):]
    points = np.linspace(0, 1, 512, endpoint=False)
    samples = [np.interp(start + points * (end - start), time, wave) for start, end in zip(edges[:-1], edges[1:])]
    return np.mean(samples, axis=0), float(np.mean(np.diff(edges)))


def isf(samples):
    """RMS and DC value of the ISF of one period of a waveform, its amplitude, and whether it has flat parts.

    The waveform is normalised to f between -1 and 1, and Gamma(x) = f'(x) / (f'(x)^2 + f''(x)^2)
    with x the phase in radians.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 4 * HARMONICS or not np.all(np.isfinite(samples)):
        raise NoiseError(f"one period must hold {4 * HARMONICS} finite samples or more")
    amplitude = (samples.max() - samples.min()) / 2
    if amplitude <= 0:
        raise NoiseError("the waveform is flat")
    shape = (samples - (samples.max() + samples.min()) / 2) / amplitude

    # Derivatives from the first harmonics, so that the interpolation steps give no spikes
    spectrum = np.fft.rfft(shape)
    spectrum[HARMONICS + 1:] = 0
    harmonic = np.arange(spectrum.size)
    first = np.fft.irfft(1j * harmonic * spectrum, shape.size)
    second = np.fft.irfft(-(harmonic**2) * spectrum, shape.size)
    gamma = first / (first**2 + second**2)
    rms = float(np.sqrt(np.mean(gamma**2)))

    # Where the wave flattens, f' and f'' are both near zero and the closed form spikes. A sine
    # gives 0.707 and a steeper edge less, so a larger value marks flat parts, on which the
    # closed form overstates the ISF. The estimate is then an upper one, and says so.
    return rms, float(np.mean(gamma)), float(amplitude), rms > ISF_RMS_LIMIT


# RING

@dataclasses.dataclass(frozen=True)
class Ring:
    """One differential node of the ring: frequency, amplitude of v(outp) - v(outn), node capacitance and ISF."""

    frequency_hz: float
    amplitude_v: float
    capacitance_f: float  # differential, as seen by a current between outp and outn
    isf_rms: float
    isf_dc: float

    def __post_init__(self):
        for name in ("frequency_hz", "amplitude_v", "capacitance_f", "isf_rms"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value > 0):
                raise NoiseError(f"{name} is {value}, not a positive number")
        if not math.isfinite(self.isf_dc):
            raise NoiseError("isf_dc is not finite")

    @property
    def charge_c(self):
        return self.capacitance_f * self.amplitude_v


def phase_diffusion(ring, node):
    """Growth rate (rad^2/s) of the phase variance from the white part of every stage's node noise."""
    return STAGES * ring.isf_rms**2 * node.white / (2 * ring.charge_c**2)


def node_phase_noise(ring, node, offset_hz):
    """L(offset) from the ring nodes' noise, white and flicker, as a ratio per hertz."""
    offset = np.asarray(offset_hz, dtype=float)
    white = STAGES * ring.isf_rms**2 * node.white
    flicker = STAGES * ring.isf_dc**2 * node.white * node.corner_hz / offset
    return (white + flicker) / (2 * ring.charge_c**2 * (2 * math.pi * offset) ** 2)


def bias_phase_noise(ring, bias_power, sensitivity, current_a, offset_hz):
    """L(offset) from the bias noise referred to I_CTL, which moves every stage's delay at once.

    bias_power is the single-sided density of that noise at the offset itself (A^2/Hz), and
    sensitivity is d ln f / d ln I_CTL. The bias frequency-modulates the ring, so
    L = S_f / (2 df^2) with S_f = (sensitivity f0 / I_CTL)^2 S_I.
    """
    offset = np.asarray(offset_hz, dtype=float)
    gain = sensitivity * ring.frequency_hz / current_a
    return gain**2 * np.asarray(bias_power, dtype=float) / (2 * offset**2)


def density_at(frequency, density, at_hz):
    """Power density (per hertz) at one frequency, interpolated in log-log from a density per root hertz."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise NoiseError("frequency and density must be vectors of one length, two points or more")
    if not (np.all(np.isfinite(density)) and np.all(density > 0)) or np.any(np.diff(frequency) <= 0):
        raise NoiseError("the density must be finite and positive, on a rising frequency")
    if not frequency[0] <= at_hz <= frequency[-1]:
        raise NoiseError(f"{at_hz:g} Hz lies outside the sweep, {frequency[0]:g} to {frequency[-1]:g} Hz")
    return float(np.exp(np.interp(math.log(at_hz), np.log(frequency), 2 * np.log(density))))


def period_jitter_s(ring, node):
    """RMS period jitter of the 1/f^2 region, from the phase diffusion over one period."""
    return math.sqrt(phase_diffusion(ring, node) / ring.frequency_hz) / (2 * math.pi * ring.frequency_hz)


def decibels(ratio):
    return 10 * np.log10(ratio)
