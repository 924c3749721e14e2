"""Phase bench of the model: how each transistor's threshold mismatch moves the ring's spacings and duty cycles.

ring_core as the netlist gives it (the extracted core in CI) runs alone at the current that
the fitted ring puts at 192 MHz, every output loaded. Each run raises one transistor's
instance delvto by its kit mismatch sigma, and reads the eight spacings and duty cycles. One
transistor of each kind is run, in stage 1 or in converter 0; the ring's symmetry gives its
copies (Phases in the model). Two more runs, on transistors that the symmetry reaches after
several steps, check that it holds in the netlist.
"""

import re
from pathlib import Path

import numpy as np

from . import measure
from .model import OUTPUTS, SPACING_DEG, Device, kit_mismatch
from .netlist import logical_lines, span, split_words

ROOT = Path(__file__).resolve().parent.parent
STOP = 80e-9
STEP = f"tran 10p {STOP * 1e9:g}n 0 25p"
PERIODS = 5
EARLY_STOP = 62e-9          # the second window ends here; both must agree
SETTLED_DEG = 0.02
SETTLED_PCT = 0.02
CHECK_TOLERANCE = 0.15      # of the largest predicted move, for the symmetry check
CHECK_FLOOR_DEG = 0.02

# Stage 1 and converter 0, and the transistors that check the symmetry: xs3's copy of the
# pair transistor is six steps on (two stages and the mirror), xc5's of XMPA five steps on.
STAGE, CONVERTER = "xs1", "xc0"
MIRROR = {"inp": "inn", "inn": "inp", "outp": "outn", "outn": "outp"}
CHECKS = (("xs3", "XM2", "XM1", 6), ("xc5", "XMPA", "XMPA", 5))


class BenchError(RuntimeError):
    """The phase bench could not be built or its results are not usable."""


# NETLISTS

def _definition_lines(text, cell):
    lines = logical_lines(text)
    start, end = span(lines, cell, BenchError)
    return [split_words(line) for line in lines[start:end + 1]]


def _parameters(words):
    return {key.lower(): value for key, value in (word.split("=", 1) for word in words if "=" in word)}


def _size(words):
    """W, L and mult of an instance line, or None when W or L is missing or not a number."""
    values = _parameters(words)
    try:
        return float(values["w"]), float(values["l"]), float(values.get("mult", values.get("m", 1)))
    except (KeyError, ValueError):
        return None


def cell_transistors(text, cell):
    """Ports and (name, model, {d, g, s, b}, w, l, mult) of each kit transistor in a cell's definition."""
    lines = [words for words in _definition_lines(text, cell) if words]
    ports = [word.lower() for word in lines[0][2:] if "=" not in word]
    found = []
    for words in lines[1:-1]:
        positional = [word.lower() for word in words if "=" not in word]
        if not positional[0].startswith("x") or not re.match(r"sky130_fd_pr__[np]fet_", positional[-1]):
            continue
        if len(positional) != 6:
            raise BenchError(f"{cell}: {words[0]} does not have four terminals")
        size = _size(words)
        if size is None:
            raise BenchError(f"{cell}: {words[0]} has no usable W and L")
        found.append((words[0], positional[5], dict(zip("dgsb", positional[1:5])), *size))
    if not found:
        raise BenchError(f"{cell} holds no kit transistor")
    return ports, found


def instance_nets(ring_text, instance):
    """Nets of one instance of ring_core's schematic, by the cell's port names, and the cell's name."""
    for words in _definition_lines(ring_text, "ring_core")[1:-1]:
        if words and words[0].lower() == instance:
            return [word.lower() for word in words[1:-1]], words[-1].lower()
    raise BenchError(f"ring_core has no instance {instance}")


def _signature(model, nets, w, l, mult):
    return (model, nets["g"], frozenset((nets["d"], nets["s"])), nets["b"], w, l, mult)


