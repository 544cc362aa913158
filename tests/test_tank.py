import math

import pytest

from keiband import tank


def test_ideal_dac_gm_and_cp():
    assert tank.gm_required() == pytest.approx(-1.934e-3, abs=0.5e-6)
    assert tank.cp_required() * 1e12 == pytest.approx(6.79, abs=0.005)


def test_finite_rout_lowers_gm_by_its_conductance():
    for rout in (150e3, 40e3):
        assert tank.gm_required(rout) - tank.gm_required() == pytest.approx(-1 / rout, rel=1e-12)


def test_cout_and_cve_come_out_of_cp():
    assert tank.cp_required(120e-15, 300e-15) == pytest.approx(tank.cp_required() - 420e-15, rel=1e-12)


def test_parallel_equivalent_of_the_coil():
    assert tank.cp_parallel_equivalent() * 1e12 == pytest.approx(6.682, abs=0.001)
    assert tank.series_loss() == pytest.approx(6.786, abs=0.001)
    assert tank.parallel_loss() == pytest.approx(434.3, abs=0.1)


def test_zero_phase_sizing_puts_the_pole_high():
    # The review's case: the parallel-equivalent C with the ideal Gm rings 0.11 % above 432 MHz.
    f_pole, _ = tank.pole_f0_q(tank.cp_parallel_equivalent(), tank.gm_required())
    assert (f_pole / 432e6 - 1) * 100 == pytest.approx(0.110, abs=0.01)


def test_pole_sizing_hits_frequency_and_q():
    c_total, g_net = tank.size_for_pole(50)
    f_pole, q = tank.pole_f0_q(c_total, g_net)
    assert f_pole == pytest.approx(432e6, rel=1e-6)
    assert q == pytest.approx(50, rel=1e-4)
    assert c_total > tank.cp_parallel_equivalent()


def test_growing_tank_has_negative_q():
    _, q = tank.pole_f0_q(6.7e-12, -3e-3)
    assert q < 0


def test_bad_rout_fails():
    with pytest.raises(ValueError):
        tank.gm_required(0)
    with pytest.raises(ValueError):
        tank.gm_required(-5e3)
