# Test waveform generators

import numpy as np

EDGE = 2e-9
FREQ_COLUMNS = ("clk", "phi1", "phi2", "rst", "trip", "vc", "idd", "iin")


def sample(stop, step, signals):
    """Sample piecewise-linear signals on a grid that holds every breakpoint, so crossings interpolate exactly."""
    grids = [np.arange(0.0, stop, step), [stop]]
    grids += [[time for time, _ in points] for points in signals.values()]
    grid = np.unique(np.concatenate(grids))
    grid = grid[(grid >= 0) & (grid <= stop)]
    columns = {"time": grid}
    for name, points in signals.items():
        times, values = zip(*points)
        if np.any(np.diff(times) <= 0):
            raise ValueError(f"breakpoints of {name} are not in order")
        columns[name] = np.interp(grid, times, values)
    return columns


def write(path, columns):
    """Write columns as ngspice wrdata does with wr_singlescale and wr_vecnames."""
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    lines += [" " + " ".join(f"{value:.8e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")
    return path


def pulses(edges, width, vdd, highs=None, lows=None):
    """Pulses whose rising and falling edges cross vdd/2 at each edge time and width later (one width or one for each edge)."""
    highs, lows = highs or {}, lows or {}
    widths = np.broadcast_to(width, np.shape(edges))
    points = [(0.0, 0.0)]
    low = 0.0
    for k, edge in enumerate(edges):
        high = highs.get(k, 1.0) * vdd
        points += [(edge - EDGE / 2, low), (edge + EDGE / 2, high)]
        low = lows.get(k, 0.0) * vdd
        points += [(edge + widths[k] - EDGE / 2, high), (edge + widths[k] + EDGE / 2, low)]
    return points


def edges_from(start, periods):
    return start + np.concatenate(([0.0], np.cumsum(periods)))


def clock(edges, vdd=1.8, stop=None, width=None, step=None):
    """A clk column with rising crossings of vdd/2 at the given times."""
    shortest = np.diff(edges).min()
    width = width or shortest / 4
    stop = stop or edges[-1] + shortest / 2
    return sample(stop, step or shortest / 50, {"clk": pulses(edges, width, vdd)})


def oscillator(
    periods,
    vdd=1.8,
    *,
    start=1e-6,
    pulse=0.4e-6,
    lead=50e-9,
    delay=5e-9,
    gaps=(20e-9, 30e-9),
    gap_at=None,
    sequence=None,
    weak_phase=None,
    clk_high=None,
    clk_low=None,
    iin=16e-9,
    extra=2e-9,
    spike=0.0,
    spike_width=100e-9,
    vc_trip=0.4,
    vc_reset=0.02,
):
    """The freq bench columns of an ideal oscillator whose period k runs from clk edge k to edge k + 1.

    The phase named in `sequence` rises at edge k. The one going low falls `delay` after the edge,
    and the other rises gaps[0] later (after phi1 falls) or gaps[1] later (after phi2 falls). idd
    carries a triangle of charge `spike` at each edge, so the supply charge beyond the mirror's two
    branches is extra * T + spike per period, and a ramp lasts T - pulse - lead.
    """
    edges = edges_from(start, periods)
    stop = edges[-1] + min(periods) / 2
    gap_at, weak_phase = gap_at or {}, weak_phase or {}
    sequence = sequence or ["phi1" if k % 2 == 0 else "phi2" for k in range(edges.size)]
    resets = np.broadcast_to(vc_reset, edges.shape)

    # Build the phases
    other = {"phi1": "phi2", "phi2": "phi1"}
    states = [other[sequence[0]]] + list(sequence)
    phases = {"phi1": [(0.0, vdd if states[0] == "phi1" else 0.0)], "phi2": [(0.0, vdd if states[0] == "phi2" else 0.0)]}
    for k, edge in enumerate(edges):
        falling, rising = states[k], states[k + 1]
        if falling == rising:
            continue
        fall = edge + delay
        rise = fall + gap_at.get(k, gaps[0] if falling == "phi1" else gaps[1])
        level = phases[falling][-1][1]
        phases[falling] += [(fall - EDGE / 2, level), (fall + EDGE / 2, 0.0)]
        high = weak_phase.get(k, 1.0) * vdd
        phases[rising] += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, high)]

    # Build the ramp and the reset
    vc = [(0.0, 0.0)]
    trip = [(0.0, 0.0)]
    for k, edge in enumerate(edges):
        vc += [(edge - lead, vc_trip), (edge, vc_trip), (edge + pulse / 2, resets[k]), (edge + pulse, resets[k])]
        trip += [(edge - lead - EDGE / 2, 0.0), (edge - lead + EDGE / 2, vdd), (edge + pulse / 2 - EDGE / 2, vdd), (edge + pulse / 2 + EDGE / 2, 0.0)]

    # Build the currents
    base = 2 * iin + extra
    idd = [(0.0, base)]
    for edge in edges:
        idd += [(edge, base), (edge + spike_width / 2, base + 2 * spike / spike_width), (edge + spike_width, base)]

    signals = {
        "clk": pulses(edges, pulse, vdd, clk_high, clk_low),
        "phi1": phases["phi1"],
        "phi2": phases["phi2"],
        "rst": pulses(edges, pulse, vdd),
        "trip": trip,
        "vc": vc,
        "idd": idd,
        "iin": [(0.0, iin), (stop, iin)],
    }
    return sample(stop, min(periods) / 200, signals)


