Nevtik datasheet
================

Nevtik is a temperature-sensor hard macro on SKY130 for an optical-link transceiver. It turns die temperature into the ratio of two times. A self-biased ΔVBE generator makes a current I_PTAT that is proportional to absolute temperature and a nearly constant current I_REF. I_PTAT charges a MIM capacitor, I_REF discharges it, and a six-transistor Schmitt trigger reverses the current at each trip point. In steady state

.. math::

   X = \frac{t_{low}}{t_{high}} = \frac{I_{PTAT}}{I_{REF}}

whatever the capacitor, the trip points and the loop delay are, and X is nearly linear in temperature. The counter (nevtik_counter, SystemVerilog) measures both phases with a 100 MHz clock, and the Python readout (the nevtik package) turns the two counts into degrees with one fixed line and a one-point correction at 27 °C. The macro needs no voltage reference and no trim.

Block diagram
-------------

::

                    VDDA
                     |
      +--------------+----------------+
      | nevtik_startup                |                  SEL (sel_fine)
      |   injects until the core runs |                    |
      +------+------------------------+                    v
             | PG, NB                          +---------------------+
      +------v------------------------+ IPTAT  | nevtik_integrator   |  VCAP  +--------------------+
      | nevtik_generator              |------->| steering switches   |------->| nevtik_schmitt     |--+--> OSC
      |   Q1:Q2 = 1:8, two lvt clamp  | IREF   | C, 3C through a TG  |        | 6T trigger, buffer |  |
      |   pairs, R1, R2, pfet sources |------->| I_REF NMOS sink     |<-------| chain to PH, PHB   |  |
      +-------------------------------+        +---------------------+ PH,PHB +--------------------+  |
                                                                                                      |
      clk 100 MHz, rst_n, start, speed --> nevtik_counter <-------------------------------------------+
                                             count_high[17:0], count_low[17:0], done, sel_fine

The four analog blocks run from VDDA. The counter runs from the digital supply of the sky130hd cells and is not on VDDA.

Ports
-----

.. list-table:: Analog macro (nevtik_analog)
   :header-rows: 1
   :widths: 12 12 76

   * - Port
     - Direction
     - Function
   * - VDDA
     - supply
     - 1.62 V to 1.98 V
   * - VSSA
     - ground
     -
   * - SEL
     - input
     - Low selects C (fast mode), high adds 3C (fine mode). Connect it to the counter's sel_fine.
   * - OSC
     - output
     - High while I_PTAT charges the capacitor. Connect it to the counter's osc. The transient benches load it with 10 fF for the synchroniser's input.

.. list-table:: Counter (nevtik_counter)
   :header-rows: 1
   :widths: 14 12 8 66

   * - Port
     - Direction
     - Width
     - Function
   * - clk
     - input
     - 1
     - 100 MHz clock. Both edges sample osc.
   * - rst_n
     - input
     - 1
     - Asynchronous reset, active low. Its release is synchronised inside by two flip-flops.
   * - start
     - input
     - 1
     - Synchronous to clk. Each rising edge (low on one clock, high on the next) requests one conversion.
   * - speed
     - input
     - 1
     - Latched with each request. 0 selects fast mode, 1 fine mode.
   * - osc
     - input
     - 1
     - OSC of the macro, asynchronous. It is synchronised by two flip-flops on each clock edge.
   * - sel_fine
     - output
     - 1
     - Drives SEL. It is low after reset, so the oscillator always powers up with C alone.
   * - count_high
     - output
     - 18
     - Half clock periods of the high phase over the conversion.
   * - count_low
     - output
     - 18
     - Half clock periods of the low phase over the conversion.
   * - done
     - output
     - 1
     - High when both counts are final. The counts hold until the next request is served.

The counter's parameter HOLD_OFF_CYCLES (12000 clock cycles, 120 µs at 100 MHz) sets the hold-off after reset.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Quantity
     - Minimum
     - Typical
     - Maximum
   * - VDDA
     - 1.62 V
     - 1.8 V
     - 1.98 V
   * - Die temperature
     - -40 °C
     - 27 °C
     - 125 °C
   * - Clock frequency
     -
     - 100 MHz
     -
   * - VDDA ramp at power-up, as simulated
     -
     - 10 µs
     -
   * - Source resistance of SEL, as simulated
     -
     - 1 kΩ
     -

