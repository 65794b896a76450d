# sky130: drawing primitives for the unit's layout (klayout.db, um units)

import klayout.db as db

GRID = 0.005

# (layer, datatype) of the kit's GDS map
LAYERS = {
    "nwell": (64, 20), "dnwell": (64, 18), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "npc": (95, 20), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "prbnd": (235, 4),
}
# text (label) and pin purposes of the metals that carry ports
LABEL = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PIN = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}

# cut size, cut space, enclosure by the layer below, enclosure by the layer above
CUTS = {
    "licon": (0.17, 0.17, 0.06, 0.08),   # licon.1/.2; diff encl 0.04 (0.06 one way); li encl 0.08 two sides
    "mcon": (0.17, 0.19, 0.0, 0.06),     # ct.1/.2; li encl 0; met1 encl 0.03 (0.06 two sides)
    "via": (0.15, 0.17, 0.085, 0.085),   # via.1a/.2; met1 and met2 encl 0.055 (0.085 two sides)
    "via2": (0.20, 0.20, 0.085, 0.065),  # via2.1a/.2; met2 encl 0.04 (0.085 two sides); met3 encl 0.065
    "via3": (0.20, 0.20, 0.09, 0.065),   # via3.1/.2; met3 encl 0.06 (0.09 two sides); met4 encl 0.065
}
# stack order from li upward: (metal below, cut, metal above)
STACK = [("li", "mcon", "met1"), ("met1", "via", "met2"),
         ("met2", "via2", "met3"), ("met3", "via3", "met4")]
METALS = ["li", "met1", "met2", "met3", "met4"]
MIN_W = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.30, "met4": 0.30}


def snap(v):
    return round(round(v / GRID) * GRID, 3)


