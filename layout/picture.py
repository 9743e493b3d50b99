# generates the layout pictures in doc/ from the built GDS in the kit's layer colours
import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT") or "/opt/pdk",
                                "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
WIDTH = 800


def outline(view, box, name):
    frame = lay.Annotation()
    frame.p1 = db.DPoint(box.left, box.bottom)
    frame.p2 = db.DPoint(box.right, box.top)
    frame.outline = lay.Annotation.OutlineBox
    frame.style = lay.Annotation.StyleLine
    frame.fmt = frame.fmt_x = frame.fmt_y = ""
    view.insert_annotation(frame)
    title = lay.Annotation()
    title.p1 = title.p2 = db.DPoint(box.left + 0.02 * box.width(), box.top - 0.03 * box.height())
    title.fmt = name
    view.insert_annotation(title)


def main(argv):
    parser = argparse.ArgumentParser(prog="picture.py")
    parser.add_argument("gds", nargs="?", default="build/gds/gm_core.gds")
    parser.add_argument("png", nargs="?", default="doc/gm_core_layout.png")
    parser.add_argument("--width", type=int, default=WIDTH, help="picture width in pixels")
    parser.add_argument("--outline", action="append", default=[], metavar="CELL", help="frame and name a placed block")
    options = parser.parse_args(argv[1:])
    gds, png, blocks = options.gds, options.png, options.outline
    if not os.path.isfile(gds):
        print(f"picture: no GDS at {gds}", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.set_config("ruler-color", "#000000")
    index = view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()

    top = view.cellview(index).cell
    box = top.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        print(f"picture: {gds} has nothing drawn", file=sys.stderr)
        return 1

    # block outlines with their names
    found = set()
    for instance in top.each_inst():
        if instance.cell.name in blocks:
            outline(view, instance.dbbox(), instance.cell.name)
            found.add(instance.cell.name)
    missing = sorted(set(blocks) - found)
    if missing:
        print(f"picture: {gds} places no {', '.join(missing)}", file=sys.stderr)
        return 1

    box = box.enlarged(0.02 * box.width(), 0.02 * box.height())
    height = max(1, round(options.width * box.height() / box.width()))
    view.save_image_with_options(png, options.width, height, 0, 0, 0, box, False)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
