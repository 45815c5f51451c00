#!/usr/bin/env python3
"""Runs the real-number model of the loop once and prints the figures of benches/loopmeasure.py.

Usage: run_model.py --params FILE --iload A --step A --step-at S --stop S [--seed N]
                    [--offset-counts X] --out DIR
"""

import argparse
import math
import os
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ROOT / "model" / "sources.f"
BUILD = ROOT / "build" / "model"
IMAGE = BUILD / "ldo_model.vvp"

sys.path.insert(0, str(ROOT / "benches"))
import loopmeasure  # noqa: E402

SCALARS = ["vin_v", "vref_v", "window_s", "ring_tau_s", "driver_delay_s", "cap_f"]
RING_TABLES = ["ring_a_out_hz", "ring_b_ref_hz", "ring_b_out_hz", "ring_a_ref_hz"]
NAMES = ["corner", "ring_control_v", "array_vout_v", "array_full_a"] + SCALARS + RING_TABLES

# vvp runs at roughly a microsecond of model time in a few seconds; the margin
# covers a slow shared machine
SECONDS_PER_US = 60.0
SECONDS_LEAST = 120.0


class ModelError(Exception):
    pass


def read_params(path):
    """Parameter file of the model: "name = value [value ...]" lines, '#' comments."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from error
    params = {}
    for number, line in enumerate(lines, start=1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        name, equals, values = text.partition("=")
        name = name.strip()
        fields = values.split()
        if not equals or not name or not fields:
            raise ModelError(f"{path}:{number}: expected 'name = value ...', found {line.strip()!r}")
        if name not in NAMES:
            raise ModelError(f"{path}:{number}: unknown name {name}")
        if name in params:
            raise ModelError(f"{path}:{number}: {name} is given twice")
        if name == "corner":
            if len(fields) != 1:
                raise ModelError(f"{path}:{number}: corner must be one word")
            params[name] = fields[0]
            continue
        try:
            numbers = [float(field) for field in fields]
        except ValueError as error:
            raise ModelError(f"{path}:{number}: {error}") from error
        if not all(math.isfinite(value) for value in numbers):
            raise ModelError(f"{path}:{number}: a value is not finite")
        params[name] = numbers
    missing = [name for name in NAMES if name not in params]
    if missing:
        raise ModelError(f"{path}: missing {', '.join(missing)}")
    check_params(path, params)
    return params


def check_params(path, params):
    for name in SCALARS:
        if len(params[name]) != 1 or params[name][0] <= 0:
            raise ModelError(f"{path}: {name} must be one positive value")
    for axis, tables in (("ring_control_v", RING_TABLES), ("array_vout_v", ["array_full_a"])):
        points = params[axis]
        if len(points) < 2 or any(b <= a for a, b in zip(points, points[1:])):
            raise ModelError(f"{path}: {axis} must hold two or more ascending values")
        for name in tables:
            if len(params[name]) != len(points):
                raise ModelError(f"{path}: {name} has {len(params[name])} values against {len(points)} in {axis}")
            if min(params[name]) < 0:
                raise ModelError(f"{path}: {name} holds a negative value")


def write_tables(params, path):
    """The form that model/model_tables.sv reads: "name count value ..." lines."""
    with open(path, "w") as handle:
        for name in NAMES[1:]:
            values = params[name]
            handle.write(f"{name} {len(values)} " + " ".join(f"{value:.12e}" for value in values) + "\n")


def source_files():
    names = [line.strip() for line in SOURCES.read_text().splitlines() if line.strip()]
    return [ROOT / name for name in names]


def compile_model():
    """Compiles the model and the controller's RTL into build/model/, when a source is newer."""
    sources = source_files()
    missing = [str(path) for path in sources if not path.exists()]
    if missing:
        raise ModelError(f"missing sources: {', '.join(missing)}")
    newest = max(path.stat().st_mtime for path in sources + [SOURCES])
    if IMAGE.exists() and IMAGE.stat().st_mtime >= newest:
        return IMAGE
    BUILD.mkdir(parents=True, exist_ok=True)

    # compile under a private name and rename, since several runs may start at once
    handle, partial = tempfile.mkstemp(dir=BUILD, suffix=".vvp")
    os.close(handle)
    try:
        result = subprocess.run(["iverilog", "-g2012", "-s", "ldo_model", "-o", partial, "-c", str(SOURCES)],
                                cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        os.unlink(partial)
        raise ModelError(f"cannot run iverilog: {error}") from error
    if result.returncode != 0:
        os.unlink(partial)
        raise ModelError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    os.replace(partial, IMAGE)
    return IMAGE


def run(params_path, out, iload, stop, step=0.0, step_at=0.0, seed=None, offset_counts=0.0,
        wave=True, windows=False, time_step=None, wave_step=None, fine_from=None, hold_reset=False,
        hold_units=None, vout_start=None):
    """One run of the model; returns the folder that holds wave.txt and windows.txt."""
    params = read_params(params_path)
    if iload <= 0 or stop <= 0:
        raise ModelError("the load and the run length must be positive")
    image = compile_model()
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    tables = out / "model_params.txt"
    write_tables(params, tables)
    for name in ("wave.txt", "windows.txt"):
        (out / name).unlink(missing_ok=True)

    arguments = [f"+params={tables}", f"+iload={iload!r}", f"+stop={stop!r}",
                 f"+step={step!r}", f"+step_at={step_at!r}", f"+offset_counts={offset_counts!r}"]
    if wave:
        arguments.append(f"+wave={out / 'wave.txt'}")
    if windows:
        arguments.append(f"+windows={out / 'windows.txt'}")
    if seed is not None:
        arguments.append(f"+seed={seed:d}")
    if time_step is not None:
        arguments.append(f"+time_step={time_step!r}")
    if wave_step is not None:
        arguments.append(f"+wave_step={wave_step!r}")
    if fine_from is not None:
        arguments.append(f"+fine_from={fine_from!r}")
    if hold_reset:
        arguments.append("+hold_reset")
    if hold_units is not None:
        arguments.append(f"+hold_units={hold_units:d}")
    if vout_start is not None:
        arguments.append(f"+vout_start={vout_start!r}")

    limit = SECONDS_LEAST + SECONDS_PER_US * stop * 1e6
    log = out / "model.log"
    try:
        result = subprocess.run(["vvp", "-n", str(image)] + arguments, cwd=ROOT, capture_output=True,
                                text=True, timeout=limit)
    except subprocess.TimeoutExpired as error:
        raise ModelError(f"the model ran longer than {limit:.0f} s") from error
    except OSError as error:
        raise ModelError(f"cannot run vvp: {error}") from error
    log.write_text(result.stdout + result.stderr)
    done = any(line.startswith("model: done") for line in result.stdout.splitlines())
    if result.returncode != 0 or not done or "FATAL" in result.stdout + result.stderr:
        raise ModelError(f"the model failed (exit {result.returncode}); see {log}")
    for name, wanted in (("wave.txt", wave), ("windows.txt", windows)):
        if wanted and not (out / name).exists():
            raise ModelError(f"the model wrote no {name}")
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--params", required=True)
    parser.add_argument("--iload", type=float, required=True, help="resistive load in A at vref")
    parser.add_argument("--step", type=float, required=True, help="load step in A, 0 for none")
    parser.add_argument("--step-at", type=float, required=True, help="start of the 1 ns edge in s")
    parser.add_argument("--stop", type=float, required=True, help="run length in s")
    parser.add_argument("--seed", type=int)
    parser.add_argument("--offset-counts", type=float, default=0.0,
                        help="raw offset of the pair in states per window, positive when ring a is faster")
    parser.add_argument("--out", required=True)
    parser.add_argument("--time-step", type=float, help="integration step in s")
    args = parser.parse_args(argv)
    try:
        folder = run(args.params, args.out, args.iload, args.stop, args.step, args.step_at, args.seed,
                     args.offset_counts, time_step=args.time_step)
    except ModelError as error:
        print(f"run_model: {error}", file=sys.stderr)
        return 1
    table = str(folder / "wave.txt")
    if args.step != 0:
        return loopmeasure.main(["load_step", "--table", table, "--windows", "25"])
    return loopmeasure.main(["regulation", "--table", table])


if __name__ == "__main__":
    sys.exit(main())
