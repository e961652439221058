import re
import unittest

from calibration import ROOT, simulate as run_bench


def simulate(nfet_error, pfet_error):
    return run_bench("tests/mirror_calibration.toml", "mirror", "pct",
                     {"nfet_error": nfet_error, "pfet_error": pfet_error})


class MirrorCalibration(unittest.TestCase):
    def check(self, nfet_error, pfet_error, shifts, errors):
        code, output, figures = simulate(nfet_error, pfet_error)
        self.assertEqual(code, 0, output)
        self.assertEqual(sorted(figures), ["chain_shift_pct", "ratio_error_pct", "ratio_shift_n_pct", "ratio_shift_p_pct"], output)
        chain = 100 * ((1 + shifts[0] / 100) * (1 + shifts[1] / 100) - 1)
        self.assertEqual(len(figures["chain_shift_pct"]), 1)
        self.assertAlmostEqual(figures["chain_shift_pct"][0], chain, delta=0.05)
        self.assertEqual(len(figures["ratio_shift_n_pct"]), 1)
        self.assertEqual(len(figures["ratio_shift_p_pct"]), 1)
        self.assertAlmostEqual(figures["ratio_shift_n_pct"][0], shifts[0], delta=0.05)
        self.assertAlmostEqual(figures["ratio_shift_p_pct"][0], shifts[1], delta=0.05)
        self.assertEqual(len(figures["ratio_error_pct"]), 2)
        for value, expected in zip(figures["ratio_error_pct"], errors):
            self.assertAlmostEqual(value, expected, delta=0.05)

        # the summary line folds the two errors into one value or a range
        line = re.search(r"^mirror tt: (.*)$", output, re.MULTILINE)
        self.assertIsNotNone(line, output)
        summary = re.search(r"\bratio_error_pct=([^,\s]+)", line.group(1))
        self.assertIsNotNone(summary, output)
        bounds = [float(part) for part in summary.group(1).split("..")]
        self.assertAlmostEqual(bounds[0], min(errors), delta=0.05)
        self.assertAlmostEqual(bounds[-1], max(errors), delta=0.05)

    def check_void(self, nfet_error, pfet_error):
        code, output, figures = simulate(nfet_error, pfet_error)
        self.assertNotEqual(code, 0, output)
        self.assertEqual(figures, {})
        self.assertNotIn("ratio_error_pct", output)

    def test_high_nfet_low_pfet(self):
        self.check("plus_two", "minus_two", (2.0, -2.0), (2.0, 2.0))

    def test_low_nfet_high_pfet(self):
        self.check("minus_two", "plus_two", (-2.0, 2.0), (2.0, 2.0))

    def test_one_percent(self):
        self.check("plus_one", "plus_one", (1.0, 1.0), (1.0, 1.0))

    def test_unequal_errors(self):
        self.check("plus_one", "minus_two", (1.0, -2.0), (1.0, 2.0))
        self.check("minus_two", "plus_one", (-2.0, 1.0), (2.0, 1.0))

    def test_garbled_schematic(self):
        self.check_void("garbled", "plus_two")

    def test_missing_schematic(self):
        self.assertFalse((ROOT / "tests/cases/mirror_p_missing.spice").exists())
        self.check_void("plus_two", "missing")


if __name__ == "__main__":
    unittest.main()
