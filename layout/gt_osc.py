#!/usr/bin/env python3
# gt_osc core layout: five leaf cells and the core that wires them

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
LABELS = {"met2": (69, 5), "met3": (70, 5)}
GRID = 0.005

# Channel geometry: met1 stubs 0.26 wide rise from every terminal to a met2 track 0.3 high
STUB = 0.26
TRACK = 0.30
TRACK_PITCH = 0.50
LINK = 0.33
LINK_PITCH = 0.75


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


class Device:
    """A placed item of a row: its width, its implant and the terminals that rise to the channel."""

    def __init__(self, width, height, implant, terminals):
        self.width = width
        self.height = height
        self.implant = implant
        self.terminals = terminals


def contact_column(cell, x, y0, y1):
    """licon, li and mcon over a diffusion strip; returns the bottom of the met1 stub."""
    licons = column(y0 + 0.06, y1 - 0.06, 0.17, 0.34)
    for y in licons:
        square(cell, "licon", x, y, 0.17)
    li_bottom, li_top = licons[0] - 0.165, licons[-1] + 0.165
    rect(cell, "li", x - 0.085, li_bottom, x + 0.085, li_top)
    mcons = column(li_bottom, li_top, 0.17, 0.36)
    for y in mcons:
        square(cell, "mcon", x, y, 0.17)
    return mcons[0] - 0.145


def mos(cell, kind, w, l, nets, threshold=""):
    """One transistor with its gate contact above the diffusion; nets are (drain, gate, source).

    Source and drain contacts stand at least 0.45 from the gate centre, so the three stubs keep
    0.19 of met1 space between them.
    """
    offset = max(l / 2 + 0.145, 0.45)
    gate = offset + 0.145
    left, right = gate - offset, gate + offset
    width = right + 0.145
    rect(cell, "diff", 0, 0, width, w)

    # Gate, with its contact 0.25 above the diffusion
    pad = w + 0.25 + 0.085
    rect(cell, "poly", gate - l / 2, -0.13, gate + l / 2, w + 0.13)
    rect(cell, "poly", gate - max(l, 0.33) / 2, w + 0.13, gate + max(l, 0.33) / 2, pad + 0.165)
    square(cell, "licon", gate, pad, 0.17)
    square(cell, "npc", gate, pad, 0.37)
    rect(cell, "li", gate - 0.175, pad - 0.085, gate + 0.175, pad + 0.085)
    square(cell, "mcon", gate, pad, 0.17)

    drain, gate_net, source = nets
    terminals = [
        (left, contact_column(cell, left, 0, w), source),
        (gate, pad - 0.145, gate_net),
        (right, contact_column(cell, right, 0, w), drain),
    ]
    return Device(width, w, kind + threshold, terminals)


def tap(cell, kind, net, height=1.0):
    """A substrate tap (kind "p", to vss) or a well tap (kind "n", to vdd)."""
    rect(cell, "tap", 0, 0, 0.41, height)
    return Device(0.41, height, kind + "tap", [(0.205, contact_column(cell, 0.205, 0.06, height - 0.06), net)])


def resistor(cell, x0, y0, l, nets):
    """An xhigh_po poly resistor 0.35 wide, lying along x, with 2 um contacts at both ends."""
    body0, body1 = x0 + 2.08, x0 + 2.08 + l
    rect(cell, "poly", x0, y0 - 0.175, body1 + 2.08, y0 + 0.175)
    rect(cell, "polyres", body0, y0 - 0.175, body1, y0 + 0.175)
    rect(cell, "urpm", x0 - 0.2, y0 - 0.635, body1 + 2.28, y0 + 0.635)
    rect(cell, "psdm", x0 - 0.2, y0 - 0.635, body1 + 2.28, y0 + 0.635)
    rect(cell, "npc", x0 - 0.095, y0 - 0.27, body1 + 2.175, y0 + 0.27)
    terminals = []
    for start, net in ((x0 + 0.08, nets[0]), (body1, nets[1])):
        rect(cell, "licon", start, y0 - 0.095, start + 2.0, y0 + 0.095)
        rect(cell, "li", start - 0.08, y0 - 0.175, start + 2.08, y0 + 0.175)
        for x in column(start, start + 2.0, 0.17, 0.36):
            square(cell, "mcon", x, y0, 0.17)
        rect(cell, "met1", start - 0.06, y0 - 0.145, start + 2.06, y0 + 0.145)
        terminals.append((start + 1.0, y0, net))
    return terminals


