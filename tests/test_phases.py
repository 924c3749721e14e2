import json
import math
from pathlib import Path

import numpy as np
import pytest

from saccade_ring import edges
from saccade_ring.measure import MeasureError
from saccade_ring.model import Device, ModelError, Phases, Ring, kit_mismatch

CASES = Path(__file__).parent / "cases"
KIT = CASES / "fet_kit"
FLAT = 8 * (0.0,)


def one(spacing=FLAT, duty=FLAT, shifts=tuple(range(8)), copies=1, name="diff2cmos.XMPA"):
    return Device(name, 0.01, tuple(spacing), tuple(duty), tuple(shifts), copies)


def phases(*devices, spacing0=FLAT, duty0=8 * (50.0,)):
    return Phases(tuple(spacing0), tuple(duty0), tuple(devices), "tt")


# EQUATIONS

def test_one_converter_by_hand():
    # A converter that delays its output by 1 deg at +1 sigma lengthens the spacing before
    # it and shortens the one after it, so every spacing takes two converters: sigma sqrt(2)
    # deg. Its duty move reaches one output: sigma 0.4%.
    model = phases(one(spacing=(-1, 0, 0, 0, 0, 0, 0, 1), duty=(0.4, 0, 0, 0, 0, 0, 0, 0)))
    spacing, duty = model.sigmas()
    assert spacing == pytest.approx(8 * [math.sqrt(2)], rel=1e-12)
    assert duty == pytest.approx(8 * [0.4], rel=1e-12)
    found = model.spread(8000, 3, 40)
    assert found["spacing_sigma_deg"] == pytest.approx(math.sqrt(2), rel=1e-12)
    assert found["duty_mean_pct"] == pytest.approx(50, abs=0.02)
    # Monte Carlo against the sums of squares, tight enough to catch a factor of 2 or sqrt(2)
    sampled, sampled_duty = model.errors(model.draw(8000, 3))
    assert sampled.std(axis=0) == pytest.approx(8 * [math.sqrt(2)], rel=0.05)
    assert sampled_duty.std(axis=0) == pytest.approx(8 * [0.4], rel=0.05)


def test_rotation_moves_the_pattern_on_by_one_output_a_step():
    pattern = (-1, 0, 0, 0, 0, 0, 0, 1)
    model = phases(one(spacing=pattern, duty=(0.5, 0, 0, 0, 0, 0, 0, 0)))
    z = np.zeros((1, 8, 1))
    z[0, 2, 0] = 1.0                    # the copy two steps on: converter 2, P2
    spacing, duty = model.errors([z])
    assert spacing[0] == pytest.approx([0, 1, -1, 0, 0, 0, 0, 0], abs=1e-12)
    assert duty[0] == pytest.approx([50, 50, 50.5, 50, 50, 50, 50, 50], abs=1e-12)
    # a negative shift of the threshold moves the other way
    spacing, _ = model.errors([-z])
    assert spacing[0] == pytest.approx([0, -1, 1, 0, 0, 0, 0, 0], abs=1e-12)


def test_copies_and_shifts_add_in_power():
    tail = one(spacing=(1, 0, 0, 0, 1, 0, 0, 0), shifts=range(4), copies=5, name="delay_cell.XMT1")
    spacing, _ = phases(tail).sigmas()
    # each spacing takes one copy set of five, at one of the four shifts
    assert spacing == pytest.approx(8 * [math.sqrt(5)], rel=1e-12)
    assert phases(tail).shares() == {"delay_cell.XMT1": 1.0}


def test_shares_split_the_variance():
    model = phases(one(spacing=(-2, 0, 0, 0, 0, 0, 0, 2)), one(spacing=(-1, 0, 0, 0, 0, 0, 0, 1), name="delay_cell.XM1"))
    shares = model.shares()
    assert shares["diff2cmos.XMPA"] == pytest.approx(0.8)
    assert shares["delay_cell.XM1"] == pytest.approx(0.2)
    with pytest.raises(ModelError):
        phases(one()).shares()


@pytest.mark.parametrize("order", [1, -1])
def test_worst_spacing_and_duty_in_both_orders(order):
    spacing0 = (2.0, -5.0, 1.0, 0.5, 0.0, 0.0, 1.0, 0.5)[::order]
    duty0 = (49.0, 52.5, 50.0, 50.0, 50.0, 50.0, 50.0, 48.0)[::order]
    found = phases(one(), spacing0=spacing0, duty0=duty0).spread(80, 1, 40)
    assert found["spacing_worst40_deg"] == pytest.approx(5.0)
    assert found["duty_min40_pct"] == pytest.approx(48.0)
    assert found["duty_max40_pct"] == pytest.approx(52.5)
    assert found["spacing_over_3deg_share"] == 1.0


