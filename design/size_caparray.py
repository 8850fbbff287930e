#!/usr/bin/env python3
"""Capacitor array unit sizes"""

import math
import re
import sys
from pathlib import Path

KIT = Path(__import__("os").environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
# 0.306 pF rather than the plan's 0.33 pF, because the comparators' delay and the replica's
# 3.65 uA at slow_cold stretched REF's period to 165 clocks and the window past the logic's bound of the time, 10,240 counts
UNIT = 0.306e-12
DITHER = {"0": 2e-15, "1": 4e-15}
LEAST_SIDE = 1.14
GRID = 0.01

# common-centroid plan, row by row inside the dummy ring
PLAN = [
    ["c1a", "c1b", "c1r", "c2b", "c2a"],
    ["c1r", "c2a", "cua", "c1b", "c2r"],
    ["c1r", "c2b", "cub", "c1a", "c2r"],
    ["c1a", "c1b", "c2r", "c2b", "c2a"],
]


def kit_terms():
    """Area and perimeter terms of cmim_core, per square and per metre of the micrometre-scaled model."""
    text = (KIT / "capacitors_mod.lib").read_text()
    corner = (KIT / "cornerCAP.lib").read_text()
    area = float(re.search(r"\.LIB cap_typ\s+\.param cap_carea\s*=\s*([0-9.Ee+-]+)", corner).group(1))
    perimeter = float(re.search(r"model cmim_core C \(.*CJSW=([0-9.Ee+-]+)", text).group(1))
    return area, perimeter


def side(capacitance, area, perimeter):
    """Square side in micrometres whose area and perimeter give the capacitance."""
    root = (-4 * perimeter + math.sqrt(16 * perimeter ** 2 + 4 * area * capacitance)) / (2 * area)
    return max(LEAST_SIDE, round(root / GRID) * GRID)


def main():
    area, perimeter = kit_terms()
    print(f"# cmim area {area:g} F/um2, perimeter {perimeter:g} F/um", file=sys.stderr)
    unit = side(UNIT, area, perimeter)
    print(f"# unit {area * unit ** 2 + 4 * perimeter * unit:.4g} F at {unit:g} um", file=sys.stderr)

    # array units in plan order, dummies in the ring
    rows, columns = len(PLAN) + 2, len(PLAN[0]) + 2
    count = {}
    for row in range(rows):
        for column in range(columns):
            inside = 0 < row < rows - 1 and 0 < column < columns - 1
            node = PLAN[row - 1][column - 1] if inside else "dummy"
            count[node] = count.get(node, 0) + 1
            print(f"x{node}_{count[node]} w={unit:g}u l={unit:g}u")

    # dither units
    for bit, capacitance in DITHER.items():
        size = side(capacitance, area, perimeter)
        for capacitor in ("c1", "c2"):
            print(f"xdither_{capacitor}_{bit} w={size:g}u l={size:g}u")

    # dither switches, least size, because a plate tied to its capacitor adds their
    # capacitance to it and so shortens the step
    for index in range(2):
        print(f"xinv{index}n w=0.3u l=0.13u")
        print(f"xinv{index}p w=0.6u l=0.13u")
    for index in range(4):
        print(f"xgnd{index} w=0.15u l=0.13u")
        print(f"xtie{index}n w=0.15u l=0.13u")
        print(f"xtie{index}p w=0.15u l=0.13u")
    return 0


if __name__ == "__main__":
    sys.exit(main())
