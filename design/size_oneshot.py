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
    for name in ("xlsn0", "xlsok", "xlsn1"):
        print(f"{name} w=1u l=0.45u")
    for name in ("xlsp0", "xlsp1"):
        print(f"{name} w=0.3u l=1u")
    print("xlsoff w=0.3u l=0.45u")

    # unit banks as fingered devices, source switches sized for a drop under 50 mV
    print(f"xut w={4 * TIMING_UNITS}u l=4u ng={TIMING_UNITS}")
    print("xst w=1u l=0.45u")
    print(f"xct w={4 * TIMING_UNITS}u l=1u ng={TIMING_UNITS}")
    print("xrst w=1u l=0.45u")
    print(f"xup w={4 * PULSE_UNITS}u l=4u ng={PULSE_UNITS}")
    print("xsp w=2u l=0.45u")
    print(f"xcp w={4 * PULSE_UNITS}u l=1u ng={PULSE_UNITS}")

    # weak holds on the switched nodes between pulses
    for name in ("xkt", "xkp"):
        print(f"{name} w=0.3u l=0.45u")
    return 0


if __name__ == "__main__":
    sys.exit(main())
