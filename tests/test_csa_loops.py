import math
import os
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "study"))

from csa_loops import OPEN, SHORT, BenchError, alters, broken, phase_margin, read_loop  # noqa: E402

CASES = ROOT / "tests/cases"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
FIGURES = ["pm_main_deg", "ugf_main_mhz", "pm_conveyor_deg", "ugf_conveyor_mhz"]
LIMIT_DEG = 45

# two CSA simulations at a time, because the unit tests run four modules side by side
JOBS = 2

# hand estimate of the main loop's crossing at tt, gm1 Cf / (Ct Cout): gm1
# 1.39 mS, Cf/Ct 0.069 and Cout of 2.3 pF (Cf, the 1 pF load and 0.3 pF of
# wiring), a time constant of 24 ns
HAND_UGF_MHZ = 1.39e-3 * 0.069 / (2 * math.pi * 2.3e-12) * 1e-6

FIGURE = re.compile(r"^(\w+) = (\S+)$")

# the study's sweep, 100 Hz to 10 GHz at 40 points a decade
FREQUENCIES = [100 * 10 ** (step / 40) for step in range(321)]


def two_pole(crossing, first=1e3, second=1e6):
    """A0 / ((1 + jf/first)(1 + jf/second)), with A0 set so that the gain falls through unity at crossing."""
    gain = abs((1 + 1j * crossing / first) * (1 + 1j * crossing / second))
    return [gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second)) for frequency in FREQUENCIES]


def read_log(text):
    figures = {}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith(("pm_", "ugf_")):
            continue
        found = FIGURE.match(line)
        if found is None:
            raise AssertionError(f"unread figure line in command.log: {line}")
        figures.setdefault(found.group(1), []).append(float(found.group(2)))
    return figures


def simulate(corners):
    """Run the loops study on the schematics; return the exit code, the output and each corner's figures."""
    command = ["signoff", "sim", "study/csa.toml", "loops", "--schematic", "--corner", ",".join(corners),
               "--samples", "0", "-j", str(JOBS)]
    runs = {}
    with tempfile.TemporaryDirectory() as folder:
        result = subprocess.run(command + ["--out", folder], cwd=ROOT, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True)
        for corner in corners:
            log = Path(folder, "spec", "loops", corner, "command.log")
            if log.is_file():
                runs[corner] = read_log(log.read_text())
    return result.returncode, result.stdout + result.stderr, runs


class PhaseMargin(unittest.TestCase):
    # 180 - atan(990) - atan(0.99) = 45.35 degrees
    def test_two_pole_above_limit(self):
        margin, crossing = phase_margin(FREQUENCIES, two_pole(0.99e6))
        self.assertAlmostEqual(margin, 45.35, delta=0.01)
        self.assertAlmostEqual(crossing / 0.99e6, 1, delta=1e-3)
        self.assertGreaterEqual(margin, LIMIT_DEG)

    # 180 - atan(1010) - atan(1.01) = 44.77 degrees
    def test_two_pole_below_limit(self):
        margin, crossing = phase_margin(FREQUENCIES, two_pole(1.01e6))
        self.assertAlmostEqual(margin, 44.77, delta=0.01)
        self.assertAlmostEqual(crossing / 1.01e6, 1, delta=1e-3)
        self.assertLess(margin, LIMIT_DEG)

    # past -180 degrees the phase must keep unwrapping: a third pole at
    # 1 MHz with the crossing at 2 MHz gives 180 - 89.97 - 2 atan(2) = -36.84
    def test_negative_margin(self):
        gains = [gain * abs(1 + 2j) / (1 + 1j * frequency / 1e6)
                 for gain, frequency in zip(two_pole(2e6), FREQUENCIES)]
        margin, crossing = phase_margin(FREQUENCIES, gains)
        self.assertAlmostEqual(margin, -36.84, delta=0.02)
        self.assertAlmostEqual(crossing / 2e6, 1, delta=1e-3)

    def test_always_below_unity(self):
        with self.assertRaises(BenchError):
            phase_margin(FREQUENCIES, [0.5 / (1 + 1j * frequency / 1e3) for frequency in FREQUENCIES])

    def test_always_above_unity(self):
        with self.assertRaises(BenchError):
            phase_margin(FREQUENCIES, [1e9 / (1 + 1j * frequency / 1e3) for frequency in FREQUENCIES])

    # a band-pass loop, 10 jf/100k / ((1 + jf/100k)(1 + jf/1M)), rises
    # through unity near 10 kHz and falls through it near 10 MHz
    def test_two_crossings(self):
        gains = [10 * (1j * frequency / 1e5) / ((1 + 1j * frequency / 1e5) * (1 + 1j * frequency / 1e6))
                 for frequency in FREQUENCIES]
        with self.assertRaisesRegex(BenchError, "2 times"):
            phase_margin(FREQUENCIES, gains)

    def test_rising_crossing(self):
        with self.assertRaisesRegex(BenchError, "rises"):
            phase_margin(FREQUENCIES, [1j * frequency / 1e5 for frequency in FREQUENCIES])

    def test_falling_frequencies(self):
        with self.assertRaises(BenchError):
            phase_margin(FREQUENCIES[::-1], two_pole(1e6)[::-1])

    def test_gain_not_finite(self):
        gains = two_pole(1e6)
        gains[100] = complex(math.nan, 0)
        with self.assertRaises(BenchError):
            phase_margin(FREQUENCIES, gains)

    def test_garbled_data(self):
        with self.assertRaisesRegex(BenchError, "unread line"):
            read_loop(CASES / "loops_garbled.txt", 3)

    def test_short_data(self):
        with self.assertRaisesRegex(BenchError, "points"):
            read_loop(CASES / "loops_short.txt", 321)


