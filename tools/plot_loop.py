#!/usr/bin/env python3
"""Plots of the loop benches: plot_loop.py startup|ripple|step RUNDIR OUT.png

RUNDIR is the --out folder of a signoff sim run of the regulation bench (startup,
ripple) or of the load_step bench (step).
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loopmeasure  # noqa: E402

BENCH = {"startup": "regulation", "ripple": "regulation", "step": "load_step"}
WINDOW = 20e-9


def table_of(run, bench):
    tables = sorted(Path(run).glob(f"spec/{bench}/*/wave.txt"))
    if not tables:
        raise SystemExit(f"no {bench} run under {run}")
    return tables[0], loopmeasure.read_table(tables[0])


def span(table, start, stop):
    rows = [index for index, t in enumerate(table["time"]) if start <= t <= stop]
    if not rows:
        raise SystemExit("the run does not reach the plotted span")
    return rows


def main():
    if len(sys.argv) != 4 or sys.argv[1] not in BENCH:
        print(__doc__, file=sys.stderr)
        return 2
    kind, run, out = sys.argv[1:]
    path, table = table_of(run, BENCH[kind])
    time = table["time"]
    vout = table["v(vout)"]
    high = max(table["v(clk)"])

    # the code read in the middle of every window, since its bits change a few ps apart
    edges = loopmeasure.rising_edges(time, table["v(clk)"], high / 2)
    windows = list(zip(edges, edges[1:]))
    codes = loopmeasure.window_codes(table, windows, high)
    starts = [start for start, _ in windows]

    # whole run, the last 50 windows, or 0.3 us before to 1.5 us after the step
    if kind == "startup":
        rows = span(table, 0, time[-1])
        title = "start-up and hold"
    elif kind == "ripple":
        rows = span(table, time[-1] - 50 * WINDOW, time[-1])
        title = "last 50 windows"
    else:
        instant = loopmeasure.step_instant(time, table["i(vstep)"])
        rows = span(table, instant - 0.3e-6, instant + 1.5e-6)
        title = "0.5 to 1.3 mA load step"

    scale = 1e6
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=100)
    upper.plot([time[i] * scale for i in rows], [vout[i] * 1e3 for i in rows], linewidth=0.8)
    upper.axhline(1200, color="grey", linewidth=0.5)
    upper.set_ylabel("Vout (mV)")
    upper.set_title(f"{title}, {path.parent.name}")
    shown = [index for index, start in enumerate(starts) if time[rows[0]] <= start <= time[rows[-1]]]
    lower.step([starts[i] * scale for i in shown], [codes[i] for i in shown], linewidth=0.8, where="post")
    lower.set_ylabel("code")
    lower.set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
