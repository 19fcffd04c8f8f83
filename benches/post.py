#!/usr/bin/env python3
# Nevtik bench post-processing

import os
import sys
from pathlib import Path

import numpy as np

# Reach the readout package and the bench helpers beside this file, also when a tool loads it
BENCHES = Path(__file__).resolve().parent
sys.path[:0] = [str(BENCHES.parent), str(BENCHES)]

from cosim import (  # noqa: E402
    conversion_window,
    count_slip,
    edge_lag,
    first_shift_c,
    half_clock_counts,
    read_counter_log,
)
from nevtik import ReadoutError, load_line, ratio_from_counts, read_wrdata, startup_time, worst  # noqa: E402
from nevtik.measure import (  # noqa: E402
    analog_edges,
    best_fit_nonlinearity,
    check_polarity,
    first_rise,
    mean_over_periods,
    ratio_in_window,
    settling_time,
)

# Fast mode is read from this time on, after the power-up transient
# X settles within 0.1 C by 95 us at every corner and crossing (settling note)
FAST_FROM = 110e-6

# Temperatures of the sweeps, as the decks run them
LINEARITY_C = (-40, -25, -10, 5, 20, 27, 35, 50, 65, 85, 105, 125)
ACCURACY_C = (-40, 0, 27, 85, 125)

# Windows stop this long before a change of SEL or supply
# The 3C switch and the supply ramp disturb the period in progress, and its
# induced edge can come a few ns ahead of the event's own mid-level crossing.
EVENT_GUARD = 1e-6
WINDOW_LEAD = 100e-9

# Speeds of the main bench's conversions: fast at power-up, fast settled, fine
MAIN_SPEEDS = (0, 0, 1)
COSIM_BUILD = BENCHES.parent / "build/cosim/nevtik_cosim.vvp"

# Settling band of fast-mode X, in degrees
SETTLING_C = 0.1

# Supply bench levels
SUPPLY_LOW = 1.62
SUPPLY_HIGH = 1.98


def corner_value(name):
    text = os.environ.get(f"SIGNOFF_{name}")
    if text is None:
        raise ReadoutError(f"SIGNOFF_{name} is not set")
    return float(text)


def run_file(name):
    return Path(os.environ.get("SIGNOFF_DIR", ".")) / name


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def fine_start(time, osc, threshold, sel_rise):
    # Skip the first whole period after SEL rises, as the counter does
    # The window opens just ahead of the next rise, so that the rise itself
    # keeps the sample before it and still counts as a crossing.
    first = first_rise(time, osc, threshold, after=sel_rise)
    return first_rise(time, osc, threshold, after=first + 1e-9) - WINDOW_LEAD


def mode_ratios(time, osc, sel, threshold):
    sel_rise = first_rise(time, sel, threshold)
    x_fast = ratio_in_window(time, osc, threshold, start=FAST_FROM, stop=sel_rise - EVENT_GUARD)
    x_fine = ratio_in_window(time, osc, threshold, start=fine_start(time, osc, threshold, sel_rise))
    return x_fast, x_fine, sel_rise


