# Generator: clamp A at cold and low supply

Clamp A is a folded cascode. Its lvt pair (four w=32 l=8 in series a side) draws from the fold nodes FOLDP and FOLDN, which four PTAT source units a side feed on their own bias FOLDGATE. Pfet cascodes on PC carry the rest into PG and into a wide-swing cascoded nmos mirror whose output side is PG. VE1 drives the PG side, so PG falls when VE1 rises above VR1. PG stays the one high-impedance node, and its 37 pF of source gates set loop A's dominant pole. The fold nodes sit near VDDA - 0.25 V, so the pair keeps more than 1.1 V at every corner. A fold kick pulls FOLDGATE down while FOLDP is a threshold below VDDA, which only happens at power-up.

## Cause

At sf, 1.62 V, -40 °C with resistors and capacitors low, PG must sit at 0.315 V, and the old pair, loaded by pfet diodes sized like the sources, kept 0.06 V above its tail, so VR1 sat 5.84 mV below VE1. With the fold, VR1 - VE1 is 0.00, 0.00, +0.01 and -0.01 mV at tt, ss_cold, ff_hot and sf_cold (`signoff sim signoff/nevtik.toml coreop --corner C --schematic`).

## Cost and results

Runs are `signoff sim signoff/nevtik.toml BENCH --corner C --schematic` unless named. Before is commit 53e6068.

| Figure | Before | Now |
|---|---|---|
| accuracy, no mismatch, sf_cold / ss_cold (`--samples 0`) | 22.0 °C at sf_cold | 0.41 / 0.24 °C |
| σ of VR1 - VE1 over 30 samples, tt / sf_cold / ss_cold / ff_hot (coreop) | 0.30 / 0.28 / 0.29 / 0.30 mV | 0.31 / 0.31 / 0.31 / 0.37 mV |
| supply current, tt | 7.44 µA | 8.42 µA |
| loop A margin, tt / ss_cold / ff_hot / sf_cold | 58.7 / 58.9 / 64.8 / 121° | 67.9 / 65.8 / 76.7 / 68.1° |
| loop A DC gain, tt / sf_cold | 167 / 1.3 | 3456 / 3516 |
| start-up, tt / ss_cold / ff_hot / sf_cold | 20.1 / 28.7 / 15.8 / 22.2 µs | 20.7 / 24.3 / 17.7 / 18.8 µs |

Of the offset, the pair gives 0.26 mV, the folding sources about 0.12 mV and the mirror about 0.10 mV (scratch deck of the clamp alone, 60 samples, not kept). The extra current is the fold above the tail (0.5 µA) and two bias branches (0.25 µA each). Loop B keeps 61.0° at worst (ff_hot). Clamp B is unchanged: at sf_cold its pair keeps 0.113 V and its offset of -0.76 mV moves X by 0.05%. The ledger is in the headroom note, and its tightest clamp A node is the mirror's output cascode at sf_cold, 0.107 V against 4 kT/q of 0.080 V. The sign-off run's figures with the drawn clamp are in the README.

## Supply step

| Temperature | Before, tt / ss_cold / ff_hot / sf_cold | Now (schematic) |
|---|---|---|
| -40 °C | 1.44 / 0.89 / 2.69 / 21.8 °C | 0.26 / 0.22 / 0.33 / 0.46 °C |
| 27 °C | 0.16 / 0.14 / 0.20 / 0.17 °C | 0.24 / 0.20 / 0.30 / 0.49 °C |
| 125 °C | 0.39 / 0.29 / 0.41 / 0.68 °C | 0.41 / 0.35 / 0.44 / 0.66 °C |

The runs are the supply bench at the four corners, with `--at temp=-40,125` for the ends. The generator alone now moves X by +0.02% over the step at sf, 27 °C, against +0.12% before (scratch deck, IPTAT and IREF held), and that old term had cancelled the oscillator's charge per turn, about -0.15% of X. That charge gives 0.66 °C at sf_cold and 125 °C before and after, and keeps -40 °C above the 0.15 °C target. In the sign-off run on the drawn clamp, sf_cold read 0.528 °C at 27 °C and 0.681 °C at 125 °C, over the 0.5 °C limit. The integrator's dump level now follows the upper trip point, and sf_cold reads 0.282, 0.308 and 0.138 °C at 27, -40 and 125 °C (integrator dump note).

