#!/usr/bin/env python3
"""Layout of the PTAT core (ip/ptat_core.spice), written to build/layout/ptat_core.gds."""
import os
import sys

import klayout.db as db

KIT = os.path.expandvars("$PDK_ROOT/ihp-sg13g2")
sys.path += [f"{KIT}/libs.tech/klayout/python", f"{KIT}/libs.tech/klayout/python/pycell4klayout-api/source/python"]
import pya  # noqa: E402,F401  the kit's PCell library runs on this module
import sg13g2_pycell_lib  # noqa: E402,F401

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "layout", "ptat_core.gds")

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0),
    "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5"]
CUTS = ["via1", "via2", "via3", "via4"]

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("ptat_core")


def rect(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def cut(layer, x, y, size=0.19):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def stack(x, y, low, high, pad=0.4):
    """Vias from metal low up to metal high at one point, with landing pads."""
    first, last = METALS.index(low), METALS.index(high)
    for level in range(first, last + 1):
        rect(METALS[level], x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)
    for level in range(first, last):
        cut(CUTS[level], x, y)


def contacts(x1, y1, x2, y2, pitch=0.6):
    """A row or grid of contacts inside a box, as on a tap."""
    columns = max(1, int((x2 - x1 - 0.16) // pitch) + 1)
    rows = max(1, int((y2 - y1 - 0.16) // pitch) + 1)
    left = (x1 + x2) / 2 - (columns - 1) * pitch / 2
    bottom = (y1 + y2) / 2 - (rows - 1) * pitch / 2
    for column in range(columns):
        for row in range(rows):
            cut("cont", left + column * pitch, bottom + row * pitch, 0.16)


def tap(x1, y1, x2, y2, implant):
    rect("activ", x1, y1, x2, y2)
    rect("m1", x1, y1, x2, y2)
    if implant:
        rect("psd", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)
    if x2 - x1 > y2 - y1:
        contacts(x1 + 0.1, y1, x2 - 0.1, y2)
    else:
        contacts(x1, y1 + 0.1, x2, y2 - 0.1)


def label(layer, text, x, y):
    number, _ = LAYERS[layer]
    top.shapes(layout.layer(number, 25)).insert(db.DText(text, db.DTrans(x, y)))


class Mos:
    """One PCell transistor. Turned ones have the channel upright: source at the bottom, drain at the top."""

    def __init__(self, kind, w, l, x, y, turned=False):
        cell = layout.create_cell(kind, "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "ng": 1})
        span = l + 0.68
        if turned:
            top.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(1, 90, False, x + w, y)))
            self.box = db.DBox(x, y, x + w, y + span)
            self.source = db.DBox(x, y + 0.07, x + w, y + 0.23)
            self.drain = db.DBox(x, y + l + 0.45, x + w, y + l + 0.61)
            self.gate = db.DBox(x - 0.18, y + 0.34, x + w + 0.18, y + 0.34 + l)
        else:
            top.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(x, y)))
            self.box = db.DBox(x, y, x + span, y + w)
            self.source = db.DBox(x + 0.07, y, x + 0.23, y + w)
            self.drain = db.DBox(x + l + 0.45, y, x + l + 0.61, y + w)
            self.gate = db.DBox(x + 0.34, y - 0.18, x + 0.34 + l, y + w + 0.18)


def gate_pad(mos, side):
    """Poly contact beside a turned transistor's gate; returns the contact's centre."""
    x = mos.box.left - 0.5 if side == "left" else mos.box.right + 0.5
    y = mos.gate.center().y
    if side == "left":
        rect("poly", x - 0.15, mos.gate.bottom, mos.box.left, mos.gate.top)
    else:
        rect("poly", mos.box.right, mos.gate.bottom, x + 0.15, mos.gate.top)
    cut("cont", x, y, 0.16)
    rect("m1", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    return x, y


# Guard ring and block outline
WIDTH, HEIGHT = 94.0, 97.0
tap(0, 0, WIDTH, 1, True)
tap(0, HEIGHT - 1, WIDTH, HEIGHT, True)
tap(0, 1, 1, HEIGHT - 1, True)
tap(WIDTH - 1, 1, WIDTH, HEIGHT - 1, True)
label("m1", "VSS", 0.5, 20)

# Left side of the ring carries VSS up to the third metal, and to Metal5 beside the capacitors
rect("m2", 0.1, 0.1, 0.9, HEIGHT - 0.1)
rect("m3", 0.1, 0.1, 0.9, HEIGHT - 0.1)
for step in range(int((HEIGHT - 2) // 2)):
    cut("via1", 0.5, 1.5 + 2 * step)
    cut("via2", 0.5, 1.5 + 2 * step)
rect("m4", 0.1, 60, 0.9, 90)
rect("m5", 0.1, 60, 2.9, 90)
for step in range(15):
    cut("via3", 0.5, 60.5 + 2 * step)
    cut("via4", 0.5, 60.5 + 2 * step)

# Bipolar array
# The 5x5 array sits inside a ring of dummies, so the outer devices of the 24 see the same neighbours as
# the centre one. Cells abut, so their substrate rings merge into one grid.
kit_cells = db.Layout()
kit_cells.read(f"{KIT}/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")
npn = layout.create_cell("npn13G2")
npn.copy_tree(kit_cells.cell("npn13G2"))
PITCH_X, PITCH_Y = 6.3, 6.71


def site(column, row):
    return 6.35 + PITCH_X * column, 6.33 + PITCH_Y * row


for row in range(7):
    for column in range(7):
        x, y = site(column, row)
        top.insert(db.DCellInstArray(npn.cell_index(), db.DTrans(x, y)))
        rect("m1", x - 0.975, y - 1.26, x - 0.6, y + 1.25)
        cut("via1", x + 0.35, y + 1.13)
        rect("m2", x + 0.15, y + 1.01, x + 0.85, y + 1.3)
        for dx in (-0.5, 0, 0.5):
            for dy in (-0.3, 0.25):
                cut("via2", x + dx, y + dy)
        dummy = row in (0, 6) or column in (0, 6)
        if dummy:
            rect("m2", x + 0.15, y + 0.5, x + 0.85, y + 1.3)
        else:
            cut("via2", x + 0.65, y + 1.155)
    # emitters and dummies to VSS
    x, y = site(6, row)
    rect("m3", 0.1, y - 0.6, x + 1.0, y + 0.55)

# collectors and bases
for row in range(1, 6):
    _, y = site(0, row)
    left, _ = site(1, row)
    right, _ = site(5, row)
    if row == 3:
        centre, _ = site(3, row)
        rect("m3", left - 0.3, y + 0.98, site(2, row)[0] + 1.2, y + 1.4)
        rect("m3", centre - 0.3, y + 0.98, centre + 1.2, y + 1.4)
        rect("m3", site(4, row)[0] - 0.3, y + 0.98, right + 1.2, y + 1.4)
    elif row == 4:
        rect("m3", left - 0.3, y + 0.98, 48.8, y + 1.4)
    else:
        rect("m3", left - 0.3, y + 0.98, right + 1.2, y + 1.4)
for x in (site(1, 0)[0] + 3.15, site(4, 0)[0] + 3.15):
    rect("m4", x - 0.25, site(0, 1)[1] + 0.9, x + 0.25, site(0, 5)[1] + 1.5)
    for row in range(1, 6):
        cut("via3", x, site(0, row)[1] + 1.19)

# VBE24 leaves the array on row 4 and climbs to its capacitor
VBE24_X = 48.5
cut("via3", VBE24_X, site(0, 4)[1] + 1.19)
rect("m4", VBE24_X - 0.25, site(0, 4)[1] + 0.9, VBE24_X + 0.25, 55.5)

# VBE1 leaves the centre device upwards
VBE1_X = site(3, 3)[0] + 0.7
cut("via3", VBE1_X, site(3, 3)[1] + 1.19)
rect("m4", VBE1_X - 0.25, site(3, 3)[1] + 0.9, VBE1_X + 0.25, 55.5)

# PMOS well and its ties
rect("nwell", 49.5, 3.0, 88.6, 34.2)
tap(49.9, 3.4, 50.9, 33.8, False)
tap(50.9, 3.4, 87.2, 4.4, False)
tap(87.2, 3.4, 88.2, 33.8, False)
rect("psd", 51.2, 5.0, 86.0, 33.8)
label("m1", "VDD", 50.4, 20)

# Mirror units, order A B A B R B A B A about the reference
ORDER = "ABABRBABA"
BANK_X, UNIT_Y, CASCODE_Y = 52.5, 9.5, 21.0
units = [Mos("pmos", 2, 8, BANK_X + 3 * k, UNIT_Y, turned=True) for k in range(9)]
rect("poly", 51.3, UNIT_Y + 0.34, units[-1].gate.right, UNIT_Y + 8.34)
rect("m1", 49.9, UNIT_Y - 0.7, units[-1].box.right + 0.3, UNIT_Y + 0.23)

# Centre sink feed, whose gate joins the bank's poly at the bottom
feed = Mos("pmos", 2, 30, BANK_X, 6.0)
rect("poly", 51.3, 5.2, feed.gate.left + 0.6, feed.gate.bottom + 0.01)
rect("m1", BANK_X, 6.0, BANK_X + 0.3, UNIT_Y - 0.7)

# Cascodes, with the sink feed's cascode at the end of the row
cascodes = [Mos("pmos", 8, 1, BANK_X + 3 * k, CASCODE_Y) for k in range(10)]
rect("poly", 51.3, cascodes[0].gate.top, cascodes[-1].gate.right, cascodes[0].gate.top + 0.42)
rect("poly", 51.3, 5.2, 51.8, cascodes[0].gate.top + 0.42)

# Sources and cascode nodes
BUS = {"A": 19.1, "B": 20.0, "SA": 30.4, "SB": 31.3}
rect("m2", BANK_X, BUS["A"] - 0.2, BANK_X + 24 + 1.3, BUS["A"] + 0.2)
rect("m2", BANK_X + 3, BUS["B"] - 0.2, BANK_X + 21 + 1.3, BUS["B"] + 0.2)
rect("m2", BANK_X + 1.3, BUS["SA"] - 0.2, BANK_X + 24 + 1.8, BUS["SA"] + 0.2)
rect("m2", BANK_X + 4.3, BUS["SB"] - 0.2, BANK_X + 21 + 1.8, BUS["SB"] + 0.2)
for k, bank in enumerate(ORDER):
    x = BANK_X + 3 * k
    if bank == "R":
        rect("m1", x + 0.9, UNIT_Y + 8.45, x + 1.3, 19.7)
        rect("m1", x, 19.4, x + 1.3, 19.7)
        rect("m1", x, 19.4, x + 0.3, CASCODE_Y + 0.23)
        # the reference cascode's drain is IB, and touches the cascode gates' poly here
        rect("m1", x + 1.38, CASCODE_Y + 7.8, x + 1.68, CASCODE_Y + 8.65)
        cut("cont", x + 1.53, CASCODE_Y + 8.39, 0.16)
        continue
    low, high = BUS[bank], BUS["S" + bank]
    rect("m1", x + 0.9, UNIT_Y + 8.45, x + 1.3, low + 0.2)
    cut("via1", x + 1.1, low)
    rect("m1", x, low - 0.2, x + 0.3, CASCODE_Y + 0.23)
    cut("via1", x + 0.15, low)
    rect("m1", x + 1.38, CASCODE_Y + 7.8, x + 1.68, high + 0.2)
    cut("via1", x + 1.53, high)

# XF and ND
feed_cascode = cascodes[-1]
rect("m1", feed.drain.left - 0.05, feed.drain.bottom, feed.drain.right + 0.05, 19.9)
rect("m1", feed_cascode.box.left, 19.5, feed.drain.right + 0.05, 19.9)
rect("m1", feed_cascode.box.left, 19.5, feed_cascode.box.left + 0.3, CASCODE_Y + 0.23)
ND_X = feed_cascode.drain.center().x
rect("m1", ND_X - 0.15, CASCODE_Y + 7.8, ND_X + 0.15, 31.9)
stack(ND_X, 31.7, "m1", "m4")
rect("m4", ND_X - 0.25, 31.5, ND_X + 0.25, 40.05)

# IB port, from the bank's poly
cut("cont", 51.55, 5.51, 0.16)
rect("m1", 51.35, 5.31, 51.75, 5.71)
stack(51.55, 5.51, "m1", "m3")
rect("m3", 51.35, 0.1, 51.75, 5.71)
label("m3", "IB", 51.55, 0.5)

# Chopper switches and inverter
SWITCH_Y = 32.3
LINE = {"CHOPB": 34.2, "CHOP": 35.1, "VBE1": 36.0, "VBE24": 36.9}
switches = [("SA", "CHOP", "VBE1"), ("SB", "CHOPB", "VBE1"), ("SA", "CHOPB", "VBE24"), ("SB", "CHOP", "VBE24")]
placed = []
for index, (source, gate, drain) in enumerate(switches):
    x = 54.6 + 3 * index
    mos = Mos("pmos", 2, 0.5, x, SWITCH_Y, turned=True)
    placed.append(mos)
    rect("m1", x + 0.5, BUS[source] - 0.2, x + 0.9, mos.source.top)
    cut("via1", x + 0.7, BUS[source])
    rect("m1", x + 1.1, mos.drain.bottom, x + 1.5, LINE[drain] + 0.2)
    stack(x + 1.3, LINE[drain], "m1", "m3")
pads = [gate_pad(placed[0], "left"), gate_pad(placed[3], "right")]
rect("poly", placed[1].box.right, placed[1].gate.bottom, placed[2].box.left, placed[1].gate.top)
middle = ((placed[1].box.right + placed[2].box.left) / 2, placed[1].gate.center().y)
cut("cont", *middle, 0.16)
rect("m1", middle[0] - 0.2, middle[1] - 0.2, middle[0] + 0.2, middle[1] + 0.2)
rect("m1", middle[0] - 0.15, middle[1], middle[0] + 0.15, LINE["CHOPB"] + 0.2)
cut("via1", middle[0], LINE["CHOPB"])

inverter_p = Mos("pmos", 1, 0.5, 84.5, SWITCH_Y, turned=True)
inverter_n = Mos("nmos", 0.5, 0.5, 90.2, SWITCH_Y, turned=True)
pads += [gate_pad(inverter_p, "left"), gate_pad(inverter_n, "left")]
for x, y in pads:
    rect("m1", x - 0.15, y, x + 0.15, LINE["CHOP"] + 0.2)
    cut("via1", x, LINE["CHOP"])
for mos in (inverter_p, inverter_n):
    x = mos.box.center().x
    rect("m1", x - 0.2, mos.drain.bottom, x + 0.2, LINE["CHOPB"] + 0.2)
    cut("via1", x, LINE["CHOPB"])
rect("m1", inverter_p.box.left, inverter_p.source.bottom, 87.5, inverter_p.source.top)
rect("m1", inverter_n.box.left, inverter_n.source.bottom, WIDTH - 0.5, inverter_n.source.top)

rect("m2", middle[0] - 0.2, LINE["CHOPB"] - 0.2, inverter_n.box.center().x + 0.4, LINE["CHOPB"] + 0.2)
rect("m2", pads[0][0] - 0.2, LINE["CHOP"] - 0.2, WIDTH - 0.1, LINE["CHOP"] + 0.2)
label("m2", "CHOP", WIDTH - 0.5, LINE["CHOP"])
rect("m3", VBE1_X - 0.25, LINE["VBE1"] - 0.2, WIDTH - 0.1, LINE["VBE1"] + 0.2)
cut("via3", VBE1_X, LINE["VBE1"])
label("m3", "VBE1", WIDTH - 0.5, LINE["VBE1"])
rect("m3", VBE24_X - 0.25, LINE["VBE24"] - 0.2, WIDTH - 0.1, LINE["VBE24"] + 0.2)
cut("via3", VBE24_X, LINE["VBE24"])
label("m3", "VBE24", WIDTH - 0.5, LINE["VBE24"])

# Centre sink, mirror devices below their cascodes' row
SINK_X, SINK_Y = 53.0, 39.5
mirror = [Mos("nmos", 1, 16, SINK_X, SINK_Y), Mos("nmos", 1, 16, SINK_X, SINK_Y + 2)]
cascode_n = [Mos("nmos", 1, 4, SINK_X + 17.7, SINK_Y), Mos("nmos", 1, 4, SINK_X + 17.7, SINK_Y + 2)]
for pair in (mirror, cascode_n):
    rect("poly", pair[0].gate.left, pair[0].gate.bottom, pair[0].gate.right, pair[1].gate.top)
    x, y = pair[0].gate.right - 0.35, SINK_Y + 1.5
    cut("cont", x, y, 0.16)
    rect("m1", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    rect("m1", x - 0.2, SINK_Y + 0.8, pair[0].drain.right, y + 0.2)
for level in (0, 1):
    rect("m1", mirror[level].drain.left, SINK_Y + 2 * level + 0.1, cascode_n[level].source.right, SINK_Y + 2 * level + 0.9)
rect("m1", SINK_X, SINK_Y, SINK_X + 0.3, 44.5)
tap(51.0, 44.0, WIDTH - 1, 45.0, True)

drain = cascode_n[0].drain
rect("m1", drain.left, SINK_Y + 0.1, ND_X + 0.2, SINK_Y + 0.6)
stack(ND_X, SINK_Y + 0.35, "m1", "m4")
drain = cascode_n[1].drain
rect("m1", drain.left, SINK_Y + 2.5, 77.7, SINK_Y + 2.9)
stack(77.5, SINK_Y + 2.7, "m1", "m4")
rect("m4", 77.25, LINE["VBE1"] - 0.2, 77.75, SINK_Y + 2.9)
cut("via3", 77.5, LINE["VBE1"])

# Reservoirs, bottom plates on VSS
CAP_Y = 57.0
for x in (3.5, 43.5):
    cap = layout.create_cell("cmim", "SG13_dev", {"w": "36.5u", "l": "36.5u"})
    top.insert(db.DCellInstArray(cap.cell_index(), db.DTrans(x, CAP_Y)))
    rect("tm1", x - 0.02, 54.4, x + 36.52, CAP_Y)
rect("m5", 40.6, CAP_Y - 0.6, 42.9, CAP_Y + 37.1)
for x in (VBE1_X, VBE24_X):
    rect("m5", x - 5, 54.6, x + 5, 55.8)
    cut("via4", x, 55.2)
    for step in range(-4, 5):
        cut("topvia1", x + step, 55.2, 0.42)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
