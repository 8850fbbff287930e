"""Waveform measurements against signals with known answers"""

import math
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import core_run  # noqa: E402
import measure  # noqa: E402
import offset  # noqa: E402
import post  # noqa: E402
import supply  # noqa: E402
import trim  # noqa: E402

VDD = 1.2
T = 500e-9
CORNER = SimpleNamespace(name="typ", temp=27, header="header.spice", netlist="cells.spice", vdd=1.2, vdda=3.3, vcm=0.6)
EDGE = 0.2e-9


def square(times, period, high_from, high_to, start=0.0, count=40):
    """A 0/VDD wave that is high from high_from to high_to of each period, with short linear edges."""
    points = [(0.0, 0.0)]
    for k in range(count):
        base = start + k * period
        for at, level in ((base + high_from, VDD), (base + high_to, 0.0)):
            before = points[-1][1]
            points += [(at, before), (at + EDGE, level)]
    points.append((start + count * period + period, points[-1][1]))
    values = []
    index = 0
    for t in times:
        while index < len(points) - 2 and points[index + 1][0] <= t:
            index += 1
        (t0, v0), (t1, v1) = points[index], points[index + 1]
        values.append(v0 if t1 == t0 else v0 + (v1 - v0) * min(1.0, max(0.0, (t - t0) / (t1 - t0))))
    return values


def wave(phase_share, a_at=0.1, count=40, extra_a=None):
    """REF, A and B, with B rising phase_share of a period after A."""
    times = [i * 0.1e-9 for i in range(int(count * T / 0.1e-9))]
    b_at = a_at + phase_share
    result = {
        "time": times,
        "ref": square(times, T, 0.0, 0.5 * T, count=count),
        "out_a": square(times, T, a_at * T, (a_at + 0.5) * T, count=count),
        "out_b": square(times, T, b_at * T, min(b_at + 0.3, 0.98) * T, count=count),
    }
    if extra_a is not None:
        result["out_a"] = [max(v, w) for v, w in zip(result["out_a"], square(times, T, extra_a * T, (extra_a + 0.02) * T, count=count))]
    return result


def test_crossings_rising_and_falling():
    times = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 1.0, 0.0, 1.0]
    assert measure.crossings(times, values, 0.5) == pytest.approx([0.5, 2.5])
    assert measure.crossings(times, values, 0.5, rising=False) == pytest.approx([1.5])


def test_phase_code_known_share():
    code = measure.phase_code(wave(0.3), VDD, 10)
    assert code == pytest.approx(0.3 * 8192, abs=0.5)


def test_phase_is_set_by_a_and_cleared_by_b():
    # B rises first, then A twice and B twice: phase is high from A's first rise to B's second
    times = [i * 1e-9 for i in range(100)]
    def pulses(*starts):
        return [VDD if any(s <= t < s + 5e-9 for s in starts) else 0.0 for t in times]
    run = {"time": times, "out_a": pulses(20e-9, 40e-9), "out_b": pulses(5e-9, 60e-9, 80e-9)}
    rises, falls = measure.phase_edges(run, VDD)
    assert rises == pytest.approx([20e-9], abs=1e-9) and falls == pytest.approx([60e-9], abs=1e-9)
    assert measure.phase_share(run, VDD, 0.0, 99e-9) == pytest.approx(40 / 99, abs=0.02)
    assert measure.phase_share(run, VDD, 30e-9, 50e-9) == pytest.approx(1.0)
    assert measure.phase_share(run, VDD, 65e-9, 99e-9) == 0.0


def test_phase_high_across_the_window_start():
    # A rises 0.1 period before REF and B 0.2 after it, so phase is high 0.3 of each period
    # and already high when each measured period starts
    times = [i * 0.2e-9 for i in range(int(12 * T / 0.2e-9))]
    run = {"time": times, "ref": square(times, T, 0.0, 0.5 * T, count=12),
           "out_a": square(times, T, 0.9 * T, 1.3 * T, count=11),
           "out_b": square(times, T, 1.2 * T, 1.6 * T, count=11)}
    assert measure.phase_code(run, VDD, 8) == pytest.approx(0.3 * 8192, abs=2)


