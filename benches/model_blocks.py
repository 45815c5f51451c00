#!/usr/bin/env python3
"""Parameter file of the loop model, from block simulations at the corner that signoff sets.

Usage: model_blocks.py --out FILE
"""

import argparse
import bisect
import os
import re
import subprocess
import sys
from pathlib import Path

from loopmeasure import MeasureError, column, read_table
from ringmeasure import STATES, TAPS, phase_at, ring_events

ROOT = Path(__file__).resolve().parents[1]

# ring staircase
RELEASE = 5e-9
EDGE = 0.1e-9
SETTLE = 6e-9
LEVEL_TIME = 20e-9
SLOW_BELOW = 1.0
# a starved bias settles slowly as its current falls, so the low levels wait longer
SLOW_SETTLE = 16e-9
SLOW_LEVEL_TIME = 50e-9
GRID = [0.6, 0.7, 0.8, 0.85, 0.9, 0.95, 1.0, 1.05, 1.1, 1.3, 1.4, 1.5, 1.6, 1.7, 1.8, 1.9]
TOP_GAP = 0.05

# swapping at vout below vref
SWAP_STEP = 0.04
SWAP_WINDOWS = 8
SKIPPED_WINDOWS = 2
TAIL = 2e-9

# array deck
ON_EDGE = 5e-9
OFF_EDGE = 25e-9
SETTLED_SPAN = 2e-9
RAMP_START = 29e-9
RAMP_STOP = 48e-9

# solver noise at vout = vin, far below the 1.28 uA of the weakest unit
CURRENT_FLOOR = 1e-9
CONTROL_TOLERANCE = 2e-3
TIMEOUT_S = 900


class SimulationError(Exception):
    pass


def read_columns(path, names):
    """Named columns of a wrdata table whose first column is any scale."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise MeasureError(f"{path} holds fewer than two rows")
    header = [name.lower() for name in lines[0].split()]
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise MeasureError(f"{path} has no column {', '.join(missing)}")
    columns = {name: [] for name in header}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
        for name, value in zip(header, values):
            columns[name].append(value)
    return [columns[header[0]]] + [columns[name.lower()] for name in names]


# ring pair

def ring_levels(vin, vref):
    levels = {round(level, 4) for level in GRID if level < vin - TOP_GAP}
    levels |= {round(vref - SWAP_STEP, 4), round(vref, 4), round(vref + SWAP_STEP, 4), round(vin, 4)}
    return sorted(levels)


def ring_schedule(levels, window):
    """Spans (start, stop, level, swap high) of the staircase, swap low first, then the
    window edges of the swapping run at vref - 40 mV and the end of the run."""
    spans = []
    time = RELEASE
    for high in (False, True):
        for level in levels:
            length = SLOW_LEVEL_TIME if level < SLOW_BELOW else LEVEL_TIME
            spans.append((time, time + length, level, high))
            time += length
    edges = [time + index * window for index in range(SWAP_WINDOWS + 1)]
    return spans, edges, edges[-1] + TAIL


def stimulus(spans, edges, stop, vdd, level_below):
    """PWL sources for the control input and swap, and the run's stop time."""
    control = [(0.0, spans[0][2])]
    swap = [(0.0, 0.0)]
    for (_, stop_time, level, high), (_, _, next_level, next_high) in zip(spans, spans[1:]):
        control += [(stop_time, level), (stop_time + EDGE, next_level)]
        swap += [(stop_time, vdd if high else 0.0), (stop_time + EDGE, vdd if next_high else 0.0)]
    last_level, last_high = spans[-1][2], spans[-1][3]
    control += [(edges[0], last_level), (edges[0] + EDGE, level_below), (stop, level_below)]
    state = vdd if last_high else 0.0
    for index, edge in enumerate(edges[:-1]):
        after = 0.0 if index % 2 == 0 else vdd
        swap += [(edge, state), (edge + EDGE, after)]
        state = after
    swap.append((stop, state))

    def pwl(points):
        return " ".join(f"{time:.6g} {value:.6g}" for time, value in points)

    return (f"vctl ctl_src 0 pwl({pwl(control)})\n"
            f"vswap swap 0 pwl({pwl(swap)})\n"
            f".param stop_time = {stop:.6g}\n")


