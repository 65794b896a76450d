# dogtrot model bench: the model against the transistors, ripple at 2 mA
"""signoff's command bench `model` (signoff/dogtrot.toml), once a corner:

1. the block runs of model/params.py give the model's parameters;
2. the whole regulator on transistors (model/deck_steady.sp: the extracted
   unit, the other blocks schematic) runs 2 mA from the benches' initial
   state for TSS; the ripple is taken over whole firing periods from the
   first firing after TSET to the last;
3. the model runs at 2 mA with those parameters, its ripple taken the same
   way over a 1 us window after 1 us of settling;
4. prints ripple_error_pct = |model - transistors| / transistors x 100 with
   both ripples, the five parameters and the figures beside them.

Exits non-zero when a run fails or a figure is missing."""

import json
import os
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import decks            # noqa: E402
import dogtrot_model    # noqa: E402
import measure          # noqa: E402
import params           # noqa: E402

ILOAD = 2e-3
TSS = 120e-9     # the transistor run: settling, then about 70 ns of steady state
TSET = 50e-9     # settled by then: within 0.3 mV of the steady mean at
                 # ss_cold, where full-rate firing settles slowest (15 ns)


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
                                              env["NETLIST"], params={"tss": TSS}),
                      work, needs=("iload_ma", "load_error_pct"))
        print("info: transistor run %.0f s" % (time.time() - t1))
        w = measure.read_table(os.path.join(work, "steady", "steady.txt"),
                               ("v(vout)", "f", "iout"))
        tf = measure.crossings(w["time"], w["f"], 7.5)
        ta, tb = measure.firing_window(tf, TSET)
        ripple_tran = measure.ripple_mvpp(w["time"], w["v(vout)"], ta, tb)
        mean_tran = measure.mean(w["time"], w["v(vout)"], ta, tb) * 1e3
        rate_tran = (((tf >= ta) & (tf < tb)).sum()) * dogtrot_model.TCK / (tb - ta)

        m = dogtrot_model.Model(p)
        ms = dogtrot_model.steady(m, ILOAD)
        ripple_model = ms["ripple_mvpp"]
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
        ("trig_to_ph_ns", p["trig_to_ph_ns"]),
        ("tdrv_ns", p["tdrv_ns"]),
        ("egate_pj", p["egate_pj"]),
        ("qin_ratio", p["qin_ratio"]),
        ("p_vddc_static_mw", p["p_vddc_static_mw"]),
        ("e_vddc_fire_pj", p["e_vddc_fire_pj"]),
        ("i_vin_static_ua", p["i_vin_static_ua"]),
        ("vout_mean_model_mv", ms["vout_mean_mv"]),
        ("vout_mean_tran_mv", mean_tran),
        ("fire_rate_model_per_ck", ms["fire_rate_per_ck"]),
        ("fire_rate_tran_per_ck", rate_tran),
        ("tran_window_ns", (tb - ta) * 1e9),
        ("load_error_pct", s["load_error_pct"]),
    ]
    for name, value in figures:
        if value != value:
            print("model bench: %s is not a number" % name, file=sys.stderr)
            return 1
        print("%s = %.6g" % (name, value))
    print("info: model bench %.0f s" % (time.time() - t0))
    return 0


if __name__ == "__main__":
    sys.exit(main())
