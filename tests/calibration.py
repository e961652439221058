import re
import subprocess
import tempfile
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def simulate(config, bench, unit, defines, extra=()):
    """Run one bench at tt on the ideal cells and return the exit code, the output and the figures of run.log."""
    command = ["signoff", "sim", config, bench, "--schematic", "--corner", "tt", "-j", "1", *extra]
    for name, value in defines.items():
        command += ["-D", f"{name}={value}"]
    figure = re.compile(rf"^(\w+_{unit}) = (\S+)$")
    with tempfile.TemporaryDirectory() as folder:
        result = subprocess.run(
            command + ["--out", folder],
            cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300,
        )
        log = Path(folder, "spec", bench, "tt", "run.log")
        text = log.read_text() if log.is_file() else ""
    figures = {}
    for line in text.splitlines():
        if f"_{unit}" not in line:
            continue
        found = figure.match(line.strip())
        if found is None:
            raise AssertionError(f"unread figure line in run.log: {line}")
        figures.setdefault(found.group(1), []).append(float(found.group(2)))
    return result.returncode, result.stdout + result.stderr, figures


def row(name, config="signoff/csa_pad.toml"):
    """The one row of this name in a sign-off configuration and the limits file that it includes."""
    with open(ROOT / config, "rb") as file:
        entries = tomllib.load(file)
    rows = entries.get("spec", [])
    if "include" in entries:
        with open(ROOT / entries["include"], "rb") as file:
            rows = rows + tomllib.load(file).get("spec", [])
    rows = [entry for entry in rows if entry["name"] == name]
    if len(rows) != 1:
        raise AssertionError(f"{config} holds {len(rows)} rows named {name}")
    return rows[0]
