#!/usr/bin/env python3
# gt_osc core layout

import os
import sys

import gdstk

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "hvtp": (78, 44), "lvtn": (125, 44), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "urpm": (79, 20),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}
GRID = 0.005

# Logic rows: vss rail at y = 0, N row, channel of met1 tracks, P row, vdd rail
TRACK = 0.23
TRACK_PITCH = 0.40
TRACKS = 9
CHANNEL_GAP = 0.42
WIDTH_MAX = 1.0
TAP_GAP = 0.30
CONTACT = 0.34


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), *LAYERS[layer]))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def column(start, stop, size, pitch):
    """Centres of contacts of one size, as many as fit between start and stop, centred."""
    count = max(1, int((stop - start - size) / pitch + 1e-9) + 1)
    first = (start + stop) / 2 - (count - 1) * pitch / 2
    return [first + index * pitch for index in range(count)]


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABELS[layer][0], texttype=LABELS[layer][1]))


def via1(cell, x, y):
    square(cell, "via1", x, y, 0.15)
    rect(cell, "met1", x - 0.16, y - 0.145, x + 0.16, y + 0.145)
    rect(cell, "met2", x - 0.16, y - 0.14, x + 0.16, y + 0.14)


def via2(cell, x, y):
    square(cell, "via2", x, y, 0.2)
    rect(cell, "met2", x - 0.185, y - 0.14, x + 0.185, y + 0.14)
    square(cell, "met3", x, y, 0.5)


def via3(cell, x, y):
    square(cell, "via3", x, y, 0.2)
    square(cell, "met3", x, y, 0.5)
    square(cell, "met4", x, y, 0.4)


def parse(token):
    """A gate token 'net:L', with h for hvt, l for lvt and wW for a width other than 0.42."""
    net, size = token.split(":")
    width = 0.42
    if "w" in size:
        size, width = size.split("w")
        width = float(width)
    flavour = ""
    if size[-1] in "hl":
        flavour, size = {"h": "hvt", "l": "lvt"}[size[-1]], size[:-1]
    return net, float(size), width, flavour


