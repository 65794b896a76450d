#!/usr/bin/env python3
"""Corner grid and crossings."""
import argparse
import concurrent.futures
import datetime
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import tomllib

OUT = "build/corners"
DOC = "docs/corners.md"
RTL = "build/routed/interleaver.sp"  # the interleaver the benches simulate (make routed)
TITLE = "# dogtrot: the corner grid and the crossings"
SECTIONS = ("grid", "crossings")
HEADS = {"grid": "## Grid: the whole regulator at the specification's range",
         "crossings": "## Crossings: the block benches"}

# passives that hurt each supply: least packet at 1.71 V, largest at 1.89 V
PASSIVES = {1.71: "low", 1.89: "high"}

# the 16 points of the specification's range
GRID = [(p, v, t) for p in ("ss", "ff", "sf", "fs")
        for v in (1.71, 1.89) for t in (0, 100)]

# crossings beyond the CI corners and the grid: name, process, vdd, temp,
# passives
CROSSINGS = [
    ("ss_1v71_100c", "ss", 1.71, 100, "low"),
    ("ff_1v71_100c", "ff", 1.71, 100, "low"),
    ("ss_1v89_0c", "ss", 1.89, 0, "high"),
    ("ss_cold_rc_high", "ss", 1.71, 0, "high"),
    ("ff_hot_rc_low", "ff", 1.89, 100, "low"),
    ("ss_1v89_rc_low", "ss", 1.89, 100, "low"),
    ("tt_rc_low", "tt", 1.8, 27, "low"),
    ("tt_rc_high", "tt", 1.8, 27, "high"),
]
ABOUT = {
    "ss_1v71_100c": "slow transistors hot at the lowest supply",
    "ff_1v71_100c": "fast transistors hot at the lowest supply",
    "ss_1v89_0c": "slow and cold at the highest supply",
    "ss_cold_rc_high": "ss_cold with the opposite passives",
    "ff_hot_rc_low": "ff_hot with the opposite passives",
    "ss_1v89_rc_low": "ss_1v89 with the opposite passives",
    "tt_rc_low": "tt with low passives",
    "tt_rc_high": "tt with high passives",
}

# block benches: (config, bench, extra signoff arguments, figures shown
# beside the rows); startup_block last
BLOCKS = [
    ("dogtrot", "cmp_block", [], []),
    ("dogtrot", "unit", [], []),
    ("dogtrot", "cmp_offset", ["--samples", "0"], ["offset_mv"]),
    ("unit", "unit_eff", [], []),
    ("dogtrot", "startup_block", [], []),
]
CONFIGS = {"dogtrot": "signoff/dogtrot.toml", "unit": "signoff/unit.toml"}

# figures of bench reg in the grid's table
REG_FIGURES = ["ripple_mvpp", "undershoot_mv", "first_fire_ns", "vout_mean_mv",
               "fire_rate_per_ck", "fire_rate_mhz", "iload_run_ma"]
# the specification's binding rows on bench reg, and the project's (bench
# reg_b: the odd step phases, at the binding rows' limits)
REG_ROWS = ["ripple", "undershoot", "first_fire", "regulation", "reg_load",
            "first_fire_odd", "undershoot_odd", "reg_b_load"]
# figures that are the worst over both benches' step phases
STEP_FIGURES = ["first_fire_ns", "undershoot_mv"]
# the design's aim at 1.71 V: mean VOUT at least 20 mV inside the window
AIM_MV = 780

NUM = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*"
                 r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
                 r"|[-+]?nan|[-+]?inf)\s*$")
# signoff's line of a run's figures: "BENCH CORNER: a=1, b=2 and 30 more"
FIGS = re.compile(r"^\s*\S+=\S+(,\s*\S+=\S+)*( and \d+ more)?\s*$")
ROW = re.compile(r"^row (\S+), (met|missed|not measured)\b(.*)$")


def vname(v):
    return "%dv%02d" % (int(v), round((v - int(v)) * 100))


def grid_name(p, v, t):
    return "%s_%s_%dc" % (p, vname(v), t)


def corner_toml(name, p, v, t, rc):
    s = '\n[[corner]]\nname = "%s"\nprocess = "%s"\nvdd = %s\ntemp = %d\n' % (
        name, p, v, t)
    if rc:
        s += 'res = "%s"\ncap = "%s"\n' % (rc, rc)
    return s


def write_config(path, include, name, corners):
    with open(path, "w") as f:
        f.write('include = "%s"\nname = "%s"\n' % (include, name))
        for c in corners:
            f.write(corner_toml(*c))


