#!/usr/bin/env python3
# gt_osc core layout

import os
import sys
from types import SimpleNamespace

import gdstk

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "hvtp": (78, 44), "lvtn": (125, 44), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "urpm": (79, 20),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
GRID = 0.005

# Logic rows: vss rail at y = 0, N row, channel of met1 tracks, P row, vdd rail
TRACK = 0.23
TRACK_PITCH = 0.40
TRACKS = 9
CHANNEL_GAP = 0.42
WIDTH_MAX = 1.0
TAP_GAP = 0.30
CONTACT = 0.34

# lvtn encloses its gate by 0.18 and keeps 0.235 from any other gate along the diffusion
LVTN_ENCLOSURE = 0.18
LVTN_SPACE = 0.235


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
    """via2 on a met2 pad that runs along a vertical met2 wire; the met3 above is the caller's."""
    square(cell, "via2", x, y, 0.2)
    rect(cell, "met2", x - 0.14, y - 0.185, x + 0.14, y + 0.185)


def tap_rail(cell, y, width, implant, start=0.0):
    """A tap strip under a met1 rail from start to width, contacted along its length."""
    rect(cell, "tap", start + 0.2, y - 0.205, width - 0.2, y + 0.205)
    rect(cell, implant, start, y - 0.33, width, y + 0.33)
    rect(cell, "li", start + 0.2, y - 0.085, width - 0.2, y + 0.085)
    for x in column(start + 0.3, width - 0.3, 0.17, CONTACT):
        square(cell, "licon", x, y, 0.17)
    for x in column(start + 0.3, width - 0.3, 0.17, 0.38):
        square(cell, "mcon", x, y, 0.17)
    rect(cell, "met1", start, y - 0.24, width, y + 0.24)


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
            gates = [parse(row[index]) for row in self.rows.values() if row[index]]
            half = max(gate[1] for gate in gates) / 2 if gates else 0.2
            step = max([CONTACT, half + 0.14, half + 0.18] +
                       [gate[1] / 2 + LVTN_SPACE for gate in gates if gate[3] == "lvt"])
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
        self.mcons = {}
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
                if flavour == "hvt":
                    rect(cell, "hvtp", left, y0 - 0.18, right, y1 + 0.18)
                elif flavour == "lvt":
                    edge = length / 2 + LVTN_ENCLOSURE
                    rect(cell, "lvtn", x - edge, y0 - LVTN_ENCLOSURE, x + edge, y1 + LVTN_ENCLOSURE)
                other = self.rows["p" if side == "n" else "n"][index]
                if net == rail:
                    self.tie(side, index, y0 if side == "p" else y1)
                elif other and parse(other)[0] == net and side == "p":
                    neck = min(length, parse(other)[1], 0.27) / 2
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
                        self.contact(net, x)
                if other == net:
                    low, high = min(low, self.edges["n"] - 0.1), max(high, self.edges["p"] + 0.1)
                if index in self.ties.get(side, {}):
                    tie = self.ties[side][index]
                    low, high = min(low, tie - 0.085), max(high, tie + 0.085)
                rect(cell, "li", x - 0.085, low, x + 0.085, high)

            # Implant over the row
            if any(row[1::2]):
                y0, y1 = self.diff_y(side, self.widths[side])
                rect(cell, implant, 0.0, y0 - 0.125, self.width, y1 + 0.125)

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
        y = edge + 0.33 if side == "n" else edge - 0.33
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
        self.contact(net, x)

    def contact(self, net, x):
        """An mcon on the net's track, or an li bridge to its neighbour one column away, too close for a second mcon."""
        y = self.track_y(net)
        near = [other for other in self.mcons.setdefault(net, []) if abs(other - x) < 0.36]
        if near:
            rect(self.cell, "li", min(x, near[0]) - 0.085, y - 0.085, max(x, near[0]) + 0.085, y + 0.085)
        else:
            square(self.cell, "mcon", x, y, 0.17)
            self.mcons[net].append(x)
        self.span(net, x)

    def span(self, net, x):
        low, high = self.spans.get(net, (x, x))
        self.spans[net] = (min(low, x), max(high, x))

    def draw_rails(self):
        """Tap strips under met1 rails along the whole row, and the well over the P row."""
        cell = self.cell
        for y, implant, side in ((0.0, "psdm", "n"), (self.top, "nsdm", "p")):
            if self.rails[side]:
                tap_rail(cell, y, self.width, implant)
        if any(self.rows["p"][1::2]):
            rect(cell, "nwell", 0.0, self.edges["p"] - 0.38, self.width, self.top + 0.4)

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

    # Input between dummies at the mirror's end, then the latch and output inverter, then the
    # clear and sense path next to the reset switch
    p = [None, None, None, None, None, None, None, None, None, None,
         "trip", "x:0.35h", "vdd", "rstb:0.35h", "x", None, None, None, None, None,
         "sense", "x:0.5", "cut", "trip:0.35h", "top", "rst:0.35h", "vdd", "rst:0.35h", "rstb"]
    n = ["vss", "vss:1w1", "vss", "vc:8w1", "x", "vc:8w1", "vss", "vss:1w1", "vss", None,
         "trip", "x:0.5", "vss", "sense:0.5w0.84", "x", "trip:0.5", "hold", "rstb:0.5", "vss", None,
         None, None, "vss", "sense:0.5", "sense", "rst:0.5", "vss", "rst:0.5", "rstb"]
    tracks = [["vc"], ["x"], ["sense"], ["rst"], ["trip"], ["rstb"]]
    return cell, Logic(cell, p, n, tracks).draw((("vc", 3), ("x", 4), ("rst", 24), ("trip", 12)))


