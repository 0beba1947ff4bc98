#!/usr/bin/env python3
"""Preamplifier layout"""

import argparse
import math
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from cdac_drv_layout import kit_cells  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "gds", "preamp.gds")
WORK = os.path.join(ROOT, "build", "preamp")

# sky130 GDS layers
NWELL, DIFF, TAP, NSDM, PSDM = (64, 20), (65, 20), (65, 44), (93, 44), (94, 20)
XHRPOLY, CAPM = (66, 13), (89, 44)
LICON, LI, MCON, MET1, VIA1 = (66, 44), (67, 20), (67, 44), (68, 20), (68, 44)
MET2, VIA2, MET3, VIA3, MET4 = (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}
PIN = {MET1: (68, 16), MET2: (69, 16), MET3: (70, 16), MET4: (71, 16)}
GRID = 0.005

# kit devices: generator and its parameters
# Every MOS has its gate contact on one side only, so that its strips leave by the other.
RESISTOR_LENGTH = 49.35
KINDS = {
    "pair": ("sky130_fd_pr__pfet_01v8_lvt", "w 2 l 0.5 nf 1 topc 1 botc 0"),
    "tail": ("sky130_fd_pr__pfet_01v8", "w 4 l 2 nf 1 topc 0 botc 1"),
    "switch": ("sky130_fd_pr__pfet_01v8", "w 4 l 0.15 nf 1 topc 0 botc 1"),
    "clamp": ("sky130_fd_pr__nfet_01v8", "w 0.42 l 0.15 nf 1 topc 0 botc 1"),
    "mirror": ("sky130_fd_pr__nfet_01v8_lvt", "w 2 l 2 nf 1 topc 0 botc 1"),
}

# resistor strips, left to right
# The load strips alternate P and N, so that the N chain is the mirror image of the P
# chain about the axis. The bias chain is split over both sides of them.
LOAD = ["p", "n"] * 12
SEQUENCE = ["dummy"] * 2 + ["bias"] * 16 + ["dummy"] + LOAD + ["dummy"] + ["bias"] * 17 + ["dummy"]

# device pitches in the rows
PAIR_PITCH = 1.4
TAIL_PITCH = 3.0
MIRROR_PITCH = 3.0

# drawing rules
TAP_LINE = 0.17
RING_TO_DIFF = 0.6
GATE_TO_RING = 0.3
WELL_OVER_TAP = 0.18
WELL_GAP = 1.3
CONTACT = 0.17
LICON_PITCH = 0.34
MCON_PITCH = 0.36
RING_INSET = 0.3
STRIP = 0.23
PAD = 0.32
VIA1_SIZE = 0.15
VIA2_SIZE = 0.2
VIA3_SIZE = 0.2
STACK = 0.4
TRACK = 0.32
TRACK_PITCH = 0.62
TRUNK = 0.4
EDGE = 0.6
ROUTE_LOW = 0.9
ROUTE_HIGH = ROUTE_LOW + 0.7
CAP_X = 4.0
INPUT_X = 4.0
BIASN_X = 2.4
CROSS = 0.35


def snap(value):
    return math.floor(value / GRID + 0.5) * GRID


def boxes_on(cell, layer):
    return [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]


class Mos:
    """A generated MOS, with its strips and gate pad about the centre of its diffusion."""

    def __init__(self, cell):
        self.cell = cell
        (x0, y0), (x1, y1) = boxes_on(cell, DIFF)[0]
        self.centre = ((x0 + x1) / 2, (y0 + y1) / 2)
        self.half_width, self.half_height = (x1 - x0) / 2, (y1 - y0) / 2
        metal = [self.local(box) for box in boxes_on(cell, MET1)]
        inside = [box for box in metal if box[1] < self.half_height and box[3] > -self.half_height]
        self.strips = sorted((b[0] + b[2]) / 2 for b in inside)
        self.pad = next(box for box in metal if box not in inside)
        self.gate_side = 1 if self.pad[1] > 0 else -1
        pads = [self.local(box) for box in boxes_on(cell, LI)]
        self.pad_edge = max(abs(b[3] if self.gate_side > 0 else b[1]) for b in pads
                            if abs((b[1] + b[3]) / 2) > self.half_height)

    def local(self, box):
        (x0, y0), (x1, y1) = box
        return (x0 - self.centre[0], y0 - self.centre[1], x1 - self.centre[0], y1 - self.centre[1])


