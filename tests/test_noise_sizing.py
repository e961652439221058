import re
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

from calibration import ROOT

TOLERANCE = 0.25
FEEDBACK = 1e-12
CDET = 10e-12
LEAF_WIDTH = 5e-6
LEAF_LENGTH = 0.5e-6
HALVED = ("3 * $gm *", "3 * ($gm / 2.0) *")
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def shares_study():
    """Figures of the shares study at tt, Cdet 10 pF, on the schematic."""
    with tempfile.TemporaryDirectory() as folder:
        result = subprocess.run(
            ["signoff", "sim", "study/csa.toml", "shares", "--schematic", "--corner", "tt",
             "--at", "cdet=10p", "--at", "cload=1p", "-j", "1", "--out", folder],
            cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=900,
        )
        logs = list(Path(folder, "spec", "shares").glob("*/command.log"))
        text = logs[0].read_text() if len(logs) == 1 else ""
    if result.returncode != 0 or not text:
        raise AssertionError(f"the shares study did not run:\n{result.stdout}{result.stderr}")
    figures = {}
    for line in text.splitlines():
        found = FIGURE.match(line.strip())
        if found:
            figures[found.group(1)] = float(found.group(2))
    return figures


def equation(script, ct, gm, factor, width, length):
    """The sizing script's series noise of M1, flicker, channel and sum, in electrons."""
    command = f"source {{{script}}}\nputs [sizing::series_enc {ct} {gm} {factor} {width} {length}]\n"
    result = subprocess.run(["tclsh"], input=command, capture_output=True, text=True, timeout=60)
    if result.returncode != 0:
        raise AssertionError(f"tclsh failed: {result.stderr}")
    return [float(value) for value in result.stdout.split()]


def compare(script, figures):
    """The equation on M1's operating point over M1's own share of the ENC, less one."""
    ct = CDET + figures["m1_cgg_pf"] * 1e-12 + FEEDBACK
    gm = figures["m1_gm_ms"] * 1e-3
    width = figures["m1_leaves"] * LEAF_WIDTH
    terms = equation(script, ct, gm, figures["m1_noise_factor"], width, LEAF_LENGTH)
    return terms, terms[2] / figures["share_xinput_e"] - 1


class SizingAgainstBench(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.figures = shares_study()
        for name in ("m1_cgg_pf", "m1_gm_ms", "m1_leaves", "m1_noise_factor", "share_xinput_e"):
            if name not in cls.figures:
                raise AssertionError(f"the shares study printed no {name}")

    def test_equation_within_its_tolerance_of_m1_share(self):
        terms, error = compare(ROOT / "blocks/csa/sizing.tcl", self.figures)
        print(f"flicker {terms[0]:.1f} e-, channel {terms[1]:.1f} e-, sum {terms[2]:.1f} e-, "
              f"M1's share {self.figures['share_xinput_e']:.1f} e-, {100 * error:+.1f} %")
        self.assertLessEqual(abs(error), TOLERANCE)

    def test_copy_with_gm_halved_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            copy = Path(folder, "sizing.tcl")
            text = (ROOT / "blocks/csa/sizing.tcl").read_text()
            self.assertEqual(text.count(HALVED[0]), 1)
            copy.write_text(text.replace(*HALVED))
            terms, error = compare(copy, self.figures)
        self.assertGreater(abs(error), TOLERANCE)


if __name__ == "__main__":
    unittest.main()
