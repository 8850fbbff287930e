"""REF's window against the logic's bounds"""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import post  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl/nyarc_ctrl.sv"
NAMES = ("WINDOW_PERIODS", "TOTAL_MIN", "TOTAL_MAX")


class WindowError(Exception):
    pass


def logic_bounds(text):
    """WINDOW_PERIODS, TOTAL_MIN and TOTAL_MAX from the localparam lines of nyarc_ctrl."""
    found = {}
    for line in text.split("\n"):
        words = re.match(r"\s*localparam\s+int\s+(\w+)\s*=\s*([^;]*);", line)
        if not words or words.group(1) not in NAMES:
            continue
        name, value = words.group(1), words.group(2).strip()
        if name in found:
            raise WindowError(f"{name} is set twice in the RTL")
        if not re.fullmatch(r"\d+", value):
            raise WindowError(f"{name} = {value!r} is not a whole number")
        found[name] = int(value)
    missing = [name for name in NAMES if name not in found]
    if missing:
        raise WindowError(f"no localparam line for {', '.join(missing)} in the RTL")
    if not 0 < found["TOTAL_MIN"] < found["TOTAL_MAX"]:
        raise WindowError(f"TOTAL_MIN {found['TOTAL_MIN']} is not below TOTAL_MAX {found['TOTAL_MAX']}")
    return found


def window_clocks(period_ns, step_d0, step_d1, periods):
    """Clocks in a window of dithered REF periods: each dither bit is high in half of them."""
    return periods * (period_ns / measure.CLOCK_NS + (step_d0 + step_d1) / 2)


def margin_pct(clocks, low, high):
    """Distance to the nearer bound over the window, in percent; negative outside the bounds."""
    return min(high - clocks, clocks - low) / clocks * 100


def main(arguments):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    rtl = Path(arguments[0]) if arguments else RTL
    try:
        text = rtl.read_text()
    except OSError as problem:
        raise WindowError(f"cannot read the logic's RTL: {problem}") from None
    bounds = logic_bounds(text)

    # read REF's period and dither steps from the deck's log
    try:
        period, step_d0, step_d1 = (post.printed(folder, name) for name in ("period_ns", "step_d0_clocks", "step_d1_clocks"))
    except measure.MeasureError as problem:
        raise WindowError(str(problem)) from None
    if not 300 < period < 800:
        raise WindowError(f"REF's period of {period:.1f} ns is not an oscillation of REF")

    # compare the window with the bounds
    clocks = window_clocks(period, step_d0, step_d1, bounds["WINDOW_PERIODS"])
    print(f"window of {bounds['WINDOW_PERIODS']} REF periods against {bounds['TOTAL_MIN']} to "
          f"{bounds['TOTAL_MAX']} clocks from {rtl.name}")
    print(f"window_clocks = {clocks:.1f}")
    print(f"window_margin_pct = {margin_pct(clocks, bounds['TOTAL_MIN'], bounds['TOTAL_MAX']):.3f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except WindowError as problem:
        sys.exit(f"osc_window: {problem}")
