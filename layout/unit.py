# unit: one unit converter drawn (2:1 cell over its gate driver), klayout.db
#
# Usage: $PYTHON_EXE layout/unit.py build/gds/unit.gds

import os
import sys
import itertools

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import klayout.db as db
from sky130 import Drawer, snap
from sc_cell import sc_cell
from gdrv import gdrv

NETS = ["G1", "G2", "G3", "G4", "VIN", "VOUT", "VSS"]
RAILS = ("VIN", "VOUT", "VSS")
TRACK_W = {"G1": 0.6, "G2": 0.6, "G3": 0.6, "G4": 0.6,   # a gate's charge, ~0.1 pC in 50 ps
           "VIN": 3.0, "VOUT": 3.0, "VSS": 3.0}          # packet current, ~20 mA peaks
SPACE3 = 0.6      # between met3 tracks (met3.2: 0.3), and to the blocks' edges
CLEAR2 = 0.5      # met2 stubs of different nets side by side (met2.2: 0.14)


def track_order(sc, gd):
    """Order of the tracks, top to bottom, so that no stub coming down from
    the power stage crosses one coming up from the driver: where a top stub of
    net A and a bottom stub of net B share x, A's track must be above B's."""
    def overlap(a, b):
        return a[0] - CLEAR2 < b[2] and b[0] - CLEAR2 < a[2]
    above = {(a, b) for a in NETS for b in NETS
             if a != b and overlap(sc[a], gd[b])}
    for order in itertools.permutations(NETS):
        pos = {n: i for i, n in enumerate(order)}
        if all(pos[a] < pos[b] for a, b in above):
            return list(order)
    raise SystemExit(f"unit: no track order; the stubs cross ({sorted(above)})")


def draw(path):
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("unit")
    d = Drawer(ly, top)

    # driver first, at the origin; its top edge sets the channel
    gd = gdrv(d, 0.0, 0.0)
    gx1, gy1, gx2, gy2 = gd["bbox"]
    # the channel: every track at its width, with met3 space between
    chan = SPACE3 + sum(TRACK_W.values()) + SPACE3 * len(NETS)
    # the power stage's stubs are placed relative to its own origin: draw it
    # into a scratch layout to read them, then draw it for real
    tl = db.Layout()
    tl.dbu = 0.001
    sc_rel = sc_cell(Drawer(tl, tl.create_cell("trial")), 0.0, 0.0)
    sx1, sy1, sx2, sy2 = sc_rel["bbox"]
    y0 = snap(gy2 + chan - sy1)
    x0 = snap((gx1 + gx2) / 2 - (sx1 + sx2) / 2)
    sc = sc_cell(d, x0, y0)
    ytop_chan = sc["bbox"][1]
    order = track_order(sc, gd)

    y = ytop_chan - SPACE3
    for net in order:
        w = TRACK_W[net]
        ty1, ty2 = snap(y - w), snap(y)
        a, b = sc[net], gd[net]
        # met2 down from the power stage's stub and up from the driver's
        d.box("met2", a[0], ty1, a[2], a[1])
        d.box("met2", b[0], b[3], b[2], ty2)
        # the track, with via2 over each stub's crossing
        tx1 = min(a[0], b[0])
        tx2 = max(a[2], b[2])
        d.box("met3", tx1, ty1, tx2, ty2)
        d.via("met2", "met3", a[0], ty1, a[2], ty2)
        d.via("met2", "met3", b[0], ty1, b[2], ty2)
        if net in RAILS:
            d.label("met3", net, tx1, ty1, tx2, ty2)
        y = ty1 - SPACE3

    # PH and RUN: the driver's bottom stubs, 1 um further down, labelled
    for net in ("PH", "RUN"):
        s = gd[net]
        d.box("met2", s[0], s[1] - 1.0, s[2], s[1])
        d.label("met2", net, s[0], s[1] - 1.0, s[2], s[1])

    bx1 = min(gx1, sc["bbox"][0]) - 0.5
    bx2 = max(gx2, sc["bbox"][2]) + 0.5
    by1 = gy1 - 1.5
    by2 = sc["bbox"][3] + 0.5
    d.box("prbnd", bx1, by1, bx2, by2)
    ly.write(path)
    print(f"unit: {bx2 - bx1:.2f} x {by2 - by1:.2f} um, tracks top to bottom {order}")


if __name__ == "__main__":
    draw(sys.argv[1] if len(sys.argv) > 1 else "build/gds/unit.gds")
