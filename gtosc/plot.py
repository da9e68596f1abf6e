# Waveform plot of a freq run

import os
import re
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("MPLBACKEND", "Agg")

import numpy as np  # noqa: E402

from gtosc import MeasureError, measure, read_text, wave  # noqa: E402
from gtosc.post import CURRENTS  # noqa: E402

TRACES = (("vc", "vc"), ("trip", "trip"), ("rst", "rst"), ("clk", "clk"), ("phi1", "phi1"), ("phi2", "phi2"))


def _window(waves, vdd, periods):
    # Take the last whole periods of the run
    edges = measure.crossings(waves["time"], waves["clk"], vdd / 2, "rise")
    if edges.size < periods + 1:
        raise MeasureError(f"clk has {max(edges.size - 1, 0)} whole periods and {periods} are needed")
    start, end = edges[-periods - 1], edges[-1]
    span = end - start
    keep = (waves["time"] >= start - 0.05 * span) & (waves["time"] <= end + 0.05 * span)
    return {name: values[keep] for name, values in waves.items()}


def figure(folder, vdd, output, periods=2):
    """Plot the last `periods` periods at 16 and 160 nA and return the figures printed beside them."""
    import matplotlib.pyplot as plt

    folder = Path(folder)
    columns = [name for name, _ in TRACES] + ["idd"]
    runs = {}
    for current in (16, 160):
        name = f"freq{current}.txt"
        print(f"reading {name}", flush=True)
        runs[current] = wave.read(folder / name, columns)

    # Measure what the plot is labelled with
    f16 = measure.frequency_khz(runs[16]["time"], runs[16]["clk"], vdd, 4)
    f160 = measure.frequency_khz(runs[160]["time"], runs[160]["clk"], vdd, 4)
    t0, t1 = measure.window(runs[16]["time"], runs[16]["clk"], vdd, 4)
    idd16 = measure.average_current_na(runs[16]["time"], runs[16]["idd"], t0, t1)

    # Draw one column a current
    fig, axes = plt.subplots(len(TRACES), 2, sharex="col", figsize=(8, 6.5), dpi=80)
    for column, current in enumerate((16, 160)):
        shown = _window(runs[current], vdd, periods)
        scale = 1e6
        for row, (name, label) in enumerate(TRACES):
            axis = axes[row, column]
            axis.plot((shown["time"] - shown["time"][0]) * scale, shown[name], linewidth=0.8)
            axis.set_ylabel(f"{label} (V)", fontsize=8)
            axis.tick_params(labelsize=7)
            axis.grid(alpha=0.3)
        axes[-1, column].set_xlabel("time (us)", fontsize=8)
    axes[0, 0].set_title(f"16 nA: {f16:.2f} kHz, {idd16:.1f} nA from vdd", fontsize=9)
    axes[0, 1].set_title(f"160 nA: {f160:.1f} kHz", fontsize=9)
    fig.suptitle(f"gt_osc, leaf cells extracted, {folder.name}", fontsize=10)
    fig.tight_layout()
    fig.savefig(output)
    plt.close(fig)
    return f16, f160, idd16


def curve(folders, vdd, output, models=()):
    """Plot frequency against control current for each curve run folder and return the frequencies.

    Each model parameter file is drawn as a line, for the corner named by its folder.
    """
    import matplotlib.pyplot as plt
    from matplotlib.ticker import NullFormatter

    from gtosc import model

    fig, axis = plt.subplots(figsize=(5, 3.6), dpi=80)
    colours = {}
    for path in map(Path, models):
        print(f"reading {path}", flush=True)
        parameters = model.read(path)
        currents = np.geomspace(16, 160, 41)
        frequencies = [model.frequency(parameters, current * 1e-9) / 1e3 for current in currents]
        (line,) = axis.loglog(currents, frequencies, linewidth=1, linestyle="--", label=f"{path.parent.name}, model")
        colours[path.parent.name] = line.get_color()
    found = {}
    for folder in map(Path, folders):
        currents, frequencies = [], []
        for label in CURRENTS:
            name = f"curve_{label}.txt"
            print(f"reading {folder.name}/{name}", flush=True)
            waves = wave.read(folder / name, ["clk"])
            currents.append(float(label))
            frequencies.append(measure.frequency_khz(waves["time"], waves["clk"], vdd[folder.name], 4))
        found[folder.name] = frequencies
        axis.loglog(currents, frequencies, marker="o", markersize=3, linewidth=0, color=colours.get(folder.name), label=f"{folder.name}, transistors")

    # Mark the specified range at 16 nA
    axis.plot([16, 16], [20, 50], color="grey", linewidth=3, alpha=0.4)
    # Label the swept currents in plain numbers
    axis.set_xticks([float(label) for label in CURRENTS], CURRENTS)
    axis.set_yticks([20, 30, 50, 100, 200, 300], ["20", "30", "50", "100", "200", "300"])
    axis.xaxis.set_minor_formatter(NullFormatter())
    axis.yaxis.set_minor_formatter(NullFormatter())
    axis.tick_params(labelsize=8)
    axis.set_xlabel("control current (nA)", fontsize=9)
    axis.set_ylabel("frequency (kHz)", fontsize=9)
    axis.set_title("gt_osc, leaf cells extracted, frequency against control current", fontsize=9)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(output)
    plt.close(fig)
    return found


