import itertools
import re
import shutil
import subprocess
import tomllib
import unittest
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from calibration import row

ROOT = Path(__file__).resolve().parent.parent
RUNS = Path("build/tests/bias_copies")

with open(ROOT / "signoff/csa_pad.toml", "rb") as file:
    LIBRARY = tomllib.load(file)["library"]["cells"]
RESISTORS = [cell for cell in LIBRARY if cell.startswith("res_")]
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]

SEGMENT = re.compile(r"^(X\S+ .* sky130_fd_pr__res_xhigh_po_\w+ .*\bl=)([0-9.]+)(.*)$", re.MULTILINE)
FIGURE = re.compile(r"^(\w+) = (\S+)$")

# a reference with no current left after the ramp
DEAD_UA = 0.01

CONFIG = """include = "signoff/csa_pad.limits.toml"

[[cell]]
name = "csa_bias"
layout = ""
schematic = "{bias}"
{cells}
[library]
cells = [{library}]
layout = "build/lib/{{cell}}.mag"
mag_path = ["leaf"]
schematic = "build/lib/{{cell}}.spice"

[[bench]]
name = "bias"
deck = "{deck}"
"""

CELL = """
[[cell]]
name = "{name}"
layout = ""
schematic = "{schematic}"
"""


def k_t(temp, tc1=-2.47e-3, tc2=2.7e-6):
    return 1 + tc1 * (temp - 25) + tc2 * (temp - 25) ** 2


def scaled(cell, factor):
    """The built netlist of a resistor with the l= of every res_xhigh_po segment times factor."""
    text = (ROOT / "build/lib" / f"{cell}.spice").read_text()
    copy, count = SEGMENT.subn(lambda found: f"{found[1]}{float(found[2]) * factor:.6g}{found[3]}", text)
    if count == 0:
        raise AssertionError(f"no res_xhigh_po segment in build/lib/{cell}.spice")
    return copy


def edited(text, drop=(), replace=None, add=()):
    """csa_bias with instances dropped or replaced by name and lines added before .ends."""
    replace = replace or {}
    lines = []
    found = set()
    for line in text.splitlines():
        name = line.split()[0].lower() if line.split() else ""
        if name in drop:
            found.add(name)
            continue
        if name in replace:
            found.add(name)
            line = replace[name]
        if name == ".ends":
            lines.extend(add)
        lines.append(line)
    missing = (set(drop) | set(replace)) - found
    if missing:
        raise AssertionError(f"csa_bias has no instance {', '.join(sorted(missing))}")
    return "\n".join(lines) + "\n"


def configure(name, cells=None, bias=None, deck=None):
    """Write the copies and a configuration under RUNS/name; return the configuration's path from the root."""
    folder = RUNS / name
    shutil.rmtree(ROOT / folder, ignore_errors=True)
    (ROOT / folder).mkdir(parents=True)
    cells = cells or {}
    entries = ""
    for cell, text in cells.items():
        (ROOT / folder / f"{cell}.spice").write_text(text)
        entries += CELL.format(name=cell, schematic=folder / f"{cell}.spice")
    if bias is not None:
        (ROOT / folder / "bias.spice").write_text(bias)
    if deck is not None:
        (ROOT / folder / "bias.sp").write_text(deck)
    library = ", ".join(f'"{cell}"' for cell in LIBRARY if cell not in cells)
    config = folder / "config.toml"
    (ROOT / config).write_text(CONFIG.format(
        bias=folder / "bias.spice" if bias is not None else "blocks/csa/bias.spice",
        cells=entries,
        library=library,
        deck=folder / "bias.sp" if deck is not None else "bench/bias.sp",
    ))
    return config


def run_log(config, corner):
    """The run.log of the one run under the corner's folder, whose name signoff extends by any --at setting."""
    logs = list((ROOT / config.parent / "out" / corner / "spec/bias").glob(f"{corner}*/run.log"))
    if len(logs) != 1:
        raise AssertionError(f"{len(logs)} run logs for {corner} under {config.parent}")
    return logs[0]


