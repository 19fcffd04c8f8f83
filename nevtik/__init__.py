# Nevtik readout package

from .readout import (
    COUNT_BITS,
    MODES,
    FixedLine,
    Period,
    ReadoutError,
    crossings,
    load_line,
    period_stats,
    ratio_from_counts,
    ratio_from_waveform,
    startup_time,
    worst,
)
from .measure import (
    best_fit_nonlinearity,
    check_polarity,
    first_rise,
    mean_over_periods,
    ratio_in_window,
    settling_time,
    window,
)
from .wavefile import read_wrdata

__all__ = [
    "COUNT_BITS",
    "MODES",
    "FixedLine",
    "Period",
    "ReadoutError",
    "best_fit_nonlinearity",
    "check_polarity",
    "crossings",
    "first_rise",
    "load_line",
    "mean_over_periods",
    "period_stats",
    "ratio_from_counts",
    "ratio_from_waveform",
    "ratio_in_window",
    "read_wrdata",
    "settling_time",
    "startup_time",
    "window",
    "worst",
]
