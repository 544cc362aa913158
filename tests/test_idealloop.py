import math
import re

import numpy as np
import pytest

from keiband import firdac, idealloop


def test_sampled_response_of_one_decision_is_the_firdac_target():
    response = idealloop.impulse_response(samples=24)
    assert np.max(np.abs(response - firdac.target_fs4(24))) < 1e-9


@pytest.mark.parametrize("options", [dict(pulse=lambda t: 2 * firdac.raised_cosine(t)), dict(aux=-1.0)])
def test_doubled_pulse_or_inverted_aux_misses_the_target(options):
    response = idealloop.impulse_response(samples=24, **options)
    assert np.max(np.abs(response - firdac.target_fs4(24))) > 0.4


def test_lossy_tank_decays_by_its_q():
    # Q 78: the ringing falls by exp(-w0 T / Q) = exp(-3 pi / 2 / 78) every two periods.
    response = idealloop.impulse_response(q=78, samples=24)
    assert response[6] / response[4] == pytest.approx(-math.exp(-1.5 * math.pi / 78), rel=2e-3)


def test_minus_six_dbfs_reads_minus_six():
    table = idealloop.figures([idealloop.Setting()], cycles=4096, count=2)
    for _, dbfs, _, _, _ in table[idealloop.Setting()]:
        assert dbfs == pytest.approx(-6.0, abs=0.5)


@pytest.mark.parametrize("sndrs", [(40.0, 38.0), (38.0, 40.0)])
def test_lowest_is_the_smaller_tone(sndrs):
    rows = [(142.25e6, -6.0, sndrs[0], 0.05, 0.1), (145.75e6, -6.0, sndrs[1], 0.05, 0.1)]
    assert idealloop.lowest(rows)[2] == 38.0


def test_printed_lowest_is_the_minimum_of_the_printed_tones(capsys):
    assert idealloop.main(["--cycles", "4096"]) == 0
    text = capsys.readouterr().out
    tones = [float(value) for value in re.findall(r"SNDR\s+(-?[\d.]+) dB", text)]
    printed = float(re.search(r"lowest (-?[\d.]+) dB", text).group(1))
    assert len(tones) == idealloop.TONES
    assert len(set(tones)) > 1
    assert printed == min(tones)


def test_tone_rule_puts_one_tone_in_each_eighth():
    tones = idealloop.tone_frequencies(65536)
    parts = [int((f - (idealloop.CENTRE - idealloop.BAND / 2)) // (idealloop.BAND / 8)) for f in tones]
    assert parts == list(range(8))
    assert all(f != idealloop.CENTRE for f in tones)


def test_compression_raises_the_small_signal_q():
    # Working Q 85 with a 1.95 % drop: pair 0.11324 / 0.9805 = 0.11549 of 1/w0L, net 0.00951, Q 105.1.
    assert idealloop.q_at(85, 1.95, 0.0) == pytest.approx(105.1, abs=0.2)
    assert idealloop.q_at(85, 1.95, 0.1) == pytest.approx(85, rel=1e-9)
    assert idealloop.q_at(85, 0.0, 0.135) == pytest.approx(85, rel=1e-9)


def test_q_step_at_q_80():
    # Net G 1/(80 x 54.29 Ohm) = 230.3 uS; a 5 % rise in Q allows 230.3 x (1 - 1/1.05) = 10.97 uS.
    step = idealloop.q_step(80, 1.95)
    assert step["net_us"] == pytest.approx(230.3, abs=0.1)
    assert step["step_us"] == pytest.approx(10.97, abs=0.02)
    assert step["typical_us"] == pytest.approx(10.97 / 1.45, abs=0.02)


@pytest.mark.parametrize("q", [0.0, -50.0, float("nan")])
def test_non_positive_q_fails(q):
    with pytest.raises(ValueError):
        idealloop.run([idealloop.Setting(q=q)], [144.25e6], cycles=64)


def test_empty_tone_list_fails():
    with pytest.raises(ValueError):
        idealloop.run([idealloop.Setting()], [], cycles=64)


@pytest.mark.parametrize("tone", [147e6, 141.9e6, 432e6])
def test_tone_outside_the_band_fails(tone):
    with pytest.raises(ValueError):
        idealloop.run([idealloop.Setting()], [144.25e6, tone], cycles=64)


def test_command_line_refuses_a_garbled_q():
    assert idealloop.main(["--q", "0", "--cycles", "64"]) == 2
