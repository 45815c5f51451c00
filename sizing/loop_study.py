#!/usr/bin/env python3
"""Discrete-time study of the regulation loop, used to choose the control gains.

The rings are phase accumulators read to one of ten states per period and
swapped every window, each with its own first-order bias node, and ring a
carries the pair's raw offset. The controller is an integer copy of the law in
rtl/ldo_ctrl.sv. The array is a triode PFET per unit into 400 pF and a
resistive load.
"""

import argparse
import copy
import math
import random
import sys
import time
from dataclasses import dataclass, fields
from pathlib import Path

WINDOW = 20e-9
VREF = 1.2
CAP = 400e-12
MODULUS = 1280
CODE_MAX = 2047
SUBSTEPS = 100
DRIVER_DELAY = 2e-9
STILL_WINDOWS = 50


@dataclass
class Corner:
    name: str
    vin: float
    unit_ua: float      # unit current at vout = 1.2 V
    vt: float           # unit threshold magnitude, sets the triode curve
    count_mv: float     # one count of the ring pair with swapping on
    f_ref_mhz: float    # ring frequency at vref
    tau_ns: float       # bias node time constant of a ring


# unit currents from the full_code bench; counts with swapping on, ring
# frequencies and bias time constants (mean of bp and bn) from the ring_pair
# bench on the extracted pair
CORNERS = {
    "tt": Corner("tt", 1.8, 2.52, 0.45, 8.56, 274, 1.27),
    "ss_cold": Corner("ss_cold", 1.6, 1.28, 0.60, 10.99, 204, 1.48),
    "ss_hot": Corner("ss_hot", 1.6, 1.30, 0.50, 10.99, 247, 1.60),
    "ff_cold": Corner("ff_cold", 1.95, 4.00, 0.40, 7.05, 318, 1.03),
}


@dataclass
class Gains:
    """Parameters of rtl/ldo_ctrl.sv, by the same names in lower case."""
    hold: int = 4
    hold_out: int = 5
    near: int = 6
    quantum: int = 32
    wait: int = 8
    fraction: int = 4
    unit_shift: int = 8
    unit_min: int = 64
    ki: int = 8
    knee: int = 12
    ki_far: int = 10
    kp: int = 8
    dead_band: int = 4
    kp_knee: int = 10
    kp_far: int = 6
    start_max: int = 48
    start_gain: int = 4
    brake: int = 4
    step_max: int = 256
    length_tolerance: int = 6
    slope_tolerance: int = 48


def sign(value):
    return (value > 0) - (value < 0)


def clamp(value, low, high):
    return low if value < low else high if value > high else value


def fold(value):
    value %= MODULUS
    return value - MODULUS if value > MODULUS // 2 else value