class Resistors:
    """The generated strip array: strip centres, head pads and outline, in its own cell."""

    def __init__(self, cell):
        self.cell = cell
        self.xs = sorted((x0 + x1) / 2 for (x0, _), (x1, _) in boxes_on(cell, XHRPOLY))
        pads = boxes_on(cell, MET1)
        self.top = min(y0 for (_, y0), _ in pads if y0 > 0), max(y1 for _, (_, y1) in pads)
        self.bottom = min(y0 for (_, y0), _ in pads), max(y1 for _, (_, y1) in pads if y1 < 0)
        taps = boxes_on(cell, TAP)
        self.ring = (min(b[0][0] for b in taps), min(b[0][1] for b in taps),
                     max(b[1][0] for b in taps), max(b[1][1] for b in taps))
        self.outline = cell.bounding_box()


class Cap:
    """The generated MIM: its met3 bottom plate, and the met4 over its top plate."""

    def __init__(self, cell):
        self.cell = cell
        self.plate = boxes_on(cell, MET3)[0]
        capm = boxes_on(cell, CAPM)[0]
        self.top = next(b for b in boxes_on(cell, MET4) if b[0][0] < capm[1][0] and b[1][0] > capm[0][0])


def generate_devices():
    """Have Magic's kit generators draw one cell of each kind."""
    calls = [(name, f"{generator} {parameters} guard 0") for name, (generator, parameters) in KINDS.items()]
    calls.append(("resistors", f"sky130_fd_pr__res_high_po_0p35 l {RESISTOR_LENGTH} nx {len(SEQUENCE)} guard 1"))
    calls.append(("cap", "sky130_fd_pr__cap_mim_m3_1 w 2.0 l 2.0"))
    gencells = []
    for name, call in calls:
        generator, parameters = call.split(" ", 1)
        gencells.append(f"sky130::{generator} {name.upper()} {parameters}")

    # name each cell after its kind
    devices = {}
    for (name, _), cell in zip(calls, kit_cells(WORK, "preamp_devices", gencells, 100.0)):
        cell.name = f"preamp_{name}"
        devices[name] = (Resistors if name == "resistors" else Cap if name == "cap" else Mos)(cell)
    return devices


class Layout:
    """Shapes, device placements and labels of the top cell."""

    def __init__(self):
        self.cell = gdstk.Cell("preamp")

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        x, y = snap(x), snap(y)
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def vline(self, layer, x, y0, y1, width):
        self.rect(layer, x - width / 2, y0, x + width / 2, y1)

    def hline(self, layer, y, x0, x1, width):
        self.rect(layer, x0, y - width / 2, x1, y + width / 2)

    def via1(self, x, y):
        self.square(MET1, x, y, PAD)
        self.square(VIA1, x, y, VIA1_SIZE)
        self.square(MET2, x, y, PAD)

    def via2(self, x, y):
        self.square(MET2, x, y, STACK)
        self.square(VIA2, x, y, VIA2_SIZE)
        self.square(MET3, x, y, STACK)

    def via3(self, x, y):
        self.square(MET3, x, y, STACK)
        self.square(VIA3, x, y, VIA3_SIZE)
        self.square(MET4, x, y, STACK)

    def label(self, layer, x, y, text, pin=None):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABEL[layer][0], texttype=LABEL[layer][1]))
        if pin:
            self.rect(PIN[layer], *pin)

    def place(self, cell, x, y, mirror=False):
        origin = (snap(x), snap(y))
        if mirror:
            self.cell.add(gdstk.Reference(cell, origin, rotation=math.pi, x_reflection=True))
        else:
            self.cell.add(gdstk.Reference(cell, origin))

    def cuts(self, layer, x0, y0, x1, y1, pitch):
        """A row of contacts along the longer side of a box, clear of its ends."""
        horizontal = x1 - x0 >= y1 - y0
        start, end = (x0, x1) if horizontal else (y0, y1)
        count = max(1, int((end - start - 2 * RING_INSET - CONTACT) / pitch) + 1)
        first = (start + end) / 2 - (count - 1) * pitch / 2
        for k in range(count):
            along = first + k * pitch
            x, y = (along, (y0 + y1) / 2) if horizontal else ((x0 + x1) / 2, along)
            self.square(layer, x, y, CONTACT)

    def ring(self, implant, box, well=False):
        """A tap ring on the centre lines of box: tap and li, a row of licons, in its implant."""
        left, bottom, right, top = box
        w = TAP_LINE / 2
        for x0, y0, x1, y1 in ((left, bottom, right, bottom), (left, top, right, top),
                               (left, bottom, left, top), (right, bottom, right, top)):
            self.rect(TAP, x0 - w, y0 - w, x1 + w, y1 + w)
            self.rect(LI, x0 - w, y0 - w, x1 + w, y1 + w)
            self.rect(implant, x0 - w - 0.125, y0 - w - 0.125, x1 + w + 0.125, y1 + w + 0.125)
            self.cuts(LICON, x0 - w, y0 - w, x1 + w, y1 + w, LICON_PITCH)
        if well:
            grow = w + WELL_OVER_TAP
            self.rect(NWELL, left - grow, bottom - grow, right + grow, top + grow)


