#!/usr/bin/env python3
# navec_core layout

import argparse
import math
import os
import sys

import klayout.db as db

# device sizes, kept equal to ip/navec_core.sp
DEVICES = {
    "XNL": dict(kind="nfet", width=260.0, length=0.15, fingers=26, columns=2, rows=1),
    "XPL": dict(kind="pfet", width=760.0, length=0.15, fingers=76, columns=2, rows=1),
    "XM1": dict(kind="nfet", width=2160.0, length=0.15, fingers=432, columns=8, rows=2),
    "XM2": dict(kind="nfet_hv", width=5280.0, length=0.5, fingers=528, columns=8, rows=1),
}
MIM_W, MIM_L = 40.0, 40.0
RES_W, RES_L = 0.35, 11.5

# floorplan
PITCH = 13.0            # column pitch of every array, with room for a substrate tie between columns
GATE_BUS = 2.4          # gate bus width at the ends of each column
POLY_GAP = 0.13         # gate end cap, diffusion to gate contact bar
BAR_INSET = 0.12        # keeps poly contacts 0.235 um from p diffusion
GATE_M1_CLEARANCE = POLY_GAP + 0.06
GATE_M2_CLEARANCE = POLY_GAP + 0.12
STRIPE_GAP = 1.0        # wide gaps between source and drain stripes hold down their coupling
BAR_CONTACTS = {"XM1": 3, "XM2": 1, "XNL": 1, "XPL": 1}
STRIPES = {"XM1": 2, "XM2": 2, "XNL": 4, "XPL": 4}
FIRST_STRIPE = {"XM1": "D", "XM2": "S", "XNL": "S", "XPL": "S"}
WIDE_MET4 = {"XM1"}     # met4 stripes spread over the gate bars, which end at met3
MET4_GAP = 1.0          # between the spread stripes of neighbouring columns
GATE_BAR = {"XM1": 1.6}  # narrow gate bars beside the columns, to hold down G1's wiring capacitance
LANDING_EDGE = 0.8      # half the met5 spacing, so that neighbouring landings keep 1.6 um

# kit resistances at the typical corner, ohm per square and ohm per cut
SHEET = {"poly": 48.2, "li": 12.8, "met1": 0.125, "met2": 0.125, "met3": 0.047, "met4": 0.047, "met5": 0.029}
CUT = {"licon_ndiff": 185.0, "licon_poly": 152.0, "mcon": 9.3, "via1": 4.5, "via2": 3.41, "via3": 3.41,
       "via4": 0.38}

# electromigration limits of the kit's technology LEF at Tj = 90 C: DC average and RMS in mA per um
# of width, or in mA per cut
CURRENT_LIMIT = {"met1": (2.8, 6.1), "met2": (2.8, 6.1), "met3": (6.8, 14.9), "met4": (6.8, 14.9),
                 "mcon": (0.36, None), "via1": (0.29, None), "via2": (0.48, None), "via3": (0.48, None),
                 "via4": (2.49, None)}
SWITCH_DC, SWITCH_PEAK = 0.060, 0.300   # A, the switch current's average and the top of its peak

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44),
    "met5": (72, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "hvi": (75, 20), "hvntm": (125, 20), "capm": (89, 44),
    "rpm": (86, 20), "polyres": (66, 13), "boundary": (235, 4),
    "met3_label": (70, 5), "met4_label": (71, 5),
}

# cut sizes, spacings and enclosures in um
CUTS = {
    "licon": (0.17, 0.19), "mcon": (0.17, 0.19), "via1": (0.15, 0.17),
    "via2": (0.20, 0.20), "via3": (0.20, 0.20), "via4": (0.80, 0.80),
}
GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("navec_core")
        self.index = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}
        self.count = {}

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.top.shapes(self.index[layer]).insert(db.DBox(x0, y0, x1, y1))

    def label(self, layer, text, x, y):
        self.top.shapes(self.index[layer]).insert(db.DText(text, db.DTrans(snap(x), snap(y))))

    def cuts(self, layer, x0, y0, x1, y1, tag=None, pitch=None):
        """Fill a rectangle with cuts at the least pitch, centred; return their number."""
        size, space = CUTS[layer]
        step = pitch or size + space
        nx = int(math.floor((x1 - x0 - size) / step + 1e-9)) + 1
        ny = int(math.floor((y1 - y0 - size) / step + 1e-9)) + 1
        if nx < 1 or ny < 1:
            return 0
        startx = snap(x0 + (x1 - x0 - (nx - 1) * step - size) / 2)
        starty = snap(y0 + (y1 - y0 - (ny - 1) * step - size) / 2)
        for i in range(nx):
            for j in range(ny):
                x, y = startx + i * step, starty + j * step
                self.box(layer, x, y, x + size, y + size)
        if tag:
            self.count[tag] = self.count.get(tag, 0) + nx * ny
        return nx * ny


