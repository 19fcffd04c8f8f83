# Crossings table and its judgement of the rows

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TOOL = ROOT / "tools/crossings_table.py"

COLD = "ss_1v62_m40_rclow"
HOT = "ff_1v98_125_rchigh"
CONFIG = f"""
include = "limits.toml"

[[corner]]
name = "{COLD}"
process = "ss"
vdd = 1.62
temp = -40
res = "low"
cap = "low"

[[corner]]
name = "{HOT}"
process = "ff"
vdd = 1.98
temp = 125
res = "high"
cap = "high"
"""

# Sign-off corners and rows of the same shapes as the project's own
LIMITS = """
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40

[[spec]]
name = "startup_time"
figure = "startup.t_start_us"
max = 50
unit = "us"

[[spec]]
name = "accuracy"
figure = "accuracy.error_c"
max = 3.0
unit = "°C"
corners = ["tt", "ss_cold"]
samples = 8

[[spec]]
name = "supply_step"
figure = "supply.shift_c"
max = 0.5
unit = "°C"
at = {temp = 27}

[[spec]]
name = "supply_step_ends"
figure = "supply.shift_c"
max = 0.5
unit = "°C"
at = {temp = [-40, 125]}

[[spec]]
name = "function_typical"
figure = "main.read_error_c"
max = 1.0
unit = "°C"
corners = ["tt"]

[[spec]]
name = "function_corners"
figure = "main.read_error_c"
max = 10.0
unit = "°C"
"""


def load_tool():
    spec = importlib.util.spec_from_file_location("crossings_table", TOOL)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_run(folder: Path, bench, run, figures):
    path = folder / "spec" / bench / run
    path.mkdir(parents=True)
    (path / "post.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))


def main_figures(error):
    return {"read_fast_c": -40.0 - error, "read_fine_c": -40.0 - error, "read_error_c": error}


@pytest.fixture
def config(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    path = tmp_path / "crossings.toml"
    path.write_text(CONFIG.replace('"limits.toml"', f'"{limits}"'))
    return path


def test_accuracy_runs_at_the_cold_low_supply_crossings_only(config):
    tool = load_tool()
    crossings = tool.crossings_of(config)
    print("placing the accuracy and startup benches on two crossings")
    assert tool.places(crossings, "accuracy") == [COLD]
    assert tool.places(crossings, "startup") == [COLD, HOT]


def test_typical_row_is_not_judged_at_the_crossings(tmp_path, config):
    tool = load_tool()
    runs = tmp_path / "runs"
    write_run(runs, "main", COLD, main_figures(2.5))
    write_run(runs, "main", HOT, main_figures(0.2))
    print("reading 2.5 C off at the cold crossing, beyond function_typical and within function_corners")
    text, misses, missing = tool.table(config, [(runs, ["main"])])
    assert misses == [] and missing == []
    rows = {line.split(" | ")[0].strip("| "): line for line in text.splitlines() if line.startswith("| ")}
    assert "tt alone" in rows["function_typical"] and "not judged" in rows["function_typical"]
    assert "misses it at 1" in rows["function_typical"]
    assert "at most 10 °C" in rows["function_corners"] and rows["function_corners"].endswith("| met |")


def test_accuracy_takes_the_worst_sample(tmp_path, config):
    tool = load_tool()
    runs = tmp_path / "runs"
    for seed, error in ((1, 1.2), (2, 3.4), (3, 0.8)):
        write_run(runs, "accuracy", f"{COLD}_sample_{seed}",
                  {"error_fast_c": error, "error_fine_c": error - 0.1, "error_c": error})
    print("judging three samples, one of them 3.4 C off")
    text, misses, missing = tool.table(config, [(runs, ["accuracy"])])
    assert missing == []
    assert misses == [f"accuracy: 3.4 at {COLD} (at most 3 °C)"]
    assert f"| {COLD} | 3 | 3.4 | 3.3 | 3.4 |" in text
    assert "1 crossing, worst of 3 samples" in text


def test_missing_figure_and_miss_set_the_exit_status(tmp_path, config):
    runs = tmp_path / "runs"
    write_run(runs, "startup", COLD, {"t_start_us": 20.0})
    (runs / "spec" / "startup" / HOT).mkdir()
    print("running the tool with no start-up figure at the hot crossing")
    result = subprocess.run([sys.executable, str(TOOL), "table", str(config), "--run", str(runs), "startup"],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 1
    assert f"startup lacks figures at 1 crossing: {HOT}" in result.stderr
    assert "| startup_time | startup.t_start_us | at most 50 us | 2 crossings | 20 |" in result.stdout

    print("listing the accuracy bench's crossings")
    result = subprocess.run([sys.executable, str(TOOL), "corners", str(config), "accuracy"],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0 and result.stdout.strip() == COLD


def test_run_with_a_spice_error_gives_no_figure(tmp_path, config):
    # The lines are those of a dcsweep run at fs_1v62_m40_rchigh, whose sweep printed after the error
    tool = load_tool()
    runs = tmp_path / "runs"
    write_run(runs, "dcsweep", COLD, {"i_min_ua": 0.3})
    write_run(runs, "dcsweep", HOT, {})
    (runs / "spec" / "dcsweep" / HOT / "run.log").write_text(
        "Error: Transient op failed, timestep too small\n"
        "Error: The operating point could not be simulated successfully.\n"
        "i_min_ua = 0.277345\n")
    print("reading a run whose ngspice log holds an error")
    assert tool.read_figures(runs / "spec" / "dcsweep" / HOT) == {}
    text, misses, missing = tool.table(config, [(runs, ["dcsweep"])])
    assert missing and HOT in missing[0]


def test_rows_with_at_read_their_own_runs(tmp_path, config):
    tool = load_tool()
    runs = tmp_path / "runs"
    for corner in (COLD, HOT):
        for temp, shift in ((27, 0.2), (-40, 0.3), (125, 0.1)):
            if corner == HOT and temp == -40:
                shift = 0.7
            write_run(runs, "supply", f"{corner}_temp_{temp}", {"shift_fast_c": -shift, "shift_fine_c": -0.05,
                                                                "shift_c": shift})
    print("stepping the supply at 27, -40 and 125 C, 0.7 C at the hot crossing's -40 C")
    text, misses, missing = tool.table(config, [(runs, ["supply"])])
    assert missing == []
    assert misses == [f"supply_step_ends: 0.7 at {HOT} at temp -40 (at most 0.5 °C)"]
    assert f"| supply_step | supply.shift_c | at most 0.5 °C | 2 crossings, temp 27 | 0.2 | {COLD} at temp 27 | met |" in text
    assert f"| {HOT} at temp 125 | -0.1 | -0.05 | 0.1 |" in text


def test_project_crossings_and_rows():
    tool = load_tool()
    config = ROOT / "benches/crossings.toml"
    crossings = tool.crossings_of(config)
    chain = tool.read_chain(config)
    rows = {row["name"]: row for data in chain for row in data.get("spec", [])}
    print(f"{len(crossings)} crossings, {len(rows)} rows in the project's configuration")
    assert len(crossings) == 32
    assert {corner["process"] for corner in crossings} == {"ss", "ff", "sf", "fs"}
    cold = tool.places(crossings, "accuracy")
    assert len(cold) == 8 and all("_1v62_m40_" in name for name in cold)
    assert tool.typical_only(rows["function_typical"], chain)
    assert not tool.typical_only(rows["accuracy"], chain)
    assert not tool.typical_only(rows["function_corners"], chain)
