# Wiring capacitance of an extracted netlist

import sys

from gtosc import MeasureError, read_text

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}


def value(text, source, number):
    """A SPICE number such as 1.2e-15, 3.4f or 0.5p, in farads."""
    lowered = text.lower()
    scale = 1.0
    if lowered and lowered[-1] in UNITS:
        lowered, scale = lowered[:-1], UNITS[lowered[-1]]
    try:
        return float(lowered) * scale
    except ValueError:
        raise MeasureError(f"{source}: line {number} holds no capacitance in {text!r}") from None


def read(path):
    """Total wiring capacitance on each net, in F: every capacitor line counts on both its nets.

    Devices (X lines) are passed over, so a MIM or a gate adds nothing; a coupling capacitor adds to
    both nets, as the charge that a swing on one net moves through it.
    """
    text = read_text(path, "extracted netlist")
    totals = {}
    inside = False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = True
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("c"):
            if len(words) < 4:
                raise MeasureError(f"{path}: line {number} is a capacitor without two nets and a value")
            farads = value(words[3], path, number)
            for net in {words[1], words[2]}:
                totals[net] = totals.get(net, 0.0) + farads
    if not inside and not totals:
        raise MeasureError(f"{path}: no subcircuit with capacitors")
    return totals


def main(argv):
    if not argv:
        print("usage: python3 -m gtosc.wiring EXTRACTED.spice [...]", file=sys.stderr)
        return 2
    for path in argv:
        try:
            totals = read(path)
        except MeasureError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        print(f"{path}: wiring capacitance by net, fF")
        for net, farads in sorted(totals.items(), key=lambda item: -item[1]):
            print(f"  {net:24s} {farads * 1e15:8.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
