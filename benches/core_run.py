"""Runs of the analog core from its lock point"""

import math
import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SIGNALS = ["ref", "phase", "out_a", "out_b"]
MID = 4096
LEAST_SPAN = 1593
MAX_STEPS = 63

# Largest trim that keeps A and B locked at +-40 mV at every corner (doc/lock_window.rst). Lock-point
# runs at -40 mV with the trim on A held 27 steps at typ, 28 at slow_cold and 26 at fast_hot, where 27
# still drifted by 0.11 ns a period after 12 us. B held 26 steps at +40 mV at fast_hot.
USABLE_STEPS = 26

# A run is as long as 7 of the longest REF periods (610 ns at slow_cold): 4 to settle and 3 to measure,
# so that a phase code costs about 4.5 us. From the computed lock point the per-period code comes within
# 0.5 code of its final value after 4 periods at every corner, and moves by under 0.1 code a period after
# that (span runs of CI at commit 1216323).
PERIOD_BOUND_US = 0.65
SETTLE_PERIODS = 4
PERIODS = 3
RUN_US = PERIOD_BOUND_US * (SETTLE_PERIODS + PERIODS)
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


def deck(corner, name, vin=0.0, sign=0, steps=0, later=None, temp=None, vdd=None, vdda=None, step_ns=2, dither=False):
    """A deck of the analog core started at its lock point, with its bench sources, at the corner unless told otherwise.

    With dither set, kit tie cells hold both dither bits high for the whole run, REF's longest period."""
    vdd = vdd if vdd is not None else corner.vdd
    tie = "sg13g2_tiehi" if dither else "sg13g2_tielo"
    run_us = RUN_US * (1 if later is None else 2)
    lines = [
        f"NYARC core run {name}",
        f".include {corner.header}",
        f".include {corner.netlist}",
        *(f".include {ROOT / path}" for path in ("benches/bridge.inc", "analog/core.spice", "analog/nyarc.spice")),
        f".param vin={vin} tsign={sign} tsteps={steps} tlater={steps if later is None else later} tswitch={RUN_US:g}u",
        f".param vdd={vdd} vdda={vdda if vdda is not None else corner.vdda}",
    ]
    if temp is not None:
        lines.append(f".temp {temp}")
    lines += [
        f".include {ROOT / 'benches/analog.inc'}",
        f".include {ROOT / 'benches/loads.inc'}",
        "xen en vddb 0 bench_enable",
        f"xd0 dth0 vddb 0 {tie}",
        f"xd1 dth1 vddb 0 {tie}",
        *initial_conditions(vin, sign, steps, vdd),
        ".control",
        "save " + " ".join(f"v({signal})" for signal in SIGNALS),
        f"tran 0.1n {run_us:g}u 0 {step_ns}n",
        "let simulated_us = time[length(time) - 1] * 1e6",
        "print simulated_us",
        "rusage time",
        f"wrdata {name}.txt " + " ".join(f"v({signal})" for signal in SIGNALS),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def failed(text):
    """Whether an ngspice log shows a stopped or aborted transient."""
    return "Timestep too small" in text or "simulation(s) aborted" in text


def run_with_rerun(corner, name, write, told=""):
    """Write a deck with write(label, step_ns) and run it, and rerun it once with a 1 ns maximum step if
    the transient stops. Returns the label of the run that went through, whether it was the rerun, and
    its log."""
    for step_ns, label in ((2, name), (1, f"{name}_rerun")):
        path = corner.folder / f"{label}.sp"
        path.write_text(write(label, step_ns))
        print(f"run {label}: {told}maximum step {step_ns} ns", flush=True)
        log = corner.folder / f"{label}.log"
        with log.open("w") as handle:
            done = subprocess.run(["ngspice", "-b", path.name], cwd=corner.folder, stdout=handle, stderr=subprocess.STDOUT)
        text = log.read_text(errors="replace")
        if done.returncode == 0 and not failed(text):
            return label, step_ns == 1, text
        print(f"  ngspice stopped in {label}; see {log}", flush=True)
    raise RunError(f"ngspice failed in {name} and in its rerun with a 1 ns step")


def run_ngspice(corner, name, settings):
    """Write and run one core deck, with its rerun if the transient stops."""
    label, rerun, text = run_with_rerun(
        corner, name, lambda label, step_ns: deck(corner, label, step_ns=step_ns, **settings), f"{settings}, ")
    print(f"  cpu_s_per_us {measure.cpu_rate(text):.1f}", flush=True)
    return label, rerun


RERUNS = []


@dataclass
class Result:
    """Figures of one run: the code and lock over its last periods, and over the periods before a trim change."""
    code: float
    locked: bool
    period_ns: float
    before: float = None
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


def simulate(corner, name, **settings):
    """Run one deck and measure its last periods, and those before a later trim change."""
    label, rerun = run_ngspice(corner, name, settings)
    if rerun:
        RERUNS.append(name)
    wave = measure.read_wrdata(corner.folder / f"{label}.txt", SIGNALS)
    vdd = settings.get("vdd") or corner.vdd
    result = Result(measure.phase_code(wave, vdd, PERIODS), measure.locked(wave, vdd, PERIODS),
                    measure.period(wave, vdd, PERIODS) * 1e9)
    result.drift_ns = lag_drift(wave, vdd, PERIODS) * 1e9
    if settings.get("later") is not None:
        before = measure.until(wave, RUN_US * 1e-6)
        result.before = measure.phase_code(before, vdd, PERIODS)
        result.locked = result.locked and measure.locked(before, vdd, PERIODS)
        print(f"  code before the trim change {result.before:.2f}", flush=True)
    print(f"  code {result.code:.2f}, locked {int(result.locked)}, period {result.period_ns:.2f} ns, "
          f"lag drift {result.drift_ns:.3f} ns a period", flush=True)
    return result


def holds_lock(corner, name, **settings):
    """Whether A and B stay locked with no lag drift, judged on a run of twice the length when a single run can't tell."""
    run = simulate(corner, name, **settings)
    drift = run.drift_ns if run.locked else math.inf
    if SETTLED_DRIFT_NS < drift < DRIFTING_NS:
        run = simulate(corner, f"{name}_long", later=settings.get("steps", 0), **settings)
        drift = run.drift_ns if run.locked else math.inf
    return drift <= SETTLED_DRIFT_NS


def trim_side(code):
    """Trim sign for an untrimmed code: a high code means A runs fast, so A is slowed."""
    return 0 if code > MID else 1


def nearest_steps(code, step):
    """Nearest whole trim step to cancel an offset, within the DAC's range."""
    if step <= 0:
        raise RunError(f"trim step of {step:.3f} codes: the trim does not move the code")
    return min(MAX_STEPS, round(abs(code - MID) / step))


def untrimmed_and_step(corner):
    """Untrimmed code, then the step from 16 steps on A, in one run at 27 C and nominal rails."""
    run = simulate(corner, "untrimmed", sign=0, steps=0, later=16, temp=27, vdd=1.2, vdda=3.3)
    return run.before, abs(run.code - run.before) / 16


def trim_at_27(corner):
    """The tester's procedure at 27 C and nominal rails: untrimmed code, 16-step code on A, nearest step."""
    untrimmed, step = untrimmed_and_step(corner)
    sign = trim_side(untrimmed)
    steps = nearest_steps(untrimmed, step)
    print(f"untrimmed = {abs(untrimmed - MID):.3f}")
    print(f"step_codes = {step:.4f}")
    print(f"trim_steps = {steps}")
    return untrimmed, sign, step, steps


def run(main):
    """Call a bench's main and turn a failure into a clear message and a non-zero exit."""
    try:
        main(Corner())
    except (RunError, measure.MeasureError) as error:
        sys.exit(f"bench failed: {error}")
    print(f"reruns = {len(RERUNS)}")
