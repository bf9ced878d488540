"""Error model at one corner, with every block figure it takes simulated at that corner first.

Run by signoff as the command of bench model, from the project's root, with the run's
header, netlist, corner and VREF in SIGNOFF_* variables. Only figure lines go to stdout.
The input noise is an estimate from .noise of integrator 1 with its resistors, taken with
the chopper held, because ngspice's .noise cannot follow a running chopper. The blocks are
simulated without a mismatch draw, so the comparator offset and the chopper residual are
their systematic parts.
"""

import math
import os
import re
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from .loop import PERIOD, VREF, Loop
from .model import Errors, dc_transfer, dr_db, sndr_db

NGSPICE_MINUTES = 5

# top of the dead-zone search in benches/model_comparator.sp
ZONE_TOP = 1e-2

# edge charge: 80 clocks of a fixed pattern from 2 us, read from clock 16 on, 100 Mohm across C1
EDGE_START = 2e-6
EDGE_CLOCKS = 80
EDGE_FIRST = 16
EDGE_LEAK_OHM = 100e6

# budgets of the DC transfer: DAC skew, charge loss, and the edge density near zero
BUDGET_SKEW = 3e-12
BUDGET_LOSS = 0.015e-2
EDGE_DENSITY = 0.72
TRANSFER_INPUTS = {
    **{f"{sign}{size}uv": factor * size * 1e-6 for size in (10, 30, 100, 300) for sign, factor in (("p", 1), ("m", -1))},
    "p05fs": 0.5 * VREF,
    "m05fs": -0.5 * VREF,
}

# starts of the noiseless loop, X1 and X2 displaced by 1 mV in 16 directions
STARTS = [(1e-3 * math.cos(math.pi * k / 8), 1e-3 * math.sin(math.pi * k / 8)) for k in range(16)]

FIGURES = [
    "rc_scale", "ota1_gain_db", "ota1_gbw_mhz", "ota2_gain_db", "ota2_gbw_mhz", "noise_nv_rthz", "edge_loss_pct",
    "comparator_offset_uv", "dead_zone_rise_uv", "dead_zone_fall_uv", "dac_high_ppm", "dac_low_ppm", "input_gain_ppm", "dac_delay_ns", "dac_skew_ns",
    "chopper_offset_uv",
]

LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    pass


