#!/usr/bin/env python3
"""Draws the timer's core (kusnap_dac, kusnap_refmirror, kusnap_schmitt) on SKY130 with klayout.db.

Each block goes to build/layout/CELL.gds, and with --plots a picture of it to layout_CELL.png.
"""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "ip"))

from kusnap_dac import GROUPS, SWITCH, UNIT  # noqa: E402  the dac's netlist generator sets its groups and sizes

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
}
LABEL = {"met1": ((68, 5), (68, 16)), "met2": ((69, 5), (69, 16))}

# rules, um
GRID = 0.005
SD = 0.29             # source or drain stripe: cut, and its spacing to the gate on each side
ENDCAP = 0.13         # poly past diffusion
DIFF_SPACE = 0.27
IMPLANT = 0.125       # nsdm and psdm around diffusion
WELL = 0.18           # nwell around p diffusion and n tap
WELL_TO_NDIFF = 0.34
LVTN = 0.18
CUTS = {
    # cut, size, spacing, (lower side, lower end), (upper side, upper end)
    "licon": ("licon", 0.17, 0.17, (0.04, 0.06), (0.0, 0.08), "li"),
    "mcon": ("mcon", 0.17, 0.19, (0.0, 0.0), (0.03, 0.06), "met1"),
    "via": ("via", 0.15, 0.17, (0.055, 0.085), (0.055, 0.085), "met2"),
}
MET1_AREA = 0.083


def snap(value):
    return round(value / GRID) * GRID


class Block:
    """One flat cell, drawn in um, merged layer by layer when written."""

    def __init__(self, name):
        self.name = name
        self.shapes = {layer: db.Region() for layer in LAYERS}
        self.labels = []

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.shapes[layer].insert(db.Box(round(x1 * 1000), round(y1 * 1000), round(x2 * 1000), round(y2 * 1000)))
        return (x1, y1, x2, y2)

    def label(self, net, x, y, layer="met1"):
        self.labels.append((net, snap(x), snap(y), layer))

    def cuts(self, kind, x1, y1, x2, y2):
        """Cuts of one kind in a rectangle that already holds the lower layer's enclosure, and the
        upper layer over them. Returns the upper layer's rectangle."""
        layer, size, space, _, (side, end), upper = CUTS[kind]
        pitch = size + space
        horizontal = (x2 - x1) >= (y2 - y1)
        along = (x1, x2) if horizontal else (y1, y2)
        across = (y1, y2) if horizontal else (x1, x2)
        count = max(1, int((along[1] - along[0] - size) / pitch + 1e-6) + 1)
        start = snap((along[0] + along[1] - (count - 1) * pitch - size) / 2)
        middle = snap((across[0] + across[1] - size) / 2)
        for index in range(count):
            a = snap(start + index * pitch)
            if horizontal:
                self.box(layer, a, middle, a + size, middle + size)
            else:
                self.box(layer, middle, a, middle + size, a + size)
        first, last = start, snap(start + (count - 1) * pitch + size)
        if horizontal:
            rect = [first - end, middle - side, last + end, middle + size + side]
        else:
            rect = [middle - side, first - end, middle + size + side, last + end]
        if upper == "met1":
            rect = self._area(rect, horizontal)
        return self.box(upper, *rect)

    @staticmethod
    def _area(rect, horizontal):
        x1, y1, x2, y2 = rect
        short = (y2 - y1) if horizontal else (x2 - x1)
        long_needed = MET1_AREA / short + 0.01
        if horizontal and x2 - x1 < long_needed:
            grow = (long_needed - (x2 - x1)) / 2
            return [x1 - grow, y1, x2 + grow, y2]
        if not horizontal and y2 - y1 < long_needed:
            grow = (long_needed - (y2 - y1)) / 2
            return [x1, y1 - grow, x2, y2 + grow]
        return rect

    def stack(self, x1, y1, x2, y2, top="met1"):
        """licon, li, mcon and met1 (and via, met2) over a contact region on diffusion or tap."""
        rect = self.cuts("licon", x1, y1, x2, y2)
        if top == "li":
            return rect
        rect = self.cuts("mcon", *self._inner(rect, "mcon"))
        if top == "met2":
            rect = self.cuts("via", *self._inner(rect, "via"))
        return rect

    def via(self, x, y, cut="via"):
        """One cut centred at x, y with its lower and upper layers."""
        layer, size, _, (side, end), _, upper = CUTS[cut]
        half = size / 2
        if cut == "via":
            self.box("met1", x - half - side, y - half - end, x + half + side, y + half + end)
        else:
            self.box("li", x - half, y - half - 0.08, x + half, y + half + 0.08)
        return self.cuts(cut, x - half, y - half, x + half, y + half)

    @staticmethod
    def _inner(rect, cut):
        x1, y1, x2, y2 = rect
        side, end = CUTS[cut][3]
        if (x2 - x1) >= (y2 - y1):
            return (x1 + end, y1 + side, x2 - end, y2 - side)
        return (x1 + side, y1 + end, x2 - side, y2 - end)

    def write(self, path):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(self.name)
        self._derived()
        for name, region in self.shapes.items():
            index = layout.layer(*LAYERS[name])
            cell.shapes(index).insert(region.merged())
        for net, x, y, layer in self.labels:
            text, pin = LABEL[layer]
            point = db.Point(round(x * 1000), round(y * 1000))
            cell.shapes(layout.layer(*text)).insert(db.Text(net, db.Trans(point)))
            cell.shapes(layout.layer(*pin)).insert(db.Box(point.x - 70, point.y - 70, point.x + 70, point.y + 70))
        path.parent.mkdir(parents=True, exist_ok=True)
        layout.write(str(path))
        return layout, cell

    def _derived(self):
        """Implants, wells and the lvt marker follow the diffusion and taps already drawn."""
        grow = lambda region, by: region.sized(round(by * 1000))
        close = lambda region, by: region.sized(round(by * 1000)).sized(-round(by * 1000))
        well = self.shapes["nwell"]
        pdiff = self.shapes["diff"] & well
        ndiff = self.shapes["diff"] - well
        ntap = self.shapes["tap"] & well
        ptap = self.shapes["tap"] - well
        n_implant = close(grow(ndiff + ntap, IMPLANT), 0.19)
        p_implant = close(grow(pdiff + ptap, IMPLANT), 0.19)
        self.shapes["nsdm"] += n_implant - grow(pdiff + ptap, IMPLANT)
        self.shapes["psdm"] += p_implant - grow(ndiff + ntap, IMPLANT)
        gates = self.shapes["poly"] & self.shapes["diff"]
        if not gates.is_empty():
            self.shapes["lvtn"] += close(grow(gates, LVTN), 0.5)


