import collections
import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
    "urpm": (79, 20), "rpm": (86, 20), "polyres": (66, 13), "capm": (89, 44),
    "li.label": (67, 5), "met1.label": (68, 5), "met2.label": (69, 5), "met3.label": (70, 5), "met4.label": (71, 5),
}
METALS = ["li", "met1", "met2", "met3", "met4"]
WIDTH = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.30, "met4": 0.30}
AREA = {"li": 0.0561, "met1": 0.083, "met2": 0.0676, "met3": 0.24, "met4": 0.24}

# cut between a metal and the one above: size, spacing, enclosure below (all round, at two opposite sides)
# and above
CUTS = {
    "li": ("mcon", 0.17, 0.19, (0.0, 0.0), (0.03, 0.06)),
    "met1": ("via", 0.15, 0.17, (0.055, 0.085), (0.055, 0.085)),
    "met2": ("via2", 0.20, 0.20, (0.04, 0.085), (0.065, 0.065)),
    "met3": ("via3", 0.20, 0.20, (0.06, 0.09), (0.065, 0.065)),
}

SD = 0.29          # contacted source or drain, as the schematic's junction areas assume
ENDCAP = 0.13
LICON = 0.17


# device sizes, as spice/vco.spice has them

UNIT_W, UNIT_L = 0.42, 0.35
LVT = ("pfet_01v8_lvt", UNIT_L)


def units(*groups):
    gates = [net for net, count in groups for _ in range(count)]
    regions = [["vdd", "out"][i % 2] for i in range(len(gates) + 1)]
    return LVT, regions, gates


# rows from the top of the column: gates toward the channel below (down) or above (up). vprop's bus is the one
# next to its row, so that its stub is the shortest
LOAD_ROWS = [
    ("rail",),
    ("down", [units(("ctl16", 12))]),
    ("channel", ["ctl16"], ["prop16", "ctl8", "prop8"]),
    ("up", [units(("prop16", 4), ("ctl8", 6), ("prop8", 2))]),
    ("rail",),
    ("down", [units(("vctl", 3), ("vprop", 1), ("ctl4", 3), ("prop4", 1), ("ctl1", 1), ("ctl2", 1), ("prop2", 1))]),
    ("channel", ["vprop", "vctl", "ctl4", "prop4", "ctl1", "ctl2", "prop2"], []),
]
PAIR = (2.0, 16, 0.15)      # finger width, fingers, length
TAIL = (3.0, 4, 0.5)
SWITCH_WIDTH = {0: (0.42, None), 1: (0.42, 1.5), 2: (0.42, 1.5), 3: (0.5, 3.0), 4: (1.0, 6.0)}   # ctl, prop series
HELD = {"hm": 0.42, "hu": 0.42, "hp": 0.42, "u": 0.42}    # holding switches and the pull-up pair of each gate net
INVERTER = (0.42, 0.84)                                   # band decode, nfet and pfet widths
BIAS_LOWER = [
    ("nfet_01v8", 2.0, 1.0, [1], ["vss", "nbias"], ["nbias"]),                       # xmbias
    ("nfet_01v8", 0.5, 1.0, [1], ["vss", "atail"], ["nbias"]),                       # xmatail
    ("nfet_01v8", 0.6, 0.5, [1], ["vss", "atail"], ["vbn"]),                         # xmatailb
    ("nfet_01v8", 1.0, 1.0, [1], ["vss", "hbias"], ["nbias"]),                       # xmhn
    ("nfet_01v8", 2.0, 0.5, [1, 1], ["am", "atail", "ao"], ["vref", "rep"]),         # xma1, xma2
    ("nfet_01v8", 3.0, 0.5, [4], ["vbn", "vss", "vbn", "vss", "vbn"], ["vbn"]),      # xma6
    ("nfet_01v8", 2.0, 1.0, [2], ["hfold", "vss", "hold"], ["hfold"]),               # xmh3, xmh4
]
BIAS_UPPER = [
    ("pfet_01v8_lvt", 2.0, 0.5, [2], ["am", "vdd", "ao"], ["am"]),                   # xma3, xma4
    ("pfet_01v8_lvt", 4.0, 0.5, [8], ["vbn", "vdd"] * 4 + ["vbn"], ["ao"]),          # xma5
    ("pfet_01v8", 2.0, 1.0, [3], ["hbias", "vdd", "htail", "vdd"], ["hbias"]),       # xmhb, xmht
    ("pfet_01v8_lvt", 4.0, 0.5, [1, 1], ["hfold", "htail", "hold"], ["vctl", "hold"]),  # xmh1, xmh2
]
BIAS_TRACKS = (
    {net: k for k, net in enumerate(["am", "ao", "vbn", "hbias", "hfold", "hold", "atail", "nbias", "vref", "rep"])},
    {net: k for k, net in enumerate(["am", "ao", "vbn", "hbias", "hfold", "hold", "htail", "vctl"])},
)
# lower and upper ends, length, kind: xr1, xr2 and the zero of the swing amplifier, xrz
RESISTORS = [("vref", "vdd", 7.9, "xhigh"), ("nbias", "vref", 10.6, "xhigh"), ("ao", "az", 2.4, "high")]
MIM = ("az", 22.0, 22.0)   # xccm: top plate, w, l; its bottom plate is on vss


def grid(value):
    return round(value / 0.005) * 0.005


