# Counter checks of the whole-circuit run

import numpy as np
import pytest

from cosim import (
    conversion_window,
    count_slip,
    edge_lag,
    first_shift_c,
    half_clock_counts,
    read_counter_log,
)
from nevtik import ReadoutError
from nevtik.measure import analog_edges, window_ratio
from synthetic import THRESHOLD, oscillation, trace

CLOCK = 10e-9
FIRST_RISE = 5e-9
T_HIGH = 7.0012e-6
T_LOW = 6.5037e-6
SLOPE = 3e-3

LOG = """\
clock_ns 10 5
osc 0.000 0
reset 100.000
request 0 205.000 0
osc 5000.250 1
osc 12001.125 0
counting 0 12030.000
done 0 120000.000 0 5600 5203
request 1 120000.000 0
counting 1 125030.000
done 1 230000.000 0 5601 5202
request 2 230000.000 1
counting 2 260030.000
done 2 1200000.000 1 89000 82000
"""


def write_log(tmp_path, text):
    path = tmp_path / "main_counter.txt"
    path.write_text(text)
    return path


def square(first, t_high, t_low, count, first_rising=True):
    times = oscillation(first, t_high, t_low, count, first_rising)
    levels = np.arange(times.size) % 2
    return times, levels if not first_rising else 1 - levels


def brute_counts(times, levels, first, last):
    # Enumerate every half-clock instant between the two edges
    instants = FIRST_RISE + CLOCK / 2 * np.arange(int(times[last] / (CLOCK / 2)) + 2)
    instants = instants[(instants > times[first]) & (instants < times[last])]
    index = np.searchsorted(times, instants, side="right") - 1
    high = int(np.sum(levels[index] == 1))
    return high, instants.size - high


# Wrapper log

def test_log_reads_conversions_in_seconds(tmp_path):
    log = read_counter_log(write_log(tmp_path, LOG))
    print(f"read {len(log.conversions)} conversions and {log.edge_times.size} edges")
    assert log.clock_period == pytest.approx(10e-9)
    assert log.first_rise == pytest.approx(5e-9)
    assert log.reset == pytest.approx(100e-9)
    assert [conversion.sel_fine for conversion in log.conversions] == [0, 0, 1]
    assert [conversion.periods for conversion in log.conversions] == [4, 4, 16]
    assert log.conversions[1].count_high == 5601 and log.conversions[1].count_low == 5202
    assert log.conversions[2].counting == pytest.approx(260.03e-6)


def test_log_drops_initial_value_and_keeps_edges(tmp_path):
    log = read_counter_log(write_log(tmp_path, LOG))
    assert log.edge_times == pytest.approx([5.00025e-6, 12.001125e-6])
    assert list(log.edge_levels) == [1, 0]


@pytest.mark.parametrize(
    "old, new",
    [
        ("clock_ns 10 5\n", ""),
        ("reset 100.000\n", ""),
        ("done 2 1200000.000 1 89000 82000\n", ""),
        ("counting 1 125030.000\n", ""),
        ("done 1 230000.000 0 5601 5202", "done 1 230000.000 0 5601"),
        ("done 1 230000.000 0 5601 5202", "done 1 230000.000 0 5601 52o2"),
        ("done 1 230000.000 0 5601 5202", "done 1 230000.000 1 5601 5202"),
        ("done 1 230000.000 0 5601 5202", "done 1 230000.000 0 -5601 5202"),
        ("osc 12001.125 0", "osc 12001.125 1"),
        ("osc 12001.125 0", "osc 12001.125 2"),
        ("osc 12001.125 0", "osc 4000.000 0"),
        ("request 2 230000.000 1", "request 3 230000.000 1"),
        ("counting 0 12030.000", "counting 0 nan"),
        ("reset 100.000", "rest 100.000"),
    ],
)
def test_garbled_log_fails(tmp_path, old, new):
    assert old in LOG
    with pytest.raises(ReadoutError):
        read_counter_log(write_log(tmp_path, LOG.replace(old, new)))


def test_missing_log_fails(tmp_path):
    with pytest.raises(ReadoutError, match="cannot read"):
        read_counter_log(tmp_path / "main_counter.txt")


# Windows and X

def test_analog_edges_merge_in_time_order():
    edges = oscillation(3.0004e-6, T_HIGH, T_LOW, 3)
    time, volts = trace(edges, start_high=False, end=edges[-1] + 5e-6)
    times, levels = analog_edges(time, volts, THRESHOLD)
    assert times == pytest.approx(edges, abs=1e-12)
    assert list(levels) == [1, 0] * 3 + [1]


@pytest.mark.parametrize("first_rising", [True, False])
def test_window_ratio_known_answer_from_either_edge(first_rising):
    times, levels = square(2e-6, T_HIGH, T_LOW, 6, first_rising)
    expected = T_LOW / T_HIGH
    assert window_ratio(times, levels, 1, 9) == pytest.approx(expected, rel=1e-9)
    assert window_ratio(times, levels, 2, 10) == pytest.approx(expected, rel=1e-9)


def test_window_ratio_catches_swapped_levels():
    times, levels = square(2e-6, T_HIGH, T_LOW, 6)
    assert window_ratio(times, 1 - levels, 0, 8) == pytest.approx(T_HIGH / T_LOW, rel=1e-9)