def strip_height(rows):
    return 0.29 + (rows - 1) * 0.36


class Bank:
    """One device drawn as columns of horizontal fingers, gates contacted on both sides."""

    def __init__(self, name, x0, y0):
        device = DEVICES[name]
        self.name = name
        self.kind = device["kind"]
        self.columns = device["columns"]
        self.per_column = device["fingers"] // device["columns"]
        assert self.per_column * self.columns == device["fingers"]
        self.finger = device["width"] / device["fingers"]
        self.length = device["length"]
        self.rows = device["rows"]
        self.strip = strip_height(self.rows)
        self.height = (self.per_column + 1) * self.strip + self.per_column * self.length
        self.x0, self.y0 = x0, y0
        self.x1 = x0 + self.columns * PITCH
        self.margin = (PITCH - self.finger) / 2
        self.bar_contacts = BAR_CONTACTS[name]
        self.bar = 0.17 * self.bar_contacts + 0.19 * (self.bar_contacts - 1) + 2 * BAR_INSET
        self.stripes = STRIPES[name]
        self.bus_low = (y0 - 0.3 - GATE_BUS, y0 - 0.3)
        self.bus_high = (y0 + self.height + 0.3, y0 + self.height + 0.3 + GATE_BUS)
        self.top = y0 + self.height
        self.reach = {"S": (self.bus_low[0] - 1.0, self.top), "D": (y0, self.bus_high[1] + 1.0)}
        self.met4 = {"S": [], "D": []}
        self.leads = {}
        self.landings = {}

    def diff_x(self, column):
        return self.x0 + column * PITCH + self.margin

    def strips(self):
        """(y bottom, y top, 'S' or 'D') of every source and drain strip of a column."""
        out, y = [], self.y0
        for index in range(self.per_column + 1):
            out.append((y, y + self.strip, "S" if index % 2 == 0 else "D"))
            y += self.strip + self.length
        return out

    def stripe_spans(self, column):
        """x spans of the vertical collection stripes over a column, alternately S and D."""
        left = self.diff_x(column) + 0.2
        right = self.diff_x(column) + self.finger - 0.2
        gap = STRIPE_GAP
        width = (right - left - gap * (self.stripes - 1)) / self.stripes
        first = FIRST_STRIPE[self.name]
        other = "D" if first == "S" else "S"
        return [(left + k * (width + gap), left + k * (width + gap) + width, first if k % 2 == 0 else other)
                for k in range(self.stripes)]

    def met4_span(self, column, index, left, right):
        """x span of a stripe's met4, spread over the gate bars beside the column where the bank allows it."""
        if self.name not in WIDE_MET4:
            return left, right
        # column 0 keeps its left stripe narrow, because G1's met4 enters the gate grid there
        if index == 0 and column > 0:
            left = self.x0 + column * PITCH + MET4_GAP / 2
        if index == self.stripes - 1:
            right = self.x0 + (column + 1) * PITCH - MET4_GAP / 2
        return left, right

    def draw(self, drawing):
        self.drawing = drawing
        for column in range(self.columns):
            self.draw_column(drawing, column)
        self.draw_gate_metal(drawing)
        self.draw_implants(drawing)

    def draw_column(self, drawing, column):
        d = drawing
        x = self.diff_x(column)
        w = self.finger
        d.box("diff", x, self.y0, x + w, self.y0 + self.height)

        # source and drain strips
        for bottom, top, net in self.strips():
            centre = (bottom + top) / 2
            rows = self.rows
            for row in range(rows):
                cy = bottom + 0.06 + row * 0.36
                d.cuts("licon", x + 0.1, cy, x + w - 0.1, cy + 0.17, tag=f"{self.name}.licon.{net}", pitch=0.36)
                d.cuts("mcon", x + 0.1, cy, x + w - 0.1, cy + 0.17, tag=f"{self.name}.mcon.{net}", pitch=0.36)
            d.box("li", x + 0.05, bottom + 0.06, x + w - 0.05, top - 0.06)
            d.box("met1", x + 0.1, bottom + 0.015, x + w - 0.1, top - 0.015)
            for left, right, stripe in self.stripe_spans(column):
                if stripe == net:
                    d.cuts("via1", left + 0.085, centre - (top - bottom) / 2 + 0.07,
                           right - 0.085, centre + (top - bottom) / 2 - 0.07, tag=f"{self.name}.via1.{net}")

        # gates, with both ends in the contact bars
        bar_left = (x - POLY_GAP - self.bar, x - POLY_GAP)
        bar_right = (x + w + POLY_GAP, x + w + POLY_GAP + self.bar)
        for bottom, top, _ in self.strips()[:-1]:
            d.box("poly", bar_left[0], top, bar_right[1], top + self.length)
        for x0, x1 in (bar_left, bar_right):
            d.box("poly", x0, self.y0, x1, self.y0 + self.height)
            d.box("npc", x0, self.y0, x1, self.y0 + self.height)
            d.cuts("licon", x0 + BAR_INSET, self.y0 + 0.1, x1 - BAR_INSET, self.y0 + self.height - 0.1,
                   tag=f"{self.name}.licon.G", pitch=0.36)
            d.cuts("mcon", x0 + BAR_INSET, self.y0 + 0.1, x1 - BAR_INSET, self.y0 + self.height - 0.1,
                   tag=f"{self.name}.mcon.G", pitch=0.36)
            d.box("li", x0, self.y0, x1, self.y0 + self.height)

        # collection stripes on met2 to met4
        for index, (left, right, net) in enumerate(self.stripe_spans(column)):
            d.box("met2", left, self.y0, right, self.y0 + self.height)
            # met3 stops 0.1 um short of the column ends, so that wide stripes keep 0.4 um to the gate buses
            d.box("met3", left, self.y0 + 0.1, right, self.top - 0.1)
            d.cuts("via2", left + 0.085, self.y0 + 0.185, right - 0.085, self.top - 0.185,
                   tag=f"{self.name}.via2.{net}")
            d.cuts("via3", left + 0.09, self.y0 + 0.19, right - 0.09, self.top - 0.19,
                   tag=f"{self.name}.via3.{net}")
            bottom, top = self.reach[net]
            left4, right4 = self.met4_span(column, index, left, right)
            d.box("met4", left4, bottom, right4, top)
            self.met4[net].append((left4, right4))

    def gate_metal(self, clearance):
        """Rectangles of the gate network: bars between columns, then the two buses."""
        boxes = []
        low, high = self.bus_low[0], self.bus_high[1]
        edges = [self.x0]
        for column in range(self.columns):
            x = self.diff_x(column)
            edges += [x - clearance, x + self.finger + clearance]
        edges.append(self.x1)
        bar = GATE_BAR.get(self.name)
        last = len(edges) - 2
        for k in range(0, len(edges), 2):
            left, right = edges[k], edges[k + 1]
            # the leftmost bar stays whole, since G1 drops into it on via3
            if bar is None or k == 0:
                boxes.append((left, low, right, high))
                continue
            boxes.append((left, low, left + bar, high))
            if k < last:
                boxes.append((right - bar, low, right, high))
        boxes.append((self.x0, self.bus_low[0], self.x1, self.bus_low[1]))
        boxes.append((self.x0, self.bus_high[0], self.x1, self.bus_high[1]))
        return boxes

    def draw_gate_metal(self, drawing):
        # met1 keeps the wide-metal spacing to the strips, met2 and met3 that of the stripes
        for x0, y0, x1, y1 in self.gate_metal(GATE_M1_CLEARANCE):
            drawing.box("met1", x0, y0, x1, y1)
        for x0, y0, x1, y1 in self.gate_metal(GATE_M2_CLEARANCE):
            drawing.box("met2", x0, y0, x1, y1)
            drawing.box("met3", x0, y0, x1, y1)

        # vias on the bars only, since a bus may be shared with the next bank
        for x0, y0, x1, y1 in self.gate_metal(GATE_M2_CLEARANCE)[:-2]:
            drawing.cuts("via1", x0 + 0.1, self.y0, x1 - 0.1, self.top)
            drawing.cuts("via2", x0 + 0.1, self.y0, x1 - 0.1, self.top)

    def draw_implants(self, drawing):
        # one implant a column, so that the substrate ties between columns stay p type
        bottom, top = self.y0, self.y0 + self.height
        implant = "psdm" if self.kind == "pfet" else "nsdm"
        for column in range(self.columns):
            left, right = self.diff_x(column), self.diff_x(column) + self.finger
            drawing.box(implant, left - 0.125, bottom - 0.125, right + 0.125, top + 0.125)
            if self.kind == "nfet_hv":
                drawing.box("hvntm", left - 0.185, bottom - 0.185, right + 0.185, top + 0.185)
        if self.kind == "nfet_hv":
            drawing.box("hvi", self.x0 - 0.2, bottom - 1.0, self.x1 + 0.2, top + 1.0)

    # resistance estimate
    def count(self, tag):
        return self.drawing.count[tag]

    def gate_resistance(self):
        finger = SHEET["poly"] * self.finger / self.length / 12
        neck = SHEET["poly"] * POLY_GAP / self.length / 2
        fingers = (finger + neck) / (self.per_column * self.columns)
        contacts = CUT["licon_poly"] / self.count(f"{self.name}.licon.G") + \
            CUT["mcon"] / self.count(f"{self.name}.mcon.G")
        sheet = 1 / (2 / SHEET["met1"] + 1 / SHEET["met3"])
        bus = sheet * (self.x1 - self.x0) / GATE_BUS / 2 / 3
        length = self.bus_high[1] - self.bus_low[0]
        if self.name in GATE_BAR:
            bars = sheet * length / GATE_BAR[self.name] / 12 / (2 * self.columns)
        else:
            bars = sheet * length / (PITCH - self.finger - 2 * GATE_M2_CLEARANCE) / 12 / (self.columns + 1)
        return {"fingers": fingers, "contacts": contacts, "bus": bus, "bars": bars}

    def side_density(self, net, current):
        """Worst current density on the path of one side, in mA per um or per cut, keyed by layer."""
        spans = self.stripe_spans(0)
        own = [s for s in spans if s[2] == net]
        width = own[0][1] - own[0][0]
        met4 = [right - left for left, right in self.met4[net]]
        milliamps = 1e3 * current
        out = {layer: milliamps / self.count(f"{self.name}.{layer}.{net}") for layer in ("mcon", "via1", "via2", "via3")}

        # the narrowest stripe carries the most per um, sharing its current with the layers below by conductance
        narrow = min(met4)
        stripe = milliamps / len(met4)
        share = width / SHEET["met2"] + width / SHEET["met3"] + narrow / SHEET["met4"]
        for layer in ("met2", "met3", "met4"):
            out[layer] = stripe / (SHEET[layer] * share)
        out["met4"] = max(out["met4"], milliamps / sum(met4))
        if net in self.landings:
            out["via4"] = milliamps / self.landings[net]["cuts"]
        return out

    def side_resistance(self, net):
        """Contacts, strips and stripes from the diffusion of one side to its bus."""
        strips = sum(1 for s in self.strips() if s[2] == net) * self.columns
        parts = {}
        parts["licon"] = CUT["licon_ndiff"] / self.count(f"{self.name}.licon.{net}")
        parts["mcon"] = CUT["mcon"] / self.count(f"{self.name}.mcon.{net}")
        parts["via1"] = CUT["via1"] / self.count(f"{self.name}.via1.{net}")
        parts["via2"] = CUT["via2"] / self.count(f"{self.name}.via2.{net}")
        parts["via3"] = CUT["via3"] / self.count(f"{self.name}.via3.{net}")
        # met1 carries each strip's current sideways to the nearest stripe of its net
        spans = self.stripe_spans(0)
        own = [s for s in spans if s[2] == net]
        reach = (self.finger / len(spans)) / 2
        parts["met1"] = SHEET["met1"] * reach / (self.strip - 0.03) / 3 / strips
        # stripes collect along the column and deliver at one end
        width = own[0][1] - own[0][0]
        met4 = [right - left for left, right in self.met4[net]]
        conductance = len(met4) * width * (1 / SHEET["met2"] + 1 / SHEET["met3"]) + sum(met4) / SHEET["met4"]
        parts["stripes"] = self.height / conductance / 3

        # met4 alone from the column's end to its bus or plate
        parts["lead"] = SHEET["met4"] * self.leads[net] / sum(met4)

        # into the via4 landings on the bus, where the pads' straps take the current
        if net in self.landings:
            landing = self.landings[net]
            spread = (sum(met4) / len(met4) + landing["width"]) / 2
            parts["via4"] = CUT["via4"] / landing["cuts"]
            parts["landing"] = SHEET["met4"] * landing["depth"] / spread / 3 / self.columns
        return parts


