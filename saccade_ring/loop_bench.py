import dataclasses
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from .netlist import definitions, logical_lines, span, split_words

ROOT = Path(__file__).resolve().parents[1]
PORT = "ota"


class BenchError(RuntimeError):
    """The bench could not be built or ngspice failed."""


@dataclasses.dataclass(frozen=True)
class Loop:
    cell: str
    net: str
    devices: tuple
    deck: str
    parent: str = ""  # cell holding the one instance of cell, which then brings net and the port out
    extracted: tuple = ()  # (model, gate, other channel node) of each device above, in the parent's flat extraction


# OTA output devices, moved off the driven net onto the port that the bench probes
LOOPS = {
    "ptat": Loop("ptat_core", "vbp", ("xpb", "xnb"), "benches/ptat_loop.sp"),
    "ctat": Loop("ctat_gen", "vbc", ("xpb", "xnb"), "benches/ctat_loop.sp"),
    "replica": Loop("replica_bias", "vctl", ("xmo2", "xmom2"), "benches/replica_loop.sp", parent="ring_core",
                    extracted=(("sky130_fd_pr__pfet_01v8_lvt", "vctl", "xbias_otail"),
                               ("sky130_fd_pr__nfet_01v8", "xbias_omir", "vss"))),
}

_NGSPICE_ERROR = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
    r"Timestep too small|no such command|no such vector|is not a valid .* line, ignored|^Undefined parameter|"
    r"Unable to open input file|unknown subckt|^Too (few|many) parameters for subcircuit|"
    r"^Warning from checkvalid|IC on non-existent node|Transient op")


def _subcircuit(lines, cell):
    """First and last line (.subckt, .ends) of the one definition of cell."""
    return span(lines, cell, BenchError)


def _parameters_at(words, first):
    """Index of the first parameter word (params: or name=value) from first on, else len(words)."""
    return next((index for index, word in enumerate(words) if index >= first and (word.lower() == "params:" or "=" in word)),
                len(words))


def _nodes(lines, start, end):
    return {word.lower() for index in range(start, end) for word in split_words(lines[index])}


def split_net(netlist, cell, devices, net, port=PORT):
    """Give cell an extra port and move the first node (the drain) of each device from net onto it."""
    lines = logical_lines(netlist)
    start, end = _subcircuit(lines, cell)
    body = range(start + 1, end)

    if port.lower() in _nodes(lines, start, end):
        raise BenchError(f"{cell} already has a node {port}")

    for device in devices:
        found = [index for index in body if (split_words(lines[index]) or [""])[0].lower() == device.lower()]
        if len(found) != 1:
            raise BenchError(f"{cell} holds {len(found)} devices named {device}, not one")
        words = lines[found[0]].split()
        if len(words) < 3 or words[1].lower() != net.lower():
            raise BenchError(f"{device} in {cell} has its drain on {words[1] if len(words) > 1 else 'nothing'}, not {net}")
        words[1] = port
        lines[found[0]] = " ".join(words)

    header = lines[start].split()
    header.insert(_parameters_at(header, 2), port)
    lines[start] = " ".join(header)
    return "\n".join(lines)


def carry_port(netlist, parent, cell, net, port=PORT):
    """After split_net, wire the new port of cell through its one instance, inside parent.

    The instance gets a node named port, and parent gets two extra ports: the node that the
    instance ties to net, then port.
    """
    lines = logical_lines(netlist)
    start, end = _subcircuit(lines, cell)
    header = lines[start].split()
    ports = [word.lower() for word in header[2:_parameters_at(header, 2)]]
    if port.lower() not in ports or net.lower() not in ports:
        raise BenchError(f"{cell} has no ports {net} and {port}")

    # Instances of cell: x lines whose subcircuit name, the last word before any parameter, is cell
    instances = []
    for index, line in enumerate(lines):
        words = split_words(line)
        if words and words[0].lower().startswith("x"):
            name = _parameters_at(words, 1) - 1
            if name >= 1 and words[name].lower() == cell.lower():
                instances.append((index, name))
    if len(instances) != 1:
        raise BenchError(f"the netlist instantiates {cell} {len(instances)} times, not once")
    index, name = instances[0]

    outer_start, outer_end = _subcircuit(lines, parent)
    if not outer_start < index < outer_end:
        raise BenchError(f"the one instance of {cell} is not inside {parent}")
    words = lines[index].split()
    if name != len(ports):
        raise BenchError(f"{words[0]} in {parent} connects {name - 1} nodes, but {cell} had {len(ports) - 1} ports")

    outer = lines[outer_start].split()
    outer_params = _parameters_at(outer, 2)
    if port.lower() in _nodes(lines, outer_start, outer_end):
        raise BenchError(f"{parent} already has a node {port}")
    inner = words[1 + ports.index(net.lower())]
    if inner.lower() in [word.lower() for word in outer[2:outer_params]]:
        raise BenchError(f"{inner} is already a port of {parent}")

    # New node at the port's place in the instance, then both nets out of the parent
    words.insert(1 + ports.index(port.lower()), port)
    lines[index] = " ".join(words)
    outer[outer_params:outer_params] = [inner, port]
    lines[outer_start] = " ".join(outer)
    return "\n".join(lines)


