"""Writes the LEF abstract of a macro from its GDS with klayout.db."""

import argparse
import math
import os
import sys
import tempfile

import klayout.db as db

# LEF name, drawing layer and pin layer of each metal
METALS = [
    ("li1", (67, 20), (67, 16)),
    ("met1", (68, 20), (68, 16)),
    ("met2", (69, 20), (69, 16)),
    ("met3", (70, 20), (70, 16)),
    ("met4", (71, 20), (71, 16)),
    ("met5", (72, 20), (72, 16)),
]
BOUNDARY = (235, 4)

DIRECTIONS = ("INPUT", "OUTPUT", "INOUT")
USES = ("SIGNAL", "ANALOG", "POWER", "GROUND", "CLOCK")

# Ports of tousar, in the order of its subcircuit
TOUSAR_PORTS = {
    "VDD": ("INOUT", "POWER"),
    "VSS": ("INOUT", "GROUND"),
    "VREF": ("INPUT", "SIGNAL"),
    "VCM": ("INPUT", "SIGNAL"),
    "VINP": ("INPUT", "SIGNAL"),
    "VINN": ("INPUT", "SIGNAL"),
    "CLK": ("INPUT", "CLOCK"),
    "RST_N": ("INPUT", "SIGNAL"),
    "TEST_EN": ("INPUT", "SIGNAL"),
    "SCAN_EN": ("INPUT", "SIGNAL"),
    "SCAN_IN": ("INPUT", "SIGNAL"),
    **{f"DOUT{bit}": ("OUTPUT", "SIGNAL") for bit in range(9, -1, -1)},
    "EOC": ("OUTPUT", "SIGNAL"),
    "DEC": ("OUTPUT", "SIGNAL"),
    "SCAN_OUT": ("OUTPUT", "SIGNAL"),
}


class LefError(Exception):
    pass


class Abstract:
    """What the LEF says of one cell, in database units of the GDS cell."""

    def __init__(self, name, dbu, frame, pins, obstructions):
        self.name = name
        self.dbu = dbu
        self.frame = frame
        self.offset = frame.p1
        self.pins = pins
        self.obstructions = obstructions


def parse_port(text):
    """NAME=DIRECTION:USE from the command line."""
    try:
        name, rest = text.split("=")
        direction, use = rest.upper().split(":")
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not NAME=DIRECTION:USE")
    if not name or direction not in DIRECTIONS or use not in USES:
        raise argparse.ArgumentTypeError(
            f"'{text}' needs a name, a direction of {', '.join(DIRECTIONS)} and a use of {', '.join(USES)}")
    return name, (direction, use)


def top_cell(layout, name):
    if name:
        cell = layout.cell(name)
        if cell is None:
            raise LefError(f"no cell {name} in the layout")
        return cell
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise LefError(f"the layout has {len(tops)} top cells, name one with --top")
    return tops[0]


def shapes_of(layout, cell, layer, recursive):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    if recursive:
        return db.Region(cell.begin_shapes_rec(index))
    return db.Region(cell.shapes(index))


