# dogtrot model tests: the event-driven model against hand-worked cases
import os
import sys
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "model"))
import dogtrot_model as dm  # noqa: E402
import measure  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")

# round numbers near tt: Cu 32 pF, so C = 200 + 8 x 32 = 456 pF. Each pair
# of parameters that could be swapped (phase A against phase B) has values
# of its own, so that a swap fails a test.
P = {"corner": "test", "vin_v": 1.8, "cu_pf": 32.0, "rout_a_ohm": 55.0,
     "rout_b_ohm": 70.0, "bp_a_fraction": 0.02, "bp_b_fraction": -0.01,
     "lag_a_ns": 0.0, "lag_b_ns": 0.0, "offset_mv": 0.0, "hold_shift_mv": 4.0,
     "cmp_delay_ns": 0.3, "ck_tree_ns": 0.2, "qin_ratio": 1.0, "egate_pj": 1.5,
     "p_vddc_static_mw": 0.17, "e_vddc_fire_pj": 0.5, "e_vddc_transition_pj": 0.0,
     "i_vin_static_ua": 1.0}
# every stage 1.1 ns from TRIG to a firing into phase A, 0.9 ns into B
P.update({"trig_to_gate_u%da_ns" % k: 1.1 for k in range(8)})
P.update({"trig_to_gate_u%db_ns" % k: 0.9 for k in range(8)})
IDEAL = {"bp_a_fraction": 0.0, "bp_b_fraction": 0.0}    # no plate parasitics
C_ALL = 456e-12
# the first CK edge that toggles a stage: CLK at 0.30 ns, 0.2 ns of clock tree
T_FIRST = 0.5e-9 + dm.SYNC * 2e-9


class Network(unittest.TestCase):
    def test_charge_kept_and_shared(self):
        net = dm.Network(32e-12, [60.0] * 8)
        x = np.full(9, 0.8)
        x[1] = 1.0                                   # one cap 0.2 V above
        y = net.advance(x, 0.0, 200e-9)
        np.testing.assert_allclose(y, 0.8 + 32e-12 * 0.2 / C_ALL, rtol=1e-9)

    def test_load_drains_the_charge(self):
        # Cdom v + Cu sum(w) falls by I t; the caps lag VOUT by their
        # share of I through Rout
        net = dm.Network(32e-12, [60.0] * 8)
        y = net.advance(np.full(9, 0.8), 2e-3, 100e-9)
        charge = 200e-12 * y[0] + 32e-12 * y[1:].sum()
        self.assertAlmostEqual(charge, C_ALL * 0.8 - 2e-3 * 100e-9, delta=1e-16)
        np.testing.assert_allclose(y[1:] - y[0], 60.0 * 2e-3 * 32e-12 / C_ALL, rtol=1e-3)

    def test_transfer_time_constant(self):
        # one cap into the rest: at first VOUT rises with Rout Ceff,
        # Ceff = Cu (C - Cu) / C, and the 200 pF alone takes the charge
        net = dm.Network(32e-12, [60.0] * 8)
        x = np.full(9, 0.8)
        x[1] = 1.0
        v1 = net.advance(x, 0.0, 1e-12)[0]
        self.assertAlmostEqual((v1 - 0.8) / 1e-12, 0.2 / 60.0 / 200e-12, delta=0.002 * 0.2 / 60 / 200e-12)


