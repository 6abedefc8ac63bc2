from pathlib import Path

import numpy as np
import pytest

from pigsac.counts import (CountError, HalfCounts, conversion, count_stream, falling_edges,
                           levels, read_bus, rising_edges, sample)
from pigsac.rawfile import Waveforms

CASES = Path(__file__).parent / "cases"

VDDD = 1.2
PERIOD = 100e-9
FIRST_EDGE = 150e-9
EDGE = 1e-9  # rise and fall time of every logic signal
CELL_DELAY = 0.3e-9
DECISION_DELAY = 70e-9  # comparator output settles in PH2
STEP = 0.5e-9


def read_stream(name):
    """Rows of (decision, int_rst, freeze, done, swap, chop) and the expectation of a stream case."""
    rows, expect = [], {}
    for line in (CASES / name).read_text().splitlines():
        if line.startswith("# expect "):
            text = line[len("# expect "):]
            if text.startswith("error="):
                expect["error"] = text[len("error="):]
            else:
                expect = {key: int(value) for key, value in
                          (field.split("=") for field in text.split())}
        elif line and not line.startswith("#"):
            rows.append([int(bit) for bit in line.split()])
    return np.array(rows, dtype=bool), expect


def stream_of(rows):
    decision, int_rst, freeze, done, swap, chop = rows.T
    return count_stream(decision, int_rst, freeze, done, swap, chop)


# SYNTHETIC COLUMN RECORD

def logic_trace(time, seen, change_times):
    """Trace whose level seen at edge k is seen[k], switching at change_times[k] with EDGE ramps."""
    points_time, points_level = [time[0]], [float(seen[0])]
    for k in range(1, len(seen)):
        if seen[k] != seen[k - 1]:
            points_time += [change_times[k], change_times[k] + EDGE]
            points_level += [float(seen[k - 1]), float(seen[k])]
    points_time.append(time[-1])
    points_level.append(float(seen[-1]))
    return VDDD * np.interp(time, points_time, points_level)


def column_record(rows, count, c1, rename=None, first_edge=FIRST_EDGE):
    """Waveforms of clk, controls and buses for the per-edge rows of a stream case."""
    edge_times = first_edge + PERIOD * np.arange(len(rows))
    time = np.arange(0.0, edge_times[-1] + PERIOD, STEP)
    previous_edge = np.concatenate(([0.0], edge_times[:-1]))
    rising_change = previous_edge + CELL_DELAY
    falling_change = previous_edge + PERIOD / 2 + CELL_DELAY
    decision, int_rst, freeze, done, swap, chop = rows.T

    phase = np.mod(time - first_edge + PERIOD / 4, PERIOD) - PERIOD / 4
    clk = VDDD * np.clip(np.minimum(phase, PERIOD / 2 - phase) / EDGE + 0.5, 0, 1)
    clk[time < first_edge - EDGE] = 0.0

    vectors = {
        "time": time,
        "clk": clk,
        "q_l": logic_trace(time, decision, previous_edge + DECISION_DELAY),
        "int_rst": logic_trace(time, int_rst, falling_change),
        "freeze": logic_trace(time, freeze, falling_change),
        "done": logic_trace(time, done, rising_change),
        "swap": logic_trace(time, swap, rising_change),
        "chop": logic_trace(time, chop, falling_change),
    }

    # Buses hold other values until DONE, so a read before DONE is caught.
    ready = np.cumsum(done) > 0
    for prefix, value in (("count", count), ("c1_", c1)):
        early = (value + 5) % 2048
        for bit in range(11):
            seen = np.where(ready, (value >> bit) & 1, (early >> bit) & 1)
            vectors[f"{prefix}{bit}"] = logic_trace(time, seen, rising_change)

    for old, new in (rename or {}).items():
        vectors[new] = vectors.pop(old)
    return Waveforms(vectors, "time", "synthetic column", "Transient Analysis", "synthetic record")


# EDGES AND SAMPLES

def test_rising_edges_interpolate_upward_crossings_only():
    time = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    values = [0.0, 0.0, 1.0, 1.0, 0.0, 0.8]

    np.testing.assert_allclose(rising_edges(time, values, 0.5), [1.5, 4.625], rtol=0, atol=1e-15)
    np.testing.assert_allclose(rising_edges(time, values, 0.2), [1.2, 4.25], rtol=0, atol=1e-15)
    np.testing.assert_allclose(falling_edges(time, values, 0.5), [3.5], rtol=0, atol=1e-15)
    assert rising_edges(time, values, 1.5).size == 0


def test_sample_interpolates_and_rejects_times_outside():
    time = [0.0, 1.0, 2.0]
    values = [0.0, 2.0, -2.0]

    np.testing.assert_allclose(sample(time, values, [0.25, 1.0, 1.75]), [0.5, 2.0, -1.0])
    with pytest.raises(CountError, match="outside the record"):
        sample(time, values, [2.5])
    with pytest.raises(CountError, match="outside the record"):
        sample(time, values, -0.1)


