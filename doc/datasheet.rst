phasedchop
==========

Second-order continuous-time delta-sigma modulator for power telemetry, SKY130
------------------------------------------------------------------------------

phasedchop digitizes a differential current-sense voltage of up to ±0.9 V
(±VREF) into a single-bit stream at 3.072 MHz. With an oversampling ratio of
64 the signal band is 20 kHz. The first integrator is stabilized by
delay-time chopping at fs/16, so its residual offset is a few tens of
microvolts for most parts without trimming, from -40 to 125 C and from 1.62
to 1.98 V. The tables give the worst samples and the whole modulator's
reading of small inputs.
A test mode lets a production tester short the input, apply half scale from
a VREF ladder or bypass the chopper, and a synthesised counter checks the
ones density of the bitstream against a selected window.

The modulator is built from 1.8 V MOS, res_high_po resistors and
cap_mim_m3_1 capacitors. The first-integrator core (OTA1 with its choppers,
shaping RC and series input resistors) is drawn and extracted. The other
blocks are transistor-level schematics.

Block diagram
-------------

.. code-block:: text

   INP --1k-- R1 --Sm--+ X+              +------------ C1 ------------+
   ladder ---- R1t --St-+                |                             |
   DAC ------- RDAC ----+-- Rin -- CH1 -- OTA1 (pair, Rs/Cs, CH2n, CH2p) --+-- X1 -- R2 -- OTA2 -- X2
                                          m1      m2 = m1 + 0.8 τc
                       X1 --Cf1--+
                       X2 --Cf2 || Rf2--+-- StrongARM -- SR latch -- retimer (CLK + 15 ns) -- DAC, DOUT

Only the positive half is drawn. Both integrators invert, so X1 enters the
sum crossed. The input and output choppers of OTA1 switch on CLKCH, a
first-order RC (τc near 4 ns) shapes the chopper spike, and the demodulator
phase m2 is delayed by 0.8 τc so that the spike carries no DC. The loop
filter is two plain integrators, so a DC input is read without a dead zone.
The comparator output is retimed 15 ns after CLK, so every DAC edge sits at
0.05 T whatever the comparator's resolve time, and the retimer's two
outputs switch together, so the DAC's rising and falling edges carry the
same charge.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - inp, inn
     - input
     - differential input, ±0.9 V full scale, common mode 0.45 V ± 0.05 V, 400 kΩ per side
   * - vref
     - input
     - 0.9 V reference, which sets full scale
   * - ibias
     - input
     - 5 uA bias current into the block
   * - clk
     - input
     - 3.072 MHz sampling clock
   * - clkch
     - input
     - 192 kHz chopper clock (fs/16, 50 % duty), edges on falling edges of clk
   * - mode0, mode1
     - input
     - test mode, see below
   * - chopbyp
     - input
     - high holds every chopper in the straight phase
   * - dout
     - output
     - bitstream, valid from 25 ns after the rising edge of clk

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Minimum
     - Typical
     - Maximum
   * - Supply voltage VDD
     - 1.62 V
     - 1.8 V
     - 1.98 V
   * - Junction temperature
     - -40 C
     - 27 C
     - 125 C
   * - VREF
     -
     - 0.9 V
     -
   * - Bias current into ibias
     -
     - 5 uA
     -
   * - Input common mode
     - 0.40 V
     - 0.45 V
     - 0.50 V
   * - Source resistance per input
     -
     - 1 kΩ
     -
   * - Clock frequency
     -
     - 3.072 MHz
     -

Electrical characteristics
--------------------------

The figures come from the clean-clone CI run of commit 006545c
(``signoff run signoff/phasedchop.toml`` and ``signoff run
signoff/integ1_core.toml``) at the sign-off corners tt (1.8 V, 27 C),
ss_cold (1.62 V, -40 C, slow resistors and capacitors) and ff_hot
(1.98 V, 125 C, fast resistors and capacitors). Minimum and maximum are
taken over the three corners, or over the samples where the row has
mismatch samples. The source is the drawn core (integ1_core from its
extracted layout, the rest as schematic), the schematic, or the error
model fed by block simulations at the corner.

