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
INP --1k-- R1 --Sm--+ X+        +------------ C1 ------------+
ladder ---- R1t --St-+          |                             |
DAC ------- RDAC ----+-- CH1 -- OTA1 (pair, Rs/Cs, CH2n, CH2p) --+-- X1 -- R2 -- OTA2 -- X2
resonator (63 MΩ T network) from X2- --+    m1      m2 = m1 + 0.8 τc
                    X1 --Cf1--+
                    X2 --Cf2 || Rf2--+-- StrongARM -- SR latch -- retimer (CLK + 15 ns) -- DAC, DOUT
```

Only the positive half is drawn. X1 enters the sum crossed, because the
first integrator inverts once more than the second.

RESULTS_TABLE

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
| phasedchop/ | the readout (bitstream reader, sinc² mean) and the ideal loop |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review table and the design notes |
| tests/ | pytest cases, with their inputs in tests/cases |
