import math

import numpy as np
import pytest

from meas import MeasureError, model, waveform

SLOPE = 32.6e3  # V/s, 1 nA into 30.7 fF
START = 1e-6
LEVEL = -0.02
TOP = 0.25
SUPPLY = 1.8


def released_ramp(bend=0.0, step=2e-9):
    """pd dips below LEVEL just after START, then ramps at SLOPE and bends by `bend` above 0.2 V."""
    t = np.arange(0.0, 12e-6, step)
    pd = LEVEL + SLOPE * (t - START)
    pd = np.where(t < START, 0.0, pd)
    pd = pd - 0.01 * np.exp(-np.maximum(t - START, 0) / 50e-9) * (t >= START)
    pd = pd - bend * np.maximum(pd - 0.2, 0)
    return t, pd


# RAMP

def test_ramp_fit_gives_slope_and_level_at_release():
    t, pd = released_ramp()
    slope, level = model.ramp_fit(t, pd, START, TOP)
    assert slope == pytest.approx(SLOPE, rel=1e-3)
    assert level == pytest.approx(LEVEL, abs=0.3e-3)


def test_ramp_fit_ignores_the_bend_near_the_top():
    t, pd = released_ramp(bend=0.5)
    slope, level = model.ramp_fit(t, pd, START, TOP)
    assert slope == pytest.approx(SLOPE, rel=1e-3)
    assert level == pytest.approx(LEVEL, abs=0.3e-3)


def test_ramp_fit_level_follows_the_release_time():
    t, pd = released_ramp()
    _, later = model.ramp_fit(t, pd, START + 1e-6, TOP)
    assert later == pytest.approx(LEVEL + SLOPE * 1e-6, abs=0.3e-3)


@pytest.mark.parametrize("low, high", [(0.6, 0.1), (-0.1, 0.5), (0.2, 1.2)])
def test_ramp_fit_refuses_a_bad_window(low, high):
    t, pd = released_ramp()
    with pytest.raises(MeasureError):
        model.ramp_fit(t, pd, START, TOP, low, high)


def test_ramp_fit_needs_a_rise_to_the_top():
    t, pd = released_ramp()
    with pytest.raises(MeasureError):
        model.ramp_fit(t, -pd, START, TOP)
    with pytest.raises(MeasureError):
        model.ramp_fit(t, pd, START, 1.0)


@pytest.mark.parametrize("t, v", [
    ([0.0, 1e-9, 2e-9], [0.0, 0.1]),
    ([0.0, 1e-9, 2e-9], [0.0, math.nan, 0.3]),
    ([0.0, 2e-9, 1e-9], [0.0, 0.1, 0.3]),
    ([0.0], [0.3]),
])
def test_ramp_fit_refuses_garbled_input(t, v):
    with pytest.raises(MeasureError):
        model.ramp_fit(t, v, 0.0, TOP)


# COMPARATOR

def transfer(centre, width=2e-3):
    v_in = np.arange(0.15, 0.35, 0.25e-3)
    v_out = 0.5 * SUPPLY * (1 - np.tanh((v_in - centre) / width))
    return v_in, v_out


def test_trip_level_of_known_transfer():
    v_in, v_out = transfer(0.2487)
    expected = 0.2487 - 2e-3 * math.atanh(0.8)
    assert model.trip_level(v_in, v_out, 0.9 * SUPPLY) == pytest.approx(expected, abs=20e-6)
    assert model.trip_level(v_in, v_out, 0.5 * SUPPLY) == pytest.approx(0.2487, abs=20e-6)


def test_trip_level_refuses_rising_or_double_output():
    v_in, v_out = transfer(0.25)
    with pytest.raises(MeasureError):
        model.trip_level(v_in, SUPPLY - v_out, 0.9 * SUPPLY)
    notch = v_out + SUPPLY - transfer(0.3)[1]
    with pytest.raises(MeasureError):
        model.trip_level(v_in, notch, 0.5 * SUPPLY)


def comparator_run(delay, lag=0.0, step=2e-9):
    """A linear input from 0 V at START that slows by `lag` seconds just before TRIP, and an output that falls `delay` after the input crosses TRIP."""
    trip = 0.25
    t = np.arange(0.0, 12e-6, step)
    line = np.maximum(SLOPE * (t - START), 0.0)
    v_in = line - SLOPE * lag * np.clip((line - 0.24) / 0.005, 0, 1)
    crossing = START + trip / SLOPE + lag
    v_out = np.where(t < crossing + delay, SUPPLY, 0.0)
    return t, v_in, v_out, trip, crossing


def test_ramp_trip_of_a_linear_input():
    t, v_in, v_out, trip, _ = comparator_run(400e-9)
    level, delay = model.ramp_trip(t, v_in, v_out, START, trip, 0.3, 0.9 * SUPPLY)
    assert level == pytest.approx(trip, abs=0.2e-3)
    assert delay == pytest.approx(400e-9, abs=4e-9)


def test_ramp_trip_puts_the_input_lag_into_the_level():
    t, v_in, v_out, trip, _ = comparator_run(400e-9, lag=300e-9)
    level, delay = model.ramp_trip(t, v_in, v_out, START, trip, 0.3, 0.9 * SUPPLY)
    assert level == pytest.approx(trip + SLOPE * 300e-9, abs=0.2e-3)
    assert delay == pytest.approx(400e-9, abs=4e-9)


