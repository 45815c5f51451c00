#!/usr/bin/env python3
"""Replays the ring counts that tb_law logged through the loop study's copy of
the law and compares the code after every clk edge."""

import argparse
import dataclasses
import re
import sys
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "sizing"))
import loop_study  # noqa: E402

# paths and events that the logged sequence must exercise
REQUIRED = ("law", "near", "start", "hold", "length", "cap", "floor", "ceiling")


def replay(rows, gains=None):
    controller = loop_study.Controller(gains or loop_study.Gains())
    seen = Counter()
    mismatches = []
    for index, (count_a, count_b, code) in enumerate(rows):
        before = controller.code
        controller.edge(count_a, count_b)
        seen[controller.path] += 1
        if abs(controller.target - before) > controller.gains.step_max:
            seen["cap"] += 1
        if controller.target < 0 and controller.code == 0:
            seen["floor"] += 1
        if controller.target > loop_study.CODE_MAX and controller.code == loop_study.CODE_MAX:
            seen["ceiling"] += 1
        if controller.code != code:
            mismatches.append((index, code, controller.code))
    return mismatches, seen


def read_rows(path):
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 3:
            raise ValueError(f"{path}:{number}: expected three integers, got {line!r}")
        rows.append(tuple(int(field) for field in fields))
    if not rows:
        raise ValueError(f"{path}: no rows")
    return rows


def parameter_mismatches(source):
    """Parameters of ldo_ctrl whose default differs from the loop study's gains."""
    found = dict(re.findall(r"parameter\s+int\s+(\w+)\s*=\s*(-?\d+)", source))
    problems = []
    for item in dataclasses.fields(loop_study.Gains):
        value = found.get(item.name.upper())
        expected = getattr(loop_study.Gains(), item.name)
        if value is None:
            problems.append(f"{item.name.upper()} is not a parameter of ldo_ctrl")
        elif int(value) != expected:
            problems.append(f"{item.name.upper()} = {value} in the RTL, {expected} in the loop study")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("log")
    args = parser.parse_args(argv)
    try:
        rows = read_rows(args.log)
    except (OSError, ValueError) as error:
        print(f"FAIL law match: {error}")
        return 1
    problems = parameter_mismatches((ROOT / "rtl" / "ldo_ctrl.sv").read_text())
    for problem in problems:
        print(f"FAIL law match: {problem}")
    mismatches, seen = replay(rows)
    for index, rtl, model in mismatches[:5]:
        print(f"FAIL law match: edge {index} code {rtl} in the RTL, {model} in the loop study")
    missing = [name for name in REQUIRED if not seen[name]]
    if missing:
        print("FAIL law match: the sequence never reached " + ", ".join(missing))
    if mismatches or missing or problems:
        return 1
    print(f"PASS law match: {len(rows)} edges agree with sizing/loop_study.py ("
          + ", ".join(f"{name} {seen[name]}" for name in REQUIRED) + ")")
    return 0


if __name__ == "__main__":
    sys.exit(main())
