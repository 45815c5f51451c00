#!/usr/bin/env python3
"""Plot Vout and the integrator code of a regulation run: plot_regulation.py RUNDIR OUT.png"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loopmeasure  # noqa: E402


def main():
    if len(sys.argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    tables = sorted(Path(sys.argv[1]).glob("spec/regulation/*/wave.txt"))
    if not tables:
        print(f"no regulation run under {sys.argv[1]}", file=sys.stderr)
        return 1
    table = loopmeasure.read_table(tables[0])
    time = [t * 1e6 for t in table["time"]]
    high = max(table["v(clk)"])
    codes = loopmeasure.codes_from_bits(table, 11, high)

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=100)
    upper.plot(time, table["v(vout)"], linewidth=0.8)
    upper.axhline(1.2, color="grey", linewidth=0.5)
    upper.set_ylabel("Vout (V)")
    upper.set_title(f"regulation, {tables[0].parent.name}")
    lower.step(time, codes, linewidth=0.8, where="post")
    lower.set_ylabel("code")
    lower.set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(sys.argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main())
