# Model bench

import os
import sys
from pathlib import Path

# Hold numpy's BLAS to one thread, because it starts one per core at import and the bench needs none
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

from gtosc import MeasureError, jitter, measure, model, post, read_text, trim, wave, wiring  # noqa: E402
from gtosc.bench import TRANSIENT, Bench  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CURRENTS = (16, 160)
TRIM_ENDS = (model.CODES[0], model.CODES[-1])
SETTLED_COUNT = 8
# Probe C at 10 kHz, near 1/(pi T) for a 30 us ramp. At 10 Hz the leakage of an off trim switch
# shunts its floating plate and reads part of the bit as on.
PROBE_HZ = 10e3
# Capacitance points below the trip, in V: even steps up to 60 mV short of it, then closer, because C
# falls steeply over the last few mV as x starts to follow vc
RAMP_POINTS = 12
NEAR_TRIP = (0.04, 0.025, 0.015, 0.01, 0.006, 0.004, 0.0025, 0.0015, 0.001)
SWEEP = "v-sweep"
# The specification's ranges, whose ends the model takes its supply and temperature points at
SUPPLY_RANGE = (1.62, 1.98)
TEMPERATURE_RANGE = (0.0, 70.0)

# Wiring on vc in the extracted cells, by cell and its own name for the node
VC_NODES = {"gt_ramp": "vc", "gt_trim": "vc", "gt_comparator": "vc", "gt_mirror": "ichg"}

SUPPLIES = """
vdd vdd 0 {vdd}
vbench vbench 0 1.8
iref vbench ref dc 16n
"""

# rst held low by a kit inverter whose input sits at vdd
RESET_LOW = """
vhigh high 0 {vdd}
xrstp rst high vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrstn rst high 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
"""

MIRROR = SUPPLIES + """
xsink sink ref 0 gt_sink
vmin iin sink 0
xdut vdd iin ichg icmp ios gt_mirror

* outputs held through meters, as in the mirror block bench
vmchg ichg chg 0
vchg chg 0 0
vmcmp icmp cmp 0
ecmp cmp 0 vdd 0 0.5
vmos ios os 0
vos os 0 0.3

.option gmin=1e-15

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save i(vmin) i(vmchg) i(vmcmp) i(vmos)
{runs}
.endc
.end
"""

MIRROR_RUN = """
* ichg along the ramp, and the small copies, at {current} nA
echo "running {current} nA"
alter iref dc = {current}n
alter vchg dc = 0
dc vchg -0.05 0.8 0.01
let kchg = i(vmchg)/i(vmin)
wrdata kchg{current}.txt kchg
op
let i{current}_na = 1e9*i(vmin)
let kcmp{current} = i(vmcmp)/i(vmin)
let kos{current} = i(vmos)/i(vmin)
print i{current}_na kcmp{current} kos{current}
"""

MIRROR_SUPPLY = """
* ichg at mid-ramp over the supply range, 16 nA
alter iref dc = 16n
alter vchg dc = 0.25
dc vdd 1.62 1.98 0.09
let ratio = i(vmchg)/i(vmin)
let kchg_supply_pct = 100*(vecmax(ratio) - vecmin(ratio))/mean(ratio)
print kchg_supply_pct
"""

TRIP = SUPPLIES + RESET_LOW + """
xsink iin ref 0 gt_sink
xmirror vdd iin ichg x ios gt_mirror
vchg ichg 0 0
vos ios 0 0.3
vvc vc 0 dc 0.1
xcomparator vdd 0 vc rst x trip gt_comparator

* Start from x high and trip low, the state the ramp meets, because the latch holds either. Newton
* gets 1000 iterations from the nodeset (itl1): ngspice's gmin stepping, which follows the default 100,
* drops the nodeset and can find the other state.
.nodeset v(x)={vdd} v(trip)=0
.option gmin=1e-15 itl1=1000

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save trip
{runs}
.endc
.end
"""

TRIP_RUN = """
echo "running {current} nA"
alter iref dc = {current}n
dc vvc 0.1 0.9 0.0005
wrdata trip{current}.txt trip
"""

