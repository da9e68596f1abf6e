# Frequency model

import math
from dataclasses import dataclass, make_dataclass
from pathlib import Path

import numpy as np

from gtosc import MeasureError, read_assignments, read_text


@dataclass(frozen=True)
class Parameter:
    name: str
    unit: str
    scale: float
    run: str


# Each parameter is stored in the unit its name carries and used in SI units.
# The runs are the decks of gtosc.modelbench, each made at the supply and temperature of its point.
TABLE = (
    Parameter("vdd_v", "V", 1.0, "corner"),
    Parameter("temp_c", "C", 1.0, "corner"),
    Parameter("i16_na", "nA", 1e-9, "mirror, iin through the bench sink set to 16 nA"),
    Parameter("i160_na", "nA", 1e-9, "mirror, iin through the bench sink set to 160 nA"),
    Parameter("c16_ff", "fF", 1e-15, "capacitance, AC on vc from Vrst to Vtrip at 16 nA"),
    Parameter("c160_ff", "fF", 1e-15, "capacitance, AC on vc from Vrst to Vtrip at 160 nA"),
    Parameter("cunit_ff", "fF", 1e-15, "capacitance, C at code 63 less C at code 0, over 63, from Vrst to Vtrip at 16 nA"),
    Parameter("kchg16", "", 1.0, "mirror, ichg over iin along the ramp at 16 nA"),
    Parameter("kchg160", "", 1.0, "mirror, ichg over iin along the ramp at 160 nA"),
    Parameter("leak_pa", "pA", 1e-12, "capacitance, DC current out of vc along the ramp"),
    Parameter("vtrip16_mv", "mV", 1e-3, "trip, DC sweep of vc, trip rising at 16 nA"),
    Parameter("vtrip160_mv", "mV", 1e-3, "trip, DC sweep of vc, trip rising at 160 nA"),
    Parameter("ron_kohm", "kOhm", 1e3, "capacitance, reset switch on with 1 mV on vc"),
    Parameter("vinject_mv", "mV", 1e-3, "timing, start of the ramp less the drop across R_on"),
    Parameter("vod16_mv", "mV", 1e-3, "timing, ramp past Vtrip until rst rises at 16 nA"),
    Parameter("vod160_mv", "mV", 1e-3, "timing, ramp past Vtrip until rst rises at 160 nA"),
    Parameter("vodratio0", "", 1.0, "slopes, V_od on code 0's ramp over V_od on code 32's, 16 nA"),
    Parameter("vodratio63", "", 1.0, "slopes, V_od on code 63's ramp over V_od on code 32's, 16 nA"),
    Parameter("kos16", "", 1.0, "mirror, ios over iin at 16 nA"),
    Parameter("kos160", "", 1.0, "mirror, ios over iin at 160 nA"),
    Parameter("qos_fc", "fC", 1e-15, "timing, rst width at 16 and 160 nA"),
    Parameter("tos_fixed_ns", "ns", 1e-9, "timing, rst width at 16 and 160 nA"),
)
UNITS = {parameter.name: parameter for parameter in TABLE}
# Trim code that the parameters other than cunit_ff are measured at, and the register's reset code
RESET_CODE = 32
CODES = range(64)


def _si(self, name):
    return getattr(self, name) * UNITS[name].scale


# One field for each row of the table, in its order, with si(name) giving the value in SI units
Parameters = make_dataclass("Parameters", [(parameter.name, float) for parameter in TABLE], frozen=True, namespace={"si": _si})


def _between(p, current, low, high):
    # Interpolate along ln I between the 16 and 160 nA runs, as weak inversion does
    share = math.log(current / p.si("i16_na")) / math.log(p.i160_na / p.i16_na)
    return low + (high - low) * share


def capacitance(p, current, code=RESET_CODE):
    """C(code) = C(32) + (code - 32) C_unit on vc, averaged over the swing, in F."""
    if code not in CODES:
        raise ValueError(f"trim code {code} lies outside 0 to 63")
    return _between(p, current, p.si("c16_ff"), p.si("c160_ff")) + (code - RESET_CODE) * p.si("cunit_ff")


