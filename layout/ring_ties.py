# ring_ties: every well and tap ring of a drawn cell reaches a labelled
# supply port through contacts and metal (the review's R4-11: an n-well
# guard ring untied from VIN passes DRC and LVS).
#
# Usage: python3 layout/ring_ties.py build/gds/unit.gds [--ports NETLIST] [VIN VOUT VSS]
#   --ports: a SPICE netlist whose .subckt of the cell lists its ports; each
#   supply named must be one of them (signoff's $SIGNOFF_NETLIST)
#
# Checked items, each a merged polygon of the top cell: every n-well, every
# deep n-well and every p+ tap (the p+ rings, and the p-well taps). A tap
# joins its well (n+ tap and n-well); a deep n-well joins the n-well over
# it; then tap, licon, li, mcon, met1, via, met2, via2, met3, via3, met4. A
# via3 on capm is the MIM's top plate contact, not a met3 one. Nothing joins
# through diffusion, poly or the substrate: a p+ ring tied to VSS only
# through the substrate counts as untied. Each item's net is named by the
# labels on its metal; an item is tied when that name is a supply port.
# Prints rings_checked and rings_untied, and names each untied item with
# its box in um. Exits non-zero when the layout can't be read or holds no
# item, so that a check that can't run never reads as zero.

import sys
import klayout.db as db

L = {"nwell": (64, 20), "dnwell": (64, 18), "tap": (65, 44), "nsdm": (93, 44),
     "psdm": (94, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
     "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
     "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44)}
TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}


def read_top(gds):
    """The layout of gds and its top cell; a file that can't be read, or
    that holds no cell, stops the check."""
    ly = db.Layout()
    try:
        ly.read(gds)
    except RuntimeError as e:
        raise SystemExit(f"ring_ties: can't read {gds}: {e}")
    if not ly.top_cells():
        raise SystemExit(f"ring_ties: {gds} has no cell")
    return ly, ly.top_cells()[0]


def check(ly, top, gds, supplies):
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
    r = {k: l2n.make_layer(ly.layer(*v), k) for k, v in L.items()}
    # derived layers: n+ and p+ taps; via3 to met3 and to the MIM's top plate
    ntap = r["tap"] & r["nsdm"]
    ptap = r["tap"] & r["psdm"]
    via3_m3 = r["via3"] - r["capm"]
    via3_cap = r["via3"] & r["capm"]
    for name, reg in (("ntap_d", ntap), ("ptap_d", ptap), ("via3_m3", via3_m3), ("via3_cap", via3_cap)):
        l2n.register(reg, name)
    chain = [(ntap, r["licon"]), (ptap, r["licon"]), (r["licon"], r["li"]),
             (r["li"], r["mcon"]), (r["mcon"], r["met1"]), (r["met1"], r["via"]),
             (r["via"], r["met2"]), (r["met2"], r["via2"]), (r["via2"], r["met3"]),
             (r["met3"], via3_m3), (via3_m3, r["met4"]), (r["capm"], via3_cap),
             (via3_cap, r["met4"]), (ntap, r["nwell"]), (r["nwell"], r["dnwell"])]
    for a in [ntap, ptap] + list(r.values()) + [via3_m3, via3_cap]:
        l2n.connect(a)
    for a, b in chain:
        l2n.connect(a, b)
    for k, v in TEXT.items():
        t = l2n.make_text_layer(ly.layer(*v), k + "_text")
        l2n.connect(r[k], t)
    l2n.extract_netlist()
    circ = l2n.netlist().circuit_by_name(top.name)
    if circ is None:
        raise SystemExit(f"ring_ties: no circuit for {top.name}")

    dbu = ly.dbu
    items = [("nwell", r["nwell"]), ("dnwell", r["dnwell"]), ("p+ tap", ptap)]
    checked, untied = 0, []
    for kind, layer in items:
        for poly in layer.merged().each():
            checked += 1
            # a point inside the polygon, on the layer, finds its net
            pt = None
            for e in poly.each_edge():
                # the middle of an edge, nudged one database unit inwards
                c = db.Point((e.p1.x + e.p2.x) // 2, (e.p1.y + e.p2.y) // 2)
                for d in (db.Vector(1, 1), db.Vector(-1, 1), db.Vector(1, -1), db.Vector(-1, -1)):
                    if poly.inside(c + d):
                        pt = c + d
                        break
                if pt:
                    break
            net = l2n.probe_net(layer, db.DPoint(pt.x * dbu, pt.y * dbu)) if pt else None
            name = net.name if net is not None and net.name else ""
            if name not in supplies:
                b = poly.bbox().to_dtype(dbu)
                untied.append(f"{kind} ({b.left:.2f},{b.bottom:.2f};{b.right:.2f},{b.top:.2f})"
                              + (f" on net {name}" if name else " on no labelled net"))
    if checked == 0:
        raise SystemExit(f"ring_ties: no well or tap in {gds}")
    for u in untied:
        print(f"untied: {u}")
    print(f"rings_checked = {checked}")
    print(f"rings_untied = {len(untied)}")


def ports(netlist, cell):
    """The ports of cell's .subckt line (with + continuations) in netlist."""
    try:
        lines = open(netlist).read().splitlines()
    except OSError as e:
        raise SystemExit(f"ring_ties: can't read {netlist}: {e}")
    for i, line in enumerate(lines):
        t = line.split()
        if len(t) > 1 and t[0].lower() == ".subckt" and t[1].lower() == cell.lower():
            p = t[2:]
            for more in lines[i + 1:]:
                if not more.startswith("+"):
                    break
                p += more[1:].split()
            return {x for x in p if "=" not in x}
    raise SystemExit(f"ring_ties: no .subckt {cell} in {netlist}")


if __name__ == "__main__":
    args = sys.argv[1:]
    if not args:
        raise SystemExit("usage: ring_ties.py GDS [--ports NETLIST] [SUPPLY ...]")
    gds, netlist = args.pop(0), None
    if args[:1] == ["--ports"]:
        if len(args) < 2:
            raise SystemExit("ring_ties: --ports needs a netlist")
        netlist = args[1]
        args = args[2:]
    supplies = set(args) or {"VIN", "VOUT", "VSS"}
    ly, top = read_top(gds)
    if netlist:
        missing = supplies - ports(netlist, top.name)
        if missing:
            raise SystemExit(f"ring_ties: {sorted(missing)} not ports of the netlist {netlist}")
    check(ly, top, gds, supplies)
