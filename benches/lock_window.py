"""Lock at the usable trim and with dither high"""

import core_run
from core_run import USABLE_STEPS


def main(corner):
    # each trimmed oscillator at its late edge
    trim_a = core_run.holds_lock(corner, "trim_a", vin=-0.04, sign=0, steps=USABLE_STEPS)
    trim_b = core_run.holds_lock(corner, "trim_b", vin=0.04, sign=1, steps=USABLE_STEPS)
    print(f"usable_steps = {USABLE_STEPS}")
    print(f"usable_held = {int(trim_a and trim_b)}")

    # the fastest oscillator at its early edge, with REF at its longest period
    fast_a = core_run.holds_lock(corner, "dither_a", vin=0.04, dither=True)
    fast_b = core_run.holds_lock(corner, "dither_b", vin=-0.04, dither=True)
    print(f"dither_held = {int(fast_a and fast_b)}")


if __name__ == "__main__":
    core_run.run(main)
