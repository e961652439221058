#!/usr/bin/env python3

import math
import re
import sys
from pathlib import Path

from quiescent import BenchError, compare, ngspice, operating_point, quiet_file, quiet_point, run_settings, setting, spice_number

ELECTRON = 1.602176634e-19
PEAKING = 500e-9
WINDOW = 1.5e-6
CHARGE = 1e-15
SLOPE_STEP = 5e-12

KIT_UNIT = re.compile(r"sky130_fd_pr__res_xhigh_po(?:_(\d)p(\d\d))?$", re.I)
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")

# kit unit plus the thermal noise of its body, which the kit writes as a
# behavioural resistance that ngspice leaves noiseless. The private node's
# resistor has the body's value from the kit's rbody0, current crowding
# below 0.69 um included, and drives a current across the whole unit
# through the unit's full resistance, the Norton form of the body's noise
# behind its two heads. The private node sits at 0 V, so nothing moves at
# DC. The kit's mult scales the unit's mismatch alone, not its resistance,
# and the noise follows it
WRAPPER = """\
.subckt noisy_xhigh_po r0 r1 sub w=0.69 l=1 mult=1
.param wcrowd = {w-0.056+2*sw_polycd-0.0672*max(0.69-w,0)}
.param rbody = {sw_sky130_fd_pr__res_xhigh_po_rs*(l-0.0592)/wcrowd}
.param rhead = {188.2*sw_poly_head_res/(wcrowd+1.41)}
xunit r0 r1 sub sky130_fd_pr__res_xhigh_po w={w} l={l} mult={mult}
rbody private 0 {rbody}
gbody r0 r1 private 0 {1/(rbody+2*rhead)}
.ends noisy_xhigh_po
"""


def logical_lines(text):
    """Netlist lines with their continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def wrap_line(line):
    words = line.split()
    models = [index for index, word in enumerate(words) if KIT_UNIT.match(word)]
    if not words[0].lower().startswith("x") or len(models) != 1 or models[0] != 4:
        raise BenchError(f"unreadable res_xhigh_po line: {line.strip()}")
    found = KIT_UNIT.match(words[4])
    params = {}
    for word in words[5:]:
        name, _, value = word.partition("=")
        name = name.lower()
        if name not in ("w", "l", "mult") or name in params or not NUMBER.match(value):
            raise BenchError(f"unreadable res_xhigh_po line: {line.strip()}")
        params[name] = value
    if found.group(1):
        if "w" in params:
            raise BenchError(f"res_xhigh_po line gives a width twice: {line.strip()}")
        params["w"] = f"{found.group(1)}.{found.group(2)}"
    if "w" not in params or "l" not in params:
        raise BenchError(f"res_xhigh_po line without its width or length: {line.strip()}")
    values = " ".join(f"{name}={params[name]}" for name in ("w", "l", "mult") if name in params)
    return " ".join(words[:4] + ["noisy_xhigh_po", values])


def wrap(text):
    """The netlist with every res_xhigh_po unit wrapped, and the count of units."""
    out = []
    count = 0
    for line in logical_lines(text):
        stripped = line.strip()
        if "xhigh_po" in stripped.lower() and not stripped.startswith("*"):
            if stripped.lower().startswith(".subckt sky130_fd_pr__res_xhigh_po"):
                raise BenchError(f"the netlist defines the kit's resistor itself: {stripped}")
            line = wrap_line(line)
            count += 1
        out.append(line)
    return WRAPPER + "\n".join(out) + "\n", count


# shaper: a buffer, then CR and RC of 1 ohm and PEAKING farads, every
# resistor a transconductance to its own node, so the shaper is noiseless
NOISE = """\
* ENC of the CSA behind an ideal CR-RC shaper of 500 ns peaking
.include "{header}"
.include "{cells}"
.include "{quiet}"
vsupply vdd 0 dc {{vdd}}
cdet in 0 {cdet}
cload out 0 {cload}
iq 0 in dc 0 ac 1 pulse(0 {pulse} 10n 1n 1n 9n 1)
xdut in out vdd 0 csa

