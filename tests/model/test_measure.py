# dogtrot model tests: the measurements (ripple, mean, spectrum, timing, efficiency, fits)
import os
import sys
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "model"))
import measure  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def sine(amp, freq, offset=0.0, t_end=100e-9, dt=1e-12):
    t = np.arange(0, t_end, dt)
    return t, offset + amp * np.sin(2 * np.pi * freq * t)


class Crossings(unittest.TestCase):
    def test_rising_and_falling_are_apart(self):
        t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
        x = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
        np.testing.assert_allclose(measure.crossings(t, x, 0.25), [0.25, 2.25])
        np.testing.assert_allclose(measure.crossings(t, x, 0.25, rising=False), [1.75, 3.75])

    def test_interpolated_between_points(self):
        t = np.array([0.0, 10.0])
        x = np.array([0.0, 2.0])
        np.testing.assert_allclose(measure.crossings(t, x, 1.5), [7.5])


class Window(unittest.TestCase):
    def test_first_and_last_firing_inside(self):
        tf = [5.0, 1.0, 7.0, 3.0, 9.0]
        self.assertEqual(measure.firing_window(tf, 2.0, 8.0), (3.0, 7.0))

    def test_too_few_firings_fail(self):
        with self.assertRaises(measure.MeasureError):
            measure.firing_window([1.0, 3.0, 9.0], 2.0, 8.0)


class RippleAndMean(unittest.TestCase):
    def test_sine_peak_to_peak_in_mv(self):
        t, v = sine(0.010, 100e6, offset=0.8)
        self.assertAlmostEqual(measure.ripple_mvpp(t, v, 10e-9, 90e-9), 20.0, places=3)

    def test_window_only(self):
        t = np.linspace(0, 10, 1001)
        v = np.where(t < 5, 0.0, 1.0)          # a step at 5
        self.assertEqual(measure.ripple_mvpp(t, v, 0.0, 4.9), 0.0)
        self.assertAlmostEqual(measure.ripple_mvpp(t, v, 4.0, 6.0), 1000.0)

    def test_mean_of_a_ramp(self):
        t = np.linspace(0, 1, 11)
        self.assertAlmostEqual(measure.mean(t, 3 * t, 0.0, 1.0), 1.5)
        self.assertAlmostEqual(measure.mean(t, 3 * t, 0.25, 0.75), 1.5)
        self.assertAlmostEqual(measure.mean(t, 3 * t, 0.0, 0.5), 0.75)

    def test_mean_of_a_sine_is_its_offset(self):
        t, v = sine(0.010, 100e6, offset=0.8)
        self.assertAlmostEqual(measure.mean(t, v, 10e-9, 90e-9), 0.8, places=6)

    def test_window_outside_the_record_fails(self):
        t = np.linspace(0, 1, 11)
        with self.assertRaises(measure.MeasureError):
            measure.ripple_mvpp(t, t, 0.5, 1.5)
        with self.assertRaises(measure.MeasureError):
            measure.mean(t, t, 0.6, 0.4)


class Spectrum(unittest.TestCase):
    def test_two_tones_read_their_amplitudes(self):
        dt, n = 10e-12, 10000                    # 100 ns: bins every 10 MHz
        t = np.arange(n + 1) * dt
        v = 0.8 + 0.004 * np.sin(2 * np.pi * 250e6 * t) + 0.001 * np.cos(2 * np.pi * 60e6 * t)
        f, a = measure.spectrum(t, v, 0.0, n * dt, dt)
        self.assertAlmostEqual(f[1] - f[0], 10e6)
        k250 = int(np.argmin(abs(f - 250e6)))
        k60 = int(np.argmin(abs(f - 60e6)))
        self.assertAlmostEqual(a[k250], 0.004, places=5)
        self.assertAlmostEqual(a[k60], 0.001, places=5)
        self.assertLess(a[0], 1e-6)                 # the mean is removed
        self.assertEqual(int(np.argmax(a)), k250)

    def test_too_short_fails(self):
        t = np.linspace(0, 1e-9, 11)
        with self.assertRaises(measure.MeasureError):
            measure.spectrum(t, t, 0.0, 1e-9, 1e-10)


class Efficiency(unittest.TestCase):
    def test_known_value(self):
        self.assertAlmostEqual(measure.efficiency_pct(1.2, 1.7, 0.3), 60.0)

    def test_vddc_counts(self):
        self.assertLess(measure.efficiency_pct(1.2, 1.7, 0.3),
                        measure.efficiency_pct(1.2, 1.7, 0.0))

    def test_out_of_range_fails(self):
        for args in [(1.2, -1.0, 0.3), (0.0, 1.7, 0.3), (1.2, 0.0, 0.0), (1.2, 1.7, -0.1)]:
            with self.assertRaises(measure.MeasureError):
                measure.efficiency_pct(*args)