def via2(cell, x, y):
    square(cell, "via2", x, y, 0.2)
    rect(cell, "met2", x - 0.185, y - TRACK / 2, x + 0.185, y + TRACK / 2)
    square(cell, "met3", x, y, LINK)


# Implant, threshold and well layers of each kind of item, with their enclosure of its diffusion
MARKS = {
    "n": [("nsdm", 0.125)], "nlvt": [("nsdm", 0.125), ("lvtn", 0.18)], "ptap": [("psdm", 0.125)],
    "p": [("psdm", 0.125), ("nwell", 0.4)], "phvt": [("psdm", 0.125), ("hvtp", 0.18), ("nwell", 0.4)],
    "ntap": [("nsdm", 0.125), ("nwell", 0.4)],
}


class Band:
    """A row of devices with the channel of met2 tracks above it."""

    def __init__(self, cell, y0, pitch=TRACK_PITCH):
        self.cell = cell
        self.y0 = y0
        self.pitch = pitch
        self.x = 0.0
        self.terminals = []
        self.top = 0.0
        self.items = []

    def place(self, device, item):
        """Move a drawn item to the end of the row."""
        layers = lambda kind: {layer for layer, _ in MARKS[kind]}
        if self.items:
            previous = self.items[-1][2]
            if ("nwell" in layers(previous)) != ("nwell" in layers(device.implant)):
                self.x += 1.3
            elif layers(previous) != layers(device.implant):
                self.x += 0.9
            else:
                self.x += 0.4
        for polygon in item.polygons:
            polygon.translate(self.x, self.y0)
            self.cell.add(polygon)
        for x, y, net in device.terminals:
            self.terminals.append((self.x + x, self.y0 + y, net))
        top = max(polygon.bounding_box()[1][1] for polygon in item.polygons)
        self.top = max(self.top, top)
        self.items.append((self.x, self.x + device.width, device.implant, device.height))
        self.x += device.width

    def mos(self, kind, w, l, nets, threshold=""):
        item = gdstk.Cell("item")
        self.place(mos(item, kind, w, l, nets, threshold), item)
        return self

    def tap(self, kind, net, height=1.0):
        item = gdstk.Cell("item")
        self.place(tap(item, kind, net, height), item)
        return self

    def marks(self):
        """Implants, thresholds and wells over runs of items that share them."""
        for layer in ("nsdm", "psdm", "hvtp", "lvtn", "nwell"):
            runs = []
            for x0, x1, kind, height in self.items:
                enclosure = dict(MARKS[kind]).get(layer)
                if enclosure is None:
                    runs.append(None)
                    continue
                if runs and runs[-1] is not None:
                    a, _, h, e = runs[-1]
                    runs[-1] = (a, x1, max(h, height), max(e, enclosure))
                else:
                    runs.append((x0, x1, height, enclosure))
            for run in runs:
                if run is not None:
                    x0, x1, height, enclosure = run
                    rect(self.cell, layer, x0 - enclosure, self.y0 - enclosure, x1 + enclosure, self.y0 + height + enclosure)

    def close(self, order=(), tail=()):
        """Draw the marks and the stubs, and give each net a track in the channel, tail at the top."""
        self.marks()
        nets = list(dict.fromkeys(list(order) + [net for _, _, net in self.terminals if net not in tail] + list(tail)))
        base = self.top + 0.7
        self.tracks = {net: base + index * self.pitch for index, net in enumerate(nets)}
        self.height = base + len(nets) * self.pitch
        self.spans = {}
        for x, y, net in self.terminals:
            track = self.tracks[net]
            rect(self.cell, "met1", x - STUB / 2, y, x + STUB / 2, track + 0.16)
            square(self.cell, "via1", x, track, 0.15)
            low, high = self.spans.get(net, (x, x))
            self.spans[net] = (min(low, x), max(high, x))
        return self

    def draw_tracks(self, ends):
        """met2 tracks from the first stub of each net to its last, or on to the given end."""
        for net, (low, high) in self.spans.items():
            y = self.tracks[net]
            high = max(high, ends.get(net, high))
            rect(self.cell, "met2", low - 0.2, y - TRACK / 2, high + 0.2, y + TRACK / 2)


