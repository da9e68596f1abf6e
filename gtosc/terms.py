# Period terms of the frequency model, and what moves them from one parameter set to another

import sys

from gtosc import MeasureError, model

# The parameters behind each term of T = C (Vtrip - Vrst) / (k_chg I - I_leak) + C V_od / (k_chg I - I_leak) + t_os,
# in the order in which they are taken from the second set
GROUPS = (
    ("C on vc", ("c16_ff", "c160_ff", "cunit_ff")),
    ("swing Vtrip - Vrst", ("vtrip16_mv", "vtrip160_mv", "ron_kohm", "vinject_mv")),
    ("comparator overdrive V_od", ("vod16_mv", "vod160_mv", "vodratio0", "vodratio63")),
    ("one-shot t_os", ("kos16", "kos160", "qos_fc", "tos_fixed_ns")),
    ("charging current k_chg I - I_leak", ("kchg16", "kchg160", "leak_pa")),
)


def terms(p, current):
    """The three terms of the period at the control current (A), in s."""
    return {
        "ramp": model.ramp_time(p, current),
        "comparator": model.comparator_time(p, current),
        "one-shot": model.oneshot_time(p, current),
    }


def steps(first, second, current):
    """Frequency (Hz) as the groups of parameters are taken from the second set one after the other.

    Returns (name, frequency) pairs, starting with the first set and ending with the second, so the
    differences between neighbours add up to the whole change."""
    values = {name: getattr(first, name) for name in model.UNITS}
    rows = [("first set", 1 / model.period(first, current))]
    for name, names in GROUPS:
        for parameter in names:
            values[parameter] = getattr(second, parameter)
        rows.append((name, 1 / model.period(model.check(model.Parameters(**values)), current)))
    return rows


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m gtosc.terms FIRST_PARAMETERS.txt SECOND_PARAMETERS.txt", file=sys.stderr)
        return 2
    try:
        first, second = (model.read(path).corner for path in argv)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    current = first.si("i16_na")
    print(f"terms at {current * 1e9:.2f} nA, us: first set, second set")
    for (name, a), b in zip(terms(first, current).items(), terms(second, current).values()):
        print(f"  {name:12s} {a * 1e6:9.3f} {b * 1e6:9.3f}")
    print("frequency as each group is taken from the second set, kHz, and its step")
    rows = steps(first, second, current)
    previous = rows[0][1]
    for name, frequency in rows:
        print(f"  {name:34s} {frequency * 1e-3:8.3f} {(frequency - previous) * 1e-3:+8.3f}")
        previous = frequency
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
