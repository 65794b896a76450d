#!/usr/bin/env python3
"""merge_fingers: an extracted netlist with each multi-finger device as one.

Usage: python3 scripts/merge_fingers.py IN.spice OUT.spice
"""
import re
import sys

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)\s+(.*)$")


def params(text):
    out = {}
    for tok in text.split():
        if "=" not in tok:
            raise SystemExit(f"merge_fingers: unparsed parameter '{tok}'")
        k, v = tok.split("=", 1)
        out[k.lower()] = float(v)
    return out


def fmt(v):
    return f"{v:.6g}"


def merge(lines):
    groups = {}
    order = []
    other = []
    n_in = 0
    for line in lines:
        m = MOS.match(line.strip())
        if not m:
            other.append(line.rstrip("\n"))
            continue
        n_in += 1
        name, d, g, s, b, model, rest = m.groups()
        p = params(rest)
        for k in ("w", "l"):
            if k not in p:
                raise SystemExit(f"merge_fingers: {name} has no {k}")
        if p.get("m", 1) != 1:
            raise SystemExit(f"merge_fingers: {name} has m={p['m']}; only fingers are merged")
        # fingers in parallel: same model, gate, body and length, and the same
        # two diffusion nets in either order (Magic writes each as a device)
        key = (model, g.lower(), b.lower(), round(p["l"], 4), tuple(sorted((d.lower(), s.lower()))))
        if key not in groups:
            groups[key] = {"name": name, "d": d, "g": g, "s": s, "b": b, "model": model,
                           "l": p["l"], "w": 0.0, "nf": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
            order.append(key)
        gr = groups[key]
        same = d.lower() == gr["d"].lower()
        gr["w"] += p["w"]
        gr["nf"] += int(p.get("nf", 1))
        gr["ad"] += p.get("ad" if same else "as", 0.0)
        gr["as"] += p.get("as" if same else "ad", 0.0)
        gr["pd"] += p.get("pd" if same else "ps", 0.0)
        gr["ps"] += p.get("ps" if same else "pd", 0.0)
    if not order:
        raise SystemExit("merge_fingers: no transistor found")
    mos_lines = []
    for key in order:
        g = groups[key]
        mos_lines.append(
            f"{g['name']} {g['d']} {g['g']} {g['s']} {g['b']} {g['model']} "
            f"ad={fmt(g['ad'])} pd={fmt(g['pd'])} as={fmt(g['as'])} ps={fmt(g['ps'])} "
            f"w={fmt(g['w'])} l={fmt(g['l'])} nf={g['nf']}")
    # the merged devices follow the .subckt line
    out = []
    placed = False
    for line in other:
        out.append(line)
        if not placed and line.lower().startswith(".subckt"):
            out.extend(mos_lines)
            placed = True
    if not placed:
        raise SystemExit("merge_fingers: no .subckt line")
    return out, n_in, len(order)


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    with open(sys.argv[1]) as f:
        lines = f.readlines()
    if any(line.startswith("+") for line in lines):
        raise SystemExit("merge_fingers: continuation lines are not read")
    out, n_in, n_out = merge(lines)
    with open(sys.argv[2], "w") as f:
        f.write(f"* {sys.argv[2]}: written by scripts/merge_fingers.py from {sys.argv[1]}\n")
        f.write("\n".join(out) + "\n")
    print(f"merge_fingers: {n_in} fingers into {n_out} devices")


if __name__ == "__main__":
    main()
