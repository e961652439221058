import math
import re
import shutil
import subprocess
import sys
import tomllib
import unittest
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUNS = Path("build/tests/noise_shares")
LIMIT_E = 150
WORKERS = 2

with open(ROOT / "study/csa.toml", "rb") as file:
    STUDY = tomllib.load(file)

# csa_bias reaches IN through the four gate filters, and their own parts
# count with it
FILTER = re.compile(r"^x(sink|source|casn|casp)_(filter|cap)\d*(_body)?$")
SHARE = re.compile(r"^share_(\w+)_e = ([-+]?\d+\.?\d*(?:[eE][-+]?\d+)?)$")

CONFIG = """include = "signoff/csa_pad.limits.toml"
{cells}
[library]
cells = [{library}]
layout = "build/lib/{{cell}}.mag"
mag_path = ["leaf"]
schematic = "build/lib/{{cell}}.spice"

[[bench]]
name = "shares"
command = "python3 bench/noise.py --shares"
cell = "csa"
"""

CELL = """
[[cell]]
name = "{name}"
layout = ""
schematic = "{schematic}"
"""

CSA = (ROOT / "blocks/csa/csa.spice").read_text()

CASN_FILTER = """
* casn gate filter, 12 Mohm into one filter capacitor
xcasn_filter1 casn casn_f1 VSS res_3m
xcasn_filter2 casn_f1 casn_f2 VSS res_3m
xcasn_filter3 casn_f2 casn_f3 VSS res_3m
xcasn_filter4 casn_f3 casn_gate VSS res_3m
xcasn_cap VSS casn_gate VSS VSS cap_n_filter
"""

SINK_FILTER = """
* sink gate filter, 12 Mohm into two filter capacitors
xsink_filter1 sink sink_f1 VSS res_3m
xsink_filter2 sink_f1 sink_f2 VSS res_3m
xsink_filter3 sink_f2 sink_f3 VSS res_3m
xsink_filter4 sink_f3 sink_gate VSS res_3m
xsink_cap1 VSS sink_gate VSS VSS cap_n_filter
xsink_cap2 VSS sink_gate VSS VSS cap_n_filter
"""

# the sink's filter as it was before the noise budget, 3 Mohm into one
# capacitor, a corner of 12.5 kHz
SINK_12K = """
xsink_filter sink sink_gate VSS res_3m
xsink_cap VSS sink_gate VSS VSS cap_n_filter
"""


def replaced(text, old, new):
    if text.count(old) != 1:
        raise AssertionError(f"blocks/csa/csa.spice holds {text.count(old)} copies of the filter to replace")
    return text.replace(old, new)


def configure(name, csa=None):
    """Write a copy of csa and a configuration under RUNS/name; return the configuration's path from the root."""
    folder = RUNS / name
    shutil.rmtree(ROOT / folder, ignore_errors=True)
    (ROOT / folder).mkdir(parents=True)
    entries = ""
    for cell in STUDY["cell"]:
        schematic = cell["schematic"]
        if cell["name"] == "csa" and csa is not None:
            schematic = folder / "csa.spice"
            (ROOT / schematic).write_text(csa)
        entries += CELL.format(name=cell["name"], schematic=schematic)
    library = ", ".join(f'"{cell}"' for cell in STUDY["library"]["cells"])
    config = folder / "config.toml"
    (ROOT / config).write_text(CONFIG.format(cells=entries, library=library))
    return config


def read_shares(text):
    shares = {}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("share_"):
            continue
        found = SHARE.match(line)
        if found is None:
            raise AssertionError(f"unread share line: {line}")
        shares[found[1]] = float(found[2])
    if "csa_bias" not in shares:
        raise AssertionError("the shares hold no csa_bias")
    return shares


def bias_share(shares):
    """csa_bias's share with every part of the gate filters, in quadrature."""
    parts = [value for name, value in shares.items() if name == "csa_bias" or FILTER.match(name)]
    return math.sqrt(sum(value * value for value in parts))


def simulate(config, corner):
    """Run the shares study on the schematics at one corner; return its shares, or the output of a failed run."""
    out = config.parent / f"out_{corner}"
    command = [
        "signoff", "sim", str(config), "shares", "--schematic", "--corner", corner,
        "--at", "cdet=10p", "--at", "cload=1p", "-j", "1", "--out", str(out),
    ]
    result = subprocess.run(command, cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    output = result.stdout + result.stderr
    logs = list((ROOT / out / "spec/shares").glob(f"{corner}_*/command.log"))
    if result.returncode != 0 or len(logs) != 1:
        return f"signoff sim failed for {config} at {corner}:\n{output}"
    return read_shares(logs[0].read_text())


class BiasShare(unittest.TestCase):
    """csa_bias's share of the ENC through the gate filters, on the CSA and on two copies with a weaker filter."""

    @classmethod
    def setUpClass(cls):
        csa = configure("csa")
        no_casn = configure("no_casn", replaced(CSA, CASN_FILTER, "").replace("casn_gate", "casn"))
        sink_12k = configure("sink_12k", replaced(CSA, SINK_FILTER, SINK_12K))
        runs = {"tt": (csa, "tt"), "ff_hot": (csa, "ff_hot"), "no_casn": (no_casn, "tt"), "sink_12k": (sink_12k, "tt")}
        with ThreadPoolExecutor(WORKERS) as pool:
            futures = {name: pool.submit(simulate, *run) for name, run in runs.items()}
            cls.results = {name: future.result() for name, future in futures.items()}
        for name, result in cls.results.items():
            if not isinstance(result, str):
                print(f"csa_bias with the gate filters, {name}: {bias_share(result):.1f} e-", file=sys.stderr)

    def share(self, name):
        result = self.results[name]
        if isinstance(result, str):
            self.fail(result)
        return bias_share(result)

    def test_tt(self):
        self.assertLessEqual(self.share("tt"), LIMIT_E)

    def test_ff_hot(self):
        self.assertLessEqual(self.share("ff_hot"), LIMIT_E)

    def test_without_casn_filter(self):
        self.assertGreater(self.share("no_casn"), LIMIT_E)

    def test_sink_filter_at_12k(self):
        self.assertGreater(self.share("sink_12k"), LIMIT_E)


class ShareReading(unittest.TestCase):
    def test_filter_parts_count(self):
        shares = {"csa_bias": 30.0, "xsink_filter2_body": 40.0, "xcasp_cap": 120.0, "xinput": 300.0}
        self.assertAlmostEqual(bias_share(shares), 130.0)

    def test_other_instances_do_not(self):
        shares = {"csa_bias": 30.0, "xsink_deg_body": 400.0, "xsink_diode": 40.0, "xcasn_res_body": 40.0}
        self.assertAlmostEqual(bias_share(shares), 30.0)

    def test_garbled_line(self):
        with self.assertRaises(AssertionError):
            read_shares("share_csa_bias_e = 78.4\nshare_xinput_e = lots\n")

    def test_no_bias_share(self):
        with self.assertRaises(AssertionError):
            read_shares("enc_e = 561\nshare_xinput_e = 312\n")


if __name__ == "__main__":
    unittest.main()
