# startup: the start-up block (spice/startup.sp) drawn, klayout.db
#
# Usage: $PYTHON_EXE layout/startup.py build/gds/startup.gds
#
# Floor, bottom to top (um): the VSS rail (p+ tap, met1) at y 0.3 to 1.1;
# the NMOS row, drawn mirrored, every diffusion's top at y 9.0; the channel
# of met3 tracks from y 11.0, one track a net in the order of TRACKS; the
# PMOS row, every diffusion's bottom 1.4 above the channel, in one n-well;
# the VIN rail (n+ tap, met1) above the tallest PMOS. Left to right: the six
# MIM capacitors in a row over the VSS rail (x 1 to 46), then the rows.
# NMOS row: the detector's 4:1 pair as five equal units in a common-centroid
# row (r1 r2 d r3 r4, dummies at both ends), its resistor as four equal
# segments, the footers, the detector's sink and clamps and inverters, the
# supply-good bias diode and pull-down chain, then the logic in the order of
# the schematic. PMOS row: the precharge device first (left, by the VOUT
# track's start), the mirror, the inverters, the bias chain, the sense pair,
# then the logic. Each device's columns and the rows' rules are those of
# layout/sky130.py (Rows, nmos_slot, pmos_slot): every position below is a
# stated constant or the previous device's right edge plus SLOT.

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import klayout.db as db
from sky130 import (Drawer, snap, tap, res_hpo, mim, Rows, SLOT, COL,
                    read_schematic, check_size, nmos_slot, nmos_dummy, pmos_slot,
                    MODELS, mos_size, chain_size)

SCH = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "spice", "startup.sp")

# ---- vertical plan (um) -----------------------------------------------------
VSS_RAIL = (0.3, 1.1)      # p+ tap and met1
YN = 9.0                   # NMOS diffusions' top edge (the tallest is 5 um: MNd, MNr)
YT0 = 11.0                 # first track's bottom: 1.4 above the 8 x 8 capm (capm.11 1.34)
# the tracks, bottom first: the ports and the rails' tracks (RUN between VSS
# and VIN, away from EN: side by side to the left edge, EN's 100 ps fall
# pulled RUN 74 mV down at tt), then the detector's, the supply-good's and
# the logic's nets in the schematic's order
TRACKS = ["EN", "VSS", "RUN", "VIN", "VOUT",
          "nd", "DET0", "nfd", "ns", "nfr", "FT", "FTB", "PB", "DETB", "DET",
          "g", "PG0", "nh1", "PGOOD", "ENQB", "ne1", "ENQ", "D1", "nu1", "ED", "EDB",
          "Q", "QB", "nq1", "nb1", "nf1", "ng1", "PG", "S", "SB", "ns1", "ns3", "RUNB", "nr1"]
WIDTHS = {"VOUT": 1.2, "VIN": 0.8, "VSS": 0.8}   # VOUT: the precharge's 4 mA
PGAP = 1.4                 # channel top to the PMOS diffusions' bottom (gate pads' met3 0.4 above it)
PTALL = 8.0                # tallest PMOS diffusion (MPs, 16 um in 2 fingers)

# ---- the MIM capacitors (x of each capm's left edge; capm bottom at 1.6) -----
# 2.5 um between capm (capm.2a 0.84; Magic's capm.11 1.34 to another's plate,
# which lies 0.5 out), 3.0 after the two whose bottom plate is a signal (its
# via2 tab 1.2 out on the right)
YCAP = 1.6
CAPS = [("Cpg0", 1.5, 8), ("Cd", 12.0, 6), ("Cq", 20.5, 4), ("Cqb", 27.0, 4),
        ("Cs", 34.0, 4), ("Csb", 40.5, 4)]
ROWS_X = 48.5              # first diffusion of either row

