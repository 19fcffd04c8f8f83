# Crossings of the specification's ranges

The sign-off corners pair slow process with low supply and cold, and fast process with high supply and heat. The crossings take every other combination: ss, ff, sf and fs, each at 1.62 V and 1.98 V, each at -40 °C and 125 °C, each with the resistors and capacitors low and high. They are the 32 corners of benches/crossings.toml, which includes the sign-off configuration, so CI never runs them. A corner name reads process, VDDA, temperature and passives (ss_1v62_125_rclow is ss, 1.62 V, 125 °C, resistors and capacitors low).

You make the record with `make crossings`. It runs `signoff sim benches/crossings.toml dcsweep stability startup oscillator main supply headroom settling --corner CROSSINGS --schematic -j 4 --out build/crossings` at all 32 crossings, then `signoff sim benches/crossings.toml accuracy --corner COLD --schematic -j 4 --out build/crossings_accuracy` with the accuracy row's 8 samples at the eight crossings at 1.62 V and -40 °C, where clamp pair A has the least headroom. The accuracy run is the long one: at a single crossing (`signoff sim benches/crossings.toml accuracy --corner sf_1v62_m40_rclow --schematic -j 2`) its 8 samples took 9.8 minutes on 2 jobs and 19.4 CPU-minutes. tools/crossings_table.py collects both runs into build/crossings/table.md. Its first table gives every row on the benches' figures with its limit and the crossings where it is judged, and the crossing figures below it. The supply bench runs at each crossing at the temperatures that its rows set (27 °C for supply_step), not at the crossing's own.

A row that the specification states at tt alone (function_typical, 1 °C) is listed as not judged at the crossings, where the 10 °C row function_corners holds the same figure. signoff sim applies every row to every corner that `--corner` names, so its own table (spec/table.md in each run folder) marks function_typical missed wherever a crossing reads more than 1 °C off, and exits 1. `make crossings` then exits 1 too and says so in its last lines, as it does when table.md finds a crossing row missed or a figure missing.

The schematic tables below predate the sf and fs crossings and the accuracy run. They are the run of the 16 ss and ff crossings by the first command above, when the supply bench ran at 27 °C alone (14.7 minutes on 4 jobs), on the present netlists, after the clamp tails were written as their drawn fingers (see the note on the generator tails). The run of all 32 crossings has not been made yet.

## Rows at the crossings

| Row | Worst at the crossings | Where | Limit |
|---|---|---|---|
| startup_time | 28.7 µs | ss_1v62_m40_rchigh (the same as ss_cold) | 50 µs |
| no_zero_state | 0.158 µA | ff_1v62_125_rchigh | at least 0.1 µA |
| generator_stability | 57.0° | ff_1v98_m40_rchigh | at least 45° |
| supply_step (at 27 °C) | 0.36 °C | ss with resistors and capacitors low | 0.5 °C |
| function_corners | 2.86 °C | ff_1v62_m40_rclow | 10 °C |

Every row is met. Signoff's own table of this run (build/crossings/spec/table.md) also lists function_typical as missed, for the reason given above. Four crossings read more than 1 °C from the fixed line without correction, all at 1.62 V and -40 °C: 2.86 °C (ff, resistors and capacitors low), 2.20 °C (ss, low), 1.42 °C (ff, high) and 1.18 °C (ss, high, the same as ss_cold). At 1.98 V and -40 °C the same four read 0.19 °C to 0.35 °C, so at -40 °C the reading moves by up to 2.7 °C between the ends of the supply range, against at most 0.36 °C at 27 °C, where the supply_step row judges it. The 1.62 V, -40 °C crossings are also where the clamp A pair keeps the least voltage (0.10 V to 0.12 V) and, with resistors and capacitors low, the IPTAT cascode (0.15 V at ss); which of them moves X was not traced. No row judges the supply at -40 °C, and the specification's 10 °C row for the uncorrected reading holds. No block stopped working.

Before the repair of clamp A (see the note on tail A), start-up read 40.0 µs at ss_1v62_125_rclow, the thinnest case, and the repair was checked at these crossings.

