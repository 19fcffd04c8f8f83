# Oscillator model parameters from block waveforms

import math

import numpy as np

from nevtik.readout import ReadoutError, _finite_number, _trace, crossings

# Part of each phase that the slope fit skips at either end
RAMP_MARGIN = 0.25


def _positive(value, name):
    number = _finite_number(value, name)
    if not number > 0.0:
        raise ReadoutError(f"{name} must be positive, got {value!r}")
    return number


def _after(times, edge):
    index = np.searchsorted(times, edge, side="right")
    if index >= times.size:
        raise ReadoutError(f"no crossing after the edge at {edge:.6g} s")
    return float(times[index])


def _nearest(times, edge, low, high):
    inside = times[(times > low) & (times < high)]
    if inside.size == 0:
        raise ReadoutError(f"no crossing between {low:.6g} s and {high:.6g} s")
    return float(inside[np.argmin(np.abs(inside - edge))])


def _trip_point(time, vcap, crossing, turn, slope):
    # Continue the approaching ramp past the turn when TRIGB crosses after it
    if crossing <= turn:
        return float(np.interp(crossing, time, vcap))
    return float(np.interp(turn, time, vcap)) + slope * (crossing - turn)


def _ramp_slope(time, vcap, begin, end):
    length = end - begin
    keep = (time >= begin + RAMP_MARGIN * length) & (time <= end - RAMP_MARGIN * length)
    if np.count_nonzero(keep) < 3:
        raise ReadoutError(f"the phase from {begin:.6g} s to {end:.6g} s holds too few samples for a slope")
    return float(np.polyfit(time[keep], vcap[keep], 1)[0])


def solve_gains(t_high, t_low, window_charge, delay_upper, delay_lower):
    """Effective currents that give the phases of the ramp-and-delay model.

    A high phase ramps from the lower turn to the upper trip point and turns one delay later, so
    I_up (t_high - delay_upper) - I_down delay_lower = window_charge, and the low phase the same
    way round.
    """
    t_high = _positive(t_high, "t_high")
    t_low = _positive(t_low, "t_low")
    window_charge = _positive(window_charge, "window_charge")
    delay_upper = _finite_number(delay_upper, "delay_upper")
    delay_lower = _finite_number(delay_lower, "delay_lower")
    matrix = np.array([[t_high - delay_upper, -delay_lower], [-delay_upper, t_low - delay_lower]])
    if abs(np.linalg.det(matrix)) <= 1e-30:
        raise ReadoutError("the delays leave no ramp to solve the currents from")
    current_up, current_down = np.linalg.solve(matrix, [window_charge, window_charge])
    if not (current_up > 0.0 and current_down > 0.0):
        raise ReadoutError(f"the phases give no positive currents ({current_up:g} A, {current_down:g} A)")
    return float(current_up), float(current_down)


def model_phases(current_up, current_down, window_charge, delay_upper, delay_lower):
    """High and low phase of the ramp-and-delay model, the inverse of solve_gains."""
    t_high = (window_charge + current_down * delay_lower) / current_up + delay_upper
    t_low = (window_charge + current_up * delay_upper) / current_down + delay_lower
    return t_high, t_low