def span_frequency(events, start, stop):
    """Rate of a ring between start and stop from its state changes, in Hz.

    Whole periods are used where the span holds one, since they are exact at a steady rate however
    unequal the states are. A slower ring is timed over an even number of state changes, which
    pairs every rising node with a falling one. With fewer than three changes in the span the ring
    counts as stopped, which means below about 9 MHz on a slow level and 21 MHz on the others.
    """
    inside = events[bisect.bisect_left(events, start):bisect.bisect_right(events, stop)]
    steps = len(inside) - 1
    if steps >= STATES:
        steps -= steps % STATES
    elif steps >= 2:
        steps -= steps % 2
    else:
        return 0.0
    return steps / (STATES * (inside[steps] - inside[0]))


def check_inputs(time, control, swap, spans, edges, vdd):
    for start, stop, level, high in spans:
        middle = bisect.bisect_left(time, 0.5 * (start + stop))
        if abs(control[middle] - level) > CONTROL_TOLERANCE or (swap[middle] > vdd / 2) != high:
            raise MeasureError(f"the run does not follow its schedule at {time[middle]:.4g} s")
    for index, (start, stop) in enumerate(zip(edges, edges[1:])):
        middle = bisect.bisect_left(time, 0.5 * (start + stop))
        if (swap[middle] > vdd / 2) != (index % 2 == 1):
            raise MeasureError(f"swap is not toggling at {time[middle]:.4g} s")


def demodulated_count(events, edges, skipped):
    """Mean demodulated change of the phase difference per window, in states, with swap low in the
    first window, over an even number of windows after the skipped ones."""
    values = []
    for index in range(skipped, len(edges) - 1):
        sign = 1 if index % 2 == 0 else -1
        advance = {ring: phase_at(events[ring], edges[index + 1]) - phase_at(events[ring], edges[index])
                   for ring in "ab"}
        values.append(sign * (advance["a"] - advance["b"]))
    if not values or len(values) % 2:
        raise MeasureError(f"{len(values)} swapped windows, an even number is needed")
    return sum(values) / len(values)


def bias_time_constant(swapped, held, window):
    """First-order time constant that turns the held count into the swapped one: after each
    swap both rings lose their change of rate times tau, so swapped = held (1 - 2 tau / T)."""
    if held == 0 or swapped / held <= 0:
        raise MeasureError(f"swapped count {swapped:.4g} against {held:.4g} held")
    tau = 0.5 * window * (1 - swapped / held)
    if not 0 < tau < 0.5 * window:
        raise MeasureError(f"bias time constant {tau:.4g} s lies outside the window")
    return tau


def ring_tables(path, spans, edges, vdd, window):
    table = read_table(path)
    time = column(table, "time")
    check_inputs(time, column(table, "v(ctl)"), column(table, "v(swap)"), spans, edges, vdd)
    if time[-1] < edges[-1]:
        raise MeasureError(f"the ring run ends at {time[-1]:.4g} s, before {edges[-1]:.4g} s")
    events = {ring: ring_events(time, [column(table, f"v(t{ring}{tap})") for tap in range(TAPS)], vdd / 2, ring)
              for ring in "ab"}

    rates = {}
    for start, stop, level, high in spans:
        settle = SLOW_SETTLE if level < SLOW_BELOW else SETTLE
        rates[(level, high)] = tuple(span_frequency(events[ring], start + settle, stop) for ring in "ab")
    levels = sorted({level for _, _, level, _ in spans})
    tables = {
        "ring_control_v": levels,
        "ring_a_out_hz": [rates[(level, False)][0] for level in levels],
        "ring_b_ref_hz": [rates[(level, False)][1] for level in levels],
        "ring_b_out_hz": [rates[(level, True)][1] for level in levels],
        "ring_a_ref_hz": [rates[(level, True)][0] for level in levels],
    }
    return tables, events, rates


def held_count(rates, level, window):
    """Demodulated count per window with swap held, from the rates at one level: the offset
    enters the two swap states with opposite signs and cancels in their mean."""
    a_out, b_ref = rates[(level, False)]
    a_ref, b_out = rates[(level, True)]
    return STATES * window * 0.5 * ((a_out - b_ref) + (b_out - a_ref))


# pass array and output capacitor

