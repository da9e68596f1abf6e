# Jitter estimate tests

import math

import numpy as np
import pytest

from cases import spectra
from gtosc import MeasureError, check_log, jitter

WHITE = 1e-27


def flat(value=WHITE, **options):
    frequency = spectra.grid(**options)
    return frequency, np.full(frequency.size, value)


# Band integrals


def test_flat_density_integrates_to_its_area():
    frequency, density = flat()
    assert jitter.integrate(frequency, density, 10.0, 1e4) == pytest.approx(WHITE * (1e4 - 10.0), rel=1e-12)


def test_band_edges_between_points_are_interpolated():
    frequency, density = flat()
    assert jitter.integrate(frequency, density, 13.7, 2.2e5) == pytest.approx(WHITE * (2.2e5 - 13.7), rel=1e-12)


def test_white_noise_scales_with_bandwidth():
    frequency, density = flat()
    narrow = jitter.integrate(frequency, density, 1.0, 1e4)
    wide = jitter.integrate(frequency, density, 1.0, 1e5)
    assert wide / narrow == pytest.approx((1e5 - 1.0) / (1e4 - 1.0), rel=1e-12)


def test_one_over_f_gives_its_logarithm():
    frequency = spectra.grid(per_decade=20)
    density = WHITE * 1e3 / frequency
    assert jitter.integrate(frequency, density, 1.0, 1e6) == pytest.approx(WHITE * 1e3 * math.log(1e6), rel=2e-3)


@pytest.mark.parametrize("low, high", [(0.5, 1e3), (10.0, 2e8), (1e3, 1e3), (1e4, 1e3)])
def test_band_outside_spectrum_fails(low, high):
    frequency, density = flat()
    with pytest.raises(MeasureError, match="does not lie inside"):
        jitter.integrate(frequency, density, low, high)


# Window integral


@pytest.mark.parametrize("window", [2e-6, 38e-6])
def test_window_of_white_current_gives_half_s_t(window):
    frequency, density = flat(low=1e-3, high=1e10)
    variance = jitter.window_variance(frequency, density, window, low=1e-4 / window, high=1e4 / window)
    assert variance == pytest.approx(WHITE * window / 2, rel=1e-3)


def test_copy_jitter_of_white_current():
    frequency, density = flat(low=1e-3, high=1e10)
    window, current = 38e-6, 16e-9
    expected = math.sqrt(WHITE * window / 2) / current
    assert jitter.copy_jitter(frequency, density, current, window) == pytest.approx(expected, rel=2e-3)


def test_comparator_jitter_of_white_voltage():
    frequency, density = flat(value=1e-13)
    slope = 16e-9 / 1e-12
    assert jitter.comparator_jitter(frequency, density, 1e5, slope) == pytest.approx(math.sqrt(1e-13 * (1e5 - 1.0)) / slope)


def test_reset_jitter_is_kt_over_c_on_the_slope():
    capacitance, current = 1e-12, 16e-9
    expected = math.sqrt(1.380649e-23 * 300.0 * capacitance) / current
    assert jitter.reset_jitter(capacitance, current, 300.0 - 273.15) == pytest.approx(expected)


def test_total_is_root_sum_of_squares():
    assert jitter.total({"ichg": 3.0, "comparator": 4.0}) == pytest.approx(5.0)


@pytest.mark.parametrize(
    "frequency, density, reason",
    [
        ([1.0], [1.0], "at least two"),
        ([1.0, 2.0], [1.0], "1 points against 2"),
        ([1.0, 1.0], [1.0, 1.0], "positive and rising"),
        ([0.0, 1.0], [1.0, 1.0], "positive and rising"),
        ([1.0, 2.0], [1.0, 0.0], "must be positive"),
        ([1.0, 2.0], [1.0, np.nan], "NaN"),
    ],
)
def test_bad_spectrum_fails(frequency, density, reason):
    with pytest.raises(MeasureError, match=reason):
        jitter.integrate(frequency, density, 1.0, 2.0)


# Spectrum files


def noise_run(frequency):
    own = np.full(frequency.size, 3e-6)
    other = np.full(frequency.size, 4e-6)
    return {
        "frequency": frequency,
        "inoise_spectrum": np.full(frequency.size, 5e-7),
        "onoise.m.xdut.x0.msky130_fd_pr__nfet_01v8": own,
        "onoise.m.xdut.x0.msky130_fd_pr__nfet_01v8.id": own,
        "onoise.m.xmirror1.x0.msky130_fd_pr__pfet_01v8": other,
        "onoise.m.xmirror1.x0.msky130_fd_pr__pfet_01v8.1overf": other,
        "onoise_spectrum": np.hypot(own, other),
    }


def test_read_raw_returns_every_vector(tmp_path):
    vectors = noise_run(spectra.grid(high=1e3))
    found = jitter.read_raw(spectra.write_raw(tmp_path / "comparator.raw", vectors))
    assert list(found) == list(vectors)
    for name, values in vectors.items():
        assert np.allclose(found[name], values, rtol=1e-12)


