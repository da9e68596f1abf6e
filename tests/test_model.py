# Frequency model tests

import math
from pathlib import Path

import pytest

from gtosc import MeasureError, model, modelbench

CASES = Path(__file__).resolve().parent / "cases"
PARAMETERS = CASES / "model_parameters.txt"


@pytest.fixture
def known():
    return model.read(PARAMETERS)


# Equation


def test_period_at_16_na_by_hand(known):
    # C 1 pF, swing 450 - (2.5 kOhm x 16 nA - 10 mV) = 459.96 mV, ramp 28.7475 us
    # t_cmp = 1 pF x 60 mV / 16 nA = 3.75 us, t_os = 16 fC / 8 nA + 50 ns = 2.05 us
    ramp = 1e-12 * (0.450 - (2.5e3 * 16e-9 - 0.010)) / 16e-9
    expected = ramp + 3.75e-6 + 2.05e-6
    print(f"T(16 nA) = {model.period(known, 16e-9) * 1e6:.6f} us, by hand {expected * 1e6:.6f} us")
    assert model.period(known, 16e-9) == pytest.approx(34.5475e-6, rel=1e-9)
    assert model.period(known, 16e-9) == pytest.approx(expected, rel=1e-12)
    assert model.frequency(known, 16e-9) == pytest.approx(1 / 34.5475e-6, rel=1e-9)


def test_period_at_160_na_by_hand(known):
    # C 1.1 pF, swing 550 - (2.5 kOhm x 160 nA - 10 mV) = 559.6 mV, ramp 3.84725 us
    # t_cmp = 1.1 pF x 80 mV / 160 nA = 0.55 us, t_os = 16 fC / 64 nA + 50 ns = 0.3 us
    assert model.ramp_time(known, 160e-9) == pytest.approx(3.84725e-6, rel=1e-9)
    assert model.comparator_time(known, 160e-9) == pytest.approx(0.55e-6, rel=1e-9)
    assert model.oneshot_time(known, 160e-9) == pytest.approx(0.3e-6, rel=1e-9)
    assert model.period(known, 160e-9) == pytest.approx(4.69725e-6, rel=1e-9)


def test_parameters_follow_ln_current_between_the_runs(known):
    middle = math.sqrt(16e-9 * 160e-9)
    assert model.trip_voltage(known, middle) == pytest.approx(0.500, rel=1e-9)
    assert model.capacitance(known, middle) == pytest.approx(1.05e-12, rel=1e-9)


def test_leakage_slows_the_ramp(known):
    leaky = model.Parameters(**{**known.__dict__, "leak_pa": 1600})
    assert model.ramp_time(leaky, 16e-9) == pytest.approx(model.ramp_time(known, 16e-9) / 0.9, rel=1e-9)


def test_other_supply_or_temperature_is_refused(known):
    with pytest.raises(ValueError, match="1.62 V"):
        model.frequency(known, 16e-9, vdd=1.62)
    with pytest.raises(ValueError, match="70 C"):
        model.frequency(known, 16e-9, temp=70)
    with pytest.raises(ValueError, match="outside the runs"):
        model.period(known, 1e-6)


# Parameter file


def test_write_then_read_round_trip(tmp_path, known):
    path = tmp_path / "model_parameters.txt"
    model.write(path, known)
    assert model.read(path) == known


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="parameter file not found"):
        model.read(tmp_path / "model_parameters.txt")


@pytest.mark.parametrize(
    "change, reason",
    [
        (lambda text: text.replace("qos_fc = 16\n", ""), "missing parameter qos_fc"),
        (lambda text: text.replace("c16_ff = 1000", "c16_ff = many"), "holds no number for c16_ff"),
        (lambda text: text.replace("c16_ff = 1000", "c16_ff = nan"), "c16_ff = nan"),
        (lambda text: text.replace("c16_ff = 1000", "c16_ff 1000"), "is not 'name = number'"),
        (lambda text: text + "c16_ff = 1000\n", "appears more than once"),
        (lambda text: text + "gain = 3\n", "unknown parameter 'gain'"),
        (lambda text: "", "missing parameter vdd_v"),
        (lambda text: text.replace("c16_ff = 1000", "c16_ff = -1000"), "c16_ff = -1000.0 must be positive"),
        (lambda text: text.replace("leak_pa = 0", "leak_pa = 20000"), "leakage exceeds ichg"),
        (lambda text: text.replace("vtrip16_mv = 450", "vtrip16_mv = -50"), "trip lies below the reset level"),
    ],
)
def test_garbled_parameter_file_fails(tmp_path, change, reason):
    path = tmp_path / "model_parameters.txt"
    path.write_text(change(PARAMETERS.read_text()))
    with pytest.raises(MeasureError, match=reason):
        model.read(path)


# Bench helpers


def test_wiring_capacitance_sums_vc_nets_only():
    text = (CASES / "model_cells.spice").read_text()
    assert modelbench.wiring_capacitance(text) == pytest.approx(47e-15 + 2.5e-15 + 11e-15, rel=1e-9)


def test_mean_over_a_sampled_curve():
    assert modelbench.mean_over([0, 1, 2], [1, 3, 5], 0, 2) == pytest.approx(3.0)
    with pytest.raises(MeasureError, match="does not hold"):
        modelbench.mean_over([0, 1], [1, 1], 0, 2)


def test_missing_result_file_fails(tmp_path, monkeypatch):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    bench = modelbench.Bench()
    with pytest.raises(MeasureError, match="file not found"):
        modelbench.oscillator(bench, 16)


def test_garbled_result_file_fails(tmp_path, monkeypatch):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    (tmp_path / "freq16.txt").write_text(" time clk iin\n 0 0 1e-8\n 1e-6 high 1e-8\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    with pytest.raises(MeasureError, match="line 3 holds a value that is not a number"):
        modelbench.oscillator(modelbench.Bench(), 16)


def test_unset_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_DIR is not set"):
        modelbench.Bench()