class RingNetlist:
    """Where each schematic transistor of one ring_core instance sits in the netlist that is simulated.

    A hierarchical netlist (schematic) keeps the instance names; a flat one (extracted core)
    is matched by model, size and nets, each of the instance's inner nets named
    instance_net as the extraction names them.
    """

    def __init__(self, netlist_text, ring_text, cells_text):
        self.ring_text = ring_text
        self.cells_text = cells_text
        self.lines = [words for words in _definition_lines(netlist_text, "ring_core") if words]
        cells = {words[-1].lower() for words in _definition_lines(ring_text, "ring_core")[1:-1]
                 if words and words[0].lower().startswith("x")}
        self.flat = not any(words[-1].lower() in cells for words in self.lines[1:-1]
                            if words[0].lower().startswith("x"))

    def cell(self, instance):
        nets, cell = instance_nets(self.ring_text, instance)
        ports, transistors = cell_transistors(self.cells_text, cell)
        if len(nets) != len(ports):
            raise BenchError(f"{instance} has {len(nets)} nets, {cell} {len(ports)} ports")
        return cell, ports, dict(zip(ports, nets)), transistors

    def paths(self, instance, name):
        """ngspice paths of the transistors that schematic transistor `name` of `instance` became."""
        cell, ports, outer, transistors = self.cell(instance)
        match = [t for t in transistors if t[0].lower() == name.lower()]
        if not match:
            raise BenchError(f"{cell} has no transistor {name}")
        _, model, nets, w, l, mult = match[0]
        if not self.flat:
            return [f"m.xring.{instance}.{name.lower()}.m{model}"]

        wanted = _signature(model, {k: outer.get(v, f"{instance}_{v}") for k, v in nets.items()}, w, l, mult)
        same = sum(_signature(t[1], t[2], *t[3:]) == _signature(model, nets, w, l, mult) for t in transistors)
        found = []
        for words in self.lines[1:-1]:
            positional = [word.lower() for word in words if "=" not in word]
            if len(positional) != 6 or not positional[0].startswith("x"):
                continue
            size = _size(words)
            if size is not None and _signature(positional[5], dict(zip("dgsb", positional[1:5])), *size) == wanted:
                found.append(f"m.xring.{positional[0]}.m{positional[5]}")
        if len(found) != same:
            raise BenchError(f"{instance}.{name}: {len(found)} transistors in the netlist match, not {same}")
        # parallel copies are identical, so the first one stands for the schematic one
        return found[:1]


def measured_transistors(ports, transistors, mirror):
    """Transistors to run, each with its shifts and copies; a mirror map of ports, or None for no mirror.

    Identical transistors make one with copies; a transistor whose mirror image is one already
    listed is that one's copy four steps on; one that is its own mirror image has four shifts.
    """
    listed = []
    for name, model, nets, w, l, mult in transistors:
        signature = _signature(model, nets, w, l, mult)
        flipped = _signature(model, {k: (mirror or {}).get(v, v) for k, v in nets.items()}, w, l, mult)
        for item in listed:
            if item["signature"] == signature:
                item["copies"] += 1
                break
            if mirror is not None and item["signature"] == flipped:
                break
        else:
            shifts = tuple(range(4)) if mirror is not None and flipped == signature else tuple(range(OUTPUTS))
            listed.append({"name": name, "model": model, "size": (w, l, mult), "signature": signature,
                           "shifts": shifts, "copies": 1})
    return listed


# RUNS

def figures(time, waves, vdd):
    """Spacing errors (degrees) and duty cycles (%) over the last PERIODS periods, checked against an earlier window."""
    late = measure.phase_figures(time, waves, vdd, PERIODS)
    keep = time <= EARLY_STOP
    early = measure.phase_figures(time[keep], [wave[keep] for wave in waves], vdd, PERIODS)
    spacing = np.array(late["spacing_deg"]) - SPACING_DEG
    duty = np.array(late["duty_pct"])
    moved = (np.max(np.abs(spacing - (np.array(early["spacing_deg"]) - SPACING_DEG))),
             np.max(np.abs(duty - np.array(early["duty_pct"]))))
    if moved[0] > SETTLED_DEG or moved[1] > SETTLED_PCT:
        raise measure.MeasureError(f"the phases are not settled: spacing moved {moved[0]:.3f} deg and duty "
                                   f"{moved[1]:.3f}% between the windows ending at {EARLY_STOP * 1e9:g} and "
                                   f"{time[-1] * 1e9:g} ns")
    return spacing, duty, late["period_s"]


class PhaseBench:
    """The ring core loaded once; one transient a threshold shift."""

    def __init__(self, session, header, vdd, log):
        self.session = session
        self.header = header
        self.vdd = vdd
        self.log = log

    def run(self):
        names = [f"v(p{k})" for k in range(OUTPUTS)]
        result = self.session.run(STEP, ["time"] + names)
        return figures(result["time"], [result[name] for name in names], self.vdd)

    def _delvto(self, path):
        self.session.command(f"let phase_delvto = @{path}[delvto]")
        value = float(self.session.vector("phase_delvto")[0])
        self.session.command("destroy all")
        return value

    def shifted(self, paths, sigma):
        """Spacing errors and duty cycles with each path's delvto raised by sigma (V), then restored."""
        nominal = {path: self._delvto(path) for path in paths}
        for path, value in nominal.items():
            self.session.command(f"alter @{path}[delvto] = {value + sigma:.9g}")
        try:
            return self.run()
        finally:
            for path, value in nominal.items():
                self.session.command(f"alter @{path}[delvto] = {value:.9g}")