class Row:
    """MOS devices placed with their diffusion centres on one line, and the ring round them."""

    def __init__(self, layout, units, y):
        self.layout, self.y = layout, y
        self.units = []
        for device, x, role in units:
            layout.place(device.cell, x - device.centre[0], y - device.centre[1])
            self.units.append((device, x, role))
        gate_side = units[0][0].gate_side
        left = min(x - device.half_width for device, x, _ in units) - RING_TO_DIFF
        right = max(x + device.half_width for device, x, _ in units) + RING_TO_DIFF
        strip_edge = max(device.half_height for device, _, _ in units) + RING_TO_DIFF
        gate_edge = max(device.pad_edge for device, _, _ in units) + GATE_TO_RING + TAP_LINE / 2
        self.strip_ring = y - gate_side * strip_edge
        self.gate_ring = y + gate_side * gate_edge
        self.box = (left, min(self.strip_ring, self.gate_ring), right, max(self.strip_ring, self.gate_ring))

        # one implant over the whole row, as the devices' own ones lie closer than their spacing
        for implant in (NSDM, PSDM):
            found = [(x - device.centre[0], y - device.centre[1], box) for device, x, _ in units
                     for box in boxes_on(device.cell, implant)]
            if found:
                layout.rect(implant, min(dx + b[0][0] for dx, _, b in found), min(dy + b[0][1] for _, dy, b in found),
                            max(dx + b[1][0] for dx, _, b in found), max(dy + b[1][1] for _, dy, b in found))

    def strip(self, index, which):
        """x of strip which (0 left, 1 right) of unit index, and where its metal ends toward the strip side."""
        device, x, _ = self.units[index]
        return x + device.strips[which], self.y - device.gate_side * device.half_height

    def pad(self, index):
        device, x, _ = self.units[index]
        x0, y0, x1, y1 = device.pad
        return x + x0, self.y + y0, x + x1, self.y + y1

    def run(self, index, which, y, contact=False, via=False):
        """Carry a strip on met1 to y, with an mcon where it crosses the ring and a via1 at its end."""
        x, end = self.strip(index, which)
        self.layout.vline(MET1, x, end, y + (PAD / 2 if via else 0) * (1 if y > end else -1), STRIP)
        if contact:
            self.layout.square(MCON, x, self.strip_ring, CONTACT)
        if via:
            self.layout.via1(x, y)

    def to_gate(self, index, which):
        """Carry a strip on met1 over its gate side to the middle of the gate pad's row."""
        device, x, _ = self.units[index]
        pad = self.pad(index)
        edge = self.y + device.gate_side * device.half_height
        self.layout.vline(MET1, x + device.strips[which], edge, (pad[1] + pad[3]) / 2, STRIP)

    def tie(self, index):
        """Short a dummy's gate to both its strips on met1, over its gate side."""
        device, x, _ = self.units[index]
        x0, y0, x1, y1 = self.pad(index)
        left, right = x + device.strips[0] - STRIP / 2, x + device.strips[1] + STRIP / 2
        edge = self.y + device.gate_side * device.half_height
        self.layout.rect(MET1, left, edge, right, y0 if device.gate_side > 0 else y1)
        self.layout.rect(MET1, left, y0, right, y1)


