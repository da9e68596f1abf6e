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


def by_cell(text, source):
    """Wiring capacitance between each pair of nets, in F, keyed by the sorted pair, for each subcircuit.

    Devices (X lines) are passed over, so a MIM or a gate adds nothing.
    """
    cells = {}
    cell = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            cell = words[1]
            cells.setdefault(cell, {})
        elif head == ".ends":
            cell = None
        elif cell is not None and head.startswith("c"):
            if len(words) < 4:
                raise MeasureError(f"{source}: line {number} is a capacitor without two nets and a value")
            pair = tuple(sorted((words[1], words[2])))
            cells[cell][pair] = cells[cell].get(pair, 0.0) + value(words[3], source, number)
    return cells


def pairs(path):
    """Wiring capacitance between each pair of nets over all subcircuits of an extracted netlist, in F."""
    between = {}
    for cell in by_cell(read_text(path, "extracted netlist"), path).values():
        for pair, farads in cell.items():
            between[pair] = between.get(pair, 0.0) + farads
    if not between:
        raise MeasureError(f"{path}: no subcircuit with capacitors")
    return between


def read(path):
    """Total wiring capacitance on each net, in F: a coupling capacitor adds to both its nets, as the
    charge that a swing on one net moves through it, and a capacitor from a net to itself counts once."""
    totals = {}
    for pair, farads in pairs(path).items():
        for net in set(pair):
            totals[net] = totals.get(net, 0.0) + farads
    return totals


def neighbours(path, net):
    """Wiring capacitance from one net to each other net, in F."""
    found = {}
    for pair, farads in pairs(path).items():
        if net in pair:
            other = pair[1] if pair[0] == net else pair[0]
            found[other] = found.get(other, 0.0) + farads
    if not found:
        raise MeasureError(f"{path}: no capacitor on net {net}")
    return found


def main(argv):
    net = None
    if argv[:1] == ["--net"] and len(argv) > 1:
        net, argv = argv[1], argv[2:]
    if not argv:
        print("usage: python3 -m gtosc.wiring [--net NET] EXTRACTED.spice [...]", file=sys.stderr)
        return 2
    for path in argv:
        try:
            totals = neighbours(path, net) if net else read(path)
        except MeasureError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        print(f"{path}: wiring capacitance " + (f"from {net} to each net, fF" if net else "by net, fF"))
        for other, farads in sorted(totals.items(), key=lambda item: -item[1]):
            print(f"  {other:24s} {farads * 1e15:8.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
