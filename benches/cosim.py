# Counter checks in the whole-circuit run

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from nevtik.measure import window_ratio
from nevtik.readout import ReadoutError, _finite_number, _whole_number

# Periods of one conversion in each state of sel_fine
PERIODS = {0: 4, 1: 16}

# The wrapper sees the first count 3 to 4 clock cycles after the edge that begins
# a conversion (synchroniser, count register and its own sampling), so allow 5.
BEGIN_CYCLES = 5


@dataclass(frozen=True)
class Conversion:
    index: int
    speed: int
    request: float
    counting: float
    done: float
    sel_fine: int
    count_high: int
    count_low: int

    @property
    def periods(self) -> int:
        return PERIODS[self.sel_fine]


@dataclass(frozen=True)
class CounterLog:
    clock_period: float
    first_rise: float
    reset: float
    edge_times: np.ndarray
    edge_levels: np.ndarray
    conversions: tuple[Conversion, ...]


# Wrapper log

def _fields(path, number, fields, kinds):
    if len(fields) != len(kinds) + 1:
        raise ReadoutError(f"{path}:{number}: {fields[0]} needs {len(kinds)} values, got {len(fields) - 1}")
    values = []
    for text, kind in zip(fields[1:], kinds):
        try:
            value = int(text) if kind is int else float(text)
        except ValueError:
            raise ReadoutError(f"{path}:{number}: {text!r} is not a valid {kind.__name__}") from None
        if kind is float:
            value = _finite_number(value, f"{path}:{number} value")
        values.append(value)
    return values


