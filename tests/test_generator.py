import os
import re
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

SCRIPT = """namespace eval gontile {variable only_procs 1}
source [file join {%s} lib build.tcl]
if {[catch {%s} message]} {
    puts "gontile test failed: $message"
} else {
    puts "gontile test built"
}
puts "gontile test end"
quit -noprompt
"""

# generator call, parameter the message must name
BAD_CALLS = [
    ("gontile::mirror bad_units -leaf nfet_long -units {2 0}", "units"),
    ("gontile::mirror bad_leaves -leaf nfet_long -leaves 0 -units {2 1}", "leaves"),
    ("gontile::mirror bad_rows -leaf nfet_long -units {2 1} -rows 0", "rows"),
    ("gontile::mirror bad_dummies -leaf nfet_long -units {2 1} -dummies -1", "dummies"),
    ("gontile::mirror bad_units -leaf nfet_long -units {-2 1}", "units"),
    ("gontile::mirror bad_leaves -leaf nfet_long -leaves 1.5 -units {2 1}", "leaves"),
    ("gontile::mirror bad_units -leaf nfet_long -units {20 x}", "units"),
    ("gontile::mirror bad_leaf -leaf nfet_huge -units {2 1}", "leaf"),
    ("gontile::mirror {} -leaf nfet_long -units {2 1}", "name"),
    ("gontile::mirror bad_rows -leaf nfet_long -units {2 1} -rows 2", "rows"),
    ("gontile::mos_array bad_leaves -leaf nfet_short -leaves 0", "leaves"),
    ("gontile::mos_array bad_dummies -leaf nfet_short -leaves 2 -dummies -1", "dummies"),
    ("gontile::mos_array bad_leaf -leaf nfet_huge -leaves 2", "leaf"),
    ("gontile::mos_array {} -leaf nfet_short -leaves 2", "name"),
    ("gontile::mos_array bad_rows -leaf nfet_short -leaves 3 -rows 2", "rows"),
    ("gontile::mirror bad_gates -leaf nfet_long -units {2 1} -gates shared", "gates"),
    ("gontile::mirror bad_option -leaf nfet_long -units {2 1} -ratio 2", "ratio"),
    ("gontile::mirror bad_rows -leaf nfet_long -units {1 3} -rows 2", "rows"),
    ("gontile::pair bad_units -units 3", "units"),
    ("gontile::pair bad_units -units 0", "units"),
    ("gontile::pair bad_units -units 6 -rows 2", "units"),
    ("gontile::pair bad_units -units 6 -pattern cross", "units"),
    ("gontile::pair bad_pattern -units 2 -pattern zigzag", "pattern"),
    ("gontile::pair bad_rows -units 4 -pattern cross -rows 2", "rows"),
    ("gontile::pair bad_rows -units 4 -rows 0", "rows"),
    ("gontile::pair bad_sources -units 2 -sources shared", "sources"),
    ("gontile::pair bad_leaf -leaf pfet_huge -units 2", "leaf"),
    ("gontile::pair bad_dummies -units 2 -dummies -1", "dummies"),
    ("gontile::pair {} -units 2", "name"),
    ("gontile::mim bad_used -rows 2 -columns 2 -used 5", "used"),
    ("gontile::mim bad_used -rows 2 -columns 2 -used 0", "used"),
    ("gontile::mim bad_rows -rows 0 -columns 2 -used 1", "rows"),
    ("gontile::mim bad_columns -rows 2 -columns 0 -used 1", "columns"),
    ("gontile::mim bad_columns -rows 2 -columns x -used 1", "columns"),
    ("gontile::mim bad_leaf -leaf nfet_long -rows 2 -columns 2 -used 1", "leaf"),
    ("gontile::mim bad_option -rows 2 -columns 2 -units 1", "units"),
    ("gontile::mim {} -rows 2 -columns 2 -used 1", "name"),
    ("gontile::mim bad_used -rows 2 -columns 2 -used 1.5", "used"),
    ("gontile::mim bad_options -rows 2 -columns", "options"),
    ("gontile::res_string bad_series -series 0", "series"),
    ("gontile::res_string bad_series -series -3", "series"),
    ("gontile::res_string bad_series -series 2.5", "series"),
    ("gontile::res_string bad_parallel -series 2 -parallel 0", "parallel"),
    ("gontile::res_string bad_parallel -series 2 -parallel 1.5", "parallel"),
    ("gontile::res_string bad_dummies -series 2 -dummies 0.5", "dummies"),
    ("gontile::res_string bad_rows -series 4 -rows 2.0", "rows"),
    ("gontile::res_string bad_dummies -series 2 -dummies -1", "dummies"),
    ("gontile::res_string bad_rows -series 4 -rows 0", "rows"),
    ("gontile::res_string bad_rows -series 4 -rows 3", "rows"),
    ("gontile::res_string bad_rows -series 4 -rows 4", "rows"),
    ("gontile::res_string bad_taps -series 3 -taps 0", "taps"),
    ("gontile::res_string bad_taps -series 3 -taps 3", "taps"),
    ("gontile::res_string bad_taps -series 3 -taps x", "taps"),
    ("gontile::res_string bad_taps -series 4 -taps {2 1}", "taps"),
    ("gontile::res_string bad_taps -series 4 -taps {2 2}", "taps"),
    ("gontile::res_string bad_leaf -leaf nfet_long -series 2", "leaf"),
    ("gontile::res_string {} -series 2", "name"),
    ("gontile::pnp_cluster bad_pattern -pattern 4", "pattern"),
    ("gontile::pnp_cluster bad_pattern -pattern 3x3", "pattern"),
    ("gontile::pnp_cluster bad_dummies -pattern 3 -dummies -1", "dummies"),
    ("gontile::pnp_cluster bad_dummies -pattern 3 -dummies 0.5", "dummies"),
    ("gontile::pnp_cluster bad_block -pattern 3 -block 0", "block"),
    ("gontile::pnp_cluster bad_block -pattern 3 -block 1.5", "block"),
    ("gontile::pnp_cluster bad_leaf -leaf pfet_pair -pattern 3", "leaf"),
    ("gontile::pnp_cluster bad_option -pattern 3 -ratio 8", "ratio"),
    ("gontile::pnp_cluster {} -pattern 3", "name"),
]


