#!/usr/bin/env python3
"""StrongARM latch layout"""

import argparse
import math
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from cdac_drv_layout import kit_cells  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "gds", "latch.gds")
WORK = os.path.join(ROOT, "build", "latch")

# sky130 GDS layers
NWELL, DIFF, TAP, NSDM, PSDM = (64, 20), (65, 20), (65, 44), (93, 44), (94, 20)
LICON, LI, MCON, MET1, VIA1 = (66, 44), (67, 20), (67, 44), (68, 20), (68, 44)
MET2, VIA2, MET3 = (69, 20), (69, 44), (70, 20)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}
PIN = {MET1: (68, 16), MET2: (69, 16), MET3: (70, 16)}
GRID = 0.005

# kit devices: generator, W, L, gate contact at the top and at the bottom
KINDS = {
    "tail": ("sky130_fd_pr__pfet_01v8", 2, 0.15, 1, 1),
    "input": ("sky130_fd_pr__pfet_01v8_lvt", 4, 0.35, 1, 0),
    "pfet": ("sky130_fd_pr__pfet_01v8", 1, 0.15, 0, 1),
    "cross_n": ("sky130_fd_pr__nfet_01v8", 0.5, 0.15, 1, 0),
    "nfet": ("sky130_fd_pr__nfet_01v8", 0.42, 0.15, 1, 0),
}

# net names that the left half labels, and their mirror images
MIRROR = {"inp": "inn", "di1": "di2", "x1": "x2"}

# Channel tracks from the bottom: qb and q each on one row across the cell, then
# the x pair. The x tracks swap rows at the axis, so x1 runs on the lower row at
# the left and the upper one at the right, and x2 the other way round. Both then
# see the same neighbours, and q lies alike beside x1 and x2.
TRACK_ORDER = ["qb", "q", "x1", "x2"]

# rows from the bottom edge
BOTTOM_MARGIN = 0.5
RAIL = 1.0
RING_INSET = 0.3
RING_TO_DIFF = 0.6
GATE_TO_RING = 0.3
TRACK_ABOVE_PAD = 0.5
TRACK_BELOW_WELL = 1.5
CLK_ABOVE_RAIL = 0.32
TRACK = 0.3
TRACK_PITCH = 0.6
PAIR_GAP = 0.8
CROSS_PITCH = 2.2
TAIL_BELOW_TOP = 0.4
INPUT_PAD_TO_RING = 0.6
TOP_MARGIN = 0.5

# columns, from the axis outward
CLK_GAP = 0.3
CLK_REACH = 0.8
DEVICE_GAP = 0.5
GATE_OUT = 0.5
GATE_PITCH = 0.6
RING_MARGIN = 0.6

# wires and cuts
STRIP = 0.23
GATE_WIRE = 0.29
INPUT = 0.32
PAD_NARROW = 0.29
PAD_LONG = 0.32
TAP_LINE = 0.17
CONTACT = 0.17
MCON_END = 0.06
LICON_PITCH = 0.34
MCON_PITCH = 0.36
VIA1_SIZE = 0.15
VIA2_SIZE = 0.2
RISER = 0.4
TRACK_END = 0.2

# x crossing at the axis
JOG = 0.6
HOP = 0.5
BRIDGE = 2 * HOP
STUB = 0.8
HOP_ABOVE_ROW = 0.5
LANDING = 0.185


def snap(value):
    return math.floor(value / GRID + 0.5) * GRID


class Device:
    """A generated device and where its terminals lie in its own cell."""

    def __init__(self, cell):
        self.cell = cell
        boxes = [(polygon, polygon.bounding_box()) for polygon in cell.polygons]

        def on(layer):
            return [box for polygon, box in boxes if (polygon.layer, polygon.datatype) == layer]

        (self.diff_left, self.diff_bottom), (self.diff_right, self.diff_top) = on(DIFF)[0]
        self.strips = sorted(((x0 + x1) / 2, y0, y1) for (x0, y0), (x1, y1) in on(MET1))
        pads = [box for box in on(LI) if box[0][1] > self.diff_top or box[1][1] < self.diff_bottom]
        self.top_pad = next((box for box in pads if box[0][1] > self.diff_top), None)
        self.bottom_pad = next((box for box in pads if box[1][1] < self.diff_bottom), None)
        self.centre_x = (self.diff_left + self.diff_right) / 2
        self.implant = (on(NSDM) + on(PSDM))[0]
        self.layer_of_implant = NSDM if on(NSDM) else PSDM

    def strip_x(self, index):
        return self.strips[index][0] - self.centre_x

    def pad_y(self, pad):
        return (pad[0][1] + pad[1][1]) / 2