eshaper a 0 out 0 1
cdiff a b {peaking}
gdiff b 0 b 0 1
gint 0 shaped b 0 1
gint_load shaped 0 shaped 0 1
cint shaped 0 {peaking}
{extra}
.control
set num_threads=1
op
set filetype=binary
write noise_op.raw
{after_op}
{runs}
.endc
.end
"""

RUN = """\
alter cdet = {cdet}
noise v(shaped) iq dec 10 100 100meg{summary}
{shares}
let onoise_{tag} = onoise_total
print onoise_{tag}
tran 50n {window} 0 50n
meas tran high_{tag} max v(shaped)
meas tran low_{tag} min v(shaped)
"""


def peak(values, tag):
    """The shaper's extreme for the charge, of either sign."""
    try:
        high, low = values[f"high_{tag}"], values[f"low_{tag}"]
        at = values[f"high_{tag}_at"] if abs(high) > abs(low) else values[f"low_{tag}_at"]
    except KeyError:
        raise BenchError(f"the transient of run {tag} printed no peak")
    if at > 0.9 * WINDOW:
        raise BenchError(f"the shaper of run {tag} peaks at {at * 1e9:.0f} ns, at the end of the transient")
    return max(abs(high), abs(low))


def enc(values, tag):
    """rms at the shaper output over its peak for CHARGE, in electrons."""
    if f"onoise_{tag}" not in values:
        raise BenchError(f"the noise run {tag} printed no total")
    height = peak(values, tag)
    if not height > 0:
        raise BenchError(f"the shaper's peak of run {tag} is {height}")
    return values[f"onoise_{tag}"] / height * CHARGE / ELECTRON


def base_devices(totals):
    """The integrated noise of each device, without its per-mechanism parts.

    ngspice names a BSIM4 part DEVICE.PART and any other part DEVICE_PART."""
    names = set(totals)
    devices = {}
    for name, value in totals.items():
        parts = [name.rpartition(mark) for mark in "._"]
        if any(head in names and "." not in tail for head, _, tail in parts):
            continue
        devices[name] = value
    return devices


def instance_of(device):
    """The share that a device of the bench's netlist belongs to."""
    path = device.split(".")[1:]
    if len(path) < 2 or path[0] != "xdut":
        return "bench"
    if path[1] == "xbias":
        return "csa_bias"
    if len(path) >= 4 and path[-1] == "rbody" and device.startswith("r."):
        return f"{path[1]}_body"
    return path[1]


def shares(totals, total):
    """Output noise power of each share, from ngspice's integrated summary, largest first."""
    devices = base_devices(totals)
    if not devices:
        raise BenchError("the noise summary holds no device")
    power = {}
    for device, rms in devices.items():
        name = instance_of(device)
        power[name] = power.get(name, 0.0) + rms * rms
    summed = sum(power.values())
    if not math.isclose(summed, total * total, rel_tol=0.01):
        raise BenchError(f"the shares add up to {math.sqrt(summed):.4g} V rms against a total of {total:.4g} V rms")
    return sorted(power.items(), key=lambda item: -item[1])


def read_summary(path):
    totals = {}
    total = None
    for line in Path(path).read_text().splitlines():
        if line.startswith("inoise_total") or not line.strip():
            continue
        found = re.match(r"^onoise_total(?:[._](\S+))?\s*=\s*(\S+)\s*$", line)
        if found is None:
            raise BenchError(f"unread line of the noise summary: {line}")
        try:
            value = float(found.group(2))
        except ValueError:
            raise BenchError(f"unread value in the noise summary: {line}")
        if found.group(1) is None:
            total = value
        else:
            totals[found.group(1)] = value
    if total is None:
        raise BenchError("the noise summary holds no total")
    return totals, total


LEAF = """\
* one input leaf at M1's bias, its drain current noise read through hleaf,
* on a supply of its own so that the CSA's supply current is the checked one
vleaf_gate leaf_gate 0 dc 0 ac 1
vleaf_drain leaf_drain 0 dc 0
vleaf_supply leaf_supply 0 dc {vdd}
xleaf leaf_drain leaf_gate leaf_supply leaf_supply sky130_fd_pr__pfet_01v8 w=5 l=0.5
hleaf leaf_noise 0 vleaf_drain 1
"""

LEAF_OP = """\
let in_op = v(in)
let f_op = v(xdut.f)
alter vleaf_gate dc = $&in_op
alter vleaf_drain dc = $&f_op
op
let leaf_id = -i(vleaf_drain)
let leaf_gm = @m.xleaf.msky130_fd_pr__pfet_01v8[gm]
let m1_gm = @m.xdut.xinput.xm1.msky130_fd_pr__pfet_01v8[gm]
let m1_cgg = @m.xdut.xinput.xm1.msky130_fd_pr__pfet_01v8[cgg]
let m1_id = @m.xdut.xinput.xm1.msky130_fd_pr__pfet_01v8[id]
print leaf_id leaf_gm m1_gm m1_cgg m1_id
noise v(leaf_noise) vleaf_gate lin 2 10meg 100meg
setplot previous
let leaf_sid_low = onoise_spectrum[0] * onoise_spectrum[0]
let leaf_sid_high = onoise_spectrum[1] * onoise_spectrum[1]
print leaf_sid_low leaf_sid_high
"""


