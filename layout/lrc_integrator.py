#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# lrc_integrator.py : drawn integrator core, written with klayout.db
# ----------------------------------------------------------------------------

import argparse
import pathlib
import re

import klayout.db as db

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# Sizes as in cells/. w is the total width, nf the fingers. Nets are those of
# lrc_integrator, with the instance path for inner ones.

MOS = {
    # name              model   w      l     nf   drain          gate           source         body
    "xamp/xmb":      ("nfet",   8,     1,    1,   "ib",          "ib",          "vss",         "vss"),
    "xamp/xmcn":     ("nfet",   4,     1,    1,   "xamp/pcas",   "ib",          "vss",         "vss"),
    "xamp/xmcd":     ("plvt",   2,     2,    1,   "xamp/pcas",   "xamp/pcas",   "vdd",         "vdd"),
    "xamp/xmcp":     ("plvt",   2,     2,    1,   "xamp/ncas",   "xamp/pcas",   "vdd",         "vdd"),
    "xamp/xmsp":     ("plvt",   4,     2,    1,   "xamp/nsink",  "xamp/pcas",   "vdd",         "vdd"),
    "xamp/xmsd":     ("nfet",   1,     0.5,  1,   "xamp/nsink",  "xamp/nsink",  "vss",         "vss"),
    "xamp/xmcs":     ("nlvt",   3,     0.5,  1,   "xamp/ncas",   "xamp/ncas",   "xamp/stack",  "vss"),
    "xamp/xmt":      ("nfet",   96,    1,    8,   "xamp/tail",   "ib",          "vss",         "vss"),
    "xamp/xmkp":     ("nfet",   1,     1,    1,   "xamp/firstp", "ib",          "vss",         "vss"),
    "xamp/xmkn":     ("nfet",   1,     1,    1,   "xamp/firstn", "ib",          "vss",         "vss"),
    "xamp/xm1":      ("nlvt",   64,    1,    8,   "xamp/casp",   "sump",        "xamp/tail",   "vss"),
    "xamp/xm2":      ("nlvt",   64,    1,    8,   "xamp/casn",   "sumn",        "xamp/tail",   "vss"),
    "xamp/xm3":      ("nlvt",   32,    0.5,  4,   "xamp/firstp", "xamp/ncas",   "xamp/casp",   "vss"),
    "xamp/xm4":      ("nlvt",   32,    0.5,  4,   "xamp/firstn", "xamp/ncas",   "xamp/casn",   "vss"),
    "xamp/xm5":      ("plvt",   20,    2,    2,   "xamp/firstp", "cmc",         "vdd",         "vdd"),
    "xamp/xm6":      ("plvt",   20,    2,    2,   "xamp/firstn", "cmc",         "vdd",         "vdd"),
    "xamp/xm7":      ("pfet",   36,    0.18, 8,   "outp",        "xamp/firstp", "vdd",         "vdd"),
    "xamp/xm8":      ("pfet",   36,    0.18, 8,   "outn",        "xamp/firstn", "vdd",         "vdd"),
    "xamp/xm9":      ("nfet",   24,    0.5,  24,  "outp",        "xamp/sinkp",  "vss",         "vss"),
    "xamp/xm10":     ("nfet",   24,    0.5,  24,  "outn",        "xamp/sinkn",  "vss",         "vss"),
    "xcmfb/xmt1":    ("nfet",   24,    1,    3,   "xcmfb/srcs",  "ib",          "vss",         "vss"),
    "xcmfb/xmt2":    ("nfet",   24,    1,    3,   "xcmfb/srcr",  "ib",          "vss",         "vss"),
    "xcmfb/xm1":     ("nlvt",   8,     1,    1,   "cmc",         "xcmfb/sense", "xcmfb/srcs",  "vss"),
    "xcmfb/xm2":     ("nlvt",   8,     1,    1,   "xcmfb/ref",   "vcm",         "xcmfb/srcr",  "vss"),
    "xcmfb/xm3":     ("plvt",   10,    2,    1,   "cmc",         "cmc",         "vdd",         "vdd"),
    "xcmfb/xm4":     ("plvt",   10,    2,    1,   "xcmfb/ref",   "xcmfb/ref",   "vdd",         "vdd"),
}

# Bank switch cell, one per bit and side. "w" and "nf" in scaled are multiplied
# by the bit's scale, and no width falls below the kit's least.
SWITCH = {
    # name    model   w      l     nf   drain   gate   source  body   scaled
    "xn1":  ("nfet",  0.84,  0.15, 1,   "bn",   "b",   "vss",  "vss", ""),
    "xp1":  ("pfet",  1.68,  0.15, 1,   "bn",   "b",   "vdd",  "vdd", ""),
    "xn2":  ("nfet",  2,     0.15, 1,   "bp",   "bn",  "vss",  "vss", ""),
    "xp2":  ("pfet",  4,     0.15, 1,   "bp",   "bn",  "vdd",  "vdd", ""),
    "xsw":  ("nfet",  20,    0.15, 2,   "sum",  "bp",  "x",    "vcm", "w nf"),
    "xcn":  ("nfet",  0.5,   0.15, 1,   "x",    "bn",  "out",  "vcm", "w"),
    "xcp":  ("pfet",  1,     0.15, 1,   "x",    "bp",  "out",  "vdd", "w"),
}
SWITCH_FLOOR = 0.42
BIT_SCALE    = [1, 2, 4, 8]
BANKS        = {"xbankp": ("leadp", "outn"), "xbankn": ("leadn", "outp")}

