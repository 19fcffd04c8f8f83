# Settling of X after power-up

import numpy as np
import pytest

from nevtik import ReadoutError, settling_time
from synthetic import THRESHOLD, edge_times, phases, trace

SETTLED = 0.93
TOLERANCE = 3e-4
FIRST = 12e-6


def record(ratios, start_high=False):
    """OSC trace of whole periods with the given X each, from rise to rise."""
    lengths = []
    for ratio in ratios:
        t_high, t_low = phases(ratio)
        lengths += [t_high, t_low]
    if start_high:
        # Begin in a high phase that ends before the first whole period
        edges = edge_times(FIRST - 3e-6, [3e-6] + lengths)
        return edges[1:], trace(edges, True, edges[-1] + 2e-6)
    edges = edge_times(FIRST, lengths)
    return edges, trace(edges, False, edges[-1] + 2e-6)


def test_step_settles_at_the_first_good_period():
    ratios = [0.90] * 5 + [SETTLED] * 8
    edges, (time, osc) = record(ratios)
    settle, settled = settling_time(time, osc, THRESHOLD, TOLERANCE)
    assert settled == pytest.approx(SETTLED, rel=1e-6)
    assert settle == pytest.approx(edges[10], abs=0.05e-6)


def test_ramp_start_is_subtracted():
    edges, (time, osc) = record([0.90] * 5 + [SETTLED] * 8)
    settle, _ = settling_time(time, osc, THRESHOLD, TOLERANCE, ramp_start=2e-6)
    assert settle == pytest.approx(edges[10] - 2e-6, abs=0.05e-6)


def test_swapped_phases_read_the_inverse():
    # X is t_low over t_high, so a period with t_high long reads below 1
    edges, (time, osc) = record([0.80] * 8)
    _, settled = settling_time(time, osc, THRESHOLD, TOLERANCE)
    assert settled == pytest.approx(0.80, rel=1e-6)


def test_start_in_a_high_phase():
    edges, (time, osc) = record([0.90] * 3 + [SETTLED] * 8, start_high=True)
    settle, settled = settling_time(time, osc, THRESHOLD, TOLERANCE)
    assert settled == pytest.approx(SETTLED, rel=1e-6)
    assert settle == pytest.approx(edges[6], abs=0.05e-6)


def test_deviation_inside_the_band_is_settled():
    edges, (time, osc) = record([SETTLED + 0.5 * TOLERANCE] * 3 + [SETTLED] * 8)
    settle, _ = settling_time(time, osc, THRESHOLD, TOLERANCE)
    assert settle == pytest.approx(edges[0], abs=0.05e-6)


@pytest.mark.parametrize("early, late", [(0.80, SETTLED + 3 * TOLERANCE), (SETTLED + 3 * TOLERANCE, 0.80)])
def test_last_excursion_decides_in_either_order(early, late):
    ratios = [early] * 2 + [SETTLED] * 3 + [late] + [SETTLED] * 8
    edges, (time, osc) = record(ratios)
    settle, _ = settling_time(time, osc, THRESHOLD, TOLERANCE)
    assert settle == pytest.approx(edges[12], abs=0.05e-6)


def test_unsettled_tail_fails():
    edges, (time, osc) = record([0.90] * 5 + [SETTLED] * 3 + [0.95])
    with pytest.raises(ReadoutError, match="not settled"):
        settling_time(time, osc, THRESHOLD, TOLERANCE)


def test_too_few_periods_fail():
    edges, (time, osc) = record([SETTLED] * 3)
    with pytest.raises(ReadoutError, match="whole periods"):
        settling_time(time, osc, THRESHOLD, TOLERANCE)


@pytest.mark.parametrize("tolerance", [0.0, -1e-3, float("nan"), "0.1"])
def test_bad_tolerance_fails(tolerance):
    edges, (time, osc) = record([SETTLED] * 8)
    with pytest.raises(ReadoutError, match="tolerance"):
        settling_time(time, osc, THRESHOLD, tolerance)


def test_garbled_trace_fails():
    edges, (time, osc) = record([SETTLED] * 8)
    osc = osc.copy()
    osc[100] = np.nan
    with pytest.raises(ReadoutError):
        settling_time(time, osc, THRESHOLD, TOLERANCE)
