# PNG of a layout for the docs
import sys

import klayout.db as db
import klayout.lay as lay

COLOURS = {
    (1, 0): "#00c000", (5, 0): "#d00000", (8, 0): "#2060ff", (10, 0): "#c0a000",
    (19, 0): "#000000", (31, 0): "#a0a0a0", (67, 0): "#ff80ff", (126, 0): "#ff8000",
}


def snapshot(gds, png, width=900):
    view = lay.LayoutView()
    view.load_layout(gds)
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), colour in COLOURS.items():
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = props.frame_color = int(colour[1:], 16)
        props.dither_pattern = 2 if layer in (31, 67, 126) else 0
        props.width = 1
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    box = view.active_cellview().layout().top_cell().dbbox()
    view.save_image_with_options(png, width, int(width * box.height() / box.width()), 1, 1, 0, box, False)


if __name__ == "__main__":
    snapshot(sys.argv[1], sys.argv[2], *(int(a) for a in sys.argv[3:4]))
