#!/usr/bin/env python3
"""Pulse, linearity and decay plots of the pad CSA, from the charge benches of signoff/csa_pad.toml.

python3 study/charge_plots.py [-j N] runs the benches into build/charge_plots/ and writes doc/csa_pulse.svg,
doc/csa_linearity.svg and doc/csa_decay_temperature.svg; --from DIR reads the runs of an earlier call instead.
"""

import argparse
import math
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

PAD = "signoff/csa_pad.toml"
TEMPERATURE_STUDY = "study/decay_temperature.toml"
AT = "_cdet_10p_cload_1p"
PULSE_CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
DECAY_CORNERS = {"tt_m40c": -40, "tt_0c": 0, "tt_27c": 27, "tt_85c": 85, "tt_125c": 125}
CHARGES_FC = list(range(10, 101, 10))
PULSE_FC = 1.0

LIMITS = {row["name"]: row for row in tomllib.loads((ROOT / "signoff/csa_pad.limits.toml").read_text())["spec"]}
DECAY_LIMITS_US = (LIMITS["decay"]["min"], LIMITS["decay"]["max"])
INL_LIMIT_PCT = LIMITS["inl_pos"]["max"]

FIGURE = re.compile(r"^(\w+) = ([-+\d.eE]+)$", re.M)
COLOURS = {"tt": "#222", "ss_cold": "#1f5fbf", "ss_hot": "#d07a00", "ff_cold": "#2a9d8f", "ff_hot": "#c0303a"}


def signoff(config, bench, corners, jobs, folder):
    """Start one bench into folder/BENCH, its output going to folder/BENCH.log."""
    shutil.rmtree(folder / bench, ignore_errors=True)
    folder.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", config, bench, "--schematic", "--corner", ",".join(corners), "--samples", "0",
               "--at", "cdet=10p", "--at", "cload=1p", "-j", str(jobs), "--out", str(folder / bench)]
    with open(folder / f"{bench}.log", "w") as log:
        return subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)


def finish(process):
    if process.wait() != 0:
        log = Path(process.args[-1] + ".log")
        print(log.read_text(), file=sys.stderr)


def run(jobs, folder):
    # the linearity bench is one long run, so it goes beside the pulse runs
    # when there is a core for both
    if jobs > 1:
        linearity = signoff(PAD, "linearity", ["tt"], 1, folder)
        finish(signoff(PAD, "pulse", PULSE_CORNERS, jobs - 1, folder))
        finish(linearity)
    else:
        finish(signoff(PAD, "linearity", ["tt"], 1, folder))
        finish(signoff(PAD, "pulse", PULSE_CORNERS, 1, folder))
    finish(signoff(TEMPERATURE_STUDY, "decay", list(DECAY_CORNERS), jobs, folder))


def run_folder(folder, bench, corner):
    path = Path(folder, bench, "spec", bench, corner + AT)
    if not path.is_dir():
        sys.exit(f"missing run folder {path}")
    return path


def figures(path, names):
    log = path / "command.log"
    if not log.is_file():
        sys.exit(f"missing {log}")
    found = dict(FIGURE.findall(log.read_text()))
    missing = [name for name in names if name not in found]
    if missing:
        sys.exit(f"no {', '.join(missing)} in {log}")
    return {name: float(found[name]) for name in names}


