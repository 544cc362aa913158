"""Tank ring-down: the envelope by I/Q demodulation at f0 over windows of four clock periods.

Four periods of 576 MHz hold exactly three periods of 432 MHz, and null the lines that a 1010 DAC
pattern puts at fs/2 and its neighbours.
"""

import math

import numpy as np


def resample(times, values, step):
    times, values = np.asarray(times, float), np.asarray(values, float)
    if times.ndim != 1 or times.shape != values.shape or len(times) < 4:
        raise ValueError("a waveform needs matching time and value vectors of four points or more")
    if np.any(np.diff(times) < 0) or not np.all(np.isfinite(values)):
        raise ValueError("the waveform's time must rise and its values must be numbers")
    grid = np.arange(times[0], times[-1], step)
    return grid, np.interp(grid, times, values)


def envelope(times, values, f0, fs, periods=4, points=64, phases=False):
    """Window centres and amplitudes of the component at f0, one window for each `periods` clock periods.

    With phases, the phase of each window is returned too, for the ringing frequency.
    """
    window = periods / fs
    grid, wave = resample(times, values, 1 / (fs * points))
    per_window = periods * points
    count = len(grid) // per_window
    if count < 2:
        raise ValueError("the ring-down is shorter than two windows")
    centres, amplitudes, angles = [], [], []
    for n in range(count):
        part = slice(n * per_window, (n + 1) * per_window)
        t, v = grid[part], wave[part]
        i = 2 * np.mean(v * np.cos(2 * math.pi * f0 * t))
        q = 2 * np.mean(v * np.sin(2 * math.pi * f0 * t))
        centres.append(t[0] + window / 2)
        amplitudes.append(math.hypot(i, q))
        angles.append(math.atan2(q, i))
    if phases:
        return np.array(centres), np.array(amplitudes), np.unwrap(angles)
    return np.array(centres), np.array(amplitudes)


def ring_frequency(centres, angles, f0):
    """The frequency at which the tank rings: f0 plus the slope of the demodulated phase.

    The phase is that of v against cos and sin of 2 pi f0 t, so it falls as the tank rings above f0.
    """
    slope = np.polyfit(np.asarray(centres, float), np.asarray(angles, float), 1)[0]
    return f0 - slope / (2 * math.pi)


def decay(centres, amplitudes, f0, start, length=100e-9, high=None, low=None):
    """Q from the decay rate near the working amplitude, and the decay in dB over `length` from `start`.

    Q is fitted only over the windows after `start` whose amplitude lies between `high` (default: the
    first window's) and `low` (default: half of it), because the pair compresses less at small swing and a
    fit over the whole ring-down would read a Q that the tank never has while it works. A tank that grows
    is fitted over its first windows and gives a negative Q and a negative decay.
    """
    centres, amplitudes = np.asarray(centres, float), np.asarray(amplitudes, float)
    after = centres >= start
    if after.sum() < 3 or np.any(amplitudes[after] <= 0):
        raise ValueError("the ring-down has fewer than three usable windows after its start")
    t, a = centres[after], amplitudes[after]
    if t[-1] - t[0] < length * 0.95:
        raise ValueError("the ring-down is shorter than the decay length")
    decay_db = 20 * math.log10(a[0] / np.interp(t[0] + length, t, a))
    high = a[0] if high is None else high
    low = high / 2 if low is None else low
    near = (a <= high) & (a >= low)
    if decay_db < 0:
        near = np.arange(len(a)) < 3
    elif near.sum() < 3:
        raise ValueError(f"fewer than three windows lie between {low:.3g} and {high:.3g}")
    slope = np.polyfit(t[near], np.log(a[near]), 1)[0]
    q = -math.pi * f0 / slope if slope != 0 else math.inf
    return q, decay_db
