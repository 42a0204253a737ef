"""SKY130 drawing layers and the few shape helpers that every block script uses."""

import argparse

import klayout.db as db

# GDS layer and datatype
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44), "hvtp": (78, 44),
    "li": (67, 20), "li_pin": (67, 16), "mcon": (67, 44),
    "met1": (68, 20), "met1_pin": (68, 16), "via1": (68, 44),
    "met2": (69, 20), "met2_pin": (69, 16), "via2": (69, 44),
    "met3": (70, 20), "met3_pin": (70, 16), "via3": (70, 44),
    "met4": (71, 20), "met4_pin": (71, 16), "via4": (71, 44),
    "met5": (72, 20), "met5_pin": (72, 16),
    "capm": (89, 44),
    "boundary": (235, 4),
}


class Canvas:
    """Boxes and labels in um on one cell, optionally shifted and mirrored in x about mirror_x."""

    def __init__(self, layout, cell, dx=0.0, dy=0.0, mirror_x=None):
        self.layout = layout
        self.cell = cell
        self.dx = dx
        self.dy = dy
        self.mirror_x = mirror_x

    def _x(self, x):
        return 2 * self.mirror_x - x if self.mirror_x is not None else x

    def box(self, layer, left, bottom, right, top):
        left, right = sorted((self._x(left), self._x(right)))
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(
            db.DBox(left + self.dx, bottom + self.dy, right + self.dx, top + self.dy))

    def label(self, layer, text, x, y):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(
            db.DText(text, db.DTrans(db.DVector(self._x(x) + self.dx, y + self.dy))))

    def pin(self, layer, text, left, bottom, right, top):
        """Pin shape and its label on the pin purpose of a metal layer."""
        self.box(f"{layer}_pin", left, bottom, right, top)
        self.label(f"{layer}_pin", text, (left + right) / 2, (bottom + top) / 2)


# Via sizes, and the pad each metal needs around one
CUT = {"via1": 0.15, "via2": 0.2, "via3": 0.2, "via4": 0.8}
PAD = {"met1": 0.32, "met2": 0.4, "met3": 0.5, "met4": 0.5, "met5": 1.6}
STACK = ["met1", "via1", "met2", "via2", "met3", "via3", "met4", "via4", "met5"]


def via(canvas, x, y, low, high):
    """Vias from metal low up to metal high at (x, y), with a pad on each metal.

    A via4 needs 1.18 um of metal 4 round it, which the caller draws.
    """
    first, last = STACK.index(low), STACK.index(high)
    for name in STACK[first:last + 1]:
        half = (CUT[name] if name.startswith("via") else PAD[name]) / 2
        canvas.box(name, x - half, y - half, x + half, y + half)


def new_layout(name):
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell(name)


def run(build, description, argv=None):
    """Command line of a block script: the GDS file to write."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("output", help="GDS file to write")
    build(parser.parse_args(argv).output)
