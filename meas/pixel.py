import math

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


def active_lines(t, lines, level, start):
    """How many lines fall below level at or after start."""
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2 or np.any(np.diff(t) <= 0):
        raise MeasureError("time must be an advancing array of two samples or more")
    if not t[0] <= start < t[-1]:
        raise MeasureError(f"start {start} lies outside the run")
    if not lines:
        raise MeasureError("no lines")
    after = t >= start
    count = 0
    for line in lines:
        line = np.asarray(line, dtype=float)
        if line.shape != t.shape or not np.all(np.isfinite(line)):
            raise MeasureError("each line must be a finite array as long as time")
        count += bool(np.any(line[after] < level))
    return count


def reset_times(t, pd, vth):
    """Falls of pd below vth / 4 that follow a rise above 3 vth / 4, or the start above it.

    A neighbour's reset can kick a slowly rising pd back across a single level,
    so the two levels keep such a wiggle from counting as a reset.
    """
    t = np.asarray(t, dtype=float)
    pd = np.asarray(pd, dtype=float)
    if t.shape != pd.shape or t.ndim != 1 or t.size < 2:
        raise MeasureError("time and pd must be equal arrays of two samples or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(pd))):
        raise MeasureError("time or pd is not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not advance")
    if not vth > 0:
        raise MeasureError(f"threshold {vth} is not positive")

    upper, lower = 0.75 * vth, 0.25 * vth
    edges = [(time, True) for time in crossings(t, pd, upper, "rise")]
    edges += [(time, False) for time in crossings(t, pd, lower, "fall")]
    edges.sort()

    armed = pd[0] > upper
    result = []
    for time, rising in edges:
        if rising:
            armed = True
        elif armed:
            result.append(float(time))
            armed = False
    return np.array(result)


def _event_times(name, values, end_time):
    times = np.asarray(values, dtype=float)
    if times.ndim != 1:
        raise MeasureError(f"{name} must be a list of times")
    if not np.all(np.isfinite(times)):
        raise MeasureError(f"{name} holds a value that is not finite")
    if np.any(np.diff(times) <= 0):
        raise MeasureError(f"{name} are not in rising order")
    if times.size and times[-1] > end_time:
        raise MeasureError(f"{name} run past the end time")
    return times


def _within(times, centres, window):
    """How many of times lie within window of each centre."""
    return np.searchsorted(times, centres + window, "right") - np.searchsorted(times, centres - window, "left")


def pairing_errors(reset_starts, request_falls, request_rises, end_time,
                   min_width=250e-9, max_width=1e-6, window=0.5e-6):
    """Resets and requests that do not pair one to one, plus requests of the wrong width.

    A request starts at a fall of the request line and ends at the next rise.
    Each reset must have exactly one request starting within window of it, and
    each request exactly one reset. A reset or a request that starts within
    max_width of end_time may still be waiting for its partner and is not counted
    as unpaired, and a request still low at end_time is judged only once it is
    longer than max_width.
    """
    if not math.isfinite(end_time):
        raise MeasureError("end time is not finite")
    if not 0 <= min_width < max_width or not window > 0:
        raise MeasureError("widths or window out of order")
    resets = _event_times("reset starts", reset_starts, end_time)
    falls = _event_times("request falls", request_falls, end_time)
    rises = _event_times("request rises", request_rises, end_time)

    # falls and rises must alternate, starting with a fall
    if not falls.size <= rises.size + 1 or not rises.size <= falls.size:
        raise MeasureError(f"{falls.size} request falls against {rises.size} rises")
    if np.any(rises <= falls[:rises.size]) or np.any(falls[1:] <= rises[:falls.size - 1]):
        raise MeasureError("request falls and rises do not alternate")

    errors = 0

    # widths
    widths = rises - falls[:rises.size]
    errors += int(np.count_nonzero((widths < min_width) | (widths > max_width)))
    if falls.size > rises.size and end_time - falls[-1] > max_width:
        errors += 1

    # pairing
    late = end_time - max_width
    requests_per_reset = _within(falls, resets, window)
    errors += int(np.count_nonzero((requests_per_reset == 0) & (resets < late)))
    errors += int(np.count_nonzero(requests_per_reset > 1))
    resets_per_request = _within(resets, falls, window)
    errors += int(np.count_nonzero((resets_per_request == 0) & (falls < late)))
    errors += int(np.count_nonzero(resets_per_request > 1))
    return errors


def run_pairing_errors(columns, gate, lines):
    """pairing_errors of one pixel's reset gate against each of its request lines in one run."""
    time = columns["time"]
    half = 0.5 * columns["v(vdd)"][-1]
    resets = crossings(time, columns[gate], half, "rise")
    errors = 0
    for line in lines:
        falls = crossings(time, columns[line], half, "fall")
        rises = crossings(time, columns[line], half, "rise")
        errors += pairing_errors(resets, falls, rises, time[-1])
    return errors
