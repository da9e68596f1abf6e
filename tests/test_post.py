# Bench post-processing tests

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cases import signals
from gtosc import post

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8
T16 = 1 / 30e3
T160 = 4e-6


def run(bench, folder, vdd="1.8", **environment):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=vdd)
    for key, value in environment.items():
        if value is None:
            env.pop(key, None)
        else:
            env[key] = value
    return subprocess.run(
        [sys.executable, "-m", "gtosc.post", bench], cwd=ROOT, env=env, capture_output=True, text=True, timeout=60
    )


@pytest.fixture
def call(monkeypatch, capsys):
    """Run post in this process, for the many garbled-input cases."""

    def call(bench, folder, vdd="1.8"):
        monkeypatch.setenv("SIGNOFF_DIR", str(folder))
        monkeypatch.setenv("SIGNOFF_VDD", vdd)
        returncode = post.main([bench])
        captured = capsys.readouterr()
        return subprocess.CompletedProcess([bench], returncode, captured.out, captured.err)

    return call


def figures(result):
    assert result.returncode == 0, result.stderr
    found = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            found[name] = float(value)
    return found


def fails(result, *reasons):
    assert result.returncode != 0
    assert " = " not in result.stdout
    for reason in reasons:
        assert reason in result.stderr


def write_freq(folder, low=None, high=None, low_periods=None, high_periods=None):
    signals.write(folder / "freq16.txt", signals.oscillator(low_periods or [T16] * 10, VDD, **(low or {})))
    signals.write(folder / "freq160.txt", signals.oscillator(high_periods or [T160] * 10, VDD, iin=160e-9, **(high or {})))


# freq bench


def test_freq_known_answers(tmp_path):
    resets = [0.05] * 6 + [0.011, 0.013, 0.017, 0.019, 0.05]
    write_freq(tmp_path, {"extra": 2e-9, "spike": 50e-15}, {"vc_reset": resets, "gaps": (25e-9, 15e-9)})
    result = run("freq", tmp_path)
    assert "reading freq16.txt" in result.stdout
    found = figures(result)
    assert found["f16_khz"] == pytest.approx(30.0, rel=1e-6)
    assert found["f160_khz"] == pytest.approx(250.0, rel=1e-6)
    assert found["ratio"] == pytest.approx(250.0 / 30.0, rel=1e-6)
    assert found["idd16_na"] == pytest.approx(32 + 2 + 1e9 * 50e-15 / T16, rel=1e-6)
    assert found["extra_charge_pct"] == pytest.approx(100 * (2e-9 * T16 + 50e-15) / (16e-9 * (T16 - 0.45e-6)), rel=1e-5)
    assert found["good_periods"] == 8
    assert found["vc_reset_mv"] == pytest.approx(15.0, rel=1e-6)
    assert found["gap_ns"] == pytest.approx(15.0, abs=0.01)
    assert found["repeat_pct"] == pytest.approx(0.0, abs=1e-4)


# Start-up periods, then eight settled ones whose last four differ in mean from all eight
LOW_WIDE = [50e-6, 40e-6] + [1e-6 * span for span in (33.0, 33.2, 33.1, 33.3, 33.5, 33.4, 33.6, 33.5)]
LOW_NARROW = [50e-6, 40e-6] + [1e-6 * span for span in (33.30, 33.32, 33.31, 33.33, 33.35, 33.34, 33.36, 33.35)]
HIGH_WIDE = [8e-6, 6e-6] + [1e-6 * span for span in (4.00, 4.04, 4.02, 4.06, 4.08, 4.04, 4.10, 4.06)]
HIGH_NARROW = [8e-6, 6e-6] + [1e-6 * span for span in (4.00, 4.02, 4.01, 4.03, 4.04, 4.02, 4.05, 4.03)]


def settled_repeat(spans):
    settled = np.array(spans[-8:])
    return 100 * (settled.max() - settled.min()) / settled.mean()