def test_spread_refuses_groups_that_do_not_divide():
    with pytest.raises(ModelError):
        phases(one()).spread(100, 1, 40)


# PARAMETER FILE

def test_phases_file_round_trip(tmp_path):
    model = phases(one(spacing=(-1, 0, 0, 0, 0, 0, 0, 1)), one(shifts=range(4), copies=5, name="delay_cell.XMT1"),
                   spacing0=(0.1, -0.1, 0, 0, 0, 0, 0, 0))
    path = tmp_path / "phases.json"
    model.save(path)
    assert Phases.load(path) == model


@pytest.mark.parametrize("damage", [
    lambda d: d.update(format="saccade-ring model 1"),
    lambda d: d.update(spacing0=d["spacing0"][:7]),
    lambda d: d.update(duty0=d["duty0"][:7] + ["50"]),
    lambda d: d.update(duty0=d["duty0"][:7] + [float("nan")]),
    lambda d: d.update(devices=[]),
    lambda d: d["devices"][0].pop("duty"),
    lambda d: d["devices"][0].update(shifts=[0, 8]),
    lambda d: d["devices"][0].update(shifts=[1, 1]),
    lambda d: d["devices"][0].update(copies=0),
    lambda d: d["devices"][0].update(sigma_v=-0.01),
    lambda d: d["devices"][0].update(extra=1),
])
def test_garbled_phases_file_fails(tmp_path, damage):
    path = tmp_path / "phases.json"
    phases(one()).save(path)
    data = json.loads(path.read_text())
    damage(data)
    path.write_text(json.dumps(data))
    with pytest.raises(ModelError):
        Phases.load(path)


def test_missing_or_unreadable_phases_file_fails(tmp_path):
    with pytest.raises(ModelError):
        Phases.load(tmp_path / "phases.json")
    (tmp_path / "phases.json").write_text("{ not json")
    with pytest.raises(ModelError):
        Phases.load(tmp_path / "phases.json")


# KIT MISMATCH

def header(tmp_path, mismatch_factor=1, models=True):
    lines = [".param MC_MM_SWITCH=0", f".param mismatch_factor={mismatch_factor}", ".param corner_factor=1",
             f".include {KIT / 'parameters_fet_slow.spice'}", f".include {KIT / 'models_global.spice'}"]
    if models:
        lines.append(f".include {KIT / 'models_fet.spice'}")
    path = tmp_path / "header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_kit_mismatch_by_hand(tmp_path):
    path = header(tmp_path)
    # on the instance line: A / sqrt(W L mult); the corner's -0.04 V drops out
    assert kit_mismatch(path, "sky130_fd_pr__pfet_01v8_lvt", 1.2, 0.35) == pytest.approx(1e-2 / math.sqrt(0.42), rel=1e-9)
    assert kit_mismatch(path, "sky130_fd_pr__pfet_01v8_lvt", 1.2, 0.35, mult=2) == pytest.approx(1e-2 / math.sqrt(0.84), rel=1e-9)
    # through swx_vth, which delvto multiplies by the geometry factors
    factor = (0.1 / 0.15 + 0.9) * (0.2 / 0.42 + 0.8)
    assert kit_mismatch(path, "sky130_fd_pr__nfet_01v8", 0.42, 0.15) == pytest.approx(2e-3 / math.sqrt(0.063) * factor, rel=1e-9)
    # the header's mismatch factor scales it (both geometry factors are 1 at W = L = 1)
    assert kit_mismatch(header(tmp_path, 2), "sky130_fd_pr__nfet_01v8", 1, 1) == pytest.approx(2 * 2e-3, rel=1e-9)


def test_kit_mismatch_fails_without_a_mismatch_term_or_a_model(tmp_path):
    path = header(tmp_path)
    with pytest.raises(ModelError):
        kit_mismatch(path, "sky130_fd_pr__nfet_01v8_nomm", 1, 1)
    with pytest.raises(ModelError):
        kit_mismatch(path, "nokit_fet", 1, 1)
    with pytest.raises(ModelError):
        kit_mismatch(header(tmp_path, models=False), "sky130_fd_pr__nfet_01v8", 1, 1)
    with pytest.raises(ModelError):
        kit_mismatch(tmp_path / "none.spice", "sky130_fd_pr__nfet_01v8", 1, 1)


# RING CURRENT FOR A FREQUENCY