def test_ramp_trip_refuses_an_output_ahead_of_its_input():
    t, v_in, v_out, trip, crossing = comparator_run(400e-9)
    early = np.where(t < crossing - 100e-9, SUPPLY, 0.0)
    with pytest.raises(MeasureError):
        model.ramp_trip(t, v_in, early, START, trip, 0.3, 0.9 * SUPPLY)
    with pytest.raises(MeasureError):
        model.ramp_trip(t, v_in, SUPPLY - v_out, START, trip, 0.3, 0.9 * SUPPLY)


# FIRST FIRING

def pulse(t, start, end, high=SUPPLY):
    return np.where((t >= start) & (t < end), high, 0.0)


def firing_run(fire=10e-6, latch=70e-9, dead=150e-9, width=575e-9, step=1e-9):
    t = np.arange(0.0, 12e-6, step)
    fire_n = SUPPLY - pulse(t, fire, fire + 200e-9)
    gate = pulse(t, 0.0, 1.1e-6) + pulse(t, fire + latch, fire + latch + dead)
    request = SUPPLY - pulse(t, fire + latch + 5e-9, fire + latch + 5e-9 + width)
    return t, fire_n, gate, request


def test_first_firing_of_known_pulses():
    t, fire_n, gate, request = firing_run()
    latch, dead, width = model.first_firing(t, fire_n, gate, request, 0.9 * SUPPLY, 0.5 * SUPPLY, 1.2e-6)
    assert latch == pytest.approx(70e-9, abs=2e-9)
    assert dead == pytest.approx(150e-9, abs=2e-9)
    assert width == pytest.approx(575e-9, abs=2e-9)


def test_first_firing_tells_dead_time_from_width():
    t, fire_n, gate, request = firing_run(dead=300e-9, width=450e-9)
    _, dead, width = model.first_firing(t, fire_n, gate, request, 0.9 * SUPPLY, 0.5 * SUPPLY, 1.2e-6)
    assert (dead, width) == pytest.approx((300e-9, 450e-9), abs=2e-9)


def test_first_firing_refuses_a_gate_ahead_of_the_comparator():
    t, fire_n, gate, request = firing_run()
    late = SUPPLY - pulse(t, 10.1e-6, 10.3e-6)
    with pytest.raises(MeasureError):
        model.first_firing(t, late, gate, request, 0.9 * SUPPLY, 0.5 * SUPPLY, 1.2e-6)


def test_first_firing_needs_a_request():
    t, fire_n, gate, _ = firing_run()
    with pytest.raises(MeasureError):
        model.first_firing(t, fire_n, gate, np.full_like(t, SUPPLY), 0.9 * SUPPLY, 0.5 * SUPPLY, 1.2e-6)


# AGREEMENT AND CARD

def test_error_is_relative_to_the_transistors_in_both_directions():
    assert model.error_pct(110.0, 100.0) == pytest.approx(10.0)
    assert model.error_pct(90.0, 100.0) == pytest.approx(10.0)
    assert model.error_pct(100.0, 110.0) == pytest.approx(100 / 11)


@pytest.mark.parametrize("value, reference", [(100.0, 0.0), (math.nan, 100.0), (100.0, -5.0)])
def test_error_refuses_unusable_figures(value, reference):
    with pytest.raises(MeasureError):
        model.error_pct(value, reference)


FITTED = {"cpd": 30.68e-15, "v_reset": -20.61e-3, "offset": 13.79e-3,
          "t_delay": 419.9e-9, "t_dead": 150.2e-9, "t_width": 578.1e-9}


def test_card_round_trip():
    card = model.model_card("pixel_fit", FITTED)
    assert card.startswith(".model pixel_fit spiking_pixel cpd=3.068e-14 ")
    name, values = model.read_card(card)
    assert name == "pixel_fit"
    assert values == pytest.approx(FITTED)


@pytest.mark.parametrize("change", [{"cpd": -30e-15}, {"t_dead": 0.0}, {"offset": math.inf}])
def test_card_refuses_unusable_values(change):
    with pytest.raises(MeasureError):
        model.model_card("pixel_fit", {**FITTED, **change})


def test_card_refuses_a_missing_parameter():
    with pytest.raises(MeasureError):
        model.model_card("pixel_fit", {key: value for key, value in FITTED.items() if key != "t_width"})


@pytest.mark.parametrize("text", [
    "",
    ".model pixel_fit resistor cpd=1",
    model.model_card("pixel_fit", FITTED).replace("cpd=", "cpd:"),
    model.model_card("pixel_fit", FITTED).replace(" t_width=5.781e-07", ""),
    model.model_card("pixel_fit", FITTED).replace("5.781e-07", "5.781e-"),
    model.model_card("pixel_fit", FITTED) * 2,
])
def test_read_card_refuses_garbled_text(text):
    with pytest.raises(MeasureError):
        model.read_card(text)


def test_load_dc_sweep(tmp_path):
    path = tmp_path / "sweep.dat"
    path.write_text(" v-sweep v(fire_n)\n 0.15 1.8\n 0.25 0.9\n 0.35 0.0\n")
    columns = waveform.load(path, scale="v-sweep")
    assert columns["v(fire_n)"] == pytest.approx([1.8, 0.9, 0.0])
    path.write_text(" v-sweep v(fire_n)\n 0.15 1.8\n 0.25\n 0.35 0.0\n")
    with pytest.raises(MeasureError):
        waveform.load(path, scale="v-sweep")
    path.write_text(" time v(fire_n)\n 0.15 1.8\n 0.25 0.9\n")
    with pytest.raises(MeasureError):
        waveform.load(path, scale="v-sweep")
    with pytest.raises(MeasureError):
        waveform.load(tmp_path / "missing.dat", scale="v-sweep")
