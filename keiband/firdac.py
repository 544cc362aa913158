"""FIRDAC coefficients by matching the sampled continuous-time loop to its discrete-time target.

This follows the modified z-transform method of "Using Finite Impulse Response Feedback DACs to design
Sigma-Delta modulators based on LC filters" (Section II, eqs. 1 to 7, and Section III.B), done numerically
so that the resonator may sit at any frequency and the DAC pulse may have any sampled shape. Time is in
units of the sampling period T.
"""

import math

import numpy as np


def raised_cosine(t):
    """The sine-shaped pulse 1 - cos(2 pi t) on one period, mean 1."""
    t = np.asarray(t, dtype=float)
    return np.where((t >= 0) & (t <= 1), 1 - np.cos(2 * math.pi * t), 0.0)


def tabulated(times, values):
    """A pulse given by samples (from a simulation), zero outside them."""
    times, values = np.asarray(times, float), np.asarray(values, float)
    if times.ndim != 1 or times.shape != values.shape or len(times) < 3 or np.any(np.diff(times) <= 0):
        raise ValueError("a tabulated pulse needs three or more samples at rising times")
    return lambda t: np.interp(t, times - times[0], values, left=0.0, right=0.0)


def resonator_response(pulse, delay, w0, samples, points=4000):
    """Samples at t = 0, 1, ... of the lossless resonator w0 s / (s^2 + w0^2) driven by pulse(t - delay).

    The resonator's impulse response is w0 cos(w0 t), so each sample is a convolution integral over the
    part of the pulse that lies before it.
    """
    out = np.zeros(samples)
    for k in range(samples):
        # Only the part of the pulse before the sample counts; integrate up to that edge exactly.
        end = min(1.0, k - delay)
        if end <= 0:
            continue
        tau = np.linspace(0.0, end, points + 1)
        out[k] = np.trapezoid(pulse(tau) * w0 * np.cos(w0 * (k - delay - tau)), tau)
    return out


def direct_response(pulse, delay, samples):
    """Samples of the pulse itself, for a DAC that feeds the quantizer input directly."""
    return np.array([float(pulse(np.array([k - delay]))[0]) for k in range(samples)])


def target_fs4(samples=24):
    """Impulse response of the second-order bandpass target z^-2 / (1 + z^-2): 1, -1, 1 ... at even k from 2."""
    out = np.zeros(samples)
    out[2::2] = [(-1) ** n for n in range(len(out[2::2]))]
    return out


def solve(w0=math.pi / 2, excess_delay=0.0, pulse=raised_cosine, taps=2, samples=24):
    """Coefficients f[i][j] of the two feedback paths: i = 0 into the resonator, i = 1 just before sampling.

    Tap j delays the pulse by j/2 periods after the excess loop delay. The loop's sampled impulse response,
    delay included, must equal the target's; the residual of that match is returned too, and a large one
    means that no set of coefficients exists for this pulse and delay.
    """
    columns, names = [], []
    for path in (0, 1):
        for tap in range(taps):
            delay = excess_delay + tap / 2
            if path == 0:
                columns.append(resonator_response(pulse, delay, w0, samples))
            else:
                columns.append(direct_response(pulse, delay, samples))
            names.append((path, tap))
    matrix = np.array(columns).T
    target = target_fs4(samples)
    solution, *_ = np.linalg.lstsq(matrix, target, rcond=None)
    solution[np.abs(solution) < 1e-9] = 0.0
    residual = float(np.max(np.abs(matrix @ solution - target)))
    table = [[0.0] * taps for _ in (0, 1)]
    for (path, tap), value in zip(names, solution):
        table[path][tap] = float(value)
    return table, residual


def ringing_amplitude(pulse=raised_cosine, w0=3 * math.pi / 2, centre=0.5, points=4000):
    """Amplitude of the ringing that one pulse of unit mean leaves in w0 s / (s^2 + w0^2), per unit of w0 L.

    For the raised cosine at 3fs/4 this is 3.23, so a pulse of mean current I1 rings the tank to 3.23 w0 L I1.
    """
    tau = np.linspace(0.0, 1.0, points + 1)
    return abs(w0 * np.trapezoid(pulse(tau) * np.exp(1j * w0 * (tau - centre)), tau))