def test_phase_needs_both_oscillators():
    run = wave(0.3)
    del run["out_b"]
    with pytest.raises(measure.MeasureError, match="needs out_b"):
        measure.phase_code(run, VDD, 10)


def test_settled_period_fails_with_b_stopped():
    run = wave(0.5, count=30)
    run["out_b"] = [0.0] * len(run["time"])
    with pytest.raises(measure.MeasureError, match="did not rise once"):
        measure.settled_period(run, VDD, 0.0)


def test_phase_code_other_share_catches_swapped_edges():
    code = measure.phase_code(wave(0.62), VDD, 10)
    assert code == pytest.approx(0.62 * 8192, abs=0.5)
    assert abs(code - 0.38 * 8192) > 1000


def test_locked_and_slipped():
    assert measure.locked(wave(0.5), VDD, 10)
    assert not measure.locked(wave(0.5, extra_a=0.8), VDD, 10)


def test_period_and_dither_residue():
    assert measure.period(wave(0.5), VDD, 10) == pytest.approx(T, rel=1e-6)
    assert measure.dither_residue(128.25 * measure.CLOCK_NS * 1e-9) == pytest.approx(16.0)
    assert measure.dither_residue(127.75 * measure.CLOCK_NS * 1e-9) == pytest.approx(48.0)


def test_window_needs_enough_periods():
    with pytest.raises(measure.MeasureError, match="fewer than"):
        measure.window([1.0, 2.0], 5)


def test_settled_period_counts_from_start():
    base = wave(0.5, count=30)
    late = wave(0.25, count=30)
    cut = 10 * T + 0.05 * T
    merged = dict(base)
    merged["out_b"] = [v if t < cut else w for t, v, w in zip(base["time"], late["out_b"], base["out_b"])]
    periods, codes = measure.settled_period(merged, VDD, 0.0)
    assert periods == 10
    assert codes[0] == pytest.approx(0.25 * 8192, abs=1)
    assert codes[-1] == pytest.approx(0.5 * 8192, abs=1)


