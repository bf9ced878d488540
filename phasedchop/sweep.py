"""Transistor points of `make dcsweep`, collected from its run folders into one CSV."""

import argparse
import re
import sys
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ff_hot")
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class SweepError(ValueError):
    pass


def corner_of(folder):
    """Corner of a run folder that signoff named CORNER_PARAM_VALUE..."""
    for corner in sorted(CORNERS, key=len, reverse=True):
        if folder.name == corner or folder.name.startswith(corner + "_"):
            return corner
    raise SweepError(f"{folder}: no known corner in its name")


def collect(folder):
    """(corner, input in V, reading in V) of every run of the sweep, in folder order."""
    runs = sorted(path for path in Path(folder).iterdir() if path.is_dir())
    if not runs:
        raise SweepError(f"{folder}: no run folder")
    points = []
    for run in runs:
        log = run / "post.log"
        if not log.exists():
            raise SweepError(f"{log}: missing")
        figures = {}
        for line in log.read_text().splitlines():
            match = FIGURE_LINE.match(line)
            if match:
                try:
                    figures[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise SweepError(f"{log}: {match.group(1)} reads {match.group(2)!r}") from None
        if "input_uv" not in figures or "reading_uv" not in figures:
            raise SweepError(f"{log}: no input_uv and reading_uv")
        points.append((corner_of(run), figures["input_uv"] * 1e-6, figures["reading_uv"] * 1e-6))
    return points


def write(points, path, source):
    lines = [f"# written by phasedchop.sweep from {source}", "corner,input_v,reading_v"]
    lines += [f"{corner},{level:.9g},{reading:.9g}" for corner, level, reading in points]
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m phasedchop.sweep")
    parser.add_argument("folder", help="the dcsweep bench's folder of a signoff sim run")
    parser.add_argument("out", help="CSV for the datasheet's transfer curve")
    args = parser.parse_args(argv)
    try:
        points = collect(args.folder)
    except (SweepError, OSError) as error:
        print(f"phasedchop.sweep: {error}", file=sys.stderr)
        return 1
    write(points, args.out, args.folder)
    for corner, level, reading in points:
        print(f"{corner:8s} {level * 1e6:12.1f} uV in {reading * 1e6:12.1f} uV read {(reading - level) * 1e6:9.1f} uV off")
    return 0


if __name__ == "__main__":
    sys.exit(main())