def split_flat(netlist, parent, devices, net, port=PORT):
    """In a flat extraction of parent, move each matched device's channel node on net onto port.

    Extracted devices have no schematic names, so each is found by its model, its gate and the
    node at the other end of its channel. Magic writes source and drain in either order. Parent
    then gets net and port as extra ports, as carry_port gives them.
    """
    lines = logical_lines(netlist)
    start, end = _subcircuit(lines, parent)
    if port.lower() in _nodes(lines, start, end):
        raise BenchError(f"{parent} already has a node {port}")

    for model, gate, other in devices:
        wanted = {net.lower(), other.lower()}
        found = []
        for index in range(start + 1, end):
            words = split_words(lines[index])
            if len(words) < 6 or not words[0].lower().startswith("x"):
                continue
            if words[5].lower() == model.lower() and words[2].lower() == gate.lower() \
                    and {words[1].lower(), words[3].lower()} == wanted:
                found.append(index)
        if len(found) != 1:
            raise BenchError(f"{parent} holds {len(found)} {model} with gate {gate} between {net} and {other}, not one")
        words = lines[found[0]].split()
        channel = 1 if words[1].lower() == net.lower() and words[3].lower() != net.lower() else 3
        words[channel] = port
        lines[found[0]] = " ".join(words)

    header = lines[start].split()
    params = _parameters_at(header, 2)
    if net.lower() in [word.lower() for word in header[2:params]]:
        raise BenchError(f"{net} is already a port of {parent}")
    header[params:params] = [net, port]
    lines[start] = " ".join(header)
    return "\n".join(lines)


def deck_defaults(body):
    """The deck's own .param lines, then the rest of it.

    They go ahead of signoff's header, because ngspice keeps the last value given, so a
    parameter that a run sets with --at overrides the deck's default.
    """
    lines = logical_lines(body)
    defaults = [line for line in lines if line.lstrip().lower().startswith(".param")]
    rest = [line for line in lines if not line.lstrip().lower().startswith(".param")]
    return "".join(line + "\n" for line in defaults), "\n".join(rest)


def flat_names(deck):
    """Probes below the parent's instance, x1.x2.n, renamed as the flat extraction names them, x1.x2_n."""
    return re.sub(r"\b(x\w+)\.(x\w+)\.(\w+)", r"\1.\2_\3", deck, flags=re.IGNORECASE)


def is_flat(netlist, loop):
    """Whether the loop's cell is inside its parent's flat extraction, not a subcircuit of its own."""
    return bool(loop.parent and loop.extracted and not definitions(logical_lines(netlist), loop.cell))


def open_loop(netlist, loop):
    """The netlist with the loop's OTA output on its own port, brought out of the parent if there is one."""
    if is_flat(netlist, loop):
        return split_flat(netlist, loop.parent, loop.extracted, loop.net)
    netlist = split_net(netlist, loop.cell, loop.devices, loop.net)
    return carry_port(netlist, loop.parent, loop.cell, loop.net) if loop.parent else netlist


def deck_figures(text):
    """Figures that the deck echoes as whole lines "name = number", in order."""
    figures = []
    for line in text.split("\n"):
        match = re.fullmatch(r"([a-z][a-z0-9_]*) = (\S+)", line.strip())
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                raise BenchError(f"the deck printed {line.strip()!r}, which is not a number") from None
            if not math.isfinite(value):
                raise BenchError(f"the deck printed {line.strip()!r}")
            figures.append((match.group(1), value))
    return figures


