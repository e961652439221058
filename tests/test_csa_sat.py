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
    "margin_input_mv": 660,  # 1.16 - (1.0 - 0.5)
    "margin_sink_mv": 240,  # 0.34 - (0.6 - 0.5)
    "margin_cascode_n_mv": 210,  # 0.41 - (0.7 - 0.5)
    "margin_source_p_mv": 180,  # 0.25 - (0.57 - 0.5)
    "margin_cascode_p_mv": 170,  # 0.4 - (0.73 - 0.5)
    "margin_follower_mv": 1250,  # 1.45 - (0.7 - 0.5)
    "margin_replica_mv": 1200,  # 1.45 - (0.75 - 0.5)
    "margin_conveyor_a_mv": 300,  # 0.4 - (0.6 - 0.5)
    "margin_conveyor_b_mv": 280,  # 0.4 - (0.62 - 0.5)
    "margin_conveyor_load_mv": 400,  # 0.5 - (0.6 - 0.5)
    "margin_divider_mo_mv": 310,  # 0.35 - (0.54 - 0.5)
    "margin_divider_n_mv": 950,  # 1.0 - (0.55 - 0.5)
    "margin_divider_p_mv": 690,  # 0.95 - (0.76 - 0.5)
    "margin_compensation_p_mv": 1000,  # 1.4 - (0.9 - 0.5)
    "margin_compensation_n_mv": 750,  # 0.85 - (0.6 - 0.5)
    "margin_bias_tail_mv": 300,  # 0.8 - (1.0 - 0.5)
    "margin_bias_sink_mv": 500,  # 0.8 - (0.8 - 0.5)
    "margin_bias_casn_mv": 400,  # 0.6 - (0.7 - 0.5)
    "margin_bias_conveyor_mv": 600,  # 0.9 - (0.8 - 0.5)
    "margin_bias_ib_mv": 700,  # 1.45 - (1.25 - 0.5)
    "margin_bias_follow_mv": 150,  # 0.35 - (0.7 - 0.5)
    "margin_bias_replica_mv": 200,  # 0.35 - (0.65 - 0.5)
    "margin_bias_ibcopy_mv": 800,  # 1.05 - (0.75 - 0.5)
    "margin_bias_source_mv": 350,  # 0.8 - (0.95 - 0.5)
    "margin_bias_casp_mv": 250,  # 0.6 - (0.85 - 0.5)
}

# cells of the CSA that hold no device that must stay saturated
UNPROBED = {"diode_n", "diode_n_short", "diode_p4", "cap_n_filter", "cap_p_filter"}

FIGURE = re.compile(r"^(\w+_mv) = (\S+)$")
LEAST = re.compile(r"^least margin at ((?:xbias\.)?\w+\.xm\d+) (\w+)$")
BLOCK = re.compile(r"^foreach leaf (.*)\n\s*let margin = (.*)$", re.MULTILINE)


def read_log(text):
    figures = {}
    least = []
    for line in text.splitlines():
        line = line.strip()
        if "_mv" in line:
            found = FIGURE.match(line)
            if found is None:
                raise AssertionError(f"unread figure line in command.log: {line}")
            figures.setdefault(found.group(1), []).append(float(found.group(2)))
        elif line.startswith("least margin"):
            found = LEAST.match(line)
            if found is None:
                raise AssertionError(f"unread device line in command.log: {line}")
            least.append(found.groups())
    return figures, least


def simulate(config, corners, defines=None, jobs=1):
    """Run the sat bench on the schematics and return the exit code, the output and, for each corner that left a command.log, its figures and the named device."""
    command = ["signoff", "sim", config, "sat", "--schematic", "--corner", ",".join(corners), "-j", str(jobs)]
    for name, value in (defines or {}).items():
        command += ["-D", f"{name}={value}"]
    runs = {}
    with tempfile.TemporaryDirectory() as folder:
        result = subprocess.run(
            command + ["--out", folder],
            cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True, text=True,
        )
        for corner in corners:
            log = Path(folder, "spec", "sat", corner, "command.log")
            if log.is_file():
                runs[corner] = read_log(log.read_text())
    return result.returncode, result.stdout + result.stderr, runs


def meets_limit(margin_mv):
    return margin_mv >= LIMIT_MV


def check_run(case, figures, least):
    """Every margin once, the least of them as sat_margin_mv, and the named device's own margin equal to it."""
    case.assertEqual(sorted(figures), sorted([*LEGS_MV, "sat_margin_mv"]))
    case.assertTrue(all(len(values) == 1 for values in figures.values()), figures)
    case.assertEqual(len(least), 1, least)
    margin = figures["sat_margin_mv"][0]
    case.assertEqual(margin, min(figures[name][0] for name in LEGS_MV))
    case.assertEqual(figures[f"margin_{least[0][1]}_mv"][0], margin, least)


