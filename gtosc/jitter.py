# Period jitter estimate from .noise

import math
import os
import re
import subprocess
import sys
from pathlib import Path

# Hold numpy's BLAS to one thread, because it starts one per core at import and nothing here needs it
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

from gtosc import MeasureError, check_log, read_text  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
NOISE_CELLS = ("gt_mirror", "gt_ramp", "gt_comparator")
BOLTZMANN = 1.380649e-23
CONTROL = 16e-9

# Integrate from 1 Hz to 100 MHz
# A period jitter is read from a record of about one second, some 25 000 periods at 16 nA, and noise
# slower than the record moves the mean period instead. Above 100 MHz lies under 0.05 % of the
# window integral of white noise over the one-shot's 2.5 us, the shortest window.
LOW_HZ = 1.0
HIGH_HZ = 1e8
POINTS_PER_DECADE = 20

# Sample the window integral finely
# 1000 points a decade give about 20 points a cycle of sin^2 where the weight is replaced by its mean.
DENSE_PER_DECADE = 1000
RESOLVED_CYCLES = 20

# Hold the copies and the comparator
# ios sits at 0.3 V, the middle of the one-shot's 0 to 0.6 V timing ramp. The comparator is biased
# 2 mV below the level where x snaps in a DC sweep, where its gain is still finite. Margins from
# 0.5 to 10 mV move jitter_pct by under 5 % (tt, leaves extracted).
OS_HOLD = 0.3
TRIP_MARGIN = 2e-3
SWEEP_STEP = 1e-3

# Read the third rst pulse, past the start
# Its period is within 0.01 % of the fourth's (tt, leaves extracted).
PULSE = 3
TIMING_STOP = 250e-6


def _spectrum(frequency, density):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.size < 2:
        raise MeasureError("a spectrum needs at least two frequencies")
    if density.shape != frequency.shape:
        raise MeasureError(f"a density has {density.size} points against {frequency.size} frequencies")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise MeasureError("a spectrum holds NaN or infinity")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the frequencies of a spectrum must be positive and rising")
    if np.any(density <= 0):
        raise MeasureError("a noise density must be positive")
    return frequency, density


def _band(frequency, low, high):
    if not frequency[0] * (1 - 1e-9) <= low < high <= frequency[-1] * (1 + 1e-9):
        raise MeasureError(
            f"band {low:.6g} to {high:.6g} Hz does not lie inside the spectrum ({frequency[0]:.6g} to {frequency[-1]:.6g} Hz)"
        )


def _interpolate(frequency, density, points):
    points = np.clip(points, frequency[0], frequency[-1])
    return np.exp(np.interp(np.log(points), np.log(frequency), np.log(density)))


def integrate(frequency, density, low, high):
    """Integral of a one-sided density over low to high, trapezoidal on the spectrum's own points."""
    frequency, density = _spectrum(frequency, density)
    _band(frequency, low, high)
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate([[low], frequency[inside], [high]])
    values = _interpolate(frequency, density, points)
    return float(np.trapezoid(values, points))


def window_variance(frequency, density, window, low=LOW_HZ, high=HIGH_HZ):
    """Variance of the charge that a current of this one-sided density delivers in one window."""
    frequency, density = _spectrum(frequency, density)
    _band(frequency, low, high)
    if not window > 0:
        raise MeasureError(f"window {window} s is not positive")

    # Weight each frequency by the window's response
    count = int(math.ceil(math.log10(high / low) * DENSE_PER_DECADE)) + 1
    points = np.geomspace(low, high, count)
    weight = np.sin(np.pi * points * window) ** 2 / (np.pi * points) ** 2

    # Take the mean of sin^2 where the grid no longer follows it
    # The density changes little over one cycle there, so the mean of one half gives the same sum.
    fast = points * window > RESOLVED_CYCLES
    weight[fast] = 0.5 / (np.pi * points[fast]) ** 2
    return float(np.trapezoid(_interpolate(frequency, density, points) * weight, points))


def copy_jitter(frequency, density, current, window):
    """Timing error of a capacitor charged by one copy over `window`: sigma_Q / I."""
    if not current > 0:
        raise MeasureError(f"copy current {current} A is not positive")
    return math.sqrt(window_variance(frequency, density, window)) / current


def comparator_jitter(frequency, density, bandwidth, slope):
    """Timing error of a voltage noise at the trip, over the comparator's bandwidth, on the ramp's slope."""
    if not slope > 0:
        raise MeasureError(f"ramp slope {slope} V/s is not positive")
    return math.sqrt(integrate(frequency, density, LOW_HZ, bandwidth)) / slope


def reset_jitter(capacitance, current, temp):
    """Timing error of the kT/C that the reset leaves on vc."""
    if not (capacitance > 0 and current > 0):
        raise MeasureError("the ramp's capacitance and current must be positive")
    return math.sqrt(BOLTZMANN * (temp + 273.15) * capacitance) / current


