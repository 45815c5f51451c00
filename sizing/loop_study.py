#!/usr/bin/env python3
"""Discrete-time study of the regulation loop, used to pick the control gains.

The rings are phase accumulators read to one of ten states per period, the
controller is the law of rtl/ldo_ctrl.sv, and the array is a triode PFET per
unit into 400 pF and a resistive load. Writes sizing/tables/loop_study.txt.
"""

import argparse
import math
import random
from dataclasses import dataclass, field
from pathlib import Path

WINDOW = 20e-9
VREF = 1.2
CAP = 400e-12
MODULUS = 1280


@dataclass
class Corner:
    name: str
    vin: float
    unit_ua: float      # unit current at vout = 1.2 V
    vt: float           # unit threshold magnitude, sets the triode curve
    count_mv: float     # one count of the ring pair
    f_ref_mhz: float    # ring frequency at vref


# unit currents from the full_code bench and count sizes from the ring_pair
# bench, each at its corner
CORNERS = {
    "tt": Corner("tt", 1.8, 2.52, 0.45, 8.58, 334),
    "ss_cold": Corner("ss_cold", 1.6, 1.28, 0.60, 10.20, 274),
    "ss_hot": Corner("ss_hot", 1.6, 1.30, 0.50, 10.78, 313),
    "ff_cold": Corner("ff_cold", 1.95, 4.00, 0.40, 7.32, 355),
}


@dataclass
class Law:
    hold: int = 3
    near_zone: int = 6
    near_clamp: int = 1
    slope: int = 2
    start_trend_max: int = 64
    kd: int = 24
    step_max: int = 256


@dataclass
class Result:
    time: list = field(default_factory=list)
    vout: list = field(default_factory=list)
    code: list = field(default_factory=list)


def unit_current(corner, vout):
    """Triode PFET unit scaled to corner.unit_ua at vout = vref."""
    overdrive = corner.vin - corner.vt

    def shape(vds):
        vds = min(max(vds, 0.0), overdrive)
        return overdrive * vds - 0.5 * vds * vds

    return corner.unit_ua * 1e-6 * shape(corner.vin - vout) / shape(corner.vin - VREF)


def ring_frequency(corner, vctl):
    """f = f_ref ((vctl - v0) / (vref - v0))^0.84, the shape of the ring_pair
    bench's out ring from 0.7 V up, with v0 set by the count size."""
    gain = 1.0 / (10 * WINDOW * corner.count_mv * 1e-3)
    exponent = 0.84
    start = VREF - exponent * corner.f_ref_mhz * 1e6 / gain
    if vctl <= start:
        return 0.0
    return corner.f_ref_mhz * 1e6 * ((vctl - start) / (VREF - start)) ** exponent


def sign(value):
    return (value > 0) - (value < 0)


def controller_step(law, history, starting=False):
    """Integrator step from the differences d, newest first."""
    d_now, d_last = history
    total = d_now + d_last
    if abs(total) <= law.hold:
        return 0
    proportional = sign(d_now) if abs(d_now) <= 2 else law.slope * d_now
    if starting:
        proportional = max(-law.start_trend_max, min(law.start_trend_max, proportional))
    change = d_now - d_last
    # quantization alone moves d by up to four counts, so near the hold zone
    # the derivative term is clipped to keep its kick small
    if abs(total) <= law.near_zone:
        change = max(-law.near_clamp, min(law.near_clamp, change))
    step = -(proportional + law.kd * change)
    return max(-law.step_max, min(law.step_max, step))


def simulate(corner, law, iload, step_amps=0.0, step_time=None, seed=1,
             stop=5e-6, substeps=200, driver_delay=2e-9, bias_tau=1e-9, ramp=1e-9):
    rng = random.Random(seed)
    dt = WINDOW / substeps
    load_ohms = VREF / iload
    phase_out = rng.random() * 10
    phase_ref = rng.random() * 10
    vout = 0.0
    vctl = 0.0
    code = 0
    applied = 0
    pending = []
    last_difference = None
    history = [0, 0]
    starting = True
    windows = 0
    result = Result()
    steps = int(round(stop / dt))
    for index in range(steps):
        now = index * dt

        # clock edge at the start of every window
        if index % substeps == 0:
            count_out = int(phase_out) % MODULUS
            count_ref = int(phase_ref) % MODULUS
            difference = (count_out - count_ref) % MODULUS
            if last_difference is not None:
                d_now = (difference - last_difference) % MODULUS
                if d_now > MODULUS // 2:
                    d_now -= MODULUS
                history = [d_now, history[0]]
                if windows >= 4:
                    # soft start ends once the out ring first catches up
                    starting = starting and d_now < 0
                    code = max(0, min(2047, code + controller_step(law, history, starting)))
            last_difference = difference
            windows += 1
            # sample k moves the gate lines at edge k+1, then the driver
            pending.append((now + WINDOW + driver_delay, code))
        while pending and pending[0][0] <= now:
            applied = pending.pop(0)[1]

        load = vout / load_ohms
        if step_time is not None and now >= step_time:
            load += step_amps * min(1.0, (now - step_time) / ramp)
        vout += (applied * unit_current(corner, vout) - load) * dt / CAP
        vctl += (vout - vctl) * dt / bias_tau
        phase_out += 10 * ring_frequency(corner, vctl) * dt
        phase_ref += 10 * ring_frequency(corner, VREF) * dt

        if index % 10 == 0:
            result.time.append(now)
            result.vout.append(vout)
            result.code.append(applied)
    return result


