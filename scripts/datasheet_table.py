# dogtrot datasheet table: the figures of one signoff run written into docs/datasheet.md
#
#   python3 scripts/datasheet_table.py --run "make test on a clean clone of 1a2b3c4, 2026-12-21"
#
# For each configuration (signoff/dogtrot.toml, signoff/unit.toml) it reads
# the run's build/signoff/NAME/spec/values.csv (every figure, at each corner
# or sample), spec/table.md (signoff's table: the rows, their limits and
# states, and the worst figure, which must agree with values.csv) and
# report.json (the verdict, DRC and LVS, the open items), and rewrites the
# part of the datasheet between its two marker comments. The configuration
# gives each row's bench, and the bench says which netlist the figure comes
# from (SOURCE). Anything missing, unreadable or inconsistent stops it with
# exit 1 and the datasheet untouched: a figure is never made up, and one that
# signoff did not measure reads "not measured".
import argparse
import csv
import json
import math
import os
import re
import sys
import tomllib

BEGIN = "<!-- datasheet-table: begin -->"
END = "<!-- datasheet-table: end -->"

EXTRACTED = "extracted unit and start-up block, other blocks schematic"
STARTUP = "extracted start-up block"
# Which netlist each bench simulates. signoff's table says "on the schematic"
# for every row of a models configuration, but every bench that instantiates
# a drawn block simulates its extracted netlist ([[cell]] unit and startup in
# signoff/dogtrot.toml); the comparator and the clock tree are schematic.
SOURCE = {
    "reg": EXTRACTED,
    "reg_b": EXTRACTED,
    "reg_pair": EXTRACTED,
    "eff": EXTRACTED,
    "startup": EXTRACTED,
    "startup_vin": EXTRACTED,
    "startup_load": EXTRACTED,
    "idle": EXTRACTED,
    "enlow": EXTRACTED,
    "enfall": EXTRACTED,
    "enfall_0ma": EXTRACTED,
    "unit": "extracted unit",
    "model": "model against transistors (" + EXTRACTED + ")",
    "cmp_block": "schematic",
    "cmp_shift": "schematic (comparator, clock tree), routed interleaver",
    "cmp_offset": "schematic",
    "cmp_noise": "schematic",
    "tie": "schematic (comparator, clock tree, drivers), routed interleaver",
    "startup_block": STARTUP,
    "startup_ramp": STARTUP,
    "logic": "Icarus",
    "flow": "routed layout (OpenROAD)",
    "unit_eff": "extracted unit",
    "ring_ties": "drawn unit (GDS)",
}

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]

GROUPS = [
    ("binding", "Binding rows of the specification"),
    ("main", "Main function of the specification"),
    ("stretch", "Stretch rows of the specification (printed, gate nothing)"),
    ("project", "The project's own rows"),
]


class DatasheetError(Exception):
    pass


# ---- configuration -------------------------------------------------------

def load_config(path, root):
    """Rows and benches of a signoff configuration and the files it includes.
    Rows from an included (locked) file are the specification's."""
    def read(p):
        try:
            with open(p, "rb") as fh:
                return tomllib.load(fh)
        except OSError as e:
            raise DatasheetError(f"{p}: cannot read ({e.strerror})")
        except tomllib.TOMLDecodeError as e:
            raise DatasheetError(f"{p}: not TOML ({e})")

    top = read(path)
    name = top.get("name", os.path.splitext(os.path.basename(path))[0])
    parts = [(top, False)]
    inc = top.get("include", [])
    for p in [inc] if isinstance(inc, str) else inc:
        parts.append((read(p if os.path.isabs(p) else os.path.join(root, p)), True))
    rows, benches = [], {}
    for data, locked in parts:
        for b in data.get("bench", []):
            benches[b["name"]] = b
        for r in data.get("spec", []):
            rows.append(dict(r, locked=locked))
    for r in rows:
        if "." not in r.get("figure", ""):
            raise DatasheetError(f"{path}: row {r.get('name')} has no BENCH.NAME figure")
        r["bench"] = r["figure"].split(".", 1)[0]
    return name, rows, benches


def group_of(row):
    if not row["locked"]:
        return "project"
    if row.get("stretch"):
        return "stretch"
    if "main function" in row.get("about", ""):
        return "main"
    return "binding"


def source_of(row):
    try:
        return SOURCE[row["bench"]]
    except KeyError:
        raise DatasheetError(f"row {row['name']}: bench {row['bench']} has no netlist in "
                             "scripts/datasheet_table.py (SOURCE); add it there")


