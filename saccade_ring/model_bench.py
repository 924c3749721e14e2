"""Model bench: the model fitted to block runs, trimmed, and checked against the whole circuit."""

import os
import sys
import time
from pathlib import Path

import numpy as np

from . import edges, measure, trim_bench
from .measure import MeasureError
from .model import Model, ModelError, Phases, agreement_pct, fit_current, fit_ring, kit_resistor, trimmed_errors
from .ngspice import Session, SimulationError, bench_inputs
from .trim import TARGET_MHZ, Codes, TrimError, trim

ROOT = Path(__file__).resolve().parent.parent
SUPPLIES = trim_bench.SWEEP_VDDS
DAC_SWEEP = "dc temp 0 100 20"
CHECK_TEMPS = trim_bench.SWEEP_TEMPS
TRIM_LIMIT_PCT = trim_bench.trim_limits()["error_1v8_pct"]

# Two codes well inside every DAC. With every bit off at slow, some points of the sweep end on
# false operating points (an F DAC current of 5.8 uA and negative TN and TP currents).
HIGH_CODES = Codes(127, 31, 31)
LOW_CODES = Codes(64, 16, 16)
DAC_RESIDUAL = 0.005

# Ring points: current as a share of I0, temperature, supply
RING_POINTS = [(share, temp, 1.8) for share in (0.8, 1.0, 1.25) for temp in (0, 50, 100)]
RING_POINTS += [(1.0, 50, 1.62), (1.0, 50, 1.98)]

# Monte Carlo of the phase model: fixed seed, and groups the size of the phase rows' sample set
PHASE_INSTANCES = 4000
PHASE_GROUP = 40
PHASE_SEED = 1


def _heading(title, header, netlist):
    return [f"* saccade-ring model: {title}", f".include {header}", f".include {netlist}",
            f".include {ROOT / 'benches' / 'fixture.spice'}", "vdd vdd 0 dc 1.8"]


def dac_deck(header, netlist):
    """Bias and DACs summed into ring_core's ictl, each DAC through its own ammeter."""
    lines = _heading("bias and current DACs", header, netlist) + ["xref iref 0 reference"]
    for pin in trim_bench.PINS:
        lines += [f"v{pin} d{pin} 0 dc 0", f"r{pin} d{pin} {pin} 1k"]
    lines += ["xptat vdd 0 vbp vbe ptat_core",
              "xctat vdd 0 vbp vbe vbc ctat_gen",
              "xdacn vdd 0 vbp tn4 tn3 tn2 tn1 tn0 outn idac_ptat",
              "xdacp vdd 0 vbc tp4 tp3 tp2 tp1 tp0 outp idac_ctat",
              "xdacf vdd 0 iref f6 f5 f4 f3 f2 f1 f0 outf idac_freq",
              "vmn outn ictl 0", "vmp outp ictl 0", "vmf outf ictl 0",
              "xcore vdd 0 ictl " + " ".join(f"p{k}" for k in range(8)) + " ring_core",
              ".nodeset v(xptat.e2)=0.7 v(xptat.q2e)=0.65 v(vbe)=0.7 v(xctat.r)=0.7",
              trim_bench.OPERATING_POINT]
    return lines


def ring_deck(header, netlist):
    """ring_core at a bench current, each output on the phase bench's 6.9 fF in place of a flip-flop.

    The capacitor gives the same frequency as output_load's flip-flop within 0.001 MHz at
    tt, and the transient costs less than half as much.
    """
    lines = _heading("ring core at a fixed current", header, netlist) + ["ibias vdd ictl dc 20u"]
    lines.append("xring vdd 0 ictl " + " ".join(f"p{k}" for k in range(8)) + " ring_core")
    lines += [f"cload{k} p{k} 0 {edges.LOAD_F:.4g}" for k in range(8)]
    lines += [".ic v(xring.a1)=1.5 v(xring.b1)=1.0", ".save v(p0)", ".options method=gear klu"]
    return lines


