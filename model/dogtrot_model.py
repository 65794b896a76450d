# dogtrot model
# The regulator as events on CK edges, read as its equations.
"""Event-driven model of dogtrot (numpy only).

Each unit k is its flying cap Cu behind its output resistance R_k (Rout_A
in phase A, Rout_B in phase B) onto VOUT. Seen from VOUT the cap is a
voltage w_k:

  phase B (cap from VSS to VOUT):   w_k = Vc_k
  phase A (cap from VIN to VOUT):   w_k = VIN - Vc_k

so that in either phase, with v = VOUT and I the load current,

  i_k = (w_k - v) / R_k,    Cu dw_k/dt = -i_k,    Cdom dv/dt = sum_k i_k - I

Between events this network is linear; with x = (v, w_0 .. w_7),
D = diag(Cdom, Cu, ..) and G its conductance matrix,

  D dx/dt = -G x - I e_0

which is solved exactly in its modes (Network, below). A firing unit's
packet flows into VOUT through its Rout: at first into Cdom alone, then on
into the other units' caps as they follow VOUT through theirs. Were they to
follow at once, this would be the single exponential of a packet into
C = Cdom + 8 Cu with the time constant Rout Ceff, Ceff = Cu C / (Cu + C);
they do not (Rout Cu is about 2 ns, as long as the transfer), and the
peaks, and so the ripple, are the larger for it.

Events:

  CK rising edge, every Tck = 2 ns from the rig's CLK edge (0.30 ns) plus
      the clock tree's delay: the comparator reads v against VREF +
      offset, less the shift in a run of "below"s that follows two
      "above"s (held until the next "above"); below, it sends a TRIG. The
      first SYNC TRIGs after release go to the interleaver's
      synchroniser; each one after toggles the next stage k of the ring
      (after reset stage 0), and its unit fires tcmp + ttg_k later: CK to
      TRIG, then TRIG through stage k of the interleaver and unit k's
      driver to the switches of the new phase (each stage's own, into
      phase A and into B: the routed stages differ by up to 0.3 ns). From
      reset every unit sits in phase B; an odd unit stays there through
      its stage's first toggle (that TRIG fires nothing) and enters phase
      A at its second, so the ring's first turn fires the four even units
      into A
  firing: the cap keeps its charge as the terminals it faces change,
      w_k <- VIN - w_k - bp v
      so a settled unit moves q = Cu (VIN - 2 v) - bp Cu v into VOUT (bp:
      the plates' parasitics, bottom plate into A, top plate into B). The
      switches take a few hundred ps to turn on, so the packet runs behind
      the exponential through Rout that starts at the firing: the network
      takes the new phase lag later (the packet's time to half its charge
      less Rout Cu ln 2, from the unit's run), the firing itself stays at
      its instant
  load step: I changes

Power over a window T holding N firings:

  P_VIN  = VIN (qin_ratio Q_A / T + I_static) + N Egate / T
           Q_A: the charge that the units' phase-A periods ending in the
           window drove from VIN through their caps, Cu (w_k at the phase's
           start - w_k at its end); qin_ratio: S1's charge over it (the
           plates' parasitics)
  P_VDDC = P_static + N E_fire / T + N_t E_t / T (comparator, clock tree,
                                                   interleaver; N_t: the
           decisions in the window that differ from the one before, each
           toggling BELOW and the shift's history latches)
  P_out  = I mean(v);  efficiency = P_out / (P_VIN + P_VDDC)
"""

import argparse
import json
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

TCK = 2e-9          # CK period (500 MHz)
CLK0 = 0.30e-9      # the rig's first CLK mid-edge (benches/rig.sp: from
                    # 0.25 ns, 100 ps rise); CK follows by the clock tree's
                    # delay (ck_tree_ns, model/deck_fire.sp)
SYNC = 2            # TRIGs that release the interleaver's stages after RUN
                    # rises (rtl/interleaver.sv: the third toggles)
