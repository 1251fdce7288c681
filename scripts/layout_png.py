"""Render the drawn slice (build/layout/slice.gds) to a small PNG for the datasheet.

Headless, through KLayout's Python module, with the kit's layer colours
($PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp). Only the layers a
reader needs to see the floorplan are shown: wells, diffusion, poly, the
high-resistance poly marker, local interconnect and metal 1 to 4.

    $PYTHON_EXE scripts/layout_png.py [GDS] [PNG] [--width PIXELS]
"""
import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# (layer, datatype) pairs drawn, bottom to top.
SHOWN = [
    (64, 20),   # nwell
    (65, 20),   # diff
    (65, 44),   # tap
    (66, 20),   # poly
    (66, 13),   # poly resistor marker (res_high_po bodies)
    (67, 20),   # li1
    (68, 20),   # met1
    (69, 20),   # met2
    (70, 20),   # met3
    (71, 20),   # met4 (the band caps' top plates, the OP/ON runs to their pins)
]


def render(gds, png, width):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    view.set_config("default-text-size", "0.6")
    view.load_layout(gds, True)
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if os.path.exists(lyp):
        view.load_layer_props(lyp)
    # Keep only the layers listed above visible.
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        keep = (node.source_layer, node.source_datatype) in SHOWN
        node.visible = keep
        view.set_layer_properties(it, node)
        it.next()
    view.max_hier()
    view.zoom_fit()
    cv = view.active_cellview()
    box = cv.cell.dbbox()
    height = max(1, int(round(width * box.height() / box.width())))
    view.save_image(png, width, height)
    return box


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds", nargs="?", default="build/layout/slice.gds")
    ap.add_argument("png", nargs="?", default="docs/slice_layout.png")
    ap.add_argument("--width", type=int, default=1200)
    args = ap.parse_args(argv)
    if not os.path.exists(args.gds):
        print(f"layout_png: {args.gds} not found (make layout builds it)", file=sys.stderr)
        return 1
    box = render(args.gds, args.png, args.width)
    size = os.path.getsize(args.png)
    print(f"layout_png: {args.png}, {box.width():.2f} x {box.height():.2f} um, {size} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