def test_read_wrdata_good_and_garbled(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("0 0.1 0 0.2\n1e-9 0.3 1e-9 0.4\n")
    columns = measure.read_wrdata(good, ["a", "b"])
    assert columns["a"] == [0.1, 0.3] and columns["b"] == [0.2, 0.4] and columns["time"] == [0, 1e-9]
    bad = tmp_path / "bad.txt"
    bad.write_text("0 0.1 0 x\n1e-9 0.3 1e-9 0.4\n")
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.read_wrdata(bad, ["a", "b"])
    short = tmp_path / "short.txt"
    short.write_text("0 0.1 0\n")
    with pytest.raises(measure.MeasureError, match="columns"):
        measure.read_wrdata(short, ["a", "b"])
    with pytest.raises(measure.MeasureError, match="no waveform"):
        measure.read_wrdata(tmp_path / "missing.txt", ["a"])


def test_printed_and_logic_current(tmp_path):
    (tmp_path / "run.log").write_text("vdda_ua = 6.5e+01\nvdd_ua = 4.0e+00\nvdda_ua = 66\nvdd_ua = much\n")
    assert post.printed(tmp_path, "vdda_ua") == pytest.approx(66.0)
    with pytest.raises(measure.MeasureError, match="not a number"):
        post.printed(tmp_path, "vdd_ua")
    with pytest.raises(measure.MeasureError, match="printed no"):
        post.printed(tmp_path, "missing_ua")
    power = tmp_path / "power.txt"
    power.write_text("logic_current_ua = 31.5\n")
    assert post.logic_current(power) == pytest.approx(31.5)
    power.write_text("logic_current_ua = lots\n")
    with pytest.raises(measure.MeasureError):
        post.logic_current(power)
    with pytest.raises(measure.MeasureError, match="no logic power"):
        post.logic_current(tmp_path / "none.txt")


def test_startup_time_takes_the_later_event():
    times = [i * 10e-9 for i in range(3000)]
    vt = [0.0 if t < 2e-6 else min(1.0, (t - 2e-6) / 3e-6) for t in times]
    oscillators = square(times, T, 0.0, 0.5 * T, start=10e-6, count=20)
    wave_in = {"time": times, "vt": vt, "ref": oscillators, "out_a": oscillators, "out_b": oscillators}
    seconds = post.startup_time(wave_in, VDD, 1e-6)
    assert seconds == pytest.approx(10e-6 + 2 * T - 1e-6, abs=20e-9)
    wave_in["out_b"] = [0.0] * len(times)
    with pytest.raises(measure.MeasureError, match="out_b"):
        post.startup_time(wave_in, VDD, 1e-6)


def test_trim_side_and_nearest_step():
    assert core_run.trim_side(4200.0) == 0
    assert core_run.trim_side(3990.0) == 1
    assert core_run.nearest_steps(4096 + 53.0, 10.6) == (5, True)
    assert core_run.nearest_steps(4096 - 53.0, 10.6) == (5, True)
    usable = core_run.USABLE_STEPS
    assert core_run.nearest_steps(4096 + 10.6 * usable, 10.6) == (usable, True)
    assert core_run.nearest_steps(4096 - 10.6 * (usable + 1), 10.6) == (usable, False)
    assert core_run.nearest_steps(4096 + 5000.0, 10.6) == (usable, False)
    with pytest.raises(core_run.RunError, match="does not move"):
        core_run.nearest_steps(4100.0, 0.0)


def test_corner_needs_signoff_environment():
    with pytest.raises(core_run.RunError, match="SIGNOFF_"):
        core_run.Corner({})


def test_until_cuts_the_wave():
    base = wave(0.5, count=10)
    cut = measure.until(base, 2.5 * T)
    assert cut["time"][-1] <= 2.5 * T and len(cut["ref"]) == len(cut["time"])
    with pytest.raises(measure.MeasureError, match="no waveform"):
        measure.until(base, -1.0)


def figures_of(capsys, bench, folder):
    """Run a post bench and read back the 'name = number' lines it prints."""
    capsys.readouterr()
    bench(folder, VDD)
    lines = [line for line in capsys.readouterr().out.split("\n") if " = " in line]
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}


def test_convert_exact_code_and_residue(tmp_path, capsys):
    count = post.WAIT_PERIODS + post.WINDOW_PERIODS + 3
    base = wave(0.3, count=count)
    with (tmp_path / "convert.txt").open("w") as handle:
        for t, r, a, b in zip(base["time"][::5], base["ref"][::5], base["out_a"][::5], base["out_b"][::5]):
            handle.write(f"{t:.6e} {r:.6e} {t:.6e} {a:.6e} {t:.6e} {b:.6e}\n")
    (tmp_path / "run.log").write_text("code = 2.470000e+03\n")
    figures = figures_of(capsys, post.convert, tmp_path)
    assert figures["exact_code"] == pytest.approx(0.3 * 8192, abs=1.0)
    assert figures["count_residue"] == pytest.approx(2470 - 0.3 * 8192, abs=1.0)


def test_convert_needs_a_whole_conversion(tmp_path):
    base = wave(0.3, count=20)
    with (tmp_path / "convert.txt").open("w") as handle:
        for t, r, a, b in zip(base["time"], base["ref"], base["out_a"], base["out_b"]):
            handle.write(f"{t:.6e} {r:.6e} {t:.6e} {a:.6e} {t:.6e} {b:.6e}\n")
    (tmp_path / "run.log").write_text("code = 4096\n")
    with pytest.raises(measure.MeasureError, match="fewer than a conversion"):
        post.convert(tmp_path, VDD)


def test_window_noise_of_white_noise():
    window = 32e-6
    frequencies = [k * 0.01 / window for k in range(0, 20001)]
    density = [2e-12] * len(frequencies)
    expected = 2e-12 / (2 * window) ** 0.5
    assert post.window_noise(frequencies, density, window) == pytest.approx(expected, rel=0.02)
    doubled = post.window_noise(frequencies, [4e-12] * len(frequencies), window)
    assert doubled == pytest.approx(2 * expected, rel=0.02)
    with pytest.raises(measure.MeasureError, match="two or more"):
        post.window_noise([1.0], [1e-12], window)