N_UNITS = 8
CDOM = 200e-12      # the domain's own capacitance (benches/rig.sp)
NEEDS = (("vin_v", "cu_pf", "rout_a_ohm", "rout_b_ohm", "bp_a_fraction",
          "bp_b_fraction", "lag_a_ns", "lag_b_ns", "offset_mv", "hold_shift_mv",
          "cmp_delay_ns", "ck_tree_ns", "qin_ratio", "egate_pj", "p_vddc_static_mw",
          "e_vddc_fire_pj", "e_vddc_transition_pj", "i_vin_static_ua")
         + tuple("trig_to_gate_u%d%s_ns" % (k, ph) for k in range(N_UNITS) for ph in "ab"))


class Network:
    """VOUT and the eight units' caps for one set of unit phases:
    y = D^1/2 x obeys dy/dt = -M y + D^-1/2 (-I e_0), M = D^-1/2 G D^-1/2
    symmetric, M = Q diag(mu) Q^T. A state's modes z = Q^T y then decay
    as exp(-mu s), and the load adds c phi(mu, s), phi = (1 - exp(-mu s)) / mu."""

    def __init__(self, cu, r):
        caps = np.concatenate(([CDOM], np.full(N_UNITS, cu)))
        g = 1.0 / np.asarray(r, float)
        G = np.zeros((N_UNITS + 1, N_UNITS + 1))
        G[0, 0] = g.sum()
        G[0, 1:] = G[1:, 0] = -g
        G[1:, 1:] = np.diag(g)
        s = 1.0 / np.sqrt(caps)
        self.mu, self.q = np.linalg.eigh(G * s[:, None] * s[None, :])
        self.mu = np.clip(self.mu, 0.0, None)    # the zero mode: charge kept
        self.sq = np.sqrt(caps)
        self.load = self.q[0, :] / self.sq[0]    # modes of the load, per amp
        self.vrow = self.q[0, :] / self.sq[0]    # v from the modes

    def modes(self, x):
        return self.q.T @ (self.sq * x)

    def state(self, z):
        return (self.q @ z) / self.sq

    @staticmethod
    def phi(mu, s):
        ms = mu * s
        return np.where(ms > 1e-12, -np.expm1(-ms) / np.where(mu > 0, mu, 1.0), s)

    def advance(self, x, i_load, s):
        """The state s later, at a constant load."""
        z = self.modes(x)
        z = np.exp(-self.mu * s) * z - i_load * self.load * self.phi(self.mu, s)
        return self.state(z)


