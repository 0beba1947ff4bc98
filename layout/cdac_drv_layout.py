#!/usr/bin/env python3
"""C-DAC driver layout"""

import argparse
import math
import os
import subprocess
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import cdac_layout  # noqa: E402
from cdac_layout import TRUNK  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "gds", "cdac_drv.gds")
WORK = os.path.join(ROOT, "build", "cdac_drv")
MAGICRC = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "magic", "sky130A.magicrc")

# sky130 GDS layers
NWELL, DIFF, TAP, NSDM, PSDM = (64, 20), (65, 20), (65, 44), (93, 44), (94, 20)
LICON, LI, MCON, MET1, VIA1 = (66, 44), (67, 20), (67, 44), (68, 20), (68, 44)
MET2, VIA2, MET3 = (69, 20), (69, 44), (70, 20)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}
PIN = {MET1: (68, 16), MET2: (69, 16), MET3: (70, 16)}
GRID = 0.005

# kit devices: generator, W and L of one finger
PFET = ("sky130_fd_pr__pfet_01v8_lvt", 3.6, 0.35)
NFET = ("sky130_fd_pr__nfet_01v8", 0.42, 0.15)
FINGERS = {9: 4, 8: 2}
BITS = range(9, -1, -1)

# rows from the bottom edge, which lies on the array's top edge
CLEAR = 1.0
TRACK = 0.3
TRACK_PITCH = 0.6
RAIL_GAP = 0.3
NFET_ABOVE_RAIL = 0.8
PTAP_ABOVE_NFET = 1.0
WELL_GAP = 1.0
GATE_TO_RING = 0.3
RING_TO_DIFF = 0.6
TOP_MARGIN = 0.5

# The met1 rails give 3.66 ohm from the farthest driver to their pins on the axis. At
# the bit-9 edge of benches/cdac.sp at tt (schematic drivers, rail currents probed)
# vrefp peaks at 169 uA, or 0.62 mV, but when bot_p9 and bot_n9 enter 1/4 LSB the
# rails carry 41 and 166 nA, under 0.6 uV, so they need no second layer.
RAIL = 2.0
MET1_SHEET = 0.125

# columns
GATE_OUT = 0.5
DEVICE_GAP = 0.6
RING_MARGIN = 0.6
RISER_CLEAR = 0.3
STRIP = 0.23
GATE_WIRE = 0.29
INPUT = 0.32
DRAIN_BAR = 0.3
PAD = 0.4
TAP_LINE = 0.17
RING_INSET = 0.3
CONTACT = 0.17
MCON_END = 0.06
LICON_PITCH = 0.34
MCON_PITCH = 0.36
VIA1_SIZE = 0.15
VIA2_SIZE = 0.2


def snap(value):
    return math.floor(value / GRID + 0.5) * GRID


class Device:
    """A generated device and where its terminals lie in its own cell."""

    def __init__(self, cell):
        self.cell = cell
        boxes = [(polygon, polygon.bounding_box()) for polygon in cell.polygons]

        def on(layer):
            return [box for polygon, box in boxes if (polygon.layer, polygon.datatype) == layer]

        (self.diff_left, self.diff_bottom), (_, self.diff_top) = on(DIFF)[0]
        self.strips = sorted(((x0 + x1) / 2, y0, y1) for (x0, y0), (x1, y1) in on(MET1))
        pads = [box for box in on(LI) if box[0][1] > self.diff_top or box[1][1] < self.diff_bottom]
        self.top_pads = [box for box in pads if box[0][1] > self.diff_top]
        self.bottom_pads = [box for box in pads if box[1][1] < self.diff_bottom]
        self.centre_x = sum(x for x, _, _ in self.strips) / len(self.strips)
        self.centre_y = (self.diff_bottom + self.diff_top) / 2

        # The output takes the inner strips, each shared by two fingers, or the left
        # strip of a single finger; the rest go to the rail.
        count = len(self.strips)
        self.drains = [0] if count == 2 else list(range(1, count - 1, 2))

    def strip_x(self, index):
        return self.strips[index][0] - self.centre_x