CORNER_TIMING = "rise1 = 2.77e-07\nref_period_ns = 514\nramp_share = 0.98\nip_lag_ua = 7.2\n"


def test_noise_takes_its_corner_timing(tmp_path, capsys):
    white = [f"{f:.6e} {1e-12:.6e}" for f in (10.0 * 10 ** (k / 20) for k in range(141))]
    (tmp_path / "noise.txt").write_text("\n".join(white) + "\n")
    (tmp_path / "run.log").write_text(CORNER_TIMING)
    assert post.corner_timing(tmp_path) == pytest.approx((514e-9, 7.2e-6, 0.98))
    typical = figures_of(capsys, post.noise, tmp_path)
    expected = measure.FULL * 0.98 / 7.2e-6 * typical["window_current_pa"] * 1e-12
    assert typical["code_rms_lsb"] == pytest.approx(expected, rel=1e-3)

    # a longer period averages more, a larger I_P and a shorter ramp gain less
    (tmp_path / "run.log").write_text("ref_period_ns = 611\nramp_share = 0.96\nip_lag_ua = 6.6\n")
    slow = figures_of(capsys, post.noise, tmp_path)
    assert slow["window_current_pa"] == pytest.approx(typical["window_current_pa"] * (514 / 611) ** 0.5, rel=0.05)
    expected = measure.FULL * 0.96 / 6.6e-6 * slow["window_current_pa"] * 1e-12
    assert slow["code_rms_lsb"] == pytest.approx(expected, rel=1e-3)

    # missing, garbled or implausible timing fails
    for log, message in (("ref_period_ns = 514\nramp_share = 0.98\n", "no ip_lag_ua"),
                         ("ref_period_ns = nan?\nramp_share = 0.98\nip_lag_ua = 7.2\n", "not a number"),
                         ("ref_period_ns = 5.14\nramp_share = 0.98\nip_lag_ua = 7.2\n", "REF's period"),
                         ("ref_period_ns = 514\nramp_share = 1.7\nip_lag_ua = 7.2\n", "T_R/T_L"),
                         ("ref_period_ns = 514\nramp_share = 0.98\nip_lag_ua = 0\n", "I_P")):
        (tmp_path / "run.log").write_text(log)
        with pytest.raises(measure.MeasureError, match=message):
            post.noise(tmp_path, VDD)
    (tmp_path / "run.log").unlink()
    with pytest.raises(measure.MeasureError, match="no log"):
        post.noise(tmp_path, VDD)


def test_noise_figures_and_garbled_spectrum(tmp_path, capsys):
    lines = [f"{f:.6e} {1e-12:.6e}" for f in (10.0 * 10 ** (k / 20) for k in range(141))]
    (tmp_path / "noise.txt").write_text("\n".join(lines) + "\n")
    (tmp_path / "run.log").write_text(CORNER_TIMING)
    figures = figures_of(capsys, post.noise, tmp_path)
    assert figures["density_100k_pa"] == pytest.approx(1.0, rel=1e-3)
    window = post.WINDOW_OVER_T_L * 514e-9
    assert figures["window_current_pa"] == pytest.approx(1.0 / (2 * window) ** 0.5, rel=0.05)
    (tmp_path / "noise.txt").write_text("1e3 x\n")
    with pytest.raises(measure.MeasureError, match="not a frequency"):
        post.noise(tmp_path, VDD)
    (tmp_path / "noise.txt").unlink()
    with pytest.raises(measure.MeasureError, match="no noise spectrum"):
        post.noise(tmp_path, VDD)


def test_simulated_us_sums_every_transient():
    assert measure.simulated_us("simulated_us = 4\nTotal analysis time (seconds) = 100\nsimulated_us = 6\n") == pytest.approx(10.0)
    assert measure.simulated_us("simulated_us = 2.5\n") == pytest.approx(2.5)


