# Model bench
# The model against the transistors at 2 mA.
"""signoff's command bench `model` (signoff/dogtrot.toml), once a corner:

1. the block runs of model/params.py give the model's parameters;
2. the whole regulator on transistors (model/deck_steady.sp) runs 2 mA
   from the benches' initial state (VOUT and every cap at VREL, every unit
   in phase B) for TSS; its
   window runs from the first firing after TSET (the run's firing i0) to
   the last (firing i1): whole firing periods;
3. the model runs 2 mA from the same initial state, and its window runs
   over as many of its own firings, from the one nearest i0 that goes the
   same way (into phase A or B) as the transistors' firing i0: the same
   firings over the model's own time;
4. over the two windows, prints ripple_error_pct = |model - transistors| /
   transistors x 100, fire_rate_error_pct (firings per CK: the windows'
   lengths compared), efficiency_diff_points (|model - transistors|, the
   transistors' from the power at the VIN and VDDC pins and into the load,
   each side's power over its own window, firing to firing, the model's
   VIN charge taken over the window itself),
   with the figures beside them and the parameters; and, for the record,
   the model's ripple over 1 us after 1 us of settling.

Exits non-zero when a run fails or a figure is missing."""

import json
import os
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import decks            # noqa: E402
import dogtrot_model    # noqa: E402
import measure          # noqa: E402
import params           # noqa: E402

ILOAD = 2e-3
TSS = 160e-9     # the transistor run: settling, then about 70 ns of steady state
TSET = 90e-9     # settled by then: at ss_cold, where full-rate firing settles
                 # slowest, the drawn start-up block's release puts the first
                 # firing at 24.7 ns and the 10 ns mean reaches 785.4 of
                 # 786.8 mV at 80 to 90 ns (bench model, 2026-12-21)
VREL = 0.79      # VOUT and every cap at the start (benches/ic.sp), in both
STEADY_COLUMNS = ("v(vout)", "f", "na", "iout", "v(vin)", "i(vavin)", "v(vddc)",
                  "i(vavddc)")


def firing_into_a(w, tf, i):
    """Whether the transistors' firing i toggled into phase A: the count of
    units in phase A (column na: those with G1 low) 0.3 ns after it against
    0.8 ns before it, the toggle's dead time between (100 to 400 ps)."""
    na = np.interp([tf[i] - 0.8e-9, tf[i] + 0.3e-9], w["time"], w["na"])
    if abs(abs(na[1] - na[0]) - 1) > 0.25:
        raise measure.MeasureError("firing %d at %.4g s: units in phase A %.2f to %.2f"
                                   % (i, tf[i], na[0], na[1]))
    return na[1] > na[0]


