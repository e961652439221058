#!/usr/bin/env python3

import cmath
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

from quiescent import BenchError, check_start, ngspice, quiet_file, quiet_point, run_settings  # noqa: E402

# signoff sets no cdet or cload for a bench that no row uses, so these hold
# unless the run gives its own with --at
CDET = "10p"
CLOAD = "1p"

# The netlist holds every break closed (1 pH, 1 aF), because the power-up is
# a transient in which an inductor of 1 GH would hold M1's gate. Each .ac
# opens one loop with alter.
SHORT = 1e-12
OPEN = 1e9
INJECTION = 1.0
TRACE = 1e-18

# sweep
START = 100.0
STOP = 10e9
POINTS_PER_DECADE = 40

# instance and cell of each opened gate, the gate being the second pin
BREAKS = {"main": ("xinput", "input_p"), "conveyor": ("xdivider_n", "mirror_n_20to1")}

# the deck's nodes on the ports of csa
TOP = ("in", "out", "vdd", "0")

# Each loop opens at a gate (M1's on IN, MO's on the pair's output) that the
# injection then drives from an ideal source, so the driving node would lose
# that gate's capacitance, 3.3 pF on IN and the divider's 21 units on the
# pair's output. A replica of the opened instance, its gate on the driving
# node and its other pins on copies of the real pins' voltages, puts the same
# capacitance back at the same bias and takes no current from the CSA.
BREAK = """\
* {loop} loop break, closed until the study opens it
l{loop} {net} {loop}_gate {short}
c{loop} {loop}_gate {loop}_drive {trace}
v{loop} {loop}_drive {vss} dc 0 ac 0
l{loop}_replica {net} {loop}_replica {short}
{copies}
{replica} {pins} {cell}
"""

DECK = """\
* loop gains of the CSA, each loop opened in turn at a gate
.include "{header}"
.include "{cells}"
.include "{quiet}"
vsupply vdd 0 dc {{vdd}}
cdet in 0 {cdet}
cload out 0 {cload}
xdut in out vdd 0 csa
.control
set num_threads=1
{runs}
.endc
.end
"""

# .ac solves an operating point of its own, so the .op before it, from the
# same seeds, is held to the checked point
RUN = """\
{alters}
op
let in_{loop} = v(in)
let out_{loop} = v(out)
let x_{loop} = v(xdut.x)
print in_{loop} out_{loop} x_{loop}
ac dec {points} {start} {stop}
let loop_{loop} = -v({net})/v(xdut.{loop}_gate)
wrdata loop_{loop}.txt loop_{loop}
"""


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def find(lines, name, cell):
    """Index and words of the one instance of this name, which must be of this cell."""
    found = [index for index, line in enumerate(lines) if line.lower().split()[:1] == [name]]
    if len(found) != 1:
        raise BenchError(f"csa holds {len(found)} instances {name}")
    words = lines[found[0]].split()
    if words[-1].lower() != cell:
        raise BenchError(f"{name} is no {cell}: {lines[found[0]].strip()}")
    return found[0], words


def broken(text):
    """The netlist with both breaks and their replicas inside csa, and the deck's node that drives each break."""
    lines = logical_lines(text)
    heads = [index for index, line in enumerate(lines) if re.match(r"\s*\.subckt\s+csa\s", line, re.I)]
    if len(heads) != 1:
        raise BenchError(f"the netlist holds {len(heads)} definitions of csa")
    head = heads[0]
    ends = next((index for index in range(head + 1, len(lines)) if re.match(r"\s*\.ends\b", lines[index], re.I)), None)
    if ends is None:
        raise BenchError("csa has no .ends")
    given = lines[head].split()[2:]
    ports = [port.lower() for port in given]
    if len(ports) != 4:
        raise BenchError(f"csa has ports {' '.join(ports)}, not IN OUT VDD VSS")
    body = lines[head + 1:ends]
    names = set()
    nets = set()
    for line in body:
        words = line.lower().split()
        if words and not words[0].startswith(("*", ".")):
            names.add(words[0])
            nets.update(word for word in words[1:] if "=" not in word)

    # M1's gate must be IN, and MO must close the conveyor from the pair's output to X
    _, input_device = find(body, "xinput", "input_p")
    if input_device[2].lower() != ports[0]:
        raise BenchError(f"M1's gate is on {input_device[2]}, not on {ports[0]}")
    _, pair = find(body, "xconveyor", "pair_p_conveyor")
    _, divider = find(body, "xdivider_n", "mirror_n_20to1")
    if divider[1].lower() != pair[1].lower() or divider[2].lower() != pair[4].lower():
        raise BenchError("MO does not run from the pair's output to its gate on X")

    blocks = []
    driving = {}
    vss = given[3]
    for loop, (name, cell) in BREAKS.items():
        index, words = find(body, name, cell)
        net = words[2]
        driving[loop] = TOP[ports.index(net.lower())] if net.lower() in ports else f"xdut.{net.lower()}"
        words[2] = f"{loop}_gate"
        body[index] = " ".join(words)

        # the replica's other pins follow the real ones through unity-gain copies
        pins = []
        copies = []
        for pin, word in enumerate(words[1:-1], start=1):
            if pin == 2:
                pins.append(f"{loop}_replica")
            elif word.lower() in ports[2:]:
                pins.append(word)
            else:
                pins.append(f"{loop}_copy{pin}")
                copies.append(f"e{loop}_copy{pin} {loop}_copy{pin} {vss} {word} {vss} 1")
        block = BREAK.format(loop=loop, net=net, short=f"{SHORT:g}", trace=f"{TRACE:g}", vss=vss,
                             copies="\n".join(copies), replica=f"{name}_replica", pins=" ".join(pins), cell=cell)
        added = {f"{loop}_gate", f"{loop}_drive", f"{loop}_replica"} | {pin for pin in pins if "_copy" in pin}
        for line in block.splitlines():
            words = line.lower().split()
            if words and words[0] != "*" and words[0] in names:
                raise BenchError(f"csa already holds an instance {words[0]}")
        if added & nets:
            raise BenchError(f"csa already holds a net {sorted(added & nets)[0]}")
        blocks.append(block)
    return "\n".join(lines[:head + 1] + body + blocks + lines[ends:]) + "\n", driving