def test_simulated_us_garbled_or_missing():
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.simulated_us("simulated_us = many\n")
    with pytest.raises(measure.MeasureError, match="no simulated time"):
        measure.simulated_us("Total analysis time (seconds) = 1\n")
    with pytest.raises(measure.MeasureError, match="no simulated time"):
        measure.simulated_us("")


def test_lock_point_at_zero_and_full_scale():
    zero = core_run.lock_point(0.0)
    assert zero["ref"] == ("c1", 0.5)
    assert zero["a"][0] == "c1" and zero["a"][1] == pytest.approx((2.1 - 0.85 * 2.0) / 3, abs=1e-9)
    assert zero["b"][0] == "c2" and zero["b"][1] == pytest.approx(0.85 * 1.0 / 3, abs=1e-9)
    high = core_run.lock_point(0.04)
    assert high["a"][0] == "c1" and high["a"][1] == pytest.approx(0.37222, abs=1e-4)
    low = core_run.lock_point(-0.04)
    assert low["a"][0] == "c2" and low["a"][1] == pytest.approx(0.91667, abs=1e-4)
    assert low["b"][1] == pytest.approx(0.42222, abs=1e-4) and high["b"][1] == pytest.approx(0.16667, abs=1e-4)


def test_lock_point_trim_slows_the_chosen_oscillator():
    plain = core_run.lock_point(0.0)
    on_a = core_run.lock_point(0.0, sign=0, steps=14)
    on_b = core_run.lock_point(0.0, sign=1, steps=14)
    assert on_a["b"] == plain["b"] and on_a["a"][1] < plain["a"][1]
    assert on_b["a"] == plain["a"] and on_b["b"][1] < plain["b"][1]


def test_peak_names_the_highest_waveform():
    wave_in = {"a": [0.1, 0.9, 0.2], "b": [0.5, 0.6, 1.1], "c": [2.0, 2.0, 2.0]}
    assert post.peak(wave_in, ["a", "b"]) == (1.1, "b")
    assert post.peak(wave_in, ["b", "a"]) == (1.1, "b")
    assert post.peak(wave_in, ["a"]) == (0.9, "a")


def test_startup_fails_while_vt_still_moves():
    times = [i * 10e-9 for i in range(800)]
    vt = [0.0 if t < 2e-6 else 1.0 - math.exp(-(t - 2e-6) / 2.3e-6) for t in times]
    oscillators = square(times, T, 0.0, 0.5 * T, start=1.5e-6, count=12)
    wave_in = {"time": times, "vt": vt, "ref": oscillators, "out_a": oscillators, "out_b": oscillators}
    with pytest.raises(measure.MeasureError, match="still moves"):
        post.startup_time(wave_in, VDD, 1e-6)
    wave_in["vt"] = [0.0 if t < 2e-6 else 1.0 - math.exp(-(t - 2e-6) / 0.5e-6) for t in times]
    assert post.startup_time(wave_in, VDD, 1e-6) == pytest.approx(2e-6 + 0.5e-6 * math.log(100) - 1e-6, abs=20e-9)


def test_startup_slower_than_the_row_fails():
    # the startup deck's run ends 14 us after the last rail is up
    rails_up = post.STARTUP_RAILS_UP
    times = [i * 10e-9 for i in range(int((rails_up + 14e-6) / 10e-9) + 1)]
    oscillators = square(times, T, 0.0, 0.5 * T, start=rails_up + 1e-6, count=30)

    def start_up(delay):
        vt = [0.0 if t < rails_up + delay else 1.0 - math.exp(-(t - rails_up - delay) / 1.6e-6) for t in times]
        return {"time": times, "vt": vt, "ref": oscillators, "out_a": oscillators, "out_b": oscillators}

    # a start-up like slow_cold's passes with its own figure
    settle = 1.6e-6 * math.log(100)
    assert post.startup_time(start_up(8.2e-6 - settle), VDD, rails_up) == pytest.approx(8.2e-6, abs=0.1e-6)

    # one slower than the row's 10 us fails by its figure or by the drift test
    for slower in (10.2e-6, 10.5e-6, 11e-6, 12e-6, 13e-6, 15e-6):
        try:
            assert post.startup_time(start_up(slower - settle), VDD, rails_up) > 10e-6
        except measure.MeasureError as error:
            assert "still moves" in str(error)