def array_table(path, vin):
    sweep, vout, current = read_columns(path, ["v(out_full)", "i(vsweep)"])
    if abs(vout[-1] - vin) > 1e-3 or vout[0] > 1e-3:
        raise MeasureError(f"the sweep spans {vout[0]:.4g} to {vout[-1]:.4g} V, not 0 to {vin:.4g} V")
    if any(b <= a for a, b in zip(vout, vout[1:])):
        raise MeasureError("the sweep of vout is not ascending")
    if current[0] <= 0:
        raise MeasureError(f"the array delivers {current[0]:.4g} A at {vout[0]:.4g} V")
    reverse = [(v, i) for v, i in zip(vout, current) if i < -CURRENT_FLOOR]
    if reverse:
        raise MeasureError(f"the array current reverses, {reverse[0][1]:.4g} A at {reverse[0][0]:.4g} V")
    return vout, [max(i, 0.0) for i in current]


def integral(time, values, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"{start:.4g} to {stop:.4g} s lies outside the run")
    total = 0.0
    for index in range(1, len(time)):
        left, right = max(time[index - 1], start), min(time[index], stop)
        if right <= left:
            continue
        span = time[index] - time[index - 1]
        at = lambda instant: values[index - 1] + (values[index] - values[index - 1]) * (instant - time[index - 1]) / span
        total += 0.5 * (at(left) + at(right)) * (right - left)
    return total


def value_at(time, values, instant):
    index = bisect.bisect_left(time, instant)
    if index == 0 or index >= len(time):
        raise MeasureError(f"{instant:.4g} s lies outside the run")
    share = (instant - time[index - 1]) / (time[index] - time[index - 1])
    return values[index - 1] + share * (values[index] - values[index - 1])


def rising_crossing(time, values, level, after):
    for index in range(1, len(time)):
        if time[index] > after and values[index - 1] < level <= values[index]:
            share = (level - values[index - 1]) / (values[index] - values[index - 1])
            return time[index - 1] + share * (time[index] - time[index - 1])
    raise MeasureError(f"never rises through {level:.4g} after {after:.4g} s")


def switching_delay(time, gate, current, vdd, on_edge, off_edge):
    """Delay of the ideal current step that delivers the same charge as the array turning on,
    from the gate lines' mid-swing; the gate feed-through counts against it."""
    start = rising_crossing(time, gate, vdd / 2, on_edge - 1e-9)
    before = integral(time, current, start - SETTLED_SPAN, start) / SETTLED_SPAN
    after = integral(time, current, off_edge - SETTLED_SPAN, off_edge) / SETTLED_SPAN
    change = after - before
    if change <= 0:
        raise MeasureError(f"the array current moves by {change:.4g} A as it turns on")
    delay = (after * (off_edge - start) - integral(time, current, start, off_edge)) / change
    if not 0 < delay < off_edge - start - SETTLED_SPAN:
        raise MeasureError(f"switching delay {delay:.4g} s lies outside the on time")
    return delay


def ramp_capacitance(time, voltage, current, start, stop):
    """Capacitance from the charge that the source delivers over a voltage ramp; the source
    current flows out of the capacitor, so it is negated."""
    swing = value_at(time, voltage, stop) - value_at(time, voltage, start)
    if abs(swing) < 1e-3:
        raise MeasureError(f"the ramp moves by {swing:.4g} V")
    capacitance = -integral(time, current, start, stop) / swing
    if capacitance <= 0:
        raise MeasureError(f"capacitance {capacitance:.4g} F")
    return capacitance


def switching_figures(path, vdd):
    time, gate, current, ramp, source = read_columns(path, ["v(gn_step)", "i(vhold)", "v(ramp)", "i(vramp)"])
    delay = switching_delay(time, gate, current, vdd, ON_EDGE, OFF_EDGE)
    capacitance = ramp_capacitance(time, ramp, source, RAMP_START, RAMP_STOP)
    return delay, capacitance


# runs