NETLISTS = ("mirror_small", "array_small", "mirror_split", "mirror_common",
            "pair_small", "pair_separate", "pair_cross", "mim_small", "mim_row", "mim_pairs", "res_small", "pnp_1to8",
            "input_small")


def make_copy(folder):
    for part in ("lib", "leaf"):
        shutil.copytree(ROOT / part, Path(folder) / part)


def run_generator(folder, call):
    """Run one generator call in magic and return its error message, or None when it built."""
    script = Path(folder) / "case.tcl"
    script.write_text(SCRIPT % (folder, call))
    rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"
    if not rcfile.is_file():
        raise FileNotFoundError(f"no Magic start-up file at {rcfile}")
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)],
        cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=120,
    )
    found = re.search(r"^gontile test (built|failed: (.*?))\ngontile test end$",
                      result.stdout, re.MULTILINE | re.DOTALL)
    if found is None:
        raise AssertionError(f"magic printed no result for {call}:\n{result.stdout}\n{result.stderr}")
    return found.group(2)


def files_under(folder):
    return [Path(path, name) for path, _, names in os.walk(folder) for name in names]


class BadParameters(unittest.TestCase):
    def test_bad_parameters(self):
        for call, parameter in BAD_CALLS:
            with self.subTest(call=call), tempfile.TemporaryDirectory() as folder:
                make_copy(folder)
                message = run_generator(folder, call)
                self.assertIsNotNone(message, "the generator built a cell")
                self.assertNotIn("\n", message)
                self.assertRegex(message, rf"\b{parameter}\b")
                self.assertEqual(files_under(Path(folder) / "build"), [])


