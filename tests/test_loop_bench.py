import math

import numpy as np
import pytest

from saccade_ring import loop_bench
from saccade_ring.loop_bench import BenchError, Loop, carry_port, deck_figures, open_loop, phase_margin, read_loop_gain, split_net

# Same grid as the benches: 20 points a decade, 10 Hz to 1 GHz
FREQUENCY = np.logspace(1, 9, 161)


def poles(gain, *frequencies):
    response = np.full(FREQUENCY.shape, gain, dtype=complex)
    for pole in frequencies:
        response /= 1 + 1j * FREQUENCY / pole
    return response


def crossing(magnitude, low, high):
    """Bisection in log frequency for |T| = 1 of an analytic magnitude."""
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    return math.sqrt(low * high)


# PHASE MARGIN

def test_single_pole():
    unity, margin = phase_margin(FREQUENCY, poles(1000, 100))
    expected_unity = 100 * math.sqrt(1000**2 - 1)
    assert unity == pytest.approx(expected_unity, rel=1e-3)
    assert margin == pytest.approx(180 - math.degrees(math.atan(expected_unity / 100)), abs=0.05)


def test_two_poles():
    gain, first, second = 1e4, 100.0, 1e6
    # |T| = 1 is a quadratic in f squared
    a, b, c = 1 / (first * second) ** 2, 1 / first**2 + 1 / second**2, 1 - gain**2
    expected_unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    expected_margin = 180 - math.degrees(math.atan(expected_unity / first) + math.atan(expected_unity / second))
    assert expected_margin == pytest.approx(51.8, abs=0.1)

    unity, margin = phase_margin(FREQUENCY, poles(gain, first, second))
    assert unity == pytest.approx(expected_unity, rel=2e-3)
    assert margin == pytest.approx(expected_margin, abs=0.1)


def test_unstable_loop_reads_negative():
    gain, first, second = 1e4, 100.0, 3e5

    def magnitude(f):
        return gain / math.sqrt(1 + (f / first) ** 2) / (1 + (f / second) ** 2)

    expected_unity = crossing(magnitude, 1e3, 1e8)
    expected_margin = 180 - math.degrees(math.atan(expected_unity / first) + 2 * math.atan(expected_unity / second))
    assert expected_margin < -10

    unity, margin = phase_margin(FREQUENCY, poles(gain, first, second, second))
    assert unity == pytest.approx(expected_unity, rel=2e-3)
    assert margin == pytest.approx(expected_margin, abs=0.2)


def test_no_unity_crossing():
    with pytest.raises(ValueError, match="never falls"):
        phase_margin(FREQUENCY, poles(0.5, 1e6))
    with pytest.raises(ValueError, match="never falls"):
        phase_margin(FREQUENCY[:100], poles(1e6, 100)[:100])


def test_positive_feedback_fails():
    with pytest.raises(ValueError, match="not negative"):
        phase_margin(FREQUENCY, -poles(1000, 100))


@pytest.mark.parametrize("frequency, gain", [
    ([], []),
    ([10.0], [2.0]),
    ([10.0, 100.0, 1000.0], [2.0, 0.5]),
    ([10.0, 100.0], [2.0, np.nan]),
    ([100.0, 10.0], [2.0, 0.5]),
    ([0.0, 10.0], [2.0, 0.5]),
    (["ten", "hundred"], [2.0, 0.5]),
])
def test_garbled_vectors_fail(frequency, gain):
    with pytest.raises(ValueError):
        phase_margin(frequency, gain)


# WRDATA FILE

def test_read_loop_gain(tmp_path):
    path = tmp_path / "loop_gain.txt"
    path.write_text(" frequency  loop  loop \n 1.0e+01  1.0e+02 -5.0e-01 \n 1.0e+02  9.0e+01 -4.0e+01 \n")
    frequency, gain = read_loop_gain(path)
    assert list(frequency) == [10.0, 100.0]
    assert list(gain) == [100 - 0.5j, 90 - 40j]