def spec_rows(path):
    """Row name -> (corners it is limited to, stretch), includes followed."""
    with open(path, "rb") as f:
        cfg = tomllib.load(f)
    rows = {}
    inc = cfg.get("include", [])
    for i in [inc] if isinstance(inc, str) else inc:
        rows.update(spec_rows(i))
    for r in cfg.get("spec", []):
        rows[r["name"]] = (r.get("corners"), bool(r.get("stretch")))
    return rows


def git(*args):
    env = dict(os.environ, GIT_OPTIONAL_LOCKS="0")
    return subprocess.run(["git"] + list(args), capture_output=True,
                          text=True, env=env).stdout.strip()


def provenance():
    commit = git("rev-parse", "--short", "HEAD") or "unknown"
    if git("status", "--porcelain"):
        commit += " + uncommitted changes"
    return commit, datetime.date.today().isoformat()


def log_figures(path):
    """name -> last number printed as 'name = number' in a run log."""
    figs = {}
    try:
        with open(path, errors="replace") as f:
            for line in f:
                m = NUM.match(line)
                if m:
                    figs[m.group(1)] = float(m.group(2))
    except OSError:
        pass
    return figs


def csv_values(path):
    """row -> value, from signoff's spec/values.csv."""
    vals = {}
    try:
        with open(path) as f:
            next(f)
            for line in f:
                w = line.strip().split(",")
                if len(w) >= 3 and w[2] != "":
                    vals[w[0]] = float(w[2])
    except (OSError, StopIteration, ValueError):
        pass
    return vals


def sources():
    """Digest of each netlist and bench as a run starts."""
    d = {}
    for folder in ("spice", "benches"):
        for f in sorted(os.listdir(folder)):
            if f.endswith(".sp"):
                d[folder + "/" + f] = file_digest(os.path.join(folder, f))
    d[RTL] = file_digest(RTL)
    return d


def file_digest(path):
    """Digest of a deck without its title and comment lines."""
    try:
        with open(path, errors="replace") as f:
            lines = f.read().splitlines()[1:]
    except OSError:
        return "missing"
    body = "\n".join(x for x in lines
                     if x.strip() and not x.lstrip().startswith("*"))
    return hashlib.sha1(body.encode()).hexdigest()[:10]


RIG = ("benches/rig.sp", "benches/load.sp", "benches/ic.sp",
       "benches/reg_steps.sp")


def drift(results):
    """Netlists and decks that changed between the runs of one target: for
    each, which runs saw which version."""
    seen = {}
    for r in results:
        own = ("benches/%s.sp" % r["bench"],) + RIG
        for k, v in r.get("sources", {}).items():
            if k.startswith("spice/") or k == RTL or k in own:
                seen.setdefault(k, {}).setdefault(v, []).append(
                    "%s at %s" % (r["bench"], r["corner"]))
    out = []
    for k in sorted(seen):
        if len(seen[k]) > 1:
            out.append("%s, %d versions: %s" % (k, len(seen[k]), "; ".join(
                "version %d: %s" % (i + 1, ", ".join(runs))
                for i, runs in enumerate(seen[k].values()))))
    return out


def run_one(job):
    """One signoff sim: its rows as signoff judged them, and its figures."""
    config, bench, corner, out, extra = job
    src = sources()
    cmd = ["signoff", "sim", config, bench, "--corner", corner,
           "--out", out] + extra
    with open(out + ".txt", "w") as log:
        log.write("$ " + " ".join(cmd) + "\n")
        log.flush()
        p = subprocess.run(cmd, stdout=log, stderr=subprocess.STDOUT,
                           text=True)
    r = collect(job, p.returncode)
    r["sources"] = src
    return r


def collect(job, rc):
    """A run's rows and figures, from signoff's output and the run log."""
    config, bench, corner, out, extra = job
    text = open(out + ".txt", errors="replace").read()
    rows, failure = {}, None
    for line in text.splitlines():
        m = ROW.match(line)
        if m:
            rows[m.group(1)] = {"status": m.group(2),
                                "text": m.group(3).lstrip(": ")}
        elif line.startswith("%s %s" % (bench, corner)) and ":" in line:
            head, rest = line.split(":", 1)
            if not FIGS.match(rest):
                failure = rest.strip()
    values = csv_values(os.path.join(out, "spec", "values.csv"))
    for r in rows:
        if r in values:
            rows[r]["value"] = values[r]
    unmeasured = [r for r in rows if rows[r]["status"] == "not measured"]
    if unmeasured and not failure:
        failure = "row %s not measured: %s" % (unmeasured[0],
                                              rows[unmeasured[0]]["text"])
    if not rows and rc != 0 and not failure:
        failure = "signoff sim exited %d" % rc
    figs = {} if failure else log_figures(
        os.path.join(out, "spec", bench, corner, "run.log"))
    return {"bench": bench, "corner": corner, "rc": rc,
            "failure": failure, "rows": rows, "figures": figs,
            "log": out + ".txt"}


