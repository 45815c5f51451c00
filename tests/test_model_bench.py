import math
import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import model_bench  # noqa: E402
import model_blocks  # noqa: E402
from loopmeasure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
WINDOW = 20e-9
VDD = 1.8


def steady_events(frequency, start, stop, skew=0.0):
    """State changes of a ring at a steady rate whose states last 1 - skew and 1 + skew of the mean."""
    mean = 1 / (10 * frequency)
    events, time, index = [], start, 0
    while time <= stop:
        events.append(time)
        time += mean * (1 - skew if index % 2 == 0 else 1 + skew)
        index += 1
    return events


def write_table(path, names, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return path


# ring rates

def test_whole_periods_with_unequal_states():
    events = steady_events(250e6, 0.0, 100e-9, skew=0.3)
    assert model_blocks.span_frequency(events, 10e-9, 30e-9) == pytest.approx(250e6, rel=1e-9)


def test_slow_ring_over_state_pairs():
    # under one period in the span: 20 MHz gives about six changes in 30 ns
    events = steady_events(20e6, 0.0, 200e-9, skew=0.3)
    assert model_blocks.span_frequency(events, 50e-9, 80e-9) == pytest.approx(20e6, rel=1e-9)


def test_stopped_ring():
    events = [1e-9, 2e-9, 40e-9]
    assert model_blocks.span_frequency(events, 10e-9, 60e-9) == 0.0
    assert model_blocks.span_frequency([], 10e-9, 60e-9) == 0.0


def lagged_pair(edges, held_level, vref, gain, tau, offset, step=5e-12):
    """State changes of two rings whose rates follow their control with a first-order lag, with
    swap low in the first window after edges[0]; ring a carries the offset."""
    start = edges[0] - 40e-9
    controls = {"a": held_level, "b": vref}
    phases = {"a": 0.0, "b": 0.0}
    events = {"a": [], "b": []}
    lag = 1 - math.exp(-step / tau)
    time = start
    while time < edges[-1] + 3e-9:
        window = sum(1 for edge in edges if edge <= time) - 1
        high = window % 2 == 1 if window >= 0 else False
        seen = {"a": vref if high else held_level, "b": held_level if high else vref}
        for ring in "ab":
            controls[ring] += (seen[ring] - controls[ring]) * lag
            rate = 10 * (300e6 + gain * (controls[ring] - vref) + (offset if ring == "a" else 0.0))
            before = phases[ring]
            phases[ring] += rate * step
            if math.floor(phases[ring]) > math.floor(before):
                boundary = math.floor(phases[ring])
                events[ring].append(time + (boundary - before) / rate)
        time += step
    return events


@pytest.mark.parametrize("tau", [0.5e-9, 1.5e-9])
def test_time_constant_from_swapped_count(tau):
    edges = [100e-9 + index * WINDOW for index in range(9)]
    gain, level, vref = 600e6, 1.16, 1.2
    events = lagged_pair(edges, level, vref, gain, tau, offset=4e6)
    held = 10 * WINDOW * gain * (level - vref)
    swapped = model_blocks.demodulated_count(events, edges, 2)
    # the offset alternates in sign and cancels over the even number of windows
    assert swapped == pytest.approx(held * (1 - 2 * tau / WINDOW), rel=0.01)
    assert model_blocks.bias_time_constant(swapped, held, WINDOW) == pytest.approx(tau, rel=0.03)


def test_time_constant_known_answer_and_signs():
    assert model_blocks.bias_time_constant(-4.0, -5.0, WINDOW) == pytest.approx(2e-9)
    with pytest.raises(MeasureError):
        model_blocks.bias_time_constant(4.0, -5.0, WINDOW)
    with pytest.raises(MeasureError):
        model_blocks.bias_time_constant(-6.0, -5.0, WINDOW)
    with pytest.raises(MeasureError):
        model_blocks.bias_time_constant(-1.0, 0.0, WINDOW)


def test_held_count_cancels_offset():
    rates = {(1.16, False): (250e6 + 5e6, 280e6), (1.16, True): (280e6 + 5e6, 250e6)}
    assert model_blocks.held_count(rates, 1.16, WINDOW) == pytest.approx(10 * WINDOW * -30e6)


def test_odd_window_count_fails():
    events = {ring: steady_events(300e6, 0.0, 300e-9) for ring in "ab"}
    edges = [100e-9 + index * WINDOW for index in range(6)]
    with pytest.raises(MeasureError):
        model_blocks.demodulated_count(events, edges, 2)


# staircase

def pwl_value(points, time):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1]