class Drawer:
    """Draws boxes into one cell of a layout, in um."""

    def __init__(self, layout, cell):
        self.ly = layout
        self.cell = cell
        self.idx = {k: layout.layer(*v) for k, v in LAYERS.items()}
        self.lbl = {k: layout.layer(*v) for k, v in LABEL.items()}
        self.pin = {k: layout.layer(*v) for k, v in PIN.items()}

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        if x2 - x1 <= 0 or y2 - y1 <= 0:
            raise ValueError(f"empty {layer} box {x1} {y1} {x2} {y2}")
        self.cell.shapes(self.idx[layer]).insert(db.DBox(x1, y1, x2, y2))
        return (x1, y1, x2, y2)

    def label(self, metal, text, x1, y1, x2, y2):
        """A port: its pin shape and its text on the metal's label purpose."""
        self.cell.shapes(self.pin[metal]).insert(db.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))
        t = db.DText(text, db.DTrans(db.DVector(snap((x1 + x2) / 2), snap((y1 + y2) / 2))))
        self.cell.shapes(self.lbl[metal]).insert(t)

    def cuts(self, cut, x1, y1, x2, y2):
        """As many cuts as fit in the box, centred; the box is the cut field."""
        size, space, _, _ = CUTS[cut]
        nx = max(1, int((x2 - x1 + space + 1e-9) // (size + space)))
        ny = max(1, int((y2 - y1 + space + 1e-9) // (size + space)))
        if x2 - x1 < size - 1e-9 or y2 - y1 < size - 1e-9:
            raise ValueError(f"no room for {cut} in {x1} {y1} {x2} {y2}")
        wx = nx * size + (nx - 1) * space
        wy = ny * size + (ny - 1) * space
        x0 = snap((x1 + x2 - wx) / 2)
        y0 = snap((y1 + y2 - wy) / 2)
        for i in range(nx):
            for j in range(ny):
                cx = x0 + i * (size + space)
                cy = y0 + j * (size + space)
                self.box(cut, cx, cy, cx + size, cy + size)
        return nx * ny

    def via(self, lo, hi, x1, y1, x2, y2):
        """Cuts from metal lo up to metal hi over the box, with each level's
        metal drawn over the box grown by its enclosure."""
        i0, i1 = METALS.index(lo), METALS.index(hi)
        for below, cut, above in STACK[i0:i1]:
            _, _, enc_lo, enc_hi = CUTS[cut]
            enc = max(enc_lo, enc_hi)
            self.cuts(cut, x1 + enc, y1 + enc, x2 - enc, y2 - enc)
            self.box(below, x1, y1, x2, y2)
            self.box(above, x1, y1, x2, y2)


# ---- MOS devices ----------------------------------------------------------
# Fingers are vertical poly over a horizontal diffusion. Strips between
# fingers alternate source, drain, source, ... (an even nf puts drains
# inside). Gates join in a poly bar below the diffusion, contacted to li and
# met1 (the gate bus). Sources rise in met1 to a met1 bus above; drains join in
# a met2 sheet over the diffusion through via1 along each drain strip.

SDW = 0.31        # contacted strip: licon 0.17 + 2 x 0.07 to the gates (licon.11: 0.055)
ENDCAP = 0.13     # poly.8: poly past diff
BAR_GAP = 0.30    # poly bar below the diffusion (poly.4 0.075; licon.14 0.19 to diff)
BAR_H = 0.35      # poly bar: licon 0.17 + 2 x 0.09 (licon.8 0.05, 0.08 one way)
SRC_GAP = 0.40    # met1 source bus above the diffusion, past the drain strips' ends
IMP = 0.13        # nsdm/psdm enclosure of diff (nsd.5a, psd.5a: 0.125)
NW_ENC = 0.20     # nwell enclosure of pdiff (diff/tap.8: 0.18)
LVT_ENC = 0.18    # lvtn enclosure of the gate (lvtn.4b: 0.18)

KINDS = {
    "nfet": ("nsdm", False, False),
    "nfet_lvt": ("nsdm", False, True),
    "pfet": ("psdm", True, False),
    "pfet_lvt": ("psdm", True, True),
}


def mos(d, kind, w, l, nf, x, y, src_bus=0.6, gate_bus=True, nwell=True):
    """Draw one multi-finger device with its diffusion's lower-left at (x, y).

    Returns a dict of the terminals' shapes: 'gate' (met1 bus below), 'src'
    (met1 bus above), 'drn' (met2 sheet over the diffusion), 'strips' (x
    ranges of every strip), and 'bbox' of everything drawn, implants and
    well included."""
    imp, is_p, lvt = KINDS[kind]
    fw = snap(w / nf)
    ns = nf + 1
    pitch = l + SDW
    dx2 = x + ns * SDW + nf * l
    dy2 = y + fw
    d.box("diff", x, y, dx2, dy2)
    d.box(imp, x - IMP, y - IMP, dx2 + IMP, dy2 + IMP)
    strips = []
    for i in range(ns):
        sx = x + i * pitch
        strips.append((sx, sx + SDW))
        # licon column along the strip, li over it
        # li encloses the end licons by 0.08 (li.5), the diffusion by 0.06
        d.cuts("licon", sx + 0.07, y + 0.08, sx + SDW - 0.07, dy2 - 0.08)
        d.box("li", sx + 0.07, y, sx + SDW - 0.07, dy2)
        # met1 strip (mcon along it); sources rise to the bus above
        top = dy2 + SRC_GAP + src_bus if i % 2 == 0 else dy2
        d.cuts("mcon", sx + 0.07, y + 0.06, sx + SDW - 0.07, dy2 - 0.06)
        d.box("met1", sx + 0.025, y, sx + SDW - 0.025, top)
        if i % 2 == 1:
            d.cuts("via", sx + 0.08, y + 0.085, sx + SDW - 0.08, dy2 - 0.085)
    # gates, with the bar below
    by2 = y - BAR_GAP
    by1 = by2 - BAR_H
    for i in range(nf):
        gx = x + SDW + i * pitch
        d.box("poly", gx, by1, gx + l, dy2 + ENDCAP)
    # the bar is at least 0.45 wide, so that one finger has room for its
    # contact (licon 0.17, poly encl 0.05, npc encl 0.1)
    cx = (x + dx2) / 2
    bx1 = min(x + SDW, cx - 0.225)
    bx2 = max(dx2 - SDW, cx + 0.225)
    d.box("poly", bx1, by1, bx2, by2)
    # poly contacts along the bar, npc over them, li and met1 gate bus
    d.cuts("licon", bx1 + 0.05, by1 + 0.09, bx2 - 0.05, by2 - 0.09)
    d.box("npc", bx1 - 0.05, by1 - 0.05, bx2 + 0.05, by2 + 0.01)
    d.box("li", bx1, by1, bx2, by2)
    gate = None
    if gate_bus:
        d.cuts("mcon", bx1 + 0.06, by1 + 0.09, bx2 - 0.06, by2 - 0.09)
        gate = d.box("met1", bx1, by1, bx2, by2)
    src = d.box("met1", x, dy2 + SRC_GAP, dx2, dy2 + SRC_GAP + src_bus)
    drn = None
    dstrips = strips[1::2]
    drn = d.box("met2", dstrips[0][0], y, dstrips[-1][1], dy2)
    bb = [min(x - IMP, bx1 - 0.05), by1 - 0.05, max(dx2 + IMP, bx2 + 0.05), dy2 + SRC_GAP + src_bus]
    if lvt:
        d.box("lvtn", x + SDW - LVT_ENC, y - LVT_ENC, dx2 - SDW + LVT_ENC, dy2 + LVT_ENC)
    if is_p and nwell:
        bb = [x - NW_ENC - 0.2, y - NW_ENC - 0.2, dx2 + NW_ENC + 0.2, dy2 + NW_ENC + 0.2]
        d.box("nwell", *bb)
        bb = [min(bb[0], x - IMP), by1 - 0.05, max(bb[2], dx2 + IMP), dy2 + SRC_GAP + src_bus]
    return {"gate": gate, "src": src, "drn": drn, "strips": strips,
            "diff": (x, y, dx2, dy2), "bar": (bx1, by1, bx2, by2), "bbox": tuple(bb)}


def mos_size(w, l, nf):
    """Width and height of a device's diffusion."""
    return (nf + 1) * SDW + nf * l, snap(w / nf)


# ---- taps and rings -------------------------------------------------------

def tap(d, kind, x1, y1, x2, y2, metal=True, inset=0.0):
    """A tap bar: p+ (kind 'p', to the substrate or a p-well) or n+ (kind
    'n', in an n-well). Contacted to li and met1 along its length; inset
    keeps its cuts off the ends where another bar abuts it."""
    imp = "psdm" if kind == "p" else "nsdm"
    d.box("tap", x1, y1, x2, y2)
    d.box(imp, x1 - IMP, y1 - IMP, x2 + IMP, y2 + IMP)
    d.cuts("licon", x1 + 0.06, y1 + 0.06 + inset, x2 - 0.06, y2 - 0.06 - inset)
    d.box("li", x1, y1, x2, y2)
    if metal:
        d.cuts("mcon", x1 + 0.06, y1 + 0.06 + inset, x2 - 0.06, y2 - 0.06 - inset)
        d.box("met1", x1, y1, x2, y2)


def ring(d, kind, x1, y1, x2, y2, w=0.5, metal=True):
    """A closed tap ring whose outer edge is the box; bar width w."""
    tap(d, kind, x1, y1, x2, y1 + w, metal)
    tap(d, kind, x1, y2 - w, x2, y2, metal)
    # side bars keep their cuts 0.14 off the corners (licon.2 0.17, ct.2 0.19)
    tap(d, kind, x1, y1 + w, x1 + w, y2 - w, metal, inset=0.14)
    tap(d, kind, x2 - w, y1 + w, x2, y2 - w, metal, inset=0.14)
