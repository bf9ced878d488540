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

# the dead zone is searched from 0.1 uV to 10 mV, to 3 % after 12 halvings of its logarithm
ZONE_RANGE = (1e-7, 1e-2)
ZONE_HALVINGS = 12
SECOND_CLOCK_NS = 700

CHOPPER_HZ = 192e3
CHOPPER_SETTLE = 2
CHOPPER_PERIODS = 4

# edge charge: 80 clocks of a fixed pattern, read from clock 16 on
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

FIGURES = [
    "rc_scale", "ota1_gain_db", "ota1_gbw_mhz", "ota2_gain_db", "ota2_gbw_mhz", "noise_nv_rthz", "edge_loss_pct",
    "comparator_offset_uv", "dead_zone_rise_uv", "dead_zone_fall_uv", "dac_high_ppm", "dac_low_ppm", "input_gain_ppm", "dac_delay_ns", "dac_skew_ns",
    "chopper_offset_uv",
]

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
xct ct 0 sky130_fd_pr__cap_mim_m3_1 w=69.7 l=69.7

* sum and comparator load
cs1p x1p 0 0.25p
cs1n x1n 0 0.25p
cs2p x2p 0 0.2p
cs2n x2n 0 0.2p

.control
set num_threads=1
op
let r1 = 1 / abs(i(vrt))
echo "r1_ohm = $&r1"

* gain from each summing node to its integrator output
ac dec 20 1 1g
let a1 = db((v(x1p) - v(x1n)) / (v(xi1.xp) - v(xi1.xn)))
let a2 = db((v(x2p) - v(x2n)) / (v(xi2.sn) - v(xi2.sp)))
let gain1 = a1[0]
let gain2 = a2[0]
* Gain times frequency at 1 MHz, on the one-pole slope. OTA1's nulling zero
* lifts its unity crossing well above this, but the integrator's virtual-ground
* error in the band and at the chopper edges follows the one-pole figure.
meas ac a1m find a1 at = 1e6
meas ac a2m find a2 at = 1e6
let fu1 = 1e6 * 10 ^ (a1m / 20)
let fu2 = 1e6 * 10 ^ (a2m / 20)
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

* The running chopper moves OTA1's flicker noise out of the band and brings
* its white noise in, with the noise gain that the band sees. Above the band
* the held density squared is written out, and the bench fits it as
* white + flicker / f + C1's rise in f^2, whose white part stands for the chopped
* in-band density.
noise v(x1p, x1n) vid dec 20 50k 500k
setplot noise3
wrdata {spectrum} inoise_spectrum
.endc
.end
"""

DAC_DECK = """\
model bench: dac edge delays after CLK through the retimer clock
.include {header}
{includes}
.param tclk = {period}

vdd vdd 0 {{vdd}}
vref vref 0 {{vref}}
vcm cm 0 0.45

* CLK with real edges, the chopper clock and its bypass held low
vclk clksrc 0 pulse(0 {{vdd}} 20n 0.5n 0.5n {{tclk/2 - 0.5n}} {{tclk}})
rclk clksrc clk 200
xclock clk 0 0 clks clkr m1 m1b m2 m2b vdd 0 clockgen
cm1 m1 0 20f
cm1b m1b 0 20f
cm2 m2 0 80f
cm2b m2b 0 80f

* comparator and latch on clks, as in the loop
vqp qp 0 0.8005
vqn qn 0 0.7995
xsa qp qn clks sb rb vdd 0 strongarm
xsr sb rb q qb vdd 0 srlatch

* data changes a quarter period after each clock rise, away from either clock edge
vdat dsrc 0 pulse(0 {{vdd}} {{20n + tclk/4}} 0.5n 0.5n {{tclk - 0.5n}} {{2*tclk}})
rdat dsrc d 1k
xret d clkr bit bitb vdd 0 retimer
* equal loads, as the retimer's dummy on qb matches the dout buffer on q
cbit bit 0 100f
cbitb bitb 0 100f
xdut bit bitb vref dacp dacn vdd 0 dac

