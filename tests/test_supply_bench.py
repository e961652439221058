import re
import unittest

from calibration import ROOT, row, simulate as run_bench

# k(T) of the bench at 27 C, 1 - 2.47e-3 * 2 + 2.7e-6 * 2 * 2
K_27 = 0.9950708


def simulate(case, unit):
    return run_bench("tests/supply_calibration.toml", "supply", unit, {"case": case})


def holds(limits, value):
    return limits.get("min", value) <= value <= limits.get("max", value)


def summary(output):
    line = re.search(r"^supply tt: (.*)$", output, re.MULTILINE)
    if line is None:
        raise AssertionError(f"no summary line for tt:\n{output}")
    return dict(re.findall(r"\b(\w+)=([^,\s]+)", line.group(1)))


class SupplyCalibration(unittest.TestCase):
    def figures(self, case, unit, expected, delta):
        code, output, figures = simulate(case, unit)
        self.assertEqual(code, 0, output)
        for name, value in expected.items():
            self.assertEqual(len(figures.get(name, [])), 1, output)
            self.assertAlmostEqual(figures[name][0], value, delta=delta, msg=name)
        return figures

    def check_row(self, name, figure, value, passes):
        limits = row(name)
        self.assertEqual(limits["figure"], figure)
        band = f"{value} against {limits.get('min')} to {limits.get('max')}"
        self.assertEqual(holds(limits, value), passes, f"{name}: {band}")

    def check_idd(self, case, expected, passes):
        # the stand-in's sink carries k(27) times the silicon current
        silicon = {"idd_tc_ua": expected, "idd_ua": expected * K_27}
        figures = self.figures(case, "ua", silicon, delta=1e-5 * expected)
        self.check_row("idd_tc", "supply.idd_tc_ua", figures["idd_tc_ua"][0], passes)
        self.check_row("idd", "supply.idd_ua", figures["idd_ua"][0], passes)

    def check_baseline(self, case, expected, passes):
        figures = self.figures(case, "v", {"baseline_v": expected}, delta=1e-6)
        self.check_row("baseline", "supply.baseline_v", figures["baseline_v"][0], passes)

    def check_startup(self, case, expected, passes):
        figures = self.figures(case, "pct", {"idd_ramp_pct": expected}, delta=0.001)
        value = figures["idd_ramp_pct"][0]
        self.check_row("csa_startup", "supply.idd_ramp_pct", value, passes)
        self.assertEqual(row("csa_startup_mc").get("samples"), 40)
        self.check_row("csa_startup_mc", "supply.idd_ramp_pct", value, passes)

    def check_startup_baseline(self, case, expected, passes):
        figures = self.figures(case, "mv", {"baseline_ramp_mv": expected}, delta=0.001)
        value = figures["baseline_ramp_mv"][0]
        self.check_row("csa_startup_baseline", "supply.baseline_ramp_mv", value, passes)

    # ngspice goes on after an error and still logs the figures, so the
    # exit code, the empty summary and the reason in it are what count
    def check_void(self, case, reason):
        code, output, figures = simulate(case, "ua")
        self.assertNotEqual(code, 0, output)
        self.assertEqual(summary(output), {}, output)
        self.assertIn(reason, output)

    # 149 uA times 0.9950708 = 148.26555 uA
    def test_idd_tc_149(self):
        self.check_idd("idd_tc_149", 149.0, passes=True)

    # 151 uA times 0.9950708 = 150.25569 uA
    def test_idd_tc_151(self):
        self.check_idd("idd_tc_151", 151.0, passes=False)

    # a supply current that holds through the power-up, 148.2655492 uA at
    # both ends, must read no ramp error
    def test_ramp_reads_op_in_full(self):
        self.figures("idd_tc_149", "pct", {"idd_ramp_pct": 0.0}, delta=1e-6)

    # OUT held at 0.99 V
    def test_baseline_0_99(self):
        self.check_baseline("baseline_0_99", 0.99, passes=False)

    # OUT held at 1.01 V
    def test_baseline_1_01(self):
        self.check_baseline("baseline_1_01", 1.01, passes=True)

    # OUT held at 1.09 V
    def test_baseline_1_09(self):
        self.check_baseline("baseline_1_09", 1.09, passes=True)

    # OUT held at 1.11 V
    def test_baseline_1_11(self):
        self.check_baseline("baseline_1_11", 1.11, passes=False)

    # the ramp stand-ins draw 100 uA after the slow ramp and move by the
    # set share only after the fast one
    def test_startup_reads_quiet_point(self):
        self.figures("startup_plus_1_1", "ua", {"idd_ua": 100.0, "idd_end_ua": 101.1}, delta=1e-4)
        self.figures("baseline_ramp_minus_5_1", "v", {"baseline_v": 1.05, "baseline_end_v": 1.0449}, delta=1e-6)

    # 100 (100.9 - 100) / 100 uA
    def test_startup_0_9_percent_high(self):
        self.check_startup("startup_plus_0_9", 0.9, passes=True)

    # 100 (101.1 - 100) / 100 uA
    def test_startup_1_1_percent_high(self):
        self.check_startup("startup_plus_1_1", 1.1, passes=False)

    # 100 (100 - 99.1) / 100 uA
    def test_startup_0_9_percent_low(self):
        self.check_startup("startup_minus_0_9", 0.9, passes=True)

    # 100 (100 - 98.9) / 100 uA
    def test_startup_1_1_percent_low(self):
        self.check_startup("startup_minus_1_1", 1.1, passes=False)

    # 1000 (1.0549 - 1.05) V
    def test_baseline_ramp_4_9_high(self):
        self.check_startup_baseline("baseline_ramp_plus_4_9", 4.9, passes=True)

    # 1000 (1.0551 - 1.05) V
    def test_baseline_ramp_5_1_high(self):
        self.check_startup_baseline("baseline_ramp_plus_5_1", 5.1, passes=False)

    # 1000 (1.05 - 1.0451) V
    def test_baseline_ramp_4_9_low(self):
        self.check_startup_baseline("baseline_ramp_minus_4_9", 4.9, passes=True)

    # 1000 (1.05 - 1.0449) V
    def test_baseline_ramp_5_1_low(self):
        self.check_startup_baseline("baseline_ramp_minus_5_1", 5.1, passes=False)

    # every node its own voltage, and a supply current that holds through
    # the power-up
    def test_outputs(self):
        expected = {
            "baseline_v": 1.05,
            "in_v": 0.85,
            "x_v": 0.36,
            "ref_v": 0.35,
            "f_v": 0.64,
            "baseline_end_v": 1.05,
        }
        code, output, figures = simulate("outputs", "v")
        self.assertEqual(code, 0, output)
        self.assertEqual(sorted(figures), sorted(expected), output)
        for name, value in expected.items():
            self.assertEqual(len(figures[name]), 1, output)
            self.assertAlmostEqual(figures[name][0], value, delta=1e-6, msg=name)

        # 100 uA / 0.9950708 = 100.49536 uA
        currents = {"idd_ua": 100.0, "idd_tc_ua": 100.49536, "idd_end_ua": 100.0}
        self.figures("outputs", "ua", currents, delta=1e-4)
        self.figures("outputs", "pct", {"idd_ramp_pct": 0.0}, delta=1e-6)
        self.figures("outputs", "mv", {"baseline_ramp_mv": 0.0}, delta=1e-6)
        self.assertEqual(float(summary(output)["temp_c"]), 27.0)

    # the bench voids a run by reading a vector that does not exist
    def test_out_below_ground(self):
        self.check_void("out_below_ground", "no_such_vector")

    # OUT held at -0.09 V, a baseline and not a voided run
    def test_out_near_ground(self):
        self.check_baseline("out_near_ground", -0.09, passes=False)

    def test_f_above_supply(self):
        self.check_void("f_above_supply", "no_such_vector")

    # F held at 1.8 + 0.09 V
    def test_f_near_supply(self):
        self.figures("f_near_supply", "v", {"f_v": 1.89, "baseline_v": 1.05}, delta=1e-6)

    def test_p_above_supply(self):
        self.check_void("p_above_supply", "no_such_vector")

    def test_sink_below_ground(self):
        self.check_void("sink_below_ground", "no_such_vector")

    def test_source_above_supply(self):
        self.check_void("source_above_supply", "no_such_vector")

    # current back into the supply after every attempt
    def test_current_into_supply(self):
        code, output, figures = simulate("idd_negative", "ua")
        self.assertNotEqual(code, 0, output)
        self.assertEqual(summary(output), {}, output)
        self.assertIn("no_such_vector", output)

    def test_no_f(self):
        self.check_void("no_f", "xdut.f")

    # ngspice rejects the mistyped source
    def test_garbled_schematic(self):
        self.check_void("garbled", "pwk")

    def test_missing_schematic(self):
        self.assertFalse((ROOT / "tests/cases/supply_standin_missing.spice").exists())
        self.check_void("missing", "supply_standin_missing.spice")


if __name__ == "__main__":
    unittest.main()
