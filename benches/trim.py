"""Untrimmed offset over the trim range"""

import core_run
from core_run import MAX_STEPS, MID


def main(corner):
    untrimmed, step = core_run.untrimmed_and_step(corner)
    print(f"offset_codes = {untrimmed - MID:.3f}")
    print(f"step_codes = {step:.4f}")
    print(f"offset_over_range = {(untrimmed - MID) / (MAX_STEPS * step):.5f}")


if __name__ == "__main__":
    core_run.run(main)
