import math

import numpy as np
import pytest

from meas import MeasureError, noise

FREQUENCY = np.logspace(0, 8, 81)


def test_white_density_is_read_flat_and_integrated():
    density = np.full_like(FREQUENCY, 2e-7)
    assert noise.flat_density(FREQUENCY, density, 1e3, 1e6) == pytest.approx(2e-7)
    assert noise.band_rms(FREQUENCY, density, 1e3, 1e5) == pytest.approx(2e-7 * math.sqrt(99e3), rel=1e-9)


def test_band_rms_follows_a_falling_density():
    # 1/f power from 1 kHz to 100 kHz integrates to ln(100)
    density = 1e-6 / np.sqrt(FREQUENCY)
    assert noise.band_rms(FREQUENCY, density, 1e3, 1e5) == pytest.approx(1e-6 * math.sqrt(math.log(100)), rel=1e-3)


def test_flat_density_takes_the_median_whatever_the_order_of_a_spike():
    rising = np.where(FREQUENCY > 1e5, 9e-7, 1e-7)
    falling = np.where(FREQUENCY < 1e4, 9e-7, 1e-7)
    assert noise.flat_density(FREQUENCY, rising, 1e3, 1e6) == pytest.approx(1e-7)
    assert noise.flat_density(FREQUENCY, falling, 1e3, 1e6) == pytest.approx(1e-7)


def test_shot_noise_jitter_matches_electron_count():
    # 2qI shot noise over a ramp of Q = C dV gives sigma_T / T = 1 / sqrt(Q / q)
    current, capacitance, swing = 1e-9, 30e-15, 0.26
    density = math.sqrt(2 * noise.CHARGE * current)
    ramp, jitter = noise.period_jitter(current, capacitance, 2 * capacitance, swing, density, 0.0)
    assert ramp == pytest.approx(7.8e-6)
    assert jitter / ramp == pytest.approx(1 / math.sqrt(capacitance * swing / noise.CHARGE), rel=1e-6)


def test_voltage_error_moves_the_crossing_by_its_slope():
    # the crossing's capacitance sets the slope there, not the ramp's
    ramp, jitter = noise.period_jitter(1e-9, 30e-15, 36e-15, 0.26, 0.0, 1e-3)
    assert ramp == pytest.approx(7.8e-6)
    assert jitter == pytest.approx(1e-3 * 36e-15 / 1e-9)


def test_ramp_capacitance_from_the_rise_time():
    time = np.linspace(0, 10e-6, 1001)
    voltage = 1e-9 / 30e-15 * time
    assert noise.ramp_capacitance(time, voltage, 1e-9, 0.05, 0.15) == pytest.approx(30e-15, rel=1e-6)
    with pytest.raises(MeasureError):
        noise.ramp_capacitance(time, -voltage, 1e-9, 0.05, 0.15)


@pytest.mark.parametrize("frequency, density", [
    (FREQUENCY[::-1], np.ones_like(FREQUENCY)),
    (FREQUENCY, -np.ones_like(FREQUENCY)),
    (FREQUENCY[:5], np.ones(4)),
    (FREQUENCY, np.full_like(FREQUENCY, np.nan)),
])
def test_garbled_spectra_fail(frequency, density):
    with pytest.raises(MeasureError):
        noise.flat_density(frequency, density, 1e3, 1e6)


def test_band_outside_spectrum_and_bad_ramp_fail():
    density = np.ones_like(FREQUENCY)
    with pytest.raises(MeasureError):
        noise.band_rms(FREQUENCY, density, 0.1, 1e3)
    with pytest.raises(MeasureError):
        noise.flat_density(FREQUENCY, density, 2e3, 2.1e3)
    with pytest.raises(MeasureError):
        noise.period_jitter(0.0, 30e-15, 30e-15, 0.26, 1e-14, 0.0)