def test_own_density_leaves_out_the_other_devices(tmp_path):
    vectors = jitter.read_raw(spectra.write_raw(tmp_path / "comparator.raw", noise_run(spectra.grid(high=1e3))))
    # gain 10 from the output's 5e-6 and the input's 5e-7, own device 3e-6 at the output
    assert np.allclose(jitter._own_density(vectors, "xdut"), (3e-6 / 10) ** 2)


def test_contributions_that_do_not_add_up_fail(tmp_path):
    vectors = noise_run(spectra.grid(high=1e3))
    vectors["onoise_spectrum"] = vectors["onoise_spectrum"] * 1.1
    with pytest.raises(MeasureError, match="do not add up"):
        jitter._own_density(vectors, "xdut")


GOOD = """Title: t
Flags: real
No. Variables: 2
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tonoise_spectrum\tvoltage-density
Values:
 0\t1.0
\t2e-14
 1\t10.0
\t1e-14
"""


@pytest.mark.parametrize(
    "text, reason",
    [
        (None, "file not found"),
        ("", "no 'Values:' section"),
        (GOOD.replace("Flags: real", "Flags: complex"), "not 'real'"),
        (GOOD.replace("No. Points: 2", "No. Points: 3"), "numbers where 3 points"),
        (GOOD.replace("No. Variables: 2", "No. Variables: 3"), "2 variable names for 3 variables"),
        (GOOD.replace("No. Points: 2\n", ""), "no readable variable and point counts"),
        (GOOD.replace("\t1e-14", "\tlow"), "not a number"),
        (GOOD.replace("\t1e-14", "\tnan"), "NaN or infinity"),
        (GOOD.replace(" 1\t10.0", " 5\t10.0"), "out of order"),
        (GOOD.rsplit("\n", 2)[0] + "\n", "numbers where 2 points"),
    ],
)
def test_read_raw_rejects_missing_or_garbled_file(tmp_path, text, reason):
    path = tmp_path / "ichg.raw"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MeasureError, match=reason):
        jitter.read_raw(path)


def test_good_file_reads(tmp_path):
    path = tmp_path / "ichg.raw"
    path.write_text(GOOD)
    found = jitter.read_raw(path)
    assert found["onoise_spectrum"].tolist() == [2e-14, 1e-14]


def test_estimate_fails_on_a_spectrum_without_its_vector():
    frequency = spectra.grid()
    broken = {"frequency": frequency}
    bias = {"trip_dc_v": 0.44, "capacitance_f": 1e-12, "ichg_a": 16e-9, "icmp_a": 7e-9, "ios_a": 7e-9}
    timing = {"period_s": 38e-6, "oneshot_s": 2.5e-6, "ramp_s": 35.5e-6, "trip_v": 0.5}
    names = ("comparator", "probe", "ichg", "icmp", "ios")
    with pytest.raises(MeasureError, match="no vector"):
        jitter.estimate({name: broken for name in names}, bias, timing, 27.0)


def test_estimate_fails_when_the_ramp_trips_below_the_dc_trip():
    bias = {"trip_dc_v": 0.52, "capacitance_f": 1e-12, "ichg_a": 16e-9, "icmp_a": 7e-9, "ios_a": 7e-9}
    timing = {"period_s": 38e-6, "oneshot_s": 2.5e-6, "ramp_s": 35.5e-6, "trip_v": 0.5}
    with pytest.raises(MeasureError, match="not above the DC trip"):
        jitter.estimate({}, bias, timing, 27.0)


# Netlist checks


NETLIST = """* cells
.subckt gt_mirror vdd iin ichg icmp ios
X0 ios iin vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=6
.ends gt_mirror
.subckt gt_oneshot vdd vss trip ios rst clk
XDELAY pulldown vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=60
.ends gt_oneshot
"""


def test_poly_resistor_outside_the_noise_cells_is_allowed(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    assert jitter.silent_resistors(path) == []


def test_poly_resistor_in_a_noise_cell_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST.replace("X0 ios", "XR ios iin vss sky130_fd_pr__res_high_po_0p35 l=10\nX0 ios"))
    header = tmp_path / "header.spice"
    header.write_text("* none\n")
    assert jitter.silent_resistors(netlist) == ["gt_mirror xr"]
    with pytest.raises(MeasureError, match="makes no noise"):
        jitter.run(tmp_path / "run", header, netlist, 1.8, 27.0)
    assert not (tmp_path / "run").exists()


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasureError, match="netlist not found"):
        jitter.silent_resistors(tmp_path / "cells.spice")


def test_log_with_a_problem_fails():
    check_log("Circuit: noise\nDoing analysis at TEMP = 27.000000\nlevel_v = 1.8\n", "noise.sp")
    with pytest.raises(MeasureError, match="deck noise.sp: Error: no such vector ichg_a"):
        check_log("Circuit: noise\nError: no such vector ichg_a\nlevel_v = 1.8\n", "noise.sp")
    with pytest.raises(MeasureError, match="deck timing.sp: doAnalyses: TRAN:  Timestep too small"):
        check_log("doAnalyses: TRAN:  Timestep too small\n", "timing.sp")
