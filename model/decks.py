# Model decks
# ngspice decks for a command bench, composed and run.
"""Decks for signoff's command bench: each opens with its title, then
$SIGNOFF_HEADER (models, corner, temperature, vdd) and $SIGNOFF_NETLIST (the
cells of the bench, here the extracted unit). The deck's own includes of the
unit's schematic files are dropped (the netlist holds the unit), the drawn
controller blocks' schematic files give way to their extractions, the bench
set-up files (benches/*.sp) are written in place, and every other include
(the comparator's and the clock tree's schematics, the interleaver's gates) keeps its file, by its
path from the project's root."""

import os
import re
import subprocess

# schematic files of the cell that $SIGNOFF_NETLIST holds
NETLIST_CELLS = ("spice/unit.sp", "spice/gdrv.sp", "spice/sc_cell.sp")
# the drawn controller blocks: their schematic's include becomes the block's
# extraction (make controller-net, `signoff extract`), as the deck benches
# simulate them
EXTRACTED = {"spice/startup.sp": "build/extracted/startup.spice"}
# the .spiceinit of signoff's own runs: the kit's models need hsa
SPICEINIT = ("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
             "set numdgt=10\nset ngbehavior=hsa\n")

INCLUDE = re.compile(r'^\s*\.include\s+"?([^"\s]+)"?\s*$', re.IGNORECASE)
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*"
                    r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class RunError(Exception):
    """A block run that failed, or a figure that it did not print."""


def expand(path, root):
    """The lines of a deck file with its includes resolved (see above)."""
    out = []
    with open(os.path.join(root, path)) as fh:
        lines = fh.read().splitlines()
    for line in lines:
        m = INCLUDE.match(line)
        if not m:
            out.append(line)
            continue
        inc = m.group(1)
        if inc in NETLIST_CELLS:
            out.append("* (%s: the cell comes from $SIGNOFF_NETLIST)" % inc)
        elif inc in EXTRACTED:
            full = os.path.join(root, EXTRACTED[inc])
            if not os.path.isfile(full):
                raise RunError("%s: the extracted %s is missing (make controller-net)"
                               % (path, EXTRACTED[inc]))
            out.append('.include "%s"' % full)
        elif inc.startswith("benches/"):
            out.append("* ---- %s" % inc)
            out.extend(expand(inc, root))
        else:
            full = inc if os.path.isabs(inc) else os.path.join(root, inc)
            if not os.path.isfile(full):
                raise RunError("%s: included file %s is missing" % (path, inc))
            out.append('.include "%s"' % full)
    return out


def compose(path, root, header, netlist, params=None, extra=()):
    """A whole deck: the file's title, header and netlist, its body; params
    (name: value) go just before its .end (the last .param wins), extra
    lines just before its last .endc (more figures to print)."""
    for f in (header, netlist):
        if not f or not os.path.isfile(f):
            raise RunError("missing signoff file: %r" % f)
    lines = expand(path, root)
    title, body = lines[0], lines[1:]
    if extra:
        ends = [i for i, s in enumerate(body) if s.strip().lower() == ".endc"]
        if not ends:
            raise RunError("%s: no .endc to add figures before" % path)
        body = body[:ends[-1]] + list(extra) + body[ends[-1]:]
    if params:
        ends = [i for i, s in enumerate(body) if s.strip().lower() == ".end"]
        if len(ends) != 1:
            raise RunError("%s: no single .end to set params before" % path)
        sets = [".param %s = %.6g" % kv for kv in sorted(params.items())]
        body = body[:ends[0]] + sets + body[ends[0]:]
    head = [title, '.include "%s"' % header, '.include "%s"' % netlist]
    return "\n".join(head + body) + "\n"


def parse_figures(text):
    """name = number lines of a log; the last value of each name wins."""
    figs = {}
    for line in text.splitlines():
        m = FIGURE.match(line)
        if m:
            figs[m.group(1)] = float(m.group(2))
    return figs


def run(name, text, workdir, needs=()):
    """Run one deck with ngspice in workdir/name; its figures. Fails on a
    non-zero exit, an error line, or a needed figure missing or not finite."""
    d = os.path.join(workdir, name)
    os.makedirs(d, exist_ok=True)
    with open(os.path.join(d, ".spiceinit"), "w") as fh:
        fh.write(SPICEINIT)
    deck = os.path.join(d, name + ".sp")
    with open(deck, "w") as fh:
        fh.write(text)
    log = os.path.join(d, name + ".log")
    with open(log, "w") as fh:
        rc = subprocess.call(["ngspice", "-b", deck], cwd=d, stdout=fh,
                             stderr=subprocess.STDOUT)
    with open(log) as fh:
        out = fh.read()
    if rc != 0:
        raise RunError("%s: ngspice exit %d (%s)" % (name, rc, log))
    bad = [s for s in out.splitlines()
           if re.search(r"\berror\b|failed", s, re.IGNORECASE)
           and "gmin" not in s.lower()]
    if bad:
        raise RunError("%s: %s (%s)" % (name, bad[0].strip(), log))
    figs = parse_figures(out)
    for n in needs:
        v = figs.get(n)
        if v is None or v != v or abs(v) == float("inf"):
            raise RunError("%s: figure %s missing (%s)" % (name, n, log))
    return figs
