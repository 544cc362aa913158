"""The real-number model against the ideal loop, with ideal parameters, and the model runner's checks."""

import numpy as np
import pytest

from keiband import idealloop, model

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
