#!/usr/bin/env python3
"""Oscillator sizes"""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gmid import Table  # noqa: E402

UNIT_CURRENT = 0.8e-6
TAIL_UNITS = 3
SINK_BIAS_UNITS = 2
SINK_BIAS_FINGERS = 4
SINK_LENGTH = 20e-6
PAIR_LENGTH = 1e-6
PAIR_FINGER = 5e-6

# kit mismatch, V um (delvto of sg13g2_moshv_mismatch.lib)
HV_PMOS_AVT = 4.5e-3

# share of the 2 mV trip-point spread left to the pair
PAIR_SIGMA = 1.2e-3


def pair_width():
    """Width of each pair device at PAIR_LENGTH whose threshold difference meets PAIR_SIGMA."""
    area = 2 * (HV_PMOS_AVT / PAIR_SIGMA) ** 2
    fingers = math.ceil(area / (PAIR_LENGTH * 1e6) / (PAIR_FINGER * 1e6))
    fingers += fingers % 2
    return fingers * PAIR_FINGER, fingers


def comparator():
    """Lines of the capacitor-node comparator."""
    branch = TAIL_UNITS * UNIT_CURRENT / 2
    width, fingers = pair_width()
    gm_id = Table("hv_pmos", PAIR_LENGTH).gm_id_at(branch / width)
    finger_current = SINK_BIAS_UNITS * UNIT_CURRENT / SINK_BIAS_FINGERS
    sink_fingers = round(branch / finger_current)
    print(f"# comparator: branch {branch * 1e6:.2g} uA, pair {width * 1e6:.3g} um at gm/ID {gm_id:.1f}, "
          f"sink {sink_fingers} fingers of {finger_current * 1e6:.2g} uA", file=sys.stderr)

    # tail, pair, half-tail sink
    print(f"xtail w={4 * TAIL_UNITS}u l=4u ng={TAIL_UNITS}")
    for index in range(2):
        print(f"xpair{index} w={width * 1e6:g}u l={PAIR_LENGTH * 1e6:g}u ng={fingers}")
    print(f"xsink w={sink_fingers}u l={SINK_LENGTH * 1e6:g}u ng={sink_fingers}")

    # follower narrow and long, so out rests high and the gain inverter's class-A current stays low
    print("xfol w=0.15u l=0.5u")
    print("xampn w=0.15u l=0.5u")
    print("xampp w=0.15u l=0.5u")
    print("xinvn w=0.6u l=0.13u")
    print("xinvp w=0.15u l=0.13u")


def sink_bias():
    """Lines of the sink bias shared by an oscillator's two comparators."""
    print(f"xnu w={4 * SINK_BIAS_UNITS}u l=4u ng={SINK_BIAS_UNITS}")
    print(f"xnc w={4 * SINK_BIAS_UNITS}u l=1u ng={SINK_BIAS_UNITS}")
    print(f"xnd w={SINK_BIAS_FINGERS}u l={SINK_LENGTH * 1e6:g}u ng={SINK_BIAS_FINGERS}")


def latch():
    """Lines of the latch, the C1 hold and the output driver."""
    for name in ("xsetn0", "xsetn1", "xresn0", "xresn1", "xresn2", "xholdn0", "xholdn1"):
        print(f"{name} w=0.5u l=0.13u")
    for name in ("xsetp0", "xsetp1", "xresp0", "xresp1", "xresp2", "xholdp0", "xholdp1"):
        print(f"{name} w=0.3u l=0.13u")

    # out drives the one-shot or the logic's input pin
    print("xoutn w=0.5u l=0.13u")
    print("xoutp w=1u l=0.13u")


def switches():
    """Reset and steering switches, long enough to leak little at 125 C."""
    for name in ("xrst1", "xrst2"):
        print(f"{name} w=1u l=0.5u")
    for name in ("xst1n", "xst2n"):
        print(f"{name} w=0.5u l=0.5u")
    for name in ("xst1p", "xst2p"):
        print(f"{name} w=1u l=0.5u")


def main():
    print("sizing nyarc_osc", file=sys.stderr)
    comparator()
    sink_bias()
    latch()
    switches()
    return 0


if __name__ == "__main__":
    sys.exit(main())
