"""CI's wall and CPU report"""

import subprocess
import sys
from pathlib import Path

TOOL = Path(__file__).resolve().parent.parent / "tools" / "cpu_total.py"
BURN = "import time\nend = time.process_time() + 0.6\nwhile time.process_time() < end: pass\n"


def report(*command):
    done = subprocess.run([sys.executable, str(TOOL), *command], capture_output=True, text=True)
    lines = {line.split(":")[0]: line for line in done.stdout.split("\n") if line.startswith("CI ")}
    return done.returncode, lines


def test_counts_the_cpu_of_grandchildren():
    status, lines = report("sh", "-c", f"{sys.executable} -c '{BURN}'; {sys.executable} -c '{BURN}'")
    assert status == 0
    seconds = float(lines["CI CPU time"].split("(")[1].split(" s")[0])
    assert 1.1 < seconds < 3.0


def test_passes_the_exit_status_on():
    assert report("sh", "-c", "exit 3")[0] == 3
    assert report("false")[0] == 1


def test_no_command_fails():
    done = subprocess.run([sys.executable, str(TOOL)], capture_output=True, text=True)
    assert done.returncode != 0 and "usage" in done.stderr