class Controller:
    """Register-level copy of rtl/ldo_ctrl.sv, one call per rising clk edge."""

    REFERENCE_MAX = 255
    CHANGE_MAX = 127
    WARMUP = 5

    def __init__(self, gains):
        self.gains = gains
        self.reset()

    def reset(self):
        self.sample = (0, 0)
        self.count_a_last = 0
        self.count_b_last = 0
        self.reference_last = 0
        self.reference_last2 = 0
        self.unequal_last = True
        self.change_last = 0
        self.change_last2 = 0
        self.starting = True
        self.engaged = False
        self.near_count = 0
        self.running = False
        self.warmup = 0
        self.swap = 0
        self.integral = 0
        self.code = 0
        self.target = 0
        self.step = 0
        self.path = "reset"

    def unit(self):
        """The integrator's code, at least unit_min, cut to its two leading bits."""
        base = max(self.integral >> self.gains.fraction, self.gains.unit_min)
        lead = base.bit_length() - 1
        return base >> (lead - 1) << (lead - 1)

    def edge(self, count_a, count_b):
        """Registers at a rising edge; count_a, count_b are the rings at this edge."""
        g = self.gains
        na, nb = self.sample
        advance_a = (na - self.count_a_last) % MODULUS
        advance_b = (nb - self.count_b_last) % MODULUS
        raw = fold(advance_a - advance_b)

        # the sampled window ran with the other swap state, and its reference
        # ring is the one that did not see vout
        polarity = 1 if self.swap else -1
        reference = min(advance_b if polarity > 0 else advance_a, self.REFERENCE_MAX)
        d = clamp(polarity * raw, -self.CHANGE_MAX, self.CHANGE_MAX)
        s = d + self.change_last
        slope = d - self.change_last2
        unequal = (not self.running or abs(reference - self.reference_last2) > g.length_tolerance
                   or abs(slope) > g.slope_tolerance)
        quiet = self.warmup == self.WARMUP and not unequal and not self.unequal_last

        magnitude = abs(s)
        direction = sign(s)
        in_zone = magnitude <= (g.hold if self.engaged else g.hold_out)
        unit = self.unit()

        def scaled(size):
            return (unit * size) >> g.unit_shift

        top = (CODE_MAX + 1 << g.fraction) - 1
        integral = self.integral
        code = self.code
        engaged = self.engaged
        if not quiet:
            path = "length"
        elif in_zone:
            code = integral >> g.fraction
            engaged = False
            path = "hold"
        elif self.starting:
            ramp = min(g.start_max, g.start_gain * (magnitude - g.hold)) << g.fraction
            brake = sign(slope) * scaled(g.brake * abs(slope)) << g.fraction
            integral = clamp(integral - direction * ramp - brake, 0, top)
            code = integral >> g.fraction
            path = "start"
        elif magnitude <= g.near:
            if self.near_count == 0:
                integral = clamp(integral - direction * scaled(g.quantum), 0, top)
            code = integral >> g.fraction
            path = "near"
        else:
            size = g.ki * magnitude + g.ki_far * max(magnitude - g.knee, 0)
            integral = clamp(integral - direction * scaled(size), 0, top)
            proportional = g.kp * max(magnitude - g.dead_band, 0) + g.kp_far * max(magnitude - g.kp_knee, 0)
            code = (integral >> g.fraction) - direction * scaled(proportional)
            engaged = True
            path = "law"
        self.target = code
        code = clamp(code, self.code - g.step_max, self.code + g.step_max)
        code = clamp(code, 0, CODE_MAX)

        if quiet:
            self.near_count = (self.near_count + 1) % g.wait if path == "near" else 0
            if s >= 0 or in_zone:
                self.starting = False
        self.step = code - self.code
        self.code = code
        self.integral = integral
        self.engaged = engaged
        self.path = path
        self.count_a_last = na
        self.count_b_last = nb
        self.reference_last2 = self.reference_last
        self.reference_last = reference
        self.unequal_last = unequal
        self.change_last2 = self.change_last
        self.change_last = d
        if self.running:
            self.swap ^= 1
            self.warmup = min(self.warmup + 1, self.WARMUP)
        self.running = True
        self.sample = (count_a % MODULUS, count_b % MODULUS)
        return self.step


def unit_current(corner, vout):
    """Triode PFET unit scaled to corner.unit_ua at vout = vref."""
    overdrive = corner.vin - corner.vt

    def shape(vds):
        vds = min(max(vds, 0.0), overdrive)
        return overdrive * vds - 0.5 * vds * vds

    return corner.unit_ua * 1e-6 * shape(corner.vin - vout) / shape(corner.vin - VREF)


class Ring:
    """f = f_ref ((vctl - v0) / (vref - v0))^0.84, the shape of the ring_pair
    bench's ring from 0.7 V up. The raw gain is the swapped count's gain over
    1 - 2 tau / T, since the model's own bias nodes make the swap loss."""

    EXPONENT = 0.84

    def __init__(self, corner):
        swapped = 1.0 / (10 * WINDOW * corner.count_mv * 1e-3)
        self.gain = swapped / (1 - 2 * corner.tau_ns * 1e-9 / WINDOW)
        self.f_ref = corner.f_ref_mhz * 1e6
        self.start = VREF - self.EXPONENT * self.f_ref / self.gain

    def split_offset(self, counts):
        """Control offset v, applied as +v/2 on ring a and -v/2 on ring b, that
        makes ring a gain counts per window on ring b with both at vref."""
        target = abs(counts) / WINDOW
        low, high = 0.0, 2 * (VREF - self.start)
        for _ in range(60):
            middle = 0.5 * (low + high)
            gap = self.states_per_second(VREF + middle / 2) - self.states_per_second(VREF - middle / 2)
            low, high = (middle, high) if gap < target else (low, middle)
        return math.copysign(0.5 * (low + high), counts)

    def states_per_second(self, vctl):
        if vctl <= self.start:
            return 0.0
        return 10 * self.f_ref * ((vctl - self.start) / (VREF - self.start)) ** self.EXPONENT


