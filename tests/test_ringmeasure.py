import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import ringmeasure  # noqa: E402

VDD = 1.8
VREF = 1.2
STEP = 20e-12
EDGE = 40e-12
WINDOW = 20e-9
RELEASE = 10e-9
SWAP_START = 180e-9
STOP = 502e-9
NAMES = ["time", "v(rst_n)", "v(swap)", "v(ctl)", "v(ref)"] + \
    [f"v(t{ring}{tap})" for ring in "ab" for tap in range(5)]

# the bench's schedule as (start, vout, vref), with swap low until SWAP_START
LEVELS = [(0.0, 1.2, 1.2), (60e-9, 1.18, 1.2), (90e-9, 1.22, 1.2), (120e-9, 1.2, 1.18),
          (150e-9, 1.2, 1.22), (179e-9, 1.18, 1.2), (339e-9, 1.22, 1.2)]


def inputs_at(t):
    return [(vout, vref) for start, vout, vref in LEVELS if t >= start][-1]


def swapped(t):
    return t >= SWAP_START and int(round((t - SWAP_START) / STEP)) // int(round(WINDOW / STEP)) % 2 == 0


def ramp(t, start, low, high):
    share = min(max((t - start) / 100e-12, 0.0), 1.0)
    return low + share * (high - low)


