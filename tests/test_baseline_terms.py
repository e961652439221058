import io
import math
import sys
import unittest
from contextlib import redirect_stdout
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "study"))

import baseline_terms  # noqa: E402

CASES = ROOT / "tests/cases"


def logs(*names):
    return [CASES / f"baseline_terms_{name}.txt" for name in names]


def summary(*names):
    return baseline_terms.summarize([baseline_terms.read_sample(log) for log in logs(*names)])


class Sigmas(unittest.TestCase):
    def test_divider_largest(self):
        # divider 6, 0, -6 mV, Ib 1, 0, -1 and follower 2, 0, -2
        found = summary("divider_1", "divider_2", "divider_3")
        self.assertAlmostEqual(found["terms"]["term_divider_mv"][1], 6.0)
        self.assertAlmostEqual(found["terms"]["term_ib_mv"][1], 1.0)
        self.assertAlmostEqual(found["terms"]["term_follower_mv"][1], 2.0)
        self.assertAlmostEqual(found["terms"]["term_divider_mv"][0], 0.0)
        self.assertAlmostEqual(found["rss_mv"], math.sqrt(41))
        self.assertAlmostEqual(found["sum_sigma_mv"], 9.0)
        self.assertAlmostEqual(found["baseline_sigma_mv"], 9.0)
        self.assertAlmostEqual(found["closure_pct"], 0.0)
        self.assertEqual(found["largest"], "term_divider_mv")

    def test_shares(self):
        # the sum moves 9, 0, -9 mV, of which the divider carries 6 / 9
        found = summary("divider_1", "divider_2", "divider_3")
        self.assertAlmostEqual(found["terms"]["term_divider_mv"][2], 100 * 6 / 9)
        self.assertAlmostEqual(found["terms"]["term_ib_mv"][2], 100 * 1 / 9)
        self.assertAlmostEqual(found["terms"]["term_follower_mv"][2], 100 * 2 / 9)
        self.assertAlmostEqual(sum(share for _, _, share in found["terms"].values()), 100.0)

    def test_follower_largest(self):
        # the same with the divider's and the follower's terms swapped
        found = summary("follower_1", "follower_2", "follower_3")
        self.assertAlmostEqual(found["terms"]["term_follower_mv"][1], 6.0)
        self.assertAlmostEqual(found["terms"]["term_divider_mv"][1], 2.0)
        self.assertAlmostEqual(found["rss_mv"], math.sqrt(41))
        self.assertEqual(found["largest"], "term_follower_mv")

    def test_ratio_sigma(self):
        found = summary("divider_1", "divider_2", "divider_3")
        self.assertAlmostEqual(found["ratios"]["error_divider_pct"], 1.0)


class Closure(unittest.TestCase):
    def test_within(self):
        # 0.8925 mV left in the second sample, 9.90 % of a 9.015 mV sigma
        with redirect_stdout(io.StringIO()):
            baseline_terms.main([str(log) for log in logs("divider_1", "within_2", "divider_3")])

    def test_past(self):
        # 0.911 mV, 10.10 %
        with redirect_stdout(io.StringIO()), self.assertRaises(baseline_terms.SummaryError):
            baseline_terms.main([str(log) for log in logs("divider_1", "past_2", "divider_3")])


class Inputs(unittest.TestCase):
    def test_garbled(self):
        with self.assertRaises(baseline_terms.SummaryError):
            baseline_terms.read_sample(CASES / "baseline_terms_garbled.txt")

    def test_missing_figure(self):
        with self.assertRaises(baseline_terms.SummaryError):
            summary("divider_1", "missing", "divider_3")

    def test_missing_log(self):
        with self.assertRaises(baseline_terms.SummaryError):
            summary("divider_1", "absent", "divider_3")

    def test_one_sample(self):
        with self.assertRaises(baseline_terms.SummaryError):
            summary("divider_1")


if __name__ == "__main__":
    unittest.main()
