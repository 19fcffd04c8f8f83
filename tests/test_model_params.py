# Oscillator model parameter extraction

import numpy as np
import pytest

from model_params import (
    block_parameters,
    jitter_seconds,
    model_phases,
    ramp_average,
    solve_gains,
    worst_spread,
)
from nevtik import ReadoutError
from nevtik.measure import window_ratio

VDD = 1.8
THRESHOLD = VDD / 2
C = 1e-12
I_UP = 1e-6
I_DOWN = 2e-6
V_UPPER = 1.0
V_LOWER = 0.5
DELAY_UPPER = 20e-9
DELAY_LOWER = 10e-9
RISE_OFFSET = 0.4e-9
FALL_OFFSET = 0.2e-9
EDGE = 0.2e-9


def step_trace(edges, start_high, end):
    # Trapezoid between the rails with every corner on a sample
    points = [(0.0, VDD if start_high else 0.0)]
    level = start_high
    for edge in edges:
        old, new = (VDD, 0.0) if level else (0.0, VDD)
        points += [(edge - EDGE / 2, old), (edge + EDGE / 2, new)]
        level = not level
    points.append((end, VDD if level else 0.0))
    return np.array(points)


def block_record(periods=6, up=I_UP, down=I_DOWN, delay_lower=DELAY_LOWER):
    """Ramp-and-delay oscillator with known parameters, sampled as ngspice would write it."""
    slope_up = up / C
    slope_down = down / C
    vcap_points = [(0.0, V_LOWER)]
    trigb_edges, phb_edges, osc_edges = [], [], []
    time, vcap = 0.0, V_LOWER
    for _ in range(periods):
        # high phase up to the upper trip point, then one delay
        crossing = time + (V_UPPER - vcap) / slope_up
        turn = crossing + DELAY_UPPER
        vcap = V_UPPER + slope_up * DELAY_UPPER
        trigb_edges.append(crossing)
        phb_edges.append(turn)
        osc_edges.append(turn + FALL_OFFSET)
        vcap_points.append((turn, vcap))
        time = turn

        # low phase down to the lower trip point, then one delay
        crossing = time + (vcap - V_LOWER) / slope_down
        turn = crossing + delay_lower
        vcap = V_LOWER - slope_down * delay_lower
        trigb_edges.append(crossing)
        phb_edges.append(turn)
        osc_edges.append(turn + RISE_OFFSET)
        vcap_points.append((turn, vcap))
        time = turn
    end = time + 50e-9

    corners = [np.array(vcap_points), step_trace(trigb_edges, False, end),
               step_trace(phb_edges, False, end), step_trace(osc_edges, True, end)]
    grid = np.arange(0.0, end, 0.5e-9)
    for points in corners:
        grid = np.union1d(grid, points[:, 0])
    grid = grid[grid <= end]
    traces = [np.interp(grid, points[:, 0], points[:, 1]) for points in corners]
    return grid, traces


def test_block_parameters_known_oscillator():
    print("extracting a synthetic ramp-and-delay oscillator")
    time, (vcap, trigb, phb, osc) = block_record()
    values = block_parameters(time, vcap, trigb, phb, osc, THRESHOLD, I_UP, I_DOWN)
    t_high, t_low = model_phases(I_UP, I_DOWN, C * (V_UPPER - V_LOWER), DELAY_UPPER, DELAY_LOWER)
    assert values["c"] == pytest.approx(C, rel=1e-6)
    assert values["v_upper"] == pytest.approx(V_UPPER, abs=1e-6)
    assert values["v_lower"] == pytest.approx(V_LOWER, abs=1e-6)
    assert values["delay_upper"] == pytest.approx(DELAY_UPPER, rel=1e-4)
    assert values["delay_lower"] == pytest.approx(DELAY_LOWER, rel=1e-4)
    assert values["osc_rise_offset"] == pytest.approx(RISE_OFFSET, rel=1e-4)
    assert values["osc_fall_offset"] == pytest.approx(FALL_OFFSET, rel=1e-4)
    assert values["t_high"] == pytest.approx(t_high, rel=1e-6)
    assert values["t_low"] == pytest.approx(t_low, rel=1e-6)
    assert values["gain_up"] == pytest.approx(1.0, rel=1e-5)
    assert values["gain_down"] == pytest.approx(1.0, rel=1e-5)
    assert values["x_block"] == pytest.approx(I_UP / I_DOWN, rel=1e-6)
    expected_osc = (t_low + RISE_OFFSET - FALL_OFFSET) / (t_high + FALL_OFFSET - RISE_OFFSET)
    assert values["x_osc"] == pytest.approx(expected_osc, rel=1e-6)


def test_block_parameters_effective_current():
    print("feeding the extraction half the current that charged the upward ramp")
    time, (vcap, trigb, phb, osc) = block_record()
    values = block_parameters(time, vcap, trigb, phb, osc, THRESHOLD, I_UP / 2, I_DOWN)
    assert values["c"] == pytest.approx(0.75 * C, rel=1e-6)
    assert values["gain_up"] * (I_UP / 2) / values["c"] == pytest.approx(I_UP / C, rel=1e-5)
    assert values["gain_down"] * I_DOWN / values["c"] == pytest.approx(I_DOWN / C, rel=1e-5)