@pytest.mark.parametrize("text", [
    "",
    " frequency  loop  loop \n",
    " frequency  loop \n 1.0e+01  1.0e+02 \n",
    " index  loop  loop \n 1.0e+01  1.0e+02 -5.0e-01 \n",
    " frequency  loop  loop \n 1.0e+01  1.0e+02 -5.0e-01 \n 1.0e+02  nine -4.0e+01 \n",
    " frequency  loop  loop \n 1.0e+01  1.0e+02 -5.0e-01 \n 1.0e+02  9.0e+01 \n",
])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "loop_gain.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_loop_gain(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        read_loop_gain(tmp_path / "loop_gain.txt")


# NET SPLIT

CELLS = """* The cells of bench ptat_loop
.subckt core vdd vss vbp vbe
xma1 vbe vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8
xpb vbp vbe tail vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=8
xnb vbp nm vss vss sky130_fd_pr__nfet_01v8
+ w=2 l=8
.ends core
.subckt other vdd vbp
xpb vbp vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
.ends other
"""


def test_split_moves_drains_and_adds_port():
    lines = split_net(CELLS, "core", ("xpb", "xnb"), "vbp").split("\n")
    assert ".subckt core vdd vss vbp vbe ota" in lines
    assert "xpb ota vbe tail vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=8" in lines
    assert "xnb ota nm vss vss sky130_fd_pr__nfet_01v8 w=2 l=8" in lines
    assert "xma1 vbe vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8" in lines
    assert "xpb vbp vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1" in lines
    assert ".subckt other vdd vbp" in lines


def test_split_port_goes_before_params():
    text = ".subckt core vdd vbp params: size=1\nxpb vbp g vdd vdd model\n.ends core\n"
    assert split_net(text, "core", ("xpb",), "vbp").startswith(".subckt core vdd vbp ota params: size=1\n")


@pytest.mark.parametrize("cell, devices, net, message", [
    ("core", ("xpb", "xnb2"), "vbp", "0 devices named xnb2"),
    ("core", ("xpb", "xma1"), "vbp", "drain on vbe"),
    ("core", ("xpb",), "vbc", "drain on vbp, not vbc"),
    ("missing", ("xpb",), "vbp", "defines missing 0 times"),
])
def test_split_refuses(cell, devices, net, message):
    with pytest.raises(BenchError, match=message):
        split_net(CELLS, cell, devices, net)


def test_split_refuses_a_taken_port():
    with pytest.raises(BenchError, match="already has a node ota"):
        split_net(CELLS.replace("tail vdd", "ota vdd"), "core", ("xpb",), "vbp")


# Two levels, as the replica bias sits in the ring core
NESTED = """.subckt amp vdd vss in out
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
xn out bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
xd bias bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends amp
.subckt core vdd vss in p params: size=1
xamp vdd vss in mid amp
+ gain=2
xload mid p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
.ends core
"""
AMP = Loop("amp", "out", ("xp", "xn"), "", parent="core")


def test_carry_port_brings_both_nets_out():
    lines = open_loop(NESTED, AMP).split("\n")
    assert ".subckt amp vdd vss in out ota" in lines
    assert "xp ota in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1" in lines
    assert "xd bias bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1" in lines
    assert ".subckt core vdd vss in p mid ota params: size=1" in lines
    assert "xamp vdd vss in mid ota amp gain=2" in lines
    assert "xload mid p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1" in lines


def test_open_loop_without_parent_only_splits():
    assert open_loop(CELLS, Loop("core", "vbp", ("xpb", "xnb"), "")) == split_net(CELLS, "core", ("xpb", "xnb"), "vbp")