# ---- signoff's result files ----------------------------------------------

def read_values(path):
    """values.csv: {row: [(where, value), ...]} in the file's order."""
    try:
        with open(path, newline="") as fh:
            lines = list(csv.reader(fh))
    except OSError as e:
        raise DatasheetError(f"{path}: cannot read ({e.strerror})")
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: header is not {','.join(VALUES_HEADER)}")
    out = {}
    for n, cells in enumerate(lines[1:], start=2):
        if not cells:
            continue
        if len(cells) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}:{n}: {len(cells)} fields, not {len(VALUES_HEADER)}")
        row, where, text = cells[0].strip(), cells[1].strip(), cells[2].strip()
        if not row or not where:
            raise DatasheetError(f"{path}:{n}: empty row name or corner")
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}:{n}: value {text!r} is not a number")
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{n}: value {text!r} is not finite")
        out.setdefault(row, []).append((where, value))
    if not out:
        raise DatasheetError(f"{path}: no figures")
    return out


def split_md_row(line):
    if not (line.startswith("|") and line.endswith("|")):
        return None
    cells = re.split(r"(?<!\\)\|", line[1:-1])
    return [c.strip().replace("\\|", "|") for c in cells]


def read_table(path):
    """table.md: one dict a row, in signoff's order."""
    try:
        with open(path) as fh:
            lines = [l.rstrip("\n") for l in fh if l.strip()]
    except OSError as e:
        raise DatasheetError(f"{path}: cannot read ({e.strerror})")
    if len(lines) < 2 or split_md_row(lines[0]) != TABLE_HEADER:
        raise DatasheetError(f"{path}: header is not | {' | '.join(TABLE_HEADER)} |")
    if not re.fullmatch(r"\|(\s*-+\s*\|)+", lines[1]):
        raise DatasheetError(f"{path}: second line is not the header's rule")
    rows = []
    for n, line in enumerate(lines[2:], start=3):
        cells = split_md_row(line)
        if cells is None or len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}:{n}: not a row of {len(TABLE_HEADER)} cells")
        rows.append(dict(zip(TABLE_HEADER, cells)))
    if not rows:
        raise DatasheetError(f"{path}: no rows")
    return rows


def read_report(path):
    try:
        with open(path) as fh:
            rep = json.load(fh)
    except OSError as e:
        raise DatasheetError(f"{path}: cannot read ({e.strerror})")
    except json.JSONDecodeError as e:
        raise DatasheetError(f"{path}: not JSON ({e})")
    if not isinstance(rep, dict) or "verdict" not in rep or not isinstance(rep.get("checks"), dict):
        raise DatasheetError(f"{path}: no verdict or checks")
    return rep


# ---- figures ---------------------------------------------------------------

def corner_of(where):
    # a corner, and the row's conditions (at = {...}) where it has any:
    # "ss_cold temp=100"
    m = re.match(r"([A-Za-z0-9_]+(?: \w+=[\w.]+)*)(,| sample |$)", where)
    if not m:
        raise DatasheetError(f"cannot read a corner from {where!r}")
    return m.group(1)


def margin(row, value):
    """Distance inside the row's limits; the least is the worst."""
    ms = []
    if "min" in row:
        ms.append(value - row["min"])
    if "max" in row:
        ms.append(row["max"] - value)
    if not ms:
        raise DatasheetError(f"row {row['name']} has neither min nor max")
    return min(ms)


def worst_of(row, entries):
    """The entry with the least margin; the first of equals."""
    best = None
    for where, value in entries:
        if best is None or margin(row, value) < margin(row, best[1]):
            best = (where, value)
    return best


def fmt(v):
    """Four significant digits, no trailing zeros (a printed 0.012 stays 0.012)."""
    if v == int(v) and abs(v) < 1e6:
        return str(int(v))
    digits = max(0, 3 - int(math.floor(math.log10(abs(v)))))
    text = f"{v:.{digits}f}"
    return text.rstrip("0").rstrip(".") if "." in text else text


STATES = {
    "met": "met",
    "missed": "missed",
    "missed (stretch)": "missed (stretch, gates nothing)",
    "met (stretch)": "met (stretch)",
    "not measured": "not measured",
}


def state_of(status):
    # signoff names one netlist for the whole table; SOURCE names the real one
    s = re.sub(r" on the [a-z ]+?(?=( \(|$))", "", status.strip())
    if s not in STATES:
        raise DatasheetError(f"unknown state {status!r} in table.md")
    return STATES[s]


