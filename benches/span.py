"""Span from -40 to +40 mV"""

import core_run


def main(corner):
    low = core_run.simulate(corner, "span_low", vin=-0.04)
    high = core_run.simulate(corner, "span_high", vin=0.04)
    print(f"code_low = {low.code:.3f}")
    print(f"code_high = {high.code:.3f}")
    print(f"locked = {int(low.locked and high.locked)}")
    print(f"period_ns = {low.period_ns:.3f}")
    print(f"span_codes = {high.code - low.code:.3f}")


if __name__ == "__main__":
    core_run.run(main)
