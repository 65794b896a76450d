# gdrv: layout of the break-before-make gate driver (spice/gdrv.sp)

import os
import klayout.db as db
from sky130 import Drawer, mos, tap, ring, snap, SDW, IMP

# The devices, (name, kind, w, l, nf, drain, gate, source), read from the
# schematic (spice/gdrv.sp), where their sizes and reasons are: the PMOS row,
# the NMOS row, and S3's pull-down XG3N (body and source VOUT, in the deep
# n-well at the left end).
SCHEMATIC = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "spice", "gdrv.sp")
KIND = {"sky130_fd_pr__pfet_01v8": "pfet", "sky130_fd_pr__pfet_01v8_lvt": "pfet_lvt",
        "sky130_fd_pr__nfet_01v8": "nfet", "sky130_fd_pr__nfet_01v8_lvt": "nfet_lvt"}


def _read(path):
    prow, nrow, g3n = [], [], None
    with open(path) as f:
        for line in f:
            t = line.split()
            if not t or not t[0].upper().startswith("X") or len(t) < 6:
                continue
            if t[5] not in KIND:
                raise SystemExit(f"gdrv: {t[0]} in {path}: no drawing for model {t[5]}")
            p = dict(kv.split("=", 1) for kv in t[6:])
            dev = (t[0][1:], KIND[t[5]], float(p["w"]), float(p["l"]), int(p["nf"]), t[1], t[2], t[3])
            if t[4] == "VOUT":
                g3n = dev
            elif KIND[t[5]].startswith("p"):
                prow.append(dev)
            else:
                nrow.append(dev)
    if g3n is None or not prow or not nrow:
        raise SystemExit(f"gdrv: {path} does not hold the driver's devices")
    return prow, nrow, g3n


PROW, NROW, G3N = _read(SCHEMATIC)
FINALS = {"G1P": "G1", "G2P": "G2", "G3P": "G3", "G4P": "G4"}

# Placement, left to right: each slot a PMOS over an NMOS (None: the row has
# nothing there), at the x it states (um from the driver's inner origin, the
# VSS ring's outer left edge less IMP; the diffusion's left edge). The stage
# order keeps every net's devices within a few stages (the loop BRN, G4,
# G4S, ARN, G2, G2S back to BRN is folded so that no feedback net runs the
# whole length). A device whose source is off the rail stands just left of
# the device whose drain that node is. Pitch: each device starts GAP (0.9)
# past the diffusion of the one before it in its row; an inverter's PMOS
# stands right over its NMOS (their gate pads and drain risers share a
# column). XG3N stands under G3P, in its deep n-well at the left end.
SLOTS = [
    # PMOS     NMOS     x PMOS  x NMOS
    ("G3P",   "G3N",    5.78,   5.78),     # G3 = not BRN (G3N in the deep n-well)
    ("G3SP2", "G3SN",  10.88,  11.08),     # G3S; G3SN 0.2 right so that its NP
    ("G3SP1", None,    14.73,   None),     #   gate pad clears G3SP2's G3 pad
    ("G4P",   "G4N",   16.86,  16.86),     # G4 = not BRN
    ("G4SP",  "G4SN",  18.99,  18.99),     # G4S = not G4
    ("ARP1",  "ARN1",  20.66,  20.66),     # ARN = NAND(G3S, G4S)
    ("ARP2",  "ARN2",  22.79,  22.79),
    ("BRP2",  "BRN1",  24.92,  24.92),     # BRN = NAND3(G1D, G2S, NP)
    ("BRP3",  "BRN2",  27.05,  27.05),
    ("BRP1",  "BRN3",  29.18,  29.18),
    ("G2SP",  "G2SN",  31.31,  31.31),     # G2S = not G2
    ("G2P",   "G2N",   32.98,  32.98),     # G2 = not ARN
    ("G1DP",  "G1DN",  36.03,  36.03),     # G1D = not G1S
    ("G1SP",  "G1SN",  37.70,  37.70),     # G1S = not G1
    ("G1P",   "G1N",   39.37,  39.37),     # G1 = not A1
    ("A1P2",  "A1N2",  42.42,  42.42),     # A1 = NOR(NP, ARN)
    ("A1P1",  "A1N1",  44.09,  44.09),
    ("NPP1",  "NPN1",  45.76,  45.76),     # NP = NAND(PH, RUN)
    ("NPP2",  "NPN2",  47.89,  47.89),
]
# RUN rises from the bottom edge on its own met2 column right of NPN2; PH on
# NPN1's gate column. W: the VSS ring's outer width (NPP2's diffusion, its
# n-well and tap margin and the ring bar).
RUN_X = (49.62, 49.94)
W = 51.04