@dataclass
class Trace:
    time: list
    vout: list
    code: list
    steps: list          # (edge time, step, path, s-free error estimate in counts)


class Loop:
    """Rings, controller, array and output, advanced in SUBSTEPS per window."""

    def __init__(self, corner, gains, iload, offset=0.0, seed=1):
        rng = random.Random(seed)
        self.corner = corner
        self.ring = Ring(corner)
        self.controller = Controller(gains)
        self.load_ohms = VREF / iload
        self.offset_volts = self.ring.split_offset(offset)
        self.dt = WINDOW / SUBSTEPS
        self.decay = 1 - math.exp(-self.dt / (corner.tau_ns * 1e-9))
        self.now = 0.0
        self.vout = 0.0
        self.bias_a = 0.0
        self.bias_b = VREF
        # a ring held in reset sits in state 0 and leaves it after a part of a state
        self.start_a = rng.random() * 0.3
        self.start_b = rng.random() * 0.3
        self.phase_a = self.start_a
        self.phase_b = self.start_b
        self.applied = 0
        self.pending = []
        self.in_reset = True
        self.rings_held = True
        self.next_edge = WINDOW
        self.skip = set()
        self.extra_load = lambda t: 0.0
        self.trace = Trace([], [], [], [])

    def release(self):
        self.in_reset = False

    def assert_reset(self):
        self.in_reset = True
        self.controller.reset()
        self.rings_held = True
        self.phase_a = self.start_a
        self.phase_b = self.start_b
        self.pending.append((self.now + DRIVER_DELAY, 0))

    def edge(self):
        c = self.controller
        if self.in_reset:
            return
        step = c.edge(math.floor(self.phase_a), math.floor(self.phase_b))
        self.rings_held = not c.running
        if step:
            self.pending.append((self.now + DRIVER_DELAY, c.code))
        self.trace.steps.append((self.now, step, c.path))

    def run(self, stop, record_every=10):
        corner = self.corner
        ring = self.ring
        dt = self.dt
        decay = self.decay
        trace = self.trace
        index = 0
        while self.now < stop - 1e-15:
            if self.now >= self.next_edge - 1e-15:
                edge_time = self.next_edge
                self.next_edge += WINDOW
                if round(edge_time / WINDOW) not in self.skip:
                    self.edge()
            while self.pending and self.pending[0][0] <= self.now + 1e-15:
                self.applied = self.pending.pop(0)[1]

            vout = self.vout
            load = vout / self.load_ohms + self.extra_load(self.now)
            self.vout = vout + (self.applied * unit_current(corner, vout) - load) * dt / CAP
            swap = self.controller.swap
            input_a = VREF if swap else vout
            input_b = vout if swap else VREF
            self.bias_a += (input_a - self.bias_a) * decay
            self.bias_b += (input_b - self.bias_b) * decay
            if not self.rings_held:
                self.phase_a += ring.states_per_second(self.bias_a + self.offset_volts / 2) * dt
                self.phase_b += ring.states_per_second(self.bias_b - self.offset_volts / 2) * dt
            self.now += dt
            index += 1
            if index % record_every == 0:
                trace.time.append(self.now)
                trace.vout.append(self.vout)
                trace.code.append(self.applied)
        return self

    def fork(self):
        twin = copy.copy(self)
        twin.controller = copy.deepcopy(self.controller)
        twin.pending = list(self.pending)
        twin.skip = set(self.skip)
        twin.trace = Trace(list(self.trace.time), list(self.trace.vout),
                           list(self.trace.code), list(self.trace.steps))
        return twin


def segment(trace, start, stop=math.inf):
    return [(t, v, c) for t, v, c in zip(trace.time, trace.vout, trace.code) if start <= t < stop]


def code_changes(trace, start, stop):
    return sum(1 for t, step, _ in trace.steps if start <= t < stop and step)


def startup_figures(trace, release, band=0.030):
    last_outside = release
    for t, v in zip(trace.time, trace.vout):
        if t >= release and abs(v - VREF) > band:
            last_outside = t
    overshoot = max(trace.vout) - VREF
    return (last_outside - release) * 1e6, overshoot * 1e3


def step_figures(trace, step_at, final_from, final_to):
    after = segment(trace, step_at)
    final = [v for t, v, _ in after if final_from <= t < final_to]
    if not final:
        raise ValueError("no samples in the final stretch")
    final_value = sum(final) / len(final)
    excursion = max(abs(v - VREF) for _, v, _ in after)
    band = 0.01 * final_value
    last_outside = step_at
    for t, v, _ in after:
        if t < final_to and abs(v - final_value) > band:
            last_outside = t
    return excursion * 1e3, (last_outside - step_at) * 1e6


