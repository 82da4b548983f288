"""tx_digital's routed layout as a small PNG, from the flow's GDS (klayout in batch).

    $PYTHON_EXE flow/layout_png.py build/flow/results/asap7/tx_digital/base/6_final.gds doc/plots/layout_flow.png
"""
import sys

import klayout.lay as lay

# asap7 gds layers: m1 dim for the cells, routing m2..m7
LAYERS = [("M1", 19, 0x404040), ("M2", 20, 0x3060ff), ("M3", 30, 0x20c040), ("M4", 40, 0xff4040),
          ("M5", 50, 0xffc020), ("M6", 60, 0xc040ff), ("M7", 70, 0x40e0e0)]


def main(gds, png, width=700):
    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), False)
    view.clear_layers()
    for name, layer, color in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{name} {layer}/0@{index + 1}"
        props.fill_color = props.frame_color = color
        props.dither_pattern = 0 if name != "M1" else 1
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    view.save_image(str(png), width, max(1, round(width * box.height() / box.width())))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(*sys.argv[1:])