* dac resistors of integrator 1 into its summing nodes
xrp dacp sp 0 sky130_fd_pr__res_high_po w=1.41 l=1733
xrn dacn sn 0 sky130_fd_pr__res_high_po w=1.41 l=1733
vsp sp cm 0
vsn sn cm 0

.save clk clks clkr dacp dacn

.control
set num_threads=1
tran 0.05n {stop}
wrdata {waveform} v(clk) v(clks) v(clkr) v(dacp)-v(dacn)
.endc
.end
"""

LEVELS_DECK = """\
model bench: dac levels and the input path against vref through a bare rdac
.include {header}
{includes}
.param high = 1

vdd vdd 0 {{vdd}}
vref vref 0 {{vref}}
vcm cm 0 0.45

* the retimer's outputs sit at the rails between edges
vbit bit 0 {{high * vdd}}
vbitb bitb 0 {{(1 - high) * vdd}}
xdut bit bitb vref dacp dacn vdd 0 dac
xrp dacp sp 0 sky130_fd_pr__res_high_po w=1.41 l=1733
xrn dacn sn 0 sky130_fd_pr__res_high_po w=1.41 l=1733
vsp sp cm 0
vsn sn cm 0

* R1 as drawn in integ1 and its mode switch, driven from vref and ground
xr1h vref ah 0 sky130_fd_pr__res_high_po w=1.41 l=1732.6
xsmh ah vdd sh 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
vsh sh cm 0
xr1l 0 al 0 sky130_fd_pr__res_high_po w=1.41 l=1732.6
xsml al vdd sl 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
vsl sl cm 0

* the same resistors driven from vref and ground alone
xrh vref rh 0 sky130_fd_pr__res_high_po w=1.41 l=1733
vrh rh cm 0
xrl 0 rl 0 sky130_fd_pr__res_high_po w=1.41 l=1733
vrl rl cm 0

* levels are read to a fraction of a ppm
.options reltol=1e-9 vntol=1e-12 abstol=1e-18

.control
set num_threads=1
op
let reference = i(vrh) - i(vrl)
let high = (i(vsp) - i(vsn)) / reference - 1
let input = (i(vsh) - i(vsl)) / reference - 1
echo "high = $&high"
echo "input = $&input"
alterparam high = 0
reset
op
let reference = i(vrh) - i(vrl)
let low = -(i(vsp) - i(vsn)) / reference - 1
echo "low = $&low"
.endc
.end
"""

COMPARATOR_DECK = """\
model bench: comparator offset and resolve time, no mismatch draw
.include {header}
{includes}
.param vpre = -1m vin = 0
.csparam vsup = {{vdd}}

vdd vdd 0 {{vdd}}
vss vss 0 0

* two clock rises: the first sets the latch from vpre, the second decides vin
vck ck 0 pwl(0 0 20n 0 20.3n {{vdd}} 182n {{vdd}} 182.3n 0 {second}n 0 {second_top}n {{vdd}})
rck ck clk 200

* the input moves to vin after the first decision and settles for ten time constants
vd d 0 pwl(0 {{vpre}} 200n {{vpre}} 201n {{vin}})
vcm cm 0 0.8
ep sp cm d 0 0.5
en sn cm d 0 -0.5
rsp sp inp 100k
rsn sn inn 100k
cip inp 0 0.5p
cin inn 0 0.5p
xsa inp inn clk sb rb vdd vss strongarm
xsr sb rb q qb vdd vss srlatch
* retimer input, open while its clock is low as it is during a decision
xret q vss bit bitb vdd vss retimer
* equal loads, as the retimer's dummy on qb matches the dout buffer on q
cbit bit 0 100f
cbitb bitb 0 100f

.control
set num_threads=1
let half = vsup/2
set hv = "$&half"

