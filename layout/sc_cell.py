# sc_cell: power stage of one unit, switches S1..S4 under the 32 pF flying cap

import klayout.db as db
from sky130 import Drawer, mos, mos_size, ring, snap

L = 0.15          # every switch at the kit's minimum length
# the switches (w, nf), as spice/sc_cell.sp sizes them
S1_W, S2_W, S3_W, S4_W = (84.0, 16), (96.0, 16), (60.0, 10), (22.5, 4)
FW = 6.0          # the row's finger width, the widest switch's at most:
                  # 84/16 = 5.25, 96/16 = 6, 60/10 = 6, 22.5/4 = 5.625 um
SB = 2.0          # source bus height: 5 rows of via1, 4 of via2 (~20 mA peaks)
GS = 0.45         # gate met2 strip reaches this far above the 0.35 um gate bus
E_BOT = -0.4 - SB             # device envelope below the diffusion (source bus)
E_TOP = FW + 0.3 + 0.35 + GS  # and above it (gate bar, bus and met2 strip)
RW = 0.6          # gate riser width (contract: >= 0.4)
SW = 3.0          # rail stub width (contract: >= 2; packet peaks ~20 mA)
SP = 1.5          # between stubs (contract)
CL = 0.7          # device to the inner face of its tap ring (implants 0.13 each)
TW = 0.5          # tap bar width
HO = 0.5          # p+ ring to the n-well's inner edge (tap to nwell 0.13)
NB = 2.0          # n-well ring band (nwell.1: 0.84)
DE = 1.2          # dnwell encloses the ring's hole by 1.2 (nwell.6: 1.03) and
                  # lies 0.8 inside the ring's outer edge (nwell.5a: 0.4)
GAP = 6.0         # guard n-well to S3's n-well; to its dnwell 6.8 (nwell.7: 4.5)
PO = 1.0          # n-wells to the outer p+ ring
# MIM array: 20 x cap_mim_m3_1 28.12 x 28.12 um, 5 across and 4 up
CAP = 28.12
CSP = 1.5         # capm space (capm.2a 0.84; 1.5 keeps plates 1.22 apart, capm.2b)
NX, NY = 5, 4
PL_SIDE = 0.5     # met3 sheet past the plates (capm.3: 0.14)
PL_BOT = 1.5      # below: the sheet's corners with the CB strap stay 1.5 from
                  # capm (Magic's capm.11 1.34 to unrelated met3)
V3E = 0.2         # capm encloses its via3 field by 0.2 (capm.4: 0.14)
ROW_GAP = 3.0     # outer ring to the plates: CT's met3 island sits 2.1 below
AR_GAP = 0.3      # the sheet's edge to the array's p+ ring
# top-plate straps: 3 met4 stripes 1.5 um wide over each column of plates
# (16% of a plate), each on 3 columns of via3 (~200 cuts a plate, ~0.02 ohm).
# A met4 sheet over the whole plate would add nothing electrically, but Magic
# counts met4 over capm as met4-to-met3 coupling through the top plate that
# shields it (1.33 pF CT to CB for a full sheet); stripes keep that false
# part near 0.2 pF.
NS4 = 3
SW4 = 1.5
BAR4 = 1.2        # the met4 bar joining the stripes, just below the plates


class _Flip:
    """A Drawer seen through a mirror about y = ym: mos() then draws its gate
    bus above the diffusion and its source bus below it."""

    def __init__(self, d, ym):
        self.d, self.ym = d, ym

    def box(self, layer, x1, y1, x2, y2):
        return self.d.box(layer, x1, 2 * self.ym - y2, x2, 2 * self.ym - y1)

    def cuts(self, cut, x1, y1, x2, y2):
        return self.d.cuts(cut, x1, 2 * self.ym - y2, x2, 2 * self.ym - y1)