def steady_figures(result, start, stop):
    window = [(t, v, c) for t, v, c in zip(result.time, result.vout, result.code)
              if start <= t <= stop]
    volts = [v for _, v, _ in window]
    codes = [c for _, _, c in window]
    changes = sum(1 for a, b in zip(codes, codes[1:]) if a != b)
    error = max(abs(v - VREF) for v in volts)
    return error * 1e3, (max(volts) - min(volts)) * 1e3, changes


def startup_time(result, band=0.030):
    last_outside = 0.0
    for t, v in zip(result.time, result.vout):
        if abs(v - VREF) > band:
            last_outside = t
    return last_outside, (max(result.vout) - VREF) * 1e3


def step_figures(result, step_time, final_from):
    after = [(t, v) for t, v in zip(result.time, result.vout) if t >= step_time]
    final = [v for t, v in after if t >= final_from]
    final_value = sum(final) / len(final)
    droop = VREF - min(v for _, v in after)
    band = 0.01 * final_value
    last_outside = step_time
    for t, v in after:
        if abs(v - final_value) > band:
            last_outside = t
    return droop * 1e3, (last_outside - step_time) * 1e6


def study(law, seeds, offsets):
    lines = []
    worst = {"error_mv": 0.0, "ripple_mv": 0.0, "changes": 0, "startup_us": 0.0,
             "overshoot_mv": 0.0, "droop_mv": 0.0, "settle_us": 0.0}
    for corner in CORNERS.values():
        for iload in (0.5e-3, 2e-3):
            for seed in seeds:
                run = simulate(corner, law, iload, seed=seed, stop=4.5e-6)
                error, ripple, changes = steady_figures(run, 3.5e-6, 4.5e-6)
                start, overshoot = startup_time(run)
                worst["overshoot_mv"] = max(worst["overshoot_mv"], overshoot)
                worst["error_mv"] = max(worst["error_mv"], error)
                worst["ripple_mv"] = max(worst["ripple_mv"], ripple)
                worst["changes"] = max(worst["changes"], changes)
                worst["startup_us"] = max(worst["startup_us"], start * 1e6)
                lines.append(f"regulation {corner.name:8s} {iload * 1e3:4.1f} mA seed {seed:2d}: "
                             f"error {error:5.1f} mV ripple {ripple:5.1f} mV changes {changes:3d} "
                             f"startup {start * 1e6:4.2f} us overshoot {overshoot:5.1f} mV")
        for offset in offsets:
            step_at = 3.0e-6 + offset
            run = simulate(corner, law, 0.5e-3, step_amps=0.8e-3, step_time=step_at,
                           seed=3, stop=step_at + 1.6e-6)
            droop, settle = step_figures(run, step_at, step_at + 1.2e-6)
            worst["droop_mv"] = max(worst["droop_mv"], droop)
            worst["settle_us"] = max(worst["settle_us"], settle)
            lines.append(f"load_step  {corner.name:8s} offset {offset * 1e9:4.1f} ns: "
                         f"droop {droop:5.1f} mV settle {settle:4.2f} us")
    for corner in CORNERS.values():
        step_at = 2.5e-6
        run = simulate(corner, law, 0.5e-3, step_amps=0.2e-3, step_time=step_at,
                       seed=5, stop=step_at + 4e-6, ramp=4e-6)
        volts = [v for t, v in zip(run.time, run.vout) if t >= step_at]
        codes = [c for t, c in zip(run.time, run.code) if t >= step_at]
        jump = max(abs(a - b) for a, b in zip(codes, codes[1:]))
        excursion = max(abs(v - VREF) for v in volts) * 1e3
        worst["ramp_jump_lsb"] = max(worst.get("ramp_jump_lsb", 0), jump)
        worst["ramp_error_mv"] = max(worst.get("ramp_error_mv", 0), excursion)
        lines.append(f"ramp       {corner.name:8s} 0.5 to 0.7 mA in 4 us: largest step {jump:3d} LSB "
                     f"error {excursion:5.1f} mV")
    return worst, lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--seeds", type=int, default=4)
    parser.add_argument("--write", action="store_true")
    parser.add_argument("--law", default="", help="overrides, e.g. kd=16,slope=3")
    args = parser.parse_args()

    law = Law(**eval("dict(%s)" % args.law))
    offsets = [x * 1e-9 for x in (0, 0.1, 2, 4, 5, 6, 8, 10, 12, 14, 16, 18, 19.9)]
    worst, lines = study(law, range(1, args.seeds + 1), offsets)
    text = ["# generated by sizing/loop_study.py", f"# law {law}"]
    text += lines
    text.append("worst " + " ".join(f"{k}={v:.2f}" for k, v in worst.items()))
    print("\n".join(text))
    if args.write:
        path = Path(__file__).parent / "tables" / "loop_study.txt"
        path.parent.mkdir(exist_ok=True)
        path.write_text("\n".join(text) + "\n")


if __name__ == "__main__":
    main()
