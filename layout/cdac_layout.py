#!/usr/bin/env python3
"""C-DAC array layout"""

import argparse
import math
import os
import re
import sys

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, "spice", "cdac.spice")
OUTPUT = os.path.join(ROOT, "build", "gds", "cdac.gds")

# sky130 GDS layers
MET1, VIA1, MET2, VIA2 = (68, 20), (68, 44), (69, 20), (69, 44)
MET3, VIA3, MET4, CAPM = (70, 20), (70, 44), (71, 20), (89, 44)
LABEL = {MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}
PIN = {MET2: (69, 16), MET3: (70, 16), MET4: (71, 16)}
GRID = 0.005

# Unit pitch. Neighbouring bottom plates of different nets need 1.34 um from a MIM to
# unrelated met3 (Magic) and 1.2 um between grown plates (KLayout capm.2b), and the x gap
# also holds the 0.45 um via tab of the next plate.
PITCH_X = 4.925
PITCH_Y = 4.125
CHANNEL_WIDENING = 2.6
PLATE_MARGIN = 0.14
TAB = 0.45
VIA = 0.2
VIA3_PITCH = 0.4
TOP_PATCH = 0.76
DUMMY_DROP = 0.8
STRAP = 0.3
BUS_RISE = 0.3
STUB_END = 0.2
SHIELD = 0.3
SHIELD_SPACE = 2.0
TRACK = 0.28
TRACK_Y = [0.05, 0.47, 0.89, 1.31, 1.73, 2.15, 2.57]
QUIET_TRACKS = [1, 5, 2, 4, 3, 0, 6]
TRUNK = 0.4
VIA1_SIZE = 0.15
DIVE_TRACK = 0.26
DIVE_PAD = 0.16
DIVE_MARGIN = 0.6
TRUNK_PITCH = 0.7
TRUNK_START = -1.4

# P half from row 7 (top) to row 0: MSB bits 9 to 4 common-centroid about the half's
# centre, LSB bits 3 to 0 in the 4 x 4 group at the centre, and the bridge (B) beside it.
# A dummy (D) keeps the bridge's bottom plate, which is the top node, away from every LSB
# bottom plate, because their sidewall coupling adds straight to the LSB weights. The
# units above and below the bridge are bit 8, which takes the rest of that coupling with
# the least error against the bits below it. The N half is the mirror image.
PLAN = [
    "9 9 9 9 9 9 9 9 9 9",
    "9 9 9 8 8 8 8 9 9 9",
    "6 7 8 3 3 3 3 8 7 6",
    "8 7 4 0 2 1 2 8 7 5",
    "5 7 8 2 1 2 D B 7 8",
    "6 7 8 3 3 3 3 8 7 6",
    "9 9 9 8 8 8 8 9 9 9",
    "9 9 9 9 9 9 9 9 9 9",
]
ROWS, COLUMNS = len(PLAN), len(PLAN[0].split())
BLOCK_ROWS, BLOCK_COLUMNS = range(2, 6), range(3, 7)
CHANNEL_COLUMN = 4


def column_x(grid_column):
    """Left edge of a column's MIMs; the gap that holds the LSB-side channel is wider."""
    return grid_column * PITCH_X + (CHANNEL_WIDENING if grid_column > CHANNEL_COLUMN + 1 else 0.0)


def snap(value):
    return math.floor(value / GRID + 0.5) * GRID


def read_sizes(path):
    """Unit and bridge W and L from the schematic, and the unit count of every bit."""
    unit = bridge = None
    counts = {}
    pattern = re.compile(r"^XC([PN])(\d)_\d+ \S+ \S+ sky130_fd_pr__cap_mim_m3_1 W=([\d.]+) L=([\d.]+)")
    with open(path) as handle:
        for line in handle:
            match = pattern.match(line)
            if match and match.group(1) == "P":
                bit = int(match.group(2))
                counts[bit] = counts.get(bit, 0) + 1
                unit = (float(match.group(3)), float(match.group(4)))
            match = re.match(r"^XCBP \S+ \S+ sky130_fd_pr__cap_mim_m3_1 W=([\d.]+) L=([\d.]+)", line)
            if match:
                bridge = (float(match.group(1)), float(match.group(2)))
    if unit is None or bridge is None:
        sys.exit(f"no unit or bridge MIM in {path}")
    return unit, bridge, counts


