"""Span from -40 to +40 mV"""

import core_run
from core_run import SETTLED_DRIFT_NS, Segment


def main(corner):
    low = core_run.simulate(corner, "span_low", [Segment(-0.04)])[-1]
    high = core_run.simulate(corner, "span_high", [Segment(0.04)])[-1]
    # A code from a slowly slipping oscillator still looks locked once a period, so the lag drift
    # counts as well (doc/failures/lock-check-slow-drift.rst).
    drift = max(low.drift_ns, high.drift_ns)
    print(f"code_low = {low.code:.3f}")
    print(f"code_high = {high.code:.3f}")
    print(f"lag_drift_ns = {drift:.4f}")
    print(f"locked = {int(low.locked and high.locked and drift <= SETTLED_DRIFT_NS)}")
    print(f"period_ns = {low.period_ns:.3f}")
    print(f"span_codes = {high.code - low.code:.3f}")


if __name__ == "__main__":
    core_run.run(main)