# Right edge and port track heights of each drawn cell
PORTS = {}


def finish(cell, bands, ports, right=0.0):
    """Join each net that several bands use with a met3 column, and run every port to the right edge."""
    right = max([band.x + 1.0 for band in bands] + [right])
    users = {}
    for band in bands:
        for net in band.spans:
            users.setdefault(net, []).append(band)
    shared = [net for net, net_bands in users.items() if len(net_bands) > 1]
    columns = {net: right + index * LINK_PITCH for index, net in enumerate(shared)}
    edge = right + len(columns) * LINK_PITCH + 0.5
    for band in bands:
        ends = {net: columns[net] for net in band.spans if net in columns}
        ends.update({net: edge for net in ports if net in band.spans})
        band.draw_tracks(ends)
    for net, x in columns.items():
        ys = [band.tracks[net] for band in users[net]]
        rect(cell, "met3", x - LINK / 2, min(ys) - LINK / 2, x + LINK / 2, max(ys) + LINK / 2)
        for y in ys:
            via2(cell, x, y)

    # Label each port once, at the right edge
    PORTS[cell.name] = (edge, {})
    for net in ports:
        band = next(band for band in bands if net in band.spans)
        label(cell, "met2", net, edge, band.tracks[net])
        PORTS[cell.name][1][net] = band.tracks[net]
    return edge


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABELS[layer][0], texttype=LABELS[layer][1]))


def via3(cell, x, y):
    square(cell, "via3", x, y, 0.2)
    square(cell, "met3", x, y, 0.5)
    square(cell, "met4", x, y, 0.4)


def mim(cell, x0, y0, side):
    """cap_mim_m3_1 with its bottom plate on met3 and its top plate on met4; returns the met3 outline."""
    plate = (x0, y0, x0 + side + 0.28, y0 + side + 0.28)
    rect(cell, "met3", *plate)
    cx0, cy0 = x0 + 0.14, y0 + 0.14
    rect(cell, "capm", cx0, cy0, cx0 + side, cy0 + side)
    rect(cell, "met4", cx0 + 0.195, cy0 + 0.195, cx0 + side - 0.195, cy0 + side - 0.195)
    for x in column(cx0 + 0.4, cx0 + side - 0.4, 0.2, 0.4):
        for y in column(cy0 + 0.4, cy0 + side - 0.4, 0.2, 0.4):
            square(cell, "via3", x, y, 0.2)
    return plate


def ramp(library):
    """Timing capacitor and its reset switch."""
    cell = library.new_cell("gt_ramp")

    # Tracks 0.8 apart, so the ports can leave on met4 over the cells beside
    band = Band(cell, 0.0, pitch=0.8)
    band.tap("p", "vss").mos("n", 1.5, 1.0, ("vc", "rst", "vss")).tap("p", "vss").close(("vss", "rst", "vc"))

    # Capacitor above the channel, its bottom plate dropping onto vss and its top plate onto vc
    side = 21.9
    x0, y0 = 0.0, band.height + 1.5
    x0, y0, x1, y1 = mim(cell, x0, y0, side)
    vss, vc = band.tracks["vss"], band.tracks["vc"]
    rect(cell, "met3", x0 + 0.5, vss - 0.2, x0 + 1.2, y0)
    via2(cell, x0 + 0.85, vss)
    drop = x1 + 1.0
    rect(cell, "met4", x1 - 2.0, y1 - 3.0, drop + 0.2, y1 - 1.0)
    rect(cell, "met4", drop - 0.2, vc - 0.2, drop + 0.2, y1 - 1.0)
    via3(cell, drop, vc)
    via2(cell, drop, vc)
    finish(cell, [band], ["vc", "rst", "vss"], right=drop + 0.5)
    return cell


