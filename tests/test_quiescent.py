import contextlib
import io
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
from quiescent import BenchError, check_op, compose, last_point, ngspice, run_settings, seed, spice_number  # noqa: E402

FIGURE = re.compile(r"^(\w+) = (\S+)$")


def run_bench(config, bench, case):
    """One run of a charge bench at tt, 10 pF and 1 pF on a stand-in.

    Returns the exit code, signoff's output, the ngspice logs of the run
    and the figures of command.log."""
    command = [
        "signoff", "sim", config, bench, "--schematic", "--corner", "tt", "-j", "1",
        "--at", "cdet=10p", "--at", "cload=1p", "-D", f"case={case}",
    ]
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


class Compose(unittest.TestCase):
    DECK = "* bench\nvsupply vdd 0 dc {vdd}\nxdut in out vdd 0 csa\n.end\n"

    def test_seeds_after_title(self):
        text = compose(self.DECK, Path("kit.spice"), Path("cells.spice"), Path("nodeset.spice"), 10e-12, 1e-12)
        self.assertEqual(text.splitlines(), [
            "* bench",
            '.include "kit.spice"',
            '.include "cells.spice"',
            '.include "nodeset.spice"',
            ".param cdet = 1e-11",
            ".param cload = 1e-12",
            "vsupply vdd 0 dc {vdd}",
            "xdut in out vdd 0 csa",
            ".end",
        ])

    def test_no_title_line(self):
        for deck in (self.DECK.split("\n", 1)[1], "", "\n* bench\n.end\n"):
            with self.subTest(deck=deck[:20]):
                with self.assertRaisesRegex(BenchError, "no title line"):
                    compose(deck, Path("kit.spice"), Path("cells.spice"), Path("nodeset.spice"), 10e-12, 1e-12)

    def test_own_include(self):
        for line in ('.include "models.spice"', "  .INCLUDE models.spice", ".lib kit.lib tt"):
            with self.subTest(line=line):
                deck = self.DECK.replace(".end\n", f"{line}\n.end\n")
                with self.assertRaisesRegex(BenchError, "includes files of its own"):
                    compose(deck, Path("kit.spice"), Path("cells.spice"), Path("nodeset.spice"), 10e-12, 1e-12)

    def test_charge_benches(self):
        for name in ("pulse", "linearity", "decay"):
            with self.subTest(bench=name):
                deck = (ROOT / f"bench/{name}.sp").read_text()
                lines = compose(deck, Path("kit.spice"), Path("cells.spice"), Path("nodeset.spice"),
                                10e-12, 1e-12).splitlines()
                self.assertEqual(lines[0], deck.splitlines()[0])
                self.assertEqual(lines[3], '.include "nodeset.spice"')


