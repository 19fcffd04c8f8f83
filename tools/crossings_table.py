#!/usr/bin/env python3
# Nevtik crossings table

import argparse
import itertools
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Figures kept for the table, bench by bench
FIGURES = {
    "startup": ["t_start_us"],
    "dcsweep": ["i_min_ua"],
    "stability": ["phase_margin_a_deg", "phase_margin_b_deg"],
    "oscillator": ["x_error", "x_mode_error"],
    "main": ["read_fast_c", "read_fine_c", "read_error_c"],
    "supply": ["shift_fast_c", "shift_fine_c", "shift_c"],
    "headroom": ["vds_tail_a_v", "vds_tail_b_v", "vds_pair_a_v", "vds_pair_b_v",
                 "vsd_ptat_cascode_v", "vsd_ref_cascode_v"],
    "settling": ["settle_us"],
    "accuracy": ["error_fast_c", "error_fine_c", "error_c"],
}

# The accuracy bench runs only at 1.62 V and -40 C, where clamp pair A has the least headroom
PLACES = {"accuracy": {"vdd": 1.62, "temp": -40}}

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b")
SAMPLE_RUN = re.compile(r"_sample_\d+$")
SPICE_ERROR = re.compile(r"^\s*error\b", re.IGNORECASE)


class TableError(Exception):
    pass


# Configuration

def read_chain(path: Path):
    # Read a configuration and every file that it includes, paths from the project's root
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"cannot read {path}: {error}") from None
    includes = data.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    files = [data]
    for include in includes:
        files += read_chain(ROOT / include)
    return files


def crossings_of(config: Path):
    # Take the crossings that the configuration itself lists, in its order
    corners = read_chain(config)[0].get("corner", [])
    if not corners:
        raise TableError(f"{config} lists no crossing")
    return corners


def places(crossings, bench):
    wanted = PLACES.get(bench, {})
    return [corner["name"] for corner in crossings
            if all(corner.get(key) == value for key, value in wanted.items())]


def bench_of(row):
    return row.get("figure", "").split(".")[0]


def figure_of(row):
    return row["figure"].split(".", 1)[1]


def bench_rows(chain, bench):
    return [row for data in chain for row in data.get("spec", []) if bench_of(row) == bench]


def at_variants(row):
    # Name each combination of a row's at entry as its run folder's suffix (temp_-40)
    at = row.get("at", {})
    values = [[(key, value) for value in (values if isinstance(values, list) else [values])]
              for key, values in at.items()]
    return ["_".join(f"{key}_{value}" for key, value in combination) for combination in itertools.product(*values)]


def typical_only(row, chain):
    # A row that names typical-process corners alone does not hold at the crossings
    processes = {corner["name"]: corner.get("process") for data in chain for corner in data.get("corner", [])}
    named = row.get("corners")
    return bool(named) and all(processes.get(corner) == "tt" for corner in named)


# Runs

def read_figures(run: Path):
    # Take every "name = number" line that the deck or its post-processing printed
    # A run whose ngspice log holds an error gives no figures, as it gives none to signoff,
    # even where the deck went on and printed them.
    figures = {}
    for log in ("run.log", "post.log"):
        path = run / log
        if path.is_file():
            lines = path.read_text(errors="replace").splitlines()
            if log == "run.log" and any(SPICE_ERROR.match(line) for line in lines):
                return {}
            for line in lines:
                match = FIGURE_LINE.match(line)
                if match:
                    figures[match.group(1)] = float(match.group(2))
    return figures


def corner_runs(spec: Path, bench, corner):
    # Group the corner's runs by their at suffix, with the mismatch samples of each together
    groups = {}
    for path in sorted((spec / bench).glob(f"{corner}*")):
        if path.is_dir() and (path.name == corner or path.name.startswith(corner + "_")):
            variant = SAMPLE_RUN.sub("", path.name[len(corner):]).lstrip("_")
            groups.setdefault(variant, []).append(path)
    return groups


def worst_of(rows, name):
    # The worst is the lowest where a row sets a floor, else the highest
    return min if any("min" in row and "max" not in row for row in rows if figure_of(row) == name) else max


def collect(spec: Path, bench, corners, rows):
    names = list(dict.fromkeys(FIGURES[bench] + [figure_of(row) for row in rows]))
    expected = list(dict.fromkeys(variant for row in rows for variant in at_variants(row))) or [""]
    values = {}
    samples = {}
    for corner in corners:
        for variant, runs in corner_runs(spec, bench, corner).items():
            if variant not in expected:
                raise TableError(f"{bench} has a run at {corner} that no row asks for: {runs[0].name}")
            samples[(corner, variant)] = len(runs)
            found = [read_figures(run) for run in runs]
            for name in names:
                readings = [figures[name] for figures in found if name in figures]
                if len(readings) == len(runs):
                    values[(corner, variant, name)] = worst_of(rows, name)(readings)
    return names, expected, values, samples


# Judgement

def crossings_text(count):
    return f"{count} crossing" + ("" if count == 1 else "s")


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}{unit}")
    return " and ".join(parts)


