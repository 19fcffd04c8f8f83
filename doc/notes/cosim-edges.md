# OSC edges at the counter in the whole-circuit run

In the main bench, OSC reaches the counter through an XSPICE adc_bridge with its threshold at VDDA/2 (in_low = in_high) and its delay cut to 1 ps. The bridge is evaluated only at the analog time points that ngspice accepts, so the counter sees each edge at the first time point after the crossing, plus 1 ps. The wrapper (tb/nevtik_cosim.sv) logs `$realtime` at every change of osc, and the post-processing pairs each logged edge with the crossing of the OSC waveform at VDDA/2, interpolated linearly between the same time points (`edge_lag` in benches/cosim.py). Each edge of the logic must match a crossing of the same polarity, one for one, or the bench fails.

| Corner | Edges from the first conversion on | Largest lag | Median lag | Time step at the crossing, median and largest |
|---|---|---|---|---|
| tt | 63 | 11.6 ps | 8.8 ps | 12.1 ps, 13.1 ps |
| ss_cold | 59 | 23.3 ps | 15.0 ps | 17.8 ps, 33.9 ps |
| ff_hot | 70 | 15.7 ps | 7.9 ps | 12.9 ps, 16.2 ps |

The lag is 1 ps plus up to one time step (at most 0.98 of the step that holds the crossing). The bridge therefore moves an edge by up to a whole time step, but the time step across an OSC edge is tens of picoseconds, because the trigger's output swings in a few nanoseconds and gear with reltol at 1e-4 follows it closely. An edge moved by 23 ps changes a half-clock sample only when a sample instant falls inside those 23 ps, about one edge in 200, and the count_slip figure of the same run (0 at all three corners) includes that. The bench therefore keeps the 20 ns maximum step and needs no finer step near the edges.

The one exception is the crossing during the supply ramp, at about 5 µs, where OSC follows VDDA up through the threshold slowly and the time step is the full 20 ns. The logic sees it 3.1 ns (tt), 5.2 ns (ss_cold) and 4.5 ns (ff_hot) late. That edge lies more than 100 µs before the first conversion begins and is not counted, so the printed figures edge_lag_max_ps and edge_lag_median_ps cover the edges from the first conversion's first edge on.

The figures are from the schematic of the integrator and trigger with the drawn generator and start-up extracted (the sign-off's view), run by `signoff sim signoff/nevtik.toml main --corner tt,ss_cold,ff_hot -j 2`. The table's rows are the bench's own figures, and the ramp crossing and the time steps were read from the same run's main_wave.txt and main_counter.txt with the functions of benches/cosim.py.