def generate_devices():
    """Have Magic's kit generators draw one device of each kind."""
    gencells = []
    for index, kind in enumerate(KINDS):
        generator, w, l, top, bottom = KINDS[kind]
        gencells.append(f"sky130::{generator} D{index} w {w} l {l} nf 1 guard 0 topc {top} botc {bottom} viagate 0")

    # name each cell after its kind
    devices = {}
    for kind, cell in zip(KINDS, kit_cells(WORK, "latch_devices", gencells, 10.0)):
        cell.name = f"latch_{kind}"
        devices[kind] = Device(cell)
    return devices


class Drawing:
    """Shapes of one half, or of the parts that lie across the axis."""

    def __init__(self):
        self.shapes = []
        self.labels = []
        self.placements = []

    def rect(self, layer, x0, y0, x1, y1):
        self.shapes.append((layer, snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))

    def square(self, layer, x, y, size):
        x, y = snap(x), snap(y)
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, x, y, text, box=None):
        """A net name on metal, and a pin over the box for a port."""
        self.labels.append((layer, snap(x), snap(y), text))
        if box:
            self.rect(PIN[layer], *box)

    def via1(self, x, y, vertical=True):
        """A via1 with its met1 pad, long along the wire."""
        w, h = (PAD_NARROW, PAD_LONG) if vertical else (PAD_LONG, PAD_NARROW)
        self.rect(MET1, x - w / 2, y - h / 2, x + w / 2, y + h / 2)
        self.square(VIA1, x, y, VIA1_SIZE)

    def mcon(self, x, y):
        self.square(MCON, x, y, CONTACT)

    def via2(self, x, y):
        self.square(VIA2, x, y, VIA2_SIZE)

    def crossing(self, high, low):
        """Swap the x tracks at the axis, each net on one met3 piece of one length.

        The net on the upper row at the left steps down the axis and the other
        steps up beside it, crossing it on a met3 hop. The first net takes its own
        met3 bridge higher up the axis, so both nets carry the same met2 and met3.
        """
        t, w = TRACK / 2, RISER / 2
        middle = low + HOP_ABOVE_ROW

        # the net stepping down: bridge from its upper row, then met2 under the hop
        # Its met2 runs between the other net's two verticals, which take over most
        # of its fringe to the substrate. A stub up the axis into open field gives
        # that back, so x1 and x2 extract alike, because the latch's offset follows
        # even a few aF of difference between them.
        self.rect(MET2, -JOG, high - t, t, high + t)
        self.square(MET2, 0, high, 2 * LANDING)
        self.rect(MET2, -t, high, t, high + STUB)
        self.via2(0, high)
        self.rect(MET3, -w, high - BRIDGE - w, w, high + w)
        self.via2(0, high - BRIDGE)
        self.square(MET2, 0, high - BRIDGE, 2 * LANDING)
        self.rect(MET2, -t, low - t, t, high - BRIDGE)
        self.rect(MET2, -t, low - t, JOG, low + t)

        # the net stepping up: its hop over the other at the middle height
        self.rect(MET2, -JOG, low - t, -HOP + t, low + t)
        self.rect(MET2, -HOP - t, low - t, -HOP + t, middle)
        self.square(MET2, -HOP, middle, 2 * LANDING)
        self.via2(-HOP, middle)
        self.rect(MET3, -HOP - w, middle - w, HOP + w, middle + w)
        self.via2(HOP, middle)
        self.square(MET2, HOP, middle, 2 * LANDING)
        self.rect(MET2, HOP - t, middle, HOP + t, high + t)
        self.rect(MET2, HOP - t, high - t, JOG, high + t)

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

    def ring(self, implant, left, bottom, right, top):
        """A tap ring on the centre lines given: tap and li, a row of licons, in its implant."""
        w = TAP_LINE / 2
        for x0, y0, x1, y1 in ((left, bottom, right, bottom), (left, top, right, top),
                               (left, bottom, left, top), (right, bottom, right, top)):
            self.rect(TAP, x0 - w, y0 - w, x1 + w, y1 + w)
            self.rect(LI, x0 - w, y0 - w, x1 + w, y1 + w)
            self.rect(implant, x0 - w - 0.125, y0 - w - 0.125, x1 + w + 0.125, y1 + w + 0.125)
            self.cuts(LICON, x0 - w, y0 - w, x1 + w, y1 + w, LICON_PITCH)

    def place(self, device, x, y, rotation=0.0):
        self.placements.append((device.cell, (snap(x), snap(y)), rotation))


