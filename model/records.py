#!/usr/bin/env python3
"""Records of the real-number loop model, run over the parameter file of each corner.

Usage: records.py hold|steps|startup|offset|time_step --params FILE [FILE ...] [--jobs N] [--out DIR]
Each record writes its table to DIR/RECORD.txt and prints a summary per corner.
"""

import argparse
import math
import random
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import run_model
from run_model import ModelError, loopmeasure

ROOT = run_model.ROOT
WINDOW = 20e-9
ILOAD = 0.5e-3
STEP = 0.8e-3
STEP_EDGE = 2.49e-6
STOP = 4.2e-6
HOLD_LOADS = [0.5e-3, 1.0e-3, 1.5e-3, 2.0e-3]
HOLD_SETTLE = 4e-6
HOLD_WINDOWS = 10000
INSTANTS = [index * 1e-9 for index in range(20)]
START_SEEDS = range(1, 21)
START_LOADS = [0.5e-3, 2.0e-3]

# standard deviation of the pair's raw offset with swapping off, in states per
# window, from the mismatch samples in sizing/ring_pair.rst. ss_cold has no
# samples and takes ss_hot's, whose count is the same.
OFFSET_SIGMA = {"tt": 10.9, "ss_cold": 8.9, "ss_hot": 8.9, "ff_cold": 14.1}
OFFSET_STEPS = [0, 1, -1, 2, -2, 3, -3, 4, -4, 5, -5]
FINE_LEAD = 100e-9


class RecordError(Exception):
    pass


def sigma_of(corner):
    try:
        return OFFSET_SIGMA[corner]
    except KeyError as error:
        raise RecordError(f"no raw offset is known for corner {corner}") from error


