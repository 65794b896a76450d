# gdrv: layout of the break-before-make gate driver (spice/gdrv.sp)
#
# A row of PMOS in one n-well (sources up to the VIN rail, which is also the
# row's n+ tap) over a row of NMOS drawn mirrored (sources down to the VSS
# ring's bottom bar), both in signal order, with a channel of met1 tracks
# between them: each terminal rises or drops to its net's track on a met2
# riser. The finals' drains run on up as the G1..G4 stubs on the top edge.
# S3's pull-down XG3N sits at the left end in its own deep n-well, its p-well
# tapped to VOUT and the n-well ring to VIN. A p+ ring on VSS closes the block.

import klayout.db as db
from sky130 import Drawer, mos, tap, ring, snap, SDW, BAR_GAP, BAR_H, IMP

# (name, kind, w, l, nf, drain, gate, source), signal order; sizes and their
# reasons are in spice/gdrv.sp. A source off the rail is drawn shifted away
# from it so that its own bus clears the rail.
PROW = [
    ("NPP2", "pfet", 6, 0.15, 2, "NP", "RUN", "VIN"),
    ("NPP1", "pfet", 6, 0.15, 2, "NP", "PH", "VIN"),
    ("BRP1", "pfet", 8, 0.15, 2, "BRN", "NP", "VIN"),
    ("BRP2", "pfet", 4, 0.15, 1, "BRN", "G1D", "VIN"),
    ("BRP3", "pfet", 1, 0.15, 1, "BRN", "G2S", "VIN"),
    ("G4P", "pfet", 5, 0.15, 2, "G4", "BRN", "VIN"),
    ("G3P", "pfet", 10, 0.15, 2, "G3", "BRN", "VIN"),
    ("G4SP", "pfet", 2, 0.15, 1, "G4S", "G4", "VIN"),
    ("G3SP1", "pfet", 24, 0.15, 2, "G3SX", "NP", "VIN"),
    ("G3SP2", "pfet_lvt", 24, 0.35, 4, "G3S", "G3", "G3SX"),
    ("ARP1", "pfet", 5, 0.15, 2, "ARN", "G3S", "VIN"),
    ("ARP2", "pfet", 5, 0.15, 2, "ARN", "G4S", "VIN"),
    ("G2P", "pfet", 28, 0.15, 4, "G2", "ARN", "VIN"),
    ("A1P1", "pfet", 4, 0.15, 1, "A1X", "NP", "VIN"),
    ("A1P2", "pfet", 4, 0.15, 1, "A1", "ARN", "A1X"),
    ("G1P", "pfet", 20, 0.15, 4, "G1", "A1", "VIN"),
    ("G1SP", "pfet", 4, 0.15, 1, "G1S", "G1", "VIN"),
    ("G1DP", "pfet", 4, 0.15, 1, "G1D", "G1S", "VIN"),
    ("G2SP", "pfet", 4, 0.15, 1, "G2S", "G2", "VIN"),
]
# NMOS: the last field names the PMOS it sits under when the row has room
NROW = [
    ("NPN2", "nfet", 8, 0.15, 2, "NPX", "RUN", "VSS", "NPP2"),
    ("NPN1", "nfet", 8, 0.15, 2, "NP", "PH", "NPX", "NPP1"),
    ("BRN3", "nfet", 8, 0.15, 2, "BRX2", "NP", "VSS", "BRP1"),
    ("BRN2", "nfet", 8, 0.15, 2, "BRX1", "G2S", "BRX2", "BRP2"),
    ("BRN1", "nfet", 8, 0.15, 2, "BRN", "G1D", "BRX1", "BRP3"),
    ("G4N", "nfet", 3, 0.15, 1, "G4", "BRN", "VSS", "G4P"),
    ("G4SN", "nfet", 4, 0.15, 1, "G4S", "G4", "VSS", "G4SP"),
    ("G3SN", "nfet", 4, 0.15, 1, "G3S", "NP", "VSS", "G3SP1"),
    ("ARN2", "nfet", 10, 0.15, 2, "ARX", "G4S", "VSS", "ARP1"),
    ("ARN1", "nfet", 10, 0.15, 2, "ARN", "G3S", "ARX", "ARP2"),
    ("G2N", "nfet", 10, 0.15, 2, "G2", "ARN", "VSS", "G2P"),
    ("A1N1", "nfet", 2, 0.15, 1, "A1", "NP", "VSS", "A1P1"),
    ("A1N2", "nfet", 2, 0.15, 1, "A1", "ARN", "VSS", "A1P2"),
    ("G1N", "nfet", 6, 0.15, 2, "G1", "A1", "VSS", "G1P"),
    ("G1SN", "nfet", 2, 0.15, 1, "G1S", "G1", "VSS", "G1SP"),
    ("G1DN", "nfet", 2, 0.15, 1, "G1D", "G1S", "VSS", "G1DP"),
    ("G2SN", "nfet", 1, 0.15, 1, "G2S", "G2", "VSS", "G2SP"),
]
# S3's pull-down: body and source VOUT, in the deep n-well at the left end
G3N = ("G3N", "nfet_lvt", 32, 0.15, 8, "G3", "BRN", "VOUT")
FINALS = {"G1P": "G1", "G2P": "G2", "G3P": "G3", "G4P": "G4"}