def subcircuits(path):
    text = Path(path).read_text()
    return {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", text, flags=re.IGNORECASE | re.MULTILINE)}


def includes(root, netlist, cells):
    """Include lines for the schematic cells the netlist does not define."""
    defined = subcircuits(netlist)
    return "\n".join(f".include {root}/spice/{cell}.spice" for cell in cells if cell not in defined)


def bench_deck(root, name, header, netlist, cells, values=None):
    """benches/NAME.sp with this run's models and cells after its title line and values over its defaults.

    A .param given again later wins in ngspice, so the values go last, before .end.
    """
    title, _, body = (Path(root) / "benches" / f"{name}.sp").read_text().partition("\n")
    body = body.rstrip()
    if not body.lower().endswith("\n.end"):
        raise BenchError(f"benches/{name}.sp does not end with .end")
    lines = [title, f".include {header}", f".include {netlist}", includes(root, netlist, cells), body[: -len(".end")].rstrip()]
    lines += [f".param {key} = {value}" for key, value in (values or {}).items()]
    return "\n".join(lines + [".end", ""])


def ngspice(deck, name, directory):
    path = directory / f"{name}.sp"
    log = directory / f"{name}.log"
    path.write_text(deck)
    try:
        result = subprocess.run(
            ["ngspice", "-b", str(path)],
            cwd=directory,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            text=True,
            timeout=NGSPICE_MINUTES * 60,
        )
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{name}: ngspice ran past {NGSPICE_MINUTES} minutes") from error
    log.write_text(result.stdout)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    return result.stdout


def figures(output, names, source):
    found = {}
    for line in output.splitlines():
        match = LINE.match(line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    for name in names:
        if name not in found or not math.isfinite(found[name]):
            raise BenchError(f"{source}: no finite value of {name}")
    return found


def crossings(time, signal):
    """Times of the zero crossings of signal, each with its sign of travel."""
    index = np.nonzero(np.sign(signal[:-1]) * np.sign(signal[1:]) < 0)[0]
    share = signal[index] / (signal[index] - signal[index + 1])
    return time[index] + share * (time[index + 1] - time[index]), np.sign(signal[index + 1])


def edge_delays(times, edges, senses):
    """Delay of each edge after the last clock time before it, split by the edge's sense."""
    delays = {1: [], -1: []}
    for edge, direction in zip(edges, senses):
        earlier = times[times < edge]
        if len(earlier):
            delays[direction].append(edge - earlier[-1])
    return delays


def dac_edges(waveform, vdd):
    """DAC edge delays after CLK, and the retimer clock's lead over the comparator clock."""
    data = np.loadtxt(waveform)
    if data.ndim != 2 or data.shape[1] != 8:
        raise BenchError(f"dac: {waveform} holds {data.shape} values, 4 vectors expected")
    time, clock, comparator_clock, retimer_clock, dac = (data[:, 0], *data[:, 1::2].T)
    clock_times, clock_sense = crossings(time, clock - vdd / 2)
    rises = clock_times[clock_sense > 0]

    # the first dac edge follows the reset state of the retimer
    edges, sense = crossings(time, dac)
    delays = edge_delays(rises, edges[1:], sense[1:])
    if len(delays[1]) < 3 or len(delays[-1]) < 3:
        raise BenchError(f"dac: {len(delays[1])} rising and {len(delays[-1])} falling edges, 3 of each needed")
    for values in delays.values():
        if np.ptp(values) > 1e-9:
            raise BenchError(f"dac: edge delays of one sense spread by {np.ptp(values) * 1e9:.2f} ns")

    # retimer clock against comparator clock, both rising through half supply
    leads = []
    for signal in (comparator_clock, retimer_clock):
        times, senses = crossings(time, signal - vdd / 2)
        leads.append(times[senses > 0])
    count = min(len(leads[0]), len(leads[1]))
    if count < 3:
        raise BenchError(f"dac: {count} clock rises of clks and clkr, 3 needed")
    decision_time = float(np.mean(leads[1][:count] - leads[0][:count]))
    if not 0 < decision_time < PERIOD / 2:
        raise BenchError(f"dac: clkr rises {decision_time * 1e9:.2f} ns after clks")

    rise, fall = np.mean(delays[1]), np.mean(delays[-1])
    return {"delay": float((rise + fall) / 2), "skew": float(rise - fall), "decision_time": decision_time}


def white_density(path):
    """White part of a held input-noise spectrum, fitted as white + flicker / f + b f^2 in power."""
    data = np.loadtxt(path)
    if data.ndim != 2 or len(data) < 10:
        raise BenchError(f"integrators: {path} holds no noise spectrum")
    frequency, power = data[:, 0], data[:, 1] ** 2
    terms = np.column_stack([np.ones_like(frequency), 1 / frequency, frequency**2])
    white = np.linalg.lstsq(terms, power, rcond=None)[0][0]
    if not white > 0:
        raise BenchError(f"integrators: the noise fit gives a white power of {white:.3g}")
    return float(np.sqrt(white))


def edge_loss(waveforms, c1):
    """Charge lost at each chopper edge as a fraction of one clock's charge, from two pattern phases.

    Each waveform is X1 of integrator 1 with the bit toggling every clock, the chopper
    edges on the clocks of one bit in the first and of the other in the second. X1 is
    read every 8 clocks, before the clock whose middle holds an edge, and its drift
    per edge, less the known leak, is set against the slope that the edge interrupts.
    A drift that does not change sign with the bit is not counted.
    """
    losses = []
    for waveform in waveforms:
        data = np.loadtxt(waveform)
        if data.ndim != 2 or data.shape[1] < 2:
            raise BenchError(f"edge: {waveform} holds no waveform")
        time, x1 = data[:, 0], data[:, 1]
        clocks = np.arange(EDGE_FIRST, EDGE_CLOCKS, 8)
        starts = EDGE_START + clocks * PERIOD
        if starts[-1] + 8 * PERIOD > time[-1]:
            raise BenchError(f"edge: {waveform} ends at {time[-1]:.4g} s")
        levels = np.interp(starts - 2e-9, time, x1)
        drift = np.polyfit(clocks, levels, 1)[0] * 8
        inside = (time >= starts[0]) & (time <= starts[-1])
        drift += np.mean(x1[inside]) * 8 * PERIOD / (EDGE_LEAK_OHM * c1)
        slope = np.mean((np.interp(starts + 150e-9, time, x1) - np.interp(starts + 60e-9, time, x1)) / 90e-9)
        losses.append(-drift / (slope * PERIOD))
    if not np.all(np.isfinite(losses)):
        raise BenchError(f"edge: losses {losses} are not finite")
    return float(np.mean(losses))


def environment():
    """Project root, run folder, header, netlist and VDD of the run that signoff started."""
    directory = Path(os.environ["SIGNOFF_DIR"])
    directory.mkdir(parents=True, exist_ok=True)
    return Path.cwd(), directory, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"])


def corner_figures(root, directory, header, netlist, vdd):
    """Block figures at the run's corner, in the units that the bench prints."""

    # integrators
    deck = bench_deck(root, "model_integrators", header, netlist, ["ota1", "chopper", "integ1_core", "ota2", "integ1", "integ2"])
    names = ["r1_ohm", "c1_f", "ota1_gain_db", "ota1_fu_hz", "ota2_gain_db", "ota2_fu_hz", "held_density"]
    ac = figures(ngspice(deck, "integrators", directory), names, "integrators")
    ac["chopped_density"] = white_density(directory / "noise_spectrum.txt")

    # dac edges behind the retimer clock, then the levels
    cells = ["clockgen", "delay_cell", "strongarm", "srlatch", "retimer", "dac"]
    ngspice(bench_deck(root, "model_dac_edges", header, netlist, cells), "dac_edges", directory)
    dac = dac_edges(directory / "dac_edges.txt", vdd)
    deck = bench_deck(root, "model_dac_levels", header, netlist, ["dac"])
    levels = figures(ngspice(deck, "dac_levels", directory), ["high", "low", "input"], "dac_levels")

    # comparator offset, then the dead zone on each side of it at the retimer clock
    decision = dac["decision_time"]
    deck = bench_deck(root, "model_comparator", header, netlist, ["strongarm", "srlatch", "retimer"], {"decision": f"{decision:.4e}"})
    names = ["offset_v", "dead_zone_rise_v", "dead_zone_fall_v"]
    comparator = figures(ngspice(deck, "comparator", directory), names, "comparator")
    zones = {sense: comparator[f"dead_zone_{sense}_v"] for sense in ("rise", "fall")}
    for sense, zone in zones.items():
        if zone >= 0.99 * ZONE_TOP:
            raise BenchError(f"comparator: {ZONE_TOP * 1e3:.0f} mV of {sense} input is not decided when the retimer clocks")

    # chopper residual of the drawn core
    deck = bench_deck(root, "model_chopper", header, netlist, ["ota1", "chopper", "integ1_core", "delay_cell", "clockgen"])
    core = figures(ngspice(deck, "chopper", directory), ["core_offset_v"], "chopper")

    # charge lost at the chopper edges, with the edges on either bit
    cells = ["ota1", "chopper", "integ1_core", "delay_cell", "clockgen", "retimer", "dac", "integ1"]
    waveforms = []
    for shift in (0, 1):
        ngspice(bench_deck(root, "model_edge", header, netlist, cells, {"shift": shift}), f"edge_{shift}", directory)
        waveforms.append((directory / "edge.txt").replace(directory / f"edge_{shift}.txt"))
    loss = edge_loss(waveforms, ac["c1_f"])

    rc = ac["r1_ohm"] * ac["c1_f"] / (Loop().r1 * Loop().c1)
    return {
        "ota1_gain_db": ac["ota1_gain_db"],
        "ota1_gbw_mhz": ac["ota1_fu_hz"] / 1e6,
        "ota2_gain_db": ac["ota2_gain_db"],
        "ota2_gbw_mhz": ac["ota2_fu_hz"] / 1e6,
        "noise_nv_rthz": ac["chopped_density"] * 1e9,
        "held_noise_nv_rthz": ac["held_density"] * 1e9,
        "edge_loss_pct": 100 * loss,
        "rc_scale": rc,
        "comparator_offset_uv": comparator["offset_v"] * 1e6,
        "decision_time_ns": decision * 1e9,
        "dead_zone_rise_uv": zones["rise"] * 1e6,
        "dead_zone_fall_uv": zones["fall"] * 1e6,
        "dead_zone_uv": min(zones.values()) * 1e6,
        "dac_high_ppm": levels["high"] * 1e6,
        "dac_low_ppm": levels["low"] * 1e6,
        "input_gain_ppm": levels["input"] * 1e6,
        "dac_delay_ns": dac["delay"] * 1e9,
        "dac_skew_ns": dac["skew"] * 1e9,
        # the loop reads u less the input that nulls the core's output
        "chopper_offset_uv": -core["core_offset_v"] * 1e6,
    }


def errors_from_figures(figures):
    """Errors of the loop from the model bench's figures, keyed as printed or as BENCH.NAME in values.csv.

    The comparator's two dead zones are the inputs past its offset that leave q where it
    was at the retimer clock, after a falling and after a rising decision. Where they
    differ, the undecided comparator reads one level rather than holding the last, so
    the model holds the last bit only inside the smaller zone (printed as dead_zone_uv)
    and moves its offset by the difference: an undecided falling decision reads a one.
    """
    values = {name.removeprefix("model."): float(value) for name, value in figures.items()}
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise BenchError(f"no model figure {', '.join(missing)}")
    for name in FIGURES:
        if not math.isfinite(values[name]):
            raise BenchError(f"model figure {name} is {values[name]}")

    # every RC of the loop scaled as R1 C1 is at the corner
    loop = replace(Loop().scaled(values["rc_scale"]), delay=values["dac_delay_ns"] * 1e-9 / PERIOD)
    rise, fall = values["dead_zone_rise_uv"] * 1e-6, values["dead_zone_fall_uv"] * 1e-6
    return Errors(
        loop=loop,
        gain1=10 ** (values["ota1_gain_db"] / 20),
        gbw1=values["ota1_gbw_mhz"] * 1e6,
        gain2=10 ** (values["ota2_gain_db"] / 20),
        gbw2=values["ota2_gbw_mhz"] * 1e6,
        comparator_offset=values["comparator_offset_uv"] * 1e-6 - fall + rise,
        dead_zone=min(rise, fall),
        dac_high=values["dac_high_ppm"] * 1e-6,
        dac_low=values["dac_low_ppm"] * 1e-6,
        input_gain=values["input_gain_ppm"] * 1e-6,
        skew=values["dac_skew_ns"] * 1e-9 / PERIOD,
        chopper_offset=values["chopper_offset_uv"] * 1e-6,
        edge_loss=values["edge_loss_pct"] / 100,
        noise_density=values["noise_nv_rthz"] * 1e-9,
    )


def corner_errors(root, directory, header, netlist, vdd):
    """Errors of the loop at the run's corner from block simulations, and the figures behind them."""
    measured = corner_figures(root, directory, header, netlist, vdd)
    return errors_from_figures(measured), measured


def transfer_limit(level):
    """Budgeted DC-transfer error at an input of level volts: DAC skew, charge loss, 2 uV and 0.01 %."""
    return VREF * BUDGET_SKEW * EDGE_DENSITY / PERIOD + BUDGET_LOSS * (VREF + abs(level)) / 8 + 2e-6 + 1e-4 * abs(level)


def transfer_figures(errors, starts=STARTS):
    """Zero-input reading and DC-transfer errors of the noiseless model in uV, and their worst ratio to the limit.

    The noiseless loop is chaotic, so a reading from one start moves by more than the row
    can spare when a block figure moves in its last digit. Every figure is the mean over
    the fixed starts, and the ratio's scatter is the standard deviation of one start's ratio.
    """
    levels = list(TRANSFER_INPUTS.values())
    zeros, deviations, ratios = [], [], []
    for x1, x2 in starts:
        zero, deviation = dc_transfer(errors, levels, initial={"x1": x1, "x2": x2})
        zeros.append(zero)
        deviations.append([deviation[level] for level in levels])
        ratios.append(max(abs(deviation[level]) / transfer_limit(level) for level in levels))
    zero = float(np.mean(zeros))
    results = {"model_zero_uv": zero * 1e6, "model_offset_uv": abs(zero) * 1e6}
    for label, deviation in zip(TRANSFER_INPUTS, np.mean(deviations, axis=0)):
        results[f"transfer_{label}_uv"] = float(deviation) * 1e6
    results["model_transfer_ratio"] = float(np.mean(ratios))
    results["model_transfer_scatter"] = float(np.std(ratios, ddof=1))
    return results


def print_figures(bench, results, form):
    """Print each figure as signoff reads it, after checking that every one is finite."""
    for name, value in results.items():
        if not math.isfinite(value):
            raise BenchError(f"{bench}: {name} is not finite")
    for name, value in results.items():
        print(f"{name} = {value:{form}}")


def run(main, program):
    """Run a command bench's main, and exit 1 with its message on any failure."""
    try:
        main()
    except (BenchError, KeyError, OSError, ValueError) as error:
        print(f"{program}: {error}", file=sys.stderr)
        sys.exit(1)


def main():
    errors, measured = corner_errors(*environment())
    results = {"sndr_db": sndr_db(errors), "dr_db": dr_db(errors), **transfer_figures(errors), **measured}
    print_figures("model", results, ".4g")


if __name__ == "__main__":
    run(main, "model_bench")
