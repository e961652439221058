import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "study"))

import area  # noqa: E402

CASES = ROOT / "tests/cases"


class Boxes(unittest.TestCase):
    def test_box(self):
        # 12.5 um by 4 um
        self.assertAlmostEqual(area.box("area_box", CASES), 50.0)

    def test_two_sizes(self):
        with self.assertRaises(SystemExit):
            area.box("area_two_sizes", CASES)

    def test_garbled_size(self):
        with self.assertRaises(SystemExit):
            area.box("area_no_size", CASES)

    def test_missing_view(self):
        with self.assertRaises(SystemExit):
            area.box("area_missing", CASES)

    def test_blocks_are_not_cells(self):
        found = area.instances({"area_blocks": CASES / "area_blocks.spice", "area_inner": CASES / "area_inner.spice"})
        self.assertEqual(found, [("area_blocks", "xone", "area_box"), ("area_blocks", "xtwo", "area_box"),
                                 ("area_inner", "xthree", "area_box")])


if __name__ == "__main__":
    unittest.main()
