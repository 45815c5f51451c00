import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import loopmeasure  # noqa: E402
import records  # noqa: E402
import run_model  # noqa: E402

OPEN = ROOT / "tests" / "cases" / "model_open.txt"
LOOP = ROOT / "tests" / "cases" / "model_loop.txt"


def windows_of(folder):
    lines = (folder / "windows.txt").read_text().splitlines()
    names = lines[0].split()
    return [dict(zip(names, map(float, line.split()))) for line in lines[1:]]


def test_reset_decay(tmp_path):
    # every switch off: 1.2 V on 40 pF into 2400 ohm
    folder = run_model.run(OPEN, tmp_path, 0.5e-3, 300e-9, hold_reset=True, vout_start=1.2)
    table = loopmeasure.read_table(folder / "wave.txt")
    time, vout = table["time"], table["v(vout)"]
    for instant in (96e-9, 192e-9, 288e-9):
        expected = 1.2 * math.exp(-instant / (2400 * 40e-12))
        assert loopmeasure.value_at(time, vout, instant) == pytest.approx(expected, rel=2e-3)
    assert max(table["v(code0)"]) == 0.0
    assert max(table["i(vsupply)"]) == 0.0


def test_constant_code(tmp_path):
    # 1000 units of 2 uA (1 - v / 2) into 2400 ohm: v = 4.8 (1 - v / 2), so v = 4.8 / 3.4
    folder = run_model.run(OPEN, tmp_path, 0.5e-3, 400e-9, hold_reset=True, hold_units=1000)
    table = loopmeasure.read_table(folder / "wave.txt")
    assert table["v(vout)"][-1] == pytest.approx(4.8 / 3.4, rel=1e-3)
    assert -table["i(vsupply)"][-1] == pytest.approx(table["i(vsense)"][-1], rel=1e-3)


def test_held_code_load_step(tmp_path):
    # 500 units hold 1.2 V, and 0.2 mA more pulls it 480 mV down over many RC
    step_at = 200e-9
    folder = run_model.run(LOOP, tmp_path, 0.5e-3, 8e-6, step=0.2e-3, step_at=step_at, hold_reset=True,
                           hold_units=500, vout_start=1.2)
    table = loopmeasure.read_table(folder / "wave.txt")
    figures = loopmeasure.load_step(table, 25)
    assert figures["droop_mv"] == pytest.approx(480 * (1 - math.exp(-7.8e-6 / 960e-9)), rel=5e-3)
    assert loopmeasure.step_instant(table["time"], table["i(vstep)"]) == pytest.approx(step_at, abs=0.2e-9)


def test_ring_advance_swap_and_offset(tmp_path):
    # starved by vout at 300 MHz, by vref at 250 MHz, tau 2 ns: the vout window gains
    # 10 (f_out T - (f_out - f_ref) tau (1 - e) / (1 + e)) states with e = exp(-T / tau)
    decay = math.exp(-10)
    vout_window = 10 * (300e6 * 20e-9 - 50e6 * 2e-9 * (1 - decay) / (1 + decay))
    ref_window = 10 * (250e6 * 20e-9 + 50e6 * 2e-9 * (1 - decay) / (1 + decay))
    for offset, scale_b in ((0.0, 1.0), (5.0, 0.9)):
        folder = run_model.run(OPEN, tmp_path / f"offset{offset:g}", 0.5e-3, 1.5e-6, wave=False, windows=True,
                               offset_counts=offset, seed=3)
        rows = windows_of(folder)[10:70]
        for ring, side in (("states_a", 0), ("states_b", 1)):
            scale = scale_b if side else 1.0
            by_vout = [b[ring] - a[ring] for a, b in zip(rows, rows[1:]) if b["swap"] == side]
            by_vref = [b[ring] - a[ring] for a, b in zip(rows, rows[1:]) if b["swap"] != side]
            assert sum(by_vout) / len(by_vout) == pytest.approx(scale * vout_window, abs=0.3)
            assert sum(by_vref) / len(by_vref) == pytest.approx(scale * ref_window, abs=0.3)


