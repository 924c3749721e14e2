"""Picture of the drawn ring_core for the design notes."""

import sys

import klayout.db as db
import klayout.lay as lay

# LAYERS SHOWN
# (layer, datatype): fill colour; the rest are hidden so the routing stays readable
SHOWN = {
    (64, 20): 0xd0f0d0,  # nwell
    (65, 20): 0x40a040,  # diffusion
    (65, 44): 0xc0c060,  # tap
    (66, 20): 0xd04040,  # poly
    (68, 20): 0x4040d0,  # met1
    (69, 20): 0xd040d0,  # met2
    (70, 20): 0x30c0d0,  # met3
    (71, 20): 0x808080,  # met4
}


def main(gds, png, width=1600):
    view = lay.LayoutView()
    view.load_layout(gds, 0)
    layout = view.cellview(0).layout()
    top = layout.cell("ring_core")
    if top is None:
        raise SystemExit(f"{gds}: no cell ring_core")
    view.select_cell(top.cell_index(), 0)
    view.clear_layers()
    for (number, datatype), colour in SHOWN.items():
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5 if number < 70 else 1
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    box = top.dbbox()
    height = int(width * box.height() / box.width()) + 40
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], *map(int, sys.argv[3:4]))