# ---- the rows: (name, w, l, nf), left to right ------------------------------
# First the logic, each gate's NMOS and PMOS at one x (PAIRS, in the
# schematic's order, so that a gate's nets stay short and the latches sit by
# their MIMs); then each row on its own from one x: the detector's 4:1 pair
# under its mirror as five equal units in a common-centroid row (r1 r2 d r3
# r4, dummies at both ends), its resistor as four equal segments, the
# footers, the sink and clamps, the supply-good bias and pull-down chain; the
# precharge device, the mirror, the detector's inverters, the bias chain and
# the sense pair above. None: a dummy of the matched pair; "RR": the
# resistor; "NAME*n": a chain of n devices in series in one diffusion (names
# NAME1..NAMEn).
PAIRS = [
    (("MNp1", 0.42, 0.15, 1), ("MPp1", 0.84, 0.15, 1)),     # PB
    (("MNp2", 0.42, 0.15, 1), ("MPp2", 0.84, 0.15, 1)),     # PGOOD
    (("MNe1", 0.84, 0.15, 1), ("MPe1", 0.84, 0.15, 1)),     # ENQB = NAND(EN, PGOOD)
    (("MNe2", 0.84, 0.15, 1), ("MPe2", 0.84, 0.15, 1)),
    (("MNe3", 0.42, 0.15, 1), ("MPe3", 0.84, 0.15, 1)),     # ENQ
    (("MNt1", 0.42, 4, 1), ("MPt1", 0.84, 0.15, 1)),        # D1 (Cd)
    (("MNu1", 0.84, 0.15, 1), ("MPu1", 1.68, 0.15, 1)),     # ED = NOR(ENQB, D1)
    (("MNu2", 0.42, 0.15, 1), ("MPu2", 1.68, 0.15, 1)),
    (("MNv1", 0.42, 0.15, 1), ("MPv1", 0.84, 0.15, 1)),     # EDB
    (("MNq1", 0.42, 0.15, 1), ("MPq1", 0.84, 0.15, 1)),     # Q = NOR(EDB, QB)
    (("MNq2", 0.84, 0.15, 1), ("MPq2", 0.84, 0.15, 1)),
    (("MNb1", 0.42, 0.15, 1), ("MPb1", 1.68, 0.15, 1)),     # QB = NOR(DET, Q)
    (("MNb2", 0.42, 0.15, 1), ("MPb2", 1.68, 0.15, 1)),
    (("MNf3", 0.84, 0.15, 1), ("MPf1", 1.68, 0.15, 1)),     # FT = NOR(ENQB, Q)
    (("MNf4", 0.84, 0.15, 1), ("MPf2", 1.68, 0.15, 1)),
    (("MNf5", 0.42, 0.15, 1), ("MPf5", 0.84, 0.15, 1)),     # FTB
    (("MNg1", 2, 0.15, 1), ("MPg1", 2, 0.15, 1)),           # PG = NAND(ED, QB)
    (("MNg2", 2, 0.15, 1), ("MPg2", 2, 0.15, 1)),
    (("MNs1", 0.42, 0.15, 1), ("MPs1", 0.84, 0.15, 1)),     # S = NOR(PB, SB)
    (("MNs2", 0.84, 0.15, 1), ("MPs2", 0.84, 0.15, 1)),
    (("MNs3", 0.42, 0.15, 1), ("MPs3", 1.68, 0.15, 1)),     # SB = NOR(Q, S)
    (("MNs4", 0.42, 0.15, 1), ("MPs4", 1.68, 0.15, 1)),
    (("MNn1", 0.84, 0.15, 1), ("MPn1", 0.84, 0.15, 1)),     # RUNB = NAND(S, PG)
    (("MNn2", 0.84, 0.15, 1), ("MPn2", 0.84, 0.15, 1)),
    (("MNo", 1.5, 0.15, 1), ("MPo", 3, 0.15, 1)),           # RUN
]
NROW = [
    None, ("MNr1", 10, 1, 2), ("MNr2", 10, 1, 2), ("MNd", 10, 1, 2),
    ("MNr3", 10, 1, 2), ("MNr4", 10, 1, 2), None,   # common centroid, 4:1
    "RR",
    ("MNf1", 8, 0.15, 2), ("MNf2", 8, 0.15, 2),     # footers (FT)
    ("MNl", 0.42, 4, 1), ("MNz", 0.42, 0.15, 1), ("MNy", 0.42, 0.15, 1),
    ("MNd1", 0.42, 0.15, 1), ("MNd2", 0.42, 0.15, 1),
    ("MNk", 1, 1, 1), ("MNw*8", 0.42, 8, 1),
]
PROW = [
    ("MPpre", 32, 0.15, 8),                         # precharge: 8 x 4 um, drain in met4
    ("MPm1", 4, 1, 1), ("MPm2", 4, 1, 1),           # mirror
    ("MPd1", 0.84, 0.15, 1), ("MPd2", 0.84, 0.15, 1),
    ("MPk*4", 0.42, 8, 1), ("MPs", 16, 1, 2), ("MPh1", 4, 0.15, 1), ("MPh2", 4, 1, 1),
]
DUMMY = (10, 1, 2)          # the matched pair's unit
RR = (1, 28, 4)             # res_high_po w, l, segments: 4 x 7 um
RSEG_PITCH = 2.0            # segment to segment (1 um of body, 1 um apart)
RY0 = 2.0                   # the lowest segment's body bottom


