# Trim search

import argparse
import copy
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

# Hold numpy's BLAS to one thread, because it starts one per core at import and the bench needs none
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

from gtosc import MeasureError, measure, model, read_text  # noqa: E402
from gtosc.bench import ROOT, SPICEINIT, TRANSIENT, Bench  # noqa: E402

TARGET_HZ = 32768.0
LOWEST = model.CODES[0]
HIGHEST = model.CODES[-1]
RUN_LIMIT = 12
MIN_PERIODS = 3
JOBS = 4
SWEEP_FILE = "sweep.txt"
OSC_SUBCKT = re.compile(r"^\s*\.subckt\s+gt_osc(\s|$)", re.IGNORECASE | re.MULTILINE)
SETTING = re.compile(r"^#\s*(\w+)\s*=\s*(.*?)\s*$")

# From the .ic start the period is settled from the first one on. The first clk rise ends the first
# ramp, so 230 us holds 3 whole periods after it up to a period of 57 us, against 48 us for code 63
# at slow_cold. Once a code has run, later runs stop after 4.5 periods of their estimate.
STOP_US = 230
STOP_PERIODS = 4.5
STOP_MIN_US = 40
DECK = """
* supplies
vdd vdd 0 {vdd}
vbench vbench 0 1.8

* control current through the bench sink
iref vbench ref dc 16n
xsink iin_sink ref 0 gt_sink
viin iin iin_sink 0

* oscillator and its loads
xdut vdd 0 iin clk phi1 phi2 trim0 trim1 trim2 trim3 trim4 trim5 gt_osc
cclk clk 0 20f
cphi1 phi1 0 20f
cphi2 phi2 0 20f

* trim code
.param code=CODE
xcode vdd 0 trim0 trim1 trim2 trim3 trim4 trim5 gt_code code={code}

* start from a trip with vc empty
* Set trip high, because an operating point with trip free can settle at the balance point of the
* comparator's latch, where a transient without noise stays.
.ic v(xdut.vc)=0 v(xdut.trip)={vdd}

.save v(clk) i(viin)

.control
""" + TRANSIENT + """
* Cap the step at 2 ns, as in the freq bench, so the toggle cannot resolve to the wrong state.
tran 10n STOPu 0 2n
let iin = i(viin)
wrdata NAME.txt clk iin
.endc
.end
"""


class Trim:
    """The code closest to the target and what the search ran to find it."""

    def __init__(self, code, pair, runs, target=TARGET_HZ):
        self.code = code
        self.pair = pair
        self.runs = runs
        self.target = target

    @property
    def frequency(self):
        return self.runs[self.code]

    @property
    def error_pct(self):
        return 100 * (self.frequency - self.target) / self.target

    @property
    def step_pct(self):
        low, high = self.pair
        return 100 * (self.runs[low] - self.runs[high]) / self.frequency

    @property
    def spare_low(self):
        return self.code - LOWEST

    @property
    def spare_high(self):
        return HIGHEST - self.code

    def figures(self):
        """The report as (name, value) pairs, in Hz turned to kHz."""
        figures = [
            ("code", self.code),
            ("f_khz", self.frequency / 1e3),
            ("error_pct", abs(self.error_pct)),
            ("error_signed_pct", self.error_pct),
            ("step_pct", self.step_pct),
            ("spare_low", self.spare_low),
            ("spare_high", self.spare_high),
            ("spare_codes", min(self.spare_low, self.spare_high)),
            ("runs", len(self.runs)),
        ]
        figures += [(f"f_code{code}_khz", self.runs[code] / 1e3) for code in sorted(self.runs)]
        return figures


# Search


def check_code(code):
    if isinstance(code, bool) or not isinstance(code, int) or not LOWEST <= code <= HIGHEST:
        raise MeasureError(f"code {code!r} is not a whole number from {LOWEST} to {HIGHEST}")
    return code


def check_falling(table):
    """Raise a MeasureError naming the first pair of codes whose frequency does not fall as the code rises."""
    codes = sorted(table)
    for low, high in zip(codes, codes[1:]):
        if table[high] >= table[low]:
            raise MeasureError(
                f"frequency does not fall as the code rises: code {low} gives {table[low] / 1e3:.4f} kHz "
                f"and code {high} gives {table[high] / 1e3:.4f} kHz"
            )


