import math
import os
import re
import subprocess
import sys
import tempfile
import tomllib
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import noise as bench  # noqa: E402
from noise import BenchError, quiet_point, read_summary, shares, wrap  # noqa: E402
from test_quiescent import run_bench  # noqa: E402

BOLTZMANN = 1.380649e-23

MODELS = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined")
MODEL_FILES = [
    "continuous/parameters_fet_tt.spice",
    "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice",
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
    "continuous/models_bjt.spice",
    "continuous/models_diodes.spice",
    "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice",
    "corners/tt.spice",
    "corners/tt/specialized_cells.spice",
    "rescap/res_typical__cap_typical.spice",
    "rescap/res_typical__cap_typical__lin.spice",
]


def simulate(case):
    """One run of the noise bench at tt, 10 pF and 1 pF: exit code, output and printed figures."""
    code, output, _, figures = run_bench("tests/noise_calibration.toml", "noise", case)
    for name, values in figures.items():
        if len(values) != 1:
            raise AssertionError(f"{name} printed {len(values)} times")
    return code, output, {name: values[0] for name, values in figures.items()}


def spice(deck, folder):
    """Run a deck in a folder of its own, with one thread, and return its printed values."""
    Path(folder, ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    Path(folder, "deck.sp").write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    result = subprocess.run(
        ["ngspice", "-b", "deck.sp"],
        cwd=folder, env=environment, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=120,
    )
    log = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^\s*error\b", log, re.I | re.M):
        raise AssertionError(f"ngspice failed:\n{log}")
    return {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)\s*$", log, re.M)}


def header():
    missing = [name for name in MODEL_FILES if not (MODELS / name).is_file()]
    if missing:
        raise AssertionError(f"the kit lacks {', '.join(missing)} under {MODELS}")
    lines = [f".param {name}" for name in (
        "MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1", "process_mc_factor=1", "mismatch_factor=1")]
    lines += [f".include {MODELS / name}" for name in MODEL_FILES]
    return "\n".join(lines) + "\n"


UNITS = {
    "wide": "sky130_fd_pr__res_xhigh_po_0p69 l=5",
    "narrow": "sky130_fd_pr__res_xhigh_po w=0.35 l=5",
}


def unit_deck(temperature):
    """Every unit twice, wrapped (node wNAME) and as the kit has it (node pNAME), each fed 1 A ac."""
    wrapped, count = wrap("\n".join(f"xw{name} w{name} 0 0 {unit}" for name, unit in UNITS.items()))
    assert count == len(UNITS)
    lines = ["* res_xhigh_po units with and without the noise wrapper", header(), wrapped]
    for name, unit in UNITS.items():
        lines += [f"xp{name} p{name} 0 0 {unit}", f"iw{name} 0 w{name} dc 0 ac 1", f"ip{name} 0 p{name} dc 0 ac 1"]
    lines += [f".temp {temperature}", ".control", "ac lin 1 1k 1k"]
    for name in UNITS:
        lines += [f"let r_{name} = mag(v(w{name}))", f"print r_{name}"]
    for name in UNITS:
        for kind in "wp":
            lines += [
                f"noise v({kind}{name}) i{kind}{name} lin 2 1k 2k",
                "setplot previous",
                f"let d{kind}_{name} = onoise_spectrum[0]",
                f"print d{kind}_{name}",
            ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


class UnitWrapper(unittest.TestCase):
    # measured at l=5: 1.6168e-8 V/rtHz (0.69 um, 15770 ohm) and 2.4653e-8
    # (0.35 um, 36667 ohm) at 27 C, both on 4kTR. at 125 C they read
    # 1.8565e-8 and 2.8350e-8 against 1.8603e-8 and 2.8379e-8, 0.2 % low
    # because the wrapper's body resistor has no temperature coefficient.
    # unwrapped, the heads alone read about 1 % of 4kTR
    def check(self, temperature):
        kelvin = temperature + 273.15
        with tempfile.TemporaryDirectory() as folder:
            values = spice(unit_deck(temperature), folder)
        for name in UNITS:
            with self.subTest(unit=name):
                for key in (f"r_{name}", f"dw_{name}", f"dp_{name}"):
                    self.assertIn(key, values)
                thermal = 4 * BOLTZMANN * kelvin * values[f"r_{name}"]
                wrapped = values[f"dw_{name}"] ** 2 / thermal
                plain = values[f"dp_{name}"] ** 2 / thermal
                self.assertAlmostEqual(wrapped, 1.0, delta=0.01, msg=f"wrapped unit, {values}")
                self.assertLess(plain, 0.1, f"unwrapped unit, {values}")

    def test_27(self):
        self.check(27)

    def test_125(self):
        self.check(125)


class WrapText(unittest.TestCase):
    def test_unknown_forms(self):
        lines = [
            "XR1 a b sub sky130_fd_pr__res_xhigh_po_0p69 l=5 foo=1",
            "XR1 a b sub sky130_fd_pr__res_xhigh_po_0p69 w=0.69 l=5",
            "XR1 a b sub sky130_fd_pr__res_xhigh_po w=0.35 w=0.35 l=5",
            "XR1 a b sub sky130_fd_pr__res_xhigh_po l=5",
            "XR1 a b sub sky130_fd_pr__res_xhigh_po_0p69",
            "XR1 a b sub sky130_fd_pr__res_xhigh_po_0p69 l=5u5",
            "R1 a b sky130_fd_pr__res_xhigh_po_0p69",
            "R1 a b sub sky130_fd_pr__res_xhigh_po_0p69 l=5",
            "XR1 a b sky130_fd_pr__res_xhigh_po_0p69 l=5",
            "XR1 a b sub extra sky130_fd_pr__res_xhigh_po_0p69 l=5",
            "XR1 a b sub sky130_fd_pr__res_xhigh_po_0p69 sky130_fd_pr__res_xhigh_po_0p69 l=5",
            ".subckt sky130_fd_pr__res_xhigh_po_0p69 r0 r1 b",
        ]
        for line in lines:
            with self.subTest(line=line):
                with self.assertRaises(BenchError):
                    wrap(f".subckt csa IN OUT VDD VSS\n{line}\n.ends csa\n")

    def test_magic_form(self):
        text, count = wrap("X0 B A VSUBS sky130_fd_pr__res_xhigh_po_0p69 l=5\n")
        self.assertEqual(count, 1)
        self.assertTrue(text.startswith(bench.WRAPPER))
        self.assertEqual(text[len(bench.WRAPPER):], "X0 B A VSUBS noisy_xhigh_po w=0.69 l=5\n")

    def test_forms(self):
        cases = {
            "XR1 a b sub\n+ sky130_fd_pr__res_xhigh_po_0p69 l=5": "XR1 a b sub noisy_xhigh_po w=0.69 l=5",
            "XR1 a b sub sky130_fd_pr__res_xhigh_po\n+ w=0.35\n+ l=5 mult=2":
                "XR1 a b sub noisy_xhigh_po w=0.35 l=5 mult=2",
            "XR2 a b sub sky130_fd_pr__res_xhigh_po_5p73 L=10": "XR2 a b sub noisy_xhigh_po w=5.73 l=10",
            "XR3 a b sub SKY130_FD_PR__RES_XHIGH_PO_1P41 l=2.5 mult=4": "XR3 a b sub noisy_xhigh_po w=1.41 l=2.5 mult=4",
        }
        for line, expected in cases.items():
            with self.subTest(line=line):
                text, count = wrap(line + "\n")
                self.assertEqual(count, 1)
                self.assertEqual(text[len(bench.WRAPPER):], expected + "\n")

    def test_comments_and_count(self):
        netlist = "\n".join([
            ".subckt csa IN OUT VDD VSS",
            "* feedback of two sky130_fd_pr__res_xhigh_po_0p69 units",
            "  * sky130_fd_pr__res_xhigh_po w=0.35 l=5, spare",
            "X0 IN m VSS sky130_fd_pr__res_xhigh_po_0p69 l=5",
            "X1 m OUT VSS sky130_fd_pr__res_xhigh_po_0p69 l=5",
            "XR2 b VSS VSS",
            "+ sky130_fd_pr__res_xhigh_po w=0.35 l=20",
            "C0 IN OUT 1p",
            ".ends csa",
        ])
        text, count = wrap(netlist + "\n")
        self.assertEqual(count, 3)
        body = text[len(bench.WRAPPER):].splitlines()
        self.assertEqual(body[1:3], netlist.splitlines()[1:3])
        self.assertEqual(sum("noisy_xhigh_po" in line for line in body), 3)
        units = [line for line in body if "xhigh_po" in line and not line.strip().startswith("*")]
        self.assertTrue(all("noisy_xhigh_po" in line and "sky130" not in line for line in units), body)


# hand values, CR-RC of time constant tau behind an integrator, with
# one-sided densities and e Euler's number
#   ENC^2 = (e^2 / 8) (i_n^2 tau + e_n^2 Ct^2 / tau) / q^2
# and 4kT = 1.65760e-20 J at 27 C
#
# series noise, 4kT Rn in series with the input, Ct = Cdet + Cf = 11 pF
#   ENC = sqrt(0.923632 * 1.65760e-20 * Rn / 500e-9) * 11e-12 / 1.602177e-19
#       = 12.0138 sqrt(Rn)
#   Rn 5.4 kohm: 882.85, Rn 5.85 kohm: 918.89
# ENC is proportional to Ct, so the slope is ENC / 11 pF
#   Rn 5.4 kohm: 80.259 e/pF
#
# parallel noise, 4kT / Rp into the input
#   ENC = sqrt(0.923632 * 1.65760e-20 * 500e-9 / Rp) / 1.602177e-19
#       = 546.091 / sqrt(Rp / 1 Mohm)
#   Rp 385 kohm: 880.07, Rp 352 kohm: 920.43
# and the slope is zero, because the charge noise does not depend on Ct
#
# the stand-ins are held to 2 %. the amplifier's finite gain scales signal
# and noise alike. the .noise grid and its band edges cost about 0.2 % on
# the series noise. the noiseless feedback conductance discharges Cf in
# 50 us, which lowers the parallel noise and the shaped peak by about 1 %
# each. measured: 884.14, 920.24, 874.37 and 914.44 e, slope 80.375 e/pF
TOLERANCE = 0.02
LIMIT = 900


class BenchOnIntegrators(unittest.TestCase):
    def run_case(self, case):
        code, output, figures = simulate(case)
        self.assertEqual(code, 0, output)
        self.assertEqual(sorted(figures), ["enc_e", "quiet_step_us", "slope_e_pf"], output)
        self.assertEqual(figures["quiet_step_us"], 20, output)
        return figures

    def check_enc(self, case, expected, above):
        figures = self.run_case(case)
        enc = figures["enc_e"]
        self.assertAlmostEqual(enc, expected, delta=TOLERANCE * expected, msg=case)
        self.assertEqual(enc > LIMIT, above, f"{case}: {enc} e against {LIMIT}")
        return figures

    def test_series_below(self):
        figures = self.check_enc("series_5k4", 882.85, above=False)
        self.assertAlmostEqual(figures["slope_e_pf"], 80.259, delta=TOLERANCE * 80.259)

    def test_series_above(self):
        self.check_enc("series_5k85", 918.89, above=True)

    def test_parallel_below(self):
        figures = self.check_enc("parallel_385k", 880.07, above=False)
        self.assertAlmostEqual(figures["slope_e_pf"], 0.0, delta=0.5)

    def test_parallel_above(self):
        self.check_enc("parallel_352k", 920.43, above=True)

    def check_fails(self, case, reason):
        code, output, figures = simulate(case)
        self.assertNotEqual(code, 0, output)
        self.assertIn(reason, output)
        self.assertNotIn("enc_e", figures, output)
        self.assertNotIn("enc_e=", output)

    # ngspice rejects the amplifier with two nodes in the power-up deck
    def test_garbled_netlist(self):
        self.check_fails("garbled", "ngspice failed in powerup.sp: Error: not enough parameters in line")

    def test_unknown_unit(self):
        self.check_fails("unknown_unit", "exited with 1: noise bench: unreadable res_xhigh_po line")

    # signoff stops before the bench, so the bench is also run by hand on
    # a netlist that does not exist
    def test_missing_netlist(self):
        self.assertFalse((ROOT / "tests/cases/noise_standin_missing.spice").exists())
        self.check_fails("missing", "no file tests/cases/noise_standin_missing.spice")
        with tempfile.TemporaryDirectory() as folder:
            Path(folder, "header.spice").write_text(header())
            environment = dict(
                os.environ, SIGNOFF_DIR=folder, SIGNOFF_HEADER=str(Path(folder, "header.spice")),
                SIGNOFF_NETLIST=str(Path(folder, "absent.spice")), SIGNOFF_CDET="10p", SIGNOFF_CLOAD="1p",
            )
            result = subprocess.run(
                [sys.executable, "bench/noise.py"],
                cwd=ROOT, env=environment, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=120,
            )
        self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
        self.assertIn("absent.spice", result.stderr)
        self.assertNotIn("enc_e", result.stdout)


INPUT = "m.xdut.xinput.xm1.msky130_fd_pr__pfet_01v8"
FEEDBACK = "r.xdut.xfeedback.r1"


def summary(input_rms, feedback_rms):
    """ngspice's integrated noise of one BSIM4 device and one resistor, with their parts."""
    return {
        INPUT: input_rms,
        f"{INPUT}.1overf": 0.6 * input_rms,
        f"{INPUT}.id": 0.8 * input_rms,
        FEEDBACK: feedback_rms,
        f"{FEEDBACK}_thermal": feedback_rms,
        f"{FEEDBACK}_1overf": 0.0,
    }


class Shares(unittest.TestCase):
    def test_parts_are_no_devices(self):
        self.assertEqual(sorted(bench.base_devices(summary(3e-5, 1e-5))), sorted([INPUT, FEEDBACK]))

    def test_largest_first(self):
        for input_rms, feedback_rms, order in ((3e-5, 1e-5, ["xinput", "xfeedback"]),
                                               (1e-5, 3e-5, ["xfeedback", "xinput"])):
            total = math.hypot(input_rms, feedback_rms)
            for totals in (summary(input_rms, feedback_rms), dict(reversed(summary(input_rms, feedback_rms).items()))):
                with self.subTest(order=order, first=next(iter(totals))):
                    ranked = shares(totals, total)
                    self.assertEqual([name for name, _ in ranked], order)
                    self.assertAlmostEqual(ranked[0][1], max(input_rms, feedback_rms) ** 2, delta=1e-16)
                    self.assertAlmostEqual(ranked[1][1], min(input_rms, feedback_rms) ** 2, delta=1e-16)

    def test_total_must_match(self):
        with self.assertRaises(BenchError):
            shares(summary(3e-5, 1e-5), 1.05 * math.hypot(3e-5, 1e-5))

    def test_summary_file(self):
        lines = [
            "inoise_total = 1.0e-06",
            "onoise_total = 1.313622e-04",
            f"onoise_total.{INPUT} = 2.634359e-05",
            f"onoise_total.{INPUT}.1overf = 2.178228e-06",
            f"onoise_total_{FEEDBACK} = 1.286936e-04",
            f"onoise_total_{FEEDBACK}_thermal = 1.286936e-04",
        ]
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder, "shares_a.txt")
            path.write_text("\n".join(lines) + "\n")
            totals, total = read_summary(path)
            self.assertEqual(total, 1.313622e-04)
            self.assertEqual(totals[INPUT], 2.634359e-05)
            self.assertEqual(totals[f"{FEEDBACK}_thermal"], 1.286936e-04)
            self.assertEqual(len(totals), 4)

            for garbled in ("onoise_total.m.xdut = ", "onoise_spectrum = 1e-9", "onoise_total = 1.3e-04 V"):
                with self.subTest(line=garbled):
                    path.write_text("\n".join(lines + [garbled]) + "\n")
                    with self.assertRaises(BenchError):
                        read_summary(path)

    def test_summary_unreadable_number(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder, "shares_a.txt")
            path.write_text("onoise_total = 1.3e-04\nonoise_total_r.xdut.xbias.r2 = 1.2e-0x\n")
            with self.assertRaises(BenchError):
                read_summary(path)


# the CSA as the sign-off's schematic run assembles it
def csa_netlist():
    with open(ROOT / "signoff/csa_pad.toml", "rb") as file:
        cells = tomllib.load(file)["library"]["cells"]
    parts = [ROOT / f"build/lib/{cell}.spice" for cell in cells]
    parts += [ROOT / "blocks/csa/bias.spice", ROOT / "blocks/csa/csa.spice"]
    missing = [str(part) for part in parts if not part.is_file()]
    if missing:
        raise AssertionError(f"missing netlists, run make first: {', '.join(missing)}")
    return "".join(part.read_text() for part in parts)


OP_NODES = ["in", "out", "xdut.x", "xdut.b", "xdut.ref", "xdut.f", "xdut.p", "xdut.sink_s", "xdut.source_s"]


class WrappedOperatingPoint(unittest.TestCase):
    """The wrapper adds noise and nothing at DC: the CSA's .op, seeded from
    the bench's checked quiescent point, is the same with and without it."""

    def test_same_op(self):
        plain = csa_netlist()
        wrapped, count = wrap(plain)
        self.assertGreater(count, 300)
        with tempfile.TemporaryDirectory() as folder:
            Path(folder, "header.spice").write_text(header() + ".temp 27\n.param vdd=1.8\n")
            Path(folder, "wrapped.spice").write_text(wrapped)
            Path(folder, "plain.spice").write_text(plain)
            Path(folder, ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
            saved = dict(os.environ)
            os.environ.update(SPICE_USERINIT_DIR=folder, SIGNOFF_VDD="1.8")
            try:
                quiet_point(folder, Path(folder, "header.spice"), Path(folder, "wrapped.spice"), 10e-12, 1e-12)
            finally:
                os.environ.clear()
                os.environ.update(saved)
            nodeset = [line for line in Path(folder, "nodeset.spice").read_text().splitlines()
                       if "private" not in line]
            points = {}
            for name in ("plain", "wrapped"):
                with tempfile.TemporaryDirectory() as run:
                    deck = [f"* csa {name}", f".include {folder}/header.spice", f".include {folder}/{name}.spice",
                            *nodeset, "vsupply vdd 0 dc 1.8", "cdet in 0 10p", "cload out 0 1p",
                            "xdut in out vdd 0 csa", ".control", "op"]
                    deck += [f"let node_{index} = v({node})" for index, node in enumerate(OP_NODES)]
                    deck += ["let supply = i(vsupply)", "print " + " ".join(f"node_{index}" for index in range(len(OP_NODES))),
                             "print supply", ".endc", ".end"]
                    points[name] = spice("\n".join(deck) + "\n", run)
        for index, node in enumerate(OP_NODES):
            key = f"node_{index}"
            self.assertIn(key, points["plain"])
            self.assertLess(abs(points["plain"][key] - points["wrapped"][key]), 1e-6, node)
        self.assertTrue(1.0 < points["plain"]["node_1"] < 1.1, "the seeded .op is not the quiescent point")
        self.assertLess(abs(points["plain"]["supply"] / points["wrapped"]["supply"] - 1), 1e-6)


if __name__ == "__main__":
    unittest.main()
