"""Figures of the clock, phases, bracket and DAC ramp benches, from their waveform files.

Run after a deck as `python3 -m saccade_ring.figures BENCH FOLDER VDD`.
"""

import sys
from pathlib import Path

import numpy as np

from . import measure
from .measure import MeasureError

OUTPUTS = [f"v(p{k})" for k in range(8)]
PERIODS = 10
LEAST_PERIODS = 3
# The bracket reads five periods, which halves its windows in each of its 40 samples
BRACKET_PERIODS = 5

# Waits before a read: after the end of the supply ramp, and after a code step
AFTER_RAMP = 0.3e-6
AFTER_STEP = 0.1e-6

# Band around the frequency DAC's final current, and the codes of the DAC ramp bench
DAC_BAND = 0.01
DAC_CODES = (64, 127)

# F[6] and F[0] tell the bench codes apart: F = 64, 0 and 127 read as 64, 0 and 65
READS_AS = {64: 64, 0: 0, 127: 65}

# The latch bench judges the last 25 ns of each 50 ns run, about three periods at the lowest code current at slow
LATCH_WINDOW = 25e-9
LATCH_PERIODS = 2


def _windows(time, waves, vdd):
    return measure.code_windows(time, {64: waves["v(f6)"], 1: waves["v(f0)"]}, vdd)


def _window(windows, code):
    """The last span at a code: the supply ramp starts every pin low, which reads as F = 0."""
    found = [(start, stop) for value, start, stop in windows if value == READS_AS[code]]
    if not found:
        raise MeasureError(f"the record never holds F = {code}")
    return found[-1]


def _ramp_end(time, supply):
    """First time the supply is within 0.1% of its final value."""
    index = np.nonzero(supply >= 0.999 * supply[-1])[0]
    if supply[-1] <= 0 or index.size == 0:
        raise MeasureError("the record holds no supply ramp")
    return time[index[0]]


def _earliest(time, waves, start):
    """The first moment at which a read in the span starting at start counts."""
    ramp_end = _ramp_end(time, waves["v(vdd)"])
    return max(ramp_end + AFTER_RAMP, start + AFTER_STEP)


def _cut(time, waves, start, stop, names=OUTPUTS):
    inside = (time >= start) & (time <= stop)
    return time[inside], [waves[name][inside] for name in names]


def _reference(folder, bench, code, vdd, periods=PERIODS):
    time, waves = measure.read_wrdata(folder / f"{bench}_ref{code}.data", ["v(p0)"])
    return measure.frequency_mhz(time, waves["v(p0)"], vdd, periods)


def _settled_read(folder, bench, time, waves, windows, code, vdd, periods=PERIODS):
    """Frequency at a code after the ramp or a step, refused unless it agrees with the operating point's.

    A ring too slow for its periods in the window is read over what the window holds, down to
    LEAST_PERIODS, so a ring far off its code's frequency still gives a figure for its row to judge.
    """
    start, stop = _window(windows, code)
    t, (wave,) = _cut(time, waves, start, stop, ["v(p0)"])
    earliest = _earliest(time, waves, start)
    held = int(np.sum(measure.crossings(t, wave, vdd / 2) >= earliest)) - 1
    read = measure.frequency_after_mhz(t, wave, vdd, max(min(periods, held), LEAST_PERIODS), earliest)
    error = measure.settling_error(read, _reference(folder, bench, code, vdd, periods))
    return read, error


def startup_time(time, waves, windows, reference_mhz, vdd):
    """Time from the end of the ramp until every period of P0 at F = 64 stays within 0.2% of its operating point.

    The F = 64 span must end inside the band, so a ring still settling when the code steps gives no figure.
    """
    start, stop = _window(windows, 64)
    t, (wave,) = _cut(time, waves, start, stop, ["v(p0)"])
    ends, hertz = measure.cycle_frequencies(t, wave, vdd)
    return measure.settle_time(ends, hertz, 1e6 * reference_mhz, measure.SETTLE_TOLERANCE,
                               _ramp_end(time, waves["v(vdd)"]))


def clock(folder, vdd):
    time, waves = measure.read_wrdata(folder / "clock.data", ["v(vdd)", *OUTPUTS, "v(f6)", "v(f0)", "i(vdd)"])
    windows = _windows(time, waves, vdd)
    figures = {}
    for name, code in (("freq_mhz", 64), ("f_low_mhz", 0), ("f_high_mhz", 127)):
        figures[name], error = _settled_read(folder, "clock", time, waves, windows, code, vdd)
        figures[f"settle_error_f{code}_pct"] = 100 * error

    figures["startup_us"] = 1e6 * startup_time(time, waves, windows, _reference(folder, "clock", 64, vdd), vdd)

    t, outputs = _cut(time, waves, *_window(windows, 64))
    figures["outputs_ok"] = measure.outputs_ok(t, outputs, vdd, PERIODS)
    edges = measure.crossings(t, outputs[0], vdd / 2)[-(PERIODS + 1):]
    figures["power_mw"] = measure.mean_power_mw(time, -waves["i(vdd)"], vdd, edges[0], edges[-1])
    return figures


