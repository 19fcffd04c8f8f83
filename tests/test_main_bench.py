# Main bench post-processing with the counter

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from nevtik import ReadoutError, load_line
from synthetic import HIGH, LOW, trace, write_wrdata

ROOT = Path(__file__).resolve().parent.parent
CLOCK = 10e-9
FIRST_RISE = 5e-9
LAG = 35e-9

# Phases of the first, settled and fine conversions, off the half-clock grid
FIRST = (7.00123457e-6, 6.75811933e-6)
SETTLED = (7.00123457e-6, 6.75122871e-6)
FINE = (24.50031719e-6, 23.65213367e-6)


def load_post():
    spec = importlib.util.spec_from_file_location("nevtik_post", ROOT / "benches/post.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def edges_of(phases, count, start):
    lengths = list(phases) * count
    return start + np.concatenate(([0.0], np.cumsum(lengths)))


def counts(edges, first, last):
    # Count every half-clock instant between two edges
    instants = FIRST_RISE + CLOCK / 2 * np.arange(int(edges[last] / (CLOCK / 2)) + 2)
    instants = instants[(instants > edges[first]) & (instants < edges[last])]
    index = np.searchsorted(edges, instants, side="right") - 1
    high = int(np.sum(index % 2 == 0))
    return high, instants.size - high


def make_run(folder: Path, slip=0):
    # Build OSC as runs of whole periods, rising first
    first = edges_of(FIRST, 6, 20.00031234e-6)
    settled = edges_of(SETTLED, 6, first[-1])
    fine = edges_of(FINE, 18, settled[-1])
    edges = np.concatenate((first, settled[1:], fine[1:]))
    end = edges[-1] + 10e-6
    time, osc = trace(edges, start_high=False, end=end)

    # Ramp VCAP up while OSC is high and down while it is low
    vcap = np.cumsum(np.where(osc > (HIGH + LOW) / 2, 1.0, -1.0)) * 1e-4
    sel = np.where(time > edges[14] + 1e-6, HIGH, LOW)
    write_wrdata(folder / "main_wave.txt", time, {"v(osc)": osc, "v(sel)": sel, "v(xdut.vcap)": vcap})

    # Write the wrapper's log for conversions at edges 1, 14 and 28
    windows = [(1, 9, 0), (14, 22, 0), (28, 60, 1)]
    lines = ["clock_ns 10.000 5.000", "osc 0.000 0", "reset 100.000"]
    lines += [f"osc {moment * 1e9 + 0.011:.3f} {(index + 1) % 2}" for index, moment in enumerate(edges)]
    for number, (begin, stop, speed) in enumerate(windows):
        high, low = counts(edges, begin, stop)
        if number == 1:
            high += slip
        lines.append(f"request {number} {(edges[begin] - 1e-6) * 1e9:.3f} {speed}")
        lines.append(f"counting {number} {(edges[begin] + LAG) * 1e9:.3f}")
        lines.append(f"done {number} {(edges[stop] + LAG) * 1e9:.3f} {speed} {high} {low}")
    (folder / "main_counter.txt").write_text("\n".join(lines) + "\n")
    return edges


def run_main(monkeypatch, capsys, folder, built=True):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    post = load_post()
    build = folder / "nevtik_cosim.vvp"
    if built:
        build.write_text("stand-in for the compiled counter\n")
    monkeypatch.setattr(post, "COSIM_BUILD", build)
    post.main_bench()
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return figures


def test_known_run_gives_known_figures(tmp_path, monkeypatch, capsys):
    make_run(tmp_path)
    figures = run_main(monkeypatch, capsys, tmp_path)
    print(figures)
    slope = load_line().slope
    expected_shift = abs(FIRST[1] / FIRST[0] - SETTLED[1] / SETTLED[0]) / slope
    assert figures["first_shift_c"] == pytest.approx(expected_shift, rel=1e-3)
    assert figures["count_slip"] == 0.0
    assert figures["x_fast"] == pytest.approx(SETTLED[1] / SETTLED[0], abs=1e-3)
    assert figures["x_fine"] == pytest.approx(FINE[1] / FINE[0], abs=5e-4)
    assert figures["count_high_fast"] == pytest.approx(4 * SETTLED[0] / 5e-9, abs=4)
    assert figures["edge_lag_max_ps"] == pytest.approx(11.0, abs=0.6)


@pytest.mark.parametrize("slip", [3, -5])
def test_count_slip_shows_a_wrong_count(tmp_path, monkeypatch, capsys, slip):
    make_run(tmp_path, slip=slip)
    figures = run_main(monkeypatch, capsys, tmp_path)
    assert figures["count_slip"] == pytest.approx(abs(slip) / 8)


def test_missing_counter_log_fails(tmp_path, monkeypatch, capsys):
    make_run(tmp_path)
    (tmp_path / "main_counter.txt").unlink()
    with pytest.raises(ReadoutError, match="cannot read"):
        run_main(monkeypatch, capsys, tmp_path)


def test_unfinished_run_fails(tmp_path, monkeypatch, capsys):
    make_run(tmp_path)
    log = tmp_path / "main_counter.txt"
    log.write_text("\n".join(line for line in log.read_text().splitlines() if not line.startswith("done 2")) + "\n")
    with pytest.raises(ReadoutError, match="no done"):
        run_main(monkeypatch, capsys, tmp_path)


def test_missing_counter_build_fails(tmp_path, monkeypatch, capsys):
    make_run(tmp_path)
    with pytest.raises(ReadoutError, match="make cosim"):
        run_main(monkeypatch, capsys, tmp_path, built=False)
