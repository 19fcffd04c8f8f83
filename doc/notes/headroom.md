# Headroom ledger

The first ledger below, from the landed generator, gives the voltage across each stage of the generator, the tails of the clamp pairs and the swing of VCAP in the running loop, in fast mode, at each corner. The figures come from the headroom bench with the kit's models (`signoff sim signoff/nevtik.toml headroom --corner CORNER`), which reads the least value over 80 µs to 120 µs after the start of the supply ramp, or the mean where a gate voltage is given.

| Quantity | tt, 1.8 V, 27 °C | ss, 1.62 V, -40 °C | ff, 1.98 V, 125 °C |
|---|---|---|---|
| VSG of the PTAT sources (VDDA - PG) | 1.198 V | 1.271 V | 1.096 V |
| VSD of a core-branch source | 0.290 V | 0.227 V | 0.378 V |
| VSD of a core-branch cascode | 0.830 V | 0.592 V | 1.109 V |
| VSD of the IPTAT source | 0.236 V | 0.186 V | 0.311 V |
| VSD of the IPTAT cascode, least over a period | 0.209 V | 0.232 V | 0.197 V |
| VSD of the R2 source | 0.287 V | 0.209 V | 0.406 V |
| VSD of the R2 cascode | 0.833 V | 0.610 V | 1.081 V |
| VSD of the R2 copy into IREF | 0.289 V | 0.212 V | 0.409 V |
| VSD of the IREF cascodes | 0.502 V | 0.412 V | 0.534 V |
| VSG of the clamp A loads | 1.181 V | 1.282 V | 0.951 V |
| VDS of the clamp A pair (PG - TAILA) | 0.531 V | 0.210 V | 0.860 V |
| VSG of the clamp B loads | 1.082 V | 1.188 V | 0.900 V |
| VDS of the clamp B pair (PG2 - TAILB) | 0.545 V | 0.183 V | 1.001 V |
| VE1 | 0.680 V | 0.801 V | 0.492 V |
| VDS of tail A | 0.071 V | 0.138 V | 0.023 V |
| VDS of tail B | 0.155 V | 0.219 V | 0.063 V |
| VCAP, lower and upper turn | 0.611 V, 1.342 V | 0.436 V, 1.156 V | 0.822 V, 1.461 V |

The tightest stack is the clamp pair at ss, -40 °C and 1.62 V. There PG must sit 1.27 V below VDDA to drive the sources, and the pair keeps 0.21 V (clamp A) and 0.18 V (clamp B) above its tail, which is still several thermal voltages for weak inversion. The PTAT sources keep at least 0.19 V at every corner.

On the landed generator tail A sat below saturation at tt (0.07 V) and at ff, 125 °C (0.02 V), because VE1 falls with temperature while the lvt pair, at W/L 1/4, needs most of it as VGS. Tail A then sets its current like a resistor, so clamp A's current follows VE1. The loop still forces VR1 to VE1, and every row is met at these corners. At ss, 1.62 V, 125 °C with resistors and capacitors low it fell to 15 mV and slowed the start-up, which the note on tail A describes.

## After the change of clamp A

Clamp A now has a pair of W/L 1 and tail A is six times NB, written as the six w=2 fingers that the layout draws (see the note on the generator tails). The headroom bench on the present netlist (`signoff sim benches/crossings.toml settling headroom --corner tt,ss_cold,ff_hot --schematic -j 2 --out build/corners_sch`) reads:

| Quantity | tt | ss_cold | ff_hot |
|---|---|---|---|
| VDS of tail A | 0.172 V | 0.234 V | 0.075 V |
| VDS of tail B | 0.161 V | 0.225 V | 0.065 V |
| VDS of the clamp A pair | 0.432 V | 0.117 V | 0.811 V |
| VDS of the clamp B pair | 0.541 V | 0.179 V | 1.000 V |
| VSD of the IPTAT cascode, least over a period | 0.212 V | 0.230 V | 0.199 V |
| VSD of the IREF cascodes | 0.509 V | 0.420 V | 0.542 V |
| VCAP, lower and upper turn | 0.611 V, 1.341 V | 0.438 V, 1.160 V | 0.823 V, 1.460 V |