class Worst(unittest.TestCase):
    def test_either_order(self):
        self.assertEqual(measure.worst([5.0, 7.15]), 7.15)
        self.assertEqual(measure.worst([7.15, 5.0]), 7.15)
        self.assertEqual(measure.worst([5.0, 7.15], larger_is_worse=False), 5.0)
        self.assertEqual(measure.worst([7.15, 5.0], larger_is_worse=False), 5.0)

    def test_empty_or_nan_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.worst([])
        with self.assertRaises(measure.MeasureError):
            measure.worst([1.0, float("nan")])


class ReadTable(unittest.TestCase):
    def test_good_file(self):
        w = measure.read_table(os.path.join(CASES, "model_wrdata_good.txt"), ("v(vout)", "f"))
        np.testing.assert_allclose(w["time"], [0, 1e-9, 2e-9, 3e-9])
        np.testing.assert_allclose(w["v(vout)"], [0.80, 0.79, 0.81, 0.80])
        self.assertAlmostEqual(measure.ripple_mvpp(w["time"], w["v(vout)"], 0.0, 3e-9), 20.0)

    def test_missing_garbled_or_unordered_fails(self):
        for name, cols in [("model_wrdata_garbled.txt", ("f",)),
                           ("model_wrdata_time_back.txt", ("f",)),
                           ("model_wrdata_good.txt", ("v(nothing)",)),
                           ("no_such_file.txt", ("f",))]:
            with self.assertRaises(measure.MeasureError, msg=name):
                measure.read_table(os.path.join(CASES, name), cols)


UNIT = {"unit_vin_v": 1.8, "unit_vout_v": 0.8, "cu_pf": 32.0, "q_pc": 6.0,
        "qa_pc": 5.9, "qb_pc": 6.3, "rout_a_ohm": 50.0, "rout_b_ohm": 70.0,
        "qs1_pc": 6.4, "egate_pj": 1.5, "half_a_ns": 1.2, "half_b_ns": 1.6}


class FitUnit(unittest.TestCase):
    def test_known_fractions(self):
        p = measure.fit_unit(UNIT)
        # ideal packet 32 pF x 0.2 V = 6.4 pC; Cu VOUT = 25.6 pC
        self.assertAlmostEqual(p["bp_a_fraction"], 0.5 / 25.6)
        self.assertAlmostEqual(p["bp_b_fraction"], 0.1 / 25.6)
        self.assertAlmostEqual(p["bp_fraction"], 0.3 / 25.6)
        self.assertAlmostEqual(p["rout_ohm"], 60.0)
        self.assertEqual((p["rout_a_ohm"], p["rout_b_ohm"]), (50.0, 70.0))
        self.assertAlmostEqual(p["qin_ratio"], 6.4 / 5.9)       # S1 over phase A's packet
        # half-charge times less Rout Cu ln 2: 50 ohm x 32 pF = 1.6 ns,
        # 70 ohm x 32 pF = 2.24 ns
        self.assertAlmostEqual(p["lag_a_ns"], 1.2 - 1.6 * np.log(2))
        self.assertAlmostEqual(p["lag_b_ns"], 1.6 - 2.24 * np.log(2))

    def test_phases_not_swapped(self):
        u = dict(UNIT, qa_pc=6.3, qb_pc=5.9)
        p = measure.fit_unit(u)
        self.assertGreater(measure.fit_unit(UNIT)["bp_a_fraction"], p["bp_a_fraction"])
        self.assertAlmostEqual(p["bp_b_fraction"], 0.5 / 25.6)

    def test_out_of_range_fails(self):
        for k, v in [("cu_pf", 0.0), ("qa_pc", -1.0), ("rout_b_ohm", 0.0), ("unit_vout_v", 0.95),
                     ("half_a_ns", 0.0), ("half_b_ns", 4.0)]:
            with self.assertRaises(measure.MeasureError, msg=k):
                measure.fit_unit(dict(UNIT, **{k: v}))
        with self.assertRaises(KeyError):
            measure.fit_unit({k: v for k, v in UNIT.items() if k != "qb_pc"})


class FitTransition(unittest.TestCase):
    def test_known_energy(self):
        # 0.18 mW above, 0.50 below, 0.36 alternating: 0.02 mW over the
        # mean at each 2 ns comparison, 0.04 pJ a transition
        self.assertAlmostEqual(measure.fit_transition(0.18, 0.50, 0.36, 4), 0.04)

    def test_not_alternating_or_out_of_range_fails(self):
        for args in [(0.18, 0.50, 0.36, 8), (0.18, 0.50, 0.36, 0), (0.50, 0.18, 0.36, 4),
                     (-0.1, 0.50, 0.36, 4)]:
            with self.assertRaises(measure.MeasureError, msg=str(args)):
                measure.fit_transition(*args)