def holds(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def place_text(corner, variant):
    return corner + (f" at {variant.replace('_', ' ')}" if variant else "")


def judge(row, chain, corners, values, samples):
    # Hold a row's figure to its limit at each crossing and at each of its at combinations
    name = figure_of(row)
    readings = {}
    missing = []
    for corner in corners:
        for variant in at_variants(row):
            if (corner, variant, name) in values:
                readings[(corner, variant)] = values[(corner, variant, name)]
            else:
                missing.append((bench_of(row), corner))
    pick = min if "min" in row and "max" not in row else max
    worst = pick(readings, key=readings.get) if readings else None
    outside = [place for place, value in readings.items() if not holds(row, value)]

    # Say where the row is judged
    drawn = max(samples.values(), default=0)
    where = crossings_text(len(corners)) + (f", worst of {drawn} samples" if drawn > 1 else "")
    for key, value in row.get("at", {}).items():
        where += f", {key} " + " and ".join(str(item) for item in (value if isinstance(value, list) else [value]))
    status = "missed" if outside else "no figure" if missing else "met"
    if typical_only(row, chain):
        where = f"{', '.join(row['corners'])} alone"
        status = "not judged" + (f", signoff sim holds it here and misses it at {len(outside)}" if outside else "")
        outside, missing = [], []
    elif "statistic" in row:
        status = f"not judged, its {row['statistic']} is not taken here"
        outside, missing = [], []
    elif row.get("stretch"):
        where += ", stretch goal"
        status = f"stretch, {status}, gates nothing"
        outside, missing = [], []

    value = f"{readings[worst]:.4g}" if worst else "no figure"
    line = f"| {row['name']} | {row['figure']} | {limit_text(row)} | {where} | {value} | " \
           f"{place_text(*worst) if worst else ''} | {status} |"
    misses = [f"{row['name']}: {readings[place]:.4g} at {place_text(*place)} ({limit_text(row)})" for place in outside]
    return line, misses, missing


def figure_lines(bench, corners, names, expected, values, samples):
    # List every figure at every crossing, one line for each at combination
    sampled = any(count > 1 for count in samples.values())
    heads = (["Samples"] if sampled else []) + names
    lines = [f"### {bench}", "", "| Crossing | " + " | ".join(heads) + " |", "|---|" + "---|" * len(heads)]
    missing = []
    for corner in corners:
        for variant in expected:
            cells = [str(samples.get((corner, variant), 0))] if sampled else []
            for name in names:
                if (corner, variant, name) in values:
                    cells.append(f"{values[(corner, variant, name)]:.4g}")
                else:
                    cells.append("no figure")
                    if name in FIGURES[bench]:
                        missing.append((bench, corner))
            lines.append(f"| {place_text(corner, variant)} | " + " | ".join(cells) + " |")
    if sampled:
        lines += ["", "Each figure is the worst of the crossing's samples."]
    return lines, missing


def table(config: Path, runs):
    chain = read_chain(config)
    crossings = crossings_of(config)
    summary = []
    sections = []
    misses = []
    missing = []
    for folder, benches in runs:
        spec = folder / "spec"
        if not spec.is_dir():
            raise TableError(f"{spec} is missing, so signoff sim did not run")
        for bench in benches:
            print(f"crossings_table: reading {bench} in {folder}", file=sys.stderr, flush=True)
            corners = places(crossings, bench)
            rows = bench_rows(chain, bench)
            names, expected, values, samples = collect(spec, bench, corners, rows)
            for row in rows:
                line, row_misses, row_missing = judge(row, chain, corners, values, samples)
                summary.append(line)
                misses += row_misses
                missing += row_missing
            lines, bench_missing = figure_lines(bench, corners, names, expected, values, samples)
            sections.append("\n".join(lines) + "\n")
            missing += bench_missing

    # Put the rows first, each with the limit that its figure is held to
    out = ["## Rows at the crossings", "",
           "| Row | Figure | Limit | Judged at | Worst | Where | Status |", "|---|---|---|---|---|---|---|"]
    out += summary
    out += ["", "Misses at the crossings: " + ("; ".join(misses) if misses else "none") + ".", ""]
    out += ["## Figures", ""] + sections
    return "\n".join(out), misses, missing


def main():
    parser = argparse.ArgumentParser(description="Tabulate the crossing runs and judge the rows that hold there.")
    commands = parser.add_subparsers(dest="command", required=True)
    corners = commands.add_parser("corners", help="print the crossings where a bench runs, with commas between")
    corners.add_argument("config", type=Path)
    corners.add_argument("bench")
    tabulate = commands.add_parser("table", help="print the table of one or more signoff sim runs")
    tabulate.add_argument("config", type=Path)
    tabulate.add_argument("--run", nargs="+", action="append", required=True, metavar=("FOLDER", "BENCH"),
                          help="a signoff sim --out folder and the benches that it ran")
    args = parser.parse_args()

    try:
        if args.command == "corners":
            print(",".join(places(crossings_of(args.config), args.bench)))
            return
        runs = []
        for run in args.run:
            if len(run) < 2:
                raise TableError(f"--run {run[0]} names no bench")
            unknown = [bench for bench in run[1:] if bench not in FIGURES]
            if unknown:
                raise TableError("no figures listed for " + ", ".join(unknown))
            runs.append((Path(run[0]), run[1:]))
        text, misses, missing = table(args.config, runs)
    except TableError as error:
        sys.exit(f"crossings_table: {error}")

    # Report what is missing or missed, bench by bench
    print(text, end="")
    for bench in dict.fromkeys(bench for bench, _ in missing):
        corners = list(dict.fromkeys(corner for name, corner in missing if name == bench))
        print(f"crossings_table: {bench} lacks figures at {crossings_text(len(corners))}: " + ", ".join(corners),
              file=sys.stderr)
    if misses:
        print(f"crossings_table: {len(misses)} misses at the crossings", file=sys.stderr)
    if missing or misses:
        sys.exit(1)


if __name__ == "__main__":
    main()
