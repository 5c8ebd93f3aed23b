"""Plot of a drawn layout from its GDS, in KLayout's batch view."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

# sky130 GDS layers: name, layer, datatype, fill colour
LAYERS = (
    ("nwell", 64, 20, 0xC8C8C8),
    ("diff", 65, 20, 0x2E8B57),
    ("tap", 65, 44, 0x6B8E23),
    ("poly", 66, 20, 0xD02020),
    ("li1", 67, 20, 0x9370DB),
    ("met1", 68, 20, 0x1E64C8),
    ("met2", 69, 20, 0xE08A1E),
    ("met3", 70, 20, 0x20A0A0),
    ("capm", 89, 44, 0x8B4513),
    ("met4", 71, 20, 0x707070),
)


def main(gds, out, width=1600):
    if not os.path.exists(gds):
        raise SystemExit(f"plot_layout: {gds} is missing; build the layout first")
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cells()
    if len(top) != 1:
        raise SystemExit(f"plot_layout: {gds} has {len(top)} top cells, not one")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.clear_layers()
    for name, layer, datatype, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5 if layer >= 69 else 0
        props.transparent = layer >= 69
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()
    view.zoom_fit()
    box = top[0].dbbox()
    height = max(200, int(width * box.height() / box.width()))
    view.save_image(out, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_layout.py LAYOUT.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