def predict(low, high, runs, target):
    """The code between low and high where the straight line of period against code meets the target."""
    period_low, period_high = 1 / runs[low], 1 / runs[high]
    place = low + (1 / target - period_low) / (period_high - period_low) * (high - low)
    return min(max(round(place), low + 1), high - 1)


def progress(text):
    print(text, flush=True)


def search(source, target=TARGET_HZ, limit=RUN_LIMIT, report=progress):
    """Find the code whose frequency lies closest to the target.

    source gives the frequency in Hz of a code, as a callable or a mapping. The search runs the two
    ends, then the code that the period line predicts and its neighbour across the target, until two
    adjacent codes bracket the target. It fails past `limit` runs, and on any run where the frequency
    does not fall as the code rises.
    """
    if limit < 3:
        raise MeasureError(f"the run limit {limit} leaves no room past the two ends and a neighbour")
    lookup = source.__getitem__ if hasattr(source, "__getitem__") else source
    runs = {}

    def run(code):
        if code in runs:
            return runs[code]
        if len(runs) >= limit:
            raise MeasureError(f"no adjacent codes bracket {target / 1e3:.4f} kHz after {limit} runs ({sorted(runs)})")
        try:
            value = float(lookup(check_code(code)))
        except (KeyError, IndexError):
            raise MeasureError(f"code {code} has no frequency") from None
        if not math.isfinite(value) or value <= 0:
            raise MeasureError(f"code {code} gives {value} Hz")
        runs[code] = value
        report(f"code {code}: {value / 1e3:.4f} kHz")
        check_falling(runs)
        return value

    # Run the ends, the slow one first, whose period bounds every later run's length
    run(HIGHEST)
    run(LOWEST)

    # Take an end that the target lies beyond, with its neighbour for the step
    if runs[LOWEST] < target:
        report(f"the target lies above code {LOWEST}")
        run(LOWEST + 1)
        return Trim(LOWEST, (LOWEST, LOWEST + 1), runs, target)
    if runs[HIGHEST] >= target:
        report(f"the target lies below code {HIGHEST}")
        run(HIGHEST - 1)
        return Trim(HIGHEST, (HIGHEST - 1, HIGHEST), runs, target)

    # Close the bracket, low above the target and high below it
    low, high = LOWEST, HIGHEST
    while high - low > 1:
        code = predict(low, high, runs, target)
        report(f"codes {low} to {high} bracket the target, next code {code}")
        if run(code) >= target:
            low = code
            neighbour = code + 1
        else:
            high = code
            neighbour = code - 1
        if low < neighbour < high:
            if run(neighbour) >= target:
                low = neighbour
            else:
                high = neighbour

    # Take the closer of the pair
    best = low if abs(runs[low] - target) <= abs(runs[high] - target) else high
    return Trim(best, (low, high), runs, target)


# Tables


def parse_table(path, failed_allowed=False):
    """Codes and frequencies in Hz from lines 'code frequency_khz', and the codes marked 'failed'."""
    path = Path(path)
    table = {}
    failed = []
    for number, line in enumerate(read_text(path).splitlines(), 1):
        fields = line.partition("#")[0].split()
        if not fields:
            continue
        if len(fields) != 2:
            raise MeasureError(f"{path}: line {number} is not 'code frequency_khz'")
        try:
            code = check_code(int(fields[0]))
        except ValueError:
            raise MeasureError(f"{path}: line {number} holds no code from {LOWEST} to {HIGHEST}") from None
        except MeasureError as error:
            raise MeasureError(f"{path}: line {number}: {error}") from None
        if code in table or code in failed:
            raise MeasureError(f"{path}: line {number} gives code {code} a second time")
        if failed_allowed and fields[1] == "failed":
            failed.append(code)
            continue
        try:
            khz = float(fields[1])
        except ValueError:
            raise MeasureError(f"{path}: line {number} holds no frequency for code {code}") from None
        if not math.isfinite(khz) or khz <= 0:
            raise MeasureError(f"{path}: line {number} holds {khz} kHz for code {code}")
        table[code] = 1e3 * khz
    if not table and not failed:
        raise MeasureError(f"{path}: no codes")
    return table, failed


def read_table(path):
    """Codes and their frequencies in Hz from a text file of lines 'code frequency_khz'."""
    return parse_table(path)[0]


# Transistor runs


def includes(bench):
    """The oscillator's netlist, unless the bench's netlist holds gt_osc already."""
    if OSC_SUBCKT.search(read_text(bench.netlist, "netlist")):
        return []
    return [ROOT / "cells" / "gt_osc.spice"]