# A second mirror feeds icmp to x. The AC swing of x near the trip then cannot reach ichg through a
# shared gate, which in the operating point would read as a negative capacitance on vc.
CAPACITANCE = SUPPLIES + RESET_LOW + """
xsink iin ref 0 gt_sink
xmirror vdd iin ichg held ios gt_mirror
vheld held 0 {vdd/2}
vos ios 0 0.3
vmchg ichg vc 0
irefcmp vbench refcmp dc 16n
xsinkcmp iincmp refcmp 0 gt_sink
xmirrorcmp vdd iincmp chgheld x ioscmp gt_mirror
vchgheld chgheld 0 0.25
voscmp ioscmp 0 0.3
vvc vc 0 dc 0 ac 1
xramp vc rst 0 gt_ramp
xtrim vc 0 trim0 trim1 trim2 trim3 trim4 trim5 gt_trim
xcomparator vdd 0 vc rst x trip gt_comparator

* trim code, changed by alterparam
.param code=32
xcode vdd 0 trim0 trim1 trim2 trim3 trim4 trim5 gt_code code={code}

* switch on, rst from a kit inverter, 1 mV on vc
vlow low 0 0
xonp rston low vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xonn rston low 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
von vcon 0 1m
xon vcon rston 0 gt_ramp

* x high and trip low, as in the trip deck, with Newton's 1000 iterations from the nodeset
.nodeset v(x)={vdd} v(trip)=0
.option gmin=1e-15 itl1=1000

.control
save i(vvc) i(vmchg) i(von) trip
op
let ron_kohm = -1e-3/i(von)/1e3
print ron_kohm
{runs}
.endc
.end
"""

CAPACITANCE_POINT = """
alter vvc dc = {level:.6f}
op
let leak{current}_{index} = i(vmchg) - i(vvc)
let state{current}_{index} = v(trip)
print leak{current}_{index} state{current}_{index}
ac lin 1 {probe} {probe}
let c{current}_{index} = imag(-i(vvc))/(2*pi*{probe})
print c{current}_{index}
"""

# The ends of the trim at 16 nA, after the runs at the reset code. reset reloads the circuit, which
# puts iref and irefcmp back at 16 nA.
CAPACITANCE_CODE = """
alterparam code = {code}
reset
"""

CAPACITANCE_CODE_POINT = """
alter vvc dc = {level:.6f}
op
let state{code}code_{index} = v(trip)
print state{code}code_{index}
ac lin 1 {probe} {probe}
let c{code}code_{index} = imag(-i(vvc))/(2*pi*{probe})
print c{code}code_{index}
"""

TIMING = SUPPLIES + """
xsink iin ref 0 gt_sink
xmirror vdd iin vc x ios gt_mirror
xramp vc rst 0 gt_ramp
xtrim vc 0 trim0 trim1 trim2 trim3 trim4 trim5 gt_trim
xcode vdd 0 trim0 trim1 trim2 trim3 trim4 trim5 gt_code code=32
xcomparator vdd 0 vc rst x trip gt_comparator
xoneshot vdd 0 trip ios rst clk gt_oneshot
xphases vdd 0 rst phi1 phi2 gt_phases
cclk clk 0 20f
cphi1 phi1 0 20f
cphi2 phi2 0 20f

* Start with trip high, as the freq bench does, so the first pulse clears the comparator's latch.
.ic v(vc)=0 v(trip)={vdd}

.control
""" + TRANSIENT + """save vc rst

* two ramps and three pulses at each current
echo "running 16 nA"
tran 10n 110u 0 2n
wrdata timing16.txt vc rst
echo "running 160 nA"
alter iref dc=160n
tran 1n 14u 0 0.5n
wrdata timing160.txt vc rst
.endc
.end
"""

def _take(figures, name, deck):
    if name not in figures:
        raise MeasureError(f"deck {deck} printed no {name}")
    return figures[name]


def wiring_capacitance(text):
    """Sum of the extracted capacitors on vc, in F, from the netlist text."""
    total = 0.0
    for cell, between in wiring.by_cell(text, "netlist").items():
        node = VC_NODES.get(cell)
        total += sum(farads for pair, farads in between.items() if node in (net.lower() for net in pair))
    return total


def mean_over(levels, values, low, high):
    """Average of a sampled curve from low to high, in the curve's unit."""
    levels = np.asarray(levels, dtype=float)
    values = np.asarray(values, dtype=float)
    if not levels[0] <= low < high <= levels[-1]:
        raise MeasureError(f"the sweep from {levels[0]:.3g} to {levels[-1]:.3g} V does not hold {low:.3g} to {high:.3g} V")
    grid = np.linspace(low, high, 201)
    return float(np.trapezoid(np.interp(grid, levels, values), grid) / (high - low))