def simulate(config, corners=CORNERS, at=()):
    """Run the bias bench on the schematics at each corner, the corners side by side; return the figures of each
    run.log, or None where the bench voided the run because its .op found no solution at the set supply."""
    def run(corner):
        command = [
            "signoff", "sim", str(config), "bias", "--schematic", "--corner", corner,
            "--samples", "0", "-j", "1", "--out", str(config.parent / "out" / corner),
        ]
        for setting in at:
            command += ["--at", setting]
        result = subprocess.run(
            command, cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=600,
        )
        output = result.stdout + result.stderr
        if result.returncode != 0 and "vector no_such_vector is not available" in output:
            return None
        if result.returncode != 0:
            raise AssertionError(f"signoff sim failed at {corner}:\n{output}")
        if not re.search(rf"^bias {corner}\b.*: ", output, re.MULTILINE):
            raise AssertionError(f"no figures at {corner}:\n{output}")
        figures = {}
        for line in run_log(config, corner).read_text().splitlines():
            found = FIGURE.match(line.strip())
            if found is not None:
                figures[found[1]] = float(found[2])
        return figures

    with ThreadPoolExecutor(max_workers=len(corners)) as pool:
        return dict(zip(corners, pool.map(run, corners)))


def subckt(text, name):
    """Ports and device lines of a subckt, lower case, continuations joined, comments dropped."""
    lines = []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    ports = None
    devices = []
    for line in lines:
        words = line.lower().split()
        if words[:2] == [".subckt", name]:
            ports = words[2:]
        elif ports is None or not words or words[0].startswith("*"):
            continue
        elif words[0] == ".ends":
            return ports, devices
        else:
            devices.append(words)
    raise AssertionError(f"no complete subckt {name}")


def loop_differences(bias, loop):
    """Lines where csa_bias_open of the loop deck is not csa_bias with the driver's gate on BREAK and amp_out on AMP."""
    ports, devices = subckt(bias, "csa_bias")
    open_ports, open_devices = subckt(loop, "csa_bias_open")
    driver_ports, _ = subckt((ROOT / "build/lib/driver_n.spice").read_text(), "driver_n")
    gate = 1 + driver_ports.index("g")

    expected = []
    for words in devices:
        words = ["amp" if word == "amp_out" else word for word in words]
        if words[0] == "xdriver":
            words[gate] = "break"
        expected.append(words)
    differences = [
        (" ".join(want or []), " ".join(have or []))
        for want, have in itertools.zip_longest(expected, open_devices)
        if want != have
    ]
    if open_ports != ports + ["break", "amp"]:
        differences.append((" ".join(ports + ["break", "amp"]), " ".join(open_ports)))
    return differences


# the .op figures alone are read here, so the power-up runs with steps of
# 1 us, which costs a fiftieth of the bench's 20 ns
OP_ONLY = ("step_limit=1u",)

# the start-up copies end dead, low or normal, states that hold still, so
# their power-ups run with steps of 100 ns, a fifth of the bench's cost;
# such steps still show the swing of the leg without its 2 pF (doc/bias.rst)
STEADY_ENDS = ("step_limit=100n",)


class ResistorTemperature(unittest.TestCase):
    """The k(T) of the bench against a second simulation with every res_xhigh_po body shortened by k(125 C)."""

    @classmethod
    def setUpClass(cls):
        cls.unchanged = simulate(configure("unchanged_ss_hot"), ["ss_hot"], at=OP_ONLY)["ss_hot"]

    def copy(self, name, factor):
        config = configure(name, cells={cell: scaled(cell, factor) for cell in RESISTORS})
        figures = simulate(config, ["ss_hot"], at=OP_ONLY)["ss_hot"]
        return figures["iref_ua"] / self.unchanged["iref_tc_ua"] - 1

    def test_body_coefficient(self):
        self.assertAlmostEqual(self.unchanged["k_t"], 0.78, delta=1e-6)
        self.assertLess(abs(self.copy("body_k", k_t(125))), 0.02)

        # the run read the copies, not the built cells
        cells = (run_log(RUNS / "body_k/config.toml", "ss_hot").parent / "cells.spice").read_text()
        self.assertIn("sky130_fd_pr__res_xhigh_po_0p69 l=3.9\n", cells)
        self.assertIn("sky130_fd_pr__res_xhigh_po_0p69 l=18.72\n", cells)
        self.assertNotIn("sky130_fd_pr__res_xhigh_po_0p69 l=5\n", cells)

    def test_wrong_sign(self):
        self.assertGreater(abs(self.copy("body_wrong_sign", k_t(125, tc1=2.47e-3))), 0.02)

    def test_doubled_tc1(self):
        self.assertGreater(abs(self.copy("body_doubled_tc1", k_t(125, tc1=-4.94e-3))), 0.02)


