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


def _window(n):
    return np.hanning(n + 2)[1:-1]


def power_spectrum(bits):
    """One-sided power of each bin, scaled so that a sine of amplitude A sums to A^2/2 over its lobe."""
    bits = _check(bits)
    window = _window(len(bits))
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
    """The bins of the band outside the tone's lobe, whose noise the tone's fit leaves untouched."""
    return np.setdiff1d(_band_bins(n, fs, centre, band), _tone_bins(n, fs, f_tone))


MIN_NOISE_BINS = 4  # band bins outside the tone's lobe that an SNDR needs


def noise_bins(n, fs, f_tone, band=4e6, centre=None):
    """How many bins of the band lie outside the tone's lobe for a record of n samples."""
    centre = fs / 4 if centre is None else centre
    return len(_noise_band(n, fs, f_tone, band, centre))


def _check_band(f_tone, band, centre):
    if abs(f_tone - centre) > band / 2:
        raise ValueError(f"the tone at {f_tone / 1e6:.3f} MHz lies outside the band")


def tone_dbfs(bits, fs, f_tone, band=4e6, centre=None):
    """Power of the tone at f_tone (after sampling) against a full-scale sine, whose amplitude is the +/-1 levels.

    The tone must lie in the band; its power is the sum over its Hann main lobe.
    """
    centre = fs / 4 if centre is None else centre
    _check_band(f_tone, band, centre)
    power = power_spectrum(bits)
    tone = power[_tone_bins(len(bits), fs, f_tone)].sum()
    if tone <= 0:
        raise ValueError("the record holds no tone")
    return 10 * np.log10(tone / 0.5)


def _fit_tone(bits, fs, f_tone):
    """Amplitude of the sine at f_tone and the record less that sine, from a Hann-weighted least-squares fit.

    The weights keep the large out-of-band noise of a bitstream out of the fit, which the slow sidelobes of
    an unweighted fit let in.
    """
    bits = _check(bits)
    n = len(bits)
    phase = 2 * np.pi * np.mod(f_tone / fs * np.arange(n), 1.0)
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones(n)])
    root = np.sqrt(_window(n))
    weights = np.linalg.lstsq(basis * root[:, None], bits * root, rcond=None)[0]
    return float(np.hypot(weights[0], weights[1])), bits - basis @ weights


def sndr_db(bits, fs, f_tone, band=4e6, centre=None):
    """Tone power over the rest of the band's power (noise and distortion), in dB.

    The tone is fitted at f_tone and taken out of the record before the band is summed, so a tone between
    bins leaks nothing into the noise.
    """
    centre = fs / 4 if centre is None else centre
    _check_band(f_tone, band, centre)
    bits = _check(bits)
    n = len(bits)
    if noise_bins(n, fs, f_tone, band, centre) < MIN_NOISE_BINS:
        raise ValueError(f"{n} samples leave too few bins of the band outside the tone for its noise")
    amplitude, residual = _fit_tone(bits, fs, f_tone)
    tone = amplitude ** 2 / 2
    band_power = power_spectrum(residual)[_band_bins(n, fs, centre, band)]
    noise = band_power.sum()
    # eps of the record's power is below any bitstream's noise and above the rounding of the fit
    floor = np.finfo(float).eps * np.mean(bits ** 2)
    if tone <= floor:
        raise ValueError("the record holds no tone")
    if noise <= floor:
        raise ValueError("the band holds no noise, so the record is not a bitstream")
    # A tone away from f_tone stays in the residual as a line whose lobe holds more than the fitted tone.
    # Noise spreads over the band: at an SNDR of 10 dB its largest lobe stays some 14 dB below the tone
    # on 4096 samples. A tone e bins (under 0.8) from f_tone passes but reads at most -20 log10(0.89 e) dB,
    # 41 dB at 0.01 bin, so f_tone must hold to a small part of a bin.
    lobes = np.convolve(band_power, np.ones(2 * LOBE_BINS + 1), mode="same")
    if lobes.max() > tone:
        raise ValueError(f"the band holds a line stronger than the tone at {f_tone / 1e6:.4f} MHz, "
                         "so the record's tone is not at that frequency")
    return 10 * np.log10(tone / noise)