@pytest.mark.parametrize("low_periods, high_periods", [(LOW_WIDE, HIGH_NARROW), (LOW_NARROW, HIGH_WIDE)])
def test_freq_takes_last_eight_periods_and_worse_repeat(tmp_path, low_periods, high_periods):
    write_freq(tmp_path, {"extra": 2e-9, "spike": 50e-15}, {}, low_periods, high_periods)
    found = figures(run("freq", tmp_path))
    low, high = np.mean(low_periods[-8:]), np.mean(high_periods[-8:])
    assert found["f16_khz"] == pytest.approx(1e-3 / low, rel=1e-6)
    assert found["f160_khz"] == pytest.approx(1e-3 / high, rel=1e-6)
    assert found["ratio"] == pytest.approx(low / high, rel=1e-6)
    assert found["idd16_na"] == pytest.approx(32 + 2 + 1e9 * 50e-15 / low, rel=1e-6)
    assert found["extra_charge_pct"] == pytest.approx(100 * (2e-9 * low + 50e-15) / (16e-9 * (low - 0.45e-6)), rel=1e-5)
    repeat16, repeat160 = settled_repeat(low_periods), settled_repeat(high_periods)
    assert repeat16 != pytest.approx(repeat160, rel=0.1)
    assert found["repeat16_pct"] == pytest.approx(repeat16, rel=1e-6)
    assert found["repeat160_pct"] == pytest.approx(repeat160, rel=1e-6)
    assert found["repeat_pct"] == pytest.approx(max(repeat16, repeat160), rel=1e-6)
    assert found["good_periods"] == 8


@pytest.mark.parametrize("gap16, gap160, smaller", [(12e-9, 20e-9, 12.0), (20e-9, 9e-9, 9.0)])
def test_freq_gap_takes_smaller_run(tmp_path, gap16, gap160, smaller):
    write_freq(tmp_path, {"gaps": (gap16, 30e-9)}, {"gaps": (30e-9, gap160)})
    assert figures(run("freq", tmp_path))["gap_ns"] == pytest.approx(smaller, abs=0.01)


@pytest.mark.parametrize("low, high, count", [({"gap_at": {8: -3e-9}}, {}, 7), ({}, {"clk_high": {7: 0.8}, "weak_phase": {9: 0.7}}, 6)])
def test_freq_counts_good_periods_of_both_runs(tmp_path, low, high, count):
    write_freq(tmp_path, low, high)
    assert figures(run("freq", tmp_path))["good_periods"] == count


def test_freq_rejects_missing_file(tmp_path):
    write_freq(tmp_path)
    (tmp_path / "freq160.txt").unlink()
    fails(run("freq", tmp_path), "freq160.txt", "file not found")


def test_freq_rejects_missing_column(tmp_path, call):
    write_freq(tmp_path)
    columns = signals.oscillator([T16] * 10, VDD)
    del columns["trip"]
    signals.write(tmp_path / "freq16.txt", columns)
    fails(call("freq", tmp_path), "freq16.txt", "missing column trip")


def test_freq_rejects_nan(tmp_path, call):
    write_freq(tmp_path)
    columns = signals.oscillator([T160] * 10, VDD, iin=160e-9)
    columns["vc"][100] = np.nan
    signals.write(tmp_path / "freq160.txt", columns)
    fails(call("freq", tmp_path), "freq160.txt", "vc = nan")


def test_freq_rejects_truncated_run(tmp_path, call):
    write_freq(tmp_path)
    signals.write(tmp_path / "freq160.txt", signals.oscillator([T160] * 4, VDD, iin=160e-9))
    fails(call("freq", tmp_path), "freq160.txt", "rising edges")


@pytest.mark.parametrize("name, periods", [("freq16.txt", [T16] * 7), ("freq160.txt", [T160] * 7)])
def test_freq_needs_eight_settled_periods(tmp_path, call, name, periods):
    write_freq(tmp_path)
    signals.write(tmp_path / name, signals.oscillator(periods, VDD, iin=16e-9 if name == "freq16.txt" else 160e-9))
    fails(call("freq", tmp_path), name, "7 whole periods and 8 are needed")


# Supply, temperature and mismatch benches