def read_raw(path):
    """Every vector of an ASCII ngspice raw file of one real analysis, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        sys.exit(f"missing raw file {path}")
    lines = path.read_text(errors="replace").splitlines()
    try:
        start = lines.index("Values:")
    except ValueError:
        sys.exit(f"{path} has no Values: line")
    header = dict(line.split(":", 1) for line in lines[:start] if ":" in line and not line.startswith("\t"))
    try:
        if header["Flags"].split() != ["real"]:
            sys.exit(f"{path} holds {header['Flags'].strip()} values, not real ones")
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
        variables = start - count
        names = [lines[variables + index].split()[1].lower() for index in range(count)]
        if lines[variables - 1] != "Variables:" or [line.split()[0] for line in lines[variables:start]] != [
                str(index) for index in range(count)]:
            raise ValueError("variable list out of order")
    except (KeyError, ValueError, IndexError) as error:
        sys.exit(f"unreadable header in {path}: {error}")
    if count < 2 or points < 2:
        sys.exit(f"{path} holds {count} vectors of {points} points")

    words = " ".join(lines[start + 1:]).split()
    if len(words) != points * (count + 1):
        sys.exit(f"{path} holds {len(words)} numbers where {points} points of {count} vectors need "
                 f"{points * (count + 1)}")
    vectors = [[] for _ in range(count)]
    for point in range(points):
        row = words[point * (count + 1):(point + 1) * (count + 1)]
        if row[0] != str(point):
            sys.exit(f"{path} numbers point {point} as {row[0]!r}")
        for index, text in enumerate(row[1:]):
            try:
                value = float(text)
            except ValueError:
                sys.exit(f"unreadable value {text!r} of point {point} in {path}")
            if not math.isfinite(value):
                sys.exit(f"value {text!r} of point {point} in {path}")
            vectors[index].append(value)
    if any(later < earlier for earlier, later in zip(vectors[0], vectors[0][1:])):
        sys.exit(f"{names[0]} runs backwards in {path}")
    return dict(zip(names, vectors))


def vector(raw, name, path):
    if name not in raw:
        sys.exit(f"no {name} in {path}")
    return raw[name]


def peak_step(moved, polarity):
    """The output step of a charge of this polarity: down for charge into IN, up for charge out of it."""
    return -min(moved) if polarity > 0 else max(moved)


def line_through_zero(charges, steps):
    """Gain of the best line through zero, and every step's distance from it in % of the line at full scale."""
    gain = sum(q * s for q, s in zip(charges, steps)) / sum(q * q for q in charges)
    full_scale = gain * max(charges)
    return gain, [100 * (s - gain * q) / full_scale for q, s in zip(charges, steps)]


def agree(name, bench, here, tolerance):
    if abs(bench - here) > tolerance:
        sys.exit(f"{name} is {bench:g} in the bench and {here:g} from its raw files")


def read_pulse(folder):
    corners = {}
    for corner in PULSE_CORNERS:
        path = run_folder(folder, "pulse", corner)
        found = figures(path, ["gain_mv_fc", "rise_ns", "overshoot_pct"])
        raw = read_raw(path / "pulse.raw")
        time = vector(raw, "time", path / "pulse.raw")
        out = vector(raw, "v(out)", path / "pulse.raw")
        moved = [1e3 * (value - out[0]) for value in out]
        agree(f"gain_mv_fc at {corner}", found["gain_mv_fc"], max(map(abs, moved)) / PULSE_FC,
              1e-4 * abs(found["gain_mv_fc"]))
        corners[corner] = found | {"time": time, "moved": moved}
    return corners


def read_linearity(folder):
    path = run_folder(folder, "linearity", "tt")
    found = figures(path, ["gain_pos_mv_fc", "gain_neg_mv_fc", "inl_pos_pct", "inl_neg_pct", "x_excursion_mv"])
    runs, excursion = {}, 0.0
    for polarity in (1, -1):
        for charge in CHARGES_FC:
            name = path / f"step{polarity}_{charge}.raw"
            raw = read_raw(name)
            out = vector(raw, "v(out)", name)
            x_ref = [x - ref for x, ref in zip(vector(raw, "v(xdut.x)", name), vector(raw, "v(xdut.ref)", name))]
            x_ref = [1e3 * (value - x_ref[0]) for value in x_ref]
            excursion = max(excursion, max(map(abs, x_ref)))
            moved = [1e3 * (value - out[0]) for value in out]
            runs[polarity, charge] = {"time": vector(raw, "time", name), "moved": moved, "x_ref": x_ref,
                                      "step": peak_step(moved, polarity)}

    lines = {}
    for polarity, sign in ((1, "pos"), (-1, "neg")):
        gain, deviations = line_through_zero(CHARGES_FC, [runs[polarity, q]["step"] for q in CHARGES_FC])
        inl = max(map(abs, deviations))
        agree(f"gain_{sign}_mv_fc", found[f"gain_{sign}_mv_fc"], gain, 1e-4 * gain)
        agree(f"inl_{sign}_pct", found[f"inl_{sign}_pct"], inl, 1e-3)
        lines[polarity] = {"gain": gain, "deviations": deviations, "inl": inl}
    agree("x_excursion_mv", found["x_excursion_mv"], excursion, 1e-3 + 1e-4 * excursion)
    return found, runs, lines


