"""Noise bench: .noise of one delay cell at the ring's crossing, turned into phase noise and jitter.

Run by signoff as a command bench; it reads SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR.
Every figure is an estimate from .noise, because ngspice has no periodic noise analysis.
"""

import math
import sys
import time
from pathlib import Path

import numpy as np

from . import measure, noise
from .measure import MeasureError
from .netlist import definition_end, definitions, logical_lines
from .ngspice import Session, SimulationError, bench_inputs
from .noise import NoiseError, Ring

ROOT = Path(__file__).resolve().parent.parent
FIXTURE_CELLS = ("delay_cell", "replica_bias", "diff2cmos")
PREFIX = "noise_"
STEP = "tran 10p 55n 0 40p"
WINDOW = 3  # periods in each of the two windows that must agree
SETTLED = 0.002
CURRENT_STEP = 1.1  # I_CTL ratio of the second transient, for d ln f / d ln I_CTL
SWEEP = "dec 10 1k 10g"
CAPACITANCE_HZ = (1e10, 2e10)


class BenchError(RuntimeError):
    """The bench could not be built or its results are not usable."""


# FIXTURE CELLS

def _definition(text, cell):
    """Lines of the one .subckt cell ... .ends in text, else None."""
    lines = logical_lines(text)
    starts = definitions(lines, cell)
    if not starts:
        return None
    if len(starts) > 1:
        raise BenchError(f"{cell} is defined {len(starts)} times")
    end = definition_end(lines, starts[0])
    if end is None:
        raise BenchError(f"{cell} has no .ends")
    return lines[starts[0]:end + 1]


def _body_noise(line):
    """Noise-only elements beside a res_xhigh_po, whose behavioural body makes no thermal noise in ngspice.

    A plain resistor of the body's nominal value, in parallel with a conductance of minus
    its value, adds 4kT/R and leaves the DC solution as it was.
    """
    words = line.split()
    name, first, second = words[0], words[1], words[2]
    values = dict(word.lower().split("=", 1) for word in words[4:] if "=" in word)
    width, length = float(values.get("w", 1)), float(values.get("l", 1))
    units = float(values.get("mult", values.get("m", 1)))
    body = (f"sw_sky130_fd_pr__res_xhigh_po_rs*{length - 0.0592:.6g}"
            f"/({width - 0.056:.6g}+2*sw_polycd-{0.0672 * max(0.69 - width, 0):.6g})/{units:g}")
    return [f"r{name}_thermal {first} {second} {{{body}}}",
            f"g{name}_thermal {first} {second} {first} {second} {{-1/({body})}}"]


def fixture_cells(netlist_text):
    """The cell under test and its bias as copies named noise_*, so they never clash with the netlist.

    Each definition comes from the netlist when it holds one (schematic core) and from spice/
    otherwise (extracted core, which is flat).
    """
    lines = []
    for cell in FIXTURE_CELLS:
        definition = _definition(netlist_text, cell)
        if definition is None:
            definition = _definition((ROOT / "spice" / f"{cell}.spice").read_text(), cell)
        if definition is None:
            raise BenchError(f"no definition of {cell}")
        for line in definition:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() in (".subckt", ".ends") and len(words) > 1:
                words[1] = PREFIX + words[1]
            elif words[0].lower().startswith("x"):
                model = next((word for word in reversed(words[1:]) if "=" not in word), "")
                if model.lower() in FIXTURE_CELLS:
                    words[words.index(model)] = PREFIX + model
                if model.lower().startswith("sky130_fd_pr__res_xhigh_po"):
                    lines += _body_noise(line)
            lines.append(" ".join(words))
    return "\n".join(lines) + "\n"


def deck(header, netlist, cells):
    title, body = (ROOT / "benches" / "noise.sp").read_text().split("\n", 1)
    return [title, f".include {header}", f".include {netlist}", f".include {cells}"] + body.split("\n")


# RING TRANSIENT

