import math
import unittest

from calibration import ROOT, row
from test_quiescent import run_bench

CHARGES = [10 * n for n in range(1, 11)]

# the integrator's step for 1 fC, 1 fC / (Cf + Cdet / (A + 1)) with Cf
# 1 pF, Cdet 10 pF and A 1e5, in V
UNIT = 1e-15 / (1e-12 + 10e-12 / (1e5 + 1))


def simulate(case):
    return run_bench("tests/linearity_calibration.toml", "linearity", case)


def inl(steps):
    """Largest deviation from the best line through zero, over that line at 100 fC, and its charge."""
    gain = sum(q * s for q, s in zip(CHARGES, steps)) / sum(q * q for q in CHARGES)
    deviations = [abs(s - gain * q) for q, s in zip(CHARGES, steps)]
    largest = max(range(len(CHARGES)), key=deviations.__getitem__)
    return 100 * deviations[largest] / (gain * 100), CHARGES[largest]


# OUT = 1.05 + u + a u^2 + 3 u^3 with u falling for a positive charge, so
# the positive steps are v - a v^2 + 3 v^3 and the negative v + a v^2 + 3 v^3
def cubic(square):
    steps = [UNIT * charge for charge in CHARGES]
    positive = inl([v - square * v * v + 3 * v ** 3 for v in steps])
    negative = inl([v + square * v * v + 3 * v ** 3 for v in steps])
    return positive, negative


class LinearityCalibration(unittest.TestCase):
    def figures(self, case):
        code, output, _, figures = simulate(case)
        self.assertEqual(code, 0, output)
        for name in ("inl_pos_pct", "inl_neg_pct", "x_excursion_mv"):
            self.assertEqual(len(figures.get(name, [])), 1, output)
        return {name: values[0] for name, values in figures.items()}

    def check_row(self, name, figure, value, passes):
        limits = row(name)
        self.assertEqual(limits["figure"], figure)
        self.assertEqual(value <= limits["max"], passes, f"{name}: {value} against {limits['max']}")

    def check_inl(self, figures, positive, negative, passes):
        self.assertAlmostEqual(figures["inl_pos_pct"], positive, delta=1e-3)
        self.assertAlmostEqual(figures["inl_neg_pct"], negative, delta=1e-3)
        self.check_row("inl_pos", "linearity.inl_pos_pct", figures["inl_pos_pct"], passes[0])
        self.check_row("inl_neg", "linearity.inl_neg_pct", figures["inl_neg_pct"], passes[1])

    # a = -0.05: 1.10674 % and 0.90437 %, each at 100 fC; X moves by
    # 5 mV u / 0.1 V for a rising u and half that for a falling one, so
    # most in the last run, -100 fC: 5 mV / 1.0001
    def test_positive_over(self):
        (positive, at_positive), (negative, at_negative) = cubic(-0.05)
        self.assertEqual((round(positive, 5), round(negative, 5)), (1.10674, 0.90437))
        self.assertEqual((at_positive, at_negative), (100, 100))
        figures = self.figures("cubic_pos_1_1")
        self.check_inl(figures, positive, negative, passes=(False, True))
        self.assertAlmostEqual(figures["x_excursion_mv"], 5 * 100 * UNIT / 0.1, delta=1e-3)

    # a = 0.05: 0.90437 % and 1.10674 %; X moves by 5 mV (u / 10 mV)^2
    # exp(1 - (u / 10 mV)^2) through 100 ns, halved for a rising u, so most
    # in the first run, +10 fC, where it settles for 983 ns after the
    # charge: 5 mV (1 - exp(-9.83)) = 4.99973 mV. a step of 100 fC passes
    # 10 mV in under 2 ns, which moves X by about 0.07 mV
    def test_negative_over(self):
        (positive, _), (negative, _) = cubic(0.05)
        self.assertAlmostEqual(positive, 0.90437, delta=1e-5)
        self.assertAlmostEqual(negative, 1.10674, delta=1e-5)
        figures = self.figures("cubic_neg_1_1")
        self.check_inl(figures, positive, negative, passes=(True, False))
        self.assertAlmostEqual(figures["x_excursion_mv"], 5 * (1 - math.exp(-9.83)), delta=1e-3)

    # 1.3 mV on every step tilts the best line by 1.3 mV x 550 / 38500 fC,
    # so the deviation is 1.3 mV (1 - 10 / 70) at 10 fC, 1.0941 % of the
    # line's 101.86 mV, and 0.547 % at 100 fC
    def test_largest_at_10_fc(self):
        hand, charge = inl([UNIT * q + 1.3e-3 * math.tanh(UNIT * q / 1e-3) for q in CHARGES])
        self.assertEqual((round(hand, 4), charge), (1.0941, 10))
        figures = self.figures("offset_1_1")
        self.check_inl(figures, hand, hand, passes=(False, False))
        self.assertEqual(figures["x_excursion_mv"], 0.0)

    # pole 130 ns behind a 20 us integrator: peak of 0.96748 mV/fC at 0.675 us
    def test_peak_before_0_8_us(self):
        figures = self.figures("peak_0_68us")
        for polarity in ("pos", "neg"):
            self.assertAlmostEqual(figures[f"gain_{polarity}_mv_fc"], 0.96748, delta=5e-4)
            self.assertLess(figures[f"inl_{polarity}_pct"], 1e-3)

    def check_void(self, case, reason):
        code, output, spice, figures = simulate(case)
        self.assertNotEqual(code, 0, output)
        self.assertNotIn("inl_pos_pct", figures, output)
        self.assertNotIn("inl_pos_pct=", output)
        self.assertIn(reason, output + spice)

    # pole 190 ns: peak at 0.909 us
    def test_peak_after_0_8_us(self):
        self.check_void("peak_0_91us", "had not reached its peak by 0.8 us")

    # an output that rises for a charge into IN would be read as steps of
    # nearly zero, so the run is voided
    def test_rising_output(self):
        self.check_void("rising", "moved the wrong way")

    # ngspice rejects the amplifier with one controlling node
    def test_garbled_netlist(self):
        self.check_void("garbled", "ngspice failed in powerup.sp")

    def test_missing_netlist(self):
        self.assertFalse((ROOT / "tests/cases/linearity_standin_missing.spice").exists())
        self.check_void("missing", "no file tests/cases/linearity_standin_missing.spice")


if __name__ == "__main__":
    unittest.main()
