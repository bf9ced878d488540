"""Figures from a whole-circuit run's DOUT waveform, printed as name = value."""

import argparse
import os
import sys

from .readout import BitstreamError, STEP, density_to_volts, read_bits, sinc2_mean, window_means

PERIOD = 1.0 / 3.072e6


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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m phasedchop.post")
    parser.add_argument("figure", choices=["error", "offset", "halfscale"])
    parser.add_argument("--input", type=float, default=0.0, help="DC input as a fraction of full scale")
    parser.add_argument("--cycles", type=int, required=True, help="clock cycles in the run")
    parser.add_argument("--first-edge", type=float, required=True, help="time of the first rising CLK edge (s)")
    parser.add_argument("--sample-after", type=float, default=160e-9, help="sampling instant after each edge (s)")
    parser.add_argument("--waveform", default="dout.txt")
    parser.add_argument("--window-ends", type=lambda text: [int(end) for end in text.split(",")], default=[],
                        help="also read the windows that end after these bit counts, commas between them")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--vref", type=float)
    args = parser.parse_args(argv)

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
    return 0


if __name__ == "__main__":
    sys.exit(main())
