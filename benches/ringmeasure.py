#!/usr/bin/env python3
"""Gain, offset and count size of the ring pair, from the table that benches/ring_pair.sp writes with wrdata."""

import argparse
import bisect
import math
import os
import sys

from loopmeasure import MeasureError, column, read_table

STATES = 10
TAPS = 5
LEVEL_TOLERANCE = 1e-3
BALANCED_LEVEL = 0.5e-3
SIGNAL_LEVEL = 5e-3
STATIC_SETTLE = 15e-9
STATIC_SPAN = 10e-9
WINDOW_SPREAD = 0.1
LEAST_WINDOWS = 2


def crossings(time, signal, threshold):
    """Interpolated times at which signal passes threshold, with +1 for a rise and -1 for a fall."""
    found = []
    for index in range(1, len(signal)):
        before, after = signal[index - 1], signal[index]
        if (before < threshold) != (after < threshold):
            share = (threshold - before) / (after - before)
            found.append((time[index - 1] + share * (time[index] - time[index - 1]), 1 if after > before else -1))
    return found


def ring_events(time, taps, threshold, name):
    """Times of the ring's state changes, checked to come from the taps in ring order."""
    events = sorted((instant, tap) for tap, signal in enumerate(taps)
                    for instant, _ in crossings(time, signal, threshold))
    if len(events) < 2 * STATES:
        raise MeasureError(f"ring {name} changes state only {len(events)} times")
    for (_, before), (instant, after) in zip(events, events[1:]):
        if after != (before + 1) % TAPS:
            raise MeasureError(f"ring {name}: tap {after} follows tap {before} at {instant:.4g} s")
    return [instant for instant, _ in events]


def phase_at(events, instant):
    """Ring phase in states at instant, carried on from the last whole period before it.

    Each of the ten kinds of state change gives its own estimate from its last period, which is exact
    at a steady rate whatever the share of the period that each state takes; the estimates are averaged.
    Nothing after instant is used, because a swap at instant starts to move the rate.
    """
    last = bisect.bisect_right(events, instant) - 1
    if last - 2 * STATES + 1 < 0 or instant > events[-1]:
        raise MeasureError(f"{instant:.4g} s lies outside the ring's run")
    total = 0.0
    for index in range(last - STATES + 1, last + 1):
        period = events[index] - events[index - STATES]
        total += index + STATES * (instant - events[index]) / period
    return total / STATES


def state_ratio(events, start, stop):
    """Longest over shortest of the ten mean state durations between start and stop."""
    inside = [instant for instant in events if start <= instant <= stop]
    if len(inside) < 2 * STATES + 1:
        raise MeasureError(f"fewer than two periods between {start:.4g} and {stop:.4g} s")
    totals, counts = [0.0] * STATES, [0] * STATES
    for index, (before, after) in enumerate(zip(inside, inside[1:])):
        totals[index % STATES] += after - before
        counts[index % STATES] += 1
    means = [total / count for total, count in zip(totals, counts)]
    return max(means) / min(means)


def mean_of(time, signal, start, stop):
    values = [value for instant, value in zip(time, signal) if start <= instant <= stop]
    if not values:
        raise MeasureError(f"no samples between {start:.4g} and {stop:.4g} s")
    return sum(values) / len(values)


def steady(time, signal, start, stop):
    values = [value for instant, value in zip(time, signal) if start <= instant <= stop]
    return bool(values) and max(values) - min(values) <= LEVEL_TOLERANCE


def static_segments(time, control, reference, swap_times, release, least):
    """Spans after reset with no swap edge and both inputs still, as (start, stop)."""
    segments = []
    start = None
    for index, instant in enumerate(time):
        if instant < release:
            continue
        if start is None:
            start, first = instant, index
            continue
        moved = abs(control[index] - control[first]) > LEVEL_TOLERANCE \
            or abs(reference[index] - reference[first]) > LEVEL_TOLERANCE
        swapped = bisect.bisect_right(swap_times, instant) > bisect.bisect_right(swap_times, start)
        if moved or swapped:
            segments.append((start, time[index - 1]))
            start, first = instant, index
    if start is not None:
        segments.append((start, time[-1]))
    return [(begin, end) for begin, end in segments if end - begin >= least]


def slope(points):
    count = len(points)
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    spread = sum((x - mean_x) ** 2 for x, _ in points)
    return sum((x - mean_x) * (y - mean_y) for x, y in points) / spread


def balance(windows):
    """Drops the earliest windows of the larger side until both swap states count alike."""
    windows = list(windows)
    while True:
        plus = [window for window in windows if window["c"] > 0]
        minus = [window for window in windows if window["c"] < 0]
        if len(plus) == len(minus):
            return windows
        larger = plus if len(plus) > len(minus) else minus
        windows.remove(larger[0])


