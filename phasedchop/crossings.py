"""Each leaf block's shortest bench at the crossings of the supply and temperature ranges."""

import argparse
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/phasedchop.toml"
CORE_CONFIG = "signoff/integ1_core.toml"
GENERATOR = "phasedchop/crossings.py"


@dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    vdd: float
    temp: float
    passives: str
    about: str


CROSSINGS = [
    Crossing("ss_cold", "ss", 1.62, -40, "high", "slow devices cold at low supply (the locked corner)"),
    Crossing("ff_hot_low_vdd", "ff", 1.62, 125, "low", "fast devices hot at low supply"),
    Crossing("ss_cold_fast_rc", "ss", 1.62, -40, "low", "slow devices with fast passives, cold"),
    Crossing("ss_hot_fast_rc", "ss", 1.62, 125, "low", "slow devices with fast passives, hot"),
    Crossing("ff_cold_slow_rc", "ff", 1.98, -40, "high", "fast devices with slow passives, cold"),
    Crossing("ff_hot_slow_rc", "ff", 1.98, 125, "high", "fast devices with slow passives, hot"),
]

# The loop benches run in seconds, so they also take every supply and temperature
# end for each process, the passives following the transistors. Corners that equal
# a sign-off corner or a crossing above are left out.
GRID = [
    Crossing(f"{process}_{supply}_{heat}", process, vdd, temp, passives, f"{process} at {vdd:g} V, {temp:g} C")
    for process, passives in (("tt", "nominal"), ("ss", "high"), ("ff", "low"))
    for supply, vdd in (("low", 1.62), ("high", 1.98))
    for heat, temp in (("cold", -40), ("hot", 125))
    if (process, vdd, temp) not in {("ss", 1.62, -40), ("ff", 1.98, 125), ("ff", 1.62, 125)}
]
SIGNOFF_CORNERS = ["tt", "ss_cold", "ff_hot"]

# shortest bench of each leaf cell; the core's loops run from its own configuration
BENCHES = {
    "core_loop": ["integ1_core"],
    "integ1_loop": ["integ1_core"],
    "ota1_loop": ["ota1", "chopper"],
    "ota2_loop": ["ota2"],
    "quantizer_offset": ["strongarm", "srlatch"],
    "dac": ["retimer", "dac"],
    "delay": ["delay_cell", "clockgen"],
    "halfscale": ["testmux", "cmref", "bias"],
}

CORE_BENCHES = {"core_loop", "integ1_loop"}
LOOP_BENCHES = {"core_loop", "integ1_loop", "ota1_loop", "ota2_loop"}

UNITS = {"deg": "deg", "mhz": "MHz", "pct": "%", "mv": "mV", "uv": "uV", "ohm": "ohm", "ua": "uA", "ns": "ns", "db": "dB"}


@dataclass
class Run:
    values: dict = field(default_factory=dict)
    fault: str = ""


@dataclass
class Limit:
    low: float = None
    high: float = None
    unit: str = ""
    statistic: str = ""

    def text(self):
        if self.low is not None and self.high is not None:
            words = f"{self.low:g} to {self.high:g}"
        elif self.low is not None:
            words = f"≥ {self.low:g}"
        else:
            words = f"≤ {self.high:g}"
        return f"{self.statistic} {words}" if self.statistic else words

    def missed(self, value):
        # signoff fails a value that meets a lone max only by being negative, and so does this table
        if self.statistic:
            return False
        if self.low is not None and value < self.low:
            return True
        if self.high is not None and (value > self.high or self.low is None and value < 0):
            return True
        return False


def corner_toml(crossing):
    passives = [] if crossing.passives == "nominal" else [f'res = "{crossing.passives}"', f'cap = "{crossing.passives}"']
    return "\n".join([
        "[[corner]]",
        f'name = "{crossing.name}"',
        f'process = "{crossing.process}"',
        f"vdd = {crossing.vdd}",
        f"temp = {crossing.temp}",
        *passives,
        "params = {vref = 0.9}",
        "",
    ])


def write_config(folder, base=CONFIG):
    # ss_cold is already a corner of the locked file, and a corner may not be given twice
    path = folder / f"{Path(base).stem}.crossings.toml"
    added = [corner_toml(crossing) for crossing in CROSSINGS + GRID if crossing.name != "ss_cold"]
    path.write_text(f'include = "{base}"\n\n' + "\n".join(added))
    return path


def corners_of(bench):
    names = [crossing.name for crossing in CROSSINGS]
    if bench in LOOP_BENCHES:
        names += [name for name in SIGNOFF_CORNERS if name not in names] + [crossing.name for crossing in GRID]
    return names


