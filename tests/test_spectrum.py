import math

import numpy as np
import pytest

from keiband import spectrum

FS = 576e6
BAND = 4e6


def tone(amplitude, f, n=256, phase=0.3):
    k = np.arange(n)
    return amplitude * np.cos(2 * math.pi * f / FS * k + phase)


def off_bin(n, offset, above=1e6):
    """A frequency `above` the band centre, moved `offset` bins off a bin of an n-sample record."""
    return FS / 4 + (round(above / FS * n) + offset) * FS / n


def in_band(x):
    return spectrum.power_spectrum(x)[spectrum._band_bins(len(x), FS, FS / 4, BAND)].sum()


def noise(kind, n, sigma, seed=7):
    white = np.random.default_rng(seed).normal(0, sigma, n + 2)
    return white[2:] if kind == "white" else white[2:] + white[:-2]


def test_known_tone_reads_right():
    for f in (144e6, 144.7e6, 143.2e6):
        assert spectrum.tone_dbfs(tone(0.5, f), FS, f) == pytest.approx(-6.02, abs=0.1)


def test_factor_of_two_is_seen():
    assert spectrum.tone_dbfs(tone(1.0, 144.5e6), FS, 144.5e6) - spectrum.tone_dbfs(tone(0.5, 144.5e6), FS, 144.5e6) == pytest.approx(6.02, abs=0.05)


def test_sign_does_not_change_power_but_a_swapped_tone_lands_outside():
    assert spectrum.tone_dbfs(-tone(0.5, 144.5e6), FS, 144.5e6) == pytest.approx(spectrum.tone_dbfs(tone(0.5, 144.5e6), FS, 144.5e6), abs=1e-9)
    with pytest.raises(ValueError):
        spectrum.tone_dbfs(tone(0.5, 144.5e6), FS, 150e6)


def test_carrier_folds_to_a_quarter_of_fs():
    assert spectrum.alias(432e6, FS) == pytest.approx(144e6)
    assert spectrum.alias(433e6, FS) == pytest.approx(143e6)


def test_noise_power_in_the_band():
    n = 65536
    white = noise("white", n, 1e-2)
    assert spectrum.power_spectrum(white).sum() == pytest.approx(1e-4, rel=0.02)
    assert 10 * math.log10(in_band(white) / (1e-4 * BAND / (FS / 2))) == pytest.approx(0, abs=0.3)
    # 1 + z^-2 has a power gain of 2 + 2 cos(2 w), nothing at fs/4 and 4 at DC and fs/2
    low, high = (2 * math.pi * (FS / 4 + side * BAND / 2) / FS for side in (-1, 1))
    shaped = 1e-4 / math.pi * (2 * (high - low) + math.sin(2 * high) - math.sin(2 * low))
    assert 10 * math.log10(in_band(noise("shaped", n, 1e-2)) / shaped) == pytest.approx(0, abs=0.3)


@pytest.mark.parametrize("target", [10.0, 50.0])
@pytest.mark.parametrize("offset", [0.0, 0.3, -0.3, 0.5])
@pytest.mark.parametrize("n", [4096, 65536])
@pytest.mark.parametrize("kind", ["white", "shaped"])
def test_sndr_of_a_tone_in_noise(kind, n, offset, target):
    # The in-band power of one record's noise is its own: 29 band bins of 4096 samples stray from the
    # variance's share by a dB or two.
    f = off_bin(n, offset)
    e = noise(kind, n, 1e-2)
    amplitude = math.sqrt(2 * in_band(e) * 10 ** (target / 10))
    assert spectrum.sndr_db(tone(amplitude, f, n) + e, FS, f) == pytest.approx(target, abs=1.0)


@pytest.mark.parametrize("n, offset", [(4096, 0.3), (65536, 0.2), (65536, 0.6)])
def test_clean_tone_between_bins_is_not_held_down_by_its_leakage(n, offset):
    f = off_bin(n, offset)
    e = noise("white", n, 1e-3)
    amplitude = math.sqrt(2 * in_band(e) * 10 ** 8.5)
    bits = tone(amplitude, f, n) + e
    # the tone's leakage outside its lobe, which a lobe sum would count as noise
    leakage = spectrum.power_spectrum(bits)[spectrum._noise_band(n, FS, f, BAND, FS / 4)].sum()
    sndr = spectrum.sndr_db(bits, FS, f)
    assert sndr == pytest.approx(85, abs=1.0)
    assert sndr - 10 * math.log10(amplitude ** 2 / 2 / leakage) > 40


@pytest.mark.parametrize("bins, hz", [(1.0, 0.0), (-1.0, 0.0), (3.5, 0.0), (0.0, -1.5e6), (0.0, 0.8e6)])
@pytest.mark.parametrize("n", [4096, 65536])
def test_tone_read_at_the_wrong_frequency_fails(n, bins, hz):
    f = off_bin(n, 0.3)
    bits = tone(0.5, f, n) + noise("white", n, 1e-2)
    assert spectrum.sndr_db(bits, FS, f) > 40
    with pytest.raises(ValueError, match="not at that frequency"):
        spectrum.sndr_db(bits, FS, f + bins * FS / n + hz)


