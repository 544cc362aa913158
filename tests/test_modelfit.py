"""The model's parameter fits, on signals with known answers."""

import math

import numpy as np
import pytest
from scipy.linalg import expm

from keiband import firdac, model, modelfit, stimulus


def test_tank_conductance_recovers_a_known_compression():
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


L_COIL, R_COIL = 20e-9, 2 * math.pi * 432e6 * 20e-9 / 8


def test_ringing_of_a_raised_cosine_is_3_23_w0l_i1():
    phase = (np.arange(model.PULSE_POINTS) + 0.5) / model.PULSE_POINTS
    mean = 2.5e-4
    table = mean * firdac.raised_cosine(phase)
    w0l = 2 * math.pi * 432e6 * L_COIL
    assert modelfit.ringing(table, 432e6, 1e9, L_COIL, 0.0) == pytest.approx(3.23 * w0l * mean, rel=0.01)
    assert modelfit.ringing(2 * table, 432e6, 1e9, L_COIL, 0.0) == pytest.approx(
        2 * modelfit.ringing(table, 432e6, 1e9, L_COIL, 0.0))


def tank_matrix(f0, q, inductance, resistance):
    """The model's tank, C dv/dt = -g v - iL + i and L diL/dt = v - R iL, as a state matrix and C."""
    c = modelfit.tank_capacitance(f0, q, inductance, resistance)
    g = c * (2 * math.pi * f0 / q - resistance / inductance)
    return np.array([[-g / c, -1 / c], [1 / inductance, -resistance / inductance]]), c


@pytest.mark.parametrize("resistance", [0.0, R_COIL])
def test_tank_capacitance_rings_at_f0_and_decays_at_q(resistance):
    matrix, c = tank_matrix(432e6, 80.0, L_COIL, resistance)
    root = np.linalg.eigvals(matrix)[0]
    assert abs(root.imag) / (2 * math.pi) == pytest.approx(432e6, rel=1e-9)
    assert abs(root.imag) / (2 * -root.real) == pytest.approx(80.0, rel=1e-9)
    if resistance == 0.0:
        assert c == pytest.approx(1 / ((2 * math.pi * 432e6) ** 2 * L_COIL), rel=1e-4)


def simulated_pulse_response(table, f0, q, inductance, resistance, step=stimulus.PERIOD / 512):
    """The tank's voltage after one pulse of the table centred on t = 0, by exact steps of the linear tank."""
    matrix, c = tank_matrix(f0, q, inductance, resistance)
    propagate = expm(matrix * step)
    drive = np.linalg.solve(matrix, (propagate - np.eye(2)) @ np.array([1 / c, 0.0]))
    times = np.arange(-stimulus.PERIOD / 2, 8 * stimulus.PERIOD, step)
    phase = (np.arange(len(table)) + 0.5) / len(table) - 0.5
    state, wave = np.zeros(2), np.empty(len(times))
    for k, t in enumerate(times):
        wave[k] = state[0]
        middle = (t + step / 2) / stimulus.PERIOD
        state = propagate @ state + drive * (np.interp(middle, phase, table) if abs(middle) < 0.5 else 0.0)
    return times, wave


def test_ringing_of_the_series_coil_tank_matches_a_simulated_pulse():
    phase = (np.arange(model.PULSE_POINTS) + 0.5) / model.PULSE_POINTS
    table = 2.5e-4 * firdac.raised_cosine(phase) * (1 + 0.3 * phase)
    for resistance in (0.0, R_COIL):
        times, wave = simulated_pulse_response(table, 432e6, 90.0, L_COIL, resistance)
        after = times >= stimulus.PERIOD
        frequency, q, amplitude, _ = modelfit.decaying_ringing(times[after], wave[after], 432e6)
        start = amplitude * math.exp(math.pi * frequency / q * times[after][0])
        assert start == pytest.approx(modelfit.ringing(table, 432e6, 90.0, L_COIL, resistance), rel=0.005)
    # the coil's series loss delays the ringing by atan(1/Q_coil) against the same tank with its loss in parallel
    lag = []
    for inductance, resistance in ((L_COIL * (1 + 1 / 64), 0.0), (L_COIL, R_COIL)):
        times, wave = simulated_pulse_response(table, 432e6, 90.0, inductance, resistance)
        after = times >= stimulus.PERIOD
        lag.append(modelfit.decaying_ringing(times[after], wave[after], 432e6)[3])
    delay = ((lag[0] - lag[1] + math.pi) % (2 * math.pi) - math.pi) / (2 * math.pi * 432e6)
    assert delay * 1e12 == pytest.approx(math.atan(1 / 8) / (2 * math.pi * 432e6) * 1e12, abs=1.0)


