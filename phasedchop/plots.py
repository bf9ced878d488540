"""Datasheet curves from a sign-off run's values and from the error model.

    python3 -m phasedchop.plots --values build/signoff/phasedchop/spec/values.csv --run "CI run of commit X"
"""

import argparse
import csv
import re
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from . import model
from .loop import BAND, FS
from .spectrum import tone, windowed_spectrum

CORNERS = ["tt", "ss_cold", "ff_hot"]
INPUTS = {"zero": 0.0, "function": 0.3, "stable": 0.7}


class ValuesError(ValueError):
    pass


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


def plot_spectrum(path, samples=1 << 15):
    amplitude, frequency = tone(samples, vref=model.VREF)
    errors = model.Errors()
    bits = model.simulate(errors, samples, amplitude, frequency)
    spectrum = np.abs(windowed_spectrum(bits)) ** 2
    full_scale = (samples / 4) ** 2
    frequencies = np.arange(len(spectrum)) * FS / samples
    sndr = model.sndr_db(errors, samples)
    figure, axes = plt.subplots(figsize=(5, 3.2))
    axes.semilogx(frequencies[1:], 10 * np.log10(spectrum[1:] / full_scale + 1e-30), linewidth=0.6)
    axes.axvline(BAND, color="k", linestyle="--", linewidth=1)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("dBFS (Hann)")
    axes.set_ylim(-160, 5)
    axes.set_title(f"Error model, ideal loop, 1 kHz at -3 dBFS, SNDR {sndr:.1f} dB", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m phasedchop.plots")
    parser.add_argument("--values", required=True, help="values.csv of a signoff run of signoff/phasedchop.toml")
    parser.add_argument("--run", required=True, help="the run that made the values, printed on each plot")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)

    out = Path(args.out)
    rows = read_values(args.values)
    plot_offsets(offsets(rows), args.run, out / "offset.png")
    plot_readings(reading_errors(rows), args.run, out / "reading.png")
    plot_spectrum(out / "spectrum.png")


if __name__ == "__main__":
    main()
