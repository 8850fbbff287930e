#!/usr/bin/env python3
"""Logic supply current from an OpenSTA power report"""

import sys

SUPPLY_V = 1.2


def total_power(report):
    """Return the Total row's power in watts from report_power text."""
    for line in report.splitlines():
        fields = line.split()
        if fields and fields[0] == "Total":
            if len(fields) < 5:
                raise ValueError(f"Total row is short: {line.strip()!r}")
            try:
                watts = float(fields[4])
            except ValueError:
                raise ValueError(f"Total row has no power figure: {line.strip()!r}")
            if watts < 0 or watts != watts:
                raise ValueError(f"Total power is not a positive number: {fields[4]}")
            return watts
    raise ValueError("no Total row in the power report")


def current_ua(report, supply=SUPPLY_V):
    return total_power(report) / supply * 1e6


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: logic_power.py REPORT OUTPUT")
    try:
        with open(argv[1]) as handle:
            report = handle.read()
    except OSError as problem:
        sys.exit(f"cannot read the power report: {problem}")
    try:
        current = current_ua(report)
    except ValueError as problem:
        sys.exit(f"{argv[1]}: {problem}")
    print(f"reading {argv[1]}: total {total_power(report):.4e} W at {SUPPLY_V} V")
    with open(argv[2], "w") as handle:
        handle.write(f"logic_current_ua = {current:.2f}\n")
    print(f"logic_current_ua = {current:.2f}")


if __name__ == "__main__":
    main(sys.argv)
