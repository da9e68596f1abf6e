# Frequency model tests

import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from gtosc import MeasureError, model, modelbench

CASES = Path(__file__).resolve().parent / "cases"
PARAMETERS = CASES / "model_parameters.txt"


@pytest.fixture
def known():
    return model.read(PARAMETERS).corner


@pytest.fixture
def ranged(known):
    # qos rises by 2 fC over each half of the supply range, and the trip falls by 1 mV/K
    return model.build(
        [
            known,
            dataclasses.replace(known, vdd_v=1.98, qos_fc=18),
            dataclasses.replace(known, temp_c=0, vtrip16_mv=477, vtrip160_mv=577),
            dataclasses.replace(known, vdd_v=1.62, qos_fc=14),
            dataclasses.replace(known, temp_c=70, vtrip16_mv=407, vtrip160_mv=507),
        ]
    )


# Equation


def test_period_at_16_na_by_hand(known):
    # C 1 pF, swing 450 - (2.5 kOhm x 16 nA - 10 mV) = 459.96 mV, ramp 28.7475 us
    # t_cmp = 1 pF x 60 mV / 16 nA = 3.75 us, t_os = 16 fC / 8 nA + 50 ns = 2.05 us
    ramp = 1e-12 * (0.450 - (2.5e3 * 16e-9 - 0.010)) / 16e-9
    expected = ramp + 3.75e-6 + 2.05e-6
    print(f"T(16 nA) = {model.period(known, 16e-9) * 1e6:.6f} us, by hand {expected * 1e6:.6f} us")
    assert model.period(known, 16e-9) == pytest.approx(34.5475e-6, rel=1e-9)
    assert model.period(known, 16e-9) == pytest.approx(expected, rel=1e-12)
    assert model.frequency(model.build([known]), 16e-9) == pytest.approx(1 / 34.5475e-6, rel=1e-9)


def test_period_at_160_na_by_hand(known):
    # C 1.1 pF, swing 550 - (2.5 kOhm x 160 nA - 10 mV) = 559.6 mV, ramp 3.84725 us
    # t_cmp = 1.1 pF x 80 mV / 160 nA = 0.55 us, t_os = 16 fC / 64 nA + 50 ns = 0.3 us
    assert model.ramp_time(known, 160e-9) == pytest.approx(3.84725e-6, rel=1e-9)
    assert model.comparator_time(known, 160e-9) == pytest.approx(0.55e-6, rel=1e-9)
    assert model.oneshot_time(known, 160e-9) == pytest.approx(0.3e-6, rel=1e-9)
    assert model.period(known, 160e-9) == pytest.approx(4.69725e-6, rel=1e-9)


def test_trim_code_moves_c_by_whole_units(known):
    # C_unit 9 fF: code 0 takes 32 units off the 1 pF of the reset code, code 63 adds 31
    print(f"C(0) = {model.capacitance(known, 16e-9, 0) * 1e15:.3f} fF, C(63) = {model.capacitance(known, 16e-9, 63) * 1e15:.3f} fF")
    assert model.capacitance(known, 16e-9, 0) == pytest.approx(712e-15, rel=1e-9)
    assert model.capacitance(known, 16e-9, 63) == pytest.approx(1279e-15, rel=1e-9)
    assert model.capacitance(known, 16e-9) == model.capacitance(known, 16e-9, model.RESET_CODE)


def test_period_at_code_0_by_hand(known):
    # C 712 fF: ramp 0.712 x 28.7475 us, t_cmp 0.712 x 3.75 us, t_os 2.05 us as at code 32
    expected = 0.712 * (28.7475e-6 + 3.75e-6) + 2.05e-6
    assert model.period(known, 16e-9, 0) == pytest.approx(expected, rel=1e-9)


def test_frequency_falls_as_the_code_rises(known):
    found = model.build([known])
    frequencies = [model.frequency(found, 16e-9, code=code) for code in model.CODES]
    assert all(lower > higher for lower, higher in zip(frequencies, frequencies[1:]))


@pytest.mark.parametrize("code", [-1, 64, 31.5])
def test_code_outside_the_bank_fails(known, code):
    with pytest.raises(ValueError, match="trim code"):
        model.capacitance(known, 16e-9, code)


def test_parameters_follow_ln_current_between_the_runs(known):
    middle = math.sqrt(16e-9 * 160e-9)
    assert model.trip_voltage(known, middle) == pytest.approx(0.500, rel=1e-9)
    assert model.capacitance(known, middle) == pytest.approx(1.05e-12, rel=1e-9)


