# rect_core layout picture
# Generated file: doc/rect_core_layout.png is drawn by this script from
# build/gds/rect_core.gds, and committed. Rerun `make layout-png` after a
# change to layout/rect_core.py.
import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
WIDTH = 700
HEIGHT = 1400


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/rect_core.gds"
    png = sys.argv[2] if len(sys.argv) > 2 else "doc/rect_core_layout.png"
    if not os.path.isfile(gds):
        sys.exit(f"rect_core_png: {gds} is missing, run make layout first")

    # Load the layout with the kit's colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()

    # Write the picture
    view.save_image(png, WIDTH, HEIGHT)
    print(f"rect_core_png: wrote {png}, {os.path.getsize(png) // 1024} kB")


if __name__ == "__main__":
    main()