def pool(jobs, n):
    results = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=n) as ex:
        futs = {ex.submit(run_one, j): j for j in jobs}
        for fu in concurrent.futures.as_completed(futs):
            j = futs[fu]
            try:
                r = fu.result()
            except Exception as e:  # a script fault is a failed run too
                r = {"bench": j[1], "corner": j[2], "failure": repr(e),
                     "rows": {}, "figures": {}, "log": j[3] + ".txt"}
            print("%s %s: %s" % (r["bench"], r["corner"],
                                 "FAILED, " + r["failure"] if r["failure"]
                                 else "ran"), flush=True)
            results.append(r)
    return results


def fmt(x, nd):
    if x is None or (isinstance(x, float) and not math.isfinite(x)):
        return None
    return "%.*f" % (nd, x)


# ---- grid

def grid(n):
    os.makedirs(OUT, exist_ok=True)
    cfg = os.path.join(OUT, "grid.toml")
    points = [(grid_name(p, v, t), p, v, t, PASSIVES[v]) for p, v, t in GRID]
    write_config(cfg, "signoff/dogtrot.toml", "grid", points)
    commit, date = provenance()
    jobs = []
    for c in points:
        jobs.append((cfg, "reg", c[0], os.path.join(OUT, c[0]), []))
        jobs.append((cfg, "reg_b", c[0], os.path.join(OUT, c[0] + "_b"), []))
    runs = pool(jobs, n)
    res = {(r["bench"], r["corner"]): r for r in runs}
    failed = 0
    points_out = []
    for c in points:
        r, rb = res[("reg", c[0])], res[("reg_b", c[0])]
        r.update(process=c[1], vdd=c[2], temp=c[3], passives=c[4])
        if not r["failure"] and rb["failure"]:
            r["failure"] = "reg_b: " + rb["failure"]
        missing = [f for f in REG_FIGURES
                   if not isinstance(r["figures"].get(f), float)
                   or not math.isfinite(r["figures"][f])]
        missing += ["reg_b " + f for f in STEP_FIGURES
                    if not isinstance(rb["figures"].get(f), float)
                    or not math.isfinite(rb["figures"][f])]
        if not r["failure"] and missing:
            r["failure"] = "no figure " + ", ".join(missing)
        if not r["failure"]:
            # the worst over the eight step phases: reg's even, reg_b's odd
            for f in STEP_FIGURES:
                r["figures"][f] = max(r["figures"][f], rb["figures"][f])
            r["rows"].update(rb["rows"])
        failed += bool(r["failure"])
        points_out.append(r)
    data = {"commit": commit, "date": date, "points": points_out,
            "runs": runs}
    return finish("grid", data, grid_section, len(jobs), failed)


def finish(section, data, text, total, failed):
    """Keep a target's results, write its section, say how many ran."""
    with open(os.path.join(OUT, section + ".json"), "w") as f:
        json.dump(data, f, indent=1)
    write_doc(section, text(data), data["commit"], data["date"])
    print("%s: %d of %d runs ran; %s written" % (
        section, total - failed, total, DOC))
    return 1 if failed else 0