def total(parts):
    """Root sum of squares of independent parts."""
    return math.sqrt(sum(value**2 for value in parts.values()))


def read_raw(path):
    """Read the real vectors of an ngspice ASCII raw file into arrays by name."""
    path = Path(path)
    text = read_text(path)

    # Split the header from the values
    head, marker, body = text.partition("\nValues:\n")
    if not marker:
        raise MeasureError(f"{path}: no 'Values:' section")
    fields = {}
    names = []
    lines = head.splitlines()
    for number, line in enumerate(lines):
        if line.startswith("Variables:"):
            names = [entry.split()[1] for entry in lines[number + 1 :] if len(entry.split()) >= 3]
            break
        key, colon, value = line.partition(":")
        if colon:
            fields[key.strip()] = value.strip()
    if fields.get("Flags") != "real":
        raise MeasureError(f"{path}: flags {fields.get('Flags')!r}, not 'real'")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no readable variable and point counts") from None
    if len(names) != count or count < 2 or points < 2:
        raise MeasureError(f"{path}: {len(names)} variable names for {count} variables and {points} points")

    # Read each point's index and values
    tokens = body.split()
    if len(tokens) != points * (count + 1):
        raise MeasureError(f"{path}: {len(tokens)} numbers where {points} points of {count} variables need {points * (count + 1)}")
    try:
        table = np.array(tokens, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise MeasureError(f"{path}: a value is not a number") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise MeasureError(f"{path}: the point indices are out of order")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is NaN or infinity")
    return {name: table[:, index + 1] for index, name in enumerate(names)}


def contributions(vectors):
    """Output noise density of each device, from the vectors of a .noise run with its summary on."""
    names = [name for name in vectors if name.startswith("onoise") and name != "onoise_spectrum"]
    devices = [name for name in names if not any(name.startswith(other + ".") or name.startswith(other + "_") for other in names)]
    if not devices:
        raise MeasureError("the noise run holds no device contributions")
    return {name: vectors[name] for name in devices}


def _own_density(vectors, instance):
    """Input-referred density of the devices under `instance`, without the other devices' share."""
    for name in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if name not in vectors:
            raise MeasureError(f"the noise run has no vector {name}")
    devices = contributions(vectors)

    # Check that the devices add up to the output noise
    summed = sum(value**2 for value in devices.values())
    output = vectors["onoise_spectrum"] ** 2
    if np.any(np.abs(summed / output - 1) > 1e-3):
        raise MeasureError("the device contributions do not add up to the output noise")

    own = [value**2 for name, value in devices.items() if f".{instance}." in name]
    if not own:
        raise MeasureError(f"the noise run has no device under {instance}")
    gain_squared = output / vectors["inoise_spectrum"] ** 2
    return sum(own) / gain_squared


def _figures(text, names, source):
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([a-z_0-9]+)\s*=\s*(\S+)", line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise MeasureError(f"{source}: no value for {', '.join(missing)}")
    return found


NOISE_DECK = """\
gt_osc noise of the blocks at 16 nA
.include {header}
.include {netlist}

vdd vdd 0 {{vdd}}

* The control currents come from ideal sources, so the chip's own current noise is left out.

* comparator at its trip, icmp from the mirror, ramp held
icontrol1 iin1 0 dc {control}
xmirror1 vdd iin1 chg1 x os1 gt_mirror
* its other copies held in their ranges
vchg1 chg1 0 {os_hold}
vos1 os1 0 {os_hold}
vvc vc 0 dc 0 ac 1
vrst rst 0 0
xramp vc rst 0 gt_ramp
xdut vdd 0 vc rst x trip gt_comparator
iprobe x 0 dc 0 ac 0

* copies held at their operating voltages, each current read as a voltage
icontrol2 iin2 0 dc {control} ac 0
xmirror2 vdd iin2 chg cmp os gt_mirror
vchg chg 0 0
vcmp cmp 0 0
vos os 0 {os_hold}
hchg chgnoise 0 vchg 1
hcmp cmpnoise 0 vcmp 1
hos osnoise 0 vos 1

* Start the sweep on the branch before the trip, with x high and trip low.
.nodeset v(x)={{vdd}} v(trip)=0
.option gmin=1e-15

.control
set num_threads=1
set filetype=ascii

* find the trip
dc vvc 0 {half} {step}
meas dc snap when v(x)={half} fall=1
let bias = snap - {margin}
let mid = bias/2
echo "trip_dc_v = $&snap"
echo "bias_v = $&bias"

* bias below it, ichg at the middle of the ramp and icmp at x
alter vvc dc = $&bias
alter vchg dc = $&mid
op
let xbias = v(x)
echo "x_v = $&xbias"
alter vcmp dc = $&xbias

* capacitance on vc
ac lin 1 1e3 1e3
let cvc = -imag(i(vvc))/(2*pi*1e3)
echo "capacitance_f = $&cvc"

* comparator, referred to vc and to a current at x
noise v(x) vvc dec {points} {low} {high} 1
setplot noise1
write comparator.raw
alter @vvc[acmag] = 0
alter @iprobe[acmag] = 1
noise v(x) iprobe dec {points} {low} {high}
setplot noise3
write probe.raw

* copies, with their currents
alter @icontrol2[acmag] = 1
op
let ichg = i(vchg)
let icmp = i(vcmp)
let ios = i(vos)
echo "ichg_a = $&ichg"
echo "icmp_a = $&icmp"
echo "ios_a = $&ios"
noise v(chgnoise) icontrol2 dec {points} {low} {high}
setplot noise5
write ichg.raw
noise v(cmpnoise) icontrol2 dec {points} {low} {high}
setplot noise7
write icmp.raw
noise v(osnoise) icontrol2 dec {points} {low} {high}
setplot noise9
write ios.raw
.endc
.end
"""

TIMING_DECK = """\
gt_osc period and reset pulse at 16 nA
.include {header}
.include {netlist}
.include {wiring}
.include {fixture}

vdd vdd 0 {{vdd}}
icontrol iin 0 dc {control}
xdut vdd 0 iin clk phi1 phi2 trim0 trim1 trim2 trim3 trim4 trim5 gt_osc
cclk clk 0 20f
cphi1 phi1 0 20f
cphi2 phi2 0 20f
xcode vdd 0 trim0 trim1 trim2 trim3 trim4 trim5 gt_code code=32

* Start with trip high, because an operating point with trip free can settle at the latch's balance.
.ic v(xdut.vc)=0 v(xdut.trip)={{vdd}}
.save v(xdut.rst) v(xdut.trip) v(xdut.vc)

.control
set num_threads=1
option method=gear reltol=1e-4
tran 10n {stop} 0 2n

* one settled period from a rising rst
meas tran edge when v(xdut.rst)={half} rise={pulse}
let before = edge - 10n
meas tran period trig v(xdut.rst) val={half} rise=1 td=$&before targ v(xdut.rst) val={half} rise=2 td=$&before
meas tran oneshot trig v(xdut.rst) val={half} rise=1 td=$&before targ v(xdut.rst) val={half} fall=1 td=$&before
meas tran ramp trig v(xdut.rst) val={half} fall=1 td=$&before targ v(xdut.trip) val={half} rise=1 td=$&edge
meas tran trip find v(xdut.vc) when v(xdut.trip)={half} rise=1 td=$&edge
echo "period_s = $&period"
echo "oneshot_s = $&oneshot"
echo "ramp_s = $&ramp"
echo "trip_v = $&trip"
.endc
.end
"""


def silent_resistors(netlist, cells=NOISE_CELLS):
    """Poly resistors in `cells`, whose voltage-dependent body makes no noise in .noise."""
    text = read_text(netlist, "netlist")
    found = []
    cell = None
    for line in text.lower().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == ".subckt" and len(words) > 1:
            cell = words[1]
        elif words[0] == ".ends":
            cell = None
        elif cell in cells and any(re.fullmatch(r"sky130_fd_pr__res_\w*_po\w*", word) for word in words):
            found.append(f"{cell} {words[0]}")
    return found


def _ngspice(folder, deck, text):
    path = folder / deck
    path.write_text(text)
    print(f"running {deck}", flush=True)
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    (folder / (path.stem + ".log")).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"{deck}: ngspice exited with {result.returncode}")
    check_log(result.stdout + result.stderr, deck)
    return result.stdout