def kit_cells(work, top, gencells, pitch):
    """Cells that Magic's kit generators draw for gencell calls placed pitch um apart in one row, in call order."""
    os.makedirs(work, exist_ok=True)
    lines = ["snap internal", f"load {top} -force"]
    for index, gencell in enumerate(gencells):
        step = round(index * pitch / GRID)
        lines.append(f"box values {step} 0 {step} 0")
        lines.append(f"magic::gencell {gencell}")
    gds = os.path.join(work, "devices.gds")
    lines += [f"gds write {gds}", "quit -noprompt"]
    script = os.path.join(work, "devices.tcl")
    with open(script, "w") as handle:
        handle.write("\n".join(lines) + "\n")

    print(f"generating {len(gencells)} devices in Magic", flush=True)
    if os.path.exists(gds):
        os.remove(gds)
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, script],
                            cwd=work, capture_output=True, text=True)
    if result.returncode != 0 or not os.path.exists(gds):
        sys.exit(f"magic failed:\n{result.stdout}\n{result.stderr}")

    # find each call's cell by its place in the row
    library = gdstk.read_gds(gds)
    row = next(cell for cell in library.top_level() if cell.name == top)
    cells = [None] * len(gencells)
    for reference in row.references:
        cells[int(round(reference.origin[0] / pitch))] = reference.cell
    if None in cells:
        sys.exit(f"found {len(gencells) - cells.count(None)} of {len(gencells)} devices in {gds}")
    return cells


def generate_devices():
    """Have Magic's kit generators draw one device of each finger count."""
    kinds = [(device, fingers) for device in (PFET, NFET) for fingers in sorted({1, *FINGERS.values()})]
    gencells = []
    for index, ((name, w, l), fingers) in enumerate(kinds):
        # Each gate contact faces the other device. The generator still alternates
        # them on a multi-finger nfet, because its L is under 0.26 um.
        contacts = "topc 0 botc 1" if "pfet" in name else "topc 1 botc 0"
        gencells.append(f"sky130::{name} D{index} w {w} l {l} nf {fingers} guard 0 {contacts} viagate 0")

    # name each cell after its kind
    devices = {}
    for ((name, _, _), fingers), cell in zip(kinds, kit_cells(WORK, "cdac_drv_devices", gencells, 10.0)):
        kind = "pfet" if "pfet" in name else "nfet"
        cell.name = f"cdac_drv_{kind}_nf{fingers}"
        devices[kind, fingers] = Device(cell)
    return devices


class Half:
    """Shapes of the P half; the N half is drawn as their mirror image."""

    def __init__(self):
        self.shapes = []
        self.labels = []
        self.placements = []

    def rect(self, layer, x0, y0, x1, y1):
        self.shapes.append((layer, snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))

    def square(self, layer, x, y, size):
        x, y = snap(x), snap(y)
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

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
            self.rect(implant, x0 - w - 0.125, y0 - w - 0.125, x1 + w + 0.125, y1 + w + 0.125)
            self.cuts(LICON, x0 - w, y0 - w, x1 + w, y1 + w, LICON_PITCH)

    def place(self, device, x, y):
        """Place a device with its strips centred on x and its diffusion on y."""
        origin = (snap(x - device.centre_x), snap(y - device.centre_y))
        self.placements.append((device.cell, origin))
        return origin


def columns(devices, first_output):
    """Centre of every inverter, left to right from bit 9, each output on its drains' middle."""
    centres = {}
    start = None
    for bit in BITS:
        pfet, nfet = devices["pfet", FINGERS.get(bit, 1)], devices["nfet", FINGERS.get(bit, 1)]
        drains = [pfet.strip_x(i) for i in pfet.drains] + [nfet.strip_x(i) for i in nfet.drains]
        middle = (min(drains) + max(drains)) / 2
        centre = first_output - middle if start is None else start - pfet.strip_x(0)
        centres[bit] = (centre, centre + middle)
        start = centre + pfet.strip_x(-1) + GATE_OUT + DEVICE_GAP
    return centres


