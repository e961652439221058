import contextlib
import io
import math
import os
import re
import struct
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

from calibration import ROOT

sys.path.insert(0, str(ROOT / "bench"))

import quiescent  # noqa: E402
from quiescent import (  # noqa: E402
    STEPS, BenchError, check_start, compare, compose, last_point, netlist_node, ngspice, operating_point,
    quiet_file, quiet_point, run_settings, spice_number,
)

FIGURE = re.compile(r"^(\w+) = (\S+)$")
CASES = ROOT / "tests/cases"


def run_bench(config, bench, case, at=("cdet=10p", "cload=1p")):
    """One run of a bench at tt on a stand-in, at 10 pF and 1 pF unless told.

    Returns the exit code, signoff's output, the ngspice logs of the run
    and the figures of command.log."""
    command = ["signoff", "sim", config, bench, "--schematic", "--corner", "tt", "-j", "1", "-D", f"case={case}"]
    for setting in at:
        command += ["--at", setting]
    with tempfile.TemporaryDirectory() as folder:
        result = subprocess.run(
            command + ["--out", folder],
            cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300,
        )
        runs = list(Path(folder, "spec", bench).glob("tt*"))
        if len(runs) > 1:
            raise AssertionError(f"{len(runs)} runs of the bench at tt")
        log = Path(runs[0], "command.log") if runs else None
        text = log.read_text() if log and log.is_file() else ""
        spice = "".join(path.read_text() for path in sorted(runs[0].glob("*.out"))) if runs else ""
    figures = {}
    for line in text.splitlines():
        if " = " not in line:
            continue
        found = FIGURE.match(line.strip())
        if found is None:
            raise AssertionError(f"unread figure line in command.log: {line}")
        figures.setdefault(found.group(1), []).append(float(found.group(2)))
    return result.returncode, result.stdout + result.stderr, spice, figures


def write_header(folder, parameters=()):
    header = Path(folder, "header.spice")
    lines = [".temp 27", ".param vdd=1.8"] + [f".param {name}={value:.12g}" for name, value in parameters]
    header.write_text("\n".join(lines) + "\n")
    return header


def settle(case, parameters=(), supply="1.8"):
    """quiet_point on a stand-in of tests/cases, the header at 1.8 V.

    Returns (state, point) or the BenchError, what was printed, and the
    last point of the last power-up."""
    cells = CASES / f"quiescent_{case}.spice"
    if not cells.is_file():
        raise AssertionError(f"missing {cells}")
    with tempfile.TemporaryDirectory(prefix="qb_") as folder:
        header = write_header(folder, parameters)
        printed = io.StringIO()
        with mock.patch.dict(os.environ, {"SIGNOFF_VDD": supply}), contextlib.redirect_stdout(printed):
            try:
                outcome = quiet_point(folder, header, cells, 10e-12, 1e-12)
            except BenchError as error:
                outcome = error
        raw = Path(folder, "powerup.raw")
        end = last_point(raw) if raw.is_file() else None
    return outcome, printed.getvalue(), end


class Settling(unittest.TestCase):
    def assert_passes(self, outcome, printed):
        self.assertIsInstance(outcome, tuple, outcome)
        self.assertEqual(printed, "quiet_step_us = 20\n")

    def assert_voided(self, outcome, printed, reason):
        self.assertIsInstance(outcome, BenchError, outcome)
        self.assertIn("no attempt gave a checked quiescent point", str(outcome))
        lines = printed.splitlines()
        self.assertEqual(len(lines), len(STEPS), printed)
        for line, step in zip(lines, STEPS):
            self.assertRegex(line, f"^the attempt with steps of {step}: {reason}$")


BARE = """\
* bare operating point of a stand-in
.include "{header}"
.include "{cells}"
vsupply vdd 0 dc {{vdd}}
cdet in 0 10p
cload out 0 1p
xdut in out vdd 0 csa
.control
set num_threads=1
op
set filetype=binary
write bare.raw
.endc
.end
"""


