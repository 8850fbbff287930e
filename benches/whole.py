"""A whole-circuit deck run once, and once more with a 1 ns maximum step if its transient stops.

At chgtol=1e-15 a whole conversion at slow_cold and +40 mV stopped with 'timestep too small' at 47.2 us
(doc/failures/whole-circuit-timestep.rst). A plain deck can't rerun, since any ngspice error voids its
run, so the whole-circuit benches that need it run their deck through this script: it inlines the
deck's includes, adds signoff's header, cells and parameters as signoff does for a plain deck, prints
every figure that the deck prints, records a rerun, and then prints the bench's figures from post.py.

    python3 benches/whole.py convert
"""

import os
import re
import shutil
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import core_run  # noqa: E402
import measure  # noqa: E402
import post  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BENCHES = {"convert": post.convert}
STEP = re.compile(r"^(tran\s+\S+\s+\S+\s+\S+\s+)2n\s*$")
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


def deck(name, corner, step_ns):
    """The bench's deck with signoff's header, cells and parameters, at a maximum step of step_ns."""
    body = inlined(ROOT / "benches" / f"{name}.sp")
    steps = [index for index, line in enumerate(body) if STEP.match(line)]
    if len(steps) != 1:
        raise core_run.RunError(f"benches/{name}.sp: {len(steps)} lines 'tran ... 2n' where one was expected")
    body[steps[0]] = STEP.sub(rf"\g<1>{step_ns}n", body[steps[0]])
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
    label, rerun, text = core_run.run_with_rerun(corner, name, lambda label, step_ns: deck(name, corner, step_ns))
    # as for a plain deck, any other ngspice error (a failed measure, say) voids the run
    errors = [line.strip() for line in text.split("\n") if re.match(r"\s*Error\b", line)]
    if errors:
        raise core_run.RunError(f"ngspice printed {len(errors)} errors in {label}, the first: {errors[0][:100]}")
    print(f"reruns = {int(rerun)}")
    for line in text.split("\n"):
        found = FIGURE.match(line)
        if found:
            print(f"{found.group(1)} = {found.group(2)}")
    # post.py reads the deck's log as run.log
    shutil.copyfile(corner.folder / f"{label}.log", corner.folder / "run.log")
    BENCHES[name](corner.folder, corner.vdd)
    post.cpu(corner.folder)


if __name__ == "__main__":
    try:
        main(core_run.Corner())
    except (core_run.RunError, measure.MeasureError) as error:
        sys.exit(f"bench failed: {error}")