def test_levels():
    np.testing.assert_array_equal(levels([0.0, 0.59, 0.61, 1.2], 0.6), [False, False, True, True])
    with pytest.raises(CountError, match="NaN"):
        levels([0.0, np.nan], 0.6)


def test_unequal_trace_lengths_fail():
    with pytest.raises(CountError, match="differ in shape"):
        rising_edges([0.0, 1.0, 2.0], [0.0, 1.0], 0.5)


def test_half_counts_total():
    assert HalfCounts(c1=41, c2=36).total == 77


# BIT STREAMS

KNOWN_STREAMS = ["stream_n128_normal.txt", "stream_n128_second_higher.txt", "stream_n256_normal.txt",
                 "stream_n256_test.txt", "stream_n256_test_first_higher.txt"]
BAD_STREAMS = ["stream_bad_extra_run.txt", "stream_bad_unequal.txt", "stream_bad_unequal_quarters.txt",
               "stream_bad_no_count.txt", "stream_bad_swap_early.txt", "stream_bad_swap_late.txt",
               "stream_bad_chop_never.txt", "stream_bad_chop_at_start.txt", "stream_bad_chop_at_swap.txt",
               "stream_bad_chop_until_done.txt"]


@pytest.mark.parametrize("name", KNOWN_STREAMS)
def test_stream_counts_come_back_exactly(name):
    rows, expect = read_stream(name)
    stream = stream_of(rows)

    assert (stream.c1, stream.c2) == (expect["c1"], expect["c2"])
    assert stream.n == expect["n"]
    assert stream.half == expect["n"] // 2
    assert stream.quarter == expect["n"] // 4
    assert stream.total == expect["c1"] + expect["c2"]


def test_halves_in_both_orders():
    first_higher = stream_of(read_stream("stream_n128_normal.txt")[0])
    second_higher = stream_of(read_stream("stream_n128_second_higher.txt")[0])

    assert first_higher.c1 - first_higher.c2 == 5
    assert second_higher.c1 - second_higher.c2 == -5


def test_quarters_add_into_halves():
    rows, _ = read_stream("stream_n128_normal.txt")
    counted = ~rows[:, 1] & ~rows[:, 2] & ~rows[:, 3]
    quarter_edges = np.flatnonzero(counted).reshape(4, 32)
    rows[counted, 0] = False
    rows[quarter_edges[1], 0] = True
    rows[quarter_edges[2][:5], 0] = True

    stream = stream_of(rows)
    assert (stream.c1, stream.c2, stream.n) == (32, 5, 128)


@pytest.mark.parametrize("name", BAD_STREAMS)
def test_broken_window_fails(name):
    rows, expect = read_stream(name)
    with pytest.raises(CountError, match=expect["error"]):
        stream_of(rows)


def test_stream_rejects_other_values_and_lengths():
    rows, _ = read_stream("stream_n128_normal.txt")
    decision, int_rst, freeze, done, swap, chop = rows.T.astype(int)

    with pytest.raises(CountError, match="differ in length"):
        count_stream(decision[:-1], int_rst, freeze, done, swap, chop)
    with pytest.raises(CountError, match="differ in length"):
        count_stream(decision, int_rst, freeze, done, swap, chop[:-1])
    with pytest.raises(CountError, match="values other than 0 and 1"):
        count_stream(decision * 2, int_rst, freeze, done, swap, chop)
    with pytest.raises(CountError, match="chop holds values other than 0 and 1"):
        count_stream(decision, int_rst, freeze, done, swap, chop * 2)


# BUSES AND WHOLE CONVERSION

def test_read_bus_is_lsb_first():
    time = np.array([0.0, 1.0])
    value = 0b10110011101
    vectors = {"time": time}
    for bit in range(11):
        vectors[f"count{bit}"] = np.full(2, VDDD * ((value >> bit) & 1))
    waves = Waveforms(vectors, "time", "bus", "Transient Analysis", "bus record")

    names = [f"count{bit}" for bit in range(11)]
    assert read_bus(waves, names, 0.5, VDDD / 2) == value
    assert read_bus(waves, names[::-1], 0.5, VDDD / 2) == 0b10111001101


