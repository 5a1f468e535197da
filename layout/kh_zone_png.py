#!/usr/bin/env python3

import argparse
import sys

import klayout.db as db
import klayout.lay as lay

# LAYERS (GDS layer, datatype, fill colour), drawn bottom first
LAYERS = [
    ((31, 0), 0xd0d0ff, "NWell"),
    ((1, 0), 0x30a030, "Activ"),
    ((5, 0), 0xd02020, "GatPoly"),
    ((8, 0), 0x2040ff, "Metal1"),
    ((10, 0), 0xc050c0, "Metal2"),
    ((30, 0), 0x20b0b0, "Metal3"),
    ((50, 0), 0xe0a000, "Metal4"),
    ((67, 0), 0x909090, "Metal5"),
    ((36, 0), 0x604020, "MIM"),
]


def render(gds, png, height, cell=None):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    top = layout.cell(cell) if cell else layout.top_cell()
    if top is None:
        raise SystemExit(f"{gds}: no cell {cell}")
    view.select_cell(top.cell_index(), index)
    view.clear_layers()
    for (layer, datatype), colour, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 0
        props.transparent = False
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    width = max(100, round(height * box.width() / box.height()))
    view.save_image(png, width, height)
    print(f"{png}: {top.name} {box.width():.1f} x {box.height():.1f} um")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Small PNG of a GDS cell, rendered by KLayout")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", default="kh_zone")
    parser.add_argument("--height", type=int, default=900, help="pixels; the width follows the cell")
    args = parser.parse_args(argv)
    render(args.gds, args.png, args.height, args.cell)


if __name__ == "__main__":
    sys.exit(main())