def mirror(library):
    """Control current mirror."""
    cell = library.new_cell("gt_mirror")

    # Input (A) and charging (B) units in the order A B B A between dummies: the two copies share one
    # centroid, so a linear gradient of V_T or oxide along the row cancels between them, and the
    # dummies give the end units the same neighbours as the inner ones. Each unit is a bottom device
    # and its cascode on one strip, so ain and achg need no contact to the outside. The units share
    # vdd in pairs and ichg in the middle, and every gate sits on iin.
    unit = "iin:12w12"
    cascode = "iin:1.5w12"
    p = ["icmp", "iin:0.5w5", "acmp", "iin:8w5", "vdd", None, "vdd", "vdd:12w12", "vdd", None,
         "iin", cascode, "ain", unit, "vdd", unit, "achg", cascode, "ichg", cascode, "achg", unit, "vdd", unit, "ain",
         cascode, "iin", None, "vdd", "vdd:12w12", "vdd", None, "vdd", "iin:6w2.5", "ios"]
    n = [None] * len(p)
    tracks = [["ios", "icmp"], ["ichg"], ["achg"], ["ain"], ["iin"]]
    logic = Logic(cell, p, n, tracks, count=len(tracks), widths=(0.0, 12.0), rails=("vdd", None))
    return cell, logic.draw((("icmp", 0), ("iin", 10), ("ichg", 18), ("ios", 34)))


STRIP_PITCH = 8.0


def mim(cell, x0, y0, width, length):
    """cap_mim_m3_1: bottom plate on met3, top plate through via3 to met4; returns the met3 outline."""
    plate = (x0, y0, x0 + width + 0.28, y0 + length + 0.28)
    rect(cell, "met3", *plate)
    cx0, cy0 = x0 + 0.14, y0 + 0.14
    rect(cell, "capm", cx0, cy0, cx0 + width, cy0 + length)

    # The top plate is reached through columns of via3 under met4 strips, STRIP_PITCH apart and joined
    # along the lower edge, not under a met4 sheet. The extraction counts met4 over the bottom plate
    # beside the MIM device: gt_ramp gave 46.9 fF from vc to vss with a sheet, 27.6 fF with strips 4 um
    # apart and 19.0 fF at 8 um (signoff extract). The top plate spreads the nA of the ramp between
    # strips with no measurable drop.
    rect(cell, "met4", cx0 + 0.195, cy0 + 0.195, cx0 + width - 0.195, cy0 + 0.595)
    for x in column(cx0 + 0.4, cx0 + width - 0.4, 0.4, STRIP_PITCH):
        rect(cell, "met4", x - 0.2, cy0 + 0.195, x + 0.2, cy0 + length - 0.195)
        for y in column(cy0 + 0.4, cy0 + length - 0.4, 0.2, 0.4):
            square(cell, "via3", x, y, 0.2)
    return plate


def ramp(library):
    """Reset switch in the logic row, as two fingers sharing vss."""
    cell = library.new_cell("gt_ramp")
    p = [None] * 5
    n = ["vc", "rst:1w0.75", "vss", "rst:1w0.75", "vc"]
    return cell, Logic(cell, p, n, [["vc"], ["rst"]], rails=(None, "vss")).draw((("vc", 0), ("rst", 3)))