def draw_half(devices, pins):
    half = Half()

    # rows
    tracks = {bit: CLEAR + TRACK / 2 + TRACK_PITCH * bit for bit in BITS}
    vrefn_bottom = max(tracks.values()) + TRACK / 2 + RAIL_GAP
    vrefn_top = vrefn_bottom + RAIL
    ptap_bottom = vrefn_top - RING_INSET
    nfet_y = vrefn_top + NFET_ABOVE_RAIL
    ptap_top = nfet_y + PTAP_ABOVE_NFET
    drain_y = ptap_top + WELL_GAP / 2
    ntap_bottom = ptap_top + WELL_GAP
    unit = devices["pfet", 1]
    pad_bottom = min(pad[0][1] for pad in unit.bottom_pads)
    pfet_y = ntap_bottom + TAP_LINE / 2 + GATE_TO_RING + unit.centre_y - pad_bottom
    ntap_top = pfet_y + unit.diff_top - unit.centre_y + RING_TO_DIFF
    vrefp_bottom = ntap_top - RING_INSET
    top_edge = vrefp_bottom + RAIL + TOP_MARGIN

    # Start the outputs right of the array pins, so that no riser meets a drop on met3.
    first_output = max(pins.values()) + TRUNK / 2 + RISER_CLEAR + PAD / 2
    left = right = None
    for bit, (centre, output) in columns(devices, first_output).items():
        fingers = FINGERS.get(bit, 1)
        pfet, nfet = devices["pfet", fingers], devices["nfet", fingers]
        pfet_origin = half.place(pfet, centre, pfet_y)
        nfet_origin = half.place(nfet, centre, nfet_y)
        gate_x = centre + pfet.strip_x(-1) + GATE_OUT
        left = pfet_origin[0] + pfet.diff_left if left is None else left
        right = gate_x

        # join the gate pads by li bars, the nfet's top and bottom ones at the gate wire
        gate_ys = []
        bars = ((nfet, nfet_origin, nfet.top_pads), (pfet, pfet_origin, pfet.bottom_pads),
                (nfet, nfet_origin, nfet.bottom_pads))
        for device, origin, pads in bars:
            if not pads:
                continue
            x0 = min(pad[0][0] for pad in device.top_pads + device.bottom_pads) + origin[0]
            y0, y1 = pads[0][0][1] + origin[1], pads[0][1][1] + origin[1]
            half.rect(LI, x0, y0, gate_x + CONTACT / 2, y1)
            gate_ys.append((y0 + y1) / 2)
        if nfet.bottom_pads:
            half.rect(LI, gate_x - CONTACT / 2, gate_ys[2] - CONTACT / 2, gate_x + CONTACT / 2,
                      gate_ys[0] + CONTACT / 2)

        # gate wire on met1 over both rings, and the input on met2 up to the top edge
        for y in gate_ys[:2]:
            half.square(MCON, gate_x, y, CONTACT)
        end = CONTACT / 2 + MCON_END
        half.rect(MET1, gate_x - GATE_WIRE / 2, gate_ys[0] - end, gate_x + GATE_WIRE / 2, gate_ys[1] + end)
        half.square(VIA1, gate_x, drain_y, VIA1_SIZE)
        half.rect(MET2, gate_x - INPUT / 2, drain_y - INPUT, gate_x + INPUT / 2, top_edge)
        half.label(MET2, gate_x, top_edge - 0.2, f"dp{bit}",
                   (gate_x - INPUT / 2, top_edge - 0.4, gate_x + INPUT / 2, top_edge))

        # drains to the drain bar between the rings, sources to the rails
        drain_xs = [output - PAD / 2, output + PAD / 2]
        sides = ((pfet, pfet_origin, vrefp_bottom, -1), (nfet, nfet_origin, vrefn_top, 1))
        for device, origin, rail, bar_side in sides:
            for index, (strip_x, y0, y1) in enumerate(device.strips):
                x = strip_x + origin[0]
                inner = y0 + origin[1] if bar_side < 0 else y1 + origin[1]
                outer = y1 + origin[1] if bar_side < 0 else y0 + origin[1]
                if index in device.drains:
                    half.rect(MET1, x - STRIP / 2, inner, x + STRIP / 2, drain_y + bar_side * DRAIN_BAR / 2)
                    drain_xs += [x - STRIP / 2, x + STRIP / 2]
                else:
                    half.rect(MET1, x - STRIP / 2, outer, x + STRIP / 2, rail)
        half.rect(MET1, min(drain_xs), drain_y - DRAIN_BAR / 2, max(drain_xs), drain_y + DRAIN_BAR / 2)

        # output up to met3, down to its track, along it and down to the pin
        track_y, pin_x = tracks[bit], pins[bit]
        half.square(VIA1, output, drain_y, VIA1_SIZE)
        half.square(MET2, output, drain_y, PAD)
        half.square(VIA2, output, drain_y, VIA2_SIZE)
        half.rect(MET3, output - PAD / 2, track_y - PAD / 2, output + PAD / 2, drain_y + PAD / 2)
        half.square(VIA2, output, track_y, VIA2_SIZE)
        half.rect(MET2, pin_x - PAD / 2, track_y - TRACK / 2, output + PAD / 2, track_y + TRACK / 2)
        half.square(VIA2, pin_x, track_y, VIA2_SIZE)
        half.rect(MET3, pin_x - TRUNK / 2, 0, pin_x + TRUNK / 2, track_y + PAD / 2)
        half.label(MET3, pin_x, 0.2, f"bot_p{bit}", (pin_x - TRUNK / 2, 0, pin_x + TRUNK / 2, 0.4))

    # p-tap ring round the nfets and n-tap ring round the pfets, each tied to its rail
    left, right = left - RING_MARGIN, right + RING_MARGIN
    half.ring(PSDM, left, ptap_bottom, right, ptap_top)
    half.ring(NSDM, left, ntap_bottom, right, ntap_top)
    w = TAP_LINE / 2 + 0.18
    half.rect(NWELL, left - w, ntap_bottom - w, right + w, ntap_top + w)
    for y in (ptap_bottom, ntap_top):
        half.cuts(MCON, left, y - CONTACT / 2, right, y + CONTACT / 2, MCON_PITCH)

    half.rails = {"vrefn": (vrefn_bottom, vrefn_top), "vrefp": (vrefp_bottom, vrefp_bottom + RAIL)}
    half.farthest = left
    return half