# no small circuit of kit res_xhigh_po units gave a false root of the bare
# .op, so the stand-in's source node is a behavioural current with a second
# root 100 V below its own
class FalseRoot(Settling):
    NEAR = 0.925 * 1.8 * 1.8 / 1.8

    @classmethod
    def setUpClass(cls):
        cells = CASES / "quiescent_false_root.spice"
        with tempfile.TemporaryDirectory(prefix="qb_") as folder:
            header = write_header(folder)
            ngspice(BARE.format(header=header, cells=cells), folder, "bare")
            cls.bare = operating_point(Path(folder, "bare.raw"))
            printed = io.StringIO()
            with mock.patch.dict(os.environ, {"SIGNOFF_VDD": "1.8"}), contextlib.redirect_stdout(printed):
                try:
                    cls.outcome = quiet_point(folder, header, cells, 10e-12, 1e-12)
                except BenchError as error:
                    cls.outcome = error
            cls.printed = printed.getvalue()

    def test_bare_op_on_the_far_root(self):
        self.assertAlmostEqual(self.bare["v(xdut.source_s)"], self.NEAR - 100, delta=1e-3)
        self.assertAlmostEqual(-self.bare["i(vsupply)"], 18e-6, delta=1e-12)

    def test_seeded_op_on_the_near_root(self):
        self.assert_passes(self.outcome, self.printed)
        state, point = self.outcome
        self.assertAlmostEqual(state["v(xdut.source_s)"], self.NEAR, delta=1e-6)
        self.assertAlmostEqual(point["v(xdut.source_s)"], self.NEAR, delta=1e-9)

    # the supply current of the far root is the true one, so only the
    # node's own check tells them apart
    def test_check_voids_the_bare_op(self):
        self.assertIsInstance(self.outcome, tuple, self.outcome)
        state, _ = self.outcome
        reasons = compare(self.bare, state, 1.8)
        self.assertEqual(len(reasons), 1, reasons)
        self.assertRegex(reasons[0], r"^v\(xdut\.source_s\) at -98\.3\d V is outside the rails$")


class Unsettled(Settling):
    # 10 Mohm and 1 nF behind the supply, ramped to 1.8 V in 0.5 ms and held to 1.5 ms
    def test_every_attempt_short_of_dc(self):
        outcome, printed, end = settle("unsettled")
        self.assert_voided(outcome, printed, r"v\(xdut\.slow\) at 1\.8 V is \+1\.59e\+03 mV from its seed")
        tau, ramp, hold = 10e-3, 0.5e-3, 1e-3
        at_ramp = 1.8 / ramp * (ramp - tau * (1 - math.exp(-ramp / tau)))
        self.assertAlmostEqual(end["v(xdut.slow)"], 1.8 - (1.8 - at_ramp) * math.exp(-hold / tau), delta=1e-3)


class OutsideRails(Settling):
    def test_x_below_ground(self):
        outcome, printed, end = settle("outside_rails")
        self.assert_voided(outcome, printed, r"v\(xdut\.x\) at -0\.5 V is outside the rails")
        self.assertAlmostEqual(end["v(xdut.x)"], -0.5, delta=1e-9)


# RAMP ends the power-up at -10 uV and is zero at DC, the inner node moves
# by inner_gain times RAMP, so 490 puts it 4.9 mV below its DC point
class InnerNode(Settling):
    RAMP = -10e-6

    def test_within_5_mv(self):
        for gain in (490, -490):
            with self.subTest(gain=gain):
                outcome, printed, _ = settle("inner_node", [("inner_gain", gain)])
                self.assert_passes(outcome, printed)
                state, point = outcome
                self.assertAlmostEqual(state["v(xdut.inner)"], 0.6 + gain * self.RAMP, delta=2e-5)
                self.assertAlmostEqual(point["v(xdut.inner)"], 0.6, delta=1e-9)

    def test_past_5_mv(self):
        for gain, moved in ((510, r"\+5\.1"), (-510, r"-5\.1")):
            with self.subTest(gain=gain):
                outcome, printed, end = settle("inner_node", [("inner_gain", gain)])
                self.assert_voided(outcome, printed, rf"v\(xdut\.inner\) at 0\.6 V is {moved} mV from its seed")
                for node, value in (("in", 0.85), ("out", 1.05), ("xdut.x", 0.35)):
                    self.assertAlmostEqual(end[f"v({node})"], value, delta=1e-9)


# the supply current is 10 uA at DC and 10 uA (1 + supply_gain RAMP) at the
# end of the power-up, so the gain puts the .op's current OFFSET from that end
class SupplyCurrent(Settling):
    RAMP = -10e-6

    def settle(self, offset):
        return settle("supply_current", [("supply_gain", offset / (1 + offset) / -self.RAMP)])

    def test_within_0_1_pct(self):
        for offset in (0.99e-3, -0.99e-3):
            with self.subTest(offset=offset):
                outcome, printed, _ = self.settle(offset)
                self.assert_passes(outcome, printed)
                state, point = outcome
                self.assertAlmostEqual(point["i(vsupply)"], -10e-6, delta=1e-15)
                self.assertAlmostEqual(point["i(vsupply)"] / state["i(vsupply)"] - 1, offset, delta=2e-6)

    def test_past_0_1_pct(self):
        for offset in (1.01e-3, -1.01e-3):
            with self.subTest(offset=offset):
                outcome, printed, _ = self.settle(offset)
                seeded = re.escape(f"{10 / (1 + offset):.4f}")
                self.assert_voided(outcome, printed,
                                   rf"the supply current 10 uA is not within 0\.1 % of {seeded}\d* uA")