class SmallViews(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        make_copy(cls.folder.name)
        cls.messages = [
            run_generator(cls.folder.name, call) for call in (
                "gontile::mirror mirror_small -leaf nfet_long -leaves 1 -units {2 1} -dummies 1",
                "gontile::mos_array array_small -leaf nfet_short -leaves 2 -dummies 1",
                "gontile::mirror mirror_split -leaf nfet_long -leaves 1 -units {1 2} -dummies 1 -gates split",
                "gontile::mirror mirror_common -leaf nfet_long -leaves 1 -units {1 2} -dummies 1 -gates common",
                "gontile::pair pair_small -leaf pfet_pair -units 2 -pattern abba -sources common -dummies 1",
                "gontile::pair pair_separate -leaf pfet_pair -units 2 -pattern abba -sources separate -dummies 0",
                "gontile::pair pair_cross -leaf pfet_pair -units 4 -pattern cross -rows 4 -dummies 1",
                "gontile::mim mim_small -rows 2 -columns 2 -used 1",
                "gontile::mim mim_row -rows 3 -columns 3 -used 3",
                "gontile::mim mim_pairs -rows 5 -columns 3 -used 7",
                "gontile::res_string res_small -leaf xres_unit -series 3 -parallel 2 -dummies 1 -taps 1",
                "gontile::pnp_cluster pnp_1to8 -leaf pnp_unit -pattern 3 -block 2 -dummies 1",
                "gontile::mos_array input_small -leaf pfet_input -leaves 3 -dummies 1",
            )
        ]
        cls.built = Path(cls.folder.name) / "build" / "lib"

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def test_built(self):
        self.assertEqual(self.messages, [None] * len(NETLISTS))
        for name in NETLISTS:
            for suffix in (".mag", ".spice", ".lef"):
                self.assertTrue((self.built / (name + suffix)).is_file(), name + suffix)

    def compare_netlist(self, name):
        built = (self.built / f"{name}.spice").read_text().split("\n")
        written = (CASES / f"{name}.spice").read_text().split("\n")
        self.assertTrue(built[0].startswith("*"), built[0])
        self.assertTrue(written[0].startswith("*"), written[0])
        self.assertEqual(built[1:], written[1:])

    def test_mirror_netlist(self):
        self.compare_netlist("mirror_small")

    def test_array_netlist(self):
        self.compare_netlist("array_small")

    def test_split_netlist(self):
        self.compare_netlist("mirror_split")

    def test_common_netlist(self):
        self.compare_netlist("mirror_common")

    def test_pair_netlist(self):
        self.compare_netlist("pair_small")

    def test_separate_netlist(self):
        self.compare_netlist("pair_separate")

    def test_cross_netlist(self):
        self.compare_netlist("pair_cross")

    def test_mim_netlist(self):
        self.compare_netlist("mim_small")

    def test_mim_centre_netlist(self):
        self.compare_netlist("mim_row")

    def test_mim_mirror_netlist(self):
        self.compare_netlist("mim_pairs")

    def test_res_netlist(self):
        self.compare_netlist("res_small")

    def test_pnp_netlist(self):
        self.compare_netlist("pnp_1to8")

    def test_input_netlist(self):
        self.compare_netlist("input_small")


# forms of the CSA's instances that the small views above leave out
CSA_CALLS = {
    "array_pair_small": "gontile::mos_array array_pair_small -leaf pfet_pair -leaves 2 -dummies 1",
    "array_short_rows": "gontile::mos_array array_short_rows -leaf nfet_short -leaves 4 -rows 2 -dummies 1",
    "array_long_rows": "gontile::mos_array array_long_rows -leaf nfet_long -leaves 6 -rows 3 -dummies 1",
    "res_rows_small": "gontile::res_string res_rows_small -leaf xres_long -series 4 -dummies 1 -rows 2",
    "res_pair_small": "gontile::res_string res_pair_small -leaf xres_unit -series 1 -parallel 2 -dummies 1",
    "mirror_short_small": "gontile::mirror mirror_short_small -leaf nfet_short -leaves 2 -units {1 1} -dummies 2",
}


class CsaViews(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        make_copy(cls.folder.name)
        cls.messages = {name: run_generator(cls.folder.name, call) for name, call in CSA_CALLS.items()}
        cls.built = Path(cls.folder.name) / "build" / "lib"

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def compare_netlist(self, name):
        self.assertIsNone(self.messages[name])
        for suffix in (".mag", ".lef"):
            self.assertTrue((self.built / (name + suffix)).is_file(), name + suffix)
        built = (self.built / f"{name}.spice").read_text().split("\n")
        written = (CASES / f"{name}.spice").read_text().split("\n")
        self.assertTrue(built[0].startswith("*"), built[0])
        self.assertTrue(written[0].startswith("*"), written[0])
        self.assertEqual(built[1:], written[1:])

    def test_pair_leaf_array(self):
        self.compare_netlist("array_pair_small")

    def test_short_array_rows(self):
        self.compare_netlist("array_short_rows")

    def test_long_array_rows(self):
        self.compare_netlist("array_long_rows")

    def test_res_rows(self):
        self.compare_netlist("res_rows_small")

    def test_res_single_place(self):
        self.compare_netlist("res_pair_small")

    def test_short_mirror(self):
        self.compare_netlist("mirror_short_small")


if __name__ == "__main__":
    unittest.main()