def stop_us(code, periods):
    """Length of a run in us: 4.5 periods estimated from the codes run so far (period in s by code)."""
    if not periods:
        return STOP_US
    known = sorted(periods)
    below = [other for other in known if other <= code]
    above = [other for other in known if other >= code]

    # Bound the period from above: the period rises with the code
    if above and below and above[0] != below[-1]:
        low, high = below[-1], above[0]
        estimate = periods[low] + (periods[high] - periods[low]) * (code - low) / (high - low)
    elif above:
        estimate = periods[above[0]]
    elif len(known) >= 2:
        low, high = known[-2], known[-1]
        estimate = periods[high] + (periods[high] - periods[low]) * (code - high) / (high - low)
    else:
        return STOP_US
    return stop_for(estimate)


def stop_for(period):
    """Length of a run in us for a period (s) estimated from above: 4.5 periods, within the bounds."""
    return round(min(max(STOP_PERIODS * period * 1e6, STOP_MIN_US), STOP_US))


def run_code(bench, code, stop=STOP_US):
    """Frequency in Hz and mean control current in A of the whole oscillator at one code, 16 nA, over `stop` us."""
    name = f"code{check_code(code)}"
    body = DECK.replace("CODE", str(code)).replace("NAME", name).replace("STOP", str(stop))
    bench.run(name, f"whole oscillator at code {code}, 16 nA", body, includes=includes(bench))
    path = f"{name}.txt"
    waves = bench.read(path, ["clk", "iin"])
    try:
        t, clk = waves["time"], waves["clk"]
        spans = measure.periods(t, clk, bench.vdd)
        if spans.size < MIN_PERIODS:
            raise MeasureError(f"clk has {spans.size} whole periods and {MIN_PERIODS} are needed")
        t0, t1 = measure.window(t, clk, bench.vdd, spans.size)
        frequency = spans.size / (t1 - t0)
        iin = 1e-9 * measure.average_current_na(t, waves["iin"], t0, t1)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    return frequency, iin


def sub_bench(bench, code):
    """The same bench in a folder of its own for one code."""
    other = copy.copy(bench)
    other.folder = bench.folder / f"code{code}"
    other.folder.mkdir(exist_ok=True)
    (other.folder / ".spiceinit").write_text(SPICEINIT)
    return other


def sweep(bench, codes, jobs=JOBS):
    """Frequency in Hz of each code, or the error that stopped its run, running `jobs` codes at a time."""

    def one(code):
        try:
            return run_code(sub_bench(bench, code), code)[0]
        except MeasureError as error:
            error = MeasureError(f"in code{code}: {error}")
            print(f"code {code} failed {error}", flush=True)
            return error

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return dict(zip(codes, pool.map(one, codes)))


def netlist_source(path):
    """The cell and the way signoff made its netlist, from the netlist's own comment on gt_osc."""
    for line in read_text(path, "netlist").splitlines():
        if line.startswith("* gt_osc"):
            text = line[1:].strip()
            return text if "extracted" in text else f"{text}, schematic"
    return "its source not stated"


def write_sweep(path, bench, results):
    lines = [
        "# trim sweep at 16 nA from the bench sink, written by python3 -m gtosc.trim sweep",
        f"# corner = {os.environ.get('SIGNOFF_CORNER', 'unknown')}",
        f"# vdd_v = {bench.vdd:g}",
        f"# temp_c = {bench.temp:g}",
        f"# netlist = {netlist_source(bench.netlist)}",
        "# code frequency_khz",
    ]
    for code, result in sorted(results.items()):
        if isinstance(result, MeasureError):
            lines.append(f"{code} failed # {result}")
        else:
            lines.append(f"{code} {result / 1e3:.6f}")
    Path(path).write_text("\n".join(lines) + "\n")


# Sweep note


def listed(codes):
    """Codes in words, as 'code 5' or 'codes 1, 2 and 5'."""
    words = [str(code) for code in sorted(codes)]
    if len(words) == 1:
        return f"code {words[0]}"
    return f"codes {', '.join(words[:-1])} and {words[-1]}"