## Attempts that failed

- No fold kick. One sink unit took about 35 µs to pull FOLDGATE (34 pF) down, and start-up read 45.3, 56.4, 39.7 and 61.4 µs at tt, ss_cold, ff_hot and sf_cold (startup bench, scratch copy). Fix: the fold kick.
- Self-cascoded mirror. VR1 - VE1 moved by 0.17 mV from 1.62 V to 1.98 V at ss, 125 °C, passives low (scratch operating points). Fix: the cascoded mirror, 0.02 mV.
- Folding units of two source units in series. At high NB the tail outgrew the fold, and an operating point held both fold nodes at the tail with IPTAT at 4.1 µA (tt, 1.62 V, scratch). Fix: one unit, so the eight always exceed the six tail units.
- Pair of twice the area. Loop A's margin fell to 40.7° at ss_cold (stability bench, scratch copy). Fix: the present pair.
- Fold kick sensed on FOLDN, or with short devices. The operating point failed source stepping at 1 to 8 of 44 scratch corners. Sensing FOLDP with l=8 devices converged at all 44 and at 80 mismatch samples.

## The model bench's lower operating point

The first sign-off run with the drawn clamp (`.ci/run` on a clean clone of 1b94f9b) read fast_time 175.6 µs at ss_cold and model_agreement 0.229 at sf_cold, because the model bench's `dc temp` sweep of the generator gave IPTAT of 0.350, 0.234 and 0.362 µA at -41, -40.5 and -40 °C at ss_cold, and 0.304 µA against 0.399 µA at sf_cold. It is not a second solution of the circuit. At cold, Newton's method does not converge from the neighbouring sweep point, gmin and source stepping fail at some points, and ngspice then takes the state at the end of a transient from power-up as the operating point. That transient is 10 µs long by default, and the start-up and the fold bias (34 pF on FOLDGATE) take longer, so the point is a snapshot of the core still starting. At -40.5 °C at ss_cold the snapshot has FOLDGATE at 0.213 V against 0.351 V, VR1 14.7 mV below VE1 and VR2 84 mV below it, and a transient from that state reaches the running state (0.3507 µA) within 10 µs. A transient of 500 µs from the Newton solution at -40 °C holds it to seven digits. (Scratch decks on the extracted core at ss_cold, with the sign-off's .spiceinit, not kept.)

The generator deck of the model bench now solves each temperature by its own operating point, with ngspice's fallback transient at 1 ms, and stops if a point lies off the curve of its neighbours by more than 3e-4, which the unsettled points did by 9e-4 and more. With it, the extracted core reads IPTAT 0.34997, 0.35067, 0.35135, 0.35204 and 0.35274 µA from -41 to -39 °C at ss_cold, a straight line within 1.1e-5 of itself. The runs are `signoff sim signoff/nevtik.toml BENCH --corner C` on the extracted core:

| Row | Before | Now |
|---|---|---|
| fast_time, ss_cold / sf_cold | 175.6 / 122.0 µs | 134.7 / 75.4 µs |
| model_agreement, ss_cold / sf_cold | 0.0135 / 0.229 | 8.1e-5 / 2.5e-4 |

The dcsweep bench's sweeps meet the same fallback. In that sign-off run its ss_cold sweep fell back to the short transient at 62 points, and its least currents (0.240 µA up and 0.234 µA down, against 0.351 µA at 1.8 V) are such snapshots. They can only lower the row's least current, so the bench was left as it is, and its figure at ss_cold is a bound, not the core's current.

## Pfets of W 1 µm at ss

The sign-off's ngspice runs in HSPICE compatibility mode (`ngbehavior=hsa`) with the model check off. In that mode the kit's pfet bin for W 1 to 3 µm and L 8 to 20 µm gets a negative channel-length modulation parameter at ss for W 1 µm (Pclm = -0.0088), and with the check on ngspice stops there. In ngspice's own mode the same device is accepted. A one-device deck of every pfet and nfet size in the macro at tt, ss, ff, sf and fs found only these (scratch, not kept). The W 1 µm devices of that bin are the fold kick's sense device XMHS, the cascode bias diode XMPB, the start-up's pull-up chain and the trigger's M6. They were not resized in this change. Widening XMHS and XMPB alone did not make Newton's method converge at cold either, so the fallback transient above is what keeps the model bench right.
