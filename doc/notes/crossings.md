# Crossings of the specification's ranges

The sign-off corners pair slow process with low supply and cold, and fast process with high supply and heat. The crossings take every other combination: ss, ff, sf and fs, each at 1.62 V and 1.98 V, each at -40 °C and 125 °C, each with the resistors and capacitors low and high. They are the 32 corners of benches/crossings.toml, which includes the sign-off configuration, so CI never runs them. A corner name reads process, VDDA, temperature and passives (ss_1v62_125_rclow is ss, 1.62 V, 125 °C, resistors and capacitors low).

You make the record with `make crossings`. It runs `signoff sim benches/crossings.toml dcsweep stability startup oscillator main supply headroom settling --corner CROSSINGS --schematic -j 4 --out build/crossings` at all 32 crossings, then `signoff sim benches/crossings.toml accuracy --corner COLD --schematic -j 4 --out build/crossings_accuracy` with the accuracy row's 8 samples at the eight crossings at 1.62 V and -40 °C, where clamp pair A has the least headroom. The accuracy run is the long one: at a single crossing (`signoff sim benches/crossings.toml accuracy --corner sf_1v62_m40_rclow --schematic -j 2`) its 8 samples took 9.8 minutes on 2 jobs and 19.4 CPU-minutes. tools/crossings_table.py collects both runs into build/crossings/table.md. Its first table gives every row on the benches' figures with its limit and the crossings where it is judged, and the crossing figures below it. The supply bench runs at each crossing at the temperatures that its rows set (27 °C for supply_step), not at the crossing's own.

A row that the specification states at tt alone (function_typical, 1 °C) is listed as not judged at the crossings, where the 10 °C row function_corners holds the same figure. signoff sim applies every row to every corner that `--corner` names, so its own table (spec/table.md in each run folder) marks function_typical missed wherever a crossing reads more than 1 °C off, and exits 1. `make crossings` then exits 1 too and says so in its last lines, as it does when table.md finds a crossing row missed or a figure missing.

The schematic tables below predate the sf and fs crossings and the accuracy run. They are the run of the 16 ss and ff crossings by the first command above, when the supply bench ran at 27 °C alone (14.7 minutes on 4 jobs), on the present netlists, after the clamp tails were written as their drawn fingers (see the note on the generator tails). They also predate the folded clamp A and the integrator's dump that follows the trip point, so they are not of the present schematics. `make crossings` has not been run on all 32 crossings, nor its accuracy part: about 7 CPU-hours by the times above (4.4 for the short benches with the supply bench at three temperatures, 2.6 for the accuracy part) did not fit beside the sign-off runs of this change. Until it is, the schematic crossings of the present design are not recorded, and the only crossing record of the present generator and start-up is the extracted run below.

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

`make crossings-extracted` runs `signoff sim benches/crossings.toml startup dcsweep headroom --corner CROSSINGS -j 4 --out build/crossings_extracted` on the extracted generator and start-up (the integrator and trigger stay on the schematic, as they are not drawn) and collects build/crossings_extracted/table.md. The tables below are its run of all 32 crossings on commit 1303ff5, the redrawn cells with the folded clamp A. That was before the integrator's dump followed the trip point, so the startup and headroom benches ran with the former fixed dump. The dcsweep bench then loaded the core with the whole integrator, whose DC loads were the I_REF mirror input and the dump diode that the bench now places by itself.

| Row | Worst at the crossings, extracted | Where | Limit |
|---|---|---|---|
| startup_time | 25.3 µs | sf_1v62_125_rchigh | 50 µs |
| no_zero_state | 0.158 µA | ff_1v62_125_rchigh and ff_1v98_125_rchigh | at least 0.1 µA |

Both rows are met where they were measured. The dcsweep runs at fs_1v62_m40_rchigh and fs_1v98_m40_rchigh gave no figure: at 1.42 V in the sweep up, gmin and source stepping failed and the fallback transient stopped with a singular matrix at a pnp emitter, so the sweep was aborted there and signoff sim marked the row not measured. The runs printed a least current of 0.277 µA from the points that were solved, which the table tool took at first. It now takes no figure from a run whose ngspice log holds an error, as signoff does. This miss was not mended. The generator and start-up at those crossings start in 20.5 and 21.1 µs in the startup bench, and the headroom bench finds the core running there.

