"""Charge balance of integrator 1's summing nodes over a reading window, each term in V at the input."""

import math
from pathlib import Path

import numpy as np

from .readout import BitstreamError

NAMES = ("dac_diff", "sum_diff", "c1_diff")
INPUT_NAMES = ("input_diff", "ladder_diff")
RC_NAMES = ("r1_ohm", "r1t_ohm", "c1_f")
TERMS = ("input_path", "dac", "virtual_ground", "core")


class BalanceError(BitstreamError):
    pass


def read_vectors(path):
    """wrdata columns under their names (wr_vecnames), one time column (wr_singlescale)."""
    path = Path(path)
    if not path.exists():
        raise BalanceError(f"{path}: missing")
    with open(path) as handle:
        header = handle.readline().split()
        if not header or header[0] != "time":
            raise BalanceError(f"{path}: the first line names no time column")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise BalanceError(f"{path}: not a table of numbers ({error})") from None
    if data.shape[0] < 2:
        raise BalanceError(f"{path}: no waveform")
    if data.shape[1] != len(header):
        raise BalanceError(f"{path}: {data.shape[1]} columns under {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise BalanceError(f"{path}: a value is not finite")
    time = data[:, 0]
    steps = np.diff(time)
    if np.any(steps < 0):
        raise BalanceError(f"{path}: time runs backwards at row {int(np.argmax(steps < 0)) + 3}")
    if time[-1] <= time[0]:
        raise BalanceError(f"{path}: time does not increase")
    return time, {name: data[:, index] for index, name in enumerate(header) if index}


def read_rc(path):
    """R1, R1t and C1 of the run's corner, as the deck wrote them."""
    path = Path(path)
    if not path.exists():
        raise BalanceError(f"{path}: missing")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        name, _, text = line.partition("=")
        try:
            values[name.strip()] = float(text)
        except ValueError:
            raise BalanceError(f"{path}:{number}: not name = number: {line.strip()!r}") from None
    for name in RC_NAMES:
        value = values.get(name)
        if value is None or not math.isfinite(value) or value <= 0:
            raise BalanceError(f"{path}: no positive {name}")
    return values


def integral(time, values, start, stop):
    """Trapezoidal integral over the simulator's timepoints, ends interpolated."""
    points, levels = clipped(time, values, start, stop)
    return float(np.sum(np.diff(points) * (levels[1:] + levels[:-1]) / 2))


def clipped(time, values, start, stop):
    """The simulator's timepoints inside start to stop, with both ends interpolated."""
    if start < time[0] or stop > time[-1]:
        raise BalanceError(f"the window {start:.6g} to {stop:.6g} s runs past the waveform's {time[0]:.6g} to {time[-1]:.6g} s")
    inside = slice(np.searchsorted(time, start, side="right"), np.searchsorted(time, stop, side="left"))
    points = np.concatenate(([start], time[inside], [stop]))
    levels = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return points, levels


def triangle(points, start, stop):
    """The sinc-squared weight of a window in continuous time, two cascaded boxcars of half its span, unit area."""
    half = (stop - start) / 2
    return np.clip(1 - np.abs(points - start - half) / half, 0, None) / half


def weighted_mean(time, values, start, stop):
    """Mean of the trapezoidal waveform under the triangular weight, exact for its linear pieces."""
    middle = (start + stop) / 2
    total = 0.0
    for low, high in ((start, middle), (middle, stop)):
        points, levels = clipped(time, values, low, high)
        weights = triangle(points, start, stop)
        step = np.diff(points)
        total += float(np.sum(step * (2 * levels[:-1] * weights[:-1] + levels[:-1] * weights[1:]
                                      + levels[1:] * weights[:-1] + 2 * levels[1:] * weights[1:]) / 6))
    return total


def bit_weights(count):
    """Weight of each of count equal clock intervals under the triangular weight, summing to 1."""
    bounds = np.linspace(0.0, 1.0, count + 1)
    area = np.where(bounds <= 0.5, 2 * bounds**2, 1 - 2 * (1 - bounds) ** 2)
    return np.diff(area)


def dac_crossings(time, dac, bits, edges, period):
    """Zero crossing of the differential DAC output after each clock whose bit changes.

    Returns the delays after CLK and whether each edge rises. A one drives the
    output to -VREF, so a one after a zero must fall and a zero after a one rise.
    """
    delays, rising = [], []
    for index in range(1, len(bits)):
        if bits[index] == bits[index - 1]:
            continue
        up = bits[index] == 0
        lower, upper = np.searchsorted(time, [edges[index], edges[index] + period / 2])
        lower = max(lower - 1, 0)
        segment = dac[lower:upper + 1]
        crossed = (segment[:-1] < 0) & (segment[1:] >= 0) if up else (segment[:-1] > 0) & (segment[1:] <= 0)
        if upper >= len(time) or not np.any(crossed):
            raise BalanceError(
                f"the DAC output does not {'rise' if up else 'fall'} through zero within half a clock of "
                f"{edges[index]:.6g} s, where the bit goes to {bits[index]}"
            )
        at = lower + int(np.argmax(crossed))
        fraction = -dac[at] / (dac[at + 1] - dac[at])
        crossing = time[at] + fraction * (time[at + 1] - time[at])
        delays.append(crossing - edges[index])
        rising.append(up)
    if not delays:
        raise BalanceError("no DAC edge in the window")
    return np.array(delays), np.array(rising)


def balance(time, vectors, bits, first_edge, period, first, count, vref, r1c1, ideal_input, input_gain=1.0):
    """Terms of the charge balance over bits first to first + count - 1, in V at the input.

    Every term is a mean under the window's sinc-squared weight, the triangle of
    two cascaded boxcars, so C1's state at the window's ends weighs nothing and
    the net reads as the sinc-squared reading does.

    bits[k] is the bit latched at the CLK edge first_edge + k period. input_gain
    refers the input path's current to R1 (R1 over R1t for the ladder path).
    """
    bits = np.asarray(bits)
    if first < 1 or count < 2 or first + count > len(bits):
        raise BalanceError(f"a window of {count} bits from bit {first} does not fit {len(bits)} bits")
    names = [name for name in INPUT_NAMES if name in vectors]
    if len(names) != 1:
        raise BalanceError(f"expected one input column of {', '.join(INPUT_NAMES)}, got {sorted(vectors)}")
    missing = [name for name in NAMES if name not in vectors]
    if missing:
        raise BalanceError(f"no {', '.join(missing)} column")

    # dac edges of the window and the clock before it
    edges = first_edge + period * np.arange(len(bits))
    end = first_edge + (first + count) * period
    if edges[first - 1] < time[0] or end > time[-1]:
        raise BalanceError(f"the window {edges[first - 1]:.6g} to {end:.6g} s runs past the waveform's {time[0]:.6g} to {time[-1]:.6g} s")
    part = slice(first - 1, first + count)
    delays, rising = dac_crossings(time, vectors["dac_diff"], bits[part], edges[part], period)
    delay = float(np.median(delays))

    start = edges[first] + delay
    stop = start + count * period
    mean = {name: weighted_mean(time, vectors[name], start, stop) for name in (names[0], "dac_diff", "sum_diff")}
    reading = float(np.dot(bit_weights(count), 2 * bits[first:first + count] - 1)) * vref

    # C1's part of the charge, r1c1 times the weighted mean of its voltage's slope,
    # which by parts is minus the mean of the voltage under the weight's slope
    middle = (start + stop) / 2
    halves = integral(time, vectors["c1_diff"], start, middle) - integral(time, vectors["c1_diff"], middle, stop)
    c1_term = -r1c1 * 4 * halves / (stop - start) ** 2

    carried = input_gain * (mean[names[0]] - mean["sum_diff"]) + mean["dac_diff"] - mean["sum_diff"]
    terms = {
        "input_path": input_gain * mean[names[0]] - (input_gain - 1) * mean["sum_diff"] - ideal_input,
        "dac": mean["dac_diff"] + reading,
        "virtual_ground": -2 * mean["sum_diff"],
        "c1": c1_term,
    }
    terms["core"] = -carried - terms["c1"]
    terms["net"] = sum(terms[name] for name in TERMS)
    terms["reading_error"] = reading - ideal_input
    terms["dac_delay"] = delay
    terms["dac_delay_max"] = float(delays.max())
    terms["r1c1"] = r1c1
    terms["dac_skew"] = (
        float(np.median(delays[rising]) - np.median(delays[~rising])) if rising.any() and (~rising).any() else math.nan
    )
    return terms


def figures(terms):
    """name = value lines of a balance, the terms in uV."""
    lines = [f"{name}_uv = {terms[name] * 1e6:.2f}" for name in TERMS + ("net", "c1", "reading_error")]
    lines.append(f"dac_delay_ns = {terms['dac_delay'] * 1e9:.3f}")
    lines.append(f"dac_delay_max_ns = {terms['dac_delay_max'] * 1e9:.3f}")
    if math.isfinite(terms["dac_skew"]):
        lines.append(f"dac_skew_ps = {terms['dac_skew'] * 1e12:.2f}")
    lines.append(f"r1c1_ns = {terms['r1c1'] * 1e9:.4f}")
    return lines


def run_balance(folder, waveform, rc_file, bits, first_edge, period, first, count, vref, ideal_input):
    """The balance of a run folder's waveform and R1, C1 file."""
    rc = read_rc(Path(folder) / rc_file)
    time, vectors = read_vectors(Path(folder) / waveform)
    gain = rc["r1_ohm"] / rc["r1t_ohm"] if "ladder_diff" in vectors else 1.0
    return balance(time, vectors, bits, first_edge, period, first, count, vref, rc["r1_ohm"] * rc["c1_f"], ideal_input, gain)