class Blocks:
    def __init__(self, session, log):
        self.session = session
        self.log = log

    def _start(self, vdd, temp=None):
        self.session.command("reset")
        self.session.command(f"alter vdd dc={vdd}")
        if temp is not None:
            self.session.command(f"option temp={temp}")

    def dac_currents(self, codes, vdd):
        """Temperatures and the three DAC currents (A) of one sweep of 0 to 100 C."""
        self._start(vdd)
        for pin, level in trim_bench.pin_levels(codes).items():
            self.session.command(f"alter v{pin} dc={level * vdd}")
        names = ["temp-sweep", "i(vmf)", "i(vmn)", "i(vmp)", "v(vbe)", "v(xctat.r)", "v(xptat.e2)"]
        result = self.session.run(DAC_SWEEP, names)

        # the trim bench's false-root guard, at every point of the sweep; it matters only
        # with TP on, because nothing else draws on ctat_gen
        held = np.max(np.abs(result["v(xctat.r)"] - result["v(vbe)"]))
        if codes.tp and held > 0.05:
            raise SimulationError(f"ctat_gen is off its loop at {codes} {vdd} V: R2 node {held:.3g} V from VEB")
        held = np.max(np.abs(result["v(xptat.e2)"] - result["v(vbe)"]))
        if held > 0.02:
            raise SimulationError(f"ptat_core is off its loop at {codes} {vdd} V: R1's top {held:.3g} V from VEB")
        temps = result["temp-sweep"]
        if temps.size != 6:
            raise SimulationError(f"the DAC sweep gave {temps.size} points, not 6")
        currents = [result[name] for name in ("i(vmf)", "i(vmn)", "i(vmp)")]
        for temp, values in zip(temps, zip(*currents)):
            self.log.write(f"dac {codes} {vdd} V {temp:.0f} C: " + " ".join(f"{1e6 * v:.5f}" for v in values) + " uA\n")
        return temps, currents

    def ring_mhz(self, amps, temp, vdd):
        self._start(vdd, temp)
        self.session.command(f"alter ibias dc={amps}")
        result = self.session.run(f"tran 10p {trim_bench.STOP} 0 25p", ["time", "v(p0)"])
        mhz = measure.frequency_after_mhz(result["time"], result["v(p0)"], vdd, trim_bench.PERIODS, trim_bench.EARLIEST)
        self.log.write(f"ring {1e6 * amps:.4f} uA {temp} C {vdd} V: {mhz:.4f} MHz\n")
        self.log.flush()
        return mhz


def dac_currents(blocks):
    """Per-step and zero-code currents, each fitted over temperature and supply."""
    temps, vdds = [], []
    found = {"zero": [], "freq_step": [], "ptat_step": [], "ctat_step": []}
    for vdd in SUPPLIES:
        sweep_temps, high = blocks.dac_currents(HIGH_CODES, vdd)
        _, low = blocks.dac_currents(LOW_CODES, vdd)
        temps += list(sweep_temps)
        vdds += [vdd] * len(sweep_temps)
        zero = 0
        for name, code_high, code_low, amps_high, amps_low in zip(
                ("freq_step", "ptat_step", "ctat_step"), (HIGH_CODES.f, HIGH_CODES.tn, HIGH_CODES.tp),
                (LOW_CODES.f, LOW_CODES.tn, LOW_CODES.tp), high, low):
            step = (amps_high - amps_low) / (code_high - code_low)
            found[name] += list(step)
            zero = zero + amps_low - code_low * step
        found["zero"] += list(zero)

    currents = {}
    for name, amps in found.items():
        currents[name] = fit_current(temps, vdds, amps)
        worst = max(abs(currents[name](t, v) / a - 1) for t, v, a in zip(temps, vdds, amps))
        blocks.log.write(f"{name}: {currents[name]}, worst residual {100 * worst:.4f}%\n")
        if worst > DAC_RESIDUAL:
            raise ModelError(f"{name} is {100 * worst:.2f}% off its fit at a point; an operating point is false")
    return currents


def ring_fit(blocks, currents):
    """The ring around I0, the control current at the centre code, 27 C and 1.8 V."""
    i0 = currents["zero"](27) + 64 * currents["freq_step"](27)
    points = [(share * i0, temp, vdd) for share, temp, vdd in RING_POINTS]
    mhz = [blocks.ring_mhz(*point) for point in points]
    return fit_ring(*zip(*points), mhz, i0)


