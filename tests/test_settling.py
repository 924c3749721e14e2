import numpy as np
import pytest

from saccade_ring import figures, measure
from saccade_ring.measure import MeasureError

VDD = 1.8
STEP = 25e-12
RAMP = 200e-9
T_LOW, T_HIGH, T_STOP = 570e-9, 780e-9, 935e-9
CODE_MHZ = {64: 192.0, 0: 130.0, 127: 250.0}


def sine(time, mhz):
    """Eight outputs and P0's phase for a frequency that may move with time (MHz, array)."""
    phase = np.concatenate(([0.0], np.cumsum(1e6 * mhz[1:] * np.diff(time))))
    return [VDD * (0.5 + 0.5 * np.sin(2 * np.pi * (phase - k / 8))) for k in range(8)]


def write(path, time, columns):
    names = ["time", *columns]
    data = np.column_stack([time, *columns.values()])
    np.savetxt(path, data, header=" ".join(names), comments="")


def clock_record(folder, f64_error=0.0, tau=0.4e-6, code_mhz=CODE_MHZ):
    """Clock bench files: a ramp record and three records from the operating point."""
    time = np.arange(0, T_STOP, STEP)
    code = np.where(time < T_LOW, 64, np.where(time < T_HIGH, 0, 127))
    mhz = np.array([code_mhz[c] for c in code])
    # a read still settling after the ramp: the error decays with tau
    mhz = mhz * np.where(code == 64, 1 - f64_error * np.exp(-np.clip(time - RAMP, 0, None) / tau), 1)
    outputs = sine(time, mhz)
    columns = {"v(vdd)": VDD * np.clip(time / RAMP, 0, 1)}
    columns |= {f"v(p{k})": outputs[k] for k in range(8)}
    columns["v(f6)"] = np.where(code == 0, 0, VDD) * np.clip(time / RAMP, 0, 1)
    columns["v(f0)"] = np.where(code == 127, VDD, 0)
    columns["i(vdd)"] = np.full(time.shape, -1e-3)
    write(folder / "clock.data", time, columns)
    for value, mhz_ref in code_mhz.items():
        ref_time = np.arange(0, 130e-9, STEP)
        write(folder / f"clock_ref{value}.data", ref_time,
              {"v(p0)": sine(ref_time, np.full(ref_time.shape, mhz_ref))[0]})


def test_settling_error_passes_within_tolerance_with_its_sign():
    assert measure.settling_error(192.0, 192.0) == 0
    assert measure.settling_error(192.19, 192.0) == pytest.approx(0.00099, rel=1e-2)
    assert measure.settling_error(191.81, 192.0) == pytest.approx(-0.00099, rel=1e-2)


@pytest.mark.parametrize("read, reference", [(192.6, 192.0), (191.4, 192.0), (192.0, 192.6), (192.0, 191.4)])
def test_settling_error_beyond_tolerance_fails(read, reference):
    with pytest.raises(MeasureError, match="not settled"):
        measure.settling_error(read, reference)


@pytest.mark.parametrize("read, reference", [(float("nan"), 192.0), (192.0, 0.0), (-192.0, 192.0), ("192", 192.0), (None, 192.0)])
def test_settling_error_of_garbage_fails(read, reference):
    with pytest.raises(MeasureError):
        measure.settling_error(read, reference)


def test_frequency_after_known_answer_and_refusal():
    time = np.arange(0, 200e-9, STEP)
    wave = sine(time, np.full(time.shape, 100.0))[0]
    assert measure.frequency_after_mhz(time, wave, VDD, 10, 50e-9) == pytest.approx(100.0, rel=1e-4)
    with pytest.raises(MeasureError, match="before the read"):
        measure.frequency_after_mhz(time, wave, VDD, 10, 120e-9)
    with pytest.raises(MeasureError, match="not oscillating"):
        measure.frequency_after_mhz(time, np.zeros_like(time), VDD, 10, 0)


def test_settled_clock_record_passes(tmp_path):
    clock_record(tmp_path)
    result = figures.clock(tmp_path, VDD)
    assert result["freq_mhz"] == pytest.approx(192.0, rel=2e-4)
    assert result["f_low_mhz"] == pytest.approx(130.0, rel=2e-4)
    assert result["f_high_mhz"] == pytest.approx(250.0, rel=2e-4)
    assert result["outputs_ok"] == 8
    assert result["power_mw"] == pytest.approx(1.8, rel=1e-3)


