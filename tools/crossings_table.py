#!/usr/bin/env python3
# Nevtik crossings table

import re
import sys
from pathlib import Path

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
}

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b")


def read_figures(run: Path):
    # Take every "name = number" line that the deck or its post-processing printed
    figures = {}
    for log in ("run.log", "post.log"):
        path = run / log
        if path.is_file():
            for line in path.read_text(errors="replace").splitlines():
                match = FIGURE_LINE.match(line)
                if match:
                    figures[match.group(1)] = float(match.group(2))
    return figures


def run_folder(spec: Path, bench: str, corner: str):
    # Find the corner's run, which a row's at entry names with a suffix
    folder = spec / bench
    runs = [path for path in folder.glob(f"{corner}*") if path.name == corner or path.name.startswith(corner + "_")]
    if len(runs) > 1:
        raise SystemExit(f"crossings_table: {bench} has {len(runs)} runs at {corner}: "
                         + ", ".join(path.name for path in runs))
    return runs[0] if runs else None


def corner_order(config: Path):
    # List the corners in the order the configuration gives them
    names = re.findall(r'^name\s*=\s*"([^"]+)"', config.read_text(), flags=re.MULTILINE)
    return [name for name in names if name.startswith(("ss_", "ff_"))]


def main():
    if len(sys.argv) < 3:
        sys.exit("usage: crossings_table.py RUN_FOLDER CONFIG [BENCH ...]")
    folder, config = Path(sys.argv[1]), Path(sys.argv[2])
    # The benches to read, in the table's own order, all of them unless the run named fewer
    named = sys.argv[3:] or list(FIGURES)
    unknown = [bench for bench in named if bench not in FIGURES]
    if unknown:
        sys.exit("crossings_table: no figures listed for " + ", ".join(unknown))
    benches = [bench for bench in FIGURES if bench in named]
    spec = folder / "spec"
    if not spec.is_dir():
        sys.exit(f"crossings_table: {spec} is missing, so signoff sim did not run")
    corners = corner_order(config)
    if not corners:
        sys.exit(f"crossings_table: {config} lists no crossing corner")

    missing = []
    lines = []
    for bench in benches:
        names = FIGURES[bench]
        print(f"crossings_table: reading {bench}", file=sys.stderr, flush=True)
        lines += [f"### {bench}", "", "| Crossing | " + " | ".join(names) + " |",
                  "|---|" + "---|" * len(names)]
        for corner in corners:
            run = run_folder(spec, bench, corner)
            figures = read_figures(run) if run else {}
            cells = []
            for name in names:
                if name in figures:
                    cells.append(f"{figures[name]:.4g}")
                else:
                    cells.append("no figure")
                    missing.append(f"{bench}.{name} at {corner}")
            lines.append(f"| {corner} | " + " | ".join(cells) + " |")
        lines.append("")

    print("\n".join(lines))
    if missing:
        print("crossings_table: no figure for " + ", ".join(missing), file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