@pytest.mark.parametrize("name, test_mode", [
    ("stream_n128_normal.txt", False),
    ("stream_n128_second_higher.txt", False),
    ("stream_n256_normal.txt", False),
    ("stream_n256_test.txt", True),
    ("stream_n256_test_first_higher.txt", True),
])
def test_conversion_of_column_record(name, test_mode):
    rows, expect = read_stream(name)
    count = expect["c2"] if test_mode else expect["c1"] + expect["c2"]
    result = conversion(column_record(rows, count, expect["c1"]), VDDD, test_mode=test_mode)

    assert (result.n, result.c1, result.c2, result.count) == (expect["n"], expect["c1"], expect["c2"], count)
    assert result.test_mode is test_mode
    assert result.estimate == (expect["c1"] - expect["c2"]) / 2
    last_counted_edge = FIRST_EDGE + PERIOD * (np.flatnonzero(rows[:, 3])[0] - 1)
    assert result.done_time == pytest.approx(last_counted_edge + CELL_DELAY + EDGE / 2, abs=1e-12)


def test_clock_edge_at_record_start():
    rows, _ = read_stream("stream_n128_normal.txt")
    record = column_record(rows, 77, 41, first_edge=EDGE / 2)
    assert rising_edges(record.time, record["clk"], VDDD / 2)[0] == pytest.approx(EDGE / 2)
    result = conversion(record, VDDD)
    assert (result.c1, result.c2, result.count) == (41, 36, 77)


def test_estimate_sign_follows_the_halves():
    for name, sign in (("stream_n256_test.txt", -1), ("stream_n256_test_first_higher.txt", 1)):
        rows, expect = read_stream(name)
        result = conversion(column_record(rows, expect["c2"], expect["c1"]), VDDD, test_mode=True)
        assert np.sign(result.estimate) == sign


def test_count_bus_that_disagrees_fails():
    rows, _ = read_stream("stream_n128_normal.txt")
    with pytest.raises(CountError, match=r"normal mode: COUNT reads 78 but the stream gives 77"):
        conversion(column_record(rows, 78, 41), VDDD)
    with pytest.raises(CountError, match=r"normal mode: C1 reads 36 but the stream gives c1 = 41"):
        conversion(column_record(rows, 77, 36), VDDD)


def test_wrong_mode_fails():
    rows, _ = read_stream("stream_n256_test.txt")
    with pytest.raises(CountError, match=r"normal mode: COUNT reads 68 but the stream gives 128"):
        conversion(column_record(rows, 68, 60), VDDD, test_mode=False)

    rows, _ = read_stream("stream_n128_normal.txt")
    with pytest.raises(CountError, match=r"test mode: COUNT reads 77 but the stream gives 36"):
        conversion(column_record(rows, 77, 41), VDDD, test_mode=True)


def test_missing_done_fails():
    rows, _ = read_stream("stream_n128_normal.txt")
    rows[:, 3] = False
    with pytest.raises(CountError, match="DONE never rises"):
        conversion(column_record(rows, 77, 41), VDDD)


def test_late_done_fails():
    rows, _ = read_stream("stream_n128_normal.txt")
    rows[np.flatnonzero(rows[:, 3])[0], 3] = False
    with pytest.raises(CountError, match="not in the cycle of the last counted edge"):
        conversion(column_record(rows, 77, 41), VDDD)


def test_record_without_window_fails():
    rows, _ = read_stream("stream_bad_no_count.txt")
    with pytest.raises(CountError, match="no counted edge"):
        conversion(column_record(rows, 0, 0), VDDD)


@pytest.mark.parametrize("name", ["stream_bad_chop_never.txt", "stream_bad_chop_at_swap.txt",
                                  "stream_bad_chop_until_done.txt"])
def test_record_with_broken_chop_fails(name):
    rows, expect = read_stream(name)
    with pytest.raises(CountError, match=expect["error"]):
        conversion(column_record(rows, 77, 41), VDDD)


def test_renamed_nodes():
    rows, _ = read_stream("stream_n128_normal.txt")
    renamed = {"q_l": "xcolumn.q_l", "chop": "xcolumn.chop", "count10": "xcolumn.count10"}
    record = column_record(rows, 77, 41, rename=renamed)
    result = conversion(record, VDDD, names=renamed)
    assert (result.c1, result.c2, result.count) == (41, 36, 77)

    with pytest.raises(KeyError, match="no vector 'q_l'"):
        conversion(record, VDDD)
    with pytest.raises(KeyError, match="no vector 'chop'"):
        conversion(record, VDDD, names={"q_l": "xcolumn.q_l", "count10": "xcolumn.count10"})
    with pytest.raises(CountError, match="unknown signal 'decision'"):
        conversion(record, VDDD, names={"decision": "xcolumn.q_l"})


def test_edges_before_after_are_left_out():
    rows, _ = read_stream("stream_n128_normal.txt")
    rows[0, 1] = False
    record = column_record(rows, 77, 41)
    with pytest.raises(CountError, match="expected four counted runs, found 5"):
        conversion(record, VDDD)

    result = conversion(record, VDDD, after=FIRST_EDGE + PERIOD / 2)
    assert (result.n, result.c1, result.c2, result.count) == (128, 41, 36, 77)