RES = {
    # name              w      l      segments  ends
    "xrcp":          (5.73,  5.12,  1,        ("sump", "leadp")),
    "xrcn":          (5.73,  5.12,  1,        ("sumn", "leadn")),
    "xamp/xrcs":     (0.35,  30,    2,        ("xamp/stack", "xamp/tail")),
    "xamp/xrbp":     (0.35,  200,   10,       ("xamp/nsink", "xamp/sinkp")),
    "xamp/xrbn":     (0.35,  200,   10,       ("xamp/nsink", "xamp/sinkn")),
    "xamp/xrzp":     (1.41,  8,     1,        ("xamp/firstp", "xamp/zp")),
    "xamp/xrzn":     (1.41,  8,     1,        ("xamp/firstn", "xamp/zn")),
    "xcmfb/xrsp":    (0.35,  60,    4,        ("outp", "xcmfb/sense")),
    "xcmfb/xrsn":    (0.35,  60,    4,        ("outn", "xcmfb/sense")),
    "xcmfb/xrd":     (0.35,  60,    4,        ("xcmfb/srcs", "xcmfb/srcr")),
}

MIM = {
    # name              w      l      top (capm)     bottom (metal3)
    "xamp/xcbp":     (10,    10,    "xamp/firstp", "xamp/sinkp"),
    "xamp/xcbn":     (10,    10,    "xamp/firstn", "xamp/sinkn"),
    "xamp/xccp":     (24,    24,    "xamp/zp",     "outp"),
    "xamp/xccn":     (24,    24,    "xamp/zn",     "outn"),
    "xcmfb/xcsp":    (7,     7,     "xcmfb/sense", "outp"),
    "xcmfb/xcsn":    (7,     7,     "xcmfb/sense", "outn"),
}

BANK_UNIT  = 10.75                    # MIM unit, w = l
BANK_FIXED = 15                       # units of the fixed part
BANK_BITS  = [1, 2, 4, 8]             # units of bits 0 to 3

PORTS  = ["sump", "sumn", "outp", "outn", "b3", "b2", "b1", "b0", "vcm", "ib", "vdd", "vss"]
PROBES = ["cmc", "xcmfb/sense", "xamp/firstp", "xamp/firstn"]

# ----------------------------------------------------------------------------
# Interdigitated groups
# ----------------------------------------------------------------------------
# A group shares one diffusion. It starts with the net of its left region, and
# each finger leads to the other terminal of its device. "dummy" keeps the net,
# so a dummy has all its terminals on one net. Gates on the top and bottom bars
# are named; any other gate is tied to the region beside it.


def pairs(a, b, count):
    """Fingers in pairs that share a drain, in the order a b b a."""
    order = []
    for n in range(count):
        one = (a, b, b, a)[n % 4]
        order += [one, one]
    return order


GROUPS = {
    # name          left region      fingers                                                         top gate        bottom gate
    "pair":       ("xamp/tail",    ["dummy"] + pairs("xamp/xm1", "xamp/xm2", 8) + ["dummy"],        "sump",         "sumn"),
    "load":       ("xamp/firstp",  ["dummy", "xamp/xm5", "xamp/xm6", "xamp/xm6", "xamp/xm5", "dummy"], "cmc",        None),
    "drive":      ("vdd",          ["dummy"] + pairs("xamp/xm7", "xamp/xm8", 8) + ["dummy"],        "xamp/firstp",  "xamp/firstn"),
    "sink":       ("xamp/nsink",   ["dummy", "xamp/xmsd"] + pairs("xamp/xm9", "xamp/xm10", 24) + ["dummy"], "xamp/sinkp", "xamp/sinkn"),
    "tail":       ("vss",          ["dummy"] + ["xamp/xmt"] * 8 + ["dummy"],                        "ib",           None),
    "cmtail":     ("xcmfb/srcs",   ["dummy", "xcmfb/xmt1", "xcmfb/xmt2", "xcmfb/xmt2", "xcmfb/xmt1",
                                    "xcmfb/xmt1", "xcmfb/xmt2", "dummy"],                           "ib",           None),
    "cmload":     ("cmc",          ["dummy", "xcmfb/xm3", "xcmfb/xm4", "dummy"],                    None,           None),
    "pcas":       ("xamp/pcas",    ["dummy", "xamp/xmcd", "xamp/xmcp", "dummy"],                    "xamp/pcas",    None),
}

# Transistor rows of the op-amp and CMFB, bottom up. A name is a group or a
# device drawn alone, and a device added to MOS joins a row here.
ROWS = {
    "nmos first":  ["pair", "tail", "cmtail", "xamp/xmb", "xamp/xmcn", "xamp/xmkp", "xamp/xmkn"],
    "nmos second": ["sink", "xamp/xm3", "xamp/xm4", "xamp/xmcs", "xcmfb/xm1", "xcmfb/xm2"],
    "pmos":        ["load", "drive", "cmload", "pcas", "xamp/xmsp"],
}

# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------

LAYER = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "polyres": (66, 13), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
    "via3": (70, 44), "m4": (71, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "npc": (95, 20), "rpm": (86, 20),
    "capm": (89, 44),
}
LABEL = {"m3": (70, 5), "m4": (71, 5)}
GRID  = 0.005

# ----------------------------------------------------------------------------
# Rule values with margin
# ----------------------------------------------------------------------------

SD        = 0.45      # source or drain region along the channel
ENDCAP    = 0.2       # poly past diffusion
BAR_GAP   = 0.45      # diffusion to gate bar
BAR       = 0.4       # gate bar height
TAP       = 0.41      # body tap strip height
TAP_GAP   = 0.9       # gate bar to body tap strip
STUB      = 0.4       # metal2 stub width
PITCH     = 1.0       # metal3 track pitch
TRACK     = 0.5       # metal3 track width
SPINE     = 0.6       # metal4 spine width
SPINE_GAP = 0.8       # metal4 spine spacing


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Drawing:
    """Boxes by layer and label texts, in um on the 5 nm grid."""

    def __init__(self):
        self.shapes = {}
        self.texts = []

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 > x0 and y1 > y0:
            self.shapes.setdefault(layer, []).append((x0, y0, x1, y1))

    def centred(self, layer, x, y, width, height):
        x, y = snap(x), snap(y)
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def text(self, layer, word, x, y):
        self.texts.append((layer, word, snap(x), snap(y)))

    def absorb(self, other, dy=0.0):
        for layer, boxes in other.shapes.items():
            self.shapes.setdefault(layer, []).extend((b[0], snap(b[1] + dy), b[2], snap(b[3] + dy)) for b in boxes)
        self.texts += [(layer, word, x, snap(y + dy)) for layer, word, x, y in other.texts]

    def bbox(self):
        boxes = [b for found in self.shapes.values() for b in found]
        return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))

    def write(self, path, name):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(name)
        for layer, boxes in self.shapes.items():
            index = layout.layer(*LAYER[layer])
            region = db.Region([db.Box(round(b[0] * 1000), round(b[1] * 1000), round(b[2] * 1000), round(b[3] * 1000)) for b in boxes])
            cell.shapes(index).insert(region.merged())
        for layer, word, x, y in self.texts:
            cell.shapes(layout.layer(*LABEL[layer])).insert(db.Text(word, db.Trans(round(x * 1000), round(y * 1000))))
        path.parent.mkdir(parents=True, exist_ok=True)
        layout.write(str(path))


