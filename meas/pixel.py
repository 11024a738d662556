import numpy as np

from meas import MeasureError
from meas.waveform import crossings


def interval_rate(edge_times, use):
    """Spike rate in Hz from request edges, over every full interval or the first one.

    The time before the first edge starts from the external reset, not from a
    self-reset, so it is never counted. At least two full intervals must exist.
    """
    edges = np.sort(np.asarray(edge_times, dtype=float))
    if edges.size < 3:
        raise MeasureError(f"{edges.size} edges give fewer than two full intervals")
    if use == "all":
        span = (edges[-1] - edges[0]) / (edges.size - 1)
    elif use == "first":
        span = edges[1] - edges[0]
    else:
        raise MeasureError(f"use must be 'all' or 'first', not {use!r}")
    if span <= 0:
        raise MeasureError("edges do not advance in time")
    return 1.0 / span


def delays(t, pd, req, vth, half):
    """Time from each rising crossing of pd through vth to the next fall of the request line."""
    starts = crossings(t, pd, vth, "rise")
    falls = crossings(t, req, half, "fall")
    result = []
    for start in starts:
        later = falls[falls > start]
        if later.size:
            result.append(float(later[0] - start))
    if not result:
        raise MeasureError("no threshold crossing followed by a request edge")
    return result


def low_widths(t, v, level):
    """Width of every complete low pulse: a fall through level and the rise after it."""
    falls = crossings(t, v, level, "fall")
    rises = crossings(t, v, level, "rise")
    result = []
    for fall in falls:
        later = rises[rises > fall]
        if later.size:
            result.append(float(later[0] - fall))
    if not result:
        raise MeasureError("no complete low pulse")
    return result


def reset_levels(t, pd, gate, level, settle):
    """pd voltage settle seconds after each fall of the reset gate through level."""
    t = np.asarray(t, dtype=float)
    ends = crossings(t, gate, level, "fall")
    ends = ends[ends + settle <= t[-1]]
    if not ends.size:
        raise MeasureError("no reset gate fall with time to settle")
    return [float(value) for value in np.interp(ends + settle, t, pd)]


def request_rate(columns, line, use):
    """Spike rate in Hz from the falls of a request line through half the supply."""
    half = 0.5 * columns["v(vdd)"][-1]
    falls = crossings(columns["time"], columns[line], half, "fall")
    return interval_rate(falls, use)
