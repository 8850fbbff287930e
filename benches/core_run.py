"""Runs of the analog core from its lock point"""

import math
import os
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SIGNALS = ["ref", "out_a", "out_b"]
MID = 4096
LEAST_SPAN = 1593
MAX_STEPS = 63

# Largest trim that keeps A and B locked at +-40 mV at every corner (doc/lock_window.rst). Lock-point
# runs at -40 mV with the trim on A held 27 steps at typ, 28 at slow_cold and 26 at fast_hot, where 27
# still drifted by 0.11 ns a period after 12 us. B held 26 steps at +40 mV at fast_hot.
USABLE_STEPS = 26

# A segment of a run lets REF settle for at least SETTLE_PERIODS of its own periods and then
# measures the next PERIODS. From the computed lock point the per-period code comes within 0.5 code
# of its final value after 4 periods at every corner, and moves by under 0.1 code a period after that
# (span runs of CI at commit 1216323). Two measured periods in place of three moved the codes of the
# span, trimmed, edge and rail runs of CI at commit 556d925 by at most 0.15 code and no lock decision
# (those runs' waveforms cut at six bounds); a third settling period in place of the fourth left six
# more edge runs drifting past SETTLED_DRIFT_NS, so it would cost more long runs than it saves.
SETTLE_PERIODS = 4
PERIODS = 2

# REF's longest period in a core run at each corner's process, with room for mismatch and the rails.
# With dither low REF measured 510.6 ns at typ, 611.7 ns at slow_cold and 429.5 ns at fast_hot, its
# mismatch sigma is under 0.8% (osc bench), and the trim's 27 C runs gave 606 to 616 ns on ss and
# 411 ns on ff (trim and offset benches, 2 samples each). A first segment lasts SETTLE_PERIODS +
# PERIODS bounds, and REF's first rise comes a quarter period in, so a period of up to 0.96 of the
# bound still leaves four whole periods to settle. A later segment starts at any phase of REF and
# lasts one bound more.
PERIOD_BOUND_US = {"typ": 0.56, "slow_cold": 0.66, "fast_hot": 0.47}
NOMINAL_TEMP = 27

# Runs are not folded where the lock settles slowly. At typ, a step of the input from 0 to -40 mV
# left the code 63 codes from its own run after 4 periods, with the lag still drifting by 1.05 ns a
# period, so the trimmed code and the edge lock take a run each. A rail step of 0.3 to 0.6 V in
# 100 ns threw REF out of its period for several microseconds, so each rail setting takes a run too.
V_T = 1.0


K_0 = 0.85
K_P = 1.8
HALF_UNITS = 3
PERIOD_UNITS = 2 * HALF_UNITS
DETUNE_PER_VOLT = 0.1 / 0.04
TRIM_SHARE = 9.5e-9 / 4.0e-6
REF_START = 0.5

# A lag still moving by more than this at the end of a run is taken as out of lock. Between the two
# limits a single run is too short to tell, because near the window edge the lag settles slowly. B with
# 27 trim steps at +40 mV at fast_hot drifted steadily by 0.09 to 0.1 ns a period over 12 us.
SETTLED_DRIFT_NS = 0.05
DRIFTING_NS = 1.0


class RunError(Exception):
    pass


def oscillator_state(crossing, current, lag, now=0.0):
    """Which capacitor an injected oscillator charges at `now`, and its voltage over V_T.

    Times are in units of t_p = C_u V_T / I_R and currents in units of I_R, so C1 = C2 = 3 and a
    REF period is 6. C1 crosses at `crossing`, `lag` after its pulse started."""
    c1_ramp = (HALF_UNITS - K_P * lag) / current
    c2_ramp = HALF_UNITS / current
    since = (now - (crossing - c1_ramp)) % (c1_ramp + c2_ramp)
    if since < c1_ramp:
        return "c1", current * since / HALF_UNITS
    return "c2", current * (since - c1_ramp) / HALF_UNITS


