# Model measurements
# Measurements shared by the model and its transistor runs.
"""Ripple, mean, spectrum, edge timing, efficiency and the fits of the
model's parameters from block runs. numpy only. Every function fails
(MeasureError) rather than return a number it could not measure."""

import numpy as np


class MeasureError(Exception):
    """A figure that could not be measured from what was given."""


def read_table(path, columns):
    """An ngspice wrdata file (one scale column, vector names on the first
    line): a dict of arrays for the named columns. Missing file, column, or
    unreadable numbers fail."""
    try:
        with open(path) as fh:
            names = fh.readline().split()
            data = np.loadtxt(fh, ndmin=2)
    except (OSError, ValueError) as e:
        raise MeasureError("%s: %s" % (path, e))
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise MeasureError("%s: %d columns for %d names, %d rows"
                           % (path, data.shape[1], len(names), data.shape[0]))
    if not np.all(np.isfinite(data)):
        raise MeasureError("%s: values that are not numbers" % path)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError("%s: time does not rise" % path)
    out = {"time": data[:, 0]}
    for c in columns:
        if c not in names:
            raise MeasureError("%s: no column %s" % (path, c))
        out[c] = data[:, names.index(c)]
    return out


def crossings(t, x, level, rising=True):
    """Times at which x crosses level (upwards, or downwards), each
    interpolated between its two points."""
    t = np.asarray(t, float)
    x = np.asarray(x, float)
    a, b = x[:-1], x[1:]
    k = np.nonzero((a < level) & (b >= level) if rising
                   else (a > level) & (b <= level))[0]
    return t[k] + (level - a[k]) * (t[k + 1] - t[k]) / (b[k] - a[k])


def firing_window(tfire, t0, t1=np.inf):
    """The first and last firing in [t0, t1]: a window of whole firing
    periods. Fewer than three firings there fail."""
    tf = np.sort(np.asarray(tfire, float))
    tf = tf[(tf >= t0) & (tf <= t1)]
    if tf.size < 3:
        raise MeasureError("%d firings in the window, at least 3 needed" % tf.size)
    return tf[0], tf[-1]