def test_supply_uses_each_file_supply(tmp_path):
    for label, level, frequency in (("162", 1.62, 29.5e3), ("180", 1.80, 30.0e3), ("198", 1.98, 30.3e3)):
        signals.write(tmp_path / f"supply_{label}.txt", signals.clock(signals.edges_from(1e-6, [1 / frequency] * 5), level))

    # Give SIGNOFF_VDD a level that the 1.62 V clk never reaches
    found = figures(run("supply", tmp_path, vdd="3.3"))
    assert found["f162_khz"] == pytest.approx(29.5, rel=1e-6)
    assert found["f180_khz"] == pytest.approx(30.0, rel=1e-6)
    assert found["f198_khz"] == pytest.approx(30.3, rel=1e-6)
    assert found["shift_pct"] == pytest.approx(100 * 0.8 / 30.0, rel=1e-5)


def test_temp_drift_over_smallest(tmp_path):
    for label, frequency in (("0", 31e3), ("27", 33e3), ("70", 27e3)):
        signals.write(tmp_path / f"temp_{label}.txt", signals.clock(signals.edges_from(1e-6, [1 / frequency] * 5)))
    found = figures(run("temp", tmp_path))
    assert [found["f0_khz"], found["f27_khz"], found["f70_khz"]] == pytest.approx([31.0, 33.0, 27.0], rel=1e-6)
    assert found["drift_pct"] == pytest.approx(100 * 6 / 27, rel=1e-5)


def test_temp_rejects_missing_file(tmp_path, call):
    signals.write(tmp_path / "temp_0.txt", signals.clock(signals.edges_from(1e-6, [T16] * 5)))
    fails(call("temp", tmp_path), "temp_27.txt", "file not found")


CURVE = {"16": 30e3, "25": 46e3, "40": 71e3, "63": 108e3, "100": 165e3, "160": 240e3}


def test_curve_reads_each_current(tmp_path):
    for label, frequency in CURVE.items():
        signals.write(tmp_path / f"curve_{label}.txt", signals.clock(signals.edges_from(1e-6, [1 / frequency] * 5)))
    found = figures(run("curve", tmp_path))
    for label, frequency in CURVE.items():
        assert found[f"f{label}_khz"] == pytest.approx(frequency / 1e3, rel=1e-6)
    assert found["curve_ratio"] == pytest.approx(8.0, rel=1e-6)


def test_curve_rejects_a_falling_step(tmp_path, call):
    for label, frequency in dict(CURVE, **{"63": 70e3}).items():
        signals.write(tmp_path / f"curve_{label}.txt", signals.clock(signals.edges_from(1e-6, [1 / frequency] * 5)))
    fails(call("curve", tmp_path), "does not rise")


def test_curve_rejects_missing_file(tmp_path, call):
    for label, frequency in CURVE.items():
        if label != "100":
            signals.write(tmp_path / f"curve_{label}.txt", signals.clock(signals.edges_from(1e-6, [1 / frequency] * 5)))
    fails(call("curve", tmp_path), "curve_100.txt", "file not found")


def test_mismatch_period_of_last_two(tmp_path):
    spans = [30e-6, 31e-6, 32e-6, 33e-6, 34e-6]
    signals.write(tmp_path / "mismatch.txt", signals.clock(signals.edges_from(1e-6, spans)))
    assert figures(run("mismatch", tmp_path))["period_us"] == pytest.approx(33.5, rel=1e-6)


def test_mismatch_needs_two_periods(tmp_path, call):
    signals.write(tmp_path / "mismatch.txt", signals.clock(signals.edges_from(1e-6, [33e-6])))
    fails(call("mismatch", tmp_path), "mismatch.txt", "1 whole periods and 2 are needed")


# Start-up bench


def expected_start(spans, index):
    edges = signals.edges_from(5e-6, spans)
    return (edges[index] - 2.1e-6) / spans[-1]


SLOW_START_16 = ([60e-6, 45e-6, 38e-6] + [T16] * 4, 3)
QUICK_START_16 = ([40e-6] + [T16] * 4, 1)
SLOW_START_160 = ([8e-6, 6e-6, 4.5e-6] + [4e-6] * 4, 3)
QUICK_START_160 = ([4e-6] * 6, 0)


