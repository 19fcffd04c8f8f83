#!/usr/bin/env python3
# Nevtik mismatch table

import contextlib
import io
import os
import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from make_line import load_post, sign_off_setup  # noqa: E402
from nevtik import ReadoutError, load_line  # noqa: E402


def corner_supplies():
    # Take each corner's VDDA from the sign-off configuration
    _, corners = sign_off_setup()
    return {corner["name"]: corner["vdd"] for corner in corners}


def sample_errors(post, sample: Path, vdd, line):
    # Read the sample's waveforms with the accuracy bench's own post-processing
    os.environ["SIGNOFF_DIR"] = str(sample)
    with contextlib.redirect_stdout(io.StringIO()):
        ratios = post.sweep_ratios("accuracy", post.ACCURACY_C, vdd / 2)

    # Correct each mode at 27 C with the typical slope
    errors = {}
    for mode, readings in ratios.items():
        for celsius, error in line.corrected_errors(readings, mode).items():
            errors[(mode, celsius)] = error
    return errors


def corner_record(post, folder: Path, corner: str, line, supplies):
    runs = folder / corner / "spec" / "accuracy"
    samples = sorted(runs.glob(f"{corner}_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not samples:
        raise ReadoutError(f"no sample of {corner} under {runs}")
    record = {}
    for sample in samples:
        seed = int(sample.name.rsplit("_", 1)[1])
        errors = sample_errors(post, sample, supplies[corner], line)
        record[seed] = (max(abs(error) for error in errors.values()), errors)
    return record


def main():
    if len(sys.argv) < 3:
        sys.exit("usage: mismatch_table.py RUN_FOLDER CORNER [CORNER ...]")
    folder = Path(sys.argv[1])
    line = load_line()
    post = load_post()
    supplies = corner_supplies()
    rows = []
    misses = []
    for corner in sys.argv[2:]:
        print(f"mismatch_table: reading {corner}", file=sys.stderr, flush=True)
        try:
            record = corner_record(post, folder, corner, line, supplies)
        except (ReadoutError, KeyError) as error:
            sys.exit(f"mismatch_table: {error}")
        worst = [value for value, _ in record.values()]
        seed = max(record, key=lambda number: record[number][0])
        ends = {}
        for key in (("fast", -40.0), ("fast", 125.0), ("fine", -40.0), ("fine", 125.0)):
            values = [errors[key] for _, errors in record.values()]
            ends[key] = (statistics.fmean(values), statistics.stdev(values) if len(values) > 1 else 0.0)
        rows.append(
            f"| {corner} | {len(record)} | {statistics.fmean(worst):.3f} | "
            f"{statistics.stdev(worst) if len(worst) > 1 else 0.0:.3f} | {seed} | {record[seed][0]:.3f} | "
            + " | ".join(f"{mean:+.3f} ({sigma:.3f})" for mean, sigma in ends.values()) + " |"
        )
        misses += [f"{corner} seed {number}: {value:.3f} C" for number, (value, _) in record.items() if value > 3.0]

    print("| Corner | Seeds | Mean of worst error (°C) | Sigma of worst error (°C) | Worst seed | Its error (°C) "
          "| Fast -40 °C, mean (sigma) | Fast 125 °C | Fine -40 °C | Fine 125 °C |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    print("\n".join(rows))
    print()
    print("Seeds beyond 3 °C: " + (", ".join(misses) if misses else "none"))


if __name__ == "__main__":
    main()
