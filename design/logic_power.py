#!/usr/bin/env python3
"""Logic supply current from an OpenSTA power report"""

import re
import sys

SUPPLY_V = 1.2
CLOCK_HZ = 256e6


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


def clock_capacitance(report):
    """The clk net's pin and wire capacitance in farads, the larger of report_net's pair."""
    found = re.search(r"^Net clk\s*$(.*?)^\s*Total capacitance:\s*(\S+)", report, re.M | re.S)
    if not found:
        raise ValueError("no Total capacitance of the clk net in the power report")
    try:
        farads = max(float(value) for value in found.group(2).split("-")) * 1e-12
    except ValueError:
        raise ValueError(f"clk net capacitance is not a number: {found.group(2)!r}")
    if not 0 < farads < 1e-12:
        raise ValueError(f"clk net capacitance of {farads * 1e15:.1f} fF is not a net of this block")
    return farads


def clock_net_power(report, supply=SUPPLY_V):
    return clock_capacitance(report) * supply ** 2 * CLOCK_HZ


def current_ua(report, supply=SUPPLY_V):
    return (total_power(report) + clock_net_power(report, supply)) / supply * 1e6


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
    cells = total_power(report) / SUPPLY_V * 1e6
    clock = clock_net_power(report) / SUPPLY_V * 1e6
    print(f"reading {argv[1]}: cells {total_power(report):.4e} W at {SUPPLY_V} V")
    print(f"clk net {clock_capacitance(report) * 1e15:.1f} fF at {CLOCK_HZ / 1e6:.0f} MHz: {clock:.2f} uA")
    with open(argv[2], "w") as handle:
        handle.write(f"cells_ua = {cells:.2f}\n")
        handle.write(f"clock_net_ua = {clock:.2f}\n")
        handle.write(f"logic_current_ua = {current:.2f}\n")
    print(f"logic_current_ua = {current:.2f}")


if __name__ == "__main__":
    main(sys.argv)