class BadNetlist(unittest.TestCase):
    def test_missing_netlist(self):
        with tempfile.TemporaryDirectory(prefix="qb_") as folder:
            header = write_header(folder)
            settings = {
                "SIGNOFF_DIR": folder, "SIGNOFF_HEADER": str(header), "SIGNOFF_CDET": "10p", "SIGNOFF_CLOAD": "1p",
                "SIGNOFF_NETLIST": str(Path(folder, "absent.spice")),
            }
            with mock.patch.dict(os.environ, settings):
                with self.assertRaisesRegex(BenchError, "missing .*absent.spice"):
                    run_settings()

    # a power-up that stops on an ngspice error is tried again at the finer
    # steps, as a time step that fails at 20 us may pass at 5 us
    def test_garbled_netlist(self):
        with tempfile.TemporaryDirectory(prefix="qb_") as folder:
            printed = io.StringIO()
            with mock.patch.dict(os.environ, {"SIGNOFF_VDD": "1.8"}), contextlib.redirect_stdout(printed):
                with self.assertRaisesRegex(BenchError, r"^no attempt gave a checked quiescent point "
                                                        r"\(steps of 20u: ngspice failed in powerup\.sp"):
                    quiet_point(folder, write_header(folder), CASES / "quiescent_garbled.spice", 10e-12, 1e-12)
            self.assertIn("unknown parameter (pwk)", Path(folder, "powerup.out").read_text())
            self.assertFalse(Path(folder, "op.sp").exists())
        self.assertEqual(printed.getvalue().count("ngspice failed in powerup.sp"), 3, printed.getvalue())

    def test_garbled_netlist_reason(self):
        outcome, _, _ = settle("garbled")
        self.assertRegex(str(outcome), r"ngspice failed in powerup\.sp: Error on line \d+ .*pwk")


class WrongSupply(unittest.TestCase):
    # the header's vdd is 1.8 V
    def test_supply_not_reached(self):
        outcome, printed, _ = settle("settled", supply="1.2")
        self.assertIsInstance(outcome, BenchError, outcome)
        self.assertEqual(str(outcome), "no attempt gave a checked quiescent point (" + "; ".join(
            f"steps of {step}: the power-up did not end at the set supply" for step in ("20u", "5u", "2u")) + ")")
        self.assertEqual(printed.count("did not end at the set supply"), 3, printed)


def raw_file(path, names, points, header=None, flags="real"):
    """An ngspice binary raw file of real vectors."""
    lines = header or [
        "Title: * stand-in", "Plotname: Operating Point", f"Flags: {flags}",
        f"No. Variables: {len(names)}", f"No. Points: {len(points)}", "Variables:",
    ]
    if header is None:
        lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    body = b"".join(struct.pack(f"<{len(names)}d", *point) for point in points)
    Path(path).write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + body)


STATE = {
    "time": 1.5e-3, "v(vdd)": 1.8, "v(in)": 0.85, "v(out)": 1.05, "v(xdut.x)": 0.35,
    "v(m.xdut.xm1.msky130_fd_pr__nfet_01v8#body)": 0.02, "i(vsupply)": -18e-6,
}


class Attempts(unittest.TestCase):
    def attempt(self, op, stale=False):
        """quiet_point on a power-up that ends at STATE, OP standing in for ngspice."""
        with tempfile.TemporaryDirectory(prefix="qb_") as folder:
            if stale:
                Path(folder, "op.raw").write_text("")
            printed = io.StringIO()
            with mock.patch.object(quiescent, "power_up", return_value=dict(STATE)), \
                    mock.patch.object(quiescent, "ngspice", side_effect=op) as runs, \
                    mock.patch.dict(os.environ, {"SIGNOFF_VDD": "1.8"}), contextlib.redirect_stdout(printed):
                try:
                    outcome = quiet_point(folder, Path("header.spice"), Path("cells.spice"), 10e-12, 1e-12)
                except BenchError as error:
                    outcome = error
            nodeset = Path(folder, "nodeset.spice").read_text()
        return outcome, printed.getvalue(), nodeset, [call.args[0] for call in runs.call_args_list]

    def test_seeded_deck(self):
        def op(deck, folder, name):
            point = {name: value for name, value in STATE.items() if name != "time"}
            raw_file(Path(folder, "op.raw"), list(point), [tuple(point.values())])

        outcome, printed, nodeset, decks = self.attempt(op)
        self.assertIsInstance(outcome, tuple, outcome)
        self.assertEqual(printed, "quiet_step_us = 20\n")
        self.assertEqual(nodeset.splitlines(), [
            ".nodeset v(in)=0.85", ".nodeset v(out)=1.05", ".nodeset v(xdut.x)=0.35",
        ])
        self.assertEqual(len(decks), 1)
        lines = decks[0].splitlines()
        for line in (".option klu gminsteps=0 srcsteps=0", "optran 1 0 0 0 0 0", "vsupply vdd 0 dc {vdd}", "op"):
            self.assertIn(line, lines)
        self.assertTrue(any(re.fullmatch(r'\.include ".*nodeset\.spice"', line) for line in lines), decks[0])

    def test_five_reasons_an_attempt(self):
        names = [f"v(xdut.n{index})" for index in range(7)]

        def op(deck, folder, name):
            raw_file(Path(folder, "op.raw"), names + ["i(vsupply)"], [(-0.5,) * 7 + (-18e-6,)])

        with mock.patch.dict(STATE, {name: -0.5 for name in names}):
            outcome, printed, _, decks = self.attempt(op)
        self.assertIsInstance(outcome, BenchError, outcome)
        self.assertEqual(len(decks), 3)
        lines = printed.splitlines()
        self.assertEqual(len(lines), 15, printed)
        for step in STEPS:
            self.assertEqual(sum(line.startswith(f"the attempt with steps of {step}: ") for line in lines), 5)
        self.assertIn("steps of 2u: v(xdut.n0) at -0.5 V is outside the rails, and 6 more)", str(outcome))

    def test_failed_op(self):
        def op(deck, folder, name):
            raise BenchError("ngspice failed in op.sp: DC solution failed -")

        outcome, printed, _, decks = self.attempt(op)
        self.assertIsInstance(outcome, BenchError, outcome)
        self.assertEqual(len(decks), 3)
        self.assertEqual(printed.splitlines(), [
            f"the attempt with steps of {step}: ngspice failed in op.sp: DC solution failed -" for step in STEPS
        ])

    def test_no_op_raw(self):
        for stale in (False, True):
            with self.subTest(stale=stale):
                outcome, _, _, _ = self.attempt(lambda deck, folder, name: None, stale)
                self.assertIsInstance(outcome, BenchError, outcome)
                self.assertEqual(str(outcome), "the operating point wrote no op.raw")