def _switch(d, kind, w, nf, x, riser):
    """One switch with its diffusion's lower-left at (x, 0); its gate bus is
    joined by a row of via1 to a met2 strip running left to the gate riser.
    Mirrored about its own fingers' middle, so that every switch's diffusion
    starts at y = 0 whatever its finger width."""
    assert w / nf <= FW, "a switch's finger is within the row's"
    t = mos(_Flip(d, snap(w / nf) / 2), kind, w, L, nf, x, 0.0, src_bus=SB, nwell=False)
    g = t["gate"]
    d.cuts("via", g[0] + 0.085, g[1] + 0.1, g[2] - 0.085, g[3] - 0.1)
    d.box("met2", riser, g[1], g[2], g[3] + GS)
    # via stack box over the source bus, 0.2 short of its top so that met3
    # there stays 0.6 from the drain straps (m3.3cd: 0.4 by wide met3)
    s = t["src"]
    t["sv"] = (s[0], s[1], s[2], s[3] - 0.2)
    return t


def _nring(d, hole):
    """An n-well band NB wide round a hole, with an n+ tap ring in it."""
    x1, y1, x2, y2 = hole
    d.box("nwell", x1 - NB, y1 - NB, x2 + NB, y1)
    d.box("nwell", x1 - NB, y2, x2 + NB, y2 + NB)
    d.box("nwell", x1 - NB, y1, x1, y2)
    d.box("nwell", x2, y1, x2 + NB, y2)
    k = NB / 2 + TW / 2
    ring(d, "n", x1 - k, y1 - k, x2 + k, y2 + k, TW)


def _grow(b, g):
    return (b[0] - g, b[1] - g, b[2] + g, b[3] + g)


