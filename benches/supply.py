"""Trimmed zero-input code over both rails' ranges"""

import core_run
from core_run import LEAST_SPAN, Segment

RAILS = [(1.08, 3.0), (1.08, 3.6), (1.32, 3.0), (1.32, 3.6), (1.2, 3.3)]


def main(corner):
    _, sign, _, steps = core_run.trim_at_27(corner)

    # one run a rail setting, each from the lock point
    codes = []
    for vdd, vdda in RAILS:
        codes.append(core_run.simulate(corner, f"rails_{vdd:g}_{vdda:g}", [Segment(0.0, steps, vdd, vdda)], sign)[-1].code)
        print(f"code at {vdd:g} V and {vdda:g} V: {codes[-1]:.3f}")
    print(f"zero_move_codes = {max(codes) - min(codes):.3f}")
    print(f"zero_move_pct = {100 * (max(codes) - min(codes)) / LEAST_SPAN:.4f}")


if __name__ == "__main__":
    core_run.run(main)
