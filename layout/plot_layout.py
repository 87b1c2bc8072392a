"""Plot the drawn gf_buffer to a small PNG."""

import sys

import klayout.db as db
import klayout.lay as lay

# draw these layers, bottom to top, in these colours
LAYERS = [
    ((31, 0), "NWell", 0x9ab0c8),
    ((1, 0), "Activ", 0x3fa34d),
    ((5, 0), "GatPoly", 0xc8402e),
    ((128, 0), "PolyRes", 0xe07a1f),
    ((8, 0), "Metal1", 0x4a6fd1),
    ((10, 0), "Metal2", 0xb04ad1),
    ((30, 0), "Metal3", 0x2ab3b0),
    ((50, 0), "Metal4", 0xd1b84a),
    ((36, 0), "MIM", 0x808080),
]


def main(source, target, width=900):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(source, True)
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), name, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 1 if name == "MIM" else 0
        props.transparent = name == "MIM"
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()
    box = view.box()
    height = int(width * box.height() / box.width())
    print(f"plot {source} to {target}, {width} x {height} pixels")
    view.save_image(target, width, height)


if __name__ == "__main__":
    main(*sys.argv[1:3])
