# Simulation: trapezoidal ringing

With ngspice's default trapezoidal integration the currents through the supply and SEL sources rang from step to step after each turn of the oscillator. Gear integration (`method=gear`) removes the ringing. It is set in the [spice] options of signoff/nevtik.toml and in the deck that tools/make_line.py writes, so the fixed line and the rows use the same method.

## Step ceiling of the accuracy and linearity decks

The accuracy row runs eight mismatch samples at four corners, five temperatures each, and it took about half of the sign-off's CPU time with the 20 ns step ceiling of the other decks. The accuracy and linearity decks then ran `tran 50n 680u`. ngspice still controls each step by its truncation error at reltol 1e-4, and the ceiling only stops it from taking longer steps along the ramps. The nominal accuracy run on the schematic (`signoff sim signoff/nevtik.toml accuracy --corner C --schematic --samples 0`, with a scratch copy of the deck for the other ceilings) gave:

| Ceiling | tt time | tt error_c | ff_hot time | ff_hot error_c | Largest change of any X |
|---|---|---|---|---|---|
| 20 ns | 138 s | 0.2594 °C | 147 s | 0.3480 °C | |
| 50 ns | 80 s | 0.2607 °C | 93 s | 0.3512 °C | 2e-5 |
| 100 ns | 56 s | 0.2488 °C | 77 s | 0.3457 °C | 4e-5 |

At 50 ns every X moves by at most 2e-5 (0.007 °C) and the row's figure by at most 0.003 °C, a thousandth of its limit. At 100 ns the fast-mode figure moved by 0.011 °C, so the ceiling was held at 50 ns until CI's time limit made it 100 ns (next section). The times were taken with other simulations sharing the machine. The fixed line comes from the linearity deck, so it is regenerated with the same ceiling.

## Solver and step ceilings for CI's time limit

The run of 237cd92 on the slower host came within 193 s of CI's 120-minute limit (last section), and CI's own run of e2734a2 did not finish within that limit. The long transient decks now solve with KLU (`.options klu`), the accuracy and linearity decks take a 100 ns step ceiling, and the supply, current and start-up decks 50 ns in place of 20 ns. The main bench keeps 20 ns, which its d_cosim delay needs (doc/notes/cosim-clock.md), and takes KLU alone. The model and agreement benches are unchanged, because KLU breaks .noise.

The accuracy deck as `signoff sim` writes it at tt (extracted generator and start-up), cut to one temperature and run with ngspice and the sign-off's start-up file, four runs side by side on the 2.0 GHz host, gave:

| Solver and ceiling | 27 °C time | X fast / fine at 27 °C | -40 °C time | X fast / fine at -40 °C | 125 °C time | X fast / fine at 125 °C |
|---|---|---|---|---|---|---|
| Sparse 1.3, 50 ns | 86.4 s | 0.967375 / 0.967047 | 129.5 s | 0.764248 / 0.764009 | 149.4 s | 1.262703 / 1.262639 |
| KLU, 50 ns | 73.1 s | 0.967374 / 0.967049 | | | | |
| KLU, 100 ns | 55.1 s | 0.967376 / 0.967046 | 86.0 s | 0.764237 / 0.764011 | 97.7 s | 1.262737 / 1.262636 |
| KLU, 200 ns | 52.5 s | 0.967399 / 0.967046 | | | | |

KLU with the 100 ns ceiling runs in about two thirds of the time, and moves X by at most 3.4e-5 (0.011 °C, fast mode at 125 °C). X of a single fast period at 125 °C scatters by about ±1.5e-4 against ±5e-5, and the windows of six periods and more average it. The supply bench compares short windows, so it keeps 50 ns: at 125 °C, tt, its shift was 0.2479 °C with Sparse 1.3 at 20 ns, 0.2484 °C with KLU at 50 ns and 0.2288 °C with KLU at 100 ns (scratch copies of the run deck). ngspice's device bypass (`bypass=1`) ran a fifth faster again, but with it the scatter of single periods grew two- to sixfold, and with KLU it moved the main bench's first-window figure at tt from 0.0015 °C to 0.029 °C, so it is not used.

With the new decks, `signoff sim signoff/nevtik.toml BENCH --corner tt` on the 2.0 GHz host gave the following, against the same command on the old decks. Four to six runs shared the host each time.

| Bench at tt | Old time | New time | Old figures | New figures |
|---|---|---|---|---|
| accuracy, nominal | 9.7 min | 6.6 min | error_c 0.2844 °C | error_c 0.2720 °C |
| supply, three temperatures | 25.3 CPU-min | 10.3 CPU-min | shift 0.0740 / 0.0624 / 0.2479 °C at 27 / -40 / 125 °C | 0.0662 / 0.0707 / 0.2484 °C |
| main | 7.6 min | 6.9 min | read_error_c 0.0390 °C, first_shift_c 0.0015 °C, count_slip 0 | 0.0331 °C, 0.0016 °C, 0 |
| startup | | 1.0 min | 19.6 µs (c40fc5e run) | 19.70 µs |
| current | | 1.5 min | 8.61 µA (c40fc5e run) | 8.605 µA |