class Compare(unittest.TestCase):
    def point(self, **nodes):
        point = {name: value for name, value in STATE.items() if name != "time"}
        point.update({f"v({name})": value for name, value in nodes.items()})
        return point

    def test_agrees(self):
        point = self.point()
        self.assertEqual(compare(point, point, 1.8), [])

    def test_rails(self):
        for value in (-0.0999, 1.8999):
            with self.subTest(value=value):
                point = self.point(out=value)
                self.assertEqual(compare(point, point, 1.8), [])
        for value in (-0.1001, 1.9001):
            with self.subTest(value=value):
                point = self.point(out=value)
                self.assertEqual(compare(point, point, 1.8), [f"v(out) at {value:.4g} V is outside the rails"])

    def test_seed(self):
        state = self.point()
        for move in (4.9e-3, -4.9e-3):
            with self.subTest(move=move):
                self.assertEqual(compare(self.point(out=1.05 + move), state, 1.8), [])
        for move, text in ((5.1e-3, "1.0551 V is +5.1 mV"), (-5.1e-3, "1.0449 V is -5.1 mV")):
            with self.subTest(move=move):
                self.assertEqual(compare(self.point(out=1.05 + move), state, 1.8),
                                 [f"v(out) at {text} from its seed"])

    def test_supply_current(self):
        state = self.point()
        for offset in (0.99e-3, -0.99e-3):
            with self.subTest(offset=offset):
                point = dict(state, **{"i(vsupply)": -18e-6 * (1 + offset)})
                self.assertEqual(compare(point, state, 1.8), [])
        for offset in (1.01e-3, -1.01e-3):
            with self.subTest(offset=offset):
                point = dict(state, **{"i(vsupply)": -18e-6 * (1 + offset)})
                self.assertEqual(compare(point, state, 1.8), [
                    f"the supply current {18 * (1 + offset):.6g} uA is not within 0.1 % of 18 uA"
                ])

    # a stand-in without a supply load draws exactly zero, which passes
    def test_no_current(self):
        point = dict(self.point(), **{"i(vsupply)": 0.0})
        self.assertEqual(compare(point, point, 1.8), [])

    def test_flows_back(self):
        for current, text in ((1e-12, "-1e-06"), (1e-6, "-1")):
            with self.subTest(current=current):
                point = dict(self.point(), **{"i(vsupply)": current})
                reasons = compare(point, point, 1.8)
                self.assertEqual(len(reasons), 1, reasons)
                self.assertRegex(reasons[0], f"^the supply current {text} uA flows back into the supply$")

    def test_every_reason(self):
        state = self.point()
        point = dict(self.point(**{"in": 0.2, "xdut.x": -0.2}), **{"i(vsupply)": -20e-6})
        self.assertEqual(compare(point, state, 1.8), [
            "v(in) at 0.2 V is -650 mV from its seed",
            "v(xdut.x) at -0.2 V is outside the rails",
            "the supply current 20 uA is not within 0.1 % of 18 uA",
        ])

    def test_not_in_the_power_up(self):
        with self.assertRaisesRegex(BenchError, r"the power-up wrote no v\(xdut\.extra\)"):
            compare(self.point(**{"xdut.extra": 0.5}), self.point(), 1.8)

    def test_supply_and_currents_not_compared(self):
        state = self.point()
        point = dict(state, **{"v(vdd)": 5.0, "i(v.xdut.vx)": 1.0})
        del state["v(vdd)"]
        self.assertEqual(compare(point, state, 1.8), [])

    def test_no_supply_current(self):
        point = self.point()
        del point["i(vsupply)"]
        with self.assertRaisesRegex(BenchError, "no current of the supply source"):
            compare(point, self.point(), 1.8)
        with self.assertRaisesRegex(BenchError, "no current of the supply source"):
            compare(self.point(), point, 1.8)


