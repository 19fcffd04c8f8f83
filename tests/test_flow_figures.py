# Tests of the flow figures

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))

from figures import IDLE_KEYS, FigureError, drc_count, read_corner, summarise  # noqa: E402

CORNER = """setup_slack_ns 0.9
hold_slack_ns 0.3
antenna_violations 0
cells 500
area_um2 11000.5
power_uw 900
"""


def corner(**changes):
    figures = read_corner(CORNER)
    figures.update(changes)
    return figures


def test_corner_reads_every_figure():
    figures = read_corner(CORNER)
    assert figures["setup_slack_ns"] == 0.9
    assert figures["area_um2"] == 11000.5


def test_corner_missing_or_garbled_fails():
    with pytest.raises(FigureError):
        read_corner(CORNER.replace("hold_slack_ns 0.3\n", ""))
    with pytest.raises(FigureError):
        read_corner(CORNER.replace("0.9", "nan?"))
    with pytest.raises(FigureError):
        read_corner(CORNER + "worst slack 0.1\n")


def test_worst_slack_taken_in_both_orders():
    slow, fast = corner(setup_slack_ns=0.9, hold_slack_ns=0.5), corner(setup_slack_ns=2.0, hold_slack_ns=0.2)
    for first, second in ((slow, fast), (fast, slow)):
        figures = summarise(first, second, corner(power_uw=700), 0)
        assert figures["setup_slack_ns"] == 0.9
        assert figures["hold_slack_ns"] == 0.2
        assert figures["power_uw"] == 700


def test_violations_add_drc_and_antennas():
    figures = summarise(corner(antenna_violations=2), corner(antenna_violations=2), corner(), 3)
    assert figures["violations"] == 5


def test_drc_count_matches_log():
    report = "violation type: Short\n\tsrcs: a b\nviolation type: Metal Spacing\n"
    log = "[INFO DRT-0199]   Number of violations = 9.\n[INFO DRT-0199]   Number of violations = 2.\n"
    assert drc_count(report, log) == 2
    assert drc_count("", "Number of violations = 0.\n") == 0


def test_drc_count_disagreeing_or_missing_fails():
    with pytest.raises(FigureError):
        drc_count("", "Number of violations = 1.\n")
    with pytest.raises(FigureError):
        drc_count("", "routing finished\n")


def test_idle_power_read_alone():
    assert read_corner("power_idle_uw 155\n", IDLE_KEYS) == {"power_idle_uw": 155.0}


def test_idle_power_missing_or_garbled_fails():
    with pytest.raises(FigureError):
        read_corner("", IDLE_KEYS)
    with pytest.raises(FigureError):
        read_corner("power_idle_uw many\n", IDLE_KEYS)
    with pytest.raises(FigureError):
        read_corner("power_uw 155\n", IDLE_KEYS)
