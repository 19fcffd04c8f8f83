#!/usr/bin/env python3
# Nevtik model bench

from collections import defaultdict

import numpy as np

from model_common import (
    GRID_POINTS,
    BenchError,
    block_runs,
    corner,
    figure,
    grid_temperatures,
    model_plusargs,
    print_parameters,
    progress,
    run_bench,
    run_model,
    write_currents,
)
from model_params import worst_spread
from nevtik import ReadoutError, load_line, ratio_from_counts

CONVERSIONS = 64
HOLD_OFF_NS = 120e3

# The counter ends any conversion 2^18 clock cycles after it is served
CONVERSION_LIMIT_NS = 2**18 * 10.0


def parse_conversions(text, points, conversions):
    # Collect each conversion the testbench prints
    rows = []
    for line in text.splitlines():
        if not line.startswith("conversion "):
            continue
        fields = line.split()
        if len(fields) != 7:
            raise BenchError(f"garbled conversion line {line!r}")
        try:
            point, number, fine, count_high, count_low = (int(field) for field in fields[1:6])
            duration = float(fields[6])
        except ValueError:
            raise BenchError(f"garbled conversion line {line!r}") from None
        rows.append((point, number, "fine" if fine else "fast", count_high, count_low, duration))
    expected = points * 2 * conversions
    if len(rows) != expected:
        raise BenchError(f"the model printed {len(rows)} conversions, expected {expected}")
    return rows


def main():
    where = corner()

    # Simulate the blocks and print the model's parameters
    generator, blocks, noise = block_runs(where)
    print_parameters(generator, blocks, noise, where)

    # Run the model and counter over the temperature grid
    temps = grid_temperatures(where)
    currents = write_currents(where, generator, temps)
    fast_period_ns = (blocks["fast"]["t_high"] + blocks["fast"]["t_low"]) * 1e9
    limit_ns = HOLD_OFF_NS + 2 * CONVERSIONS * (CONVERSION_LIMIT_NS + fast_period_ns + 1e3)
    args = [f"+currents={currents}", f"+conversions={CONVERSIONS}", f"+idle_ns={fast_period_ns:.1f}",
            f"+limit_ns={limit_ns:.0f}", *model_plusargs(blocks, noise, jitter=True, seed=where["seed"])]
    output = run_model(where, args, "model_conversions")
    rows = parse_conversions(output, GRID_POINTS, CONVERSIONS)

    # Read every conversion through the fixed line
    line = load_line()
    readings = {"fast": defaultdict(list), "fine": defaultdict(list)}
    durations = {"fast": [], "fine": []}
    for point, _, mode, count_high, count_low, duration in rows:
        try:
            x = ratio_from_counts(count_high, count_low)
        except ReadoutError as error:
            raise BenchError(f"{mode} conversion at {temps[point]:.2f} C: {error}") from None
        readings[mode][round(float(temps[point]), 4)].append(line.temperature(x, mode))
        durations[mode].append(duration)

    # Take the worst spread over the grid and the longest conversion
    for mode in ("fast", "fine"):
        spread, where_c = worst_spread(readings[mode])
        means = [np.mean(values) for values in readings[mode].values()]
        figure(f"{mode}_res_at_c", where_c)
        figure(f"{mode}_read_offset_c", np.mean(means) - where["temp"])
        figure(f"{mode}_res_c", spread)
        figure(f"{mode}_time_us", max(durations[mode]) / 1e3)


if __name__ == "__main__":
    run_bench(main, "model.py")