class Firing(unittest.TestCase):
    def test_no_firing_at_or_above_the_trip(self):
        m = dm.Model(dict(P, offset_mv=0.5))
        self.assertEqual(m.run(100e-9, 0.0, v0=0.800501).tfire.size, 0)
        self.assertEqual(m.run(100e-9, 0.0, v0=0.8006).tfire.size, 0)
        self.assertEqual(m.run(100e-9, 0.0, v0=0.8004).tfire.size, 1)  # below it

    def test_packet_size_and_sign(self):
        # settled 1 mV under the trip, no load: the first TRIGs go to the
        # synchroniser, the next fires unit 0 into phase A, which moves
        # Cu (VIN - 2 v) - bp_A Cu v into VOUT
        for bp in (0.0, 0.02):
            m = dm.Model(dict(P, bp_a_fraction=bp))
            run = m.run(200e-9, 0.0, v0=0.799)
            self.assertEqual(run.tfire.size, 1, msg=bp)
            self.assertTrue(run.into_a[0])
            self.assertAlmostEqual(run.tfire[0], T_FIRST + 1.4e-9, delta=1e-15)
            q = 32e-12 * (1.8 - 2 * 0.799) - bp * 32e-12 * 0.799
            rise = run.vout([199e-9])[0] - 0.799
            self.assertAlmostEqual(rise, q / C_ALL, delta=1e-4 * q / C_ALL)

    def test_release_holds_odd_units(self):
        # beyond capacity every CK edge sends a TRIG. From reset every unit
        # is in phase B; in the ring's first turn the odd units' toggles
        # fire nothing, so the even units go into A four CK periods apart;
        # from the second turn each TRIG fires one unit, the even into B and
        # the odd into A, then the third turn the other way
        m = dm.Model(P)
        run = m.run(200e-9, 5e-3, v0=0.7)
        self.assertGreater(run.tfire.size, 60)
        np.testing.assert_array_equal(run.into_a[:4], [1, 1, 1, 1])
        np.testing.assert_array_equal(run.into_a[4:20], [0, 1] * 4 + [1, 0] * 4)
        ck = T_FIRST + 2e-9 * np.array([0, 2, 4, 6] + list(range(8, 24)))
        delay = np.where(run.into_a[:20], 1.4e-9, 1.2e-9)
        np.testing.assert_allclose(run.tfire[:20], ck + delay, atol=1e-15)

    def test_unit_count_in_phase_a(self):
        # every firing into A and into B is counted: from the second turn
        # on, four units sit in phase A between firings
        run = dm.Model(P).run(200e-9, 5e-3, v0=0.7)
        na = np.cumsum(np.where(run.into_a, 1, -1))
        self.assertEqual(list(na[:4]), [1, 2, 3, 4])
        self.assertTrue(np.all(np.abs(na[4:] - 4) <= 1))


    def test_each_stage_its_own_delay(self):
        # stage 6 0.3 ns slower into A and 2.4 ns into B (past a CK period):
        # only its own firings move, each by its own stage's delay
        p = dict(P, trig_to_gate_u6a_ns=1.4, trig_to_gate_u6b_ns=2.4)
        base = dm.Model(P).run(200e-9, 5e-3, v0=0.7)
        slow = dm.Model(p).run(200e-9, 5e-3, v0=0.7)
        # ring order from reset: 0, 2, 4, 6 into A, then 0 .. 7 each turn
        order = [0, 2, 4, 6] + list(range(8)) * 2
        for j, k in enumerate(order[:20]):
            want = 0.0 if k != 6 else (0.3e-9 if base.into_a[j] else 1.5e-9)
            self.assertAlmostEqual(np.sort(slow.tfire)[j] if k != 6 else
                                   slow.tfire[np.argmin(np.abs(slow.tfire - base.tfire[j] - want))],
                                   base.tfire[j] + want, delta=1e-15, msg=j)

    def test_packet_lag(self):
        # the firing keeps its instant; VOUT starts to rise lag later
        p = dict(P, lag_a_ns=0.15)
        run = dm.Model(p).run(200e-9, 0.0, v0=0.799)
        self.assertEqual(run.tfire.size, 1)
        t0 = T_FIRST + 1.4e-9
        self.assertAlmostEqual(run.tfire[0], t0, delta=1e-15)
        v = run.vout([t0 + 0.1e-9, t0 + 0.149e-9, t0 + 0.16e-9])
        self.assertAlmostEqual(v[0], 0.799, delta=1e-12)
        self.assertAlmostEqual(v[1], 0.799, delta=1e-12)
        self.assertGreater(v[2] - 0.799, 1e-4)

    def test_trip_shift_from_the_parameters(self):
        # settled 0.5 mV above the trip under 0.2 mA: "above"s, then the
        # first "below" (a synchroniser TRIG). With the shift the next reads
        # "above" (VOUT under 1 mV below the trip), the one after "below"
        # again at the plain trip (the second synchroniser TRIG), and the
        # first firing comes a CK period later than with no shift
        first = {}
        for shift in (0.0, 4.0):
            run = dm.Model(dict(P, hold_shift_mv=shift)).run(60e-9, 0.2e-3, v0=0.8005)
            first[shift] = run.tfire[0]
        self.assertAlmostEqual(first[4.0] - first[0.0], 2e-9, delta=1e-15)


    def test_vddc_counts_each_turn_of_decision(self):
        # the VDDC power gains one transition energy for each decision in the
        # window that differs from the one before, and nothing else changes
        run0 = dm.Model(P).run(1.2e-6, 1.5e-3)
        run1 = dm.Model(dict(P, e_vddc_transition_pj=0.04)).run(1.2e-6, 1.5e-3)
        ta, tb = 0.6e-6, 1.2e-6
        n = np.count_nonzero((run1.tturn >= ta) & (run1.tturn < tb))
        self.assertGreater(n, 10)
        np.testing.assert_array_equal(run0.tfire, run1.tfire)
        d = run1.power(ta, tb, 1.5e-3)["p_vddc_mw"] - run0.power(ta, tb, 1.5e-3)["p_vddc_mw"]
        self.assertAlmostEqual(d, n * 0.04e-12 / (tb - ta) * 1e3, delta=1e-12)