# The channel between the rows: each net on one met1 track (index from the
# bottom, track k at y = YNT + CLEAR + k * PITCH), its risers in met2 from
# the devices' gate pads and first drain strips. Nets whose spans lie apart
# share a track; where an NMOS riser and a PMOS riser share a column, the
# NMOS net's track lies below the PMOS net's (checked in gdrv()).
TRACKS = {
    "BRN": 0, "G2": 0, "G1S": 0, "PH": 0, "RUN": 0,
    "NP": 1,
    "G3": 2, "G3S": 2, "ARN": 2,
    "G4": 3, "G4S": 3, "G1D": 3, "A1": 3,
    "G2S": 4, "G1": 4,
}
NTRACKS = 5
# the VSS and VIN stubs on the top edge: left edges, um from the inner origin
VSS_STUB_X = 8.33
VIN_STUB_X = 11.93
RAILS = ("VIN", "VSS", "VOUT")

RING = 0.6     # VSS ring bar = the NMOS source bus (mos src_bus 0.6)
GAP = 0.9      # diffusion to diffusion in a row: the next gate pad (0.62) and met2 space 0.28
PAD = 0.32     # riser, via pad and track width: via1 0.15 + 2 x 0.085 (via.4a/.5a)
TSP = 0.3      # track to track: 0.3, not met1.2's 0.14, halves the side coupling
PITCH = PAD + TSP
SPACE = 0.2    # met2 space kept between risers of different nets (met2.2 0.14)
BAR = 0.7      # gate bar and its npc past the diffusion (BAR_GAP 0.3 + BAR_H 0.35 + 0.05)
SRC = 1.0      # source bus past the diffusion (SRC_GAP 0.4 + bus 0.6)
LIFT = 0.2     # an off-rail NMOS source bus above the ring bar (met1.2 0.14)
CLEAR = 0.3    # metal clearance of the channel to the rows
NW_TAP = 0.3   # p+ tap to n-well (difftap.11 0.13) and n-well past p-diff (0.18), with margin
DNW_OUT, DNW_IN = 0.4, 1.03   # n-well ring over the deep n-well edge (nwell.5a, nwell.6)
STUB_W = 2.0   # VIN, VOUT, VSS stubs: rails carry the switches' packet current
GSTUB = 0.5    # G1..G4 stubs: room for the unit's via2 (0.2 + 2 x 0.085)
STUB_SEP = 1.6  # stubs on one edge at least 1.5 apart (contract)
STRAP = 0.6    # a final's VIN strap, beside its stub rather than under it


def _dev(name):
    for dev in PROW + NROW + [G3N]:
        if dev[0] == name:
            return dev
    raise KeyError(name)


def _geom(l, nf, x):
    """x positions of a device's features: diffusion right edge, first drain
    strip, gate bar left edge (as sky130.mos draws them)."""
    dx2 = x + (nf + 1) * SDW + nf * l
    s1 = x + SDW + l
    cx = (x + dx2) / 2
    bx1 = min(x + SDW, cx - 0.225)
    return dx2, s1, bx1


# series nodes: a source off the rail, joined beside the rows, not in the channel
LOCAL = {dev[7] for dev in PROW + NROW if dev[7] not in RAILS}


def _risers(dev, x):
    """Channel riser columns (net, x1, x2) of a device placed at x: the gate
    pad on the left and the first drain strip (unless a series node)."""
    _, kind, w, l, nf, dn, gn, sn = dev[:8]
    _, s1, _ = _geom(l, nf, x)
    r = [(gn, x - 0.62, x - 0.30)]
    if dn not in LOCAL:
        r.append((dn, s1 - 0.005, s1 + SDW + 0.005))
    return [(n, snap(a), snap(b)) for n, a, b in r]


