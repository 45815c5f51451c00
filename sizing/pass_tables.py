#!/usr/bin/env python3

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "sizing" / "pass"
TABLES = ROOT / "sizing" / "tables"
LIBRARY = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"

VOUT = 1.2
TYPICAL_VIN = 1.8
DIFFUSION = 0.29

# name, process, vin, temperature
CONDITIONS = [
    ("ss_cold", "ss", 1.6, -20),
    ("ss_hot", "ss", 1.6, 100),
    ("tt", "tt", 1.8, 27),
    ("ff_cold", "ff", 1.95, -20),
    ("ff_hot", "ff", 1.95, 100),
    ("ff_low_hot", "ff", 1.6, 100),
    ("ss_high_cold", "ss", 1.95, -20),
]

WIDTHS = [0.42, 0.55, 0.84]
LENGTHS = [1.0, 2.0, 3.0, 4.0, 4.5, 5.0, 5.15, 5.5, 6.0, 7.0, 8.0]
FINGERS = [1, 2, 4, 8, 16, 32, 64]

UNIT_WIDTH = 0.55
UNIT_LENGTH = 5.15

# units, nfet width, pfet width, fingers of each
DRIVERS = [
    (64, 1.0, 2.5, 1), (64, 2.0, 5.0, 2), (64, 2.5, 6.0, 2), (64, 3.0, 7.5, 3), (64, 4.0, 10.0, 4),
    (32, 1.0, 2.5, 1), (32, 1.25, 3.0, 1), (32, 2.0, 5.0, 2),
    (16, 0.5, 1.25, 1), (16, 0.62, 1.5, 1), (16, 1.0, 2.5, 1),
    (8, 0.42, 1.0, 1), (4, 0.42, 1.0, 1), (2, 0.42, 1.0, 1), (1, 0.42, 1.0, 1),
]
DRIVER_LENGTH = 0.15
DRIVER_CONDITIONS = ["ss_cold", "tt", "ff_cold"]

# the full_code bench outside the signoff corners
CROSSINGS = [
    ("ff_low_hot", "ff", 1.6, 100),
    ("ss_high_cold", "ss", 1.95, -20),
    ("ss_high_hot", "ss", 1.95, 100),
    ("ff_hot", "ff", 1.95, 100),
]
BENCH_FIGURES = ["iout_ma", "iunit_ua", "ileak_na", "segment_fall_ns", "segment_rise_ns"]

# library section for each capacitor corner
CAPACITOR_CORNERS = [("nominal", "tt"), ("low", "ll"), ("high", "hh")]
CAPACITOR_TARGET = 400e-12

CODES = 2047
UNIT_MIN_SS_COLD = 1.23e-6
FULL_MIN_SS_HOT = 2.2e-3
UNIT_MAX_FF_COLD = 4.2e-6


def junctions(width, fingers):
    """Drain and source areas and perimeters for fingers with shared diffusion."""
    finger = width / fingers
    drains = (fingers + 1) // 2
    sources = (fingers + 2) // 2
    return {
        "ad": drains * finger * DIFFUSION,
        "as": sources * finger * DIFFUSION,
        "pd": 2 * drains * (finger + DIFFUSION),
        "ps": 2 * sources * (finger + DIFFUSION),
    }


def device_line(name, drain, gate, width, length, fingers):
    area = junctions(width, fingers)
    return (f"x{name} {drain} {gate} vin vin sky130_fd_pr__pfet_01v8 w={width:.4g} l={length:.4g} nf={fingers} "
            f"ad={area['ad']:.5g} as={area['as']:.5g} pd={area['pd']:.5g} ps={area['ps']:.5g}")