class Model:
    """The regulator at one corner; p: the parameters of model/params.py."""

    def __init__(self, p):
        def number(k):
            try:
                return np.isfinite(float(p.get(k, np.nan)))
            except (TypeError, ValueError):
                return False
        missing = [k for k in NEEDS if not number(k)]
        if missing:
            raise measure.MeasureError("parameters missing or not numbers: %s"
                                       % ", ".join(missing))
        self.p = dict(p)
        self.vin = p["vin_v"]
        self.cu = p["cu_pf"] * 1e-12
        self.r = {1: p["rout_a_ohm"], 0: p["rout_b_ohm"]}          # by phase (A = 1)
        self.bp = {1: p["bp_a_fraction"], 0: p["bp_b_fraction"]}   # by new phase
        self.lag = {1: p["lag_a_ns"] * 1e-9, 0: p["lag_b_ns"] * 1e-9}
        cmp = p["cmp_delay_ns"]
        # CK to the firing, by stage and new phase (A = 1)
        self.delay = {(k, ph): (cmp + p["trig_to_gate_u%d%s_ns" % (k, "ba"[ph])]) * 1e-9
                      for k in range(N_UNITS) for ph in (0, 1)}
        self.tck0 = CLK0 + p["ck_tree_ns"] * 1e-9
        self.offset = p["offset_mv"] * 1e-3
        self.shift = p["hold_shift_mv"] * 1e-3
        self.nets = {}

    def network(self, phases):
        key = tuple(phases)
        if key not in self.nets:
            self.nets[key] = Network(self.cu, [self.r[ph] for ph in key])
        return self.nets[key]

    def run(self, t_end, iload, vref=0.80, step=None, v0=None, sync=SYNC):
        """Events from 0 to t_end. iload: the load (A); step: (time, load
        after it) or None. VOUT and every cap start settled at v0 in phase
        B, by default the comparator's trip; the first sync TRIGs toggle
        nothing. Returns a Run."""
        trip = vref + self.offset
        phases = [0] * N_UNITS                       # reset: every unit in B
        held = [k % 2 == 1 for k in range(N_UNITS)]  # odd units: first toggle held
        nxt = 0
        t, i_now = 0.0, iload
        x = np.full(N_UNITS + 1, trip if v0 is None else v0)
        net = self.network(phases)
        rec = [(t, x, i_now, net)]
        fires, pending = [], []                      # pending: (time, unit)
        turns = []                                   # decisions unlike the last
        spans_a, opened = [], {}                      # phase A spans: unit -> (t, cap)
        tck = self.tck0
        tstep = np.inf if step is None else step[0]
        last_below, aa = False, False                # the comparator's history
        while True:
            tnext = min(tck, pending[0][0] if pending else np.inf, tstep)
            if tnext > t_end:
                break
            x = net.advance(x, i_now, tnext - t)
            t = tnext
            if tnext == tstep:                          # load step
                i_now, tstep = step[1], np.inf
            elif pending and tnext == pending[0][0]:    # a unit fires
                k = pending.pop(0)[1]
                if phases[k] == 1:      # phase A ends: the cap just before
                    spans_a.append((k,) + opened.pop(k) + (t, x[1 + k]))
                phases[k] = 1 - phases[k]
                v, w = x[0], x[1 + k]
                x = x.copy()
                x[1 + k] = self.vin - w - self.bp[phases[k]] * v
                if phases[k] == 1:      # phase A starts: the cap just after
                    opened[k] = (t, x[1 + k])
                net = self.network(phases)
                fires.append((t - self.lag[phases[k]], v, phases[k],
                              self.cu * (x[1 + k] - w)))
            else:                                       # CK rising edge
                below = x[0] < trip - (self.shift if last_below and aa else 0.0)
                if below != last_below:
                    turns.append(t)
                if not below:       # an "above": were the last two above?
                    aa, last_below = not last_below, False
                else:
                    last_below = True
                    if sync > 0:                        # a synchroniser TRIG
                        sync -= 1
                    elif held[nxt]:                     # an odd unit's release
                        held[nxt] = False
                        nxt = (nxt + 1) % N_UNITS
                    else:                               # the packet starts lag
                        into = 1 - phases[nxt]          # after the firing
                        pending.append((t + self.delay[(nxt, into)] + self.lag[into], nxt))
                        pending.sort()
                        nxt = (nxt + 1) % N_UNITS
                tck += TCK
            rec.append((t, x, i_now, net))
        spans_a += [(k, t0, c0, np.inf, np.nan) for k, (t0, c0) in opened.items()]
        return Run(self, rec, np.array(fires).reshape(-1, 4),
                   np.array(spans_a).reshape(-1, 5), t_end, np.array(turns))


