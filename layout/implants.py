"""Implant enclosure of diffusion and tap: the kit's rules nsd.5a and psd.5a.

The source-drain implant (nsdm, psdm) must reach 0.125 um past every edge of
the diffusion or tap that it dopes, except at a butting edge, where the
diffusion runs on under the other implant. The kit's KLayout deck, as the
sign-off command runs it, has neither rule, so this check stands beside it.

Each edge is measured square to itself: the diffusion is grown by the
enclosure in x alone and in y alone, and what the implant does not cover, and
no diffusion under the other implant covers, is a miss.
"""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from kit import LAYERS

ENCLOSURE_UM = 0.125
DIFF, TAP = LAYERS["diff"], LAYERS["tap"]
# rule, the implant it judges, the other implant
RULES = (("nsd.5a", LAYERS["nsdm"], LAYERS["psdm"]), ("psd.5a", LAYERS["psdm"], LAYERS["nsdm"]))


def _region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def misses(layout, cell=None):
    """[(rule, DBox)] of the places where an implant encloses its diffusion by too little."""
    cell = cell if cell is not None else layout.top_cell()
    step = round(ENCLOSURE_UM / layout.dbu)
    diffusion = (_region(layout, cell, DIFF) + _region(layout, cell, TAP)).merged()
    found = []
    for rule, implant_layer, other_layer in RULES:
        implant = _region(layout, cell, implant_layer)
        butting = diffusion & _region(layout, cell, other_layer)
        doped = diffusion & implant
        # mode 2 with one of dx, dy zero grows the edges square to that axis only
        lacking = (doped.sized(step, 0, 2) + doped.sized(0, step, 2)) - implant - butting
        boxes = sorted(polygon.bbox() for polygon in lacking.merged().each())
        found += [(rule, box.to_dtype(layout.dbu)) for box in boxes]
    return found


def check(path, cell_name=None):
    """(misses, number of diffusion and tap shapes) of one GDS file; a missing file or cell is an error."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such layout")
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(cell_name) if cell_name else layout.top_cell()
    if cell is None:
        raise ValueError(f"{path}: no cell {cell_name or '(top)'}")
    shapes = sum(_region(layout, cell, layer).count() for layer in (DIFF, TAP))
    return misses(layout, cell), shapes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", nargs="+", help="GDS files, each judged from its top cell")
    args = parser.parse_args(argv)
    failed = False
    for path in args.gds:
        found, shapes = check(path)
        for rule, box in found:
            print(f"{path}: {rule}: {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f}")
        print(f"{path}: {shapes} diffusion and tap shapes, {len(found)} implant enclosure misses")
        failed |= bool(found)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