def measure(table):
    time = column(table, "time")
    reset = column(table, "v(rst_n)")
    swap = column(table, "v(swap)")
    control = column(table, "v(ctl)")
    reference = column(table, "v(ref)")
    high = max(reset)
    if high <= 0.5:
        raise MeasureError("rst_n never rises")
    threshold = high / 2
    releases = [instant for instant, sense in crossings(time, reset, threshold) if sense > 0]
    if not releases:
        raise MeasureError("reset is never released")
    release = releases[0]
    events = {name: ring_events(time, [column(table, f"v(t{name}{tap})") for tap in range(TAPS)], threshold, name)
              for name in "ab"}

    def frequency(name, start, stop):
        return (phase_at(events[name], stop) - phase_at(events[name], start)) / (STATES * (stop - start))

    def swap_high(instant):
        return swap[min(bisect.bisect_left(time, instant), len(time) - 1)] > threshold

    swap_times = [instant for instant, _ in crossings(time, swap, threshold)]
    spans = list(zip(swap_times, swap_times[1:]))
    if len(spans) < 2:
        raise MeasureError("swap never toggles")
    lengths = sorted(stop - start for start, stop in spans)
    typical = lengths[len(lengths) // 2]

    # swapping off: each ring's frequency against its own control, and the pair's difference
    # against the difference of its controls, which is the gain that the count sees
    points = {"a": [], "b": []}
    differences = []
    balanced = []
    # a still span must outlast a window, so that no swapped window counts as one
    least = max(STATIC_SETTLE + STATIC_SPAN, (1 + 2 * WINDOW_SPREAD) * typical)
    # a slow ring needs two whole periods behind the first instant that it is read at
    earliest = max(events[name][2 * STATES] for name in "ab")
    for begin, end in static_segments(time, control, reference, swap_times, release, least):
        start = max(begin + STATIC_SETTLE, earliest)
        if end - start < STATIC_SPAN:
            continue
        vout = mean_of(time, control, start, end)
        vref = mean_of(time, reference, start, end)
        inputs = (vref, vout) if swap_high(0.5 * (start + end)) else (vout, vref)
        rates = {name: frequency(name, start, end) for name in "ab"}
        for name, level in zip("ab", inputs):
            points[name].append((level, rates[name]))
        differences.append((inputs[0] - inputs[1], rates["a"] - rates["b"]))
        if abs(vout - vref) < BALANCED_LEVEL:
            balanced.append((end - start, rates, start, end))
    gains = {}
    for name in "ab":
        levels = [level for level, _ in points[name]]
        if len(points[name]) < 2 or max(levels) - min(levels) < 2 * SIGNAL_LEVEL:
            raise MeasureError(f"ring {name} is never held still at two control levels")
        gains[name] = slope(points[name])
    gain = slope(differences)
    if gain <= 0:
        raise MeasureError(f"the pair's gain is {gain:.4g} Hz/V")
    if not balanced:
        raise MeasureError("vout never rests at vref with swapping off")
    _, rates, still_start, still_end = max(balanced, key=lambda item: item[0])
    states = max(state_ratio(events[name], still_start, still_end) for name in "ab")

    # swapping on: demodulated phase difference per window
    windows = []
    for start, stop in spans:
        if abs(stop - start - typical) > WINDOW_SPREAD * typical:
            windows.append(None)
            continue
        if not (steady(time, control, start, stop) and steady(time, reference, start, stop)):
            windows.append(None)
            continue
        advance = {name: phase_at(events[name], stop) - phase_at(events[name], start) for name in "ab"}
        sign = -1 if swap_high(0.5 * (start + stop)) else 1
        windows.append({
            "start": start, "stop": stop, "c": sign,
            "signal": mean_of(time, control, start, stop) - mean_of(time, reference, start, stop),
            "d": sign * (advance["a"] - advance["b"]),
        })
    # a window counts once the window before it ran at the same inputs
    settled = [window for before, window in zip(windows, windows[1:])
               if before and window and abs(window["signal"] - before["signal"]) <= LEVEL_TOLERANCE]
    groups = {}
    for side, chosen in (("lo", [w for w in settled if w["signal"] < -SIGNAL_LEVEL]),
                         ("hi", [w for w in settled if w["signal"] > SIGNAL_LEVEL])):
        chosen = balance(chosen)
        if len(chosen) < 2 * LEAST_WINDOWS:
            raise MeasureError(f"only {len(chosen)} settled windows with vout {side}, {2 * LEAST_WINDOWS} needed")
        groups[side] = chosen
    d_lo = sum(w["d"] for w in groups["lo"]) / len(groups["lo"])
    d_hi = sum(w["d"] for w in groups["hi"]) / len(groups["hi"])
    v_lo = sum(w["signal"] for w in groups["lo"]) / len(groups["lo"])
    v_hi = sum(w["signal"] for w in groups["hi"]) / len(groups["hi"])
    if d_hi <= d_lo:
        raise MeasureError(f"the demodulated difference falls as vout rises ({d_lo:.4g} to {d_hi:.4g} states)")
    used = groups["lo"] + groups["hi"]
    window = sum(w["stop"] - w["start"] for w in used) / len(used)
    count = (v_hi - v_lo) / (d_hi - d_lo)
    unswapped = STATES * window * gain * (v_hi - v_lo)
    at_zero = d_lo - v_lo / count

    offset = rates["a"] - rates["b"]
    return {
        "count_mv": count * 1e3,
        "k_mhz_per_v": gain / 1e6,
        "k_a_mhz_per_v": gains["a"] / 1e6,
        "k_b_mhz_per_v": gains["b"] / 1e6,
        "f_ref_mhz": 0.5 * (rates["a"] + rates["b"]) / 1e6,
        "offset_mv": offset / gain * 1e3,
        "offset_counts": STATES * window * offset,
        "offset_swapped_mv": at_zero * count * 1e3,
        "tau_ns": 0.5 * window * (1 - (d_hi - d_lo) / unswapped) * 1e9,
        "state_ratio": states,
        "d_lo": d_lo,
        "d_hi": d_hi,
        "window_ns": window * 1e9,
        "windows_used": len(used),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", help="wrdata table (default: $SIGNOFF_DIR/ring.txt)")
    args = parser.parse_args(argv)
    path = args.table
    if path is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("ringmeasure: no --table and no SIGNOFF_DIR", file=sys.stderr)
            return 2
        path = os.path.join(folder, "ring.txt")
    try:
        figures = measure(read_table(path))
    except MeasureError as error:
        print(f"ringmeasure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
