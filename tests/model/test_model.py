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

# round numbers near tt: Cu 32 pF, so C = 200 + 8 x 32 = 456 pF
P = {"corner": "test", "vin_v": 1.8, "cu_pf": 32.0, "rout_a_ohm": 60.0,
     "rout_b_ohm": 60.0, "bp_a_fraction": 0.0, "bp_b_fraction": 0.0,
     "offset_mv": 0.0, "cmp_delay_ns": 0.3, "trig_to_gate_a_ns": 1.1,
     "trig_to_gate_b_ns": 1.1, "qin_ratio": 1.0, "egate_pj": 1.5,
     "p_vddc_static_mw": 0.17, "e_vddc_fire_pj": 0.5, "i_vin_static_ua": 1.0}
C_ALL = 456e-12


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
        # settled 1 mV under the trip, no load: the first CK edge fires unit
        # 0 into phase A, which moves Cu (VIN - 2 v) - bp Cu v into VOUT
        for bp in (0.0, 0.02):
            m = dm.Model(dict(P, bp_a_fraction=bp))
            run = m.run(200e-9, 0.0, v0=0.799)
            self.assertEqual(run.tfire.size, 1, msg=bp)
            self.assertTrue(run.into_a[0])
            self.assertAlmostEqual(run.tfire[0], 0.5e-9 + 1.4e-9, delta=1e-15)
            q = 32e-12 * (1.8 - 2 * 0.799) - bp * 32e-12 * 0.799
            rise = run.vout([199e-9])[0] - 0.799
            self.assertAlmostEqual(rise, q / C_ALL, delta=1e-4 * q / C_ALL)

    def test_ring_alternates_direction(self):
        m = dm.Model(dict(P, trig_to_gate_b_ns=0.8))
        run = m.run(200e-9, 5e-3)                      # beyond capacity
        self.assertGreater(run.tfire.size, 80)
        # after reset the odd units sit in phase A: the first turn toggles
        # A B A B .., the second B A B A ..; into A takes 0.3 ns longer
        np.testing.assert_array_equal(run.into_a[:16], [1, 0] * 4 + [0, 1] * 4)
        gaps = np.diff(run.tfire[:17]) * 1e9
        np.testing.assert_allclose(gaps, [1.7, 2.3] * 3 + [1.7, 2.0] + [2.3, 1.7] * 3 + [2.3, 2.0],
                                   atol=1e-6)


class Steady(unittest.TestCase):
    def test_full_rate_mean_from_capacity(self):
        # at full rate, I = Cu (VIN - 2 v) fCK: v = (VIN - I / (Cu fCK)) / 2
        m = dm.Model(dict(P, vin_v=1.70))
        s = dm.steady(m, 2e-3)
        self.assertAlmostEqual(s["fire_rate_per_ck"], 1.0, delta=0.01)
        self.assertAlmostEqual(s["vout_mean_mv"], (1.70 - 2e-3 / (32e-12 * 500e6)) / 2 * 1e3, delta=1.0)

    def test_charge_balance_and_ripple(self):
        # what the toggles put on the caps is what the load took, plus the
        # charge that VOUT and the caps gained
        m = dm.Model(P)
        s = dm.steady(m, 2e-3)
        run = s["run"]
        x0, x1 = run.vout([0.0])[0], run.vout([run.t_end])[0]
        self.assertAlmostEqual(run.dq.sum(), 2e-3 * run.t_end + C_ALL * (x1 - x0),
                               delta=0.001 * 2e-3 * run.t_end + 32e-12 * 0.05)
        self.assertAlmostEqual(s["vout_mean_mv"], 800, delta=5)
        q0 = 32e-12 * 0.2
        self.assertGreater(s["ripple_mvpp"], q0 / C_ALL * 1e3 * 0.7)
        self.assertLess(s["ripple_mvpp"], 3 * q0 / C_ALL * 1e3)

    def test_power_books(self):
        # an ideal 2:1 draws half the load current from VIN
        m = dm.Model(P)
        s = dm.steady(m, 1.5e-3)
        f = s["fire_rate_per_ck"] * 500e6
        p_vin = 1.8 * (1.5e-3 / 2 + 1e-6) + f * 1.5e-12
        self.assertAlmostEqual(s["p_vin_mw"], p_vin * 1e3, delta=0.01 * p_vin * 1e3)
        self.assertAlmostEqual(s["p_vddc_mw"], 0.17 + f * 0.5e-12 * 1e3, delta=0.005)
        self.assertAlmostEqual(s["p_out_mw"], 1.5 * s["vout_mean_mv"] * 1e-3, delta=1e-6)
        self.assertAlmostEqual(s["efficiency_pct"],
                               100 * s["p_out_mw"] / (s["p_vin_mw"] + s["p_vddc_mw"]))

    def test_ripple_grows_with_packet(self):
        small = dm.steady(dm.Model(dict(P, vin_v=1.75)), 1e-3)["ripple_mvpp"]
        large = dm.steady(dm.Model(dict(P, vin_v=1.89)), 1e-3)["ripple_mvpp"]
        self.assertGreater(large, small)


class Step(unittest.TestCase):
    def test_first_firing_bounds(self):
        st = dm.load_step(dm.Model(P))
        delay = 0.3 + 1.1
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