### startup, extracted

| Crossing | t_start_us |
|---|---|
| ss_1v62_m40_rclow | 18.69 |
| ss_1v62_m40_rchigh | 20.67 |
| ss_1v62_125_rclow | 21.01 |
| ss_1v62_125_rchigh | 25.05 |
| ss_1v98_m40_rclow | 14.74 |
| ss_1v98_m40_rchigh | 21.97 |
| ss_1v98_125_rclow | 17.67 |
| ss_1v98_125_rchigh | 22.35 |
| ff_1v62_m40_rclow | 17.35 |
| ff_1v62_m40_rchigh | 19.22 |
| ff_1v62_125_rclow | 19.93 |
| ff_1v62_125_rchigh | 24.2 |
| ff_1v98_m40_rclow | 14.23 |
| ff_1v98_m40_rchigh | 21.05 |
| ff_1v98_125_rclow | 17.42 |
| ff_1v98_125_rchigh | 22.35 |
| sf_1v62_m40_rclow | 18.77 |
| sf_1v62_m40_rchigh | 20.23 |
| sf_1v62_125_rclow | 21.03 |
| sf_1v62_125_rchigh | 25.29 |
| sf_1v98_m40_rclow | 14.45 |
| sf_1v98_m40_rchigh | 21.21 |
| sf_1v98_125_rclow | 17.84 |
| sf_1v98_125_rchigh | 22.68 |
| fs_1v62_m40_rclow | 17.38 |
| fs_1v62_m40_rchigh | 20.45 |
| fs_1v62_125_rclow | 19.96 |
| fs_1v62_125_rchigh | 23.98 |
| fs_1v98_m40_rclow | 14.49 |
| fs_1v98_m40_rchigh | 21.05 |
| fs_1v98_125_rclow | 17.3 |
| fs_1v98_125_rchigh | 22.16 |

### dcsweep, extracted

| Crossing | i_min_ua |
|---|---|
| ss_1v62_m40_rclow | 0.3377 |
| ss_1v62_m40_rchigh | 0.2336 |
| ss_1v62_125_rclow | 0.2149 |
| ss_1v62_125_rchigh | 0.1616 |
| ss_1v98_m40_rclow | 0.3377 |
| ss_1v98_m40_rchigh | 0.2336 |
| ss_1v98_125_rclow | 0.2149 |
| ss_1v98_125_rchigh | 0.1616 |
| ff_1v62_m40_rclow | 0.37 |
| ff_1v62_m40_rchigh | 0.2775 |
| ff_1v62_125_rclow | 0.2097 |
| ff_1v62_125_rchigh | 0.1577 |
| ff_1v98_m40_rclow | 0.37 |
| ff_1v98_m40_rchigh | 0.2775 |
| ff_1v98_125_rclow | 0.2097 |
| ff_1v98_125_rchigh | 0.1577 |
| sf_1v62_m40_rclow | 0.3036 |
| sf_1v62_m40_rchigh | 0.2127 |
| sf_1v62_125_rclow | 0.2117 |
| sf_1v62_125_rchigh | 0.1592 |
| sf_1v98_m40_rclow | 0.3036 |
| sf_1v98_m40_rchigh | 0.2127 |
| sf_1v98_125_rclow | 0.2117 |
| sf_1v98_125_rchigh | 0.1592 |
| fs_1v62_m40_rclow | 0.3746 |
| fs_1v62_m40_rchigh | no figure |
| fs_1v62_125_rclow | 0.2125 |
| fs_1v62_125_rchigh | 0.1597 |
| fs_1v98_m40_rclow | 0.3746 |
| fs_1v98_m40_rchigh | no figure |
| fs_1v98_125_rclow | 0.2125 |
| fs_1v98_125_rchigh | 0.1597 |

### headroom, extracted