def read_windows(path):
    """Rows of the model's window log, as dictionaries of numbers."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}") from error
    if not lines:
        raise RecordError(f"{path} is empty")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise RecordError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise RecordError(f"{path}:{number}: {error}") from error
        if not all(math.isfinite(value) for value in values):
            raise RecordError(f"{path}:{number}: a value is not finite")
        rows.append(dict(zip(names, values)))
    return rows


def hold_figures(rows, vref, start, count):
    """Error, ripple and code changes over count windows from the first that starts at or after start."""
    chosen = [row for row in rows if row["start"] >= start - 1e-12][:count]
    if len(chosen) < count:
        raise RecordError(f"{len(chosen)} windows after {start:.4g} s, {count} needed")
    low = min(row["vout_min"] for row in chosen)
    high = max(row["vout_max"] for row in chosen)
    codes = [int(row["code"]) for row in chosen]
    moves = [(row["start"], b - a) for row, a, b in zip(chosen[1:], codes, codes[1:]) if a != b]
    return {
        "vout_error_mv": max(abs(low - vref), abs(high - vref)) * 1e3,
        "ripple_mv": (high - low) * 1e3,
        "code_changes": len(moves),
        "largest_move_lsb": max((abs(step) for _, step in moves), default=0),
        "code_low": min(codes),
        "code_high": max(codes),
    }


def measured(folder, bench):
    table = loopmeasure.read_table(folder / "wave.txt")
    try:
        if bench == "regulation":
            return loopmeasure.regulation(table, 50)
        return loopmeasure.load_step(table, 25)
    except loopmeasure.MeasureError as error:
        raise RecordError(f"{folder}: {error}") from error


class Records:
    def __init__(self, params, out, jobs):
        self.params = [Path(path) for path in params]
        self.out = Path(out)
        self.jobs = jobs
        self.corners = {}
        for path in self.params:
            values = run_model.read_params(path)
            corner = values["corner"]
            if corner in self.corners:
                raise RecordError(f"two parameter files for {corner}")
            self.corners[corner] = (path, values)

    def map(self, work, items):
        with ThreadPoolExecutor(max_workers=self.jobs) as pool:
            return list(pool.map(work, items))

    def folder(self, record, *parts):
        return self.out / record / "_".join(str(part) for part in parts)

    def hold(self):
        def work(item):
            corner, iload = item
            path, values = self.corners[corner]
            folder = self.folder("hold", corner, f"{iload * 1e3:.1f}mA")
            stop = HOLD_SETTLE + (HOLD_WINDOWS + 1) * WINDOW
            run_model.run(path, folder, iload, stop, wave=False, windows=True)
            rows = read_windows(folder / "windows.txt")
            return corner, iload, hold_figures(rows, values["vref_v"][0], HOLD_SETTLE, HOLD_WINDOWS)

        results = self.map(work, [(corner, iload) for corner in self.corners for iload in HOLD_LOADS])
        lines = ["corner load_ma vout_error_mv ripple_mv code_changes largest_move_lsb code_low code_high"]
        for corner, iload, figures in results:
            lines.append(f"{corner} {iload * 1e3:.1f} {figures['vout_error_mv']:.2f} {figures['ripple_mv']:.2f} "
                         f"{figures['code_changes']} {figures['largest_move_lsb']} {figures['code_low']} "
                         f"{figures['code_high']}")
        summary = []
        for corner in self.corners:
            mine = [figures for name, _, figures in results if name == corner]
            summary.append(f"hold {corner}: {HOLD_WINDOWS} windows after {HOLD_SETTLE * 1e6:g} us at "
                           f"{len(mine)} loads, error at most {max(f['vout_error_mv'] for f in mine):.1f} mV, "
                           f"ripple at most {max(f['ripple_mv'] for f in mine):.2f} mV, "
                           f"{sum(f['code_changes'] for f in mine)} code changes")
        return lines, summary

    def steps(self):
        def work(item):
            corner, instant = item
            path, _ = self.corners[corner]
            folder = self.folder("steps", corner, f"{instant * 1e9:04.1f}ns")
            run_model.run(path, folder, ILOAD, STOP, step=STEP, step_at=STEP_EDGE + instant)
            return corner, instant, measured(folder, "load_step")

        results = self.map(work, [(corner, instant) for corner in self.corners for instant in INSTANTS])
        lines = ["corner instant_ns droop_mv overshoot_mv settle_us vout_final_v"]
        for corner, instant, figures in results:
            lines.append(f"{corner} {instant * 1e9:.1f} {figures['droop_mv']:.2f} {figures['overshoot_mv']:.2f} "
                         f"{figures['settle_us']:.3f} {figures['vout_final_v']:.4f}")
        summary = []
        for corner in self.corners:
            mine = [(instant, figures) for name, instant, figures in results if name == corner]
            worst = max(mine, key=lambda item: item[1]["droop_mv"])
            droops = [figures["droop_mv"] for _, figures in mine]
            settles = [figures["settle_us"] for _, figures in mine]
            summary.append(f"steps {corner}: droop {min(droops):.1f} to {max(droops):.1f} mV over {len(mine)} "
                           f"instants (worst at {worst[0] * 1e9:.0f} ns), settling {min(settles):.2f} to "
                           f"{max(settles):.2f} us")
        return lines, summary

    def startup(self):
        def work(item):
            corner, iload, seed = item
            path, _ = self.corners[corner]
            offset = sigma_of(corner) * random.Random(seed).gauss(0.0, 1.0)
            folder = self.folder("startup", corner, f"{iload * 1e3:.1f}mA", seed)
            run_model.run(path, folder, iload, STOP, seed=seed, offset_counts=offset)
            return corner, iload, seed, offset, measured(folder, "regulation")

        items = [(corner, iload, seed) for corner in self.corners for iload in START_LOADS for seed in START_SEEDS]
        results = self.map(work, items)
        lines = ["corner load_ma seed offset_counts startup_us overshoot_mv vout_error_mv ripple_mv code_changes"]
        for corner, iload, seed, offset, figures in results:
            lines.append(f"{corner} {iload * 1e3:.1f} {seed} {offset:+.1f} {figures['startup_us']:.3f} "
                         f"{figures['startup_overshoot_mv']:.1f} {figures['vout_error_mv']:.2f} "
                         f"{figures['ripple_mv']:.2f} {figures['code_changes']}")
        summary = []
        for corner in self.corners:
            for iload in START_LOADS:
                mine = [f for name, load, _, _, f in results if name == corner and load == iload]
                starts = [f["startup_us"] for f in mine]
                mean = sum(starts) / len(starts)
                spread = math.sqrt(sum((value - mean) ** 2 for value in starts) / max(len(starts) - 1, 1))
                summary.append(
                    f"startup {corner} {iload * 1e3:.1f} mA: {len(mine)} seeds, start-up {mean:.2f} us mean, "
                    f"{spread:.2f} us sigma, {max(starts):.2f} us worst; error at most "
                    f"{max(f['vout_error_mv'] for f in mine):.1f} mV; "
                    f"{sum(1 for f in mine if f['code_changes'])} runs move in the last 50 windows")
        return lines, summary

    def offset(self):
        def work(item):
            corner, steps, bench, iload = item
            path, _ = self.corners[corner]
            offset = steps * sigma_of(corner)
            folder = self.folder("offset", corner, bench, f"{iload * 1e3:.1f}mA", f"{offset:+.0f}")
            if bench == "regulation":
                run_model.run(path, folder, iload, STOP, offset_counts=offset)
            else:
                run_model.run(path, folder, iload, STOP, step=STEP, step_at=STEP_EDGE, offset_counts=offset)
            return corner, offset, bench, iload, measured(folder, bench)

        items = [(corner, steps, bench, iload) for corner in self.corners for steps in OFFSET_STEPS
                 for bench, iload in (("regulation", 0.5e-3), ("regulation", 2e-3), ("load_step", ILOAD))]
        results = self.map(work, items)
        lines = ["corner offset_counts bench load_ma vout_error_mv ripple_mv code_changes startup_us droop_mv settle_us"]
        for corner, offset, bench, iload, figures in results:
            if bench == "regulation":
                lines.append(f"{corner} {offset:+.1f} regulation {iload * 1e3:.1f} {figures['vout_error_mv']:.2f} "
                             f"{figures['ripple_mv']:.2f} {figures['code_changes']} {figures['startup_us']:.3f} - -")
            else:
                lines.append(f"{corner} {offset:+.1f} load_step {iload * 1e3:.1f} - - - - {figures['droop_mv']:.2f} "
                             f"{figures['settle_us']:.3f}")
        summary = []
        for corner in self.corners:
            held = [f for name, _, bench, _, f in results if name == corner and bench == "regulation"]
            stepped = [f for name, _, bench, _, f in results if name == corner and bench == "load_step"]
            summary.append(
                f"offset {corner}: raw offsets up to {max(abs(s) for s in OFFSET_STEPS) * sigma_of(corner):.0f} counts, "
                f"error at most {max(f['vout_error_mv'] for f in held):.1f} mV, "
                f"{sum(1 for f in held if f['code_changes'])} of {len(held)} runs move in the last 50 windows, "
                f"start-up at most {max(f['startup_us'] for f in held):.2f} us, droop "
                f"{min(f['droop_mv'] for f in stepped):.1f} to {max(f['droop_mv'] for f in stepped):.1f} mV")
        return lines, summary

    def time_step(self):
        """The step run again with half the time step from shortly before the step, so
        that both runs share the trajectory up to there."""
        def work(item):
            corner, fine = item
            path, _ = self.corners[corner]
            folder = self.folder("time_step", corner, "halved" if fine else "plain")
            run_model.run(path, folder, ILOAD, STOP, step=STEP, step_at=STEP_EDGE,
                          fine_from=STEP_EDGE - FINE_LEAD if fine else None)
            return corner, fine, measured(folder, "load_step")

        results = self.map(work, [(corner, fine) for corner in self.corners for fine in (False, True)])
        lines = ["corner time_step_ps droop_mv settle_us"]
        droops = {}
        for corner, fine, figures in results:
            lines.append(f"{corner} {5 if fine else 10} {figures['droop_mv']:.3f} {figures['settle_us']:.3f}")
            droops[(corner, fine)] = figures["droop_mv"]
        summary = []
        for corner in self.corners:
            coarse, fine = droops[(corner, False)], droops[(corner, True)]
            summary.append(f"time_step {corner}: droop {coarse:.2f} mV at 10 ps, {fine:.2f} mV with 5 ps from "
                           f"{FINE_LEAD * 1e9:.0f} ns before the step, {abs(coarse - fine) / fine * 100:.2f} % apart")
        return lines, summary


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("record", choices=["hold", "steps", "startup", "offset", "time_step"])
    parser.add_argument("--params", nargs="+", required=True, help="one parameter file per corner")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default=str(ROOT / "build" / "model" / "records"))
    args = parser.parse_args(argv)
    try:
        records = Records(args.params, args.out, args.jobs)
        run_model.compile_model()
        lines, summary = getattr(records, args.record)()
    except (ModelError, RecordError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    table = Path(args.out) / f"{args.record}.txt"
    table.parent.mkdir(parents=True, exist_ok=True)
    table.write_text("\n".join(lines + ["# " + line for line in summary]) + "\n")
    print("\n".join(summary))
    print(f"table in {table}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
