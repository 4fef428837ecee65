"""Draws the matched core eadc_ramps (mirror array, MIM grid, reset switches, bias) into a GDS file."""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

import gdstk

# MIM unit side in um, the w and l of every unit in spice/eadc_ramps.sp
UNIT = 14.94

GRID = 0.005

NWELL, DIFF, TAP, POLY = (64, 20), (65, 20), (65, 44), (66, 20)
LICON, NPC, NSDM, PSDM, LVTN = (66, 44), (95, 20), (93, 44), (94, 20), (125, 44)
LI, MCON, M1, VIA1, M2 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20)
VIA2, M3, VIA3, M4, VIA4, M5 = (69, 44), (70, 20), (70, 44), (71, 20), (71, 44), (72, 20)
CAPM = (89, 44)
LABEL = {LI: (67, 5), M1: (68, 5), M2: (69, 5), M3: (70, 5), M4: (71, 5), M5: (72, 5)}

TRACK_PITCH = 0.6
TRACK_WIDTH = 0.35
PIN_WIDTH = {LI: 0.33, M2: 0.35}

cell = gdstk.Cell("eadc_ramps")


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def square(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(layer, x, y, text):
    square(layer, x, y, 0.3)
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


# Contacts and via stacks

def li_to_m1(x, y):
    square(MCON, x, y, 0.17)
    square(M1, x, y, 0.35)


def m1_to_m2(x, y):
    square(VIA1, x, y, 0.15)
    square(M1, x, y, 0.35)
    square(M2, x, y, 0.35)


def li_to_m2(x, y):
    li_to_m1(x, y)
    m1_to_m2(x, y)


def m2_to_m4(x, y, size=1.0):
    square(M2, x, y, size)
    square(M3, x, y, size)
    square(M4, x, y, size)
    for dx in (-0.2, 0.2):
        for dy in (-0.2, 0.2):
            square(VIA2, x + dx, y + dy, 0.2)
            square(VIA3, x + dx, y + dy, 0.2)


def diff_contacts(x0, x1, y):
    """A row of licons across a diffusion from x0 to x1, with its li pad."""
    count = max(1, int((x1 - x0 - 0.12 + 0.17) / 0.34 + 1e-6))
    span = count * 0.34 - 0.17
    first = (x0 + x1) / 2 - span / 2 + 0.085
    for n in range(count):
        square(LICON, first + n * 0.34, y, 0.17)
    rect(LI, first - 0.165, y - 0.165, first + span - 0.085 + 0.08, y + 0.165)


def poly_contact(x, y):
    square(POLY, x, y, 0.41)
    square(LICON, x, y, 0.17)
    square(NPC, x, y, 0.37)
    square(LI, x, y, 0.33)


# Channels of horizontal met1 tracks
# Pins come into a channel on li from one side and on met2 from the other, so they never cross.

class Channel:
    def __init__(self, name, top, order=None, rails=None):
        self.name, self.top = name, top
        self.order = order  # rows of nets sharing one track, top first; None packs by extent
        self.rails = rails or {}  # net: (y, x0, x1) of a tap rail that takes that net's pins
        self.pins = defaultdict(list)  # net: [(x, y_from, layer)]
        self.y = {}

    def pin(self, net, x, y_from, layer):
        entry = [snap(x), y_from, layer]
        self.pins[net].append(entry)
        return entry

    def place(self, spines):
        rows = self.order
        if rows is None:
            spans = sorted((self.extent(net, spines) + (net,) for net in self.pins if net not in self.rails))
            rows, ends = [], []
            for start, end, net in spans:
                free = next((n for n, last in enumerate(ends) if last + 0.6 < start), None)
                if free is None:
                    rows.append([net])
                    ends.append(end)
                else:
                    rows[free].append(net)
                    ends[free] = end
        for n, row in enumerate(rows):
            for net in row:
                self.y[net] = snap(self.top - 0.4 - n * TRACK_PITCH)
        self.y.update({net: y for net, (y, _, _) in self.rails.items()})
        self.bottom = min(self.y.values(), default=self.top) - 0.4
        return self.bottom

    def extent(self, net, spines):
        xs = [x for x, _, _ in self.pins[net]] + spines.get(net, [])
        return min(xs), max(xs)

    def draw(self, spines):
        taken = defaultdict(list)
        for net, pins in self.pins.items():
            y = self.y[net]
            for x, y_from, layer in pins:
                rect(layer, x - PIN_WIDTH[layer] / 2, y_from, x + PIN_WIDTH[layer] / 2, y)
                if layer == M2:
                    m1_to_m2(x, y)
                elif net not in self.rails:
                    # A rail's own li and mcons take a li pin.
                    square(LI, x, y, 0.33)
                    li_to_m1(x, y)
            if net in self.rails:
                continue
            x0, x1 = self.extent(net, spines)
            for other0, other1 in taken[y]:
                assert x1 + 0.6 < other0 or other1 + 0.6 < x0, f"{self.name}: {net} overlaps another net's track"
            taken[y].append((x0, x1))
            rect(M1, x0 - 0.175, y - TRACK_WIDTH / 2, x1 + 0.175, y + TRACK_WIDTH / 2)
            for x in spines.get(net, []):
                m1_to_m2(x, y)
        for net, (y, x0, x1) in self.rails.items():
            for x in spines.get(net, []):
                rect(M1, x - 0.175, y - 0.225, x0 if x < x0 else x1, y + 0.225)
                m1_to_m2(x, y)


def tap_rail(x0, x1, y, kind):
    """A tap strip under a met1 rail, licons and mcons every 0.5 um."""
    rect(TAP, x0, y - 0.205, x1, y + 0.205)
    rect(NSDM if kind == "n" else PSDM, x0 - 0.125, y - 0.33, x1 + 0.125, y + 0.33)
    rect(LI, x0 + 0.04, y - 0.165, x1 - 0.04, y + 0.165)
    rect(M1, x0, y - 0.225, x1, y + 0.225)
    count = int((x1 - x0 - 0.3) / 0.5) + 1
    first = (x0 + x1) / 2 - (count - 1) * 0.25
    for n in range(count):
        square(LICON, first + n * 0.5, y, 0.17)
        square(MCON, first + n * 0.5, y, 0.17)


# Mirror array
# Vertical strips of four W = 1 um, L = 20 um gates on one IREF poly bar per gate row. Every strip has
# the same gaps, contacted only where a branch's parallel stacks are strapped.

STRIP_PITCH = 1.6
END = 0.36
GAP = 0.7
TAP_SLOTS = (9, 26)  # strips, counted from the axis, that are moved out by one slot for a well tap
SLOT = 1.0
GATE = 20.0
GATES = [END + n * (GATE + GAP) for n in range(4)]  # bottom of each gate row
STRIP_HEIGHT = GATES[-1] + GATE + END
GAP_Y = [bottom + GATE + GAP / 2 for bottom in GATES[:3]]  # centre of each contacted gap, bottom first

# Strip kinds: (bottom net, top net, strap prefix or None, width). P and M are the two ramps, R the
# reference, X the comparator bias stack and D a dummy. Ca to Cc and L0a, L0b are the unit stacks in
# series that make a third or a half of a cell; the middle one is drawn upside down, so that each link
# between two stacks stays in one band.
KINDS = {
    "B": ("{s}_base", "VDD", "{s}_base_n", 1.0),
    "Ca": ("{s}_bs1", "VDD", None, 1.0),
    "Cb": ("{s}_bs1", "{s}_bs2", None, 1.0),
    "Cc": ("{s}_base", "{s}_bs2", None, 1.0),
    "L0a": ("{s}_s0", "VDD", None, 1.0),
    "L0b": ("{s}_s0", "{s}_leg0", None, 1.0),
    "L1": ("{s}_leg1", "VDD", None, 1.0),
    "L2": ("{s}_leg2", "VDD", "{s}_leg2_n", 1.0),
    "L3": ("{s}_leg3", "VDD", "{s}_leg3_n", 1.0),
    "R": ("r_d", "VDD", "r_n", 1.0),
    "RCa": ("r_s{a}", "VDD", None, 1.0),
    "RCb": ("r_s{a}", "r_s{b}", None, 1.0),
    "RCc": ("r_d", "r_s{b}", None, 1.0),
    "X": ("b_d", "VDD", "b_", 1.05),
}

# Left half from the axis outward. The right half holds the same kinds at mirrored places with the
# ramps exchanged, so each ramp's centroid lands within a fraction of a pitch of the axis.
BLOCK = ["M:B", "P:B", "P:B", "M:B"]
LEFT = (["M:B", "P:L1", "R", "P:Ca", "P:Cb", "M:Cc", "R"] + BLOCK + ["R"] + BLOCK + ["R"] + BLOCK
        + ["R", "RC:RCa"] + ["M:L3", "P:L3", "P:L3", "M:L3"] + ["R", "RC:RCb"]
        + ["M:L0b", "P:L0a", "P:L2", "M:L2"] + ["R", "RC:RCc", "R"] + ["X"] * 4 + ["D", "D"])


def strip_nets(token, right):
    side, _, kind = token.rpartition(":")
    kind = kind or side
    if kind == "D":
        return None
    if side in ("P", "M"):
        ramp = {"P": "p", "M": "m"}[side]
        if right:
            ramp = {"p": "m", "m": "p"}[ramp]
    else:
        ramp = ""
    chain = (3, 4) if right else (1, 2)
    bottom, top, strap, width = KINDS[kind]
    fill = dict(s=ramp, a=chain[0], b=chain[1])
    strap = strap.format(**fill) if strap else None
    return bottom.format(**fill), top.format(**fill), strap, width


def draw_array(y0, top_band, bottom_band, gap_bands):
    """Strips from y0 up; returns the array's x extent."""
    strips, taps = [], []
    for n, token in enumerate(LEFT):
        slots = sum(n >= first for first in TAP_SLOTS)
        x = 0.8 + 0.5 + n * STRIP_PITCH + slots * SLOT
        if n in TAP_SLOTS:
            taps.append(x - 1.3)
        strips.append((-x, strip_nets(token, False)))
        strips.append((x, strip_nets(token, True)))
    real = [x for x, nets in strips if nets]
    dummies = [x for x, nets in strips if not nets]
    bar_left, bar_right = min(real) - 0.525 - 0.16, max(real) + 0.525 + 0.16
    top = y0 + STRIP_HEIGHT

    for x, nets in strips:
        width = nets[3] if nets else 1.0
        x0, x1 = x - width / 2, x + width / 2
        rect(DIFF, x0, y0, x1, top)
        bottom_y, top_y = y0 + END / 2, top - END / 2
        diff_contacts(x0, x1, bottom_y)
        diff_contacts(x0, x1, top_y)
        if nets is None:
            for gap in GAP_Y:
                diff_contacts(x0, x1, y0 + gap)
            rect(LI, x - 0.3, bottom_y, x + 0.3, top_y)
            top_band.pin("VDD", x, top_y, LI)
            continue
        bottom_net, top_net, strap, _ = nets
        bottom_band.pin(bottom_net, x, bottom_y, LI)
        top_band.pin(top_net, x, top_y, LI)
        if strap:
            # Gap k, counted from the top (VDD) end, is the stack's inner node n(k+1).
            for k, gap in enumerate(reversed(GAP_Y)):
                diff_contacts(x0, x1, y0 + gap)
                gap_bands[2 - k].pin(f"{strap}{k + 1}", x, y0 + gap, LI)

    for bottom in GATES:
        rect(POLY, bar_left, y0 + bottom, bar_right, y0 + bottom + GATE)
        for dy in (5, 10, 15):
            poly_contact(0, y0 + bottom + dy)
        inner = min(abs(x) for x in dummies) - 0.5 - 0.16
        outer = max(abs(x) for x in dummies)
        for side in (-1, 1):
            rect(POLY, side * inner, y0 + bottom, side * (outer + 1.105), y0 + bottom + GATE)
            for dy in (5, 10, 15):
                poly_contact(side * (outer + 0.9), y0 + bottom + dy)
            rect(LI, side * (outer - 0.15), y0 + bottom + 4.835, side * (outer + 1.065), y0 + bottom + 15.165)

    # Well taps in the gap rows, between strips and beyond the dummies, so that every p-diffusion
    # lies within 15 um of one (LU.3)
    taps.append(max(abs(x) for x, _ in strips) + 1.75)
    implant = gdstk.rectangle((snap(min(x for x, _ in strips) - 0.65), snap(y0 - 0.125)),
                              (snap(max(x for x, _ in strips) + 0.65), snap(top + 0.125)))
    holes = []
    for x in taps:
        for side in (-1, 1):
            for n, gap in enumerate(GAP_Y):
                tap_island(side * x, y0 + gap)
                gap_bands[n].pin("VDD", side * x, y0 + gap, LI)
                corner = (snap(side * x - 0.33), snap(y0 + gap - 0.33))
                holes.append(gdstk.rectangle(corner, (snap(corner[0] + 0.66), snap(corner[1] + 0.66))))
    for shape in gdstk.boolean(implant, holes, "not", layer=PSDM[0], datatype=PSDM[1]):
        cell.add(shape)
    return -max(taps) - 0.8, max(taps) + 0.8


def tap_island(x, y):
    square(TAP, x, y, 0.41)
    square(NSDM, x, y, 0.66)
    square(LICON, x, y, 0.17)
    square(LI, x, y, 0.33)


# Devices
# A device is a vertical diffusion (W along x) with its source or drain contacts above and below the gate
# and its gate contact on one side. Pins leave upward on met2 and downward on li.

PAD_SIDE, PLAIN_SIDE, DEVICE_SPACE = 1.2, 0.45, 0.3


def mos(x, y_top, w, l, top_net, bottom_net, gate_net, side, up, down, gate_up):
    x0, x1 = x - w / 2, x + w / 2
    y_gate = y_top - END
    y_bottom = y_gate - l - END
    rect(DIFF, x0, y_bottom, x1, y_top)
    top_y, bottom_y = y_top - END / 2, y_bottom + END / 2
    diff_contacts(x0, x1, top_y)
    diff_contacts(x0, x1, bottom_y)
    pad_x, pad_y = x + side * (w / 2 + 0.5), y_gate - l / 2
    rect(POLY, x - side * (w / 2 + 0.15), y_gate - l, pad_x, y_gate)
    poly_contact(pad_x, pad_y)
    li_to_m2(x, top_y)
    up.pin(top_net, x, top_y, M2)
    down.pin(bottom_net, x, bottom_y, LI)
    if gate_up:
        li_to_m2(pad_x, pad_y)
        up.pin(gate_net, pad_x, pad_y, M2)
    else:
        down.pin(gate_net, pad_x, pad_y, LI)
    return y_bottom


def device(name, w, l, top, bottom, gate, mirror=None, **more):
    return dict(name=name, w=w, l=l, top=top, bottom=bottom, gate=gate, mirror=mirror, **more)


def mirrored(one):
    def other(net):
        if net == "RAMPP":
            return "RAMPM"
        if net.startswith("p_"):
            return "m_" + net[2:]
        if net.endswith("_p"):
            return net[:-2] + "_m"
        return net

    return dict(one, name=one["mirror"], top=other(one["top"]), bottom=other(one["bottom"]), gate=other(one["gate"]))


def draw_row(y_top, center, left, up, down, gate_up):
    """The centre group on the axis, gate pads to the right; the left group outward from it with its mirror image on the right."""
    placed = []
    width = sum(one["w"] + PLAIN_SIDE + PAD_SIDE for one in center) + DEVICE_SPACE * (len(center) - 1)
    cursor = -width / 2
    for one in center:
        placed.append((one, cursor + PLAIN_SIDE + one["w"] / 2, 1))
        cursor += one["w"] + PLAIN_SIDE + PAD_SIDE + DEVICE_SPACE
    cursor = -width / 2 - DEVICE_SPACE
    for one in left:
        x = cursor - PAD_SIDE - one["w"] / 2
        placed += [(one, x, 1), (mirrored(one), -x, -1)]
        cursor = x - one["w"] / 2 - PLAIN_SIDE - DEVICE_SPACE
    bottom, spans = y_top, []
    for one, x, side in placed:
        bottom = min(bottom, mos(x, y_top, one["w"], one["l"], one["top"], one["bottom"], one["gate"], side, up, down,
                                 one.get("gate_up", gate_up)))
        spans += [x - one["w"] / 2, x + one["w"] / 2]
    return min(spans), max(spans), bottom


# Row N: steering switches, NMOS pair, decode and reset NMOS
N_CENTER = [device("xnbd", 4, 4, "nbias", "VSS", "nbias", gate_up=True),
            device("xnbc", 4, 4, "VSS", "PBIAS", "nbias", gate_up=True)]
for bit in range(4):
    N_CENTER += [device(f"xi{bit}n", 0.42, 0.5, "VSS", f"off{bit}", f"GT{bit}"),
                 device(f"xj{bit}n", 0.42, 0.5, "VSS", f"on{bit}", f"off{bit}")]
N_LEFT = []
for bit in range(4):
    N_LEFT += [device(f"xp{bit}on", 0.42, 1, f"p_cas{bit}", "RAMPP", f"on{bit}", f"xm{bit}on"),
               device(f"xp{bit}off", 0.42, 1, f"p_cas{bit}", "VSS", f"off{bit}", f"xm{bit}off")]
N_LEFT += [device("xsn_p", 1, 0.5, "RAMPP", "VSS", "rst_p_p", "xsn_m"),
           device("xd2n_p", 0.42, 0.15, "VSS", "rst_p_p", "rst_n_p", "xd2n_m"),
           device("xd1n_p", 0.42, 0.15, "VSS", "rst_n_p", "RST", "xd1n_m")]

# Row P: decode and reset PMOS, tail-unit diodes, PBIAS decoupling
P_CENTER = [device("xpdec", 10, 10, "VDD", "VDD", "PBIAS"),
            device("xpu1", 4, 2, "PBIAS", "VDD", "PBIAS"), device("xpu2", 4, 2, "PBIAS", "VDD", "PBIAS")]
for bit in range(4):
    P_CENTER += [device(f"xi{bit}p", 0.84, 0.5, f"off{bit}", "VDD", f"GT{bit}"),
                 device(f"xj{bit}p", 0.84, 0.5, f"on{bit}", "VDD", f"off{bit}")]
P_CENTER += [device("xpu3", 4, 2, "PBIAS", "VDD", "PBIAS"), device("xpu4", 4, 2, "PBIAS", "VDD", "PBIAS")]
P_LEFT = [device("xsp_p", 1, 0.5, "RAMPP", "VSS", "rst_n_p", "xsp_m"),
          device("xd2p_p", 0.84, 0.15, "rst_p_p", "VDD", "rst_n_p", "xd2p_m"),
          device("xd1p_p", 0.84, 0.15, "rst_n_p", "VDD", "RST", "xd1p_m")]

# Cascodes: lvt devices on one L = 1 um IREF bar, sources up into the array's drain band
CASCODES = {-1: [("p_base", "RAMPP", 8), ("p_leg0", "p_cas0", 0.42), ("p_leg1", "p_cas1", 0.6),
                 ("p_leg2", "p_cas2", 1.2), ("p_leg3", "p_cas3", 2.4), ("r_d", "IREF", 10)],
            1: [("m_base", "RAMPM", 8), ("m_leg0", "m_cas0", 0.42), ("m_leg1", "m_cas1", 0.6),
                ("m_leg2", "m_cas2", 1.2), ("m_leg3", "m_cas3", 2.4), ("b_d", "nbias", 5)]}


def cascode_places():
    places = []
    for side, row in CASCODES.items():
        x = 1.2
        for source, drain, w in row:
            places.append((side * (x + w / 2), w, source, drain))
            x += w + 1.5
    return places


def draw_cascodes(y_top, up_pins, down):
    y_gate = y_top - END
    y_bottom = y_gate - 1 - END
    spans = []
    for (centre, w, source, drain), entry in zip(cascode_places(), up_pins):
        x0, x1 = centre - w / 2, centre + w / 2
        rect(DIFF, x0, y_bottom, x1, y_top)
        diff_contacts(x0, x1, y_top - END / 2)
        diff_contacts(x0, x1, y_bottom + END / 2)
        li_to_m2(centre, y_top - END / 2)
        entry[1] = y_top - END / 2
        down.pin(drain, centre, y_bottom + END / 2, LI)
        spans += [x0, x1]
    rect(POLY, min(spans) - 0.16, y_gate - 1, max(spans) + 0.16, y_gate)
    poly_contact(0, y_gate - 0.5)
    rect(PSDM, min(spans) - 0.125, y_bottom - 0.125, max(spans) + 0.125, y_top + 0.125)
    rect(LVTN, min(spans) - 0.2, y_bottom - 0.2, max(spans) + 0.2, y_top + 0.2)
    return min(spans), max(spans), y_bottom, y_gate - 0.5


# MIM grid
# Four units a ramp in a checkerboard of two columns and four rows, inside a ring of dummy units tied
# to VSS. The bottom plates are one met3 sheet on VSS. Each ramp's units reach its own met5 bus on its
# side of the axis; the two ramps' straps sit at different heights in a row, so they never cross.

MIM_GAP = 1.2
MIM_COLUMNS, MIM_ROWS = 4, 6
SHEET_MARGIN = 1.2
STRAP_OFFSET = 3.0
# The met4 plates stop short of the capm edge, which cuts the fringe to the sheet by a quarter.
PLATE_INSET = 1.2


def draw_mim(y_centre):
    pitch = UNIT + MIM_GAP
    width, height = MIM_COLUMNS * pitch - MIM_GAP, MIM_ROWS * pitch - MIM_GAP
    left, bottom = -width / 2, y_centre - height / 2
    rect(M3, left - SHEET_MARGIN, bottom - SHEET_MARGIN, -left + SHEET_MARGIN, bottom + height + SHEET_MARGIN)
    bus_x = {"RAMPP": left + UNIT / 2, "RAMPM": -left - UNIT / 2}
    strap_ys = defaultdict(list)
    for column in range(MIM_COLUMNS):
        for row in range(MIM_ROWS):
            x0, y0 = left + column * pitch, bottom + row * pitch
            x1, y1 = x0 + UNIT, y0 + UNIT
            cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
            rect(CAPM, x0, y0, x1, y1)
            rect(M4, x0 + PLATE_INSET, y0 + PLATE_INSET, x1 - PLATE_INSET, y1 - PLATE_INSET)
            for i in range(4):
                for j in range(4):
                    square(VIA3, x0 + 1.5 + i * (UNIT - 3) / 3, y0 + 1.5 + j * (UNIT - 3) / 3, 0.2)
            if not (0 < column < MIM_COLUMNS - 1 and 0 < row < MIM_ROWS - 1):
                # Dummy top plate tied to the sheet just outside the unit
                if column in (0, MIM_COLUMNS - 1):
                    edge, out = (x0, -1) if column == 0 else (x1, 1)
                    rect(M4, edge - out * PLATE_INSET, cy - 0.5, edge + out * 0.7, cy + 0.5)
                    square(VIA3, edge + out * 0.4, cy, 0.2)
                else:
                    edge, out = (y0, -1) if row == 0 else (y1, 1)
                    rect(M4, cx - 0.5, edge - out * PLATE_INSET, cx + 0.5, edge + out * 0.7)
                    square(VIA3, cx, edge + out * 0.4, 0.2)
                continue
            ramp = "RAMPP" if (column + row) % 2 == 0 else "RAMPM"
            strap_y = cy + (STRAP_OFFSET if ramp == "RAMPP" else -STRAP_OFFSET)
            for dx in (-0.9, 0.9):
                square(VIA4, cx + dx, strap_y, 0.8)
            reach = cx + 1.7 if cx > bus_x[ramp] else cx - 1.7
            rect(M5, bus_x[ramp] - 0.8, strap_y - 0.8, reach, strap_y + 0.8)
            strap_ys[ramp].append(strap_y)
    sheet = (left - SHEET_MARGIN, bottom - SHEET_MARGIN, -left + SHEET_MARGIN)
    return bus_x, {ramp: max(ys) + 0.8 for ramp, ys in strap_ys.items()}, sheet


SPINE = 75.0


def build():
    # Vertical met2 lines beside the core for nets that reach several channels; the two sides mirror each other.
    spines = {"RAMPP": [-SPINE], "VSS": [-SPINE + 1, SPINE - 1], "VDD": [-SPINE + 2, SPINE - 2], "p_leg0": [-SPINE + 3],
              "m_leg0": [SPINE - 3], "RAMPM": [SPINE]}

    # Mirror array with its bands
    array_top = STRIP_HEIGHT
    vdd_rail_y = array_top + 0.8 + 6 * TRACK_PITCH
    top_band = Channel("top band", array_top + 0.4 + 6 * TRACK_PITCH,
                       [["m_leg0"], ["p_leg0"], ["m_bs2"], ["p_bs2"], ["r_s4"], ["r_s2"]])
    gap_bands = [Channel(f"gap band {n + 1}", 0) for n in range(3)]
    bottom_band = Channel("bottom band", -0.2)
    array_left, array_right = draw_array(0.0, top_band, bottom_band, gap_bands)
    top_band.rails = {"VDD": (vdd_rail_y, array_left, array_right)}
    top_band.place(spines)
    tap_rail(array_left, array_right, vdd_rail_y, "n")

    # The gap bands' tracks lie over the gate row above each gap.
    for band, gap in zip(gap_bands, GAP_Y):
        band.place(spines)
        count = len(set(band.y.values()))
        band.top = gap + 0.2 + count * TRACK_PITCH
        band.place(spines)

    # Cascode row under the drain band
    cascode_pins = [bottom_band.pin(source, x, None, M2) for x, _, source, _ in cascode_places()]
    bottom_band.place(spines)
    well_rail = bottom_band.bottom - 0.3
    bottom_band.rails = {"VDD": (well_rail, array_left, array_right)}
    bottom_band.place(spines)
    # Split at the axis, where the IREF line crosses on li
    tap_rail(array_left, -0.6, well_rail, "n")
    tap_rail(0.6, array_right, well_rail, "n")
    rect(M1, -0.6, well_rail - 0.225, 0.6, well_rail + 0.225)
    channel_a = Channel("channel A", 0)
    cascode_left, cascode_right, cascode_bottom, cascode_gate = draw_cascodes(well_rail - 1.0, cascode_pins, channel_a)
    rect(NWELL, min(array_left, cascode_left) - 0.7, cascode_bottom - 0.5, max(array_right, cascode_right) + 0.7, vdd_rail_y + 0.6)

    # Channel A and the NMOS row with its substrate rail
    channel_a.top = cascode_bottom - 0.2
    channel_a.order = [["RAMPP", "RAMPM"]] + [[f"p_cas{bit}", f"m_cas{bit}"] for bit in range(4)] + [["IREF"], ["nbias"]]
    a_rail = channel_a.top - 0.4 - len(channel_a.order) * TRACK_PITCH - 0.3
    row_n_top = a_rail - 0.9
    channel_b = Channel("channel B", 0)
    channel_a.pin("IREF", 0, cascode_gate, LI)
    n_left, n_right, n_bottom = draw_row(row_n_top, N_CENTER, N_LEFT, channel_a, channel_b, False)
    tap_rail(n_left - 0.5, n_right + 0.5, a_rail, "p")
    channel_a.rails = {"VSS": (a_rail, n_left - 0.5, n_right + 0.5)}
    channel_a.place(spines)
    rect(NSDM, n_left - 0.125, n_bottom - 0.125, n_right + 0.125, row_n_top + 0.125)

    # IREF down the axis: the array's gate bars, the cascode bar, the channel A track
    rect(LI, -0.15, GATES[-1] + 15.165, 0.15, cascode_gate)

    # Channel B and the PMOS row with its well rail
    channel_b.top = n_bottom - 0.2
    channel_b.order = ([["RAMPP", "RAMPM"], ["VSS"]] + [[f"on{bit}"] for bit in range(4)] + [[f"off{bit}"] for bit in range(4)]
                       + [[f"GT{bit}"] for bit in range(4)] + [["RST"], ["rst_n_p", "rst_n_m"], ["rst_p_p", "rst_p_m"], ["PBIAS"]])
    b_rail = channel_b.top - 0.4 - len(channel_b.order) * TRACK_PITCH - 0.3
    row_p_top = b_rail - 0.9
    channel_c = Channel("channel C", 0, [["VSS"], ["VDD"]])
    p_left, p_right, p_bottom = draw_row(row_p_top, P_CENTER, P_LEFT, channel_b, channel_c, True)
    tap_rail(p_left - 0.5, p_right + 0.5, b_rail, "n")
    channel_b.rails = {"VDD": (b_rail, p_left - 0.5, p_right + 0.5)}
    channel_b.place(spines)
    rect(PSDM, p_left - 0.125, p_bottom - 0.125, p_right + 0.125, row_p_top + 0.125)
    rect(NWELL, p_left - 0.7, p_bottom - 0.4, p_right + 0.7, b_rail + 0.6)
    channel_c.top = p_bottom - 0.2
    channel_c.place(spines)

    # MIM grid over the array; each ramp's bus comes down beside channel A to its spine.
    bus_x, bus_top, sheet = draw_mim(STRIP_HEIGHT / 2)
    joint = channel_a.y["RAMPP"] - 1.5
    for ramp in ("RAMPP", "RAMPM"):
        rect(M5, bus_x[ramp] - 0.8, joint - 0.8, bus_x[ramp] + 0.8, max(bus_top.values()))
        square(VIA4, bus_x[ramp], joint, 0.8)
        rect(M4, bus_x[ramp] - 0.8, joint - 0.8, bus_x[ramp] + 0.8, joint + 0.8)
        rect(M4, spines[ramp][0], joint - 0.5, bus_x[ramp], joint + 0.5)
        m2_to_m4(spines[ramp][0], joint)
    sheet_tab = sheet[1] + 3.0
    for x in spines["VSS"]:
        rect(M3, x + 0.5 if x > 0 else x - 0.5, sheet_tab - 1.0, sheet[2] - 1.0 if x > 0 else sheet[0] + 1.0, sheet_tab + 1.0)
        rect(M2, x - 0.5, sheet_tab - 1.0, x + 0.5, sheet_tab + 1.0)
        for dx in (-0.2, 0.2):
            for dy in (-0.6, -0.2, 0.2, 0.6):
                square(VIA2, x + dx, sheet_tab + dy, 0.2)

    channels = [top_band, *gap_bands, bottom_band, channel_a, channel_b, channel_c]
    for channel in channels:
        channel.draw(spines)

    # Spines
    reach = defaultdict(list, {"VSS": [sheet_tab], "RAMPP": [joint], "RAMPM": [joint]})
    for channel in channels:
        for net in list(channel.pins) + list(channel.rails):
            if net in spines:
                reach[net].append(channel.y[net])
    for net, ys in reach.items():
        for x in spines[net]:
            rect(M2, x - 0.175, min(ys) - 0.175, x + 0.175, max(ys) + 0.175)

    # Port labels
    for net in ("VDD", "VSS", "RAMPP", "RAMPM"):
        label(M2, spines[net][0], min(reach[net]), net)
    label(M1, channel_a.extent("IREF", spines)[0], channel_a.y["IREF"], "IREF")
    for net in ("GT0", "GT1", "GT2", "GT3", "RST", "PBIAS"):
        label(M1, channel_b.extent(net, spines)[0], channel_b.y[net], net)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-o", "--output", default="build/layout/eadc_ramps.gds")
    args = parser.parse_args()

    # The units must stay the size that the schematic simulates.
    schematic = Path(__file__).resolve().parent.parent / "spice" / "eadc_ramps.sp"
    sizes = {float(side) for pair in re.findall(r"cap_mim_m3_1 w=(\S+) l=(\S+)", schematic.read_text()) for side in pair}
    if sizes != {UNIT}:
        sys.exit(f"MIM unit side {UNIT} um differs from {schematic.name} ({', '.join(map(str, sorted(sizes)))} um)")

    build()
    library = gdstk.Library("eadc_ramps", unit=1e-6, precision=1e-9)
    library.add(cell)
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.output)


if __name__ == "__main__":
    main()