def cuts(start, stop, size, space, margin):
    """Centres of cuts of one size along a span, as many as fit, centred."""
    length = stop - start - 2 * margin
    count = max(1, int((length - size) / (size + space) + 1e-6) + 1)
    first = snap((start + stop) / 2 - (count - 1) * (size + space) / 2)
    return [round(first + n * (size + space), 3) for n in range(count)]


class Pin:
    def __init__(self, net, x, y, layer="m1"):
        self.net, self.x, self.y, self.layer = net, snap(x), snap(y), layer


# ----------------------------------------------------------------------------
# Contacts
# ----------------------------------------------------------------------------

def column(d, x, y0, y1):
    """licon, li, mcon and metal1 up a source or drain from y0 to y1. Returns the middle of its metal1."""
    rows = cuts(y0, y1, 0.17, 0.17, 0.06)
    for y in rows:
        d.centred("licon", x, y, 0.17, 0.17)
    d.box("li", x - 0.085, rows[0] - 0.165, x + 0.085, rows[-1] + 0.165)
    low, high = rows[0] - 0.165, rows[-1] + 0.165
    vias = cuts(low, high, 0.17, 0.19, 0.05)
    for y in vias:
        d.centred("mcon", x, y, 0.17, 0.17)
    top, bottom = vias[-1] + 0.145, vias[0] - 0.145
    middle = (top + bottom) / 2
    half = max((top - bottom) / 2, 0.3)
    d.box("m1", x - 0.145, middle - half, x + 0.145, middle + half)
    return middle


def strip(d, x0, x1, y):
    """licon, li, mcon and metal1 along a horizontal tap strip."""
    xs = cuts(x0, x1, 0.17, 0.17, 0.06)
    for x in xs:
        d.centred("licon", x, y, 0.17, 0.17)
    d.box("li", xs[0] - 0.165, y - 0.085, xs[-1] + 0.165, y + 0.085)
    for x in cuts(xs[0] - 0.165, xs[-1] + 0.165, 0.17, 0.19, 0.05):
        d.centred("mcon", x, y, 0.17, 0.17)
    d.box("m1", xs[0] - 0.165, y - 0.145, xs[-1] + 0.165, y + 0.145)


def via1_pad(d, x, y):
    d.centred("via1", x, y, 0.15, 0.15)
    d.centred("m1", x, y, 0.32, 0.32)
    d.centred("m2", x, y, STUB, STUB)


# ----------------------------------------------------------------------------
# Transistor groups
# ----------------------------------------------------------------------------

def finger_plan(left, fingers, devices):
    """Regions and (device, gate net) of each finger, checked against the devices."""
    regions, plan = [left], []
    for name in fingers:
        here = regions[-1]
        if name == "dummy":
            regions.append(here)
            plan.append(("dummy", here))
            continue
        drain, gate, source = devices[name][4:7]
        if here not in (drain, source):
            raise ValueError(f"{name} cannot follow a region on {here}")
        regions.append(source if here == drain else drain)
        plan.append((name, gate))
    return regions, plan


