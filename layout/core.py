#!/usr/bin/env python3
"""Draws the timer's core (kusnap_dac, kusnap_refmirror, kusnap_schmitt) on SKY130 with klayout.db.

Each block goes to build/layout/CELL.gds and a picture of it to doc/plots/layout_CELL.png.
"""

import argparse
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent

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
    return block.stack(x1 + 0.12, y1 + 0.085 if height < 0.4 else y1 + 0.06, x2 - 0.12,
                       y1 + height - (0.085 if height < 0.4 else 0.06), top)


BLOCKS = {}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("cells", nargs="*", help="blocks to draw (default: all)")
    parser.add_argument("--out", default=str(ROOT / "build" / "layout"), help="folder for the GDS")
    parser.add_argument("--plots", default=str(ROOT / "doc" / "plots"), help="folder for the pictures, '' for none")
    args = parser.parse_args(argv)
    names = args.cells or list(BLOCKS)
    unknown = [name for name in names if name not in BLOCKS]
    if unknown:
        parser.error(f"no such block: {', '.join(unknown)} (known: {', '.join(BLOCKS)})")
    for name in names:
        block = BLOCKS[name]()
        block.write(Path(args.out) / f"{name}.gds")
        print(f"wrote {Path(args.out) / f'{name}.gds'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