def _chain_nets(devs, base, n):
    """A chain's outer nets (drain, gate, source): the schematic writes it
    from the drain end (MNw1's drain is PG0) or from the source end (MPk1's
    source is VIN); every gate on one net."""
    ds = [devs[f"{base}{i}"]["nets"] for i in range(1, n + 1)]
    gates = {t[1] for t in ds}
    assert len(gates) == 1, f"{base}: the chain's gates differ"
    if all(ds[i][2] == ds[i + 1][0] for i in range(n - 1)):
        return ds[0][0], gates.pop(), ds[-1][2]
    assert all(ds[i][0] == ds[i + 1][2] for i in range(n - 1)), f"{base}: not a series chain"
    return ds[-1][0], gates.pop(), ds[0][2]


def draw(path):
    devs = read_schematic(SCH, "startup")
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("startup")
    d = Drawer(ly, top)
    rows = Rows(d, TRACKS, YT0, WIDTHS)
    yp = snap(rows.top + PGAP)              # PMOS diffusions' bottom
    vin_rail = (snap(yp + PTALL + 1.4), snap(yp + PTALL + 2.2))
    placed = set()

    def one(item, x, upper):
        """Draw one item of a row at x; return its diffusion's right edge."""
        if item is None:
            return nmos_dummy(d, "nfet_lvt", *DUMMY, x, YN, VSS_RAIL[1])
        if item == "RR":
            placed.add("RR")
            return _resistor(d, rows, devs, x)
        name, w, l, nf = item
        n = 0
        if "*" in name:
            base, n = name.split("*")
            n = int(n)
            for i in range(1, n + 1):
                check_size(devs, f"{base}{i}", w, l)
                placed.add(f"{base}{i}")
            nets = _chain_nets(devs, base, n)
            kind = MODELS[devs[f"{base}1"]["model"]]
        else:
            check_size(devs, name, w, l, nf)
            nets = devs[name]["nets"][:3]
            kind = MODELS[devs[name]["model"]]
            placed.add(name)
        assert kind.startswith("p" if upper else "n"), name
        if upper:
            return pmos_slot(d, rows, nets, kind, w, l, nf, x, yp, vin_rail[0], "VIN",
                             chain_n=n, wide_drain=(name == "MPpre"))
        return nmos_slot(d, rows, nets, kind, w, l, nf, x, YN, VSS_RAIL[1], chain_n=n)

    # ---- the logic: each pair at one x ---------------------------------------
    x = ROWS_X
    for nitem, pitem in PAIRS:
        x = max(one(nitem, x, False), one(pitem, x, True)) + SLOT
    # ---- then each row on its own ------------------------------------------
    x2 = x
    for item in NROW:
        x = one(item, x, False) + SLOT
    nx_end = x - SLOT
    x = x2
    for item in PROW:
        x = one(item, x, True) + SLOT
    px_end = x - SLOT

    # ---- MIM capacitors ---------------------------------------------------
    for name, cx, size in CAPS:
        dv = devs[name]
        assert (dv["p"]["w"], dv["p"]["l"]) == (size, size), name
        tnet, bnet = dv["nets"]          # top plate (met4) first
        c = mim(d, cx, YCAP, size, size)
        m3 = c["m3"]
        if bnet == "VSS":
            # the bottom plate down to the VSS rail: met3 tab, via2 and via1
            d.box("met3", m3[0], VSS_RAIL[0], m3[2], m3[1])
            d.via("met1", "met3", m3[0] + 0.5, VSS_RAIL[0], m3[2] - 0.5, VSS_RAIL[1])
        else:
            # a signal bottom plate: a tab 1.2 out on the right, via2, met2 up
            tab = (m3[2] - 0.1, m3[3] - 1.2, cx + size + 1.2, m3[3])
            d.box("met3", *tab)
            d.via("met2", "met3", tab[2] - 0.45, tab[1] + 0.2, tab[2] - 0.05, tab[3] - 0.2)
            rows.column(bnet, tab[2] - 0.45, tab[2] - 0.05, tab[1] + 0.2, "met2")
        # the top plate: a met4 column up from the capm's middle
        mx = snap(cx + size / 2)
        rows.column(tnet, mx - COL, mx + COL, YCAP + size - 0.5, "met4")
        placed.add(name)

    # ---- rails and their tracks ---------------------------------------------
    W = snap(max(nx_end, px_end) + 1.5)
    tap(d, "p", 0.3, VSS_RAIL[0], W - 0.3, VSS_RAIL[1])
    nw = (ROWS_X - 1.6, yp - 1.1, px_end + 1.3, vin_rail[1] + 0.4)
    d.box("nwell", *nw)
    tap(d, "n", ROWS_X - 1.2, vin_rail[0], px_end + 0.9, vin_rail[1])
    # VSS track: a met2 column up from the rail at the left edge
    d.via("met1", "met2", 0.4, VSS_RAIL[0], 1.0, VSS_RAIL[1])
    rows.column("VSS", 0.4, 1.0, VSS_RAIL[0], "met2")
    # VIN track: the rail's met1 runs left of the n-well to a stack and a met4
    # column down
    d.box("met1", ROWS_X - 3.2, vin_rail[0], ROWS_X - 1.2, vin_rail[1])
    d.via("met1", "met4", ROWS_X - 3.0, vin_rail[0], ROWS_X - 2.2, vin_rail[1])
    rows.column("VIN", ROWS_X - 3.0, ROWS_X - 2.2, vin_rail[1], "met4")
    # the ports EN, RUN and VOUT run on to the left edge
    rows.finish(extend={n: (0.3, 0.3 + COL) for n in ("EN", "RUN", "VOUT")})

    missing = set(devs) - placed
    if missing:
        raise SystemExit(f"startup: not drawn: {sorted(missing)}")

    # ---- ports --------------------------------------------------------------
    H = snap(vin_rail[1] + 0.8)
    d.label("met1", "VSS", 0.3, VSS_RAIL[0], 3.3, VSS_RAIL[1])
    d.label("met1", "VIN", ROWS_X - 3.2, vin_rail[0], ROWS_X - 1.4, vin_rail[1])
    for net in ("EN", "RUN", "VOUT"):
        t1, t2 = rows.ty[net]
        d.label("met3", net, 0.3, t1, 1.3, t2)
    # VOUT also on the precharge's met4 drain strap, where the regulator's
    # VOUT bus lands (its 4 to 7 mA then skip the 1.2 um track, about 5 ohm
    # to the left edge)
    pre = [c for c in rows.cols if c[0] == "VOUT" and c[4] == "met4" and c[2] - c[1] > 1.0]
    assert len(pre) == 1, "VOUT: the precharge's drain strap"
    _, a, b, yv, _ = pre[0]
    d.label("met4", "VOUT", a, yv - 1.5, b, yv)
    d.box("prbnd", 0, 0, W, H)
    ly.write(path)
    print(f"startup: {W:.2f} x {H:.2f} um, {len(TRACKS)} tracks, NMOS row to x {nx_end:.2f}, "
          f"PMOS row to x {px_end:.2f}")