def charge_current(p, current):
    """k_chg I - I_leak, the net current into vc during the ramp, in A."""
    return _between(p, current, p.kchg16, p.kchg160) * current - p.si("leak_pa")


def trip_voltage(p, current):
    """Static trip of the comparator at icmp, in V."""
    return _between(p, current, p.si("vtrip16_mv"), p.si("vtrip160_mv"))


def reset_voltage(p, current):
    """vc where the ramp starts, in V: the drop across R_on at ichg, then the switch's injection."""
    ichg = _between(p, current, p.kchg16, p.kchg160) * current
    return p.si("ron_kohm") * ichg + p.si("vinject_mv")


def ramp_time(p, current, code=RESET_CODE):
    """C (Vtrip - Vrst) / (k_chg I - I_leak), in s."""
    return capacitance(p, current, code) * (trip_voltage(p, current) - reset_voltage(p, current)) / charge_current(p, current)


def overdrive_ratio(p, code):
    """V_od at a code over V_od at code 32, along the code between the ends of the trim.

    A steeper ramp passes further beyond the trip within the comparator's own delay, so V_od does
    not stay fixed when the code moves C."""
    if code <= RESET_CODE:
        return 1 + (p.vodratio0 - 1) * (RESET_CODE - code) / (RESET_CODE - CODES[0])
    return 1 + (p.vodratio63 - 1) * (code - RESET_CODE) / (CODES[-1] - RESET_CODE)


def comparator_time(p, current, code=RESET_CODE):
    """t_cmp, in s: the ramp must pass the static trip by V_od(code) before rst rises."""
    overdrive = _between(p, current, p.si("vod16_mv"), p.si("vod160_mv")) * overdrive_ratio(p, code)
    return capacitance(p, current, code) * overdrive / charge_current(p, current)


def oneshot_time(p, current):
    """t_os = Q_os / (k_os I) + t_fixed, in s."""
    ios = _between(p, current, p.kos16, p.kos160) * current
    return p.si("qos_fc") / ios + p.si("tos_fixed_ns")


def period(p, current, code=RESET_CODE):
    """T = C(code) (Vtrip - Vrst) / (k_chg I - I_leak) + t_cmp + t_os, in s."""
    if not p.si("i16_na") / 2 <= current <= 2 * p.si("i160_na"):
        raise ValueError(f"control current {current:.3g} A lies outside the runs the parameters come from")
    return ramp_time(p, current, code) + comparator_time(p, current, code) + oneshot_time(p, current)


@dataclass(frozen=True)
class Model:
    """Parameters at the corner, and at the other supplies and temperatures of the corner's process."""

    corner: Parameters
    supply: tuple  # at the corner's temperature, by rising supply, the corner among them
    temperature: tuple  # at the corner's supply, by rising temperature, the corner among them


def _along(points, axis, name, level):
    levels = [getattr(point, axis) for point in points]
    return float(np.interp(level, levels, [getattr(point, name) for point in points]))


def at(m, vdd=None, temp=None):
    """The parameters at vdd (V) and temp (C): the corner's, moved along the supply and along the temperature.

    The two moves add, so the model holds no term in supply times temperature. The leakage rises
    exponentially with temperature, but at under 1e-4 of ichg its piecewise-linear course is enough.
    """
    corner = m.corner
    vdd = corner.vdd_v if vdd is None else vdd
    temp = corner.temp_c if temp is None else temp
    low, high = m.supply[0].vdd_v, m.supply[-1].vdd_v
    if not low - 1e-3 <= vdd <= high + 1e-3:
        raise ValueError(f"the model holds from {low} to {high} V, not at {vdd} V")
    low, high = m.temperature[0].temp_c, m.temperature[-1].temp_c
    if not low - 0.05 <= temp <= high + 0.05:
        raise ValueError(f"the model holds from {low} to {high} C, not at {temp} C")
    values = {"vdd_v": vdd, "temp_c": temp}
    for parameter in TABLE[2:]:
        name = parameter.name
        here = getattr(corner, name)
        values[name] = here + (_along(m.supply, "vdd_v", name, vdd) - here) + (_along(m.temperature, "temp_c", name, temp) - here)
    return check(Parameters(**values))


