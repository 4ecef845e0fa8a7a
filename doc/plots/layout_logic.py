#!/usr/bin/env python3
# ==============================================================================
# layout_logic.py    picture of the routed logic from the flow's GDS
# ==============================================================================
# Generates doc/layout_logic.png from the final GDS of a flow bench run:
#   $PYTHON_EXE doc/plots/layout_logic.py RUN/spec/flow/tt/orfs/results/asap7/lrx_top/base/6_final.gds
import sys
from pathlib import Path

import klayout.lay as lay

WIDTH = 640

# asap7 routing layers by GDS number, with their colours
METALS = [(20, "M2", 0x4060c0), (30, "M3", 0x40a040), (40, "M4", 0xc08020),
          (50, "M5", 0xc04040), (60, "M6", 0x8040c0), (70, "M7", 0x40a0a0)]


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: layout_logic.py 6_final.gds")
    gds = Path(sys.argv[1])
    if not gds.is_file():
        sys.exit(f"layout_logic.py: no GDS at {gds}")
    out = Path(__file__).resolve().parents[1] / "layout_logic.png"

    view = lay.LayoutView()
    view.load_layout(str(gds), False)
    view.clear_layers()
    for number, name, colour in METALS:
        layer = lay.LayerPropertiesNode()
        layer.source = f"{number}/0"
        layer.name = name
        layer.fill_color = colour
        layer.frame_color = colour
        layer.dither_pattern = 0
        layer.transparent = True
        view.insert_layer(view.end_layers(), layer)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(str(out), WIDTH, WIDTH)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