def rows(devices):
    """Heights of the rails, rings, device rows and tracks."""
    row = {}
    row["avss"] = (BOTTOM_MARGIN, BOTTOM_MARGIN + RAIL)
    row["ptap_bottom"] = row["avss"][1] - RING_INSET

    # nfets share one gate pad height, so that the reset gates join on one li bar
    lowest = min(devices[kind].diff_bottom - devices[kind].pad_y(devices[kind].top_pad) for kind in ("nfet", "cross_n"))
    row["npad"] = row["ptap_bottom"] + TAP_LINE / 2 + RING_TO_DIFF - lowest
    pad_top = max(devices[kind].top_pad[1][1] - devices[kind].pad_y(devices[kind].top_pad)
                  for kind in ("nfet", "cross_n"))
    row["ptap_top"] = row["npad"] + pad_top + GATE_TO_RING + TAP_LINE / 2
    first = row["npad"] + pad_top + TRACK_ABOVE_PAD
    heights = [first, first + TRACK_PITCH, first + TRACK_PITCH + PAIR_GAP, first + TRACK_PITCH + PAIR_GAP + CROSS_PITCH]
    row["tracks"] = dict(zip(TRACK_ORDER, heights))
    top_track = max(row["tracks"].values())

    # pfets share one bottom gate pad height, and the input pair starts with them
    pfet = devices["pfet"]
    pad = pfet.bottom_pad
    # Keep the nwell well above the x crossing, because an edge under one net's part of it
    # moves that net's capacitance from avss to avdd.
    row["ppad"] = top_track + TRACK_BELOW_WELL + (pad[1][1] - pad[0][1]) / 2
    row["ntap_bottom"] = row["ppad"] - (pad[1][1] - pad[0][1]) / 2 - GATE_TO_RING - TAP_LINE / 2
    row["pdiff"] = row["ppad"] - pfet.pad_y(pad) + pfet.diff_bottom
    pair = devices["input"]
    row["input"] = row["pdiff"] - pair.diff_bottom
    row["tail"] = row["input"] + pair.diff_top - TAIL_BELOW_TOP
    row["inpad"] = row["input"] + pair.pad_y(pair.top_pad)
    row["ntap_top"] = row["input"] + pair.top_pad[1][1] + INPUT_PAD_TO_RING + TAP_LINE / 2
    row["avdd"] = (row["ntap_top"] - RING_INSET, row["ntap_top"] - RING_INSET + RAIL)
    row["top"] = row["avdd"][1] + TOP_MARGIN
    return row


