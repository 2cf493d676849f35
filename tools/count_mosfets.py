#!/usr/bin/env python3
"""Count the MOSFETs of the converter, spice/sar_adc.spice flattened through every subcircuit in spice/."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMIT = 2000
MOSFET = re.compile(r"sky130_fd_pr__[np]fet_")


def subcircuits(folder):
    """Instance masters of each subcircuit, one entry per instance line."""
    cells, current = {}, None
    for path in sorted(folder.glob("*.spice")):
        lines = path.read_text().replace("\n+", " ").splitlines()
        for line in lines:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = words[1]
                cells[current] = []
            elif keyword == ".ends":
                current = None
            elif current and keyword.startswith("x"):
                cells[current].append([word for word in words[1:] if "=" not in word][-1])
    return cells


def count(cell, cells):
    if MOSFET.match(cell):
        return 1
    if cell not in cells:
        return 0
    return sum(count(master, cells) for master in cells[cell])


def main():
    cells = subcircuits(ROOT / "spice")
    if "sar_adc" not in cells:
        sys.exit("count_mosfets: no subcircuit sar_adc in spice/")
    missing = sorted({master for masters in cells.values() for master in masters
                      if master not in cells and not master.startswith("sky130_fd_pr__")})
    if missing:
        sys.exit("count_mosfets: no subcircuit for " + ", ".join(missing))
    total = count("sar_adc", cells)
    print(f"mosfets = {total}")
    if total > LIMIT:
        sys.exit(f"count_mosfets: {total} MOSFETs, over the converter's limit of {LIMIT}")


if __name__ == "__main__":
    main()