def ring_waveform(session, log):
    """Transient of the ring core: settled frequency, stage-1 waveform, delay, swing, slew and crossing level."""
    result = session.run(STEP, ["time", "v(xring.a1)", "v(xring.b1)", "v(xring.a2)", "v(xring.b2)"])
    time = result["time"]
    first = result["v(xring.a1)"] - result["v(xring.b1)"]
    second = result["v(xring.a2)"] - result["v(xring.b2)"]

    edges = measure.crossings(time, first, 0.0)
    settled_period(edges, "I_CTL")

    samples, period = noise.one_period(time, first, 2 * WINDOW)
    start = edges[-2 * WINDOW - 1]
    later = time >= start
    next_edges = measure.crossings(time[later], second[later], 0.0)
    delays = [next_edges[next_edges > edge][0] - edge for edge in edges[-2 * WINDOW - 1:-1]
              if np.any(next_edges > edge)]

    # Crossing level and slope of the differential wave at its zero crossings, both edges
    crossing_index = np.nonzero(later[:-1] & (np.sign(first[:-1]) != np.sign(first[1:])))[0]
    level = np.mean(result["v(xring.a1)"][crossing_index])
    slope = np.mean(np.abs(first[crossing_index + 1] - first[crossing_index])
                    / (time[crossing_index + 1] - time[crossing_index]))
    swing = np.ptp(result["v(xring.a1)"][later])
    log.write(f"ring: period {period * 1e12:.2f} ps, crossing at {level:.4f} V\n")
    return samples, period, float(np.mean(delays)), float(swing), float(slope), float(level)


def settled_period(edges, what):
    """Mean period of the last window of rising edges, once it agrees with the window before."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2 * WINDOW + 1:
        raise BenchError(f"only {edges.size} rising zero crossings of stage 1 at {what} in {STEP}: not oscillating")
    early = (edges[-WINDOW - 1] - edges[-2 * WINDOW - 1]) / WINDOW
    late = (edges[-1] - edges[-WINDOW - 1]) / WINDOW
    if not (early > 0 and late > 0) or abs(early / late - 1) > SETTLED:
        raise BenchError(f"the ring has not settled at {what}: periods {early * 1e12:.2f} and {late * 1e12:.2f} ps "
                         f"in two windows of {WINDOW} periods")
    return late


def stepped_period(session):
    result = session.run(STEP, ["time", "v(xring.a1)", "v(xring.b1)"])
    edges = measure.crossings(result["time"], result["v(xring.a1)"] - result["v(xring.b1)"], 0.0)
    return settled_period(edges, f"{CURRENT_STEP:g} x I_CTL")


# SMALL SIGNAL

def capacitances(session):
    """Differential node capacitance of the ring core's stage 1 and of the cell under test."""
    for source in ("iring", "iin"):
        session.command(f"alter {source} acmag=1")
    # ngspice gives a single point for lin 2
    session.command("ac lin 3 {:g} {:g}".format(*CAPACITANCE_HZ))
    session.command("let ring_capacitance = imag(1/(v(xring.a1)-v(xring.b1)))/(2*pi*real(frequency))")
    session.command("let cell_capacitance = imag(1/(v(outp)-v(outn)))/(2*pi*real(frequency))")
    ring = session.vector("ring_capacitance")
    cell = session.vector("cell_capacitance")
    session.command("destroy all")
    for source in ("iring", "iin"):
        session.command(f"alter {source} acmag=0")

    # Only a capacitive node reads the same at both frequencies
    for name, values in (("ring", ring), ("cell", cell)):
        if not (np.all(values > 0) and values.size == 3 and abs(values[-1] / values[0] - 1) < 0.05):
            raise BenchError(f"the {name} node is not capacitive at {CAPACITANCE_HZ} Hz: {values} F")
    return float(ring[-1]), float(cell[-1])


def spectrum(session, output, source, folder, name):
    """Input-referred noise density of one .noise run, written to name.txt and read back."""
    session.command(f"alter {source} acmag=1")
    # The deck's .save list would leave the noise plots empty
    session.command("save inoise_spectrum onoise_spectrum inoise_total onoise_total")
    session.command(f"noise {output} {source} {SWEEP}")
    session.command(f"alter {source} acmag=0")
    path = folder / f"{name}.txt"
    path.unlink(missing_ok=True)
    session.command("setplot noise1")
    session.command(f"wrdata {path} inoise_spectrum")
    session.command("destroy all")
    return noise.read_spectrum(path)