def read_decay(folder):
    temperatures = {}
    for corner, temperature in DECAY_CORNERS.items():
        found = figures(run_folder(folder, "decay", corner), ["tau_us", "tau_tc_us", "temp_c", "k_t"])
        if abs(found["temp_c"] - temperature) > 0.01:
            sys.exit(f"the decay run of {corner} ran at {found['temp_c']:g} C")
        temperatures[temperature] = found
    return temperatures


def ticks(low, high, count=5):
    """Round ticks over low to high, and the range of the axis: out to the outer ticks where they lie close."""
    if high <= low:
        low, high = low - 1, high + 1
    raw = (high - low) / count
    magnitude = 10 ** math.floor(math.log10(raw))
    step = next(factor * magnitude for factor in (1, 2, 2.5, 5, 10) if factor * magnitude >= raw * (1 - 1e-9))
    first = math.floor(low / step + 1e-9) * step
    last = math.ceil(high / step - 1e-9) * step
    if last - first > 1.25 * (high - low):
        margin = 0.03 * (high - low)
        first, last = low - margin, high + margin
    start = math.ceil(first / step - 1e-9)
    values = [round(index * step, 10) for index in range(start, math.floor(last / step + 1e-9) + 1)]
    return values, (first, last)


def label(value):
    return f"{value:g}".replace("-", "\u2212")


class Panel:
    def __init__(self, left, top, width, height, x_ticks, y_ticks):
        self.left, self.top, self.width, self.height = left, top, width, height
        self.x_ticks, self.x_range = x_ticks
        self.y_ticks, self.y_range = y_ticks

    def x(self, value):
        return self.left + (value - self.x_range[0]) / (self.x_range[1] - self.x_range[0]) * self.width

    def y(self, value):
        return self.top + self.height - (value - self.y_range[0]) / (self.y_range[1] - self.y_range[0]) * self.height

    def frame(self, x_label, y_label, title=""):
        bottom, right = self.top + self.height, self.left + self.width
        lines = []
        for value in self.x_ticks:
            x = self.x(value)
            lines.append(f'<line x1="{x:.1f}" y1="{self.top}" x2="{x:.1f}" y2="{bottom}" stroke="#ddd"/>')
            lines.append(f'<text x="{x:.1f}" y="{bottom + 16}" text-anchor="middle">{label(value)}</text>')
        for value in self.y_ticks:
            y = self.y(value)
            lines.append(f'<line x1="{self.left}" y1="{y:.1f}" x2="{right}" y2="{y:.1f}" stroke="#ddd"/>')
            lines.append(f'<text x="{self.left - 6}" y="{y + 4:.1f}" text-anchor="end">{label(value)}</text>')
        lines.append(f'<rect x="{self.left}" y="{self.top}" width="{self.width}" height="{self.height}" '
                     f'fill="none" stroke="black"/>')
        lines.append(f'<text x="{self.left + self.width / 2:.1f}" y="{bottom + 36}" '
                     f'text-anchor="middle">{x_label}</text>')
        middle = self.top + self.height / 2
        lines.append(f'<text x="{self.left - 48}" y="{middle:.1f}" text-anchor="middle" '
                     f'transform="rotate(-90 {self.left - 48} {middle:.1f})">{y_label}</text>')
        if title:
            lines.append(f'<text x="{self.left}" y="{self.top - 8}">{title}</text>')
        return lines

    def line(self, points, colour, width=1.5, dash=""):
        dashes = f' stroke-dasharray="{dash}"' if dash else ""
        return (f'<polyline fill="none" stroke="{colour}" stroke-width="{width}"{dashes} points="'
                + " ".join(f"{self.x(x):.1f},{self.y(y):.1f}" for x, y in points) + '"/>')

    def dots(self, points, colour):
        return [f'<circle cx="{self.x(x):.1f}" cy="{self.y(y):.1f}" r="3" fill="{colour}"/>' for x, y in points]


