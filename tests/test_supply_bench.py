import re
import unittest

from calibration import ROOT, row
from test_quiescent import run_bench

# k(T) of the bench at 27 C, 1 - 2.47e-3 * 2 + 2.7e-6 * 2 * 2
K_27 = 0.9950708

# the message of a run that the deck voids by reading a vector that does not exist
DECK_VOID = "quiescent point: ngspice failed in supply.sp: Warning from checkvalid: vector no_such_vector is not available or has zero length."
NO_SUCH_VECTOR = "vector no_such_vector is not available or has zero length"


def simulate(case):
    """One run of the supply bench at tt on a stand-in, at the deck's own 10 pF and 1 pF."""
    return run_bench("tests/supply_calibration.toml", "supply", case, at=())


def holds(limits, value):
    return limits.get("min", value) <= value <= limits.get("max", value)


def summary(output):
    line = re.search(r"^supply tt: (.*)$", output, re.MULTILINE)
    if line is None:
        raise AssertionError(f"no summary line for tt:\n{output}")
    return dict(re.findall(r"\b(\w+)=([^,\s]+)", line.group(1)))


def outside(node, value):
    """The runner's message when every attempt's .op puts a node outside the rails."""
    reasons = "; ".join(f"steps of {step}: v({node}) at {value} V is outside the rails" for step in ("20u", "5u", "2u"))
    return f"quiescent point: no attempt gave a checked quiescent point ({reasons})"