def test_leakage_slows_the_ramp(known):
    leaky = model.Parameters(**{**known.__dict__, "leak_pa": 1600})
    assert model.ramp_time(leaky, 16e-9) == pytest.approx(model.ramp_time(known, 16e-9) / 0.9, rel=1e-9)


def test_supply_and_temperature_moves_add(ranged):
    # At 1.98 V and 70 C: swing 407 - (0.04 - 10) = 416.96 mV, ramp 26.06 us, t_cmp 3.75 us, t_os 18 fC / 8 nA + 50 ns
    hot = model.at(ranged, 1.98, 70)
    assert (hot.qos_fc, hot.vtrip16_mv, hot.vtrip160_mv, hot.c16_ff) == pytest.approx((18, 407, 507, 1000), rel=1e-12)
    assert model.frequency(ranged, 16e-9, 1.98, 70) == pytest.approx(1 / 32.11e-6, rel=1e-9)

    # Halfway along both axes
    middle = model.at(ranged, 1.89, 48.5)
    assert (middle.qos_fc, middle.vtrip16_mv) == pytest.approx((17, 428.5), rel=1e-12)
    low = model.at(ranged, 1.71, 13.5)
    assert (low.qos_fc, low.vtrip16_mv) == pytest.approx((15, 463.5), rel=1e-12)

    # The corner by default
    assert model.frequency(ranged, 16e-9) == pytest.approx(1 / 34.5475e-6, rel=1e-9)


def test_points_in_any_order_give_the_same_model(ranged):
    points = [ranged.corner, *reversed([*ranged.supply, *ranged.temperature])]
    shuffled = model.build(list(dict.fromkeys(points)))
    assert shuffled == ranged
    assert [point.vdd_v for point in shuffled.supply] == [1.62, 1.8, 1.98]
    assert [point.temp_c for point in shuffled.temperature] == [0, 27, 70]


def test_other_supply_or_temperature_is_refused(known, ranged):
    with pytest.raises(ValueError, match="from 1.8 to 1.8 V, not at 1.62 V"):
        model.frequency(model.build([known]), 16e-9, vdd=1.62)
    with pytest.raises(ValueError, match="from 27.0 to 27.0 C, not at 70 C"):
        model.frequency(model.build([known]), 16e-9, temp=70)
    with pytest.raises(ValueError, match="from 1.62 to 1.98 V, not at 2.0 V"):
        model.at(ranged, 2.0, 27)
    with pytest.raises(ValueError, match="from 0 to 70 C, not at -5 C"):
        model.at(ranged, 1.8, -5)
    with pytest.raises(ValueError, match="outside the runs"):
        model.period(known, 1e-6)


def test_points_off_the_axes_or_repeated_fail(known):
    with pytest.raises(MeasureError, match="at 1.98 V and 70 C shares neither"):
        model.build([known, dataclasses.replace(known, vdd_v=1.98, temp_c=70)])
    with pytest.raises(MeasureError, match="two points lie at 1.98 V"):
        model.build([known, dataclasses.replace(known, vdd_v=1.98), dataclasses.replace(known, vdd_v=1.98, qos_fc=18)])


# Parameter file


def test_write_then_read_round_trip(tmp_path, ranged):
    path = tmp_path / "model_parameters.txt"
    points = [ranged.corner, *ranged.supply, *ranged.temperature]
    model.write(path, list(dict.fromkeys(points)))
    assert model.read(path) == ranged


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
        (lambda text: text + "c16_ff = 1000\n", "gives parameter c16_ff a second time"),
        (lambda text: text + "gain = 3\n", "unknown parameter 'gain'"),
        (lambda text: "", "missing parameter vdd_v"),
        (lambda text: text + "\nvdd_v = 1.98\n", "block of line 24: missing parameter temp_c, "),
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


def test_points_take_the_range_ends_away_from_the_corner():
    assert modelbench.points(1.8, 27) == [(1.8, 27), (1.62, 27), (1.98, 27), (1.8, 0), (1.8, 70)]
    assert modelbench.points(1.62, 0) == [(1.62, 0), (1.98, 0), (1.62, 70)]
    assert modelbench.points(1.98, 70) == [(1.98, 70), (1.62, 70), (1.98, 0)]