def _draw(d, rise):
    """The block in its own frame (switch diffusions at y = 0); returns the
    stubs (name: x1, x2, top) and the CT/CB label boxes."""
    w1, _ = mos_size(S1_W[0], L, S1_W[1])
    w2, _ = mos_size(S2_W[0], L, S2_W[1])
    w3, _ = mos_size(S3_W[0], L, S3_W[1])
    w4, _ = mos_size(S4_W[0], L, S4_W[1])
    ry1, ry2 = E_BOT - CL - TW, E_TOP + CL + TW   # tap rings round the devices
    stubs = {}

    # ---- S4 and S2 in a VSS p+ ring (origin at the ring's outer left edge)
    g4 = TW + CL
    vss = g4 + RW + SP
    x4 = vss + SW / 2 - w4 / 2                   # S4 over the VSS stub
    g2 = vss + SW + SP
    x2 = g2 + RW + 1.0
    s4 = _switch(d, "nfet", *S4_W, x4, g4)
    s2 = _switch(d, "nfet_lvt", *S2_W, x2, g2)
    pa = (0.0, ry1, x2 + w2 + 0.13 + CL + TW, ry2)
    ring(d, "p", *pa, TW)
    # guard: n-well ring to VIN round it (their CB junctions inject 0.54 mA
    # for 2.8 ns when the clock returns after a stop)
    ha = _grow(pa, HO)
    _nring(d, ha)
    stubs["G4"] = (g4, g4 + RW, s4["gate"][3] + GS)
    stubs["G2"] = (g2, g2 + RW, s2["gate"][3] + GS)
    # S4's source bus (VSS) to its ring and the VSS stub
    d.via("met1", "met2", s4["src"][0], ry1, s4["src"][2], s4["sv"][3])
    stubs["VSS"] = (vss, vss + SW, s4["sv"][3])

    # ---- S3 in a deep-n-well p-well on VOUT
    xb = ha[2] + NB + GAP                        # S3's n-well, outer left edge
    pb1 = xb + NB + HO
    g3 = pb1 + TW + CL
    x3 = g3 + RW + 1.0
    s3 = _switch(d, "nfet_lvt", *S3_W, x3, g3)
    pb = (pb1, ry1, x3 + w3 + 0.13 + CL + TW, ry2)
    ring(d, "p", *pb, TW)
    hb = _grow(pb, HO)
    _nring(d, hb)
    d.box("dnwell", *_grow(hb, DE))
    stubs["G3"] = (g3, g3 + RW, s3["gate"][3] + GS)
    # S3's source bus to its p-well ring (body on VOUT)
    d.box("met1", s3["src"][0], ry1, s3["src"][2], s3["src"][1])

    # ---- S1 in an n-well on VIN, merged with S3's ring
    pc1 = hb[2] + NB
    g1 = pc1 + TW + CL
    x1 = g1 + RW + 1.0
    s1 = _switch(d, "pfet", *S1_W, x1, g1)
    pc = (pc1, ry1, x1 + w1 + 0.13 + CL + TW, ry2)
    ring(d, "n", *pc, TW)
    nw_r = pc[2] + 0.75
    d.box("nwell", pc1, hb[1] - NB, nw_r, hb[3] + NB)
    stubs["G1"] = (g1, g1 + RW, s1["gate"][3] + GS)
    vin = x1 + w1 / 2 - SW / 2
    d.box("met1", s1["src"][0], ry1, s1["src"][2], s1["src"][1])
    d.via("met1", "met2", vin, ry1, vin + SW, s1["sv"][3])
    stubs["VIN"] = (vin, vin + SW, s1["sv"][3])
    # VIN: S3's n+ ring to S1's, and the guard's to S3's
    k = NB / 2 + TW / 2                          # an n-well ring's tap, off its hole
    d.box("met1", hb[2] + k - TW, 2.5, pc1 + TW, 3.5)
    d.box("met1", ha[2] + k - TW, 2.5, hb[0] - k + TW, 3.5)

    # ---- VOUT: S2 and S3 sources on a met3 rail, its stub between them
    rail = (x2, ry1 - 2.2, x3 + w3, s2["sv"][3])
    d.box("met3", *rail)
    d.via("met1", "met3", *s2["sv"])
    d.via("met1", "met3", *s3["sv"])
    vout = (ha[2] + NB + xb) / 2 - SW / 2
    d.via("met2", "met3", vout, rail[1], vout + SW, rail[3])
    stubs["VOUT"] = (vout, vout + SW, rail[3])

    # ---- the outer VSS p+ ring, and the VSS stub's via1 on it
    po = (ha[0] - NB - PO - TW, ha[1] - NB - PO - TW, nw_r + PO + TW, ha[3] + NB + PO + TW)
    ring(d, "p", *po, TW)
    d.via("met1", "met2", vss, po[1], vss + SW, po[1] + TW)

    # ---- MIM array over the row, its sheet's left edge over the outer
    # ring's (the driver stands right of the row, under the array); rise
    # lifts it over the driver, which is taller than the row
    ya = snap(po[3] + ROW_GAP + AR_GAP + TW + rise)
    aw = NX * CAP + (NX - 1) * CSP
    ah = NY * CAP + (NY - 1) * CSP
    xa = snap(po[0] + PL_SIDE + AR_GAP + TW)
    sheet = d.box("met3", xa - PL_SIDE, ya - PL_BOT, xa + aw + PL_SIDE, ya + ah + PL_SIDE)
    # a p+ ring on VSS round the sheet, AR_GAP outside its edge: the bottom
    # plate's swing pushes current into the substrate at each firing, and
    # the ring takes it to VSS. Outside rather than under the sheet: under
    # it, its li and met1 added 25 fF to CB's 248 fF to VSS. Its bottom bar
    # lies between the outer ring's top bar and the sheet, and met1 joins
    # the two at the row's ends.
    ar = _grow(sheet, AR_GAP + TW)
    ring(d, "p", *ar, TW)
    assert ar[1] - po[3] >= 1.0, "the array's ring clears the row's"
    d.box("met1", po[0], po[3] - TW, po[0] + TW, ar[1] + TW)
    d.box("met1", po[2] - TW, po[3] - TW, po[2], ar[1] + TW)
    # top plates: met4 stripes up each column of caps, via3 under them where
    # they cross a plate, joined by a met4 bar below the array
    for i in range(NX):
        cx = xa + i * (CAP + CSP)
        for k in range(NS4):
            sx = snap(cx + (k + 0.5) * CAP / NS4 - SW4 / 2)
            d.box("met4", sx, ya - BAR4, sx + SW4, ya + ah)
            for j in range(NY):
                cy = ya + j * (CAP + CSP)
                d.cuts("via3", sx + 0.065, cy + V3E, sx + SW4 - 0.065, cy + CAP - V3E)
        for j in range(NY):
            cy = ya + j * (CAP + CSP)
            d.box("capm", cx, cy, cx + CAP, cy + CAP)
    d.box("met4", xa, ya - BAR4, xa + aw, ya)

    # ---- CB: S4 and S2 drains up to the sheet in met3
    for s in (s4, s2):
        d.via("met2", "met3", *s["drn"])
    cb = (s4["drn"][0], 0.0, s2["drn"][2], ya - PL_BOT)
    d.box("met3", *cb)
    # ---- CT: S3 and S1 drains to a met3 island, via3 field, met4 up
    for s in (s3, s1):
        d.via("met2", "met3", *s["drn"])
    isl = (s3["drn"][0], 0.0, s1["drn"][2], ya - PL_BOT - 0.6)
    d.box("met3", *isl)
    d.cuts("via3", isl[0] + 0.09, isl[1] + 0.09, isl[2] - 0.09, isl[3] - 0.09)
    ct = d.box("met4", isl[0], isl[1], isl[2], ya)
    lab_cb = (cb[0], cb[3] - 4.0, cb[2], cb[3] - 1.0)
    lab_ct = (ct[0], ct[3] - 4.0, ct[2], ct[3] - 1.0)
    return stubs, lab_ct, lab_cb, sheet, _grow(po, 0.13), ar