def deck(process, vin, temperature, devices):
    lines = [f"pass unit table {process} {vin} {temperature}",
             f".lib {LIBRARY} {process}",
             f".temp {temperature}",
             f"vin vin 0 {vin}"]
    for index, (width, length, fingers) in enumerate(devices):
        lines.append(f"vd{index} d{index} 0 {VOUT}")
        lines.append(f"vg{index} g{index} 0 pwl(0 0 1n 0 2n {vin} 30n {vin})")
        lines.append(device_line(index, f"d{index}", f"g{index}", width, length, fingers))
    lines += [".control", "op"]
    for index in range(len(devices)):
        lines.append(f"let on{index} = i(vd{index})")
        lines.append(f"echo on {index} $&on{index}")
    lines.append("tran 10p 30n")
    for index in range(len(devices)):
        lines.append(f"meas tran charge{index} integ i(vg{index}) from=0 to=30n")
        lines.append(f"let off{index} = i(vd{index})[length(time) - 1]")
        lines.append(f"echo charge {index} $&charge{index}")
        lines.append(f"echo off {index} $&off{index}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def simulate(name, process, vin, temperature, devices):
    output = run(f"unit_{name}", deck(process, vin, temperature, devices))
    return indexed(f"unit_{name}", output, ["on", "charge", "off"], len(devices))


def driver_deck(process, vin, temperature):
    lines = [f"pass driver edges {process} {vin} {temperature}",
             f".lib {LIBRARY} {process}",
             f".temp {temperature}",
             f"vin vin 0 {vin}",
             "vout vout 0 1.2",
             f"vgn gn_source 0 pwl(0 0 2n 0 2.1n {vin} 12n {vin} 12.1n 0)"]
    for index, (units, nfet, pfet, fingers) in enumerate(DRIVERS):
        nfet_area = junctions(nfet, fingers)
        pfet_area = junctions(pfet, fingers)
        lines += [
            f"rgn{index} gn_source gn{index} 100",
            f"vs{index} s{index} 0 {vin}",
            f"xp{index} g{index} gn{index} s{index} s{index} sky130_fd_pr__pfet_01v8 w={pfet} l={DRIVER_LENGTH} nf={fingers} "
            + " ".join(f"{key}={value:.5g}" for key, value in pfet_area.items()),
            f"xn{index} g{index} gn{index} 0 0 sky130_fd_pr__nfet_01v8 w={nfet} l={DRIVER_LENGTH} nf={fingers} "
            + " ".join(f"{key}={value:.5g}" for key, value in nfet_area.items()),
            device_line(f"load{index}", "vout", f"g{index}", UNIT_WIDTH * units, UNIT_LENGTH, units),
        ]
    lines += [".control", "tran 2p 22n"]
    for index in range(len(DRIVERS)):
        lines += [
            f"meas tran fall{index} trig v(g{index}) val={0.9 * vin} fall=1 targ v(g{index}) val={0.1 * vin} fall=1",
            f"meas tran rise{index} trig v(g{index}) val={0.1 * vin} rise=1 targ v(g{index}) val={0.9 * vin} rise=1",
            f"meas tran through{index} integ i(vs{index}) from=2n to=10n",
            f"meas tran charge{index} integ i(vs{index}) from=12n to=20n",
            f"echo fall {index} $&fall{index}",
            f"echo rise {index} $&rise{index}",
            f"echo through {index} $&through{index}",
            f"echo charge {index} $&charge{index}",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def driver_edges(name, process, vin, temperature):
    output = run(f"driver_{name}", driver_deck(process, vin, temperature))
    return indexed(f"driver_{name}", output, ["fall", "rise", "through", "charge"], len(DRIVERS))


def run(name, text):
    path = WORK / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=WORK, capture_output=True, text=True)
    (WORK / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.exit(f"ngspice failed for {name}, see {path.with_suffix('.log')}")
    return result.stdout


def indexed(name, output, kinds, count):
    values = {kind: {} for kind in kinds}
    for kind, index, number in re.findall(r"^(\w+) (\d+) ([-+0-9.eE]+)$", output, re.M):
        if kind in values:
            values[kind][int(index)] = float(number)
    for kind, found in values.items():
        if sorted(found) != list(range(count)):
            sys.exit(f"{name}: {kind} missing for some devices, see {WORK / name}.log")
    return values


def figures(name, output, wanted):
    found = dict(re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", output, re.M))
    missing = [figure for figure in wanted if figure not in found]
    if missing or re.search(r"failed", output, re.I):
        sys.exit(f"{name}: no value for {', '.join(missing) or 'a failed measure'}, see {WORK / name}.log")
    return {figure: float(found[figure]) for figure in wanted}


def full_code(name, process, vin, temperature):
    title, *body = (ROOT / "benches" / "full_code.sp").read_text().splitlines()
    header = [title,
              f".lib {LIBRARY} {process}",
              f".temp {temperature}",
              f".param vdd={vin}",
              ".param vref=1.2",
              f".include {ROOT / 'cells' / 'pass_driver.spice'}",
              f".include {ROOT / 'cells' / 'pass_array.spice'}"]
    output = run(f"full_code_{name}", "\n".join(header + body) + "\n")
    return figures(f"full_code_{name}", output, BENCH_FIGURES)


def capacitance(section):
    # a 1 V/us ramp draws C times 1e6 through the source
    text = "\n".join([
        f"output_cap {section}",
        f".lib {LIBRARY} {section}",
        f".include {ROOT / 'cells' / 'output_cap.spice'}",
        "vtest vout 0 pwl(0 0 1u 1)",
        "xcap vout 0 output_cap",
        ".tran 10n 1u",
        ".meas tran current avg i(vtest) from=0.2u to=0.8u",
        ".meas tran cap_pf param='-current/1e6*1e12'",
        ".end", ""])
    output = run(f"output_cap_{section}", text)
    return figures(f"output_cap_{section}", output, ["cap_pf"])["cap_pf"] * 1e-12


def write(path, script_line, header, rows):
    text = [f"# generated by sizing/pass_tables.py ({script_line})", ",".join(header)]
    text += [",".join(row) for row in rows]
    path.write_text("\n".join(text) + "\n")


def main():
    WORK.mkdir(parents=True, exist_ok=True)
    TABLES.mkdir(parents=True, exist_ok=True)
    (WORK / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")

    geometries = [(width, length, 1) for width in WIDTHS for length in LENGTHS]
    scaling = [(UNIT_WIDTH * fingers, UNIT_LENGTH, fingers) for fingers in FINGERS]
    devices = geometries + scaling

    results = {}
    for name, process, vin, temperature in CONDITIONS:
        print(f"running {name}", flush=True)
        results[name] = simulate(name, process, vin, temperature, devices)

    # unit current against geometry
    header = ["w_um", "l_um"] + [f"ion_{name}_ua" for name, *_ in CONDITIONS[:4]]
    header += ["ratio_ff_ss", "full_ss_hot_ma", "off_2047_ff_hot_ua", "cgate_tt_ff", "area_um2"]
    rows = []
    for index, (width, length, _) in enumerate(geometries):
        on = {name: results[name]["on"][index] for name, *_ in CONDITIONS}
        charge = abs(results["tt"]["charge"][index])
        row = [f"{width:.2f}", f"{length:.2f}"]
        row += [f"{on[name] * 1e6:.3f}" for name, *_ in CONDITIONS[:4]]
        row += [f"{on['ff_cold'] / on['ss_cold']:.2f}",
                f"{on['ss_hot'] * CODES * 1e3:.3f}",
                f"{results['ff_hot']['off'][index] * CODES * 1e6:.3f}",
                f"{charge / TYPICAL_VIN * 1e15:.2f}",
                f"{width * length:.2f}"]
        rows.append(row)
    conditions = ", ".join(f"{name} {process} {vin} V {temperature} C" for name, process, vin, temperature in CONDITIONS[:4])
    write(TABLES / "pass_unit.csv",
          f"single-finger pfet_01v8, vout {VOUT} V, gate at 0 V; {conditions}; "
          "cgate is the gate charge of a 0 to vin swing over vin", header, rows)

    # finger scaling of the chosen unit
    header = ["units"] + [f"per_unit_{name}_ua" for name, *_ in CONDITIONS] + ["cgate_tt_ff"]
    rows = []
    for offset, fingers in enumerate(FINGERS):
        index = len(geometries) + offset
        row = [str(fingers)]
        row += [f"{results[name]['on'][index] / fingers * 1e6:.4f}" for name, *_ in CONDITIONS]
        row.append(f"{abs(results['tt']['charge'][index]) / TYPICAL_VIN * 1e15:.1f}")
        rows.append(row)
    write(TABLES / "pass_fingers.csv",
          f"unit w {UNIT_WIDTH} um l {UNIT_LENGTH} um as nf fingers, vout {VOUT} V", header, rows)

    # driver edges on their own segment or bit
    edges = {}
    for name, process, vin, temperature in CONDITIONS:
        if name in DRIVER_CONDITIONS:
            print(f"running driver {name}", flush=True)
            edges[name] = driver_edges(name, process, vin, temperature)
    header = ["units", "wn_um", "wp_um"]
    for name in DRIVER_CONDITIONS:
        header += [f"fall_{name}_ns", f"rise_{name}_ns", f"through_{name}_pct"]
    rows = []
    for index, (units, nfet, pfet, _) in enumerate(DRIVERS):
        row = [str(units), f"{nfet:.2f}", f"{pfet:.2f}"]
        for name in DRIVER_CONDITIONS:
            found = edges[name]
            # crowbar charge while the line falls, against the charge drawn to raise it
            through = abs(found["through"][index]) / abs(found["charge"][index]) * 100
            row += [f"{found['fall'][index] * 1e9:.3f}", f"{found['rise'][index] * 1e9:.3f}", f"{through:.1f}"]
        rows.append(row)
    write(TABLES / "pass_driver.csv",
          f"inverter l {DRIVER_LENGTH} um on vin loaded by its unit-width pfet, 10-90 edges, input edges 100 ps through 100 ohm",
          header, rows)

    # full_code bench at the crossings
    rows = []
    for name, process, vin, temperature in CROSSINGS:
        print(f"running full_code {name}", flush=True)
        found = full_code(name, process, vin, temperature)
        rows.append([name, process, f"{vin}", f"{temperature}"] + [f"{found[figure]:.4g}" for figure in BENCH_FIGURES])
    write(TABLES / "full_code_crossings.csv", "benches/full_code.sp in plain ngspice, nominal passives",
          ["condition", "process", "vin", "temp"] + BENCH_FIGURES, rows)

    # output capacitor
    rows = []
    for corner, section in CAPACITOR_CORNERS:
        print(f"running output_cap {corner}", flush=True)
        value = capacitance(section)
        rows.append([corner, section, f"{value * 1e12:.2f}", f"{(value / CAPACITOR_TARGET - 1) * 100:+.2f}"])
    write(TABLES / "output_cap.csv", "cells/output_cap.spice, charging current of a 1 V/us ramp, 27 C",
          ["capacitor_corner", "library_section", "cap_pf", "error_pct"], rows)

    # chosen unit against its budget
    unit = geometries.index((UNIT_WIDTH, UNIT_LENGTH, 1))
    on = {name: results[name]["on"][unit] for name, *_ in CONDITIONS}
    checks = [
        ("unit_ss_cold_ua", on["ss_cold"] * 1e6, on["ss_cold"] >= UNIT_MIN_SS_COLD),
        ("full_ss_hot_ma", on["ss_hot"] * CODES * 1e3, on["ss_hot"] * CODES >= FULL_MIN_SS_HOT),
        ("unit_ff_cold_ua", on["ff_cold"] * 1e6, on["ff_cold"] <= UNIT_MAX_FF_COLD),
    ]
    for name, value, passed in checks:
        print(f"{name} = {value:.4g} {'ok' if passed else 'MISSED'}")
    if not all(passed for *_, passed in checks):
        sys.exit("the chosen unit misses its budget")


if __name__ == "__main__":
    main()
