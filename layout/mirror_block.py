#!/usr/bin/env python3
"""Draws kusnap_refmirror on SKY130 with klayout.db."""

import sys

from core import ROOT, SD, Block, Mos, tap_row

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
TAP_GAP = 0.4
TAP_HEIGHT = 0.34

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
    strips = [y0 + index * N_PITCH - TAP_GAP - TAP_HEIGHT for index in range(len(rows))]
    strips.append(y0 + (len(rows) - 1) * N_PITCH + N_W + 0.67 + TAP_GAP)
    for ty in strips:
        li = tap_row(block, tap_left, ty, right + 0.5, top="li", height=TAP_HEIGHT)
        block.cuts("mcon", spine_x["vss"] - 0.2, li[1], spine_x["vss"] + 0.2, li[3])
    top = strips[-1] + TAP_HEIGHT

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
    tap_m1 = tap_row(block, x0 - 0.5, tap_y, x0 + mos.width + 0.5, height=TAP_HEIGHT)
    block.box("nwell", x0 - WELL_MARGIN, y0 - WELL_MARGIN, x0 + mos.width + WELL_MARGIN,
              tap_y + TAP_HEIGHT + 0.5)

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


def main():
    path = ROOT / "build" / "layout" / "kusnap_refmirror.gds"
    draw_refmirror().write(path)
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