def drifting(step, a_at=0.3, count=20):
    """REF at T with A's rises moving by `step` seconds every period and B locked."""
    times = [i * 0.1e-9 for i in range(int(count * T / 0.1e-9))]
    result = {"time": times, "ref": square(times, T, 0.0, 0.5 * T, count=count)}
    result["out_a"] = square(times, T + step, a_at * (T + step), (a_at + 0.3) * (T + step), count=count)
    result["out_b"] = square(times, T, 0.6 * T, 0.9 * T, count=count)
    return result


def test_lag_drift_of_locked_and_drifting_oscillators():
    assert core_run.lag_drift(drifting(0.0), VDD, 10) == pytest.approx(0.0, abs=1e-12)
    assert core_run.lag_drift(drifting(2e-9), VDD, 10) == pytest.approx(2e-9, rel=0.02)
    assert core_run.lag_drift(drifting(-2e-9), VDD, 10) == pytest.approx(2e-9, rel=0.02)


def test_lag_drift_across_a_ref_rise():
    # A's rise crosses REF's rise inside the measured periods, where the lag wraps by a whole period
    assert core_run.lag_drift(drifting(-3e-9, a_at=0.03), VDD, 10) == pytest.approx(3e-9, rel=0.02)
    assert core_run.lag_drift(drifting(3e-9, a_at=0.9), VDD, 10) == pytest.approx(3e-9, rel=0.02)


def test_lag_drift_of_a_stopped_oscillator():
    stopped = drifting(0.0)
    stopped["out_b"] = [0.0 for _ in stopped["time"]]
    assert core_run.lag_drift(stopped, VDD, 10) == math.inf


def test_deck_holds_dither_low_or_high():
    low = core_run.deck(CORNER, "low", [core_run.Segment()])
    high = core_run.deck(CORNER, "high", [core_run.Segment(0.04)], dither=True)
    assert "vdth0 sdth0 0 0\n" in low and "vdth1 sdth1 0 0\n" in low
    assert "vdth0 sdth0 0 1.2\n" in high and "vdth1 sdth1 0 1.2\n" in high
    assert "ven sen 0 1.2\n" in low and "ven sen 0 1.2\n" in high
    # the logic's pins, with no kit cell and no bench rail
    for text in (low, high):
        assert "benches/loads.inc" in text and "sg13g2" not in text and "vddb" not in text


def printed(capsys):
    """The 'name = number' lines printed since the last read."""
    lines = [line for line in capsys.readouterr().out.split("\n") if " = " in line]
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}


def test_pwl_holds_each_level_to_its_segment_end():
    assert core_run.pwl([1.2, 1.08, 1.32], [1e-6, 2e-6, 3e-6], 1e-7) == "pwl(0 1.2 1e-06 1.2 1.1e-06 1.08 2e-06 1.08 2.1e-06 1.32)"
    assert core_run.pwl([0.5], [1e-6], 1e-9) == "pwl(0 0.5)"


def test_run_length_follows_the_corner_and_temperature():
    assert core_run.period_bound(CORNER) == core_run.PERIOD_BOUND_US["typ"]
    fast = SimpleNamespace(name="fast_hot", temp=125)
    assert core_run.period_bound(fast) == core_run.PERIOD_BOUND_US["fast_hot"] < core_run.period_bound(CORNER)
    assert core_run.period_bound(SimpleNamespace(name="other", temp=27)) == max(core_run.PERIOD_BOUND_US.values())
    ends = core_run.segment_ends([core_run.Segment(), core_run.Segment(settle=1)], 0.5)
    assert ends == pytest.approx([3.0e-6, 5.0e-6])


