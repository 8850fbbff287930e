#!/usr/bin/env python3
"""Oscillator sizes"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gmid import Table  # noqa: E402

UNIT_CURRENT = 0.8e-6
TAIL_UNITS = 2
MIRROR_GAIN = 2
PAIR_GM_ID = 15
LOAD_GM_ID = 12
UP_GM_ID = 8
GRID = 0.1e-6
LEAST_WIDTH = 0.3e-6


def microns(value, grid=GRID, least=LEAST_WIDTH):
    """Round a width to the grid, not below the least width, as netlist text."""
    return f"{max(least, round(value / grid) * grid) * 1e6:.3g}u"


def comparator(prefix, tail_units, gain, bleed=False):
    """Lines of one comparator, from its tail current."""
    branch = tail_units * UNIT_CURRENT / 2
    pair = Table("hv_pmos", 0.45e-6).width(branch, PAIR_GM_ID)
    load = Table("lv_nmos", 1e-6).width(branch, LOAD_GM_ID)
    up = Table("lv_pmos", 1e-6).width(gain * branch, UP_GM_ID)
    load_width = max(LEAST_WIDTH, round(load / GRID) * GRID)
    print(f"# {prefix}: branch {branch * 1e6:.2g} uA, pair {pair * 1e6:.3g} um, load {load * 1e6:.3g} um, "
          f"up {up * 1e6:.3g} um", file=sys.stderr)

    # tail as one device of unit fingers
    fingers = f" ng={tail_units}" if tail_units > 1 else ""
    print(f"xtail w={4 * tail_units}u l=4u{fingers}")

    # pair, loads, mirrors
    for index in range(2):
        print(f"xpair{index} w={microns(pair, 0.5e-6)} l=0.45u")
    for index in range(2):
        print(f"xload{index} w={microns(load_width)} l=1u")

    # equal bleeds into both diodes, so neither side idles at zero current
    if bleed:
        for index in range(2):
            print(f"xbleed{index} w=0.5u l=8u")
    for index in range(2):
        print(f"xsink{index} w={microns(gain * load_width)} l=1u")
    for index in range(2):
        print(f"xup{index} w={microns(up)} l=1u")

    # skewed inverter, trip near 0.35 V
    print("xinvn w=0.6u l=0.13u")
    print("xinvp w=0.15u l=0.5u")


def main():
    comparator("nyarc_osc_comparator", TAIL_UNITS, MIRROR_GAIN, bleed=True)

    # reset switches discharge 1 pF well inside 50 ns at 1.08 V of gate drive
    for name in ("xsw1", "xsw2"):
        print(f"{name} w=2u l=0.45u")

    # level shifter, pull-downs four times the cross-coupled loads
    for name in ("xlsn0", "xlsn1"):
        print(f"{name} w=1u l=0.45u")
    for name in ("xlsp0", "xlsp1"):
        print(f"{name} w=0.3u l=1u")

    # steering and dither switches
    for name in ("xst1", "xst2"):
        print(f"{name} w=1u l=0.45u")
    for index in range(4):
        print(f"xdt{index} w=0.5u l=0.45u")
    return 0


if __name__ == "__main__":
    sys.exit(main())