@pytest.mark.parametrize("low, high", [(QUICK_START_16, SLOW_START_160), (SLOW_START_16, QUICK_START_160)])
def test_startup_takes_worse_run(tmp_path, low, high):
    signals.write(tmp_path / "startup16.txt", signals.startup(low[0]))
    signals.write(tmp_path / "startup160.txt", signals.startup(high[0]))
    signals.write(tmp_path / "startlate16.txt", signals.startup(SLOW_START_16[0]))
    found = figures(run("startup", tmp_path))
    assert found["start_late_periods"] == pytest.approx(expected_start(*SLOW_START_16), rel=1e-6)
    start16, start160 = expected_start(*low), expected_start(*high)
    assert start16 != pytest.approx(start160, rel=0.1)
    assert found["start16_periods"] == pytest.approx(start16, rel=1e-6)
    assert found["start160_periods"] == pytest.approx(start160, rel=1e-6)
    assert found["start_periods"] == pytest.approx(max(start16, start160), rel=1e-6)


def test_startup_needs_late_current_run(tmp_path, call):
    signals.write(tmp_path / "startup16.txt", signals.startup(QUICK_START_16[0]))
    signals.write(tmp_path / "startup160.txt", signals.startup(QUICK_START_160[0]))
    fails(call("startup", tmp_path), "startlate16.txt")


@pytest.mark.parametrize("start", [SLOW_START_16, QUICK_START_16])
def test_recover_counts_from_start(tmp_path, start):
    signals.write(tmp_path / "recover16.txt", signals.startup(start[0]))
    found = figures(run("recover", tmp_path))
    assert found["recover_periods"] == pytest.approx(expected_start(*start), rel=1e-6)


def test_recover_rejects_missing_file(tmp_path, call):
    fails(call("recover", tmp_path), "recover16.txt")


def test_startup_rejects_missing_supply_column(tmp_path, call):
    signals.write(tmp_path / "startup16.txt", signals.startup(QUICK_START_16[0]))
    signals.write(tmp_path / "startup160.txt", signals.clock(signals.edges_from(5e-6, QUICK_START_160[0])))
    fails(call("startup", tmp_path), "startup160.txt", "missing column supply")


# Edges bench


def write_edges(folder, high_periods=None, high_options=None, **options):
    signals.write(folder / "edges160.txt", signals.ramp_train(high_periods or [T160] * 20, VDD, first_edge=103e-6, **(high_options or {})))
    return signals.write(folder / "edges.txt", signals.ramp_train([10e-6] * 20, VDD, first_edge=63e-6, **options))