The oscillator block bench, which drives the integrator and trigger from ideal currents, first read an X error of 0.057 at ss_1v98_m40_rchigh and ff_1v98_m40_rchigh against at most 0.0009 elsewhere. Its SEL and window times were fixed in microseconds like the old supply bench, and at the long periods of 1.98 V with capacitors high its fast window ran past the SEL step. The whole-circuit main bench at the same crossings read 0.34 °C and 0.31 °C, so the oscillator itself worked there. The bench now reads the fast period in a first run and places SEL 6 periods after the fast window's start and the fine window 4 fast periods after SEL. In the run below it reads at most 0.00089 everywhere.

## On the drawn generator and start-up

`make crossings-extracted` runs `signoff sim benches/crossings.toml startup dcsweep headroom --corner CROSSINGS -j 4 --out build/crossings_extracted` on the extracted generator and start-up (the integrator and trigger stay on the schematic, as they are not drawn) and collects build/crossings_extracted/table.md. The tables below are its run of the 16 ss and ff crossings, where the drawn cells meet the rows at every crossing:

| Row | Worst at the crossings, extracted | Where | Schematic | Limit |
|---|---|---|---|---|
| startup_time | 28.6 µs | ss_1v62_m40_rchigh | 28.7 µs | 50 µs |
| no_zero_state | 0.158 µA | ff_1v62_125_rchigh and ff_1v98_125_rchigh | 0.158 µA | at least 0.1 µA |

| Crossing | t_start_us, extracted | i_min_ua, extracted |
|---|---|---|
| ss_1v62_m40_rclow | 20.75 | 0.3792 |
| ss_1v62_m40_rchigh | 28.62 | 0.2845 |
| ss_1v62_125_rclow | 20.12 | 0.2148 |
| ss_1v62_125_rchigh | 22.06 | 0.1615 |
| ss_1v98_m40_rclow | 16.88 | 0.3792 |
| ss_1v98_m40_rchigh | 23.83 | 0.2845 |
| ss_1v98_125_rclow | 16.54 | 0.2148 |
| ss_1v98_125_rchigh | 20.38 | 0.1615 |
| ff_1v62_m40_rclow | 19.62 | 0.3704 |
| ff_1v62_m40_rchigh | 27.35 | 0.2779 |
| ff_1v62_125_rclow | 18.67 | 0.2097 |
| ff_1v62_125_rchigh | 21.16 | 0.1576 |
| ff_1v98_m40_rclow | 16.26 | 0.3704 |
| ff_1v98_m40_rchigh | 21.69 | 0.2779 |
| ff_1v98_125_rclow | 15.75 | 0.2097 |
| ff_1v98_125_rchigh | 20.69 | 0.1576 |

### headroom, extracted generator

| Crossing | vds_tail_a_v | vds_tail_b_v | vds_pair_a_v | vds_pair_b_v | vsd_ptat_cascode_v | vsd_ref_cascode_v |
|---|---|---|---|---|---|---|
| ss_1v62_m40_rclow | 0.2223 | 0.2136 | 0.1075 | 0.1743 | 0.1895 | 0.3429 |
| ss_1v62_m40_rchigh | 0.2336 | 0.2253 | 0.1177 | 0.1791 | 0.2132 | 0.4201 |
| ss_1v62_125_rclow | 0.05531 | 0.04812 | 0.4465 | 0.6349 | 0.04871 | 0.1035 |
| ss_1v62_125_rchigh | 0.06293 | 0.05511 | 0.4751 | 0.6501 | 0.09259 | 0.2261 |
| ss_1v98_m40_rclow | 0.2234 | 0.214 | 0.4653 | 0.5339 | 0.2785 | 0.6976 |
| ss_1v98_m40_rchigh | 0.2345 | 0.2258 | 0.4763 | 0.5385 | 0.3177 | 0.7762 |
| ss_1v98_125_rclow | 0.05559 | 0.04836 | 0.8062 | 0.9947 | 0.1499 | 0.4595 |
| ss_1v98_125_rchigh | 0.06324 | 0.05537 | 0.8345 | 1.01 | 0.2161 | 0.5824 |
| ff_1v62_m40_rclow | 0.2529 | 0.2441 | 0.09935 | 0.1658 | 0.1755 | 0.4154 |
| ff_1v62_m40_rchigh | 0.2643 | 0.2556 | 0.1085 | 0.17 | 0.2238 | 0.4861 |
| ff_1v62_125_rclow | 0.07429 | 0.06506 | 0.4515 | 0.6411 | 0.07739 | 0.1861 |
| ff_1v62_125_rchigh | 0.08425 | 0.07429 | 0.4773 | 0.6538 | 0.1308 | 0.3012 |
| ff_1v98_m40_rclow | 0.2541 | 0.2443 | 0.4538 | 0.5227 | 0.296 | 0.7685 |
| ff_1v98_m40_rchigh | 0.2652 | 0.2561 | 0.4644 | 0.5271 | 0.3603 | 0.8411 |
| ff_1v98_125_rclow | 0.07462 | 0.06533 | 0.8102 | 0.9999 | 0.1369 | 0.5421 |
| ff_1v98_125_rchigh | 0.08462 | 0.07461 | 0.8367 | 1.013 | 0.2619 | 0.6573 |

