import math

import numpy as np
import pytest

from meas import MeasureError, centroid

# KNOWN PATTERNS
# address = 4 * row + column


def test_centroid_of_known_reports():
    # three reports of (1, 1) and one of (1, 2)
    assert centroid.centroid([5, 5, 6, 5]) == pytest.approx((1.0, 1.25))
    # one report of (1, 0) and three of (2, 1)
    assert centroid.centroid([4, 9, 9, 9]) == pytest.approx((1.75, 0.75))


def test_centroid_keeps_rows_and_columns_apart():
    # (0, 3) and (3, 0) in unequal numbers
    row, column = centroid.centroid([3, 3, 3, 12])
    assert row == pytest.approx(0.75)
    assert column == pytest.approx(2.25)


def test_centroid_of_numpy_addresses():
    assert centroid.centroid(np.array([15, 15, 0])) == pytest.approx((2.0, 2.0))


def test_distance_of_known_points():
    assert centroid.distance((1.0, 1.25), (1.0, 1.0)) == pytest.approx(0.25)
    assert centroid.distance((0.0, 0.0), (3.0, 4.0)) == pytest.approx(5.0)
    assert centroid.distance((1.75, 0.75), (0.75, 1.75)) == pytest.approx(math.sqrt(2))


# WINDOWS

EVENTS = [(5e-6, 0), (12e-6, 5), (15e-6, 6), (19.9e-6, 5), (20e-6, 15), (31e-6, 10)]


def test_window_takes_start_and_leaves_stop():
    assert centroid.window_addresses(EVENTS, 12e-6, 20e-6) == [5, 6, 5]
    assert centroid.window_addresses(EVENTS, 20e-6, 40e-6) == [15, 10]


def test_empty_window_raises():
    addresses = centroid.window_addresses(EVENTS, 21e-6, 30e-6)
    assert addresses == []
    with pytest.raises(MeasureError):
        centroid.centroid(addresses)
    with pytest.raises(MeasureError):
        centroid.window_addresses(EVENTS, 30e-6, 21e-6)


@pytest.mark.parametrize("event", [
    (1e-6, 16), (1e-6, -1), (1e-6, 2.5), (1e-6, "5"), (1e-6, None), (1e-6, True),
    (float("nan"), 5), ("late", 5), (1e-6, 5, 0), (1e-6,), None,
])
def test_garbled_event_raises(event):
    with pytest.raises(MeasureError):
        centroid.window_addresses(EVENTS + [event], 0.0, 1e-3)


@pytest.mark.parametrize("addresses", [[5, 16], [5, -1], [5, 2.0], [None]])
def test_garbled_address_raises(addresses):
    with pytest.raises(MeasureError):
        centroid.centroid(addresses)


def test_garbled_points_raise():
    with pytest.raises(MeasureError):
        centroid.distance((1.0, float("nan")), (1.0, 1.0))
    with pytest.raises(MeasureError):
        centroid.distance((1.0,), (1.0, 1.0))


# WORST AND RMS

@pytest.mark.parametrize("errors, index", [([0.1, 0.4, 0.2], 1), ([0.4, 0.2, 0.1], 0), ([0.1, 0.2, 0.4], 2)])
def test_worst_picks_the_largest_in_any_order(errors, index):
    assert centroid.worst(errors) == (index, pytest.approx(0.4))


def test_rms_of_known_errors():
    assert centroid.rms([0.3, 0.4]) == pytest.approx(math.sqrt(0.125))
    assert centroid.rms([0.4, 0.3]) == pytest.approx(math.sqrt(0.125))


@pytest.mark.parametrize("errors", [[], [0.1, float("nan")], [0.1, -0.2]])
def test_worst_refuses_empty_or_garbled(errors):
    with pytest.raises(MeasureError):
        centroid.worst(errors)


def test_rms_refuses_empty_or_garbled():
    with pytest.raises(MeasureError):
        centroid.rms([])
    with pytest.raises(MeasureError):
        centroid.rms([float("inf")])
