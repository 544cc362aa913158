"""The real-number model against the ideal loop, with ideal parameters, and the model runner's checks."""

import math

import numpy as np
import pytest

from keiband import idealloop, model, modelfit

SETTING = idealloop.Setting(q=74, aux=0.8, gdrop=0.0)


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    return model.build(tmp_path_factory.mktemp("model"))


def test_model_agrees_with_ideal_loop(binary, tmp_path):
    difference = model.ideal_agreement(binary, tmp_path, SETTING)
    assert model.agrees(difference), difference


def test_model_with_compression_agrees(binary, tmp_path):
    # the open-loop response is left out: one decision's ringing already compresses the model's pair, and the
    # ideal loop's impulse response has none
    difference = model.ideal_agreement(binary, tmp_path, idealloop.Setting(q=74, aux=0.8, gdrop=1.95), cycles=4096)
    assert difference["tone_db"] <= model.TONE_TOLERANCE_DB, difference
    assert abs(difference["lowest_sndr_db"]) <= model.SNDR_TOLERANCE_DB, difference


@pytest.mark.parametrize("variant", [{"aux_sign": -1.0}, {"pulse_scale": 2.0}])
def test_wrong_model_is_told_apart(binary, tmp_path, variant):
    difference = model.ideal_agreement(binary, tmp_path, SETTING, cycles=4096, **variant)
    assert not model.agrees(difference), difference


def test_parameters_refuse_unknown_or_missing(tmp_path):
    pulse = np.ones(model.PULSE_POINTS)
    with pytest.raises(model.ModelError):
        model.write_parameters(tmp_path / "p.txt", {"q_wrok": 74.0}, pulse, pulse)
    with pytest.raises(model.ModelError):
        model.write_parameters(tmp_path / "p.txt", {"q_work": float("nan")}, pulse, pulse)
    with pytest.raises(model.ModelError):
        model.write_parameters(tmp_path / "p.txt", {"q_work": 74.0}, pulse[:10], pulse)


def test_model_refuses_garbled_parameters(binary, tmp_path):
    (tmp_path / "bad.txt").write_text("q_work seventy\n")
    with pytest.raises(model.ModelError):
        model.run(binary, tmp_path, "bad", 0.05, 433e6, 64, warmup=16, parameters=tmp_path / "bad.txt")
    (tmp_path / "unknown.txt").write_text("q_wrok 74\n")
    with pytest.raises(model.ModelError):
        model.run(binary, tmp_path, "unknown", 0.05, 433e6, 64, warmup=16, parameters=tmp_path / "unknown.txt")


def test_series_coil_delays_the_sampled_ringing_by_atan_one_over_q_coil(binary, tmp_path):
    parameters, pulse, _ = model.ideal_parameters(SETTING)
    f0 = parameters["f0"]
    resistance = 2 * math.pi * f0 * model.INDUCTANCE / 8
    phases, rings = [], []
    for inductance, coil_loss in ((model.INDUCTANCE * (1 + 1 / 64), 0.0), (model.INDUCTANCE, resistance)):
        opened = dict(parameters, l_tank=inductance, r_coil=coil_loss, open_loop=1, impulse_at=4)
        model.write_parameters(tmp_path / "coil.txt", opened, pulse, pulse)
        samples = model.open_loop(binary, tmp_path, "coil", tmp_path / "coil.txt", 16)
        ringing = [samples[6 + k] for k in range(10)]
        phases.append(modelfit.ring_phase(ringing, f0=f0))
        rings.append(abs(ringing[2]))
    expected = math.atan(1 / 8) / (2 * math.pi * f0)
    assert (phases[0] - phases[1]) * 1e12 == pytest.approx(expected * 1e12, abs=3.0)
    assert rings[1] == pytest.approx(rings[0], rel=0.03)


def test_dither_follows_the_lfsr_taps_and_weights(binary, tmp_path):
    # a dither far above the tank's swing decides every sample, so the bits are the sign of the weighted taps
    parameters, pulse, _ = model.ideal_parameters(SETTING)
    taps, weights = (1, 3, 7), (4, 2, 1)
    parameters.update(dither_amplitude=10.0, lfsr_state=2 ** 17 - 1)
    for k, (tap, weight) in enumerate(zip(taps, weights)):
        parameters.update({f"dither_tap{k}": tap, f"dither_weight{k}": weight / sum(weights)})
    model.write_parameters(tmp_path / "dither.txt", parameters, pulse, pulse)
    bits = model.run(binary, tmp_path, "dither", 0.0, 433e6, 200, warmup=0, parameters=tmp_path / "dither.txt")
    expected = np.sign(modelfit.dither.sequence(200, taps, weights, 1.0))
    assert np.array_equal(bits, expected)


def test_lowpass_against_the_decisions_breaks_a_forced_run(binary, tmp_path):
    # an offset of half a unit holds every decision at +1; a low-pass of 1 u against them must break it
    parameters, pulse, _ = model.ideal_parameters(SETTING)
    parameters["offset"] = 0.5 * model.U
    model.write_parameters(tmp_path / "held.txt", parameters, pulse, pulse)
    held = model.run(binary, tmp_path, "held", 0.0, 433e6, 512, parameters=tmp_path / "held.txt")
    parameters.update(feedback_gain=1.0 * model.U, feedback_coefficient=0.118)
    model.write_parameters(tmp_path / "freed.txt", parameters, pulse, pulse)
    freed = model.run(binary, tmp_path, "freed", 0.0, 433e6, 512, parameters=tmp_path / "freed.txt")
    assert model.longest_run(held) == 512
    assert model.longest_run(freed) < 64


def test_longest_run_counts_equal_decisions():
    assert model.longest_run([1, 1, -1, -1, -1, 1]) == 3
    assert model.longest_run([-1, 1, -1]) == 1
    assert model.longest_run([1] * 7) == 7
    with pytest.raises(model.ModelError):
        model.longest_run([])
