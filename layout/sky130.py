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
    "prbnd": (235, 4), "rpm": (86, 20), "polyres": (66, 13),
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


# ---- additions for the controller blocks (startup, clktree) -----------------

def chain(d, kind, w, l, n, x, y, src_bus=0.6, sp=0.3):
    """n devices in series in one diffusion, every gate on one net (a long
    current source or a weak pull-down drawn as a stack): poly fingers l long
    at a pitch of l + sp over uncontacted diffusion, contacted only at the two
    ends; the left end is the source (met1 up to a bus above), the right end
    the drain (met1 and a met2 sheet over its strip), the gates joined by a
    bar below. Returns the same dict as mos()."""
    imp, is_p, lvt = KINDS[kind]
    fw = snap(w)
    dx2 = snap(x + 2 * SDW + n * l + (n - 1) * sp)
    dy2 = y + fw
    d.box("diff", x, y, dx2, dy2)
    d.box(imp, x - IMP, y - IMP, dx2 + IMP, dy2 + IMP)
    strips = [(x, x + SDW), (dx2 - SDW, dx2)]
    for i, (sx, _) in enumerate(strips):
        d.cuts("licon", sx + 0.07, y + 0.08, sx + SDW - 0.07, dy2 - 0.08)
        d.box("li", sx + 0.07, y - 0.03, sx + SDW - 0.07, dy2 + 0.03)
        d.cuts("mcon", sx + 0.07, y + 0.06, sx + SDW - 0.07, dy2 - 0.06)
        top = dy2 + SRC_GAP + src_bus if i == 0 else dy2
        d.box("met1", sx + 0.025, y, sx + SDW - 0.025, top)
        if i == 1:
            d.cuts("via", sx + 0.08, y + 0.085, sx + SDW - 0.08, dy2 - 0.085)
    by2 = y - BAR_GAP
    by1 = by2 - BAR_H
    for i in range(n):
        gx = x + SDW + i * (l + sp)
        d.box("poly", gx, by1, gx + l, dy2 + ENDCAP)
    bx1, bx2 = x + SDW, dx2 - SDW
    d.box("poly", bx1, by1, bx2, by2)
    d.cuts("licon", bx1 + 0.05, by1 + 0.09, bx2 - 0.05, by2 - 0.09)
    d.box("npc", bx1 - 0.05, by1 - 0.05, bx2 + 0.05, by2 + 0.01)
    d.box("li", bx1, by1, bx2, by2)
    d.cuts("mcon", bx1 + 0.06, by1 + 0.09, bx2 - 0.06, by2 - 0.09)
    gate = d.box("met1", bx1, by1, bx2, by2)
    src = d.box("met1", x, dy2 + SRC_GAP, x + SDW, dy2 + SRC_GAP + src_bus)
    drn = d.box("met2", dx2 - SDW, y, dx2, dy2)
    if lvt:
        d.box("lvtn", x + SDW - LVT_ENC, y - LVT_ENC, dx2 - SDW + LVT_ENC, dy2 + LVT_ENC)
    return {"gate": gate, "src": src, "drn": drn, "strips": strips,
            "diff": (x, y, dx2, dy2), "bar": (bx1, by1, bx2, by2)}


def chain_size(l, n, sp=0.3):
    return 2 * SDW + n * l + (n - 1) * sp


class Flip:
    """A Drawer seen through a mirror about y = ym: mos() and chain() then
    draw their gate bar above the diffusion and their source bus below it.
    Boxes returned are in the real (mirrored) coordinates."""

    def __init__(self, d, ym):
        self.d, self.ym, self.ly = d, ym, d.ly

    def box(self, layer, x1, y1, x2, y2):
        return self.d.box(layer, x1, 2 * self.ym - y2, x2, 2 * self.ym - y1)

    def cuts(self, cut, x1, y1, x2, y2):
        return self.d.cuts(cut, x1, 2 * self.ym - y2, x2, 2 * self.ym - y1)


def flip_box(b, ym):
    """A box returned by a drawing through Flip(d, ym), in real coordinates."""
    return None if b is None else (b[0], snap(2 * ym - b[3]), b[2], snap(2 * ym - b[1]))