class CsaSatSchematic(unittest.TestCase):
    # one run of the CSA takes about half a minute for its power-up on one core,
    # so the five corners share three
    @classmethod
    def setUpClass(cls):
        cls.code, cls.output, cls.runs = simulate("study/csa.toml", CORNERS, jobs=3)

    def test_every_corner_read(self):
        self.assertEqual(self.code, 0, self.output)
        self.assertEqual(sorted(self.runs), sorted(CORNERS), self.output)
        for corner in CORNERS:
            with self.subTest(corner=corner):
                figures, least = self.runs[corner]
                check_run(self, figures, least)

    def test_margin_at_every_corner(self):
        self.assertEqual(sorted(self.runs), sorted(CORNERS), self.output)
        for corner in CORNERS:
            with self.subTest(corner=corner):
                figures, least = self.runs[corner]
                margin = figures["sat_margin_mv"][0]
                self.assertTrue(meets_limit(margin), f"{corner}: {margin} mV at {least[0]}")


class CsaSatDeck(unittest.TestCase):
    deck = (ROOT / "study/csa_sat.sp").read_text()

    # both study decks take the checked quiescent point of the benches and
    # solve its .op once, with no power-up of their own
    def test_operating_point_of_the_benches(self):
        config = (ROOT / "study/csa.toml").read_text()
        for name in ("sat", "op"):
            deck = (ROOT / f"study/csa_{name}.sp").read_text()
            with self.subTest(deck=name):
                self.assertIn(f'command = "python3 bench/quiescent.py study/csa_{name}.sp"', config)
                self.assertEqual(re.findall(r"(?im)^\s*\.?(op|tran|nodeset|ic)\b", deck), ["op"])
                self.assertRegex(deck, r"(?m)^print in_op out_op x_op$")

    def test_bias_leaves_as_in_bias_study(self):
        own = (ROOT / "study/bias_sat.sp").read_text()
        leaves = [found for found, _ in BLOCK.findall(own)]
        probed = [found for found, line in BLOCK.findall(self.deck) if "@m.xdut.xbias." in line]
        self.assertEqual(probed, leaves)

    # each probed leaf of the CSA's own cells must exist in the built cell, and
    # its margin must read the nets on its drain and source
    def test_leaves_and_nets(self):
        schematic = (ROOT / "blocks/csa/csa.spice").read_text().lower()
        body = re.search(r"^\.subckt csa (.*?)^\.ends", schematic, re.MULTILINE | re.DOTALL)
        ports = {"in": "in", "out": "out", "vdd": "vdd", "vss": "0"}
        instances = {}
        for line in body.group(1).splitlines():
            words = line.split()
            if words and words[0].startswith("x"):
                instances[words[0]] = words[1:]

        probed = set()
        for leaves, line in BLOCK.findall(self.deck):
            if "@m.xdut.xbias." in line:
                continue
            instance, model = re.search(r"@m\.xdut\.(\w+)\.\{\$leaf\}\.m(\w+)\[vdsat\]", line).groups()
            words = instances[instance]
            cell = words[-1]
            netlist = (ROOT / "build/lib" / f"{cell}.spice").read_text().lower()
            inner = re.search(rf"^\.subckt {cell} (.*)$", netlist, re.MULTILINE).group(1).split()
            connection = {pin: ports.get(net, net) for pin, net in zip(inner, words[:-1])}
            nodes = [node.removeprefix("xdut.") for node in re.findall(r"v\(([\w.]+)\)", line)]
            for leaf in leaves.split():
                with self.subTest(instance=instance, leaf=leaf):
                    drain, _, source, _, built = re.search(rf"^{leaf} (.*)$", netlist, re.MULTILINE).group(1).split()[:5]
                    self.assertEqual(built, model)
                    drain, source = connection[drain], connection[source]
                    if "nfet" in model:
                        expected = [drain] if source == "0" else [drain, source]
                    else:
                        expected = [source, drain]
                    self.assertEqual(nodes, expected, line)
            probed.add(instance)

        devices = set()
        for instance, words in instances.items():
            cell = words[-1]
            path = ROOT / "build/lib" / f"{cell}.spice"
            if path.is_file() and cell not in UNPROBED and re.search(r"^XM\d+ ", path.read_text(), re.MULTILINE):
                devices.add(instance)
        self.assertEqual(probed, devices)


