"""Lock at the usable trim range"""

import core_run
from core_run import USABLE_STEPS, Segment


def main(corner):
    # each trimmed oscillator at its late edge
    # A's single run drifted by 0.08 to 0.25 ns a period at every corner (CI of commit 556d925), so
    # A takes the run of twice the length at once.
    trim_a = core_run.holds_lock(corner, "trim_a", Segment(-0.04, USABLE_STEPS), sign=0, long_first=True)
    trim_b = core_run.holds_lock(corner, "trim_b", Segment(0.04, USABLE_STEPS), sign=1)
    print(f"usable_steps = {USABLE_STEPS}")
    print(f"usable_held = {int(trim_a and trim_b)}")


if __name__ == "__main__":
    core_run.run(main)