def labels_of(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    return [(shape.text.string, shape.text.trans.disp)
            for shape in cell.shapes(index).each(db.Shapes.STexts)]


def outline(layout, cell):
    """The boundary box, or the cell's bounding box when it has no boundary."""
    boundary = shapes_of(layout, cell, BOUNDARY, recursive=False).merged()
    if boundary.is_empty():
        box = cell.bbox()
        if box.empty():
            raise LefError(f"cell {cell.name} is empty")
        return box
    if boundary.count() != 1 or not boundary.is_box():
        raise LefError(f"the boundary of {cell.name} is not one rectangle")
    return boundary.bbox()


def rectangles(region, where):
    boxes = []
    for polygon in region.merged().each():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            if not piece.is_box():
                raise LefError(f"{where} is not rectilinear at {piece}")
            boxes.append(piece.bbox())
    return sorted(boxes, key=lambda box: (box.bottom, box.left, box.top, box.right))


def on_boundary(box, frame):
    touches = (box.left == frame.left or box.right == frame.right
               or box.bottom == frame.bottom or box.top == frame.top)
    return touches and box.inside(frame)


def abstract(layout, cell, ports):
    frame = outline(layout, cell)
    problems = []
    pins = {}
    obstructions = {}

    for lef_name, drawing, pin_layer in METALS:
        pin_region = shapes_of(layout, cell, pin_layer, recursive=False).merged()
        labels = labels_of(layout, cell, pin_layer)

        # Name each pin shape by its labels
        for polygon in pin_region.each():
            names = sorted({text for text, point in labels if polygon.inside(point)})
            where = f"pin shape on {lef_name} at {polygon.bbox().to_dtype(layout.dbu)}"
            if not names:
                problems.append(f"{where} has no label")
                continue
            if len(names) > 1:
                problems.append(f"{where} carries the labels {', '.join(names)}")
                continue
            if not on_boundary(polygon.bbox(), frame):
                problems.append(f"{where} ({names[0]}) is not on the boundary")
            shapes = rectangles(db.Region(polygon), where)
            pins.setdefault(names[0], []).extend((lef_name, box) for box in shapes)

        for text, point in labels:
            if not any(polygon.inside(point) for polygon in pin_region.each()):
                problems.append(
                    f"label {text} on {lef_name} at {point.to_dtype(layout.dbu)} has no pin shape")

        # One cover box a layer, less the layer's pins. It keeps routers off
        # the analog core, where the exact metal would leave gaps beside the
        # top plates, and it keeps the LEF short.
        metal = shapes_of(layout, cell, drawing, recursive=True) + shapes_of(layout, cell, pin_layer, recursive=True)
        if metal.is_empty():
            continue
        if not metal.bbox().inside(frame):
            problems.append(f"{lef_name} reaches outside the boundary {frame.to_dtype(layout.dbu)}")
        cover = db.Region(metal.bbox()) - pin_region
        if not cover.is_empty():
            obstructions[lef_name] = rectangles(cover, f"obstruction on {lef_name}")

    for name in pins:
        if name not in ports:
            problems.append(f"pin {name} is not a port of the table")
    for name in ports:
        if name not in pins:
            problems.append(f"port {name} has no pin")
    if problems:
        raise LefError("\n".join(problems))

    ordered = {name: (ports[name], pins[name]) for name in ports}
    return Abstract(cell.name, layout.dbu, frame, ordered, obstructions)


def lef_text(macro):
    places = max(0, math.ceil(-math.log10(macro.dbu) - 1e-9))
    shift = db.Vector(-macro.offset.x, -macro.offset.y)

    def um(value):
        return f"{value * macro.dbu:.{places}f}"

    def rect(box):
        box = box.moved(shift)
        return f"RECT {um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)} ;"

    def layer_groups(shapes, indent):
        out = []
        for lef_name, _, _ in METALS:
            boxes = [box for layer, box in shapes if layer == lef_name]
            if boxes:
                out.append(f"{indent}LAYER {lef_name} ;")
                out.extend(f"{indent}  {rect(box)}" for box in boxes)
        return out

    lines = [
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {macro.name}",
        "  CLASS BLOCK ;",
        f"  FOREIGN {macro.name} {um(macro.offset.x)} {um(macro.offset.y)} ;",
        "  ORIGIN 0 0 ;",
        f"  SIZE {um(macro.frame.width())} BY {um(macro.frame.height())} ;",
        "  SYMMETRY X Y ;",
    ]
    for name, ((direction, use), shapes) in macro.pins.items():
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        lines += layer_groups(shapes, "      ")
        lines += ["    END", f"  END {name}"]
    if macro.obstructions:
        lines.append("  OBS")
        shapes = [(layer, box) for layer, boxes in macro.obstructions.items() for box in boxes]
        lines += layer_groups(shapes, "    ")
        lines.append("  END")
    lines += [f"END {macro.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def read_abstract(gds, top, ports):
    if not os.path.isfile(gds):
        raise LefError(f"no GDS file {gds}")
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        raise LefError(f"cannot read {gds}: {error}")
    return abstract(layout, top_cell(layout, top), ports)


def write_lef(gds, lef, top=None, ports=None):
    # A failed run removes the LEF of an earlier one, so that no check reads a stale abstract
    try:
        macro = read_abstract(gds, top, ports or TOUSAR_PORTS)
    except LefError:
        if os.path.exists(lef):
            os.remove(lef)
        raise
    text = lef_text(macro)

    # FOREIGN's point is where the macro's origin lies in the GDS cell. Magic
    # reads no such point, so an offset cell is worth a warning.
    if macro.offset.x or macro.offset.y:
        print(f"write_lef: note: the boundary of {macro.name} starts at "
              f"{macro.offset.to_dtype(macro.dbu)}, which FOREIGN carries; Magic ignores it",
              file=sys.stderr)

    # Written whole or not at all
    folder = os.path.dirname(os.path.abspath(lef))
    handle, temporary = tempfile.mkstemp(dir=folder, suffix=".lef")
    with os.fdopen(handle, "w") as out:
        out.write(text)
    os.replace(temporary, lef)
    return macro


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the LEF abstract of a macro from its GDS.")
    parser.add_argument("gds", help="GDS file to read")
    parser.add_argument("lef", help="LEF file to write")
    parser.add_argument("--top", help="cell to abstract (default: the only top cell)")
    parser.add_argument("--port", action="append", type=parse_port, metavar="NAME=DIRECTION:USE",
                        help="a port of the cell, repeated for each; replaces the table of tousar's ports")
    args = parser.parse_args(argv)
    ports = dict(args.port) if args.port else None
    try:
        write_lef(args.gds, args.lef, args.top, ports)
    except LefError as error:
        for line in str(error).splitlines():
            print(f"write_lef: {line}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