def test_model_across_the_supply_and_temperature_benches(ranged):
    # Periods by hand: t_os 1.8, 2.05 and 2.3 us at 1.62, 1.80 and 1.98 V, and the ramp 30.435 us at
    # 0 C (swing 486.96 mV) and 26.06 us at 70 C (swing 416.96 mV)
    figures = dict(modelbench.across(ranged, 1.8))
    periods = {"vdd162": 34.2975, "vdd180": 34.5475, "vdd198": 34.7975, "temp0": 36.235, "temp27": 34.5475, "temp70": 31.86}
    for label, period in periods.items():
        assert figures[f"model_f16_{label}_khz"] == pytest.approx(1e3 / period, rel=1e-9)
    assert figures["model_shift_pct"] == pytest.approx(100 * 34.5475 * (1 / 34.2975 - 1 / 34.7975), rel=1e-9)
    assert figures["model_drift_pct"] == pytest.approx(100 * (36.235 / 31.86 - 1), rel=1e-9)


def test_wiring_capacitance_sums_vc_nets_only():
    text = (CASES / "model_cells.spice").read_text()
    assert modelbench.wiring_capacitance(text) == pytest.approx(47e-15 + 2.5e-15 + 11e-15, rel=1e-9)


def test_mean_over_a_sampled_curve():
    assert modelbench.mean_over([0, 1, 2], [1, 3, 5], 0, 2) == pytest.approx(3.0)
    with pytest.raises(MeasureError, match="does not hold"):
        modelbench.mean_over([0, 1], [1, 1], 0, 2)


@pytest.fixture
def empty_bench(tmp_path, monkeypatch):
    # Set the environment that signoff gives a command bench, with empty header and netlist
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")


def test_missing_result_file_fails(empty_bench):
    bench = modelbench.Bench()
    with pytest.raises(MeasureError, match="file not found"):
        modelbench.oscillator(bench, 16)


def test_garbled_result_file_fails(tmp_path, empty_bench):
    (tmp_path / "freq16.txt").write_text(" time clk iin\n 0 0 1e-8\n 1e-6 high 1e-8\n")
    with pytest.raises(MeasureError, match="line 3 holds a value that is not a number"):
        modelbench.oscillator(modelbench.Bench(), 16)


def test_unset_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_DIR is not set"):
        modelbench.Bench()


def test_point_runs_at_its_own_temperature(tmp_path, empty_bench):
    point = modelbench.Bench().point(1.98, 70)
    deck = "v1 a 0 {vdd}\nr1 a 0 1k\n.control\n{setting}op\nlet level_v = v(a)\nprint level_v\n.endc\n.end\n"

    # The point's supply and temperature reach the deck
    assert point.run("probe", "probe", deck.replace("{setting}", "")) == {"level_v": pytest.approx(1.98)}
    assert (tmp_path / "point_1.98V_70C" / "probe.log").is_file()

    # A deck that ran at another temperature fails
    with pytest.raises(MeasureError, match=r"ran at \[27.0\] C, not at 70 C"):
        point.run("probe", "probe", deck.replace("{setting}", "set temp = 27\n"))


def test_overdrive_follows_the_code_between_its_ends(known):
    # V_od 60 mV at 16 nA and code 32, 0.8 of that on code 0's ramp and 1.2 on code 63's
    steep = dataclasses.replace(known, vodratio0=0.8, vodratio63=1.2)
    assert model.overdrive_ratio(steep, 16) == pytest.approx(0.9)
    assert model.overdrive_ratio(steep, 63) == pytest.approx(1.2)
    expected = 0.712e-12 * 0.8 * 0.060 / 16e-9
    assert model.comparator_time(steep, 16e-9, 0) == pytest.approx(expected, rel=1e-9)
    assert model.comparator_time(steep, 16e-9) == model.comparator_time(known, 16e-9)


def test_overdrive_skips_a_pulse_left_by_the_operating_point():
    # vc from 350 to 650 mV in 30 us; rst starts half way up from the operating point, falls at 1 us and
    # rises again when vc is 40 mV past a 500 mV trip
    t = np.linspace(0, 30e-6, 3001)
    vc = 0.35 + 0.3 * t / 30e-6
    rst = np.where(t < 1e-6, 0.7, 0.0) + np.where(vc > 0.54, 1.8, 0.0)
    waves = {"time": t, "vc": vc, "rst": rst}
    assert modelbench.overdrive(waves, 1.8, 0.5) == pytest.approx(0.040, abs=2e-4)


def test_overdrive_fails_when_rst_stays_high():
    t = np.linspace(0, 30e-6, 3001)
    waves = {"time": t, "vc": 0.35 + 0.3 * t / 30e-6, "rst": np.full(t.size, 1.8)}
    with pytest.raises(MeasureError, match="still high"):
        modelbench.overdrive(waves, 1.8, 0.5)
