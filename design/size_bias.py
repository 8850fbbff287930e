#!/usr/bin/env python3
"""Sizes of the bias block"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gmid import Table, grid, report, um  # noqa: E402

UNIT = 0.8e-6
I_R = 4.0e-6
R_SEGMENT = 25e3
RSH_RPPD = 260.0
SEGMENT_WIDTH = 1e-6
V_T = 1.0
VT_UNITS = 2


def segment_length():
    """Drawn length of one bent rppd segment of R_SEGMENT."""
    weff = SEGMENT_WIDTH + 0.006e-6
    contacts = 2 * 35e-6 / SEGMENT_WIDTH
    leff = (R_SEGMENT - contacts) / RSH_RPPD * weff
    return grid((leff - (2 / 1.85 * weff + 0.18e-6)) / 2, 1e-6)


def vgs_match(table, target):
    """gm/ID at which a device's gate-source voltage reaches a target."""
    low, high = 1.0, 25.0
    for _ in range(60):
        middle = (low + high) / 2
        if table.vgs_at(middle) > target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def devices():
    hv_p1, hv_p4, hv_p8 = Table("hv_pmos", 1e-6), Table("hv_pmos", 4e-6), Table("hv_pmos", 8e-6)
    hv_n4 = Table("hv_nmos", 4e-6)
    unit = {"w": "4u", "l": "4u"}
    cascode = {"w": "4u", "l": "1u"}
    segment = {"w": um(SEGMENT_WIDTH), "l": um(segment_length()), "b": "1"}
    rows = []

    # unit copies for R_B, V_T, tail and the NMOS line; V_T takes fewer units
    # into more segments, so it stays I*R_T = 1.0 V at less current
    for group, units in (("b", round(I_R / UNIT)), ("t", VT_UNITS)):
        rows += [(f"xu{group}", {"w": um(units * 4e-6), "l": "4u", "ng": str(units)})]
        rows += [(f"xc{group}", {"w": um(units * 4e-6), "l": "1u", "ng": str(units)})]
    rows += [("xua", unit), ("xca", cascode), ("xun", unit), ("xcn", cascode)]

    # R_B, R_T and the nulling resistor from one segment
    rows += [(f"xrb{i}", segment) for i in range(round(0.5 / I_R / R_SEGMENT))]
    rows += [(f"xrt{i}", segment) for i in range(round(V_T / (VT_UNITS * UNIT) / R_SEGMENT))]
    rows += [(f"xrz{i}", segment) for i in range(2)]

    # V_T decoupling and Miller capacitor, 1.5 fF/um2
    side_vt = grid((1.8e-12 / 1.5e-3) ** 0.5, 1e-6)
    rows += [("xcvt0", {"w": um(side_vt), "l": um(side_vt)})]
    side_cc = grid((2.5e-12 / 1.5e-3) ** 0.5, 1e-6)
    rows += [("xcc", {"w": um(side_cc), "l": um(side_cc)})]

    # vbp's capacitor to vdda, 2 pF, and the slew aid's copy of the Miller
    # capacitor at 0.6 of it, which cancels without pulling n1 to ground
    side_ride = grid((2.0e-12 / 1.5e-3) ** 0.5, 1e-6)
    rows += [("xcr", {"w": um(side_ride), "l": um(side_ride)})]
    side_aid = grid((0.6 * 2.5e-12 / 1.5e-3) ** 0.5, 1e-6)
    rows += [("xcs", {"w": um(side_aid), "l": um(side_aid)})]
    rows += [("xsd", {"w": "2u", "l": "1u"}), ("xsm", {"w": "2u", "l": "1u"})]

    # bleed of the slew aid, an eighth of vbn's unit (0.1 uA), so that its
    # capacitor empties within about a microsecond of the ramp's end
    rows += [("xsb", {"w": "0.5u", "l": "8u"})]

    # input pair at low gm/ID, so the Miller capacitor stays small
    tail = UNIT
    pair = grid(hv_p8.width(tail / 2, 5.5), 1e-6)
    rows += [("xm1", {"w": um(pair), "l": "8u"}), ("xm2", {"w": um(pair), "l": "8u"})]
    mirror = grid(hv_n4.width(tail / 2, 12), 1e-6)
    rows += [("xm3", {"w": um(mirror), "l": "4u"}), ("xm4", {"w": um(mirror), "l": "4u"})]

    # second stage at 1.6 uA, ratioed to the mirror for zero systematic offset
    second = 2 * UNIT
    rows += [("xm6", {"w": um(mirror * second / (tail / 2)), "l": "4u"})]
    rows += [("xm7", {"w": um(4e-6 * second / UNIT), "l": "4u"})]

    # NMOS line at one unit, load and cascode bias at half a unit
    line = grid(hv_n4.width(UNIT, 9), 1e-6)
    rows += [("xm10", {"w": um(line), "l": "4u"})]
    rows += [("xm9", {"w": um(line / 2), "l": "4u"}), ("xm11", {"w": um(line / 2), "l": "4u"})]
    rows += [("xm8", {"w": um(4e-6 * (UNIT / 2) / UNIT), "l": "4u"})]

    # cascode line about 0.45 V below the unit gate, so the units keep headroom
    unit_vgs = hv_p4.vgs_at(hv_p4.gm_id_at(UNIT / 4e-6))
    cascode_vgs = hv_p1.vgs_at(hv_p1.gm_id_at(UNIT / 4e-6))
    target = unit_vgs + 0.45 + cascode_vgs - hv_p1.vgs_at(hv_p1.gm_id_at(UNIT / 4e-6))
    diode = grid(hv_p8.width(UNIT / 2, vgs_match(hv_p8, target)), 0.5e-6)
    rows += [("xmbc", {"w": um(diode), "l": "8u"})]

    # start-up leaker, long enough to stay near 0.2 uA, and its switches
    rows += [(f"xsp{i}", {"w": "0.5u", "l": "50u"}) for i in range(4)]
    rows += [("xsn", {"w": "2u", "l": "1u"}), ("xsk", {"w": "1u", "l": "1u"}), ("xskc", {"w": "1u", "l": "1u"})]

    # overshoot clamp: the sense must stay far under its load at vr = 0.5 V at fast_hot
    rows += [("xsan", {"w": "1u", "l": "2u"}), ("xsap", {"w": "0.5u", "l": "10u"})]
    rows += [("xsa", {"w": "2u", "l": "0.45u"})]

    # vdd-good detector, quarter-unit load against a long NMOS
    rows += [("xdu", {"w": "1u", "l": "4u"}), ("xdn", {"w": "0.5u", "l": "8u"}), ("xdv", {"w": "1u", "l": "2u"})]

    # vdda sense, two diodes on a 0.1 uA sink
    rows += [("xvs0", {"w": "1u", "l": "2u"}), ("xvs1", {"w": "1u", "l": "2u"})]
    rows += [("xvsn", {"w": "0.5u", "l": "50u"})]
    rows += [("xip", {"w": "1u", "l": "0.45u"}), ("xin", {"w": "1u", "l": "0.45u"})]
    return rows


def main():
    return report("nyarc_bias", devices())


if __name__ == "__main__":
    sys.exit(main())