def read_limits(path=CONFIG):
    config = tomllib.loads((ROOT / path).read_text())
    included = config.get("include", [])
    limits = {}
    for other in [included] if isinstance(included, str) else included:
        limits.update(read_limits(other))
    for row in config.get("spec", []):
        if row.get("stretch"):
            continue
        limit = limits.setdefault(row["figure"], Limit())
        if "min" in row:
            limit.low = row["min"] if limit.low is None else max(limit.low, row["min"])
        if "max" in row:
            limit.high = row["max"] if limit.high is None else min(limit.high, row["max"])
        limit.unit = row.get("unit", limit.unit)
        limit.statistic = row.get("statistic", limit.statistic)
    return limits


def parse_summary(text, bench):
    """Runs by corner from the lines that signoff sim prints, 'BENCH CORNER: name=value, ...'."""
    runs = {}
    for line in text.splitlines():
        match = re.fullmatch(rf"{re.escape(bench)} (\w+): (.*)", line.strip())
        if not match:
            continue
        pairs = [re.fullmatch(r"(\w+)=(\S+)", word) for word in match[2].split(", ")]
        if not all(pairs):
            runs[match[1]] = Run(fault=match[2])
            continue
        run = Run()
        for pair in pairs:
            try:
                value = float(pair[2])
            except ValueError:
                value = None
            run.values[pair[1]] = value if value is not None and math.isfinite(value) else None
        runs[match[1]] = run
    return runs


def unit_of(figure, limits):
    if figure in limits and limits[figure].unit:
        return limits[figure].unit
    return UNITS.get(figure.rsplit("_", 1)[-1], "")


def cell(run, name, limit):
    if run.fault:
        return "failed (run)"
    value = run.values.get(name)
    if name not in run.values:
        return "failed (not printed)"
    if value is None:
        return "failed (none)"
    if limit and limit.missed(value):
        return f"**{value:.5g} miss**"
    return f"{value:.5g}"


def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(map(str, widths)))
    lines.append("")
    for row in [header, *rows]:
        lines += [f"   {'*' if index == 0 else ' '} - {text}".rstrip() for index, text in enumerate(row)]
    return lines + [""]


def minutes(seconds):
    return f"{seconds / 60:.1f} min"


def result_rows(results, limits, names, benches):
    rows = []
    for bench in benches:
        runs = results[bench]
        figures = [figure.split(".", 1)[1] for figure in limits if figure.startswith(bench + ".")]
        for run in runs.values():
            figures += [name for name in run.values if name not in figures]
        for name in figures:
            figure = f"{bench}.{name}"
            limit = limits.get(figure)
            rows.append([figure, unit_of(figure, limits), limit.text() if limit else "no row", *[cell(runs[corner], name, limit) for corner in names]])
    return rows