RING = 0.6     # VSS ring bar = the NMOS source bus (mos src_bus 0.6)
GAP = 1.35     # diffusion to diffusion in a row: a source pad, a gate pad, met2 space 0.2
PAD = 0.32     # riser and track width: via1 0.15 + 2 x 0.085 (via.4a/.5a)
PITCH = 0.52   # track pitch: PAD + 0.2 (met1.2 0.14)
SPACE = 0.2    # met2 space kept between risers of different nets (met2.2 0.14)
SHIFT = 1.1    # off-rail source: its bus (0.4 + 0.6 past the diffusion) clears the rail by 0.5
CLEAR = 0.3    # metal clearance of the channel to the rows
NW_TAP = 0.3   # p+ tap to n-well (difftap.11 0.13) and n-well past p-diff (0.18), with margin
DNW_OUT, DNW_IN = 0.4, 1.03   # n-well ring over the deep n-well edge (nwell.5a, nwell.6)
DNW_NW = 4.55  # deep n-well to the PMOS n-well (nwell.7 4.5)
STUB_W = 2.0   # VIN, VOUT, VSS stubs: rails carry the switches' packet current
STUB_SEP = 1.6  # stubs on one edge at least 1.5 apart (contract)


def _geom(l, nf, x):
    """x positions of a device's features: diffusion right edge, first drain
    strip, gate bar left edge (as sky130.mos draws them)."""
    dx2 = x + (nf + 1) * SDW + nf * l
    s1 = x + SDW + l
    cx = (x + dx2) / 2
    bx1 = min(x + SDW, cx - 0.225)
    return dx2, s1, bx1