def _clash(bot, top):
    """Pairs (below, above) of nets whose NMOS riser (bot) and PMOS riser
    (top) share a column: the first net's track must lie below the
    second's. Fails when two risers of one net come closer than SPACE
    without merging."""
    pairs = set()
    for n, a, b in bot:
        for m, c, e in top:
            if a < e + SPACE and c < b + SPACE:
                if n != m:
                    pairs.add((n, m))
                else:
                    assert a < e and c < b, f"{n}: two risers {SPACE} um apart"
    return pairs


def _mirror_mos(d, kind, w, l, nf, x, y):
    """sky130.mos mirrored top to bottom: gate bar above the diffusion,
    sources down to a bus below; the diffusion still spans y .. y + w/nf."""
    tmp = d.ly.create_cell("gdrv_mirror_tmp")
    t = mos(Drawer(d.ly, tmp), kind, w, l, nf, x, 0)
    top = snap(y + t["diff"][3])
    tr = db.Trans(db.Trans.M0, 0, int(round(top / d.ly.dbu)))
    for li in d.ly.layer_indexes():
        d.cell.shapes(li).insert(tmp.shapes(li), tr)
    d.ly.delete_cell(tmp.cell_index())
    f = lambda b: None if b is None else (b[0], snap(top - b[3]), b[2], snap(top - b[1]))
    r = {k: f(t[k]) for k in ("gate", "src", "drn", "diff", "bar", "bbox")}
    r["strips"] = t["strips"]
    return r


def _pins(d, t, dev, x, up):
    """Channel pin ends of a placed device: (net, x1, x2, y) with y the end
    of the riser at the device; draws the gate pad's met1 and via1. up: the
    channel is above the device (NMOS)."""
    _, kind, w, l, nf, dn, gn, sn = dev[:8]
    r = _risers(dev, x)
    _, _, bx1 = _geom(l, nf, x)
    b = t["bar"]
    # gate: the bar's met1 runs left to a via1 pad beside the diffusion
    d.box("met1", x - 0.62, b[1], bx1 + 0.1, b[3])
    gy1 = snap((b[1] + b[3] - PAD) / 2)
    d.via("met1", "met2", r[0][1], gy1, r[0][2], gy1 + PAD)
    pins = [(gn, r[0][1], r[0][2], gy1 if up else gy1 + PAD)]
    # li 0.03 past the diffusion on every strip: sky130.mos leaves the end
    # licons only 0.065 inside their li when w/nf is 1 or 2 um (li.5: 0.08)
    dy = t["diff"]
    for sx, _ in t["strips"]:
        d.box("li", sx + 0.07, dy[1] - 0.03, sx + SDW - 0.07, dy[3] + 0.03)
    # drain: the riser overlaps the met2 sheet over the first drain strip by 0.2
    if len(r) == 2:
        pins.append((dn, r[1][1], r[1][2], dy[3] - 0.2 if up else dy[1] + 0.2))
    return pins


def _link(d, t, dev, tq, devq, xq, up):
    """A series node: the source bus of dev runs right to a via1 pad, and a
    met2 link at the bus's height reaches the drain strip of its right
    neighbour (devq at xq, drawn as tq), overlapping its met2 sheet."""
    dx2 = t["diff"][2]
    s = t["src"]
    d.box("met1", dx2 - 0.1, s[1], dx2 + 0.52, s[3])
    sy1 = snap((s[1] + s[3] - PAD) / 2)
    d.via("met1", "met2", dx2 + 0.2, sy1, dx2 + 0.52, sy1 + PAD)
    _, s1, _ = _geom(devq[3], devq[4], xq)
    a, b = snap(s1 - 0.005), snap(s1 + SDW + 0.005)
    d.box("met2", dx2 + 0.2, sy1, b, sy1 + PAD)
    q = tq["diff"]
    if up:      # NMOS: the bus lies below the diffusion
        d.box("met2", a, sy1, b, max(sy1 + PAD, q[1] + 0.3))
    else:       # PMOS: above it
        d.box("met2", a, min(sy1, q[3] - 0.3), b, sy1 + PAD)


