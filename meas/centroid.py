import math
import numbers

from meas import MeasureError

ROWS = 4
COLUMNS = 4


def _address(value, size):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise MeasureError(f"address {value!r} is not an integer")
    if not 0 <= value < size:
        raise MeasureError(f"address {value} outside 0..{size - 1}")
    return int(value)


def window_addresses(events, start, stop, size=ROWS * COLUMNS):
    """Addresses of the (time, address) events with start <= time < stop."""
    if not (math.isfinite(start) and math.isfinite(stop) and stop > start):
        raise MeasureError(f"window {start!r} to {stop!r} is not a finite interval")
    found = []
    for event in events:
        try:
            time, address = event
            time = float(time)
        except (TypeError, ValueError):
            raise MeasureError(f"event {event!r} is not (time, address)") from None
        if not math.isfinite(time):
            raise MeasureError(f"event {event!r} has no finite time")
        address = _address(address, size)
        if start <= time < stop:
            found.append(address)
    return found


def centroid(addresses, rows=ROWS, columns=COLUMNS):
    """Report-weighted mean (row, column) in pixel units; address = row * columns + column."""
    addresses = [_address(address, rows * columns) for address in addresses]
    if not addresses:
        raise MeasureError("no report to take a centroid of")
    row = sum(address // columns for address in addresses) / len(addresses)
    column = sum(address % columns for address in addresses) / len(addresses)
    return row, column


def distance(measured, true):
    """Distance in pixels between two (row, column) points."""
    values = [float(value) for value in (*measured, *true)]
    if len(values) != 4 or not all(math.isfinite(value) for value in values):
        raise MeasureError(f"{measured!r} and {true!r} are not two finite (row, column) points")
    return math.hypot(values[0] - values[2], values[1] - values[3])


def worst(errors):
    """(index, value) of the largest error."""
    errors = [float(error) for error in errors]
    if not errors:
        raise MeasureError("no error to pick from")
    if not all(math.isfinite(error) and error >= 0 for error in errors):
        raise MeasureError("errors must be finite and not negative")
    index = max(range(len(errors)), key=errors.__getitem__)
    return index, errors[index]


def rms(errors):
    errors = [float(error) for error in errors]
    if not errors:
        raise MeasureError("no error to average")
    if not all(math.isfinite(error) for error in errors):
        raise MeasureError("errors must be finite")
    return math.sqrt(sum(error * error for error in errors) / len(errors))

