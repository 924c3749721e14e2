import shutil
import struct
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import plots  # noqa: E402
from plots import PlotError  # noqa: E402

CASES = ROOT / "tests" / "cases"
RUN = CASES / "plot_run"
TT_LOG = RUN / "spec" / "trim" / "tt" / "command.log"


def copy_run(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    return run


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


# TRIM SWEEP
def test_sweep_known_answer():
    points, codes = plots.read_sweep(TT_LOG)
    assert len(points) == 18
    assert points[1.62, 0.0] == pytest.approx(189.4078)
    assert points[1.98, 100.0] == pytest.approx(194.2013)
    assert points[1.8, 40.0] == pytest.approx(191.7090)
    assert codes == {"f_code": 38, "tn_code": 19, "tp_code": 0}


def test_sweep_missing_log(tmp_path):
    with pytest.raises(PlotError, match="cannot read"):
        plots.read_sweep(tmp_path / "command.log")


def test_sweep_garbled_line(tmp_path):
    log = tmp_path / "command.log"
    log.write_text(TT_LOG.read_text().replace("sweep 1.80 V  40 C: 191.7090 MHz", "sweep 1.80 V  40 C 191.7090"))
    with pytest.raises(PlotError, match="garbled"):
        plots.read_sweep(log)
    log.write_text(TT_LOG.read_text().replace("191.7090", "191.7O90"))
    with pytest.raises(PlotError, match="not a number"):
        plots.read_sweep(log)


def test_sweep_point_missing(tmp_path):
    log = tmp_path / "command.log"
    log.write_text(TT_LOG.read_text().replace("sweep 1.98 V 100 C: 194.2013 MHz\n", ""))
    with pytest.raises(PlotError, match="1 sweep points missing"):
        plots.read_sweep(log)


def test_failed_trim_gives_no_plot(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("trim bench: ctat_gen is off its loop\n")
    with pytest.raises(PlotError, match="off its loop"):
        plots.read_sweep(log)


# MODEL RECORDS
def test_temperature_records_known_answer():
    found = plots.read_temperature_records(CASES / "f_vs_temperature.csv")
    assert set(found) == {"tt", "slow"}
    assert found["tt"]["untrimmed"][1.8] == [(0.0, 195.6), (50.0, 191.9), (100.0, 188.1)]
    assert found["tt"]["untrimmed"][1.62][0] == (0.0, 193.4)
    assert found["tt"]["trimmed"][1.8][2] == (100.0, 191.6)
    assert "trimmed" not in found["slow"]


def test_temperature_records_missing(tmp_path):
    with pytest.raises(PlotError, match="cannot read"):
        plots.read_temperature_records(tmp_path / "f_vs_temperature.csv")


@pytest.mark.parametrize("old, new, message", [
    ("tt,1.8,50,untrimmed,191.9", "tt,1.8,50,before,191.9", "neither"),
    ("tt,1.8,50,untrimmed,191.9", "tt,1.8,50,untrimmed,", "not a number"),
    ("tt,1.8,50,untrimmed,191.9", "tt,1.8,untrimmed,191.9", "fields expected"),
    ("tt,1.8,50,untrimmed,191.9", "tt,1.8,0,untrimmed,191.9", "given twice"),
    ("corner,vdd,temp_c,state,f_mhz", "corner,vdd,temp,state,f_mhz", "no column temp_c"),
])
def test_temperature_records_garbled(tmp_path, old, new, message):
    path = tmp_path / "f_vs_temperature.csv"
    path.write_text((CASES / "f_vs_temperature.csv").read_text().replace(old, new))
    with pytest.raises(PlotError, match=message):
        plots.read_temperature_records(path)


def test_code_records_known_answer():
    found = plots.read_code_records(CASES / "f_vs_code.csv")
    assert found["tt"] == [(0, 123.37), (64, 191.2), (127, 246.21)]
    assert found["slow"][-1] == (127, 240.1)


@pytest.mark.parametrize("old, new, message", [
    ("tt,127,246.21", "tt,128,246.21", "not a code"),
    ("tt,127,246.21", "tt,126.5,246.21", "not a code"),
    ("tt,127,246.21\n", "", "lacks F = 0 or F = 127"),
    ("tt,127,246.21", "tt,64,246.21", "given twice"),
    ("tt,127,246.21", "tt,127,-246.21", "frequency"),
    ("tt,127,246.21", "tt,127,2x6", "not a number"),
    ("tt,127,246.21", "tt,127,nan", "not a finite number"),
])
def test_code_records_garbled(tmp_path, old, new, message):
    path = tmp_path / "f_vs_code.csv"
    path.write_text((CASES / "f_vs_code.csv").read_text().replace(old, new))
    with pytest.raises(PlotError, match=message):
        plots.read_code_records(path)


def test_empty_records_fail(tmp_path):
    path = tmp_path / "f_vs_code.csv"
    path.write_text("corner,f_code,f_mhz\n")
    with pytest.raises(PlotError, match="no rows"):
        plots.read_code_records(path)


# RUN VALUES
NAMES = ("phase_spacing", "duty_cycle_min", "duty_cycle_max")


def test_run_values_known_answer():
    values, netlists = plots.read_run_values(RUN, NAMES, "tt", 3)
    assert values["phase_spacing"] == {1: 2.25, 2: 4.5, 3: 1.5}
    assert values["duty_cycle_min"][2] == 45.5
    assert values["duty_cycle_max"][3] == 52.0
    assert netlists == {"schematic"}


def test_run_values_per_corner():
    values, _ = plots.read_run_values(RUN, ["trim_full_range"])
    assert values["trim_full_range"] == {"tt": 1.6292, "slow": 1.75304}


def test_worst_in_both_orders():
    assert plots.worst({1: 2.0, 2: 5.0}) == (2, 5.0)
    assert plots.worst({1: 5.0, 2: 2.0}) == (1, 5.0)
    assert plots.worst({1: 47.0, 2: 45.0}, high=False) == (2, 45.0)
    assert plots.worst({1: 45.0, 2: 47.0}, high=False) == (1, 45.0)


def test_phase_summary():
    values, _ = plots.read_run_values(RUN, NAMES, "tt", 3)
    summary = plots.phase_summary(*(values[name] for name in NAMES), 3.0, 46.0, 54.0)
    assert summary["spacing"] == (2, 4.5)
    assert summary["spacing_over"] == 1
    assert summary["duty_low"] == (2, 45.5)
    assert summary["duty_high"] == (2, 54.5)
    assert summary["duty_outside"] == 1


def test_run_values_wrong_sample_count():
    with pytest.raises(PlotError, match="not samples 1 to 40"):
        plots.read_run_values(RUN, NAMES, "tt", 40)


def test_run_values_missing(tmp_path):
    with pytest.raises(PlotError, match="cannot read"):
        plots.read_run_values(tmp_path, NAMES, "tt", 3)
    with pytest.raises(PlotError, match="no power_mw"):
        plots.read_run_values(RUN, ["power_mw"])


def test_run_values_garbled(tmp_path):
    run = copy_run(tmp_path)
    path = run / "spec" / "values.csv"
    path.write_text(path.read_text().replace("tt sample 3,1.5,", "tt sample 3,1.5.0,"))
    with pytest.raises(PlotError, match="not a number"):
        plots.read_run_values(run, NAMES, "tt", 3)
    path.write_text(path.read_text().replace("tt sample 3,1.5.0,", "tt sample 2,1.5,"))
    with pytest.raises(PlotError, match="given twice"):
        plots.read_run_values(run, NAMES, "tt", 3)


def test_source_must_match_the_run():
    plots.check_source({"schematic"}, "schematic", RUN)
    plots.check_source({"configured"}, "extracted", RUN)
    with pytest.raises(PlotError, match="not on the extracted"):
        plots.check_source({"schematic"}, "extracted", RUN)
    with pytest.raises(PlotError):
        plots.check_source({"schematic", "layout"}, "schematic", RUN)


# DRAWN PLOTS
def check_png(path):
    width, _ = png_size(path)
    assert 600 <= width <= 800
    assert path.stat().st_size < 80_000


def test_plots_drawn(tmp_path):
    plots.main(["phases", str(RUN), "--samples", "3", "--source", "schematic", "--out", str(tmp_path / "phases.png")])
    plots.main(["code", str(CASES / "f_vs_code.csv"), "--source", "model", "--out", str(tmp_path / "code.png")])
    plots.main(["temperature", str(RUN), "--untrimmed", str(CASES / "f_vs_temperature.csv"), "--corners", "tt,slow",
                "--source", "schematic", "--out", str(tmp_path / "temperature.png")])
    for name in ("phases", "code", "temperature"):
        check_png(tmp_path / f"{name}.png")


def test_plot_refuses_a_missing_corner(tmp_path):
    with pytest.raises(SystemExit, match="trim/fast/command.log"):
        plots.main(["temperature", str(RUN), "--untrimmed", str(CASES / "f_vs_temperature.csv"),
                    "--source", "schematic", "--out", str(tmp_path / "temperature.png")])
    assert not (tmp_path / "temperature.png").exists()


def test_plot_refuses_records_without_a_corner(tmp_path):
    records = tmp_path / "f_vs_temperature.csv"
    text = (CASES / "f_vs_temperature.csv").read_text()
    records.write_text("\n".join(line for line in text.splitlines() if not line.startswith("slow")) + "\n")
    with pytest.raises(SystemExit, match="no untrimmed records at slow"):
        plots.main(["temperature", str(RUN), "--untrimmed", str(records), "--corners", "tt,slow",
                    "--source", "schematic", "--out", str(tmp_path / "temperature.png")])


def test_extracted_core_needs_the_core_layout_key(tmp_path):
    config = tmp_path / "models.toml"
    config.write_text('[[cell]]\nname = "ring_core"\nlayout = "build/layout/ring_core.gds"\nparasitics = "c"\n')
    plots.check_source({"schematic"}, "extracted core", "run", config)
    config.write_text('[[cell]]\nname = "ring_core"\n')
    with pytest.raises(plots.PlotError, match="not the extracted core"):
        plots.check_source({"schematic"}, "extracted core", "run", config)
    with pytest.raises(plots.PlotError):
        plots.check_source({"layout"}, "extracted core", "run", config)
