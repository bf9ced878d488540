"""Error model at one corner, with its OTA, noise, edge-loss, RC and DAC figures simulated first.

Run by signoff as the command of bench model, from the project's root, with the run's
header, netlist, corner and VREF in SIGNOFF_* variables. Only figures lines go to stdout.
The input noise is an estimate from .noise of integrator 1 with its resistors, taken with
the chopper held, because ngspice's .noise cannot follow a running chopper.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from .loop import PERIOD, Loop
from .model import Errors, dr_db, sndr_db

IDEAL = ["comparator_offset", "dead_zone", "dac_high", "dac_low", "chopper_offset", "delay"]
CORE_PAIR_GATES = ("ginp", "ginn")
NGSPICE_MINUTES = 5

AC_DECK = """\
model bench: integrators 1 and 2 at ac, noise of integrator 1
.include {header}
.include {netlist}
{includes}
* klu gives wrong .noise results, so the sparse solver is used throughout
.options sparse

vdd vdd 0 {{vdd}}
vss vss 0 0
vcm45 cm45 0 0.45

* integrator 1, chopper held straight, normal input
iib1 ib1 vss 5u
vcmo1 cmo1 0 0.65
vm1 m1 0 {{vdd}}
vm1b m1b 0 0
vm2 m2 0 {{vdd}}
vm2b m2b 0 0
vsm sm 0 {{vdd}}
vst st 0 0
vid d 0 dc 0 ac 1
ep inp cm45 d 0 0.5
en inn cm45 d 0 -0.5
vdac dac 0 0.45
xi1 inp inn cm45 cm45 dac dac sm st x1p x1n m1 m1b m2 m2b ib1 cmo1 vdd vss integ1

* integrator 2 on the outputs of integrator 1
iib2 ib2 vss 5u
vcmo2 cmo2 0 0.8
xi2 x1p x1n x2p x2n ib2 cmo2 vdd vss integ2

* R1 and C1 as drawn, for the corner's RC
vrt rt 0 1
xrt rt 0 0 sky130_fd_pr__res_high_po w=1.41 l=1733
vct ct 0 dc 0 ac 1
xct ct 0 sky130_fd_pr__cap_mim_m3_1 w=44 l=44

* sum and comparator load
cs1p x1p 0 0.25p
cs1n x1n 0 0.25p
cs2p x2p 0 0.2p
cs2n x2n 0 0.2p

.control
set num_threads=1
op
let cin = {cin}
echo "cin_f = $&cin"
let r1 = 1 / abs(i(vrt))
echo "r1_ohm = $&r1"

* gain from each summing node to its integrator output
ac dec 20 1 1g
let a1 = db((v(x1p) - v(x1n)) / (v(xi1.xp) - v(xi1.xn)))
let a2 = db((v(x2p) - v(x2n)) / (v(xi2.sn) - v(xi2.sp)))
let gain1 = a1[0]
let gain2 = a2[0]
meas ac fu1 when a1 = 0 fall = last
meas ac fu2 when a2 = 0 fall = last
echo "ota1_gain_db = $&gain1"
echo "ota1_fu_hz = $&fu1"
echo "ota2_gain_db = $&gain2"
echo "ota2_fu_hz = $&fu2"
let cmag = mag(i(vct))
meas ac ct1 find cmag at = 1e6
let c1 = ct1 / (2 * pi * 1e6)
echo "c1_f = $&c1"

* differential input noise with the chopper held, power mean over the band
noise v(x1p, x1n) vid lin 96 1k 20k
setplot noise1
let density = sqrt(mean(inoise_spectrum * inoise_spectrum))
echo "held_density = $&density"

* The running chopper moves OTA1's flicker noise to 192 kHz and its odd
* harmonics, and brings the noise found there into the band. The held
* circuit's density around 192 kHz stands for the chopped in-band density.
noise v(x1p, x1n) vid lin 21 172k 212k
setplot noise3
let density = sqrt(mean(inoise_spectrum * inoise_spectrum))
echo "chopped_density = $&density"
.endc
.end
"""

DAC_DECK = """\
model bench: dac edge delays after the retimer clock
.include {header}
{includes}
.param tclk = {period}

vdd vdd 0 {{vdd}}
vref vref 0 {{vref}}
vcm cm 0 0.45

* data changes a quarter period after each clock rise, away from either clock edge
vclk clksrc 0 pulse(0 {{vdd}} 20n 0.5n 0.5n {{tclk/2 - 0.5n}} {{tclk}})
rclk clksrc clk 200
vdat dsrc 0 pulse(0 {{vdd}} {{20n + tclk/4}} 0.5n 0.5n {{tclk - 0.5n}} {{2*tclk}})
rdat dsrc d 1k
xret d clk bit bitb vdd 0 retimer
cbit bit 0 150f
cbitb bitb 0 100f
xdut bit bitb vref dacp dacn vdd 0 dac

* dac resistors of integrator 1 into its summing nodes
xrp dacp sp 0 sky130_fd_pr__res_high_po w=1.41 l=1733
xrn dacn sn 0 sky130_fd_pr__res_high_po w=1.41 l=1733
vsp sp cm 0
vsn sn cm 0