def startup(periods, vdd=1.8, *, ramp_start=2e-6, ramp_time=10e-6, first_edge=5e-6):
    """clk and supply columns of a start-up run, with the supply ramp crossing 1% of vdd at ramp_start + ramp_time / 100."""
    edges = edges_from(first_edge, periods)
    shortest = min(periods)
    stop = edges[-1] + shortest / 2
    signals = {
        "clk": pulses(edges, shortest / 4, vdd),
        "supply": [(0.0, 0.0), (ramp_start, 0.0), (ramp_start + ramp_time, vdd), (stop, vdd)],
    }
    return sample(stop, shortest / 50, signals)


def step(edges, t_up, t_down, vdd=1.8, low=16e-9, high=160e-9):
    """clk and iin columns of a current step run, with iin stepping at t_up and back at t_down."""
    shortest = np.diff(edges).min()
    stop = edges[-1] + shortest / 2
    signals = {
        "clk": pulses(edges, shortest / 4, vdd),
        "iin": [(0.0, low), (t_up, low), (t_up + EDGE, high), (t_down, high), (t_down + EDGE, low), (stop, low)],
    }
    return sample(stop, shortest / 50, signals)


def ramp_train(
    periods, vdd=1.8, *, ramp_start=1e-6, ramp_time=100e-6, first_edge=60e-6, width=0.5e-6, widths=None, doubles=None
):
    """clk and supply columns of the edges bench, with the supply reaching 99% of vdd at ramp_start + 0.99 ramp_time.

    clk rises at each edge for `width`, or for widths[k] at edge k. doubles maps an edge k to the
    (delay, width) of a second pulse that rises `delay` after it.
    """
    edges = edges_from(first_edge, periods)
    widths = np.array([(widths or {}).get(k, width) for k in range(edges.size)])
    for k, (delay, second) in (doubles or {}).items():
        edges = np.append(edges, edges[k] + delay)
        widths = np.append(widths, second)
    order = np.argsort(edges)
    edges, widths = edges[order], widths[order]
    if np.any(edges[1:] - edges[:-1] <= widths[:-1] + EDGE):
        raise ValueError("a clk pulse overlaps the next one")
    stop = edges[-1] + min(periods) / 2
    signals = {
        "clk": pulses(edges, widths, vdd),
        "supply": [(0.0, 0.0), (ramp_start, 0.0), (ramp_start + ramp_time, vdd), (stop, vdd)],
    }
    return sample(stop, min(periods) / 50, signals)


def garble(path, keep=0.6):
    """Cut a written file inside the second value of a row, as a simulator stopped while writing leaves it."""
    lines = path.read_text().splitlines(keepends=True)
    row = max(int(keep * len(lines)), 1)
    fields = lines[row].split()
    path.write_text("".join(lines[:row]) + f" {fields[0]} {fields[1][:5]}")
    return path
