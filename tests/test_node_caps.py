from pathlib import Path

import pytest

from saccade_ring import node_caps
from saccade_ring.node_caps import NodeCapError

CASES = Path(__file__).parent / "cases"


def read(name):
    return (CASES / name).read_text()


def spread_of(text):
    return node_caps.ring_spread(node_caps.node_capacitances(text))


def test_suffixes():
    assert node_caps.spice_value("1.5f") == pytest.approx(1.5e-15)
    assert node_caps.spice_value("0.3P") == pytest.approx(3e-13)
    assert node_caps.spice_value("2e-15") == pytest.approx(2e-15)
    assert node_caps.spice_value("4meg") == pytest.approx(4e6)
    assert node_caps.spice_value("7m") == pytest.approx(7e-3)


def test_known_answer():
    caps, spread = spread_of(read("ring_caps_equal.spice"))
    for node in node_caps.RING_NODES:
        assert caps[node] == pytest.approx(10e-15, rel=1e-9)
    assert spread == pytest.approx(0.0, abs=1e-9)


def test_coupling_counts_on_both_nets():
    totals = node_caps.node_capacitances(read("ring_caps_equal.spice"))
    assert totals["vss"] == pytest.approx(6e-15 + 6e-15 + 7e-15 + 7e-15 + 10e-15 + 10e-15 + 10e-15 + 10e-15 + 40e-15)


def test_unequal_nodes():
    caps, spread = spread_of(read("ring_caps_unequal.spice"))
    assert caps["a3"] == pytest.approx(11e-15)
    assert caps["b2"] == pytest.approx(9e-15)
    assert spread == pytest.approx(100 * 2 / 10.0)


def test_unequal_nodes_in_the_other_order():
    swapped = read("ring_caps_unequal.spice").replace("b2 vss 9f", "b2 vss 11f").replace("a3 vss 11f", "a3 vss 9f")
    caps, spread = spread_of(swapped)
    assert caps["b2"] == pytest.approx(11e-15)
    assert spread == pytest.approx(100 * 2 / 10.0)


def test_one_node_high_gives_its_share():
    text = read("ring_caps_unequal.spice").replace("b2 vss 9f", "b2 vss 10f")
    assert spread_of(text)[1] == pytest.approx(100 * 1 / 10.125)


def test_missing_node_fails():
    with pytest.raises(NodeCapError, match="b3"):
        spread_of(read("ring_caps_missing.spice"))


def test_garbled_value_fails():
    with pytest.raises(NodeCapError, match="1O.2f"):
        spread_of(read("ring_caps_garbled.spice"))


def test_other_subcircuit_fails():
    text = read("ring_caps_equal.spice").replace("ring_core", "delay_cell")
    with pytest.raises(NodeCapError, match="no subcircuit"):
        spread_of(text)


def test_command_prints_figures(capsys):
    assert node_caps.main([str(CASES / "ring_caps_unequal.spice")]) == 0
    out = capsys.readouterr().out
    assert "node_cap_spread_pct = 20.0000" in out
    assert "cap_a3_ff = 11.0000" in out


def test_command_fails_on_a_missing_node(capsys):
    assert node_caps.main([str(CASES / "ring_caps_missing.spice")]) == 1
    assert "node_cap_spread_pct" not in capsys.readouterr().out


def test_command_fails_without_a_netlist(tmp_path):
    assert node_caps.main([str(tmp_path / "none.spice")]) == 1
