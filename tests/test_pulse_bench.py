import math
import unittest

from calibration import ROOT, row
from test_quiescent import run_bench

AMPLIFIER = 1e5
DETECTOR = 10e-12
FEEDBACK = 20e6

# the bench's 1 fC, 0.1 uA with edges of 1 ns, as four current ramps
RAMPS = ((10e-9, 1), (11e-9, -1), (20e-9, -1), (21e-9, 1))
SLOPE = 1e-7 / 1e-9


def simulate(case):
    return run_bench("tests/pulse_calibration.toml", "pulse", case)


# hand values of the stand-ins. with Cdet at IN and gain A the integrator
# is K / (1 + s tau_d), K = Rf / (1 + 1/A) and tau_d = Rf (Cf + Cdet /
# (A + 1)), and the pole tau_p follows it. split into K (tau_d / (1 + s
# tau_d) - tau_p / (1 + s tau_p)) / (tau_d - tau_p), each current ramp
# gives t - tau (1 - exp(-t / tau)) through 1 / (1 + s tau)
def step(time, capacitor, pole):
    decay = FEEDBACK * (capacitor + DETECTOR / (AMPLIFIER + 1))
    total = 0.0
    for start, sign in RAMPS:
        t = time - start
        if t > 0:
            for tau, share in ((decay, decay), (pole, -pole)):
                total += sign * share / (decay - pole) * (t - tau * (1 - math.exp(-t / tau)))
    return SLOPE * FEEDBACK / (1 + 1 / AMPLIFIER) * total


def peak_and_rise(capacitor, pole):
    """Peak of the step in mV for 1 fC and its 10-90 % rise in ns."""
    wave = [step(n * 1e-9, capacitor, pole) for n in range(2000)]
    low = max(range(len(wave)), key=wave.__getitem__) * 1e-9 - 1e-9
    high = low + 2e-9
    for _ in range(80):
        one, two = (2 * low + high) / 3, (low + 2 * high) / 3
        if step(one, capacitor, pole) < step(two, capacitor, pole):
            low = one
        else:
            high = two
    peak = step(low, capacitor, pole)

    def crossing(level):
        early, late = 10e-9, low
        for _ in range(80):
            middle = (early + late) / 2
            if step(middle, capacitor, pole) < level:
                early = middle
            else:
                late = middle
        return early

    return 1e3 * peak, 1e9 * (crossing(0.9 * peak) - crossing(0.1 * peak))


# each bump of a stand-in adds to the step after the pole has settled, so
# the bench's settled step is the integrator's and the excursion is the
# bump, over the step at the bump's start plus the bump
def overshoot(bump_mv, start):
    return 100 * bump_mv / (1e3 * step(start, 1e-12, 20e-9) + bump_mv)


