import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import trim_mismatch  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_sample_figures_known_answer():
    found, reason = trim_mismatch.sample_figures(CASES / "trim_sample.log")
    assert reason == ""
    assert found["error_1v8_pct"] == pytest.approx(0.39067)
    assert found["untrimmed_slope_ppm_per_k"] == pytest.approx(-363.993)
    assert found["tn_code"] == 19


def test_missing_log_is_a_miss(tmp_path):
    found, reason = trim_mismatch.sample_figures(tmp_path / "command.log")
    assert found == {} and reason.startswith("no log")


def test_cut_log_is_a_miss(tmp_path):
    text = (CASES / "trim_sample.log").read_text().replace("error_full_pct = 1.61919\n", "")
    (tmp_path / "command.log").write_text(text + "trim bench: ctat_gen is off its loop\n")
    found, reason = trim_mismatch.sample_figures(tmp_path / "command.log")
    assert "error_full_pct" in reason and "off its loop" in reason


def test_limits_are_the_locked_rows():
    assert trim_mismatch.limits() == {"error_1v8_pct": 1.0, "error_full_pct": 2.5}