def main_bench():
    vdd = corner_value("VDD")
    true_c = corner_value("TEMP")
    threshold = vdd / 2
    time, traces = read_wrdata(run_file("main_wave.txt"), ["v(osc)", "v(sel)", "v(xdut.vcap)"])
    osc, vcap = traces["v(osc)"], traces["v(xdut.vcap)"]

    # Fail plainly when the counter was never built, because ngspice then runs on without it
    if not COSIM_BUILD.is_file():
        raise ReadoutError(f"{COSIM_BUILD} is missing, build it with make cosim")
    log = read_counter_log(run_file("main_counter.txt"))

    # Take the conversions in the order the wrapper asks for them
    if [conversion.sel_fine for conversion in log.conversions] != list(MAIN_SPEEDS):
        raise ReadoutError(f"the counter log holds conversions of speeds "
                           f"{[conversion.sel_fine for conversion in log.conversions]}, expected {list(MAIN_SPEEDS)}")
    first, settled, fine = log.conversions

    # Find each conversion's edges on the OSC waveform
    edge_times, edge_levels = analog_edges(time, osc, threshold)
    windows = [conversion_window(edge_times, conversion.counting, conversion.periods, log.clock_period)
               for conversion in log.conversions]

    # Check that OSC is high while VCAP rises
    begin, end = windows[1]
    phases = check_polarity(time, osc, vcap, threshold, start=edge_times[begin] - WINDOW_LEAD,
                            stop=edge_times[end] + WINDOW_LEAD)
    print(f"polarity checked over {phases} phases", flush=True)

    # Print the counts and the times of the conversions
    for name, conversion in zip(("first", "fast", "fine"), log.conversions):
        figure(f"count_high_{name}", conversion.count_high)
        figure(f"count_low_{name}", conversion.count_low)
    figure("first_reading_us", (first.done - log.reset) * 1e6)
    figure("fast_conversion_us", (settled.done - settled.request) * 1e6)
    figure("fine_conversion_us", (fine.done - fine.request) * 1e6)

    # Read each mode from the counts with the fixed line and no correction
    line = load_line()
    errors = []
    for mode, conversion in (("fast", settled), ("fine", fine)):
        x = ratio_from_counts(conversion.count_high, conversion.count_low)
        reading = line.temperature(x, mode)
        figure(f"x_{mode}", x)
        figure(f"read_{mode}_c", reading)
        errors.append(reading - true_c)
    figure("read_error_c", abs(worst(errors)))

    # Compare X over the first window with the settled one, from the waveform
    figure("first_shift_c", first_shift_c(edge_times, edge_levels, windows[0], windows[1], line.slope))

    # Compare the counts with those computed from the crossings and the clock
    slips = []
    for conversion, (begin, end) in zip(log.conversions, windows):
        high, low = half_clock_counts(edge_times, edge_levels, begin, end, log.clock_period, log.first_rise)
        print(f"conversion {conversion.index}: counter {conversion.count_high} high, {conversion.count_low} low, "
              f"from the crossings {high} high, {low} low", flush=True)
        slips.append(count_slip((conversion.count_high, conversion.count_low), (high, low), end - begin))
    figure("count_slip", max(slips))

    # Compare the edges that the logic saw with the crossings, from the first conversion on
    # OSC follows VDDA through the threshold during the ramp, slowly and on long time steps.
    lag = edge_lag(log.edge_times, log.edge_levels, edge_times, edge_levels)[windows[0][0]:]
    figure("edge_lag_max_ps", float(np.max(np.abs(lag))) * 1e12)
    figure("edge_lag_median_ps", float(np.median(lag)) * 1e12)


def startup_bench():
    threshold = corner_value("VDD") / 2
    time, traces = read_wrdata(run_file("startup_wave.txt"), ["v(osc)"])
    figure("t_start_us", startup_time(time, traces["v(osc)"], threshold, ramp_start=0.0) * 1e6)


def settling_bench():
    threshold = corner_value("VDD") / 2
    time, traces = read_wrdata(run_file("settling_wave.txt"), ["v(osc)"])
    tolerance = SETTLING_C * load_line().slope
    settle, settled = settling_time(time, traces["v(osc)"], threshold, tolerance, ramp_start=0.0)
    figure("settle_us", settle * 1e6)
    figure("x_settled", settled)


def current_bench():
    threshold = corner_value("VDD") / 2
    time, traces = read_wrdata(run_file("current_wave.txt"), ["v(osc)", "v(sel)", "idd"])
    osc, sel, idd = traces["v(osc)"], traces["v(sel)"], traces["idd"]

    # Average over whole periods of each mode
    sel_rise = first_rise(time, sel, threshold)
    fast = mean_over_periods(time, idd, osc, threshold, start=FAST_FROM, stop=sel_rise - EVENT_GUARD)
    fine = mean_over_periods(time, idd, osc, threshold, start=fine_start(time, osc, threshold, sel_rise))
    figure("idd_fast_ua", fast * 1e6)
    figure("idd_fine_ua", fine * 1e6)
    figure("idd_ua", max(fast, fine) * 1e6)


