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

Clamp A now has a pair of W/L 1 and tail A is six times NB. The headroom bench on the present netlist (`signoff sim signoff/nevtik.toml headroom --corner tt,ss_cold,ff_hot --schematic`) reads:

| Quantity | tt | ss_cold | ff_hot |
|---|---|---|---|
| VDS of tail A | 0.163 V | 0.223 V | 0.071 V |
| VDS of tail B | 0.155 V | 0.220 V | 0.063 V |
| VDS of the clamp A pair | 0.442 V | 0.128 V | 0.815 V |
| VDS of the clamp B pair | 0.547 V | 0.184 V | 1.003 V |
| VSD of the IPTAT cascode, least over a period | 0.212 V | 0.234 V | 0.199 V |
| VSD of the IREF cascodes | 0.509 V | 0.419 V | 0.541 V |
| VCAP, lower and upper turn | 0.611 V, 1.341 V | 0.438 V, 1.158 V | 0.823 V, 1.460 V |

At the crossings (`make crossings`, schematic) the figures are below. The tightest are the clamp A pair at ff, 1.62 V, -40 °C with resistors and capacitors low (0.105 V, still above four thermal voltages at -40 °C), and the IPTAT cascode at 1.62 V and 125 °C, which keeps only 0.05 V (ss) to 0.08 V (ff) at the top of the VCAP ramp with resistors and capacitors low. Both tails stay below saturation at 125 °C (0.045 V to 0.080 V). Every row is met at these crossings.

| Crossing | vds_tail_a_v | vds_tail_b_v | vds_pair_a_v | vds_pair_b_v | vsd_ptat_cascode_v | vsd_ref_cascode_v |
|---|---|---|---|---|---|---|
| ss_1v62_m40_rclow | 0.211 | 0.2076 | 0.118 | 0.1802 | 0.1805 | 0.341 |
| ss_1v62_m40_rchigh | 0.2226 | 0.2196 | 0.1279 | 0.1843 | 0.2338 | 0.4188 |
| ss_1v62_125_rclow | 0.05031 | 0.0452 | 0.4514 | 0.6377 | 0.0506 | 0.1023 |
| ss_1v62_125_rchigh | 0.0571 | 0.05164 | 0.4808 | 0.6534 | 0.05877 | 0.2256 |
| ss_1v98_m40_rclow | 0.2121 | 0.2082 | 0.4764 | 0.5396 | 0.2778 | 0.6969 |
| ss_1v98_m40_rchigh | 0.2235 | 0.2203 | 0.4871 | 0.544 | 0.3176 | 0.7755 |
| ss_1v98_125_rclow | 0.0506 | 0.04544 | 0.811 | 0.9974 | 0.1475 | 0.4584 |
| ss_1v98_125_rchigh | 0.0574 | 0.0519 | 0.84 | 1.013 | 0.2159 | 0.5817 |
| ff_1v62_m40_rclow | 0.2457 | 0.2408 | 0.105 | 0.168 | 0.2188 | 0.4136 |
| ff_1v62_m40_rchigh | 0.2573 | 0.2527 | 0.1145 | 0.1723 | 0.2269 | 0.4849 |
| ff_1v62_125_rclow | 0.07042 | 0.06283 | 0.4554 | 0.6432 | 0.07741 | 0.1854 |
| ff_1v62_125_rchigh | 0.07969 | 0.07158 | 0.4819 | 0.6566 | 0.1285 | 0.3008 |
| ff_1v98_m40_rclow | 0.247 | 0.2413 | 0.4609 | 0.5257 | 0.2755 | 0.7682 |
| ff_1v98_m40_rchigh | 0.2584 | 0.2534 | 0.4725 | 0.5311 | 0.317 | 0.8414 |
| ff_1v98_125_rclow | 0.07075 | 0.06311 | 0.8147 | 1.003 | 0.1993 | 0.5414 |
| ff_1v98_125_rchigh | 0.08005 | 0.07189 | 0.8412 | 1.016 | 0.2618 | 0.6569 |

