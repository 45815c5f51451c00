import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "sizing"))
sys.path.insert(0, str(ROOT / "tests" / "rtl"))
import law_match  # noqa: E402
import loop_study  # noqa: E402


def trace_of(samples, step=1e-9):
    times = [index * step for index in range(len(samples))]
    return loop_study.Trace(times, list(samples), [0] * len(samples), [])


def test_step_figures_known_droop_and_settling():
    # 1.2 V, a dip to 1.05 V at 10 ns, back within 1 % of 1.19 V from 40 ns on
    samples = [1.2] * 10 + [1.05] * 10 + [1.1] * 20 + [1.19] * 60
    trace = trace_of(samples)
    excursion, settle = loop_study.step_figures(trace, 5e-9, 60e-9, 100e-9)
    assert excursion == pytest.approx(150.0, abs=0.01)
    assert settle == pytest.approx(34e-3, abs=1.5e-3)


def test_step_figures_rise_is_an_excursion_too():
    samples = [1.2] * 10 + [1.32] * 5 + [1.2] * 85
    excursion, _ = loop_study.step_figures(trace_of(samples), 5e-9, 60e-9, 100e-9)
    assert excursion == pytest.approx(120.0, abs=0.01)


def test_step_figures_without_a_final_stretch_fails():
    with pytest.raises(ValueError):
        loop_study.step_figures(trace_of([1.2] * 20), 5e-9, 60e-9, 100e-9)


def test_startup_takes_the_last_exit_from_the_band():
    samples = [0.0] * 10 + [1.25] * 10 + [1.16] * 10 + [1.2] * 30
    trace = trace_of(samples)
    startup, overshoot = loop_study.startup_figures(trace, 2e-9)
    assert startup == pytest.approx(27e-3, abs=1e-6)
    assert overshoot == pytest.approx(50.0, abs=0.01)


def test_worst_picks_the_larger_value_in_either_order():
    for values in ((3.0, 7.0), (7.0, 3.0)):
        study = loop_study.Study(loop_study.Gains(), [], [], [], [], [1])
        corner = loop_study.CORNERS["tt"]
        for index, value in enumerate(values):
            study.note(corner, 41, "droop_mv", value, where=f"case {index}")
        assert study.worst["required"]["tt"]["droop_mv"][0] == 7.0
        assert study.worst["required"]["tt"]["droop_mv"][1] == f"case {values.index(7.0)}"


def test_offsets_beyond_41_counts_are_reported_apart():
    study = loop_study.Study(loop_study.Gains(), [], [], [], [], [1])
    corner = loop_study.CORNERS["ff_cold"]
    study.note(corner, -69, "droop_mv", 190.0)
    study.note(corner, 0, "droop_mv", 150.0)
    assert study.worst["reported"]["ff_cold"]["droop_mv"][0] == 190.0
    assert study.worst["required"]["ff_cold"]["droop_mv"][0] == 150.0
    assert loop_study.verdicts(study.worst) == []
    assert len(loop_study.verdicts(study.worst, "reported")) == 1


def test_verdicts_hold_every_corner_to_the_droop_limit():
    worst = {"required": {"tt": {"droop_mv": (171.0, "")}, "ss_cold": {"droop_mv": (169.0, "")},
                          "ff_cold": {"end_changes": (1, "0.5 mA")}}}
    misses = loop_study.verdicts(worst)
    assert len(misses) == 2
    assert misses[0].startswith("tt droop_mv") and misses[1].startswith("ff_cold end_changes")


@pytest.mark.parametrize("counts", [41, -69])
def test_split_offset_gives_the_raw_offset_at_vref(counts):
    ring = loop_study.Ring(loop_study.CORNERS["ss_hot"])
    volts = ring.split_offset(counts)
    gap = (ring.states_per_second(loop_study.VREF + volts / 2)
           - ring.states_per_second(loop_study.VREF - volts / 2)) * loop_study.WINDOW
    assert gap == pytest.approx(counts, abs=0.01)


def mean_change(corner, vout, windows=120):
    loop = loop_study.Loop(corner, loop_study.Gains(), 1e-3, 0.0, 1)
    loop.release()
    loop.load_ohms = math.inf
    changes = []
    edge = loop.controller.edge

    def hold_still(count_a, count_b):
        edge(count_a, count_b)
        changes.append(loop.controller.change_last)
        loop.controller.code = 0
        return 0

    loop.controller.edge = hold_still
    loop.vout = vout
    loop.run(windows * loop_study.WINDOW)
    kept = changes[10:]
    kept = kept[: len(kept) // 2 * 2]
    return sum(kept) / len(kept)


def test_swapped_count_matches_the_corner_table():
    # the model's own bias nodes make the swap loss, so the count read through
    # the controller must come back as the table's count with swapping on
    corner = loop_study.CORNERS["tt"]
    high = mean_change(corner, loop_study.VREF + 0.03)
    low = mean_change(corner, loop_study.VREF - 0.03)
    assert 60.0 / (high - low) == pytest.approx(corner.count_mv, rel=0.06)


def test_controller_lowers_the_integrator_when_vout_is_high_in_both_swap_states():
    # the proportional part of the code jumps where the unit does, so the
    # integrator carries the sign
    controller = loop_study.Controller(loop_study.Gains())
    controller.code = 1000
    controller.integral = 1000 << controller.gains.fraction
    count_a = count_b = 0
    steps = {0: [], 1: []}
    for _ in range(30):
        # the ring that sees vout runs 8 states a window faster
        vout_on_a = controller.swap == 0
        count_a += 70 + (8 if vout_on_a else 0)
        count_b += 70 + (0 if vout_on_a else 8)
        window_swap = controller.swap
        before = controller.integral
        controller.edge(count_a, count_b)
        steps[window_swap].append(controller.integral - before)
    # the step at an edge belongs to the window before the last one
    assert any(step < 0 for step in steps[0]) and any(step < 0 for step in steps[1])
    assert all(step <= 0 for values in steps.values() for step in values)


def test_law_match_rejects_a_garbled_log(tmp_path):
    log = tmp_path / "law.txt"
    log.write_text("1 2 3\n4 five 6\n")
    with pytest.raises(ValueError):
        law_match.read_rows(log)
    log.write_text("")
    with pytest.raises(ValueError):
        law_match.read_rows(log)
    assert law_match.main([str(tmp_path / "missing.txt")]) == 1


def test_law_match_finds_a_wrong_code(tmp_path):
    controller = loop_study.Controller(loop_study.Gains())
    rows = []
    count_a = count_b = 0
    for _ in range(20):
        count_a += 60 + (0 if controller.swap else -20)
        count_b += 60 + (-20 if controller.swap else 0)
        sample = (count_a, count_b)
        controller.edge(*sample)
        rows.append((sample[0] % 1280, sample[1] % 1280, controller.code))
    mismatches, _ = law_match.replay(rows)
    assert not mismatches
    rows[15] = (rows[15][0], rows[15][1], rows[15][2] + 1)
    mismatches, _ = law_match.replay(rows)
    assert [index for index, _, _ in mismatches] == [15]


def test_law_match_reads_the_rtl_parameters():
    source = (ROOT / "rtl" / "ldo_ctrl.sv").read_text()
    assert law_match.parameter_mismatches(source) == []
    changed = source.replace("parameter int KP               = ", "parameter int KP               = 1")
    assert any(problem.startswith("KP = ") for problem in law_match.parameter_mismatches(changed))
    assert law_match.parameter_mismatches("module ldo_ctrl; endmodule")