def static_trip(waves, vdd):
    """vc where trip first rises through half the supply in a DC sweep, in V."""
    rises = measure.crossings(waves[SWEEP], waves["trip"], vdd / 2, "rise")
    if rises.size == 0:
        raise MeasureError("trip never rises in the sweep of vc")
    return float(rises[0])


def cycle(waves, vdd, trip):
    """Ramp start, trip crossing and the next pulse's edges of the second ramp, in s, and vc at the start in V."""
    t, vc, rst = waves["time"], waves["vc"], waves["rst"]
    rises = measure.crossings(t, rst, vdd / 2, "rise")
    falls = measure.crossings(t, rst, vdd / 2, "fall")
    if falls.size < 2:
        raise MeasureError(f"rst falls {falls.size} times and 2 are needed before the measured ramp")
    start = falls[1]
    later = rises[rises > start]
    if later.size == 0:
        raise MeasureError("rst does not rise after the second ramp")
    rise = later[0]
    ends = falls[falls > rise]
    if ends.size == 0:
        raise MeasureError("rst does not fall after the third pulse")
    passes = measure.crossings(t, vc, trip, "rise")
    passes = passes[(passes > start) & (passes < rise)]
    if passes.size == 0:
        raise MeasureError(f"vc does not pass the static trip {trip * 1e3:.1f} mV before rst rises")
    crossing = passes[-1]

    # Extrapolate the early ramp back to the fall of rst, once the switch has let go
    ramp = crossing - start
    inside = (t > start + 0.02 * ramp) & (t < start + 0.2 * ramp)
    if np.count_nonzero(inside) < 5:
        raise MeasureError("too few points on the early ramp")
    slope, level = np.polyfit(t[inside] - start, vc[inside], 1)
    return start, crossing, rise, float(ends[0]), float(level)


