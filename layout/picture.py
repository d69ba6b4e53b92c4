# generates doc/layout_CELL.png from build/gds/CELL.gds for the whole ip and each drawn leaf, with the
# kit's KLayout layer colours
import os
import sys

import klayout.lay as lay

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
CELLS = ("cgm_bias", "cgm_core", "cascode_bias", "slope_ref", "output_bank", "mode_driver")


def picture(gds, png, height):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(KIT)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(2.0, 2.0)
    width = round(height * box.width() / box.height())
    view.zoom_box(box)
    view.save_image(png, width, height)
    print(f"wrote {png}, {width} x {height} px")


def main(cells=CELLS):
    for cell in cells:
        picture(f"build/gds/{cell}.gds", f"doc/layout_{cell}.png", 640 if cell == "cgm_bias" else 360)


if __name__ == "__main__":
    main(sys.argv[1:] or CELLS)
