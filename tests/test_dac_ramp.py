from pathlib import Path

import pytest

from saccade_ring import figures
from saccade_ring.measure import MeasureError

CASES = Path(__file__).parent / "cases" / "dac_ramp"
VDD = 1.8


# KNOWN ANSWERS
# Each output rises as 1 - exp(-t / tau) from the end of a 0.2 us ramp, sampled every 2 ns, so
# it enters the 1% band 4.6 tau later: the next sample is 94 ns at 20 ns and 186 ns at 40 ns.

@pytest.mark.parametrize("case, f64_us, f127_us", [("slow127", 0.094, 0.186), ("slow64", 0.186, 0.094)])
def test_settle_time_of_each_code_and_the_worst(case, f64_us, f127_us):
    result = figures.dac_ramp(CASES / case, VDD)
    assert result["settle_f64_us"] == pytest.approx(f64_us, abs=1e-6)
    assert result["settle_f127_us"] == pytest.approx(f127_us, abs=1e-6)
    assert result["settle_us"] == pytest.approx(0.186, abs=1e-6)
    assert result["final_f64_ua"] == pytest.approx(20.0)
    assert result["final_f127_ua"] == pytest.approx(29.8)


# BAD INPUTS

def test_missing_file_fails():
    with pytest.raises(MeasureError, match="cannot read"):
        figures.dac_ramp(CASES, VDD)


def test_garbled_file_fails():
    with pytest.raises(MeasureError, match="unparsed line"):
        figures.dac_ramp(CASES / "garbled", VDD)


def test_moving_operating_point_fails():
    with pytest.raises(MeasureError, match="F = 64: the run from the operating point moves"):
        figures.dac_ramp(CASES / "moving", VDD)


def test_main_exits_with_the_error(capsys):
    with pytest.raises(SystemExit, match="dac_ramp: .*unparsed line"):
        figures.main(["dac_ramp", str(CASES / "garbled"), str(VDD)])