def grid_section(d):
    L = [HEADS["grid"], "",
         "Benches reg and reg_b of signoff/dogtrot.toml (load stepped from "
         "0.2 to 2 mA at eight phases, reg the even ones and then the 2 mA "
         "steady state, reg_b the odd ones), run by `signoff sim "
         "build/corners/grid.toml reg --corner NAME` and the same for reg_b "
         "on commit %s, %s. Undershoot and first firing are the worst of "
         "the eight phases. "
         "Passives (res and cap) low at 1.71 V (least flying capacitance: "
         "least capacity), high at 1.89 V (largest packet: most ripple, "
         "latest first firing). Ripple, mean VOUT, load and firing rate are "
         "taken over the last 100 ns (2 mA steady state); the firing rate "
         "is firings per CK cycle of 2 ns (1.0: a unit fires at every "
         "comparison), counted to one firing (0.02): the window is not "
         "aligned with CK and the delay from CK to a firing differs from unit "
         "to unit, so a regulator that fires at every comparison may read "
         "1.02. MISS marks a row that signoff judged missed: ripple "
         "at most 60 mVpp, undershoot at most 120 mV, first firing at most "
         "8 ns, mean VOUT 760 to 840 mV (and the project's reg_load and "
         "reg_b_load, load within 1%% of 2 mA, and first_fire_odd and "
         "undershoot_odd, reg_b's phases at the binding limits). Aim: mean VOUT at least %d mV at 1.71 V "
         "(20 mV inside the window)." % (d["commit"], d["date"], AIM_MV), "",
         "| Point | Process | VIN (V) | T (C) | Passives | Ripple (mVpp) "
         "| Undershoot (mV) | First firing (ns) | Mean VOUT (mV) "
         "| Firing rate (per CK; MHz) | Load (mA) | Margin to 760 (mV) "
         "| Aim 780 mV | Misses |",
         "|" + "---|" * 14]
    notes = []
    for r in d["points"]:
        lead = "| %s | %s | %.2f | %d | %s |" % (
            r["corner"], r["process"], r["vdd"], r["temp"], r["passives"])
        if r["failure"]:
            L.append(lead + " FAILED |" * 8 + " failed to run (see below) |")
            notes.append("- %s failed to run: %s (log %s)" % (
                r["corner"], r["failure"], r["log"]))
            continue
        g = r["figures"]
        rows = r["rows"]

        def cell(fig, nd, *row):
            s = fmt(g.get(fig), nd)
            if any(rows.get(k, {}).get("status") == "missed" for k in row):
                s = "**MISS** " + s
            return s
        vm = g["vout_mean_mv"]
        aim = "n/a"
        if r["vdd"] < 1.8:
            aim = "yes" if vm >= AIM_MV else "**no** (%.1f mV short)" % (
                AIM_MV - vm)
        misses = [k for k in REG_ROWS if rows.get(k, {}).get("status")
                  == "missed"]
        unjudged = [k for k in REG_ROWS if k not in rows]
        m = ", ".join(misses) if misses else "none"
        if unjudged:
            m += "; not judged: " + ", ".join(unjudged)
        L.append(lead + " %s | %s | %s | %s | %s; %s | %s | %s | %s | %s |" % (
            cell("ripple_mvpp", 1, "ripple"),
            cell("undershoot_mv", 1, "undershoot", "undershoot_odd"),
            cell("first_fire_ns", 2, "first_fire", "first_fire_odd"),
            cell("vout_mean_mv", 1, "regulation"),
            fmt(g["fire_rate_per_ck"], 2), fmt(g["fire_rate_mhz"], 0),
            cell("iload_run_ma", 3), fmt(vm - 760, 1), aim, m))
    return close_section(L, notes, d.get("runs", d["points"]), "the grid")


def close_section(L, notes, runs, what):
    """A section's notes, with each file that changed while its runs ran."""
    notes = notes + ["- changed while %s ran: %s" % (what, m)
                     for m in drift(runs)]
    if notes:
        L = L + [""] + notes
    return "\n".join(L) + "\n"


# ---- crossings

def crossings(n):
    os.makedirs(OUT, exist_ok=True)
    corners = [(c[0], c[1], c[2], c[3], c[4]) for c in CROSSINGS]
    cfgs = {}
    for key, inc in CONFIGS.items():
        cfgs[key] = os.path.join(OUT, "cross_%s.toml" % key)
        write_config(cfgs[key], inc, "cross_%s" % key, corners)
    commit, date = provenance()
    jobs = []
    for key, bench, extra, _ in BLOCKS:
        for c in corners:
            jobs.append((cfgs[key], bench, c[0],
                         os.path.join(OUT, "x_%s_%s" % (bench, c[0])), extra))
    # startup_block is queued last, so that it runs on the latest start-up
    results = pool(jobs, n)
    startup = git("hash-object", "spice/startup.sp")
    changed = bool(git("status", "--porcelain", "spice/startup.sp"))
    data = {"commit": commit, "date": date,
            "startup_sp": startup[:7] + (" (uncommitted)" if changed else ""),
            "results": results}
    failed = sum(bool(r["failure"]) for r in results)
    return finish("crossings", data, cross_section, len(results), failed)