def test_deck_steps_input_and_trim_between_segments():
    text = core_run.deck(CORNER, "steps", [core_run.Segment(0.0, 5, 1.08, 3.6), core_run.Segment(-0.04, 6, 1.08, 3.6)], sign=1)
    end = core_run.segment_ends([core_run.Segment()], core_run.PERIOD_BOUND_US["typ"])[0]
    assert f"vinp inp bridgep pwl(0 0 {end:.6g} 0 {end + 1e-8:.6g} -0.02)" in text
    assert f"vinn bridgen inn pwl(0 0 {end:.6g} 0 {end + 1e-8:.6g} -0.02)" in text
    assert "vvdda vdda 0 3.6" in text and "vvdd vdd 0 1.08" in text and "ven sen 0 1.08" in text
    # 5 then 6 steps: bit 0 falls, bits 1 and 2 are high, driven at the run's rail; trim6 selects B
    assert f"v0 s0 0 pwl(0 1.08 {end:.6g} 1.08 {end + 1e-9:.6g} 0)" in text
    assert f"v1 s1 0 pwl(0 0 {end:.6g} 0 {end + 1e-9:.6g} 1.08)" in text
    assert f"v2 s2 0 pwl(0 1.08 {end:.6g} 1.08 {end + 1e-9:.6g} 1.08)" in text
    assert "v6 s6 0 1.08" in text
    with pytest.raises(core_run.RunError, match="at least one segment"):
        core_run.deck(CORNER, "none", [])
    with pytest.raises(core_run.RunError, match="rails must stay"):
        core_run.deck(CORNER, "rails", [core_run.Segment(), core_run.Segment(vdd=1.08)])


def test_segments_measured_apart_and_a_slow_ref_fails():
    segments = [core_run.Segment(settle=4), core_run.Segment(settle=4)]
    # 40 periods of 500 ns in two segments of 7 periods of 1 us each
    results = core_run.measure_segments(wave(0.3), VDD, segments, [7e-6, 14e-6])
    assert [result.code for result in results] == pytest.approx([0.3 * 8192] * 2, abs=1)
    assert all(result.locked for result in results)
    with pytest.raises(core_run.RunError, match="segment 2: REF settled for 1.00"):
        core_run.measure_segments(wave(0.3), VDD, segments, [7e-6, 9e-6])


def ref_only(period, first, count=12):
    """REF alone with its first rise at `first`, and A and B locked to it."""
    times = [i * 0.2e-9 for i in range(int((first + count * period) / 0.2e-9))]
    return {"time": times, "ref": square(times, period, first, first + period / 2, count=count),
            "out_a": square(times, period, first + 0.1 * period, first + 0.6 * period, count=count),
            "out_b": square(times, period, first + 0.4 * period, first + 0.9 * period, count=count)}


def test_a_slow_ref_fails_its_settling_check():
    bound = 0.5
    end = core_run.segment_ends([core_run.Segment()], bound)
    for share, fits in ((0.9, True), (0.95, True), (0.97, False), (1.1, False)):
        period = share * bound * 1e-6
        run = ref_only(period, 0.25 * period)
        if fits:
            assert core_run.measure_segments(run, VDD, [core_run.Segment()], end)[0].period_ns == pytest.approx(period * 1e9, rel=1e-3)
        else:
            with pytest.raises(core_run.RunError, match="slower than the run's bound"):
                core_run.measure_segments(run, VDD, [core_run.Segment()], end)


def test_trim_divides_by_the_usable_range(monkeypatch, capsys):
    monkeypatch.setattr(core_run, "untrimmed_and_step", lambda corner: (core_run.MID + 70.0, 10.0))
    trim.main(None)
    figures = printed(capsys)
    assert 0 < core_run.USABLE_STEPS <= core_run.MAX_STEPS
    assert figures["usable_steps"] == core_run.USABLE_STEPS
    assert figures["offset_over_range"] == pytest.approx(70.0 / (10.0 * core_run.USABLE_STEPS), abs=1e-5)


def test_offset_edge_check_fails_on_a_drifting_lag(monkeypatch, capsys):
    monkeypatch.setattr(core_run, "trim_at_27", lambda corner: (core_run.MID + 50.0, 0, 10.0, 5))
    for drift, expected in ((0.01, 1), (2.0, 0)):
        monkeypatch.setattr(core_run, "simulate", lambda corner, name, segments, sign=0, temp=None, dither=False: [
            core_run.Result(core_run.MID + 1.0, True, 508.0, drift_ns=drift)])
        offset.main(None)
        assert printed(capsys)["edge_locked"] == expected