def mirror(library):
    """Control current mirror: the matched pair in one row, the cascodes and small copies above."""
    cell = library.new_cell("gt_mirror")

    # Input and charging bottoms in units of 12/12, interdigitated between dummies
    # Well taps stand between all units, so every unit sees the same neighbours
    bottom = Band(cell, 0.0)
    bottom.tap("n", "vdd").mos("p", 12, 12, ("vdd", "vdd", "vdd")).tap("n", "vdd")
    for net in ("ain", "achg", "achg", "ain"):
        bottom.mos("p", 12, 12, (net, "iin", "vdd")).tap("n", "vdd")
    bottom.mos("p", 12, 12, ("vdd", "vdd", "vdd")).tap("n", "vdd").close(("vdd", "iin", "ain", "achg"))

    # Cascodes in the same order, then the comparator and one-shot copies
    top = Band(cell, bottom.height + 1.0)
    top.tap("n", "vdd")
    for net, source in (("iin", "ain"), ("ichg", "achg"), ("ichg", "achg"), ("iin", "ain")):
        top.mos("p", 12, 1.5, (net, "iin", source))
    top.tap("n", "vdd").mos("p", 5, 8, ("acmp", "iin", "vdd")).mos("p", 5, 0.5, ("icmp", "iin", "acmp"))
    top.mos("p", 2.5, 6, ("ios", "iin", "vdd")).tap("n", "vdd").close(("vdd", "iin", "ain", "achg"))
    finish(cell, [bottom, top], ["vdd", "iin", "ichg", "icmp", "ios"])
    return cell


def comparator(library):
    """Current comparator with its latch and clear."""
    cell = library.new_cell("gt_comparator")
    band = Band(cell, 0.0)

    # Input device between dummies, then the NMOS of the latch and clear, nearest first to x
    band.tap("p", "vss").mos("n", 2, 8, ("vss", "vss", "vss")).mos("n", 2, 8, ("x", "vc", "vss"))
    band.mos("n", 2, 8, ("vss", "vss", "vss")).tap("p", "vss")
    band.mos("n", 0.84, 0.5, ("x", "sense", "vss")).mos("n", 0.42, 0.5, ("sense", "sense", "vss"))
    for nets in (("sense", "rst", "vss"), ("x", "trip", "hold"), ("hold", "rstb", "vss"), ("trip", "x", "vss"), ("rstb", "rst", "vss")):
        band.mos("n", 0.42, 0.5, nets)
    band.tap("p", "vss")

    # PMOS
    band.tap("n", "vdd")
    for nets in (("trip", "x", "vdd"), ("x", "rstb", "vdd"), ("rstb", "rst", "vdd"), ("top", "rst", "vdd"), ("cut", "trip", "top")):
        band.mos("p", 0.42, 0.35, nets, "hvt")
    band.mos("p", 0.42, 0.5, ("sense", "x", "cut")).tap("n", "vdd").close(("x", "vss", "sense", "vdd"))
    finish(cell, [band], ["vdd", "vss", "vc", "rst", "x", "trip"])
    return cell


