#!/usr/bin/env python3
"""Figures of the loop benches, from the table that the deck writes with wrdata.

Usage: loopmeasure.py regulation|load_step|load_ramp [--table FILE] [--windows 50] [--still N]
The table defaults to $SIGNOFF_DIR/wave.txt.
"""

import argparse
import math
import os
import sys

VOUT_BAND = 0.030
SETTLE_SHARE = 0.01


class MeasureError(Exception):
    pass


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not lines:
        raise MeasureError(f"{path} is empty")
    names = [name.lower() for name in lines[0].split()]
    if not names or names[0] != "time":
        raise MeasureError(f"{path}: the first column must be time, found {names[:1]}")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: a value is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    if len(columns["time"]) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    return columns


def column(table, name):
    try:
        return table[name.lower()]
    except KeyError as error:
        raise MeasureError(f"the table has no column {name}") from error


def rising_edges(time, signal, threshold):
    """Times at which signal rises through threshold, interpolated."""
    edges = []
    for index in range(1, len(signal)):
        before, after = signal[index - 1], signal[index]
        if before < threshold <= after:
            share = (threshold - before) / (after - before)
            edges.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return edges


def bracket(time, instant):
    if instant < time[0] or instant > time[-1]:
        raise MeasureError(f"{instant:.4g} s lies outside the run")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= instant:
            low = middle
        else:
            high = middle
    return low, high


def value_at(time, signal, instant):
    low, high = bracket(time, instant)
    span = time[high] - time[low]
    share = 0.0 if span == 0 else (instant - time[low]) / span
    return signal[low] + share * (signal[high] - signal[low])


