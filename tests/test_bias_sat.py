import re
import subprocess
import tempfile
import unittest
from pathlib import Path

from calibration import ROOT

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
LIMIT_MV = 50

# the stand-ins' hand values, in mV, with VDD 1.8 V and |Vto| 0.5 V:
# Vsd - (Vsg - 0.5) for a pfet leaf, Vds - (Vgs - 0.5) for an nfet leaf
LEGS_MV = {
    "margin_tail_mv": 300,  # 0.8 - (1.0 - 0.5), the tail held at 1.0 V
    "margin_sink_mv": 500,  # 0.68 - (0.68 - 0.5)
    "margin_casn_mv": 400,  # 0.41 - (0.51 - 0.5)
    "margin_conveyor_mv": 600,  # 0.9 - (0.8 - 0.5)
    "margin_ib_mv": 700,  # 1.46 - (1.26 - 0.5)
    "margin_follow_mv": 150,  # 0.34 - (0.69 - 0.5)
    "margin_replica_mv": 200,  # 0.34 - (0.64 - 0.5)
    "margin_ibcopy_mv": 800,  # 0.87 - (0.57 - 0.5)
    "margin_source_mv": 350,  # 1.12 - (1.27 - 0.5)
    "margin_casp_mv": 250,  # 0.85 - (1.1 - 0.5)
}

FIGURE = re.compile(r"^(\w+_mv) = (\S+)$")
LEAST = re.compile(r"^least margin at (xsources\.xm\d+|xsinks\.xm\d+) (\w+)$")


def read_log(text):
    figures = {}
    least = []
    for line in text.splitlines():
        line = line.strip()
        if "_mv" in line:
            found = FIGURE.match(line)
            if found is None:
                raise AssertionError(f"unread figure line in run.log: {line}")
            figures.setdefault(found.group(1), []).append(float(found.group(2)))
        elif line.startswith("least margin"):
            found = LEAST.match(line)
            if found is None:
                raise AssertionError(f"unread device line in run.log: {line}")
            least.append(found.groups())
    return figures, least


def simulate(config, corners, defines=None):
    """Run the sat bench on the schematics and return the exit code, the output and, for each corner that left a run.log, its figures and the named device."""
    command = ["signoff", "sim", config, "sat", "--schematic", "--corner", ",".join(corners), "-j", "1"]
    for name, value in (defines or {}).items():
        command += ["-D", f"{name}={value}"]
    runs = {}
    with tempfile.TemporaryDirectory() as folder:
        result = subprocess.run(
            command + ["--out", folder],
            cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300,
        )
        for corner in corners:
            log = Path(folder, "spec", "sat", corner, "run.log")
            if log.is_file():
                runs[corner] = read_log(log.read_text())
    return result.returncode, result.stdout + result.stderr, runs


def meets_limit(margin_mv):
    return margin_mv >= LIMIT_MV


class BiasSatSchematic(unittest.TestCase):
    def test_margin_at_every_corner(self):
        code, output, runs = simulate("study/bias.toml", CORNERS)
        self.assertEqual(code, 0, output)
        self.assertEqual(sorted(runs), sorted(CORNERS), output)
        for corner in CORNERS:
            with self.subTest(corner=corner):
                figures, least = runs[corner]
                self.assertEqual(sorted(figures), sorted([*LEGS_MV, "sat_margin_mv"]), output)
                self.assertTrue(all(len(values) == 1 for values in figures.values()), figures)
                self.assertEqual(len(least), 1, output)
                margin = figures["sat_margin_mv"][0]
                self.assertEqual(margin, min(figures[name][0] for name in LEGS_MV))
                self.assertTrue(meets_limit(margin), f"{corner}: {margin} mV at {least[0]}")

    def test_holds_as_in_bias_bench(self):
        hold = re.compile(r"^(v\w+ \w+ 0 dc [\d.]+|xdut .*)", re.MULTILINE)
        bench = hold.findall((ROOT / "bench/bias.sp").read_text())
        deck = hold.findall((ROOT / "study/bias_sat.sp").read_text())
        self.assertEqual(len(deck), 10)
        self.assertEqual(deck, bench)

    # every leaf on an output of csa_bias or on the tail, from the built
    # mirrors, must stand in the deck's lists
    def test_every_leaf_probed(self):
        schematic = (ROOT / "blocks/csa/bias.spice").read_text()
        ports = re.search(r"^\.subckt csa_bias (.*)$", schematic, re.MULTILINE).group(1).lower().split()
        nets = {port for port in ports if port not in ("vdd", "vss")} | {"amp_tail"}
        built = {}
        for instance in ("xsources", "xsinks"):
            words = re.search(rf"^{instance} (.*)$", schematic, re.MULTILINE).group(1).lower().split()
            cell = words[-1]
            netlist = (ROOT / "build/lib" / f"{cell}.spice").read_text()
            inner = re.search(rf"^\.subckt {cell} (.*)$", netlist, re.MULTILINE | re.IGNORECASE).group(1).lower().split()
            connection = dict(zip(inner, words[:-1]))
            for leaf, drain in re.findall(r"^(XM\d+) (\S+)", netlist, re.MULTILINE):
                net = connection[drain.lower()]
                if net in nets:
                    built.setdefault((instance, net), set()).add(leaf.lower())

        deck = (ROOT / "study/bias_sat.sp").read_text()
        probed = {}
        for leaves, line in re.findall(r"^foreach leaf (.*)\n\s*let margin = (.*)$", deck, re.MULTILINE):
            net = re.findall(r"v\((?:xdut\.)?(\w+)\)", line)[-1]
            instance = re.search(r"@m\.xdut\.(\w+)\.", line).group(1)
            probed[(instance, net)] = set(leaves.split())
        self.assertEqual(probed, built)