def document(width, height, source, body):
    return "\n".join([f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" '
                      f'font-family="sans-serif" font-size="12">',
                      f"<!-- written by study/charge_plots.py from {source} -->",
                      f'<rect width="{width}" height="{height}" fill="white"/>', *body, "</svg>"]) + "\n"


def legend(x, y, entries, across=0):
    """Entries down a column, or along a row every `across` pixels."""
    lines = []
    for index, (text, colour, dash) in enumerate(entries):
        left, row = (x + across * index, y) if across else (x, y + 18 * index)
        dashes = f' stroke-dasharray="{dash}"' if dash else ""
        lines.append(f'<line x1="{left}" y1="{row}" x2="{left + 30}" y2="{row}" stroke="{colour}" '
                     f'stroke-width="2"{dashes}/>')
        lines.append(f'<text x="{left + 37}" y="{row + 4}">{text}</text>')
    return lines


def pulse_svg(corners):
    values = [value for corner in corners.values() for value in corner["moved"]]
    panel = Panel(80, 30, 540, 330, ticks(0, 2), ticks(min(values + [0]), max(values + [0])))
    body = panel.frame("time (us)", "OUT \u2212 baseline (mV)", f"pad CSA schematic, {PULSE_FC:g} fC into IN, "
                       "Cdet 10 pF, Cload 1 pF")
    for corner, found in corners.items():
        body.append(panel.line([(1e6 * t, v) for t, v in zip(found["time"], found["moved"])], COLOURS[corner]))
    body += legend(panel.left + panel.width - 260, panel.top + 40,
                   [(f"{corner}, {found['gain_mv_fc']:.3f} mV/fC, {found['rise_ns']:.1f} ns", COLOURS[corner], "")
                    for corner, found in corners.items()])
    return document(660, 420, "the pulse bench of signoff/csa_pad.toml at its five corners", body)


def shade(polarity, charge):
    fraction = 0.25 + 0.75 * charge / CHARGES_FC[-1]
    hue = (31, 95, 191) if polarity > 0 else (192, 48, 58)
    return "#" + "".join(f"{round(255 - (255 - part) * fraction):02x}" for part in hue)


def linearity_svg(found, runs, lines):
    body = []

    # steps against time
    values = [value for run in runs.values() for value in run["moved"]]
    steps = Panel(80, 50, 420, 290, ticks(0, 1), ticks(min(values), max(values)))
    body += steps.frame("time (us)", "OUT \u2212 start (mV)", "steps of \u00b110 to \u00b1100 fC at tt")
    for (polarity, charge), run in runs.items():
        body.append(steps.line([(1e6 * t, v) for t, v in zip(run["time"], run["moved"])], shade(polarity, charge),
                               1.2))
    body += legend(steps.left + 215, steps.top - 12, [("into IN", shade(1, 100), ""),
                                                      ("out of IN", shade(-1, 100), "")], 95)

    # conveyor error
    values = [value for run in runs.values() for value in run["x_ref"]]
    conveyor = Panel(80, 410, 420, 110, ticks(0, 1), ticks(min(values), max(values), 4))
    body += conveyor.frame("time (us)", "X \u2212 REF (mV)",
                           f"X \u2212 REF from its start, x_excursion_mv {found['x_excursion_mv']:.1f}")
    for (polarity, charge), run in runs.items():
        body.append(conveyor.line([(1e6 * t, v) for t, v in zip(run["time"], run["x_ref"])],
                                  shade(polarity, charge), 1.2))

    # peak step against charge
    charges = [polarity * charge for polarity in (1, -1) for charge in CHARGES_FC]
    peaks = [-polarity * runs[polarity, charge]["step"] for polarity in (1, -1) for charge in CHARGES_FC]
    peak = Panel(600, 50, 280, 200, ticks(-100, 100, 4), ticks(min(peaks), max(peaks)))
    body += peak.frame("charge into IN (fC)", "peak step (mV)", "peak step and its line through zero")
    for polarity in (1, -1):
        body.append(peak.line([(0, 0), (100 * polarity, -100 * polarity * lines[polarity]["gain"])], "#888", 1,
                              "5 3"))
        body += peak.dots([(polarity * q, -polarity * runs[polarity, q]["step"]) for q in CHARGES_FC],
                          shade(polarity, 100))

    # distance from the line
    deviations = [d for polarity in (1, -1) for d in lines[polarity]["deviations"]]
    spread = max(map(abs, deviations))
    inl = Panel(600, 330, 280, 190, ticks(-100, 100, 4), ticks(-spread, spread, 4))
    body += inl.frame("charge into IN (fC)", "deviation (% of FS)",
                      f"INL {lines[1]['inl']:.3f} % (+), {lines[-1]['inl']:.3f} % (\u2212), limit "
                      f"{INL_LIMIT_PCT:g} %")
    for polarity in (1, -1):
        points = [(polarity * q, d) for q, d in zip(CHARGES_FC, lines[polarity]["deviations"])]
        body.append(inl.line(points, shade(polarity, 100), 1))
        body += inl.dots(points, shade(polarity, 100))
    body.append(inl.line([(-100, 0), (100, 0)], "#888", 1, "5 3"))
    return document(920, 580, "the linearity bench of signoff/csa_pad.toml at tt", body)