class SupplyCalibration(unittest.TestCase):
    def figures(self, case, expected, delta):
        code, output, _, figures = simulate(case)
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
        figures = self.figures(case, silicon, delta=1e-5 * expected)
        self.check_row("idd_tc", "supply.idd_tc_ua", figures["idd_tc_ua"][0], passes)
        self.check_row("idd", "supply.idd_ua", figures["idd_ua"][0], passes)

    def check_baseline(self, case, expected, passes):
        figures = self.figures(case, {"baseline_v": expected}, delta=1e-6)
        self.check_row("baseline", "supply.baseline_v", figures["baseline_v"][0], passes)

    def check_startup(self, case, expected, passes):
        figures = self.figures(case, {"idd_ramp_pct": expected, "quiet_step_us": 20, "ramp_step_us": 20}, delta=0.001)
        value = figures["idd_ramp_pct"][0]
        self.check_row("csa_startup", "supply.idd_ramp_pct", value, passes)
        self.assertEqual(row("csa_startup_mc").get("samples"), 40)
        self.check_row("csa_startup_mc", "supply.idd_ramp_pct", value, passes)

    def check_startup_baseline(self, case, expected, passes):
        figures = self.figures(case, {"baseline_ramp_mv": expected, "quiet_step_us": 20, "ramp_step_us": 20},
                               delta=0.001)
        value = figures["baseline_ramp_mv"][0]
        self.check_row("csa_startup_baseline", "supply.baseline_ramp_mv", value, passes)

    # the runner prints no figure when no attempt gives a checked point
    def check_quiet_void(self, case, message):
        code, output, _, figures = simulate(case)
        self.assertEqual(code, 1, output)
        self.assertEqual(summary(output), {}, output)
        self.assertIn(message, output)
        self.assertEqual(figures, {}, output)

    # ngspice goes on after the deck's own void and still logs the figures,
    # so the exit code, the empty summary and the reasons in the log count
    def check_deck_void(self, case, reasons):
        code, output, spice, figures = simulate(case)
        self.assertEqual(code, 1, output)
        self.assertEqual(summary(output), {}, output)
        self.assertIn(DECK_VOID, output)
        self.assertIn(NO_SUCH_VECTOR, spice)
        for reason in reasons:
            self.assertIn(reason, spice)
        self.assertEqual(figures, {"quiet_step_us": [20.0]}, output)

    # 149 uA times 0.9950708 = 148.26555 uA
    def test_idd_tc_149(self):
        self.check_idd("idd_tc_149", 149.0, passes=True)

    # 151 uA times 0.9950708 = 150.25569 uA
    def test_idd_tc_151(self):
        self.check_idd("idd_tc_151", 151.0, passes=False)

    # a supply current that holds through the power-up, 148.2655492 uA at
    # both ends, must read no ramp error
    def test_ramp_reads_op_in_full(self):
        self.figures("idd_tc_149", {"idd_ramp_pct": 0.0}, delta=1e-6)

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

    # the latch of the ramp stand-ins rests at 0 after the slow ramp, which
    # gives the checked point, and at 1 V after the fast one
    def test_startup_reads_quiet_point(self):
        self.figures("startup_plus_1_1", {"idd_ua": 100.0, "idd_end_ua": 101.1}, delta=1e-4)

    def test_baseline_ramp_reads_quiet_point(self):
        self.figures("baseline_ramp_minus_5_1", {"baseline_v": 1.05, "baseline_end_v": 1.0449}, delta=1e-6)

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
    # the power-up; 100 uA / 0.9950708 = 100.49536 uA
    def test_outputs(self):
        expected = {
            "quiet_step_us": 20.0,
            "temp_c": 27.0,
            "idd_ua": 100.0,
            "idd_tc_ua": 100.49536,
            "k_t": K_27,
            "baseline_v": 1.05,
            "in_v": 0.85,
            "x_v": 0.36,
            "ref_v": 0.35,
            "f_v": 0.64,
            "ramp_step_us": 20.0,
            "idd_end_ua": 100.0,
            "baseline_end_v": 1.05,
            "idd_ramp_pct": 0.0,
            "baseline_ramp_mv": 0.0,
        }
        code, output, _, figures = simulate("outputs")
        self.assertEqual(code, 0, output)
        self.assertEqual(sorted(figures), sorted(expected), output)
        for name, value in expected.items():
            self.assertEqual(len(figures[name]), 1, output)
            self.assertAlmostEqual(figures[name][0], value, delta=1e-5, msg=name)
        self.assertEqual(float(summary(output)["temp_c"]), 27.0)

    # OUT held at -0.11 V, outside the rails at the .op
    def test_out_below_ground(self):
        self.check_quiet_void("out_below_ground", outside("out", "-0.11"))

    # OUT held at -0.09 V, a baseline and not a voided run
    def test_out_near_ground(self):
        self.check_baseline("out_near_ground", -0.09, passes=False)

    # F held at 1.8 + 0.11 V, caught at the .op before the deck's own check
    def test_f_above_supply(self):
        self.check_quiet_void("f_above_supply", outside("xdut.f", "1.91"))

    # F held at 1.8 + 0.09 V
    def test_f_near_supply(self):
        self.figures("f_near_supply", {"f_v": 1.89, "baseline_v": 1.05, "quiet_step_us": 20, "ramp_step_us": 20},
                     delta=1e-6)

    # F at 1.91 V after the fast ramp alone, past the deck's own rail check
    def test_f_above_supply_after_ramp(self):
        reasons = [f"the power-up with steps of {step} put xdut.f above the supply" for step in ("20u", "5u", "2u")]
        self.check_deck_void("f_fast_above_supply", reasons + ["no power-up ended inside the rails"])

    # F at 1.89 V after the fast ramp alone, inside the deck's own rail check
    def test_f_near_supply_after_ramp(self):
        self.figures("f_fast_near_supply", {"f_v": 0.64, "quiet_step_us": 20, "ramp_step_us": 20}, delta=1e-6)

    def test_p_above_supply(self):
        self.check_quiet_void("p_above_supply", outside("xdut.p", "1.91"))

    def test_sink_below_ground(self):
        self.check_quiet_void("sink_below_ground", outside("xdut.sink_s", "-0.11"))

    def test_source_above_supply(self):
        self.check_quiet_void("source_above_supply", outside("xdut.source_s", "1.91"))

    # a node 0.2113 V at the end of the slow power-up and 1.8 V at the .op
    def test_unsettled_power_up(self):
        reasons = "; ".join(f"steps of {step}: v(xdut.slow) at 1.8 V is +1.59e+03 mV from its seed"
                            for step in ("20u", "5u", "2u"))
        self.check_quiet_void("unsettled", f"quiescent point: no attempt gave a checked quiescent point ({reasons})")

    # current back into the supply after both ramps: the .op agrees with the
    # slow power-up, and the deck's check of the fast one voids the run
    # current back into the supply after the fast power-up only
    def test_current_into_supply(self):
        reasons = [f"the power-up with steps of {step} drove current into the supply" for step in ("20u", "5u", "2u")]
        self.check_deck_void("idd_negative_fast", reasons + ["no power-up ended inside the rails"])

    # current back into the supply at the quiescent point, 10 uA from DC
    def test_current_into_supply_at_quiet_point(self):
        for case in ("idd_negative", "idd_negative_quiet"):
            with self.subTest(case=case):
                code, output, _, _ = simulate(case)
                self.assertEqual(code, 1, output)
                self.assertEqual(summary(output), {}, output)
                self.assertIn("no attempt gave a checked quiescent point (steps of 20u: the supply current -10 uA "
                              "flows back into the supply", output)

    def test_no_f(self):
        code, output, _, _ = simulate("no_f")
        self.assertEqual(code, 1, output)
        self.assertEqual(summary(output), {}, output)
        self.assertIn("quiescent point: the operating point holds no xdut.f", output)

    # ngspice rejects the mistyped source in the runner's power-up
    def test_garbled_schematic(self):
        code, output, spice, figures = simulate("garbled")
        self.assertEqual(code, 1, output)
        self.assertEqual(summary(output), {}, output)
        self.assertIn("ngspice failed in powerup.sp: Error on line", output)
        self.assertEqual(spice.count("unknown parameter (pwk)"), 1, spice)
        self.assertIn("unknown parameter (pwk)", spice)
        self.assertEqual(figures, {}, output)

    def test_missing_schematic(self):
        self.assertFalse((ROOT / "tests/cases/supply_standin_missing.spice").exists())
        code, output, _, _ = simulate("missing")
        self.assertNotEqual(code, 0, output)
        self.assertEqual(summary(output), {}, output)
        self.assertIn("there is no file tests/cases/supply_standin_missing.spice", output)


if __name__ == "__main__":
    unittest.main()
