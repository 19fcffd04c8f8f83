# Bench measurements

import numpy as np

from .readout import ReadoutError, _finite_number, _trace, _whole_number, crossings, period_stats, ratio_from_waveform


def window(time, *traces, start=None, stop=None) -> tuple[np.ndarray, ...]:
    # Check every trace against the time axis
    if traces:
        checked = [_trace(time, trace) for trace in traces]
        time = checked[0][0]
        traces = [volts for _, volts in checked]
    else:
        time, _ = _trace(time, time)

    # Keep the samples inside the bounds
    keep = np.ones(time.size, dtype=bool)
    if start is not None:
        start = _finite_number(start, "start")
        keep &= time >= start
    if stop is not None:
        stop = _finite_number(stop, "stop")
        keep &= time <= stop
    if start is not None and stop is not None and start > stop:
        raise ReadoutError(f"window start {start:g} s lies after its stop {stop:g} s")
    count = int(np.count_nonzero(keep))
    if count < 2:
        raise ReadoutError(f"window from {start} to {stop} holds {count} samples, at least 2 are needed")
    return (time[keep], *(trace[keep] for trace in traces))


def first_rise(time, volts, threshold, after=None) -> float:
    rising, _ = crossings(time, volts, threshold)
    if after is not None:
        after = _finite_number(after, "after")
        rising = rising[rising >= after]
    if rising.size == 0:
        where = "" if after is None else f" at or after {after:g} s"
        raise ReadoutError(f"no rising crossing of {threshold:g}{where}")
    return float(rising[0])


def mean_over_periods(time, values, osc, threshold, start=None, stop=None) -> float:
    time, values, osc = window(time, values, osc, start=start, stop=stop)

    # Span the whole periods from rise to rise
    periods = period_stats(time, osc, threshold)
    if not periods:
        raise ReadoutError("no whole OSC period lies inside the window")
    begin = periods[0].rise
    end = periods[-1].end

    # Integrate with interpolated end points
    inside = (time > begin) & (time < end)
    span = np.concatenate(([begin], time[inside], [end]))
    samples = np.concatenate(([np.interp(begin, time, values)], values[inside], [np.interp(end, time, values)]))
    integral = np.sum(np.diff(span) * (samples[:-1] + samples[1:])) / 2.0
    return float(integral / (end - begin))


def ratio_in_window(time, osc, threshold, start=None, stop=None, periods=None) -> float:
    time, osc = window(time, osc, start=start, stop=stop)
    return ratio_from_waveform(time, osc, threshold, periods=periods)


def check_polarity(time, osc, vcap, threshold, start=None, stop=None) -> int:
    time, osc, vcap = window(time, osc, vcap, start=start, stop=stop)

    # Merge the edges, which alternate
    rising, falling = crossings(time, osc, threshold)
    edges = np.concatenate((rising, falling))
    high = np.concatenate((np.ones(rising.size, dtype=bool), np.zeros(falling.size, dtype=bool)))
    order = np.argsort(edges)
    edges = edges[order]
    high = high[order]
    count = edges.size - 1
    if count < 2:
        raise ReadoutError(f"polarity check needs 2 whole OSC phases inside the window, found {max(count, 0)}")

    # Compare VCAP at a quarter and three quarters of each phase
    for number, (begin, end, is_high) in enumerate(zip(edges[:-1], edges[1:], high[:-1]), start=1):
        length = end - begin
        early, late = np.interp([begin + 0.25 * length, begin + 0.75 * length], time, vcap)
        if (late > early) if is_high else (late < early):
            continue
        kind, expected = ("high", "rise") if is_high else ("low", "fall")
        raise ReadoutError(
            f"{kind} phase {number} from {begin:.6g} s to {end:.6g} s: VCAP goes from {early:.4g} V "
            f"to {late:.4g} V but must {expected}, so the oscillator polarity is inverted"
        )
    return count