class Run:
    """The events of one run and VOUT between them."""

    def __init__(self, model, rec, fires, spans_a, t_end, turns=()):
        self.m = model
        self.tturn = np.asarray(turns, float)       # decisions unlike the last
        self.t = np.array([r[0] for r in rec])       # event times
        self.x = np.array([r[1] for r in rec])       # the state after each
        # per event, v after it as sum_j a_j exp(-mu_j s) - I b_j phi(mu_j, s)
        self.mu = np.array([r[3].mu for r in rec])
        self.a = np.array([r[3].vrow * r[3].modes(r[1]) for r in rec])
        self.b = np.array([r[2] * r[3].vrow * r[3].load for r in rec])
        self.tfire = fires[:, 0]
        self.vfire = fires[:, 1]
        self.into_a = fires[:, 2] == 1
        self.dq = fires[:, 3]          # charge each toggle puts on its cap's node
        self.i = np.array([r[2] for r in rec])       # the load after each
        self.nets = [r[3] for r in rec]              # the network after each
        # each phase A of a unit: unit, start, cap's voltage just after it
        # starts, end (inf: still in A at t_end), cap's voltage just before
        self.spans_a = spans_a
        self.t_end = t_end

    def vout(self, t):
        """VOUT at the times t, from the last event at or before each."""
        t = np.asarray(t, float)
        out = np.empty_like(t)
        for lo in range(0, t.size, 65536):              # in pieces, for memory
            tc = t[lo:lo + 65536]
            k = np.searchsorted(self.t, tc, side="right") - 1
            s = (tc - self.t[k])[:, None]
            mu = self.mu[k]
            out[lo:lo + 65536] = np.sum(self.a[k] * np.exp(-mu * s)
                                        - self.b[k] * Network.phi(mu, s), axis=1)
        return out

    def wave(self, ta, tb, dt=5e-12):
        """VOUT on a uniform grid over [ta, tb] with every event in it (a
        firing is where VOUT turns from falling to rising)."""
        grid = np.arange(ta, tb, dt)
        ev = self.t[(self.t > ta) & (self.t < tb)]
        t = np.unique(np.concatenate((grid, ev, [tb])))
        return t, self.vout(t)

    def state(self, t):
        """Every node (VOUT, then each unit's cap) at time t: the state after
        the last event at or before t, advanced to t."""
        k = int(np.searchsorted(self.t, t, side="right")) - 1
        if k < 0:
            raise measure.MeasureError("time %.4g s before the run" % t)
        return self.nets[k].advance(self.x[k], self.i[k], t - self.t[k])

    def q_vin(self, ta, tb):
        """The charge that VIN drives over [ta, tb]: in phase A a unit's cap
        sits between VIN and VOUT, so VIN's charge through it is Cu times
        the fall of the cap's voltage over the part of the span inside the
        window (at the window's edges, the cap's voltage there)."""
        xa, xb = self.state(ta), self.state(tb)
        q = 0.0
        for k, t0, c0, t1, c1 in self.spans_a:
            if t1 <= ta or t0 >= tb:
                continue
            k = int(k)
            a = c0 if t0 >= ta else xa[1 + k]
            b = c1 if t1 <= tb else xb[1 + k]
            q += self.m.cu * (a - b)
        return q

    def power(self, ta, tb, iload):
        """Mean powers (mW) and efficiency (%) over [ta, tb] at a constant load."""
        p, m = self.m.p, self.m
        inside = (self.tfire >= ta) & (self.tfire < tb)
        n = np.count_nonzero(inside)
        span = tb - ta
        qin = p["qin_ratio"] * self.q_vin(ta, tb)
        p_vin = (m.vin * (qin / span + p["i_vin_static_ua"] * 1e-6)
                 + n * p["egate_pj"] * 1e-12 / span)
        n_turn = np.count_nonzero((self.tturn >= ta) & (self.tturn < tb))
        p_vddc = (p["p_vddc_static_mw"] * 1e-3 + n * p["e_vddc_fire_pj"] * 1e-12 / span
                  + n_turn * p["e_vddc_transition_pj"] * 1e-12 / span)
        t, v = self.wave(ta, tb)
        p_out = iload * measure.mean(t, v, ta, tb)
        return {"p_vin_mw": p_vin * 1e3, "p_vddc_mw": p_vddc * 1e3,
                "p_out_mw": p_out * 1e3,
                "efficiency_pct": measure.efficiency_pct(p_out, p_vin, p_vddc)}


def steady(model, iload, vref=0.80, settle=1e-6, window=1e-6):
    """Steady state at a constant load: ripple and mean over whole firing
    periods of the window after settle, the firing rate, the powers."""
    run = model.run(settle + window, iload, vref)
    ta, tb = measure.firing_window(run.tfire, settle, settle + window)
    t, v = run.wave(ta, tb)
    n = np.count_nonzero((run.tfire >= ta) & (run.tfire < tb))
    out = {"ripple_mvpp": measure.ripple_mvpp(t, v, ta, tb),
           "vout_mean_mv": measure.mean(t, v, ta, tb) * 1e3,
           "fire_rate_per_ck": n * TCK / (tb - ta)}
    out.update(run.power(ta, tb, iload))
    out["run"] = run
    out["window"] = (ta, tb)
    return out


