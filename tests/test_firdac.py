import math

import numpy as np
import pytest

from keiband import firdac


def test_sine_shaped_table_without_excess_delay():
    table, residual = firdac.solve(w0=math.pi / 2, excess_delay=0)
    assert residual < 1e-9
    assert table[0][0] == pytest.approx(-15 / 16, abs=1e-6)
    assert table[0][1] == pytest.approx(15 / (16 * math.sqrt(2)), abs=1e-6)
    assert table[1][0] == pytest.approx(0, abs=1e-9)
    assert table[1][1] == pytest.approx(1 / 4, abs=1e-6)


def test_sine_shaped_table_with_one_period_of_excess_delay():
    table, residual = firdac.solve(w0=math.pi / 2, excess_delay=1)
    assert residual < 1e-9
    assert table[0][0] == pytest.approx(0, abs=1e-9)
    assert table[0][1] == pytest.approx(15 / (16 * math.sqrt(2)), abs=1e-6)
    assert table[1][1] == pytest.approx(1 / 4, abs=1e-6)


def test_undersampled_tank_at_three_quarters_of_fs():
    table, residual = firdac.solve(w0=3 * math.pi / 2, excess_delay=1)
    assert residual < 1e-9
    assert table[0][1] == pytest.approx(0.309, abs=0.0005)
    assert table[1][1] == pytest.approx(1 / 4, abs=1e-6)


def test_ringing_of_one_raised_cosine():
    assert firdac.ringing_amplitude() == pytest.approx(3.23, abs=0.005)
    # 0.686 f0 weight at 3fs/4 and 0.960 at fs/4, times w0
    assert firdac.ringing_amplitude(w0=math.pi / 2) == pytest.approx(math.pi / 2 * 0.960, abs=0.002)


def test_tabulated_pulse_matches_the_formula():
    t = np.linspace(0, 1, 201)
    table, _ = firdac.solve(w0=3 * math.pi / 2, excess_delay=1, pulse=firdac.tabulated(t, firdac.raised_cosine(t)))
    assert table[0][1] == pytest.approx(0.309, abs=0.001)


def test_a_wider_pulse_changes_the_main_coefficient_only():
    # A symmetric pulse keeps the aux weight at 1/4 whatever its shape; the main weight follows its f0 weight.
    t = np.linspace(0, 1, 401)
    flat = firdac.tabulated(t, np.clip(1.2 * firdac.raised_cosine(t), 0, 2.0))
    table, residual = firdac.solve(w0=3 * math.pi / 2, excess_delay=1, pulse=flat)
    assert residual < 1e-6
    assert table[1][1] == pytest.approx(0.25 * 2 / 2.0, abs=1e-3)
    assert table[0][1] != pytest.approx(0.309, abs=0.005)


@pytest.mark.parametrize("times, values", [([0, 1], [0, 1]), ([0, 2, 1], [0, 1, 0]), ([0, 1, 2], [0, 1])])
def test_garbled_pulse_fails(times, values):
    with pytest.raises(ValueError):
        firdac.tabulated(times, values)