def close(a, b):
    return abs(a - b) <= 1e-3 * max(abs(a), abs(b), 1e-12)


def config_rows(config, root, results):
    """One dict a row of a configuration: what the datasheet prints."""
    name, rows, benches = load_config(config, root)
    base = os.path.join(results, name)
    values = read_values(os.path.join(base, "spec", "values.csv"))
    table = read_table(os.path.join(base, "spec", "table.md"))
    report = read_report(os.path.join(base, "report.json"))
    by_about = {}
    for r in rows:
        by_about.setdefault(r.get("about", r["name"]), []).append(r)
    pending = {i.get("name"): i.get("pending") for i in
               report["checks"].get("spec", {}).get("items", []) if i.get("pending")}
    out, seen = [], set()
    for t in table:
        match = by_about.get(t["Row"], [])
        if len(match) != 1:
            raise DatasheetError(f"{config}: table.md row {t['Row']!r} matches "
                                 f"{len(match)} rows of the configuration")
        row = match[0]
        seen.add(row["name"])
        state = state_of(t["Status"])
        entries = values.get(row["name"], [])
        item = dict(name=row["name"], about=row.get("about", row["name"]), config=name,
                    limit=t["Limit"], unit=row.get("unit", t["Unit"]), group=group_of(row),
                    source=source_of(row), state=state, tt=None, worst=None,
                    no_corners="no_corners" in benches.get(row["bench"], {}))
        if state == "not measured":
            if entries:
                raise DatasheetError(f"{name}: row {row['name']} is not measured in table.md "
                                     "but has figures in values.csv")
            if row["name"] in pending:
                item["state"] = "not measured (open item in signoff/pending)"
        else:
            if not entries:
                raise DatasheetError(f"{name}: row {row['name']} is {state} in table.md "
                                     "but has no figure in values.csv")
            w = worst_of(row, entries)
            try:
                tworst = float(t["Worst"])
            except ValueError:
                raise DatasheetError(f"{name}: table.md's worst of {row['name']} is "
                                     f"{t['Worst']!r}, not a number")
            if not close(w[1], tworst):
                raise DatasheetError(f"{name}: row {row['name']}: worst {w[1]} at {w[0]} in "
                                     f"values.csv, {tworst} in table.md: not the same run")
            item["worst"] = w
            at_tt = [e for e in entries if corner_of(e[0]) == "tt"]
            if at_tt:
                item["tt"] = worst_of(row, at_tt)
            item["corners"] = sorted({corner_of(e[0]) for e in entries})
            item["n_tt"] = len(at_tt)
            item["n"] = len(entries)
            item["all_equal"] = all(margin(row, e[1]) == margin(row, w[1]) for e in entries)
        out.append(item)
    extra = sorted(set(values) - seen)
    if extra:
        raise DatasheetError(f"{name}: values.csv has rows that table.md lacks: {', '.join(extra)}")
    for r in rows:
        if r["name"] not in seen:
            out.append(dict(name=r["name"], about=r.get("about", r["name"]), config=name,
                            limit=limit_text(r), unit=r.get("unit", ""), group=group_of(r),
                            source=source_of(r), state="not measured (not in this run)",
                            tt=None, worst=None))
    return name, out, report


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {fmt(row['min'])}")
    if "max" in row:
        parts.append(f"at most {fmt(row['max'])}")
    return ", ".join(parts)


# ---- the generated part ----------------------------------------------------

def tt_cell(item):
    if item["worst"] is None:
        return "not measured"
    if item["tt"] is None:
        return "not run at tt"
    where, value = item["tt"]
    rest = where[len("tt"):].lstrip(", ")
    if rest.startswith("sample"):
        rest = f"worst of {item['n_tt']} samples"
    return fmt(value) + (f" ({rest})" if rest else "")


def worst_cell(item):
    if item["worst"] is None:
        return "not measured"
    where, value = item["worst"]
    if item["no_corners"]:
        return "(no corner applies)"
    if item["corners"] == ["tt"]:
        return f"{fmt(value)} (tt only)" if item["n_tt"] > 1 else "(tt only)"
    if item["all_equal"] and item["n"] > 1:
        every = "every corner" if item["n"] == len(item["corners"]) else "every sample"
        return f"{fmt(value)} ({every})"
    return f"{fmt(value)} ({where})"


