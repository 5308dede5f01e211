"""Layout picture of a drawn cell."""

import argparse
import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech",
                                "klayout", "tech", "sg13g2.lyp")

# layers to hide: implants, markers and text that cover the devices in the picture
HIDDEN = {(44, 0), (7, 0), (14, 0), (1, 25), (8, 25), (10, 25), (30, 25), (5, 25), (6, 25),
          (8, 2), (10, 2), (30, 2), (235, 4), (63, 0)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell", help="cell name, read from build/layout/CELL.gds")
    parser.add_argument("--gds", help="layout to read instead")
    parser.add_argument("--out", help="picture to write (default doc/CELL_layout.png)")
    parser.add_argument("--width", type=int, default=1200, help="picture width in pixels")
    args = parser.parse_args()

    gds = args.gds or os.path.join(ROOT, "build", "layout", f"{args.cell}.gds")
    out = args.out or os.path.join(ROOT, "doc", f"{args.cell}_layout.png")
    if not os.path.isfile(gds):
        print(f"layout_png: no layout {gds}; run make layout", file=sys.stderr)
        return 1

    # load the cell with the kit's layer colours
    print(f"layout_png: reading {gds}", flush=True)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    if os.path.isfile(LAYER_PROPERTIES):
        view.load_layer_props(LAYER_PROPERTIES)
    layout = view.active_cellview().layout()
    top = layout.cell(args.cell)
    if top is None:
        print(f"layout_png: {gds} holds no cell {args.cell}", file=sys.stderr)
        return 1
    view.active_cellview().cell = top
    view.max_hier()

    # hide the layers that only obscure the picture
    node = view.begin_layers()
    while not node.at_end():
        properties = node.current()
        if (properties.source_layer, properties.source_datatype) in HIDDEN:
            properties.visible = False
            view.set_layer_properties(node, properties)
        node.next()

    # size the picture to the cell's aspect ratio
    box = top.dbbox()
    height = max(100, int(args.width * box.height() / box.width()))
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))
    os.makedirs(os.path.dirname(out), exist_ok=True)
    view.save_image(out, args.width, height)
    print(f"layout_png: wrote {out} ({args.width} x {height} pixels, "
          f"{box.width():.2f} x {box.height():.2f} um)", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