def test_decaying_ringing_recovers_a_known_ringing():
    t = np.arange(0, 20e-9, 10e-12)
    f, q = 431.65e6, 101.6
    rng = np.random.default_rng(3)
    wave = 0.037 * np.exp(-math.pi * f / q * t) * np.cos(2 * math.pi * f * t + 1.2) + 5e-5 * rng.standard_normal(len(t))
    frequency, found_q, amplitude, phase = modelfit.decaying_ringing(t, wave, 432.55e6)
    assert frequency == pytest.approx(f, abs=5e3)
    assert found_q == pytest.approx(q, rel=0.02)
    assert amplitude == pytest.approx(0.037, rel=0.01)
    assert phase == pytest.approx(1.2, abs=0.01)
    with pytest.raises(ValueError):
        modelfit.decaying_ringing(t, 0.01 * rng.standard_normal(len(t)), 432.55e6)
    with pytest.raises(ValueError):
        modelfit.decaying_ringing(t[:10], wave[:10], 432.55e6)


def test_ring_phase_reads_a_late_pulse_as_negative_time():
    f0, period, lag = 432e6, 1 / 576e6, 30e-12
    m = np.arange(10)
    samples = 0.04 * np.cos(1.5 * math.pi * m - 2 * math.pi * f0 * lag) * np.exp(-0.03 * m)
    assert modelfit.ring_phase(samples, period, f0) * 1e12 == pytest.approx(-30, abs=0.5)
    early = 0.04 * np.cos(1.5 * math.pi * m + 2 * math.pi * f0 * lag) * np.exp(-0.03 * m)
    assert modelfit.ring_phase(early, period, f0) * 1e12 == pytest.approx(30, abs=0.5)
    with pytest.raises(ValueError):
        modelfit.ring_phase(samples[:5], period, f0)


def _dither_samples(taps, volts, lowpass, tau, offset, shift=0, cycles=64):
    instants = 30e-9 + np.arange(cycles) * stimulus.PERIOD
    step_at = instants[24] + stimulus.PERIOD / 2
    bits = modelfit.dither.stages(cycles + shift)[shift:, [k - 1 for k in taps]]
    y = np.where(instants > step_at, 1 - 2 * np.exp(-np.maximum(instants - step_at, 0) / tau), -1.0)
    return instants, offset + bits @ np.array(volts) - lowpass * y, step_at


def test_fit_dither_recovers_taps_lowpass_and_time_constant():
    instants, samples, step_at = _dither_samples((1, 3, 7), [0.2, 0.1, 0.05], 0.4, 13.8e-9, 0.003, shift=2)
    found = modelfit.fit_dither(instants, samples, step_at)
    assert np.allclose(found["taps"], [0.2, 0.1, 0.05], atol=1e-4)
    assert found["lowpass"] == pytest.approx(0.4, abs=2e-3)
    assert found["tau"] == pytest.approx(13.8e-9, abs=0.15e-9)
    assert found["offset"] == pytest.approx(0.003, abs=1e-3)
    assert found["shift"] == 2


def test_fit_dither_refuses_a_network_on_other_taps():
    instants, samples, step_at = _dither_samples((1, 7, 13), [0.2, 0.1, 0.05], 0.4, 13.8e-9, 0.0)
    with pytest.raises(ValueError, match="does not follow"):
        modelfit.fit_dither(instants, samples, step_at)


def test_fit_dither_keeps_the_sign_of_the_lowpass():
    instants, samples, step_at = _dither_samples((1, 3, 7), [0.2, 0.1, 0.05], -0.4, 13.8e-9, 0.0)
    assert modelfit.fit_dither(instants, samples, step_at)["lowpass"] == pytest.approx(-0.4, abs=2e-3)
