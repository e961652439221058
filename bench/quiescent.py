#!/usr/bin/env python3

import os
import re
import struct
import subprocess
import sys
from pathlib import Path

# an attempt passes when the seeded .op keeps every node within 5 mV of the
# end of the power-up, inside the rails, and the supply current within 0.1 %
OP_TOLERANCE = 5e-3
CURRENT_TOLERANCE = 1e-3
RAIL_MARGIN = 0.1

# a deck's first point must be the checked point
START_TOLERANCE = 1e-4

STEPS = ("20u", "5u", "2u")

# the nets that the benches read besides the ports: the feedback network,
# the folding node, the source's cascode node and the two degenerated sources
READ_NODES = ("in", "out", "xdut.x", "xdut.ref", "xdut.b", "xdut.f", "xdut.p", "xdut.sink_s", "xdut.source_s")


class BenchError(Exception):
    pass


def read_raw(path, least):
    """Names and points of an ngspice binary raw file of real vectors."""
    if not Path(path).is_file():
        raise BenchError(f"no {Path(path).name} was written")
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
    if "complex" in fields.get("Flags", ""):
        raise BenchError(f"{path} holds complex vectors")
    body = data[marker + len(b"Binary:\n"):]
    if points < least or len(body) < 8 * count * points:
        raise BenchError(f"{path} holds {points} points, short of {least}")
    return names, [struct.unpack_from(f"<{count}d", body, 8 * count * index) for index in range(points)]


def last_point(path):
    """Every vector at the last time point of a transient's raw file."""
    names, points = read_raw(path, 2)
    return dict(zip(names, points[-1]))


def operating_point(path):
    names, points = read_raw(path, 1)
    if len(points) != 1:
        raise BenchError(f"{path} holds {len(points)} points, not one operating point")
    return dict(zip(names, points[0]))


ERROR = re.compile(r"^[ \t]*(error|fatal)\b|timestep too small|singular matrix|no such (vector|device|command)|"
                   r"simulation\(s\) aborted|unable to open|undefined parameter|too (few|many) parameters|"
                   r"could not find|out of interval|is not available or has zero length|failed!$|"
                   r"dc solution failed|on non-existent node", re.I | re.M)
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
        reason = f"exit {result.returncode}"
        if found:
            lines = [line.strip() for line in log[log.rfind("\n", 0, found.start()) + 1:].splitlines() if line.strip()]
            reason = " ".join(lines[:2]) if lines[0].endswith(":") and len(lines) > 1 else lines[0]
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


def run_settings(deck=""):
    """The run folder, the kit's header, the cells, and the bench's detector
    and load capacitances, from the row or else from the deck's own .param."""
    folder = Path(setting("SIGNOFF_DIR"))
    header = Path(setting("SIGNOFF_HEADER"))
    netlist = Path(setting("SIGNOFF_NETLIST"))
    cdet, cload = (spice_number(capacitance(name, deck)) for name in ("cdet", "cload"))
    if not netlist.is_file() or not header.is_file():
        raise BenchError(f"missing {netlist if not netlist.is_file() else header}")
    if cdet <= 0 or cload < 0:
        raise BenchError("the detector capacitance must be positive and the load not negative")
    return folder, header, netlist, cdet, cload


def capacitance(name, deck):
    if os.environ.get(f"SIGNOFF_{name.upper()}"):
        return os.environ[f"SIGNOFF_{name.upper()}"]
    found = re.findall(rf"^\s*\.param\s+{name}\s*=\s*(\S+)\s*$", deck, re.M | re.I)
    if len(found) != 1:
        raise BenchError(f"SIGNOFF_{name.upper()} is not set and the deck gives no {name} of its own")
    return found[0]


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