def gdrv(d, x0, y0):
    """Draw the gate driver with its lower-left corner at (x0, y0); return
    its bbox and edge stubs (met2): G1..G4, VIN, VOUT, VSS on the top edge,
    PH and RUN on the bottom edge."""
    # the VSS ring sits IMP inside the bbox, so that its implant ends on it
    bx0, by0 = x0, y0
    x0, y0 = x0 + IMP, y0 + IMP
    X = lambda v: snap(x0 + v)
    Y = lambda v: snap(y0 + v)
    pdev = {s[0]: _dev(s[0]) for s in SLOTS if s[0]}
    ndev = {s[1]: _dev(s[1]) for s in SLOTS if s[1] and s[1] != "G3N"}
    assert sorted(pdev) == sorted(r[0] for r in PROW), "SLOTS must place every PMOS once"
    assert sorted(ndev) == sorted(r[0] for r in NROW), "SLOTS must place every NMOS once"

    # ---- x placement (relative to x0) --------------------------------
    # deep n-well of XG3N at the left end: n-well ring, hole (p-well on VOUT)
    # holding the VOUT tap under the VOUT column, then XG3N
    nwr_x1 = RING + NW_TAP
    hole_x1 = nwr_x1 + DNW_OUT + DNW_IN
    col = (hole_x1 + 0.3, hole_x1 + 0.3 + STUB_W)          # VOUT column
    g3x = snap(col[1] + 1.15)                             # G3P's stub over it 1.5 off the column
    g3dx2 = _geom(G3N[3], G3N[4], g3x)[0]
    hole_x2 = g3dx2 + 0.4                                 # n-diff to n-well (difftap.9 0.34)
    dnw_x2 = hole_x2 + DNW_IN
    nwr_x2 = dnw_x2 + DNW_OUT
    assert g3x == SLOTS[0][2], "G3P and XG3N stand 1.15 right of the VOUT column"
    px = {p: xp for p, n, xp, xn in SLOTS}
    nx = {n: xn for p, n, xp, xn in SLOTS if n and n != "G3N"}
    # each device GAP past the one before it in its row, and past the
    # deep n-well's ring in the NMOS row (n-diff 0.4 off its n-well)
    for row, start in ((px, g3x), (nx, nwr_x2 + 0.4)):
        cur = start
        for name, x in row.items():
            dv = _dev(name)
            assert x >= snap(cur) - 1e-6, f"{name} at {x} overlaps the device before it"
            cur = _geom(dv[3], dv[4], x)[0] + GAP
    top = [r for p in px for r in _risers(pdev[p], px[p])]
    bot = _risers(G3N, g3x) + [r for n in nx for r in _risers(ndev[n], nx[n])]
    run = RUN_X
    bot.append(("RUN", snap(run[0]), snap(run[1])))
    for lo, hi in _clash(bot, top):
        assert TRACKS[lo] < TRACKS[hi], f"track of {lo} must lie below {hi}'s"
    curp = _geom(pdev["NPP2"][3], pdev["NPP2"][4], px["NPP2"])[0] + GAP
    assert W >= snap(max(curp - GAP + 0.4 + NW_TAP, run[1] + 0.5) + RING) - 1e-6

    # ---- y placement ---------------------------------------------------
    # NMOS gate bars end on one line (ynt): the channel's bottom
    nwr_y1 = RING + NW_TAP
    hole_y1 = nwr_y1 + DNW_OUT + DNW_IN
    g3fw = G3N[2] / G3N[4]
    # an on-rail source bus is the ring's bottom bar; one off the rail clears it
    ynt = max([(SRC if dv[7] == "VSS" else RING + LIFT + SRC) + dv[2] / dv[4] + BAR
               for dv in NROW] + [hole_y1 + 0.4 + g3fw + BAR])
    hole_y2 = ynt + 0.2

    # ---- draw the NMOS row and XG3N ------------------------------------
    pins = []
    tn = {}
    for n in nx:
        dev = ndev[n]
        x, fw = X(nx[n]), snap(dev[2] / dev[4])
        y = Y(ynt - BAR - fw)
        t = _mirror_mos(d, dev[1], dev[2], dev[3], dev[4], x, y)
        tn[n] = t
        pins += _pins(d, t, dev, x, True)
        if dev[7] == "VSS":
            # source bus down to the ring's bottom bar
            d.box("met1", t["src"][0], y0 + RING - 0.1, t["src"][2], t["src"][3])
    x = X(g3x)
    t3 = _mirror_mos(d, G3N[1], G3N[2], G3N[3], G3N[4], x, Y(ynt - BAR - g3fw))
    pins += _pins(d, t3, G3N, x, True)
    order_n = [n for _, n, _, _ in SLOTS if n and n != "G3N"]
    for a, b in zip(order_n, order_n[1:]):
        if ndev[a][7] in LOCAL:
            assert ndev[b][5] == ndev[a][7], f"{a}'s source node must be {b}'s drain"
            _link(d, tn[a], ndev[a], tn[b], ndev[b], X(nx[b]), True)
    pins.append(("RUN", X(run[0]), X(run[1]), by0))
    # PH: NPN1's gate riser runs on down to the bottom edge
    gp = [p for p in pins if p[0] == "PH"][0]
    d.box("met2", gp[1], by0, gp[2], gp[3] + PAD)

    # ---- channel ---------------------------------------------------------
    span = {}
    for n, a, b in top + bot:
        lo, hi = span.get(n, (X(a), X(b)))
        span[n] = (min(lo, X(a)), max(hi, X(b)))
    assert sorted(span) == sorted(TRACKS), "every channel net has a stated track"
    for n in span:          # nets on one track lie apart
        for m in span:
            if n < m and TRACKS[n] == TRACKS[m]:
                assert span[n][1] + 0.5 <= span[m][0] or span[m][1] + 0.5 <= span[n][0], (n, m)
    ypb = ynt + CLEAR + NTRACKS * PITCH - TSP + CLEAR      # PMOS gate bars start here
    ty = {n: Y(ynt + CLEAR + TRACKS[n] * PITCH) for n in TRACKS}

    # ---- PMOS row: diffusions aligned at the bottom -----------------------
    yp = ypb + BAR                                         # bottom of the PMOS diffusions
    ptop = max(dv[2] / dv[4] for dv in PROW if dv[7] == "VIN")
    yv1, yv2 = yp + ptop + SRC - 0.6, yp + ptop + SRC      # the VIN rail: n+ tap in met1
    stubs, tp = {}, {}
    for p in px:
        dev = pdev[p]
        x, fw = X(px[p]), snap(dev[2] / dev[4])
        t = mos(d, dev[1], dev[2], dev[3], dev[4], x, Y(yp))
        tp[p] = t
        pins += _pins(d, t, dev, x, False)
        s = t["src"]
        if p in FINALS:
            # drain on up to the top edge; the VIN strap on the far right
            _, s1, _ = _geom(dev[3], dev[4], x)
            c = s1 + SDW / 2
            stubs[FINALS[p]] = (snap(c - GSTUB / 2), s[1] - 0.4 - 0.3, snap(c + GSTUB / 2), None)
            if s[3] < Y(yv1):
                d.box("met1", s[2] - 0.1, s[1], s[2] - 0.1 + STRAP, Y(yv1))
        elif dev[7] == "VIN" and s[3] < Y(yv1):
            d.box("met1", s[0], s[1], s[2], Y(yv1))
    order_p = [p for p, _, _, _ in SLOTS if p]
    for a, b in zip(order_p, order_p[1:]):
        if pdev[a][7] in LOCAL:
            assert pdev[b][5] == pdev[a][7], f"{a}'s source node must be {b}'s drain"
            _link(d, tp[a], pdev[a], tp[b], pdev[b], X(px[b]), False)
    # the n-well (merged with XG3N's ring) and its n+ tap: the VIN rail
    nw_x2 = curp - GAP + 0.4
    nw_top = yv2 + NW_TAP
    H = snap(nw_top + NW_TAP + RING)
    d.box("nwell", X(nwr_x1), Y(yp - 0.4), X(nw_x2), Y(nw_top))
    tap(d, "n", X(nwr_x1 + 0.3), Y(yv1), X(nw_x2 - 0.3), Y(yv2))

    # ---- channel tracks and risers ---------------------------------------
    # risers of one net that overlap share one via
    vias = {n: [] for n in span}
    for n, (a, b) in span.items():
        d.box("met1", a, ty[n], b, ty[n] + PAD)
    for n, a, b, y in pins:
        t1, t2 = ty[n], ty[n] + PAD
        d.box("met2", a, min(t1, y), b, max(t2, y))
        if not any(a < e and c < b for c, e in vias[n]):
            vias[n].append((a, b))
            d.via("met1", "met2", a, t1, b, t2)

    # ---- deep n-well of XG3N -------------------------------------------
    dnw = (X(nwr_x1 + DNW_OUT), Y(nwr_y1 + DNW_OUT), X(nwr_x2 - DNW_OUT), Y(hole_y2 + DNW_IN))
    d.box("dnwell", *dnw)
    hx1, hy1, hx2, hy2 = X(hole_x1), Y(hole_y1), X(hole_x2), Y(hole_y2)
    ox1, oy1, ox2 = X(nwr_x1), Y(nwr_y1), X(nwr_x2)
    # ring: bottom and sides; above the hole the n-well runs on up into the
    # PMOS n-well (one well, no 4.5 um deep-n-well to n-well space)
    for b in ((ox1, oy1, ox2, hy1), (ox1, hy1, hx1, hy2), (hx2, hy1, ox2, hy2),
              (ox1, hy2, ox2, Y(yp - 0.4))):
        d.box("nwell", *b)
    # n+ taps in li over the deep n-well's bottom and side edges (none on the
    # top edge, which lies under the channel's tracks)
    a1, b1, a2, b2, w = dnw[0], dnw[1], dnw[2], hy2, 0.5
    tap(d, "n", a1, b1, a2, b1 + w, metal=False)
    tap(d, "n", a1, b1 + w, a1 + w, b2, metal=False, inset=0.14)
    tap(d, "n", a2 - w, b1 + w, a2, b2, metal=False, inset=0.14)
    # p-well tap on VOUT under the VOUT column; XG3N's source bus runs left
    # to the column
    # (cuts inset 0.07: licon.7 wants the tap 0.12 past them one way)
    tap(d, "p", X(col[0]), hy1 + 0.3, X(col[1]), hy2 - 0.3, inset=0.07)
    s = t3["src"]
    d.box("met1", X(col[0]), s[1], s[2], s[3])
    d.via("met1", "met2", X(col[0]), s[1], X(col[1]), s[3])
    d.via("met1", "met2", X(col[0]), hy1 + 0.3, X(col[1]), hy2 - 0.3)
    E = snap(y0 + H + IMP)                                # the top edge
    d.box("met2", X(col[0]), s[1], X(col[1]), E)
    stubs["VOUT"] = (X(col[0]), E - 1.0, X(col[1]), E)

    # ---- VSS ring, G1..G4, VIN and VSS stubs -----------------------------
    ring(d, "p", x0, y0, x0 + W, y0 + H, RING)
    for g in ("G1", "G2", "G3", "G4"):
        a, y, b, _ = stubs[g]
        stubs[g] = d.box("met2", a, y, b, E)
    # VSS and VIN stubs at their stated places, between VOUT's and G4's
    for net, a in (("VSS", X(VSS_STUB_X)), ("VIN", X(VIN_STUB_X))):
        if net == "VSS":
            d.via("met1", "met2", a, y0 + H - RING, a + STUB_W, y0 + H)
            stubs["VSS"] = d.box("met2", a, y0 + H - RING, a + STUB_W, E)
        else:
            d.via("met1", "met2", a, Y(yv1), a + STUB_W, Y(yv2))
            stubs["VIN"] = d.box("met2", a, Y(yv1), a + STUB_W, E)
    stubs["PH"] = (gp[1], by0, gp[2], y0 + RING)
    stubs["RUN"] = (X(run[0]), by0, X(run[1]), y0 + RING)
    edge = sorted(stubs[k] for k in ("G1", "G2", "G3", "G4", "VIN", "VOUT", "VSS"))
    for p, q in zip(edge, edge[1:]):
        assert q[0] - p[2] >= 1.5 - 1e-6, f"top stubs too close: {p} {q}"
    stubs["bbox"] = (bx0, by0, snap(x0 + W + IMP), E)
    return stubs