The linearity run at tt took 15.5 minutes with two other runs on the host, and gave a nonlinearity of 0.164 °C against 0.169 °C in the c40fc5e run. In CI the old deck took 31.5 minutes on a loaded host (last section).

`make line` regenerates the fixed line with the same deck in 2.3 minutes and 12.7 CPU-minutes, against 4.5 minutes and 20.6 CPU-minutes before. Its slope moved from 3.02232e-3 to 3.02227e-3 per °C, and X at 27 °C by 1.2e-5 in fast mode and 3e-6 in fine mode.

## CI time with four corners

`.ci/run` on a clean clone of 1b94f9b with an empty HOME took 2,562 s (42.7 minutes) on 8 cores, over the 30 minutes that CI must keep: 3.7 minutes for the fresh-clone `make main` and `make test`, about 4 minutes to build and test, and 2,561 s for the two sign-off runs side by side. The nevtik run spent 1,851 s on its rows and 358 s on its faults. The project row accuracy_sf_cold runs its 8 samples after every other row, at about 3 minutes each on the extracted generator, and its samples started only when the locked rows were done, so that row and the faults' model runs set the end. A helper's simulations shared the machine for the first minutes of the run. The CPU time was not measured.

The run on a clean clone of c40fc5e, the present design, with an empty HOME and no other load, took 2,567 s (42.8 minutes) and 255 CPU-minutes of user time (`/usr/bin/time` around `.ci/run`), against the 30 minutes and 200 CPU-minutes that CI must keep. Both configurations ended in SIGNOFF PASS, each after 2,566 s side by side. The fresh-clone `make main` and `make test` took 184 s and 38 s. The CI budget is not met. The accuracy rows alone take about 32 samples of 4.5 CPU-minutes, and the dcsweep bench runs at every corner in both configurations, most of its time in ngspice's fallbacks at cold. No remedy was built in this change.

The same netlists on a slower host (2.0 GHz Xeon, 8 cores), `.ci/run` on a clean clone of dae298e with an empty HOME and no other load, took 6,891 s (115 minutes) and 706 CPU-minutes of user time, about 2.8 times the figures above. The fresh-clone `make main` and `make test` took 789 s and 88 s. Every row gave the same figure as on c40fc5e except nonlinearity, whose linearity run at tt had done 7 of its 12 temperatures when the default 30-minute time-out ended it, so the nevtik run ended in SIGNOFF FAIL. nevtik_core ended in SIGNOFF PASS, but its dcsweep run at ss_cold took 28.5 minutes. The linearity, accuracy and drawn-core dcsweep benches now allow 60 minutes a run (`minutes` in their [[bench]] entries). That only keeps a slow host from failing a row by its time-out. CI's own limit of 120 minutes a run is nearly reached on such a host, and the 30-minute, 200-CPU-minute budget is missed by far more than on the faster one.

With those time-outs, `.ci/run` on a clean clone of 237cd92 on the same host, with an empty HOME and no other load, exited 0 after 7,007 s (116.8 minutes) and 755 CPU-minutes of user time, with both configurations in SIGNOFF PASS and every figure as on c40fc5e. The linearity run at tt took 31.5 minutes. That leaves 193 s below CI's 120-minute limit, so on this host a slightly slower run would not finish in time.

With KLU and the longer step ceilings (the section above), `.ci/run` on a clean clone of 8a5cacd on the same host, with an empty HOME and no other load, exited 0 after 5,023 s (83.7 minutes) and 496 CPU-minutes of user time (`/usr/bin/time -v` around `.ci/run`), with both configurations in SIGNOFF PASS. The fresh-clone `make main` and `make test` took 319 s and 74 s. The nevtik rows took 3,482 s against 5,380 s, and its faults 901 s against 876 s. The CI budget of 30 minutes and 200 CPU-minutes is still missed, by factors of 2.8 and 2.5. What is left, from the run folders' file times:

| Part | Runs | Time |
|---|---|---|
| accuracy samples, four corners | 32 | 279 CPU-minutes, 6.7 to 11.1 minutes a run |
| dcsweep, both configurations | 7 | 85 CPU-minutes, 5 to 20 minutes a run |
| linearity at tt | 1 | 21.4 minutes |
| faults | 3 | 15 minutes of wall time, of which integrator_cap_unit is 900 s |

The fault integrator_cap_unit reruns the model bench at the four corners two at a time, and the model's operating-point sweep of the generator at sf_cold took 6 minutes of that, in the 1 ms transient fallback at cold (doc/notes/generator-cold-headroom.md). The dcsweep runs spend most of their time in the sweep up from 0 V, where Newton's method fails at most points below about 0.4 V at cold and ngspice falls back to gmin stepping, source stepping and its transient operating point (scratch runs of the ss_cold deck with the sign-off's start-up file). Neither was changed here.
