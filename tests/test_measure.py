# Waveform measurement tests

import numpy as np
import pytest

from cases import signals
from gtosc import MeasureError, measure, wave

VDD = 1.8
T16 = 1 / 30e3
T160 = 4e-6


def steady(period=T16, count=7, **options):
    return signals.oscillator([period] * count, VDD, **options)


def good(waves, count=4):
    return measure.good_periods(waves["time"], waves["clk"], waves["phi1"], waves["phi2"], VDD, count)


# Waveform files


def test_read_returns_requested_columns(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" time  clk  idd\n 0.0 0.0 1e-9\n 1e-6 1.8 2e-9\n 1e-6 1.7 3e-9\n 2e-6 0.0 -0.00000000e+00\n")
    waves = wave.read(path, ["idd"])
    assert list(waves) == ["time", "idd"]
    assert waves["time"].tolist() == [0.0, 1e-6, 1e-6, 2e-6]
    assert waves["idd"].tolist() == [1e-9, 2e-9, 3e-9, 0.0]


def test_read_matches_generated_file(tmp_path):
    columns = steady(count=3)
    waves = wave.read(signals.write(tmp_path / "freq16.txt", columns), signals.FREQ_COLUMNS)
    for name in ("time",) + signals.FREQ_COLUMNS:
        assert np.allclose(waves[name], columns[name], rtol=1e-8, atol=1e-20)


@pytest.mark.parametrize(
    "text, reason",
    [
        (None, "file not found"),
        ("", "empty file"),
        ("\n\n", "empty file"),
        (" time clk\n", "no data"),
        (" time idd\n 0 1\n 1 2\n", "missing column clk"),
        (" clk time\n 0 1\n", "not 'time'"),
        (" time clk\n 0 0\n 1 nan\n 2 0\n", "line 3 has clk = nan"),
        (" time clk\n 0 0\n 1 inf\n", "line 3 has clk = inf"),
        (" time clk\n 0 0\n 1\n 2 0\n", "line 3 holds 1 values for 2 columns"),
        (" time clk\n 0 0\n 1 0 5\n", "line 3 holds 3 values for 2 columns"),
        (" time clk\n 0 0\n 1 high\n", "line 3 holds a value that is not a number"),
        (" time clk\n 0 0\n 2 1\n 1 0\n", "time goes backwards at line 4"),
        (" time clk clk\n 0 0 0\n", "appears more than once"),
    ],
)
def test_read_rejects_garbled_file(tmp_path, text, reason):
    path = tmp_path / "broken.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MeasureError, match="broken.txt") as caught:
        wave.read(path, ["clk"])
    assert reason in str(caught.value)


# Crossings and periods


def test_crossings_interpolate_rise_and_fall():
    t = [0.0, 1.0, 2.0, 3.0, 4.0]
    v = [0.0, 2.0, 2.0, 0.0, 0.0]
    assert measure.crossings(t, v, 0.5, "rise").tolist() == [0.25]
    assert measure.crossings(t, v, 0.5, "fall").tolist() == [2.75]


def test_crossings_handle_repeated_time_and_exact_level():
    assert measure.crossings([0.0, 1.0, 1.0, 2.0], [0.0, 0.0, 1.0, 1.0], 0.5, "rise").tolist() == [1.0]
    assert measure.crossings([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 2.0, 0.0], 1.0, "rise").tolist() == [1.0]


