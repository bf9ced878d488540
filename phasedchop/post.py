"""Figures from a whole-circuit run's DOUT waveform, printed as name = value."""

import argparse
import os
import sys

import numpy as np

from . import balance
from .readout import (
    STEP,
    WINDOW,
    BitstreamError,
    density_to_volts,
    read_bits,
    read_waveform,
    sinc2_mean,
    window_means,
)

PERIOD = 1.0 / 3.072e6
HALFSCALE_CLOCKS = 4096


def run_inputs(args):
    """VDD, VREF and the waveform's path of the run that signoff started, or of the arguments."""
    vdd = float(os.environ.get("SIGNOFF_VDD", args.vdd or 0) or 0)
    vref = float(os.environ.get("SIGNOFF_VREF", args.vref or 0) or 0)
    if vdd <= 0 or vref <= 0:
        raise BitstreamError("VDD and VREF are not known (SIGNOFF_VDD, SIGNOFF_VREF)")
    return vdd, vref, os.path.join(os.environ.get("SIGNOFF_DIR", "."), args.waveform)


def reading(args):
    vdd, vref, path = run_inputs(args)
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
    """Zero-mode offset, the mean of consecutive readings, with the long reading after settling and its balance."""
    vdd, vref, path = run_inputs(args)
    bits = read_bits(path, args.first_edge + args.sample_after, PERIOD, args.cycles, vdd)
    density, readings, first = mean_reading(bits, args.readings, args.spacing)
    if first <= args.settle:
        raise BitstreamError(f"the first reading opens at bit {first}, before the {args.settle} bits of settling end")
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

    span = long_window(args.cycles, args.settle)
    long = density_to_volts(sinc2_mean(bits[-span:], span // 2), vref)
    lines += [
        f"long_cycles = {span}",
        f"long_reading_uv = {long * 1e6:.1f}",
        f"long_offset_uv = {abs(long) * 1e6:.1f}",
        f"long_step_uv = {2 * vref / (span // 2) ** 2 * 1e6:.2f}",
    ]
    if args.balance:
        terms = balance.run_balance(
            os.environ.get("SIGNOFF_DIR", "."), args.balance, args.rc, bits, args.first_edge, PERIOD,
            len(bits) - span, span, vref, 0.0,
        )
        lines += balance.figures(terms)
    return lines


def long_window(cycles, settle):
    """Cycles after settling, in whole quarters so that each half is two equal boxcars."""
    span = (cycles - settle) // 4 * 4
    if span < 2 * WINDOW:
        raise BitstreamError(f"{cycles} cycles leave {cycles - settle} after settling, {2 * WINDOW} needed")
    return span


def halfscale_count(density):
    """Ones over the counter's 4096 clocks that a half-scale density implies."""
    return density * HALFSCALE_CLOCKS


def whole_cycles(path, first_edge, sample_after):
    """Clock cycles whose sampling instant the waveform covers."""
    time, _ = read_waveform(path)
    return int(np.floor((time[-1] - first_edge - sample_after) / PERIOD)) + 1


NODES = ["x1p", "x1n", "x2p", "x2n", "sp", "sn", "xp", "xn", "cm65", "cm80", "ib1", "ib2"]
PAIRS = [("x1", "x1p", "x1n"), ("x2", "x2p", "x2n"), ("sum", "sp", "sn"), ("vg", "xp", "xn")]


def read_nodes(path):
    """wrdata columns of the sweep's slow nodes, a time column before each, on one grid."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(NODES):
        raise BitstreamError(f"{path}: {data.shape[1]} columns, {2 * len(NODES)} expected")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise BitstreamError(f"{path}: time does not increase")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(NODES)}


def node_drift(path, first_edge, span_start, span):
    """Mean of each slow node over the two halves of the long window, and the change, in uV."""
    time, nodes = read_nodes(path)
    middle = first_edge + (span_start + span / 2) * PERIOD
    edges = [first_edge + span_start * PERIOD, middle, first_edge + (span_start + span) * PERIOD]
    if edges[-1] > time[-1] + PERIOD:
        raise BitstreamError(f"{path}: ends at {time[-1]:.4g} s, before the long window does")
    halves = [(time >= edges[0]) & (time < edges[1]), (time >= edges[1]) & (time < edges[2])]
    signals = {name: nodes[name] for name in ("cm65", "cm80", "ib1", "ib2")}
    for name, plus, minus in PAIRS:
        signals[f"{name}_diff"] = nodes[plus] - nodes[minus]
        signals[f"{name}_cm"] = (nodes[plus] + nodes[minus]) / 2
    figures = {}
    for name, signal in signals.items():
        first, second = (signal[half].mean() * 1e6 for half in halves)
        figures[f"{name}_drift_uv"] = second - first
    return figures


def sweep(args):
    """Long-window reading after settling, its two halves and consecutive 256-cycle readings, in uV."""
    vdd, vref, path = run_inputs(args)
    start = args.first_edge + args.sample_after
    cycles = args.cycles or whole_cycles(path, args.first_edge, args.sample_after)
    bits = read_bits(path, start, PERIOD, cycles, vdd)

    span = long_window(cycles, args.settle)
    long = bits[-span:]
    figures = {
        "cycles": cycles,
        "window_cycles": span,
        "reading_uv": density_to_volts(sinc2_mean(long, span // 2), vref) * 1e6,
        "first_half_uv": density_to_volts(sinc2_mean(long[: span // 2], span // 4), vref) * 1e6,
        "second_half_uv": density_to_volts(sinc2_mean(long[span // 2:], span // 4), vref) * 1e6,
        "step_uv": 2 * vref / (span // 2) ** 2 * 1e6,
    }
    figures["drift_uv"] = figures["second_half_uv"] - figures["first_half_uv"]

    # bit at the chopper edges, which come on the clk falling edge of every 8th cycle from the first
    signs = 2 * bits - 1
    at_edge = np.arange(cycles) % args.chopper_cycles == 0
    for name, part in (("first", slice(cycles - span, cycles - span // 2)), ("second", slice(cycles - span // 2, cycles))):
        figures[f"edge_bit_{name}_half"] = float(signs[part][at_edge[part]].mean())
    level = os.environ.get("SIGNOFF_UIN", args.input)
    if level is not None:
        figures["input_uv"] = float(level) * vref * 1e6
        figures["error_uv"] = figures["reading_uv"] - figures["input_uv"]
    ends = range(WINDOW, cycles + 1, WINDOW)
    for end, mean in zip(ends, window_means(bits, ends)):
        figures[f"window_end_{end}_uv"] = density_to_volts(mean, vref) * 1e6
    if args.nodes:
        nodes = os.path.join(os.environ.get("SIGNOFF_DIR", "."), args.nodes)
        figures.update(node_drift(nodes, args.first_edge, cycles - span, span))
    if args.balance:
        if "input_uv" not in figures:
            raise BitstreamError("the balance needs the input (SIGNOFF_UIN or --input)")
        terms = balance.run_balance(
            os.environ.get("SIGNOFF_DIR", "."), args.balance, args.rc, bits, args.first_edge, PERIOD,
            cycles - span, span, vref, figures["input_uv"] * 1e-6,
        )
        for line in balance.figures(terms):
            name, _, value = line.partition(" = ")
            figures[name] = float(value)
    return figures


def segment_starts(count, segment, offset):
    """First bit of each segment: the first from the run's first clock, each later one after a change."""
    if count < 1 or segment < 1 or offset < 0:
        raise BitstreamError(f"{count} segments of {segment} clocks make no figure")
    return [0] + [offset + index * segment for index in range(1, count)]


def settling(bits, starts, spacing=16, hold=WINDOW, tolerance=1, last=WINDOW):
    """Settled density, settling time in clocks and settled spread in steps of each segment.

    The settled density is the sinc-squared reading of the segment's last bits
    (two boxcars of last / 2). The settling time runs from the segment's start
    to the end of the window after which every 256-bit reading, windows ending
    every spacing bits, stays within tolerance steps of it. The spread is the
    range of those settled readings. The last segment ends with the bits.
    """
    bits = np.asarray(bits)
    if spacing < 1 or tolerance <= 0:
        raise BitstreamError(f"windows {spacing} clocks apart within {tolerance} steps make no figure")
    if last < WINDOW or last % 2:
        raise BitstreamError(f"a settled reading over {last} clocks is shorter than a window or odd")
    bounds = list(starts) + [len(bits)]
    results = []
    for index, (start, end) in enumerate(zip(bounds, bounds[1:]), 1):
        if end - start < last:
            raise BitstreamError(f"segment {index} holds {end - start} clocks, its settled reading needs {last}")
        settled = sinc2_mean(bits[end - last:end], last // 2)
        ends = [end_bit for end_bit in range(start + spacing, end + 1, spacing) if end_bit >= WINDOW]
        if ends[-1] != end:
            ends.append(end)
        readings = np.array(window_means(bits, ends))
        outside = np.flatnonzero(np.abs(readings - settled) > tolerance * STEP * (1 + 1e-9))
        first = outside[-1] + 1 if outside.size else 0
        settled_from = ends[first]
        if end - settled_from < hold:
            raise BitstreamError(
                f"segment {index} is too short to settle: its readings stay within {tolerance:g} steps "
                f"of the settled reading only over its last {end - settled_from} clocks, {hold} needed"
            )
        spread = (readings[first:].max() - readings[first:].min()) / STEP
        results.append((settled, settled_from - start, spread))
    return results


def modes(args):
    """Reading and settling time of each segment of a mode-change run, in uV, clocks and us."""
    names = [name for name in (args.names or "").split(",") if name]
    if not names:
        raise BitstreamError("name each segment with --names")
    # a run at --at segment=N passes N on to the post script
    segment = float(os.environ.get("SIGNOFF_SEGMENT", args.segment))
    if segment != int(segment):
        raise BitstreamError(f"a segment of {segment} clocks is not a whole number of clocks")
    segment = int(segment)
    starts = segment_starts(len(names), segment, args.offset)
    cycles = args.cycles or args.offset + len(names) * segment
    vdd, vref, path = run_inputs(args)
    bits = read_bits(path, args.first_edge + args.sample_after, PERIOD, cycles, vdd)
    results = settling(bits, starts, args.spacing, args.hold, args.tolerance, args.last)

    figures = {}
    for index, (name, (density, clocks, spread)) in enumerate(zip(names, results), 1):
        figures[f"reading_{index}_{name}_uv"] = density_to_volts(density, vref) * 1e6
        figures[f"settle_{index}_{name}_clocks"] = clocks
        figures[f"settle_{index}_{name}_us"] = clocks * PERIOD * 1e6
        figures[f"spread_{index}_{name}_uv"] = spread * 2 * vref * STEP * 1e6

    # the first segment starts at the first clock, not at a change
    changes = [clocks for _, clocks, _ in results[1:]]
    if changes:
        figures["settle_max_clocks"] = max(changes)
        figures["settle_max_us"] = max(changes) * PERIOD * 1e6
    figures["step_uv"] = 2 * vref * STEP * 1e6
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m phasedchop.post")
    parser.add_argument("figure", choices=["error", "offset", "halfscale", "zero", "sweep", "modes"])
    parser.add_argument("--input", type=float, help="DC input as a fraction of full scale")
    parser.add_argument("--cycles", type=int, help="clock cycles in the run; a sweep takes all that the waveform covers")
    parser.add_argument("--settle", type=int, default=256, help="cycles left out of the long window")
    parser.add_argument("--chopper-cycles", type=int, default=8, help="clock cycles between chopper edges")
    parser.add_argument("--nodes", help="a sweep's slow nodes as written by wrdata, for their drift over the long window")
    parser.add_argument("--balance", help="the summing-node vectors on the simulator's timepoints, for the charge balance of the long window")
    parser.add_argument("--rc", default="integ1_rc.txt", help="R1, R1t and C1 at the corner, as the deck wrote them")
    parser.add_argument("--first-edge", type=float, required=True, help="time of the first rising CLK edge (s)")
    parser.add_argument("--sample-after", type=float, default=160e-9, help="sampling instant after each edge (s)")
    parser.add_argument("--waveform", default="dout.txt")
    parser.add_argument("--window-ends", type=lambda text: [int(end) for end in text.split(",")], default=[],
                        help="also read the windows that end after these bit counts, commas between them")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--vref", type=float)
    parser.add_argument("--readings", type=int, default=1, help="zero: consecutive readings in the mean")
    parser.add_argument("--spacing", type=int, help="bits from one window end to the next (zero: 128, modes: 16)")
    parser.add_argument("--segment", type=int, default=768, help="modes: clocks from one change to the next")
    parser.add_argument("--offset", type=int, default=5, help="modes: first bit after the first change, less one segment")
    parser.add_argument("--names", help="modes: each segment's mode, commas between them")
    parser.add_argument("--hold", type=int, default=WINDOW, help="modes: settled clocks that a segment must end with")
    parser.add_argument("--tolerance", type=float, default=1, help="modes: steps that a settled reading may stray")
    parser.add_argument("--last", type=int, default=WINDOW, help="modes: clocks at a segment's end that give its settled reading")
    args = parser.parse_args(argv)
    if args.figure not in ("sweep", "modes") and args.cycles is None:
        parser.error("--cycles is needed")
    if args.spacing is None:
        args.spacing = 16 if args.figure == "modes" else 128

    if args.figure in ("modes", "sweep"):
        try:
            figures = modes(args) if args.figure == "modes" else sweep(args)
        except (BitstreamError, OSError, ValueError) as error:
            print(f"phasedchop.post: {error}", file=sys.stderr)
            return 1
        for name, value in figures.items():
            print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.3f}")
        return 0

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
        print(f"error_pct_fs = {100.0 * abs(volts / vref - (args.input or 0.0)):.4f}")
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
