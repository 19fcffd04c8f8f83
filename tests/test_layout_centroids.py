# Layout centroid assertions

import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LAYOUT = ROOT / "layout"
PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")

# One swapped unit in each matched group of the generator
SWAPS = {
    "pnp array": "generator.PNP_ORDER[2] = 'D Q1 Q2 Q2 D'",
    "source column": "order = generator.SOURCE_ORDER; order[5], order[6] = order[6], order[5]",
    "R1 and R2 row": "generator.R1_POSITIONS[0] += 1",
    "NB mirror": "order = generator.NB_ORDER; order[4], order[5] = order[5], order[4]",
    "clamp pairs": "order = generator.PAIR_ORDER; order[1], order[2] = order[2], order[1]",
    "clamp loads": "order = generator.LOAD_ORDER; order[1], order[2] = order[2], order[1]",
    "R2 sources": "order = generator.R2_SOURCE_ORDER; order[2], order[3] = order[3], order[2]",
    "clamp A folding sources": "order = generator.FOLD_ORDER; order[0] = 'F2 D  F1'",
    "clamp A folding sources in y": "order = generator.FOLD_ORDER; order[0], order[1] = 'F1 FB F2', 'F2 D  F1'",
    "clamp A cascodes": "order = generator.CLAMP_CASCODE_ORDER; order[1], order[2] = order[2], order[1]",
    "clamp A mirror": "order = generator.MIRROR_ORDER; row = order[0].split(); row[0], row[1] = row[1], row[0]; "
                      "order[0] = ' '.join(row)",
    "clamp A mirror cascodes": "order = generator.MIRROR_ORDER; "
                               "order[1] = order[1].replace('NO ND ND NO', 'ND NO ND NO')",
}

DRAW = """
import sys
sys.path.insert(0, {layout!r})
import klayout.db as db
import generator
import rows
{swap}
layout = db.Layout()
layout.dbu = 0.001
try:
    generator.draw(layout)
except rows.CentroidError as error:
    print(f"CentroidError: {{error}}")
    sys.exit(3)
"""


def run(code):
    try:
        return subprocess.run([PYTHON, "-c", code], capture_output=True, text=True, cwd=ROOT, timeout=300)
    except FileNotFoundError:
        pytest.fail(f"no Python at {PYTHON}; set PYTHON_EXE to a Python with the klayout module")


def test_python_has_klayout():
    result = run("import klayout.db")
    assert result.returncode == 0, f"{PYTHON} has no klayout module: {result.stderr.strip()}"


def test_both_cells_draw(tmp_path):
    print(f"drawing both cells into {tmp_path}")
    result = run(f"import runpy, sys; sys.argv = ['nevtik_core.py', '--out', {str(tmp_path)!r}]; "
                 f"runpy.run_path({str(LAYOUT / 'nevtik_core.py')!r}, run_name='__main__')")
    assert result.returncode == 0, result.stdout + result.stderr
    for name in ("nevtik_generator", "nevtik_startup"):
        assert (tmp_path / f"{name}.gds").stat().st_size > 0


@pytest.mark.parametrize("group", sorted(SWAPS))
def test_swapped_unit_stops_the_drawing(group):
    print(f"swapping one unit in the {group}")
    result = run(DRAW.format(layout=str(LAYOUT), swap=SWAPS[group]))
    assert result.returncode == 3, f"no centroid error for the {group}:\n{result.stdout}{result.stderr}"
    assert "CentroidError" in result.stdout
    print(result.stdout.strip())