POWER_UP = """\
* power-up of the CSA, whose end seeds the operating point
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

# ngspice falls back on gmin stepping, source stepping and a transient of
# its own when Newton fails; each of them can walk to another root, so all
# three are off and a seed that does not converge fails the attempt
SOLVER = """\
.option klu gminsteps=0 srcsteps=0
.control
optran 1 0 0 0 0 0
.endc
"""

OPERATING_POINT = """\
* seeded operating point of the CSA
.include "{header}"
.include "{cells}"
.include "{nodeset}"
{solver}
vsupply vdd 0 dc {{vdd}}
cdet in 0 {cdet}
cload out 0 {cload}
xdut in out vdd 0 csa
.control
set num_threads=1
op
set filetype=binary
write op.raw
.endc
.end
"""


def netlist_node(name):
    """The node inside v(...) when .nodeset can hold it.

    ngspice names a device's own inner nodes DEVICE#PART and takes no seed
    on them; extracted nets may end in '#'."""
    found = re.fullmatch(r"v\((.+)\)", name)
    if found is None or found.group(1) == "vdd":
        return None
    node = found.group(1)
    if re.search(r"#[^#.]+$", node):
        return None
    return node


def supply_current(values):
    if "i(vsupply)" not in values:
        raise BenchError("no current of the supply source")
    return 0.0 - values["i(vsupply)"]


def power_up(folder, header, cells, cdet, cload, step, supply):
    Path(folder, "powerup.raw").unlink(missing_ok=True)
    ngspice(POWER_UP.format(header=header, cells=cells, cdet=cdet, cload=cload, step=step), folder, "powerup")
    state = last_point(Path(folder, "powerup.raw"))
    if abs(state.get("v(vdd)", 0.0) - supply) > 1e-3:
        raise BenchError("the power-up did not end at the set supply")
    supply_current(state)
    return state


def compare(point, state, supply):
    """Reasons why an operating point is not the power-up's end, none when it is."""
    reasons = []
    for name, value in point.items():
        if not name.startswith("v(") or name == "v(vdd)":
            continue
        if name not in state:
            raise BenchError(f"the power-up wrote no {name}")
        if not -RAIL_MARGIN < value < supply + RAIL_MARGIN:
            reasons.append(f"{name} at {value:.4g} V is outside the rails")
        elif abs(value - state[name]) > OP_TOLERANCE:
            reasons.append(f"{name} at {value:.6g} V is {1e3 * (value - state[name]):+.3g} mV from its seed")
    seeded, solved = supply_current(state), supply_current(point)
    if solved < 0:
        reasons.append(f"the supply current {1e6 * solved:.6g} uA flows back into the supply")
    if abs(solved - seeded) > CURRENT_TOLERANCE * abs(seeded):
        reasons.append(f"the supply current {1e6 * solved:.6g} uA is not within 0.1 % of {1e6 * seeded:.6g} uA")
    return reasons


def quiet_point(folder, header, cells, cdet, cload):
    """The checked quiescent point: a power-up whose end seeds an .op that agrees with it.

    Writes nodeset.spice and returns the power-up's end and the .op."""
    supply = spice_number(setting("SIGNOFF_VDD"))
    folder = Path(folder)
    failures = []
    for step in STEPS:
        try:
            state = power_up(folder, header, cells, cdet, cload, step, supply)
        except BenchError as error:
            failures.append(f"steps of {step}: {error}")
            print(f"the attempt with steps of {step}: {error}")
            continue
        lines = [f".nodeset v({node})={value!r}" for name, value in state.items()
                 if (node := netlist_node(name)) is not None]
        (folder / "nodeset.spice").write_text("\n".join(lines) + "\n")
        deck = OPERATING_POINT.format(header=header, cells=cells, nodeset=folder / "nodeset.spice",
                                      solver=SOLVER, cdet=cdet, cload=cload)
        (folder / "op.raw").unlink(missing_ok=True)
        try:
            ngspice(deck, folder, "op")
        except BenchError as error:
            point, reasons = None, [str(error)]
        else:
            if not (folder / "op.raw").is_file():
                raise BenchError("the operating point wrote no op.raw")
            point = operating_point(folder / "op.raw")
            reasons = compare(point, state, supply)
        if not reasons:
            print(f"quiet_step_us = {spice_number(step) * 1e6:g}")
            return state, point
        more = f", and {len(reasons) - 1} more" if len(reasons) > 1 else ""
        failures.append(f"steps of {step}: {reasons[0]}{more}")
        for reason in reasons[:5]:
            print(f"the attempt with steps of {step}: {reason}")
    raise BenchError("no attempt gave a checked quiescent point (" + "; ".join(failures) + ")")