def res_hpo(d, x, y, w, l, implants=True):
    """One horizontal segment of sky130_fd_pr__res_high_po, w wide and l long
    (the poly.res body, which Magic extracts as l), its body's lower-left at
    (x, y); heads of 2.1 um of poly at each end with one 0.19 x 2.0 licon
    slot (licon.1c), li and met1 over each head. Margins as the kit's own
    cell: rpm 0.29 past the poly's sides and 0.2 past its ends, psdm 0.11
    past the poly, npc 0.095 (implants=False: the caller draws them over
    several segments at once). Returns the two heads' met1 boxes (left,
    right)."""
    h = 2.1
    d.box("poly", x - h, y, x + l + h, y + w)
    d.box("polyres", x, y, x + l, y + w)
    if implants:
        d.box("rpm", x - h - 0.2, y - 0.29, x + l + h + 0.2, y + w + 0.29)
        d.box("psdm", x - h - 0.11, y - 0.11, x + l + h + 0.11, y + w + 0.11)
        d.box("npc", x - h - 0.095, y - 0.095, x + l + h + 0.095, y + w + 0.095)
    heads = []
    for hx1 in (x - h, x + l):
        # the slot starts 0.02 past the body (the kit cell's licon offset)
        sx1 = hx1 + 0.06 if hx1 < x else hx1 + 0.02
        cy = y + w / 2
        d.box("licon", sx1, cy - 0.095, sx1 + 2.0, cy + 0.095)
        lx1, lx2 = (x - h, x + 0.06) if hx1 < x else (x + l - 0.06, x + l + h)
        d.box("li", lx1, y, lx2, y + w)
        mx1, mx2 = (x - h + 0.035, x + 0.035) if hx1 < x else (x + l - 0.035, x + l + h - 0.035)
        d.cuts("mcon", mx1 + 0.03, y + 0.06, mx2 - 0.03, y + w - 0.06)
        heads.append(d.box("met1", mx1, y + 0.05, mx2, y + w - 0.05))
    return heads


def mim(d, x, y, w, l, plate=0.5):
    """A sky130_fd_pr__cap_mim_m3_1 of w x l (capm) with its lower-left at
    (x, y): the met3 bottom plate plate um past the capm on every side, the
    top plate a met4 sheet over the capm on a via3 field 0.2 inside it
    (capm.4 0.14). Returns {"capm", "m3", "m4"}."""
    c = d.box("capm", x, y, x + w, y + l)
    m3 = d.box("met3", x - plate, y - plate, x + w + plate, y + l + plate)
    d.cuts("via3", x + 0.2, y + 0.2, x + w - 0.2, y + l - 0.2)
    m4 = d.box("met4", x, y, x + w, y + l)
    return {"capm": c, "m3": m3, "m4": m4}


# ---- two rows and a channel (the controller blocks) -------------------------
# An NMOS row under a channel of met3 tracks, a PMOS row over it. Every
# device stands in its own slot: its gate's column 0.8 to 0.4 um left of its
# diffusion, its drain's column over its first drain strip, its source's
# column (when the source is not the rail) 0.4 to 0.8 um right of it. NMOS
# columns rise in met2 and land on their net's track with via2; PMOS columns
# come down in met4 and land with via3. Each net has one track of its own, at
# the height the block's list of tracks gives it, so no two columns or tracks
# of different nets cross on one layer. The NMOS row is drawn mirrored (gate
# bar above the diffusion, source bus below, down to the VSS rail); the PMOS
# row upright (gate bar below, source bus above, up to the supply rail).

COL = 0.4          # a column's width: via2 0.2 + 2 x 0.1, via3 0.2 + 2 x 0.1
SLOT = 2.2         # diffusion to the next device's diffusion: source column
                   # (0.4 + 0.4 wide), 0.6 of space, the next gate column (0.8)
TRACK_SP = 0.35    # met3 track to track (met3.2: 0.3)

MODELS = {"sky130_fd_pr__pfet_01v8": "pfet", "sky130_fd_pr__pfet_01v8_lvt": "pfet_lvt",
          "sky130_fd_pr__nfet_01v8": "nfet", "sky130_fd_pr__nfet_01v8_lvt": "nfet_lvt"}