def parse_pwl(text, name):
    line = next(line for line in text.splitlines() if line.startswith(name))
    numbers = [float(value) for value in line.split("pwl(")[1].rstrip(")").split()]
    return list(zip(numbers[::2], numbers[1::2]))


def test_levels_reach_vin_and_hold_vref():
    levels = model_blocks.ring_levels(1.95, 1.2)
    assert levels[0] == 0.6 and levels[-1] == 1.95
    assert {1.16, 1.2, 1.24} <= set(levels)
    assert 1.9 not in levels
    assert levels == sorted(set(levels))


def test_stimulus_follows_schedule():
    levels = model_blocks.ring_levels(1.8, 1.2)
    spans, edges, stop = model_blocks.ring_schedule(levels, WINDOW)
    text = model_blocks.stimulus(spans, edges, stop, VDD, 1.16)
    control, swap = parse_pwl(text, "vctl"), parse_pwl(text, "vswap")
    time = [index * 0.05e-9 for index in range(int(stop / 0.05e-9))]
    control_trace = [pwl_value(control, t) for t in time]
    swap_trace = [pwl_value(swap, t) for t in time]
    model_blocks.check_inputs(time, control_trace, swap_trace, spans, edges, VDD)
    assert len(spans) == 2 * len(levels)
    assert f"stop_time = {stop:.6g}" in text

    # the same run read against a schedule whose swap states are reversed
    reversed_spans = [(start, end, level, not high) for start, end, level, high in spans]
    with pytest.raises(MeasureError):
        model_blocks.check_inputs(time, control_trace, swap_trace, reversed_spans, edges, VDD)


# array, delay and capacitance

def test_delay_of_a_current_step():
    time = [index * 10e-12 for index in range(5001)]
    gate = [VDD if t >= 5.05e-9 else 0.0 for t in time]
    current = [5e-3 if t >= 7.05e-9 else 0.0 for t in time]
    assert model_blocks.switching_delay(time, gate, current, VDD, 5e-9, 25e-9) == pytest.approx(2e-9, abs=20e-12)


def test_delay_counts_ramp_and_feed_through():
    time = [index * 10e-12 for index in range(5001)]
    gate = [VDD if t >= 5.05e-9 else 0.0 for t in time]

    def current(t):
        feed = -4e-3 if 5.05e-9 <= t < 6.05e-9 else 0.0
        return feed + 4e-3 * min(max((t - 6.05e-9) / 2e-9, 0.0), 1.0)

    # 1 ns before the ramp, half the 2 ns ramp, and 4 pC of feed-through at 4 mA
    delay = model_blocks.switching_delay(time, gate, [current(t) for t in time], VDD, 5e-9, 25e-9)
    assert delay == pytest.approx(3e-9, abs=30e-12)


def test_delay_fails_without_a_current_step():
    time = [index * 10e-12 for index in range(5001)]
    gate = [VDD if t >= 5.05e-9 else 0.0 for t in time]
    with pytest.raises(MeasureError):
        model_blocks.switching_delay(time, gate, [-1e-3 if t >= 7e-9 else 0.0 for t in time], VDD, 5e-9, 25e-9)
    with pytest.raises(MeasureError):
        model_blocks.switching_delay(time, [0.0] * len(time), [0.0] * len(time), VDD, 5e-9, 25e-9)


