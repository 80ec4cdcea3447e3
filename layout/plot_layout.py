# ============================================================================
# plot_layout.py    PNG view of a GDS for the documentation
# ============================================================================

import os
import sys

import pya

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LAYER_PROPERTIES = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


def main(gds, png, pixels=800):
    if not os.path.isfile(gds):
        sys.exit("no layout at %s" % gds)
    view = pya.LayoutView()
    view.load_layout(gds, 0)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, pixels, pixels)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py GDS PNG")
    main(sys.argv[1], sys.argv[2])