* 16 halvings of +-10 mV, 0.3 uV resolution, with q read 100 ns after the clock
set lo = "-0.01"
set hi = 0.01
set step = 0
while $step < 16
  let mid = ($lo + $hi)/2
  set midv = "$&mid"
  alterparam vin = $midv
  alterparam vpre = -1m
  reset
  tran 0.5n {search_stop}n
  meas tran qend find v(q) at={read}n > /dev/null
  if qend > $hv
    set hi = $midv
  else
    set lo = $midv
  end
  let next = $step + 1
  set step = "$&next"
end
* each transient opens a new plot, so the offset is kept in a shell variable as well
let offset = ($lo + $hi)/2
set offsetv = "$&offset"
echo "offset_v = $offsetv"

* smallest input past the offset for which q has left its earlier state when the
* retimer clock rises, found for each sign by halving its logarithm
{resolve}.endc
.end
"""

CHOPPER_DECK = """\
model bench: integ1_core chopped offset in resistive feedback, no mismatch draw
.include {header}
.include {netlist}
{includes}
.param tch = {{1 / 192e3}}
.param tclk = {period}

vdd vdd 0 {{vdd}}
vss vss 0 0
iib ib vss 5u
vcmo cmo0 0 0.65
rcmo cmo0 cmo 10k

* chopper phases from clockgen, sampling clock held low
vclk clk_src 0 0
rclk clk_src clk 50
vch ch_src 0 pulse({{vdd}} 0 {{tch/2 + 20n + tclk/2}} 0.5n 0.5n {{tch/2 - 0.5n}} {{tch}})
rch ch_src clkch 50
* bypass held for the operating point, released at the start of the transient
vbyp byp_src 0 pwl(0 {{vdd}} 1n 0)
rbyp byp_src byp 1k
xclock clk clkch byp clks clkr m1 m1b m2 m2b vdd vss clockgen
cclks clks 0 20f
cclkr clkr 0 10f

* input legs and feedback through 0.2 V level shifts, as on the offset bench
vin in0 0 0.45
rsrcp in0 inp 1k
rsrcn in0 inn 1k
xr1p inp xp vss sky130_fd_pr__res_high_po w=5.73 l=7230
xr1n inn xn vss sky130_fd_pr__res_high_po w=5.73 l=7230
vshp x1p fbp 0.2
vshn x1n fbn 0.2
xrfp fbp xp vss sky130_fd_pr__res_high_po w=5.73 l=7230
xrfn fbn xn vss sky130_fd_pr__res_high_po w=5.73 l=7230
xc1p x1p xp sky130_fd_pr__cap_mim_m3_1 w=69.7 l=69.7
xc1n x1n xn sky130_fd_pr__cap_mim_m3_1 w=69.7 l=69.7

xdut xp xn x1p x1n m1 m1b m2 m2b ib cmo vdd vss integ1_core

* integrator 2 input and sum load
vx2 x2s 0 0.65
xr2p x1p x2s vss sky130_fd_pr__res_high_po w=1.41 l=1775
xr2n x1n x2s vss sky130_fd_pr__res_high_po w=1.41 l=1775
csump x1p 0 0.25p
csumn x1n 0 0.25p

.save x1p x1n
.options klu

.control
set num_threads=1
tran 2n {stop} 0 20n
let vdiff = v(x1p) - v(x1n)
meas tran vmean avg vdiff from = {start} to = {stop} > /dev/null
let offset = vmean * 401 / 400
echo "core_offset_v = $&offset"
.endc
.end
"""

EDGE_DECK = """\
model bench: charge that integrator 1 loses at each chopper edge, bit pattern fixed
.include {header}
.include {netlist}
{includes}
.param tclk = {period}
.param tstart = {start}

vdd vdd 0 {{vdd}}
vss vss 0 0
vref vref 0 {{vref}}
iib ib vss 5u
vcmo cmo0 0 0.65
rcmo cmo0 cmo 10k