def ramp_run(capacitance, sign=-1):
    time = [index * 20e-12 for index in range(2501)]
    voltage = [1.1 + 0.2 * min(max((t - 30e-9) / 10e-9, 0.0), 1.0) for t in time]
    current = [sign * capacitance * (0.2 / 10e-9 if 30e-9 < t <= 40e-9 else 0.0) for t in time]
    return time, voltage, current


def test_capacitance_from_ramp():
    time, voltage, current = ramp_run(400e-12)
    assert model_blocks.ramp_capacitance(time, voltage, current, 29e-9, 48e-9) == pytest.approx(400e-12, rel=0.01)
    time, voltage, current = ramp_run(200e-12)
    assert model_blocks.ramp_capacitance(time, voltage, current, 29e-9, 48e-9) == pytest.approx(200e-12, rel=0.01)


def test_capacitance_with_swapped_sign_fails():
    time, voltage, current = ramp_run(400e-12, sign=1)
    with pytest.raises(MeasureError):
        model_blocks.ramp_capacitance(time, voltage, current, 29e-9, 48e-9)


def test_switching_table(tmp_path):
    time, voltage, source = ramp_run(400e-12)
    rows = []
    for t, v, i in zip(time, voltage, source):
        gate = VDD if t >= 5.05e-9 else 0.0
        array = 5e-3 if 25.05e-9 > t >= 6.55e-9 else 0.0
        rows.append([t, gate, array, v, i])
    path = write_table(tmp_path / "switching.txt", ["time", "v(gn_step)", "i(vhold)", "v(ramp)", "i(vramp)"], rows)
    delay, capacitance = model_blocks.switching_figures(path, VDD)
    assert delay == pytest.approx(1.5e-9, abs=30e-12)
    assert capacitance == pytest.approx(400e-12, rel=0.01)


def test_array_table(tmp_path):
    names = ["v-sweep", "v(out_full)", "i(vsweep)"]
    points = [index * 0.025 for index in range(73)]
    path = write_table(tmp_path / "array.txt", names, [[v, v, 5e-3 * (1 - (v / 1.8) ** 2)] for v in points])
    vout, current = model_blocks.array_table(path, 1.8)
    assert vout[-1] == pytest.approx(1.8) and current[0] == pytest.approx(5e-3)
    assert current[36] == pytest.approx(3.75e-3)

    # solver noise at vout = vin reads as zero, a reverse current as a failure
    rows = [[v, v, 5e-3 * (1 - v / 1.8) - 1e-15] for v in points]
    assert model_blocks.array_table(write_table(tmp_path / "noise.txt", names, rows), 1.8)[1][-1] == 0.0
    rows[-1][2] = -2e-6
    with pytest.raises(MeasureError):
        model_blocks.array_table(write_table(tmp_path / "reverse.txt", names, rows), 1.8)

    negative = write_table(tmp_path / "negative.txt", names, [[v, v, -5e-3 * (1 - v / 1.8)] for v in points])
    with pytest.raises(MeasureError):
        model_blocks.array_table(negative, 1.8)
    with pytest.raises(MeasureError):
        model_blocks.array_table(path, 1.95)


