"""Command runner that reports wall time and CPU-minutes"""

import resource
import subprocess
import sys
import time


def main(command):
    if not command:
        sys.exit("usage: cpu_total.py COMMAND [ARGUMENT ...]")

    # run the command with its own output
    started = time.monotonic()
    status = subprocess.run(command).returncode
    wall = time.monotonic() - started

    # add up user and system time of every process that the command waited for
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime
    print(f"CI wall time: {wall:.0f} s ({wall / 60:.1f} minutes)")
    print(f"CI CPU time: {cpu / 60:.1f} CPU-minutes ({cpu:.1f} s: user {usage.ru_utime:.1f} s, system {usage.ru_stime:.1f} s)")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