class Settings(unittest.TestCase):
    def test_missing_deck(self):
        self.assertFalse((ROOT / "bench/absent.sp").exists())
        with self.assertRaisesRegex(BenchError, "missing deck"):
            quiescent.main([str(ROOT / "bench/absent.sp")])
        result = subprocess.run(
            [sys.executable, "bench/quiescent.py", "bench/absent.sp"],
            cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=60,
        )
        self.assertEqual(result.returncode, 1, result.stderr)
        self.assertIn("missing deck bench/absent.sp", result.stderr)
        self.assertEqual(result.stdout, "")

    def test_usage(self):
        for arguments in ([], ["bench/pulse.sp", "bench/decay.sp"]):
            with self.assertRaisesRegex(BenchError, "usage"):
                quiescent.main(arguments)

    def environment(self, folder, **changes):
        Path(folder, "header.spice").write_text(".param vdd=1.8\n")
        Path(folder, "cells.spice").write_text("")
        values = {
            "SIGNOFF_DIR": folder, "SIGNOFF_HEADER": str(Path(folder, "header.spice")),
            "SIGNOFF_NETLIST": str(Path(folder, "cells.spice")), "SIGNOFF_CDET": "10p", "SIGNOFF_CLOAD": "1p",
        }
        values.update(changes)
        return mock.patch.dict(os.environ, {name: value for name, value in values.items() if value is not None})

    def test_settings(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.environment(folder, SIGNOFF_CLOAD="0"):
                self.assertEqual(run_settings()[3:], (10e-12, 0.0))

    def test_bad_settings(self):
        cases = {
            "absent.spice": {"SIGNOFF_NETLIST": "absent.spice"},
            "missing kit.spice": {"SIGNOFF_HEADER": "kit.spice"},
            "SIGNOFF_CDET is not set": {"SIGNOFF_CDET": None},
            "detector capacitance must be positive": {"SIGNOFF_CDET": "0"},
            "load not negative": {"SIGNOFF_CLOAD": "-1p"},
            "unreadable value": {"SIGNOFF_CDET": "p10"},
        }
        for reason, changes in cases.items():
            with self.subTest(reason=reason), tempfile.TemporaryDirectory() as folder:
                with mock.patch.dict(os.environ, clear=True), self.environment(folder, **changes):
                    with self.assertRaisesRegex(BenchError, reason):
                        run_settings()

    def test_spice_numbers(self):
        for text, value in (("10p", 10e-12), ("1.5e-12", 1.5e-12), ("1meg", 1e6), ("2.2uF", 2.2e-6), ("1.8", 1.8)):
            with self.subTest(text=text):
                self.assertAlmostEqual(spice_number(text), value, delta=1e-9 * value)
        for text in ("", "1p5", "ten"):
            with self.subTest(text=text):
                with self.assertRaises(BenchError):
                    spice_number(text)


class OperatingPoint(unittest.TestCase):
    STATE = {"v(in)": 0.85, "v(out)": 1.05, "v(xdut.x)": 0.36}
    NAMES = {"in_op": "v(in)", "out_op": "v(out)", "x_op": "v(xdut.x)"}

    def values(self, **moves):
        return {name: self.STATE[node] + moves.get(name, 0.0) for name, node in self.NAMES.items()}

    def test_within_2_mv(self):
        for name in self.NAMES:
            for move in (1.9e-3, -1.9e-3):
                with self.subTest(name=name, move=move):
                    check_op(self.values(**{name: move}), self.STATE)

    def test_past_2_mv(self):
        for name in self.NAMES:
            for move in (2.1e-3, -2.1e-3):
                with self.subTest(name=name, move=move):
                    with self.assertRaisesRegex(BenchError, "after the power-up"):
                        check_op(self.values(**{name: move}), self.STATE)

    def test_name_not_printed(self):
        for name in self.NAMES:
            with self.subTest(name=name):
                values = self.values()
                del values[name]
                with self.assertRaisesRegex(BenchError, f"printed no {name}"):
                    check_op(values, self.STATE)


def raw_file(path, names, points, header=None):
    """An ngspice binary raw file of real vectors, time first."""
    lines = header or [
        "Title: * power-up", "Plotname: Transient Analysis", "Flags: real",
        f"No. Variables: {len(names)}", f"No. Points: {len(points)}", "Variables:",
    ]
    if header is None:
        lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    body = b"".join(struct.pack(f"<{len(names)}d", *point) for point in points)
    Path(path).write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + body)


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


class SpiceErrors(unittest.TestCase):
    def run_deck(self, line):
        with tempfile.TemporaryDirectory() as folder:
            return ngspice(TINY.format(line=line), folder, "tiny")

    def test_clean(self):
        self.assertAlmostEqual(self.run_deck("let half = v(b)\nprint half")["half"], 0.5)

    def test_missing_vector(self):
        with self.assertRaises(BenchError):
            self.run_deck("let half = v(nowhere)\nprint half")

    def test_unread_vector_in_if(self):
        with self.assertRaises(BenchError):
            self.run_deck("if {$curplot}.nothing > 0\n  echo never\nend")

    def test_failed_measure(self):
        with self.assertRaises(BenchError):
            self.run_deck("tran 1n 10n\nmeas tran crossing when v(b)=2 rise=1")


