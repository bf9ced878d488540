"""Bitstream reader and the sinc-squared DC reading."""

import numpy as np

BOXCAR = 128
WINDOW = 2 * BOXCAR
STEP = 1.0 / BOXCAR**2


class BitstreamError(ValueError):
    pass


def read_waveform(path):
    """Two-column text (time, voltage) as written by ngspice's wrdata."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) < 2:
                raise BitstreamError(f"{path}:{number}: expected time and voltage")
            try:
                rows.append((float(fields[0]), float(fields[1])))
            except ValueError:
                raise BitstreamError(f"{path}:{number}: not a number: {line.strip()!r}") from None
    if len(rows) < 2:
        raise BitstreamError(f"{path}: no waveform")
    data = np.array(rows)
    # wrdata prints time to about 14 digits, so two rows of a long run can share a time
    steps = np.diff(data[:, 0])
    if np.any(steps < 0):
        number = int(np.argmax(steps < 0)) + 2
        raise BitstreamError(f"{path}: time runs backwards at row {number}")
    if data[-1, 0] <= data[0, 0]:
        raise BitstreamError(f"{path}: time does not increase")
    return data[:, 0], data[:, 1]


def sample_bits(time, voltage, start, period, count, vdd):
    """Sample a logic waveform once a period; a level between the thresholds is garbled."""
    instants = start + period * np.arange(count)
    if instants[-1] > time[-1] or instants[0] < time[0]:
        raise BitstreamError(
            f"waveform covers {time[0]:.4g} to {time[-1]:.4g} s, "
            f"{count} bits need {instants[0]:.4g} to {instants[-1]:.4g} s"
        )
    levels = np.interp(instants, time, voltage)
    high = levels > 0.7 * vdd
    low = levels < 0.3 * vdd
    undecided = ~(high | low)
    if np.any(undecided):
        first = int(np.argmax(undecided))
        raise BitstreamError(
            f"bit {first} at {instants[first]:.4g} s reads {levels[first]:.3f} V, "
            f"neither low nor high at VDD = {vdd} V"
        )
    return high.astype(int)


def read_bits(path, start, period, count, vdd):
    time, voltage = read_waveform(path)
    return sample_bits(time, voltage, start, period, count, vdd)


def sinc2_weights(boxcar=BOXCAR):
    """Two cascaded boxcars, 128 cycles each unless told, normalised to a unit sum."""
    if boxcar < 1:
        raise BitstreamError(f"a boxcar needs at least one cycle, got {boxcar}")
    ones = np.ones(boxcar)
    weights = np.convolve(ones, ones)
    return weights / weights.sum()


def sinc2_mean(bits, boxcar=BOXCAR):
    """Ones density over the last two boxcars of cycles, weighted by sinc squared."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or len(bits) < 2 * boxcar:
        raise BitstreamError(f"need at least {2 * boxcar} bits, got {bits.size}")
    if not np.all((bits == 0) | (bits == 1)):
        raise BitstreamError("bits must be 0 or 1")
    weights = sinc2_weights(boxcar)
    return float(np.dot(weights, bits[-len(weights):]))


def window_means(bits, ends):
    """Sinc-squared density of the windows that end after each count of bits."""
    bits = np.asarray(bits)
    means = []
    for end in ends:
        if end < WINDOW or end > len(bits):
            raise BitstreamError(f"a window ending after bit {end} needs {WINDOW} to {len(bits)} bits")
        means.append(sinc2_mean(bits[:end]))
    return means


def density_to_volts(density, vref):
    return (2.0 * density - 1.0) * vref


def worst(values):
    """The value farthest from zero; the first of equals."""
    values = list(values)
    if not values:
        raise ValueError("no values to pick from")
    return max(values, key=abs)
