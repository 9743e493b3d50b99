# generates doc/gm_core_layout.png from build/gds/gm_core.gds in the kit's layer colours
import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT") or "/opt/pdk",
                                "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
WIDTH = 800


def main(argv):
    gds = argv[1] if len(argv) > 1 else "build/gds/gm_core.gds"
    png = argv[2] if len(argv) > 2 else "doc/gm_core_layout.png"
    if not os.path.isfile(gds):
        print(f"picture: no GDS at {gds}", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()

    box = view.cellview(index).cell.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        print(f"picture: {gds} has nothing drawn", file=sys.stderr)
        return 1
    box = box.enlarged(0.02 * box.width(), 0.02 * box.height())
    height = max(1, round(WIDTH * box.height() / box.width()))
    view.save_image_with_options(png, WIDTH, height, 0, 0, 0, box, False)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