class Mos:
    """A fingered transistor: diffusion from (x, y) up by w, gates along x.

    Stripes are numbered from the left; stripe i lies between gate i-1 and gate i."""

    def __init__(self, block, x, y, kind, w, l, fingers=1):
        self.block, self.x, self.y, self.kind, self.w, self.l, self.fingers = block, x, y, kind, w, l, fingers
        self.width = fingers * l + (fingers + 1) * SD
        block.box("diff", x, y, x + self.width, y + w)
        for index in range(fingers):
            gx = self.gate_x(index)
            block.box("poly", gx, y - ENDCAP, gx + l, y + w + ENDCAP)

    def gate_x(self, index):
        return self.x + SD + index * (self.l + SD)

    def stripe_x(self, index):
        """Centre of stripe index."""
        return self.x + index * (self.l + SD) + SD / 2

    def contact(self, index, top="met1"):
        cx = self.stripe_x(index)
        return self.block.stack(cx - 0.085, self.y + 0.06, cx + 0.085, self.y + self.w - 0.06, top)

    def gate_bar(self, side="top", gap=0.3, reach=(0.0, 0.0)):
        """A poly bar joining every gate, with its contacts on li. Returns the li rectangle."""
        x1 = self.gate_x(0) - reach[0]
        x2 = self.gate_x(self.fingers - 1) + self.l + reach[1]
        if side == "top":
            y1 = self.y + self.w + gap
        else:
            y1 = self.y - gap - 0.37
        y2 = y1 + 0.37
        b = self.block
        b.box("poly", x1, y1, x2, y2)
        for index in range(self.fingers):
            gx = self.gate_x(index)
            if side == "top":
                b.box("poly", gx, self.y + self.w, gx + self.l, y1)
            else:
                b.box("poly", gx, y2, gx + self.l, self.y)
        b.box("npc", x1 - 0.05, y1 - 0.05, x2 + 0.05, y2 + 0.05)
        return b.cuts("licon", x1 + 0.05, y1 + 0.1, x2 - 0.05, y2 - 0.1)


def tap_row(block, x1, y1, x2, top="met1", height=0.34):
    """A tap strip of the given height from (x1, y1) to x2 with its contacts."""
    block.box("tap", x1, y1, x2, y1 + height)
    return block.stack(x1 + 0.12, y1 + min(0.085, (height - 0.17) / 2), x2 - 0.12,
                       y1 + height - min(0.085, (height - 0.17) / 2), top)


def wire(block, layer, points, width=0.23):
    """Straight segments of metal through the given points."""
    half = width / 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        block.box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def centre(rect):
    return ((rect[0] + rect[2]) / 2, (rect[1] + rect[3]) / 2)