def clock_period(path):
    """The loop benches' clk period, from the pulse of vclock in their stimulus."""
    text = Path(path).read_text()
    found = re.findall(r"^vclock\s+\S+\s+\S+\s+pulse\(([^)]*)\)", text, re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise MeasureError(f"{path} holds {len(found)} vclock pulse sources")
    fields = found[0].split()
    if len(fields) < 7:
        raise MeasureError(f"{path}: vclock's pulse has no period")
    return spice_number(fields[6])


def spice_number(text):
    scales = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise MeasureError(f"{text!r} is not a number")
    return float(match.group(1)) * scales.get(match.group(2), 1.0)


def run_ngspice(folder, deck, timeout=TIMEOUT_S):
    """Runs a deck in its folder; any error, abort or non-zero exit fails the bench."""
    log = folder / (Path(deck).stem + ".log")
    try:
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", Path(deck).name], cwd=folder, stdout=handle,
                                    stderr=subprocess.STDOUT, timeout=timeout)
    except FileNotFoundError as error:
        raise SimulationError(f"ngspice not found: {error}") from error
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{deck} ran past {timeout} s") from error
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if re.search(r"\berror\b|aborted|timestep too small", line, re.IGNORECASE)]
    if result.returncode != 0 or bad:
        raise SimulationError(f"{folder / Path(deck).name} failed (exit {result.returncode}): "
                              + "; ".join(bad[:3]))


def prepare(folder, header, netlist):
    folder.mkdir(parents=True, exist_ok=True)
    for name, target in (("header.spice", header), ("cells.spice", netlist)):
        link = folder / name
        if link.is_symlink() or link.exists():
            link.unlink()
        link.symlink_to(Path(target).resolve())


def format_values(values):
    return " ".join(f"{value:.6g}" for value in values)


def measure_blocks(out, corner, vin, vref, header, netlist):
    window = clock_period(ROOT / "benches" / "loop_stimulus.spice")

    rings = out / "rings"
    prepare(rings, header, netlist)
    levels = ring_levels(vin, vref)
    spans, edges, stop = ring_schedule(levels, window)
    below = round(vref - SWAP_STEP, 4)
    (rings / "stimulus.spice").write_text(stimulus(spans, edges, stop, vin, below))
    (rings / "rings.sp").write_text((ROOT / "benches" / "model_rings.sp").read_text())
    run_ngspice(rings, "rings.sp")
    tables, events, rates = ring_tables(rings / "rings.txt", spans, edges, vin, window)
    held = held_count(rates, below, window)
    swapped = demodulated_count(events, edges, SKIPPED_WINDOWS)
    tau = bias_time_constant(swapped, held, window)

    array = out / "array"
    prepare(array, header, netlist)
    (array / "array.sp").write_text((ROOT / "benches" / "model_array.sp").read_text())
    run_ngspice(array, "array.sp")
    vout, current = array_table(array / "array.txt", vin)
    delay, capacitance = switching_figures(array / "switching.txt", vin)

    lines = [
        f"# model parameters at {corner}, from benches/model_rings.sp and benches/model_array.sp",
        f"corner = {corner}",
        f"vin_v = {vin:.6g}",
        f"vref_v = {vref:.6g}",
        f"window_s = {window:.6g}",
    ]
    lines += [f"{name} = {format_values(values)}" for name, values in tables.items()]
    lines += [
        "# from the count with swapping on at vref - 40 mV against the held rates at that level",
        f"ring_tau_s = {tau:.6g}",
        f"array_vout_v = {format_values(vout)}",
        f"array_full_a = {format_values(current)}",
        "# the current step that delivers the array's charge as it turns on, after the gate lines' mid-swing",
        f"driver_delay_s = {delay:.6g}",
        f"cap_f = {capacitance:.6g}",
    ]
    return "\n".join(lines) + "\n", {"held_states": held, "swapped_states": swapped}


def corner_from_environment():
    try:
        return {
            "corner": os.environ["SIGNOFF_CORNER"],
            "vin": float(os.environ["SIGNOFF_VDD"]),
            "vref": float(os.environ["SIGNOFF_VREF"]),
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "out": Path(os.environ["SIGNOFF_DIR"]),
        }
    except KeyError as error:
        raise SimulationError(f"{error.args[0]} is not set; the bench runs under signoff") from error
    except ValueError as error:
        raise SimulationError(f"corner setting: {error}") from error


def write_parameters(setting, path):
    text, counts = measure_blocks(setting["out"], setting["corner"], setting["vin"], setting["vref"],
                                  setting["header"], setting["netlist"])
    Path(path).write_text(text)
    print(f"model_blocks: held {counts['held_states']:.4g} and swapped {counts['swapped_states']:.4g} "
          f"states per window, parameters in {path}", file=sys.stderr)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        write_parameters(corner_from_environment(), args.out)
    except (MeasureError, SimulationError) as error:
        print(f"model_blocks: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