def firing_run(into_a_delay=1.1e-9, into_b_delay=0.8e-9, cmp=0.3e-9, n=28,
               p_static=0.2e-3, p_fire=0.45e-3, vdd=1.8, extra=None):
    """Synthetic waveforms of model/deck_fire.sp: CK edges at 1 + 2k ns, a
    TRIG cmp after each from k = 2, each toggling unit (k - 2) mod 8 of the
    ring: every PH low from reset, an odd unit's first toggle held (no PH
    edge, no firing), PH edges 0.4 ns after each other TRIG, firings into A
    and into B (extra: {(unit, into A): more delay} for stages of their own).
    The ring's first turn sends four TRIGs with no PH edge and draws no
    firing power."""
    dt = 1e-12
    t = np.arange(0, 2e-9 * (n + 2), dt)
    ck = np.where(((t - 1e-9) % 2e-9 < 1e-9) & (t > 1e-9), vdd, 0.0)
    trig = np.zeros_like(t)
    ph = [np.zeros_like(t) for k in range(8)]
    fire = [np.ones_like(t) for _ in range(8)]
    idd = np.full_like(t, -p_static / vdd)
    for j in range(2, n):
        tc = 1e-9 + 2e-9 * j
        tt = tc + cmp
        trig[(t >= tt) & (t < tt + 0.8e-9)] = vdd
        k = (j - 2) % 8
        if k % 2 and j - 2 < 8:               # an odd unit's release: held
            continue
        tp = tt + 0.4e-9
        was = ph[k][int(round(tp / dt)) - 1]
        ph[k][t >= tp] = 0.0 if was else vdd
        tf = tt + (into_a_delay if not was else into_b_delay) + (extra or {}).get((k, not was), 0.0)
        fire[k][(t >= tf - 0.2e-9) & (t < tf)] = 0.0   # dead time, then on
        idd[(t >= tc) & (t < tc + 2e-9)] = -p_fire / vdd
    return t, ck, trig, ph, fire, idd


class FitFiring(unittest.TestCase):
    def test_delays_by_direction_and_energy(self):
        t, ck, trig, ph, fire, idd = firing_run()
        f = measure.fit_firing(t, ck, trig, ph, fire, idd, 1.8, 0.2, 0.8e-9)
        self.assertAlmostEqual(f["cmp_delay_ns"], 0.3, delta=0.002)
        self.assertAlmostEqual(f["trig_to_ph_ns"], 0.4, delta=0.002)
        self.assertAlmostEqual(f["trig_to_gate_a_ns"], 1.1, delta=0.002)
        self.assertAlmostEqual(f["trig_to_gate_b_ns"], 0.8, delta=0.002)
        self.assertAlmostEqual(f["p_vddc_fire_mw"], 0.45, places=3)
        self.assertAlmostEqual(f["e_vddc_fire_pj"], 0.5, places=3)   # 0.25 mW x 2 ns

    def test_each_stage_and_the_clock_tree(self):
        # stage 6 0.3 ns slower into A, stage 3 1.5 ns into B (its firing
        # after the next TRIG): each is timed from its own TRIG, the others
        # keep theirs; every stage is timed both ways
        t, ck, trig, ph, fire, idd = firing_run(extra={(6, True): 0.3e-9, (3, False): 1.5e-9})
        f = measure.fit_firing(t, ck, trig, ph, fire, idd, 1.8, 0.2, clk_mid=0.8e-9)
        for k in range(8):
            a = 1.4 if k == 6 else 1.1
            b = 2.3 if k == 3 else 0.8
            self.assertAlmostEqual(f["trig_to_gate_u%da_ns" % k], a, delta=0.002, msg=k)
            self.assertAlmostEqual(f["trig_to_gate_u%db_ns" % k], b, delta=0.002, msg=k)
        self.assertAlmostEqual(f["ck_tree_ns"], 0.2, delta=0.002)   # CK at 1 + 2k ns

    def test_directions_not_swapped(self):
        t, ck, trig, ph, fire, idd = firing_run(into_a_delay=0.8e-9, into_b_delay=1.1e-9)
        f = measure.fit_firing(t, ck, trig, ph, fire, idd, 1.8, 0.2, 0.8e-9)
        self.assertAlmostEqual(f["trig_to_gate_a_ns"], 0.8, delta=0.002)
        self.assertAlmostEqual(f["trig_to_gate_b_ns"], 1.1, delta=0.002)

    def test_missing_firing_fails(self):
        t, ck, trig, ph, fire, idd = firing_run()
        fire[3][:] = 1.0                      # unit 3 never fires
        with self.assertRaises(measure.MeasureError):
            measure.fit_firing(t, ck, trig, ph, fire, idd, 1.8, 0.2, 0.8e-9)

    def test_no_toggle_fails(self):
        t, ck, trig, ph, fire, idd = firing_run()
        ph = [np.full_like(t, 0.0) for _ in range(8)]
        with self.assertRaises(measure.MeasureError):
            measure.fit_firing(t, ck, trig, ph, fire, idd, 1.8, 0.2, 0.8e-9)


if __name__ == "__main__":
    unittest.main()