def check_plan(counts):
    cells = [[entry for entry in row.split()] for row in PLAN]
    found = {}
    for row in cells:
        for entry in row:
            found[entry] = found.get(entry, 0) + 1
    for bit, count in counts.items():
        if found.get(str(bit), 0) != count:
            sys.exit(f"plan has {found.get(str(bit), 0)} units of bit {bit}, the schematic {count}")
    if found.get("B") != 1:
        sys.exit("plan needs exactly one bridge")

    # check point symmetry of every bit with two or more units
    for row in range(ROWS):
        for column in range(COLUMNS):
            entry = cell_entry(row, column)
            image = cell_entry(ROWS - 1 - row, COLUMNS - 1 - column)
            if entry in "BD" or counts.get(int(entry), 0) < 2:
                continue
            if image != entry:
                sys.exit(f"bit {entry} at row {row} column {column} has no point image")


def cell_entry(row, column):
    return PLAN[ROWS - 1 - row].split()[column]


class Half:
    """Shapes of the P half; the N half is drawn as their mirror image."""

    def __init__(self, unit, bridge):
        self.unit_w, self.unit_l = unit
        self.shapes = []
        self.labels = []

    def rect(self, layer, x0, y0, x1, y1):
        self.shapes.append((layer, snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))

    def label(self, layer, x, y, text, box):
        self.labels.append((layer, snap(x), snap(y), text))
        self.rect(PIN[layer], *box)

    def origin(self, grid_row, grid_column):
        return column_x(grid_column), grid_row * PITCH_Y

    def centre(self, grid_row, grid_column, width=None):
        x, y = self.origin(grid_row, grid_column)
        return snap(x + (width or self.unit_w) / 2), snap(y + self.unit_l / 2)

    def mim(self, grid_row, grid_column, width=None, tab="left", dummy=False, stubs=True, drop=DUMMY_DROP):
        """One MIM: capm, its met3 bottom plate with a via tab (left, or a corner one for the
        bridge), and its met4 top plate."""
        width = width or self.unit_w
        x, y = self.origin(grid_row, grid_column)
        self.rect(CAPM, x, y, x + width, y + self.unit_l)
        left = x - PLATE_MARGIN - (TAB if tab == "left" else 0)
        right = x + width + PLATE_MARGIN
        self.rect(MET3, left, y - PLATE_MARGIN, right, y + self.unit_l + PLATE_MARGIN)
        if tab == "corner":
            self.rect(MET3, right - PLATE_MARGIN, y + self.unit_l + PLATE_MARGIN - TAB, right + TAB,
                      y + self.unit_l + PLATE_MARGIN)

        if dummy:
            self.tie_dummy(grid_row, grid_column, drop)
            return

        # Keep the met4 patch over the MIM small: Magic counts met4 over capm as coupling
        # to the bottom plate, which the MIM's own top plate would screen in silicon.
        centre_x, centre_y = self.centre(grid_row, grid_column, width)
        half_patch = TOP_PATCH / 2
        self.rect(MET4, centre_x - half_patch, centre_y - half_patch, centre_x + half_patch, centre_y + half_patch)
        for dx in (-VIA3_PITCH / 2, VIA3_PITCH / 2):
            for dy in (-VIA3_PITCH / 2, VIA3_PITCH / 2):
                self.rect(VIA3, centre_x + dx - VIA / 2, centre_y + dy - VIA / 2,
                          centre_x + dx + VIA / 2, centre_y + dy + VIA / 2)

        # Give every MSB unit the same vertical met4 stub across its plates, whether or not
        # a strap goes on, so that Magic adds the same coupling to every unit. Straps run
        # only up and down, across the row gaps, where no bottom-plate track lies.
        w = STRAP / 2
        if stubs and tab == "left":
            self.rect(MET4, centre_x - w, y - STUB_END, centre_x + w, y + self.unit_l + STUB_END)

    def tie_dummy(self, grid_row, grid_column, drop):
        """Short a dummy's top plate to its bottom plate through a via3 on the tab.

        The via into the top plate sits off the middle, clear of a strap or bus across it.
        """
        x, _ = self.origin(grid_row, grid_column)
        centre_x, centre_y = self.centre(grid_row, grid_column)
        low = centre_y - drop
        self.rect(VIA3, centre_x - VIA / 2, low - VIA / 2, centre_x + VIA / 2, low + VIA / 2)
        self.rect(VIA3, x - 0.37, low - VIA / 2, x - 0.17, low + VIA / 2)
        self.rect(MET4, x - 0.45, low - 0.165, centre_x + 0.165, low + 0.165)

    def tab_via(self, grid_row, grid_column, track):
        x, y = self.origin(grid_row, grid_column)
        centre_x, centre_y = x - PLATE_MARGIN - TAB / 2, y + TRACK_Y[track]
        self.rect(VIA2, centre_x - VIA / 2, centre_y - VIA / 2, centre_x + VIA / 2, centre_y + VIA / 2)
        return centre_x

    def strap_up(self, grid_row, grid_column):
        """met4 strap across the row gap from an MSB unit's stub to the one above."""
        _, y = self.origin(grid_row, grid_column)
        centre_x, _ = self.centre(grid_row, grid_column)
        self.rect(MET4, centre_x - STRAP / 2, y + self.unit_l + STUB_END, centre_x + STRAP / 2, y + PITCH_Y - STUB_END)

    def strap_between(self, first, second):
        """met4 strap from the centre of one LSB unit's top plate to another's."""
        first_x, first_y = self.centre(*first)
        second_x, second_y = self.centre(*second)
        self.rect(MET4, first_x - STRAP / 2, first_y - STRAP / 2, second_x + STRAP / 2, second_y + STRAP / 2)