def unit_words(unit):
    return f" ({unit})" if unit in ("count", "flag") else f" {unit}"


def row_line(item):
    label = f"`{item['name']}`: {item['about']}".replace("|", "\\|")
    return (f"| {label} | {item['limit']}{unit_words(item['unit'])} | {tt_cell(item)} | "
            f"{worst_cell(item)} | {item['source']} | {item['state']} |")


HEAD = ["| row | limit | tt | worst (where) | netlist | state |", "|---|---|---|---|---|---|"]


LAYOUT_HEAD = ["| check | requirement | result | state |", "|---|---|---|---|"]


def layout_lines(report):
    """DRC and LVS of a configuration that draws a cell, from its report."""
    out = []
    for check, need in (("drc", "no violation"), ("lvs", "layout matches schematic")):
        c = report["checks"].get(check)
        if not c or c.get("status") in (None, "n/a"):
            continue
        if not c.get("items"):
            raise DatasheetError(f"report.json: {check} has a status and no items")
        for i in c["items"]:
            state = "met" if i.get("status") == "pass" else "failed"
            out.append(f"| {check.upper()} of cell {i.get('name')} | {need} | "
                       f"{i.get('text')} | {state} |")
    return out


def generate(run, configs, root, results):
    if not run.strip():
        raise DatasheetError("--run names the run; it is empty")
    parts = [
        BEGIN,
        "",
        "This part is generated by `scripts/datasheet_table.py` from signoff's result "
        f"files of one run: {run}. For each configuration it reads "
        "`build/signoff/NAME/spec/values.csv` (every figure), `spec/table.md` (the "
        "rows, their limits and states; its worst figures must agree) and "
        "`report.json` (verdict, DRC, LVS, open items). Do not edit it by hand: run "
        "`make datasheet-table RUN=\"...\"` after the run.",
        "",
        "tt is the typical corner's figure; worst is the figure nearest its limit over "
        "every corner and mismatch sample that the row is run at, with where it was "
        "measured. The netlist column says what was simulated: every bench that "
        "instantiates the unit simulates its extracted netlist (Magic, capacitance "
        "only), the other analog blocks their schematic.",
        "",
    ]
    for config in configs:
        name, items, report = config_rows(config, root, results)
        parts += [f"#### {os.path.relpath(config, root)}: SIGNOFF {report['verdict']}", ""]
        for key, title in GROUPS:
            sel = [i for i in items if i["group"] == key]
            if sel:
                parts += [f"{title}:", ""] + HEAD + [row_line(i) for i in sel] + [""]
        layout = layout_lines(report)
        if layout:
            parts += ["The drawn layout (signoff's DRC and LVS):", ""] + LAYOUT_HEAD + layout + [""]
    parts.append(END)
    return "\n".join(parts)


def rewrite(path, text):
    try:
        with open(path) as fh:
            page = fh.read()
    except OSError as e:
        raise DatasheetError(f"{path}: cannot read ({e.strerror})")
    if page.count(BEGIN) != 1 or page.count(END) != 1 or page.index(BEGIN) > page.index(END):
        raise DatasheetError(f"{path}: needs exactly one {BEGIN} and one {END} after it")
    new = page[:page.index(BEGIN)] + text + page[page.index(END) + len(END):]
    tmp = path + ".tmp"
    with open(tmp, "w") as fh:
        fh.write(new)
    os.replace(tmp, path)


def main(argv=None):
    ap = argparse.ArgumentParser(description="Write a signoff run's figures into the datasheet.")
    ap.add_argument("--run", required=True,
                    help='the run, e.g. "make test on a clean clone of 1a2b3c4, 2026-12-21"')
    ap.add_argument("--config", action="append",
                    help="signoff configuration (default signoff/dogtrot.toml and signoff/unit.toml)")
    ap.add_argument("--results", default="build/signoff",
                    help="the run's signoff folder, holding NAME/spec/ and NAME/report.json")
    ap.add_argument("--root", default=".", help="the project's root, for included files")
    ap.add_argument("--datasheet", default="docs/datasheet.md")
    a = ap.parse_args(argv)
    configs = a.config or ["signoff/dogtrot.toml", "signoff/unit.toml"]
    try:
        rewrite(a.datasheet, generate(a.run, configs, a.root, a.results))
    except DatasheetError as e:
        print(f"datasheet_table: {e}", file=sys.stderr)
        return 1
    print(f"datasheet_table: {a.datasheet} rewritten from {a.results} ({a.run})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
