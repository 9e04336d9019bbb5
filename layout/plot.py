# Layout picture for the datasheet

import sys

import klayout.db as db
import klayout.lay as lay

# drawn layers only, wells and implants left out to keep the devices readable
LAYERS = {
    (65, 20): ("diff", "#2ca02c"),
    (66, 20): ("poly", "#d62728"),
    (67, 20): ("li", "#9467bd"),
    (68, 20): ("met1", "#1f77b4"),
    (69, 20): ("met2", "#ff7f0e"),
    (70, 20): ("met3", "#17becf"),
    (89, 44): ("capm", "#e377c2"),
    (71, 20): ("met4", "#bcbd22"),
}


def main(gds, png):
    print(f"drawing {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.load_layout(gds, True)
    view.clear_layers()
    layout = view.cellview(index).layout()
    for (layer, datatype), (name, colour) in LAYERS.items():
        if layout.find_layer(layer, datatype) is None:
            continue
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@{index + 1}"
        properties.name = name
        properties.fill_color = int(colour[1:], 16)
        properties.frame_color = int(colour[1:], 16)
        properties.dither_pattern = 5
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 1200, 560)
    print(f"wrote {png}")


if __name__ == "__main__":
    main(*sys.argv[1:3])