* clocks with chopper edges on clk falling edges
vclk clk_src 0 pulse(0 {{vdd}} {{tstart}} 0.5n 0.5n {{tclk/2 - 0.5n}} {{tclk}})
rclk clk_src clk 50
vch ch_src 0 pulse(0 {{vdd}} {{tstart + tclk/2}} 0.5n 0.5n {{8*tclk - 0.5n}} {{16*tclk}})
rch ch_src clkch 50
vbyp byp_src 0 0
rbyp byp_src byp 1k
xclock clk clkch byp clks clkr m1 m1b m2 m2b vdd vss clockgen
cclks clks 0 20f

* the bit toggles every clock, retimed and fed back as in the loop
vdat dsrc 0 pulse(0 {{vdd}} {{tstart + tclk/4 + {shift}*tclk}} 0.5n 0.5n {{tclk - 0.5n}} {{2*tclk}})
rdat dsrc d 1k
xret d clkr bit bitb vdd 0 retimer
* equal loads, as the retimer's dummy on qb matches the dout buffer on q
cbit bit 0 100f
cbitb bitb 0 100f
xdac bit bitb vref dacp dacn vdd 0 dac

* zero input through 1 kohm, normal mode
vin in0 0 0.45
rsrcp in0 inp 1k
rsrcn in0 inn 1k
xi1 inp inn in0 in0 dacp dacn vdd 0 x1p x1n m1 m1b m2 m2b ib cmo vdd vss integ1
* 100 kohm across C1 holds the operating point, then 100 Mohm leaks it at a
* known rate that the bench subtracts
bfp x1p xi1.xp i = (v(x1p) - v(xi1.xp)) * (time < 1u ? 1e-5 : {conductance})
bfn x1n xi1.xn i = (v(x1n) - v(xi1.xn)) * (time < 1u ? 1e-5 : {conductance})

* integrator 2 input and sum load
vx2 x2s 0 0.65
xr2p x1p x2s vss sky130_fd_pr__res_high_po w=1.41 l=1775
xr2n x1n x2s vss sky130_fd_pr__res_high_po w=1.41 l=1775
csump x1p 0 0.25p
csumn x1n 0 0.25p

* the drift per edge is a few parts in 1e5 of X1, under the default tolerance
.options klu reltol=1e-5
.save x1p x1n
.tran 1n {stop} 0 1n
.control
set num_threads=1
run
wrdata {waveform} v(x1p) - v(x1n)
.endc
.end
"""

RESOLVE = """\
set lo = {smallest}
set hi = {largest}
set step = 0
while $step < {halvings}
  let mid = ($lo + $hi)/2
  let vtest = $offsetv + {sign} * 10^mid
  set midv = "$&mid"
  set vtestv = "$&vtest"
  alterparam vin = $vtestv
  alterparam vpre = {start}
  reset
  tran 0.2n {stop}n
  meas tran tclock when v(clk) = $hv rise = 2 > /dev/null
  let tread = tclock + {decision}
  meas tran qread find v(q) at = $&tread > /dev/null
  let correct = {sign} * (qread - $hv)
  if correct > 0
    set hi = $midv
  else
    set lo = $midv
  end
  let next = $step + 1
  set step = "$&next"
