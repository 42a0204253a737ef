# Macro abstract

The macro tousar reaches an SoC's floorplan as a LEF 5.8 abstract that layout/write_lef.py writes from the macro's GDS with klayout.db, and layout/pin_table.py turns that LEF into the datasheet's pin table.

## What the LEF holds

The macro is a CLASS BLOCK with SYMMETRY X Y. Its SIZE is the boundary box on 235/4, or the cell's bounding box when it has no boundary. We move the boundary's lower left corner to the origin, write ORIGIN 0 0, and give FOREIGN the point of the GDS cell that lands on the origin, which is 0 0 when the layout is drawn from there. Magic and signoff's lef check ignore that point and compare the LEF with the GDS as drawn, so the macro is drawn with its boundary's lower left corner at the GDS origin, where the point is 0 0, and the script warns when it is not.

Each pin comes from the shapes on a metal's pin purpose (li1 and met1 to met5, datatype 16) in the top cell, named by the label on the same layer. Its DIRECTION and USE come from the table of ports in the script, or from `--port NAME=DIRECTION:USE` options for another cell. The table holds the ports of the tousar subcircuit in their order, and a test compares the two.

| ports | direction | use |
|---|---|---|
| VDD | INOUT | POWER |
| VSS | INOUT | GROUND |
| VREF, VCM, VINP, VINN | INPUT | SIGNAL |
| CLK | INPUT | CLOCK |
| RST_N, TEST_EN, SCAN_EN, SCAN_IN | INPUT | SIGNAL |
| DOUT9 to DOUT0, EOC, DEC, SCAN_OUT | OUTPUT | SIGNAL |

Every metal layer that holds metal anywhere in the hierarchy gets one obstruction, the box around all of that layer's metal less the layer's pin shapes, cut into rectangles. We chose one cover box a layer over the exact metal because it keeps an SoC's wires off the analog core, where a wire in a gap beside a top plate would couple into it, and because the array alone would otherwise give thousands of rectangles. A layer that the macro does not use gets no obstruction, so an SoC may route over the macro on it.

## What makes it fail

The script exits with an error, and removes the LEF of any earlier run, when a pin shape does not reach the boundary from inside, a port of the table has no pin, a pin is not in the table, a pin shape has no label or two names, a label has no pin shape under it, metal lies outside the boundary, or the GDS is missing or unreadable. It lists every such fault at once. tests/test_write_lef.py draws small blocks into a temporary folder and checks each case, the exact size and pin rectangles, the moved origin and that no obstruction overlaps a pin of its layer.

## Commands

    $PYTHON_EXE layout/write_lef.py build/layout/tousar.gds build/layout/tousar.lef
    python3 layout/pin_table.py build/layout/tousar.lef

The pin table gives each pin shape's port, direction, use, layer, the side of the macro that it touches and its centre in um, under the macro's size. Its first line says that the script generated it. tests/test_pin_table.py reads LEF files that the tests write and refuses a garbled or truncated one.
