# Model parameters
# The model's parameters from block runs at the corner.
"""Runs the block decks on the corner's header and netlist (signoff's
$SIGNOFF_HEADER and $SIGNOFF_NETLIST) and fits the model's parameters:

  benches/unit.sp        one unit at 31.25 MHz, VOUT held at 0.80 V:
                         cu_pf, rout_ohm, bp_fraction, lag_ns (the
                         packet's lag; each for a toggle into phase A
                         and into B), qin_ratio, egate_pj (tdrv_ns kept
                         beside them)
  model/deck_cmp.sp      comparator and clock tree: offset_mv (the trip,
                         INN - VREF), p_vddc_static_mw (no TRIG),
                         e_vddc_transition_pj (VDDC energy of a decision
                         that differs from the one before),
                         hold_shift_mv (the trip's shift in a run of
                         "below"s after two "above"s)
  model/deck_fire.sp     comparator, interleaver and eight units, a TRIG every
                         comparison: cmp_delay_ns (CK to TRIG),
                         ck_tree_ns (CLK to CK), trig_to_gate_ukX_ns
                         (TRIG to the firing for each stage k into
                         phase X, a or b; and their means),
                         e_vddc_fire_pj (VDDC energy a firing)
  model/deck_static.sp   the start-up block, RUN high: i_vin_static_ua

Usable alone: python3 model/params.py OUT.json, with the SIGNOFF_*
variables set (a command bench sets them)."""

import json
import os
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import decks      # noqa: E402
import measure    # noqa: E402

# more figures from benches/unit.sp, from vectors it computes already
UNIT_EXTRA = [
    'echo "unit_vin_v = $&vinavg"',
    'echo "unit_vout_v = $&voutavg"',
    "let qs1_pc = qs1*1e12",
    'echo "qs1_pc = $&qs1_pc"',
    "let qa_pc = qa*1e12",
    'echo "qa_pc = $&qa_pc"',
    "let qb_pc = qb*1e12",
    'echo "qb_pc = $&qb_pc"',
    # the time each packet takes to deliver half its charge after its
    # firing (G1 through half VIN into phase A, G4 into B: the firing
    # indicator's 0.5), the packet counted over its phase from 0.3 ns
    # before the firing; the switches' turn-on puts it behind the
    # exponential's Rout Cu ln 2 (measure.fit_unit)
    "let vhu = vinavg/2",
    "meas tran tfa when v(xu.g1)=$&vhu fall=1 td=199n",
    "meas tran tfb when v(xu.g4)=$&vhu rise=1 td=215n",
    "let tfa0 = tfa - 0.3n",
    "let tfb0 = tfb - 0.3n",
    "let qcum = integ(iout)",
    "meas tran qa0 find qcum at=$&tfa0",
    "meas tran qa1 find qcum at=216n",
    "meas tran qb0 find qcum at=$&tfb0",
    "meas tran qb1 find qcum at=232n",
    "let qah = (qa0 + qa1)/2",
    "let qbh = (qb0 + qb1)/2",
    "meas tran tha when qcum=$&qah cross=1 td=$&tfa0",
    "meas tran thb when qcum=$&qbh cross=1 td=$&tfb0",
    "let half_a_ns = (tha - tfa)*1e9",
    "let half_b_ns = (thb - tfb)*1e9",
    'echo "half_a_ns = $&half_a_ns"',
    'echo "half_b_ns = $&half_b_ns"',
]
UNIT_NEEDS = ("cu_pf", "rout_a_ohm", "rout_b_ohm", "q_pc", "egate_pj", "tdrv_ns",
              "unit_vin_v", "unit_vout_v", "qs1_pc", "qa_pc", "qb_pc",
              "half_a_ns", "half_b_ns")
# model/deck_fire.sp's CLK: from 1 ns, 100 ps rise (its mid-edge)
FIRE_CLK_MID = 1.05e-9
FIRE_COLUMNS = (["v(ck)", "v(trig)", "v(vin)", "i(vdd)"]
                + ["v(ph%d)" % k for k in range(8)]
                + ["v(xu%d.g1)" % k for k in range(8)]
                + ["v(xu%d.g4)" % k for k in range(8)])


