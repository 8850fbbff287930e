#!/usr/bin/env python3
"""One-shot sizes"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from size_osc import UNIT_CURRENT, comparator  # noqa: E402

TIMING_UNITS = 5
PULSE_UNITS = 9


def main():
    # timing comparator, one tail unit, mirror gain 1
    comparator("nyarc_oneshot_comparator", 1, 1)
    print(f"# I_P {PULSE_UNITS * UNIT_CURRENT * 1e6:.2g} uA, timing {TIMING_UNITS * UNIT_CURRENT * 1e6:.2g} uA",
          file=sys.stderr)

    # level shifter with its vddok gate and hold-off
    prefix = "nyarc_oneshot_channel"
    for name in ("xlsn0", "xlsok", "xlsn1"):
        print(f"{prefix}/{name} w=1u l=0.45u")
    for name in ("xlsp0", "xlsp1"):
        print(f"{prefix}/{name} w=0.3u l=1u")
    print(f"{prefix}/xlsoff w=0.3u l=0.45u")

    # unit banks with their source switches, sized for a drop under 50 mV
    for index in range(TIMING_UNITS):
        print(f"{prefix}/xut{index} w=4u l=4u")
    print(f"{prefix}/xst w=1u l=0.45u")
    for index in range(TIMING_UNITS):
        print(f"{prefix}/xct{index} w=4u l=1u")
    print(f"{prefix}/xrst w=1u l=0.45u")
    for index in range(PULSE_UNITS):
        print(f"{prefix}/xup{index} w=4u l=4u")
    print(f"{prefix}/xsp w=2u l=0.45u")
    for index in range(PULSE_UNITS):
        print(f"{prefix}/xcp{index} w=4u l=1u")
    return 0


if __name__ == "__main__":
    sys.exit(main())