def oneshot(library):
    """Reset pulse: timing node, empty delay, threshold detector and latch."""
    cell = library.new_cell("gt_oneshot")
    band = Band(cell, 0.0)

    # NMOS on idle, left of the PMOS
    band.tap("p", "vss")
    for nets, length in ((("clk", "idle", "vss"), 0.15), (("rst", "idle", "vss"), 0.15), (("idle", "trip", "vss"), 0.5),
                         (("stack", "expired", "idle"), 0.15), (("idle", "rst", "hold"), 0.15), (("clear", "idle", "vss"), 0.15)):
        band.mos("n", 0.42, length, nets)
    band.tap("p", "vss")

    # PMOS, with the timing capacitor and the detector's precharge next to the timing NMOS
    band.tap("n", "vdd")
    for nets in (("clk", "idle", "vdd"), ("rst", "idle", "vdd"), ("idle", "rst", "stack"), ("stack", "trip", "vdd"),
                 ("empty", "rst", "vdd"), ("expired", "done", "vdd"), ("done", "rst", "vdd")):
        band.mos("p", 0.42, 0.35, nets, "hvt")
    band.mos("p", 1, 1, ("vdd", "timing", "vdd")).tap("n", "vdd")

    # NMOS on timing and done, right of the PMOS
    band.tap("p", "vss")
    for nets, length in ((("done", "timing", "vss"), 1.0), (("ios", "rst", "timing"), 0.15), (("timing", "empty", "vss"), 0.15),
                         (("done", "expired", "feedback"), 0.15), (("feedback", "rst", "vss"), 0.15), (("hold", "done", "vss"), 0.15),
                         (("expired", "done", "clear"), 0.15), (("empty", "rst", "pulldown"), 0.15)):
        band.mos("n", 0.42, length, nets)
    band.tap("p", "vss").close(("timing", "vss", "done", "vdd", "expired"), tail=("pulldown",))

    # Delay resistor above the channel, ending over the pull-down it serves
    pulldown = max(x for x, _, net in band.terminals if net == "pulldown")
    y = band.height + 1.2
    for x, yy, net in resistor(cell, pulldown - 63.08, y, 60, ("vss", "pulldown")):
        track = band.tracks[net]
        rect(cell, "met1", x - STUB / 2, track - 0.16, x + STUB / 2, yy)
        square(cell, "via1", x, track, 0.15)
        low, high = band.spans[net]
        band.spans[net] = (min(low, x), max(high, x))
    finish(cell, [band], ["vdd", "vss", "trip", "ios", "rst", "clk"])
    return cell


def phases(library):
    """Two-phase clock: master followers, slave latch, late write and NOR outputs."""
    cell = library.new_cell("gt_phases")
    band = Band(cell, 0.0)
    band.tap("n", "vdd").mos("p", 0.42, 0.35, ("qup", "qb", "vdd"))
    for nets in (("q", "rst", "qup"), ("q", "mb", "qup"), ("qbup", "q", "vdd"), ("qb", "rst", "qbup"), ("qb", "m", "qbup"),
                 ("rstlateb", "rst", "vdd"), ("rstlate", "rstlateb", "vdd"), ("phi1up", "qb", "vdd"), ("phi1", "rst", "phi1up"),
                 ("phi2up", "q", "vdd"), ("phi2", "rst", "phi2up")):
        band.mos("p", 0.42, 0.35, nets, "hvt")
    band.tap("n", "vdd").tap("p", "vss")
    for nets in (("vdd", "phi2", "m"), ("m", "phi1", "vss"), ("vdd", "phi1", "mb"), ("mb", "phi2", "vss"), ("q", "qb", "vss")):
        band.mos("n", 0.42, 0.5, nets)
    band.mos("n", 0.42, 0.5, ("qb", "q", "vss"), "lvt")
    for nets, length in ((("q", "mb", "tail"), 0.5), (("qb", "m", "tail"), 0.5), (("tail", "rst", "late"), 0.5),
                         (("late", "rstlate", "vss"), 0.5)):
        band.mos("n", 0.42, length, nets)
    band.tap("p", "vss")
    for nets, length in ((("rstlateb", "rst", "vss"), 4.0), (("rstlate", "rstlateb", "vss"), 0.5),
                         (("phi1", "qb", "vss"), 0.5), (("phi1", "rst", "vss"), 0.5), (("phi2", "q", "vss"), 0.5), (("phi2", "rst", "vss"), 0.5)):
        band.mos("n", 0.42, length, nets)
    band.tap("p", "vss").close(("m", "vss", "mb", "vdd"))
    finish(cell, [band], ["vdd", "vss", "rst", "phi1", "phi2"])
    return cell


LEAVES = (mirror, ramp, comparator, oneshot, phases)