class NetlistNode(unittest.TestCase):
    def test_names(self):
        cases = {
            "v(vdd)": None,
            "v(m.xdut.xm1.msky130_fd_pr__nfet_01v8#body)": None,
            "v(xdut.xm1.m0#dbody)": None,
            "v(xdut.a_12_34#)": "xdut.a_12_34#",
            "v(xdut.x)": "xdut.x",
            "v(in)": "in",
            "i(vsupply)": None,
            "time": None,
        }
        for name, node in cases.items():
            with self.subTest(name=name):
                self.assertEqual(netlist_node(name), node)


class QuietFile(unittest.TestCase):
    POINT = {
        "v(vdd)": 1.8, "v(in)": 0.85, "v(out)": 1.05, "v(xdut.x)": 0.35, "v(xdut.ref)": 0.36, "v(xdut.b)": 0.4,
        "v(xdut.f)": 0.64, "v(xdut.p)": 1.45, "v(xdut.sink_s)": 0.3, "v(xdut.source_s)": 1.67,
        "v(m.xdut.xm1.msky130_fd_pr__nfet_01v8#body)": 0.02, "v(xdut.a_12_34#)": 0.7, "i(vsupply)": -18e-6,
    }
    SOLVER = [".option klu gminsteps=0 srcsteps=0", ".control", "optran 1 0 0 0 0 0", ".endc"]
    FIGURES = [
        ".csparam quiet_idd = 1.8e-05", ".csparam quiet_in = 0.85", ".csparam quiet_out = 1.05",
        ".csparam quiet_x = 0.35", ".csparam quiet_ref = 0.36", ".csparam quiet_b = 0.4", ".csparam quiet_f = 0.64",
        ".csparam quiet_p = 1.45", ".csparam quiet_sink_s = 0.3", ".csparam quiet_source_s = 1.67",
    ]

    def write(self, point, with_start):
        with tempfile.TemporaryDirectory(prefix="qb_") as folder:
            path = quiet_file(folder, point, with_start)
            self.assertEqual(path, Path(folder, "quiet.spice"))
            return folder, path.read_text().splitlines()

    def test_with_start(self):
        folder, lines = self.write(self.POINT, True)
        self.assertEqual(lines, self.SOLVER + self.FIGURES + [f'.include "{Path(folder, "nodeset.spice")}"'])

    def test_from_zero(self):
        _, lines = self.write(self.POINT, False)
        self.assertEqual(lines, self.SOLVER + self.FIGURES)

    # the bench's figures go out to the last bit
    def test_full_precision(self):
        point = dict(self.POINT, **{"v(in)": 1.049989500104999, "i(vsupply)": -1.2677085474783e-04})
        _, lines = self.write(point, True)
        values = dict(line.split(" = ", 1) for line in lines if line.startswith(".csparam"))
        self.assertEqual(float(values[".csparam quiet_in"]), 1.049989500104999)
        self.assertEqual(float(values[".csparam quiet_idd"]), 1.2677085474783e-04)

    def test_missing_read_node(self):
        for node in ("in", "xdut.b", "xdut.source_s"):
            with self.subTest(node=node):
                point = dict(self.POINT)
                del point[f"v({node})"]
                with self.assertRaisesRegex(BenchError, f"the operating point holds no {re.escape(node)}$"):
                    self.write(point, True)


class CheckStart(unittest.TestCase):
    POINT = {"v(in)": 0.85, "v(out)": 1.05, "v(xdut.x)": 0.35}
    NAMES = {"in_op": "in", "out_op": "out", "x_op": "xdut.x"}

    def values(self, **moves):
        return {name: self.POINT[f"v({node})"] + moves.get(name, 0.0) for name, node in self.NAMES.items()}

    def test_within_0_1_mv(self):
        for name in self.NAMES:
            for move in (0.09e-3, -0.09e-3):
                with self.subTest(name=name, move=move):
                    check_start(self.values(**{name: move}), self.POINT)

    def test_past_0_1_mv(self):
        for name, node in self.NAMES.items():
            for move in (0.11e-3, -0.11e-3):
                with self.subTest(name=name, move=move):
                    with self.assertRaisesRegex(BenchError, f"the deck started {re.escape(node)} at "):
                        check_start(self.values(**{name: move}), self.POINT)

    def test_name_not_printed(self):
        for name in self.NAMES:
            with self.subTest(name=name):
                values = self.values()
                del values[name]
                with self.assertRaisesRegex(BenchError, f"the deck printed no {name}"):
                    check_start(values, self.POINT)


