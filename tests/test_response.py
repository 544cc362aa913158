import math

import numpy as np
import pytest

from keiband import ngspice, response, stimulus

F0 = 432e6
T = stimulus.PERIOD
CENTRE = 50e-9


def synthetic(ring=0.04, aux=0.016, gain=0.9, offset=0.0, q=74.0):
    """Difference waveforms of twice a known response: ringing from the centre on, an aux bump at the centre."""
    t = np.arange(0, CENTRE + 14 * T, 1e-12)
    decay = math.pi * F0 / q
    tank = np.where(t >= CENTRE - T / 2, ring * np.exp(-decay * (t - CENTRE)) * np.cos(2 * math.pi * F0 * (t - CENTRE + offset)), 0.0)
    bump = aux * np.exp(-0.5 * ((t - CENTRE) / (0.15 * T)) ** 2)
    return t, 2 * gain * (tank + bump), 2 * tank


def test_known_response_is_read_back():
    t, total, tank = synthetic()
    found = response.figures(t, total, tank, CENTRE, F0)
    assert found["ring_mv"] == pytest.approx(40.0, rel=0.01)
    assert found["sample_gain"] == pytest.approx(0.9, rel=0.005)
    assert found["aux_mv"] == pytest.approx(16.0, rel=0.01)
    assert found["aux_weight"] == pytest.approx(0.8, rel=0.01)
    assert found["ring_phase_ps"] == pytest.approx(0.0, abs=1.0)


def test_a_doubled_or_reversed_aux_path_shows():
    t, total, tank = synthetic(aux=0.032)
    assert response.figures(t, total, tank, CENTRE, F0)["aux_weight"] == pytest.approx(1.6, rel=0.01)
    t, total, tank = synthetic(aux=-0.016)
    assert response.figures(t, total, tank, CENTRE, F0)["aux_weight"] == pytest.approx(-0.8, rel=0.01)


@pytest.mark.parametrize("offset", [30e-12, -30e-12])
def test_sampling_against_the_ringing_phase(offset):
    # ringing that runs ahead by `offset` reads as sampling that late
    t, total, tank = synthetic(offset=offset)
    assert response.figures(t, total, tank, CENTRE, F0)["ring_phase_ps"] == pytest.approx(offset * 1e12, abs=1.5)


def test_switch_crossing_and_wrapping():
    t = np.linspace(0, 10e-9, 10001)
    wave = np.where(t < 4e-9, -1.0, 1.0) + 0.0 * t
    assert response.first_crossing(t, wave, 1e-9) == pytest.approx(4e-9, abs=2e-12)
    with pytest.raises(ngspice.SimulationError):
        response.first_crossing(t, wave, 5e-9)
    assert response.wrapped(T - 10e-12) == pytest.approx(-10e-12)
    assert response.wrapped(-T + 10e-12) == pytest.approx(10e-12)


def test_a_record_too_short_to_ring_fails():
    t, total, tank = synthetic()
    keep = t < CENTRE + 3 * T
    with pytest.raises(ValueError):
        response.figures(t[keep], total[keep], tank[keep], CENTRE, F0)
