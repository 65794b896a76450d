# render: a PNG of a drawn cell, with the kit's layer colours
#
# Usage: $PYTHON_EXE layout/render.py build/gds/unit.gds docs/unit.png [width_px]
# Generator of docs/unit.png (make unit-png).

import os
import sys
import klayout.lay as lay

LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                   "sky130A/libs.tech/klayout/tech/sky130A.lyp")


def render(gds, png, width=900):
    if not os.path.isfile(gds):
        raise SystemExit(f"render: no layout {gds}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    if os.path.isfile(LYP):
        view.load_layer_props(LYP)
    else:
        raise SystemExit(f"render: no layer properties {LYP}")
    # the cell boundary (prBoundary) would cover the drawing: hide it
    it = view.begin_layers()
    while not it.at_end():
        lp = it.current()
        if lp.source_layer == 235 and lp.source_datatype == 4:
            lp.visible = False
            view.set_layer_properties(it, lp)
        it.next()
    view.max_hier()
    # the image takes the cell's own proportions (a wide channel block
    # would otherwise sit in a square of empty canvas), with 2% of margin
    box = view.cellview(0).cell.dbbox().enlarged(0.02 * view.cellview(0).cell.dbbox().width())
    height = int(width * box.height() / max(box.width(), 1e-9))
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(png, width, height)
    print(f"render: {png} ({width} x {height} px)")


if __name__ == "__main__":
    render(sys.argv[1], sys.argv[2], int(sys.argv[3]) if len(sys.argv) > 3 else 900)