def build(devices, array_box, pins):
    half = draw_half(devices, pins)
    (array_left, _), (array_right, array_top) = array_box
    axis2 = snap(array_left + array_right)
    cell = gdstk.Cell("cdac_drv")

    def add(layer, x0, y0, x1, y1):
        cell.add(gdstk.rectangle((x0, y0 + array_top), (x1, y1 + array_top), layer=layer[0], datatype=layer[1]))

    def text(name, layer, x, y):
        cell.add(gdstk.Label(name, (x, y + array_top), layer=LABEL[layer][0], texttype=LABEL[layer][1]))

    # draw the P half and its mirror image as the N half
    for layer, x0, y0, x1, y1 in half.shapes:
        add(layer, x0, y0, x1, y1)
        add(layer, snap(axis2 - x1), y0, snap(axis2 - x0), y1)
    for device, (x, y) in half.placements:
        cell.add(gdstk.Reference(device, (x, y + array_top)))
        cell.add(gdstk.Reference(device, (snap(axis2 - x), y + array_top), rotation=math.pi, x_reflection=True))
    for layer, x, y, name in half.labels:
        text(name, layer, x, y)
        text(name.replace("dp", "dn").replace("_p", "_n"), layer, snap(axis2 - x), y)

    # run the rails across the whole width, with their pins on the axis
    for net, (y0, y1) in half.rails.items():
        add(MET1, array_left, y0, array_right, y1)
        add(PIN[MET1], axis2 / 2 - 0.5, y0, axis2 / 2 + 0.5, y1)
        text(net, MET1, axis2 / 2, (y0 + y1) / 2)
    length = axis2 / 2 - half.farthest
    print(f"rails {RAIL} um wide, {MET1_SHEET * length / RAIL:.2f} ohm over {length:.1f} um "
          f"from the farthest driver to the pins", flush=True)
    return cell


def main():
    parser = argparse.ArgumentParser(description="draw the C-DAC drivers as build/gds/cdac_drv.gds")
    parser.add_argument("--output", default=OUTPUT)
    args = parser.parse_args()

    # take the array's outline and bottom-plate pins from the array as its own script draws it
    unit, bridge, _ = cdac_layout.read_sizes(cdac_layout.SCHEMATIC)
    array = cdac_layout.build(unit, bridge)
    array_box = array.bounding_box()
    labels = {label.text: label.origin[0] for label in array.labels}
    missing = [f"bot_p{bit}" for bit in BITS if f"bot_p{bit}" not in labels]
    if missing:
        sys.exit(f"the array has no pin labels {', '.join(missing)}")
    pins = {bit: labels[f"bot_p{bit}"] for bit in BITS}
    (x0, y0), (x1, y1) = array_box
    print(f"array {x0:.2f}..{x1:.2f} x {y0:.2f}..{y1:.2f} um, bot_p9 at x = {pins[9]:.2f}", flush=True)

    devices = generate_devices()
    cell = build(devices, array_box, pins)
    library = gdstk.Library("cdac_drv", unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    os.makedirs(os.path.dirname(os.path.abspath(args.output)), exist_ok=True)
    library.write_gds(args.output)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"wrote {args.output}: {x1 - x0:.2f} x {y1 - y0:.2f} um at y = {y0:.2f}..{y1:.2f}", flush=True)


if __name__ == "__main__":
    main()