def lock_point(vin=0.0, sign=0, steps=0):
    """Capacitor states of REF, A and B at the start of a run, at the lock point that the charge balance gives.

    REF starts halfway up its C1 ramp, so that A's pulse starts 1.5 t_p later and B's pulse has ended.
    A lags its pulse by T_R (1 - I_A/I_R) I_R/I_P, and B likewise half a period later."""
    detune = DETUNE_PER_VOLT * vin
    trim = TRIM_SHARE * steps
    currents = {"a": K_0 + detune - (trim if sign == 0 else 0.0), "b": K_0 - detune - (trim if sign == 1 else 0.0)}
    ref_crossing = HALF_UNITS * (1 - REF_START)
    pulses = {"a": ref_crossing, "b": ref_crossing - HALF_UNITS}
    states = {"ref": ("c1", REF_START)}
    for name, current in currents.items():
        lag = min(0.95, max(0.05, PERIOD_UNITS * (1 - current) / K_P))
        states[name] = oscillator_state(pulses[name] + lag, current, lag)
    return states


class Corner:
    """The corner of this run, from signoff's environment."""

    def __init__(self, environment=os.environ):
        try:
            self.name = environment["SIGNOFF_CORNER"]
            self.vdd = float(environment["SIGNOFF_VDD"])
            self.vdda = float(environment["SIGNOFF_VDDA"])
            self.vcm = float(environment["SIGNOFF_VCM"])
            self.temp = float(environment["SIGNOFF_TEMP"])
            self.folder = Path(environment["SIGNOFF_DIR"])
            self.header = Path(environment["SIGNOFF_HEADER"])
            self.netlist = Path(environment["SIGNOFF_NETLIST"])
        except KeyError as missing:
            raise RunError(f"{missing.args[0]} is not set; run this through signoff") from None


# capacitor and latch nodes of each oscillator, as flattened by ngspice
OSCILLATORS = {
    "ref": ("xdut.xcore.c1r", "xdut.xcore.c2r", "xdut.xcore.xref"),
    "a": ("xdut.inja", "xdut.xcore.c2a", "xdut.xcore.xa"),
    "b": ("xdut.injb", "xdut.xcore.c2b", "xdut.xcore.xb"),
}


def initial_conditions(vin, sign, steps, vdd):
    """.ic lines that start REF, A and B at the lock point, with the one-shot idle between pulses."""
    lines = []
    for name, (charging, level) in lock_point(vin, sign, steps).items():
        c1, c2, latch = OSCILLATORS[name]
        on_c1 = charging == "c1"
        lines += [
            f".ic v({c1})={level * V_T if on_c1 else 0:.4f} v({c2})={0 if on_c1 else level * V_T:.4f}",
            f".ic v({latch}.set)={0 if on_c1 else vdd} v({latch}.reset)={vdd if on_c1 else 0}",
        ]
    lines.append(".ic v(xdut.cua)=0 v(xdut.xos.done)=0")
    return lines


@dataclass
class Segment:
    """Settings held for one part of a run: the bridge input, the trim steps and the rails (the corner's when None)."""
    vin: float = 0.0
    steps: int = 0
    vdd: float = None
    vdda: float = None
    settle: int = SETTLE_PERIODS

    def rails(self, corner):
        return (corner.vdd if self.vdd is None else self.vdd, corner.vdda if self.vdda is None else self.vdda)


def period_bound(corner):
    """REF's longest period in microseconds for a run at this corner's process, or the longest of all for another corner."""
    return PERIOD_BOUND_US.get(corner.name, max(PERIOD_BOUND_US.values()))


def segment_ends(segments, bound):
    """End time of each segment in seconds."""
    ends, now = [], 0.0
    for index, segment in enumerate(segments):
        now += (segment.settle + PERIODS + (1 if index else 0)) * bound * 1e-6
        ends.append(now)
    return ends


