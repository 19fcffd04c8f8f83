# Nevtik

Nevtik is a temperature-sensor hard macro on SKY130 for an optical-link transceiver, read by the laser-bias loop and by housekeeping telemetry. A self-biased ΔVBE generator makes a current I_PTAT that is proportional to absolute temperature and a nearly constant current I_REF. I_PTAT charges a MIM capacitor and I_REF discharges it, and a six-transistor Schmitt trigger reverses the current at each trip point. In steady state

    X = t_low / t_high = I_PTAT / I_REF

whatever the capacitor, the trip points and the loop delay are, and X is nearly linear in temperature. Counter logic at 100 MHz measures both phases, and the Python readout in `nevtik/` turns X into °C with one fixed line and a one-point correction at 27 °C. The macro runs from 1.62 V to 1.98 V over -40 °C to 125 °C and uses 1.8 V MOS and pnp_05v5 devices only.

## Block diagram

```
                 VDDA
                  |
   +--------------+----------------+
   | nevtik_startup                |                  SEL (sel_fine from the counter)
   |   injects until the core runs |                    |
   +------+------------------------+                    v
          | PG, NB                          +---------------------+
   +------v------------------------+ IPTAT  | nevtik_integrator   |  VCAP  +--------------------+
   | nevtik_generator              |------->| steering switches   |------->| nevtik_schmitt     |--+--> OSC
   |   Q1:Q2 = 1:8, two lvt clamp  | IREF   | C, 3C through a TG  |        | 6T trigger, buffer |  |
   |   pairs, R1, R2, pfet sources |------->| I_REF NMOS sink     |<-------| chain to PH, PHB   |  |
   +-------------------------------+        +---------------------+ PH,PHB +--------------------+  |
                                                                                                   |
   clk 100 MHz, rst_n, start, speed --> nevtik_counter (not built yet) <----------------------------+
```

| Port | Direction | Function |
|---|---|---|
| VDDA | supply | 1.62 V to 1.98 V |
| VSSA | ground | |
| SEL | input | low selects C (fast mode), high adds 3C (fine mode); driven by the counter's sel_fine, which resets low |
| OSC | output | high while I_PTAT charges the capacitor |

## Results

The figures come from two runs of the present netlists and drawings at the corners tt (1.8 V, 27 °C), ss_cold (ss, 1.62 V, -40 °C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 125 °C, resistors and capacitors low):

- Schematic: every cell from its SPICE netlist, with junction areas, by `signoff sim signoff/nevtik.toml linearity current --corner tt --schematic` and `signoff sim signoff/nevtik.toml accuracy supply startup dcsweep stability main --corner tt,ss_cold,ff_hot --schematic`.
- Extracted: `signoff run signoff/nevtik.toml`, which simulates the generator and the start-up from their drawn layouts with extracted capacitance (signoff/nevtik_core.toml judges their DRC, LVS and no_zero_state). The integrator and the trigger are not drawn yet, so they stay on their schematics in this run too, and the sign-off's table marks the rows "met on the schematic", with a note that names the integrator and the trigger as simulated from their SPICE netlists with no layout extracted. The stability bench breaks the loops inside the generator, so it simulates the generator's schematic in both runs (doc/notes/layout.md).

Nothing is modelled yet. Rows that are not met or not built yet stand in `signoff/pending`, which CI prints. Each cell gives tt / ss_cold / ff_hot where the row holds at all three.

| Row | Limit | Schematic | Extracted |
|---|---|---|---|
| Nonlinearity of X, -40 °C to 125 °C, tt | ±1.5 °C (stretch ±0.5 °C) | 0.155 °C | 0.166 °C |
| Error after the 27 °C correction, worst of 8 mismatch samples | ±3 °C | 1.17 / 1.32 / 1.03 °C | 1.13 / 1.49 / 1.01 °C |
| Shift for a 1.62 V to 1.98 V supply step at 27 °C | 0.5 °C | 0.16 / 0.14 / 0.20 °C | 0.22 / 0.19 / 0.25 °C |
| Supply current at 27 °C and 1.8 V, tt | 30 µA (stretch 10 µA) | 7.44 µA | 7.44 µA |
| Start-up, first confirmed high-to-low turn of OSC | 50 µs | 20.1 / 28.7 / 15.8 µs | 20.0 / 28.6 / 15.7 µs |
| Least core current in the DC sweep, 1.62 V to 1.98 V | at least 0.1 µA | 0.265 / 0.285 / 0.210 µA | 0.265 / 0.285 / 0.210 µA |
| Worst phase margin of the generator's two loops | at least 45° | 58.7 / 58.9 / 61.0° | 58.7 / 58.9 / 61.0° (generator on the schematic) |
| Reading at the corner's own temperature, no correction | 1 °C at tt, 10 °C elsewhere | 0.002 / 1.18 / 0.17 °C | 0.09 / 1.19 / 0.32 °C |
| Fast and fine resolution and conversion time | 0.25 °C, 150 µs, 0.05 °C, 2 ms | not built | |
| Model X against the transistors' X | 0.001 | not built | |
| Counter bench, routing and slack | 0 failures, 0 violations, slack ≥ 0 | not built | |