NOTE = """# Trim sweep

This note is generated by `python3 -m gtosc.trim note` from a run of the trimsweep bench of the core
configuration, which `make trimsweep` starts. Edit the bench, not this note, and run the target again.

You see the frequency of the whole oscillator at each trim code, with 16 nA of control current from
the bench sink and 20 fF on clk, phi1 and phi2. The run was at the {corner} corner, {vdd} V and {temp} C,
on the core's netlist ({netlist}). Each code ran on its own from an empty timing capacitor for 230 us,
and its frequency is the mean over the whole periods after the first rise of clk. The step is the fall
in frequency from a code to the next one up, in % of the frequency at the code.

{summary}

| code | f (kHz) | step to the next code (%) |
|---|---|---|
{rows}
"""


def note(folder, path):
    """Write the sweep note from the table that the sweep left in its run folder."""
    source = Path(folder) / SWEEP_FILE
    table, failed = parse_table(source, failed_allowed=True)
    settings = {}
    for line in read_text(source).splitlines():
        found = SETTING.match(line)
        if found:
            settings[found.group(1)] = found.group(2)
    netlist = settings.get("netlist", "unknown")

    # Count the runs
    codes = sorted([*table, *failed])
    sentences = [f"The sweep ran {len(codes)} of the {HIGHEST - LOWEST + 1} codes."]
    if len(codes) < HIGHEST - LOWEST + 1:
        sentences.append(f"It was asked for {listed(codes)} only.")
    if failed:
        sentences.append(f"The runs of {listed(failed)} failed, and the table marks them so.")
    else:
        sentences.append("No run failed.")
    rising = [code for code in codes if code in table and code + 1 in table and table[code + 1] >= table[code]]
    if rising:
        sentences.append(f"The frequency does not fall from {listed(rising)} to the next code up.")

    # List the codes
    rows = []
    for code in codes:
        if code in failed:
            rows.append(f"| {code} | failed | |")
            continue
        step = f" {100 * (table[code] - table[code + 1]) / table[code]:.3f} " if code + 1 in table else " "
        rows.append(f"| {code} | {table[code] / 1e3:.4f} |{step}|")

    text = NOTE.format(
        corner=settings.get("corner", "unknown"),
        vdd=settings.get("vdd_v", "unknown"),
        temp=settings.get("temp_c", "unknown"),
        netlist=netlist,
        summary=" ".join(sentences),
        rows="\n".join(rows),
    )
    Path(path).write_text(text)
    print(f"wrote {path} with {len(table)} codes and {len(failed)} failed", flush=True)


# Commands


def parse_codes(text):
    try:
        codes = [check_code(int(field)) for field in text.split(",") if field.strip()]
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a list of codes") from None
    except MeasureError as error:
        raise argparse.ArgumentTypeError(str(error)) from None
    if not codes or len(set(codes)) != len(codes):
        raise argparse.ArgumentTypeError(f"{text!r} must name each code once")
    return codes


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m gtosc.trim", description="Trim search, sweep and sweep note")
    actions = parser.add_subparsers(dest="action")
    runs = actions.add_parser("sweep", help="run many codes, each in its own ngspice")
    runs.add_argument("--jobs", type=int, default=JOBS, help=f"ngspice runs at a time (default {JOBS})")
    runs.add_argument("--codes", type=parse_codes, default=list(range(LOWEST, HIGHEST + 1)), help="codes, with commas between them")
    writer = actions.add_parser("note", help="write the sweep note from a sweep's run folder")
    writer.add_argument("folder")
    writer.add_argument("note")
    found = parser.parse_args(argv)
    if found.action == "sweep" and found.jobs < 1:
        parser.error("--jobs must be at least 1")
    return found


def main(argv=None):
    options = arguments(argv)
    try:
        if options.action == "note":
            note(options.folder, options.note)
            return 0

        bench = Bench()
        if options.action == "sweep":
            results = sweep(bench, options.codes, options.jobs)
            write_sweep(bench.folder / SWEEP_FILE, bench, results)
            failed = [code for code, result in results.items() if isinstance(result, MeasureError)]
            for code, result in sorted(results.items()):
                if code not in failed:
                    print(f"f_code{code}_khz = {result / 1e3:.7g}")
            if failed:
                raise MeasureError(f"the runs of {listed(failed)} failed")
            return 0

        # Search at the corner
        currents = {}
        periods = {}

        def frequency(code):
            value, currents[code] = run_code(bench, code, stop_us(code, periods))
            periods[code] = 1 / value
            return value

        found = search(frequency)
        figures = found.figures()
        figures.append(("iin_na", 1e9 * currents[found.code]))
    except (MeasureError, ValueError) as error:
        print(f"gtosc.trim: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value:.7g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
