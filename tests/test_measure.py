import numpy as np
import pytest

from saccade_ring import measure
from saccade_ring.measure import MeasureError

VDD = 1.8
FREQ = 192e6


def clock(time, delay, duty=0.5, freq=FREQ, edge=40e-12):
    """A trapezoid clock rising at `delay` with the given duty cycle."""
    phase = ((time - delay) * freq) % 1.0
    ramp = edge * freq
    high = duty
    wave = np.clip(phase / ramp, 0, 1)
    falling = np.clip((phase - high) / ramp, 0, 1)
    return VDD * (wave - falling)


def eight(time, shifts_deg=None, duties=None, order=1):
    shifts = shifts_deg or [0.0] * 8
    duties = duties or [0.5] * 8
    return [clock(time, (order * 45.0 * k + shifts[k]) / 360.0 / FREQ, duties[k]) for k in range(8)]


TIME = np.arange(0, 120e-9, 2e-12)


def test_frequency_known_answer():
    assert measure.frequency_mhz(TIME, clock(TIME, 0.3e-9), VDD) == pytest.approx(192.0, rel=1e-4)
    assert measure.frequency_mhz(TIME, clock(TIME, 0, freq=96e6), VDD) == pytest.approx(96.0, rel=1e-4)


def test_frequency_of_a_flat_line_fails():
    with pytest.raises(MeasureError):
        measure.frequency_mhz(TIME, np.zeros_like(TIME), VDD)


def test_ideal_phases():
    figures = measure.phase_figures(TIME, eight(TIME), VDD)
    assert figures["spacing_error_deg"] == pytest.approx(0, abs=0.05)
    assert figures["duty_min_pct"] == pytest.approx(50, abs=0.05)
    assert figures["duty_max_pct"] == pytest.approx(50, abs=0.05)
    assert all(s == pytest.approx(45, abs=0.05) for s in figures["spacing_deg"])


@pytest.mark.parametrize("k, shift", [(2, 4.0), (5, -4.0), (7, 3.0)])
def test_one_late_phase_gives_its_error(k, shift):
    shifts = [0.0] * 8
    shifts[k] = shift
    figures = measure.phase_figures(TIME, eight(TIME, shifts), VDD)
    assert figures["spacing_error_deg"] == pytest.approx(abs(shift), abs=0.05)
    assert figures["spacing_deg"][k - 1] == pytest.approx(45 + shift, abs=0.05)
    assert figures["spacing_deg"][k] == pytest.approx(45 - shift, abs=0.05)


@pytest.mark.parametrize("duties", [
    [0.5, 0.47, 0.5, 0.5, 0.5, 0.53, 0.5, 0.5],
    [0.5, 0.53, 0.5, 0.5, 0.5, 0.47, 0.5, 0.5],
])
def test_duty_extremes_in_both_orders(duties):
    figures = measure.phase_figures(TIME, eight(TIME, duties=duties), VDD)
    assert figures["duty_min_pct"] == pytest.approx(47, abs=0.05)
    assert figures["duty_max_pct"] == pytest.approx(53, abs=0.05)


def test_spacing_worst_in_both_orders():
    early = measure.phase_figures(TIME, eight(TIME, [0, 0, 2.0, 0, 0, 0, 5.0, 0]), VDD)
    late = measure.phase_figures(TIME, eight(TIME, [0, 0, 5.0, 0, 0, 0, 2.0, 0]), VDD)
    assert early["spacing_error_deg"] == pytest.approx(5, abs=0.05)
    assert late["spacing_error_deg"] == pytest.approx(5, abs=0.05)


def test_inverted_outputs_move_duty_not_lost():
    waves = eight(TIME)
    waves[3] = VDD - waves[3]
    figures = measure.phase_figures(TIME, waves, VDD)
    assert figures["spacing_error_deg"] > 100


def test_outputs_ok_counts_order_and_swing():
    assert measure.outputs_ok(TIME, eight(TIME), VDD) == 8
    assert measure.outputs_ok(TIME, eight(TIME, order=-1), VDD) == 0
    weak = eight(TIME)
    weak[4] = 0.5 * weak[4] + 0.45
    assert measure.outputs_ok(TIME, weak, VDD) == 7
    assert measure.outputs_ok(TIME, [np.zeros_like(TIME)] * 8, VDD) == 0


def test_wrong_number_of_outputs_fails():
    with pytest.raises(MeasureError):
        measure.phase_figures(TIME, eight(TIME)[:7], VDD)


def test_power_known_answer():
    current = np.full_like(TIME, 1e-3)
    assert measure.mean_power_mw(TIME, current, 1.8, 10e-9, 100e-9) == pytest.approx(1.8)
    with pytest.raises(MeasureError):
        measure.mean_power_mw(TIME, current, 1.8, 200e-9, 300e-9)


def test_code_windows():
    time = np.arange(10.0)
    f6 = np.array([1.8] * 4 + [0] * 3 + [1.8] * 3)
    f0 = np.array([0] * 7 + [1.8] * 3)
    windows = measure.code_windows(time, {64: f6, 1: f0}, VDD)
    assert windows == [(64, 0.0, 3.0), (0, 4.0, 6.0), (65, 7.0, 9.0)]


def write(path, text):
    path.write_text(text)
    return path


def test_read_wrdata(tmp_path):
    good = write(tmp_path / "good.data", "time v(p0) v(p1)\n0 0 1\n1e-9 1 0\n2e-9 0 1\n")
    time, waves = measure.read_wrdata(good, ["v(p0)", "v(p1)"])
    assert list(time) == [0, 1e-9, 2e-9]
    assert list(waves["v(p1)"]) == [1, 0, 1]


@pytest.mark.parametrize("text", [
    "time v(p0)\n0 0\n1e-9 1\n2e-9 0\n",
    "time v(p0) v(p1)\n0 0 1\n1e-9 x 0\n2e-9 0 1\n",
    "time v(p0) v(p1)\n0 0 1\n1e-9 1\n2e-9 0 1\n",
    "time v(p0) v(p1)\n0 0 1\n0 1 0\n2e-9 0 1\n",
    "time v(p0) v(p1)\n0 0 nan\n1e-9 1 0\n2e-9 0 1\n",
    "",
])
def test_garbled_wrdata_fails(tmp_path, text):
    with pytest.raises(MeasureError):
        measure.read_wrdata(write(tmp_path / "bad.data", text), ["v(p0)", "v(p1)"])


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "none.data", ["v(p0)"])


def test_phase_table_known_answer(tmp_path):
    from saccade_ring import figures
    shifts = [0.0, 0.0, 3.0, 0.0, 0.0, 0.0, 0.0, 0.0]
    duties = [0.5, 0.5, 0.5, 0.5, 0.5, 0.53, 0.5, 0.5]
    waves = eight(TIME, shifts, duties)
    data = np.column_stack([TIME, *waves])
    header = "time " + " ".join(f"v(p{k})" for k in range(8))
    np.savetxt(tmp_path / "phases.data", data, header=header, comments="")
    rows = figures.table(tmp_path, VDD).splitlines()
    assert rows[0] == "frequency 192.00 MHz"
    p2 = rows[5].split()
    assert p2[0] == "P2" and float(p2[1]) == pytest.approx(93.0, abs=0.05)
    assert float(p2[2]) == pytest.approx(42.0, abs=0.05)
    assert float(rows[8].split()[3]) == pytest.approx(53.0, abs=0.05)


def test_phase_table_without_data_fails(tmp_path):
    from saccade_ring import figures
    with pytest.raises(MeasureError):
        figures.table(tmp_path, VDD)
