# Settling of X after power-up

The generator settles for several oscillator periods after the supply ramp, and the readout must not take fast-mode X before it has. The settling bench (benches/settling.sp) ramps the supply to the corner's VDDA in 10 µs with SEL held low, as the counter's reset leaves it, and runs fast mode for 500 µs. `settling_time` in nevtik/measure.py takes X of every whole period (t_low/t_high, from rise to rise), takes the settled X from the last four periods, and gives the time from the start of the ramp to the rise after the last period whose X lies more than 0.1 °C (0.1 times the slope of the fixed line) from it. The time is therefore a whole number of periods.

The bench runs with reltol at 1e-4. At the default of 1e-3 the X of single periods scattered by up to 0.5 °C at ff_hot with no trend behind it, which no band of 0.1 °C can judge. At 1e-4 the scatter is below 0.02 °C.

| Corner | Process | VDDA | Temperature | R and C | Settled within 0.1 °C | Settled X |
|---|---|---|---|---|---|---|
| tt | tt | 1.80 V | 27 °C | typical | 67.6 µs | 0.9648 |
| ss_cold | ss | 1.62 V | -40 °C | high | 94.2 µs | 0.7596 |
| ff_hot | ff | 1.98 V | 125 °C | low | 45.4 µs | 1.2602 |
| crossing | ss | 1.62 V | -40 °C | low | 79.6 µs | 0.7569 |
| crossing | ss | 1.62 V | -40 °C | high | 94.2 µs | 0.7596 |
| crossing | ss | 1.62 V | 125 °C | low | 74.9 µs | 1.2603 |
| crossing | ss | 1.62 V | 125 °C | high | 52.7 µs | 1.2587 |
| crossing | ss | 1.98 V | -40 °C | low | 61.1 µs | 0.7618 |
| crossing | ss | 1.98 V | -40 °C | high | 66.2 µs | 0.7619 |
| crossing | ss | 1.98 V | 125 °C | low | 60.0 µs | 1.2594 |
| crossing | ss | 1.98 V | 125 °C | high | 51.7 µs | 1.2577 |
| crossing | ff | 1.62 V | -40 °C | low | 74.6 µs | 0.7547 |
| crossing | ff | 1.62 V | -40 °C | high | 64.8 µs | 0.7589 |
| crossing | ff | 1.62 V | 125 °C | low | 59.6 µs | 1.2614 |
| crossing | ff | 1.62 V | 125 °C | high | 69.3 µs | 1.2597 |
| crossing | ff | 1.98 V | -40 °C | low | 59.9 µs | 0.7622 |
| crossing | ff | 1.98 V | -40 °C | high | 62.9 µs | 0.7622 |
| crossing | ff | 1.98 V | 125 °C | low | 45.4 µs | 1.2602 |
| crossing | ff | 1.98 V | 125 °C | high | 51.1 µs | 1.2585 |

The table predates the folded clamp A and was not run again on the present design. Its figures come from the netlists after the clamp tails were written as their drawn fingers and before clamp A was folded: the three sign-off corners from `signoff sim benches/crossings.toml settling headroom --corner tt,ss_cold,ff_hot --schematic -j 2 --out build/corners_sch`, and the 16 crossings from `make crossings`.

The slowest case is ss at 1.62 V and -40 °C with resistors and capacitors high (ss_cold), at 94.2 µs, where one period lasts 27 µs. The benches therefore read fast mode from 110 µs (FAST_FROM in benches/post.py), and SEL rises at 220 µs in the main, linearity, accuracy and current benches, so that ss_cold still has three to four whole fast periods in its window. The counter's hold-off of 120 µs was set from this record.

Moving SEL from 140 µs to 220 µs lengthens each run by 80 µs (main, linearity and accuracy from 600 µs to 680 µs, current from 450 µs to 530 µs), and reltol at 1e-4 costs about 17% more per simulated microsecond. One temperature of the accuracy bench at tt took about 17 s before and 23 s after on this machine under shared load, so the eight-sample accuracy row grows from about 34 to about 45 core-minutes over the three corners. The fixed line's twelve temperatures now run side by side in tools/make_line.py, which took 99 s on five cores in place of about 4.5 minutes in one ngspice.