def main():
    header, netlist, folder = bench_inputs("model")
    corner = os.environ.get("SIGNOFF_CORNER", "")
    try:
        corner_vdd, corner_temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        sys.exit("model bench: SIGNOFF_VDD and SIGNOFF_TEMP are not set to a supply and a temperature")

    with open(folder / "model.log", "w") as log:
        try:
            # BLOCK RUNS AND FIT
            session = Session(dac_deck(header, netlist), log)
            blocks = Blocks(session, log)
            currents = dac_currents(blocks)
            session.load(ring_deck(header, netlist))
            ring, residual = ring_fit(blocks, currents)
            block_seconds = time.process_time()
            model = Model(ring=ring, corner=corner, resistor=kit_resistor(header), **currents)
            model.save(folder / "model.json")
            silicon = model.on_silicon()

            # TRIM ON THE MODEL
            result = trim(lambda codes, temp: model.frequency_mhz(codes, temp))
            silicon_result = trim(lambda codes, temp: silicon.frequency_mhz(codes, temp))
            log.write(f"model trim {result.codes}, silicon trim {silicon_result.codes}\n")

            # WHOLE CIRCUIT AT THE MODEL'S CODES
            session.load(trim_bench.deck(header, netlist))
            circuit = trim_bench.Bench(session, log)
            measured = {temp: circuit.frequency(result.codes, temp) for temp in CHECK_TEMPS}
            model_seconds = time.process_time()

            # PHASES: THE CORE AT 192 MHz, ONE THRESHOLD SHIFT A RUN
            amps = ring.current_for(TARGET_MHZ, corner_temp, corner_vdd)
            session.load(edges.deck(header, netlist, amps))
            bench = edges.PhaseBench(session, header, corner_vdd, log)
            spacing0, duty0, devices, symmetry, period = edges.sensitivities(bench, edges.ring_netlist(netlist))
            phases = Phases(spacing0, duty0, devices, corner)
            phases.save(folder / "phases.json")
            spread = phases.spread(PHASE_INSTANCES, PHASE_SEED, PHASE_GROUP)
        except (SimulationError, MeasureError, ModelError, TrimError, edges.BenchError) as error:
            sys.exit(f"model bench: {error}")

    codes = result.codes
    predicted = {temp: model.frequency_mhz(codes, temp) for temp in CHECK_TEMPS}
    silicon_error = trimmed_errors(silicon, silicon_result.codes, CHECK_TEMPS, [1.8], TARGET_MHZ)
    figures = {
        "trim_agreement_pct": agreement_pct(predicted, measured),
        "model_error_1v8_pct": trimmed_errors(model, codes, CHECK_TEMPS, [1.8], TARGET_MHZ),
        "model_error_full_pct": trimmed_errors(model, codes, CHECK_TEMPS, SUPPLIES, TARGET_MHZ),
        "transistor_error_1v8_pct": 100 * max(abs(mhz / TARGET_MHZ - 1) for mhz in measured.values()),
        "silicon_error_1v8_pct": silicon_error,
        "silicon_trim_closes": int(silicon_error <= TRIM_LIMIT_PCT),
        "f_code": codes.f,
        "tn_code": codes.tn,
        "tp_code": codes.tp,
        "silicon_f_code": silicon_result.codes.f,
        "silicon_tn_code": silicon_result.codes.tn,
        "silicon_tp_code": silicon_result.codes.tp,
        "ring_fit_residual_pct": residual,
        "ring_slope_ppm_per_k": ring.slope_ppm_per_k(ring.i0),
        "block_cpu_s": block_seconds,
        "model_cpu_s": model_seconds,
    }
    shares = phases.shares()
    figures.update({f"phase_{name}": value for name, value in spread.items()})
    figures["phase_converter_share"] = sum(value for name, value in shares.items() if name.startswith("diff2cmos."))
    figures["phase_core_mhz"] = 1e-6 / period
    figures["phase_core_ictl_ua"] = 1e6 * amps
    figures["phase_symmetry_error_deg"] = symmetry
    figures["phase_cpu_s"] = time.process_time() - model_seconds
    for temp in CHECK_TEMPS:
        print(f"check {temp:3d} C: model {predicted[temp]:.4f} MHz, transistors {measured[temp]:.4f} MHz "
              f"({100 * (predicted[temp] / measured[temp] - 1):+.3f}%)")
    verdict = "closes" if figures["silicon_trim_closes"] else "does not close"
    print(f"silicon case: tc1 {silicon.resistor.tc1:.4g} /K, tc2 {silicon.resistor.tc2:.3g} /K^2, "
          f"the trim {verdict} within {TRIM_LIMIT_PCT}% at 1.8 V")
    print(f"phase model: {PHASE_INSTANCES} instances (seed {PHASE_SEED}) of spacings and duty cycles linear in each "
          f"transistor's threshold, moves from the core of the netlist at {TARGET_MHZ} MHz; medians over groups of {PHASE_GROUP}")
    for name, share in sorted(shares.items(), key=lambda item: -item[1])[:4]:
        print(f"spacing variance from {name}: {100 * share:.1f}%")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