@pytest.mark.parametrize("text, parent, message", [
    (NESTED + ".subckt top vdd vss\nxa vdd vss a b amp\n.ends top\n", "core", "instantiates amp 2 times"),
    (NESTED.replace("xamp vdd vss in mid amp", "xamp vdd vss in mid amplifier"), "core", "instantiates amp 0 times"),
    (NESTED, "missing", "defines missing 0 times"),
    (NESTED + ".subckt top vdd vss\n.ends top\n", "top", "not inside top"),
    (NESTED.replace("xamp vdd vss in mid amp", "xamp vdd vss in amp"), "core", "connects 3 nodes, but amp had 4 ports"),
    (NESTED.replace("xamp vdd vss in mid amp", "xamp vdd vss in p amp"), "core", "p is already a port of core"),
    (NESTED.replace("xload mid p", "xload mid ota"), "core", "core already has a node ota"),
])
def test_carry_port_refuses(text, parent, message):
    with pytest.raises(BenchError, match=message):
        open_loop(text, Loop("amp", "out", ("xp", "xn"), "", parent=parent))


def test_carry_port_needs_the_split_first():
    with pytest.raises(BenchError, match="no ports out and ota"):
        carry_port(NESTED, "core", "amp", "out")


# PRODUCT CELLS

def product_cells():
    """The cells inlined one after another, as signoff hands them to the bench."""
    names = ("ptat_core", "ctat_gen", "replica_bias", "delay_cell", "diff2cmos", "ring_core")
    text = "\n".join((loop_bench.ROOT / "spice" / f"{name}.spice").read_text() for name in names)
    return "\n".join(line for line in text.split("\n") if not line.lower().startswith(".include"))


def test_the_product_cells_split():
    text = product_cells()
    for loop in loop_bench.LOOPS.values():
        split = open_loop(text, loop)
        moved = len(loop.devices) + 1 + (2 if loop.parent else 0)
        assert sum("ota" in line.split() for line in split.split("\n")) == moved


def test_the_replica_loop_opens_at_the_ota_drains():
    lines = open_loop(product_cells(), loop_bench.LOOPS["replica"]).split("\n")
    assert ".subckt replica_bias vdd vss ictl vbn vctl ota" in lines
    assert any(line.startswith("XMO2 ota vctl otail vdd ") for line in lines)
    assert any(line.startswith("XMOM2 ota omir vss vss ") for line in lines)
    assert any(line.startswith("XMRLC vrep vctl vdd vdd ") for line in lines)
    assert ".subckt ring_core vdd vss ictl p0 p1 p2 p3 p4 p5 p6 p7 vctl ota" in lines
    assert "xbias vdd vss ictl vbn vctl ota replica_bias" in lines
    assert sum(line.split()[-2:] == ["vctl", "delay_cell"] for line in lines) == 4


@pytest.mark.parametrize("old, new, message", [
    ("XMOM2 vctl omir", "XMOM2 vrep omir", "xmom2 in replica_bias has its drain on vrep, not vctl"),
    ("XMO2 vctl vctl", "XMO3 vctl vctl", "0 devices named xmo2"),
    ("XMOM1 omir omir", "XMOM2 omir omir", "2 devices named xmom2"),
    ("xbias vdd vss ictl vbn vctl replica_bias", "xbias vdd vss ictl vbn replica_bias", "connects 4 nodes"),
])
def test_the_replica_loop_refuses(old, new, message):
    text = product_cells()
    assert old in text
    with pytest.raises(BenchError, match=message):
        open_loop(text.replace(old, new), loop_bench.LOOPS["replica"])


# DECK FIGURES

def test_deck_figures():
    log = ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nNo. of Data Rows : 1\n"
           "vctl_v = 0.876372\n  ota_error_mv = -4.14042\nvbn_v=0.78\n")
    assert deck_figures(log) == [("vctl_v", 0.876372), ("ota_error_mv", -4.14042)]
    assert deck_figures("") == []


@pytest.mark.parametrize("line", ["vctl_v = nan", "vctl_v = 0.87x", "vctl_v = inf"])
def test_garbled_deck_figure_fails(line):
    with pytest.raises(BenchError, match="vctl_v"):
        deck_figures(f"No. of Data Rows : 1\n{line}\n")


def test_main_prints_deck_figures_first(monkeypatch, capsys):
    monkeypatch.setattr(loop_bench, "run", lambda name: (1.5e7, 80.25, [("vctl_v", 0.876), ("ota_error_mv", -4.1)]))
    assert loop_bench.main(["replica"]) == 0
    assert capsys.readouterr().out.split("\n") == [
        "vctl_v = 0.876", "ota_error_mv = -4.1", "unity_hz = 1.5e+07", "phase_margin_deg = 80.2500", ""]