def pwl(levels, ends, edge):
    """A PWL source text that holds each level until its segment's end and moves to the next over `edge` seconds."""
    points = [f"0 {levels[0]:.6g}"]
    for level, before, end in zip(levels[1:], levels, ends):
        points += [f"{end:.6g} {before:.6g}", f"{end + edge:.6g} {level:.6g}"]
    return "pwl(" + " ".join(points) + ")"


def deck(corner, name, segments, sign=0, temp=None, step_ns=2, dither=False):
    """A deck of the analog core started at the lock point of its first segment, stepping its sources between segments.

    With dither set, both dither bits are held high for the whole run, REF's longest period."""
    if not segments:
        raise RunError(f"{name}: a run needs at least one segment")
    if len({segment.rails(corner) for segment in segments}) != 1:
        raise RunError(f"{name}: the rails must stay the same through a run")
    bound = period_bound(corner)
    ends = segment_ends(segments, bound)
    vdd, vdda = segments[0].rails(corner)
    vin = [segment.vin for segment in segments]
    first = segments[0]
    dither_level = vdd if dither else 0
    lines = [
        f"NYARC core run {name}",
        f".include {corner.header}",
        f".include {corner.netlist}",
        *(f".include {ROOT / path}" for path in ("benches/bridge.inc", "analog/core.spice", "analog/nyarc.spice")),
        f".param vdd={vdd} vdda={vdda}",
    ]
    if temp is not None:
        lines.append(f".temp {temp}")

    # rails
    lines += [f"vvdda vdda 0 {vdda}", f"vvdd vdd 0 {vdd}"]

    # bridge set for the first input, then stepped by series sources at its outputs
    steps_p = [(value - vin[0]) / 2 for value in vin]
    lines += [
        f"xbr bridgep bridgen 0 bench_bridge vcm={corner.vcm} vin={vin[0]}",
        f"vinp inp bridgep {pwl(steps_p, ends, 10e-9)}",
        f"vinn bridgen inn {pwl(steps_p, ends, 10e-9)}",
        "xref vref 0 bench_vref",
    ]

    # trim pins from the tester, through 1 kohm
    lines.append(f"v6 s6 0 {vdd * sign}")
    for bit in range(6):
        levels = [vdd * ((segment.steps >> bit) & 1) for segment in segments]
        lines.append(f"v{bit} s{bit} 0 {pwl(levels, ends, 1e-9)}")
    lines += [f"r{bit} s{bit} trim{bit} 1k" for bit in range(7)]

    lines += [
        "xdut vdda vdd 0 inp inn vref trim6 trim5 trim4 trim3 trim2 trim1 trim0 en dth0 dth1 ref out_a out_b",
        "+ nyarc_analog",
        # the logic's pins: en held high from the start, both dither bits low or high
        f".include {ROOT / 'benches/loads.inc'}",
        f"ven sen 0 {vdd}",
        f"vdth0 sdth0 0 {dither_level}",
        f"vdth1 sdth1 0 {dither_level}",
        *initial_conditions(first.vin, sign, first.steps, vdd),
        ".control",
        "save " + " ".join(f"v({signal})" for signal in SIGNALS),
        f"tran 0.1n {ends[-1] * 1e6:.6g}u 0 {step_ns}n",
        "let simulated_us = time[length(time) - 1] * 1e6",
        "print simulated_us",
        f"wrdata {name}.txt " + " ".join(f"v({signal})" for signal in SIGNALS),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def failed(text):
    """Whether an ngspice log shows a stopped or aborted transient."""
    return "Timestep too small" in text or "simulation(s) aborted" in text


def child_cpu_seconds():
    """User and system time of every finished child process so far, from the operating system."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# CPU seconds and simulated microseconds of every ngspice run of this process, reruns included, and
# the runs that needed a rerun
CPU = {"seconds": 0.0, "simulated_us": 0.0}
RERUNS = []


def run_with_rerun(corner, name, write, told=""):
    """Write a deck with write(label, step_ns) and run it, and rerun it once with a 1 ns maximum step if
    the transient stops. Returns the label of the run that went through, whether it was the rerun, and
    its log."""
    for step_ns, label in ((2, name), (1, f"{name}_rerun")):
        path = corner.folder / f"{label}.sp"
        path.write_text(write(label, step_ns))
        print(f"run {label}: {told}maximum step {step_ns} ns", flush=True)
        log = corner.folder / f"{label}.log"
        before = child_cpu_seconds()
        with log.open("w") as handle:
            done = subprocess.run(["ngspice", "-b", path.name], cwd=corner.folder, stdout=handle, stderr=subprocess.STDOUT)
        seconds = child_cpu_seconds() - before
        text = log.read_text(errors="replace")
        # a run that stopped at its operating point printed no simulated time
        try:
            simulated = measure.simulated_us(text)
        except measure.MeasureError:
            if done.returncode == 0 and not failed(text):
                raise
            simulated = 0.0
        CPU["seconds"] += seconds
        CPU["simulated_us"] += simulated
        print(f"  cpu {seconds:.1f} s for {simulated:.3f} us", flush=True)
        if done.returncode == 0 and not failed(text):
            if step_ns == 1:
                RERUNS.append(name)
            return label, step_ns == 1, text
        print(f"  ngspice stopped in {label}; see {log}", flush=True)
    raise RunError(f"ngspice failed in {name} and in its rerun with a 1 ns step")


def print_cpu():
    """Print the CPU of every ngspice run so far, and its rate a simulated microsecond."""
    if CPU["simulated_us"] <= 0:
        raise RunError("no simulated time to rate the CPU against")
    print(f"cpu_s = {CPU['seconds']:.1f}")
    print(f"simulated_us = {CPU['simulated_us']:.3f}")
    print(f"cpu_s_per_us = {CPU['seconds'] / CPU['simulated_us']:.2f}")



@dataclass
class Result:
    """Figures of one segment's last periods: the code, lock, REF's period and the lag drift."""
    code: float
    locked: bool
    period_ns: float
    drift_ns: float = None


def beat(wave, vdd, name, periods):
    """An oscillator's mean period less REF's over the last REF periods, in seconds, or None if it rose fewer
    than twice there."""
    half = vdd / 2
    start, end = measure.window(measure.crossings(wave["time"], wave["ref"], half), periods)
    rises = [t for t in measure.crossings(wave["time"], wave[name], half) if start <= t <= end]
    if len(rises) < 2:
        return None
    return (rises[-1] - rises[0]) / (len(rises) - 1) - (end - start) / periods


def lag_drift(wave, vdd, periods):
    """How far A's or B's mean period over the last REF periods differs from REF's, in seconds, or infinity if
    either rose fewer than twice.

    A locked oscillator's lag settles by about 0.32 a period, so the difference is near zero. Just past the
    window edge an oscillator falls behind by a few ns a period and needs over a hundred periods to slip a
    whole one, so the once-a-period count of `locked` cannot see it in a short run."""
    beats = [beat(wave, vdd, name, periods) for name in ("out_a", "out_b")]
    if None in beats:
        return math.inf
    return max(abs(value) for value in beats)


def measure_segments(wave, vdd, segments, ends):
    """Figures of each segment's last periods, after checking that REF settled for its periods before them."""
    rises = measure.crossings(wave["time"], wave["ref"], vdd / 2)
    results, start = [], 0.0
    for index, (segment, end) in enumerate(zip(segments, ends)):
        part = measure.until(wave, end)
        result = Result(measure.phase_code(part, vdd, PERIODS), measure.locked(part, vdd, PERIODS),
                        measure.period(part, vdd, PERIODS) * 1e9, lag_drift(part, vdd, PERIODS) * 1e9)
        first, _ = measure.window([t for t in rises if t <= end], PERIODS)
        settled = (first - start) / (result.period_ns * 1e-9)
        if settled < segment.settle - 1e-6:
            raise RunError(f"segment {index + 1}: REF settled for {settled:.2f} of its {result.period_ns:.1f} ns periods "
                           f"before the measured ones, fewer than {segment.settle}, so REF is slower than the run's bound")
        results.append(result)
        start = end
    return results


def simulate(corner, name, segments, sign=0, temp=None, dither=False):
    """Run one deck of one or more segments and return the figures of each segment's last periods."""
    label = run_with_rerun(
        corner, name, lambda label, step_ns: deck(corner, label, segments, sign, temp, step_ns, dither),
        f"{len(segments)} segments, sign {sign}, ")[0]
    wave = measure.read_wrdata(corner.folder / f"{label}.txt", SIGNALS)
    results = measure_segments(wave, segments[0].rails(corner)[0], segments, segment_ends(segments, period_bound(corner)))
    for index, result in enumerate(results):
        print(f"  segment {index + 1}: code {result.code:.2f}, locked {int(result.locked)}, period "
              f"{result.period_ns:.2f} ns, lag drift {result.drift_ns:.3f} ns a period", flush=True)
    return results


def holds_lock(corner, name, segment, sign=0, dither=False, long_first=False):
    """Whether A and B stay locked with no lag drift, judged on a run of twice the length when a single run can't tell.

    With long_first the run of twice the length is made at once, for a case that a single run never told."""
    if not long_first:
        run = simulate(corner, name, [segment], sign, dither=dither)[-1]
        drift = run.drift_ns if run.locked else math.inf
        if not SETTLED_DRIFT_NS < drift < DRIFTING_NS:
            return drift <= SETTLED_DRIFT_NS
    runs = simulate(corner, f"{name}_long", [segment, Segment(segment.vin, segment.steps, segment.vdd, segment.vdda)],
                    sign, dither=dither)
    drift = runs[-1].drift_ns if all(run.locked for run in runs) else math.inf
    return drift <= SETTLED_DRIFT_NS


def trim_side(code):
    """Trim sign for an untrimmed code: a high code means A runs fast, so A is slowed."""
    return 0 if code > MID else 1


def nearest_steps(code, step):
    """Nearest whole trim step to cancel an offset, and whether it lies within the usable range.

    A die that needs more steps than keep A and B locked at full scale is rejected; it gets the usable
    range's largest trim here so that its figures still print."""
    if step <= 0:
        raise RunError(f"trim step of {step:.3f} codes: the trim does not move the code")
    steps = round(abs(code - MID) / step)
    return min(USABLE_STEPS, steps), steps <= USABLE_STEPS


def untrimmed_and_step(corner):
    """Untrimmed code, then the step from 16 steps on A, in one run at 27 C and nominal rails."""
    runs = simulate(corner, "untrimmed", [Segment(0.0, 0, 1.2, 3.3), Segment(0.0, 16, 1.2, 3.3)], sign=0, temp=NOMINAL_TEMP)
    return runs[0].code, abs(runs[1].code - runs[0].code) / 16


def trim_at_27(corner):
    """The tester's procedure at 27 C and nominal rails: untrimmed code, 16-step code on A, nearest step."""
    untrimmed, step = untrimmed_and_step(corner)
    sign = trim_side(untrimmed)
    steps, fits = nearest_steps(untrimmed, step)
    print(f"untrimmed = {abs(untrimmed - MID):.3f}")
    print(f"step_codes = {step:.4f}")
    print(f"trim_steps = {steps}")
    print(f"trim_fits = {int(fits)}")
    return untrimmed, sign, step, steps


def run(main):
    """Call a bench's main and turn a failure into a clear message and a non-zero exit."""
    try:
        main(Corner())
        print(f"reruns = {len(RERUNS)}")
        print_cpu()
    except (RunError, measure.MeasureError) as error:
        sys.exit(f"bench failed: {error}")
