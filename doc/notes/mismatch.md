# Mismatch of the accuracy row

The accuracy row corrects X at 27 °C with the slope of the fixed line and reads the error at -40, 0, 85 and 125 °C in both modes. CI draws 8 mismatch samples at each sign-off corner. The record below draws 100 at tt and 30 at each of ss_cold and ff_hot, on the schematic with the kit's mismatch models. `make mismatch` also draws 30 at sf_cold. The table below predates the folded clamp A, except its sf_cold row, which is of the folded clamp. Every row predates the integrator's dump that follows the trip point and the fixed line regenerated with it, and `make mismatch` has not been run on them: its 190 samples, about 7.7 CPU-hours at the 2.4 CPU-minutes a sample of the crossing note, did not fit beside the sign-off runs of that change. The sign-off's own 8 samples at each corner are the only mismatch figures of the present design.

You make it with `make mismatch`, which runs `signoff sim signoff/nevtik.toml accuracy --schematic --samples N --corner C -j $(MISMATCH_JOBS) --out build/mismatch/C` (3 jobs unless told) for each corner and collects the samples with tools/mismatch_table.py. The collector reads each sample's waveforms through the accuracy bench's own post-processing (benches/post.py), so every seed is read with the same windows. Sample N runs with ngspice's seed N.

| Corner | Seeds | Mean of worst error | Sigma of worst error | Worst seed | Its error | Fast -40 °C, mean (sigma) | Fast 125 °C | Fine -40 °C | Fine 125 °C |
|---|---|---|---|---|---|---|---|---|---|
| tt | 100 | 0.601 °C | 0.262 °C | 63 | 1.598 °C | -0.177 (0.376) °C | -0.279 (0.482) °C | -0.233 (0.376) °C | -0.181 (0.484) °C |
| ss_cold | 30 | 1.030 °C | 0.218 °C | 25 | 1.466 °C | -0.741 (0.349) °C | -0.539 (0.429) °C | -0.853 (0.350) °C | -0.489 (0.431) °C |
| ff_hot | 30 | 0.575 °C | 0.199 °C | 2 | 1.026 °C | -0.117 (0.344) °C | -0.285 (0.409) °C | -0.230 (0.343) °C | -0.122 (0.412) °C |
| sf_cold | 30 | 0.534 °C | 0.251 °C | 3 | 1.033 °C | -0.195 (0.377) °C | -0.154 (0.461) °C | -0.211 (0.381) °C | +0.075 (0.460) °C |

The worst error of a seed is the largest magnitude over both modes and the four temperatures. Every seed holds ±3 °C, so no seed is a miss. The worst seeds differ between the corners (63, 25 and 2), and none was rerun with probes of the mirror ratios. The spread grows towards 125 °C, as a ratio error in the mirrors on the way to the capacitor would. At ss_cold the mean error at -40 °C is -0.74 °C (fast) and -0.85 °C (fine), a systematic part that the 27 °C correction does not remove; it lies in the same direction as the low uncorrected reading at 1.62 V and -40 °C in the crossings note.

This record is of the present netlists, with the clamp tails written as their drawn fingers (see the note on the generator tails). The tt corner ran from `make mismatch MISMATCH_JOBS=4`, whose loop over the corners was then stopped, and ss_cold and ff_hot ran beside it by the same command line with `-j 2` each, to share the cores; the collector then ran as the make target runs it. An earlier record on the netlist with single-device tails read worst seeds of 1.508 °C (tt), 1.695 °C (ss_cold) and 1.342 °C (ff_hot), all seed 10.

The benches ran with fast mode read from 110 µs, SEL at 220 µs and reltol at 1e-4 (see the settling note). 

## sf_cold with the folded clamp A

Before clamp A was folded, the accuracy row read 20.8 °C to 22.8 °C over its 8 samples at sf_cold (`signoff sim signoff/nevtik.toml accuracy --corner sf_cold`, drawn core of that time), because clamp A's pair lost its drain voltage there. The sf_cold row above is of the folded clamp, on the schematic, from `make mismatch MISMATCH_SAMPLES=sf_cold:30 MISMATCH_JOBS=3` with the 50 ns step ceiling of the accuracy deck and the fixed line regenerated for the folded clamp. No seed is beyond 3 °C, and the worst is 1.033 °C. The tt, ss_cold and ff_hot rows were not run again on the folded clamp, so they stay the record of the earlier clamp until `make mismatch` is run whole.