def mos_group(d, x0, y0, kind, width, length, left, fingers, devices, top, bottom, body):
    """One diffusion of fingers at (x0, y0), with its body tap. Returns its pins and its x span."""
    regions, plan = finger_plan(left, fingers, devices)
    pitch = snap(length + SD)
    xs = [snap(x0 + SD / 2 + n * pitch) for n in range(len(regions))]
    gates = [snap(x + SD / 2 + length / 2) for x in xs[:-1]]
    left_edge, right_edge = xs[0] - SD / 2, xs[-1] + SD / 2
    pins = []

    # diffusion and implants
    d.box("diff", left_edge, y0, right_edge, y0 + width)
    implant, tap_implant = ("nsdm", "psdm") if kind[0] == "n" else ("psdm", "nsdm")
    d.box(implant, left_edge - 0.125, y0 - 0.125, right_edge + 0.125, y0 + width + 0.125)
    if kind.endswith("lvt"):
        d.box("lvtn", left_edge - 0.25, y0 - 0.25, right_edge + 0.25, y0 + width + 0.25)

    # sources and drains
    top_y, bottom_y = snap(y0 + width + BAR_GAP + BAR / 2), snap(y0 - BAR_GAP - BAR / 2)
    stub_left, stub_right = snap(left_edge - 0.8), snap(right_edge + 0.8)
    middles = [column(d, x, y0, y0 + width) for x in xs]
    if bottom:
        pins += [Pin(net, x, middle) for x, net, middle in zip(xs, regions, middles)]
    else:
        # Combs, so that neighbouring regions of two nets do not run side by
        # side up to the channel: the commonest net joins in metal1 below the
        # diffusion, and a lone other net in metal2 above the gate bar.
        counts = {net: regions.count(net) for net in regions}
        common = max(counts, key=lambda net: (counts[net], quiet(net)))
        for x, net, middle in zip(xs, regions, middles):
            if net == common:
                d.box("m1", x - 0.145, bottom_y - 0.145, x + 0.145, middle)
        d.box("m1", xs[regions.index(common)] - 0.145, bottom_y - 0.145, stub_right + 0.16, bottom_y + 0.145)
        via1_pad(d, stub_right, bottom_y)
        pins.append(Pin(common, stub_right, bottom_y))
        others = [(x, net, middle) for x, net, middle in zip(xs, regions, middles) if net != common]
        if len({net for _, net, _ in others}) == 1:
            comb_y = snap(top_y + 0.75)
            for x, net, middle in others:
                via1_pad(d, x, middle)
                d.box("m2", x - STUB / 2, middle, x + STUB / 2, comb_y)
            d.box("m2", others[0][0] - STUB / 2, comb_y - STUB / 2, others[-1][0] + STUB / 2, comb_y + STUB / 2)
            pins.append(Pin(others[0][1], others[len(others) // 2][0], comb_y, "m2"))
        else:
            pins += [Pin(net, x, middle) for x, net, middle in others]

    # gates, bars and ties
    spans, contacted, bridges = {}, {"top": [], "bottom": []}, {}
    for side, net in (("top", top), ("bottom", bottom)):
        chosen = [n for n, (_, gate) in enumerate(plan) if net and gate == net and plan[n][0] != "dummy"]
        if chosen:
            spans[side] = (chosen[0], chosen[-1], net)
    for n, (name, gate) in enumerate(plan):
        x = gates[n]
        side = next((s for s, (a, b, net) in spans.items() if a <= n <= b and net == gate and name != "dummy"), None)
        if side:
            if side == "top":
                d.box("poly", x - length / 2, y0 - ENDCAP, x + length / 2, top_y + BAR / 2)
            else:
                d.box("poly", x - length / 2, bottom_y - BAR / 2, x + length / 2, y0 + width + ENDCAP)
            continue

        # a tie to the region beside the finger, on a side with no bar over it
        if name == "dummy":
            target = n + 1 if n == len(plan) - 1 else n
        elif regions[n] == gate:
            target = n
        elif regions[n + 1] == gate:
            target = n + 1
        else:
            raise ValueError(f"finger {n} ({name}) has its gate on {gate}, which no bar or region carries")
        free = [s for s in ("top", "bottom") if s not in spans or not spans[s][0] <= n <= spans[s][1]]
        if not free:
            raise ValueError(f"finger {n} ({name}) lies under both bars")
        y = top_y if free[0] == "top" else bottom_y
        if free[0] == "top":
            d.box("poly", x - length / 2, y0 - ENDCAP, x + length / 2, y + BAR / 2)
        else:
            d.box("poly", x - length / 2, y - BAR / 2, x + length / 2, y0 + width + ENDCAP)
        d.centred("poly", x, y, max(length, 0.33), BAR)
        d.centred("licon", x, y, 0.17, 0.17)
        contacted[free[0]].append(x)
        bridges.setdefault((y, regions[target]), []).append((min(x - 0.165, xs[target] - 0.085), max(x + 0.165, xs[target] + 0.085)))
        if free[0] == "top":
            d.box("li", xs[target] - 0.085, y0 + width / 2, xs[target] + 0.085, y + 0.085)
        else:
            d.box("li", xs[target] - 0.085, y - 0.085, xs[target] + 0.085, y0 + width / 2)

    # tie bridges of one net that nearly touch are drawn as one
    for (y, net), spans_x in bridges.items():
        spans_x.sort()
        joined = [list(spans_x[0])]
        for low, high in spans_x[1:]:
            if low - joined[-1][1] < 0.2:
                joined[-1][1] = max(joined[-1][1], high)
            else:
                joined.append([low, high])
        for low, high in joined:
            d.box("li", low, y - 0.085, high, y + 0.085)

    for side, (first, last, net) in spans.items():
        y = top_y if side == "top" else bottom_y
        contacts = [gates[n] for n in range(first, last + 1) if plan[n][1] == net and plan[n][0] != "dummy"]
        reach = max(length / 2, 0.165)
        d.box("poly", gates[first] - reach, y - BAR / 2, gates[last] + reach, y + BAR / 2)
        contacted[side] += contacts
        for x in contacts:
            d.centred("licon", x, y, 0.17, 0.17)
        d.box("li", contacts[0] - 0.165, y - 0.085, contacts[-1] + 0.165, y + 0.085)
        for x in cuts(contacts[0] - 0.165, contacts[-1] + 0.165, 0.17, 0.19, 0.05):
            d.centred("mcon", x, y, 0.17, 0.17)
        end = stub_left if side == "top" else stub_right
        d.box("m1", min(end, contacts[0] - 0.165), y - 0.145, max(end, contacts[-1] + 0.165), y + 0.145)
        via1_pad(d, end, y)
        pins.append(Pin(net, end, y))

    # one nitride cut over each row of poly contacts
    for side, found in contacted.items():
        if found:
            y = top_y if side == "top" else bottom_y
            d.box("npc", min(found) - 0.185, y - 0.185, max(found) + 0.185, y + 0.185)

    # body tap below the bottom bar
    tap_y = snap(bottom_y - BAR / 2 - TAP_GAP - TAP / 2)
    tap_right = snap(stub_right + 0.8)
    d.box("tap", left_edge, tap_y - TAP / 2, tap_right + 0.3, tap_y + TAP / 2)
    d.box(tap_implant, left_edge - 0.125, tap_y - TAP / 2 - 0.125, tap_right + 0.425, tap_y + TAP / 2 + 0.125)
    strip(d, left_edge, tap_right + 0.3, tap_y)
    via1_pad(d, tap_right, tap_y)
    pins.append(Pin(body, tap_right, tap_y))
    if kind[0] == "p":
        d.box("nwell", left_edge - 0.4, tap_y - TAP / 2 - 0.4, tap_right + 0.7, top_y + BAR / 2 + 0.4)
    return pins, (stub_left - 0.3, tap_right + 0.7)


# ----------------------------------------------------------------------------
# Poly resistors
# ----------------------------------------------------------------------------

HEAD = 2.08    # contact head past the body, as the kit draws it


def head(d, x, width, edge, up):
    """Slotted contacts and li on a resistor head that starts at the body's end."""
    slots = cuts(x - width / 2, x + width / 2, 0.19, 0.52, 0.25) if width > 0.5 else [x]
    sign = 1 if up else -1
    for sx in slots:
        d.box("licon", sx - 0.095, edge, sx + 0.095, edge + sign * 2.0)
    d.box("li", x - width / 2, edge - sign * 0.08, x + width / 2, edge + sign * HEAD)


def resistor_chain(d, x0, y0, width, length, segments, ends, gap):
    """A resistor as straight segments in series, bottoms aligned at y0. Returns pins and the right edge."""
    body = snap(length / segments)
    if abs(body * segments - length) > 1e-6:
        raise ValueError(f"a resistor of {length} um does not split into {segments} equal segments")
    pitch = snap(width + gap)
    bottom, top = y0 + HEAD, y0 + HEAD + body
    xs = [snap(x0 + width / 2 + n * pitch) for n in range(segments)]
    for n, x in enumerate(xs):
        d.box("poly", x - width / 2, y0, x + width / 2, top + HEAD)
        d.box("polyres", x - width / 2, bottom, x + width / 2, top)
        head(d, x, width, bottom, False)
        head(d, x, width, top, True)

        # series links alternate between the top and bottom heads
        if n + 1 < segments:
            y = top + HEAD / 2 if n % 2 == 0 else y0 + HEAD / 2
            d.box("li", x, y - 0.25, x + pitch, y + 0.25)

    # an even chain ends on two bottom heads, a single segment on both of its own
    low, high = y0 + HEAD / 2, top + HEAD / 2
    if segments == 1:
        places = [(xs[0] - width / 4, low), (xs[0] + width / 4, high)]
    else:
        places = [(xs[0], low), (xs[-1], low if segments % 2 == 0 else high)]
    pins = []
    for (x, y), net in zip(places, ends):
        for my in cuts(y - 0.6, y + 0.6, 0.17, 0.19, 0.0):
            d.centred("mcon", x, my, 0.17, 0.17)
        d.centred("m1", x, y, 0.29, 1.3)
        via1_pad(d, x, y)
        pins.append(Pin(net, x, y))
    return pins, xs[-1] + width / 2


def resistor_row(d, x0, y0, entries, gap=0.9):
    """Resistors side by side under one rpm, psdm and npc region."""
    pins, x, tallest = [], x0, 0
    for name, (width, length, segments, ends) in entries:
        found, right = resistor_chain(d, x, y0, width, length, segments, ends, gap)
        pins += found
        tallest = max(tallest, 2 * HEAD + length / segments + 0.01)
        x = right + max(gap, 1.5)
    right = x - max(gap, 1.5)
    d.box("rpm", x0 - 0.2, y0 - 0.2, right + 0.2, y0 + tallest + 0.2)
    d.box("psdm", x0 - 0.11, y0 - 0.11, right + 0.11, y0 + tallest + 0.11)
    d.box("npc", x0 - 0.095, y0 - 0.095, right + 0.095, y0 + tallest + 0.095)
    return pins, (x0 - 0.3, right + 0.3)


# ----------------------------------------------------------------------------
# MIM capacitors
# ----------------------------------------------------------------------------

def via3_grid(d, x0, y0, x1, y1):
    for x in cuts(x0, x1, 0.2, 0.2, 0.0):
        for y in cuts(y0, y1, 0.2, 0.2, 0.0):
            d.centred("via3", x, y, 0.2, 0.2)


def mim(d, x0, y0, width, length, top, bottom):
    """One capacitor with metal4 pads for its top plate and its bottom plate tab."""
    d.box("capm", x0, y0, x0 + width, y0 + length)
    d.box("m3", x0 - 0.3, y0 - 2.5, x0 + width + 0.3, y0 + length + 0.3)
    cx = x0 + width / 2
    inner = min(width, length) / 2 - 1.0
    via3_grid(d, cx - inner, y0 + length / 2 - inner, cx + inner, y0 + length / 2 + inner)
    d.box("m4", cx - inner - 0.2, y0 + length / 2 - inner - 0.2, cx + inner + 0.2, y0 + length / 2 + inner + 0.2)

    # bottom plate tab and its pad
    tab_x = x0 + width - 0.8
    via3_grid(d, tab_x - 0.4, y0 - 2.1, tab_x + 0.4, y0 - 1.3)
    d.box("m4", tab_x - 0.6, y0 - 2.3, tab_x + 0.6, y0 - 1.1)
    top_x = x0 + 0.8
    d.box("m4", top_x - 0.3, y0 - 2.3, top_x + 0.3, y0 + length / 2)
    return [Pin(top, top_x, y0 - 1.7, "m4"), Pin(bottom, tab_x, y0 - 1.7, "m4")]


def mim_row(d, x0, y0, entries, gap=4.0):
    pins, x = [], x0
    for name, (width, length, top, bottom) in entries:
        pins += mim(d, x, y0, width, length, top, bottom)
        x += width + gap
    return pins, (x0 - 0.5, x - gap + 0.5)


# ----------------------------------------------------------------------------
# Bank array
# ----------------------------------------------------------------------------
# Each side's 30 units fill six columns of five, point-symmetric about the
# array centre: F is the fixed part, digits are bits. The sides' columns
# interleave as p n n p p n n p p n n p, so both have the same centroid, and a
# ring of dummy units surrounds them. A column holds two nets at most, whose
# metal4 tracks run down the gaps beside it and never over a plate.

BANK_GRID = ["FF1FF",          # local column 0, rows 0 to 4
             "F2F2F",
             "33033",
             "33F33",
             "F2F2F",
             "FF1FF"]
SIDE_COLUMNS = {"xbankp": [0, 3, 4, 7, 8, 11], "xbankn": [1, 2, 5, 6, 9, 10]}

UNIT_ENCLOSURE = 0.3     # metal3 plate past capm
UNIT_GAP_X     = 4.4     # plate to plate, two metal4 tracks between
UNIT_GAP_Y     = 1.2
TRACK_INSET    = 1.3     # plate edge to the centre of a gap track


def check_bank_grid():
    counts = {}
    for column in BANK_GRID:
        for unit in column:
            counts[unit] = counts.get(unit, 0) + 1
    wanted = {"F": BANK_FIXED} | {str(bit): units for bit, units in enumerate(BANK_BITS)}
    if counts != wanted:
        raise ValueError(f"the bank grid holds {counts}, not {wanted}")
    for n, column in enumerate(BANK_GRID):
        if len(set(column)) > 2:
            raise ValueError(f"bank grid column {n} holds more than two nets")


def unit_net(bank, unit):
    return BANKS[bank][0] if unit == "F" else f"{bank}/x{unit}"


def bank_array(d, x0, y0):
    """The MIM array. Returns the top-plate pins (metal4, downwards) and the plate pins (metal4, upwards)."""
    check_bank_grid()
    unit = BANK_UNIT
    plate = unit + 2 * UNIT_ENCLOSURE
    pitch_x, pitch_y = plate + UNIT_GAP_X, unit + UNIT_GAP_Y
    columns, rows = 2 + 2 * len(BANK_GRID), 2 + len(BANK_GRID[0])
    owner = {}
    for bank, places in SIDE_COLUMNS.items():
        for local, column in enumerate(places):
            owner[column + 1] = (bank, BANK_GRID[local])

    down, up = [], []
    bottom_edge = y0 + pitch_y / 2 - unit / 2
    for c in range(columns):
        cx = snap(x0 + c * pitch_x + pitch_x / 2)
        bank, grid = owner.get(c, (None, None))
        plate_net = BANKS[bank][1] if bank else "vss"
        ys = [snap(y0 + r * pitch_y + pitch_y / 2) for r in range(rows)]
        top_tie = ys[-1] + unit / 2 + UNIT_GAP_Y / 2
        d.box("m3", cx - plate / 2, ys[0] - unit / 2 - UNIT_ENCLOSURE, cx + plate / 2, top_tie + 0.6)
        nets = list(dict.fromkeys(unit_net(bank, one) for one in grid)) if bank else []
        sides = {net: side for net, side in zip(nets, (-1, 1))}
        for r, cy in enumerate(ys):
            d.centred("capm", cx, cy, unit, unit)
            active = bank and 0 < r < rows - 1
            if not active:
                # dummy: top plate tied to its own plate in the gap above
                via3_grid(d, cx - 0.5, cy - 0.5, cx + 0.5, cy + 0.5)
                d.centred("m4", cx, cy, 1.4, 1.4)
                gap_y = cy + unit / 2 + UNIT_GAP_Y / 2
                d.box("m4", cx - 0.6, cy, cx + 0.6, gap_y + 0.4)
                via3_grid(d, cx - 0.3, gap_y - 0.1, cx + 0.3, gap_y + 0.1)
                continue

            # contact at the capm edge beside the unit's track
            side = sides[unit_net(bank, grid[r - 1])]
            edge = cx + side * (unit / 2 - 0.9)
            via3_grid(d, edge - 0.5, cy - 0.5, edge + 0.5, cy + 0.5)
            track = cx + side * (plate / 2 + TRACK_INSET)
            d.box("m4", min(edge, track) - 0.7, cy - 0.7, max(edge, track) + 0.7, cy + 0.7)
        for net, side in sides.items():
            tx = snap(cx + side * (plate / 2 + TRACK_INSET))
            highest = max(ys[r] for r in range(1, rows - 1) if unit_net(bank, grid[r - 1]) == net)
            d.box("m4", tx - 0.3, bottom_edge - 1.0, tx + 0.3, highest + 0.7)
            down.append(Pin(net, tx, bottom_edge - 1.0, "m4"))
        up.append(Pin(plate_net, cx, top_tie, "m4"))
    width = columns * pitch_x
    return down, up, (x0, x0 + width)


# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

def device_table():
    """Every transistor of the integrator, bank switches included, with its nets."""
    found = dict(MOS)
    for bank, (summing, output) in BANKS.items():
        for bit, scale in enumerate(BIT_SCALE):
            local = {"sum": summing, "out": output, "x": f"{bank}/x{bit}", "b": f"b{bit}", "vcm": "vcm",
                     "vdd": "vdd", "vss": "vss", "bn": f"{bank}/xbit{bit}/bn", "bp": f"{bank}/xbit{bit}/bp"}
            for name, (model, width, length, fingers, drain, gate, source, body, scaled) in SWITCH.items():
                width = max(SWITCH_FLOOR, width * scale) if "w" in scaled.split() else width
                fingers = fingers * scale if "nf" in scaled.split() else fingers
                found[f"{bank}/xbit{bit}/{name}"] = (model, width, length, fingers, local[drain], local[gate],
                                                     local[source], local[body])
    return found


def single(name, devices):
    """A device alone in its diffusion, with a dummy at each end."""
    model, width, length, fingers, drain, gate, source, body = devices[name]
    if fingers == 1:
        return (drain, ["dummy", name, "dummy"], gate if gate not in (drain, source) else None, None)
    return (source, ["dummy"] + [name] * fingers + ["dummy"], gate, None)


def group_row(d, x0, y0, names, devices, gap=1.6):
    """Groups side by side on one baseline. names are GROUPS keys or single devices."""
    pins, x, right = [], x0, x0
    for key in names:
        left, fingers, top, bottom = GROUPS[key] if key in GROUPS else single(key, devices)
        members = [f for f in fingers if f != "dummy"]
        model, width, length = devices[members[0]][0], devices[members[0]][1], devices[members[0]][2]
        for member in members:
            m, w, l, nf = devices[member][:4]
            if (m, l) != (model, length) or abs(w / nf - width / devices[members[0]][3]) > 1e-6:
                raise ValueError(f"{member} differs from {members[0]} in its group {key}")
            if members.count(member) != nf:
                raise ValueError(f"{member} has {members.count(member)} fingers in group {key}, not {nf}")
        finger = snap(width / devices[members[0]][3])
        body = devices[members[0]][7]
        found, (low, high) = mos_group(d, x + 1.1, y0, model, finger, length, left, fingers, devices, top, bottom, body)
        pins += found
        right = high
        x = high + gap
    return pins, (x0, right)


WELL = {}      # the isolated p-well as drawn, inside the n-well ring


def dnw_row(d, x0, y0, names, devices):
    """Groups in an isolated p-well: deep n-well under them and an n-well ring tied to vdd."""
    inner = Drawing()
    pins, span = group_row(inner, x0, y0, names, devices)
    left, bottom, right, top = inner.bbox()
    d.absorb(inner)
    dl, db_, dr, dt = left - 2.0, bottom - 2.0, right + 2.0, top + 2.0
    d.box("dnwell", dl, db_, dr, dt)
    WELL["width"], WELL["height"] = snap(dr - dl - 2 * 1.03), snap(dt - db_ - 2 * 1.03)
    for x0r, y0r, x1r, y1r in ((dl - 0.4, db_ - 0.4, dr + 0.4, db_ + 1.03), (dl - 0.4, dt - 1.03, dr + 0.4, dt + 0.4),
                               (dl - 0.4, db_ - 0.4, dl + 1.03, dt + 0.4), (dr - 1.03, db_ - 0.4, dr + 0.4, dt + 0.4)):
        d.box("nwell", x0r, y0r, x1r, y1r)
    y = dt - 0.315
    d.box("tap", dl + 0.5, y - TAP / 2, dr - 0.5, y + TAP / 2)
    d.box("nsdm", dl + 0.375, y - TAP / 2 - 0.125, dr - 0.375, y + TAP / 2 + 0.125)
    strip(d, dl + 0.5, dr - 0.5, y)
    x = snap(dr - 1.2)
    via1_pad(d, x, y)
    pins.append(Pin("vdd", x, y))
    return pins, (dl - 0.4, dr + 0.4)


# ----------------------------------------------------------------------------
# Channels and spines
# ----------------------------------------------------------------------------
# Every pin reaches a horizontal metal3 track of its net in a channel beside
# its row, metal1 and metal2 pins through a metal2 stub and metal4 pins through
# a metal4 stub. A net in more than one channel has a vertical metal4 spine
# right of everything. Static nets (supplies, bias, code) lie between signal
# tracks, so that the bank's top plates and the outputs barely couple.

MARGIN = 1.5    # row edge to the nearest track centre
QUIET  = {"vdd", "vss", "vcm", "ib", "b0", "b1", "b2", "b3", "xamp/pcas", "xamp/ncas", "xamp/nsink"}


def quiet(net):
    return net in QUIET or net.endswith("/bn") or net.endswith("/bp")


def family(net):
    """0 for the bank's top-plate side, 2 for the outputs, 1 for every other signal."""
    if re.fullmatch(r"sum[pn]|lead[pn]|xbank[pn]/x\d", net):
        return 0
    return 2 if net in ("outp", "outn") else 1


def interleaved(nets):
    """Signal nets never side by side: a quiet net between them where one is left, else an empty slot.
    The top-plate nets and the outputs sit at opposite ends, three slots further apart."""
    signals = sorted((net for net in nets if not quiet(net)), key=lambda net: (family(net), net))
    calm = sorted(net for net in nets if quiet(net))
    order = []
    for net in signals:
        if order and family(net) == 2 and any(family(one) == 0 for one in order if one and not quiet(one)) \
                and family(next(one for one in reversed(order) if one and not quiet(one))) != 2:
            order += [None] * 3
        if order and order[-1] is not None and not quiet(order[-1]):
            order.append(calm.pop(0) if calm else None)
        order.append(net)
    return order + calm


class Channel:
    """Tracks beside one row. Nets met only here pack end to end into the slots
    nearest the row, so that the stubs from a device stay short. Nets that go on
    to a spine take a slot each beyond them, in interleaved order."""

    def __init__(self, nearest_low=True):
        self.attached, self.nearest_low = [], nearest_low

    def nets(self):
        return sorted({pin.net for pin in self.attached})

    def assign(self, spine_x):
        spans = {}
        for pin in self.attached:
            low, high = spans.get(pin.net, (pin.x, pin.x))
            spans[pin.net] = (min(low, pin.x), max(high, pin.x))
        self.span = {net: (low, spine_x[net] if net in spine_x else high) for net, (low, high) in spans.items()}
        slots, self.slot = [], {}
        for net in sorted((net for net in spans if net not in spine_x), key=lambda net: spans[net][0]):
            low, high = spans[net]
            place = next((n for n, end in enumerate(slots) if end + 1.5 < low), None)
            if place is None:
                slots.append(high)
                place = len(slots) - 1
            slots[place] = high
            self.slot[net] = place
        for net in interleaved([net for net in spans if net in spine_x]):
            if net:
                self.slot[net] = len(slots)
            slots.append(None)
        self.count = len(slots)

    def place(self, y0):
        def level(n):
            return n if self.nearest_low else self.count - 1 - n
        self.track = {net: snap(y0 + MARGIN + level(n) * PITCH) for net, n in self.slot.items()}
        self.top = y0 + 2 * MARGIN + (self.count - 1) * PITCH
        return self.top


class Row:
    def __init__(self, name, build, shared=False):
        self.name, self.build, self.shared = name, build, shared


def stub(d, pin, y):
    """From a pin to a track at y."""
    low, high = sorted((pin.y, y))
    if pin.layer in ("m1", "m2"):
        if pin.layer == "m1":
            via1_pad(d, pin.x, pin.y)
        d.box("m2", pin.x - STUB / 2, low - STUB / 2, pin.x + STUB / 2, high + STUB / 2)
        d.centred("via2", pin.x, y, 0.2, 0.2)
    else:
        d.box("m4", pin.x - 0.3, low - 0.3, pin.x + 0.3, high + 0.3)
        d.centred("via3", pin.x, y, 0.2, 0.2)


def stack(rows, labels):
    """Draw the rows from the bottom up with their channels, then the tracks, spines and labels."""
    d, built, channels = Drawing(), [], []
    for row in rows:
        part = Drawing()
        up, down, span = row.build(part)
        built.append((row, part, up, down, span))

    # channels: each row's own, or the one below it shared
    below_of, above_of = {}, {}
    for n, (row, part, up, down, span) in enumerate(built):
        if down:
            if row.shared:
                below_of[n] = above_of[n - 1]
            else:
                below_of[n] = Channel(nearest_low=False)
                channels.append(below_of[n])
            below_of[n].attached += down
        if up:
            above_of[n] = Channel()
            channels.append(above_of[n])
            above_of[n].attached += up

    # spines right of every row
    channel_of = {}
    for channel in channels:
        for net in channel.nets():
            channel_of.setdefault(net, []).append(channel)
    spined = sorted(net for net, found in channel_of.items() if len(found) > 1)
    right = max(part.bbox()[2] for row, part, *_ in built) + 3.0
    spine_x = {net: snap(right + n * (SPINE + SPINE_GAP)) for n, net in enumerate(interleaved(spined)) if net}
    for channel in channels:
        channel.assign(spine_x)

    # heights, bottom to top
    y = 0.0
    for n, (row, part, up, down, span) in enumerate(built):
        if n in below_of and not row.shared:
            y = below_of[n].place(y)
        left, bottom, right, top = part.bbox()
        shift = snap(y - bottom)
        d.absorb(part, shift)
        for pin in up + down:
            pin.y = snap(pin.y + shift)
        y = top + shift
        if n in above_of:
            y = above_of[n].place(y)

    # stubs and tracks
    for channel in channels:
        for pin in channel.attached:
            stub(d, pin, channel.track[pin.net])
        for net, y in channel.track.items():
            low, high = channel.span[net]
            d.box("m3", low - 0.4, y - TRACK / 2, high + 0.4, y + TRACK / 2)
            if net in spine_x:
                d.centred("via3", spine_x[net], y, 0.2, 0.2)
    for net, x in spine_x.items():
        ys = [channel.track[net] for channel in channel_of[net]]
        d.box("m4", x - SPINE / 2, min(ys) - 0.3, x + SPINE / 2, max(ys) + 0.3)

    # labels on the spines, or on the one track of a net
    for net in labels:
        if net in spine_x:
            ys = [channel.track[net] for channel in channel_of[net]]
            d.text("m4", net, spine_x[net], (min(ys) + max(ys)) / 2)
        elif net in channel_of:
            channel = channel_of[net][0]
            d.text("m3", net, channel.span[net][0], channel.track[net])
        else:
            raise ValueError(f"no metal carries {net}, so it cannot be labelled")
    return d


# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# Rows from the bottom up. The switches' channel is shared with the array
# above it, whose top-plate tracks come down into it.

def switch_names(kind):
    return [f"{bank}/xbit{bit}/{name}" for bank in BANKS for bit in range(len(BIT_SCALE)) for name in kind]


def floorplan(devices):
    def groups(names, inside_dnw=False):
        def build(d):
            pins, span = (dnw_row if inside_dnw else group_row)(d, 0, 0, names, devices)
            return pins, [], span
        return build

    def array(d):
        down, up, span = bank_array(d, 0, 0)
        return up, down, span

    def capacitors(d):
        pins, span = mim_row(d, 0, 0, list(MIM.items()))
        return [], pins, span

    def resistors(d):
        pins, span = resistor_row(d, 0, 0, list(RES.items()))
        return pins, [], span

    return [
        Row("bank pfets",      groups(switch_names(["xcp", "xp1", "xp2"]))),
        Row("bank buffers",    groups(switch_names(["xn1", "xn2"]))),
        Row("bank switches",   groups(switch_names(["xsw", "xcn"]), inside_dnw=True)),
        Row("bank array",      array, shared=True),
        Row("capacitors",      capacitors),
        Row("resistors",       resistors),
    ] + [Row(name, groups(names)) for name, names in ROWS.items()]


def check_devices(devices):
    """Every device of the table is drawn once, in a group or alone."""
    used = switch_names(SWITCH)
    for names in ROWS.values():
        for name in names:
            used += sorted({f for f in GROUPS[name][1] if f != "dummy"}) if name in GROUPS else [name]
    missing = sorted(set(devices) - set(used))
    twice = sorted({name for name in used if used.count(name) > 1})
    if missing or twice:
        raise ValueError(f"devices not drawn: {missing}; drawn twice: {twice}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", default="build/layout/lrc_integrator.gds")
    parser.add_argument("--rows", nargs="*", help="draw only these rows, for checking pieces")
    parser.add_argument("--cell", default="lrc_integrator")
    args = parser.parse_args()

    devices = device_table()
    check_devices(devices)
    rows = floorplan(devices)
    labels = PORTS + PROBES
    if args.rows:
        rows = [row for row in rows if row.name in args.rows]
        labels = []
    drawing = stack(rows, labels)
    left, bottom, right, top = drawing.bbox()
    if WELL:
        area, perimeter = WELL["width"] * WELL["height"], 2 * (WELL["width"] + WELL["height"])
        print(f"isolated p-well {WELL['width']:.2f} x {WELL['height']:.2f} um: area {area:.1f} um2, perimeter {perimeter:.1f} um")
        if not args.rows:
            check_well(area, perimeter)
    drawing.write(pathlib.Path(args.output), args.cell)
    print(f"{args.output}: {args.cell}, {right - left:.1f} x {top - bottom:.1f} um")


def check_well(area, perimeter):
    """The schematic's well diode must have the drawn area and perimeter, within 1 %."""
    text = (pathlib.Path(__file__).resolve().parent.parent / "cells" / "lrc_bank.sp").read_text()
    found = re.search(r"(?ms)^\.subckt lrc_bank_well .*?area=(\S+) perim=(\S+).*?^\.ends", text)
    if not found:
        raise SystemExit("cells/lrc_bank.sp has no lrc_bank_well with area and perim")
    given = float(found[1]), float(found[2])
    if abs(given[0] / area - 1) > 0.01 or abs(given[1] / perimeter - 1) > 0.01:
        raise SystemExit(f"lrc_bank_well has area={given[0]:g} perim={given[1]:g}, the drawn well {area:.1f} and {perimeter:.1f}")


if __name__ == "__main__":
    main()
