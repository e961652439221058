import re
import unittest

from calibration import ROOT, simulate as run_bench

SHIFTS = ["shift_50k_pct", "shift_ref_pct", "shift_400k_pct", "shift_125k_pct", "shift_3k_pct"]


def simulate(case, unit="pct"):
    return run_bench("tests/res_calibration.toml", "res", unit, {"case": case})


class ResCalibration(unittest.TestCase):
    def check(self, case, shifts, delta=0.05):
        code, output, figures = simulate(case)
        self.assertEqual(code, 0, output)
        self.assertEqual(sorted(figures), sorted(SHIFTS + ["error_pct"]), output)
        for name, expected in zip(SHIFTS, shifts):
            self.assertEqual(len(figures[name]), 1, output)
            self.assertAlmostEqual(figures[name][0], expected, delta=delta, msg=name)

        # one error per string, in the order of SHIFTS
        errors = [abs(shift) for shift in shifts]
        self.assertEqual(len(figures["error_pct"]), len(SHIFTS), output)
        for place, (value, expected) in enumerate(zip(figures["error_pct"], errors)):
            self.assertAlmostEqual(value, expected, delta=delta, msg=f"error_pct of {SHIFTS[place]}")

        # the summary line folds the five errors into one value or a range
        line = re.search(r"^res tt: (.*)$", output, re.MULTILINE)
        self.assertIsNotNone(line, output)
        summary = re.search(r"\berror_pct=([^,\s]+)", line.group(1))
        self.assertIsNotNone(summary, output)
        bounds = [float(part) for part in summary.group(1).split("..")]
        self.assertAlmostEqual(bounds[0], min(errors), delta=delta)
        self.assertAlmostEqual(bounds[-1], max(errors), delta=delta)

    def check_tap(self, case, fraction):
        code, output, figures = simulate(case, "fraction")
        self.assertEqual(code, 0, output)
        self.assertEqual(list(figures), ["ref_tap_fraction"], output)
        self.assertEqual(len(figures["ref_tap_fraction"]), 1, output)
        self.assertAlmostEqual(figures["ref_tap_fraction"][0], fraction, delta=0.0005)

    # ngspice skips the broken line and still prints the other strings, so
    # only the voided run counts. its warnings name the shift_*_pct vectors
    # it could not compute, which the figure reader rejects, so the run is
    # read for the tap alone.
    def check_void(self, case):
        code, output, _ = simulate(case, "fraction")
        self.assertNotEqual(code, 0, output)
        self.assertNotIn("error_pct=", output)

    def test_three_percent_high(self):
        self.check("plus_3", [3.0] * 5)

    def test_three_percent_low(self):
        self.check("minus_3", [-3.0] * 5)

    # a swapped sense source would put each error in the other's place
    def test_unequal_errors(self):
        self.check("50k_up_400k_down", [1.0, 0.0, -2.0, 0.0, 0.0])
        self.check("400k_up_50k_down", [-2.0, 0.0, 1.0, 0.0, 0.0])

    def test_tap_fraction(self):
        self.check_tap("exact", 14 / 24)

    def test_tap_moved(self):
        self.check_tap("tap_moved", 15 / 24)

    # ngspice-45 drops the model's tc1 and tc2 on a resistor whose value
    # depends on node voltages, which the kit's xhigh_po body does. the
    # strings then read the kit's 25 C value, 0.49 % above the 27 C design
    # values, so this pins both the design values and that behaviour.
    def test_kit_strings(self):
        self.check("kit", [0.49] * 5)

    def test_garbled_schematic(self):
        self.check_void("garbled")

    def test_missing_schematic(self):
        self.assertFalse((ROOT / "tests/cases/res_missing.spice").exists())
        self.check_void("missing")


if __name__ == "__main__":
    unittest.main()
