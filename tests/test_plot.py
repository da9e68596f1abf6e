# Plot tests

import matplotlib  # noqa: F401  the plot extra must be installed
import pytest

from cases import signals
from gtosc import MeasureError, plot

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