def sweep_ratios(prefix, temperatures, threshold):
    ratios = {"fast": {}, "fine": {}}
    for celsius in temperatures:
        time, traces = read_wrdata(run_file(f"{prefix}_{celsius:g}.txt"), ["v(osc)", "v(sel)"])
        x_fast, x_fine, _ = mode_ratios(time, traces["v(osc)"], traces["v(sel)"], threshold)
        ratios["fast"][celsius] = x_fast
        ratios["fine"][celsius] = x_fine
        figure(f"x_fast_{celsius:g}".replace("-", "m"), x_fast)
        figure(f"x_fine_{celsius:g}".replace("-", "m"), x_fine)
    return ratios


def linearity_bench():
    threshold = corner_value("VDD") / 2
    ratios = sweep_ratios("linearity", LINEARITY_C, threshold)

    # Fit a line to each mode
    worst_c = 0.0
    for mode, readings in ratios.items():
        slope, nonlin = best_fit_nonlinearity(list(readings), list(readings.values()))
        figure(f"slope_{mode}_per_c", slope)
        figure(f"nonlin_{mode}_c", nonlin)
        worst_c = max(worst_c, nonlin)
    figure("nonlin_c", worst_c)


def accuracy_bench():
    threshold = corner_value("VDD") / 2
    ratios = sweep_ratios("accuracy", ACCURACY_C, threshold)

    # Correct at 27 C with the slope fixed at typical
    line = load_line()
    errors = []
    for mode, readings in ratios.items():
        mode_errors = line.corrected_errors(readings, mode)
        figure(f"error_{mode}_c", abs(worst(mode_errors.values())))
        errors.extend(mode_errors.values())
    figure("error_c", abs(worst(errors)))


def supply_bench():
    threshold = corner_value("VDD") / 2
    time, traces = read_wrdata(run_file("supply_wave.txt"), ["v(osc)", "v(sel)", "v(vsup)"])
    osc, sel, vsup = traces["v(osc)"], traces["v(sel)"], traces["v(vsup)"]

    # Find the steps and the change of mode
    middle = (SUPPLY_LOW + SUPPLY_HIGH) / 2
    step_up = first_rise(time, vsup, middle)
    step_down = first_rise(time, -vsup, -middle, after=step_up)
    sel_rise = first_rise(time, sel, threshold)

    # Compare X before and after each step
    fast_low = ratio_in_window(time, osc, threshold, start=FAST_FROM, stop=step_up - EVENT_GUARD)
    fast_high = ratio_in_window(time, osc, threshold, start=fine_start(time, osc, threshold, step_up),
                                stop=sel_rise - EVENT_GUARD)
    fine_high = ratio_in_window(time, osc, threshold, start=fine_start(time, osc, threshold, sel_rise),
                                stop=step_down - EVENT_GUARD)
    fine_low = ratio_in_window(time, osc, threshold, start=fine_start(time, osc, threshold, step_down))
    slope = load_line().slope
    shifts = [(fast_high - fast_low) / slope, (fine_high - fine_low) / slope]
    figure("shift_fast_c", shifts[0])
    figure("shift_fine_c", shifts[1])
    figure("shift_c", abs(worst(shifts)))


BENCHES = {
    "linearity": linearity_bench,
    "accuracy": accuracy_bench,
    "supply": supply_bench,
    "main": main_bench,
    "startup": startup_bench,
    "current": current_bench,
    "settling": settling_bench,
}


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        sys.exit(f"usage: post.py {{{'|'.join(BENCHES)}}}")
    try:
        BENCHES[sys.argv[1]]()
    except ReadoutError as error:
        sys.exit(f"post.py {sys.argv[1]}: {error}")
