#!/usr/bin/env python3
"""ENC of the pad CSA against Cdet at tt, from the noise bench of signoff/csa_pad.toml.

python3 study/enc_cdet.py [-j N] runs the bench into build/enc_cdet/ and writes doc/csa_enc_cdet.svg;
--from DIR reads the runs of an earlier call instead.
"""

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

from noise import SLOPE_STEP  # noqa: E402

# each run also gives the ENC at Cdet + SLOPE_STEP through its slope, so
# 20 pF comes from the run at 15 pF
CAPACITANCES_PF = [3, 5, 7.5, 10, 12.5, 15]
FIGURE = re.compile(r"^(enc_e|slope_e_pf) = ([-+\d.eE]+)$", re.M)
FOLDER = re.compile(r"^tt_cdet_([\d.]+)p_cload_1p$")

# the Gasplex paper, section 6: 580 e- at 0 pF and 15 e-/pF
PAPER_E = 580
PAPER_SLOPE = 15

WIDTH, HEIGHT = 640, 420
LEFT, RIGHT, TOP, BOTTOM = 70, 20, 20, 60
X_RANGE = (0, 20)
Y_RANGE = (0, 1000)


def run(jobs, folder):
    shutil.rmtree(folder, ignore_errors=True)
    at = ",".join(f"{value:g}p" for value in CAPACITANCES_PF)
    command = ["signoff", "sim", "signoff/csa_pad.toml", "noise", "--schematic", "--corner", "tt",
               "--at", "cload=1p", "--at", f"cdet={at}", "-j", str(jobs), "--out", str(folder)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        print(result.stdout + result.stderr, file=sys.stderr)


def read(folder):
    """(Cdet in pF, ENC) of every run and of its slope step, and the Cdet of every run without figures."""
    points, missing = {}, []
    runs = {}
    for path in Path(folder, "spec/noise").iterdir():
        found = FOLDER.match(path.name)
        if found is None:
            sys.exit(f"unknown run folder {path}")
        runs[float(found.group(1))] = path / "command.log"
    for cdet in CAPACITANCES_PF:
        log = runs.get(cdet)
        figures = dict(FIGURE.findall(log.read_text())) if log and log.is_file() else {}
        if set(figures) != {"enc_e", "slope_e_pf"}:
            missing.append(cdet)
            continue
        enc, slope = float(figures["enc_e"]), float(figures["slope_e_pf"])
        points.setdefault(cdet, enc)
        points.setdefault(round(cdet + SLOPE_STEP * 1e12, 6), enc + slope * SLOPE_STEP * 1e12)
    return sorted(points.items()), missing


def x_pixel(value):
    return LEFT + (value - X_RANGE[0]) / (X_RANGE[1] - X_RANGE[0]) * (WIDTH - LEFT - RIGHT)


def y_pixel(value):
    return HEIGHT - BOTTOM - (value - Y_RANGE[0]) / (Y_RANGE[1] - Y_RANGE[0]) * (HEIGHT - TOP - BOTTOM)


def svg(points):
    lines = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{WIDTH}" height="{HEIGHT}" '
             f'font-family="sans-serif" font-size="12">',
             "<!-- written by study/enc_cdet.py from the noise bench of signoff/csa_pad.toml at tt -->",
             f'<rect width="{WIDTH}" height="{HEIGHT}" fill="white"/>']

    # grid and ticks
    for value in range(0, 21, 5):
        x = x_pixel(value)
        lines.append(f'<line x1="{x:.1f}" y1="{TOP}" x2="{x:.1f}" y2="{HEIGHT - BOTTOM}" stroke="#ddd"/>')
        lines.append(f'<text x="{x:.1f}" y="{HEIGHT - BOTTOM + 16}" text-anchor="middle">{value}</text>')
    for value in range(0, 1001, 200):
        y = y_pixel(value)
        lines.append(f'<line x1="{LEFT}" y1="{y:.1f}" x2="{WIDTH - RIGHT}" y2="{y:.1f}" stroke="#ddd"/>')
        lines.append(f'<text x="{LEFT - 6}" y="{y + 4:.1f}" text-anchor="end">{value}</text>')
    lines.append(f'<rect x="{LEFT}" y="{TOP}" width="{WIDTH - LEFT - RIGHT}" height="{HEIGHT - TOP - BOTTOM}" '
                 f'fill="none" stroke="black"/>')
    lines.append(f'<text x="{(LEFT + WIDTH - RIGHT) / 2:.1f}" y="{HEIGHT - 20}" text-anchor="middle">Cdet (pF)</text>')
    lines.append(f'<text x="18" y="{(TOP + HEIGHT - BOTTOM) / 2:.1f}" text-anchor="middle" '
                 f'transform="rotate(-90 18 {(TOP + HEIGHT - BOTTOM) / 2:.1f})">ENC (e- rms)</text>')

    # the paper's line and the bench's points
    paper = [(value, PAPER_E + PAPER_SLOPE * value) for value in X_RANGE]
    lines.append('<polyline fill="none" stroke="#c33" stroke-dasharray="6 4" points="'
                 + " ".join(f"{x_pixel(c):.1f},{y_pixel(e):.1f}" for c, e in paper) + '"/>')
    lines.append('<polyline fill="none" stroke="#236" stroke-width="2" points="'
                 + " ".join(f"{x_pixel(c):.1f},{y_pixel(e):.1f}" for c, e in points) + '"/>')
    for c, e in points:
        lines.append(f'<circle cx="{x_pixel(c):.1f}" cy="{y_pixel(e):.1f}" r="3" fill="#236"/>')

    # legend
    lines.append(f'<line x1="{LEFT + 15}" y1="{TOP + 18}" x2="{LEFT + 45}" y2="{TOP + 18}" stroke="#236" stroke-width="2"/>')
    lines.append(f'<text x="{LEFT + 52}" y="{TOP + 22}">pad CSA schematic, tt, noise bench</text>')
    lines.append(f'<line x1="{LEFT + 15}" y1="{TOP + 36}" x2="{LEFT + 45}" y2="{TOP + 36}" stroke="#c33" '
                 f'stroke-dasharray="6 4"/>')
    lines.append(f'<text x="{LEFT + 52}" y="{TOP + 40}">Gasplex, 580 e- + 15 e-/pF</text>')
    lines.append("</svg>")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("-j", type=int, default=4)
    parser.add_argument("--from", dest="source", type=Path)
    arguments = parser.parse_args()
    folder = arguments.source or ROOT / "build/enc_cdet"
    if arguments.source is None:
        run(arguments.j, folder)
    points, missing = read(folder)
    if missing:
        sys.exit(f"no figures for Cdet {', '.join(f'{value:g}' for value in missing)} pF in {folder}")
    (ROOT / "doc" / "csa_enc_cdet.svg").write_text(svg(points))
    print("cdet_pf,enc_e,paper_e")
    for c, e in points:
        print(f"{c:g},{e:.1f},{PAPER_E + PAPER_SLOPE * c:.0f}")


if __name__ == "__main__":
    main()