def sc_cell(d, x0, y0, rise=0.0):
    """Draw the power stage into d's cell with its lower-left corner at
    (x0, y0), the MIM array lifted by rise over its least height above the
    switch row. Returns {"bbox", "G1".."G4", "VIN", "VOUT", "VSS" (met2 stubs
    ending on the bottom edge), "CT" (met4), "CB" (met3), "sheet" (the
    array's met3 sheet), "row" (the switch row with its implants), "ring"
    (the array's p+ ring, outer edge)}."""
    ly = db.Layout()
    ly.dbu = d.ly.dbu
    cell = ly.create_cell("sc_cell")
    t = Drawer(ly, cell)
    stubs, lab_ct, lab_cb, sheet, row, ar = _draw(t, rise)
    bb = cell.dbbox()
    yb = snap(bb.bottom)
    for name, (sx1, sx2, top) in stubs.items():
        stubs[name] = t.box("met2", sx1, yb, sx2, top)
    bb = cell.dbbox()
    dx, dy = snap(x0 - bb.left), snap(y0 - bb.bottom)
    tr = db.Trans(db.Vector(round(dx / ly.dbu), round(dy / ly.dbu)))
    for li in ly.layer_indexes():
        d.cell.shapes(d.ly.layer(ly.get_info(li))).insert(cell.shapes(li), tr)

    def mv(b):
        return (snap(b[0] + dx), snap(b[1] + dy), snap(b[2] + dx), snap(b[3] + dy))
    out = {name: mv(b) for name, b in stubs.items()}
    out["CT"], out["CB"] = mv(lab_ct), mv(lab_cb)
    out["sheet"], out["row"], out["ring"] = mv(sheet), mv(row), mv(ar)
    out["bbox"] = mv((bb.left, bb.bottom, bb.right, bb.top))
    return out
