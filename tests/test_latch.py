import shutil
from pathlib import Path

import numpy as np
import pytest

from saccade_ring import figures, measure
from saccade_ring.measure import MeasureError

CASES = Path(__file__).parent / "cases"
VDD = 1.62
WINDOW = 25e-9
TIME = np.arange(0, 60e-9, 10e-12)


def ring(time, freq=200e6, middle=1.0, amplitude=0.5, lows=None):
    """Positive and negative nodes of four stages, 45 degrees apart, each pair in antiphase."""
    lows = lows or {}
    positive, negative = [], []
    for stage in range(4):
        wave = np.sin(2 * np.pi * (freq * time - stage / 8))
        positive.append(middle + amplitude * wave)
        negative.append(middle - amplitude * wave)
    nodes = positive + negative
    for index, low in lows.items():
        nodes[index] = np.where(nodes[index] < middle - 0.9 * amplitude, low, nodes[index])
    return nodes


def write_record(path, time, nodes):
    with open(path, "w") as handle:
        handle.write(" ".join(["time", *measure.RING_NODES]) + "\n")
        for row in zip(time, *nodes):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


# CYCLES AND OSCILLATION

def test_swing_cycles_known_count():
    time = np.linspace(0, 5.25 / 200e6, 2000)
    assert measure.swing_cycles(np.sin(2 * np.pi * 200e6 * time), 0.1) == 5


def test_swing_below_the_band_is_no_cycle():
    time = np.linspace(0, 5.25 / 200e6, 2000)
    assert measure.swing_cycles(0.05 * np.sin(2 * np.pi * 200e6 * time), 0.1) == 0


def test_oscillating_ring_reads_as_oscillating():
    nodes = ring(TIME)
    assert measure.ring_oscillates(TIME, nodes[:4], nodes[4:], VDD, WINDOW)


def test_ring_at_rest_reads_as_still():
    time, waves = measure.read_wrdata(CASES / "latch_rest.data", measure.RING_NODES)
    nodes = [waves[name] for name in measure.RING_NODES]
    assert not measure.ring_oscillates(time, nodes[:4], nodes[4:], VDD, WINDOW)


def test_one_stage_at_rest_stops_the_ring():
    nodes = ring(TIME)
    nodes[2] = np.full_like(TIME, 1.5)
    nodes[6] = np.full_like(TIME, 0.4)
    assert not measure.ring_oscillates(TIME, nodes[:4], nodes[4:], VDD, WINDOW)


def test_ring_that_stops_before_the_window_is_still():
    nodes = ring(TIME)
    stopped = TIME > 30e-9
    nodes = [np.where(stopped, node[np.argmax(stopped)], node) for node in nodes]
    assert not measure.ring_oscillates(TIME, nodes[:4], nodes[4:], VDD, WINDOW)


def test_too_few_cycles_in_the_window():
    nodes = ring(TIME, freq=50e6)
    assert not measure.ring_oscillates(TIME, nodes[:4], nodes[4:], VDD, WINDOW)


# LOWEST LEVEL

def test_lowest_level_known_answer():
    assert measure.lowest_level(TIME, ring(TIME, middle=1.1, amplitude=0.5), WINDOW) == pytest.approx(0.6, abs=1e-3)
    assert measure.lowest_level(TIME, ring(TIME, middle=1.1, amplitude=0.25), WINDOW) == pytest.approx(0.85, abs=1e-3)


@pytest.mark.parametrize("lower, higher", [(1, 6), (6, 1)])
def test_lowest_level_takes_the_worst_node_in_both_orders(lower, higher):
    nodes = ring(TIME, middle=1.1, amplitude=0.5, lows={lower: 0.42, higher: 0.55})
    assert measure.lowest_level(TIME, nodes, WINDOW) == pytest.approx(0.42, abs=1e-3)


def test_lowest_level_reads_the_window_only():
    nodes = ring(TIME, middle=1.1, amplitude=0.5)
    nodes[3] = np.where(TIME < 20e-9, 0.1, nodes[3])
    assert measure.lowest_level(TIME, nodes, WINDOW) == pytest.approx(0.6, abs=1e-3)


# BAD INPUT

def test_record_shorter_than_the_window_fails():
    short = TIME[TIME < 20e-9]
    with pytest.raises(MeasureError):
        measure.lowest_level(short, ring(short), WINDOW)
    with pytest.raises(MeasureError):
        nodes = ring(short)
        measure.ring_oscillates(short, nodes[:4], nodes[4:], VDD, WINDOW)


def test_value_that_is_not_finite_fails():
    nodes = ring(TIME)
    nodes[5][-3] = np.nan
    with pytest.raises(MeasureError):
        measure.lowest_level(TIME, nodes, WINDOW)


def test_unequal_node_lists_fail():
    nodes = ring(TIME)
    with pytest.raises(MeasureError):
        measure.ring_oscillates(TIME, nodes[:4], nodes[4:7], VDD, WINDOW)


@pytest.mark.parametrize("name", ["latch_missing.data", "latch_garbled.data", "no_such_record.data"])
def test_missing_or_garbled_record_fails(name):
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / name, measure.RING_NODES)


# BENCH FIGURES

def test_latch_figures_from_a_run_folder(tmp_path):
    write_record(tmp_path / "latch_low.data", TIME, ring(TIME, middle=1.1, amplitude=0.5))
    shutil.copy(CASES / "latch_rest.data", tmp_path / "latch_high.data")
    result = figures.latch(tmp_path, VDD)
    assert result["oscillates"] == 1
    assert result["low_level_v"] == pytest.approx(0.36, abs=1e-6)
    assert result["low_level_low_current_v"] == pytest.approx(0.6, abs=1e-3)
    assert result["freq_low_current_mhz"] == pytest.approx(200.0, rel=1e-3)
    assert "freq_high_current_mhz" not in result


def test_latch_figures_of_two_running_rings(tmp_path):
    write_record(tmp_path / "latch_low.data", TIME, ring(TIME, freq=120e6, middle=1.1, amplitude=0.5))
    write_record(tmp_path / "latch_high.data", TIME, ring(TIME, freq=240e6, middle=1.0, amplitude=0.5))
    result = figures.latch(tmp_path, VDD)
    assert result["oscillates"] == 2
    assert result["low_level_v"] == pytest.approx(0.5, abs=1e-3)
    assert result["freq_high_current_mhz"] == pytest.approx(240.0, rel=1e-3)


def test_latch_figures_without_the_high_run_fail(tmp_path):
    write_record(tmp_path / "latch_low.data", TIME, ring(TIME))
    with pytest.raises(MeasureError):
        figures.latch(tmp_path, VDD)