def _within(t, v, ta, tb):
    """v on [ta, tb], with its values at ta and tb interpolated in."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if not (t[0] <= ta < tb <= t[-1]):
        raise MeasureError("window %.4g..%.4g s outside the record" % (ta, tb))
    inside = (t > ta) & (t < tb)
    tt = np.concatenate(([ta], t[inside], [tb]))
    vv = np.concatenate(([np.interp(ta, t, v)], v[inside], [np.interp(tb, t, v)]))
    return tt, vv


def ripple_mvpp(t, v, ta, tb):
    """Peak-to-peak of v over [ta, tb], in mV (v in volts)."""
    _, vv = _within(t, v, ta, tb)
    return (vv.max() - vv.min()) * 1e3


def mean(t, v, ta, tb):
    """Time average of v over [ta, tb] (trapezoids)."""
    tt, vv = _within(t, v, ta, tb)
    return float(np.sum((vv[1:] + vv[:-1]) * np.diff(tt)) / 2 / (tb - ta))


def spectrum(t, v, ta, tb, dt):
    """Amplitude spectrum of v over [ta, tb], resampled every dt: the mean
    removed, a Hann window, scaled so that a sine of amplitude A at a bin's
    frequency reads A. Returns frequencies (Hz) and amplitudes (v's unit)."""
    n = int(np.floor((tb - ta) / dt))
    if n < 16:
        raise MeasureError("%d points in the spectrum's window" % n)
    tt = ta + dt * np.arange(n)
    if tt[-1] > t[-1] or ta < t[0]:
        raise MeasureError("spectrum window outside the record")
    vv = np.interp(tt, t, v)
    w = np.hanning(n)
    amp = np.abs(np.fft.rfft((vv - vv.mean()) * w)) * 2 / w.sum()
    return np.fft.rfftfreq(n, dt), amp


def efficiency_pct(p_out, p_vin, p_vddc):
    """Load power over all the power drawn, at VIN and at VDDC, in %."""
    if min(p_vin, p_vddc) < 0 or p_out <= 0 or p_vin + p_vddc <= 0:
        raise MeasureError("powers out of range: out %g, vin %g, vddc %g"
                           % (p_out, p_vin, p_vddc))
    return 100.0 * p_out / (p_vin + p_vddc)


def worst(values, larger_is_worse=True):
    """The worst of several figures (a step's phases, say); none fails."""
    vals = [float(x) for x in values]
    if not vals or not all(np.isfinite(vals)):
        raise MeasureError("no figures to take the worst of: %r" % (values,))
    return max(vals) if larger_is_worse else min(vals)


# ---- fits of the model's parameters from block runs ----------------------

def fit_unit(u):
    """Unit bench figures (benches/unit.sp, VOUT held near 0.80 V, one
    cycle: phase A, then phase B) to the unit's parameters. A toggle into
    phase A is "a", into phase B "b".
      cu_pf                 flying capacitance: the phase-B charge over the
                            cap's voltage change
      rout_a_ohm, rout_b_ohm  output resistance in each phase: the packet's
                            settling time constant over Cu
      bp_a_fraction, bp_b_fraction  charge that the plates' parasitics take
                            from a packet, as a share of Cu VOUT:
                            (Cu (VIN - 2 VOUT) - q) / (Cu VOUT); the bottom
                            plate's charge is lost into phase A, the top
                            plate's returned into phase B (b is negative)
      qin_ratio             VIN's charge a cycle (S1's) over the packet of
                            phase A
      egate_pj              driver energy a toggle
      lag_a_ns, lag_b_ns    the packet's lag behind an exponential through
                            Rout from the firing: the time from the firing
                            to half its charge (half_a_ns, half_b_ns) less
                            Rout Cu ln 2, the exponential's own (the
                            switches turn on over a few hundred ps)
    and, for the record, rout_ohm and bp_fraction: the two phases' mean."""
    vin, vout = u["unit_vin_v"], u["unit_vout_v"]
    cu = u["cu_pf"]
    ideal = cu * (vin - 2 * vout)
    bad = [k for k in ("cu_pf", "qa_pc", "qb_pc", "rout_a_ohm", "rout_b_ohm",
                       "half_a_ns", "half_b_ns")
           if not u[k] > 0]
    if bad or not ideal > 0:
        raise MeasureError("unit figures out of range: %s, ideal packet %g pC"
                           % (", ".join("%s %g" % (k, u[k]) for k in bad) or "-", ideal))
    bp_a = (ideal - u["qa_pc"]) / (cu * vout)
    bp_b = (ideal - u["qb_pc"]) / (cu * vout)
    lag = {ph: u["half_%s_ns" % ph] - u["rout_%s_ohm" % ph] * cu * 1e-3 * np.log(2)
           for ph in "ab"}
    if not all(-0.5 < x < 1.0 for x in lag.values()):
        raise MeasureError("packet lag out of range: %.3g ns into A, %.3g ns into B"
                           % (lag["a"], lag["b"]))
    return {
        "cu_pf": cu,
        "rout_a_ohm": u["rout_a_ohm"],
        "rout_b_ohm": u["rout_b_ohm"],
        "rout_ohm": (u["rout_a_ohm"] + u["rout_b_ohm"]) / 2,
        "bp_a_fraction": bp_a,
        "bp_b_fraction": bp_b,
        "bp_fraction": (bp_a + bp_b) / 2,
        "qin_ratio": u["qs1_pc"] / u["qa_pc"],
        "egate_pj": u["egate_pj"],
        "lag_a_ns": lag["a"],
        "lag_b_ns": lag["b"],
    }


def fit_transition(p_static_mw, p_below_mw, p_alternate_mw, trigs, periods=8):
    """The VDDC energy of a decision that differs from the one before
    (model/deck_cmp.sp, RUN high): with the comparisons alternating, half of
    them "below", the power over what all-"above" and all-"below" give in
    the mean is a transition at every comparison, 2 ns each. Decisions that
    did not alternate (a TRIG count other than half the periods) fail."""
    if trigs != periods // 2:
        raise MeasureError("alternating run: %d TRIGs in %d periods, %d expected"
                           % (trigs, periods, periods // 2))
    if not 0 <= p_static_mw < p_below_mw:
        raise MeasureError("VDDC power out of range: %g mW above, %g mW below"
                           % (p_static_mw, p_below_mw))
    return (p_alternate_mw - (p_static_mw + p_below_mw) / 2) * 2.0   # mW x 2 ns = pJ


def fit_firing(t, ck, trig, ph, fire, idd, vdd, p_static_mw, clk_mid):
    """The controller's timing and power from the firing run
    (model/deck_fire.sp), in which every comparison sends a TRIG. Each TRIG
    from the one that first toggles a PH into phase B (the ring's ninth
    toggle: in its first turn after reset the odd units' stages toggle with
    no PH edge, their units held in phase B), and at least 2 ns before the
    record ends, is timed from the CK edge before it. Each firing of a unit
    (its indicator rising through 0.5) goes with that unit's last PH edge
    before it (rising: a toggle into phase A) and that edge with the last
    TRIG before it, so that a stage slower than one CK period is still
    timed from its own TRIG; the firings of the timed TRIGs give TRIG to PH
    and TRIG to the firing for each of the eight stages and each direction
    (the ring's second and third turns after reset hold all sixteen), and
    their means for all and into A and into B. ph: the PH waveforms; fire:
    the units' firing indicators (1 in phase A or B, 0 in a dead time);
    idd: VDDC's source current (negative out of the source). CK's edges
    less the deck's CLK mid-edge (clk_mid, then every 2 ns) give the clock
    tree's delay. The VDDC power with a firing every CK period is averaged
    over whole periods from the CK edge of the first timed TRIG; less the
    static power, a period's worth is the energy a firing."""
    h = vdd / 2
    tck = crossings(t, ck, h)
    trig_all = crossings(t, trig, h)
    ups = [crossings(t, p, h) for p in ph]                      # into phase A
    downs = [crossings(t, p, h, False) for p in ph]
    up, down = np.concatenate(ups), np.concatenate(downs)
    if up.size == 0 or down.size == 0:
        raise MeasureError("PH edges missing in the firing run: %d into A, %d into B"
                           % (up.size, down.size))
    ttr = trig_all[(trig_all > down.min() - 1.5e-9) & (trig_all < t[-1] - 2e-9)]
    if ttr.size < 4 or tck.size == 0:
        raise MeasureError("%d TRIG pulses and %d CK edges timed, at least 4 and 1 needed"
                           % (ttr.size, tck.size))
    ck_of = np.array([tck[tck < t0][-1] if np.any(tck < t0) else np.nan for t0 in ttr])
    if not np.all(np.isfinite(ck_of)):
        raise MeasureError("a TRIG with no CK edge before it")
    cmp_delay = ttr - ck_of
    tree = (tck - clk_mid) % 2e-9
    # each unit's firings, each from its own PH edge and that edge's TRIG
    gate, edge = {}, []
    for k, f in enumerate(fire):
        for tf in crossings(t, f, 0.5):
            lu = np.max(ups[k][ups[k] < tf], initial=-np.inf)
            ld = np.max(downs[k][downs[k] < tf], initial=-np.inf)
            te = max(lu, ld)
            before = trig_all[trig_all < te]
            if before.size == 0 or not ttr[0] <= before[-1] <= ttr[-1]:
                continue                      # a TRIG that is not timed
            gate.setdefault((k, lu > ld), []).append(tf - before[-1])
            edge.append(te - before[-1])
    missing = ["%d%s" % (k, "ab"[1 - a]) for k in range(len(fire)) for a in (True, False)
               if (k, a) not in gate]
    if missing:
        raise MeasureError("no timed firing of stage and direction %s" % ", ".join(missing))
    n = ttr.size - 1
    p_fire_mw = -mean(t, idd, ck_of[0], ck_of[0] + n * 2e-9) * vdd * 1e3
    def ns(x):
        return float(np.mean(x)) * 1e9
    into = {a: [x for (k, b), v in gate.items() if b == a for x in v] for a in (True, False)}
    out = {
        "cmp_delay_ns": ns(cmp_delay),
        "ck_tree_ns": float(np.median(tree)) * 1e9,
        "trig_to_ph_ns": ns(edge),
        "trig_to_gate_ns": ns(into[True] + into[False]),
        "trig_to_gate_a_ns": ns(into[True]),
        "trig_to_gate_b_ns": ns(into[False]),
        "p_vddc_fire_mw": p_fire_mw,
        "e_vddc_fire_pj": (p_fire_mw - p_static_mw) * 2.0,  # mW x 2 ns = pJ
        "firings_timed": len(into[True]) + len(into[False]),
    }
    out.update({"trig_to_gate_u%d%s_ns" % (k, "a" if a else "b"): ns(v)
                for (k, a), v in gate.items()})
    return out