end
let zone = 10^($hi)
echo "dead_zone_{label}_v = $&zone"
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
    spectrum = directory / "noise_spectrum.txt"
    deck = AC_DECK.format(
        header=header,
        netlist=netlist,
        includes=includes(root, netlist, ["ota1", "chopper", "integ1_core", "ota2"])
        + f"\n.include {root}/spice/integ1.spice\n.include {root}/spice/integ2.spice",
        spectrum=spectrum,
    )
    names = ["r1_ohm", "c1_f", "ota1_gain_db", "ota1_fu_hz", "ota2_gain_db", "ota2_fu_hz", "held_density"]
    ac = figures(ngspice(deck, "integrators", directory), names, "integrators")
    ac["chopped_density"] = white_density(spectrum)

    # dac edges behind the retimer clock, then the levels
    waveform = directory / "dac_edges.txt"
    deck = DAC_DECK.format(
        header=header,
        includes=includes(root, netlist, ["clockgen", "delay_cell", "strongarm", "srlatch", "retimer", "dac"]),
        period=f"{PERIOD:.6e}",
        stop=f"{20e-9 + 10 * PERIOD:.6e}",
        waveform=waveform,
    )
    ngspice(deck, "dac_edges", directory)
    dac = dac_edges(waveform, vdd)
    deck = LEVELS_DECK.format(header=header, includes=includes(root, netlist, ["dac"]))
    levels = figures(ngspice(deck, "dac_levels", directory), ["high", "low", "input"], "dac_levels")

    # comparator offset, then the dead zone on each side of it at the retimer clock
    decision = dac["decision_time"]
    resolve = "".join(
        RESOLVE.format(
            label=label,
            sign=sign,
            start=start,
            smallest=np.log10(ZONE_RANGE[0]),
            largest=np.log10(ZONE_RANGE[1]),
            halvings=ZONE_HALVINGS,
            stop=f"{SECOND_CLOCK_NS + decision * 1e9 + 2:.3f}",
            decision=f"{decision:.4e}",
        )
        for label, sign, start in (("rise", 1, "-1m"), ("fall", -1, "1m"))
    )
    deck = COMPARATOR_DECK.format(
        header=header,
        includes=includes(root, netlist, ["strongarm", "srlatch", "retimer"]),
        second=SECOND_CLOCK_NS,
        second_top=SECOND_CLOCK_NS + 0.3,
        search_stop=SECOND_CLOCK_NS + 110,
        read=SECOND_CLOCK_NS + 100,
        resolve=resolve,
    )
    names = ["offset_v", "dead_zone_rise_v", "dead_zone_fall_v"]
    comparator = figures(ngspice(deck, "comparator", directory), names, "comparator")
    zones = {sense: comparator[f"dead_zone_{sense}_v"] for sense in ("rise", "fall")}
    for sense, zone in zones.items():
        if zone >= 0.99 * ZONE_RANGE[1]:
            raise BenchError(f"comparator: {ZONE_RANGE[1] * 1e3:.0f} mV of {sense} input is not decided when the retimer clocks")

    # chopper residual of the drawn core
    deck = CHOPPER_DECK.format(
        header=header,
        netlist=netlist,
        includes=includes(root, netlist, ["ota1", "chopper", "integ1_core", "delay_cell", "clockgen"]),
        period=f"{PERIOD:.6e}",
        start=f"{CHOPPER_SETTLE / CHOPPER_HZ:.7e}",
        stop=f"{(CHOPPER_SETTLE + CHOPPER_PERIODS) / CHOPPER_HZ:.7e}",
    )
    core = figures(ngspice(deck, "chopper", directory), ["core_offset_v"], "chopper")

    # charge lost at the chopper edges, with the edges on either bit
    waveforms = []
    for shift in (0, 1):
        waveform = directory / f"edge_{shift}.txt"
        deck = EDGE_DECK.format(
            header=header,
            netlist=netlist,
            includes=includes(root, netlist, ["ota1", "chopper", "integ1_core", "delay_cell", "clockgen", "retimer", "dac"])
            + f"\n.include {root}/spice/integ1.spice",
            period=f"{PERIOD:.6e}",
            start=f"{EDGE_START:.6e}",
            shift=shift,
            conductance=f"{1 / EDGE_LEAK_OHM:.6e}",
            stop=f"{EDGE_START + EDGE_CLOCKS * PERIOD:.6e}",
            waveform=waveform,
        )
        ngspice(deck, f"edge_{shift}", directory)
        waveforms.append(waveform)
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


def transfer_figures(errors):
    """Zero-input reading and DC-transfer errors of the noiseless model, in uV, and the worst ratio to the limit."""
    zero, deviations = dc_transfer(errors, list(TRANSFER_INPUTS.values()))
    results = {"model_offset_uv": abs(zero) * 1e6}
    ratios = []
    for label, level in TRANSFER_INPUTS.items():
        results[f"transfer_{label}_uv"] = deviations[level] * 1e6
        ratios.append(abs(deviations[level]) / transfer_limit(level))
    results["model_transfer_ratio"] = max(ratios)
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