def bottom_net(row, column):
    """Bottom-plate net of a plan cell, or None for the bridge."""
    entry = cell_entry(row, column)
    if entry == "B":
        return None
    if entry == "D":
        return "avss"
    return f"bot_p{entry}"


def top_net(row, column):
    entry = cell_entry(row, column)
    if entry == "D":
        return "avss"
    if entry == "B" or (row in BLOCK_ROWS and column in BLOCK_COLUMNS):
        return "lsb_p"
    return "top_p"


def find(entry):
    return next((row, column) for row in range(ROWS) for column in range(COLUMNS)
                if cell_entry(row, column) == entry)


def draw_half(unit, bridge):
    half = Half(unit, bridge)
    grid_rows = ROWS + 2
    top_edge = (grid_rows - 1) * PITCH_Y + half.unit_l + PLATE_MARGIN + 0.3
    bottom_edge = -PLATE_MARGIN - 0.3
    gap_y = PITCH_Y - half.unit_l

    # draw the dummy ring: left column and the P half of the bottom and top rows
    ring = [(grid_row, 0) for grid_row in range(grid_rows)]
    ring += [(grid_row, grid_column) for grid_row in (0, grid_rows - 1) for grid_column in range(1, COLUMNS + 1)]
    for grid_row, grid_column in ring:
        half.mim(grid_row, grid_column, dummy=True, drop=-DUMMY_DROP if grid_row == grid_rows - 1 else DUMMY_DROP)

    # join the ring's bottom plates into one met3 ring
    for grid_row in range(grid_rows - 1):
        x, y = half.origin(grid_row, 0)
        half.rect(MET3, x - PLATE_MARGIN - TAB, y + half.unit_l, x + half.unit_w + PLATE_MARGIN, y + PITCH_Y)
    for grid_row in (0, grid_rows - 1):
        for grid_column in range(COLUMNS):
            x, y = half.origin(grid_row, grid_column)
            next_x, _ = half.origin(grid_row, grid_column + 1)
            half.rect(MET3, x + half.unit_w, y - PLATE_MARGIN, next_x, y + half.unit_l + PLATE_MARGIN)

    # draw the array cells
    for row in range(ROWS):
        for column in range(COLUMNS):
            entry = cell_entry(row, column)
            if entry == "B":
                half.mim(row + 1, column + 1, width=bridge[0], tab="corner")
            else:
                half.mim(row + 1, column + 1, dummy=entry == "D", stubs=top_net(row, column) == "top_p")

    # Connect the MSB top plates up and down each column, and join the columns by a bus
    # over each dummy row, clear of every bottom-plate track.
    axis = (column_x(COLUMNS) + half.unit_w + column_x(COLUMNS) + PITCH_X) / 2
    w = STRAP / 2
    for row in range(ROWS):
        for column in range(COLUMNS):
            if top_net(row, column) != "top_p":
                continue
            centre_x, centre_y = half.centre(row + 1, column + 1)
            if row + 1 < ROWS and top_net(row + 1, column) == "top_p":
                half.strap_up(row + 1, column + 1)
            if row == 0:
                half.rect(MET4, centre_x - w, BUS_RISE + half.unit_l / 2, centre_x + w, centre_y)
            if row == ROWS - 1:
                half.rect(MET4, centre_x - w, centre_y, centre_x + w,
                          (ROWS + 1) * PITCH_Y + half.unit_l / 2 - BUS_RISE)
    first_x, _ = half.centre(1, 1)
    bottom_bus = snap(half.unit_l / 2 + BUS_RISE)
    top_bus = snap((ROWS + 1) * PITCH_Y + half.unit_l / 2 - BUS_RISE)
    half.rect(MET4, first_x - w, bottom_bus - w, axis - SHIELD / 2, bottom_bus + w)

    # Connect the LSB group's top plates as a comb, up each column and along the top row
    # where the channel starts, with no more strap than that because every strap adds to the
    # LSB-side node's parasitic. A column broken by the dummy joins along its bottom row.
    for row in BLOCK_ROWS:
        for column in BLOCK_COLUMNS:
            if top_net(row, column) != "lsb_p":
                continue
            cell = (row + 1, column + 1)
            if row + 1 in BLOCK_ROWS and top_net(row + 1, column) == "lsb_p":
                half.strap_between(cell, (row + 2, column + 1))
            elif row + 1 in BLOCK_ROWS and column - 1 in BLOCK_COLUMNS:
                half.strap_between((row + 1, column), cell)
            if row == max(BLOCK_ROWS) and column + 1 in BLOCK_COLUMNS:
                half.strap_between(cell, (row + 1, column + 2))

    # join the bridge's top plate to the group across the dummy
    bridge_row, bridge_column = find("B")
    x, y = half.origin(bridge_row + 1, bridge_column + 1)
    middle = snap(y + half.unit_l / 2)
    group_x, _ = half.origin(bridge_row + 1, bridge_column - 1)
    half.rect(MET4, group_x + half.unit_w / 2, middle - STRAP / 2, x + bridge[0] / 2, middle + STRAP / 2)

    # Tie the bridge's bottom plate from a via tab at its top right corner, up into the row
    # gap and along it to the stub of the MSB unit above. The tie crosses no bottom-plate
    # track, and the top-node metal stays at least 1.5 um from the bridge's top plate.
    via_x = x + bridge[0] + PLATE_MARGIN + 0.1
    via_y = y + half.unit_l + PLATE_MARGIN - TAB + 0.1
    half.rect(VIA3, via_x, via_y, via_x + VIA, via_y + VIA)
    above_x, _ = half.centre(bridge_row + 2, bridge_column + 1)
    row_gap = y + half.unit_l + (PITCH_Y - half.unit_l) / 2
    half.rect(MET4, via_x - 0.08, via_y - 0.08, via_x + VIA + 0.08, row_gap + STRAP / 2)
    half.rect(MET4, above_x - STRAP / 2, row_gap - STRAP / 2, via_x + VIA + 0.08, row_gap + STRAP / 2)
    half.rect(MET4, above_x - STRAP / 2, row_gap - STRAP / 2, above_x + STRAP / 2, y + PITCH_Y - STUB_END)

    # shield the LSB group with an avss ring on met4, open for the strap to the bridge and
    # for the channel
    def gap_right(column):
        return (column_x(column + 1) + half.unit_w + STUB_END + column_x(column + 2) - PLATE_MARGIN - TAB) / 2

    def gap_above(row):
        return (row + 1) * PITCH_Y + half.unit_l + gap_y / 2

    left, right = gap_right(min(BLOCK_COLUMNS) - 1), gap_right(max(BLOCK_COLUMNS))
    bottom, top = gap_above(min(BLOCK_ROWS) - 1), gap_above(max(BLOCK_ROWS))
    channel = gap_right(CHANNEL_COLUMN)
    inner = SHIELD / 2 + SHIELD_SPACE
    outer = inner + SHIELD
    w = SHIELD / 2
    half.rect(MET4, left - w, bottom - w, right + w, bottom + w)
    half.rect(MET4, left - w, bottom - w, left + w, top + w)
    half.rect(MET4, right - w, bottom - w, right + w, middle - STRAP / 2 - 0.5)
    half.rect(MET4, right - w, middle + STRAP / 2 + 0.5, right + w, top + w)
    half.rect(MET4, left - w, top - w, channel - inner, top + w)
    half.rect(MET4, channel + inner, top - w, right + w, top + w)
    ring_top = top

    # run the LSB-side node out between two avss shields
    lsb_y = (max(BLOCK_ROWS) + 1) * PITCH_Y + half.unit_l / 2 - STRAP / 2
    half.rect(MET4, channel - SHIELD / 2, lsb_y, channel + SHIELD / 2, top_edge)
    half.rect(MET4, channel - outer, ring_top - w, channel - inner, top_edge)
    half.rect(MET4, channel + inner, ring_top - w, channel + outer, top_edge)
    half.label(MET4, channel, top_edge - 0.2, "lsb_p",
               (channel - SHIELD / 2, top_edge - 0.4, channel + SHIELD / 2, top_edge))

    # tie the shields to the top row of dummies
    x, y = half.origin(grid_rows - 1, CHANNEL_COLUMN + 1)
    low, high = y + half.unit_l / 2 + DUMMY_DROP - 0.2, y + half.unit_l / 2 + DUMMY_DROP + 0.2
    half.rect(MET4, x + half.unit_w / 2, low, channel - inner, high)
    half.rect(MET4, channel + inner, low, column_x(CHANNEL_COLUMN + 2) + half.unit_w / 2, high)

    # finish the top bus either side of the channel
    half.rect(MET4, first_x - w, top_bus - w, channel - outer - SHIELD, top_bus + w)
    half.rect(MET4, channel + outer + SHIELD, top_bus - w, axis - SHIELD / 2, top_bus + w)

    # run the top node out at the bottom
    half.rect(MET4, channel - STRAP / 2, bottom_edge, channel + STRAP / 2, bottom_bus + w)
    half.label(MET4, channel, bottom_edge + 0.2, "top_p",
               (channel - STRAP / 2, bottom_edge, channel + STRAP / 2, bottom_edge + 0.4))

    # route the bottom plates: a met2 track per net and row, a met3 trunk per net
    trunks = {f"bot_p{bit}": TRUNK_START - TRUNK / 2 - TRUNK_PITCH * index
              for index, bit in enumerate(range(9, -1, -1))}
    trunk_low = {}
    bridge_x, _ = half.origin(bridge_row + 1, bridge_column + 1)
    dive_left = bridge_x - PLATE_MARGIN - DIVE_MARGIN
    dive_right = bridge_x + bridge[0] + PLATE_MARGIN + TAB + DIVE_MARGIN
    for row in range(ROWS):
        nets = []
        for column in range(COLUMNS):
            net = bottom_net(row, column)
            if net and net not in nets:
                nets.append(net)
        # Give the quietest tracks to the nets that matter most. The outer two tracks lie
        # next to the top-plate straps that cross the edge of the plates, and the middle one
        # under the straps along the row, so avss takes an outer one and the LSB nets and
        # small bits go first.
        signal = sorted((net for net in nets if net != "avss"), key=lambda net: (int(net[-1]) > 3, int(net[-1])))
        if len(nets) > len(TRACK_Y):
            sys.exit(f"row {row} has {len(nets)} bottom-plate nets, more than {len(TRACK_Y)} tracks")
        assignment = list(zip(signal, QUIET_TRACKS))
        if "avss" in nets:
            free = [track for track in (0, 6) if track not in dict(assignment).values()]
            assignment.append(("avss", free[0]))
        for net, track in assignment:
            ends = [half.tab_via(row + 1, column + 1, track) for column in range(COLUMNS)
                    if bottom_net(row, column) == net]
            _, y = half.origin(row + 1, 0)
            track_y = y + TRACK_Y[track]
            if net == "avss":
                start = half.tab_via(row + 1, 0, track)
            else:
                start = trunks[net]
                half.rect(VIA2, start - VIA / 2, track_y - VIA / 2, start + VIA / 2, track_y + VIA / 2)
                trunk_low[net] = min(trunk_low.get(net, track_y), track_y)
            end = max(ends) + 0.2
            if row == bridge_row and net == "avss":
                end = max(end, dive_right - DIVE_MARGIN)
            if row == bridge_row and net != "avss" and end > dive_right:
                half.rect(MET2, start - 0.2, track_y - TRACK / 2, dive_left + DIVE_PAD, track_y + TRACK / 2)
                half.rect(MET1, dive_left - DIVE_PAD, track_y - DIVE_TRACK / 2, dive_right + DIVE_PAD,
                          track_y + DIVE_TRACK / 2)
                for via_x in (dive_left, dive_right):
                    half.rect(VIA1, via_x - VIA1_SIZE / 2, track_y - VIA1_SIZE / 2, via_x + VIA1_SIZE / 2,
                              track_y + VIA1_SIZE / 2)
                half.rect(MET2, dive_right - DIVE_PAD, track_y - TRACK / 2, end, track_y + TRACK / 2)
            else:
                half.rect(MET2, start - 0.2, track_y - TRACK / 2, end, track_y + TRACK / 2)

    # Screen the tracks that pass under the bridge, whose bottom plate is the top node: they
    # drop to met1 there, under an avss met2 plate joined to the row's avss track.
    _, y = half.origin(bridge_row + 1, 0)
    half.rect(MET2, dive_left + DIVE_MARGIN, y + TRACK_Y[0] - TRACK / 2, dive_right - DIVE_MARGIN,
              y + TRACK_Y[-1] + TRACK / 2)

    for net, centre in trunks.items():
        half.rect(MET3, centre - TRUNK / 2, trunk_low[net] - 0.2, centre + TRUNK / 2, top_edge)
        half.label(MET3, centre, top_edge - 0.2, net,
                   (centre - TRUNK / 2, top_edge - 0.4, centre + TRUNK / 2, top_edge))

    # label the dummy ring
    half.label(MET3, -PLATE_MARGIN - TAB / 2, half.unit_l / 2, "avss",
               (-PLATE_MARGIN - TAB, half.unit_l / 2 - 0.2, -PLATE_MARGIN, half.unit_l / 2 + 0.2))
    return half