class CsaSatCalibration(unittest.TestCase):
    def run_case(self, case):
        code, output, runs = simulate("tests/csa_sat_calibration.toml", ["tt"], {"case": case})
        self.assertEqual(code, 0, output)
        self.assertIn("tt", runs, output)
        figures, least = runs["tt"]
        check_run(self, figures, least)
        return {name: values[0] for name, values in figures.items()}, least[0]

    def check(self, figures, expected):
        for name, value in expected.items():
            self.assertAlmostEqual(figures[name], value, delta=0.5, msg=name)

    # the deck may print figures before the run is voided, so only the exit
    # code and signoff's own output count
    def check_void(self, case, reason):
        code, output, _ = simulate("tests/csa_sat_calibration.toml", ["tt"], {"case": case})
        self.assertNotEqual(code, 0, output)
        self.assertNotIn("_mv=", output)
        self.assertRegex(output, reason)

    def test_every_device(self):
        figures, least = self.run_case("legs")
        self.check(figures, {**LEGS_MV, "sat_margin_mv": 150})
        self.assertEqual(least, ("xbias.xsinks.xm2", "bias_follow"))

    def test_just_under_limit(self):
        figures, least = self.run_case("49")
        # 0.25 - (0.701 - 0.5)
        self.check(figures, {**LEGS_MV, "margin_source_p_mv": 49, "sat_margin_mv": 49})
        self.assertEqual(least, ("xsource_p.xm1", "source_p"))
        self.assertFalse(meets_limit(figures["sat_margin_mv"]))

    def test_just_over_limit(self):
        figures, least = self.run_case("51")
        # 0.25 - (0.699 - 0.5)
        self.check(figures, {**LEGS_MV, "margin_source_p_mv": 51, "sat_margin_mv": 51})
        self.assertEqual(least, ("xsource_p.xm1", "source_p"))
        self.assertTrue(meets_limit(figures["sat_margin_mv"]))

    # the input device is probed first and the bias generator's CASP xm19 last
    def test_least_on_first_probed(self):
        figures, least = self.run_case("first")
        expected = {
            **LEGS_MV,
            "margin_input_mv": 80,  # 1.16 - (1.58 - 0.5)
            "margin_bias_casp_mv": 90,  # xm19 0.6 - (1.01 - 0.5)
            "sat_margin_mv": 80,
        }
        self.check(figures, expected)
        self.assertEqual(least, ("xinput.xm1", "input"))

    def test_least_on_last_probed(self):
        figures, least = self.run_case("last")
        expected = {
            **LEGS_MV,
            "margin_input_mv": 90,  # 1.16 - (1.57 - 0.5)
            "margin_bias_casp_mv": 80,  # xm19 0.6 - (1.02 - 0.5)
            "sat_margin_mv": 80,
        }
        self.check(figures, expected)
        self.assertEqual(least, ("xbias.xsinks.xm19", "bias_casp"))

    # the guards on the degenerated arrays' sources, just inside and just past
    # the rails
    def test_sink_source_inside(self):
        figures, least = self.run_case("sink_s_inside")
        # 0.64 + 0.09 - (0.6 - 0.5)
        self.check(figures, {**LEGS_MV, "margin_sink_mv": 630, "sat_margin_mv": 150})
        self.assertEqual(least, ("xbias.xsinks.xm2", "bias_follow"))

    def test_sink_source_below_ground(self):
        self.check_void("sink_s_below", r"v\(xdut\.sink_s\) at -0\.11 V is outside the rails")

    def test_output_source_inside(self):
        figures, least = self.run_case("source_s_inside")
        # 1.89 - 1.45 - (0.57 - 0.5)
        self.check(figures, {**LEGS_MV, "margin_source_p_mv": 370, "sat_margin_mv": 150})
        self.assertEqual(least, ("xbias.xsinks.xm2", "bias_follow"))

    def test_output_source_above_supply(self):
        self.check_void("source_s_above", r"v\(xdut\.source_s\) at 1\.91 V is outside the rails")

    def test_garbled_netlist(self):
        self.check_void("garbled", r"ngspice failed in powerup\.sp")

    def test_lost_leaf(self):
        self.check_void("lost_leaf", r"no such device or model name m\.xdut\.xdivider_n\.xm12")

    def test_false_root(self):
        self.check_void("false_root", r"v\(xdut\.x\) at -0\.57 V is outside the rails")

    def test_missing_netlist(self):
        self.assertFalse((ROOT / "tests/cases/csa_sat_missing.spice").exists())
        self.check_void("missing", r"csa_sat_missing\.spice")


if __name__ == "__main__":
    unittest.main()
