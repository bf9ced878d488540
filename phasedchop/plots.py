"""Datasheet curves from a sign-off run's values and from the error model.

    python3 -m phasedchop.plots --values build/signoff/phasedchop/spec/values.csv --run "CI run of commit X"
"""

import argparse
import csv
import re
from dataclasses import replace
from pathlib import Path

import numpy as np

from . import model, model_bench, spectrum
from .loop import BAND, FS

CORNERS = ["tt", "ss_cold", "ff_hot"]
INPUTS = {"zero": 0.0, "function": 0.3, "stable": 0.7}
SAMPLES = 1 << 15
SEEDS = (1, 2, 3)
LEVELS = np.union1d(np.arange(-80.0, 0.1, 5.0), [-3.0])
TRANSFER_TICKS = [-0.1, -1e-3, -1e-5, 0.0, 1e-5, 1e-3, 0.1]
TRANSFER_POINTS = 12
TRANSFER_SAMPLES = model.SETTLE + 16384


class ValuesError(ValueError):
    pass


def pyplot():
    # imported on first use, so the readers run where only the test packages are installed
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot

    return matplotlib.pyplot


def read_values(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or not {"row", "where", "value"} <= set(rows[0]):
        raise ValuesError(f"{path}: no row, where and value columns")
    return rows


def offsets(rows):
    """Offset of each mismatch sample, by corner."""
    found = {corner: [] for corner in CORNERS}
    for row in rows:
        if row["row"] != "offset":
            continue
        match = re.fullmatch(r"(\w+) sample (\d+)", row["where"])
        if not match or match.group(1) not in found:
            raise ValuesError(f"offset row at {row['where']!r} names no corner and sample")
        found[match.group(1)].append(float(row["value"]))
    if not all(found.values()):
        raise ValuesError("the run holds no offset samples at " + ", ".join(c for c, v in found.items() if not v))
    return found


def reading_errors(rows):
    """Reading error in %FS of each whole-circuit DC run, as (input, corner, error)."""
    points = []
    for row in rows:
        if row["row"] == "function":
            points.append((INPUTS["function"], row["where"].split()[0], float(row["value"])))
        elif row["row"] == "stable":
            points.append((INPUTS["stable"], row["where"].split()[0], float(row["value"])))
        elif row["row"] == "offset_zero_mode":
            # zero mode reads in uV; 1 %FS is 9 mV
            points.append((INPUTS["zero"], row["where"].split()[0], float(row["value"]) / 9000.0))
    if not points:
        raise ValuesError("the run holds no function, stable or offset_zero_mode row")
    return points


def plot_offsets(found, run, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(5, 3.2))
    for position, corner in enumerate(CORNERS):
        values = found[corner]
        spread = np.linspace(-0.15, 0.15, len(values))
        axes.plot(position + spread, values, "o", markersize=4)
    axes.axhline(100, color="k", linestyle="--", linewidth=1)
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.set_ylabel("|offset| (uV)")
    axes.set_title(f"Core offset, 20 samples, extracted core\n{run}", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def plot_readings(points, run, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(5, 3.2))
    markers = {"tt": "o", "ss_cold": "s", "ff_hot": "^"}
    for corner in CORNERS:
        chosen = [(x, y) for x, c, y in points if c == corner]
        if chosen:
            x, y = zip(*chosen)
            axes.plot(x, y, markers[corner], label=corner)
    axes.axhline(0.5, color="k", linestyle="--", linewidth=1)
    axes.set_xlabel("DC input (fraction of full scale)")
    axes.set_ylabel("|reading error| (%FS)")
    axes.set_title(f"Whole circuit on transistors, extracted core\n{run}", fontsize=9)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def printed_figures(folder, bench="model"):
    """Figures that a command bench printed at each corner of a run, from its run folders.

    signoff keeps what the command printed in BENCH/CORNER/command.log under the run's
    spec folder. Every corner folder must hold that log, and every figure line must parse.
    """
    corners = sorted(path for path in (Path(folder) / bench).glob("*") if path.is_dir())
    if not corners:
        raise ValuesError(f"{folder}: no run folder of the {bench} bench")
    found = {}
    for corner in corners:
        log = corner / "command.log"
        if not log.exists():
            raise ValuesError(f"{log}: missing")
        values = {}
        for line in log.read_text().splitlines():
            match = FIGURE_LINE.match(line)
            if not match:
                continue
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ValuesError(f"{log}: {match.group(1)} reads {match.group(2)!r}") from None
        if not values:
            raise ValuesError(f"{log}: no figure")
        found[corner.name] = values
    return found


def worst_corner(figures, name="sndr_db"):
    """The corner whose model reads the lowest figure of that name."""
    readings = {corner: values[name] for corner, values in figures.items() if name in values}
    if not readings:
        raise ValuesError(f"no corner has a {name} figure")
    return spectrum.lowest(readings)[0]


def corner_errors(figures, corner):
    """The model's Errors at a corner, rebuilt from the model bench's figures there."""
    try:
        return model_bench.errors_from_figures(figures[corner])
    except (KeyError, ValueError) as error:
        raise ValuesError(f"the model figures at {corner} do not rebuild the model's errors: {error}") from None


def read_dcsweep(path):
    """Transistor DC points, by corner, from a `make dcsweep` results file.

    The first line is a comment naming the generator and its run, the second a
    header that starts corner,input_v,reading_v, and every further line one point
    with the differential input and the reading in volts, then any further columns.
    """
    with open(path) as handle:
        lines = [line.strip() for line in handle if line.strip()]
    if len(lines) < 3 or not lines[0].startswith("#"):
        raise ValuesError(f"{path}: needs a comment naming its run, a header and at least one point")
    header = lines[1].replace(" ", "").split(",")
    if header[:3] != ["corner", "input_v", "reading_v"]:
        raise ValuesError(f"{path}: header {lines[1]!r} does not start corner,input_v,reading_v")
    points = {}
    for number, line in enumerate(lines[2:], 3):
        fields = [field.strip() for field in line.split(",")]
        if len(fields) != len(header):
            raise ValuesError(f"{path}:{number}: expected {len(header)} fields")
        try:
            level, reading = float(fields[1]), float(fields[2])
        except ValueError:
            raise ValuesError(f"{path}:{number}: not a number: {line!r}") from None
        if not (np.isfinite(level) and np.isfinite(reading)):
            raise ValuesError(f"{path}:{number}: not finite")
        points.setdefault(fields[0], []).append((level, reading))
    return lines[0].lstrip("# "), points


def mean_sndr_db(errors, level_dbfs, samples, seeds):
    """SNDR with the noise power averaged over seeded records."""
    powers = [10 ** (-model.sndr_db(replace(errors, seed=seed), samples, level_dbfs) / 10) for seed in seeds]
    return -10 * np.log10(np.mean(powers))


def plot_spectrum(errors, label, path, samples=SAMPLES):
    amplitude, frequency = spectrum.tone(samples, vref=model.VREF)
    bits = model.simulate(errors, samples, amplitude, frequency)
    power = np.abs(spectrum.windowed_spectrum(bits)) ** 2
    full_scale = (samples / 4) ** 2
    frequencies = np.arange(len(power)) * FS / samples
    sndr = spectrum.sndr_db(bits, frequency)
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(5, 3.2))
    axes.semilogx(frequencies[1:], 10 * np.log10(power[1:] / full_scale + 1e-30), linewidth=0.6)
    axes.axvline(BAND, color="k", linestyle="--", linewidth=1)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("dBFS (Hann)")
    axes.set_ylim(-160, 5)
    axes.set_title(f"Error model, {label}\n1 kHz at -3 dBFS, seed {errors.seed}, SNDR {sndr:.1f} dB", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def plot_sndr_levels(errors, label, path, levels=LEVELS, samples=SAMPLES, seeds=SEEDS):
    sndr = [mean_sndr_db(errors, level, samples, seeds) for level in levels]
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(5, 3.2))
    axes.plot(levels, sndr, "o-", markersize=3)
    axes.set_xlabel("Input level (dBFS), 1 kHz")
    axes.set_ylabel("SNDR in 20 kHz (dB)")
    axes.grid(True, linewidth=0.3)
    axes.set_title(f"Error model, {label}\nnoise power averaged over seeds {seeds[0]} to {seeds[-1]}", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    return sndr


def transfer_levels(count=TRANSFER_POINTS, smallest=10e-6, largest=0.7 * model.VREF):
    magnitudes = np.geomspace(smallest, largest, count)
    return np.concatenate([-magnitudes[::-1], [0.0], magnitudes])


def plot_transfer(errors, label, path, sweep=None, levels=None, samples=TRANSFER_SAMPLES):
    """DC reading less input against input, noiseless model, transistor points on top."""
    quiet = replace(errors, noise_density=0.0)
    levels = transfer_levels() if levels is None else levels
    error_uv = [1e6 * (model.average_reading(quiet, level, samples) - level) for level in levels]
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(5, 3.2))
    axes.plot(levels, error_uv, "-o", linewidth=1, markersize=2, label="model, noiseless")
    run = None
    if sweep is not None:
        run, points = sweep
        markers = iter("osv^D")
        for corner in sorted(points):
            level, reading = np.array(points[corner]).T
            axes.plot(level, 1e6 * (reading - level), next(markers, "x"), markersize=4, label=f"transistors, {corner}")
    axes.set_xscale("symlog", linthresh=1e-5)
    axes.set_xticks(TRANSFER_TICKS, ["-100m", "-1m", "-10u", "0", "10u", "1m", "100m"])
    axes.set_xlabel("Differential DC input (V)")
    axes.set_ylabel("Reading less input (uV)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, title=run, title_fontsize=6)
    window = (samples - model.SETTLE) // 2 * 2
    axes.set_title(f"Error model, {label}\nsinc² over {window} clocks after {model.SETTLE}", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    return error_uv


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m phasedchop.plots")
    parser.add_argument("--values", required=True, help="values.csv of a signoff run of signoff/phasedchop.toml")
    parser.add_argument("--run", required=True, help="the run that made the values, printed on each plot")
    parser.add_argument("--runs", default="build/signoff/phasedchop/spec", help="the same run's spec folder, for the model bench's figures")
    parser.add_argument("--dcsweep", default="build/dcsweep/results.csv", help="transistor points of make dcsweep, if any")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)

    out = Path(args.out)
    rows = read_values(args.values)
    figures = printed_figures(args.runs)
    corner = worst_corner(figures)
    errors = corner_errors(figures, corner)
    label = f"{corner} (lowest SNDR), errors from {args.run}"
    sweep = read_dcsweep(args.dcsweep) if Path(args.dcsweep).exists() else None

    plot_offsets(offsets(rows), args.run, out / "offset.png")
    plot_readings(reading_errors(rows), args.run, out / "reading.png")
    plot_spectrum(errors, label, out / "spectrum.png")
    plot_sndr_levels(errors, label, out / "sndr_level.png")
    plot_transfer(errors, label, out / "transfer.png", sweep)
    print(f"curves at {corner} from {args.values}" + ("" if sweep else f"; no {args.dcsweep}, transfer drawn without transistor points"))


if __name__ == "__main__":
    main()
