# unit: one unit converter drawn (2:1 cell and its gate driver), klayout.db
#
# Usage: $PYTHON_EXE layout/unit.py build/gds/unit.gds
#
# Floorplan, bottom to top: a channel of seven tracks along the bottom
# edge; over it, side by side, the power stage's switch row (left) and the
# gate driver (right, drawn upside down so that its stubs face the channel
# too); over both, the MIM array in its p+ ring. Every stub comes down from
# above onto its own track, so no two stubs cross and the tracks' order is
# free: the gate nets nearest the blocks (shortest risers), the rails below.
# The rails are met3; the gate tracks met4, further from the substrate and
# the met2 stubs under them (6 fF less on the four gate nets than in met3).

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import klayout.db as db
from sky130 import Drawer, snap, IMP
from sc_cell import sc_cell
from gdrv import gdrv

# the channel's tracks, top to bottom, and their widths (rails met3, gate
# tracks met4)
TRACKS = ["G1", "G2", "G3", "G4", "VIN", "VOUT", "VSS"]
RAILS = ("VIN", "VOUT", "VSS")
TRACK_W = {"G1": 0.6, "G2": 0.6, "G3": 0.6, "G4": 0.6,   # a gate's charge, ~0.1 pC in 50 ps
           "VIN": 3.0, "VOUT": 3.0, "VSS": 3.0}          # packet current, ~20 mA peaks
# space above each track (met3.2 and met4.2: 0.3): 0.6 under the blocks' edges
# and between the rails; 1.5 round the gate tracks, whose side coupling to
# their neighbours had set most of their wiring charge at 0.6
SPACE = {"G1": 0.6, "G2": 1.5, "G3": 1.5, "G4": 1.5, "VIN": 1.5, "VOUT": 0.6, "VSS": 0.6}
BOTTOM = 0.6      # the lowest track to the bottom edge
MARGIN = 0.2      # the cell boundary past the array ring's implant on three sides
DRV_GAP = 2.0     # the switch row's outer ring to the driver (implants 0.13 each)
# PH and RUN leave the driver on its top edge (upside down): each goes up
# on its stub, right on a met2 run over the driver's top edge, and down a
# met2 column beside the driver to the bottom edge, where it is labelled
PW, PS = 0.32, 1.5          # their width and columns' space (met2.1 0.14, met2.2
                            # 0.14; 1.5 keeps PH's coupling to RUN small)
RUN_Y, PH_Y = 0.3, 0.92     # their runs over the driver's top edge
COL_X = 0.6                 # RUN's column past the driver's right edge; PH's
                            # one PW + PS further right
SHEET_GAP = 0.3             # PH's run to the array's sheet


def draw(path):
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("unit")
    d = Drawer(ly, top)

    # the channel: every track at its width, with met3 space between; the
    # blocks' bottom edges lie on its top
    yb = snap(BOTTOM + sum(TRACK_W.values()) + sum(SPACE.values()))

    # the driver, drawn upright in a scratch cell, then placed upside down
    # (mirrored about x) with its stub edge on yb
    tmp = ly.create_cell("gdrv_scratch")
    gs = gdrv(Drawer(ly, tmp), 0.0, 0.0)
    _, _, gw, gh = gs["bbox"]
    # the power stage: its switch row on the left, the array lifted so that
    # its sheet clears PH's run over the driver
    tl = db.Layout()
    tl.dbu = 0.001
    rel = sc_cell(Drawer(tl, tl.create_cell("trial")), 0.0, 0.0)
    rise = snap(max(0.0, gh + PH_Y + PW + SHEET_GAP - (rel["sheet"][1] - rel["bbox"][1])))
    sc = sc_cell(d, MARGIN, yb, rise)
    gx = snap(sc["row"][2] + DRV_GAP)              # the driver's left edge
    tr = db.Trans(db.Trans.M0, int(round(gx / ly.dbu)), int(round((yb + gh) / ly.dbu)))
    for li in ly.layer_indexes():
        top.shapes(li).insert(tmp.shapes(li), tr)
    ly.delete_cell(tmp.cell_index())

    def mv(b):      # a driver shape's box in the unit
        return (snap(gx + b[0]), snap(yb + gh - b[3]), snap(gx + b[2]), snap(yb + gh - b[1]))
    gd = {k: mv(v) for k, v in gs.items()}
    assert gd["bbox"][1] == yb and gd["bbox"][3] + PH_Y + PW + SHEET_GAP <= sc["sheet"][1] + 1e-6

    # ---- the channel: each net's stubs down to its track, via2 onto it
    y = yb
    for net in TRACKS:
        y -= SPACE[net]
        w = TRACK_W[net]
        ty1, ty2 = snap(y - w), snap(y)
        a, b = sc[net], gd[net]
        d.box("met2", a[0], ty1, a[2], a[1])
        d.box("met2", b[0], ty1, b[2], b[1])
        tx1, tx2 = min(a[0], b[0]), max(a[2], b[2])
        m = "met3" if net in RAILS else "met4"
        d.box(m, tx1, ty1, tx2, ty2)
        d.via("met2", m, a[0], ty1, a[2], ty2)
        d.via("met2", m, b[0], ty1, b[2], ty2)
        if net in RAILS:
            d.label("met3", net, tx1, ty1, tx2, ty2)
        y = ty1
    assert abs(y - BOTTOM) < 1e-6

    # ---- PH and RUN: up, right over the driver's top edge, down its right
    # side to the bottom edge
    gtop, gright = gd["bbox"][3], gd["bbox"][2]
    for i, (net, ry) in enumerate((("RUN", RUN_Y), ("PH", PH_Y))):
        s = gd[net]
        cx = snap(gright + COL_X + i * (PW + PS))
        d.box("met2", s[0], s[1], s[2], gtop + ry + PW)         # up
        d.box("met2", s[0], gtop + ry, cx + PW, gtop + ry + PW)  # right
        d.box("met2", cx, 0.0, cx + PW, gtop + ry + PW)          # down
        d.label("met2", net, cx, 0.0, cx + PW, 1.0)
    # the driver's VSS ring to the array's p+ ring: met1 over the gap
    # between them, along the driver's top edge
    d.box("met1", gd["bbox"][0] + 0.13, gtop - 0.13 - 0.6, gright - 0.13, sc["ring"][1] + 0.5)

    bx1 = sc["ring"][0] - IMP - MARGIN
    bx2 = sc["ring"][2] + IMP + MARGIN
    by2 = sc["ring"][3] + IMP + MARGIN
    assert gright + COL_X + 2 * PW + PS <= bx2
    d.box("prbnd", bx1, 0.0, bx2, by2)
    ly.write(path)
    print(f"unit: {bx2 - bx1:.2f} x {by2:.2f} um, tracks top to bottom {TRACKS}")


if __name__ == "__main__":
    draw(sys.argv[1] if len(sys.argv) > 1 else "build/gds/unit.gds")
