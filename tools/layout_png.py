"""Write a PNG of a built layout with the kit's KLayout layer colours.

usage: $PYTHON_EXE tools/layout_png.py build/layout/pixel.gds doc/pixel_layout.png
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__)
    gds, png = argv[1], argv[2]
    if not os.path.isfile(gds):
        sys.exit(f"no layout at {gds}")
    layers = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, 900)
    print(f"wrote {png}")


if __name__ == "__main__":
    main(sys.argv)
