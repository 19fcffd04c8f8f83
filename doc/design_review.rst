Design review
=============

The plan was reviewed before design started, by reviewers who had only the specification and the plan. They worked concrete cases through it at the worst corner and reported each fault with its failing case. A second reading of the plan and the specification added case 10. Cases 11 to 16 come from a reading of the first landing's netlists and waveforms, and cases 17 to 20 from a review of the counter and model plan by a reviewer who had only the specification and the plan. Cases 21 to 34 come from a reading of the second landing, its drawn core and a fresh clone, with scratch runs at more corners. Cases 27 to 34 are answered here, and cases 21 to 26, on the model's agreement and noise and the counter's first clock edges, are not answered yet. The table keeps each finding, how the design answers it, and the run or test that covers it. Where a part is not built yet, the case stands in ``signoff/pending``.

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
     - Half of I_PTAT goes into I_REF so that X is near 1, and C is 6.5 pF (26 pF in fine mode). The counter counts 4 periods in fast mode and 16 in fine mode in half clocks. On the model, over a 0.05 °C grid with the jitter estimated from .noise, the worst standard deviation of the reading is 0.190 °C in fast mode and 0.027 °C in fine mode, both at ff_hot (doc/notes/model.md).
     - fast_resolution, fine_resolution, fast_time and fine_time on the model
   * - 4
     - The clamp offset and every mirror ratio on the way to the capacitor scale X, which the one-point correction cannot remove. A 100 µm² pair gives about 1.5 °C at the worst sample.
     - fatal
     - The clamp devices are 1024 µm² each. The first cut's pfet sources ran in weak inversion, where one unit's current has a sigma near 2.8%, and the accuracy row missed with 4.85 °C at ff_hot. The sources and clamp loads now run in moderate inversion with about 600 µm² a unit, and the worst of 24 samples reads 1.52 °C.
     - accuracy with 8 samples at each corner, the 100-seed run outside CI (doc/notes/mismatch.md)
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
     - The counter is not on VDDA, so supply_current measures the analog macro alone on transistors. The counter's timer, edge tracking and counts sit behind one clock gate (the kit's dlclkp) that is open only during the hold-off and a conversion. The routed counter draws 1.12 mW while converting (OpenSTA's default activity) and 155 µW idle at 100 MHz, against 7.44 µA on VDDA. The datasheet gives both beside the macro's current.
     - supply_current, the flow's power figures (doc/notes/flow.md), logic_bench on the gated counter
   * - 9
     - A slow but running oscillator never trips a time-out based on the gap between edges, so done can come 50 ms late.
     - minor
     - A conversion ends with done and both counts at 2^18 − 1 when 2^18 clock cycles have passed since its start was served, or as soon as a count would pass 2^18 − 1. The time-out needs its own timer, because an oscillator that stalls before its first edge leaves both counts at zero. The counter reuses its 18-bit hold-off timer for it.
     - logic_bench, the stalled and saturating cases
   * - 10
     - At power-up the counter can start counting in fast mode while the generator still settles. An error of 2% in the low phase of two of the four periods reads about 6 °C high, and the start-up row accepts periods that are 20% off. Nothing tells the user when a reading becomes valid.
     - serious
     - The counter holds off every conversion for 12000 clock cycles (120 µs) after reset, against the slowest settling of 94.2 µs from the start of the supply ramp. A start during the hold-off is served when it ends. The datasheet gives the time from reset to the first valid reading (at most 230 µs at the sign-off corners in fast mode).
     - first_conversion on transistors at every corner (finding 18), logic_bench's hold-off case
   * - 11
     - Start-up margin was thinnest slow, hot and at low supply: 38.7 µs at ss, 1.62 V, 125 °C with resistors and capacitors low, against 16 µs to 21 µs at the sign-off corners and a limit of 50 µs. Tail A sat at 15 mV there, in deep triode at a fifth of its current, so clamp A slewed its load gates slowly and PG undershot. Layout wiring of 50 fF on PG and 20 fF on PG2 added only 0.2 µs.
     - serious
     - Clamp A has its own pair of W/L 1 (same 1024 µm²) and tail A is six times NB. The worst start-up over the sign-off corners and the 16 crossings is now 28.7 µs at ss_cold, and the worst phase margin 57.0° (make crossings, with the tails written as their drawn fingers). On the extracted generator and start-up the worst over the 16 crossings is 28.6 µs at ss, 1.62 V, -40 °C with resistors and capacitors high (make crossings-extracted).
     - startup_time at every corner, the crossing record and its extracted rerun in doc/notes, doc/notes/generator-tail-a.md
   * - 12
     - The supply step at ss with resistors and capacitors low, 27 °C, read 0.44 °C against 0.5 °C. Part of it was numerical, because at ngspice's default reltol the X of single periods scatters by up to 0.5 °C.
     - serious
     - The whole-circuit benches run at reltol 1e-4. The remaining shift, 0.36 °C in fast mode at that case (make crossings), was the charge of the IPTAT pin against a dump level that did not track the trip points. The dump level now follows the upper trip point (finding 28).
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
     - doc/notes/settling.md, first_conversion
   * - 16
     - Tail A sat below saturation (0.07 V at tt, 0.02 V at ff_hot) and could collapse at hot crossings.
     - moderate
     - The change of finding 11 lifts tail A to 0.17 V at tt and 0.07 V at ff_hot. It is still below saturation at 125 °C, where clamp A's current follows VE1, and every row is met at every corner and crossing.
     - the headroom ledger at every corner and crossing, on the schematic and on the extracted generator, in doc/notes/headroom.md and doc/notes/crossings.md
   * - 17
     - Skipping a whole period after a change of mode makes a fast conversion after a fine one take about 158 µs at ss_cold, against 150 µs. Dropping the skip instead mixes the undershoot of 4C and C, up to 0.03 in X.
     - serious
     - A conversion begins at the second OSC edge of either polarity after a change of mode and at the first edge otherwise. On the model, where every start changes the mode, the longest fast conversion is 135.8 µs at ss_cold. At ss_cold the 3C gate conducts poorly near the top of the trip window, so the phase after the second edge still carries 2.1e-3 of X from the change, about 0.09 °C over a fine conversion (doc/notes/model.md).
     - fast_time on the model with a change of mode, logic_bench's change-of-mode cases
   * - 18
     - A first-reading row that compares two counter readings is decided by quantisation, not by settling. The difference of two fast readings at ff_hot has σ 0.20 °C, so a settled part would miss a 0.25 °C bound at one clock phase in five.
     - serious
     - X is taken from the OSC waveform over the counter's own first window after power-up and over the settled fast conversion's window, and the two must agree within 0.1 °C. Separately, the counter's counts must equal the counts computed from the same waveform's crossings and the half-clock instants, within one count for each edge.
     - first_conversion and counter_counts in the main bench, at every corner on transistors with the counter through d_cosim
   * - 19
     - The model's X is exactly I_PTAT/I_REF, but switch charge and edge asymmetry are fixed per turn and scale X as 1/t_high. At ff_hot a rise-fall difference of 5 ns or 3 fC per period alone gives 0.001.
     - serious
     - The model bench runs the integrator and trigger together, loaded as in the macro and with 10 fF on OSC, and solves the effective gain of each current into VCAP so that the model's phases equal the block's. The turn delays and the PHB-to-OSC edge offsets come from the same run. Agreement is taken with the jitter off, and x_error is at most 1.9e-4 at the three corners.
     - model_agreement
   * - 20
     - A random start phase cannot break lock-in, because the locked spread is already the spread over start phases (0.11 °C in fine mode at ff_hot).
     - minor
     - The model bench reads 64 conversions at seeded clock phases at each point of a 0.05 °C grid, so a locked point shows as the worst standard deviation. No dither is built, because fine resolution is met (0.027 °C at ff_hot) with the jitter estimate. That estimate leaves out the current noise integrated on C, and a much smaller jitter would let lock-in show more.
     - fine_resolution on the temperature grid
   * - 27
     - The README's two set-up commands failed on a fresh clone. ``make main`` stopped because the drawn start-up did not exist, and ``make test`` failed two tests because the Verilator model was not built. CI hid both because it ran ``make build`` first.
     - serious
     - ``make main`` depends on the drawings, the d_cosim build and the venv as files, and ``make test`` on the Verilator model, and ``make model`` makes its own folder. The bench helpers left the readout package for benches/. CI clones the commit into an empty folder and runs both commands there with an empty HOME before it builds anything else.
     - the fresh-clone step at the start of ``.ci/run``
   * - 28
     - At -40 °C the uncorrected reading moved by up to 2.5 °C between 1.62 V and 1.98 V (ff, resistors and capacitors low), against at most 0.36 °C at 27 °C, where supply_step judges it. Clamp pair A kept 0.10 V to 0.12 V across its devices at 1.62 V and -40 °C.
     - serious
     - Clamp A is now a folded cascode, so its pair keeps more than 1.1 V at every corner (doc/notes/generator-cold-headroom.md). The project row supply_step_ends holds the supply step to 0.5 °C at -40 °C and 125 °C at every corner. The integrator's dump level now follows the upper trip point, which removes most of the oscillator's charge per turn that moved X with the supply (doc/notes/integrator-dump-level.md). On the schematic the step reads 0.04 °C to 0.31 °C at -40 °C and 0.14 °C to 0.24 °C at 125 °C over the four corners, against 0.89 °C to 21.8 °C at -40 °C before the fold and 0.66 °C at sf_cold and 125 °C before the dump. The 0.15 °C design target is met at -40 °C except at sf_cold (0.31 °C), and at 125 °C only at sf_cold.
     - supply_step_ends, supply_step
   * - 29
     - The drawn core was not ready for assembly. Its pins were small met1 stubs on one stretch of the bottom edge, the supplies were single 0.4 µm trunks fed through up to 183 µm of li1, and IPTAT carried 12.8 fF of wiring.
     - moderate
     - Each cell has a VDDA ring inside a VSSA ring with every tap strapped on met1. IPTAT and IREF leave on the generator's edge that faces the integrator between VSSA shields, and PG and NB on the edge that faces the start-up, whose pins face back. IPTAT now carries 2.98 fF of wiring (same extraction).
     - nevtik_core DRC and LVS, the extracted rows (doc/notes/layout.md)
   * - 30
     - The generator's trunks were ordered by net name by an automatic lane packer. PG ran beside PG2 and NZ, VR2 ran between VDDA and VSSA for 218 µm, clamp A's inputs saw VDDA unequally (8.0 fF and 0.9 fF), and RZ sat about 270 µm from its Miller capacitor.
     - serious
     - The lane packer is gone. Every lane and spine slot is listed by hand, VSSA slots separate loop A's nets from loop B's, the clamp inputs run as pairs between shields, and RZ sits beside the Miller capacitor. Extracted with the folded clamp A (``signoff extract signoff/nevtik_core.toml nevtik_generator``), PG couples 0.00 fF to PG2, VR2 and NZ, VE1 and VR1 see 1.76 fF and 1.75 fF to VDDA, VR2 1.39 fF, and loop A's own nets 3.65 fF to loop B's, all of it to TAILB where lanes cross its trunk.
     - generator_stability, supply_step_ends and the extracted rows
   * - 31
     - The pnp array had no dummy ring, its collector rail ran on two sides only, and Q1 left on a narrow strap over two Q2 units while each Q2 unit had four vias, so swapping Q1 with a Q2 unit passed DRC and LVS.
     - serious
     - A 5 × 5 array with Q1 at the centre, the eight Q2 units around it and 16 dummies around them, the collector strapped along every channel and all four outer sides, and the same emitter stack and exit on every unit. The script asserts the centroid of every matched group as it draws, and a test swaps one unit in each group and expects the build to stop.
     - nevtik_core LVS and the planted fault generator_emitter_via, tests/test_layout_centroids.py, accuracy on the extracted generator
   * - 32
     - The NB bias mirror was not interdigitated (TB TB NB TA TA TA TA TA TA PC, no dummies), so tail A's centroid sat 30.6 µm from NB, tail B's 14.0 µm and the PC sink's 61.2 µm.
     - moderate
     - One row of identical w=2 l=8 units in the order D TA TB TA TA NB PC TA TA TB TA D. Tail A, tail B and the NB and PC pair share one centroid, and NB and PC each sit half a pitch from it, because one row cannot put two single units on one point.
     - the centroid assertions, the headroom ledger, generator_stability
   * - 33
     - Four met3 plate wires crossed all 53 R1 and R2 segments, which no extraction sees, and the cell had no fill keep-out over its matched devices.
     - moderate
     - No wire crosses a resistor body. The fill keep-out is drawn on met4 and met5 over the matched devices. The kit's keep-out layers for diffusion, poly and met2 stop Magic from extracting devices or break its wide-metal rule, and the met1 one removes about 240 fF from the extracted wiring, so those are not drawn (doc/notes/layout.md).
     - nevtik_core DRC
   * - 34
     - At sf, 1.62 V and -40 °C, which no run had tried, PG must sit at 0.33 V, clamp pair A kept 0.064 V across its devices and VR1 sat 3.7 mV to 5.8 mV below VE1. The error after the one-point correction was 13.7 °C there against 3 °C.
     - fatal
     - The lock adds the corner sf_cold, and a project row holds accuracy there, because the locked row names three corners. Clamp A is a folded cascode: pfet sources near VDDA feed the pair's drains, pfet cascodes fold the current into a wide-swing cascoded nmos mirror whose output is PG, and a fold kick starts its bias. VR1 - VE1 is within 0.01 mV at the four corners, loop A keeps at least 65.8°, and the supply current grows from 7.44 µA to 8.42 µA. On the schematic the worst of 30 mismatch seeds at sf_cold is 1.03 °C, where 8 seeds of the old clamp read 20.8 °C to 22.8 °C. The crossing grid with sf and fs was not run again on the folded clamp.
     - accuracy, accuracy_sf_cold, function_corners and every other row at sf_cold, doc/notes/mismatch.md
   * - 35
     - Resolution figures left out the generator's current noise, the hold-off rested on a stale settling time, and the datasheet omitted when to release rst_n and what the temperature grid covers.
     - moderate
     - README, datasheet and notes say so.
     - datasheet, Limits
