# dogtrot datasheet plots: docs/step.png, docs/startup.png and docs/offset.png from their signoff runs
#
# This script generates the datasheet's transistor-level plots (`make
# datasheet-plots`, which runs the benches first):
#   step    DIR  PNG  the load step 0.2 -> 2 mA at tt (bench wave_step):
#                     VOUT and the load current, the first firing marked
#   startup DIR  PNG  start-up from 0 V at 1 mA at tt (bench wave_startup):
#                     VOUT, RUN and EN
#   offset  DIR  PNG  the comparator's offset over 30 fixed-seed mismatch
#                     samples at tt (bench cmp_offset)
# DIR is the bench's run folder under signoff sim's --out (for offset, the
# folder that holds tt_sample_1 ... tt_sample_30). --source names the
# command of the run; its date is the date of the run's files. Each plot's
# figures come from the run's own printed figures (run.log), and a missing or
# unreadable file, figure or sample stops it with exit 1.
import argparse
import datetime
import glob
import os
import re
import sys

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

SIZE = (8.0, 5.0)  # inches at 100 dpi: 800 x 500 px
DPI = 100


class PlotError(Exception):
    pass


def printed(log, names):
    """Figures a run printed as "name = number" in its run.log."""
    try:
        with open(log) as fh:
            text = fh.read()
    except OSError as e:
        raise PlotError(f"{log}: cannot read ({e.strerror})")
    out = {}
    for name in names:
        found = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise PlotError(f"{log}: {name} printed {len(found)} times, not once")
        try:
            out[name] = float(found[0])
        except ValueError:
            raise PlotError(f"{log}: {name} = {found[0]} is not a number")
    return out


def wrdata(path, names):
    """An ngspice wrdata file with one time column and named columns."""
    try:
        with open(path) as fh:
            head = fh.readline().split()
            data = np.loadtxt(fh, ndmin=2)
    except OSError as e:
        raise PlotError(f"{path}: cannot read ({e.strerror})")
    except ValueError as e:
        raise PlotError(f"{path}: not numbers ({e})")
    if head != names:
        raise PlotError(f"{path}: columns {head}, not {names}")
    if data.shape[0] < 100 or data.shape[1] != len(names):
        raise PlotError(f"{path}: {data.shape[0]} points of {data.shape[1]} columns")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise PlotError(f"{path}: values not finite or time not increasing")
    return {n: data[:, i] for i, n in enumerate(names)}


def run_words(source, path):
    day = datetime.date.fromtimestamp(os.path.getmtime(path)).isoformat()
    return f"{source}, {day}"


def finish(fig, png, footer):
    fig.text(0.01, 0.01, footer, fontsize=7, color="0.35")
    fig.savefig(png, dpi=DPI)
    plt.close(fig)
    kb = os.path.getsize(png) / 1024
    print(f"plot_datasheet: {png} ({kb:.0f} kB)")


def plot_step(run_dir, png, source):
    data = os.path.join(run_dir, "wave_step.txt")
    w = wrdata(data, ["time", "v(vout)", "iload", "f"])
    p = printed(os.path.join(run_dir, "run.log"), ["tstep_ns", "first_fire_ns"])
    t = w["time"] * 1e9 - p["tstep_ns"]           # ns from the step (start of its edge)
    keep = t >= -20.0
    t, vout, iload, f = t[keep], w["v(vout)"][keep] * 1e3, w["iload"][keep] * 1e3, w["f"][keep]
    # firings: the firing indicator rising through 7.5 (benches/reg_steps.sp)
    up = np.nonzero((f[:-1] <= 7.5) & (f[1:] > 7.5))[0]
    tf = t[up] + (7.5 - f[up]) * (t[up + 1] - t[up]) / (f[up + 1] - f[up])
    t_first = p["first_fire_ns"] + 0.05                # the deck times it from the edge's 50%
    fig, (a1, a2) = plt.subplots(2, 1, figsize=SIZE, sharex=True,
                                 gridspec_kw={"height_ratios": [2.2, 1]})
    a1.plot(t, vout, lw=0.9, color="C0", label="VOUT")
    a1.axhline(800, color="0.5", lw=0.8, ls="--", label="VREF 800 mV")
    a1.plot(tf, np.interp(tf, t, vout), "v", ms=4, color="C1", label="unit firings")
    a1.axvline(t_first, color="C3", lw=0.9)
    a1.annotate(f"first firing {p['first_fire_ns']:.2f} ns after the step",
                xy=(t_first, np.interp(t_first, t, vout)),
                xytext=(t[0] + 1.0, vout.min() + 0.2), textcoords="data", fontsize=8, color="C3",
                arrowprops=dict(arrowstyle="->", color="C3", lw=0.8))
    a1.set_ylabel("VOUT (mV)")
    a1.legend(fontsize=8, loc="upper right", ncol=3)
    a1.grid(alpha=0.3)
    a1.set_title("Load step 0.2 -> 2 mA (100 ps edge) at tt, 1.80 V, 27 C: extracted unit, "
                 "other blocks schematic", fontsize=9)
    a1.set_ylim(vout.min() - 1.0, vout.max() + 3.5)   # room for the legend
    a2.plot(t, iload, lw=0.9, color="C2")
    a2.axvline(t_first, color="C3", lw=0.9)
    a2.set_ylabel("load (mA)")
    a2.set_xlabel("time from the step (ns)")
    a2.grid(alpha=0.3)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    finish(fig, png, f"scripts/plot_datasheet.py from {run_words(source, data)}")


