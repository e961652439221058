import math
import unittest

from calibration import ROOT, row
from test_quiescent import run_bench

# k(T) of the bench at 27 C, 1 - 2.47e-3 * 2 + 2.7e-6 * 2 * 2
K_27 = 0.9950708

# the integrator with Cdet at IN and gain A decays with Rf (Cf + Cdet /
# (A + 1)), Cf 1 pF, Cdet 10 pF and A 1e5, so 1.0001 us per Meg
US_PER_MEG = 1 + 10 / (1e5 + 1)


def simulate(case):
    return run_bench("tests/decay_calibration.toml", "decay", case)


def holds(limits, value):
    return limits.get("min", value) <= value <= limits.get("max", value)


class DecayCalibration(unittest.TestCase):
    def check(self, case, resistance, passes, passes_tc):
        code, output, _, figures = simulate(case)
        self.assertEqual(code, 0, output)
        for name in ("tau_us", "tau_tc_us", "temp_c", "k_t", "points"):
            self.assertEqual(len(figures.get(name, [])), 1, output)
        tau = resistance * US_PER_MEG
        self.assertAlmostEqual(figures["tau_us"][0], tau, delta=2e-4 * tau)
        self.assertAlmostEqual(figures["tau_tc_us"][0], tau * K_27, delta=2e-4 * tau)
        self.assertEqual(figures["temp_c"][0], 27.0)
        self.assertAlmostEqual(figures["k_t"][0], K_27, delta=1e-7)

        # 80 % to 20 % of an exponential is tau ln 4, on a grid of 250 ns; the
        # decay run is limited to 250 ns, or to a 120th of that window where
        # 250 ns leaves fewer than 100 time points in it
        self.assertAlmostEqual(figures["points"][0], tau * math.log(4) / 0.25, delta=1.01)
        window_ns = 1e3 * tau * math.log(4)
        limit = 250.0 if window_ns / 250 >= 100 else window_ns / 120
        self.assertAlmostEqual(figures["decay_limit_ns"][0], limit, delta=0.01 * limit)
        self.assertGreaterEqual(figures["fit_points"][0], 100)

        value, scaled = figures["tau_us"][0], figures["tau_tc_us"][0]
        for name in ("decay", "decay_mc"):
            limits = row(name)
            self.assertEqual(limits["figure"], "decay.tau_us")
            self.assertEqual(holds(limits, value), passes, f"{name}: {value} against {limits}")
        self.assertEqual(row("decay_mc").get("samples"), 40)
        limits = row("decay_tc")
        self.assertEqual(limits["figure"], "decay.tau_tc_us")
        self.assertEqual(holds(limits, scaled), passes_tc, f"decay_tc: {scaled} against {limits}")

    # 9.90099 us, scaled 9.85219 us
    def test_tau_9_9(self):
        self.check("tau_9_9", 9.9, passes=False, passes_tc=False)

    # 10.00100 us, scaled 9.95170 us
    def test_tau_10_0(self):
        self.check("tau_10_0", 10.0, passes=True, passes_tc=False)

    # 10.10101 us, scaled 10.05122 us
    def test_tau_10_1(self):
        self.check("tau_10_1", 10.1, passes=True, passes_tc=True)

    # 39.90399 us, scaled 39.70730 us
    def test_tau_39_9(self):
        self.check("tau_39_9", 39.9, passes=True, passes_tc=True)

    # 40.10401 us, scaled 39.90633 us
    def test_tau_40_1(self):
        self.check("tau_40_1", 40.1, passes=False, passes_tc=True)

    # 40.30403 us, scaled 40.10536 us
    def test_tau_40_3(self):
        self.check("tau_40_3", 40.3, passes=False, passes_tc=False)

    # 20.00200 us on a step that rises for a positive charge
    def test_rising_step(self):
        self.check("rising_20", 20.0, passes=True, passes_tc=True)

    def check_void(self, case, reason):
        code, output, spice, figures = simulate(case)
        self.assertNotEqual(code, 0, output)
        self.assertNotIn("tau_us", figures, output)
        self.assertNotIn("tau_us=", output)
        self.assertIn(reason, output + spice)

    # ngspice rejects the amplifier with one controlling node
    def test_garbled_netlist(self):
        self.check_void("garbled", "ngspice failed in powerup.sp")

    def test_missing_netlist(self):
        self.assertFalse((ROOT / "tests/cases/decay_standin_missing.spice").exists())
        self.check_void("missing", "no file tests/cases/decay_standin_missing.spice")


if __name__ == "__main__":
    unittest.main()
