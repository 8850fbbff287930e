"""Trimmed zero-input code over both rails' ranges"""

import core_run
from core_run import LEAST_SPAN

RAILS = [(1.08, 3.0), (1.08, 3.6), (1.32, 3.0), (1.32, 3.6), (1.2, 3.3)]


def main(corner):
    _, sign, _, steps = core_run.trim_at_27(corner)
    codes = []
    for vdd, vdda in RAILS:
        codes.append(core_run.simulate(corner, f"rails_{vdd:g}_{vdda:g}", sign=sign, steps=steps, vdd=vdd, vdda=vdda).code)
    print(f"zero_move_codes = {max(codes) - min(codes):.3f}")
    print(f"zero_move_pct = {100 * (max(codes) - min(codes)) / LEAST_SPAN:.4f}")


if __name__ == "__main__":
    core_run.run(main)
