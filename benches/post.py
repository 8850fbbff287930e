"""Figures of the benches that run the analog core"""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SIGNALS = ["ref", "out_a", "out_b"]
# the last rail is up 9 us into the startup deck
STARTUP_RAILS_UP = 9e-6


def printed(folder, name):
    """A figure that the deck printed into run.log as 'name = number'."""
    log = folder / "run.log"
    if not log.exists():
        raise measure.MeasureError(f"{log}: no log")
    found = [line.split("=")[1].split()[0] for line in log.read_text(errors="replace").split("\n")
             if line.split("=")[0].strip() == name and "=" in line]
    if not found:
        raise measure.MeasureError(f"{log}: the deck printed no {name}")
    try:
        return float(found[-1])
    except ValueError:
        raise measure.MeasureError(f"{log}: {name} = {found[-1]!r} is not a number") from None


def logic_current(path):
    """The logic's average current from the power estimate of its synthesised netlist."""
    if not path.exists():
        raise measure.MeasureError(f"{path}: no logic power estimate (make power)")
    for line in path.read_text().split("\n"):
        if line.startswith("logic_current_ua"):
            try:
                return float(line.split("=")[1])
            except (IndexError, ValueError):
                break
    raise measure.MeasureError(f"{path}: no line 'logic_current_ua = N'")


def current(folder, vdd):
    """Transistors' current from both rails plus the logic's."""
    transistors = printed(folder, "vdda_ua") + printed(folder, "vdd_ua")
    logic = logic_current(ROOT / "build/logic/power.txt")
    print(f"transistors_ua = {transistors:.3f}")
    print(f"logic_ua = {logic:.3f}")
    print(f"total_ua = {transistors + logic:.3f}")


def acquire(folder, vdd):
    """REF periods from en's rise until the per-period code stays within 1 code."""
    wave = measure.read_wrdata(folder / "acquire.txt", SIGNALS + ["en"])
    rises = measure.crossings(wave["time"], wave["en"], vdd / 2)
    if not rises:
        raise measure.MeasureError("en never rose")
    periods, codes = measure.settled_period(wave, vdd, rises[0])
    print(f"final_code = {sum(codes[-4:]) / 4:.3f}")
    print(f"lock_periods = {periods}")


def mean_level(wave, name, start, end, points=20):
    """Mean of a waveform over a span, from evenly spaced samples."""
    return sum(measure.level_at(wave["time"], wave[name], start + (end - start) * k / (points - 1))
               for k in range(points)) / points


def startup_time(wave, vdd, rails_up):
    """Time from the last rail's arrival until V_T is within 1% of its final value and all three oscillators have risen three times."""
    vt = wave["vt"]
    final = vt[-1]

    # a V_T still moving at the end has no final value to settle to
    end = wave["time"][-1]
    drift = mean_level(wave, "vt", end - 0.6e-6, end) - mean_level(wave, "vt", end - 1.6e-6, end - 1.0e-6)
    if abs(drift) > 0.001 * abs(final):
        raise measure.MeasureError(f"V_T still moves {drift * 1e3:.2f} mV a microsecond at the end of the run")
    settled = rails_up
    for when, value in zip(wave["time"], vt):
        if when >= rails_up and abs(value - final) > 0.01 * final:
            settled = when
    running = rails_up
    for name in ("ref", "out_a", "out_b"):
        rises = [t for t in measure.crossings(wave["time"], wave[name], vdd / 2) if t >= rails_up]
        if len(rises) < 3:
            raise measure.MeasureError(f"{name} rose {len(rises)} times after the rails came up")
        running = max(running, rises[2])
    return max(settled, running) - rails_up


# lv devices that face the vdda side: capacitors and charge nodes, comparator sinks, the one-shot's diodes, sink bias diodes
LV_NODES = ["c1r", "c2r", "inja", "c2a", "injb", "c2b", "cua", "ir", "ia", "ib",
            "ref1", "ref2", "a1", "a2", "b1", "b2", "oneshot0", "oneshot1", "vbn_ref", "vbn_a", "vbn_b"]
STARTUP_SIGNALS = ["vt", "ref", "out_a", "out_b", "en", "vr"] + LV_NODES[:10] + ["ip"] + LV_NODES[10:]


def peak(wave, names):
    """The highest value of any of the named waveforms, with its name."""
    return max((max(wave[name]), name) for name in names)