def capacitor(cell, logic, x0, y0):
    """Timing capacitor of gt_ramp at (x0, y0), over the mirror's matched units.

    The kit's MIM rules keep other met3 and via2 off the plate but allow devices, met1 and met2 below it.
    Under it lie only the mirror's units and their tracks: vdd, iin, ain and achg, which hold still,
    and ichg, which is vc itself. The bottom plate, on vss, stands between them and vc, and no logic
    net runs under it, so nothing that switches couples into vc through the plate.
    """
    px0, py0, px1, py1 = mim(cell, x0, y0, *MIM_SIZE)

    # Bottom plate down to the vss rail on a tab below the capacitor, because via2 keeps off capm; the tab
    # runs along the plate's lower edge to the switch's vss node
    ground = logic.x[2]
    rect(cell, "met2", ground - 0.07, 0.0, ground + 0.07, py0 - 0.3)
    via1(cell, ground, 0.0)
    rect(cell, "met3", min(ground, px0 + 0.5) - 0.25, py0 - 0.6, max(ground, px0 + 0.5) + 0.25, py0 + 0.14)
    via2(cell, ground, py0 - 0.3)

    # Top plate down to the core's vc line and on to the switch
    drain, pad = logic.ports["vc"]
    line = LINES["vc"]
    rect(cell, "met2", drain - 0.07, pad, drain + 0.07, line + 0.2)
    via2(cell, drain, line)
    rect(cell, "met3", drain - 0.36, line - 0.17, drain + 0.36, line + 0.17)
    square(cell, "via3", drain, line, 0.2)
    rect(cell, "met4", drain - 0.2, line - 0.2, drain + 0.2, py0 + 0.735)
    rect(cell, "met4", min(drain - 0.2, px0 + 2.0), py0 + 0.335, max(drain + 0.2, px0 + 2.0), py0 + 0.735)


def resistor(cell, x0, y0, length, count):
    """xhigh_po 0.35 wide as one serpentine of count straight runs stacked up from y0, joined by poly turns
    at alternate ends, with a head at the start of the first run and at the end of the last.

    One body from head to head extracts as one device. Runs joined through li1 extracted as eleven
    devices with ten small nodes between them, where ngspice stopped with "timestep too small" in a
    long run at fast_hot. Returns the far head's centre and the last run's y.
    """
    pitch, half = 0.56, 0.175
    # Length along the centreline, with each of the two corners of a turn counted as half a square, as
    # the extraction counts them: 11 runs of 4.945 um give 60 um
    turns = count - 1
    run = (length - 2 * half - (count - 2) * 2 * half - turns * pitch + 2 * turns * half) / count
    left, start, end = x0 + 2.08 - 2 * half, x0 + 2.08, x0 + 2.08 + run
    top = y0 + (count - 1) * pitch
    for index in range(count):
        y = y0 + index * pitch
        body0 = start if index == 0 else left
        body1 = end if index == count - 1 else end + 2 * half
        rect(cell, "poly", x0 if index == 0 else body0, y - half, end + 2.08 if index == count - 1 else body1, y + half)
        rect(cell, "polyres", body0, y - half, body1, y + half)
        if index < count - 1:
            column_x = (end, end + 2 * half) if index % 2 == 0 else (left, start)
            for layer in ("poly", "polyres"):
                rect(cell, layer, column_x[0], y, column_x[1], y + pitch)
    for head, y in ((x0 + 0.08, y0), (end, top)):
        rect(cell, "licon", head, y - 0.095, head + 2.0, y + 0.095)
        rect(cell, "li", head - 0.08, y - half, head + 2.08, y + half)
    right = end + 2.08
    for layer in ("urpm", "psdm"):
        rect(cell, layer, x0 - 0.2, y0 - 0.375, right + 0.2, top + 0.375)
    rect(cell, "npc", x0 - 0.095, y0 - 0.27, right + 0.095, top + 0.27)
    return end + 1.0, top