.. list-table::
   :header-rows: 1
   :widths: 34 12 10 10 10 14

   * - Parameter
     - Limit
     - Typical (tt)
     - Minimum
     - Maximum
     - Source
   * - Input-referred offset of the core, chopper on, 20 samples a corner
     - ≤ 100 uV
     - 74.6 (worst)
     - 2.5
     - 97.7
     - drawn core
   * - Mean square offset of the core, chopper on, 20 samples
     - ≤ 10000 uV²
     - 1057
     -
     -
     - drawn core
   * - Chopper suppression (rms bypassed over rms chopped)
     - ≥ 10
     - 212
     -
     -
     - drawn core
   * - Offset read in zero mode, mean of six readings
     - ≤ 100 uV
     - 73.2
     -
     -
     - drawn core
   * - Offset read in zero mode over 1024 clocks after 256 (ss_cold and ff_hot judged)
     - ≤ 100 uV
     - 68.7
     - 34.3
     - 89.3
     - drawn core
   * - Zero-input reading of the whole modulator, noiseless model, mean of 16 starts
     - ≤ 100 uV
     - 49.0
     - 43.1
     - 59.9
     - model
   * - Peak SNDR, 1 kHz at -3 dBFS, 20 kHz, mean of 32 records
     - ≥ 72 dB
     - 74.9
     - 74.2
     - 74.9
     - model
   * - Dynamic range, 20 kHz
     - ≥ 78 dB (goal)
     - 76.4
     - 75.6
     - 77.1
     - model
   * - Reading error at +0.3 FS after a supply ramp
     - ≤ 0.5 %FS
     - 0.056
     - 0.020
     - 0.093
     - drawn core
   * - Reading error at 0.7 FS, -40 and 125 C
     - ≤ 0.5 %FS
     - 0.19
     - 0.14
     - 0.19
     - drawn core
   * - Integrator headroom at 0.7 FS, -40 and 125 C
     - ≥ 0.2 V
     - 0.38
     - 0.30
     - 0.52
     - drawn core
   * - Half-scale ones density error
     - ≤ 0.5 %
     - 0.008
     - 0.008
     - 0.024
     - drawn core
   * - Half-scale count over 4096 clocks, from the density
     - 3068 to 3076
     - 3072.2
     - 3071.2
     - 3072.2
     - drawn core
   * - Model against transistors at -0.5, 0 and +0.5 FS
     - ≤ 0.1 %FS
     - 0.004
     - 0.004
     - 0.033
     - drawn core and model
   * - Power from VDD and VREF, normal mode
     - ≤ 470 uW
     - 320.9
     -
     -
     - drawn core
   * - Phase margin of integrator 1 around the drawn core
     - ≥ 55°
     - 67.4
     - 62.6
     - 67.4
     - drawn core
   * - Phase margin of OTA2, differential
     - ≥ 55°
     - 80.3
     - 79.4
     - 81.7
     - schematic
   * - Phase margins of OTA1 on the drawn core, integrator 1 as loaded in phasedchop, differential and common mode
     - ≥ 55°
     - 65.9, 68.9
     - 61.8
     - 70.4
     - drawn core
   * - Settling after the supply ramp, out of saturation
     -
     - 15.5
     - 14.1
     - 15.5 us
     - drawn core (CI run of commit 8edc49b, before the change to OTA1)

The core's offset meets 100 uV on the 20 samples of the sign-off run at
every corner, 97.7 uV worst at ff_hot. Other sets of samples miss at
every corner. Samples 21 to 60 of the same draw read up to 162.0, 147.8
and 197.8 uV at tt, ss_cold and ff_hot, with an rms of 41 to 54 uV over
60 samples (``signoff sim`` of commit c2d2acd). Power,
the chopped mean square offset and the zero-mode reading are specified at
tt only. The dynamic range goal is missed by 0.9 to 2.4 dB.

Small DC inputs
---------------

The whole modulator on transistors (a sinc² reading over 1024 clocks
that start 256 clocks after the supply ramp; tt and ff_hot from ``make
dcsweep`` on commit cfe4ccb, ss_cold from the same bench on commit
6f91826, whose timestep guide reaches past the falling clock edge) read
these errors, the reading less the input, in uV:

.. list-table::
   :header-rows: 1

   * - Corner
     - 0
     - -30 uV
     - +30 uV
     - +100 uV
     - -100 uV
     - +300 uV
     - +0.5 FS
   * - tt
     - +14
     - +9
     - +4
     - +3
     - +45
     - -19
     - -1085
   * - ss_cold
     - -41
     - -39
     - -23
     - -24
     - -58
     - +2
     - -968
   * - ff_hot
     - +62
     - +78
     - -30
     - +65
     - +38
     - +57
     - -1243

At +0.5 FS the reading is 968 to 1243 uV low, of which the 1 kΩ source
against the 400 kΩ input resistor takes 1024 to 1232 uV, a share that the
user's source resistance sets. Near zero the
error is the charge that the input chopper takes at its edges, which
follows the bit that the DAC holds at each chopper edge, so its sign
depends on the idle pattern and it reaches about ε·VREF/8 (92, 75 and
122 uV at tt, ss_cold and ff_hot). The table predates the change to OTA1's
second stage, zero resistor and sense capacitors. After it the sweep was
run at tt alone (commit c2d2acd), where 0, -30, +30 and +100 uV read
+6.9, +9.4, -9.4 and -3.9 uV off. The loop leaves saturation 14 to 16 us after the supply
ramp.

Output format
-------------

The ones density d of dout rises with the differential input, from 0 at
-VREF to 1 at +VREF. A DC figure is read as the sinc²-weighted mean d of the last 256 bits
(two cascaded 128-cycle boxcars) and converted to volts as (2d - 1)·VREF.
The step of this reading is 2·VREF/128² = 110 uV, so a single reading
cannot resolve an offset below that. The window holds exactly 16 chopper
periods, so the chopper ripple falls on its nulls.