def signoff_env():
    """The corner and files that signoff gives a command bench."""
    env = {k: os.environ.get("SIGNOFF_" + k) for k in
           ("HEADER", "NETLIST", "DIR", "CORNER", "VDD")}
    missing = [k for k, v in env.items() if not v]
    if missing:
        raise decks.RunError("not run by signoff: SIGNOFF_%s unset"
                             % ", SIGNOFF_".join(missing))
    env["VDD"] = float(env["VDD"])
    return env


def block_params(root, header, netlist, workdir, vdd, corner, say=print):
    """Run the four block decks in workdir; the model's parameters."""
    def timed(name, fn):
        t0 = time.time()
        out = fn()
        say("info: block run %s %.0f s" % (name, time.time() - t0))
        return out

    u = timed("unit", lambda: decks.run(
        "unit", decks.compose("benches/unit.sp", root, header, netlist, extra=UNIT_EXTRA),
        workdir, needs=UNIT_NEEDS))
    c = timed("cmp", lambda: decks.run(
        "cmp", decks.compose("model/deck_cmp.sp", root, header, netlist),
        workdir, needs=("trip_mv", "p_vddc_static_mw", "p_vddc_below_mw",
                        "p_vddc_alternate_mw", "alternate_trigs", "hold_shift_mv")))
    timed("fire", lambda: decks.run(
        "fire", decks.compose("model/deck_fire.sp", root, header, netlist,
                              params={"vtrip": c["trip_mv"] * 1e-3}), workdir))
    w = measure.read_table(os.path.join(workdir, "fire", "fire.txt"), FIRE_COLUMNS)
    vin = w["v(vin)"]
    fire = [1 - w["v(xu%d.g1)" % k] / vin + w["v(xu%d.g4)" % k] / vin for k in range(8)]
    f = measure.fit_firing(w["time"], w["v(ck)"], w["v(trig)"],
                           [w["v(ph%d)" % k] for k in range(8)], fire,
                           w["i(vdd)"], vdd, c["p_vddc_static_mw"], FIRE_CLK_MID)
    s = timed("static", lambda: decks.run(
        "static", decks.compose("model/deck_static.sp", root, header, netlist),
        workdir, needs=("i_vin_static_ua",)))

    p = {"corner": corner, "vin_v": vdd}
    p.update(measure.fit_unit(u))
    p.update({
        "offset_mv": c["trip_mv"],
        "hold_shift_mv": c["hold_shift_mv"],
        "cmp_delay_ns": f["cmp_delay_ns"],
        "ck_tree_ns": f["ck_tree_ns"],
        "trig_to_gate_ns": f["trig_to_gate_ns"],
        "trig_to_gate_a_ns": f["trig_to_gate_a_ns"],
        "trig_to_gate_b_ns": f["trig_to_gate_b_ns"],
        "trig_to_ph_ns": f["trig_to_ph_ns"],
        "tdrv_ns": u["tdrv_ns"],
        "q_pc": u["q_pc"],
        "p_vddc_static_mw": c["p_vddc_static_mw"],
        "p_vddc_fire_mw": f["p_vddc_fire_mw"],
        "e_vddc_fire_pj": f["e_vddc_fire_pj"],
        "e_vddc_transition_pj": measure.fit_transition(
            c["p_vddc_static_mw"], c["p_vddc_below_mw"], c["p_vddc_alternate_mw"],
            int(round(c["alternate_trigs"]))),
        "i_vin_static_ua": s["i_vin_static_ua"],
    })
    p.update({k: v for k, v in f.items() if k.startswith("trig_to_gate_u")})
    return p


def main(argv):
    if len(argv) != 2:
        print("usage: python3 model/params.py OUT.json (under signoff)", file=sys.stderr)
        return 2
    try:
        env = signoff_env()
        p = block_params(os.getcwd(), env["HEADER"], env["NETLIST"], env["DIR"],
                         env["VDD"], env["CORNER"])
    except (decks.RunError, measure.MeasureError) as e:
        print("params: %s" % e, file=sys.stderr)
        return 1
    with open(argv[1], "w") as fh:
        json.dump(p, fh, indent=1, sort_keys=True)
    for k in sorted(p):
        if k != "corner":
            print("%s = %.6g" % (k, p[k]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
