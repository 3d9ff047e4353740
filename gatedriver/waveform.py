import math
import re
from pathlib import Path

import numpy as np

EDGES = ("rise", "fall", "either")
SIGN_BAND_V = 0.1  # latch differential below this is treated as noise

NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
NOT_FINITE = re.compile(r"[+-]?(?:nan|inf|infinity)", re.IGNORECASE)


class MeasureError(Exception):
    pass


# TRACE FILES

def _parse_number(token, path, line):
    if NUMBER.fullmatch(token):
        value = float(token)
        if math.isfinite(value):
            return value
    if NOT_FINITE.fullmatch(token) or NUMBER.fullmatch(token):
        raise MeasureError(f"{path}:{line}: value {token!r} is not finite")
    raise MeasureError(f"{path}:{line}: {token!r} is not a number")


def load(path):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read the trace ({error})") from error

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: the trace is empty")
    names = lines[0][1]
    if any(NUMBER.fullmatch(name) or NOT_FINITE.fullmatch(name) for name in names):
        raise MeasureError(f"{path}: no header line with the vector names")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: a column name is repeated in {' '.join(names)}")
    if "time" in names[1:]:
        raise MeasureError(f"{path}: a signal column is named time but is not the scale")

    rows = []
    for number, tokens in lines[1:]:
        if len(tokens) != len(names):
            raise MeasureError(f"{path}:{number}: {len(tokens)} values for {len(names)} columns")
        rows.append([_parse_number(token, path, number) for token in tokens])
    if len(rows) < 3:
        raise MeasureError(f"{path}: {len(rows)} rows, at least 3 are needed")
    table = np.array(rows)

    # ngspice writes a breakpoint twice with the same time, so the later row is kept
    steps = np.diff(table[:, 0])
    if np.any(steps < 0):
        line = lines[int(np.flatnonzero(steps < 0)[0]) + 2][0]
        raise MeasureError(f"{path}:{line}: time decreases")
    table = table[np.append(steps > 0, True)]
    if len(table) < 3:
        raise MeasureError(f"{path}: fewer than 3 distinct time points")

    trace = {name: table[:, column].copy() for column, name in enumerate(names)}
    trace["time"] = trace[names[0]]
    return trace


# EDGES

def _signals(t, *values):
    t = np.asarray(t, dtype=float)
    arrays = [np.asarray(value, dtype=float) for value in values]
    if t.ndim != 1 or any(array.shape != t.shape for array in arrays):
        raise MeasureError("time and signal lengths differ")
    if not all(np.all(np.isfinite(array)) for array in (t, *arrays)):
        raise MeasureError("time or signal holds NaN or inf")
    return (t, *arrays)


def _check_edge(edge):
    if edge not in EDGES:
        raise MeasureError(f"unknown edge {edge!r}, expected one of {', '.join(EDGES)}")


def crossings(t, v, level, edge):
    _check_edge(edge)
    t, v = _signals(t, v)
    offset = v - level

    # a sample exactly at the level joins the run on its far side, so it is counted once
    nonzero = np.flatnonzero(offset != 0)
    sign = np.sign(offset[nonzero])
    change = np.flatnonzero(sign[1:] != sign[:-1])
    before = nonzero[change]
    after = before + 1
    times = t[before] - offset[before] * (t[after] - t[before]) / (offset[after] - offset[before])

    rising = sign[change + 1] > 0
    if edge == "rise":
        return times[rising]
    if edge == "fall":
        return times[~rising]
    return times


def crossing(t, v, level, edge, after=None, before=None, index=0):
    times = crossings(t, v, level, edge)
    if after is not None:
        times = times[times >= after]
    if before is not None:
        times = times[times <= before]
    if index < 0 or index >= len(times):
        span = f"from {after if after is not None else 'start'} to {before if before is not None else 'end'}"
        raise MeasureError(f"no {edge} crossing {index} of {level:.4g} V {span} ({len(times)} found)")
    return float(times[index])


