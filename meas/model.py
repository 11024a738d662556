import math
import re

import numpy as np

from meas import MeasureError
from meas.waveform import crossings

# Parameters of the spiking_pixel model, in the order of its card
PARAMETERS = ("cpd", "v_reset", "offset", "t_delay", "t_dead", "t_width")
POSITIVE = ("cpd", "t_delay", "t_dead", "t_width")


def _trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("time and signal must be equal arrays of two samples or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("time or signal is not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not advance")
    return t, v


def _first_after(times, start, what):
    later = times[times > start]
    if not later.size:
        raise MeasureError(f"no {what} after {start:.4g} s")
    return float(later[0])


def ramp_fit(t, v, start, top, low=0.1, high=0.6):
    """Slope of the ramp of v after start, and the fitted line's value at start.

    The line is fitted by least squares between low and high of the way from the
    ramp's lowest point to top, on the first rise through top after start.
    """
    t, v = _trace(t, v)
    if not 0 <= low < high <= 1:
        raise MeasureError(f"fit window {low} to {high} is not inside 0 to 1")
    end = _first_after(crossings(t, v, top, "rise"), start, f"rise through {top:.4g} V")
    span = (t >= start) & (t <= end)
    bottom = float(np.min(v[span]))
    lower = bottom + low * (top - bottom)
    upper = bottom + high * (top - bottom)
    first = _first_after(crossings(t, v, lower, "rise"), start, "rise into the fit window")
    last = _first_after(crossings(t, v, upper, "rise"), first, "rise out of the fit window")
    window = (t >= first) & (t <= last)
    if np.count_nonzero(window) < 5:
        raise MeasureError("fewer than five samples in the fit window")
    slope, intercept = np.polyfit(t[window], v[window], 1)
    if not slope > 0:
        raise MeasureError("the ramp does not rise")
    return float(slope), float(slope * start + intercept)


def trip_level(v_in, v_out, level):
    """Input of a DC sweep at which the output falls through level, once and only once."""
    v_in, v_out = _trace(v_in, v_out)
    falls = crossings(v_in, v_out, level, "fall")
    rises = crossings(v_in, v_out, level, "rise")
    if falls.size != 1 or rises.size:
        raise MeasureError(f"output crosses {level:.4g} V {falls.size} times falling and {rises.size} rising")
    return float(falls[0])


def ramp_trip(t, v_in, v_out, start, trip, top, level):
    """Trip level on the fitted input ramp, and the delay from the input's own crossing to the output.

    The input slows near the trip point as the comparator draws charge, so it
    crosses trip later than the fitted line does. The level of the line at that
    crossing is the trip point of a comparator with a linear input, and the delay
    runs from that crossing to the output's next fall through level.
    """
    slope, at_start = ramp_fit(t, v_in, start, top)
    t, v_in = _trace(t, v_in)
    crossing = _first_after(crossings(t, v_in, trip, "rise"), start, "input crossing of the trip point")
    fall = _first_after(crossings(*_trace(t, v_out), level, "fall"), start, "output fall")
    delay = fall - crossing
    if not delay > 0:
        raise MeasureError("the output falls before the input reaches the trip point")
    return at_start + slope * (crossing - start), delay


def first_firing(t, fire_n, gate, request, trigger, level, after):
    """Latch delay, dead time and request low time of the first firing after a time.

    The comparator output fire_n falls through trigger, then the reset gate rises
    and falls through level. The latch delay runs from the trigger to the gate's
    rise, the dead time from the gate's rise to its fall, and the request from
    the fall of the request line through level to its rise.
    """
    t, fire_n = _trace(t, fire_n)
    gate = _trace(t, gate)[1]
    request = _trace(t, request)[1]
    triggered = _first_after(crossings(t, fire_n, trigger, "fall"), after, "comparator output fall")
    gate_rise = _first_after(crossings(t, gate, level, "rise"), after, "reset gate rise")
    if not triggered < gate_rise:
        raise MeasureError("the reset gate rises before the comparator output falls")
    gate_fall = _first_after(crossings(t, gate, level, "fall"), gate_rise, "reset gate fall")
    request_fall = _first_after(crossings(t, request, level, "fall"), triggered, "request")
    request_rise = _first_after(crossings(t, request, level, "rise"), request_fall, "request end")
    return gate_rise - triggered, gate_fall - gate_rise, request_rise - request_fall


def error_pct(model, reference):
    """|model - reference| / reference in percent."""
    if not (math.isfinite(model) and math.isfinite(reference)) or not reference > 0:
        raise MeasureError(f"cannot compare {model} with {reference}")
    return 100.0 * abs(model - reference) / reference


def model_card(name, values):
    """One .model line of spiking_pixel with every fitted parameter."""
    missing = [key for key in PARAMETERS if key not in values]
    if missing:
        raise MeasureError(f"parameters missing: {' '.join(missing)}")
    for key in PARAMETERS:
        value = values[key]
        if not math.isfinite(value) or (key in POSITIVE and not value > 0):
            raise MeasureError(f"{key} = {value} is not a usable value")
    fields = " ".join(f"{key}={values[key]:.6g}" for key in PARAMETERS)
    return f".model {name} spiking_pixel {fields}\n"


def read_card(text):
    """Name and parameters of the one .model line that model_card writes."""
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) != 1:
        raise MeasureError(f"{len(lines)} lines where one .model line was expected")
    fields = lines[0].split()
    if len(fields) < 3 or fields[0].lower() != ".model" or fields[2] != "spiking_pixel":
        raise MeasureError("not a .model line of spiking_pixel")
    values = {}
    for field in fields[3:]:
        match = re.fullmatch(r"(\w+)=([-+0-9.eE]+)", field)
        if not match:
            raise MeasureError(f"garbled field {field!r}")
        try:
            values[match[1]] = float(match[2])
        except ValueError:
            raise MeasureError(f"garbled number in {field!r}") from None
    if sorted(values) != sorted(PARAMETERS):
        raise MeasureError("the card does not hold exactly the fitted parameters")
    model_card(fields[1], values)
    return fields[1], values
