import re
import unittest

from calibration import ROOT, row, simulate as run_bench

# k(T) of the bench at 27 C, 1 - 2.47e-3 * 2 + 2.7e-6 * 2 * 2
K_27 = 0.9950708


def simulate(case, unit):
    return run_bench("tests/bias_calibration.toml", "bias", unit, {"case": case})


def summary(output):
    line = re.search(r"^bias tt: (.*)$", output, re.MULTILINE)
    if line is None:
        raise AssertionError(f"no summary line for tt:\n{output}")
    return dict(re.findall(r"\b(\w+)=([^,\s]+)", line.group(1)))


class BiasCalibration(unittest.TestCase):
    def figures(self, case, unit, expected, delta):
        code, output, figures = simulate(case, unit)
        self.assertEqual(code, 0, output)
        for name, value in expected.items():
            self.assertEqual(len(figures.get(name, [])), 1, output)
            self.assertAlmostEqual(figures[name][0], value, delta=delta, msg=name)
        return figures

    def check_reference(self, case, expected, inside):
        limits = row("bias_iref_tc")
        self.assertEqual(limits["figure"], "bias.iref_tc_ua")

        # the stand-in's sink carries k(27) times the silicon current
        expected_figures = {"iref_tc_ua": expected, "iref_ua": expected * K_27}
        figures = self.figures(case, "ua", expected_figures, delta=1e-4 * expected)
        value = figures["iref_tc_ua"][0]
        band = f"{value} against {limits['min']} to {limits['max']}"
        self.assertEqual(limits["min"] <= value <= limits["max"], inside, band)

    def check_ib_rs(self, case, expected, passes):
        limits = row("ib_rs")
        self.assertEqual(limits["figure"], "bias.ib_rs_mv")
        figures = self.figures(case, "mv", {"ib_rs_mv": expected}, delta=0.01)
        self.assertEqual(figures["ib_rs_mv"][0] >= limits["min"], passes)

    def check_startup(self, case, expected, passes, delta=0.001):
        limits = row("bias_startup")
        self.assertEqual(limits["figure"], "bias.startup_error_pct")
        figures = self.figures(case, "pct", {"startup_error_pct": expected}, delta=delta)
        self.assertEqual(figures["startup_error_pct"][0] <= limits["max"], passes)
        return figures

    def check_void(self, case, unit):
        code, output, figures = simulate(case, unit)
        self.assertNotEqual(code, 0, output)
        self.assertEqual(figures, {}, output)
        self.assertEqual(summary(output), {}, output)

    # 2.06 uA times 1.101
    def test_reference_10_1_percent_high(self):
        self.check_reference("tc_plus_10_1", 2.26806, inside=False)

    # 2.06 uA times 1.099
    def test_reference_9_9_percent_high(self):
        self.check_reference("tc_plus_9_9", 2.26394, inside=True)

    # 2.06 uA times 0.901
    def test_reference_9_9_percent_low(self):
        self.check_reference("tc_minus_9_9", 1.85606, inside=True)

    # 2.06 uA times 0.899
    def test_reference_10_1_percent_low(self):
        self.check_reference("tc_minus_10_1", 1.85194, inside=False)

    # 2.98 uA times 50 kOhm
    def test_ib_rs_149(self):
        self.check_ib_rs("ib_149", 149.0, passes=False)

    # 3.02 uA times 50 kOhm
    def test_ib_rs_151(self):
        self.check_ib_rs("ib_151", 151.0, passes=True)

    # 3.725 uA times 40 kOhm, more current than the 151 mV case into a
    # smaller Rs, which a bench that assumed 50 kOhm would pass
    def test_ib_rs_reads_rs(self):
        self.check_ib_rs("ib_149_rs_40k", 149.0, passes=False)

    # -3.02 uA times 50 kOhm, a sinking Ib must not pass as a sourcing one
    def test_ib_sinks(self):
        self.check_ib_rs("ib_sink", -151.0, passes=False)

    # 100 (2.08266 - 2.06) / 2.06 uA
    def test_startup_1_1_percent_high(self):
        self.check_startup("startup_plus_1_1", 1.1, passes=False)

    # 100 (2.06 - 2.03734) / 2.06 uA
    def test_startup_1_1_percent_low(self):
        self.check_startup("startup_minus_1_1", 1.1, passes=False)

    # 100 (2.07854 - 2.06) / 2.06 uA
    def test_startup_0_9_percent_high(self):
        self.check_startup("startup_plus_0_9", 0.9, passes=True)

    # 100 (2.06 - 2.04146) / 2.06 uA
    def test_startup_0_9_percent_low(self):
        self.check_startup("startup_minus_0_9", 0.9, passes=True)

    # the figure is the greatest error over the last 50 us, 150 to 200 us:
    # a swing of 1.1 % with a 0.6 us period, read at steps of 20 ns, shows
    # at least 1.1 cos(pi / 30) = 1.094 %, whatever point the run ends on
    def test_window_swing_1_1_percent(self):
        self.check_startup("window_sine_1_1", 1.1, passes=False, delta=0.0061)

    def test_window_swing_0_9_percent(self):
        self.check_startup("window_sine_0_9", 0.9, passes=True, delta=0.0051)

    # 5 % from 148 to 149 us, before the window, and at the .op after
    def test_window_before(self):
        figures = self.check_startup("window_before", 0.0, passes=True)
        self.assertAlmostEqual(figures["startup_end_pct"][0], 0.0, delta=0.001)

    # 1.1 % low from 151 to 152 us, inside the window, and at the .op at
    # the end, which a reading of the last point alone would pass
    def test_window_inside(self):
        figures = self.check_startup("window_inside", 1.1, passes=False)
        self.assertAlmostEqual(figures["startup_end_pct"][0], 0.0, delta=0.001)

    # the greater of two errors, in either order
    def test_window_low_then_high(self):
        self.check_startup("window_low_then_high", 1.1, passes=False)

    def test_window_high_then_low(self):
        self.check_startup("window_high_then_low", 1.1, passes=False)

    # every leg its own current, the pfet legs sourcing and the nfet legs
    # sinking, each read positive
    def test_outputs(self):
        expected = {
            "iref_ua": 2.0,
            "iref_end_ua": 2.0,
            "iref_least_ua": 2.0,
            "iref_greatest_ua": 2.0,
            # 2 uA / 0.9950708
            "iref_tc_ua": 2.0099072,
            "ib_ua": 3.0,
            "i_sink_ua": 1.0,
            "i_conveyor_ua": 2.0,
            "i_casn_ua": 4.0,
            "i_source_ua": 5.0,
            "i_follow_ua": 6.0,
            "i_replica_ua": 7.0,
            "i_ibcopy_ua": 8.0,
            "i_casp_ua": 9.0,
            # 1 + 2 + 3 + 4 uA of the pfet legs, the nfet legs draw from their holds
            "idd_ua": 10.0,
        }
        code, output, figures = simulate("outputs", "ua")
        self.assertEqual(code, 0, output)
        self.assertEqual(sorted(figures), sorted(expected), output)
        for name, value in expected.items():
            self.assertEqual(len(figures[name]), 1, output)
            self.assertAlmostEqual(figures[name][0], value, delta=1e-5, msg=name)
        self.assertEqual(float(summary(output)["temp_c"]), 27.0)

    # ngspice rejects the mistyped source and prints nothing
    def test_garbled_schematic(self):
        self.check_void("garbled", "ua")

    # ngspice drops the broken Rs line and still prints the reference, so
    # only the voided run and the absent ib_rs_mv count
    def test_garbled_rs(self):
        self.check_void("garbled_rs", "mv")

    def test_missing_schematic(self):
        self.assertFalse((ROOT / "tests/cases/bias_standin_missing.spice").exists())
        self.check_void("missing", "ua")


if __name__ == "__main__":
    unittest.main()