def decay_svg(temperatures):
    simulated = [(t, found["tau_us"]) for t, found in temperatures.items()]
    scaled = [(t, found["tau_tc_us"]) for t, found in temperatures.items()]
    values = [tau for _, tau in simulated + scaled] + [0, *DECAY_LIMITS_US]
    panel = Panel(80, 30, 520, 330, (list(DECAY_CORNERS.values()), (-50, 135)), ticks(min(values), max(values) * 1.1))
    body = panel.frame("temperature (C)", "decay time constant (us)", "pad CSA schematic, tt, 1 fC, Cdet 10 pF")
    for limit in DECAY_LIMITS_US:
        body.append(panel.line([(-50, limit), (135, limit)], "#c33", 1, "6 4"))
    body.append(panel.line(simulated, "#236", 2))
    body += panel.dots(simulated, "#236")
    body.append(panel.line(scaled, "#d07a00", 2))
    body += panel.dots(scaled, "#d07a00")
    limits = f"limits, {DECAY_LIMITS_US[0]:g} and {DECAY_LIMITS_US[1]:g} us"
    body += legend(panel.left + 15, panel.top + 20, [("tau_us, simulated", "#236", ""),
                                                     ("tau_tc_us, times k(T)", "#d07a00", ""),
                                                     (limits, "#c33", "6 4")])
    return document(640, 420, "the decay bench of study/decay_temperature.toml", body)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("-j", type=int, default=2)
    parser.add_argument("--from", dest="source", type=Path)
    arguments = parser.parse_args()
    folder = arguments.source or ROOT / "build/charge_plots"
    if arguments.source is None:
        run(arguments.j, folder)

    pulse = read_pulse(folder)
    found, runs, lines = read_linearity(folder)
    decay = read_decay(folder)
    (ROOT / "doc" / "csa_pulse.svg").write_text(pulse_svg(pulse))
    (ROOT / "doc" / "csa_linearity.svg").write_text(linearity_svg(found, runs, lines))
    (ROOT / "doc" / "csa_decay_temperature.svg").write_text(decay_svg(decay))

    print("corner,gain_mv_fc,rise_ns,overshoot_pct")
    for corner, figure in pulse.items():
        print(f"{corner},{figure['gain_mv_fc']:.4g},{figure['rise_ns']:.4g},{figure['overshoot_pct']:.3g}")
    print("\npolarity,gain_mv_fc,inl_pct")
    for polarity, sign in ((1, "pos"), (-1, "neg")):
        print(f"{sign},{found[f'gain_{sign}_mv_fc']:.4g},{found[f'inl_{sign}_pct']:.4g}")
    print(f"x_excursion_mv,{found['x_excursion_mv']:.4g}")
    print("\ntemp_c,tau_us,k_t,tau_tc_us")
    for temperature, figure in decay.items():
        print(f"{temperature},{figure['tau_us']:.4g},{figure['k_t']:.4f},{figure['tau_tc_us']:.4g}")


if __name__ == "__main__":
    main()