def quiet_file(folder, point, with_start, klu=True):
    """The solver options, the quiescent figures as .csparam and, for a start
    from the checked point, its seeds.

    A transient solves its DC point from the same seeds and options as the
    checked .op. A .ic of every node held the same point, but ngspice clamps
    each .ic node by searching the whole matrix at every iteration, which
    cost 8 s a transient on the CSA, and uic starts the devices' own inner
    nodes at zero, which kicked IN to 1.56 V at the first step."""
    lines = [SOLVER.rstrip("\n") if klu else SOLVER.replace(" klu", "").rstrip("\n")]
    lines.append(f".csparam quiet_idd = {supply_current(point)!r}")
    for node in READ_NODES:
        if f"v({node})" not in point:
            raise BenchError(f"the operating point holds no {node}")
        lines.append(f".csparam quiet_{node.rpartition('.')[2]} = {point[f'v({node})']!r}")
    if with_start:
        lines.append(f'.include "{Path(folder, "nodeset.spice")}"')
    path = Path(folder, "quiet.spice")
    path.write_text("\n".join(lines) + "\n")
    return path


def check_start(values, point):
    """The deck's first point, as printed, against the checked point."""
    for name, node in (("in_op", "in"), ("out_op", "out"), ("x_op", "xdut.x")):
        if name not in values:
            raise BenchError(f"the deck printed no {name}")
        if abs(values[name] - point[f"v({node})"]) > START_TOLERANCE:
            raise BenchError(f"the deck started {node} at {values[name]:.6f} V, "
                             f"{point[f'v({node})']:.6f} V at the checked point")


TRANSIENT = re.compile(r"^\s*\.?tran\b(.*)$", re.I | re.M)


def compose(deck, header, cells, quiet, cdet, cload, overrides=(), from_zero=False):
    """A bench deck with the kit, the cells and the quiescent point included
    after its title line, and parameters given on the command line before
    its .end, where they take the place of the deck's own."""
    lines = deck.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise BenchError("the deck has no title line")
    if re.search(r"^\s*\.(include|lib)\b", deck, re.M | re.I):
        raise BenchError("the deck includes files of its own")
    for found in TRANSIENT.finditer(deck):
        if bool(re.search(r"\buic\b", found.group(1), re.I)) != from_zero:
            start = "from every node at zero" if from_zero else "from the checked point"
            raise BenchError(f"a transient that does not start {start}: {found.group(0).strip()}")
    added = [f'.include "{header}"', f'.include "{cells}"', f'.include "{quiet}"']
    ends = [index for index, line in enumerate(lines) if re.fullmatch(r"\s*\.end\s*", line, re.I)]
    if not ends:
        raise BenchError("the deck has no .end line")
    given = [f".param cdet = {cdet:.6g}", f".param cload = {cload:.6g}"]
    for override in overrides:
        name, _, value = override.partition("=")
        if name.lower() in ("cdet", "cload") or not re.fullmatch(r"[a-z]\w*", name, re.I) or not re.search(rf"^\s*\.param\s+{name}\s*=", deck, re.M | re.I):
            raise BenchError(f"the deck has no parameter to set in {override}")
        given.append(f".param {name} = {spice_number(value):.6g}")
    body = lines[1:ends[-1]]
    return "\n".join(lines[:1] + added + body + given + lines[ends[-1]:]) + "\n"


def main(arguments):
    from_zero = arguments[:1] == ["--from-zero"]
    if from_zero:
        arguments = arguments[1:]
    if not arguments or arguments[0].startswith("-") or any("=" not in word for word in arguments[1:]):
        raise BenchError("usage: quiescent.py [--from-zero] DECK [NAME=VALUE ...]")
    deck = Path(arguments[0])
    if not deck.is_file():
        raise BenchError(f"missing deck {deck}")
    text = deck.read_text()
    folder, header, netlist, cdet, cload = run_settings(text)

    text = compose(text, header, netlist, Path(folder, "quiet.spice"), cdet, cload, arguments[1:], from_zero)

    _, point = quiet_point(folder, header, netlist, cdet, cload)
    quiet_file(folder, point, with_start=not from_zero)
    values = ngspice(text, folder, deck.stem)
    if not from_zero:
        check_start(values, point)
    log = Path(folder, f"{deck.stem}.out").read_text()
    for name, value, _ in VALUE.findall(log):
        print(f"{name} = {value}")
    for line in re.findall(r"^bench: (.+)$", log, re.M):
        print(line)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except BenchError as error:
        # the reason goes last, after every line of the run
        sys.stdout.flush()
        print(f"quiescent point: {error}", file=sys.stderr)
        sys.exit(1)
