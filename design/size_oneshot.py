#!/usr/bin/env python3
"""One-shot sizes"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gmid import Table, grid, report, um  # noqa: E402

UNIT = 0.8e-6
TIMING_UNITS = 5
PULSE_UNITS = 9
PAIR_GM_ID = 15
LOGIC_N = {"w": "0.5u", "l": "0.13u"}
LOGIC_P = {"w": "1u", "l": "0.13u"}


def comparator():
    """Timing comparator: one tail unit, unit mirror, skewed inverter."""
    branch = UNIT / 2
    pair = grid(Table("hv_pmos", 0.45e-6).width(branch, PAIR_GM_ID), 0.5e-6)
    print(f"  comparator branch {branch * 1e6:.2g} uA, pair {um(pair)}", file=sys.stderr)
    rows = [("xtail", {"w": "4u", "l": "4u"})]
    rows += [(f"xpair{index}", {"w": um(pair), "l": "0.45u"}) for index in range(2)]

    # lv loads and mirrors at the least width, since offset only moves t_p
    for name in ("xload", "xsink", "xup"):
        rows += [(f"{name}{index}", {"w": "0.3u", "l": "1u"}) for index in range(2)]

    # trip near 0.35 V
    rows += [("xinvn", {"w": "0.6u", "l": "0.13u"}), ("xinvp", {"w": "0.15u", "l": "0.5u"})]
    return rows


def banks():
    """Always-on banks, their steering and the vdd-absent holds."""
    print(f"  I_P {PULSE_UNITS * UNIT * 1e6:.2g} uA, timing {TIMING_UNITS * UNIT * 1e6:.2g} uA", file=sys.stderr)
    rows = []
    for prefix, units in (("p", PULSE_UNITS), ("t", TIMING_UNITS)):
        rows += [(f"xu{prefix}", {"w": um(units * 4e-6), "l": "4u", "ng": str(units)})]
        rows += [(f"xc{prefix}", {"w": um(units * 4e-6), "l": "1u", "ng": str(units)})]

    # hv steering with the body on vdda puts ip near 1.5 V, clear of C1 at 1.05 V
    rows += [(name, {"w": "2u", "l": "0.45u"}) for name in ("xsa", "xsb", "xsd")]

    # C_u reset sinks the timing current at a few mV and empties C_u in about 1 ns
    rows += [("xrst", {"w": "1u", "l": "0.13u"})]
    rows += [("xspare", {"w": "0.3u", "l": "0.45u"})]
    rows += [("xokp", {"w": "0.5u", "l": "0.45u"}), ("xokn", {"w": "0.5u", "l": "0.45u"})]
    rows += [(name, {"w": "1u", "l": "0.45u"}) for name in ("xoffp", "xofft")]
    return rows


def logic():
    """Latch, pulse and channel gates on vdd, at about the least size."""
    rows = [("xrefbn", LOGIC_N), ("xrefbp", LOGIC_P)]
    rows += [("xenn0", LOGIC_N), ("xenn1", LOGIC_N)]
    rows += [("xenp0", {"w": "0.5u", "l": "0.13u"}), ("xenp1", {"w": "0.5u", "l": "0.13u"})]
    rows += [("xopenbn", LOGIC_N), ("xopenbp", LOGIC_P)]

    # input stack, inverter and a weaker clocked keeper
    rows += [("xdin0", LOGIC_N), ("xdin1", LOGIC_N), ("xdip0", LOGIC_P), ("xdip1", LOGIC_P)]
    rows += [("xdonebn", LOGIC_N), ("xdonebp", LOGIC_P)]
    rows += [(name, {"w": "0.3u", "l": "0.13u"}) for name in ("xdkn0", "xdkn1")]
    rows += [(name, {"w": "0.5u", "l": "0.13u"}) for name in ("xdkp0", "xdkp1")]

    # xor of ref and done, and its complement
    rows += [(f"xpn{index}", LOGIC_N) for index in range(4)]
    rows += [(f"xpp{index}", LOGIC_P) for index in range(4)]
    rows += [("xpulsebn", LOGIC_N), ("xpulsebp", LOGIC_P)]

    # channel nands drive only the steering gates
    for channel in ("a", "b"):
        rows += [(f"xg{channel}n{index}", LOGIC_N) for index in range(2)]
        rows += [(f"xg{channel}p{index}", {"w": "0.5u", "l": "0.13u"}) for index in range(2)]
    return rows


def main():
    return report("nyarc_oneshot", comparator() + banks() + logic())


if __name__ == "__main__":
    sys.exit(main())
