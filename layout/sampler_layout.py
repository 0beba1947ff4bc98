#!/usr/bin/env python3
"""Sampler layout"""

import argparse
import math
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from cdac_drv_layout import kit_cells  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "gds", "sampler.gds")
WORK = os.path.join(ROOT, "build", "sampler")

# sky130 GDS layers
NWELL, DIFF, TAP, NSDM, PSDM = (64, 20), (65, 20), (65, 44), (93, 44), (94, 20)
LICON, LI, MCON, MET1, VIA1, MET2 = (66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20)
LABEL = {MET1: (68, 5), MET2: (69, 5)}
PIN = {MET1: (68, 16), MET2: (69, 16)}
GRID = 0.005

# kit devices by kind: generator, W, L and the side of the gate contact
DEVICES = {
    "top_nfet": ("sky130_fd_pr__nfet_01v8_lvt", 0.42, 0.6, "top"),
    "bridge_nfet": ("sky130_fd_pr__nfet_01v8_lvt", 0.42, 0.42, "top"),
    "pfet": ("sky130_fd_pr__pfet_01v8_lvt", 0.42, 0.35, "bottom"),
}

# columns of the P half, centre of each gate from the axis, which puts top_p and top_n 2 um apart
TOP_GATE_X = -1.445
BRIDGE_GATE_X = -3.445

# rows from the bottom edge
NTAP_BOTTOM = 0.5
PAD_TO_RING = 0.3
RING_TO_DIFF = 0.6
RAIL = 0.4
RAIL_GAP = 0.26
WELL_TO_PTAP = 0.31
TOP_MARGIN = 0.3
SIDE_MARGIN = 0.2

# wires
TAP_LINE = 0.17
IMPLANT = 0.125
WELL = 0.18
CONTACT = 0.17
RING_INSET = 0.3
LICON_PITCH = 0.34
MCON_PITCH = 0.36
GATE_LINE_ENCLOSURE = 0.03
VIA1_SIZE = 0.15
VIA_PAD = (0.26, 0.32)
LINE = 0.26
PIN_LENGTH = 0.4


def snap(value):
    return math.floor(value / GRID + 0.5) * GRID


class Device:
    """A generated device and where its terminals lie in its own cell."""

    def __init__(self, cell, gate_side):
        self.cell = cell
        boxes = [(polygon, polygon.bounding_box()) for polygon in cell.polygons]

        def on(layer):
            return [box for polygon, box in boxes if (polygon.layer, polygon.datatype) == layer]

        (self.diff_left, self.diff_bottom), (self.diff_right, self.diff_top) = on(DIFF)[0]
        strips = sorted(on(MET1), key=lambda box: box[0][0])
        if len(strips) != 2:
            sys.exit(f"{cell.name}: expected two source and drain strips, found {len(strips)}")
        self.strips = [((x0 + x1) / 2, (y0 + y1) / 2) for (x0, y0), (x1, y1) in strips]
        pads = [box for box in on(LI) if box[0][1] > self.diff_top or box[1][1] < self.diff_bottom]
        if len(pads) != 1:
            sys.exit(f"{cell.name}: expected one gate pad on the {gate_side}, found {len(pads)}")
        (_, pad_bottom), (_, pad_top) = pads[0]
        self.gate_y = (pad_bottom + pad_top) / 2
        self.pad_outer = pad_top if gate_side == "top" else pad_bottom


def generate_devices():
    """Have Magic's kit generators draw one device of each kind."""
    gencells = []
    for index, (name, w, l, side) in enumerate(DEVICES.values()):
        contacts = "topc 1 botc 0" if side == "top" else "topc 0 botc 1"
        gencells.append(f"sky130::{name} D{index} w {w} l {l} nf 1 guard 0 {contacts} viagate 0")

    # name each cell after its kind
    devices = {}
    for kind, cell in zip(DEVICES, kit_cells(WORK, "sampler_devices", gencells, 10.0)):
        cell.name = f"sampler_{kind}"
        devices[kind] = Device(cell, DEVICES[kind][3])
    return devices


