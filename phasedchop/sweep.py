"""Transistor points of `make dcsweep`, collected from its run folders into one CSV."""

import argparse
import re
import sys
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ff_hot")
TERMS = ("input_path", "dac", "virtual_ground", "core", "net", "c1")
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
    """(corner, input, reading, then the balance terms of TERMS) of every run of the sweep, in V, in folder order."""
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
        names = ["input_uv", "reading_uv"] + [f"{name}_uv" for name in TERMS]
        missing = [name for name in names if name not in figures]
        if missing:
            raise SweepError(f"{log}: no {', '.join(missing)}")
        points.append((corner_of(run),) + tuple(figures[name] * 1e-6 for name in names))
    return points


def write(points, path, source):
    header = ",".join(["corner", "input_v", "reading_v"] + [f"{name}_v" for name in TERMS])
    lines = [f"# written by phasedchop.sweep from {source}", header]
    lines += [",".join([point[0]] + [f"{value:.9g}" for value in point[1:]]) for point in points]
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
    for corner, level, reading, *terms in points:
        net = terms[TERMS.index("net")]
        print(f"{corner:8s} {level * 1e6:12.1f} uV in {reading * 1e6:12.1f} uV read {(reading - level) * 1e6:9.1f} uV off"
              f" {net * 1e6:9.1f} uV net of the balance")
    return 0


if __name__ == "__main__":
    sys.exit(main())
