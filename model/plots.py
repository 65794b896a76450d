# Model plots
# Efficiency against VOUT, ripple against load, ripple spectra.
"""Generator of docs/model_efficiency.png, docs/model_ripple.png and
docs/model_spectrum.png (`make model-plots`; matplotlib from build/venv).
The model runs on the parameters that bench model wrote at tt
(params.json); the transistor points come from runs named below. Also
prints the model's efficiency at 0.80 V and 1.5 mA beside bench eff's."""

import os
import sys

import numpy as np
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import dogtrot_model as dm  # noqa: E402
import measure  # noqa: E402

# bench eff on transistors at tt (extracted unit and start-up block, other
# blocks schematic), 1.5 mA: the CI run of ec696d3 (make test on a clean
# clone, 2026-12-22; the circuit whose model parameters the plots take)
EFF_TT = {"efficiency_pct": 59.15, "vout_mean_mv": 800.36}

SOURCE = "model/plots.py (make model-plots): dogtrot's event-driven model, parameters from bench model at %s"


def footnote(fig, corner):
    fig.text(0.01, 0.005, SOURCE % corner, fontsize=6, color="0.4")


def finish(fig, ax, path, corner):
    """Grid, legend and footnote, then the PNG written and the figure closed."""
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8)
    footnote(fig, corner)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(path, dpi=100)
    plt.close(fig)


def efficiency_plot(m, path, corner):
    vrefs = np.arange(0.70, 0.8501, 0.01)
    rows = []
    for vref in vrefs:
        s = dm.steady(m, 1.5e-3, vref=vref)
        rows.append((s["vout_mean_mv"], s["efficiency_pct"]))
    rows = np.array(rows)
    fig, ax = plt.subplots(figsize=(5.5, 3.6))
    ax.plot(rows[:, 0], rows[:, 1], "o-", ms=3, label="model, 1.5 mA")
    if EFF_TT["efficiency_pct"] is not None:
        ax.plot([EFF_TT["vout_mean_mv"]], [EFF_TT["efficiency_pct"]], "s", color="C3",
                label="transistors (bench eff)")
    ax.axhline(52, color="0.5", lw=0.8, ls="--")
    ax.text(rows[0, 0], 52.4, "limit 52%", fontsize=7, color="0.4")
    ax.set_xlabel("mean VOUT (mV)")
    ax.set_ylabel("efficiency (%)")
    ax.set_title("Efficiency against VOUT at 1.5 mA, %s" % corner, fontsize=10)
    finish(fig, ax, path, corner)
    return rows


def ripple_plot(m, path, corner, tran=None):
    loads = np.arange(0.2, 2.001, 0.1)
    rows = [(i, dm.steady(m, i * 1e-3)["ripple_mvpp"]) for i in loads]
    rows = np.array(rows)
    fig, ax = plt.subplots(figsize=(5.5, 3.6))
    ax.plot(rows[:, 0], rows[:, 1], "o-", ms=3, label="model")
    if tran is not None:
        ax.plot([2.0], [tran], "s", color="C3", label="transistors (bench model)")
    ax.axhline(60, color="0.5", lw=0.8, ls="--")
    ax.text(0.2, 57, "limit 60 mVpp at 2 mA", fontsize=7, color="0.4")
    ax.set_xlabel("load (mA)")
    ax.set_ylabel("ripple (mVpp)")
    ax.set_ylim(0, 65)
    ax.set_title("Ripple against load, VREF 0.80 V, %s" % corner, fontsize=10)
    finish(fig, ax, path, corner)
    return rows


def spectrum_plot(m, path, corner):
    loads = np.arange(0.2, 2.001, 0.1)
    rows = []
    for i in loads:
        f, a = dm.ripple_spectrum(m, i * 1e-3)
        # the largest line in each 2 MHz bin (each load's window holds whole
        # firing periods, so its bins differ)
        grid = np.arange(0, 500e6 + 1, 2e6)
        k = np.clip(np.round(f / 2e6).astype(int), 0, grid.size)
        peak = np.zeros(grid.size + 1)
        np.maximum.at(peak, k, a)
        rows.append(peak[:grid.size])
    db = 20 * np.log10(np.maximum(np.array(rows), 1e-4))     # dB re 1 mV
    fig, ax = plt.subplots(figsize=(5.5, 3.6))
    edges_f = np.concatenate((grid - 1e6, [grid[-1] + 1e6])) / 1e6
    edges_i = np.concatenate((loads - 0.05, [loads[-1] + 0.05]))
    mesh = ax.pcolormesh(edges_f, edges_i, db, vmin=-40, vmax=20, cmap="viridis")
    fig.colorbar(mesh, ax=ax, label="amplitude (dB re 1 mV)")
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("load (mA)")
    ax.set_title("Ripple spectrum across load (2 us, Hann), %s" % corner, fontsize=10)
    footnote(fig, corner)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(path, dpi=100)
    plt.close(fig)


def main(argv):
    if len(argv) not in (3, 4):
        print("usage: plots.py PARAMS.json OUTDIR [RIPPLE_TRAN_MVPP]", file=sys.stderr)
        return 2
    try:
        p = dm.read_params(argv[1])
        m = dm.Model(p)
        tran = float(argv[3]) if len(argv) == 4 else None
        corner = p.get("corner", "?")
        out = argv[2]
        efficiency_plot(m, os.path.join(out, "model_efficiency.png"), corner)
        ripple_plot(m, os.path.join(out, "model_ripple.png"), corner, tran)
        spectrum_plot(m, os.path.join(out, "model_spectrum.png"), corner)
        s = dm.steady(m, 1.5e-3, vref=0.80)
    except (measure.MeasureError, ValueError) as e:
        print("plots: %s" % e, file=sys.stderr)
        return 1
    print("efficiency at 0.80 V and 1.5 mA, %s: model %.1f%% (mean VOUT %.1f mV); "
          "bench eff %s" % (corner, s["efficiency_pct"], s["vout_mean_mv"],
                            "%.1f%% (mean VOUT %.1f mV)" % (EFF_TT["efficiency_pct"], EFF_TT["vout_mean_mv"])
                            if EFF_TT["efficiency_pct"] is not None else "not recorded"))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
