"""The model's parameter fits, on signals with known answers."""

import math

import numpy as np
import pytest

from keiband import firdac, model, modelfit, stimulus


def test_tank_conductance_recovers_a_known_compression():
    w0l = 1.0
    g0, k = 1 / 90, 2.0  # 1/Q = g0 + k A^2 in units of 1/(w0 L)
    bands = {"q_small": (0.045, 0.02), "q_loaded": (0.14, 0.065), "q_fullscale": (0.2, 0.085)}
    ring = {name: 1 / (g0 + k * modelfit.band_swing2(*band)) for name, band in bands.items()}
    ring["ring_start_v"] = 0.2
    q_small, q_work = modelfit.tank_conductance(ring)
    assert q_small == pytest.approx(90, rel=1e-9)
    assert q_work == pytest.approx(1 / (g0 + k * 0.01), rel=1e-9)


def test_tank_conductance_refuses_a_growing_band():
    ring = {"q_small": -200.0, "q_loaded": 75.0, "q_fullscale": 60.0, "ring_start_v": 0.2}
    with pytest.raises(ValueError):
        modelfit.tank_conductance(ring)


def test_band_swing_is_the_mean_square_of_an_exponential_decay():
    t = np.linspace(0, 1, 200001)
    envelope = 0.1 * np.exp(-t * math.log(0.1 / 0.05))
    assert modelfit.band_swing2(0.1, 0.05) == pytest.approx(np.mean(envelope ** 2), rel=1e-4)


def test_pulse_tables_take_plus_from_even_periods_with_the_deck_polarity():
    times = np.linspace(115 * stimulus.PERIOD, 121 * stimulus.PERIOD, 60001)
    phase = times / stimulus.PERIOD
    shape = 1 - np.cos(2 * math.pi * (phase - 0.5))
    period = np.floor(phase + 0.5)
    # even periods carry +1 as a negative current at tp, odd ones -1, with unequal amplitudes
    current = np.where(period % 2 == 0, -3e-4, 2e-4) * shape
    plus, minus = modelfit.pulse_tables(times, current)
    assert plus.mean() == pytest.approx(3e-4, rel=1e-3)
    assert minus.mean() == pytest.approx(2e-4, rel=1e-3)
    assert np.argmax(plus) in (31, 32)
    with pytest.raises(ValueError):
        modelfit.pulse_tables(times, -current)


def test_ringing_of_a_raised_cosine_is_3_23_w0l_i1():
    phase = (np.arange(model.PULSE_POINTS) + 0.5) / model.PULSE_POINTS
    mean = 2.5e-4
    table = mean * firdac.raised_cosine(phase)
    w0l = 2 * math.pi * 432e6 * modelfit.L_TANK
    assert modelfit.ringing(table, 432e6) == pytest.approx(3.23 * w0l * mean, rel=0.01)
    assert modelfit.ringing(2 * table, 432e6) == pytest.approx(2 * modelfit.ringing(table, 432e6))


def test_ring_phase_reads_a_late_pulse_as_negative_time():
    f0, period, lag = 432e6, 1 / 576e6, 30e-12
    m = np.arange(10)
    samples = 0.04 * np.cos(1.5 * math.pi * m - 2 * math.pi * f0 * lag) * np.exp(-0.03 * m)
    assert modelfit.ring_phase(samples, period, f0) * 1e12 == pytest.approx(-30, abs=0.5)
    early = 0.04 * np.cos(1.5 * math.pi * m + 2 * math.pi * f0 * lag) * np.exp(-0.03 * m)
    assert modelfit.ring_phase(early, period, f0) * 1e12 == pytest.approx(30, abs=0.5)
    with pytest.raises(ValueError):
        modelfit.ring_phase(samples[:5], period, f0)