def test_garbled_or_missing_tables_fail(tmp_path):
    with pytest.raises(MeasureError):
        model_blocks.read_columns(tmp_path / "absent.txt", ["i(vsweep)"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("v-sweep i(vsweep)\n0 1e-3\n0.025 nonsense\n")
    with pytest.raises(MeasureError):
        model_blocks.read_columns(garbled, ["i(vsweep)"])
    short = tmp_path / "short.txt"
    short.write_text("v-sweep i(vsweep)\n0 1e-3\n0.025\n")
    with pytest.raises(MeasureError):
        model_blocks.read_columns(short, ["i(vsweep)"])
    with pytest.raises(MeasureError):
        model_blocks.read_columns(garbled, ["i(vhold)"])


def test_clock_period(tmp_path):
    assert model_blocks.clock_period(ROOT / "benches" / "loop_stimulus.spice") == pytest.approx(20e-9)
    other = tmp_path / "stimulus.spice"
    other.write_text("vclock clk_source 0 pulse(0 {vdd} 10n 200p 200p 19.8n 40n)\n")
    assert model_blocks.clock_period(other) == pytest.approx(40e-9)
    other.write_text("vclock clk_source 0 {vdd}\n")
    with pytest.raises(MeasureError):
        model_blocks.clock_period(other)


def test_spice_numbers():
    assert model_blocks.spice_number("20n") == pytest.approx(20e-9)
    assert model_blocks.spice_number("1.5meg") == pytest.approx(1.5e6)
    assert model_blocks.spice_number("2e-3") == pytest.approx(2e-3)
    with pytest.raises(MeasureError):
        model_blocks.spice_number("{period}")


def test_simulator_error_fails_the_run(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text("#!/bin/sh\necho 'Error: unknown subckt: ring_pair'\nexit 0\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    (tmp_path / "deck.sp").write_text("title\n.end\n")
    with pytest.raises(model_blocks.SimulationError):
        model_blocks.run_ngspice(tmp_path, "deck.sp")
    fake.write_text("#!/bin/sh\nexit 1\n")
    with pytest.raises(model_blocks.SimulationError):
        model_blocks.run_ngspice(tmp_path, "deck.sp")


# figures of the bench

def test_droop_error():
    assert model_bench.droop_error_pct(180.0, 200.0) == pytest.approx(10.0)
    assert model_bench.droop_error_pct(220.0, 200.0) == pytest.approx(10.0)
    assert model_bench.droop_error_pct(100.0, 200.0) == pytest.approx(50.0)
    with pytest.raises(MeasureError):
        model_bench.droop_error_pct(180.0, 0.0)


def test_worst_instants_of_the_corners():
    assert model_bench.worst_instant(27, 1.8) == pytest.approx(18e-9)
    assert model_bench.worst_instant(-20, 1.6) == pytest.approx(5e-9)
    assert model_bench.worst_instant(100, 1.6) == pytest.approx(16e-9)
    assert model_bench.worst_instant(-20, 1.95) == pytest.approx(18e-9)


def test_figure_from_runner_output():
    text = "droop_mv = 174.8\novershoot_mv = 13.8\nsettle_us = 1.14\n"
    assert model_bench.figure(text, "droop_mv") == pytest.approx(174.8)
    for bad in ("overshoot_mv = 13.8\n", "droop_mv = 1\ndroop_mv = 2\n", "droop_mv = nan\n", "droop_mv = x\n"):
        with pytest.raises(MeasureError):
            model_bench.figure(bad, "droop_mv")


def test_step_deck_keeps_the_stimulus(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "run.spice").write_text(".include $ROOT/benches/inner.spice\nxcore vout ldo_core\n")
    (tmp_path / "benches" / "inner.spice").write_text('.model ctl d_cosim sim_args=["$ROOT/build/x.vvp"]\n')
    source = ("load step\n\n.param stop_time = 4.2u\nbstep step 0 i = 0.8m\n"
              ".include $ROOT/benches/run.spice\n\n.end\n")
    deck = model_bench.step_deck(source, tmp_path, 2.91e-6)
    lines = deck.splitlines()
    assert ".param stop_time = 2.91e-06" in lines and "4.2u" not in deck
    assert "bstep step 0 i = 0.8m" in lines
    assert f'sim_args=["{tmp_path}/build/x.vvp"]' in deck and "$ROOT" not in deck
    assert lines[-1] == ".end" and lines.count(".end") == 1
    with pytest.raises(model_blocks.SimulationError):
        model_bench.step_deck("load step\nbstep step 0 i = 0.8m\n.end\n", tmp_path, 2.91e-6)
    with pytest.raises(model_blocks.SimulationError):
        model_bench.step_deck("load step\n.param stop_time = 1u\n.include $ROOT/benches/absent.spice\n",
                              tmp_path, 2.91e-6)


def test_bench_needs_signoff_settings(monkeypatch):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VREF", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main(["--blocks-only"]) == 1