def pair_table(path, f0=300e6, gain_a=600e6, gain_b=600e6, offset=0.0, tau=1e-12,
               reverse_swap=False, swapping=True, skew=None, cross=0.0):
    """Two ideal rings whose rates follow their control through a first-order lag.

    skew maps a ring to u: its states then last 1 - u and 1 + u of the mean in turn. cross slows
    each ring as the other ring's control rises, as a shared bias does.
    """
    skew = skew or {}
    count = int(round(STOP / STEP))
    times = [index * STEP for index in range(count + 1)]

    lag = 1 - math.exp(-STEP / tau)
    control = {"a": VREF, "b": VREF}
    phase = {"a": 0.0, "b": 0.0}
    toggles = {(ring, tap): [] for ring in "ab" for tap in range(5)}
    vout_trace, vref_trace, swap_trace = [], [], []
    for t in times:
        vout, vref = inputs_at(t)
        high = swapping and swapped(t)
        vout_trace.append(vout)
        vref_trace.append(vref)
        swap_trace.append(VDD if high else 0.0)
        crossed = high != reverse_swap
        seen = {"a": vref if crossed else vout, "b": vout if crossed else vref}
        for ring in "ab":
            control[ring] += (seen[ring] - control[ring]) * lag
        if t < RELEASE:
            continue
        for ring, other, gain, extra in (("a", "b", gain_a, offset), ("b", "a", gain_b, 0.0)):
            rate = 10 * (f0 + gain * (control[ring] - VREF) - cross * (control[other] - VREF) + extra)
            before = phase[ring]
            phase[ring] += rate * STEP
            for state in range(math.floor(before), math.floor(phase[ring]) + 2):
                boundary = state - (skew.get(ring, 0.0) if state % 2 else 0.0)
                if before < boundary <= phase[ring]:
                    instant = t + (boundary - before) / rate
                    toggles[(ring, (state - 1) % 5)].append(instant)

    def tap_value(edge, t, level):
        if edge is not None and t > edge - EDGE / 2:
            share = (t - edge + EDGE / 2) / EDGE
            return VDD * (1 - share if level else share)
        return VDD if level else 0.0

    rows = []
    cursors = {key: 0 for key in toggles}
    levels = {key: key[1] % 2 == 1 for key in toggles}
    for index, t in enumerate(times):
        row = [t, ramp(t, RELEASE, 0.0, VDD)]
        previous = swap_trace[index - 1] if index else 0.0
        row.append(swap_trace[index] if previous == swap_trace[index] else 0.5 * VDD)
        row += [vout_trace[index], vref_trace[index]]
        for key in [(ring, tap) for ring in "ab" for tap in range(5)]:
            edges = toggles[key]
            while cursors[key] < len(edges) and t >= edges[cursors[key]] + EDGE / 2:
                cursors[key] += 1
                levels[key] = not levels[key]
            upcoming = edges[cursors[key]] if cursors[key] < len(edges) else None
            row.append(tap_value(upcoming, t, levels[key]))
        rows.append(row)
    with open(path, "w") as handle:
        handle.write(" ".join(NAMES) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return path


@pytest.fixture(scope="module")
def plain(tmp_path_factory):
    path = pair_table(tmp_path_factory.mktemp("plain") / "ring.txt", offset=3e6)
    return ringmeasure.measure(ringmeasure.read_table(path))


def test_known_pair(plain):
    # 1 / (10 x 20 ns x 600 MHz/V)
    assert plain["count_mv"] == pytest.approx(8.333, rel=0.005)
    assert plain["k_mhz_per_v"] == pytest.approx(600.0, rel=0.002)
    assert plain["f_ref_mhz"] == pytest.approx(301.5, rel=0.001)
    assert plain["offset_mv"] == pytest.approx(5.0, rel=0.01)
    assert plain["offset_counts"] == pytest.approx(0.6, rel=0.01)
    assert plain["offset_swapped_mv"] == pytest.approx(0.0, abs=0.05)
    assert plain["tau_ns"] == pytest.approx(0.0, abs=0.05)
    assert plain["window_ns"] == pytest.approx(20.0, rel=0.001)


def test_equal_states(plain):
    assert plain["state_ratio"] == pytest.approx(1.0, abs=0.01)


def test_unequal_states_in_either_ring(tmp_path):
    # states of 0.8 and 1.2 of the mean give 1.5, whichever ring has them
    for skew in ({"a": 0.2}, {"b": 0.2}):
        path = pair_table(tmp_path / "ring.txt", skew=skew)
        figures = ringmeasure.measure(ringmeasure.read_table(path))
        assert figures["state_ratio"] == pytest.approx(1.5, rel=0.01)
        assert figures["count_mv"] == pytest.approx(8.333, rel=0.005)
        assert figures["k_mhz_per_v"] == pytest.approx(600.0, rel=0.002)


def test_bias_lag_costs_two_tau(tmp_path):
    path = pair_table(tmp_path / "ring.txt", tau=2e-9)
    figures = ringmeasure.measure(ringmeasure.read_table(path))
    assert figures["tau_ns"] == pytest.approx(2.0, abs=0.05)
    assert figures["count_mv"] == pytest.approx(8.333 / (1 - 2 * 2 / 20), rel=0.01)
    assert figures["k_mhz_per_v"] == pytest.approx(600.0, rel=0.01)


def test_offset_sign_follows_the_faster_ring(tmp_path):
    for offset, expected in ((3e6, 5.0), (-3e6, -5.0)):
        path = pair_table(tmp_path / "ring.txt", offset=offset)
        figures = ringmeasure.measure(ringmeasure.read_table(path))
        assert figures["offset_mv"] == pytest.approx(expected, rel=0.01)
        assert figures["count_mv"] == pytest.approx(8.333, rel=0.005)


def test_unequal_gains_in_both_orders(tmp_path):
    for gain_a, gain_b in ((500e6, 700e6), (700e6, 500e6)):
        path = pair_table(tmp_path / "ring.txt", gain_a=gain_a, gain_b=gain_b)
        figures = ringmeasure.measure(ringmeasure.read_table(path))
        assert figures["k_a_mhz_per_v"] == pytest.approx(gain_a / 1e6, rel=0.002)
        assert figures["k_b_mhz_per_v"] == pytest.approx(gain_b / 1e6, rel=0.002)
        assert figures["k_mhz_per_v"] == pytest.approx(600.0, rel=0.002)
        assert figures["count_mv"] == pytest.approx(8.333, rel=0.005)


def test_coupled_rings_count_the_difference(tmp_path):
    # each ring gains 400 MHz/V on its own control and loses 200 on the other's
    path = pair_table(tmp_path / "ring.txt", gain_a=400e6, gain_b=400e6, cross=200e6)
    figures = ringmeasure.measure(ringmeasure.read_table(path))
    assert figures["k_a_mhz_per_v"] == pytest.approx(400.0, rel=0.002)
    assert figures["k_mhz_per_v"] == pytest.approx(600.0, rel=0.002)
    assert figures["count_mv"] == pytest.approx(8.333, rel=0.005)
    assert figures["tau_ns"] == pytest.approx(0.0, abs=0.05)


def test_reversed_swap_fails(tmp_path):
    path = pair_table(tmp_path / "ring.txt", reverse_swap=True)
    with pytest.raises(ringmeasure.MeasureError, match="gain"):
        ringmeasure.measure(ringmeasure.read_table(path))


def test_swap_that_never_toggles_fails(tmp_path):
    path = pair_table(tmp_path / "ring.txt", swapping=False)
    with pytest.raises(ringmeasure.MeasureError, match="swap never toggles"):
        ringmeasure.measure(ringmeasure.read_table(path))


def rewrite(source, target, edit):
    lines = source.read_text().splitlines()
    target.write_text("\n".join(edit(lines)) + "\n")
    return target


def test_taps_out_of_order_fail(tmp_path):
    source = pair_table(tmp_path / "ring.txt")

    def exchange(lines):
        names = lines[0].split()
        first, second = names.index("v(ta1)"), names.index("v(ta2)")
        names[first], names[second] = names[second], names[first]
        return [" ".join(names)] + lines[1:]

    table = ringmeasure.read_table(rewrite(source, tmp_path / "bad.txt", exchange))
    with pytest.raises(ringmeasure.MeasureError, match="ring a: tap"):
        ringmeasure.measure(table)


def test_missing_and_garbled_input_fails(tmp_path):
    source = pair_table(tmp_path / "ring.txt")
    missing = rewrite(source, tmp_path / "missing.txt",
                      lambda lines: [" ".join(lines[0].split()[:-1])] + [" ".join(row.split()[:-1]) for row in lines[1:]])
    with pytest.raises(ringmeasure.MeasureError, match="no column v\\(tb4\\)"):
        ringmeasure.measure(ringmeasure.read_table(missing))
    garbled = rewrite(source, tmp_path / "garbled.txt", lambda lines: lines[:100] + ["1e-9 nan"] + lines[100:])
    with pytest.raises(ringmeasure.MeasureError):
        ringmeasure.read_table(garbled)
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(ringmeasure.MeasureError, match="empty"):
        ringmeasure.read_table(empty)
    assert ringmeasure.main(["--table", str(tmp_path / "absent.txt")]) == 1