@pytest.mark.parametrize("error", [0.02, -0.02])
def test_startup_time_known_answer_from_below_and_above(tmp_path, error):
    # 2% off at the end of the ramp with a 50 ns time constant: within 0.2% after 50 ns x ln 10,
    # read at the end of the first period wholly inside (one period is 5.2 ns)
    clock_record(tmp_path, f64_error=error, tau=0.05e-6)
    result = figures.clock(tmp_path, VDD)
    assert result["startup_us"] == pytest.approx(0.1151, abs=0.008)


def test_startup_time_of_a_ring_settled_before_the_ramp_ends_is_zero(tmp_path):
    clock_record(tmp_path)
    assert figures.clock(tmp_path, VDD)["startup_us"] == 0.0


def test_startup_time_against_a_reference_outside_the_band_fails(tmp_path):
    clock_record(tmp_path)
    time, waves = measure.read_wrdata(tmp_path / "clock.data", ["v(vdd)", "v(p0)", "v(f6)", "v(f0)"])
    windows = figures._windows(time, waves, VDD)
    assert figures.startup_time(time, waves, windows, 192.0, VDD) == 0.0
    with pytest.raises(MeasureError, match="not settled"):
        figures.startup_time(time, waves, windows, 192.6, VDD)


def test_slow_ring_is_read_over_the_periods_its_window_holds(tmp_path):
    # 120 MHz at F = 64 fits only 7 periods between 0.5 us and the step at 570 ns
    clock_record(tmp_path, code_mhz=CODE_MHZ | {64: 120.0})
    result = figures.clock(tmp_path, VDD)
    assert result["freq_mhz"] == pytest.approx(120.0, rel=5e-4)
    assert result["f_high_mhz"] == pytest.approx(250.0, rel=2e-4)


def test_slowly_settling_clock_record_fails(tmp_path):
    # 2% short at the end of the ramp with a 0.4 us time constant: about 0.9% low at the read,
    # while two adjacent windows there differ by only about 0.1%
    clock_record(tmp_path, f64_error=0.02)
    with pytest.raises(MeasureError, match="not settled"):
        figures.clock(tmp_path, VDD)


def test_clock_record_settling_from_above_fails(tmp_path):
    clock_record(tmp_path, f64_error=-0.02)
    with pytest.raises(MeasureError, match="not settled"):
        figures.clock(tmp_path, VDD)


def test_missing_reference_fails(tmp_path):
    clock_record(tmp_path)
    (tmp_path / "clock_ref0.data").unlink()
    with pytest.raises(MeasureError, match="cannot read"):
        figures.clock(tmp_path, VDD)


def test_garbled_reference_fails(tmp_path):
    clock_record(tmp_path)
    (tmp_path / "clock_ref127.data").write_text("time v(p0)\n0 0.1\n1e-9 x\n2e-9 0.3\n")
    with pytest.raises(MeasureError):
        figures.clock(tmp_path, VDD)


def bracket_record(folder, f0_mhz, ref0_mhz, ref127_mhz):
    time = np.arange(0, 560e-9, STEP)
    low = np.zeros(time.shape)
    p0 = sine(time, np.full(time.shape, f0_mhz))[0] if f0_mhz else np.full(time.shape, 1.2)
    write(folder / "bracket.data", time, {"v(vdd)": VDD * np.clip(time / RAMP, 0, 1), "v(p0)": p0,
                                          "v(f6)": low, "v(f0)": low})
    ref_time = np.arange(0, 65e-9, STEP)
    for value, mhz in ((0, ref0_mhz), (127, ref127_mhz)):
        wave = sine(ref_time, np.full(ref_time.shape, mhz))[0] if mhz else np.full(ref_time.shape, 1.59)
        write(folder / f"bracket_ref{value}.data", ref_time, {"v(p0)": wave})


def test_bracket_that_never_starts_does_not_bracket(tmp_path):
    bracket_record(tmp_path, 0, 150.0, 230.0)
    result = figures.bracket(tmp_path, VDD)
    assert result == {"f_low_mhz": 0.0, "f_high_mhz": pytest.approx(230.0, rel=2e-4),
                      "latched_f127": 0.0, "bracketed": 0.0}