class StartupCopies(unittest.TestCase):
    """csa_bias with its start-up leg removed or replaced, through the VDD ramp of the bias bench."""

    @classmethod
    def setUpClass(cls):
        cls.bias = (ROOT / "blocks/csa/bias.spice").read_text()
        cls.deck = (ROOT / "bench/bias.sp").read_text()
        limits = row("bias_iref_tc")
        cls.normal = (limits["min"], limits["max"])

    def release_copy(self, tails):
        """The start-up leg released on the reference's current alone, with tails of res_start_tail as pull-up."""
        pull = ["VDD"] + [f"start_pull{index}" for index in range(1, tails)] + ["start_out"]
        chain = [
            f"xtail{index or ''} {pull[index]} {pull[index + 1]} VSS res_start_tail" for index in range(tails)
        ]
        return edited(
            self.bias,
            drop={"xsense", "xcompare", "xstart_load", "xtail"},
            add=chain + ["xrelease sense start_out VSS VSS mirror_n_1to1"],
        )

    def assert_fails_row(self, figures, corner):
        if figures is not None:
            self.assertGreater(abs(figures["startup_error_pct"]), row("bias_startup")["max"], corner)

    def assert_normal(self, figures, corner):
        low, high = self.normal
        self.assertGreaterEqual(figures["iref_end_ua"] / figures["k_t"], low, corner)
        self.assertLessEqual(figures["iref_end_ua"] / figures["k_t"], high, corner)

    # the ramp ends with no current wherever the .op is found; where source
    # stepping finds none, the bench voids the run, which fails the row too
    def test_without_leg(self):
        copy = edited(self.bias, drop={"xinject"})
        for corner, figures in simulate(configure("without_leg", bias=copy), at=STEADY_ENDS).items():
            self.assert_fails_row(figures, corner)
            if figures is not None:
                self.assertLess(abs(figures["iref_end_ua"]), DEAD_UA, corner)

    # the pull-up of one res_start_tail lets xinject go only once the sense
    # copy nears its normal current, when the pnps already conduct, so the
    # ramp ends in the normal state wherever the run is not voided. source
    # stepping finds no .op of this copy at some corners, and the bench then
    # voids the run
    def test_release_on_current(self):
        for corner, figures in simulate(configure("release_on_current", bias=self.release_copy(1)), at=STEADY_ENDS).items():
            if figures is not None:
                self.assert_normal(figures, corner)

    # three in series let xinject go at a third of that current, with the
    # pnps still off, and the ramp ends in the low-current state
    def test_release_at_third(self):
        figures = simulate(configure("release_at_third", bias=self.release_copy(3)), ["tt"], at=STEADY_ENDS)["tt"]
        self.assert_fails_row(figures, "tt")
        if figures is not None:
            self.assertLess(figures["iref_end_ua"] / figures["k_t"], self.normal[0] / 2)
            self.assertGreater(figures["iref_end_ua"], DEAD_UA)

    # with 10 Gohm from every node to ground the zero-current state is a dc
    # solution of the copy without the leg, and not of csa_bias
    def test_shunted_state(self):
        deck = self.deck.replace(".control", ".option rshunt=1e10\n\n.control", 1)
        self.assertNotEqual(deck, self.deck)
        copy = edited(self.bias, drop={"xinject"})
        figures = simulate(configure("shunted_without_leg", bias=copy, deck=deck), ["tt"], at=STEADY_ENDS)["tt"]
        self.assertLess(abs(figures["iref_ua"]), DEAD_UA)
        self.assertLess(abs(figures["iref_end_ua"]), DEAD_UA)
        figures = simulate(configure("shunted", deck=deck), ["tt"], at=STEADY_ENDS)["tt"]
        low, high = self.normal
        self.assertTrue(low <= figures["iref_tc_ua"] <= high, figures["iref_tc_ua"])
        self.assert_normal(figures, "tt")


