# Generator: clamp A at cold and low supply

Clamp A is a folded cascode. Its lvt pair (four w=32 l=8 in series a side, as before) draws from two fold nodes, FOLDP and FOLDN, which four PTAT source units a side feed from VDDA on their own bias FOLDGATE (one source unit on one NB sink). Pfet cascodes (w=10 l=1, gate PC) carry what the pair leaves into PG and into the diode side of a wide-swing cascoded nmos mirror, whose output side is PG. The mirror bottoms are three strings of four w=2 l=8 units a side, the cascodes two units a side, and their gate NCAS comes from twelve units in series on one source unit. VE1 drives the PG side, so PG falls when VE1 rises above VR1. PG is still the one high-impedance node, and the 37 pF of source gates on it set loop A's dominant pole. A fold kick (XMHS, XMHR, XMHP) pulls FOLDGATE down while FOLDP is a threshold below VDDA, which only happens at power-up. The fold nodes sit near VDDA - 0.25 V, so the pair keeps 1.1 V or more at every corner.

## Cause

At sf, 1.62 V, -40 °C with resistors and capacitors low, the PTAT sources need 1.31 V of VSG, so PG sat at 0.315 V against a tail of 0.256 V. The old pair, loaded by pfet diodes sized like the sources, kept 0.06 V across its four stacked devices, and VR1 sat 5.84 mV below VE1 (`signoff sim signoff/nevtik.toml coreop --corner sf_cold --schematic` on the parent commit). With the fold, the same bench reads VR1 - VE1 of 0.000, 0.000, +0.010 and -0.010 mV at tt, ss_cold, ff_hot and sf_cold, and the accuracy bench without mismatch reads 0.41 °C at sf_cold against 22.0 °C on the parent commit (`signoff sim signoff/nevtik.toml accuracy --corner sf_cold,ss_cold --schematic --samples 0`, 0.24 °C at ss_cold). Over the row's 8 mismatch samples (`--samples 8`) the worst error is 1.03 °C at sf_cold and 1.23 °C at ss_cold, against 3 °C, both with the fixed line of the parent commit. The linearity bench reads 0.133 °C at tt (before 0.155 °C), `make line` then gave a slope of 3.0197e-3 per °C and X at 27 °C of 0.96607 (fast) and 0.96663 (fine), and with that line the accuracy bench reads 1.14 °C at tt over its 8 samples (`signoff sim signoff/nevtik.toml accuracy --corner tt --schematic --samples 8`). The accuracy at ss_cold and sf_cold was not run again with the new line, and ff_hot was not run.

## Cost

| Figure | Before | Now | Run |
|---|---|---|---|
| σ of VR1 - VE1, 30 samples, tt / sf_cold / ss_cold / ff_hot | 0.30 / 0.28 / 0.29 / 0.30 mV | 0.31 / 0.31 / 0.31 / 0.37 mV | `coreop --samples 30 -j 1`, offset_a_mv |
| Supply current, tt | 7.44 µA | 8.42 µA | `current --corner tt` |
| Loop A margin, tt / ss_cold / ff_hot / sf_cold | 58.7 / 58.9 / 64.8 / 121° | 67.9 / 65.8 / 76.7 / 68.1° | `stability` |
| Loop A DC gain, tt / sf_cold | 167 / 1.3 | 3456 / 3516 | `stability` |
| Start-up, tt / ss_cold / ff_hot / sf_cold | 20.1 / 28.7 / 15.8 / 22.2 µs | 20.7 / 24.3 / 17.7 / 18.8 µs | `startup` |

Every run is `signoff sim signoff/nevtik.toml BENCH --corner CORNERS --schematic`. The pair alone accounts for 0.26 mV of the offset, the folding sources for about 0.12 mV (their gm is 0.69 of the pair's) and the mirror for about 0.10 mV (gm 0.24 of the pair's). These shares come from a scratch deck of the clamp alone with 60 mismatch samples and 0.1 mV shifts of each group's gates, which is not kept. At 125 °C tail A is still in triode, the mirror carries more of the fold current, and the offset grows to 0.37 mV. The extra current is the fold current above the tail (0.5 µA), the fold bias and the NCAS bias (0.25 µA each). The fold adds no capacitance to PG beyond two drains, so no compensation was added. Loop B keeps its margin (61.0° worst, at ff_hot).