The reading rows use the fixed line in `nevtik/fixed_line.py`, which `tools/make_line.py` generates from the typical schematic: a slope of 3.016e-3 per °C and X at 27 °C of 0.96483 (fast) and 0.96539 (fine). The schematic writes both clamp tails as the fingers that the layout draws, because the kit's models depend on each device's own width. Before that change the schematic drew 5% more core current than the drawing and read the uncorrected temperature 0.25 °C away from it at tt (doc/notes/generator-tail-fingers.md). The operating-point bench coreop (`signoff sim signoff/nevtik.toml coreop`, with and without `--schematic`) now finds IPTAT of the schematic and of the drawing within 0.04% and the core current within 0.03% at the three corners.

Beyond the sign-off corners, `make crossings` runs the blocks' short benches on the schematic at the 16 crossings of the ranges, `make crossings-extracted` runs startup, dcsweep and headroom on the drawn cells there, and `make mismatch` runs the accuracy row over 100 seeds at tt and 30 at each other corner. Their records are in doc/notes (crossings.md, headroom.md, mismatch.md, settling.md), and every row is met in them; the whole-circuit reading at the crossings is held to the 10 °C row, as the 1 °C row is the typical corner's.

## Set-up

You need the tools that the machine provides: `signoff` (the project's sign-off command), ngspice 45, Magic, netgen, the SKY130A kit under `$PDK_ROOT`, Python 3.11 with venv, a Python with the klayout module in `$PYTHON_EXE` (default /opt/eda/bin/python3) for the layout script, and make. `signoff` judges every row of the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. While rows stand in `signoff/pending`, the verdict is SIGNOFF OPEN.

From a fresh clone, these two commands do all the set-up:

| Command | What it does |
|---|---|
| `make main` | runs the whole circuit at tt in both modes and prints X and the temperature it reads (`x_fast`, `read_fast_c`, `x_fine`, `read_fine_c`) |
| `make test` | runs the readout package's tests |

`make build` draws the generator and the start-up into `build/layout/` (`make layout`) and regenerates the fixed line into `build/line/`, `make line` rewrites the committed `nevtik/fixed_line.py`, and `make signoff` runs the whole sign-off. CI (`.ci/run`) installs its packages, builds, runs `make test`, runs `signoff run` on each configuration in `signoff/` and prints `signoff/pending`.

## Readout

The readout takes the two counts (or a sampled OSC waveform) and applies the fixed line.

    python3 -m nevtik COUNT_HIGH COUNT_LOW --mode fast
    python3 -m nevtik COUNT_HIGH COUNT_LOW --mode fine --x27 0.9625

Without `--x27` the reading uses the typical X at 27 °C. With `--x27`, the part's own X at 27 °C replaces it (the one-point correction). Missing, garbled or saturated counts raise an error.

## Project layout

| Path | Contents |
|---|---|
| spice/ | the four leaf cells and nevtik_analog, which connects them |
| benches/ | the ngspice testbenches and their post-processing |
| nevtik/ | the readout package, with the generated fixed line |
| layout/ | the klayout.db script that draws the generator and the start-up (nevtik_core.py, with its devices and blocks) |
| tools/ | make_line.py (the fixed line from the typical schematic), the crossing and mismatch tables, and the layout pictures |
| tests/ | pytest tests, tests/cases/ for inputs written here, tests/faults/ for the planted faults |
| signoff/ | nevtik.toml (the macro), nevtik_core.toml (the drawn generator and start-up), the copied limits and the pending list |
| doc/ | the design review table, the design notes and the layout pictures |
