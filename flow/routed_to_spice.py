#!/usr/bin/env python3
# Routed interleaver to SPICE
"""Write the routed interleaver (final Verilog and SPEF of make flow) as a SPICE subcircuit.

Reads the structural Verilog that flow/write_routed.tcl writes from
6_final.odb and the SPEF it extracts there at nominal RC (the kit's OpenRCX
rules, nom), and writes the subcircuit `interleaver` with the ports of
spice/dogtrot.sp's Xil line (VDDC VSS TRIG RUN PH0 .. PH7):

- each kit cell in the pin order of its .subckt line in the kit's
  sky130_fd_sc_hd.spice, VPWR and VPB on VDDC, VGND and VNB on VSS;
- tap and fill cells (tapvpwrvgnd, fill) left out: they hold no device on a
  signal net;
- decap cells kept (MOS capacitors between VDDC and VSS, as built);
- antenna diodes (diode_2) kept: each puts its junction on the net it guards,
  a load the routed net has;
- each net's wire capacitance (the SPEF's total for the net, coupling
  included) lumped into one capacitor to VSS; the wire's resistance is left
  out (at most a few ohms on nets of under 100 um).

usage: routed_to_spice.py FINAL.v FINAL.spef OUT.sp [--cells KIT.spice] [--source TEXT]
       routed_to_spice.py FINAL.v FINAL.spef --fingerprint
"""
import argparse
import hashlib
import os
import re
import sys

# the kit's pin orders and supply names, as the synthesised netlist's writer has them
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
from netlist_to_spice import SUPPLY, kit_pin_orders  # noqa: E402

PORTS = ["VDDC", "VSS", "TRIG", "RUN"] + ["PH%d" % k for k in range(8)]
PHYSICAL = re.compile(r"sky130_fd_sc_hd__(tapvpwrvgnd|fill)_\d+$")
# unit prefixes of a SPEF *C_UNIT line, in farads
UNITS = {"F": 1.0, "PF": 1e-12, "FF": 1e-15, "NF": 1e-9}


def fail(msg):
    sys.exit("routed_to_spice: " + msg)


def node(name):
    """A Verilog net name as a SPICE node: ports in the subcircuit's names."""
    name = name.strip()
    if name.startswith("\\"):
        name = name[1:].strip()
    m = re.fullmatch(r"ph\[(\d)\]", name)
    if m:
        return "PH" + m.group(1)
    if name in ("trig", "run"):
        return name.upper()
    n = re.sub(r"\[(\d+)\]", r"_\1", name)
    n = re.sub(r"[^A-Za-z0-9_]", "_", n)
    return n if n[0].isalpha() else "n" + n


