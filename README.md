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
   clk 100 MHz, rst_n, start, speed --> nevtik_counter (rtl/) <-------------------------------------+
                                          count_high[17:0], count_low[17:0], done, sel_fine
```

| Port | Direction | Function |
|---|---|---|
| VDDA | supply | 1.62 V to 1.98 V |
| VSSA | ground | |
| SEL | input | low selects C (fast mode), high adds 3C (fine mode); driven by the counter's sel_fine, which resets low |
| OSC | output | high while I_PTAT charges the capacitor |

The counter's ports, its sequence and the readout are in the datasheet, doc/datasheet.rst, which is the user guide to the macro.

## Results

The figures below come from one `signoff run signoff/nevtik.toml` of the present netlists, drawings, model and logic, made by `.ci/run` on a clean clone of 8a5cacd with an empty HOME, the commit whose netlists, benches and drawings are the present ones. Its long transient benches solve with KLU and take longer step ceilings than before, so that CI keeps its time limit (doc/notes/simulation-integration-method.md). It simulates the generator and the start-up from their drawn layouts with extracted capacitance (signoff/nevtik_core.toml judges their DRC, LVS and no_zero_state, SIGNOFF PASS in the same run). The integrator and the trigger are not drawn yet, so they stay on their schematics and the sign-off's table marks the rows "met on the schematic". The stability bench breaks the loops inside the generator, so it simulates the generator's schematic. The model rows run the real-number oscillator model with the counter in Verilator on block simulations of the same view (doc/notes/model.md), and the logic rows the counter's Icarus testbench and its stock OpenROAD flow on sky130hd (doc/notes/counter.md, doc/notes/flow.md).

The corners are tt (1.8 V, 27 °C), ss_cold (ss, 1.62 V, -40 °C, resistors and capacitors high), ff_hot (ff, 1.98 V, 125 °C, resistors and capacitors low) and sf_cold (sf, 1.62 V, -40 °C, resistors and capacitors low). Each cell gives tt / ss_cold / ff_hot / sf_cold where the row holds at all four. Rows that are not met stand in `signoff/pending`, which CI prints, and the sign-off's verdict is SIGNOFF OPEN while they do.

| Row | Limit | Figure | Status |
|---|---|---|---|
| Nonlinearity of X, -40 °C to 125 °C, tt | ±1.5 °C (stretch ±0.5 °C) | 0.164 °C | met |
| Error after the 27 °C correction, worst of 8 mismatch samples | ±3 °C | 1.74 / 2.08 / 1.45 / 1.86 °C | met (sf_cold by the project row accuracy_sf_cold) |
| Shift for a 1.62 V to 1.98 V supply step at 27 °C | 0.5 °C | 0.066 / 0.074 / 0.066 / 0.285 °C | met |
| The same step at -40 °C (project row) | 0.5 °C | 0.071 / 0.054 / 0.125 / 0.314 °C | met |
| The same step at 125 °C (project row) | 0.5 °C | 0.248 / 0.229 / 0.280 / 0.141 °C | met |
| Supply current at 27 °C and 1.8 V, tt | 30 µA (stretch 10 µA) | 8.61 µA | met |
| Start-up, first confirmed high-to-low turn of OSC | 50 µs | 19.7 / 20.7 / 17.5 / 18.8 µs | met |
| Least core current in the DC sweep, 1.62 V to 1.98 V | at least 0.1 µA | 0.263 / 0.240 / 0.210 / 0.304 µA | met (ss_cold: a bound, see below) |
| Worst phase margin of the generator's two loops | at least 45° | 67.9 / 65.8 / 61.0 / 68.1° | met |
| Reading from the counter's counts at the corner's own temperature, no correction | 1 °C at tt, 10 °C elsewhere | 0.032 / 0.203 / 0.428 / 0.408 °C | met |
| X over the counter's first window after power-up against a settled window (project row) | 0.1 °C | 0.0016 / 0.0022 / 0.0032 / 0.0006 °C | met |
| Counter's counts against the counts from the OSC crossings, per edge (project row) | 1 count | 0 / 0 / 0 / 0 | met |
| Fast mode resolution (model), worst σ of 64 readings at the corner's temperature (a grid of ±0.7 °C) | 0.25 °C | 0.089 / 0.046 / 0.170 / 0.084 °C (jitter only, a lower bound) | met on the trigger's jitter alone, with the model's parameters below |
| Fast mode conversion time (model), with a change of mode, at the corner's temperature (a grid of ±0.7 °C) | 150 µs | 95.9 / 134.2 / 58.9 / 75.1 µs | met |
| Fine mode resolution (model), worst σ of 64 readings at the corner's temperature (a grid of ±0.7 °C) | 0.05 °C | 0.0130 / 0.0094 / 0.0265 / 0.0139 °C (jitter only, a lower bound) | met on the trigger's jitter alone, with the model's parameters below |
| Fine mode conversion time (model), with a change of mode, at the corner's temperature (a grid of ±0.7 °C) | 2 ms | 1148 / 1344 / 667 / 828 µs | met |
| Model X against the transistors' X, worse of both modes | 0.001 | 3.7e-5 / 1.2e-4 / 8.6e-5 / 2.1e-4 | met |
| Counter testbench failures | 0 | 0 | met |
| Counter routing violations, worst setup and hold slack at the slow and fast corners with 5% derate | 0, ≥ 0 ns, ≥ 0 ns | 0 violations, 1.651 ns, 0.105 ns | met |

The model bench solves the generator's operating point one temperature at a time. At cold, ngspice's fallback when Newton's method fails is a 10 µs transient from power-up, which ends before the core has started, so the bench runs that transient for 1 ms and stops if a point lies off the curve of its neighbours (doc/notes/generator-cold-headroom.md). The integrator's dump level follows the trigger's upper trip point, so the IPTAT pin carries almost no charge per turn that moves with the supply (doc/notes/integrator-dump-level.md). The DC sweep's least current at ss_cold is taken at points where that same 10 µs fallback ended before the core had started, so it is a lower bound of the core's current there, not the current itself.

The reading rows use the fixed line in `nevtik/fixed_line.py`, which `tools/make_line.py` generates from the typical schematic: a slope of 3.0223e-3 per °C and X at 27 °C of 0.96729 (fast) and 0.96698 (fine). The schematic writes every unit as the device that the layout draws, because the kit's models depend on each device's own width (doc/notes/generator-tail-fingers.md).

Beyond the sign-off corners, `make crossings` runs the blocks' short benches on the schematic at the 32 crossings of the ranges (ss, ff, sf and fs) and the accuracy bench at the eight 1.62 V, -40 °C crossings, `make crossings-extracted` runs startup, dcsweep and headroom on the drawn cells there, and `make mismatch` runs the accuracy row over 100 seeds at tt and 30 at each other corner. Their records are in doc/notes (crossings.md, headroom.md, mismatch.md, settling.md). Only the extracted crossing record is of the redrawn generator and start-up with the folded clamp A, and it ran before the integrator's dump followed the trip point. The schematic crossing record, the mismatch record and the settling record predate the present design and were not run again (doc/notes/crossings.md, doc/notes/mismatch.md, doc/notes/settling.md).

## Set-up

You need the tools that the machine provides: `signoff` (the project's sign-off command), ngspice 45 with its d_cosim library for Icarus (ivlng), Magic, netgen, Icarus Verilog 13, Verilator 5 with g++, Yosys with read_slang, OpenROAD and OpenROAD-flow-scripts in `$FLOW_HOME` (default /opt/orfs/flow), the SKY130A kit under `$PDK_ROOT`, Python 3.11 with venv, a Python with the klayout module in `$PYTHON_EXE` (default /opt/eda/bin/python3) for the layout script, and make. `signoff` judges every row of the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. While rows stand in `signoff/pending`, the verdict is SIGNOFF OPEN.

From a fresh clone, these two commands do all the set-up:

| Command | What it does |
|---|---|
| `make main` | draws the layout, compiles the counter and sets up the venv where they are missing, then runs the whole circuit at tt with the counter through d_cosim, and prints the counts of each conversion (`count_high_fast`, `count_low_fast`, ...), X and the temperature read from them (`x_fast`, `read_fast_c`, `x_fine`, `read_fine_c`) |
| `make test` | builds the Verilator model where it is missing and runs the project's tests |

`make build` draws the generator and the start-up into `build/layout/` (`make layout`), compiles the counter for the whole-circuit run (`make cosim`) and the model with the counter in Verilator (`make model`), and regenerates the fixed line into `build/line/` when its sources change. `make logic` runs the counter's testbench, `make flow` takes the counter through the stock flow into `build/flow/`, `make plots` draws the datasheet's plots from a sign-off run (matplotlib, the package's plots extra), `make line` rewrites the committed `nevtik/fixed_line.py`, and `make signoff` runs the whole sign-off. CI (`.ci/run`) installs its packages, first runs `make main` and `make test` in a fresh clone of the commit with an empty HOME, then builds, runs `make test`, runs `signoff run` on each configuration in `signoff/` and prints `signoff/pending`.

## Readout

The readout takes the two counts (or a sampled OSC waveform) and applies the fixed line.

    python3 -m nevtik COUNT_HIGH COUNT_LOW --mode fast
    python3 -m nevtik COUNT_HIGH COUNT_LOW --mode fine --x27 0.9625

Without `--x27` the reading uses the typical X at 27 °C. With `--x27`, the part's own X at 27 °C replaces it (the one-point correction). Missing, garbled or saturated counts raise an error.

## Project layout

| Path | Contents |
|---|---|
| spice/ | the four leaf cells and nevtik_analog, which connects them |
| benches/ | the ngspice testbenches, their post-processing and the helpers of the model and whole-circuit benches (cosim.py, model_params.py) |
| nevtik/ | the readout package, with the generated fixed line |
| layout/ | the klayout.db script that draws the generator and the start-up (nevtik_core.py, with its devices and blocks) |
| rtl/ | the counter, nevtik_counter.sv |
| model/ | the real-number oscillator model and its Verilator bench |
| tb/ | the counter's Icarus testbench and its d_cosim wrapper for the whole-circuit run |
| flow/ | the counter's OpenROAD flow settings, constraints and script |
| tools/ | make_line.py (the fixed line from the typical schematic), the crossing and mismatch tables, the layout pictures and the datasheet's plots |
| tests/ | pytest tests, tests/cases/ for inputs written here, tests/faults/ for the planted faults |
| signoff/ | nevtik.toml (the macro), nevtik_core.toml (the drawn generator and start-up), the copied limits and the pending list |
| doc/ | the datasheet, the design review table, the design notes, the plots and the layout pictures |
