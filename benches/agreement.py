#!/usr/bin/env python3
# Nevtik model agreement bench

import numpy as np

from model_common import (
    GRID_POINTS,
    ROOT,
    BenchError,
    block_runs,
    corner,
    deck_head,
    figure,
    model_plusargs,
    print_parameters,
    progress,
    run_bench,
    run_model,
    run_spice,
    write_currents,
)
from nevtik import crossings, read_wrdata
from nevtik.measure import analog_edges, window_ratio

# X settles by 95 us after the 10 us supply ramp at the slowest corner
RAMP = 10e-6
SETTLED = RAMP + 95e-6
PERIODS = 2

# 3C settles through its gate for about a period after it joins, so fine mode skips one more
SKIP_FINE = 1


def circuit_deck(where, sel_rise, stop):
    vdd = where["vdd"]
    return deck_head(where, "Nevtik model agreement, whole circuit in both modes") + f"""
.include {ROOT}/spice/nevtik_analog.spice

* supply, 10 us ramp through the regulator's 10 ohm
vsup vsup 0 pwl(0 0 {RAMP:.3e} {vdd})
rsup vsup vdda 10

* SEL from the counter, low out of reset, then high for fine mode
vsel seldrv 0 pwl(0 0 {sel_rise:.6e} 0 {sel_rise + 2e-9:.6e} {vdd})
rsel seldrv sel 1k

xdut vdda 0 sel osc nevtik_analog
cosc osc 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(osc) v(sel)
tran 20n {stop:.6e}
wrdata agreement_wave.txt v(osc) v(sel)
.endc
.end
"""


def mode_ratios(edges, levels, sel_rise):
    # Fast from the first rise after settling, fine a whole period after the second edge after SEL rises
    settled = np.flatnonzero((edges >= SETTLED) & (levels == 1))
    if settled.size == 0:
        raise BenchError("no OSC rise after the settling time")
    fast_first = int(settled[0])
    fast_last = fast_first + 2 * PERIODS
    if fast_last >= edges.size or edges[fast_last] >= sel_rise:
        raise BenchError("the fast window runs into the change of mode")
    after = np.flatnonzero(edges > sel_rise)
    if after.size < 2:
        raise BenchError("fewer than 2 OSC edges after SEL rises")

    fine_first = int(after[1]) + 2 * SKIP_FINE
    x_fast = window_ratio(edges, levels, fast_first, fast_last)
    x_fine = window_ratio(edges, levels, fine_first, fine_first + 2 * PERIODS)
    return x_fast, x_fine


def model_edges(output):
    times = []
    values = []
    for line in output.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0] == "edge" and fields[1] == "0":
            try:
                values.append(int(fields[2]))
                times.append(float(fields[3]) * 1e-9)
            except ValueError:
                raise BenchError(f"garbled edge line {line!r}") from None
    if len(times) < 4:
        raise BenchError(f"the model printed {len(times)} OSC edges")
    return np.array(times), np.array(values)


def main():
    where = corner()
    generator, blocks, noise = block_runs(where)
    print_parameters(generator, blocks, noise, where)

    # Place SEL and the stop in periods of this corner
    fast_period = blocks["fast"]["t_high"] + blocks["fast"]["t_low"]
    fine_period = blocks["fine"]["t_high"] + blocks["fine"]["t_low"]
    sel_rise = SETTLED + (PERIODS + 1.5) * fast_period
    stop = sel_rise + (PERIODS + SKIP_FINE + 1.6) * fine_period

    # Run the whole circuit
    run_spice(where, "agreement_circuit", circuit_deck(where, sel_rise, stop))
    time, traces = read_wrdata(where["dir"] / "agreement_wave.txt", ["v(osc)", "v(sel)"])
    threshold = where["vdd"] / 2
    sel_cross, _ = crossings(time, traces["v(sel)"], threshold)
    if sel_cross.size != 1:
        raise BenchError(f"SEL crosses its threshold {sel_cross.size} times")
    circuit = mode_ratios(*analog_edges(time, traces["v(osc)"], threshold), float(sel_cross[0]))

    # Run the model without jitter at the corner's temperature, SEL at the same time
    temps = np.full(GRID_POINTS, where["temp"])
    currents = write_currents(where, generator, temps, "agreement_currents.txt")
    args = [f"+currents={currents}", "+conversions=0", "+idle_ns=0", f"+limit_ns={stop * 1e9 + 1e4:.0f}",
            "+edges_from_ns=0", f"+edges_until_ns={stop * 1e9:.1f}", f"+sel_rise_ns={sel_cross[0] * 1e9:.3f}",
            *model_plusargs(blocks, noise, jitter=False, seed=where["seed"])]
    edges, levels = model_edges(run_model(where, args, "agreement_model"))
    model = mode_ratios(edges, levels, float(sel_cross[0]))

    # Compare the two in each mode
    errors = []
    for mode, x_model, x_circuit in zip(("fast", "fine"), model, circuit):
        figure(f"x_model_{mode}", x_model)
        figure(f"x_circuit_{mode}", x_circuit)
        errors.append(abs(x_model - x_circuit))
    figure("x_error", max(errors))


if __name__ == "__main__":
    run_bench(main, "agreement.py")