def parameters(bench):
    """Run the block decks at the bench's supply and temperature and derive the model's parameters there."""
    corner = {"vdd_v": bench.vdd, "temp_c": bench.temp}

    # Mirror ratios over vc and the supply
    runs = "".join(MIRROR_RUN.format(current=current) for current in CURRENTS) + MIRROR_SUPPLY
    mirror = bench.run("mirror", "mirror ratios", MIRROR.replace("{runs}", runs))
    ratios = {current: bench.read(f"kchg{current}.txt", ["kchg"], SWEEP) for current in CURRENTS}
    currents = {current: 1e-9 * _take(mirror, f"i{current}_na", "mirror") for current in CURRENTS}

    # Static trip over the current
    runs = "".join(TRIP_RUN.format(current=current) for current in CURRENTS)
    bench.run("trip", "static trip", TRIP.replace("{runs}", runs))
    trips = {current: static_trip(bench.read(f"trip{current}.txt", ["trip"], SWEEP), bench.vdd) for current in CURRENTS}

    # Ramp start, comparator and one-shot on a ramp of the real slope
    bench.run("timing", "comparator and one-shot on the ramp", TIMING)
    cycles = {}
    for current in CURRENTS:
        name = f"timing{current}.txt"
        try:
            cycles[current] = cycle(bench.read(name, ["vc", "rst"]), bench.vdd, trips[current])
        except MeasureError as error:
            raise MeasureError(f"{name}: {error}") from None

    # Capacitance and leakage on vc from the ramp start to the trip
    runs = []
    levels = {}
    for current in CURRENTS:
        low = cycles[current][4]
        # Stop 1 mV short of the trip, where the latch in the operating point can already be high
        levels[current] = np.concatenate((np.linspace(low, trips[current] - 0.06, RAMP_POINTS), trips[current] - np.array(NEAR_TRIP)))
        runs.append(f"alter iref dc = {current}n\nalter irefcmp dc = {current}n\n")
        runs += [
            CAPACITANCE_POINT.format(current=current, index=index, level=level, probe=PROBE_HZ)
            for index, level in enumerate(levels[current])
        ]
    for code in TRIM_ENDS:
        runs.append(CAPACITANCE_CODE.format(code=code))
        runs += [CAPACITANCE_CODE_POINT.format(code=code, index=index, level=level, probe=PROBE_HZ) for index, level in enumerate(levels[16])]
    capacitance = bench.run("capacitance", "capacitance and leakage on vc", CAPACITANCE.replace("{runs}", "".join(runs)))
    states = [(f"state{current}_{index}", f"{current} nA") for current in CURRENTS for index in range(len(levels[current]))]
    states += [(f"state{code}code_{index}", f"16 nA code {code}") for code in TRIM_ENDS for index in range(len(levels[16]))]
    for name, sweep in states:
        if _take(capacitance, name, "capacitance") > bench.vdd / 2:
            raise MeasureError(f"trip is high at point {name.rpartition('_')[2]} of the {sweep} capacitance sweep")

    # Averages over the swing
    values = dict(corner)
    ron = _take(capacitance, "ron_kohm", "capacitance")
    injected = []
    leaks = []
    for current in CURRENTS:
        low, high = levels[current][0], trips[current]
        sweep = ratios[current]
        kchg = mean_over(sweep[SWEEP], sweep["kchg"], low, high)
        points = range(len(levels[current]))
        c = [_take(capacitance, f"c{current}_{index}", "capacitance") for index in points]
        leak = [_take(capacitance, f"leak{current}_{index}", "capacitance") for index in points]

        # Hold the last point over the final 1 mV up to the trip
        swing = np.append(levels[current], high)
        c.append(c[-1])
        leak.append(leak[-1])
        values[f"i{current}_na"] = currents[current] * 1e9
        values[f"c{current}_ff"] = 1e15 * mean_over(swing, c, low, high)
        values[f"kchg{current}"] = kchg
        values[f"vtrip{current}_mv"] = 1e3 * trips[current]
        values[f"kos{current}"] = _take(mirror, f"kos{current}", "mirror")
        leaks.append(1e12 * mean_over(swing, leak, low, high))
        injected.append(low - ron * 1e3 * kchg * currents[current])

    values["leak_pa"] = float(np.mean(leaks))

    # C_unit from the ends of the trim, over the 16 nA swing
    ends = {}
    swing = np.append(levels[16], trips[16])
    for code in TRIM_ENDS:
        c = [_take(capacitance, f"c{code}code_{index}", "capacitance") for index in range(len(levels[16]))]
        c.append(c[-1])
        ends[code] = 1e15 * mean_over(swing, c, levels[16][0], trips[16])
    values["cunit_ff"] = (ends[TRIM_ENDS[1]] - ends[TRIM_ENDS[0]]) / (TRIM_ENDS[1] - TRIM_ENDS[0])

    # Overdrive on ideal ramps of the slopes of codes 0, 32 and 63 at 16 nA, from 100 mV below the trip
    net = values["kchg16"] * currents[16] - 1e-12 * values["leak_pa"]
    capacitances = {TRIM_ENDS[0]: ends[TRIM_ENDS[0]], model.RESET_CODE: values["c16_ff"], TRIM_ENDS[1]: ends[TRIM_ENDS[1]]}
    runs = []
    for code, farads in capacitances.items():
        start, end = trips[16] - 0.1, trips[16] + 0.2
        runs.append(SLOPE_RUN.format(code=code, start=start, stop=(end - start) * 1e-15 * farads / net, end=end))
    bench.run("slopes", "comparator and one-shot on ramps of three slopes", SLOPES.replace("{runs}", "".join(runs)))
    overdrives = {}
    for code in capacitances:
        name = f"slope{code}.txt"
        try:
            overdrives[code] = overdrive(bench.read(name, ["vc", "rst"]), bench.vdd, trips[16])
        except MeasureError as error:
            raise MeasureError(f"{name}: {error}") from None
        if not overdrives[code] > 0:
            raise MeasureError(f"{name}: rst rises {-1e3 * overdrives[code]:.1f} mV before the static trip")
    for code in TRIM_ENDS:
        values[f"vodratio{code}"] = overdrives[code] / overdrives[model.RESET_CODE]
    values["ron_kohm"] = ron
    values["vinject_mv"] = 1e3 * float(np.mean(injected))

    # Overdrive of the comparator and the one-shot's charge from the two currents
    widths = {}
    for current in CURRENTS:
        start, crossing, rise, end, _ = cycles[current]
        net = values[f"kchg{current}"] * currents[current] - 1e-12 * values["leak_pa"]
        values[f"vod{current}_mv"] = 1e3 * (rise - crossing) * net / (1e-15 * values[f"c{current}_ff"])
        widths[current] = end - rise
    inverse = {current: 1 / (values[f"kos{current}"] * currents[current]) for current in CURRENTS}
    charge = (widths[16] - widths[160]) / (inverse[16] - inverse[160])
    values["qos_fc"] = 1e15 * charge
    values["tos_fixed_ns"] = 1e9 * (widths[16] - charge * inverse[16])

    measured = {
        "kchg_supply_pct": _take(mirror, "kchg_supply_pct", "mirror"),
        "kcmp16": _take(mirror, "kcmp16", "mirror"),
        "kcmp160": _take(mirror, "kcmp160", "mirror"),
        "c_wire_ff": 1e15 * wiring_capacitance(bench.netlist.read_text()),
        **{f"c16_code{code}_ff": value for code, value in ends.items()},
    }
    for current in CURRENTS:
        start, crossing, rise, end, level = cycles[current]
        measured[f"vrst{current}_mv"] = 1e3 * level
        measured[f"tcmp{current}_ns"] = 1e9 * (rise - crossing)
        measured[f"tos{current}_ns"] = 1e9 * widths[current]
    return model.check(model.Parameters(**values)), measured


