"""Render the tia_ota layout from its GDS to a small PNG."""
import argparse

import klayout.db as db
import klayout.lay as lay

# sky130 GDS layer, fill colour, frame colour, drawn order
LAYERS = [
    ((64, 18), 0x707070, 0x505050, "dnwell"),
    ((64, 20), 0xc8b478, 0xa08c50, "nwell"),
    ((65, 20), 0x40b040, 0x208020, "diff"),
    ((66, 20), 0xd04040, 0xa02020, "poly"),
    ((67, 20), 0x8050c0, 0x603090, "li1"),
    ((68, 20), 0x3070e0, 0x2050b0, "met1"),
    ((69, 20), 0xe070c0, 0xb04090, "met2"),
    ((70, 20), 0x40c0c0, 0x209090, "met3"),
    ((89, 44), 0xe0a020, 0xb07010, "capm"),
    ((71, 20), 0x9090f0, 0x6060c0, "met4"),
]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", default="tia_ota")
    parser.add_argument("--width", type=int, default=1100)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(args.gds, True)
    layout = view.cellview(index).layout()
    top = layout.cell(args.cell)
    view.select_cell(top.cell_index(), index)
    view.clear_layers()
    for (layer, datatype), fill, frame, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = fill
        props.frame_color = frame
        props.dither_pattern = 5
        props.transparent = False
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    height = round(args.width * box.height() / box.width())
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
