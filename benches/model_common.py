# Block simulations for the oscillator model

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model_params import block_parameters, jitter_seconds, ramp_average  # noqa: E402
from nevtik import ReadoutError, read_wrdata  # noqa: E402

MODEL_BINARY = ROOT / "build" / "model" / "Vnevtik_model_bench"

# Grid points the model binary is built for, and their spacing
GRID_POINTS = 29
GRID_STEP_C = 0.05

# Generator sweep around the corner's temperature
GENERATOR_SPAN_C = 1.0
GENERATOR_STEP_C = 0.5

# Wire loads of nevtik_analog and the synchroniser's input
WIRE_IPTAT = 15e-15
WIRE_IREF = 15e-15
WIRE_PH = 10e-15
WIRE_PHB = 10e-15
WIRE_SEL = 10e-15
WIRE_OSC = 5e-15
OSC_LOAD = 10e-15

# The trigger's noise is taken this far inside each static trip point, where the sweep's
# 1 mV steps still find the state held
NOISE_INSET = 0.002
NOISE_FROM = 1e3

# Block runs skip one period and keep at least three
BLOCK_PERIODS = 4


class BenchError(RuntimeError):
    """A simulation failed or a figure cannot be formed."""


def corner():
    names = ("CORNER", "VDD", "TEMP", "DIR", "HEADER", "NETLIST")
    missing = [name for name in names if not os.environ.get(f"SIGNOFF_{name}")]
    if missing:
        raise BenchError(f"SIGNOFF_{', SIGNOFF_'.join(missing)} not set")
    return {
        "name": os.environ["SIGNOFF_CORNER"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "seed": int(os.environ.get("SIGNOFF_SEED") or 1),
    }


def figure(name, value):
    value = float(value)
    if not np.isfinite(value):
        raise BenchError(f"figure {name} is not finite")
    print(f"{name} = {value:.6g}", flush=True)


def progress(text):
    print(f"# {text}", flush=True)


def run_bench(main, name):
    # Run the bench, report its CPU time and turn its errors into a failing exit
    try:
        main()
    except (BenchError, ReadoutError) as error:
        sys.exit(f"{name}: {error}")
    used = os.times()
    progress(f"CPU time {used.user + used.system + used.children_user + used.children_system:.1f} s")


def run_spice(where, name, text):
    deck = where["dir"] / f"{name}.sp"
    log = where["dir"] / f"{name}.log"
    deck.write_text(text)
    progress(f"ngspice {deck.name}")
    result = subprocess.run(["ngspice", "-b", "-o", str(log), str(deck)], cwd=where["dir"],
                            stdin=subprocess.DEVNULL, capture_output=True, text=True)
    output = log.read_text(errors="replace") if log.exists() else ""
    errors = [line for line in output.splitlines() if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else (result.stderr.strip().splitlines() or ["no message"])[-1]
        raise BenchError(f"ngspice {deck.name} failed (exit {result.returncode}): {detail}; see {log}")
    return output


def printed(output, name):
    # Take the last value printed under this name, as ngspice's print writes it
    matches = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", output, re.MULTILINE | re.IGNORECASE)
    if not matches:
        raise BenchError(f"ngspice printed no {name}")
    try:
        return float(matches[-1])
    except ValueError:
        raise BenchError(f"ngspice printed {name} = {matches[-1]!r}") from None


def deck_head(where, title):
    return (f"{title}\n"
            f".include {where['header']}\n"
            f".include {where['netlist']}\n"
            ".options reltol=1e-4\n")


# Generator

# The core's operating point is found one temperature at a time. At cold, Newton's method
# does not always converge from the neighbouring point, and ngspice then falls back to a
# transient from power-up, by default 10 us long, which ends before the start-up and the fold
# bias have settled: an unsettled state, not a second solution
# (doc/notes/generator-cold-headroom.md). Here that transient runs 1 ms, and the points must
# lie on a smooth curve, which an unsettled point does not. The solver's own tolerance leaves
# I_REF off its curve by up to 7e-5 of itself at ss_cold; the unsettled points seen were off by
# 9e-4 and more.
GENERATOR_OPTRAN = "optran 1 1 1 100n 1m 0"
GENERATOR_CURVATURE = 3e-4
# The corner's own temperature, solved again for the small-signal figures, must repeat its point
GENERATOR_REPEAT = 1e-5


def generator_temperatures(where):
    count = int(round(2 * GENERATOR_SPAN_C / GENERATOR_STEP_C)) + 1
    return where["temp"] - GENERATOR_SPAN_C + np.arange(count) * GENERATOR_STEP_C


def generator_deck(where, pin_volts):
    vdd = where["vdd"]
    temps = " ".join(f"{temp:.4f}" for temp in generator_temperatures(where))
    return deck_head(where, "Nevtik model, generator currents") + f"""
* IPTAT is held by a source, IREF feeds the integrator's own mirror
VSUP vdda 0 {vdd}
XSTART vdda 0 pg nb nevtik_startup
XGEN vdda 0 pg nb iptat irefgen nevtik_generator
VPIN iptat 0 dc {pin_volts:.4f} ac 1
VREFM irefgen iref 0
XINT vdda 0 dump iref ph phb sel vcap nevtik_integrator
VDUMP dump 0 1.0
VPH ph 0 {vdd}
VPHB phb 0 0
VSEL sel 0 0
VCAP vcap 0 {pin_volts:.4f}

.control
set num_threads=1
{GENERATOR_OPTRAN}

* each temperature by its own operating point
foreach celsius {temps}
  option temp=$celsius
  op
  echo generator_point $celsius
  let ptat = i(vpin)
  let ref = i(vrefm)
  print ptat
  print ref
end

* the corner's own temperature for the pin's small-signal figures
option temp={where["temp"]:.4f}
op
print v(iref)
let ptat_centre = i(vpin)
print ptat_centre

* output conductance well below the loops' crossover, capacitance above it
ac lin 1 10 10
let ptat_per_volt = real(i(vpin))
print ptat_per_volt
ac lin 1 1e5 1e5
let cout = abs(imag(i(vpin))) / (2 * 3.141592653589793 * 1e5)
print cout
.endc
.end
"""


def generator_points(output, where):
    # The points the generator deck prints, in order, checked against the temperatures asked for
    rows = []
    pattern = re.compile(r"^generator_point (\S+)\s*\n\s*ptat\s*=\s*(\S+)\s*\n\s*ref\s*=\s*(\S+)",
                         re.MULTILINE | re.IGNORECASE)
    for match in pattern.finditer(output):
        try:
            rows.append([float(value) for value in match.groups()])
        except ValueError:
            raise BenchError(f"garbled generator point {match.group(0)!r}") from None
    expected = generator_temperatures(where)
    if output.count("generator_point") != len(expected) or len(rows) != len(expected):
        raise BenchError(f"the generator deck printed {len(rows)} whole points, expected {len(expected)}")
    rows = np.array(rows)
    if np.max(np.abs(rows[:, 0] - expected)) > 1e-6:
        raise BenchError("the generator deck's temperatures are not the ones asked for")
    temps, i_ptat, i_ref = rows[:, 0], rows[:, 1], rows[:, 2]
    if not (np.all(i_ptat > 0) and np.all(i_ref > 0)):
        raise BenchError("the generator gives a current that is not positive (core off?)")
    for name, current in (("I_PTAT", i_ptat), ("I_REF", i_ref)):
        bend = np.abs(np.diff(current, 2)) / current[1:-1]
        if not np.all(bend < GENERATOR_CURVATURE):
            worst = int(np.argmax(bend)) + 1
            raise BenchError(f"{name} at {temps[worst]:g} C is off the curve of its neighbours by "
                             f"{bend[worst - 1]:.2e}: an operating point that has not settled")
    return temps, i_ptat, i_ref


def run_generator(where):
    pin_volts = where["vdd"] / 2
    output = run_spice(where, "model_generator", generator_deck(where, pin_volts))
    temps, i_ptat, i_ref = generator_points(output, where)
    result = {
        "pin_volts": pin_volts,
        "iref_volts": printed(output, "v(iref)"),
        "cout_ptat": printed(output, "cout"),
        "ptat_per_volt": printed(output, "ptat_per_volt"),
        "i_ptat_pin": float(np.interp(where["temp"], temps, i_ptat)),
        "temps": temps,
        "i_ptat": i_ptat,
        "i_ref": i_ref,
    }
    centre = printed(output, "ptat_centre")
    if not abs(centre / result["i_ptat_pin"] - 1) < GENERATOR_REPEAT:
        raise BenchError(f"the operating point for the small-signal figures ({centre:.6e} A) is not the "
                         f"one of the temperature points ({result['i_ptat_pin']:.6e} A)")
    return result


def currents_at(generator, celsius):
    temps = generator["temps"]
    if np.min(celsius) < temps[0] - 1e-9 or np.max(celsius) > temps[-1] + 1e-9:
        raise BenchError(f"temperature outside the generator sweep {temps[0]:g} to {temps[-1]:g} C")
    return np.interp(celsius, temps, generator["i_ptat"]), np.interp(celsius, temps, generator["i_ref"])


def pin_factor(generator, low, high):
    # I_PTAT flows while its pin follows VCAP up the ramp, so take its mean over the ramp
    pin = generator["pin_volts"]
    volts = np.array([0.0, 2.0 * pin])
    relative = 1.0 + generator["ptat_per_volt"] / generator["i_ptat_pin"] * (volts - pin)
    return ramp_average(volts, relative, low, high)


# Integrator and trigger

def block_deck(where, mode, i_ptat, i_ref, cout_ptat, stop):
    vdd = where["vdd"]
    sel = vdd if mode == "fine" else 0.0
    return deck_head(where, f"Nevtik model, integrator and trigger in {mode} mode") + f"""
.options chgtol=1e-16
VSUP supply 0 pwl(0 0 1u {vdd})
RSUP supply vdda 10

* Ideal generator outputs with the generator's own output capacitance and wire
VGEN genrail 0 pwl(0 0 1u {vdd})
IPTAT genrail iptat {i_ptat:.6e}
IREF genrail iref {i_ref:.6e}
CPTAT iptat 0 {cout_ptat + WIRE_IPTAT:.4e}
CREF iref 0 {WIRE_IREF:.4e}

VSEL seldrv 0 {sel}
RSEL seldrv sel 1k
CWSEL sel 0 {WIRE_SEL:.4e}

XINT vdda 0 iptat iref ph phb sel vcap nevtik_integrator
XTRIG vdda 0 vcap osc ph phb nevtik_schmitt
CWPH ph 0 {WIRE_PH:.4e}
CWPHB phb 0 {WIRE_PHB:.4e}
CWOSC osc 0 {WIRE_OSC:.4e}
COSC osc 0 {OSC_LOAD:.4e}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vcap) v(xtrig.trigb) v(phb) v(osc)
tran 10n {stop:.4e} 0 50n
wrdata block_{mode}.txt v(vcap) v(xtrig.trigb) v(phb) v(osc)
.endc
.end
"""


def estimated_period(mode, i_ptat, i_ref):
    capacitance = 8e-12 if mode == "fast" else 32e-12
    window = 0.8
    return capacitance * window * (1 / i_ptat + 1 / i_ref)


def run_block(where, mode, i_ptat, i_ref, cout_ptat):
    period = estimated_period(mode, i_ptat, i_ref)
    first = (1.0 if mode == "fast" else 4.0) * 8e-12 * 0.6 / i_ptat
    stop = first + (BLOCK_PERIODS + 1.5) * period
    run_spice(where, f"model_block_{mode}", block_deck(where, mode, i_ptat, i_ref, cout_ptat, stop))
    names = ["v(vcap)", "v(xtrig.trigb)", "v(phb)", "v(osc)"]
    time, traces = read_wrdata(where["dir"] / f"block_{mode}.txt", names)
    try:
        return block_parameters(time, *(traces[name] for name in names), where["vdd"] / 2, i_ptat, i_ref)
    except ReadoutError as error:
        raise BenchError(f"block run in {mode} mode: {error}") from None


# Trigger noise

def noise_deck(where):
    vdd = where["vdd"]
    return deck_head(where, "Nevtik model, trigger noise at both trip points") + f"""
* KLU breaks .noise, so the deck asks for Sparse
.options sparse
VSUP vdda 0 {vdd}
VUP vup 0 dc 0 ac 1
XUP vdda 0 vup oscup phup phbup nevtik_schmitt
VDOWN vdown 0 dc {vdd} ac 1
XDOWN vdda 0 vdown oscdown phdown phbdown nevtik_schmitt
.nodeset v(xup.trig)={vdd} v(xdown.trig)=0

.control
set num_threads=1

* find the static trip points, sweeping towards each
dc vup 0.1 {vdd - 0.1:.3f} 0.001
meas dc trip_upper when v(xup.trig)={vdd / 2} fall=1
let bias = trip_upper - {NOISE_INSET}
set bias_upper = "$&bias"
dc vdown {vdd - 0.1:.3f} 0.1 -0.001
meas dc trip_lower when v(xdown.trig)={vdd / 2} rise=1
let bias = trip_lower + {NOISE_INSET}
set bias_lower = "$&bias"
alter @vup[dc] = $bias_upper
alter @vdown[dc] = $bias_lower

* hold each just inside its trip point
op
let trig_upper = v(xup.trig)
let trig_lower = v(xdown.trig)
print trig_upper trig_lower
ac lin 1 1e3 1e3
let gain_upper = abs(v(xup.trig))
let gain_lower = abs(v(xdown.trig))
print gain_upper gain_lower
set wr_singlescale
set wr_vecnames
noise v(xup.trig) vup dec 20 {NOISE_FROM:g} 1e10 1
setplot previous
wrdata noise_upper.txt onoise_spectrum
noise v(xdown.trig) vdown dec 20 {NOISE_FROM:g} 1e10 1
setplot previous
wrdata noise_lower.txt onoise_spectrum
.endc
.end
"""


def band_noise(frequency, density, stop):
    # Integrate the output noise density up to the regeneration bandwidth
    if not frequency[0] < stop <= frequency[-1]:
        raise BenchError(f"noise band edge {stop:g} Hz lies outside the analysis")
    keep = frequency <= stop
    grid = np.append(frequency[keep], stop)
    power = np.append(density[keep] ** 2, np.interp(stop, frequency, density) ** 2)
    return float(np.sqrt(np.trapezoid(power, grid)))


def run_noise(where, blocks):
    output = run_spice(where, "model_noise", noise_deck(where))
    vdd = where["vdd"]
    if printed(output, "trig_upper") < 0.8 * vdd or printed(output, "trig_lower") > 0.2 * vdd:
        raise BenchError("the trigger did not hold its state inside the trip points for .noise")
    noise = {"trip_upper": printed(output, "trip_upper"), "trip_lower": printed(output, "trip_lower")}
    for side in ("upper", "lower"):
        frequency, spectrum = read_wrdata(where["dir"] / f"noise_{side}.txt", ["onoise_spectrum"], scale="frequency")
        noise[f"gain_{side}"] = printed(output, f"gain_{side}")
        for mode, block in blocks.items():
            # A turn takes the noise of its regeneration time, from the static trip point to the turn
            slope = block["slope_up"] if side == "upper" else block["slope_down"]
            regeneration = (block[f"v_{side}"] - noise[f"trip_{side}"]) / slope + block[f"delay_{side}"]
            if not regeneration > 0.0:
                raise BenchError(f"{mode} mode turns {-regeneration:g} s before its static {side} trip point")
            band = 1.0 / (2.0 * np.pi * regeneration)
            output_noise = band_noise(frequency, spectrum["onoise_spectrum"], band)
            noise[f"regeneration_{side}_{mode}"] = regeneration
            noise[f"input_noise_{side}_{mode}"] = output_noise / noise[f"gain_{side}"]
            noise[f"jitter_{side}_{mode}"] = jitter_seconds(output_noise, noise[f"gain_{side}"], slope)
    return noise


# All block runs of one corner

def block_runs(where):
    generator = run_generator(where)
    i_ptat, i_ref = currents_at(generator, where["temp"])
    blocks = {}
    for mode in ("fast", "fine"):
        # Feed the block with I_PTAT as its pin sees it over the ramp
        factor = 1.0
        for _ in range(2):
            block = run_block(where, mode, float(i_ptat) * factor, float(i_ref), generator["cout_ptat"])
            low = block["v_lower"] - block["delay_lower"] * abs(block["slope_down"])
            high = block["v_upper"] + block["delay_upper"] * block["slope_up"]
            new_factor = pin_factor(generator, low, high)
            if abs(new_factor - factor) < 2e-4:
                break
            factor = new_factor
        block["pin_factor"] = factor
        blocks[mode] = block
    noise = run_noise(where, blocks)
    return generator, blocks, noise


def model_plusargs(blocks, noise, jitter=True, seed=1):
    args = [f"+c_fast={blocks['fast']['c']:.6e}", f"+c_fine={blocks['fine']['c']:.6e}"]
    for mode, block in blocks.items():
        args += [
            f"+v_upper_{mode}={block['v_upper']:.6f}",
            f"+v_lower_{mode}={block['v_lower']:.6f}",
            f"+delay_upper_{mode}={block['delay_upper'] * 1e9:.4f}",
            f"+delay_lower_{mode}={block['delay_lower'] * 1e9:.4f}",
            f"+gain_up_{mode}={block['gain_up'] * block['pin_factor']:.8f}",
            f"+gain_down_{mode}={block['gain_down']:.8f}",
            f"+jitter_upper_{mode}={noise[f'jitter_upper_{mode}'] * 1e9 if jitter else 0.0:.5f}",
            f"+jitter_lower_{mode}={noise[f'jitter_lower_{mode}'] * 1e9 if jitter else 0.0:.5f}",
        ]
    offsets = {name: 0.5 * (blocks["fast"][name] + blocks["fine"][name]) for name in ("osc_rise_offset", "osc_fall_offset")}
    args += [f"+osc_rise_offset={offsets['osc_rise_offset'] * 1e9:.4f}",
             f"+osc_fall_offset={offsets['osc_fall_offset'] * 1e9:.4f}",
             f"+seed={seed}"]
    return args


def print_parameters(generator, blocks, noise, where):
    i_ptat, i_ref = currents_at(generator, where["temp"])
    figure("i_ptat_ua", i_ptat * 1e6)
    figure("i_ref_ua", i_ref * 1e6)
    figure("cout_ptat_ff", generator["cout_ptat"] * 1e15)
    for mode, block in blocks.items():
        figure(f"c_{mode}_pf", block["c"] * 1e12)
        figure(f"v_upper_{mode}", block["v_upper"])
        figure(f"v_lower_{mode}", block["v_lower"])
        figure(f"delay_upper_{mode}_ns", block["delay_upper"] * 1e9)
        figure(f"delay_lower_{mode}_ns", block["delay_lower"] * 1e9)
        figure(f"osc_rise_offset_{mode}_ns", block["osc_rise_offset"] * 1e9)
        figure(f"osc_fall_offset_{mode}_ns", block["osc_fall_offset"] * 1e9)
        figure(f"gain_up_{mode}", block["gain_up"] * block["pin_factor"])
        figure(f"gain_down_{mode}", block["gain_down"])
        figure(f"t_high_{mode}_us", block["t_high"] * 1e6)
        figure(f"t_low_{mode}_us", block["t_low"] * 1e6)
        figure(f"x_block_{mode}", block["x_osc"])
        figure(f"jitter_upper_{mode}_ns", noise[f"jitter_upper_{mode}"] * 1e9)
        figure(f"jitter_lower_{mode}_ns", noise[f"jitter_lower_{mode}"] * 1e9)
        figure(f"trigger_noise_upper_{mode}_uv", noise[f"input_noise_upper_{mode}"] * 1e6)
        figure(f"trigger_noise_lower_{mode}_uv", noise[f"input_noise_lower_{mode}"] * 1e6)
        figure(f"regeneration_upper_{mode}_us", noise[f"regeneration_upper_{mode}"] * 1e6)
        figure(f"regeneration_lower_{mode}_us", noise[f"regeneration_lower_{mode}"] * 1e6)
    figure("trip_upper_static", noise["trip_upper"])
    figure("trip_lower_static", noise["trip_lower"])


def grid_temperatures(where):
    middle = (GRID_POINTS - 1) / 2
    return where["temp"] + (np.arange(GRID_POINTS) - middle) * GRID_STEP_C


def write_currents(where, generator, temps, name="model_currents.txt"):
    i_ptat, i_ref = currents_at(generator, temps)
    path = where["dir"] / name
    lines = [str(len(temps))] + [f"{p:.9e} {r:.9e}" for p, r in zip(np.atleast_1d(i_ptat), np.atleast_1d(i_ref))]
    path.write_text("\n".join(lines) + "\n")
    return path


def run_model(where, args, name):
    if not MODEL_BINARY.exists():
        raise BenchError(f"{MODEL_BINARY} is missing, build it with make model")
    log = where["dir"] / f"{name}.log"
    progress(f"model {name}")
    result = subprocess.run([str(MODEL_BINARY), *args], cwd=where["dir"], stdin=subprocess.DEVNULL,
                            capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "$finish" not in result.stdout + result.stderr:
        tail = (result.stdout + result.stderr).strip().splitlines()[-3:]
        raise BenchError(f"model run {name} failed (exit {result.returncode}): {' | '.join(tail)}; see {log}")
    return result.stdout