def document(results, times, limits, cores=2):
    names = [crossing.name for crossing in CROSSINGS]
    lines = [
        f".. Generated by `make crossings` ({GENERATOR}). Edit the generator, not this file.",
        "",
        "Crossings",
        "=========",
        "",
        "The three sign-off corners (tt, ss_cold and ff_hot) move supply, temperature and",
        "process together. The specification allows a supply of 1.62 to 1.98 V at any",
        "temperature from -40 to 125 C, and the poly resistors and MIM capacitors of SKY130",
        "have their own corners. Before the corners count as closed, each leaf block's",
        "shortest bench is run once at the crossings below, without mismatch samples.",
        "These runs are not part of CI.",
        "",
    ]
    lines += list_table(
        ["Corner", "Process", "VDD (V)", "Temperature (C)", "Resistors and capacitors", "Meaning"],
        [[c.name, c.process, f"{c.vdd:g}", f"{c.temp:g}", c.passives, c.about] for c in CROSSINGS],
        [16, 8, 8, 10, 12, 30],
    )
    lines += [
        "The loop benches take seconds, so they also run at the sign-off corners and at",
        "each end of the supply and temperature ranges for every process, with the passives",
        "following the transistors (nominal at tt, high at ss, low at ff). Those corners are",
        "named process, supply and temperature (ss_high_hot is ss at 1.98 V and 125 C).",
        "",
        "VREF is 0.9 V at every crossing. The corners other than ss_cold are added by",
        "configurations under build/crossings that include the project's configurations,",
        "so the locked limits and the CI configurations are left as they are.",
        "",
        "Benches",
        "-------",
        "",
        "Every bench is run with ``signoff sim``, integ1_core from its extracted layout with",
        "parallel fingers merged and every other block from its schematic, so each figure",
        "repeats exactly. ota1_loop simulates the schematic OTA1, so its margins are not",
        "those of the drawn core. core_loop and integ1_loop run from the drawn core's own",
        "configuration and simulate the extracted core. core_loop breaks the differential",
        "loop at the core's summing-node pins, and integ1_loop breaks both loops at the",
        "NMOS cascode sources inside the core, with integrator 1 loaded as in phasedchop.",
        "The whole-circuit benches take several CPU minutes each, so testmux, cmref and",
        "bias are covered by one of them, halfscale.",
        "",
    ]
    lines += list_table(
        ["Bench", "Leaf cells", "Wall time", "CPU time"],
        [[bench, ", ".join(BENCHES[bench]), minutes(times[bench][0]), minutes(times[bench][1])] for bench in results],
        [20, 30, 10, 10],
    )
    lines += [
        "Results",
        "-------",
        "",
        "A limit is taken from the specification rows of the sign-off configurations. A",
        "value outside it is marked as a miss. A figure that a run did not print, and",
        "every figure of a run that failed, is marked as failed. The limit on a spread of",
        "mismatch samples (sigma) is shown but not applied, because a crossing is one run",
        "without mismatch.",
        "",
    ]
    rows = result_rows(results, limits, names, list(results))
    lines += list_table(["Figure", "Unit", "Limit", *names], rows, [24, 6, 10, *[10] * len(names)])
    loops = [bench for bench in results if bench in LOOP_BENCHES]
    grid = [name for name in SIGNOFF_CORNERS if name not in names] + [crossing.name for crossing in GRID]
    if loops:
        lines += ["The loop benches at the other sign-off corners and over the supply and temperature ends:", ""]
        more = result_rows(results, limits, grid, loops)
        lines += list_table(["Figure", "Unit", "Limit", *grid], more, [24, 6, 10, *[8] * len(grid)])
        rows += more
    failures = [(bench, corner, run.fault) for bench, runs in results.items() for corner, run in runs.items() if run.fault]
    if failures:
        lines += ["Runs that failed:", ""]
        lines += [f"- {bench} at {corner}: {fault}" for bench, corner, fault in failures]
        lines.append("")
    wall, cpu = (sum(spent[index] for spent in times.values()) for index in (0, 1))
    lines += [f"The runs took {minutes(wall)} of wall time and {minutes(cpu)} of CPU, with {cores} cores a bench.", ""]
    misses = sum(text.endswith(" miss**") for row in rows for text in row)
    failed = sum(text.startswith("failed") for row in rows for text in row)
    return "\n".join(lines), misses, failed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m phasedchop.crossings")
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--doc", default="doc/crossings.rst")
    parser.add_argument("--cores", type=int, default=2, help="cores for each bench's signoff sim")
    parser.add_argument("benches", nargs="*", default=list(BENCHES))
    args = parser.parse_args(argv)
    os.chdir(ROOT)
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    configs = {base: write_config(folder, base) for base in (CONFIG, CORE_CONFIG)}

    # one signoff sim a bench, no mismatch samples
    results, times = {}, {}
    for bench in args.benches:
        start, before = time.monotonic(), os.times()
        config = configs[CORE_CONFIG if bench in CORE_BENCHES else CONFIG]
        names = corners_of(bench)
        command = ["signoff", "sim", str(config), bench, "--corner", ",".join(names), "--samples", "0", "-j", str(args.cores), "--out", str(folder / bench)]
        print(" ".join(command), flush=True)
        done = subprocess.run(command, capture_output=True, text=True)
        (folder / f"{bench}.log").write_text(done.stdout + done.stderr)
        print(done.stdout + done.stderr, end="", flush=True)
        runs = parse_summary(done.stdout, bench)
        last = (done.stdout + done.stderr).strip().splitlines()[-1:] or [f"exit status {done.returncode}"]
        for name in names:
            runs.setdefault(name, Run(fault=f"no figures printed ({last[0]})"))
        results[bench] = runs
        after = os.times()
        times[bench] = (time.monotonic() - start, after.children_user + after.children_system - before.children_user - before.children_system)

    limits = {**read_limits(CONFIG), **read_limits(CORE_CONFIG)}
    text, misses, failed = document(results, times, limits, args.cores)
    Path(args.doc).write_text(text)
    print(f"crossings: {misses} misses, {failed} failed figures, written to {args.doc}")
    return 1 if misses or failed else 0


if __name__ == "__main__":
    sys.exit(main())
