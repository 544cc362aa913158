"""Bitstream spectra: in-band tone power and SNDR around fs/4."""

import numpy as np

LOBE_BINS = 2  # Hann main lobe, either side of the tone's bin


def _check(bits):
    bits = np.asarray(bits, dtype=float)
    if bits.ndim != 1 or len(bits) < 16:
        raise ValueError("a spectrum needs a one-dimensional record of 16 samples or more")
    if not np.all(np.isfinite(bits)):
        raise ValueError("the record holds a value that is not a number")
    return bits


def power_spectrum(bits):
    """One-sided power of each bin, scaled so that a sine of amplitude A sums to A^2/2 over its lobe."""
    bits = _check(bits)
    window = np.hanning(len(bits) + 2)[1:-1]
    spectrum = np.fft.rfft((bits - bits.mean()) * window)
    return 2 * np.abs(spectrum) ** 2 / (len(bits) * np.sum(window ** 2))


def alias(f_input, fs):
    """The frequency at which a carrier lands after sampling, folded into 0 .. fs/2."""
    f = np.mod(f_input, fs)
    return min(f, fs - f)


def _tone_bins(n, fs, f_tone):
    centre = int(round(f_tone / fs * n))
    return np.arange(max(centre - LOBE_BINS, 1), min(centre + LOBE_BINS, n // 2) + 1)


def _band_bins(n, fs, centre, band):
    frequencies = np.arange(n // 2 + 1) * fs / n
    return np.flatnonzero(np.abs(frequencies - centre) <= band / 2)


def _noise_band(n, fs, f_tone, band, centre):
    """The bins of the band outside the tone's lobe, which an SNDR counts as noise and distortion."""
    return np.setdiff1d(_band_bins(n, fs, centre, band), _tone_bins(n, fs, f_tone))


MIN_NOISE_BINS = 4  # band bins outside the tone's lobe that an SNDR needs


def noise_bins(n, fs, f_tone, band=4e6, centre=None):
    """How many bins of the band lie outside the tone's lobe for a record of n samples."""
    centre = fs / 4 if centre is None else centre
    return len(_noise_band(n, fs, f_tone, band, centre))


def tone_dbfs(bits, fs, f_tone, band=4e6, centre=None):
    """Power of the tone at f_tone (after sampling) against a full-scale sine, whose amplitude is the +/-1 levels.

    The tone must lie in the band; its power is the sum over its Hann main lobe.
    """
    centre = fs / 4 if centre is None else centre
    if abs(f_tone - centre) > band / 2:
        raise ValueError(f"the tone at {f_tone / 1e6:.3f} MHz lies outside the band")
    power = power_spectrum(bits)
    tone = power[_tone_bins(len(bits), fs, f_tone)].sum()
    if tone <= 0:
        raise ValueError("the record holds no tone")
    return 10 * np.log10(tone / 0.5)


def sndr_db(bits, fs, f_tone, band=4e6, centre=None):
    """Tone power over the rest of the band's power (noise and distortion), in dB."""
    centre = fs / 4 if centre is None else centre
    power = power_spectrum(bits)
    tone_bins = _tone_bins(len(bits), fs, f_tone)
    band_bins = _band_bins(len(bits), fs, centre, band)
    if not set(tone_bins) & set(band_bins):
        raise ValueError(f"the tone at {f_tone / 1e6:.3f} MHz lies outside the band")
    noise = power[_noise_band(len(bits), fs, f_tone, band, centre)].sum()
    if noise <= 0:
        raise ValueError("the band holds no noise, so the record is too short or not a bitstream")
    return 10 * np.log10(power[tone_bins].sum() / noise)
