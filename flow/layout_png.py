"""tx_digital's routed layout as a small PNG, from the flow's GDS (klayout in batch).

    $PYTHON_EXE flow/layout_png.py build/flow/results/asap7/tx_digital/base/6_final.gds doc/plots/layout_flow.png
"""
import sys
from pathlib import Path

import klayout.lay as lay

LYP = Path("/opt/orfs/flow/platforms/asap7/KLayout/asap7.lyp")


def main(gds, png, width=900):
    view = lay.LayoutView()
    view.load_layout(str(gds))
    if LYP.is_file():
        view.load_layer_props(str(LYP))
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = max(1, round(width * box.height() / box.width()))
    view.save_image(str(png), width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(*sys.argv[1:])