class Compose(unittest.TestCase):
    DECK = (
        "* bench\nvsupply vdd 0 dc {vdd}\nxdut in out vdd 0 csa\n.param charge = 1f\n"
        ".control\ntran 1n 10n\n.endc\n.end\n"
    )

    def compose(self, deck, overrides=(), from_zero=False):
        return compose(deck, Path("kit.spice"), Path("cells.spice"), Path("quiet.spice"), 10e-12, 1e-12,
                       overrides, from_zero)

    def test_layout(self):
        self.assertEqual(self.compose(self.DECK, ["charge=2f"]).splitlines(), [
            "* bench",
            '.include "kit.spice"',
            '.include "cells.spice"',
            '.include "quiet.spice"',
            "vsupply vdd 0 dc {vdd}",
            "xdut in out vdd 0 csa",
            ".param charge = 1f",
            ".control",
            "tran 1n 10n",
            ".endc",
            ".param cdet = 1e-11",
            ".param cload = 1e-12",
            ".param charge = 2e-15",
            ".end",
        ])

    def test_transient_from_the_checked_point(self):
        for line in ("tran 1n 10n 0 1n uic", ".tran 1n 10n uic", "  TRAN 1n 10n UIC"):
            with self.subTest(line=line):
                with self.assertRaisesRegex(BenchError, "a transient that does not start from the checked point"):
                    self.compose(self.DECK.replace("tran 1n 10n", line))

    def test_transient_from_zero(self):
        for line in ("tran 1n 10n", ".tran 1n 10n", "  tran 1n 10n 0 1n"):
            with self.subTest(line=line):
                with self.assertRaisesRegex(BenchError, "a transient that does not start from every node at zero"):
                    self.compose(self.DECK.replace("tran 1n 10n", line), from_zero=True)
        self.assertIn("tran 1n 10n uic", self.compose(self.DECK.replace("10n", "10n uic"), from_zero=True))

    def test_bad_overrides(self):
        for override in ("gain=2", "cdet=5p", "CLOAD=2p", "1x=2", "=2"):
            with self.subTest(override=override):
                with self.assertRaisesRegex(BenchError, "the deck has no parameter to set in"):
                    self.compose(self.DECK, [override])

    def test_unreadable_override(self):
        with self.assertRaisesRegex(BenchError, "unreadable value"):
            self.compose(self.DECK, ["charge=ten"])

    def test_no_title_line(self):
        for deck in (self.DECK.split("\n", 1)[1], "", "\n" + self.DECK):
            with self.subTest(deck=deck[:20]):
                with self.assertRaisesRegex(BenchError, "no title line"):
                    self.compose(deck)

    def test_own_include(self):
        for line in ('.include "models.spice"', "  .INCLUDE models.spice", ".lib kit.lib tt"):
            with self.subTest(line=line):
                with self.assertRaisesRegex(BenchError, "includes files of its own"):
                    self.compose(self.DECK.replace(".end\n", f"{line}\n.end\n"))

    def test_no_end(self):
        for deck in (self.DECK.replace(".end\n", ""), self.DECK.replace(".end\n", ".ends\n")):
            with self.subTest(deck=deck[-10:]):
                with self.assertRaisesRegex(BenchError, "no .end line"):
                    self.compose(deck)

    def test_project_benches(self):
        for name, from_zero in (("pulse", False), ("linearity", False), ("decay", False), ("supply", True)):
            with self.subTest(bench=name):
                deck = (ROOT / f"bench/{name}.sp").read_text()
                lines = self.compose(deck, from_zero=from_zero).splitlines()
                self.assertEqual(lines[0], deck.splitlines()[0])
                self.assertEqual(lines[3], '.include "quiet.spice"')


