# Generator: tail A at 125 °C and the slow start

Clamp A compares VE1 with VR1, and its tail sits at VE1 less the VGS of the lvt pair. VE1 falls to about 0.49 V at 125 °C. With pair devices of W/L 1/4 (four w=16 l=16 in series a side) the pair needed almost all of it, so tail A was left with 15 mV at ss, 1.62 V, 125 °C with resistors and capacitors low, and 23 mV at ff_hot. The tail then ran deep in triode, at 0.59 µA against the 2.7 µA that its ratio to NB asks (a copy of the start-up bench with 0 V sources in series with the tails, at that crossing).

At power-up the diode node of clamp A starts at VDDA and must be pulled down through the gate capacitance of the two large loads before the loads source any current into PG. With a fifth of its tail current the clamp did that slowly, PG undershot to 0.36 V against its settled 0.50 V, and the first periods of OSC ran at 0.4 of the settled period. The start-up bench read 38.7 µs at that crossing on the landed schematic and 40.0 µs once the resistors were written as segments. Extra wiring of 50 fF on PG and 20 fF on PG2, added to a scratch copy, moved it by 0.2 µs only, so the layout's wiring is not where the margin goes.

Clamp A now has its own subcircuit (nevtik_clamp_a) with pair devices of W/L 1 (four w=32 l=8 in series a side, 1024 µm² as before), and tail A is six times NB (w=12 l=8) in place of eight. The wider pair lifts the tail, and the smaller tail keeps loop A's crossover, which the higher gm/I of the wider pair raises, low enough for its phase margin at ss, -40 °C. Clamp B keeps W/L 1/4, because its loop lost 20° of margin at ss, -40 °C with the wider pair. Two other sizes were tried on scratch copies and dropped. W/L 1/2 for both clamps read 27.8 µs and 49.4°, and W/L 1 for both clamps with tail A unchanged read 26.4 µs and 46.9°.

| Figure, worst of tt, ss_cold, ff_hot and the 16 crossings | W/L 1/4, tail A w=16 | W/L 1 in clamp A, tail A w=12 |
|---|---|---|
| t_start | 40.0 µs (ss, 1.62 V, 125 °C, RC low) | 29.0 µs (ss_cold) |
| Phase margin | 54.0° (ss_cold) | 53.5° (ss, 1.98 V, -40 °C, RC high) |
| VDS of tail A at ff_hot | 0.023 V | 0.071 V |
| VDS of tail A at tt | 0.071 V | 0.163 V |
| VDS of the clamp A pair at ss_cold | 0.210 V | 0.128 V |

The first column comes from `signoff sim benches/crossings.toml startup stability --corner ...` on a copy of the tree with the old clamp and the segmented resistors, and the VDS rows of the first column from the headroom bench on the landed generator. The second column comes from `make crossings` and `signoff sim signoff/nevtik.toml startup stability headroom --corner tt,ss_cold,ff_hot --schematic` on the tree. The crossing record lists every corner.

Note that tail A is still below saturation at 125 °C (about 0.05 V to 0.07 V), so clamp A's current still follows VE1 there. Every row is met at every corner and crossing.