def test_holds_lock_reruns_a_small_drift_at_twice_the_length(monkeypatch):
    calls = []

    def fake(drifts):
        def simulate(corner, name, segments, sign=0, temp=None, dither=False):
            calls.append((name, len(segments), segments[-1].steps))
            return [core_run.Result(4096.0, True, 508.0, drift_ns=drifts[len(calls) - 1])] * len(segments)
        return simulate

    for drifts, expected, runs in (([0.01], True, 1), ([3.0], False, 1), ([0.3, 0.02], True, 2), ([0.3, 0.2], False, 2)):
        calls.clear()
        monkeypatch.setattr(core_run, "simulate", fake(drifts))
        assert core_run.holds_lock(None, "edge", core_run.Segment(-0.04, 26), sign=0) == expected
        assert len(calls) == runs
    assert calls[1] == ("edge_long", 2, 26)

    # the long run alone, whatever the drift
    for drifts, expected in (([0.02], True), ([0.2], False), ([3.0], False)):
        calls.clear()
        monkeypatch.setattr(core_run, "simulate", fake(drifts))
        assert core_run.holds_lock(None, "edge", core_run.Segment(-0.04, 26), sign=0, long_first=True) == expected
        assert calls == [("edge_long", 2, 26)]


def test_trim_at_27_rejects_a_die_beyond_the_usable_range(monkeypatch, capsys):
    usable = core_run.USABLE_STEPS
    for offset_steps, steps, fits in ((3.2, 3, 1), (usable + 0.4, usable, 1), (usable + 2.0, usable, 0)):
        monkeypatch.setattr(core_run, "untrimmed_and_step", lambda corner: (core_run.MID - 10.0 * offset_steps, 10.0))
        assert core_run.trim_at_27(None) == (core_run.MID - 10.0 * offset_steps, 1, 10.0, steps)
        figures = printed(capsys)
        assert (figures["trim_steps"], figures["trim_fits"]) == (steps, fits)


def test_supply_runs_every_rail_setting(monkeypatch, capsys):
    runs = []
    monkeypatch.setattr(core_run, "trim_at_27", lambda corner: (core_run.MID + 30.0, 0, 10.0, 3))

    def simulate(corner, name, segments, sign=0, temp=None, dither=False):
        runs.append(segments)
        return [core_run.Result(4096.0 + (4.0 if len(runs) == 2 else 0.0) - (1.0 if len(runs) == 4 else 0.0), True, 508.0, 0.0)]

    monkeypatch.setattr(core_run, "simulate", simulate)
    supply.main(None)
    assert [(run[0].vdd, run[0].vdda) for run in runs] == [(1.08, 3.0), (1.08, 3.6), (1.32, 3.0), (1.32, 3.6), (1.2, 3.3)]
    assert all(len(run) == 1 and run[0].steps == 3 for run in runs)
    figures = printed(capsys)
    assert figures["zero_move_codes"] == pytest.approx(5.0)
    assert figures["zero_move_pct"] == pytest.approx(500.0 / core_run.LEAST_SPAN, abs=1e-4)


def test_untrimmed_and_step_runs_at_27c_and_nominal_rails(monkeypatch):
    calls = []

    def simulate(corner, name, segments, sign=0, temp=None, dither=False):
        calls.append((name, [(segment.steps, segment.rails(corner)) for segment in segments], sign, temp))
        return [core_run.Result(4120.0, True, 611.0, 0.01), core_run.Result(3948.0, True, 611.0, 0.01)]

    monkeypatch.setattr(core_run, "simulate", simulate)
    corner = SimpleNamespace(name="slow_cold", temp=-40, vdd=1.08, vdda=3.0)
    assert core_run.untrimmed_and_step(corner) == (4120.0, pytest.approx(172.0 / 16))
    assert calls == [("untrimmed", [(0, (1.2, 3.3)), (16, (1.2, 3.3))], 0, 27)]
