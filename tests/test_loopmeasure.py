import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loopmeasure  # noqa: E402

PERIOD = 20e-9
VDD = 1.8


def clock(t):
    phase = (t - 10e-9) % PERIOD
    return VDD if 0 <= phase < PERIOD / 2 and t >= 10e-9 else 0.0


def write_table(path, names, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def regulation_table(path, vout_of, code_of, supply=-0.6e-3, load=0.5e-3,
                     release=50e-9, stop=2.1e-6, step=0.05e-9):
    names = ["time", "v(vout)", "v(vref)", "v(clk)", "v(rst_n)", "i(vsupply)", "i(vsense)"]
    names += [f"v(code{bit})" for bit in range(11)]
    rows = []
    count = int(round(stop / step))
    for index in range(count + 1):
        t = index * step
        code = code_of(t)
        bits = [VDD if code >> bit & 1 else 0.0 for bit in range(11)]
        rows.append([t, vout_of(t), 1.2, clock(t), VDD if t >= release else 0.0,
                     supply, load] + bits)
    write_table(path, names, rows)
    return path


def test_regulation_known_signal(tmp_path):
    # settles at 1.21 V with a 4 mV sine on top and the code changing
    # once inside the last 50 windows
    def vout(t):
        if t < 0.5e-6:
            return 1.2 * t / 0.5e-6 + (0.1 if 0.45e-6 < t < 0.5e-6 else 0.0)
        return 1.21 + 0.002 * math.sin(2 * math.pi * t / 100e-9)

    def code(t):
        return 300 if t < 1.7e-6 else 301

    path = regulation_table(tmp_path / "wave.txt", vout, code)
    figures = loopmeasure.regulation(loopmeasure.read_table(path), 50)
    assert figures["vout_error_mv"] == pytest.approx(12.0, abs=0.05)
    assert figures["ripple_mv"] == pytest.approx(4.0, abs=0.05)
    assert figures["code_changes"] == 1
    assert figures["iq_ua"] == pytest.approx(100.0, abs=0.01)
    assert figures["code_final"] == 301
    # vout passes 1.17 V at 0.4875 us, so 0.4375 us after the release
    assert figures["startup_us"] == pytest.approx(0.5 - 0.05, abs=0.005)
    assert figures["startup_overshoot_mv"] == pytest.approx(100.0, abs=1.0)


def test_regulation_error_picks_the_worse_side(tmp_path):
    # a low excursion larger than the high one, then the reverse
    for low, high, worst in ((0.020, 0.005, 20.0), (0.005, 0.020, 20.0)):
        def vout(t, low=low, high=high):
            if 1.5e-6 < t < 1.52e-6:
                return 1.2 - low
            if 1.6e-6 < t < 1.62e-6:
                return 1.2 + high
            return 1.2
        path = regulation_table(tmp_path / "wave.txt", vout, lambda t: 7)
        figures = loopmeasure.regulation(loopmeasure.read_table(path), 50)
        assert figures["vout_error_mv"] == pytest.approx(worst, abs=0.05)
        assert figures["ripple_mv"] == pytest.approx(25.0, abs=0.05)


def test_code_bit_order(tmp_path):
    path = regulation_table(tmp_path / "wave.txt", lambda t: 1.2, lambda t: 0b10000000001)
    figures = loopmeasure.regulation(loopmeasure.read_table(path), 50)
    assert figures["code_final"] == 1025


def test_load_step_known_signal(tmp_path):
    # 1 ns step at 1 us, a 150 mV triangle dip, back to 1.205 V by 1.4 us
    step_at = 1.0e-6

    def vout(t):
        if t < step_at:
            return 1.2
        if t < step_at + 100e-9:
            return 1.2 - 0.15 * (t - step_at) / 100e-9
        if t < step_at + 400e-9:
            return 1.05 + (1.205 - 1.05) * (t - step_at - 100e-9) / 300e-9
        return 1.205

    names = ["time", "v(vout)", "v(vref)", "v(clk)", "i(vstep)"]
    rows = []
    for index in range(int(2.2e-6 / 0.05e-9) + 1):
        t = index * 0.05e-9
        current = 0.8e-3 * min(1.0, max(0.0, (t - step_at) / 1e-9))
        rows.append([t, vout(t), 1.2, clock(t), current])
    write_table(tmp_path / "wave.txt", names, rows)
    figures = loopmeasure.load_step(loopmeasure.read_table(tmp_path / "wave.txt"), 5)
    assert figures["droop_mv"] == pytest.approx(150.0, abs=0.1)
    # 1 % of 1.205 V is 12.05 mV, reached 12.05/155 of 300 ns before 1.4 us
    expected = (400e-9 - 300e-9 * 12.05 / 155.0) * 1e6
    assert figures["settle_us"] == pytest.approx(expected, abs=0.001)


def test_missing_file_fails(tmp_path):
    assert loopmeasure.main(["regulation", "--table", str(tmp_path / "none.txt")]) == 1


def test_garbled_row_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(vout)\n0 1.2\n1e-9 abc\n")
    with pytest.raises(loopmeasure.MeasureError):
        loopmeasure.read_table(path)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "wave.txt"
    write_table(path, ["time", "v(vout)"], [[0, 1.2], [1e-9, 1.2]])
    with pytest.raises(loopmeasure.MeasureError):
        loopmeasure.regulation(loopmeasure.read_table(path), 50)


def test_too_short_run_fails(tmp_path):
    path = regulation_table(tmp_path / "wave.txt", lambda t: 1.2, lambda t: 0, stop=0.5e-6)
    with pytest.raises(loopmeasure.MeasureError):
        loopmeasure.regulation(loopmeasure.read_table(path), 50)


def step_table(path, vout_of, current_of, code_of=lambda t: 0, stop=2.2e-6, step=0.05e-9):
    names = ["time", "v(vout)", "v(vref)", "v(clk)", "i(vstep)"]
    names += [f"v(code{bit})" for bit in range(11)]
    rows = []
    for index in range(int(round(stop / step)) + 1):
        t = index * step
        code = code_of(t)
        bits = [VDD if code >> bit & 1 else 0.0 for bit in range(11)]
        rows.append([t, vout_of(t), 1.2, clock(t), current_of(t)] + bits)
    write_table(path, names, rows)
    return path


def test_load_step_down_and_stillness(tmp_path):
    # 1.3 to 0.5 mA at 1 us: a 60 mV bump back to 1.198 V by 1.3 us, and the code
    # moves twice after the step, once inside the last 20 windows
    step_at = 1.0e-6

    def vout(t):
        if t < step_at:
            return 1.2
        if t < step_at + 50e-9:
            return 1.2 + 0.06 * (t - step_at) / 50e-9
        if t < step_at + 300e-9:
            return 1.26 - 0.062 * (t - step_at - 50e-9) / 250e-9
        return 1.198

    def current(t):
        return 0.8e-3 * min(1.0, max(0.0, (step_at + 1e-9 - t) / 1e-9))

    def code(t):
        return 500 if t < 1.1e-6 else 420 if t < 1.9e-6 else 419

    path = step_table(tmp_path / "wave.txt", vout, current, code)
    figures = loopmeasure.load_step(loopmeasure.read_table(path), 5, still=20)
    assert figures["overshoot_mv"] == pytest.approx(60.0, abs=0.1)
    assert figures["droop_mv"] == pytest.approx(2.0, abs=0.1)
    assert figures["code_changes"] == 1
    # 1 % of 1.198 V is 11.98 mV, reached (62 - 11.98)/62 of 250 ns after 1.05 us
    expected = (50e-9 + 250e-9 * (62 - 11.98) / 62) * 1e6
    assert figures["settle_us"] == pytest.approx(expected, abs=0.001)


def test_load_step_down_after_a_slow_ramp_in(tmp_path):
    # as benches/load_step_down.sp: 0.8 mA ramped in over 200 ns from 0.2 us and
    # released with a 1 ns edge at 1 us, so the current starts and ends at zero
    step_at = 1.0e-6

    def current(t):
        rise = min(1.0, max(0.0, (t - 0.2e-6) / 200e-9))
        return 0.8e-3 * rise * min(1.0, max(0.0, (step_at + 1e-9 - t) / 1e-9))

    def vout(t):
        return 1.25 if step_at < t < step_at + 100e-9 else 1.2

    path = step_table(tmp_path / "wave.txt", vout, current)
    figures = loopmeasure.load_step(loopmeasure.read_table(path), 5)
    assert figures["overshoot_mv"] == pytest.approx(50.0, abs=0.1)
    assert figures["settle_us"] == pytest.approx(0.1, abs=0.001)


def test_load_step_still_needs_windows_after_the_step(tmp_path):
    path = step_table(tmp_path / "wave.txt", lambda t: 1.2,
                      lambda t: 0.8e-3 if t > 1.5e-6 else 0.0)
    with pytest.raises(loopmeasure.MeasureError):
        loopmeasure.load_step(loopmeasure.read_table(path), 5, still=50)


def ramp_table(path, vout_of, code_of, stop=2.2e-6, step=0.05e-9):
    names = ["time", "v(vout)", "v(vref)", "v(clk)", "i(vramp)"]
    names += [f"v(code{bit})" for bit in range(11)]
    rows = []
    for index in range(int(round(stop / step)) + 1):
        t = index * step
        ramp = 0.1e-3 * min(1.0, max(0.0, (t - 1.0e-6) / 1.0e-6))
        code = code_of(t)
        bits = [VDD if code >> bit & 1 else 0.0 for bit in range(11)]
        rows.append([t, vout_of(t), 1.2, clock(t), ramp] + bits)
    write_table(path, names, rows)
    return path


def test_load_ramp_known_signal(tmp_path):
    # before the ramp the code falls by 100 and vout is 50 mV off; neither counts.
    # during the ramp the code climbs by 3, then 7, then 2, and vout spans 1.185 to 1.212 V
    def vout(t):
        if t < 0.9e-6:
            return 1.25
        if 1.3e-6 < t < 1.31e-6:
            return 1.185
        if 1.7e-6 < t < 1.71e-6:
            return 1.212
        return 1.2

    def code(t):
        if t < 0.5e-6:
            return 400
        if t < 1.2e-6:
            return 300
        if t < 1.5e-6:
            return 303
        if t < 1.8e-6:
            return 310
        return 312

    path = ramp_table(tmp_path / "wave.txt", vout, code)
    figures = loopmeasure.load_ramp(loopmeasure.read_table(path))
    assert figures["largest_step_lsb"] == 7
    assert figures["ramp_steps"] == 3
    assert figures["ripple_mv"] == pytest.approx(27.0, abs=0.05)
    assert figures["vout_error_mv"] == pytest.approx(15.0, abs=0.05)


def test_load_ramp_largest_step_either_sign(tmp_path):
    # a fall of 9 before a rise of 4, then a rise of 9 before a fall of 4
    for first, second in ((-9, 4), (9, -4)):
        def code(t, first=first, second=second):
            if t < 1.3e-6:
                return 300
            if t < 1.6e-6:
                return 300 + first
            return 300 + first + second
        path = ramp_table(tmp_path / "wave.txt", lambda t: 1.2, code)
        figures = loopmeasure.load_ramp(loopmeasure.read_table(path))
        assert figures["largest_step_lsb"] == 9


def test_load_ramp_without_ramp_fails(tmp_path):
    path = tmp_path / "wave.txt"
    names = ["time", "v(vout)", "v(vref)", "v(clk)", "i(vramp)"] + [f"v(code{bit})" for bit in range(11)]
    rows = [[index * 1e-9, 1.2, 1.2, clock(index * 1e-9), 0.0] + [0.0] * 11 for index in range(3000)]
    write_table(path, names, rows)
    assert loopmeasure.main(["load_ramp", "--table", str(path)]) == 1
