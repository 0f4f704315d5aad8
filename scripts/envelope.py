# Carrier envelope of a transient

import numpy as np

from benchdata import BenchDataError

CARRIER_HZ = 22.8e9
SAMPLES_PER_PERIOD = 32


def resample(time, values, step):
    """Cubic Hermite resampling of a transient onto a uniform grid.

    Linear interpolation of a 22.8 GHz carrier sampled every 2 ps loses
    0.06 dB and ripples by 0.005 dB, which moves a wake time by tenths of a
    nanosecond. Hermite segments with central-difference slopes stay within
    0.002 dB.
    """
    if len(time) < 3 or np.any(np.diff(time) <= 0):
        raise BenchDataError("the transient's time does not rise steadily")
    grid = time[0] + step * np.arange(int(np.floor((time[-1] - time[0]) / step)) + 1)
    slope = np.gradient(values, time)
    index = np.clip(np.searchsorted(time, grid, side="right") - 1, 0, len(time) - 2)
    width = time[index + 1] - time[index]
    s = (grid - time[index]) / width
    resampled = ((2 * s ** 3 - 3 * s ** 2 + 1) * values[index] + (s ** 3 - 2 * s ** 2 + s) * width * slope[index]
                 + (3 * s ** 2 - 2 * s ** 3) * values[index + 1] + (s ** 3 - s ** 2) * width * slope[index + 1])
    return grid, resampled


def envelope(time, values, frequency=CARRIER_HZ, samples=SAMPLES_PER_PERIOD):
    """Amplitude of the carrier over a sliding window of one period.

    The window holds a whole number of samples, so DC and every harmonic of
    the carrier cancel exactly. Each amplitude is placed at the last sample of
    its window, so the envelope never leads the signal.
    """
    grid, resampled = resample(time, values, 1.0 / (frequency * samples))
    if len(grid) < 2 * samples:
        raise BenchDataError("the transient is shorter than two carrier periods")
    products = resampled * np.exp(-2j * np.pi * frequency * grid)
    sums = np.concatenate(([0.0], np.cumsum(products)))
    amplitude = 2.0 / samples * np.abs(sums[samples:] - sums[:-samples])
    return grid[samples - 1:], amplitude


def rising_edge(time, values):
    """First time that a logic waveform crosses half its highest level."""
    level = 0.5 * np.max(values)
    if level <= 0:
        raise BenchDataError("the enable never rises")
    above = np.nonzero(values >= level)[0]
    index = above[0]
    if index == 0:
        raise BenchDataError("the enable is high from the start")
    share = (level - values[index - 1]) / (values[index] - values[index - 1])
    return time[index - 1] + share * (time[index] - time[index - 1])


def window_mean(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise BenchDataError(f"no samples between {start:g} and {stop:g} s")
    return float(np.mean(values[inside]))
