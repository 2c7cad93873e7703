import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# gds, png, width and height in pixels, labels shown
VIEWS = [
    ("build/layout/bitcell.gds", "doc/layout-bitcell.png", 600, 600, True),
    ("build/layout/array.gds", "doc/layout-array.png", 640, 760, False),
    ("build/layout/rowdec.gds", "doc/layout-rowdriver.png", 320, 1000, False),
    ("build/layout/column.gds", "doc/layout-column.png", 160, 1100, False),
]


def draw(gds, png, width, height, labels):
    if not os.path.isfile(gds):
        sys.exit(f"layout_png: {gds} is missing; run make layout first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true" if labels else "false")
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)
    print(f"{png}: {os.path.getsize(png)} bytes")


for view in VIEWS:
    draw(*view)
