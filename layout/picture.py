# generates doc/cgm_core_layout.png from build/gds/cgm_core.gds, with the kit's KLayout layer colours
import os
import sys

import klayout.lay as lay

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")


def main(gds="build/gds/cgm_core.gds", png="doc/cgm_core_layout.png"):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(KIT)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(2.0, 2.0)
    height = 640
    width = round(height * box.width() / box.height())
    view.zoom_box(box)
    view.save_image(png, width, height)
    print(f"wrote {png}, {width} x {height} px")


if __name__ == "__main__":
    main(*sys.argv[1:])
