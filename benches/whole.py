"""Whole-circuit decks, rerun at a 1 ns step if a transient stops

A plain deck can't rerun, since any ngspice error voids its run, and can't see its own CPU time, so the
whole-circuit benches run their deck through this script (doc/failures/whole-circuit-timestep.rst).

    python3 benches/whole.py convert
"""

import os
import re
import shutil
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import core_run  # noqa: E402
import post  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BENCHES = {name: post.BENCHES[name] for name in ("convert", "acquire", "current", "startup")}
STEP = re.compile(r"^(tran\s+\S+\s+\S+\s+\S+\s+)2n\s*$")
STOP = re.compile(r"^(tran\s+\S+\s+)(\d+(?:\.\d+)?)u(\s.*)$")

# The acquisition deck's stop is written for slow_cold, where REF is slowest. Other corners stop
# after as many of their own REF periods, by the ratio of the period bounds.
STOP_CORNER = {"acquire": "slow_cold"}
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
PARAMETERS = ("VDD", "VDDA", "VCM", "VIN")


def inlined(path):
    """A deck's or include file's lines with every .include replaced by the file's own lines."""
    lines = []
    for line in path.read_text().split("\n"):
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            included = (path.parent / words[1]).resolve()
            if not included.exists():
                raise core_run.RunError(f"{path}: no file {words[1]}")
            lines += inlined(included)
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return lines


def scaled_stop(line, corner, written_for):
    """A transient line whose stop, written for one corner, is scaled to this corner's REF period bound."""
    found = STOP.match(line)
    if not found:
        raise core_run.RunError(f"cannot scale the stop of '{line}': give it in microseconds")
    stop = float(found.group(2)) * core_run.period_bound(corner) / core_run.PERIOD_BOUND_US[written_for]
    return f"{found.group(1)}{stop:.4g}u{found.group(3)}"


def deck(name, corner, step_ns):
    """The bench's deck with signoff's header, cells and parameters, at a maximum step of step_ns."""
    body = inlined(ROOT / "benches" / f"{name}.sp")
    steps = [index for index, line in enumerate(body) if STEP.match(line)]
    if not steps or len(steps) != sum(line.lstrip().lower().startswith("tran ") for line in body):
        raise core_run.RunError(f"benches/{name}.sp: every transient must be a line 'tran ... 2n'")
    for index in steps:
        body[index] = STEP.sub(rf"\g<1>{step_ns}n", body[index])
        if name in STOP_CORNER:
            body[index] = scaled_stop(body[index], corner, STOP_CORNER[name])
    parameters = [f".param {key.lower()}={os.environ[f'SIGNOFF_{key}']}" for key in PARAMETERS
                  if f"SIGNOFF_{key}" in os.environ]
    ends = [index for index, line in enumerate(body) if line.strip().lower() == ".end"]
    end = ends[-1] if ends else len(body)
    return "\n".join([body[0], f".include {corner.header}", f".include {corner.netlist}", *body[1:end],
                      *parameters, *(body[end:] if ends else [".end"])]) + "\n"


def main(corner):
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        raise core_run.RunError(f"usage: whole.py {'|'.join(BENCHES)}")
    name = sys.argv[1]
    label, _, text = core_run.run_with_rerun(corner, name, lambda label, step_ns: deck(name, corner, step_ns))
    # as for a plain deck, any other ngspice error (a failed measure, say) voids the run
    errors = [line.strip() for line in text.split("\n") if re.match(r"\s*Error\b", line)]
    if errors:
        raise core_run.RunError(f"ngspice printed {len(errors)} errors in {label}, the first: {errors[0][:100]}")
    for line in text.split("\n"):
        found = FIGURE.match(line)
        if found and found.group(1) != "simulated_us":
            print(f"{found.group(1)} = {found.group(2)}")
    # post.py reads the deck's log as run.log
    shutil.copyfile(corner.folder / f"{label}.log", corner.folder / "run.log")
    BENCHES[name](corner.folder, corner.vdd)


if __name__ == "__main__":
    core_run.run(main)
