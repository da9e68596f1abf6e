# Bench figures from waveform files

import os
import sys
from contextlib import contextmanager
from pathlib import Path

# Hold numpy's BLAS to one thread, because it starts one per core at import and post needs none
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

from gtosc import MeasureError, measure, model, read_assignments, read_text, wave  # noqa: E402

COUNT = 4
SETTLED_COUNT = 8
EDGES_COUNT = 16
FREQ_COLUMNS = ("clk", "phi1", "phi2", "rst", "trip", "vc", "idd", "iin")
SUPPLY_FILES = {"162": 1.62, "180": 1.80, "198": 1.98}
TEMPERATURES = ("0", "27", "70")
CURRENTS = ("16", "25", "40", "63", "100", "160")
TRIM_CODES = len(model.CODES)


@contextmanager
def _about(name):
    try:
        yield
    except MeasureError as error:
        raise MeasureError(f"{name}: {error}") from None


def _environment():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasureError(f"SIGNOFF_DIR {folder} is not a folder")
    text = os.environ.get("SIGNOFF_VDD")
    if not text:
        raise MeasureError("SIGNOFF_VDD is not set")
    try:
        vdd = float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD {text!r} is not a number") from None
    if not np.isfinite(vdd) or vdd <= 0:
        raise MeasureError(f"SIGNOFF_VDD {text!r} is not a positive voltage")
    return folder, vdd


def _load(folder, name, columns):
    print(f"reading {name}", flush=True)
    return wave.read(folder / name, columns)


def _frequency(folder, name, vdd):
    waves = _load(folder, name, ["clk"])
    with _about(name):
        return measure.frequency_khz(waves["time"], waves["clk"], vdd, COUNT)


def _phases(name, waves, vdd):
    with _about(name):
        t, clk, phi1, phi2 = waves["time"], waves["clk"], waves["phi1"], waves["phi2"]
        t0, t1 = measure.window(t, clk, vdd, COUNT)
        return measure.good_periods(t, clk, phi1, phi2, vdd, COUNT), measure.gap_ns(t, phi1, phi2, vdd, t0, t1)


def freq(folder, vdd):
    low = _load(folder, "freq16.txt", FREQ_COLUMNS)
    high = _load(folder, "freq160.txt", FREQ_COLUMNS)
    good16, gap16 = _phases("freq16.txt", low, vdd)
    good160, gap160 = _phases("freq160.txt", high, vdd)

    # Measure the 16 nA run
    with _about("freq16.txt"):
        t = low["time"]
        f16 = measure.frequency_khz(t, low["clk"], vdd, SETTLED_COUNT)
        repeat16 = measure.repeat_pct(t, low["clk"], vdd, SETTLED_COUNT)
        t0, t1 = measure.window(t, low["clk"], vdd, SETTLED_COUNT)
        idd16 = measure.average_current_na(t, low["idd"], t0, t1)
        extra = measure.extra_charge_pct(t, low["idd"], low["iin"], low["clk"], low["rst"], low["trip"], vdd, SETTLED_COUNT)

    # Measure the 160 nA run
    with _about("freq160.txt"):
        t = high["time"]
        f160 = measure.frequency_khz(t, high["clk"], vdd, SETTLED_COUNT)
        repeat160 = measure.repeat_pct(t, high["clk"], vdd, SETTLED_COUNT)
        t0, t1 = measure.window(t, high["clk"], vdd, COUNT)
        resets = measure.crossings(t, high["rst"], vdd / 2, "fall")
        resets = resets[(resets >= t0) & (resets <= t1)]
        if resets.size == 0:
            raise MeasureError(f"rst does not fall in the last {COUNT} periods")
        vc_reset = 1e3 * float(np.mean(measure.value_at(t, high["vc"], resets)))

    return [
        ("f16_khz", f16),
        ("f160_khz", f160),
        ("ratio", f160 / f16),
        ("idd16_na", idd16),
        ("extra_charge_pct", extra),
        ("good_periods", good16 + good160),
        ("vc_reset_mv", vc_reset),
        ("gap_ns", min(gap16, gap160)),
        ("repeat16_pct", repeat16),
        ("repeat160_pct", repeat160),
        ("repeat_pct", max(repeat16, repeat160)),
    ]


def supply(folder, vdd):
    figures = [(f"f{label}_khz", _frequency(folder, f"supply_{label}.txt", level)) for label, level in SUPPLY_FILES.items()]
    frequencies = [value for _, value in figures]
    figures.append(("shift_pct", measure.spread_pct(frequencies, frequencies[1])))
    return figures


def temp(folder, vdd):
    figures = [(f"f{label}_khz", _frequency(folder, f"temp_{label}.txt", vdd)) for label in TEMPERATURES]
    figures.append(("drift_pct", measure.drift_pct([value for _, value in figures])))
    return figures


def curve(folder, vdd):
    figures = [(f"f{label}_khz", _frequency(folder, f"curve_{label}.txt", vdd)) for label in CURRENTS]
    frequencies = [value for _, value in figures]
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise MeasureError("the frequency does not rise with every step of the control current")
    figures.append(("curve_ratio", frequencies[-1] / frequencies[0]))
    return figures


def mismatch(folder, vdd):
    waves = _load(folder, "mismatch.txt", ["clk"])
    with _about("mismatch.txt"):
        spans = measure.periods(waves["time"], waves["clk"], vdd)
        if spans.size < 2:
            raise MeasureError(f"clk has {spans.size} whole periods and 2 are needed")
        return [("period_us", 1e6 * float(spans[-2:].mean()))]