def steady_error(trace, start, stop):
    volts = [v for _, v, _ in segment(trace, start, stop)]
    return max(abs(v - VREF) for v in volts) * 1e3, (max(volts) - min(volts)) * 1e3


def largest_step(trace, start, stop):
    steps = [abs(step) for t, step, _ in trace.steps if start <= t < stop]
    return max(steps) if steps else 0


RELEASE = 30e-9
SETTLED = 3.0e-6
RUN = 4.2e-6
STILL = STILL_WINDOWS * WINDOW
REQUIRED_OFFSET = 41


def settled_loop(corner, gains, iload, offset, seed):
    loop = Loop(corner, gains, iload, offset, seed)
    loop.run(RELEASE)
    loop.release()
    loop.run(SETTLED)
    return loop


def window_start(time_now):
    """The first clk edge at or after time_now."""
    return math.ceil(time_now / WINDOW - 1e-9) * WINDOW


def load_step(at, amps):
    return lambda t: amps * min(1.0, max(0.0, (t - at) / 1e-9))


class Study:
    def __init__(self, gains, corners, loads, offsets, instants, seeds):
        self.gains = gains
        self.corners = corners
        self.loads = loads
        self.offsets = offsets
        self.instants = instants
        self.seeds = seeds
        self.lines = []
        self.worst = {}
        self.worst_instant = {}

    def note(self, corner, offset, key, value, where=""):
        """Keeps the largest value per key; offsets beyond REQUIRED_OFFSET go to their own table."""
        group = "required" if abs(offset) <= REQUIRED_OFFSET else "reported"
        table = self.worst.setdefault(group, {}).setdefault(corner.name, {})
        old = table.get(key)
        if old is None or value > old[0]:
            table[key] = (value, where)

    def steady(self, corner):
        for iload in self.loads:
            for offset in self.offsets:
                for seed in self.seeds:
                    loop = Loop(corner, self.gains, iload, offset, seed)
                    loop.run(RELEASE)
                    loop.release()
                    loop.run(RUN)
                    trace = loop.trace
                    start_us, overshoot = startup_figures(trace, RELEASE)
                    started = RELEASE + start_us * 1e-6
                    after_start = code_changes(trace, started, started + STILL)
                    changes = code_changes(trace, RUN - STILL, RUN)
                    error, ripple = steady_error(trace, RUN - STILL, RUN)
                    where = f"{iload * 1e3:.1f} mA offset {offset:+.0f}"
                    for key, value in (("startup_us", start_us), ("overshoot_mv", overshoot),
                                       ("startup_changes", after_start), ("end_changes", changes),
                                       ("end_ripple_mv", ripple), ("end_error_mv", error)):
                        self.note(corner, offset, key, value, where)
                    self.lines.append(
                        f"steady     {corner.name:8s} {iload * 1e3:3.1f} mA offset {offset:+3.0f} seed {seed}: "
                        f"startup {start_us:4.2f} us overshoot {overshoot:6.1f} mV, {after_start:2d} changes "
                        f"after it; last 50 windows error {error:5.1f} mV ripple {ripple:5.1f} mV "
                        f"changes {changes}")

    def steps(self, corner):
        droop_by_instant = {}
        for offset in self.offsets:
            for low, high in ((0.5e-3, 1.3e-3), (1.3e-3, 0.5e-3)):
                base = settled_loop(corner, self.gains, low, offset, self.seeds[0])
                edge = window_start(SETTLED)
                for instant in self.instants:
                    loop = base.fork()
                    step_at = edge + instant
                    loop.extra_load = load_step(step_at, high - low)
                    stop = step_at + 0.8e-6 + STILL + 0.4e-6
                    loop.run(stop)
                    trace = loop.trace
                    excursion, settle = step_figures(trace, step_at, stop - STILL, stop)
                    settled = step_at + settle * 1e-6
                    after = code_changes(trace, settled, settled + STILL)
                    changes = code_changes(trace, stop - STILL, stop)
                    direction = "up" if high > low else "down"
                    where = f"{direction} offset {offset:+.0f} at {instant * 1e9:.1f} ns"
                    if high > low:
                        self.note(corner, offset, "droop_mv", excursion, where)
                        if abs(offset) <= REQUIRED_OFFSET:
                            droop_by_instant[instant] = max(droop_by_instant.get(instant, 0.0), excursion)
                    else:
                        self.note(corner, offset, "rise_mv", excursion, where)
                    self.note(corner, offset, "settle_us", settle, where)
                    self.note(corner, offset, "settle_changes", after, where)
                    self.note(corner, offset, "step_end_changes", changes, where)
                    unsettled = " (not settled by the end of the run)" if settle > (stop - step_at) * 1e6 - 0.05 else ""
                    self.lines.append(
                        f"step {direction:5s} {corner.name:8s} offset {offset:+3.0f} at {instant * 1e9:4.1f} ns: "
                        f"excursion {excursion:5.1f} mV settle {settle:4.2f} us{unsettled}, {after} changes "
                        f"after settling, {changes} in the last 50 windows")
        if droop_by_instant:
            worst = max(droop_by_instant, key=droop_by_instant.get)
            self.worst_instant[corner.name] = (worst * 1e9, droop_by_instant[worst])

    def ramp(self, corner):
        # 0.5 to 0.7 mA in 4 us moves Vout through the hold zone several times
        for offset in self.offsets:
            loop = settled_loop(corner, self.gains, 0.5e-3, offset, self.seeds[0])
            start = loop.now
            loop.extra_load = lambda t, start=start: 0.2e-3 * min(1.0, max(0.0, (t - start) / 4e-6))
            loop.run(start + 4e-6 + STILL + 0.6e-6)
            trace = loop.trace
            jump = largest_step(trace, start, start + 4e-6)
            error, _ = steady_error(trace, start, start + 4e-6)
            end = loop.now
            changes = code_changes(trace, end - STILL, end)
            where = f"offset {offset:+.0f}"
            self.note(corner, offset, "ramp_step_lsb", jump, where)
            self.note(corner, offset, "ramp_error_mv", error, where)
            self.note(corner, offset, "ramp_end_changes", changes, where)
            self.lines.append(
                f"ramp       {corner.name:8s} offset {offset:+3.0f} 0.5 to 0.7 mA in 4 us: largest step {jump:3d} LSB "
                f"error {error:5.1f} mV, {changes} changes in the last 50 windows")

    def disturbances(self, corner):
        """Reset in operation and one missing clk edge at 0.5 and 2 mA."""
        for iload in (0.5e-3, 2e-3):
            for offset in self.offsets:
                base = settled_loop(corner, self.gains, iload, offset, self.seeds[0])
                edge = window_start(SETTLED)
                where = f"{iload * 1e3:.1f} mA offset {offset:+.0f}"

                # one missing edge, against the same loop with every edge
                loop = base.fork()
                twin = base.fork()
                loop.skip.add(round(edge / WINDOW) + 1)
                stop = edge + 0.6e-6 + STILL
                loop.run(stop)
                twin.run(stop)
                jump = largest_step(loop.trace, edge, edge + 10 * WINDOW)
                own = largest_step(twin.trace, edge, edge + 10 * WINDOW)
                held = sum(1 for t, _, path in loop.trace.steps if edge < t < edge + 10 * WINDOW and path == "length")
                changes = code_changes(loop.trace, stop - STILL, stop)
                self.note(corner, offset, "missing_edge_extra_lsb", max(jump - own, 0), where)
                self.note(corner, offset, "missing_edge_changes", changes, where)
                self.lines.append(
                    f"missing    {corner.name:8s} {iload * 1e3:3.1f} mA offset {offset:+3.0f}: "
                    f"largest step in 10 windows {jump:3d} LSB ({own} without the missing edge), {held} windows "
                    f"held for length, {changes} changes in the last 50 windows")

                # reset from 3 ns after an edge for 30 ns
                loop = base.fork()
                loop.run(edge + 3e-9)
                loop.assert_reset()
                loop.run(edge + 3e-9 + 30e-9)
                loop.release()
                released = loop.now
                stop = released + 2.0e-6 + STILL
                loop.run(stop)
                trace = loop.trace
                recover, _ = startup_figures(trace, released)
                excursion = max(abs(v - VREF) for t, v, _ in segment(trace, released)) * 1e3
                jump = largest_step(trace, released, stop)
                changes = code_changes(trace, stop - STILL, stop)
                self.note(corner, offset, "reset_recover_us", recover, where)
                self.note(corner, offset, "reset_step_lsb", jump, where)
                self.note(corner, offset, "reset_changes", changes, where)
                self.lines.append(
                    f"reset      {corner.name:8s} {iload * 1e3:3.1f} mA offset {offset:+3.0f}: "
                    f"back within 30 mV after {recover:4.2f} us, largest error {excursion:5.1f} mV, largest step "
                    f"{jump} LSB, {changes} changes in the last 50 windows")

    def run(self, parts):
        for corner in self.corners:
            for part in parts:
                getattr(self, part)(corner)


