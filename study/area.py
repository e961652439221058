#!/usr/bin/env python3
"""Sum of the LEF boxes of every instance of csa and csa_bias, before placement, routing and rings.

python3 study/area.py [GROUP=PATTERN ...] prints the total and the area of each group of instances,
a group being the instances whose names match the regular expression.
"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCHEMATICS = {"csa": ROOT / "blocks/csa/csa.spice", "csa_bias": ROOT / "blocks/csa/bias.spice"}
SIZE = re.compile(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", re.M)


def box(cell, folder=ROOT / "views"):
    path = Path(folder) / f"{cell}.lef"
    if not path.is_file():
        sys.exit(f"no LEF view of {cell}")
    sizes = SIZE.findall(path.read_text())
    if len(sizes) != 1:
        sys.exit(f"{path} holds {len(sizes)} SIZE lines")
    return float(sizes[0][0]) * float(sizes[0][1])


def instances(schematics=SCHEMATICS):
    """(block, instance, cell) of every instance that is a library cell."""
    found = []
    for block, path in schematics.items():
        for line in path.read_text().splitlines():
            words = line.split()
            if not words or not words[0].lower().startswith("x"):
                continue
            cell = words[-1]
            if cell in schematics:
                continue
            found.append((block, words[0], cell))
    return found


def main(arguments):
    groups = []
    for argument in arguments:
        name, separator, pattern = argument.partition("=")
        if not separator or not name:
            sys.exit(f"a group is NAME=PATTERN, not {argument}")
        groups.append((name, re.compile(pattern)))
    areas = [(block, instance, box(cell)) for block, instance, cell in instances()]
    for block in SCHEMATICS:
        print(f"{block}_um2 = {sum(area for owner, _, area in areas if owner == block):.0f}")
    for name, pattern in groups:
        print(f"{name}_um2 = {sum(area for _, instance, area in areas if pattern.fullmatch(instance)):.0f}")
    print(f"total_um2 = {sum(area for _, _, area in areas):.0f}")


if __name__ == "__main__":
    main(sys.argv[1:])
