"""Draws the macro tousar: the analog core and the routed logic, wired, inside a VDD and VSS ring."""

import argparse
import re

import klayout.db as db

import tousar_analog as core
from kit import Canvas, new_layout, via

# Analog core in its own coordinates, which are the macro's
CORE = (core.LEFT, core.BOTTOM, core.RIGHT, core.TOP)

# Routed logic beside the drivers, its analog pins facing the core
LOGIC_X = 315.0
LOGIC_Y = -99.0
LOGIC_SIZE = 84.43
LOGIC_PIN = 0.8
VDD_STRAPS = (31.84, 59.04)
VSS_STRAPS = (18.24, 45.44, 72.64)
STRAP = 1.6
STRAP_RIGHT = 80.04

# One metal 2 column a net between the core and the logic, with empty columns
# between CMP and SAMPLE and before CLKC
COLUMN_FIRST = 294.5
COLUMN_PITCH = 0.8
COLUMNS = ["CMP", None, "SAMPLE"] + core.DATA + [None, None, "CLKC"]
LOGIC_ANALOG = [name for name in COLUMNS if name]

# Rings: VSS inside, VDD outside, metal 4 up the sides and metal 5 across
RING = 2.0
RING_GAP = 2.0

def logic_pins(layout, cell):
    """Centre of each signal pin of the routed logic, by port name without brackets."""
    pins = {}
    for shape in cell.shapes(layout.layer(70, 5)).each():
        if shape.is_text():
            name = re.sub(r"\[(\d+)\]", r"\1", shape.text_string)
            pins[name] = (shape.dtext.x, shape.dtext.y)
    return pins


def ring(c, outer, name):
    """A ring of width RING inside the box outer, with a via4 at each corner."""
    left, bottom, right, top = outer
    c.box("met4", left, bottom, left + RING, top)
    c.box("met4", right - RING, bottom, right, top)
    c.box("met5", left, bottom, right, bottom + RING)
    c.box("met5", left, top - RING, right, top)
    for x in (left + RING / 2, right - RING / 2):
        for y in (bottom + RING / 2, top - RING / 2):
            c.box("via4", x - 0.4, y - 0.4, x + 0.4, y + 0.4)


def core_to_logic(c, pins):
    """Each analog net from the core's pin to the logic's, on its own metal 2 column."""
    top_track = core.track_y(core.TRACKS[0]) + core.TRACK / 2
    for index, name in enumerate(COLUMNS):
        if name is None:
            continue
        x = COLUMN_FIRST + COLUMN_PITCH * index
        start = core.SAMPLE_PIN_Y if name == "SAMPLE" else core.track_y(name)
        end = LOGIC_Y + pins[name][1]
        if name != "SAMPLE" and end - 0.15 < top_track + 0.3:
            raise SystemExit(f"the logic's pin {name} sits beside the core's tracks")
        c.box("met3", CORE[2] - 0.5, start - 0.2, x + 0.25, start + 0.2)
        c.box("met3", x - 0.25, end - 0.15, LOGIC_X + LOGIC_PIN, end + 0.15)
        c.box("met2", x - 0.15, min(start, end) - 0.2, x + 0.15, max(start, end) + 0.2)
        via(c, x, start, "met2", "met3")
        via(c, x, end, "met2", "met3")