def tap_strip(d, kind, x0, x1, y0):
    """A substrate or well tie, stacked up to met4."""
    h = 0.6
    d.box("tap", x0, y0, x1, y0 + h)
    d.box("psdm" if kind == "p" else "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + h + 0.125)
    d.cuts("licon", x0 + 0.1, y0 + 0.1, x1 - 0.1, y0 + h - 0.1, pitch=0.36)
    d.cuts("mcon", x0 + 0.1, y0 + 0.1, x1 - 0.1, y0 + h - 0.1, pitch=0.36)
    d.box("li", x0, y0, x1, y0 + h)
    for layer in ("met1", "met2", "met3"):
        d.box(layer, x0, y0, x1, y0 + h)
    d.cuts("via1", x0 + 0.1, y0 + 0.1, x1 - 0.1, y0 + h - 0.1)
    d.cuts("via2", x0 + 0.1, y0 + 0.1, x1 - 0.1, y0 + h - 0.1)
    d.cuts("via3", x0 + 0.1, y0 + 0.1, x1 - 0.1, y0 + h - 0.1)


def tie_tall(d, x0, x1, y0, y1, first):
    """A substrate tie strip with li only, for places where met1 belongs to another net."""
    d.box("tap", x0, y0, x1, y1)
    d.box("psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    d.cuts("licon", x0 + 0.1, first, x1 - 0.1, y1 - 0.15, pitch=0.36)
    d.box("li", x0, y0, x1, y1)


def mim(d, x0, y0):
    """One cap_mim_m3_1 unit: capm with its met3 bottom plate, top plate through via3 to met4."""
    d.box("capm", x0, y0, x0 + MIM_W, y0 + MIM_L)
    d.box("met3", x0 - 0.2, y0 - 0.2, x0 + MIM_W + 0.2, y0 + MIM_L + 0.2)
    d.cuts("via3", x0 + 0.3, y0 + 0.3, x0 + MIM_W - 0.3, y0 + MIM_L - 0.3, pitch=0.4)
    d.box("met4", x0 + 0.2, y0 + 0.2, x0 + MIM_W - 0.2, y0 + MIM_L - 0.2)


def via_stack(d, x0, y0, x1, y1, top="met4"):
    """met1 up to met4 over one rectangle."""
    layers = ["met1", "met2", "met3", "met4"]
    for layer in layers[:layers.index(top) + 1]:
        d.box(layer, x0, y0, x1, y1)
    for cut, upper in (("via1", "met2"), ("via2", "met3"), ("via3", "met4")):
        if layers.index(upper) <= layers.index(top):
            d.cuts(cut, x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1)


def landing(d, x0, y0, x1, y1):
    """A met5 landing over a met4 bus, joined by a via4 field; returns its number of cuts."""
    d.box("met5", x0, y0, x1, y1)
    return d.cuts("via4", x0 + 0.31, y0 + 0.31, x1 - 0.31, y1 - 0.31)


def bank_landings(d, bank, y0, y1):
    """One landing over a bus at every column of a bank; returns the figures of its resistance."""
    cuts = 0
    for column in range(bank.columns):
        left = bank.x0 + column * PITCH + LANDING_EDGE
        cuts += landing(d, left, y0, left + PITCH - 2 * LANDING_EDGE, y1)
    return {"cuts": cuts, "depth": y1 - y0, "width": PITCH - 2 * LANDING_EDGE}


def resistor(d, x0, y0):
    """res_high_po_0p35 standing upright, heads at both ends; returns the head rectangles."""
    head = 2.0
    poly_top = y0 + 2 * (head + 0.08) + RES_L
    d.box("poly", x0, y0, x0 + RES_W, poly_top)
    d.box("polyres", x0, y0 + head + 0.08, x0 + RES_W, y0 + head + 0.08 + RES_L)
    d.box("rpm", x0 - 0.46, y0 - 0.2, x0 + RES_W + 0.46, poly_top + 0.2)
    d.box("psdm", x0 - 0.46, y0 - 0.2, x0 + RES_W + 0.46, poly_top + 0.2)
    d.box("npc", x0 - 0.095, y0 - 0.095, x0 + RES_W + 0.095, poly_top + 0.095)
    heads = []
    for base in (y0 + 0.08, poly_top - 0.08 - head):
        d.box("licon", x0 + 0.08, base, x0 + 0.27, base + head)
        d.box("li", x0, base - 0.08, x0 + RES_W, base + head + 0.08)
        d.cuts("mcon", x0 + 0.09, base + 0.01, x0 + 0.26, base + head - 0.01, pitch=0.36)
        d.box("met1", x0 + 0.05, base - 0.05, x0 + 0.30, base + head + 0.05)
        heads.append((x0 + 0.05, base - 0.05, x0 + 0.30, base + head + 0.05))
    return heads


def build():
    d = Drawing()

    # floorplan, bottom to top: ground bus, XNL and M1, G1, XPL, S2, M2, RFOUT
    x_driver = 0.0
    x_array = x_driver + 2 * PITCH + 1.0
    y_tap = 0.0
    y_base = y_tap + 0.6 + 0.6 + GATE_BUS + 0.3
    xnl = Bank("XNL", x_driver, y_base)
    xm1 = Bank("XM1", x_array, y_base)
    xpl = Bank("XPL", x_driver, xnl.bus_high[1] + 0.3)
    xm2 = Bank("XM2", x_array, xm1.bus_high[1] + 0.4 + GATE_BUS + 0.3)
    x_right = xm1.x1 + 3.0
    x_mim = x_right + 2.0
    x_end = x_mim + MIM_W + 8.0

    vss_bus = (x_driver, y_tap - 6.0, x_end, xm1.bus_low[0] - 0.5)
    g1 = (x_driver, xnl.top + 0.5, xm1.diff_x(0) - GATE_M2_CLEARANCE, xpl.y0 - 0.5)
    ntap_y = xpl.bus_high[1] + 0.6
    vdrvi_bus = (x_driver - 1.5, xpl.top + 0.5, xpl.x1, ntap_y + 1.2)
    s2 = (xm1.x0, xm1.top + 0.5, xm1.x1, xm2.y0 - 0.5)
    rfout_bus = (xm2.x0, xm2.top + 0.5, x_end, xm2.bus_high[1] + 6.0)

    # each stripe reaches the bus of its own net
    xnl.reach = {"S": (vss_bus[3] - 0.5, xnl.top), "D": (xnl.y0, g1[3])}
    xpl.reach = {"S": (xpl.y0, vdrvi_bus[1] + 0.5), "D": (g1[1], xpl.top)}
    xm1.reach = {"S": (vss_bus[3] - 0.5, xm1.top), "D": (xm1.y0, s2[1] + 0.5)}
    xm2.reach = {"S": (s2[3] - 0.5, xm2.top), "D": (xm2.y0, rfout_bus[1] + 0.5)}
    banks = dict(xnl=xnl, xpl=xpl, xm1=xm1, xm2=xm2)
    for bank in banks.values():
        bank.draw(d)

    # ground bus and substrate tie
    tap_strip(d, "p", x_driver + 0.5, x_right - 0.5, y_tap)
    d.box("met4", *vss_bus)

    # substrate ties between the switch columns, joined to the tie along the bottom
    for column in range(1, xm1.columns):
        x = xm1.x0 + column * PITCH
        # split where the thick-oxide marker starts, joined on li across the gap
        hvi_bottom = xm2.y0 - 1.0
        tie_tall(d, x - 0.3, x + 0.3, y_tap, hvi_bottom - 0.4, y_tap + 0.8)
        tie_tall(d, x - 0.3, x + 0.3, hvi_bottom + 0.4, xm2.top, hvi_bottom + 0.5)
        d.box("li", x - 0.3, hvi_bottom - 0.5, x + 0.3, hvi_bottom + 0.5)

    # G1 between the driver halves, dropped into M1's left gate bar
    d.box("met4", *g1)
    d.cuts("via3", xm1.x0 + 0.1, g1[1] + 0.1, g1[2] - 0.1, g1[3] - 0.1)

    # well and its ties for XPL, above it and below it; the lower one reaches the upper one on li and met1
    tap_strip(d, "n", x_driver - 1.5, xpl.x1 - 0.5, ntap_y)
    low_tie = xpl.y0 - 0.8 - 0.6
    d.box("tap", x_driver + 0.5, low_tie, xpl.x1 - 0.5, low_tie + 0.6)
    d.box("nsdm", x_driver + 0.375, low_tie - 0.125, xpl.x1 - 0.375, low_tie + 0.725)
    d.cuts("licon", x_driver + 0.6, low_tie + 0.1, xpl.x1 - 0.6, low_tie + 0.5, pitch=0.36)
    d.box("li", x_driver - 1.5, low_tie, xpl.x1 - 0.5, low_tie + 0.6)
    d.box("li", x_driver - 1.5, low_tie, x_driver - 0.9, ntap_y + 0.6)
    d.box("met1", x_driver - 1.5, low_tie, x_driver - 0.9, ntap_y + 0.6)
    d.cuts("mcon", x_driver - 1.4, low_tie + 0.1, x_driver - 1.0, ntap_y - 0.2, pitch=0.36)
    d.box("nwell", x_driver - 1.8, low_tie - 0.3, xpl.x1 + 0.3, ntap_y + 1.2)
    d.box("met4", *vdrvi_bus)

    # S2 between M1 and M2, RFOUT above M2
    d.box("met4", *s2)
    d.box("met4", *rfout_bus)

    # MIM pair: XCP1 (RFOUT over CPM) under the RFOUT bus, XCP2 (CPM over VSS) above the ground bus
    y_cp1 = rfout_bus[1] - 2.0 - MIM_L
    mim(d, x_mim, y_cp1)
    d.box("met4", x_mim + 0.2, y_cp1 + 0.2, x_mim + MIM_W - 0.2, rfout_bus[3])
    y_cp2 = vss_bus[3] + 6.0
    mim(d, x_mim, y_cp2)

    # XCP1's bottom plate reaches down over a via3 row into the CPM met4 that tops XCP2
    d.box("met3", x_mim - 0.2, y_cp1 - 3.0, x_mim + MIM_W + 0.2, y_cp1)
    d.cuts("via3", x_mim + 0.2, y_cp1 - 2.8, x_mim + MIM_W - 0.2, y_cp1 - 0.6)
    d.box("met4", x_mim + 0.2, y_cp2 + 0.2, x_mim + MIM_W - 0.2, y_cp1 - 0.4)

    # XCP2's bottom plate reaches down over a via3 row into the ground bus
    d.box("met3", x_mim - 0.2, vss_bus[1], x_mim + MIM_W + 0.2, y_cp2)
    d.cuts("via3", x_mim + 0.2, vss_bus[1] + 0.2, x_mim + MIM_W - 0.2, vss_bus[3] - 0.2)

    # midpoint resistor beside XCP2, low head to ground, high head to CPM
    x_res = x_mim + MIM_W + 3.0
    low, high = resistor(d, x_res, vss_bus[3] + 2.0)
    d.box("met1", low[0], vss_bus[3] - 2.0, low[2], low[3])
    via_stack(d, low[0] - 0.3, vss_bus[3] - 3.0, low[2] + 0.3, vss_bus[3] - 1.0)
    via_stack(d, high[0] - 0.3, high[1], high[2] + 0.3, high[3])
    d.box("met4", x_mim + MIM_W - 2.0, high[1], high[2] + 0.3, high[3])

    # Land the level above's straps on the buses: one via4 field under every switch column and every
    # cascode column, one under each half of the driver and one at each MIM plate
    plate = s2[3] - s2[1]
    xm1.leads = {"S": xm1.y0 - vss_bus[3], "D": s2[1] - xm1.top + plate / 2}
    xm2.leads = {"S": xm2.y0 - s2[3] + plate / 2, "D": rfout_bus[1] - xm2.top}
    xm1.landings["S"] = bank_landings(d, xm1, vss_bus[1], vss_bus[3])
    xm2.landings["D"] = bank_landings(d, xm2, rfout_bus[1], rfout_bus[3])
    bank_landings(d, xnl, vss_bus[1], vss_bus[3])
    for y0, y1 in ((vss_bus[1], vss_bus[3]), (rfout_bus[1], rfout_bus[3])):
        landing(d, x_mim + LANDING_EDGE, y0, x_mim + MIM_W - LANDING_EDGE, y1)

    # ports
    d.label("met4_label", "VSS", vss_bus[0] + 1.0, (vss_bus[1] + vss_bus[3]) / 2)
    d.label("met4_label", "RFOUT", rfout_bus[0] + 1.0, (rfout_bus[1] + rfout_bus[3]) / 2)
    d.label("met4_label", "VDRVI", vdrvi_bus[0] + 1.0, (vdrvi_bus[1] + vdrvi_bus[3]) / 2)
    d.label("met3_label", "DIN", x_driver + 0.2, (xnl.bus_high[0] + xnl.bus_high[1]) / 2)
    d.label("met3_label", "VCAS", xm2.x0 + 0.3, xm2.y0 + xm2.height / 2)

    box = d.top.dbbox()
    d.box("boundary", box.left, box.bottom, box.right, box.top)
    return d, banks


def report(drawing, banks):
    """Gate and current-path resistances from the drawn geometry."""
    lines = []
    values = {}
    for name, bank in (("m1", banks["xm1"]), ("m2", banks["xm2"])):
        parts = bank.gate_resistance()
        values[f"{name}_gate_ohm"] = sum(parts.values())
        lines.append(f"{name} gate: " + ", ".join(f"{k} {v * 1e3:.1f} mohm" for k, v in parts.items()))
    for name, bank, net in (("m1_source", banks["xm1"], "S"), ("m1_drain", banks["xm1"], "D"),
                            ("m2_source", banks["xm2"], "S"), ("m2_drain", banks["xm2"], "D")):
        parts = bank.side_resistance(net)
        values[f"{name}_ohm"] = sum(parts.values())
        lines.append(f"{name}: " + ", ".join(f"{k} {v * 1e3:.1f} mohm" for k, v in parts.items()))
    values["vss_path_ohm"] = values.pop("m1_source_ohm")
    values["s2_path_ohm"] = values["m1_drain_ohm"] + values["m2_source_ohm"]
    values["rfout_path_ohm"] = values.pop("m2_drain_ohm")
    box = drawing.top.dbbox()
    values["area_um2"] = box.width() * box.height()

    # current density of the switch path against the kit's limits, DC average and peak
    for name, bank, net in (("m1_source", banks["xm1"], "S"), ("m1_drain", banks["xm1"], "D"),
                            ("m2_source", banks["xm2"], "S"), ("m2_drain", banks["xm2"], "D")):
        dc, peak = bank.side_density(net, SWITCH_DC), bank.side_density(net, SWITCH_PEAK)
        parts = []
        for layer, value in dc.items():
            average, rms = CURRENT_LIMIT[layer]
            unit = "mA/cut" if rms is None else "mA/um"
            parts.append(f"{layer} {value:.3g} of {average} and {peak[layer]:.3g} of {rms or average} {unit}")
        lines.append(f"{name} density at {1e3 * SWITCH_DC:.0f} mA DC and {1e3 * SWITCH_PEAK:.0f} mA peak: "
                     + ", ".join(parts))
    return lines, values


def netlist_widths(path):
    """Total width of each transistor of navec_core in a netlist, keyed by the names of the size table."""
    gates = {("nfet_01v8", "din"): "XNL", ("pfet_01v8", "din"): "XPL",
             ("nfet_01v8", "g1"): "XM1", ("nfet_g5v0d10v5", "vcas"): "XM2",
             ("nfet_01v8", "g1_m1"): "XM1", ("nfet_g5v0d10v5", "vcas_m2"): "XM2"}
    lines, inside = [], False
    with open(path) as handle:
        for raw in handle:
            line = raw.strip()
            if line.lower().startswith(".subckt navec_core"):
                inside = True
            elif line.lower().startswith(".ends"):
                inside = False
            elif inside and line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif inside and line and not line.startswith("*"):
                lines.append(line)
    widths = {}
    for line in lines:
        tokens = line.split()
        model = next((t for t in tokens if t.startswith("sky130_fd_pr__")), "")
        params = dict(t.lower().split("=", 1) for t in tokens if "=" in t)
        key = (model.replace("sky130_fd_pr__", ""), tokens[2].lower() if len(tokens) > 2 else "")
        if key in gates:
            name = gates[key]
            widths[name] = widths.get(name, 0.0) + float(params["w"]) * float(params.get("m", 1))
    return widths


def check_netlist(path):
    """Fail unless every transistor in the netlist has the width of the size table."""
    widths = netlist_widths(path)
    print(f"checking {path} against the size table", file=sys.stderr)
    good = True
    for name, device in DEVICES.items():
        found = widths.get(name, 0.0)
        if abs(found - device["width"]) > 0.01 * device["width"]:
            print(f"{name}: {found:g} um in the netlist, {device['width']:g} um drawn", file=sys.stderr)
            good = False
    return good


def check_series(path, values):
    """Fail unless the netlist carries exactly the series resistors of the drawn geometry."""
    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
    from merge_extracted import series_resistors

    found = {}
    with open(path) as handle:
        for raw in handle:
            words = raw.split()
            if len(words) == 4 and words[0][0] in "Rr":
                found[words[0].lower()] = (words[1].lower(), words[2].lower(), words[3])
    print(f"checking the series resistors of {path} against the geometry", file=sys.stderr)
    figures = {f"{key[:-4]}_mohm": 1e3 * value for key, value in values.items() if key.endswith("_ohm")}
    good = True
    for element, outer, inner, ohm in series_resistors(figures):
        entry = found.get(element.lower())
        if entry is None:
            print(f"{element}: not in the netlist", file=sys.stderr)
            good = False
            continue
        try:
            value = float(entry[2])
        except ValueError:
            value = float("nan")
        if entry[:2] != (outer, inner) or not abs(value - ohm) <= 0.005 * ohm:
            print(f"{element}: {' '.join(entry)} in the netlist, {outer} {inner} {ohm:.6g} drawn", file=sys.stderr)
            good = False
    return good


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default="build/gds/navec_core.gds")
    parser.add_argument("--report", action="store_true", help="print the resistances as name = value")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="netlist whose transistor widths must equal the size table")
    args = parser.parse_args()
    if args.netlist and not check_netlist(args.netlist):
        sys.exit(1)

    print("drawing navec_core", file=sys.stderr)
    drawing, banks = build()
    lines, values = report(drawing, banks)
    for line in lines:
        print(line, file=sys.stderr)
    if args.report and args.netlist and not check_series(args.netlist, values):
        sys.exit(1)
    if args.report:
        for key, value in values.items():
            if key.endswith("_ohm"):
                print(f"{key[:-4]}_mohm = {1e3 * value:.2f}")
        return
    os.makedirs(os.path.dirname(args.gds) or ".", exist_ok=True)
    drawing.layout.write(args.gds)
    box = drawing.top.dbbox()
    print(f"wrote {args.gds}: {box.width():.1f} x {box.height():.1f} um", file=sys.stderr)


if __name__ == "__main__":
    main()
