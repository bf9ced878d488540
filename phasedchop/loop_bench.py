"""Loops of integrator 1 on the core that the run simulates, broken inside it at the cascode sources.

Run by signoff as the command of bench integ1_loop. The core's netlist (extracted or
schematic) has no pin at the NMOS cascode sources, so the netlist is copied into the run
folder with each source net split from its shaping resistor and a double-injection point
(a zero voltage source and a zero current source) put between the two parts. Both the
differential and the common-mode loop pass there. Only figure lines go to stdout.
"""

import re
from pathlib import Path

from .model_bench import BenchError, bench_deck, environment, figures, ngspice, print_figures, run

CORE = "integ1_core"
SOURCES = {"sp": "p", "sn": "n"}
RESISTOR = "sky130_fd_pr__res_high_po"
CELLS = ["integ1_core", "ota1", "chopper", "integ1", "bias", "cmref", "testmux"]
FIGURES = ["dm_phase_margin_deg", "cm_phase_margin_deg", "dm_crossover_mhz", "cm_crossover_mhz"]


def break_loop(text, core=CORE, sources=SOURCES):
    """The netlist with each source net of the core split from its one poly resistor.

    The resistor's end moves to NET_rs, and vloopS NET NET_rs with iloopS into NET join
    the two parts, so the circuit is unchanged until the injection is set.
    """
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if re.match(rf"\s*\.subckt\s+{core}\s", line, re.IGNORECASE)]
    if len(starts) != 1:
        raise BenchError(f"{len(starts)} definitions of {core} in the netlist")
    start = starts[0]
    ends = [index for index in range(start + 1, len(lines)) if re.match(r"\s*\.ends\b", lines[index], re.IGNORECASE)]
    if not ends:
        raise BenchError(f"{core} has no .ends")
    end = ends[0]
    if any(line.lstrip().startswith("+") for line in lines[start + 1:end]):
        raise BenchError(f"{core} has continuation lines, which the split does not read")

    for net, side in sources.items():
        found = []
        for index in range(start + 1, end):
            words = lines[index].split()
            if len(words) < 5 or words[0][0].lower() != "x" or not words[4].lower().startswith(RESISTOR):
                continue
            if net in words[1:3]:
                found.append(index)
        if len(found) != 1:
            raise BenchError(f"{len(found)} poly resistors of {core} end on {net}, where one was expected")
        words = lines[found[0]].split()
        words[1:3] = [f"{net}_rs" if word == net else word for word in words[1:3]]
        lines[found[0]] = " ".join(words)
        lines[end:end] = [f"vloop{side} {net} {net}_rs dc 0 ac 0", f"iloop{side} 0 {net} dc 0 ac 0"]
        end += 2
    return "\n".join(lines) + "\n"


def main():
    root, directory, header, netlist, _ = environment()
    broken = directory / "broken.spice"
    broken.write_text(break_loop(Path(netlist).read_text()))
    output = ngspice(bench_deck(root, "integ1_loop", header, broken, CELLS), "integ1_loop", directory)
    print_figures("integ1_loop", figures(output, FIGURES, "integ1_loop"), ".4f")


if __name__ == "__main__":
    run(main, "loop_bench")