def test_window_ratio_rejects_broken_edges():
    times, levels = square(2e-6, T_HIGH, T_LOW, 6)
    broken = levels.copy()
    broken[3] = broken[2]
    with pytest.raises(ReadoutError, match="alternate"):
        window_ratio(times, broken, 0, 8)
    with pytest.raises(ReadoutError):
        window_ratio(times, levels, 8, 20)


def test_conversion_window_starts_at_last_crossing_before_first_count():
    times, _ = square(2e-6, T_HIGH, T_LOW, 10)
    counting = times[3] + 27e-9
    assert conversion_window(times, counting, 4, CLOCK) == (3, 11)
    assert conversion_window(times, times[1] + 20e-9, 2, CLOCK) == (1, 5)


def test_conversion_window_rejects_late_or_short():
    times, _ = square(2e-6, T_HIGH, T_LOW, 10)
    with pytest.raises(ReadoutError, match="clock cycles"):
        conversion_window(times, times[3] + 1e-6, 4, CLOCK)
    with pytest.raises(ReadoutError, match="precedes"):
        conversion_window(times, times[0] - 1e-9, 4, CLOCK)
    with pytest.raises(ReadoutError, match="ends"):
        conversion_window(times, times[15] + 20e-9, 4, CLOCK)


def test_first_shift_known_answer_both_orders():
    early, levels = square(2e-6, T_HIGH, T_HIGH * 0.95, 4)
    late, _ = square(early[-1] + T_HIGH * 0.96, T_HIGH, T_HIGH * 0.96, 4)
    times = np.concatenate((early, late))
    levels = np.concatenate((levels, levels))
    shift = first_shift_c(times, levels, (0, 8), (9, 17), SLOPE)
    print(f"first shift {shift:.4f} C")
    assert shift == pytest.approx(0.01 / SLOPE, rel=1e-6)
    assert first_shift_c(times, levels, (9, 17), (0, 8), SLOPE) == pytest.approx(shift, rel=1e-12)
    assert first_shift_c(times, levels, (0, 8), (0, 8), SLOPE) == 0.0
    with pytest.raises(ReadoutError):
        first_shift_c(times, levels, (0, 8), (9, 17), -SLOPE)


# Counts from crossings

@pytest.mark.parametrize("start", [2.0000e-6, 2.0031e-6, 2.0057e-6])
def test_half_clock_counts_match_every_instant(start):
    times, levels = square(start, T_HIGH, T_LOW, 6)
    high, low = half_clock_counts(times, levels, 1, 9, CLOCK, FIRST_RISE)
    print(f"start {start * 1e6:.4f} us: {high} high, {low} low")
    assert (high, low) == brute_counts(times, levels, 1, 9)
    assert abs(high - 4 * T_HIGH / 5e-9) <= 4 and abs(low - 4 * T_LOW / 5e-9) <= 4


def test_half_clock_counts_follow_levels():
    times, levels = square(2.0031e-6, T_HIGH, T_LOW, 6)
    high, low = half_clock_counts(times, levels, 0, 8, CLOCK, FIRST_RISE)
    swapped = half_clock_counts(times, 1 - levels, 0, 8, CLOCK, FIRST_RISE)
    assert swapped == (low, high) and high > low


def test_half_clock_counts_reject_bad_window():
    times, levels = square(2e-6, T_HIGH, T_LOW, 6)
    with pytest.raises(ReadoutError):
        half_clock_counts(times, levels, 5, 5, CLOCK, FIRST_RISE)
    with pytest.raises(ReadoutError):
        half_clock_counts(times, levels, 0, 40, CLOCK, FIRST_RISE)
    with pytest.raises(ReadoutError):
        half_clock_counts(times, levels, 0, 8, -CLOCK, FIRST_RISE)


def test_count_slip_known_answer_both_orders():
    assert count_slip((1400, 1200), (1398, 1201), 8) == pytest.approx(0.25)
    assert count_slip((1401, 1203), (1400, 1200), 8) == pytest.approx(3 / 8)
    assert count_slip((1400, 1200), (1401, 1203), 8) == pytest.approx(3 / 8)
    assert count_slip((1400, 1200), (1400, 1200), 32) == 0.0


@pytest.mark.parametrize(
    "counter, computed, edges",
    [
        ((), (), 8),
        ((1400,), (1400, 1200), 8),
        ((1400, 1200), (1400, 1200), 0),
        ((1400, -1), (1400, 1200), 8),
        ((1400, 1200.5), (1400, 1200), 8),
        ((1400, None), (1400, 1200), 8),
    ],
)
def test_count_slip_rejects_garbled(counter, computed, edges):
    with pytest.raises(ReadoutError):
        count_slip(counter, computed, edges)


# Edges at the logic

def test_edge_lag_known_answer():
    times, levels = square(2e-6, T_HIGH, T_LOW, 4)
    lag = np.linspace(1e-12, 30e-12, times.size)
    assert edge_lag(times + lag, levels, times, levels) == pytest.approx(lag, abs=1e-18)


def test_edge_lag_rejects_missing_early_or_inverted_edges():
    times, levels = square(2e-6, T_HIGH, T_LOW, 4)
    with pytest.raises(ReadoutError, match="crosses"):
        edge_lag(times[:-1] + 1e-12, levels[:-1], times, levels)
    with pytest.raises(ReadoutError, match="before any"):
        edge_lag(times - 1e-9, levels, times, levels)
    with pytest.raises(ReadoutError, match="polarity"):
        edge_lag(times + 1e-12, 1 - levels, times, levels)
    with pytest.raises(ReadoutError, match="no edges"):
        edge_lag([], [], times, levels)
