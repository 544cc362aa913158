import math

import numpy as np
import pytest

from keiband import tank, tankac


def impedance(frequency, c_total, g_net):
    s = 2j * math.pi * frequency
    return 1 / (s * c_total + g_net + 1 / (s * tank.L_COIL + tank.series_loss()))


def test_resonance_of_a_known_tank():
    frequency = np.linspace(340e6, 530e6, 1901)
    c_total, g_net = tank.size_for_pole(50)
    found = tankac.resonance(frequency, impedance(frequency, c_total, g_net))
    assert found["f0"] == pytest.approx(432e6, rel=2e-4)
    assert found["q"] == pytest.approx(50, rel=0.02)
    assert found["re_z"] > 0


def test_negative_resistance_shows_as_negative_re_z():
    frequency = np.linspace(340e6, 530e6, 1901)
    found = tankac.resonance(frequency, impedance(frequency, 6.7e-12, -2.6e-3))
    assert found["re_z"] < 0
    assert found["q"] > 10


def test_peak_outside_the_sweep_fails():
    frequency = np.linspace(340e6, 400e6, 601)
    with pytest.raises(ValueError):
        tankac.resonance(frequency, impedance(frequency, 6.7e-12, -1.9e-3))