def run(folder, header, netlist, vdd, temp):
    """Simulate the blocks at 16 nA in `folder` and return the jitter parts and jitter_pct."""
    folder = Path(folder)

    # Refuse a poly resistor in the noise deck
    # The kit models its body as a voltage-dependent resistor, which ngspice turns into a silent
    # source, so the estimate would leave its noise out.
    silent = silent_resistors(netlist)
    if silent:
        raise MeasureError(f"{netlist}: poly resistor {', '.join(silent)} makes no noise in .noise")
    folder.mkdir(parents=True, exist_ok=True)
    common = {"header": Path(header).resolve(), "netlist": Path(netlist).resolve(), "control": CONTROL, "half": vdd / 2}

    # Simulate the noise at the trip and the oscillator's timing
    text = _ngspice(
        folder,
        "noise.sp",
        NOISE_DECK.format(
            **common, os_hold=OS_HOLD, step=SWEEP_STEP, margin=TRIP_MARGIN, points=POINTS_PER_DECADE, low=LOW_HZ, high=HIGH_HZ
        ),
    )
    # Check the solver, because KLU breaks .noise
    if "KLU" in text:
        raise MeasureError("noise.sp: ngspice solved with KLU, which breaks .noise")
    bias = _figures(text, ("trip_dc_v", "bias_v", "x_v", "capacitance_f", "ichg_a", "icmp_a", "ios_a"), "noise.sp")
    if bias["x_v"] < vdd / 2:
        raise MeasureError(f"noise.sp: x sits at {bias['x_v']:.3f} V at the bias, past the trip")
    text = _ngspice(
        folder,
        "timing.sp",
        TIMING_DECK.format(**common, wiring=ROOT / "cells" / "gt_osc.spice", fixture=ROOT / "benches" / "fixture.spice", stop=TIMING_STOP, pulse=PULSE),
    )
    timing = _figures(text, ("period_s", "oneshot_s", "ramp_s", "trip_v"), "timing.sp")
    print("reading the spectra", flush=True)
    spectra = {name: read_raw(folder / f"{name}.raw") for name in ("comparator", "probe", "ichg", "icmp", "ios")}
    return estimate(spectra, bias, timing, temp)