def draw_schmitt():
    b = Block("kusnap_schmitt")

    # nfets side by side on one baseline
    m6 = Mos(b, 0, 0, "n", 24, 0.5, fingers=8)
    m2 = Mos(b, m6.width + 1.2, 0, "n", 6, 0.5, fingers=4)
    m3 = Mos(b, m2.x + m2.width + 1.6, 0, "n", 1.5, 0.5)
    m6s = [m6.contact(i) for i in range(9)]
    m2s = [m2.contact(i) for i in range(5)]
    m3s = [m3.contact(i) for i in range(2)]
    right = m3.x + m3.width + 1.2

    # vss: taps below the row and above m6, joined by m6's source stripes
    bottom = tap_row(b, -0.6, -1.0, right)
    top = tap_row(b, -0.6, m6.w + 1.0, m6.width + 0.6)
    for index in range(0, 9, 2):
        b.box("met1", m6s[index][0], bottom[1], m6s[index][2], top[3])
    b.box("met1", m3s[0][0], bottom[1], m3s[0][2], m3s[0][3])

    # n: m6 drains on its own gate, m2 sources and m3 drain on one met2 bar
    gate6 = m6.gate_bar("top", gap=0.3)
    for index in range(1, 9, 2):
        x = m6.stripe_x(index)
        b.box("met1", m6s[index][0], m6s[index][1], m6s[index][2], gate6[3])
        b.via(x, centre(gate6)[1], "mcon")
    bar = 3.0
    for index in range(1, 9, 2):
        b.via(m6.stripe_x(index), bar)
    for index in range(0, 5, 2):
        b.via(m2.stripe_x(index), bar)
    b.box("met1", m3s[1][0], m3s[1][1], m3s[1][2], bar + 0.2)
    b.via(m3.stripe_x(1), bar)
    wire(b, "met2", [(m6.stripe_x(1), bar), (m3.stripe_x(1), bar)], width=0.32)

    # out: m2 drains joined above its gate
    out_y = m2.y + m2.w + 0.3 + 0.37 + 0.5
    for index in (1, 3):
        b.box("met1", m2s[index][0], m2s[index][1], m2s[index][2], out_y + 0.115)
    wire(b, "met1", [(m2.stripe_x(1), out_y), (m2.stripe_x(3), out_y)])

    # in leaves its gate bar at the left end, fb at the right
    gate2 = m2.gate_bar("top", gap=0.3, reach=(0.9, 0.0))
    in_x = gate2[0] + 0.2
    b.via(in_x, centre(gate2)[1], "mcon")
    gate3 = m3.gate_bar("top", gap=0.3, reach=(0.0, 0.8))
    fb_x = gate3[2] - 0.2
    b.via(fb_x, centre(gate3)[1], "mcon")

    # pfets in one well over m2 and m3: m1 beside m5, then m4
    py = out_y + 2.0
    m1 = Mos(b, m2.stripe_x(1) - SD / 2, py, "p", 3, 0.35)
    m5 = Mos(b, m1.x + m1.width + 0.6, py, "p", 4, 0.35)
    m4 = Mos(b, m5.x + m5.width + 0.6, py, "p", 0.42, 0.7)
    m1s = [m1.contact(i) for i in range(2)]
    m5s = [m5.contact(i) for i in range(2)]
    m4s = [m4.contact(i) for i in range(2)]
    well_right = max(m4.x + m4.width, fb_x + 0.5) + 0.6
    ntap_y = py + m5.w + 0.8
    ntap = tap_row(b, m1.x - 0.4, ntap_y, well_right - 0.3)
    b.box("nwell", m1.x - 0.4 - WELL, py - 1.1, well_right - 0.3 + WELL, ntap_y + 0.34 + WELL)

    # out up to m1's drain
    b.box("met1", m1s[0][0], out_y - 0.115, m1s[0][2], m1s[0][3])

    # in: m1's gate to m2's
    gate1 = m1.gate_bar("bottom", gap=0.3, reach=(m1.gate_x(0) - in_x + 0.2, 0.0))
    b.via(in_x, centre(gate1)[1], "mcon")
    wire(b, "met1", [(in_x, centre(gate2)[1]), (in_x, centre(gate1)[1])])

    # fb: m4's gate to m3's
    gate4 = m4.gate_bar("bottom", gap=0.3, reach=(0.0, fb_x - (m4.gate_x(0) + m4.l) + 0.2))
    b.via(fb_x, centre(gate4)[1], "mcon")
    wire(b, "met1", [(fb_x, centre(gate3)[1]), (fb_x, centre(gate4)[1])])

    # p: m5's diode, m1's source and m4's drain on met2
    gate5 = m5.gate_bar("bottom", gap=0.3, reach=(0.4, 0.0))
    b.box("met1", m5s[0][0], gate5[1], m5s[0][2], m5s[0][3])
    b.via(m5.stripe_x(0), centre(gate5)[1], "mcon")
    p_y = py + 1.5
    for mos, index in ((m1, 1), (m5, 0), (m4, 1)):
        b.via(mos.stripe_x(index), p_y)
    b.box("met1", m4s[1][0], m4s[1][1], m4s[1][2], p_y + 0.2)
    wire(b, "met2", [(m1.stripe_x(1), p_y), (m4.stripe_x(1), p_y)], width=0.32)

    # vdd: sources up to the well tap
    for rect in (m5s[1], m4s[0]):
        b.box("met1", rect[0], rect[1], rect[2], ntap[3])

    b.label("vdd", *centre(ntap))
    b.label("vss", *centre(bottom))
    b.label("in", in_x, (centre(gate1)[1] + centre(gate2)[1]) / 2)
    b.label("out", (m2.stripe_x(1) + m2.stripe_x(3)) / 2, out_y)
    b.label("fb", fb_x, (centre(gate3)[1] + centre(gate4)[1]) / 2)
    return b



# unit array, um
UNIT_W, UNIT_L = UNIT["w"], UNIT["l"]
COLUMNS, ROWS = 5, 23              # unit grid, without the dummy ring
PITCH_X, PITCH_Y = 15.0, 2.8
UNIT_TAP_W = 0.34
UNIT_TAP_GAP = 0.27
BUS_FIRST, BUS_PITCH, BUS_W = 0.45, 0.46, 0.32
UNIT_LENGTH = UNIT_L + 2 * SD      # diffusion along x
SWITCH_START, SWITCH_GAP = 11.0, 1.0
SWITCH_FINGER_W = 2.0              # narrower where a group's whole switch is narrower
SPINE = -11.0                      # left edge of the vss spine