def read_verilog(path):
    """(module ports, [(cell type, instance, {pin: net})]) of the one module."""
    text = open(path).read()
    text = re.sub(r"//[^\n]*", "", text)
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    mods = re.findall(r"\bmodule\s+(\w+)", text)
    if mods != ["interleaver"]:
        fail("expected one module interleaver in %s, found %s" % (path, mods))
    body = text[text.index("module"):text.index("endmodule")]
    stmts = body.split(";")
    cells = []
    for st in stmts[1:]:
        st = " ".join(st.split())
        if not st or re.match(r"(input|output|inout|wire|assign|reg)\b", st):
            if st.startswith("assign"):
                fail("an assign in the routed netlist (%s): not handled" % st)
            continue
        m = re.fullmatch(r"(\S+)\s+(\\\S+|\S+)\s*\((.*)\)", st)
        if not m:
            fail("unparsed statement in %s: %s" % (path, st[:80]))
        ctype, inst, conns = m.groups()
        pins = {}
        for pm in re.finditer(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", conns):
            pins[pm.group(1)] = pm.group(2)
        cells.append((ctype, inst.lstrip("\\").strip(), pins))
    return cells


def read_spef(path):
    """Net name (SPEF, unescaped) -> total capacitance in farads."""
    caps = {}
    names = {}
    unit = None
    in_map = False
    with open(path) as f:
        for line in f:
            w = line.split()
            if not w:
                continue
            if w[0].startswith("*") and not w[0][1:].isdigit():
                in_map = w[0] == "*NAME_MAP"
            if w[0] == "*C_UNIT":
                unit = float(w[1]) * UNITS[w[2].upper()]
            elif in_map and len(w) == 2 and w[0][1:].isdigit():
                names[w[0]] = w[1]
            elif w[0] == "*D_NET":
                if unit is None:
                    fail("no *C_UNIT before the first *D_NET in %s" % path)
                name = names.get(w[1], w[1])
                caps[name.replace("\\", "")] = float(w[2]) * unit
    if not caps:
        fail("no *D_NET in %s" % path)
    return caps


def fingerprint(paths):
    """sha256 of the files, the SPEF's *DATE line left out (it changes from run to run)."""
    h = hashlib.sha256()
    for p in paths:
        with open(p, "rb") as f:
            for line in f:
                if not line.startswith(b"*DATE"):
                    h.update(line)
    return h.hexdigest()[:16]


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("verilog")
    ap.add_argument("spef")
    ap.add_argument("out", nargs="?")
    ap.add_argument("--fingerprint", action="store_true",
                    help="print the two files' fingerprint (as the header gives it) and stop")
    ap.add_argument("--cells", default=os.path.join(
        os.environ.get("PDK_ROOT", "/opt/pdk"),
        "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"))
    ap.add_argument("--source", default="make routed (flow/run.sh, then this script)")
    a = ap.parse_args()

    if a.fingerprint:
        print(fingerprint([a.verilog, a.spef]))
        return
    if not a.out:
        fail("no output file named")
    orders = kit_pin_orders(a.cells)
    cells = read_verilog(a.verilog)
    caps = read_spef(a.spef)

    lines = []
    count = {}
    left = {}
    seen_nets = set()
    for ctype, inst, pins in cells:
        short = ctype.replace("sky130_fd_sc_hd__", "")
        if PHYSICAL.match(ctype):
            left[short] = left.get(short, 0) + 1
            continue
        if ctype not in orders:
            fail("cell %s of type %s is not in %s" % (inst, ctype, a.cells))
        conn = []
        for pin in orders[ctype]:
            if pin in SUPPLY:
                conn.append(SUPPLY[pin])
                continue
            net = pins.get(pin, "")
            if not net:
                if ctype.endswith("conb_1") and pin in ("HI", "LO"):
                    conn.append("nc_%s_%s" % (node(inst), pin))
                    continue
                fail("instance %s (%s): pin %s unconnected" % (inst, ctype, pin))
            if "'" in net or "{" in net:
                fail("instance %s (%s): pin %s on a constant or bus (%s)" % (inst, ctype, pin, net))
            n = node(net)
            seen_nets.add((net.lstrip("\\").strip(), n))
            conn.append(n)
        count[short] = count.get(short, 0) + 1
        lines.append("X%s %s %s" % (node(inst), " ".join(conn), ctype))

    have = set(n for _, n in seen_nets)
    missing = [p for p in PORTS[2:] if p not in have]
    if missing:
        fail("ports with no cell pin: %s" % missing)

    wires = []
    total = 0.0
    for net, n in sorted(seen_nets, key=lambda t: t[1]):
        c = caps.get(net)
        if c is None:
            fail("net %s has no *D_NET in %s" % (net, a.spef))
        total += c
        wires.append("Cw_%s %s VSS %.4gf" % (n, n, c * 1e15))

    fp = fingerprint([a.verilog, a.spef])
    out = [
        "* %s: GENERATED FILE, do not edit." % os.path.basename(a.out),
        "* The routed interleaver as make flow builds it (flow/run.sh: the stock",
        "* OpenROAD flow on rtl/interleaver.sv), written by flow/routed_to_spice.py",
        "* from %s and" % a.verilog,
        "* %s (OpenRCX, the kit's nominal rules)," % a.spef,
        "* by %s." % a.source,
        "* sha256 of the two (the SPEF's *DATE left out): %s" % fp,
        "* cells: " + ", ".join("%d %s" % (v, k) for k, v in sorted(count.items())),
        "* left out (no device on a signal net): " +
        (", ".join("%d %s" % (v, k) for k, v in sorted(left.items())) or "none"),
        "* decap kept (VDDC to VSS), antenna diodes kept (on their nets);",
        "* each net's wire capacitance lumped to VSS: %.1f fF in all." % (total * 1e15),
        "",
        ".subckt interleaver %s" % " ".join(PORTS),
    ] + lines + ["* wire capacitance, one a net (SPEF total, coupling included)"] + wires + [
        ".ends interleaver"]
    os.makedirs(os.path.dirname(a.out) or ".", exist_ok=True)
    with open(a.out, "w") as f:
        f.write("\n".join(out) + "\n")
    print("routed_to_spice: %s, %d cells, %.1f fF of wire, sha256 %s" % (
        a.out, sum(count.values()), total * 1e15, fp))


if __name__ == "__main__":
    main()