def delay(t, vin, vout, in_level, out_level, edge_in, edge_out, after=None):
    start = crossing(t, vin, in_level, edge_in, after=after)
    return crossing(t, vout, out_level, edge_out, after=start) - start


def transition(t, v, low, high, edge, after=None):
    if not low < high:
        raise MeasureError(f"transition levels {low} V and {high} V are not in order")
    if edge == "rise":
        start = crossing(t, v, low, "rise", after=after)
        return crossing(t, v, high, "rise", after=start) - start
    if edge == "fall":
        start = crossing(t, v, high, "fall", after=after)
        return crossing(t, v, low, "fall", after=start) - start
    raise MeasureError(f"transition edge must be rise or fall, not {edge!r}")


# PULSES

def low_pulse_width(t, v, level, after=None):
    start = crossing(t, v, level, "fall", after=after)
    return crossing(t, v, level, "rise", after=start) - start


def distortion(t, vin, vout, in_level, out_level, after=None):
    start = crossing(t, vin, in_level, "fall", after=after)
    return low_pulse_width(t, vout, out_level, after=start) - low_pulse_width(t, vin, in_level, after=start)


# SUMMARIES

def _window(t, start, stop):
    inside = np.ones(t.shape, dtype=bool)
    if start is not None:
        inside &= t >= start
    if stop is not None:
        inside &= t <= stop
    if not inside.any():
        raise MeasureError(f"no samples between {start} and {stop} s")
    return inside


def extreme(t, v, kind, start=None, stop=None):
    t, v = _signals(t, v)
    inside = _window(t, start, stop)
    if kind == "max":
        return float(v[inside].max())
    if kind == "min":
        return float(v[inside].min())
    raise MeasureError(f"extreme kind must be max or min, not {kind!r}")


def worst(values, kind):
    if not values:
        raise MeasureError("no values to pick the worst from")
    try:
        numbers = {key: float(value) for key, value in values.items()}
    except (TypeError, ValueError) as error:
        raise MeasureError(f"a value is not a number ({error})") from error
    missing = [key for key, value in numbers.items() if math.isnan(value)]
    if missing:
        raise MeasureError(f"NaN value for {', '.join(map(str, missing))}")

    if kind == "max":
        key = max(numbers, key=numbers.get)
    elif kind == "min":
        key = min(numbers, key=numbers.get)
    elif kind == "abs":
        key = max(numbers, key=lambda name: abs(numbers[name]))
    else:
        raise MeasureError(f"worst kind must be max, min or abs, not {kind!r}")
    return key, numbers[key]


def settle_time(t, v, threshold, start):
    t, v = _signals(t, v)
    if start > t[-1]:
        raise MeasureError(f"settling starts at {start} s, after the trace ends")
    if v[-1] <= threshold:
        raise MeasureError(f"signal ends at {v[-1]:.4g} V, not above {threshold:.4g} V")

    below = np.flatnonzero(v <= threshold)
    if below.size == 0:
        return 0.0
    last = below[-1]
    settled = t[last] + (threshold - v[last]) * (t[last + 1] - t[last]) / (v[last + 1] - v[last])
    return max(0.0, float(settled - start))


def sign_changes(t, a, b, start=None):
    t, a, b = _signals(t, a, b)
    difference = (a - b)[_window(t, start, None)]
    decided = np.sign(difference[np.abs(difference) >= SIGN_BAND_V])
    if decided.size == 0:
        raise MeasureError(f"the two signals never differ by {SIGN_BAND_V} V, the state is undecided")
    return int(np.count_nonzero(decided[1:] != decided[:-1]))


def runs_below(t, v, floor, start=None):
    t, v, floor = _signals(t, v, np.broadcast_to(floor, np.shape(t)))
    below = (v < floor)[_window(t, start, None)].astype(int)
    return int(np.count_nonzero(np.diff(below) == 1) + below[0])