# The comparator and one-shot on an ideal ramp of vc at the slopes of codes 0, 32 and 63 at 16 nA. The
# ramp drives vc from a source, so the comparator's own kick on vc is left out; the model takes only the
# ratio of each overdrive to code 32's from here, and code 32's overdrive from the timing deck.
SLOPES = SUPPLIES + """
xsink iin ref 0 gt_sink
xmirror vdd iin chg x ios gt_mirror
vchg chg 0 0.25
xcomparator vdd 0 vc rst x trip gt_comparator
xoneshot vdd 0 trip ios rst clk gt_oneshot
cclk clk 0 20f
.param vstart=0.4 tstop=10u vend=0.6
vvc vc 0 pwl(0 {vstart} {tstop} {vend})

* x high and trip low, the state the ramp meets, with Newton's 1000 iterations from the nodeset
.nodeset v(x)={vdd} v(trip)=0
.option gmin=1e-15 itl1=1000

.control
""" + TRANSIENT + """save vc rst
{runs}
.endc
.end
"""

SLOPE_RUN = """
echo "running code {code}"
alterparam vstart = {start:.6f}
alterparam tstop = {stop:.9g}
alterparam vend = {end:.6f}
reset
tran 2n {stop:.9g} 0 2n
wrdata slope{code}.txt vc rst
"""


def overdrive(waves, vdd, trip, near=0.02):
    """vc past the static trip when rst rises through half the supply, in V.

    The operating point can leave the one-shot's pulse running at the start, so only a rise after vc
    comes within `near` of the trip counts, and rst must be low by then."""
    t, vc, rst = waves["time"], waves["vc"], waves["rst"]
    close = measure.crossings(t, vc, trip - near, "rise")
    if close.size == 0:
        raise MeasureError(f"vc does not reach {1e3 * near:.0f} mV below the static trip")
    if np.interp(close[0], t, rst) > vdd / 2:
        raise MeasureError(f"rst is still high {1e3 * near:.0f} mV below the static trip")
    rises = measure.crossings(t, rst, vdd / 2, "rise")
    rises = rises[rises > close[0]]
    if rises.size == 0:
        raise MeasureError("rst does not rise on the ramp")
    return float(np.interp(rises[0], t, vc)) - trip


def freq_deck():
    """The freq bench's deck without its title and includes, which the model bench supplies."""
    lines = read_text(ROOT / "benches" / "freq.sp").splitlines()[1:]
    return "\n".join(line for line in lines if not line.lower().startswith(".include"))


def oscillator(bench, current):
    """Frequency of the whole oscillator and its mean control current over the last periods."""
    name = f"freq{current}.txt"
    waves = bench.read(name, ["clk", "iin"])
    try:
        t = waves["time"]
        frequency = 1e3 * measure.frequency_khz(t, waves["clk"], bench.vdd, SETTLED_COUNT)
        t0, t1 = measure.window(t, waves["clk"], bench.vdd, SETTLED_COUNT)
        iin = 1e-9 * measure.average_current_na(t, waves["iin"], t0, t1)
    except MeasureError as error:
        raise MeasureError(f"{name}: {error}") from None
    return frequency, iin