class Settings(unittest.TestCase):
    def capacitances(self, deck, **changes):
        with tempfile.TemporaryDirectory(prefix="qb_") as folder:
            Path(folder, "cells.spice").write_text("")
            settings = {
                "SIGNOFF_DIR": folder, "SIGNOFF_HEADER": str(write_header(folder)),
                "SIGNOFF_NETLIST": str(Path(folder, "cells.spice")), "SIGNOFF_CDET": "10p", "SIGNOFF_CLOAD": "1p",
            }
            settings.update(changes)
            settings = {name: value for name, value in settings.items() if value is not None}
            with mock.patch.dict(os.environ, settings, clear=True):
                return run_settings(deck)[3:]

    def test_from_the_row(self):
        self.assertEqual(self.capacitances(".param cdet = 5p\n.param cload = 2p\n"), (10e-12, 1e-12))
        self.assertEqual(self.capacitances("", SIGNOFF_CLOAD="0"), (10e-12, 0.0))

    def test_from_the_deck(self):
        deck = "* bench\n.param cdet = 5p\n  .PARAM cload=2p\n.end\n"
        self.assertEqual(self.capacitances(deck, SIGNOFF_CDET=None, SIGNOFF_CLOAD=None), (5e-12, 2e-12))
        self.assertEqual(self.capacitances(deck, SIGNOFF_CDET=None), (5e-12, 1e-12))

    def test_neither(self):
        cases = {
            "no cdet": ("* bench\n.param cload = 2p\n.end\n", {"SIGNOFF_CDET": None}),
            "two": ("* bench\n.param cdet = 5p\n.param cdet = 6p\n.end\n", {"SIGNOFF_CDET": None}),
            "empty row": ("", {"SIGNOFF_CDET": ""}),
        }
        for reason, (deck, changes) in cases.items():
            with self.subTest(reason=reason):
                with self.assertRaisesRegex(BenchError, "SIGNOFF_CDET is not set and the deck gives no cdet of its own"):
                    self.capacitances(deck, **changes)

    def test_bad_settings(self):
        cases = {
            "absent.spice": {"SIGNOFF_NETLIST": "absent.spice"},
            "missing kit.spice": {"SIGNOFF_HEADER": "kit.spice"},
            "SIGNOFF_DIR is not set": {"SIGNOFF_DIR": None},
            "detector capacitance must be positive": {"SIGNOFF_CDET": "0"},
            "load not negative": {"SIGNOFF_CLOAD": "-1p"},
            "unreadable value": {"SIGNOFF_CDET": "p10"},
        }
        for reason, changes in cases.items():
            with self.subTest(reason=reason):
                with self.assertRaisesRegex(BenchError, reason):
                    self.capacitances("", **changes)

    def test_spice_numbers(self):
        for text, value in (("10p", 10e-12), ("1.5e-12", 1.5e-12), ("1meg", 1e6), ("2.2uF", 2.2e-6), ("1.8", 1.8)):
            with self.subTest(text=text):
                self.assertAlmostEqual(spice_number(text), value, delta=1e-9 * value)
        for text in ("", "1p5", "ten"):
            with self.subTest(text=text):
                with self.assertRaises(BenchError):
                    spice_number(text)


class RawFiles(unittest.TestCase):
    NAMES = ["v(in)", "v(xdut.x)", "i(vsupply)"]

    def read(self, reader, points, header=None, flags="real"):
        with tempfile.TemporaryDirectory(prefix="qb_") as folder:
            path = Path(folder, "op.raw")
            raw_file(path, self.NAMES, points, header, flags)
            return reader(path)

    def test_one_point(self):
        self.assertEqual(self.read(operating_point, [(0.85, 0.35, -18e-6)]),
                         {"v(in)": 0.85, "v(xdut.x)": 0.35, "i(vsupply)": -18e-6})

    def test_last_point(self):
        self.assertEqual(self.read(last_point, [(0.0, 0.0, 0.0), (0.85, 0.35, -18e-6)]),
                         {"v(in)": 0.85, "v(xdut.x)": 0.35, "i(vsupply)": -18e-6})

    def test_point_count(self):
        with self.assertRaisesRegex(BenchError, "holds 2 points, not one operating point"):
            self.read(operating_point, [(0.0, 0.0, 0.0), (0.85, 0.35, -18e-6)])
        with self.assertRaisesRegex(BenchError, "holds 1 points, short of 2"):
            self.read(last_point, [(0.85, 0.35, -18e-6)])

    def test_short_body(self):
        header = ["Flags: real", "No. Variables: 3", "No. Points: 2", "Variables:",
                  "\t0\tv(in)\tvoltage", "\t1\tv(xdut.x)\tvoltage", "\t2\ti(vsupply)\tcurrent"]
        with self.assertRaisesRegex(BenchError, "holds 2 points, short of 1"):
            self.read(operating_point, [(0.85, 0.35, -18e-6)], header)

    def test_garbled_header(self):
        headers = {
            "no point count": ["No. Variables: 3", "Variables:", "\t0\tv(in)\tvoltage"],
            "unread count": ["No. Variables: three", "No. Points: 1", "Variables:"],
            "short list": ["No. Variables: 3", "No. Points: 1", "Variables:", "\t0\tv(in)\tvoltage"],
        }
        for reason, header in headers.items():
            with self.subTest(reason=reason):
                with self.assertRaisesRegex(BenchError, "unreadable header"):
                    self.read(operating_point, [(0.85, 0.35, -18e-6)], header)

    def test_complex(self):
        with self.assertRaisesRegex(BenchError, "complex vectors"):
            self.read(operating_point, [(0.85, 0.35, -18e-6)], flags="complex")

    def test_not_binary(self):
        with tempfile.TemporaryDirectory(prefix="qb_") as folder:
            path = Path(folder, "op.raw")
            path.write_text("Title: * stand-in\nValues:\n 0\t0.85\n")
            with self.assertRaisesRegex(BenchError, "no binary raw file"):
                operating_point(path)


# a deck whose control section reads a vector that no analysis made, or
# whose measure finds no crossing, goes on in ngspice with a warning only
TINY = """* divider
v1 a 0 1
r1 a b 1k
r2 b 0 1k
.control
op
{line}
.endc
.end
"""

