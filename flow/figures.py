#!/usr/bin/env python3
"""Figures of the flow bench from the logs of one run."""

import argparse
import re
import sys
from pathlib import Path

SUPPLY_V = 1.8
NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class FigureError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error.strerror}") from error


def single(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise FigureError(f"{len(found)} lines of {what}, expected one")
    return float(found[0])


def slacks(timing_log):
    text = read(timing_log)
    setup = single(rf"^setup_slack_ns = ({NUMBER})$", text, "setup slack")
    hold = single(rf"^hold_slack_ns = ({NUMBER})$", text, "hold slack")
    return setup, hold


def route_violations(route_log):
    # the router reports after every iteration, and the last count stands
    found = re.findall(r"DRT-0199\]\s+Number of violations = (\d+)\.$", read(route_log), re.MULTILINE)
    if not found:
        raise FigureError(f"no violation count in {route_log}")
    return int(found[-1])


def logic_current_ua(power_log):
    text = read(power_log)

    # every pin's activity must come from the gate-level run, none from
    # defaults. antenna diodes are left out of the netlist that Icarus runs.
    annotated = re.findall(r"^vcd\s+(\d+)$", text, re.MULTILINE)
    unannotated = re.findall(r"^unannotated\s+(\d+)$", text, re.MULTILINE)
    diodes = re.findall(r"^\s+\S+/DIODE$", text, re.MULTILINE)
    if (len(annotated) != 1 or len(unannotated) != 1 or int(annotated[0]) == 0
            or int(unannotated[0]) != len(diodes)):
        raise FigureError(f"the activity of {power_log} is not all from the VCD")

    rows = re.findall(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+[\d.]+%$",
                      text, re.MULTILINE)
    if len(rows) != 1:
        raise FigureError(f"{len(rows)} total rows in {power_log}, expected one")
    internal, switching, leakage, total = (float(value) for value in rows[0])
    if total <= 0 or abs(internal + switching + leakage - total) > 1e-3 * total:
        raise FigureError(f"total power {total} W does not add up in {power_log}")
    return total / SUPPLY_V * 1e6


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("timing_log")
    parser.add_argument("route_log")
    parser.add_argument("power_log")
    args = parser.parse_args(argv)
    try:
        setup, hold = slacks(args.timing_log)
        violations = route_violations(args.route_log)
        current = logic_current_ua(args.power_log)
    except FigureError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"route_violations = {violations}")
    print(f"logic_ua = {current:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