def across(supply_folders, temperature_folders, models, output):
    """Plot f at 16 nA against temperature and supply: each model as a line, each supply or temp run as points."""
    import matplotlib.pyplot as plt

    from gtosc import model, post

    fig, (hot, high) = plt.subplots(1, 2, figsize=(7, 3.8), dpi=80, sharey=True)
    colours = {}
    for path in map(Path, models):
        print(f"reading {path}", flush=True)
        found = model.read(path)
        corner = path.parent.name
        vdd = found.corner.vdd_v

        # Model at the bench sink's 16 nA, which moves a little with the supply and temperature
        temperatures = np.linspace(0, 70, 36)
        frequencies = [model.sink_frequency(found, vdd, temp) / 1e3 for temp in temperatures]
        (line,) = hot.plot(temperatures, frequencies, linewidth=1, linestyle="--", label=f"{corner}, model")
        colours[corner] = line.get_color()
        supplies = np.linspace(1.62, 1.98, 19)
        frequencies = [model.sink_frequency(found, level, 27) / 1e3 for level in supplies]
        high.plot(supplies, frequencies, linewidth=1, linestyle="--", color=line.get_color(), label=f"{corner}, model")

    # Points of the temp and supply benches, measured as their post steps measure them
    for folder in map(Path, temperature_folders):
        print(f"reading {folder}", flush=True)
        figures = post.temp(folder, CORNER_VDD[folder.name])[:-1]
        hot.plot([float(label) for label in post.TEMPERATURES], [value for _, value in figures], marker="o", markersize=3, linewidth=0, color=colours.get(folder.name), label=f"{folder.name}, transistors")
    for folder in map(Path, supply_folders):
        print(f"reading {folder}", flush=True)
        corner = folder.name.removesuffix("_temp_27")
        figures = post.supply(folder, CORNER_VDD[corner])[:-1]
        high.plot(list(post.SUPPLY_FILES.values()), [value for _, value in figures], marker="o", markersize=3, linewidth=0, color=colours.get(corner), label=f"{corner}, transistors")

    # Label the axes
    hot.set_xlabel("temperature (C), corner supply", fontsize=9)
    high.set_xlabel("supply (V), 27 C", fontsize=9)
    hot.set_ylabel("frequency at 16 nA (kHz)", fontsize=9)
    for axis in (hot, high):
        axis.tick_params(labelsize=8)
        axis.grid(alpha=0.3)
    handles, labels = hot.get_legend_handles_labels()
    fig.legend(handles, labels, loc="lower center", ncol=3, fontsize=7)
    fig.suptitle("gt_osc, leaf cells extracted, frequency against temperature and supply", fontsize=9)
    fig.tight_layout(rect=(0, 0.14, 1, 1))
    fig.savefig(output)
    plt.close(fig)


CORNER_VDD = {"tt": 1.8, "slow_cold": 1.62, "fast_hot": 1.98}
TRIM_POINT = re.compile(r"^f_code(\d+)_khz = (\S+)\s*$", re.MULTILINE)


def trim_points(path):
    """Codes and frequencies in kHz that a trim run printed, by code."""
    path = Path(path)
    print(f"reading {path}", flush=True)
    points = {}
    for code, text in TRIM_POINT.findall(read_text(path, "trim run log")):
        try:
            points[int(code)] = float(text)
        except ValueError:
            raise MeasureError(f"{path}: f_code{code}_khz = {text} is not a number") from None
    if not points:
        raise MeasureError(f"{path}: no f_codeN_khz line")
    return dict(sorted(points.items()))