def load_step(model, i0=0.2e-3, i1=2e-3, vref=0.80, settle=1e-6, phases=8):
    """A step from i0 to i1, as benches/reg.sp takes it: after the last
    firing of the last whole event (firings less than two CK periods apart
    are one event) before settle, plus 0.05 + k x 0.25 ns, k = 0 .. 7 (one
    CK period). The worst first firing (from the step to the next firing)
    and undershoot (the mean VOUT over the light-load period before, less
    the lowest VOUT in the 40 ns after the step)."""
    light = model.run(settle, i0, vref)
    tf = light.tfire
    ends = [k for k in range(len(tf) - 1) if tf[k + 1] - tf[k] > 2 * TCK]
    if len(ends) < 2:
        raise measure.MeasureError("no settled light-load period before the step")
    tlast = tf[ends[-1]]                # the last firing of the last whole event
    tprev = tf[ends[-2]]                # ... and of the event before it
    t, v = light.wave(tprev, tf[ends[-1] + 1])
    vpre = measure.mean(t, v, tprev, tf[ends[-1] + 1])
    first, under = [], []
    for k in range(phases):
        ts = tlast + 0.05e-9 + k * 0.25e-9
        run = model.run(ts + 40e-9, i0, vref, step=(ts, i1))
        after = run.tfire[run.tfire > ts]
        if after.size == 0:
            raise measure.MeasureError("no firing within 40 ns of the step")
        first.append((after[0] - ts) * 1e9)
        tw, vw = run.wave(ts, ts + 40e-9)
        under.append((vpre - vw.min()) * 1e3)
    return {"first_fire_ns": measure.worst(first),
            "undershoot_mv": measure.worst(under),
            "first_fire_each_ns": first}


def ripple_spectrum(model, iload, vref=0.80, settle=1e-6, window=2e-6, dt=10e-12):
    """Amplitude spectrum of the steady-state VOUT (mV), resampled every dt."""
    run = model.run(settle + window, iload, vref)
    ta, tb = measure.firing_window(run.tfire, settle, settle + window)
    t, v = run.wave(ta, tb, dt)
    f, a = measure.spectrum(t, v, ta, tb, dt)
    return f, a * 1e3


def parse_load(text):
    """A load as written on the command line: 2m, 2mA, 1.5e-3, 200u."""
    s = text.strip().lower().rstrip("a")
    scale = {"m": 1e-3, "u": 1e-6}.get(s[-1:], 1.0)
    s = s[:-1] if s[-1:] in "mu" else s
    try:
        value = float(s) * scale
    except ValueError:
        raise measure.MeasureError("a load such as 2m or 1.5e-3, not %r" % text)
    if not 0 < value < 20e-3:
        raise measure.MeasureError("load %r out of range" % text)
    return value


def read_params(path):
    """The parameters model/params.py wrote (JSON); a missing or garbled
    file fails."""
    try:
        with open(path) as fh:
            p = json.load(fh)
    except (OSError, ValueError) as e:
        raise measure.MeasureError("%s: %s" % (path, e))
    if not isinstance(p, dict):
        raise measure.MeasureError("%s: not a table of parameters" % path)
    return p


def main(argv=None):
    ap = argparse.ArgumentParser(description="dogtrot's event-driven model at one load")
    ap.add_argument("params", help="parameters (JSON) from model/params.py")
    ap.add_argument("--load", default="2m", help="load current, e.g. 2m")
    ap.add_argument("--vref", type=float, default=0.80, help="VREF (V)")
    a = ap.parse_args(argv)
    try:
        p = read_params(a.params)
        m = Model(p)
        iload = parse_load(a.load)
        s = steady(m, iload, a.vref)
        st = load_step(m, vref=a.vref)
    except measure.MeasureError as e:
        print("model: %s" % e, file=sys.stderr)
        return 1
    print("corner = %s" % p.get("corner", "?"))
    print("load_ma = %.4g" % (iload * 1e3))
    print("ripple_mvpp = %.4g" % s["ripple_mvpp"])
    print("vout_mean_mv = %.4g" % s["vout_mean_mv"])
    print("fire_rate_per_ck = %.4g" % s["fire_rate_per_ck"])
    print("info: first firing and undershoot: a 0.2 to 2 mA step, worst of 8 phases")
    print("first_fire_ns = %.4g" % st["first_fire_ns"])
    print("undershoot_mv = %.4g" % st["undershoot_mv"])
    print("efficiency_pct = %.4g" % s["efficiency_pct"])
    print("p_vin_mw = %.4g" % s["p_vin_mw"])
    print("p_vddc_mw = %.4g" % s["p_vddc_mw"])
    print("p_out_mw = %.4g" % s["p_out_mw"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