def operating_point(session):
    """Balanced operating point of the ring core, and the cell under test held at it.

    Every ring node of the core sits at one level there, where each differential output
    crosses zero. The cell's inputs are set to that level, and its outputs must then come
    to it too, or the cell and its own replica do not stand for the ring.
    """
    session.command("op")
    first, second = (float(session.vector(name)[0]) for name in ("v(xring.a1)", "v(xring.b1)"))
    session.command("destroy all")
    if abs(first - second) > 1e-3:
        raise BenchError(f"the ring core's operating point is not balanced: a1 {first:.4f} V, b1 {second:.4f} V")

    for source in ("vinp", "vinn"):
        session.command(f"alter {source} dc={first:.6g}")
    session.command("op")
    values = {name: float(session.vector(name)[0]) for name in ("v(outp)", "v(outn)", "v(cvctl)")}
    session.command("destroy all")
    if abs(values["v(outp)"] - values["v(outn)"]) > 5e-3 or abs(values["v(outp)"] - first) > 0.02:
        raise BenchError(f"the cell under test does not hold the ring's level {first:.4f} V: outputs "
                         f"{values['v(outp)']:.4f} and {values['v(outn)']:.4f} V")
    return first, values["v(cvctl)"]


# BENCH

def run(folder, header, netlist):
    netlist_text = Path(netlist).read_text()
    cells = folder / "noise_cells.spice"
    cells.write_text(fixture_cells(netlist_text))

    with open(folder / "noise.log", "w") as log:
        session = Session(deck(header, netlist, cells), log)
        session.command("set wr_singlescale")
        session.command("set wr_vecnames")

        samples, period, delay, swing, slope, level = ring_waveform(session, log)
        session.command("let ictl_a = @iref[dc]")
        current = float(session.vector("ictl_a")[0])
        session.command(f"alter iref dc={current * CURRENT_STEP:.6g}")
        stepped = stepped_period(session)
        session.command(f"alter iref dc={current:.6g}")
        sensitivity = math.log(period / stepped) / math.log(CURRENT_STEP)

        balanced, vctl = operating_point(session)
        ring_capacitance, cell_capacitance = capacitances(session)
        node_frequency, node_density = spectrum(session, "v(outp,outn)", "iin", folder, "node_noise")
        bias_frequency, bias_density = spectrum(session, "v(cvctl)", "icell", folder, "bias_noise")
        log.write(f"CPU time of the bench: {time.process_time():.1f} s\n")

    isf_rms, isf_dc, amplitude, flat = noise.isf(samples)
    ring = Ring(1 / period, amplitude, ring_capacitance, isf_rms, isf_dc)
    node = noise.split_density(node_frequency, node_density, ring.frequency_hz)
    bias_power = noise.density_at(bias_frequency, bias_density, noise.OFFSET_HZ)
    node_part = float(noise.node_phase_noise(ring, node, noise.OFFSET_HZ))
    bias_part = float(noise.bias_phase_noise(ring, bias_power, sensitivity, current, noise.OFFSET_HZ))

    return {
        "pn_1mhz_dbc": float(noise.decibels(node_part + bias_part)),
        "jitter_rms_ps": noise.period_jitter_s(ring, node) * 1e12,
        "pn_1mhz_nodes_dbc": float(noise.decibels(node_part)),
        "pn_1mhz_bias_dbc": float(noise.decibels(bias_part)),
        "freq_mhz": ring.frequency_hz * 1e-6,
        "delay_ps": delay * 1e12,
        "swing_v": swing,
        "slew_v_per_ns": slope * 1e-9,
        "crossing_v": level,
        "node_cap_ff": 2e15 * ring_capacitance,
        "cell_node_cap_ff": 2e15 * cell_capacitance,
        "isf_rms": isf_rms,
        "isf_dc": isf_dc,
        "isf_flat_parts": float(flat),
        "node_white_pa_rthz": 1e12 * math.sqrt(node.white),
        "node_flicker_corner_khz": 1e-3 * node.corner_hz,
        "bias_1mhz_pa_rthz": 1e12 * math.sqrt(bias_power),
        "freq_current_sensitivity": sensitivity,
        "balanced_v": balanced,
        "cell_vctl_v": vctl,
    }


def main():
    header, netlist, folder = bench_inputs("noise")
    try:
        figures = run(folder, header, netlist)
    except (SimulationError, NoiseError, BenchError, MeasureError, OSError) as error:
        sys.exit(f"noise bench: {error}")

    print("estimate from .noise of one delay cell at the ring's crossing (no periodic noise analysis), an upper one where isf_flat_parts = 1")
    for name, value in figures.items():
        if not math.isfinite(value):
            sys.exit(f"noise bench: {name} is {value}")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
