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


def test_full_scale_of_the_loop_study():
    # A behavioural loop study put 0 dBFS near 0.73 I1 for a raised cosine (f0 weight 0.686) at Q = 50.
    assert tank.full_scale_current(0.686, 1.0) == pytest.approx(0.73, rel=0.03)
    assert tank.full_scale_current(0.686, 1.0, q=1e12) == pytest.approx(0.686, rel=1e-6)
    with pytest.raises(ValueError):
        tank.full_scale_current(0.686, -1.0)


def test_full_scale_reads_as_zero_dbfs_in_a_lossy_loop():
    # Sampled loop with the tank's loss: an input of half the full scale reads -6 dBFS.
    import numpy as np
    from keiband import spectrum
    fs, n, q = 576e6, 8192, 50
    r2 = tank.ringing_decay(q)
    f = fs / 4 + 11 * fs / n
    amplitude = 0.5 * tank.full_scale_current(1.0, 1.0, q)
    x = amplitude * np.cos(2 * math.pi * f / fs * np.arange(n))
    bits, state = np.zeros(n), np.zeros(n)
    for k in range(2, n):
        state[k] = -r2 * state[k - 2] + x[k - 2] + bits[k - 2]
        bits[k] = 1.0 if state[k] >= 0 else -1.0
    bits[:2] = 1.0
    assert spectrum.tone_dbfs(bits, fs, f) == pytest.approx(-6.02, abs=0.3)