def oneshot(library):
    """Reset pulse: output inverters, latch, hold, clear, detector, timing node and the empty delay."""
    cell = library.new_cell("gt_oneshot")

    # Left to right: the output inverters on idle, the latch with stack in one column, then the hold
    # and clear stacks, the detector on done and expired, the timing node next to its two gates, and
    # the empty inverter whose pull-down node meets the delay resistor.
    p = [None, None, "clk", "idle:0.35h", "vdd", "trip:0.35h", "stack", "rst:0.35h", "idle", None,
         "rst", "idle:0.35h", "vdd", "done:0.35h", "expired", None, "vdd", "rst:0.35h", "done", None,
         None, None, None, None, "vdd", "timing:1w1", "vdd", None, None, None,
         None, None, "empty", "rst:0.35h", "vdd"]
    n = ["clk", "idle:0.15", "vss", "idle:0.15", "rst", None, "stack", "expired:0.15", "idle", "trip:0.5",
         "vss", "idle:0.15", "clear", "done:0.15", "expired", None, "idle", "rst:0.15", "hold", "done:0.15",
         "vss", "rst:0.15", "feedback", "expired:0.15", "done", "timing:1", "vss", "empty:0.15", "timing", "rst:0.15",
         "ios", None, "empty", "rst:0.15", "pulldown"]
    tracks = [["clk", "trip", "done", "timing", "ios"], [], ["expired", "empty"], [], ["idle"], [], ["rst"]]
    logic = Logic(cell, p, n, tracks).draw((("clk", 0), ("trip", 9), ("rst", 21), ("ios", 30)))

    # Delay resistor right of the row, outside the well: 60 um in eleven runs
    x0, y0 = logic.width + 0.6, 0.735
    last = logic.x[-1]
    far, top = resistor(cell, x0, y0, 60.0, 11)
    rect(cell, "li", last - 0.085, y0 - 0.085, last + 0.085, logic.edges["n"] - 0.3)
    rect(cell, "li", last - 0.085, y0 - 0.085, x0 + 0.1, y0 + 0.085)

    # vss from the last head down to the rail, and both rails across the resistor
    right = far + 1.28
    edge = right + 0.75  # rpm.3: 0.525 from the next leaf's diffusion
    square(cell, "mcon", far + 0.8, top, 0.17)
    rect(cell, "met1", far + 0.65, -0.24, far + 0.95, top + 0.145)
    for y in (0.0, logic.top):
        rect(cell, "met1", logic.width - 0.1, y - 0.24, edge, y + 0.24)
    logic.width = edge
    return cell, logic


def phases(library):
    """Two-phase clock: master, slave latch, late copy of rst and the two NOR outputs."""
    cell = library.new_cell("gt_phases")

    # The master sits inside the slave, under an empty P row, so m and mb run five slots to the
    # write gates on the bottom track with the vdd track above them as a shield. The phi2 NOR is
    # beside q, the phi1 NOR beside qb, and the late chain ends next to its tail switch.
    p = ["phi2", "rst:0.35h", "phi2up", "q:0.35h", "vdd", None,
         "qup", "rst:0.35h", "q", "mb:0.35h", "qup", "qb:0.35", "vdd",
         None, None, None, None, None, None, None,
         "vdd", "q:0.35h", "qbup", "m:0.35h", "qb", "rst:0.35h", "qbup", None,
         "phi1", "rst:0.35h", "phi1up", "qb:0.35h", "vdd", "rstlateb:0.35h", "rstlate", None,
         "rstlateb", "rst:0.35h", "vdd"]
    n = ["vss", "rst:0.5", "phi2", "q:0.5", "vss", None,
         None, None, "tail", "mb:0.5", "q", "qb:0.5", "vss",
         "phi2:0.5", "mb", "phi1:0.5", "vdd", "phi2:0.5", "m", "phi1:0.5",
         "vss", "q:0.5l", "qb", "m:0.5", "tail", "rst:0.5", "late", "rstlate:0.5",
         "vss", "rst:0.5", "phi1", "qb:0.5", "vss", "rstlateb:0.5", "rstlate", None,
         "rstlateb", "rst:4", "vss"]
    tracks = [["mb", "m", "rstlateb"], ["vdd"], ["tail", "rstlate"], ["q"], ["qb"], ["qup", "qbup"],
              ["phi2"], ["phi1"], ["rst"]]
    return cell, Logic(cell, p, n, tracks).draw((("phi2", 2), ("rst", 25), ("phi1", 30)))


# Trim bank: the sites of 2 x 2 units, top row first. A digit is a group of four of that bit on one plate,
# s the split site of SPLIT. The groups of bits 3 to 5 are point symmetric about the array's centre, and
# bit 2 and the split site share its two central sites.
TRIM_SITES = (
    "5453s545",
    "54523545",
)
# The split site, top row first: bit 0 alone, a dummy, and bit 1's pair on one plate
SPLIT = ("0-", "11")
TRIM_BITS = 6
UNIT = 2.4