def _resistor(d, rows, devs, x):
    """RR as four equal horizontal segments, one above the other at a
    pitch of RSEG_PITCH, in series by met1 jumpers at alternate ends
    (right, left, right); ns at the lowest segment's left head and nfr at
    the highest's, each in its own column left of the resistor. x: where the
    slot starts (the previous device's diffusion + SLOT). Returns the next
    device's x."""
    w, l, n = RR
    dv = devs["RR"]
    assert (dv["p"]["w"], dv["p"]["l"]) == (w, l), "RR"
    a, b = dv["nets"][:2]                  # ns, nfr (body VSS: the substrate)
    seg = l / n
    # 2.1 um heads; the left columns at x .. x + 1.2; body starts 2.1 past
    # the left head's start; 1.5 um more past the NMOS before it
    rx = snap(x + 1.5)
    bx = snap(rx + 2.0 + 2.1)
    heads = [res_hpo(d, bx, RY0 + i * RSEG_PITCH, w, seg, implants=False) for i in range(n)]
    # one rpm, psdm and npc over the four segments (rpm.2: 0.84 apart or one)
    y2 = RY0 + (n - 1) * RSEG_PITCH + w
    d.box("rpm", bx - 2.3, RY0 - 0.29, bx + seg + 2.3, y2 + 0.29)
    d.box("psdm", bx - 2.21, RY0 - 0.11, bx + seg + 2.21, y2 + 0.11)
    d.box("npc", bx - 2.195, RY0 - 0.095, bx + seg + 2.195, y2 + 0.095)
    for i in range(n - 1):
        side = 1 if i % 2 == 0 else 0
        h1, h2 = heads[i][side], heads[i + 1][side]
        d.box("met1", h1[0], h1[1], h1[2], h2[3])
    for net, hd, cx in ((a, heads[0][0], rx), (b, heads[-1][0], rx + 0.8)):
        d.box("met1", cx, hd[1], hd[2], hd[3])
        d.via("met1", "met2", cx, hd[1], cx + COL, hd[3])
        rows.column(net, cx, cx + COL, hd[1], "met2")
    return snap(bx + seg + 2.1 + 0.1)


if __name__ == "__main__":
    draw(sys.argv[1] if len(sys.argv) > 1 else "build/gds/startup.gds")
