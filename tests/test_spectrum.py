import numpy as np
import pytest

from phasedchop import BitstreamError
from phasedchop.model import Errors, simulate
from phasedchop.spectrum import (
    PolarityError,
    as_bipolar,
    coherent_frequency,
    largest_error,
    lowest,
    record_sndr_db,
    sndr_db,
    tone,
)

FS = 3.072e6
BAND = 20e3


@pytest.fixture(scope="module")
def modulator():
    samples = 1 << 14
    amplitude, frequency = tone(samples, vref=0.9)
    return simulate(Errors(), samples, amplitude, frequency), frequency


@pytest.mark.parametrize("sigma", [1e-3, 1e-2])
def test_known_sine_in_white_noise(sigma):
    # 2^18 samples keep about 1700 bins in band, so the noise estimate scatters by about 0.15 dB
    samples = 1 << 18
    frequency = coherent_frequency(samples)
    time = np.arange(samples) / FS
    sine = 0.5 * np.sin(2 * np.pi * frequency * time)
    noise = np.random.default_rng(11).normal(0.0, sigma, samples)
    expected = 10 * np.log10((0.5**2 / 2) / (sigma**2 * BAND / (FS / 2)))
    assert record_sndr_db(sine + noise, frequency) == pytest.approx(expected, abs=0.5)


def test_phase_of_the_input_is_followed():
    samples = 1 << 14
    frequency = coherent_frequency(samples)
    time = np.arange(samples) / FS
    shifted = 0.5 * np.sin(2 * np.pi * frequency * time + 2.0) + np.random.default_rng(3).normal(0, 1e-3, samples)
    assert record_sndr_db(shifted, frequency, phase=2.0) > 50
    with pytest.raises(PolarityError):
        record_sndr_db(shifted, frequency)


def test_modulator_bits_read_in_both_codings(modulator):
    bits, frequency = modulator
    bipolar = sndr_db(bits, frequency, samples=len(bits))
    assert bipolar > 70
    assert sndr_db((bits + 1) / 2, frequency) == pytest.approx(bipolar)


def test_swapped_polarity_is_rejected(modulator):
    bits, frequency = modulator
    with pytest.raises(PolarityError, match="inverted"):
        sndr_db(-bits, frequency)
    with pytest.raises(PolarityError):
        sndr_db(1 - (bits + 1) / 2, frequency)


def test_truncated_bitstream_is_rejected(modulator):
    bits, frequency = modulator
    with pytest.raises(BitstreamError, match="16383 bits, 16384 expected"):
        sndr_db(bits[:-1], frequency, samples=len(bits))


@pytest.mark.parametrize(
    "garble, message",
    [
        (lambda bits: np.where(np.arange(len(bits)) == 100, 0.0, bits), "neither"),
        (lambda bits: bits * 0.9, "neither"),
        (lambda bits: np.where(np.arange(len(bits)) == 7, np.nan, bits), "bit 7 is NaN"),
        (lambda bits: bits.reshape(2, -1), "one-dimensional"),
        (lambda bits: bits[:0], "empty"),
    ],
    ids=["three levels", "scaled", "nan", "two-dimensional", "empty"],
)
def test_garbled_bitstream_is_rejected(modulator, garble, message):
    bits, frequency = modulator
    with pytest.raises(BitstreamError, match=message):
        sndr_db(garble(bits), frequency)


def test_levels_are_kept():
    assert as_bipolar([0, 1, 1]).tolist() == [-1.0, 1.0, 1.0]
    assert as_bipolar([-1, 1, -1]).tolist() == [-1.0, 1.0, -1.0]


@pytest.mark.parametrize("level", [0, 1])
def test_stuck_bitstream_is_rejected(level):
    samples = 1 << 15
    with pytest.raises(BitstreamError, match="stuck"):
        sndr_db(np.full(samples, level), coherent_frequency(samples))


@pytest.mark.parametrize("order", [1, -1])
def test_lowest_sndr_of_corners(order):
    figures = dict(list({"tt": 77.1, "ss_cold": 71.4, "ff_hot": 74.9}.items())[::order])
    assert lowest(figures) == ("ss_cold", 71.4)


@pytest.mark.parametrize("order", [1, -1])
def test_lowest_of_a_sequence(order):
    values = [3.0, -2.0][::order]
    assert lowest(values)[1] == -2.0


@pytest.mark.parametrize("order", [1, -1])
def test_largest_error_keeps_its_sign(order):
    figures = dict(list({"tt": 0.105, "ss_cold": -0.457, "ff_hot": 0.142}.items())[::order])
    assert largest_error(figures) == ("ss_cold", -0.457)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_error_of_a_sequence(order):
    values = [0.2, 0.3][::order]
    assert largest_error(values)[1] == 0.3


@pytest.mark.parametrize("pick", [lowest, largest_error])
@pytest.mark.parametrize("values", [[], [1.0, float("nan")], [float("nan"), 1.0], {"tt": None}])
def test_picks_refuse_missing_figures(pick, values):
    with pytest.raises(ValueError):
        pick(values)