class PhaseParameters(unittest.TestCase):
    """Rout and the plate fraction are taken by phase, never swapped: at
    light load each unit settles between firings, so a firing's packet and
    VOUT's first slope after it give back the parameters of its new phase."""

    def setUp(self):
        self.m = dm.Model(P)
        self.run = self.m.run(1.5e-6, 0.2e-3)
        late = self.run.tfire > 0.3e-6                 # past the first turn
        self.t = self.run.tfire[late]
        self.v = self.run.vfire[late]
        self.dq = self.run.dq[late]
        self.a = self.run.into_a[late]
        self.assertGreater(self.a.sum(), 4)
        self.assertGreater((~self.a).sum(), 4)

    def test_packet_by_phase(self):
        for into_a, bp in ((True, 0.02), (False, -0.01)):
            k = self.a == into_a
            q = 32e-12 * (1.8 - 2 * self.v[k]) - bp * 32e-12 * self.v[k]
            np.testing.assert_allclose(self.dq[k], q, rtol=0.02, err_msg=str(into_a))

    def test_rout_by_phase(self):
        # just after a firing only the firing unit drives Cdom:
        # dv/dt = (w - v) / (Rout Cdom), w - v = dq / Cu (settled before)
        for into_a, r in ((True, 55.0), (False, 70.0)):
            k = np.nonzero(self.a == into_a)[0]
            for j in k[:3]:
                t0 = self.t[j]
                dv = self.run.vout([t0 + 1e-12])[0] - self.run.vout([t0])[0]
                r_est = self.dq[j] / 32e-12 / (dv / 1e-12 * 200e-12)
                self.assertAlmostEqual(r_est, r, delta=0.05 * r, msg=str(into_a))

    def test_network_takes_rout_of_each_units_phase(self):
        net = self.m.network([1, 0, 0, 0, 0, 0, 0, 0])
        x = np.full(9, 0.8)
        x[1] = 0.9                                     # unit 0, in phase A
        x[2] = 0.9                                     # unit 1, in phase B
        dv = (net.advance(x, 0.0, 1e-13)[0] - 0.8) / 1e-13 * 200e-12
        self.assertAlmostEqual(dv, 0.1 / 55.0 + 0.1 / 70.0, delta=1e-3 * dv)


class Steady(unittest.TestCase):
    def test_full_rate_mean_from_capacity(self):
        # at full rate, I = Cu (VIN - 2 v) fCK: v = (VIN - I / (Cu fCK)) / 2
        m = dm.Model(dict(P, vin_v=1.70, **IDEAL))
        s = dm.steady(m, 2e-3)
        self.assertAlmostEqual(s["fire_rate_per_ck"], 1.0, delta=0.01)
        self.assertAlmostEqual(s["vout_mean_mv"], (1.70 - 2e-3 / (32e-12 * 500e6)) / 2 * 1e3, delta=1.0)

    def test_charge_balance_and_ripple(self):
        # what the toggles put on the caps is what the load took, plus the
        # charge that VOUT and the caps gained
        m = dm.Model(P)
        s = dm.steady(m, 2e-3)
        run = s["run"]
        caps = np.array([200e-12] + [32e-12] * 8)
        q0, q1 = caps @ run.x[0], caps @ run.x[-1]    # at 0 and the last event
        self.assertAlmostEqual(run.dq.sum(), 2e-3 * run.t[-1] + q1 - q0,
                               delta=1e-6 * 2e-3 * run.t[-1])
        self.assertAlmostEqual(s["vout_mean_mv"], 800, delta=5)
        q0 = 32e-12 * 0.2
        self.assertGreater(s["ripple_mvpp"], q0 / C_ALL * 1e3 * 0.7)
        self.assertLess(s["ripple_mvpp"], 3 * q0 / C_ALL * 1e3)

    def test_power_books(self):
        # an ideal 2:1 draws half the load current from VIN
        m = dm.Model(dict(P, **IDEAL))
        s = dm.steady(m, 1.5e-3)
        f = s["fire_rate_per_ck"] * 500e6
        p_vin = 1.8 * (1.5e-3 / 2 + 1e-6) + f * 1.5e-12
        self.assertAlmostEqual(s["p_vin_mw"], p_vin * 1e3, delta=0.01 * p_vin * 1e3)
        self.assertAlmostEqual(s["p_vddc_mw"], 0.17 + f * 0.5e-12 * 1e3, delta=0.005)
        self.assertAlmostEqual(s["p_out_mw"], 1.5 * s["vout_mean_mv"] * 1e-3, delta=1e-6)
        self.assertAlmostEqual(s["efficiency_pct"],
                               100 * s["p_out_mw"] / (s["p_vin_mw"] + s["p_vddc_mw"]))

    def test_vin_charge_inside_the_window(self):
        # VIN's charge is taken over the window itself, a phase A cut by an
        # edge only in part: it adds up over a split window. Over a new
        # phase A's packet (light load, 8 ns after the firing, about 5 time
        # constants) it is that packet less what VOUT's rise pushes back
        # through the other units in phase A: between 0.6 and 1 packet (0.80
        # with these parameters); a factor of 2 or a sign falls outside
        run = dm.Model(P).run(1.5e-6, 0.2e-3)
        k = np.nonzero((run.tfire > 0.3e-6) & run.into_a)[0][0]
        t0 = run.tfire[k]
        a, b, c = t0 - 1e-9, t0 + 0.7e-9, t0 + 8e-9
        self.assertAlmostEqual(run.q_vin(a, c), run.q_vin(a, b) + run.q_vin(b, c),
                               delta=1e-6 * abs(run.q_vin(a, c)))
        self.assertGreater(run.q_vin(a, c), 0.6 * run.dq[k])
        self.assertLess(run.q_vin(a, c), run.dq[k])
        self.assertGreater(run.q_vin(a, b), 0)
        self.assertLess(run.q_vin(a, b), run.q_vin(a, c))

    def test_ripple_grows_with_packet(self):
        small = dm.steady(dm.Model(dict(P, vin_v=1.75)), 1e-3)["ripple_mvpp"]
        large = dm.steady(dm.Model(dict(P, vin_v=1.89)), 1e-3)["ripple_mvpp"]
        self.assertGreater(large, small)


