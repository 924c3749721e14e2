import json
import math
from dataclasses import asdict, replace
from pathlib import Path

import pytest

from saccade_ring.model import (Current, Model, ModelError, Resistor, Ring, agreement_pct, fit_current,
                                fit_ring, kit_resistor, trimmed_errors)
from saccade_ring.model_bench import RING_POINTS
from saccade_ring.trim import TARGET_MHZ, Codes, trim

CASES = Path(__file__).parent / "cases"


def typical(a1=-388e-6, **ring):
    """Parameters near the tt fit of the schematic."""
    return Model(zero=Current(10.08e-6),
                 freq_step=Current(0.1575e-6),
                 ptat_step=Current(0.2156e-6, t1=3.25e-3),
                 ctat_step=Current(0.187e-6, t1=-2.72e-3),
                 ring=Ring(f0=191.7, i0=20.16e-6, alpha=0.604, a1=a1, **ring))


# EQUATIONS

def test_frequency_by_hand():
    model = Model(zero=Current(10e-6),
                  freq_step=Current(0.15e-6),
                  ptat_step=Current(0.2e-6, t1=3e-3),
                  ctat_step=Current(0.25e-6, t1=-3e-3),
                  ring=Ring(f0=192.0, i0=20e-6, alpha=0.7, a1=-300e-6, s1=0.05))

    # 10 + 64 x 0.15 + 10 x 0.2 x exp(0.09) uA at 80 C
    amps = 19.6e-6 + 2e-6 * math.exp(0.09)
    assert model.control_current(Codes(64, 10, 0), 80) == pytest.approx(amps, rel=1e-12)
    expected = 192.0 * (amps / 20e-6) ** 0.7 * math.exp(-300e-6 * 30)
    assert model.frequency_mhz(Codes(64, 10, 0), 80) == pytest.approx(expected, rel=1e-12)

    # TP draws on the CTAT step, which falls with temperature
    tp_amps = 19.6e-6 + 2.5e-6 * math.exp(-0.09)
    assert model.control_current(Codes(64, 0, 10), 80) == pytest.approx(tp_amps, rel=1e-12)

    # supply term at 1.98 V and 50 C, no temperature code
    assert model.frequency_mhz(Codes(64), 50, 1.98) == pytest.approx(
        192.0 * (19.6 / 20) ** 0.7 * math.exp(0.05 * 0.18), rel=1e-12)


def test_ring_slope_follows_current():
    ring = Ring(f0=192.0, i0=20e-6, alpha=0.6, a1=-400e-6, b1=-700e-6)
    assert ring.slope_ppm_per_k(20e-6) == pytest.approx(-400)
    assert ring.slope_ppm_per_k(20e-6 * math.e) == pytest.approx(-1100)
    assert ring.slope_ppm_per_k(20e-6 / math.e) == pytest.approx(300)


def test_silicon_resistors_scale_both_temperature_steps():
    model = typical()
    resistor = Resistor(tc1=-2.47e-3, tc2=2.7e-6, tnom=25)
    silicon = model.on_silicon(resistor)
    assert silicon.control_current(Codes(40, 20, 0), 25) == pytest.approx(model.control_current(Codes(40, 20, 0), 25))

    ratio = 1 - 2.47e-3 * 75 + 2.7e-6 * 75 ** 2
    for codes, step in ((Codes(40, 20, 0), model.ptat_step), (Codes(40, 0, 20), model.ctat_step)):
        added = silicon.control_current(codes, 100) - model.control_current(codes, 100)
        assert added == pytest.approx(20 * step(100) * (1 / ratio - 1), rel=1e-9)


# TRIM ON THE MODEL

def test_negative_slope_is_trimmed_with_tn():
    model = typical(a1=-388e-6)
    result = trim(lambda codes, temp: model.frequency_mhz(codes, temp))
    assert result.codes.tn > 0 and result.codes.tp == 0
    assert trimmed_errors(model, result.codes, range(0, 101, 5), [1.8], TARGET_MHZ) < 1.0


def test_positive_slope_is_trimmed_with_tp():
    model = typical(a1=+300e-6)
    result = trim(lambda codes, temp: model.frequency_mhz(codes, temp))
    assert result.codes.tp > 0 and result.codes.tn == 0
    assert trimmed_errors(model, result.codes, range(0, 101, 5), [1.8], TARGET_MHZ) < 1.0


@pytest.mark.parametrize("temps", [[0, 100], [100, 0]])
def test_trimmed_error_takes_the_worst_point(temps):
    model = typical(a1=-388e-6)
    errors = [abs(model.frequency_mhz(Codes(64), temp) / TARGET_MHZ - 1) * 100 for temp in (0, 100)]
    assert errors[0] != pytest.approx(errors[1], rel=0.01)
    assert trimmed_errors(model, Codes(64), temps, [1.8], TARGET_MHZ) == pytest.approx(max(errors))


def test_untrimmed_codes_miss():
    model = typical(a1=-388e-6)
    assert trimmed_errors(model, Codes(64), range(0, 101, 5), [1.8], TARGET_MHZ) > 1.0


# AGREEMENT

