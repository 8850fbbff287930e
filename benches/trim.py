"""Untrimmed offset over the trim range"""

import core_run
from core_run import MID, USABLE_STEPS


def main(corner):
    untrimmed, step = core_run.untrimmed_and_step(corner)
    print(f"offset_codes = {untrimmed - MID:.3f}")
    print(f"step_codes = {step:.4f}")
    print(f"usable_steps = {USABLE_STEPS}")
    print(f"offset_over_range = {(untrimmed - MID) / (USABLE_STEPS * step):.5f}")


if __name__ == "__main__":
    core_run.run(main)