def alters(active, loops):
    """ngspice alters that open one loop and keep every other closed."""
    lines = []
    for loop in loops:
        opened = loop == active
        lines += [
            f"alter l.xdut.l{loop} = {OPEN if opened else SHORT:g}",
            f"alter c.xdut.c{loop} = {INJECTION if opened else TRACE:g}",
            f"alter @v.xdut.v{loop}[acmag] = {1 if opened else 0}",
            f"alter l.xdut.l{loop}_replica = {SHORT if opened else OPEN:g}",
        ]
    return "\n".join(lines)


def read_loop(path, points):
    """Frequencies and complex loop gains written by wrdata."""
    if not Path(path).is_file():
        raise BenchError(f"the study wrote no {Path(path).name}")
    frequencies = []
    gains = []
    for line in Path(path).read_text().splitlines():
        if not line.strip():
            continue
        try:
            frequency, real, imaginary = (float(word) for word in line.split())
        except ValueError:
            raise BenchError(f"unread line in {Path(path).name}: {line.strip()}")
        frequencies.append(frequency)
        gains.append(complex(real, imaginary))
    if len(frequencies) != points:
        raise BenchError(f"{Path(path).name} holds {len(frequencies)} points, not {points}")
    return frequencies, gains


def phase_margin(frequencies, gains):
    """Phase margin in degrees and unity-gain frequency in Hz of a loop gain sampled at rising frequencies.

    The loop gain is the return over the injection with its sign turned, so a
    loop with negative feedback starts near 0 degrees. Exactly one fall
    through unity is accepted."""
    if len(frequencies) != len(gains) or len(gains) < 2:
        raise BenchError("a loop gain needs at least two points, each with its frequency")
    if any(frequency <= 0 for frequency in frequencies) or any(
            high <= low for low, high in zip(frequencies, frequencies[1:])):
        raise BenchError("the frequencies must be positive and rising")
    if any(not math.isfinite(abs(gain)) or gain == 0 for gain in gains):
        raise BenchError("the loop gain holds a zero or a value that is not finite")

    phases = [cmath.phase(gains[0])]
    for gain in gains[1:]:
        step = cmath.phase(gain) - phases[-1]
        phases.append(phases[-1] + step - 2 * math.pi * round(step / (2 * math.pi)))

    above = [abs(gain) >= 1 for gain in gains]
    crossings = [index for index in range(len(gains) - 1) if above[index] != above[index + 1]]
    if len(crossings) != 1:
        raise BenchError(f"the loop gain crosses unity {len(crossings)} times")
    index = crossings[0]
    if not above[index]:
        raise BenchError(f"the loop gain rises through unity near {frequencies[index]:.4g} Hz")

    low, high = math.log(frequencies[index]), math.log(frequencies[index + 1])
    gain_low, gain_high = math.log(abs(gains[index])), math.log(abs(gains[index + 1]))
    fraction = gain_low / (gain_low - gain_high)
    crossing = math.exp(low + fraction * (high - low))
    phase = phases[index] + fraction * (phases[index + 1] - phases[index])
    return 180 + math.degrees(phase), crossing


def main(arguments):
    if arguments:
        raise BenchError(f"unknown arguments: {' '.join(arguments)}")
    os.environ.setdefault("SIGNOFF_CDET", CDET)
    os.environ.setdefault("SIGNOFF_CLOAD", CLOAD)
    folder, header, netlist, cdet, cload = run_settings()
    text, driving = broken(netlist.read_text())
    cells = folder / "broken.spice"
    cells.write_text(text)

    # the breaks are shorts at DC, so the power-up and the .op are the CSA's
    _, point = quiet_point(folder, header, cells, cdet, cload)
    quiet = quiet_file(folder, point, with_start=True)

    points = POINTS_PER_DECADE * round(math.log10(STOP / START)) + 1
    runs = "".join(RUN.format(alters=alters(loop, BREAKS), points=POINTS_PER_DECADE, start=f"{START:g}",
                              stop=f"{STOP:g}", loop=loop, net=driving[loop]) for loop in BREAKS)
    deck = DECK.format(header=header, cells=cells, quiet=quiet, cdet=f"{cdet:.6g}",
                       cload=f"{cload:.6g}", runs=runs)
    values = ngspice(deck, folder, "loops")
    for loop in BREAKS:
        printed = {}
        for node in ("in", "out", "x"):
            if f"{node}_{loop}" not in values:
                raise BenchError(f"the .op of the {loop} loop printed no {node}_{loop}")
            printed[f"{node}_op"] = values[f"{node}_{loop}"]
        check_start(printed, point)

    for loop in BREAKS:
        margin, crossing = phase_margin(*read_loop(folder / f"loop_{loop}.txt", points))
        print(f"pm_{loop}_deg = {margin:.2f}")
        print(f"ugf_{loop}_mhz = {crossing * 1e-6:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except BenchError as error:
        # the reason goes last, after every line of the run
        sys.stdout.flush()
        print(f"loops study: {error}", file=sys.stderr)
        sys.exit(1)