def draw(devices):
    """Draw the left half and the parts across the axis."""
    half, centre = Drawing(), Drawing()
    row = rows(devices)
    tracks = row["tracks"]
    band = (min(tracks.values()) - PAD_LONG / 2, max(tracks.values()) + PAD_LONG / 2)
    tail, pair, pfet, nfet, cross_n = (devices[kind] for kind in ("tail", "input", "pfet", "nfet", "cross_n"))

    def n_place(device, x):
        """Place an nfet on its diffusion's centre x, with its gate pad on the shared height."""
        y = row["npad"] - device.pad_y(device.top_pad)
        half.place(device, x - device.centre_x, y)
        return y

    def p_place(device, x):
        y = row["ppad"] - device.pad_y(device.bottom_pad)
        half.place(device, x - device.centre_x, y)
        return y

    def strip_span(device, y, index):
        _, y0, y1 = device.strips[index]
        return y + y0, y + y1

    def gate_bar(device, x, y, pad, to_x):
        """An li bar from a gate pad out to a column."""
        (x0, y0), (x1, y1) = pad
        half.rect(LI, x + x0 - device.centre_x, y + y0, to_x, y + y1)
        half.rect(LI, to_x - CONTACT / 2, y + y0, to_x + CONTACT / 2, y + y1)

    def column(x, y0, y1, width=STRIP):
        half.rect(MET1, x - width / 2, y0, x + width / 2, y1)

    def tap(net, x):
        half.via1(x, tracks[net])

    def track(net, x):
        """A met2 track from its farthest column on the left to the crossing at the axis."""
        y = tracks[net]
        half.rect(MET2, x - TRACK_END, y - TRACK / 2, -JOG, y + TRACK / 2)

    # tail on the axis, turned so its drain strip runs across the axis
    # Both gate ends take clk, so the tail is its own mirror image.
    tail_y = row["tail"]
    tail_middle = (tail.diff_bottom + tail.diff_top) / 2
    centre.place(tail, tail_middle, tail_y - tail.centre_x, math.pi / 2)
    pad_x = tail_middle - tail.pad_y(tail.top_pad)

    # clk drops outside the tail's gate ends, away from the x crossing
    # clk moves at the start of each decision, so its coupling into x1 and x2 must
    # agree within a few aF, and the crossing at the axis is the one part that is
    # not mirrored.
    clk_x = pad_x - CLK_REACH
    drain_y = tail_y + tail.strip_x(0)
    source_y = tail_y + tail.strip_x(1)
    strip_end = (tail.strips[0][2] - tail.strips[0][1]) / 2

    # input pair, drain strip outward
    pair_x = clk_x - GATE_WIRE / 2 - CLK_GAP - STRIP / 2 - pair.strip_x(1)
    pair_y = row["input"]
    half.place(pair, pair_x - pair.centre_x, pair_y)
    tail_strip_x = pair_x + pair.strip_x(1)
    di_x = pair_x + pair.strip_x(0)

    # resets of di1 and x1, their gates joined on one li bar that clk drops onto
    # The x1 reset keeps its drain outward, clear of the jogs at the axis.
    reset_di_x = di_x - nfet.strip_x(0)
    reset_x_x = clk_x + GATE_WIRE / 2 + CLK_GAP + STRIP / 2 - nfet.strip_x(0)
    reset_y = n_place(nfet, reset_di_x)
    n_place(nfet, reset_x_x)
    (x0, y0), (x1, y1) = nfet.top_pad
    half.rect(LI, reset_di_x + x0 - nfet.centre_x, reset_y + y0, reset_x_x + x1 - nfet.centre_x, reset_y + y1)
    reset_pad_y = row["npad"]

    # cross-coupled pfet over its nfet, joined drains outward and the gate column beyond
    cross_x = pair_x - (pair.diff_right - pair.diff_left) / 2 - DEVICE_GAP - (pfet.diff_right - pfet.diff_left) / 2
    cross_x = min(cross_x, reset_di_x - (nfet.diff_right - nfet.diff_left) / 2 - DEVICE_GAP
                  - (cross_n.diff_right - cross_n.diff_left) / 2)
    cross_p_y = p_place(pfet, cross_x)
    cross_n_y = n_place(cross_n, cross_x)
    x_x = cross_x + pfet.strip_x(0)
    gate_x2 = x_x - GATE_OUT
    gate_bar(pfet, cross_x, cross_p_y, pfet.bottom_pad, gate_x2)
    gate_bar(cross_n, cross_x, cross_n_y, cross_n.top_pad, gate_x2)

    # NOR of x1 and qb: the x1 pair with its gate column inward, the qb pair outward
    gate_x1 = gate_x2 - GATE_PITCH
    nor_x1 = gate_x1 - GATE_OUT - pfet.strip_x(1)
    nor_qb = nor_x1 - (pfet.diff_right - pfet.diff_left) - DEVICE_GAP
    gate_qb = nor_qb + pfet.strip_x(0) - GATE_OUT
    for x, gate in ((nor_x1, gate_x1), (nor_qb, gate_qb)):
        y = p_place(pfet, x)
        gate_bar(pfet, x, y, pfet.bottom_pad, gate)
        y = n_place(nfet, x)
        gate_bar(nfet, x, y, nfet.top_pad, gate)
    q_x = nor_qb + pfet.strip_x(0)
    qa_inner = nor_qb + pfet.strip_x(1)
    qa_outer = nor_x1 + pfet.strip_x(0)
    q_inner = nor_x1 + nfet.strip_x(0)
    farthest = gate_qb - GATE_WIRE / 2

    # one implant over each row, because the devices' own ones lie closer than nsdm.1 and psdm.1 allow
    for implant in (NSDM, PSDM):
        boxes = [((x + x0, y + y0), (x + x1, y + y1)) for cell, (x, y), _ in half.placements
                 for device in devices.values() if device.cell is cell and device.layer_of_implant == implant
                 for (x0, y0), (x1, y1) in [device.implant]]
        half.rect(implant, min(box[0][0] for box in boxes), min(box[0][1] for box in boxes), 0,
                  max(box[1][1] for box in boxes))

    # gate columns from nfet pad to pfet pad, each onto its net's track
    for x, net in ((gate_x2, "x2"), (gate_x1, "x1"), (gate_qb, None)):
        for y in (row["npad"], row["ppad"]):
            half.mcon(x, y)
        end = CONTACT / 2 + MCON_END
        column(x, row["npad"] - end, row["ppad"] + end, GATE_WIRE)
        if net:
            tap(net, x)

    # clk from the tail's gate end past the resets' li bar, and across under the nfets
    # The clk bar lies below the nfets, not in the channel, so that its pin crosses no track.
    (x0, y0), (x1, y1) = tail.top_pad
    half.rect(LI, clk_x - CONTACT / 2, tail_y - (x1 - x0) / 2, pad_x, tail_y + (x1 - x0) / 2)
    half.mcon(clk_x, tail_y)
    half.mcon(clk_x, reset_pad_y)
    end = CONTACT / 2 + MCON_END
    clk_y = row["avss"][1] + CLK_ABOVE_RAIL
    column(clk_x, clk_y - PAD_LONG / 2, tail_y + end, GATE_WIRE)
    half.via1(clk_x, clk_y)
    half.rect(MET2, clk_x - TRACK_END, clk_y - TRACK / 2, 0, clk_y + TRACK / 2)

    # di1 straight down from the pair's drain to its reset, and across to the cross pfet
    top = pair_y + pair.strips[0][1]
    column(di_x, reset_y + nfet.strips[0][2], top)
    p0, p1 = strip_span(pfet, cross_p_y, 1)
    half.rect(MET1, cross_x + pfet.strip_x(1), (p0 + p1) / 2 - STRIP / 2, di_x, (p0 + p1) / 2 + STRIP / 2)
    half.label(MET1, di_x, (band[0] + band[1]) / 2, "di1")

    # x1: the cross pair's drains joined through the channel, the reset's drain up to it
    column(x_x, cross_n_y + cross_n.strips[0][2], cross_p_y + pfet.strips[0][1])
    tap("x1", x_x)
    half.label(MET1, x_x, (band[0] + band[1]) / 2, "x1")
    reset_x_strip = reset_x_x + nfet.strip_x(0)
    column(reset_x_strip, reset_y + nfet.strips[0][2], band[1])
    tap("x1", reset_x_strip)

    # q: the NOR's outer drains joined through the channel, the inner nfet drain up to it
    column(q_x, reset_y + nfet.strips[0][2], cross_p_y + pfet.strips[0][1])
    column(q_inner, reset_y + nfet.strips[0][2], band[1])

    p0, p1 = strip_span(pfet, cross_p_y, 1)
    half.rect(MET1, qa_outer, (p0 + p1) / 2 - STRIP / 2, qa_inner, (p0 + p1) / 2 + STRIP / 2)

    # x tracks of the left half, and their crossing at the axis
    track("x1", gate_x1)
    track("x2", gate_x2)
    centre.crossing(max(tracks["x1"], tracks["x2"]), min(tracks["x1"], tracks["x2"]))

    # q and qb each on one row across the cell, each pin at its own row
    # An output taps its own row on both sides, so this is drawn for both halves.
    for side, own in ((1, "q"), (-1, "qb")):
        y = tracks[own]
        centre.rect(MET2, side * (q_x - TRACK_END), y - TRACK / 2, -side * (gate_qb - TRACK_END), y + TRACK / 2)
        for x in (q_x, q_inner):
            centre.via1(side * x, y)
        centre.via1(-side * gate_qb, y)
        q_pin = side * (q_x + q_inner) / 2
        centre.via2(q_pin, y)
        centre.rect(MET3, q_pin - RISER / 2, 0, q_pin + RISER / 2, y + RISER / 2)
        centre.label(MET3, q_pin, 0.2, own, (q_pin - RISER / 2, 0, q_pin + RISER / 2, 0.4))

    # sources down to avss and up to avdd
    for x, strip in ((reset_di_x, 1), (reset_x_x, 1), (nor_x1, 1), (nor_qb, 1)):
        _, y0, _ = nfet.strips[strip]
        column(x + nfet.strip_x(strip), row["avss"][1] - 0.1, reset_y + y0 + 0.1)
    _, y0, _ = cross_n.strips[1]
    column(cross_x + cross_n.strip_x(1), row["avss"][1] - 0.1, cross_n_y + y0 + 0.1)
    _, _, y1 = pfet.strips[1]
    column(nor_x1 + pfet.strip_x(1), cross_p_y + y1 - 0.1, row["avdd"][0] + 0.1)

    # input gate up to the top edge on met2
    half.mcon(pair_x, row["inpad"])
    half.via1(pair_x, row["inpad"], vertical=False)
    half.rect(MET2, pair_x - INPUT / 2, row["inpad"] - PAD_LONG / 2, pair_x + INPUT / 2, row["top"])
    half.label(MET2, pair_x, row["top"] - 0.2, "inp",
               (pair_x - INPUT / 2, row["top"] - 0.4, pair_x + INPUT / 2, row["top"]))

    # tail: the drain strip and both pair sources on one met2 bar
    for x in (-2 * 0.36, 0, 2 * 0.36):
        if abs(x) + PAD_LONG / 2 < strip_end:
            centre.via1(x, drain_y, vertical=False)
    half.via1(tail_strip_x, drain_y)
    centre.rect(MET2, tail_strip_x - TRACK_END, drain_y - TRACK / 2, -tail_strip_x + TRACK_END, drain_y + TRACK / 2)
    centre.label(MET2, 0, drain_y, "tail")

    # tail source up to avdd
    centre.rect(MET1, -strip_end, source_y - STRIP / 2, strip_end, row["avdd"][0] + 0.1)

    # clk pin on met3 at the bottom edge, under the axis
    centre.via2(0, clk_y)
    centre.rect(MET3, -RISER / 2, 0, RISER / 2, clk_y + RISER / 2)
    centre.label(MET3, 0, 0.2, "clk", (-RISER / 2, 0, RISER / 2, 0.4))

    # n-tap ring round the pfets and p-tap ring round the nfets, each tied to its rail
    left = farthest - RING_MARGIN
    centre.ring(PSDM, left, row["ptap_bottom"], -left, row["ptap_top"])
    centre.ring(NSDM, left, row["ntap_bottom"], -left, row["ntap_top"])
    w = TAP_LINE / 2 + 0.18
    centre.rect(NWELL, left - w, row["ntap_bottom"] - w, -left + w, row["ntap_top"] + w)
    for y in (row["ptap_bottom"], row["ntap_top"]):
        centre.cuts(MCON, left, y - CONTACT / 2, -left, y + CONTACT / 2, MCON_PITCH)

    # rails across the cell, with their pins on the axis
    edge = left - 0.5
    for net in ("avss", "avdd"):
        y0, y1 = row[net]
        centre.rect(MET1, edge, y0, -edge, y1)
        centre.label(MET1, 0, (y0 + y1) / 2, net, (-0.5, y0, 0.5, y1))

    print(f"tracks (um from the bottom edge): "
          + ", ".join(f"{net} {y:.2f}" for net, y in tracks.items()), flush=True)
    return half, centre