def main():
    t0 = time.time()
    try:
        env = params.signoff_env()
        root, work = os.getcwd(), env["DIR"]
        p = params.block_params(root, env["HEADER"], env["NETLIST"], work,
                                env["VDD"], env["CORNER"])
        with open(os.path.join(work, "params.json"), "w") as fh:
            json.dump(p, fh, indent=1, sort_keys=True)

        t1 = time.time()
        s = decks.run("steady", decks.compose("model/deck_steady.sp", root, env["HEADER"],
                                              env["NETLIST"],
                                              params={"tss": TSS, "vrel": VREL}),
                      work, needs=("iload_ma", "load_error_pct"))
        print("info: transistor run %.0f s" % (time.time() - t1))
        w = measure.read_table(os.path.join(work, "steady", "steady.txt"), STEADY_COLUMNS)
        tt = w["time"]
        tf = measure.crossings(tt, w["f"], 7.5)
        ta, tb = measure.firing_window(tf, TSET)
        i0 = int(np.searchsorted(tf, ta))
        i1 = int(np.searchsorted(tf, tb))
        ripple_tran = measure.ripple_mvpp(tt, w["v(vout)"], ta, tb)
        mean_tran = measure.mean(tt, w["v(vout)"], ta, tb) * 1e3
        rate_tran = (i1 - i0) * dogtrot_model.TCK / (tb - ta)
        # power over the same window, firing i0 to firing i1: the packet
        # that firing i0 starts is inside it and firing i1's is not, on both
        # sides (the model takes VIN's charge over the window itself, so a
        # packet still in flight at an edge counts in part on both sides)
        p_vin = measure.mean(tt, w["v(vin)"] * w["i(vavin)"], ta, tb)
        p_vddc = measure.mean(tt, w["v(vddc)"] * w["i(vavddc)"], ta, tb)
        p_out = measure.mean(tt, w["v(vout)"] * w["iout"], ta, tb)
        eff_tran = measure.efficiency_pct(p_out, p_vin, p_vddc)

        m = dogtrot_model.Model(p)
        run = m.run(2 * TSS, ILOAD, v0=VREL)
        # the model's window: its firings j0 .. j0 + (i1 - i0), j0 the index
        # nearest i0 whose firing goes the same way as the transistors'
        # firing i0 (the two may count one firing apart by then: the
        # release's timing differs)
        into_a_tran = firing_into_a(w, tf, i0)
        j0 = next((i0 + d for d in (0, -1, 1, -2, 2)
                   if 0 <= i0 + d < run.tfire.size
                   and bool(run.into_a[i0 + d]) == into_a_tran), None)
        if j0 is None or run.tfire.size <= j0 + i1 - i0:
            raise measure.MeasureError("the model fired %d times in %.0f ns, %d needed"
                                       % (run.tfire.size, 2 * TSS * 1e9, i1 + 3))
        j1 = j0 + i1 - i0
        tam, tbm = run.tfire[j0], run.tfire[j1]
        twm, vwm = run.wave(tam, tbm)
        ripple_model = measure.ripple_mvpp(twm, vwm, tam, tbm)
        mean_model = measure.mean(twm, vwm, tam, tbm) * 1e3
        rate_model = (i1 - i0) * dogtrot_model.TCK / (tbm - tam)
        pm = run.power(tam, tbm, ILOAD)
        into_a_model = bool(run.into_a[j0])
        ms = dogtrot_model.steady(m, ILOAD)
    except (decks.RunError, measure.MeasureError) as e:
        print("model bench: %s" % e, file=sys.stderr)
        return 1

    figures = [
        ("ripple_error_pct", abs(ripple_model - ripple_tran) / ripple_tran * 100),
        ("ripple_model_mvpp", ripple_model),
        ("ripple_tran_mvpp", ripple_tran),
        ("rout_ohm", p["rout_ohm"]),
        ("bp_fraction", p["bp_fraction"]),
        ("cmp_delay_ns", p["cmp_delay_ns"]),
        ("offset_mv", p["offset_mv"]),
        ("trig_to_gate_ns", p["trig_to_gate_ns"]),
        ("cu_pf", p["cu_pf"]),
        ("rout_a_ohm", p["rout_a_ohm"]),
        ("rout_b_ohm", p["rout_b_ohm"]),
        ("bp_a_fraction", p["bp_a_fraction"]),
        ("bp_b_fraction", p["bp_b_fraction"]),
        ("trig_to_gate_a_ns", p["trig_to_gate_a_ns"]),
        ("trig_to_gate_b_ns", p["trig_to_gate_b_ns"]),
        ("ck_tree_ns", p["ck_tree_ns"]),
        ("hold_shift_mv", p["hold_shift_mv"]),
        ("lag_a_ns", p["lag_a_ns"]),
        ("lag_b_ns", p["lag_b_ns"]),
        ("trig_to_ph_ns", p["trig_to_ph_ns"]),
        ("tdrv_ns", p["tdrv_ns"]),
        ("egate_pj", p["egate_pj"]),
        ("qin_ratio", p["qin_ratio"]),
        ("p_vddc_static_mw", p["p_vddc_static_mw"]),
        ("e_vddc_fire_pj", p["e_vddc_fire_pj"]),
        ("e_vddc_transition_pj", p["e_vddc_transition_pj"]),
        ("i_vin_static_ua", p["i_vin_static_ua"]),
        ("vout_mean_model_mv", mean_model),
        ("vout_mean_tran_mv", mean_tran),
        ("fire_rate_error_pct", abs(rate_model - rate_tran) / rate_tran * 100),
        ("fire_rate_model_per_ck", rate_model),
        ("fire_rate_tran_per_ck", rate_tran),
        ("efficiency_diff_points", abs(pm["efficiency_pct"] - eff_tran)),
        ("efficiency_model_pct", pm["efficiency_pct"]),
        ("efficiency_tran_pct", eff_tran),
        ("p_vin_model_mw", pm["p_vin_mw"]),
        ("p_vin_tran_mw", p_vin * 1e3),
        ("p_vddc_model_mw", pm["p_vddc_mw"]),
        ("p_vddc_tran_mw", p_vddc * 1e3),
        ("p_out_tran_mw", p_out * 1e3),
        ("window_firings", i1 - i0),
        ("window_first_firing_tran", i0),
        ("window_first_firing_model", j0),
        ("window_first_into_a_model", float(into_a_model)),
        ("window_first_into_a_tran", float(into_a_tran)),
        ("window_model_ns", (tbm - tam) * 1e9),
        ("window_tran_ns", (tb - ta) * 1e9),
        ("ripple_model_1us_mvpp", ms["ripple_mvpp"]),
        ("load_error_pct", s["load_error_pct"]),
    ] + [(k, p[k]) for k in dogtrot_model.NEEDS if k.startswith("trig_to_gate_u")]
    for name, value in figures:
        if value != value:
            print("model bench: %s is not a number" % name, file=sys.stderr)
            return 1
        print("%s = %.6g" % (name, value))
    print("info: model bench %.0f s" % (time.time() - t0))
    return 0


if __name__ == "__main__":
    sys.exit(main())
