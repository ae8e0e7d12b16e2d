#!/usr/bin/env python3
"""Draws kusnap_dac: the common-centroid unit array, its group switches and the bias devices."""

import math
import sys
from pathlib import Path

from core import ROOT, SD, Block, Mos

GROUPS = [("base", 44, "vdd")] + [(f"b{bit}", 1 << bit, f"trim{bit}") for bit in range(6)]

# unit array, um
UNIT_W, UNIT_L = 2.0, 10.0
COLUMNS, ROWS = 5, 23              # unit grid, without the dummy ring
PITCH_X, PITCH_Y = 15.0, 2.8
TAP_W = 0.34
TAP_GAP = 0.27
BUS_FIRST, BUS_PITCH, BUS_W = 0.45, 0.46, 0.32
UNIT_LENGTH = UNIT_L + 2 * SD      # diffusion along x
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
                b.box("met1", drain - 0.115, middle - 0.16, column_x(column + 1) - TAP_GAP - TAP_W / 2, middle + 0.16)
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
        tx = x0 - TAP_GAP - TAP_W
        tap_strip(b, tx, 0, tx + TAP_W, top)
        right = x0 + SD - 0.03 if column < all_columns else tx + TAP_W - 0.055
        b.box("met1", tx + 0.055, vss_bottom[0], right, top + 0.3)
    left, right = -TAP_GAP - TAP_W, column_x(all_columns) - TAP_GAP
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

    # group joiners below the array
    switch_x = {name: 18.0 + 3.0 * index for index, name in enumerate([name for name, _, _ in GROUPS[1:]] + ["base"])}
    joiner_y = {name: joiner_top - 0.6 * slots[name] for name in slots}
    for name in slots:
        y = joiner_y[name]
        xs = [switch_x[name] + 0.145]
        for (column, group), (low, high) in bus_span.items():
            if group != name:
                continue
            x = bus_x(column, slots[group])
            xs.append(x)
            b.box("met2", x - BUS_W / 2, y - 0.16, x + BUS_W / 2, high + 0.16)
            b.via(x, y)
        b.box("met1", min(xs) - 0.13, y - 0.16, max(xs) + 0.13, y + 0.16)

    # group switches: source up to the joiner on met2, drain to the vbp rail, gate pad below
    vbp_y = switch_y + 2.4
    vbp_rail = b.box("met1", 9.2, vbp_y - 0.2, switch_x["base"] + 1.3, vbp_y + 0.2)
    b.label("vbp", switch_x["b0"] - 1.0, vbp_y)
    pads = {}
    for name, _, gate in GROUPS:
        switch = Mos(b, switch_x[name], switch_y, "nfet", 1.0, 0.5)
        switch.contact(0)
        drain = switch.contact(1)
        b.box("met1", drain[0], drain[1], drain[2], vbp_rail[3])
        source = switch.stripe_x(0)
        b.via(source, switch_y + 0.5)
        b.box("met2", source - BUS_W / 2, switch_y + 0.5 - 0.16, source + BUS_W / 2, joiner_y[name] + 0.16)
        b.via(source, joiner_y[name])
        switch.gate_bar(side="bottom")
        gx = switch.gate_x(0) + 0.25
        b.via(gx, switch_y - 0.485, cut="mcon")
        pads[name] = b.box("met1", gx - 0.2, switch_y - 0.7, gx + 0.2, switch_y - 0.27)
        if gate != "vdd":
            b.label(gate, gx, switch_y - 0.485)
    tap_strip(b, SPINE, switch_y - 1.4, switch_x["base"] + 1.5, switch_y - 1.06)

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


def main():
    block = draw_dac()
    path = ROOT / "build" / "layout" / "kusnap_dac.gds"
    layout, cell = block.write(path)
    box = cell.dbbox()
    print(f"wrote {path}: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")
    print("\n".join(block.report))
    return 0


if __name__ == "__main__":
    sys.exit(main())
