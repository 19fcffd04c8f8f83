#!/usr/bin/env python3
# Nevtik fixed-line generator

import importlib.util
import os
import re
import subprocess
import sys
import tempfile
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff/nevtik.toml"
BENCH = ROOT / "benches/linearity.sp"
NGSPICE_SECONDS = 1800


def sign_off_setup():
    # Read the sign-off configuration and the limits file that it includes
    config = tomllib.loads(CONFIG.read_text())
    limits = tomllib.loads((ROOT / config["include"]).read_text())
    return config, limits["corner"]


def typical_setup():
    # Take the cells, options and typical corner from the sign-off configuration
    config, corners = sign_off_setup()
    corner = next(corner for corner in corners if corner["name"] == "tt")
    schematics = [ROOT / cell["schematic"] for cell in config["cell"]]
    return corner, config["spice"]["options"], schematics


def split_sweep(lines):
    # Find the bench's own temperature loop, so that each temperature can run alone
    starts = [number for number, line in enumerate(lines) if re.match(r"\s*foreach\s+celsius\s", line)]
    if len(starts) != 1:
        sys.exit(f"make_line: {BENCH.name} must hold exactly one 'foreach celsius' loop, found {len(starts)}")
    start = starts[0]
    ends = [number for number in range(start + 1, len(lines)) if lines[number].strip() == "end"]
    if not ends:
        sys.exit(f"make_line: the 'foreach celsius' loop of {BENCH.name} has no 'end'")
    end = ends[0]
    temperatures = lines[start].split()[2:]
    if not temperatures:
        sys.exit(f"make_line: the 'foreach celsius' loop of {BENCH.name} lists no temperature")
    return lines[:start], lines[start + 1:end], lines[end + 1:], temperatures


def typical_deck(lines, corner, options, schematics) -> str:
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not kit.is_file():
        sys.exit(f"make_line: the kit's model library {kit} is missing")

    # Put the typical models and the leaf cells ahead of the bench
    header = [lines[0], f".lib {kit} {corner['process']}", f".option {options}",
              f".param vdd={corner['vdd']}", f".temp {corner['temp']}"]
    header += [f".include {schematic}" for schematic in schematics]
    body = [line.replace("$ROOT", str(ROOT)) for line in lines[1:]]
    return "\n".join(header + body) + "\n"


def temperature_deck(before, loop, after, celsius):
    # Unroll the loop for one temperature
    body = [line.replace("{$celsius}", celsius).replace("$celsius", celsius) for line in loop]
    return before + body + after


def simulate(folder: Path, celsius, deck_text):
    deck = folder / f"linearity_{celsius}.sp"
    deck.write_text(deck_text)
    print(f"make_line: running ngspice at {celsius} C", flush=True)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                                timeout=NGSPICE_SECONDS)
    except subprocess.TimeoutExpired:
        return celsius, f"ngspice ran out of its {NGSPICE_SECONDS} s at {celsius} C"
    (folder / f"ngspice_{celsius}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        return celsius, f"ngspice exited with {result.returncode} at {celsius} C:\n{result.stderr[-2000:]}"
    print(f"make_line: {celsius} C done", flush=True)
    return celsius, None


def available_cores():
    # Respect an affinity mask, which os.cpu_count ignores
    if hasattr(os, "sched_getaffinity"):
        return max(1, len(os.sched_getaffinity(0)))
    return os.cpu_count() or 1


def load_post():
    spec = importlib.util.spec_from_file_location("nevtik_post", ROOT / "benches/post.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def main():
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "nevtik/fixed_line.py"
    post = load_post()
    corner, options, schematics = typical_setup()
    before, loop, after, temperatures = split_sweep(BENCH.read_text().splitlines())
    if [float(celsius) for celsius in temperatures] != [float(celsius) for celsius in post.LINEARITY_C]:
        sys.exit(f"make_line: {BENCH.name} sweeps {temperatures}, post.py reads {list(post.LINEARITY_C)}")

    with tempfile.TemporaryDirectory(prefix="nevtik_line_") as folder:
        # Simulate each temperature of the typical linearity bench in its own ngspice
        decks = {celsius: typical_deck(temperature_deck(before, loop, after, celsius), corner, options, schematics)
                 for celsius in temperatures}
        workers = min(len(decks), available_cores())
        print(f"make_line: {len(decks)} temperatures on {workers} workers in {folder}", flush=True)
        with ThreadPoolExecutor(max_workers=workers) as pool:
            results = list(pool.map(lambda item: simulate(Path(folder), *item), decks.items()))
        failures = [message for _, message in results if message]
        if failures:
            sys.exit("make_line: " + "\n".join(failures))

        # Fit each mode and keep its X at 27 C
        os.environ["SIGNOFF_DIR"] = folder
        ratios = post.sweep_ratios("linearity", post.LINEARITY_C, corner["vdd"] / 2)
    slopes = {}
    for mode, readings in ratios.items():
        slopes[mode], nonlin = post.best_fit_nonlinearity(list(readings), list(readings.values()))
        print(f"make_line: {mode} mode slope {slopes[mode]:.6e} per C, nonlinearity {nonlin:.3f} C", flush=True)
    slope = sum(slopes.values()) / len(slopes)

    # Write the generated module
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(
        "# Nevtik fixed line\n"
        "# Generated by tools/make_line.py from the typical schematic (tt, 1.8 V, linearity bench). Do not edit.\n"
        "\n"
        f"SLOPE_PER_C = {slope:.8e}\n"
        f"X27 = {{\"fast\": {ratios['fast'][27]:.8f}, \"fine\": {ratios['fine'][27]:.8f}}}\n"
    )
    print(f"make_line: wrote {target}", flush=True)


if __name__ == "__main__":
    main()