def block_parameters(time, vcap, trigb, phb, osc, threshold, current_up, current_down, skip=1):
    """Trip points, delays, offsets, C and effective currents of one mode's block run.

    A turn is an edge of PHB, which switches both currents. The trip point is VCAP where TRIGB,
    the first sharpened copy of the trigger's output, crosses the threshold nearest that edge.
    The OSC offsets run from the PHB edge to the OSC edge that follows it.
    """
    time, vcap = _trace(time, vcap)
    _, trigb = _trace(time, trigb)
    _, phb = _trace(time, phb)
    _, osc = _trace(time, osc)
    current_up = _positive(current_up, "current_up")
    current_down = _positive(current_down, "current_down")

    # Find the turns
    turn_down, turn_up = crossings(time, phb, threshold)
    trigb_rise, trigb_fall = crossings(time, trigb, threshold)
    osc_rise, osc_fall = crossings(time, osc, threshold)

    # Take whole periods from a turn up, after the skipped ones
    turn_up = turn_up[skip:]
    periods = []
    for begin, end in zip(turn_up[:-1], turn_up[1:]):
        middle = turn_down[(turn_down > begin) & (turn_down < end)]
        if middle.size != 1:
            raise ReadoutError(f"the period from {begin:.6g} s to {end:.6g} s has {middle.size} downward turns")
        periods.append((float(begin), float(middle[0]), float(end)))
    if len(periods) < 2:
        raise ReadoutError(f"the block run holds {len(periods)} whole periods after skipping {skip}, at least 2 are needed")

    # Measure each period
    rows = []
    for begin, middle, end in periods:
        # Take TRIGB's crossing on either side of the turn
        # With a slow nfet and a fast pfet (sf) PHB rises with TRIGB and crosses the
        # threshold tens of ps ahead of it, so that delay is slightly negative.
        try:
            upper_cross = _nearest(trigb_rise, middle, begin, end)
            lower_cross = _nearest(trigb_fall, end, middle, end + (end - middle))
        except ReadoutError as error:
            raise ReadoutError(f"TRIGB does not cross inside the period from {begin:.6g} s: {error}") from None
        slope_up = _ramp_slope(time, vcap, begin, middle)
        slope_down = _ramp_slope(time, vcap, middle, end)
        rows.append({
            "t_high": middle - begin,
            "t_low": end - middle,
            "v_upper": _trip_point(time, vcap, upper_cross, middle, slope_up),
            "v_lower": _trip_point(time, vcap, lower_cross, end, slope_down),
            "delay_upper": middle - upper_cross,
            "delay_lower": end - lower_cross,
            "osc_fall_offset": _after(osc_fall, middle) - middle,
            "osc_rise_offset": _after(osc_rise, end) - end,
            "slope_up": slope_up,
            "slope_down": slope_down,
        })
    values = {name: float(np.mean([row[name] for row in rows])) for name in rows[0]}
    if not (values["slope_up"] > 0.0 and values["slope_down"] < 0.0):
        raise ReadoutError("VCAP does not rise in the high phase and fall in the low phase")

    # C from the fed currents and the ramps, then the effective currents
    capacitance = 0.5 * (current_up / values["slope_up"] - current_down / values["slope_down"])
    window = values["v_upper"] - values["v_lower"]
    if not window > 0.0:
        raise ReadoutError(f"the upper trip point lies {-window:g} V below the lower one")
    effective_up, effective_down = solve_gains(
        values["t_high"], values["t_low"], capacitance * window, values["delay_upper"], values["delay_lower"]
    )
    values.update(
        periods=len(rows),
        c=capacitance,
        gain_up=effective_up / current_up,
        gain_down=effective_down / current_down,
        x_block=values["t_low"] / values["t_high"],
        x_osc=(values["t_low"] + values["osc_rise_offset"] - values["osc_fall_offset"])
        / (values["t_high"] + values["osc_fall_offset"] - values["osc_rise_offset"]),
    )
    return values


def ramp_average(volts, currents, low, high):
    """Mean of a current over a linear ramp of its pin from low to high."""
    volts = np.asarray(volts, dtype=float)
    currents = np.asarray(currents, dtype=float)
    low = _finite_number(low, "low")
    high = _finite_number(high, "high")
    if volts.ndim != 1 or volts.size != currents.size or volts.size < 2:
        raise ReadoutError("the current needs matching voltage and current points, at least 2")
    if np.any(np.diff(volts) <= 0.0):
        raise ReadoutError("the voltage points must increase")
    if not (volts[0] <= low < high <= volts[-1]):
        raise ReadoutError(f"the ramp from {low:g} V to {high:g} V leaves the swept {volts[0]:g} to {volts[-1]:g} V")
    grid = np.linspace(low, high, 201)
    return float(np.trapezoid(np.interp(grid, volts, currents), grid) / (high - low))


def jitter_seconds(output_noise, gain, slope):
    """Time error of one turn: the trigger's noise at its input over the ramp's slope."""
    output_noise = _finite_number(output_noise, "output_noise")
    gain = _positive(abs(_finite_number(gain, "gain")), "gain")
    slope = _positive(abs(_finite_number(slope, "slope")), "slope")
    if output_noise < 0.0:
        raise ReadoutError(f"output noise must not be negative, got {output_noise}")
    return output_noise / gain / slope


def worst_spread(readings):
    """Worst sample standard deviation over the points of a grid, and the point where it falls."""
    worst_value = -math.inf
    worst_key = None
    if not readings:
        raise ReadoutError("no grid points to take a spread over")
    for key, values in readings.items():
        values = np.asarray(values, dtype=float)
        if values.ndim != 1 or values.size < 2:
            raise ReadoutError(f"point {key} holds {values.size} readings, at least 2 are needed")
        if not np.all(np.isfinite(values)):
            raise ReadoutError(f"point {key} holds a non-finite reading")
        spread = float(np.std(values, ddof=1))
        if spread > worst_value:
            worst_value, worst_key = spread, key
    return worst_value, worst_key