.control
set num_threads=1
tran 0.05n {stop}
wrdata {waveform} v(clk) v(dacp)-v(dacn)
.endc
.end
"""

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


def pair_capacitance(netlist):
    """ngspice expression for the channel capacitance of one OTA1 input device.

    The drawn core is flat and magic may list a device's drain before its source,
    so the larger of cgs and cgd is taken as the gate-to-tail capacitance.
    """
    text = Path(netlist).read_text()
    body = re.search(r"^\s*\.subckt\s+integ1_core\b(.*?)^\s*\.ends", text, flags=re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if body is None:
        raise BenchError("no integ1_core in the netlist")
    devices = {}
    for line in body.group(1).splitlines():
        fields = line.split()
        if len(fields) >= 6 and fields[0][0] in "xX" and "pfet_01v8_lvt" in fields[5] and fields[2] in CORE_PAIR_GATES:
            devices.setdefault(fields[2], []).append(fields)
    if set(devices) == set(CORE_PAIR_GATES):
        first = devices["ginp"][0]
        device = f"@m.xi1.xcore.{first[0].lower()}.m{first[5]}"
        # ngspice reports the capacitances of all m units
        return f"{len(devices['ginp'])} * max(abs({device}[cgs]), abs({device}[cgd]))"
    if "xota" in body.group(1).lower():
        device = "@m.xi1.xcore.xota.xm1.msky130_fd_pr__pfet_01v8_lvt"
        return f"max(abs({device}[cgs]), abs({device}[cgd]))"
    raise BenchError("no OTA1 input pair found in integ1_core")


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


def dac_skew(waveform, vdd):
    """Rising less falling delay of the differential dac output after the clock rise, seconds."""
    data = np.loadtxt(waveform)
    time, clock, dac = data[:, 0], data[:, 1], data[:, 3]
    clock_times, clock_sense = crossings(time, clock - vdd / 2)
    rises = clock_times[clock_sense > 0]
    edges, sense = crossings(time, dac)
    # the first edge follows the reset state of the retimer
    edges, sense = edges[1:], sense[1:]
    delays = {1: [], -1: []}
    for edge, direction in zip(edges, sense):
        earlier = rises[rises < edge]
        if len(earlier):
            delays[direction].append(edge - earlier[-1])
    if len(delays[1]) < 3 or len(delays[-1]) < 3:
        raise BenchError(f"dac: {len(delays[1])} rising and {len(delays[-1])} falling edges, 3 of each needed")
    for direction, values in delays.items():
        if np.ptp(values) > 1e-9:
            raise BenchError(f"dac: edge delays of one sense spread by {np.ptp(values) * 1e9:.2f} ns")
    return float(np.mean(delays[1]) - np.mean(delays[-1]))


def environment():
    """Project root, run folder, header, netlist and VDD of the run that signoff started."""
    directory = Path(os.environ["SIGNOFF_DIR"])
    directory.mkdir(parents=True, exist_ok=True)
    return Path.cwd(), directory, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"])


def corner_errors(root, directory, header, netlist, vdd):
    """Errors of the loop at the run's corner from block simulations, and the figures behind them."""

    # integrators
    deck = AC_DECK.format(
        header=header,
        netlist=netlist,
        includes=includes(root, netlist, ["ota1", "chopper", "integ1_core", "ota2"])
        + f"\n.include {root}/spice/integ1.spice\n.include {root}/spice/integ2.spice",
        cin=pair_capacitance(netlist),
    )
    names = ["cin_f", "r1_ohm", "c1_f", "ota1_gain_db", "ota1_fu_hz", "ota2_gain_db", "ota2_fu_hz", "held_density", "chopped_density"]
    ac = figures(ngspice(deck, "integrators", directory), names, "integrators")

    # dac edges
    waveform = directory / "dac_edges.txt"
    deck = DAC_DECK.format(
        header=header,
        includes=includes(root, netlist, ["retimer", "dac"]),
        period=f"{PERIOD:.6e}",
        stop=f"{20e-9 + 10 * PERIOD:.6e}",
        waveform=waveform,
    )
    ngspice(deck, "dac_edges", directory)
    skew = dac_skew(waveform, vdd)

    # error model, every RC of the loop scaled as R1 C1 is at this corner
    rc = ac["r1_ohm"] * ac["c1_f"] / (Loop().r1 * Loop().c1)
    loop = Loop().scaled(rc)
    edge_loss = 2 * ac["cin_f"] / (loop.c1 * 2 * np.pi * ac["ota1_fu_hz"] * PERIOD)
    errors = Errors(
        loop=loop,
        gain1=10 ** (ac["ota1_gain_db"] / 20),
        gbw1=ac["ota1_fu_hz"],
        gain2=10 ** (ac["ota2_gain_db"] / 20),
        gbw2=ac["ota2_fu_hz"],
        skew=skew / PERIOD,
        edge_loss=edge_loss,
        noise_density=ac["chopped_density"],
    )
    measured = {
        "ota1_gain_db": ac["ota1_gain_db"],
        "ota1_gbw_mhz": ac["ota1_fu_hz"] / 1e6,
        "ota2_gain_db": ac["ota2_gain_db"],
        "ota2_gbw_mhz": ac["ota2_fu_hz"] / 1e6,
        "noise_nv_rthz": ac["chopped_density"] * 1e9,
        "held_noise_nv_rthz": ac["held_density"] * 1e9,
        "edge_loss_pct": 100 * edge_loss,
        "rc_scale": rc,
        "dac_skew_ns": skew * 1e9,
    }
    return errors, measured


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
    results = {"sndr_db": sndr_db(errors), "dr_db": dr_db(errors), **measured}
    print("# left at the model's ideal values: " + ", ".join(IDEAL))
    print_figures("model", results, ".4g")


if __name__ == "__main__":
    run(main, "model_bench")