# Unit tile, the same for every unit: a met3 island 0.14 round its capm, with a tab on its left for the
# switch's via2, which keeps 0.14 off capm. Islands keep 1.2 apart (capm.2b), and so each capm keeps 1.34
# from the next island (Magic's capm.11).
PLATE_MARGIN = 0.14
PLATE_TAB = 0.42
PLATE_SPACE = 1.2

# The islands of one group are joined by met3 bridges along their lower and left edges, rather than by one
# plate over the gaps: a plate under the vc strips added 0.5 fF from vc to each group of four.
BRIDGE = 0.5

# Tile heights from the vss rail at the tile's foot: a switch between the rail and the island, its drain
# under the tab, and the six gate lines on met2 under the island, GATE_PITCH apart so that a via1 pad on one
# clears the next. Every active tile carries the rail and all six lines, with or without a switch.
PLATE_FOOT = 0.5
SWITCH_DIFF = (0.48, 0.9)
SWITCH_GATE = 1.2
GATE_LINE = 1.2
GATE_PITCH = 0.35

# Gate line joints left of the array, one met1 column a bit; the vss column right of the array
JOINT_PITCH = 0.5
ARRAY_LEFT = 3.3
GROUND_SPACE = 0.6

# The dummies' top plate tie sits this far below the capm's top edge, clear of the vc strip along the row
DUMMY_TIE = 0.5


def switch(cell, x, foot, line):
    """A group's switch at its tile's foot: drain stacked up to the plate's tab at x, gate to its line."""
    low, high = (foot + y for y in SWITCH_DIFF)
    middle = (low + high) / 2
    gate, source, pad = x + 0.22, x + 0.44, foot + SWITCH_GATE

    # Draw the device
    rect(cell, "diff", x - 0.145, low, source + 0.145, high)
    rect(cell, "nsdm", x - 0.27, low - 0.125, source + 0.27, high + 0.125)
    rect(cell, "poly", gate - 0.075, low - 0.13, gate + 0.075, pad)
    for node in (x, source):
        square(cell, "licon", node, middle, 0.17)

    # Join the source to the rail and stack the drain up to the tab
    rect(cell, "li", source - 0.085, foot, source + 0.085, middle + 0.165)
    rect(cell, "li", x - 0.085, middle - 0.165, x + 0.085, middle + 0.165)
    square(cell, "mcon", x, middle, 0.17)
    via1(cell, x, middle)
    via2(cell, x, middle)

    # Contact the gate and strap it across all six lines, so that every switch carries the same met1
    rect(cell, "poly", gate - 0.135, pad - 0.165, gate + 0.135, pad + 0.165)
    square(cell, "licon", gate, pad, 0.17)
    rect(cell, "npc", gate - 0.185, pad - 0.215, gate + 0.185, pad + 0.215)
    rect(cell, "li", gate - 0.085, pad - 0.165, gate + 0.085, pad + 0.165)
    square(cell, "mcon", gate, pad, 0.17)
    top = foot + GATE_LINE + (TRIM_BITS - 1) * GATE_PITCH
    rect(cell, "met1", gate - 0.16, pad - 0.145, gate + 0.16, top + 0.145)
    via1(cell, gate, line)


def trim_groups():
    """The plates of the bank as {name: (bit, tiles)}, tiles as (row, column) of the active array from its
    lower left, and the dummy tiles inside it."""
    sites = TRIM_SITES[::-1]
    rows, columns = len(sites), len(sites[0])
    for row, line in enumerate(sites):
        for column, site in enumerate(line):
            image = sites[rows - 1 - row][columns - 1 - column]
            if site != image and {site, image} != {"2", "s"}:
                raise ValueError(f"gt_trim: site {row}, {column} is not point symmetric")

    # Name the groups of each bit from the lower left, row by row
    groups, dummies, count = {}, [], [0] * TRIM_BITS
    for row, line in enumerate(sites):
        for column, site in enumerate(line):
            tiles = {(2 * row + dy, 2 * column + dx): site for dy in (0, 1) for dx in (0, 1)}
            if site == "s":
                tiles = {(2 * row + 1 - dy, 2 * column + dx): SPLIT[dy][dx] for dy in (0, 1) for dx in (0, 1)}
            for mark in sorted(set(tiles.values()) - {"-"}):
                bit = int(mark)
                members = sorted(tile for tile, other in tiles.items() if other == mark)
                groups[f"plate{bit}_{count[bit]}"] = (bit, members)
                count[bit] += 1
            dummies += [tile for tile, mark in tiles.items() if mark == "-"]

    # Check the weight of every bit
    for bit in range(TRIM_BITS):
        units = sum(len(tiles) for owner, tiles in groups.values() if owner == bit)
        if units != 2 ** bit:
            raise ValueError(f"gt_trim: bit {bit} has {units} units")
    return groups, dummies, (2 * rows, 2 * columns)


