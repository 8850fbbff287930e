"""Waveform measurements"""

import math
import sys
from pathlib import Path

CLOCK_NS = 1e3 / 256
FULL = 8192


class MeasureError(Exception):
    pass


def read_wrdata(path, names):
    """Read an ngspice wrdata file written as `wrdata FILE v(a) v(b) ...` into {name: list}, with 'time'."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path}: no waveform file")
    columns = {"time": []} | {name: [] for name in names}
    for number, line in enumerate(path.read_text().split("\n")):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * len(names):
            raise MeasureError(f"{path}:{number + 1}: {len(words)} columns where {2 * len(names)} were expected")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number + 1}: not a number in {line.strip()[:60]!r}") from None
        columns["time"].append(values[0])
        for index, name in enumerate(names):
            columns[name].append(values[2 * index + 1])
    if len(columns["time"]) < 2:
        raise MeasureError(f"{path}: fewer than two time points")
    return columns


def until(wave, end):
    """The part of a waveform before a time."""
    keep = sum(1 for t in wave["time"] if t <= end)
    if keep < 2:
        raise MeasureError(f"no waveform before {end:g} s")
    return {name: values[:keep] for name, values in wave.items()}


def crossings(time, values, level, rising=True):
    """Times where a waveform crosses a level, by linear interpolation."""
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0 <= after) if rising else (before >= 0 > after):
            share = before / (before - after)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def window(ref_rises, periods):
    """The last whole REF periods of a run, as (start, end)."""
    if len(ref_rises) < periods + 1:
        raise MeasureError(f"REF rose {len(ref_rises)} times, fewer than the {periods + 1} that {periods} periods need")
    return ref_rises[-periods - 1], ref_rises[-1]


def high_time(rises, falls, start, end, high_at_start):
    """Time that a logic signal spends high between start and end, from its edges."""
    edges = sorted([(t, 1) for t in rises if start < t < end] + [(t, 0) for t in falls if start < t < end])
    total, state, last = 0.0, high_at_start, start
    for when, level in edges:
        if state:
            total += when - last
        state, last = level, when
    if state:
        total += end - last
    return total


def level_at(time, values, when):
    """A waveform's value at a time, by linear interpolation."""
    for index in range(1, len(time)):
        if time[index] >= when:
            share = (when - time[index - 1]) / ((time[index] - time[index - 1]) or 1)
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def phase_edges(wave, vdd):
    """The logic's phase as (rises, falls): set on A's rise, cleared on B's rise, clear before A's first rise.

    A second A rise while phase is high, or a B rise while it is low, changes nothing."""
    half = vdd / 2
    missing = [name for name in ("out_a", "out_b") if name not in wave]
    if missing:
        raise MeasureError(f"phase needs {' and '.join(missing)}")
    events = sorted([(t, True) for t in crossings(wave["time"], wave["out_a"], half)] +
                    [(t, False) for t in crossings(wave["time"], wave["out_b"], half)])
    rises, falls, high = [], [], False
    for when, is_a in events:
        if is_a and not high:
            rises.append(when)
        elif not is_a and high:
            falls.append(when)
        high = is_a
    return rises, falls


def phase_share(wave, vdd, start, end):
    """Share of the time from start to end that the logic's phase is high."""
    rises, falls = phase_edges(wave, vdd)
    last = max([(t, True) for t in rises if t <= start] + [(t, False) for t in falls if t <= start], default=(0.0, False))
    return high_time(rises, falls, start, end, last[1]) / (end - start)


def phase_code(wave, vdd, periods):
    """8192 times phase's high share of the last REF periods, the exact time ratio that counting approximates."""
    start, end = window(crossings(wave["time"], wave["ref"], vdd / 2), periods)
    return FULL * phase_share(wave, vdd, start, end)


def locked(wave, vdd, periods):
    """Whether A and B each rose exactly once in every one of the last REF periods."""
    half = vdd / 2
    ref = crossings(wave["time"], wave["ref"], half)
    start, end = window(ref, periods)
    marks = [t for t in ref if start <= t <= end]
    for name in ("out_a", "out_b"):
        rises = crossings(wave["time"], wave[name], half)
        for left, right in zip(marks, marks[1:]):
            if sum(left <= t < right for t in rises) != 1:
                return False
    return True


def period(wave, vdd, periods, name="ref"):
    """Mean period of the last whole periods of a signal, in seconds."""
    start, end = window(crossings(wave["time"], wave[name], vdd / 2), periods)
    return (end - start) / periods


def dither_residue(period_s):
    """64 times the fractional part of T_L over the clock period: R1's figure of how far T_L sits from a whole clock count."""
    clocks = period_s * 1e9 / CLOCK_NS
    return 64 * (clocks - math.floor(clocks))


def settled_period(wave, vdd, start_time, tolerance_codes=1.0):
    """REF periods after start_time until the per-period code stays within a tolerance of its final value."""
    half = vdd / 2
    ref = [t for t in crossings(wave["time"], wave["ref"], half) if t >= start_time]
    if len(ref) < 4:
        raise MeasureError(f"REF rose {len(ref)} times after {start_time:g} s")
    codes = [FULL * phase_share(wave, vdd, left, right) for left, right in zip(ref, ref[1:])]

    # a period counts only where A and B each rose exactly once in it
    rises = {name: crossings(wave["time"], wave[name], half) for name in ("out_a", "out_b")}
    once = [all(sum(left <= t < right for t in rises[name]) == 1 for name in rises)
            for left, right in zip(ref, ref[1:])]
    if not all(once[-4:]):
        raise MeasureError("A or B did not rise once in each of the run's last four REF periods")
    final = sum(codes[-4:]) / 4
    settled = len(codes)
    for index in range(len(codes) - 1, -1, -1):
        if not once[index] or abs(codes[index] - final) > tolerance_codes:
            break
        settled = index
    if settled > len(codes) - 4:
        raise MeasureError("the code did not settle before the end of the run")
    return settled, codes


def simulated_us(log_text):
    """Simulated microseconds of a log, summed over the 'simulated_us' lines that a deck prints after each transient."""
    total, found = 0.0, 0
    for line in log_text.split("\n"):
        name, _, value = line.partition("=")
        if name.strip() != "simulated_us":
            continue
        try:
            total += float(value.split()[0])
        except (IndexError, ValueError):
            raise MeasureError(f"simulated_us = {value.strip()!r} is not a number") from None
        found += 1
    if not found or total <= 0:
        raise MeasureError("no simulated time in the log")
    return total


def main(arguments):
    """Print figures of a waveform file: measure.py FILE VDD PERIODS."""
    path, vdd, periods = arguments[0], float(arguments[1]), int(arguments[2])
    wave = read_wrdata(path, ["ref", "out_a", "out_b"])
    print(f"code = {phase_code(wave, vdd, periods):.3f}")
    print(f"locked = {int(locked(wave, vdd, periods))}")
    print(f"period_ns = {period(wave, vdd, periods) * 1e9:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        sys.exit(f"measure: {error}")