def read_loop_gain(path):
    """Frequency and complex loop gain from ngspice's wrdata (columns frequency, real, imaginary)."""
    rows = Path(path).read_text().split("\n")
    names = rows[0].split()
    if len(names) != 3 or names[0].lower() != "frequency":
        raise ValueError(f"{path}: header {rows[0]!r} is not frequency and one complex vector")
    try:
        table = [[float(word) for word in row.split()] for row in rows[1:] if row.strip()]
    except ValueError:
        raise ValueError(f"{path}: a row is not numeric") from None
    if not table or any(len(row) != 3 for row in table):
        raise ValueError(f"{path}: expected rows of three numbers")
    table = np.array(table)
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def phase_margin(frequency, gain):
    """Unity-gain frequency (Hz) and phase margin (deg) of a negative-feedback loop gain.

    The first fall of |gain| through 1 is taken, interpolated in log frequency and log magnitude.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != gain.shape or frequency.size < 2:
        raise ValueError("frequency and gain must be vectors of one length, two points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))):
        raise ValueError("frequency or gain holds a value that is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must be positive and rising")
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise ValueError("the loop gain is zero at some frequency")

    # A loop with positive feedback at low frequency would read as a margin above 180 deg
    if gain[0].real <= 0:
        raise ValueError(f"the loop gain at {frequency[0]:g} Hz has a phase of {np.degrees(np.angle(gain[0])):.1f} deg, "
                         "so the loop is not negative there")

    falls = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
    if falls.size == 0:
        raise ValueError(f"the loop gain never falls through 1 between {frequency[0]:g} and {frequency[-1]:g} Hz")
    k = falls[0]

    log_frequency = np.log(frequency[k:k + 2])
    log_magnitude = np.log(magnitude[k:k + 2])
    phase = np.unwrap(np.angle(gain))[k:k + 2]
    share = -log_magnitude[0] / (log_magnitude[1] - log_magnitude[0])
    unity = np.exp(log_frequency[0] + share * (log_frequency[1] - log_frequency[0]))
    degrees = np.degrees(phase[0] + share * (phase[1] - phase[0]))
    return float(unity), float(180 + degrees)


def _environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set")
    return value


def run(name):
    """Build and run one loop bench in $SIGNOFF_DIR.

    Returns the unity-gain frequency, the phase margin and the figures that the deck printed.
    """
    if name not in LOOPS:
        raise BenchError(f"no loop named {name!r}, only {', '.join(LOOPS)}")
    loop = LOOPS[name]
    netlist = Path(_environment("SIGNOFF_NETLIST"))
    header = Path(_environment("SIGNOFF_HEADER"))
    folder = Path(_environment("SIGNOFF_DIR"))

    # CELLS WITH THE LOOP OPEN
    text = netlist.read_text()
    cells = open_loop(text, loop)
    (folder / "loop_cells.spice").write_text(cells)

    # DECK
    title, body = (ROOT / loop.deck).read_text().split("\n", 1)
    if is_flat(text, loop):
        body = flat_names(body)
    deck = folder / f"{name}_loop.sp"
    defaults, body = deck_defaults(body)
    deck.write_text(f'{title}\n{defaults}.include "{header.resolve()}"\n.include "loop_cells.spice"\n{body}')

    # SIMULATION
    data = folder / "loop_gain.txt"
    data.unlink(missing_ok=True)
    log = folder / f"{name}_loop.log"
    # stdbuf keeps stderr messages from landing inside a printed number
    with open(log, "w") as stream:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=folder, stdin=subprocess.DEVNULL,
                              stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    problems = [line.strip() for line in text.split("\n") if _NGSPICE_ERROR.search(line)]
    if done.returncode != 0 or problems:
        raise BenchError(f"ngspice failed (exit code {done.returncode}): {problems[0] if problems else 'no message'}; see {log}")

    figures = deck_figures(text)
    taken = {"unity_hz", "phase_margin_deg"} & {figure for figure, _ in figures}
    if taken:
        raise BenchError(f"the deck printed {', '.join(sorted(taken))}, which the bench computes itself")
    return (*phase_margin(*read_loop_gain(data)), figures)


def main(argv):
    if len(argv) != 1:
        print(f"usage: python3 -m saccade_ring.loop_bench {{{'|'.join(LOOPS)}}}", file=sys.stderr)
        return 2
    try:
        unity, margin, figures = run(argv[0])
    except (BenchError, ValueError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    for figure, value in figures:
        print(f"{figure} = {value:.6g}")
    print(f"unity_hz = {unity:.6g}")
    print(f"phase_margin_deg = {margin:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
