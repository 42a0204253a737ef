"""A small block drawn with klayout.db for the LEF tests, and its LEF read back."""

import klayout.db as db

import layout_scripts

write_lef = layout_scripts.load("write_lef")
pin_table = layout_scripts.load("pin_table")

PORTS = {"A": ("INPUT", "SIGNAL"), "Y": ("OUTPUT", "SIGNAL"), "VDD": ("INOUT", "POWER")}

LI, MET1, MET2, MET3 = (67, 20), (68, 20), (69, 20), (70, 20)
MET1_PIN, MET2_PIN, MET3_PIN = (68, 16), (69, 16), (70, 16)
BOUNDARY = (235, 4)


class Drawing:
    """A small block in um, moved by (dx, dy)."""

    def __init__(self, dx=0.0, dy=0.0, name="block"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.dx = dx
        self.dy = dy

    def box(self, layer, left, bottom, right, top, cell=None):
        (cell or self.cell).shapes(self.layout.layer(*layer)).insert(
            db.DBox(left + self.dx, bottom + self.dy, right + self.dx, top + self.dy))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*layer)).insert(
            db.DText(text, db.DTrans(db.DVector(x + self.dx, y + self.dy))))

    def pin(self, metal, pin_layer, text, left, bottom, right, top):
        self.box(metal, left, bottom, right, top)
        self.box(pin_layer, left, bottom, right, top)
        self.label(pin_layer, text, (left + right) / 2, (bottom + top) / 2)

    def write(self, path):
        self.layout.write(str(path))
        return path


def block(dx=0.0, dy=0.0, boundary=True):
    """A 20 x 10 um block: A on met2 at the left, Y on met1 at the right, VDD on met3 along the top."""
    drawing = Drawing(dx, dy)
    if boundary:
        drawing.box(BOUNDARY, 0, 0, 20, 10)
    drawing.box(LI, 2, 2, 18, 8)
    drawing.pin(MET2, MET2_PIN, "A", 0, 4, 0.5, 4.3)
    drawing.box(MET2, 0.5, 4, 6, 4.3)
    drawing.pin(MET1, MET1_PIN, "Y", 19.5, 2, 20, 2.5)
    drawing.box(MET1, 3, 2, 19.5, 2.5)
    drawing.pin(MET3, MET3_PIN, "VDD", 5, 9.5, 15, 10)
    drawing.box(MET3, 9, 6, 10, 9.5)
    return drawing


def written(tmp_path, drawing, ports=PORTS):
    gds = drawing.write(tmp_path / "block.gds")
    lef = tmp_path / "block.lef"
    write_lef.write_lef(str(gds), str(lef), ports=ports)
    return lef, pin_table.read_lef(str(lef))["block"]