def other(side):
    return "bottom" if side == "top" else "top"


def walk(order, start):
    """Joins of a series chain of strips: each pair with the end where they meet, and the last strip's free end."""
    joins, entry = [], start
    for a, b in zip(order, order[1:]):
        joins.append((a, b, other(entry)))
        entry = other(entry)
    return joins, other(entry)


def draw_array(layout, resistors, bottom):
    """The resistor array above y = bottom, wired into its three chains."""
    first_load = SEQUENCE.index("p")
    x0 = -(resistors.xs[first_load] + resistors.xs[first_load + len(LOAD) - 1]) / 2
    y0 = bottom - resistors.outline[0][1]
    layout.place(resistors.cell, x0, y0)
    xs = [x0 + x for x in resistors.xs]
    heads = {"top": [y0 + y for y in resistors.top], "bottom": [y0 + y for y in resistors.bottom]}
    left, ring_bottom, right, ring_top = resistors.ring
    ring = (x0 + left, y0 + ring_bottom, x0 + right, y0 + ring_top)

    # met1 rails on avss over the top and bottom of the p-tap ring
    rails = {"top": ring[3] - TAP_LINE / 2, "bottom": ring[1] + TAP_LINE / 2}
    for y in rails.values():
        layout.hline(MET1, y, ring[0], ring[2], 0.29)
        layout.cuts(MCON, ring[0], y - CONTACT / 2, ring[2], y + CONTACT / 2, MCON_PITCH)

    def level(side, k):
        """Centre of track level k inside the head pads, counted from the body."""
        low, high = heads[side]
        return low + 0.35 + 0.6 * k if side == "top" else high - 0.35 - 0.6 * k

    def to_rail(index, side):
        low, high = heads[side]
        layout.vline(MET1, xs[index], low if side == "top" else rails[side],
                     rails[side] if side == "top" else high, 0.25)

    # dummies on avss at both ends
    for index, role in enumerate(SEQUENCE):
        if role == "dummy":
            to_rail(index, "top")
            to_rail(index, "bottom")

    # P strips left to right and N strips right to left, so that each chain is the other's mirror image
    def strips(role):
        return [i for i, r in enumerate(SEQUENCE) if r == role]

    chains = {"p": (strips("p"), "top", 0), "n": (strips("n")[::-1], "top", 1), "bias": (strips("bias"), "bottom", 2)}
    free = {}
    for name, (order, start, track) in chains.items():
        joins, free[name] = walk(order, start)
        for a, b, side in joins:
            low, high = heads[side]
            if abs(a - b) == 1:
                # neighbours join by a met1 bridge at the outer end of their pads
                y = high - 0.15 if side == "top" else low + 0.15
                layout.hline(MET1, y, min(xs[a], xs[b]) - 0.125, max(xs[a], xs[b]) + 0.125, 0.3)
            else:
                y = level(side, track)
                layout.via1(xs[a], y)
                layout.via1(xs[b], y)
                layout.hline(MET2, y, xs[a], xs[b], TRACK)

    # the load chains end on avss
    for name in ("p", "n"):
        to_rail(chains[name][0][-1], free[name])

    ends = {name: (xs[order[0]], level(start, 2), xs[order[-1]], level(free[name], 1))
            for name, (order, start, _) in chains.items()}
    return ends, rails, ring


