import math

import numpy as np

from meas import MeasureError, waveform

CHARGE = 1.602176634e-19


def _spectrum(frequency, density):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.size < 2:
        raise MeasureError("frequency and density must be equal arrays of two points or more")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("frequency must rise from above zero")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise MeasureError("a noise density must be finite and not negative")
    return frequency, density


def flat_density(frequency, density, low, high):
    """Median density over low to high, where a white source is flat."""
    frequency, density = _spectrum(frequency, density)
    band = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(band) < 2:
        raise MeasureError(f"fewer than two points from {low:g} Hz to {high:g} Hz")
    return float(np.median(density[band]))


def band_rms(frequency, density, low, high):
    """Root of the integral of density squared from low to high, a power law between points."""
    frequency, density = _spectrum(frequency, density)
    if low >= high or low < frequency[0] or high > frequency[-1]:
        raise MeasureError(f"band {low:g} Hz to {high:g} Hz is not within the spectrum")
    grid = np.unique(np.concatenate(([low, high], frequency[(frequency > low) & (frequency < high)])))
    power = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density, 1e-300) ** 2)))
    total = 0.0
    for f0, f1, p0, p1 in zip(grid[:-1], grid[1:], power[:-1], power[1:]):
        if p0 <= 0 or p1 <= 0:
            total += 0.5 * (p0 + p1) * (f1 - f0)
            continue
        exponent = math.log(p1 / p0) / math.log(f1 / f0) + 1.0
        if abs(exponent) < 1e-9:
            total += p0 * f0 * math.log(f1 / f0)
        else:
            total += p0 * f0 / exponent * ((f1 / f0) ** exponent - 1.0)
    return math.sqrt(total)


def ramp_capacitance(time, voltage, current, low, high):
    """Capacitance charged by current, from the time the node takes from low to high."""
    start = waveform.crossings(time, voltage, low, "rise")
    stop = waveform.crossings(time, voltage, high, "rise")
    if len(start) == 0 or len(stop) == 0 or stop[0] <= start[0]:
        raise MeasureError(f"the node does not rise from {low:g} V to {high:g} V")
    if current <= 0 or high <= low:
        raise MeasureError("current and the rise must be positive")
    return current * (stop[0] - start[0]) / (high - low)


def period_jitter(current, ramp_capacitance, crossing_capacitance, swing, current_density, voltage_rms):
    """Ramp time and its rms jitter from white current noise and a voltage error at the crossing.

    The charge integrated over the ramp has a variance of current_density squared over 2
    times the ramp time, and a voltage error moves the crossing by itself over the slope
    that the crossing sees."""
    if min(current, ramp_capacitance, crossing_capacitance, swing) <= 0:
        raise MeasureError("current, capacitances and swing must be positive")
    if current_density < 0 or voltage_rms < 0:
        raise MeasureError("noise must not be negative")
    ramp = ramp_capacitance * swing / current
    charge_variance = current_density ** 2 / 2 * ramp
    slope = current / crossing_capacitance
    return ramp, math.sqrt(charge_variance / current ** 2 + (voltage_rms / slope) ** 2)
