#!/usr/bin/env python3

import os
import re
import struct
import subprocess
import sys
from pathlib import Path

# the .op must agree with the end of the power-up
OP_TOLERANCE = 2e-3

# finer power-up steps are tried only when an end leaves the rails
STEPS = ("20u", "5u", "2u")
# the supply bench's list: the ports, the feedback network's nodes, the
# folding node, the source's cascode node and the two degenerated sources,
# where false roots of the res_xhigh_po body have shown
RAIL_NODES = ("in", "out", "xdut.x", "xdut.ref", "xdut.b", "xdut.f", "xdut.p", "xdut.sink_s", "xdut.source_s")


class BenchError(Exception):
    pass


def last_point(path):
    """Every node voltage at the last time point of an ngspice binary raw file."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise BenchError(f"{path} is no binary raw file")
    lines = data[:marker].decode(errors="replace").splitlines()
    fields = dict(line.split(":", 1) for line in lines if ":" in line and not line.startswith("\t"))
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split("\t")[2] for index in range(count)]
    except (KeyError, ValueError, IndexError) as error:
        raise BenchError(f"unreadable header in {path}: {error}")
    body = data[marker + len(b"Binary:\n"):]
    if points < 2 or len(body) < 8 * count * points:
        raise BenchError(f"{path} holds {points} points, short of a power-up")
    last = struct.unpack_from(f"<{count}d", body, 8 * count * (points - 1))
    return dict(zip(names, last))


ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|singular matrix|no such (vector|device|command)|"
                   r"simulation\(s\) aborted|unable to open|undefined parameter|too (few|many) parameters|"
                   r"could not find|out of interval|is not available or has zero length|failed!$", re.I | re.M)
VALUE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)(?:\s+at=\s*(\S+))?", re.M)


def ngspice(deck, folder, name):
    """Run one deck and return its printed values; any error line or a crash stops the bench."""
    path = Path(folder, f"{name}.sp")
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    Path(folder, f"{name}.out").write_text(log)
    found = ERROR.search(log)
    if result.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit {result.returncode}"
        raise BenchError(f"ngspice failed in {name}.sp: {reason}")
    values = {}
    for key, text, at in VALUE.findall(log):
        try:
            values[key.lower()] = float(text.rstrip(","))
            if at:
                values[f"{key.lower()}_at"] = float(at)
        except ValueError:
            pass
    return values


def spice_number(text):
    """A SPICE value such as 10p or 1.5e-12."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not found:
        raise BenchError(f"unreadable value: {text!r}")
    return float(found.group(1)) * scale.get(found.group(2), 1.0)


def run_settings():
    """The run folder, the kit's header, the cells, and the bench's detector and load capacitances."""
    folder = Path(setting("SIGNOFF_DIR"))
    header = Path(setting("SIGNOFF_HEADER"))
    netlist = Path(setting("SIGNOFF_NETLIST"))
    cdet = spice_number(setting("SIGNOFF_CDET"))
    cload = spice_number(setting("SIGNOFF_CLOAD"))
    if not netlist.is_file() or not header.is_file():
        raise BenchError(f"missing {netlist if not netlist.is_file() else header}")
    if cdet <= 0 or cload < 0:
        raise BenchError("the detector capacitance must be positive and the load not negative")
    return folder, header, netlist, cdet, cload


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


POWER_UP = """\
* power-up of the CSA, whose end seeds the bench's .op
.include "{header}"
.include "{cells}"
vsupply vdd 0 dc 0 pwl(0 0 0.5m {{vdd}})
cdet in 0 {cdet}
cload out 0 {cload}
xdut in out vdd 0 csa
.option method=gear klu
.control
set num_threads=1
tran {step} 1.5m 0 {step}
set filetype=binary
write powerup.raw
.endc
.end
"""


def seed(folder, header, cells, cdet, cload):
    """Power the CSA up slowly and write its end state as .nodeset lines.

    The kit's res_xhigh_po body has roots far outside the rails, and Newton
    can leave a time step on one, so a power-up that ends there is run again
    with finer steps."""
    supply = spice_number(setting("SIGNOFF_VDD"))
    for step in STEPS:
        ngspice(POWER_UP.format(header=header, cells=cells, cdet=cdet, cload=cload, step=step), folder, "powerup")
        state = last_point(Path(folder, "powerup.raw"))
        if abs(state.get("v(vdd)", 0.0) - supply) > 1e-3:
            raise BenchError("the power-up did not end at the set supply")
        outside = []
        for node in RAIL_NODES:
            value = state.get(f"v({node})")
            if value is None:
                raise BenchError(f"the power-up wrote no voltage of {node}")
            if not -0.1 < value < supply + 0.1:
                outside.append(f"{node} at {value:.4g} V")
        if not outside:
            break
        print(f"the power-up with steps of {step} left {', '.join(outside)}, outside the rails")
    else:
        raise BenchError("no power-up ended inside the rails")
    print(f"quiet_step_us = {spice_number(step) * 1e6:g}")
    lines = [f".nodeset {name}={value:.9g}" for name, value in state.items()
             if name.startswith("v(") and "#" not in name and name != "v(vdd)"]
    Path(folder, "nodeset.spice").write_text("\n".join(lines) + "\n")
    return state


def check_op(values, state):
    for name, node in (("in_op", "in"), ("out_op", "out"), ("x_op", "xdut.x")):
        if name not in values:
            raise BenchError(f"the .op printed no {name}")
        if abs(values[name] - state[f"v({node})"]) > OP_TOLERANCE:
            raise BenchError(f".op put {node} at {values[name]:.4f} V, {state[f'v({node})']:.4f} V after the power-up")


def compose(deck, header, cells, nodeset, cdet, cload):
    """A bench deck with the kit, the cells and the seeds included after its title line."""
    lines = deck.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise BenchError("the deck has no title line")
    if re.search(r"^\s*\.(include|lib)\b", deck, re.M | re.I):
        raise BenchError("the deck includes files of its own")
    added = [f'.include "{header}"', f'.include "{cells}"', f'.include "{nodeset}"',
             f".param cdet = {cdet:.6g}", f".param cload = {cload:.6g}"]
    return "\n".join(lines[:1] + added + lines[1:]) + "\n"


def main(arguments):
    if len(arguments) != 1:
        raise BenchError("usage: quiescent.py DECK")
    deck = Path(arguments[0])
    if not deck.is_file():
        raise BenchError(f"missing deck {deck}")
    folder, header, netlist, cdet, cload = run_settings()

    state = seed(folder, header, netlist, cdet, cload)
    text = compose(deck.read_text(), header, netlist, folder / "nodeset.spice", cdet, cload)
    values = ngspice(text, folder, deck.stem)
    check_op(values, state)
    log = Path(folder, f"{deck.stem}.out").read_text()
    for name, value, _ in VALUE.findall(log):
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except BenchError as error:
        print(f"quiescent point: {error}", file=sys.stderr)
        sys.exit(1)
