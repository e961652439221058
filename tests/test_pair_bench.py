import re
import unittest

from calibration import ROOT, simulate as run_bench

OFFSETS = ["offset_bias_mv", "offset_mv"]


def simulate(conveyor_offset, bias_offset, samples=0):
    return run_bench("tests/pair_calibration.toml", "pair", "mv",
                     {"conveyor_offset": conveyor_offset, "bias_offset": bias_offset},
                     ["--samples", str(samples)])


class PairCalibration(unittest.TestCase):
    # a loop of the right sign reads short of the offset by 1/(1 + gain), about 0.05 % on these cells
    def check(self, conveyor_offset, bias_offset, expected, delta):
        code, output, figures = simulate(conveyor_offset, bias_offset)
        self.assertEqual(code, 0, output)
        self.assertEqual(sorted(name for name in figures if name in OFFSETS), OFFSETS, output)
        for name, value in zip(["offset_mv", "offset_bias_mv"], expected):
            self.assertEqual(len(figures[name]), 1, output)
            self.assertAlmostEqual(figures[name][0], value, delta=delta)
            self.assertLess(abs(figures[name][0]), abs(value))
        return figures["offset_mv"][0], figures["offset_bias_mv"][0]

    def check_void(self, conveyor_offset, bias_offset):
        code, output, figures = simulate(conveyor_offset, bias_offset)
        self.assertNotEqual(code, 0, output)
        self.assertEqual(figures, {})
        self.assertNotIn("offset_mv", output)
        self.assertNotIn("offset_bias_mv", output)

    def test_high_conveyor_low_bias(self):
        self.check("plus_3", "minus_3", (3.0, -3.0), 0.1)

    def test_low_conveyor_high_bias(self):
        self.check("minus_3", "plus_3", (-3.0, 3.0), 0.1)

    def test_limit_figures(self):
        conveyor, bias = self.check("plus_4_9", "plus_5_1", (4.9, 5.1), 0.01)
        self.assertLess(conveyor, 5)
        self.assertGreater(bias, 5)

        conveyor, bias = self.check("plus_5_1", "plus_4_9", (5.1, 4.9), 0.01)
        self.assertGreater(conveyor, 5)
        self.assertLess(bias, 5)

        conveyor, bias = self.check("minus_5_1", "minus_5_1", (-5.1, -5.1), 0.01)
        self.assertLess(conveyor, -5)
        self.assertLess(bias, -5)

    # a negative offset past the bar is refused for meeting the lone max by its sign, which counts as a miss
    def row_verdicts(self, prefix):
        for conveyor_offset, bias_offset, conveyor_met, bias_met in [
            ("plus_4_9", "plus_5_1", True, False),
            ("plus_5_1", "plus_4_9", False, True),
            ("minus_5_1", "minus_5_1", False, False),
        ]:
            code, output, _ = simulate(prefix + conveyor_offset, prefix + bias_offset, samples=3)
            for row, met in [("pair_offset_mc", conveyor_met), ("pair_offset_bias_mc", bias_met)]:
                line = re.search(rf"^row {row}, (.*)$", output, re.MULTILINE)
                self.assertIsNotNone(line, output)
                self.assertNotIn("gave the same", line.group(1))
                self.assertEqual(line.group(1).startswith("met"), met, line.group(1))
            self.assertNotEqual(code, 0, output)

    @unittest.expectedFailure  # signoff leaves a 3sigma row not measured when every sample of an ideal pair gives the same
    def test_row_verdicts(self):
        self.row_verdicts("")

    # a seeded spread of 10 uV lets the statistic form, far inside the 0.1 mV to the bar
    def test_row_verdicts_with_spread(self):
        self.row_verdicts("spread_")

    def test_garbled_schematic(self):
        self.check_void("garbled", "plus_3")

    def test_missing_schematic(self):
        self.assertFalse((ROOT / "tests/cases/pair_bias_missing.spice").exists())
        self.check_void("plus_3", "missing")


if __name__ == "__main__":
    unittest.main()
