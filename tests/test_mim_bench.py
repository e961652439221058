import unittest

from calibration import ROOT, simulate as run_bench

CAPACITANCES = ["cap_pf", "double_cap_pf"]


def simulate(single, double):
    return run_bench("tests/mim_calibration.toml", "mim", "pf",
                     {"single": single, "double": double})


class MimCalibration(unittest.TestCase):
    def check(self, single, double, expected):
        code, output, figures = simulate(single, double)
        self.assertEqual(code, 0, output)
        self.assertEqual(sorted(figures), CAPACITANCES, output)
        for name, value in zip(CAPACITANCES, expected):
            self.assertEqual(len(figures[name]), 1, output)
            self.assertAlmostEqual(figures[name][0], value, delta=0.005)

    # ngspice skips the broken line and still prints, so only the voided run counts
    def check_void(self, single, double):
        code, output, _ = simulate(single, double)
        self.assertNotEqual(code, 0, output)
        self.assertNotIn("cap_pf=", output)

    def test_one_and_two_picofarads(self):
        self.check("1p", "2p", (1.0, 2.0))

    # a swapped sense source would print the other array's value
    def test_arrays_swapped(self):
        self.check("2p", "1p", (2.0, 1.0))

    def test_plate_to_ground_not_counted(self):
        self.check("1p_grounded", "2p", (1.0, 2.0))
        self.check("1p", "2p_grounded", (1.0, 2.0))

    def test_garbled_schematic(self):
        self.check_void("garbled", "2p")

    def test_missing_schematic(self):
        self.assertFalse((ROOT / "tests/cases/mim_missing.spice").exists())
        self.check_void("missing", "2p")


if __name__ == "__main__":
    unittest.main()