def cross_section(d):
    L = [HEADS["crossings"], "",
         "Each block's shortest bench once at each crossing of the "
         "specification's range beyond the CI corners and the grid, run by "
         "`signoff sim build/corners/cross_dogtrot.toml BENCH --corner NAME` "
         "(unit_eff: build/corners/cross_unit.toml, which includes "
         "signoff/unit.toml) on commit %s, %s; spice/startup.sp as run: blob "
         "%s. Each row as signoff judged it: met or **MISSED**, with its "
         "figure. cmp_offset runs one nominal sample (--samples 0): its row "
         "offset_sigma is a sigma over 30 mismatch samples, so the figure "
         "stands unjudged. `signoff sim` prints every row at the corner it is "
         "asked for; a row that the configuration limits to other corners "
         "(cmp_delay_ff at ff_hot, cmp_delay_ss at ss_cold) is shown with "
         "its figure and not judged." % (
             d["commit"], d["date"], d["startup_sp"]), "",
         "| Crossing | Process | VIN (V) | T (C) | Passives | What |",
         "|---|---|---|---|---|---|"]
    for c in CROSSINGS:
        L.append("| %s | %s | %.2f | %d | %s | %s |" % (
            c[0], c[1], c[2], c[3], c[4], ABOUT[c[0]]))
    by = {(r["bench"], r["corner"]): r for r in d["results"]}
    notes = []
    for key, bench, extra, shown in BLOCKS:
        limits = spec_rows(CONFIGS[key])
        names = []
        for c in CROSSINGS:
            for k in by.get((bench, c[0]), {}).get("rows", {}):
                if k not in names:
                    names.append(k)
        cols = names + shown
        L += ["", "### %s (%s)" % (bench, CONFIGS[key]), ""]
        if not cols:
            cols = ["result"]
        L.append("| Crossing | " + " | ".join(cols) + " |")
        L.append("|" + "---|" * (len(cols) + 1))
        for c in CROSSINGS:
            r = by.get((bench, c[0]))
            if r is None or r["failure"]:
                why = r["failure"] if r else "not run"
                L.append("| %s |" % c[0] + " FAILED |" * len(cols))
                notes.append("- %s at %s failed to run: %s (log %s)" % (
                    bench, c[0], why, r["log"] if r else "none"))
                continue
            cells = []
            for k in names:
                row = r["rows"].get(k)
                if row is None:
                    cells.append("not judged")
                    continue
                v = row.get("value")
                vs = "%.4g" % v if isinstance(v, float) else row["text"]
                where, stretch = limits.get(k, (None, False))
                if where and c[0] not in where:
                    cells.append("%s (row for %s only)" % (
                        vs, ", ".join(where)))
                elif stretch:
                    cells.append("%s %s (stretch)" % (row["status"], vs))
                else:
                    cells.append(("met " if row["status"] == "met"
                                  else "**MISSED** ") + vs)
            for k in shown:
                v = r["figures"].get(k)
                cells.append("%.4g (no row)" % v if isinstance(v, float)
                             else "not printed")
            L.append("| %s | " % c[0] + " | ".join(cells) + " |")
    return close_section(L, notes, d["results"], "the crossings")


# ---- the document: one section regenerated, the other kept

def write_doc(which, body, commit, date):
    old = {}
    heads = {}
    if os.path.exists(DOC):
        text = open(DOC).read()
        for line in text.splitlines():
            for s in SECTIONS:
                if line.startswith("%s: commit " % s.capitalize()):
                    heads[s] = line
        for i, s in enumerate(SECTIONS):
            a = text.find(HEADS[s])
            if a < 0:
                continue
            b = len(text)
            for t in SECTIONS:
                j = text.find(HEADS[t], a + 1)
                if j > a:
                    b = min(b, j)
            old[s] = text[a:b].rstrip("\n") + "\n"
    old[which] = body
    heads[which] = "%s: commit %s, %s." % (which.capitalize(), commit, date)
    L = [TITLE, "",
         "Generated by scripts/corners.py through `make corners` (grid) and "
         "`make crossings` (crossings); regenerate, don't edit. Each section "
         "is rewritten by its own target and the other kept.", ""]
    L += [heads[s] for s in SECTIONS if s in heads]
    for s in SECTIONS:
        if s in old:
            L += ["", old[s].rstrip("\n")]
    with open(DOC, "w") as f:
        f.write("\n".join(L) + "\n")


def main():
    ap = argparse.ArgumentParser(description="corner grid and crossings")
    ap.add_argument("what", choices=SECTIONS)
    ap.add_argument("--jobs", type=int, default=8)
    ap.add_argument("--doc-only", action="store_true",
                    help="rewrite the section from build/corners/WHAT.json")
    a = ap.parse_args()
    if a.doc_only:
        with open(os.path.join(OUT, a.what + ".json")) as f:
            d = json.load(f)
        write_doc(a.what, (grid_section if a.what == "grid"
                           else cross_section)(d), d["commit"], d["date"])
        sys.exit(0)
    sys.exit(grid(a.jobs) if a.what == "grid" else crossings(a.jobs))


if __name__ == "__main__":
    main()