def read_schematic(path, subckt):
    """The devices of one subcircuit of a SPICE file: name -> dict with the
    model, its nets (d g s b, or the two ends of a resistor or capacitor)
    and its parameters as floats."""
    devs, inside = {}, False
    with open(path) as f:
        for line in f:
            t = line.split("$")[0].split()
            if not t:
                continue
            if t[0].lower() == ".subckt" and t[1] == subckt:
                inside = True
                continue
            if t[0].lower() == ".ends":
                inside = False
                continue
            if not inside or not t[0].upper().startswith("X"):
                continue
            n = next(i for i, v in enumerate(t) if v.startswith("sky130_fd_pr__")) - 1
            model = t[1 + n]
            p = {k: float(v) for k, v in (kv.split("=", 1) for kv in t[2 + n:])}
            devs[t[0][1:]] = {"model": model, "nets": t[1:1 + n], "p": p}
    if not devs:
        raise SystemExit(f"{path}: no subcircuit {subckt}")
    return devs


def check_size(devs, name, w, l, nf=1):
    """A drawn size must be the schematic's: the layout states it, the
    schematic states it, and they must agree (LVS would refuse it later)."""
    p = devs[name]["p"]
    got = (p.get("w"), p.get("l"), int(p.get("nf", 1)))
    if got != (w, l, nf):
        raise SystemExit(f"{name}: drawn w={w} l={l} nf={nf}, schematic {got}")


class Rows:
    """The columns of one block's two rows, and its tracks."""

    def __init__(self, d, tracks, y0, widths=None):
        """tracks: bottom first, each a net or a tuple of nets that share
        one height (their spans must lie 0.5 apart: finish() checks it);
        y0: the first track's bottom; widths: a net's track width where it
        is not COL (a shared height takes the widest)."""
        self.d = d
        self.ty = {}
        self.shared = []
        y = y0
        for item in tracks:
            nets = item if isinstance(item, tuple) else (item,)
            w = max((widths or {}).get(n, COL) for n in nets)
            for net in nets:
                self.ty[net] = (snap(y), snap(y + w))
            self.shared.append(nets)
            y += w + TRACK_SP
        self.top = snap(y - TRACK_SP)
        self.cols = []          # (net, x1, x2, y_end, layer)

    def column(self, net, x1, x2, y, layer):
        if net not in self.ty:
            raise SystemExit(f"net {net} has no track")
        self.cols.append((net, snap(x1), snap(x2), snap(y), layer))

    def finish(self, extend=None):
        """Draw each column to its track, the via onto it, and each track
        from its first column to its last (or to extend[net] = (x1, x2))."""
        d = self.d
        span = {}
        for net, x1, x2, y, layer in self.cols:
            t1, t2 = self.ty[net]
            if layer == "met2":
                d.box("met2", x1, min(y, t1), x2, max(y, t2))
                d.via("met2", "met3", x1, t1, x2, t2)
            else:
                d.box("met4", x1, min(y, t1), x2, max(y, t2))
                d.via("met3", "met4", x1, t1, x2, t2)
            a, b = span.get(net, (x1, x2))
            span[net] = (min(a, x1), max(b, x2))
        for net, (a, b) in (extend or {}).items():
            c, e = span.get(net, (a, b))
            span[net] = (min(a, c), max(b, e))
        for nets in self.shared:
            got = sorted(span[n] + (n,) for n in nets if n in span)
            for p, q in zip(got, got[1:]):
                if q[0] < p[1] + 0.5:
                    raise SystemExit(f"tracks {p[2]} and {q[2]} share a height and meet "
                                     f"({p[0]}..{p[1]}, {q[0]}..{q[1]})")
        for net, (a, b) in span.items():
            d.box("met3", a, self.ty[net][0], b, self.ty[net][1])
        return span