## Figures on the schematic

### startup

| Crossing | t_start_us |
|---|---|
| ss_1v62_m40_rclow | 20.78 |
| ss_1v62_m40_rchigh | 28.66 |
| ss_1v62_125_rclow | 20.12 |
| ss_1v62_125_rchigh | 22.12 |
| ss_1v98_m40_rclow | 17.24 |
| ss_1v98_m40_rchigh | 24.66 |
| ss_1v98_125_rclow | 16.57 |
| ss_1v98_125_rchigh | 20.51 |
| ff_1v62_m40_rclow | 19.67 |
| ff_1v62_m40_rchigh | 27.42 |
| ff_1v62_125_rclow | 18.68 |
| ff_1v62_125_rchigh | 21.24 |
| ff_1v98_m40_rclow | 16.72 |
| ff_1v98_m40_rchigh | 22.51 |
| ff_1v98_125_rclow | 15.8 |
| ff_1v98_125_rchigh | 20.8 |

### dcsweep

| Crossing | i_min_ua |
|---|---|
| ss_1v62_m40_rclow | 0.3794 |
| ss_1v62_m40_rchigh | 0.2846 |
| ss_1v62_125_rclow | 0.2148 |
| ss_1v62_125_rchigh | 0.1614 |
| ss_1v98_m40_rclow | 0.3794 |
| ss_1v98_m40_rchigh | 0.2846 |
| ss_1v98_125_rclow | 0.2148 |
| ss_1v98_125_rchigh | 0.1614 |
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
| ss_1v62_m40_rclow | 63.12 | 76.13 |
| ss_1v62_m40_rchigh | 58.87 | 81.47 |
| ss_1v62_125_rclow | 66.98 | 58.78 |
| ss_1v62_125_rchigh | 63.48 | 69.29 |
| ss_1v98_m40_rclow | 59.86 | 76.33 |
| ss_1v98_m40_rchigh | 57.57 | 81.28 |
| ss_1v98_125_rclow | 66.93 | 58.78 |
| ss_1v98_125_rchigh | 63.43 | 69.27 |
| ff_1v62_m40_rclow | 64.28 | 75.75 |
| ff_1v62_m40_rchigh | 58.93 | 80.27 |
| ff_1v62_125_rclow | 64.86 | 60.97 |
| ff_1v62_125_rchigh | 61.08 | 71.17 |
| ff_1v98_m40_rclow | 59.28 | 75.97 |
| ff_1v98_m40_rchigh | 56.99 | 79.84 |
| ff_1v98_125_rclow | 64.8 | 60.96 |
| ff_1v98_125_rchigh | 61.02 | 71.14 |

### oscillator

| Crossing | x_error | x_mode_error |
|---|---|---|
| ss_1v62_m40_rclow | 0.0007781 | 0.0002495 |
| ss_1v62_m40_rchigh | 0.0006517 | 8.552e-05 |
| ss_1v62_125_rclow | 0.0008863 | 0.0003135 |
| ss_1v62_125_rchigh | 0.0007943 | 0.0002437 |
| ss_1v98_m40_rclow | 0.0003451 | 0.0003071 |
| ss_1v98_m40_rchigh | 0.0002607 | 0.000243 |
| ss_1v98_125_rclow | 0.0004489 | 0.0003334 |
| ss_1v98_125_rchigh | 0.0003612 | 0.0002738 |
| ff_1v62_m40_rclow | 0.0006149 | 9.695e-05 |
| ff_1v62_m40_rchigh | 0.0005397 | 5.916e-06 |
| ff_1v62_125_rclow | 0.0004096 | 2.526e-05 |
| ff_1v62_125_rchigh | 0.0003873 | 5.032e-06 |
| ff_1v98_m40_rclow | 0.0004418 | 0.0002811 |
| ff_1v98_m40_rchigh | 0.0003762 | 0.0002351 |
| ff_1v98_125_rclow | 0.00078 | 0.0004874 |
| ff_1v98_125_rchigh | 0.0006488 | 0.0003839 |