def startup(folder, vdd):
    figures = []
    for current in (16, 160):
        name = f"startup{current}.txt"
        waves = _load(folder, name, ["clk", "supply"])
        with _about(name):
            figures.append((f"start{current}_periods", measure.start_periods(waves["time"], waves["clk"], waves["supply"], vdd)))
    figures.append(("start_periods", max(value for _, value in figures)))

    # Count from the arrival of a late control current
    name = "startlate16.txt"
    waves = _load(folder, name, ["clk", "supply"])
    with _about(name):
        figures.append(("start_late_periods", measure.start_periods(waves["time"], waves["clk"], waves["supply"], vdd)))
    return figures


def recover(folder, vdd):
    name = "recover16.txt"
    waves = _load(folder, name, ["clk", "supply"])
    with _about(name):
        return [("recover_periods", measure.start_periods(waves["time"], waves["clk"], waves["supply"], vdd))]


def _spurious(folder, name, vdd):
    waves = _load(folder, name, ["clk", "supply"])
    with _about(name):
        return waves, measure.spurious_edges(waves["time"], waves["clk"], waves["supply"], vdd, EDGES_COUNT)


def edges(folder, vdd):
    _, (low_periods, low_pulses, median) = _spurious(folder, "edges.txt", vdd)
    high, (high_periods, high_pulses, _) = _spurious(folder, "edges160.txt", vdd)

    # Measure the repeat of the 160 nA run
    with _about("edges160.txt"):
        repeat = measure.repeat_pct(high["time"], high["clk"], vdd, SETTLED_COUNT)

    short_periods = low_periods + high_periods
    short_pulses = low_pulses + high_pulses
    return [
        ("spurious", short_periods + short_pulses),
        ("short_periods", short_periods),
        ("short_pulses", short_pulses),
        ("median_period_us", 1e6 * median),
        ("ramp_repeat_pct", repeat),
    ]


def _step_times(folder):
    name = "step_times.txt"
    print(f"reading {name}", flush=True)
    lines = [(number, line) for number, line in enumerate(read_text(folder / name).splitlines(), 1) if line.strip()]
    times = read_assignments(lines, name, "time", ("t_up", "t_down"))
    if not times["t_up"] < times["t_down"]:
        raise MeasureError(f"{name}: t_up is not before t_down")
    return times["t_up"], times["t_down"]


def _cut(waves, start, end):
    # Keep one point before the step, so an edge right at the step is not lost
    t = waves["time"]
    first = max(np.searchsorted(t, start, "right") - 1, 0)
    last = np.searchsorted(t, end, "right")
    return t[first:last], waves["clk"][first:last], waves["iin"][first:last]


def step(folder, vdd):
    t_up, t_down = _step_times(folder)
    waves = _load(folder, "step.txt", ["clk", "iin"])
    with _about("step.txt"):
        t = waves["time"]
        if not t[0] < t_up < t_down < t[-1]:
            raise MeasureError(f"steps at {t_up:.9g} and {t_down:.9g} s do not lie inside the run")
        up_t, up_clk, up_iin = _cut(waves, t_up, t_down)
        down_t, down_clk, down_iin = _cut(waves, t_down, t[-1])
        if not np.median(up_iin) > np.median(down_iin):
            raise MeasureError("iin is not higher between t_up and t_down than after t_down")
        up = measure.settle_periods(up_t, up_clk, vdd, t_up)
        down = measure.settle_periods(down_t, down_clk, vdd, t_down)
    return [("settle_up_periods", up), ("settle_down_periods", down), ("settle_periods", max(up, down))]


def trim_steps(codes, capacitances):
    """Each step of C between neighbouring codes over C_unit = (C(63) - C(0)) / 63, from code 0 up."""
    codes = np.asarray(codes)
    if codes.size != TRIM_CODES or np.any(np.sort(codes) != np.arange(TRIM_CODES)):
        raise MeasureError(f"the codes run {codes.size} times and must be 0 to {TRIM_CODES - 1}, each once")
    order = np.argsort(codes)
    values = np.asarray(capacitances, dtype=float)[order]
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasureError("a capacitance is not a positive number")
    unit = (values[-1] - values[0]) / (TRIM_CODES - 1)
    if not unit > 0:
        raise MeasureError(f"C at code {TRIM_CODES - 1} does not exceed C at code 0")
    return np.diff(values) / unit, unit


def trimdnl(folder, vdd):
    path = folder / "trimdnl.txt"
    print("reading trimdnl.txt", flush=True)
    rows = []
    for number, line in enumerate(read_text(path, "capacitance table").splitlines(), 1):
        fields = line.split()
        try:
            code, value = int(fields[0]), float(fields[1])
        except (IndexError, ValueError):
            raise MeasureError(f"{path}: line {number} is not 'code capacitance'") from None
        if len(fields) != 2:
            raise MeasureError(f"{path}: line {number} is not 'code capacitance'")
        rows.append((code, value))
    with _about("trimdnl.txt"):
        steps, unit = trim_steps([code for code, _ in rows], [value for _, value in rows])
    figures = [("cunit_ff", unit * 1e15), ("step_min", steps.min()), ("step_max", steps.max())]
    figures.append(("step_min_code", int(np.argmin(steps)) + 1))
    figures.append(("step_max_code", int(np.argmax(steps)) + 1))
    figures.append(("dnl_max", float(np.abs(steps - 1).max())))
    return figures


BENCHES = {
    "freq": freq,
    "supply": supply,
    "temp": temp,
    "mismatch": mismatch,
    "curve": curve,
    "startup": startup,
    "recover": recover,
    "step": step,
    "edges": edges,
    "trimdnl": trimdnl,
}


def _format(value):
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return f"{float(value):.7g}"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m gtosc.post {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    bench = argv[0]
    try:
        folder, vdd = _environment()
        figures = BENCHES[bench](folder, vdd)
    except MeasureError as error:
        print(f"gtosc.post {bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {_format(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