@pytest.mark.parametrize("alpha", [0.6, 1.2])
def test_current_for_inverts_the_ring(alpha):
    ring = Ring(f0=192.0, i0=20e-6, alpha=alpha, a1=-300e-6)
    # at 50 C the temperature term is zero: f = 192 (I / I0)^alpha
    assert ring.current_for(192.0 * 1.1 ** alpha, 50) == pytest.approx(22e-6, rel=1e-9)
    amps = ring.current_for(192.0, 80)
    assert ring(amps, 80) == pytest.approx(192.0, rel=1e-9)
    assert amps > 20e-6           # the ring slows with temperature, so it needs more current
    with pytest.raises(ModelError):
        ring.current_for(192.0 * 3 ** alpha, 50)


# PHASE BENCH MEASUREMENT

def outputs(spacing_error, duty, drift_deg=0.0, mhz=192.0, stop=80e-9, step=2e-12, vdd=1.8):
    """Eight outputs with known spacing errors (deg) and duty cycles (%); P3 drifts by drift_deg over the record.

    Each is a cosine shifted so that it crosses half the supply where a pulse of the duty
    cycle would start and end, so the crossings are exact but for the curvature.
    """
    time = np.arange(0, stop, step)
    period = 1e-6 / mhz
    waves, phase = [], 0.0
    for k in range(8):
        lag = (phase + drift_deg * (k == 3) * time / stop) / 360
        share = duty[k] / 100
        waves.append(vdd / 2 + vdd / 2 * (np.cos(2 * np.pi * (time / period - lag - share / 2))
                                          - np.cos(np.pi * share)))
        phase += 45 + spacing_error[k]
    return time, waves


def test_figures_read_known_spacings_and_duties():
    spacing = (1.0, -0.5, 0.0, 2.0, -1.0, 0.0, 0.0, -1.5)
    duty = (50, 51, 49, 50, 52, 50, 50, 48)
    time, waves = outputs(spacing, duty)
    found_spacing, found_duty, period = edges.figures(time, waves, 1.8)
    assert found_spacing == pytest.approx(spacing, abs=0.01)
    assert found_duty == pytest.approx(duty, abs=0.01)
    assert period == pytest.approx(1e-6 / 192, rel=1e-4)


def test_figures_refuse_phases_that_still_move():
    time, waves = outputs(FLAT, 8 * (50,), drift_deg=2.0)
    with pytest.raises(MeasureError):
        edges.figures(time, waves, 1.8)


def test_figures_refuse_a_short_record():
    time, waves = outputs(FLAT, 8 * (50,), stop=20e-9)
    with pytest.raises(MeasureError):
        edges.figures(time, waves, 1.8)


CELL = """
.subckt pair_cell vdd vss inp inn outp outn bias
XA outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.3
XB outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.3
XT1 tail bias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1
XT2 tail bias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1
XL outp outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.7 l=1.5
XR outn outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.7 l=1.5
XE outp vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1
R1 outp vdd 1k
.ends pair_cell
"""


def test_measured_transistors_group_copies_and_mirrors():
    ports, transistors = edges.cell_transistors(CELL, "pair_cell")
    assert ports == ["vdd", "vss", "inp", "inn", "outp", "outn", "bias"]
    listed = {item["name"]: (item["shifts"], item["copies"]) for item in
              edges.measured_transistors(ports, transistors, edges.MIRROR)}
    # XB is XA's mirror and XR is XL's; the tails are their own mirror, two in parallel;
    # XE has no mirror in the cell, so it is listed with every shift
    assert listed == {"XA": (tuple(range(8)), 1), "XT1": (tuple(range(4)), 2), "XL": (tuple(range(8)), 1),
                      "XE": (tuple(range(8)), 1)}
    # with no mirror (a converter), every transistor takes all eight shifts
    plain = edges.measured_transistors(ports, transistors, None)
    assert [item["name"] for item in plain] == ["XA", "XB", "XT1", "XL", "XR", "XE"]


RING = """
.subckt ring_core vdd vss ictl p0
xs1 vdd vss b4 a4 a1 b1 vbn pair_cell
.ends ring_core
"""

FLAT_NETLIST = """
.subckt ring_core vdd vss ictl p0
X0 vss vbn xs1_tail vss sky130_fd_pr__nfet_01v8 ad=2.32 w=8 l=1
X1 b1 b4 xs1_tail vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.3
X2 xs1_tail a4 a1 vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.3
X3 xs1_tail vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1
X4 vdd a1 a1 vdd sky130_fd_pr__pfet_01v8_lvt w=3.7 l=1.5
X5 b1 b1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.7 l=1.5
X6 vdd vdd a1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1
X7 vdd a2 a1 vdd sky130_fd_pr__pfet_01v8_lvt w=3.7 l=1.5
C1 a1 vss 1f
.ends ring_core
"""