def check_noise_point(path, point):
    """The .op solved before .noise, from the same seeds and options, against the checked point."""
    if not Path(path).is_file():
        raise BenchError("the noise deck wrote no operating point")
    solved = operating_point(path)
    missing = sorted(name for name in point if name not in solved)
    if missing:
        raise BenchError(f"the noise deck's operating point holds no {missing[0]}")
    reasons = compare({name: solved[name] for name in point}, point, spice_number(setting("SIGNOFF_VDD")))
    if reasons:
        raise BenchError(f"the noise deck's operating point is not the checked one: {reasons[0]}")


def input_leaves(cells):
    """Active leaves of M1's cell in the netlist."""
    found = re.search(r"^\.subckt input_p\b.*?^\.ends", cells, re.M | re.S | re.I)
    if found is None:
        raise BenchError("the netlist holds no input_p")
    return len([line for line in found.group(0).splitlines()[1:-1]
                if line.lower().startswith("x") and not line.lower().startswith("xdummy")])


def main(arguments):
    study = arguments == ["--shares"]
    if arguments and not study:
        raise BenchError(f"unknown arguments: {' '.join(arguments)}")
    folder, header, netlist, cdet, cload = run_settings()
    cells_text = netlist.read_text()
    wrapped, count = wrap(cells_text)
    cells = folder / "wrapped.spice"
    cells.write_text(wrapped)
    print(f"wrapped res_xhigh_po units: {count}")

    _, point = quiet_point(folder, header, cells, cdet, cload)
    # ngspice-45 runs no .noise under KLU, so this deck alone solves with
    # its sparse solver, and its .op is still held to the checked point
    quiet = quiet_file(folder, point, with_start=True, klu=False)

    runs = [("a", cdet)] if study else [("a", cdet), ("b", cdet + SLOPE_STEP)]
    text = ""
    for tag, capacitance in runs:
        text += RUN.format(cdet=f"{capacitance:.6g}", tag=tag, window=f"{WINDOW:.6g}", summary=" 1" if study else "",
                           shares=f"print all > shares_{tag}.txt" if study else "")
    deck = NOISE.format(header=header, cells=cells, quiet=quiet,
                        cdet=f"{cdet:.6g}", cload=f"{cload:.6g}", pulse=f"{CHARGE / 10e-9:.6g}",
                        peaking=f"{PEAKING:.6g}", extra=LEAF if study else "",
                        after_op=LEAF_OP if study else "", runs=text)
    values = ngspice(deck, folder, "noise")
    check_noise_point(folder / "noise_op.raw", point)

    encs = {tag: enc(values, tag) for tag, _ in runs}
    print(f"enc_e = {encs['a']:.2f}")
    if not study:
        print(f"slope_e_pf = {(encs['b'] - encs['a']) / (SLOPE_STEP * 1e12):.3f}")
        return

    totals, total = read_summary(folder / "shares_a.txt")
    if not math.isclose(total, values["onoise_a"], rel_tol=1e-6):
        raise BenchError("the summary's total differs from the printed one")
    scale = CHARGE / ELECTRON / peak(values, "a")
    ranked = shares(totals, total)
    for name, power in ranked:
        print(f"share_{name}_e = {math.sqrt(power) * scale:.2f}")
    print(f"largest share: {ranked[0][0]}")

    leaves = input_leaves(cells_text)
    kelvin = spice_number(setting("SIGNOFF_TEMP")) + 273.15
    for name in ("leaf_id", "leaf_gm", "m1_gm", "m1_cgg", "leaf_sid_low", "leaf_sid_high"):
        if name not in values:
            raise BenchError(f"the study printed no {name}")
    factor = 1.5 * values["leaf_sid_high"] / (4 * 1.380649e-23 * kelvin * values["leaf_gm"])
    print(f"m1_leaves = {leaves}")
    print(f"m1_gm_ms = {values['m1_gm'] * leaves * 1e3:.4f}")
    print(f"m1_cgg_pf = {values['m1_cgg'] * leaves * 1e12:.4f}")
    print(f"m1_noise_factor = {factor:.4f}")
    print(f"leaf_sid_ratio = {values['leaf_sid_low'] / values['leaf_sid_high']:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except BenchError as error:
        # the reason goes last, after every line of the run
        sys.stdout.flush()
        print(f"noise bench: {error}", file=sys.stderr)
        sys.exit(1)
