# Mismatch of the accuracy row

The accuracy row corrects X at 27 °C with the slope of the fixed line and reads the error at -40, 0, 85 and 125 °C in both modes. CI draws 8 mismatch samples at each sign-off corner. The record below draws 100 at tt and 30 at each of ss_cold and ff_hot, on the schematic with the kit's mismatch models.

You make it with `make mismatch`, which runs `signoff sim signoff/nevtik.toml accuracy --schematic --samples N --corner C -j 3 --out build/mismatch/C` for each corner and collects the samples with tools/mismatch_table.py. The collector reads each sample's waveforms through the accuracy bench's own post-processing (benches/post.py), so every seed is read with the same windows. Sample N runs with ngspice's seed N.

| Corner | Seeds | Mean of worst error | Sigma of worst error | Worst seed | Its error | Fast -40 °C, mean (sigma) | Fast 125 °C | Fine -40 °C | Fine 125 °C |
|---|---|---|---|---|---|---|---|---|---|
| tt | 100 | 0.586 °C | 0.270 °C | 10 | 1.508 °C | -0.211 (0.345) °C | -0.273 (0.479) °C | -0.268 (0.345) °C | -0.177 (0.480) °C |
| ss_cold | 30 | 0.748 °C | 0.280 °C | 10 | 1.695 °C | -0.240 (0.361) °C | -0.516 (0.451) °C | -0.347 (0.361) °C | -0.467 (0.453) °C |
| ff_hot | 30 | 0.555 °C | 0.249 °C | 10 | 1.342 °C | -0.209 (0.345) °C | -0.196 (0.428) °C | -0.322 (0.346) °C | -0.035 (0.428) °C |

The worst error of a seed is the largest magnitude over both modes and the four temperatures. Every seed holds ±3 °C, so no seed is a miss. Seed 10 is the worst at all three corners, which points at one mismatch draw rather than at a corner. It was not rerun with probes of the mirror ratios. The spread grows towards 125 °C, as a ratio error in the mirrors on the way to the capacitor would.

The benches ran with fast mode read from 110 µs, SEL at 220 µs and reltol at 1e-4 (see the settling note). During the run the post-processing gained its 1 µs guard before SEL and its window lead before the first fine rise, and the collector applied the final version to every seed's waveforms.
