"""Lock of A and B beyond full scale"""

import os
import sys

import core_run
import measure


def lags(wave, vdd, name):
    """For each whole REF period, how often an oscillator rose in it and its first rise after REF's, in ns."""
    half = vdd / 2
    ref = measure.crossings(wave["time"], wave["ref"], half)
    rises = measure.crossings(wave["time"], wave[name], half)
    rows = []
    for left, right in zip(ref, ref[1:]):
        inside = [t for t in rises if left <= t < right]
        rows.append((len(inside), (inside[0] - left) * 1e9 if inside else float("nan")))
    return rows


def beat_ns(wave, vdd, name, periods):
    """An oscillator's mean period less REF's over the last REF periods, in ns; zero in lock."""
    value = core_run.beat(wave, vdd, name, periods)
    if value is None:
        raise measure.MeasureError(f"{name} rose fewer than twice in the last {periods} REF periods")
    return value * 1e9


def main(corner):
    vin = float(os.environ.get("SIGNOFF_VIN", sys.argv[1] if len(sys.argv) > 1 else "nan"))
    name = f"over_{'p' if vin >= 0 else 'm'}{abs(vin) * 1e3:.1f}mv".replace(".", "p")

    # run from the computed lock point
    segments = [core_run.Segment(vin)]
    if float(os.environ.get("SIGNOFF_LONG", "0")) == 1:
        segments.append(core_run.Segment(vin))
        name += "_long"
    label = core_run.run_with_rerun(
        corner, name, lambda label, step_ns: core_run.deck(corner, label, segments, step_ns=step_ns))[0]
    wave = measure.read_wrdata(corner.folder / f"{label}.txt", core_run.SIGNALS)
    vdd = corner.vdd

    # print every period's rises and lags
    half = vdd / 2
    ref = measure.crossings(wave["time"], wave["ref"], half)
    rows = {key: lags(wave, vdd, key) for key in ("out_a", "out_b")}
    for index, (left, right) in enumerate(zip(ref, ref[1:])):
        share = measure.phase_share(wave, vdd, left, right) * measure.FULL
        (count_a, lag_a), (count_b, lag_b) = rows["out_a"][index], rows["out_b"][index]
        print(f"period {index + 1}: {(right - left) * 1e9:.2f} ns, A {count_a}x at {lag_a:.2f} ns, "
              f"B {count_b}x at {lag_b:.2f} ns, share {share:.0f}", flush=True)

    # figures over the last periods
    code = measure.phase_code(wave, vdd, core_run.PERIODS)
    print(f"vin_mv = {vin * 1e3:.2f}")
    print(f"code = {code:.2f}")
    print(f"locked = {int(measure.locked(wave, vdd, core_run.PERIODS))}")
    print(f"beat_a_ns = {beat_ns(wave, vdd, 'out_a', core_run.PERIODS):.3f}")
    print(f"beat_b_ns = {beat_ns(wave, vdd, 'out_b', core_run.PERIODS):.3f}")
    print(f"period_ns = {measure.period(wave, vdd, core_run.PERIODS) * 1e9:.3f}")


if __name__ == "__main__":
    core_run.run(main)
