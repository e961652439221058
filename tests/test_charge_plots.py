import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "study"))

import charge_plots  # noqa: E402

CASES = ROOT / "tests/cases"


class RawFiles(unittest.TestCase):
    def test_good(self):
        raw = charge_plots.read_raw(CASES / "charge_plots_good.raw")
        self.assertEqual(list(raw), ["time", "v(out)", "v(xdut.x)", "v(xdut.ref)"])
        self.assertEqual(raw["time"], [0.0, 1e-8, 8.1e-8, 3.01e-7])
        self.assertEqual(raw["v(out)"][2], 0.96)
        self.assertEqual(raw["v(xdut.x)"][2], 0.2895756)

    def test_garbled(self):
        # a letter O in place of a zero in OUT of point 2
        with self.assertRaises(SystemExit):
            charge_plots.read_raw(CASES / "charge_plots_garbled.raw")

    def test_truncated(self):
        # ends inside point 2 of 4
        with self.assertRaises(SystemExit):
            charge_plots.read_raw(CASES / "charge_plots_truncated.raw")

    def test_missing(self):
        with self.assertRaises(SystemExit):
            charge_plots.read_raw(CASES / "charge_plots_missing.raw")


class Figures(unittest.TestCase):
    def test_found(self):
        found = charge_plots.figures(CASES / "charge_plots_run", ["gain_mv_fc", "rise_ns"])
        self.assertEqual(found, {"gain_mv_fc": 1.003958, "rise_ns": 46.62132})

    def test_missing_figure(self):
        with self.assertRaises(SystemExit):
            charge_plots.figures(CASES / "charge_plots_run", ["gain_mv_fc", "overshoot_pct"])

    def test_missing_run_folder(self):
        with self.assertRaises(SystemExit):
            charge_plots.run_folder(CASES, "charge_plots_run", "tt")


class Steps(unittest.TestCase):
    def test_down_larger(self):
        moved = [0, 0.5, -3.0, -1.0]
        self.assertEqual(charge_plots.peak_step(moved, 1), 3.0)
        self.assertEqual(charge_plots.peak_step(moved, -1), 0.5)

    def test_up_larger(self):
        moved = [0, -0.5, 3.0, 1.0]
        self.assertEqual(charge_plots.peak_step(moved, 1), 0.5)
        self.assertEqual(charge_plots.peak_step(moved, -1), 3.0)

    def test_line_through_zero(self):
        # gain (10 * 10.2 + 20 * 19.8) / (10^2 + 20^2) = 0.996, full scale 19.92
        gain, deviations = charge_plots.line_through_zero([10, 20], [10.2, 19.8])
        self.assertAlmostEqual(gain, 0.996)
        self.assertAlmostEqual(deviations[0], 100 * 0.24 / 19.92)
        self.assertAlmostEqual(deviations[1], -100 * 0.12 / 19.92)


class Agreement(unittest.TestCase):
    def test_inside(self):
        charge_plots.agree("inl_pos_pct", 0.5, 0.5009, 1e-3)
        charge_plots.agree("inl_pos_pct", 0.5009, 0.5, 1e-3)

    def test_just_past(self):
        for bench, here in ((0.5, 0.5011), (0.5011, 0.5)):
            with self.assertRaises(SystemExit):
                charge_plots.agree("inl_pos_pct", bench, here, 1e-3)


if __name__ == "__main__":
    unittest.main()
