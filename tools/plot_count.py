#!/usr/bin/env python3
"""Count size against Vout from the model bench's parameter files:
plot_count.py OUT.png PARAMS [PARAMS ...]

One count is the Vout step that moves the demodulated phase difference by one
ring state a window, 1 / (10 T (1 - 2 tau / T) dF/dV) with F = f_out - f_ref.
"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_parameters(path):
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            line = line.split("#")[0].strip()
            if not line:
                continue
            name, separator, text = line.partition("=")
            if not separator:
                raise ValueError(f"{path}:{number}: no '='")
            values[name.strip()] = text.split()
    return values


def count_curve(values):
    window = float(values["window_s"][0])
    tau = float(values["ring_tau_s"][0])
    control = [float(v) for v in values["ring_control_v"]]
    out = [float(v) for v in values["ring_a_out_hz"]]
    ref = [float(v) for v in values["ring_b_ref_hz"]]
    if not (len(control) == len(out) == len(ref)) or len(control) < 2:
        raise ValueError("ring tables of unequal length")
    volts, counts = [], []
    for index in range(len(control) - 1):
        slope = ((out[index + 1] - ref[index + 1]) - (out[index] - ref[index])) / (control[index + 1] - control[index])
        if out[index] <= 0 or slope <= 0:
            continue
        volts.append(0.5 * (control[index] + control[index + 1]))
        counts.append(1e3 / (10 * window * (1 - 2 * tau / window) * slope))
    return volts, counts


def main(argv):
    if len(argv) < 3:
        print(__doc__, file=sys.stderr)
        return 2
    figure, axes = plt.subplots(figsize=(6, 3.5), dpi=100)
    for path in argv[2:]:
        values = read_parameters(path)
        volts, counts = count_curve(values)
        axes.plot(volts, counts, marker="o", markersize=3, linewidth=0.8, label=values["corner"][0])
    axes.axvline(1.2, color="grey", linewidth=0.5)
    axes.axhspan(7, 11, color="grey", alpha=0.15)
    axes.set_xlabel("Vout (V)")
    axes.set_ylabel("one count (mV)")
    axes.set_ylim(0, 30)
    axes.legend()
    figure.tight_layout()
    figure.savefig(argv[1])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