TARGETS = {
    "droop_mv": 170.0,
    "settle_us": 0.8,
    "settle_changes": 0,
    "step_end_changes": 0,
    "startup_us": 2.0,
    "overshoot_mv": 150.0,
    "startup_changes": 0,
    "end_changes": 0,
    "end_ripple_mv": 5.0,
    "ramp_end_changes": 0,
    "missing_edge_extra_lsb": 0,
    "missing_edge_changes": 0,
    "reset_recover_us": 2.0,
    "reset_changes": 0,
}


def verdicts(worst, group="required"):
    misses = []
    for corner, table in worst.get(group, {}).items():
        for key, limit in TARGETS.items():
            if key in table and table[key][0] > limit:
                misses.append(f"{corner} {key} {table[key][0]:.2f} > {limit:g} ({table[key][1]})")
    return misses


def parse_list(text, scale=1.0):
    return [float(item) * scale for item in text.split(",") if item]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    defaults = Gains()
    for item in fields(Gains):
        parser.add_argument("--" + item.name.replace("_", "-"), type=int,
                            default=getattr(defaults, item.name))
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--loads", default=",".join(f"{0.5 + 0.1 * i:.1f}" for i in range(16)),
                        help="steady loads in mA")
    parser.add_argument("--offsets", default="0,41,-41,69,-69",
                        help=f"raw offsets in counts a window; beyond {REQUIRED_OFFSET} they are reported only")
    parser.add_argument("--instants", default="0,0.1,2,4,5,6,8,10,12,14,16,18,19.9",
                        help="load step instants after the clk edge in ns")
    parser.add_argument("--seeds", type=int, default=1)
    parser.add_argument("--parts", default="steady,steps,ramp,disturbances")
    parser.add_argument("--write", action="store_true")
    parser.add_argument("--quiet", action="store_true", help="print the summary only")
    args = parser.parse_args(argv)

    gains = Gains(**{item.name: getattr(args, item.name) for item in fields(Gains)})
    corners = [CORNERS[name] for name in args.corners.split(",")]
    study = Study(gains, corners, parse_list(args.loads, 1e-3), parse_list(args.offsets),
                  parse_list(args.instants, 1e-9), list(range(1, args.seeds + 1)))
    began = time.time()
    study.run(args.parts.split(","))

    text = ["# generated by sizing/loop_study.py; edit the script, not this table",
            "# gains " + " ".join(f"{item.name}={getattr(gains, item.name)}" for item in fields(Gains)),
            "# corners " + "; ".join(f"{c.name} count {c.count_mv} mV tau {c.tau_ns} ns "
                                     f"f_ref {c.f_ref_mhz} MHz unit {c.unit_ua} uA" for c in corners)]
    summary = []
    for corner in corners:
        if corner.name in study.worst_instant:
            instant, droop = study.worst_instant[corner.name]
            summary.append(f"worst step instant {corner.name}: {instant:.1f} ns after the clk edge ({droop:.1f} mV)")
    for group, label in (("required", "worst"), ("reported", f"worst beyond {REQUIRED_OFFSET} counts")):
        for corner in corners:
            table = study.worst.get(group, {}).get(corner.name)
            if table:
                summary.append(f"{label} {corner.name}: " + ", ".join(
                    f"{key} {value:.2f}" + (f" ({where})" if where else "") for key, (value, where) in table.items()))
    misses = verdicts(study.worst)
    summary += [f"miss {line}" for line in misses] or ["every target met"]
    summary += [f"beyond {REQUIRED_OFFSET} counts, not required: {line}" for line in verdicts(study.worst, "reported")]
    body = text + (study.lines if not args.quiet else []) + summary
    print("\n".join(body))
    print(f"run time {time.time() - began:.0f} s", file=sys.stderr)
    if args.write:
        path = Path(__file__).parent / "tables" / "loop_study.txt"
        path.write_text("\n".join(text + study.lines + summary) + "\n")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
