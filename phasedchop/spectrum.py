"""In-band SNDR of a bitstream, its checks, and the worst-case picks across corners."""

import math
from collections.abc import Mapping

import numpy as np

from .loop import BAND, FS
from .readout import BitstreamError

TONE = 1e3
LEVEL_DBFS = -3.0
SIGNAL_BINS = 2
DC_BINS = 2


class PolarityError(BitstreamError):
    pass


def as_bipolar(bits, samples=None):
    """A bitstream of ±1 or of 0/1 as floats of ±1, after checking its length and levels."""
    bits = np.asarray(bits, dtype=float)
    if bits.ndim != 1:
        raise BitstreamError(f"bitstream must be one-dimensional, got shape {bits.shape}")
    if samples is not None and len(bits) != samples:
        raise BitstreamError(f"bitstream holds {len(bits)} bits, {samples} expected")
    if len(bits) == 0:
        raise BitstreamError("bitstream is empty")
    if np.isnan(bits).any():
        first = int(np.argmax(np.isnan(bits)))
        raise BitstreamError(f"bit {first} is NaN")
    levels = set(np.unique(bits).tolist())
    if levels <= {0.0, 1.0}:
        return 2.0 * bits - 1.0
    if levels <= {-1.0, 1.0}:
        return bits.copy()
    stray = sorted(levels - {-1.0, 1.0})
    raise BitstreamError(f"{len(levels)} bitstream levels are neither ±1 nor 0/1, for example {stray[:3]}")


def coherent_frequency(samples, target=TONE, fs=FS):
    """The frequency nearest to target with a whole number of cycles in the record."""
    return round(target * samples / fs) * fs / samples


def tone(samples, level_dbfs=LEVEL_DBFS, target=TONE, vref=1.0):
    """Amplitude and coherent frequency of the test sine."""
    return vref * 10 ** (level_dbfs / 20), coherent_frequency(samples, target)


def windowed_spectrum(record):
    """One-sided spectrum of a periodic-Hann-windowed record, in bins of fs / N."""
    samples = len(record)
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(samples) / samples)
    return np.fft.rfft(record * window)


def record_sndr_db(record, frequency, phase=0.0, band=BAND, fs=FS):
    """In-band SNDR of a record whose input was sin(2π f t + phase), t = n / fs.

    Harmonics count as noise. The bins next to DC and to the tone are left out, and
    the noise of the remaining bins is scaled up to the whole band. The tone must
    come out within 90 degrees of the input's phase, otherwise PolarityError is
    raised, because an inverted bitstream would read as well as a right one.
    """
    record = np.asarray(record, dtype=float)
    if record.ndim != 1 or not np.all(np.isfinite(record)):
        raise BitstreamError("record must be one-dimensional and finite")
    count = len(record)
    signal_bin = int(round(frequency * count / fs))
    band_bin = int(band * count / fs)
    if signal_bin - SIGNAL_BINS <= DC_BINS or signal_bin + SIGNAL_BINS > band_bin:
        raise ValueError(f"tone at bin {signal_bin} is too close to DC or the band edge ({band_bin})")

    spectrum = windowed_spectrum(record)
    power = np.abs(spectrum) ** 2

    # sign against the input
    # the periodic Hann window puts sin(2π k0 n / N + φ) at bin k0 as (N / 4j) exp(jφ)
    expected = np.exp(1j * phase) / 1j
    bearing = np.angle(spectrum[signal_bin] / expected)
    if abs(bearing) > np.pi / 2:
        raise PolarityError(
            f"tone at {frequency:.1f} Hz is {np.degrees(bearing):.0f} degrees from the input, "
            "so the bitstream is inverted or not the one driven"
        )

    # signal and in-band noise
    tone_bins = np.arange(signal_bin - SIGNAL_BINS, signal_bin + SIGNAL_BINS + 1)
    noise_bins = np.setdiff1d(np.arange(DC_BINS, band_bin + 1), tone_bins)
    signal = power[tone_bins].sum()
    noise = power[noise_bins].sum() * (band_bin + 1) / len(noise_bins)
    if not noise > 0:
        raise BitstreamError("no in-band noise, so the record cannot be a modulator's bitstream")
    return float(10 * np.log10(signal / noise))


def sndr_db(bits, frequency, samples=None, phase=0.0, band=BAND, fs=FS):
    """In-band SNDR of a checked bitstream (see as_bipolar and record_sndr_db)."""
    bits = as_bipolar(bits, samples)
    if np.all(bits == bits[0]):
        raise BitstreamError(f"bitstream is stuck at {bits[0]:+.0f}")
    return record_sndr_db(bits, frequency, phase, band, fs)


def _named(figures):
    items = list(figures.items()) if isinstance(figures, Mapping) else list(enumerate(figures))
    if not items:
        raise ValueError("no figures to pick from")
    for name, value in items:
        if value is None or not math.isfinite(value):
            raise ValueError(f"figure {name!r} is {value}, not a number")
    return items


def lowest(figures):
    """(name, value) of the least figure, from a mapping or a sequence (names are indices)."""
    return min(_named(figures), key=lambda item: item[1])


def largest_error(figures):
    """(name, value) of the figure farthest from zero, with its sign kept."""
    return max(_named(figures), key=lambda item: abs(item[1]))
