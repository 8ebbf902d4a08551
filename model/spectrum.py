"""Spectra of the bitstream and the figures read from them."""

import math

import numpy as np

CLOCK = 2.56e6
BAND = 10e3
# the Hann window spreads DC over bins 0 and 1, so the band starts at bin 3 (117 Hz for 2^16 points)
FIRST_BIN = 3


def check(samples):
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < 64:
        raise ValueError(f"need a one-dimensional record of at least 64 samples, not shape {samples.shape}")
    if not np.all(np.isfinite(samples)):
        raise ValueError("the record holds a value that is not a finite number")
    return samples


def power(samples):
    """One-sided power in each bin with a periodic Hann window. A sine of amplitude A sums to A^2 / 2 over its
    bins, and white noise of variance s^2 to s^2 over all bins."""
    samples = check(samples)
    count = len(samples)
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    spectrum = np.abs(np.fft.rfft(samples * window)) ** 2
    spectrum *= 2 / (count * np.sum(window ** 2))
    spectrum[0] /= 2
    if count % 2 == 0:
        spectrum[-1] /= 2
    return spectrum


def coherent_bin(frequency, count, clock=CLOCK):
    """The odd bin nearest to frequency, so that the tone has a whole number of periods in the record."""
    near = frequency * count / clock
    candidates = [2 * math.floor(near / 2) + 1, 2 * math.floor(near / 2) - 1, 2 * math.floor(near / 2) + 3]
    return min((bin for bin in candidates if bin > 0), key=lambda bin: abs(bin - near))


def band_bins(count, clock=CLOCK, band=BAND):
    last = int(math.floor(band * count / clock))
    return np.arange(FIRST_BIN, last + 1)


def sndr(samples, tone_bin, clock=CLOCK, band=BAND):
    """Signal to noise and distortion in dB in the band, with the tone in bins tone_bin - 1 to tone_bin + 1."""
    spectrum = power(samples)
    bins = band_bins(len(spectrum) * 2 - 2, clock, band)
    if not bins[0] + 1 <= tone_bin <= bins[-1] - 1:
        raise ValueError(f"tone bin {tone_bin} is not inside the band, bins {bins[0]} to {bins[-1]}")
    tone = np.abs(bins - tone_bin) <= 1
    signal = spectrum[bins[tone]].sum()
    rest = spectrum[bins[~tone]].sum()
    if signal <= 0 or rest <= 0:
        raise ValueError("no tone or no noise in the band")
    return 10 * math.log10(signal / rest)


def spur_dbfs(samples, frequency, clock=CLOCK):
    """Power of a tone at frequency in dB against a full-scale sine. The tone need not be coherent, so the
    seven bins around it are summed, which hold all but a small part of a Hann-windowed tone."""
    spectrum = power(samples)
    count = len(spectrum) * 2 - 2
    centre = int(round(frequency * count / clock))
    if not 3 <= centre < len(spectrum) - 3:
        raise ValueError(f"{frequency} Hz lies outside the spectrum")
    found = spectrum[centre - 3:centre + 4].sum()
    if found <= 0:
        raise ValueError(f"nothing at {frequency} Hz")
    return 10 * math.log10(found / 0.5)