class Drawing:
    """Shapes, labels and placed devices of the P half or of the whole cell."""

    def __init__(self):
        self.shapes = []
        self.labels = []
        self.placements = []

    def rect(self, layer, x0, y0, x1, y1):
        self.shapes.append((layer, snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))

    def square(self, layer, x, y, width, height=None):
        x, y = snap(x), snap(y)
        height = width if height is None else height
        self.rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def label(self, layer, x, y, text, box):
        self.labels.append((layer, snap(x), snap(y), text))
        self.rect(PIN[layer], *box)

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
            self.rect(implant, x0 - w - IMPLANT, y0 - w - IMPLANT, x1 + w + IMPLANT, y1 + w + IMPLANT)
            self.cuts(LICON, x0 - w, y0 - w, x1 + w, y1 + w, LICON_PITCH)

    def place(self, device, x, y):
        """Place a device with its gate on x and its origin on y."""
        self.placements.append((device.cell, (snap(x), snap(y))))


class Rows:
    """Heights of the rings, rails, gate lines and devices, from the bottom edge up."""

    def __init__(self, devices):
        pfet = devices["pfet"]
        nfets = [devices["top_nfet"], devices["bridge_nfet"]]
        w = TAP_LINE / 2

        # pfet row inside the n-tap ring, gate contacts facing its bottom side
        self.ntap_bottom = NTAP_BOTTOM
        self.pfet_y = self.ntap_bottom + w + PAD_TO_RING - pfet.pad_outer
        self.smp_b = self.pfet_y + pfet.gate_y
        self.ntap_top = self.pfet_y + pfet.diff_top + RING_TO_DIFF
        self.avdd = self.ntap_top

        # nfet row inside the p-tap ring, gate contacts facing its top side
        self.nwell_top = self.ntap_top + w + WELL
        self.ptap_bottom = max(self.nwell_top + WELL_TO_PTAP + w, self.avdd + RAIL + RAIL_GAP)
        self.avss = self.ptap_bottom
        diff_bottom = min(nfet.diff_bottom for nfet in nfets)
        self.nfet_y = self.ptap_bottom + w + RING_TO_DIFF - diff_bottom
        gate_ys = {nfet.gate_y for nfet in nfets}
        if len(gate_ys) != 1:
            sys.exit(f"the nfets' gate contacts lie at different heights: {sorted(gate_ys)}")
        self.smp = self.nfet_y + gate_ys.pop()
        self.ptap_top = self.nfet_y + max(nfet.pad_outer for nfet in nfets) + PAD_TO_RING + w
        self.top_edge = self.ptap_top + w + IMPLANT + TOP_MARGIN


def draw_half(devices, rows):
    """The P half: both gates, their terminals on met2 and their pins."""
    half = Drawing()
    columns = ((TOP_GATE_X, devices["top_nfet"], ("top_p", "vinp")),
               (BRIDGE_GATE_X, devices["bridge_nfet"], ("lsb_p", "vrefp")))
    pfet = devices["pfet"]
    for centre, nfet, (output, source) in columns:
        half.place(nfet, centre, rows.nfet_y)
        half.place(pfet, centre, rows.pfet_y)

        # The output takes the strip nearer the axis on the top-plate gate and the one
        # farther from it on the bridge gate, so the two inputs lie between top_p and
        # lsb_p and the two nodes never run side by side.
        inner, outer = 1, 0
        sides = {output: inner, source: outer} if nfet is devices["top_nfet"] else {output: outer, source: inner}
        for net, strip in sides.items():
            offset, nfet_strip_y = nfet.strips[strip]
            pfet_offset, pfet_strip_y = pfet.strips[strip]
            x = centre + offset
            via_n = rows.nfet_y + nfet_strip_y
            via_p = rows.pfet_y + pfet_strip_y

            # via pads on the strips, the pfet's moved over to the nfet's line
            for y in (via_n, via_p):
                half.square(MET1, x, y, *VIA_PAD)
                half.square(VIA1, x, y, VIA1_SIZE)
            half.rect(MET1, centre + pfet_offset, via_p - VIA_PAD[1] / 2, x, via_p + VIA_PAD[1] / 2)

            # output up to the top edge, input down to the bottom edge
            end = VIA1_SIZE / 2 + (VIA_PAD[1] - VIA1_SIZE) / 2
            if net == output:
                half.rect(MET2, x - LINE / 2, via_p - end, x + LINE / 2, rows.top_edge)
                box = (x - LINE / 2, rows.top_edge - PIN_LENGTH, x + LINE / 2, rows.top_edge)
                half.label(MET2, x, rows.top_edge - PIN_LENGTH / 2, net, box)
            else:
                half.rect(MET2, x - LINE / 2, 0, x + LINE / 2, via_n + end)
                half.label(MET2, x, PIN_LENGTH / 2, net, (x - LINE / 2, 0, x + LINE / 2, PIN_LENGTH))

        # gate contacts onto the gate lines
        for device, y in ((nfet, rows.nfet_y), (pfet, rows.pfet_y)):
            half.square(MCON, centre, y + device.gate_y, CONTACT)
    return half