def frequency(m, current, vdd=None, temp=None, code=RESET_CODE):
    """f = 1/T at the control current I (A) and trim code, in Hz, at vdd (V) and temp (C), the corner's by default."""
    return 1 / period(at(m, vdd, temp), current, code)


def sink_frequency(m, vdd=None, temp=None):
    """f in Hz at the current that the bench sink draws when set to 16 nA, at vdd (V) and temp (C)."""
    p = at(m, vdd, temp)
    return 1 / period(p, p.si("i16_na"))


def build(points):
    """Sort parameter sets into a Model: the first is the corner, and each other one shares its supply or temperature."""
    corner = points[0]
    supply = sorted((point for point in points if abs(point.temp_c - corner.temp_c) <= 0.05), key=lambda point: point.vdd_v)
    temperature = sorted((point for point in points if abs(point.vdd_v - corner.vdd_v) <= 1e-3), key=lambda point: point.temp_c)
    for point in points:
        if point not in supply and point not in temperature:
            raise MeasureError(f"the point at {point.vdd_v} V and {point.temp_c} C shares neither supply nor temperature with the corner")
    for axis, line, unit, tolerance in ((supply, "vdd_v", "V", 1e-3), (temperature, "temp_c", "C", 0.05)):
        levels = [getattr(point, line) for point in axis]
        for lower, upper in zip(levels, levels[1:]):
            if upper - lower <= tolerance:
                raise MeasureError(f"two points lie at {upper} {unit} on the same axis")
    return Model(corner, tuple(supply), tuple(temperature))


def write(path, points):
    """Write parameter sets as blocks of 'name = number' lines, the corner's first."""
    blocks = ["\n".join(f"{parameter.name} = {getattr(point, parameter.name):.9g}" for parameter in TABLE) for point in points]
    Path(path).write_text("\n\n".join(blocks) + "\n")


def read(path):
    """Read a parameter file written by write() into a Model."""
    path = Path(path)
    text = read_text(path, "parameter file")

    # Split into blocks at blank lines
    blocks = [[]]
    for number, line in enumerate(text.splitlines(), 1):
        if line.strip():
            blocks[-1].append((number, line))
        elif blocks[-1]:
            blocks.append([])
    blocks = [block for block in blocks if block]
    if not blocks:
        raise MeasureError(f"{path}: missing parameter {TABLE[0].name}")
    return build([_parameters(path, block) for block in blocks])


def _parameters(path, block):
    values = read_assignments(block, f"{path}, block of line {block[0][0]}", "parameter", list(UNITS))
    return check(Parameters(**values))


def check(p):
    """Reject parameters that give no ramp or no pulse."""
    for name in ("i16_na", "c16_ff", "c160_ff", "cunit_ff", "vodratio0", "vodratio63", "kchg16", "kchg160", "kos16", "kos160", "qos_fc", "vdd_v"):
        if not getattr(p, name) > 0:
            raise MeasureError(f"parameter {name} = {getattr(p, name)} must be positive")
    if not p.i160_na > p.i16_na:
        raise MeasureError(f"i160_na = {p.i160_na} does not exceed i16_na = {p.i16_na}")
    for current in (p.si("i16_na"), p.si("i160_na")):
        if not charge_current(p, current) > 0:
            raise MeasureError(f"the leakage exceeds ichg at {current * 1e9:.0f} nA")
        if not trip_voltage(p, current) > reset_voltage(p, current):
            raise MeasureError(f"the trip lies below the reset level at {current * 1e9:.0f} nA")
        if not capacitance(p, current, CODES[0]) > 0:
            raise MeasureError(f"C on vc at code 0 is not positive at {current * 1e9:.0f} nA")
    return p