def build(devices):
    half, centre = draw(devices)
    cell = gdstk.Cell("latch")

    def add(layer, x0, y0, x1, y1):
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def text(name, layer, x, y):
        cell.add(gdstk.Label(name, (x, y), layer=LABEL[layer][0], texttype=LABEL[layer][1]))

    # draw the left half and its mirror image about x = 0
    for layer, x0, y0, x1, y1 in half.shapes:
        add(layer, x0, y0, x1, y1)
        add(layer, -x1, y0, -x0, y1)
    for device, (x, y), _ in half.placements:
        cell.add(gdstk.Reference(device, (x, y)))
        cell.add(gdstk.Reference(device, (-x, y), rotation=math.pi, x_reflection=True))
    for layer, x, y, name in half.labels:
        text(name, layer, x, y)
        text(MIRROR[name], layer, -x, y)

    # parts across the axis, drawn once
    for layer, x0, y0, x1, y1 in centre.shapes:
        add(layer, x0, y0, x1, y1)
    for device, (x, y), rotation in centre.placements:
        cell.add(gdstk.Reference(device, (x, y), rotation=rotation))
    for layer, x, y, name in centre.labels:
        text(name, layer, x, y)
    return cell


def main():
    parser = argparse.ArgumentParser(description="draw the StrongARM latch as build/gds/latch.gds")
    parser.add_argument("--output", default=OUTPUT)
    args = parser.parse_args()

    devices = generate_devices()
    cell = build(devices)
    library = gdstk.Library("latch", unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    os.makedirs(os.path.dirname(os.path.abspath(args.output)), exist_ok=True)
    library.write_gds(args.output)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"wrote {args.output}: {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.1f} um2", flush=True)


if __name__ == "__main__":
    main()