# BENCH

def test_missing_environment_fails(monkeypatch):
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(BenchError, match="SIGNOFF_NETLIST"):
        loop_bench.run("ptat")
    assert loop_bench.main(["ptat"]) == 1


def test_unknown_loop_fails():
    with pytest.raises(BenchError, match="no loop named"):
        loop_bench.run("bandgap")


FLAT_CORE = """.subckt ring_core vdd vss ictl p0 p1 p2 p3 p4 p5 p6 p7
X25 vdd vctl xbias_vrep vdd sky130_fd_pr__pfet_01v8_lvt ad=0.27 pd=2.44 as=0.27 ps=2.44 w=0.93 l=1.5
X31 xbias_otail vctl vctl vdd sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X59 xbias_omir xbias_omir vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
X60 vctl xbias_omir vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
X63 a2 vctl vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1.07 pd=7.98 as=1.07 ps=7.98 w=3.7 l=1.5
C1 vctl vss 1.2e-15
.ends
"""


def test_the_replica_loop_opens_in_the_extracted_core():
    lines = open_loop(FLAT_CORE, loop_bench.LOOPS["replica"]).split("\n")
    assert lines[0] == ".subckt ring_core vdd vss ictl p0 p1 p2 p3 p4 p5 p6 p7 vctl ota"
    assert lines[2].startswith("X31 xbias_otail vctl ota vdd ")
    assert lines[4].startswith("X60 ota xbias_omir vss vss ")
    assert lines[1].startswith("X25 vdd vctl xbias_vrep ")
    assert lines[5].startswith("X63 a2 vctl vdd ")
    assert lines[6] == "C1 vctl vss 1.2e-15"


@pytest.mark.parametrize("old, new, message", [
    ("X60 vctl xbias_omir vss", "X60 vrep xbias_omir vss", "0 sky130_fd_pr__nfet_01v8 with gate xbias_omir"),
    ("X59 xbias_omir xbias_omir vss", "X59 vctl xbias_omir vss", "2 sky130_fd_pr__nfet_01v8 with gate xbias_omir"),
    ("X31 xbias_otail vctl vctl vdd sky130_fd_pr__pfet_01v8_lvt", "X31 xbias_otail vctl vctl vdd sky130_fd_pr__nfet_01v8",
     "0 sky130_fd_pr__pfet_01v8_lvt"),
    ("ictl p0", "ictl ota p0", "already has a node ota"),
])
def test_the_extracted_replica_loop_refuses(old, new, message):
    assert old in FLAT_CORE
    with pytest.raises(BenchError, match=message):
        open_loop(FLAT_CORE.replace(old, new), loop_bench.LOOPS["replica"])


def test_flat_names():
    deck = "let a = v(xring.xbias.vrep)\nlet b = v(xring.vbn)-v(xring.xbias.otail)\n"
    assert loop_bench.flat_names(deck) == "let a = v(xring.xbias_vrep)\nlet b = v(xring.vbn)-v(xring.xbias_otail)\n"


# DECK DEFAULTS

def test_deck_defaults_go_ahead_of_the_rest():
    body = "vdd vdd 0 {vdd}\n.param ictl = 20u\n+ gain=2\nictl vdd ictl {ictl}\n.PARAM other=1\n.control\nop\n.endc"
    defaults, rest = loop_bench.deck_defaults(body)
    assert defaults == ".param ictl = 20u  gain=2\n.PARAM other=1\n"
    assert rest == "vdd vdd 0 {vdd}\nictl vdd ictl {ictl}\n.control\nop\n.endc"


def test_deck_without_parameters_keeps_every_line():
    body = "vdd vdd 0 1.8\n* .param in a comment stays\nr1 a b 1k"
    defaults, rest = loop_bench.deck_defaults(body)
    assert defaults == ""
    assert rest == body