def startup(folder, vdd):
    """Worst start-up time over both supply orders, and the peaks on lv devices and of the unit current."""
    worst = 0.0
    for order in ("vdda_first", "vdd_first"):
        wave = measure.read_wrdata(folder / f"startup_{order}.txt", STARTUP_SIGNALS)
        seconds = startup_time(wave, vdd, STARTUP_RAILS_UP)
        level, name = peak(wave, LV_NODES)
        print(f"settle_{order}_us = {seconds * 1e6:.3f}")
        print(f"lv_peak_{order}_v = {level:.4f}")
        print(f"highest lv node with {order.replace('_', ' ')}: {name}")
        print(f"unit_peak_{order} = {max(wave['vr']) / wave['vr'][-1]:.4f}")
        print(f"bank_peak_{order}_v = {max(wave['ip']):.4f}")
        worst = max(worst, seconds)
    print(f"settle_us = {worst * 1e6:.3f}")


WAIT_PERIODS = 32
WINDOW_PERIODS = 64


def convert(folder, vdd):
    """Exact time ratio of phase over the logic's window, and how far the counted code lies from it."""
    wave = measure.read_wrdata(folder / "convert.txt", ["ref", "out_a", "out_b"])
    rises = measure.crossings(wave["time"], wave["ref"], vdd / 2)
    if len(rises) < WAIT_PERIODS + WINDOW_PERIODS:
        raise measure.MeasureError(f"REF rose {len(rises)} times, fewer than a conversion needs")
    start, end = rises[WAIT_PERIODS - 1], rises[WAIT_PERIODS + WINDOW_PERIODS - 1]
    exact = measure.FULL * measure.phase_share(wave, vdd, start, end)
    code = printed(folder, "code")
    print(f"exact_code = {exact:.3f}")
    print(f"count_residue = {abs(code - exact):.3f}")


WINDOW_OVER_T_L = 64


def window_noise(frequencies, density, window):
    """rms of a noise averaged over a window, from its one-sided density: the integral of S(f) sinc^2(pi f T)."""
    if len(frequencies) < 2 or len(frequencies) != len(density):
        raise measure.MeasureError("the noise spectrum needs two or more points")
    total = 0.0
    for index in range(1, len(frequencies)):
        f0, f1 = frequencies[index - 1], frequencies[index]
        middle = (f0 + f1) / 2
        weight = 1.0 if middle * window < 1e-9 else (math.sin(math.pi * middle * window) / (math.pi * middle * window)) ** 2
        total += (density[index - 1] ** 2 + density[index] ** 2) / 2 * weight * (f1 - f0)
    return math.sqrt(total)


def corner_timing(folder):
    """REF's period, I_P over the lag window and T_R/T_L, as the noise deck's transient printed them."""
    period = printed(folder, "ref_period_ns") * 1e-9
    pulse = printed(folder, "ip_lag_ua") * 1e-6
    share = printed(folder, "ramp_share")
    if not 300e-9 < period < 800e-9:
        raise measure.MeasureError(f"REF's period of {period * 1e9:.1f} ns is not an oscillation of REF")
    if not 1e-6 < pulse < 20e-6:
        raise measure.MeasureError(f"I_P of {pulse * 1e6:.3f} uA is not a pulse of the one-shot")
    if not 0.8 < share <= 1.0:
        raise measure.MeasureError(f"T_R/T_L of {share:.4f} is not a ramp of REF")
    return period, pulse, share


def noise(folder, vdd):
    """Code noise from the noise of I_A - I_B averaged over the 64-period window."""
    period, pulse, share = corner_timing(folder)
    path = folder / "noise.txt"
    if not path.exists():
        raise measure.MeasureError(f"{path}: no noise spectrum")
    frequencies, density = [], []
    for number, line in enumerate(path.read_text().split("\n")):
        words = line.split()
        if not words:
            continue
        try:
            frequencies.append(float(words[0]))
            density.append(float(words[1]))
        except (IndexError, ValueError):
            raise measure.MeasureError(f"{path}:{number + 1}: not a frequency and a density") from None
    current = window_noise(frequencies, density, WINDOW_OVER_T_L * period)
    lsb = measure.FULL * share / pulse * current
    print(f"code noise with this corner's T_L {period * 1e9:.2f} ns, I_P {pulse * 1e6:.3f} uA, T_R/T_L {share:.4f}")
    at = min(range(len(frequencies)), key=lambda index: abs(frequencies[index] - 1e5))
    print(f"density_100k_pa = {density[at] * 1e12:.4f}")
    print(f"window_current_pa = {current * 1e12:.4f}")
    print(f"code_rms_lsb = {lsb:.4f}")


BENCHES = {"convert": convert, "noise": noise, "startup": startup, "current": current, "acquire": acquire}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        raise measure.MeasureError(f"usage: post.py {'|'.join(BENCHES)}")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"]) if "SIGNOFF_VDD" in os.environ else None
    if vdd is None:
        raise measure.MeasureError("SIGNOFF_VDD is not set")
    BENCHES[arguments[0]](folder, vdd)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except measure.MeasureError as error:
        sys.exit(f"post: {error}")
