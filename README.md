# phasedchop

phasedchop is a second-order, single-bit, continuous-time delta-sigma
modulator on SKY130 for power telemetry. It digitizes a differential
current-sense voltage of up to ±0.9 V (±VREF) into a bitstream at
fs = 3.072 MHz, with OSR 64 and a 20 kHz band. The first integrator uses
delay-time chopper stabilization: its input and output choppers run at
fs/16, a first-order RC (τc = 4 ns) shapes the chopper spike, and the
demodulator clock is delayed by 0.8 τc so that the spike carries no DC.
A test mode lets a production tester short the input, apply half scale
from a VREF ladder, or bypass the chopper.

## Block diagram

```
INP --1k-- R1 --Sm--+ X+              +------------ C1 ------------+
ladder ---- R1t --St-+                |                             |
DAC ------- RDAC ----+-- Rin -- CH1 -- OTA1 (pair, Rs/Cs, CH2n, CH2p) --+-- X1 -- R2 -- OTA2 -- X2
resonator (63 MΩ T network) from X2- --+    m1      m2 = m1 + 0.8 τc
                    X1 --Cf1--+
                    X2 --Cf2 || Rf2--+-- StrongARM -- SR latch -- retimer (CLK + 15 ns) -- DAC, DOUT
```

Only the positive half is drawn. Both integrators invert, so X1 enters
the sum crossed.

## Results

Every figure below comes from the schematic (transistors with junction
areas and estimated wire loads, no layout yet) and was made by
`signoff run signoff/phasedchop.toml` on 2026-12-20, the run that
`make test` makes (table in build/signoff/phasedchop/spec/table.md).
Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, slow RC) and
ff_hot (1.98 V, 125 C, fast RC). Nothing here comes from the error model,
which is not built yet.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| reading error at +0.3 FS after a supply ramp (function_tt, function) | ≤ 0.5 %FS | 0.081 | 0.105 | 0.129 | met |
| power, normal mode | ≤ 470 uW | 305.8 | | | met |
| half-scale ones density error | ≤ 0.5 % | 0.244 | 0.220 | 0.277 | met |
| core offset, chopper on, worst of 20 samples | ≤ 100 uV | 81.7 | 157.0 | 85.1 | pending at ss_cold |
| chopped mean square offset, 20 samples | ≤ 10000 uV² | 1860 | | | met |
| chopper suppression, rms bypassed over rms chopped | ≥ 10 | 94.8 | | | met |
| zero-mode offset from the bitstream | ≤ 100 uV | 109.9 | | | pending, one step of the reading |
| OTA1 phase margin, differential / common mode | ≥ 55° | 70.0 / 65.8 | 65.2 / 68.9 | 64.7 / 62.5 | met |
| OTA2 phase margin, differential / common mode | ≥ 55° | 80.3 / 87.8 | 81.7 / 91.5 | 79.4 / 87.5 | met |
| reading error at 0.7 FS, -40 C / 125 C | ≤ 0.5 %FS | 0.26 / 0.31 | 0.20 / 0.21 | 0.31 / 0.27 | met |
| integrator headroom at 0.7 FS, -40 C / 125 C | ≥ 0.2 V | 0.44 / 0.24 | 0.45 / 0.14 | 0.31 / 0.33 | pending at ss_cold, 125 C |
| peak SNDR, DR, model against transistors | | | | | pending (error model) |
| test-mode counter rows | | | | | pending (counter) |

Own rows, also on the schematic from the same run:

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| OTA1 unity-gain frequency | ≥ 10 MHz | 20.2 | 27.9 | 15.9 |
| chopper-edge charge loss, 2 Cin / (C1 2π GBW T) | ≤ 0.05 % | 0.090 | 0.051 | 0.134 |
| demodulator delay over τc | 0.72 to 0.88 | 0.790 | 0.855 | 0.752 |
| comparator resolve time for 1 mV | ≤ 12 ns | 6.56 | 4.01 | 5.21 |
| DAC edge spread, inputs 10 uV to 100 mV | ≤ 0.5 ns | 0.066 | 0.205 | 0.083 |
| comparator offset, worst of 20 samples | ≤ 3 mV | 2.53 | 2.48 | 2.71 |
| OTA2 offset, worst of 20 samples | ≤ 3 mV | 1.98 | 2.11 | 1.87 |
| DAC offset from on-resistance mismatch, sigma of 20 | ≤ 5 uV | 0.54 | | |

The ideal loop (`make loop`, phasedchop.loop) reads 77.7 dB SQNR at
-3 dBFS with typical RC, 76.3 dB with every RC scaled by 1/1.2 and 78.3 dB with RC
scaled by 1.2. It holds no circuit error.

Rows that are not met stand in signoff/pending with their figures and
reasons, and doc/design_notes.rst records what was tried. The
whole-circuit benches run with trtol = 1, because the default tolerance
left a numerical charge error of several millivolts in the reading (see
the design notes). The main bench at tt took 3 min 35 s of CPU on an
idle machine with the default tolerance, and 11 min 22 s of wall time
with trtol = 1 and four other simulations beside it. Its CPU time alone
with trtol = 1 was not measured, and the aim of 4 CPU minutes a
whole-circuit run is taken as missed. The full `signoff run` took
28 min 42 s of wall time on 8 cores and 197 min of CPU, with two other
simulations running beside it. The clean-clone CI run on 2026-12-20
(`bash .ci/run` with an empty HOME, apt and pip installs included) took
24 min 38 s of wall time on 8 cores and 179 min of CPU.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | input | differential input, ±0.9 V full scale, CM 0.45 V ± 0.05 V, 400 kΩ per side |
| vref | input | 0.9 V reference |
| ibias | input | 5 uA bias current |
| clk | input | 3.072 MHz sampling clock |
| clkch | input | 192 kHz chopper clock (fs/16, 50 % duty, edges on clk falling edges) |
| mode0, mode1 | input | 00 normal, 01 zero (both inputs at VREF/2), 10 half scale (3/4 and 1/4 VREF), 11 normal |
| chopbyp | input | high holds every chopper in the straight phase |
| dout | output | bitstream, valid from 25 ns after the rising edge of clk |

A DC figure is the sinc²-weighted mean of the last 256 bits (two cascaded
128-cycle boxcars), read as (2d - 1)·VREF. Its step is 2·VREF/128² = 110 uV.

## Use

| Command | What it does |
|---|---|
| `make run` | the whole modulator on transistors at typical, +0.3 of full scale after a supply ramp, and prints its reading |
| `make test` | pytest, then `signoff run` on each configuration in signoff/, then the pending list |
| `make loop` | the ideal loop (phasedchop.loop) at slow, typical and fast RC |
| `make crossings` | each leaf block's shortest bench at the crossings of the supply and temperature ranges, outside CI, written to doc/crossings.rst |

Each target installs the Python packages it needs (numpy, scipy, pytest)
with pip. The project needs ngspice, the SKY130 PDK under $PDK_ROOT and
`signoff`, the project's sign-off tool. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item
stands in signoff/pending, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file: leaf blocks, integ1_core, integ1, integ2 and the top level phasedchop |
| benches/ | ngspice testbenches, one per row |
| phasedchop/ | the readout (bitstream reader, sinc² mean), the ideal loop and the crossing runs |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review table, the design notes and the crossing table |
| tests/ | pytest cases, their inputs in tests/cases and the planted fault in tests/faults |
