# Waveform measurements

import numpy as np

from gtosc import MeasureError

RAIL_FRACTION = 0.1


def _waveform(t, *signals):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise MeasureError("a waveform needs at least two time points")
    arrays = [np.asarray(signal, dtype=float) for signal in signals]
    for array in arrays:
        if array.shape != t.shape:
            raise MeasureError(f"a signal has {array.size} points against {t.size} time points")
    for array in (t, *arrays):
        if not np.all(np.isfinite(array)):
            raise MeasureError("a waveform holds NaN or infinity")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time goes backwards")
    return t, arrays


def _supply(vdd):
    if not np.isfinite(vdd) or vdd <= 0:
        raise MeasureError(f"supply {vdd} V is not a positive voltage")
    return float(vdd)


def _count(count, name="count"):
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 1:
        raise MeasureError(f"{name} must be a whole number of at least 1, not {count!r}")
    return int(count)


def _span(t, t0, t1):
    if not t[0] <= t0 < t1 <= t[-1]:
        raise MeasureError(f"window {t0:.9g} to {t1:.9g} s does not lie inside the waveform ({t[0]:.9g} to {t[-1]:.9g} s)")


def _rising_edges(t, clk, vdd, needed):
    edges = crossings(t, clk, vdd / 2, "rise")
    if edges.size < needed:
        raise MeasureError(f"clk has {edges.size} rising edges and {needed} are needed")
    return edges


def _sample(t, v, x, side):
    # Take the value after (or before) a repeated time point, where ngspice steps at a breakpoint
    if side == "after":
        i = np.searchsorted(t, x, "right")
        if i > 0 and t[i - 1] == x:
            return v[i - 1]
    else:
        i = np.searchsorted(t, x, "left")
        if i < t.size and t[i] == x:
            return v[i]
    return np.interp(x, t, v)


def _integral(t, v, t0, t1):
    _span(t, t0, t1)
    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    values = np.concatenate(([_sample(t, v, t0, "after")], v[inside], [_sample(t, v, t1, "before")]))
    return float(np.sum(np.diff(times) * (values[:-1] + values[1:]) / 2))