def test_flat_netlist_is_matched_by_nets_and_size():
    ring = edges.RingNetlist(FLAT_NETLIST, RING, CELL)
    assert ring.flat
    assert ring.paths("xs1", "XA") == ["m.xring.x1.msky130_fd_pr__nfet_01v8_lvt"]
    assert ring.paths("xs1", "XB") == ["m.xring.x2.msky130_fd_pr__nfet_01v8_lvt"]
    assert ring.paths("xs1", "XL") == ["m.xring.x4.msky130_fd_pr__pfet_01v8_lvt"]
    assert ring.paths("xs1", "XT2") == ["m.xring.x0.msky130_fd_pr__nfet_01v8"]


def test_hierarchical_netlist_keeps_instance_names():
    ring = edges.RingNetlist(RING + CELL, RING, CELL)
    assert not ring.flat
    assert ring.paths("xs1", "XA") == ["m.xring.xs1.xa.msky130_fd_pr__nfet_01v8_lvt"]


@pytest.mark.parametrize("netlist", [
    FLAT_NETLIST.replace("X5 b1 b1 vdd", "X5 b1 b1 vss"),            # XR missing
    FLAT_NETLIST.replace("X3 xs1_tail vbn vss vss", "X3 net_3 vbn vss vss"),   # one tail unnamed
])
def test_flat_netlist_without_a_transistor_fails(netlist):
    ring = edges.RingNetlist(netlist, RING, CELL)
    name = "XR" if "b1 b1 vss" in netlist else "XT1"
    with pytest.raises(edges.BenchError):
        ring.paths("xs1", name)


def test_missing_instance_or_transistor_fails():
    ring = edges.RingNetlist(FLAT_NETLIST, RING, CELL)
    with pytest.raises(edges.BenchError):
        ring.paths("xs9", "XA")
    with pytest.raises(edges.BenchError):
        ring.paths("xs1", "XZ")


# SENSITIVITIES AND THE SYMMETRY CHECK

class FakeRing:
    """Stage xs1 of CELL and a one-transistor converter; every path is instance.name."""

    def cell(self, instance):
        if instance.startswith("xs"):
            return ("pair_cell", *edges.cell_transistors(CELL, "pair_cell")[:1], {},
                    edges.cell_transistors(CELL, "pair_cell")[1])
        return ("diff2cmos", ["inp"], {}, [("XMPA", "sky130_fd_pr__pfet_01v8_lvt",
                                             {"d": "ca", "g": "inn", "s": "vdd", "b": "vdd"}, 1.2, 0.35, 1.0)])

    def paths(self, instance, name):
        return [f"{instance}.{name.lower()}"]


class FakeBench:
    """Spacings move by a known pattern for each transistor; the checks' copies may break the symmetry."""

    header = "unused"

    def __init__(self, broken=False):
        import io
        self.log = io.StringIO()
        self.broken = broken
        self.spacing0 = np.array([0.1, 0, 0, 0, 0, 0, 0, -0.1])
        self.duty0 = np.full(8, 51.0)

    def run(self):
        return self.spacing0, self.duty0, 1e-6 / 192

    def shifted(self, paths, sigma):
        pattern = np.array([-1.0, 0, 0, 0, 0, 0, 0, 1.0])
        moves = {"xs1.xa": 0.3 * pattern, "xc0.xmpa": pattern,
                 "xs3.xm2": np.roll(0.3 * pattern, 6), "xc5.xmpa": np.roll(pattern, 5 if not self.broken else 4)}
        moved = moves.get(paths[0], 0.01 * pattern)
        return self.spacing0 + moved, self.duty0 + 0.1 * moved, 1e-6 / 192


@pytest.fixture
def fake_checks(monkeypatch):
    monkeypatch.setattr(edges, "kit_mismatch", lambda *args: 0.01)
    monkeypatch.setattr(edges, "CHECKS", (("xs3", "XM2", "XA", 6), ("xc5", "XMPA", "XMPA", 5)))


def test_sensitivities_list_each_kind_once_with_its_copies(fake_checks):
    spacing0, duty0, devices, worst, period = edges.sensitivities(FakeBench(), FakeRing())
    assert spacing0 == pytest.approx((0.1, 0, 0, 0, 0, 0, 0, -0.1))
    names = [device.name for device in devices]
    assert names == ["pair_cell.XA", "pair_cell.XT1", "pair_cell.XL", "pair_cell.XE", "diff2cmos.XMPA"]
    assert devices[-1].spacing == pytest.approx((-1, 0, 0, 0, 0, 0, 0, 1))
    assert devices[1].copies == 2 and devices[1].shifts == (0, 1, 2, 3)
    assert worst == pytest.approx(0.0, abs=1e-12)


def test_sensitivities_refuse_a_netlist_that_breaks_the_symmetry(fake_checks):
    with pytest.raises(edges.BenchError):
        edges.sensitivities(FakeBench(broken=True), FakeRing())
