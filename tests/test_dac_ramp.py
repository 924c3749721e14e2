import numpy as np
import pytest

from saccade_ring import figures
from saccade_ring.measure import MeasureError

VDD = 1.8
RAMP = 200e-9
STEP = 2e-9
FINAL = {64: 20e-6, 127: 29.8e-6}


def write(path, time, columns):
    np.savetxt(path, np.column_stack([time, *columns.values()]), header=" ".join(["time", *columns]),
               comments="", fmt="%.9e")


def ramp_record(folder, tau, drift=0.0):
    """Each output rises as 1 - exp(-t / tau) from the end of a 0.2 us ramp, sampled every 2 ns."""
    time = np.arange(0, 600e-9 + STEP / 2, STEP)
    after = np.clip(time - RAMP, 0, None)
    columns = {"v(vdd)": VDD * np.clip(time / RAMP, 0, 1)}
    columns |= {f"i(vm{code})": FINAL[code] * (1 - np.exp(-after / tau[code])) for code in FINAL}
    write(folder / "dac_ramp.data", time, columns)
    rest = np.arange(0, 10e-9 + STEP / 2, STEP)
    write(folder / "dac_ramp_op.data", rest,
          {"i(vm64)": FINAL[64] * (1 + drift * rest / rest[-1]), "i(vm127)": np.full(rest.shape, FINAL[127])})


# KNOWN ANSWERS
# The 1% band is entered 4.6 tau after the ramp: the next sample is 94 ns at 20 ns and 186 ns at 40 ns.

@pytest.mark.parametrize("tau, f64_us, f127_us", [({64: 40e-9, 127: 20e-9}, 0.186, 0.094),
                                                  ({64: 20e-9, 127: 40e-9}, 0.094, 0.186)])
def test_settle_time_of_each_code_and_the_worst(tmp_path, tau, f64_us, f127_us):
    ramp_record(tmp_path, tau)
    result = figures.dac_ramp(tmp_path, VDD)
    assert result["settle_f64_us"] == pytest.approx(f64_us, abs=1e-6)
    assert result["settle_f127_us"] == pytest.approx(f127_us, abs=1e-6)
    assert result["settle_us"] == pytest.approx(0.186, abs=1e-6)
    assert result["final_f64_ua"] == pytest.approx(20.0)
    assert result["final_f127_ua"] == pytest.approx(29.8)


# BAD INPUTS

def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        figures.dac_ramp(tmp_path, VDD)


def test_garbled_file_fails(tmp_path):
    ramp_record(tmp_path, {64: 20e-9, 127: 40e-9})
    path = tmp_path / "dac_ramp.data"
    lines = path.read_text().splitlines()
    lines[149] = lines[149].replace("e-05", "x-05", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="unparsed line"):
        figures.dac_ramp(tmp_path, VDD)


def test_moving_operating_point_fails(tmp_path):
    ramp_record(tmp_path, {64: 20e-9, 127: 40e-9}, drift=0.01)
    with pytest.raises(MeasureError, match="F = 64: the run from the operating point moves"):
        figures.dac_ramp(tmp_path, VDD)


def test_main_exits_with_the_error(tmp_path):
    ramp_record(tmp_path, {64: 20e-9, 127: 40e-9}, drift=0.01)
    with pytest.raises(SystemExit, match="dac_ramp: .*moves"):
        figures.main(["dac_ramp", str(tmp_path), str(VDD)])
