"""Runs of the analog core for the trim and supply benches"""

import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SIGNALS = ["ref", "phase", "out_a", "out_b"]
MID = 4096
LEAST_SPAN = 1593
MAX_STEPS = 63
RUN_US = 12
SETTLE_US = 5.5
PERIODS = 6


class RunError(Exception):
    pass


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


def deck(corner, name, vin=0.0, sign=0, steps=0, later=None, temp=None, vdd=None, vdda=None):
    """A deck of the analog core with its bench sources, at the corner unless told otherwise."""
    lines = [
        f"NYARC core run {name}",
        f".include {corner.header}",
        f".include {corner.netlist}",
        *(f".include {ROOT / path}" for path in ("benches/bridge.inc", "analog/core.spice", "analog/nyarc.spice")),
        f".param vin={vin} tsign={sign} tsteps={steps} tlater={steps if later is None else later} tswitch={RUN_US}u",
        f".param vdd={vdd if vdd is not None else corner.vdd} vdda={vdda if vdda is not None else corner.vdda}",
    ]
    if temp is not None:
        lines.append(f".temp {temp}")
    lines += [
        f".include {ROOT / 'benches/analog.inc'}",
        f".include {ROOT / 'benches/loads.inc'}",
        "xen en vdd 0 bench_en ton=100n",
        "xd0 dth0 vdd 0 sg13g2_tielo",
        "xd1 dth1 vdd 0 sg13g2_tielo",
        ".control",
        "save " + " ".join(f"v({signal})" for signal in SIGNALS),
        f"tran 0.1n {RUN_US + (SETTLE_US if later is not None else 0)}u 0 2n",
        f"wrdata {name}.txt " + " ".join(f"v({signal})" for signal in SIGNALS),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(corner, name, **settings):
    """Run one deck; returns (code, locked) over the last periods, and with a later trim, the code before it too."""
    path = corner.folder / f"{name}.sp"
    path.write_text(deck(corner, name, **settings))
    print(f"run {name}: {settings}", flush=True)
    with (corner.folder / f"{name}.log").open("w") as log:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=corner.folder, stdout=log, stderr=subprocess.STDOUT)
    text = (corner.folder / f"{name}.log").read_text(errors="replace")
    if done.returncode or "Timestep too small" in text or "simulation(s) aborted" in text:
        raise RunError(f"ngspice failed in {name}; see {corner.folder / (name + '.log')}")
    wave = measure.read_wrdata(corner.folder / f"{name}.txt", SIGNALS)
    vdd = settings.get("vdd") or corner.vdd
    code, locked = measure.phase_code(wave, vdd, PERIODS), measure.locked(wave, vdd, PERIODS)
    print(f"  code {code:.2f}, locked {int(locked)}", flush=True)
    if settings.get("later") is None:
        return code, locked
    before = measure.until(wave, RUN_US * 1e-6)
    first = measure.phase_code(before, vdd, PERIODS)
    print(f"  code before the trim change {first:.2f}", flush=True)
    return first, code, locked and measure.locked(before, vdd, PERIODS)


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
    untrimmed, sixteen, _ = simulate(corner, "untrimmed", sign=0, steps=0, later=16, temp=27, vdd=1.2, vdda=3.3)
    return untrimmed, abs(sixteen - untrimmed) / 16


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
