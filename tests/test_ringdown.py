import math

import numpy as np
import pytest

from keiband import ringdown

F0, FS = 432e6, 576e6


def ring(q, amplitude=0.1, length=160e-9, lines=0.0):
    t = np.arange(0, length, 1 / (FS * 50))
    alpha = math.pi * F0 / q
    v = amplitude * np.exp(-alpha * t) * np.cos(2 * math.pi * F0 * t + 0.4)
    # A 1010 DAC pattern puts lines at fs/2 and its odd harmonics, which the windows null.
    v += lines * np.sign(np.cos(math.pi * FS * t))
    return t, v


def test_decaying_sinusoid_gives_its_q():
    for q in (40, 50, 100):
        centres, amplitudes = ringdown.envelope(*ring(q), F0, FS)
        found, decay_db = ringdown.decay(centres, amplitudes, F0, start=0)
        assert found == pytest.approx(q, rel=0.02)
        assert decay_db == pytest.approx(20 * math.log10(math.exp(math.pi * F0 / q * 100e-9)), rel=0.03)


def test_ringing_frequency_is_read_from_the_phase():
    t = np.arange(0, 120e-9, 1 / (FS * 50))
    for f in (431.2e6, 432.5e6):
        v = 0.1 * np.exp(-t / 40e-9) * np.cos(2 * math.pi * f * t)
        centres, _, angles = ringdown.envelope(t, v, F0, FS, phases=True)
        assert ringdown.ring_frequency(centres, angles, F0) == pytest.approx(f, abs=20e3)


def test_dac_lines_are_nulled():
    centres, amplitudes = ringdown.envelope(*ring(50, lines=0.02), F0, FS)
    found, _ = ringdown.decay(centres, amplitudes, F0, start=0)
    assert found == pytest.approx(50, rel=0.03)


def test_growing_sinusoid_reads_as_growing():
    centres, amplitudes = ringdown.envelope(*ring(-80, amplitude=0.01), F0, FS)
    found, decay_db = ringdown.decay(centres, amplitudes, F0, start=0)
    assert found < 0
    assert decay_db < 0


def test_q_is_read_near_the_working_amplitude():
    # A tank whose Q falls at large swing: Q 40 above 50 mV, Q 60 below.
    t = np.arange(0, 200e-9, 1 / (FS * 50))
    amplitude, v = 0.15, np.zeros_like(t)
    for n in range(1, len(t)):
        q = 40 if amplitude > 0.05 else 60
        amplitude *= math.exp(-math.pi * F0 / q * (t[n] - t[n - 1]))
        v[n] = amplitude * math.cos(2 * math.pi * F0 * t[n])
    centres, amplitudes = ringdown.envelope(t, v, F0, FS)
    found, _ = ringdown.decay(centres, amplitudes, F0, start=0, high=0.14, low=0.055)
    assert found == pytest.approx(40, rel=0.05)
    whole, _ = ringdown.decay(centres, amplitudes, F0, start=0, high=0.14, low=0.005)
    assert whole > 45


def test_short_or_garbled_waveform_fails():
    with pytest.raises(ValueError):
        ringdown.envelope([0, 1e-9], [0, 1], F0, FS)
    with pytest.raises(ValueError):
        ringdown.envelope(*ring(50, length=5e-9), F0, FS)
    t, v = ring(50)
    v[10] = float("nan")
    with pytest.raises(ValueError):
        ringdown.envelope(t, v, F0, FS)
    centres, amplitudes = ringdown.envelope(*ring(50, length=60e-9), F0, FS)
    with pytest.raises(ValueError):
        ringdown.decay(centres, amplitudes, F0, start=0)