def sensitivities(bench, ring):
    """Spacing and duty without mismatch, a Device for each transistor kind, and the symmetry check's error."""
    spacing0, duty0, period = bench.run()
    bench.log.write(f"no mismatch: {1e-6 / period:.3f} MHz, spacing errors "
                    + " ".join(f"{v:+.4f}" for v in spacing0) + " deg, duty " + " ".join(f"{v:.3f}" for v in duty0) + " %\n")
    devices, moves = [], {}
    for instance, mirror in ((STAGE, MIRROR), (CONVERTER, None)):
        cell, ports, _, transistors = ring.cell(instance)
        for item in measured_transistors(ports, transistors, mirror):
            w, l, mult = item["size"]
            sigma = kit_mismatch(bench.header, item["model"], w, l, mult)
            spacing, duty, _ = bench.shifted(ring.paths(instance, item["name"]), sigma)
            moves[(instance, item["name"].lower())] = (spacing - spacing0, sigma)
            bench.log.write(f"{cell} {item['name']} {w:g}/{l:g} x{item['copies']}: sigma {1e3 * sigma:.3f} mV, "
                            "spacing moves " + " ".join(f"{v:+.4f}" for v in spacing - spacing0)
                            + " deg, duty moves " + " ".join(f"{v:+.4f}" for v in duty - duty0) + " %\n")
            bench.log.flush()
            devices.append(Device(f"{cell}.{item['name']}", sigma, tuple(map(float, spacing - spacing0)),
                                  tuple(map(float, duty - duty0)), item["shifts"], item["copies"]))

    # SYMMETRY CHECK
    worst = 0.0
    for instance, name, source, shift in CHECKS:
        base = STAGE if instance.startswith("xs") else CONVERTER
        predicted, sigma = moves[(base, source.lower())]
        predicted = np.roll(predicted, shift)
        spacing, _, _ = bench.shifted(ring.paths(instance, name), sigma)
        error = float(np.max(np.abs(spacing - spacing0 - predicted)))
        bench.log.write(f"symmetry: {instance}.{name} against {base}.{source} {shift} steps on: {error:.4f} deg apart\n")
        if error > CHECK_TOLERANCE * np.max(np.abs(predicted)) + CHECK_FLOOR_DEG:
            raise BenchError(f"{instance}.{name} moves the spacings {error:.3f} deg away from {base}.{source} "
                             f"{shift} steps on, so the ring's symmetry does not hold in the netlist")
        worst = max(worst, error)
    return tuple(map(float, spacing0)), tuple(map(float, duty0)), tuple(devices), worst, period


# Each output's load as one capacitor, as in the noise bench: 5.1 fF of met1 and the
# flip-flop's 1.79 fF clock pin (the kit's Liberty at tt). Against output_load's flip-flops
# at tt the moves agree within 0.3% and the duty cycles within 0.01%, at 3.8 s of CPU a run
# against 8.8 s.
LOAD_F = 6.9e-15


def deck(header, netlist, amps):
    """ring_core alone at a fixed current, every output loaded, all eight outputs saved."""
    lines = ["* saccade-ring model: ring core phases", f".include {header}", f".include {netlist}",
             f"ibias vdd ictl dc {amps:.6g}",
             "vdd vdd 0 dc {vdd}",
             "xring vdd 0 ictl " + " ".join(f"p{k}" for k in range(OUTPUTS)) + " ring_core"]
    lines += [f"cload{k} p{k} 0 {LOAD_F:.4g}" for k in range(OUTPUTS)]
    lines += [".ic v(xring.a1)={vdd} v(xring.b1)={vdd-0.6}",
              ".save " + " ".join(f"v(p{k})" for k in range(OUTPUTS)), ".options method=gear klu"]
    return lines


def ring_netlist(netlist):
    """The netlist's ring_core with the schematic's ring_core and cells beside it."""
    cells = "\n".join((ROOT / "spice" / f"{cell}.spice").read_text() for cell in ("delay_cell", "diff2cmos"))
    return RingNetlist(Path(netlist).read_text(), (ROOT / "spice" / "ring_core.spice").read_text(), cells)
