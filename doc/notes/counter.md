# Counter

The counter (rtl/nevtik_counter.sv) measures the high and low phases of OSC in half periods of the 100 MHz clock and drives SEL from its sel_fine output. It samples OSC on both clock edges, and on each rising edge it adds 0, 1 or 2 to count_high or count_low, so the readout forms X as count_low / count_high. A conversion counts M whole periods of OSC, with M = 4 in fast mode (C alone) and M = 16 in fine mode (4C). It holds off every conversion after reset until the generator has settled.

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | input | 1 | 100 MHz clock, rising edge active (OSC is also sampled on the falling edge) |
| rst_n | input | 1 | Asynchronous reset, active low, released inside through two flip-flops |
| start | input | 1 | Conversion request, synchronous to clk, on each rising edge of start |
| speed | input | 1 | Mode taken with each request (1 = fine) |
| osc | input | 1 | The macro's OSC, asynchronous |
| sel_fine | output | 1 | The mode of the request being served, to the macro's SEL |
| count_high | output | 18 | Half clocks of OSC high over the conversion |
| count_low | output | 18 | Half clocks of OSC low over the conversion |
| done | output | 1 | High once the counts are final |

The parameter HOLD_OFF_CYCLES (default 12000) sets the hold-off in clock cycles.

## Normal operation

1. You raise start for at least one clock, with speed set to the mode you want. The first rising clock edge that sees start high after a cycle with start low is a request, and it takes speed.
2. At that edge the request is served. sel_fine takes the mode, done falls, and both counts clear to 0.
3. The conversion begins at the first edge of either polarity of the synchronised OSC. If sel_fine changed with this request, it begins at the second edge instead, because the phase under way while 3C joins or leaves is corrupted.
4. Each half-clock sample from then on adds 1 to count_high (OSC high) or count_low (OSC low), until 2M more OSC edges have passed.
5. done rises at the rising edge that takes the first sample after the last edge, together with the final counts. The counts and done then hold until the next request is served.

OSC passes two synchroniser stages on each clock edge, and the falling-edge sample is moved onto the rising edge by one more flip-flop, so every later path is a whole clock cycle. At rising edge c the logic takes the samples from 2.5 and 2 cycles earlier. done therefore rises 2 to 3 clock cycles after the OSC edge that ends the conversion.

You read the counts only while done is high. The counts are the running totals while a conversion runs, so they are neither zero nor final before done rises.

## Special cases

The sequence in the plan leaves a few cases open. The counter handles them as follows, and the logic bench tests each one.

| Case | Behaviour |
|---|---|
| start during the hold-off | The request and its speed are kept and served at the end of the hold-off. A later request in the hold-off replaces the kept speed. |
| start during a conversion | The conversion is dropped and the new request is served at once (restart), with the counts cleared. |
| start held high | One request, at its rising edge. |
| speed changed without a start | No effect until the next request. |
| start high while reset is released | One request, kept through the hold-off, because the previous value of start resets low. |
| OSC stalled | Time-out 2^18 clock cycles (2.62 ms) after the request is served: done rises with both counts at 2^18 − 1. |
| A count would pass 2^18 − 1 | The conversion ends at that edge with done high and both counts at 2^18 − 1. |
| Time-out and the last edge at one clock edge | The time-out wins, so the counts read saturated. |

The readout rejects counts of 2^18 − 1 as saturated. The longest fine count in the plan is about 160,000 half clocks, so a saturated count means a stalled or broken oscillator.

## Reset and hold-off

rst_n low clears count_high, count_low, done and sel_fine at once, without a clock, and restarts the hold-off timer. sel_fine resets low, so the oscillator always powers up with C alone. The release of rst_n passes two flip-flops, and the timer then counts HOLD_OFF_CYCLES cycles. A request kept over the hold-off is served at the (HOLD_OFF_CYCLES + 2)th rising edge after the first edge that sees rst_n high, which is 120.02 µs at the default and 100 MHz.

The default of 12000 cycles (120 µs) was set from the settling record of the transistor circuit (the design note "Settling of X after power-up"), which predates the folded clamp A. X settles over the first few periods after the supply ramp. At ss_cold the drawn generator is still settling when the hold-off ends, and the first fast window still reads within 0.1 °C of a settled one (first-window row). The hold-off counts from the release of reset, so the datasheet asks for rst_n to be released only once VDDA is within its range.

The first valid reading after reset comes when the hold-off has ended and the first conversion has run. With the conversion times of the first landing at ss_cold (architecture, "Measured on the first landing", schematic), a fast first conversion ends at most about 240 µs after rst_n rises (120 µs of hold-off, at most 14.9 µs for the first edge and 105 µs for four periods). A fine first conversion changes the mode, so it waits for a second edge and ends at most about 1.43 ms after rst_n rises.

## Clock gating

The registers that have nothing to do while no conversion runs take their clock through one latch-based clock gate. Its enable is high while the hold-off runs, while a conversion runs and in the cycle in which a request is served (`serve | busy | holding`), so after done and after the hold-off, with no request waiting, those registers see no clock edge. The request is decoded on the free clock and the enable goes high in the same cycle, so a request while idle is served at the same clock edge as without the gate.

