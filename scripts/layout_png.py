import argparse
import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer: colour, drawn from the bottom up
LAYERS = [
    ((31, 0), 0x9ec79e),  # NWell
    ((1, 0), 0x2e8b57),   # Activ
    ((5, 0), 0xd04040),   # GatPoly
    ((128, 0), 0xe08a3c), # rppd body
    ((8, 0), 0x4060c0),   # Metal1
    ((10, 0), 0xc0a040),  # Metal2
    ((30, 0), 0x40a0a0),  # Metal3
    ((50, 0), 0xa040a0),  # Metal4
    ((67, 0), 0x808080),  # Metal5
    ((36, 0), 0xe0e0e0),  # MIM
    ((126, 0), 0x505050), # TopMetal1
]


def main():
    parser = argparse.ArgumentParser(description="PNG of a GDS cell")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", default="th_core")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    layout = db.Layout()
    layout.read(args.gds)
    cell = layout.cell(args.cell)
    if cell is None or cell.bbox().empty():
        sys.exit(f"{args.gds}: no cell {args.cell} with shapes")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(args.gds, True)
    view.active_cellview().cell = view.cellview(index).layout().cell(args.cell)
    for (layer, datatype), colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 0
        props.transparent = False
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()

    box = cell.dbbox()
    height = max(1, round(args.width * box.height() / box.width()))
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
