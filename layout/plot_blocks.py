"""Draws one PNG of the comparator, sampling gate and driver side by side."""

import argparse
import os
import sys
import tempfile

import klayout.db as db

from plot_cdac import draw

BLOCKS = ("tousar_comparator", "tousar_sample", "tousar_driver")
SPACE = 5.0

# Layers shown bottom up, with fill colour and dither pattern
SHOWN = [((64, 20), 0xc0c0c0, 1), ((65, 20), 0x30a030, 1), ((66, 20), 0xd03030, 1),
         ((67, 20), 0x8040a0, 2), ((68, 20), 0x4060c0, 2), ((69, 20), 0xd0a000, 2)]


def side_by_side(paths, out):
    """One GDS with each block's top cell placed left to right, bottoms aligned."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("tousar_blocks")
    x = 0.0
    for path in paths:
        source = db.Layout()
        source.read(path)
        cell = source.top_cell()
        target = layout.create_cell(cell.name)
        target.copy_tree(cell)
        box = target.dbbox()
        top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(db.DVector(x - box.left, -box.bottom))))
        x += box.width() + SPACE
    layout.write(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="where the blocks' GDS files are")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1200)
    parser.add_argument("--height", type=int, default=500)
    args = parser.parse_args(argv)
    paths = [os.path.join(args.folder, f"{name}.gds") for name in BLOCKS]
    missing = [path for path in paths if not os.path.isfile(path)]
    if missing:
        sys.exit(f"missing {', '.join(missing)}")
    with tempfile.TemporaryDirectory() as scratch:
        combined = os.path.join(scratch, "tousar_blocks.gds")
        side_by_side(paths, combined)
        draw(combined, args.png, args.width, args.height, SHOWN, "layout/plot_blocks.py", only_shown=True)


if __name__ == "__main__":
    sys.exit(main())
