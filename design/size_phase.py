#!/usr/bin/env python3
"""Phase latch sizes"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gmid import grid, report, um  # noqa: E402

# least set or clear pulse, and the width per micron of the delay pull-down's
# length that the phase bench measures at fast_hot (1.64 ns at l=10u)
PULSE_TARGET = 1.6e-9
PULSE_PER_LENGTH = 0.164e-9 / 1e-6

GATE = {"w": "0.3u", "l": "0.13u"}
STACK3 = {"w": "0.45u", "l": "0.13u"}


def devices():
    delay = {"w": "0.15u", "l": um(grid(PULSE_TARGET / PULSE_PER_LENGTH, 1e-6))}
    rows = []

    # delayed copies of A and B, and the pulse gates
    for edge, gate, stack in (("a", "set", "sn"), ("b", "clr", "cn")):
        rows += [(f"x{edge}dp", GATE), (f"x{edge}dn", delay)]
        rows += [(f"x{gate}p0", GATE), (f"x{gate}p1", GATE), (f"x{gate}n0", GATE), (f"x{gate}n1", GATE)]

    # set-reset latch, the clear side with three inputs
    rows += [(f"xqp{i}", GATE) for i in range(2)] + [(f"xqn{i}", GATE) for i in range(2)]
    rows += [(f"xqbp{i}", GATE) for i in range(3)] + [(f"xqbn{i}", STACK3) for i in range(3)]

    # output inverter for the logic's input and the wire
    rows += [("xop", {"w": "1u", "l": "0.13u"}), ("xon", {"w": "0.5u", "l": "0.13u"})]
    return rows


def main():
    return report("nyarc_phase", devices())


if __name__ == "__main__":
    sys.exit(main())
