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
                                       m1      m2 = m1 + 0.8 τc
                    X1 --Cf1--+
                    X2 --Cf2 || Rf2--+-- StrongARM -- SR latch -- retimer (CLK + 15 ns) -- DAC, DOUT
```

Only the positive half is drawn. Both integrators invert, so X1 enters
the sum crossed. The loop filter is two plain integrators, so its DC gain
is limited only by the OTAs and a DC input is read without a dead zone.
C1 (9.78 pF) is 2.5 times what the loop's shape needs. A single-bit loop
ignores that scale, and the larger C1 cuts the charge that the input
chopper takes from integrator 1 at each of its edges.

## Results

The figures below come from the clean-clone CI run of commit 006545c on
2026-12-23 (`bash .ci/run` with an empty HOME, which runs `make test`;
tables in build/signoff/phasedchop/spec/table.md and
build/signoff/integ1_core/spec/table.md). Corners are tt (1.8 V, 27 C),
ss_cold (1.62 V, -40 C, slow RC) and ff_hot (1.98 V, 125 C, fast RC). In
the Source column, "drawn core" means integ1_core simulated from its
extracted layout (capacitance only, parallel fingers merged) with the
rest of the circuit as schematic (transistors with junction areas and
estimated wire loads), "schematic" means the schematic alone, and
"model" means the error model fed by block simulations at the corner.

| Row | Limit | tt | ss_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|
| reading error at +0.3 FS after a supply ramp (function_tt, function) | ≤ 0.5 %FS | 0.056 | 0.020 | 0.093 | drawn core | met |
| power, normal mode | ≤ 470 uW | 320.9 | | | drawn core | met |
| half-scale ones density error | ≤ 0.5 % | 0.008 | 0.024 | 0.024 | drawn core | met |
| core offset, chopper on, worst of 20 samples | ≤ 100 uV | 74.6 | 57.7 | 97.7 | drawn core | met on these 20 samples, missed at every corner by samples 21 to 60 (pending, offset_sample_sets) |
| chopped mean square offset, 20 samples | ≤ 10000 uV² | 1057 | | | drawn core | met |
| chopper suppression, rms bypassed over rms chopped | ≥ 10 | 212 | | | drawn core | met |
| zero-mode offset, mean of six readings | ≤ 100 uV | 73.2 | | | drawn core | met |
| integrator 1 phase margin around the drawn core (core_pm) | ≥ 55° | 67.4 | 62.6 | 64.0 | drawn core | met |
| OTA1 phase margin, differential / common mode | ≥ 55° | 68.9 / 72.9 | 63.3 / 72.8 | 65.5 / 71.6 | schematic | met |
| OTA2 phase margin, differential / common mode | ≥ 55° | 80.3 / 87.8 | 81.7 / 91.5 | 79.4 / 87.5 | schematic | met |
| reading error at 0.7 FS, -40 C / 125 C | ≤ 0.5 %FS | 0.14 / 0.19 | 0.15 / 0.15 | 0.19 / 0.18 | drawn core | met |
| integrator headroom at 0.7 FS, -40 C / 125 C | ≥ 0.2 V | 0.40 / 0.38 | 0.52 / 0.42 | 0.30 / 0.44 | drawn core | met |
| peak SNDR, 1 kHz at -3 dBFS, mean of 32 records | ≥ 72 dB | 74.91 | 74.15 | 74.59 | model | met |
| dynamic range (stretch) | ≥ 78 dB | 76.4 | 77.1 | 75.6 | model | missed, stretch |
| model against transistors at -0.5, 0, +0.5 FS | ≤ 0.1 %FS | 0.004 | 0.033 | 0.020 | drawn core and model | met |
| counter bench failures / unknown outputs after reset | 0 / 0 | 0 / 0 | | | Icarus | met |
| counter after routing: violations, setup slack (slow), hold slack (fast) | 0, ≥ 0, ≥ 0 | 0, 251.8 ns, 0.10 ns | | | OpenROAD | met |

Every whole-circuit bench runs with a timestep guide every 1 ns from
each rising CLK edge to 175 ns after it, 12 ns past the falling edge,
over every interval in which a latch may still be deciding (design
notes, "Timestep guide over every latch" and "Guide past the falling
clock edge"). The zero bench runs
1280 clocks. Its six 256-cycle readings open after 256 clocks of settling
and read 0, -110, 0, -220, +110 and -220 uV at tt. It also prints the sinc²
reading of the last 1024 clocks with the charge balance of the first
summing node. The stability runs judge 300 cycles that start 64 cycles
after the supply ramp. The agreement bench reads the whole circuit at
-0.5, 0 and +0.5 of full scale, one 256-cycle reading after 256 clocks of
settling, and the model fed by the same corner's block simulations.

Own rows from the same run:

| Row | Limit | tt | ss_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|
| zero-mode reading over 1024 clocks after 256 (zero_long_offset) | ≤ 100 uV | (68.7) | 34.3 | 89.3 | drawn core | met |
| OTA1 unity-gain frequency with the integrator load | ≥ 10 MHz | 21.2 | 28.5 | 16.9 | schematic | met |
| charge lost at each chopper edge, transient of integrator 1 | ≤ 0.05 % | 0.082 | 0.066 | 0.109 | drawn core | pending |
| zero-input reading of the noiseless model, mean of 16 starts (magnitude) | ≤ 100 uV | 49.0 | 43.1 | 59.9 | model | met |
| model DC transfer at ±10 uV to ±0.5 FS over its budget, mean of 16 starts | ≤ 1 | 3.65 | 3.23 | 4.26 | model | pending |
| DAC rise-minus-fall skew, worst of 20 samples | ≤ 3 ps | 1.81 | 3.82 | 1.95 | schematic | pending at ss_cold (2 of 20 over) |
| half-scale count over 4096 clocks, from the 256-cycle density | 3068 to 3076 | 3072.2 | 3071.2 | 3071.2 | drawn core | met |
| demodulator delay over τc | 0.72 to 0.88 | 0.795 | 0.787 | 0.810 | drawn core | met |
| comparator resolve time for 1 mV | ≤ 12 ns | 6.56 | 4.01 | 5.21 | schematic | met |
| DAC edge spread, inputs 10 uV to 100 mV | ≤ 0.5 ns | 0.165 | 0.069 | 0.134 | schematic | met |
| comparator offset, worst of 20 samples | ≤ 3 mV | 2.53 | 2.48 | 2.71 | schematic | met |
| OTA2 offset, worst of 20 samples | ≤ 3 mV | 1.98 | 2.11 | 1.87 | schematic | met |
| DAC offset from on-resistance mismatch, sigma of 20 | ≤ 5 uV | 0.42 | | | schematic | met |
| OTA1 loops on the drawn core in integrator 1 as phasedchop loads it, differential / common mode (core_loaded_pm, core_cmfb_pm) | ≥ 55° | 65.9 / 68.9 | 61.8 / 70.4 | 63.1 / 66.7 | drawn core | met |

The zero_long_offset row holds ss_cold and ff_hot; the bench prints the
tt figure too. In zero mode the charge balance puts -63, +29 and +60 uV
of the long readings into the core term, the charge that the input
chopper takes at its edges, which follows the bit that the DAC holds at
each chopper edge (design notes, "Zero bench after settling"). With the
guide to 175 ns the harness and a reference at reltol = 1e-4 read the
zero-input net of normal mode within 3.5, 6.7 and 8.2 uV of each other at
tt, ss_cold and ff_hot (design notes, "Guide past the falling clock
edge"). Which idle pattern the loop settles into is still set by details
below that floor, and the chopper-edge loss reads the pattern as offset.

The whole modulator's reading of small inputs comes from `make dcsweep`
(1024 clocks after 256, outside CI; tt and ff_hot on commit cfe4ccb,
ss_cold on commit 6f91826 with the guide to 175 ns). Inputs of 0, ±30,
±100 and +300 uV read -19 to +45 uV off at tt, -58 to +2 uV off at
ss_cold and -30 to +78 uV off at ff_hot, and each error is the
chopper-edge term of the charge balance within about 15 uV. Every DAC
edge of the ss_cold runs lands 16.055 to 16.065 ns after CLK (design
notes, "DC sweep on the corrected harness" and "Guide past the falling
clock edge"). After the change to OTA1's second stage, zero resistor and
sense capacitors, the sweep was run at tt alone (commit c2d2acd). Inputs
of 0, -30, +30 and +100 uV read +6.9, +9.4, -9.4 and -3.9 uV off, and
+0.5, +4.5, -1.5 and -8.9 uV net of the balance. The ss_cold and ff_hot
figures above predate that change.

Rows that are not met stand in signoff/pending with their figures and
reasons, and doc/design_notes.rst records what was tried.

## CPU time

The CI run of commit 006545c took 83.5 min of wall time on 8 cores and
454 min of CPU, user and system (of `bash .ci/run`, apt and pip installs
included), with nothing else running on the machine. The timestep guide
over every latch about doubles the CPU time of every whole-circuit run,
the zero bench runs 1280 clocks at three corners, and the agreement bench
runs 512 clocks, so a 2-core machine cannot finish within CI's 120
minutes. The aims of 30 min of wall time and 150 CPU-min are missed and
stand in the pending list (ci_cpu). The table gives each bench's run
time, summed over its runs from the run folders' file times, with one
ngspice thread a run, and the longest single run. Up to 16 simulations
shared the 8 cores, so these are wall times and overstate each bench's
CPU time. The agreement bench runs its three whole-circuit simulations at
once. The zero, agreement, main, stability and halfscale runs are longer
than 10 minutes.

| Bench | Runs | Minutes | Longest run (min) |
|---|---|---|---|
| zero | 3 | 129.0 | 49.6 |
| agreement | 3 (9 simulations) | 97.4 | 32.8 |
| stability | 6 | 63.9 | 12.6 |
| main | 3 | 43.5 | 19.0 |
| halfscale | 3 | 28.7 | 10.0 |
| dac_skew | 60 | 23.8 | 0.5 |
| model | 3 | 17.1 | 5.8 |
| offset | 60 | 8.3 | 0.2 |
| delay, edge, quantizer_offset, comparator | 69 | 17.6 | 1.8 |
| counter_flow | 1 | 1.9 | 1.9 |
| dac, ota1_loop, ota2_loop, counter_sim | 27 | 0.7 | 0.0 |

The drawn core's configuration (DRC, LVS, core_loop and integ1_loop) takes
under a minute.

## Drawn core

integ1_core (OTA1, CH1, CH2n, CH2p, the series input resistors, Rs and
Cs) is drawn by layout/integ1_core.tcl from the kit's device generators
in Magic. The PMOS devices sit in a row above a channel of metal-4
tracks and the NMOS devices and MIM capacitors in a row below it. Each
device terminal drops to its track on metal 3. The input pair is one
ten-finger ABBA cell with a dummy at each end on the axis, the CMFB sinks
are a common-centroid cell on the axis of the lower row, and every other
pair is mirrored about the axis. Nets of a pair share a track row, and
the clock tracks keep away from the pairs that cross the axis, so the
clocks couple into both halves alike. The cell
is 63,084 um². Every port and the inner nets fp, fn, rp, rn, sp and sn
are labelled on metal 4.

![integ1_core](doc/integ1_core.png)

`signoff run signoff/integ1_core.toml` checks it: zero DRC errors in
KLayout's and Magic's rules, an LVS match, the locked row core_pm on
the extracted netlist (capacitance only), and the own rows core_loaded_pm
and core_cmfb_pm. Those two read integ1_loop, which loads integrator 1 as
phasedchop does and breaks both of OTA1's loops inside the extracted core
at the NMOS cascode sources (phasedchop/loop_bench.py splits them from Rs
in a copy of the netlist). Magic writes each finger as
its own instance; `make extract` takes signoff's extraction and merges
the parallel fingers into one instance each (phasedchop/merge.py, with
m and mult so that currents, charges and mismatch are those of the
fingers), and both configurations simulate that merged netlist through
their `extracted` key, whose match with the schematic signoff checks. The
modulator's configuration lists the core with its layout, so the offset,
delay and whole-circuit benches simulate the extracted netlist. The schematic of the core has no
wire-load capacitors, and Cs is 5 um a side there because the drawn
fold-node wiring supplies the rest of τc.

## Error model

phasedchop/model.py is the loop of phasedchop.loop with its circuit
errors: both integrators with a one-pole OTA of finite DC gain and GBW,
the passive sum, the DAC edge delay for each edge sense, the comparator's
offset and dead zone, the DAC levels and the input path's gain, the
chopper residual, the charge lost at each chopper edge, and input noise as
seeded Gaussian samples. Between DAC and chopper edges it integrates
exactly. The model bench (phasedchop/model_bench.py) simulates each of
these at the run's corner without a mismatch draw. Each simulation is a
plain deck in benches/, to which the bench adds the corner's models, the
netlist and the schematic cells that the netlist does not define, and the
few parameters that it sets:

| Figure | Deck | Circuit simulated |
|---|---|---|
| OTA gains and gain-bandwidth (gain times frequency at 1 MHz), R1 C1 as drawn | model_integrators.sp | integrators 1 and 2 at .ac, the drawn core |
| chopped input noise | model_integrators.sp | .noise of integrator 1 with the chopper held, the white part of a fit from 50 to 500 kHz |
| DAC delay after CLK, rise-minus-fall skew and the retimer clock's delay | model_dac_edges.sp | clockgen, retimer and DAC into RDAC |
| DAC levels and input path gain | model_dac_levels.sp | .op of the DAC into RDAC, and of R1 with Sm, against a bare RDAC |
| comparator offset and dead zones | model_comparator.sp (decision) | StrongARM and SR latch, q read when the retimer clock rises |
| chopper residual | model_chopper.sp | the drawn core in the offset bench's circuit |
| charge lost at each chopper edge | model_edge.sp (shift) | transient of integrator 1 with clockgen, retimer and DAC, the bit toggling every clock, edges on either bit |

The comparator deck takes the retimer clock's delay (decision) from the
DAC-edge deck, and the edge deck runs once with each value of shift. The
three decks with a latch carry a timestep guide, a source loaded by its
resistor alone whose breakpoints come at least every 1 ns wherever a
latch can still be resolving. Without it a trapezoidal step much longer
than the latch's regeneration time constant damps the regeneration, and
the latch seems to hang in the simulation only. The comparator deck is
guided every 0.5 ns while CLK is high and every 0.1 ns for 30 ns after
the clock rise whose decision it reads, and the DAC-edge and edge decks
every 1 ns up to 30 ns after each rising CLK edge and from 160 to 170 ns
after it.

The bench then prints sndr_db and dr_db, each the mean noise power of 32
records, and the noiseless model's DC figures over 16384 clocks:

| Figure | Meaning |
|---|---|
| model_zero_uv | reading at zero input, signed |
| model_offset_uv | magnitude of model_zero_uv |
| transfer_*_uv | reading less model_zero_uv less the input, at ±10, ±30, ±100 and ±300 uV and ±0.5 FS |
| model_transfer_ratio | worst transfer error over its budget |
| model_transfer_scatter | standard deviation of model_transfer_ratio over the starts |

The noiseless loop is chaotic, so a transfer figure read from one start
can move far more than its printed digits when a block figure moves in
its last digit. Each DC figure is therefore the mean over 16 runs
whose integrator states start displaced by 1 mV in 16 directions, and
model_transfer_ratio is the mean of each start's worst ratio. Rounding
the block figures to their printed digits moves it by less than
model_transfer_scatter (tests/test_model.py).

phasedchop/spectrum.py holds the SNDR estimator and its checks.

## Test-mode counter

rtl/counter.sv counts the ones of DOUT over 4096 clocks after start and
raises done with pass when the count lies in the window that window[1:0]
selects (table in doc/datasheet.rst). benches/counter_tb.sv checks it in
Icarus against its own reference model, and flow/counter_flow.sh takes it
through the stock OpenROAD flow on sky130hd with slow and fast Liberty.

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
| `make crossings` | each leaf block's shortest bench at the crossings of the supply and temperature ranges, and the loop benches also at every supply and temperature end, outside CI, written to doc/crossings.rst |
| `make layout` | draws the first-integrator core with Magic into build/layout/integ1_core.gds |
| `make layout-png` | renders doc/integ1_core.png from that GDS with KLayout |
| `make extract` | extracts the drawn core through signoff and merges its parallel fingers into build/extracted/integ1_core.merged.spice |
| `make montecarlo` | the whole circuit in zero mode over mismatch samples at tt (SAMPLES, default 20, JOBS cores), outside CI |
| `make dcsweep` | the whole circuit on transistors in normal mode at 0, ±30, ±100 and +300 uV and +0.5 of full scale, read over 1024 clocks after 256 with the charge balance of integrator 1, at tt, ss_cold and ff_hot, outside CI; it writes build/dcsweep/results.csv |
| `make modes` | the whole circuit on transistors at +0.1 of full scale through normal, zero, half scale, normal, chopper bypass and normal again, at tt, outside CI; it prints each segment's reading and its settling time after the change |
| `make plots RUN='...'` | redraws the datasheet's curves in doc/ from a finished `signoff run` of signoff/phasedchop.toml, the error model at the corner of lowest SNDR and the sweep's results, outside CI |

Each target installs the Python packages it needs (numpy, scipy, pytest,
and matplotlib for the plots) with pip. The project needs ngspice, Magic
and Netgen, KLayout, Icarus Verilog, Yosys and OpenROAD with the
OpenROAD-flow-scripts under $FLOW_HOME, the SKY130 PDK under $PDK_ROOT and
`signoff`, the project's sign-off tool. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item
stands in signoff/pending, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file: leaf blocks, integ1_core, integ1, integ2 and the top level phasedchop |
| layout/ | the Magic script that draws integ1_core, and the script that renders its picture |
| benches/ | ngspice testbenches, one per row, the whole-circuit harness and its static mode pins, the model bench's decks, the counter's Icarus testbench, and the configurations of the DC sweep and the mode-change run, which CI does not run |
| rtl/ | the test-mode counter in SystemVerilog |
| flow/ | the counter's configuration and script for the stock OpenROAD flow on sky130hd |
| phasedchop/ | the readout (bitstream reader, sinc² mean), the charge balance of the first summing node, the ideal loop, the error model and SNDR code, the model bench, the loop bench of the drawn core, the finger merge, the crossing runs, the sweep's collection and the datasheet plots |
| signoff/ | the sign-off configurations (the modulator, and the drawn core of kind analog), the locked limits and the pending list |
| doc/ | the datasheet and its curves, the design review table, the design notes, the crossing table and the picture of the drawn core |
| tests/ | pytest cases, their inputs in tests/cases and the planted faults in tests/faults |
