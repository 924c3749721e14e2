"""Trim bench: the product trim on the whole circuit in one ngspice process, then a sweep.

Run by signoff as a command bench; it reads SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR.
"""

import sys
import tomllib
from pathlib import Path

from . import measure
from .measure import MeasureError
from .ngspice import Session, SimulationError, bench_inputs
from .trim import TARGET_MHZ, TrimError, trim

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "saccade_ring.limits.toml"
TRIM_VDD = 1.8
SWEEP_TEMPS = (0, 20, 40, 60, 80, 100)
SWEEP_VDDS = (1.62, 1.8, 1.98)
# From its operating point the ring's period settles within 0.005% by 45 ns at every corner,
# so five periods after that give the frequency. The run stops at 90 ns, which holds five
# periods down to 111 MHz; the trim's F = 32 probe reads near 134 MHz at slow.
PERIODS = 5
EARLIEST = 45e-9
STOP = "90n"
PINS = [f"f{k}" for k in range(7)] + [f"tn{k}" for k in range(5)] + [f"tp{k}" for k in range(5)]
RING_START = ".ic v(xdut.xcore.a1)=1.5 v(xdut.xcore.b1)=1.0"
# res_xhigh_po has false operating points at kilovolts, which gmin stepping lands on and
# nodesets do not always move. Source stepping rises from zero, and 1 TOhm from every node to
# ground (rshunt) kept it off them in the clock bench where it alone did not.
BIAS_HINTS = ".nodeset v(xdut.xptat.e2)=0.7 v(xdut.xptat.q2e)=0.65 v(xdut.vbe)=0.7 v(xdut.xctat.r)=0.7"
OPERATING_POINT = ".options gminsteps=0 rshunt=1e12"


def deck(header, netlist):
    lines = ["* saccade-ring trim", f".include {header}", f".include {netlist}",
             f".include {ROOT / 'spice' / 'saccade_ring.spice'}",
             f".include {ROOT / 'benches' / 'fixture.spice'}",
             f"vdd vdd 0 dc {TRIM_VDD}",
             "xref iref 0 reference"]
    for pin in PINS:
        lines += [f"v{pin} d{pin} 0 dc 0", f"r{pin} d{pin} {pin} 1k"]
    pins = " ".join([f"f{k}" for k in range(6, -1, -1)] + [f"tn{k}" for k in range(4, -1, -1)]
                    + [f"tp{k}" for k in range(4, -1, -1)])
    lines.append(f"xdut vdd 0 iref {pins} " + " ".join(f"p{k}" for k in range(8)) + " saccade_ring")
    lines += [f"xload{k} p{k} vdd 0 output_load" for k in range(8)]
    lines += [RING_START, BIAS_HINTS, OPERATING_POINT, ".save v(p0) v(xdut.vbe) v(xdut.xctat.r)", ".options method=gear klu"]
    return lines


def trim_limits(path=LIMITS):
    """Bars of the trim rows by figure, such as error_1v8_pct, from the copy of the locked limits."""
    rows = tomllib.loads(Path(path).read_text())["spec"]
    return {row["figure"].split(".", 1)[1]: row["max"] for row in rows if row["figure"].startswith("trim.")}


def pin_levels(codes):
    """Logic level of every code pin, by its name."""
    levels = {f"f{k}": (codes.f >> k) & 1 for k in range(7)}
    levels |= {f"tn{k}": (codes.tn >> k) & 1 for k in range(5)}
    levels |= {f"tp{k}": (codes.tp >> k) & 1 for k in range(5)}
    return levels


class Bench:
    def __init__(self, session, log):
        self.session = session
        self.log = log

    def frequency(self, codes, temp, vdd=TRIM_VDD):
        levels = pin_levels(codes)
        # each point from a fresh operating point, not from the last point's solution
        self.session.command("reset")
        self.session.command(f"alter vdd dc={vdd}")
        for pin, level in levels.items():
            self.session.command(f"alter v{pin} dc={level * vdd}")
        self.session.command(f"option temp={temp}")
        result = self.session.run(f"tran 10p {STOP} 0 25p", ["time", "v(p0)", "v(xdut.vbe)", "v(xdut.xctat.r)"])

        # ctat_gen holds its R2 node at VEB; anything else is a false root of res_xhigh_po.
        # It matters only with TP on, since nothing else draws on ctat_gen.
        held = result["v(xdut.xctat.r)"][0] - result["v(xdut.vbe)"][0]
        if codes.tp and abs(held) > 0.05:
            raise SimulationError(f"ctat_gen is off its loop at F={codes.f} TN={codes.tn} TP={codes.tp} "
                                  f"{temp} C: R2 node {held:+.3g} V from VEB")
        mhz = measure.frequency_after_mhz(result["time"], result["v(p0)"], vdd, PERIODS, EARLIEST)
        self.log.write(f"measured F={codes.f} TN={codes.tn} TP={codes.tp} {temp} C {vdd} V: {mhz:.4f} MHz\n")
        self.log.flush()
        return mhz


def main():
    header, netlist, folder = bench_inputs("trim")

    with open(folder / "trim.log", "w") as log:
        try:
            bench = Bench(Session(deck(header, netlist), log), log)
            result = trim(bench.frequency)
            codes = result.codes
            sweep = {(vdd, temp): bench.frequency(codes, temp, vdd)
                     for vdd in SWEEP_VDDS for temp in SWEEP_TEMPS}
        except (SimulationError, TrimError, MeasureError) as error:
            sys.exit(f"trim bench: {error}")

    def worst(points):
        return max(abs(mhz / TARGET_MHZ - 1) * 100 for mhz in points)

    figures = {
        "error_1v8_pct": worst(mhz for (vdd, _), mhz in sweep.items() if vdd == TRIM_VDD),
        "error_full_pct": worst(sweep.values()),
        "f_code": codes.f,
        "tn_code": codes.tn,
        "tp_code": codes.tp,
        "f_quantisation_pct": result.f_quantisation_pct,
        "temperature_quantisation_pct": result.temperature_quantisation_pct,
        "untrimmed_slope_ppm_per_k": 1e6 * result.slope_mhz_per_k / TARGET_MHZ,
        "trim_measurements": len(result.log),
    }
    for (vdd, temp), mhz in sweep.items():
        print(f"sweep {vdd:.2f} V {temp:3d} C: {mhz:.4f} MHz")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