def draw_shared(devices, rows):
    """Rings, well, rails and gate lines across the whole cell."""
    whole = Drawing()
    pfet = devices["pfet"]
    farthest = min(min(x + pfet.diff_left, x + device.diff_left)
                   for x, device in ((TOP_GATE_X, devices["top_nfet"]), (BRIDGE_GATE_X, devices["bridge_nfet"])))
    ring_x = farthest - RING_TO_DIFF
    w = TAP_LINE / 2

    # p-tap ring round the nfets, n-tap ring and well round the pfets
    whole.ring(PSDM, ring_x, rows.ptap_bottom, -ring_x, rows.ptap_top)
    whole.ring(NSDM, ring_x, rows.ntap_bottom, -ring_x, rows.ntap_top)
    whole.rect(NWELL, ring_x - w - WELL, rows.ntap_bottom - w - WELL, -ring_x + w + WELL, rows.nwell_top)
    edge = ring_x - w - WELL - SIDE_MARGIN

    # rails over the inner sides of the rings, gate lines over the gate contacts
    for y in (rows.avss, rows.avdd):
        whole.cuts(MCON, ring_x, y - CONTACT / 2, -ring_x, y + CONTACT / 2, MCON_PITCH)
    lines = (("avss", rows.avss, RAIL), ("avdd", rows.avdd, RAIL),
             ("smp", rows.smp, CONTACT + 2 * GATE_LINE_ENCLOSURE),
             ("smp_b", rows.smp_b, CONTACT + 2 * GATE_LINE_ENCLOSURE))
    for net, y, width in lines:
        whole.rect(MET1, edge, y - width / 2, -edge, y + width / 2)
        whole.label(MET1, edge + PIN_LENGTH / 2, y, net, (edge, y - width / 2, edge + PIN_LENGTH, y + width / 2))
    return whole


def build(devices):
    rows = Rows(devices)
    half = draw_half(devices, rows)
    whole = draw_shared(devices, rows)
    cell = gdstk.Cell("sampler")

    def add(layer, x0, y0, x1, y1):
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def text(name, layer, x, y):
        cell.add(gdstk.Label(name, (x, y), layer=LABEL[layer][0], texttype=LABEL[layer][1]))

    # draw the P half and its mirror image about x = 0 as the N half
    for layer, x0, y0, x1, y1 in half.shapes:
        add(layer, x0, y0, x1, y1)
        add(layer, -x1, y0, -x0, y1)
    for device, (x, y) in half.placements:
        cell.add(gdstk.Reference(device, (x, y)))
        cell.add(gdstk.Reference(device, (-x, y), rotation=math.pi, x_reflection=True))
    mirrored = {"top_p": "top_n", "lsb_p": "lsb_n", "vinp": "vinn", "vrefp": "vrefn"}
    for layer, x, y, name in half.labels:
        text(name, layer, x, y)
        text(mirrored[name], layer, -x, y)

    # add what spans both halves
    for layer, x0, y0, x1, y1 in whole.shapes:
        add(layer, x0, y0, x1, y1)
    for layer, x, y, name in whole.labels:
        text(name, layer, x, y)
    return cell


def main():
    parser = argparse.ArgumentParser(description="draw the sampler as build/gds/sampler.gds")
    parser.add_argument("--output", default=OUTPUT)
    args = parser.parse_args()

    devices = generate_devices()
    cell = build(devices)
    library = gdstk.Library("sampler", unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    os.makedirs(os.path.dirname(os.path.abspath(args.output)), exist_ok=True)
    library.write_gds(args.output)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"wrote {args.output}: {x1 - x0:.2f} x {y1 - y0:.2f} um ({(x1 - x0) * (y1 - y0):.1f} um²), "
          f"axis at x = 0, top_p and top_n {2 * abs(TOP_GATE_X + devices['top_nfet'].strips[1][0]):.2f} um apart",
          flush=True)


if __name__ == "__main__":
    main()
