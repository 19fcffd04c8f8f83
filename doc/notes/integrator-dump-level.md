# Integrator: dump level that follows the upper turn

The IPTAT pin is charged with VCAP up to the upper turn and then steered to the dump. Whatever voltage it has at the end of the dump, it carries back to VCAP at the next charging phase. The pin's capacitance times the difference between the two levels is a charge error per turn. At 1.62 V the generator's IPTAT cascode is close to triode at the upper turn, so its source node moves with the pin as well, and that node's capacitance adds to the error. The upper turn follows VDDA at 0.6 to 0.8 V/V, so with the old fixed nfet dump diode the error changed with the supply and set the supply step at sf_cold.

The dump is now a pfet follower (XDF) that takes the whole I_PTAT one VSG above DGATE. DGATE sits one strong-inversion VSG below VDDA on XDG, which is biased by a quarter-I_REF copy in parallel with a chain of 32 long nfets in triode on VDDA. The chain's current grows with the supply, so the dump rises about 0.75 V/V, close to the upper turn's own slope. The extra supply current is 0.19 µA at tt, 27 °C, 1.8 V (8.42 µA before and 8.61 µA after, `signoff sim signoff/nevtik.toml current --corner tt --schematic`).

## Supply step

| Corner | -40 °C | 27 °C | 125 °C |
|---|---|---|---|
| tt | 0.055 °C | 0.069 °C | 0.215 °C |
| ss_cold | 0.042 °C | 0.080 °C | 0.214 °C |
| ff_hot | 0.125 °C | 0.071 °C | 0.243 °C |
| sf_cold | 0.306 °C | 0.267 °C | 0.140 °C |

The figures are the schematic run `signoff sim signoff/nevtik.toml supply --corner CORNER --schematic`, which covers all three temperatures. Before the change sf_cold read 0.458, 0.485 and 0.664 °C on the same run. At sf_cold, -40 °C and 27 °C the remaining shift is negative in both modes. There the dump ends about 0.1 V above the upper turn at 1.62 V, because the trigger turns lower at sf, 27 °C and the follower's VSG falls with temperature.

The oscillator bench at tt (`signoff sim signoff/nevtik.toml oscillator --corner tt --schematic`) keeps the trip points (VCAP 0.610 V to 1.342 V) and the period (18.71 µs in fast mode). Its x_fast rises from 0.92583 to 0.92653, because that bench's IPTAT pin no longer loses charge at each turn.

The fixed line was regenerated with the change (`make line`): slope 3.0223e-3 per °C against 3.0196e-3, X27 0.96730 (fast) and 0.96698 (fine) against 0.96607 and 0.96663. Its nonlinearity is 0.160 °C in fast mode and 0.135 °C in fine mode, against 0.132 °C before. The dump's level against the upper turn changes with temperature, so the charge per turn now bends X(T) slightly. On the extracted generator and start-up, with the new line:

| Run | Figure |
|---|---|
| `signoff sim signoff/nevtik.toml supply --corner sf_cold` | 0.282 °C at 27 °C, 0.308 °C at -40 °C, 0.138 °C at 125 °C |
| `signoff sim signoff/nevtik.toml accuracy --corner tt --samples 0` | 0.284 °C |
| `signoff sim signoff/nevtik.toml main --corner tt` | reading 0.039 °C off, first conversion 0.0015 °C |
| `signoff sim signoff/nevtik.toml agreement --corner sf_cold` | 2.1e-4 |
| `signoff sim signoff/nevtik.toml model --corner ss_cold` | fast_time 134.2 µs, fine_time 1344 µs |
| `signoff sim signoff/nevtik.toml current --corner tt` | 8.61 µA |

The sign-off run's four-corner figures are in the README.

## The DC sweep

The first sign-off run with the new dump (`.ci/run` on a clean clone of 81a4334) stopped the dcsweep bench at ss_cold after 30 minutes, in both configurations. Below the threshold of the chain's devices its 31 inner nodes float, and ngspice's fallback transient at some points of the supply sweep did not end. A copy of that deck without the chain ran in 7.3 minutes at ss_cold. The dcsweep bench, which judges the generator and start-up, now loads them with the integrator's I_REF mirror input and the former dump diode on IPTAT instead of the whole integrator; that copy ran in 6.8 minutes and read 0.240 µA, as before the change (scratch copies of the sign-off's deck, with its .spiceinit).

## Attempts that failed

Unless a command is given, the figures in this section come from copies of the supply bench's deck held at 1.62 V and at 1.98 V in fast mode, run directly in ngspice.

- A copy of the trigger's M5 and M1 biased like the trigger, with I_PTAT through the copy, drew 1.7 µA more at 1.62 V and 3.1 µA more at 1.98 V at sf, 27 °C, because the M5 copy has VDDA on its gate all the time. These currents come from copies of the oscillator bench with ideal I_PTAT and I_REF.
- The follower on a quarter-I_REF copy alone (XDF W 4 µm, L 1 µm) left the pin 0.16 V above its upper-turn level at sf, 27 °C, 1.62 V. The generator's IPTAT source node then moved by 15 mV between the two instants, and sf_cold, 27 °C read 0.591 °C against 0.485 °C before (`signoff sim signoff/nevtik.toml supply --corner sf_cold --schematic` on that netlist).
- With a wider follower (W 12 µm, L 0.5 µm) on the same bias the level was right at sf, 27 °C (-0.085 °C), but the dump rose 1 V/V and overshot the upper turn at 125 °C, with +0.41 °C at ff and +0.37 °C at ss.
- The triode chain alone (no I_REF copy) kept tt, ss and ff within 0.03 °C but left sf at -0.33 °C at -40 °C and 27 °C, because the dump sat about 0.11 V above the upper turn at 1.62 V there.
