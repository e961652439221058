import re
import subprocess
import tempfile
import tomllib
import unittest
from pathlib import Path

from calibration import ROOT

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
SAMPLES = 40


def rows():
    with open(ROOT / "signoff/csa_bias_rows.toml", "rb") as file:
        return tomllib.load(file)["spec"]


def run(extra):
    with tempfile.TemporaryDirectory() as folder:
        result = subprocess.run(
            ["signoff", "sim", "signoff/csa_pad.toml", "bias", "-j", "2", "--out", folder, *extra],
            cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=900,
        )
        logs = {path.parent.name: path.read_text() for path in Path(folder, "spec", "bias").glob("*/run.log")}
    return result, logs


def figures(text, names):
    found = {}
    for name in names:
        values = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
        if len(values) != 1:
            raise AssertionError(f"{name} is printed {len(values)} times")
        found[name] = float(values[0])
    return found


def misses(row, value):
    if "min" in row and not value >= row["min"]:
        return True
    return "max" in row and not value <= row["max"]


# the rows of csa_bias on its schematic, the library cells as extracted, until
# csa_bias is laid out and the rows join signoff/csa_pad.toml
class BiasRows(unittest.TestCase):
    def check(self, runs, selected):
        for row in selected:
            name = row["figure"].split(".", 1)[1]
            with self.subTest(row=row["name"]):
                for where, text in sorted(runs.items()):
                    value = figures(text, [name])[name]
                    self.assertFalse(misses(row, value), f"{row['name']} at {where}: {name} = {value}")

    # without --samples 0 signoff sim also runs the bench's mismatch samples
    def test_corners(self):
        result, logs = run(["--samples", "0"])
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertEqual(sorted(logs), sorted(CORNERS))
        self.check(logs, [row for row in rows() if "samples" not in row])

    def test_samples(self):
        result, logs = run(["--samples", str(SAMPLES), "--corner", "tt"])
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)

        # a row without samples in the configuration adds the nominal run
        logs = {where: text for where, text in logs.items() if "_sample_" in where}
        self.assertEqual(sorted(logs), sorted(f"tt_sample_{number}" for number in range(1, SAMPLES + 1)))
        selected = [row for row in rows() if row.get("samples") == SAMPLES]
        self.assertEqual(sorted(row["name"] for row in selected), ["bias_startup_mc", "ib_rs_mc"])
        self.check(logs, selected)


# the judgement of a figure against a row, on values just past each limit
class RowLimits(unittest.TestCase):
    def test_limits(self):
        by_name = {row["name"]: row for row in rows()}
        self.assertTrue(misses(by_name["ib_rs"], 149.9))
        self.assertFalse(misses(by_name["ib_rs"], 150.1))
        self.assertTrue(misses(by_name["bias_startup"], 1.01))
        self.assertFalse(misses(by_name["bias_startup"], 0.99))
        self.assertTrue(misses(by_name["bias_iref_tc"], 2.267))
        self.assertTrue(misses(by_name["bias_iref_tc"], 1.853))
        self.assertFalse(misses(by_name["bias_iref_tc"], 2.06))
        self.assertTrue(misses(by_name["ib_rs"], float("nan")))

    def test_unread_figure(self):
        with self.assertRaises(AssertionError):
            figures("ib_rs_mv = 1.9e+02\nib_rs_mv = 2.0e+02\n", ["ib_rs_mv"])
        with self.assertRaises(AssertionError):
            figures("ib_rs_mv = \n", ["ib_rs_mv"])


if __name__ == "__main__":
    unittest.main()
