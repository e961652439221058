import math
import re
import unittest

from calibration import ROOT, simulate as run_bench

# (kT/q) ln 8 by hand, 25.8649 mV times 2.07944 at 27 C and 34.3099 mV
# times 2.07944 at 125 C
DELTA_VBE_27_MV = 53.785
DELTA_VBE_125_MV = 71.345

# (kT/q) ln(1 uA / 1e-18 A) at 27 C by hand, 25.8649 mV times 27.6310
VBE_27_MV = 714.674


def simulate(case, unit="ratio", extra=()):
    return run_bench("tests/pnp_calibration.toml", "pnp", unit, {"case": case}, extra)


def summary(output, run):
    line = re.search(rf"^pnp {re.escape(run)}: (.*)$", output, re.MULTILINE)
    if line is None:
        raise AssertionError(f"no summary line for {run}:\n{output}")
    figures = {}
    for name, value in re.findall(r"\b(\w+)=([^,\s]+)", line.group(1)):
        figures[name] = [float(part) for part in value.split("..")]
    return figures


class PnpCalibration(unittest.TestCase):
    def check(self, case, ratio):
        code, output, figures = simulate(case)
        self.assertEqual(code, 0, output)
        self.assertEqual(list(figures), ["dvbe_ratio"], output)

        # one ratio per current, 1 uA then 0.25 uA
        self.assertEqual(len(figures["dvbe_ratio"]), 2, output)
        for value in figures["dvbe_ratio"]:
            self.assertAlmostEqual(value, ratio, delta=0.003)
        return figures["dvbe_ratio"]

    # ngspice skips the broken line and still prints, so only the voided run counts
    def check_void(self, case):
        code, output, figures = simulate(case)
        self.assertNotEqual(code, 0, output)
        self.assertEqual(figures, {})
        self.assertNotIn("dvbe_ratio=", output)

    def test_area_three_percent_high(self):
        ratios = self.check("plus_3", math.log(8.24) / math.log(8))
        self.assertGreater(min(ratios), 1.0)

    def test_area_three_percent_low(self):
        ratios = self.check("minus_3", math.log(8 / 1.03) / math.log(8))
        self.assertLess(max(ratios), 1.0)

    def test_exact_area(self):
        self.check("exact", 1.0)

    # a swapped sense flips the sign, which the locked row then rejects
    def test_emitters_swapped(self):
        self.check("swapped", -1.0)

    def test_delta_vbe_by_hand(self):
        code, output, figures = simulate("exact", "mv")
        self.assertEqual(code, 0, output)
        self.assertEqual(sorted(figures), ["dvbe_mv", "vbe_mv", "vbe_unit_mv"], output)
        self.assertEqual(len(figures["dvbe_mv"]), 2, output)
        for value in figures["dvbe_mv"]:
            self.assertAlmostEqual(value, DELTA_VBE_27_MV, delta=0.005)
        self.assertEqual(len(figures["vbe_mv"]), 1, output)
        self.assertAlmostEqual(figures["vbe_mv"][0], VBE_27_MV, delta=0.005)
        self.assertEqual(len(figures["vbe_unit_mv"]), 1, output)
        self.assertAlmostEqual(figures["vbe_unit_mv"][0], VBE_27_MV, delta=0.005)
        self.assertEqual(summary(output, "tt")["temp_c"], [27.0])

    # at 27 C a deck that ignored the corner would still pass, so this runs
    # at 125 C. that run's log lies outside the tt folder that the helper
    # reads, and its rounded summary line is checked instead.
    def test_ratio_follows_temperature(self):
        code, output, _ = simulate("exact", extra=["--at", "temp=125"])
        self.assertEqual(code, 0, output)
        figures = summary(output, "tt temp=125.0")
        self.assertEqual(figures["temp_c"], [125.0])
        for value in figures["dvbe_mv"]:
            self.assertAlmostEqual(value, DELTA_VBE_125_MV, delta=0.005)
        for value in figures["dvbe_ratio"]:
            self.assertAlmostEqual(value, 1.0, delta=0.003)

    # a series resistor on one side moves the 1 uA figure four times as far
    # as the 0.25 uA one, so the two currents cannot be read from one pair
    def test_currents_in_order(self):
        code, output, figures = simulate("rs_e1")
        self.assertEqual(code, 0, output)
        self.assertEqual(len(figures["dvbe_ratio"]), 2, output)
        self.assertAlmostEqual(figures["dvbe_ratio"][0], 1.1, delta=0.003)
        self.assertAlmostEqual(figures["dvbe_ratio"][1], 1.025, delta=0.003)

        code, output, figures = simulate("rs_e2")
        self.assertEqual(code, 0, output)
        self.assertEqual(len(figures["dvbe_ratio"]), 2, output)
        self.assertAlmostEqual(figures["dvbe_ratio"][0], 0.9, delta=0.003)
        self.assertAlmostEqual(figures["dvbe_ratio"][1], 0.975, delta=0.003)

    def test_garbled_schematic(self):
        self.check_void("garbled")

    def test_missing_schematic(self):
        self.assertFalse((ROOT / "tests/cases/pnp_missing.spice").exists())
        self.check_void("missing")


if __name__ == "__main__":
    unittest.main()