### main

| Crossing | read_fast_c | read_fine_c | read_error_c |
|---|---|---|---|
| ss_1v62_m40_rclow | -41.95 | -42.2 | 2.204 |
| ss_1v62_m40_rchigh | -41.03 | -41.18 | 1.184 |
| ss_1v62_125_rclow | 125 | 125.1 | 0.1227 |
| ss_1v62_125_rchigh | 124.4 | 124.4 | 0.5729 |
| ss_1v98_m40_rclow | -40.31 | -40.32 | 0.3188 |
| ss_1v98_m40_rchigh | -40.29 | -40.35 | 0.3482 |
| ss_1v98_125_rclow | 124.7 | 124.8 | 0.3304 |
| ss_1v98_125_rchigh | 124.1 | 124.2 | 0.916 |
| ff_1v62_m40_rclow | -42.67 | -42.86 | 2.864 |
| ff_1v62_m40_rchigh | -41.28 | -41.42 | 1.415 |
| ff_1v62_125_rclow | 125.3 | 125.4 | 0.4424 |
| ff_1v62_125_rchigh | 124.8 | 124.8 | 0.2324 |
| ff_1v98_m40_rclow | -40.17 | -40.19 | 0.1946 |
| ff_1v98_m40_rchigh | -40.17 | -40.23 | 0.2274 |
| ff_1v98_125_rclow | 124.9 | 125.2 | 0.1716 |
| ff_1v98_125_rchigh | 124.4 | 124.6 | 0.6487 |

### supply

| Crossing | shift_fast_c | shift_fine_c | shift_c |
|---|---|---|---|
| ss_1v62_m40_rclow | -0.3555 | -0.06091 | 0.3555 |
| ss_1v62_m40_rchigh | -0.139 | -0.052 | 0.139 |
| ss_1v62_125_rclow | -0.3555 | -0.06091 | 0.3555 |
| ss_1v62_125_rchigh | -0.139 | -0.052 | 0.139 |
| ss_1v98_m40_rclow | -0.3581 | -0.0728 | 0.3581 |
| ss_1v98_m40_rchigh | -0.1403 | -0.06458 | 0.1403 |
| ss_1v98_125_rclow | -0.3581 | -0.0728 | 0.3581 |
| ss_1v98_125_rchigh | -0.1403 | -0.06458 | 0.1403 |
| ff_1v62_m40_rclow | -0.1934 | -0.0669 | 0.1934 |
| ff_1v62_m40_rchigh | -0.1764 | -0.07289 | 0.1764 |
| ff_1v62_125_rclow | -0.1934 | -0.0669 | 0.1934 |
| ff_1v62_125_rchigh | -0.1764 | -0.07289 | 0.1764 |
| ff_1v98_m40_rclow | -0.1952 | -0.07557 | 0.1952 |
| ff_1v98_m40_rchigh | -0.1774 | -0.08285 | 0.1774 |
| ff_1v98_125_rclow | -0.1952 | -0.07557 | 0.1952 |
| ff_1v98_125_rchigh | -0.1774 | -0.08285 | 0.1774 |

### headroom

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

### settling

| Crossing | settle_us |
|---|---|
| ss_1v62_m40_rclow | 79.61 |
| ss_1v62_m40_rchigh | 94.24 |
| ss_1v62_125_rclow | 74.92 |
| ss_1v62_125_rchigh | 52.7 |
| ss_1v98_m40_rclow | 61.1 |
| ss_1v98_m40_rchigh | 66.23 |
| ss_1v98_125_rclow | 60.01 |
| ss_1v98_125_rchigh | 51.67 |
| ff_1v62_m40_rclow | 74.64 |
| ff_1v62_m40_rchigh | 64.82 |
| ff_1v62_125_rclow | 59.56 |
| ff_1v62_125_rchigh | 69.28 |
| ff_1v98_m40_rclow | 59.94 |
| ff_1v98_m40_rchigh | 62.92 |
| ff_1v98_125_rclow | 45.38 |
| ff_1v98_125_rchigh | 51.05 |