class Logic:
    """P and N devices in two rows over shared slots, with the channel of met1 tracks between them.

    Slots alternate between source-drain nodes (even) and gates (odd). A node names its net, or is
    None where the diffusion breaks. Devices in one column with the same gate net share one poly,
    and nodes in one column with the same net share one li1 strap.
    """

    def __init__(self, cell, p, n, tracks, count=TRACKS, widths=(WIDTH_MAX, WIDTH_MAX), rails=("vdd", "vss")):
        if len(p) != len(n) or len(p) % 2 == 0:
            raise ValueError(f"{cell.name}: slot lists of unequal or even length")
        if len(tracks) > count:
            raise ValueError(f"{cell.name}: {len(tracks)} tracks in a channel of {count}")
        self.cell = cell
        self.rows = {"p": p, "n": n}
        self.rails = {"p": rails[0], "n": rails[1]}
        self.widths = {"n": widths[0], "p": widths[1]}
        self.track_of = {net: index for index, nets in enumerate(tracks) for net in nets}
        self.channel0 = TAP_GAP + 0.205 + widths[0] + CHANNEL_GAP
        self.edges = {"n": self.channel0 - CHANNEL_GAP, "p": self.channel0 + (count - 1) * TRACK_PITCH + CHANNEL_GAP}
        self.top = self.edges["p"] + widths[1] + TAP_GAP + 0.205
        self.place()
        self.check()

    def check(self):
        """Each column's P net must run on a higher track than its N net, two higher under gates."""
        for index, (top, bottom) in enumerate(zip(self.rows["p"], self.rows["n"])):
            if not (top and bottom):
                continue
            top, bottom = top.split(":")[0], bottom.split(":")[0]
            if top == bottom or top not in self.track_of or bottom not in self.track_of:
                continue
            gap = self.track_of[top] - self.track_of[bottom]
            if gap < (2 if index % 2 else 1):
                raise ValueError(f"{self.cell.name}: slot {index} has {top} above {bottom} on tracks "
                                 f"{self.track_of[top]} and {self.track_of[bottom]}")

    def track_y(self, net):
        return self.channel0 + self.track_of[net] * TRACK_PITCH

    def place(self):
        """x of every slot: nodes keep CONTACT from each gate centre and clear its edge."""
        count = len(self.rows["p"])
        self.x = [0.0] * count
        x = 0.6
        for index in range(count):
            if index % 2 == 0:
                self.x[index] = x
                continue
            lengths = [parse(row[index])[1] for row in self.rows.values() if row[index]]
            half = max(lengths) / 2 if lengths else 0.2
            step = max(CONTACT, half + 0.14, half + 0.18)
            self.x[index] = x + step
            x += 2 * step
        self.x[-1] = x
        self.width = x + 0.6

    def diff_y(self, side, width):
        edge = self.edges[side]
        if width > self.widths[side]:
            raise ValueError(f"{self.cell.name}: a device {width} wide in a row of {self.widths[side]}")
        return (edge - width, edge) if side == "n" else (edge, edge + width)

    def draw(self, ports=()):
        """Draw the rows; ports are (net, slot) pairs, each with a via up to met2 on its track."""
        cell = self.cell
        self.spans = {}
        self.ties = {}
        self.ports = {}
        for net, slot in ports:
            self.span(net, self.x[slot])
        for side, row in self.rows.items():
            rail = self.rails[side]
            rail_y = 0.0 if side == "n" else self.top
            implant = "nsdm" if side == "n" else "psdm"

            # Gates
            for index in range(1, len(row), 2):
                if not row[index]:
                    continue
                net, length, width, flavour = parse(row[index])
                x = self.x[index]
                left, right = self.x[index - 1], self.x[index + 1]
                y0, y1 = self.diff_y(side, width)
                ends = []
                for neighbour in (index - 2, index + 2):
                    narrower = 0 < neighbour < len(row) and row[neighbour] and parse(row[neighbour])[2] < width
                    ends.append(0.08 if narrower else 0.145)
                rect(cell, "diff", left - ends[0], y0, right + ends[1], y1)
                rect(cell, "poly", x - length / 2, y0 - 0.13, x + length / 2, y1 + 0.13)
                if flavour:
                    rect(cell, {"hvt": "hvtp", "lvt": "lvtn"}[flavour], left, y0 - 0.18, right, y1 + 0.18)
                other = self.rows["p" if side == "n" else "n"][index]
                if net == rail:
                    self.tie(side, index, y0 if side == "p" else y1)
                elif other and parse(other)[0] == net and side == "p":
                    neck = min(length, 0.27) / 2
                    rect(cell, "poly", x - neck, self.edges["n"], x + neck, self.edges["p"])
                    self.gate_contact(x, net)
                elif not (other and parse(other)[0] == net):
                    pad = self.track_y(net)
                    neck = min(length, 0.27) / 2
                    if side == "n":
                        rect(cell, "poly", x - neck, y1, x + neck, pad)
                    else:
                        rect(cell, "poly", x - neck, pad, x + neck, y0)
                    self.gate_contact(x, net)

            # Nodes
            for index in range(0, len(row), 2):
                net = row[index]
                if not net:
                    continue
                widths = [parse(row[i])[2] for i in (index - 1, index + 1) if 0 <= i < len(row) and row[i]]
                y0, y1 = self.diff_y(side, min(widths))
                x = self.x[index]
                licons = column(y0 + 0.06, y1 - 0.06, 0.17, CONTACT)
                for y in licons:
                    square(cell, "licon", x, y, 0.17)
                low, high = licons[0] - 0.165, licons[-1] + 0.165
                if net == rail:
                    low, high = (min(low, rail_y - 0.085), high) if side == "n" else (low, max(high, rail_y + 0.085))
                other = self.rows["p" if side == "n" else "n"][index]
                if net in self.track_of:
                    y = self.track_y(net)
                    low, high = min(low, y - 0.085), max(high, y + 0.085)
                    if side == "n" or other != net:
                        square(cell, "mcon", x, y, 0.17)
                        self.span(net, x)
                if other == net:
                    low, high = min(low, self.edges["n"] - 0.1), max(high, self.edges["p"] + 0.1)
                if index in self.ties.get(side, {}):
                    tie = self.ties[side][index]
                    low, high = min(low, tie - 0.085), max(high, tie + 0.085)
                rect(cell, "li", x - 0.085, low, x + 0.085, high)

            # Implant over the row
            if any(row[1::2]):
                y0, y1 = self.diff_y(side, self.widths[side])
                rect(cell, implant, 0.075, y0 - 0.125, self.width - 0.075, y1 + 0.125)

        self.draw_rails()
        self.draw_tracks()
        for net, slot in ports:
            x, y = self.x[slot], self.track_y(net)
            via1(cell, x, y)
            label(cell, "met2", net, x, y)
            self.ports[net] = (x, y)
        for side, y in (("n", 0.0), ("p", self.top)):
            if self.rails[side]:
                label(cell, "met1", self.rails[side], 0.3, y)
        return self

    def tie(self, side, index, edge):
        """A gate on the rail: its pad stands just inside the channel and joins the node on its left."""
        cell = self.cell
        x, left = self.x[index], self.x[index - 1]
        y = edge + 0.3 if side == "n" else edge - 0.3
        half = max(parse(self.rows[side][index])[1] / 2, 0.135)
        rect(cell, "poly", x - half, min(y - 0.165, edge), x + half, max(y + 0.165, edge))
        square(cell, "licon", x, y, 0.17)
        rect(cell, "npc", x - 0.185, y - 0.215, x + 0.185, y + 0.215)
        rect(cell, "li", left - 0.085, y - 0.085, x + 0.085, y + 0.085)
        rect(cell, "li", x - 0.085, y - 0.165, x + 0.085, y + 0.165)
        self.ties.setdefault(side, {})[index - 1] = y

    def gate_contact(self, x, net):
        cell = self.cell
        y = self.track_y(net)
        rect(cell, "poly", x - 0.135, y - 0.165, x + 0.135, y + 0.165)
        square(cell, "licon", x, y, 0.17)
        rect(cell, "npc", x - 0.185, y - 0.215, x + 0.185, y + 0.215)
        rect(cell, "li", x - 0.085, y - 0.165, x + 0.085, y + 0.165)
        square(cell, "mcon", x, y, 0.17)
        self.span(net, x)

    def span(self, net, x):
        low, high = self.spans.get(net, (x, x))
        self.spans[net] = (min(low, x), max(high, x))

    def draw_rails(self):
        """Tap strips under met1 rails along the whole row, and the well over the P row."""
        cell = self.cell
        for y, implant, side in ((0.0, "psdm", "n"), (self.top, "nsdm", "p")):
            if not self.rails[side]:
                continue
            rect(cell, "tap", 0.2, y - 0.205, self.width - 0.2, y + 0.205)
            rect(cell, implant, 0.075, y - 0.33, self.width - 0.075, y + 0.33)
            rect(cell, "li", 0.2, y - 0.085, self.width - 0.2, y + 0.085)
            for x in column(0.3, self.width - 0.3, 0.17, CONTACT):
                square(cell, "licon", x, y, 0.17)
            for x in column(0.3, self.width - 0.3, 0.17, 0.38):
                square(cell, "mcon", x, y, 0.17)
            rect(cell, "met1", 0.0, y - 0.24, self.width, y + 0.24)
        well = self.edges["p"] - 0.18 - (0.0)
        rect(cell, "nwell", -0.2, well - 0.2, self.width + 0.2, self.top + 0.6)

    def draw_tracks(self):
        ends = {}
        for net, (low, high) in self.spans.items():
            ends.setdefault(self.track_of[net], []).append((low - 0.145, high + 0.145, net))
            y = self.track_y(net)
            rect(self.cell, "met1", low - 0.145, y - TRACK / 2, high + 0.145, y + TRACK / 2)
        for track, pieces in ends.items():
            pieces.sort()
            for (_, high, net), (low, _, other) in zip(pieces, pieces[1:]):
                if low - high < 0.14:
                    raise ValueError(f"{self.cell.name}: {net} and {other} overlap on track {track}")