def points(vdd, temp):
    """The corner, then the ends of the supply and temperature ranges that differ from it, each along one axis."""
    supplies = [(level, temp) for level in SUPPLY_RANGE if abs(level - vdd) > 1e-3]
    temperatures = [(vdd, level) for level in TEMPERATURE_RANGE if abs(level - temp) > 0.05]
    return [(vdd, temp), *supplies, *temperatures]


def across(found, vdd):
    """The model's f at 16 nA from the bench sink, at the supply and temp benches' points, in kHz, and their spreads in %."""
    # Supply bench at 27 C, temp bench at the corner's supply
    places = [(f"vdd{label}", level, 27.0) for label, level in post.SUPPLY_FILES.items()]
    places += [(f"temp{label}", vdd, float(label)) for label in post.TEMPERATURES]
    figures = []
    for label, at_vdd, at_temp in places:
        figures.append((f"model_f16_{label}_khz", model.sink_frequency(found, at_vdd, at_temp) / 1e3))
    supply = [value for name, value in figures if name.startswith("model_f16_vdd")]
    temperature = [value for name, value in figures if name.startswith("model_f16_temp")]
    figures.append(("model_shift_pct", measure.spread_pct(supply, dict(figures)["model_f16_vdd180_khz"])))
    figures.append(("model_drift_pct", measure.drift_pct(temperature)))
    return figures


def main():
    try:
        bench = Bench()

        # Block runs at the corner and along its supply and temperature
        found = []
        for index, (vdd, temp) in enumerate(points(bench.vdd, bench.temp)):
            print(f"block runs at {vdd:g} V and {temp:g} C", flush=True)
            here, others = parameters(bench.point(vdd, temp) if index else bench)
            found.append(here)
            if not index:
                measured = others
        path = bench.folder / "model_parameters.txt"
        model.write(path, found)
        found = model.read(path)

        # Whole oscillator at both currents
        bench.run("oscillator", "whole oscillator, the freq bench's deck", freq_deck(), includes=[ROOT / "cells" / "gt_osc.spice"])
        figures = []
        errors = {}
        for current in CURRENTS:
            transistors, iin = oscillator(bench, current)
            predicted = model.frequency(found, iin, bench.vdd, bench.temp)
            errors[current] = 100 * abs(predicted - transistors) / transistors
            figures += [(f"f{current}_model_khz", predicted / 1e3), (f"f{current}_tran_khz", transistors / 1e3)]
            figures.append((f"iin{current}_na", iin * 1e9))
        figures += across(found, bench.vdd)

        # Whole oscillator at the ends of the trim, 16 nA, each run as long as the model's period allows
        for code in TRIM_ENDS:
            expected = 1 / model.frequency(found, 16e-9, bench.vdd, bench.temp, code)
            transistors, iin = trim.run_code(bench, code, trim.stop_for(1.1 * expected))
            predicted = model.frequency(found, iin, bench.vdd, bench.temp, code)
            errors[f"code{code}"] = 100 * abs(predicted - transistors) / transistors
            figures += [(f"f16_code{code}_model_khz", predicted / 1e3), (f"f16_code{code}_tran_khz", transistors / 1e3)]

        # Estimate the period jitter at 16 nA from .noise, since ngspice has no periodic noise analysis
        noise = jitter.run(bench.folder / "jitter", bench.header, bench.netlist, bench.vdd, bench.temp)
        figures += [(name if name.startswith("jitter_") else f"jitter_{name}", value) for name, value in noise.items()]
    except (MeasureError, ValueError) as error:
        print(f"gtosc.modelbench: {error}", file=sys.stderr)
        return 1

    print(f"err16_pct = {errors[16]:.4g}")
    print(f"err160_pct = {errors[160]:.4g}")
    print(f"errtrim_pct = {max(errors[f'code{code}'] for code in TRIM_ENDS):.4g}")
    for name, value in figures:
        print(f"{name} = {value:.7g}")
    for parameter in model.TABLE[2:]:
        print(f"{parameter.name} = {getattr(found.corner, parameter.name):.7g}")
    for name, value in measured.items():
        print(f"{name} = {value:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