The sign-off corners are tt (1.8 V, 27 °C), ss_cold (ss, 1.62 V, -40 °C, resistors and capacitors high), ff_hot (ff, 1.98 V, 125 °C, resistors and capacitors low) and sf_cold (slow nfet and fast pfet, 1.62 V, -40 °C, resistors and capacitors low), where clamp A has the least headroom.

Operation
---------

After you release rst_n, the counter waits HOLD_OFF_CYCLES clock cycles before it serves any conversion, because X settles over the first few periods after the supply ramp. At ss_cold the drawn generator is still settling when the hold-off ends, and the first fast window still reads within 0.1 °C of a settled one (first-window row). A request made during the hold-off is kept and served when the hold-off ends, so you can raise start as soon as reset is released.

Release rst_n only once VDDA is within 1.62 V to 1.98 V, because the hold-off counts from that release.

To read the temperature:

1. Set speed (0 for fast, 1 for fine) and raise start for at least one clock.
2. The counter drives sel_fine to the latched speed, clears both counts and lowers done.
3. Counting begins at the first edge of osc after the request is served. When sel_fine changed with this request, it begins at the second edge instead, because the phase under way when 3C joins or leaves is corrupted.
4. Every half clock period adds 1 to count_high (osc high) or count_low (osc low) until M whole periods have passed (M = 4 in fast mode, 16 in fine mode).
5. done rises with the final counts. Read both counts while done is high.

A new request during a conversion aborts it and is served at once. If the conversion has not ended 2^18 clock cycles after it was served, or a count would pass 2^18 − 1, done rises with both counts at 2^18 − 1, which the readout rejects as saturated.

.. list-table:: Cases outside the normal sequence
   :header-rows: 1
   :widths: 35 65

   * - Case
     - What the counter does
   * - start during the hold-off
     - The request and its speed are kept and served when the hold-off ends. A later request in the hold-off replaces the kept speed.
   * - start during a conversion
     - The conversion is dropped, and the new request is served at once with both counts cleared.
   * - start held high
     - One request, at its rising edge.
   * - speed changed without a start
     - No effect until the next request.
   * - osc stalled
     - done rises 2^18 clock cycles (2.62 ms) after the request was served, with both counts at 2^18 − 1.
   * - A count would pass 2^18 − 1
     - The conversion ends at once with done high and both counts at 2^18 − 1.
   * - rst_n asserted during a conversion
     - Every output clears at once, and a new hold-off starts when rst_n is released.

The counter's timer, edge tracking and counts run behind one clock gate, which is open only during the hold-off and a conversion, so an idle counter clocks only its synchronisers and its request detection.

The first fine conversion after a fast one reads slightly off at the slow, cold corner. At ss, 1.62 V and -40 °C the gate that joins 3C conducts poorly near the top of the trip window, and the phase after the second edge still carries about 2e-3 of X from the change, about 0.09 °C over one fine conversion (whole-circuit run of the agreement bench, extracted generator and start-up, doc/notes/model.md). A second fine conversion does not carry it. The 10 °C row of the uncorrected reading includes it.

Readout
-------

The readout forms X from the counts and reads it on one fixed line:

.. math::

   X = \frac{count\_low}{count\_high}, \qquad T = 27\ °C + \frac{X - X_{27}}{S}