def best_fit_nonlinearity(temps, xs) -> tuple[float, float]:
    # Check the points
    try:
        temps = np.asarray(temps, dtype=float)
        xs = np.asarray(xs, dtype=float)
    except (TypeError, ValueError) as error:
        raise ReadoutError(f"temperatures and ratios must be numeric: {error}") from None
    if temps.ndim != 1 or xs.ndim != 1:
        raise ReadoutError("temperatures and ratios must be one-dimensional")
    if temps.size != xs.size:
        raise ReadoutError(f"{temps.size} temperatures but {xs.size} ratios")
    if temps.size < 3:
        raise ReadoutError(f"a straight-line fit needs at least 3 points, got {temps.size}")
    if not (np.all(np.isfinite(temps)) and np.all(np.isfinite(xs))):
        raise ReadoutError("temperatures or ratios contain a non-finite value")
    if np.unique(temps).size != temps.size:
        raise ReadoutError("temperatures must be distinct")

    # Fit X = a + S*T by least squares
    centred = temps - temps.mean()
    slope = float(np.sum(centred * (xs - xs.mean())) / np.sum(centred * centred))
    if not slope > 0.0:
        raise ReadoutError(f"X must rise with temperature, the fitted slope is {slope:g} per C")
    offset = xs.mean() - slope * temps.mean()

    # Express the worst residual in degrees
    residuals = xs - (offset + slope * temps)
    return slope, float(np.max(np.abs(residuals)) / slope)


def settling_time(time, osc, threshold, tolerance, settled_periods=4, ramp_start=0.0) -> tuple[float, float]:
    tolerance = _finite_number(tolerance, "tolerance")
    if not tolerance > 0.0:
        raise ReadoutError(f"tolerance must be positive, got {tolerance}")
    ramp_start = _finite_number(ramp_start, "ramp_start")
    if isinstance(settled_periods, bool) or not isinstance(settled_periods, (int, np.integer)) or settled_periods < 1:
        raise ReadoutError(f"settled_periods must be a whole number of at least 1, got {settled_periods!r}")

    # Take X of every whole period after the ramp starts
    periods = [period for period in period_stats(time, osc, threshold) if period.rise >= ramp_start]
    if len(periods) < settled_periods + 1:
        raise ReadoutError(
            f"settling needs at least {settled_periods + 1} whole periods after {ramp_start:g} s, "
            f"the record has {len(periods)}"
        )
    ratios = np.array([period.t_low / period.t_high for period in periods])

    # Settle on the last periods, summed phase by phase
    tail = periods[-settled_periods:]
    settled = sum(period.t_low for period in tail) / sum(period.t_high for period in tail)

    # Find the last period outside the band
    outside = np.flatnonzero(np.abs(ratios - settled) > tolerance)
    if outside.size == 0:
        return periods[0].rise - ramp_start, float(settled)
    last = int(outside[-1])
    if last >= len(periods) - settled_periods:
        raise ReadoutError(f"X has not settled within {tolerance:g} by the end of the record")
    return periods[last].end - ramp_start, float(settled)


def analog_edges(time, volts, threshold) -> tuple[np.ndarray, np.ndarray]:
    rising, falling = crossings(time, volts, threshold)

    # Merge the crossings with the level that follows each
    times = np.concatenate((rising, falling))
    levels = np.concatenate((np.ones(rising.size, dtype=int), np.zeros(falling.size, dtype=int)))
    order = np.argsort(times, kind="stable")
    return times[order], levels[order]


def window_ratio(edge_times, edge_levels, first, last) -> float:
    """X = t_low / t_high over the phases between two edges."""
    edge_times = np.asarray(edge_times, dtype=float)
    edge_levels = np.asarray(edge_levels, dtype=int)
    first = _whole_number(first, "first", 0)
    last = _whole_number(last, "last", first + 2)
    if edge_times.ndim != 1 or edge_times.size != edge_levels.size:
        raise ReadoutError("edge times and levels must be one-dimensional and of one length")
    if last >= edge_times.size:
        raise ReadoutError(f"a window to edge {last} needs {last + 1} edges, the record has {edge_times.size}")
    if np.any(np.diff(edge_times[first:last + 1]) <= 0.0):
        raise ReadoutError("edge times must increase")
    levels = edge_levels[first:last]
    if np.any(levels[1:] == levels[:-1]):
        raise ReadoutError("OSC edges do not alternate inside the window")
    lengths = np.diff(edge_times[first:last + 1])
    t_high = float(np.sum(lengths[levels == 1]))
    t_low = float(np.sum(lengths[levels == 0]))
    if t_high <= 0.0 or t_low <= 0.0:
        raise ReadoutError("the window holds no whole high and low phase")
    return t_low / t_high