class PulseCalibration(unittest.TestCase):
    def figures(self, case):
        code, output, _, figures = simulate(case)
        self.assertEqual(code, 0, output)
        for name in ("gain_mv_fc", "rise_ns", "overshoot_pct"):
            self.assertEqual(len(figures.get(name, [])), 1, output)
        return {name: values[0] for name, values in figures.items()}

    def check_row(self, name, figure, value, passes):
        limits = row(name)
        self.assertEqual(limits["figure"], figure)
        held = limits.get("min", value) <= value <= limits.get("max", value)
        self.assertEqual(held, passes, f"{name}: {value} against {limits.get('min')} to {limits.get('max')}")

    # the bench reads 1e-4 to 1.5e-4 mV/fC high, from its step limit of 10 ns
    def check_gain(self, case, capacitor, expected, passes):
        gain, _ = peak_and_rise(capacitor, 20e-9)
        self.assertAlmostEqual(gain, expected, delta=1e-4)
        figures = self.figures(case)
        self.assertAlmostEqual(figures["gain_mv_fc"], gain, delta=5e-4)
        self.check_row("gain", "pulse.gain_mv_fc", figures["gain_mv_fc"], passes)

    # 10 ns points under a 100 ns rise put the bench 0.16 to 0.3 ns low
    def check_rise(self, case, pole, expected, passes):
        gain, rise = peak_and_rise(1e-12, pole)
        self.assertAlmostEqual(rise, expected, delta=0.001)
        figures = self.figures(case)
        self.assertAlmostEqual(figures["rise_ns"], rise, delta=0.4)
        self.assertAlmostEqual(figures["gain_mv_fc"], gain, delta=5e-4)
        self.check_row("rise", "pulse.rise_ns", figures["rise_ns"], passes)

        # a step that does not ring stays below its settled exponential
        self.assertGreaterEqual(figures["overshoot_pct"], 0.0)
        self.assertLess(figures["overshoot_pct"], 1e-4)

    def check_overshoot(self, case, expected, passes):
        figures = self.figures(case)
        self.assertAlmostEqual(figures["overshoot_pct"], expected, delta=0.005)
        self.check_row("overshoot", "pulse.overshoot_pct", figures["overshoot_pct"], passes)

    def check_void(self, case, reason):
        code, output, spice, figures = simulate(case)
        self.assertNotEqual(code, 0, output)
        self.assertNotIn("gain_mv_fc", figures, output)
        self.assertNotIn("gain_mv_fc=", output)
        self.assertIn(reason, output + spice)

    # Cf 1.1 pF: 0.90322 mV/fC
    def test_gain_0_903(self):
        self.check_gain("gain_0_903", 1.1e-12, 0.90322, passes=True)

    # Cf 1.11 pF: 0.89512 mV/fC
    def test_gain_0_895(self):
        self.check_gain("gain_0_895", 1.11e-12, 0.89512, passes=False)

    # Cf 0.905 pF: 1.09654 mV/fC
    def test_gain_1_097(self):
        self.check_gain("gain_1_097", 0.905e-12, 1.09654, passes=True)

    # Cf 0.9 pF: 1.10259 mV/fC
    def test_gain_1_103(self):
        self.check_gain("gain_1_103", 0.9e-12, 1.10259, passes=False)

    # pole 47 ns: 99.018 ns, peak 0.98573 mV at 301 ns
    def test_rise_99_falling(self):
        self.check_rise("rise_99_falling", 47e-9, 99.018, passes=True)

    def test_rise_99_rising(self):
        self.check_rise("rise_99_rising", 47e-9, 99.018, passes=True)

    # pole 48 ns: 101.054 ns
    def test_rise_101_falling(self):
        self.check_rise("rise_101_falling", 48e-9, 101.054, passes=False)

    def test_rise_101_rising(self):
        self.check_rise("rise_101_rising", 48e-9, 101.054, passes=False)

    # 100 x 0.109 / (0.99114 + 0.109) at 210 ns
    def test_overshoot_9_9(self):
        self.assertAlmostEqual(overshoot(0.109, 210e-9), 9.9078, delta=1e-4)
        self.check_overshoot("overshoot_9_9", overshoot(0.109, 210e-9), passes=True)

    # 100 x 0.111 / (0.99114 + 0.111) at 210 ns
    def test_overshoot_10_1(self):
        self.assertAlmostEqual(overshoot(0.111, 210e-9), 10.0713, delta=1e-4)
        self.check_overshoot("overshoot_10_1", overshoot(0.111, 210e-9), passes=False)

    # 0.111 mV at 210 ns, then 0.06 mV at 510 ns, whose 5.4 % would pass
    def test_overshoot_largest_first(self):
        self.check_overshoot("overshoot_largest_first", overshoot(0.111, 210e-9), passes=False)

    # 0.06 mV at 210 ns, whose 5.5 % would pass, then 0.111 mV at 510 ns:
    # 100 x 0.111 / (0.97645 + 0.111)
    def test_overshoot_largest_later(self):
        self.assertAlmostEqual(overshoot(0.111, 510e-9), 10.2074, delta=1e-4)
        self.check_overshoot("overshoot_largest_later", overshoot(0.111, 510e-9), passes=False)

    # pole 190 ns: peak at 0.909 us, 0.95622 mV/fC
    def test_peak_before_1_us(self):
        figures = self.figures("peak_0_91us")
        self.assertAlmostEqual(figures["gain_mv_fc"], peak_and_rise(1e-12, 190e-9)[0], delta=5e-4)

    # pole 240 ns: peak at 1.090 us
    def test_peak_after_1_us(self):
        self.check_void("peak_1_09us", "had not reached its peak by 1 us")

    # ngspice rejects the amplifier with one controlling node
    def test_garbled_netlist(self):
        self.check_void("garbled", "ngspice failed in powerup.sp")

    def test_missing_netlist(self):
        self.assertFalse((ROOT / "tests/cases/pulse_standin_missing.spice").exists())
        self.check_void("missing", "no file tests/cases/pulse_standin_missing.spice")


if __name__ == "__main__":
    unittest.main()
