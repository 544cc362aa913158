import math
import re

import numpy as np
import pytest

from keiband import dither, firdac, idealloop, spectrum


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


# Small inputs and the band centre

def test_tone_set_adds_eight_near_centre_tones():
    tones = idealloop.tone_set(65536)
    width = idealloop.FS / 65536
    assert len(tones) == 16
    assert tones[:8] == idealloop.tone_frequencies(65536, 8)
    near = tones[8:]
    assert near[0] == idealloop.CENTRE
    assert all(abs(f - idealloop.CENTRE) < 0.21e6 for f in near)
    bins = [(f - idealloop.CENTRE) / width for f in near]
    assert [b % 1 for b in bins] == [0.0, 0.5, 0.0, 0.5, 0.0, 0.5, 0.0, 0.5]
    assert sum(b < 0 for b in bins) == 3 and sum(b > 0 for b in bins) == 4


def test_short_record_merges_tones_and_odd_record_fails():
    assert len(idealloop.tone_set(4096)) < 16
    assert len(set(idealloop.tone_set(4096))) == len(idealloop.tone_set(4096))
    with pytest.raises(ValueError):
        idealloop.tone_set(4098)


def test_g_drop_gives_the_corner_small_signal_q():
    # tt: pair at 0.1 V 0.125 - 1/74.9 = 0.111649, at rest 0.125 - 1/85.6 = 0.113318, so a 1.473 % drop.
    assert idealloop.gdrop_for(74.9, 85.6) == pytest.approx(1.473, abs=0.002)
    for corner, (q, _, q_small) in idealloop.CORNERS.items():
        setting = idealloop.corner_setting(corner)
        assert idealloop.q_at(setting.q, setting.gdrop, 0.0) == pytest.approx(q_small, abs=0.01)
    with pytest.raises(ValueError):
        idealloop.gdrop_for(80, 70)


def test_longest_runs_by_column():
    bits = np.array([[1, 1], [1, -1], [1, 1], [-1, -1], [1, -1], [1, -1]])
    assert idealloop.longest_runs(bits).tolist() == [3, 3]
    assert idealloop.longest_runs(np.ones((50, 1))).tolist() == [50]


def test_weak_input_sticks_without_a_lever_and_not_with_the_low_pass():
    setting = idealloop.corner_setting("tt")
    cases = [idealloop.Case(-40.0, 6.04e-3 / idealloop.UNIT)]
    tones = idealloop.tone_frequencies(4096, 4)
    stuck, _, _ = idealloop.run([setting], tones, cycles=4096, cases=cases)
    assert idealloop.longest_runs(stuck).max() == 4096
    freed, _, _ = idealloop.run([setting], tones, cycles=4096, cases=cases, lever=idealloop.LEVERS["lowpass"])
    assert idealloop.longest_runs(freed).max() <= idealloop.RUN_LIMIT


def test_large_lfsr_dither_sets_every_decision():
    # With 50 u of dither the comparator reads the dither's sign, so the record is stage 1 of the LFSR.
    lever = idealloop.Lever("lfsr", 50.0, (1,), (1,))
    bits, _, _ = idealloop.run([idealloop.Setting()], [144.25e6], cycles=512, warmup=100, lever=lever)
    assert np.array_equal(bits[:, 0], dither.stages(612)[100:, 0])


def test_gaussian_dither_draws_apart_from_the_comparator_noise():
    lever = idealloop.Lever("gauss", 50.0)
    bits, _, _ = idealloop.run([idealloop.Setting()], [144.25e6], cycles=4096, noise=0.0, lever=lever)
    assert abs(bits[:, 0].mean()) < 0.05
    noisy, _, _ = idealloop.run([idealloop.Setting()], [144.25e6], cycles=4096, noise=50 * idealloop.UNIT)
    assert not np.array_equal(bits, noisy)


def test_burst_reaches_the_loop_and_stays_in_the_warm_up():
    setting = idealloop.corner_setting("tt")
    cases = [idealloop.Case(-6.0), idealloop.Case(-6.0, burst=256)]
    bits, _, _ = idealloop.run([setting], [144.25e6], cycles=4096, warmup=256, cases=cases)
    assert not np.array_equal(bits[:64, 0], bits[:64, 1])
    assert spectrum.tone_dbfs(bits[:, 1], idealloop.FS, 144.25e6) == pytest.approx(-6.0, abs=0.5)
    with pytest.raises(ValueError):
        idealloop.run([setting], [144.25e6], cycles=64, warmup=100, cases=[idealloop.Case(burst=101)])


@pytest.mark.parametrize("options", [dict(dither="white"), dict(dither="none", rms=0.1), dict(dither="gauss", rms=-0.1),
                                     dict(dither="lfsr", rms=0.1, taps=(0,), weights=(1,)), dict(lowpass=-0.5),
                                     dict(lowpass=0.5, pole=0.0)])
def test_bad_lever_fails(options):
    with pytest.raises(ValueError):
        idealloop.Lever(**options)


def test_stuck_record_and_locked_centre_record():
    assert idealloop.sndr_or_none(np.ones(4096), 144.25e6) is None
    # period 8 with a centre tone at -6.02 dBFS and nothing else in the band
    locked = np.tile([1, -1, 1, -1, 1, 1, -1, 1], 512)
    assert idealloop.sndr_or_none(locked, idealloop.CENTRE, -6.0) == math.inf
    assert idealloop.sndr_or_none(locked, idealloop.CENTRE, -40.0) is None
    with pytest.raises(ValueError):
        idealloop.sndr_or_none(np.array([1, -1] * 4), 144.25e6)


def test_small_inputs_command_prints_every_level(capsys):
    assert idealloop.main(["--small-inputs", "--corner", "tt", "--lever", "lowpass",
                           "--point-cycles", "4096", "--level-cycles", "4096"]) == 0
    text = capsys.readouterr().out
    rows = re.findall(r"^\s+(-?\d+)\s+\d+ / ", text, flags=re.M)
    assert [int(row) for row in rows] == list(idealloop.LEVELS)
    assert "low-pass k 0.5 u" in text


def test_command_line_refuses_an_unknown_lever():
    assert idealloop.main(["--small-inputs", "--lever", "loud", "--no-levels", "--point-cycles", "64"]) == 2