class LastPoint(unittest.TestCase):
    NAMES = ["time", "v(in)", "v(xdut.x)"]

    def test_last_point(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder, "powerup.raw")
            raw_file(path, self.NAMES, [(0.0, 0.0, 0.0), (1e-3, 0.8, 0.3), (1.5e-3, 0.85, 0.36)])
            self.assertEqual(last_point(path), {"time": 1.5e-3, "v(in)": 0.85, "v(xdut.x)": 0.36})

    def test_unreadable(self):
        cases = {
            "one point": ([(1.5e-3, 0.85, 0.36)], None),
            "short body": ([(0.0, 0.0, 0.0), (1e-3, 0.8, 0.3)], ["No. Variables: 3", "No. Points: 3", "Variables:",
                                                                  "\t0\ttime\ttime", "\t1\tv(in)\tvoltage",
                                                                  "\t2\tv(xdut.x)\tvoltage"]),
            "no point count": ([(0.0, 0.0, 0.0), (1e-3, 0.8, 0.3)], ["No. Variables: 3", "Variables:"]),
        }
        for reason, (points, header) in cases.items():
            with self.subTest(reason=reason), tempfile.TemporaryDirectory() as folder:
                path = Path(folder, "powerup.raw")
                raw_file(path, self.NAMES, points, header)
                with self.assertRaises(BenchError):
                    last_point(path)
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder, "powerup.raw")
            path.write_text("Title: * power-up\nValues:\n 0\t0.0\n")
            with self.assertRaisesRegex(BenchError, "no binary raw file"):
                last_point(path)


# stand-ins of tests/cases, each node held by an ideal source; the rails
# are 0.1 V beyond VSS and the 1.8 V supply
class PowerUp(unittest.TestCase):
    def seed(self, case, supply="1.8"):
        cells = ROOT / f"tests/cases/quiescent_standin_{case}.spice"
        self.assertTrue(cells.is_file(), cells)
        with tempfile.TemporaryDirectory() as folder:
            header = Path(folder, "header.spice")
            header.write_text(".temp 27\n.param vdd=1.8\n")
            printed = io.StringIO()
            with mock.patch.dict(os.environ, {"SIGNOFF_VDD": supply}), contextlib.redirect_stdout(printed):
                try:
                    seed(folder, header, cells, 10e-12, 1e-12)
                    nodeset = Path(folder, "nodeset.spice").read_text()
                except BenchError as error:
                    return error, printed.getvalue()
        return nodeset, printed.getvalue()

    def check_inside(self, case, node, value):
        nodeset, printed = self.seed(case)
        self.assertIsInstance(nodeset, str, nodeset)
        self.assertEqual(printed, "quiet_step_us = 20\n")
        lines = nodeset.splitlines()
        self.assertIn(f".nodeset v({node})={value:g}", lines)
        for name in ("in", "out", "xdut.ref", "xdut.b", "xdut.hold"):
            self.assertEqual(sum(line.startswith(f".nodeset v({name})=") for line in lines), 1, name)
        self.assertFalse(any("vdd" in line for line in lines), nodeset)

    def check_outside(self, case, node, value):
        error, printed = self.seed(case)
        self.assertIsInstance(error, BenchError, error)
        self.assertIn("no power-up ended inside the rails", str(error))
        self.assertEqual(printed.count(f"{node} at {value:.4g} V"), 3, printed)

    def test_x_at_minus_0_09(self):
        self.check_inside("x_minus_0_09", "xdut.x", -0.09)

    def test_x_at_minus_0_11(self):
        self.check_outside("x_minus_0_11", "xdut.x", -0.11)

    def test_ref_at_1_89(self):
        self.check_inside("ref_1_89", "xdut.ref", 1.89)

    def test_ref_at_1_91(self):
        self.check_outside("ref_1_91", "xdut.ref", 1.91)

    # the inner nodes where false roots of the res_xhigh_po body showed
    def test_sink_s_at_minus_0_09(self):
        self.check_inside("sink_s_minus_0_09", "xdut.sink_s", -0.09)

    def test_source_s_at_1_91(self):
        self.check_outside("source_s_1_91", "xdut.source_s", 1.91)

    def test_no_b(self):
        error, _ = self.seed("no_b")
        self.assertIsInstance(error, BenchError, error)
        self.assertIn("no voltage of xdut.b", str(error))

    # the header's vdd is 1.8 V
    def test_supply_not_reached(self):
        error, _ = self.seed("x_minus_0_09", supply="1.2")
        self.assertIsInstance(error, BenchError, error)
        self.assertIn("did not end at the set supply", str(error))

    def test_garbled_power_up(self):
        error, _ = self.seed("garbled")
        self.assertIsInstance(error, BenchError, error)
        self.assertIn("ngspice failed in powerup.sp", str(error))


if __name__ == "__main__":
    unittest.main()
