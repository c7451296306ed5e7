"""PNG of a drawn block, with the kit's KLayout layer colours.

    $PYTHON_EXE layout/picture.py build/layout/limiter.gds doc/plots/layout_limiter.png
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: picture.py LAYOUT.gds PICTURE.png")
    layout_file, picture = sys.argv[1], sys.argv[2]
    if not os.path.isfile(layout_file):
        sys.exit(f"picture.py: no layout at {layout_file}")
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if not os.path.isfile(properties):
        sys.exit(f"picture.py: no layer properties at {properties}")

    view = lay.LayoutView()
    view.load_layout(layout_file, True)
    view.load_layer_props(properties)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()

    # 800 pixels across, height from the cell's aspect
    box = view.active_cellview().cell.dbbox().enlarged(2, 2)
    width = 800
    height = int(width * box.height() / box.width())
    view.zoom_box(box)
    view.save_image_with_options(picture, width, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    main()
