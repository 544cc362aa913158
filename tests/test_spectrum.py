import math

import numpy as np
import pytest

from keiband import spectrum

FS = 576e6


def tone(amplitude, f, n=256, phase=0.3):
    k = np.arange(n)
    return amplitude * np.cos(2 * math.pi * f / FS * k + phase)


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


def test_sndr_of_tone_in_known_noise():
    rng = np.random.default_rng(7)
    n = 65536
    f = 144e6 + 37 * FS / n
    noise = rng.normal(0, 1e-2, n)
    bits = tone(0.5, f, n) + noise
    # The band holds 4 MHz of the white noise's fs/2.
    expected = 10 * math.log10(0.125 / (1e-4 * 4e6 / (FS / 2)))
    assert spectrum.sndr_db(bits, FS, f) == pytest.approx(expected, abs=0.5)


def test_bitstream_of_a_bandpass_loop():
    # Error feedback with NTF = 1 + z^-2, which has its notch at fs/4: a -6 dBFS tone reads -6 dBFS.
    n = 4096
    f = FS / 4 + 11 * FS / n
    x = tone(0.5, f, n)
    bits, error = np.zeros(n), np.zeros(n + 2)
    for k in range(n):
        u = x[k] + error[k - 2]
        bits[k] = 1.0 if u >= 0 else -1.0
        error[k] = bits[k] - u
    assert set(np.unique(bits)) == {-1.0, 1.0}
    assert spectrum.tone_dbfs(bits, FS, f) == pytest.approx(-6.02, abs=0.3)
    assert spectrum.sndr_db(bits, FS, f) > 30


@pytest.mark.parametrize("bits", [[], [1.0] * 8, [[1.0, -1.0]] * 32, [1.0, float("nan")] * 64])
def test_garbled_record_fails(bits):
    with pytest.raises(ValueError):
        spectrum.tone_dbfs(bits, FS, 144.5e6)


def test_bench_record_is_too_short_for_an_sndr_and_a_long_one_is_not():
    f = spectrum.alias(433e6, FS)
    assert spectrum.noise_bins(256, FS, f) < spectrum.MIN_NOISE_BINS
    assert spectrum.noise_bins(4096, FS, f) >= spectrum.MIN_NOISE_BINS
    with pytest.raises(ValueError):
        spectrum.sndr_db(tone(0.5, f, n=256), FS, f)
