# Headroom ledger

The ledger of the present generator, with its folded clamp A, is the last section. Every table before it predates the fold. The first ledger below, from the landed generator, gives the voltage across each stage of the generator, the tails of the clamp pairs and the swing of VCAP in the running loop, in fast mode, at each corner. The figures come from the headroom bench with the kit's models (`signoff sim signoff/nevtik.toml headroom --corner CORNER`), which reads the least value over 80 µs to 120 µs after the start of the supply ramp, or the mean where a gate voltage is given.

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

Clamp A now has a pair of W/L 1 and tail A is six times NB, written as the six w=2 fingers that the layout draws (see the note on the generator tails). The headroom bench on the present netlist (`signoff sim benches/crossings.toml settling headroom --corner tt,ss_cold,ff_hot --schematic -j 2 --out build/corners_sch`) reads as below. The sf_cold column comes from `signoff sim signoff/nevtik.toml headroom --corner sf_cold --schematic` on the last commit before the fold, and shows the clamp A pair at 0.059 V.

| Quantity | tt | ss_cold | ff_hot | sf_cold |
|---|---|---|---|---|
| VDS of tail A | 0.172 V | 0.234 V | 0.075 V | 0.256 V |
| VDS of tail B | 0.161 V | 0.225 V | 0.065 V | 0.252 V |
| VDS of the clamp A pair | 0.432 V | 0.117 V | 0.811 V | 0.059 V |
| VDS of the clamp B pair | 0.541 V | 0.179 V | 1.000 V | 0.110 V |
| VSD of the IPTAT cascode, least over a period | 0.212 V | 0.230 V | 0.199 V | 0.176 V |
| VSD of the IREF cascodes | 0.509 V | 0.420 V | 0.542 V | 0.438 V |
| VCAP, lower and upper turn | 0.611 V, 1.341 V | 0.438 V, 1.160 V | 0.823 V, 1.460 V | 0.391 V, 1.078 V |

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

## After the folded clamp A

Clamp A is now a folded cascode (see the note on clamp A at cold and low supply). Its pair hangs from folding sources near VDDA, and PG is driven by pfet cascodes and a cascoded nmos mirror, so the old rows for the clamp A loads and the pair between PG and TAILA are replaced by the folding sources, the pair between its lower drain and TAILA, the mirror's output cascode (PG less its source) and the mirror's bottoms. The headroom bench (`signoff sim signoff/nevtik.toml headroom --corner tt,ss_cold,ff_hot,sf_cold --schematic`) reads:

| Quantity | tt | ss_cold | ff_hot | sf_cold |
|---|---|---|---|---|
| VSG of the PTAT sources (VDDA - PG) | 1.196 V | 1.269 V | 1.094 V | 1.317 V |
| VSD of a core-branch source | 0.288 V | 0.225 V | 0.377 V | 0.240 V |
| VSD of a core-branch cascode | 0.832 V | 0.594 V | 1.111 V | 0.582 V |
| VSD of the IPTAT source | 0.235 V | 0.185 V | 0.310 V | 0.199 V |
| VSD of the IPTAT cascode, least over a period | 0.211 V | 0.156 V | 0.199 V | 0.177 V |
| VSD of the R2 source | 0.285 V | 0.208 V | 0.405 V | 0.223 V |
| VSD of the R2 cascode | 0.835 V | 0.612 V | 1.083 V | 0.601 V |
| VSD of the R2 copy into IREF | 0.288 V | 0.210 V | 0.408 V | 0.225 V |
| VSD of the IREF cascodes | 0.509 V | 0.418 V | 0.540 V | 0.411 V |
| VSD of the clamp A folding sources | 0.291 V | 0.229 V | 0.351 V | 0.246 V |
| VDS of the clamp A pair | 1.334 V | 1.153 V | 1.551 V | 1.111 V |
| VDS of the clamp A mirror's output cascode | 0.365 V | 0.170 V | 0.578 V | 0.107 V |
| VDS of the clamp A mirror's bottoms | 0.239 V | 0.181 V | 0.307 V | 0.196 V |
| VSG of the clamp B loads | 1.074 V | 1.180 V | 0.896 V | 1.219 V |
| VDS of the clamp B pair (PG2 - TAILB) | 0.541 V | 0.179 V | 1.000 V | 0.113 V |
| VE1 | 0.679 V | 0.800 V | 0.491 V | 0.797 V |
| VDS of tail A | 0.174 V | 0.236 V | 0.075 V | 0.261 V |
| VDS of tail B | 0.161 V | 0.225 V | 0.065 V | 0.249 V |
| VCAP, lower and upper turn | 0.611 V, 1.341 V | 0.438 V, 1.158 V | 0.823 V, 1.460 V | 0.388 V, 1.050 V |

The clamp A pair now keeps more than 1.1 V at every corner, and the tightest node of the clamp is the mirror's output cascode at sf_cold, 0.107 V against 4 kT/q of 0.080 V at -40 °C. Tail A is still below saturation at ff_hot (0.075 V), as before. The IPTAT cascode's 0.156 V at ss_cold is one step of about 10 ns at one turn of the integrator, where the IPTAT pin overshoots the upper turn by 0.12 V. Outside that step it keeps 0.23 V, as the parent commit reads. Clamp B is unchanged, and its pair keeps 0.113 V at sf_cold. The crossings were not run again after the fold.
