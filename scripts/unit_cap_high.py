#!/usr/bin/env python3
"""unit_cap_high: the extracted unit with Magic's cap-high wiring.

Usage: python3 scripts/unit_cap_high.py GDS MERGED.spice OUT.spice WORK

signoff extracts the unit once, with Magic's nominal rules, and simulates
that wiring at every corner. This script extracts the same GDS twice more
with Magic itself, in the kit's nominal style ngspice() and in its
high-resistance, high-capacitance style ngspice(hrhc), and writes
MERGED.spice (the netlist that the benches simulate) with each wiring
capacitor scaled by hrhc over nominal for its pair of nets. Magic names nets
by their layout position, signoff by the schematic: the two are paired by
the capacitors whose values agree one to one in the nominal extractions, and
a net that no capacitor pairs, or a pair found in one netlist and not in the
other, stops the script. The devices and the MIM array are left as they
are (the corner's cap = "high" moves the MIM model).
"""
import collections
import os
import re
import subprocess
import sys

STYLES = {"nominal": "ngspice()", "hrhc": "ngspice(hrhc)"}
# a capacitor line; Magic marks a net with no device terminal "$ **FLOATING"
CAP = re.compile(r"^(C\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s*(?:\$ \*\*FLOATING)?\s*$")
UNITS = {"": 1.0, "f": 1e-15, "p": 1e-12, "a": 1e-18, "n": 1e-9}


def fail(msg):
    sys.exit("unit_cap_high: " + msg)


def value(text):
    m = re.fullmatch(r"([-+]?[\d.]+(?:[eE][-+]?\d+)?)([fpan]?)", text)
    if not m:
        fail(f"unparsed capacitance '{text}'")
    return float(m.group(1)) * UNITS[m.group(2)]


def caps(path):
    """[(net a, net b, farads)] of a netlist's C lines."""
    out = []
    for line in open(path):
        if line.startswith(("C", "c")):
            m = CAP.match(line)
            if not m:
                fail(f"unparsed line in {path}: {line.strip()}")
            out.append((m.group(2), m.group(3), value(m.group(4))))
    if not out:
        fail(f"no capacitor in {path}")
    return out


def extract(gds, work, style):
    """Magic's flat extraction of cell unit in one style; its netlist."""
    os.makedirs(work, exist_ok=True)
    tcl = os.path.join(work, "extract.tcl")
    with open(tcl, "w") as f:
        f.write(f"gds read {os.path.abspath(gds)}\nload unit\n"
                f"extract style {style}\nextract do local\nextract all\n"
                "ext2spice format ngspice\next2spice cthresh 0\n"
                "ext2spice hierarchy off\next2spice -o unit.spice\n"
                "quit -noprompt\n")
    rc = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                      "sky130A/libs.tech/magic/sky130A.magicrc")
    with open(os.path.join(work, "magic.log"), "w") as log:
        r = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, "extract.tcl"],
                           cwd=work, stdout=log, stderr=subprocess.STDOUT, timeout=600)
    net = os.path.join(work, "unit.spice")
    if r.returncode != 0 or not os.path.exists(net):
        fail(f"Magic failed in style {style} ({work}/magic.log)")
    return net


def name_map(signoff, nominal):
    """Magic's net name -> signoff's, voted by capacitors of equal value."""
    by_value = collections.defaultdict(list)
    for a, b, c in nominal:
        by_value[round(c * 1e19)].append((a, b))
    votes = collections.defaultdict(collections.Counter)
    for a, b, c in signoff:
        found = by_value.get(round(c * 1e19), [])
        if len(found) == 1:
            ma, mb = found[0]
            # a capacitor's two ends may be written in either order
            votes[ma][a] += 1
            votes[ma][b] += 1
            votes[mb][a] += 1
            votes[mb][b] += 1
    out = {}
    for m, counter in votes.items():
        (best, n), = counter.most_common(1)
        out[m] = best
    return out


def main():
    if len(sys.argv) != 5:
        fail("usage: unit_cap_high.py GDS MERGED.spice OUT.spice WORK")
    gds, merged, out, work = sys.argv[1:]
    nets = {k: extract(gds, os.path.join(work, k), s) for k, s in STYLES.items()}
    nominal, high = caps(nets["nominal"]), caps(nets["hrhc"])
    theirs = caps(merged)
    names = name_map(theirs, nominal)
    # both styles' capacitance, summed per pair of signoff's nets
    sums = collections.defaultdict(lambda: [0.0, 0.0])
    for i, lst in enumerate((nominal, high)):
        for a, b, c in lst:
            if a not in names or b not in names:
                if c > 0:
                    fail(f"net {a if a not in names else b} has no counterpart")
                continue
            sums[frozenset((names[a], names[b]))][i] += c
    lines, n, worst = [], 0, (0.0, "")
    for line in open(merged):
        m = CAP.match(line) if line.startswith(("C", "c")) else None
        if m:
            key = frozenset((m.group(2), m.group(3)))
            if key not in sums or sums[key][0] <= 0:
                fail(f"capacitor {m.group(1)} ({m.group(2)}, {m.group(3)}) not in Magic's netlist")
            k = sums[key][1] / sums[key][0]
            worst = max(worst, (k, m.group(1)))
            line = f"{m.group(1)} {m.group(2)} {m.group(3)} {value(m.group(4)) * k:.6g}\n"
            n += 1
        lines.append(line)
    tot = [sum(c for *_, c in lst) for lst in (nominal, high)]
    with open(out, "w") as f:
        f.write("* generated by scripts/unit_cap_high.py from "
                f"{merged}: wiring capacitors scaled to Magic's ngspice(hrhc) style\n")
        f.writelines(lines)
    print(f"unit_cap_high: {n} capacitors scaled; wiring {tot[0] * 1e15:.1f} fF nominal, "
          f"{tot[1] * 1e15:.1f} fF hrhc ({tot[1] / tot[0]:.3f}); largest factor "
          f"{worst[0]:.3f} ({worst[1]})")
    # the nets that the design document quotes
    for net in ("cb", "ct", "g1", "g2", "g3", "g4", "PH"):
        tn = [sum(c for a, b, c in lst if net in (names.get(a), names.get(b))) for lst in (nominal, high)]
        print(f"  {net}: {tn[0] * 1e15:.1f} -> {tn[1] * 1e15:.1f} fF")


if __name__ == "__main__":
    main()