class Cell:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((grid(x1), grid(x2)))
        y1, y2 = sorted((grid(y1), grid(y2)))
        if x2 > x1 and y2 > y1:
            self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))

    def text(self, metal, name, x, y):
        self.cell.shapes(self.layout.layer(*LAYERS[metal + ".label"])).insert(db.DText(name, grid(x), grid(y)))

    def place(self, other, x, y, mirror=False, rotation=0):
        trans = db.DCplxTrans(1, rotation, mirror, grid(x), grid(y))
        self.cell.insert(db.DCellInstArray(other.cell.cell_index(), trans))

    def bounds(self, *layers):
        region = db.Region()
        for layer in layers:
            region += db.Region(self.cell.begin_shapes_rec(self.layout.layer(*LAYERS[layer])))
        return region.bbox().to_dtype(self.layout.dbu)

    def wire(self, metal, points, width=None):
        half = (width or WIDTH[metal]) / 2
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.box(metal, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def pad(self, metal, x1, y1, x2, y2, horizontal=None):
        """A box grown about its centre to the layer's least width and area, along its longer side or as told."""
        least = WIDTH[metal]
        x1, x2 = (x1, x2) if x2 - x1 >= least else ((x1 + x2 - least) / 2, (x1 + x2 + least) / 2)
        y1, y2 = (y1, y2) if y2 - y1 >= least else ((y1 + y2 - least) / 2, (y1 + y2 + least) / 2)
        if (x2 - x1) * (y2 - y1) < AREA[metal]:
            if (x2 - x1 >= y2 - y1) if horizontal is None else not horizontal:
                grow = AREA[metal] / (x2 - x1) + 0.01 - (y2 - y1)
                y1, y2 = y1 - grow / 2, y2 + grow / 2
            else:
                grow = AREA[metal] / (y2 - y1) + 0.01 - (x2 - x1)
                x1, x2 = x1 - grow / 2, x2 + grow / 2
        self.box(metal, x1, y1, x2, y2)

    def array(self, cut, size, space, x1, y1, x2, y2):
        """As many cuts as fit in the box, centred in it; returns the box that they take."""
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        nx = max(1, int((x2 - x1 - size + 1e-6) / (size + space)) + 1)
        ny = max(1, int((y2 - y1 - size + 1e-6) / (size + space)) + 1)
        left = grid((x1 + x2 - nx * size - (nx - 1) * space) / 2)
        bottom = grid((y1 + y2 - ny * size - (ny - 1) * space) / 2)
        for i in range(nx):
            for j in range(ny):
                self.box(cut, left + i * (size + space), bottom + j * (size + space),
                         left + i * (size + space) + size, bottom + j * (size + space) + size)
        return left, bottom, left + nx * size + (nx - 1) * space, bottom + ny * size + (ny - 1) * space

    def via(self, low, high, x, y, width=0.0, height=0.0, horizontal=True, grow=None):
        """Cuts from metal low up to metal high centred at x, y, as many as fit in width by height, with pads that
        take the wider enclosure along x (horizontal) or along y, and grow to their least area the same way unless
        grow names another way for a metal."""
        for below in METALS[METALS.index(low):METALS.index(high)]:
            above = METALS[METALS.index(below) + 1]
            cut, size, space, under, over = CUTS[below]
            w, h = max(width, size), max(height, size)
            left, bottom, right, top = self.array(cut, size, space, x - w / 2, y - h / 2, x + w / 2, y + h / 2)
            for metal, (side, end) in ((below, under), (above, over)):
                ex, ey = (end, side) if horizontal else (side, end)
                self.pad(metal, left - ex, bottom - ey, right + ex, top + ey, (grow or {}).get(metal, horizontal))


class Mos:
    """Where a drawn device's terminals are: source and drain strip centres, and each gate group's li pad."""

    def __init__(self):
        self.sources, self.drains, self.gates, self.diff = [], [], [], None


def mos(cell, x, y, model, w, l, groups, gate="top", source_end=None, drain_end=None, bars=True, first="source"):
    """A row of gate fingers of width w and length l along x from x, y (lower left of the diffusion), with a
    contacted region between every two. Each entry of groups is the finger count of one gate net, whose poly is
    joined above (gate "top") or below the diffusion and contacted to an li pad. Source and drain strips run on met1
    from the diffusion to source_end and drain_end, where bars join them."""
    groups = [groups] if isinstance(groups, int) else groups
    up = 1 if gate == "top" else -1
    edge = y + w if up > 0 else y
    far = y if up > 0 else y + w
    result = Mos()
    pmos = model.startswith("pfet")

    # contacted regions and gate centres along the row
    regions, centres, at = [x], [], x + SD
    for count in groups:
        fingers = []
        for _ in range(count):
            fingers.append(at + l / 2)
            at += l
            regions.append(at)
            at += SD
        centres.append(fingers)
    length = at - x
    result.diff = (x, y, x + length, y + w)
    cell.box("diff", x, y, x + length, y + w)
    cell.box("psdm" if pmos else "nsdm", x - 0.125, y - 0.125, x + length + 0.125, y + w + 0.125)
    if pmos:
        cell.box("nwell", x - 0.18, y - 0.18, x + length + 0.18, y + w + 0.18)
    if model.endswith("lvt"):
        cell.box("lvtn", x + SD - 0.18, y - 0.18, x + length - SD + 0.18, y + w + 0.18)

    # gates, with one contacted bar a group
    licon_low = edge + up * 0.24
    licon_high = licon_low + up * LICON
    for fingers in centres:
        for centre in fingers:
            cell.box("poly", centre - l / 2, far - up * ENDCAP, centre + l / 2, licon_high + up * 0.05)
            cell.box("licon", centre - LICON / 2, licon_low, centre + LICON / 2, licon_high)
        cell.box("poly", min(fingers[0] - l / 2, fingers[0] - 0.165), licon_low - up * 0.05,
                 max(fingers[-1] + l / 2, fingers[-1] + 0.165), licon_high + up * 0.05)
        li = (fingers[0] - 0.165, min(licon_low, licon_high), fingers[-1] + 0.165, max(licon_low, licon_high))
        cell.box("li", *li)
        result.gates.append(li)
    cell.box("npc", centres[0][0] - 0.185, licon_low - up * 0.1, centres[-1][-1] + 0.185, licon_high + up * 0.1)

    # sources and drains
    count = max(1, int((w - 0.08 - LICON + 1e-6) / (2 * LICON)) + 1)
    low = grid(y + w / 2 - (2 * count - 1) * LICON / 2)
    high = low + (2 * count - 1) * LICON
    for i, left in enumerate(regions):
        centre = left + SD / 2
        role = ["source", "drain"][(i + (first == "drain")) % 2]
        for j in range(count):
            cell.box("licon", centre - LICON / 2, low + j * 2 * LICON, centre + LICON / 2, low + j * 2 * LICON + LICON)
        cell.box("li", centre - LICON / 2, low - 0.08, centre + LICON / 2, high + 0.08)
        left, bottom, right, top = cell.array("mcon", 0.17, 0.19, centre - 0.085, max(low - 0.08, y), centre + 0.085,
                                              min(high + 0.08, y + w))
        end = source_end if role == "source" else drain_end
        y1, y2 = bottom - 0.06, top + 0.06
        if end is not None:
            y1, y2 = min(y1, end), max(y2, end)
        cell.pad("met1", centre - 0.115, y1, centre + 0.115, y2, horizontal=False)
        (result.sources if role == "source" else result.drains).append(centre)
    for strips, end in ((result.sources, source_end), (result.drains, drain_end)):
        if bars and end is not None and len(strips) > 1:
            side = -1 if end < y else 1
            cell.box("met1", strips[0] - 0.115, end, strips[-1] + 0.115, end + side * 0.23)
    return result


def tap(cell, x1, y1, x2, y2, kind):
    """A substrate (kind "p") or well (kind "n") tap over the box, with licons, li and met1."""
    cell.box("tap", x1, y1, x2, y2)
    cell.box("psdm" if kind == "p" else "nsdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    if kind == "n":
        cell.box("nwell", x1 - 0.18, y1 - 0.18, x2 + 0.18, y2 + 0.18)
    wide = x2 - x1 >= y2 - y1
    inset = (0.12, 0.04) if wide else (0.04, 0.12)
    box = cell.array("licon", LICON, LICON, x1 + inset[0], y1 + inset[1], x2 - inset[0], y2 - inset[1])
    grow = (0.08, 0) if wide else (0, 0.08)
    li = (box[0] - grow[0], box[1] - grow[1], box[2] + grow[0], box[3] + grow[1])
    cell.box("li", *li)
    mcons = cell.array("mcon", 0.17, 0.19, *li)
    cell.box("met1", mcons[0] - 0.06 * wide - 0.03 * (not wide), mcons[1] - 0.03 * wide - 0.06 * (not wide),
             mcons[2] + 0.06 * wide + 0.03 * (not wide), mcons[3] + 0.03 * wide + 0.06 * (not wide))
    return li


def resistor(cell, x, y, l, w=0.69, kind="xhigh"):
    """A res_xhigh_po (or with kind "high", a res_high_po) of body length l along y from x, y (lower left of the
    body), with its slotted contacts in heads of 2.16 um at both ends; returns the centres of the met1 pads at the
    bottom and the top."""
    head = 2.16
    cell.box("poly", x, y - head, x + w, y + l + head)
    cell.box("polyres", x, y, x + w, y + l)
    cell.box("psdm", x - 0.11, y - head - 0.05, x + w + 0.11, y + l + head + 0.05)
    cell.box("npc", x - 0.095, y - head - 0.035, x + w + 0.095, y + l + head + 0.035)
    cell.box("urpm" if kind == "xhigh" else "rpm", x - 0.29, y - head - 0.14, x + w + 0.29, y + l + head + 0.14)
    ends = []
    for outer, side in ((y - head, 1), (y + l + head, -1)):
        cell.box("licon", x + w / 2 - 0.095, outer + side * 0.08, x + w / 2 + 0.095, outer + side * 2.08)
        cell.box("li", x, outer, x + w, outer + side * head)
        box = cell.array("mcon", 0.17, 0.19, x, outer + side * 0.1, x + w, outer + side * 2.06)
        cell.box("met1", box[0] - 0.03, box[1] - 0.06, box[2] + 0.03, box[3] + 0.06)
        ends.append((x + w / 2, outer + side * head / 2))
    return ends


def mim(cell, x, y, w, l):
    """A cap_mim_m3_1 of w by l from x, y: the bottom plate on met3 around it and the top plate on met4 through a
    via3 array; returns the plates' boxes (top, bottom)."""
    cell.box("capm", x, y, x + w, y + l)
    bottom = (x - 0.14, y - 0.14, x + w + 0.14, y + l + 0.14)
    cell.box("met3", *bottom)
    cell.array("via3", 0.2, 0.2, x + 0.14, y + 0.14, x + w - 0.14, y + l - 0.14)
    top = (x, y, x + w, y + l)
    cell.box("met4", *top)
    return top, bottom


def strip(cell, x, y1, y2, metal="met1"):
    cell.box(metal, x - 0.115, y1, x + 0.115, y2)


def switch(layout, name, width, height=0.0):
    """One segment gate switch: the series pair from the source A to the gate net O through the middle M, held
    at hold (H) while off, and the pull-up pair through U, with gates B and Bb. Ports: B and Bb on met2 tracks at
    the left, H and A on met3 tracks through the cell, O on met2 at the right."""
    cell = Cell(layout, name)
    yn = 1.8
    channel = yn + width
    yp = channel + 1.2
    heads = yp + width + 0.41
    top = max(heads + 1.35, height)

    # nfets, gates below, and pfets, gates above
    hm = mos(cell, 0.6, yn, "nfet_01v8", HELD["hm"], 0.15, 1, gate="bottom")
    hu = mos(cell, 1.6, yn, "nfet_01v8", HELD["hu"], 0.15, 1, gate="bottom")
    tn = mos(cell, 3.3, yn, "nfet_01v8", width, 0.15, 2, gate="bottom")
    hp = mos(cell, 0.6, yp, "pfet_01v8_lvt", HELD["hp"], 0.35, 1, gate="top")
    up = mos(cell, 1.8, yp, "pfet_01v8", HELD["u"], 0.15, 2, gate="top")
    strip(cell, up.sources[0], yp + 0.1, top - 0.3)
    tp = mos(cell, 3.3, yp, "pfet_01v8_lvt", width, 0.35, 2, gate="top")
    cell.box("nsdm", 0.475, yn - 0.125, tn.diff[2] + 0.125, yn + 0.545)
    cell.box("psdm", 0.475, yp - 0.125, tp.diff[2] + 0.125, yp + 0.545)

    # middle, hold and pull-up nets between the rows
    strip(cell, 0.745, yn + 0.1, yp + 0.3)
    for x in (hm.drains[0], hu.sources[0]):
        strip(cell, x, yn + 0.1, channel + 0.28)
    cell.box("met1", 1.07, channel + 0.015, 1.86, channel + 0.315)
    strip(cell, hp.drains[0], channel + 0.05, yp + 0.3)
    strip(cell, hu.drains[0], yn + 0.1, channel + 0.9)
    strip(cell, up.drains[0], channel + 0.5, yp + 0.3)

    # output, source and the series middle
    strip(cell, tn.sources[0], yn - 1.05, yp + 0.3)
    strip(cell, up.sources[1], channel + 0.6, yp + 0.3)
    cell.box("met1", up.sources[1] - 0.115, channel + 0.6, tn.sources[0] + 0.115, channel + 0.83)
    strip(cell, tn.sources[1], yn + 0.1, channel + 0.46)
    cell.box("met1", tn.sources[1] - 0.115, channel + 0.17, tp.sources[1] + 0.115, channel + 0.46)
    strip(cell, tp.sources[1], channel + 0.17, yp + 0.3)
    strip(cell, tn.drains[0], yn + 0.1, channel + 0.95)
    strip(cell, tp.drains[0], channel + 0.61, yp + 0.3)
    cell.via("met1", "met2", 0.745, channel + 0.75, horizontal=False)
    cell.via("met1", "met2", tn.drains[0], channel + 0.75, horizontal=False)
    cell.wire("met2", [(0.745, channel + 0.75), (tn.drains[0], channel + 0.75)], 0.26)

    # ports on upper metals
    cell.via("met1", "met3", 1.6, channel + 0.165)
    cell.wire("met3", [(1.6, 0), (1.6, top)])
    cell.via("met1", "met3", 4.6, channel + 0.315)
    cell.wire("met3", [(4.6, 0), (4.6, top)])
    cell.via("met1", "met2", tn.sources[0], 0.9, horizontal=False)
    cell.wire("met2", [(tn.sources[0], 0.9), (5.4, 0.9)], 0.26)

    # gates
    low = yn - 0.325
    cell.via("li", "met1", hm.gates[0][0] + 0.165, low)
    cell.wire("met1", [(hm.gates[0][0] + 0.165, low), (-0.45, low)], 0.23)
    cell.via("met1", "met2", -0.45, low, horizontal=False)
    cell.box("li", hu.gates[0][0], low - 0.085, tn.gates[0][2], low + 0.085)
    cell.via("li", "met1", hu.gates[0][0] + 0.165, low)
    cell.wire("met1", [(hu.gates[0][0] + 0.165, low), (hu.gates[0][0] + 0.165, 0.9), (0.2, 0.9)], 0.23)
    cell.via("met1", "met2", 0.2, 0.9, horizontal=False)
    high = yp + 0.42 + 0.325
    cell.box("li", 0.1, high - 0.085, up.gates[0][2], high + 0.085)
    cell.via("li", "met2", 0.2, high, horizontal=False)
    cell.wire("met2", [(0.2, 0.9), (0.2, high)], 0.26)
    gate_bar = yp + width + 0.325
    cell.via("li", "met1", tp.gates[0][0] + 0.5, gate_bar)
    cell.wire("met1", [(tp.gates[0][0] + 0.5, gate_bar), (tp.gates[0][0] + 0.5, heads + 0.45)], 0.23)
    cell.via("met1", "met2", tp.gates[0][0] + 0.5, heads + 0.45)
    cell.wire("met2", [(tp.gates[0][0] + 0.5, heads + 0.45), (-0.45, heads + 0.45), (-0.45, low)], 0.26)

    # rails, taps and well
    tap(cell, -0.5, 0.1, 5.2, 0.4, "p")
    cell.box("met1", -0.6, 0.0, 5.4, 0.5)
    tap(cell, -0.5, top - 0.4, 5.2, top - 0.1, "n")
    cell.box("met1", -0.6, top - 0.5, 5.4, top)
    cell.box("nwell", -0.8, yp - 0.45, 5.5, top + 0.1)
    cell.yp = yp
    cell.ports = {"B": (0.2, 0.9), "Bb": (-0.45, low), "H": (1.6, channel + 0.165), "A": (4.6, channel + 0.315),
                  "O": (5.3, 0.9), "vss": (0.0, 0.25), "vdd": (0.0, top - 0.25)}
    cell.height = top
    return cell


MARGIN = 0.2
BUS_PITCH = 0.7


def load_column(layout, name):
    """One load of the ring: its fingers in rows of contacted strips, each row's gates facing a channel of met2
    gate buses that run across the column's whole width. Sources go on met1 to vdd rails with well taps, and drains
    to a met2 bar over each row and a met3 strip down the column's middle. Returns the cell with .buses {net: y},
    .rails [y], .width and .height."""
    cell = Cell(layout, name)
    lengths = [sum(len(gates) * (device[1] + SD) + SD for device, _, gates in entry[1]) + 0.27 * (len(entry[1]) - 1)
               for entry in LOAD_ROWS if entry[0] in ("up", "down")]
    width = grid(max(lengths) + 2 * MARGIN)
    cell.buses, cell.rails, cell.width = {}, [], width

    # heights from the bottom
    plan = list(reversed(LOAD_ROWS))
    y, placed = 0.0, []
    for entry in plan:
        placed.append((entry, y))
        if entry[0] == "rail":
            y += 0.84
        elif entry[0] == "channel":
            y += 0.96 + BUS_PITCH * (len(entry[1]) + len(entry[2]))
        else:
            y += UNIT_W
    if plan[0][0] == "channel":
        placed = [(entry, y0 + 0.5) for entry, y0 in placed]
        y += 0.5
    height = y
    cell.height = height

    stubs, bars = [], []
    for index, (entry, y) in enumerate(placed):
        if entry[0] == "rail":
            middle = y + 0.42
            tap(cell, MARGIN, middle - 0.15, width - MARGIN, middle + 0.15, "n")
            cell.box("nsdm", 0, middle - 0.275, width, middle + 0.275)
            cell.box("met1", 0, middle - 0.25, width, middle + 0.25)
            cell.rails.append(middle)
            placed[index] = (entry, y, middle)
        elif entry[0] == "channel":
            upper, lower = entry[1], entry[2]
            top = y + 0.96 + BUS_PITCH * (len(upper) + len(lower))
            for k, net in enumerate(upper):
                cell.buses[net] = top - 0.65 - BUS_PITCH * k
            for k, net in enumerate(lower):
                cell.buses[net] = y + 0.65 + BUS_PITCH * k
            for net in upper + lower:
                cell.box("met2", 0, cell.buses[net] - 0.13, width, cell.buses[net] + 0.13)

    for index, entry_y in enumerate(placed):
        entry, y = entry_y[0], entry_y[1]
        if entry[0] not in ("up", "down"):
            continue
        gate = "top" if entry[0] == "up" else "bottom"
        rail = placed[index - 1][2] if gate == "top" else placed[index + 1][2]
        x = MARGIN
        outs = []
        for (model, length), regions, gates in entry[1]:
            groups = []
            for net in gates:
                if groups and groups[-1][0] == net:
                    groups[-1][1] += 1
                else:
                    groups.append([net, 1])
            device = mos(cell, x, y, model, UNIT_W, length, [count for _, count in groups], gate=gate)
            for (net, _), pad in zip(groups, device.gates):
                stubs.append((net, (pad[0] + pad[2]) / 2, (pad[1] + pad[3]) / 2))
            for centre, net in zip(sorted(device.sources + device.drains), regions):
                if net == "vdd":
                    strip(cell, centre, min(y + UNIT_W / 2, rail), max(y + UNIT_W / 2, rail))
                else:
                    cell.via("met1", "met2", centre, y + UNIT_W / 2, horizontal=False)
                    outs.append(centre)
            x = device.diff[2] + 0.27
        bars.append((min(outs), max(outs), y + UNIT_W / 2))
        cell.box("psdm", 0, y - 0.125, width, y + UNIT_W + 0.125)

    # gate stubs to their buses
    for net, x, y in stubs:
        cell.via("li", "met1", x, y)
        target = cell.buses[net]
        cell.box("met1", x - 0.18, y, x + 0.18, target + (0.13 if target > y else -0.13))
        cell.via("met1", "met2", x, target)

    # drains to the met3 strip down the middle
    middle = width / 2
    for left, right, y in bars:
        cell.box("met2", min(left, middle) - 0.13, y - 0.15, max(right, middle) + 0.13, y + 0.15)
        cell.via("met2", "met3", middle, y)
    cell.wire("met3", [(middle, 0), (middle, height)])

    cell.strap = middle + 1.2
    for rail in cell.rails:
        cell.via("met1", "met4", cell.strap, rail, width=0.6)
    cell.wire("met4", [(cell.strap, 0), (cell.strap, height)], 0.6)
    cell.box("nwell", 0, -0.1, width, height + 0.1)
    return cell


GAP_MIDDLE = 1.4


def half(cell, column, x, top, name, gate_side):
    """A load column with its input device below it, column bottom at top; returns the device and the y of the
    drain bar."""
    cell.place(column, x, top)
    finger, count, length = PAIR
    cell.box("nsdm", x, top - 1.125 - finger, x + column.width, top - 0.875)
    low = top - 1.0 - finger
    device = mos(cell, x + (column.width - count * (length + SD) - SD) / 2, low, "nfet_01v8", finger, length, count,
                 gate="bottom", drain_end=top - 0.75, source_end=low - 0.9)
    cell.box("met1", device.drains[0] - 0.115, top - 0.785, device.drains[-1] + 0.115, top - 0.485)
    cell.via("met1", "met2", x + column.width / 2, top - 0.635, width=0.8)
    cell.via("met2", "met3", x + column.width / 2, top - 0.635, width=0.8)
    cell.wire("met3", [(x + column.width / 2, top - 0.635), (x + column.width / 2, top + 0.2)])
    pad = device.gates[0]
    centre = (pad[1] + pad[3]) / 2
    end = pad[2] + 0.9 if gate_side == "right" else pad[0] - 0.9
    if gate_side == "outside":
        end = x + column.width + 0.7
    cell.box("li", min(end, pad[0]), pad[1], max(end, pad[2]), pad[3])
    device.contact = (end - 0.2 if gate_side != "left" else end + 0.2, centre)
    return device, low


def bridge(cell, column, x1, x2, y):
    """Buses, rails and well across a gap between two load columns whose bottoms are at y."""
    for bus in column.buses.values():
        cell.box("met2", x1, y + bus - 0.13, x2, y + bus + 0.13)
    for rail in column.rails:
        cell.box("met1", x1, y + rail - 0.25, x2, y + rail + 0.25)
    cell.box("nwell", x1, y - 0.1, x2, y + column.height + 0.1)


def stage(layout, name, column, replica=False):
    """A differential stage (or with replica, the replica half-stage): load columns over the input pair, the
    tail below them and the ports at its foot."""
    cell = Cell(layout, name)
    top = 9.0
    width = column.width
    left, middle_gate_y = None, None
    if replica:
        p, low = half(cell, column, 0, top, "minr", "outside")
        devices = [p]
    else:
        p, low = half(cell, column, 0, top, "minn", "right")
        n, _ = half(cell, column, width + GAP_MIDDLE, top, "minp", "left")
        devices = [p, n]
        bridge(cell, column, width, width + GAP_MIDDLE, top)
    right = cell.bounds("met1").right if replica else 2 * width + GAP_MIDDLE

    # tail node between the pair's sources and the tail's drains
    tail_bar = low - 0.9
    first = min(d.sources[0] for d in devices)
    last = max(d.sources[-1] for d in devices)
    cell.box("met1", first - 0.115, tail_bar - 0.23, last + 0.115, tail_bar)
    finger, count, length = TAIL
    tail_width = count * (length + SD) + SD
    centre = (first + last) / 2
    tail_top = tail_bar - 0.55
    tail = mos(cell, centre - tail_width / 2, tail_top - finger, "nfet_01v8", finger, length, count, gate="bottom",
               first="drain", drain_end=tail_bar - 0.115, source_end=tail_top - finger - 1.0, bars=False)
    rail = tail_top - finger - 1.0
    cell.box("met1", tail.sources[0] - 0.115, rail - 0.5, tail.sources[-1] + 0.115, rail)
    tap(cell, 0.2, rail - 0.4, right - 0.2, rail - 0.1, "p")
    cell.box("psdm", 0, rail - 0.525, right, rail + 0.025)
    cell.box("met1", 0, rail - 0.5, right, rail)
    cell.vss = rail - 0.25

    # input gates, on met3 risers that run down past the rail
    cell.gates = []
    for device in devices:
        x, y = device.contact
        cell.via("li", "met3", x, y, horizontal=False)
        cell.gates.append(x)
    cell.gate_y = devices[0].contact[1]
    cell.outs = [width / 2] if replica else [width / 2, width + GAP_MIDDLE + width / 2]
    pad = tail.gates[0]
    cell.box("li", pad[0] - 0.9, pad[1], pad[2], pad[3])
    cell.vbn = (pad[0] - 0.7, (pad[1] + pad[3]) / 2)
    cell.via("li", "met2", *cell.vbn, horizontal=False)
    cell.width = right
    cell.column_top = top
    cell.low = rail - 0.5
    return cell


TRACK_PITCH = 1.4


def ring(layout, name):
    """The four stages, the second pair mirrored, and the replica half-stage at the end, with every ring node's
    link to the next stage drawn to the same length on met4 (a short link runs on past its end)."""
    cell = Cell(layout, name)
    column = load_column(layout, name + "_load")
    unit = stage(layout, name + "_stage", column)
    replica = stage(layout, name + "_replica", column, replica=True)
    pitch = unit.width

    # stages 1, 2, 4, 3 from the left, then the replica
    origins = {1: (0, False), 2: (pitch, False), 4: (3 * pitch, True), 3: (4 * pitch, True)}
    for number, (x, mirror) in origins.items():
        cell.place(unit, x, 0, mirror=mirror, rotation=180 if mirror else 0)
    replica_x = 4 * pitch + 0.6
    cell.place(replica, replica_x, 0)
    bridge(cell, column, 4 * pitch, replica_x, unit.column_top)

    def at(number, local):
        x, mirror = origins[number]
        return x - local if mirror else x + local

    # links: outp of a stage drives inp (the pair device under outn) of the next, outn drives inn; the last
    # stage's outputs cross back to the first
    links = []
    for source, target in ((1, 2), (2, 3), (3, 4), (4, 1)):
        outp, outn = (at(source, x) for x in unit.outs)
        inn, inp = (at(target, x) for x in unit.gates)
        if target == 1:
            inn, inp = inp, inn
        links += [(f"p{source}", outp, inp), (f"n{source}", outn, inn)]
    length = max(abs(b - a) for _, a, b in links)
    intervals = []
    for net, a, b in links:
        low, high = min(a, b), max(a, b)
        if (low + high) / 2 < 2.5 * pitch:
            high = low + length
        else:
            low = high - length
        intervals.append((net, a, b, low, high))
    tracks = []
    for net, a, b, low, high in sorted(intervals, key=lambda item: item[3]):
        for track in tracks:
            if track[-1][4] + 0.4 < low:
                track.append((net, a, b, low, high))
                break
        else:
            tracks.append([(net, a, b, low, high)])
    band_top = unit.low - 0.6
    bottom = band_top - TRACK_PITCH * len(tracks)
    cell.links = {}
    for k, track in enumerate(tracks):
        y = band_top - 0.3 - TRACK_PITCH * k
        for net, a, b, low, high in track:
            cell.wire("met4", [(low, y), (high, y)])
            for x in (a, b):
                cell.via("met3", "met4", x, y, horizontal=False, grow={"met4": True})
            cell.links[net] = (a, b, y)
    for number in origins:
        for local in unit.outs:
            cell.wire("met3", [(at(number, local), unit.column_top), (at(number, local), bottom)])
        for local in unit.gates:
            cell.wire("met3", [(at(number, local), unit.gate_y), (at(number, local), bottom)])

    # tail bias across the row, supplies
    vbn_xs = [at(number, unit.vbn[0]) for number in origins] + [replica_x + replica.vbn[0]]
    cell.wire("met2", [(min(vbn_xs) - 0.2, unit.vbn[1]), (max(vbn_xs) + 0.2, unit.vbn[1])], 0.28)
    right = replica_x + replica.width
    cell.box("met1", 0, unit.vss - 0.25, right, unit.vss + 0.25)
    top = unit.column_top + column.height
    straps = [at(number, x) for number in origins for x in (column.strap, column.width + GAP_MIDDLE + column.strap)]
    straps.append(replica_x + column.strap)
    cell.wire("met4", [(0, top + 0.6), (right, top + 0.6)], 0.8)
    for x in straps:
        cell.wire("met4", [(x, top - 0.5), (x, top + 0.6)], 0.6)

    # replica input on vdd
    gate_x = replica_x + replica.gates[0]
    cell.wire("met3", [(gate_x, replica.gate_y), (gate_x, top + 0.6)])
    cell.via("met3", "met4", gate_x, top + 0.6)
    cell.column, cell.unit, cell.replica = column, unit, replica
    cell.replica_x, cell.width, cell.top, cell.bottom = replica_x, right, top + 1.0, bottom
    cell.rep = replica_x + replica.outs[0]
    return cell


def rows(layout, name, lower, upper, tracks, spacing=1.6):
    """Two rows of devices facing a channel of met2 tracks: lower (nfets, on a vss rail) and upper (pfets, on
    a vdd rail). Each device is (model, finger width, length, fingers of each gate group, the net of each source or
    drain region from the left, the net of each gate group); a region on the row's rail goes to it, the rest and the
    gates (contacted at the device's ends) go to the net's track. tracks gives each net's track, counted from the
    channel's middle: lower[net] for the lower row, upper[net] for the upper one; a net with both is joined on
    met3 at its first lower connection."""
    cell = Cell(layout, name)
    pitch = 0.42
    lower_tracks, upper_tracks = tracks
    lower_height = max(w for _, w, *_ in lower)
    rail_low = 0.25
    base = 0.6 + 1.0
    channel_low = base + lower_height + 0.75
    middle = channel_low + pitch * len(set(lower_tracks.values())) + 0.3
    channel_high = middle + 0.3 + pitch * len(set(upper_tracks.values()))
    upper_base = channel_high + 0.75
    upper_height = max(w for _, w, *_ in upper)
    rail_high = upper_base + upper_height + 1.0 + 0.35
    track_y = {("lower", net): middle - 0.3 - pitch * (k + 0.5) for net, k in lower_tracks.items()}
    track_y |= {("upper", net): middle + 0.3 + pitch * (k + 0.5) for net, k in upper_tracks.items()}
    connections = collections.defaultdict(list)
    cell.devices = {}

    for side, devices in (("lower", lower), ("upper", upper)):
        x = 1.0
        for model, w, l, groups, regions, gates in devices:
            rail = "vss" if side == "lower" else "vdd"
            y = base + lower_height - w if side == "lower" else upper_base
            gate = "top" if side == "lower" else "bottom"
            face = y + w if side == "lower" else y
            device = mos(cell, x, y, model, w, l, groups, gate=gate)
            centres = sorted(device.sources + device.drains)
            for centre, net in zip(centres, regions):
                end = (rail_low if side == "lower" else rail_high) if net == rail else track_y[side, net]
                strip(cell, centre, min(y + w / 2, end), max(y + w / 2, end))
                if net != rail:
                    connections[side, net].append(centre)
            for k, (pad, net) in enumerate(zip(device.gates, gates)):
                left = k == 0 and len(gates) > 1
                contact = device.diff[0] - 0.45 if left else device.diff[2] + 0.45
                cell.box("li", min(contact - 0.2, pad[0]), pad[1], max(contact + 0.2, pad[2]), pad[3])
                level = (pad[1] + pad[3]) / 2
                cell.via("li", "met1", contact, level, horizontal=False)
                cell.box("met1", contact - 0.13, min(level, track_y[side, net]), contact + 0.13,
                         max(level, track_y[side, net]))
                connections[side, net].append(contact)
            cell.devices[len(cell.devices)] = device
            x = device.diff[2] + spacing

    # tracks, their vias, and the joints between the two halves
    for (side, net), xs in connections.items():
        y = track_y[side, net]
        for x in xs:
            cell.via("met1", "met2", x, y)
        cell.box("met2", min(xs) - 0.2, y - 0.14, max(xs) + 0.2, y + 0.14)
    joints = []
    for net in sorted(set(lower_tracks) & set(upper_tracks)):
        x = min(connections["lower", net])
        while any(abs(x - other) < 0.75 for other in joints):
            x += 0.75
        joints.append(x)
        for side in ("lower", "upper"):
            y = track_y[side, net]
            cell.via("met2", "met3", x, y, grow={"met3": False})
            cell.box("met2", x - 0.2, y - 0.14, x + 0.2, y + 0.14)
            connections[side, net].append(x)
        cell.wire("met3", [(x, track_y["lower", net]), (x, track_y["upper", net])], 0.33)
    for (side, net), xs in connections.items():
        cell.box("met2", min(xs) - 0.2, track_y[side, net] - 0.14, max(xs) + 0.2, track_y[side, net] + 0.14)

    # rails and taps
    right = max(cell.bounds("diff").right, cell.bounds("met2").right) + 1.0
    tap(cell, 0.3, rail_low - 0.15, right - 0.3, rail_low + 0.15, "p")
    cell.box("met1", 0, rail_low - 0.25, right, rail_low + 0.25)
    tap(cell, 0.3, rail_high - 0.15, right - 0.3, rail_high + 0.15, "n")
    cell.box("met1", 0, rail_high - 0.25, right, rail_high + 0.25)
    cell.box("nwell", 0, upper_base - 0.6, right, rail_high + 0.45)
    cell.track_y, cell.connections = track_y, connections
    cell.width, cell.height = right, rail_high + 0.45
    cell.rails = (rail_low, rail_high)
    return cell


def bias(layout, name):
    """The swing reference, the swing amplifier with its compensation and the vctl copy for the held middles."""
    cell = rows(layout, name, BIAS_LOWER, BIAS_UPPER, BIAS_TRACKS)
    x = cell.width + 0.5
    rail_low, rail_high = cell.rails
    plate = None
    for low, high, length, kind in RESISTORS:
        bottom = rail_low + 3.0
        (bx, by), (tx, ty) = resistor(cell, x, bottom, length, kind=kind)
        if high == "vdd":
            cell.box("met1", tx - 0.2, ty, tx + 0.2, rail_high)
        else:
            cell.box("met1", tx, ty - 0.2, x + 1.4, ty + 0.2)
        for net, px, py in ((low, bx, by), (high, x + 1.2, ty)):
            if net == "vdd":
                continue
            if MIM and net == MIM[0]:
                cell.via("met1", "met4", px, py, horizontal=False, grow={"met3": False, "met4": True})
                plate = (px, py)
                continue
            target = cell.track_y["lower", net]
            cell.via("met1", "met3", px, py, horizontal=False, grow={"met3": False})
            cell.wire("met3", [(px, py), (px, target)], 0.33)
            cell.via("met2", "met3", px, target, grow={"met3": False})
            track_left = min(cell.connections["lower", net]) - 0.2
            cell.box("met2", track_left, target - 0.14, px + 0.2, target + 0.14)
        x += 0.69 + 2.0
    if MIM:
        _, w, l = MIM
        left, bottom = x + 0.5, rail_low + 1.0
        top_plate, bottom_plate = mim(cell, left, bottom, w, l)
        cell.wire("met4", [plate, (left + 1.0, plate[1])])
        cell.box("met3", left + 1.0, rail_low - 0.2, left + 3.0, bottom)
        for k in range(3):
            cell.via("met1", "met3", left + 1.3 + 0.7 * k, rail_low, horizontal=False, grow={"met3": False})
        x = left + w + 1.0
        cell.height = max(cell.height, bottom + l + 0.5)
    cell.box("met1", cell.width - 0.1, rail_low - 0.25, x, rail_low + 0.25)
    tap(cell, cell.width - 0.3, rail_low - 0.15, x - 0.3, rail_low + 0.15, "p")
    cell.box("li", cell.width - 1.0, rail_low - 0.085, cell.width + 0.5, rail_low + 0.085)
    cell.box("met1", cell.width - 0.1, rail_high - 0.25, x, rail_high + 0.25)
    cell.width = x
    return cell


PROP_X = 6.6


def inverter(cell, x, bottom, top):
    """The band decode inverter at x between the rails at bottom and top: returns (input x, output x)."""
    n = mos(cell, x, bottom + 1.0, "nfet_01v8", INVERTER[0], 0.15, 1, gate="top", source_end=bottom + 0.25)
    p = mos(cell, x, top - 1.0 - INVERTER[1], "pfet_01v8", INVERTER[1], 0.15, 1, gate="bottom", source_end=top - 0.25)
    strip(cell, n.drains[0], bottom + 1.2, top - 1.0 - INVERTER[1] / 2)
    gate_x = x - 0.45
    for device in (n, p):
        pad = device.gates[0]
        cell.box("li", gate_x - 0.2, pad[1], pad[2], pad[3])
        cell.via("li", "met1", gate_x, (pad[1] + pad[3]) / 2, horizontal=False)
    levels = [(device.gates[0][1] + device.gates[0][3]) / 2 for device in (n, p)]
    cell.wire("met1", [(gate_x, levels[0]), (gate_x, levels[1])], 0.26)
    return gate_x, n.drains[0]


def bit_slice(layout, name, bit):
    """The decode inverter of one band bit and its segment switches, ctl (from vctl) and, where the segment has
    fingers on vprop, prop (from vprop). Ports on met4 at the right edge: O of ctl and of prop; band input on met1 at
    the inverter."""
    cell = Cell(layout, name)
    ctl_width, prop_width = SWITCH_WIDTH[bit]
    # never shorter than a slice with 1.5 um prop switches, which leaves the inverter's gate room beside the band
    # input's via
    height = 4.76 + 2 * max(ctl_width, prop_width or 0, 1.5)
    switch_cell = switch(layout, name + "_ctl", ctl_width, height)
    cell.place(switch_cell, 0, 0)
    prop_cell = switch(layout, name + "_prop", prop_width, height) if prop_width else None
    if prop_cell:
        assert abs(prop_cell.height - height) < 1e-6
        cell.place(prop_cell, PROP_X, 0)
    assert abs(switch_cell.height - height) < 1e-6
    right = PROP_X + 5.4
    cell.box("met1", -3.4, 0, right, 0.5)
    cell.box("met1", -3.4, height - 0.5, right, height)
    cell.box("nwell", -3.4, switch_cell.yp - 0.45, -0.7, height + 0.1)
    if prop_cell:
        cell.box("nwell", 5.4, max(switch_cell.yp, prop_cell.yp) - 0.45, PROP_X - 0.7, height + 0.1)
    tap(cell, -3.2, 0.1, -0.5, 0.4, "p")
    tap(cell, -3.2, height - 0.4, -0.5, height - 0.1, "n")
    band_x, out_x = inverter(cell, -2.3, 0.0, height)

    # B (the band bit) and Bb (the inverter) to the switches on met4
    b_x, b_y = switch_cell.ports["B"]
    bb_x, bb_y = switch_cell.ports["Bb"]
    y_b = min(switch_cell.yp, prop_cell.yp if prop_cell else switch_cell.yp) + 0.445
    y_bb = y_b - 0.8
    far = PROP_X if prop_cell else 0.0
    cell.via("met1", "met4", band_x, y_b, horizontal=False, grow={"met3": False, "met4": True})
    cell.via("met1", "met4", out_x, y_bb, horizontal=False, grow={"met3": False, "met4": True})
    for x in sorted({0.0, far}):
        cell.via("met2", "met4", x + b_x, y_b, horizontal=False, grow={"met3": False, "met4": True})
        cell.via("met2", "met4", x + bb_x, y_bb, horizontal=False, grow={"met3": False, "met4": True})
    cell.wire("met4", [(band_x, y_b), (far + b_x, y_b)])
    cell.wire("met4", [(out_x, y_bb), (far + bb_x, y_bb)])

    # outputs
    o_x, o_y = switch_cell.ports["O"]
    cell.via("met2", "met3", o_x, o_y, horizontal=False, grow={"met3": False})
    cell.wire("met3", [(o_x, o_y), (o_x, o_y + 0.8)], 0.33)
    cell.via("met3", "met4", o_x, o_y + 0.8, horizontal=False, grow={"met4": True})
    cell.wire("met4", [(o_x, o_y + 0.8), (right + 0.5, o_y + 0.8)])
    cell.ports = {"ctl": o_y + 0.8, "band": (band_x, y_b)}
    cell.lines = [o_y + 0.8, y_b, y_bb]
    if prop_cell:
        cell.via("met2", "met4", PROP_X + o_x, o_y, horizontal=False, grow={"met3": False, "met4": True})
        cell.wire("met4", [(PROP_X + o_x, o_y), (right + 0.5, o_y)])
        cell.ports["prop"] = o_y
        cell.lines.append(o_y)
    cell.switch_cell, cell.prop_cell, cell.width, cell.height = switch_cell, prop_cell, right + 0.5, height
    return cell


def bank(layout, name):
    """The five bit slices stacked from band[0] up, with the held-middle (hold), vctl and vprop tracks running
    through them and supply straps on met3. band[0] has no prop switch, so vprop's track and the prop side's hold
    start at the slice of band[1]. Returns the cell with .outputs {net: y of its met4 line at the right edge},
    .bands {bit: (x, y)}, .hold (x, y) at the foot, .prop_bottom (where vprop's track starts), and .width,
    .height."""
    cell = Cell(layout, name)
    y = 0.0
    cell.outputs, cell.bands, cell.lines = {}, {}, [0.6]
    slices = []
    for bit in range(5):
        piece = bit_slice(layout, f"{name}_bit{bit}", bit)
        cell.place(piece, 0, y)
        slices.append((piece, y))
        cell.outputs[f"ctl{1 << bit}"] = y + piece.ports["ctl"]
        if "prop" in piece.ports:
            cell.outputs[f"prop{1 << bit}"] = y + piece.ports["prop"]
        cell.lines += [y + line for line in piece.lines]
        band_x, band_y = piece.ports["band"]
        cell.bands[bit] = (band_x, y + band_y)
        y += piece.height + 0.4
    height = y - 0.4
    width = slices[0][0].width
    prop_slices = [(piece, bottom) for piece, bottom in slices if piece.prop_cell]
    prop_bottom = prop_slices[0][1]
    assert all(piece.prop_cell for piece, _ in slices[slices.index(prop_slices[0]):])

    # tracks through the gaps, supply straps, and the ports of vctl, vprop and hold
    for piece, bottom in slices[1:]:
        sides = (0.0, PROP_X) if bottom > prop_bottom else (0.0,)
        for x in (side + offset for side in sides for offset in (1.6, 4.6)):
            cell.box("met3", x - 0.15, bottom - 0.5, x + 0.15, bottom + 0.1)
    for x, net in ((2.6, "vss"), (3.4, "vdd"), (PROP_X + 2.6, "vss"), (PROP_X + 3.4, "vdd")):
        for piece, bottom in slices:
            rail = bottom + 0.25 if net == "vss" else bottom + piece.height - 0.25
            cell.via("met1", "met3", x, rail, horizontal=True, grow={"met3": False})
        cell.wire("met3", [(x, 0.25), (x, height - 0.25)], 0.33)
    cell.supplies = {"vss": (2.6, 0.25), "vdd": (3.4, height - 0.25)}
    cell.via("met3", "met4", 1.6, 0.6, horizontal=False, grow={"met4": True})
    link = prop_bottom + 0.6
    for x in (1.6, PROP_X + 1.6):
        cell.via("met3", "met4", x, link, horizontal=False, grow={"met4": True})
    cell.wire("met4", [(1.6, link), (PROP_X + 1.6, link)])
    cell.lines.append(link)
    cell.hold = (1.6, 0.6)
    cell.prop_bottom = prop_bottom
    cell.width, cell.height = width, height
    return cell


RISERS = ["vctl", "vprop", "ctl16", "prop16", "ctl8", "prop8", "ctl4", "prop4", "ctl2", "prop2", "ctl1"]
RISER_PITCH = 0.75


def vco(layout):
    top = Cell(layout, "vco")
    row = ring(layout, "ring")
    switches = bank(layout, "bank")
    block = bias(layout, "bias")
    column_top = row.unit.column_top

    # bank at the left, its outputs rising or falling to the ring's buses
    first_riser = -0.8 - RISER_PITCH * (len(RISERS) - 1)
    bank_x = first_riser - 0.7 - switches.width
    top.place(row, 0, 0)
    top.place(switches, bank_x, 0)
    outputs = dict(switches.outputs)
    taps = {}
    for net, x in (("vctl", 4.6), ("vprop", PROP_X + 4.6)):
        # leave the track at the free height nearest the bus
        want = column_top + row.column.buses[net]
        low = 1.0 + (switches.prop_bottom if net == "vprop" else 0.0)
        y = min((grid(want + d * 0.05) for d in range(-200, 201)),
                key=lambda y: (any(abs(y - line) < 0.7 for line in switches.lines + list(taps.values())) or
                               not low < y < switches.height - 1.0, abs(y - want)))
        taps[net] = y
        top.via("met3", "met4", bank_x + x, y, horizontal=False, grow={"met4": True})
        top.wire("met4", [(bank_x + x, y), (bank_x + switches.width, y)])
        outputs[net] = y
    for k, net in enumerate(RISERS):
        x = first_riser + RISER_PITCH * k
        start, bus = outputs[net], column_top + row.column.buses[net]
        top.wire("met4", [(bank_x + switches.width, start), (x, start)])
        top.via("met3", "met4", x, start, horizontal=False, grow={"met4": True})
        top.wire("met3", [(x, start), (x, bus)], 0.33)
        top.via("met2", "met3", x, bus, grow={"met3": False})
        top.box("met2", x - 0.2, bus - 0.13, 0.1, bus + 0.13)
    top.risers = {net: first_riser + RISER_PITCH * k for k, net in enumerate(RISERS)}

    # bias block under the ring
    block_y = row.bottom - 1.0 - block.height
    top.place(block, 0, block_y)
    track = {key: block_y + y for key, y in block.track_y.items()}
    ends = {key: max(xs) for key, xs in block.connections.items()}

    # rep and vbn from the ring down to the block's tracks, at the block's right end
    x = row.rep
    top.wire("met3", [(x, column_top - 0.6), (x, track["lower", "rep"])], 0.33)
    top.via("met2", "met3", x, track["lower", "rep"], grow={"met3": False})
    top.box("met2", ends["lower", "rep"], track["lower", "rep"] - 0.14, x + 0.2, track["lower", "rep"] + 0.14)
    x = row.replica_x + row.replica.vbn[0] - 1.0
    top.via("met2", "met3", x, row.unit.vbn[1], grow={"met3": False})
    top.wire("met3", [(x, row.unit.vbn[1]), (x, track["lower", "vbn"])], 0.33)
    top.via("met2", "met3", x, track["lower", "vbn"], grow={"met3": False})
    top.box("met2", ends["lower", "vbn"], track["lower", "vbn"] - 0.14, x + 0.2, track["lower", "vbn"] + 0.14)

    # hold and vctl from the block's left end to the foot of the bank
    for net, side, x, via_low in (("hold", "lower", 1.6, "met4"), ("vctl", "upper", 4.6, "met3")):
        y = track[side, net]
        start = min(block.connections[side, net])
        left = -1.0 if net == "hold" else -1.8
        top.box("met2", left - 0.2, y - 0.14, start, y + 0.14)
        top.via("met2", "met4", left, y, grow={"met3": False, "met4": True})
        top.wire("met4", [(left, y), (bank_x + x, y)])
        if via_low == "met4":
            top.wire("met4", [(bank_x + x, y), (bank_x + x, 0.6)])
        else:
            top.via("met3", "met4", bank_x + x, y, horizontal=False, grow={"met4": True})
            top.wire("met3", [(bank_x + x, y), (bank_x + x, 0.3)], 0.3)

    # supplies: vdd on met4 over the top and down the right side, vss on met3 down the right side and under all
    right = row.width + 1.5
    vdd_y = max(switches.height, row.top) + 1.0
    top.wire("met4", [(bank_x + 3.4, vdd_y), (right, vdd_y)], 0.8)
    top.wire("met4", [(row.width - 1.0, row.top - 0.4), (right, row.top - 0.4)], 0.8)
    for x in (3.4, PROP_X + 3.4):
        top.via("met3", "met4", bank_x + x, switches.height - 0.25, horizontal=False)
        top.wire("met3", [(bank_x + x, switches.height - 0.25), (bank_x + x, vdd_y)], 0.33)
        top.via("met3", "met4", bank_x + x, vdd_y, horizontal=False)
    top.wire("met4", [(right, vdd_y + 0.4), (right, block_y + block.rails[1])], 0.8)
    top.box("met1", block.width - 0.5, block_y + block.rails[1] - 0.25, right + 0.4, block_y + block.rails[1] + 0.25)
    top.via("met1", "met4", right, block_y + block.rails[1], width=0.6)
    vss_x = right + 1.4
    top.box("met1", row.width - 0.5, row.unit.vss - 0.25, vss_x + 0.4, row.unit.vss + 0.25)
    top.via("met1", "met3", vss_x, row.unit.vss, width=0.6, horizontal=False)
    low = block_y + block.rails[0]
    top.box("met1", block.width - 0.5, low - 0.25, vss_x + 0.4, low + 0.25)
    top.via("met1", "met3", vss_x, low, width=0.6, horizontal=False)
    top.wire("met3", [(vss_x, row.unit.vss), (vss_x, low)], 0.6)
    bottom = block_y - 1.0
    top.wire("met4", [(bank_x + 2.6, bottom), (vss_x, bottom)], 0.8)
    top.via("met3", "met4", vss_x, bottom, width=0.6)
    top.wire("met3", [(vss_x, low), (vss_x, bottom)], 0.6)
    for x in (2.6, PROP_X + 2.6):
        top.wire("met3", [(bank_x + x, 0.25), (bank_x + x, bottom)], 0.33)
        top.via("met3", "met4", bank_x + x, bottom, horizontal=False)

    # ports
    top.text("met4", "vdd", right, vdd_y)
    top.text("met3", "vss", vss_x, bottom + 2.0)
    top.text("met3", "vctl", top.risers["vctl"], taps["vctl"])
    top.text("met3", "vprop", top.risers["vprop"], taps["vprop"])
    for bit, (x, y) in switches.bands.items():
        top.text("met4", f"band[{bit}]", bank_x + x, y)
    x4 = 3 * row.unit.width
    top.text("met3", "outp", x4 - row.unit.outs[0], column_top - 0.3)
    top.text("met3", "outn", x4 - row.unit.outs[1], column_top - 0.3)
    return top


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: vco.py OUT.gds")
    layout = db.Layout()
    layout.dbu = 0.001
    vco(layout)
    layout.write(sys.argv[1])


if __name__ == "__main__":
    main()