def build(unit, bridge):
    half = draw_half(unit, bridge)
    axis2 = snap(2 * column_x(COLUMNS) + PITCH_X + unit[0])
    cell = gdstk.Cell("cdac")

    # draw the P half and its mirror image as the N half
    for layer, x0, y0, x1, y1 in half.shapes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
        cell.add(gdstk.rectangle((snap(axis2 - x1), y0), (snap(axis2 - x0), y1), layer=layer[0], datatype=layer[1]))
    for layer, x, y, text in half.labels:
        mirrored = text.replace("_p", "_n")
        cell.add(gdstk.Label(text, (x, y), layer=LABEL[layer][0], texttype=LABEL[layer][1]))
        if mirrored != text:
            cell.add(gdstk.Label(mirrored, (snap(axis2 - x), y), layer=LABEL[layer][0], texttype=LABEL[layer][1]))

    # join the two halves' ring rows across the axis
    for grid_row in (0, ROWS + 1):
        y = grid_row * PITCH_Y
        cell.add(gdstk.rectangle((snap(column_x(COLUMNS) + unit[0]), snap(y - PLATE_MARGIN)),
                                 (snap(axis2 - column_x(COLUMNS) - unit[0]), snap(y + unit[1] + PLATE_MARGIN)),
                                 layer=MET3[0], datatype=MET3[1]))
    return cell


def main():
    parser = argparse.ArgumentParser(description="draw the C-DAC array as build/gds/cdac.gds")
    parser.add_argument("--output", default=OUTPUT)
    args = parser.parse_args()

    unit, bridge, counts = read_sizes(SCHEMATIC)
    print(f"unit {unit[0]} x {unit[1]} um, bridge {bridge[0]} x {bridge[1]} um", flush=True)
    check_plan(counts)
    cell = build(unit, bridge)
    library = gdstk.Library("cdac", unit=1e-6, precision=1e-9)
    library.add(cell)
    os.makedirs(os.path.dirname(os.path.abspath(args.output)), exist_ok=True)
    library.write_gds(args.output)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"wrote {args.output}: {x1 - x0:.2f} x {y1 - y0:.2f} um", flush=True)


if __name__ == "__main__":
    main()
