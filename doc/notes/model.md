# Oscillator model

model/nevtik_osc_model.sv describes the oscillator by its equations, so that the counter can be run over tens of thousands of conversions at a cost that a transistor run cannot reach. Between turns VCAP ramps at gain_up · I_PTAT / C in the high phase and falls at gain_down · I_REF / C in the low phase. It turns one delay after it crosses the upper or lower trip point, and OSC follows the turn with its own rise and fall offsets. When 3C joins, VCAP and the voltage left on 3C are shared as charge is, and when 3C leaves, 3C keeps its voltage. The next turn is computed in closed form, so the model wakes only at turns, OSC edges and changes of SEL. Each turn carries a seeded Gaussian time error that stands in for thermal jitter. That error is an estimate, as described below.

All parameters come from block simulations that the bench makes at the corner it runs, through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, so the drawn generator and start-up are simulated from their extracted netlists and the integrator and trigger from their schematics.

## Parameters

| Parameter | Source |
|---|---|
| I_PTAT(T), I_REF(T) | generator and start-up, DC sweep of temperature over ±1 °C in 0.5 °C steps at the corner's supply, interpolated onto the grid |
| c_fast, c_fine | integrator and trigger, fed I_PTAT and I_REF by ideal sources, mean of I/slope over the middle half of the up and down ramps |
| v_upper, v_lower, per mode | VCAP where TRIGB (the trigger's first sharpened output) crosses VDDA/2 |
| delay_upper, delay_lower, per mode | from that crossing to the PHB edge that switches both currents |
| osc_rise_offset, osc_fall_offset | from each PHB edge to the OSC edge that follows it, mean of both modes |
| gain_up, gain_down, per mode | effective current into VCAP over the fed current, solved so that the ramp-and-delay phases equal the block's PHB phases exactly, so the switches' charge per turn is included |
| jitter_upper, jitter_lower, per mode | trigger .noise, see below |

The generator deck holds the IPTAT pin with a source at VDDA/2, near the middle of the trip window, because the current only matters while the pin follows VCAP up the ramp. IREF feeds the integrator's own mirror. The output slope of I_PTAT (an AC run at 10 Hz) gives the current's mean over the actual ramp, and the block run is repeated with that current when it differs by more than 2e-4. At the three corners the factor was within 3e-5 of one, so no block run was repeated. The generator's output capacitance on IPTAT (about 12.4 fF, an AC run at 100 kHz) and the 15 fF wire load of nevtik_analog are placed on the ideal source in the block deck, as are the PH, PHB, SEL and OSC wire loads and the 10 fF synchroniser load on OSC.

The block decks run each mode from power-up with SEL fixed, skip one period and average the rest. The trip points, delays and the 3C charge sharing are taken at the corner's temperature and held over the grid, while I_PTAT and I_REF follow the grid.

Parameters from `signoff sim signoff/nevtik.toml model agreement --corner tt,ss_cold,ff_hot --out /tmp/model_run -j 2` (generator and start-up extracted, integrator and trigger schematic):

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| I_PTAT, I_REF (µA) | 0.4937, 0.5114 | 0.3483, 0.4587 | 0.7170, 0.5682 |
| c_fast, c_fine (pF) | 6.635, 26.33 | 7.412, 30.66 | 5.913, 23.17 |
| v_upper, v_lower fast (V) | 1.341, 0.612 | 1.161, 0.439 | 1.460, 0.823 |
| v_upper, v_lower fine (V) | 1.293, 0.641 | 1.166, 0.473 | 1.397, 0.855 |
| delay_upper, delay_lower fast (ns) | 0.40, 0.79 | 1.23, 5.23 | 0.30, 0.38 |
| delay_upper, delay_lower fine (ns) | 0.40, 0.87 | 1.22, 6.85 | 0.31, 0.40 |
| osc_rise_offset, osc_fall_offset fast (ns) | 0.148, 0.115 | 0.401, 0.188 | 0.101, 0.090 |
| gain_up, gain_down fast | 0.9976, 0.9986 | 0.9986, 0.9984 | 0.9991, 1.0013 |
| gain_up, gain_down fine | 1.0102, 1.0103 | 1.3517, 1.3511 | 1.0046, 1.0052 |
| t_high, t_low fast (µs) | 9.824, 9.475 | 15.41, 11.70 | 5.256, 6.619 |
| t_high, t_low fine (µs) | 34.41, 33.22 | 45.14, 34.29 | 17.42, 21.97 |
| jitter_upper, jitter_lower fast (ns) | 1.89, 0.47 | 1.60, 2.07 | 1.02, 0.34 |
| jitter_upper, jitter_lower fine (ns) | 6.86, 1.52 | 4.36, 9.13 | 3.67, 1.12 |

The gains of 1.35 in fine mode at ss_cold are not a current error. At 1.62 V and -40 °C the gate that joins 3C barely conducts near the top of the window, so the fine ramp is far from straight (see Findings). The solved gains absorb this, so the model's phases still equal the block's phases.

## Jitter estimate

The noise deck sweeps each trigger towards its trip point to find the static trip points, holds VCAP 2 mV inside each, and runs .noise from 1 kHz to 10 GHz to TRIG with Sparse (KLU breaks .noise). The output noise is integrated up to 1/(2π t_reg), where t_reg is the time from the static trip point to the turn in the block run, because noise faster than the regeneration averages out. It is referred to VCAP through the small-signal gain at the same bias and divided by the mid-ramp slope to give the time error of a turn.

This is an estimate. It leaves out the noise of I_PTAT and I_REF integrated on C during each phase, the generator's noise, flicker noise below 1 kHz, correlation between successive turns, and the change of gain along the ramp. The upper trip point is a fold where the gain stays near 0.15 down to 2 mV from the trip, and at the lower one the gain runs from 0.08 to 2 between 30 mV and 2 mV, so the referred noise depends on where the bias is taken by a factor of several. Read the resolution rows with that in mind.

## Model bench

The model bench (`benches/model.py`) runs the block simulations, then one Verilator binary (`make model`, built into build/model/) that holds one model and one rtl/nevtik_counter.sv for each point of the grid. The grid has 29 points at 0.05 °C steps, from 0.7 °C below to 0.7 °C above the corner's temperature. Each counter is released from reset, waits out its 12,000-cycle hold-off and serves 64 fine and 64 fast conversions in turn, so that every start changes the mode. Before each start the bench waits a seeded number of clock cycles of up to one fast period and delays OSC by a seeded fraction of a clock period, which gives every conversion its own clock phase. Stimulus changes on the falling clock edge, away from the counter's sampling edge.

Every conversion is read through the fixed line (`nevtik.load_line()`). The bench prints the worst sample standard deviation of the 64 readings over the grid (fast_res_c, fine_res_c), the grid point where it falls, and the longest time from the clock edge that serves the start to the rise of done (fast_time_us, fine_time_us).

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| fast_res_c (°C) | 0.085 | 0.047 | 0.180 | 0.25 |
| fine_res_c (°C) | 0.0128 | 0.0095 | 0.0262 | 0.05 |
| fast_time_us | 96.2 | 135.8 | 59.1 | 150 |
| fine_time_us | 1151 | 1353 | 669 | 2000 |

The figures come from the run named above (model, block parameters from the extracted generator and start-up and the schematic integrator and trigger). Every row is met. The fine resolution at ff_hot is 0.026 °C against 0.05 °C, so no lock-in above the limit was seen on this grid with this jitter estimate. Because the jitter is an estimate, a jitter several times smaller would let lock-in show more, and the quantisation floor alone is about 0.022 °C in fine mode at ff_hot.

## Agreement bench

The agreement bench (`benches/agreement.py`) makes the same block simulations, then runs the whole circuit (nevtik_analog with the start-up, generator, integrator and trigger, a 10 µs supply ramp through 10 Ω and SEL through 1 kΩ with a 2 ns edge, 10 fF on OSC) and the model without jitter. SEL rises 3.5 fast periods after 105 µs, at the same time in both. X is taken over two whole periods from the first OSC rise after 105 µs in fast mode, and in fine mode over two whole periods that begin one period after the second OSC edge after SEL rises.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| x_model_fast | 0.964479 | 0.759557 | 1.259260 |
| x_circuit_fast | 0.964595 | 0.759590 | 1.259450 |
| x_model_fine | 0.965357 | 0.759729 | 1.261200 |
| x_circuit_fine | 0.965362 | 0.759639 | 1.261270 |
| x_error (limit 0.001) | 1.16e-4 | 0.90e-4 | 1.89e-4 |

The agreement holds at all three corners with about five times margin.

## Run time

Block runs at ss_cold, each on one thread: generator about 5 s, integrator and trigger in fast mode about 1 s and in fine mode about 2 s, noise about 6 s. The first generator deck swept the IPTAT pin voltage in 20 mV steps, and every point fell back to gmin stepping (45 s at tt, 109 s at ss_cold with a raised itl2), so the output slope is now taken from one AC point.

The logic simulator is Verilator 5 with --timing, built once at -O2 (never -march=native). One model and counter alone ran a fine conversion at ss_cold (about 131,000 clock cycles) in about 0.07 s. With one model and counter per grid point in one binary, the simulation runs at about 1 ms of simulated time per second, and most of that cost is Verilator's per-edge scheduling of the counters, not the model. At ss_cold the 64 pairs of conversions take about 96 ms of simulated time. A grid of 41 points would take about 115 to 150 s there, so the grid was cut to 29 points.

CPU time of each bench, from the run named above (the bench's own figure of itself and its children):

| Bench | tt | ss_cold | ff_hot | Budget |
|---|---|---|---|---|
| model | 99 s | 114 s | 63 s | 120 s |
| agreement | 34 s | 39 s | 33 s | 150 s |

The whole run took 387 s of CPU and 198 s of wall time with two jobs. The model bench at ss_cold is close to its budget, so a slower counter or a finer grid would need the grid cut again.

## Findings

The gate that joins 3C barely conducts near the top of the window at ss_cold. In fine mode the up-ramp slope, read in tenths of the high phase, gives 29 pF over the first half and 11 to 18 pF over the last third, and the down-ramp stalls right after the turn while 3C catches up. The block run's two ramp estimates of C in fine mode are 24.3 pF and 37.2 pF. X is unaffected in steady state, but the phase that follows the corrupted one after SEL rises is not yet a whole one. In the whole-circuit run at ss_cold, X over the two periods that begin at the second OSC edge after SEL rises is 0.76178 against 0.75964 one period later, a difference of 2.1e-3. Over a 16-period conversion that is roughly 3e-4 in X (0.09 °C) on the first fine reading after a fast one. The agreement bench skips one more fine period for this reason. The integrator's comment that the gate adds only tens of ns per turn holds at tt and ff_hot (fine gains of 1.01 and 1.005) but not at ss_cold.

## Failures met while building the benches

| Failure | Cause | Fix |
|---|---|---|
| x_error 2.05e-3 at ss_cold, against 0.001, when the fine window began at the second OSC edge after SEL rose | the slow 3C gate of the Findings above, so that window still held the change of mode | the agreement bench skips one more fine period in both the model and the circuit; 0.9e-4 since |
| A fault run read 1.75 °C of fine resolution at ff_hot | in Verilator 5.046 the model waited on SEL inside a fork and missed a change 68 ps after a turn | the model watches SEL in an always block of its own |
| The model bench's start raced the counter in Verilator | the bench drove start on the clock's sampling edge | the bench changes every stimulus on the falling clock edge |
| The first generator deck took 45 s at tt and 109 s at ss_cold | every point of a 20 mV sweep of the IPTAT pin fell back to gmin stepping | the output slope is taken from one AC point |

These came from single-corner runs of `signoff sim signoff/nevtik.toml model` and `agreement` while the benches were built, before the run named above.

## Planted fault

tests/faults/integrator_cap_unit.patch wires one unit of the 3C array to VCAP, so C in fast mode grows from four units to five. Run on a copy of the project with `signoff sim signoff/nevtik.toml model --corner tt,ss_cold,ff_hot -j 2`, fast_time at ss_cold is 168.7 µs against 150 µs, and the row fails there. The other model rows still pass.

## TRIGB behind the turn at sf_cold

The model bench stopped at sf_cold with "TRIGB does not cross inside the period". With a slow nfet and a fast pfet, PHB rises with TRIGB at the upper turn and crosses the threshold 27 ps ahead of it, and the extraction only looked for a TRIGB crossing before the turn. It now takes TRIGB's crossing nearest the turn, on either side, and when the crossing comes after the turn it continues the approaching ramp past the turn to find the trip point, so the trip point and the delay stay consistent. The upper delay is then -0.027 ns in fast mode. On the generator of that time, `signoff sim signoff/nevtik.toml model agreement --corner sf_cold --schematic -j 2` gave fast_res_c 0.066 °C, fast_time 87.6 µs, fine_res_c 0.011 °C, fine_time 933 µs and x_error 2.3e-4. At every other corner TRIGB crosses well ahead of the turn, and the extraction reads the same crossing as before.