def _risers(dev, x):
    """Met2 riser columns (net, x1, x2) of a device placed at x: gate pad on
    the left, first drain strip, source pad on the right when off the rail."""
    _, kind, w, l, nf, dn, gn, sn = dev[:8]
    dx2, s1, _ = _geom(l, nf, x)
    r = [(gn, x - 0.62, x - 0.30), (dn, s1 - 0.005, s1 + SDW + 0.005)]
    if sn not in ("VIN", "VSS", "VOUT"):
        r.append((sn, dx2 + 0.2, dx2 + 0.52))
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
    """Pin ends of a placed device: (net, x1, x2, y) with y the far end of
    the riser at the device; draws the pads' met1 and via1. up: the channel
    is above the device (NMOS)."""
    _, kind, w, l, nf, dn, gn, sn = dev[:8]
    dx2, s1, bx1 = _geom(l, nf, x)
    r = _risers(dev, x)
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
    # drain: the riser leaves the met2 sheet over the first drain strip
    pins.append((dn, r[1][1], r[1][2], dy[1] + 0.2 if up else dy[3] - 0.2))
    if len(r) == 3:
        # source off the rail: its bus runs right to a via1 pad
        s = t["src"]
        d.box("met1", dx2 - 0.1, s[1], dx2 + 0.52, s[3])
        sy1 = snap((s[1] + s[3] - PAD) / 2)
        d.via("met1", "met2", r[2][1], sy1, r[2][2], sy1 + PAD)
        pins.append((sn, r[2][1], r[2][2], sy1 if up else sy1 + PAD))
    return pins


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
            if end is None or end + 0.4 <= span[n][0]:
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

    # ---- x placement (relative to x0) --------------------------------
    # deep n-well of XG3N at the left end: n-well ring, hole (p-well on VOUT)
    # holding the VOUT tap under the VOUT column, then XG3N
    nwr_x1 = RING + NW_TAP
    hole_x1 = nwr_x1 + DNW_OUT + DNW_IN
    col = (hole_x1 + 0.3, hole_x1 + 0.3 + STUB_W)          # VOUT column
    g3x = snap(col[1] + 0.28 + 0.62)                      # its gate pad 0.28 off the column
    g3dx2 = _geom(G3N[3], G3N[4], g3x)[0]
    hole_x2 = g3dx2 + 0.4                                 # n-diff to n-well (difftap.9 0.34)
    dnw_x2 = hole_x2 + DNW_IN
    nwr_x2 = dnw_x2 + DNW_OUT
    # PH and RUN rise from the bottom edge beside the deep n-well
    ph = (nwr_x2 + 0.6, nwr_x2 + 1.0)
    run = (ph[1] + STUB_SEP, ph[1] + STUB_SEP + 0.4)
    # PMOS row in its n-well, 4.5 um clear of the deep n-well
    nw_x1 = dnw_x2 + DNW_NW
    px, cur, top = {}, nw_x1 + 0.4, []
    for dev in PROW:
        px[dev[0]] = snap(cur)
        top += _risers(dev, px[dev[0]])
        cur = _geom(dev[3], dev[4], px[dev[0]])[0] + GAP
    nw_x2 = cur - GAP + 0.4
    # NMOS row: each under its PMOS, moved right only as far as the channel
    # needs to order the tracks of the columns it shares
    bot = [("PH", ph[0], ph[1]), ("RUN", run[0], run[1])] + _risers(G3N, g3x)
    pairs = _order(bot, top)
    nx, cur = {}, run[1] + 0.2 + 0.62
    for dev in NROW:
        x = snap(max(cur, px[dev[8]]))
        while True:
            new = _order(_risers(dev, x), top)
            if new is not None and _acyclic(pairs | new):
                break
            x = snap(x + 0.05)
        nx[dev[0]], pairs = x, pairs | new
        bot += _risers(dev, x)
        cur = _geom(dev[3], dev[4], x)[0] + GAP
    right = max(nw_x2 + NW_TAP, cur - GAP + 0.5)
    W = snap(right + RING)

    # ---- y placement ---------------------------------------------------
    ny = RING + 0.4                                       # NMOS source bus = ring bar
    nwr_y1 = RING + NW_TAP
    hole_y1 = nwr_y1 + DNW_OUT + DNW_IN
    g3y = hole_y1 + 0.4                                   # n-diff to n-well
    bar = BAR_GAP + BAR_H + 0.05                          # gate bar and its npc past the diffusion
    g3fw = G3N[2] / G3N[4]
    hole_y2 = g3y + g3fw + bar + 0.2
    nwr_y2 = hole_y2 + DNW_IN + DNW_OUT
    ntop = max([ny + (SHIFT if dv[7] != "VSS" else 0) + dv[2] / dv[4] + bar for dv in NROW]
               + [g3y + g3fw + bar])
    yc0 = ntop + CLEAR                                    # channel bottom

    # ---- draw the NMOS row and XG3N ------------------------------------
    pins = [("PH", X(ph[0]), X(ph[1]), by0), ("RUN", X(run[0]), X(run[1]), by0)]
    for dev in NROW:
        x = X(nx[dev[0]])
        y = y0 + ny + (SHIFT if dev[7] != "VSS" else 0)
        t = _mirror_mos(d, dev[1], dev[2], dev[3], dev[4], x, y)
        pins += _pins(d, t, dev, x, True)
    x = X(g3x)
    t3 = _mirror_mos(d, G3N[1], G3N[2], G3N[3], G3N[4], x, y0 + g3y)
    pins += _pins(d, t3, G3N, x, True)

    # ---- channel ---------------------------------------------------------
    # every riser column is known from the x placement
    span, track, ntr = _tracks([(n, X(a), X(b)) for n, a, b in top + bot], pairs)
    yc1 = yc0 + CLEAR + ntr * PITCH - (PITCH - PAD) + CLEAR
    ty = {n: snap(y0 + yc0 + CLEAR + track[n] * PITCH) for n in track}

    # ---- PMOS row, tops of the diffusions aligned ------------------------
    pdepth = max((SHIFT if dv[7] != "VIN" else 0) + dv[2] / dv[4] + bar for dv in PROW)
    ypt = snap(yc1 + CLEAR + pdepth)                      # top of the PMOS diffusions
    pmin = ypt - pdepth + bar
    stubs = {}
    for dev in PROW:
        x = X(px[dev[0]])
        fw = snap(dev[2] / dev[4])
        y = y0 + ypt - fw - (SHIFT if dev[7] != "VIN" else 0)
        t = mos(d, dev[1], dev[2], dev[3], dev[4], x, y)
        pins += _pins(d, t, dev, x, False)
        if dev[0] in FINALS:
            s = t["drn"]
            sx1, sx2 = min(s[0], (s[0] + s[2]) / 2 - 0.25), max(s[2], (s[0] + s[2]) / 2 + 0.25)
            stubs[FINALS[dev[0]]] = (snap(sx1), s[1], snap(sx2), None)
    # the n-well, and its n+ tap under the PMOS source buses: the VIN rail
    H = snap(ypt + 1.0 + NW_TAP + NW_TAP + RING)
    d.box("nwell", X(nw_x1), y0 + pmin - 0.4, X(nw_x2), y0 + ypt + 1.0 + NW_TAP)
    tap(d, "n", X(nw_x1 + 0.3), y0 + ypt + 0.4, X(nw_x2 - 0.3), y0 + ypt + 1.0)
    d.box("met1", X(nwr_x1 + 0.4), y0 + ypt + 0.4, X(nw_x2 - 0.3), y0 + ypt + 1.0)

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
    dnw = (X(nwr_x1 + DNW_OUT), y0 + nwr_y1 + DNW_OUT, X(nwr_x2 - DNW_OUT), y0 + nwr_y2 - DNW_OUT)
    d.box("dnwell", *dnw)
    hx1, hy1, hx2, hy2 = X(hole_x1), y0 + hole_y1, X(hole_x2), y0 + hole_y2
    ox1, oy1, ox2, oy2 = X(nwr_x1), y0 + nwr_y1, X(nwr_x2), y0 + nwr_y2
    for b in ((ox1, oy1, ox2, hy1), (ox1, hy2, ox2, oy2), (ox1, hy1, hx1, hy2), (hx2, hy1, ox2, hy2)):
        d.box("nwell", *b)
    # n+ ring on VIN over the deep n-well's edge, in li but for its left bar,
    # so that the channel and XG3N's VOUT bus pass over it in met1
    a1, b1, a2, b2, w = dnw + (0.5,)
    tap(d, "n", a1, b1, a2, b1 + w, metal=False)
    tap(d, "n", a1, b2 - w, a2, b2, metal=False)
    tap(d, "n", a1, b1 + w, a1 + w, b2 - w, inset=0.14)
    tap(d, "n", a2 - w, b1 + w, a2, b2 - w, metal=False, inset=0.14)
    # the ring's left bar rises in met1 to the VIN rail
    d.box("met1", a1, b2 - w - 0.5, a1 + w, y0 + ypt + 1.0)
    # p-well tap on VOUT under the VOUT column; XG3N's source bus runs left
    # to the column
    tap(d, "p", X(col[0]), hy1 + 0.3, X(col[1]), hy2 - 0.3)
    s = t3["src"]
    d.box("met1", X(col[0]), s[1], s[2], s[3])
    d.via("met1", "met2", X(col[0]), s[1], X(col[1]), s[3])
    d.via("met1", "met2", X(col[0]), hy1 + 0.3, X(col[1]), hy2 - 0.3)
    E = snap(y0 + H + IMP)                                # the top edge
    d.box("met2", X(col[0]), s[1], X(col[1]), E)
    stubs["VOUT"] = (X(col[0]), E - 1.0, X(col[1]), E)

    # ---- VSS ring, VIN and VSS stubs -------------------------------------
    ring(d, "p", x0, y0, x0 + W, y0 + H, RING)
    vss = X(col[1] + STUB_SEP)
    d.via("met1", "met2", vss, y0 + H - RING, vss + STUB_W, y0 + H)
    stubs["VSS"] = d.box("met2", vss, y0 + H - RING, vss + STUB_W, E)
    vin = snap(vss + STUB_W + STUB_SEP)
    d.via("met1", "met2", vin, y0 + ypt + 0.4, vin + STUB_W, y0 + ypt + 1.0)
    stubs["VIN"] = d.box("met2", vin, y0 + ypt + 0.4, vin + STUB_W, E)
    for g in ("G1", "G2", "G3", "G4"):
        a, y, b, _ = stubs[g]
        stubs[g] = d.box("met2", a, y, b, E)
    stubs["PH"] = (X(ph[0]), by0, X(ph[1]), y0 + RING)
    stubs["RUN"] = (X(run[0]), by0, X(run[1]), y0 + RING)
    edge = sorted(stubs[k] for k in ("G1", "G2", "G3", "G4", "VIN", "VOUT", "VSS"))
    for p, q in zip(edge, edge[1:]):
        assert q[0] - p[2] >= 1.5 - 1e-6, f"top stubs too close: {p} {q}"
    stubs["bbox"] = (bx0, by0, snap(x0 + W + IMP), E)
    return stubs