@pytest.mark.parametrize(
    "options, short_periods, short_pulses",
    [
        ({}, 0, 0),
        ({"doubles": {8: (1e-6, 0.1e-6)}}, 1, 1),
        ({"doubles": {8: (1.6e-6, 0.4e-6)}}, 1, 0),
        ({"widths": {10: 0.1e-6}}, 0, 1),
        ({"doubles": {6: (0.8e-6, 0.05e-6)}, "widths": {12: 0.1e-6, 14: 0.15e-6}}, 1, 3),
    ],
)
def test_edges_known_answers(tmp_path, options, short_periods, short_pulses):
    write_edges(tmp_path, **options)
    result = run("edges", tmp_path)
    assert "reading edges.txt" in result.stdout
    assert "reading edges160.txt" in result.stdout
    found = figures(result)
    assert found["short_periods"] == short_periods
    assert found["short_pulses"] == short_pulses
    assert found["spurious"] == short_periods + short_pulses
    assert found["median_period_us"] == pytest.approx(10.0, rel=1e-6)
    assert found["ramp_repeat_pct"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize(
    "high_options, short_periods, short_pulses",
    [
        ({"doubles": {5: (0.8e-6, 0.1e-6)}}, 1, 1),
        ({"widths": {3: 0.1e-6, 9: 0.2e-6}}, 0, 2),
    ],
)
def test_edges_counts_both_runs(tmp_path, high_options, short_periods, short_pulses):
    write_edges(tmp_path, high_options=high_options, widths={10: 0.1e-6})
    found = figures(run("edges", tmp_path))
    assert found["short_periods"] == short_periods
    assert found["short_pulses"] == short_pulses + 1
    assert found["spurious"] == short_periods + short_pulses + 1


def test_edges_repeat_takes_last_eight_periods_at_160na(tmp_path):
    # A slow period early in the run is outside the last eight and is not counted
    periods = [T160] * 20
    periods[3] = 1.01 * T160
    periods[14] = 1.001 * T160
    write_edges(tmp_path, high_periods=periods)
    found = figures(run("edges", tmp_path))
    last = periods[-8:]
    assert found["ramp_repeat_pct"] == pytest.approx(100 * (max(last) - min(last)) / np.mean(last), rel=1e-4)
    assert found["ramp_repeat_pct"] == pytest.approx(0.09999, rel=1e-3)
    assert found["spurious"] == 0


def test_edges_rejects_garbled_file(tmp_path, call):
    signals.garble(write_edges(tmp_path))
    fails(call("edges", tmp_path), "edges.txt", "holds 2 values for 3 columns")
    write_edges(tmp_path)
    signals.garble(tmp_path / "edges160.txt")
    fails(call("edges", tmp_path), "edges160.txt", "holds 2 values for 3 columns")


def test_edges_rejects_short_run(tmp_path, call):
    write_edges(tmp_path)
    signals.write(tmp_path / "edges.txt", signals.ramp_train([10e-6] * 19, VDD, first_edge=63e-6))
    fails(call("edges", tmp_path), "edges.txt", "15 whole periods after the supply ramp and 16 are needed")
    write_edges(tmp_path, high_periods=[T160] * 15)
    fails(call("edges", tmp_path), "edges160.txt", "15 whole periods after the supply ramp and 16 are needed")


def test_edges_rejects_missing_file_or_column(tmp_path, call):
    fails(call("edges", tmp_path), "edges.txt", "file not found")
    write_edges(tmp_path)
    (tmp_path / "edges160.txt").unlink()
    fails(call("edges", tmp_path), "edges160.txt", "file not found")
    signals.write(tmp_path / "edges160.txt", signals.clock(signals.edges_from(1e-6, [T160] * 20)))
    fails(call("edges", tmp_path), "edges160.txt", "missing column supply")


# Step bench

T_UP = 100e-6
T_DOWN = 142e-6
BEFORE = list(signals.edges_from(1e-6, [32e-6] * 3))
SLOW_UP = (list(signals.edges_from(110e-6, [6e-6, 4.3e-6] + [4e-6] * 5)), 120.3e-6, 4e-6)
QUICK_UP = (list(signals.edges_from(104e-6, [4e-6] * 8)), 104e-6, 4e-6)
QUICK_DOWN = (list(signals.edges_from(160e-6, [30e-6] + [33e-6] * 4)), 190e-6, 33e-6)
SLOW_DOWN = (list(signals.edges_from(160e-6, [15e-6, 25e-6] + [33e-6] * 4)), 200e-6, 33e-6)


def write_step(folder, up, down, low=16e-9, high=160e-9, times=f"t_up = {T_UP:e}\nt_down = {T_DOWN:e}\n"):
    edges = np.array(BEFORE + up[0] + down[0])
    signals.write(folder / "step.txt", signals.step(edges, T_UP, T_DOWN, VDD, low, high))
    (folder / "step_times.txt").write_text(times)


@pytest.mark.parametrize("up, down", [(SLOW_UP, QUICK_DOWN), (QUICK_UP, SLOW_DOWN)])
def test_step_takes_worse_direction(tmp_path, up, down):
    write_step(tmp_path, up, down)
    found = figures(run("step", tmp_path))
    settle_up = (up[1] - T_UP) / up[2]
    settle_down = (down[1] - T_DOWN) / down[2]
    assert settle_up != pytest.approx(settle_down, rel=0.1)
    assert found["settle_up_periods"] == pytest.approx(settle_up, rel=1e-6)
    assert found["settle_down_periods"] == pytest.approx(settle_down, rel=1e-6)
    assert found["settle_periods"] == pytest.approx(max(settle_up, settle_down), rel=1e-6)


@pytest.mark.parametrize(
    "times, reason",
    [
        (None, "file not found"),
        (f"t_up = {T_UP:e}\n", "missing time t_down"),
        (f"t_up = {T_UP:e}\nt_down = soon\n", "line 2 holds no number"),
        (f"t_up = {T_DOWN:e}\nt_down = {T_UP:e}\n", "t_up is not before t_down"),
        (f"t_up = {T_UP:e}\nt_down = 1.0\n", "do not lie inside the run"),
        (f"t_step = {T_UP:e}\n", "line 1 names an unknown time 't_step'"),
    ],
)
def test_step_rejects_bad_step_times(tmp_path, call, times, reason):
    write_step(tmp_path, SLOW_UP, QUICK_DOWN)
    if times is None:
        (tmp_path / "step_times.txt").unlink()
    else:
        (tmp_path / "step_times.txt").write_text(times)
    fails(call("step", tmp_path), "step_times.txt" if "inside" not in reason else "step.txt", reason)


def test_step_rejects_current_stepping_the_wrong_way(tmp_path, call):
    write_step(tmp_path, SLOW_UP, QUICK_DOWN, low=160e-9, high=16e-9)
    fails(call("step", tmp_path), "iin is not higher")


# Command line and environment


def test_rejects_unset_signoff_dir(tmp_path):
    write_freq(tmp_path)
    fails(run("freq", tmp_path, SIGNOFF_DIR=None), "SIGNOFF_DIR is not set")


def test_rejects_missing_signoff_dir(tmp_path):
    fails(run("freq", tmp_path / "absent"), "SIGNOFF_DIR", "is not a folder")


def test_rejects_unset_signoff_vdd(tmp_path):
    write_freq(tmp_path)
    fails(run("freq", tmp_path, SIGNOFF_VDD=None), "SIGNOFF_VDD is not set")


@pytest.mark.parametrize("vdd, reason", [("high", "is not a number"), ("-1.8", "not a positive"), ("nan", "not a positive")])
def test_rejects_bad_signoff_vdd(tmp_path, call, vdd, reason):
    write_freq(tmp_path)
    fails(call("freq", tmp_path, vdd), reason)


def test_rejects_unknown_bench(tmp_path):
    result = run("nobench", tmp_path)
    assert result.returncode == 2
    assert "usage" in result.stderr


# trimdnl bench


def write_trimdnl(folder, units, order=range(64)):
    # C on vc as 700 fF and the units on at each code, in the deck's 'code capacitance' lines
    lines = [f"{code} {1e-15 * (700 + 10 * units(code)):.6E}" for code in order]
    (folder / "trimdnl.txt").write_text("\n".join(lines) + "\n")


def test_trimdnl_even_bank_has_unit_steps(tmp_path, call):
    write_trimdnl(tmp_path, lambda code: code)
    found = figures(call("trimdnl", tmp_path))
    print(found)
    assert found["cunit_ff"] == pytest.approx(10.0, rel=1e-6)
    assert found["step_min"] == pytest.approx(1.0, rel=1e-6)
    assert found["step_max"] == pytest.approx(1.0, rel=1e-6)
    assert found["dnl_max"] == pytest.approx(0.0, abs=1e-6)


def test_trimdnl_swapped_bits_show_in_the_steps(tmp_path, call):
    # Bits 0 and 1 swapped: code 1 turns on two units and code 2 one
    def units(code):
        low, high = code & 1, (code >> 1) & 1
        return code - low - 2 * high + 2 * low + high

    write_trimdnl(tmp_path, units, order=reversed(range(64)))
    found = figures(call("trimdnl", tmp_path))
    print(found)
    assert found["step_max"] == pytest.approx(2.0, rel=1e-6)
    assert found["step_min"] == pytest.approx(-1.0, rel=1e-6)
    assert found["dnl_max"] == pytest.approx(2.0, rel=1e-6)


@pytest.mark.parametrize(
    "text, reason",
    [
        (None, "not found"),
        ("0 1e-12\n1 abc\n", "line 2"),
        ("0 1e-12 5\n", "line 1"),
        ("\n".join(f"{code} 1e-12" for code in range(63)), "must be 0 to 63"),
        ("\n".join(f"{min(code, 62)} {1e-12 + code * 1e-14}" for code in range(64)), "must be 0 to 63"),
        ("\n".join(f"{code} {2e-12 - code * 1e-14}" for code in range(64)), "does not exceed"),
    ],
)
def test_trimdnl_rejects_missing_or_garbled_table(tmp_path, call, text, reason):
    if text is not None:
        (tmp_path / "trimdnl.txt").write_text(text)
    fails(call("trimdnl", tmp_path), reason)