def test_crossings_reject_bad_input():
    with pytest.raises(MeasureError, match="edge"):
        measure.crossings([0.0, 1.0], [0.0, 1.0], 0.5, "up")
    with pytest.raises(MeasureError, match="NaN"):
        measure.crossings([0.0, 1.0], [0.0, np.nan], 0.5, "rise")
    with pytest.raises(MeasureError, match="backwards"):
        measure.crossings([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.5, "rise")
    with pytest.raises(MeasureError, match="points"):
        measure.crossings([0.0, 1.0, 2.0], [0.0, 1.0], 0.5, "rise")


def test_periods_follow_rising_edges():
    spans = [40e-6, 36e-6, 33e-6, 34e-6]
    waves = signals.clock(signals.edges_from(1e-6, spans), VDD)
    assert np.allclose(measure.periods(waves["time"], waves["clk"], VDD), spans, rtol=1e-7)


def test_frequency_uses_last_whole_periods():
    waves = signals.oscillator([50e-6, 40e-6] + [T16] * 4, VDD)
    assert measure.frequency_khz(waves["time"], waves["clk"], VDD) == pytest.approx(30.0, rel=1e-6)
    expected = 1e-3 / ((40e-6 + 4 * T16) / 5)
    assert measure.frequency_khz(waves["time"], waves["clk"], VDD, count=5) == pytest.approx(expected, rel=1e-6)


def test_frequency_at_160_na():
    waves = steady(T160, iin=160e-9)
    assert measure.frequency_khz(waves["time"], waves["clk"], VDD) == pytest.approx(250.0, rel=1e-6)


def test_frequency_needs_enough_periods():
    waves = steady(count=3)
    with pytest.raises(MeasureError, match="3 whole periods and 4 are needed"):
        measure.frequency_khz(waves["time"], waves["clk"], VDD)
    flat = np.zeros_like(waves["time"])
    with pytest.raises(MeasureError, match="0 rising edges"):
        measure.periods(waves["time"], flat, VDD)


def test_window_spans_last_periods():
    waves = signals.oscillator([50e-6, 40e-6, 35e-6, 34e-6, 33e-6], VDD)
    edges = signals.edges_from(1e-6, [50e-6, 40e-6, 35e-6, 34e-6, 33e-6])
    t0, t1 = measure.window(waves["time"], waves["clk"], VDD, 3)
    assert t0 == pytest.approx(edges[-4], abs=1e-12)
    assert t1 == pytest.approx(edges[-1], abs=1e-12)
    with pytest.raises(MeasureError, match="6 rising edges and 7 are needed"):
        measure.window(waves["time"], waves["clk"], VDD, 6)


# Currents and values


def test_average_current_interpolates_window_ends():
    t = [0.0, 1.0, 2.0]
    current = [0.0, 2e-9, 0.0]
    assert measure.average_current_na(t, current, 0.5, 1.5) == pytest.approx(1.5, rel=1e-12)
    assert measure.average_current_na(t, current, 0.0, 1.0) == pytest.approx(1.0, rel=1e-12)


def test_average_current_takes_step_side_inside_window():
    t = [0.0, 1.0, 1.0, 2.0, 2.0, 3.0]
    current = [0.0, 0.0, 4e-9, 4e-9, 0.0, 0.0]
    assert measure.average_current_na(t, current, 1.0, 2.0) == pytest.approx(4.0, rel=1e-12)


def test_average_current_over_whole_periods():
    waves = steady(extra=3e-9, spike=40e-15)
    t0, t1 = measure.window(waves["time"], waves["clk"], VDD, 4)
    expected = 1e9 * (2 * 16e-9 + 3e-9 + 40e-15 / T16)
    assert measure.average_current_na(waves["time"], waves["idd"], t0, t1) == pytest.approx(expected, rel=1e-6)


def test_average_current_rejects_bad_window():
    with pytest.raises(MeasureError, match="window"):
        measure.average_current_na([0.0, 1.0], [1e-9, 1e-9], 0.5, 1.5)
    with pytest.raises(MeasureError, match="window"):
        measure.average_current_na([0.0, 1.0], [1e-9, 1e-9], 0.8, 0.2)


def test_value_at_interpolates():
    assert measure.value_at([0.0, 1.0, 2.0], [0.0, 1.0, 3.0], 1.5) == pytest.approx(2.0)
    assert measure.value_at([0.0, 1.0, 2.0], [0.0, 1.0, 3.0], [0.5, 2.0]).tolist() == [0.5, 3.0]
    with pytest.raises(MeasureError, match="outside"):
        measure.value_at([0.0, 1.0], [0.0, 1.0], [0.5, 1.5])
    with pytest.raises(MeasureError, match="no times"):
        measure.value_at([0.0, 1.0], [0.0, 1.0], [])


# Good periods


def test_good_periods_all_good():
    assert good(steady()) == 4
    assert good(steady(T160, iin=160e-9)) == 4
    assert good(steady(count=12), count=8) == 8


def test_good_periods_judge_only_the_last_periods():
    assert good(steady(gap_at={1: -50e-9}, weak_phase={1: 0.5}, clk_high={1: 0.6})) == 4


def test_good_periods_ignore_which_phase_is_which():
    waves = steady()
    waves["phi1"], waves["phi2"] = waves["phi2"], waves["phi1"]
    assert good(waves) == 4


def test_good_periods_catch_overlap():
    assert good(steady(gap_at={4: -3e-9})) == 3
    assert good(steady(gap_at={4: -3e-9, 6: -3e-9})) == 2


def test_good_periods_charge_overlap_across_an_edge_to_both_periods():
    # A phase that rises 10 ns early starts 5 ns before the clk edge
    assert good(steady(gap_at={4: -10e-9})) == 2


def test_good_periods_catch_identical_phases():
    waves = steady()
    waves["phi2"] = waves["phi1"].copy()
    assert good(waves) == 0


def test_good_periods_catch_phase_stuck_at_mid_rail():
    waves = steady()
    waves["phi2"] = np.full_like(waves["phi2"], 0.45 * VDD)
    assert good(waves) == 0


def test_good_periods_catch_weak_phase():
    assert good(steady(weak_phase={5: 0.8})) == 3
    assert good(steady(weak_phase={5: 0.92})) == 4


def test_good_periods_catch_phase_off_rail_at_midpoint():
    middle = 1e-6 + 5.5 * T16
    for phase, level in (("phi2", 0.7), ("phi1", 0.3)):
        waves = steady()
        near = np.abs(waves["time"] - middle) < 0.1 * T16
        waves[phase][near] = level * VDD
        assert good(waves) == 3


def test_good_periods_catch_missed_toggle():
    # Period 5 repeats period 4's phase, and period 6 alternates again
    sequence = ["phi1", "phi2", "phi1", "phi2", "phi1", "phi1", "phi2", "phi1"]
    assert good(steady(sequence=sequence)) == 3


def test_good_periods_compare_first_period_with_the_one_before():
    sequence = ["phi1", "phi2", "phi1", "phi1", "phi2", "phi1", "phi2", "phi1"]
    assert good(steady(sequence=sequence)) == 3


def test_good_periods_catch_clk_short_of_a_rail():
    assert good(steady(clk_high={4: 0.85})) == 3
    assert good(steady(clk_low={6: 0.15})) == 3
    assert good(steady(clk_high={4: 0.91}, clk_low={6: 0.09})) == 4


def test_good_periods_need_the_period_before():
    assert good(steady(count=5)) == 4
    waves = steady(count=4)
    with pytest.raises(MeasureError, match="5 rising edges and 6 are needed"):
        good(waves)


def test_good_periods_reject_truncated_waveform():
    waves = steady()
    keep = waves["time"] < 3.5 * T16
    with pytest.raises(MeasureError, match="rising edges"):
        good({name: column[keep] for name, column in waves.items()})


# Phase gap


def gap(waves, count=4):
    t0, t1 = measure.window(waves["time"], waves["clk"], VDD, count)
    return measure.gap_ns(waves["time"], waves["phi1"], waves["phi2"], VDD, t0, t1)


def test_gap_takes_smaller_kind_in_both_orders():
    assert gap(steady(gaps=(20e-9, 35e-9))) == pytest.approx(20.0, abs=0.01)
    assert gap(steady(gaps=(35e-9, 20e-9))) == pytest.approx(20.0, abs=0.01)


def test_gap_takes_smallest_in_window_only():
    assert gap(steady(gap_at={5: 12e-9})) == pytest.approx(12.0, abs=0.01)
    assert gap(steady(gap_at={1: 12e-9})) == pytest.approx(20.0, abs=0.01)


def test_gap_is_negative_on_overlap():
    assert gap(steady(gap_at={4: -10e-9})) == pytest.approx(-10.0, abs=0.01)
    assert gap(steady(gap_at={5: -7e-9})) == pytest.approx(-7.0, abs=0.01)


def test_gap_needs_both_kinds():
    with pytest.raises(MeasureError, match="no phi. fall"):
        gap(steady(), count=1)
    waves = steady()
    waves["phi2"] = np.zeros_like(waves["phi2"])
    with pytest.raises(MeasureError, match="no phi1 fall followed by a phi2 rise"):
        gap(waves)


# Charge per cycle


def extra(waves, count=4):
    return measure.extra_charge_pct(
        waves["time"], waves["idd"], waves["iin"], waves["clk"], waves["rst"], waves["trip"], VDD, count
    )


def expected_extra(period, iin, extra_current, spike, pulse=0.4e-6, lead=50e-9):
    return 100 * (extra_current * period + spike) / (iin * (period - pulse - lead))


def test_extra_charge_known_answer():
    waves = steady(extra=2e-9, spike=50e-15)
    assert extra(waves) == pytest.approx(expected_extra(T16, 16e-9, 2e-9, 50e-15), rel=1e-5)
    waves = steady(T160, iin=160e-9, extra=5e-9, spike=20e-15)
    assert extra(waves) == pytest.approx(expected_extra(T160, 160e-9, 5e-9, 20e-15), rel=1e-5)


def test_extra_charge_uses_ramp_from_rst_fall_to_trip_rise():
    waves = steady(extra=2e-9, pulse=1.5e-6, lead=400e-9)
    assert extra(waves) == pytest.approx(expected_extra(T16, 16e-9, 2e-9, 0.0, 1.5e-6, 400e-9), rel=1e-5)


def test_extra_charge_rejects_negative_iin():
    waves = steady()
    waves["iin"] = -waves["iin"]
    with pytest.raises(MeasureError, match="iin is not a positive current"):
        extra(waves)


def test_extra_charge_needs_ramps():
    waves = steady()
    waves["trip"] = np.where(waves["time"] > 4 * T16, 0.0, waves["trip"])
    with pytest.raises(MeasureError, match="trip does not rise"):
        extra(waves)
    waves = steady()
    waves["rst"] = np.full_like(waves["rst"], VDD)
    with pytest.raises(MeasureError, match="rst does not fall"):
        extra(waves)


# Start-up and settling


def start(waves, **options):
    return measure.start_periods(waves["time"], waves["clk"], waves["supply"], VDD, **options)


def test_start_periods_known_answer():
    spans = [8e-6, 6e-6, 4.5e-6, 4.15e-6, 4e-6, 4e-6, 4e-6, 4e-6]
    edges = signals.edges_from(5e-6, spans)
    ramp_start = 2e-6 + 10e-6 / 100
    assert start(signals.startup(spans)) == pytest.approx((edges[3] - ramp_start) / 4e-6, rel=1e-6)
    assert start(signals.startup(spans), tolerance=0.2) == pytest.approx((edges[2] - ramp_start) / 4e-6, rel=1e-6)


def test_start_periods_wait_for_every_later_period():
    spans = [4e-6, 4e-6, 5e-6, 4e-6, 4e-6, 4e-6]
    edges = signals.edges_from(5e-6, spans)
    assert start(signals.startup(spans)) == pytest.approx((edges[3] - 2.1e-6) / 4e-6, rel=1e-6)


def test_start_periods_reject_unsettled_or_short_run():
    with pytest.raises(MeasureError, match="3 whole periods and 4 are needed"):
        start(signals.startup([6e-6, 4e-6, 4e-6]))
    with pytest.raises(MeasureError, match="not settled"):
        start(signals.startup([4e-6, 4e-6, 4e-6, 4e-6, 5e-6]))


def test_start_periods_need_the_ramp():
    waves = signals.startup([4e-6] * 5)
    waves["supply"] = np.full_like(waves["supply"], VDD)
    with pytest.raises(MeasureError, match="already above"):
        start(waves)
    waves["supply"] = np.zeros_like(waves["supply"])
    with pytest.raises(MeasureError, match="never rises"):
        start(waves)


def test_settle_periods_known_answer():
    edges = np.concatenate((signals.edges_from(1e-6, [32e-6] * 2), signals.edges_from(80e-6, [8e-6, 4.3e-6] + [4e-6] * 4)))
    waves = signals.clock(edges, VDD)
    t_step = 70e-6
    settled = measure.settle_periods(waves["time"], waves["clk"], VDD, t_step)
    assert settled == pytest.approx((edges[5] - t_step) / 4e-6, rel=1e-6)
    settled = measure.settle_periods(waves["time"], waves["clk"], VDD, t_step, tolerance=0.1)
    assert settled == pytest.approx((edges[4] - t_step) / 4e-6, rel=1e-6)


def test_settle_periods_reject_step_outside_run():
    waves = signals.clock(signals.edges_from(1e-6, [4e-6] * 6), VDD)
    with pytest.raises(MeasureError, match="outside"):
        measure.settle_periods(waves["time"], waves["clk"], VDD, 1.0)
    with pytest.raises(MeasureError, match="periods and 4 are needed"):
        measure.settle_periods(waves["time"], waves["clk"], VDD, 14e-6)


# Spread and drift


def test_spread_and_drift():
    assert measure.spread_pct([29.5, 30.0, 31.0], 30.0) == pytest.approx(5.0)
    assert measure.spread_pct([31.0, 29.5, 30.0], 29.5) == pytest.approx(100 * 1.5 / 29.5)
    assert measure.drift_pct([33.0, 30.0, 27.0]) == pytest.approx(100 * 6 / 27)
    assert measure.drift_pct([27.0, 33.0]) == pytest.approx(100 * 6 / 27)


@pytest.mark.parametrize("values", [[30.0], [], [30.0, 0.0], [30.0, -29.0], [30.0, np.nan]])
def test_spread_and_drift_reject_bad_values(values):
    with pytest.raises(MeasureError):
        measure.spread_pct(values, 30.0)
    with pytest.raises(MeasureError):
        measure.drift_pct(values)


def test_spread_rejects_bad_reference():
    with pytest.raises(MeasureError, match="reference"):
        measure.spread_pct([30.0, 31.0], 0.0)


# Period repeat


def repeat(spans, count=8):
    waves = signals.clock(signals.edges_from(1e-6, spans), VDD)
    return measure.repeat_pct(waves["time"], waves["clk"], VDD, count)


def test_repeat_of_clean_train_is_zero():
    assert repeat([T16] * 10) == pytest.approx(0.0, abs=1e-6)
    assert repeat([T160] * 8) == pytest.approx(0.0, abs=1e-6)


def test_repeat_known_answer():
    spans = [40e-6, 10e-6, 10e-6, 10.03e-6, 9.99e-6, 10e-6, 10e-6, 10e-6, 10e-6]
    assert repeat(spans) == pytest.approx(100 * 0.04e-6 / (80.02e-6 / 8), rel=1e-6)
    assert repeat(list(reversed(spans[1:])) + [10e-6]) == pytest.approx(100 * 0.04e-6 / (80.02e-6 / 8), rel=1e-6)


def test_repeat_takes_only_the_last_periods():
    assert repeat([12e-6] + [10e-6] * 8) == pytest.approx(0.0, abs=1e-6)
    assert repeat([12e-6] + [10e-6] * 7) == pytest.approx(100 * 2e-6 / (82e-6 / 8), rel=1e-6)
    assert repeat([12e-6] + [10e-6] * 8, count=9) == pytest.approx(100 * 2e-6 / (92e-6 / 9), rel=1e-6)


def test_repeat_needs_enough_periods():
    with pytest.raises(MeasureError, match="7 whole periods and 8 are needed"):
        repeat([10e-6] * 7)
    with pytest.raises(MeasureError, match="count"):
        repeat([10e-6] * 8, count=0)


# Spurious edges

# The supply reaches 99% at 100 us, so edge 4 (103 us) is the first one counted and edge 20 the last
PERIOD = 10e-6


def train(count=20, period=PERIOD, **options):
    return signals.ramp_train([period] * count, VDD, first_edge=63e-6, **options)


def spurious(waves, count=16):
    return measure.spurious_edges(waves["time"], waves["clk"], waves["supply"], VDD, count)


def test_spurious_clean_train():
    short_periods, short_pulses, median = spurious(train())
    assert (short_periods, short_pulses) == (0, 0)
    assert median == pytest.approx(PERIOD, rel=1e-9)
    assert spurious(train(period=12e-6))[2] == pytest.approx(12e-6, rel=1e-9)


def test_spurious_count_double_pulse():
    assert spurious(train(doubles={8: (1e-6, 0.1e-6)})) == (1, 1, pytest.approx(PERIOD, rel=1e-9))
    assert spurious(train(doubles={8: (1.6e-6, 0.4e-6)}))[:2] == (1, 0)


def test_spurious_count_short_reset_pulse():
    assert spurious(train(widths={10: 0.1e-6}))[:2] == (0, 1)
    assert spurious(train(widths={10: 0.1e-6, 12: 0.2e-6}))[:2] == (0, 2)


def test_spurious_pulse_limit_is_half_the_median():
    assert spurious(train(widths={10: 0.24e-6}))[:2] == (0, 1)

    # A mean in place of the median would put the limit near 0.23 us and miss the 0.24 us pulse
    assert spurious(train(widths={10: 0.1e-6, 12: 0.24e-6}))[:2] == (0, 2)
    assert spurious(train(widths={10: 0.26e-6}))[:2] == (0, 0)


def test_spurious_period_limit_is_point_seven_of_the_median():
    spans = [PERIOD] * 20
    spans[9] = 6.9e-6
    assert spurious(signals.ramp_train(spans, VDD, first_edge=63e-6))[:2] == (1, 0)
    spans[9] = 7.1e-6
    assert spurious(signals.ramp_train(spans, VDD, first_edge=63e-6))[:2] == (0, 0)


def test_spurious_ignore_edges_during_the_ramp():
    assert spurious(train(doubles={1: (1e-6, 0.1e-6)}, widths={2: 0.1e-6}))[:2] == (0, 0)


def test_spurious_count_the_sixteen_periods_only():
    assert spurious(train(widths={19: 0.1e-6}))[:2] == (0, 1)
    assert spurious(train(widths={20: 0.1e-6}))[:2] == (0, 0)

    # A second pulse after edge 19 is the 17th edge, so its period counts and its pulse does not
    assert spurious(train(doubles={19: (1e-6, 0.1e-6)}))[:2] == (1, 0)


def test_spurious_need_sixteen_periods_after_the_ramp():
    assert spurious(train(count=20))[:2] == (0, 0)
    with pytest.raises(MeasureError, match="15 whole periods after the supply ramp and 16 are needed"):
        spurious(train(count=19))


def test_spurious_need_the_ramp():
    waves = train()
    waves["supply"] = 0.98 * waves["supply"]
    with pytest.raises(MeasureError, match="never reaches 99%"):
        spurious(waves)
    waves["supply"] = np.full_like(waves["supply"], VDD)
    with pytest.raises(MeasureError, match="already above"):
        spurious(waves)


def test_edges_file_garbled_fails_to_read(tmp_path):
    path = signals.garble(signals.write(tmp_path / "edges.txt", train()))
    with pytest.raises(MeasureError, match="edges.txt: line .* holds 2 values for 3 columns"):
        wave.read(path, ["clk", "supply"])