class Breaks(unittest.TestCase):
    def test_schematic(self):
        text, driving = broken((ROOT / "blocks/csa/csa.spice").read_text())
        self.assertEqual(driving, {"main": "in", "conveyor": "xdut.conveyor_out"})
        body = re.search(r"^\.subckt csa .*?^\.ends", text, re.MULTILINE | re.DOTALL).group(0)
        for line in ("xinput F main_gate VDD VDD input_p", "lmain IN main_gate 1e-12",
                     "xinput_replica main_copy1 main_replica VDD VDD input_p", "emain_copy1 main_copy1 VSS F VSS 1",
                     "xdivider_n X conveyor_gate divided VSS VSS mirror_n_20to1",
                     "lconveyor conveyor_out conveyor_gate 1e-12",
                     "xdivider_n_replica conveyor_copy1 conveyor_replica conveyor_copy3 VSS VSS mirror_n_20to1"):
            with self.subTest(line=line):
                self.assertEqual(body.splitlines().count(line), 1)

    def test_standin_lower_case(self):
        text, driving = broken((CASES / "loops_standin.spice").read_text())
        self.assertEqual(driving, {"main": "in", "conveyor": "xdut.conveyor_out"})
        self.assertIn("xdivider_n x conveyor_gate divided vss vss mirror_n_20to1\n", text)

    def test_no_csa(self):
        with self.assertRaisesRegex(BenchError, "0 definitions of csa"):
            broken((CASES / "loops_no_csa.spice").read_text())

    def test_no_mo(self):
        with self.assertRaisesRegex(BenchError, "0 instances xdivider_n"):
            broken((CASES / "loops_no_mo.spice").read_text())

    def test_mo_off_pair_output(self):
        with self.assertRaisesRegex(BenchError, "MO"):
            broken((CASES / "loops_mo_on_load.spice").read_text())

    def test_gate_off_in(self):
        with self.assertRaisesRegex(BenchError, "M1's gate"):
            broken((CASES / "loops_gate_off_in.spice").read_text())

    def test_one_loop_open(self):
        lines = alters("main", ["main", "conveyor"]).splitlines()
        self.assertIn(f"alter l.xdut.lmain = {OPEN:g}", lines)
        self.assertIn(f"alter l.xdut.lmain_replica = {SHORT:g}", lines)
        self.assertIn(f"alter l.xdut.lconveyor = {SHORT:g}", lines)
        self.assertIn(f"alter l.xdut.lconveyor_replica = {OPEN:g}", lines)
        self.assertIn("alter @v.xdut.vconveyor[acmag] = 0", lines)

    # the study stops before any simulation and exits non-zero
    def test_study_exits_on_garbled_netlist(self):
        with tempfile.TemporaryDirectory() as folder:
            header = Path(folder, "header.spice")
            header.write_text("* no kit\n")
            settings = {"SIGNOFF_DIR": folder, "SIGNOFF_HEADER": str(header),
                        "SIGNOFF_NETLIST": str(CASES / "loops_no_csa.spice"), "SIGNOFF_VDD": "1.8"}
            result = subprocess.run([sys.executable, str(ROOT / "study/csa_loops.py")], cwd=ROOT,
                                    env={**os.environ, **settings}, capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("definitions of csa", result.stderr)


class LoopsSchematic(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.code, cls.output, cls.runs = simulate(CORNERS)
        for corner, figures in sorted(cls.runs.items()):
            print(f"loops {corner}: " + ", ".join(f"{name} {values}" for name, values in figures.items()),
                  file=sys.stderr)

    def figure(self, corner, name):
        if corner not in self.runs:
            self.fail(f"no command.log at {corner}:\n{self.output}")
        values = self.runs[corner].get(name, [])
        if len(values) != 1:
            self.fail(f"{corner} printed {name} {len(values)} times")
        return values[0]

    def test_every_corner_read(self):
        self.assertEqual(self.code, 0, self.output)
        self.assertEqual(sorted(self.runs), sorted(CORNERS), self.output)
        for corner in CORNERS:
            with self.subTest(corner=corner):
                self.assertEqual(sorted(self.runs[corner]), sorted(FIGURES))
                self.assertTrue(all(len(values) == 1 for values in self.runs[corner].values()))

    def test_main_crossing_against_hand(self):
        self.assertAlmostEqual(self.figure("tt", "ugf_main_mhz") / HAND_UGF_MHZ, 1, delta=0.25)

    def test_main_margin(self):
        for corner in CORNERS:
            with self.subTest(corner=corner):
                self.assertGreaterEqual(self.figure(corner, "pm_main_deg"), LIMIT_DEG)

    def test_conveyor_margin_tt(self):
        self.assertGreaterEqual(self.figure("tt", "pm_conveyor_deg"), LIMIT_DEG)

    def test_conveyor_margin_ss_cold(self):
        self.assertGreaterEqual(self.figure("ss_cold", "pm_conveyor_deg"), LIMIT_DEG)

    def test_conveyor_margin_ss_hot(self):
        self.assertGreaterEqual(self.figure("ss_hot", "pm_conveyor_deg"), LIMIT_DEG)

    def test_conveyor_margin_ff_cold(self):
        self.assertGreaterEqual(self.figure("ff_cold", "pm_conveyor_deg"), LIMIT_DEG)

    def test_conveyor_margin_ff_hot(self):
        self.assertGreaterEqual(self.figure("ff_hot", "pm_conveyor_deg"), LIMIT_DEG)


if __name__ == "__main__":
    unittest.main()
