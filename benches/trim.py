"""Untrimmed offset over the trim range"""

import core_run
from core_run import MAX_STEPS, MID


def main(corner):
    nominal = {"temp": 27, "vdd": 1.2, "vdda": 3.3}
    untrimmed, _ = core_run.simulate(corner, "untrimmed", **nominal)
    sign = core_run.trim_side(untrimmed)
    sixteen, _ = core_run.simulate(corner, "sixteen", sign=sign, steps=16, **nominal)
    step = abs(sixteen - untrimmed) / 16
    print(f"offset_codes = {untrimmed - MID:.3f}")
    print(f"step_codes = {step:.4f}")
    print(f"offset_over_range = {(untrimmed - MID) / (MAX_STEPS * step):.5f}")


if __name__ == "__main__":
    core_run.run(main)
