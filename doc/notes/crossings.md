# Crossings of the specification's ranges

The sign-off corners pair slow process with low supply and cold, and fast process with high supply and heat. The crossings below take every other combination: ss and ff, each at 1.62 V and 1.98 V, each at -40 °C and 125 °C, each with the resistors and capacitors moving with the transistors (ss high, ff low) and against them. They are the 16 corners of benches/crossings.toml, which includes the sign-off configuration, so CI never runs them. A corner name reads process, VDDA, temperature and passives (ss_1v62_125_rclow is ss, 1.62 V, 125 °C, resistors and capacitors low).

You make the record with `make crossings`, which runs `signoff sim benches/crossings.toml dcsweep stability startup oscillator main supply headroom settling --corner CROSSINGS --schematic -j 5 --out build/crossings` and collects the figures with tools/crossings_table.py into build/crossings/table.md. The supply bench runs at 27 °C at each crossing, because its row sets that temperature. The tables below are that run, on the schematic, with the netlists and benches as they stand.

## Rows at the crossings

| Row | Worst at the crossings | Where | Limit |
|---|---|---|---|
| startup_time | 29.0 µs | ss_1v62_m40_rchigh (the same as ss_cold) | 50 µs |
| no_zero_state | 0.158 µA | ff_1v62_125_rchigh | at least 0.1 µA |
| generator_stability | 53.5° | ss_1v98_m40_rchigh | at least 45° |
| supply_step (at 27 °C) | 0.40 °C | ss with resistors and capacitors low | 0.5 °C |
| function_corners | 1.93 °C | ff_1v62_m40_rclow | 10 °C |

Every row is met. Signoff's own table of this run (build/crossings/spec/table.md) also lists function_typical as missed at two crossings, because `--corner` applies the 1 °C row, which the specification states at tt alone, to every crossing. The two crossings read 1.93 °C (ff_1v62_m40_rclow) and 1.07 °C (ss_1v62_m40_rclow) against the fixed line without correction, and `make crossings` exits non-zero for that reason. No block stopped working.

Before the repair of clamp A (see the note on tail A), start-up read 40.0 µs at ss_1v62_125_rclow, the thinnest case, and the repair was checked at these crossings.

The oscillator block bench, which drives the integrator and trigger from ideal currents, reads an X error of 0.057 at ss_1v98_m40_rchigh and ff_1v98_m40_rchigh against at most 0.0009 elsewhere. Its SEL and window times are fixed in microseconds like the old supply bench, and at the long periods of 1.98 V with capacitors high its fine window no longer holds whole settled periods. The whole-circuit main bench at the same crossings reads 0.34 °C and 0.31 °C, so the oscillator itself works there. The block bench's windows still have to be sized in periods.

## Figures
### startup

| Crossing | t_start_us |
|---|---|
| ss_1v62_m40_rclow | 20.76 |
| ss_1v62_m40_rchigh | 29.02 |
| ss_1v62_125_rclow | 19.96 |
| ss_1v62_125_rchigh | 22.23 |
| ss_1v98_m40_rclow | 20.19 |
| ss_1v98_m40_rchigh | 25.51 |
| ss_1v98_125_rclow | 16.51 |
| ss_1v98_125_rchigh | 21.22 |
| ff_1v62_m40_rclow | 19.59 |
| ff_1v62_m40_rchigh | 27.42 |
| ff_1v62_125_rclow | 18.6 |
| ff_1v62_125_rchigh | 21.43 |
| ff_1v98_m40_rclow | 18.52 |
| ff_1v98_m40_rchigh | 23.7 |
| ff_1v98_125_rclow | 15.78 |
| ff_1v98_125_rchigh | 21.37 |

### dcsweep

| Crossing | i_min_ua |
|---|---|
| ss_1v62_m40_rclow | 0.3795 |
| ss_1v62_m40_rchigh | 0.2847 |
| ss_1v62_125_rclow | 0.2148 |
| ss_1v62_125_rchigh | 0.1615 |
| ss_1v98_m40_rclow | 0.3795 |
| ss_1v98_m40_rchigh | 0.2847 |
| ss_1v98_125_rclow | 0.2148 |
| ss_1v98_125_rchigh | 0.1615 |
| ff_1v62_m40_rclow | 0.3706 |
| ff_1v62_m40_rchigh | 0.2781 |
| ff_1v62_125_rclow | 0.2096 |
| ff_1v62_125_rchigh | 0.1576 |
| ff_1v98_m40_rclow | 0.3706 |
| ff_1v98_m40_rchigh | 0.2781 |
| ff_1v98_125_rclow | 0.2096 |
| ff_1v98_125_rchigh | 0.1576 |

### stability

| Crossing | phase_margin_a_deg | phase_margin_b_deg |
|---|---|---|
| ss_1v62_m40_rclow | 58.43 | 72.73 |
| ss_1v62_m40_rchigh | 53.94 | 73.13 |
| ss_1v62_125_rclow | 66.4 | 58.13 |
| ss_1v62_125_rchigh | 62.6 | 68.43 |
| ss_1v98_m40_rclow | 56.37 | 72.84 |
| ss_1v98_m40_rchigh | 53.48 | 72.61 |
| ss_1v98_125_rclow | 66.34 | 58.13 |
| ss_1v98_125_rchigh | 62.55 | 68.42 |
| ff_1v62_m40_rclow | 61.09 | 73.99 |
| ff_1v62_m40_rchigh | 55.58 | 76.1 |
| ff_1v62_125_rclow | 64.46 | 60.38 |
| ff_1v62_125_rchigh | 60.43 | 70.18 |
| ff_1v98_m40_rclow | 57.02 | 74.1 |
| ff_1v98_m40_rchigh | 54.43 | 75.59 |
| ff_1v98_125_rclow | 64.41 | 60.37 |
| ff_1v98_125_rchigh | 60.39 | 70.15 |

