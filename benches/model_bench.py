#!/usr/bin/env python3
"""Droop of the real-number loop model against the transistor loop, at the corner that signoff sets.

Usage: model_bench.py [--blocks-only]
"""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import loopmeasure
from loopmeasure import MeasureError
from model_blocks import ROOT, SimulationError, corner_from_environment, prepare, run_ngspice, write_parameters

STEP_EDGE = 2.49e-6
ILOAD = 0.5e-3
STEP = 0.8e-3
INSTANTS = [index * 2e-9 for index in range(10)]
MODEL_STOP = 3.12e-6
MODEL_TIMEOUT_S = 600
TRANSISTOR_TAIL = 0.4e-6
TRANSISTOR_WINDOWS = 10
TRANSISTOR_TIMEOUT_S = 3600
INSTANT_TOLERANCE = 0.2e-9


def worst_instant(temperature, supply):
    """The step instant after the clk edge that benches/load_step.sp uses at a corner, told apart
    there by temperature and supply; the transistor run checks it against its own step."""
    if temperature > 50:
        return 16e-9
    if temperature < 0:
        return 18e-9 if supply > 1.9 else 5e-9
    return 18e-9


def figure(text, name):
    values = []
    for line in text.splitlines():
        match = re.fullmatch(rf"\s*{re.escape(name)}\s*=\s*(\S+)\s*", line)
        if match:
            try:
                values.append(float(match.group(1)))
            except ValueError as error:
                raise MeasureError(f"{name}: {error}") from error
    if len(values) != 1 or not math.isfinite(values[0]):
        raise MeasureError(f"expected one finite {name}, found {values}")
    return values[0]


def expand(text, root):
    """The deck's text with every $ROOT include inlined, as signoff does for its own decks, since
    a command bench's deck gets no such help and d_cosim takes its path literally."""
    lines = []
    for line in text.splitlines():
        match = re.fullmatch(r"\s*\.include\s+\"?\$ROOT/([^\s\"]+)\"?\s*", line, re.IGNORECASE)
        if match:
            path = root / match.group(1)
            try:
                included = path.read_text()
            except OSError as error:
                raise SimulationError(f"cannot include {path}: {error}") from error
            lines += [f"* from {match.group(1)}", expand(included, root)]
        else:
            lines.append(line.replace("$ROOT", str(root)))
    return "\n".join(lines)


def step_deck(source, root, stop):
    """benches/load_step.sp with its stop time replaced, behind the corner's header and netlist."""
    body = source.splitlines()[1:]
    stops = [index for index, line in enumerate(body)
             if re.match(r"\s*\.param\s+stop_time\s*=", line, re.IGNORECASE)]
    if len(stops) != 1:
        raise SimulationError(f"load_step.sp sets stop_time {len(stops)} times")
    body[stops[0]] = f".param stop_time = {stop:.6g}"
    body = [line for line in body if not re.fullmatch(r"\s*\.end\s*", line, re.IGNORECASE)]
    return ("model bench: the load step of benches/load_step.sp, stopped after the droop\n"
            ".include header.spice\n.include cells.spice\n"
            + expand("\n".join(body), root) + "\n.end\n")


def transistor_droop(setting, instant):
    folder = setting["out"] / "transistor"
    prepare(folder, setting["header"], setting["netlist"])
    stop = STEP_EDGE + instant + TRANSISTOR_TAIL
    (folder / "step.sp").write_text(step_deck((ROOT / "benches" / "load_step.sp").read_text(), ROOT, stop))
    run_ngspice(folder, "step.sp", TRANSISTOR_TIMEOUT_S)

    table = loopmeasure.read_table(folder / "wave.txt")
    time = loopmeasure.column(table, "time")
    if time[-1] < stop * (1 - 1e-6):
        raise MeasureError(f"the transistor run ends at {time[-1]:.4g} s, before {stop:.4g} s")
    step_time = loopmeasure.step_instant(time, loopmeasure.column(table, "i(vstep)"))
    if abs(step_time - STEP_EDGE - instant) > INSTANT_TOLERANCE:
        raise MeasureError(f"the transistor step starts at {step_time:.5g} s, "
                           f"not {STEP_EDGE + instant:.5g} s as expected at this corner")
    return loopmeasure.load_step(table, TRANSISTOR_WINDOWS)["droop_mv"]


def model_droop(parameters, instant, folder, seed):
    runner = ROOT / "model" / "run_model.py"
    if not runner.is_file():
        raise SimulationError(f"{runner} is not there")
    folder.mkdir(parents=True, exist_ok=True)
    command = [sys.executable, str(runner), "--params", str(parameters),
               "--iload", f"{ILOAD:.6g}", "--step", f"{STEP:.6g}",
               "--step-at", f"{STEP_EDGE + instant:.6g}", "--stop", f"{MODEL_STOP:.6g}",
               "--seed", seed, "--out", str(folder)]
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=MODEL_TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"the model ran past {MODEL_TIMEOUT_S} s at {instant * 1e9:g} ns") from error
    (folder / "run_model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = " ".join(result.stderr.strip().splitlines()[-3:])
        raise SimulationError(f"the model failed at {instant * 1e9:g} ns (exit {result.returncode}): {tail}")
    return figure(result.stdout, "droop_mv")


def droop_error_pct(model, transistor):
    if not transistor > 0:
        raise MeasureError(f"transistor droop {transistor:.4g} mV")
    return 100 * abs(model - transistor) / transistor


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(blocks_only):
    setting = corner_from_environment()
    try:
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        raise SimulationError(f"SIGNOFF_TEMP: {error}") from error
    seed = os.environ.get("SIGNOFF_SEED") or "1"
    instant = worst_instant(temperature, setting["vin"])
    spent = {}

    begin = cpu_seconds()
    parameters = setting["out"] / "model_parameters.txt"
    write_parameters(setting, parameters)
    spent["blocks"] = cpu_seconds() - begin

    begin = cpu_seconds()
    instants = list(INSTANTS)
    if all(abs(instant - other) > 1e-12 for other in INSTANTS):
        instants.append(instant)
    droops = {}
    for at in instants:
        droops[at] = model_droop(parameters, at, setting["out"] / f"model_{at * 1e9:04.1f}ns", seed)
    spent["model"] = cpu_seconds() - begin
    model = next(value for at, value in droops.items() if abs(at - instant) <= 1e-12)

    figures = {"droop_model_mv": model, "droop_model_spread_mv": max(droops.values()) - min(droops.values())}
    if not blocks_only:
        begin = cpu_seconds()
        transistor = transistor_droop(setting, instant)
        spent["transistor"] = cpu_seconds() - begin
        figures["droop_tran_mv"] = transistor
        figures["droop_error_pct"] = droop_error_pct(model, transistor)

    print("model_bench: model droop by instant: "
          + ", ".join(f"{at * 1e9:g} ns {value:.1f} mV" for at, value in sorted(droops.items())), file=sys.stderr)
    print("model_bench: CPU time " + ", ".join(f"{name} {seconds:.1f} s" for name, seconds in spent.items()),
          file=sys.stderr)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--blocks-only", action="store_true",
                        help="block simulations and the model only, without the transistor load step")
    args = parser.parse_args(argv)
    try:
        figures = run(args.blocks_only)
    except (MeasureError, SimulationError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