def test_bracket_reads_against_its_references(tmp_path):
    bracket_record(tmp_path, 150.0, 150.0, 230.0)
    result = figures.bracket(tmp_path, VDD)
    assert result["bracketed"] == 1.0
    assert result["f_low_mhz"] == pytest.approx(150.0, rel=2e-4)
    assert result["f_high_mhz"] == pytest.approx(230.0, rel=2e-4)
    assert result["latched_f127"] == 0.0

    # the same record against an F = 0 reference 1% higher is not settled
    bracket_record(tmp_path, 150.0, 151.5, 230.0)
    with pytest.raises(MeasureError, match="not settled"):
        figures.bracket(tmp_path, VDD)


def test_bracket_below_or_above_the_target_does_not_bracket(tmp_path):
    for low, high in ((195.0, 230.0), (150.0, 190.0)):
        bracket_record(tmp_path, low, low, high)
        assert figures.bracket(tmp_path, VDD)["bracketed"] == 0.0


def test_bracket_latched_at_f127_is_reported_and_does_not_bracket(tmp_path):
    bracket_record(tmp_path, 150.0, 150.0, 0)
    result = figures.bracket(tmp_path, VDD)
    assert result["latched_f127"] == 1.0
    assert result["f_high_mhz"] == 0.0
    assert result["bracketed"] == 0.0


def test_bracket_without_its_f127_reference_fails(tmp_path):
    bracket_record(tmp_path, 150.0, 150.0, 230.0)
    (tmp_path / "bracket_ref127.data").unlink()
    with pytest.raises(MeasureError):
        figures.bracket(tmp_path, VDD)


# SETTLE TIME

def _exponential(tau, final=20e-6, start=0.2e-6, stop=2e-6, step=1e-9, sign=-1):
    time = np.arange(0, stop, step)
    values = final * (1 + sign * np.exp(-np.clip(time - start, 0, None) / tau))
    return time, values


def test_settle_time_of_an_exponential_known_answer():
    time, values = _exponential(0.1e-6)
    # 1% of final at tau ln(100) = 0.4605 us after the step
    assert measure.settle_time(time, values, 20e-6, 0.01, 0.2e-6) == pytest.approx(0.4605e-6, abs=2e-9)
    assert measure.settle_time(time, values, 20e-6, 0.002, 0.2e-6) == pytest.approx(0.6215e-6, abs=2e-9)


def test_settle_time_from_above_and_below_agree():
    below = measure.settle_time(*_exponential(0.1e-6, sign=-1), 20e-6, 0.01, 0.2e-6)
    above = measure.settle_time(*_exponential(0.1e-6, sign=1), 20e-6, 0.01, 0.2e-6)
    assert above == pytest.approx(below, abs=2e-9)


def test_settle_time_counts_the_last_excursion():
    time, values = _exponential(0.05e-6)
    values[time > 1.2e-6] *= 1.02
    values[time > 1.3e-6] /= 1.02
    assert measure.settle_time(time, values, 20e-6, 0.01, 0.2e-6) == pytest.approx(1.1e-6, abs=2e-9)


def test_settle_time_already_inside_reads_zero():
    time, values = _exponential(0.01e-6, start=0.0)
    assert measure.settle_time(time, values, 20e-6, 0.01, 0.5e-6) == 0.0


@pytest.mark.parametrize("final", [0.0, float("nan"), 10e-6])
def test_settle_time_that_cannot_be_decided_fails(final):
    time, values = _exponential(0.1e-6)
    with pytest.raises(MeasureError):
        measure.settle_time(time, values, final, 0.01, 0.2e-6)


def test_settle_time_of_a_short_or_garbled_record_fails():
    time, values = _exponential(0.1e-6)
    with pytest.raises(MeasureError):
        measure.settle_time(time, values, 20e-6, 0.01, 3e-6)
    with pytest.raises(MeasureError):
        measure.settle_time(time, values[:-1], 20e-6, 0.01, 0.2e-6)
    values[10] = float("nan")
    with pytest.raises(MeasureError):
        measure.settle_time(time, values, 20e-6, 0.01, 0.2e-6)


def test_cycle_frequencies_known_answer():
    time = np.arange(0, 100e-9, 10e-12)
    wave = 0.9 + 0.9 * np.sin(2 * np.pi * 192e6 * time)
    ends, frequencies = measure.cycle_frequencies(time, wave, 1.8)
    assert frequencies == pytest.approx(192e6, rel=1e-4)
    assert np.all(np.diff(ends) == pytest.approx(1 / 192e6, rel=1e-4))
    with pytest.raises(MeasureError):
        measure.cycle_frequencies(time, np.full(time.shape, 1.8), 1.8)
