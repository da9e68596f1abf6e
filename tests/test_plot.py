# Plot tests

from pathlib import Path

import matplotlib  # noqa: F401  the plot extra must be installed
import pytest

from cases import signals
from gtosc import MeasureError, plot

CASES = Path(__file__).resolve().parent / "cases"
T16 = 1 / 30e3
T160 = 4e-6


def test_waves_plot_reports_run_figures(tmp_path):
    signals.write(tmp_path / "freq16.txt", signals.oscillator([T16] * 7, 1.8))
    signals.write(tmp_path / "freq160.txt", signals.oscillator([T160] * 7, 1.8, iin=160e-9))
    output = tmp_path / "waves.png"
    f16, f160, idd16 = plot.figure(tmp_path, 1.8, output)
    assert f16 == pytest.approx(30.0, rel=1e-6)
    assert f160 == pytest.approx(250.0, rel=1e-6)
    assert idd16 == pytest.approx(34.0, rel=1e-6)
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_waves_plot_needs_both_runs(tmp_path):
    signals.write(tmp_path / "freq16.txt", signals.oscillator([T16] * 7, 1.8))
    with pytest.raises(MeasureError, match="freq160.txt"):
        plot.figure(tmp_path, 1.8, tmp_path / "waves.png")


def test_curve_plot_reads_each_corner(tmp_path):
    frequencies = {"tt": 30e3, "fast_hot": 38e3}
    folders = []
    for corner, base in frequencies.items():
        folder = tmp_path / corner
        folder.mkdir()
        for label in plot.CURRENTS:
            period = 1 / (base * float(label) / 16)
            signals.write(folder / f"curve_{label}.txt", signals.clock(signals.edges_from(1e-6, [period] * 5)))
        folders.append(folder)
    found = plot.curve(folders, {"tt": 1.8, "fast_hot": 1.8}, tmp_path / "curve.png")
    assert found["tt"][0] == pytest.approx(30.0, rel=1e-6)
    assert found["fast_hot"][-1] == pytest.approx(380.0, rel=1e-6)
    assert (tmp_path / "curve.png").stat().st_size > 1000


def test_trim_plot_reads_model_and_points(tmp_path):
    corner = tmp_path / "tt"
    corner.mkdir()
    parameters = corner / "model_parameters.txt"
    parameters.write_text((CASES / "model_parameters.txt").read_text().split("\n\n")[0] + "\n")
    log = corner / "command.log"
    log.write_text("running code 0\nf_code0_khz = 40.5\nf_code63_khz = 24.25\nerror_pct = 0.1\n")
    found = plot.trim([parameters], [log], tmp_path / "trim.png")
    assert found == {"tt": {0: 40.5, 63: 24.25}}
    assert (tmp_path / "trim.png").stat().st_size > 1000


def test_trim_plot_needs_points(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("error_pct = 0.1\n")
    with pytest.raises(MeasureError, match="no f_codeN_khz"):
        plot.trim_points(log)
    with pytest.raises(MeasureError, match="not found"):
        plot.trim_points(tmp_path / "missing.log")