def nmos_slot(d, rows, dev, kind, w, l, nf, x, yn, yrail, chain_n=0):
    """One NMOS (or a chain of chain_n in series) in the lower row, drawn
    mirrored with its diffusion's top at yn and left edge at x; dev: its
    nets (d, g, s). The source bus goes down to the VSS rail (top at yrail)
    or rises in its own column. Returns the diffusion's right edge."""
    dn, gn, sn = dev
    f = Flip(d, yn)
    if chain_n:
        t = chain(f, kind, w, l, chain_n, x, yn)
    else:
        t = mos(f, kind, w, l, nf, x, yn, nwell=False)
    dx2 = t["diff"][2]
    fw = t["diff"][3] - t["diff"][1]
    bar = flip_box(t["bar"], yn)
    src = t["src"]
    # gate: the bar's met1 runs left to the gate column's via1 pad
    d.box("met1", x - 0.8, bar[1], bar[0] + 0.1, bar[3])
    d.via("met1", "met2", x - 0.8, bar[1], x - 0.4, bar[3])
    rows.column(gn, x - 0.8, x - 0.4, bar[1], "met2")
    # drain: a column over the first drain strip, from the diffusion's middle
    s1 = t["strips"][-1] if chain_n else t["strips"][1]
    c = (s1[0] + s1[1]) / 2
    rows.column(dn, c - COL / 2, c + COL / 2, yn - fw / 2, "met2")
    if sn == "VSS":
        d.box("met1", src[0], yrail - 0.1, src[2], src[3])
    else:
        d.box("met1", src[0], src[1], dx2 + 0.8, src[3])
        d.via("met1", "met2", dx2 + 0.4, src[1], dx2 + 0.8, src[3])
        rows.column(sn, dx2 + 0.4, dx2 + 0.8, src[1], "met2")
    return dx2


def nmos_dummy(d, kind, w, l, nf, x, yn, yrail):
    """A dummy NMOS at the end of a matched row: gate, drain and source on
    VSS in met1. Returns the diffusion's right edge."""
    f = Flip(d, yn)
    t = mos(f, kind, w, l, nf, x, yn, nwell=False)
    dx2 = t["diff"][2]
    bar = flip_box(t["bar"], yn)
    src = t["src"]
    d.box("met1", x - 0.8, bar[1], bar[0] + 0.1, bar[3])
    d.box("met1", x - 0.8, src[1], x - 0.4, bar[3])
    d.box("met1", x - 0.8, src[1], src[2], src[3])
    for sx1, sx2 in t["strips"][1::2]:
        d.box("met1", sx1 + 0.025, src[3] - 0.1, sx2 - 0.025, t["diff"][1] + 0.1)
    d.box("met1", src[0], yrail - 0.1, src[2], src[3])
    return dx2


def pmos_slot(d, rows, dev, kind, w, l, nf, x, yp, yrail, supply, chain_n=0, wide_drain=False):
    """One PMOS (or a chain) in the upper row, upright, its diffusion's bottom
    at yp and left edge at x; the source bus goes up to the supply rail
    (bottom at yrail) or comes down in its own column. wide_drain: the drain
    lands in met4 over its whole met2 sheet and comes down as wide as it.
    Returns the diffusion's right edge."""
    dn, gn, sn = dev
    if chain_n:
        t = chain(d, kind, w, l, chain_n, x, yp)
    else:
        t = mos(d, kind, w, l, nf, x, yp, nwell=False)
    dx2 = t["diff"][2]
    fw = t["diff"][3] - t["diff"][1]
    bar = t["bar"]
    src = t["src"]
    # gate: bar met1 left to a stack up to met4, with met3 for its area
    d.box("met1", x - 0.8, bar[1], bar[0] + 0.1, bar[3])
    d.via("met1", "met4", x - 0.8, bar[3] - 0.4, x - 0.4, bar[3])
    d.box("met3", x - 0.8, bar[3] - 0.7, x - 0.4, bar[3])
    rows.column(gn, x - 0.8, x - 0.4, bar[3], "met4")
    # drain: met2 sheet up to met4 in the diffusion's middle
    if wide_drain:
        a, b = t["drn"][0], t["drn"][2]
        d.via("met2", "met4", a, yp + 0.3, b, yp + fw - 0.3)
        rows.column(dn, a, b, yp + fw - 0.3, "met4")
    else:
        s1 = t["strips"][-1] if chain_n else t["strips"][1]
        c = (s1[0] + s1[1]) / 2
        ym = yp + fw / 2
        d.via("met2", "met4", c - COL / 2, ym - 0.35, c + COL / 2, ym + 0.35)
        rows.column(dn, c - COL / 2, c + COL / 2, ym + 0.35, "met4")
    if sn == supply:
        d.box("met1", src[0], src[1], src[2], yrail + 0.1)
    else:
        d.box("met1", src[0], src[1], dx2 + 0.8, src[3])
        d.via("met1", "met4", dx2 + 0.4, src[1] - 0.1, dx2 + 0.8, src[3])
        rows.column(sn, dx2 + 0.4, dx2 + 0.8, src[3], "met4")
    return dx2