def trim(models, logs, output):
    """Plot f at 16 nA against the trim code: each model as a line, each trim run's codes as points."""
    import matplotlib.pyplot as plt

    from gtosc import model
    from gtosc import trim as trim_search

    fig, axis = plt.subplots(figsize=(5, 3.6), dpi=80)
    colours = {}
    for path in map(Path, models):
        print(f"reading {path}", flush=True)
        found = model.read(path)
        current = found.corner.si("i16_na")
        frequencies = [model.frequency(found, current, code=code) / 1e3 for code in model.CODES]
        (line,) = axis.plot(list(model.CODES), frequencies, linewidth=1, linestyle="--", label=f"{path.parent.name}, model")
        colours[path.parent.name] = line.get_color()
    found = {}
    for path in map(Path, logs):
        points = trim_points(path)
        found[path.parent.name] = points
        axis.plot(list(points), list(points.values()), marker="o", markersize=4, linewidth=0, color=colours.get(path.parent.name), label=f"{path.parent.name}, transistors")

    # Mark the target
    axis.axhline(trim_search.TARGET_HZ / 1e3, color="grey", linewidth=1, alpha=0.6)
    axis.set_xlim(0, 63)
    axis.set_xticks([0, 8, 16, 24, 32, 40, 48, 56, 63])
    axis.tick_params(labelsize=8)
    axis.set_xlabel("trim code", fontsize=9)
    axis.set_ylabel("frequency at 16 nA (kHz)", fontsize=9)
    axis.set_title("gt_osc, leaf cells extracted, frequency against trim code", fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(output)
    plt.close(fig)
    return found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 3 or argv[0] not in ("waves", "curve", "range", "trim") or (argv[0] == "waves" and len(argv) != 4):
        print("usage: python3 -m gtosc.plot waves RUN_FOLDER VDD OUTPUT.png", file=sys.stderr)
        print("       python3 -m gtosc.plot curve RUN_FOLDER... [MODEL_PARAMETERS.txt...] OUTPUT.png", file=sys.stderr)
        print("       python3 -m gtosc.plot range SUPPLY_OR_TEMP_FOLDER... MODEL_PARAMETERS.txt... OUTPUT.png", file=sys.stderr)
        print("       python3 -m gtosc.plot trim MODEL_PARAMETERS.txt... TRIM_RUN.log... OUTPUT.png", file=sys.stderr)
        return 2
    try:
        if argv[0] == "waves":
            folder, text, output = argv[1:]
            try:
                vdd = float(text)
            except ValueError:
                raise MeasureError(f"VDD {text!r} is not a number") from None
            f16, f160, idd16 = figure(folder, vdd, output)
            print(f"f16_khz = {f16:.3f}")
            print(f"f160_khz = {f160:.3f}")
            print(f"idd16_na = {idd16:.2f}")
        elif argv[0] == "range":
            inputs, output = argv[1:-1], argv[-1]
            models = [path for path in inputs if path.endswith(".txt")]
            supply = [path for path in inputs if (Path(path) / "supply_180.txt").is_file()]
            temperature = [path for path in inputs if (Path(path) / "temp_27.txt").is_file()]
            unknown = [path for path in inputs if path not in models + supply + temperature]
            if unknown:
                raise MeasureError(f"{unknown[0]} is neither a parameter file nor a supply or temp run folder")
            names = [Path(path).name.removesuffix("_temp_27") for path in supply + temperature] + [Path(path).parent.name for path in models]
            unknown = [name for name in names if name not in CORNER_VDD]
            if unknown:
                raise MeasureError(f"run folder {unknown[0]!r} is not named after a corner")
            across(supply, temperature, models, output)
        elif argv[0] == "trim":
            inputs, output = argv[1:-1], argv[-1]
            models = [path for path in inputs if path.endswith(".txt")]
            logs = [path for path in inputs if path.endswith(".log")]
            unknown = [path for path in inputs if path not in models + logs]
            if unknown:
                raise MeasureError(f"{unknown[0]} is neither a parameter file (.txt) nor a trim run log (.log)")
            unknown = [Path(path).parent.name for path in models + logs if Path(path).parent.name not in CORNER_VDD]
            if unknown:
                raise MeasureError(f"run folder {unknown[0]!r} is not named after a corner")
            trim(models, logs, output)
        else:
            inputs, output = argv[1:-1], argv[-1]
            models = [path for path in inputs if path.endswith(".txt")]
            folders = [path for path in inputs if not path.endswith(".txt")]
            unknown = [name for name in [Path(path).name for path in folders] + [Path(path).parent.name for path in models] if name not in CORNER_VDD]
            if unknown:
                raise MeasureError(f"run folder {unknown[0]!r} is not named after a corner")
            curve(folders, CORNER_VDD, output, models)
    except MeasureError as error:
        print(f"gtosc.plot: {error}", file=sys.stderr)
        return 1
    print(f"wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
