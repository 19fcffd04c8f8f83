# Model and agreement benches, and the SystemVerilog model alone

import subprocess
from pathlib import Path

import numpy as np
import pytest

import agreement
import model
from model_common import GRID_POINTS, MODEL_BINARY, BenchError, generator_points

CASES = Path(__file__).parent / "cases"
SS_COLD = {"temp": -40.0}

I_PTAT = 0.5e-6
I_REF = 0.6e-6


def conversion_lines(points, conversions):
    lines = ["# something else"]
    for point in range(points):
        for number in range(2 * conversions):
            lines.append(f"conversion {point} {number} {int(number % 2 == 0)} 5000 4000 123456.0")
    return "\n".join(lines)


def test_parse_conversions_counts_and_modes():
    print("parsing 2 points of 3 conversion pairs")
    rows = model.parse_conversions(conversion_lines(2, 3), 2, 3)
    assert len(rows) == 12
    assert rows[0] == (0, 0, "fine", 5000, 4000, 123456.0)
    assert rows[1][2] == "fast"


def test_parse_conversions_rejects_missing_and_garbled():
    print("dropping a conversion and garbling another")
    text = conversion_lines(2, 3)
    with pytest.raises(BenchError, match="expected 12"):
        model.parse_conversions("\n".join(text.splitlines()[:-1]), 2, 3)
    with pytest.raises(BenchError, match="garbled"):
        model.parse_conversions(text.replace("5000 4000", "5000 x"), 2, 3)


def alternating_edges(start, t_high, t_low, count):
    edges, levels, time = [], [], start
    for _ in range(count):
        edges += [time, time + t_high]
        levels += [1, 0]
        time += t_high + t_low
    return edges, levels


def test_agreement_windows_pick_each_mode():
    print("reading fast X = 0.8 before SEL and fine X = 0.9 after it")
    fast_edges, fast_levels = alternating_edges(100e-6, 10e-6, 8e-6, 6)
    sel_rise = fast_edges[-1] + 2e-6
    fine_edges, fine_levels = alternating_edges(sel_rise + 1e-6, 40e-6, 36e-6, 6)
    edges = np.array(fast_edges + fine_edges)
    levels = np.array(fast_levels + fine_levels)
    x_fast, x_fine = agreement.mode_ratios(edges, levels, sel_rise)
    assert x_fast == pytest.approx(0.8)
    assert x_fine == pytest.approx(0.9)
    with pytest.raises(Exception):
        agreement.mode_ratios(edges[:-6], levels[:-6], sel_rise)
    with pytest.raises(BenchError, match="change of mode"):
        agreement.mode_ratios(edges, levels, fast_edges[4])


def run_alone(tmp_path, delays, offsets, sel_rise_ns):
    if not MODEL_BINARY.exists():
        pytest.fail(f"{MODEL_BINARY} is missing, build it with make model")
    currents = tmp_path / "currents.txt"
    currents.write_text(f"{GRID_POINTS}\n" + f"{I_PTAT} {I_REF}\n" * GRID_POINTS)
    stop = 400e3
    args = [f"+currents={currents}", "+conversions=0", "+idle_ns=0", f"+limit_ns={stop + 1e4}", "+seed=1",
            "+edges_from_ns=0", f"+edges_until_ns={stop}", f"+sel_rise_ns={sel_rise_ns}",
            "+c_fast=6.5e-12", "+c_fine=26e-12", f"+osc_rise_offset={offsets[0]}", f"+osc_fall_offset={offsets[1]}"]
    for mode in ("fast", "fine"):
        args += [f"+v_upper_{mode}=1.1", f"+v_lower_{mode}=0.5", f"+delay_upper_{mode}={delays[0]}",
                 f"+delay_lower_{mode}={delays[1]}", f"+gain_up_{mode}=1", f"+gain_down_{mode}=1",
                 f"+jitter_upper_{mode}=0", f"+jitter_lower_{mode}=0"]
    result = subprocess.run([str(MODEL_BINARY), *args], capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return agreement.model_edges(result.stdout)


def test_model_alone_gives_the_current_ratio(tmp_path):
    print("running the model with no delay or offset, then with delays and equal offsets")
    for delays, offsets in (((0, 0), (0, 0)), ((40, 7), (3, 3))):
        edges, levels = run_alone(tmp_path, delays, offsets, 300e3)
        first = int(np.flatnonzero((edges > 20e-6) & (levels == 1))[0])
        assert agreement.window_ratio(edges, levels, first, first + 8) == pytest.approx(I_PTAT / I_REF, rel=2e-6)


def test_model_alone_after_3c_joins(tmp_path):
    print("joining 3C at 100 us and reading fine X two periods later")
    edges, levels = run_alone(tmp_path, (20, 10), (0.4, 0.2), 100e3)
    after = np.flatnonzero(edges > 100e-6)
    ratio = agreement.window_ratio(edges, levels, int(after[1]) + 2, int(after[1]) + 6)
    expected_high = 26e-12 * 0.6 / I_PTAT
    assert edges[after[3]] - edges[after[2]] == pytest.approx(
        expected_high if levels[after[2]] == 1 else 26e-12 * 0.6 / I_REF, rel=0.01)
    assert ratio == pytest.approx(I_PTAT / I_REF, rel=1e-5)


def test_generator_points_read_in_order():
    print("reading the five points of the extracted core at ss_cold")
    temps, i_ptat, i_ref = generator_points((CASES / "generator_points_ss_cold.txt").read_text(), SS_COLD)
    assert list(temps) == [-41.0, -40.5, -40.0, -39.5, -39.0]
    assert i_ptat[2] == pytest.approx(3.5135266601e-07, rel=1e-12)
    assert i_ref[0] == pytest.approx(4.6027239183e-07, rel=1e-12)


def test_generator_points_reject_an_unsettled_point():
    # The value is the one the old sweep's short fallback transient left at -40 C
    print("putting back the unsettled 0.35104 uA at -40 C")
    text = (CASES / "generator_points_ss_cold.txt").read_text()
    with pytest.raises(BenchError, match="I_PTAT at -40 C .* not settled"):
        generator_points(text.replace("3.5135266601e-07", "3.5104092365e-07"), SS_COLD)


def test_generator_points_reject_missing_garbled_and_off_core():
    text = (CASES / "generator_points_ss_cold.txt").read_text()
    print("dropping a point, garbling one, moving one and turning the core off")
    with pytest.raises(BenchError, match="printed 4 whole points, expected 5"):
        generator_points(text.replace("ref = 4.6024985209e-07", ""), SS_COLD)
    with pytest.raises(BenchError, match="garbled"):
        generator_points(text.replace("ptat = 3.4996978906e-07", "ptat = 3.49x"), SS_COLD)
    with pytest.raises(BenchError, match="not the ones asked for"):
        generator_points(text, {"temp": -39.0})
    with pytest.raises(BenchError, match="not positive"):
        generator_points(text.replace("ptat = 3.4996978906e-07", "ptat = -1e-12"), SS_COLD)
