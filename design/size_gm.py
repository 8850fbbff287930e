#!/usr/bin/env python3
"""Sizes of the transconductor"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gmid import Table, grid, report, um  # noqa: E402

UNIT = 0.8e-6
I_R = 4.0e-6
K_0 = 0.85
R_G = 100e3
R_SEGMENT = 25e3
SENSE = 300e3




def fingered(finger, count):
    """One device of count parallel fingers, with w the total width."""
    if count == 1:
        return dict(finger)
    width = float(finger["w"].removesuffix("u")) * 1e-6
    return {"w": um(count * width), "l": finger["l"], "ng": str(count)}


def devices():
    hv_p4, hv_n8, hv_n16 = Table("hv_pmos", 4e-6), Table("hv_nmos", 8e-6), Table("hv_nmos", 16e-6)
    unit = {"w": "4u", "l": "4u"}
    cascode = {"w": "4u", "l": "1u"}
    segment = {"w": "1u", "l": "48u", "b": "1"}

    # currents of a signal half: one unit on top, a quarter unit through the follower
    top = UNIT
    follower = UNIT / 4
    shunt = top - follower
    outputs = round((K_0 * I_R + shunt) / UNIT)
    replica_top = 2 * UNIT
    replica_shunt = replica_top - UNIT
    replica_outputs = round((I_R + replica_shunt) / UNIT)

    # follower in weak inversion, so 1/gm stays near 2.5 R_G
    follower_w = grid(hv_p4.width(follower, 19.7), 4e-6)
    # shunt device and its copy long and at gm/ID 10, so the copy error stays
    # near 0.5% while the loop keeps 55 dB at 125 C
    shunt_w = grid(hv_n16.width(shunt, 10), 1e-6)
    sink_w = grid(hv_n8.width(follower, 9), 0.5e-6)

    rows = []
    for half, tops, fingers in (("a", 1, 1), ("b", 1, 1), ("r", 2, 4)):
        rows += [(f"xt{half}", fingered(unit, tops)), (f"xtc{half}", fingered(cascode, tops))]
        rows += [(f"xm1{half}", {"w": um(follower_w), "l": "4u"})]
        rows += [(f"xk{half}", fingered({"w": um(sink_w), "l": "8u"}, fingers))]
        rows += [(f"xkc{half}", fingered({"w": um(sink_w), "l": "2u"}, fingers))]
        rows += [(f"xm2{half}", {"w": um(shunt_w), "l": "16u"}), (f"xm2c{half}", {"w": um(shunt_w), "l": "1u"})]
        rows += [(f"xm3{half}", {"w": um(shunt_w), "l": "16u"}), (f"xm3c{half}", {"w": um(shunt_w), "l": "1u"})]

    # R_G and the common-mode sense from the shared segment
    rows += [(f"xrg{i}", segment) for i in range(round(R_G / R_SEGMENT))]
    for side_name in ("p", "n"):
        rows += [(f"xrc{side_name}{i}", segment) for i in range(round(SENSE / R_SEGMENT))]

    # outputs and their diverting switches
    for half, count in (("a", outputs), ("b", outputs), ("r", replica_outputs)):
        rows += [(f"xo{half}", fingered(unit, count)), (f"xoc{half}", fingered(cascode, count))]
        rows += [(f"xs{half}", {"w": "2u", "l": "0.45u"}), (f"xd{half}", {"w": "2u", "l": "0.45u"})]

    # sink reference and NMOS cascode line
    rows += [("xnu", unit), ("xnc", cascode)]
    rows += [("xnr", fingered({"w": um(sink_w), "l": "8u"}, round(UNIT / follower)))]
    rows += [("xcu", {"w": "1u", "l": "4u"}), ("xcd", {"w": "0.5u", "l": "16u"})]
    rows += [("xip", {"w": "1u", "l": "0.45u"}), ("xin", {"w": "1u", "l": "0.45u"})]
    return rows


def main():
    return report("nyarc_gm", devices())


if __name__ == "__main__":
    sys.exit(main())
