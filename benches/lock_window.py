"""Lock with dither high at the early edge"""

import core_run
from core_run import Segment


def main(corner):
    # the fastest oscillator at its early edge, with REF at its longest period
    fast_a = core_run.holds_lock(corner, "dither_a", Segment(0.04), dither=True)
    fast_b = core_run.holds_lock(corner, "dither_b", Segment(-0.04), dither=True)
    print(f"dither_held = {int(fast_a and fast_b)}")


if __name__ == "__main__":
    core_run.run(main)