def plot_startup(run_dir, png, source):
    data = os.path.join(run_dir, "wave_startup.txt")
    w = wrdata(data, ["time", "v(vout)", "v(xdut.run)", "v(en)"])
    p = printed(os.path.join(run_dir, "run.log"), ["startup_ns", "run_ns"])
    t = w["time"] * 1e9
    t_en = 1.05                                     # EN's 50% (ten = 1 ns, 100 ps edge)
    fig, (a1, a2) = plt.subplots(2, 1, figsize=SIZE, sharex=True,
                                 gridspec_kw={"height_ratios": [2.2, 1]})
    a1.plot(t, w["v(vout)"], lw=0.9, color="C0", label="VOUT")
    a1.axhline(0.78, color="0.5", lw=0.8, ls="--", label="0.78 V")
    t78 = t_en + p["startup_ns"]
    a1.axvline(t78, color="C3", lw=0.9)
    a1.annotate(f"0.78 V at {p['startup_ns']:.1f} ns after EN", xy=(t78, 0.78),
                xytext=(12, -40), textcoords="offset points", fontsize=8, color="C3",
                arrowprops=dict(arrowstyle="->", color="C3", lw=0.8))
    a1.set_ylabel("VOUT (V)")
    a1.legend(fontsize=8, loc="lower right")
    a1.grid(alpha=0.3)
    a1.set_title("Start-up from 0 V at 1 mA at tt, 1.80 V, 27 C: extracted unit, "
                 "other blocks schematic", fontsize=9)
    a2.plot(t, w["v(xdut.run)"], lw=0.9, color="C1", label="RUN")
    a2.plot(t, w["v(en)"], lw=0.8, color="0.5", ls=":", label="EN")
    a2.annotate(f"RUN at {p['run_ns']:.1f} ns after EN", xy=(t_en + p["run_ns"], 0.9),
                xytext=(t_en + p["run_ns"] + 12, 0.6), textcoords="data", fontsize=8,
                color="C1", arrowprops=dict(arrowstyle="->", color="C1", lw=0.8))
    a2.set_ylabel("V")
    a2.set_xlabel("time (ns)")
    a2.legend(fontsize=8, loc="right")
    a2.grid(alpha=0.3)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    finish(fig, png, f"scripts/plot_datasheet.py from {run_words(source, data)}")


def plot_offset(out_dir, png, source, samples=30):
    logs = sorted(glob.glob(os.path.join(out_dir, "tt_sample_*", "run.log")))
    if len(logs) != samples:
        raise PlotError(f"{out_dir}: {len(logs)} tt samples, not {samples}")
    mv = np.array([printed(l, ["offset_mv"])["offset_mv"] for l in logs])
    sigma = np.std(mv, ddof=1)                      # as signoff's sigma row
    mean = np.mean(mv)
    fig, a = plt.subplots(figsize=(8.0, 4.5))
    edges = np.arange(np.floor(mv.min()) - 1, np.ceil(mv.max()) + 2, 1.0)
    a.hist(mv, bins=edges, color="C0", edgecolor="white")
    for k, ls in ((0, "-"), (-3, ":"), (3, ":")):
        a.axvline(mean + k * sigma, color="C3", lw=0.9, ls=ls)
    a.set_xlabel("input offset, INN - VREF at the first \"above\" (mV)")
    a.set_ylabel("samples (1 mV bins)")
    a.set_title(f"Comparator offset at tt, {samples} fixed-seed mismatch samples: clock tree "
                "and comparator, schematic", fontsize=9)
    a.text(0.02, 0.95, f"mean {mean:.2f} mV\nsigma {sigma:.2f} mV (limit 8 mV)\n"
           "lines: mean and mean +/- 3 sigma", transform=a.transAxes, va="top", fontsize=8,
           bbox=dict(facecolor="white", edgecolor="0.8"))
    a.grid(alpha=0.3)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    finish(fig, png, f"scripts/plot_datasheet.py from {run_words(source, logs[0])}")
    print(f"offset sigma {sigma:.4f} mV, mean {mean:.4f} mV over {samples} samples")


def main(argv=None):
    ap = argparse.ArgumentParser(description="The datasheet's transistor-level plots.")
    ap.add_argument("what", choices=["step", "startup", "offset"])
    ap.add_argument("dir", help="the bench's run folder (offset: the folder of its samples)")
    ap.add_argument("png")
    ap.add_argument("--source", required=True, help="the command that made the run")
    a = ap.parse_args(argv)
    try:
        {"step": plot_step, "startup": plot_startup, "offset": plot_offset}[a.what](
            a.dir, a.png, a.source)
    except PlotError as e:
        print(f"plot_datasheet: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