def mean_between(time, signal, start, stop):
    """Time average of a piecewise-linear signal over [start, stop]."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("averaging span lies outside the run")
    total = 0.0
    points = [(start, value_at(time, signal, start))]
    points += [(t, v) for t, v in zip(time, signal) if start < t < stop]
    points.append((stop, value_at(time, signal, stop)))
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        total += 0.5 * (v0 + v1) * (t1 - t0)
    return total / (stop - start)


def codes_from_bits(table, bits, high):
    names = [f"v(code{bit})" for bit in range(bits)]
    columns = [column(table, name) for name in names]
    codes = []
    for row in zip(*columns):
        codes.append(sum(1 << bit for bit, value in enumerate(row) if value > high / 2))
    return codes


def window_codes(table, windows, high):
    """The code of each window, read at the last row before mid-window, because a
    code is a word whose bits change a few ps apart."""
    time = column(table, "time")
    codes = codes_from_bits(table, 11, high)
    return [codes[bracket(time, 0.5 * (a + b))[0]] for a, b in windows]


def changes_of(codes):
    return sum(1 for a, b in zip(codes, codes[1:]) if a != b)


def windows_at_end(table, count):
    """The last count clock windows, as (start, stop) pairs of rising edges."""
    time = column(table, "time")
    clock = column(table, "v(clk)")
    high = max(clock)
    if high <= 0:
        raise MeasureError("the clock never rises")
    edges = rising_edges(time, clock, high / 2)
    if len(edges) < count + 1:
        raise MeasureError(f"only {len(edges)} clock edges, {count + 1} needed")
    edges = edges[-(count + 1):]
    return list(zip(edges, edges[1:])), high


def regulation(table, count):
    time = column(table, "time")
    vout = column(table, "v(vout)")
    vref_values = column(table, "v(vref)")
    windows, high = windows_at_end(table, count)
    start, stop = windows[0][0], windows[-1][1]
    vref = mean_between(time, vref_values, start, stop)

    steady = [v for t, v in zip(time, vout) if start <= t <= stop]
    error = max(abs(v - vref) for v in steady)
    ripple = max(steady) - min(steady)

    sampled = window_codes(table, windows, high)
    changes = changes_of(sampled)

    release = rising_edges(time, column(table, "v(rst_n)"), high / 2)
    if not release:
        raise MeasureError("reset is never released")
    release = release[0]
    last_outside = release
    for t, v in zip(time, vout):
        if t >= release and abs(v - vref) > VOUT_BAND:
            last_outside = t
    overshoot = max(0.0, max(v for t, v in zip(time, vout) if t >= release) - vref)

    supply = mean_between(time, column(table, "i(vsupply)"), start, stop)
    load = mean_between(time, column(table, "i(vsense)"), start, stop)

    return {
        "vout_error_mv": error * 1e3,
        "ripple_mv": ripple * 1e3,
        "code_changes": changes,
        "startup_us": (last_outside - release) * 1e6,
        "startup_overshoot_mv": overshoot * 1e3,
        "iq_ua": (-supply - load) * 1e6,
        "code_final": sampled[-1],
    }


def step_instant(time, current):
    """Start of the 1 ns load edge, up or down: the steepest pass through the middle
    of the current's range, less half the edge. A step down is preceded by a slow
    ramp up, whose pass through the middle is far less steep."""
    low, high = min(current), max(current)
    if high - low < 1e-6:
        raise MeasureError("the load step never happens")
    middle = 0.5 * (low + high)
    steepest, instant = 0.0, None
    for index in range(1, len(current)):
        before, after = current[index - 1], current[index]
        if (before < middle <= after) or (before > middle >= after):
            slope = abs(after - before) / (time[index] - time[index - 1])
            if slope > steepest:
                share = (middle - before) / (after - before)
                steepest = slope
                instant = time[index - 1] + share * (time[index] - time[index - 1])
    if instant is None:
        raise MeasureError("the load step never happens")
    return instant - 0.5e-9


def load_step(table, count, still=0):
    time = column(table, "time")
    vout = column(table, "v(vout)")
    vref = mean_between(time, column(table, "v(vref)"), time[0], time[-1])
    step_time = step_instant(time, column(table, "i(vstep)"))
    windows, high = windows_at_end(table, max(count, still))
    final_start = windows[-count][0]
    if windows[0][0] <= step_time:
        raise MeasureError("the final windows start before the step")
    final = mean_between(time, vout, final_start, time[-1])
    after = [(t, v) for t, v in zip(time, vout) if t >= step_time]
    last_outside = step_time
    for t, v in after:
        if abs(v - final) > SETTLE_SHARE * final:
            last_outside = t
    figures = {
        "droop_mv": (vref - min(v for _, v in after)) * 1e3,
        "overshoot_mv": (max(v for _, v in after) - vref) * 1e3,
        "settle_us": (last_outside - step_time) * 1e6,
        "vout_final_v": final,
    }
    if still:
        figures["code_changes"] = changes_of(window_codes(table, windows[-still:], high))
    return figures


def load_ramp(table):
    """Figures over the ramp, from its first rise above 1 % of its height to the end."""
    time = column(table, "time")
    vout = column(table, "v(vout)")
    ramp = column(table, "i(vramp)")
    height = max(ramp) - ramp[0]
    if height <= 0:
        raise MeasureError("the load ramp never rises")
    begin = next(t for t, i in zip(time, ramp) if i - ramp[0] > 0.01 * height)
    clock = column(table, "v(clk)")
    high = max(clock)
    edges = [t for t in rising_edges(time, clock, high / 2) if t >= begin]
    if len(edges) < 3:
        raise MeasureError("fewer than two clock windows during the ramp")
    windows = list(zip(edges, edges[1:]))
    codes = window_codes(table, windows, high)
    vref = mean_between(time, column(table, "v(vref)"), begin, time[-1])
    during = [v for t, v in zip(time, vout) if t >= begin]
    return {
        "largest_step_lsb": max(abs(b - a) for a, b in zip(codes, codes[1:])),
        "ramp_steps": changes_of(codes),
        "ripple_mv": (max(during) - min(during)) * 1e3,
        "vout_error_mv": max(abs(v - vref) for v in during) * 1e3,
    }


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["regulation", "load_step", "load_ramp"])
    parser.add_argument("--table")
    parser.add_argument("--windows", type=int, default=50)
    parser.add_argument("--still", type=int, default=0,
                        help="load_step: also count code changes over this many last windows")
    args = parser.parse_args(argv)
    path = args.table
    if path is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("loopmeasure: no --table and no SIGNOFF_DIR", file=sys.stderr)
            return 2
        path = os.path.join(folder, "wave.txt")
    try:
        table = read_table(path)
        if args.bench == "regulation":
            figures = regulation(table, args.windows)
        elif args.bench == "load_step":
            figures = load_step(table, args.windows, args.still)
        else:
            figures = load_ramp(table)
    except MeasureError as error:
        print(f"loopmeasure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
