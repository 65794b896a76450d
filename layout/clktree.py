# clktree: the clock buffer with its glitch-free enable (spice/clktree.sp)
# drawn, klayout.db
#
# Usage: $PYTHON_EXE layout/clktree.py build/gds/clktree.gds
#
# Floor, bottom to top (um): the VSS rail (p+ tap, met1) at y 0.3 to 1.1;
# the NMOS row, drawn mirrored, every diffusion's top at y 4.5; the channel
# of met3 tracks from y 5.7 in the order of TRACKS; the
# PMOS row, its diffusions' bottom 1.4 above the channel, in one n-well; the
# VDDC rail (n+ tap, met1) above it. Left to right, each gate's NMOS and PMOS
# at one x (PAIRS): the EN Schmitt trigger, CEN's NAND, the CLK input NAND
# and CLKI's inverter (CLKB and CLKI start here, as near their latches as
# the input stage can be), the master and the slave latch (the enable
# flip-flop) and beside it the gating NAND, then the CK driver at the right
# edge, where
# CK leaves the block toward the comparator on a short 0.8 um track. Each
# device's columns and the rows' rules are those of layout/sky130.py (Rows,
# nmos_slot, pmos_slot): every position is a stated constant or the previous
# pair's right edge plus SLOT.

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import klayout.db as db
from sky130 import (Drawer, snap, tap, Rows, SLOT, COL, read_schematic, check_size,
                    nmos_slot, pmos_slot, MODELS)

SCH = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "spice", "clktree.sp")

VSS_RAIL = (0.3, 1.1)      # p+ tap and met1
YN = 4.5                   # NMOS diffusions' top (the tallest is 2 um: MON)
YT0 = 5.7                  # first track's bottom, 0.55 over the NMOS gate pads
# the tracks, bottom first; nets on one line share a height, each in its own
# stretch of x (the pairs' order below puts them there; Rows.finish checks
# that they lie apart). EN and CLK from the left edge with VSS between them;
# CLKB and CLKI apart. Seven heights for 24 nets: a channel of 24 tracks put
# 26 fF of wire on CLKB, 21 fF on CLKI and 380 ps more between CLK and CK
# at tt (extracted, against the schematic)
TRACKS = [("EN", "CEN", "NI1", "M", "LK1", "GN", "CK"),
          ("VSS", "ENS", "MB", "LK2", "CKB"),
          ("CLK", "CLKI"),
          ("VDDC", "NCE", "MK1", "ENL"),
          ("ESN", "S"),
          ("ESP", "CLKB"),
          ("ENSB", "MK2")]
WIDTHS = {"CK": 0.8, "VSS": 0.8, "VDDC": 0.8}
PGAP = 1.4                 # channel top to the PMOS diffusions' bottom
PTALL = 2.0                # tallest PMOS diffusion (MOP: 4 um in 2 fingers)
X0 = 3.0                   # first diffusion

# (NMOS, PMOS) at one x, left to right: (name, w, l, nf)
PAIRS = [
    (("MS1N", 0.42, 0.15, 1), ("MS1P", 0.84, 0.15, 1)),     # Schmitt, EN in
    (("MS2N", 0.42, 0.15, 1), ("MS2P", 0.84, 0.15, 1)),
    (("MS3N", 0.42, 0.15, 1), ("MS3P", 0.42, 0.15, 1)),
    (("MS4N", 0.42, 0.15, 1), ("MS4P", 0.84, 0.15, 1)),     # ENS
    (("MCEN1", 0.84, 0.15, 1), ("MCEP1", 0.84, 0.15, 1)),   # CEN = NAND(ENSB, S)
    (("MCEN2", 0.84, 0.15, 1), ("MCEP2", 0.84, 0.15, 1)),
    (("MI1M", 1, 0.15, 1), ("MI1Q", 0.42, 0.15, 1)),        # CLKB = NAND(CLK, CEN)
    (("MI1N", 1, 0.15, 1), ("MI1P", 1, 0.15, 1)),
    (("MI2N", 1, 0.15, 1), ("MI2P", 1, 0.15, 1)),           # CLKI
    (("MMTN", 0.42, 0.15, 1), ("MMTP", 0.42, 0.15, 1)),     # master latch
    (("MMIN", 0.42, 0.15, 1), ("MMIP", 0.84, 0.15, 1)),
    (("MMK4", 0.42, 0.15, 1), ("MMK1", 0.42, 0.15, 1)),
    (("MMK3", 0.42, 0.15, 1), ("MMK2", 0.42, 0.15, 1)),
    (("MLTN", 0.42, 0.15, 1), ("MLTP", 0.42, 0.15, 1)),     # slave latch
    (("MLIN", 0.42, 0.15, 1), ("MLIP", 0.84, 0.15, 1)),     # ENL
    (("MLK4", 0.42, 0.15, 1), ("MLK1", 0.42, 0.15, 1)),
    (("MLK3", 0.42, 0.15, 1), ("MLK2", 0.42, 0.15, 1)),
    (("MG1N", 1.5, 0.15, 1), ("MG1P", 1.68, 0.15, 1)),      # CKB = NAND(CLKI, ENL)
    (("MG2N", 1.5, 0.15, 1), ("MG2P", 1.68, 0.15, 1)),
    (("MON", 2, 0.15, 1), ("MOP", 4, 0.15, 2)),             # CK driver
]