def trim(library):
    """Trim bank on vc: groups of units on shared plates with one switch each, and a ring of dummies on vss."""
    cell = library.new_cell("gt_trim")
    groups, inner, (active_rows, active_columns) = trim_groups()

    # Place the tiles: the dummy row at the bottom has no rail, and ties up to the first
    columns, count = active_columns + 2, active_rows + 2
    pitch_x = PLATE_TAB + UNIT + PLATE_MARGIN + PLATE_SPACE
    pitch_y = UNIT + 2 * PLATE_MARGIN + PLATE_SPACE
    lefts = [ARRAY_LEFT + index * pitch_x for index in range(columns)]
    feet = [row * pitch_y for row in range(count)]
    drain = PLATE_TAB - 0.25
    lines = {row: [feet[row] + GATE_LINE + bit * GATE_PITCH for bit in range(TRIM_BITS)] for row in range(1, count - 1)}
    right = lefts[-1] + pitch_x - PLATE_SPACE
    ground = right + GROUND_SPACE
    width = ground + 0.5

    def island(row, slot):
        bottom = feet[row] + PLATE_FOOT
        return lefts[slot], bottom, lefts[slot] + pitch_x - PLATE_SPACE, bottom + UNIT + 2 * PLATE_MARGIN

    # Draw the capm of every tile
    for row in range(count):
        for slot in range(columns):
            x0, y0, x1, y1 = island(row, slot)
            rect(cell, "capm", x0 + PLATE_TAB, y0 + PLATE_MARGIN, x1 - PLATE_MARGIN, y1 - PLATE_MARGIN)

    # Draw each group's islands and bridges, with its switch at the foot of the lower left tile
    for bit, tiles in groups.values():
        tiles = [(row + 1, slot + 1) for row, slot in tiles]
        for row, slot in tiles:
            x0, y0, x1, y1 = island(row, slot)
            rect(cell, "met3", x0, y0, x1, y1)
            if (row, slot + 1) in tiles:
                rect(cell, "met3", x1, y0, lefts[slot + 1], y0 + BRIDGE)
            if (row + 1, slot) in tiles:
                rect(cell, "met3", x0, y1, x0 + BRIDGE, island(row + 1, slot)[1])
        row, slot = min(tiles)
        switch(cell, lefts[slot] + drain, feet[row], lines[row][bit])

    # Tie each dummy's top plate to its island, and the island to vss
    dummies = [(row, slot) for row in range(count) for slot in range(columns)
               if row in (0, count - 1) or slot in (0, columns - 1)]
    dummies += [(row + 1, slot + 1) for row, slot in inner]
    for row, slot in dummies:
        x0, y0, x1, y1 = island(row, slot)
        rect(cell, "met3", x0, y0, x1, y1)
        x, y, tie = x0 + drain, feet[row] + sum(SWITCH_DIFF) / 2, y1 - PLATE_MARGIN - DUMMY_TIE
        square(cell, "via3", x, tie, 0.2)
        square(cell, "via3", x0 + PLATE_TAB + 0.25, tie, 0.2)
        rect(cell, "met4", x - 0.165, tie - 0.165, x0 + PLATE_TAB + 0.415, tie + 0.165)
        via2(cell, x, y)
        if row:
            via1(cell, x, y)
            rect(cell, "met1", x - 0.16, feet[row], x + 0.16, y)
        else:
            rect(cell, "met2", x - 0.07, y, x + 0.07, feet[1])
            via1(cell, x, feet[1])

    # Draw the vss rails and join them on the right
    for foot in feet[1:]:
        tap_rail(cell, foot, width, "psdm", ARRAY_LEFT - 0.05)
        via1(cell, ground, foot)
    rect(cell, "met2", ground - 0.07, feet[1], ground + 0.07, feet[-1])
    label(cell, "met1", "vss", ground, feet[1])

    # Run the gate lines along each active row, join each bit's lines on a met1 column at the left, and bring
    # the lowest row's out to the edge
    ports = {}
    for bit in range(TRIM_BITS):
        joint = 0.4 + bit * JOINT_PITCH
        first, last = lines[1][bit], lines[count - 2][bit]
        rect(cell, "met1", joint - 0.07, first, joint + 0.07, last)
        for row, ys in lines.items():
            start = 0.0 if row == 1 else joint - 0.16
            rect(cell, "met2", start, ys[bit] - 0.07, right + 0.1, ys[bit] + 0.07)
            via1(cell, joint, ys[bit])
        ports[f"trim{bit}"] = (0.0, first)
        label(cell, "met2", f"trim{bit}", 0.05, first)

    # Join the top plates along each active row through via3 columns, and the rows by a spine to the lower
    # edge. The spine runs in the gap between the two central columns of sites, over no plate.
    active = {(row + 1, slot + 1) for _, tiles in groups.values() for row, slot in tiles}
    for row in range(1, count - 1):
        y = feet[row] + PLATE_FOOT + PLATE_MARGIN + UNIT / 2
        rect(cell, "met4", lefts[1], y - 0.2, lefts[-2] + pitch_x - PLATE_SPACE, y + 0.2)
        for slot in range(1, columns - 1):
            if (row, slot) not in active:
                continue
            left = lefts[slot]
            for x in column(left + PLATE_TAB + 0.14, left + PLATE_TAB + UNIT - 0.14, 0.2, 0.4):
                square(cell, "via3", x, y, 0.2)
    spine = lefts[columns // 2] - PLATE_SPACE / 2
    top = feet[count - 2] + PLATE_FOOT + PLATE_MARGIN + UNIT / 2
    rect(cell, "met4", spine - 0.15, PLATE_FOOT, spine + 0.15, top)
    label(cell, "met4", "vc", spine, PLATE_FOOT + 0.3)

    ports.update(vc=(spine, PLATE_FOOT), vss=(ground, feet[1]))
    return cell, SimpleNamespace(width=width, top=feet[-1] + PLATE_FOOT + UNIT + 2 * PLATE_MARGIN, ports=ports)


# Core: the logic leaves in one row on shared rails, a channel of met3 lines above it, the mirror with
# the capacitor over its matched units, and the trim bank on top
ROW = ("gt_comparator", "gt_ramp", "gt_oneshot", "gt_phases")
LINE_PITCH = 0.7
LINES = {net: 7.05 + 1.15 + index * LINE_PITCH for index, net in enumerate(("rst", "trip", "vc", "x", "ios"))}
MIRROR_Y = max(LINES.values()) + LINE_PITCH
# The trim bank's lowest islands keep 1.34 from the capacitor's capm (Magic's capm.11), and its met2 keeps
# clear of the pads on the mirror's vdd rail
MIM_SPACE = 1.34
RAIL_SPACE = 0.28
# The main MIM keeps an odd number of met4 strips, so that the trim bank's vc spine lands on the centre one
MIM_SIZE = (18.05, 11.15)
CORE_NETS = {"gt_mirror": {"ichg": "vc", "icmp": "x"}}
TOP_PORTS = ("iin", "clk", "phi1", "phi2")


def floorplan(built):
    """Origins of the leaves: the row from the left, the mirror above it from the same edge, so that its
    comparator copy stands over the comparator's input, the capacitor centred on the mirror's ichg node,
    and the trim bank above the mirror with its vc spine over the capacitor's centre strip."""
    origins = {}
    x = 0.0
    for name in ROW:
        origins[name] = (x, 0.0)
        x += built[name][1].width
    mirror = built["gt_mirror"][1]
    origins["gt_mirror"] = (0.0, MIRROR_Y)
    centre = mirror.ports["ichg"][0]
    mim = (centre - MIM_SIZE[0] / 2 - 0.14, MIRROR_Y + mirror.edges["p"])
    trim = built["gt_trim"][1]
    spine, edge = trim.ports["vc"]
    bottom = max(mim[1] + 0.14 + MIM_SIZE[1] + MIM_SPACE, MIRROR_Y + mirror.top + RAIL_SPACE)
    origins["gt_trim"] = (snap(centre - spine), snap(bottom - edge))
    return origins, mim


def core(library, built, origins, mim):
    """gt_osc: the leaves and the wires between them."""
    cell = library.new_cell("gt_osc")
    for name, (x0, y0) in origins.items():
        cell.add(gdstk.Reference(built[name][0], (x0, y0)))
    row_width = sum(built[name][1].width for name in ROW)
    x_mirror = origins["gt_mirror"][0]
    trim = built["gt_trim"][1]
    x_trim, y_trim = origins["gt_trim"]
    drop = x_trim + trim.ports["vss"][0]

    # Rails across the row and across the ramp's gap in the well taps, the mirror's vdd joined at both ends
    top = built["gt_comparator"][1].top
    rect(cell, "met1", 0.0, -0.24, max(row_width, drop + 0.3), 0.24)
    rect(cell, "met1", 0.0, top - 0.24, row_width, top + 0.24)
    mirror_top = MIRROR_Y + built["gt_mirror"][1].top
    for x in (x_mirror + built["gt_mirror"][1].x[8], min(row_width, x_mirror + built["gt_mirror"][1].width) - 0.3):
        rect(cell, "met2", x - 0.14, top - 0.14, x + 0.14, mirror_top + 0.14)
        for y in (top, mirror_top):
            via1(cell, x, y)
    label(cell, "met1", "vss", 0.3, 0.0)
    label(cell, "met1", "vdd", 0.3, top)

    # Each port straight up or down on met2 to its line
    spans = {}
    for name in ROW + ("gt_mirror",):
        x0, y0 = origins[name]
        for port, (x, y) in built[name][1].ports.items():
            net = CORE_NETS.get(name, {}).get(port, port)
            x, y = x + x0, y + y0
            if net in TOP_PORTS:
                rect(cell, "met2", x - 0.16, y - 0.14, x + 0.16, y + 0.14)
                label(cell, "met2", net, x, y)
                continue
            line = LINES[net]
            if not (name == "gt_ramp" and net == "vc"):
                rect(cell, "met2", x - 0.07, min(y, line), x + 0.07, max(y, line))
                via2(cell, x, line)
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
    for net, (low, high) in spans.items():
        rect(cell, "met3", low - 0.25, LINES[net] - 0.165, high + 0.25, LINES[net] + 0.165)

    # Join the trim bank's vc spine to the top of the capacitor's centre strip
    spine, edge = trim.ports["vc"]
    rect(cell, "met4", x_trim + spine - 0.15, mim[1] + 0.14 + MIM_SIZE[1] - 0.6, x_trim + spine + 0.15,
         y_trim + edge + 0.3)

    # Drop the trim bank's vss to the row's rail, right of the row
    rail = y_trim + trim.ports["vss"][1]
    rect(cell, "met2", drop - 0.07, 0.0, drop + 0.07, rail)
    for y in (0.0, rail):
        via1(cell, drop, y)

    # Carry the trim gate lines on to the left edge
    for bit in range(TRIM_BITS):
        x, y = trim.ports[f"trim{bit}"]
        y += y_trim
        rect(cell, "met2", 0.0, y - 0.07, x_trim + x + 0.1, y + 0.07)
        label(cell, "met2", f"trim_in{bit}", 0.1, y)
    return cell


LEAVES = (mirror, comparator, ramp, oneshot, phases, trim)


def main(folder):
    os.makedirs(folder, exist_ok=True)
    built = {}
    for build in LEAVES:
        library = gdstk.Library("gt_osc", unit=1e-6, precision=1e-9)
        cell, logic = build(library)
        built[cell.name] = (cell, logic)
    origins, (x, y) = floorplan(built)
    ramp_cell, ramp_logic = built["gt_ramp"]
    capacitor(ramp_cell, ramp_logic, x - origins["gt_ramp"][0], y - origins["gt_ramp"][1])
    for name, (cell, logic) in built.items():
        library = gdstk.Library("gt_osc", unit=1e-6, precision=1e-9)
        library.add(cell)
        path = os.path.join(folder, cell.name + ".gds")
        library.write_gds(path)
        print(f"wrote {path}, {logic.width:.2f} x {logic.top:.2f} um")
    library = gdstk.Library("gt_osc", unit=1e-6, precision=1e-9)
    for cell, _ in built.values():
        library.add(cell)
    top = core(library, built, origins, (x, y))
    path = os.path.join(folder, "gt_osc.gds")
    library.write_gds(path)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"wrote {path}, {x1 - x0:.1f} x {y1 - y0:.1f} um, {(x1 - x0) * (y1 - y0):.0f} um2")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
