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

Every figure below comes from `signoff run signoff/nevtik.toml` on the schematic, with junction areas and estimated wire loads, at the corners tt (1.8 V, 27 °C), ss_cold (ss, 1.62 V, -40 °C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 125 °C, resistors and capacitors low). The figures below are from the last landing, before the generator and start-up were drawn. Those two cells are now simulated from their extracted layouts (signoff/nevtik_core.toml judges their DRC, LVS and no_zero_state), and the table has not yet been refreshed from a sign-off run of the drawn cells. The stability bench stays on the generator's schematic, because it breaks the loops inside the cell. Nothing is modelled yet. Rows that are not met or not built yet stand in `signoff/pending`, which CI prints.

| Row | Limit | tt | ss_cold | ff_hot | From |
|---|---|---|---|---|---|
| Nonlinearity of X, -40 °C to 125 °C | ±1.5 °C (stretch ±0.5 °C) | 0.23 °C | | | schematic |
| Error after the 27 °C correction, worst of 8 mismatch samples | ±3 °C | 1.19 °C | 1.52 °C | 1.10 °C | schematic |
| Shift for a 1.62 V to 1.98 V supply step at 27 °C | 0.5 °C | 0.27 °C | 0.20 °C | 0.22 °C | schematic |
| Supply current at 27 °C and 1.8 V | 30 µA (stretch 10 µA) | 8.14 µA | | | schematic |
| Start-up, first confirmed high-to-low turn of OSC | 50 µs | 16.2 µs | 20.6 µs | 21.1 µs | schematic |
| Least core current in the DC sweep, 1.62 V to 1.98 V | at least 0.1 µA | 0.50 µA | 0.36 µA | 0.73 µA | schematic |
| Worst phase margin of the generator's two loops | at least 45° | 65.0° | 54.3° | 60.3° | schematic |
| Reading at the corner's own temperature, no correction | 1 °C at tt, 10 °C elsewhere | 0.04 °C | 0.07 °C | 0.14 °C | schematic |
| Fast and fine resolution and conversion time | 0.25 °C, 150 µs, 0.05 °C, 2 ms | not built | | | model |
| Model X against the transistors' X | 0.001 | not built | | | model |
| Counter bench, routing and slack | 0 failures, 0 violations, slack ≥ 0 | not built | | | logic |

The reading rows use the fixed line in `nevtik/fixed_line.py`, which `tools/make_line.py` generates from the typical schematic: a slope of 2.995e-3 per °C and X at 27 °C of 0.9630 (fast) and 0.9634 (fine).

## Set-up

You need the tools that the machine provides: `signoff` (the project's sign-off command), ngspice 45, the SKY130A kit under `$PDK_ROOT`, Python 3.11 with venv, and make. `signoff` judges every row of the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. While rows stand in `signoff/pending`, the verdict is SIGNOFF OPEN.

From a fresh clone, these two commands do all the set-up:

| Command | What it does |
|---|---|
| `make main` | runs the whole circuit at tt in both modes and prints X and the temperature it reads (`x_fast`, `read_fast_c`, `x_fine`, `read_fine_c`) |
| `make test` | runs the readout package's tests |

`make build` regenerates the fixed line into `build/line/`, `make line` rewrites the committed `nevtik/fixed_line.py`, and `make signoff` runs the whole sign-off. CI (`.ci/run`) installs its packages, builds, runs `make test`, runs `signoff run` on each configuration in `signoff/` and prints `signoff/pending`.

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
| tools/ | make_line.py, which generates the fixed line from the typical schematic |
| tests/ | pytest tests, tests/cases/ for inputs written here, tests/faults/ for the planted faults |
| signoff/ | nevtik.toml, the copied limits and the pending list |
| doc/ | the design review table and the design notes |
