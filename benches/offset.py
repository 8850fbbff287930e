"""Offset after the 27 C trim, and lock at the edge input"""

import core_run
from core_run import LEAST_SPAN, MID, Segment


def main(corner):
    _, sign, _, steps = core_run.trim_at_27(corner)

    # trimmed code at the corner
    trimmed = core_run.simulate(corner, "trimmed", [Segment(0.0, steps)], sign)[-1].code
    print(f"trimmed_codes = {abs(trimmed - MID):.3f}")
    print(f"trimmed_pct = {100 * abs(trimmed - MID) / LEAST_SPAN:.4f}")

    # A slowed by the trim sits nearest its window edge at -40 mV, B at +40 mV
    edge = -0.04 if sign == 0 else 0.04
    print(f"edge_locked = {int(core_run.holds_lock(corner, 'edge', Segment(edge, steps), sign))}")


if __name__ == "__main__":
    core_run.run(main)