| Crossing | vds_tail_a_v | vds_tail_b_v | vds_pair_a_v | vds_pair_b_v | vsd_ptat_cascode_v | vsd_ref_cascode_v |
|---|---|---|---|---|---|---|
| ss_1v62_m40_rclow | 0.2244 | 0.2132 | 1.135 | 0.1746 | 0.2042 | 0.3398 |
| ss_1v62_m40_rchigh | 0.2356 | 0.2251 | 1.144 | 0.1793 | 0.1596 | 0.4185 |
| ss_1v62_125_rclow | 0.05594 | 0.04809 | 1.208 | 0.6348 | 0.05012 | 0.1005 |
| ss_1v62_125_rchigh | 0.06363 | 0.05508 | 1.23 | 0.65 | 0.09193 | 0.224 |
| ss_1v98_m40_rclow | 0.2249 | 0.2139 | 1.495 | 0.5339 | 0.2777 | 0.6968 |
| ss_1v98_m40_rchigh | 0.236 | 0.2257 | 1.505 | 0.5384 | 0.3174 | 0.7753 |
| ss_1v98_125_rclow | 0.05621 | 0.04835 | 1.567 | 0.9946 | 0.1479 | 0.4563 |
| ss_1v98_125_rchigh | 0.06392 | 0.05536 | 1.588 | 1.01 | 0.2151 | 0.5805 |
| ff_1v62_m40_rclow | 0.2552 | 0.2436 | 1.111 | 0.1661 | 0.2324 | 0.4113 |
| ff_1v62_m40_rchigh | 0.2663 | 0.2554 | 1.119 | 0.1704 | 0.2398 | 0.484 |
| ff_1v62_125_rclow | 0.075 | 0.06502 | 1.184 | 0.641 | 0.0766 | 0.1839 |
| ff_1v62_125_rchigh | 0.08504 | 0.07426 | 1.2 | 0.654 | 0.1306 | 0.2995 |
| ff_1v98_m40_rclow | 0.2556 | 0.2443 | 1.469 | 0.5232 | 0.2918 | 0.7677 |
| ff_1v98_m40_rchigh | 0.2667 | 0.2561 | 1.477 | 0.5273 | 0.3228 | 0.8407 |
| ff_1v98_125_rclow | 0.07531 | 0.06532 | 1.543 | 1 | 0.198 | 0.5398 |
| ff_1v98_125_rchigh | 0.08537 | 0.07458 | 1.559 | 1.013 | 0.2614 | 0.6556 |
| sf_1v62_m40_rclow | 0.2608 | 0.2485 | 1.104 | 0.1136 | 0.1844 | 0.411 |
| sf_1v62_m40_rchigh | 0.272 | 0.2606 | 1.112 | 0.1178 | 0.2165 | 0.4861 |
| sf_1v62_125_rclow | 0.07929 | 0.06887 | 1.177 | 0.5885 | 0.07392 | 0.1784 |
| sf_1v62_125_rchigh | 0.08979 | 0.07856 | 1.194 | 0.601 | 0.1287 | 0.2988 |
| sf_1v98_m40_rclow | 0.2613 | 0.2498 | 1.462 | 0.4699 | 0.2813 | 0.7678 |
| sf_1v98_m40_rchigh | 0.2725 | 0.2617 | 1.472 | 0.4761 | 0.3568 | 0.8433 |
| sf_1v98_125_rclow | 0.0796 | 0.06918 | 1.536 | 0.9481 | 0.1946 | 0.5358 |
| sf_1v98_125_rchigh | 0.09012 | 0.07889 | 1.552 | 0.9601 | 0.26 | 0.6549 |
| fs_1v62_m40_rclow | 0.2176 | 0.2066 | 1.144 | 0.2289 | 0.1911 | 0.342 |
| fs_1v62_m40_rchigh | 0.2287 | 0.2184 | 1.153 | 0.2337 | 0.2085 | 0.4178 |
| fs_1v62_125_rclow | 0.05193 | 0.04454 | 1.214 | 0.6872 | 0.05154 | 0.1064 |
| fs_1v62_125_rchigh | 0.05917 | 0.05109 | 1.236 | 0.7028 | 0.09279 | 0.2256 |
| fs_1v98_m40_rclow | 0.2181 | 0.2073 | 1.504 | 0.5885 | 0.2834 | 0.6987 |
| fs_1v98_m40_rchigh | 0.2292 | 0.219 | 1.513 | 0.5929 | 0.3208 | 0.7742 |
| fs_1v98_125_rclow | 0.05218 | 0.04477 | 1.573 | 1.047 | 0.1521 | 0.4615 |
| fs_1v98_125_rchigh | 0.05944 | 0.05135 | 1.594 | 1.062 | 0.2161 | 0.5816 |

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