## Headroom

The headroom bench reads the clamp A pair (the lower fold node less TAILA) at 1.33, 1.15, 1.55 and 1.11 V at tt, ss_cold, ff_hot and sf_cold, the folding sources at 0.29, 0.23, 0.35 and 0.25 V, and the mirror's output cascode (PG less its source) at 0.37, 0.17, 0.58 and 0.11 V, against 4 kT/q of 0.08 V at -40 °C (`signoff sim signoff/nevtik.toml headroom --corner tt,ss_cold,ff_hot,sf_cold --schematic`). The whole ledger is in the headroom note. Clamp B is unchanged. Its pair keeps 0.11 V at sf_cold and its offset is -0.76 mV there against -0.10 mV at tt, which moves X by 0.05% (about 0.14 °C at -40 °C), so it was left as it is.

## Supply step

| Temperature | Before, tt / ss_cold / ff_hot / sf_cold | Now |
|---|---|---|
| -40 °C | 1.44 / 0.89 / 2.69 / 21.8 °C | 0.26 / 0.22 / 0.33 / 0.46 °C |
| 27 °C (row supply_step) | 0.16 / 0.14 / 0.20 / 0.17 °C | 0.24 / 0.20 / 0.30 / 0.49 °C |
| 125 °C | 0.39 / 0.29 / 0.41 / 0.68 °C | 0.41 / 0.35 / 0.44 / 0.66 °C |

The runs are `signoff sim signoff/nevtik.toml supply --corner tt,ss_cold,ff_hot,sf_cold --schematic` with `--at temp=-40,125` for the ends, on this commit and on its parent. Note that the 27 °C figures grew. The generator alone now moves X by +0.02% between 1.62 V and 1.98 V at sf and 27 °C (before +0.12%, a scratch deck with IPTAT and IREF held at 0.9 V and 0.7 V), and the old clamp's loss of gain at 1.62 V had been cancelling the oscillator's own charge per turn, about -0.15% of X there. At 125 °C the same charge gives 0.66 °C at sf_cold before and after, over the 0.5 °C of supply_step_ends. That term belongs to the integrator, and a dump level that tracks the upper trip point (see the supply-step note) is its remedy. The design target of 0.15 °C at -40 °C is not reached for the same reason.

## Attempts that failed

- No fold kick. FOLDGATE (34 pF) came down through one sink unit in about 35 µs while the tail ran, so the pair held both fold nodes at the tail and the core ran at four times its current. Start-up read 45.3, 56.4, 39.7 and 61.4 µs at tt, ss_cold, ff_hot and sf_cold (`startup` on a scratch copy of the tree). Fix: the fold kick.
- Self-cascoded mirror (two units in series under eight in parallel). VR1 - VE1 moved by 0.17 mV between 1.62 V and 1.98 V at ss, 125 °C, resistors and capacitors low (scratch operating points, about 0.15 °C). Fix: the cascoded mirror on NCAS, 0.02 mV.
- Folding units of two source units in series, for matching. The tail outgrew the fold bias at high NB and the operating point found a second state with both fold nodes at the tail and IPTAT at 4.1 µA (tt, 1.62 V, scratch deck). Fix: one unit, so the eight units always exceed the six tail units.
- Pair of twice the area (eight units a side in two strings). Loop A's margin fell to 40.7° at ss_cold and start-up reached 29.7 µs at ss, 1.62 V, -40 °C (`stability` and `startup` on a scratch copy). Fix: the present pair, 1024 µm² a side.
- Fold kick sensed on FOLDN, or with short devices. The operating point failed source stepping at 1 to 8 of 44 scratch corners. Sensing FOLDP with l=8 devices converged at all 44 and at 80 mismatch samples.

The dcsweep bench's sweep down reads 0.28 µA at ss_cold and 0.43 µA at sf_cold against 0.35 µA and 0.46 µA up and from off. The same sweep down run alone in a scratch deck reads the up value, so the state carried from the first sweep, not the circuit, sets it. The row (at least 0.1 µA) is met either way.