def bracket(folder, vdd, target=192.0):
    """F = 0 read after the ramp and settled, F = 127 from its operating point.

    A sample whose ring never starts after the ramp, or whose F = 127 operating point does not
    oscillate (a latch), does not bracket; neither is a bench failure.
    """
    time, waves = measure.read_wrdata(folder / "bracket.data", ["v(vdd)", "v(p0)", "v(f6)", "v(f0)"])
    windows = _windows(time, waves, vdd)
    figures = {}
    start, stop = _window(windows, 0)
    t, (wave,) = _cut(time, waves, start, stop, ["v(p0)"])
    if measure.crossings(t, wave, vdd / 2).size < 3:
        figures["f_low_mhz"] = 0.0
    else:
        figures["f_low_mhz"], error = _settled_read(folder, "bracket", time, waves, windows, 0, vdd,
                                                    BRACKET_PERIODS)
        figures["settle_error_f0_pct"] = 100 * error

    ref_time, ref = measure.read_wrdata(folder / "bracket_ref127.data", ["v(p0)"])
    if measure.crossings(ref_time, ref["v(p0)"], vdd / 2).size < BRACKET_PERIODS + 1:
        figures["f_high_mhz"], figures["latched_f127"] = 0.0, 1.0
    else:
        figures["f_high_mhz"] = measure.frequency_mhz(ref_time, ref["v(p0)"], vdd, BRACKET_PERIODS)
        figures["latched_f127"] = 0.0
    figures["bracketed"] = float(0 < figures["f_low_mhz"] < target < figures["f_high_mhz"])
    return figures


def dac_ramp(folder, vdd):
    """Time from the end of the supply ramp until each DAC's output stays within DAC_BAND of its operating point."""
    names = [f"i(vm{code})" for code in DAC_CODES]
    time, waves = measure.read_wrdata(folder / "dac_ramp.data", ["v(vdd)", *names])
    rest_time, rest = measure.read_wrdata(folder / "dac_ramp_op.data", names)
    ramp_end = _ramp_end(time, waves["v(vdd)"])
    figures = {}
    for code, name in zip(DAC_CODES, names):
        final = rest[name][0]
        # The run from the operating point must stay put, or its first value is no final value
        drift = np.max(np.abs(rest[name] / final - 1)) if final else np.inf
        if not drift <= DAC_BAND / 10:
            raise MeasureError(f"F = {code}: the run from the operating point moves by {100 * drift:.3g}% "
                               f"within {rest_time[-1] * 1e9:.1f} ns")
        figures[f"final_f{code}_ua"] = 1e6 * final
        figures[f"settle_f{code}_us"] = 1e6 * measure.settle_time(time, waves[name], final, DAC_BAND, ramp_end)
    figures["settle_us"] = max(figures[f"settle_f{code}_us"] for code in DAC_CODES)
    return figures


def phases(folder, vdd):
    time, waves = measure.read_wrdata(folder / "phases.data", OUTPUTS)
    figures = measure.phase_figures(time, [waves[name] for name in OUTPUTS], vdd, PERIODS)
    return {name: figures[name] for name in ("spacing_error_deg", "duty_min_pct", "duty_max_pct")} | {
        "freq_mhz": 1e-6 / figures["period_s"]}


def latch(folder, vdd):
    """Whether the core oscillates at the lowest and the highest code current, and its lowest node level at the highest."""
    figures = {"oscillates": 0}
    for current in ("low", "high"):
        time, waves = measure.read_wrdata(folder / f"latch_{current}.data", measure.RING_NODES)
        nodes = [waves[name] for name in measure.RING_NODES]
        running = measure.ring_oscillates(time, nodes[:4], nodes[4:], vdd, LATCH_WINDOW)
        figures["oscillates"] += int(running)
        figures[f"low_level_{current}_current_v"] = measure.lowest_level(time, nodes, LATCH_WINDOW)
        if running:
            figures[f"freq_{current}_current_mhz"] = 1e-6 / measure.period(time, nodes[0] - nodes[4], 0.0, LATCH_PERIODS)
    figures["low_level_v"] = figures["low_level_high_current_v"]
    return figures


def table(folder, vdd):
    """Frequency, then each output's phase from P0, spacing to the next output and duty cycle."""
    time, waves = measure.read_wrdata(folder / "phases.data", OUTPUTS)
    figures = measure.phase_figures(time, [waves[name] for name in OUTPUTS], vdd, PERIODS)
    lines = [f"frequency {1e-6 / figures['period_s']:.2f} MHz", "",
             "output  phase (deg)  spacing (deg)  duty (%)"]
    phase = 0.0
    for k, (spacing, duty) in enumerate(zip(figures["spacing_deg"], figures["duty_pct"])):
        lines.append(f"P{k}      {phase:9.2f}  {spacing:13.2f}  {duty:8.2f}")
        phase += spacing
    return "\n".join(lines)


BENCHES = {"clock": clock, "bracket": bracket, "phases": phases, "dac_ramp": dac_ramp, "latch": latch}


def main(argv):
    if len(argv) != 3 or argv[0] not in [*BENCHES, "table"]:
        sys.exit(f"usage: python3 -m saccade_ring.figures {{{','.join(BENCHES)},table}} FOLDER VDD")
    try:
        if argv[0] == "table":
            print(table(Path(argv[1]), float(argv[2])))
            return
        figures = BENCHES[argv[0]](Path(argv[1]), float(argv[2]))
    except (MeasureError, ValueError) as error:
        sys.exit(f"{argv[0]}: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