def comparator(library):
    """Current comparator with its latch and clear."""
    cell = library.new_cell("gt_comparator")

    # Clear and sense path, then the latch and output inverter, then the input between dummies
    p = ["rstb", "rst:0.35h", "vdd", "rst:0.35h", "top", "trip:0.35h", "cut", "x:0.5", "sense",
         None, None, None, None, None, "x", "rstb:0.35h", "vdd", "x:0.35h", "trip",
         None, None, None, None, None, None, None, None, None, None]
    n = ["rstb", "rst:0.5", "vss", "rst:0.5", "sense", "sense:0.5", "vss", None, None,
         None, "vss", "rstb:0.5", "hold", "trip:0.5", "x", "sense:0.5w0.84", "vss", "x:0.5", "trip",
         None, "vss", "vss:1w1", "vss", "vc:8w1", "x", "vc:8w1", "vss", "vss:1w1", "vss"]
    tracks = [["vc"], ["x"], ["sense"], ["rst"], ["trip"], ["rstb"]]
    Logic(cell, p, n, tracks).draw((("vc", 24), ("x", 18), ("rst", 4), ("trip", 16)))
    return cell


LEAVES = (comparator,)


def main(folder):
    os.makedirs(folder, exist_ok=True)
    for build in LEAVES:
        library = gdstk.Library("gt_osc", unit=1e-6, precision=1e-9)
        cell = build(library)
        path = os.path.join(folder, cell.name + ".gds")
        library.write_gds(path)
        (x0, y0), (x1, y1) = cell.bounding_box()
        print(f"wrote {path}, {x1 - x0:.2f} x {y1 - y0:.2f} um")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