### oscillator

| Crossing | x_error | x_mode_error |
|---|---|---|
| ss_1v62_m40_rclow | 0.0007781 | 0.0002547 |
| ss_1v62_m40_rchigh | 0.0006517 | 0.0001011 |
| ss_1v62_125_rclow | 0.0008863 | 0.0003156 |
| ss_1v62_125_rchigh | 0.0007943 | 0.000244 |
| ss_1v98_m40_rclow | 0.0003451 | 0.0003041 |
| ss_1v98_m40_rchigh | 0.05663 | 0.05361 |
| ss_1v98_125_rclow | 0.0004489 | 0.0003354 |
| ss_1v98_125_rchigh | 0.0003612 | 0.0002704 |
| ff_1v62_m40_rclow | 0.0006149 | 9.679e-05 |
| ff_1v62_m40_rchigh | 0.0005397 | 5.916e-06 |
| ff_1v62_125_rclow | 0.0004096 | 1.991e-05 |
| ff_1v62_125_rchigh | 0.0003873 | 5.032e-06 |
| ff_1v98_m40_rclow | 0.0004418 | 0.0002828 |
| ff_1v98_m40_rchigh | 0.05539 | 0.05262 |
| ff_1v98_125_rclow | 0.00078 | 0.0004833 |
| ff_1v98_125_rchigh | 0.0006488 | 0.0003873 |

### main

| Crossing | read_fast_c | read_fine_c | read_error_c |
|---|---|---|---|
| ss_1v62_m40_rclow | -40.82 | -41.07 | 1.074 |
| ss_1v62_m40_rchigh | -40.41 | -40.56 | 0.5587 |
| ss_1v62_125_rclow | 124.9 | 125.1 | 0.1073 |
| ss_1v62_125_rchigh | 124.4 | 124.4 | 0.5805 |
| ss_1v98_m40_rclow | -40.29 | -40.3 | 0.3018 |
| ss_1v98_m40_rchigh | -40.28 | -40.34 | 0.3389 |
| ss_1v98_125_rclow | 124.7 | 124.8 | 0.3464 |
| ss_1v98_125_rchigh | 124.1 | 124.2 | 0.9248 |
| ff_1v62_m40_rclow | -41.74 | -41.93 | 1.935 |
| ff_1v62_m40_rchigh | -40.81 | -40.94 | 0.9428 |
| ff_1v62_125_rclow | 125.3 | 125.4 | 0.4142 |
| ff_1v62_125_rchigh | 124.7 | 124.8 | 0.2579 |
| ff_1v98_m40_rclow | -40.24 | -40.27 | 0.2658 |
| ff_1v98_m40_rchigh | -40.25 | -40.3 | 0.3047 |
| ff_1v98_125_rclow | 124.9 | 125.1 | 0.1411 |
| ff_1v98_125_rchigh | 124.3 | 124.6 | 0.6739 |

### supply

| Crossing | shift_fast_c | shift_fine_c | shift_c |
|---|---|---|---|
| ss_1v62_m40_rclow | -0.3988 | -0.1007 | 0.3988 |
| ss_1v62_m40_rchigh | -0.1729 | -0.08409 | 0.1729 |
| ss_1v62_125_rclow | -0.3988 | -0.1007 | 0.3988 |
| ss_1v62_125_rchigh | -0.1729 | -0.08409 | 0.1729 |
| ss_1v98_m40_rclow | -0.4014 | -0.1113 | 0.4014 |
| ss_1v98_m40_rchigh | -0.1742 | -0.09571 | 0.1742 |
| ss_1v98_125_rclow | -0.4014 | -0.1113 | 0.4014 |
| ss_1v98_125_rchigh | -0.1742 | -0.09571 | 0.1742 |
| ff_1v62_m40_rclow | -0.2112 | -0.09574 | 0.2112 |
| ff_1v62_m40_rchigh | -0.2039 | -0.09459 | 0.2039 |
| ff_1v62_125_rclow | -0.2112 | -0.09574 | 0.2112 |
| ff_1v62_125_rchigh | -0.2039 | -0.09459 | 0.2039 |
| ff_1v98_m40_rclow | -0.213 | -0.1045 | 0.213 |
| ff_1v98_m40_rchigh | -0.205 | -0.1037 | 0.205 |
| ff_1v98_125_rclow | -0.213 | -0.1045 | 0.213 |
| ff_1v98_125_rchigh | -0.205 | -0.1037 | 0.205 |

### headroom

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

### settling

| Crossing | settle_us |
|---|---|
| ss_1v62_m40_rclow | 77.71 |
| ss_1v62_m40_rchigh | 94.38 |
| ss_1v62_125_rclow | 62.34 |
| ss_1v62_125_rchigh | 72.85 |
| ss_1v98_m40_rclow | 45.35 |
| ss_1v98_m40_rchigh | 67.03 |
| ss_1v98_125_rclow | 47.64 |
| ss_1v98_125_rchigh | 52.55 |
| ff_1v62_m40_rclow | 73.69 |
| ff_1v62_m40_rchigh | 91.54 |
| ff_1v62_125_rclow | 59.81 |
| ff_1v62_125_rchigh | 69.37 |
| ff_1v98_m40_rclow | 61.1 |
| ff_1v98_m40_rchigh | 64.07 |
| ff_1v98_125_rclow | 45.44 |
| ff_1v98_125_rchigh | 51.55 |