| Clock | Registers | Flip-flops |
|---|---|---|
| clk | Reset synchroniser, the two osc synchronisers on each edge, start_last, pending, pending_speed | 9 |
| Gated | timer, holding, fall_sample, last_sample, remaining, sel_fine, busy, done, count_high, count_low | 66 |

The gate is the module nevtik_clock_gate at the end of rtl/nevtik_counter.sv, so every build that reads the counter gets it. With SYNTHESIS defined (the flow's slang front end defines it) it is the kit's sky130_fd_sc_hd__dlclkp_1. In simulation it is a latch that is open while clk is low and an AND gate. Icarus and Verilator both define no SYNTHESIS, so they run the behavioural gate.

Gating each count on its own, so that the count of the level that osc is not in sees no clock, was tried on a copy and not kept. It added two gates and the routed layout drew 190 µW idle instead of 155 µW, because of the larger free clock tree, while the saving during a conversion rests on OpenSTA's estimate of the enables' activity.

## Verification

The logic bench (`make logic`, or `sh tb/logic.sh`, the logic_bench row) compiles the counter and tb/nevtik_counter_tb.sv in Icarus and runs one self-checking testbench. It ends with one line `failures = N`, and the script fails when the compile or the run fails or that line is missing.

The testbench drives OSC from a list of edge times and predicts each conversion from those times and the clock alone: it takes the OSC level at every half-clock sample, counts the edges from the request, and gives the edge at which done must rise and the exact counts. Every OSC edge lies at least 0.5 ns from every clock edge, so no sample is ambiguous and no tolerance is allowed. Each case checks that done stays low until the predicted edge, that done and both counts are exact at that edge, that sel_fine is right from the serving edge on, and where stated that the outputs then hold.

| Case | What it checks |
|---|---|
| reset | Outputs cleared at once when rst_n falls, with the clock running, then no X or Z on any output at either clock edge for the rest of the run |
| hold-off | Start raised during the real 12000-cycle hold-off, speed toggling through the rest of it and ending opposite to the request, served exactly at the (H + 2)th edge with the kept speed |
| fast and fine, high and low phase longer | Each mode with each phase longer, phases of 19 to 58 half clocks at a seeded phase to the clock |
| change of mode | Begins at the second edge after fine to fast and fast to fine, at the first edge otherwise |
| restart | Start during a conversion, with and without a change of mode, counts cleared at the serving edge |
| start held high | One conversion, then done and the counts hold for 300 cycles |
| speed without start | speed toggles every cycle during and after a conversion without effect |
| seeded phases | 12 conversions with seeded modes, phases and start times |
| off-grid edges | 8 conversions with OSC edges at seeded times that are not whole half clocks |
| count saturates | A fine conversion with 17000-half-clock high phases ends when count_high would pass 2^18 − 1 |
| stalled OSC | Time-out exactly 2^18 cycles after the request is served |
| reset during a conversion | Outputs cleared, then a fast start in the new hold-off served at the (H + 2)th edge |

The run takes about 10 s (545,000 clock cycles). On the present RTL, with the clock gate, it prints `failures = 0` (run: `sh tb/logic.sh`). The same testbench was also built with Verilator 5.046 (`verilator --binary --timing`) on the RTL before and after the gate was added, and the two logs are identical, so the behavioural gate simulates there as in Icarus. Note that under Verilator both logs report 6 mismatches of one count in the seeded-phase and off-grid cases, which Icarus does not report. These were not investigated, and the logic bench runs in Icarus only. Single changes to a copy of the RTL were each caught: one edge too few, no skip after a change of mode, a hold-off one cycle short, no restart, no saturation, a time-out one cycle early, start taken as a level, and speed latched every cycle. The planted counter slip (tests/faults/counter_edge_short.patch) stops the conversion one edge early, and the bench reports 14,023 failures with it on the gated RTL.

## Size, timing and power

The counter has 75 flip-flops and one clock gate. The stock OpenROAD flow on sky130hd places and routes it, and it meets timing at 100 MHz at the slow corner (ss, 1.60 V, -40 °C) and the fast corner (ff, 1.95 V, -40 °C) with a 5% derate. The figures below come from `make flow` on the routed layout with extracted parasitics, and the design note "Counter flow" describes the flow and how each figure is taken.

| Figure | Value |
|---|---|
| Routing and antenna violations | 0 |
| Worst setup slack | 1.651 ns |
| Worst hold slack | 0.105 ns |
| Cells | 560 |
| Block area | 11,207 µm² |
| Power at 100 MHz while converting, typical corner | 1120 µW |
| Power at 100 MHz while idle, typical corner | 155 µW |

The converting figure uses OpenSTA's default activity of 0.1 on every input, with the gate's output toggling as its enable allows. The idle figure holds the gated clock still and start and speed steady, with osc toggling 0.002 times a cycle (a 10 µs period). Idle, 118 µW is the free clock tree and 36 µW the nine free flip-flops and the gate, mostly their clock power. Before the gate was added, the same flow gave 1106 µW with the default activity, and about 60% of that was the clock network and the flip-flops' clock pins, which the enables on the idle registers did not remove.