def _positive(values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise MeasureError("at least two values are needed")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasureError(f"values must be positive: {values.tolist()}")
    return values


def _settling_edge(edges, tolerance, settled_count):
    if not np.isfinite(tolerance) or tolerance <= 0:
        raise MeasureError(f"tolerance must be positive, not {tolerance}")
    settled_count = _count(settled_count, "settled_count")
    spans = np.diff(edges)
    if spans.size < settled_count + 2:
        raise MeasureError(f"clk has {spans.size} whole periods and {settled_count + 2} are needed")
    settled = spans[-settled_count:].mean()

    # Find the first period after the last one outside the tolerance
    outside = np.flatnonzero(np.abs(spans - settled) > tolerance * settled)
    first = outside[-1] + 1 if outside.size else 0
    if first > spans.size - settled_count:
        raise MeasureError(f"clk has not settled: its last {settled_count} periods differ by more than the tolerance")
    return edges[first], settled


def crossings(t, v, level, edge):
    """Times where v crosses level, rising ("rise") or falling ("fall"), linearly interpolated."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    t, (v,) = _waveform(t, v)
    if edge == "rise":
        hit = (v[:-1] < level) & (v[1:] >= level)
    else:
        hit = (v[:-1] > level) & (v[1:] <= level)
    i = np.flatnonzero(hit)
    return t[i] + (level - v[i]) / (v[i + 1] - v[i]) * (t[i + 1] - t[i])


def periods(t, clk, vdd):
    """Periods between successive rising crossings of vdd/2, in s."""
    return np.diff(_rising_edges(t, clk, _supply(vdd), 2))


def frequency_khz(t, clk, vdd, count=4):
    """Frequency from the mean of the last `count` whole periods, in kHz."""
    count = _count(count)
    spans = periods(t, clk, vdd)
    if spans.size < count:
        raise MeasureError(f"clk has {spans.size} whole periods and {count} are needed")
    return float(1e-3 / spans[-count:].mean())


def repeat_pct(t, clk, vdd, count=8):
    """Spread (max - min) of the last `count` whole periods over their mean, in %."""
    count = _count(count)
    spans = periods(t, clk, vdd)
    if spans.size < count:
        raise MeasureError(f"clk has {spans.size} whole periods and {count} are needed")
    spans = spans[-count:]
    return float(100 * (spans.max() - spans.min()) / spans.mean())


def window(t, clk, vdd, count):
    """Rising clk edges `count` periods before the last one, and the last one."""
    count = _count(count)
    edges = _rising_edges(t, clk, _supply(vdd), count + 1)
    return float(edges[-1 - count]), float(edges[-1])


def average_current_na(t, current, t0, t1):
    """Mean of a current (A) over [t0, t1], in nA."""
    t, (current,) = _waveform(t, current)
    return 1e9 * _integral(t, current, t0, t1) / (t1 - t0)


def value_at(t, v, times):
    """Values of v linearly interpolated at the given times."""
    t, (v,) = _waveform(t, v)
    times = np.asarray(times, dtype=float)
    if times.size == 0:
        raise MeasureError("no times to sample at")
    if not np.all(np.isfinite(times)) or times.min() < t[0] or times.max() > t[-1]:
        raise MeasureError(f"a sample time lies outside the waveform ({t[0]:.9g} to {t[-1]:.9g} s)")
    values = np.interp(times, t, v)
    return float(values) if values.ndim == 0 else values


def good_periods(t, clk, phi1, phi2, vdd, count=4):
    """How many of the last `count` clk periods have clean rails, alternating phases and no overlap."""
    t, (clk, phi1, phi2) = _waveform(t, clk, phi1, phi2)
    vdd = _supply(vdd)
    count = _count(count)
    half, high_rail, low_rail = vdd / 2, (1 - RAIL_FRACTION) * vdd, RAIL_FRACTION * vdd

    # Take the counted periods and the one before them
    edges = _rising_edges(t, clk, vdd, count + 2)[-count - 2:]

    # Judge each period
    good = 0
    previous = None
    for k in range(count + 1):
        start, end = edges[k], edges[k + 1]
        middle = (start + end) / 2
        first = np.searchsorted(t, start, "left")
        last = np.searchsorted(t, end, "right")
        clk_part, phi1_part, phi2_part = clk[first:last], phi1[first:last], phi2[first:last]

        # Name the high phase at the midpoint
        phi1_middle, phi2_middle = np.interp(middle, t, phi1), np.interp(middle, t, phi2)
        if phi1_middle > half and phi2_middle <= half:
            high, high_part, low_part = "phi1", phi1_part, phi2_part
        elif phi2_middle > half and phi1_middle <= half:
            high, high_part, low_part = "phi2", phi2_part, phi1_part
        else:
            high = None
        if k == 0:
            previous = high
            continue

        # Check rails, alternation and overlap
        ok = (
            high is not None
            and high != previous
            and clk_part.max() >= high_rail
            and clk_part.min() <= low_rail
            and np.any((high_part >= high_rail) & (low_part <= low_rail))
            and all(value >= high_rail or value <= low_rail for value in (phi1_middle, phi2_middle))
            and not np.any((phi1_part > half) & (phi2_part > half))
        )
        good += bool(ok)
        previous = high
    return good


def gap_ns(t, phi1, phi2, vdd, t0, t1):
    """Smallest non-overlap gap at vdd/2 after a phase falls in [t0, t1], in ns; negative on overlap."""
    t, (phi1, phi2) = _waveform(t, phi1, phi2)
    half = _supply(vdd) / 2
    _span(t, t0, t1)

    # Pair each fall with the other phase's rise
    smallest = []
    for falling_name, falling, rising_name, rising in (("phi1", phi1, "phi2", phi2), ("phi2", phi2, "phi1", phi1)):
        falls = crossings(t, falling, half, "fall")
        falls = falls[(falls >= t0) & (falls <= t1)]
        rises = crossings(t, rising, half, "rise")
        gaps = []
        for fall in falls:
            if np.interp(fall, t, rising) > half:
                earlier = rises[rises < fall]
                if earlier.size == 0:
                    raise MeasureError(f"{rising_name} is high from the start through the {falling_name} fall at {fall:.9g} s")
                gaps.append(earlier[-1] - fall)
            else:
                later = rises[rises >= fall]
                if later.size:
                    gaps.append(later[0] - fall)
        if not gaps:
            raise MeasureError(f"no {falling_name} fall followed by a {rising_name} rise between {t0:.9g} and {t1:.9g} s")
        smallest.append(min(gaps))
    return float(1e9 * min(smallest))


def extra_charge_pct(t, idd, iin, clk, rst, trip, vdd, count=4):
    """Supply charge per cycle beyond twice the control current, over the charge on the timing capacitor, in %."""
    t, (idd, iin, clk, rst, trip) = _waveform(t, idd, iin, clk, rst, trip)
    vdd = _supply(vdd)
    count = _count(count)
    t0, t1 = window(t, clk, vdd, count)

    # Integrate the supply and control charges
    supply_charge = _integral(t, idd, t0, t1)
    input_charge = _integral(t, iin, t0, t1)
    if input_charge <= 0:
        raise MeasureError("iin is not a positive current over the window")
    mirror_charge = 2 * input_charge

    # Time the ramps from rst falling to trip rising
    resets = crossings(t, rst, vdd / 2, "fall")
    resets = resets[(resets >= t0) & (resets <= t1)]
    trips = crossings(t, trip, vdd / 2, "rise")
    if resets.size == 0:
        raise MeasureError(f"rst does not fall between {t0:.9g} and {t1:.9g} s")
    ramps = []
    for reset in resets:
        later = trips[trips > reset]
        if later.size == 0:
            raise MeasureError(f"trip does not rise after rst falls at {reset:.9g} s")
        ramps.append(later[0] - reset)
    ramp_charge = input_charge / (t1 - t0) * np.mean(ramps)
    return float(100 * ((supply_charge - mirror_charge) / count) / ramp_charge)


def start_periods(t, clk, supply, vdd, tolerance=0.05, settled_count=2):
    """Settled periods from the start of the supply ramp to the first clk edge of the settled run."""
    t, (clk, supply) = _waveform(t, clk, supply)
    vdd = _supply(vdd)

    # Find the start of the supply ramp
    level = 0.01 * vdd
    if supply[0] > level:
        raise MeasureError("supply is already above 1% of vdd at the first time point")
    starts = crossings(t, supply, level, "rise")
    if starts.size == 0:
        raise MeasureError("supply never rises above 1% of vdd")
    ramp_start = starts[0]

    edges = crossings(t, clk, vdd / 2, "rise")
    edge, settled = _settling_edge(edges[edges >= ramp_start], tolerance, settled_count)
    return float((edge - ramp_start) / settled)


def spurious_edges(t, clk, supply, vdd, count=16, period_fraction=0.7, pulse_fraction=0.5):
    """Short periods and short clk high pulses over the `count` whole periods after the supply ramp ends.

    Returns the number of periods under period_fraction of their median, the number of high pulses
    (rise to the next fall at vdd/2) under pulse_fraction of their median, and the median period in s.
    """
    t, (clk, supply) = _waveform(t, clk, supply)
    vdd = _supply(vdd)
    count = _count(count)

    # Find the end of the supply ramp
    low, high = 0.01 * vdd, 0.99 * vdd
    if supply[0] > low:
        raise MeasureError("supply is already above 1% of vdd at the first time point")
    ends = crossings(t, supply, high, "rise")
    if ends.size == 0:
        raise MeasureError("supply never reaches 99% of vdd")
    ramp_end = ends[0]

    # Take the periods and pulses that follow it
    rises = crossings(t, clk, vdd / 2, "rise")
    rises = rises[rises > ramp_end]
    if rises.size < count + 1:
        raise MeasureError(f"clk has {max(rises.size - 1, 0)} whole periods after the supply ramp and {count} are needed")
    rises = rises[: count + 1]
    spans = np.diff(rises)
    falls = crossings(t, clk, vdd / 2, "fall")
    widths = []
    for rise in rises[:-1]:
        later = falls[falls > rise]
        widths.append(later[0] - rise)
    widths = np.array(widths)

    # Count the short ones against their medians
    median_period = float(np.median(spans))
    median_width = float(np.median(widths))
    short_periods = int(np.count_nonzero(spans < period_fraction * median_period))
    short_pulses = int(np.count_nonzero(widths < pulse_fraction * median_width))
    return short_periods, short_pulses, median_period


def settle_periods(t, clk, vdd, t_step, tolerance=0.05, settled_count=2):
    """Settled periods from a current step at t_step to the first clk edge of the settled run."""
    t, (clk,) = _waveform(t, clk)
    vdd = _supply(vdd)
    if not t[0] <= t_step <= t[-1]:
        raise MeasureError(f"step at {t_step:.9g} s lies outside the waveform ({t[0]:.9g} to {t[-1]:.9g} s)")
    edges = crossings(t, clk, vdd / 2, "rise")
    edge, settled = _settling_edge(edges[edges >= t_step], tolerance, settled_count)
    return float((edge - t_step) / settled)


def spread_pct(values, reference):
    """Spread (max - min) over a reference, in %."""
    values = _positive(values)
    if not np.isfinite(reference) or reference <= 0:
        raise MeasureError(f"reference must be positive, not {reference}")
    return float(100 * (values.max() - values.min()) / reference)


def drift_pct(values):
    """Spread (max - min) over the smallest value, in %."""
    values = _positive(values)
    return float(100 * (values.max() - values.min()) / values.min())
