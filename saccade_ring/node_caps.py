"""Ring-node capacitances of the extracted ring_core and their spread, as `name = number` lines."""

import os
import re
import sys
from collections import defaultdict

RING_NODES = ("a1", "b1", "a2", "b2", "a3", "b3", "a4", "b4")
DEFAULT_NETLIST = "build/extracted/ring_core.spice"

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
VALUE = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")


class NodeCapError(Exception):
    pass


def spice_value(text):
    """A SPICE number with its scale suffix (1.5f, 2e-15, 0.3p, 4meg)."""
    match = VALUE.match(text.strip().lower())
    if not match:
        raise NodeCapError(f"not a SPICE value: {text!r}")
    number, suffix = match.groups()
    return float(number) * SCALE.get(suffix, 1.0)


def logical_lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NodeCapError("continuation line before any element")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def node_capacitances(text, subckt="ring_core"):
    """Total capacitance on each net of the subcircuit: every capacitor counts on both of its nets."""
    totals = defaultdict(float)
    inside = found = False
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == subckt
            found = found or inside
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or keyword[0] != "c":
            continue
        if len(words) < 4:
            raise NodeCapError(f"capacitor line too short: {line!r}")
        value = spice_value(words[3])
        if value < 0:
            raise NodeCapError(f"negative capacitance: {line!r}")
        first, second = words[1], words[2]
        totals[first] += value
        if second != first:
            totals[second] += value
    if not found:
        raise NodeCapError(f"no subcircuit {subckt} in the netlist")
    return dict(totals)


def ring_spread(totals, nodes=RING_NODES):
    """(capacitance of each ring node, (max - min) / mean in percent)."""
    missing = [node for node in nodes if totals.get(node, 0.0) <= 0.0]
    if missing:
        raise NodeCapError(f"no extracted capacitance on ring node(s) {', '.join(missing)}")
    values = [totals[node] for node in nodes]
    mean = sum(values) / len(values)
    return {node: totals[node] for node in nodes}, 100.0 * (max(values) - min(values)) / mean


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = argv[0] if argv else os.environ.get("SIGNOFF_NETLIST", DEFAULT_NETLIST)
    try:
        with open(path) as handle:
            totals = node_capacitances(handle.read())
        caps, spread = ring_spread(totals)
    except (OSError, NodeCapError) as error:
        print(f"node_caps: {error}", file=sys.stderr)
        return 1
    for node, value in caps.items():
        print(f"cap_{node}_ff = {value * 1e15:.4f}")
    print(f"node_cap_mean_ff = {sum(caps.values()) / len(caps) * 1e15:.4f}")
    print(f"node_cap_spread_pct = {spread:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