def test_closed_loop(tmp_path):
    # 0.5 mA of 1 uA units, held within the hold zone of about 2.5 counts of 12.5 mV
    result = subprocess.run([sys.executable, str(ROOT / "model" / "run_model.py"), "--params", str(LOOP),
                             "--iload", "0.5e-3", "--step", "0", "--step-at", "0", "--stop", "3.5e-6",
                             "--out", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert 475 <= int(figures["code_final"]) <= 525
    assert float(figures["vout_error_mv"]) < 35
    assert float(figures["startup_us"]) < 3.0


def broken(tmp_path, change):
    lines = [line for line in LOOP.read_text().splitlines()]
    path = tmp_path / "params.txt"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


@pytest.mark.parametrize("change", [
    lambda lines: [line for line in lines if not line.startswith("cap_f")],
    lambda lines: lines + ["ring_tau_s 2e-9"],
    lambda lines: [line.replace("250e6 250e6 250e6", "250e6 2.5x8 250e6") for line in lines],
    lambda lines: [line.replace("0.7 1.2 1.8", "0.7 1.8 1.2") for line in lines],
    lambda lines: [line.replace("2.047e-3 2.047e-3", "2.047e-3") for line in lines],
    lambda lines: lines + ["cap_f = 1e-12"],
    lambda lines: lines + ["unit_a = 1e-6"],
    lambda lines: [],
])
def test_bad_parameters_fail(tmp_path, change):
    path = broken(tmp_path, change)
    with pytest.raises(run_model.ModelError):
        run_model.read_params(path)
    result = subprocess.run([sys.executable, str(ROOT / "model" / "run_model.py"), "--params", str(path),
                             "--iload", "0.5e-3", "--step", "0", "--step-at", "0", "--stop", "1e-6",
                             "--out", str(tmp_path / "run")], capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "model" / "run_model.py"), "--params",
                             str(tmp_path / "absent.txt"), "--iload", "0.5e-3", "--step", "0", "--step-at", "0",
                             "--stop", "1e-6", "--out", str(tmp_path / "run")], capture_output=True, text=True)
    assert result.returncode != 0


def test_too_short_run_fails(tmp_path):
    # fewer clock windows than the measure needs must not print figures
    result = subprocess.run([sys.executable, str(ROOT / "model" / "run_model.py"), "--params", str(LOOP),
                             "--iload", "0.5e-3", "--step", "0", "--step-at", "0", "--stop", "0.3e-6",
                             "--out", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""


def window_rows(path, rows):
    names = "start code swap vout_min vout_max vout_mean states_a states_b"
    path.write_text(names + "\n" + "".join(" ".join(str(value) for value in row) + "\n" for row in rows))
    return path


def test_hold_figures(tmp_path):
    # 1.19 to 1.215 V, the code moves 300 -> 302 -> 300 inside the counted windows
    rows = []
    for index in range(20):
        code = 302 if 8 <= index < 12 else 300
        low, high = (1.19, 1.2) if index == 9 else (1.2, 1.215 if index == 15 else 1.205)
        rows.append([index * 20e-9, code, index % 2, low, high, 0.5 * (low + high), 50 * index, 50 * index])
    # window 0 holds 1.0 V and lies before the start
    rows[0][3] = 1.0
    figures = records.hold_figures(records.read_windows(window_rows(tmp_path / "windows.txt", rows)),
                                   1.2, 20e-9, 19)
    assert figures["vout_error_mv"] == pytest.approx(15.0)
    assert figures["ripple_mv"] == pytest.approx(25.0)
    assert figures["code_changes"] == 2
    assert figures["largest_move_lsb"] == 2
    assert (figures["code_low"], figures["code_high"]) == (300, 302)
    with pytest.raises(records.RecordError):
        records.hold_figures(records.read_windows(tmp_path / "windows.txt"), 1.2, 20e-9, 20)


@pytest.mark.parametrize("line", ["1e-9 300 0 1.2 1.2 1.2 0", "1e-9 300 0 1.2 x 1.2 0 0", "1e-9 300 0 1.2 nan 1.2 0 0"])
def test_garbled_windows_fail(tmp_path, line):
    path = tmp_path / "windows.txt"
    path.write_text("start code swap vout_min vout_max vout_mean states_a states_b\n" + line + "\n")
    with pytest.raises(records.RecordError):
        records.read_windows(path)