Test modes
----------

.. list-table::
   :header-rows: 1

   * - mode1, mode0
     - Mode
     - Input to the modulator
   * - 00
     - normal
     - inp and inn
   * - 01
     - zero
     - both inputs at VREF/2 inside the block
   * - 10
     - half scale
     - 3/4 and 1/4 of VREF from the internal ladder, ones density 0.75
   * - 11
     - normal
     - inp and inn

The mode pins and chopbyp may change on a falling clk edge away from the
chopper edges. The bitstream follows a change within one clock. A
256-cycle reading is within two steps (220 uV) of its settled value
256 clocks (83 us) after a change to zero, half scale or back to normal,
and asserting or releasing chopbyp moves the reading by less than its
scatter, so it settles at the first reading (16 clocks). After the supply
ramp the first reading settles 304 clocks (99 us) after the first clock.
A single reading scatters by two to three steps near a fixed input, so
the one-step settling of a noiseless reading is not reached
(``make modes``, ``signoff sim`` of benches/modes.toml at tt, commit
239aa33).

The test-mode counter (rtl/counter.sv) is a separate synthesised block that
a tester places on dout. After start is asserted at a rising clock edge, it
counts the ones of the next 4096 bits and compares the count with the window
that window[1:0] held at that edge. done and pass rise at the edge that
samples the last bit and stay until the next start or reset. start
asserted again during a count begins a new count, and rst_n (low) clears
done and pass at once.

.. list-table::
   :header-rows: 1

   * - window[1:0]
     - Use
     - Passing count of ones
   * - 00
     - zero mode
     - 2044 to 2052 (2048 ± 4)
   * - 01
     - half scale
     - 3057 to 3087 (3072 ± 15, 0.5 %)
   * - 10
     - tight half scale
     - 3068 to 3076 (3072 ± 4)
   * - 11
     - liveness
     - 1 to 4095

Typical curves
--------------

``make plots RUN='...'`` draws the curves from a finished ``signoff run`` of
signoff/phasedchop.toml, whose values.csv and model bench folders it reads,
and names that run on every curve. The model curves are taken at the corner
whose model bench read the lowest SNDR, with every error of the model
rebuilt from the figures that bench printed at the corner.

.. list-table::
   :header-rows: 1

   * - File
     - Curve
     - Source
   * - spectrum.png
     - output spectrum, 1 kHz at -3 dBFS, 2\ :sup:`15` samples, Hann window, seed 1
     - model
   * - sndr_level.png
     - SNDR in 20 kHz against the level of a 1 kHz input, -80 to 0 dBFS in 5 dB steps and at -3 dBFS, noise power averaged over seeds 1 to 3
     - model
   * - transfer.png
     - DC reading less input, for zero and ±10 uV to ±0.7 FS, noiseless, sinc² over 16384 clocks after 1024
     - model, with transistor points from ``make dcsweep``
   * - reading.png
     - reading error of the whole circuit at zero, +0.3 and 0.7 FS
     - drawn core
   * - offset.png
     - core offset over 20 mismatch samples at each corner
     - drawn core

The transistor points come from build/dcsweep/results.csv where that file
exists. Its first line is a comment that names the generator and its run,
the second is the header ``corner,input_v,reading_v``, and every further
line holds one point, the differential input and the reading in volts. A
file that departs from this form stops the plots.

The curves below were drawn with ``python3 -m phasedchop.plots`` from the
CI run of commit 3552ab7 and the sweep of commit 60358d2, before the
timestep guide was corrected, and were not redrawn from the later runs.
Their ss_cold transistor points carry the late DAC edges of that harness.
The figures of the corrected sweep are under "Small DC inputs". The
model's transfer leaves out the 1 kΩ source, which the transistor points
at +0.5 FS include.

.. figure:: spectrum.png

   Output spectrum of the error model at ff_hot with every error of that
   corner, 1 kHz at -3 dBFS, 2\ :sup:`15` samples with a Hann window (CI
   run of commit 3552ab7).

.. figure:: sndr_level.png

   SNDR in 20 kHz against input level, error model at ff_hot (CI run of
   commit 3552ab7).

.. figure:: transfer.png

   DC reading less input, noiseless error model at ff_hot over 16384
   clocks, with the transistor points of ``make dcsweep`` (commit
   60358d2) at each corner.

.. figure:: reading.png

   Reading error of the whole circuit on transistors with the drawn core,
   zero mode at tt, +0.3 FS at each corner and 0.7 FS at -40 and 125 C at
   each corner (CI run of commit 3552ab7).

.. figure:: offset.png

   Offset of the first-integrator core over 20 mismatch samples at each
   corner, extracted core (CI run of commit 3552ab7).

.. figure:: integ1_core.png

   The drawn first-integrator core, 63,084 um² (``make layout-png``).