def test_block_parameters_turn_ahead_of_trigb():
    print("letting PHB cross 0.1 ns ahead of TRIGB at the lower turn, as at sf")
    time, (vcap, trigb, phb, osc) = block_record(delay_lower=-0.1e-9)
    values = block_parameters(time, vcap, trigb, phb, osc, THRESHOLD, I_UP, I_DOWN)
    assert values["delay_lower"] == pytest.approx(-0.1e-9, rel=1e-3)
    assert values["delay_upper"] == pytest.approx(DELAY_UPPER, rel=1e-4)
    assert values["v_lower"] == pytest.approx(V_LOWER, abs=1e-6)
    assert values["x_block"] == pytest.approx(I_UP / I_DOWN, rel=1e-6)


def test_block_parameters_swapped_edges_fail():
    print("swapping PHB and OSC, so the turns run the wrong way")
    time, (vcap, trigb, phb, osc) = block_record()
    with pytest.raises(ReadoutError):
        block_parameters(time, vcap, trigb, osc, phb, THRESHOLD, I_UP, I_DOWN)


def test_block_parameters_short_or_garbled_fail():
    print("cutting the record to one period and garbling it")
    time, (vcap, trigb, phb, osc) = block_record(periods=2)
    with pytest.raises(ReadoutError, match="whole periods"):
        block_parameters(time, vcap, trigb, phb, osc, THRESHOLD, I_UP, I_DOWN)
    time, (vcap, trigb, phb, osc) = block_record()
    vcap = vcap.copy()
    vcap[10] = np.nan
    with pytest.raises(ReadoutError):
        block_parameters(time, vcap, trigb, phb, osc, THRESHOLD, I_UP, I_DOWN)
    with pytest.raises(ReadoutError):
        block_parameters(time, vcap[:-1], trigb, phb, osc, THRESHOLD, I_UP, I_DOWN)


def test_solve_gains_inverts_the_phases():
    print("solving the currents back from the model's phases")
    window = 3e-12
    for up, down in ((1e-6, 3e-6), (3e-6, 1e-6)):
        t_high, t_low = model_phases(up, down, window, 30e-9, 5e-9)
        assert solve_gains(t_high, t_low, window, 30e-9, 5e-9) == pytest.approx((up, down), rel=1e-9)
    with pytest.raises(ReadoutError):
        solve_gains(-1e-6, 1e-6, window, 0.0, 0.0)
    with pytest.raises(ReadoutError):
        solve_gains(1e-6, 1e-6, window, "x", 0.0)


def test_ramp_average_linear_current():
    print("averaging a current that falls with its pin voltage")
    volts = np.linspace(0.2, 1.6, 15)
    currents = 1e-6 - 1e-8 * volts
    assert ramp_average(volts, currents, 0.4, 1.2) == pytest.approx(1e-6 - 1e-8 * 0.8, rel=1e-9)
    with pytest.raises(ReadoutError):
        ramp_average(volts, currents, 0.1, 1.2)
    with pytest.raises(ReadoutError):
        ramp_average(volts[::-1], currents, 0.4, 1.2)
    with pytest.raises(ReadoutError):
        ramp_average(volts, currents[:-1], 0.4, 1.2)


def test_jitter_seconds_known_answer():
    print("dividing 1 mV of output noise by a gain of 2 and 1 V/us")
    assert jitter_seconds(1e-3, 2.0, 1e6) == pytest.approx(0.5e-9)
    assert jitter_seconds(1e-3, -2.0, -1e6) == pytest.approx(0.5e-9)
    with pytest.raises(ReadoutError):
        jitter_seconds(-1e-3, 2.0, 1e6)
    with pytest.raises(ReadoutError):
        jitter_seconds(1e-3, 0.0, 1e6)
    with pytest.raises(ReadoutError):
        jitter_seconds(float("nan"), 2.0, 1e6)


def test_window_ratio_known_and_swapped():
    print("reading X = 0.8 from alternating edges, then from the inverted record")
    edges = np.cumsum([1.0] + [10.0, 8.0] * 4)
    levels = np.array([1, 0] * 4 + [1])
    assert window_ratio(edges, levels, 0, 4) == pytest.approx(0.8)
    assert window_ratio(edges, 1 - levels, 0, 4) == pytest.approx(1.25)
    assert window_ratio(edges, levels, 1, 5) == pytest.approx(0.8)
    with pytest.raises(ReadoutError, match="need"):
        window_ratio(edges, levels, 4, 12)
    with pytest.raises(ReadoutError, match="alternate"):
        window_ratio(edges, np.ones(edges.size, dtype=int), 0, 4)
    with pytest.raises(ReadoutError):
        window_ratio(edges[::-1], levels, 0, 4)


def test_worst_spread_in_both_orders():
    print("picking the wider of two grid points, listed either way round")
    narrow = [0.0, 0.1, -0.1, 0.0]
    wide = [0.0, 1.0, -1.0, 0.0]
    expected = float(np.std(wide, ddof=1))
    assert worst_spread({1.0: narrow, 2.0: wide}) == (pytest.approx(expected), 2.0)
    assert worst_spread({2.0: wide, 1.0: narrow}) == (pytest.approx(expected), 2.0)


def test_worst_spread_rejects_bad_input():
    print("giving the spread no points, one reading and a NaN")
    with pytest.raises(ReadoutError):
        worst_spread({})
    with pytest.raises(ReadoutError):
        worst_spread({1.0: [0.5]})
    with pytest.raises(ReadoutError):
        worst_spread({1.0: [0.5, float("nan")]})
