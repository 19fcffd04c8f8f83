# Clock and outputs of the counter in the whole-circuit run

The main bench runs the counter in Icarus inside ngspice through d_cosim (`simulation="ivlng"`). tb/nevtik_cosim.sv wraps nevtik_counter with one input vector (osc) and one output vector (sel_fine and a finished flag), and holds the 100 MHz clock, the reset and the conversion requests itself. `make cosim` compiles both files into build/cosim/nevtik_cosim.vvp, which the deck loads from the project root.

## Where the clock runs

The clock toggles inside Icarus every 5 ns, with the first rising edge at 5 ns. ngspice never sees it, and Icarus runs its clock edges whenever d_cosim advances it to the next analog time point. An XSPICE clock (d_osc at 100 MHz into a second input bit) was tried on the same deck for the first 300 µs at tt, with the project's counter.

| Clock | CPU (user + system) | Wall | Analog time points |
|---|---|---|---|
| In the Verilog wrapper | 21.9 s | 23.4 s | 19,068 |
| XSPICE d_osc | 25.5 s | 29.6 s | 19,043 |

The XSPICE clock adds no analog time points, because its node feeds only event-driven models, but d_cosim queues and replays 200,000 clock events in 1 ms, which costs about 16% more CPU. Its edges also carry floating-point error (an edge at 125629.999 ns), so the half-clock sample instants are no longer exact multiples of 5 ns. The clock therefore stays in the wrapper, and the wrapper writes its period and first edge into the log so that the post-processing computes the sample instants from them.

The two runs were scratch copies of a main-bench run folder, shortened to 300 µs, each run once on its own by `ngspice -b run.sp` under `/usr/bin/time` on the shared machine.

## Output delay

d_cosim hands an output of Icarus to ngspice after its `delay` parameter (1 ns by default). When an output changes between two analog time points, d_cosim cuts the analog step back to just after the change. ngspice can then accept a time point a few nanoseconds before the time that Icarus has already reached, and the Icarus shim prints `Error: time reversal` (three times at tt when sel_fine rose at 290.075 µs), which voids the run in the sign-off. The deck sets `delay=25n`, longer than the 20 ns maximum step, so d_cosim passes every output on with the rest of the delay and never cuts a step back. sel_fine therefore reaches the SEL bridge 25 ns after the clock edge that sets it. The counter ignores the phase under way when SEL changes, so the later edge does not change a count.

## End of the run

After the third conversion the wrapper raises its finished output, and the deck's `stop when v(finished) > 0.5` ends the transient there. The stop time of 2.5 ms only bounds a counter that never finishes, and the post-processing then fails because the log lacks the last conversion.