# 1 ohm from 10 V into an exponential current whose root is 18.4 mV, which
# Newton from zero does not reach
NEWTON = """* newton without help
v1 a 0 dc 10
r1 a b 1
b1 b 0 i = 1e-15 * (exp(v(b) / 0.0005) - 1)
.option gminsteps=0 srcsteps=0
.control
set num_threads=1
{optran}
op
let b_v = v(b)
print b_v
.endc
.end
"""


class SpiceErrors(unittest.TestCase):
    def run_deck(self, deck):
        with tempfile.TemporaryDirectory(prefix="qb_") as folder:
            return ngspice(deck, folder, "tiny")

    def test_clean(self):
        self.assertAlmostEqual(self.run_deck(TINY.format(line="let half = v(b)\nprint half"))["half"], 0.5)

    def test_missing_vector(self):
        with self.assertRaisesRegex(BenchError, "ngspice failed in tiny.sp"):
            self.run_deck(TINY.format(line="let half = v(nowhere)\nprint half"))

    def test_unread_vector_in_if(self):
        with self.assertRaises(BenchError):
            self.run_deck(TINY.format(line="if {$curplot}.nothing > 0\n  echo never\nend"))

    def test_failed_measure(self):
        with self.assertRaises(BenchError):
            self.run_deck(TINY.format(line="tran 1n 10n\nmeas tran crossing when v(b)=2 rise=1"))

    def test_dc_solution_failed(self):
        with self.assertRaisesRegex(BenchError, "ngspice failed in tiny.sp: DC solution failed"):
            self.run_deck(NEWTON.format(optran="optran 1 0 0 0 0 0"))

    # without optran, ngspice falls back on a transient op of its own and
    # reports a point far from the root
    def test_transient_op_off_the_root(self):
        root = 0.0
        for _ in range(50):
            root = 0.5e-3 * math.log1p((10 - root) / 1e-15)
        self.assertAlmostEqual(root, 18.4e-3, delta=0.1e-3)
        self.assertGreater(self.run_deck(NEWTON.format(optran=""))["b_v"], 1.0)


class Main(unittest.TestCase):
    def run_main(self, deck):
        with tempfile.TemporaryDirectory(prefix="qb_") as folder:
            settings = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
            settings.update({
                "SIGNOFF_DIR": folder, "SIGNOFF_HEADER": str(write_header(folder)), "SIGNOFF_VDD": "1.8",
                "SIGNOFF_NETLIST": str(CASES / "quiescent_settled.spice"), "SIGNOFF_CDET": "10p",
                "SIGNOFF_CLOAD": "1p",
            })
            path = Path(folder, "start.sp")
            path.write_text(deck)
            result = subprocess.run(
                [sys.executable, "bench/quiescent.py", str(path)], cwd=ROOT, env=settings,
                stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=60,
            )
            quiet = Path(folder, "quiet.spice")
            text = quiet.read_text() if quiet.is_file() else ""
        return result, text

    def test_checked_start(self):
        result, quiet = self.run_main((CASES / "quiescent_start.sp").read_text())
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = dict(FIGURE.match(line).groups() for line in result.stdout.splitlines())
        self.assertEqual(figures["quiet_step_us"], "20")
        for name, value in (("in_op", 0.85), ("out_op", 1.05), ("x_op", 0.35)):
            self.assertAlmostEqual(float(figures[name]), value, delta=1e-6)
        self.assertIn(".csparam quiet_idd = 1.8e-05", quiet.splitlines())
        self.assertFalse([line for line in quiet.splitlines() if line.startswith(".ic")], quiet)

    def test_start_off_the_point(self):
        deck = (CASES / "quiescent_start.sp").read_text()
        self.assertIn("let in_op = v(in)[0]\n", deck)
        result, _ = self.run_main(deck.replace("let in_op = v(in)[0]", "let in_op = v(in)[0] + 0.2m"))
        self.assertEqual(result.returncode, 1, result.stdout)
        self.assertIn("quiescent point: the deck started in at 0.850200 V, 0.850000 V at the checked point",
                      result.stderr)

    def test_missing_deck(self):
        self.assertFalse((ROOT / "bench/absent.sp").exists())
        with self.assertRaisesRegex(BenchError, "missing deck"):
            quiescent.main([str(ROOT / "bench/absent.sp")])
        result = subprocess.run(
            [sys.executable, "bench/quiescent.py", "bench/absent.sp"],
            cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=60,
        )
        self.assertEqual(result.returncode, 1, result.stderr)
        self.assertIn("quiescent point: missing deck bench/absent.sp", result.stderr)
        self.assertEqual(result.stdout, "")

    def test_usage(self):
        for arguments in ([], ["bench/pulse.sp", "bench/decay.sp"], ["--from-zero"], ["-x", "bench/pulse.sp"]):
            with self.subTest(arguments=arguments):
                with self.assertRaisesRegex(BenchError, "usage"):
                    quiescent.main(arguments)


if __name__ == "__main__":
    unittest.main()