def draw(path):
    devs = read_schematic(SCH, "clktree")
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("clktree")
    d = Drawer(ly, top)
    rows = Rows(d, TRACKS, YT0, WIDTHS)
    yp = snap(rows.top + PGAP)
    rail = (snap(yp + PTALL + 1.4), snap(yp + PTALL + 2.2))
    placed = set()

    def one(item, x, upper):
        name, w, l, nf = item
        check_size(devs, name, w, l, nf)
        nets = devs[name]["nets"][:3]
        kind = MODELS[devs[name]["model"]]
        assert kind.startswith("p" if upper else "n"), name
        placed.add(name)
        if upper:
            return pmos_slot(d, rows, nets, kind, w, l, nf, x, yp, rail[0], "VDDC")
        return nmos_slot(d, rows, nets, kind, w, l, nf, x, YN, VSS_RAIL[1])

    x = X0
    for nitem, pitem in PAIRS:
        x = max(one(nitem, x, False), one(pitem, x, True)) + SLOT
    x_end = x - SLOT
    W = snap(x_end + 1.5)

    # rails, and their tracks at the left edge
    tap(d, "p", 0.3, VSS_RAIL[0], W - 0.3, VSS_RAIL[1])
    d.box("nwell", X0 - 1.6, yp - 1.1, x_end + 1.3, rail[1] + 0.4)
    tap(d, "n", X0 - 1.2, rail[0], x_end + 0.9, rail[1])
    d.via("met1", "met2", 0.4, VSS_RAIL[0], 1.0, VSS_RAIL[1])
    rows.column("VSS", 0.4, 1.0, VSS_RAIL[0], "met2")
    d.box("met1", 0.3, rail[0], X0 - 1.2, rail[1])
    d.via("met1", "met4", 0.4, rail[0], 1.0, rail[1])
    rows.column("VDDC", 0.4, 1.0, rail[1], "met4")
    # CLK and EN from the left edge; CK out at the right edge
    rows.finish(extend={"CLK": (0.3, 0.3 + COL), "EN": (0.3, 0.3 + COL),
                        "CK": (W - 0.3 - COL, W - 0.3)})
    missing = set(devs) - placed
    if missing:
        raise SystemExit(f"clktree: not drawn: {sorted(missing)}")

    H = snap(rail[1] + 0.8)
    d.label("met1", "VSS", 1.3, VSS_RAIL[0], 4.3, VSS_RAIL[1])
    d.label("met1", "VDDC", 0.3, rail[0], 1.3, rail[1])
    for net in ("CLK", "EN"):
        t1, t2 = rows.ty[net]
        d.label("met3", net, 0.3, t1, 1.3, t2)
    t1, t2 = rows.ty["CK"]
    d.label("met3", "CK", W - 1.3, t1, W - 0.3, t2)
    d.box("prbnd", 0, 0, W, H)
    ly.write(path)
    print(f"clktree: {W:.2f} x {H:.2f} um, {len(rows.ty)} nets on {len(TRACKS)} tracks")


if __name__ == "__main__":
    draw(sys.argv[1] if len(sys.argv) > 1 else "build/gds/clktree.gds")