def draw_caps(layout, cap, y, outputs):
    """Both MIMs side by side about the axis, each plate tied to the output trunk beside it or across."""
    (px0, py0), (px1, py1) = cap.plate
    centre_x, centre_y = (px0 + px1) / 2, (py0 + py1) / 2
    routes = {1: ROUTE_HIGH, -1: ROUTE_LOW}
    for side in (-1, 1):
        # XCL1 on the left, its top plate on outp; XCL2 its mirror image
        mirror = side > 0
        origin = side * (CAP_X + centre_x)
        layout.place(cap.cell, origin, y - centre_y, mirror=mirror)
        near, far = outputs[side], outputs[-side]
        tx0 = cap.top[0][0]
        top_edge = origin - tx0 if mirror else origin + tx0
        layout.hline(MET4, y, near, top_edge - side * 0.2, 0.6)
        layout.via3(near, y)

        # bottom plate extended below the cap, and across to the other trunk on met2
        extension = side * (CAP_X - 1.0)
        layout.vline(MET3, extension, ROUTE_LOW - 0.3, y - centre_y + py0 + 0.2, TRUNK)
        route = routes[-side]
        layout.via2(extension, route)
        layout.hline(MET2, route, extension, far, TRACK)
        layout.via2(far, route)


def draw(devices):
    layout = Layout()
    pair, tail, switch, clamp, mirror = (devices[k] for k in ("pair", "tail", "switch", "clamp", "mirror"))
    cap, resistors = devices["cap"], devices["resistors"]

    # caps at the bottom, the resistor array above them
    cap_height = cap.plate[1][1] - cap.plate[0][1]
    cap_y = ROUTE_HIGH + TRACK / 2 + 0.3 + cap_height / 2
    # start the array on a 0.5 um step, so the rows above keep their grid phase whatever the caps' size
    ends, rails, ring = draw_array(layout, resistors, math.ceil((cap_y + cap_height / 2 + 1.0) / 0.5) * 0.5)
    outp_x, outn_x = ends["p"][0], ends["n"][0]
    outputs = {-1: outp_x, 1: outn_x}
    draw_caps(layout, cap, cap_y, outputs)
    half_width = max(-ring[0], ring[2]) + EDGE

    # nfet row: the clamps under the output trunks, the mirror on the axis
    # An avss line between biasn and the smp branch keeps the smp edges off the mirror's gates.
    biasn_y = rails["top"] + 0.6
    shield_y = biasn_y + TRACK_PITCH
    smp_y = shield_y + TRACK_PITCH
    units = [(clamp, outp_x - clamp.strips[1], "clamp"), (mirror, -2 * MIRROR_PITCH, "dummy"),
             (mirror, -MIRROR_PITCH, "diode"), (mirror, 0.0, "mirror"), (mirror, MIRROR_PITCH, "diode"),
             (mirror, 2 * MIRROR_PITCH, "dummy"), (clamp, outn_x - clamp.strips[0], "clamp")]
    gate_edge = max(d.pad_edge for d, _, _ in units) + GATE_TO_RING + TAP_LINE / 2
    nfets = Row(layout, units, smp_y + TRACK / 2 + 0.3 + TAP_LINE / 2 + gate_edge)
    layout.ring(PSDM, nfets.box)

    # tail row over the avss bus: dummies at the ends, the diode on the axis
    avss_y = nfets.strip_ring + TAP_LINE / 2 + 0.3 + TRACK / 2
    roles = ["dummy", "p", "n", "p", "diode", "n", "p", "n", "dummy"]
    units = [(tail, (k - 4) * TAIL_PITCH, role) for k, role in enumerate(roles)]
    gate_edge = tail.pad_edge + GATE_TO_RING + TAP_LINE / 2
    tails = Row(layout, units, avss_y + TRACK / 2 + 0.3 + TAP_LINE / 2 + gate_edge)
    layout.ring(NSDM, tails.box, well=True)

    # tail switch on the axis in its own well, clear of the tail well
    avdd_y = tails.strip_ring + TAP_LINE / 2 + 0.3 + TRACK / 2
    gate_edge = switch.pad_edge + GATE_TO_RING + TAP_LINE / 2
    switch_ring = tails.strip_ring + 2 * (TAP_LINE / 2 + WELL_OVER_TAP) + WELL_GAP
    switches = Row(layout, [(switch, 0.0, "switch")], switch_ring + gate_edge)
    layout.ring(NSDM, switches.box, well=True)

    # channel under the pair: outn, outp, tail_p and tail_n from the top
    # An empty level between the two outputs halves their coupling there.
    levels = {"tail_n": switches.strip_ring + TAP_LINE / 2 + 0.3 + TRACK / 2}
    for upper, lower, steps in (("tail_p", "tail_n", 1), ("outp", "tail_p", 1), ("outn", "outp", 2)):
        levels[upper] = levels[lower] + steps * TRACK_PITCH

    # pair quad with dummies, one well a side and one in the middle
    step = 2 * (pair.half_width + RING_TO_DIFF + TAP_LINE / 2 + WELL_OVER_TAP) + WELL_GAP
    middle = [-1.5 * PAIR_PITCH, -0.5 * PAIR_PITCH, 0.5 * PAIR_PITCH, 1.5 * PAIR_PITCH]
    inner = 1.5 * PAIR_PITCH + step
    wells = {"left": [(-inner - 2 * PAIR_PITCH, "dummy"), (-inner - PAIR_PITCH, "a"), (-inner, "dummy")],
             "middle": list(zip(middle, ["dummy", "b", "b", "dummy"])),
             "right": [(inner, "dummy"), (inner + PAIR_PITCH, "a"), (inner + 2 * PAIR_PITCH, "dummy")]}
    pair_y = levels["outn"] + TRACK / 2 + 0.3 + TAP_LINE / 2 + pair.half_height + RING_TO_DIFF
    pairs = {name: Row(layout, [(pair, x, role) for x, role in units], pair_y) for name, units in wells.items()}
    for row in pairs.values():
        layout.ring(NSDM, row.box, well=True)

    # two input bus levels over the pair
    low_y = pairs["middle"].gate_ring + TAP_LINE / 2 + 0.3 + TRACK / 2
    high_y = low_y + TRACK_PITCH
    top_edge = high_y + TRACK / 2 + EDGE
    buses = {net: [] for net in levels}

    # pair: gates up to the input buses, drains and sources down to the channel
    # Each input takes the upper level over one half and the lower level over the other, so
    # that both see the same surroundings.
    gates = {("a", -1): high_y, ("a", 1): low_y, ("b", -1): low_y, ("b", 1): high_y}
    nets = {"a": ("outn", "tail_p"), "b": ("outp", "tail_n")}
    for row in pairs.values():
        for index, (_, x, role) in enumerate(row.units):
            if role == "dummy":
                row.tie(index)
                row.run(index, 0, row.strip_ring - 0.2, contact=True)
                row.run(index, 1, row.strip_ring - 0.2, contact=True)
                continue
            pad = row.pad(index)
            y = gates[role, 1 if x > 0 else -1]
            layout.vline(MET1, x, pad[1], y + PAD / 2, PAD)
            layout.via1(x, y)
            inner = 1 if x < 0 else 0
            drain, source = nets[role]
            row.run(index, inner, levels[drain], via=True)
            row.run(index, 1 - inner, levels[source], contact=True, via=True)
            buses[drain].append(row.strip(index, inner)[0])
            buses[source].append(row.strip(index, 1 - inner)[0])
    reach = max(abs(x) for row in pairs.values() for _, x, role in row.units if role != "dummy") + PAD / 2

    # inp crosses to the lower level on met3, inn to the upper level on met2
    layout.hline(MET2, high_y, -reach, -CROSS, TRACK)
    layout.via2(-CROSS, high_y)
    layout.vline(MET3, -CROSS, low_y - STACK / 2, high_y, TRUNK)
    layout.hline(MET3, low_y, -CROSS, 3 * CROSS, STACK)
    layout.via2(3 * CROSS, low_y)
    layout.hline(MET2, low_y, 3 * CROSS, reach, TRACK)
    layout.hline(MET2, low_y, -reach, CROSS, TRACK)
    layout.vline(MET2, CROSS, low_y, high_y, TRACK)
    layout.hline(MET2, high_y, CROSS, reach, TRACK)

    # inputs on met3 from the top edge to the upper level
    for net, x in (("inp", -INPUT_X), ("inn", INPUT_X)):
        layout.vline(MET3, x, high_y - STACK / 2, top_edge, TRUNK)
        layout.via2(x, high_y)
        layout.label(MET3, x, top_edge - 0.2, net, (x - TRUNK / 2, top_edge - 0.4, x + TRUNK / 2, top_edge))

    # tail switch: strips up to the tail buses, gate on the smp trunk, ring tied down to avdd
    for which, net in ((0, "tail_p"), (1, "tail_n")):
        switches.run(0, which, levels[net], via=True)
        buses[net].append(switches.strip(0, which)[0])
    pad = switches.pad(0)
    gate_y = (pad[1] + pad[3]) / 2
    layout.via1(0.0, gate_y)
    layout.via2(0.0, gate_y)
    left, ring_y, right, _ = switches.box
    layout.hline(MET1, ring_y, left, right, 0.23)
    layout.cuts(MCON, left, ring_y - CONTACT / 2, right, ring_y + CONTACT / 2, MCON_PITCH)
    layout.vline(MET1, 0.0, avdd_y, ring_y, 0.23)
    layout.via1(0.0, avdd_y)

    # tail row: drains up to the tail buses, sources to avdd, gates on the biasp line
    for index, (_, x, role) in enumerate(tails.units):
        if role == "dummy":
            tails.tie(index)
            tails.run(index, 0, avdd_y, contact=True, via=True)
            tails.run(index, 1, avdd_y, contact=True, via=True)
            continue
        if role == "diode":
            tails.to_gate(index, 0)
            tails.run(index, 1, avdd_y, contact=True, via=True)
            continue
        outer = 0 if x < 0 else 1
        tails.run(index, outer, levels["tail_" + role], via=True)
        tails.run(index, 1 - outer, avdd_y, contact=True, via=True)
        buses["tail_" + role].append(tails.strip(index, outer)[0])
    first, last = tails.pad(1), tails.pad(len(tails.units) - 2)
    biasp_y = (first[1] + first[3]) / 2
    layout.rect(MET1, first[0], first[1], last[2], first[3])
    layout.label(MET1, -2 * TAIL_PITCH, biasp_y, "biasp")

    # nfet row: clamp drains onto the trunks, mirror sources and clamp sources to avss
    for index, (_, x, role) in enumerate(nfets.units):
        if role == "dummy":
            nfets.tie(index)
            nfets.run(index, 0, nfets.strip_ring + 0.2, contact=True)
            nfets.run(index, 1, nfets.strip_ring + 0.2, contact=True)
        elif role == "clamp":
            inner = 1 if x < 0 else 0
            drain_x = nfets.strip(index, inner)[0]
            layout.via1(drain_x, nfets.y)
            layout.via2(drain_x, nfets.y)
            nfets.run(index, 1 - inner, avss_y, contact=True, via=True)
            pad = nfets.pad(index)
            layout.vline(MET1, x, smp_y - PAD / 2, pad[3], 0.23)
            layout.via1(x, smp_y)
        elif role == "diode":
            inner = 1 if x < 0 else 0
            nfets.to_gate(index, inner)
            nfets.run(index, 1 - inner, avss_y, contact=True, via=True)
        else:
            drain_x, end = nfets.strip(index, 0)
            layout.vline(MET1, drain_x, end, biasp_y, STRIP)
            nfets.run(index, 1, avss_y, contact=True, via=True)
    first, last = nfets.pad(2), nfets.pad(4)
    biasn_line = (first[1] + first[3]) / 2
    layout.rect(MET1, first[0], first[1], last[2], first[3])
    layout.label(MET1, -MIRROR_PITCH, biasn_line, "biasn")

    # smp trunk from the bottom edge to the switch, with a branch to both clamps
    layout.vline(MET3, 0.0, 0.0, gate_y + STACK / 2, TRUNK)
    layout.via2(0.0, smp_y)
    clamps = [x for _, x, role in nfets.units if role == "clamp"]
    layout.hline(MET2, smp_y, min(clamps), max(clamps), TRACK)
    layout.hline(MET2, shield_y, min(clamps), max(clamps), TRACK)
    for x in clamps:
        layout.vline(MET1, x, rails["top"], shield_y, 0.23)
        layout.via1(x, shield_y)

    # Where the trunk passes over the mirror and the tail row, met2 on avss lies under it.
    layout.vline(MET2, 0.0, smp_y + STACK / 2 + 0.3, avdd_y - TRACK / 2 - 0.3, 0.6)

    # biasn from the end of the bias chain to the mirror's gate line
    bias_x, bias_y = ends["bias"][2:]
    layout.via1(bias_x, bias_y)
    layout.vline(MET2, bias_x, bias_y, biasn_y + TRACK / 2, TRACK)
    layout.hline(MET2, biasn_y, BIASN_X, bias_x + TRACK / 2, TRACK)
    layout.via1(BIASN_X, biasn_y)
    layout.vline(MET1, BIASN_X, biasn_y, biasn_line, 0.23)

    # vrefp from the start of the bias chain to the bottom edge
    vrefp_x, vrefp_y = ends["bias"][:2]
    layout.via1(vrefp_x, vrefp_y)
    layout.via2(vrefp_x, vrefp_y)
    layout.vline(MET3, vrefp_x, 0.0, vrefp_y, TRUNK)

    # output trunks from the channel to the bottom edge, through the clamps, the loads and the caps
    for net, x in (("outp", outp_x), ("outn", outn_x)):
        layout.vline(MET3, x, 0.0, levels[net] + STACK / 2, TRUNK)
        layout.via2(x, levels[net])
        buses[net].append(x)
    for name in ("p", "n"):
        x, y = ends[name][:2]
        layout.via1(x, y)
        layout.via2(x, y)
    for net, x in (("outp", outp_x), ("outn", outn_x), ("smp", 0.0), ("vrefp", vrefp_x)):
        layout.label(MET3, x, 0.2, net, (x - TRUNK / 2, 0.0, x + TRUNK / 2, 0.4))

    # channel buses, the two outputs mirror images of each other and the tails symmetric
    low, high = min(buses["outn"]), max(buses["outn"])
    spans = {"outn": (low, high), "outp": (-high, -low)}
    reach = max(abs(x) for net in ("tail_p", "tail_n") for x in buses[net])
    spans.update({"tail_p": (-reach, reach), "tail_n": (-reach, reach)})
    for net, (x0, x1) in spans.items():
        layout.hline(MET2, levels[net], x0 - PAD / 2, x1 + PAD / 2, TRACK)
    layout.label(MET2, -reach, levels["tail_p"], "tail_p")
    layout.label(MET2, reach, levels["tail_n"], "tail_n")

    # avdd and avss rails across the whole width, avss tied down to the array's ring at both ends
    for net, y in (("avdd", avdd_y), ("avss", avss_y)):
        layout.hline(MET2, y, -half_width, half_width, TRACK)
        layout.label(MET2, -half_width + 0.5, y, net, (-half_width, y - TRACK / 2, -half_width + 1.0, y + TRACK / 2))
    for x in (ring[0] + 0.15, ring[2] - 0.15):
        layout.vline(MET1, x, rails["top"], avss_y, 0.29)
        layout.via1(x, avss_y)
    return layout, (-half_width, 0.0, half_width, top_edge)


def main():
    parser = argparse.ArgumentParser(description="draw the preamplifier as build/gds/preamp.gds")
    parser.add_argument("--output", default=OUTPUT)
    args = parser.parse_args()

    devices = generate_devices()
    layout = draw(devices)[0]
    cell = layout.cell
    library = gdstk.Library("preamp", unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    os.makedirs(os.path.dirname(os.path.abspath(args.output)), exist_ok=True)
    library.write_gds(args.output)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"wrote {args.output}: {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2", flush=True)


if __name__ == "__main__":
    main()
