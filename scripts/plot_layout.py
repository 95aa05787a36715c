#!/usr/bin/env python3
# =============================================================================
# plot_layout.py    renders the column layout to a PNG
# =============================================================================
"""Render escram_column as strips to a PNG, with the kit's KLayout colours.

    $PYTHON_EXE scripts/plot_layout.py [--gds G] [--out O] [--width W] [--strips N]

The column is turned on its side (its bottom edge on the left) and cut into
strips stacked top to bottom, so that a tall narrow column fills a wide image.
Needs the klayout module, which $PYTHON_EXE has.
"""

import argparse
import os
import struct
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

GAP = 8                                 # white pixels between strips


def render(gds, out, width, strips, top="escram_column"):
    layout = db.Layout()
    layout.read(str(gds))
    column = layout.cell(top)
    plot = layout.create_cell("plot")
    plot.insert(db.CellInstArray(column.cell_index(), db.Trans(db.Trans.R270, 0, 0)))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.show_layout(layout, False)
    view.active_cellview().cell = plot
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if properties.exists():
        view.load_layer_props(str(properties), index, False)
    view.max_hier()

    box = plot.dbbox()
    length = box.width() / strips
    height = max(1, round(width * box.height() / length))
    rows = []
    for strip in range(strips):
        x0 = box.left + strip * length
        target = db.DBox(x0, box.bottom, x0 + length, box.top)
        pixels = view.get_pixels_with_options(width, height, 1, 2, 0, target)
        rows.append(pixels.to_bytes()[8:])

    white = b"\xff\xff\xff\xff" * width * GAP
    body = white.join(rows)
    total = strips * height + (strips - 1) * GAP
    image = lay.PixelBuffer.from_bytes(struct.pack("<II", width, total) + body)
    out.parent.mkdir(parents=True, exist_ok=True)
    image.write_png(str(out))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--gds", type=Path, default=Path("build/gds/escram_column.gds"))
    parser.add_argument("--out", type=Path, default=Path("doc/escram_column_layout.png"))
    parser.add_argument("--width", type=int, default=800)
    parser.add_argument("--strips", type=int, default=4)
    args = parser.parse_args(argv)
    render(args.gds, args.out, args.width, args.strips)


if __name__ == "__main__":
    main()