# Core: the capacitor and its switch at the lower left, the logic stacked beside it and the mirror on top
CORE = (
    ("gt_ramp", "left", {"vc": "vc", "rst": "rst", "vss": "vss"}),
    ("gt_phases", "right", {"vdd": "vdd", "vss": "vss", "rst": "rst", "phi1": "phi1", "phi2": "phi2"}),
    ("gt_oneshot", "right", {"vdd": "vdd", "vss": "vss", "trip": "trip", "ios": "ios", "rst": "rst", "clk": "clk"}),
    ("gt_comparator", "right", {"vdd": "vdd", "vss": "vss", "vc": "vc", "rst": "rst", "x": "x", "trip": "trip"}),
    ("gt_mirror", "top", {"vdd": "vdd", "iin": "iin", "ichg": "vc", "icmp": "x", "ios": "ios"}),
)
SPINES = ("vss", "vdd", "rst", "trip", "x", "vc", "ios", "clk", "phi1", "phi2", "iin")
TOP_PORTS = ("vdd", "vss", "iin", "clk", "phi1", "phi2")


def core(library, leaves):
    """gt_osc: the five leaves and the wires between them."""
    cell = library.new_cell("gt_osc")
    boxes = {name: leaf.bounding_box() for name, leaf in leaves.items()}
    size = lambda name: (boxes[name][1][0] - boxes[name][0][0], boxes[name][1][1] - boxes[name][0][1])
    column = size("gt_ramp")[0] + 2.0
    origins = {"gt_ramp": (0.0, 0.0)}
    y = 0.0
    for name, place, _ in CORE:
        if place == "right":
            origins[name] = (column, y)
            y += size(name)[1] + 2.0
    origins["gt_mirror"] = (0.0, max(y, size("gt_ramp")[1] + 2.0))
    for name, (x, y) in origins.items():
        cell.add(gdstk.Reference(leaves[name], (snap(x - boxes[name][0][0]), snap(y - boxes[name][0][1]))))
    right = max(origins[name][0] + PORTS[name][0] - boxes[name][0][0] for name in origins) + 1.5
    spine_x = {net: right + index * LINK_PITCH for index, net in enumerate(SPINES)}

    # Run each port from its leaf's edge to its spine, on met4 over the logic from the ramp
    ends = {}
    for name, place, pins in CORE:
        edge, tracks = PORTS[name]
        dx, dy = origins[name][0] - boxes[name][0][0], origins[name][1] - boxes[name][0][1]
        for port, net in pins.items():
            x0, yy, x = edge + dx, tracks[port] + dy, spine_x[net]
            if place == "left":
                rect(cell, "met2", x0 - 0.2, yy - TRACK / 2, x0 + 0.5, yy + TRACK / 2)
                via2(cell, x0 + 0.3, yy)
                via3(cell, x0 + 0.3, yy)
                rect(cell, "met4", x0 + 0.1, yy - 0.2, x + 0.2, yy + 0.2)
                via3(cell, x, yy)
            else:
                rect(cell, "met2", x0 - 0.2, yy - TRACK / 2, x + 0.185, yy + TRACK / 2)
                via2(cell, x, yy)
            low, high = ends.get(net, (yy, yy))
            ends[net] = (min(low, yy), max(high, yy))
    for net, x in spine_x.items():
        low, high = ends[net]
        rect(cell, "met3", x - LINK / 2, low - 0.4, x + LINK / 2, high + 0.4)
        if net in TOP_PORTS:
            label(cell, "met3", net, x, low)
    return cell


def main(folder):
    os.makedirs(folder, exist_ok=True)
    leaves = {}
    for build in LEAVES:
        library = gdstk.Library("gt_osc", unit=1e-6, precision=1e-9)
        cell = build(library)
        leaves[cell.name] = cell
        path = os.path.join(folder, cell.name + ".gds")
        library.write_gds(path)
        print(f"wrote {path}")
    library = gdstk.Library("gt_osc", unit=1e-6, precision=1e-9)
    for cell in leaves.values():
        library.add(cell)
    top = core(library, leaves)
    path = os.path.join(folder, "gt_osc.gds")
    library.write_gds(path)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"wrote {path}, {x1 - x0:.1f} x {y1 - y0:.1f} um")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
