#!/usr/bin/env python3
"""Sizes of the offset trim"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gmid import Table, report, um  # noqa: E402

UNIT = 0.8e-6
STEP = 9.5e-9
FINGER = 0.5e-6
BITS = 6



def devices():
    hv_n8 = Table("hv_nmos", 8e-6)

    # one unit shared by as many fingers as make the step
    fingers = round(UNIT / STEP)
    density = STEP / FINGER
    print(f"  finger at gm/ID {hv_n8.gm_id_at(density):.1f}, step {UNIT / fingers * 1e9:.2f} nA", file=sys.stderr)
    rows = [("xtu", {"w": "4u", "l": "4u"}), ("xtc", {"w": "4u", "l": "1u"})]
    rows += [("xtd", {"w": um(fingers * FINGER), "l": "8u", "ng": str(fingers)})]

    # binary sinks in whole fingers, switches half the sink's width
    rows += [(f"xs{bit}", {"w": um(FINGER * 2**bit), "l": "8u", "ng": str(2**bit)}) for bit in range(BITS)]
    rows += [(f"xw{bit}", {"w": um(max(FINGER, FINGER * 2**bit / 2)), "l": "1u"}) for bit in range(BITS)]

    # sign switch and its inverter on the 1.2 V rail
    rows += [("xpa", {"w": "8u", "l": "1u"}), ("xpb", {"w": "8u", "l": "1u"})]
    rows += [("xip", {"w": "1u", "l": "0.13u"}), ("xin", {"w": "0.5u", "l": "0.13u"})]
    return rows


def main():
    return report("nyarc_trim", devices())


if __name__ == "__main__":
    sys.exit(main())
