# Supply step: charge at the IPTAT pin

The first whole-circuit run of the supply bench at tt read a shift of 1.03 °C in fast mode and 0.31 °C in fine mode, against 0.5 °C. Two causes were found and fixed.

The first was the slow trigger edges described in the note on the Schmitt trigger's edges. After the sharpening stages were added, the same bench read 0.56 °C in fast mode and 0.27 °C in fine mode.

The second is the charge on the IPTAT pin. At every turn the pin moves between the dump level (about 1.0 V, nearly fixed) and VCAP at the upper trip point, which follows VDDA (1.22 V at 1.62 V and 1.46 V at 1.98 V at tt in `signoff sim signoff/nevtik.toml oscillator --corner tt --at vdd=1.62,1.98`). The pin's capacitance times that change is a charge error per period, so it counts four times more in fast mode. In copies of the oscillator bench run directly in ngspice at tt, 20 fF more on the pin moved the fast-mode shift by a further -0.0007 in X. The IPTAT cascode in the generator was therefore narrowed from W 20 µm to W 5 µm, which takes about 11 fF off the pin. The 15 fF of wire between the blocks is unchanged.

With both fixes and the generator of that time, the whole sign-off (`signoff run signoff/nevtik.toml`, schematic) read 0.27 °C at tt, 0.20 °C at ss, -40 °C and 0.22 °C at ff, 125 °C; the README gives the present figures. A dump level that tracks the upper trip point would remove the remaining term.

## Crossings and the supply bench's windows

The supply bench now reads the corner's fast period in a short first run at 1.62 V and places the step up, the change of SEL and the step back in whole periods of it (5 fast periods at 1.62 V from 110 µs, 8 at 1.98 V, then 22 and 18 fast periods' worth in fine mode at 1.98 V and 1.62 V). With fixed times, a fine period near 85 µs left no whole period after the step back and the bench stopped. Each window also stops 1 µs before the event that ends it, because the 3C switch and the supply ramp disturb the period in progress, and the edge they induce can come ahead of the event's own mid-level crossing. Without that guard the first run of the new bench read +2.39 °C at ff with resistors and capacitors low, from one such period.

At ngspice's default reltol of 1e-3 the X of single periods scattered by up to 0.5 °C, so the whole-circuit benches now run at 1e-4. At ss with resistors and capacitors low, 27 °C, the landed netlist read 0.44 °C. On the netlist of that time the same case read 0.58 °C at reltol 1e-3 and 0.41 °C at 1e-4 (`signoff sim benches/crossings.toml supply --corner ss_1v62_m40_rclow --at temp=27 --schematic`, with the bench's former fixed times, the first at the default reltol and the second at 1e-4).

`make crossings` runs the supply bench at 27 °C (the row's own temperature) at each crossing. The worst case is ss with resistors and capacitors low, at 0.36 °C in fast mode and 0.07 °C in fine mode, against 0.14 °C to 0.20 °C for the other process and passive combinations (the run of the present netlists in the crossings note). The shift is four times larger in fast mode, which points at a fixed charge per turn, and the IPTAT pin against the fixed dump level is that charge. Lower capacitors make it a larger share of the charge per phase. It meets the limit at every corner and crossing, so the integrator is unchanged, and a dump level that tracks the trip points stays the remedy if a later change takes the margin.

## Dump level

The supply step at sf_cold later missed the limit (0.528 °C at 27 °C and 0.681 °C at 125 °C, extracted), once clamp A's own supply error, which had cancelled part of this charge, was removed by the fold. The dump level now follows the upper trip point, and the integrator dump note gives its design and figures.