At the crossings (`make crossings`, schematic, the same netlist) the figures are below. The tightest are the clamp A pair at ff, 1.62 V, -40 °C with resistors and capacitors low (0.099 V, still above four thermal voltages at -40 °C), and the IPTAT cascode at 1.62 V and 125 °C, which keeps only 0.05 V (ss) to 0.08 V (ff) at the top of the VCAP ramp with resistors and capacitors low. Both tails stay below saturation at 125 °C (0.048 V to 0.085 V). Every row is met at these crossings.

| Crossing | vds_tail_a_v | vds_tail_b_v | vds_pair_a_v | vds_pair_b_v | vsd_ptat_cascode_v | vsd_ref_cascode_v |
|---|---|---|---|---|---|---|
| ss_1v62_m40_rclow | 0.2226 | 0.2136 | 0.1072 | 0.1743 | 0.1472 | 0.3427 |
| ss_1v62_m40_rchigh | 0.2339 | 0.2252 | 0.1173 | 0.179 | 0.2302 | 0.4197 |
| ss_1v62_125_rclow | 0.0555 | 0.04815 | 0.4463 | 0.6348 | 0.05055 | 0.1024 |
| ss_1v62_125_rchigh | 0.06315 | 0.05515 | 0.4746 | 0.6497 | 0.0625 | 0.2258 |
| ss_1v98_m40_rclow | 0.2237 | 0.214 | 0.4646 | 0.5334 | 0.2781 | 0.697 |
| ss_1v98_m40_rchigh | 0.2348 | 0.2258 | 0.4759 | 0.5384 | 0.3178 | 0.7756 |
| ss_1v98_125_rclow | 0.0558 | 0.0484 | 0.8057 | 0.9944 | 0.1498 | 0.4586 |
| ss_1v98_125_rchigh | 0.06348 | 0.05543 | 0.8347 | 1.01 | 0.2162 | 0.5823 |
| ff_1v62_m40_rclow | 0.2529 | 0.244 | 0.09891 | 0.1654 | 0.2186 | 0.415 |
| ff_1v62_m40_rchigh | 0.2642 | 0.2556 | 0.108 | 0.1696 | 0.2269 | 0.4857 |
| ff_1v62_125_rclow | 0.07434 | 0.0651 | 0.4516 | 0.6411 | 0.07726 | 0.1856 |
| ff_1v62_125_rchigh | 0.08431 | 0.07434 | 0.4773 | 0.6538 | 0.1312 | 0.301 |
| ff_1v98_m40_rclow | 0.2541 | 0.2443 | 0.4532 | 0.5221 | 0.2737 | 0.7682 |
| ff_1v98_m40_rchigh | 0.2653 | 0.2562 | 0.4643 | 0.527 | 0.3175 | 0.8408 |
| ff_1v98_125_rclow | 0.07469 | 0.06539 | 0.8108 | 1 | 0.1993 | 0.5415 |
| ff_1v98_125_rchigh | 0.08469 | 0.07467 | 0.8363 | 1.013 | 0.262 | 0.657 |

## On the drawn generator

The headroom deck places the four cells at its own top level, so the sign-off reaches the inner nets of the extracted generator. On the drawings (`make crossings-extracted`, which runs `signoff sim benches/crossings.toml startup dcsweep headroom --corner CROSSINGS -j 4 --out build/crossings_extracted`; its table is in the crossings note), the tails, the clamp pairs and the IREF cascodes of the extracted generator read within 0.002 V of the schematic above at every crossing. The IPTAT cascode, which the bench reads as the least over a period at the top of the VCAP ramp, differs by up to 0.062 V (ff, 1.98 V, 125 °C, resistors and capacitors low, 0.137 V against 0.199 V), lower on the drawing at some crossings and higher at others. The least figures on the drawing are the clamp A pair at ff, 1.62 V, -40 °C, resistors and capacitors low (0.099 V), the IPTAT cascode at ss, 1.62 V, 125 °C, resistors and capacitors low (0.049 V), and tail B at the same crossing (0.048 V). At tt (`signoff sim signoff/nevtik.toml headroom --corner tt`) tail A reads 0.172 V and tail B 0.161 V.