def read_counter_log(path) -> CounterLog:
    """Read the d_cosim wrapper's log, with times in ns, into seconds."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ReadoutError(f"cannot read {path}: {error.strerror or error}") from None

    clock = reset = None
    edges = []
    records = {}
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        key = fields[0]
        if key == "clock_ns":
            if clock is not None:
                raise ReadoutError(f"{path}:{number}: second clock line")
            clock = _fields(path, number, fields, (float, float))
        elif key == "reset":
            reset = _fields(path, number, fields, (float,))[0]
        elif key == "osc":
            time, level = _fields(path, number, fields, (float, int))
            if level not in (0, 1):
                raise ReadoutError(f"{path}:{number}: osc level {level} is not 0 or 1")
            edges.append((time, level))
        elif key in ("request", "counting", "done"):
            kinds = {"request": (int, float, int), "counting": (int, float), "done": (int, float, int, int, int)}[key]
            values = _fields(path, number, fields, kinds)
            entry = records.setdefault(values[0], {})
            if key in entry:
                raise ReadoutError(f"{path}:{number}: second {key} line for conversion {values[0]}")
            entry[key] = values[1:]
        else:
            raise ReadoutError(f"{path}:{number}: unknown record {key!r}")

    # Check that the log is whole
    if clock is None:
        raise ReadoutError(f"{path}: no clock line")
    if reset is None:
        raise ReadoutError(f"{path}: no reset line")
    period, first_rise = clock
    if period <= 0.0:
        raise ReadoutError(f"{path}: clock period must be positive, got {period}")
    if sorted(records) != list(range(len(records))):
        raise ReadoutError(f"{path}: conversions are not numbered from 0 in order: {sorted(records)}")

    # Assemble the conversions
    conversions = []
    for index in range(len(records)):
        entry = records[index]
        missing = [key for key in ("request", "counting", "done") if key not in entry]
        if missing:
            raise ReadoutError(f"{path}: conversion {index} has no {' or '.join(missing)} line")
        (request, speed), (counting,), (done, sel_fine, high, low) = entry["request"], entry["counting"], entry["done"]
        if speed not in (0, 1) or sel_fine != speed:
            raise ReadoutError(f"{path}: conversion {index} asked for speed {speed} but ended with sel_fine {sel_fine}")
        if not request < counting < done:
            raise ReadoutError(f"{path}: conversion {index} is out of order (request, counting, done)")
        conversions.append(Conversion(index, speed, request * 1e-9, counting * 1e-9, done * 1e-9, sel_fine,
                                      _whole_number(high, "count_high", 0), _whole_number(low, "count_low", 0)))

    # Drop the input's initial value at time zero, which is no edge
    if edges and edges[0][0] == 0.0:
        edges = edges[1:]
    times = np.array([time for time, _ in edges]) * 1e-9
    levels = np.array([level for _, level in edges], dtype=int)
    if times.size and np.any(np.diff(times) < 0.0):
        raise ReadoutError(f"{path}: osc edges are not in time order")
    if np.any(levels[1:] == levels[:-1]):
        raise ReadoutError(f"{path}: osc edges do not alternate")
    return CounterLog(period * 1e-9, first_rise * 1e-9, reset * 1e-9, times, levels, tuple(conversions))


# Analog edges

def conversion_window(edge_times, counting, periods, clock_period) -> tuple[int, int]:
    """Indices of the edge that began a conversion and of the edge 2M later."""
    edge_times = np.asarray(edge_times, dtype=float)
    counting = _finite_number(counting, "counting")
    periods = _whole_number(periods, "periods", 1)
    clock_period = _finite_number(clock_period, "clock_period")

    # Take the last crossing before the first count
    first = int(np.searchsorted(edge_times, counting, side="left")) - 1
    if first < 0:
        raise ReadoutError(f"no OSC crossing precedes the first count at {counting:.6g} s")
    lag = counting - edge_times[first]
    if lag > BEGIN_CYCLES * clock_period:
        raise ReadoutError(
            f"the first count at {counting:.6g} s follows the last OSC crossing by {lag * 1e9:.1f} ns, "
            f"more than {BEGIN_CYCLES} clock cycles"
        )
    last = first + 2 * periods
    if last >= edge_times.size:
        raise ReadoutError(f"the record ends {last - edge_times.size + 1} crossings before the conversion does")
    return first, last


def half_clock_counts(edge_times, edge_levels, first, last, clock_period, first_rise) -> tuple[int, int]:
    """Half-clock sample instants inside each level between two edges, as the counter counts them."""
    edge_times = np.asarray(edge_times, dtype=float)
    edge_levels = np.asarray(edge_levels, dtype=int)
    half = _finite_number(clock_period, "clock_period") / 2.0
    offset = _finite_number(first_rise, "first_rise")
    if half <= 0.0:
        raise ReadoutError(f"clock period must be positive, got {clock_period}")
    if not 0 <= first < last < edge_times.size:
        raise ReadoutError(f"window from edge {first} to {last} does not fit {edge_times.size} edges")

    # Count instants offset + k * half inside each phase
    steps = np.floor((edge_times[first:last + 1] - offset) / half)
    inside = np.diff(steps).astype(int)
    levels = edge_levels[first:last]
    return int(np.sum(inside[levels == 1])), int(np.sum(inside[levels == 0]))


def count_slip(counter_counts, analog_counts, edges) -> float:
    """Largest count difference, in counts for each OSC edge."""
    edges = _whole_number(edges, "edges", 1)
    counter_counts = list(counter_counts)
    analog_counts = list(analog_counts)
    if not counter_counts or len(counter_counts) != len(analog_counts):
        raise ReadoutError(f"{len(counter_counts)} counter counts against {len(analog_counts)} computed counts")
    slips = [abs(_whole_number(counter, "counter count", 0) - _whole_number(analog, "computed count", 0))
             for counter, analog in zip(counter_counts, analog_counts)]
    return max(slips) / edges


def edge_lag(logic_times, logic_levels, edge_times, edge_levels) -> np.ndarray:
    """Time from each analog crossing to the same edge at the logic's input."""
    logic_times = np.asarray(logic_times, dtype=float)
    logic_levels = np.asarray(logic_levels, dtype=int)
    edge_times = np.asarray(edge_times, dtype=float)
    edge_levels = np.asarray(edge_levels, dtype=int)
    if logic_times.size == 0 or edge_times.size == 0:
        raise ReadoutError("no edges to compare")

    # Pair each logic edge with the last analog crossing at or before it
    index = np.searchsorted(edge_times, logic_times, side="right") - 1
    if np.any(index < 0):
        raise ReadoutError(f"the logic sees an edge at {logic_times[index < 0][0]:.6g} s before any analog crossing")
    if logic_times.size != edge_times.size or np.any(index != np.arange(edge_times.size)):
        raise ReadoutError(f"the logic sees {logic_times.size} edges but OSC crosses {edge_times.size} times")
    if np.any(edge_levels[index] != logic_levels):
        raise ReadoutError("an edge at the logic has the other polarity from its analog crossing")
    return logic_times - edge_times[index]


def first_shift_c(edge_times, edge_levels, first_window, settled_window, slope) -> float:
    """Distance in degrees between X over the first conversion's window and over a settled one."""
    slope = _finite_number(slope, "slope")
    if slope <= 0.0:
        raise ReadoutError(f"slope must be positive, got {slope}")
    x_first = window_ratio(edge_times, edge_levels, *first_window)
    x_settled = window_ratio(edge_times, edge_levels, *settled_window)
    return abs(x_first - x_settled) / slope