@pytest.mark.parametrize("error", [0.1, 0.01, -0.01])
@pytest.mark.parametrize("n", [4096, 65536])
def test_small_frequency_error_caps_the_reading(n, error):
    # The fit leaves the tone's phase ramp, whose Hann-weighted power is (2 pi e)^2 / 50 of the tone.
    f = off_bin(n, 0.3)
    bits = tone(0.5, f, n) + noise("white", n, 1e-6)
    expected = -10 * math.log10((2 * math.pi * error) ** 2 / 50)
    assert spectrum.sndr_db(bits, FS, f + error * FS / n) == pytest.approx(expected, abs=0.2)


@pytest.mark.parametrize("spurs", [(0.7, 0.1), (0.1, 0.7)])
def test_a_line_stronger_than_the_tone_fails_whichever_it_is(spurs):
    n = 4096
    f = off_bin(n, 0.3)
    bits = tone(0.5, f, n) + tone(spurs[0], off_bin(n, 0.4, above=-1.2e6), n) + tone(spurs[1], off_bin(n, -0.3, above=-0.1e6), n)
    with pytest.raises(ValueError, match="not at that frequency"):
        spectrum.sndr_db(bits, FS, f)


@pytest.mark.parametrize("spurs", [(0.2, 0.1), (0.1, 0.2)])
def test_lines_weaker_than_the_tone_count_as_distortion(spurs):
    n = 4096
    f = off_bin(n, 0.3)
    bits = tone(0.5, f, n) + tone(spurs[0], off_bin(n, 0.4, above=-1.2e6), n) + tone(spurs[1], off_bin(n, -0.3, above=-0.1e6), n)
    assert spectrum.sndr_db(bits, FS, f) == pytest.approx(10 * math.log10(0.25 / 0.05), abs=0.1)


def error_feedback(x):
    """A 1-bit loop with NTF = 1 + z^-2, which has its notch at fs/4."""
    n = len(x)
    bits, error = np.zeros(n), np.zeros(n + 2)
    for k in range(n):
        u = x[k] + error[k - 2]
        bits[k] = 1.0 if u >= 0 else -1.0
        error[k] = bits[k] - u
    return bits


@pytest.mark.parametrize("offset", [0.0, 0.3, -0.3, 0.5])
@pytest.mark.parametrize("n", [4096, 65536])
def test_bitstream_of_a_bandpass_loop(n, offset):
    # The loop's error holds a part that follows the tone, which the fit counts as tone: hence 2 dB.
    f = off_bin(n, offset)
    x = tone(0.5, f, n)
    bits = error_feedback(x)
    assert set(np.unique(bits)) == {-1.0, 1.0}
    assert spectrum.tone_dbfs(bits, FS, f) == pytest.approx(-6.02, abs=0.1)
    assert spectrum.sndr_db(bits, FS, f) == pytest.approx(10 * math.log10(0.125 / in_band(bits - x)), abs=2.0)


GARBLED = [(None, "one-dimensional"), ([], "one-dimensional"), ([1.0] * 8, "one-dimensional"),
           ([[1.0, -1.0]] * 2048, "one-dimensional"), ([1.0, float("nan")] * 2048, "not a number"),
           ([1.0, float("inf")] * 2048, "not a number")]


@pytest.mark.parametrize("bits, message", GARBLED)
@pytest.mark.parametrize("measure", [spectrum.tone_dbfs, spectrum.sndr_db])
def test_garbled_record_fails(measure, bits, message):
    with pytest.raises(ValueError, match=message):
        measure(bits, FS, 144.5e6)


def test_record_without_a_tone_or_without_noise_fails():
    n = 4096
    f = off_bin(n, 0.3)
    with pytest.raises(ValueError, match="no tone"):
        spectrum.sndr_db(np.ones(n), FS, f)
    with pytest.raises(ValueError, match="no tone"):
        spectrum.sndr_db(np.resize([1.0, -1.0], n), FS, f)
    with pytest.raises(ValueError, match="no noise"):
        spectrum.sndr_db(tone(0.5, f, n), FS, f)


@pytest.mark.parametrize("f", [150e6, 146.1e6, 141.9e6])
def test_tone_outside_the_band_fails(f):
    bits = tone(0.5, f, 4096) + noise("white", 4096, 1e-2)
    with pytest.raises(ValueError, match="outside the band"):
        spectrum.sndr_db(bits, FS, f)


def test_bench_record_is_too_short_for_an_sndr_and_a_long_one_is_not():
    f = spectrum.alias(433e6, FS)
    assert spectrum.noise_bins(256, FS, f) < spectrum.MIN_NOISE_BINS
    assert spectrum.noise_bins(1024, FS, f) < spectrum.MIN_NOISE_BINS
    assert spectrum.noise_bins(4096, FS, f) >= spectrum.MIN_NOISE_BINS
    for n in (256, 1024):
        with pytest.raises(ValueError, match="too few bins"):
            spectrum.sndr_db(tone(0.5, f, n) + noise("white", n, 1e-2), FS, f)
    assert spectrum.sndr_db(tone(0.5, f, 4096) + noise("white", 4096, 1e-2), FS, f) > 40