def place_units():
    """Grid cell (column, row) -> group name or None for a spare. b0 takes the centre cell and
    every other group takes point-symmetric pairs, dealt out by radius so that no group clumps."""
    centre = (COLUMNS // 2, ROWS // 2)
    mirror = lambda cell: (2 * centre[0] - cell[0], 2 * centre[1] - cell[1])
    offset = lambda cell: ((cell[0] - centre[0]) * PITCH_X, (cell[1] - centre[1]) * PITCH_Y)
    placement = {centre: "b0"}

    # spares at the ends of the outer columns, so every column keeps one unbroken gate on in
    for column in range(COLUMNS):
        if column != centre[0]:
            placement[(column, 0)] = placement[mirror((column, 0))] = None

    pairs = []
    for column in range(COLUMNS):
        for row in range(ROWS):
            cell = (column, row)
            if cell not in placement and cell < mirror(cell):
                pairs.append((cell, mirror(cell)))
    pairs.sort(key=lambda pair: (round(math.hypot(*offset(pair[0])), 3), math.atan2(*reversed(offset(pair[0])))))
    wanted = {name: count // 2 for name, count, _ in GROUPS if count > 1}
    assert len(pairs) == sum(wanted.values())
    dealt = {name: 0 for name in wanted}
    for index, (cell, twin) in enumerate(pairs):
        name = max(wanted, key=lambda g: (wanted[g] * (index + 1) / len(pairs) - dealt[g], wanted[g]))
        dealt[name] += 1
        placement[cell] = placement[twin] = name
    return placement


def array_report(placement):
    centre = ((COLUMNS - 1) / 2, (ROWS - 1) / 2)
    lines = []
    for name, count, _ in GROUPS:
        cells = [cell for cell, group in placement.items() if group == name]
        assert len(cells) == count, (name, len(cells))
        dx = sum((c - centre[0]) * PITCH_X for c, _ in cells) / count
        dy = sum((r - centre[1]) * PITCH_Y for _, r in cells) / count
        spread = sum(math.hypot((c - centre[0]) * PITCH_X, (r - centre[1]) * PITCH_Y) for c, r in cells) / count
        lines.append(f"{name:5s} {count:3d} units  centroid - centre ({dx:+.3f}, {dy:+.3f}) um  mean radius {spread:5.1f} um")
    return lines


def column_x(column):
    """Left edge of the diffusion in array column (dummy ring included)."""
    return column * PITCH_X


def row_y(row):
    return row * PITCH_Y


def bus_x(column, slot):
    return column_x(column) + UNIT_LENGTH + BUS_FIRST + slot * BUS_PITCH


def tap_strip(block, x1, y1, x2, y2):
    """A p or n tap of any shape, contacted along its long side up to met1."""
    block.box("tap", x1, y1, x2, y2)
    if x2 - x1 >= y2 - y1:
        middle = (y1 + y2) / 2
        return block.stack(x1 + 0.12, middle - 0.085, x2 - 0.12, middle + 0.085)
    middle = (x1 + x2) / 2
    return block.stack(middle - 0.085, y1 + 0.12, middle + 0.085, y2 - 0.12)


def mcon_strip(block, x1, y1, x2, y2):
    """mcon cuts joining li and met1 where both already cover the rectangle."""
    return block.cuts("mcon", x1, y1, x2, y2)


def poly_contact(block, x1, x2, y):
    """A row of poly contacts centred on y, from x1 to x2, up to met1."""
    block.box("npc", x1 - 0.15, y - 0.185, x2 + 0.15, y + 0.185)
    li = block.cuts("licon", x1, y - 0.085, x2, y + 0.085)
    return mcon_strip(block, li[0] + 0.1, li[1], li[2] - 0.1, li[3])


def draw_dac():
    b = Block("kusnap_dac")
    placement = place_units()
    slots = {name: index for index, (name, _, _) in enumerate(GROUPS)}
    all_columns, all_rows = COLUMNS + 2, ROWS + 2
    top = row_y(all_rows - 1) + UNIT_W
    vss_bottom = (-0.8, 0.0)
    in_rail_y = (-1.6, -1.2)
    joiner_top = -2.2
    switch_y = -9.0
    y_bias = -29.3

    # unit array with its dummy ring
    bus_span = {}
    in_lines = []
    for column in range(all_columns):
        x0 = column_x(column)
        gate = (x0 + SD, x0 + SD + UNIT_L)
        groups = [None] * all_rows
        if column not in (0, all_columns - 1):
            groups[1:-1] = [placement[(column - 1, row)] for row in range(ROWS)]
        for row in range(all_rows):
            y0 = row_y(row)
            unit = Mos(b, x0, y0, "nfet", UNIT_W, UNIT_L)
            unit.contact(0)
            unit.contact(1)
            middle = y0 + UNIT_W / 2
            drain = unit.stripe_x(1)
            group = groups[row]
            if group is None:
                # dummy drain to the vss strip of the next column
                b.box("met1", drain - 0.115, middle - 0.16, column_x(column + 1) - UNIT_TAP_GAP - UNIT_TAP_W / 2, middle + 0.16)
                continue
            x = bus_x(column, slots[group])
            b.box("met1", drain - 0.115, middle - 0.16, x, middle + 0.16)
            b.via(x, middle)
            low, high = bus_span.get((column, group), (middle, middle))
            bus_span[(column, group)] = (min(low, middle), max(high, middle))

        # dummies keep their own gates on vss, the units one gate on in
        used = [row for row in range(all_rows) if groups[row] is not None]
        if not used:
            b.box("poly", gate[0], -0.67, gate[1], top + 0.67)
        else:
            first, last = used[0], used[-1]
            b.box("poly", gate[0], -0.67, gate[1], row_y(first - 1) + UNIT_W + 0.13)
            b.box("poly", gate[0], row_y(first) - 0.13, gate[1], row_y(last) + UNIT_W + 0.13)
            b.box("poly", gate[0], row_y(last + 1) - 0.13, gate[1], top + 0.67)
            gap = row_y(all_rows // 2) + UNIT_W + (PITCH_Y - UNIT_W) / 2
            centre = (gate[0] + gate[1]) / 2
            poly_contact(b, centre - 1.0, centre + 1.0, gap)
            b.via(centre, gap)
            in_lines.append(centre)
            b.box("met2", centre - BUS_W / 2, in_rail_y[0], centre + BUS_W / 2, gap + 0.16)
            b.via(centre, sum(in_rail_y) / 2)
        poly_contact(b, gate[0] + 0.1, gate[1] - 0.1, -0.485)
        poly_contact(b, gate[0] + 0.1, gate[1] - 0.1, top + 0.485)

    # p-tap stripes with the vss strips over them and the sources
    for column in range(all_columns + 1):
        x0 = column_x(column)
        tx = x0 - UNIT_TAP_GAP - UNIT_TAP_W
        tap_strip(b, tx, 0, tx + UNIT_TAP_W, top)
        right = x0 + SD - 0.03 if column < all_columns else tx + UNIT_TAP_W - 0.055
        b.box("met1", tx + 0.055, vss_bottom[0], right, top + 0.3)
    left, right = -UNIT_TAP_GAP - UNIT_TAP_W, column_x(all_columns) - UNIT_TAP_GAP
    rail = b.box("met1", left, top + 0.2, right, top + 0.8)
    b.box("met1", SPINE, vss_bottom[0], right, vss_bottom[1])
    b.label("vss", (rail[0] + rail[2]) / 2, (rail[1] + rail[3]) / 2)

    # input diode in two halves of 10 fingers, either side of the array and level with its centre
    array_middle = row_y(all_rows // 2) + UNIT_W / 2
    half_width = 10 * 0.25 + 11 * SD
    array_centre = column_x(all_columns // 2) + SD + UNIT_L / 2
    right_half = right + 0.6
    left_half = 2 * array_centre - (right_half + half_width / 2) - half_width / 2
    diode_centres = []
    for x, vss_x in ((left_half, left + 0.2), (right_half, right - 0.2)):
        diode = Mos(b, x, array_middle - 4.25, "nfet", 8.5, 0.25, fingers=10)
        diode_li = diode.gate_bar(side="bottom")
        diode_tap = tap_strip(b, diode.x, diode.y + 8.8, diode.x + diode.width, diode.y + 9.14)
        bar = b.box("met1", diode.x, diode_li[1] - 0.1, diode.x + diode.width, diode_li[3] + 0.1)
        for index in range(diode.fingers + 1):
            contact = diode.contact(index)
            cx = diode.stripe_x(index)
            if index % 2:
                b.box("met1", cx - 0.115, bar[1], cx + 0.115, contact[3])
            else:
                b.box("met1", cx - 0.115, contact[1], cx + 0.115, diode_tap[3])
        mcon_strip(b, diode_li[0] + 0.1, diode_li[1], diode_li[2] - 0.1, diode_li[3])
        b.box("met1", min(diode_tap[0], vss_x), diode_tap[1], max(diode_tap[2], vss_x), diode_tap[3])
        drop = diode.stripe_x(5)
        b.via(drop, (bar[1] + bar[3]) / 2)
        b.box("met2", drop - BUS_W / 2, in_rail_y[0], drop + BUS_W / 2, (bar[1] + bar[3]) / 2 + 0.16)
        b.via(drop, sum(in_rail_y) / 2)
        in_lines.append(drop)
        diode_centres.append((diode.x + diode.width / 2, diode.y + diode.w / 2))
    b.box("met1", min(in_lines) - 0.2, in_rail_y[0], max(in_lines) + 0.2, in_rail_y[1])
    b.label("in", column_x(1) + 5, sum(in_rail_y) / 2)

    # group switches in one row, base first over the bias pfets, each riser clear of the array's buses
    order = ["base"] + [name for name, _, _ in reversed(GROUPS[1:])]
    counts = {name: count for name, count, _ in GROUPS}
    columns = sorted({column for column, _ in bus_span})
    blocked = [(bus_x(column, 0) - 0.48, bus_x(column, len(GROUPS) - 1) + 0.48) for column in columns]
    switches, x = {}, SWITCH_START
    for name in order:
        while any(low < x + SD / 2 < high for low, high in blocked):
            x = snap(min(high for low, high in blocked if low < x + SD / 2 < high) + 0.01)
        total = counts[name] * SWITCH["w"]
        fingers = max(1, round(total / SWITCH_FINGER_W))
        switches[name] = Mos(b, x, switch_y, "nfet", total / fingers, SWITCH["l"], fingers=fingers)
        x = snap(x + switches[name].width + SWITCH_GAP)
    row_end = x - SWITCH_GAP

    # group joiners below the array
    joiner_y = {name: joiner_top - 0.6 * slots[name] for name in slots}
    for name in slots:
        y = joiner_y[name]
        xs = [switches[name].stripe_x(0)]
        for (column, group), (low, high) in bus_span.items():
            if group != name:
                continue
            x = bus_x(column, slots[group])
            xs.append(x)
            b.box("met2", x - BUS_W / 2, y - 0.16, x + BUS_W / 2, high + 0.16)
            b.via(x, y)
        b.box("met1", min(xs) - 0.13, y - 0.16, max(xs) + 0.13, y + 0.16)

    # sources strapped on li above the diffusion and up to the joiner on met2, drains to the vbp rail on
    # met1 across the strap, gate pad below
    vbp_y = switch_y + 2.4
    vbp_rail = b.box("met1", 9.2, vbp_y - 0.2, row_end + 0.3, vbp_y + 0.2)
    b.label("vbp", switches["base"].stripe_x(0) + 1.0, vbp_y)
    strap_y = switch_y + SWITCH_FINGER_W + 0.25
    pads = {}
    for name, _, gate in GROUPS:
        switch = switches[name]
        for index in range(switch.fingers + 1):
            if index % 2:
                drain = switch.contact(index)
                b.box("met1", drain[0], drain[1], drain[2], vbp_rail[3])
            elif switch.fingers > 1:
                source = switch.contact(index, top="li" if index else "met1")
                b.box("li", source[0], source[1], source[2], strap_y + 0.17)
            else:
                switch.contact(index)
        if switch.fingers > 1:
            last = switch.fingers - switch.fingers % 2
            b.box("li", switch.stripe_x(0) - 0.085, strap_y, switch.stripe_x(last) + 0.085, strap_y + 0.17)
        riser = switch.stripe_x(0)
        b.via(riser, switch_y + switch.w / 2)
        b.box("met2", riser - BUS_W / 2, switch_y + switch.w / 2 - 0.16, riser + BUS_W / 2, joiner_y[name] + 0.16)
        b.via(riser, joiner_y[name])
        switch.gate_bar(side="bottom")
        gx = switch.gate_x(0) + switch.l / 2
        b.via(gx, switch_y - 0.485, cut="mcon")
        pads[name] = b.box("met1", gx - 0.2, switch_y - 0.7, gx + 0.2, switch_y - 0.27)
        if gate != "vdd":
            b.label(gate, gx, switch_y - 0.485)
    tap_strip(b, SPINE, switch_y - 1.4, row_end + 0.3, switch_y - 1.06)

    # bias: xpc and xpd share one diffusion, s p s n s p s, in an nwell tapped above and below
    pmos = Mos(b, 1.0, y_bias, "pfet", 16.0, 8.0, fingers=6)
    pmos_li = pmos.gate_bar(side="top")
    ntap_low = tap_strip(b, pmos.x, y_bias - 0.64, pmos.x + pmos.width, y_bias - 0.3)
    ntap_high = tap_strip(b, pmos.x, y_bias + 17.2, pmos.x + pmos.width, y_bias + 17.54)
    b.box("nwell", pmos.x - 0.3, y_bias - 0.9, pmos.x + pmos.width + 0.3, y_bias + 17.8)
    b.label("vdd", pmos.x + 4.0, (ntap_low[1] + ntap_low[3]) / 2)
    for index in range(pmos.fingers + 1):
        contact = pmos.contact(index)
        cx = pmos.stripe_x(index)
        if index % 2 == 0:
            b.box("met1", cx - 0.115, ntap_low[1], cx + 0.115, ntap_high[3])
        elif index in (1, 5):
            b.box("met1", cx - 0.115, contact[1], cx + 0.115, pmos_li[3] + 0.06)
            mcon_strip(b, cx - 0.085, pmos_li[1], cx + 0.085, pmos_li[3])
    vbp_x = pmos.stripe_x(1)
    b.via(vbp_x, y_bias + 15.0)
    b.box("met2", vbp_x - BUS_W / 2, y_bias + 15.0 - 0.16, vbp_x + BUS_W / 2, vbp_y + 0.16)
    b.via(vbp_x, vbp_y)

    # base switch gate to vdd
    base_gate = (pads["base"][0] + pads["base"][2]) / 2
    b.via(base_gate, switch_y - 0.485)
    b.box("met2", base_gate - BUS_W / 2, ntap_high[1], base_gate + BUS_W / 2, switch_y - 0.485 + 0.16)
    b.via(base_gate, (ntap_high[1] + ntap_high[3]) / 2)

    # discharge bias, diode on vbn
    sink = Mos(b, SPINE + 1.6, y_bias, "nfet", 8.0, 4.0, fingers=2)
    sink_li = sink.gate_bar(side="top")
    sink_tap = tap_strip(b, SPINE, y_bias - 0.64, sink.x + sink.width, y_bias - 0.3)
    for index in range(3):
        contact = sink.contact(index)
        cx = sink.stripe_x(index)
        if index == 1:
            b.box("met1", cx - 0.115, contact[1], cx + 0.115, sink_li[3] + 0.06)
            mcon_strip(b, cx - 0.085, sink_li[1], cx + 0.085, sink_li[3])
            b.label("vbn", cx, y_bias + 4.0)
        else:
            b.box("met1", cx - 0.115, sink_tap[1], cx + 0.115, contact[3])
    vbn_y = y_bias + 1.0
    b.via(pmos.stripe_x(3), vbn_y)
    b.via(sink.stripe_x(1), vbn_y)
    b.box("met2", sink.stripe_x(1) - 0.13, vbn_y - 0.16, pmos.stripe_x(3) + 0.13, vbn_y + 0.16)

    # vss spine on the left
    b.box("met1", SPINE, y_bias - 0.64, SPINE + 0.6, vss_bottom[1])

    b.report = array_report(placement)
    dx = sum(x for x, _ in diode_centres) / 2 - array_centre
    dy = sum(y for _, y in diode_centres) / 2 - array_middle
    b.report.append(f"xin    2 halves centroid - centre ({dx:+.3f}, {dy:+.3f}) um")
    unit_area = sum(count for _, count, _ in GROUPS) * UNIT_W * UNIT_L
    b.report.append(f"gate on in: units {unit_area:.0f} um2, xin {170 * 0.25:.1f} um2, "
                    f"total {unit_area + 170 * 0.25:.1f} um2 (dummies are on vss)")
    return b


# nfet array: xn1 (n) amid the eight xn2 units (k), in a ring of dummies (d)
N_W, N_L = 4.0, 8.0
N_GAP = 0.6
N_PITCH = 6.0
N_GRID = ["ddddd", "dkkkd", "dknkd", "dkkkd", "ddddd"]
N_NETS = {  # source, gate, drain
    "d": ("vss", "vss", "vss"),
    "k": ("vr", "vbn", "vbp"),
    "n": ("vss", "vbn", "vbn"),
}
N_TRACKS = {"vss": 0.6, "vr": 1.5, "vbp": 2.4, "vbn": 3.3}
SPINES = ["vbn", "vbp", "vr", "vss"]
SPINE_PITCH = 1.0
SPINE_WIDTH = 0.4
ARRAY_TAP_GAP = 0.4
ARRAY_TAP_HEIGHT = 0.34

# pfet row: one letter per pair of fingers sharing a drain (A xp1, B xp2, C xp3), mirrored about
# the centre, with a dummy finger at each end
P_W, P_L = 8.0, 4.0
P_PAIRS = "CACBCCBCAC"
P_DRAINS = {"A": "vbp", "B": "vbn", "C": "iout"}
P_TRACKS = {"vbn": 2.0, "iout": 5.0}
WELL_GAP = 1.0
WELL_MARGIN = 1.0


def snap_half(value):
    return round(value * 2) / 2


def poly_pad(block, x1, x2, y1):
    """A 0.37 um poly bar at y1 from x1 to x2 with its contacts; returns the li rectangle."""
    block.box("poly", x1, y1, x2, y1 + 0.37)
    block.box("npc", x1 - 0.05, y1 - 0.05, x2 + 0.05, y1 + 0.42)
    return block.cuts("licon", x1 + 0.05, y1 + 0.1, x2 - 0.05, y1 + 0.27)


def draw_nfet_array(block, x0, y0):
    column_pitch = N_L + 2 * SD + N_GAP
    right = x0 + len(N_GRID[0]) * column_pitch - N_GAP
    spine_x = {net: x0 - (index + 1) * SPINE_PITCH for index, net in enumerate(SPINES)}
    tap_left = spine_x["vss"] - 0.5
    rows = list(reversed(N_GRID))

    # devices and their tracks
    for row_index, row in enumerate(rows):
        y = y0 + row_index * N_PITCH
        used = {net for kind in row for net in N_NETS[kind]}
        for net in used:
            ty = y + N_TRACKS[net]
            block.box("met2", spine_x[net] - 0.16, ty - 0.15, right, ty + 0.15)
            block.via(spine_x[net], ty)
        for column, kind in enumerate(row):
            source, gate, drain = N_NETS[kind]
            mos = Mos(block, x0 + column * column_pitch, y, "n", N_W, N_L)
            for stripe, net in ((0, source), (1, drain)):
                mos.contact(stripe)
                block.via(mos.stripe_x(stripe), y + N_TRACKS[net])
            gate_li = mos.gate_bar("top")
            gate_m1 = block.cuts("mcon", *gate_li)
            cx = mos.gate_x(0) + N_L / 2
            ty = y + N_TRACKS[gate]
            block.box("met1", cx - 0.13, ty - 0.16, cx + 0.13, gate_m1[3])
            block.via(cx, ty)

    # p-tap strips below every row and above the last, tied to the vss spine
    strips = [y0 + index * N_PITCH - ARRAY_TAP_GAP - ARRAY_TAP_HEIGHT for index in range(len(rows))]
    strips.append(y0 + (len(rows) - 1) * N_PITCH + N_W + 0.67 + ARRAY_TAP_GAP)
    for ty in strips:
        li = tap_row(block, tap_left, ty, right + 0.5, top="li", height=ARRAY_TAP_HEIGHT)
        block.cuts("mcon", spine_x["vss"] - 0.2, li[1], spine_x["vss"] + 0.2, li[3])
    top = strips[-1] + ARRAY_TAP_HEIGHT

    # spines
    first_track = {net: min(y0 + r * N_PITCH + N_TRACKS[net] for r, row in enumerate(rows)
                            if any(net in N_NETS[kind] for kind in row)) for net in SPINES}
    last_track = {net: max(y0 + r * N_PITCH + N_TRACKS[net] for r, row in enumerate(rows)
                           if any(net in N_NETS[kind] for kind in row)) for net in SPINES}
    half = SPINE_WIDTH / 2
    for net in ("vr", "vss"):
        block.box("met1", spine_x[net] - half, min(first_track[net] - 0.2, strips[0]),
                  spine_x[net] + half, max(last_track[net] + 0.2, top))
    return top, spine_x, first_track


def draw_pfet_row(block, x0, y0):
    fingers = 2 * len(P_PAIRS) + 2
    mos = Mos(block, x0, y0, "p", P_W, P_L, fingers)
    tap_y = y0 + P_W + 1.2

    # n-tap and well
    tap_m1 = tap_row(block, x0 - 0.5, tap_y, x0 + mos.width + 0.5, height=ARRAY_TAP_HEIGHT)
    block.box("nwell", x0 - WELL_MARGIN, y0 - WELL_MARGIN, x0 + mos.width + WELL_MARGIN,
              tap_y + ARRAY_TAP_HEIGHT + 0.5)

    # vbp gate bar under the active fingers
    bar_y = y0 - 0.67
    for index in range(1, fingers - 1):
        gx = mos.gate_x(index)
        block.box("poly", gx, bar_y + 0.37, gx + P_L, y0)
    bar_li = poly_pad(block, mos.gate_x(1), mos.gate_x(fingers - 2) + P_L, bar_y)
    bar_m1 = block.cuts("mcon", *bar_li)

    # end dummies, gate to the n-tap
    for index in (0, fingers - 1):
        gx = mos.gate_x(index)
        block.box("poly", gx, y0 + P_W, gx + P_L, y0 + P_W + 0.3)
        pad_li = poly_pad(block, gx, gx + P_L, y0 + P_W + 0.3)
        block.box("li", gx + 1.0, pad_li[1], gx + P_L - 1.0, tap_y + 0.2)

    # sources up to the n-tap, drains to their nets
    for stripe in range(fingers + 1):
        m1 = mos.contact(stripe)
        sx = mos.stripe_x(stripe)
        pair = (stripe - 2) // 2
        if stripe % 2 == 1 or stripe in (0, fingers):
            block.box("met1", sx - 0.115, m1[3] - 0.1, sx + 0.115, tap_m1[1] + 0.1)
        elif P_DRAINS[P_PAIRS[pair]] == "vbp":
            block.box("met1", sx - 0.115, bar_m1[1], sx + 0.115, m1[1] + 0.1)
        else:
            block.via(sx, y0 + P_TRACKS[P_DRAINS[P_PAIRS[pair]]])

    for net, offset in P_TRACKS.items():
        block.box("met2", x0, y0 + offset - 0.15, x0 + mos.width, y0 + offset + 0.15)
    return mos, bar_m1, tap_m1


def draw_refmirror():
    block = Block("kusnap_refmirror")
    row_width = (2 * len(P_PAIRS) + 2) * (P_L + SD) + SD
    array_width = len(N_GRID[0]) * (N_L + 2 * SD + N_GAP) - N_GAP
    spines_width = len(SPINES) * SPINE_PITCH
    array_x = snap_half((row_width - array_width + spines_width) / 2)
    top, spine_x, first_track = draw_nfet_array(block, array_x, 0.0)

    row_y = top + WELL_GAP + WELL_MARGIN
    mos, bar_m1, tap_m1 = draw_pfet_row(block, 0.0, row_y)

    # vbp up to the gate bar, vbn over it on met2
    half = SPINE_WIDTH / 2
    x = spine_x["vbp"]
    block.box("met1", x - half, first_track["vbp"] - 0.2, x + half, bar_m1[3])
    x = spine_x["vbn"]
    jog_y = top + 0.5
    block.box("met1", x - half, first_track["vbn"] - 0.2, x + half, jog_y + 0.2)
    block.via(x, jog_y)
    block.box("met2", x - 0.16, jog_y, x + 0.16, row_y + P_TRACKS["vbn"])

    # ports
    middle = 2 * N_PITCH + 2.0
    block.label("vss", spine_x["vss"], middle)
    block.label("vr", spine_x["vr"], middle)
    block.label("vbn", spine_x["vbn"], middle)
    block.label("vbp", spine_x["vbp"], middle)
    block.label("vdd", mos.x + mos.width / 2, (tap_m1[1] + tap_m1[3]) / 2)
    block.label("iout", mos.x + mos.width - 1.0, row_y + P_TRACKS["iout"], layer="met2")
    return block


BLOCKS = {"kusnap_dac": draw_dac, "kusnap_refmirror": draw_refmirror, "kusnap_schmitt": draw_schmitt}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("cells", nargs="*", help="blocks to draw (default: all)")
    parser.add_argument("--out", default=str(ROOT / "build" / "layout"), help="folder for the GDS")
    parser.add_argument("--plots", default="", help="folder for a picture of each block (default: none)")
    args = parser.parse_args(argv)
    names = args.cells or list(BLOCKS)
    unknown = [name for name in names if name not in BLOCKS]
    if unknown:
        parser.error(f"no such block: {', '.join(unknown)} (known: {', '.join(BLOCKS)})")
    for name in names:
        block = BLOCKS[name]()
        path = Path(args.out) / f"{name}.gds"
        _, cell = block.write(path)
        box = cell.dbbox()
        print(f"wrote {path}: {box.width():.2f} x {box.height():.2f} um")
        for line in getattr(block, "report", []):
            print(f"  {line}")
        if args.plots:
            picture(path, Path(args.plots) / f"layout_{name}.png")
    return 0


def picture(gds, png, width=700):
    """A small PNG of a drawn block, as KLayout shows it."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds))
    view.max_hier()
    box = view.cellview(0).cell.dbbox().enlarged(1.0, 1.0)
    view.zoom_box(box)
    scale = width / max(box.width(), box.height())
    width, height = round(scale * box.width()), round(scale * box.height())
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(png), width, height, 0, 0, 0, db.DBox(), False)
    print(f"wrote {png}")


if __name__ == "__main__":
    sys.exit(main())