class NodesetCopy(unittest.TestCase):
    """The copy without the start-up leg, its .op started in the zero-current state by a nodeset."""

    # the run is made here, so that a run that fails is an error and not the
    # expected failure below
    @classmethod
    def setUpClass(cls):
        deck = (ROOT / "bench/bias.sp").read_text()
        nodeset = deck.replace(".control", ".nodeset v(xdut.gate)=1.8 v(xdut.a)=0 v(xdut.b)=0\n\n.control", 1)
        if nodeset == deck:
            raise AssertionError("bench/bias.sp has no .control")
        copy = edited((ROOT / "blocks/csa/bias.spice").read_text(), drop={"xinject"})
        cls.figures = simulate(configure("nodeset_without_leg", bias=copy, deck=nodeset), ["tt"], at=OP_ONLY)["tt"]

    # a nodeset alone does not hold the .op in that state: ngspice leaves it
    # for the normal state, by gmin or source stepping
    @unittest.expectedFailure
    def test_zero_current_op(self):
        self.assertIsNotNone(self.figures)
        self.assertLess(abs(self.figures["iref_ua"]), DEAD_UA)


class LoopCopy(unittest.TestCase):
    """csa_bias_open of the loop study against csa_bias."""

    @classmethod
    def setUpClass(cls):
        cls.bias = (ROOT / "blocks/csa/bias.spice").read_text()
        cls.loop = (ROOT / "study/bias_loop.sp").read_text()

    def test_same_lines(self):
        self.assertEqual(loop_differences(self.bias, self.loop), [])

    def test_changed_line(self):
        changed = self.loop.replace("xcomp4 AMP VSS mim_2p", "xcomp4 AMP amp_load mim_2p")
        self.assertNotEqual(changed, self.loop)
        self.assertEqual(
            loop_differences(self.bias, changed), [("xcomp4 amp vss mim_2p", "xcomp4 amp amp_load mim_2p")],
        )

    def test_dropped_line(self):
        dropped = self.loop.replace("xcomp4 AMP VSS mim_2p\n", "")
        self.assertNotEqual(dropped, self.loop)
        self.assertNotEqual(loop_differences(self.bias, dropped), [])

    def test_break_elsewhere(self):
        moved = self.loop.replace("xcomp1 AMP VSS mim_2p", "xcomp1 BREAK VSS mim_2p")
        self.assertNotEqual(moved, self.loop)
        self.assertEqual(len(loop_differences(self.bias, moved)), 1)

    # amp_out inside csa_bias_open would be a net apart from the port AMP
    def test_inner_amplifier_node(self):
        inner = self.loop.replace("xload amp_load AMP", "xload amp_load amp_out")
        self.assertNotEqual(inner, self.loop)
        self.assertEqual(len(loop_differences(self.bias, inner)), 1)

    def test_ports(self):
        swapped = self.loop.replace("VDD VSS BREAK AMP\n", "VDD VSS AMP BREAK\n")
        self.assertNotEqual(swapped, self.loop)
        self.assertEqual(len(loop_differences(self.bias, swapped)), 1)

    def test_missing_subckt(self):
        with self.assertRaises(AssertionError):
            loop_differences(self.bias, self.loop.replace(".ends csa_bias_open", ""))
        with self.assertRaises(AssertionError):
            loop_differences(self.bias.replace("csa_bias", "csa_core"), self.loop)


if __name__ == "__main__":
    unittest.main()