class Step(unittest.TestCase):
    def test_first_firing_bounds(self):
        st = dm.load_step(dm.Model(P))
        delay = 0.3 + 0.9                   # the shorter, into phase B
        self.assertEqual(len(st["first_fire_each_ns"]), 8)
        self.assertGreaterEqual(min(st["first_fire_each_ns"]), delay)
        # at most the fall of one packet's peak at 2 mA, a CK wait and the delay
        self.assertLessEqual(st["first_fire_ns"], 32e-12 * 0.2 / 2e-3 * 1e9 + 2 + delay)
        self.assertEqual(st["first_fire_ns"], max(st["first_fire_each_ns"]))
        self.assertGreater(st["undershoot_mv"], 0)


class Inputs(unittest.TestCase):
    def test_loads(self):
        self.assertAlmostEqual(dm.parse_load("2m"), 2e-3)
        self.assertAlmostEqual(dm.parse_load("1.5mA"), 1.5e-3)
        self.assertAlmostEqual(dm.parse_load("200u"), 200e-6)
        self.assertAlmostEqual(dm.parse_load("0.002"), 2e-3)
        for bad in ("two", "", "-2m", "2"):
            with self.assertRaises(measure.MeasureError, msg=bad):
                dm.parse_load(bad)

    def test_params_missing_or_garbled_fail(self):
        with self.assertRaises(measure.MeasureError):
            dm.read_params(os.path.join(CASES, "model_params_garbled.json"))
        with self.assertRaises(measure.MeasureError):
            dm.read_params(os.path.join(CASES, "no_such_params.json"))
        with self.assertRaises(measure.MeasureError):
            dm.Model({k: v for k, v in P.items() if k != "rout_b_ohm"})
        with self.assertRaises(measure.MeasureError):
            dm.Model(dict(P, cmp_delay_ns=float("nan")))

    def test_cli_fails_on_missing_params(self):
        self.assertNotEqual(dm.main([os.path.join(CASES, "no_such_params.json")]), 0)
        self.assertNotEqual(dm.main([os.path.join(CASES, "model_params_garbled.json")]), 0)

    def test_cli_prints_its_figures(self):
        import contextlib
        import io
        out = io.StringIO()
        with contextlib.redirect_stdout(out):
            rc = dm.main([os.path.join(CASES, "model_params_tt.json"), "--load", "2m"])
        self.assertEqual(rc, 0)
        figs = dict(line.split(" = ") for line in out.getvalue().splitlines()
                    if " = " in line and not line.startswith("info"))
        for k in ("ripple_mvpp", "vout_mean_mv", "first_fire_ns", "efficiency_pct"):
            self.assertIn(k, figs)
        self.assertLess(abs(float(figs["vout_mean_mv"]) - 800), 10)


if __name__ == "__main__":
    unittest.main()
