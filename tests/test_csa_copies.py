import re
import shutil
import subprocess
import tomllib
import unittest
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUNS = Path("build/tests/csa_copies")
CORNER = "ss_hot"
WORKERS = 3

with open(ROOT / "signoff/csa_pad.toml", "rb") as file:
    PAD = tomllib.load(file)
LIBRARY = PAD["library"]["cells"]

SEGMENT = re.compile(r"^(X\S+ .* sky130_fd_pr__res_xhigh_po_\w+ .*\bl=)([0-9.]+)(.*)$", re.MULTILINE)
LENGTH = re.compile(r"^X\S+ .* sky130_fd_pr__res_xhigh_po_\w+ .*\bl=([0-9.]+)", re.MULTILINE)
FIGURE = re.compile(r"^(\w+) = (\S+)$")

CONFIG = """include = "signoff/csa_pad.limits.toml"
{cells}
[library]
cells = [{library}]
layout = "build/lib/{{cell}}.mag"
mag_path = ["leaf"]
schematic = "build/lib/{{cell}}.spice"

[[bench]]
name = "supply"
command = "python3 bench/quiescent.py --from-zero bench/supply.sp"
cell = "csa"

[[bench]]
name = "decay"
command = "python3 bench/quiescent.py bench/decay.sp"
cell = "csa"
"""

CELL = """
[[cell]]
name = "{name}"
layout = ""
schematic = "{schematic}"
"""


def k_t(temp, tc1=-2.47e-3, tc2=2.7e-6):
    return 1 + tc1 * (temp - 25) + tc2 * (temp - 25) ** 2


def built(cell):
    return (ROOT / "build/lib" / f"{cell}.spice").read_text()


# the library cells drawn of res_xhigh_po segments, which is every resistor
# of the CSA and of csa_bias, the REF divider and the bias strings among them
RESISTORS = [cell for cell in LIBRARY if SEGMENT.search(built(cell))]


def scaled(cell, factor):
    """The built netlist of a resistor with the l= of every res_xhigh_po segment times factor."""
    copy, count = SEGMENT.subn(lambda found: f"{found[1]}{float(found[2]) * factor:.6g}{found[3]}", built(cell))
    if count == 0:
        raise AssertionError(f"no res_xhigh_po segment in build/lib/{cell}.spice")
    return copy


def configure(name, cells=None):
    """Write the copies and a configuration under RUNS/name; return the configuration's path from the root."""
    folder = RUNS / name
    shutil.rmtree(ROOT / folder, ignore_errors=True)
    (ROOT / folder).mkdir(parents=True)
    cells = cells or {}
    entries = "".join(CELL.format(name=cell["name"], schematic=cell["schematic"]) for cell in PAD["cell"])
    for cell, text in cells.items():
        (ROOT / folder / f"{cell}.spice").write_text(text)
        entries += CELL.format(name=cell, schematic=folder / f"{cell}.spice")
    library = ", ".join(f'"{cell}"' for cell in LIBRARY if cell not in cells)
    config = folder / "config.toml"
    (ROOT / config).write_text(CONFIG.format(cells=entries, library=library))
    return config


# the supply bench is a deck and logs to run.log; the decay bench is a
# command, whose run folder is named with its detector and load
BENCHES = {
    "supply": ([], CORNER, "command.log", ("idd_ua", "idd_tc_ua", "k_t")),
    "decay": (["--at", "cdet=10p", "--at", "cload=1p"], f"{CORNER}_cdet_10p_cload_1p", "command.log",
              ("tau_us", "tau_tc_us", "k_t")),
}


def run_folder(config, bench="supply"):
    return ROOT / config.parent / "out" / bench / "spec" / bench / BENCHES[bench][1]


