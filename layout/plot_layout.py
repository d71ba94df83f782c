#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_layout.py : PNG of a GDS cell through a KLayout view
# ----------------------------------------------------------------------------

import argparse

import klayout.db as db
import klayout.lay as lay

# ----------------------------------------------------------------------------
# Layers shown, bottom up. Wells and the top metals are drawn hollow.
# ----------------------------------------------------------------------------

SHOWN = [
    # layer    colour      name
    ((64, 18), 0xa0a0a0, "dnwell"),
    ((64, 20), 0xd0d0a0, "nwell"),
    ((65, 20), 0x00c000, "diff"),
    ((65, 44), 0x008000, "tap"),
    ((66, 20), 0xd00000, "poly"),
    ((86, 20), 0xff80ff, "rpm"),
    ((67, 20), 0x9090ff, "li"),
    ((68, 20), 0x3060ff, "met1"),
    ((69, 20), 0xd070d0, "met2"),
    ((70, 20), 0x00b0b0, "met3"),
    ((89, 44), 0xf0a030, "capm"),
    ((71, 20), 0x80d060, "met4"),
    ((72, 20), 0xc0a060, "met5"),
]


def main():
    parser = argparse.ArgumentParser(description="Write a PNG of one cell of a GDS file.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", default="lrc_integrator")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    layout = db.Layout()
    layout.read(args.gds)
    cell = layout.cell(args.cell)
    if cell is None:
        raise SystemExit(f"{args.gds} has no cell {args.cell}")
    box = cell.dbbox()
    height = round(args.width * box.height() / box.width())

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(args.gds, True)
    view.select_cell(cell.cell_index(), 0)
    view.clear_layers()
    for (number, datatype), colour, name in SHOWN:
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 1 if name in ("met4", "met5", "dnwell", "nwell", "rpm") else 0
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_box(box.enlarged(2, 2))
    view.save_image(args.png, args.width, height)
    print(f"{args.png}: {args.width} x {height} px of {args.cell}, {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