.. list-table:: Fixed line (nevtik/fixed_line.py, generated by tools/make_line.py from the typical schematic's linearity bench)
   :header-rows: 1
   :widths: 40 30 30

   * - Quantity
     - Fast mode
     - Fine mode
   * - Slope S
     - 3.0223e-3 per °C
     - 3.0223e-3 per °C
   * - X at 27 °C (X27)
     - 0.96729
     - 0.96698

Without correction, a part reads within the function rows' limits below. For the one-point correction, measure X of your part at a known 27 °C in each mode you use, and pass it as X27. Only a constant shift of X is removed, and the slope stays the typical one.

::

    python3 -m nevtik COUNT_HIGH COUNT_LOW --mode fast
    python3 -m nevtik COUNT_HIGH COUNT_LOW --mode fine --x27 0.9625

From Python, ``ratio_from_counts(count_high, count_low)`` gives X and ``load_line().temperature(x, mode, x27=None)`` gives degrees. Missing, garbled and saturated counts raise ReadoutError.

Modes and timing
----------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Quantity
     - Fast mode
     - Fine mode
   * - Capacitor
     - C, about 6.5 pF
     - 4C
   * - Periods per conversion (M)
     - 4
     - 16
   * - Half clock counts of the high phase, tt, ss_cold, ff_hot, sf_cold
     - 7836, 12136, 4181, 6689
     - 109844, 143061, 55507, 88115
   * - Conversion time from start to done, tt, ss_cold, ff_hot, sf_cold
     - 86.9 µs, 118.7 µs, 54.0 µs, 65.5 µs (same mode as before)
     - 1131 µs, 1371 µs, 688 µs, 843 µs (after a fast conversion)
   * - Longest conversion time at the corner's temperature (a grid of ±0.7 °C), every start changing the mode, tt, ss_cold, ff_hot, sf_cold (model)
     - 95.9 µs, 134.2 µs, 58.9 µs, 75.1 µs
     - 1148 µs, 1344 µs, 667 µs, 828 µs
   * - Resolution, worst σ of 64 readings at the corner's temperature (a grid of ±0.7 °C), tt, ss_cold, ff_hot, sf_cold (model)
     - 0.089 °C, 0.046 °C, 0.170 °C, 0.084 °C (jitter only, a lower bound)
     - 0.0130 °C, 0.0094 °C, 0.0265 °C, 0.0139 °C (jitter only, a lower bound)

The time from the release of rst_n to the first valid reading, with start raised at once in fast mode, is 201.4 µs at tt, 237.3 µs at ss_cold, 169.8 µs at ff_hot and 182.9 µs at sf_cold. It is the hold-off of 120 µs, the wait for the first edge of osc and four periods.

The counts, conversion times and the time to the first reading above come from the sign-off run named under Electrical characteristics. They come from the main bench, which runs the whole macro as transistors (generator and start-up extracted, integrator and trigger schematic) with the counter in Icarus through ngspice's d_cosim: ``signoff sim signoff/nevtik.toml main --corner tt,ss_cold,ff_hot,sf_cold``. In that bench the supply ramps to VDDA in 10 µs through 10 Ω, rst_n is released 0.1 µs after the ramp starts, start is raised in fast mode at once, and each later conversion (a settled fast one, then a fine one) is requested when done rises. SEL is driven with 2 ns edges through 1 kΩ.

Electrical characteristics
--------------------------

Each cell gives tt / ss_cold / ff_hot / sf_cold where the row is judged at all four corners. Extracted figures simulate the drawn generator and start-up with extracted capacitance, and the integrator and trigger from their schematics, because they are not drawn yet. All figures come from one ``signoff run signoff/nevtik.toml``, made by ``.ci/run`` on a clean clone of commit 8a5cacd with an empty HOME. The least current of the DC sweep at ss_cold is a lower bound, because the sweep's fallback transient ended there before the core had started (doc/notes/generator-cold-headroom.md).

.. list-table::
   :header-rows: 1
   :widths: 34 18 24 24

   * - Quantity
     - Limit
     - Extracted
     - Model
   * - Nonlinearity of X against its best-fit line, -40 °C to 125 °C, tt
     - ±1.5 °C
     - 0.164 °C
     -
   * - Error after the 27 °C correction, worst of 8 mismatch samples
     - ±3 °C
     - 1.74 / 2.08 / 1.45 / 1.86 °C
     -
   * - Shift for a 1.62 V to 1.98 V supply step at 27 °C
     - 0.5 °C
     - 0.066 / 0.074 / 0.066 / 0.285 °C
     -
   * - The same step at -40 °C and at 125 °C
     - 0.5 °C
     - 0.071 / 0.054 / 0.125 / 0.314 °C and 0.248 / 0.229 / 0.280 / 0.141 °C
     -
   * - VDDA current at 27 °C and 1.8 V, tt
     - 30 µA
     - 8.61 µA
     -
   * - Start-up, first accepted high-to-low turn of OSC after a 10 µs ramp
     - 50 µs
     - 19.7 / 20.7 / 17.5 / 18.8 µs
     -
   * - Least core current in the DC sweep, 1.62 V to 1.98 V
     - at least 0.1 µA
     - 0.263 / 0.240 / 0.210 / 0.304 µA
     -
   * - Worst phase margin of the generator's two loops
     - at least 45°
     - 67.9 / 65.8 / 61.0 / 68.1° (generator on its schematic)
     -
   * - Reading at the corner's own temperature from the counter's counts, no correction
     - 1 °C at tt, 10 °C elsewhere
     - 0.032 / 0.203 / 0.428 / 0.408 °C
     -
   * - X over the counter's first window after power-up against a settled window
     - 0.1 °C
     - 0.0016 / 0.0022 / 0.0032 / 0.0006 °C
     -
   * - Largest difference between the counter's counts and the counts from the OSC crossings, per OSC edge
     - 1 count
     - 0 / 0 / 0 / 0
     -
   * - Fast mode resolution and conversion time
     - 0.25 °C, 150 µs
     -
     - 0.089 / 0.046 / 0.170 / 0.084 °C (jitter only, a lower bound), 95.9 / 134.2 / 58.9 / 75.1 µs
   * - Fine mode resolution and conversion time
     - 0.05 °C, 2 ms
     -
     - 0.0130 / 0.0094 / 0.0265 / 0.0139 °C (jitter only, a lower bound), 1148 / 1344 / 667 / 828 µs
   * - Model X against the transistors' X, worse of both modes
     - 0.001
     -
     - 3.7e-5 / 1.2e-4 / 8.6e-5 / 2.1e-4
   * - Counter power at 100 MHz from the digital supply, typical library corner (1.8 V, 25 °C), routed layout (``make flow``), converting with OpenSTA's default activity, and idle with the gated clock still
     -
     -
     - 1.12 mW converting, 155 µW idle (logic)

The reading from the counts, the first-conversion row and the count row come from the main bench with the counter. The reading takes X from the counts of the settled fast conversion and of the fine conversion and reports the worse of the two modes.

Plots
-----

tools/plots.py makes these plots from the run folders of ``signoff sim`` or ``signoff run``.

.. figure:: plot_linearity.png

   X against temperature in both modes with their best-fit lines, tt, generator and start-up extracted (``signoff sim signoff/nevtik.toml linearity startup --corner tt``).

.. figure:: plot_accuracy_tt.png

   Error after the 27 °C correction over 8 mismatch samples at tt, generator and start-up extracted (``signoff sim signoff/nevtik.toml accuracy --corner tt --samples 8 -j 2``).

.. figure:: plot_startup_tt.png

   OSC after a 10 µs supply ramp at tt, from the run of the linearity plot.

.. figure:: layout_generator.png

   Drawn generator (layout/nevtik_core.py, picture by tools/layout_png.py), clean in DRC and LVS in ``signoff run signoff/nevtik_core.toml``.

.. figure:: layout_startup.png

   Drawn start-up, from the same script and run.

Limits of this datasheet
------------------------

Every row of the specification is met at the four sign-off corners, the two resolution rows on the trigger's jitter estimate alone. The following are stated plainly because they bound what the figures cover:

- The integrator and the trigger are not drawn. Their figures come from their schematics with estimated wire loads, in every column called extracted.
- The counter is timed with the kit's Liberty at the slow corner (ss, 1.60 V, -40 °C) and the fast corner (ff, 1.95 V, -40 °C). The kit has no sky130_fd_sc_hd Liberty above 100 °C, so its timing at 125 °C is not covered.
- The resolution rows rest on a thermal jitter estimated from .noise of the trigger. It leaves out the current noise integrated on C, the generator's noise and flicker noise, and a much smaller jitter would let lock-in of the period to the clock show more (doc/notes/model.md). The generator's current noise, flicker included, is the larger part in fine mode. An estimate from .noise of I_PTAT / I_REF at the integrator's inputs, which no bench of the project makes, shows that with it fine mode at sf_cold fails the 0.05 °C limit.
- The counter's power comes from OpenSTA's activity assumptions, not from a simulated activity file (doc/notes/flow.md).
- The plots were drawn before clamp A was folded and before the integrator's dump followed the trip point, and were not drawn again.
- The crossings of the ranges beyond the sign-off corners are recorded for the drawn generator and start-up only, and the long mismatch record predates the present design (doc/notes/crossings.md, doc/notes/mismatch.md).
