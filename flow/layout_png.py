"""The routed rx_logic as a small PNG, drawn by KLayout from the flow's GDS.

Run with a Python that has the klayout module ($PYTHON_EXE):
    $PYTHON_EXE flow/layout_png.py build/flow/run doc/rx_logic_layout.png
"""

import os
import sys
from pathlib import Path

import klayout.lay as lay


def main():
    if len(sys.argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    work, png = Path(sys.argv[1]), Path(sys.argv[2])
    gds = work / "results" / "asap7" / "rx_logic" / "base" / "6_final.gds"
    if not gds.is_file():
        print(f"no GDS at {gds}: run the flow first", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(os.path.join(os.environ["FLOW_HOME"], "platforms", "asap7", "KLayout",
                                       "asap7.lyp"))
    # Routing metals and the die outline only; the base layers hide everything under them
    colours = {"M2 drawing": 0x3060c0, "M3 drawing": 0xc03030, "M4 drawing": 0x30a040,
               "M5 drawing": 0xe08000, "M6 drawing": 0x8040a0, "M7 drawing": 0x606060,
               "Die Area": 0x000000}
    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        colour = next((c for name, c in colours.items() if node.name.endswith(name)), None)
        node.visible = colour is not None
        if colour is not None:
            node.fill_color = colour
            node.frame_color = colour
            node.dither_pattern = 0
            node.transparent = False
        layer.next()
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 640, 640)
    print(f"wrote {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