def _density(vectors, name):
    for key in ("frequency", name):
        if key not in vectors:
            raise MeasureError(f"the noise run has no vector {key}")
    return vectors["frequency"], vectors[name] ** 2


def estimate(spectra, bias, timing, temp):
    """Jitter parts in % of the period from the spectra, the bias and the timing at 16 nA."""
    period = timing["period_s"]
    capacitance = bias["capacitance_f"]
    slope = bias["ichg_a"] / capacitance

    # Find the comparator's bandwidth
    # The comparator integrates the current at x from the DC trip until x snaps, so it reads the
    # noise through a window of its own delay on the ramp, whose noise bandwidth is 1 / (2 delay).
    delay = (timing["trip_v"] - bias["trip_dc_v"]) / slope
    if not delay > 0:
        raise MeasureError(f"the ramp trips at {timing['trip_v']:.4f} V, not above the DC trip {bias['trip_dc_v']:.4f} V")
    bandwidth = 1 / (2 * delay)

    # Read the trip shift per icmp, 1/gm at x, from one output referred to vc and to x
    comparator = spectra["comparator"]
    frequency, probe = _density(spectra["probe"], "inoise_spectrum")
    _, referred = _density(comparator, "inoise_spectrum")
    if not np.array_equal(frequency, comparator["frequency"]):
        raise MeasureError("the comparator's two noise runs have different frequencies")
    trip_per_current = math.sqrt(referred[0] / probe[0])

    # Add up the parts
    # The charging copy counts from rst falling to trip rising, while vc is free, and the one-shot
    # copy over the reset pulse, which it times.
    icmp_frequency, icmp = _density(spectra["icmp"], "onoise_spectrum")
    parts = {
        "ichg": copy_jitter(*_density(spectra["ichg"], "onoise_spectrum"), bias["ichg_a"], timing["ramp_s"]),
        "icmp": comparator_jitter(icmp_frequency, icmp * trip_per_current**2, bandwidth, slope),
        "ios": copy_jitter(*_density(spectra["ios"], "onoise_spectrum"), bias["ios_a"], timing["oneshot_s"]),
        "comparator": comparator_jitter(frequency, _own_density(comparator, "xdut"), bandwidth, slope),
        "reset": reset_jitter(capacitance, bias["ichg_a"], temp),
    }
    figures = {"jitter_pct": 100 * total(parts) / period}
    figures.update({f"jitter_{name}_pct": 100 * value / period for name, value in parts.items()})
    figures.update(
        {
            "period_us": period * 1e6,
            "ramp_us": timing["ramp_s"] * 1e6,
            "oneshot_us": timing["oneshot_s"] * 1e6,
            "comparator_delay_us": delay * 1e6,
            "comparator_bandwidth_khz": bandwidth * 1e-3,
            "trip_mv": timing["trip_v"] * 1e3,
            "trip_dc_mv": bias["trip_dc_v"] * 1e3,
            "ramp_capacitance_pf": capacitance * 1e12,
            "trip_per_current_mv_per_na": trip_per_current * 1e-6,
        }
    )
    return figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 5:
        print("usage: python3 -m gtosc.jitter HEADER NETLIST VDD TEMP FOLDER", file=sys.stderr)
        return 2
    header, netlist, vdd, temp, folder = argv
    try:
        vdd, temp = float(vdd), float(temp)
    except ValueError:
        print(f"error: VDD {vdd!r} and TEMP {temp!r} must be numbers", file=sys.stderr)
        return 2
    try:
        figures = run(folder, header, netlist, vdd, temp)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
