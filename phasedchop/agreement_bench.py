"""DC readings of the error model and of the whole circuit on transistors at one corner.

Run by signoff as the command of bench agreement, from the project's root, with the run's
header, netlist, corner and VREF in SIGNOFF_* variables. Only figure lines go to stdout.
"""

import os
import re
import subprocess
import time
from dataclasses import replace
from pathlib import Path

from .loop import PERIOD, VREF
from .model import average_reading
from .model_bench import BenchError, corner_errors, environment, includes, print_figures, run, subcircuits
from .readout import WINDOW, BitstreamError, density_to_volts, read_bits, sinc2_mean, window_means, worst

INPUTS = {"m05": -0.5, "zero": 0.0, "p05": 0.5}
CELLS = [
    "integ1_core", "ota1", "chopper", "ota2", "strongarm", "srlatch", "retimer",
    "dac", "delay_cell", "clockgen", "testmux", "cmref", "bias",
]
HARNESS = "benches/whole_circuit.spice"
CONTROLS = "benches/controls.spice"
RAMP = 2e-6
# The loop rings for about 128 clocks after the supply ramp at -0.5 FS, so the
# reading opens after 256 clocks of settling, as the zero bench's do.
SETTLE = 256
CYCLES = SETTLE + WINDOW
EARLIER = [CYCLES - 32, CYCLES - 16]
SAMPLE_AFTER = 160e-9
SOURCE_OHM = 1e3
WHOLE_CIRCUIT_MINUTES = 50

INCLUDE = re.compile(r"^\s*\.include\s+['\"]?([^'\"\s]+)", re.IGNORECASE)
FAILURE = re.compile(r"^\s*(error|fatal)\b.*$|simulation\(s\) aborted|timestep too small", re.IGNORECASE | re.MULTILINE)

WHOLE_CIRCUIT_DECK = """\
agreement bench: whole circuit at {uin} of full scale, normal mode, chopper on
.include {header}
.include {netlist}
{includes}
.param uin={uin} mode0=0 mode1=0 chopbyp=0 tramp={ramp} cycles={cycles}
.include {harness}
.include {controls}
.save v(dout)
.tran 50n {{tstop}}
.control
set num_threads=1
run
wrdata {waveform} v(dout)
.endc
.end
"""


def harness(root, netlist):
    """The whole-circuit harness with the project's path filled in and the netlist's cells left to the netlist."""
    defined = subcircuits(netlist)
    text = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(root), (Path(root) / HARNESS).read_text())
    lines = []
    for line in text.splitlines():
        match = INCLUDE.match(line)
        if match and subcircuits(match.group(1)) & defined:
            continue
        lines.append(line)
    return "\n".join(lines) + "\n"


def whole_circuit_decks(root, directory, header, netlist):
    path = directory / "whole_circuit.spice"
    path.write_text(harness(root, netlist))
    return {
        label: WHOLE_CIRCUIT_DECK.format(
            uin=uin,
            header=header,
            netlist=netlist,
            includes=includes(root, netlist, CELLS),
            ramp=f"{RAMP:.6g}",
            cycles=CYCLES,
            harness=path,
            controls=Path(root) / CONTROLS,
            waveform=f"dout_{label}.txt",
        )
        for label, uin in INPUTS.items()
    }


def run_together(decks, directory, minutes=WHOLE_CIRCUIT_MINUTES):
    """Run every deck in its own ngspice process at once, and stop them all at the first failure."""
    single = os.environ | {"OMP_NUM_THREADS": "1"}
    running = {}
    try:
        for name, deck in decks.items():
            (directory / f"{name}.sp").write_text(deck)
            with open(directory / f"{name}.log", "w") as log:
                running[name] = subprocess.Popen(
                    ["ngspice", "-b", f"{name}.sp"],
                    cwd=directory,
                    stdin=subprocess.DEVNULL,
                    stdout=log,
                    stderr=subprocess.STDOUT,
                    env=single,
                )
        deadline = time.monotonic() + minutes * 60
        while running:
            for name, process in list(running.items()):
                code = process.poll()
                if code is None:
                    continue
                del running[name]
                log = directory / f"{name}.log"
                if code != 0:
                    raise BenchError(f"{name}: ngspice exited with {code}, see {log}")
                failure = FAILURE.search(log.read_text(errors="replace"))
                if failure:
                    raise BenchError(f"{name}: ngspice printed '{failure.group(0).strip()}', see {log}")
            if running and time.monotonic() > deadline:
                raise BenchError(f"{', '.join(running)}: ngspice ran past {minutes} minutes")
            time.sleep(1)
    finally:
        for process in running.values():
            process.kill()
            process.wait()


def bitstream(path, cycles, vdd):
    """DOUT of one run, sampled once a clock period after the harness's first rising CLK edge."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise BenchError(f"{path}: no bitstream")
    # the harness starts CLK 1 us after the supply ramp
    start = RAMP + 1e-6 + SAMPLE_AFTER
    try:
        return read_bits(path, start, PERIOD, cycles, vdd)
    except BitstreamError as error:
        raise BenchError(f"{path}: {error}") from None


def worst_difference(transistor, model):
    """Largest magnitude of transistor less model reading over the inputs."""
    if set(transistor) != set(model):
        raise BenchError(f"readings of inputs {sorted(transistor)} against {sorted(model)}")
    return abs(worst(transistor[label] - model[label] for label in transistor))


def model_readings(errors):
    # ngspice's devices are silent in a transient, so the model runs without its noise
    quiet = replace(errors, noise_density=0.0)
    # the harness feeds the input through 1 kohm, which divides it against R1
    divider = quiet.loop.r1 / (quiet.loop.r1 + SOURCE_OHM)
    # No window of the model can be placed on the transistors' idle pattern, so the model
    # gives its long-run DC level, and only the transistor reading carries window scatter.
    return {label: average_reading(quiet, uin * divider * VREF) / VREF for label, uin in INPUTS.items()}


def main():
    root, directory, header, netlist, vdd = environment()
    vref = float(os.environ["SIGNOFF_VREF"])

    # model at this corner
    errors, _ = corner_errors(root, directory, header, netlist, vdd)
    model = model_readings(errors)

    # whole circuit on transistors
    run_together(whole_circuit_decks(root, directory, header, netlist), directory)
    transistor, earlier = {}, {}
    for label in INPUTS:
        bits = bitstream(directory / f"dout_{label}.txt", CYCLES, vdd)
        transistor[label] = density_to_volts(sinc2_mean(bits), vref) / vref
        earlier[label] = [density_to_volts(mean, vref) / vref for mean in window_means(bits, EARLIER)]

    results = {"error_pct_fs": 100 * worst_difference(transistor, model)}
    for label in INPUTS:
        results[f"transistor_{label}_pct_fs"] = 100 * transistor[label]
        results[f"model_{label}_pct_fs"] = 100 * model[label]
    for label in INPUTS:
        for end, reading in zip(EARLIER, earlier[label]):
            results[f"transistor_{label}_end_{end}_pct_fs"] = 100 * reading
    print_figures("agreement", results, ".4f")


if __name__ == "__main__":
    run(main, "agreement_bench")