def simulate(config, bench):
    """Run one bench on the schematics at ss_hot; return the figures of its log, or the output of a run that
    signoff did not accept."""
    extra, _, log, needed = BENCHES[bench]
    command = [
        "signoff", "sim", str(config), bench, "--schematic", "--corner", CORNER,
        "--samples", "0", "-j", "1", "--out", str(config.parent / "out" / bench), *extra,
    ]
    result = subprocess.run(command, cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    output = result.stdout + result.stderr
    if result.returncode != 0:
        return f"signoff sim failed for {config}:\n{output}"
    if not re.search(rf"^{bench} {CORNER}\b[^:\n]*: ", output, re.MULTILINE):
        return f"no figures for {config}:\n{output}"
    figures = {}
    for line in (run_folder(config, bench) / log).read_text().splitlines():
        found = FIGURE.match(line.strip())
        if found is not None:
            figures[found[1]] = float(found[2])
    missing = [name for name in needed if name not in figures]
    if missing:
        return f"{', '.join(missing)} missing from the {log} of {config}"
    return figures


class ResistorTemperature(unittest.TestCase):
    """The k(T) of the supply and decay benches against a second simulation with every res_xhigh_po body
    shortened by k(125 C)."""

    # a run of either bench takes one to two minutes on one core, so three
    # run side by side
    @classmethod
    def setUpClass(cls):
        cls.configs = {
            "unchanged": configure("unchanged"),
            "body_k": configure("body_k", {cell: scaled(cell, k_t(125)) for cell in RESISTORS}),
            "wrong_sign": configure("wrong_sign", {cell: scaled(cell, k_t(125, tc1=2.47e-3)) for cell in RESISTORS}),
        }
        with ThreadPoolExecutor(WORKERS) as pool:
            runs = {(name, bench): pool.submit(simulate, config, bench)
                    for bench in BENCHES for name, config in cls.configs.items()}
            cls.results = {key: run.result() for key, run in runs.items()}

    def figures(self, name, bench="supply"):
        result = self.results[name, bench]
        if isinstance(result, str):
            self.fail(result)
        return result

    def error(self, name):
        return self.figures(name)["idd_ua"] / self.figures("unchanged")["idd_tc_ua"] - 1

    def tau_error(self, name):
        return self.figures(name, "decay")["tau_us"] / self.figures("unchanged", "decay")["tau_tc_us"] - 1

    def test_unchanged(self):
        self.assertAlmostEqual(self.figures("unchanged")["k_t"], 0.78, delta=1e-6)
        self.assertAlmostEqual(self.figures("unchanged", "decay")["k_t"], 0.78, delta=1e-6)

    # at the end of the slow power-up the copy drew 138.6 uA against 137.0 uA
    # of idd_tc_ua of the unchanged CSA, 1.1 % above
    def test_body_coefficient(self):
        self.assertLess(abs(self.error("body_k")), 0.02)

    # the runs read the copies, every segment shortened, and none of the built cells
    def test_copies_read(self):
        for cell in ("res_ref", "res_400k_tap", "res_141k", "res_start", "res_start_tail", "res_3m", "res_8k"):
            self.assertIn(cell, RESISTORS)
        unchanged = (run_folder(self.configs["unchanged"]) / "cells.spice").read_text()
        copies = (run_folder(self.configs["body_k"]) / "cells.spice").read_text()
        self.assertEqual(set(LENGTH.findall(unchanged)), {"5", "24"})
        self.assertEqual(set(LENGTH.findall(copies)), {"3.9", "18.72"})
        self.assertEqual(len(LENGTH.findall(copies)), len(LENGTH.findall(unchanged)))

    # with the sign of the first coefficient turned, the copy drew 83.0 uA at
    # the end of the slow power-up, 39 % below
    def test_wrong_sign(self):
        self.assertGreater(abs(self.error("wrong_sign")), 0.02)

    # tau follows Rs, the REF divider and the follower's bias, all of them
    # res_xhigh_po strings
    def test_decay_coefficient(self):
        self.assertLess(abs(self.tau_error("body_k")), 0.02)

    def test_decay_wrong_sign(self):
        self.assertGreater(abs(self.tau_error("wrong_sign")), 0.02)


if __name__ == "__main__":
    unittest.main()
