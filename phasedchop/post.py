"""Figures from a whole-circuit run's DOUT waveform, printed as name = value."""

import argparse
import os
import sys

import numpy as np

from .readout import WINDOW, BitstreamError, STEP, density_to_volts, read_bits, sinc2_mean, window_means

PERIOD = 1.0 / 3.072e6
HALFSCALE_CLOCKS = 4096


def reading(args):
    vdd = float(os.environ.get("SIGNOFF_VDD", args.vdd or 0) or 0)
    vref = float(os.environ.get("SIGNOFF_VREF", args.vref or 0) or 0)
    if vdd <= 0 or vref <= 0:
        raise BitstreamError("VDD and VREF are not known (SIGNOFF_VDD, SIGNOFF_VREF)")
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, args.waveform)
    start = args.first_edge + args.sample_after
    bits = read_bits(path, start, PERIOD, args.cycles, vdd)
    density = sinc2_mean(bits)
    earlier = window_means(bits, args.window_ends)
    return density, density_to_volts(density, vref), vref, earlier


def mean_reading(bits, count, spacing):
    """Mean density of count sinc-squared readings whose windows end spacing bits apart, the last at the last bit.

    Returns the mean, the readings and the index of the first bit that they weigh.
    """
    bits = np.asarray(bits)
    if count < 1 or spacing < 1:
        raise BitstreamError(f"{count} readings {spacing} bits apart make no figure")
    span = WINDOW + (count - 1) * spacing
    if bits.ndim != 1 or len(bits) < span:
        raise BitstreamError(f"{count} readings {spacing} bits apart need {span} bits, got {bits.size}")
    ends = [len(bits) - (count - 1 - index) * spacing for index in range(count)]
    readings = window_means(bits, ends)
    return float(np.mean(readings)), readings, len(bits) - span + 1


def zero_figures(args):
    """Zero-mode offset, the mean of consecutive readings, printed with each reading."""
    vdd = float(os.environ.get("SIGNOFF_VDD", args.vdd or 0) or 0)
    vref = float(os.environ.get("SIGNOFF_VREF", args.vref or 0) or 0)
    if vdd <= 0 or vref <= 0:
        raise BitstreamError("VDD and VREF are not known (SIGNOFF_VDD, SIGNOFF_VREF)")
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), args.waveform)
    bits = read_bits(path, args.first_edge + args.sample_after, PERIOD, args.cycles, vdd)
    density, readings, first = mean_reading(bits, args.readings, args.spacing)
    volts = [density_to_volts(value, vref) * 1e6 for value in readings]
    mean = density_to_volts(density, vref) * 1e6
    lines = [
        f"offset_uv = {abs(mean):.1f}",
        f"mean_reading_uv = {mean:.1f}",
        f"spread_uv = {max(volts) - min(volts):.1f}",
        f"first_bit = {first}",
        f"window_start_us = {(args.first_edge + first * PERIOD) * 1e6:.2f}",
    ]
    lines += [f"reading_{index + 1}_uv = {value:.1f}" for index, value in enumerate(volts)]
    return lines


def halfscale_count(density):
    """Ones over the counter's 4096 clocks that a half-scale density implies."""
    return density * HALFSCALE_CLOCKS


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m phasedchop.post")
    parser.add_argument("figure", choices=["error", "offset", "halfscale", "zero"])
    parser.add_argument("--input", type=float, default=0.0, help="DC input as a fraction of full scale")
    parser.add_argument("--cycles", type=int, required=True, help="clock cycles in the run")
    parser.add_argument("--first-edge", type=float, required=True, help="time of the first rising CLK edge (s)")
    parser.add_argument("--sample-after", type=float, default=160e-9, help="sampling instant after each edge (s)")
    parser.add_argument("--waveform", default="dout.txt")
    parser.add_argument("--window-ends", type=lambda text: [int(end) for end in text.split(",")], default=[],
                        help="also read the windows that end after these bit counts, commas between them")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--vref", type=float)
    parser.add_argument("--readings", type=int, default=1, help="zero: consecutive readings in the mean")
    parser.add_argument("--spacing", type=int, default=128, help="zero: bits from one window end to the next")
    args = parser.parse_args(argv)

    if args.figure == "zero":
        try:
            lines = zero_figures(args)
        except (BitstreamError, OSError) as error:
            print(f"phasedchop.post: {error}", file=sys.stderr)
            return 1
        print("\n".join(lines))
        return 0

    try:
        density, volts, vref, earlier = reading(args)
    except (BitstreamError, OSError) as error:
        print(f"phasedchop.post: {error}", file=sys.stderr)
        return 1

    if args.figure == "error":
        print(f"reading_fs = {volts / vref:.6f}")
        print(f"error_pct_fs = {100.0 * abs(volts / vref - args.input):.4f}")
    elif args.figure == "offset":
        print(f"offset_uv = {abs(volts) * 1e6:.1f}")
        print(f"step_uv = {2 * vref * STEP * 1e6:.1f}")
        for end, mean in zip(args.window_ends, earlier):
            print(f"offset_end_{end}_uv = {density_to_volts(mean, vref) * 1e6:.1f}")
    else:
        print(f"density = {density:.6f}")
        print(f"density_error_pct = {100.0 * abs(density - 0.75) / 0.75:.4f}")
        print(f"count_4096 = {halfscale_count(density):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
