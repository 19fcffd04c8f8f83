Design review
=============

The plan was reviewed before design started, by reviewers who had only the specification and the plan. They worked concrete cases through it at the worst corner and reported each fault with its failing case. A second reading of the plan and the specification added the last case. The table keeps each finding, how the design answers it, and the run or test that covers it. Where a part is not built yet, the case stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 32 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - A pfet_01v8 diode stacked on a clamp, its cascode and a pnp needs about 1.9 V at ss, -40 °C and 1.62 V, because the pfet alone needs 1.0 to 1.14 V of VSG there. The core would settle near 50 nA.
     - fatal
     - No pfet diode sits in series with a pnp. Both lvt clamp pairs work as differential amplifiers with pfet loads and nfet tails, and drive the gates of cascoded pfet sources.
     - startup_time, no_zero_state and generator_stability at every corner, the headroom bench and its ledger in doc/notes
   * - 2
     - A follower that copies VBE1 onto R2 does not fit the supply, and where it fits its current density differs from Q1's, so the typical part reads -1.2 °C and -1.4 °C at the ends after correction.
     - serious
     - Clamp pair B forces the top of R2 to VE1 directly.
     - nonlinearity, accuracy, function_typical
   * - 3
     - The resolution budget counted one quantised interval, but M periods have 2M quantised edges, so fast mode reads about 0.7 °C and fine mode about 0.13 °C at ff_hot.
     - fatal
     - Half of I_PTAT goes into I_REF so that X is near 1, and C is 6.5 pF (26 pF in fine mode). The counter with 4 and 16 periods counted on both clock edges is not built yet.
     - fast_resolution, fine_resolution, fast_time and fine_time on the model, pending
   * - 4
     - The clamp offset and every mirror ratio on the way to the capacitor scale X, which the one-point correction cannot remove. A 100 µm² pair gives about 1.5 °C at the worst sample.
     - fatal
     - The clamp devices are 1024 µm² each. The first cut's pfet sources ran in weak inversion, where one unit's current has a sigma near 2.8%, and the accuracy row missed with 4.85 °C at ff_hot. The sources and clamp loads now run in moderate inversion with about 600 µm² a unit, and the worst of 24 samples reads 1.52 °C.
     - accuracy with 8 samples at each corner, the 100-seed run outside CI (pending)
   * - 5
     - With one inverter after the inverting trigger, OSC is high while I_REF discharges, so the readout forms 1/X and deviates from its line by up to 14.5 °C.
     - serious
     - An even number of inversions follows the trigger. PHB comes from the third stage and PH and OSC from the fourth, so OSC is high while I_PTAT charges C.
     - the polarity check in the main bench, nonlinearity, function_typical
   * - 6
     - OSC rises with the supply at power-up because VCAP starts at 0 V, so a start-up row that takes any edge reads about 6 µs even for a core that starts late.
     - serious
     - t_start runs from the start of the ramp to the first high-to-low turn of OSC that the next two periods confirm within 20% of the settled period, with SEL held low as reset leaves it.
     - startup_time, the planted fault startup_kick_filter, the start-up tests in tests/test_startup.py
   * - 7
     - The kit's pnp model (XTI = 5) bows X by -0.35 °C to +0.7 °C against its best-fit line, so the typical part reads about +1 °C at the ends after correction.
     - serious
     - R2 against R1 is taken from the typical sweep of the whole circuit, not from the ideal equation.
     - nonlinearity, accuracy
   * - 8
     - The supply-current table left out the counter, whose flip-flops draw about 150 µA at 100 MHz without gating.
     - serious
     - The counter is not on VDDA, so supply_current measures the analog macro alone on transistors. The counter's gating and the flow's power report come with the counter.
     - supply_current, the flow's power report (pending)
   * - 9
     - A slow but running oscillator never trips a time-out based on the gap between edges, so done can come 50 ms late.
     - minor
     - The conversion must end with done and saturated counts 2^18 clock cycles after start, or as soon as a count saturates. The counter is not built yet.
     - logic_bench (pending)
   * - 10
     - At power-up the counter can start counting in fast mode while the generator still settles. An error of 2% in the low phase of two of the four periods reads about 6 °C high, and the start-up row accepts periods that are 20% off. Nothing tells the user when a reading becomes valid.
     - serious
     - Not built yet. The counter must hold off its first conversion until the generator has settled, the time from supply and reset to the first valid reading must be specified, and that first reading must be checked against the settled one on transistors at every corner.
     - first_conversion and counter in pending
   * - 11
     - Start-up margin was thinnest slow, hot and at low supply: 38.7 µs at ss, 1.62 V, 125 °C with resistors and capacitors low, against 16 µs to 21 µs at the sign-off corners and a limit of 50 µs. Tail A sat at 15 mV there, in deep triode at a fifth of its current, so clamp A slewed its load gates slowly and PG undershot. Layout wiring of 50 fF on PG and 20 fF on PG2 added only 0.2 µs.
     - serious
     - Clamp A has its own pair of W/L 1 (same 1024 µm²) and tail A is six times NB. The worst start-up over the sign-off corners and the 16 crossings is now 28.7 µs at ss_cold, and the worst phase margin 57.0° (make crossings, with the tails written as their drawn fingers). On the extracted generator and start-up the worst over the 16 crossings is 28.6 µs at ss, 1.62 V, -40 °C with resistors and capacitors high (make crossings-extracted).
     - startup_time at every corner, the crossing record and its extracted rerun in doc/notes, doc/notes/generator-tail-a.md
   * - 12
     - The supply step at ss with resistors and capacitors low, 27 °C, read 0.44 °C against 0.5 °C. Part of it was numerical, because at ngspice's default reltol the X of single periods scatters by up to 0.5 °C.
     - serious
     - The whole-circuit benches run at reltol 1e-4. The remaining shift, 0.36 °C in fast mode at that case (make crossings), is the charge of the IPTAT pin against a dump level that does not track the trip points. It meets the limit at every corner and crossing, so the integrator is unchanged.
     - supply_step at every corner, the crossing record, doc/notes/supply-step.md
   * - 13
     - The supply bench's step, SEL and step-back times were fixed in microseconds, so a fine period near 85 µs left no whole period and the bench stopped.
     - moderate
     - The bench reads the corner's fast period in a short first run and places the steps and SEL in whole periods of it. Every window also stops 1 µs before the event that ends it, because the 3C switch and the supply ramp disturb the period in progress.
     - supply_step at every corner and crossing
   * - 14
     - dcsweep read IPTAT only and swept up only, so a zero state of the R2 loop would have passed.
     - moderate
     - The figure is the least of IPTAT and the R2 copy in IREF (IREF less half of IPTAT, read at 0 V sources in the two ports) over an up-sweep, a down-sweep and a release from the off state (PG and PG2 at VDDA, NB at 0). With the injector disconnected in a scratch copy it reads 1e-6 µA, so the release finds a zero state where there is one.
     - no_zero_state in both configurations, the crossing record
   * - 15
     - X settled slowly after power-up, and the benches read fast mode from a fixed 60 µs.
     - serious
     - Fast-mode X settles within 0.1 °C by 94.2 µs at the slowest corner (ss_cold). Fast mode is now read from 110 µs and SEL rises at 220 µs. The counter's hold-off comes from the same record.
     - doc/notes/settling.md, first_conversion (pending)
   * - 16
     - Tail A sat below saturation (0.07 V at tt, 0.02 V at ff_hot) and could collapse at hot crossings.
     - moderate
     - The change of finding 11 lifts tail A to 0.17 V at tt and 0.07 V at ff_hot. It is still below saturation at 125 °C, where clamp A's current follows VE1, and every row is met at every corner and crossing.
     - the headroom ledger at every corner and crossing, on the schematic and on the extracted generator, in doc/notes/headroom.md and doc/notes/crossings.md