class BiasSatCalibration(unittest.TestCase):
    def run_case(self, case):
        code, output, runs = simulate("tests/bias_sat_calibration.toml", ["tt"], {"case": case})
        self.assertEqual(code, 0, output)
        self.assertIn("tt", runs, output)
        figures, least = runs["tt"]
        self.assertEqual(sorted(figures), sorted([*LEGS_MV, "sat_margin_mv"]), output)
        self.assertTrue(all(len(values) == 1 for values in figures.values()), figures)
        self.assertEqual(len(least), 1, output)
        return {name: values[0] for name, values in figures.items()}, least[0]

    def check(self, figures, expected):
        for name, value in expected.items():
            self.assertAlmostEqual(figures[name], value, delta=0.5, msg=name)

    # the deck prints its figures before the run is voided, so only the
    # exit code and signoff's own output count
    def check_void(self, case):
        code, output, _ = simulate("tests/bias_sat_calibration.toml", ["tt"], {"case": case})
        self.assertNotEqual(code, 0, output)
        self.assertNotIn("_mv=", output)

    def test_every_leg(self):
        figures, least = self.run_case("legs")
        self.check(figures, {**LEGS_MV, "sat_margin_mv": 150})
        self.assertEqual(least, ("xsinks.xm2", "follow"))

    def test_just_under_limit(self):
        figures, least = self.run_case("49")
        # 0.34 - (0.791 - 0.5) on both REPLICA leaves
        expected = {**LEGS_MV, "margin_replica_mv": 49, "sat_margin_mv": 49}
        self.check(figures, expected)
        self.assertEqual(least, ("xsinks.xm8", "replica"))
        self.assertFalse(meets_limit(figures["sat_margin_mv"]))

    def test_just_over_limit(self):
        figures, least = self.run_case("51")
        # 0.34 - (0.789 - 0.5) on both REPLICA leaves
        expected = {**LEGS_MV, "margin_replica_mv": 51, "sat_margin_mv": 51}
        self.check(figures, expected)
        self.assertEqual(least, ("xsinks.xm8", "replica"))
        self.assertTrue(meets_limit(figures["sat_margin_mv"]))

    # the tail is probed first and CASP's xm19 last
    def test_least_on_first_probed(self):
        figures, least = self.run_case("first")
        expected = {
            **LEGS_MV,
            "margin_tail_mv": 80,  # 0.8 - (1.22 - 0.5)
            "margin_casp_mv": 85,  # xm10 0.85 - (1.265 - 0.5), xm19 0.85 - (1.26 - 0.5) = 0.09
            "sat_margin_mv": 80,
        }
        self.check(figures, expected)
        self.assertEqual(least, ("xsources.xm17", "amp_tail"))

    def test_least_on_last_probed(self):
        figures, least = self.run_case("last")
        expected = {
            **LEGS_MV,
            "margin_tail_mv": 90,  # 0.8 - (1.21 - 0.5)
            "margin_casp_mv": 80,  # xm19 0.85 - (1.27 - 0.5), xm10 as in every leg
            "sat_margin_mv": 80,
        }
        self.check(figures, expected)
        self.assertEqual(least, ("xsinks.xm19", "casp"))

    def test_garbled_netlist(self):
        self.check_void("garbled")

    def test_lost_leaf(self):
        self.check_void("lost_leaf")

    def test_missing_netlist(self):
        self.assertFalse((ROOT / "tests/cases/bias_sat_missing.spice").exists())
        self.check_void("missing")


if __name__ == "__main__":
    unittest.main()