@pytest.mark.parametrize("order", [1, -1])
def test_agreement_takes_the_worst_point(order):
    temps = [0, 50, 100][::order]
    predicted = dict(zip(temps, [192.192, 191.424, 192.0][::order]))
    measured = dict(zip(temps, [192.0, 192.0, 192.0][::order]))
    assert agreement_pct(predicted, measured) == pytest.approx(0.3)


@pytest.mark.parametrize("predicted, measured", [
    ({0: 192.0}, {0: 192.0, 100: 191.0}),
    ({}, {}),
    ({0: 192.0}, {0: float("nan")}),
    ({0: 192.0}, {0: "192"}),
    ({0: 0.0}, {0: 192.0}),
])
def test_agreement_refuses_points_that_do_not_match(predicted, measured):
    with pytest.raises(ModelError):
        agreement_pct(predicted, measured)


# PARAMETER FILE

def test_parameters_round_trip(tmp_path):
    model = replace(typical(b1=-7e-4, a2=2e-7), corner="tt", resistor=Resistor(-2.47e-3, 2.7e-6))
    path = tmp_path / "model.json"
    for case in (model, model.on_silicon()):
        case.save(path)
        assert Model.load(path) == case


def test_silicon_case_needs_the_resistor():
    with pytest.raises(ModelError):
        typical().on_silicon().frequency_mhz(Codes(64), 50)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ModelError, match="cannot read"):
        Model.load(tmp_path / "model.json")


@pytest.mark.parametrize("text", ["", '{"format": "saccade-ring model 1", "ring": ', "[1, 2, 3]", "192 MHz"])
def test_garbled_parameter_file_fails(tmp_path, text):
    path = tmp_path / "model.json"
    path.write_text(text)
    with pytest.raises(ModelError):
        Model.load(path)


@pytest.mark.parametrize("edit", [
    lambda data: data["ring"].pop("alpha"),
    lambda data: data.pop("ptat_step"),
    lambda data: data["ring"].update(alpha="0.6"),
    lambda data: data["ctat_step"].update(value=None),
    lambda data: data["ring"].update(slope=1.0),
    lambda data: data["freq_step"].update(value=-1.5e-7),
    lambda data: data.update(format="another model"),
    lambda data: data.update(silicon="yes"),
    lambda data: data.update(silicon=True),
])
def test_damaged_parameter_file_fails(tmp_path, edit):
    path = tmp_path / "model.json"
    typical().save(path)
    data = json.loads(path.read_text())
    edit(data)
    path.write_text(json.dumps(data))
    with pytest.raises(ModelError):
        Model.load(path)


# FITS

def test_current_fit_recovers_its_parameters():
    known = Current(0.2156e-6, t1=3.25e-3, t2=-4.9e-6, v1=0.076, v2=-0.0023, tv=-1.96e-4)
    points = [(temp, vdd) for vdd in (1.62, 1.8, 1.98) for temp in range(0, 101, 20)]
    fitted = fit_current(*zip(*points), [known(temp, vdd) for temp, vdd in points])
    for name, value in asdict(known).items():
        assert getattr(fitted, name) == pytest.approx(value, rel=1e-6), name


def test_ring_fit_recovers_its_parameters():
    known = Ring(f0=191.7, i0=20.16e-6, alpha=0.604, beta=-0.038, a1=-388e-6, b1=-757e-6,
                 a2=2.37e-7, b2=1.98e-6, s1=0.0638, s2=0.0219)
    points = [(share * known.i0, temp, vdd) for share, temp, vdd in RING_POINTS]
    fitted, residual = fit_ring(*zip(*points), [known(*point) for point in points], known.i0)
    assert residual < 1e-9
    for name, value in asdict(known).items():
        assert getattr(fitted, name) == pytest.approx(value, rel=1e-6), name


def test_ring_fit_needs_every_direction():
    known = Ring(f0=191.7, i0=20e-6, alpha=0.6)
    points = [(share * 20e-6, 50, 1.8) for share in (0.8, 1.0, 1.25)] * 4
    with pytest.raises(ModelError):
        fit_ring(*zip(*points), [known(*point) for point in points], 20e-6)


def test_current_fit_refuses_a_negative_current():
    with pytest.raises(ModelError):
        fit_current([0, 50, 100], [1.8] * 3, [1e-6, -1e-6, 1e-6])


# KIT FILES

def _header(tmp_path, *includes):
    path = tmp_path / "header.spice"
    lines = [".param MC_PR_SWITCH=0", ".param corner_factor=1", ".param process_mc_factor=1"]
    path.write_text("\n".join(lines + [f".include {CASES / name}" for name in includes]) + "\n")
    return path


def test_kit_resistor_reads_the_body_coefficients(tmp_path):
    resistor = kit_resistor(_header(tmp_path, "parameters_res_high.spice", "models_resistors.spice"))
    assert resistor.tc1 == pytest.approx(-1.47e-3 - 5e-7 * 2300)
    assert resistor.tc2 == pytest.approx(2.7e-6)
    assert resistor.tnom == 25


@pytest.mark.parametrize("includes", [("models_resistors.spice",), ("parameters_res_high.spice",),
                                      ("parameters_res_high.spice", "ring_caps_garbled.spice")])
def test_kit_resistor_fails_without_its_files(tmp_path, includes):
    with pytest.raises(ModelError):
        kit_resistor(_header(tmp_path, *includes))