def build(output, core_gds, logic_gds):
    layout, top = new_layout("tousar")
    layout.read(core_gds)
    layout.read(logic_gds)

    # drawn in the core's coordinates, and moved so that the boundary starts at
    # the origin, because signoff's LEF check and Magic's LEF reader ignore FOREIGN's offset
    shift = RING_GAP + RING + RING_GAP + RING
    c = Canvas(layout, top, dx=shift - CORE[0], dy=shift - CORE[1])
    top.insert(db.DCellInstArray(layout.cell("tousar_analog").cell_index(), db.DTrans(c.dx, c.dy)))
    sar = layout.cell("tousar_sar")
    top.insert(db.DCellInstArray(sar.cell_index(), db.DTrans(LOGIC_X + c.dx, LOGIC_Y + c.dy)))
    pins = logic_pins(layout, sar)
    missing = [name for name in LOGIC_ANALOG if name not in pins]
    if missing:
        raise SystemExit(f"the routed logic has no pins {', '.join(missing)}")

    core_to_logic(c, pins)

    # rings round the core and the logic
    content = (CORE[0], CORE[1], LOGIC_X + LOGIC_SIZE, CORE[3])
    inner = (content[0] - RING_GAP - RING, content[1] - RING_GAP - RING,
             content[2] + RING_GAP + RING, content[3] + RING_GAP + RING)
    outer = (inner[0] - RING_GAP - RING, inner[1] - RING_GAP - RING,
             inner[2] + RING_GAP + RING, inner[3] + RING_GAP + RING)
    ring(c, inner, "VSS")
    ring(c, outer, "VDD")
    c.box("boundary", *outer)

    # the core's rails out to the rings, VREF and VCM on to the left edge
    for name, side in (("VSS", inner), ("VDD", outer)):
        _, bottom, top_edge = core.RAILS[name]
        # the stack's metal 3 pad keeps clear of the VREF strap above the VDD rail
        y = core.ROW_BOTTOM + bottom + 0.2
        x = side[0] + RING / 2
        c.box("met1", x - 0.2, core.ROW_BOTTOM + bottom, CORE[0] + 1.0, core.ROW_BOTTOM + top_edge)
        via(c, x, y, "met1", "met4")
    for name in ("VREF", "VCM"):
        _, bottom, top_edge = core.RAILS[name]
        bottom, top_edge = core.ROW_BOTTOM + bottom, core.ROW_BOTTOM + top_edge
        c.box("met3", outer[0], bottom, CORE[0] + 1.0, top_edge)
        c.pin("met3", name, outer[0], bottom, outer[0] + 1.0, top_edge)

    # the logic's straps on metal 5 to the rings' right sides
    for straps, side in ((VSS_STRAPS, inner), (VDD_STRAPS, outer)):
        x = side[2] - RING / 2
        for y in straps:
            bottom = LOGIC_Y + y
            c.box("met5", LOGIC_X + STRAP_RIGHT - 1.0, bottom, side[2], bottom + STRAP)
            c.box("via4", x - 0.4, bottom + 0.4, x + 0.4, bottom + 1.2)

    # the logic's other pins out to the right edge
    for name, (x, y) in pins.items():
        if name in LOGIC_ANALOG or x < LOGIC_SIZE / 2:
            continue
        y += LOGIC_Y
        c.box("met3", LOGIC_X + x - 0.4, y - 0.15, outer[2], y + 0.15)
        c.pin("met3", name, outer[2] - 1.0, y - 0.15, outer[2], y + 0.15)

    # the inputs up to the top edge
    for name, (left, right) in core.SAMPLE_IN.items():
        left, right = core.AXIS + left, core.AXIS + right
        c.box("met2", left, CORE[3] - 0.6, right, outer[3])
        c.pin("met2", name, left, outer[3] - 1.0, right, outer[3])

    # supply pins: VDD on its ring's left side, VSS down through the VDD ring
    c.pin("met4", "VDD", outer[0], -50.0, outer[0] + RING, -40.0)
    vss_x = (inner[0] + inner[2]) / 2
    c.box("met4", vss_x - 5.0, outer[1], vss_x + 5.0, inner[1] + RING)
    for dx in (-3.0, 0.0, 3.0):
        c.box("via4", vss_x + dx - 0.4, inner[1] + RING / 2 - 0.4, vss_x + dx + 0.4, inner[1] + RING / 2 + 0.4)
    c.pin("met4", "VSS", vss_x - 5.0, outer[1], vss_x + 5.0, outer[1] + 1.0)

    layout.write(output)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", help="GDS file to write")
    parser.add_argument("--core", default="build/layout/tousar_analog.gds")
    parser.add_argument("--logic", required=True, help="the flow's routed GDS of tousar_sar")
    args = parser.parse_args(argv)
    build(args.output, args.core, args.logic)


if __name__ == "__main__":
    main()
