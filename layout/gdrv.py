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
# nothing there). The stage order keeps every net's devices within a few
# stages (a linear order that minimises the summed spans of the nets; the
# loop BRN, G4, G4S, ARN, G2, G2S back to BRN is folded so that no feedback
# net runs the whole length). A device whose source is off the rail stands
# just left of the device whose drain that node is.
SLOTS = [
    ("G3P", "G3N"),                                   # G3 = not BRN
    ("G3SP2", "G3SN"), ("G3SP1", None),               # G3S
    ("G4P", "G4N"),                                   # G4 = not BRN
    ("G4SP", "G4SN"),                                 # G4S = not G4
    ("ARP1", "ARN1"), ("ARP2", "ARN2"),               # ARN = NAND(G3S, G4S)
    ("BRP2", "BRN1"), ("BRP3", "BRN2"), ("BRP1", "BRN3"),   # BRN = NAND3
    ("G2SP", "G2SN"),                                 # G2S = not G2
    ("G2P", "G2N"),                                   # G2 = not ARN
    ("G1DP", "G1DN"), ("G1SP", "G1SN"),               # G1D, G1S
    ("G1P", "G1N"),                                   # G1 = not A1
    ("A1P2", "A1N2"), ("A1P1", "A1N1"),               # A1 = NOR(NP, ARN)
    ("NPP1", "NPN1"), ("NPP2", "NPN2"),               # NP = NAND(PH, RUN)
]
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


def _order(bot, top):
    """Where an NMOS riser (bot) and a PMOS riser (top) share a column, the
    NMOS net's track must lie below the PMOS net's: returns those pairs
    (below, above), or None when two risers of one net come closer than
    SPACE without merging."""
    pairs = set()
    for n, a, b in bot:
        for m, c, e in top:
            if a < e + SPACE and c < b + SPACE:
                if n != m:
                    pairs.add((n, m))
                elif not (a < e and c < b):
                    return None
    return pairs


def _acyclic(pairs):
    after, state = {}, {}
    for a, b in pairs:
        after.setdefault(a, set()).add(b)

    def visit(u):
        state[u] = 1
        for v in after.get(u, ()):
            if state.get(v) == 1 or (v not in state and not visit(v)):
                return False
        state[u] = 2
        return True
    return all(u in state or visit(u) for u in list(after))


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


def _tracks(risers, pairs):
    """Constrained left-edge channel assignment, bottom track first: each
    net one met1 track over the span of its risers; nets whose spans are
    apart share a track; a net goes above every net it must clear."""
    span = {}
    for n, a, b in risers:
        lo, hi = span.get(n, (a, b))
        span[n] = (min(lo, a), max(hi, b))
    track, left, t = {}, set(span), 0
    while left:
        ready = sorted((n for n in left if not any(a in left for a, b in pairs if b == n)),
                       key=lambda k: span[k])
        assert ready, "channel constraints form a cycle"
        end = None
        for n in ready:
            if end is None or end + 0.5 <= span[n][0]:
                track[n], end = t, span[n][1]
                left.discard(n)
        t += 1
    return span, track, t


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
    px, nx = {}, {}
    top, bot = [], _risers(G3N, g3x)
    pairs = set()
    curp, curn = g3x, nwr_x2 + 0.4                        # n-diff 0.4 off the ring's n-well
    for p, n in SLOTS:
        if n == "G3N":
            px[p] = g3x
            top += _risers(pdev[p], g3x)
            curp = _geom(pdev[p][3], pdev[p][4], g3x)[0] + GAP
            continue
        # an inverter's PMOS right over its NMOS: gates and drains share columns
        off = 0.0
        if p and n:
            dp, dn_ = pdev[p], ndev[n]
            if dp[6] != dn_[6] and dp[5] == dn_[5]:
                off = _geom(dp[3], dp[4], 0)[1] - _geom(dn_[3], dn_[4], 0)[1]
        for _ in range(100):                              # 5 um of shift at most
            if p and n:
                xp = snap(max(curp, curn - off))
                xn = snap(xp + off)
            else:
                xp, xn = (snap(curp), None) if p else (None, snap(curn))
            rt = _risers(pdev[p], xp) if p else []
            rb = _risers(ndev[n], xn) if n else []
            new = _order(bot + rb, top + rt)
            if new is not None and _acyclic(new):
                break
            assert p and n, f"slot {p or n}: its risers clash with the row's"
            off = snap(off + 0.05)
        else:
            raise AssertionError(f"slot {p}/{n}: no NMOS shift orders the channel")
        pairs = new
        if p:
            px[p], top = xp, top + rt
            curp = _geom(pdev[p][3], pdev[p][4], xp)[0] + GAP
        if n:
            nx[n], bot = xn, bot + rb
            curn = _geom(ndev[n][3], ndev[n][4], xn)[0] + GAP
    # PH rises from the bottom edge straight up NPN1's gate column (drawn
    # below); RUN from its own column right of NPN2
    run = (curn - GAP + 0.5, curn - GAP + 0.82)
    bot.append(("RUN", snap(run[0]), snap(run[1])))
    pairs = _order(bot, top)
    assert pairs is not None and _acyclic(pairs)
    right = max(curp - GAP + 0.4 + NW_TAP, run[1] + 0.5)
    W = snap(right + RING)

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
    order_n = [n for _, n in SLOTS if n and n != "G3N"]
    for a, b in zip(order_n, order_n[1:]):
        if ndev[a][7] in LOCAL:
            assert ndev[b][5] == ndev[a][7], f"{a}'s source node must be {b}'s drain"
            _link(d, tn[a], ndev[a], tn[b], ndev[b], X(nx[b]), True)
    pins.append(("RUN", X(run[0]), X(run[1]), by0))
    # PH: NPN1's gate riser runs on down to the bottom edge
    gp = [p for p in pins if p[0] == "PH"][0]
    d.box("met2", gp[1], by0, gp[2], gp[3] + PAD)

    # ---- channel ---------------------------------------------------------
    span, track, ntr = _tracks([(n, X(a), X(b)) for n, a, b in top + bot], pairs)
    ypb = ynt + CLEAR + ntr * PITCH - TSP + CLEAR          # PMOS gate bars start here
    ty = {n: Y(ynt + CLEAR + track[n] * PITCH) for n in track}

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
    order_p = [p for p, _ in SLOTS if p]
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
    # VSS and VIN stubs in the first free places from the left
    taken = [(stubs[k][0], stubs[k][2]) for k in ("G1", "G2", "G3", "G4", "VOUT")]
    for net in ("VSS", "VIN"):
        a = X(col[1] + STUB_SEP)
        while any(a < e + STUB_SEP and c < a + STUB_W + STUB_SEP for c, e in taken):
            a = snap(a + 0.1)
        taken.append((a, a + STUB_W))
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
